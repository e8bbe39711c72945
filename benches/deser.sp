deser block bench, PRBS7 through the four sampler phases
.param vdd=1.8
.param tq=250p
.include spice/dff.sp
.include spice/dff_sync.sp
.include spice/div2.sp
.include spice/deser.sp

* SUPPLIES
vdd_dut vdd_dut 0 {vdd}
vdd vdd 0 {vdd}

* QUADRATURE CLOCKS
vck_i ck_i_source 0 pulse(0 {vdd} {4.00n-20p} 40p 40p 460p 1n)
rck_i ck_i_source ck_i 200
cw_ck_i ck_i 0 15f $ 150 um met2 from the clock buffer
vprobe_ck_i ck_i ck_i_port 0
vck_q ck_q_source 0 pulse(0 {vdd} {4.25n-20p} 40p 40p 460p 1n)
rck_q ck_q_source ck_q 200
cw_ck_q ck_q 0 15f $ 150 um met2 from the clock buffer
vprobe_ck_q ck_q ck_q_port 0
vck_ib ck_ib_source 0 pulse(0 {vdd} {4.50n-20p} 40p 40p 460p 1n)
rck_ib ck_ib_source ck_ib 200
cw_ck_ib ck_ib 0 15f $ 150 um met2 from the clock buffer
vprobe_ck_ib ck_ib ck_ib_port 0
vck_qb ck_qb_source 0 pulse(0 {vdd} {4.75n-20p} 40p 40p 460p 1n)
rck_qb ck_qb_source ck_qb 200
cw_ck_qb ck_qb 0 15f $ 150 um met2 from the clock buffer
vprobe_ck_qb ck_qb ck_qb_port 0

