* gc3t1d wake bench at 27 C and 1.32 V
* ------------------------------------------------------------------------------
* wake_tt_1v32_27c.sp    wake bench at tt, 27 C and 1.32 V
* ------------------------------------------------------------------------------

.include ../../benches/wake.sp

.temp 27
.param vdd = 1.32

.control

* supply in effect
print supply

* cleared levels, per cell
meas tran dut_cleared  find v(xdut.s)  at=$&wake_done
meas tran zero_cleared find v(xzero.s) at=$&wake_done
meas tran rest_cleared find v(xrow3.s) at=$&wake_done

* storage peaks, per cell
meas tran dut_storage_peak  max v(xdut.s)
meas tran zero_storage_peak max v(xzero.s)
meas tran rest_storage_peak max v(xrow3.s)

* T1 gate to storage node, per cell
let dut_t1_oxide  = v(xdut.s) - v(WWL)
let zero_t1_oxide = v(xzero.s) - v(WWL)
let rest_t1_oxide = v(xrow3.s) - v(WWL)

meas tran dut_t1_oxide_peak  max dut_t1_oxide
meas tran zero_t1_oxide_peak max zero_t1_oxide
meas tran rest_t1_oxide_peak max rest_t1_oxide

.endc

.end
