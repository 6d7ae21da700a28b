* rx_slicer: StrongARM comparator with a side pair on a resistor DAC, and an SR latch
* (KOMRIX lane).
*
* Decision: q = 1 when v(inp) - v(inn) > (-1)^s * m * LSB + offset, m = m6..m0 (m0 LSB).
* Precharge while clk is low, evaluate on clk's rising edge; the latch, static in both
* states, holds q/qb for the whole 250 ps cycle against the demux's input (charge shared
* through its transmission gates, tb_slicer's hold_ok).
*
* Threshold (architecture, "Leaf blocks", rx_slicer; review L1): a side pair equal to the
* input pair shares its tail. The input pair puts inp's current on dp and inn's on dn; the
* side pair puts gn's current on dp and gp's on dn. The currents balance when
* f(ap) + f(gn) = f(an) + f(gp); with both pairs at one common mode that holds at
* v(ap) - v(an) = v(gp) - v(gn) whatever the branches' law f, so the threshold is the DAC's
* output, and a device's threshold offset enters as a code-independent offset. Two things
* keep the common modes equal:
* - the inputs are AC-coupled (250 fF, 2 Mohm to vb = 5/7 vdd, tau 0.5 us), so both pairs
*   sit at 5/7 vdd by resistor ratios whatever common mode the VGA drives: DC-coupled, 60 mV
*   less at the inputs moved the LSB by +53%;
* - each branch has 600 ohm of degeneration: the draws' threshold offsets move a pair's
*   common mode by a few mV, and the law's curvature turned that into a +-6% LSB spread;
*   the resistors straighten the law (+-0.6%). They lower the pairs' gm/I, so the latch's
*   offset counts more (raw offset sigma about 14 mV at tt, from draws).
* DAC: two R-2R ladders of 7 bits, 2R = 1 Mohm times ladder_scale. Two local inverters a code
* line drive the legs: n_i = not m_i the N ladder's, p_i = m_i the P ladder's, so the two
* ladders are complementary: P_raw = vdd * m/128, N_raw = vdd * (127 - m)/128. Each ladder's
* output (Thevenin R = 500 kohm) is pulled by resistors so that
*   uP = (4/15) P_raw + (5/7) vdd              (186.7k to vdd, 7M to vss)
*   uN = (4/15) N_raw + 0.4497 vdd             (296.5k to vdd, 470.1k to vss)
*   uP - uN = (4/15) vdd * m/64,  (uP + uN)/2 = 5/7 vdd = vb
* so the DAC's step is vdd/240 (2.92 mV at 0.70 V, range +-370 mV), a ratio of ideal
* resistors (no mismatch; their 15% spread cancels) times vdd, which the signal swing follows
* as vdd - vcm = (2/7) vdd does (R6). The drivers' 150 ohm is counted as 170 ohm in every
* other resistor of the ladders; what is left of it (the drivers' spread over the corners)
* moves the error slicer's 63/64 step by up to a quarter step and the data slicers' by none.
* ladder_scale: 1 for the data slicers; the error slicer (Xs12) sets 0.0095, so that its
* threshold follows its slots. At 0.0095 the ladders draw 0.20 to 0.32 mW from vdd, and the
* latch's kick on gp/gn, which the 133 kohm ladder never sees, leaves 0.07 to 0.35 step of
* memory in the error slicer's threshold against its own last decisions.
* Sign: four transmission gates connect (uP, uN) to (gp, gn) for s=0 and crossed for s=1.
* The side pair's gates: at each evaluation a channel forms under both pairs' gates and draws
* charge from them. The input pair's gates hold it on their 250 fF coupling capacitors; gp and
* gn hold 250 fF each to vss, so both pairs' gates dip alike and sit alike at the decision
* (with 20 fF they dipped ten times deeper, clocking raised their common mode at the decision
* by about 30 mV, and the threshold's step rose 7% within 40 decisions of zero-mean data above
* the one a single decision from rest shows).
* Code changes (second review, case 1): those capacitors give the DAC's output a time constant
* of 33 ns at ladder_scale 1, differential and common mode alike (24 ns at rspread = cspread =
* 0.85), so 200 ps of a wrong code 64 LSB away moves a data slicer's threshold by less than
* 0.6 LSB. No flip-flops, no strobe. The error slicer's 0.29 to 0.56 ns settles its largest
* level step, L0 -> L3 (104 steps), to half a step within rx_levels' two guard words, and its
* carry glitch within them too.
* vr: not used by this slicer (the DAC takes its reference from vdd through resistor ratios);
* the port stays for the lane's wiring.
* Benches: a level reaches the pair as a step from the operating point (the coupling blocks
* DC); a deck that starts with uic sets gp, gn (the DAC's values) and ap, an (vb) by .ic.
*
* Devices: 61 transistors (StrongARM 13, output inverters 4, latch 6, DAC inverters 28,
* sign 8 + its inverter 2). The clock pin drives the tail and the four precharge devices.
.include komrix_common.inc
.subckt rx_slicer inp inn clk vr s m0 m1 m2 m3 m4 m5 m6 q qb vdd vss ladder_scale=1

* ---- StrongARM (xo falls when the input wins against the threshold)
Ntl tl clk vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}     $ tail switch: the pin's main load; pairs' sources near vss
N1 dp ap s1 vss nmos_slvt l=20n nfin=64 delvtrand={dvt(64)}       $ input pair: slvt for speed at ss cold; 64 fins: pair sigma 3.8 mV
N2 dn an s2 vss nmos_slvt l=20n nfin=64 delvtrand={dvt(64)}
Nsp dn gp s3 vss nmos_slvt l=20n nfin=64 delvtrand={dvt(64)}      $ side pair: equal to the input pair (L1), same tail, drains crossed
Nsn dp gn s4 vss nmos_slvt l=20n nfin=64 delvtrand={dvt(64)}
Rs1 s1 tl {600*rspread}                                            $ degeneration, equal in all four branches: a pair's threshold offsets
Rs2 s2 tl {600*rspread}                                            $ shift its common mode, which moves the LSB by the law's curvature;
Rs3 s3 tl {600*rspread}                                            $ 600 ohm at 64 fins straightens it (LSB under draws +-6% -> +-0.6%)
Rs4 s4 tl {600*rspread}
N3 xo yo dp vss nmos_slvt l=20n nfin=32 delvtrand={dvt(32)}       $ latch nmos: slvt, 32 fins: lvt or rvt, or 64 fins, raised the offset
N4 yo xo dn vss nmos_slvt l=20n nfin=32 delvtrand={dvt(32)}
N5 xo yo vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dvt(8)}       $ latch pmos: restore the losing output
N6 yo xo vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
Npx xo clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}       $ precharge of the outputs: 125 ps is ample
Npy yo clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
Npp dp clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}       $ precharge of the internal nodes: equal start, no memory
Npn dn clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}

