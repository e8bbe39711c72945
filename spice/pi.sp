.subckt pi_slice ia ib qa qb th outp outn vbn vdd vss
xpsel thb th vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, only steers
xnsel thb th vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, only steers
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit, 50 uA per slice
xsteeri sourcei th tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 mV drop at 50 uA with 1.5 V drive
xsteerq sourceq thb tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the I side so both weights match
xia outn ia sourcei vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 uA/um each, near linear over the 0.3 V input peak
xib outp ib sourcei vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xia
xqa outn qa sourceq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same pair as the I side
xqb outp qb sourceq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xqa
.ends pi_slice

.subckt pi_sign p n a b s vdd vss
xpinv sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter for the swap
xninv sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the swap

* STRAIGHT
xnpa p s a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak at the 1.3 V common mode, helps at the low swing
xppa p sb a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 300 ohm into the 16 pair gates, about 15 ps
xnnb n s b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnpa
xpnb n sb b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xppa

* CROSSED
xnpb p sb b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnpa
xppb p s b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xppa
xnna n sb a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnpa
xpna n s a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xppa
.ends pi_sign

.subckt pi ip in qp qn th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 si sq outp outn vbn vdd vss

* SIGN
xsigni ip in ia ib si vdd vss pi_sign
xsignq qp qn qa qb sq vdd vss pi_sign

* SLICES
xslice15 ia ib qa qb th15 outp outn vbn vdd vss pi_slice
xslice14 ia ib qa qb th14 outp outn vbn vdd vss pi_slice
xslice13 ia ib qa qb th13 outp outn vbn vdd vss pi_slice
xslice12 ia ib qa qb th12 outp outn vbn vdd vss pi_slice
xslice11 ia ib qa qb th11 outp outn vbn vdd vss pi_slice
xslice10 ia ib qa qb th10 outp outn vbn vdd vss pi_slice
xslice9 ia ib qa qb th9 outp outn vbn vdd vss pi_slice
xslice8 ia ib qa qb th8 outp outn vbn vdd vss pi_slice
xslice7 ia ib qa qb th7 outp outn vbn vdd vss pi_slice
xslice6 ia ib qa qb th6 outp outn vbn vdd vss pi_slice
xslice5 ia ib qa qb th5 outp outn vbn vdd vss pi_slice
xslice4 ia ib qa qb th4 outp outn vbn vdd vss pi_slice
xslice3 ia ib qa qb th3 outp outn vbn vdd vss pi_slice
xslice2 ia ib qa qb th2 outp outn vbn vdd vss pi_slice
xslice1 ia ib qa qb th1 outp outn vbn vdd vss pi_slice
xslice0 ia ib qa qb th0 outp outn vbn vdd vss pi_slice

* LOADS
xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ 1 kohm, 0.8 mA sets the common mode at 1.4 V
xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ matched to xloadp
xshapep outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF with 1 kohm rounds the edges toward a sine
xshapen outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xshapep
.ends pi
