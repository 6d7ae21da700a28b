#!/usr/bin/env python3
"""KOMRIX lane bench: the whole transistor lane carrying PRBS7Q through the channel.

Run by signoff as command bench `lane` (every block in `cell`):

    python3 bench/lane.py

It reads $SIGNOFF_HEADER (models, temperature, corner parameters) and $SIGNOFF_NETLIST (the
seven cells), works in $SIGNOFF_DIR, and prints `name = number` figures. While designing,
`python3 bench/lane.py --standalone CORNER --dir DIR [--behavioural]` writes its own header
from signoff/komrix.limits.toml and, with --behavioural, takes analog/behavioural/ in place of
the cells (the lane was closed on those first), but for the blocks that --transistor names.

How the codes and the sampling phase are chosen (the logic and the model replace this in the
next issue), again at every corner:

1. Boost. An ac run of the front end (driver, channel, pad, rx_term, rx_bias, rx_ctle, rx_vga,
   with the thirteen slicers as 1 fF a side and the lane's wire and route loads) gives H_b(f) = v(vop,von) / v(open-circuit differential drive) for each of the 16
   boost codes at gain code 8. Each H_b times the spectrum of one 62.5 ps symbol with 15 ps edges,
   inverse-transformed, is the pulse response p_b(t) from the driver's symbol start. PRBS7Q
   through p_b (linear superposition) gives the three eyes at every instant on a 1/64 UI grid;
   the boost code and instant tau* with the largest smallest eye, relative to the main cursor,
   win (ties to the larger cursor).
2. Gain. The same ac run over the 16 gain codes at that boost; the code whose outer level at
   tau* lies nearest 150 mV (architecture, "Margin plan") wins.
3. Thresholds. The linear model's four level means at tau*; data thresholds at the midpoints,
   the error slicer at the top level. Codes m = round(|thr - offset| / LSB) with the sign s,
   where a one-slicer transient bench (bisection on the input) measures this corner's
   systematic offset and LSB, and a second bisection (on the time of an input step) measures
   the aperture delay t_ap after the clk pin's 50% rising crossing.
4. Phase. The kickback run with clocks on (below) measures the clock buffers' insertion delay
   t_ins (ck 50% to p 50%, rising, mean of the four phases over its last nanosecond). The phase code is
   round(((tau* - edge/2 - t_ins - t_ap) mod UI) / (UI/64)), so each slicer samples at tau* of
   its symbol (edge/2: the bench clock's 50% point after the start of its 15 ps edge).

Then the counted runs (review P2): PRBS7Q from the named seed `komrix-lane` as two transient
runs side by side, one ngspice and one thread each. Run A simulates symbols 0..279 and counts
24..279; run B continues the pattern at symbol 256 (a multiple of 4, so each phase keeps its
symbols), settles on 256..279 and counts 280..535. The 512 counted symbols (four PRBS7Q periods,
review R9) are consecutive, so each phase sees 128 consecutive symbols of its own and all 127
positions of the pattern; the bench prints the positions each phase saw and fails below 127.
From the two runs, pooled:
- eye_height_mv: v(vop,von) sampled at each slicer's instant (its clk pin's rising 50% crossing
  plus t_ap), the four phases pooled per eye; per eye, the lowest sample of the upper level
  minus the highest of the lower; the worst of the three eyes.
- eye_width_ui: per pooled eye, the span of offsets on a 1/64 UI grid around the instant over
  which the eye stays open (contiguous, containing the instant); the worst eye.
- errors and symbols: d0..d25 sampled at clk2g's rising edges, decoded (thermometer of the three
  data slicers of each phase; d[2i] the earlier and d[2i+1] the later symbol), aligned to the
  sent symbols by correlation; counted symbols that differ are errors.
- energy_pj_per_bit: the supply's charge over a whole number of 250 ps clock periods times vdd
  (rx_bias's 100 uA reference included: it flows from vdd), over the bits sent in that time.
- kickback_mv: two 2 ns runs with the driver held at the top level, one with the clocks
  running and one with them held low; the largest difference of v(vop,von) at the next phase's
  sampling instants (62.5 ps after each edge, plus t_ap), over the last 0.9 ns.
- the wrong decisions by slicer (which of the twelve data slicers disagreed with the sent
  symbol) and the errors by the symbol before, printed as comment lines (review L3).
- cpu_s_per_bit: the two counted runs' CPU time over the bits they simulated (settling
  included); devices: the transistors of the lane deck, every one counted (review P3).
Not yet measured here (later issues): model_error_pct and eye_centre_offset_steps, which need
the model; they are on signoff/pending.

The script exits non-zero with a message on a missing file, an unknown corner, an ngspice
error or abort (read from the log, since ngspice exits 0 when ASAP7 steps collapse), or a
measurement that found nothing. It writes no cache: every run starts from nothing.
"""
import argparse
import math
import os
import pathlib
import re
import concurrent.futures
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import prbs  # noqa: E402  (the bench driver's pattern source)

UI = 62.5e-12
TCK = 4 * UI
EDGE = 15e-12
AMP = 0.25            # open-circuit outer level of one driver leg: 0.5 Vppd into a matched load
SEED = "komrix-lane"
SETTLE_SYMBOLS = 24
COUNT_SYMBOLS = 512   # >= 508: four PRBS7Q periods (review R9)
BLOCKS = ["rx_term", "rx_bias", "rx_ctle", "rx_vga", "rx_slicer", "rx_clkbuf", "rx_demux"]
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"


class BenchError(Exception):
    pass


LAST_CPU = [0.0]   # CPU seconds of the last ngspice run (user + system, from rusage)
CPU = {}           # CPU seconds of each ngspice run, by its name
LINES = {}         # the bias lines at the operating point of the front end (ac runs)
IC = [""]          # .ic cards of the front end's operating point at the chosen codes
# BSIM-CMG's thermal nodes (shmod=0) look singular to the default pivot tolerances. (KLU
# solves the lane's transient about 11% faster than Sparse 1.3, but its operating points fail
# on the thermal nodes and it cannot take the transients' .ic cards, so it is not used.)
OPTIONS = ".options pivtol=1e-20 pivrel=1e-5"
# Gear integration: a 7.75 ns lane run with the trapezoidal rule once collapsed its step at a
# clock edge (3.68 ns, tt) where a 4 ns run of the same deck did not; Gear ran it through.
OPTIONS_TRAN = OPTIONS + " method=gear"


