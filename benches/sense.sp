* sa_latch sense bench
* ------------------------------------------------------------------------------
* sense.sp    reset level and firing of sa_latch, RBL below VREF
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/sa_latch.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd    = 1.2
.param common = {vdd - 0.15}
.param below  = 0.03
.param fire   = 0.5n
.param edge   = 50p

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

vsupply VDD  0 {vdd}
vground VSS  0 0
vref    VREF 0 {common}
vrbl    RBL  0 {common - below}
vsae    SAE  0 pulse(0 {vdd} {fire} {edge} {edge} 10n 20n)

xdut RBL VREF SAE Q QB VDD VSS sa_latch

.control
tran 5p 3.5n

* levels
let supply = v(VDD)[0]
let tenth  = 0.1*supply
let half   = 0.5*supply
let ninety = 0.9*supply

* reset, as SAE starts to rise
meas tran sae_start when v(SAE)=$&tenth rise=1
meas tran q_reset_v find v(Q) at=$&sae_start

* fired, at the end of the run, where the offset bench decides
let last             = length(v(Q)) - 1
let q_fired_fraction = v(Q)[last]/supply
let qb_fired_v       = v(QB)[last]
print q_fired_fraction qb_fired_v

* SAE at 50% to Q at 90%
meas tran sae_rise when v(SAE)=$&half   rise=1
meas tran q_risen  when v(Q)=$&ninety rise=1
let sense_delay_ns = (q_risen - sae_rise)*1e9
print sense_delay_ns
.endc

.end
