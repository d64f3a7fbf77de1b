import math

import pytest

from azomid import design, detect_study, mismatch, ngspice, tables
from azomid.detect_study import DetectStudyError, Row

ROOT = detect_study.ROOT
CASES = ROOT / "tests/cases/detect"
FAKE = CASES / "study_fake.spice"
FINGERS = CASES / "study_fingers.spice"


def sizes():
    return {cell: design.load(ROOT / "design/bsamp.toml", cell) for cell in ("bsamp_core", "bsamp_vgen")}


# BISECTION

def stepped(threshold_mv):
    runs = []

    def toggles(quarters):
        runs.append(quarters)
        return quarters / 4 >= threshold_mv
    return toggles, runs


@pytest.mark.parametrize("threshold_mv, expected", [(30.0, 30.0), (30.01, 30.25), (30.24, 30.25), (30.25, 30.25), (30.26, 30.5)])
def test_bisection_resolves_a_quarter_of_a_millivolt(threshold_mv, expected):
    toggles, _ = stepped(threshold_mv)
    found = detect_study.bisect(toggles, 112, 128)
    assert found.mv == expected and found.bracket == ""


def test_bisection_widens_past_the_top_and_bottom_of_its_bracket():
    toggles, runs = stepped(32.25)
    found = detect_study.bisect(toggles, 120, 128)
    assert found.mv == 32.25 and found.bracket == "" and 128 in runs

    toggles, runs = stepped(29.75)
    found = detect_study.bisect(toggles, 120, 128)
    assert found.mv == 29.75 and found.bracket == "" and 120 in runs


def test_bisection_runs_few_amplitudes_inside_its_bracket():
    toggles, runs = stepped(31.1)
    detect_study.bisect(toggles, 120, 128)
    assert len(runs) == len(set(runs)) <= 4


def test_bisection_stops_at_150_mv_and_says_so():
    toggles, _ = stepped(150.0)
    found = detect_study.bisect(toggles, 560, 592)
    assert found.mv == 150.0 and found.bracket == ""

    toggles, _ = stepped(150.25)
    found = detect_study.bisect(toggles, 560, 592)
    assert found.mv == 150.0 and "150" in found.bracket


def test_bisection_stops_at_5_mv_and_says_so():
    toggles, _ = stepped(5.25)
    found = detect_study.bisect(toggles, 24, 40)
    assert found.mv == 5.25 and found.bracket == ""

    toggles, _ = stepped(5.0)
    found = detect_study.bisect(toggles, 24, 40)
    assert found.mv == 5.0 and "5 mV" in found.bracket


def test_bisection_refuses_a_bracket_outside_its_ends():
    with pytest.raises(DetectStudyError, match="bracket"):
        detect_study.bisect(lambda quarters: True, 10, 40)


# NETLIST

def test_fingers_are_found_by_their_nets_and_sizes():
    text = FINGERS.read_text()
    found = {name: [item.name for item in detect_study.pieces(text, cell, name, sizes())]
             for cell, name in (("bsamp_core", "ma1n"), ("bsamp_core", "ma1p"), ("bsamp_vgen", "mrn"), ("bsamp_vgen", "mrn0"), ("bsamp_core", "rb"))}
    assert found == {"ma1n": ["X27", "X35", "X38", "X41", "X44", "X46"], "ma1p": ["X52", "X56", "X57", "X61", "X63", "X71"],
                     "mrn": ["X18", "X22"], "mrn0": ["X13", "X19"], "rb": ["X55"]}


def test_a_missing_finger_fails_with_a_clear_message():
    text = "\n".join(line for line in FINGERS.read_text().split("\n") if not line.startswith("X44 "))
    with pytest.raises(DetectStudyError, match="ma1n: found 5 instances .* where the sizing gives 6"):
        detect_study.pieces(text, "bsamp_core", "ma1n", sizes())


def test_a_device_absent_from_the_netlist_fails():
    with pytest.raises(DetectStudyError, match="msp: found 0 instances"):
        detect_study.pieces(FINGERS.read_text(), "bsamp_core", "msp", sizes())


def test_a_finger_of_another_length_is_not_taken():
    text = FINGERS.read_text().replace("X27 xcore_n1__a_9864_360t1 xcore_vi__label5xt6 VSS__label8xt49 VSS__label8xt50 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u",
                                       "X27 xcore_n1__a_9864_360t1 xcore_vi__label5xt6 VSS__label8xt49 VSS__label8xt50 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u")
    with pytest.raises(DetectStudyError, match="found 5"):
        detect_study.pieces(text, "bsamp_core", "ma1n", sizes())


