supply bench, input-referred current per volt of ripple on each rail of the slice
.include spice/channel.sp
.include spice/pad_esd.sp
.include spice/tia.sp
.include spice/supply_filter.sp
.include spice/la_stage.sp
.include spice/la.sp
.include spice/offset_loop.sp
.include spice/sampler.sp
.include spice/bias.sp
.param vdd=1.8

* RAILS
* Each source sits on the on-chip rail itself, so the figure is the circuit's own rejection. The decoupling
* and the bond wires set the ripple, which the lane measures.
vsupply_fe vdd_fe 0 dc {vdd} ac 0
vsupply_ck vdd_ck 0 dc {vdd} ac 0
iref vdd_fe iref 50u
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd_fe 0 bias

* PHOTOCURRENT
* 12.9 uA is the mean of 20 uApp at a 9 dB extinction ratio.
ipd 0 iph dc 12.9u ac 1

* FRONT END
xchannel iph pad 0 0 channel
xpad pad core vdd_fe 0 pad_esd
xpadd dummy_pad dummy vdd_fe 0 pad_esd
xfilter vdd_fe 0 vdd_tia supply_filter
xtia core dummy tiap tian ctlp ctln vbn_tia vdd_tia 0 tia
xla tiap tian laoutp laoutn vbn_la vdd_fe 0 la
xloop laoutp laoutn ctlp ctln fast hold vbn_loop vdd_fe 0 offset_loop

* LOOP CONTROL
vfast fast_level 0 0
rfast fast_level fast 1k
vhold hold_level 0 0
rhold hold_level hold 1k

* SAMPLERS ON THE CLOCK RAIL
* Clocks are held low, so each sampler shows its tracking input load and its coupling from vdd_ck.
vclock clock_level 0 0
rclock clock_level clock 1k
vcal cal_level 0 0
rcal cal_level cal 1k
vtrim trim_level 0 0
rtrim trim_level trim 1k
xsd0 laoutp laoutn clock cal vcm trim trim trim trim trim trim d0 d0b vdd_ck 0 sampler
xsd1 laoutp laoutn clock cal vcm trim trim trim trim trim trim d1 d1b vdd_ck 0 sampler
xse0 laoutp laoutn clock cal vcm trim trim trim trim trim trim e0 e0b vdd_ck 0 sampler
xse1 laoutp laoutn clock cal vcm trim trim trim trim trim trim e1 e1b vdd_ck 0 sampler

* WIRE LOADS
cw_core core 0 2f  $ 20 um met3, pad to the TIA edge
cw_dummy dummy 0 2f  $ 20 um met3, dummy protection to the TIA edge
cw_tiap tiap 0 2f  $ 20 um met2, TIA edge to the LA
cw_tian tian 0 2f  $ 20 um met2, TIA edge to the LA
cw_laoutp laoutp 0 20f  $ 200 um met2 to four samplers and the loop
cw_laoutn laoutn 0 20f  $ 200 um met2 to four samplers and the loop
cw_ctlp ctlp 0 4f  $ 40 um met2, loop to the TIA edge
cw_ctln ctln 0 4f  $ 40 um met2, loop to the TIA edge
cw_vcm vcm 0 10f  $ 100 um met2 to four samplers
cw_vbn_tia vbn_tia 0 10f  $ 100 um met2
cw_vbn_la vbn_la 0 15f  $ 150 um met2
cw_vbn_loop vbn_loop 0 10f  $ 100 um met2

.control
set num_threads=1
op

* TRANSIMPEDANCE
ac dec 40 1e6 2e9
let zt = v(laoutp)-v(laoutn)

* FRONT-END RAIL
alter @ipd[acmag] = 0
alter @vsupply_fe[acmag] = 1
ac dec 40 1e6 2e9
let rejection_fe = abs(v(laoutp)-v(laoutn))/abs(ac1.zt)*1e6
meas ac fe_worst max rejection_fe from=1e6 to=2e9
wrdata supply_fe.txt rejection_fe

* CLOCK RAIL
alter @vsupply_fe[acmag] = 0
alter @vsupply_ck[acmag] = 1
ac dec 40 1e6 2e9
let rejection_ck = abs(v(laoutp)-v(laoutn))/abs(ac1.zt)*1e6
meas ac ck_worst max rejection_ck from=1e6 to=2e9
wrdata supply_ck.txt rejection_ck

* WORST RAIL
let rejection_fe_ua_per_v = ac2.fe_worst
let rejection_ck_ua_per_v = ck_worst
let supply_rejection_ua_per_v = rejection_ck_ua_per_v
if rejection_fe_ua_per_v > rejection_ck_ua_per_v
  let supply_rejection_ua_per_v = rejection_fe_ua_per_v
end
print rejection_fe_ua_per_v rejection_ck_ua_per_v supply_rejection_ua_per_v
.endc
.end
