* precharge bench, PRE_B held high through the run
* ------------------------------------------------------------------------------
* precharge_pre_b_stays_high.sp    no precharge phase to measure
* ------------------------------------------------------------------------------

.include ../../benches/precharge.sp

* driver input switching after the run ends
.param precharge_start = 10n

.end
