* precharge bench, PRE_B falling too late for a whole phase
* ------------------------------------------------------------------------------
* precharge_phase_past_run_end.sp    precharge phase cut short by the run
* ------------------------------------------------------------------------------

.include ../../benches/precharge.sp

* PRE_B falls 1 ns before the run ends
.param precharge_start = 4.95n

.end
