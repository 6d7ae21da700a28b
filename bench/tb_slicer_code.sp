* tb_slicer_code: rx_slicer thresholds under code changes (KOMRIX lane)
*
* Two slicers on one clock (4 GHz, 15 ps edges) and one live input (+-50 mV toggling every
* cycle, each slicer through its own copy of the VGA's 150 ohm / 22 fF output network), the
* common mode an ideal 5/7 vdd (the inputs are AC-coupled, so it does not reach the pairs; vr
* is unused and tied to it). Xdut is a data slicer (default parameters); Xerr carries the
* parameters of Xs12, the error slicer, on analog/rx_lane.sp, and its line must be kept equal
* to that one. Both take the same code bits.
*
* The threshold is the side pair's gate difference v(gp) - v(gn), the DAC's output that
* tb_slicer's searches show the threshold to follow (within 0.5% at tt). It is read as each
* clock edge starts (20 ps before its 50% point), where the latch's kick on the gates (about
* 1.2 mV differential during evaluation) has recovered, and against the settled values that
* operating points give at each code.
*
* Carries. The code steps across a carry with its bits arriving 200 ps apart in the worst
* order: first the bits that carry the threshold away from both codes, then the others.
* Eight runs of 800 ps, s=0 (s=1 crosses the same DAC outputs onto the other gates):
*   31 -> 32, m5 first (the code reads 63 for 200 ps)   31 -> 32, m0..m4 first (reads 0)
*   32 -> 31, m5 first (reads 0)                        32 -> 31, m0..m4 first (reads 63)
*   63 -> 64, m6 first (reads 127)                      63 -> 64, m0..m5 first (reads 0)
*   64 -> 63, m6 first (reads 0)                        64 -> 63, m0..m5 first (reads 127)
* The first bits switch at 300 ps, the last at 500 ps, with 20 ps edges, so the last bits
* land as the third edge starts (520 ps), where the wrong code has acted longest.
*
* Levels. The outer levels' step, L0 -> L3 and back (s=1 m=52 -> s=0 m=52 at 310 ps, back at
* 4810 ps, 20 ps edges; about -150 -> +150 mV, 104 steps), in one run of 9.3 ns. Each
* direction's settling time runs from the sign's 50% point to the first edge from which every
* later edge of its 4.5 ns window finds the threshold within half a step of its final value;
* it resolves to one clock cycle (250 ps). The error slicer's final value is its clocked value
* at the window's end, the data slicer's the operating point's. The time constant is a least-squares fit of
* the log of the distance to the final value over the edges from 0.4 ns after the change
* that lie 2 steps or more from it. The data slicer stays far from its final value within
* the window, so its settling time is that fit carried on to half a step.
*
* Figures:
*   code_stray_lsb       data slicer: the farthest the threshold lies outside the span of the
*                        two codes as an edge starts (20, 270, 520 and 770 ps) in any carry
*                        run, in units of the step between the two codes; limit 1
*   code_stray_env_lsb   the same over every instant, the latch's kick included
*   code_step_mv         the settled step of the 63 -> 64 carry (data slicer)
*   err_code_stray_lsb   code_stray_lsb of the error slicer
*   err_settle_ns        error slicer: the longer settling time of the two directions
*   err_settle_words     the same in 2 ns words, rounded up
*   err_tau_ns           error slicer: the longer fitted time constant of the two directions
*   data_tau_ns          data slicer: the fitted time constant of the L0 -> L3 step
*   data_settle_ns       data slicer: settling time of the L0 -> L3 step, from the fit
*   err_memory_lsb       error slicer: its clocked threshold's distance from the operating
*                        point's at L0 and L3, the larger, in steps (the latch's kick on the
*                        ladder, which depends on the decisions)
*   err_dac_uw           static power of the error slicer's ladders: its supply power over
*                        the data slicer's with the clock stopped, mean of L0 and L3
*
* A run whose operating point, transient or measure fails leaves its figures unprinted, and
* the deck ends with "tb_slicer_code: FAILED".

