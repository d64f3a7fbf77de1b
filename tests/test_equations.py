import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from azomid import design, equations, fingers, ngspice, passives, tables

NMOS, PMOS = tables.DEVICES
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def block():
    return equations.Block("tt")


@pytest.fixture(scope="module")
def high(block):
    return block.rest("high")


@pytest.fixture(scope="module")
def low(block):
    return block.rest("low")


# STAGES

def hand_gain(corner, name, rail):
    """(gm_n + gm_p)/(gds_n + gds_p) of stage NAME at its switching point, from the tables and the finger table."""
    stage = next(stage for stage in equations.STAGES if stage.name == name)
    sizes = {**design.load(equations.SIZING, "bsamp_core")}
    vm = equations.Block(corner).switching_point(stage, rail)[0]
    top, well = rail.of(stage.rail), rail.of(stage.well)
    ratios = fingers.load()
    found = {}
    for device, table, vgs, vsb in ((stage.nmos, NMOS, vm, 0.0), (stage.pmos, PMOS, top - vm, top - well)):
        size = sizes[device]
        data = tables.load(table, corner)
        current = data.at("id_ua_um", size["l"], vgs, vgs, vsb) * size["w"] * ratios[(table, corner)].at(size["l"], size["w"] / size["ng"], vgs, vsb)
        gm = data.at("gm_id_v", size["l"], vgs, vgs, vsb) * current
        found[device] = (gm, gm / data.at("gm_gds", size["l"], vgs, vgs, vsb))
    (gm_n, gds_n), (gm_p, gds_p) = found[stage.nmos], found[stage.pmos]
    return (gm_n + gm_p) / (gds_n + gds_p)


def test_stage_gain_against_a_hand_sum(block, high):
    for name in ("ma1", "ma3"):
        assert block.stages(high.rail)[name]["gain"] == pytest.approx(hand_gain("tt", name, high.rail), rel=0.02)


def test_gain_sign_flip_fails_the_stage_gain_test(tmp_path):
    patch = ROOT / "tests/faults/gain_sign_flip.patch"
    assert "deliberate test bug" in patch.read_text().split("\n", 1)[0].lower()
    shutil.copytree(ROOT / "azomid", tmp_path / "azomid")
    (tmp_path / "tests").mkdir()
    for name in ("conftest.py", "test_equations.py"):
        shutil.copy(ROOT / "tests" / name, tmp_path / "tests" / name)
    for name in ("tables", "design", "signoff"):
        (tmp_path / name).symlink_to(ROOT / name)
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_equations.py::test_stage_gain_against_a_hand_sum"]
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    clean = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert clean.returncode == 0, clean.stdout[-2000:]
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    planted = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert planted.returncode == 1 and "1 failed" in planted.stdout, planted.stdout[-2000:]


def test_switching_point_balances_the_two_currents_by_hand(block, high):
    stage = equations.STAGES[0]
    vm = block.switching_point(stage, high.rail)[0]
    sizes = design.load(equations.SIZING, "bsamp_core")
    ratios = fingers.load()
    pull_down = tables.load(NMOS, "tt").at("id_ua_um", 0.13, vm, vm) * sizes["ma1n"]["w"] * ratios[(NMOS, "tt")].at(0.13, 1.0, vm)
    top = high.rail.vx - vm
    body = high.rail.vx - high.rail.nw
    pull_up = tables.load(PMOS, "tt").at("id_ua_um", 0.13, top, top, body) * sizes["ma1p"]["w"] * ratios[(PMOS, "tt")].at(0.13, 2.0, top, body)
    assert pull_down == pytest.approx(pull_up, rel=0.01)


def test_forward_bias_raises_the_switching_point(block, high):
    zero = equations.Rail(high.rail.vx, high.rail.vx, high.rail.vdd)
    assert block.switching_point(equations.STAGES[0], high.rail)[0] > block.switching_point(equations.STAGES[0], zero)[0] + 0.02


