frontend bench, photodiode to LA output with the offset loop closed and four samplers as load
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
vsupply_tia vdd vdd_tia_in 0
xfilter vdd_tia_in 0 vdd_tia supply_filter
iref vdd iref 50u
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias

* PHOTOCURRENT
* 12.9 uA is the mean of 20 uApp at a 9 dB extinction ratio.
ipd 0 iph dc 12.9u ac 1

* FRONT END
xchannel iph pad 0 0 channel
xpad pad core vdd 0 pad_esd
xpadd dummy_pad dummy vdd 0 pad_esd
xmatch dummy_pad 0 0 pd_match  $ no bond wires here, so both returns sit on the bench ground with the land
xtia core dummy tiap tian ctlp ctln vbn_tia vdd_tia 0 tia
xla tiap tian laoutp laoutn vbn_la vdd 0 la
xloop laoutp laoutn ctlp ctln fast hold vbn_loop vdd 0 offset_loop

* LOOP CONTROL
vfast fast_level 0 0
rfast fast_level fast 1k
vhold hold_level 0 0
rhold hold_level hold 1k

* SAMPLER LOAD
* Clocks are held low, so each sampler shows its tracking input load.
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
cw_vbn_tia vbn_tia 0 10f  $ 100 um met2
cw_vbn_la vbn_la 0 10f  $ 100 um met2
cw_vbn_loop vbn_loop 0 10f  $ 100 um met2

.control
set num_threads=1
* Sparse keeps .noise valid, because KLU breaks it.
option sparse

* OPERATING POINT
op
let supply_ma = -i(vsupply)*1000
let tia_ma = i(vsupply_tia)*1000
let tia_outp_v = v(tiap)
let tia_outn_v = v(tian)
let la_outp_v = v(laoutp)
let ctlp_v = v(ctlp)
print supply_ma tia_ma tia_outp_v tia_outn_v la_outp_v ctlp_v

* TRANSIMPEDANCE AND BANDWIDTH
ac dec 40 1e6 40e9
let zt_db = db(v(laoutp)-v(laoutn))
meas ac zt_dbohm find zt_db at=100e6
let zt_rel = zt_db - zt_dbohm
meas ac bw_hz when zt_rel=-3 fall=1 from=100e6
meas ac peaking_db max zt_rel from=100e6 to=40e9
meas ac loop_peaking_db max zt_rel from=1e6 to=100e6
let bw_ghz = bw_hz/1e9
let tia_db = db(v(tiap)-v(tian))
meas ac tia_dbohm find tia_db at=100e6
let tia_rel = tia_db - tia_dbohm
meas ac tia_bw_hz when tia_rel=-3 fall=1 from=100e6
let tia_bw_ghz = tia_bw_hz/1e9
print bw_ghz tia_bw_ghz
set zt_midband = "$&zt_dbohm"
wrdata frontend_ac.txt zt_db tia_db

* NOISE
noise v(laoutp,laoutn) ipd dec 20 1e5 2e9
setplot noise2
let in_rms_ua = onoise_total/(10^($zt_midband/20))*1e6
print in_rms_ua
setplot noise1
wrdata frontend_noise.txt onoise_spectrum
.endc
.end
