* gc3t1d write bench with sharpest edges, long-held '1' cell starting at VDD
* ------------------------------------------------------------------------------
* write_sharp_long_hold_one_at_vdd.sp    long-held '1' holds the T1 oxide peak
* ------------------------------------------------------------------------------

.include ../../benches/write_sharp.sp

.temp 85
.param vdd = 1.32
.ic v(xlong_hold_one.s)={vdd}

.control

* T1 gate to storage node, per cell
let dut_t1_oxide       = v(xdut.s) - v(WWL)
let zero_t1_oxide      = v(xzero.s) - v(WWL)
let fresh_t1_oxide     = v(xfresh_one.s) - v(WWL)
let long_hold_t1_oxide = v(xlong_hold_one.s) - v(WWL)

meas tran dut_t1_oxide_peak       max dut_t1_oxide
meas tran zero_t1_oxide_peak      max zero_t1_oxide
meas tran fresh_t1_oxide_peak     max fresh_t1_oxide
meas tran long_hold_t1_oxide_peak max long_hold_t1_oxide

.endc

.end
