* rx_ctle: source-degenerated CTLE with a switched-capacitor boost (KOMRIX lane).
*
* Differential pair N1/N2 with resistive loads RLp/RLn. Each source has its own tail of 40
* contract units (nmos_lvt nfin=4 on nb, I_u = (vdd - vcm)/R_u each), and Rs between the
* sources sets the DC gain A0 = gm*RL/(1 + gm*Rs/2), about -5 dB. No DC current flows in Rs.
* Boost: bit i puts Cip - switch - Cin between the sources (Ci = 2^i * 40 fF per side, b0 the
* LSB), which pulls the zero 1/(pi*Rs*C) down to 0.7 GHz at code 15 and raises the 8 GHz gain over DC;
* the DC gain does not move with the code. Peaking at 8 GHz: about 0 dB at code 0, 10 to 12 dB
* at code 15 over the corners. Linear steps of C give steps in dB that shrink with the code
* (about 2 dB from code 0 to 1, 0.1 dB from 14 to 15): monotonic, finest at high boost.
* Output common mode: RL carries 40 units, so RL = R_u/40 would drop exactly vdd - vcm if each
* tail unit carried I_u. The units here sit at a 0.18 to 0.24 V drain, not the 0.15 V of the
* reference, and carry 3 to 7% more, so RL is 4% below R_u/40: the output common mode then
* sits within about 10 mV of vcm over corners and rspread (review R11).
* en=0 opens the bias transmission gate and pulls the tail gates to vss: leakage only (40 nA at tt).
.include komrix_common.inc
.subckt rx_ctle inp inn outp outn b0 b1 b2 b3 nb en vdd vss
* --- loads: R_u/40 = 250 ohm less 4% for the tails' drain-voltage excess (see above)
RLp vdd outp {240*rspread}
RLn vdd outn {240*rspread}
* --- input pair: slvt, 4 fins a tail unit (5 uA/fin): gm/I about 15 /V at tt, and a source
* node at 0.18 to 0.24 V over the corners, high enough that the tails stay out of triode at
* the -125 mV input peak (lvt put the source at 0.15 V at ss cold and expanded the gain by
* 6%), low enough that the pair stays saturated at the +125 mV peak
N1 outn inp sp vss nmos_slvt l=20n nfin=160 delvtrand={dvt(160)}
N2 outp inn sn vss nmos_slvt l=20n nfin=160 delvtrand={dvt(160)}
* --- tails: 40 contract units (nfin=4 each) per side: 0.85 mA a side at tt (40 x 21 uA), RL*C_out pole
* near 30 GHz with the 17 fF load
N3 sp nbl vss vss nmos_lvt l=20n nfin=160 delvtrand={dvt(160)}
N4 sn nbl vss vss nmos_lvt l=20n nfin=160 delvtrand={dvt(160)}
* --- degeneration: gm*Rs/2 about 5, DC gain about -5 dB (-4.7 to -5.3 over corners); at 700
* the 8 GHz peaking at code 15 fell to 9.5 dB at ss hot, and more Rs swings the sources further
* (the tails' triode expansion at ss cold reads 3.5% at 800)
Rs sp sn {800*rspread}
* --- boost: per side Ci = 2^i * 40 fF; each switch sized with its Ci (about 5.2k/fin on at
* Vgs = vdd, so R_sw*Ci is the same for every bit, its pole near 60 GHz); 100k to vss holds
* the floating plates at 0 V so that an on switch sees the full vdd on its gate
C0p sp x0p {40f*cspread}
C0n sn x0n {40f*cspread}
N5 x0p b0 x0n vss nmos_lvt l=20n nfin=26 delvtrand={dvt(26)}
R0p x0p vss {100k*rspread}
R0n x0n vss {100k*rspread}
C1p sp x1p {80f*cspread}
C1n sn x1n {80f*cspread}
N6 x1p b1 x1n vss nmos_lvt l=20n nfin=50 delvtrand={dvt(50)}
R1p x1p vss {100k*rspread}
R1n x1n vss {100k*rspread}
C2p sp x2p {160f*cspread}
C2n sn x2n {160f*cspread}
N7 x2p b2 x2n vss nmos_lvt l=20n nfin=100 delvtrand={dvt(100)}
R2p x2p vss {100k*rspread}
R2n x2n vss {100k*rspread}
C3p sp x3p {320f*cspread}
C3n sn x3n {320f*cspread}
N8 x3p b3 x3n vss nmos_lvt l=20n nfin=200 delvtrand={dvt(200)}
R3p x3p vss {100k*rspread}
R3n x3n vss {100k*rspread}
* --- enable: inverter makes enb; a transmission gate passes nb to the tail gates nbl, and a
* pull-down holds nbl at vss while en=0 (minimum devices: they carry no current at DC)
N9 enb en vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N10 enb en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N11 nb en nbl vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N12 nb enb nbl vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
N13 nbl enb vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
* --- wire loads on local nets
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_nbl nbl vss {cwire}
Cw_enb enb vss {cwire}
Cw_x0p x0p vss {cwire}
Cw_x0n x0n vss {cwire}
Cw_x1p x1p vss {cwire}
Cw_x1n x1n vss {cwire}
Cw_x2p x2p vss {cwire}
Cw_x2n x2n vss {cwire}
Cw_x3p x3p vss {cwire}
Cw_x3n x3n vss {cwire}
.ends rx_ctle
