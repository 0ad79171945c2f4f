* gc3t1d write bench, storage node starting just inside the guard
* ------------------------------------------------------------------------------
* write_storage_starts_inside_guard.sp    S 47 mV below 0.9 VDD at trigger
* ------------------------------------------------------------------------------

.include ../../benches/write.sp

* 1.034 V at the trigger
.ic v(xdut.s)=0.573

.end
