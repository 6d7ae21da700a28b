* rx_clkbuf: four-phase clock buffers and the error slicer's clock, 4 GHz, ASAP7 lvt FinFETs,
* l=20n.
* Five identical chains: phase k (ck_k -> p_k, k = 0..3) and the error clock (cke -> pe). Each
* is NAND2(ck, en) then three inverters tapered by a fanout of 2 to 3 a stage (4 inversions:
* the output is a non-inverted copy of its input). en=0 forces every NAND output high, so
* p0..p3 and pe are all held low.
* cke is the bench's phase-0 clock delayed by the error-slicer code eoff (1/64 UI a step, the
* same interpolator as the phase code); pe clocks slicer 12 alone, so that the error slicer
* samples phase-0 symbols at its own instant. With cke = ck0, pe's delay equals p0's.
* Load (lane): each of p0..p3 drives 3 slicer clk pins and the demux's pin inverter, pe drives
* slicer 12's pin; each output also carries its wire and 2 fF route (the lane adds those).
* Measured by the charge an ideal 4 GHz clock (8 ps edges) delivers through the pin, at tt /
* ss 125 C / ss -40 C / ff -40 C (rx_slicer and rx_demux of commit 7ff9e5c): a slicer clk pin
* 2.61 / 2.33 / 2.21 / 3.07 fF, the demux's pin inverter (3/3 fins into 2 fF) 0.35 / 0.31 /
* 0.30 / 0.41 fF.
* Balance: p0..p3 carry like loads, so they need no dummy. pe carries one slicer pin where p0
* carries three and the demux's pin: its dummy is the gates of an nmos of 67 fins and a pmos of
* 30, source and drain on their rails, sized by delay on both edges: in tb_clkbuf it sets pe's
* 50% points against p0's, with two real slicers and the demux's real pin inverter on p0, at
* every corner. A gate pair's pmos half (in inversion while its gate is low) slows mostly the
* rising 50% point, its nmos half the falling one, so the split follows the slicer pin's own
* gates (a 32-fin nmos tail, 16 fins of pmos precharge): by delay a pin is 32/14 fins, the
* demux's pin about 3/2. Sized by charge alone (60/60 fins, 0.094 fF a fin pair at tt) the
* dummy set pe 0.34 ps late on the rising edge (failure notes, "rx_clkbuf"). Gates follow the slicers'
* gates over process and temperature (an ideal capacitor would not).
* Sizes (nfin n/p): NAND 4/4, INV1 10/16, INV2 24/30, INV3 44/56. P/N ratios set so that
* rise and fall delays match within 1 ps at all four corners (duty about 50%).
* Ports carry no wire load (the lane adds those); each internal net carries {cwire}.
.include komrix_common.inc
.subckt rx_clkbuf ck0 ck90 ck180 ck270 cke en p0 p1 p2 p3 pe vdd vss
* --- phase 0: ck0 -> p0
N0na g0 ck0 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on ck: 4 fins; 2 would be enough for speed, 4 halve the mismatch skew of this stage (the largest)
N0nb g0 en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on en: static, matches the ck side
N0nc g0 ck0 s0 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down, ck on top (next to the output, the fast input): 4 fins each in the stack
N0nd s0 en vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down on en: static gate, bottom of the stack
N01p a0 g0 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16)} $ INV1: 10/16 fins, fanout ~3 from the NAND; its p/n 16/10 trims the chain's duty to 50% (one fin moves it ~0.2%)
N01n a0 g0 vss vss nmos_lvt l=20n nfin=10 delvtrand={dvt(10)} $ INV1 pull-down
N02p b0 a0 vdd vdd pmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ INV2: 24/30 fins, fanout ~2 from INV1 and ~2 into INV3 (wide for low mismatch skew)
N02n b0 a0 vss vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ INV2 pull-down
N03p p0 b0 vdd vdd pmos_lvt l=20n nfin=56 delvtrand={dvt(56)} $ INV3 driver: 56 fins, sized for 10 ps 10-90% into 13 fF at ss 125 C (pmos weakest hot); the load is now 10.5 fF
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
N13p p1 b1 vdd vdd pmos_lvt l=20n nfin=56 delvtrand={dvt(56)} $ INV3 driver: 56 fins, sized for 10 ps 10-90% into 13 fF at ss 125 C (pmos weakest hot); the load is now 10.5 fF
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
N23p p2 b2 vdd vdd pmos_lvt l=20n nfin=56 delvtrand={dvt(56)} $ INV3 driver: 56 fins, sized for 10 ps 10-90% into 13 fF at ss 125 C (pmos weakest hot); the load is now 10.5 fF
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
N33p p3 b3 vdd vdd pmos_lvt l=20n nfin=56 delvtrand={dvt(56)} $ INV3 driver: 56 fins, sized for 10 ps 10-90% into 13 fF at ss 125 C (pmos weakest hot); the load is now 10.5 fF
N33n p3 b3 vss vss nmos_lvt l=20n nfin=44 delvtrand={dvt(44)} $ INV3 driver pull-down: 44 fins, fall matched to the rise for 50% duty
Cw_g3 g3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_b3 b3 vss {cwire}
* --- error clock: cke -> pe (slicer 12), the same chain as phase 0's
Nena ge cke vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on ck: 4 fins; 2 would be enough for speed, 4 halve the mismatch skew of this stage (the largest)
Nenb ge en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-up on en: static, matches the ck side
Nenc ge cke se vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down, ck on top (next to the output, the fast input): 4 fins each in the stack
Nend se en vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)} $ NAND pull-down on en: static gate, bottom of the stack
Ne1p ae ge vdd vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16)} $ INV1: 10/16 fins, fanout ~3 from the NAND; its p/n 16/10 trims the chain's duty to 50% (one fin moves it ~0.2%)
Ne1n ae ge vss vss nmos_lvt l=20n nfin=10 delvtrand={dvt(10)} $ INV1 pull-down
Ne2p be ae vdd vdd pmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ INV2: 24/30 fins, fanout ~2 from INV1 and ~2 into INV3 (wide for low mismatch skew)
Ne2n be ae vss vss nmos_lvt l=20n nfin=24 delvtrand={dvt(24)} $ INV2 pull-down
Ne3p pe be vdd vdd pmos_lvt l=20n nfin=56 delvtrand={dvt(56)} $ INV3 driver: 56 fins, sized for 10 ps 10-90% into 13 fF at ss 125 C (pmos weakest hot); the load is now 10.5 fF
Ne3n pe be vss vss nmos_lvt l=20n nfin=44 delvtrand={dvt(44)} $ INV3 driver pull-down: 44 fins, fall matched to the rise for 50% duty
Cw_ge ge vss {cwire}
Cw_se se vss {cwire}
Cw_ae ae vss {cwire}
Cw_be be vss {cwire}
* --- pe's dummy: what p0 carries more than pe, two slicer clk pins and the demux's pin
Nden vss pe vss vss nmos_lvt l=20n nfin=67 delvtrand={dvt(67)} $ dummy gate, nmos half: 67 fins set pe's falling 50% point as two slicer pins and the demux's pin set p0's
Ndep vdd pe vdd vdd pmos_lvt l=20n nfin=30 delvtrand={dvt(30)} $ dummy gate, pmos half: 30 fins set the rising 50% point, the slicers' sampling edge (tb_clkbuf pe_skew_ps)
.ends rx_clkbuf
