#!/usr/bin/env python3
"""KOMRIX model bench runner: rx_logic trained and counted on the real-number model.

    python3 bench/model_run.py --fit FIT --dir DIR --vdd V [--rows ROWS] [--symbols N] [--jobs J]

The rows of the specification that the model carries (architecture, "Benches, rows and
figures"), each a run of the Verilator harness tb/tb_model.sv with rx_logic (built once into
DIR), on a fit file from model/fit.py with --points all. Every run trains from reset under
100 ppm, the point's SJ included (review R2), then counts --symbols after 64 settling words:

  loss    loss 1..7 dB: +loss=N +ppm=100 +noise_mv=2 +rj_ui=0.01, seed komrix-loss-N
          -> loss_errors_Ndb, loss_symbols_Ndb
  jtol    7 dB, 100 ppm, 0.01 UI rms RJ, 2 mV rms noise, SJ on the mask (specification,
          jitter-tolerance row: 1.5 UI below 640 kHz, falling 20 dB/decade to 0.1 UI at
          9.6 MHz and above) at 0.16, 0.64, 1.6, 4, 9.6, 24 and 100 MHz, seed komrix-jtol-F
          -> jtol_errors_F, jtol_symbols_F, jtol_wander_ui_F, and, per point, the instant's
             p-p against the data, the SJ left at the instant and the two-dimensional opening
             (review R10: the worst eye across +-0.19 UI about the lock point)
  drift   7 dB, 100 ppm, 2 mV, 0.01 UI: trains at -40 C and the corner's supply; from 30 us a
          100 us ramp to 125 C; at 80 us the supply steps 35 mV (5%) in 100 ns toward the far
          end of the span (up from 0.700 V or below, down above); counts 2,000,000 symbols
          (125 us, the whole ramp) -> drift_errors, drift_symbols; then, at the end condition,
          ordinary retraining (boost and gain kept) in the same run (+retrain_end):
          drift_code_steps, the largest change of the twelve data slicers' signed codes.
  train   train_us: the longest training of all the runs (reset to trained status).

Each run's CPU seconds are printed as comments with its command; cpu_s is their sum with the
build's. A run that does not end with its figures (a model assertion, a training failure or
time-out, a crash) makes the script exit non-zero after printing what ran; it is never a
zero. Runs go --jobs at a time (2 by default: a corner's share of 8 cores).
"""
import argparse
import concurrent.futures
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOSS_DB = range(1, 8)
# jitter-tolerance points, MHz (architecture, "Benches, rows and figures")
JTOL_MHZ = (0.16, 0.64, 1.6, 4.0, 9.6, 24.0, 100.0)
MASK_LOW_MHZ = 0.64    # the mask's low corner, f_baud / 25000 (specification, background)
MASK_HIGH_MHZ = 9.6    # its upper corner, f_baud / 1667
MASK_LOW_UI = 1.5
MASK_HIGH_UI = 0.1
COMMON = ["+ppm=100", "+noise_mv=2", "+rj_ui=0.01"]
DRIFT_T0, DRIFT_T1 = -40.0, 125.0
DRIFT_RAMP_AT_US, DRIFT_RAMP_US = 30.0, 100.0
DRIFT_STEP_AT_US, DRIFT_STEP_NS, DRIFT_STEP_V = 80.0, 100.0, 0.035
DRIFT_SYMBOLS = 2000000


def mask_ui(f_mhz):
    """SJ amplitude on the mask, UI peak: flat below 640 kHz, 20 dB/decade down to 9.6 MHz."""
    if f_mhz <= MASK_LOW_MHZ:
        return MASK_LOW_UI
    if f_mhz >= MASK_HIGH_MHZ:
        return MASK_HIGH_UI
    return MASK_LOW_UI * MASK_LOW_MHZ / f_mhz


