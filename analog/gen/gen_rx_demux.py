#!/usr/bin/env python3
"""Writes analog/rx_demux.sp: the flat transistor netlist of the 1:2 retiming demux.

Run: python3 analog/gen/gen_rx_demux.py analog/gen/rx_demux_header.txt analog/rx_demux.sp

The block is regular (62 data flip-flops of one design), so the netlist is written out from
one template per cell; every device line keeps its sizing reason.
"""
import sys

NF = "lvt"
lines = []
caps = []  # local nets that get a wire load


def dev(name, d, g, s, kind, nfin, why):
    b = "vdd" if kind == "p" else "vss"
    model = f"{'pmos' if kind == 'p' else 'nmos'}_{NF}"
    lines.append(f"N{name} {d} {g} {s} {b} {model} l=20n nfin={nfin} delvtrand={{dvt({nfin})}} $ {why}")


def local(*nets):
    for n in nets:
        if n not in caps:
            caps.append(n)


def comment(text):
    lines.append(f"* {text}")


first_flop = [True]


def inv(name, a, y, n, p, why_n, why_p=None):
    dev(f"{name}p", y, a, "vdd", "p", p, why_p or why_n)
    dev(f"{name}n", y, a, "vss", "n", n, why_n)


def dff(name, d, ckp, ckn, q, clear=None, nq=1):
    """Static master-slave flip-flop, positive edge of ckp (ckn its complement).

    Master: d -> TG (open while ckp low) -> m1; m2 = NOT m1 (NAND with rn if clear);
    clocked inverter m2 -> m1 closes the loop while ckp is high.
    Slave: m2 -> TG (open while ckp high) -> s1; q = NOT s1 (NOR with rst if clear);
    clocked inverter q -> s1 closes the loop while ckp is low.
    clear = (rn, rst): asynchronous clear, active while rn=0 (rst = NOT rn): q = 0.
    """
    m1, m2, s1 = f"{name}_m1", f"{name}_m2", f"{name}_s1"
    mp, mn, sp, sn = f"{name}_mp", f"{name}_mn", f"{name}_sp", f"{name}_sn"
    local(m1, m2, s1, mp, mn, sp, sn)
    detail = first_flop[0] or clear is not None
    first_flop[0] = False
    r = (lambda t: t) if detail else (lambda t: "same as the first flop")
    dev(f"{name}a", m1, ckn, d, "n", 1, r("master TG n: 1 fin, drives only m1 (~0.2 fF); min size keeps clock load and power low"))
    dev(f"{name}b", m1, ckp, d, "p", 1, r("master TG p: 1 fin, full swing for a 1 on m1"))
    if clear is None:
        dev(f"{name}c", m2, m1, "vdd", "p", 1, r("master inverter p: 1 fin, drives the slave TG and the feedback (~0.25 fF)"))
        dev(f"{name}d", m2, m1, "vss", "n", 1, r("master inverter n: 1 fin"))
    else:
        rn, rst = clear
        mc = f"{name}_mc"
        local(mc)
        dev(f"{name}c", m2, m1, "vdd", "p", 1, "master NAND p (m1): 1 fin, as the plain flop's inverter")
        dev(f"{name}c2", m2, rn, "vdd", "p", 1, "master NAND p (rn): 1 fin, holds m2=1 (a stored 0) while cleared")
        dev(f"{name}d", m2, m1, mc, "n", 2, "master NAND n (m1): 2 fins in a 2-stack, falls as fast as the 1-fin inverter")
        dev(f"{name}d2", mc, rn, "vss", "n", 2, "master NAND n (rn): 2 fins, bottom of the stack")
    dev(f"{name}e", mp, m2, "vdd", "p", 1, r("master feedback p (data): 1 fin, keeper only, never fights the TG"))
    dev(f"{name}f", m1, ckn, mp, "p", 1, r("master feedback p (clock): 1 fin, on while ckp is high"))
    dev(f"{name}g", m1, ckp, mn, "n", 1, r("master feedback n (clock): 1 fin"))
    dev(f"{name}h", mn, m2, "vss", "n", 1, r("master feedback n (data): 1 fin"))
    dev(f"{name}i", s1, ckp, m2, "n", 1, r("slave TG n: 1 fin, drives only s1"))
    dev(f"{name}j", s1, ckn, m2, "p", 1, r("slave TG p: 1 fin"))
    if clear is None:
        dev(f"{name}k", q, s1, "vdd", "p", nq, r(f"slave inverter p: {nq} fin(s), drives q into the next stage (~0.3 fF)"))
        dev(f"{name}l", q, s1, "vss", "n", nq, r(f"slave inverter n: {nq} fin(s)"))
    else:
        rn, rst = clear
        sc = f"{name}_sc"
        local(sc)
        dev(f"{name}k", sc, s1, "vdd", "p", 2, "slave NOR p (s1): 2 fins in a 2-stack, rises as fast as a 1-fin inverter")
        dev(f"{name}k2", q, rst, sc, "p", 2, "slave NOR p (rst): 2 fins, stack partner")
        dev(f"{name}l", q, s1, "vss", "n", 1, "slave NOR n (s1): 1 fin")
        dev(f"{name}l2", q, rst, "vss", "n", 1, "slave NOR n (rst): 1 fin, holds q=0 while cleared")
    dev(f"{name}m", sp, q, "vdd", "p", 1, r("slave feedback p (data): 1 fin, keeper"))
    dev(f"{name}n", s1, ckp, sp, "p", 1, r("slave feedback p (clock): 1 fin, on while ckp is low"))
    dev(f"{name}o", s1, ckn, sn, "n", 1, r("slave feedback n (clock): 1 fin"))
    dev(f"{name}r", sn, q, "vss", "n", 1, r("slave feedback n (data): 1 fin"))


