* Sampler decision time against input level

.csparam rail={vdd}

* SUPPLY
vsupply vdd 0 {vdd}

* LIMITING AMPLIFIER OUTPUT
* The last LA stage has about 200 Ohm loads at vdd - 0.1 V. The level under test sits in its own small
* source, because a value handed to alter as text may keep only six digits, which would lose 0.2 mV beside
* 1.7 V. The step sources hold the cycle before the test 20 mV on the other side of the threshold, so the
* latch starts from a known decision, and move to the level under test in the clock's low phase.
vbasep basep 0 {vdd - 0.1}
vlevelp levelp basep dc 0
vstepp srcp levelp pulse(0 0 0.9n 40p 40p 10n 20n)
rsourcep srcp inp 200
vbasen basen 0 {vdd - 0.1}
vleveln leveln basen dc 0
vstepn srcn leveln pulse(0 0 0.9n 40p 40p 10n 20n)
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
vcal cal 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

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
* Every run opens a new plot, so shell variables carry values from run to run. Searches and timed runs share
* one 2 ps step ceiling, so both see the same solver.
let half = rail/2
set half = "$&half"
set rail = "$&rail"

* THRESHOLDS
* The sampler remembers its last decision by up to a few millivolts, with a sign that changes over the
* corners. Each polarity is therefore timed against the threshold that follows a decision the other way, and
* both thresholds are searched.
* Each search run decides at 0.32 ns 20 mV to one side of the trial level, then at 1.32 ns on the trial level.
* The sign of the regenerating nodes just before the clock falls gives the decision even where the SR latch
* has not flipped yet. A search stops within 10 uV and is run again over a wider window if it ends at an edge.
* The first search widens to +-160 mV, as the offset search does, so a sampler beyond the trim's reach is still
* timed.
set center = 0
set stuck = 0
foreach history -1 1
  let prior = $history*0.01
  alter @vstepp[pulse] = [ $&prior 0 0.9n 40p 40p 10n 20n ]
  let prior = -prior
  alter @vstepn[pulse] = [ $&prior 0 0.9n 40p 40p 10n 20n ]
  if $history lt 0
    set width = 0.02
    set count = 12
    set widest = 0.16
  else
    set width = 0.002
    set count = 9
    set widest = 0.02
  end
  set searching = 1
  while $searching eq 1
    let edge = $center - $width
    set low = "$&edge"
    let edge = $center + $width
    set high = "$&edge"
    set raised = 0
    set lowered = 0
    set step = 0
    while $step lt $count
      let middle = ($low + $high)/2
      set middle = "$&middle"
      let side = $middle/2
      alter vlevelp dc = $&side
      let side = -$middle/2
      alter vleveln dc = $&side
      tran 1p 1.8n 0 2p
      linearize
      let latchdiff = v(xdut.latchp) - v(xdut.latchn)
      let before_fall = latchdiff[1780]
      if before_fall < 0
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
      if $width lt $widest
        let count = $count + ceil(ln($widest/$width)/ln(2))
        set count = "$&count"
        set width = $widest
        set searching = 1
      else
        set stuck = 1
      end
    end
  end
  let found = ($low + $high)/2
  if $history lt 0
    set rising = "$&found"
    set center = "$&found"
  else
    set falling = "$&found"
  end
end

