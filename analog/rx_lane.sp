* rx_lane: the KOMRIX receiver slice, wiring the seven leaf blocks (architecture,
* "Data path"). Not a cell: the lane bench includes it after the cells' netlist.
*
* pad inp/inn -> rx_term -> rx_ctle -> cp/cn -> rx_vga -> vop/von -> 13 x rx_slicer
* -> q0..q12 -> rx_demux -> d0..d25 at clk2g. ck0..ck270 -> rx_clkbuf -> p0..p3, and
* cke -> rx_clkbuf -> pe: the error slicer's own clock, the bench's ck0 delayed by
* rx_logic's eoff (1/64 UI a step), so that it samples phase-0 symbols at its own instant.
* Slicers of phase k = 0..3 are 3k (low), 3k+1 (mid), 3k+2 (high); slicer 12 is the
* error slicer on pe. Slicer i's codes are s<i> and m<i>_0..m<i>_6 (m<i>_0 the LSB).
* Local nets carry {cwire}; nets that cross the slice (vcm, nb_ctle, nb_vga, vr,
* vop/von, p0..p3, pe) carry {cwire} and the 10 um route estimate {cwire*2e-15/0.15e-15},
* which doubles with the wire loads. vcm is a port so that the bench driver, modelled
* AC-coupled and settled, can follow the termination's common mode.

.subckt rx_lane inp inn vcm ibias en b0 b1 b2 b3 g0 g1 g2 g3 zero
+ s0 m0_0 m0_1 m0_2 m0_3 m0_4 m0_5 m0_6 s1 m1_0 m1_1 m1_2 m1_3 m1_4 m1_5 m1_6
+ s2 m2_0 m2_1 m2_2 m2_3 m2_4 m2_5 m2_6 s3 m3_0 m3_1 m3_2 m3_3 m3_4 m3_5 m3_6
+ s4 m4_0 m4_1 m4_2 m4_3 m4_4 m4_5 m4_6 s5 m5_0 m5_1 m5_2 m5_3 m5_4 m5_5 m5_6
+ s6 m6_0 m6_1 m6_2 m6_3 m6_4 m6_5 m6_6 s7 m7_0 m7_1 m7_2 m7_3 m7_4 m7_5 m7_6
+ s8 m8_0 m8_1 m8_2 m8_3 m8_4 m8_5 m8_6 s9 m9_0 m9_1 m9_2 m9_3 m9_4 m9_5 m9_6
+ s10 m10_0 m10_1 m10_2 m10_3 m10_4 m10_5 m10_6 s11 m11_0 m11_1 m11_2 m11_3 m11_4 m11_5 m11_6
+ s12 m12_0 m12_1 m12_2 m12_3 m12_4 m12_5 m12_6
+ ck0 ck90 ck180 ck270 cke
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 clk2g vdd vss

