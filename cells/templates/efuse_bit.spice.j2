{# ------------------------------------------------------------------
   efuse_bit.spice.j2
   Template of the dual-port eFuse bit cell
   ------------------------------------------------------------------ #}
* ------------------------------------------------------------------
* efuse_bit.spice
* Dual-port eFuse bit cell
* ------------------------------------------------------------------
{{ generated }}

.subckt efuse_bit SL WWL RWL BL VSS

* fuse link, anode on SL
{{ device("fuse", "SL  FN  ", "sky130_fd_pr__res_generic_po", name="XR1") }}

* program NMOS, {{ size.mn1.fingers | fingers }}
{{ device("mn1", "FN  WWL  VSS VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

* read NMOS, {{ size.mn2.fingers | fingers }}
{{ device("mn2", "BL  RWL  FN  VSS", "sky130_fd_pr__nfet_g5v0d10v5") }}

.ends efuse_bit
