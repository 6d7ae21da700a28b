# KOMRIX review table

The findings R1 to R11 of the design review of the plan (design review, the table of findings),
each with the test or run that shows it fixed and its state. "Shown" means the named run was made
and its figure is in the table of results or on signoff/pending; "waits" means the part that
holds it is not built yet.

| | Finding, in short | Test or run that shows it | State |
|---|---|---|---|
| R1 | CDR latency times slew makes a limit cycle as wide as the eye | logic bench: latency and wander at tt without SJ; model: jtol_wander_ui at each point | waits: rx_cdr, the logic bench and the model come with the next issue (signoff/pending) |
| R2 | Boost and gain searched before the CDR or the levels ran | logic bench from eight named starting phases with 100 ppm; model rows | waits: rx_train and the model (next issue). The lane bench's own code choice (bench/lane.py header) stands in for now |
| R3 | Control logic on the clock that idle stops and the CDR moves | logic bench: idle, then PAM4, then retrain; reset in each training state | waits: rx_regs, rx_train (next issue) |
| R4 | The slow corner was only hot | every lane, offset and block row runs at ss_0v665_m40c (a corner of the lock) | shown: `signoff run signoff/komrix.toml` runs every row without a corner list at all four corners, ss_0v665_m40c included |
| R5 | Model instant lacked clock-buffer and aperture delays | lane: eye_centre_offset_steps and model_agreement | part shown: the lane bench measures the clock buffers' insertion delay and the slicer's aperture at each corner and sets the phase from them; tb_clkbuf prints the insertion delay per corner, temperature and supply. eye_centre_offset_steps and model_agreement wait for the model |
| R6 | A code's millivolts differed between slicers and drifted | slicer bench: LSB drift; offset bench: LSB matching; the drift row | part shown: tb_slicer's lsb_drift_pct and offset's lsb_match_pct rows run at every corner (state in the results table and signoff/pending); the drift row waits for the model |
| R7 | Six magnitude bits could not give both range and resolution | offset bench: step_mv, range, each slicer's threshold error at its operating codes | run: rx_slicer has seven magnitude bits; tb_slicer prints lsb_mv and range_mv, offset prints step_mv and thr_err_mv at every corner (state in the results table and signoff/pending) |
| R8 | Kickback budgeted for one slicer while three or four fire | lane: kickback_mv (<= 2 mV, row lane_kickback); tb_slicer: kickback_mv (<= 0.5 mV a slicer) | run at every corner (state in the results table) |
| R9 | Two PRBS7Q periods show each phase only half the pattern | lane: symbols >= 508 and the pooled eye | shown: the lane counts 512 symbols after 24 settling ones, and pools the four phases per eye, each at its own slicer's instant (bench/lane.py) |
| R10 | Height and width budgets spent the same eye | model: the opening at the worst instant for each jitter point | waits: the model (next issue) |
| R11 | A fixed bias current with a 15% resistor spread moves every output common mode | CTLE and VGA benches print the output common mode at every corner and at rspread 0.85 and 1.15 | shown: rows ctle_outcm and vga_outcm carry `at = {rspread = [0.85, 1.0, 1.15]}` and run at all four corners; rx_bias's tails scale as V/R through a replica resistor |

Port and contract changes recorded here (architecture, "Leaf blocks": any change of a port):

- No port of a leaf block changed. analog/rx_lane.sp (not a cell) has a `vcm` port so that the
  bench driver, modelled AC-coupled and settled, follows the termination's common mode.
- The lane-wide bias contract (a tail unit, nmos_lvt nfin=4 with its drain at 0.15 V, carries
  (vdd - vcm)/(10k*rspread); a side unit, nfin=2 at 0.2 V, carries (vdd - vcm)/(40k*rspread);
  vcm = 5/7 vdd) is written in doc/datasheet.md. rx_ctle's loads are 240*rspread, 4% below the
  contract's R_u/40, because its tails sit at 0.18-0.24 V of drain and so carry 3-7% more than a
  unit at 0.15 V; the output common mode then lands within 7.4 mV of vcm.
