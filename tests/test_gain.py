import math
import re
import os
import subprocess
import sys
from pathlib import Path

import pytest

from azomid import gain, ngspice, waves

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/gain.sp"
FAKE = ROOT / "tests/cases/gain_fake.spice"


def comparator_gain_db(offset_mv, amplitude_mv, swing=1.0):
    """Hand sum for a full-swing comparator with an offset: the duty cycle is 0.5 - asin(d/A)/pi, and the
    fundamental of a square of duty D is (2 swing / pi) sin(pi D), so Aout = (swing / 2) cos(asin(d/A))."""
    return 20 * math.log10(swing / 2 * math.sqrt(1 - (offset_mv / amplitude_mv) ** 2) / (amplitude_mv / 1000))


def comparator_duty(offset_mv, amplitude_mv):
    return 0.5 - math.asin(offset_mv / amplitude_mv) / math.pi


def run_fake(tmp_path, **params):
    cells = tmp_path / "fake.spice"
    text = FAKE.read_text()
    for name, value in params.items():
        text = re.sub(rf"(?m)^(\.param .*\bfake_{name}=)\S+", rf"\g<1>{value}", text)
    cells.write_text(text)
    folder = tmp_path / "run"
    log = ngspice.run(BENCH, [cells], ngspice.corner("tt"), folder)
    return dict(gain.figures(folder)), log


def test_centred_comparator_reads_a_full_square(tmp_path):
    found, log = run_fake(tmp_path)
    assert ngspice.read_printed(log, ["vin_swing_rest_high_mv", "vin_swing_rest_low_mv"]) == [0, 0]
    assert ngspice.read_printed(log, ["vi_rest_high_mv", "vi_rest_low_mv"]) == pytest.approx([15, -15], abs=0.01)
    for state in gain.STATES:
        assert found[f"duty_60mv_{state}_pct"] == pytest.approx(50, abs=0.3)
        assert found[f"gain_60mv_{state}_db"] == pytest.approx(20 * math.log10(0.5 / 0.06), abs=0.03)
    assert found["gain_60mv_db"] == pytest.approx(18.42, abs=0.03)


def test_smaller_swing_reads_lower(tmp_path):
    found, _ = run_fake(tmp_path, swing=0.8)
    assert found["gain_60mv_db"] == pytest.approx(20 * math.log10(0.4 / 0.06), abs=0.03)


@pytest.mark.parametrize("high, low, worse", [(24, -10, "high"), (-10, 24, "low")])
def test_worse_state_and_staircase(tmp_path, high, low, worse):
    # The stand-in's edges fall on the simulator's time points, up to 40 ps from the sine's crossing, which moves
    # its duty cycle by a few tenths of a percent and its gain by a few hundredths of a dB.
    found, log = run_fake(tmp_path, high=high, low=low)
    offsets = {"high": high, "low": low}
    for state, offset in offsets.items():
        assert found[f"duty_60mv_{state}_pct"] == pytest.approx(100 * comparator_duty(offset, 60), abs=0.3)
        assert found[f"gain_60mv_{state}_db"] == pytest.approx(comparator_gain_db(offset, 60), abs=0.1)
    assert found["gain_60mv_db"] == pytest.approx(comparator_gain_db(24, 60), abs=0.1)
    assert found["gain_60mv_db"] == found[f"gain_60mv_{worse}_db"]

    # 24 mV: quiet at 21 mV, so the staircase stops there, and the gain peaks at 34 mV, near 24 mV times sqrt(2)
    assert f"{worse} state, quiet after step 6" in log
    assert found[f"peak_at_{worse}_mv"] == 34
    assert found[f"gain_peak_{worse}_db"] == pytest.approx(comparator_gain_db(24, 34), abs=0.1)
    assert found[f"gain_peak_{worse}_db"] > max(found[f"gain_{amplitude}mv_{worse}_db"] for amplitude in (29, 40)) + 0.2
    assert found[f"gain_21mv_{worse}_db"] < -20

    # -10 mV toggles down to the last step, where the gain is greatest
    other = "low" if worse == "high" else "high"
    assert f"{other} state, still toggling at the last step" in log
    assert found[f"peak_at_{other}_mv"] == 21
    assert found["gain_peak_db"] == found[f"gain_peak_{worse}_db"]


def test_half_rate_square_reads_near_zero(tmp_path):
    found, _ = run_fake(tmp_path, half=1)
    for state in gain.STATES:
        assert found[f"gain_60mv_{state}_db"] < -20     # Aout under 6 mV of the 500 mV of a full square
        assert found[f"duty_60mv_{state}_pct"] == pytest.approx(50, abs=1)


