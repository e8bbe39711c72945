block measurement, front end: pulse grid, loop corner, noise density, supply rejection and sink range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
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
* Needs .param ipd_mean, the photocurrent's mean (12.9 uA is the mean of 20 uApp at a 9 dB extinction ratio).
.param ipd_mean=12.9u

* SUPPLY AND BIAS
vsupply vdd 0 {vdd} ac 0
iref vdd iref 50u
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias
cw_vbn_tia vbn_tia 0 10f  $ 100 um met2
cw_vbn_la vbn_la 0 10f  $ 100 um met2
cw_vbn_loop vbn_loop 0 10f  $ 100 um met2
cw_vcm vcm 0 10f  $ 100 um met2 to four samplers

* PHOTOCURRENT
ipd 0 iph dc {ipd_mean} ac 1

* FRONT END
xchannel iph pad 0 0 channel
xpad pad core vdd 0 pad_esd
xpadd dummy_pad dummy vdd 0 pad_esd
xmatch dummy_pad 0 0 pd_match  $ no bond wires here, so both returns sit on the bench ground with the land
xfilter vdd 0 vdd_tia supply_filter
xtia core dummy tiap tian ctlp ctln vbn_tia vdd_tia 0 tia
xla tiap tian laoutp laoutn vbn_la vdd 0 la
xloop laoutp laoutn ctlp ctln fast hold vbn_loop vdd 0 offset_loop
v_fast fast_drive 0 0
r_fast fast_drive fast 1k
v_hold hold_drive 0 0
r_hold hold_drive hold 1k
cw_core core 0 2f  $ 20 um met3, pad to the TIA edge
cw_dummy dummy 0 2f  $ 20 um met3, dummy protection to the TIA edge
cw_tiap tiap 0 2f  $ 20 um met2, TIA edge to the LA
cw_tian tian 0 2f  $ 20 um met2, TIA edge to the LA
cw_ctlp ctlp 0 4f  $ 40 um met2, loop to the TIA edge
cw_ctln ctln 0 4f  $ 40 um met2, loop to the TIA edge
v_force ctlp_force 0 0
r_force ctlp_force ctlp 1T  $ open until the sink range is measured

* SAMPLER LOAD
* Clocks are held low, so each sampler shows its tracking input load.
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

.control
set num_threads=1
* Sparse, because KLU breaks .noise.
option sparse

* OPERATING POINT
op
let tia_cm = (v(tiap) + v(tian))/2
let supply_level = v(vdd)
echo "tia_cm_v = $&tia_cm"
set supply = "$&supply_level"

* PULSE GRID
* 10 MHz bins up to 25 GHz, where the front end and the pulse's own spectrum are both negligible.
ac lin 2500 10meg 25g
let response_re = real(v(laoutp) - v(laoutn))
let response_im = imag(v(laoutp) - v(laoutn))
wrdata fe_grid.txt response_re response_im

* LOOP CORNER
ac dec 40 1k 100meg
let response_mag = mag(v(laoutp) - v(laoutn))
wrdata fe_loop.txt response_mag

* NOISE
* The density is written out to 30 GHz. The model's noise is its integral up to where it has fallen 20 dB
* below its peak above 100 MHz, and the total here covers the whole sweep.
noise v(laoutp,laoutn) ipd dec 20 1e5 30e9
let noise_total = onoise_total
echo "noise_30ghz_v = $&noise_total"
* The densities are in the plot before the totals, whose number follows the earlier analyses.
setplot previous
wrdata fe_noise.txt onoise_spectrum

* SUPPLY REJECTION
* The photocurrent's response at the same points gives the sign of the supply's share at the low end.
ac dec 20 1meg 500meg
let response_re = real(v(laoutp) - v(laoutn))
let response_im = imag(v(laoutp) - v(laoutn))
wrdata fe_supply_signal.txt response_re response_im
alter ipd acmag = 0
alter vsupply acmag = 1
ac dec 20 1meg 500meg
let response_re = real(v(laoutp) - v(laoutn))
let response_im = imag(v(laoutp) - v(laoutn))
wrdata fe_supply.txt response_re response_im
alter vsupply acmag = 0
alter ipd acmag = 1

* FAST ACQUIRE
alter v_fast dc = $supply
op
ac dec 40 1k 100meg
let response_mag = mag(v(laoutp) - v(laoutn))
wrdata fe_loop_fast.txt response_mag

* SINK RANGE
* Every operating point of this circuit takes gmin stepping, so a DC sweep is slow. The control is held
* where the loop saturates, and a bisection finds the photocurrent at which the LA output crosses zero.
alter ipd dc = 0.03
op
let control_level = v(ctlp)
echo "ctlp_max_v = $&control_level"
set control = "$&control_level"
alter v_force dc = $control
alter r_force = 1m
op
let output = v(laoutp) - v(laoutn)
echo "sink_high_v = $&output"
alter ipd dc = 0
op
let output = v(laoutp) - v(laoutn)
echo "sink_low_v = $&output"
set low_output = "$&output"
set low = 0
set high = 0.03
set step = 0
while $step lt 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter ipd dc = $middle
  op
  let output = (v(laoutp) - v(laoutn))*$low_output
  if output > 0
    set low = $middle
  else
    set high = $middle
  end
  let step = $step + 1
  set step = "$&step"
end
let sink = ($low + $high)/2
echo "sink_max_a = $&sink"
.endc
.end
