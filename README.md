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

The last whole CI run, `bash .ci/run` on a clean clone of fc52916 (8 cores, empty HOME), ended
**SIGNOFF OPEN** with exit 0 after 16.5 minutes and 90.6 CPU minutes. Every figure below is from
that run unless it names another; the CI run of 58fc01c read every figure alike but the CPU
seconds. Every failing item is on signoff/pending, and the design is
not signed off.

The transistor lane (bench/lane.py): rx_logic trained on the model fitted at the corner's own
point under the draw komrix-lane; the whole transistor deck (1,289 transistors) with the same
draw on every device, those codes and that phase; 512 counted PRBS7Q symbols in two runs side by
side (run A with the error slicer's clock at eoff 0, as in a level slot; run B at the trained
eoff, as in a timing slot):

| Corner | boost/gain/phase, eoff | eye_height_mv | eye_width_ui | errors / symbols | model eye, model_error_pct | eye_centre_offset_steps | energy_pj_per_bit | kickback_mv | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|---|---|
| tt_0v70_25c | 1/13/185, 16 | 55.1 | 0.656 | 0 / 512 | 54.4 mV, 1.3 | -1.0 | 0.157 | 1.97 | 0.52 |
| ss_0v665_125c | 1/12/125, 8 | 66.0 | 0.672 | 0 / 512 | 66.9 mV, 1.3 | -1.5 | 0.126 | **2.40** | 0.52 |
| ss_0v665_m40c | 1/9/205, 12 | 67.9 | 0.703 | 0 / 512 | 71.9 mV, 5.9 | -4.5 | 0.121 | **3.67** | 0.52 |
| ff_0v735_m40c | 3/11/148, -20 | 60.2 | 0.781 | 0 / 512 | 67.2 mV, 11.6 | -1.5 | 0.202 | 0.52 | 0.64 |

Bold: unmet (kickback <= 2 mV, review R8). Every phase saw all 127 PRBS7Q positions at every
corner. eye_centre_offset_steps is where the transistor eye's widest span is centred against the
instant the logic chose. cpu_s_per_bit (at most 1.5, review L4 and the architecture's budget)
was read with every corner's benches side by side on 8 cores; at ff_0v735_m40c the counted runs'
largest step is 1.5 ps (2 ps elsewhere), because the slicers' latches regenerate with a 1.8-2.0
ps time constant there and an implicit step near it fails Newton (doc/failures.md, the lane
bench's cost and Gear's collapse). The CI run of 16b01cf, with the same lane deck and steps, read
1.28-1.32 CPU s a bit at three corners and 1.70 at ff_0v735_m40c, 2.5 to 2.6 times as many CPU
seconds for the same counts (devices, symbols, steps), so the lane's cost is budgeted by those
counts (doc/attempts/lane_cost.md).

The model bench (`bench/lane.py --bench model`: the fit over -40/25/125 C and 0.665/0.700/0.735 V
under the draw, every slicer's code filter and the draw's offsets at each temperature and supply
end, then rx_logic on the model): errors in 10^6 symbols after training.

| Corner | loss 1..7 dB | jitter tolerance 0.16 / 0.64 / 1.6 / 4 / 9.6 / 24 / 100 MHz | drift errors, code steps | train_us | code filter, data / error slicer | trimmed move 25->125 C, -40->125 C |
|---|---|---|---|---|---|---|
| tt_0v70_25c | 0 at every loss | **130,684 / 100,941 / 138,927 / 63,278 / 111** / 0 / 0 | **50, 4** | **84.9** | 34.4 / 0.41 ns | 4.2, 7.1 mV |
| ss_0v665_125c | **228,730** / 0 / **110,662** / 0 / 0 / 0 / 0 | **25,059 / 131,792** / no figure / **127,792** / 0 / 0 / 0 | **514, 5** | **84.9** | 45.1 / 0.57 ns | 5.0, 7.5 mV |
| ss_0v665_m40c | 0 / 0 / **176,189** / 0 / 0 / 0 / 0 | **131,551 / 120,672** / no figure / **106,623** / **124,601** / 0 / 0 | 0, **3** | **83.7** | 45.5 / 0.55 ns | 5.3, 8.3 mV |
| ff_0v735_m40c | 0 at every loss | **188,273 / 165,046 / 86,544 / 173,060 / 134,469 / 138,534** / 0 | **567, 5** | **85.0** | 25.1 / 0.29 ns | 3.9, 6.7 mV |

Bold: unmet. "No figure": the training failed in Settle (status 86) under that point's SJ. At the
mask's large low-frequency SJ the loop slips a whole UI at every corner; its slew is short of the
mask's 6.0e6 UI/s (review T6). The drift row's code steps are not only the slicers' drift: at tt
the fresh training's thresholds sit 1-3 steps above the tracked ones on nearly every slicer alike
(doc/review.md, T2). Both belong to the issue on the CDR and the training, with the training's
sensitivity to small changes (review T8). Training from reset takes 84-85 us against the 20 us
stretch row.

The logic bench (`bench/logic.py`, rx_logic around the nominal model, 18 cases): 1 failure
(logic_failures, signoff/pending): the reset in Track, which the case does not reach with boost
and gain overridden to 8 (the training turns between Centre and Settle). Latency 2.75 words
(<= 3), wander without SJ 0.058 UI p-p (<= 0.06, review R1), trim_fail_clean = 1.
Training trace: doc/training_trace.png.

The offset bench (thirteen slicers under four named draws a corner; the error slicer with its
own ladder):

| Corner | raw_mv | trimmed_mv | step_mv | lsb_match_pct | thr_err_mv | trimmed_drift_mv |
|---|---|---|---|---|---|---|
| tt_0v70_25c | 40.5 | 3.50 | 3.99 | **3.46** | 10.1 | **7.31** |
| ss_0v665_125c | 43.5 | 3.08 | 3.70 | **4.26** | 10.4 | **8.53** |
| ss_0v665_m40c | 34.5 | 3.41 | 4.39 | **3.71** | 11.1 | **8.91** |
| ff_0v735_m40c | 40.5 | 3.29 | 5.04 | **4.65** | 10.7 | **9.47** |

Limits: trimmed <= 12 mV, step <= 6 mV (specification); LSB match <= 2% (review R6) and the
trimmed offset's drift over -40/25/125 C under the draw alder <= 1.25 mV (review P5), both unmet.
The channel: 7.00 dB at 8 GHz. Every block budget row of `signoff/blocks/` is met at every corner
but slicer_lsb_drift (5.2-10.0% against 3%), the error slicer's settling among them (1.71-3.21 ns
against 4 ns); the whole table is the run's `build/signoff/komrix/spec/table.md`. The three
planted faults (tests/faults/: a demux latch on the wrong pulse line, the CTLE's boost MSB at
half size, rx_train leaving Trim without the trim's done flag) were each caught (demux_map,
ctle_monotonic, trim_fail_clean). Not in this run: the logic's flow (its issue) and the
wire-load doubling (signoff/pending).

