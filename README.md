# KOMRIX

KOMRIX is a PAM4 receiver slice at 16 GBd (32 Gb/s) for the host link of an accelerator die. It
takes the pad to a 64-bit word at 500 MHz on the ASAP7 0.7 V FinFET kit: a 50 ohm termination, a
source-degenerated CTLE with a switched-capacitor boost code, a resistively loaded VGA with a
register gain code, thirteen StrongARM slicers with SR latches and binary-weighted threshold
side pairs, four-phase 4 GHz clock buffers, and a 1:2 demultiplexer that hands the decisions to
the logic at 2 GHz. It is a pre-layout design on predictive models: circuits are hand-written
SPICE for ngspice 45, one block a file in `analog/`.

This is the first cut of the whole lane (issue "The whole lane: first-cut transistors carrying
PRBS7Q through the channel"). The logic, the real-number model and the training that the
specification asks for are not built yet; they are on `signoff/pending`.

## Block diagram

```
 bench driver          channel (bench/channel.sp)                  rx_lane (analog/rx_lane.sp)
 PRBS7Q, 0.5 Vppd  --> RLGC ladder, 7 dB at 8 GHz --> 150 fF pad+ESD --+
 50 ohm, 15 ps                                                        |
   +------------------------------------------------------------------+
   v
 rx_term (2 x 50 ohm to vcm) -> rx_ctle (boost b[3:0]) -> rx_vga (gain g[3:0], zero) -> vop/von
                                                                                          |
   +--------------------------------------------------------------------------------------+
   v
 13 x rx_slicer (StrongARM + SR latch + side pair: s, m[6:0], vr)   phase k: slicers 3k, 3k+1, 3k+2
   |                                                                 slicer 12: error slicer, p0
   v
 rx_demux (1:2, retimed) -> d[25:0] at clk2g (2 GHz)  -> logic (not built yet)

 bench ck0/90/180/270 (4 GHz, phase code) -> rx_clkbuf -> p0..p3 -> slicers and demux
 bench ibias (100 uA) -> rx_bias -> vcm, nb_ctle, nb_vga, vr
```

## Results

The figures below come from one run of `bash .ci/run` (that is, `make test`, which runs
`signoff run signoff/komrix.toml`) on a clean clone of commit 40b437f, on 8 cores, at all four
corners of the lock. That run had not finished when this page was written, so its verdict is
not given here; every failing item known from it is on `signoff/pending`, and the design is
**not** signed off.

The transistor lane (bench/lane.py, 512 counted PRBS7Q symbols after 24 settling ones, codes
and phase chosen by the method in the script's header):

| Corner | eye_height_mv | eye_width_ui | errors | symbols | energy_pj_per_bit | kickback_mv | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|
| tt_0v70_25c | 68.8 | 0.719 | 44 | 512 | 0.144 | 0.20 | 3.28 |
| ss_0v665_125c | not finished when this page was written | | | | | | |
| ss_0v665_m40c | no figures: the bench stopped, the slicer's aperture search did not bracket (slicer resolve 154 ps > the 125 ps clk-high half; signoff/pending) | | | | | | |
| ff_0v735_m40c | 72.8 | 0.750 | 0 | 512 | 0.178 | 0.45 | 2.59 |

Limits (specification): eye height >= 40 mV, eye width >= 0.30 UI, zero errors in >= 508
symbols, energy <= 0.5 pJ/bit at tt; kickback <= 2 mV (review R8). At tt the eye measured at the
instants the bench assumes is open, yet the slicers make 44 errors in 512 symbols: their
decisions do not follow the signal at that instant, which is the next thing to find
(signoff/pending, row lane_errors).

The lane's cost is 3.28 (tt_0v70_25c) and 2.59 (ff_0v735_m40c) CPU seconds of ngspice a simulated bit (cpu_s_per_bit, printed by
the lane bench of the same run), against the 1.5 that the first issue asks for; it is on
signoff/pending.

The block benches' figures, as their designers ran them, are in doc/datasheet.md; the whole
run's table (signoff's spec/table.md) was not complete when this page was written.

Plots: doc/channel_loss.png (`python3 bench/plot_channel.py`, the channel deck at tt),
doc/eye_tt.png (`python3 bench/plot_eye.py` on the tt run folder of the run above).

## The two commands

- `make` runs the main job: the lane bench at the typical corner
  (`signoff sim signoff/komrix.toml lane --corner tt_0v70_25c`), then prints its table.
- `make test` passes the tests: the unit checks (pytest: the PRBS generator, the mismatch draw),
  then the whole sign-off, `signoff run signoff/komrix.toml`, then the pending list. `.ci/run`
  installs what the project uses and calls `make test`.

## Tools the project needs

- `signoff`, the project's sign-off (`signoff help`). Its last line is the verdict, and only a
  last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on
  `signoff/pending`: the design is not signed off.
- ngspice 45 with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI).
- Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`; `.ci/run` puts them in
  a venv under `build/`).

## Where things are

- `analog/`: one leaf block a file (`rx_term`, `rx_bias`, `rx_ctle`, `rx_vga`, `rx_slicer`,
  `rx_clkbuf`, `rx_demux`), the common cards (`komrix_common.inc`: the mismatch switch and
  `dvt()`), and `rx_lane.sp`, which wires them. `analog/behavioural/` holds the behavioural view
  of each block, on which the lane was first closed; they are not cells.
- `bench/`: the channel (`channel.sp`), the driver's pattern source (`prbs.py`), one deck a block
  (`tb_*.sp`), the lane bench (`lane.py`), the offset bench (`offset.py`) and the plot scripts.
- `signoff/`: `komrix.toml` (the configuration), `komrix.limits.toml` (the locked copy of the
  specification's limits, never edited here), `blocks/` (each block's bench and budget rows), and
  `pending` (every unmet figure and everything not built yet).
- `doc/`: `datasheet.md`, `review.md` (the design review's findings and the runs that show them),
  `design_review.rst` (the second review's cases), `failures.md` (design failures, cause and fix),
  `attempts/`, and the plots.
- `tests/`: the unit checks; `tests/cases/` for inputs the project writes, `tests/fixtures/` for
  files from elsewhere, `tests/faults/` for planted bugs.
