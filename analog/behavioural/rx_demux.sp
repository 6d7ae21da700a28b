* rx_demux, behavioural view: the transistor block's structure and timing with ideal latches.
* Same ports as analog/rx_demux.sp; not a cell (the lane's --behavioural runs take it).
*
* Every latch is transparent while its clock is high: a switch onto a 2 fF hold node and a
* smooth comparator behind a 5 ps RC. Logic levels are smooth (tanh over +-20 mV about
* vdd/2), so that no source steps between time points. Non-inverting throughout.
* Pulse lines are p_a AND p_(a+1) AND a divider gate, as in the transistor view:
*   e0..e3  [125, 187.5] + 62.5k after the word's p0 edge T0: slicer i's earlier decision -> e_i
*   l0      [375, 437.5]: the phase-0 later decisions -> l_i
*   f1      [437.5, 500]: later phase 1 (d7, d9, d11) from q
*   fe, fl  [500, 562.5]: every earlier bit from e_i; later phase 0 from l_i, phase 2 from q
*   f3      [562.5, 625]: later phase 3 (d19, d21, d23) from q
* clk2g = S rises on p0's rising edge at T0 + 750 and carries the word of T0 (see the
* transistor view's header). en: latched while p0 is high, ANDed with en; en=0 clears S
* (clk2g low at once) and holds every d low.
.include ../komrix_common.inc

.subckt rx_demux_bl d q clk vdd vss
S1 d h clk vss rx_demux_sw
Ch h vss 2f
Bq qi vss V = v(vdd,vss)*0.5*(1 + tanh(50*(v(h,vss) - 0.5*v(vdd,vss))))
Rq qi q 1k
Cq q vss 5f
.model rx_demux_sw sw vt={0.5*vdd} vh=0 ron=10 roff=1e12
.ends rx_demux_bl

.subckt rx_demux q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 p0 p1 p2 p3 en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ clk2g vdd vss
* --- smooth logic levels of the pins, 0 to 1
Bh0 h0 vss V = 0.5*(1 + tanh(50*(v(p0,vss) - 0.5*v(vdd,vss))))
Bh1 h1 vss V = 0.5*(1 + tanh(50*(v(p1,vss) - 0.5*v(vdd,vss))))
Bh2 h2 vss V = 0.5*(1 + tanh(50*(v(p2,vss) - 0.5*v(vdd,vss))))
Bh3 h3 vss V = 0.5*(1 + tanh(50*(v(p3,vss) - 0.5*v(vdd,vss))))
Bhe he vss V = 0.5*(1 + tanh(50*(v(en,vss) - 0.5*v(vdd,vss))))
* --- en latched while p0 is high; run = en AND the latch
Bc0 c0 vss V = v(vdd,vss)*v(h0,vss)
Bc2 c2 vss V = v(vdd,vss)*(1 - v(h0,vss))
Xrl en rl c0 vdd vss rx_demux_bl
Brun run vss V = v(he,vss)*0.5*(1 + tanh(50*(v(rl,vss) - 0.5*v(vdd,vss))))
* --- divider: a = X while p0 is low; S = a AND run while p0 is high; X = run AND NOT S
Bx x vss V = v(vdd,vss)*v(run,vss)*0.5*(1 - tanh(50*(v(s,vss) - 0.5*v(vdd,vss))))
Xda x a c2 vdd vss rx_demux_bl
Xds a sl c0 vdd vss rx_demux_bl
Bs s vss V = v(sl,vss)*v(run,vss)
Rck s clk2g 1k
Cck clk2g vss 5f
* --- divider gates, 0 to 1: S low, a high, X low, a low
Bgs gs vss V = 0.5*(1 - tanh(50*(v(s,vss) - 0.5*v(vdd,vss))))
Bga ga vss V = 0.5*(1 + tanh(50*(v(a,vss) - 0.5*v(vdd,vss))))
Bgx gx vss V = 0.5*(1 - tanh(50*(v(x,vss) - 0.5*v(vdd,vss))))
Bgb gb vss V = 0.5*(1 - tanh(50*(v(a,vss) - 0.5*v(vdd,vss))))
* --- pulse lines
Bpe0 ck_e0 vss V = v(vdd,vss)*v(h1,vss)*v(h2,vss)*v(gs,vss)
Bpe1 ck_e1 vss V = v(vdd,vss)*v(h2,vss)*v(h3,vss)*v(ga,vss)
Bpe2 ck_e2 vss V = v(vdd,vss)*v(h3,vss)*v(h0,vss)*v(ga,vss)
Bpe3 ck_e3 vss V = v(vdd,vss)*v(h0,vss)*v(h1,vss)*v(gx,vss)
Bpl0 ck_l0 vss V = v(vdd,vss)*v(h1,vss)*v(h2,vss)*v(gx,vss)
Bpf1 ck_f1 vss V = v(vdd,vss)*v(h2,vss)*v(h3,vss)*v(gb,vss)
Bpfa ck_fa vss V = v(vdd,vss)*v(h3,vss)*v(h0,vss)*v(gb,vss)
Bpf3 ck_f3 vss V = v(vdd,vss)*v(h0,vss)*v(h1,vss)*v(gs,vss)
* --- stage E: earlier decisions
Xe0 q0 e0 ck_e0 vdd vss rx_demux_bl
Xe1 q1 e1 ck_e0 vdd vss rx_demux_bl
Xe2 q2 e2 ck_e0 vdd vss rx_demux_bl
Xe12 q12 e12 ck_e0 vdd vss rx_demux_bl
Xe3 q3 e3 ck_e1 vdd vss rx_demux_bl
Xe4 q4 e4 ck_e1 vdd vss rx_demux_bl
Xe5 q5 e5 ck_e1 vdd vss rx_demux_bl
Xe6 q6 e6 ck_e2 vdd vss rx_demux_bl
Xe7 q7 e7 ck_e2 vdd vss rx_demux_bl
Xe8 q8 e8 ck_e2 vdd vss rx_demux_bl
Xe9 q9 e9 ck_e3 vdd vss rx_demux_bl
Xe10 q10 e10 ck_e3 vdd vss rx_demux_bl
Xe11 q11 e11 ck_e3 vdd vss rx_demux_bl
* --- stage L: phase-0 later decisions
Xl0 q0 l0 ck_l0 vdd vss rx_demux_bl
Xl1 q1 l1 ck_l0 vdd vss rx_demux_bl
Xl2 q2 l2 ck_l0 vdd vss rx_demux_bl
Xl12 q12 l12 ck_l0 vdd vss rx_demux_bl
* --- stage O onto o<bit>, then d<bit> = o<bit> AND run
Xo0 e0 o0 ck_fa vdd vss rx_demux_bl
Xo2 e1 o2 ck_fa vdd vss rx_demux_bl
Xo4 e2 o4 ck_fa vdd vss rx_demux_bl
Xo6 e3 o6 ck_fa vdd vss rx_demux_bl
Xo8 e4 o8 ck_fa vdd vss rx_demux_bl
Xo10 e5 o10 ck_fa vdd vss rx_demux_bl
Xo12 e6 o12 ck_fa vdd vss rx_demux_bl
Xo14 e7 o14 ck_fa vdd vss rx_demux_bl
Xo16 e8 o16 ck_fa vdd vss rx_demux_bl
Xo18 e9 o18 ck_fa vdd vss rx_demux_bl
Xo20 e10 o20 ck_fa vdd vss rx_demux_bl
Xo22 e11 o22 ck_fa vdd vss rx_demux_bl
Xo24 e12 o24 ck_fa vdd vss rx_demux_bl
Xo1 l0 o1 ck_fa vdd vss rx_demux_bl
Xo3 l1 o3 ck_fa vdd vss rx_demux_bl
Xo5 l2 o5 ck_fa vdd vss rx_demux_bl
Xo25 l12 o25 ck_fa vdd vss rx_demux_bl
Xo7 q3 o7 ck_f1 vdd vss rx_demux_bl
Xo9 q4 o9 ck_f1 vdd vss rx_demux_bl
Xo11 q5 o11 ck_f1 vdd vss rx_demux_bl
Xo13 q6 o13 ck_fa vdd vss rx_demux_bl
Xo15 q7 o15 ck_fa vdd vss rx_demux_bl
Xo17 q8 o17 ck_fa vdd vss rx_demux_bl
Xo19 q9 o19 ck_f3 vdd vss rx_demux_bl
Xo21 q10 o21 ck_f3 vdd vss rx_demux_bl
Xo23 q11 o23 ck_f3 vdd vss rx_demux_bl
Bd0 d0 vss V = v(o0,vss)*v(run,vss)
Bd1 d1 vss V = v(o1,vss)*v(run,vss)
Bd2 d2 vss V = v(o2,vss)*v(run,vss)
Bd3 d3 vss V = v(o3,vss)*v(run,vss)
Bd4 d4 vss V = v(o4,vss)*v(run,vss)
Bd5 d5 vss V = v(o5,vss)*v(run,vss)
Bd6 d6 vss V = v(o6,vss)*v(run,vss)
Bd7 d7 vss V = v(o7,vss)*v(run,vss)
Bd8 d8 vss V = v(o8,vss)*v(run,vss)
Bd9 d9 vss V = v(o9,vss)*v(run,vss)
Bd10 d10 vss V = v(o10,vss)*v(run,vss)
Bd11 d11 vss V = v(o11,vss)*v(run,vss)
Bd12 d12 vss V = v(o12,vss)*v(run,vss)
Bd13 d13 vss V = v(o13,vss)*v(run,vss)
Bd14 d14 vss V = v(o14,vss)*v(run,vss)
Bd15 d15 vss V = v(o15,vss)*v(run,vss)
Bd16 d16 vss V = v(o16,vss)*v(run,vss)
Bd17 d17 vss V = v(o17,vss)*v(run,vss)
Bd18 d18 vss V = v(o18,vss)*v(run,vss)
Bd19 d19 vss V = v(o19,vss)*v(run,vss)
Bd20 d20 vss V = v(o20,vss)*v(run,vss)
Bd21 d21 vss V = v(o21,vss)*v(run,vss)
Bd22 d22 vss V = v(o22,vss)*v(run,vss)
Bd23 d23 vss V = v(o23,vss)*v(run,vss)
Bd24 d24 vss V = v(o24,vss)*v(run,vss)
Bd25 d25 vss V = v(o25,vss)*v(run,vss)
.ends rx_demux
