* rx_vga: resistively loaded VGA with a 4-bit register gain code (KOMRIX lane).
*
* Topology: current-steered gm segments. The stage is five segments in parallel on one pair of
* loads RL. Segment X has N_X units of tail current per side and two alternative input cells,
* each with its own source node and its own switched tail of 2*N_X contract units:
*   - a signal pair (gate inp drains outn, gate inn drains outp): adds gm to the gain;
*   - a balanced quad (inp and inn each drive one half into outp and one half into outn):
*     carries the same current into each load but adds no differential signal.
* A code bit moves its segment's current from the quad to the pair. The load current is
* 50 units a side at every code, so RL = R_u/50 keeps the output common mode at vcm
* (contract, review R11), and each active device sits at one current density at every code.
* The gain is gm_u*RL*(20 + 2*code): linear in the code from 20 to 50 units, so the gain
* spans 20*log10(50/20) = 8 dB in 15 steps of 0.83 dB (code 0->1) down to 0.35 dB (14->15),
* monotonic by construction. The slope in dB is set by unit counts alone, so the code law
* holds at every corner and rspread; rspread moves only gm_u*RL = 0.2 V * gm/I.
* Why not switched degeneration: its steps are not even in dB, its switches sit in the
* signal path, and it leaves no zero-input state. Here zero=1 turns every segment to its quad:
* the input then drives no differential current at all, the loads keep their common mode,
* and a PMOS switch shorts outp to outn besides (it also takes out the quads' own offset).
* en=0 pulls every tail gate to vss: no current; the outputs rise to vdd.
* Sizes: 50 units a side (1.0 mA at tt) and RL = 200 ohm: 29 GHz into 22 fF + own load at
* the slow corners (>= 16 GHz needed); 3 input fins per unit (6.7 uA a fin at tt, Vgs about
* 0.36 V) to keep the input near 13.5 fF a side (<= 15 fF) with the source nodes near the
* tail units' 0.15 V reference drain (0.14 V tt, 0.11 V ss cold).
* Measured (bench/tb_vga.sp, tt): gain -1.0 .. +7.0 dB, 1.38 mW, input 13.5 fF a side.
.include komrix_common.inc
.subckt rx_vga inp inn outp outn g0 g1 g2 g3 zero nb en vdd vss
* ---- loads: 50 units (20 uA each at tt) per side -> RL = R_u/50 drops vdd - vcm
RLp vdd outp {200*rspread}
RLn vdd outn {200*rspread}
* ---- zero switch: PMOS (Vsg = vcm = 0.5 V, an NMOS would see only 0.2 V); 16 fins give
* ~1 kohm against 2*RL, and add < 0.2 fF per output
Nz outp zb outn vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16)}
*
* ---- segment F: fixed, 20 units a side (sets the bottom gain; pair on unless zero=1)
NsFp outn inp sf vss nmos_lvt l=20n nfin=60 delvtrand={dvt(60)} $ 3 fins x 20 units
NsFn outp inn sf vss nmos_lvt l=20n nfin=60 delvtrand={dvt(60)} $ 3 fins x 20 units
NtsF sf tsf vss vss nmos_lvt l=20n nfin=160 delvtrand={dvt(160)} $ 40 contract units
NqF1 outp inp qf vss nmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ quad: half of 60 fins
NqF2 outn inp qf vss nmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ quad: half of 60 fins
NqF3 outp inn qf vss nmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ quad: half of 60 fins
NqF4 outn inn qf vss nmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ quad: half of 60 fins
NtqF qf tqf vss vss nmos_lvt l=20n nfin=160 delvtrand={dvt(160)} $ 40 contract units
* ---- segment A (g0): 2 units a side
NsAp outn inp sa vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)} $ 3 fins x 2 units
NsAn outp inn sa vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)} $ 3 fins x 2 units
NtsA sa tsa vss vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)} $ 4 contract units
NqA1 outp inp qa vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ quad: half of 6 fins
NqA2 outn inp qa vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ quad: half of 6 fins
NqA3 outp inn qa vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ quad: half of 6 fins
NqA4 outn inn qa vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3)} $ quad: half of 6 fins
NtqA qa tqa vss vss nmos_lvt l=20n nfin=16 delvtrand={dvt(16)} $ 4 contract units
* ---- segment B (g1): 4 units a side
NsBp outn inp sb vss nmos_lvt l=20n nfin=12 delvtrand={dvt(12)} $ 3 fins x 4 units
NsBn outp inn sb vss nmos_lvt l=20n nfin=12 delvtrand={dvt(12)} $ 3 fins x 4 units
NtsB sb tsb vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)} $ 8 contract units
NqB1 outp inp qb vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)} $ quad: half of 12 fins
NqB2 outn inp qb vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)} $ quad: half of 12 fins
NqB3 outp inn qb vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)} $ quad: half of 12 fins
NqB4 outn inn qb vss nmos_lvt l=20n nfin=6 delvtrand={dvt(6)} $ quad: half of 12 fins
NtqB qb tqb vss vss nmos_lvt l=20n nfin=32 delvtrand={dvt(32)} $ 8 contract units
* ---- segment C (g2): 8 units a side
NsCp outn inp sc vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ 3 fins x 8 units
NsCn outp inn sc vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ 3 fins x 8 units
NtsC sc tsc vss vss nmos_lvt l=20n nfin=64 delvtrand={dvt(64)} $ 16 contract units
NqC1 outp inp qc vss nmos_lvt l=20n nfin=12 delvtrand={dvt(12)} $ quad: half of 24 fins
NqC2 outn inp qc vss nmos_lvt l=20n nfin=12 delvtrand={dvt(12)} $ quad: half of 24 fins
NqC3 outp inn qc vss nmos_lvt l=20n nfin=12 delvtrand={dvt(12)} $ quad: half of 24 fins
NqC4 outn inn qc vss nmos_lvt l=20n nfin=12 delvtrand={dvt(12)} $ quad: half of 24 fins
NtqC qc tqc vss vss nmos_lvt l=20n nfin=64 delvtrand={dvt(64)} $ 16 contract units
* ---- segment D (g3): 16 units a side
NsDp outn inp sd vss nmos_lvt l=20n nfin=48 delvtrand={dvt(48)} $ 3 fins x 16 units
NsDn outp inn sd vss nmos_lvt l=20n nfin=48 delvtrand={dvt(48)} $ 3 fins x 16 units
NtsD sd tsd vss vss nmos_lvt l=20n nfin=128 delvtrand={dvt(128)} $ 32 contract units
NqD1 outp inp qd vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ quad: half of 48 fins
NqD2 outn inp qd vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ quad: half of 48 fins
NqD3 outp inn qd vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ quad: half of 48 fins
NqD4 outn inn qd vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ quad: half of 48 fins
NtqD qd tqd vss vss nmos_lvt l=20n nfin=128 delvtrand={dvt(128)} $ 32 contract units
*
* ---- tail gate switches: a transmission gate passes nb (about 0.35 V) when on, an NMOS
* pulls the tail gate to vss when off. Minimum devices: the lines carry no DC current.
* on = en & !zero (F pair); en & zero (F quad); en & g & !zero (pair X); en & !(g & !zero) (quad X)
NgsF1 nb sfo tsf vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsF2 nb sfob tsf vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsF3 tsf sfob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
NgqF1 nb qfo tqf vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqF2 nb qfob tqf vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqF3 tqf qfob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
NgsA1 nb sao tsa vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsA2 nb saob tsa vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsA3 tsa saob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
NgqA1 nb qao tqa vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqA2 nb qaob tqa vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqA3 tqa qaob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
NgsB1 nb sbo tsb vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsB2 nb sbob tsb vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsB3 tsb sbob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
NgqB1 nb qbo tqb vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqB2 nb qbob tqb vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqB3 tqb qbob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
NgsC1 nb sco tsc vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsC2 nb scob tsc vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsC3 tsc scob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
NgqC1 nb qco tqc vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqC2 nb qcob tqc vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqC3 tqc qcob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
NgsD1 nb sdo tsd vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsD2 nb sdob tsd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgsD3 tsd sdob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
NgqD1 nb qdo tqd vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqD2 nb qdob tqd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pass, static line
NgqD3 tqd qdob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ pull-down, static line
*
* ---- static control logic, minimum 2-fin gates (static pins, no speed needed)
* zb = !zero
NLz1 zb zero vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLz2 zb zero vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
* F pair: sfob = nand(en, zb), sfo = !sfob
NLf1 sfob en xf1 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLf2 xf1 zb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLf3 sfob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLf4 sfob zb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLf5 sfo sfob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLf6 sfo sfob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
* F quad: qfob = nand(en, zero), qfo = !qfob
NLf7 qfob en xf2 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLf8 xf2 zero vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLf9 qfob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLf10 qfob zero vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLf11 qfo qfob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLf12 qfo qfob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
* bit g0 (segment A): ka = nand(g0, zb) = !g0 | zero, kab = !ka;
* saob = nand(en, kab) (pair off), qaob = nand(en, ka) (quad off)
NLak1 ka g0 xa1 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLak2 xa1 zb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLak3 ka g0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLak4 ka zb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLai1 kab ka vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLai2 kab ka vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLas1 saob en xa2 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLas2 xa2 kab vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLas3 saob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLas4 saob kab vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLat1 sao saob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLat2 sao saob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLaq1 qaob en xa3 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLaq2 xa3 ka vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLaq3 qaob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLaq4 qaob ka vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLar1 qao qaob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLar2 qao qaob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
* bit g1 (segment B): kb = nand(g1, zb) = !g1 | zero, kbb = !kb;
* sbob = nand(en, kbb) (pair off), qbob = nand(en, kb) (quad off)
NLbk1 kb g1 xb1 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbk2 xb1 zb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbk3 kb g1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbk4 kb zb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbi1 kbb kb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLbi2 kbb kb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLbs1 sbob en xb2 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbs2 xb2 kbb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbs3 sbob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbs4 sbob kbb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbt1 sbo sbob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLbt2 sbo sbob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLbq1 qbob en xb3 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbq2 xb3 kb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbq3 qbob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbq4 qbob kb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLbr1 qbo qbob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLbr2 qbo qbob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
* bit g2 (segment C): kc = nand(g2, zb) = !g2 | zero, kcb = !kc;
* scob = nand(en, kcb) (pair off), qcob = nand(en, kc) (quad off)
NLck1 kc g2 xc1 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLck2 xc1 zb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLck3 kc g2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLck4 kc zb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLci1 kcb kc vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLci2 kcb kc vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLcs1 scob en xc2 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLcs2 xc2 kcb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLcs3 scob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLcs4 scob kcb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLct1 sco scob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLct2 sco scob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLcq1 qcob en xc3 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLcq2 xc3 kc vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLcq3 qcob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLcq4 qcob kc vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLcr1 qco qcob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLcr2 qco qcob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
* bit g3 (segment D): kd = nand(g3, zb) = !g3 | zero, kdb = !kd;
* sdob = nand(en, kdb) (pair off), qdob = nand(en, kd) (quad off)
NLdk1 kd g3 xd1 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLdk2 xd1 zb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLdk3 kd g3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLdk4 kd zb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLdi1 kdb kd vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLdi2 kdb kd vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLds1 sdob en xd2 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLds2 xd2 kdb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLds3 sdob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLds4 sdob kdb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLdt1 sdo sdob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLdt2 sdo sdob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLdq1 qdob en xd3 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLdq2 xd3 kd vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLdq3 qdob en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLdq4 qdob kd vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min nand2
NLdr1 qdo qdob vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
NLdr2 qdo qdob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)} $ min inverter
*
* ---- wire load on every local net (ports carry the lane's own)
Cw_zb zb vss {cwire}
Cw_sf sf vss {cwire}
Cw_qf qf vss {cwire}
Cw_tsf tsf vss {cwire}
Cw_tqf tqf vss {cwire}
Cw_sfo sfo vss {cwire}
Cw_sfob sfob vss {cwire}
Cw_qfo qfo vss {cwire}
Cw_qfob qfob vss {cwire}
Cw_sa sa vss {cwire}
Cw_qa qa vss {cwire}
Cw_tsa tsa vss {cwire}
Cw_tqa tqa vss {cwire}
Cw_sao sao vss {cwire}
Cw_saob saob vss {cwire}
Cw_qao qao vss {cwire}
Cw_qaob qaob vss {cwire}
Cw_sb sb vss {cwire}
Cw_qb qb vss {cwire}
Cw_tsb tsb vss {cwire}
Cw_tqb tqb vss {cwire}
Cw_sbo sbo vss {cwire}
Cw_sbob sbob vss {cwire}
Cw_qbo qbo vss {cwire}
Cw_qbob qbob vss {cwire}
Cw_sc sc vss {cwire}
Cw_qc qc vss {cwire}
Cw_tsc tsc vss {cwire}
Cw_tqc tqc vss {cwire}
Cw_sco sco vss {cwire}
Cw_scob scob vss {cwire}
Cw_qco qco vss {cwire}
Cw_qcob qcob vss {cwire}
Cw_sd sd vss {cwire}
Cw_qd qd vss {cwire}
Cw_tsd tsd vss {cwire}
Cw_tqd tqd vss {cwire}
Cw_sdo sdo vss {cwire}
Cw_sdob sdob vss {cwire}
Cw_qdo qdo vss {cwire}
Cw_qdob qdob vss {cwire}
Cw_xf1 xf1 vss {cwire}
Cw_xf2 xf2 vss {cwire}
Cw_ka ka vss {cwire}
Cw_kab kab vss {cwire}
Cw_xa1 xa1 vss {cwire}
Cw_xa2 xa2 vss {cwire}
Cw_xa3 xa3 vss {cwire}
Cw_kb kb vss {cwire}
Cw_kbb kbb vss {cwire}
Cw_xb1 xb1 vss {cwire}
Cw_xb2 xb2 vss {cwire}
Cw_xb3 xb3 vss {cwire}
Cw_kc kc vss {cwire}
Cw_kcb kcb vss {cwire}
Cw_xc1 xc1 vss {cwire}
Cw_xc2 xc2 vss {cwire}
Cw_xc3 xc3 vss {cwire}
Cw_kd kd vss {cwire}
Cw_kdb kdb vss {cwire}
Cw_xd1 xd1 vss {cwire}
Cw_xd2 xd2 vss {cwire}
Cw_xd3 xd3 vss {cwire}
.ends rx_vga
