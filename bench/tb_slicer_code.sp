* tb_slicer_code: rx_slicer under code changes across its carries (KOMRIX lane; second
* review, case 1)
*
* One slicer with its clock running at 4 GHz (15 ps edges) and a live input (+-50 mV,
* toggling every cycle, through the 150 ohm / 22 fF network of the VGA's output), its common
* mode an ideal 5/7 vdd (the slicer's inputs are AC-coupled, so the common mode does not
* reach its pairs; vr is unused by this slicer and tied to it). The code steps across a carry with its bits arriving 200 ps apart in
* the worst order: first the bits that carry the threshold away from both codes, then the
* others. Eight runs, s=0 (s=1 crosses the same DAC outputs onto the other gates):
*   31 -> 32, m5 first (the code reads 63 for 200 ps)   31 -> 32, m0..m4 first (reads 0)
*   32 -> 31, m5 first (reads 0)                        32 -> 31, m0..m4 first (reads 63)
*   63 -> 64, m6 first (reads 127)                      63 -> 64, m0..m5 first (reads 0)
*   64 -> 63, m6 first (reads 0)                        64 -> 63, m0..m5 first (reads 127)
* The first bits switch at 300 ps, the last at 500 ps, with 20 ps edges, so the last bits
* land as the third edge starts (520 ps), where the wrong code has acted longest; each run
* lasts 800 ps.
* The threshold is the side pair's gate difference v(gp) - v(gn), the DAC's output that
* tb_slicer's searches show the threshold to follow (within 0.5% at tt), read in units of its
* own step: the two codes' settled values come from operating points at each code. During
* each evaluation the latch kicks both gates by about 30 mV and their difference by about
* 1.2 mV (ff_0v735_m40c, code 63), after the decision, and the gates recover within the
* precharge; the judged figure reads the threshold as each edge starts (20 ps before its 50%
* point; the DAC moves less than 0.05 LSB in the 25 ps to the decision), and the envelope over
* every instant is printed beside it.
*
* Figures:
*   code_stray_lsb   the farthest the threshold lies outside the span of the two codes as an
*                    edge starts (20, 270, 520 and 770 ps) in any run, in units of the step
*                    between the two codes; limit 1
*   code_stray_env_lsb  the same over every instant, the latch's kick on the gates included
*   code_step_mv     the settled gate-difference step of the 63 -> 64 carry (DAC side)
*
* A run whose operating point or transient fails leaves its figure unprinted, and the deck
* ends with "tb_slicer_code: FAILED".

.include ../analog/rx_slicer.sp

Vsup vdd 0 {vdd}
Bvcm vcm 0 V = 5/7*v(vdd)

* clock, 50% points at 27.5 ps + k * 250 ps
Vck ck01 0 PULSE(0 1 20p 15p 15p 110p 250p)
Bclk clk 0 V = v(vdd)*v(ck01)

* live input: +-50 mV, changing sign at each clock fall (from the operating point at zero)
Vdat dat 0 PWL(0 0 2p 0.05 170p 0.05 180p -0.05 420p -0.05 430p 0.05 670p 0.05 680p -0.05)
Bip ipd 0 V = v(vcm) + v(dat)/2
Bin ind 0 V = v(vcm) - v(dat)/2
Rip ipd inp 150
Rin ind inn 150
Cip inp 0 22f
Cin inn 0 22f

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

Xdut inp inn clk vcm s m0 m1 m2 m3 m4 m5 m6 q qb vdd 0 rx_slicer
Cq q 0 1.5f
Cqb qb 0 1.5f
* probe: the threshold that the side pair sets
Bthr thr 0 V = v(xdut.gp) - v(xdut.gn)

.control
set num_threads=1
option reltol=1e-3
let ok = 1
let smax = 0
let ssmax = 0
let step63 = 0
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
  * the settled gate difference at each code
  let vab = vector(2)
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
    set dds = "$&dd"
    destroy all
    let vab[k] = $dds
    let k = k + 1
  end
  let va = vab[0]
  let vb = vab[1]
  let lo = va
  let hi = vb
  if vb lt va
    let lo = vb
    let hi = va
  end
  let stp = hi - lo
  if kb = 6
    let step63 = stp
  end
  * the transient: each bit a PWL from its value at a to its value at b, at 300 ps if it
  * goes first, at 500 ps otherwise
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
  tran 0.5p 800p
  let d = v(thr)
  let dmax = vecmax(d)
  let dmin = vecmin(d)
  * as each edge starts
  let sa = -9
  let sb = -9
  let sc = -9
  let sd = -9
  meas tran sa find v(thr) at=20p
  meas tran sb find v(thr) at=270p
  meas tran sc find v(thr) at=520p
  meas tran sd find v(thr) at=770p
  let tend = time[length(time)-1]
  set s1 = "$&dmax"
  set s2 = "$&dmin"
  set s3 = "$&sa"
  set s4 = "$&sb"
  set s5 = "$&sc"
  set s6 = "$&tend"
  set s7 = "$&sd"
  destroy all
  let dmax = $s1
  let dmin = $s2
  let sa = $s3
  let sb = $s4
  let sc = $s5
  let tend = $s6
  let sd = $s7
  if (tend lt 799e-12) | (sa lt -1) | (sb lt -1) | (sc lt -1) | (sd lt -1)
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
  let smp = vector(4)
  let smp[0] = sa
  let smp[1] = sb
  let smp[2] = sc
  let smp[3] = sd
  let k = 0
  while k lt 4
    let e1 = (smp[k] - hi)/stp
    let e2 = (lo - smp[k])/stp
    if e1 gt ss
      let ss = e1
    end
    if e2 gt ss
      let ss = e2
    end
    let k = k + 1
  end
  echo "run $&ri : $&a -> $&b, carry bit $&kb first $&first : step $&stp V, stray as the edges start $&ss, envelope $&stray (in steps)"
  if stray gt smax
    let smax = stray
  end
  if ss gt ssmax
    let ssmax = ss
  end
  let ri = ri + 1
end
let step_mv = step63*1000
if ok gt 0
  echo "code_stray_lsb = $&ssmax"
  echo "code_stray_env_lsb = $&smax"
  echo "code_step_mv = $&step_mv"
else
  echo "tb_slicer_code: FAILED"
end
.endc
.end
