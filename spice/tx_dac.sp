.subckt tx_dac code6 code5 code4 code3 code2 code1 code0 iout vbn vdd vss

* CASCODE BIAS
* vcas puts each cell's cascode source 0.22 to 0.26 V above vss. tx_bias builds the same circuit from the same vbn,
* so its reference cell and these cells see equal drain voltages on the current sources and switches.
xgn bias_mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ half a cell's source, about 50 uA
xgp1 bias_mirror bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8  $ wide, 0.13 to 0.16 V Vdsat
xgp2 vcas bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8  $ stays saturated with vcas 0.16 V under vdd at ss
xgc vcas vcas level vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7  $ half a cell's cascode, same density and source lift
xgr level vss vss sky130_fd_pr__res_high_po w=1.41 l=23  $ 5.6 kohm, 0.25 to 0.3 V of source lift at 50 uA
cw_vcas vcas vss 30f  $ 300 um met2 along the cascode row

* CELLS
* Each bit is a row of half cells in parallel: a current source on vbn, a code switch and a thick-oxide cascode
* to the pad. The switch sits below the cascode, so the current sources' gates never move and vbn takes little
* charge on a code change. Each cascode pair shares its drain, hence half the drain area.
xs6 lower6 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=128 mult=128  $ 64 LSB, 50 uA a half cell, 0.14 to 0.21 V Vdsat
xw6 upper6 code6 lower6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=128 mult=128  $ about 12 mV on at vdd
xc6 bus vcas upper6 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7 m=128 mult=128  $ 17 uA/um, narrow for the pad's capacitance, vcas stays 0.16 V under vdd at ss
xs5 lower5 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=64 mult=64  $ 32 LSB
xw5 upper5 code5 lower5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=64 mult=64  $ same half cell
xc5 bus vcas upper5 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7 m=64 mult=64  $ same half cell
xs4 lower4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=32 mult=32  $ 16 LSB
xw4 upper4 code4 lower4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32 mult=32  $ same half cell
xc4 bus vcas upper4 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7 m=32 mult=32  $ same half cell
xs3 lower3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16  $ 8 LSB
xw3 upper3 code3 lower3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16  $ same half cell
xc3 bus vcas upper3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7 m=16 mult=16  $ same half cell
xs2 lower2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8  $ 4 LSB
xw2 upper2 code2 lower2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8  $ same half cell
xc2 bus vcas upper2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7 m=8 mult=8  $ same half cell
xs1 lower1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4  $ 2 LSB
xw1 upper1 code1 lower1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4  $ same half cell
xc1 bus vcas upper1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7 m=4 mult=4  $ same half cell
xs0 lower0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2  $ 1 LSB, 0.1 mA
xw0 upper0 code0 lower0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2  $ same half cell
xc0 bus vcas upper0 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.75 as=1.5 pd=3.5 ps=7 m=2 mult=2  $ same half cell

* OUTPUT BUS
* 12.7 mA needs about 5 um of met1 for electromigration, so the cascode drains join on met3.
rbus bus iout sky130_fd_pr__res_generic_m3 w=10 l=150  $ 150 um of met3, about 0.7 ohm
cw_bus bus vss 40f  $ 150 um of met3, 10 um wide
cw_vbn vbn vss 40f  $ 400 um of met2 under the source rows
.ends tx_dac