# ----------------------------------------------------------------------------------------
# set-up
# ----------------------------------------------------------------------------------------

def corners_from_limits():
    """Corner table of the locked limits file (standalone runs only)."""
    import tomllib
    with open(ROOT / "signoff" / "komrix.limits.toml", "rb") as f:
        data = tomllib.load(f)
    return {c["name"]: c for c in data["corner"]}


def setup(args):
    """Returns (run folder, header path, list of netlist paths, corner dict)."""
    if args.standalone:
        corners = corners_from_limits()
        if args.standalone not in corners:
            raise BenchError(f"unknown corner {args.standalone!r}")
        c = corners[args.standalone]
        run = pathlib.Path(args.dir or f"build/lane/{c['name']}").resolve()
        run.mkdir(parents=True, exist_ok=True)
        p = c["params"]
        header = run / "header.spice"
        model = {"tt": "TT", "ss": "SS", "ff": "FF"}[c["process"]]
        header.write_text(
            f"* {c['name']}\n.include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{model}.pm\n"
            f".option seed=1 reltol=1e-3\n.temp {c['temp']}\n.param vdd={c['vdd']}\n"
            f".param rspread={p['rspread']}\n.param cspread={p['cspread']}\n.param cwire={p['cwire']}\n")
        # --behavioural: every block's behavioural view, but those named in --transistor
        # (the lane was closed on behavioural views, then each block swapped in turn)
        keep = set(filter(None, (args.transistor or "").split(",")))
        nets = [ROOT / "analog" / ("" if (not args.behavioural or b in keep) else "behavioural") / f"{b}.sp"
                for b in BLOCKS]
        corner = {"name": c["name"], "vdd": c["vdd"], "temp": c["temp"]}
    else:
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        miss = [n for n in need if not os.environ.get(n)]
        if miss:
            raise BenchError("not run by signoff and no --standalone corner: missing " + ", ".join(miss))
        if os.environ["SIGNOFF_CORNER"] not in corners_from_limits():
            raise BenchError(f"unknown corner {os.environ['SIGNOFF_CORNER']!r}")
        run = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        nets = [pathlib.Path(os.environ["SIGNOFF_NETLIST"])]
        corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                  "temp": float(os.environ.get("SIGNOFF_TEMP", "25"))}
    for f in [header, *nets, ROOT / "analog" / "rx_lane.sp", ROOT / "bench" / "channel.sp"]:
        if not pathlib.Path(f).is_file():
            raise BenchError(f"missing file {f}")
    (run / ".spiceinit").write_text(f"osdi {os.path.expandvars(OSDI)}\nset num_threads=1\n")
    return run, header, nets, corner


def includes(header, nets):
    out = [f".include {header}"]
    out += [f".include {n}" for n in nets]
    out += [f".include {ROOT / 'analog' / 'rx_lane.sp'}", f".include {ROOT / 'bench' / 'channel.sp'}"]
    return "\n".join(out)


def run_ngspice(run, name, deck):
    """Runs one deck in batch mode; returns the log text; raises on any failure.

    The run's own CPU time (user + system, from the child's rusage) is kept in CPU[name] and
    LAST_CPU, so that two runs side by side each know their own cost."""
    path = run / f"{name}.sp"
    path.write_text(deck)
    log = run / f"{name}.log"
    for stale in run.glob(f"{name}.*.dat"):
        stale.unlink()
    with open(log, "w") as f:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=run, stdout=f, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    CPU[name] = usage.ru_utime + usage.ru_stime
    LAST_CPU[0] = CPU[name]
    text = log.read_text(errors="replace")
    bad = [pat for pat in ("Timestep too small", "aborted", "Error:", "ERROR", "fatal",
                           "doAnalyses: ", "no such vector", "simulation(s) aborted")
           if pat.lower() in text.lower()]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {log} (exit {proc.returncode}; {', '.join(bad) or 'no message'})")
    return text


def read_table(path, names, min_rows=2):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < min_rows or data.shape[1] != len(names) + 1:
        raise BenchError(f"{path.name}: expected {len(names) + 1} columns, got {data.shape}")
    return data[:, 0], {n: data[:, i + 1] for i, n in enumerate(names)}


# ----------------------------------------------------------------------------------------
# the lane instance and its sources
# ----------------------------------------------------------------------------------------

def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def lane_instance(codes):
    """The rx_lane instance line and the DC sources of every code.

    The supply node is `vsup`, not `vdd`: ngspice 45 substitutes a .param's value for a node
    token of the same name on a long instance line (seen with rx_lane's 150 ports), which
    left the lane unpowered (doc/failures.md)."""
    b, g = codes["boost"], codes["gain"]
    ports = ["pin", "nin", "vcm", "ibias", "en"]
    src = ["Ven en 0 {vdd}", "Ibias ibias 0 100u", "Vzero zero 0 0"]
    for i, v in enumerate(bits(b, 4)):
        ports.append(f"b{i}")
        src.append(f"Vb{i} b{i} 0 {{{v}*vdd}}")
    for i, v in enumerate(bits(g, 4)):
        ports.append(f"g{i}")
        src.append(f"Vg{i} g{i} 0 {{{v}*vdd}}")
    ports.append("zero")
    for i in range(13):
        s, m = codes["slicers"][i]
        ports.append(f"s{i}")
        src.append(f"Vs{i} s{i} 0 {{{s}*vdd}}")
        for j, v in enumerate(bits(m, 7)):
            ports.append(f"m{i}_{j}")
            src.append(f"Vm{i}_{j} m{i}_{j} 0 {{{v}*vdd}}")
    ports += ["ck0", "ck90", "ck180", "ck270"]
    ports += [f"d{i}" for i in range(26)] + ["clk2g", "vsup", "0"]
    lines = ["Xl"]
    for i in range(0, len(ports), 16):
        lines.append("+ " + " ".join(ports[i:i + 16]))
    lines.append("+ rx_lane")
    loads = [f"Cd{i} d{i} 0 1f" for i in range(26)] + ["Cclk2g clk2g 0 1f"]
    return "\n".join(lines) + "\n" + "\n".join(src) + "\n" + "\n".join(loads)


