* sa_latch carry-over bench with FA and FB loaded by 200 fF
* ------------------------------------------------------------------------------
* carry_over_held_inputs.sp    carry-over bench, inputs slow to reset
* ------------------------------------------------------------------------------

.include ../../benches/carry_over.sp

.temp 27
.param vdd = 1.2

* FA and FB charge through the isolation devices slowly against a 1 ns reset,
* so that each keeps part of the previous input.
cfa xdut.fa 0 200f
cfb xdut.fb 0 200f

.end
