#!/usr/bin/env python3
"""Writes bench/tb_demux.sp (the q stimulus is 13 PRBS7 PWL sources, too long to type).

Run: python3 bench/gen/gen_tb_demux.py bench/gen/tb_demux_template.sp bench/tb_demux.sp
"""
import sys

NDEC = 36                     # decisions per slicer: 36 x 250 ps = 9 ns
PHASE = [i // 3 for i in range(12)] + [0]


def prbs7(n, seed=0x7F):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1          # x^7 + x^6 + 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


SEQ = prbs7(127 + 13 * 11 + NDEC)


def pwl(i):
    k = PHASE[i]
    bits = SEQ[11 * i: 11 * i + NDEC]   # slicer i: the PRBS7 from offset 11*i
    pts, prev = ["0 0"], 0
    for n, b in enumerate(bits):
        if b != prev:
            c = 107.5 + 62.5 * k + 250 * n      # p_k's 50% rising crossing; td adds t_q
            lo, hi = ("0", "{vdd}") if b else ("{vdd}", "0")
            pts.append(f"{c - 5:g}p {lo} {c + 5:g}p {hi}")
            prev = b
    return f"Vq{i} q{i} 0 pwl({' '.join(pts)}) td={{tq}}"


deck = open(sys.argv[1]).read()
deck = deck.replace("@@QSOURCES@@", "\n".join(pwl(i) for i in range(13)))
open(sys.argv[2], "w").write(deck)
