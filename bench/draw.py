#!/usr/bin/env python3
"""KOMRIX mismatch draws as tables (review of the revised plan, P1).

A named draw gives every transistor of the lane one threshold offset, and that offset follows
from two names only: the draw's (alder, komrix-lane, ...) and the device's hierarchical name in
the lane, as analog/rx_lane.sp names its instances (xs3.n1 is device N1 of slicer 3, xbias.n32
device N32 of rx_bias). So a slicer carries the same offsets in a deck of its own, in a deck of
the thirteen slicers and in the whole lane deck; ngspice's agauss, which draws in the order a
deck is expanded from the deck's seed, cannot give that.

    offset = 15 mV * sqrt(2 / nfin) * z,   z = Phi^-1(u),   u from SHA-256(draw, name)

(specification, "Blocks of the lane": 15 mV sigma for two fins, scaling with one over the root
of the fin count). u takes 53 bits of the hash, offset by half a count, so it never reaches 0 or
1 and z is always finite.

How a deck applies it: the cells keep `delvtrand={dvt(nfin)}` with mismatch=0 (so dvt() is 0),
and the deck's control section sets each device's value after the netlist is read:

    alter @n.xs3.n1[delvtrand] = -4.1234567e-03

ngspice 45 takes `alter` on the OSDI BSIM-CMG instance parameter delvtrand, and the next
analysis uses it (a device's drain current moves as its threshold does; an unknown device or
parameter is an "Error:" line in the log, which the benches treat as a failed run). An `alter`
holds until the deck is read again, so a deck that uses one must not `reset` or `alterparam`.

Names: the table's key is the device's name in the project's source file (analog/CELL.sp);
the alter line uses its name in the netlist that the deck reads (signoff's $SIGNOFF_NETLIST may
number devices anew). The two are matched device by device, in order, and must agree in their
nodes and fin count, or the draw is refused.
"""
import hashlib
import math
import pathlib
import re
import statistics

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIGMA_2FIN = 0.015          # V, for a two-fin device (specification, "Blocks of the lane")
_NORMAL = statistics.NormalDist()


class DrawError(Exception):
    pass


def deviate(draw, name):
    """The standard normal deviate of one device under one named draw."""
    key = f"{draw}\0{name.lower()}".encode()
    u53 = int.from_bytes(hashlib.sha256(key).digest()[:8], "big") >> 11
    return _NORMAL.inv_cdf((u53 + 0.5) / 2.0 ** 53)


def sigma(nfin):
    return SIGMA_2FIN * math.sqrt(2.0 / nfin)


def dvt(draw, name, nfin):
    """Threshold offset in volts of device `name` (hierarchical, in the lane) with nfin fins."""
    return sigma(nfin) * deviate(draw, name)


# ----------------------------------------------------------------------------------------
# reading subcircuits
# ----------------------------------------------------------------------------------------

def _cards(text):
    """Lines of a SPICE file with continuations joined and comments dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return [c.lower() for c in out]


def subckts(text):
    """{name: (ports, [cards])} of every .subckt in a netlist's text."""
    found, cur = {}, None
    for c in _cards(text):
        w = c.split()
        if w[0] == ".subckt":
            cur = w[1]
            found[cur] = ([p for p in w[2:] if "=" not in p], [])
        elif w[0] == ".ends":
            cur = None
        elif cur is not None:
            found[cur][1].append(c)
    return found


def _element(card):
    """(kind, name, nodes, cell or model, nfin) of a device ('n') or instance ('x') card."""
    w = card.split()
    name = w[0]
    pos = [t for t in w[1:] if "=" not in t]
    if name[0] == "x":
        return "x", name, pos[:-1], pos[-1], None
    if name[0] in "nm":
        m = re.search(r"\bnfin\s*=\s*([0-9.eE+-]+)(\s|$)", card)
        if not m:
            raise DrawError(f"device {name}: no numeric nfin in '{card}'")
        return "n", name, pos[:-1], pos[-1], float(m.group(1))
    return None


