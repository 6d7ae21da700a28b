* rx_demux: 1:2 retiming demultiplexer of the 13 slicer outputs to a 26-bit word at 2 GHz
* (KOMRIX lane), ASAP7 lvt FinFETs, l=20n: dynamic latches (transmission gates, C2MOS) clocked
* by short pulses, 351 transistors.
*
* Ports: q0..q12 (slicer outputs), p0..p3 (4 GHz phases), en, d0..d25, clk2g, vdd, vss.
* Contract (architecture, "Leaf blocks", rx_demux): slicer i (phase k = i div 3, slicer 12 on
* phase 0) decides once a 250 ps cycle of p_k; its q changes 20 to 130 ps after p_k's rising
* edge and holds the rest of the cycle. d[2i] is slicer i's earlier decision of a word, d[2i+1]
* its later one; all 26 bits change once a 500 ps word and are valid >= 300 ps around clk2g's
* rising edge; clk2g stops (held low) while en=0 and restarts with whole pulses; <= 1 mW (tt).
*
* Timing. Times are after T0, a rising edge of p0; phase k's edges are at T0 + 62.5k + 250n.
* The word taken at clk2g's rising edge near T0 + 750 holds the decisions of the p_k cycles
* that start at T0 + 62.5k (earlier, d[2i]) and T0 + 250 + 62.5k (later, d[2i+1]). Slicer i's
* q is then stable over [130, 270] + 62.5k (earlier) and [380, 520] + 62.5k (later).
* Every latch is transparent only during a 62.5 ps pulse, p_a AND p_(a+1) (the overlap of two
* neighbouring phases), gated to every other cycle by the divider: it opens on p_(a+1)'s
* rising edge and closes on p_a's falling edge, so a pulse lies wholly inside one stable
* span of its input and the latch's output holds for the 500 ps until its next pulse.
*   stage E  earlier decisions: slicer i (phase k) through a transmission gate onto node e_i,
*            pulse [125, 187.5] + 62.5k (lines e0..e3), inside q's stable span
*            [130, 270] + 62.5k; e_i then holds until its next pulse, 625 + 62.5k.
*   stage L  the phase-0 later decisions (slicers 0, 1, 2, 12) onto node l_i the same way, pulse
*            [375, 437.5] (line l0), held to 875: taken directly they would change d
*            187.5 ps before the phase-3 bits and leave a 312 ps window.
*   stage O  26 output latches, each driving its d through an inverter:
*              line f1  [437.5, 500]: the later decisions of phase 1 (d7, d9, d11), from q;
*              line fe  [500, 562.5]: every earlier decision (the even bits), from e_i;
*              line fl  [500, 562.5]: later, phase 0 from l_i (d1, d3, d5, d25) and phase 2
*                                     from q (d13, d15, d17);
*              line f3  [562.5, 625]: the later decisions of phase 3 (d19, d21, d23), from q.
*            With the pulse path's ~30 ps (tt), each input settles 85 ps or more before
*            its pulse closes and holds 50 ps or more after it, over t_q = 20 to 130 ps.
* So the d bits change in three groups, about 437.5, 500 and 562.5 ps after T0 plus the pulse
* path (pin inverter, NOR3, two inverters) and the latch: about 20 to 45 ps over the corners.
* Each holds 500 ps, so the whole word is stable from about T0 + 590 to T0 + 960 (375 ps less
* the spread of the delays). clk2g is the divider's output S, which rises on p0's rising
* edges at T0 + 250 and T0 + 750 (plus about 25 to 45 ps), near the middle of that span:
* the RTL samples d on clk2g's rising edge with 168 ps or more of setup and 189 ps or more
* of hold (tb_demux at the four corners).
* In clk2g's own terms: d changes while clk2g is low, in groups 62.5 ps before, at and
* 62.5 ps after clk2g's falling edge (plus the same delays), and holds until about 190 ps
* after the next rising edge. Latency from slicer i's decision clock edge to the clk2g edge
* that carries it: 750 - 62.5k ps for the earlier bit, 500 - 62.5k ps for the later one.
*
* Divider: two C2MOS latches in a loop (master open while p0 is low, slave while p0 is high)
* with NOR2(S, stop) as the loop's inverter: S toggles on p0's rising edge; X = NOT S and the
* master's output M (toggling on p0's falling edge) and Mb gate the pulse lines to every other
* cycle, each gating signal changing 62.5 ps or more away from the pulses it gates.
* en: a static latch (open while p0 is high, its loop closed while p0 is low, so that an en edge
* near p0's falling edge is resolved by regeneration) and a NOR with en give run. en=0 drops
* run at once: stop clears S, so clk2g falls at once and stays low, clocks running or not (a
* clk2g high pulse in progress is cut short). en=1 raises run only while p0 is high; the
* divider then needs a p0 falling edge (the master) and a p0 rising edge (the slave) before S
* rises: clk2g's first rising edge comes 125 to 375 ps after en rises (plus the divider's
* 30 to 45 ps), and its first high pulse is a whole 250 ps.
* While en=0, rn=0 sets every output latch's node, so every d is low and no output stage draws
* current from a floating node. The first two words after a restart are not meaningful.
* Pin loads: each p_k sees one 3/3-fin inverter, the same on all four pins (measured by the
* charge a 4 GHz clock delivers: 0.35 / 0.31 / 0.30 / 0.41 fF at tt / ss 125 C / ss -40 C /
* ff -40 C, within 0.002 fF between the pins); each q_i sees one 1-fin transmission gate
* (two on phase 0, E and L) and, on phases 1 to 3, one output latch's 1/1-fin data pair.
* Every local net carries {cwire}; ports carry none (analog/rx_lane.sp adds those).

