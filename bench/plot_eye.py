#!/usr/bin/env python3
"""Eye at the slicer inputs from a lane bench run folder: doc/eye_<corner>.png.

Run: python3 bench/plot_eye.py RUN_FOLDER ["COMMAND"]  (the folder of a `lane` run, for example
build/signoff/komrix.sim.lane/spec/lane/tt_0v70_25c after `make lane`). It reads the
eye_traces.npz that bench/lane.py leaves there: v(vop,von) from -1 to +1 UI about each slicer's
sampling instant, the four phases pooled, every counted symbol. The title names the run: the
COMMAND given, or by default the `signoff sim` of that corner.
It writes doc/eye_tt.png for the typical corner and doc/eye_<corner>.png for the others.
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    run = pathlib.Path(sys.argv[1])
    made_by = sys.argv[2] if len(sys.argv) > 2 else None
    d = np.load(run / "eye_traces.npz")
    corner = str(d["corner"])
    grid_ui = d["grid"] / 62.5e-12
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    colours = ["#1f77b4", "#2ca02c", "#ff7f0e", "#d62728"]
    for trace, lv in zip(d["traces"], d["levels"]):
        ax.plot(grid_ui, trace * 1e3, color=colours[int(lv)], lw=0.4, alpha=0.35)
    for thr in d["thresholds"]:
        ax.axhline(thr * 1e3, color="k", lw=0.6, ls="--")
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("time from each slicer's sampling instant (UI)")
    ax.set_ylabel("v(vop) - v(von) (mV)")
    ax.set_title(f"KOMRIX eye at the slicer inputs, {corner}\n"
                 + (made_by or f"signoff sim signoff/komrix.toml lane --corner {corner}"), fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out = ROOT / "doc" / ("eye_tt.png" if corner.startswith("tt_") else f"eye_{corner}.png")
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
