* ------------------------------------------------------------------
* sl_driver.spice
* Source-line driver of the fuse column
* ------------------------------------------------------------------

.subckt sl_driver PGM_EN SL VDD VSS

* gate buffer, three stages
XMPB1 EN1  PGM_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMNB1 EN1  PGM_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMPB2 EN2  EN1    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XMNB2 EN2  EN1    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMPB3a GATE EN2    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
XMPB3b GATE EN2    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
XMNB3a GATE EN2    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XMNB3b GATE EN2    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5

* source-line PMOS, 30 fingers of 10 um
XMP1    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP2    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP3    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP4    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP5    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP6    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP7    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP8    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP9    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP10   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP11   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP12   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP13   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP14   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP15   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP16   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP17   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP18   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP19   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP20   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP21   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP22   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP23   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP24   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP25   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP26   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP27   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP28   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP29   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP30   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5

* source-line hold to VSS outside programming, 4 fingers of 10 um
XMN1    SL   GATE   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMN2    SL   GATE   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMN3    SL   GATE   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMN4    SL   GATE   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5

.ends sl_driver
