* rx_slicer: StrongARM latch with a binary-weighted side pair on clocked side tails, inverter
* buffers and a NOR SR latch (KOMRIX lane).
*
* Decision: q = 1 when v(inp) - v(inn) > (-1)^s * m * LSB + offset, m = m6..m0 (m0 LSB).
* Precharge while clk is low, evaluate on clk's rising edge; the SR latch holds q/qb for the
* whole 250 ps cycle.
*
* Threshold: the side pair. Bit i is one nmos_lvt of 2^i units (5 fins a unit) with its gate
* on vr (the contract's reference line, ~0.30 V, so a side fin carries far less than an input
* fin at vcm) and its source on its own clocked tail (gate cki, 2 fin(s) a unit): it conducts
* only while clk is high and starts with the StrongARM's own tail. Its drain reaches node cr
* through a static switch on m_i (1 fin(s) a unit). Every bit's tail and switch scale with it,
* so each sees the same drop and the weights stay binary; nothing carries the sum of the bits
* except the steering switch. s steers cr statically to dn (s=0: the current adds to the inn
* side, so the threshold moves up) or to dp (s=1). A dummy node cd carries the bit switches'
* drain load as off devices and is steered to the other integrating node, so dp and dn see
* equal capacitance for either s. The threshold is a ratio of currents integrated over the same
* window, LSB ~ I_unit/gm_in. Integration capacitors on dp/dn stretch that window to ~20 ps:
* without them the pair discharged dp/dn in ~5 ps, before the side tails had pulled their
* sources down, and the side pair moved the threshold by only ~0.03 mV a code. Bits 0-3 share
* one tail node: on separate small nodes the fixed wire load slowed the low bits (m=1 gave 0.7 of
* an LSB). Sources on the StrongARM's own tail node (tried first) sat at ~0.5 V in precharge and
* fell only as the decision was made, so a side fin at vr never turned on.
*
.include komrix_common.inc
.subckt rx_slicer inp inn clk vr s m0 m1 m2 m3 m4 m5 m6 q qb vdd vss

* ---- clock: the pin drives one inverter; the tail and the precharge hang on cki
Nc1p ckb clk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dvt(8)}    $ the pin's only load; drives Nc2 (56 fins)
Nc1n ckb clk vss vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)}
Nc2p cki ckb vdd vdd pmos_lvt l=20n nfin=32 delvtrand={dvt(32)}  $ drives the tail (16), precharge (12) and the side tails (254)
Nc2n cki ckb vss vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)}
Nsip sb s vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}       $ s buffers: both steering gates driven alike and held firm against
Nsin sb s vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}       $ the integrating nodes' swing (a 1-fin sb drooped: s=0 came out weaker)
Nsjp sp sb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
Nsjn sp sb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}

* ---- StrongARM core (xo falls when inp wins)
Ntl tl cki vss vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}    $ tail switch: strong, so tl stays near vss and gm_in follows vcm
N1 dp inp tl vss nmos_lvt l=20n nfin=18 delvtrand={dvt(18)}      $ input pair: gm ~1.7 mS; pair sigma 15*sqrt(2/18)*sqrt(2) = 7 mV
N2 dn inn tl vss nmos_lvt l=20n nfin=18 delvtrand={dvt(18)}
N3 xo yo dp vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)}        $ latch nmos: regeneration; its offset is divided by the integration gain
N4 yo xo dn vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)}
N5 xo yo vdd vdd pmos_lvt l=20n nfin=6 delvtrand={dvt(6)}       $ latch pmos: restores the losing output to vdd
N6 yo xo vdd vdd pmos_lvt l=20n nfin=6 delvtrand={dvt(6)}
Npx xo cki vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)}      $ precharge of the outputs: 125 ps is ample
Npy yo cki vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)}
Npp dp cki vdd vdd pmos_lvt l=20n nfin=6 delvtrand={dvt(6)}      $ precharge of the integrating nodes: equal start, no memory
Npn dn cki vdd vdd pmos_lvt l=20n nfin=6 delvtrand={dvt(6)}
Cip dp vss {14f*cspread}   $ integration capacitors: stretch the integration so that the side tails act over all of it
Cin dn vss {14f*cspread}

* ---- output buffers and SR latch (NOR pair). The inverters give xo and yo equal loads
* whatever q holds (a NAND latch on xo/yo loaded them by its state: 8.7 mV of memory).
Nxip xs xo vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)}     $ xs rises when inp won
Nxin xs xo vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
Nyip ys yo vdd vdd pmos_lvt l=20n nfin=3 delvtrand={dvt(3)}
Nyin ys yo vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* qb = NOR(xs, q), q = NOR(ys, qb): xs high sets q; both low (precharge) holds
Nb1p qbi xs vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}    $ series pmos: q/qb drive the demux input and route (~1.5 fF)
Nb2p qb q qbi vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
Nb1n qb xs vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
Nb2n qb q vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
Nq1p qi ys vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
Nq2p q qb qi vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
Nq1n q ys vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
Nq2n q qb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}

