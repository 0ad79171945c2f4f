* sa_latch sense bench with SAED loaded by 1 pF
* ------------------------------------------------------------------------------
* sense_saed_late.sp    sense bench, latch fired after the sense phase
* ------------------------------------------------------------------------------

.include ../../benches/sense.sp

.temp 85
.param vdd = 1.08

* SAED has not reached half of VDD by the end of the sense phase, so the tail
* is still off when the outputs are read.
csaed xdut.saed 0 1p

.end
