* rx_slicer, behavioural view: an ideal sampler at clk's rising edge. The threshold is
* (-1)^s * m * vdd/229: the cell's resistor DAC steps vdd/240, and its threshold measures
* 1.04 to 1.06 times that (tb_slicer: 3.06 mV at tt, 2.88 to 3.25 mV at the corners); a master
* sample-and-hold tracks while clk is low and holds while it is high, a slave passes the held comparison (through an ideal buffer, so that the two
* capacitors share no charge) while clk is high and holds while it is low,
* so q changes only just after a rising edge and holds a whole cycle. The decision is a
* tanh of 1 mV width (a hard comparison chatters at an input held on the threshold), and q
* edges have a 3 ps time constant.
.include ../komrix_common.inc
.subckt rx_slicer inp inn clk vr s m0 m1 m2 m3 m4 m5 m6 q qb vdd vss
Bm mag vss V = (v(m0,vss)>0.5*v(vdd,vss)?1:0) + 2*(v(m1,vss)>0.5*v(vdd,vss)?1:0) + 4*(v(m2,vss)>0.5*v(vdd,vss)?1:0) + 8*(v(m3,vss)>0.5*v(vdd,vss)?1:0) + 16*(v(m4,vss)>0.5*v(vdd,vss)?1:0) + 32*(v(m5,vss)>0.5*v(vdd,vss)?1:0) + 64*(v(m6,vss)>0.5*v(vdd,vss)?1:0)
Bcmp cmp vss V = v(inp,inn) - (v(s,vss) > 0.5*v(vdd,vss) ? -1 : 1)*v(vdd,vss)/229*v(mag,vss)
Bckb ckb vss V = v(vdd,vss) - v(clk,vss)
S1 cmp hm ckb vss swon
Chm hm vss 10f
Bhm hmb vss V = v(hm,vss)
S2 hmb hs clk vss swon
Chs hs vss 10f
Bq qi vss V = v(vdd,vss)*(0.5 + 0.5*tanh(v(hs,vss)/1m))
Rq qi q 1k
Cq q vss 3f
Bqb qbi vss V = v(vdd,vss)*(0.5 - 0.5*tanh(v(hs,vss)/1m))
Rqb qbi qb 1k
Cqb qb vss 3f
.model swon sw vt={0.5*vdd} vh=0 ron=10 roff=1e12
.ends rx_slicer
