"""The mismatch draw: dvt() gives each device its own threshold offset under one seed."""
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_equal_devices_draw_apart(tmp_path):
    bench = tmp_path / "bench"
    shutil.copytree(ROOT / "bench", bench, ignore=shutil.ignore_patterns("*.py"))
    shutil.copytree(ROOT / "analog", tmp_path / "analog")
    (bench / ".spiceinit").write_text(
        f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    deck = (bench / "tb_dvt.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (bench / "tb_dvt.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "tb_dvt.sp"], cwd=bench, capture_output=True,
                         text=True, check=True).stdout
    values = [float(v) for v in re.findall(r"delvtrand\s+(\S+)", out)]
    assert len(values) == 4, out
    assert all(v != 0.0 for v in values)
    assert len(set(values)) == 4
    # sigma 15 mV for two fins: a draw beyond 6 sigma would mean a wrong scale
    assert all(abs(v) < 0.09 for v in values)
