#!/usr/bin/env python3
"""KOMRIX offset bench: the thirteen slicers under transistor mismatch, raw and trimmed.

Run by signoff as command bench `offset` (cell rx_slicer and rx_bias):

    python3 bench/offset.py

For each of four named mismatch draws (seed names below, the same at every corner, so a corner
sees the same dice), one deck holds thirteen rx_slicer instances with `.param mismatch=1` and
the seed N, derived from the seed's name, in its header's .option line (ngspice takes the
first seed of a deck); rx_bias under the same draw gives vcm and vr. Every slicer has its
own differential input about vcm, and a bisection in ngspice's control language (10 halvings,
each a 240 ps transient from zero; the slicers see vcm and vr at rx_bias's operating point under
the same draw) finds each slicer's threshold, all thirteen at once, for one set of codes:

- raw offset: the threshold at m = 0;
- LSB of each slicer: (threshold at s=0, m=40 minus threshold at s=1, m=40) / 80;
- the carry step: threshold at m=64 minus at m=63 (s=0), the largest single step of the
  binary-weighted side pair;
- trim: each slicer's code for a zero threshold, round(-offset / LSB) with its sign; the
  threshold at that code is the trimmed offset;
- operating codes: the codes for +-100 mV (the outer data thresholds of the margin plan) from
  each slicer's own offset and LSB; the threshold error there (review R7).

Figures (worst over 13 slicers x 4 draws): raw_mv, trimmed_mv, step_mv (the larger of the
largest LSB and the largest carry step), thr_err_mv, lsb_match_pct (largest LSB deviation from
the draw's mean LSB, review R6's 2%). It exits non-zero on a missing file, an ngspice failure, or
a threshold that the bisection could not bracket.
"""
import concurrent.futures
import hashlib
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import lane  # noqa: E402  (set-up, ngspice runner and errors shared with the lane bench)

SEEDS = ["alder", "birch", "cedar", "dogwood"]
N = 13
HALVINGS = 10


def seed_number(name):
    return int(hashlib.sha256(name.encode()).hexdigest()[:7], 16) + 1


def bias_lines(run, inc_cells, seed):
    """vcm and vr of rx_bias under the draw (its own operating point)."""
    text = lane.run_ngspice(run, f"off_{seed}_bias", "\n".join([
        f"* KOMRIX offset bench, rx_bias under draw {seed}", inc_cells,
        ".param mismatch=1", lane.OPTIONS,
        "Vdd vsup 0 {vdd}", "Ven en 0 {vdd}", "Ibias ibias 0 100u",
        "Xb ibias en vcm nbc nbv vr vsup 0 rx_bias",
        ".control", "op", "print v(vcm) v(vr)", ".endc", ".end", ""]))
    out = {}
    for node in ("vcm", "vr"):
        m = re.search(rf"^v\({node}\)\s*=\s*(\S+)", text, re.M)
        if not m:
            raise lane.BenchError(f"draw {seed}: no operating point of rx_bias")
        out[node] = float(m.group(1))
    return out


def deck(inc_cells, seed, codes, span, vdd, lines_op):
    """One draw, one set of codes; bisection of all thirteen thresholds over +-span volts.

    The slicers see vcm and vr at the values that rx_bias gives under the same draw (ideal
    sources, so that each halving is a short transient from zero, uic, with no operating
    point: the slicers precharge for 60 ps, decide at 67.5 ps, and q is read at 230 ps)."""
    lines = [f"* KOMRIX offset bench, draw {seed}", inc_cells,
             ".param mismatch=1",
             "Vdd vsup 0 {vdd}", f"Vcm vcm 0 {lines_op['vcm']:.6f}", f"Vvr vr 0 {lines_op['vr']:.6f}",
             f"Vck ck 0 PULSE(0 {{vdd}} 60p {lane.EDGE} {lane.EDGE} {lane.TCK / 2 - lane.EDGE} {lane.TCK})",
             lane.OPTIONS]
    for i, (s, m) in enumerate(codes):
        mb = lane.bits(m, 7)
        lines += [f".param vin{i}=0",
                  f"Bip{i} ip{i} 0 V = v(vcm) + vin{i}/2", f"Bin{i} in{i} 0 V = v(vcm) - vin{i}/2",
                  f"Vs{i} s{i} 0 {{{s}*vdd}}"]
        lines += [f"Vm{i}_{j} m{i}_{j} 0 {{{v}*vdd}}" for j, v in enumerate(mb)]
        lines += [f"Xs{i} ip{i} in{i} ck vr s{i} " + " ".join(f"m{i}_{j}" for j in range(7))
                  + f" q{i} qb{i} vsup 0 rx_slicer", f"Cq{i} q{i} 0 1f", f"Cqb{i} qb{i} 0 1f"]
    ctl = [".control"]
    for i in range(N):
        ctl += [f"let lo{i} = {-span}", f"let hi{i} = {span}", f"let mid{i} = 0"]
    ctl += ["let k = 0", f"while k < {HALVINGS}"]
    for i in range(N):
        ctl += [f"  let mid{i} = (lo{i} + hi{i})/2", f"  alterparam vin{i} = $&mid{i}"]
    ctl += ["  reset", "  tran 1p 240p uic"]
    for i in range(N):
        ctl += [f"  meas tran qv{i} find v(q{i}) at=230p",
                f"  if qv{i} > {0.5 * vdd}", f"    let hi{i} = mid{i}", "  else",
                f"    let lo{i} = mid{i}", "  end"]
    ctl += ["  let k = k + 1", "end"]
    for i in range(N):
        ctl += [f"let thr{i} = (lo{i} + hi{i})/2", f"echo \"thr{i} $&thr{i}\""]
    ctl += [".endc", ".end", ""]
    return "\n".join(lines + ctl)