def write_wave(path, rows):
    path.write_text(" time v(vout) v(xdut.xcore.vi) v(xdut.vm) v(vdd) amp\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def square_rows(cycles, amplitude_mv, start=0.0, duty=0.5, points=40):
    period = 1 / gain.CARRIER
    rows = []
    for index in range(int(cycles * points)):
        moment = start + index * period / points
        phase = (index % points) / points
        rows.append((moment, 1.0 if phase < duty else 0.0, 0.52, 0.5, 1.0, amplitude_mv))
    return rows


def test_square_of_known_duty_from_a_file(tmp_path):
    for state in gain.STATES:
        write_wave(tmp_path / f"gain_{state}.txt", square_rows(60, 60, duty=0.4 if state == "high" else 0.55))
    found = dict(gain.figures(tmp_path))
    assert found["duty_60mv_high_pct"] == pytest.approx(40, abs=0.5)
    assert found["duty_60mv_low_pct"] == pytest.approx(55, abs=0.5)
    assert found["vi_shift_60mv_high_mv"] == pytest.approx(20, abs=0.01)
    assert found["gain_60mv_db"] == pytest.approx(20 * math.log10(0.5 * math.sin(math.pi * 0.4) / 0.06), abs=0.05)


def test_missing_waveform_fails(tmp_path):
    write_wave(tmp_path / "gain_high.txt", square_rows(60, 60))
    with pytest.raises(waves.WaveError):
        gain.figures(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    for state in gain.STATES:
        write_wave(tmp_path / f"gain_{state}.txt", square_rows(60, 60))
    path = tmp_path / "gain_low.txt"
    path.write_text(path.read_text().replace("1.000000000e+00", "1.0e+00x", 1))
    with pytest.raises(waves.WaveError):
        gain.figures(tmp_path)


def test_short_step_fails(tmp_path):
    for state in gain.STATES:
        write_wave(tmp_path / f"gain_{state}.txt", square_rows(59, 60))
    with pytest.raises(waves.WaveError, match="fewer than 60"):
        gain.figures(tmp_path)


def test_first_step_must_be_60_mv(tmp_path):
    for state in gain.STATES:
        write_wave(tmp_path / f"gain_{state}.txt", square_rows(60, 50))
    with pytest.raises(waves.WaveError, match="not 60 mV"):
        gain.figures(tmp_path)


def test_post_script_fails_without_its_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "azomid.gain"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "no such waveform file" in done.stderr
    environment.pop("SIGNOFF_DIR")
    done = subprocess.run([sys.executable, "-m", "azomid.gain"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0


def test_post_script_prints_the_rows_figures(tmp_path):
    for state in gain.STATES:
        write_wave(tmp_path / f"gain_{state}.txt", square_rows(60, 60))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "azomid.gain"], cwd=ROOT, env=environment, capture_output=True, text=True, check=True)
    printed = ngspice.read_printed(done.stdout, ["gain_60mv_db", "gain_peak_db"])
    assert printed[0] == pytest.approx(18.42, abs=0.05) and printed[1] == printed[0]


def test_report_takes_the_worse_corner_and_keeps_crossings_apart():
    from azomid import ngspice as runner
    from azomid import second_cut

    def figures(gain_db):
        found = {}
        for state in gain.STATES:
            found.update({f"gain_60mv_{state}_db": gain_db, f"duty_60mv_{state}_pct": 50.0, f"vi_shift_60mv_{state}_mv": 0.0,
                          f"gain_peak_{state}_db": gain_db + 2, f"peak_at_{state}_mv": 40.0})
        found["gain_60mv_db"] = gain_db
        return found

    results = {name: figures(18.3) for name in second_cut.CORNERS}
    results["ss_cold"] = figures(18.1)
    results["ff_hot_wcs"] = figures(17.0)
    crossing = runner.Corner("ff_hot_wcs", "ff", 85.0, 1.0, "wcs", "wcs")
    rest = {state: {"vth_rest": 40.0, "vth_release": 35.0, "va": 50.0, "vi": 520.0, "vm": 500.0, "idd": 100.0} for state in gain.STATES}
    text = gain.report({"gain": results, "threshold": {"ff_hot_wcs": rest}}, {"ff_hot_wcs": crossing}, "make gain", 2, "x.spice")
    assert "18.10 dB at worst" in text
    corner_table = text.split("### Crossings")[0]
    assert "ff_hot_wcs" not in corner_table and "| ss_cold | low | 18.10 |" in corner_table
    assert "| ff_hot_wcs | high | 17.00 |" in text and "| ff_hot_wcs | high | 40 | 35 | 50.0 | +20.0 | 100.0 |" in text
