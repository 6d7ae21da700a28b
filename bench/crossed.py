#!/usr/bin/env python3
"""KOMRIX crossed corners: each block's shortest bench once at each crossing (a sweep, not CI).

    python3 bench/crossed.py [--out DIR] [--jobs N] [--benches A,B] [--crossings X,Y]

The crossings are the corners of signoff/crossed.toml (its header says why each is there); the
locked corners of signoff/komrix.limits.toml are not rerun. Method, in the order it runs:

1. For each bench, one `signoff sim signoff/crossed.toml BENCH --corner C1,C2,... -j N --out
   DIR/BENCH` over the crossings that bear on it (N = 2 by default: two ngspice at once, one
   thread each, as [spice] sets), its words kept in DIR/BENCH.log. The rows are the block's own
   (signoff/blocks/); a row limited to tt is judged at the crossing too, since --corner
   replaces each row's list. tb_clkbuf and tb_demux hold no resistor or capacitor that spreads
   (their cells and decks scale none by rspread or cspread), so the crossings that only turn
   the passives over would repeat a locked corner's netlist: they run at the supply and
   temperature crossings only. The channel runs at tt with the passives at both ends: its pad
   and ESD load (150 fF a leg) spreads with cspread, and its pulse check covers that copy.
2. Every ngspice log of the bench is read for "aborted", "Timestep too small", a line that
   starts "Error" and the decks' own "FAILED": each is a bench that did not run, never a pass
   (ASAP7 aborts with exit code 0). A singular-matrix warning inside gmin stepping that goes
   on to converge is no failure; a run it stops shows one of these words.
3. Each row of the bench (its [[spec]] in the files that signoff/crossed.toml includes) is held
   to its min and max at each crossing, from the figures each run printed ("name = number" in
   its ngspice log and its post script's; run folder CROSSING, or CROSSING_rspread_X at each
   `at` point of a row, such as the output common modes'), since signoff's row lines name only
   the worst. An `at` point of one row (rspread 0.85, 1.0 or 1.15 with the crossing's own
   cspread) crosses the resistors against the capacitors: signoff judges only the row that
   asked for it; here every row of the bench is held there too, marked "[an at point]",
   unless the point repeats the crossing's own rspread. A row limited to tt (power) is marked
   so. A row with no figure at a crossing is a bench that did not run there.
4. DIR/summary.md: the bench x crossing table (met, or each missed row with its figure, or not
   run), then the CPU seconds of each bench's signoff call (children's user + system time).

--judge-only reads an earlier sweep's folders again and runs nothing (no CPU is counted).
Exits non-zero when any bench did not run or left a row without a figure; a missed row alone
is a result of the sweep, recorded, and does not fail it.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
import tomllib

CONFIG = "signoff/crossed.toml"

# Supply and temperature crossed, process as locked (signoff/crossed.toml, first part)
VT = ["ss_0v735_m40c", "ff_0v665_125c", "tt_0v665_m40c", "tt_0v665_125c",
      "tt_0v735_m40c", "tt_0v735_125c"]
# Passives turned over against the process (second part)
RC = ["ss_0v665_125c_rc085", "ss_0v665_m40c_rc085", "ff_0v735_m40c_rc115",
      "tt_0v70_25c_rc115", "tt_0v70_25c_rc085"]

# Each block's shortest bench and the crossings that bear on it, cheapest first.
BENCHES = [
    ("tb_term", VT + RC),
    ("tb_ctle", VT + RC),
    ("tb_slicer_code", VT + RC),
    ("tb_bias", VT + RC),
    ("tb_vga", VT + RC),
    ("tb_demux", VT),
    ("tb_clkbuf", VT),
    ("channel", ["tt_0v70_25c_rc115", "tt_0v70_25c_rc085"]),
]

CORNERS = {}    # crossing -> its params, from signoff/crossed.toml


def load_corners(path):
    with open(path, "rb") as f:
        conf = tomllib.load(f)
    return {c["name"]: c.get("params", {}) for c in conf.get("corner", [])}


BAD_LOG = re.compile(r"[Aa]borted|[Tt]imestep too small|FAILED|^Error")


def load_rows(path, seen=None):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    seen = seen if seen is not None else set()
    if path in seen:
        return {}
    seen.add(path)
    with open(path, "rb") as f:
        conf = tomllib.load(f)
    inc = conf.get("include", [])
    rows = {}
    for sub in [inc] if isinstance(inc, str) else inc:
        rows.update(load_rows(sub, seen))
    for row in conf.get("spec", []):
        rows[row["name"]] = row
    return rows


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def read_figures(out, bench):
    """{where: {figure: value}} from every run folder's ngspice log (lines "name = number", as
    signoff reads them; the last one counts). WHERE is the crossing, with " rspread=X" for a
    row's `at` point (folder CROSSING_rspread_X)."""
    figures = {}
    top = os.path.join(out, bench, "spec", bench)
    if not os.path.isdir(top):
        return figures
    for folder in sorted(os.listdir(top)):
        corner, _, at = folder.partition("_rspread_")
        where = corner + (" rspread=" + at if at else "")
        figs = {}
        for name in ("run.log", "post.log"):     # the deck's, then its post script's
            log = os.path.join(top, folder, name)
            if not os.path.exists(log):
                continue
            with open(log, errors="replace") as f:
                for line in f:
                    m = FIGURE.match(line)
                    if m:
                        try:
                            figs[m.group(1)] = float(m.group(2))
                        except ValueError:
                            pass
        figures[where] = figs
    return figures


def same_as_crossing(where, crossing):
    """True when an `at` point (" rspread=X") repeats the crossing's own rspread."""
    at = dict(kv.split("=") for kv in where.split()[1:])
    own = CORNERS.get(crossing, {})
    return all(abs(float(v) - own.get(k, float("nan"))) < 1e-9 for k, v in at.items())