def test_delvto_is_planted_at_the_gate_with_the_sign_of_each_type():
    text = FINGERS.read_text()
    coefficients = mismatch.coefficients()
    nmos = detect_study.plan(Row("ma1n", "delvto", "device", 1.0, "bsamp_core"), text, sizes(), coefficients)
    pmos = detect_study.plan(Row("ma1p", "delvto", "finger", 1.0, "bsamp_core"), text, sizes(), coefficients)
    assert len(nmos.gates) == 6 and all(math.isclose(volts, -0.0039 / math.sqrt(0.13)) for _, volts in nmos.gates)
    assert pmos.gates == (("X52", pytest.approx(0.0022 / math.sqrt(0.26))),)

    edited = detect_study.apply(text, pmos)
    assert "X52 xcore_n1__a_9864_360t3 xcore_vi__label5xt5_plant_X52 " in edited
    assert "VPLANT_X52 xcore_vi__label5xt5_plant_X52 xcore_vi__label5xt5 0.00431455497" in edited
    assert edited.index("VPLANT_X52") < edited.index(".ends")


def test_dl_and_a_resistor_are_moved_on_their_lines():
    text = FINGERS.read_text()
    coefficients = mismatch.coefficients()
    shorter = detect_study.plan(Row("mrn0", "dl", "device", -1.0, "bsamp_vgen"), text, sizes(), coefficients)
    assert shorter.sizes == (("X13", "l", pytest.approx(0.128e-6)), ("X19", "l", pytest.approx(0.128e-6))) and shorter.move == -2.0
    edited = detect_study.apply(text, shorter)
    assert edited.count("l=1.28e-07") == 2 and edited.count("l=0.13u") == len(text.split("l=0.13u")) - 3

    kit = {"smm_rsh": 5.0, "smm_w": 0.01, "smm_l": 0.01}
    lower = detect_study.plan(Row("rb", "r", "device", -1.0, "bsamp_core"), text, sizes(), coefficients, lambda item: 30e3, kit)
    relative = math.sqrt((0.05 / math.sqrt(5)) ** 2 + (0.01 / math.sqrt(10) / 0.5) ** 2 + (0.01 / math.sqrt(0.5) / 10) ** 2)
    assert lower.parallel == (("X55", pytest.approx(30e3 * (1 - relative) / relative)),) and not lower.series
    parallel = 30e3 * (1 - relative) / relative
    assert 1 / (1 / 30e3 + 1 / parallel) == pytest.approx(30e3 * (1 - relative))
    assert f"RPLANT_X55 xcore_vi__label5xt1 vm__label13xt1 {parallel:.9g}" in detect_study.apply(text, lower)

    higher = detect_study.plan(Row("rb", "r", "device", 1.0, "bsamp_core"), text, sizes(), coefficients, lambda item: 30e3, kit)
    assert higher.series == (("X55", pytest.approx(relative * 30e3)),) and not higher.parallel
    assert "RPLANT_X55 vm__label13xt1_plant_X55 vm__label13xt1 " in detect_study.apply(text, higher)


def test_a_netlist_without_one_subcircuit_end_fails():
    text = FINGERS.read_text().replace(".ends bsamp", "")
    with pytest.raises(DetectStudyError, match="0 .ends lines"):
        detect_study.apply(text, detect_study.Plan(), force=True)


# KIT

def test_resistor_mismatch_is_read_from_the_section_that_the_corner_library_includes():
    found = detect_study.resistor_coefficients()
    assert found == {"smm_rsh": 5.0, "smm_w": 0.01, "smm_l": 0.01}


def test_resistor_mismatch_that_cannot_be_read_fails(tmp_path):
    models = ngspice.kit_root() / "libs.tech/ngspice/models"
    corner = tmp_path / "cornerRES.lib"
    corner.write_text((models / "cornerRES.lib").read_text())
    with pytest.raises(DetectStudyError, match="no such resistor model file"):
        detect_study.resistor_coefficients(corner_file=corner)

    (tmp_path / "resistors_mod_mismatch.lib").write_text((models / "resistors_mod_mismatch.lib").read_text().replace("+smm_rsh=5  ;", "+smm_rsh=five ;"))
    with pytest.raises(DetectStudyError, match="smm_rsh = 'five' can't be parsed"):
        detect_study.resistor_coefficients(corner_file=corner)

    corner.write_text((models / "cornerRES.lib").read_text().replace(".LIB res_typ_mismatch", ".LIB res_typ_other"))
    with pytest.raises(DetectStudyError, match="no section res_typ_mismatch"):
        detect_study.resistor_coefficients(corner_file=corner)


