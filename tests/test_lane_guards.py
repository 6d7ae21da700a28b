"""The lane bench refuses to run rather than print figures from a wrong set-up."""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_lane(tmp_path, **env):
    base = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    base.update(env)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "lane.py")], cwd=tmp_path, env=base,
                          capture_output=True, text=True)


def signoff_env(tmp_path, corner="tt_0v70_25c"):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(ROOT / "analog" / "rx_term.sp"),
                SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner, SIGNOFF_VDD="0.7")


def test_unknown_corner_fails(tmp_path):
    out = run_lane(tmp_path, **signoff_env(tmp_path, corner="nokit_tt"))
    assert out.returncode != 0
    assert "unknown corner" in out.stderr
    assert "eye_height_mv" not in out.stdout


def test_missing_netlist_fails(tmp_path):
    env = signoff_env(tmp_path)
    env["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    out = run_lane(tmp_path, **env)
    assert out.returncode != 0
    assert "missing file" in out.stderr


def test_outside_signoff_without_corner_fails(tmp_path):
    out = run_lane(tmp_path)
    assert out.returncode != 0
    assert "not run by signoff" in out.stderr
