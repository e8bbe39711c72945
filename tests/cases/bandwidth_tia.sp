bandwidth case, one real pole at 2 GHz between the TIA outputs
.param pole_hz=2e9
ipd 0 tiap dc 0 ac 1
rtiap tiap 0 1k
ctiap tiap 0 {1/(6.283185307179586*1000*pole_hz)}
rtian tian 0 1k
.end
