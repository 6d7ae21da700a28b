* rx_vga, behavioural view: gain 0 dB at code 0 rising 0.5 dB a code, one pole at fp,
* tanh compression; zero=1 makes the output difference zero. Output common mode 5/7 vdd.
.include ../komrix_common.inc
.subckt rx_vga inp inn outp outn g0 g1 g2 g3 zero nb en vdd vss
.param fp=25e9 ysat=0.5
Bcode code vss V = (v(g0,vss)>0.5*v(vdd,vss)?1:0) + 2*(v(g1,vss)>0.5*v(vdd,vss)?1:0) + 4*(v(g2,vss)>0.5*v(vdd,vss)?1:0) + 8*(v(g3,vss)>0.5*v(vdd,vss)?1:0)
Bk k vss V = (v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0) * (v(zero,vss) > 0.5*v(vdd,vss) ? 0 : 1) * pow(10, 0.5*v(code,vss)/20)
Bsum sum vss V = v(k,vss)*v(inp,inn)
Rlp sum lp 1k
Clp lp vss {1/(6.2832*fp*1k)}
Bop outp vss V = v(vdd,vss)*5/7 + 0.5*ysat*tanh(v(lp,vss)/ysat)
Bon2 outn vss V = v(vdd,vss)*5/7 - 0.5*ysat*tanh(v(lp,vss)/ysat)
.ends rx_vga
