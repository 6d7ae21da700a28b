#!/usr/bin/env python3
"""Plot the bench channel's insertion loss: doc/channel_loss.png.

Runs its own ngspice ac (it reads no signoff run folder): bench/channel.sp between 50 ohm ports,
10 MHz to 32 GHz, for len=1 (7 dB at 8 GHz), len=1 with pad_esd at the far end, and the len of
each whole dB from 1 to 6 dB (as measured in bench/channel.sp's header). The corner is
tt_0v70_25c: the trace has no corner, and pad_esd takes cspread = 1.0.
Scratch files go in build/channel/plot/. Run from the project's root:
    python3 bench/plot_channel.py [--out doc/channel_loss.png]
"""
import argparse
import os
import subprocess
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMAND = "python3 bench/plot_channel.py"
CORNER = "tt_0v70_25c"
LENS = {1: 0.1454, 2: 0.2917, 3: 0.4330, 4: 0.5728, 5: 0.7149, 6: 0.8581, 7: 1.0}  # dB at 8 GHz: len


def deck():
    lines = [
        "channel loss for doc/channel_loss.png",
        f".include {os.path.join(ROOT, 'bench', 'channel.sp')}",
        ".param cspread=1",
        "Vsp sp 0 dc 0 ac 0.5 0",
        "Vsn sn 0 dc 0 ac 0.5 180",
    ]
    cases = [(f"l{db}", value, False) for db, value in LENS.items()] + [("pad", 1.0, True)]
    for name, value, pad in cases:
        lines += [f"R{name}a sp {name}a 50", f"R{name}b sn {name}b 50",
                  f"X{name} {name}a {name}b {name}c {name}d 0 channel len={value}",
                  f"R{name}c {name}c 0 50", f"R{name}d {name}d 0 50"]
        if pad:
            lines.append(f"X{name}pad {name}c {name}d 0 pad_esd")
    lines += [".control", "set num_threads=1", "ac dec 100 10e6 32e9"]
    names = [name for name, _, _ in cases]
    lines += [f"let {name} = -db(2*(v({name}c)-v({name}d)))" for name in names]
    lines += ["wrdata loss.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "channel_loss.png"))
    args = parser.parse_args()
    work = os.path.join(ROOT, "build", "channel", "plot")
    os.makedirs(work, exist_ok=True)
    text, names = deck()
    with open(os.path.join(work, "loss.sp"), "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", "loss.sp"], cwd=work, capture_output=True, text=True)
    if done.returncode or "error" in done.stdout.lower() or not os.path.exists(os.path.join(work, "loss.txt")):
        sys.stdout.write(done.stdout + done.stderr)
        sys.exit("plot_channel: ngspice failed")
    data = np.loadtxt(os.path.join(work, "loss.txt"))
    f = data[:, 0]
    loss = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for db, value in LENS.items():
        if db < 7:
            ax.semilogx(f, loss[f"l{db}"], color="0.6", lw=0.8)
            ax.annotate(f"{db} dB: len={value}", (f[-1], loss[f"l{db}"][-1]), fontsize=6,
                        xytext=(2, 0), textcoords="offset points", va="center")
    ax.semilogx(f, loss["l7"], color="C0", lw=1.8, label="trace, len=1")
    ax.semilogx(f, loss["pad"], color="C1", lw=1.0, ls="--", label="trace + pad_esd (150 fF a leg)")
    at8 = np.interp(8e9, f, loss["l7"])
    ax.axvline(8e9, color="C3", lw=0.8, ls=":")
    ax.plot([8e9], [at8], "o", color="C3")
    ax.annotate(f"{at8:.2f} dB at 8 GHz", (8e9, at8), xytext=(-95, 12), textcoords="offset points", fontsize=8, color="C3")
    ax.set_xlim(1e7, 3.2e10 * 1.9)
    ax.set_ylim(0, None)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("insertion loss -20 log|Sdd21| (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="upper left", fontsize=8)
    ax.set_title(f"Bench channel, 50 ohm ports: {COMMAND} ({CORNER}, own ngspice ac)", fontsize=8)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"plot_channel: wrote {os.path.relpath(args.out, ROOT)}: {at8:.3f} dB at 8 GHz (len=1)")


if __name__ == "__main__":
    main()
