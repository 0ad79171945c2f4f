* sa_latch flip point bench with a 350 ps SAE rise
* ------------------------------------------------------------------------------
* flip_floating_sae_rise_350p.sp    flip point bench, slowest SAE edge
* ------------------------------------------------------------------------------

.include ../../benches/flip_floating.sp

.temp 27
.param vdd      = 1.2
.param sae_rise = 350p

.end
