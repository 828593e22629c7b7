@title@

* ------------------------------------------------------------------
* trip.sp
* Static reads of the macro, template of wakes.bench
* ------------------------------------------------------------------

.include @header@
.include @swept@
.include @drawn@

* supply
@supply@

@dut@
@reference@

* control inputs, all at 0 V until the bench sets a read
@sources@

.end
