block measurement, interpolator and clock buffer: phase at every code, supply and temperature shifts
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/pi.sp
.include spice/clkbuf.sp
.include spice/bias.sp
.include spice/sampler.sp
.include spice/dff.sp
.include spice/dff_sync.sp
.include benches/lib/quad_clock.sp
.param vdd=1.8
.csparam supply={vdd} supply_high={1.05*vdd} supply_low={0.95*vdd}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias

* QUADRATURE CLOCK
xclock ip in qp qn quad_clock
cw_ip ip 0 20f  $ 200 um met2
cw_in in 0 20f  $ 200 um met2
cw_qp qp 0 20f  $ 200 um met2
cw_qn qn 0 20f  $ 200 um met2

* CODE LINES
* Code 0 until 10.37 ns, then codes 1 to 63 and back to 0, 3 ns each.
.include benches/blocks/clock_codes.sp

* INTERPOLATOR AND BUFFER
xpi ip in qp qn th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq pio pin vbn_pi vdd 0 pi
cw_pio pio 0 5f  $ 50 um met2
cw_pin pin 0 5f  $ 50 um met2
xbuffer pio pin ck_i ck_ib vbn_ck vdd 0 clkbuf
xload ck_i ck_ib vdd 0 clock_load

.options klu

.control
set num_threads=1
set supply = "$&supply"
set supply_high = "$&supply_high"
set supply_low = "$&supply_low"
save v(ck_i) v(ck_ib)
tran 5p 2.02370e-07 0 2e-11
wrdata clock_steps.txt v(ck_i) v(ck_ib)

* SUPPLY AND TEMPERATURE
* The header holds the corner's supply as the parameter vdd and its temperature as .temp. alterparam and
* reset move the supply. A reset also restores the header's temperature, so option temp comes after it.
alterparam vdd = $supply_high
reset
tran 5p 1.03700e-08 0 2e-11
wrdata clock_vdd_high.txt v(ck_i)
alterparam vdd = $supply_low
reset
tran 5p 1.03700e-08 0 2e-11
wrdata clock_vdd_low.txt v(ck_i)
alterparam vdd = $supply
reset
option temp = -40
tran 5p 1.03700e-08 0 2e-11
wrdata clock_cold.txt v(ck_i)
reset
option temp = 85
tran 5p 1.03700e-08 0 2e-11
wrdata clock_hot.txt v(ck_i)
.endc
.end
