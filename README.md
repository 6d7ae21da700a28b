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

The transistor lane carries PRBS7Q through the 7 dB channel without error at all four corners of
the lock, with codes and phase chosen by the lane bench's own method. The logic's training on the
model, the model's rows, the logic bench, the logic's flow and the planted faults are not finished;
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
 13 x rx_slicer: AC-coupled StrongARM, side pair on an R-2R DAC (s, m[6:0]), latch
   |                          phase k: slicers 3k (low), 3k+1 (mid), 3k+2 (high); slicer 12: error, p0
   v
 rx_demux (1:2, retimed) -> d[25:0] at clk2g (2 GHz)
   |
   v
 rtl/rx_logic: rx_deser (4:1, wclk = clk2g/4) -> rx_prbs, rx_trim, rx_levels, rx_cdr, rx_train;
               rx_regs on refclk -> codes b, g, zero, en, s, m to the lane; phase code to the bench

 bench ck0/90/180/270 (4 GHz, phase code) -> rx_clkbuf -> p0..p3 -> slicers and demux
 bench ibias (100 uA) -> rx_bias -> vcm, nb_ctle, nb_vga (, vr)
```

## Results

From one run of `bash .ci/run` (that is, `make test`: the unit checks, then `signoff run
signoff/komrix.toml`) on a clean clone of commit 2238059, on 8 cores, at the four corners of the
lock. Its verdict: SIGNOFF OPEN, every failing item on `signoff/pending`, so the design is not
signed off. (An earlier run of the same circuits and benches, commit 631509d, gave the same
figures, but for cpu_s_per_bit 1.11-1.17, and failed only on a stale pending row, since removed.)

The transistor lane (bench/lane.py: 512 counted PRBS7Q symbols in two runs of 256 side by side,
each after 24 settling symbols; codes and phase by the method in the script's header):

| Corner | eye_height_mv | eye_width_ui | errors | symbols | energy_pj_per_bit | kickback_mv | cpu_s_per_bit | devices |
|---|---|---|---|---|---|---|---|---|
| tt_0v70_25c | 73.4 | 0.719 | 0 | 512 | 0.149 | 0.81 | 1.02 | 1060 |
| ss_0v665_125c | 67.4 | 0.719 | 0 | 512 | 0.120 | 0.69 | 1.01 | 1060 |
| ss_0v665_m40c | 58.1 | 0.750 | 0 | 512 | 0.115 | 1.19 | 1.08 | 1060 |
| ff_0v735_m40c | 75.0 | 0.750 | 0 | 512 | 0.192 | 0.58 | 1.07 | 1060 |

Limits: eye height >= 40 mV and eye width >= 0.30 UI (held at every corner, stricter than the
specification's slow corner), zero errors in >= 508 symbols, energy <= 0.5 pJ/bit at tt
(specification); kickback <= 2 mV (review R8); the issue's cost bound 1.5 CPU s a simulated bit.
Every phase saw all 127 PRBS7Q positions at every corner. The lane's eye at ss_0v665_m40c is
widest 23-24 steps of UI/64 before the instant the bench chose (its phase comes from a linear
model of the front end, which the logic on the model is to replace; signoff/pending,
lane-eye-centre-offset).

The offset bench (bench/offset.py, thirteen slicers under four named draws a corner, each draw a
table of device offsets), same run:

| Corner | raw_mv | trimmed_mv | step_mv | lsb_match_pct | thr_err_mv |
|---|---|---|---|---|---|
| tt_0v70_25c | 37.5 | 2.33 | 3.35 | 3.57 | 7.49 |
| ss_0v665_125c | 40.5 | 4.38 | 3.14 | 4.01 | 10.01 |
| ss_0v665_m40c | 31.5 | 2.14 | 3.65 | 4.31 | 10.95 |
| ff_0v735_m40c | 37.5 | 2.50 | 4.72 | 4.71 | 9.39 |

Limits: trimmed <= 12 mV, step <= 6 mV (specification); LSB match <= 2% (review R6: unmet,
signoff/pending). The channel: 7.00 dB at 8 GHz, pulse against the FFT of S21 within 0.012%.
Every block budget row of `signoff/blocks/` is met at every corner but slicer_lsb_drift (5.2-11.2%
against 3%, signoff/pending); the whole table is the run's `build/signoff/komrix/spec/table.md`,
and doc/datasheet.md gives each block's figures.

Not in this run (on `signoff/pending`): the model's rows (loss, drift, jitter tolerance, training
time), model_agreement, the logic bench's rows, the flow's rows, and the four planted faults. The
logic's unit benches ran in the same CI (`make unit`) and passed.

Cost of that run: 1,532 s of wall time for the whole CI (26 minutes, against the aim of 30 and the
ceiling of 60), 180 CPU minutes in all (user 10,703 s, system 75 s; the budget is 200, so there is
little room for the model and logic benches still to come). Wall time of each bench a corner, all
side by side on 8 cores (read from the earlier run's folders, 631509d; the same benches): lane 24
minutes (its two counted runs 16 of them), offset 9-11, tb_slicer 6-7, tb_clkbuf 2, tb_demux 1.5,
tb_vga 1 for each rspread, tb_bias 1, tb_ctle under 1, channel 2; the logic's unit benches 2
minutes before the sign-off.

Plots: doc/channel_loss.png (`python3 bench/plot_channel.py`, the channel deck at tt),
doc/eye_tt.png (`python3 bench/plot_eye.py` on the tt lane folder of the run of 631509d, whose
lane figures are those above).

## The two commands

- `make` runs the main job: the lane bench at the typical corner
  (`signoff sim signoff/komrix.toml lane --corner tt_0v70_25c`), then prints its table.
- `make test` passes the tests: the unit checks (the logic's lint and unit benches, `make logic`;
  pytest: the PRBS generator, the mismatch draws, the lane bench's guards), then the whole
  sign-off, `signoff run signoff/komrix.toml`, then the pending list. `.ci/run` installs what the
  project uses and calls `make test`.

## Tools the project needs

- `signoff`, the project's sign-off (`signoff help`). Its last line is the verdict, and only a
  last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on
  `signoff/pending`: the design is not signed off.
- ngspice 45 with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI).
- Icarus Verilog and Verilator for the logic's benches; Yosys (read_slang) and OpenROAD-flow-scripts
  for the logic's flow (`flow/`, not in the sign-off yet).
- Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`; `.ci/run` puts them in
  a venv under `build/`).

