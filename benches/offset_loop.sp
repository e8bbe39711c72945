offset_loop bench, input-referred offset of the loop amplifier over 30 mismatch draws
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include spice/offset_loop.sp
.include spice/bias.sp
.param vdd=1.8
.param control=0.58

* The kit draws a device's mismatch once for each instance, so the 30 copies below are 30 independent
* samples under one seed. Run through a sign-off row, drop the seed line, because the row sets its own.
.option seed=1

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias
cw_vbn_loop vbn_loop 0 10f  $ 100 um met2

* SENSE INPUT
* The LA output rests about 0.1 V below vdd. The difference is swept, and each copy's offset is the input at
* which its output current into ctlp, held at its tracking level, is zero.
vcommon senn 0 {vdd - 0.1}
vdifference senp senn 0
vfast fast 0 0
vhold hold 0 0
vcontrol control 0 {control}

* LOOP AMPLIFIERS
xloop1 senp senn ctlp1 ctln1 fast hold vbn_loop vdd 0 offset_loop
vout1 control ctlp1 0
xloop2 senp senn ctlp2 ctln2 fast hold vbn_loop vdd 0 offset_loop
vout2 control ctlp2 0
xloop3 senp senn ctlp3 ctln3 fast hold vbn_loop vdd 0 offset_loop
vout3 control ctlp3 0
xloop4 senp senn ctlp4 ctln4 fast hold vbn_loop vdd 0 offset_loop
vout4 control ctlp4 0
xloop5 senp senn ctlp5 ctln5 fast hold vbn_loop vdd 0 offset_loop
vout5 control ctlp5 0
xloop6 senp senn ctlp6 ctln6 fast hold vbn_loop vdd 0 offset_loop
vout6 control ctlp6 0
xloop7 senp senn ctlp7 ctln7 fast hold vbn_loop vdd 0 offset_loop
vout7 control ctlp7 0
xloop8 senp senn ctlp8 ctln8 fast hold vbn_loop vdd 0 offset_loop
vout8 control ctlp8 0
xloop9 senp senn ctlp9 ctln9 fast hold vbn_loop vdd 0 offset_loop
vout9 control ctlp9 0
xloop10 senp senn ctlp10 ctln10 fast hold vbn_loop vdd 0 offset_loop
vout10 control ctlp10 0
xloop11 senp senn ctlp11 ctln11 fast hold vbn_loop vdd 0 offset_loop
vout11 control ctlp11 0
xloop12 senp senn ctlp12 ctln12 fast hold vbn_loop vdd 0 offset_loop
vout12 control ctlp12 0
xloop13 senp senn ctlp13 ctln13 fast hold vbn_loop vdd 0 offset_loop
vout13 control ctlp13 0
xloop14 senp senn ctlp14 ctln14 fast hold vbn_loop vdd 0 offset_loop
vout14 control ctlp14 0
xloop15 senp senn ctlp15 ctln15 fast hold vbn_loop vdd 0 offset_loop
vout15 control ctlp15 0
xloop16 senp senn ctlp16 ctln16 fast hold vbn_loop vdd 0 offset_loop
vout16 control ctlp16 0
xloop17 senp senn ctlp17 ctln17 fast hold vbn_loop vdd 0 offset_loop
vout17 control ctlp17 0
xloop18 senp senn ctlp18 ctln18 fast hold vbn_loop vdd 0 offset_loop
vout18 control ctlp18 0
xloop19 senp senn ctlp19 ctln19 fast hold vbn_loop vdd 0 offset_loop
vout19 control ctlp19 0
xloop20 senp senn ctlp20 ctln20 fast hold vbn_loop vdd 0 offset_loop
vout20 control ctlp20 0
xloop21 senp senn ctlp21 ctln21 fast hold vbn_loop vdd 0 offset_loop
vout21 control ctlp21 0
xloop22 senp senn ctlp22 ctln22 fast hold vbn_loop vdd 0 offset_loop
vout22 control ctlp22 0
xloop23 senp senn ctlp23 ctln23 fast hold vbn_loop vdd 0 offset_loop
vout23 control ctlp23 0
xloop24 senp senn ctlp24 ctln24 fast hold vbn_loop vdd 0 offset_loop
vout24 control ctlp24 0
xloop25 senp senn ctlp25 ctln25 fast hold vbn_loop vdd 0 offset_loop
vout25 control ctlp25 0
xloop26 senp senn ctlp26 ctln26 fast hold vbn_loop vdd 0 offset_loop
vout26 control ctlp26 0
xloop27 senp senn ctlp27 ctln27 fast hold vbn_loop vdd 0 offset_loop
vout27 control ctlp27 0
xloop28 senp senn ctlp28 ctln28 fast hold vbn_loop vdd 0 offset_loop
vout28 control ctlp28 0
xloop29 senp senn ctlp29 ctln29 fast hold vbn_loop vdd 0 offset_loop
vout29 control ctlp29 0
xloop30 senp senn ctlp30 ctln30 fast hold vbn_loop vdd 0 offset_loop
vout30 control ctlp30 0

.control
set num_threads=1
let points = 0
dc vdifference -40m 40m 0.1m
let points = length(v(senp))
if points ne 801
  echo "error: the DC sweep stopped before 40 mV"
  quit 1