.include ../analog/rx_slicer.sp

Vsup vdd 0 {vdd}
Bvcm vcm 0 V = 5/7*v(vdd)

* clock, 50% points at 27.5 ps + k * 250 ps
Vck ck01 0 PULSE(0 1 20p 15p 15p 110p 250p)
Bclk clk 0 V = v(vdd)*v(ck01)

* live input: +-50 mV, changing sign at each clock fall (from the operating point at zero)
Vdat dat 0 PWL(0 0 2p 0.05 170p 0.05 180p -0.05 420p -0.05 430p 0.05 670p 0.05 r=170p)
Bip ipd 0 V = v(vcm) + v(dat)/2
Bin ind 0 V = v(vcm) - v(dat)/2
Rdp ipd dinp 150
Rdn ind dinn 150
Cdp dinp 0 22f
Cdn dinn 0 22f
Rep ipd einp 150
Ren ind einn 150
Cep einp 0 22f
Cen einn 0 22f

* code bits: 0/1 waveforms scaled by the supply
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

* slicers, each on its own supply source so that the ladders' static power can be read
Vsd vddd vdd 0
Vse vdde vdd 0
Xdut dinp dinn clk vcm s m0 m1 m2 m3 m4 m5 m6 q qb vddd 0 rx_slicer
Xerr einp einn clk vcm s m0 m1 m2 m3 m4 m5 m6 qe qbe vdde 0 rx_slicer ladder_scale=0.0095
Cq q 0 1.5f
Cqb qb 0 1.5f
Cqe qe 0 1.5f
Cqbe qbe 0 1.5f

* thresholds set by the side pairs
Bthr thr 0 V = v(xdut.gp) - v(xdut.gn)
Bthe the 0 V = v(xerr.gp) - v(xerr.gn)

.control
set num_threads=1
option reltol=1e-3
let ok = 1
let smax = 0
let ssmax = 0
let esmax = 0
let step63 = 0