def devices(text_net, text_src, cell, path):
    """Every transistor of `cell` placed at hierarchical `path` (for example 'xs3').

    Yields (key, deck name, nfin): key is the hierarchical name from the source's names (the
    table's key), deck name the dotted instance path with the netlist's names (for @...).
    Instances of subcircuits that the netlist defines are followed down."""
    net, src = subckts(text_net), subckts(text_src)
    out = []

    def walk(c, key_path, deck_path):
        if c not in net:
            raise DrawError(f"the netlist has no subcircuit {c}")
        if c not in src:
            raise DrawError(f"the source has no subcircuit {c}")
        a = [e for e in map(_element, net[c][1]) if e]
        b = [e for e in map(_element, src[c][1]) if e]
        if len(a) != len(b):
            raise DrawError(f"{c}: {len(a)} devices in the netlist, {len(b)} in the source")
        for ea, eb in zip(a, b):
            if ea[0] != eb[0] or ea[2] != eb[2] or ea[3] != eb[3] or ea[4] != eb[4]:
                raise DrawError(f"{c}: netlist {ea[1]} and source {eb[1]} differ in nodes, cell or fins")
            if ea[0] == "n":
                out.append((f"{key_path}.{eb[1]}", f"{deck_path}.{ea[1]}", ea[4]))
            elif ea[3] in net:
                walk(ea[3], f"{key_path}.{eb[1]}", f"{deck_path}.{ea[1]}")
    walk(cell.lower(), path.lower(), path.lower())
    return out


def source_text(cell, folder=None):
    """The project's own file of a leaf block, the names that the table uses."""
    f = pathlib.Path(folder or ROOT / "analog") / f"{cell}.sp"
    if not f.is_file():
        raise DrawError(f"missing file {f}")
    return f.read_text()


def lane_instances(lane_file=None):
    """{instance: cell} of the leaf blocks as analog/rx_lane.sp places them."""
    text = pathlib.Path(lane_file or ROOT / "analog" / "rx_lane.sp").read_text()
    subs = subckts(text)
    if "rx_lane" not in subs:
        raise DrawError("analog/rx_lane.sp holds no subcircuit rx_lane")
    out = {}
    for c in subs["rx_lane"][1]:
        e = _element(c)
        if e and e[0] == "x":
            out[e[1]] = e[3]
    return out


# ----------------------------------------------------------------------------------------
# applying a draw to a deck
# ----------------------------------------------------------------------------------------

def table(draw, placements, text_net, src_dir=None):
    """[(key, deck name, nfin, offset)] of every device of the placements.

    placements: [(lane name, deck path, cell)], e.g. ('xs3', 'xs3', 'rx_slicer') in a deck that
    names its slicers as the lane does, or ('xs3', 'xl.xs3', 'rx_slicer') inside the lane's own
    instance xl. The key (and so the value) takes the lane name; the alter takes the deck path."""
    rows = []
    for lane_name, deck_path, cell in placements:
        for key, deck_name, nfin in devices(text_net, source_text(cell, src_dir), cell, lane_name):
            deck_name = deck_path.lower() + deck_name[len(lane_name):]
            rows.append((key, deck_name, nfin, dvt(draw, key, nfin)))
    return rows


def alter_lines(rows):
    """Control-section lines that set each device's delvtrand to its table value."""
    out = []
    for _, deck_name, _, v in rows:
        dev = deck_name.rsplit(".", 1)[1]
        out.append(f"alter @{dev[0]}.{deck_name}[delvtrand] = {v:.9e}")
    return out


def check_lines(rows, count=3):
    """Control lines that print a few devices' delvtrand back, and the values expected."""
    pick = rows[:: max(1, len(rows) // count)][:count]
    lines, want = [], {}
    for _, deck_name, _, v in pick:
        dev = deck_name.rsplit(".", 1)[1]
        ref = f"@{dev[0]}.{deck_name}[delvtrand]"
        lines.append(f"print {ref}")
        want[ref] = v
    return lines, want


def verify(log_text, want):
    """Raises unless the log prints each checked device's delvtrand at its table value."""
    for ref, v in want.items():
        m = re.search(re.escape(ref) + r"\s*=\s*(\S+)", log_text)
        if not m:
            raise DrawError(f"the draw was not read back: no {ref} in the log")
        if abs(float(m.group(1)) - v) > 1e-10 + 1e-5 * abs(v):   # ngspice prints 6 digits
            raise DrawError(f"{ref} reads {m.group(1)}, the table gives {v:.9e}")


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 3:
        print("usage: draw.py DRAW NAME_IN_LANE  (prints the device's unit deviate)")
        sys.exit(2)
    print(f"{deviate(sys.argv[1], sys.argv[2]):.6f}")