def test_resistor_sigma_matches_a_draw_of_the_kit(tmp_path):
    # 200 instances of RB's geometry in the kit's mismatch section, at a fixed seed
    models = ngspice.kit_root() / "libs.tech/ngspice/models"
    count = 200
    lines = ["* rhigh draws", f".lib {models}/cornerRES.lib res_typ_mismatch", ".options seed=11", "vt a 0 1"]
    for number in range(count):
        lines += [f"vm{number} a n{number} 0", f"xr{number} n{number} 0 0 rhigh w=0.5u l=10u"]
    control = "op\n" + "\n".join(f"print i(vm{number})" for number in range(count))
    text = ngspice.run_control(tmp_path / "draws", "\n".join(lines), control)
    ohms = [1 / current for current in ngspice.read_printed(text, [f"i(vm{number})" for number in range(count)])]
    mean = sum(ohms) / count
    sample = math.sqrt(sum((value - mean) ** 2 for value in ohms) / (count - 1)) / mean
    assert sample == pytest.approx(detect_study.resistor_sigma(detect_study.resistor_coefficients(), 0.5, 10.0), rel=0.15)


def test_a_positive_delvto_weakens_a_pmos_as_a_higher_gate_does(tmp_path):
    # one-device operating points with only delvto drawn, which the gate sources of the study stand for
    models = ngspice.kit_root() / "libs.tech/ngspice/models"
    circuit = "\n".join([
        "* sign of delvto", f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        ".param sg13g2_lv_pmos_dw_mm=0 sg13g2_lv_pmos_dl_mm=0 sg13g2_lv_pmos_factuo_mm=0",
        ".options seed=5", "vs s 0 0.9", "vg g 0 0.45", "vd d 0 0.45", "vup up g 0.005",
        "x0 d g s s sg13_lv_pmos w=2u l=0.13u mm_ok=0", "x1 d g s s sg13_lv_pmos w=2u l=0.13u",
        "x2 d up s s sg13_lv_pmos w=2u l=0.13u mm_ok=0"])
    control = "op\nshow n.x1.nsg13_lv_pmos : delvto\nprint @n.x0.nsg13_lv_pmos[ids] @n.x1.nsg13_lv_pmos[ids] @n.x2.nsg13_lv_pmos[ids]"
    text = ngspice.run_control(tmp_path / "sign", circuit, control)
    drawn = [float(line.split()[-1]) for line in text.splitlines() if line.split()[:1] == ["delvto"]]
    nominal, shifted, higher = ngspice.read_printed(text, ["@n.x0.nsg13_lv_pmos[ids]", "@n.x1.nsg13_lv_pmos[ids]", "@n.x2.nsg13_lv_pmos[ids]"])
    assert len(drawn) == 1 and drawn[0] != 0
    per_volt = (higher - nominal) / 0.005
    assert (shifted - nominal) / per_volt == pytest.approx(drawn[0], rel=0.1)


# RUNS

def fake_runner(tmp_path, jobs=1):
    return detect_study.Runner(FAKE, ROOT / "design/bsamp.toml", tmp_path / "build", tmp_path / "work", jobs, log=lambda text: None)


def test_rest_and_run_from_rest_on_a_stand_in(tmp_path):
    runner = fake_runner(tmp_path)
    high, low = (runner.rest(detect_study.NOMINAL, state) for state in ("high", "low"))
    assert high["holds"] and low["holds"] and high["vi_rest_v"] > 0.9 and low["vi_rest_v"] < 0.1
    assert not runner.carrier(detect_study.NOMINAL, "low", 130) and runner.carrier(detect_study.NOMINAL, "low", 136)
    sweep = runner.sweep(detect_study.NOMINAL)
    assert sweep["vsw1_v"] == pytest.approx(5.15 / 11, abs=1e-4)


