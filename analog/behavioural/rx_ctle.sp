* rx_ctle, behavioural view: H(s) = a0 + k(b) * s/(s + wz), then one pole at fp, then a
* tanh compression. k(b) = kmax * b/15 sets the boost: a0 = 0.5 (-6 dB DC), kmax = 1.0 gives
* about 9 dB at 8 GHz over DC at code 15, 0 dB at code 0. Output common mode 5/7 vdd.
.include ../komrix_common.inc
.subckt rx_ctle inp inn outp outn b0 b1 b2 b3 nb en vdd vss
.param a0=0.5 kmax=1.0 fz=2.5e9 fp=20e9 ysat=0.45
Bcode code vss V = ((v(b0,vss)>0.5*v(vdd,vss)?1:0) + 2*(v(b1,vss)>0.5*v(vdd,vss)?1:0) + 4*(v(b2,vss)>0.5*v(vdd,vss)?1:0) + 8*(v(b3,vss)>0.5*v(vdd,vss)?1:0))/15
Bon on vss V = v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0
Bd din vss V = v(inp,inn)
Chp din hp 1p
Rhp hp vss {1/(6.2832*fz*1p)}
Bsum sum vss V = v(on,vss)*(a0*v(din,vss) + kmax*v(code,vss)*v(hp,vss))
Rlp sum lp 1k
Clp lp vss {1/(6.2832*fp*1k)}
Bop outp vss V = v(vdd,vss)*5/7 + 0.5*ysat*tanh(v(lp,vss)/ysat)
Bon2 outn vss V = v(vdd,vss)*5/7 - 0.5*ysat*tanh(v(lp,vss)/ysat)
.ends rx_ctle
