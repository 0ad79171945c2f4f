* sa_latch offset bench with SAED loaded by 1 pF
* ------------------------------------------------------------------------------
* offset_saed_late.sp    offset bench, latch fired after the sense phase
* ------------------------------------------------------------------------------

.include ../../benches/offset.sp

.temp 85
.param vdd = 1.08

* SAED has not reached half of VDD by the end of the sense phase, so the tail
* is still off when the first step reads Q and QB.
csaed xdut.saed 0 1p

.end