def test_a_row_whose_device_is_missing_is_listed_as_not_run(tmp_path):
    results, missing = detect_study.study(fake_runner(tmp_path), only=["ma1n_delvto_device_p1"])
    assert [result.row.key for result in results] == ["nominal"]
    assert results[0].thresholds["high"].mv == pytest.approx(33.5) and results[0].thresholds["low"].mv == pytest.approx(33.5)
    assert len(missing) == 1 and missing[0].startswith("ma1n_delvto_device_p1 (") and "found 0 instances" in missing[0]


def test_an_unknown_row_fails(tmp_path):
    with pytest.raises(DetectStudyError, match="no such row: ma1n_delvto_device_p2"):
        detect_study.study(fake_runner(tmp_path), only=["ma1n_delvto_device_p2"])


def test_a_cached_run_is_not_repeated_and_a_missing_one_is_not_invented(tmp_path):
    runner = fake_runner(tmp_path)
    runner.carrier(detect_study.NOMINAL, "high", 136)
    again = fake_runner(tmp_path)
    again.cached_only = True
    assert again.carrier(detect_study.NOMINAL, "high", 136)
    with pytest.raises(detect_study.CachedOnly):
        again.carrier(detect_study.NOMINAL, "high", 137)


def test_a_run_that_prints_no_figure_or_nan_fails(tmp_path):
    runner = fake_runner(tmp_path)
    with pytest.raises(ngspice.SimulationError, match="no_such_figure was not printed"):
        runner.simulate(detect_study.BENCH, FAKE.read_text(), {"rest": 1}, ["vi_rest_v", "no_such_figure"])
    with pytest.raises(ngspice.SimulationError, match="toggles: the printed value is not a number"):
        runner.simulate(CASES / "study_nan.sp", FAKE.read_text(), {}, ["toggles"])
    assert not list((tmp_path / "build").rglob("*.json"))


def test_the_study_decks_end_with_the_simulated_time_block():
    reference = (ROOT / "benches/threshold.sp").read_text()
    block = reference[reference.index("* SIMULATED TIME"):]
    for deck in (detect_study.BENCH, detect_study.SWEEP):
        assert deck.read_text().endswith(block)


# TABLE

def line(device, draw, scope, sigmas, high, low, rest_high, rest_low):
    return detect_study.Line(device, draw, scope, 6, sigmas, sigmas, "mV", {"high": high, "low": low}, {"high": "", "low": ""},
                             {"high": rest_high, "low": rest_low}, {"high": 10.0, "low": -9.6}, 492.0, 892.0, 536.0)


def test_the_largest_loss_of_the_low_state_is_found_in_either_order():
    nominal = line("nominal", "none", "", 0, 34.0, 30.0, 12.0, -7.6)
    smaller = line("ma1n", "dl", "device", -1, 34.0, 27.0, 12.0, -6.5)
    larger = line("mrn", "delvto", "device", 1, 34.0, 24.0, 12.0, -6.0)
    for order in ((smaller, larger), (larger, smaller)):
        worst, loss = detect_study.largest_loss([nominal, *order])
        assert worst is larger and loss(worst) == pytest.approx(1.6 / 7.6)


def test_the_loss_counts_the_rest_distance_where_it_falls_more_than_the_threshold():
    nominal = line("nominal", "none", "", 0, 34.0, 30.0, 12.0, -7.6)
    threshold = line("ma1n", "dl", "device", -1, 34.0, 27.0, 12.0, -7.0)
    distance = line("mrn", "delvto", "device", 1, 34.0, 29.0, 12.0, -3.0)
    for order in ((threshold, distance), (distance, threshold)):
        worst, _ = detect_study.largest_loss([nominal, *order])
        assert worst is distance


def test_a_lost_state_takes_all_of_its_range():
    nominal = line("nominal", "none", "", 0, 34.0, 30.0, 12.0, -7.6)
    lost = detect_study.Line("mrn", "delvto", "device", 2, 1, 1, "mV", {"high": 34.0, "low": 0.0}, {"high": "", "low": detect_study.NO_REST},
                             {"high": 12.0, "low": 0.0}, {"high": 10.0, "low": 0.0}, 492.0, 892.0, 536.0)
    large = line("ma1n", "dl", "device", -1, 34.0, 5.0, 12.0, -1.0)
    for order in ((lost, large), (large, lost)):
        worst, loss = detect_study.largest_loss([nominal, *order])
        assert worst is lost and loss(worst) == 1.0


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(DetectStudyError, match="no such file"):
        detect_study.read(tmp_path / "where.csv")


