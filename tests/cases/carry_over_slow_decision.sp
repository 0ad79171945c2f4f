* sa_latch carry-over bench with 1 pF on each inner node
* ------------------------------------------------------------------------------
* carry_over_slow_decision.sp    carry-over bench, latch decided after the sense phase
* ------------------------------------------------------------------------------

.include ../../benches/carry_over.sp

.temp 27
.param vdd = 1.2

* The tail drains DA and DB through the input pair too slowly for the latch
* to decide within either sense phase, so neither output has fallen when
* each bisection's first step reads Q and QB.
cda xdut.da 0 1p
cdb xdut.db 0 1p

.end
