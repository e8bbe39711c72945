bandwidth case, two real poles at 2.5 GHz to the LA output and one at 4 GHz at the TIA output
.param pole_hz=2.5e9 tia_pole_hz=4e9
ipd 0 iph dc 0 ac 1
rph iph 0 1k

* TIA OUTPUT
etia tia_drive 0 iph 0 1
rtiap tia_drive tiap 1k
ctiap tiap 0 {1/(6.283185307179586*1000*tia_pole_hz)}
rtian tian 0 1k

* LA OUTPUT
efirst first 0 iph 0 1
rfirst first middle 1k
cfirst middle 0 {1/(6.283185307179586*1000*pole_hz)}
esecond second 0 middle 0 1
rsecond second laoutp 1k
csecond laoutp 0 {1/(6.283185307179586*1000*pole_hz)}
rlaoutn laoutn 0 1k
.end
