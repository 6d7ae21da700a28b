* rx_bias: the lane's bias, vcm and the tail gate lines (KOMRIX lane).
*
* vcm: a 14-unit resistor ladder from vdd makes vcm = 10/14 = 5/7 vdd and a reference tap
* v020 = 4/14 vdd (0.200 V at 0.70 V): ratios of vdd only.
*
* Lines (contract): nb_ctle makes one CTLE tail unit (nmos_lvt nfin=48, drain at 0.15 V) and
* nb_vga one VGA tail unit (nmos_lvt nfin=4, drain at 0.15 V) carry I_u = (vdd - vcm)/R_u,
* R_u = 10k*rspread (20 uA at tt); the CTLE's unit is wide so that its tails keep their output
* resistance at a low drain (rx_ctle's header); vr makes one slicer unit
* (nfin=2, drain at 0.2 V) carry I_r = (vdd - vcm)/R_r, R_r = 40k*rspread (5 uA at tt).
* Each line is driven by its own replica loop: an OTA drives the line, which is the gate of a
* replica of k units, so that the top of the replica's resistor string sits at a ladder tap.
* nb loops: Ra (vdd to s) and Rb (s to the replica's drain); the OTA holds s at v020, so
*   I_rep = (vdd - v020)/Ra = (10/14 vdd)/Ra = k * (4/14 vdd)/R_u = k * (vdd - vcm)/R_u
* for Ra = (10/4) R_u / k: a current that scales as V/R with the same rspread as the stages'
* loads (review R11); Rb drops the drain to about 0.15 V (3/14 vdd plus a little), where the
* tail units' drains sit. vr loop: the OTA holds the replica's drain itself at v020, so
* I_rep = (10/14 vdd)/Rrep = k * (vdd - vcm)/R_r for Rrep = (10/4) R_r / k.
* nb_ctle and nb_vga are separate loops (OTA, replica, decap) so that one stage's kickback
* does not reach the other. Replicas hold k units (2 for nb, 4 for vr): the replica's own
* mismatch, which every tail inherits, falls as 1/sqrt(k).
* OTAs: PMOS input pairs (inputs at 0.2 V). The nb loops use a symmetrical OTA (one
* high-impedance node, the line, which may then sit anywhere from 0.1 V to vdd - 0.1 V): a
* simple five-transistor OTA left its output PMOS 0.08 V of drain at ss 125 C and missed by
* 5%. Each of its mirrors is a stack of two devices on one gate (a self-cascode), so that
* the line (0.18-0.26 V for nb_ctle's wide units, 0.32-0.37 V for nb_vga) and the diodes
* (0.25-0.3 V) no longer set the mirrors' ratios: with single devices, their drain-induced
* mismatch at 125 C was a 7 mV offset and +3.1% on a unit (ff, 0.665 V, 125 C). The vr line
* sits lower, so vr uses the five-transistor OTA. Each line's decap is its loop's dominant
* pole (the compensation) and holds the line against kickback.
* Reference: the bench sinks 100 uA out of ibias through the diode N3; PMOS mirrors at the
* same 5 uA a fin take 10 uA for each OTA tail.
* en=0: pg is cut from ibias and pulled to vdd (OTA tails off), the lines are pulled to vss
* (replicas off, no current in the replica resistors; the wide nb_ctle replica also has its
* drain opened by a switch, against its leakage), and the ladder's PMOS header opens
* (vcm falls to vss through the ladder). Static current left: the reference, while the bench
* sinks it, and leakage.
.include komrix_common.inc
.subckt rx_bias ibias en vcm nb_ctle nb_vga vr vdd vss
* --- enable: minimum inverter (no DC current)
N1 enb en vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N2 enb en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* --- reference: diode for the bench's 100 uA, 5 uA a fin (the mirrors' density)
N3 ibias ibias vdd vdd pmos_lvt l=20n nfin=20 delvtrand={dvt(20)}
* transmission gate ibias -> pg (carries no DC current; minimum size) and pull-up for en=0
N4 ibias en pg vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N5 ibias enb pg vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N6 pg en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* --- ladder: 14 units of 8k (6.25 uA at 0.70 V): vcm's source resistance is 23 kohm, so
* vcm and the taps settle in about 0.1 us behind rx_term's 4 pF; header nfin=48 so that its
* on-resistance (about 0.15 kohm) moves vcm by < 1 mV (0.5 V * 0.15k/112k)
N7 lt enb vdd vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48)}
Rl1 lt vcm {32k*rspread}
Rl2 vcm v020 {48k*rspread}
Rl3 v020 vss {32k*rspread}
* ===== nb_ctle loop =====
* replica: two CTLE units (nfin=96) at 2*I_u (40 uA at tt); Ra = (10/4)*10k/2 = 12.5k sets the
* current; Rb = 0.5k and the enable switch N39 put the drain near 0.16 V at tt, so that at
* 125 C, where the OTA's offset pulls it lower, it stays near the 0.15 V of the contract (the
* wide unit runs in weak inversion, where its drain moves it more: 1.1k and no switch gave
* +3.4% at ff, 0.665 V, 125 C)
Rrca vdd sc {12.5k*rspread}
Rrcb sc repc {0.5k*rspread}
* enable switch in the replica's drain, 32 fins (about 0.2 kohm on, inside the drain drop
* above): while en=0 it stacks on the off replica, whose 96 fins otherwise leaked 0.44 uA from
* vdd at ff, 0.665 V, 125 C (1.26 uA in all against the 1 uA row)
N39 repc en rdc vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)}
N8 rdc nb_ctle vss vss nmos_lvt l=20n nfin=96 delvtrand={dvt(96)}
* symmetrical OTA, 20 uA: tail 10 uA (2 fins of the 5 uA/fin mirror)
N9 tailc pg vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* pair: 4 fins each at 5 uA (weak inversion, gm/I near 25 /V)
N10 mac sc tailc vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N11 mbc v020 tailc vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
* NMOS diodes: stacks of two 4-fin devices (about one 2-fin device's Vgs at 5 uA, which leaves
* the pair 0.12 V of drain); the lower device's drain sits near 0.05 V in every diode and
* output alike, whatever the upper one's
N12 mac mac mac1 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N12b mac1 mac vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N13 mbc mbc mbc1 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N13b mbc1 mbc vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
* sinking output: 1:1 of side a, stacked as its diode
N14 nb_ctle mac nb_ctle1 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N14b nb_ctle1 mac vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
* sourcing output: side b, 1:1 through the PMOS mirror pxc, every device stacked as above
N15 pxc mbc pxc0 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N15b pxc0 mbc vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N16 pxc pxc pxc1 vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N16b pxc1 pxc vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N17 nb_ctle pxc nb_ctle2 vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N17b nb_ctle2 pxc vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
* en=0: pxc to vdd, so that the sourcing output is surely off (minimum device)
N18 pxc en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* line decap: the loop's dominant pole; holds the line against the tails' kickback
Cc nb_ctle vss {2p*cspread}
* en=0 pull-down
N19 nb_ctle enb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* ===== nb_vga loop (as nb_ctle's, with the VGA's 4-fin unit) =====
* replica: two VGA units (nfin=8) at 2*I_u, resistors as nb_ctle's
Rrva vdd sv {12.5k*rspread}
Rrvb sv repv {1.1k*rspread}
N20 repv nb_vga vss vss nmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
* OTA: as nb_ctle's (tail, pair, diodes, outputs)
N21 tailv pg vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N22 mav sv tailv vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N23 mbv v020 tailv vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N24 mav mav mav1 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N24b mav1 mav vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N25 mbv mbv mbv1 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N25b mbv1 mbv vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N26 nb_vga mav nb_vga1 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N26b nb_vga1 mav vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N27 pxv mbv pxv0 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N27b pxv0 mbv vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N28 pxv pxv pxv1 vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N28b pxv1 pxv vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N29 nb_vga pxv nb_vga2 vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N29b nb_vga2 pxv vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N30 pxv en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* line decap and en=0 pull-down: as nb_ctle's
Cv nb_vga vss {2p*cspread}
N31 nb_vga enb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* ===== vr loop =====
* replica: four slicer units (nfin=8) at 4*I_r = 20 uA through Rrep = (10/4)*40k/4 = 25k
* (four, not one: the replica's own mismatch, which every side pair inherits, halves)
Rrr vdd repr {25k*rspread}
N32 repr vr vss vss nmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
* five-transistor OTA: tail 10 uA; pair 4 fins each at 5 uA
N33 tailr pg vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N34 mirr repr tailr vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N35 vr v020 tailr vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
* mirror load: 5 uA in two fins = the replica's 2.5 uA/fin
N36 mirr mirr vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N37 vr mirr vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* line decap (dominant pole, holds vr against the slicers' kickback) and en=0 pull-down
Cr vr vss {2p*cspread}
N38 vr enb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* --- wire loads on local nets
Cw_enb enb vss {cwire}
Cw_pg pg vss {cwire}
Cw_lt lt vss {cwire}
Cw_v020 v020 vss {cwire}
Cw_repc repc vss {cwire}
Cw_sc sc vss {cwire}
Cw_tailc tailc vss {cwire}
Cw_mac mac vss {cwire}
Cw_mbc mbc vss {cwire}
Cw_pxc pxc vss {cwire}
Cw_repv repv vss {cwire}
Cw_sv sv vss {cwire}
Cw_tailv tailv vss {cwire}
Cw_mav mav vss {cwire}
Cw_mbv mbv vss {cwire}
Cw_pxv pxv vss {cwire}
Cw_repr repr vss {cwire}
Cw_tailr tailr vss {cwire}
Cw_mirr mirr vss {cwire}
Cw_mac1 mac1 vss {cwire}
Cw_mbc1 mbc1 vss {cwire}
Cw_nb_ctle1 nb_ctle1 vss {cwire}
Cw_pxc0 pxc0 vss {cwire}
Cw_pxc1 pxc1 vss {cwire}
Cw_nb_ctle2 nb_ctle2 vss {cwire}
Cw_mav1 mav1 vss {cwire}
Cw_mbv1 mbv1 vss {cwire}
Cw_nb_vga1 nb_vga1 vss {cwire}
Cw_pxv0 pxv0 vss {cwire}
Cw_pxv1 pxv1 vss {cwire}
Cw_nb_vga2 nb_vga2 vss {cwire}
Cw_rdc rdc vss {cwire}
.ends rx_bias
