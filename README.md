# KOMRIX

KOMRIX is a PAM4 receiver slice at 16 GBd (32 Gb/s) for the host link of an accelerator die. It
takes the pad to a 64-bit word at 500 MHz on the ASAP7 0.7 V FinFET kit: a 50 ohm termination, a
source-degenerated CTLE with a switched-capacitor boost code, a resistively loaded VGA with a
register gain code, thirteen StrongARM slicers whose thresholds come from resistor DACs, four-phase
4 GHz clock buffers, and a 1:2 demultiplexer that hands the decisions to the logic at 2 GHz; the
logic deserialises them to the word clock, checks PRBS patterns and trains the lane. It is a
pre-layout design on predictive models: circuits are hand-written SPICE for ngspice 45, one block a
file in `analog/`; the logic is synthesisable SystemVerilog in `rtl/`; a real-number model of the
lane is in `model/`.

The lane is trained by its own logic: rx_logic trains on the real-number model fitted at each
corner under the named mismatch draw komrix-lane, and the transistor lane then runs with those
codes and that phase, the same draw on every transistor. The CDR is baud-rate Mueller-Muller
with the error slicer on a clock of its own (phase 0's delayed by rx_logic's eoff): the loop
holds the error slicer on Mueller-Muller's zero and the data instant sits eoff from it, at the
eye's centre that rx_train's eye scans find (doc/attempts/model_rows.md: from the data instant
alone no detector centred the lock on this lane). The model carries each slicer's threshold
through its DAC's fitted code filter (34-45 ns for a data slicer, 0.3-0.6 ns for the error
slicer, whose ladder settles within rx_levels' two guard words) and the draw's offsets over
temperature and supply, so the loops are designed on the transistors' settling and drift.
Results and what is still unmet are below;
everything not met or not built is on `signoff/pending`, and the design is **not** signed off.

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
 13 x rx_slicer: AC-coupled StrongARM, side pair on an R-2R DAC (s, m[6:0]), latch;
               the error slicer's DAC on a ladder of lower impedance (ladder_scale)
   |                          phase k: slicers 3k (low), 3k+1 (mid), 3k+2 (high); slicer 12: error, pe
   v
 rx_demux (1:2, retimed) -> d[25:0] at clk2g (2 GHz)
   |
   v
 rtl/rx_logic: rx_deser (4:1, wclk = clk2g/4) -> rx_prbs, rx_trim, rx_levels, rx_cdr, rx_train;
               rx_regs on refclk -> codes b, g, zero, en, s, m to the lane; phase code and
               the error slicer's offset eoff to the bench

 bench ck0/90/180/270 (4 GHz, phase code) -> rx_clkbuf -> p0..p3 -> slicers and demux
 bench cke (ck0 delayed by eoff)          -> rx_clkbuf -> pe -> the error slicer
 bench ibias (100 uA) -> rx_bias -> vcm, nb_ctle, nb_vga (, vr)
