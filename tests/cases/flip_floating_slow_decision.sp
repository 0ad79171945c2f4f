* sa_latch flip point bench with 1 pF on each inner node
* ------------------------------------------------------------------------------
* flip_floating_slow_decision.sp    flip point bench, latch decided after the sense phase
* ------------------------------------------------------------------------------

.include ../../benches/flip_floating.sp

.temp 27
.param vdd = 1.2

* The tail drains DA and DB through the input pair too slowly for the latch
* to decide within the sense phase, so neither output has fallen when
* the first step reads Q and QB.
cda xdut.da 0 1p
cdb xdut.db 0 1p

.end
