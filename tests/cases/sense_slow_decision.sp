* sa_latch sense bench with 1 pF on each inner node
* ------------------------------------------------------------------------------
* sense_slow_decision.sp    sense bench, latch decided after the sense phase
* ------------------------------------------------------------------------------

.include ../../benches/sense.sp

.temp 85
.param vdd = 1.08

* The tail drains DA and DB through the input pair too slowly for the latch
* to decide within the sense phase, so neither output has fallen when
* they are read.
cda xdut.da 0 1p
cdb xdut.db 0 1p

.end
