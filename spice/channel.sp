* PACKAGE TRACE CELL
* Most of the loss at 1 GHz is series resistance, because 25 ps of 50 ohm line has only
* 7.9 ohm of reactance there. The trace reads about 107 ohm and 48 ps at 1 GHz as a result.
.subckt trace_cell a b ground
rdc a s0 1.81  $ thin-strip DC loss, trimmed for 2.0 dB at 1 GHz over ten cells
rs1 s0 s1 0.700  $ skin step, corner 1 GHz
ls1 s0 s1 111p  $ corner rs1/(2 pi 1 GHz)
rs2 s1 s2 0.990  $ skin step, corner 2 GHz, sqrt(2) per octave
ls2 s1 s2 78.8p  $ corner rs2/(2 pi 2 GHz)
rs3 s2 s3 1.40  $ skin step, corner 4 GHz
ls3 s2 s3 55.7p  $ corner rs3/(2 pi 4 GHz)
rs4 s3 s4 1.98  $ skin step, corner 8 GHz
ls4 s3 s4 39.4p  $ corner rs4/(2 pi 8 GHz)
rs5 s4 s5 2.80  $ skin step, corner 16 GHz
ls5 s4 s5 27.9p  $ corner rs5/(2 pi 16 GHz)
rs6 s5 s6 3.96  $ skin step, corner 32 GHz
ls6 s5 s6 19.7p  $ corner rs6/(2 pi 32 GHz)
rs7 s6 s7 5.60  $ skin step, corner 64 GHz, keeps sqrt(f) past 20 GHz
ls7 s6 s7 13.9p  $ corner rs7/(2 pi 64 GHz)
lext s7 b 125p  $ Z0 td / 10, 50 ohm and 25 ps
cline b ground 45.6f  $ td/Z0 / 10 less the dielectric branches
rd1 b d1 724k  $ loss tangent 0.02, corner 0.3 GHz
cd1 d1 ground 0.733f  $ tan 0.02 ln(sqrt 10) / (pi/2) of the cell's 50 fF
rd2 b d2 217k  $ loss tangent 0.02, corner 1 GHz
cd2 d2 ground 0.733f  $ same share per half decade
rd3 b d3 72.4k  $ loss tangent 0.02, corner 3 GHz
cd3 d3 ground 0.733f  $ same share per half decade
rd4 b d4 21.7k  $ loss tangent 0.02, corner 10 GHz
cd4 d4 ground 0.733f  $ same share per half decade
rd5 b d5 7.24k  $ loss tangent 0.02, corner 30 GHz
cd5 d5 ground 0.733f  $ same share per half decade
rd6 b d6 2.17k  $ loss tangent 0.02, corner 100 GHz
cd6 d6 ground 0.733f  $ same share per half decade
.ends trace_cell

* PACKAGE TRACE
* Ten cells of 2.5 ps keep the ladder's cutoff near 130 GHz, well above 20 GHz.
.subckt trace a b ground
x1 a n1 ground trace_cell  $ 2.5 ps per cell
x2 n1 n2 ground trace_cell  $ 2.5 ps per cell
x3 n2 n3 ground trace_cell  $ 2.5 ps per cell
x4 n3 n4 ground trace_cell  $ 2.5 ps per cell
x5 n4 n5 ground trace_cell  $ 2.5 ps per cell
x6 n5 n6 ground trace_cell  $ 2.5 ps per cell
x7 n6 n7 ground trace_cell  $ 2.5 ps per cell
x8 n7 n8 ground trace_cell  $ 2.5 ps per cell
x9 n8 n9 ground trace_cell  $ 2.5 ps per cell
x10 n9 b ground trace_cell  $ 2.5 ps per cell
.ends trace

* PHOTODIODE, BOND WIRE AND TRACE
* The photodiode's cathode sits on a land of the module, biased from the slice's pd_bias pin and decoupled to
* the package ground. The trace returns to the package ground.
.subckt channel iph pad land package
cpd iph land 0.25p  $ photodiode junction
rpd iph diode 20  $ photodiode series resistance
lbond diode ball 1n  $ bond wire, about 1 mm
xtrace ball pad package trace  $ package trace, 50 ohm and 25 ps
cland land package 1n  $ the module's decoupling of the land
.ends channel
