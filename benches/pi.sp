pi bench
.param vdd=1.8
.csparam supply={vdd}
.include spice/pi.sp
.include spice/clkbuf.sp
.include spice/sampler.sp
.include spice/dff.sp
.include spice/dff_sync.sp
.include benches/lib/quad_clock.sp
.options klu

* SUPPLIES
vpi vddpi 0 {vdd}
vck vddck 0 {vdd}
vaux vddaux 0 {vdd}

* BIAS STAND-INS
ibiaspi vddaux vbnpi 50u
xbiaspi vbnpi vbnpi 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the bias block's unit reference
ibiasck vddaux vbnck 50u
xbiasck vbnck vbnck 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the bias block's unit reference

* QUADRATURE CLOCK
xclock ip in qp qn quad_clock
cw_ip ip 0 20f $ 200 um met2
cw_in in 0 20f $ 200 um met2
cw_qp qp 0 20f $ 200 um met2
cw_qn qn 0 20f $ 200 um met2

* CODE LINES
* These PWL sources are placeholders. The control section fills them from an Icarus run of
* pi_decode, because the steps are made after the netlist has been read.
vth0 th0source 0 pwl(0 {vdd} 1n {vdd})
rth0 th0source th0 1k
vth1 th1source 0 pwl(0 {vdd} 1n {vdd})
rth1 th1source th1 1k
vth2 th2source 0 pwl(0 {vdd} 1n {vdd})
rth2 th2source th2 1k
vth3 th3source 0 pwl(0 {vdd} 1n {vdd})
rth3 th3source th3 1k
vth4 th4source 0 pwl(0 {vdd} 1n {vdd})
rth4 th4source th4 1k
vth5 th5source 0 pwl(0 {vdd} 1n {vdd})
rth5 th5source th5 1k
vth6 th6source 0 pwl(0 {vdd} 1n {vdd})
rth6 th6source th6 1k
vth7 th7source 0 pwl(0 {vdd} 1n {vdd})
rth7 th7source th7 1k
vth8 th8source 0 pwl(0 {vdd} 1n {vdd})
rth8 th8source th8 1k
vth9 th9source 0 pwl(0 {vdd} 1n {vdd})
rth9 th9source th9 1k
vth10 th10source 0 pwl(0 {vdd} 1n {vdd})
rth10 th10source th10 1k
vth11 th11source 0 pwl(0 {vdd} 1n {vdd})
rth11 th11source th11 1k
vth12 th12source 0 pwl(0 {vdd} 1n {vdd})
rth12 th12source th12 1k
vth13 th13source 0 pwl(0 {vdd} 1n {vdd})
rth13 th13source th13 1k
vth14 th14source 0 pwl(0 {vdd} 1n {vdd})
rth14 th14source th14 1k
vth15 th15source 0 pwl(0 {vdd} 1n {vdd})
rth15 th15source th15 1k
vsi sisource 0 pwl(0 {vdd} 1n {vdd})
rsi sisource si 1k
vsq sqsource 0 pwl(0 {vdd} 1n {vdd})
rsq sqsource sq 1k

* INTERPOLATOR AND BUFFER
xpi ip in qp qn th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq pio pin vbnpi vddpi 0 pi
cw_pio pio 0 5f $ 50 um met2
cw_pin pin 0 5f $ 50 um met2
xbuffer pio pin ck ckb vbnck vddck 0 clkbuf

* LANE LOAD
* ck and ckb carry what ck_i and ck_ib carry in the slice, from a supply of their own.
vload vddload 0 {vdd}
xload ck ckb vddload 0 clock_load

.control
set num_threads=1

* CODE STEPS
shell python3 $ROOT/tools/pi_table.py pi_steps
load pi_steps.raw
let level = 1 + pwl_mask * (supply - 1)
let drive_th0 = pwl_th0 * level
alter @vth0[pwl] = drive_th0
let drive_th1 = pwl_th1 * level
alter @vth1[pwl] = drive_th1
let drive_th2 = pwl_th2 * level
alter @vth2[pwl] = drive_th2
let drive_th3 = pwl_th3 * level
alter @vth3[pwl] = drive_th3
let drive_th4 = pwl_th4 * level
alter @vth4[pwl] = drive_th4
let drive_th5 = pwl_th5 * level
alter @vth5[pwl] = drive_th5
let drive_th6 = pwl_th6 * level
alter @vth6[pwl] = drive_th6
let drive_th7 = pwl_th7 * level
alter @vth7[pwl] = drive_th7
let drive_th8 = pwl_th8 * level
alter @vth8[pwl] = drive_th8
let drive_th9 = pwl_th9 * level
alter @vth9[pwl] = drive_th9
let drive_th10 = pwl_th10 * level
alter @vth10[pwl] = drive_th10
let drive_th11 = pwl_th11 * level
alter @vth11[pwl] = drive_th11
let drive_th12 = pwl_th12 * level
alter @vth12[pwl] = drive_th12
let drive_th13 = pwl_th13 * level
alter @vth13[pwl] = drive_th13
let drive_th14 = pwl_th14 * level
alter @vth14[pwl] = drive_th14
let drive_th15 = pwl_th15 * level
alter @vth15[pwl] = drive_th15
let drive_si = pwl_si * level
alter @vsi[pwl] = drive_si
let drive_sq = pwl_sq * level
alter @vsq[pwl] = drive_sq

* The run ends just after the last step of pi_table's default timing (10.37 ns + 64 x 3 ns).
save v(ck) v(ckb) v(ip) v(in) v(pio) v(pin) i(vpi) i(vck)
* A 20 ps step ceiling moves every code by about 1.3 ps together and INL by up to 0.13 ps against 10 ps.
tran 5p 202.4n 0 20p

* SUPPLY CURRENTS
meas tran ipi avg i(vpi) from=10n to=202n
meas tran ick avg i(vck) from=10n to=202n
let i_pi_ma = -1000 * ipi
let i_clkbuf_ma = -1000 * ick
print i_pi_ma i_clkbuf_ma

* WAVEFORMS
let vref = v(ip) - v(in)
let vpiout = v(pio) - v(pin)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pi_wave.txt v(ck) v(ckb) vref vpiout
.endc
.end
