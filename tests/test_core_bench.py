import shutil
import subprocess
from pathlib import Path

import pytest

from azomid import core_loop, netlist, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/core_loop.sp"
EXTRACTED = ROOT / "build/extracted/bsamp_core.spice"
VA_MV = 15.0  # the bench's va


def run_bench(cells, folder):
    ngspice.run(BENCH, [cells], ngspice.corner("tt"), folder)
    return core_loop.figures(folder, 1.0)


def test_planted_offset_shows_in_one_state(tmp_path):
    copy = tmp_path / "design/bsamp.toml"
    copy.parent.mkdir()
    shutil.copy(ROOT / "design/bsamp.toml", copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/cases/ma1_offset.patch")], cwd=tmp_path, check=True)
    cells = netlist.write(copy, tmp_path / "netlist")
    found = run_bench(cells, tmp_path / "run")

    assert found["two_states"] == 1
    assert sorted([found["quiet_15_high"], found["quiet_15_low"]]) == [0, 1]
    assert found["quiet_15"] == 0


def test_extracted_rest_voltages_against_hand_sum(tmp_path):
    # No DC flows in RFB, so each rest voltage of VI is VH or VL, a distance Va from VM
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run make extract first")
    found = run_bench(EXTRACTED, tmp_path / "run")
    assert found["vi_high_mv"] - found["vm_high_mv"] == pytest.approx(VA_MV, abs=1.5)
    assert found["vi_low_mv"] - found["vm_low_mv"] == pytest.approx(-VA_MV, abs=1.5)
    assert found["quiet_15"] == 1 and found["toggle_80"] == 1
