* gc3t1d write bench at 85 C and 1.08 V
* ------------------------------------------------------------------------------
* write_tt_1v08_85c.sp    write bench where the '1' lands last
* ------------------------------------------------------------------------------

.include ../../benches/write.sp

.temp 85
.param vdd = 1.08

.control

* supply in effect
print supply

.endc

.end
