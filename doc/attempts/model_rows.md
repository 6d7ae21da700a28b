# Attempts: the model's rows (loss, drift and jitter tolerance on rx_logic)

Rows: model.loss_errors and loss_symbols at 1 to 7 dB, drift_errors, drift_symbols and
drift_code_steps, jtol_errors and jtol_symbols at the seven points of the mask; every row trains
rx_logic on the model under 100 ppm and counts 10^6 symbols (2x10^6 for the drift run). The
bench is `python3 bench/lane.py --bench model` (signoff/blocks/model.toml). Each attempt below
names its runs; the measurements behind them are in the project's failure notes, "The model
bench with rx_logic".

## The cause, found on the model first

With the loop opened and the phase swept at 0.05 steps a word, the votes binned against the
model's instant from the noiseless eye's centre (a debug copy of rx_cdr on the branch
cdr-detector, fits of the second round): sign-sign Mueller-Muller, sign(e_k)(d_(k-1) - d_(k+1))
on the error slicer's phase-0 samples, has its one stable zero from 27 steps before to 16 after
the eye's centre (tt 2 dB -27, 3 dB -15, 4 dB -3, 6 and 7 dB +16; ss_0v665_m40c 7 dB -20;
ff_0v735_m40c 7 dB +16). The post-cursor share saturates at +-1.4 to 1.7 a voting word across
the whole eye with the sign of the trained boost's residual first post-cursor, and the
pre-cursor share is flat near zero until 8 to 12 steps past the centre (a causal pulse). A lock
at the eye's edge leaves no room for the mask's SJ and slips a UI at the low-frequency points.

## Attempt 1: the boost walk, probes and two tracking gears (rtl 3349df9)

