#!/usr/bin/env python3
"""KOMRIX bench driver pattern source: PRBS7Q and PRBS13Q as PAM4 symbols, and their PWL source.

Patterns (IEEE 802.3 clause 120-style PRBSxxQ): a Fibonacci LFSR makes the PRBS bit stream
    PRBS7  x^7 + x^6 + 1               y[k] = y[k-7] ^ y[k-6]                 period 127 bits
    PRBS13 x^13 + x^12 + x^2 + x + 1   y[k] = y[k-13] ^ y[k-12] ^ y[k-2] ^ y[k-1]  period 8191 bits
and two consecutive bits make one PAM4 symbol, the FIRST bit of the pair being the MSB. The
pair is Gray-coded to a level index:
    MSB LSB   00 -> 0 (level -3)   01 -> 1 (level -1)   11 -> 2 (level +1)   10 -> 3 (level +3)
As the bit period is odd, the symbol stream repeats after 2^n - 1 symbols (two bit periods):
127 symbols for PRBS7Q and 8191 for PRBS13Q, and every 2-bit pair, so every level, occurs.

Seeds have readable names. The LFSR's start state (the n bits before y[0]) is
1 + (SHA-256 of the name, read as a big-endian integer) mod (2^n - 1): stable across runs and
machines, never the all-zero state. Different names give different phases (a few of the 127
PRBS7 phases are shared by chance; tests/test_prbs.py holds two that differ).

Waveform: pwl() makes a linear-edged NRZ waveform of level indices 0..3 (as symbols() gives
them), one leg's open-circuit source voltage v(t) = amp * (2*index - 3) / 3, so `amp` is the top
level of one leg (the lane's driver: each leg is vcm + v or vcm - v behind 50 ohm, amp = 0.25 V,
0.5 Vppd across a matched 100 ohm differential load). Symbol k starts at t_k = delay + k*ui: its
edge runs from t_k to t_k + edge (50% crossing at t_k + edge/2), and it is settled from
t_k + edge to t_k + ui. So one symbol is a rectangle of ui convolved with an edge-long box, the
same pulse as bench/tb_channel.sp's and bench/lane.py's FFT pulse.

Python API (for bench/lane.py and others):
    symbols(pattern, n, seed="komrix") -> list[int]      level indices 0..3
    levels(pattern, n, seed="komrix") -> list[int]       PAM4 levels -3, -1, +1, +3
    pwl(levels, ui, edge, amp, delay=0.0) -> list[(t, v)]   levels: indices 0..3
    write_pwl_source(name, n_plus, n_minus, points) -> str   ngspice V (or I) PWL source,
                                                              with '+' continuation lines
CLI: python3 bench/prbs.py --help (writes such a source for a deck).
"""
import argparse
import hashlib
import sys

# name: (register length, feedback taps as delays k-t)
PATTERNS = {
    "PRBS7Q": (7, (7, 6)),
    "PRBS13Q": (13, (13, 12, 2, 1)),
}
GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}  # (MSB = first bit, LSB = second bit) -> index
LEVELS = (-3, -1, 1, 3)                              # index -> PAM4 level


def _spec(pattern):
    try:
        return PATTERNS[pattern.upper()]
    except KeyError:
        raise ValueError(f"pattern {pattern!r}: one of {', '.join(PATTERNS)}") from None


def period(pattern):
    """Symbols before the pattern repeats: 2^n - 1."""
    return 2 ** _spec(pattern)[0] - 1


def seed_state(pattern, seed):
    """The LFSR start state (n bits, oldest first) for a named seed: never all zero."""
    if not isinstance(seed, str) or not seed:
        raise ValueError("a seed is a non-empty name")
    order, _ = _spec(pattern)
    digest = int.from_bytes(hashlib.sha256(seed.encode("utf-8")).digest(), "big")
    value = 1 + digest % (2 ** order - 1)
    return [(value >> (order - 1 - i)) & 1 for i in range(order)]


def bits(pattern, count, seed="komrix"):
    """count PRBS bits, y[0] first."""
    order, taps = _spec(pattern)
    history = seed_state(pattern, seed)  # y[-n] ... y[-1]
    out = []
    for _ in range(count):
        bit = 0
        for tap in taps:
            bit ^= history[-tap]
        out.append(bit)
        history = history[1:] + [bit]
    return out


def symbols(pattern, n, seed="komrix"):
    """n PAM4 symbols as level indices 0..3: bits (2k, 2k+1) -> symbol k, bit 2k the MSB, Gray-coded."""
    if n < 0:
        raise ValueError("n must be >= 0")
    stream = bits(pattern, 2 * n, seed)
    return [GRAY[(stream[2 * k], stream[2 * k + 1])] for k in range(n)]


