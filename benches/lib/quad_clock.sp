.subckt quad_clock ip in qp qn params: vcm=1.3 vpp=0.6 freq=1g source=50

* I PHASE
vip ipsource 0 sin({vcm} {vpp/4} {freq} 0 0 0)
vin insource 0 sin({vcm} {-vpp/4} {freq} 0 0 0)
rip ipsource ip {source}
rin insource in {source}

* Q PHASE
vqp qpsource 0 sin({vcm} {vpp/4} {freq} 0 0 -90)
vqn qnsource 0 sin({vcm} {-vpp/4} {freq} 0 0 -90)
rqp qpsource qp {source}
rqn qnsource qn {source}
.ends quad_clock
