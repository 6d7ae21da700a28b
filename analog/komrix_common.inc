* KOMRIX common cards, included by every block file in analog/.
* signoff keeps the top-level .param and .func cards of this file.
*
* mismatch: 0 for the lane and every bench but one. A named draw is a table (review of the
* revised plan, P1): bench/draw.py gives each device its offset from the draw's name and the
* device's name in the lane, and sets it with `alter @n...[delvtrand]` after the netlist is read.
* The switch below draws from ngspice's own generator instead, in the order a deck is expanded;
* only bench/tb_dvt.sp sets it to 1, to show that dvt() draws independently for each device.
.param mismatch=0
* dvt(nfin): threshold offset of one device, sigma 15 mV for two fins, scaling with
* 1/sqrt(nfin) (specification, "Blocks of the lane"). ngspice evaluates agauss once for
* each device instance, so equal devices draw independently (bench/tb_dvt.sp shows it).
.func dvt(nfin) {mismatch*0.015*sqrt(2/nfin)*agauss(0,1,1)}
