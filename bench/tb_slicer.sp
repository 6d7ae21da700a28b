* tb_slicer: rx_slicer block bench (KOMRIX lane)
*
* The slicer with vr from the transistor rx_bias (the bench sinks 100 uA from ibias), an ideal
* 4 GHz clock with 15 ps edges, and inputs from ideal sources at rx_bias's vcm, each through
* 150 ohm with 22 fF to vss (the VGA's output network). q/qb carry 1.5 fF (demux input and
* route). The slicer has its own supply source (Vsl), so the energy figure is the slicer's alone.
*
* Figures (each printed once; a figure whose search or measure failed is not printed at all):
*   offset_mv      threshold at m=0, s=0, no mismatch
*   lsb_mv         least-squares slope of the threshold against the signed code over the working
*                  range, m = 0, 1, 2, 4, 8, 16 for both signs
*   range_mv       the smaller |threshold| of s=0 and s=1 at m=127
*   monotonic      1 when the threshold at m = 0, 1, 2, 4, 8, 16, 32, 64, 127 rises strictly
*                  with the signed code for each sign (s=0 upward, s=1 downward)
*   lsb_drift_pct  largest move of the LSB (from the m=16 thresholds of both signs) over -40 and
*                  125 C at the corner's supply and over vdd 0.665 and 0.735 V at the corner's
*                  temperature, against its value at the corner
*   resolve_ps     clk 50% to q 50% (q rising) or qb 50% (q falling) at 1 mV past the m=0
*                  threshold, after a decision of the other sign; the worse of the two
*   tq_ps          the same at 50 mV overdrive
*   kickback_mv    |change of v(inp)-v(inn)| from before the edge to 62.5 ps after it,
*                  worst of +-50 mV at m=0 and +100 mV at m=33
*   energy_fj      slicer supply energy a decision, m=33, s=0, data toggling at 4 GHz
*   hold_ok        1 when q/qb stay within 10% of their rails through every whole cycle
*                  of a 1,0,1,0,1,1,0,0 run (toggling and repeated data)
*   aperture_ps    instant after the clk 50% point at which a 1 ps input step flips the
*                  decision (inputs driven stiffly for this one)
*
* Threshold search: one clock edge a trial (the deck starts in precharge with q=0); bisection
* on the differential input inside .control; the decision is the sign of the StrongARM's
* outputs, v(yo)-v(xo), 100 ps after the edge (q itself lags for overdrives under ~1 mV and
* biased the search by +1.6 mV when it was read). Every value is copied out of its plot before the plot is destroyed, and every
* measure starts from a sentinel, so a failed one is seen and never reused.

.include ../analog/rx_bias.sp
.include ../analog/rx_slicer.sp

Vsup vdd 0 {vdd}
Vsl vdds 0 {vdd}
Ib ibias 0 100u
Ben en 0 V = v(vdd)
Xbias ibias en vcm nbc nbv vr vdd 0 rx_bias

* clock: 0/1 pattern scaled by the supply; first rising edge 20 to 35 ps (50% at 27.5 ps)
Vck ck01 0 PULSE(0 1 20p 15p 15p 110p 250p)
Bclk clk 0 V = v(vdd)*v(ck01)

* differential input: vd = lev + pre*w1 (w1 = 1 in the first cycle only) + stp
Vlev lev 0 0
Vpre pre 0 0
Vw1 w1 0 PWL(0 1 170p 1 180p 0)
Vstp stp 0 0
Bip ipd 0 V = v(vcm) + (v(lev) + v(pre)*v(w1) + v(stp))/2
Bin ind 0 V = v(vcm) - (v(lev) + v(pre)*v(w1) + v(stp))/2
Rip ipd inp 150
Rin ind inn 150
Cip inp 0 22f
Cin inn 0 22f

