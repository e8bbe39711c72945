block measurement, sampler threshold at trim codes 0, -8 and 8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sampler.sp
.param vdd=1.8
.param vid=0
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0

* SUPPLY
vsupply vdd 0 {vdd}

* LIMITING AMPLIFIER OUTPUT
vbasep basep 0 {vdd - 0.1 + vid/2}
vstepp srcp basep pulse(0 0 0.82n 40p 40p 0.96n 2n)
rsourcep srcp inp 200
vbasen basen 0 {vdd - 0.1 - vid/2}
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
vcal cal 0 0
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
xflop flopout q vdd 0 flop_input
cw_q q 0 3f  $ 30 um met1 to the deserialiser
cw_qb qb 0 1f  $ 10 um met1 stub

.subckt flop_input out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ input stage of a transistor flop
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ input stage of a transistor flop
.ends

.control
set num_threads=1
* Shell variables carry each search from run to run, because every run opens a new plot. The search
* reaches well past the trim's +-50 mV, so a sampler that calibration cannot trim is still measured, and
* each run steps at up to 40 ps, as in the sampler bench.

* TRIM 0
alterparam t5 = 0
alterparam t4 = 0
alterparam t3 = 0
alterparam t2 = 0
alterparam t1 = 0
alterparam t0 = 0
set low = -0.16
set high = 0.16
set step = 0
while $step lt 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vid = $middle
  reset
  tran 10p 3.6n 0 40p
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
echo "threshold_0_v = $&threshold"

* TRIM -8
alterparam t5 = 1
alterparam t4 = 1
alterparam t3 = 1
alterparam t2 = 0
alterparam t1 = 0
alterparam t0 = 0
set low = -0.16
set high = 0.16
set step = 0
while $step lt 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vid = $middle
  reset
  tran 10p 3.6n 0 40p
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
echo "threshold_down_v = $&threshold"

* TRIM 8
alterparam t5 = 0
alterparam t4 = 0
alterparam t3 = 1
alterparam t2 = 0
alterparam t1 = 0
alterparam t0 = 0
set low = -0.16
set high = 0.16
set step = 0
while $step lt 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vid = $middle
  reset
  tran 10p 3.6n 0 40p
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
echo "threshold_up_v = $&threshold"
.endc
.end