.include komrix_common.inc

* --- C2MOS latch, inverting: q = NOT d while clk is high (clkb low), held on q's own
* capacitance otherwise (the en latch and its feedback). Clocked devices next to q keep the
* data pair's charge off q.
.subckt rx_demux_lat d q clk clkb vdd vss
N1 a d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ data pull-up: 1 fin, its node drives one NOR2 input and the other latch (~0.3 fF)
N2 q clkb a vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ clock pull-up: 1 fin, the least load on p0's and p2's pin inverters
N3 q clk b vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ clock pull-down: 1 fin, as the pull-up
N4 b d vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ data pull-down: 1 fin, as the pull-up
Cw_a a vss {cwire}
Cw_b b vss {cwire}
.ends rx_demux_lat

* --- output latch, non-inverting: a C2MOS latch onto node n and an inverter driving o.
* rn=0 (en low) sets n, so o is low and the inverter's input never floats while idle.
.subckt rx_demux_olat d o clk clkb rn vdd vss
N1 a d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ data pull-up: 1 fin charges n (the 2/2 inverter, ~0.35 fF) in ~10 ps
N2 n clkb a vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ clock pull-up: 1 fin, the least load on the pulse line
N3 n clk b vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ clock pull-down: 1 fin
N4 b d vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ data pull-down: 1 fin
N5 n rn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ idle set: 1 fin, static, off while running
N6 o n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ output driver pull-up: 2 fins, ~10 ps edges into 1 fF of RTL load plus route
N7 o n vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ output driver pull-down: 2 fins
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_n n vss {cwire}
.ends rx_demux_olat

* --- pulse line: clk = NOR3(ga, ba, bb) through two inverters, clkb its complement. ba and
* bb are two neighbouring phases inverted (p_a, p_(a+1)), ga the divider's active-low gate:
* clk is high while p_a and p_(a+1) are both high in the gated cycle (62.5 ps).
.subckt rx_demux_pls ga ba bb clk clkb vdd vss
N1 s1 ga vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ NOR3 pull-up, gate (static over the pulse) at the supply end: 2 fins each in the 3-stack drive only INV1
N2 s2 ba s1 vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ NOR3 pull-up on p_a (inverted): 2 fins
N3 x bb s2 vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ NOR3 pull-up on p_(a+1) (inverted), the input that opens the pulse, next to the output: 2 fins
N4 x ga vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ NOR3 pull-down: 1 fin each, parallel, drives only INV1
N5 x ba vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ NOR3 pull-down on p_a: its rise (p_a falling) closes the pulse
N6 x bb vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ NOR3 pull-down on p_(a+1)
N7 clkb x vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ INV1: 3/3 fins drive up to 13 latches' clock pull-ups (~1.5 fF) with < 15 ps edges at ss
N8 clkb x vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ INV1 pull-down
N9 clk clkb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ INV2: 3/3 fins drive up to 13 latches' clock pull-downs
N10 clk clkb vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ INV2 pull-down
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_x x vss {cwire}
.ends rx_demux_pls

