* sa_latch offset bench on mismatch sample 28, TAIL held high at large inputs
* ------------------------------------------------------------------------------
* offset_tail_held_below_50mv.sp    offset bench failing at its second step
* ------------------------------------------------------------------------------

.include ../../benches/offset.sp

* The kit's library section sets MC_MM_SWITCH to 0, and the last value wins.
.option seed=28
.temp 85
.param vdd          = 1.32
.param MC_MM_SWITCH = 1

* The switch ties TAIL to VDD while RBL is more than 50 mV below VREF, so the
* first step, at vd = 0, decides and the second, at vd = -64 mV, cannot.
stail xdut.tail VDD VREF RBL held
.model held sw vt=0.05 vh=0 ron=1 roff=1e12

.end
