* rx_bias, behavioural view: ideal lines. vcm = 5/7 vdd. The tail lines nb_ctle and nb_vga and
* the side-pair line vr sit at their typical-corner values (nb_ctle 0.23 V, nb_vga 0.346 V, vr
* 0.299 V, from the transistor rx_bias's bench at tt_0v70_25c); the behavioural CTLE, VGA and
* slicer do not use them. The contract they stand for (a CTLE tail unit nmos_lvt nfin=48, a VGA
* tail unit nfin=4, each at 0.15 V drain, carries (vdd - vcm)/(10k*rspread); a side unit nfin=2
* at 0.2 V carries (vdd - vcm)/(40k*rspread)) is the transistor block's. en=0 drops vcm and every line to vss. Each line leaves through 100 ohm.
.include ../komrix_common.inc
.subckt rx_bias ibias en vcm nb_ctle nb_vga vr vdd vss
Bon on vss V = v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0
Bvcm vcm1 vss V = v(on,vss)*v(vdd,vss)*5/7
Rvcm vcm1 vcm 100
* the bench sinks 100 uA from ibias: an ideal 2 kohm source keeps the pin at vdd - 0.2 V
Rib vdd ibias 2k
Bnc nbc1 vss V = v(on,vss)*0.23
Rnc nbc1 nb_ctle 100
Bnv nbv1 vss V = v(on,vss)*0.346
Rnv nbv1 nb_vga 100
Bvr vr1 vss V = v(on,vss)*0.299
Rvr vr1 vr 100
.ends rx_bias
