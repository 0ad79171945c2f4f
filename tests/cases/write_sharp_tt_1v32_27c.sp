* gc3t1d write bench with sharpest edges at 27 C and 1.32 V
* ------------------------------------------------------------------------------
* write_sharp_tt_1v32_27c.sp    sharp-edge write at the oxide rows' supply
* ------------------------------------------------------------------------------

.include ../../benches/write_sharp.sp

.temp 27
.param vdd = 1.32

.control

* supply and VWLN in effect
print supply
let negative_rail = v(VWLN)[0]
print negative_rail

.endc

.end
