"""The mismatch draw as a table (bench/draw.py; review of the revised plan, P1)."""
import math
import os
import re
import pathlib
import shutil
import statistics
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import draw  # noqa: E402


def test_same_name_same_value():
    a = draw.dvt("alder", "xs3.n1", 20)
    assert a == draw.dvt("alder", "xs3.n1", 20)
    assert a == draw.dvt("alder", "XS3.N1", 20)   # SPICE names are case-blind
    assert a != 0.0


def test_two_devices_and_two_draws_differ():
    assert draw.dvt("alder", "xs3.n1", 20) != draw.dvt("alder", "xs3.n2", 20)
    assert draw.dvt("alder", "xs3.n1", 20) != draw.dvt("alder", "xs4.n1", 20)
    assert draw.dvt("alder", "xs3.n1", 20) != draw.dvt("birch", "xs3.n1", 20)
    names = [f"xs{i}.n{j}" for i in range(13) for j in range(40)]
    assert len({draw.deviate("komrix-lane", n) for n in names}) == len(names)


@pytest.mark.parametrize("nfin", [1, 2, 8, 20, 160])
def test_sigma_scales_with_fins(nfin):
    values = [draw.dvt("cedar", f"xl.x{k}.n1", nfin) for k in range(4000)]
    want = 0.015 * math.sqrt(2 / nfin)   # specification, "Blocks of the lane"
    assert abs(statistics.pstdev(values) / want - 1) < 0.05
    assert abs(statistics.fmean(values)) < 0.1 * want


def test_deviate_is_normal():
    z = [draw.deviate("dogwood", f"d{k}") for k in range(20000)]
    inside = sum(abs(v) < 1 for v in z) / len(z)
    assert abs(inside - 0.6827) < 0.015
    assert all(math.isfinite(v) for v in z)


NET = """
.subckt cell a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt(4)}
Nhold b a vdd vdd pmos_lvt l=20n
+ nfin=2 delvtrand={dvt(2)}   $ a continuation line
R1 a b 1k
Xi a b vdd vss inner
.ends
.subckt inner p q vdd vss
Nq p q vss vss nmos_lvt l=20n nfin=6
.ends
"""


def test_devices_follow_the_source_names():
    renamed = NET.replace("N1 ", "N7 ").replace("Nhold ", "N8 ")
    rows = draw.devices(renamed, NET, "cell", "xs3")
    assert rows == [("xs3.n1", "xs3.n7", 4.0), ("xs3.nhold", "xs3.n8", 2.0), ("xs3.xi.nq", "xs3.xi.nq", 6.0)]


def test_devices_refuse_a_different_netlist():
    with pytest.raises(draw.DrawError):
        draw.devices(NET.replace("nfin=4", "nfin=8"), NET, "cell", "xs3")
    with pytest.raises(draw.DrawError):
        draw.devices(NET.replace("N1 a b vss", "N1 b a vss"), NET, "cell", "xs3")


def test_alter_lines_name_the_deck_path(tmp_path):
    (tmp_path / "cell.sp").write_text(NET)
    rows = draw.table("alder", [("xs3", "xl.xs3", "cell")], NET, tmp_path)
    lines = draw.alter_lines(rows)
    assert lines[0].startswith("alter @n.xl.xs3.n1[delvtrand] = ")
    assert float(lines[0].split("=")[-1]) == pytest.approx(draw.dvt("alder", "xs3.n1", 4), rel=1e-8)
    assert lines[2].startswith("alter @n.xl.xs3.xi.nq[delvtrand] = ")


def test_lane_places_every_slicer():
    inst = draw.lane_instances()
    assert [f"xs{i}" for i in range(13)] == [k for k in inst if k.startswith("xs")]
    assert all(inst[f"xs{i}"] == "rx_slicer" for i in range(13))
    assert inst["xbias"] == "rx_bias"


@pytest.mark.skipif(shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ,
                    reason="needs ngspice and the ASAP7 kit")
def test_ngspice_applies_the_table(tmp_path):
    """alter reaches each OSDI device, and the drain current moves with it."""
    (tmp_path / ".spiceinit").write_text(
        f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    net = (".subckt cell d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=2 delvtrand=0\n"
           "N2 d g vss vss nmos_lvt l=20n nfin=2 delvtrand=0\n.ends\n")
    (tmp_path / "cell.sp").write_text(net)
    rows = draw.table("alder", [("xs0", "xs0", "cell")], net, tmp_path)
    chk, want = draw.check_lines(rows, count=2)
    deck = "\n".join([
        "* draw table", f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_TT.pm",
        net, "Vd d 0 0.7", "Vg g 0 0.35", "Xs0 d g 0 cell", ".control", "op", "print i(vd)",
        *draw.alter_lines(rows), "op", "print i(vd)", *chk, ".endc", ".end", ""])
    (tmp_path / "t.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert "Error" not in out, out
    draw.verify(out, want)
    i0, i1 = (float(v) for v in re.findall(r"^i\(vd\) = (\S+)", out, re.M))
    assert i1 != pytest.approx(i0, rel=1e-3)