* ---------------- carries ----------------
* runs: code a, code b, the carry bit (5 or 6), which goes first (1: the carry bit)
let ca = vector(8)
let cb = vector(8)
let cbit = vector(8)
let cfirst = vector(8)
compose ca values 31 31 32 32 63 63 64 64
compose cb values 32 32 31 31 64 64 63 63
compose cbit values 5 5 5 5 6 6 6 6
compose cfirst values 1 0 1 0 1 0 1 0
let ri = 0
while ri lt 8
  let a = ca[ri]
  let b = cb[ri]
  let kb = cbit[ri]
  let first = cfirst[ri]

  * settled gate differences at each code, both slicers
  let vab = vector(2)
  let eab = vector(2)
  let k = 0
  while k lt 2
    let cc = a
    if k = 1
      let cc = b
    end
    let bi = 0
    while bi lt 7
      let bv = floor(cc/(2^bi)) - 2*floor(cc/(2^(bi+1)))
      if bi = 0
        alter @vm0[pwl] = [ 0 $&bv 1n $&bv ]
        alter @vm0[dc] = bv
      end
      if bi = 1
        alter @vm1[pwl] = [ 0 $&bv 1n $&bv ]
        alter @vm1[dc] = bv
      end
      if bi = 2
        alter @vm2[pwl] = [ 0 $&bv 1n $&bv ]
        alter @vm2[dc] = bv
      end
      if bi = 3
        alter @vm3[pwl] = [ 0 $&bv 1n $&bv ]
        alter @vm3[dc] = bv
      end
      if bi = 4
        alter @vm4[pwl] = [ 0 $&bv 1n $&bv ]
        alter @vm4[dc] = bv
      end
      if bi = 5
        alter @vm5[pwl] = [ 0 $&bv 1n $&bv ]
        alter @vm5[dc] = bv
      end
      if bi = 6
        alter @vm6[pwl] = [ 0 $&bv 1n $&bv ]
        alter @vm6[dc] = bv
      end
      let bi = bi + 1
    end
    op
    let dd = v(xdut.gp) - v(xdut.gn)
    let de = v(xerr.gp) - v(xerr.gn)
    set dds = "$&dd"
    set des = "$&de"
    destroy all
    let vab[k] = $dds
    let eab[k] = $des
    let k = k + 1
  end
  let lo = vab[0]
  let hi = vab[1]
  if vab[1] lt vab[0]
    let lo = vab[1]
    let hi = vab[0]
  end
  let elo = eab[0]
  let ehi = eab[1]
  if eab[1] lt eab[0]
    let elo = eab[1]
    let ehi = eab[0]
  end
  let stp = hi - lo
  let estp = ehi - elo
  if kb = 6
    let step63 = stp
  end

  * each bit a PWL from its value at a to its value at b, at 300 ps if it goes first, at
  * 500 ps otherwise
  let bi = 0
  while bi lt 7
    let xa = floor(a/(2^bi)) - 2*floor(a/(2^(bi+1)))
    let xb = floor(b/(2^bi)) - 2*floor(b/(2^(bi+1)))
    let isc = (bi eq kb)
    let t1 = 500e-12
    if isc eq first
      let t1 = 300e-12
    end
    let t2 = t1 + 20e-12
    if bi = 0
      alter @vm0[pwl] = [ 0 $&xa $&t1 $&xa $&t2 $&xb 1n $&xb ]
      alter @vm0[dc] = xa
    end
    if bi = 1
      alter @vm1[pwl] = [ 0 $&xa $&t1 $&xa $&t2 $&xb 1n $&xb ]
      alter @vm1[dc] = xa
    end
    if bi = 2
      alter @vm2[pwl] = [ 0 $&xa $&t1 $&xa $&t2 $&xb 1n $&xb ]
      alter @vm2[dc] = xa
    end
    if bi = 3
      alter @vm3[pwl] = [ 0 $&xa $&t1 $&xa $&t2 $&xb 1n $&xb ]
      alter @vm3[dc] = xa
    end
    if bi = 4
      alter @vm4[pwl] = [ 0 $&xa $&t1 $&xa $&t2 $&xb 1n $&xb ]
      alter @vm4[dc] = xa
    end
    if bi = 5
      alter @vm5[pwl] = [ 0 $&xa $&t1 $&xa $&t2 $&xb 1n $&xb ]
      alter @vm5[dc] = xa
    end
    if bi = 6
      alter @vm6[pwl] = [ 0 $&xa $&t1 $&xa $&t2 $&xb 1n $&xb ]
      alter @vm6[dc] = xa
    end
    let bi = bi + 1
  end
  tran 1p 800p
  let d = v(thr)
  let dmax = vecmax(d)
  let dmin = vecmin(d)

  * as each edge starts
  let sa = -9
  let sb = -9
  let sc = -9
  let sd = -9
  let ea = -9
  let eb = -9
  let ec = -9
  let ed = -9
  meas tran sa find v(thr) at=20p
  meas tran sb find v(thr) at=270p
  meas tran sc find v(thr) at=520p
  meas tran sd find v(thr) at=770p
  meas tran ea find v(the) at=20p
  meas tran eb find v(the) at=270p
  meas tran ec find v(the) at=520p
  meas tran ed find v(the) at=770p
  let tend = time[length(time)-1]
  set s1 = "$&dmax"
  set s2 = "$&dmin"
  set s3 = "$&sa"
  set s4 = "$&sb"
  set s5 = "$&sc"
  set s6 = "$&tend"
  set s7 = "$&sd"
  set e1 = "$&ea"
  set e2 = "$&eb"
  set e3 = "$&ec"
  set e4 = "$&ed"
  destroy all
  let dmax = $s1
  let dmin = $s2
  let tend = $s6
  let smp = vector(4)
  let smp[0] = $s3
  let smp[1] = $s4
  let smp[2] = $s5
  let smp[3] = $s7
  let esm = vector(4)
  let esm[0] = $e1
  let esm[1] = $e2
  let esm[2] = $e3
  let esm[3] = $e4
  if (tend lt 799e-12) | (vecmin(smp) lt -1) | (vecmin(esm) lt -1)
    echo "run $&ri : transient or measure failed"
    let ok = 0
  end
  let up = (dmax - hi)/stp
  let dn = (lo - dmin)/stp
  let stray = 0
  if up gt stray
    let stray = up
  end
  if dn gt stray
    let stray = dn
  end
  let ss = 0
  let es = 0
  let k = 0
  while k lt 4
    let x1 = (smp[k] - hi)/stp
    let x2 = (lo - smp[k])/stp
    if x1 gt ss
      let ss = x1
    end
    if x2 gt ss
      let ss = x2
    end
    let x1 = (esm[k] - ehi)/estp
    let x2 = (elo - esm[k])/estp
    if x1 gt es
      let es = x1
    end
    if x2 gt es
      let es = x2
    end
    let k = k + 1
  end
  echo "run $&ri : $&a -> $&b, carry bit $&kb first $&first : step $&stp V, stray as the edges start $&ss, envelope $&stray (in steps); error slicer: step $&estp V, stray $&es"
  if stray gt smax
    let smax = stray
  end
  if ss gt ssmax
    let ssmax = ss
  end
  if es gt esmax
    let esmax = es
  end
  let ri = ri + 1
