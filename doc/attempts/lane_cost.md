# Attempts: the lane bench's CPU cost

Target (issue "The slicers' thresholds", part 5): the whole CI within 200 CPU minutes, so the
lane bench at most about 1,150 CPU s a corner at tt_0v70_25c and both ss corners and 1,600 at
ff_0v735_m40c (`signoff sim signoff/komrix.toml lane --corner C`, one corner at a time), with
every lane figure within the run-to-run physics of the CI run of be5eb91 (eye height 1.5 mV,
width one 1/64 UI step, 0 errors in 512, kickback 0.3 mV, model_error_pct 2 points, energy 2%).
This is a budget of the CI, not a locked row. The measurements are in doc/failures.md, "The
lane bench's cost".

## The bound

The counted runs are 83% of the bench, and their cost is the product of three counts. At
tt_0v70_25c run A takes 9,396 time points (every step at the 2 ps largest step but a few after
rejected steps), 4.07 Newton iterations a point and 1,289 transistors in each iteration, about
12 us of CPU for each transistor's evaluation on the shared machine (1,198 CPU s for the two
runs at 7e70768). To reach 1,150 CPU s beside the fit, operating point, training and clock runs
(238 CPU s there), the counted runs must take about 910 CPU s, 24% less. No lever below gives
that at tt.

## What was tried

| Lever | Bound or measured count | Outcome |
|---|---|---|
| 1. The data slicers without the P ladder's drivers (168 of 1,289 devices) | 13% fewer transistor evaluations | not made: signoff's netlist moves `.if`, `.else` and `.endif` ahead of every element of a subcircuit, so all devices stay in both instances (read with signoff's reader on a test cell) |
| 2. Clock and kickback runs of 1.5 ns (were 2) | the kickback still falls 0.02 mV each 0.25 ns; 1.1-1.5 ns reads the 2 ns figure at every corner | made: 25% of those runs |
| 3a. Breakpoints at every phase clock's 50% rise, 2.5 or 3 ps largest step (tt) | 976 and 854 time points against 1,029 on a 2 ns deck | not made: v(vop,von) at the instants 1.77 and 3.23 mV rms from a 1 ps run, against 1.09 for today's 2 ps |
| 3b. The same at 2 ps (tt) | 1,152 time points | not made: 0.97 mV rms, for 12% more points |
| 3c. ff_0v735_m40c at 2 ps with breakpoints | 1,153 time points against 2,011 at 1 ps | not made: it ran through, but 2.06 mV rms (7.3 mV at most) from a 0.5 ps run |
| 3d. ff_0v735_m40c at 1.5 ps, no breakpoints | 1,354 time points, 5,249 iterations against 2,011 and 7,244 | made: 0.44 mV rms (1.03 at most) from a 0.5 ps run; 1 ps itself is 0.30 (0.79) |
| 3e. ss_0v665_m40c at 2.5 ps | 851 time points | not made: 2.95 mV rms from a 1 ps run, one decision of 104 changed |
| 4. The counted runs' tail, 1.0 ns after the last symbol (was 1.5) | the last needed word 0.65 to 0.79 ns after the last symbol at every corner | made: 2.6% of those runs |

## Why it misses

The time points are held by accuracy, not by Gear's stability, at every corner but
ff_0v735_m40c: v(vop,von) at the instants moves by more than the eye's 1.5 mV as soon as the
largest step passes 2 ps (tt, ss) or 1.5 ps (ff). The transistor count can fall by 13% only if
the error slicer becomes a subcircuit of its own name (or signoff keeps a subcircuit's `.if`
in place), which needs analog/rx_lane.sp and the error slicer's instances in tb_slicer,
tb_slicer_code, the offset bench and the model's fit to change together. Even then tt would
stand near 1,270 CPU s.

## The figures after the change

`signoff sim signoff/komrix.toml lane --corner C` at 7e70768, one corner at a time, against the
CI run of be5eb91: at tt_0v70_25c and both ss corners every figure printed is the same to its
last digit (eye, width, errors, kickback, model_error_pct, energy, offset_draw_lane), for 1,436
CPU s at tt (1,955 in the CI), about 1,420 and 1,440 at ss_0v665_125c and ss_0v665_m40c (1,893
and 1,969). At ff_0v735_m40c the counted runs take 12,385 and 12,390 time points against about
19,000 each: eye 60.188 against 60.405 mV, width 0.7812 against 0.7969 UI (one step), 0 errors
in 512, kickback 0.521 mV (equal), model_error_pct 11.60 against 11.20, 0.2020 against 0.2019
pJ/bit, for 2,158 CPU s (3,158 in the CI; 1,849 of them the counted runs, which took 1,499 for
the same counts on a lighter load at 05d3297). Both targets are missed: tt and the ss corners
by about 290 CPU s, ff by about 560.

## The run of 58fc01c

In the CI run of 58fc01c (`/usr/bin/time -v bash .ci/run` on a clean clone, 8 cores, no other
runs on the machine) the lane bench took 709.6 / 705.3 / 719.1 / 881.0 CPU s (tt_0v70_25c /
ss_0v665_125c / ss_0v665_m40c / ff_0v735_m40c), inside the target above, on the deck and steps
of the CI run of 16b01cf (1,289 transistors; 9,386-9,399 time points in each counted run at
2 ps, 12,385-12,390 at 1.5 ps at ff_0v735_m40c). At tt run A took 9,396 time points, as at
7e70768 above, and the two counted runs 617 CPU s against 1,198: each transistor's evaluation
took about half the CPU on this machine that it took on the shared one.