def levels(pattern, n, seed="komrix"):
    """n PAM4 symbols as levels -3, -1, +1, +3."""
    return [LEVELS[index] for index in symbols(pattern, n, seed)]


def pwl(levels, ui, edge, amp, delay=0.0):
    """Linear-edged NRZ waveform of PAM4 level indices 0..3: a list of (t, v), t rising from 0.

    levels: indices 0..3 as symbols() returns them (not the -3..+3 of levels()).
    v = amp * (2*index - 3) / 3 (amp: the open-circuit top level of one leg). Symbol k starts at
    t_k = delay + k*ui; where the level changes, the edge runs from t_k to t_k + edge. The first
    level holds from t = 0, the last until delay + len(levels)*ui. Points only where it changes.
    """
    if not levels:
        raise ValueError("no levels")
    if not 0 < edge < ui:
        raise ValueError("need 0 < edge < ui")
    if delay < 0:
        raise ValueError("need delay >= 0")
    if any(index not in (0, 1, 2, 3) for index in levels):
        raise ValueError("levels are indices 0..3 (see symbols())")
    volts = [amp * LEVELS[index] / 3 for index in levels]
    points = [(0.0, volts[0])]
    for k in range(1, len(volts)):
        if volts[k] != volts[k - 1]:
            start = delay + k * ui
            points += [(start, volts[k - 1]), (start + edge, volts[k])]
    end = delay + len(volts) * ui
    if end > points[-1][0]:
        points.append((end, volts[-1]))
    return points


def write_pwl_source(name, n_plus, n_minus, points, per_line=4):
    """An ngspice PWL source NAME N+ N- pwl(t v ...), per_line pairs on each '+' line.

    Times are written in ps ('62.5p'), volts to 1 uV. NAME starts with V (or I).
    """
    if not name or name[0].lower() not in "vi":
        raise ValueError(f"source name {name!r} must start with V or I")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("PWL times must increase strictly")
    pairs = [f"{t * 1e12:.4f}p {v:.6f}" for t, v in points]
    lines = [f"{name} {n_plus} {n_minus} pwl("]
    for i in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[i:i + per_line]))
    lines[-1] += ")"
    return "\n".join(lines)


def _seconds(text):
    """'62.5p', '15ps', '1e-9' -> seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    word = text.strip().lower().rstrip("s")
    if word and word[-1] in scale:
        return float(word[:-1]) * scale[word[-1]]
    return float(word)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write an ngspice PWL source of a PRBSxxQ PAM4 pattern for one leg of the bench driver.")
    parser.add_argument("--pattern", default="PRBS7Q", choices=sorted(PATTERNS), type=str.upper)
    parser.add_argument("--symbols", type=int, default=4 * 127, help="symbol count (default 508)")
    parser.add_argument("--seed", default="komrix", help="seed name (default komrix)")
    parser.add_argument("--ui", default="62.5p", help="symbol time (default 62.5p)")
    parser.add_argument("--edge", default="15p", help="linear edge, 0-100%% (default 15p)")
    parser.add_argument("--amp", type=float, default=0.25, help="open-circuit top level of a leg, V (default 0.25)")
    parser.add_argument("--delay", default="0", help="start of symbol 0 (default 0)")
    parser.add_argument("--negate", action="store_true", help="write -v (the n leg: vcm - v)")
    parser.add_argument("--name", default="Vdrv", help="source name (default Vdrv)")
    parser.add_argument("--plus", default="drv", help="node N+ (default drv)")
    parser.add_argument("--minus", default="0", help="node N- (default 0; the lane puts vcm here)")
    parser.add_argument("-o", "--output", help="file to write (default: stdout)")
    args = parser.parse_args(argv)
    ui, edge, delay = _seconds(args.ui), _seconds(args.edge), _seconds(args.delay)
    sign = -1 if args.negate else 1
    points = pwl(symbols(args.pattern, args.symbols, args.seed), ui, edge, sign * args.amp, delay)
    text = (f"* {args.pattern}, seed '{args.seed}', {args.symbols} symbols, ui {ui * 1e12:g} ps, edge {edge * 1e12:g} ps, "
            f"top level {sign * args.amp:g} V open-circuit, symbol 0 at {delay * 1e12:g} ps (bench/prbs.py)\n"
            + write_pwl_source(args.name, args.plus, args.minus, points) + "\n")
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
