* sa_latch carry-over cross-check
* ------------------------------------------------------------------------------
* carry_over_cross_check.sp    single reads about a bisected carry-over
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../build/netlist/sa_latch.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.temp 27
.param vdd        = 1.2
.param previous   = 0.05
.param fired      = 1
.param vd         = 0

* inputs of the reads, in V, set by the test from the bisected trip points
.param vd_inside  = 0
.param vd_outside = 0
.csparam inside   = {vd_inside}
.csparam outside  = {vd_outside}

* ------------------------------------------------------------------------------
* Latch, FA and FB loaded as in carry_over_held_inputs.sp
* ------------------------------------------------------------------------------

vsupply VDD  0    {vdd}
vground VSS  0    0
vref    VREF 0    {vdd - 0.17}

* SAE 50% at 0.525 ns, first read 4.625 ns, 50% at 4.75 and 6.75 ns, read 10.85 ns
vinput  RBL  VREF pwl(0 {previous} 4.725n {previous} 4.775n {vd})
vsae    SAE  0    pwl(0 0 0.5n 0 0.55n {fired*vdd} 4.725n {fired*vdd} 4.775n 0 6.725n 0 6.775n {vdd})

xdut RBL VREF SAE Q QB VDD VSS sa_latch
cfa  xdut.fa 0 200f
cfb  xdut.fb 0 200f

.control

* read           fired  previous  input
* fresh_inside   no     0         vd_inside
* after_inside   yes    50 mV     vd_inside
* after_outside  yes    50 mV     vd_outside
compose fired_values    values 0 1    1
compose previous_values values 0 0.05 0.05

* inputs
let vd_values    = vector(3)
let vd_values[0] = inside
let vd_values[1] = inside
let vd_values[2] = outside

let index = 0
foreach read fresh_inside after_inside after_outside
  let fired    = fired_values[index]
  let previous = previous_values[index]
  let input    = vd_values[index]
  let index    = index + 1
  alterparam fired = $&fired
  alterparam previous = $&previous
  alterparam vd = $&input
  reset
  tran 5p 10.85n

  * Q high reads '1', one output past 90% of VDD
  let last   = length(v(q)) - 1
  let ninety = 0.9*v(VDD)[0]
  let q_end  = v(q)[last]
  let qb_end = v(qb)[last]
  if (q_end > ninety) & (qb_end < ninety)
    let {$read}_reads_one = 1
    print {$read}_reads_one
  end
  if (qb_end > ninety) & (q_end < ninety)
    let {$read}_reads_one = 0
    print {$read}_reads_one
  end
end
.endc

.end
