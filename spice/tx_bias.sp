.subckt tx_bias iref vbn vdd vss

* REFERENCE CELL
* iref runs through one half cell of tx_dac, its switch held on and its cascode on the same vcas, with the
* source's gate taken from the cascode's drain. Each DAC cell then copies iref at equal drain voltages, so
* the DACs hold their 0.1 mA steps without a cascoded mirror between here and there.
xrs lower iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ tx_dac's half-cell source, 50 uA
xrw upper vdd lower vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ tx_dac's code switch, held on
xrc iref vcas upper vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7  $ tx_dac's half-cell cascode, 17 uA/um

* CASCODE BIAS
* A copy of the one in tx_dac, fed from the same vbn, so that both make the same vcas.
xgn bias_mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as in tx_dac
xgp1 bias_mirror bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8  $ as in tx_dac
xgp2 vcas bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8  $ as in tx_dac
xgc vcas vcas level vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7  $ as in tx_dac
xgr level vss vss sky130_fd_pr__res_high_po w=1.41 l=23  $ as in tx_dac
cw_vcas vcas vss 5f  $ 50 um met1

* START-UP
* A reference current with no compliance limit also finds a state in which vcas is too low for the reference
* cell and iref sits far above vdd. xsu lifts vcas from iref in that state and is off in normal operation
* (its gate sits 0.5 V under vcas).
xsu vdd iref vcas vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, only needs to pull vcas off the floor

* OUTPUT FILTER
xrf iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=20  $ 10 kohm, no DC current
xcf vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, 18 ns with xrf against code kicks
cw_iref iref vss 20f  $ 200 um met2 from the slice's reference
.ends tx_bias
