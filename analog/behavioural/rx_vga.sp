* rx_vga, behavioural view: the transistor block's gain law at tt, one pole at fp, tanh
* compression; zero=1 makes the output difference zero. Output common mode 23/35 vdd
* (vcm - 40 mV), as the transistor block's common-mode loop holds it.
* Gain law (rx_vga's header): A(code) = A15 / (1 + X*(15 - code)/15), A15 = +5.8 dB, X = 1.26
* (bench/tb_vga.sp at tt, into 13 slicers of 5.03 fF: -1.3 to +5.8 dB; smallest -3 dB bandwidth
* 23.7 GHz, which the one pole takes as fp; the block's 0.75 dB of peaking is left out). The
* shunt codes lower the load, so the output at which the gain compresses falls with them:
* ysat = ysat15 / (1 + X*(15 - code)/15).
.include ../komrix_common.inc
.subckt rx_vga inp inn outp outn g0 g1 g2 g3 zero nb en vdd vss
.param fp=24e9 a15=1.95 xsh=1.26 ysat15=0.8
Bcode code vss V = (v(g0,vss)>0.5*v(vdd,vss)?1:0) + 2*(v(g1,vss)>0.5*v(vdd,vss)?1:0) + 4*(v(g2,vss)>0.5*v(vdd,vss)?1:0) + 8*(v(g3,vss)>0.5*v(vdd,vss)?1:0)
Bden den vss V = 1 + xsh*(15 - v(code,vss))/15
Bk k vss V = (v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0) * (v(zero,vss) > 0.5*v(vdd,vss) ? 0 : 1) * a15/v(den,vss)
Bys ys vss V = ysat15/v(den,vss)
Bsum sum vss V = v(k,vss)*v(inp,inn)
Rlp sum lp 1k
Clp lp vss {1/(6.2832*fp*1k)}
Bop outp vss V = v(vdd,vss)*23/35 + 0.5*v(ys,vss)*tanh(v(lp,vss)/v(ys,vss))
Bon2 outn vss V = v(vdd,vss)*23/35 - 0.5*v(ys,vss)*tanh(v(lp,vss)/v(ys,vss))
.ends rx_vga
