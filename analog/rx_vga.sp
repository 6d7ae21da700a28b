* rx_vga: resistively loaded VGA with a 4-bit register gain code (KOMRIX lane).
*
* Topology: one source-degenerated pair on resistive loads, a switched differential shunt
* across the outputs for the gain code, and a common-mode loop that holds the outputs at
* 23/35 vdd (vcm - 40 mV: 0.460 V at 0.70 V).
* - Pair N1/N2 (rvt), each source on its own tail of 38 contract units (nmos_lvt nfin=4 on nb,
*   I_u = (vdd - vcm)/(10k*rspread)), Rs between the sources.
* - Headroom (review L7): the output common mode sits 40 mV below vcm, the lowest that leaves
*   the slicers' floor (vcm - 60 mV) 20 mV of margin, so the loads drop 1.2 (vdd - vcm) and
*   0.4 Vppd out steers 42% of a side's current, not 50%. More drop does not pay: the pair's
*   drain, which the same 0.2 V per side of swing pulls toward triode, is what compresses at the
*   slow corners (design failures, rx_vga). The pair is rvt so that its gate may rise 0.15 to
*   0.2 V above its drain and stay saturated.
* - Output common mode (review R11): the tails alone scale as V/R but their drains sit 0.09 to
*   0.17 V over the corners, off the units' 0.15 V reference, which moves their current by up to
*   15%. So an OTA (N20-N24) compares the outputs' mean (Rcp/Rcn) with 23/35 vdd from a
*   resistor divider and drives two small common-mode tails N18/N19 beside the main tails,
*   which carry the last 10 units or so a side. The loads then carry 1.2 (vdd - vcm)/RL at
*   every code, corner and rspread; the swing still scales as V/R. The loop's residue is the
*   OTA's systematic offset (2-7 mV) and, with zero=1, the tails' excess current at their
*   higher drain, which the loop can only take back to zero extra units.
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
* - A15 = gm*RL/(1 + gm*Rs/2), about +6 dB at tt. A shunt lowers the load, so at a low code the
*   same output needs more steering: the largest output at code 0 is about 2 x 1.2 (vdd - vcm)
*   / (1 + X) differential, fully steered (bench figure swing_c0_mvppd).
* - zero=1: two dump devices N7/N8 tie each output to its side's source: the pair turns off,
*   the tails' current flows from outp and outn alike, the input drives no current, and N11
*   shorts outp to outn. Tails, loop and loads run as with zero=0.
* - en=0: every tail gate to vss (pair, common-mode tails, OTA; the OTA's mirror held off),
*   the divider opened: no current but leakage; the outputs rise to vdd.
* Measured (bench/tb_vga.sp, `signoff sim signoff/komrix.toml tb_vga --corner tt_0v70_25c`):
* gain -0.76 to +6.28 dB, steps <= 0.70 dB, bandwidth >= 21.2 GHz, compression 2.2% at code 15,
* output common mode 455 mV (vcm - 44 mV), 1.39 mW, input 18.1 fF a side; 27 transistors.
.include komrix_common.inc
.subckt rx_vga inp inn outp outn g0 g1 g2 g3 zero nb en vdd vss
* ---- loads: 48 units a side drop 1.2 (vdd - vcm): 250 ohm = 1.2 x 10k / 48; with the
* 19.5 fF of slicers, route and wires, a pole near 25 GHz
RLp vdd outp {250*rspread}
RLn vdd outn {250*rspread}
* ---- input pair: rvt (its gate may sit 0.15-0.2 V above its drain at the peaks and stay
* saturated); 384 fins, about 2 uA a fin, put the sources at 0.09-0.17 V over the corners
N1 outn inp sp vss nmos_rvt l=20n nfin=384 delvtrand={dvt(384)}
N2 outp inn sn vss nmos_rvt l=20n nfin=384 delvtrand={dvt(384)}
* ---- tails: 38 contract units (nfin=4 each) a side, on nbe (nb while en=1)
N3 sp nbe vss vss nmos_lvt l=20n nfin=152 delvtrand={dvt(152)}
N4 sn nbe vss vss nmos_lvt l=20n nfin=152 delvtrand={dvt(152)}
* ---- degeneration: gm*Rs/2 about 1 at tt; sets the top gain near +6 dB
Rs sp sn {134*rspread}
* ---- common-mode tails: on the sources beside the tails (at the outputs, their drain
* conductance in weak inversion cost 1% of compression); 32 fins (8 units at nb's density)
* carry about 5 units each at the loop's gate voltage, with room for 0 to 12
N18 sp ca vss vss nmos_lvt l=20n nfin=64 delvtrand={dvt(64)}
N19 sn ca vss vss nmos_lvt l=20n nfin=64 delvtrand={dvt(64)}
*
* ---- zero: two dump devices, gates on zero, from each output to its own side's source. While
* zero=1 they pull the sources up to about 0.4 V, which turns the rvt pair off (its Vgs falls
* to about 0.1 V), and carry the tails' current from outp and outn alike, so the input drives
* no current; the tails, the loop and the loads stay as they are. Gates at vss while zero=0,
* so they stay off under any swing. slvt 128 fins: about 0.1 V across them at the tails' current
N7 outp zero sp vss nmos_slvt l=20n nfin=256 delvtrand={dvt(256)}
N8 outn zero sn vss nmos_slvt l=20n nfin=256 delvtrand={dvt(256)}
* output short: PMOS (Vsg about 0.46 V; an NMOS would see 0.24 V), about 0.14 kohm
N11 outp zb outn vdd pmos_lvt l=20n nfin=96 delvtrand={dvt(96)}
*
* ---- gain shunts: branch K is 2 x RhK with a PMOS switch at its middle, on while gK = 0.
* Branch conductance 2^K / (6.2k*rspread) at tt; switch fins scale as 2^K (about 13 kohm a
* fin at Vsg 0.46 V), about 1/5 of the branch
Rh0p outp h0p {2.22k*rspread}
Rh0n outn h0n {2.22k*rspread}
N13 h0p g0 h0n vdd pmos_lvt l=20n nfin=10 delvtrand={dvt(10)}
Rh1p outp h1p {1.11k*rspread}
Rh1n outn h1n {1.11k*rspread}
N14 h1p g1 h1n vdd pmos_lvt l=20n nfin=20 delvtrand={dvt(20)}
Rh2p outp h2p {555*rspread}
Rh2n outn h2n {555*rspread}
N15 h2p g2 h2n vdd pmos_lvt l=20n nfin=40 delvtrand={dvt(40)}
Rh3p outp h3p {278*rspread}
Rh3n outn h3n {278*rspread}
N16 h3p g3 h3n vdd pmos_lvt l=20n nfin=80 delvtrand={dvt(80)}
*
* ---- common-mode loop: sense (20k a side: 1.4% of the differential load), reference
* 23/35 vdd (the divider's 36k:69k, 6.7 uA at tt), OTA
Rcp outp cmo {20k*rspread}
Rcn outn cmo {20k*rspread}
* divider header (PMOS, 16 fins, about 0.2 kohm on, taken out of Rd1): while en=0 it lets cref
* fall to vss, so that the OTA's pair, whose other input then sits at vdd, cannot feed ca
N17 dtop enb vdd vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16)}
Rd1 dtop cref {35.8k*rspread}
Rd2 cref vss {69k*rspread}
* OTA pair: lvt at 1.25 uA a fin (weak inversion), inputs near 0.46 V; 8 fins each for its offset
N20 oa cmo ot vss nmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
N21 ca cref ot vss nmos_lvt l=20n nfin=8 delvtrand={dvt(8)}
* mirror: the diode on the sense side, so that a high common mode raises ca and with it the
* common-mode tails' current
N22 oa oa vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
N23 ca oa vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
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
Cw_ot ot vss {cwire}
Cw_enb enb vss {cwire}
Cw_zb zb vss {cwire}
Cw_nbe nbe vss {cwire}
.ends rx_vga