def clock_buffer(dom, pin, n2, n3, load):
    """pin -> INV1 (2/2, the same on every phase pin) -> INV2 -> ckp -> INV3 -> ckn."""
    pb, ckp, ckn = f"{dom}_pb", f"{dom}_ckp", f"{dom}_ckn"
    local(pb, ckp, ckn)
    inv(f"{dom}1", pin, pb, 2, 2, "pin inverter: 2/2 fins, the same on all four phase pins so each pin sees the same ~0.3 fF")
    inv(f"{dom}2", pb, ckp, n2, n2, f"ckp driver: {n2}/{n2} fins for {load}, edges < 15 ps at ss -40 C")
    inv(f"{dom}3", ckp, ckn, n2 if n3 is None else n3, n2 if n3 is None else n3, f"ckn driver: same load as ckp, same size")
    return ckp, ckn


PHASE = [i // 3 for i in range(12)] + [0]

# ---------------------------------------------------------------------------------------------
ports = [f"q{i}" for i in range(13)] + ["p0", "p1", "p2", "p3", "en"] + [f"d{i}" for i in range(26)] + ["clk2g", "vdd", "vss"]

comment("--- Clock domains. Every phase pin sees one identical 2/2-fin inverter (equal pin load) ---")
comment("P3: p3 rising, samples the phase-0 slicers (0, 1, 2, 12), T_k + 187.5 ps")
p3p, p3n = clock_buffer("ka", "p3", 2, None, "4 flops (~1.2 fF a line)")
comment("P0: p0 rising, samples the phase-1 slicers (3..5), the divider, and (falling) the en synchroniser")
p0p, p0n = clock_buffer("kb", "p0", 3, None, "5 flops (~1.3 fF a line)")
comment("R: p2 rising (= p0 falling), retimes all 13 slicers onto one 4 GHz edge (r), and delays r by one cycle (s)")
rp, rn_ = clock_buffer("kc", "p2", 8, None, "26 flops (~7 fF a line)")
comment("p1: no flop needs it; a dummy of the same pin inverter and second stage keeps its pin load equal to the others")
local("kd_pb", "kd_x")
inv("kd1", "p1", "kd_pb", 2, 2, "pin inverter: the same 2/2 fins as on p0, p2, p3, so p1 carries the same load")
inv("kd2", "kd_pb", "kd_x", 3, 3, "dummy second stage: loads kd_pb like the other pins' second stages")

comment("--- en synchroniser: async clear by en=0, released on the falling edge of p0 (ckn of P0 as its clock) ---")
local("enb", "ens_b")
inv("en0", "en", "enb", 1, 1, "en inverter: 1 fin, static control line")
dff("fen", "vdd", p0n, p0p, "ens", clear=("en", "enb"))
local("ens")
inv("en1", "ens", "ens_b", 1, 1, "ens inverter: 1 fin, feeds the divider's clear (rst)")

comment("--- Divider: toggles on p0 rising; cleared (clk2g low) while ens=0; ens rises 125 ps away from any p0 rising edge ---")
local("dv_q", "dv_qb")
dff("fdv", "dv_qb", p0p, p0n, "dv_q", clear=("ens", "ens_b"))
inv("dv1", "dv_q", "dv_qb", 1, 1, "toggle inverter: 1 fin, only the divider's own D")
local("c1", "c2", "dk_ckp", "dk_ckn")
inv("c1", "dv_q", "c1", 2, 2, "clk2g chain stage 1: 2/2 fins, light load on the divider output")
inv("co", "c1", "clk2g", 3, 3, "clk2g output driver: 3/3 fins for the 1 fF RTL load plus route, ~10 ps edges")
inv("c2", "c1", "c2", 3, 3, "d-clock chain stage 2: 3/3 fins, fanout ~3 into the 8-fin drivers")
inv("c3", "c2", "dk_ckp", 8, 8, "d-clock ckp driver: 8/8 fins for 26 flops (~7 fF), rises when clk2g falls")
inv("c4", "dk_ckp", "dk_ckn", 8, 8, "d-clock ckn driver: same load, same size")

comment("--- Data path, one column a slicer: q -> inverter -> [a: stage-1 flop] -> r (R) -> s (R); r and s -> d flops ---")
for i in range(13):
    k = PHASE[i]
    comment(f"slicer {i} (phase {k})")
    qn = f"qn{i}"
    local(qn)
    inv(f"i{i}", f"q{i}", qn, 1, 1, "q input inverter: 1/1 fin (~0.13 fF on the slicer), isolates the slicer latch from the TG" if i == 0 else "same as slicer 0")
    if k == 0:
        a = f"a{i}"
        local(a)
        dff(f"fa{i}", qn, p3p, p3n, a)
    elif k == 1:
        a = f"a{i}"
        local(a)
        dff(f"fa{i}", qn, p0p, p0n, a)
    else:
        a = qn
    r, s = f"r{i}", f"s{i}"
    local(r, s)
    dff(f"fr{i}", a, rp, rn_, r)
    dff(f"fs{i}", r, rp, rn_, s)
    for bit, src in ((2 * i, s), (2 * i + 1, r)):
        o = f"o{bit}"
        local(o)
        dff(f"fd{bit}", src, "dk_ckp", "dk_ckn", o)
        inv(f"b{bit}", o, f"d{bit}", 2, 2, "d output driver: 2/2 fins into 1 fF plus route, ~10 ps edges" if bit == 0 else "same as d0")

HEADER = open(sys.argv[1]).read()
out = [HEADER.rstrip("\n"), ".include komrix_common.inc", ".subckt rx_demux " + " ".join(ports)]
out += lines
out.append("* --- wire load on every local net ---")
out += [f"Cw_{n} {n} vss {{cwire}}" for n in caps]
out.append(".ends rx_demux")
open(sys.argv[2], "w").write("\n".join(out) + "\n")
print(len([l for l in lines if l.startswith("N")]), "devices,", len(caps), "local nets")