```

## Results

From the run of `bash .ci/run` (that is, `make test`: the unit checks, the model's harness, then
`signoff run signoff/komrix.toml`) on a clean clone of ab5a535, 8 cores, the four corners of the
lock. It ended **SIGNOFF FAIL**: signoff/pending at that commit still held the rows of the run
before, and the logic bench stopped on its reset_track case, whose training never reached the
state to reset in and which the bench read as a run that could not run (so logic_failures and
trim_fail_clean had no figure and the trim fault was not caught). The commit after it counts
that case as a failure and writes the pending list from this run's report; it was checked by
`python3 bench/logic.py` and by the trim fault's patch on a copy (figures below), not by a
whole CI run in this session. The design is not signed off.

The transistor lane (bench/lane.py): rx_logic trained on the model fitted at the corner's own
point under the draw komrix-lane; the whole transistor deck (1,107 transistors) with the same
draw on every device, those codes and that phase; 512 counted PRBS7Q symbols in two runs side by
side (run A with the error slicer's clock at eoff 0, as in a level slot; run B at the trained
eoff, as in a timing slot):

| Corner | boost/gain/phase, eoff | eye_height_mv | eye_width_ui | errors / symbols | model eye, model_error_pct | eye_centre_offset_steps | energy_pj_per_bit | kickback_mv | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|---|---|
| tt_0v70_25c | 1/13/24, 14 | 53.9 | 0.672 | 0 / 512 | 55.7 mV, 3.4 | -4.5 | 0.148 | **2.85** | 1.43 |
| ss_0v665_125c | 1/12/43, 14 | 66.0 | 0.688 | 0 / 512 | 66.8 mV, 1.3 | -1.5 | 0.119 | 1.79 | 1.44 |
| ss_0v665_m40c | 1/8/153, 12 | 63.8 | 0.719 | 0 / 512 | 69.4 mV, 8.7 | 0 | 0.114 | **3.98** | 1.43 |
| ff_0v735_m40c | 3/10/171, -20 | 54.1 | 0.813 | 0 / 512 | 62.9 mV, 16.4 | 0 | 0.191 | 0.49 | **2.37** |

Bold: unmet (kickback <= 2 mV, review R8; at most 1.5 CPU s a simulated bit, review L4 and the
architecture's budget). Every phase saw all 127 PRBS7Q positions at every
corner. eye_centre_offset_steps is where the transistor eye's widest span is centred against the
instant the logic chose. cpu_s_per_bit was read on a machine running the four corners side by
side with the other benches (about 1.0 at tt in a run of its own, below); at ff_0v735_m40c the first
attempt's largest time step is 1 ps, where Gear at 2 ps collapsed at a phase's evaluation onset
(doc/failures.md, the lane bench's start and integration method).

The model bench (`bench/lane.py --bench model`: the fit over -40/25/125 C and 0.665/0.700/0.735 V
under the draw, then rx_logic on the model): errors in 10^6 symbols after training.

| Corner | loss 1..7 dB | jitter tolerance 0.16 / 0.64 / 1.6 / 4 / 9.6 / 24 / 100 MHz | drift errors, code steps | train_us |
|---|---|---|---|---|
| tt_0v70_25c | **287,317** / 0 / **44,963** / 0 / 0 / 0 / 0 | **107,190 / 246,914 / 135,310 / 128,088** / 0 / 0 / 0 | 0, 1 | **101.8** |
| ss_0v665_125c | 0 / 0 / 0 / **8** / 0 / 0 / 0 | **18,892 / 134,175 / 135,848 / 59,776** / 0 / 0 / 0 | **1,106, 2** | **84.9** |
| ss_0v665_m40c | 0 / 0 / 0 / 0 / 0 / **12** / **51,491** | **120,745 / 705,907 / 110,985 / 123,276 / 106,117 / 123,283** / 0 | 0, 1 | **82.9** |
| ff_0v735_m40c | 0 at every loss | **45,247 / 155,419 / 120,010 / 669,841 / 148,588 / 150,008** / 0 | 0, 1 | **83.9** |

Bold: unmet. The CDR is Mueller-Muller on the error slicer at its own instant (eoff): where the
loop holds, it holds the data instant within a few steps of the eye's centre (jitter points at
tt: lock -1 to +4 steps, opening_2d_mv 37-62 mV at 9.6-100 MHz), and the loss rows are met at
ff_0v735_m40c and at most losses elsewhere. At the mask's large low-frequency SJ the loop slips
a whole UI at every corner: its slew, with about 0.75 timing votes a word, is short of the
mask's 6.0e6 UI/s. Training from reset takes 83-102 us against the 20 us stretch row (the
boost and centring scans). Attempts and their figures: doc/attempts/model_rows.md.

The logic bench (`bench/logic.py`, rx_logic around the nominal model, 18 cases): 2 failures
(logic_failures, signoff/pending): the CDR's wander without SJ, 0.066 UI p-p against 0.06
(review R1), and the reset in Track, which the case does not reach with boost and gain overridden
to 8 (the training turns between Centre and Settle); the eight starting phases, the other resets,
idle/PAM4/retrain and the kept gain pass; latency 2.75 words (<= 3); trim_fail_clean = 1. These
figures are `python3 bench/logic.py` at the commit after ab5a535 (the CI's run stopped on the
reset_track case, above); with tests/faults/train_trim_done_ignored.patch on a copy the same
bench gives trim_fail_clean = 0 (the fault caught).
Training trace: doc/training_trace.png.

The offset bench (thirteen slicers under four named draws a corner):

| Corner | raw_mv | trimmed_mv | step_mv | lsb_match_pct | thr_err_mv |
|---|---|---|---|---|---|
| tt_0v70_25c | 40.5 | 3.42 | 3.53 | **3.47** | 10.1 |
| ss_0v665_125c | 43.5 | 2.16 | 3.19 | **3.20** | 8.0 |
| ss_0v665_m40c | 34.5 | 1.92 | 3.42 | **3.31** | 6.3 |
| ff_0v735_m40c | 40.5 | 1.50 | 4.33 | **4.59** | 11.3 |

Limits: trimmed <= 12 mV, step <= 6 mV (specification); LSB match <= 2% (review R6, unmet).
The channel: 7.00 dB at 8 GHz. Every block budget row of `signoff/blocks/` is met at every corner
but slicer_lsb_drift (5.1-9.4% against 3%); the whole table is the run's
`build/signoff/komrix/spec/table.md`. The three planted faults (tests/faults/: a demux latch on
the wrong pulse line, the CTLE's boost MSB at half size, rx_train leaving Trim without the
trim's done flag) were each caught (demux_map, ctle_monotonic, trim_fail_clean). Not in this
run: the logic's flow (its issue) and the wire-load doubling (signoff/pending).

Crossed corners (`make crossed`, outside CI): every block's shortest bench at eleven crossings
of supply, temperature and passive spread; after the front end was mended for the five misses
it found, every row held at every crossing run (doc/crossed_corners.md, run before this
landing's fifth clock chain).

Cost of the run of ab5a535: 46.7 minutes of wall time for the whole CI (the aim is 30, the
ceiling 60) and **248 CPU minutes** in all (user 14,780 s, system 109 s, by `/usr/bin/time`):
over the budget of 200 (ci-cpu-budget on signoff/pending). The lane is most of it: 141 CPU
minutes over the four corners, 30.5 a corner and 49.6 at ff_0v735_m40c (its 1 ps steps); then
the offset bench 22, the model bench 19 (its nine-point fit about 3.5 and its rows about 1 a
corner), the logic bench 4.3, the block benches, the fault reruns, the unit checks and the
harness build the rest. The lane read 1.43 CPU s a bit with every corner's benches side by side
on 8 cores, against 1.0 at tt in a run of its own (`python3 bench/lane.py --standalone tt_0v70_25c` at
ab0f17e, with one other lane run beside it), so a
machine with fewer cores reads less; the count is the budget, not the seconds. Wall time of each
bench a corner in that run, all side by side on 8 cores (read as the span from the first to the
last file written in each run folder of build/signoff/komrix/spec/): lane 26.7-26.9 minutes
(36.8 at ff_0v735_m40c), offset 4.5-5.3, model 4.4-5.1, logic 4.8 (one run, no corners),
tb_clkbuf 4.5-5.2, channel 2.2, tb_demux 2.2-2.3, tb_slicer 2.0-2.2, tb_bias and tb_vga about 1
(each rspread), tb_slicer_code 0.4-0.6, tb_ctle 0.2-0.3 (each rspread); the fault checks, the
unit checks and the harness build the rest of the 46.7 minutes.

Plots: doc/channel_loss.png (the channel deck at tt), doc/training_trace.png (the logic bench's
gain_kept case on the nominal model, rtl of 40c88e8), doc/eye_tt.png (`python3
bench/plot_eye.py` on the tt lane folder of the earlier run of 631509d, before the logic's
codes: not yet redrawn).

## The two commands

- `make` runs the main job: the lane bench at the typical corner
  (`signoff sim signoff/komrix.toml lane --corner tt_0v70_25c`), then prints its table.
- `make test` passes the tests: the unit checks (the logic's lint and unit benches, `make logic`;
  pytest: the PRBS generator, the mismatch draws, the lane bench's guards), the model's Verilator
  harness (`make model-bin`), then the whole sign-off, `signoff run signoff/komrix.toml`, then the
  pending list. `.ci/run` installs what the
  project uses and calls `make test`.

## Tools the project needs

- `signoff`, the project's sign-off (`signoff help`). Its last line is the verdict, and only a
  last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on
  `signoff/pending`: the design is not signed off.
- ngspice 45 with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI).
- Icarus Verilog and Verilator for the logic's benches and the model's harness; Yosys (read_slang)
  and OpenROAD-flow-scripts for the logic's flow (`flow/`, not in the sign-off yet).
- Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`; `.ci/run` puts them in
  a venv under `build/`).

