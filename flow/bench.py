#!/usr/bin/env python3
"""The flow bench (architecture, "Benches, rows and figures"): rx_logic through the kit's stock
OpenROAD-flow-scripts on asap7, and the figures of the rows flow_setup_slack, flow_hold_slack,
flow_drc and flow_route, read from the flow's own reports and logs.

Method, in the order it runs:
1. flow/run.sh runs the stock flow (synthesis to the final GDS, then the platform's KLayout DRC)
   into WORK: $SIGNOFF_DIR/orfs under signoff, else build/work/flow/bench. Its wall time and
   the CPU time of all its processes are measured here.
2. The figures, each from one file of that run:
     setup_slack_ps    worst setup (and recovery, and max-delay) slack at the slow Liberty corner,
                       after routing with OpenRCX parasitics: reports/6_komrix_slack.rpt, written
                       in the flow's final session by flow/final_slack.tcl
     hold_slack_ps     worst hold (and removal) slack at the fast Liberty corner: the same file
     drc_violations    KLayout's asap7 DRC deck on 6_final.gds: reports/6_drc_count.rpt
     route_violations  the detailed router's violations after its last iteration (shorts,
                       spacing; logs/5_2_route.log), plus the nets that check_antennas flags
                       (reports/drt_antennas.log), plus unrouted nets (the same log)
     area_um2, cells   standard-cell area and count of the routed block, fill and taps
                       excluded: the flow's finish metrics (logs/6_report.json)
     wall_s, cpu_s     of step 1
3. Exit non-zero if the flow failed, or any file is missing or does not read as expected: no
   figure is printed for a file that was not read.

    python3 flow/bench.py [--work DIR] [--reuse]
--reuse reads an existing WORK without running the flow again (while designing).
"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUB = Path("asap7") / "komrix" / "base"   # PLATFORM / DESIGN_NICKNAME / FLOW_VARIANT


class Unread(Exception):
    """A report that is missing or does not read as expected."""


def read(path):
    if not path.is_file():
        raise Unread(f"missing: {path}")
    return path.read_text(errors="replace")


def slacks(reports):
    text = read(reports / "6_komrix_slack.rpt")
    out = {}
    for name in ("setup_slack_ps", "hold_slack_ps"):
        m = re.search(rf"^{name} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", text, re.M)
        if not m:
            raise Unread(f"no {name} in {reports / '6_komrix_slack.rpt'}")
        out[name] = float(m.group(1))
    return out


def drc_count(reports):
    path = reports / "6_drc_count.rpt"
    text = read(path).strip()
    if not re.fullmatch(r"[0-9]+", text):
        raise Unread(f"{path} does not hold a count: {text[:80]!r}")
    # the count is of <value> entries in the KLayout report database; that database must exist
    read(reports / "6_drc.lyrdb")
    return int(text)


def route_count(logs, reports):
    text = read(logs / "5_2_route.log")
    counts = re.findall(r"Number of violations = ([0-9]+)", text)
    if not counts:
        raise Unread(f"no violation count of the detailed router in {logs / '5_2_route.log'}")
    if "Design has unrouted nets" in text:
        raise Unread("the detailed router left unrouted nets")
    drt = int(counts[-1])
    ant = read(reports / "drt_antennas.log")
    m = re.search(r"Found ([0-9]+) net violations", ant)
    if not m:
        raise Unread(f"no antenna net count in {reports / 'drt_antennas.log'}")
    return drt, int(m.group(1))


def size(logs):
    path = logs / "6_report.json"
    try:
        metrics = json.loads(read(path))
        return (float(metrics["finish__design__instance__area__stdcell"]),
                int(metrics["finish__design__instance__count__stdcell"]))
    except (ValueError, KeyError) as err:
        raise Unread(f"{path}: {err}") from err


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=None)
    ap.add_argument("--reuse", action="store_true")
    args = ap.parse_args()
    if args.work is not None:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "work" / "flow" / "bench"

    if not args.reuse:
        t0 = time.monotonic()
        with open(work.parent / f"{work.name}.log", "w") if work.parent.is_dir() else \
                open(os.devnull, "w") as log:
            rc = subprocess.call(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                                 stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
        wall = time.monotonic() - t0
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"wall_s = {wall:.0f}")
        print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.0f}")
        if rc != 0:
            print(f"flow: flow/run.sh failed with exit code {rc}; its log: "
                  f"{work.parent / (work.name + '.log')}", file=sys.stderr)
            return 1

    logs, reports = work / "logs" / SUB, work / "reports" / SUB
    try:
        figures = slacks(reports)
        drc = drc_count(reports)
        drt, ant = route_count(logs, reports)
        area, cells = size(logs)
    except Unread as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    print(f"setup_slack_ps = {figures['setup_slack_ps']:.2f}")
    print(f"hold_slack_ps = {figures['hold_slack_ps']:.2f}")
    print(f"drc_violations = {drc}")
    print(f"route_violations = {drt + ant}")
    print(f"router_drc = {drt}")
    print(f"antenna_nets = {ant}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
