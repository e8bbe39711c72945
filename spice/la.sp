.subckt la inp inn outp outn vbn vdd vss

* GAIN STAGES
xs1 inp inn s1p s1n vbn vdd vss la_stage pair_width=8 pair_count=2 tail_units=12 load_length=1.7 load_width=1.41  $ 13 fF input, takes the TIA common mode
xs2 s1p s1n s2p s2n vbn vdd vss la_stage pair_width=8 pair_count=2 tail_units=12 load_length=1.7 load_width=1.41  $ 0.8 V swing, gm/Id near 10
xs3 s2p s2n s3p s3n vbn vdd vss la_stage pair_width=8 pair_count=2 tail_units=12 load_length=1.7 load_width=1.41  $ same
xs4 s3p s3n s4p s4n vbn vdd vss la_stage pair_width=8 pair_count=2 tail_units=12 load_length=1.7 load_width=1.41  $ same
xs5 s4p s4n s5p s5n vbn vdd vss la_stage pair_width=8 pair_count=2 tail_units=12 load_length=1.7 load_width=1.41  $ same

* OUTPUT STAGE
xs6 s5p s5n outp outn vbn vdd vss la_stage pair_width=10 pair_count=2 tail_units=16 load_length=0.95 load_width=2.85  $ limits at 400 mVpp into four samplers

* WIRES
cw_s1p s1p vss 2f  $ 20 um met1
cw_s1n s1n vss 2f  $ 20 um met1
cw_s2p s2p vss 2f  $ 20 um met1
cw_s2n s2n vss 2f  $ 20 um met1
cw_s3p s3p vss 2f  $ 20 um met1
cw_s3n s3n vss 2f  $ 20 um met1
cw_s4p s4p vss 2f  $ 20 um met1
cw_s4n s4n vss 2f  $ 20 um met1
cw_s5p s5p vss 2f  $ 20 um met1
cw_s5n s5n vss 2f  $ 20 um met1
.ends la