## Where things are

- `analog/`: one leaf block a file (`rx_term`, `rx_bias`, `rx_ctle`, `rx_vga`, `rx_slicer`,
  `rx_clkbuf`, `rx_demux`), the common cards (`komrix_common.inc`), and `rx_lane.sp`, which wires
  them. `analog/behavioural/` holds each block's behavioural view, on which the lane was first
  closed; they are not cells.
- `bench/`: the channel (`channel.sp`), the driver's pattern source (`prbs.py`), one deck a block
  (`tb_*.sp`), the lane and model benches (`lane.py`; `lane.py --bench model` runs the model's
  rows through `model_run.py`), the offset bench (`offset.py`), the draw tables (`draw.py`), the
  logic bench (`logic.py`), the crossed-corner sweep (`crossed.py`, `make crossed`) and the plot
  scripts.
- `rtl/`: the logic, one module a file; `tb/`: its unit benches, the model's Verilator harness
  (`tb_model.sv`) and the logic bench's (`tb_logic.sv`); `model/`: the real-number model and its
  fit script; `flow/`: the logic's OpenROAD flow and its bench script (not in the sign-off yet).
- `signoff/`: `komrix.toml` (the configuration), `komrix.limits.toml` (the locked copy of the
  specification's limits, never edited here), `blocks/` (each block's bench and budget rows), and
  `pending` (every unmet figure and everything not built yet).
- `doc/`: `datasheet.md`, `review.md` (the reviews' findings and the runs that show them),
  `design_review.rst` (the second review's cases), `failures.md` (design failures, cause and fix),
  `crossed_corners.md` (the crossed-corner sweep), `attempts/` (the recorded attempts at rows not
  yet met), and the plots.
- `tests/`: the unit checks; `tests/cases/` holds inputs the project writes (the PRBS symbol
  files the logic's benches compare against, and the logic bench's nominal model fit, each with
  its generator named in its first line); `tests/faults/` the planted bugs that the sign-off's
  fault check applies to a copy (each patch's first lines say it is a deliberate test bug). No
  file from elsewhere is used, so there is no `tests/fixtures/`.
