# KOMRIX review table

The findings of the project's reviews, each with the test or run that shows it fixed and its
state: R1 to R11 (design review of the plan), the cases 1 to 3 of the second review (details in
doc/design_review.rst), L1 to L9 (review of the first landing) and P1 to P5 (review of the
revised plan). "Shown" means the named run was made and its figure is in the README's table, the
datasheet or on signoff/pending; "part" says which part is shown and which is not; "waits" means
the part that holds it is not built yet.

| | Finding, in short | Test or run that shows it | State |
|---|---|---|---|
| R1 | CDR latency times slew makes a limit cycle as wide as the eye | logic bench: latency and wander at tt without SJ; model: jtol_wander_ui at each point | part: rx_cdr built; `make unit` runs tb_rx_cdr_latency (3.00 words from decision to applied code, demux and deser counted, limit 3) and tb_rx_cdr (wander 0.046-0.052 UI p-p from eight starting phases with 100 ppm, on a behavioural lane). On the model (bench/model_run.py, not in the sign-off) the loop locks off the eye centre and slips under SJ (signoff/pending, jtol rows); the logic bench waits |
| R2 | Boost and gain searched before the CDR or the levels ran | logic bench from eight named starting phases with 100 ppm; model rows | part: rx_train trims, then acquires CDR and levels at mid codes, then searches boost, then gain; tb_rx_train trains from eight starting phases on a behavioural lane (`make unit`). The logic bench and the model rows wait (signoff/pending) |
| R3 | Control logic on the clock that idle stops and the CDR moves | logic bench: idle, then PAM4, then retrain; reset in each training state | part: rx_regs, en and resets on refclk, crossings by toggle handshakes; tb_rx_regs (idle with wclk stopped), tb_rx_train (reset in each of states 1-7 holds the phase code; idle, wake, retrain) and tb_rx_logic_reset in `make unit`. The logic bench on the model waits |
| R4 | The slow corner was only hot | every lane, offset and block row runs at ss_0v665_m40c (a corner of the lock) | shown: `signoff run signoff/komrix.toml` runs every row without a corner list at all four corners, ss_0v665_m40c included |
| R5 | Model instant lacked clock-buffer and aperture delays | lane: eye_centre_offset_steps and model_agreement | part shown: the lane bench measures the clock buffers' insertion delay and the slicer's aperture at each corner and sets the phase from them; tb_clkbuf prints the insertion delay per corner, temperature and supply. eye_centre_offset_steps and model_agreement wait for the model |
| R6 | A code's millivolts differed between slicers and drifted | slicer bench: LSB drift; offset bench: LSB matching; the drift row | part shown: tb_slicer's lsb_drift_pct and offset's lsb_match_pct rows run at every corner (state in the results table and signoff/pending); the drift row waits for the model |
| R7 | Six magnitude bits could not give both range and resolution | offset bench: step_mv, range, each slicer's threshold error at its operating codes | run: rx_slicer has seven magnitude bits; tb_slicer prints lsb_mv and range_mv, offset prints step_mv and thr_err_mv at every corner (state in the results table and signoff/pending) |
| R8 | Kickback budgeted for one slicer while three or four fire | lane: kickback_mv (<= 2 mV, row lane_kickback); tb_slicer: kickback_mv (<= 0.5 mV a slicer) | run at every corner (state in the results table) |
| R9 | Two PRBS7Q periods show each phase only half the pattern | lane: symbols >= 508 and the pooled eye | shown: the lane counts 512 consecutive symbols in two runs (P2), prints the positions each phase saw (127 of 127 at every corner) and pools the four phases per eye, each at its own slicer's instant (bench/lane.py) |
| R10 | Height and width budgets spent the same eye | model: the opening at the worst instant for each jitter point | part: bench/model_run.py prints opening_2d_mv (the worst eye across +-0.19 UI about the instant) at each jitter point: 37.9 and 48.9 mV at 9.6 and 24 MHz at tt, below zero where the CDR slips; with the stand-in's codes at the eye centre 57.7-84.3 mV at 1-7 dB. Not in the sign-off yet (signoff/pending) |
| R11 | A fixed bias current with a 15% resistor spread moves every output common mode | CTLE and VGA benches print the output common mode at every corner and at rspread 0.85 and 1.15 | shown: rows ctle_outcm and vga_outcm carry `at = {rspread = [0.85, 1.0, 1.15]}` and run at all four corners; rx_bias's tails scale as V/R through a replica resistor |
| Case 1 | Threshold codes change bit by bit under live data | a transistor bench steps the code 31->32 and 63->64, bits up to 200 ps apart in the worst order, clocks running | shown: the slicer's DAC output is filtered (28 ns differential, no flip-flops, no strobe); tb_slicer_code prints code_stray_lsb 0.20-0.43 LSB at the four corners (row slicer_code_stray, <= 1) |
| Case 2 | Gain searched in training, frozen in tracking | logic bench: a gain kept through retraining; drift row | part: rx_train keeps boost and gain through an ordinary retraining and searches them on a full one (tb_rx_train in `make unit`, behavioural lane); the logic bench waits (signoff/pending, case-gain-register) |
| Case 3 | Leaving idle is undefined | logic bench: idle, then PAM4, then retrain | part: rx_regs clears the status on entering idle (tb_rx_regs); rx_train leaves idle through WakeBias, WakeCdr, WakeLev to tracking with the kept codes (tb_rx_train); the logic bench waits (signoff/pending, case-idle-exit) |
| L1 | The slicer's threshold was a clocked current into integrating nodes, its weights fin ratios | tb_slicer: slicer_lsb, slicer_range, slicer_lsb_drift at four corners; offset: trim_step, offset_lsb_match, offset_trimmed under the four draws | part: rx_slicer rebuilt: a side pair equal to the input pair on its tail, its gates on two complementary R-2R ladders (vdd/240 a step, a ratio of ideal resistors); LSB, range and steps met (README's table); slicer_lsb_drift counts the LSB's move in mV, which follows vdd - vcm by design and misses 3% (signoff/pending) |
| L2 | The slicer regenerated too slowly | tb_slicer: slicer_resolve, slicer_hold at four corners; the lane's figures at ss_0v665_m40c | shown: no integration capacitors; resolve 37-66 ps over the four corners (59 ps at ss_0v665_m40c, the goal 60), q held; the lane bench prints its figures at ss_0v665_m40c |
| L3 | The slicer's decision spanned 0.7 UI of its input | lane: lane_errors 0 at every corner with the error table; tb_slicer: aperture width | shown: aperture width 0.14-0.24 UI (row slicer_aperture_width, <= 0.3) at four corners; the lane prints its wrong decisions by slicer and by the symbol before |
| L4 | The lane was too costly to simulate | lane: cpu_s_per_bit at every corner; README: each bench's and CI's wall time | shown: rx_demux hand-written, 351 transistors; the lane deck 1,060 transistors (from 2,154) at about 1.1 CPU s a bit; the offset bench about 6 CPU minutes a corner (from 40); wall times in the README |
| L5 | The lane sampled 0.2 UI after the centre of its own eye | lane: eye_centre_offset_steps, model_error_pct | part: the slicer's t_ap is now measured for a small input near the threshold (3 ps); the lane prints where its pooled eye is widest against the instant sampled. eye_centre_offset_steps against the model waits (signoff/pending) |
| L6 | The lane ran with no mismatch draw | lane: errors and eye rows with komrix-lane on, at every corner | waits: draws are tables (P1) in the offset bench; the lane does not run the draw yet (signoff/pending, lane-draw) |
| L7 | The VGA could not swing 0.4 Vppd linearly at ss hot, nor hold its common mode | tb_vga: vga_compression, vga_outcm at four corners | shown: output common mode held at 23/35 vdd by a loop, twice the current at 125 ohm loads into the real slicer load; compression 1.5-3.9%, common-mode error <= 15.5 mV (README's table) |
| L8 | The pending list lacked parts not yet built | reading signoff/pending against the specification | shown: signoff/pending lists the four faults, the logic and model benches, the draw in the lane, the logic's codes in the lane, the wire-load doubling and the crossed corners (read against the specification and architecture for this landing) |
| L9 | Scripts wrote circuits; notes addressed a person; the clock dummy was 2 fF | reading; tb_clkbuf phase error with the real pin load | shown: generators deleted (rx_demux and tb_demux hand-written); rx_clkbuf's dummy is a 28-fin gate pair equal to the slicer's measured clock pin (2.6 fF at tt), phase error 0.14-0.18 ps at four corners |
| P1 | A named draw gave the model and the lane different dice | one slicer's offset in its own deck and in the lane's deck within one step | shown in the offset bench: bench/draw.py keys each device's offset by the draw's name and the device's name in the lane; row offset_draw_agree (README's table). The model and lane do not use the draw yet (L6) |
| P2 | Two side-by-side lane runs from one seed repeated half the pattern | lane: positions each phase saw, 127 each | shown: the second run continues the pattern at symbol 256 with its own settling; the bench prints 127 positions a phase and fails below |
| P3 | The lane's cost was budgeted below its devices | lane: cpu_s_per_bit and the deck's device count | shown: no flip-flops in the code path (the slicer's DAC filter holds a code's effect); the lane prints `devices` (1,060) and cpu_s_per_bit |
| P4 | The drift run's supply step left the fitted span | model: drift rows with figures at every corner | part: model/fit.py fits each corner at -40, 25, 125 C and 0.665, 0.700, 0.735 V; the drift run (bench/model_run.py) gave 0 errors and 0 code steps at tt; not in the sign-off yet |
| P5 | Integer trims and dithered midpoints spent the one-step limit twice | model: drift_code_steps, both trainings' codes | part: rx_trim ends on the mean of its applied codes as a fraction, rx_levels adds fractional midpoint and trim and rounds once (tb_rx_trim); drift_code_steps 0 at tt in bench/model_run.py. A trimmed offset drifts 3.3 mV under a large draw against 1.25 (signoff/pending) |