## Where things are

- `analog/`: one leaf block a file (`rx_term`, `rx_bias`, `rx_ctle`, `rx_vga`, `rx_slicer`,
  `rx_clkbuf`, `rx_demux`), the common cards (`komrix_common.inc`), and `rx_lane.sp`, which wires
  them. `analog/behavioural/` holds each block's behavioural view, on which the lane was first
  closed; they are not cells.
- `bench/`: the channel (`channel.sp`), the driver's pattern source (`prbs.py`), one deck a block
  (`tb_*.sp`), the lane bench (`lane.py`), the offset bench (`offset.py`), the draw tables
  (`draw.py`), the model's row runner (`model_run.py`) and the plot scripts.
- `rtl/`: the logic, one module a file; `tb/`: its unit benches and the model's Verilator harness;
  `model/`: the real-number model and its fit script; `flow/`: the logic's OpenROAD flow and its
  bench script.
- `signoff/`: `komrix.toml` (the configuration), `komrix.limits.toml` (the locked copy of the
  specification's limits, never edited here), `blocks/` (each block's bench and budget rows), and
  `pending` (every unmet figure and everything not built yet).
- `doc/`: `datasheet.md`, `review.md` (the reviews' findings and the runs that show them),
  `design_review.rst` (the second review's cases), `failures.md` (design failures, cause and fix),
  and the plots; `doc/attempts/` will hold the recorded attempts at a row out of reach (none yet).
- `tests/`: the unit checks; `tests/cases/` for inputs the project writes (the PRBS symbol files
  the logic's benches compare against, with their generator). Files from elsewhere will go in
  `tests/fixtures/` and planted bugs in `tests/faults/`; there are none yet.