def written(tmp_path, replace=None):
    text = detect_study.TABLE.read_text() if detect_study.TABLE.is_file() else None
    if text is None:
        pytest.fail(f"{detect_study.TABLE} is missing; `make detect-study` writes it")
    if replace:
        text = text.replace(*replace, 1)
    path = tmp_path / "where.csv"
    path.write_text(text)
    return path


def test_a_garbled_or_foreign_table_fails(tmp_path):
    nominal_line = detect_study.TABLE.read_text().split("\n")[2]
    with pytest.raises(DetectStudyError, match="a figure can't be read"):
        detect_study.read(written(tmp_path, (nominal_line, nominal_line.replace(",", ",x", 7))))
    with pytest.raises(DetectStudyError, match="is not a number"):
        fields = nominal_line.split(",")
        fields[7] = "nan"
        detect_study.read(written(tmp_path, (nominal_line, ",".join(fields))))
    with pytest.raises(DetectStudyError, match="fields where"):
        detect_study.read(written(tmp_path, (nominal_line, nominal_line + ",1")))
    with pytest.raises(DetectStudyError, match="first line"):
        detect_study.read(written(tmp_path, (detect_study.MADE_BY, "# made by hand at ")))


def test_a_scratch_table_that_names_no_change_fails(tmp_path):
    text = written(tmp_path).read_text()
    (tmp_path / "where_longer.csv").write_text(text)
    with pytest.raises(DetectStudyError, match="does not name a commit, a command and a change"):
        detect_study.scratch_tables(tmp_path)
    first, rest = text.split("\n", 1)
    (tmp_path / "where_longer.csv").write_text(f"{first}; ma1n at twice its L\n{rest}")
    (label, change, made_by, lines), = detect_study.scratch_tables(tmp_path)
    assert (label, change) == ("longer", "ma1n at twice its L") and "`azomid detect-study --jobs 3" in made_by and lines[0].draw == "none"


def test_the_report_block_lies_between_its_markers(tmp_path):
    report = tmp_path / "detect_mc.md"
    report.write_text(f"# Detect\n\nbefore\n{detect_study.BEGIN}\nold\n{detect_study.END}\nafter\n")
    detect_study.write_block(report, "new")
    assert report.read_text() == f"# Detect\n\nbefore\n{detect_study.BEGIN}\nnew\n{detect_study.END}\nafter\n"
    report.write_text("# Detect\n")
    with pytest.raises(DetectStudyError, match="markers"):
        detect_study.write_block(report, "new")


# HAND CALCULATION

def test_the_shift_of_ma1n_delvto_matches_the_planted_offset_slope_and_the_tables():
    lines = detect_study.read()
    nominal = lines[0]
    slopes = detect_study.slopes(lines, side=1.0)
    moved = detect_study.find(lines, "ma1n", "delvto", "device", 1.0)

    # MA1's operating point at its switching point, from the nominal row's sweep
    vsw, vx, nw = nominal.vsw1_mv / 1e3, nominal.vx_sw1_mv / 1e3, nominal.nw_sw1_mv / 1e3
    nmos, pmos = tables.load("sg13_lv_nmos", "tt"), tables.load("sg13_lv_pmos", "tt")
    core = sizes()["bsamp_core"]
    gm_n = nmos.at("gm_id_v", 0.13, vsw, vsw) * nmos.at("id_ua_um", 0.13, vsw, vsw) * core["ma1n"]["w"]
    gm_p = pmos.at("gm_id_v", 0.13, vx - vsw, vx - vsw, vx - nw) * pmos.at("id_ua_um", 0.13, vx - vsw, vx - vsw, vx - nw) * core["ma1p"]["w"]
    rise_mv = moved.move * gm_n / (gm_n + gm_p)

    # a +delvto raises the NMOS threshold and with it MA1's switching point, as a positive planted offset does
    assert moved.vsw1_mv - nominal.vsw1_mv == pytest.approx(rise_mv, rel=0.4)
    for state in ("high", "low"):
        hand = slopes[state] * rise_mv
        measured = moved.threshold[state] - nominal.threshold[state]
        assert 0.6 <= measured / hand <= 1.6, f"{state} state: {measured:+.2f} mV measured against {hand:+.2f} mV by hand"
