# KOMRIX datasheet (first cut)

A PAM4 receiver slice at 16 GBd (32 Gb/s) on ASAP7 at 0.7 V, pre-layout, from the pad to the
2 GHz outputs of the demultiplexer. Every figure below names the run that made it. The
specification's rows and the blocks' budget rows are judged by `signoff run
signoff/komrix.toml`; what is not met is on signoff/pending.

## Lane-wide contract

- Supply vdd 0.665 to 0.735 V; corners tt_0v70_25c, ss_0v665_125c, ss_0v665_m40c,
  ff_0v735_m40c (the lock's). Resistors `{R*rspread}`, capacitors `{C*cspread}`, every local net
  `{cwire}`, slice-crossing nets (vcm, nb_ctle, nb_vga, vr, vop/von, p0..p3) also
  `{cwire*2e-15/0.15e-15}`, every transistor `delvtrand={dvt(nfin)}` (analog/komrix_common.inc).
- Common mode: vcm = 5/7 vdd (0.500 V at 0.70 V), from rx_bias by a resistor ratio, decoupled in
  rx_term. The CTLE input and output, the VGA output and the slicer inputs all sit at vcm.
- Bias: the bench sinks 100 uA from ibias. nb_ctle and nb_vga make a tail unit (nmos_lvt, nfin=4,
  drain at 0.15 V) carry I_u = (vdd - vcm)/(10 kohm * rspread), 20 uA at tt; a load R_L carrying
  n units is R_u/n, so each stage's output common mode sits at vcm whatever rspread is (review
  R11). vr makes a side unit (nfin=2, drain at 0.2 V) carry (vdd - vcm)/(40 kohm * rspread).
- Clocks: the bench's ck0..ck270 (4 GHz, 15 ps edges, 62.5 ps apart, shifted by the phase code
  in steps of UI/64) become p0..p3 through rx_clkbuf; slicers evaluate on the rising edge.
- Slicers: phase k holds slicers 3k (low), 3k+1 (mid), 3k+2 (high); slicer 12 is the error
  slicer on p0. q = 1 when v(inp) - v(inn) > (-1)^s * m * LSB + offset.
- Demux: bit 2i is slicer i's earlier decision of a 2 GHz word, 2i+1 the later; a word holds
  the symbols of phases 0, 1, 2, 3, then 0, 1, 2, 3 in time order.

## Code inputs

The slicers' s and m, the boost b and the gain g are static in this issue: the lane bench
drives them from DC sources. When the logic drives them (next issue), s and m are registered
at each slicer on its own clock phase, so that all eight bits change together while the slicer
precharges, and the path from wclk to those registers is constrained so that one edge takes
the whole code (second review, case 1; signoff/pending row case-code-register).

## Training

Not built yet (next issue). Rules carried from the second review: the gain is a register
setting, searched only on request and kept through ordinary retraining (case 2); entering idle
clears the trained status from refclk, and leaving it waits for the bias, reacquires the CDR,
then the levels from the kept codes, and only then sets the status (case 3).

## Blocks

Figures from each block's bench, `signoff sim signoff/komrix.toml tb_NAME --corner C`, as its
designer ran it while building the block (the whole sign-off run's figures are in the README's
table). tt | ss_0v665_125c | ss_0v665_m40c | ff_0v735_m40c.

| Block | Circuit | Figures (tt / ss hot / ss cold / ff) |
|---|---|---|
| rx_term | 2 x 50 ohm {rspread} to vcm, 4 pF on vcm; no transistor | 50 / 57.5 / 57.5 / 42.5 ohm a leg |
| rx_bias | vcm ladder (5/7 vdd, 6.25 uA); two replica loops (symmetrical OTAs) for nb_ctle and nb_vga, a 5-transistor OTA loop for vr, 2 pF on each line | unit-current error -0.2 / +1.3 / -0.6 / -0.8 %; vr unit -0.4 / +0.5 / +0.3 / -1.1 %; vcm error under 1 mV; 0.177 mW at tt; lines settle in 280-550 ns after en |
| rx_ctle | slvt pair 160 fins a side, two tails of 40 units, Rs 800 ohm, boost caps 40/80/160/320 fF a side with scaled switches, loads 240 ohm | peaking code 0: -0.10 / -0.10 / -0.16 / -0.04 dB; code 15: 11.6 / 10.2 / 12.0 / 12.1 dB; bandwidth 42 / 36 / 36 / 50 GHz; compression 0.6 / 1.5 / 3.5 / 1.2 %; 1.20 mW at tt; output common mode within 7.4 mV over rspread 0.85-1.15 |
| rx_vga | five current-steered gm segments (20 + 2/4/8/16 units a side), load 200 ohm {rspread}; zero steers every segment to its quad and shorts the outputs | gain -1.0 to +7.0 dB at tt in 16 steps of at most 0.83 dB; bandwidth 33 / 29 / 29 / 39 GHz; compression 4.7 / 7.1 / 4.8 / 3.7 %; 1.38 mW at tt; input 13.5 fF a side at tt (up to 16.4 at ff) |
| rx_slicer | StrongARM (input pair 18 fins, tail 16), NOR SR latch behind inverter buffers, 14 fF integration caps; threshold: seven binary-weighted side devices on vr with their own clocked tails, switched in the drain, steered by s, with a dummy path | LSB 3.10 / 4.49 / 3.36 / 1.99 mV; range 229 / 328 / 280 / 152 mV; monotonic; resolve 111 / 150 / 154 / 79 ps; kickback 0.15 / 0.13 / 0.13 / 0.25 mV; 31 fJ a decision at tt; aperture 32 / 41 / 43 / 24 ps; clk-to-q 93 / 126 / 122 / 67 ps |
| rx_clkbuf | four chains: NAND(ck, en) 4/4, inverters 10/16, 24/30, 44/56 fins; 2 fF dummy on p1..p3 for the error slicer's pin on p0 | phase error 0 / 0.09 / 0.08 / 0.05 ps; duty 49.7-49.9 %; edges 6.7 / 10.2 / 7.9 / 4.9 ps; insertion delay 22.9 / 29.2 / 26.0 / 18.7 ps; 0.23 mW at tt |
| rx_demux | static master-slave flip-flops: phase 0 and 1 first sampled at p3 and p0, phases 2 and 3 taken straight by the common retiming edge (p2), one cycle delay, 26 output flops on clk2g's falling edge; divider with an en synchroniser | valid window 486 / 480 / 484 / 489 ps; no mapping error over clock-to-q of 20, 80 and 130 ps; clk2g stops with en (tb_demux in `signoff run signoff/komrix.toml` on a clean clone of 40b437f, all four corners); 0.11 mW at tt (its designer's run) |


## How the margins move when wire loads double

Not run yet: the stand-in for layout (architecture, "Order of work", step 3) comes later and is
on signoff/pending (row wire-load-doubling). Block benches that ran with `--at
cwire=0.3e-15` are noted under each block above.
