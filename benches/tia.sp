tia bench, photodiode through channel and pad to the TIA output, first LA stage as load
.include spice/channel.sp
.include spice/pad_esd.sp
.include spice/pd_match.sp
.include spice/tia.sp
.include spice/la_stage.sp
.include spice/la.sp
.include spice/offset_loop.sp
.include spice/bias.sp
.param vdd=1.8

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vsupply_tia vdd vdd_tia 0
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

* LA AND OFFSET LOOP
* The whole LA and the offset loop are present so that the loop sets ctlp and ctln, and with them
* the sink currents, as in the lane. The first LA stage is the TIA's load.
xla tiap tian laoutp laoutn vbn_la vdd 0 la
xloop laoutp laoutn ctlp ctln fast hold vbn_loop vdd 0 offset_loop
vfast fast_level 0 0
rfast fast_level fast 1k
vhold hold_level 0 0
rhold hold_level hold 1k

* WIRE LOADS
* The TIA is simulated from its extracted layout, so its nets carry only the routes from its edge to the
* pad, the LA and the loop. The other estimates stay until those blocks are drawn.
cw_core core 0 2f  $ 20 um met3, pad to the TIA edge
cw_dummy dummy 0 2f  $ 20 um met3, dummy pad to the TIA edge
cw_tiap tiap 0 2f  $ 20 um met2, TIA edge to the LA
cw_tian tian 0 2f  $ 20 um met2, TIA edge to the LA
cw_laoutp laoutp 0 20f  $ 200 um met2 to four samplers and the loop
cw_laoutn laoutn 0 20f  $ 200 um met2 to four samplers and the loop
cw_ctlp ctlp 0 4f  $ 40 um met2, loop to the TIA edge
cw_ctln ctln 0 4f  $ 40 um met2, loop to the TIA edge
cw_vbn_tia vbn_tia 0 10f  $ 100 um met2
cw_vbn_la vbn_la 0 10f  $ 100 um met2
cw_vbn_loop vbn_loop 0 10f  $ 100 um met2

.control
set num_threads=1
* Sparse keeps .noise valid, because KLU breaks it.
option sparse

* OPERATING POINT
op
let tia_ma = i(vsupply_tia)*1000
let tia_outp_v = v(tiap)
let tia_outn_v = v(tian)
let ctlp_v = v(ctlp)
let ctln_v = v(ctln)
print tia_ma tia_outp_v tia_outn_v ctlp_v ctln_v

* TRANSIMPEDANCE AT 100 MHZ
ac lin 1 100e6 100e6
let zt_dbohm = db(v(tiap)-v(tian))
print zt_dbohm
set zt_midband = "$&zt_dbohm"

* BANDWIDTH
* The -3 dB point is searched point by point rather than with meas, because a failed meas keeps an
* old value. With no crossing below 40 GHz bw_ghz is never printed, and the row fails as missing.
ac dec 40 1e6 40e9
let frequency_hz = real(frequency)
let tia_rel = db(v(tiap)-v(tian)) - $zt_midband
let points = length(frequency_hz)
let index = 1
while index < points
  if frequency_hz[index] > 100e6
    if tia_rel[index] < -3
      break
    end
  end
  let index = index + 1
end
if index < points
  let below = index - 1
  let fraction = (-3 - tia_rel[below])/(tia_rel[index] - tia_rel[below])
  let log_bw = log10(frequency_hz[below]) + fraction*(log10(frequency_hz[index]) - log10(frequency_hz[below]))
  let bw_ghz = 10^log_bw/1e9
  print bw_ghz
else
  echo "no -3 dB point between 100 MHz and 40 GHz"
end
let peaking_db = vecmax(tia_rel)
print peaking_db
wrdata tia_ac.txt tia_rel

* NOISE
* The integrated plot is current after noise, and the spectrum the one before it. Plot numbers
* are not used, because ngspice counts them across the earlier ac runs.
noise v(tiap,tian) ipd dec 20 1e5 2e9
let in_rms_ua = onoise_total/(10^($zt_midband/20))*1e6
print in_rms_ua
setplot previous
wrdata tia_noise.txt onoise_spectrum
.endc
.end
