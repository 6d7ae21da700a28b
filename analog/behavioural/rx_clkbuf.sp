* rx_clkbuf, behavioural view: each p_k is ck_k gated by en, and pe is cke gated by en, each
* with a 3 ps time constant (the five chains alike, so with cke = ck0 pe follows p0).
.include ../komrix_common.inc
.subckt rx_clkbuf ck0 ck90 ck180 ck270 cke en p0 p1 p2 p3 pe vdd vss
Bg0 g0 vss V = v(en,vss) > 0.5*v(vdd,vss) ? v(ck0,vss) : 0
Bg1 g1 vss V = v(en,vss) > 0.5*v(vdd,vss) ? v(ck90,vss) : 0
Bg2 g2 vss V = v(en,vss) > 0.5*v(vdd,vss) ? v(ck180,vss) : 0
Bg3 g3 vss V = v(en,vss) > 0.5*v(vdd,vss) ? v(ck270,vss) : 0
Bge ge vss V = v(en,vss) > 0.5*v(vdd,vss) ? v(cke,vss) : 0
R0 g0 p0 1k
C0 p0 vss 3f
R1 g1 p1 1k
C1 p1 vss 3f
R2 g2 p2 1k
C2 p2 vss 3f
R3 g3 p3 1k
C3 p3 vss 3f
Re ge pe 1k
Ce pe vss 3f
.ends rx_clkbuf
