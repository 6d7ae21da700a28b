# KOMRIX review table

The findings of the project's reviews, each with the test or run that shows it fixed and its
state: R1 to R11 (design review of the plan), the cases 1 to 3 of the second review (details in
doc/design_review.rst), L1 to L9 (review of the first landing), P1 to P5 (review of the
revised plan) and T1 to T10 (review of the third landing). "Shown" means the named run was made and its figure is in the README's table, the
datasheet or on signoff/pending; "part" says which part is shown and which is not; "waits" means
the part that holds it is not built yet.

| | Finding, in short | Test or run that shows it | State |
|---|---|---|---|
| R1 | CDR latency times slew makes a limit cycle as wide as the eye | logic bench: latency and wander at tt without SJ; model: jtol_wander_ui at each point | part: the logic bench (bench `logic`, rx_logic on the nominal model) measures latency 2.75 words (limit 3) and wander 0.058 UI p-p without SJ (limit 0.06), the CI run of be5eb91 (`bash .ci/run` on a clean clone); the model bench prints jtol_wander_ui at each point: about 1 UI where the loop slips below 9.6 MHz (jtol rows, signoff/pending). `make unit` keeps tb_rx_cdr_latency and tb_rx_cdr on a behavioural lane |
| R2 | Boost and gain searched before the CDR or the levels ran | logic bench from eight named starting phases with 100 ppm; model rows | shown on the model: rx_train trims, acquires the CDR and the levels at mid codes, then scores each boost code by the eye its error-slicer scans find with both loops running, then gain, then centres the data instant; the logic bench trains from eight named starting phases under 100 ppm without error (the CI run of ab5a535 (`signoff run signoff/komrix.toml` on a clean clone)); every model row trains under 100 ppm with its SJ |
| R3 | Control logic on the clock that idle stops and the CDR moves | logic bench: idle, then PAM4, then retrain; reset in each training state | shown on the model: the logic bench resets rx_logic in each training state and replays those runs four-state in Icarus (no unknown output), and runs idle, then PAM4, then retrain (passes), the CI run of ab5a535 (`signoff run signoff/komrix.toml` on a clean clone); the reset in Track is not reached with boost and gain overridden to 8 (the training turns between Centre and Settle; logic_failures on signoff/pending) |
| R4 | The slow corner was only hot | every lane, offset and block row runs at ss_0v665_m40c (a corner of the lock) | shown: `signoff run signoff/komrix.toml` runs every row without a corner list at all four corners, ss_0v665_m40c included |
| R5 | Model instant lacked clock-buffer and aperture delays | lane: eye_centre_offset_steps and model_agreement | shown: the model's instant is code * UI/64 + t_clk,k + t_ap with the fitted clock buffers (pe's too) and the small-input aperture, the draw's clock skews in it; the lane places its bench clock by the model's t_ref and prints eye_centre_offset_steps, model_delay_error_ps and model_delay_error_e_ps (README's table, the CI run of ab5a535 (`signoff run signoff/komrix.toml` on a clean clone)) |
| R6 | A code's millivolts differed between slicers and drifted | slicer bench: LSB drift; offset bench: LSB matching; the drift row | part shown: tb_slicer's lsb_drift_pct and offset's lsb_match_pct rows run at every corner (state in the results table and signoff/pending); the drift row waits for the model |
| R7 | Six magnitude bits could not give both range and resolution | offset bench: step_mv, range, each slicer's threshold error at its operating codes | run: rx_slicer has seven magnitude bits; tb_slicer prints lsb_mv and range_mv, offset prints step_mv and thr_err_mv at every corner (state in the results table and signoff/pending) |
| R8 | Kickback budgeted for one slicer while three or four fire | lane: kickback_mv (<= 2 mV, row lane_kickback); tb_slicer: kickback_mv (<= 0.5 mV a slicer) | run at every corner (state in the results table) |
| R9 | Two PRBS7Q periods show each phase only half the pattern | lane: symbols >= 508 and the pooled eye | shown: the lane counts 512 consecutive symbols in two runs (P2), prints the positions each phase saw (127 of 127 at every corner) and pools the four phases per eye, each at its own slicer's instant (bench/lane.py) |
| R10 | Height and width budgets spent the same eye | model: the opening at the worst instant for each jitter point | part: the model bench prints opening_2d_mv at each jitter point at every corner (37-62 mV at tt where the loop holds, the CI run of ab5a535 (`signoff run signoff/komrix.toml` on a clean clone)); negative where the loop slips (jtol rows, signoff/pending) |
| R11 | A fixed bias current with a 15% resistor spread moves every output common mode | CTLE and VGA benches print the output common mode at every corner and at rspread 0.85 and 1.15 | shown: rows ctle_outcm and vga_outcm carry `at = {rspread = [0.85, 1.0, 1.15]}` and run at all four corners; rx_bias's tails scale as V/R through a replica resistor |
| Case 1 | Threshold codes change bit by bit under live data | a transistor bench steps the code 31->32 and 63->64, bits up to 200 ps apart in the worst order, clocks running | shown for the data slicers: the DAC's output is filtered (34-45 ns at the four corners, no flip-flops, no strobe); tb_slicer_code prints code_stray_lsb 0.16-0.36 LSB at the four corners (row slicer_code_stray, <= 1; `signoff sim signoff/komrix.toml tb_slicer_code --corner C` on branch slicer-settle, 07fe813) and at the eleven crossings (doc/crossed_corners.md). The error slicer's fast ladder follows a wrong code for its 200 ps (its stray 20-25 LSB, printed): rx_levels discards the words in which it decays (T1) |
| Case 2 | Gain searched in training, frozen in tracking | logic bench: a gain kept through retraining; drift row | shown on the model: the logic bench's gain_kept case: an ordinary retraining (CTRL.TRAIN) keeps boost and gain at every refclk cycle, a full one (CTRL.FULL) searches them; the drift row prints both trainings' boost and gain |
| Case 3 | Leaving idle is undefined | logic bench: idle, then PAM4, then retrain | shown on the model: the logic bench's idle_pam4_retrain case: idle by register write stops clk2g (en low), the PAM4 write lands, the lane wakes through WakeBias, WakeCdr, WakeLev to tracking with the kept codes (each data slicer within its dither step), then retrains |
| L1 | The slicer's threshold was a clocked current into integrating nodes, its weights fin ratios | tb_slicer: slicer_lsb, slicer_range, slicer_lsb_drift at four corners; offset: trim_step, offset_lsb_match, offset_trimmed under the four draws | part: rx_slicer rebuilt: a side pair equal to the input pair on its tail, its gates on two complementary R-2R ladders (vdd/240 a step, a ratio of ideal resistors); LSB, range and steps met (README's table); slicer_lsb_drift counts the LSB's move in mV, which follows vdd - vcm by design and misses 3% (signoff/pending) |
| L2 | The slicer regenerated too slowly | tb_slicer: slicer_resolve, slicer_hold at four corners; the lane's figures at ss_0v665_m40c | shown: no integration capacitors; resolve 37-66 ps over the four corners (59 ps at ss_0v665_m40c, the goal 60), q held; the lane bench prints its figures at ss_0v665_m40c |
| L3 | The slicer's decision spanned 0.7 UI of its input | lane: lane_errors 0 at every corner with the error table; tb_slicer: aperture width | shown: aperture width 0.14-0.24 UI (row slicer_aperture_width, <= 0.3) at four corners; the lane prints its wrong decisions by slicer and by the symbol before |
| L4 | The lane was too costly to simulate | lane: cpu_s_per_bit at every corner; README: each bench's and CI's wall time | shown: rx_demux hand-written, 351 transistors; the lane deck 1,289 transistors (the slicers' ladder drivers included); its counted runs on edge-free bench sources (31% fewer time points); 0.55 CPU s a bit at three corners and 0.68 at ff_0v735_m40c, whose largest step is 1.5 ps (the latches regenerate with a 1.8-2.0 ps time constant), every corner side by side; the whole CI 17.3 minutes and 96.2 CPU minutes (the CI run of 58fc01c, `/usr/bin/time -v bash .ci/run` on a clean clone, 8 cores). The same counts read 2.3 to 2.5 times the CPU seconds in the CI run of 16b01cf |
| L5 | The lane sampled 0.2 UI after the centre of its own eye | lane: eye_centre_offset_steps, model_error_pct | part: the model's t_ap is a 20 mV step's near the threshold and its window the fitted impulse sensitivity; the lane prints eye_centre_offset_steps against the logic's instant (row lane_eye_centre_offset, printed) and model_error_pct (row model_agreement, unmet at the slow corners: signoff/pending) |
| L6 | The lane ran with no mismatch draw | lane: errors and eye rows with komrix-lane on, at every corner | shown: the lane runs with the draw komrix-lane on every transistor of its decks (1,101), keyed by the device's name in the lane (bench/draw.py), trained by rx_logic on the model fitted under the same draw; rows as in the README's table |
| L7 | The VGA could not swing 0.4 Vppd linearly at ss hot, nor hold its common mode | tb_vga: vga_compression, vga_outcm at four corners | shown: output common mode held at 23/35 vdd by a loop, twice the current at 125 ohm loads into the real slicer load; compression 1.5-3.9%, common-mode error <= 15.5 mV (README's table) |
| L8 | The pending list lacked parts not yet built | reading signoff/pending against the specification | shown: signoff/pending lists what is not met and what is not built (the layout fault, the wire-load doubling), read against the specification and architecture for this landing |
| L9 | Scripts wrote circuits; notes addressed a person; the clock dummy was 2 fF | reading; tb_clkbuf phase error with the real pin load | shown: generators deleted (rx_demux and tb_demux hand-written); rx_clkbuf's p0..p3 each drive three slicer pins since the error slicer moved to its own chain pe, whose dummy is sized by delay against two real slicer pins and the demux's pin; tb_clkbuf loads the chains with real slicers: phase error 0.006-0.012 ps and pe's skew within 0.007 ps at four corners (tb_clkbuf, branch eclk-analog's runs, doc/failures.md) |
| P1 | A named draw gave the model and the lane different dice | one slicer's offset in its own deck and in the lane's deck within one step | shown: the offset bench's offset_draw_agree (one slicer alone and among thirteen, 0 mV) and the lane's offset_draw_lane_mv (the error slicer's threshold in the lane deck against the fit's own deck: 0.46-0.87 of a step at three corners in bench/lane.py's runs of 468f3d3; at ss_0v665_125c the error slicer sat at the top level and was not bracketed) |
| P2 | Two side-by-side lane runs from one seed repeated half the pattern | lane: positions each phase saw, 127 each | shown: the second run continues the pattern at symbol 256 with its own settling; the bench prints 127 positions a phase and fails below |
| P3 | The lane's cost was budgeted below its devices | lane: cpu_s_per_bit and the deck's device count | shown: no flip-flops in the code path (the slicer's DAC filter holds a code's effect); the lane prints `devices` (1,101) and cpu_s_per_bit |
| P4 | The drift run's supply step left the fitted span | model: drift rows with figures at every corner | shown: the model bench fits each corner at -40, 25, 125 C and 0.665, 0.700, 0.735 V under the draw and runs the drift row at every corner: 0 errors and 1 code step at tt, ss_0v665_m40c and ff_0v735_m40c, 1,106 errors and 2 steps at ss_0v665_125c (the CI run of ab5a535 (`signoff run signoff/komrix.toml` on a clean clone); signoff/pending) |
| P5 | Integer trims and dithered midpoints spent the one-step limit twice | model: drift_code_steps, both trainings' codes | part: rx_trim ends on the mean of its applied codes as a fraction, rx_levels adds fractional midpoint and trim and rounds once. A trimmed offset drifts up to 7.1 mV over -40/25/125 C under the draw alder at tt against 1.25 (row offset_trimmed_drift, signoff/pending). Attempt 3, a double-tail comparator, brought it to 2.06 mV (tt) to 3.19 mV (ss_0v665_125c) (`signoff sim signoff/komrix.toml offset --corner C` on branch slicer-drift, 9540dd3) but its first decision from rest failed the model fit at 125 C, 0.665 V, so it was not kept (doc/attempts/slicer-offset-drift-draws.md). drift_code_steps reads 3 at tt (T2) |
| T1 | The error slicer's threshold could not follow its slots; the model moved thresholds at once | tb_slicer_code: settling of the largest level step, error and data slicer, at every corner; the fit carries tau; the model's rows with it | shown: the error slicer (Xs12) has a ladder of 0.0095 times the data slicers' impedance on local drivers (rx_slicer's parameter ladder_scale); its threshold settles to half a step after the L0 -> L3 step (104 steps) in 1.71-3.21 ns at the four corners and 1.71-2.96 ns at the eleven crossings, within rx_levels' two guard words (row slicer_error_settle, <= 4 ns; tb_slicer_code on 07fe813; the crossings in doc/crossed_corners.md); the data slicers keep 34-45 ns (case 1). model/fit.py measures both time constants from a deck of one slicer with the lane's instance parameters (34.5 and 0.41 ns at tt, 45.2 and 0.55 ns at ss_0v665_m40c), and the model passes every threshold through its slicer's filter. rx_trim's saturation test waits for the filter (coarse lead 5.3 steps at 48 ns); tb_rx_trim with the filter at 24 and 48 ns: every trim within 0.156 step of its offset (`make logic`) |
| T2 | The model's offsets did not drift with temperature | model bench: each slicer's offset at the three temperatures; drift rows at every corner | part: the fit measures the draw's per-slicer offsets and LSBs at -40, 25 and 125 C and at the supply ends, the model interpolates them, and the model bench prints each slicer's offsets and the largest trimmed moves (rows model_trim_move_hot and model_trim_move_span: 4.20 and 7.08 mV at tt under komrix-lane, 5.29 and 8.25 mV at ss_0v665_m40c; `signoff sim signoff/komrix.toml model --corner C` at 81a69be; 1.36 and 2.48 mV at tt with the double-tail comparator, not kept). drift_code_steps reads 3 at tt with either comparator, so the slicers' drift is not its main part there: the fresh training's thresholds sit 1-3 steps above the tracked ones on nearly every slicer alike (signoff/pending) |
| T3 | The runaway check restores a wrong "good" integrator | logic bench: a case started from a wrong-sign integrator; model jtol rows | waits: main's rx_cdr still returns a runaway to good_q. The branch s17-loop restores no value, clears the integrator on a slip and checks its frequency in every state, with the logic bench's wrong_sign_integrator case; backed out of main in a94f31f with its partner branch after the merged loops' four-state replay hung (doc/failures.md, "The loops of s17-loop and s17-train on main"). On main the jtol rows miss at 0.16-4 MHz at every corner (the CI run of 58fc01c; jtol_errors on signoff/pending) |
| T4 | Boost and Gain hold a stale integrator while the scans starve the proportional path | logic bench: the instant's slip during training, with a limit; model rows | waits: main's rx_train holds the integrator through Boost and Gain. The branch s17-train holds it only across a code change and its settling, at its low-pass mean, with every other slot a timing slot while scoring, and its logic bench fails a case that slips more than 1 UI; backed out of main in a94f31f with its partner branch after the merged loops' four-state replay hung (doc/failures.md, "The loops of s17-loop and s17-train on main"). On main the loss and jtol rows miss at the slow corners (the CI run of 58fc01c; signoff/pending) |
| T5 | A false frequency lock at the acquisition clamp is never caught, and Settle's retry keeps it | logic bench: reset_track passes; a case with a false frequency planted by the stimulus | waits: on main reset_track fails in Settle (status 86, statuses 0b and 06 alternating) before Track, 1 of the logic bench's 18 cases (the CI run of 58fc01c; logic_failures on signoff/pending). The branches s17-loop and s17-train require no slip for lock_o, restart acquisition from a closed eye in Settle and add the false_frequency case; backed out of main in a94f31f with its partner branch after the merged loops' four-state replay hung (doc/failures.md, "The loops of s17-loop and s17-train on main") |
| T6 | The loop cannot slew at the mask | tb_rx_cdr: a ramp of 1.2 steps a word and a step's overshoot; model jtol rows, also with the SJ after training | waits: on main the jtol rows read 130,684 / 100,941 / 138,927 / 63,278 / 111 / 0 / 0 at tt and miss at 0.16-4 MHz at every corner (the CI run of 58fc01c). The proportional path's slew is Kp times the detector's net vote, 0.20-0.42 vote units a word while the loop lags, so 1.2 steps a word from it alone needs a gain whose wander the eye cannot hold: reported against the architecture's rx_cdr line, neither eased. The type-2 high gear of the branch s17-loop read 69,533 / 112,525 / 120,603 / 16,619 / 0 / 0 / 0 at tt (the CI run of 16b01cf) and was backed out (doc/attempts/cdr-jtol-slope.md, cdr-jtol-type2.md) |
| T7 | A kick is lost while eoff returns | unit bench of rx_cdr: a kick with eoff 20 moves the loop half a UI | waits: main's rx_cdr replaces the kick's step while eoff returns. On the branch s17-loop the two add within the slew, and tb_rx_cdr read 31.9 steps for a kick with eoff 20 (32.25 asked, `make logic` on that branch); backed out of main in a94f31f with its partner branch after the merged loops' four-state replay hung (doc/failures.md, "The loops of s17-loop and s17-train on main") |
| T8 | The training's outcome turns on small changes of the fitted responses | model rows at every corner with the chosen codes, the scanned eye and the lock's distance from its centre; the half-dB sweep | part: every model row prints boost, gain, the eye at the lock and at its centre and the lock's distance (the CI run of 58fc01c), and `make sweep-loss` records the half-dB points (doc/sweep_loss.md: 4 of 39 miss). On main the loss rows read 228,730 and 110,662 errors at 1 and 3 dB at ss_0v665_125c and 176,189 at 3 dB at ss_0v665_m40c (the CI run of 58fc01c). The margin-scored training of the branch s17-train read 0 at every loss at tt and ss_0v665_125c (the CI run of 16b01cf, merged) and was backed out with s17-loop |
| T9 | The word clock fed data, so the flow balanced its tree against clk2g | flow bench | part: rx_deser's wclk comes from a flip-flop of its own that drives only the clock tree (a redundant reset term keeps synthesis from merging it with the counter's bit, which feeds the count and the part-word select); `flow/run.sh` on the rtl of this change: the tree builder finds wclk's net with 2,096 sinks beside clk2g's 191 and refclk's 640. A copy that toggled on its own output (the flop's output net also fed its XOR) made the clock tree step end on a segmentation fault, twice. The crossing's multicycle paths were already in the SDC; slack, routing and the flow's run time wait for the flow's issue |
| T10 | The model's agreement shown on the project's channel only | a second channel with a reflection, four corners, recorded | waits: not run |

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
- Contract change (no port): rx_bias's nb_ctle line now biases CTLE tail units of 48 fins
  (nmos_lvt, drain at 0.15 V, the same unit current) and sits at about 0.23 V at tt (0.196-0.264
  V over the corners), so that the CTLE's tails keep their output resistance at R -15% (the
  crossed corners, doc/crossed_corners.md). analog/behavioural/rx_bias.sp still describes the
  4-fin unit; it is the behavioural view the lane was first closed on, not used by any bench of
  the sign-off.