def test_pole_and_gain_at_a_frequency_by_hand(block, high):
    found = block.stages(high.rail)["ma2"]
    assert found["gain_at"] == pytest.approx(found["gain"] / math.sqrt(1 + (equations.CARRIER / found["pole"]) ** 2), rel=1e-9)
    assert block.stages(high.rail, 1e3)["ma2"]["gain_at"] == pytest.approx(found["gain"], rel=1e-4)


# RAILS AND GENERATOR

def test_nw_is_three_fifths_of_vx(block):
    nw, current = block.divider(0.99)
    assert nw == pytest.approx(0.6 * 0.99, rel=1e-9)
    each = 1360 * 50 / (0.5 - 0.08) + 2 * 80 / 0.5
    assert current == pytest.approx(0.99 / (5 * each), rel=1e-3)


def test_va_is_the_replica_current_times_rg(block, high):
    generator = high.generator
    rg = 1360 * 13 / (4 - 0.08) + 2 * 80 / 4
    assert generator.va == pytest.approx(generator.current * rg, rel=1e-3)
    assert generator.vh - generator.vm == pytest.approx(generator.vm - generator.vl, rel=1e-6)


def test_va_rises_with_the_code(block, high):
    values = [block.generator(high.rail.vx, high.rail.nw, code).va for code in range(4)]
    assert values == sorted(values) and values[0] < values[3] / 1.4


def test_header_drop_by_hand(block, high):
    vx, drop, margin = block.header(100e-6)
    table = tables.load(PMOS, "tt")
    size = design.load(equations.SIZING, "bsamp_core")["mph"]
    ratio = fingers.load()[(PMOS, "tt")].at(0.13, size["w"] / size["ng"], 1.0, 1.0 - 1.2)
    conductance = table.at("id_ua_um", 0.13, 0.05, 1.0, 1.0 - 1.2) * 1e-6 * size["w"] * ratio / 0.05
    assert drop == pytest.approx(100e-6 / conductance, rel=0.15)
    assert vx == pytest.approx(1.0 - drop) and margin > 0


def test_header_just_past_triode(block):
    table, _ = block._lookup("mph")
    overdrive = block.vdd - table.threshold(block.vdd - 1.2)
    edge = block.pmos("mph", 0.0, block.vdd - overdrive, block.vdd, 1.2)
    assert block.header(0.97 * edge)[2] > 0
    assert block.header(1.03 * edge)[2] < 0


# BIAS POINTS

def test_real_sizing_has_two_stable_points_and_one_unstable(block, high):
    points = block.intersections(high.rail, high.generator)
    assert [stable for _, _, stable in points] == [True, False, True]


def test_vh_shorted_to_vl_leaves_one_stable_point(block, high):
    vm = high.generator.vm
    shorted = equations.Generator(vm, vm, vm, high.generator.current, 1)
    points = block.intersections(high.rail, shorted)
    assert len(points) == 1 and points[0][2] and points[0][0] == pytest.approx(vm, abs=1e-4)


def test_rfb_of_zero_puts_the_stable_points_near_vm_plus_minus_va(block, high):
    normal = [vi for vi, _, stable in block.intersections(high.rail, high.generator) if stable]
    shorted = [vi for vi, _, stable in block.intersections(high.rail, high.generator, rfb=1e-3) if stable]
    assert len(shorted) == 2 and shorted[1] - shorted[0] > 1.4 * (normal[1] - normal[0])
    # the sub amplifier's legs drop the rest of Va once RB alone loads VS (ngspice at tt: VS at +30.0 and -32.8 mV)
    assert 0.5 * 2 * high.generator.va < shorted[1] - shorted[0] < 2 * high.generator.va


def test_the_two_states_sit_on_either_side_of_vm(high, low):
    assert high.vi > high.generator.vm > low.vi
    assert high.nodes["VO"] < 0.1 < 0.9 < low.nodes["VO"]


