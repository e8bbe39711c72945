la_eye bench, PRBS7 at 500 uApp through channel, TIA, LA and offset loop into four samplers
.include spice/channel.sp
.include spice/pad_esd.sp
.include spice/pd_match.sp
.include spice/tia.sp
.include spice/supply_filter.sp
.include spice/la_stage.sp
.include spice/la.sp
.include spice/offset_loop.sp
.include spice/sampler.sp
.include spice/bias.sp
.param vdd=1.8

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias

* PHOTOCURRENT
* The pattern starts with 2 ns at the mean current, so the operating point has the offset loop settled.
* The eye is taken from 10 ns on, over 144 bits, which is more than one PRBS7 period.
ipd 0 iph pwl
.include tests/cases/la_eye_500u.pwl

* FRONT END
xchannel iph pad 0 0 channel
xpad pad core vdd 0 pad_esd
xpadd dummy_pad dummy vdd 0 pad_esd
xmatch dummy_pad 0 0 pd_match  $ no bond wires here, so both returns sit on the bench ground with the land
xfilter vdd 0 vdd_tia supply_filter
xtia core dummy tiap tian ctlp ctln vbn_tia vdd_tia 0 tia
xla tiap tian laoutp laoutn vbn_la vdd 0 la
xloop laoutp laoutn ctlp ctln fast hold vbn_loop vdd 0 offset_loop

* LOOP CONTROL
vfast fast_level 0 0
rfast fast_level fast 1k
vhold hold_level 0 0
rhold hold_level hold 1k

* SAMPLER LOAD
* Clocks are held low, so every sampler stays in reset and shows its tracking input load.
vclock clock_level 0 0
rclock clock_level clock 1k
vcal cal_level 0 0
rcal cal_level cal 1k
vtrim trim_level 0 0
rtrim trim_level trim 1k
xsd0 laoutp laoutn clock cal vcm trim trim trim trim trim trim d0 d0b vdd 0 sampler
xsd1 laoutp laoutn clock cal vcm trim trim trim trim trim trim d1 d1b vdd 0 sampler
xse0 laoutp laoutn clock cal vcm trim trim trim trim trim trim e0 e0b vdd 0 sampler
xse1 laoutp laoutn clock cal vcm trim trim trim trim trim trim e1 e1b vdd 0 sampler

* WIRE LOADS
* The TIA is simulated from its extracted layout, so its nets carry only the routes from its edge to the
* pad, the LA and the loop. The other estimates stay until those blocks are drawn.
cw_core core 0 2f  $ 20 um met3, pad to the TIA edge
cw_dummy dummy 0 2f  $ 20 um met3, dummy protection to the TIA edge
cw_tiap tiap 0 2f  $ 20 um met2, TIA edge to the LA
cw_tian tian 0 2f  $ 20 um met2, TIA edge to the LA
cw_laoutp laoutp 0 20f  $ 200 um met2 to four samplers and the loop
cw_laoutn laoutn 0 20f  $ 200 um met2 to four samplers and the loop
cw_ctlp ctlp 0 4f  $ 40 um met2, loop to the TIA edge
cw_ctln ctln 0 4f  $ 40 um met2, loop to the TIA edge
cw_vcm vcm 0 10f  $ 100 um met2 to four samplers

.options klu

.control
set num_threads=1
save v(laoutp) v(laoutn) v(ctlp)
* A 40 ps step ceiling moves the eye width by under 0.01 UI against 20 ps, at 72 % of the CPU.
tran 5p 82n 0 40p
let eye = v(laoutp)-v(laoutn)
let common = (v(laoutp)+v(laoutn))/2
meas tran la_cm_v avg common from=10n to=82n
meas tran eye_max max eye from=10n to=82n
meas tran eye_min min eye from=10n to=82n
meas tran ctlp_v avg v(ctlp) from=10n to=82n
let la_swing_mvpp = (eye_max-eye_min)*1000
print la_swing_mvpp
linearize eye
wrdata la_eye.txt eye
.endc
.end