* --- transmission-gate latch, non-inverting: q follows d while clk is high (clkb low) and
* holds on q's own capacitance (the next latch's data pair, ~0.3 fF) for the rest of the word
.subckt rx_demux_tg d q clk clkb vdd vss
N1 q clk d vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ pass n: 1 fin charges q (~0.3 fF) in ~5 ps inside the 62.5 ps pulse; least load on q and on the pulse line
N2 q clkb d vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ pass p: 1 fin, passes a full 1 where the n alone would stop a threshold short
.ends rx_demux_tg

.subckt rx_demux q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 p0 p1 p2 p3 en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ clk2g vdd vss
* --- phase pins: one identical inverter a pin, so p0..p3 carry equal loads; pb_k = NOT p_k
Np0p pb0 p0 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ pin inverter: 3/3 fins drive 4 or 5 NOR3 inputs and the divider's clocks (~2 fF)
Np0n pb0 p0 vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ pin inverter pull-down, as the pull-up
Np1p pb1 p1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ pin inverter, as on p0
Np1n pb1 p1 vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ pin inverter, as on p0
Np2p pb2 p2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ pin inverter, as on p0
Np2n pb2 p2 vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ pin inverter, as on p0
Np3p pb3 p3 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ pin inverter, as on p0
Np3n pb3 p3 vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ pin inverter, as on p0

* --- en: latch a = NOT en while p0 is high (clk pb2, clkb pb0), held by the feedback latch
* while p0 is low; run = NOR(a, NOT en) falls with en at once and rises only while p0 is high
Nen1p enb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ en inverter: 1 fin, static control line
Nen1n enb en vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ en inverter pull-down
Xena en a pb2 pb0 vdd vss rx_demux_lat
Nen2a r1 a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ run NOR2 pull-up (a): 2 fins in the 2-stack, a quick loop for regeneration
Nen2b run enb r1 vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ run NOR2 pull-up (en): 2 fins
Nen2c run a vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ run NOR2 pull-down (a): 1 fin
Nen2d run enb vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ run NOR2 pull-down (en): 1 fin, drops run as soon as en falls
Xenf run a pb0 pb2 vdd vss rx_demux_lat
Nen3p stop run vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ stop inverter: 1 fin, three gate loads
Nen3n stop run vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ stop inverter pull-down
Nen4p rn stop vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ rn buffer: 2/2 fins for the 26 idle-set gates (~2 fF), static while running
Nen4n rn stop vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ rn buffer pull-down

