* VCSEL
* The rate equations count carriers and photons as the currents that empty them, q N / tau_n and q S / tau_p,
* so each equation is the current balance of one node.
.subckt vcsel anode cathode light
.param tau_n = 2n  $ carrier lifetime
.param tau_p = 5p  $ photon lifetime
.param rate = {6.2831853*3g/sqrt(1m)}  $ relaxation-oscillation factor, 2 pi x 3 GHz per sqrt(mA) above threshold
.param kfactor = 0.5n  $ damping K-factor, 4 pi^2 (tau_p + epsilon/g0)
.param beta = 1e-4  $ spontaneous emission into the mode
.param gap = {1/(rate**2*tau_n*tau_p)/1m}  $ recombination current from transparency to threshold, 0.28 mA as 1 V per mA
.param saturation = {1/(rate**2*tau_p*(kfactor/39.478418 - tau_p))/1m}  $ photon current that halves the gain, 73 mA as 1 V per mA

* JUNCTION AND PARASITICS
djunction anode active junction  $ near 1.5 V at 10 mA
vactive active inner 0  $ senses the current injected into the active region
cjunction anode inner 0.15p
rseries inner die 60  $ mirrors and contacts
cpad anode die 0.2p  $ the VCSEL die's pad, across the device
lbond die cathode 0.5n  $ about 0.5 mm to the chip's cathode pad
.model junction d is=2.1e-15 n=2 eg=1.42 xti=3 tnom=25  $ eg and xti hold the drop within a few mV over temperature

* THRESHOLD AND SLOPE OVER TEMPERATURE
* Threshold is 0.7 mA at 25 C and rises as ((T - 20 C)/110 C)^2 either side. The slope is the quadratic through
* 0.56, 0.50 and 0.38 W/A at -40, 25 and 85 C.
bthreshold threshold 0 v = 0.7*(1 + ((temper - 20)/110)**2)
bslope slope 0 v = 0.50 - 1.4831e-3*(temper - 25) - 8.615e-6*(temper - 25)**2
btransparency transparency 0 v = v(threshold) - {gap}

* CARRIERS
* tau_n dN/dt = I - N - G S, each term a current. N is the recombination current in rcarriers and S the cavity
* loss current in rphotons, both 1 V per mA.
finject 0 carriers vactive 1
ccarriers carriers 0 {tau_n/1k}
rcarriers carriers 0 1k  $ recombination, tau_n
bstimulated carriers 0 i = v(gain)*v(photons)/1k

* PHOTONS
* tau_p dS/dt = G S - S + beta N, with the gain over loss G = (N - N_tr) / gap / (1 + S / saturation).
* Stimulated emission takes only the positive part of S, because the plain equations have a second DC
* solution with negative photons above threshold and a DC sweep up from zero current stayed on it.
bgain gain 0 v = (v(carriers) - v(transparency))/{gap}/(1 + v(photons)/{saturation})
cphotons photons 0 {tau_p/1k}
rphotons photons 0 1k  $ cavity loss, tau_p
bamplify 0 photons i = v(gain)*(v(photons) + abs(v(photons)))/2k
bspontaneous 0 photons i = {beta}*v(carriers)/1k

* OUTPUT
* Light above threshold is slope (I - Ith), 1 V per mW
blight light 0 v = v(slope)*v(photons)
.ends vcsel
