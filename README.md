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
codes and that phase, the same draw on every transistor. It carries PRBS7Q through the 7 dB
channel without error at all four corners of the lock (results below). The model's rows (loss,
drift, jitter tolerance) are not met: the CDR's sign-sign Mueller-Muller detector, working from
the data instant alone, locks near an edge of the eye on this lane and slips under the jitter
mask (doc/failures.md, "The model bench with rx_logic"). Everything not met or not built is on
`signoff/pending`, and the design is **not** signed off.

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

From the runs of `bash .ci/run` (that is, `make test`: the unit checks, the model's harness,
then `signoff run signoff/komrix.toml`) on clean clones, 8 cores, the four corners of the lock.
The run of 14cb1cd gave the figures below; it ended SIGNOFF FAIL on items not yet on the pending
list (tb_clkbuf at ss_0v665_m40c, whose supply point at 0.632 V did not converge, and the ff
lane rows). The run of 9428c71 (tb_clkbuf's supply points at the span's ends, the pending list
completed) gave the same figures and ended **SIGNOFF FAIL** on tb_clkbuf's five rows alone: the
deck no longer wrote `{vdd}` literally, which the sign-off requires. The deck is mended in the
commit after it (vcorner = {vdd}; `signoff sim ... tb_clkbuf --corner ss_0v665_m40c` gives the
same figures) but no whole CI run of that commit was made in this session. Either way the
design is not signed off.

The transistor lane (bench/lane.py): rx_logic trained on the model fitted at the corner's own
point under the draw komrix-lane; the whole transistor deck (1,101 transistors) with the same
draw on every device, those codes and that phase; 512 counted PRBS7Q symbols in two runs side by
side:

| Corner | boost/gain/phase | eye_height_mv | eye_width_ui | errors / symbols | model eye, model_error_pct | eye_centre_offset_steps | energy_pj_per_bit | kickback_mv | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|---|---|
| tt_0v70_25c | 1/14/123 | **36.5** | 0.625 | 0 / 512 | 41.0 mV, 12.4 | -15 | 0.150 | **3.22** | 1.17 |
| ss_0v665_125c | 1/13/30 | 64.6 | 0.656 | 0 / 512 | 71.1 mV, 10.1 | -6.5 | 0.121 | **2.45** | 1.14 |
| ss_0v665_m40c | 1/5/151 | 44.6 | 0.688 | 0 / 512 | 60.0 mV, **34.7** | -4 | 0.116 | **5.11** | 1.20 |
| ff_0v735_m40c | 2/13/217 | (51.0) | (0.734) | (0 / 512) | (51.4 mV, 0.8) | (-18) | (0.193) | (**2.36**) | 1.79 |

Bold: unmet (eye height >= 40 mV, model agreement within 20%, kickback <= 2 mV, review R8).
At ff_0v735_m40c (figures in
brackets) both counted runs' first attempt with Gear stops at 1.80 ns and the bench's retry with
the trapezoidal rule runs through; the sign-off voids that corner's run on the first attempt's
ngspice error, so its rows read no figure (signoff/pending). eye_centre_offset_steps is where the
transistor eye's widest span is centred against the instant the logic chose: the lock lands 15
steps late at tt, where the eye is 63.4 mV at its best (the CDR, below). Every phase saw all 127
PRBS7Q positions at every corner.

The model bench (`bench/lane.py --bench model`: the fit over -40/25/125 C and 0.665/0.700/0.735 V
under the draw, then rx_logic on the model): errors in 10^6 symbols after training.

| Corner | loss 1..7 dB | jitter tolerance 0.16 / 0.64 / 1.6 / 4 / 9.6 / 24 / 100 MHz | drift errors, code steps | train_us |
|---|---|---|---|---|
| tt_0v70_25c | 251,308 / 366,107 / 1,045 / 0 / 3 / 0 / 98 | all points fail (58,878 to 163,458) | 475, 1 | 30.8 |
| ss_0v665_125c | 125,841 / 42 / 3 / 313 / 0 / 0 / 0 | all but 100 MHz (93) fail | 0, 1 | 23.3 |
| ss_0v665_m40c | 743,570 / no training / 37,773 / no training / 0 / 0 / 0 | all points fail | 0, 1 (its bench stops on the failed trainings) | 25.9 |
| ff_0v735_m40c | 367,582 / 613,857 / 0 / 7 / 0 / 0 / 0 | all points fail | 0, **2** | 29.7 |

The model's rows miss because rx_cdr's sign-sign Mueller-Muller detector, which sees the data
instant only, has its stable zero near an edge of the eye on this lane (from 27 steps before to
16 after the centre, with loss and corner): the loop locks there and slips a whole UI under the
jitter mask (doc/failures.md, "The model bench with rx_logic"); the next step is timing
information away from the data instant (an architecture decision). The model runs 0.79-0.82
million symbols a CPU second with rx_logic (the architecture asks for one million).

The logic bench (`bench/logic.py`, rx_logic around the nominal model, 18 cases): 4 failures
(logic_failures, signoff/pending): one of the eight starting phases and two of the reset cases
count errors after training (the lock point), and the CDR's wander without SJ is 0.209 UI p-p
against 0.06 (a beat of PRBS7Q with the level slots); latency 2.75 words (<= 3); training 23.3 us
at most; trim_fail_clean = 1. Training trace: doc/training_trace.png.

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
it found, every row held at every crossing run (doc/crossed_corners.md).

Cost of the run of 14cb1cd: 34 minutes of wall time for the whole CI (against the aim of 30
and the ceiling of 60), 191 CPU minutes in all (user 11,350 s, system 85 s, by `/usr/bin/time`;
the budget is 200). The lane is most of it: 24-26 CPU minutes a corner and 37 at ff_0v735_m40c,
where Gear's failed first attempts are counted (cpu_s_per_bit 1.79 there against 1.14-1.20).
Wall time of each bench a corner, all side by side on 8 cores: lane 21-22 minutes (27.5 at
ff_0v735_m40c), offset 4-5, model 3-3.5, logic 3 (one run, no corners), tb_clkbuf 2-2.5,
tb_demux 2, tb_slicer 1.6-1.8, channel 1.4, tb_vga about 1 for each rspread, tb_bias 1, tb_ctle
under 0.5 for each rspread; the fault check 2.7 minutes after the benches; the unit checks and
the harness build about 4 minutes before the sign-off. The run of 9428c71: 30.5 minutes of wall
time, 175 CPU minutes (user 10,402 s, system 78 s).

Plots: doc/channel_loss.png (the channel deck at tt), doc/training_trace.png (the logic bench's
gain_kept case on the nominal model), doc/eye_tt.png (`python3 bench/plot_eye.py` on the tt lane
folder of the earlier run of 631509d, before the logic's codes: not yet redrawn).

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