* --- divider: master M = NOT X while p0 is low, slave S = NOT M while p0 is high, X = NOR(S, stop)
Ndm1 dma x vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ master data pull-up: 2 fins, M drives Mb and two NOR3 gates (~0.8 fF)
Ndm2 m pb2 dma vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ master clock pull-up (on while p0 is low)
Ndm3 m pb0 dmb vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ master clock pull-down (on while p0 is low)
Ndm4 dmb x vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ master data pull-down: 2 fins
Nds1 dsa m vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ slave data pull-up: 2 fins, S drives the NOR2, the clk2g buffer and two NOR3 gates (~1 fF)
Nds2 s pb0 dsa vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ slave clock pull-up (on while p0 is high)
Nds3 s pb2 dsb vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ slave clock pull-down (on while p0 is high)
Nds4 dsb m vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ slave data pull-down: 2 fins
Nds5 s stop vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ clear: 1 fin holds S low while en=0 (clocks running or stopped)
Ndx1 dxa s vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ X NOR2 pull-up (S): 2 fins in the 2-stack, X drives the master and two NOR3 gates
Ndx2 x stop dxa vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ X NOR2 pull-up (stop): 2 fins
Ndx3 x s vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ X NOR2 pull-down (S): 1 fin
Ndx4 x stop vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ X NOR2 pull-down (stop): 1 fin
Ndmbp mb m vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ Mb inverter: 1 fin, three NOR3 gates
Ndmbn mb m vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ Mb inverter pull-down
* clk2g = S through two inverters
Nck1p ckb2 s vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ clk2g stage 1: 1/1 fin, light load on S
Nck1n ckb2 s vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)} $ clk2g stage 1 pull-down
Nck2p clk2g ckb2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ clk2g driver: 3/3 fins, ~10 ps edges into 1 fF of RTL load plus route
Nck2n clk2g ckb2 vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ clk2g driver pull-down

* --- pulse lines (gate, p_a inverted, p_(a+1) inverted): gates S, X = NOT S, M, Mb as in the header
Xpe0 s pb1 pb2 ck_e0 cb_e0 vdd vss rx_demux_pls
Xpe1 m pb2 pb3 ck_e1 cb_e1 vdd vss rx_demux_pls
Xpe2 m pb3 pb0 ck_e2 cb_e2 vdd vss rx_demux_pls
Xpe3 x pb0 pb1 ck_e3 cb_e3 vdd vss rx_demux_pls
Xpl0 x pb1 pb2 ck_l0 cb_l0 vdd vss rx_demux_pls
Xpf1 mb pb2 pb3 ck_f1 cb_f1 vdd vss rx_demux_pls
Xpfe mb pb3 pb0 ck_fe cb_fe vdd vss rx_demux_pls
Xpfl mb pb3 pb0 ck_fl cb_fl vdd vss rx_demux_pls
Xpf3 s pb0 pb1 ck_f3 cb_f3 vdd vss rx_demux_pls

* --- stage E: earlier decisions, e_i = q_i held to the output pulse
Xe0 q0 e0 ck_e0 cb_e0 vdd vss rx_demux_tg
Xe1 q1 e1 ck_e0 cb_e0 vdd vss rx_demux_tg
Xe2 q2 e2 ck_e0 cb_e0 vdd vss rx_demux_tg
Xe12 q12 e12 ck_e0 cb_e0 vdd vss rx_demux_tg
Xe3 q3 e3 ck_e1 cb_e1 vdd vss rx_demux_tg
Xe4 q4 e4 ck_e1 cb_e1 vdd vss rx_demux_tg
Xe5 q5 e5 ck_e1 cb_e1 vdd vss rx_demux_tg
Xe6 q6 e6 ck_e2 cb_e2 vdd vss rx_demux_tg
Xe7 q7 e7 ck_e2 cb_e2 vdd vss rx_demux_tg
Xe8 q8 e8 ck_e2 cb_e2 vdd vss rx_demux_tg
Xe9 q9 e9 ck_e3 cb_e3 vdd vss rx_demux_tg
Xe10 q10 e10 ck_e3 cb_e3 vdd vss rx_demux_tg
Xe11 q11 e11 ck_e3 cb_e3 vdd vss rx_demux_tg
* --- stage L: phase-0 later decisions, l_i = q_i
Xl0 q0 l0 ck_l0 cb_l0 vdd vss rx_demux_tg
Xl1 q1 l1 ck_l0 cb_l0 vdd vss rx_demux_tg
Xl2 q2 l2 ck_l0 cb_l0 vdd vss rx_demux_tg
Xl12 q12 l12 ck_l0 cb_l0 vdd vss rx_demux_tg
* --- stage O: earlier bits d[2i] from e_i
Xo0 e0 d0 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo2 e1 d2 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo4 e2 d4 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo6 e3 d6 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo8 e4 d8 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo10 e5 d10 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo12 e6 d12 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo14 e7 d14 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo16 e8 d16 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo18 e9 d18 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo20 e10 d20 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo22 e11 d22 ck_fe cb_fe rn vdd vss rx_demux_olat
Xo24 e12 d24 ck_fe cb_fe rn vdd vss rx_demux_olat
* --- stage O: later bits d[2i+1]; phase 0 from l_i, phases 1 to 3 straight from q_i
Xo1 l0 d1 ck_fl cb_fl rn vdd vss rx_demux_olat
Xo3 l1 d3 ck_fl cb_fl rn vdd vss rx_demux_olat
Xo5 l2 d5 ck_fl cb_fl rn vdd vss rx_demux_olat
Xo25 l12 d25 ck_fl cb_fl rn vdd vss rx_demux_olat
Xo7 q3 d7 ck_f1 cb_f1 rn vdd vss rx_demux_olat
Xo9 q4 d9 ck_f1 cb_f1 rn vdd vss rx_demux_olat
Xo11 q5 d11 ck_f1 cb_f1 rn vdd vss rx_demux_olat
Xo13 q6 d13 ck_fl cb_fl rn vdd vss rx_demux_olat
Xo15 q7 d15 ck_fl cb_fl rn vdd vss rx_demux_olat
Xo17 q8 d17 ck_fl cb_fl rn vdd vss rx_demux_olat
Xo19 q9 d19 ck_f3 cb_f3 rn vdd vss rx_demux_olat
Xo21 q10 d21 ck_f3 cb_f3 rn vdd vss rx_demux_olat
Xo23 q11 d23 ck_f3 cb_f3 rn vdd vss rx_demux_olat

