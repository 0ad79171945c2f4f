* sa_latch carry-over bench
* ------------------------------------------------------------------------------
* carry_over.sp    sa_latch trip point after a previous decision
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/sa_latch.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd         = 1.2
.param vref_level  = {vdd - 0.17}
.param edge        = 50p
.param fire        = 0.5n

* Read each decision 4.1 ns after SAE crosses 50%, because the sense phase ends
* 5 ns after RWL rises and SAE fires up to 0.9 ns after RWL at ss.
.param sense_end   = 4.1n

* input of the first firing and of the second, RBL - VREF
.param previous    = 0.05
.param vd          = 0

* first firing, 1 or 0; with 0 the first pulse has no amplitude
.param first_fired = 1

* SAE low between the firings, from its fall through 50% to its rise through 50%
.param sae_low     = 2n

* phases
* SAE's edges are equal, so its second rise starts sae_low after its fall starts.
.param first_read  = {fire + edge/2 + sense_end}
.param first_fall  = {first_read + 0.1n}
.param second_rise = {first_fall + sae_low}
.param second_read = {second_rise + edge/2 + sense_end}

* values the control block reads
.csparam first_read  = {first_read}
.csparam second_read = {second_read}

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

vsupply VDD  0    {vdd}
vground VSS  0    0
vref    VREF 0    {vref_level}

* input steps from previous to vd as SAE starts to fall
vinput  RBL  VREF pwl(0 {previous} {first_fall} {previous} {first_fall + edge} {vd})

* two firings, the first of first_fired*vdd
vsae    SAE  0    pwl(0 0 {fire} 0 {fire + edge} {first_fired*vdd} {first_fall} {first_fired*vdd}
+                     {first_fall + edge} 0 {second_rise} 0 {second_rise + edge} {vdd})

xdut RBL VREF SAE Q QB VDD VSS sa_latch

.control

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------

* Negative values stand in parentheses, because compose reads 0.05 -0.05 as
* one difference.
*                              fresh  plus_2ns  minus_2ns  plus_1ns  minus_1ns
compose fired_values    values 0      1         1          1         1
compose previous_values values 0      0.05      (-0.05)    0.05      (-0.05)
compose low_values      values 2n     2n        2n         1n        1n

* trip points file, in the run folder
echo -n > carry_over.txt

let index = 0
foreach case fresh plus_2ns minus_2ns plus_1ns minus_1ns
  let fired       = fired_values[index]
  let previous    = previous_values[index]
  let low_time    = low_values[index]
  let previous_mv = 1000*previous
  let index       = index + 1
  alterparam first_fired = $&fired
  alterparam previous = $&previous
  alterparam sae_low = $&low_time

  * bisection over +-64 mV
  * The window sits 62.5 uV low, half the last step, so that no step lands
  * exactly on 0 mV, where a perfectly matched latch cannot decide.
  let low     = -0.0640625
  let high    = 0.0639375
  let step    = 0
  let ones    = 0
  let decided = 1
  while step < 10
    let middle = (low + high)/2
    alterparam vd = $&middle
    reset
    tran 5p $&second_read
    let step      = step + 1
    let ninety    = 0.9*v(VDD)[0]
    let middle_mv = 1000*middle

    * first firing, which must read the sign of previous
    * The last sample at or before the first read stands for it.
    if fired
      let first    = floor(mean(time le first_read)*length(time) + 0.5) - 1
      let q_first  = v(q)[first]
      let qb_first = v(qb)[first]
      if q_first < ninety & qb_first < ninety
        echo Error: $case step $&step at vd = $&middle_mv mV: neither Q nor QB is past 90% of VDD at the end of the first sense phase
        let decided = 0
        break
      end
      if q_first >= ninety & qb_first >= ninety
        echo Error: $case step $&step at vd = $&middle_mv mV: Q and QB are both past 90% of VDD at the end of the first sense phase
        let decided = 0
        break
      end
      let read_one   = q_first gt qb_first
      let wanted_one = previous lt 0
      if read_one <> wanted_one
        echo Error: $case step $&step at vd = $&middle_mv mV: the first firing misread previous = $&previous_mv mV
        let decided = 0
        break
      end
    end

    * second firing, one output past 90% of VDD
    let last   = length(v(q)) - 1
    let q_end  = v(q)[last]
    let qb_end = v(qb)[last]
    if q_end < ninety & qb_end < ninety
      echo Error: $case step $&step at vd = $&middle_mv mV: neither Q nor QB is past 90% of VDD at the end of the sense phase
      let decided = 0
      break
    end
    if q_end >= ninety & qb_end >= ninety
      echo Error: $case step $&step at vd = $&middle_mv mV: Q and QB are both past 90% of VDD at the end of the sense phase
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

  * a trip point inside the range
  if decided & ones = 10
    echo Error: $case: no trip point between vd = -64 and 64 mV: every step read 1
    let decided = 0
  end
  if decided & ones = 0
    echo Error: $case: no trip point between vd = -64 and 64 mV: every step read 0
    let decided = 0
  end

  * one line a trip point, in mV
  if decided
    let trip_mv = 1000*(low + high)/2
    echo $case $&trip_mv >> carry_over.txt
  end
end
.endc

.end
