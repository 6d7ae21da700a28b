* tb_demux: rx_demux bench - word mapping, valid window, clk2g stop and restart, power
*
* One transient run of 10.2 ns with three en=1 spans. Prints:
*   valid_ps    the span around clk2g's rising edge over which all 26 d bits stay settled
*               (above 0.8 vdd for a 1, below 0.2 vdd for a 0): the shortest settled part
*               before the edge plus the shortest after it, over every checked word and bit
*   map_errors  d bits at a checked clk2g rising edge that differ from the slicer decision they
*               carry (d[2i] slicer i's earlier decision of the word, d[2i+1] its later one)
*   stop_ok     1 if, after each of the two en falls, clk2g is below 0.1 vdd from 200 ps after
*               en falls until 30 ps before its first rising crossing after en rises, that
*               crossing comes within 600 ps of en rising, and the first three high and three
*               low times after it are 250 +- 10 ps (whole pulses, no runt)
*   power_mw    vdd times the mean supply current over 4 words (1.5 to 3.5 ns) of the first en=1 span
* and echoes the number of words checked, the shortest parts before and after the edge, and the
* shortest span of any one bit. A figure whose check could not be made is not printed.
*
* Sources. p0..p3: ideal 4 GHz clocks, 0 to vdd, 15 ps ramps, 62.5 ps apart; p_k crosses 50%
* rising at 107.5 + 62.5k + 250n ps. q0..q12: one seeded random decision a 250 ps cycle of
* the slicer's phase (trrandom, held over the cycle, independent between slicers, fixed by
* the run's seed), made rail to rail by a comparator and a 5 ps RC (11 ps 10-90% edges); q_i
* crosses 50% t_q after its phase's rising edge, with t_q = 20, 80 and 130 ps for the low, mid
* and high slicer of every phase (the slicer contract's span; slicer 12 at 20 ps), so every
* clock line meets the earliest and the latest q in the one run.
* en (15 ps ramps): rises at 0.3 ns; falls at 4.33 ns (clk2g running), rises again at
* 4.9775 ns, 5 ps before a p0 falling edge (where the block's en latch closes); falls at
* 7.54 ns and rises at 8.1025 ns, 5 ps before a p0 rising edge.
* Checked words: every clk2g rising edge te from 1 ns after en rises (the first two words
* after a restart are not meaningful) to 300 ps before en falls (or the run's end). The word
* at te is expected to carry the p_k cycles that start 750 ps (earlier) and 500 ps (later)
* before the p0 rising edge that raised clk2g, each q read 125 ps after it changed.
* Loads: 1 fF on every d and on clk2g (the RTL's input and a short route).
* The run starts from zero (uic) with en low, and its step is held to 2 ps or less (the kit's
* FinFETs stall the solver on longer steps across fast edges).

.include ../analog/rx_demux.sp

Vdd vdd 0 {vdd}
* p0..p3 as pulse(0 {vdd} td 15p 15p 110p 250p), written as behavioural sources of time: a
* pulse source sets a breakpoint at each corner, where ngspice restarts at a tenth of the step
* (the run took 82 against 70 CPU s at tt, with equal figures)
.func tb_demux_ph(t, td) {(t - td) - 250p*floor((t - td)/250p)}
.func tb_demux_clk(t, td) {t < td ? 0 : max(0, min(1, min(tb_demux_ph(t, td)/15p, (140p - tb_demux_ph(t, td))/15p)))}
Bp0 p0 0 V = v(vdd)*tb_demux_clk(time, 100p)
Bp1 p1 0 V = v(vdd)*tb_demux_clk(time, 162.5p)
Bp2 p2 0 V = v(vdd)*tb_demux_clk(time, 225p)
Bp3 p3 0 V = v(vdd)*tb_demux_clk(time, 287.5p)
Ven en 0 pwl(0 0 292.5p 0 307.5p {vdd} 4322.5p {vdd} 4337.5p 0 4970p 0 4985p {vdd}
+ 7532.5p {vdd} 7547.5p 0 8095p 0 8110p {vdd})

* slicer decisions: bit(n, s) is 0 or 1, a hash of the cycle number n and the slicer's own
* seed s; q ramps from one decision to the next over 10 ps starting at td + 250n, so it crosses
* 50% at td + 5 ps + 250n: td = phase edge (107.5 + 62.5k ps) + t_q - 5 ps. The ramps make q
* continuous in time (a step between time points stalls the solver).
.func hsh(n, s) {sin(n*12.9898 + s*78.233)*43758.5453}
.func bit(n, s) {(hsh(n, s) - floor(hsh(n, s))) > 0.5}
.subckt tb_demux_q q vdd params: td=0 seed=1
Bq q 0 V = v(vdd)*(bit(floor((time - td)/250p) - 1, seed)
+ + (bit(floor((time - td)/250p), seed) - bit(floor((time - td)/250p) - 1, seed))
+ * min(1, ((time - td) - 250p*floor((time - td)/250p))/10p))
.ends tb_demux_q
Xq0 q0 vdd tb_demux_q td=122.5p seed=1
Xq1 q1 vdd tb_demux_q td=182.5p seed=2
Xq2 q2 vdd tb_demux_q td=232.5p seed=3
Xq3 q3 vdd tb_demux_q td=185p seed=4
Xq4 q4 vdd tb_demux_q td=245p seed=5
Xq5 q5 vdd tb_demux_q td=295p seed=6
Xq6 q6 vdd tb_demux_q td=247.5p seed=7
Xq7 q7 vdd tb_demux_q td=307.5p seed=8
Xq8 q8 vdd tb_demux_q td=357.5p seed=9
Xq9 q9 vdd tb_demux_q td=310p seed=10
Xq10 q10 vdd tb_demux_q td=370p seed=11
Xq11 q11 vdd tb_demux_q td=420p seed=12
Xq12 q12 vdd tb_demux_q td=122.5p seed=13

Xdut q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 p0 p1 p2 p3 en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ clk2g vdd 0 rx_demux
Cl_clk2g clk2g 0 1f
Cl_d0 d0 0 1f
Cl_d1 d1 0 1f
Cl_d2 d2 0 1f
Cl_d3 d3 0 1f
Cl_d4 d4 0 1f
Cl_d5 d5 0 1f
Cl_d6 d6 0 1f
Cl_d7 d7 0 1f
Cl_d8 d8 0 1f
Cl_d9 d9 0 1f
Cl_d10 d10 0 1f
Cl_d11 d11 0 1f
Cl_d12 d12 0 1f
Cl_d13 d13 0 1f
Cl_d14 d14 0 1f
Cl_d15 d15 0 1f
Cl_d16 d16 0 1f
Cl_d17 d17 0 1f
Cl_d18 d18 0 1f
Cl_d19 d19 0 1f
Cl_d20 d20 0 1f
Cl_d21 d21 0 1f
Cl_d22 d22 0 1f
Cl_d23 d23 0 1f
Cl_d24 d24 0 1f
Cl_d25 d25 0 1f

.tran 1p 10.2n 0 2p uic

.control
run
let npts = length(time)
if time[npts-1] < 10.19e-9
  echo "tb_demux: the transient stopped before its end"
  quit 1
end
linearize v(vdd) v(clk2g) i(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25)
* from here on, one point a ps: index j is time j ps
let vs = v(vdd)[0]
let nl = length(time)
* the en=1 spans [on, off] in ps, and the slicers' t_q and phases
compose ons values 300 4977.5 8102.5
compose offs values 4330 7540 10200
compose tqs values 20 80 130 20 80 130 20 80 130 20 80 130 20
compose kph values 0 0 0 1 1 1 2 2 2 3 3 3 0

* --- power over 8 words of the first span, with the data toggling
let power_mw = -1e3*vs*mean(i(vdd)[1500,3500])

* --- clk2g rising and falling crossings of vdd/2
let ck = v(clk2g)
let hi = ck gt vs/2
let rises = vector(60)
let falls = vector(60)
let nr = 0
let nf = 0
let j = 1
while j < nl
  if hi[j] > hi[j-1]
    if nr < 60
      let rises[nr] = j
    end
    let nr = nr + 1
  end
  if hi[j] < hi[j-1]
    if nf < 60
      let falls[nf] = j
    end
    let nf = nf + 1
  end
  let j = j + 1
end
let good = 1
if nr > 59
  let good = 0
end

* --- words: mapping and valid span
let idx = vector(nl)
let r_valid = 1e9
let r_before = 1e9
let r_after = 1e9
let r_map = 0
let r_words = 0
let w = 0
while w < nr
  let ie = rises[w]
  let seg = 0
  let inside = 0
  while seg < 3
    if ie > (ons[seg] + 1000)
      if ie < (offs[seg] - 300)
        let inside = 1
      end
    end
    let seg = seg + 1
  end
  if inside = 1
    let r_words = r_words + 1
    * the p0 rising edge that raised clk2g, and the word's first p0 edge 750 ps before it
    let tp = 107.5 + 250*floor((ie - 107.5)/250)
    let t0 = tp - 750
    foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12
      let be = 2*$i
      let bl = 2*$i + 1
      set nbe = "$&be"
      set nbl = "$&bl"
      let jea = floor(t0 + 62.5*kph[$i] + tqs[$i] + 125 + 0.5)
      let jla = jea + 250
      let wanta = v(q$i)[jea] gt vs/2
      let wantb = v(q$i)[jla] gt vs/2
      let gota = v(d$nbe)[ie] gt vs/2
      let gotb = v(d$nbl)[ie] gt vs/2
      let r_map = r_map + abs(wanta - gota) + abs(wantb - gotb)
      foreach b $nbe $nbl
        let dv = v(d$b)
        * a window of up to 700 ps either side of the edge, inside the run
        let lo = ie - 700
        if lo < 0
          let lo = 0
        end
        let hi2 = ie + 700
        if hi2 > (nl - 1)
          let hi2 = nl - 1
        end
        let okb = (dv[lo,hi2] gt 0.8*vs) or (dv[lo,hi2] lt 0.2*vs)
        let ix = idx[lo,hi2]
        let bad = (1 - okb)*ix
        let badr = bad + okb*1e9
        let ie0 = ie - lo
        let ie1 = hi2 - lo
        let lb = vecmax(bad[0,ie0])
        let rb = vecmin(badr[ie0,ie1])
        if rb > 1e8
          let rb = hi2
        end
        if lb < lo
          let lb = lo
        end
        let bef = ie - lb - 1
        let aft = rb - ie - 1
        let span = bef + aft
        if span < r_valid
          let r_valid = span
        end
        if bef < r_before
          let r_before = bef
        end
        if aft < r_after
          let r_after = aft
        end
      end
    end
  end
  let w = w + 1
end

* --- stop and restart, after each of the two en falls
let r_stop = 1
let seg = 1
while seg < 3
  let ja = floor(offs[seg-1] + 200)
  let jb = floor(ons[seg])
  let fr = -1
  let w = nr - 1
  while w > -1
    if rises[w] > jb
      let fr = w
    end
    let w = w - 1
  end
  if fr < 0
    let r_stop = 0
  else
    let j1 = rises[fr]
    let jc = j1 - 30
    if vecmax(ck[ja,jc]) > 0.1*vs
      let r_stop = 0
    end
    if (j1 - jb) > 600
      let r_stop = 0
    end
    if (fr + 3) > (nr - 1)
      let r_stop = 0
    else
      let w = fr
      while w < fr + 3
        let f1 = -1
        let u = nf - 1
        while u > -1
          if falls[u] > rises[w]
            let f1 = falls[u]
          end
          let u = u - 1
        end
        let thi = f1 - rises[w]
        let tlo = rises[w+1] - f1
        if abs(thi - 250) > 10
          let r_stop = 0
        end
        if abs(tlo - 250) > 10
          let r_stop = 0
        end
        let w = w + 1
      end
    end
  end
  let seg = seg + 1
end

if good = 1
  if r_words > 7
    echo "words checked: $&r_words; settled before a clk2g rising edge $&r_before ps, after it $&r_after ps; one bit's shortest span $&r_valid ps"
    let valid_ps = r_before + r_after
    let map_errors = r_map
    print valid_ps
    print map_errors
  end
  let stop_ok = r_stop
  print stop_ok
  print power_mw
end
.endc
.end
