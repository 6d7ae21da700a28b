# KOMRIX datasheet

A PAM4 receiver slice at 16 GBd (32 Gb/s) on ASAP7 at 0.7 V, pre-layout, from the pad to a 64-bit
word at 500 MHz: the analog lane (transistors, `analog/`) to the 2 GHz outputs of its demultiplexer,
and the logic (`rtl/`) that deserialises, checks and trains it. Every figure below names the run
that made it. The specification's rows and the blocks' budget rows are judged by `signoff run
signoff/komrix.toml`; what is not met or not built is on `signoff/pending`. The lane's figures at
the four corners are in the README's table, from one whole sign-off run.

## Pins of the lane (analog/rx_lane.sp)

| Pin | Direction | What it is |
|---|---|---|
| inp, inn | in | the pad, after the channel and 150 fF of pad and ESD a leg; 50 ohm a leg to vcm on die |
| vcm | out | the common mode, 5/7 vdd, decoupled on die (4 pF); the bench driver follows it (AC-coupled link) |
| ibias | in | the bench sinks 100 uA |
| en | in | 1 runs the lane; 0 stops clk2g (held low) and cuts the bias, CTLE, VGA and clock buffer currents; the slicers' DAC ladders and input dividers (most of it the error slicer's ladders) and the reference that the bench sinks from ibias still flow |
| b[3:0] | in | CTLE boost code: peaking at 8 GHz from about 0 dB (code 0) to 13.4-15.2 dB (code 15) over the four corners (tb_ctle in the sign-off run of 58fc01c) |
| g[3:0] | in | VGA gain code: -1.3 to +5.8 dB at tt in 16 steps of at most 0.74 dB |
| zero | in | 1 shorts the VGA's output (offset trim) |
| s_i, m_i[6:0], i = 0..12 | in | slicer i's threshold: (-1)^s * m * LSB + offset, LSB = vdd/240 (2.92 mV at 0.70 V; 2.9-3.3 mV measured) |
| ck0, ck90, ck180, ck270 | in | the bench's 4 GHz clocks, 62.5 ps apart, shifted together by the phase code (1/64 UI a step) |
| d[25:0], clk2g | out | the decisions at 2 GHz: d[2i] slicer i's earlier cycle, d[2i+1] its later |

Slicers of phase k = 0..3 are 3k (low threshold), 3k+1 (mid), 3k+2 (high); slicer 12 is the error
slicer on phase 0. Phase k samples symbols 4n+k.

Code inputs need no registers: each data slicer's DAC output reaches its side pair through a
filter of 34-45 ns, so a code whose bits arrive up to 200 ps apart, in any order, moves the
threshold at most 0.36 LSB outside the span of the old and new codes (second review, case 1;
tb_slicer_code at the four corners, `signoff sim signoff/komrix.toml tb_slicer_code --corner C`,
commit 07fe813). A new code on a data slicer takes about 0.2 us to settle to half a step. The
error slicer (slicer 12) has a ladder of lower impedance: its threshold settles to half a step
within 3.21 ns of its largest level step at every corner, so a code change costs it two words.

### d and clk2g (rx_demux)

clk2g rises 26 / 33 / 38 / 44 ps after p0's rising edge (ff / tt / ss cold / ss hot) and is high
for 250 ps. For the clk2g rising edge raised by p0's edge at time T, d[2i] is slicer i's decision
in the phase-k cycle that started at T - 750 + 62.5k ps and d[2i+1] in the one that started at
T - 500 + 62.5k ps. Every bit changes once a word, in clk2g's low half, and is settled at least
168 ps before and 189 ps after clk2g's rising edge at all four corners: sample on the rising
edge. The first two words after en rises carry nothing; d stays low while en = 0. (tb_demux,
`signoff sim signoff/komrix.toml tb_demux --corner C`, netlist of d100b3d.)

## Lane-wide contract

