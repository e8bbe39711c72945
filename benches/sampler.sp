Sampler trim search and offset

.include spice/sampler.sp

.param vdd=1.8
.csparam rail={vdd}

* SUPPLY
vsupply vdd 0 {vdd}

* LIMITING AMPLIFIER OUTPUT
* The last LA stage has about 200 Ohm loads at vdd - 0.1 V. The step sources toggle the input during the
* clock's low phase, so every decision sees a settled level. The control section sets the input and the
* step size, and the controls below, with alter.
vbasep basep 0 {vdd - 0.1}
vstepp srcp basep dc 0 ac 1 pulse(0 0 0.82n 40p 40p 0.96n 2n)
rsourcep srcp inp 200
vbasen basen 0 {vdd - 0.1}
vstepn srcn basen pulse(0 0 0.82n 40p 40p 0.96n 2n)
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
vcal calsrc 0 0
rcal calsrc cal 1k
vtrim5 trimsrc5 0 0
rtrim5 trimsrc5 trim5 1k
vtrim4 trimsrc4 0 0
rtrim4 trimsrc4 trim4 1k
vtrim3 trimsrc3 0 0
rtrim3 trimsrc3 trim3 1k
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 1k
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 1k
vtrim0 trimsrc0 0 0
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
set num_threads=1
* Shell variables carry the search from one run to the next, because every run opens a new plot. Sources
* are changed with alter rather than alterparam, because every reset reads the kit's models again.
* Each search run steps at up to 40 ps. Thresholds found with a 5 ps and a 10 ps ceiling already lie up to
* 0.6 mV apart, because decisions alternate near the threshold, and 40 ps stays inside that spread.
let level = rail
set level = "$&level"
let common = rail - 0.1
set common = "$&common"

* TRIM SEARCH WITH THE INPUTS ISOLATED
* The code is searched in offset binary, where bit 5 is the complement of the sign bit.
alter vcal dc = $level
set base = 0
set weight = 32
while $weight ge 1
  let trial = $base + $weight
  set trial = "$&trial"
  let bit = (1 - floor(trial/32))*$level
  alter vtrim5 dc = $&bit
  let bit = (floor(trial/16) - 2*floor(trial/32))*$level
  alter vtrim4 dc = $&bit
  let bit = (floor(trial/8) - 2*floor(trial/16))*$level
  alter vtrim3 dc = $&bit
  let bit = (floor(trial/4) - 2*floor(trial/8))*$level
  alter vtrim2 dc = $&bit
  let bit = (floor(trial/2) - 2*floor(trial/4))*$level
  alter vtrim1 dc = $&bit
  let bit = (trial - 2*floor(trial/2))*$level
  alter vtrim0 dc = $&bit
  tran 10p 4.6n 0 40p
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
* the code found. The input that this takes is minus the offset. Each search starts in a window that holds
* the usual offsets (20 mV raw, 10 mV trimmed) and is run again over 80 mV if it ends at an edge of the window.
* Every search stops at 0.31 mV, because within about 0.5 mV of the threshold the decisions already alternate.
alter vcal dc = 0
set pass = 0
while $pass lt 2
  let found = $base*$pass
  let bit = (1 - floor(found/32))*$pass*$level
  alter vtrim5 dc = $&bit
  let bit = (floor(found/16) - 2*floor(found/32))*$level
  alter vtrim4 dc = $&bit
  let bit = (floor(found/8) - 2*floor(found/16))*$level
  alter vtrim3 dc = $&bit
  let bit = (floor(found/4) - 2*floor(found/8))*$level
  alter vtrim2 dc = $&bit
  let bit = (floor(found/2) - 2*floor(found/4))*$level
  alter vtrim1 dc = $&bit
  let bit = (found - 2*floor(found/2))*$level
  alter vtrim0 dc = $&bit
  if $pass eq 0
    set width = 0.02
    set count = 7
  else
    set width = 0.01
    set count = 6
  end
  set searching = 1
  while $searching eq 1
    let edge = -$width
    set low = "$&edge"
    set high = $width
    set raised = 0
    set lowered = 0
    set step = 0
    while $step lt $count
      let middle = ($low + $high)/2
      set middle = "$&middle"
      let side = $common + $middle/2
      alter vbasep dc = $&side
      let side = $common - $middle/2
      alter vbasen dc = $&side
      tran 10p 3.6n 0 40p
      meas tran ones avg v(q) from=1.55n to=3.55n
      meas tran zeros avg v(qb) from=1.55n to=3.55n
      if ones > zeros
        set high = $middle
        set lowered = 1
      else
        set low = $middle
        set raised = 1
      end
      let step = $step + 1
      set step = "$&step"
    end
    set searching = 0
    let moved = $raised*$lowered
    if moved eq 0
      if $width lt 0.08
        set width = 0.08
        set count = 9
        set searching = 1
      end
    end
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
let side = $common + $threshold/2
alter vbasep dc = $&side
let side = $common - $threshold/2
alter vbasen dc = $&side
alter @vstepp[pulse] = [ 0.02 -0.02 0.82e-9 40e-12 40e-12 0.96e-9 2e-9 ]
alter @vstepn[pulse] = [ -0.02 0.02 0.82e-9 40e-12 40e-12 0.96e-9 2e-9 ]
* Steps of up to 3 ps are interpolated onto the 1 ps grid that the timing integrals below count on.
tran 1p 4.3n 0 3p
linearize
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
alter @vstepp[pulse] = [ 0 0 0.82e-9 40e-12 40e-12 0.96e-9 2e-9 ]
alter @vstepn[pulse] = [ 0 0 0.82e-9 40e-12 40e-12 0.96e-9 2e-9 ]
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
