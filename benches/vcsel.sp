vcsel bench, light-current curve, small-signal response and a modulation step
.include benches/lib/vcsel.sp
.param vddh=3.3

vsupply vddh 0 {vddh}
isink cathode 0 dc 3m ac 1 pulse(3m 10m 0.5n 40p 40p 2n 5n)  $ Ibias 3 mA, Imod 7 mA
xvcsel vddh cathode light vcsel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LIGHT AGAINST CURRENT
dc isink 0 12m 0.05m
wrdata vcsel_dc.txt v(light) v.xvcsel.vactive#branch

* SMALL SIGNAL AT 3 AND 8 MA
* The response is taken against the current that reaches the active region, so the pad and junction
* capacitance stay out of the fit.
alter isink dc = 3m
ac dec 40 100meg 20g
let response = v(light)/v.xvcsel.vactive#branch
wrdata vcsel_ac_3ma.txt real(response) imag(response)
alter isink dc = 8m
ac dec 40 100meg 20g
let response = v(light)/v.xvcsel.vactive#branch
wrdata vcsel_ac_8ma.txt real(response) imag(response)

* MODULATION STEP
alter isink dc = 3m
tran 1p 4.5n 0 1p
wrdata vcsel_tran.txt v(light) v.xvcsel.vactive#branch
.endc
.end
