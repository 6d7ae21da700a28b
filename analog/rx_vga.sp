* rx_vga: resistively loaded VGA with a 4-bit register gain code (KOMRIX lane).
*
* Topology: one source-degenerated pair on resistive loads, a switched differential shunt
* across the outputs for the gain code, and a common-mode loop that holds the outputs at
* 23/35 vdd (vcm - 40 mV: 0.460 V at 0.70 V).
* - Pair N1/N2 (rvt), each source on its own tail of 76 contract units (nmos_lvt nfin=4 on nb,
*   I_u = (vdd - vcm)/(10k*rspread)), Rs between the sources with Cs across it.
* - Bandwidth (review L7 follow-up): each output carries 13 slicer inputs of up to 5.0 fF
*   (tb_slicer's cin_ff, ff_0v735_m40c), its wire and the 2 fF route, 68 fF in all with the
*   block's own drains. The load is 125 ohm (96 units a side), so the output pole sits near
*   15 GHz at tt, and Cs puts a zero on the degeneration near 17 GHz (1/(2 pi Rs Cs)) that lifts
*   the response back as the pole rolls it off: -3 dB above 19 GHz at every corner, at the cost
*   of a little peaking on the shunt codes, whose output pole sits higher (bench figure
*   peaking_db: 0.5-0.8 dB at the corners, 1.2 dB at ff with rspread 1.15).
* - Headroom (review L7): the output common mode sits 40 mV below vcm (chosen when the slicers
*   were DC-coupled, their floor vcm - 60 mV), so the loads drop 1.2 (vdd - vcm) and
*   0.4 Vppd out steers 42% of a side's current, not 50%. More drop does not pay: the pair's
*   drain, which the same 0.2 V per side of swing pulls toward triode, is what compresses at the
*   slow corners (design failures, rx_vga). The pair is rvt so that its gate may rise 0.15 to
*   0.2 V above its drain and stay saturated.
* - Output common mode (review R11): the tails alone scale as V/R but their drains sit 0.06 to
*   0.14 V over the corners, off the units' 0.15 V reference, which moves their current by up to
*   15%. So an OTA (N20-N24) compares the outputs' mean (Rcp/Rcn) with 23/35 vdd from a
*   resistor divider and drives two small common-mode tails N18/N19 beside the main tails,
*   which carry the last 20 units or so a side. The loads then carry 1.2 (vdd - vcm)/RL at
*   every code, corner and rspread; the swing still scales as V/R. The loop's residue is the
*   OTA's systematic offset (2-7 mV) and, with zero=1, the tails' excess current at their
*   higher drain, which the loop can only take back to zero extra units; at 125 C with tt or ff
*   devices, where ca must fall to 0.3 V, the OTA's finite gain adds to it (worst 18 mV of the
*   20, tt, 0.735 V, 125 C, R +15%).
* - Gain: four differential shunts between outp and outn, each two resistors with a PMOS switch
*   at its middle (a virtual ground for the signal, at the output common mode, so the switch
*   sees Vsg near 0.46 V and its capacitance stays behind its resistors). Bit gK = 0 closes
*   shunt K, whose conductance is 2^K units; every switch is about 1/5 of its branch's
*   resistance (fins scale with the bit), so the shunt conductance is linear in (15 - code) and
*   A(code) = A15 / (1 + X*(15 - code)/15), X = 2*RL*G_shunt(code 0), 1.25 at tt:
*   range 20*log10(1 + X), largest step 20*log10(1 + X/15) (code 14 to 15), monotonic by
*   construction. The shunt carries no common-mode current. Only resistor ratios set X
*   (rspread cancels) and the switches' share of their branches, which grows where the PMOS is
*   weak (ss cold) and so narrows the range there.
* - A15 = gm*RL/(1 + gm*Rs/2), about +5.8 dB at tt. A shunt lowers the load, so at a low code the
*   same output needs more steering: the largest output at code 0 is about 2 x 1.2 (vdd - vcm)
*   / (1 + X) differential, fully steered (bench figure swing_c0_mvppd).
* - zero=1: two dump devices N7/N8 tie each output to its side's source: the pair turns off,
*   the tails' current flows from outp and outn alike, the input drives no current, and N11
*   shorts outp to outn. Tails, loop and loads run as with zero=0.
* - en=0: every tail gate to vss (pair, common-mode tails, OTA; the OTA's mirror held off),
*   the divider opened: no current but leakage; the outputs rise to vdd.
* Measured (bench/tb_vga.sp, `signoff sim signoff/komrix.toml tb_vga --corner tt_0v70_25c`):
* gain -1.28 to +5.81 dB, steps <= 0.70 dB, bandwidth >= 23.8 GHz, peaking 0.76 dB, compression
* 2.2% at code 15, output common mode 457 mV (vcm - 42 mV), 2.74 mW, input 27.4 fF a side;
* 29 transistors.
.include komrix_common.inc
.subckt rx_vga inp inn outp outn g0 g1 g2 g3 zero nb en vdd vss
* ---- loads: 96 units a side drop 1.2 (vdd - vcm): 125 ohm = 1.2 x 10k / 96; with the 68 fF of
* slicers, route, wires and drains, a pole near 15 GHz (Cs's zero carries it past 16 GHz)
RLp vdd outp {125*rspread}
RLn vdd outn {125*rspread}
* ---- input pair: rvt (its gate may sit 0.15-0.2 V above its drain at the peaks and stay
* saturated); 576 fins, about 3.3 uA a fin, put the sources at 0.06-0.14 V over the corners: at
* 384 fins (5 uA a fin) they fell to 0.04 V at ss cold, rspread 0.85, below the loop's reach
N1 outn inp sp vss nmos_rvt l=20n nfin=576 delvtrand={dvt(576)}
N2 outp inn sn vss nmos_rvt l=20n nfin=576 delvtrand={dvt(576)}
* ---- tails: 76 contract units (nfin=4 each) a side, on nbe (nb while en=1)
N3 sp nbe vss vss nmos_lvt l=20n nfin=304 delvtrand={dvt(304)}
N4 sn nbe vss vss nmos_lvt l=20n nfin=304 delvtrand={dvt(304)}
* ---- degeneration: gm*Rs/2 about 1.2 at tt; sets the top gain near +5.8 dB
Rs sp sn {70*rspread}
* zero at 1/(2 pi Rs Cs), 17.5 GHz at tt, near the output pole: bandwidth >= 16 GHz into the
* slicers with about 1 dB of peaking at most (200 fF: 1.9 dB at tt; 130 fF keeps the slow
* corners above 19 GHz)
Cs sp sn {130f*cspread}
* ---- common-mode tails: on the sources beside the tails (at the outputs, their drain
* conductance in weak inversion cost 1% of compression); 128 fins (32 units at nb's density)
* carry the last 20 units or so a side at the loop's gate voltage
N18 sp ca vss vss nmos_lvt l=20n nfin=128 delvtrand={dvt(128)}
N19 sn ca vss vss nmos_lvt l=20n nfin=128 delvtrand={dvt(128)}
*
* ---- zero: two dump devices, gates on zero, from each output to its own side's source. While
* zero=1 they pull the sources up to about 0.4 V, which turns the rvt pair off (its Vgs falls
* to about 0.1 V), and carry the tails' current from outp and outn alike, so the input drives
* no current; the tails, the loop and the loads stay as they are. Gates at vss while zero=0,
* so they stay off under any swing. slvt 512 fins: about 0.06 V across them at the tails' current
* (half that left 1.35 mV of residual at ss hot)
N7 outp zero sp vss nmos_slvt l=20n nfin=512 delvtrand={dvt(512)}
N8 outn zero sn vss nmos_slvt l=20n nfin=512 delvtrand={dvt(512)}
* output short: PMOS (Vsg about 0.46 V; an NMOS would see 0.24 V), 192 fins: its share of the
* 125 ohm loads as before the loads halved
N11 outp zb outn vdd pmos_lvt l=20n nfin=192 delvtrand={dvt(192)}
*
* ---- gain shunts: branch K is 2 x RhK with a PMOS switch at its middle, on while gK = 0.
* Branch resistance 2.22k/2^K (rspread) plus its switch, scaled with the loads (the ratio X to
* RL sets the range); switch fins scale as 2^K, so each switch keeps one share of its branch
Rh0p outp h0p {1.11k*rspread}
Rh0n outn h0n {1.11k*rspread}
N13 h0p g0 h0n vdd pmos_lvt l=20n nfin=20 delvtrand={dvt(20)}
Rh1p outp h1p {555*rspread}
Rh1n outn h1n {555*rspread}
N14 h1p g1 h1n vdd pmos_lvt l=20n nfin=40 delvtrand={dvt(40)}
Rh2p outp h2p {278*rspread}
Rh2n outn h2n {278*rspread}
N15 h2p g2 h2n vdd pmos_lvt l=20n nfin=80 delvtrand={dvt(80)}
Rh3p outp h3p {139*rspread}
Rh3n outn h3n {139*rspread}
N16 h3p g3 h3n vdd pmos_lvt l=20n nfin=160 delvtrand={dvt(160)}
*
* ---- common-mode loop: sense (20k a side: 0.6% of the differential load), reference
* 23/35 vdd (the divider's 36k:69k, 6.7 uA at tt), OTA
Rcp outp cmo {20k*rspread}
Rcn outn cmo {20k*rspread}
* divider header (PMOS, 16 fins, about 0.2 kohm on, taken out of Rd1): while en=0 it lets cref
* fall to vss, so that the OTA's pair, whose other input then sits at vdd, cannot feed ca
N17 dtop enb vdd vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16)}
Rd1 dtop cref {35.8k*rspread}
Rd2 cref vss {69k*rspread}
* OTA pair: rvt at 1.25 uA a fin (weak inversion), inputs near 0.46 V; 8 fins each for its
* offset. rvt, not lvt, so that its tail node ot sits low enough for ca to reach 0.3 V with the
* pair saturated: at 125 C the main tails alone carry nearly the loads' current and ca must
* fall that far; an lvt pair went into triode there, the loop's gain collapsed and the output
* common mode sat 22-35 mV low (tt and ff, 125 C)
N20 oa cmo ot vss nmos_rvt l=20n nfin=8 delvtrand={dvt(8)}
N21 ca cref ot vss nmos_rvt l=20n nfin=8 delvtrand={dvt(8)}
* mirror: the diode on the sense side, so that a high common mode raises ca and with it the
* common-mode tails' current; each side a stack of two 8-fin devices on one gate (about one
* 4-fin device), so that the output ca's 0.3-0.6 V against the diode's drain moves the
* mirror's ratio less (its drain-induced offset)
N22 oa oa oa1 vdd pmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
N22b oa1 oa vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
N23 ca oa ca1 vdd pmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
N23b ca1 oa vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
* tail: one contract unit on nbe (on with en, also while zero=1)
N24 ot nbe vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
* loop compensation: the dominant pole at ca
Cca ca vss {100f*cspread}
* en=0: ca to vss and the mirror's gate to vdd, so that no current reaches the common-mode
* tails' gate
N25 ca enb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N36 oa en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
*
* ---- control: minimum devices (static pins and lines that carry no DC current)
* enb = !en, zb = !zero
N26 enb en vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N27 enb en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N28 zb zero vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N29 zb zero vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* nbe = nb while en=1, else vss (NMOS pass: nb is near 0.35 V, 0.35 V below its gate)
N30 nb en nbe vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N31 nbe enb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
*
* ---- wire load on every local net (ports carry the lane's own)
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_ca ca vss {cwire}
Cw_h0p h0p vss {cwire}
Cw_h0n h0n vss {cwire}
Cw_h1p h1p vss {cwire}
Cw_h1n h1n vss {cwire}
Cw_h2p h2p vss {cwire}
Cw_h2n h2n vss {cwire}
Cw_h3p h3p vss {cwire}
Cw_h3n h3n vss {cwire}
Cw_cmo cmo vss {cwire}
Cw_cref cref vss {cwire}
Cw_dtop dtop vss {cwire}
Cw_oa oa vss {cwire}
Cw_oa1 oa1 vss {cwire}
Cw_ca1 ca1 vss {cwire}
Cw_ot ot vss {cwire}
Cw_enb enb vss {cwire}
Cw_zb zb vss {cwire}
Cw_nbe nbe vss {cwire}
.ends rx_vga