def build(outdir):
    """The harness with rx_logic: Verilator, one job."""
    srcs = [ROOT / "tb/tb_model.sv", ROOT / "model/rx_lane_model.sv",
            *sorted((ROOT / "rtl").glob("*.sv")), ROOT / "tb/model_cpu.c"]
    cmd = ["verilator", "--binary", "-j", "1", "--timing", "-O3", "-MAKEFLAGS",
           "OPT_FAST=-O2 OPT_SLOW=-O1", "+define+TB_MODEL_RX_LOGIC", "--top-module", "tb_model",
           "-Mdir", str(outdir / "obj"), *map(str, srcs), "-o", "tb_model"]
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(cmd, cwd=outdir, capture_output=True, text=True)
    t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    (outdir / "build.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise SystemExit(f"model_run: the Verilator build failed (exit {proc.returncode}, "
                         f"{outdir / 'build.log'})")
    return outdir / "obj" / "tb_model", (t1.ru_utime + t1.ru_stime) - (t0.ru_utime + t0.ru_stime)


def run(binary, name, args, outdir):
    """One harness run; its figures as a dict, or an error string."""
    log = outdir / f"{name}.log"
    proc = subprocess.run([str(binary), *args], cwd=outdir, capture_output=True, text=True)
    log.write_text(proc.stdout + proc.stderr)
    figs = {}
    for line in proc.stdout.splitlines():
        m = re.match(r"^([a-z0-9_]+) = (-?[0-9.eE+-]+)$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    # a run's CPU time is the harness's own cpu_s (one process, one thread)
    bad = proc.returncode != 0 or "%Error" in proc.stdout + proc.stderr or "errors" not in figs
    return {"name": name, "args": args, "figs": figs, "log": str(log),
            "error": (f"{name}: no figures (exit {proc.returncode}; {log})" if bad else None)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--fit", required=True, help="fit file from model/fit.py --points all")
    ap.add_argument("--dir", required=True, help="run folder")
    ap.add_argument("--vdd", type=float, required=True, help="the corner's supply, V")
    ap.add_argument("--rows", default="loss,jtol,drift", help="comma list: loss, jtol, drift")
    ap.add_argument("--symbols", type=int, default=1000000)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--bin", help="a harness already built (skips the build)")
    a = ap.parse_args()
    outdir = pathlib.Path(a.dir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    fit = str(pathlib.Path(a.fit).resolve())
    rows = set(a.rows.split(","))
    if a.bin:
        binary, build_cpu = pathlib.Path(a.bin).resolve(), 0.0
    else:
        binary, build_cpu = build(outdir)
    print(f"# build: {build_cpu:.1f} CPU s")
    base = [f"+fit={fit}", *COMMON, f"+symbols={a.symbols}"]
    jobs = []
    if "loss" in rows:
        for n in LOSS_DB:
            jobs.append((f"loss_{n}db", [*base, f"+loss={n}", f"+seed=komrix-loss-{n}"]))
    if "jtol" in rows:
        for f in JTOL_MHZ:
            tag = f"{f:g}mhz".replace(".", "p")
            jobs.append((f"jtol_{tag}", [*base, "+loss=7", f"+sj_ui={mask_ui(f):.4f}", f"+sj_mhz={f:g}",
                                         f"+seed=komrix-jtol-{tag}"]))
    if "drift" in rows:
        v1 = a.vdd + DRIFT_STEP_V if a.vdd <= 0.7 + 1e-9 else a.vdd - DRIFT_STEP_V
        drift = [f"+fit={fit}", *COMMON, "+loss=7", f"+symbols={DRIFT_SYMBOLS}", "+seed=komrix-drift",
                 f"+temp={DRIFT_T0:g}", f"+temp_end={DRIFT_T1:g}", f"+temp_ramp_at_us={DRIFT_RAMP_AT_US:g}",
                 f"+temp_ramp_us={DRIFT_RAMP_US:g}", f"+vdd={a.vdd:.4f}", f"+vdd_end={v1:.4f}",
                 f"+vdd_step_us={DRIFT_STEP_AT_US:g}", f"+vdd_step_ns={DRIFT_STEP_NS:g}",
                 f"+train_us_max={DRIFT_RAMP_AT_US:g}", "+retrain_end"]
        jobs.append(("drift", drift))
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        res = list(ex.map(lambda j: run(binary, j[0], j[1], outdir), jobs))
    failed = [r["error"] for r in res if r["error"]]
    by = {r["name"]: r for r in res}
    total = build_cpu
    for r in res:
        cpu = r["figs"].get("cpu_s", float("nan"))
        total += 0.0 if cpu != cpu else cpu
        print(f"# run {r['name']}: {cpu:.1f} CPU s: {binary.name} {' '.join(r['args'])}")
    for r in res:
        if r["error"]:
            continue
        f = r["figs"]
        n = r["name"]
        if n.startswith("loss_"):
            print(f"loss_errors_{n[5:]} = {f['errors']:.0f}")
            print(f"loss_symbols_{n[5:]} = {f['symbols']:.0f}")
        elif n.startswith("jtol_"):
            print(f"jtol_errors_{n[5:]} = {f['errors']:.0f}")
            print(f"jtol_symbols_{n[5:]} = {f['symbols']:.0f}")
            print(f"jtol_wander_ui_{n[5:]} = {f['jtol_wander_ui']:.4f}")
            print(f"jtol_instant_pp_ui_{n[5:]} = {f['jtol_instant_pp_ui']:.4f}")
            print(f"jtol_sj_left_ui_{n[5:]} = {f['jtol_sj_left_ui']:.4f}")
            print(f"opening_2d_mv_{n[5:]} = {f['opening_2d_mv']:.3f}")
            print(f"lock_offset_steps_{n[5:]} = {f['lock_offset_steps']:.0f}")
    if "drift" in by and not by["drift"]["error"]:
        d = by["drift"]["figs"]
        print(f"drift_errors = {d['errors']:.0f}")
        print(f"drift_symbols = {d['symbols']:.0f}")
        if "drift_code_steps" not in d:
            failed.append("drift: no drift_code_steps (retraining at the end did not report)")
        else:
            print(f"drift_code_steps = {d['drift_code_steps']:.0f}")
    trains = [r["figs"]["train_us"] for r in res if "train_us" in r["figs"] and not r["error"]]
    if trains:
        print(f"train_us = {max(trains):.3f}")
    print(f"cpu_s = {total:.1f}")
    if failed:
        for e in failed:
            print(f"# FAILED: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