* SAMPLER OUTPUTS
* Each stream holds the bit for 1 ns from tq after its clock, and the edge streams carry the same PRBS7 64 bits on.
vd0 d0_source 0 pwl(0 0 {1.000n+tq-20p} 0 {1.000n+tq+20p} {vdd} {4.000n+tq-20p} {vdd} {4.000n+tq+20p} 0
+ {7.000n+tq-20p} 0 {7.000n+tq+20p} {vdd} {8.000n+tq-20p} {vdd} {8.000n+tq+20p} 0
+ {10.000n+tq-20p} 0 {10.000n+tq+20p} {vdd} {11.000n+tq-20p} {vdd} {11.000n+tq+20p} 0
+ {13.000n+tq-20p} 0 {13.000n+tq+20p} {vdd} {15.000n+tq-20p} {vdd} {15.000n+tq+20p} 0
+ {16.000n+tq-20p} 0 {16.000n+tq+20p} {vdd} {18.000n+tq-20p} {vdd} {18.000n+tq+20p} 0
+ {19.000n+tq-20p} 0 {19.000n+tq+20p} {vdd} {20.000n+tq-20p} {vdd} {20.000n+tq+20p} 0
+ {21.000n+tq-20p} 0 {21.000n+tq+20p} {vdd} {23.000n+tq-20p} {vdd} {23.000n+tq+20p} 0
+ {24.000n+tq-20p} 0 {24.000n+tq+20p} {vdd} {28.000n+tq-20p} {vdd} {28.000n+tq+20p} 0
+ {29.000n+tq-20p} 0 {29.000n+tq+20p} {vdd} {31.000n+tq-20p} {vdd} {31.000n+tq+20p} 0
+ {34.000n+tq-20p} 0 {34.000n+tq+20p} {vdd} {36.000n+tq-20p} {vdd} {36.000n+tq+20p} 0
+ {37.000n+tq-20p} 0 {37.000n+tq+20p} {vdd} {38.000n+tq-20p} {vdd} {38.000n+tq+20p} 0
+ {40.000n+tq-20p} 0 {40.000n+tq+20p} {vdd} {41.000n+tq-20p} {vdd} {41.000n+tq+20p} 0
+ {42.000n+tq-20p} 0 {42.000n+tq+20p} {vdd} {45.000n+tq-20p} {vdd} {45.000n+tq+20p} 0
+ {46.000n+tq-20p} 0 {46.000n+tq+20p} {vdd} {49.000n+tq-20p} {vdd} {49.000n+tq+20p} 0
+ {51.000n+tq-20p} 0 {51.000n+tq+20p} {vdd} {53.000n+tq-20p} {vdd} {53.000n+tq+20p} 0
+ {55.000n+tq-20p} 0 {55.000n+tq+20p} {vdd} {56.000n+tq-20p} {vdd} {56.000n+tq+20p} 0
+ {57.000n+tq-20p} 0 {57.000n+tq+20p} {vdd} {58.000n+tq-20p} {vdd} {58.000n+tq+20p} 0
+ {59.000n+tq-20p} 0 {59.000n+tq+20p} {vdd} {60.000n+tq-20p} {vdd} {60.000n+tq+20p} 0
+ {61.000n+tq-20p} 0 {61.000n+tq+20p} {vdd} {68.000n+tq-20p} {vdd} {68.000n+tq+20p} 0
+ {74.000n+tq-20p} 0 {74.000n+tq+20p} {vdd} {75.000n+tq-20p} {vdd} {75.000n+tq+20p} 0
+ {80.000n+tq-20p} 0 {80.000n+tq+20p} {vdd} {82.000n+tq-20p} {vdd} {82.000n+tq+20p} 0
+ {86.000n+tq-20p} 0 {86.000n+tq+20p} {vdd} {87.000n+tq-20p} {vdd} {87.000n+tq+20p} 0
+ {88.000n+tq-20p} 0 {88.000n+tq+20p} {vdd} {89.000n+tq-20p} {vdd} {89.000n+tq+20p} 0
+ {92.000n+tq-20p} 0 {92.000n+tq+20p} {vdd} {96.000n+tq-20p} {vdd} {96.000n+tq+20p} 0
+ {98.000n+tq-20p} 0 {98.000n+tq+20p} {vdd} {99.000n+tq-20p} {vdd} {99.000n+tq+20p} 0
+ {102.000n+tq-20p} 0 {102.000n+tq+20p} {vdd} {103.000n+tq-20p} {vdd} {103.000n+tq+20p} 0
+ {104.000n+tq-20p} 0 {104.000n+tq+20p} {vdd} {106.000n+tq-20p} {vdd} {106.000n+tq+20p} 0
+ {108.000n+tq-20p} 0 {108.000n+tq+20p} {vdd} {111.000n+tq-20p} {vdd} {111.000n+tq+20p} 0
+ {112.000n+tq-20p} 0 {112.000n+tq+20p} {vdd} {113.000n+tq-20p} {vdd} {113.000n+tq+20p} 0
+ {114.000n+tq-20p} 0 {114.000n+tq+20p} {vdd} {115.000n+tq-20p} {vdd} {115.000n+tq+20p} 0
+ {117.000n+tq-20p} 0 {117.000n+tq+20p} {vdd} {122.000n+tq-20p} {vdd} {122.000n+tq+20p} 0
+ {123.000n+tq-20p} 0 {123.000n+tq+20p} {vdd} {124.000n+tq-20p} {vdd} {124.000n+tq+20p} 0
+ {128.000n+tq-20p} 0 {128.000n+tq+20p} {vdd} {131.000n+tq-20p} {vdd} {131.000n+tq+20p} 0
+ {134.000n+tq-20p} 0 {134.000n+tq+20p} {vdd} {135.000n+tq-20p} {vdd} {135.000n+tq+20p} 0
+ {137.000n+tq-20p} 0 {137.000n+tq+20p} {vdd} {138.000n+tq-20p} {vdd} {138.000n+tq+20p} 0
+ {140.000n+tq-20p} 0 {140.000n+tq+20p} {vdd} {142.000n+tq-20p} {vdd} {142.000n+tq+20p} 0
+ {143.000n+tq-20p} 0 {143.000n+tq+20p} {vdd} {145.000n+tq-20p} {vdd} {145.000n+tq+20p} 0
+ {146.000n+tq-20p} 0 {146.000n+tq+20p} {vdd} {147.000n+tq-20p} {vdd} {147.000n+tq+20p} 0
+ {148.000n+tq-20p} 0 {148.000n+tq+20p} {vdd} {150.000n+tq-20p} {vdd} {150.000n+tq+20p} 0
+ {151.000n+tq-20p} 0 {151.000n+tq+20p} {vdd})
rd0 d0_source d0 500
cw_d0 d0 0 10f $ 100 um met2 from the sampler
ve0 e0_source 0 pwl(0 0 {2.250n+tq-20p} 0 {2.250n+tq+20p} {vdd} {4.250n+tq-20p} {vdd} {4.250n+tq+20p} 0
+ {5.250n+tq-20p} 0 {5.250n+tq+20p} {vdd} {6.250n+tq-20p} {vdd} {6.250n+tq+20p} 0
+ {8.250n+tq-20p} 0 {8.250n+tq+20p} {vdd} {9.250n+tq-20p} {vdd} {9.250n+tq+20p} 0
+ {10.250n+tq-20p} 0 {10.250n+tq+20p} {vdd} {13.250n+tq-20p} {vdd} {13.250n+tq+20p} 0
+ {14.250n+tq-20p} 0 {14.250n+tq+20p} {vdd} {17.250n+tq-20p} {vdd} {17.250n+tq+20p} 0
+ {19.250n+tq-20p} 0 {19.250n+tq+20p} {vdd} {21.250n+tq-20p} {vdd} {21.250n+tq+20p} 0
+ {23.250n+tq-20p} 0 {23.250n+tq+20p} {vdd} {24.250n+tq-20p} {vdd} {24.250n+tq+20p} 0
+ {25.250n+tq-20p} 0 {25.250n+tq+20p} {vdd} {26.250n+tq-20p} {vdd} {26.250n+tq+20p} 0
+ {27.250n+tq-20p} 0 {27.250n+tq+20p} {vdd} {28.250n+tq-20p} {vdd} {28.250n+tq+20p} 0
+ {29.250n+tq-20p} 0 {29.250n+tq+20p} {vdd} {36.250n+tq-20p} {vdd} {36.250n+tq+20p} 0
+ {42.250n+tq-20p} 0 {42.250n+tq+20p} {vdd} {43.250n+tq-20p} {vdd} {43.250n+tq+20p} 0
+ {48.250n+tq-20p} 0 {48.250n+tq+20p} {vdd} {50.250n+tq-20p} {vdd} {50.250n+tq+20p} 0
+ {54.250n+tq-20p} 0 {54.250n+tq+20p} {vdd} {55.250n+tq-20p} {vdd} {55.250n+tq+20p} 0
+ {56.250n+tq-20p} 0 {56.250n+tq+20p} {vdd} {57.250n+tq-20p} {vdd} {57.250n+tq+20p} 0
+ {60.250n+tq-20p} 0 {60.250n+tq+20p} {vdd} {64.250n+tq-20p} {vdd} {64.250n+tq+20p} 0
+ {66.250n+tq-20p} 0 {66.250n+tq+20p} {vdd} {67.250n+tq-20p} {vdd} {67.250n+tq+20p} 0
+ {70.250n+tq-20p} 0 {70.250n+tq+20p} {vdd} {71.250n+tq-20p} {vdd} {71.250n+tq+20p} 0
+ {72.250n+tq-20p} 0 {72.250n+tq+20p} {vdd} {74.250n+tq-20p} {vdd} {74.250n+tq+20p} 0
+ {76.250n+tq-20p} 0 {76.250n+tq+20p} {vdd} {79.250n+tq-20p} {vdd} {79.250n+tq+20p} 0
+ {80.250n+tq-20p} 0 {80.250n+tq+20p} {vdd} {81.250n+tq-20p} {vdd} {81.250n+tq+20p} 0
+ {82.250n+tq-20p} 0 {82.250n+tq+20p} {vdd} {83.250n+tq-20p} {vdd} {83.250n+tq+20p} 0
+ {85.250n+tq-20p} 0 {85.250n+tq+20p} {vdd} {90.250n+tq-20p} {vdd} {90.250n+tq+20p} 0
+ {91.250n+tq-20p} 0 {91.250n+tq+20p} {vdd} {92.250n+tq-20p} {vdd} {92.250n+tq+20p} 0
+ {96.250n+tq-20p} 0 {96.250n+tq+20p} {vdd} {99.250n+tq-20p} {vdd} {99.250n+tq+20p} 0
+ {102.250n+tq-20p} 0 {102.250n+tq+20p} {vdd} {103.250n+tq-20p} {vdd} {103.250n+tq+20p} 0
+ {105.250n+tq-20p} 0 {105.250n+tq+20p} {vdd} {106.250n+tq-20p} {vdd} {106.250n+tq+20p} 0
+ {108.250n+tq-20p} 0 {108.250n+tq+20p} {vdd} {110.250n+tq-20p} {vdd} {110.250n+tq+20p} 0
+ {111.250n+tq-20p} 0 {111.250n+tq+20p} {vdd} {113.250n+tq-20p} {vdd} {113.250n+tq+20p} 0
+ {114.250n+tq-20p} 0 {114.250n+tq+20p} {vdd} {115.250n+tq-20p} {vdd} {115.250n+tq+20p} 0
+ {116.250n+tq-20p} 0 {116.250n+tq+20p} {vdd} {118.250n+tq-20p} {vdd} {118.250n+tq+20p} 0
+ {119.250n+tq-20p} 0 {119.250n+tq+20p} {vdd} {123.250n+tq-20p} {vdd} {123.250n+tq+20p} 0
+ {124.250n+tq-20p} 0 {124.250n+tq+20p} {vdd} {126.250n+tq-20p} {vdd} {126.250n+tq+20p} 0
+ {129.250n+tq-20p} 0 {129.250n+tq+20p} {vdd} {131.250n+tq-20p} {vdd} {131.250n+tq+20p} 0
+ {132.250n+tq-20p} 0 {132.250n+tq+20p} {vdd} {133.250n+tq-20p} {vdd} {133.250n+tq+20p} 0
+ {135.250n+tq-20p} 0 {135.250n+tq+20p} {vdd} {136.250n+tq-20p} {vdd} {136.250n+tq+20p} 0
+ {137.250n+tq-20p} 0 {137.250n+tq+20p} {vdd} {140.250n+tq-20p} {vdd} {140.250n+tq+20p} 0
+ {141.250n+tq-20p} 0 {141.250n+tq+20p} {vdd} {144.250n+tq-20p} {vdd} {144.250n+tq+20p} 0
+ {146.250n+tq-20p} 0 {146.250n+tq+20p} {vdd} {148.250n+tq-20p} {vdd} {148.250n+tq+20p} 0
+ {150.250n+tq-20p} 0 {150.250n+tq+20p} {vdd} {151.250n+tq-20p} {vdd} {151.250n+tq+20p} 0
+ {152.250n+tq-20p} 0 {152.250n+tq+20p} {vdd} {153.250n+tq-20p} {vdd} {153.250n+tq+20p} 0)
re0 e0_source e0 500
cw_e0 e0 0 10f $ 100 um met2 from the sampler
vd1 d1_source 0 pwl(0 {vdd} {4.500n+tq-20p} {vdd} {4.500n+tq+20p} 0 {10.500n+tq-20p} 0 {10.500n+tq+20p} {vdd}
+ {11.500n+tq-20p} {vdd} {11.500n+tq+20p} 0 {16.500n+tq-20p} 0 {16.500n+tq+20p} {vdd}
+ {18.500n+tq-20p} {vdd} {18.500n+tq+20p} 0 {22.500n+tq-20p} 0 {22.500n+tq+20p} {vdd}
+ {23.500n+tq-20p} {vdd} {23.500n+tq+20p} 0 {24.500n+tq-20p} 0 {24.500n+tq+20p} {vdd}
+ {25.500n+tq-20p} {vdd} {25.500n+tq+20p} 0 {28.500n+tq-20p} 0 {28.500n+tq+20p} {vdd}
+ {32.500n+tq-20p} {vdd} {32.500n+tq+20p} 0 {34.500n+tq-20p} 0 {34.500n+tq+20p} {vdd}
+ {35.500n+tq-20p} {vdd} {35.500n+tq+20p} 0 {38.500n+tq-20p} 0 {38.500n+tq+20p} {vdd}
+ {39.500n+tq-20p} {vdd} {39.500n+tq+20p} 0 {40.500n+tq-20p} 0 {40.500n+tq+20p} {vdd}
+ {42.500n+tq-20p} {vdd} {42.500n+tq+20p} 0 {44.500n+tq-20p} 0 {44.500n+tq+20p} {vdd}
+ {47.500n+tq-20p} {vdd} {47.500n+tq+20p} 0 {48.500n+tq-20p} 0 {48.500n+tq+20p} {vdd}
+ {49.500n+tq-20p} {vdd} {49.500n+tq+20p} 0 {50.500n+tq-20p} 0 {50.500n+tq+20p} {vdd}
+ {51.500n+tq-20p} {vdd} {51.500n+tq+20p} 0 {53.500n+tq-20p} 0 {53.500n+tq+20p} {vdd}
+ {58.500n+tq-20p} {vdd} {58.500n+tq+20p} 0 {59.500n+tq-20p} 0 {59.500n+tq+20p} {vdd}
+ {60.500n+tq-20p} {vdd} {60.500n+tq+20p} 0 {64.500n+tq-20p} 0 {64.500n+tq+20p} {vdd}
+ {67.500n+tq-20p} {vdd} {67.500n+tq+20p} 0 {70.500n+tq-20p} 0 {70.500n+tq+20p} {vdd}
+ {71.500n+tq-20p} {vdd} {71.500n+tq+20p} 0 {73.500n+tq-20p} 0 {73.500n+tq+20p} {vdd}
+ {74.500n+tq-20p} {vdd} {74.500n+tq+20p} 0 {76.500n+tq-20p} 0 {76.500n+tq+20p} {vdd}
+ {78.500n+tq-20p} {vdd} {78.500n+tq+20p} 0 {79.500n+tq-20p} 0 {79.500n+tq+20p} {vdd}
+ {81.500n+tq-20p} {vdd} {81.500n+tq+20p} 0 {82.500n+tq-20p} 0 {82.500n+tq+20p} {vdd}
+ {83.500n+tq-20p} {vdd} {83.500n+tq+20p} 0 {84.500n+tq-20p} 0 {84.500n+tq+20p} {vdd}
+ {86.500n+tq-20p} {vdd} {86.500n+tq+20p} 0 {87.500n+tq-20p} 0 {87.500n+tq+20p} {vdd}
+ {91.500n+tq-20p} {vdd} {91.500n+tq+20p} 0 {92.500n+tq-20p} 0 {92.500n+tq+20p} {vdd}
+ {94.500n+tq-20p} {vdd} {94.500n+tq+20p} 0 {97.500n+tq-20p} 0 {97.500n+tq+20p} {vdd}
+ {99.500n+tq-20p} {vdd} {99.500n+tq+20p} 0 {100.500n+tq-20p} 0 {100.500n+tq+20p} {vdd}
+ {101.500n+tq-20p} {vdd} {101.500n+tq+20p} 0 {103.500n+tq-20p} 0 {103.500n+tq+20p} {vdd}
+ {104.500n+tq-20p} {vdd} {104.500n+tq+20p} 0 {105.500n+tq-20p} 0 {105.500n+tq+20p} {vdd}
+ {108.500n+tq-20p} {vdd} {108.500n+tq+20p} 0 {109.500n+tq-20p} 0 {109.500n+tq+20p} {vdd}
+ {112.500n+tq-20p} {vdd} {112.500n+tq+20p} 0 {114.500n+tq-20p} 0 {114.500n+tq+20p} {vdd}
+ {116.500n+tq-20p} {vdd} {116.500n+tq+20p} 0 {118.500n+tq-20p} 0 {118.500n+tq+20p} {vdd}
+ {119.500n+tq-20p} {vdd} {119.500n+tq+20p} 0 {120.500n+tq-20p} 0 {120.500n+tq+20p} {vdd}
+ {121.500n+tq-20p} {vdd} {121.500n+tq+20p} 0 {122.500n+tq-20p} 0 {122.500n+tq+20p} {vdd}
+ {123.500n+tq-20p} {vdd} {123.500n+tq+20p} 0 {124.500n+tq-20p} 0 {124.500n+tq+20p} {vdd}
+ {131.500n+tq-20p} {vdd} {131.500n+tq+20p} 0 {137.500n+tq-20p} 0 {137.500n+tq+20p} {vdd}
+ {138.500n+tq-20p} {vdd} {138.500n+tq+20p} 0 {143.500n+tq-20p} 0 {143.500n+tq+20p} {vdd}
+ {145.500n+tq-20p} {vdd} {145.500n+tq+20p} 0 {149.500n+tq-20p} 0 {149.500n+tq+20p} {vdd}
+ {150.500n+tq-20p} {vdd} {150.500n+tq+20p} 0 {151.500n+tq-20p} 0 {151.500n+tq+20p} {vdd}
+ {152.500n+tq-20p} {vdd} {152.500n+tq+20p} 0)
rd1 d1_source d1 500
cw_d1 d1 0 10f $ 100 um met2 from the sampler
ve1 e1_source 0 pwl(0 0 {2.750n+tq-20p} 0 {2.750n+tq+20p} {vdd} {3.750n+tq-20p} {vdd} {3.750n+tq+20p} 0
+ {6.750n+tq-20p} 0 {6.750n+tq+20p} {vdd} {7.750n+tq-20p} {vdd} {7.750n+tq+20p} 0
+ {8.750n+tq-20p} 0 {8.750n+tq+20p} {vdd} {10.750n+tq-20p} {vdd} {10.750n+tq+20p} 0
+ {12.750n+tq-20p} 0 {12.750n+tq+20p} {vdd} {15.750n+tq-20p} {vdd} {15.750n+tq+20p} 0
+ {16.750n+tq-20p} 0 {16.750n+tq+20p} {vdd} {17.750n+tq-20p} {vdd} {17.750n+tq+20p} 0
+ {18.750n+tq-20p} 0 {18.750n+tq+20p} {vdd} {19.750n+tq-20p} {vdd} {19.750n+tq+20p} 0
+ {21.750n+tq-20p} 0 {21.750n+tq+20p} {vdd} {26.750n+tq-20p} {vdd} {26.750n+tq+20p} 0
+ {27.750n+tq-20p} 0 {27.750n+tq+20p} {vdd} {28.750n+tq-20p} {vdd} {28.750n+tq+20p} 0
+ {32.750n+tq-20p} 0 {32.750n+tq+20p} {vdd} {35.750n+tq-20p} {vdd} {35.750n+tq+20p} 0
+ {38.750n+tq-20p} 0 {38.750n+tq+20p} {vdd} {39.750n+tq-20p} {vdd} {39.750n+tq+20p} 0
+ {41.750n+tq-20p} 0 {41.750n+tq+20p} {vdd} {42.750n+tq-20p} {vdd} {42.750n+tq+20p} 0
+ {44.750n+tq-20p} 0 {44.750n+tq+20p} {vdd} {46.750n+tq-20p} {vdd} {46.750n+tq+20p} 0
+ {47.750n+tq-20p} 0 {47.750n+tq+20p} {vdd} {49.750n+tq-20p} {vdd} {49.750n+tq+20p} 0
+ {50.750n+tq-20p} 0 {50.750n+tq+20p} {vdd} {51.750n+tq-20p} {vdd} {51.750n+tq+20p} 0
+ {52.750n+tq-20p} 0 {52.750n+tq+20p} {vdd} {54.750n+tq-20p} {vdd} {54.750n+tq+20p} 0
+ {55.750n+tq-20p} 0 {55.750n+tq+20p} {vdd} {59.750n+tq-20p} {vdd} {59.750n+tq+20p} 0
+ {60.750n+tq-20p} 0 {60.750n+tq+20p} {vdd} {62.750n+tq-20p} {vdd} {62.750n+tq+20p} 0
+ {65.750n+tq-20p} 0 {65.750n+tq+20p} {vdd} {67.750n+tq-20p} {vdd} {67.750n+tq+20p} 0
+ {68.750n+tq-20p} 0 {68.750n+tq+20p} {vdd} {69.750n+tq-20p} {vdd} {69.750n+tq+20p} 0
+ {71.750n+tq-20p} 0 {71.750n+tq+20p} {vdd} {72.750n+tq-20p} {vdd} {72.750n+tq+20p} 0
+ {73.750n+tq-20p} 0 {73.750n+tq+20p} {vdd} {76.750n+tq-20p} {vdd} {76.750n+tq+20p} 0
+ {77.750n+tq-20p} 0 {77.750n+tq+20p} {vdd} {80.750n+tq-20p} {vdd} {80.750n+tq+20p} 0
+ {82.750n+tq-20p} 0 {82.750n+tq+20p} {vdd} {84.750n+tq-20p} {vdd} {84.750n+tq+20p} 0
+ {86.750n+tq-20p} 0 {86.750n+tq+20p} {vdd} {87.750n+tq-20p} {vdd} {87.750n+tq+20p} 0
+ {88.750n+tq-20p} 0 {88.750n+tq+20p} {vdd} {89.750n+tq-20p} {vdd} {89.750n+tq+20p} 0
+ {90.750n+tq-20p} 0 {90.750n+tq+20p} {vdd} {91.750n+tq-20p} {vdd} {91.750n+tq+20p} 0
+ {92.750n+tq-20p} 0 {92.750n+tq+20p} {vdd} {99.750n+tq-20p} {vdd} {99.750n+tq+20p} 0
+ {105.750n+tq-20p} 0 {105.750n+tq+20p} {vdd} {106.750n+tq-20p} {vdd} {106.750n+tq+20p} 0
+ {111.750n+tq-20p} 0 {111.750n+tq+20p} {vdd} {113.750n+tq-20p} {vdd} {113.750n+tq+20p} 0
+ {117.750n+tq-20p} 0 {117.750n+tq+20p} {vdd} {118.750n+tq-20p} {vdd} {118.750n+tq+20p} 0
+ {119.750n+tq-20p} 0 {119.750n+tq+20p} {vdd} {120.750n+tq-20p} {vdd} {120.750n+tq+20p} 0
+ {123.750n+tq-20p} 0 {123.750n+tq+20p} {vdd} {127.750n+tq-20p} {vdd} {127.750n+tq+20p} 0
+ {129.750n+tq-20p} 0 {129.750n+tq+20p} {vdd} {130.750n+tq-20p} {vdd} {130.750n+tq+20p} 0
+ {133.750n+tq-20p} 0 {133.750n+tq+20p} {vdd} {134.750n+tq-20p} {vdd} {134.750n+tq+20p} 0
+ {135.750n+tq-20p} 0 {135.750n+tq+20p} {vdd} {137.750n+tq-20p} {vdd} {137.750n+tq+20p} 0
+ {139.750n+tq-20p} 0 {139.750n+tq+20p} {vdd} {142.750n+tq-20p} {vdd} {142.750n+tq+20p} 0
+ {143.750n+tq-20p} 0 {143.750n+tq+20p} {vdd} {144.750n+tq-20p} {vdd} {144.750n+tq+20p} 0
+ {145.750n+tq-20p} 0 {145.750n+tq+20p} {vdd} {146.750n+tq-20p} {vdd} {146.750n+tq+20p} 0
+ {148.750n+tq-20p} 0 {148.750n+tq+20p} {vdd} {153.750n+tq-20p} {vdd} {153.750n+tq+20p} 0)
re1 e1_source e1 500
cw_e1 e1 0 10f $ 100 um met2 from the sampler

