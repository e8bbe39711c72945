* PHOTODIODE BIAS
.subckt pd_filter vdd vss out
xrf vdd out vss sky130_fd_pr__res_high_po w=2.85 l=7  $ about 1 kohm
xcf vss out vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=63 mult=63  $ 20 pF
.ends pd_filter