Acquisition at boost 3, the boost search a walk of one code a step scored by two eye probes
10 steps either side of the lock point, a runaway check and two tracking gears. Run: tt fit
of `python3 model/fit.py --standalone tt_0v70_25c --points all` (47b64b3's tree), `python3
bench/model_run.py --vdd 0.70`: 0 errors at 1 to 7 dB, at 9.6 MHz and in the drift run; 9,816
errors at 0.16 MHz, 740,962 / 120,560 / 66,970 at 0.64, 1.6 and 4 MHz, 27,854 at 24 MHz and
2,107 at 100 MHz (lock 10 and 11 steps from the centre). At ss_0v665_m40c (its fit, `--vdd
0.665`): 1 dB did not train, 5 and 6 dB slipped (135,082 and 751,999), every jitter point
failed (8,331 to 179,195). Misses because the lock point is Mueller-Muller's zero, off the
centre by the loss's and boost's amount.

## Attempt 2: a centring bias from the probes, and the acquisition integrator (rtl 7d15aa0)

A lock-point bias learned from the probes (CentreMargin 3): the 24 and 100 MHz points fell to
17 and 0 errors but 2 and 5 dB broke (67,553 and 137,693), because where the detector's mean
is flat one bias unit moves the lock 10 steps or more. Acquisition's integral gain 1/1024
(7d15aa0) stopped a burst after an eye probe from slipping tracking: on the second round's
fits, rows with 0 errors (loss and drift, 8 a corner) tt 4, ss_0v665_m40c 2, ff_0v735_m40c 4,
ss_0v665_125c 5; jitter rows failed at every corner. The CI run of 14cb1cd (`signoff run
signoff/komrix.toml`, clean clone) gave the figures on signoff/pending.

## Attempt 3: the pre-cursor share against a trained target (branch cdr-detector)

Tracking and settling on the pre-cursor's share alone against fixed targets of 1/4 and 1/2
(bd092d3, reverted in b81961b): Settle failed at 2, 4, 5 and 7 dB at tt; with the share in
Track only at the low gear's gains every loss row at tt slipped (136,767 to 612,696 errors).
Misses because the share is flat near zero through the early half of the eye, so its zero
with a target sits 9 to 17 steps late, past which the loop slips at the late edge.

## The measurement at every boost code (branch cdr-boost, this issue's fourth round)

Loop opened in Track, the phase swept at 13/256 step a word, boost held through rx_regs'
override and gain searched, 10^6 symbols with 100 ppm, 2 mV rms noise and 0.01 UI rms RJ, votes
binned against the instant from the model's noiseless scan's centre (the debug copy of rx_cdr on
534b004); tt at 1-7 dB by boost 0-15, ss_0v665_m40c at 2, 4 and 7 dB by boost 0-15; fits of
af15473 under the draw komrix-lane (`python3 model/fit.py --standalone CORNER --points all
--draw komrix-lane`). No boost code at any loss gives Mueller-Muller a stable zero within a few
steps of the centre: every code that opens the eye leaves h(1) nearly flat across the eye (the
CTLE's shelf one UI after the peak; tt 6 dB boost 1: +3.3 to +5.5 mV over -10..+4 steps), one
code moves h(1) at the centre by 13 to 25 mV, and where h(1) does cross zero inside the eye (tt
5 dB boost 1) the crossing is an unstable zero. Stable zeros: late edge +9 to +31 steps when
under-equalised, early edge -14 to -30 when over-equalised. With the boost held from
acquisition, every loss has a code with no error in 10^6 at tt and ss_0v665_m40c, each locked
6 to 19 steps from the centre, and Centre's probes do not tell that code from its neighbour.

## Attempt 4: the boost chosen at the sign change of the post-cursor share (cdr-boost 2a03994, reverted in 07d3837)

rx_train walked one code at a time from the acquisition code toward the share's sign change
(above 1/4 a symbol read as under-equalised) and kept the better of the two codes about it by
the worse probe. Rows (`python3 bench/model_run.py --fit build/work/fits4/fit_CORNER.txt --vdd
V --jobs 2`, fits of af15473): tt loss 666,502 / 0 / 675,300 / 453,149 / 19 / 0 / 0 at 1-7 dB,
jitter points 5,827 to 173 (100 MHz), drift 0; ss_0v665_m40c 18,078 / 0 / 468,410 / 692 /
176,102 / 10,962 / 10,807, drift 147,230. Misses because the share's side is read at a lock that
itself slides after training (a false frequency lock: the integrator takes the plateau's
one-sign votes), and the two codes about the change are not told apart by the probes.

## Attempt 5: the low gear's integrator held near its acquired value (cdr-boost 3703ce1, reverted in 755e10d)

The low gear's integrator kept within 0.05 steps a word of its value at the end of acquisition,
a runaway returning to the low gear: at tt the slide after training fell from 20-33 to 3-9 UI
per 5 us at 2-4 dB but did not stop (the acquired frequency was already wrong: +0.06 steps a
word against -0.20); loss rows 297,929 / 351,017 / 252,781 at 2-4 dB, unchanged at 5-7 dB; 1 dB
did not train.

## Attempt 6: Mueller-Muller on the error slicer at its own instant (branch cdr-eclk, merged)

The error slicer (slicer 12, still on phase-0 symbols and stepped through the levels) takes its
own clock, phase 0's delayed by rx_logic's eoff (1/64 UI a step); Mueller-Muller is unchanged,
sign(e_k)(d_(k-1) - d_(k+1)), d at the data instant and e at the error slicer's, so the loop
holds the error slicer on Mueller-Muller's zero and the data instant sits eoff before it. The
error slicer time-shares level slots (at the data instant, for the data thresholds), timing
slots (at eoff, against levels estimated there) and score slots (rx_train's eye scans across
+-48 steps, the phase code held). rx_train scores each boost code by its scanned eye's open
width and sets eoff from the scanned centre. Loop open, eoff trained (a debug copy of rx_cdr
and rx_levels on 7e88751, fits of af15473): the stable zero within a step of the centre at tt
1, 3 and 7 dB, with restoring votes of 0.12 to 0.65 a word on both sides over 22 to 30 steps.
Rows (`python3 bench/model_run.py --fit build/work/fits4/fit_CORNER.txt --vdd V --rows
loss,jtol,drift --jobs 2`, branch b1aee7f): 0 errors at every loss at tt, ss_0v665_m40c and
ff_0v735_m40c, and at ss_0v665_125c but 2 dB (670,646: boost 3 chosen, the eye closed at the
lock); drift 0 at tt and ff (1 step), 75,029 errors and 2 steps at ss_0v665_m40c (the loop runs
off in Settle, before the ramp), 15,682 and 3 steps at ss_0v665_125c; the jitter points at 0.16
to 4 MHz slip a UI at every corner (1.0 to 2.6 x 10^5 errors), 9.6 to 100 MHz clean at tt. The
low-frequency points miss because the loop's slew is short of the mask's 6.0e6 UI/s: with half
the error slicer's slots voting, about 0.75 votes a word, and doubling the high gear changed
nothing. Training from reset takes 77 to 88 us (eight boost scans of about 3 us and two
centring scans), against the 20 us stretch row that the probe-based training met.
Eleven variants of the scans, the scores, the level settling and the gears were tried on the
way, each with its rows in the project's failure notes ("rx_cdr with the error slicer's own
instant").