* ---- side pair: static steering of cr (real bank) and cd (dummy bank)
Nscn dn sb cr vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}   $ s=0: side current into dn; sized so the full-scale current drops < 100 mV
Nscp dp sp cr vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}    $ s=1: into dp
Nsdp dp sb cd vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}   $ dummy bank to the other node: equal capacitance on dp and dn
Nsdn dn sp cd vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}
Npr cr cki vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}      $ precharge cr and cd to vdd as dp/dn are: through the nmos steering
Npd cd cki vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}      $ switches alone they settled at unequal levels (+5 mV offset, s-dependent)
* bit 0: 1 unit(s) of 5 fin(s)
Nr0 e0 vr tsl vss nmos_lvt l=20n nfin=5 delvtrand={dvt(5)}   $ side device: 1 unit(s) of 5 fins, gate on vr
Nm0 cr m0 e0 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)}   $ static bit switch, 1 fin(s) a unit: the same drop for every bit
Nd0 cd vss vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1)}   $ dummy: the bit switch's drain load on the other node, off
Cw_e0 e0 vss {cwire}
* bit 1: 2 unit(s) of 5 fin(s)
Nr1 e1 vr tsl vss nmos_lvt l=20n nfin=10 delvtrand={dvt(10)}   $ side device: 2 unit(s) of 5 fins, gate on vr
Nm1 cr m1 e1 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}   $ static bit switch, 1 fin(s) a unit: the same drop for every bit
Nd1 cd vss vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}   $ dummy: the bit switch's drain load on the other node, off
Cw_e1 e1 vss {cwire}
* bit 2: 4 unit(s) of 5 fin(s)
Nr2 e2 vr tsl vss nmos_lvt l=20n nfin=20 delvtrand={dvt(20)}   $ side device: 4 unit(s) of 5 fins, gate on vr
Nm2 cr m2 e2 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}   $ static bit switch, 1 fin(s) a unit: the same drop for every bit
Nd2 cd vss vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}   $ dummy: the bit switch's drain load on the other node, off
Cw_e2 e2 vss {cwire}
* bit 3: 8 unit(s) of 5 fin(s)
Nr3 e3 vr tsl vss nmos_lvt l=20n nfin=40 delvtrand={dvt(40)}   $ side device: 8 unit(s) of 5 fins, gate on vr
Nkl tsl cki vss vss nmos_lvt l=20n nfin=30 delvtrand={dvt(30)}   $ bits 0-3 share one clocked tail (2 fin(s) a unit): the wire load of small nodes no longer weakens the low bits
Cw_tsl tsl vss {cwire}
Nm3 cr m3 e3 vss nmos_lvt l=20n nfin=8 delvtrand={dvt(8)}   $ static bit switch, 1 fin(s) a unit: the same drop for every bit
Nd3 cd vss vss vss nmos_lvt l=20n nfin=8 delvtrand={dvt(8)}   $ dummy: the bit switch's drain load on the other node, off
Cw_e3 e3 vss {cwire}
* bit 4: 16 unit(s) of 5 fin(s)
Nr4 e4 vr ts4 vss nmos_lvt l=20n nfin=80 delvtrand={dvt(80)}   $ side device: 16 unit(s) of 5 fins, gate on vr
Nk4 ts4 cki vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}   $ its own clocked tail, 2 fin(s) a unit: the same drop for every bit
Nm4 cr m4 e4 vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}   $ static bit switch, 1 fin(s) a unit: the same drop for every bit
Nd4 cd vss vss vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)}   $ dummy: the bit switch's drain load on the other node, off
Cw_e4 e4 vss {cwire}
Cw_ts4 ts4 vss {cwire}
* bit 5: 32 unit(s) of 5 fin(s)
Nr5 e5 vr ts5 vss nmos_lvt l=20n nfin=160 delvtrand={dvt(160)}   $ side device: 32 unit(s) of 5 fins, gate on vr
Nk5 ts5 cki vss vss nmos_lvt l=20n nfin=64 delvtrand={dvt(64)}   $ its own clocked tail, 2 fin(s) a unit: the same drop for every bit
Nm5 cr m5 e5 vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}   $ static bit switch, 1 fin(s) a unit: the same drop for every bit
Nd5 cd vss vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}   $ dummy: the bit switch's drain load on the other node, off
Cw_e5 e5 vss {cwire}
Cw_ts5 ts5 vss {cwire}
* bit 6: 64 unit(s) of 5 fin(s)
Nr6 e6 vr ts6 vss nmos_lvt l=20n nfin=320 delvtrand={dvt(320)}   $ side device: 64 unit(s) of 5 fins, gate on vr
Nk6 ts6 cki vss vss nmos_lvt l=20n nfin=128 delvtrand={dvt(128)}   $ its own clocked tail, 2 fin(s) a unit: the same drop for every bit
Nm6 cr m6 e6 vss nmos_lvt l=20n nfin=64 delvtrand={dvt(64)}   $ static bit switch, 1 fin(s) a unit: the same drop for every bit
Nd6 cd vss vss vss nmos_lvt l=20n nfin=64 delvtrand={dvt(64)}   $ dummy: the bit switch's drain load on the other node, off
Cw_e6 e6 vss {cwire}
Cw_ts6 ts6 vss {cwire}

* ---- wire loads of the local nets
Cw_ckb ckb vss {cwire}
Cw_cki cki vss {cwire}
Cw_sb sb vss {cwire}
Cw_sp sp vss {cwire}
Cw_tl tl vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_xo xo vss {cwire}
Cw_yo yo vss {cwire}
Cw_xs xs vss {cwire}
Cw_ys ys vss {cwire}
Cw_qi qi vss {cwire}
Cw_qbi qbi vss {cwire}
Cw_cr cr vss {cwire}
Cw_cd cd vss {cwire}
.ends rx_slicer