def thresholds(run, inc_cells, seed, codes, span, vdd, tag, lines_op):
    text = lane.run_ngspice(run, f"off_{seed}_{tag}", deck(inc_cells, seed, codes, span, vdd, lines_op))
    out = []
    for i in range(N):
        m = re.search(rf"^thr{i}\s+(\S+)", text, re.M)
        if not m:
            raise lane.BenchError(f"draw {seed}, {tag}: no threshold for slicer {i}")
        v = float(m.group(1))
        if abs(v) > 0.98 * span:
            raise lane.BenchError(f"draw {seed}, {tag}: slicer {i} threshold not bracketed ({v:.3f} V)")
        out.append(v)
    return np.array(out)


def draw_includes(run, header, nets, seed):
    """The header with this draw's seed in its .option line, then the cells.

    ngspice takes the first `.option seed=` of a deck, and signoff's header carries one, so
    the draw's seed is written into a copy of the header (one copy a draw)."""
    text = pathlib.Path(header).read_text()
    if not re.search(r"seed=\d+", text):
        text += "\n.option seed=1\n"
    text = re.sub(r"seed=\d+", f"seed={seed_number(seed)}", text)
    own = run / f"header_{seed}.spice"
    own.write_text(text)
    return "\n".join([f".include {own}"] + [f".include {n}" for n in nets])


def one_draw(run, header, nets, seed, vdd):
    """Every threshold of one draw: raw, LSB, carry step, trimmed and at the operating codes."""
    inc_cells = draw_includes(run, header, nets, seed)
    lo = bias_lines(run, inc_cells, seed)
    off = thresholds(run, inc_cells, seed, [(0, 0)] * N, 0.08, vdd, "m0", lo)
    tp = thresholds(run, inc_cells, seed, [(0, 40)] * N, 0.45, vdd, "p40", lo)
    tn = thresholds(run, inc_cells, seed, [(1, 40)] * N, 0.45, vdd, "n40", lo)
    t63 = thresholds(run, inc_cells, seed, [(0, 63)] * N, 0.45, vdd, "p63", lo)
    t64 = thresholds(run, inc_cells, seed, [(0, 64)] * N, 0.45, vdd, "p64", lo)
    lsb = (tp - tn) / 80
    if np.any(lsb <= 0):
        raise lane.BenchError(f"draw {seed}: a slicer's LSB is not positive: {lsb}")

    def code(target):
        out = []
        for i in range(N):
            m = int(round(abs(target - off[i]) / lsb[i]))
            if m > 127:
                raise lane.BenchError(f"draw {seed}: slicer {i} needs code {m} for {target * 1e3:.0f} mV")
            out.append((0 if target - off[i] >= 0 else 1, m))
        return out
    tz = thresholds(run, inc_cells, seed, code(0.0), 0.04, vdd, "trim", lo)
    tup = thresholds(run, inc_cells, seed, code(0.1), 0.3, vdd, "up", lo)
    tdn = thresholds(run, inc_cells, seed, code(-0.1), 0.3, vdd, "dn", lo)
    return off, lsb, t63, t64, tz, tup, tdn


def main():
    class Args:
        standalone = None
        dir = None
        behavioural = False
        transistor = None
    args = Args()
    if len(sys.argv) > 2 and sys.argv[1] == "--standalone":
        args.standalone = sys.argv[2]
        args.dir = sys.argv[3] if len(sys.argv) > 3 else None
    run, header, nets, corner = lane.setup(args)
    vdd = corner["vdd"]
    raw, trimmed, steps, errs, match = [], [], [], [], []
    # one draw at a time: signoff runs the four corners side by side with the lane bench, whose
    # main run is the longest of the sign-off, so this bench keeps to one ngspice
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        results = list(pool.map(lambda seed: one_draw(run, header, nets, seed, vdd), SEEDS))
    for seed, (off, lsb, t63, t64, tz, tup, tdn) in zip(SEEDS, results):
        raw += list(np.abs(off))
        trimmed += list(np.abs(tz))
        steps += list(lsb) + list(np.abs(t64 - t63))
        errs += list(np.abs(tup - 0.1)) + list(np.abs(tdn + 0.1))
        match += list(np.abs(lsb / np.mean(lsb) - 1) * 100)
        print(f"# draw {seed}: raw offsets {np.round(off * 1e3, 2).tolist()} mV; "
              f"lsb {np.round(lsb * 1e3, 3).tolist()} mV; trimmed {np.round(tz * 1e3, 2).tolist()} mV")
    print(f"raw_mv = {max(raw) * 1e3:.3f}")
    print(f"trimmed_mv = {max(trimmed) * 1e3:.3f}")
    print(f"step_mv = {max(steps) * 1e3:.3f}")
    print(f"thr_err_mv = {max(errs) * 1e3:.3f}")
    print(f"lsb_match_pct = {max(match):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lane.BenchError as e:
        print(f"offset bench failed: {e}", file=sys.stderr)
        sys.exit(1)