* RESET
vrstb rstb_source 0 pwl(0 0 10n 0 10.04n {vdd})
rrstb rstb_source rstb 1k

* DEVICE UNDER TEST
xdut d0 d1 e0 e1 ck_i_port ck_ib_port ck_q_port ck_qb_port rstb rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0
+ rxe7 rxe6 rxe5 rxe4 rxe3 rxe2 rxe1 rxe0 clk_div clk_word vdd_dut 0 deser

* LOGIC LOADS
cw_rxd0 rxd0 0 20f $ 200 um met2 to the logic
cw_rxd1 rxd1 0 20f $ 200 um met2 to the logic
cw_rxd2 rxd2 0 20f $ 200 um met2 to the logic
cw_rxd3 rxd3 0 20f $ 200 um met2 to the logic
cw_rxd4 rxd4 0 20f $ 200 um met2 to the logic
cw_rxd5 rxd5 0 20f $ 200 um met2 to the logic
cw_rxd6 rxd6 0 20f $ 200 um met2 to the logic
cw_rxd7 rxd7 0 20f $ 200 um met2 to the logic
cw_rxe0 rxe0 0 20f $ 200 um met2 to the logic
cw_rxe1 rxe1 0 20f $ 200 um met2 to the logic
cw_rxe2 rxe2 0 20f $ 200 um met2 to the logic
cw_rxe3 rxe3 0 20f $ 200 um met2 to the logic
cw_rxe4 rxe4 0 20f $ 200 um met2 to the logic
cw_rxe5 rxe5 0 20f $ 200 um met2 to the logic
cw_rxe6 rxe6 0 20f $ 200 um met2 to the logic
cw_rxe7 rxe7 0 20f $ 200 um met2 to the logic
cw_clk_div clk_div 0 30f $ 300 um met2 to the logic
cw_clk_word clk_word 0 30f $ 300 um met2 to the logic
cload_rxd0 rxd0 0 2f $ logic flop input
cload_rxd1 rxd1 0 2f $ logic flop input
cload_rxd2 rxd2 0 2f $ logic flop input
cload_rxd3 rxd3 0 2f $ logic flop input
cload_rxd4 rxd4 0 2f $ logic flop input
cload_rxd5 rxd5 0 2f $ logic flop input
cload_rxd6 rxd6 0 2f $ logic flop input
cload_rxd7 rxd7 0 2f $ logic flop input
cload_rxe0 rxe0 0 2f $ logic flop input
cload_rxe1 rxe1 0 2f $ logic flop input
cload_rxe2 rxe2 0 2f $ logic flop input
cload_rxe3 rxe3 0 2f $ logic flop input
cload_rxe4 rxe4 0 2f $ logic flop input
cload_rxe5 rxe5 0 2f $ logic flop input
cload_rxe6 rxe6 0 2f $ logic flop input
cload_rxe7 rxe7 0 2f $ logic flop input
cload_clk_div clk_div 0 5f $ logic clock buffer input
cload_clk_word clk_word 0 5f $ logic clock buffer input

