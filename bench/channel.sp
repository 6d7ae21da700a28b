* KOMRIX bench channel: the package-and-socket trace between the bench driver and the pad,
* and the pad-plus-ESD load at the receiver's end.
*
* channel: two uncoupled 50 ohm legs (inp->outp, inn->outn), each an RLGC ladder of 40 sections
* followed by an ideal lossless T line. The whole trace (len=1) is a 50 ohm line of 200 ps, of
* which the ladder holds 100 ps and all of the loss, and the T line the other 100 ps of delay
* ("delay taken out" of the fit, tool-notes "The channel"; LTRA stalls, TXL/CPL have no valid ac).
*   R(f) = Rdc + Rs*sqrt(f)  with Rdc = 10.92 ohm, Rs = 6.77e-4 ohm/sqrt(Hz) (a leg, len=1):
*          six R||L pairs in series, corners 30 MHz to 100 GHz, 0.7 decade apart; Re{Z} follows
*          sqrt(f) within 1.1% from 100 MHz to 40 GHz, and the pairs carry the causal internal
*          inductance that goes with it.
*   G(f) = 2*pi*f*C*tan(d)  with C = 4 pF, tan(d) = 0.02: six R+C shunt branches, corners
*          200 MHz to 200 GHz, 0.6 decade apart, near-equal C (a Djordjevic-Sarkar-like dielectric);
*          within 1.1% from 300 MHz to 40 GHz.
*   L0 and C0 of each section are the line's 50 ohm L and C of 2.5 ps less the internal
*   inductance and dispersive capacitance that the branches add at 8 GHz, so each leg is 50 ohm
*   at 8 GHz. A 2.5 ps section puts the ladder's cut-off at 1/(pi*2.5 ps) = 127 GHz.
* len scales the whole trace: every series element and shunt admittance of a section and the
* T line's delay scale with it (section count fixed), so loss in dB and delay scale with len.
*
* Measured with bench/tb_channel.sp (ngspice 45, 50 ohm ports, trace alone, at 8 GHz):
*   len=1: 7.00 dB (7.04 dB with pad_esd and 50 ohm at the far end); DC loss 0.90 dB, so the
*   bench's +-250 mV outer levels (into a matched load) arrive as +-225 mV at the pad;
*   pulse response (62.5 ps UI, 15 ps edges) peaks 210 ps after the input pulse's centre,
*   157 mV differential for a +-0.25 V a leg (open-circuit) driver.
*   len for each whole dB at 8 GHz (measured, to 0.001 dB; not quite linear, by reflections):
*     1 dB: len=0.1454   2 dB: 0.2917   3 dB: 0.4330   4 dB: 0.5728
*     5 dB: len=0.7149   6 dB: 0.8581   7 dB: 1.000
*
* Bench equipment off the die: ideal R, L, C, no rspread/cspread/cwire/dvt.
* vic: the T line's initial voltage for a transient with uic (the link is AC-coupled and settled
* at the termination's common mode; a T line starts at 0 V otherwise and, at time zero, pulls
* rx_term's vcm down by about 120 mV, which its 23 kohm source takes some 90 ns to restore).
* It has no effect on an operating point or an ac analysis.
* pad_esd is on the die: 150 fF a leg to vss, spread with cspread.

.subckt channel inp inn outp outn vss params: len=1 vic=0
Xp inp outp vss channel_leg len={len} vic={vic}   $ p leg: 50 ohm, 200 ps and 7.0 dB at 8 GHz for len=1
Xn inn outn vss channel_leg len={len} vic={vic}   $ n leg, identical and uncoupled (no crosstalk modelled)
.ends channel