def children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_bench(bench, crossings, out, jobs):
    """One signoff sim over the crossings; returns (exit code, CPU s, wall s, row lines)."""
    folder = os.path.join(out, bench)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(crossings),
           "-j", str(jobs), "--out", folder]
    cpu0, wall0 = children_cpu(), time.time()
    with open(os.path.join(out, bench + ".log"), "w") as log:
        log.write("$ " + " ".join(cmd) + "\n")
        log.flush()
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT)
    cpu, wall = children_cpu() - cpu0, time.time() - wall0
    with open(os.path.join(out, bench + ".log")) as f:
        words = f.read().splitlines()
    return rc, cpu, wall, words


def bad_logs(out, bench):
    """(run folder, first bad line) for every ngspice log of the bench that shows a failure."""
    bad = []
    top = os.path.join(out, bench, "spec", bench)
    if not os.path.isdir(top):
        return [(top, "no run folder")]
    for where in sorted(os.listdir(top)):
        log = os.path.join(top, where, "run.log")
        if not os.path.exists(log):
            bad.append((where, "no run.log"))
            continue
        with open(log, errors="replace") as f:
            for line in f:
                if BAD_LOG.search(line):
                    bad.append((where, line.strip()[:120]))
                    break
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/work/crossed/sweep")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--benches", default="")
    ap.add_argument("--crossings", default="")
    ap.add_argument("--judge-only", action="store_true",
                    help="judge the folders and logs of an earlier sweep in --out again, running nothing")
    args = ap.parse_args()
    only_b = set(filter(None, args.benches.split(",")))
    only_c = set(filter(None, args.crossings.split(",")))
    os.makedirs(args.out, exist_ok=True)

    rows = load_rows(CONFIG)
    CORNERS.update(load_corners(CONFIG))
    table = {}      # (bench, crossing) -> list of cell words
    cost = []
    failed = False
    for bench, crossings in BENCHES:
        if only_b and bench not in only_b:
            continue
        crossings = [c for c in crossings if not only_c or c in only_c]
        if not crossings:
            continue
        if args.judge_only:
            if not os.path.exists(os.path.join(args.out, bench + ".log")):
                continue
            rc, cpu, wall = 0, 0.0, 0.0
        else:
            rc, cpu, wall, _ = run_bench(bench, crossings, args.out, args.jobs)
        cost.append((bench, len(crossings), cpu, wall, rc))
        print(f"{bench}: exit {rc}, {cpu:.0f} CPU s, {wall:.0f} s wall, {len(crossings)} crossings",
              flush=True)
        seen = {c: [] for c in crossings}
        figures = read_figures(args.out, bench)
        for name, row in sorted(rows.items()):
            if not row["figure"].startswith(bench + "."):
                continue
            fig = row["figure"].split(".", 1)[1]
            lo, hi = row.get("min"), row.get("max")
            tag = " [a tt-only row]" if row.get("corners") else ""
            for c in crossings:
                # a row with `at` is judged at its points only; the others at the crossing and
                # at every other row's `at` point that differs from it (an rspread point there
                # crosses the resistors against the capacitors: signoff judges only the row
                # that asked for it, this sweep judges them all and marks them so)
                wheres = [w for w in figures if w.split()[0] == c
                          and (" " in w or "at" not in row)
                          and not (" " in w and "at" not in row and same_as_crossing(w, c))]
                if not wheres:
                    seen[c].append(f"no figure for {name}")
                    failed = True
                for w in wheres:
                    at = " (" + w.split(None, 1)[1] + ")" if " " in w else ""
                    v = figures[w].get(fig)
                    if v is None or v != v:
                        seen[c].append(f"no figure for {name}{at}")
                        failed = True
                    elif row.get("stretch"):
                        continue
                    elif (lo is not None and v < lo) or (hi is not None and v > hi):
                        mark = " [an at point]" if at and "at" not in row else ""
                        seen[c].append(f"missed {name}{at}: {v:.4g}{tag}{mark}")
        for where, line in bad_logs(args.out, bench):
            corner = next((c for c in crossings if where.startswith(c)), None)
            key = corner if corner else crossings[0]
            seen.setdefault(key, []).append(f"did not run ({where}): {line}")
            failed = True
        for c in crossings:
            if rc != 0 and not seen[c]:
                seen[c].append(f"signoff exit {rc}: see {bench}.log")
                failed = True
            table[(bench, c)] = seen[c] or ["met"]

    crossings_all = [c for c in VT + RC if not only_c or c in only_c]
    with open(os.path.join(args.out, "summary.md"), "w") as f:
        f.write("| Bench | " + " | ".join(crossings_all) + " |\n")
        f.write("|---|" + "---|" * len(crossings_all) + "\n")
        for bench, _ in BENCHES:
            if not any((bench, c) in table for c in crossings_all):
                continue
            cells = ["<br>".join(table.get((bench, c), ["not run here"])) for c in crossings_all]
            f.write(f"| {bench} | " + " | ".join(cells) + " |\n")
        f.write("\n| Bench | Crossings | CPU s | Wall s | signoff exit |\n|---|---|---|---|---|\n")
        for bench, n, cpu, wall, rc in cost:
            if args.judge_only:
                f.write(f"| {bench} | {n} | not rerun | not rerun | not rerun |\n")
            else:
                f.write(f"| {bench} | {n} | {cpu:.0f} | {wall:.0f} | {rc} |\n")
        total = sum(c[2] for c in cost)
        if not args.judge_only:
            f.write(f"\nTotal: {total:.0f} CPU s ({total / 60:.1f} CPU minutes)\n")
    print(f"summary: {os.path.join(args.out, 'summary.md')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