def sub_amplifier(corner, generator, vo, sizes, load):
    """The sub amplifier's devices between VH and VL with VO driven, and LOAD on VS."""
    def device(name, nets, model):
        return f"x{name} {nets} {model} w={sizes[name]['w']}u l={sizes[name]['l']}u ng={sizes[name]['ng']}"

    def resistor(name, ends):
        return f"x{name} {ends} 0 rhigh w={sizes[name]['w']}u l={sizes[name]['l']}u"

    return "\n".join([
        "* sub amplifier", f".lib cornerMOSlv.lib mos_{corner.process}", f".lib cornerRES.lib res_{corner.res}", f".temp {corner.temp:g}",
        f"vh vh 0 {generator.vh}", f"vl vl 0 {generator.vl}", f"vm vm 0 {generator.vm}", f"vdd vdd 0 {corner.vdd}", "vsn stby_n 0 1.2",
        f"vo vo 0 {vo}", device("mshc", "vh stby_n sh 0", NMOS), resistor("rsu", "sh su"), device("msp", "vs vo su vdd", PMOS),
        device("msn", "vs vo sd 0", NMOS), resistor("rsd", "sd sl"), device("mslc", "sl stby_n vl 0", NMOS), load])


@pytest.mark.parametrize("low, shift", [(False, -0.03), (False, 0.03), (True, 0.03), (True, -0.03)])
def test_sub_amplifier_branches_against_ngspice(tmp_path, low, shift):
    block = equations.Block("ss_cold")
    state = block.rest("high")
    generator, rail = state.generator, state.rail
    vo = rail.vx if low else 0.0
    vs = (generator.vl if low else generator.vh) + shift
    circuit = sub_amplifier(block.corner, generator, vo, design.load(equations.SIZING, "bsamp_core"), f"vs vs 0 {vs}")
    # ngspice's current of a source flows into its positive node, here the branches' net current into VS
    text = ngspice.run_control(tmp_path / "run", circuit, "op\nlet into = i(vs)\nprint into")
    simulated = ngspice.read_printed(text, ["into"])[0]
    predicted = block.branch_up(vs, vo, generator, rail) - block.branch_down(vs, vo, generator, rail)
    assert predicted == pytest.approx(simulated, rel=0.1)


@pytest.mark.parametrize("vo", [0.0, 1.0])
def test_sub_amplifier_with_rfb_shorted_against_ngspice(tmp_path, block, high, vo):
    sizes = design.load(equations.SIZING, "bsamp_core")
    rb = f"xrb vs vm 0 rhigh w={sizes['rb']['w']}u l={sizes['rb']['l']}u"
    text = ngspice.run_control(tmp_path / "run", sub_amplifier(block.corner, high.generator, vo, sizes, rb), "op\nlet level = v(vs) - v(vm)\nprint level")
    simulated = ngspice.read_printed(text, ["level"])[0]
    predicted = block.sub_output(vo, high.generator, high.rail, rfb=1e-3) - high.generator.vm
    assert predicted == pytest.approx(simulated, rel=0.1)


# THRESHOLD

def test_amplitude_just_below_and_just_above_the_threshold(block, high):
    trip = block.stages(high.rail)["mb1"]["vm"]
    threshold = block.threshold_from_rest(high, trip)
    for factor, toggles in ((0.97, False), (1.03, True)):
        outputs, _ = block.loop_run(high.rail, high.generator, high.vi, factor * threshold, high.nodes["VS"])
        assert block.toggling(outputs, trip)[0] is toggles


def test_toggling_reads_the_crossings_and_the_share_above():
    square = [1.0] * 16 + [0.0] * 48
    assert equations.Block.toggling(square, 0.5) == (True, pytest.approx(16 / 64))
    assert equations.Block.toggling([0.2] * 64, 0.5) == (False, 0.0)
    assert equations.Block.toggling([0.8] * 64, 0.5) == (False, 1.0)


