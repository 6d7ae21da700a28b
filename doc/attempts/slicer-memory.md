# Attempts: slicer-memory (the threshold follows the slicer's earlier decisions)

Pending row: the slicer's threshold follows its own earlier decisions; the DAC nodes' common
mode rises about 0.85 mV a decision.

## The cause, found in the circuit first

Runs: one slicer of analog/rx_slicer.sp (commit 217fba6) with the lane's input network (150 ohm
and 22 fF a side, common mode 5/7 vdd), the clock at 4 GHz, tt_0v70_25c. A probe deck reads the
nodes before each rising edge; a second deck finds the threshold (seven trials, +-0.06 mV) at
the 41st decision after 40 decisions of a pattern, against the threshold of a first decision
from rest. Patterns: "alternating about the threshold" (levels 50 mV either side of it),
"alternating about zero" (levels +-(|threshold| + 50 mV), the data's mean at zero as in the
lane), 40 ones, 40 zeros. Decks and drivers: build/work/slicer2/mem/ (not committed).

| Code | From rest | Alternating about zero | Alternating about the threshold | 40 ones | 40 zeros |
|---|---|---|---|---|---|
| s=0, m=0 | 0.332 mV | | 0.332 mV | 1.207 mV | -0.668 mV |
| s=0, m=32 | 97.62 mV | 104.87 mV (+7.4%) | 106.74 mV | | |

Two mechanisms, told apart by those runs:

1. **The side pair's gates, gp and gn (the DAC's output), device pair Nsp/Nsn.** At each
   evaluation the tail pulls the pairs' sources down and a channel forms under the gates; the
   charge comes off gp and gn, which held only 20 fF each to vss (and 94 fF between them)
   behind the DAC's 133 kohm. They dipped about 65 mV during each evaluation, the input pair's
   gates (250 fF to their driven inputs) about 5 mV. Clocking from rest raised the gates'
   common mode at the decision by about 2.4 mV a cycle (time constant 2.7 ns) towards about
   +30 mV, the same for every pattern. The side pair then took more of the shared tail at the
   decision, and the threshold's step rose with it: +7.4% at m=32 within 40 decisions of
   zero-mean data, so a bench that reads one decision from rest (the offset bench, tb_slicer)
   reads a step 7% below the one the lane runs with. Against the DAC's own output (92.4 mV at
   m=32) the threshold read 5.6% high from rest and 13% high after clocking, where the design
   (review L1) makes it equal.
2. **The input coupling's droop.** The slicer's inputs are AC-coupled (250 fF, 2 Mohm: 0.5 us):
   they pass the data's changes and lose its mean. 40 decisions of one level (10 ns at +50 mV)
   move the pair's gates by 50 mV x 10 ns / 0.5 us = 1 mV, as read (+0.88 mV after ones, -1.00
   mV after zeros); a pattern alternating about a +94 mV threshold has a +94 mV mean and adds
   1.9 mV in 10 ns (the last column's difference from the one before). In the lane the data's
   mean is zero over PRBS7Q's 127 symbols; patterns with long runs move it.

## Attempt 1: the side pair's gates on the input pair's capacitance

Change (commit 3508558): Cgp and Cgn 20 fF -> 250 fF to vss, equal to the input pair's coupling
capacitors; Cgd (94 fF between gp and gn) removed. The DAC's output then has a time constant of
33 ns, differential and common mode alike.

| s=0, m=32, tt | From rest | 40 decisions about zero | 200 decisions about zero |
|---|---|---|---|
| before (217fba6) | 97.62 mV | 104.87 mV (+7.4%) | |
| attempt 1 (3508558) | 92.49 mV | 92.49 mV (0.0%) | 92.56 mV (+0.07%, six trials: +-0.13 mV) |

The threshold now equals the DAC's output (92.52 mV) from rest and after 40 and 200 decisions
(50 ns, one and a half of the DAC's time constants); the gates' common mode at the decision
rose 0.9 mV in 40 decisions and 2.7 mV in 200 (against about 30 mV before). The droop of the input coupling (mechanism 2) is the coupling's, not the
DAC's, and stays.

Block rows with this change, each bench at each corner (`signoff sim signoff/komrix.toml BENCH
--corner C`, BENCH tb_slicer, tb_slicer_code, offset; build/work/slicer2/ver_*): every row met
that was met before; slicer_lsb 2.76-2.91 mV (2.88-3.25 before), slicer_range 351-362 mV,
slicer_code_stray 0.17-0.36 LSB, slicer_lsb_drift 5.2-9.4% (5.2-11.2 before; unmet, pending);
offset under the four draws: trimmed 1.9-3.4 mV, trim_step 3.4-3.9 mV, LSB match 3.5-4.5%
(unmet, pending), threshold error at +-100 mV 6.1-11.9 mV.

Status: mechanism 1 mended. What is left is the input coupling's droop with the data's mean.
