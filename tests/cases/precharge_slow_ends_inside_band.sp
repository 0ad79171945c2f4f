* precharge bench, heavy RBL ending just inside the 10 mV band
* ------------------------------------------------------------------------------
* precharge_slow_ends_inside_band.sp    restore time at the run's end
* ------------------------------------------------------------------------------

.include ../../benches/precharge.sp

* RBL load that leaves RBL near the 10 mV band at the end of the run
cextra RBL 0 0.405p

.control

* RBL below VDD at the end of the run
let final_deficit_mv = 1000*(v(VDD)[0] - v(RBL)[length(v(RBL))-1])
print final_deficit_mv

.endc

.end
