Supply current of bl_sense with the loads off

* ------------------------------------------------------------------
* sense_standby.sp
* Standby and program levels, latch holding 0 and 1
* ------------------------------------------------------------------

* Standby and program access look the same to the sense path: BL_PCG
* and SAENB high, both loads off. A DC point can leave the latch at its
* metastable point, so each copy starts from a set latch state.
Xzero    bl0 hold 0 0 hold out0 vdd0 0 bl_sense
Xone     bl1 hold 0 0 hold out1 vdd1 0 bl_sense
Vhold    hold 0 {vdd}
Vdd0     vdd0 0 {vdd}
Vdd1     vdd1 0 {vdd}
Cout0    out0 0 0.3p
Cout1    out1 0 0.3p
.nodeset v(xzero.ln)=0 v(xone.ln)={vdd}

.control
op
let i_latch_0_na = -i(vdd0) * 1e9
let i_latch_1_na = -i(vdd1) * 1e9
let output_0_v = v(out0)
let output_1_v = v(out1)
print i_latch_0_na i_latch_1_na output_0_v output_1_v
.endc

.end
