"""Tests of bench/prbs.py: the bench driver's PRBS7Q / PRBS13Q source."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import prbs  # noqa: E402


def smallest_period(seq):
    for p in range(1, len(seq) // 2 + 1):
        if all(seq[i] == seq[i + p] for i in range(len(seq) - p)):
            return p
    return None


@pytest.mark.parametrize("pattern,expected", [("PRBS7Q", 127), ("PRBS13Q", 8191)])
def test_period(pattern, expected):
    seq = prbs.symbols(pattern, 2 * expected + 5, "period")
    assert smallest_period(seq) == expected
    assert prbs.period(pattern) == expected


@pytest.mark.parametrize("pattern,count", [("PRBS7Q", 127), ("PRBS13Q", 8191)])
def test_every_level_present_and_balanced(pattern, count):
    seq = prbs.symbols(pattern, count, "levels")
    assert set(seq) == {0, 1, 2, 3}
    tally = [seq.count(k) for k in range(4)]
    # (2^n - 1) symbols over two bit periods: each pair occurs 2^(n-2) times, less one 00
    quarter = (count + 1) // 4
    assert tally == [quarter - 1, quarter, quarter, quarter]


def test_bit_streams_are_the_polynomials():
    for pattern, taps in (("PRBS7Q", (7, 6)), ("PRBS13Q", (13, 12, 2, 1))):
        y = prbs.bits(pattern, 400, "poly")
        for k in range(max(taps), len(y)):
            expect = 0
            for t in taps:
                expect ^= y[k - t]
            assert y[k] == expect


def test_gray_mapping_msb_first():
    y = prbs.bits("PRBS7Q", 200, "gray")
    s = prbs.symbols("PRBS7Q", 100, "gray")
    table = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
    assert s == [table[(y[2 * k], y[2 * k + 1])] for k in range(100)]
    assert prbs.levels("PRBS7Q", 100, "gray") == [(-3, -1, 1, 3)[i] for i in s]
    # Gray: neighbouring levels differ in one bit
    code = {v: k for k, v in table.items()}
    for i in range(3):
        a, b = code[i], code[i + 1]
        assert (a[0] != b[0]) + (a[1] != b[1]) == 1


def test_seed_names():
    a = prbs.symbols("PRBS7Q", 127, "lane")
    b = prbs.symbols("PRBS7Q", 127, "offset")
    assert a != b
    # same name, same phase; a different name is a rotation of the same pattern
    assert prbs.symbols("PRBS7Q", 127, "lane") == a
    assert any(a == b[k:] + b[:k] for k in range(127))
    for name in ("lane", "offset", "x", "komrix"):
        assert any(prbs.seed_state("PRBS13Q", name))
    with pytest.raises(ValueError):
        prbs.symbols("PRBS7Q", 4, "")


def test_pwl_levels_and_edges():
    ui, edge, amp, delay = 62.5e-12, 15e-12, 0.25, 30e-12
    idx = [0, 3, 3, 2, 1, 1, 0]
    pts = prbs.pwl(idx, ui, edge, amp, delay)
    times = [t for t, _ in pts]
    assert times[0] == 0.0 and all(b > a for a, b in zip(times, times[1:]))
    assert {round(v, 12) for _, v in pts} <= {round(amp * l / 3, 12) for l in (-3, -1, 1, 3)}
    # each change: the edge runs from the symbol's start delay + k*ui for `edge`
    changes = [k for k in range(1, len(idx)) if idx[k] != idx[k - 1]]
    starts = [pts[i][0] for i in range(1, len(pts) - 1, 2)]
    ends = [pts[i][0] for i in range(2, len(pts), 2)]
    assert starts == pytest.approx([delay + k * ui for k in changes])
    assert ends == pytest.approx([delay + k * ui + edge for k in changes])

    def value(t):
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return pts[-1][1]

    for k, index in enumerate(idx):
        settled = delay + k * ui + edge + (ui - edge) / 2
        assert value(settled) == pytest.approx(amp * (2 * index - 3) / 3)
    assert value(delay + ui + edge / 2) == pytest.approx(0.0)   # -3 to +3 crosses 0 mid-edge
    assert value(0.0) == pytest.approx(-amp)                    # symbol 0 holds from t = 0
    assert pts[-1][0] == pytest.approx(delay + len(idx) * ui)
    assert prbs.pwl(idx, ui, edge, amp, 0.0)[1][0] == pytest.approx(ui)
    with pytest.raises(ValueError):
        prbs.pwl(idx, ui, ui, amp, delay)
    with pytest.raises(ValueError):
        prbs.pwl([-3, 3], ui, edge, amp, delay)


def test_write_pwl_source():
    pts = prbs.pwl([0, 3, 1], 62.5e-12, 15e-12, 0.25, 0.0)
    text = prbs.write_pwl_source("Vdp", "a", "vcm", pts)
    lines = text.split("\n")
    assert lines[0] == "Vdp a vcm pwl("
    assert all(line.startswith("+ ") for line in lines[1:])
    assert text.endswith(")")
    words = text.replace("pwl(", " ").replace(")", " ").replace("+", " ").split()[3:]
    assert len(words) == 2 * len(pts)
    assert words[:2] == ["0.0000p", "-0.250000"]
    with pytest.raises(ValueError):
        prbs.write_pwl_source("Rx", "a", "b", pts)


def test_cli(tmp_path):
    out = tmp_path / "src.inc"
    script = os.path.join(os.path.dirname(__file__), "..", "bench", "prbs.py")
    subprocess.run([sys.executable, script, "--pattern", "prbs13q", "--symbols", "20", "--seed", "lane",
                    "--negate", "--name", "Vdn", "--plus", "sn", "--minus", "vcm", "-o", str(out)], check=True)
    text = out.read_text()
    assert text.startswith("* PRBS13Q")
    assert "\nVdn sn vcm pwl(\n+ " in text
