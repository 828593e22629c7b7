@title@

* ------------------------------------------------------------------
* program_op.sp
* Program accesses at their operating point, template of wakes.bench
* ------------------------------------------------------------------

.include @header@
.include @netlist@

* one copy of the macro for each programmed bit
@circuit@

* The latch holds while SAENB is high, and a DC point can leave it at
* its metastable point, so it starts from a set state.
.nodeset @nodeset@

* KLU solves the macro faster than Sparse. Over the program and access
* runs of a sign-off it gave the same figures to the printed digits,
* except the unselected fuse current, within 0.004 %.
.options klu

.control
set num_threads=1
op
@measures@
@print@
.endc

.end
