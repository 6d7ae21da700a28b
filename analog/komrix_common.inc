* KOMRIX common cards, included by every block file in analog/.
* signoff keeps the top-level .param and .func cards of this file.
*
* mismatch: 0 for the nominal lane; a bench that draws mismatch sets it to 1 after
* including the netlist, and picks the draw with '.option seed=N' (N from a named seed).
.param mismatch=0
* dvt(nfin): threshold offset of one device, sigma 15 mV for two fins, scaling with
* 1/sqrt(nfin) (specification, "Blocks of the lane"). ngspice evaluates agauss once for
* each device instance, so equal devices draw independently (bench/tb_dvt.sp shows it).
.func dvt(nfin) {mismatch*0.015*sqrt(2/nfin)*agauss(0,1,1)}
