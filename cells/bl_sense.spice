* ------------------------------------------------------------------
* bl_sense.spice
* Bit-line loads, threshold stage, latch and output buffer
* ------------------------------------------------------------------

.subckt bl_sense BL BL_PCG LOAD_N LOAD_T SAENB OUTPUT VDD VSS

* bit-line hold
XMN0  BL    BL_PCG VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5

* load gates, pulled to VSS while enabled
XMPGN GN    LOAD_N VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMNGN GN    LOAD_N VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5
XMPGT GT    LOAD_T VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMNGT GT    LOAD_T VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5

* strong and weak loads
XMP0  BL    GN     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=0.5
XMP1  BL    GT     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5

* replica gate, low while either load is enabled
XMPRA NRA   LOAD_N VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMPRB GR    LOAD_T NRA  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMNRA GR    LOAD_N VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5
XMNRB GR    LOAD_T VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5

* replica of MP0 into the NMOS diode
XMPR  ND    GR     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5
XMND  ND    ND     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=2

* The diode is discharged while the loads are off, so the sink
* draws no subthreshold current in standby.
XMNDO ND    GR     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5

* threshold stage
XMPI  SO    BL     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=0.5
XMNS  SO    ND     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=2

* restoring inverter
XMPV  D     SO     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMNV  D     SO     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5

* latch enable
XMPE  SAE   SAENB  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMNE  SAE   SAENB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5

* latch, transparent while SAENB is low
XMNT  D     SAE    LN   VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5
XMPT  D     SAENB  LN   VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMPL  LNB   LN     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMNL  LNB   LN     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5
XMPF1 NF1   LNB    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMPF2 LN    SAE    NF1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMNF2 LN    SAENB  NF2  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5
XMNF1 NF2   LNB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5

* output buffer, outside the latch loop
XMPB1 OB    LN     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5
XMNB1 OB    LN     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5
XMPB2 OUTPUT OB    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5
XMNB2 OUTPUT OB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5

.ends bl_sense
