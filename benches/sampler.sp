Sampler trim search and offset

.include spice/sampler.sp

.param vdd=1.8
.param vid=0 swing=0 cal=0
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0

* SUPPLY
vsupply vdd 0 {vdd}

* LIMITING AMPLIFIER OUTPUT
* The last LA stage has about 200 Ohm loads at vdd - 0.1 V. The step sources toggle the input during the
* clock's low phase, so every decision sees a settled level.
vbasep basep 0 {vdd - 0.1 + vid/2}
vstepp srcp basep dc 0 ac 1 pulse({swing/2} {-swing/2} 0.82n 40p 40p 0.96n 2n)
rsourcep srcp inp 200
vbasen basen 0 {vdd - 0.1 - vid/2}
vstepn srcn basen pulse({-swing/2} {swing/2} 0.82n 40p 40p 0.96n 2n)
rsourcen srcn inn 200
cw_inp inp 0 20f  $ 200 um met2, LA to four samplers and the loop
cw_inn inn 0 20f  $ 200 um met2, LA to four samplers and the loop

* COMMON-MODE REPLICA
vreplica vcmsrc 0 {vdd - 0.1}
rreplica vcmsrc vcm 2k
cw_vcm vcm 0 10f  $ 100 um met2 from the bias block

* CLOCK
vclock clksrc 0 pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
rclock clksrc clk 100
cw_clk clk 0 5f  $ 50 um met2 from the clock buffer

* CONTROLS
vcal calsrc 0 {cal*vdd}
rcal calsrc cal 1k
vtrim5 trimsrc5 0 {t5*vdd}
rtrim5 trimsrc5 trim5 1k
vtrim4 trimsrc4 0 {t4*vdd}
rtrim4 trimsrc4 trim4 1k
vtrim3 trimsrc3 0 {t3*vdd}
rtrim3 trimsrc3 trim3 1k
vtrim2 trimsrc2 0 {t2*vdd}
rtrim2 trimsrc2 trim2 1k
vtrim1 trimsrc1 0 {t1*vdd}
rtrim1 trimsrc1 trim1 1k
vtrim0 trimsrc0 0 {t0*vdd}
rtrim0 trimsrc0 trim0 1k

* SAMPLER
xdut inp inn clk cal vcm trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 sampler

* DESERIALISER INPUT
xflop flopout q vdd 0 flop_input
cw_q q 0 3f  $ 30 um met1 to the deserialiser
cw_qb qb 0 1f  $ 10 um met1 stub, unused in the lane

.subckt flop_input out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ input stage of a transistor flop
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ input stage of a transistor flop
.ends

.control
* Shell variables carry the search from one run to the next, because every run opens a new plot.

* TRIM SEARCH WITH THE INPUTS ISOLATED
* The code is searched in offset binary, where bit 5 is the complement of the sign bit.
alterparam cal = 1
set base = 0
set weight = 32
while $weight ge 1
  let trial = $base + $weight
  set trial = "$&trial"
  let bit = 1 - floor(trial/32)
  alterparam t5 = $&bit
  let bit = floor(trial/16) - 2*floor(trial/32)
  alterparam t4 = $&bit
  let bit = floor(trial/8) - 2*floor(trial/16)
  alterparam t3 = $&bit
  let bit = floor(trial/4) - 2*floor(trial/8)
  alterparam t2 = $&bit
  let bit = floor(trial/2) - 2*floor(trial/4)
  alterparam t1 = $&bit
  let bit = trial - 2*floor(trial/2)
  alterparam t0 = $&bit
  reset
  tran 10p 4.6n
  meas tran ones avg v(q) from=1.55n to=4.55n
  meas tran zeros avg v(qb) from=1.55n to=4.55n
  if ones < zeros
    set base = $trial
  end
  let weight = $weight/2
  set weight = "$&weight"
end

