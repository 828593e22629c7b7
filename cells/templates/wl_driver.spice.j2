{# ------------------------------------------------------------------
   wl_driver.spice.j2
   Template of the word-line driver of one row
   ------------------------------------------------------------------ #}
* ------------------------------------------------------------------
* wl_driver.spice
* Program and read word-line driver of one row
* ------------------------------------------------------------------
{{ generated }}

.subckt wl_driver WERP PGM_EN WLEN_RD WWL RWL VDD VSS

* program word line
{{ device("mpw1", "NW    WERP    VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mpw2", "NW    PGM_EN  VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnw1", "NW    WERP    SW   VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mnw2", "SW    PGM_EN  VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mpw3", "WWL   NW      VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnw3", "WWL   NW      VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* read word line, weak so a read draws little peak current
{{ device("mpr1", "NR    WERP    VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mpr2", "NR    WLEN_RD VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnr1", "NR    WERP    SR   VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mnr2", "SR    WLEN_RD VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mpr3", "RWL   NR      VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnr3", "RWL   NR      VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

.ends wl_driver