* ---- input coupling: the pair's gates sit at vb = 5/7 vdd, the side pair's common mode
Cca inp ap {250f*cspread}                                         $ 250 fF against ~5 fF of gate: 2% attenuation
Ccn inn an {250f*cspread}
Rba ap vb {2000k*rspread}                                          $ tau 0.5 us: corner 0.3 MHz, below PRBS13Q's 2 MHz period
Rbn an vb {2000k*rspread}
Rv1 vdd vb {400k*rspread}                                          $ vb = 5/7 vdd; no DC load (gate leakage, pA)
Rv2 vb vss {1000k*rspread}

* ---- output inverters: equal loads on xo/yo whatever q holds; switch low (weak pmos),
* so the common-mode dip of both outputs does not reach the latch
Nxip xs xo vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}      $ xs rises when the input won
Nxin xs xo vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)}
Nyip ys yo vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
Nyin ys yo vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)}

* ---- SR latch: xs pulls qb low (q=1), ys pulls q low (q=0); two cross-coupled inverters
* hold both states for the whole cycle once xs and ys fall in precharge. q drives the demux's
* 1-fin transmission gates, which open 125 ps after the edge onto latch nodes that may hold
* the opposite level: q shares charge with them, and each keeper restores it within a few ps
Nrq q ys vss vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)}         $ reset: 6 fins overpower the 4-fin keeper pmos (q falls within ~30 ps at 50 mV, ss)
Nsq qb xs vss vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)}        $ set, as the reset
Nhq q qb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}         $ keeper pmos: 4 fins hold q high within 10% of vdd while a gate opens on a low node (1 fin: 0.58 V of 0.665)
Nhb qb q vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
Nkq q qb vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}         $ keeper nmos: holds q low (without it q rose to 0.27 V at ss_0v665_m40c); 4 fins: dip within 10% of vdd
Nkb qb q vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}

* ---- DAC: two inverters a code line drive the ladders' legs (n_i the N ladder, p_i the P)
Ni0p n0 m0 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}     $ about 150 ohm at tt: the legs' 170 ohm allowance
Ni0n n0 m0 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Ni1p n1 m1 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Ni1n n1 m1 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Ni2p n2 m2 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Ni2n n2 m2 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Ni3p n3 m3 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Ni3n n3 m3 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Ni4p n4 m4 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Ni4n n4 m4 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Ni5p n5 m5 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Ni5n n5 m5 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Ni6p n6 m6 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Ni6n n6 m6 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Nj0p p0 n0 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}     $ equal to the N ladder's drivers, so both ladders err alike
Nj0n p0 n0 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Nj1p p1 n1 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Nj1n p1 n1 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Nj2p p2 n2 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Nj2n p2 n2 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Nj3p p3 n3 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Nj3n p3 n3 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Nj4p p4 n4 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Nj4n p4 n4 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Nj5p p5 n5 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Nj5n p5 n5 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Nj6p p6 n6 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Nj6n p6 n6 vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}

