* rx_term: the pad's 50 ohm termination, each leg to vcm, with vcm decoupled on die (KOMRIX lane).
*
* No transistor: two ideal resistors and one ideal capacitor, so the delvtrand rule has
* nothing to apply to, and the block has no local net (every node is a port).
* A differential signal sees 2 x 50 ohm (100 ohm differential, matched to the channel's
* 50 ohm legs); a common-mode signal sees 25 ohm into C1. vcm itself is made by rx_bias's
* ladder (a source of about 23 kohm), so C1 is the only low impedance vcm has above DC:
* 4 pF is 5 ohm at 8 GHz, small against the 25 ohm the two legs present, and with the
* ladder's 23 kohm a 0.1 us filter on the ladder's noise.
.include komrix_common.inc
.subckt rx_term inp inn vcm vss
* legs: 50 ohm each, the contract's termination (spreads with rspread, 42.5 to 57.5 ohm)
R1 inp vcm {50*rspread}
R2 inn vcm {50*rspread}
* on-die vcm decoupling: 4 pF = 5 ohm at 8 GHz (a few pF, as the architecture asks)
C1 vcm vss {4p*cspread}
.ends rx_term