* REFERENCE FLOP
vreference reference_source 0 pulse(0 {vdd} {4.00n+500p-20p} 40p 40p 960p 2n)
rreference reference_source reference_d 500
xreference reference_d ck_i reference_q vdd 0 dff
cw_reference_q reference_q 0 5f $ 50 um met1
xreference_load reference_q ck_i reference_load vdd 0 dff

.options klu
.tran 20p 150n

.control
set num_threads=1
save time v(vdd) v(ck_i) v(ck_q) v(clk_div) v(clk_word) v(reference_q) v(xdut.half) i(vdd_dut)
save i(vprobe_ck_i) i(vprobe_ck_ib) i(vprobe_ck_q) i(vprobe_ck_qb)
save v(rxd0) v(rxd1) v(rxd2) v(rxd3) v(rxd4) v(rxd5) v(rxd6) v(rxd7) v(rxe0) v(rxe1) v(rxe2) v(rxe3) v(rxe4) v(rxe5) v(rxe6) v(rxe7)
run
linearize

* PRBS7 SENT
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1

* LEVELS AND WINDOW
let vsup = mean(v(vdd))
let vh = vsup/2
let n = length(time)
let dt = time[1] - time[0]
let first = floor(100e-9/dt)
let last = floor(140e-9/dt)