* One leg: 40 RLGC sections (the loss, 100 ps) then a lossless T line (100 ps).
.subckt channel_leg a b vss params: len=1 vic=0
X1  a   s1  vss channel_sec len={len}   $ 40 x 2.5 ps keeps every section far below cut-off
X2  s1  s2  vss channel_sec len={len}
X3  s2  s3  vss channel_sec len={len}
X4  s3  s4  vss channel_sec len={len}
X5  s4  s5  vss channel_sec len={len}
X6  s5  s6  vss channel_sec len={len}
X7  s6  s7  vss channel_sec len={len}
X8  s7  s8  vss channel_sec len={len}
X9  s8  s9  vss channel_sec len={len}
X10 s9  s10 vss channel_sec len={len}
X11 s10 s11 vss channel_sec len={len}
X12 s11 s12 vss channel_sec len={len}
X13 s12 s13 vss channel_sec len={len}
X14 s13 s14 vss channel_sec len={len}
X15 s14 s15 vss channel_sec len={len}
X16 s15 s16 vss channel_sec len={len}
X17 s16 s17 vss channel_sec len={len}
X18 s17 s18 vss channel_sec len={len}
X19 s18 s19 vss channel_sec len={len}
X20 s19 s20 vss channel_sec len={len}
X21 s20 s21 vss channel_sec len={len}
X22 s21 s22 vss channel_sec len={len}
X23 s22 s23 vss channel_sec len={len}
X24 s23 s24 vss channel_sec len={len}
X25 s24 s25 vss channel_sec len={len}
X26 s25 s26 vss channel_sec len={len}
X27 s26 s27 vss channel_sec len={len}
X28 s27 s28 vss channel_sec len={len}
X29 s28 s29 vss channel_sec len={len}
X30 s29 s30 vss channel_sec len={len}
X31 s30 s31 vss channel_sec len={len}
X32 s31 s32 vss channel_sec len={len}
X33 s32 s33 vss channel_sec len={len}
X34 s33 s34 vss channel_sec len={len}
X35 s34 s35 vss channel_sec len={len}
X36 s35 s36 vss channel_sec len={len}
X37 s36 s37 vss channel_sec len={len}
X38 s37 s38 vss channel_sec len={len}
X39 s38 s39 vss channel_sec len={len}
X40 s39 s40 vss channel_sec len={len}
T1 s40 vss b vss z0=50 td={100p*len} rel=10 ic={vic},0,{vic},0   $ the other 100 ps of the 200 ps trace, lossless
.ends channel_leg

* One section: 1/40 of the loss and 2.5 ps of the delay (len=1).
.subckt channel_sec a b vss params: len=1
R0  a  k0 {0.2730*len}      $ DC resistance: 10.92 ohm a leg / 40, gives 0.90 dB DC loss
Rk1 k0 k1 {0.1278*len}      $ skin pair, corner 30 MHz: R is its weight in the sqrt(f) fit, /40
Lk1 k0 k1 {678.0p*len}      $   L = R/(2 pi 30 MHz)
Rk2 k1 k2 {0.1449*len}      $ skin pair, corner 152 MHz
Lk2 k1 k2 {151.7p*len}      $   L = R/(2 pi 152 MHz)
Rk3 k2 k3 {0.3452*len}      $ skin pair, corner 770 MHz
Lk3 k2 k3 {71.38p*len}      $   L = R/(2 pi 770 MHz)
Rk4 k3 k4 {0.7701*len}      $ skin pair, corner 3.90 GHz
Lk4 k3 k4 {31.45p*len}      $   L = R/(2 pi 3.90 GHz)
Rk5 k4 k5 {1.740*len}       $ skin pair, corner 19.7 GHz
Lk5 k4 k5 {14.02p*len}      $   L = R/(2 pi 19.7 GHz)
Rk6 k5 k6 {4.211*len}       $ skin pair, corner 100 GHz: holds sqrt(f) up to 40 GHz
Lk6 k5 k6 {6.702p*len}      $   L = R/(2 pi 100 GHz)
L0  k6 b  {99.54p*len}      $ 125 pH (50 ohm x 2.5 ps) less 25.5 pH of skin inductance at 8 GHz
C0  b  vss {44.66f*len}     $ 50 fF (2.5 ps / 50 ohm) less 5.3 fF of dielectric dispersion at 8 GHz
Rd1 b  d1 {301.5k/len}      $ dielectric branch, corner 200 MHz: G from tan(d)=0.02 fit
Cd1 d1 vss {2.640f*len}     $   C = 1/(2 pi 200 MHz R)
Rd2 b  d2 {123.9k/len}      $ dielectric branch, corner 796 MHz
Cd2 d2 vss {1.614f*len}     $   C = 1/(2 pi 796 MHz R)
Rd3 b  d3 {27.63k/len}      $ dielectric branch, corner 3.17 GHz
Cd3 d3 vss {1.817f*len}     $   C = 1/(2 pi 3.17 GHz R)
Rd4 b  d4 {7.428k/len}      $ dielectric branch, corner 12.6 GHz
Cd4 d4 vss {1.698f*len}     $   C = 1/(2 pi 12.6 GHz R)
Rd5 b  d5 {1.635k/len}      $ dielectric branch, corner 50.2 GHz
Cd5 d5 vss {1.938f*len}     $   C = 1/(2 pi 50.2 GHz R)
Rd6 b  d6 {402.8/len}       $ dielectric branch, corner 200 GHz: holds G ~ f up to 40 GHz
Cd6 d6 vss {1.975f*len}     $   C = 1/(2 pi 200 GHz R)
.ends channel_sec

* Pad and ESD load at the receiver's pins (on the die): 150 fF a leg to vss.
.subckt pad_esd p n vss
Cp p vss {150f*cspread}     $ pad + ESD diodes of leg p: the specification's 150 fF
Cn n vss {150f*cspread}     $ same for leg n
.ends pad_esd