* codes: 0/1 sources scaled by the supply
Vs0 s01 0 0
Vm0 m001 0 0
Vm1 m101 0 0
Vm2 m201 0 0
Vm3 m301 0 0
Vm4 m401 0 0
Vm5 m501 0 0
Vm6 m601 0 0
Bs s 0 V = v(vdd)*v(s01)
Bm0 m0 0 V = v(vdd)*v(m001)
Bm1 m1 0 V = v(vdd)*v(m101)
Bm2 m2 0 V = v(vdd)*v(m201)
Bm3 m3 0 V = v(vdd)*v(m301)
Bm4 m4 0 V = v(vdd)*v(m401)
Bm5 m5 0 V = v(vdd)*v(m501)
Bm6 m6 0 V = v(vdd)*v(m601)

Xdut inp inn clk vr s m0 m1 m2 m3 m4 m5 m6 q qb vdds 0 rx_slicer
Cq q 0 1.5f
Cqb qb 0 1.5f
.ic v(q)=0

.control
set num_threads=1
option reltol=1e-3
let vdd0 = @vsl[dc]
let vhalf = vdd0/2
set temp0 = $temp
* one flag a group of figures: a group that fails prints nothing
let ok_th = 1
let ok_dr = 1
let ok_tm = 1
let ok_kb = 1
let ok_en = 1
let ok_ap = 1

* ---------------- threshold search at the corner ----------------
* codes in order of |m|, so that each prediction extrapolates from the last of its sign
let nc = 18
let cm = vector(18)
let cs = vector(18)
let thv = vector(18)
compose cm values 0 0 1 1 2 2 4 4 8 8 16 16 32 32 64 64 127 127
compose cs values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let thv = cm*0
let lsbp = 0.003
let lsbn = 0.003
let off0 = 0
let ci = 0
while ci lt nc
  let mm = cm[ci]
  let csv = cs[ci]
  let sg = 1 - 2*cs[ci]
  alter vs0 dc = cs[ci]
  alter vm0 dc = floor(mm/1) - 2*floor(mm/2)
  alter vm1 dc = floor(mm/2) - 2*floor(mm/4)
  alter vm2 dc = floor(mm/4) - 2*floor(mm/8)
  alter vm3 dc = floor(mm/8) - 2*floor(mm/16)
  alter vm4 dc = floor(mm/16) - 2*floor(mm/32)
  alter vm5 dc = floor(mm/32) - 2*floor(mm/64)
  alter vm6 dc = floor(mm/64) - 2*floor(mm/128)
  let lsbe = lsbp
  if cs[ci] gt 0
    let lsbe = lsbn
  end
  let pred = off0 + sg*mm*lsbe
  let hw = 0.002 + 0.05*mm*lsbe
  if ci lt 1
    let hw = 0.03
  end
  let lo = pred - hw
  let hi = pred + hw
  let nexp = 0
  let good = 0
  while good lt 1
    alter vlev dc = lo
    tran 1p 130p
    let dq = v(xdut.yo)[length(time)-1] - v(xdut.xo)[length(time)-1]
    set dqs = "$&dq"
    destroy all
    let dlo = $dqs
    alter vlev dc = hi
    tran 1p 130p
    let dq = v(xdut.yo)[length(time)-1] - v(xdut.xo)[length(time)-1]
    set dqs = "$&dq"
    destroy all
    let dhi = $dqs
    let good = (dlo lt 0) & (dhi gt 0)
    if good lt 1
      let lo = lo - 2*hw
      let hi = hi + 2*hw
      let hw = 3*hw
      let nexp = nexp + 1
      if nexp gt 3
        echo "threshold search: no bracket at m = $&mm, s = $&csv"
        let ok_th = 0
        let good = 1
      end
    end
  end
  * bisection to 1/64 of the bracket (better than 0.1 mV in the working range); the first
  * code (the offset, bracket +-30 mV) to 1/1024
  let nbm = 6
  if ci lt 1
    let nbm = 10
  end
  let nb = 0
  while nb lt nbm
    let mid = (lo + hi)/2
    alter vlev dc = mid
    tran 1p 130p
    let dq = v(xdut.yo)[length(time)-1] - v(xdut.xo)[length(time)-1]
    set dqs = "$&dq"
    destroy all
    let dmid = $dqs
    if dmid gt 0
      let hi = mid
    else
      let lo = mid
    end
    let nb = nb + 1
  end
  let th = (lo + hi)/2
  let thv[ci] = th
  if ci lt 1
    let off0 = th
  end
  if mm gt 0
    if cs[ci] gt 0
      let lsbn = (off0 - th)/mm
    else
      let lsbp = (th - off0)/mm
    end
  end
  echo "threshold m $&mm s $&csv : $&th V"
  let ci = ci + 1