def clock_sources(delay, running=True):
    out = []
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        if running:
            d = delay + k * UI
            # times in full: one phase's falling edge starts where the next-but-one's rises
            # (d + 125 ps); written to 7 digits the two instants differed by 1e-17 s, and ngspice
            # spent about 25 steps on each such pair of breakpoints (twice the run's cost)
            out.append(f"V{name} {name} 0 PULSE(0 {{vdd}} {d:.12e} {EDGE:.12e} {EDGE:.12e} "
                       f"{TCK / 2 - EDGE:.12e} {TCK:.12e})")
        else:
            out.append(f"V{name} {name} 0 0")
    return "\n".join(out)


def front(drive_p, drive_n):
    """Supply, driver (following vcm through an ideal buffer), channel and pad load."""
    return "\n".join([
        "Vdd vsup 0 {vdd}",
        "Evcmb vcmb 0 vcm 0 1",
        f"Vdp dp vcmb {drive_p}",
        f"Vdn dn vcmb {drive_n}",
        "Rsp dp cip 50",
        "Rsn dn cin 50",
        f"Xch cip cin pin nin 0 channel len=1 vic={LINES.get('vcm', 0.0):.6f}",
        "Xpad pin nin 0 pad_esd",
    ])


def pwl_text(points):
    body = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    out, line = [], "PWL("
    for tok in body.split(" "):
        if len(line) > 200:
            out.append(line)
            line = "+ "
        line += tok + " "
    out.append(line + ")")
    return "\n".join(out)


# ----------------------------------------------------------------------------------------
# step 1-3: codes from ac runs and the linear model
# ----------------------------------------------------------------------------------------

NF = 256
DF = 1 / (64 * UI)  # 250 MHz: a 4 ns window


SLICER_CIN = 4.0e-15   # a slicer input, per side, through its coupling capacitor (tb_slicer cin_ff, tt)


def frontend(codes):
    """The analog front end alone (term, bias, CTLE, VGA) with the slicers as their input
    capacitance, the lane's wire loads on the nets between blocks, and the route estimate on
    vop/von. ngspice finds the whole lane's operating point only with difficulty (the
    latches and dividers), and this part of it is all that the ac runs need."""
    b, g = codes["boost"], codes["gain"]
    out = ["Ven en 0 {vdd}", "Ibias ibias 0 100u", "Vzero zero 0 0",
           "Xt pin nin vcm 0 rx_term", "Xb ibias en vcm nbc nbv vr vsup 0 rx_bias",
           "Xc pin nin cp cn " + " ".join(f"b{i}" for i in range(4)) + " nbc en vsup 0 rx_ctle",
           "Xv cp cn vop von " + " ".join(f"g{i}" for i in range(4)) + " zero nbv en vsup 0 rx_vga"]
    out += [f"Vb{i} b{i} 0 {{{v}*vdd}}" for i, v in enumerate(bits(b, 4))]
    out += [f"Vg{i} g{i} 0 {{{v}*vdd}}" for i, v in enumerate(bits(g, 4))]
    for n in ["cp", "cn"]:
        out.append(f"Cw_{n} {n} 0 {{cwire}}")
    for n in ["vop", "von"]:
        out.append(f"Cl_{n} {n} 0 {{13*{SLICER_CIN} + cwire + cwire*2e-15/0.15e-15}}")
    return "\n".join(out)


def ac_sweep(run, inc, corner, which, fixed):
    """ac runs of the front end for the 16 codes of `which` ('boost' or 'gain')."""
    blocks = []
    for code in range(16):
        codes = {"boost": fixed if which == "gain" else code,
                 "gain": fixed if which == "boost" else code,
                 "slicers": [(0, 0)] * 13}
        name = f"ac_{which}{code}"
        deck = "\n".join([
            f"* KOMRIX lane ac, {which} code {code}", inc,
            front("DC 0 AC 0.5", "DC 0 AC -0.5"),
            frontend(codes), OPTIONS,
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"ac lin {NF} {DF:.6e} {NF * DF:.6e}",
            "let hre = real(v(vop) - v(von))", "let him = imag(v(vop) - v(von))",
            f"wrdata {name}.h.dat hre him",
            "ac lin 1 1 1",
            "let dre = real(v(vop) - v(von))", "let dim = imag(v(vop) - v(von))",
            f"wrdata {name}.dc.dat dre dim",
            "op", "print v(vcm) v(nbc) v(nbv) v(vr) v(vop) v(von)", ".endc", ".end", ""])
        blocks.append((code, name, deck))
    resp = {}
    for code, name, deck in blocks:
        text = run_ngspice(run, name, deck)
        for node in ("vcm", "nbc", "nbv", "vr"):
            m = re.search(rf"^v\({node}\)\s*=\s*(\S+)", text, re.M)
            if not m:
                raise BenchError(f"{name}: no operating point for {node}")
            LINES[node] = float(m.group(1))
        f, cols = read_table(run / f"{name}.h.dat", ["hre", "him"])
        _, dc = read_table(run / f"{name}.dc.dat", ["dre", "dim"], min_rows=1)
        resp[code] = (f, cols["hre"] + 1j * cols["him"], float(dc["dre"][0]))
    return resp


def lane_slicers(codes):
    """The thirteen slicer instances exactly as analog/rx_lane.sp wires them (read from that
    file, so a port change there carries over), on the front end's nets, with their clock pins
    held low (precharge) and their codes on DC sources: for the operating point only."""
    text = (ROOT / "analog" / "rx_lane.sp").read_text()
    lines = [ln.split("$")[0].split() for ln in text.splitlines() if re.match(r"^Xs\d+\s", ln)]
    if len(lines) != 13:
        raise BenchError(f"analog/rx_lane.sp: expected 13 slicer instances, found {len(lines)}")
    sub = {"vdd": "vsup", "vss": "0", "p0": "opk0", "p1": "opk1", "p2": "opk2", "p3": "opk3"}
    out = [f"Vopk{k} opk{k} 0 0" for k in range(4)]
    for tok in lines:
        out.append(" ".join([tok[0]] + [sub.get(t, "o" + t if re.match(r"^qb?\d+$", t) else t)
                                         for t in tok[1:]]))
    for i in range(13):
        sgn, m = codes["slicers"][i]
        out.append(f"Vs{i} s{i} 0 {{{sgn}*vdd}}")
        out += [f"Vm{i}_{j} m{i}_{j} 0 {{{v}*vdd}}" for j, v in enumerate(bits(m, 7))]
    return "\n".join(out)