* CLOCK LOADS
let ck_i_load_ff = mean(abs(i(vprobe_ck_i)[first,last]))*1e-9/(2*vsup)*1e15
let ck_ib_load_ff = mean(abs(i(vprobe_ck_ib)[first,last]))*1e-9/(2*vsup)*1e15
let ck_q_load_ff = mean(abs(i(vprobe_ck_q)[first,last]))*1e-9/(2*vsup)*1e15
let ck_qb_load_ff = mean(abs(i(vprobe_ck_qb)[first,last]))*1e-9/(2*vsup)*1e15
let deser_idd_ua = -mean(i(vdd_dut)[first,last])*1e6

* CLOCK TO Q
meas tran dff_rise trig v(ck_i) val=$&vh td=100.5e-9 rise=1 targ v(reference_q) val=$&vh td=100.5e-9 rise=1
meas tran dff_fall trig v(ck_i) val=$&vh td=101.5e-9 rise=1 targ v(reference_q) val=$&vh td=101.5e-9 fall=1
meas tran div2_first trig v(ck_q) val=$&vh td=100.6e-9 rise=1 targ v(xdut.half) val=$&vh td=100.6e-9 cross=1
meas tran div2_second trig v(ck_q) val=$&vh td=101.6e-9 rise=1 targ v(xdut.half) val=$&vh td=101.6e-9 cross=1
meas tran word_rise when v(clk_word)=$&vh td=100e-9 rise=1
let word_before = word_rise - 1e-9
meas tran div_rise when v(clk_div)=$&vh td=$&word_before rise=1
let clock_skew_ps = (word_rise - div_rise)*1e12
let dff_cq_ps = max(dff_rise, dff_fall)*1e12
let div2_cq_ps = max(div2_first, div2_second)*1e12

