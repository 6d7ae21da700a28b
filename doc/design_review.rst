Second review of the plan: the cases and what became of them
=============================================================

The cases came from a second reading of the plan and the specification, with nothing simulated
(issue "Cases from a second review of the plan"). Each is restated here in the project's own
words, with its state. A case that is not built yet carries its rule into the description of
the part that will hold it, and stands on signoff/pending until that part is built and a run
shows it.

Case 1: threshold codes change bit by bit under live data
---------------------------------------------------------

While tracking, a level loop moves a slicer's threshold code by one step. Across a carry (31 to
32) six bits of m change; they come from routed 500 MHz logic straight into a slicer that
decides every 250 ps, so for one decision the slicer can see a code made of old and new bits
(code 0 in the worst case) and misread a symbol. The model changes the threshold at once and
the transistor lane runs with fixed codes, so no row of the plan can see it.

State: not built yet. The slicers' code inputs are static in this issue (the lane bench drives
them from DC sources), and the logic that moves them (rx_levels, rx_train) comes with the next
issue. Rule carried into the description of the slicer's code path (doc/datasheet.md, "Code
inputs"): s and m are registered at each slicer on its own clock phase, so that all eight bits
change together while the slicer precharges, and the path from wclk to those registers is
constrained so that one edge takes the whole code. The transistor bench that shows it steps a
code across 31/32 under live data. Pending row: case-code-register.

Case 2: gain searched in training but frozen in tracking
--------------------------------------------------------

Training searches the gain code; tracking then moves only the levels and the CDR. Tail currents
follow V/R, which holds swings and common modes but not gm, so the gain drifts with temperature;
a fresh training at the end of the drift run can choose the next gain code, about 12%, which
moves an outer threshold of about 33 steps by about 4 steps, against a limit of one step.

State: not built yet (rx_train, rx_levels and the model's drift run come with the next issue).
Rule carried into the description of rx_train (doc/datasheet.md, "Training"): the gain is a
register setting, searched only on request and kept through ordinary retraining, and the swing
at the slicers is budgeted over temperature and supply at that fixed gain. Pending row:
case-gain-register.

Case 3: leaving idle is undefined
---------------------------------

Idle stops wclk, which freezes the phase code and the training state while 100 ppm of offset
moves the data by 1.6 UI a microsecond. On return to PAM4 the clocks restart far from the eye
centre, the bias is still settling, and the status still says tracking, so a host can take
wrong words as good, and the level loops update on wrong decisions.

State: not built yet (rx_regs, rx_train and the refclk domain come with the next issue). Rule
carried into the description of rx_regs and rx_train (doc/datasheet.md, "Training"): entering
idle clears the trained status from refclk; leaving it waits for the bias, reacquires the CDR,
then the levels from the kept codes, and only then sets the status. Pending row: case-idle-exit.