def test_release_lies_where_the_burst_stops(block, high, low):
    states = {"high": high, "low": low}
    trip = block.stages(high.rail)["mb1"]["vm"]
    release = block.release(states, trip)
    assert block.burst(states, release * 1.02, trip) is not None
    assert block.burst(states, release * 0.95, trip) is None


def test_input_share_by_hand_at_low_frequency(block, high):
    share = block.input_share(high, 1e6, block.stages(high.rail, 1e6))
    rb, to_vs = block.resistance("rb"), block.resistance("rfb") + block.resistance("rsu")
    resistance = rb * to_vs / (rb + to_vs)
    assert share == pytest.approx(1 / abs(1 + 1 / (2j * math.pi * 1e6 * block.capacitance("cin") * resistance)), rel=0.02)


# PICKING THE WORSE

@pytest.mark.parametrize("high_value, low_value", [(1.0, 2.0), (2.0, 1.0)])
def test_greater_and_lesser_state_in_both_orders(high_value, low_value):
    assert equations.greater({"high": high_value, "low": low_value}) == 2.0
    assert equations.lesser({"high": high_value, "low": low_value}) == 1.0


def test_predict_takes_the_greater_current_and_the_worse_gain():
    figures = {figure.name: figure.value for figure in equations.predict("ff_hot")}
    assert figures["idd_ua"] == max(figures["idd_high_ua"], figures["idd_low_ua"])
    assert figures["gain_db"] == min(figures["gain_high_db"], figures["gain_low_db"])


# OFFSET

def test_offset_sensitivity_of_ma1_by_hand(block, high):
    vm = block.switching_point(equations.STAGES[0], high.rail)[0]
    top = high.rail.vx - vm
    # with the input tied to the output both VGS and VDS move, so each device's current moves by (gm + gds)/ID
    nmos, pmos = tables.load(NMOS, "tt"), tables.load(PMOS, "tt")
    where_n, where_p = (0.13, vm, vm), (0.13, top, top, high.rail.vx - high.rail.nw)
    slope_n = nmos.at("gm_id_v", *where_n) * (1 + 1 / nmos.at("gm_gds", *where_n))
    slope_p = pmos.at("gm_id_v", *where_p) * (1 + 1 / pmos.at("gm_gds", *where_p))
    found = equations.offset_sensitivities(block, high)
    assert found["ma1n"] == pytest.approx(1 / (slope_n + slope_p), rel=0.02)
    assert found["ma1p"] == pytest.approx(-1 / (slope_n + slope_p), rel=0.02)


def test_offset_sigma_from_delvto_by_hand(block, high):
    sigma = equations.offset_sigma(block, high)["delvto"]
    sensitivity = equations.offset_sensitivities(block, high)
    coefficients = equations.mismatch.coefficients()
    total = 0.0
    for name, slope in sensitivity.items():
        size = block.sizes[name]
        device = NMOS if name in equations.NMOS_NAMES else PMOS
        table, _ = block._lookup(name)
        gm_id = table.at("gm_id_v", *_bias(block, high, name))
        total += (slope * gm_id * coefficients[device].delvto / math.sqrt(size["w"] * size["l"])) ** 2
    assert sigma == pytest.approx(math.sqrt(total), rel=1e-6)
    assert 2e-3 < sigma < 6e-3


def _bias(block, state, name):
    rail, generator = state.rail, state.generator
    if name.startswith("ma1"):
        vm = block.switching_point(equations.STAGES[0], rail)[0]
        return (vm, vm, 0.0) if name == "ma1n" else (rail.vx - vm, rail.vx - vm, rail.vx - rail.nw)
    source_n = generator.current * block.resistance("rsn")
    source_p = rail.vx - generator.current * block.resistance("rsp")
    if name in equations.NMOS_NAMES:
        return generator.vm - source_n, generator.vl - source_n, source_n
    return source_p - generator.vm, source_p - generator.vh, source_p - rail.nw


# LOOKUPS