Xterm inp inn vcm vss rx_term
Xbias ibias en vcm nb_ctle nb_vga vr vdd vss rx_bias
Xctle inp inn cp cn b0 b1 b2 b3 nb_ctle en vdd vss rx_ctle
Xvga cp cn vop von g0 g1 g2 g3 zero nb_vga en vdd vss rx_vga
Xclk ck0 ck90 ck180 ck270 cke en p0 p1 p2 p3 pe vdd vss rx_clkbuf
Xs0 vop von p0 vr s0 m0_0 m0_1 m0_2 m0_3 m0_4 m0_5 m0_6 q0 qb0 vdd vss rx_slicer $ phase 0, low
Xs1 vop von p0 vr s1 m1_0 m1_1 m1_2 m1_3 m1_4 m1_5 m1_6 q1 qb1 vdd vss rx_slicer $ phase 0, mid
Xs2 vop von p0 vr s2 m2_0 m2_1 m2_2 m2_3 m2_4 m2_5 m2_6 q2 qb2 vdd vss rx_slicer $ phase 0, high
Xs3 vop von p1 vr s3 m3_0 m3_1 m3_2 m3_3 m3_4 m3_5 m3_6 q3 qb3 vdd vss rx_slicer $ phase 1, low
Xs4 vop von p1 vr s4 m4_0 m4_1 m4_2 m4_3 m4_4 m4_5 m4_6 q4 qb4 vdd vss rx_slicer $ phase 1, mid
Xs5 vop von p1 vr s5 m5_0 m5_1 m5_2 m5_3 m5_4 m5_5 m5_6 q5 qb5 vdd vss rx_slicer $ phase 1, high
Xs6 vop von p2 vr s6 m6_0 m6_1 m6_2 m6_3 m6_4 m6_5 m6_6 q6 qb6 vdd vss rx_slicer $ phase 2, low
Xs7 vop von p2 vr s7 m7_0 m7_1 m7_2 m7_3 m7_4 m7_5 m7_6 q7 qb7 vdd vss rx_slicer $ phase 2, mid
Xs8 vop von p2 vr s8 m8_0 m8_1 m8_2 m8_3 m8_4 m8_5 m8_6 q8 qb8 vdd vss rx_slicer $ phase 2, high
Xs9 vop von p3 vr s9 m9_0 m9_1 m9_2 m9_3 m9_4 m9_5 m9_6 q9 qb9 vdd vss rx_slicer $ phase 3, low
Xs10 vop von p3 vr s10 m10_0 m10_1 m10_2 m10_3 m10_4 m10_5 m10_6 q10 qb10 vdd vss rx_slicer $ phase 3, mid
Xs11 vop von p3 vr s11 m11_0 m11_1 m11_2 m11_3 m11_4 m11_5 m11_6 q11 qb11 vdd vss rx_slicer $ phase 3, high
Xs12 vop von pe vr s12 m12_0 m12_1 m12_2 m12_3 m12_4 m12_5 m12_6 q12 qb12 vdd vss rx_slicer ladder_scale=0.0095 $ phase 0, error: on pe, its own clock (cke); its low ladder follows its slots
Xdmx q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 p0 p1 p2 p3 en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 clk2g vdd vss rx_demux

* wire loads of the lane's own nets
Cw_cp cp vss {cwire}
Cw_cn cn vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_q7 q7 vss {cwire}
Cw_q8 q8 vss {cwire}
Cw_q9 q9 vss {cwire}
Cw_q10 q10 vss {cwire}
Cw_q11 q11 vss {cwire}
Cw_q12 q12 vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_qb4 qb4 vss {cwire}
Cw_qb5 qb5 vss {cwire}
Cw_qb6 qb6 vss {cwire}
Cw_qb7 qb7 vss {cwire}
Cw_qb8 qb8 vss {cwire}
Cw_qb9 qb9 vss {cwire}
Cw_qb10 qb10 vss {cwire}
Cw_qb11 qb11 vss {cwire}
Cw_qb12 qb12 vss {cwire}
* slice-crossing nets: local wire load plus the route estimate
Cw_vcm vcm vss {cwire}
Cr_vcm vcm vss {cwire*2e-15/0.15e-15}
Cw_nb_ctle nb_ctle vss {cwire}
Cr_nb_ctle nb_ctle vss {cwire*2e-15/0.15e-15}
Cw_nb_vga nb_vga vss {cwire}
Cr_nb_vga nb_vga vss {cwire*2e-15/0.15e-15}
Cw_vr vr vss {cwire}
Cr_vr vr vss {cwire*2e-15/0.15e-15}
Cw_vop vop vss {cwire}
Cr_vop vop vss {cwire*2e-15/0.15e-15}
Cw_von von vss {cwire}
Cr_von von vss {cwire*2e-15/0.15e-15}
Cw_p0 p0 vss {cwire}
Cr_p0 p0 vss {cwire*2e-15/0.15e-15}
Cw_p1 p1 vss {cwire}
Cr_p1 p1 vss {cwire*2e-15/0.15e-15}
Cw_p2 p2 vss {cwire}
Cr_p2 p2 vss {cwire*2e-15/0.15e-15}
Cw_p3 p3 vss {cwire}
Cr_p3 p3 vss {cwire*2e-15/0.15e-15}
Cw_pe pe vss {cwire}
Cr_pe pe vss {cwire*2e-15/0.15e-15}
.ends rx_lane
