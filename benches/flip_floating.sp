* sa_latch flip point bench, RBL floating
* ------------------------------------------------------------------------------
* flip_floating.sp    sa_latch decision flip point, RBL on its capacitor
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/sa_latch.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd        = 1.2
.param vd         = 0
.param vref_level = {vdd - 0.17}
.param fire       = 1n

* SAE's 10-to-90% rise; the pulse's linear edge spans 0 to 100% in 1/0.8 of it
.param sae_rise   = 50p
.param sae_edge   = {sae_rise/0.8}

* RBL of the extracted column, 50.0 fF in run V of the run log, less the built
* latch's own 33.2 fF input with SAE low, measured with a 10 uA step in run Z
.param rbl_cap    = 16.8f

* VREF source at the datasheet's limits, largest resistance and least decoupling
.param vref_r     = 10k
.param vref_c     = 5p

* Read each decision 4.1 ns after SAE crosses 50%, because the sense phase ends
* 5 ns after RWL rises and SAE fires up to 0.9 ns after RWL at ss.
.param sense_end  = 4.1n

* end of each step, SAE at 50% and then the sense phase
.csparam read_at  = {fire + sae_edge/2 + sense_end}

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

vsupply    VDD         0    {vdd}
vground    VSS         0    0
vsae       SAE         0    pulse(0 {vdd} {fire} {sae_edge} {sae_edge} 1 2)

* VREF source
vreference VREF_SOURCE 0    {vref_level}
rreference VREF_SOURCE VREF {vref_r}
creference VREF        0    {vref_c}

* floating RBL, vd above VREF at the start
* The operating point holds RBL at the .ic level, which alterparam and reset
* evaluate again for each step, and the transient then lets it float.
crbl       RBL         0    {rbl_cap}
.ic v(RBL)={vref_level + vd}

xdut RBL VREF SAE Q QB VDD VSS sa_latch

.control

* bisection over +-256 mV
* flip_mv < 0: RBL must start -flip_mv below VREF before the latch reads '1'.
let low     = -0.256
let high    = 0.256
let step    = 0
let ones    = 0
let decided = 1
while step < 10
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 5p $&read_at
  let step   = step + 1
  let last   = length(v(q)) - 1
  let q_end  = v(q)[last]
  let qb_end = v(qb)[last]

  * one output past 90% of VDD, or the run fails
  let ninety    = 0.9*v(VDD)[0]
  let middle_mv = 1000*middle
  if q_end < ninety & qb_end < ninety
    echo Error: step $&step at vd = $&middle_mv mV: neither Q nor QB is past 90% of VDD at the end of the sense phase
    let decided = 0
    break
  end
  if q_end >= ninety & qb_end >= ninety
    echo Error: step $&step at vd = $&middle_mv mV: Q and QB are both past 90% of VDD at the end of the sense phase
    let decided = 0
    break
  end

  * Q high reads '1', RBL below VREF
  if q_end > qb_end
    let low  = middle
    let ones = ones + 1
  else
    let high = middle
  end
end

* a flip inside the range
if decided & ones = 10
  echo Error: no flip between vd = -256 and 256 mV: every step read 1
  let decided = 0
end
if decided & ones = 0
  echo Error: no flip between vd = -256 and 256 mV: every step read 0
  let decided = 0
end

* flip point, and SAE's rise in the last run
if decided
  let flip_mv = 1000*(low + high)/2
  print flip_mv
  let tenth  = 0.1*v(VDD)[0]
  let ninety = 0.9*v(VDD)[0]
  meas tran sae_tenth  when v(SAE)=$&tenth  rise=1
  meas tran sae_ninety when v(SAE)=$&ninety rise=1
  let sae_rise_ps = 1e12*(sae_ninety - sae_tenth)
  print sae_rise_ps
end
.endc

.end