end

* least-squares slope over the working range (indices 0..11: m = 0..16, both signs)
let sc = vector(12)
let st = vector(12)
let k = 0
while k lt 12
  let sc[k] = cm[k]*(1 - 2*cs[k])
  let st[k] = thv[k]
  let k = k + 1
end
let scm = mean(sc)
let stm = mean(st)
let lsb = mean((sc - scm)*(st - stm))/mean((sc - scm)*(sc - scm))
let offset = thv[0]
let rpos = abs(thv[16])
let rneg = abs(thv[17])
if rneg lt rpos
  let rng = rneg
else
  let rng = rpos
end
* monotonic: for s=0 the even indices rise, for s=1 the odd indices fall
let mono = 1
let k = 0
while k lt 8
  if thv[2*k+2] le thv[2*k]
    let mono = 0
  end
  if thv[2*k+3] ge thv[2*k+1]
    let mono = 0
  end
  let k = k + 1
end

* ---------------- LSB drift over temperature and supply ----------------
* LSB from the m=16 thresholds of both signs, at -40 C and 125 C (corner supply), then at
* 0.665 V and 0.735 V (corner temperature)
let lsb16 = (thv[10] - thv[11])/32
let dmax = 0
let di = 0
while di lt 4
  if di = 0
    option temp=-40
  end
  if di = 1
    option temp=125
  end
  if di = 2
    option temp=$temp0
    alter vsup dc = 0.665
    alter vsl dc = 0.665
  end
  if di = 3
    alter vsup dc = 0.735
    alter vsl dc = 0.735
  end
  let thd = vector(2)
  let j = 0
  while j lt 2
    alter vs0 dc = j
    alter vm0 dc = 0
    alter vm1 dc = 0
    alter vm2 dc = 0
    alter vm3 dc = 0
    alter vm4 dc = 1
    alter vm5 dc = 0
    alter vm6 dc = 0
    let pred = thv[10 + j]
    let hw = 0.004 + 0.1*abs(pred)
    let lo = pred - hw
    let hi = pred + hw
    let nexp = 0
    let good = 0
    while good lt 1
      alter vlev dc = lo
      tran 1p 130p
      let dq = v(xdut.yo)[length(time)-1] - v(xdut.xo)[length(time)-1]
      set dqs = "$&dq"
      destroy all
      let dlo = $dqs
      alter vlev dc = hi
      tran 1p 130p
      let dq = v(xdut.yo)[length(time)-1] - v(xdut.xo)[length(time)-1]
      set dqs = "$&dq"
      destroy all
      let dhi = $dqs
      let good = (dlo lt 0) & (dhi gt 0)
      if good lt 1
        let lo = lo - 2*hw
        let hi = hi + 2*hw
        let hw = 3*hw
        let nexp = nexp + 1
        if nexp gt 3
          echo "drift search: no bracket at point $&di"
          let ok_dr = 0
          let good = 1
        end
      end
    end
    let nb = 0
    while nb lt 6
      let mid = (lo + hi)/2
      alter vlev dc = mid
      tran 1p 130p
      let dq = v(xdut.yo)[length(time)-1] - v(xdut.xo)[length(time)-1]
      set dqs = "$&dq"
      destroy all
      let dmid = $dqs
      if dmid gt 0
        let hi = mid
      else
        let lo = mid
      end
      let nb = nb + 1
    end
    let thd[j] = (lo + hi)/2
    let j = j + 1
  end
  let lsbd = (thd[0] - thd[1])/32
  let dev = abs(lsbd/lsb16 - 1)
  echo "lsb at drift point $&di : $&lsbd V"
  if dev gt dmax
    let dmax = dev
  end
  let di = di + 1
