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

State: built without registers. Each slicer's DAC output reaches its side pair through a filter
of 28 ns (differential), so a code whose bits arrive up to 200 ps apart moves the threshold by
less than one LSB outside the two codes' span; the rule of registering s and m at each slicer
(written here before) was not needed and was dropped, which also keeps flip-flops out of the
lane deck (review of the revised plan, P3). The transistor bench tb_slicer_code steps the code
31 -> 32 and 63 -> 64 with its bits 200 ps apart in the worst order, clocks running, and prints
code_stray_lsb: 0.20 to 0.43 LSB at the four corners (row slicer_code_stray, signoff run of
commit 631509d).

Case 2: gain searched in training but frozen in tracking
--------------------------------------------------------

Training searches the gain code; tracking then moves only the levels and the CDR. Tail currents
follow V/R, which holds swings and common modes but not gm, so the gain drifts with temperature;
a fresh training at the end of the drift run can choose the next gain code, about 12%, which
moves an outer threshold of about 33 steps by about 4 steps, against a limit of one step.

State: built in the logic, shown on a behavioural lane. rx_train keeps boost and gain through
an ordinary retraining (CTRL.TRAIN) and searches them only on a full one (CTRL.FULL, or from
reset); tb_rx_train (`make logic`) shows both. The drift row on the model (bench/model_run.py at
tt: 0 code steps) and the logic bench are not in the sign-off yet (signoff/pending,
case-gain-register).

Case 3: leaving idle is undefined
---------------------------------

Idle stops wclk, which freezes the phase code and the training state while 100 ppm of offset
moves the data by 1.6 UI a microsecond. On return to PAM4 the clocks restart far from the eye
centre, the bias is still settling, and the status still says tracking, so a host can take
wrong words as good, and the level loops update on wrong decisions.

State: built in the logic, shown on a behavioural lane. rx_regs clears the trained status on
refclk when idle is written (tb_rx_regs); leaving idle, rx_train passes WakeBias, WakeCdr and
WakeLev with the kept codes before it sets the status again (tb_rx_train, status 08, 09, 0a,
47). The logic bench on the model is not built (signoff/pending, case-idle-exit).
