* sa_latch offset bench on mismatch sample 28, SAED held low at large inputs
* ------------------------------------------------------------------------------
* offset_saed_held_below_50mv.sp    offset bench failing at its second step
* ------------------------------------------------------------------------------

.include ../../benches/offset.sp

* The kit's library section sets MC_MM_SWITCH to 0, and the last value wins.
.option seed=28
.temp 85
.param vdd          = 1.32
.param MC_MM_SWITCH = 1

* The switch shorts SAED to VSS while RBL is more than 50 mV below VREF, so the
* first step, at vd = 0, decides and the second, at vd = -64 mV, cannot.
ssaed xdut.saed 0 VREF RBL held
.model held sw vt=0.05 vh=0 ron=1 roff=1e12

.end