def test_fast_lookup_against_the_table(block):
    table = tables.load(NMOS, "ss_cold")
    fast = equations.lookup(NMOS, "ss_cold", 0.13)
    for vgs, vds, vsb in ((0.45, 0.5, 0.0), (0.62, 0.33, 0.3), (0.3, 0.75, 0.6)):
        assert fast.current(vgs, vds, vsb) == pytest.approx(table.at("id_ua_um", 0.13, vds, vgs, vsb), rel=0.01)


def test_current_below_fifty_mv_against_ngspice(tmp_path):
    fast = equations.lookup(NMOS, "ss_cold", 0.13)
    for vgs in (0.35, 0.8):
        direct = tables.device_point(NMOS, "ss_cold", 1.0, 1, point=(0.13, 0.01, vgs), folder=tmp_path / f"point_{vgs}")
        assert fast.current(vgs, 0.01) == pytest.approx(direct["id_ua_um"], rel=0.15)


@pytest.mark.parametrize("corner, width, vsb", [("tt", 4.0, 0.0), ("ss_cold", 4.8, 0.5)])
def test_finger_ratio_against_a_direct_operating_point(tmp_path, corner, width, vsb):
    # 4.8 um lies between the table's widths and 0.5 V between its VSB points
    ratio = fingers.load()[(NMOS, corner)].at(0.13, width, 0.6, vsb)
    direct = tables.device_point(NMOS, corner, width, 1, vsb=vsb, folder=tmp_path / "wide")["id_ua_um"]
    unit = tables.device_point(NMOS, corner, 1.0, 1, vsb=vsb, folder=tmp_path / "unit")["id_ua_um"]
    assert ratio == pytest.approx(direct / unit, rel=0.03)
    assert fingers.load()[(PMOS, "ss_cold")].at(0.13, 1.0, 0.4, 0.4) == pytest.approx(1.0)


# BAD INPUTS

def test_missing_tables_fail(tmp_path):
    with pytest.raises(passives.PassivesError, match="no such table"):
        equations.Block("tt", folder=tmp_path)
    shutil.copy(ROOT / "tables/passives.csv", tmp_path)
    with pytest.raises(tables.TableError, match="no such table"):
        equations.Block("tt", folder=tmp_path)


def test_garbled_finger_table_fails(tmp_path):
    lines = (ROOT / "tables/fingers.csv").read_text().split("\n")
    lines[5] = lines[5].replace(",", ";", 2)
    (tmp_path / "fingers.csv").write_text("\n".join(lines))
    with pytest.raises(fingers.FingerError, match="garbled"):
        fingers.load(tmp_path / "fingers.csv")


def test_garbled_sizing_fails(sizing_copy):
    sizing_copy.write_text(sizing_copy.read_text().replace("[bsamp_core.ma1n]\nw = 6.0", "[bsamp_core.ma1n]\nw = \"six\""))
    with pytest.raises(design.SizingError, match="ma1n.w"):
        equations.Block("tt", sizing=sizing_copy)


def test_kit_nokit_fails(sizing_copy):
    with pytest.raises(equations.EquationError, match="nokit"):
        equations.Block("tt", kit="nokit")
    sizing_copy.write_text(sizing_copy.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(design.SizingError, match="nokit"):
        equations.Block("tt", sizing=sizing_copy)


def test_unknown_corner_fails():
    with pytest.raises(equations.EquationError, match="nocorner"):
        equations.Block("nocorner")


def test_query_outside_the_body_axis_fails():
    with pytest.raises(equations.EquationError, match="outside the table"):
        equations.lookup(NMOS, "tt", 0.13).current(0.5, 0.5, 0.85)


def test_predict_prints_one_line_a_figure(capsys):
    from azomid.cli import main
    assert main(["predict", "--corner", "ss_cold"]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names)) and {"vth_rest_high_mv", "vth_rest_low_mv", "idd_ua", "gain_db", "va_mv", "stable_points"} <= set(names)
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)
    assert main(["predict", "--corner", "nocorner"]) == 1
