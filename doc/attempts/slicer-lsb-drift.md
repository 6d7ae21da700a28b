# Attempts: slicer_lsb_drift (the LSB moves <= 3% over temperature and supply, review R6)

Row: tb_slicer.lsb_drift_pct <= 3%, the largest move of the LSB in mV (m=16 thresholds of both
signs) from its value at the corner, over -40/125 C at the corner's supply and over vdd
0.665/0.735 V at the corner's temperature. Before (main at af15473, `signoff sim
signoff/komrix.toml tb_slicer --corner C`): 5.07% (tt_0v70_25c), 9.42% (ss_0v665_125c), 8.05%
(ss_0v665_m40c), 8.05% (ff_0v735_m40c), nearly all of it at the supply points: the DAC's step
was vdd/240 by resistor ratios, and the slicer's vr pin was left unconnected.

## The reference: vr from rx_bias, 100 uA through an ideal resistor

The DAC's two ladders now hang between vdd and rx_bias's vr line, V_I = vdd - vr = 2 x 100 uA x
1.874k x rspread (0.3748 V at rspread 1), held by a two-stage loop in rx_bias (rx_bias's
header). Each ladder has an eighth, fixed leg and a crossed termination, so that m = 0 gives
both outputs (vdd + vr)/2 and the step is V_I/128 whatever the common mode: offsets that trim
cancels are mismatch in millivolts and do not scale with vdd, and now neither does the LSB.
V_I follows rspread, as the resistor-ratio gains ahead of the slicers do not: the LSB is 0.85
or 1.15 times its typical value at the ff and ss corners, which leaves about +-1.5% of the
2.5-3.5 mV window (R7) for everything else.

## Attempt 1: the same reference under the side pair (the DAC on the side pair's gates)

Run: tb_slicer with rx_bias in the deck at tt_0v70_25c (`signoff sim signoff/komrix.toml
tb_slicer --corner tt_0v70_25c`, working tree before commit 5825e7d), and one slicer with an
ideal vr and thresholds found at m=16 of both signs (build/work/slicer4/dev/mini.py, ten trials,
+-0.06 mV).

| Corner | LSB | drift | threshold / DAC step, -40 / 25 / 125 C |
|---|---|---|---|
| tt_0v70_25c | 2.83 mV | 3.09% | 0.979 / 0.993 / 1.023 |
| ff_0v735_m40c | 2.14 mV | > 5% (0.665 V: +5%) | 0.933 at -40 C, 0.990 at 125 C |

Missed: the DAC's own step held within 0.2% over temperature, but the threshold's ratio to it
moved 3 to 6% from -40 to 125 C, and 0.93 to 1.04 over the corners; main's slicer does the same
(ff_0v735_m40c: +3.9% from -40 to 125 C), hidden there under the supply's 5%. With the ratio
spread over the corners, no V_I that follows rspread kept the LSB inside 2.5-3.5 mV at both ff
(0.85) and ss (1.15).

The cause, found in the circuit: at each evaluation the pairs' gates dip as their channels
form. The input pair's gates reach a stiff node only through the 250 fF coupling capacitor in
series with the input network (150 ohm and 22 fF a side in the bench), the side pair's through
250 fF to vss. At ff_0v735_m40c, m=16, the input pair's common mode dipped 23 mV by 40 ps after
the edge where the side pair's dipped 8 mV (ideal vr, one transient read at 30, 40 and 50 ps);
with both pairs' law steep at the decision, 15 mV between their common modes set the ratio, and
the law's slope moves with temperature and corner. Doubling or quadrupling either capacitor
moved the ratio by under 1%; stiff inputs (1 ohm) with the side gates on 100 pF gave 0.874 at
ff -40 C. So the side pair cannot stand in for the input pair on a network it does not share.

## Attempt 2: the DAC's output on the input pair's own gates (no side pair)

The inputs stay AC-coupled (250 fF), and the gates' DC bias, through the same 2 Mohm, is the
DAC's output (ap at gn, an at gp). The pair balances at a * v_in = v(gp) - v(gn), a = the
coupling capacitor over the gate node's whole capacitance: the threshold is the DAC's output
over a capacitor ratio, and at the threshold the pair is balanced whatever the code, so its
common mode, its law and the latch's weight do not depend on the code. The side pair, its
degeneration and the common-mode divider vb go (59 transistors a slicer).

One slicer, ideal vr (mini.py, as above): threshold / DAC step 1.025 / 1.029 / 1.038 at tt
(-40 / 25 / 125 C), 1.030 / 1.039 at ff (-40 / 125 C), 1.026 / 1.037 at ss (-40 / 125 C).

Works for the row. Runs of commit cf7ba45 (`signoff sim signoff/komrix.toml BENCH --corner C`,
tb_slicer with rx_bias in its deck):

| Corner | lsb_mv | lsb_drift_pct | range_mv | resolve_ps | kickback_mv | offset_drift_mv |
|---|---|---|---|---|---|---|
| tt_0v70_25c | 2.973 | 0.72 | 375 | 31 | 0.098 | 0.23 |
| ss_0v665_125c | 3.469 | 1.41 | 427 | 39 | 0.140 | 0.23 |
| ss_0v665_m40c | 3.414 | 1.37 | 432 | 37 | 0.090 | 0.20 |
| ff_0v735_m40c | 2.520 | 1.17 | 318 | 25 | 0.071 | 0.30 |

The LSB follows rspread: 2.97 mV at 1.00, 2.52 mV at 0.85 (ff), 3.41-3.47 mV at 1.15 (ss), each
inside 2.5-3.5 mV by about 0.8%. The offset bench (same commit, four draws a corner): LSB match
0.41-1.31% (offset_lsb_match, 3.2-4.6% before: the pair is balanced at every threshold, so the
latch's weight no longer grows with the code), trimmed offsets 1.9-2.5 mV, steps <= 4.2 mV.

## What it cost, and what is open

- The lane at tt_0v70_25c (`signoff sim signoff/komrix.toml lane --corner tt_0v70_25c`, cf7ba45):
  0 errors in 512, eye width 0.625 UI, but eye height 31.5 mV (36.5 before, 40 needed), lane
  kickback 5.08 mV (3.22 before, 2 needed) and model error 40.8% (12.4% before, 20 allowed).
  At ss_0v665_m40c (same command and commit): 0 errors in 512, eye height 67.0 mV (44.6
  before), eye width 0.641 UI, model error 26.1% (34.7% before), lane kickback 8.78 mV (5.11
  before). The input pair now carries the whole tail current, twice its share beside the side pair, and
  every slicer's kick on vop/von is about twice as large (tb_slicer's kickback_mv 0.07-0.15 mV
  against 0.03-0.07; within its 0.5 mV). A tail of 16 fins in place of 32 (one run at
  ss_0v665_m40c, not committed) raised the one-slicer figure to 0.134 mV: a slower evaluation
  leaves more at the next phase. Not mended here.
- tb_slicer carries rx_bias: about 185-255 CPU s a corner against about 60.
- The DAC drivers work between vdd and vr, at |Vgs| = V_I when on; at one fin their mismatch
  made the two ladders' m=0 outputs differ by up to about 2 mV under the draws (trimmed offsets
  up to 4.5 mV); at four fins each the trimmed offsets read 1.9-2.5 mV.

## Status

Not merged: attempt 2 stands on the branch slicer-vr (head 9e7a197) only. It removes the side
pair, which the specification names ("A binary-weighted side pair sets each slicer's threshold
and offset trim"), and the lane it gives misses more rows than main's (eye height 31.5 mV and
model error 40.8% at tt, kickback 5.08 and 8.78 mV). slicer_lsb_drift stays unmet on main, on
signoff/pending, with these two attempts and the one before (the side pair's gates on 250 fF,
doc/attempts/slicer-offset-drift-draws.md, attempt 1) recorded.
