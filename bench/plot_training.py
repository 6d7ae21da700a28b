#!/usr/bin/env python3
"""Training trace of rx_logic on the model, from a logic bench run: doc/training_trace.png.

Run: python3 bench/plot_training.py TRACE ["COMMAND"]
TRACE is a trace file that bench/logic.py leaves in its run folder (trace_gain_kept.txt,
trace_idle_pam4_retrain.txt or trace_start_0p000ui.txt: tb/tb_logic.sv's +trace, a line every
64 ns of time, status, boost, gain, the phase code unwrapped and the signed codes of slicers 0,
1, 2 (phase 0: low, mid, high) and 12 (error)). The title names the run: the COMMAND given, or
by default the logic bench's command and the case. Three panels against time: the phase code
(in UI, unwrapped), boost and gain, and the four slicer codes; the training state (rx_train's
status) is written along the top and shaded.
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PPM = 100.0              # the logic bench's frequency offset (bench/logic.py, COMMON)
BAUD_PER_US = 16000.0    # 16 GBd: symbols a microsecond
# rx_train's states (rtl/rx_train.sv), by the status's low nibble
STATES = {0: "idle", 1: "bias", 2: "trim", 3: "acq", 4: "boost", 5: "gain", 6: "settle",
          7: "track", 8: "w.bias", 9: "w.cdr", 10: "w.lev", 11: "centre"}


def main():
    path = pathlib.Path(sys.argv[1])
    made_by = sys.argv[2] if len(sys.argv) > 2 else None
    lines = path.read_text().splitlines()
    label = lines[0].lstrip("# ").split(":")[0]
    rows = [ln.split() for ln in lines[1:] if ln and not ln.startswith("#")]
    t = np.array([float(r[0]) for r in rows])
    status = np.array([int(r[1], 16) for r in rows])
    boost = np.array([int(r[2]) for r in rows])
    gain = np.array([int(r[3]) for r in rows])
    phase_ui = np.array([float(r[4]) for r in rows]) / 64.0
    codes = np.array([[int(x) for x in r[5:9]] for r in rows])

    fig, axs = plt.subplots(3, 1, figsize=(7.0, 6.2), dpi=110, sharex=True)
    # the training states: a band each, named along the top
    edges = [0] + [i for i in range(1, len(status)) if status[i] != status[i - 1]] + [len(status)]
    for k, (a, b) in enumerate(zip(edges[:-1], edges[1:])):
        st = status[a]
        for ax in axs:
            ax.axvspan(t[a], t[b - 1], color="0.92" if k % 2 else "white", lw=0)
        name = "cleared" if st == 0 else STATES.get(st & 0x0F, f"{st:02x}")
        if st & 0x80:
            name += " FAIL"
        if t[b - 1] - t[a] > 0.02 * (t[-1] - t[0]):
            axs[0].text(0.5 * (t[a] + t[b - 1]), 1.02, name, transform=axs[0].get_xaxis_transform(),
                        ha="center", va="bottom", fontsize=6, rotation=90)
    # the data's 100 ppm (the bench's condition) slides the phase code by 1.6 UI a microsecond:
    # drawn with that ramp taken out, so that acquisition and lock show
    axs[0].plot(t, phase_ui + PPM * 1.0e-6 * BAUD_PER_US * t, color="k", lw=0.8)
    axs[0].set_ylabel("phase code less\nthe 100 ppm ramp (UI)")
    axs[1].step(t, boost, where="post", label="boost b", color="#1f77b4")
    axs[1].step(t, gain, where="post", label="gain g", color="#d62728")
    axs[1].set_ylabel("code")
    axs[1].set_ylim(-0.5, 15.5)
    axs[1].legend(fontsize=7, loc="lower right")
    names = ["slicer 0 (low)", "slicer 1 (mid)", "slicer 2 (high)", "slicer 12 (error)"]
    for j, (nm, col) in enumerate(zip(names, ["#2ca02c", "#9467bd", "#ff7f0e", "#7f7f7f"])):
        # the error slicer steps through the four levels: drawn light, behind the others
        axs[2].step(t, codes[:, j], where="post", label=nm, color=col,
                    lw=0.4 if j == 3 else 0.9, alpha=0.35 if j == 3 else 1.0, zorder=1 if j == 3 else 2)
    axs[2].set_ylabel("signed code\n(steps)")
    axs[2].set_xlabel("time from reset (us)")
    axs[2].legend(fontsize=6, loc="lower right", ncol=2)
    for ax in axs:
        ax.grid(alpha=0.3)
    cmd = made_by or f"python3 bench/logic.py (case {label})"
    fig.suptitle(f"KOMRIX training trace: rx_logic on the nominal model (tt fit, 7 dB, 100 ppm)\n{cmd}",
                 fontsize=8)
    fig.tight_layout()
    out = ROOT / "doc/training_trace.png"
    fig.savefig(out)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