* DECISION TIMES
* A level is applied above and below its threshold, each after a decision 20 mV the other way. A decision is
* timed from the clock's 50 % crossing to the later of q and qb crossing vdd/2, and counts only if both
* outputs flip exactly once and have flipped before the clock falls. A level that does not resolve in the
* 500 ps high phase is run again with a 3 ns clock period, which leaves 2.5 ns. The results go to the
* constants plot, where every later plot can read them.
setplot const
let decided = vector(6)*0
let stretched = vector(6)*0
set index = 0
foreach level 0.02 0.005 0.002 0.001 0.0005 0.0002
  set slowest = 0
  set long = 0
  foreach period 1 3
    if $period eq 3
      if $slowest gt 0
        break
      end
      set long = 1
      alter @vclock[pulse] = [ 0 $rail 0.3n 40p 40p 2.46n 3n ]
    end
    let start = 1000*$period
    set start = "$&start"
    let window = start + 1000*$period - 180
    set window = "$&window"
    let last = start + 1000*$period + 300
    set last = "$&last"
    set late = 0
    foreach sign 1 -1
      let test = ($sign gt 0)*$rising + ($sign lt 0)*$falling + $sign*$level
      let side = test/2
      alter vlevelp dc = $&side
      let side = -test/2
      alter vleveln dc = $&side
      let prior = -$sign*(0.02 + $level)/2
      let settle = ($start - 100)*1e-12
      alter @vstepp[pulse] = [ $&prior 0 $&settle 40p 40p 10n 20n ]
      let prior = -prior
      alter @vstepn[pulse] = [ $&prior 0 $&settle 40p 40p 10n 20n ]
      let stop = $last*1e-12
      tran 1p $&stop 0 2p
      linearize
      let clockwait = v(clk) lt $half
      let qwait = (v(q) lt $half)*($sign gt 0) + (v(q) gt $half)*($sign lt 0)
      let qbwait = (v(qb) gt $half)*($sign gt 0) + (v(qb) lt $half)*($sign lt 0)
      let span = $window - $start + 1
      let clockedge = $start + mean(clockwait[$start,$window])*span
      let qflip = $start + mean(qwait[$start,$window])*span
      let qbflip = $start + mean(qbwait[$start,$window])*span
      let qchange = abs(qwait[$start + 1,$last] - qwait[$start,$last - 1])
      let qbchange = abs(qbwait[$start + 1,$last] - qbwait[$start,$last - 1])
      let qflips = mean(qchange)*length(qchange)
      let qbflips = mean(qbchange)*length(qbchange)
      let flipped = (qwait[$window] eq 0)*(qbwait[$window] eq 0)*(qflips eq 1)*(qbflips eq 1)
      let taken = (qflip + qbflip + abs(qflip - qbflip))/2 - clockedge
      if flipped eq 0
        set late = 1
      else
        if taken gt $slowest
          set slowest = "$&taken"
        end
      end
    end
    if $late eq 1
      set slowest = 0
    end
  end
  alter @vclock[pulse] = [ 0 $rail 0.3n 40p 40p 460p 1n ]
  setplot const
  let decided[$index] = $slowest
  let stretched[$index] = $long
  let index = $index + 1
  set index = "$&index"
end

* FIGURES
* A level that did not resolve even in the long phase is left out, so its missing figure fails the run, and so
* is every level when a search ended at the edge of its widest window.
setplot const
if $stuck gt 0
  echo "threshold search ended at the edge of its window"
  let decided = decided*0
end
if $stuck eq 0
  let threshold_mv = ($rising + $falling)*500
  let memory_mv = ($falling - $rising)*1000
  print threshold_mv
  print memory_mv
end
set index = 0
foreach name decide_20mv_ps decide_5mv_ps decide_2mv_ps decide_1mv_ps decide_0p5mv_ps decide_0p2mv_ps
  let value = decided[$index]
  let long = stretched[$index]
  if value gt 0
    echo "$name = $&value"
    if long gt 0
      echo "$name was measured with a 2.5 ns high phase"
    end
  else
    echo "$name did not resolve within 2.5 ns"
  end
  let index = $index + 1
  set index = "$&index"
end
let long_phase_levels = mean(stretched)*6
print long_phase_levels

* REGENERATION TIME CONSTANT
* Least squares of the time against ln(level) over 2, 1, 0.5 and 0.2 mV, where the pair's integration is done
* and the cross-coupled pair sets the pace.
let resolved = (decided[2] gt 0)*(decided[3] gt 0)*(decided[4] gt 0)*(decided[5] gt 0)
if resolved gt 0
  let levels = vector(4)*0
  let levels[0] = ln(0.002)
  let levels[1] = ln(0.001)
  let levels[2] = ln(0.0005)
  let levels[3] = ln(0.0002)
  let times = decided[2,5]
  let spread = levels - mean(levels)
  let regen_tau_ps = -mean(spread*(times - mean(times)))/mean(spread*spread)
  print regen_tau_ps
end
.endc

.end
