* rx_ctle: source-degenerated CTLE with a switched-capacitor boost (KOMRIX lane).
*
* Differential pair N1/N2 with resistive loads RLp/RLn. Each source has its own tail of 40
* contract units (nmos_lvt nfin=48 on nb_ctle, I_u = (vdd - vcm)/R_u each: rx_bias), and Rs
* between the sources sets the DC gain A0 = gm*RL/(1 + gm*Zs), Zs = Rs/2 in parallel with a
* tail's output resistance, about -5 dB. No DC current flows in Rs.
* Crossed corners (supply, temperature and the 15% passive spread crossed): the tails' output
* resistance shunts the degeneration, most where they carry most (R -15%), so the units run at
* 0.4 uA a fin, deep in weak inversion, where their output resistance holds down to a 0.07 V
* drain; the pair is lvt, so that at 125 C its gate may sit 0.2 V above its drain at the input
* peak and stay saturated (an slvt pair went into triode there: 7% compression at ff, 0.665 V,
* 125 C, R +15%).
* Boost: bit i puts Cip - switch - Cin between the sources (Ci = 2^i * 40 fF per side, b0 the
* LSB), which pulls the zero 1/(pi*Rs*C) down to 0.6 GHz at code 15 and raises the 8 GHz gain
* over DC; the DC gain does not move with the code. Peaking at 8 GHz: about 0 dB at code 0, 12
* to 15 dB at code 15 over the corners and the crossings. Linear steps of C give steps in dB
* that shrink with the code (about 2 dB from code 0 to 1, 0.1 dB from 14 to 15): monotonic,
* finest at high boost.
* Output common mode: RL carries 40 units, so RL = R_u/40 would drop exactly vdd - vcm if each
* tail unit carried I_u. The units here sit at a 0.16 to 0.25 V drain, not the 0.15 V of the
* reference, and carry more, so RL is 9% below R_u/40: the output common mode then sits from
* about 16 mV above vcm (ss, -40 C, R -15%) to 8 mV below over corners, crossings and rspread
* (review R11); a higher output common mode also gives the pair its drain at 125 C.
* en=0 opens the bias transmission gate and pulls the tail gates to vss: leakage only (0.43 uA
* at tt, 17 uA at ff, 0.665 V, 125 C, R -15%: the wide tails).
* Input: 12 fF a side at code 0, 33 fF at code 15 (8 GHz, tt; the lvt pair's gate, whose
* source the boost holds still at code 15), on the pad's 150 fF.
.include komrix_common.inc
.subckt rx_ctle inp inn outp outn b0 b1 b2 b3 nb en vdd vss
* --- loads: R_u/40 = 250 ohm less 9% for the tails' drain-voltage excess and to lift the
* pair's drain at 125 C (at 240 the output sat 14 mV below vcm at ff 125 C, R +15%)
RLp vdd outp {228*rspread}
RLn vdd outn {228*rspread}
* --- input pair: lvt, 560 fins (1.5 uA a fin at tt, weak inversion: gm/I about 24 /V); its
* threshold keeps it saturated with the gate 0.2 V above the drain at 125 C, and its width
* puts the sources at 0.16 V (ss, -40 C, R -15%) to 0.25 V (ff, 125 C), the window between the
* tails' floor at the -125 mV input peak and the pair's at the +125 mV peak (with 32-fin units:
* 480 fins read 6.9% compression at ss -40 C, R -15%; 640 read 4.8% at ff 125 C, R +15%)
N1 outn inp sp vss nmos_lvt l=20n nfin=560 delvtrand={dvt(560)}
N2 outp inn sn vss nmos_lvt l=20n nfin=560 delvtrand={dvt(560)}
* --- tails: 40 contract units (nfin=48 each) per side: 0.85 mA a side at tt (40 x 21 uA); at
* 4 fins a unit their output resistance (0.7 kohm at ss 125 C, R -15%) halved the
* degeneration and the boost read 7.6 dB; 48 fins hold it to a 0.07 V drain at the input peak
* (32 fins: 5.4% compression at ss -40 C, R -15%). Their drain capacitance at the sources
* adds a little peaking at code 0 (bandwidth above 50 GHz)
N3 sp nbl vss vss nmos_lvt l=20n nfin=1920 delvtrand={dvt(1920)}
N4 sn nbl vss vss nmos_lvt l=20n nfin=1920 delvtrand={dvt(1920)}
* --- degeneration: DC gain -4.8 to -5.8 dB; more Rs takes output swing off the pair's drain at
* 0.5 Vppd in, which it needs at 125 C (with 32-fin units and 480 fins, 800 read 6.1% at ff
* 125 C, R +15%), and swings the sources further onto the tails (950: 5.9% at ss -40 C, R -15%)
Rs sp sn {900*rspread}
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