end
* back to the corner
option temp=$temp0
alter vsup dc = vdd0
alter vsl dc = vdd0

* ---------------- resolve time and t_q (two edges: set, then test) ----------------
alter vs0 dc = 0
alter vm0 dc = 0
alter vm1 dc = 0
alter vm2 dc = 0
alter vm3 dc = 0
alter vm4 dc = 0
alter vm5 dc = 0
alter vm6 dc = 0
let tres = 0
let tqm = 0
* second edge 50% at 277.5 ps
foreach od 0.001 -0.001 0.05 -0.05
  let odv = $od
  alter vlev dc = offset + odv
  let prev = -2*odv - 0.1*((odv gt 0) - (odv lt 0))
  alter vpre dc = prev
  tran 1p 500p
  * first instant after 200 ps at which the rising output is past vdd/2 (no .meas: a crossing
  * that never comes leaves tx at 1 s, and the group is withheld)
  if odv gt 0
    let up = (v(q) gt vhalf) & (time gt 200e-12)
  else
    let up = (v(qb) gt vhalf) & (time gt 200e-12)
  end
  let tx = vecmin(time + (1 - up))
  let tdel = tx - 277.5e-12
  set tds = "$&tdel"
  destroy all
  let tdv = $tds
  if (tdv lt 0) | (tdv gt 220e-12)
    echo "clk-to-q: no crossing at overdrive $od"
    let ok_tm = 0
  end
  if abs(odv) lt 0.01
    if tdv gt tres
      let tres = tdv
    end
  else
    if tdv gt tqm
      let tqm = tdv
    end
  end
end
alter vpre dc = 0

* ---------------- kickback: v(inp) and v(inn) measured separately ----------------
let kick = 0
let kc = 0
while kc lt 3
  if kc = 0
    alter vlev dc = 0.05
  end
  if kc = 1
    alter vlev dc = -0.05
  end
  if kc = 2
    alter vlev dc = 0.1
    alter vm0 dc = 1
    alter vm5 dc = 1
  end
  tran 1p 130p
  let pa = -9
  let na = -9
  let pb = -9
  let nbk = -9
  meas tran pa find v(inp) at=18p
  meas tran na find v(inn) at=18p
  meas tran pb find v(inp) at=90p
  meas tran nbk find v(inn) at=90p
  let kk = abs((pb - nbk) - (pa - na))
  let kval = -2*((pa lt -1) | (na lt -1) | (pb lt -1) | (nbk lt -1))
  set kks = "$&kk"
  set kvs = "$&kval"
  destroy all
  let kkv = $kks
  let kvv = $kvs
  if kvv lt -1
    echo "kickback measure failed in run $&kc"
    let ok_kb = 0
  end
  if kkv gt kick
    let kick = kkv
  end
  let kc = kc + 1
end

* ---------------- energy and hold: m=33, s=0, data 1,0,1,0,1,1,0,0 ----------------
* levels 50 mV either side of the m=33 threshold; the data change at each clock fall
let th33 = offset + 33*lsb
alter vm0 dc = 1
alter vm5 dc = 1
alter @vstp[pwl] = [ 0 0.05 170p 0.05 180p -0.05 420p -0.05 430p 0.05 670p 0.05 680p -0.05 920p -0.05 930p 0.05 1420p 0.05 1430p -0.05 2000p -0.05 ]
alter vlev dc = th33
tran 1p 2020p
* energy over decisions 2..5 (t = 270 ps .. 1270 ps): 4 toggling decisions
let qsl = 1
meas tran qsl integ i(vsl) from=270p to=1270p
let efj = -qsl*vdd0/4*1e15
let hold = 1
let vh = 0.9*vdd0
let vl = 0.1*vdd0
let a1 = -9
let a2 = -9
let a3 = -9
let a4 = -9
let a5 = -9
let a6 = -9
let b1 = -9
let b2 = -9
let b3 = -9
let b4 = -9
let b5 = -9
let b6 = -9
meas tran a1 min v(q) from=127p to=287p
meas tran a2 max v(q) from=377p to=537p
meas tran a3 min v(q) from=627p to=787p
meas tran a4 max v(q) from=877p to=1037p
meas tran a5 min v(q) from=1127p to=1537p
meas tran a6 max v(q) from=1627p to=2020p
meas tran b1 max v(qb) from=127p to=287p
meas tran b2 min v(qb) from=377p to=537p
meas tran b3 max v(qb) from=627p to=787p
meas tran b4 min v(qb) from=877p to=1037p
meas tran b5 max v(qb) from=1127p to=1537p
meas tran b6 min v(qb) from=1627p to=2020p
if (a1 lt vh) | (a3 lt vh) | (a5 lt vh) | (a2 gt vl) | (a4 gt vl) | (a6 gt vl)
  let hold = 0
