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

BLOCKS_TABLE

## How the margins move when wire loads double

Not run yet: the stand-in for layout (architecture, "Order of work", step 3) comes later and is
on signoff/pending (row wire-load-doubling). Block benches that ran with `--at
cwire=0.3e-15` are noted under each block above.
