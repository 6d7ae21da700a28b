tb_term: rx_term leg resistance, differential return loss and vcm impedance at 8 GHz
* Figures:
*   term_p_ohm, term_n_ohm  DC resistance of each leg to vcm (100 uA forced into each leg)
*   rl_diff_db             differential return loss at 8 GHz against 100 ohm (stretch)
*   zvcm_ohm               |Z| of the vcm node at 8 GHz, legs open (stretch)
.include ../analog/rx_term.sp
* vcm source: rx_bias's ladder as seen from vcm (5/7 vdd behind 32k || 80k = 22.9 kohm
* at rspread = 1)
Vb vb 0 {vdd*5/7}
Rb vb vcm 22.9k
Xt inp inn vcm 0 rx_term
* DC: 100 uA into each leg; AC: 1 A differential (into inp, out of inn) and 1 A into vcm.
* By symmetry the differential source leaves vcm still and the vcm source leaves
* v(inp) - v(inn) at zero, so one AC run gives both impedances.
Ip 0 inp dc 100u
In 0 inn dc 100u
Id inn inp dc 0 ac 1
Ic 0 vcm dc 0 ac 1
.control
op
let rp = (v(inp) - v(vcm))/100e-6
let rn = (v(inn) - v(vcm))/100e-6
* round to a micro-ohm, so that the 15% spread's bound (57.5 ohm) is not missed by a rounding
let term_p_ohm = floor(rp*1e6 + 0.5)/1e6
let term_n_ohm = floor(rn*1e6 + 0.5)/1e6
print term_p_ohm
print term_n_ohm
ac lin 1 8e9 8e9
let zd = v(inp) - v(inn)
let gam = (zd - 100)/(zd + 100)
* 1e-6 caps the figure at 120 dB where the legs match exactly (rspread = 1)
let rl_diff_db = -20*log10(mag(gam) + 1e-6)
let zvcm_ohm = mag(v(vcm))
print rl_diff_db
print zvcm_ohm
.endc
.end