end
if (b1 gt vl) | (b3 gt vl) | (b5 gt vl) | (b2 lt vh) | (b4 lt vh) | (b6 lt vh)
  let hold = 0
end
let amin = -2*((a1 lt -1) | (a2 lt -1) | (a3 lt -1) | (a4 lt -1) | (a5 lt -1) | (a6 lt -1) | (b1 lt -1) | (b2 lt -1) | (b3 lt -1) | (b4 lt -1) | (b5 lt -1) | (b6 lt -1))
set efs = "$&efj"
set hos = "$&hold"
set qss = "$&qsl"
set ams = "$&amin"
destroy all
let efj = $efs
let hold = $hos
let qsl = $qss
let amin = $ams
if qsl ge 0
  let ok_en = 0
end
let ok_ho = amin gt -1
alter @vstp[pwl] = [ 0 0 1n 0 ]
alter vm0 dc = 0
alter vm5 dc = 0

* ---------------- aperture: a 1 ps step of +-50 mV about the offset, moved in time ----
* inputs stiff (the 22 fF stays); the step's 50% point at ts + 0.5 ps
alter rip = 1
alter rin = 1
alter vlev dc = offset - 0.05
* check the ends first: a step at 0 ps must give 1, at 70 ps 0
let tlo = 0
let thi = 70e-12
let nb = 0
while nb lt 11
  let ts = (tlo + thi)/2
  if nb = 9
    let ts = 0
  end
  if nb = 10
    let ts = 70e-12
  end
  let ts2 = ts + 1e-12
  alter @vstp[pwl] = [ 0 0 $&ts 0 $&ts2 0.1 1n 0.1 ]
  tran 1p 130p
  let dq = v(xdut.yo)[length(time)-1] - v(xdut.xo)[length(time)-1]
  set dqs = "$&dq"
  destroy all
  let dmid = $dqs
  if nb lt 9
    if dmid gt 0
      let tlo = ts
    else
      let thi = ts
    end
  end
  if nb = 9
    if dmid le 0
      let ok_ap = 0
    end
  end
  if nb = 10
    if dmid gt 0
      let ok_ap = 0
    end
  end
  let nb = nb + 1
end
let tap = (tlo + thi)/2 + 0.5e-12 - 27.5e-12

* ---------------- figures ----------------
let offset_mv = offset*1000
let lsb_mv = lsb*1000
let range_mv = rng*1000
let drift_pct = dmax*100
let resolve_ps = tres*1e12
let tq_ps = tqm*1e12
let kick_mv = kick*1000
let ap_ps = tap*1e12
if ok_th gt 0
  echo "offset_mv = $&offset_mv"
  echo "lsb_mv = $&lsb_mv"
  echo "range_mv = $&range_mv"
  echo "monotonic = $&mono"
end
if (ok_th gt 0) & (ok_dr gt 0)
  echo "lsb_drift_pct = $&drift_pct"
end
if ok_tm gt 0
  echo "resolve_ps = $&resolve_ps"
  echo "tq_ps = $&tq_ps"
end
if ok_kb gt 0
  echo "kickback_mv = $&kick_mv"
end
if ok_en gt 0
  echo "energy_fj = $&efj"
end
if ok_ho gt 0
  echo "hold_ok = $&hold"
end
if ok_ap gt 0
  echo "aperture_ps = $&ap_ps"
end
.endc
.end
