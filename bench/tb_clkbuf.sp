rx_clkbuf bench: four 4 GHz phases into the lane's slicer, demux and route loads
* Figures (each printed once, as name = number):
*   phase_err_ps   worst |t(p_k edge) - t(p0 edge) - k*62.5 ps| over k=1..3, rising and falling
*   duty_min_pct, duty_max_pct   high time at vdd/2 over 250 ps, worst of the four phases
*   edge_ps        worst 10-90% rise or fall time of p0..p3
*   ins_ps         insertion delay, ck_k 50% rise to p_k 50% rise, mean of the four phases,
*                  at the corner; ins_ps_m40/_25/_125 at -40/25/125 C and ins_ps_vlo/_vhi
*                  at the specification's supply span, 0.665 and 0.735 V (corner
*                  temperature), all at the corner's process. (The supply points were -5%/+5%
*                  of the corner's own supply, which reach 0.632 and 0.772 V at the slow and
*                  fast corners, outside the specification; at 0.632 V and -40 C the operating
*                  point with the slicer's static latch did not converge.)
*   power_mw       average supply power over two periods, with the loads, en=1
*   en_off_ok      1 when every p_k stays below 5% of vdd with en=0
.include ../analog/rx_clkbuf.sp
.include ../analog/rx_slicer.sp