- Supply vdd 0.665 to 0.735 V, -40 to 125 C; corners tt_0v70_25c, ss_0v665_125c, ss_0v665_m40c,
  ff_0v735_m40c (the lock's). Resistors `{R*rspread}`, capacitors `{C*cspread}`, every local net
  `{cwire}`, slice-crossing nets (vcm, nb_ctle, nb_vga, vr, vop/von, p0..p3) also
  `{cwire*2e-15/0.15e-15}`, every transistor `delvtrand={dvt(nfin)}` (analog/komrix_common.inc).
- Common modes: vcm = 5/7 vdd (0.500 V at 0.70 V) at the CTLE's input and output; the VGA's
  output at 23/35 vdd (about vcm - 40 mV), held by its own loop; the slicers' inputs are
  AC-coupled (250 fF, 2 Mohm to 5/7 vdd, 0.5 us), so their pairs sit at 5/7 vdd whatever the
  VGA drives. The link's lowest frequency at the slicers is about 0.3 MHz.
- Bias: nb_ctle and nb_vga make a tail unit (nmos_lvt, nfin=4, drain at 0.15 V) carry
  I_u = (vdd - vcm)/(10 kohm * rspread), 20 uA at tt, so loads of R_u/n hold each output common
  mode whatever rspread is (review R11). rx_bias also drives vr, which the present slicer does not
  use (signoff/pending, slicer-vr-unused).
- Loads between blocks, as measured and as each block's bench carries them: a slicer input
  3.3-5.0 fF a side (4.0 at tt), so 13 slicers load the VGA with up to 65 fF a side plus the
  route; a VGA input 25-30 fF a side on the CTLE; a slicer clock pin 2.2-3.1 fF.

## Blocks

Figures from each block's bench, at the run each row names: the sign-off run of 2238059 or of
58fc01c (`bash .ci/run` on a clean clone, four corners), or `signoff sim signoff/komrix.toml
tb_NAME --corner C` as the block's designer ran it at the commit named; each sign-off run met
every row of these benches but slicer_lsb_drift (signoff/pending). tt | ss_0v665_125c |
ss_0v665_m40c | ff_0v735_m40c.

| Block | Circuit | Figures (tt / ss hot / ss cold / ff) |
|---|---|---|
| rx_term | 2 x 50 ohm {rspread} to vcm, 4 pF on vcm; no transistor | 50 / 57.5 / 57.5 / 42.5 ohm a leg (tb_term in the sign-off run of 2238059) |
| rx_bias | vcm ladder (5/7 vdd, 6.25 uA); two replica loops (symmetrical OTAs) for nb_ctle and nb_vga, a 5-transistor OTA loop for vr, 2 pF on each line; 38 transistors | unit-current error -0.7 to +1.3 % over the four corners; vcm error under 0.9 mV; 0.177 mW at tt (tb_bias in the sign-off run of 2238059) |
| rx_ctle | lvt pair 560 fins a side, two tails of 40 units (48 fins each), Rs 900 ohm, boost caps 40/80/160/320 fF a side with scaled switches, loads 228 ohm; 13 transistors | peaking code 0: -0.14 / -0.18 / -0.27 / -0.07 dB; code 15: 14.4 / 13.4 / 15.2 / 14.2 dB, monotonic; flat-code bandwidth into the VGA's 30 fF and the 2 fF route: 78.9 / 55.4 / 63.6 / 108.0 GHz; compression 0.07 / 1.0 / 3.0 / 0.13 %; 1.18 mW at tt; output common mode within 16.2 mV of vcm over rspread 0.85-1.15 (tb_ctle in the sign-off run of 58fc01c) |
| rx_vga | degenerated rvt pair (576 fins, 70 ohm with 130 fF), 125 ohm loads, four binary gain shunts on PMOS switches, a common-mode loop to 23/35 vdd; zero ties each output to its source and shorts the pair; 27 transistors | gain -1.26 to +5.82 dB at tt, steps <= 0.74 dB; bandwidth into 13 x 5.03 fF 23.8 / 20.0 / 19.4 / 27.0 GHz; compression at 0.4 Vppd out 2.2 / 3.6 (3.9 at rspread 0.85) / 2.3 / 1.5 %; common-mode error <= 15.5 mV; 2.75 mW at tt; input 27.4 fF a side (29.9 at ff) (commit 39e77db) |
| rx_slicer | StrongARM with a side pair equal to its input pair (slvt, 64 fins, 600 ohm degeneration in each branch), its gates on two complementary 7-bit R-2R ladders on local drivers through a 34-45 ns filter (the error slicer: ladder_scale 0.0095, 0.3-0.6 ns), the sign by four transmission gates; AC-coupled inputs; output inverters and a static SR latch; 61 transistors | LSB 3.06 / 2.93 / 2.88 / 3.25 mV; range 412 / 386 / 390 / 471 mV; resolve (1 mV) 49 / 66 / 59 / 37 ps; aperture width 0.18 / 0.24 / 0.21 / 0.14 UI; small-input aperture 3.0 / 3.4 / 4.7 / 2.2 ps; kickback <= 0.07 mV; 8.6 fJ a decision at tt; clock pin 2.6 / 2.3 / 2.2 / 3.1 fF (commit 4881b04). With the local ladder drivers (07fe813): LSB 2.86 mV at tt and 2.74 mV at ss_0v665_m40c, kickback 0.036 mV, 8.8 fJ a decision at tt (tb_slicer). Error slicer after the outer levels' step: half a step within 2.21 / 3.21 / 2.96 / 1.71 ns; its ladders 0.20-0.32 mW (tb_slicer_code, 07fe813) |
| rx_clkbuf | four chains: NAND(ck, en), then three inverters; a 28-fin gate pair on p1..p3 equal to the slicer clock pin as measured; 46 transistors | phase error 0.15 / 0.18 / 0.15 / 0.14 ps; duty 49.7-49.9 %; edges 6.6 / 9.8 / 7.4 / 5.0 ps; insertion delay 22.8 / 28.9 / 25.7 / 18.7 ps; 0.25 mW at tt (commit 55b4604) |
| rx_demux | one file: transmission-gate first-stage latches and C2MOS output latches on gated 62.5 ps phase-overlap pulses from one divider, en taken in while p0 is high; 351 transistors | valid window (all 26 bits together) 364 / 359 / 363 / 367 ps; no mapping error; clk2g stops with en and restarts whole; 0.042 mW at tt (commit d100b3d) |

Insertion delay of the clock buffers at -40 / 25 / 125 C: tt 21.6 / 22.8 / 24.3 ps, ss 25.7 /
27.3 / 28.9 ps, ff 18.7 / 19.8 / 21.1 ps; at vdd -5% / +5%: tt 24.0 / 21.8 ps (tb_clkbuf, 55b4604).

Slicer mismatch: raw offset sigma about 15-16 mV over about 30 draws (budget 12 mV,
signoff/pending); the offset bench's four named draws at tt (`signoff sim signoff/komrix.toml
offset --corner tt_0v70_25c` at bd9ff66, with the error slicer's ladder) give raw 40.5 mV worst,
trimmed 3.5 mV worst, steps <= 4.0 mV and LSB match 3.5% (budget 2%, signoff/pending). A trimmed
offset moves up to 7.1 mV over -40, 25 and 125 C under the draw alder at tt, against P5's
1.25 mV; a double-tail comparator brought it to 2.06 mV but was not kept
(doc/attempts/slicer-offset-drift-draws.md).

## Energy

The lane's supply charge over whole clock periods, bias and clock buffers included: see the
README's table (energy_pj_per_bit, the lane bench). Budget split at tt (architecture): term and
bias 0.3 mW, CTLE 3.5, VGA 3.5, slicers 2.1, clocks 2.5, demux 1.0. Measured by the block benches
at tt, in the runs that the Blocks table names: CTLE 1.18 mW, VGA 2.75, slicers 13 x 8.8 fJ x 4 GHz = 0.46 and the error slicer's ladders 0.25, clocks 0.25, demux 0.04, bias
0.18.

## Logic (rtl/)

Two clocks: wclk = clk2g / 4 (500 MHz, recovered; stops in idle) runs the data path and training;
refclk (500 MHz from the bench, free-running) runs the registers, en and the resets. Modules:
rx_deser (clk2g front, 4:1 to a 32-symbol word, Gray-coded, symbol 0 oldest in bits [1:0]),
rx_prbs (PRBS7Q, PRBS13Q and a stress pattern; generator and self-seeding checker, 48-bit
counts), rx_regs (registers, crossings), rx_trim, rx_levels, rx_cdr, rx_train, and the top
rx_logic. 15,037 cells after generic synthesis (`yosys -p "read_slang rtl/*.sv --top rx_logic;
synth -flatten -top rx_logic; stat"` on the rtl of a94f31f), against the 14,937 allowed
(signoff/pending, logic-cells).

### Registers (rx_regs; byte addresses, 32-bit; the full text is rx_regs.sv's header)

| Addr | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x00 | ID | RO | "KMRX" | 0x4B4D5258 |
| 0x04 | MODE | RW | [1:0] 0 IDLE, 1 PAM4 | 1 |
| 0x08 | CTRL | WO | [0] TRAIN (boost and gain kept), [1] FULL (searched), [2] CLEAR counts | - |
| 0x0C | STATUS | RO | [7:0] training status, [8] idle, [9] draining, [10] waking, [11] checker locked, [12] lost, [13] busy, [16] en | 0x00010000 |
| 0x10 | PATTERN | RW | [1:0] 0 PRBS7Q, 1 PRBS13Q, 2 stress; [4] checker enable; [5] generator enable | 0x10 |
| 0x14 | OVR_EN | RW | overrides: [0] boost, [1] gain, [2] slicer codes, [3] phase | 0 |
| 0x18 | OVR_BG | RW | [3:0] boost, [11:8] gain | 0 |
| 0x1C | OVR_PHASE | RW | [7:0] phase code | 0 |
| 0x20-0x2C | OVR_SM0..3 | RW | slicer 4r+k in byte k: {s, m[6:0]} | 0 |
| 0x30 | CODE_BG | RO | applied [3:0] boost, [11:8] gain, [23:16] phase, [24] zero | - |
| 0x34-0x40 | CODE_SM0..3 | RO | applied slicer codes | - |
| 0x44-0x50 | SYM_LO/HI, ERR_LO/HI | RO | symbols and errors checked (48 bits each) | - |
| 0x54 | BUBBLES | RO | non-thermometer codes, saturating | - |

### Training (rx_train)

Status byte {fail, trained, 0, 0, state}: trained reads 8'h47, a failure 8'h8N with N the failing
state. States: 1 Bias (512 words), 2 Trim (rx_trim: all 13 slicers with zero = 1, one slicer a word
into a shared fractional accumulator, ending on the mean of its applied codes; fails when a code
saturates from the fine phase's eighth round on, since a coarse code runs up to 5.3 steps ahead
of a threshold behind a 48 ns code filter, or after 2,048 words; trims any offset within +-39.5
steps to within 0.16 step in 1.9-2.5 us, tb_rx_trim with the filter at 24 and 48 ns), 3 Acq (CDR and levels at mid boost and gain, seeded levels;
time-out 8,192 words), 4 Boost (codes scored by the error slicer with CDR and levels running,
a scan step open where 7/8 of a level's symbols lie within 9/32 of a level spacing of it;
2,048 words a code at most), 5 Gain, 6 Settle, 7 Track; leaving idle: 8 WakeBias, 9 WakeCdr, 10
WakeLev, then Track with the kept codes (case 3). Boost and gain are register settings: an
ordinary retrain keeps them, a full training searches them (case 2). The figures on a behavioural
lane (`make logic`, tb_rx_train, commit a89a48d): trained from reset in 17.7 us, 0 errors in
32,000 symbols; CDR latency 3.00 words, wander 0.046-0.052 UI p-p. On the real-number model the
trained logic does not yet meet the jitter-tolerance and loss rows (signoff/pending).

## How the margins move when wire loads double

Not run yet as a whole (architecture, "Order of work", step 3; signoff/pending, wire-load-doubling).
One block bench ran with `--at cwire=0.3e-15`: rx_vga's bandwidth falls from 23.8 to 22.5 GHz at tt
and to 19.0 GHz at ss_0v665_125c; its compression does not move (commit 39e77db).
