* ------------------------------------------------------------------
* wl_driver.spice
* Program and read word-line driver of one row
* ------------------------------------------------------------------

.subckt wl_driver WERP PGM_EN WLEN_RD WWL RWL VDD VSS

* program word line
XMPW1 NW    WERP    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMPW2 NW    PGM_EN  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMNW1 NW    WERP    SW   VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMNW2 SW    PGM_EN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMPW3 WWL   NW      VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMNW3 WWL   NW      VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5

* read word line, weak so a read draws little peak current
XMPR1 NR    WERP    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMPR2 NR    WLEN_RD VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMNR1 NR    WERP    SR   VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMNR2 SR    WLEN_RD VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMPR3 RWL   NR      VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMNR3 RWL   NR      VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

.ends wl_driver