* WORD COMPARISON
let word = (v(rxd0) gt vh) + 2*(v(rxd1) gt vh) + 4*(v(rxd2) gt vh) + 8*(v(rxd3) gt vh)
let word = word + 16*(v(rxd4) gt vh) + 32*(v(rxd5) gt vh) + 64*(v(rxd6) gt vh) + 128*(v(rxd7) gt vh)
let word = word + 256*(v(rxe0) gt vh) + 512*(v(rxe1) gt vh) + 1024*(v(rxe2) gt vh) + 2048*(v(rxe3) gt vh)
let word = word + 4096*(v(rxe4) gt vh) + 8192*(v(rxe5) gt vh) + 16384*(v(rxe6) gt vh) + 32768*(v(rxe7) gt vh)
let clock = v(clk_div) gt vh
let later = floor(2e-9/dt)
let words = 0
let errors = 0
let setup = 1
let hold = 1
let last_change = 0
let waiting = 0
let sample = -1
let sample_time = 0
let cycle = 0
let rise_time = -1
let change_early = 1
let change_late = -1
let i = 1
while i < n
* Every rxd and rxe crossing is timed from the clk_div rise before it, interpolated between points, for the
* logic's input delays.
  if clock[i] > clock[i-1]
    let rise_time = time[i-1] + dt*(vh - v(clk_div)[i-1])/(v(clk_div)[i] - v(clk_div)[i-1])
  end
  if word[i] <> word[i-1] and rise_time > 0
    foreach signal rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxe0 rxe1 rxe2 rxe3 rxe4 rxe5 rxe6 rxe7
      let before = v($signal)[i-1]
      let after = v($signal)[i]
      if (before - vh)*(after - vh) <= 0 and before <> after
        let change = time[i-1] + dt*(vh - before)/(after - before) - rise_time
        if change < change_early
          let change_early = change
        end
        if change > change_late
          let change_late = change
        end
      end
    end
  end
  if word[i] <> word[i-1]
    if waiting > 0
      if time[i] - sample_time < hold
        let hold = time[i] - sample_time
      end
      let waiting = 0
    end
    let last_change = time[i]
  end
