{# ------------------------------------------------------------------
   sl_driver.spice.j2
   Template of the source-line driver of the fuse column
   ------------------------------------------------------------------ #}
* ------------------------------------------------------------------
* sl_driver.spice
* Source-line driver of the fuse column
* ------------------------------------------------------------------
{{ generated }}

.subckt sl_driver PGM_EN SL VDD VSS

* gate buffer, three stages
{{ device("mpb1", "EN1  PGM_EN VDD VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnb1", "EN1  PGM_EN VSS VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mpb2", "EN2  EN1    VDD VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnb2", "EN2  EN1    VSS VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}
{{ device("mpb3", "GATE EN2    VDD VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}
{{ device("mnb3", "GATE EN2    VSS VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* source-line PMOS, {{ size.mp.fingers | fingers }} of {{ size.mp.w | number }} um
{{ device("mp", "SL   GATE   VDD VDD", "sky130_fd_pr__pfet_g5v0d10v5") }}

* source-line hold to VSS outside programming, {{ size.mn.fingers | fingers }} of {{ size.mn.w | number }} um
{{ device("mn", "SL   GATE   VSS VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

.ends sl_driver