* OFFSET BEFORE AND AFTER TRIM
* A bisection of the differential input finds where the decisions turn to ones, first at code 0 and then at
* the code found. The input that this takes is minus the offset.
alterparam cal = 0
set pass = 0
while $pass lt 2
  let found = $base*$pass
  let bit = (1 - floor(found/32))*$pass
  alterparam t5 = $&bit
  let bit = floor(found/16) - 2*floor(found/32)
  alterparam t4 = $&bit
  let bit = floor(found/8) - 2*floor(found/16)
  alterparam t3 = $&bit
  let bit = floor(found/4) - 2*floor(found/8)
  alterparam t2 = $&bit
  let bit = floor(found/2) - 2*floor(found/4)
  alterparam t1 = $&bit
  let bit = found - 2*floor(found/2)
  alterparam t0 = $&bit
  set low = -0.08
  set high = 0.08
  set step = 0
  while $step lt 12
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vid = $middle
    reset
    tran 10p 3.6n
    meas tran ones avg v(q) from=1.55n to=3.55n
    meas tran zeros avg v(qb) from=1.55n to=3.55n
    if ones > zeros
      set high = $middle
    else
      set low = $middle
    end
    let step = $step + 1
    set step = "$&step"
  end
  let threshold = ($low + $high)/2
  if $pass eq 0
    set threshold_raw = "$&threshold"
  else
    set threshold = "$&threshold"
  end
  let pass = $pass + 1
  set pass = "$&pass"
end

* DECISION TIME AT 20 MV
* The input toggles by 20 mV either side of the trimmed threshold, so q rises at 2.3 ns and falls at 3.3 ns.
alterparam vid = $threshold
alterparam swing = 0.04
reset
tran 1p 4.3n
let half = v(vdd)/2
let clocklow = v(clk) lt half
let qlow = v(q) lt half
let qhigh = v(q) gt half
let qblow = v(qb) lt half
let qbhigh = v(qb) gt half
meas tran clockrise integ clocklow from=2.3n to=2.6n
meas tran qrise integ qlow from=2.3n to=2.9n
meas tran qbfall integ qbhigh from=2.3n to=2.9n
meas tran clockrise3 integ clocklow from=3.3n to=3.6n
meas tran qfall integ qhigh from=3.3n to=3.9n
meas tran qbrise integ qblow from=3.3n to=3.9n
let first = (qrise + qbfall + abs(qrise - qbfall))/2 - clockrise
let second = (qfall + qbrise + abs(qfall - qbrise))/2 - clockrise3
let slowest = (first + second + abs(first - second))/2
set slowest = "$&slowest"

* KICKBACK, POWER AND CLOCK LOAD
let inputdiff = v(inp) - v(inn)
meas tran kickcommon pp v(inp) from=3.31n to=3.79n
meas tran kickdiff pp inputdiff from=3.31n to=3.79n
meas tran supply avg i(vsupply) from=2.3n to=4.3n
meas tran clockcharge integ i(vclock) from=2.25n to=2.75n
let vsupplied = v(vdd)
let power = -supply*vsupplied[0]
let clockcap = -clockcharge/vsupplied[0] - 5e-15
set kickcommon = "$&kickcommon"
set kickdiff = "$&kickdiff"
set power = "$&power"
set clockcap = "$&clockcap"

* INPUT CAPACITANCE IN THE RESET PHASE
alterparam swing = 0
reset
ac lin 1 100meg 100meg
let inputcap = imag(-i(vstepp))/(2*pi*100e6) - 20e-15

* FIGURES
let offset_raw_mv = abs($threshold_raw)*1000
let offset_mv = abs($threshold)*1000
let trim_code = $base - 32
let t_decide_ps = $slowest*1e12
let kick_common_mv = $kickcommon*1000
let kick_diff_mv = $kickdiff*1000
let power_uw = $power*1e6
let clk_cap_ff = $clockcap*1e15
let in_cap_ff = inputcap*1e15
print offset_raw_mv
print offset_mv
print trim_code
print t_decide_ps
print kick_common_mv
print kick_diff_mv
print power_uw
print clk_cap_ff
print in_cap_ff
.endc

.end
