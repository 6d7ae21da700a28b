# Attempts: slicer-memory (the threshold follows the slicer's earlier decisions)

Pending row: the slicer's threshold follows its own earlier decisions; the DAC nodes' common
mode rises about 0.85 mV a decision.

## The cause, found in the circuit first

Runs: one slicer of analog/rx_slicer.sp (commit 217fba6) with the lane's input network (150 ohm
and 22 fF a side, common mode 5/7 vdd), the clock at 4 GHz, tt_0v70_25c. A probe deck reads the
nodes before each rising edge; a second deck finds the threshold (seven trials, +-0.06 mV) at
the 41st decision after 40 decisions of a pattern, each pattern level 50 mV either side of the
threshold, against the threshold of a first decision from rest. Decks and drivers:
build/work/slicer2/mem/ (not committed).

| Code | From rest | After 40 alternating | After 40 ones | After 40 zeros |
|---|---|---|---|---|
| s=0, m=0 | 0.332 mV | 0.332 mV | 1.207 mV | -0.668 mV |
| s=0, m=32 | 97.62 mV | 106.74 mV | | |

Two mechanisms, told apart by those runs:

1. **The side pair's gates, gp and gn (the DAC's output), device pair Nsp/Nsn.** At each
   evaluation the tail pulls the pairs' sources down and a channel forms under the gates; the
   charge comes off gp and gn, which held only 20 fF each to vss (and 94 fF between them)
   behind the DAC's 133 kohm. They dipped about 65 mV during each evaluation, the input pair's
   gates (250 fF to their driven inputs) about 5 mV. Clocking from rest raised the gates'
   common mode at the decision by about 2.4 mV a cycle (time constant 2.7 ns) towards about
   +30 mV, the same for every pattern (0.46675 V after alternating data, ones or zeros). The
   side pair then took more of the shared tail at the decision, and the threshold's step rose
   with it: +9.3% at m=32 within 40 decisions, so a bench that reads one decision from rest
   (the offset bench, tb_slicer) reads a step 9% below the one the lane runs with. Against the
   DAC's own output (92.4 mV at m=32) the threshold read 5.6% high from rest and 15.5% high
   after clocking, where the design (review L1) makes it equal.
2. **The input coupling's droop.** The slicer's inputs are AC-coupled (250 fF, 2 Mohm: 0.5 us);
   40 decisions of one level (10 ns at +50 mV) move the pair's gates by 50 mV x 10 ns / 0.5 us
   = 1 mV, as read (+0.88 mV after ones, -1.00 mV after zeros). This follows the data's mean,
   not the decisions; PRBS7Q's mean over its 127 symbols is zero.

## Attempt 1: the side pair's gates on the input pair's capacitance

Change: Cgp and Cgn 20 fF -> 250 fF to vss, equal to the input pair's coupling capacitors; Cgd
(94 fF between gp and gn) removed. The DAC's output then has a time constant of 33 ns,
differential and common mode alike.

| Code s=0, m=32, tt | From rest | After 40 alternating |
|---|---|---|
| before | 97.62 mV | 106.74 mV (+9.3%) |
| attempt 1 | 92.49 mV | 93.49 mV (+1.1%) |

The threshold now equals the DAC's output (92.52 mV) from rest, and moves by 1.1% after 40
decisions (the gates' dip is a tenth of what it was, 6.4 mV). The droop of the input coupling
(mechanism 2) is the coupling's, not the DAC's, and stays. Block rows with this change, each
bench at each corner: see the report of the issue "Logic, model and corners" (parts 1 and 4)
and the datasheet's slicer section; the offset bench under the four draws at ss_0v665_m40c:
trimmed 2.08 mV, step 3.55 mV, threshold error at +-100 mV 5.7 mV (9.0 before), LSB match
3.79% (4.22 before).

Status: mechanism 1 mended by a factor of eight. What is left is the input coupling's droop,
1 mV after 10 ns of one level; a pattern with long runs (PRBS13Q, the stress pattern) moves
the thresholds by that much and more, which only the coupling's time constant changes.
