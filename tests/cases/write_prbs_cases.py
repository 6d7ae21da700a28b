#!/usr/bin/env python3
"""Write the expected symbol files of the logic's unit benches (tb/tb_rx_prbs.sv, tb/tb_rx_deser.sv).

Each file holds PAM4 level indices 0..3, one a line ($readmemh reads them), symbol 0 first, after
a comment naming what made it. The PRBSxxQ streams come from the bench driver's own definition
(bench/prbs.py: Fibonacci LFSR, bit pair MSB first, Gray-coded), so the RTL is checked against
the pattern that the benches transmit. The stress pattern is the project's own (rtl/rx_prbs.sv,
header): a 2048-symbol period of
    16 x level 3, 16 x level 0         long runs at the outer levels, then a 3 -> 0 step
    16 x (3, 0)                        full-swing transitions 0 <-> 3 every symbol
    1984 symbols of PRBS13Q            a QPRBS-like body, from the seed named 'komrix-stress',
                                       restarted every period
Its lock marker, a run of 16 or more level-3 symbols followed by a level 0, occurs once a period
(checked here).

Run: python3 tests/cases/write_prbs_cases.py   (rewrites the files beside this script)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "bench"))
import prbs  # noqa: E402

STRESS_PERIOD = 2048
STRESS_HEAD = [3] * 16 + [0] * 16 + [3, 0] * 16
STRESS_SEED = "komrix-stress"
MARKER_RUN = 16


def stress(n):
    body = prbs.symbols("PRBS13Q", STRESS_PERIOD - len(STRESS_HEAD), STRESS_SEED)
    period = STRESS_HEAD + body
    return [period[k % STRESS_PERIOD] for k in range(n)]


def marker_positions(period):
    """Positions p (cyclic) with period[p-16..p-1] all 3 and period[p] == 0."""
    n = len(period)
    return [p for p in range(n)
            if period[p] == 0 and all(period[(p - r) % n] == 3 for r in range(1, MARKER_RUN + 1))]


def write(name, what, syms):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(f"// {what}, {len(syms)} symbols, level indices 0..3, symbol 0 first\n")
        handle.write("// written by tests/cases/write_prbs_cases.py\n")
        for s in syms:
            handle.write(f"{s}\n")


def main():
    period = stress(STRESS_PERIOD)
    marks = marker_positions(period)
    if marks != [MARKER_RUN]:
        raise SystemExit(f"stress marker not unique: {marks}")
    write("prbs7q_komrix.txt", "PRBS7Q, seed 'komrix' (bench/prbs.py)",
          prbs.symbols("PRBS7Q", 1024, "komrix"))
    write("prbs13q_komrix.txt", "PRBS13Q, seed 'komrix' (bench/prbs.py)",
          prbs.symbols("PRBS13Q", 4096, "komrix"))
    write("stress.txt", "stress pattern, two periods of 2048 (rtl/rx_prbs.sv)", stress(2 * STRESS_PERIOD))
    print("marker at", marks, "; files written in", HERE)


if __name__ == "__main__":
    main()