end

* ---------------- levels: L0 -> L3 and back ----------------
* m = 52 (m2, m4, m5); the sign falls at 300 ps and rises at 4800 ps
alter @vm0[pwl] = [ 0 0 1n 0 ]
alter @vm1[pwl] = [ 0 0 1n 0 ]
alter @vm2[pwl] = [ 0 1 1n 1 ]
alter @vm3[pwl] = [ 0 0 1n 0 ]
alter @vm4[pwl] = [ 0 1 1n 1 ]
alter @vm5[pwl] = [ 0 1 1n 1 ]
alter @vm6[pwl] = [ 0 0 1n 0 ]
alter @vm0[dc] = 0
alter @vm1[dc] = 0
alter @vm2[dc] = 1
alter @vm3[dc] = 0
alter @vm4[dc] = 1
alter @vm5[dc] = 1
alter @vm6[dc] = 0

* settled values at L0 (s=1) and L3 (s=0)
let lv = vector(4)
let pdac = 0
let k = 0
while k lt 2
  let sv = 1 - k
  alter @vs0[pwl] = [ 0 $&sv 1n $&sv ]
  alter @vs0[dc] = sv
  op
  let dd = v(xdut.gp) - v(xdut.gn)
  let de = v(xerr.gp) - v(xerr.gn)
  let pp = v(vdd)*(abs(i(vse)) - abs(i(vsd)))/2
  set dds = "$&dd"
  set des = "$&de"
  set pps = "$&pp"
  destroy all
  let lv[k] = $dds
  let lv[k+2] = $des
  let pdac = pdac + $pps
  let k = k + 1
end

* the samples go into vectors made before the transient, which outlive its plot
let td = vector(38)
let te = vector(38)
alter @vs0[pwl] = [ 0 1 300p 1 320p 0 4800p 0 4820p 1 10n 1 ]
alter @vs0[dc] = 1
tran 1p 9.3n 0 2p
let tend = time[length(time)-1]
let k = 0
while k lt 38
  let tk = 20e-12 + 250e-12*k
  let yd = -9
  let ye = -9
  meas tran yd find v(thr) at=$&tk
  meas tran ye find v(the) at=$&tk
  let td[k] = yd
  let te[k] = ye
  let k = k + 1
end
set tends = "$&tend"
destroy all
let tend = $tends
if (tend lt 9.29e-9) | (vecmin(td) lt -1) | (vecmin(te) lt -1)
  echo "levels run: transient or measure failed"
  let ok = 0
end

