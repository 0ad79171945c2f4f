* sa_latch offset bench
* ------------------------------------------------------------------------------
* offset.sp    input offset of sa_latch, bisection and DC sweep
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/sa_latch.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd       = 1.2
.param vd        = 0
.param common    = {vdd - 0.25}
.param fire      = 0.5n
.param edge      = 50p

* Read each decision 4.1 ns after SAE crosses 50%, because the sense phase ends
* 5 ns after RWL rises and SAE fires up to 0.9 ns after RWL at ss.
.param sense_end = 4.1n

* end of each step, SAE at 50% and then the sense phase
.csparam read_at = {fire + edge/2 + sense_end}

* The DC sweep holds both drains at VDD - 0.5 V, the level at which the
* estimate's agreement band was set on the latch before its inputs were isolated.
.param force     = {vdd - 0.5}

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

vsupply VDD  0    {vdd}
vground VSS  0    0
vref    VREF 0    {common}
vinput  RBL  VREF {vd}
vsae    SAE  0    dc 0 pulse(0 {vdd} {fire} {edge} {edge} 10n 20n)

xdut RBL VREF SAE Q QB VDD VSS sa_latch

* drain forcing
* At 1 Tohm the forcing leaks under 2 pA, against tens of uA in the pair, so it
* is left in place through the bisection and lowered to 1 ohm for the sweep.
vforce_da FORCE_DA 0        {force}
vforce_db FORCE_DB 0        {force}
rforce_da xdut.da  FORCE_DA 1e12
rforce_db xdut.db  FORCE_DB 1e12

* gate forcing
* With SAE high the isolation devices are off and FA and FB float, so the sweep
* ties them to RBL and VREF in the same way. At 1 Tohm they moved FA by under
* 1 uV at the read, in a run at tt, 27 C, 1.2 V.
rforce_fa xdut.fa  RBL      1e12
rforce_fb xdut.fb  VREF     1e12

.control

* bisection over +-128 mV
* offset_mv > 0: the latch reads RBL below VREF until RBL is offset_mv above it.
let low     = -0.128
let high    = 0.128
let step    = 0
let decided = 1
while step < 8
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset

  * In a separate run of the schematic netlist at ss, 85 C, 1.08 V, a 1 mV input
  * took 2.5 ns from SAE at 50% to Q and QB half a supply apart, inside the 4.1 ns.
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
  if q_end > qb_end
    let low = middle
  else
    let high = middle
  end
end
if decided
  let offset_mv = 1000*(low + high)/2
  print offset_mv
end

* DC sweep of the pair, SAE high, the drains and gates forced
* A run whose bisection failed writes no sweep, so that no estimate follows it.
if decided
  let supply = v(VDD)[0]
  alter vsae dc = $&supply
  alter rforce_da = 1
  alter rforce_db = 1
  alter rforce_fa = 1
  alter rforce_fb = 1
  dc vinput -0.256 0.256 1m

  * sweep file, in the run folder
  let vd         = v(RBL) - v(VREF)
  let da_current = -i(vforce_da)
  let db_current = -i(vforce_db)
  set wr_singlescale
  set wr_vecnames
  wrdata offset_sweep.txt vd da_current db_current
end
.endc

.end