* P ladder (legs on p_i): node pa6 is uP. Every resistor but the legs carries the drivers'
* 170 ohm (170e-6 of a 1 Mohm leg), so that leg plus driver stays exactly 2R'
Rpl0 p0 pa0 {1000k*rspread*ladder_scale}                           $ 2R = 1 Mohm; 9.5 kohm on the error slicer
Rpl1 p1 pa1 {1000k*rspread*ladder_scale}
Rpl2 p2 pa2 {1000k*rspread*ladder_scale}
Rpl3 p3 pa3 {1000k*rspread*ladder_scale}
Rpl4 p4 pa4 {1000k*rspread*ladder_scale}
Rpl5 p5 pa5 {1000k*rspread*ladder_scale}
Rpl6 p6 pa6 {1000k*rspread*ladder_scale}
Rpt pa0 vss {1000k*(rspread*ladder_scale + 170e-6)}                $ termination 2R'
Rps0 pa0 pa1 {500k*(rspread*ladder_scale + 170e-6)}
Rps1 pa1 pa2 {500k*(rspread*ladder_scale + 170e-6)}
Rps2 pa2 pa3 {500k*(rspread*ladder_scale + 170e-6)}
Rps3 pa3 pa4 {500k*(rspread*ladder_scale + 170e-6)}
Rps4 pa4 pa5 {500k*(rspread*ladder_scale + 170e-6)}
Rps5 pa5 pa6 {500k*(rspread*ladder_scale + 170e-6)}
Rpu pa6 vdd {186.667k*(rspread*ladder_scale + 170e-6)}             $ uP = (4/15) P_raw + (5/7) vdd
Rpd pa6 vss {7000k*(rspread*ladder_scale + 170e-6)}
* N ladder (legs on n_i): node na6 is uN
Rnl0 n0 na0 {1000k*rspread*ladder_scale}
Rnl1 n1 na1 {1000k*rspread*ladder_scale}
Rnl2 n2 na2 {1000k*rspread*ladder_scale}
Rnl3 n3 na3 {1000k*rspread*ladder_scale}
Rnl4 n4 na4 {1000k*rspread*ladder_scale}
Rnl5 n5 na5 {1000k*rspread*ladder_scale}
Rnl6 n6 na6 {1000k*rspread*ladder_scale}
Rnt na0 vss {1000k*(rspread*ladder_scale + 170e-6)}
Rns0 na0 na1 {500k*(rspread*ladder_scale + 170e-6)}
Rns1 na1 na2 {500k*(rspread*ladder_scale + 170e-6)}
Rns2 na2 na3 {500k*(rspread*ladder_scale + 170e-6)}
Rns3 na3 na4 {500k*(rspread*ladder_scale + 170e-6)}
Rns4 na4 na5 {500k*(rspread*ladder_scale + 170e-6)}
Rns5 na5 na6 {500k*(rspread*ladder_scale + 170e-6)}
Rnu na6 vdd {296.487k*(rspread*ladder_scale + 170e-6)}             $ uN = (4/15) N_raw + 0.4497 vdd: common mode 5/7 vdd
Rnd na6 vss {470.107k*(rspread*ladder_scale + 170e-6)}             $ and the m=0 threshold at zero

* ---- sign: s=0 connects uP to gp and uN to gn; s=1 crosses them
Nsbp sb s vdd vdd pmos_lvt l=20n nfin=12 delvtrand={dvt(12)}     $ 12/8 fins for the four gates' 96 fins
Nsbn sb s vss vss nmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
Nta1 pa6 sb gp vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}     $ transmission gates, no DC current: 16/32 fins keep them
Nta2 pa6 s gp vdd pmos_lvt l=20n nfin=32 delvtrand={dvt(32)}     $ small beside the error slicer's 1.3 kohm ladder
Ntb1 na6 sb gn vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}
Ntb2 na6 s gn vdd pmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Ntc1 pa6 s gn vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}
Ntc2 pa6 sb gn vdd pmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Ntd1 na6 s gp vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}
Ntd2 na6 sb gp vdd pmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
Cgp gp vss {250f*cspread}                                          $ equal to the input pair's coupling capacitor (memory); with the
Cgn gn vss {250f*cspread}                                          $ ladder's 133 kohm the code filter, tau 33 ns (0.41 ns at 0.0095)

* ---- wire loads of the local nets
Cw_tl tl vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_vb vb vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_xo xo vss {cwire}
Cw_yo yo vss {cwire}
Cw_xs xs vss {cwire}
Cw_ys ys vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_sb sb vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_pa0 pa0 vss {cwire}
Cw_pa1 pa1 vss {cwire}
Cw_pa2 pa2 vss {cwire}
Cw_pa3 pa3 vss {cwire}
Cw_pa4 pa4 vss {cwire}
Cw_pa5 pa5 vss {cwire}
Cw_pa6 pa6 vss {cwire}
Cw_na0 na0 vss {cwire}
Cw_na1 na1 vss {cwire}
Cw_na2 na2 vss {cwire}
Cw_na3 na3 vss {cwire}
Cw_na4 na4 vss {cwire}
Cw_na5 na5 vss {cwire}
Cw_na6 na6 vss {cwire}
.ends rx_slicer