* each direction and slicer: settling time and fitted time constant
* w = 0: L0 -> L3 (change at 310 ps, edges 2..19); w = 1: L3 -> L0 (4810 ps, edges 20..37).
* The error slicer settles against its own clocked value, the mean of the window's last four
* edges; its distance from the operating point is the latch's kick on its ladder (memory).
let settle = vector(4)
let tau = vector(4)
let lna = vector(4)
let memory = vector(2)
let j = 0
while j lt 2
  let w = 0
  while w lt 2
    let y = td
    let y0 = lv[0]
    let y1 = lv[1]
    if j = 1
      let y = te
      let y0 = lv[2]
      let y1 = lv[3]
    end
    let half = (y1 - y0)/104/2
    let fin = y1
    let tc = 310e-12
    let k0 = 2
    if w = 1
      let fin = y0
      let tc = 4810e-12
      let k0 = 20
    end
    if j = 1
      let yc = (y[k0+14] + y[k0+15] + y[k0+16] + y[k0+17])/4
      let memory[w] = abs(yc - fin)/half/2
      let fin = yc
    end
    let last = -1
    let n = 0
    let sx = 0
    let sy = 0
    let sxx = 0
    let sxy = 0
    let k = k0
    while k lt k0 + 18
      let tk = 20e-12 + 250e-12*k - tc
      let e = abs(y[k] - fin)/half
      if e gt 1
        let last = k
      end
      if (tk gt 0.4e-9) & (e ge 4)
        let lg = ln(e)
        let n = n + 1
        let sx = sx + tk
        let sy = sy + lg
        let sxx = sxx + tk*tk
        let sxy = sxy + tk*lg
      end
      let k = k + 1
    end
    let i = 2*j + w
    let slope = -1
    if n ge 2
      let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
      let lna[i] = (sy - slope*sx)/n
    else
      echo "slicer $&j direction $&w : fewer than two edges to fit"
      let ok = 0
    end
    let tau[i] = -1/slope
    let settle[i] = 20e-12 + 250e-12*(last + 1) - tc
    if last lt k0
      let settle[i] = 20e-12 + 250e-12*k0 - tc
    end
    if last gt k0 + 13
      let settle[i] = -1
    end
    let tk1 = tau[i]*1e9
    let ts1 = settle[i]*1e9
    if settle[i] lt 0
      let ts1 = -1
    end
    echo "levels: slicer $&j (0 data, 1 error), direction $&w : tau $&tk1 ns over $&n edges, settled in $&ts1 ns (-1: not within the window)"
    let w = w + 1
  end
  let j = j + 1
end

* data slicer: its fit carried on to half a step (L0 -> L3)
let data_tau_ns = tau[0]*1e9
let data_settle_ns = tau[0]*lna[0]*1e9
let err_tau_ns = tau[2]*1e9
if tau[3] gt tau[2]
  let err_tau_ns = tau[3]*1e9
end
let err_settle_ns = settle[2]*1e9
if settle[3] gt settle[2]
  let err_settle_ns = settle[3]*1e9
end
if (settle[2] lt 0) | (settle[3] lt 0)
  echo "levels: the error slicer did not settle within its window"
  let ok = 0
end
let err_settle_words = ceil(err_settle_ns/2)
let err_memory_lsb = vecmax(memory)
let err_dac_uw = pdac*1e6

let step_mv = step63*1000
if ok gt 0
  echo "code_stray_lsb = $&ssmax"
  echo "code_stray_env_lsb = $&smax"
  echo "code_step_mv = $&step_mv"
  echo "err_code_stray_lsb = $&esmax"
  echo "err_settle_ns = $&err_settle_ns"
  echo "err_settle_words = $&err_settle_words"
  echo "err_tau_ns = $&err_tau_ns"
  echo "data_tau_ns = $&data_tau_ns"
  echo "data_settle_ns = $&data_settle_ns"
  echo "err_memory_lsb = $&err_memory_lsb"
  echo "err_dac_uw = $&err_dac_uw"
else
  echo "tb_slicer_code: FAILED"
end
.endc
.end