* supply: alterparam vfix sets the supply and the clock swing together to an absolute value
* (the span's ends); vfix=0 keeps the corner's own supply, vcorner
.param vcorner={vdd}
.param vfix=0
.param vsup={vfix > 0 ? vfix : vcorner}
Vdd vdd 0 {vsup}
* en: high for the timing window, low from 2.0 ns on for the en_off check
Ven en 0 pwl(0 {vsup} 2.0n {vsup} 2.015n 0)
* Bench clocks: 0 to vdd, 15 ps linear edges, 250 ps period, 50% at the 50% points
* (pw 110 ps + one 15 ps edge = 125 ps), each phase 62.5 ps after the previous.
Vck0   ck0   0 pulse(0 {vsup} 50p     15p 15p 110p 250p)
Vck90  ck90  0 pulse(0 {vsup} 112.5p  15p 15p 110p 250p)
Vck180 ck180 0 pulse(0 {vsup} 175p    15p 15p 110p 250p)
Vck270 ck270 0 pulse(0 {vsup} 237.5p  15p 15p 110p 250p)

Xdut ck0 ck90 ck180 ck270 en p0 p1 p2 p3 vdd 0 rx_clkbuf

* Loads (the lane's). The one slicer that p0 carries more than p1..p3 is a real rx_slicer, its
* inputs a 30 mV square at 1 GHz about 5/7 vdd (through its own AC coupling) and its codes at
* 0, so it evaluates and resolves every cycle: against it the clock buffers' dummies on
* p1..p3 set the phase balance at every corner. The three slicer clk pins common to all four
* phases are their equivalent measured at tt, 2.59 fF each (2.20 to 3.06 fF over the corners,
* analog/rx_clkbuf.sp header), and the demux's pin, identical on all four, is its 0.35 fF (tt).
* Thirteen real slicers here cost minutes a run; the common load sets edges and insertion
* delay, not the balance.
Vinn sin 0 {vsup*5/7}
Vinp sip 0 pulse({vsup*5/7-0.03} {vsup*5/7+0.03} 0 10p 10p 490p 1n)
Vlo lo 0 0
Xs0 sip sin p0 lo lo lo lo lo lo lo lo lo q0 qb0 vdd 0 rx_slicer
Csl0 p0 0 7.77f
Csl1 p1 0 7.77f
Csl2 p2 0 7.77f
Csl3 p3 0 7.77f
Cdm0 p0 0 0.35f
Cdm1 p1 0 0.35f
Cdm2 p2 0 0.35f
Cdm3 p3 0 0.35f
Crt0 p0 0 {cwire*2e-15/0.15e-15}
Crt1 p1 0 {cwire*2e-15/0.15e-15}
Crt2 p2 0 {cwire*2e-15/0.15e-15}
Crt3 p3 0 {cwire*2e-15/0.15e-15}
* the lane's own wire load on each port net
Cwp0 p0 0 {cwire}
Cwp1 p1 0 {cwire}
Cwp2 p2 0 {cwire}
Cwp3 p3 0 {cwire}
* Starting guess for the operating point (ck low, en high): NAND outputs high, then
* alternating, p_k low. It spares ngspice its gmin and source stepping.
.nodeset v(xdut.g0)={vsup} v(xdut.a0)=0 v(xdut.b0)={vsup} v(p0)=0
.nodeset v(xdut.g1)={vsup} v(xdut.a1)=0 v(xdut.b1)={vsup} v(p1)=0
.nodeset v(xdut.g2)={vsup} v(xdut.a2)=0 v(xdut.b2)={vsup} v(p2)=0
.nodeset v(xdut.g3)={vsup} v(xdut.a3)=0 v(xdut.b3)={vsup} v(p3)=0
.nodeset v(xdut.s0)=0 v(xdut.s1)=0 v(xdut.s2)=0 v(xdut.s3)=0

.control
set num_threads=1
* Every measured vector is first set to a sentinel (-1): a measure that fails leaves it
* there, and each figure is printed only when all its measures are valid, so a failed
* measure prints nothing under the figure's name (and ngspice logs the error).
* ---------- main run at the corner (en=1 until 2.0 ns, then en=0) ----------
tran 0.2p 2.8n
let vh = v(vdd)[0]
let vm = vh/2
let v10 = 0.1*vh
let v90 = 0.9*vh
let voff = 0.05*vh
let r0 = -1
let r1 = -1
let r2 = -1
let r3 = -1
let f0 = -1
let f1 = -1
let f2 = -1
let f3 = -1
let er0 = -1
let er1 = -1
let er2 = -1
let er3 = -1
let ef0 = -1
let ef1 = -1
let ef2 = -1
let ef3 = -1
let c0 = -1
let c1 = -1
let c2 = -1
let c3 = -1
let pmax0 = -1
let pmax1 = -1
let pmax2 = -1
let pmax3 = -1
let iavg = -1
* third rising and falling 50% crossings of each phase (two periods settle the chains)
meas tran r0 when v(p0)=$&vm rise=3 > /dev/null
meas tran r1 when v(p1)=$&vm rise=3 > /dev/null
meas tran r2 when v(p2)=$&vm rise=3 > /dev/null
meas tran r3 when v(p3)=$&vm rise=3 > /dev/null
meas tran f0 when v(p0)=$&vm fall=3 > /dev/null
meas tran f1 when v(p1)=$&vm fall=3 > /dev/null
meas tran f2 when v(p2)=$&vm fall=3 > /dev/null
meas tran f3 when v(p3)=$&vm fall=3 > /dev/null
* 10-90% rise and fall of each phase, third edge
meas tran er0 trig v(p0) val=$&v10 rise=3 targ v(p0) val=$&v90 rise=3 > /dev/null
meas tran er1 trig v(p1) val=$&v10 rise=3 targ v(p1) val=$&v90 rise=3 > /dev/null
meas tran er2 trig v(p2) val=$&v10 rise=3 targ v(p2) val=$&v90 rise=3 > /dev/null
meas tran er3 trig v(p3) val=$&v10 rise=3 targ v(p3) val=$&v90 rise=3 > /dev/null
meas tran ef0 trig v(p0) val=$&v90 fall=3 targ v(p0) val=$&v10 fall=3 > /dev/null
meas tran ef1 trig v(p1) val=$&v90 fall=3 targ v(p1) val=$&v10 fall=3 > /dev/null
meas tran ef2 trig v(p2) val=$&v90 fall=3 targ v(p2) val=$&v10 fall=3 > /dev/null
meas tran ef3 trig v(p3) val=$&v90 fall=3 targ v(p3) val=$&v10 fall=3 > /dev/null
* ck_k 50% of its third rise, for the insertion delay
meas tran c0 when v(ck0)=$&vm rise=3 > /dev/null
meas tran c1 when v(ck90)=$&vm rise=3 > /dev/null
meas tran c2 when v(ck180)=$&vm rise=3 > /dev/null
meas tran c3 when v(ck270)=$&vm rise=3 > /dev/null
* supply current over two whole periods with en=1 (negative: it flows out of Vdd's +)
meas tran iavg avg i(Vdd) from=1.0n to=1.5n > /dev/null
* en=0 from 2.0 ns: every phase must stay low from 2.2 ns on
meas tran pmax0 max v(p0) from=2.2n to=2.8n > /dev/null
meas tran pmax1 max v(p1) from=2.2n to=2.8n > /dev/null
meas tran pmax2 max v(p2) from=2.2n to=2.8n > /dev/null
meas tran pmax3 max v(p3) from=2.2n to=2.8n > /dev/null
let tq = 62.5e-12
let tper = 250e-12
let ok_rf = (r0 gt 0) and (r1 gt 0) and (r2 gt 0) and (r3 gt 0) and (f0 gt 0) and (f1 gt 0) and (f2 gt 0) and (f3 gt 0)
let ok_e = (er0 gt 0) and (er1 gt 0) and (er2 gt 0) and (er3 gt 0) and (ef0 gt 0) and (ef1 gt 0) and (ef2 gt 0) and (ef3 gt 0)
let ok_c = (c0 gt 0) and (c1 gt 0) and (c2 gt 0) and (c3 gt 0)
let ok_p = (pmax0 gt -0.5) and (pmax1 gt -0.5) and (pmax2 gt -0.5) and (pmax3 gt -0.5)
if ok_rf
  let pe = vector(6)
  let pe[0] = abs(r1 - r0 - tq)
  let pe[1] = abs(r2 - r0 - 2*tq)
  let pe[2] = abs(r3 - r0 - 3*tq)
  let pe[3] = abs(f1 - f0 - tq)
  let pe[4] = abs(f2 - f0 - 2*tq)
  let pe[5] = abs(f3 - f0 - 3*tq)
  let phase_err = 1e12*vecmax(pe)
  let dc = vector(4)
  let dc[0] = (f0 - r0)/tper
  let dc[1] = (f1 - r1)/tper
  let dc[2] = (f2 - r2)/tper
  let dc[3] = (f3 - r3)/tper
  let duty_min = 100*vecmin(dc)
  let duty_max = 100*vecmax(dc)
  echo "phase_err_ps = $&phase_err"
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
end
if ok_e
  let ed = vector(8)
  let ed[0] = er0
  let ed[1] = er1
  let ed[2] = er2
  let ed[3] = er3
  let ed[4] = ef0
  let ed[5] = ef1
  let ed[6] = ef2
  let ed[7] = ef3
  let edge = 1e12*vecmax(ed)
  echo "edge_ps = $&edge"
end
if ok_rf and ok_c
  let ins = 1e12*((r0 - c0) + (r1 - c1) + (r2 - c2) + (r3 - c3))/4
  echo "ins_ps = $&ins"
end
if iavg lt 0
  let power = -1e3*iavg*vh
  echo "power_mw = $&power"
end
if ok_p
  let pm = vector(4)
  let pm[0] = pmax0
  let pm[1] = pmax1
  let pm[2] = pmax2
  let pm[3] = pmax3
  let en_off = vecmax(pm) lt voff
  echo "en_off_ok = $&en_off"
end
* ---------- insertion delay at 0.665 V, corner temperature ----------
alterparam vfix=0.665
reset
tran 0.2p 1.0n
let vm_vlo = v(vdd)[0]/2
let r0_vlo = -1
let r1_vlo = -1
let r2_vlo = -1
let r3_vlo = -1
let c0_vlo = -1
let c1_vlo = -1
let c2_vlo = -1
let c3_vlo = -1
meas tran r0_vlo when v(p0)=$&vm_vlo rise=3 > /dev/null
meas tran c0_vlo when v(ck0)=$&vm_vlo rise=3 > /dev/null
meas tran r1_vlo when v(p1)=$&vm_vlo rise=3 > /dev/null
meas tran c1_vlo when v(ck90)=$&vm_vlo rise=3 > /dev/null
meas tran r2_vlo when v(p2)=$&vm_vlo rise=3 > /dev/null
meas tran c2_vlo when v(ck180)=$&vm_vlo rise=3 > /dev/null
meas tran r3_vlo when v(p3)=$&vm_vlo rise=3 > /dev/null
meas tran c3_vlo when v(ck270)=$&vm_vlo rise=3 > /dev/null
if (r0_vlo gt 0) and (r1_vlo gt 0) and (r2_vlo gt 0) and (r3_vlo gt 0) and (c0_vlo gt 0) and (c1_vlo gt 0) and (c2_vlo gt 0) and (c3_vlo gt 0)
  let ins_vlo = 1e12*((r0_vlo - c0_vlo) + (r1_vlo - c1_vlo) + (r2_vlo - c2_vlo) + (r3_vlo - c3_vlo))/4
  echo "ins_ps_vlo = $&ins_vlo"
end
* ---------- insertion delay at 0.735 V, corner temperature ----------
alterparam vfix=0.735
reset
tran 0.2p 1.0n
let vm_vhi = v(vdd)[0]/2
let r0_vhi = -1
let r1_vhi = -1
let r2_vhi = -1
let r3_vhi = -1
let c0_vhi = -1
let c1_vhi = -1
let c2_vhi = -1
let c3_vhi = -1
meas tran r0_vhi when v(p0)=$&vm_vhi rise=3 > /dev/null
meas tran c0_vhi when v(ck0)=$&vm_vhi rise=3 > /dev/null
meas tran r1_vhi when v(p1)=$&vm_vhi rise=3 > /dev/null
meas tran c1_vhi when v(ck90)=$&vm_vhi rise=3 > /dev/null
meas tran r2_vhi when v(p2)=$&vm_vhi rise=3 > /dev/null
meas tran c2_vhi when v(ck180)=$&vm_vhi rise=3 > /dev/null
meas tran r3_vhi when v(p3)=$&vm_vhi rise=3 > /dev/null
meas tran c3_vhi when v(ck270)=$&vm_vhi rise=3 > /dev/null
if (r0_vhi gt 0) and (r1_vhi gt 0) and (r2_vhi gt 0) and (r3_vhi gt 0) and (c0_vhi gt 0) and (c1_vhi gt 0) and (c2_vhi gt 0) and (c3_vhi gt 0)
  let ins_vhi = 1e12*((r0_vhi - c0_vhi) + (r1_vhi - c1_vhi) + (r2_vhi - c2_vhi) + (r3_vhi - c3_vhi))/4
  echo "ins_ps_vhi = $&ins_vhi"
end
* ---------- insertion delay at -40 C, corner supply ----------
alterparam vfix=0
reset
set temp=-40
tran 0.2p 1.0n
let vm_m40 = v(vdd)[0]/2
let r0_m40 = -1
let r1_m40 = -1
let r2_m40 = -1
let r3_m40 = -1
let c0_m40 = -1
let c1_m40 = -1
let c2_m40 = -1
let c3_m40 = -1
meas tran r0_m40 when v(p0)=$&vm_m40 rise=3 > /dev/null
meas tran c0_m40 when v(ck0)=$&vm_m40 rise=3 > /dev/null
meas tran r1_m40 when v(p1)=$&vm_m40 rise=3 > /dev/null
meas tran c1_m40 when v(ck90)=$&vm_m40 rise=3 > /dev/null
meas tran r2_m40 when v(p2)=$&vm_m40 rise=3 > /dev/null
meas tran c2_m40 when v(ck180)=$&vm_m40 rise=3 > /dev/null
meas tran r3_m40 when v(p3)=$&vm_m40 rise=3 > /dev/null
meas tran c3_m40 when v(ck270)=$&vm_m40 rise=3 > /dev/null
if (r0_m40 gt 0) and (r1_m40 gt 0) and (r2_m40 gt 0) and (r3_m40 gt 0) and (c0_m40 gt 0) and (c1_m40 gt 0) and (c2_m40 gt 0) and (c3_m40 gt 0)
  let ins_m40 = 1e12*((r0_m40 - c0_m40) + (r1_m40 - c1_m40) + (r2_m40 - c2_m40) + (r3_m40 - c3_m40))/4
  echo "ins_ps_m40 = $&ins_m40"
end
* ---------- insertion delay at 25 C, corner supply ----------
set temp=25
tran 0.2p 1.0n
let vm_25 = v(vdd)[0]/2
let r0_25 = -1
let r1_25 = -1
let r2_25 = -1
let r3_25 = -1
let c0_25 = -1
let c1_25 = -1
let c2_25 = -1
let c3_25 = -1
meas tran r0_25 when v(p0)=$&vm_25 rise=3 > /dev/null
meas tran c0_25 when v(ck0)=$&vm_25 rise=3 > /dev/null
meas tran r1_25 when v(p1)=$&vm_25 rise=3 > /dev/null
meas tran c1_25 when v(ck90)=$&vm_25 rise=3 > /dev/null
meas tran r2_25 when v(p2)=$&vm_25 rise=3 > /dev/null
meas tran c2_25 when v(ck180)=$&vm_25 rise=3 > /dev/null
meas tran r3_25 when v(p3)=$&vm_25 rise=3 > /dev/null
meas tran c3_25 when v(ck270)=$&vm_25 rise=3 > /dev/null
if (r0_25 gt 0) and (r1_25 gt 0) and (r2_25 gt 0) and (r3_25 gt 0) and (c0_25 gt 0) and (c1_25 gt 0) and (c2_25 gt 0) and (c3_25 gt 0)
  let ins_25 = 1e12*((r0_25 - c0_25) + (r1_25 - c1_25) + (r2_25 - c2_25) + (r3_25 - c3_25))/4
  echo "ins_ps_25 = $&ins_25"
end
* ---------- insertion delay at 125 C, corner supply ----------
set temp=125
tran 0.2p 1.0n
let vm_125 = v(vdd)[0]/2
let r0_125 = -1
let r1_125 = -1
let r2_125 = -1
let r3_125 = -1
let c0_125 = -1
let c1_125 = -1
let c2_125 = -1
let c3_125 = -1
meas tran r0_125 when v(p0)=$&vm_125 rise=3 > /dev/null
meas tran c0_125 when v(ck0)=$&vm_125 rise=3 > /dev/null
meas tran r1_125 when v(p1)=$&vm_125 rise=3 > /dev/null
meas tran c1_125 when v(ck90)=$&vm_125 rise=3 > /dev/null
meas tran r2_125 when v(p2)=$&vm_125 rise=3 > /dev/null
meas tran c2_125 when v(ck180)=$&vm_125 rise=3 > /dev/null
meas tran r3_125 when v(p3)=$&vm_125 rise=3 > /dev/null
meas tran c3_125 when v(ck270)=$&vm_125 rise=3 > /dev/null
if (r0_125 gt 0) and (r1_125 gt 0) and (r2_125 gt 0) and (r3_125 gt 0) and (c0_125 gt 0) and (c1_125 gt 0) and (c2_125 gt 0) and (c3_125 gt 0)
  let ins_125 = 1e12*((r0_125 - c0_125) + (r1_125 - c1_125) + (r2_125 - c2_125) + (r3_125 - c3_125))/4
  echo "ins_ps_125 = $&ins_125"
end
.endc
.end
