# KOMRIX crossed corners

Issue "Crossed corners": before the corners count as closed, each block's shortest bench runs
once, outside CI, at the crossings that the specification's ranges allow ("Conditions": 0.7 V
+-5%, -40 to 125 C; "Channel and bench": resistors and capacitors ideal with a 15% spread either
way). This page records that sweep: every figure that misses its row, every bench that did not
run, and what was not run. It is not the sign-off: the four locked corners stay as they are,
and no row here is judged by `signoff run`.

## How it was run

- Configuration: signoff/crossed.toml (includes signoff/komrix.toml, so every row is the
  block's own from signoff/blocks/, unchanged; adds the eleven crossings below).
- Runner: `python3 bench/crossed.py --out build/work/crossed/sweep`, from a clean export
  (`git archive`) of commit e3d607b, whose analog/, bench decks and block configurations are
  those of 9631848 and were still unchanged at 35a3f05. It runs, one bench at a time, `signoff
  sim signoff/crossed.toml BENCH --corner CROSSING,... -j 2` (two ngspice at once, one thread
  each), reads every run's ngspice log for aborts, and holds each row to its limits at each
  crossing (method in the script's header). The table was judged again by the runner of
  d6ebfe2 (`--judge-only`, which runs nothing), which also holds every row at the rspread
  points of the CTLE's and VGA's common-mode rows.
- Every figure below comes from that run at the crossing named beside it, unless it says
  "diagnostic" (a copy of the same run's deck, changed as stated, run by hand in
  build/work/crossed/diag_*; not a bench) or names the CI run of 2238059 (`bash .ci/run` on a
  clean clone, that is `signoff run signoff/komrix.toml`, whose block circuits and decks are
  those swept here).

## The crossings and why

The kit's models offer three process corners (7nm_TT, 7nm_SS, 7nm_FF under
$PDK_ROOT/asap7/models/ngspice), so no skewed corner exists to cross. Wire load stays at the
locked 0.15 fF a net.

| Crossing | Process | vdd | T | rspread | cspread | Why |
|---|---|---|---|---|---|---|
| ss_0v735_m40c | ss | 0.735 | -40 | 1.15 | 1.15 | slow and cold at the high supply: the locked slow corners are at 0.665 V only; the largest vdd - vcm and V/R currents on the slowest switching |
| ff_0v665_125c | ff | 0.665 | 125 | 0.85 | 0.85 | fast and hot at the low supply: the locked fast corner is cold and high only; most leakage, least headroom |
| tt_0v665_m40c | tt | 0.665 | -40 | 1.0 | 1.0 | typical devices at the four ends of supply and temperature: the lock holds tt only at its middle, and a figure not monotonic in process can peak between ss and ff |
| tt_0v665_125c | tt | 0.665 | 125 | 1.0 | 1.0 | as above |
| tt_0v735_m40c | tt | 0.735 | -40 | 1.0 | 1.0 | as above |
| tt_0v735_125c | tt | 0.735 | 125 | 1.0 | 1.0 | as above |
| ss_0v665_125c_rc085 | ss | 0.665 | 125 | 0.85 | 0.85 | passives against transistors: the lock pairs ss with +15% only; low R with slow devices gives the least gm R (tails carry V/R) |
| ss_0v665_m40c_rc085 | ss | 0.665 | -40 | 0.85 | 0.85 | as above, cold |
| ff_0v735_m40c_rc115 | ff | 0.735 | -40 | 1.15 | 1.15 | the lock pairs ff with -15% only; the lowest RC bandwidth that fast devices meet |
| tt_0v70_25c_rc115 | tt | 0.70 | 25 | 1.15 | 1.15 | tt with the passives at both ends; also the pad's 150 fF for the channel |
| tt_0v70_25c_rc085 | tt | 0.70 | 25 | 0.85 | 0.85 | as above |

Resistors against capacitors: tb_ctle and tb_vga also run at each crossing's rspread points of
their common-mode rows (rspread 0.85, 1.0, 1.15 for the CTLE, 0.85 and 1.15 for the VGA, with
the crossing's own cspread). signoff judges only the common-mode row there; the runner holds
every row of those benches there too, so R +15% against C -15% and the reverse are covered for
the two blocks whose figures trade R against C.

Benches: tb_term, tb_bias, tb_ctle, tb_vga and tb_slicer_code (the slicer's shortest) at all
eleven crossings; tb_clkbuf and tb_demux at the six supply and temperature crossings only (no
resistor or capacitor of their cells or decks scales with rspread or cspread, so the five
passive crossings would repeat a locked corner's netlist); the channel at the two tt passive
crossings (its pad and ESD load spreads with cspread, and its pulse check covers that copy;
the judged loss is the trace alone).

## Results: bench x crossing

"met": every row of the bench holds at the crossing (and at its rspread points). A missed row
gives its figure against its limit; "[R x]" marks an rspread point (the crossing's own
cspread). Power rows are the architecture's at tt only; where --corner put them at a crossing
their figures are printed, not counted as misses.

| Crossing | tb_term | tb_bias | tb_ctle | tb_vga | tb_slicer_code | tb_clkbuf | tb_demux | channel |
|---|---|---|---|---|---|---|---|---|
| ss_0v735_m40c | met | met | met at the crossing; **did not run** at [R 1.0]: its first operating point aborted ("Timestep too small", trouble with node ibias), which voids that run | met | met | met | met | - |
| ff_0v665_125c | met | **missed** bias_iu_ctle_err and bias_iu_vga_err: 3.09% (-3 to 3) | met at the crossing (compression 4.15%); **missed** ctle_compression at [R 1.0] 5.68% and [R 1.15] 7.02% (max 5) | **missed** vga_outcm 24.2 mV at [R 0.85] and 30.9 mV at [R 1.15] (max 20) | met | met | met | - |
| tt_0v665_m40c | met | met | **did not run**: the compression sweep aborted at its first point, vsig = -0.3 V ("Timestep too small", at the crossing and at [R 1.0]), which voids both runs; the other rows' figures, printed before the abort, hold | met | met | met | met | - |
| tt_0v665_125c | met | met | met | **missed** vga_outcm 22.7 mV at [R 1.15] (max 20) | met | met | met | - |
| tt_0v735_m40c | met | met | met | met | met | met | met | - |
| tt_0v735_125c | met | met | **missed** ctle_compression 5.43% at [R 1.15] (max 5) | **missed** vga_outcm 27.4 mV at [R 0.85] and 34.6 mV at [R 1.15] (max 20) | met | met | met | - |
| ss_0v665_125c_rc085 | met | met | **missed** ctle_peak_max 7.63 dB, and 8.66 dB at [R 1.0] (min 9) | met | met | - | - | - |
| ss_0v665_m40c_rc085 | met | met | met (peak_code15 9.34 dB) | met | met | - | - | - |
| ff_0v735_m40c_rc115 | met | met | met | met | met | - | - | - |
| tt_0v70_25c_rc115 | met | met | met | met | met | - | - | met (loss 7.00 dB, with the pad 7.08 dB; pulse 0.012%) |
| tt_0v70_25c_rc085 | met | met | met | met | met | - | - | met (loss 7.00 dB, with the pad 7.01 dB; pulse 0.012%) |

"-": not run at that crossing, for the reasons above. Power printed above the tt budgets at
rspread 0.85 points: vga_power 3.51 to 3.70 mW (ss_0v735_m40c, tt_0v735_m40c, tt_0v735_125c,
ff_0v735_m40c_rc115; budget 3.5 mW at tt, where tt_0v70_25c_rc085 reads 3.22 mW).

The same judging of every row at the locked corners' rspread points, read from the CI run of
2238059 (run folders of tb_ctle and tb_vga; signoff judged only the common-mode rows there):
ctle_peak_max at ss_0v665_125c reads 7.95 dB at rspread 0.85 and 8.94 dB at rspread 1.0 (with
its cspread 1.15), against 9.64 dB at the locked pairing; every other row held.

## What failed, block by block

1. **rx_ctle, boost at the slow hot corner with the resistors not at +15%.** ctle_peak_max
   (peaking at 8 GHz at code 15, min 9 dB) at ss, 0.665 V, 125 C: 7.63 dB (R 0.85, C 0.85,
   crossing ss_0v665_125c_rc085), 8.66 dB (R 1.0, C 0.85, its rspread point), 7.95 and 8.94 dB
   (R 0.85 and 1.0, C 1.15, the locked corner's rspread points in the CI run of 2238059),
   9.39 dB (R 1.15, C 0.85) and 9.64 dB (the locked pairing). Cold it holds (9.34 dB at
   ss_0v665_m40c_rc085). Cause, as the figures read: the boost is bounded by 1 + gm Rs/2,
   the tails carry V/R so gm Rs grows as the root of R, ss at 125 C has the least gm, and lower
   C moves the degeneration zero up, away from 8 GHz. The locked corners pair ss only with
   R +15%, the one pairing where the row holds. To mend or list: rx_ctle (more boost at the
   slow corner with R -15%).
2. **rx_ctle, compression hot with R high.** ctle_compression (0.5 Vppd in, code 0, max 5%):
   7.02% at ff_0v665_125c with R 1.15 (C 0.85), 5.68% there with R 1.0, 5.43% at tt_0v735_125c
   with R 1.15; the locked corners read at most 3.46% (ss_0v665_m40c), 4.08% at its R 1.0
   point (CI run of 2238059). It rises with R, with temperature and with faster devices; the
   likely cause is the side of the source-node window that design failures, rx_ctle,
   describes ("Compression of 6-9% at ss 125 C the other way": the sources
   sit high and leave the input pair little drain-source at the peak); a DC figure, so the
   capacitors do not enter and R +15% alone at these crossings gives it. To mend or list:
   rx_ctle.
3. **rx_vga, output common mode hot with tt or ff devices.** vga_outcm (worst |output common
   mode - 23/35 vdd| over the codes and zero=1, max 20 mV): 34.6 mV at tt_0v735_125c R 1.15,
   27.4 mV there at R 0.85, 30.9 and 24.2 mV at ff_0v665_125c (R 1.15, 0.85), 22.7 mV at
   tt_0v665_125c R 1.15; locked corners at most 15.5 mV (ss_0v665_125c). Code 15's output sits
   63.7 mV below vcm at tt_0v735_125c R 1.15, below the slicers' old floor of vcm - 60 mV (the
   slicers are AC-coupled now). Diagnostic (that run's deck, printing the loop's nodes): every
   code sits 22.4 mV below the target and zero=1 34.6 mV; the common-mode OTA's inputs stand
   21 mV apart (cmo 460.6 mV, cref 481.9 mV) while its output ca sits at 0.30 V, not at a
   rail: the loop is not out of range, its gain or systematic offset at 125 C no longer holds
   20 mV (the block's header gives that residue as 2-7 mV). The lock never runs tt or ff
   devices hot. To mend or list: rx_vga.
4. **rx_bias, unit current hot at the low supply with fast devices.** bias_iu_ctle_err and
   bias_iu_vga_err (a unit against (vdd - vcm)/(10k rspread), -3 to 3%): 3.09% at
   ff_0v665_125c; 2.31% at tt_0v665_125c, 1.33% at the locked ss_0v665_125c: the error grows
   with temperature, with faster devices and with a lower supply. Cause not isolated here. The
   same crossing reads 0.82 uA of off current (max 1 uA). To mend or list: rx_bias.
5. **bench/tb_ctle.sp does not converge from scratch at two cold crossings.** At tt_0v665_m40c
   (at the crossing and at its R 1.0 point) the compression sweep `dc Vsig -0.3 0.3 0.005`
   fails at its first point (gmin and source stepping fail; "trouble with node ibias"; a
   singular-matrix warning on a BSIM-CMG thermal node of instance x4), so ctle_compression has
   no figure there; at ss_0v735_m40c with R 1.0 (C 1.15) the deck's first operating point
   fails the same way, which voids that run. Diagnostic: the same deck with the sweep split
   into 0 to -0.3 V and 0 to +0.3 V (each starting from the operating point at zero, then by
   continuation) converges and gives 2.09% at tt_0v665_m40c (the method reproduces the bench's
   0.306% at tt_0v735_m40c); the ss_0v735_m40c R 1.0 deck with one ac point ahead of its op
   gives outcm 0.57 mV and 1.29 mW, then fails again at its main ac. So the circuit has its
   operating points there and met both rows in the diagnostics; the bench's start is fragile,
   and the same can hit a locked corner. To mend: bench/tb_ctle.sp (a start that converges,
   for instance .nodeset on the bias lines, or the sweep from zero in two halves).

Met everywhere it ran: rx_term (42.5 to 57.5 ohm with the spread), rx_slicer's code bench
(code_stray_lsb 0.20 to 0.45 LSB, limit 1; its printed envelope, not a row, reaches 1.56 LSB
at ff_0v665_125c), rx_clkbuf (phase error 0.14 to 0.17 ps, duty 49.7 to 49.9%, edges 5.8 to
8.0 ps, insertion 20.6 to 25.4 ps), rx_demux (valid 363 to 366 ps, no map errors, stop
clean), the channel's loss and pulse check.

## Not run, and why

- tb_slicer (6 to 7 minutes a corner): the slicer's resolve time, aperture, LSB and its drift
  at the crossings are not checked here; the issue names the code bench as the slicer's
  shortest. Slow and cold at 0.735 V and fast and hot at 0.665 V bear on resolve and aperture:
  they stay open.
- lane and offset benches: not block benches, outside the issue.
- tb_clkbuf and tb_demux at the passive crossings, and the channel off tt: as above.
- Resistors against capacitors for tb_bias, tb_term and tb_slicer_code: not run (tb_term and
  tb_bias's judged figures are DC; the slicer's DAC time constant moves with R C together
  only at the crossings run).
- Supply and temperature are crossed with process and passives in the pairings above; the
  remaining combinations (for instance ss at 0.735 V and 125 C, ff at 0.665 V and -40 C) are
  not run.
- tb_clkbuf's own insertion-delay points at vdd -5% and +5% of the crossing's supply reach
  0.632 V and 0.772 V at the 0.665 V and 0.735 V crossings, outside the specification; they
  are printed figures, not rows.

## Cost

CPU seconds of each bench's signoff call (children's user + system time, from the runner), two
ngspice at once on a shared 8-core machine:

| Bench | Crossings | Runs | CPU s | Wall s |
|---|---|---|---|---|
| tb_term | 11 | 11 | 2 | 2 |
| tb_ctle | 11 | 44 | 392 | 207 |
| tb_slicer_code | 11 | 11 | 119 | 68 |
| tb_bias | 11 | 11 | 280 | 157 |
| tb_vga | 11 | 33 | 1121 | 622 |
| tb_demux | 6 | 6 | 555 | 319 |
| tb_clkbuf | 6 | 6 | 636 | 342 |
| channel | 2 | 2 | 122 | 64 |
| all | | 124 | 3227 (53.8 CPU minutes) | 1781 |

The diagnostics added five ngspice runs (four of the CTLE's deck, one of the VGA's), about one
CPU minute.

## After the mends: the whole sweep again

The blocks were mended for the five failures above (rx_ctle: lvt pair, 48-fin tail units, Rs
900, loads 228; rx_bias: stacked mirrors in the nb loops' OTAs, an enable switch and Rb 0.5k in
the nb_ctle replica; rx_vga: an rvt common-mode OTA with a stacked mirror; tb_ctle: .nodeset on
the bias lines and the compression sweep from zero in two halves; doc/failures.md, rx_bias,
rx_ctle, rx_vga), and the slicer's latch was made static (a164dcf). Then:

- `python3 bench/crossed.py --out ../sweep --jobs 2`, from a clean export (`git archive`) of
  commit f1165c1 (front end mended; the slicer as of 3508558): every bench at every crossing
  it covers;
- `python3 bench/crossed.py --out ../sweep --jobs 2 --benches tb_slicer_code`, from a clean
  export of 8f0ee5e (the static latch): the slicer's code bench at the eleven crossings.

| Bench | ss_0v735_m40c | ff_0v665_125c | tt_0v665_m40c | tt_0v665_125c | tt_0v735_m40c | tt_0v735_125c | ss_0v665_125c_rc085 | ss_0v665_m40c_rc085 | ff_0v735_m40c_rc115 | tt_0v70_25c_rc115 | tt_0v70_25c_rc085 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tb_term | met | met | met | met | met | met | met | met | met | met | met |
| tb_ctle | met | met | met | met | met | met | met | met | met | met | met |
| tb_slicer_code (8f0ee5e) | met | met | met | met | met | met | met | met | met | met | met |
| tb_bias | met | met | met | met | met | met | met | met | met | met | met |
| tb_vga | met (vga_power 3.517 mW printed at R 0.85, a tt-only row) | met | met | met | met (3.537 mW printed at R 0.85) | met (3.624 mW printed at R 0.85) | met | met | met (3.553 mW printed at R 0.85) | met | met |
| tb_demux | met | met | met | met | met | met | - | - | - | - | - |
| tb_clkbuf | met | met | met | met | met | met | - | - | - | - | - |
| channel | - | - | - | - | - | - | - | - | - | met | met |

Every row of every bench run holds at every crossing; tb_ctle runs at the two cold crossings
where it had aborted. vga_power is the architecture's budget at tt; at tt_0v70_25c_rc085 it is
met. Cost: 2,835 CPU s for the first run (47 CPU minutes, 8 benches), 186 CPU s for the second.
What was not run stays as listed under "Not run, and why" (tb_slicer's resolve and aperture at
the crossings among it).

## After the slicer's change for review T1

The error slicer (Xs12) got a ladder of 1/0.0095 lower impedance on strong local drivers, so
that its threshold follows rx_levels' slots (issue "The slicers' thresholds in time and
temperature"), and tb_slicer_code gained the error slicer beside the data slicer and the
settling rows. It was run again at the eleven crossings:
`python3 bench/crossed.py --out build/crossed --benches tb_slicer_code` on the working tree of
commit d6e71a3 (the StrongARM comparator with the new ladders), 477 CPU s, two ngspice at once.
A run at 71195d8, with a double-tail comparator that was not kept, had met every row as well.

Every row of the bench holds at every crossing. The error slicer's settling to half a step after
the outer levels' step (row slicer_error_settle, at most 4 ns, rx_levels' two guard words) and
the data slicer's carry stray (row slicer_code_stray, at most 1 LSB) read as follows.

| Crossing | error slicer settling, ns | its tau, ns | data slicer code_stray, LSB |
|---|---|---|---|
| ss_0v735_m40c | 2.96 | 0.526 | 0.157 |
| ff_0v665_125c | 1.71 | 0.303 | 0.358 |
| tt_0v665_m40c | 2.21 | 0.411 | 0.223 |
| tt_0v665_125c | 2.46 | 0.423 | 0.238 |
| tt_0v735_m40c | 2.21 | 0.397 | 0.223 |
| tt_0v735_125c | 2.21 | 0.410 | 0.235 |
| ss_0v665_125c_rc085 | 1.96 | 0.342 | 0.344 |
| ss_0v665_m40c_rc085 | 1.96 | 0.328 | 0.330 |
| ff_0v735_m40c_rc115 | 2.71 | 0.495 | 0.159 |
| tt_0v70_25c_rc115 | 2.96 | 0.522 | 0.157 |
| tt_0v70_25c_rc085 | 1.71 | 0.308 | 0.330 |

The longest settling, 2.96 ns, leaves about 1 ns of the 4 ns guard for the code's path from the
word clock to the slicer. tb_slicer (resolve, aperture, LSB, kickback) was not run at the
crossings, as before.