end
let samples = 0
let total = 0
let squares = 0
let first = i(vout1)[0]*i(vout1)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 1 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset1 when i(vout1)=0
let total = total + offset1
let squares = squares + offset1^2
let samples = samples + 1
let first = i(vout2)[0]*i(vout2)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 2 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset2 when i(vout2)=0
let total = total + offset2
let squares = squares + offset2^2
let samples = samples + 1
let first = i(vout3)[0]*i(vout3)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 3 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset3 when i(vout3)=0
let total = total + offset3
let squares = squares + offset3^2
let samples = samples + 1
let first = i(vout4)[0]*i(vout4)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 4 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset4 when i(vout4)=0
let total = total + offset4
let squares = squares + offset4^2
let samples = samples + 1
let first = i(vout5)[0]*i(vout5)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 5 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset5 when i(vout5)=0
let total = total + offset5
let squares = squares + offset5^2
let samples = samples + 1
let first = i(vout6)[0]*i(vout6)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 6 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset6 when i(vout6)=0
let total = total + offset6
let squares = squares + offset6^2
let samples = samples + 1
let first = i(vout7)[0]*i(vout7)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 7 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset7 when i(vout7)=0
let total = total + offset7
let squares = squares + offset7^2
let samples = samples + 1
let first = i(vout8)[0]*i(vout8)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 8 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset8 when i(vout8)=0
let total = total + offset8
let squares = squares + offset8^2
let samples = samples + 1
let first = i(vout9)[0]*i(vout9)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 9 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset9 when i(vout9)=0
let total = total + offset9
let squares = squares + offset9^2
let samples = samples + 1
let first = i(vout10)[0]*i(vout10)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 10 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset10 when i(vout10)=0
let total = total + offset10
let squares = squares + offset10^2
let samples = samples + 1
let first = i(vout11)[0]*i(vout11)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 11 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset11 when i(vout11)=0
let total = total + offset11
let squares = squares + offset11^2
let samples = samples + 1
let first = i(vout12)[0]*i(vout12)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 12 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset12 when i(vout12)=0
let total = total + offset12
let squares = squares + offset12^2
let samples = samples + 1
let first = i(vout13)[0]*i(vout13)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 13 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset13 when i(vout13)=0
let total = total + offset13
let squares = squares + offset13^2
let samples = samples + 1
let first = i(vout14)[0]*i(vout14)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 14 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset14 when i(vout14)=0
let total = total + offset14
let squares = squares + offset14^2
let samples = samples + 1
let first = i(vout15)[0]*i(vout15)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 15 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset15 when i(vout15)=0
let total = total + offset15
let squares = squares + offset15^2
let samples = samples + 1
let first = i(vout16)[0]*i(vout16)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 16 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset16 when i(vout16)=0
let total = total + offset16
let squares = squares + offset16^2
let samples = samples + 1
let first = i(vout17)[0]*i(vout17)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 17 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset17 when i(vout17)=0
let total = total + offset17
let squares = squares + offset17^2
let samples = samples + 1
let first = i(vout18)[0]*i(vout18)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 18 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset18 when i(vout18)=0
let total = total + offset18
let squares = squares + offset18^2
let samples = samples + 1
let first = i(vout19)[0]*i(vout19)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 19 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset19 when i(vout19)=0
let total = total + offset19
let squares = squares + offset19^2
let samples = samples + 1
let first = i(vout20)[0]*i(vout20)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 20 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset20 when i(vout20)=0
let total = total + offset20
let squares = squares + offset20^2
let samples = samples + 1
let first = i(vout21)[0]*i(vout21)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 21 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset21 when i(vout21)=0
let total = total + offset21
let squares = squares + offset21^2
let samples = samples + 1
let first = i(vout22)[0]*i(vout22)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 22 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset22 when i(vout22)=0
let total = total + offset22
let squares = squares + offset22^2
let samples = samples + 1
let first = i(vout23)[0]*i(vout23)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 23 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset23 when i(vout23)=0
let total = total + offset23
let squares = squares + offset23^2
let samples = samples + 1
let first = i(vout24)[0]*i(vout24)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 24 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset24 when i(vout24)=0
let total = total + offset24
let squares = squares + offset24^2
let samples = samples + 1
let first = i(vout25)[0]*i(vout25)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 25 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset25 when i(vout25)=0
let total = total + offset25
let squares = squares + offset25^2
let samples = samples + 1
let first = i(vout26)[0]*i(vout26)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 26 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset26 when i(vout26)=0
let total = total + offset26
let squares = squares + offset26^2
let samples = samples + 1
let first = i(vout27)[0]*i(vout27)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 27 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset27 when i(vout27)=0
let total = total + offset27
let squares = squares + offset27^2
let samples = samples + 1
let first = i(vout28)[0]*i(vout28)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 28 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset28 when i(vout28)=0
let total = total + offset28
let squares = squares + offset28^2
let samples = samples + 1
let first = i(vout29)[0]*i(vout29)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 29 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset29 when i(vout29)=0
let total = total + offset29
let squares = squares + offset29^2
let samples = samples + 1
let first = i(vout30)[0]*i(vout30)[length(v(senp))-1]
if first ge 0
  echo "error: loop copy 30 has no output zero between -40 and 40 mV"
  quit 1
end
meas dc offset30 when i(vout30)=0
let total = total + offset30
let squares = squares + offset30^2
let samples = samples + 1
let mean = total/samples
let offset_mean_mv = mean*1000
let offset_sigma_mv = sqrt((squares - samples*mean^2)/(samples - 1))*1000
print samples offset_mean_mv offset_sigma_mv
.endc
.end
