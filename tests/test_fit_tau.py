"""The slicers' code filter fit (model/fit.py, step 7; review T1)."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

T = np.arange(48) * 250e-12
STEP = 0.093


@pytest.mark.parametrize("tau", [0.3e-9, 1.0e-9, 36e-9, 200e-9])
def test_known_tau(tau):
    x = 0.14 - STEP * np.exp(-T / tau)
    assert fit.code_tau(T, x, STEP, "known") == pytest.approx(tau, rel=1e-4)


def test_step_twice_the_code_fails():
    with pytest.raises(fit.BenchError):
        fit.code_tau(T, 0.14 - 2.5 * STEP * np.exp(-T / 36e-9), STEP, "double")


def test_falling_step_fails():
    with pytest.raises(fit.BenchError):
        fit.code_tau(T, 0.05 + STEP * np.exp(-T / 36e-9), STEP, "falling")


def test_flat_record_fails():
    with pytest.raises(fit.BenchError):
        fit.code_tau(T, np.full_like(T, 0.047), STEP, "flat")


def test_short_or_garbled_record_fails():
    with pytest.raises(fit.BenchError):
        fit.code_tau(T[:3], 0.14 - STEP * np.exp(-T[:3] / 36e-9), STEP, "short")
    x = 0.14 - STEP * np.exp(-T / 36e-9)
    x[5] = np.nan
    with pytest.raises(fit.BenchError):
        fit.code_tau(T, x, STEP, "nan")


LANE = """.subckt rx_lane a b
Xs0 vop von p0 vr s0 m0_0 m0_1 m0_2 m0_3 m0_4 m0_5 m0_6 q0 qb0 vdd vss rx_slicer $ data
Xs12 vop von pe vr s12 m12_0 m12_1 m12_2 m12_3 m12_4 m12_5 m12_6 q12 qb12 vdd vss rx_slicer
+ rdac=20k cdac=50f $ error
.ends rx_lane
"""


def test_slicer_params(tmp_path):
    (tmp_path / "rx_lane.sp").write_text(LANE)
    assert fit.lane_slicer_params(tmp_path) == ("", "rdac=20k cdac=50f")


def test_slicer_params_missing_error_slicer(tmp_path):
    (tmp_path / "rx_lane.sp").write_text(LANE.replace("Xs12", "Xq12"))
    with pytest.raises(fit.BenchError):
        fit.lane_slicer_params(tmp_path)
