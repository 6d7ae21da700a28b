* rx_clkbuf: four-phase clock buffers, 4 GHz, ASAP7 lvt FinFETs, l=20n.
* Each phase k (ck_k -> p_k) is one identical chain: NAND2(ck, en) then three inverters
* tapered by a fanout of 2 to 3 a stage (4 inversions: p_k is a non-inverted copy of ck_k).
* en=0 forces every NAND output high, so every p_k is held low.
* Load (lane): p0 drives 4 slicer clk pins, p1..p3 drive 3; each p_k also drives the demux's
* pin inverter and a 2 fF route. Measured by the charge an ideal 4 GHz clock delivers through
* the pin (rx_slicer of commit 4881b04, rx_demux of commit d100b3d, at tt / ss 125 C / ss -40 C
* / ff -40 C): a slicer clk pin 2.59 / 2.31 / 2.20 / 3.06 fF, the demux 0.35 / 0.31 / 0.30 /
* 0.41 fF on each of p0..p3 alike (equal pin inverters).
* Phase balance: p1..p3 each carry a dummy equal to the one slicer clk pin that p0 has more: the
* gates of an nmos and a pmos of 28 fins each, source and drain on their rails, which draw
* 2.62 / 2.31 / 2.22 / 3.15 fF at the same corners, so the dummy follows the slicer's gates over
* process and temperature (an ideal capacitor would not). tb_clkbuf loads the chains with a
* real slicer against the dummies and checks the balance at every corner.
* Sizes (nfin n/p): NAND 4/4, INV1 10/16, INV2 24/30, INV3 44/56. P/N ratios set so that
* rise and fall delays match within 1 ps at all four corners (duty about 50%).
* Ports carry no wire load (the lane adds those); each internal net carries {cwire}.
.include komrix_common.inc
.subckt rx_clkbuf ck0 ck90 ck180 ck270 en p0 p1 p2 p3 vdd vss
* --- phase 0: ck0 -> p0
N0na g0 ck0 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on ck: 4 fins; 2 would be enough for speed, 4 halve the mismatch skew of this stage (the largest)
N0nb g0 en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on en: static, matches the ck side
N0nc g0 ck0 s0 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down, ck on top (next to the output, the fast input): 4 fins each in the stack
N0nd s0 en vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down on en: static gate, bottom of the stack
N01p a0 g0 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16)} $ INV1: 10/16 fins, fanout ~3 from the NAND; its p/n 16/10 trims the chain's duty to 50% (one fin moves it ~0.2%)
N01n a0 g0 vss vss nmos_lvt l=20n nfin=10 delvtrand={dvt(10)} $ INV1 pull-down
N02p b0 a0 vdd vdd pmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ INV2: 24/30 fins, fanout ~2 from INV1 and ~2 into INV3 (wide for low mismatch skew)
N02n b0 a0 vss vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ INV2 pull-down
N03p p0 b0 vdd vdd pmos_lvt l=20n nfin=56 delvtrand={dvt(56)} $ INV3 driver: 56 fins give 10 ps 10-90% into 13 fF at ss 125 C (pmos weakest hot), 11 ps with doubled wire loads
N03n p0 b0 vss vss nmos_lvt l=20n nfin=44 delvtrand={dvt(44)} $ INV3 driver pull-down: 44 fins, fall matched to the rise for 50% duty
Cw_g0 g0 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_b0 b0 vss {cwire}
* --- phase 1: ck90 -> p1
N1na g1 ck90 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on ck: 4 fins; 2 would be enough for speed, 4 halve the mismatch skew of this stage (the largest)
N1nb g1 en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on en: static, matches the ck side
N1nc g1 ck90 s1 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down, ck on top (next to the output, the fast input): 4 fins each in the stack
N1nd s1 en vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down on en: static gate, bottom of the stack
N11p a1 g1 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16)} $ INV1: 10/16 fins, fanout ~3 from the NAND; its p/n 16/10 trims the chain's duty to 50% (one fin moves it ~0.2%)
N11n a1 g1 vss vss nmos_lvt l=20n nfin=10 delvtrand={dvt(10)} $ INV1 pull-down
N12p b1 a1 vdd vdd pmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ INV2: 24/30 fins, fanout ~2 from INV1 and ~2 into INV3 (wide for low mismatch skew)
N12n b1 a1 vss vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ INV2 pull-down
N13p p1 b1 vdd vdd pmos_lvt l=20n nfin=56 delvtrand={dvt(56)} $ INV3 driver: 56 fins give 10 ps 10-90% into 13 fF at ss 125 C (pmos weakest hot), 11 ps with doubled wire loads
N13n p1 b1 vss vss nmos_lvt l=20n nfin=44 delvtrand={dvt(44)} $ INV3 driver pull-down: 44 fins, fall matched to the rise for 50% duty
Cw_g1 g1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
* --- phase 2: ck180 -> p2
N2na g2 ck180 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on ck: 4 fins; 2 would be enough for speed, 4 halve the mismatch skew of this stage (the largest)
N2nb g2 en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on en: static, matches the ck side
N2nc g2 ck180 s2 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down, ck on top (next to the output, the fast input): 4 fins each in the stack
N2nd s2 en vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down on en: static gate, bottom of the stack
N21p a2 g2 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16)} $ INV1: 10/16 fins, fanout ~3 from the NAND; its p/n 16/10 trims the chain's duty to 50% (one fin moves it ~0.2%)
N21n a2 g2 vss vss nmos_lvt l=20n nfin=10 delvtrand={dvt(10)} $ INV1 pull-down
N22p b2 a2 vdd vdd pmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ INV2: 24/30 fins, fanout ~2 from INV1 and ~2 into INV3 (wide for low mismatch skew)
N22n b2 a2 vss vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ INV2 pull-down
N23p p2 b2 vdd vdd pmos_lvt l=20n nfin=56 delvtrand={dvt(56)} $ INV3 driver: 56 fins give 10 ps 10-90% into 13 fF at ss 125 C (pmos weakest hot), 11 ps with doubled wire loads
N23n p2 b2 vss vss nmos_lvt l=20n nfin=44 delvtrand={dvt(44)} $ INV3 driver pull-down: 44 fins, fall matched to the rise for 50% duty
Cw_g2 g2 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
* --- phase 3: ck270 -> p3
N3na g3 ck270 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on ck: 4 fins; 2 would be enough for speed, 4 halve the mismatch skew of this stage (the largest)
N3nb g3 en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on en: static, matches the ck side
N3nc g3 ck270 s3 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down, ck on top (next to the output, the fast input): 4 fins each in the stack
N3nd s3 en vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down on en: static gate, bottom of the stack
N31p a3 g3 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16)} $ INV1: 10/16 fins, fanout ~3 from the NAND; its p/n 16/10 trims the chain's duty to 50% (one fin moves it ~0.2%)
N31n a3 g3 vss vss nmos_lvt l=20n nfin=10 delvtrand={dvt(10)} $ INV1 pull-down
N32p b3 a3 vdd vdd pmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ INV2: 24/30 fins, fanout ~2 from INV1 and ~2 into INV3 (wide for low mismatch skew)
N32n b3 a3 vss vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ INV2 pull-down
N33p p3 b3 vdd vdd pmos_lvt l=20n nfin=56 delvtrand={dvt(56)} $ INV3 driver: 56 fins give 10 ps 10-90% into 13 fF at ss 125 C (pmos weakest hot), 11 ps with doubled wire loads
N33n p3 b3 vss vss nmos_lvt l=20n nfin=44 delvtrand={dvt(44)} $ INV3 driver pull-down: 44 fins, fall matched to the rise for 50% duty
Cw_g3 g3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_b3 b3 vss {cwire}
* --- phase balance: one slicer clk pin's worth of gate on p1..p3 (p0 has 4 slicers, p1..p3
* have 3), the demux loading all four alike
Ndn1 vss p1 vss vss nmos_lvt l=20n nfin=28 delvtrand={dvt(28)} $ dummy gate: 28 fins with its pmos draw the 2.6 fF of a slicer clk pin at tt
Ndp1 vdd p1 vdd vdd pmos_lvt l=20n nfin=28 delvtrand={dvt(28)} $ dummy gate, pmos half: the slicer pin is an nmos tail and pmos precharge devices
Ndn2 vss p2 vss vss nmos_lvt l=20n nfin=28 delvtrand={dvt(28)} $ dummy gate, as on p1
Ndp2 vdd p2 vdd vdd pmos_lvt l=20n nfin=28 delvtrand={dvt(28)} $ dummy gate, as on p1
Ndn3 vss p3 vss vss nmos_lvt l=20n nfin=28 delvtrand={dvt(28)} $ dummy gate, as on p1
Ndp3 vdd p3 vdd vdd pmos_lvt l=20n nfin=28 delvtrand={dvt(28)} $ dummy gate, as on p1
.ends rx_clkbuf
