#!/usr/bin/env python3
"""Post-processing of bench `channel` (bench/tb_channel.sp): the pulse from S21, against ngspice's.

Runs in the project's root after the deck (signoff's `post`); reads the run folder
$SIGNOFF_DIR (default: the current directory):
  channel_dc.txt     f, Re, Im of Sdd21 at 1 Hz (DC) (trace alone, then with the pad)
  channel_ac.txt     the same from 25 MHz to 100 GHz in 25 MHz steps
  channel_pulse.txt  t, differential output of the transient pulse (alone, then with the pad)

The input is the deck's source: a differential trapezoid of amplitude A = 0.5 V open-circuit,
62.5 ps between its 50% points, 15 ps linear edges, starting at T0 = 20 ps. Its spectrum is
    X(f) = A * UI * sinc(f UI) * sinc(f TR) * exp(-j 2 pi f (T0 + TR + TOP/2)),
and the output across the matched load is Y(f) = X(f) * Sdd21(f) / 2, brought back to time by an
inverse real FFT over the 0..100 GHz grid (DC from the 1 Hz point), zero-padded for a finer grid.

Prints (signoff figures):
  pulse_diff_pct  largest |FFT pulse - transient pulse| over the transient's span, in % of the
                  transient pulse's peak, worse of the two copies (trace alone, with the pad)
  pulse_peak_mv   peak of the trace-alone pulse, mV differential
and, as plain words, the DC loss, the pulse's delay (peak time less the input pulse's centre)
and the figures of the copy with the pad. Exits non-zero when a file is missing or malformed.
"""
import os
import sys

import numpy as np

A = 0.5          # V, differential open-circuit amplitude of the pulse (+-0.25 V a leg)
UI = 62.5e-12    # s, between the 50% points
TR = 15e-12      # s, each linear edge
TOP = UI - TR    # s, flat top (47.5 ps)
T0 = 20e-12      # s, start of the rising edge
PAD = 16         # time-grid refinement by zero-padding of the spectrum


def complex_columns(path, count):
    """wrdata of complex vectors: for each vector, columns f, Re, Im."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count:
        raise SystemExit(f"channel_post: {path} has {data.shape[1]} columns, not {3 * count}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def input_spectrum(f):
    return A * UI * np.sinc(f * UI) * np.sinc(f * TR) * np.exp(-2j * np.pi * f * (T0 + TR + TOP / 2))


def fft_pulse(f, s21, s21_dc):
    """Output pulse on a uniform time grid from Sdd21 on the grid f = df, 2 df, ... fmax."""
    df = f[1] - f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6) or abs(f[0] - df) > 1e-6 * df:
        raise SystemExit("channel_post: the ac grid is not k * df, k = 1..K")
    spectrum = np.concatenate(([s21_dc.real], s21)) * input_spectrum(np.concatenate(([0.0], f))) / 2
    n = 2 * len(f) * PAD
    pulse = np.fft.irfft(spectrum, n) * n * df
    return np.arange(n) / (n * df), pulse


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        _, (dca, dcb) = complex_columns(os.path.join(folder, "channel_dc.txt"), 2)
        f, (sa, sb) = complex_columns(os.path.join(folder, "channel_ac.txt"), 2)
        tran = np.loadtxt(os.path.join(folder, "channel_pulse.txt"), ndmin=2)
    except OSError as error:
        raise SystemExit(f"channel_post: {error}")
    t, tran_a, tran_b = tran[:, 0], tran[:, 1], tran[:, 3]
    results = {}
    for name, s21, dc, wave in (("alone", sa, dca[0], tran_a), ("pad", sb, dcb[0], tran_b)):
        tf, pf = fft_pulse(f, s21, dc)
        keep = tf <= t[-1]
        diff = np.abs(pf[keep] - np.interp(tf[keep], t, wave))
        peak = np.max(np.abs(wave))
        k = int(np.argmax(wave))
        results[name] = dict(diff_pct=100 * diff.max() / peak, peak_mv=1e3 * wave[k],
                             delay_ps=1e12 * (t[k] - (T0 + TR + TOP / 2)),
                             worst_ps=1e12 * tf[keep][np.argmax(diff)], dc_db=-20 * np.log10(abs(dc)))
    for name, r in results.items():
        print(f"channel {name}: pulse peak {r['peak_mv']:.2f} mV at {r['delay_ps']:.1f} ps after the input's centre, "
              f"FFT against transient {r['diff_pct']:.3f}% of the peak (worst at {r['worst_ps']:.1f} ps), "
              f"DC loss {r['dc_db']:.3f} dB")
    print(f"pulse_diff_pct = {max(r['diff_pct'] for r in results.values()):.4f}")
    print(f"pulse_peak_mv = {results['alone']['peak_mv']:.3f}")
    if not all(np.isfinite(r["diff_pct"]) for r in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
