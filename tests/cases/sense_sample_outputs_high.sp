* sa_latch sampling bench with both latch outputs held low
* ------------------------------------------------------------------------------
* sense_sample_outputs_high.sp    sampling bench, Q and QB both high
* ------------------------------------------------------------------------------

.include ../../benches/sense_sample.sp

.temp 27
.param vdd = 1.2

* OUTA and OUTB shorted to VSS drive Q and QB both to VDD, so no transient may
* count as read, whatever its data.
vouta x0.outa 0 0
voutb x0.outb 0 0

.end