* --- wire load on every local net
Cw_pb0 pb0 vss {cwire}
Cw_pb1 pb1 vss {cwire}
Cw_pb2 pb2 vss {cwire}
Cw_pb3 pb3 vss {cwire}
Cw_enb enb vss {cwire}
Cw_a a vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_run run vss {cwire}
Cw_stop stop vss {cwire}
Cw_rn rn vss {cwire}
Cw_dma dma vss {cwire}
Cw_dmb dmb vss {cwire}
Cw_m m vss {cwire}
Cw_dsa dsa vss {cwire}
Cw_dsb dsb vss {cwire}
Cw_s s vss {cwire}
Cw_dxa dxa vss {cwire}
Cw_x x vss {cwire}
Cw_mb mb vss {cwire}
Cw_ckb2 ckb2 vss {cwire}
Cw_ck_e0 ck_e0 vss {cwire}
Cw_cb_e0 cb_e0 vss {cwire}
Cw_ck_e1 ck_e1 vss {cwire}
Cw_cb_e1 cb_e1 vss {cwire}
Cw_ck_e2 ck_e2 vss {cwire}
Cw_cb_e2 cb_e2 vss {cwire}
Cw_ck_e3 ck_e3 vss {cwire}
Cw_cb_e3 cb_e3 vss {cwire}
Cw_ck_l0 ck_l0 vss {cwire}
Cw_cb_l0 cb_l0 vss {cwire}
Cw_ck_f1 ck_f1 vss {cwire}
Cw_cb_f1 cb_f1 vss {cwire}
Cw_ck_fe ck_fe vss {cwire}
Cw_cb_fe cb_fe vss {cwire}
Cw_ck_fl ck_fl vss {cwire}
Cw_cb_fl cb_fl vss {cwire}
Cw_ck_f3 ck_f3 vss {cwire}
Cw_cb_f3 cb_f3 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_e5 e5 vss {cwire}
Cw_e6 e6 vss {cwire}
Cw_e7 e7 vss {cwire}
Cw_e8 e8 vss {cwire}
Cw_e9 e9 vss {cwire}
Cw_e10 e10 vss {cwire}
Cw_e11 e11 vss {cwire}
Cw_e12 e12 vss {cwire}
Cw_l0 l0 vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l2 l2 vss {cwire}
Cw_l12 l12 vss {cwire}
.ends rx_demux
