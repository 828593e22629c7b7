{# ------------------------------------------------------------------
   bl_sense.spice.j2
   Template of the bit-line sense path
   ------------------------------------------------------------------ #}
* ------------------------------------------------------------------
* bl_sense.spice
* Bit-line loads, threshold stage, latch and output buffer
* ------------------------------------------------------------------
{{ generated }}

.subckt bl_sense BL BL_PCG LOAD_N LOAD_T SAENB OUTPUT VDD VSS

* bit-line hold
{{ device("mn0",  "BL    BL_PCG VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* load gates, pulled to VSS while enabled
{{ device("mpgn", "GN    LOAD_N VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mngn", "GN    LOAD_N VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mpgt", "GT    LOAD_T VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mngt", "GT    LOAD_T VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* strong and weak loads
{{ device("mp0",  "BL    GN     VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mp1",  "BL    GT     VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}

* replica gate, low while either load is enabled
{{ device("mpra", "NRA   LOAD_N VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mprb", "GR    LOAD_T NRA  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnra", "GR    LOAD_N VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mnrb", "GR    LOAD_T VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* replica of MP0 into the NMOS diode
{{ device("mpr",  "ND    GR     VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnd",  "ND    ND     VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* The diode is discharged while the loads are off, so the sink
* draws no subthreshold current in standby.
{{ device("mndo", "ND    GR     VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* threshold stage
{{ device("mpi",  "SO    BL     VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mns",  "SO    ND     VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* restoring inverter
{{ device("mpv",  "D     SO     VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnv",  "D     SO     VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* latch enable
{{ device("mpe",  "SAE   SAENB  VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mne",  "SAE   SAENB  VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* latch, transparent while SAENB is low
{{ device("mnt",  "D     SAE    LN   VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mpt",  "D     SAENB  LN   VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mpl",  "LNB   LN     VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnl",  "LNB   LN     VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mpf1", "NF1   LNB    VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mpf2", "LN    SAE    NF1  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnf2", "LN    SAENB  NF2  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mnf1", "NF2   LNB    VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* output buffer, outside the latch loop
{{ device("mpb1", "OB    LN     VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnb1", "OB    LN     VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mpb2", "OUTPUT OB    VDD  VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnb2", "OUTPUT OB    VSS  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

.ends bl_sense
