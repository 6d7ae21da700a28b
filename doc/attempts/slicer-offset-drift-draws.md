# Attempts: slicer-offset-drift-draws (a trimmed offset drifts <= 1.25 mV over temperature, P5)

Pending row: under three draws of 17-24 mV raw offset the trimmed offset moved by -1.5 to
+3.3 mV from -40 to 125 C, against 1.25 mV (the slicer's own draw runs at tt); the row
slicer_offset_drift measures it with no mismatch (0.05-0.11 mV).

## The figure, measured

Run: build/work/slicer2/exp_drift.py (the offset bench's decks and bisection): thirteen slicers
xs0..xs12 under draw alder with the tt models and rx_bias's lines under the draw, the raw
offset found at 25, -40 and 125 C (seven trials over +-48 mV: +-0.38 mV), the trim code
chosen at 25 C, and the threshold at that code found at each temperature (six trials over
+-6 mV: +-0.19 mV).

| Cell | trimmed offset, 25 -> -40 C | 25 -> 125 C | -40 -> 125 C |
|---|---|---|---|
| 217fba6 (side pair's gates on 20 fF) | max 2.62 mV | max 4.69 mV | max 7.31 mV |
| 3508558 (on 250 fF) | max 2.44 mV | max 4.69 mV | max 7.12 mV |

The worst slicer, xs0 (raw offset -13 mV), moves -4.7 mV from 25 to 125 C: not the slicer with
the largest offset (xs9, -40 mV, moves -2.4 mV).

## The cause, found in the circuit first

One slicer of 3508558 at tt, a 10 mV threshold shift on one device at a time, its threshold at
m=0 found to +-0.09 mV, at 25 and at 125 C (exp_sens.py): mV of threshold per mV of device
threshold. At 25 C, N1, Nsp, N3 and N5 are 3508558's; N2, Nsn, N4, N6 and the precharge
devices are from the same run on 217fba6's cell (where both cells were run, their weights at
25 C differ by 5% or less).

| Device (fins, sigma) | 25 C | 125 C |
|---|---|---|
| N1/N2 input pair (64, 2.65 mV) | -1.01 / +1.01 | -1.01 / +1.01 |
| Nsp/Nsn side pair (64, 2.65 mV) | +1.01 / -1.01 | +1.03 / -1.01 |
| N3/N4 latch nmos (32, 3.75 mV) | -2.48 / +2.48 | -2.63 / +2.65 |
| N5/N6 latch pmos (8, 7.5 mV) | +0.54 / -0.54 | +0.69 / -0.68 |
| Npx/Npy output precharge (4, 10.6 mV) | -0.06 / +0.06 | 0.00 / 0.00 |
| Npp/Npn internal precharge (4, 10.6 mV) | 0.00 / 0.00 | +0.04 / -0.02 |

With these and the draw's table (bench/draw.py), xs0's drift from 25 to 125 C is predicted at
-4.65 mV (measured -4.69): -2.7 mV from the latch pmos N5/N6, -1.1 mV from the output
precharge Npx/Npy, -0.8 mV from Npp, +0.3 mV from the latch nmos. The input and side pairs
add nothing. So the drift comes from the small devices of the latch and the precharge, whose
large mismatch (7.5 and 10.6 mV for 8 and 4 fins) reaches the input through a weight that
moves with temperature (the latch pmos' by 27% from 25 to 125 C); trim removes their sum at
one temperature only. The latch nmos carry the largest part of the offset but move only 6%.

## Attempt 1: the side pair's gates on 250 fF (slicer-memory, attempt 1)

No change, as the table above shows: 4.69 mV from 25 to 125 C. Misses: it does not touch the
latch or the precharge.

## Attempt 2: larger latch pmos and precharge devices (by the sensitivity run)

N5/N6 at 16 fins (5.3 mV sigma) and the four precharge devices at 8 fins (7.5 mV), on the
cell of attempt 1; weights at m=0, tt, 25 and 125 C (exp_sens.py):

| Device | 25 C | 125 C | drift a sigma, this attempt | attempt 1 |
|---|---|---|---|---|
| N3 latch nmos | -2.14 | -2.25 | 0.41 mV | 0.60 mV |
| N5 latch pmos | +0.58 | +0.75 | 0.90 mV | 1.13 mV |
| Npx output precharge | -0.11 | -0.02 | 0.70 mV | 0.59 mV |
| Npp internal precharge | -0.02 | +0.04 | 0.42 mV | 0.40 mV |

The drift a sigma of a slicer, over the pairs of these devices, falls from about 2.1 to 1.8 mV
(13%). The worst of 52 slicers sits near 2.5 sigma, so 1.25 mV needs about 0.5 mV a sigma:
four times less. Misses: a larger device's weight grows as its sigma falls, and the
precharge devices' weight changes sign with temperature. Not taken to the offset bench.

## What would mend it

A trim that follows temperature (the architecture's trims are frozen after training, and the
background tracking of the levels does not see a data slicer's own offset), or a latch whose
offset reaches the input through a gain that does not move with temperature (a preamplifier
ahead of the StrongARM, as for offset_lsb_match). Both are new topology, not sizes.
