* ------------------------------------------------------------------------------
* write_cell_oxide_peaks.inc    per-cell T1 oxide peaks of the write benches
* ------------------------------------------------------------------------------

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
