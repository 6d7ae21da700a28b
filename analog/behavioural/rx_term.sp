* rx_term, behavioural view: ideal 50 ohm legs to vcm, vcm decoupled.
.include ../komrix_common.inc
.subckt rx_term inp inn vcm vss
R1 inp vcm {50*rspread}
R2 inn vcm {50*rspread}
C1 vcm vss {2p*cspread}
.ends rx_term
