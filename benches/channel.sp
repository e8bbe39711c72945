channel bench, package trace S21 in 50 ohm and pad capacitance
.include spice/channel.sp
.include spice/pad_esd.sp
.param vdd=1.8

* TRACE IN 50 OHM
vport1 port1 0 dc 0 ac 1
rport1 port1 near 50
xtrace near far 0 trace
rport2 far 0 50

* PAD AT ITS OPERATING POINT
* The front end holds the pad at 0.63 to 0.68 V over the corners, and the pad is all junction capacitance.
vsupply vdd 0 {vdd}
vpad pad 0 dc 0.65 ac 1
xpad pad core vdd 0 pad_esd

.control
set num_threads=1
ac dec 40 1e6 40e9
let lossdb = -db(2*v(far))
let padff = abs(imag(i(vpad)))/(2*pi*frequency)*1e15
meas ac loss_db find lossdb at=1e9
meas ac pad_ff find padff at=100e6
.endc
.end
