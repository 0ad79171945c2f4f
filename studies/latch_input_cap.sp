* sa_latch RBL input capacitance
* ------------------------------------------------------------------------------
* latch_input_cap.sp    RBL input capacitance of sa_latch, SAE low
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include sa_latch.spice

.temp 27

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd     = 1.2
.param common  = 0.95
.param current = 10u
.param high    = 1.05
.param low     = 0.85

* values the control block reads
.csparam current = {current}
.csparam high    = {high}
.csparam low     = {low}

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

vsupply VDD  0 {vdd}
vground VSS  0 0
vref    VREF 0 {common}
vsae    SAE  0 0

* RBL from VDD, discharged by a current step
irbl    RBL  0 pwl(0 0 10p {current})
.ic v(RBL) = {vdd}

xdut RBL VREF SAE Q QB VDD VSS sa_latch

.control
tran 1p 3n

* RBL from high to low
meas tran rbl_high when v(RBL)=$&high fall=1
meas tran rbl_low  when v(RBL)=$&low  fall=1
let rbl_input_ff = 1e15*current*(rbl_low - rbl_high)/(high - low)
print rbl_input_ff
.endc

.end