- Contract change (no port): the slicer's side-pair gates sit on 250 fF to vss, as the input
  pair's, so its threshold equals the DAC's output (step vdd/240) and the code filter is 33 ns
  in differential and common mode (was 28 ns and 2.7 ns); its SR latch is static (nmos and pmos
  keepers), so q holds low as well as high through the cycle against the demux's charge sharing
  (47 devices a slicer).
- Port change: rx_clkbuf gains the input cke and the output pe (ports `ck0 ck90 ck180 ck270
  cke en p0 p1 p2 p3 pe vdd vss`), a fifth chain like the phases', so that the error slicer
  (slicer 12) has its own clock, the bench's ck0 delayed by rx_logic's eoff; p0..p3 now each
  drive three slicer pins and the demux's pin, so the phase-balance dummies on p1..p3 are gone,
  and pe carries a dummy equal by delay to what p0 carries more. analog/rx_lane.sp gains the
  port cke after ck270 and puts slicer 12 on pe. rx_logic gains the output eoff_o[7:0] (1/64 UI
  a step, signed) and the model the input eoff_i[7:0]. Reason: on this lane no baud-rate
  statistic taken at the data instant has a zero near the eye's centre (doc/failures.md, "The
  model bench with rx_logic"; doc/attempts/model_rows.md); Mueller-Muller stays the detector,
  now on the error slicer's own instant, and the data instant sits eoff from Mueller-Muller's
  zero, at the eye's centre that rx_train's scans find. New row clkbuf_pe_skew (pe against p0
  with cke = ck0, within the clocks' 1 ps phase-error budget).
- Contract change (no port): rx_slicer takes the subcircuit parameter ladder_scale (1 by default,
  the data slicers); analog/rx_lane.sp sets 0.0095 on the error slicer Xs12, whose ladders then
  draw 0.20-0.32 mW (review T1). Both ladders of every slicer now hang on local drivers, 61
  transistors a slicer (was 47). Benches that write their own slicer instances (the offset
  bench, the model fit) take each instance's parameters from analog/rx_lane.sp.
