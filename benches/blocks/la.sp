block measurement, LA transfer with four samplers as load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/la_stage.sp
.include spice/la.sp
.include spice/sampler.sp
.include spice/bias.sp
.param vdd=1.8
* Needs .param tia_cm, the TIA's output common mode that the front-end deck prints as tia_cm_v.
.param tia_cm=1.31

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias
cw_vbn_tia vbn_tia 0 10f  $ 100 um met2
cw_vbn_la vbn_la 0 10f  $ 100 um met2
cw_vbn_loop vbn_loop 0 10f  $ 100 um met2
cw_vcm vcm 0 10f  $ 100 um met2 to four samplers

* INPUT
* Every operating point here takes gmin stepping, so a DC sweep is slow. A triangle of 80 mV over 160 ns
* is quasi-static for the LA, and its lag is the same up and down.
vcommon common 0 {tia_cm}
vdiff diff 0 pwl(0 -0.04 8e-08 0.04 1.6e-07 -0.04)
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xla inp inn laoutp laoutn vbn_la vdd 0 la

* SAMPLER LOAD
v_clock clock_drive 0 0
r_clock clock_drive clock 1k
v_cal cal_drive 0 0
r_cal cal_drive cal 1k
v_trim trim_drive 0 0
r_trim trim_drive trim 1k
xload0 laoutp laoutn clock cal vcm trim trim trim trim trim trim q0 qb0 vdd 0 sampler
xload1 laoutp laoutn clock cal vcm trim trim trim trim trim trim q1 qb1 vdd 0 sampler
xload2 laoutp laoutn clock cal vcm trim trim trim trim trim trim q2 qb2 vdd 0 sampler
xload3 laoutp laoutn clock cal vcm trim trim trim trim trim trim q3 qb3 vdd 0 sampler
cw_laoutp laoutp 0 20f  $ 200 um met2 to four samplers and the loop
cw_laoutn laoutn 0 20f  $ 200 um met2 to four samplers and the loop

.options klu

.control
set num_threads=1
save v(diff) v(laoutp) v(laoutn)
tran 0.1n 1.6e-07 0 0.2n
let output = v(laoutp) - v(laoutn)
wrdata la_transfer.txt v(diff) output
.endc
.end