Port and contract changes recorded here (architecture, "Leaf blocks": any change of a port):

- No port of a leaf block changed. analog/rx_lane.sp (not a cell) has a `vcm` port so that the
  bench driver, modelled AC-coupled and settled, follows the termination's common mode.
- rx_slicer keeps its `vr` pin but no longer uses it: its threshold reference is vdd through
  resistor ratios (the DAC's step is vdd/240, and vdd - vcm = 2/7 vdd). rx_bias still drives vr.
  Removing the line would change both blocks' ports; it stands on signoff/pending
  (slicer-vr-unused).
- Contract changes: the VGA's output common mode is 23/35 vdd (about vcm - 40 mV), held by its
  own loop, for headroom (L7); the slicers' inputs are AC-coupled (250 fF, 2 Mohm to 5/7 vdd,
  0.5 us), so their pairs sit at 5/7 vdd whatever common mode the VGA drives. A slicer input
  loads the VGA with 3.3-5.0 fF a side and a VGA input loads the CTLE with 25-30 fF a side; the
  benches load each block with its neighbour's measured figure (doc/datasheet.md).
- The lane-wide bias contract (a tail unit, nmos_lvt nfin=4 with its drain at 0.15 V, carries
  (vdd - vcm)/(10k*rspread); a side unit, nfin=2 at 0.2 V, carries (vdd - vcm)/(40k*rspread);
  vcm = 5/7 vdd) is written in doc/datasheet.md. rx_ctle's loads are 240*rspread, 4% below the
  contract's R_u/40, because its tails sit at 0.18-0.24 V of drain and so carry 3-7% more than a
  unit at 0.15 V; the output common mode then lands within 7.4 mV of vcm.