def frontend_op(run, inc, codes):
    """The operating point of the front end and the thirteen slicers (clocks low, so each
    slicer sits in precharge) at the chosen codes, as .ic cards for the whole lane.

    Every node of rx_term, rx_bias, rx_ctle, rx_vga and the slicers (and of the driver and
    channel) gets its operating-point voltage, so that the lane's transient starts settled:
    the bias lines and the slicers' slow internal nodes (a threshold DAC behind a long RC)
    would otherwise take far longer than the run to settle. The clock buffers and the demux
    start from zero and settle within the settling symbols."""
    deck = "\n".join([
        "* KOMRIX front-end and slicer operating point", inc, front("DC 0", "DC 0"), frontend(codes),
        lane_slicers(codes), OPTIONS, ".control", "op", "print all", ".endc", ".end", ""])
    text = run_ngspice(run, "frontend_op", deck)
    rename = {"nbc": "xl.nb_ctle", "nbv": "xl.nb_vga", "vr": "xl.vr", "cp": "xl.cp", "cn": "xl.cn",
              "vop": "xl.vop", "von": "xl.von"}
    prefix = {"xt.": "xl.xterm.", "xb.": "xl.xbias.", "xc.": "xl.xctle.", "xv.": "xl.xvga.",
              "xs": "xl.xs"}
    cards = []
    for m in re.finditer(r"^(?:v\()?([a-z0-9_.]+)\)?\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        name, val = m.group(1), float(m.group(2))
        if "#" in name or "." not in name and (name.startswith(("b", "g", "zero", "en", "o", "s"))
                                               or re.match(r"^m\d+_\d$", name)):
            continue
        for a, b in prefix.items():
            if name.startswith(a):
                name = b + name[len(a):]
                break
        name = rename.get(name, name)
        if name == "vcm":
            LINES["vcm"] = val
        cards.append(f"v({name})={val:.6g}")
    if not any(c.startswith("v(xl.nb_ctle)") for c in cards):
        raise BenchError("front-end operating point: no bias lines found")
    if not any(c.startswith("v(xl.xs12.") for c in cards):
        raise BenchError("front-end operating point: no slicer nodes found")
    out = []
    for i in range(0, len(cards), 8):
        out.append(".ic " + " ".join(cards[i:i + 8]))
    return "\n".join(out)


def pulse_from_h(f, h, h_dc):
    """Pulse response (V a volt of open-circuit symbol) on a UI/64 grid over 4 ns."""
    # symbol of one UI with 15 ps linear edges: a rectangle of UI convolved with a 15 ps box
    w = 2 * np.pi * f
    rect = UI * np.sinc(f * UI) * np.exp(-1j * w * UI / 2)
    ramp = np.sinc(f * EDGE) * np.exp(-1j * w * EDGE / 2)
    spec = h * rect * ramp
    # DC from the 1 Hz ac point; bins above 64 GHz are zero, and the inverse transform is
    # taken on 64 points a UI (n = 4096 over the 4 ns window)
    full = np.concatenate([[h_dc * UI], spec])             # bins 0..NF
    n = 64 * 64
    p = np.fft.irfft(full, n=n) * n * DF                    # samples at dt = 1/(n*DF) = UI/64
    dt = 1 / (n * DF)
    return dt, p


def linear_eyes(dt, p, levels, tau):
    """Sampled outputs of PRBS7Q through pulse p at instant tau of each symbol."""
    step = int(round(UI / dt))
    # h_k = p(tau + k UI) for k = 0 .. len-1 (causal pulse from the symbol start)
    idx = int(round(tau / dt))
    ks = np.arange(0, (len(p) - idx) // step)
    hk = p[idx + ks * step]
    a = (np.array(levels) - 1.5) / 1.5 * 2 * AMP            # open-circuit differential level
    y = np.convolve(a, hk)[len(hk):len(a)]
    lv = np.array(levels)[len(hk):len(a)]
    return y, lv


def eye_stats(y, lv):
    heights, means = [], []
    for j in range(4):
        means.append(float(np.mean(y[lv == j])) if np.any(lv == j) else float("nan"))
    for j in range(3):
        heights.append(float(np.min(y[lv == j + 1]) - np.max(y[lv == j])))
    return heights, means


def choose_codes(run, inc, corner, levels):
    resp_b = ac_sweep(run, inc, corner, "boost", 8)
    best = None
    for b, (f, h, h_dc) in resp_b.items():
        dt, p = pulse_from_h(f, h, h_dc)
        ipk = int(np.argmax(p))
        grid = [ipk + off for off in range(-64, 65) if ipk + off >= 0]
        opening = []
        for i in grid:
            y, lv = linear_eyes(dt, p, levels, i * dt)
            hts, means = eye_stats(y, lv)
            opening.append((min(hts), means[3]))
        peak = max(o[0] for o in opening)
        if peak <= 0:
            continue
        # the instant: the middle of the span over which the smallest eye keeps half its best
        # height, so that the choice sits in the eye's horizontal centre
        good = [i for i, o in zip(grid, opening) if o[0] >= 0.5 * peak]
        mid = good[len(good) // 2]
        hmin, cursor = opening[grid.index(mid)]
        score = (hmin / cursor, cursor)
        if best is None or score > best[0]:
            best = (score, b, mid * dt)
    if best is None:
        raise BenchError("the linear model finds no open eye at any boost code")
    _, boost, tau = best
    resp_g = ac_sweep(run, inc, corner, "gain", boost)
    gbest = None
    for g, (f, h, h_dc) in resp_g.items():
        dt, p = pulse_from_h(f, h, h_dc)
        y, lv = linear_eyes(dt, p, levels, tau)
        hts, means = eye_stats(y, lv)
        err = abs(means[3] - 0.150)
        if gbest is None or err < gbest[0]:
            gbest = (err, g, hts, means)
    _, gain, hts, means = gbest
    return boost, gain, tau, hts, means


# ----------------------------------------------------------------------------------------
# step 3: one slicer's offset, LSB and aperture delay
# ----------------------------------------------------------------------------------------

def slicer_deck(inc_cells, title, s, m, body):
    mb = bits(m, 7)
    return "\n".join([
        f"* {title}", inc_cells,
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Ibias ibias 0 100u",
        "Xb ibias en vcm nbc nbv vr vdd 0 rx_bias",
        # the inputs ride on a stiff copy of vcm: on rx_bias's vcm itself (no rx_term and its
        # decoupling here) the slicer's common-mode kickback moved both inputs by 0.4 V and the
        # threshold read 1.5 times the DAC's value
        "Evcmb vcmb 0 vcm 0 1",
        f"Xs inp inn ck vr s " + " ".join(f"m{j}" for j in range(7)) + " q qb vdd 0 rx_slicer",
        f"Vs s 0 {{{s}*vdd}}",
        *[f"Vm{j} m{j} 0 {{{v}*vdd}}" for j, v in enumerate(mb)],
        "Cq q 0 1f", "Cqb qb 0 1f", OPTIONS,
        f"Vck ck 0 PULSE(0 {{vdd}} 100p {EDGE} {EDGE} {TCK / 2 - EDGE} {TCK})",
        body, ".end", ""])


def slicer_threshold(run, inc_cells, s, m, tag, vdd):
    """Input difference at which the slicer flips (bisection, one ngspice run), read from its
    second decision, 200 ps after the edge at 350 ps (the first, after the operating point,
    starts from the SR latch's metastable balance)."""
    lo, hi = (-0.45, 0.45)
    body = "\n".join([
        ".param vdi=0",
        # the slicer's inputs are AC-coupled, so the level reaches its pair as a step from the
        # operating point (at 2 ps, long before the edge; the coupling holds it through the run)
        "Vstp inp vcmb PWL(0 0 2p {vdi/2})", "Vstn inn vcmb PWL(0 0 2p {-vdi/2})",
        ".control",
        f"let lo = {lo}", f"let hi = {hi}", "let k = 0",
        "while k < 16",
        "  let mid = (lo + hi)/2",
        "  alterparam vdi = $&mid",
        "  reset",
        "  tran 1p 560p",
        "  meas tran qv find v(q) at=550p",
        f"  if qv > {0.5 * vdd}",
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "  let k = k + 1",
        "end",
        "let thr = (lo + hi)/2",
        "echo \"threshold_v $&thr\"",
        ".endc"])
    deck = slicer_deck(inc_cells, f"slicer threshold s={s} m={m}", s, m, body)
    text = run_ngspice(run, f"slicer_{tag}", deck)
    mt = re.search(r"threshold_v\s+(\S+)", text)
    if not mt:
        raise BenchError(f"slicer threshold not found (s={s} m={m})")
    thr = float(mt.group(1))
    if abs(thr) > 0.44:
        raise BenchError(f"slicer threshold out of the searched range (s={s} m={m}: {thr})")
    return thr


def slicer_aperture(run, inc_cells, vdd):
    """Time after the clk pin's 50% rising crossing at which an input step is decided."""
    body = "\n".join([
        ".param tx=100p",
        # AC-coupled inputs: -10 mV reaches the pair as a step at 2 ps, then the step to +10 mV
        "Vstp inp vcmb PWL(0 0 2p -10m {tx} -10m {tx+2p} 10m)",
        "Vstn inn vcmb 0",
        ".control",
        "let lo = 290e-12", "let hi = 480e-12", "let k = 0",
        "while k < 15",
        "  let mid = (lo + hi)/2",
        "  alterparam tx = $&mid",
        "  reset",
        "  tran 0.5p 560p",
        "  meas tran qv find v(q) at=550p",
        f"  if qv > {0.5 * vdd}",
        "    let lo = mid",
        "  else",
        "    let hi = mid",
        "  end",
        "  let k = k + 1",
        "end",
        "let tap = (lo + hi)/2 + 1e-12 - 350e-12 - 7.5e-12",
        "echo \"aperture_s $&tap\"",
        ".endc"])
    # the step's midpoint is tx + 1 ps; the second clk edge's 50% crossing is at 350 + 7.5 ps
    # (the first decision after the operating point is not used: the SR latch starts there
    # from its metastable balance, which disturbed that evaluation by tens of mV)
    deck = slicer_deck(inc_cells, "slicer aperture", 0, 0, body)
    text = run_ngspice(run, "slicer_aperture", deck)
    mt = re.search(r"aperture_s\s+(\S+)", text)
    if not mt:
        raise BenchError("slicer aperture not found")
    t_ap = float(mt.group(1))
    # the step is searched from 290 to 480 ps (the clk falls at 482.5 ps): a result at either
    # end is a search that never bracketed the instant
    if not (290e-12 - 350e-12 - 6.5e-12 + 2e-12 < t_ap < 480e-12 - 350e-12 - 6.5e-12 - 2e-12):
        raise BenchError(f"slicer aperture not bracketed ({t_ap * 1e12:.1f} ps)")
    return t_ap


# ----------------------------------------------------------------------------------------
# transient runs of the whole lane
# ----------------------------------------------------------------------------------------

SAVE = ["xl.vop", "xl.von", "xl.p0", "xl.p1", "xl.p2", "xl.p3", "clk2g"] + [f"d{i}" for i in range(26)]


def lane_tran(run, inc, name, codes, phase_delay, drive, tstop, clocks=True, save=SAVE):
    dp, dn = drive
    vecs = " ".join(f"v({n})" for n in save) + " i(vdd)"
    # The whole lane's operating point is not found reliably (latches, dividers), so the
    # transient starts (uic) from the front end's operating point at the chosen codes (IC,
    # from frontend_op): its bias lines sit on large decoupling capacitors and would otherwise
    # take hundreds of ns; the rest starts from zero and settles within the settling symbols.
    ic = IC[0]
    deck = "\n".join([
        f"* KOMRIX lane transient {name}", inc,
        front(dp, dn), lane_instance(codes), clock_sources(phase_delay, running=clocks),
        ic, OPTIONS_TRAN,
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"save {vecs}",
        f"tran 1p {tstop:.6e} 0 2p uic",
        f"wrdata {name}.w.dat {vecs}",
        ".endc", ".end", ""])
    try:
        run_ngspice(run, name, deck)
        cpu = CPU[name]
    except BenchError as first:
        # one retry with the largest step halved, written to the log; a second failure stands
        print(f"# {name}: {first}; retried with a 1 ps largest step", file=sys.stderr)
        run_ngspice(run, name, deck.replace(f"tran 1p {tstop:.6e} 0 2p uic", f"tran 0.5p {tstop:.6e} 0 1p uic"))
        cpu = CPU[name]
    t, cols = read_table(run / f"{name}.w.dat", save + ["ivdd"])
    return t, cols, cpu


def rising_crossings(t, v, level):
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


KICK_STOP = 2.0e-9


def kick_on_run(run, inc, codes, vdd):
    """The top level held, clocks running from phase code 0: the clock buffers' insertion delay
    (ck 50% to p 50%, rising, mean of the four phases over the last nanosecond) and the
    waveform that the kickback is measured on."""
    t, cols, _ = lane_tran(run, inc, "kick_on", codes, 0.0, (f"DC {AMP}", f"DC {-AMP}"), KICK_STOP)
    delays = []
    for k in range(4):
        edges = rising_crossings(t, cols[f"xl.p{k}"], vdd / 2)
        edges = edges[edges > KICK_STOP - 1.0e-9]
        if len(edges) == 0:
            raise BenchError(f"no rising edge on p{k} in the kickback run")
        ck = k * UI + EDGE / 2
        delays.append(float(np.mean((edges - ck) % TCK)))
    return float(np.mean(delays)), t, cols


# ----------------------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------------------

def count_devices(paths, top="rx_lane"):
    """Transistors in the lane deck: each subcircuit's own transistor lines (an N or M line on an
    nmos_/pmos_ model), times its instances, expanded from `top` (P3: every device counted)."""
    subs, cur = {}, None
    for path in paths:
        joined = []
        for raw in pathlib.Path(path).read_text(errors="replace").splitlines():
            line = raw.split("$")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            tok = line.split()
            if tok[0] == ".subckt":
                cur = subs.setdefault(tok[1], {"fets": 0, "inst": []})
            elif tok[0] == ".ends":
                cur = None
            elif cur is not None and tok[0][0] in "nm" and re.search(r"\b[np]mos_\w+", line):
                cur["fets"] += 1
            elif cur is not None and tok[0][0] == "x":
                names = [t for t in tok[1:] if "=" not in t]
                if names:
                    cur["inst"].append(names[-1])

    def total(name, depth=0):
        if name not in subs or depth > 20:
            return 0
        return subs[name]["fets"] + sum(total(c, depth + 1) for c in subs[name]["inst"])
    if top not in subs:
        raise BenchError(f"device count: no subcircuit {top}")
    return total(top)


# The counted symbols run as two transients side by side (P2): run A simulates symbols
# 0 .. SETTLE+RUN-1 and counts SETTLE .. SETTLE+RUN-1; run B continues the pattern at symbol
# RUN (a multiple of 4, so each phase keeps its symbols) with its own settling on
# RUN .. RUN+SETTLE-1 and counts RUN+SETTLE .. 2*RUN+SETTLE-1. The counted symbols are then
# 2*RUN consecutive ones, and each phase sees 2*RUN/4 = 128 consecutive symbols of its own,
# which cover all 127 PRBS7Q positions.
RUN_SYMBOLS = COUNT_SYMBOLS // 2


def analyse_run(t, cols, start, settle, count, sent, tau, t_ap, vdd):
    """One lane run whose time 0 is the start of symbol `start`: the slicer-input samples at
    each slicer's instant (on a 1/64 UI grid about it), and the decisions from the 2 GHz
    outputs, for the counted symbols start+settle .. start+settle+count-1 (global indices)."""
    step = UI / 64
    vd = cols["xl.vop"] - cols["xl.von"]
    n_run = settle + count
    lv_run = np.array(sent[start:start + n_run])
    # sampling instants: every rising edge of every phase, plus t_ap
    inst = []
    for k in range(4):
        inst += list(rising_crossings(t, cols[f"xl.p{k}"], vdd / 2) + t_ap)
    inst = np.sort(np.array(inst))
    inst = inst[(inst > UI) & (inst < t[-1] - UI)]
    # symbol n of the run is sampled at the instant nearest n*UI + tau (the linear model's
    # instant), checked by correlation over +-8 symbols
    samples = np.interp(inst, t, vd)
    idx0 = np.round((inst - tau) / UI).astype(int)
    best = None
    for shift in range(-8, 9):
        idx = idx0 + shift
        ok = (idx >= 0) & (idx < n_run)
        if np.sum(ok) < count // 2:
            continue
        c = np.corrcoef(samples[ok], lv_run[idx[ok]])[0, 1]
        if best is None or c > best[0]:
            best = (c, shift)
    if best is None:
        raise BenchError("no sampling instants to align with the sent symbols")
    shift = best[1]
    idx = idx0 + shift
    ok = (idx >= settle) & (idx < n_run)
    inst, idx = inst[ok], idx[ok]
    offsets = np.arange(-32, 33) * step
    grid = np.interp(inst[:, None] + offsets[None, :], t, vd)      # samples x offsets
    # decisions from the 2 GHz outputs: d0..d25 at clk2g's rising edges, each word two cycles
    # of the four phases (d[2i] earlier, d[2i+1] later), three data slicers a phase
    ck2 = rising_crossings(t, cols["clk2g"], vdd / 2)
    rx, therm_all = [], []
    for tc in ck2:
        dv = [np.interp(tc, t, cols[f"d{i}"]) > vdd / 2 for i in range(26)]
        for half in (0, 1):
            for k in range(4):
                therm = [dv[2 * (3 * k + r) + half] for r in range(3)]
                rx.append(sum(therm))
                therm_all.append(therm)
    rx = np.array(rx)
    therm_all = np.array(therm_all, dtype=bool)
    if len(rx) < count:
        raise BenchError(f"only {len(rx)} symbols came out of the demux")
    best = None
    for lat in range(0, 129):
        n = min(len(rx) - lat, n_run)
        if n < n_run - 8:
            break
        rate = float(np.mean(rx[lat + settle:lat + n] != lv_run[settle:n]))
        if best is None or rate < best[0]:
            best = (rate, lat)
    if best is None:
        raise BenchError("the demux outputs are too short to align with the sent symbols")
    lat = best[1]
    n = min(len(rx) - lat, n_run)
    if n < n_run:
        raise BenchError(f"the demux gave {n - settle} of the {count} counted symbols")
    got = rx[lat + settle:lat + n_run]
    got_therm = therm_all[lat + settle:lat + n_run]
    return {"shift": shift, "lat": lat, "idx": idx + start, "grid": grid, "inst": inst,
            "got": got, "got_therm": got_therm, "sym": np.arange(start + settle, start + n_run)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standalone", metavar="CORNER")
    ap.add_argument("--dir")
    ap.add_argument("--behavioural", action="store_true")
    ap.add_argument("--transistor", metavar="BLOCKS", help="with --behavioural: blocks taken as transistors")
    ap.add_argument("--symbols", type=int, default=RUN_SYMBOLS,
                    help="counted symbols a run (two runs; a multiple of 4)")
    ap.add_argument("--no-kick", action="store_true", help="while designing: skip the clocks-off kickback run")
    args = ap.parse_args()
    if args.symbols % 4 or args.symbols < 4:
        raise BenchError("--symbols must be a positive multiple of 4 (each run keeps the phases)")

    run, header, nets, corner = setup(args)
    vdd = corner["vdd"]
    inc = includes(header, nets)
    inc_cells = "\n".join([f".include {header}"] + [f".include {n}" for n in nets])
    devices = count_devices([*nets, ROOT / "analog" / "rx_lane.sp"])

    per_run = args.symbols
    n_run = SETTLE_SYMBOLS + per_run
    sent = prbs.symbols("prbs7q", 2 * per_run + SETTLE_SYMBOLS + 64, SEED)

    # 1-2: boost and gain from ac runs and the linear model
    boost, gain, tau, lin_heights, lin_means = choose_codes(run, inc, corner, sent[:1024])
    # 3: slicer offset, LSB, aperture
    off = slicer_threshold(run, inc_cells, 0, 0, "m0", vdd)
    tp = slicer_threshold(run, inc_cells, 0, 40, "p40", vdd)
    tn = slicer_threshold(run, inc_cells, 1, 40, "n40", vdd)
    lsb = (tp - tn) / 80
    if not (lsb > 0):
        raise BenchError(f"slicer LSB not positive: {lsb}")
    t_ap = slicer_aperture(run, inc_cells, vdd)
    thr = [(lin_means[0] + lin_means[1]) / 2, (lin_means[1] + lin_means[2]) / 2,
           (lin_means[2] + lin_means[3]) / 2]
    err_thr = lin_means[3]

    def code_for(v):
        m = int(round(abs(v - off) / lsb))
        if m > 127:
            raise BenchError(f"threshold {v * 1e3:.1f} mV needs code {m} > 127")
        return (0 if v - off >= 0 else 1, m)

    slicers = []
    for k in range(4):
        slicers += [code_for(thr[0]), code_for(thr[1]), code_for(thr[2])]
    slicers.append(code_for(err_thr))
    codes = {"boost": boost, "gain": gain, "slicers": slicers}
    IC[0] = frontend_op(run, inc, codes)
    # 4: phase, from the insertion delay measured in the kickback run with clocks on
    t_ins, tk, ck_on = kick_on_run(run, inc, codes, vdd)
    step = UI / 64
    # the ck edge's 50% point is EDGE/2 after its start
    phase_code = int(round(((tau - EDGE / 2 - t_ins - t_ap) % UI) / step)) % 256
    delay = phase_code * step

    # the two counted runs, side by side (P2)
    tstop = n_run * UI + 1.5e-9    # the demux's latency (about 24 symbols) past the last symbol
    starts = {"main_a": 0, "main_b": per_run}

    def one(name):
        w = sent[starts[name]:starts[name] + n_run]
        pts = prbs.pwl(w, UI, EDGE, AMP, 0.0)
        return lane_tran(run, inc, name, codes, delay,
                         (pwl_text(pts), pwl_text([(t, -v) for t, v in pts])), tstop)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futs = {name: pool.submit(one, name) for name in starts}
        results = {name: f.result() for name, f in futs.items()}
    cpu = sum(r[2] for r in results.values())
    runs = {name: analyse_run(*results[name][:2], starts[name], SETTLE_SYMBOLS, per_run, sent, tau,
                              t_ap, vdd) for name in starts}

    # P2: each phase must have seen every PRBS7Q position among the counted symbols
    sym = np.concatenate([r["sym"] for r in runs.values()])
    positions = [len(set(int(n) % 127 for n in sym if n % 4 == k)) for k in range(4)]
    print(f"# positions of the 127 that each phase saw (phases 0-3): {positions}")

    # pooled eyes: every counted sample of both runs, each at its own slicer's instant
    lv = np.concatenate([np.array(sent)[r["idx"]] for r in runs.values()])
    grid = np.concatenate([r["grid"] for r in runs.values()])
    opening = np.zeros((3, grid.shape[1]))
    for e in range(3):
        opening[e] = np.min(grid[lv == e + 1], axis=0) - np.max(grid[lv == e], axis=0)
    heights = opening[:, 32]
    widths = []
    for e in range(3):
        if opening[e, 32] <= 0:
            widths.append(0.0)
            continue
        lo = 32
        while lo > 0 and opening[e, lo - 1] > 0:
            lo -= 1
        hi = 32
        while hi < 64 and opening[e, hi + 1] > 0:
            hi += 1
        widths.append((hi - lo) / 64)
    # where each pooled eye is widest open, in 1/64 UI steps from the instant sampled
    centre = [int(np.argmax(opening[e])) - 32 for e in range(3)]
    # eye traces for bench/plot_eye.py: v(vop,von) from -1 UI to +1 UI about every counted
    # sampling instant, on a UI/32 grid (kept in the run folder, never committed)
    tgrid = np.arange(-32, 33) * (UI / 32)
    traces = np.concatenate([np.interp(r["inst"][:, None] + tgrid[None, :], results[n][0],
                                       results[n][1]["xl.vop"] - results[n][1]["xl.von"])
                             for n, r in runs.items()])
    np.savez_compressed(run / "eye_traces.npz", grid=tgrid, traces=traces, levels=lv,
                        corner=corner["name"], thresholds=np.array(thr))

    # errors from the 2 GHz outputs, and where they come from (L3): by slicer and by the
    # symbol before
    errors, symbols = 0, 0
    by_slicer = np.zeros(12, dtype=int)
    by_pair = np.zeros((4, 4), dtype=int)
    sent_arr = np.array(sent)
    for r in runs.values():
        want = sent_arr[r["sym"]]
        prev = sent_arr[r["sym"] - 1]
        wrong = r["got"] != want
        errors += int(np.sum(wrong))
        symbols += len(want)
        for j in np.nonzero(wrong)[0]:
            by_pair[prev[j], want[j]] += 1
        for j in range(len(want)):
            k = int(r["sym"][j]) % 4
            for b in range(3):
                if bool(r["got_therm"][j, b]) != (want[j] > b):
                    by_slicer[3 * k + b] += 1
    print("# wrong decisions by slicer (0-11; 3k+0 low, 3k+1 mid, 3k+2 high of phase k): "
          + " ".join(f"s{i}:{by_slicer[i]}" for i in range(12)))
    print("# errors by (symbol before -> symbol): "
          + " ".join(f"{a}->{b}:{by_pair[a, b]}" for a in range(4) for b in range(4) if by_pair[a, b]))

    # energy: supply charge over whole clock periods inside run A's counted window
    t, cols = results["main_a"][0], results["main_a"][1]
    t0 = SETTLE_SYMBOLS * UI
    nper = int((t[-1] - t0 - 1e-9) // TCK)
    t1 = t0 + nper * TCK
    sel = (t >= t0) & (t <= t1)
    charge = -np.trapezoid(cols["ivdd"][sel], t[sel])
    energy = charge * vdd / (nper * 8) * 1e12        # 4 symbols, 8 bits a clock period

    info = dict(corner=corner, boost=boost, gain=gain, phase_code=phase_code, lsb=lsb, off=off,
                t_ap=t_ap, t_ins=t_ins, tau=tau, lin_heights=lin_heights, lin_means=lin_means,
                thr=thr, heights=heights, widths=widths, centre=centre, errors=errors,
                symbols=symbols, energy=energy, cpu=cpu, sim_bits=2 * 2 * n_run,
                devices=devices, runs={n: (r["shift"], r["lat"]) for n, r in runs.items()})
    # kickback: top level held, clocks running (kick_on, above) against clocks held low
    if args.no_kick:
        report(info, None)
        return check_positions(positions)
    tq, ck_off, _ = lane_tran(run, inc, "kick_off", codes, 0.0, (f"DC {AMP}", f"DC {-AMP}"),
                              KICK_STOP, clocks=False)
    v_on = ck_on["xl.vop"] - ck_on["xl.von"]
    v_off = np.interp(tk, tq, ck_off["xl.vop"] - ck_off["xl.von"])
    kick = []
    for k in range(4):
        e = rising_crossings(tk, ck_on[f"xl.p{k}"], vdd / 2)
        e = e[(e > KICK_STOP - 0.9e-9) & (e < KICK_STOP - 2 * UI - t_ap)]
        kick += list(np.abs(np.interp(e + UI + t_ap, tk, v_on) - np.interp(e + UI + t_ap, tk, v_off)))
    if not kick:
        raise BenchError("no clock edge in the kickback window")
    report(info, max(kick))
    return check_positions(positions)


def check_positions(positions):
    """P2: every phase must have seen all 127 PRBS7Q positions; the figures are printed first,
    so that a short design run still shows them, and the bench then fails."""
    if min(positions) < 127:
        raise BenchError(f"a phase saw only {min(positions)} of the 127 PRBS7Q positions (P2)")
    return 0


def report(i, kick):
    print(f"# corner {i['corner']['name']}: boost {i['boost']}, gain {i['gain']}, phase code "
          f"{i['phase_code']}, lsb {i['lsb'] * 1e3:.3f} mV, offset {i['off'] * 1e3:.2f} mV, "
          f"t_ap {i['t_ap'] * 1e12:.1f} ps, t_ins {i['t_ins'] * 1e12:.1f} ps, "
          f"(instant shift, demux latency) by run {i['runs']}")
    print(f"# linear-model instant {i['tau'] * 1e12:.1f} ps, eyes "
          f"{[round(h * 1e3, 1) for h in i['lin_heights']]} mV, levels "
          f"{[round(m * 1e3, 1) for m in i['lin_means']]} mV, thresholds "
          f"{[round(x * 1e3, 1) for x in i['thr']]} mV")
    hts = [round(float(h) * 1e3, 1) for h in i["heights"]]
    wds = [round(float(w), 3) for w in i["widths"]]
    print(f"# pooled eyes at the slicers' instants: heights {hts} mV, widths {wds} UI, widest opening at "
          f"{i['centre']} steps of UI/64 from the instant sampled")
    print(f"# the lane deck holds {i['devices']} transistors; two runs of {i['sim_bits'] // 4} "
          f"symbols each took {i['cpu']:.0f} CPU s together")
    print(f"eye_height_mv = {min(i['heights']) * 1e3:.3f}")
    print(f"eye_width_ui = {min(i['widths']):.4f}")
    print(f"errors = {i['errors']}")
    print(f"symbols = {i['symbols']}")
    print(f"energy_pj_per_bit = {i['energy']:.4f}")
    if kick is not None:
        print(f"kickback_mv = {kick * 1e3:.3f}")
    print(f"cpu_s_per_bit = {i['cpu'] / i['sim_bits']:.4f}")
    print(f"devices = {i['devices']}")
    print(f"boost_code = {i['boost']}")
    print(f"gain_code = {i['gain']}")
    print(f"phase_code = {i['phase_code']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"lane bench failed: {e}", file=sys.stderr)
        sys.exit(1)
