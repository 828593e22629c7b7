@title@

* ------------------------------------------------------------------
* trip.sp
* Static reads of the macro, template of wakes.bench
* ------------------------------------------------------------------

.include @header@
.include @swept@

* supply
@supply@

* Behind the routing VDD is a node of its own, and at some mismatch
* samples the first operating point from all nodes at 0 V then fails its
* dynamic gmin stepping. The guess of VDD at the supply avoids that.
.nodeset v(vdd)={vdd}

* KLU solves the macro about a third faster than Sparse, with the same
* trips to the printed digits (nine runs at tt, 1.98 V, 27 C compared
* on the deck with two copies of the macro).
.options klu

@dut@

* control inputs, all at 0 V until the bench sets a read
@sources@

.end
