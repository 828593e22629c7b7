@title@

* ------------------------------------------------------------------
* program.sp
* Accesses through the control model, template of wakes.bench
* ------------------------------------------------------------------

.include @header@
.include @netlist@

* supply
@supply@

@dut@
Rout    output 0 1g

* word select
@words@

* control
Vaccess access 0 @access@
Vpe     pe     0 @pe@
Vt1     t1     0 @t1@
Vt2     t2     0 0

aadc  [access pe t1 t2] [access_d pe_d t1_d t2_d] adc
actrl [access_d pe_d t1_d t2_d]
+     [pgm_en_d wlen_rd_d load_n_d load_t_d bl_pcg_d saenb_d] control
adac  [pgm_en_d wlen_rd_d load_n_d load_t_d bl_pcg_d saenb_d]
+     [pgm_en wlen_rd load_n load_t bl_pcg saenb] dac

.model adc     adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model control d_cosim(simulation="@control@" delay=1p)
.model dac     dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* KLU solves the macro faster than Sparse. Over the program and access
* runs of a sign-off it gave the same figures to the printed digits,
* except the unselected fuse current, within 0.004 %.
.options klu

.control
set num_threads=1
@tran@
@measures@
.endc

.end
