KOMRIX mismatch draw: two equal devices under one seed draw different threshold offsets
* Run: cd bench && ngspice -b tb_dvt.sp (tests/test_dvt.py runs it with a .spiceinit beside it).
* Shows that dvt() in analog/komrix_common.inc is evaluated once for each device instance,
* including devices inside two instances of one subcircuit.
.include ../analog/komrix_common.inc
.param mismatch=1
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=20261219
.subckt pairdev g d1 d2 vss
N1 d1 g vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}  $ two equal devices
N2 d2 g vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}
.ends pairdev
Vg g 0 0.35
Vd d 0 0.3
Xa g d d 0 pairdev
Xb g d d 0 pairdev
.control
op
show n.xa.n1 : delvtrand
show n.xa.n2 : delvtrand
show n.xb.n1 : delvtrand
show n.xb.n2 : delvtrand
.endc
.end