* The word loaded at a clk_div edge follows ck_i edge number cycle (edge 0 is at 4 ns), and its bit 0 is the
* d0 bit sampled five ck_i cycles before that. It is read 2 ns after the clk_div edge.
  if clock[i] > clock[i-1]
    let next_cycle = floor((time[i] - 4.25e-9)/1e-9)
    if next_cycle >= 5 and i + later < n
      let sample = i + later
      let cycle = next_cycle
    end
  end
  if i eq sample
    let base = 2*(cycle - 5)
    let expected = 0
    let j = 0
    while j < 8
      let kd = base + j - 127*floor((base + j)/127)
      let ke = base + j + 64 - 127*floor((base + j + 64)/127)
      let expected = expected + prbs[kd]*(2^j) + prbs[ke]*(2^(j + 8))
      let j = j + 1
    end
    let got = word[i]
    let j = 0
    while j < 16
      let bit = floor(expected/2^j) - 2*floor(expected/2^(j + 1))
      if floor(got/2^j) - 2*floor(got/2^(j + 1)) <> bit
        let errors = errors + 1
      end
      let j = j + 1
    end
    if time[i] - last_change < setup
      let setup = time[i] - last_change
    end
    let sample_time = time[i]
    let waiting = 1
    let words = words + 1
  end
  let i = i + 1
end
* Every word short of the 34 that the run holds counts as 16 errors, so a stalled divider cannot pass.
if words < 34
  let errors = errors + 16*(34 - words)
end
let rx_setup_ns = setup*1e9
let rx_hold_ns = hold*1e9
let rx_change_early_ns = change_early*1e9
let rx_change_late_ns = change_late*1e9

* FIGURES
echo "errors = $&errors"
echo "words = $&words"
echo "rx_setup_ns = $&rx_setup_ns"
echo "rx_hold_ns = $&rx_hold_ns"
echo "dff_cq_ps = $&dff_cq_ps"
echo "div2_cq_ps = $&div2_cq_ps"
echo "clock_skew_ps = $&clock_skew_ps"
echo "ck_i_load_ff = $&ck_i_load_ff"
echo "ck_ib_load_ff = $&ck_ib_load_ff"
echo "ck_q_load_ff = $&ck_q_load_ff"
echo "ck_qb_load_ff = $&ck_qb_load_ff"
echo "deser_idd_ua = $&deser_idd_ua"
* A run with no timed change prints neither figure.
if change_late >= 0
  echo "rx_change_early_ns = $&rx_change_early_ns"
  echo "rx_change_late_ns = $&rx_change_late_ns"
end
.endc

.end