Crossed corners (`make crossed`, outside CI): every block's shortest bench at eleven crossings
of supply, temperature and passive spread; after the front end was mended for the five misses
it found, every row held at every crossing run, and the slicer's code bench held again after
the error slicer's ladder (doc/crossed_corners.md).

Two more sweeps run outside CI. `make sweep-loss` runs the model's loss rows at every half dB
from 1 to 7 dB at tt and both slow corners (bench/sweep_loss.py; its record is
doc/sweep_loss.md). `make wires` runs every bench at the four corners with the wire loads as
designed and doubled and writes the margin table doc/wire_loads.md (bench/wires.py); it has not
been run on the whole design yet (signoff/pending, wire-load-doubling).

Cost of the CI run of fc52916: 16.5 minutes of wall time (the aim is 30, the ceiling 60) and 90.6
CPU minutes (user 5,380 s, system 58 s, by `/usr/bin/time -v`) against 200. By bench: the lane
2,859 CPU s (664-681 a corner, 840 at ff_0v735_m40c), the model bench 754 (182-196 a corner, its
fit 145-159), the offset bench 607 (148-154 a corner), the logic bench 103, and the block
benches, the unit checks and the harness build the rest. The lane's counted runs are 86% of its
cost and their steps are held by accuracy (doc/attempts/lane_cost.md). Wall time of each bench a
corner in that run, all side by side on 8 cores (the span from the first to the last file
written in each run folder of build/signoff/komrix/spec/): lane 9.9-10.1 minutes at three
corners and 11.7 at ff_0v735_m40c; model 3.2-3.3; offset 2.3-2.5; logic 1.9; tb_slicer 0.9-1.5;
tb_demux, tb_clkbuf and tb_slicer_code 0.4-0.7; tb_vga 0.2-0.4; channel 0.3; tb_bias, tb_ctle
and tb_term 0.1 or less; the spec group 11.7 minutes in all and the fault checks 1.1, of the
CI's 16.5. The CI run of 58fc01c took 17.3 minutes and 96.2 CPU minutes. The CI run of
16b01cf, with the logic's loops merged and its replay hung, took 55.0 minutes and 250 CPU
minutes (doc/failures.md, "The loops of s17-loop and s17-train on main").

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
  pending list. `.ci/run` installs the Debian packages the project uses and calls `make test`.

Both make their own set-up: the Python packages of requirements.txt go into build/venv on first
use, and the venv is first on PATH for every bench. A corner that is not in the limits file
(`make CORNER=...`), a missing `signoff` or `ngspice`, or no ASAP7 kit under `$PDK_ROOT` stops
`make` with one line and a non-zero exit.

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
  logic bench (`logic.py`), the sweeps outside CI (`crossed.py`, `sweep_loss.py`, `wires.py`)
  and the plot scripts.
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
