.subckt la_stage inp inn outp outn vbn vdd vss pair_width=8 pair_count=2 tail_units=12 load_length=1.7 load_width=1.41

* LOADS
xrp vdd outp vss sky130_fd_pr__res_high_po w={load_width} l={load_length}  $ I*R sets the swing, R*C the pole
xrn vdd outn vss sky130_fd_pr__res_high_po w={load_width} l={load_length}  $ matches xrp

* PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w={pair_width} l=0.15 ad={0.29*pair_width} as={0.29*pair_width} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)} m={pair_count}  $ gm/Id near 10 for fT
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w={pair_width} l=0.15 ad={0.29*pair_width} as={0.29*pair_width} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)} m={pair_count}  $ matches xm1

* TAIL
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={tail_units}  $ 50 uA per unit
.ends la_stage
