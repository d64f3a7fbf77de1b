import re
import shutil

import numpy as np
import pytest

from azomid import ngspice, tables

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


@pytest.fixture(scope="module")
def nmos_tt():
    return tables.load(NMOS, "tt")


# TABLES ON FILE

@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("corner", tables.CORNERS)
def test_every_table_reads_and_names_this_kit(device, corner):
    table = tables.load(device, corner)
    stamp = ngspice.kit_stamp(tables.KIT_FILES)
    assert table.head.startswith(tables.MADE_BY + stamp), "the table was made from another kit; run `make tables`"
    assert f"{device} at {corner} " in table.head


def test_grid_point_returns_the_table_value(nmos_tt):
    row = tables.LENGTHS.index(0.26)
    column = tables.VDS.index(0.75)
    for quantity in tables.QUANTITIES:
        expected = nmos_tt.grid[quantity][row, column, 45]
        assert nmos_tt.at(quantity, 0.26, 0.75, 0.45) == pytest.approx(expected, rel=1e-9)


def test_pmos_is_tabulated_as_magnitudes():
    table = tables.load(PMOS, "tt")
    assert np.all(table.grid["id_ua_um"] > 0) and np.all(table.grid["gm_id_v"] > 0)
    assert table.at("id_ua_um", 0.13, 1.0, 1.2) > 100 * table.at("id_ua_um", 0.13, 1.0, 0.2)


@pytest.mark.parametrize("where", [
    (0.13, 0.5, -0.001), (0.13, 0.5, 1.201),
    (0.129, 0.5, 0.6), (1.001, 0.5, 0.6),
    (0.13, 0.049, 0.6), (0.13, 1.001, 0.6),
])
def test_just_past_each_edge_raises(nmos_tt, where):
    with pytest.raises(tables.TableError, match="outside the table"):
        nmos_tt.at("gm_id_v", *where)


def test_edges_themselves_answer(nmos_tt):
    for where in ((0.13, 0.05, 0.0), (1.0, 1.0, 1.2)):
        assert nmos_tt.at("gm_gds", *where) > 0


def test_unknown_quantity_raises(nmos_tt):
    with pytest.raises(tables.TableError, match="unknown quantity"):
        nmos_tt.at("vth", 0.13, 0.5, 0.6)


def test_grid_is_the_slice_at_zero_vsb(nmos_tt):
    assert nmos_tt.grid["gm_gds"].shape == (len(tables.LENGTHS), len(tables.VDS), len(tables.vgs_grid()))
    assert nmos_tt.grids["gm_gds"].shape == (len(tables.BODY[NMOS]),) + nmos_tt.grid["gm_gds"].shape
    assert np.array_equal(nmos_tt.grids["id_ua_um"][0], nmos_tt.grid["id_ua_um"])
    assert list(tables.load(PMOS, "tt").body) == [-0.6, -0.4, -0.2, 0.0, 0.2, 0.4]


@pytest.mark.parametrize("device", tables.DEVICES)
def test_just_past_each_end_of_vsb_raises(device):
    table = tables.load(device, "tt")
    for vsb in (table.body[0] - 0.001, table.body[-1] + 0.001):
        with pytest.raises(tables.TableError, match="outside the table"):
            table.at("id_ua_um", 0.13, 0.5, 0.6, vsb)


def test_grid_point_at_nonzero_vsb_returns_the_csv_value():
    table = tables.load(PMOS, "tt")
    line = next(line for line in table.path.read_text().split("\n") if line.startswith("-0.2,0.26,0.75,0.45,"))
    for quantity, value in zip(tables.QUANTITIES, line.split(",")[4:]):
        assert table.at(quantity, 0.26, 0.75, 0.45, -0.2) == pytest.approx(float(value), rel=1e-9)


def test_body_bias_moves_the_current():
    pmos, nmos = tables.load(PMOS, "tt"), tables.load(NMOS, "tt")
    forward = pmos.at("id_ua_um", 0.13, 0.5, 0.45, 0.4) / pmos.at("id_ua_um", 0.13, 0.5, 0.45)
    reverse = nmos.at("id_ua_um", 0.13, 0.5, 0.45, 0.4) / nmos.at("id_ua_um", 0.13, 0.5, 0.45)
    assert 1.5 < forward < 6
    assert 1 / 6 < reverse < 1 / 1.5


def test_lookup_at_gm_id(nmos_tt):
    row, column = tables.LENGTHS.index(0.5), tables.VDS.index(0.5)
    gm_id = nmos_tt.grid["gm_id_v"][row, column, 70]
    assert nmos_tt.vgs_at_gm_id(gm_id, 0.5, 0.5) == pytest.approx(0.70, abs=1e-4)
    assert nmos_tt.at_gm_id("id_ua_um", gm_id, 0.5, 0.5) == pytest.approx(nmos_tt.grid["id_ua_um"][row, column, 70], rel=1e-3)
    low = nmos_tt.grid["gm_id_v"][row, column, -1]
    with pytest.raises(tables.TableError, match="outside the table"):
        nmos_tt.at_gm_id("gm_gds", low * 0.99, 0.5, 0.5)
    with pytest.raises(tables.TableError, match="outside the table"):
        nmos_tt.at_gm_id("gm_gds", 40.0, 0.5, 0.5)


def test_gm_against_the_slope_of_the_tabulated_current(nmos_tt):
    row, column = tables.LENGTHS.index(0.18), tables.VDS.index(0.5)
    current = nmos_tt.grid["id_ua_um"][row, column]
    slope = (current[61] - current[59]) / 0.02
    assert nmos_tt.grid["gm_id_v"][row, column, 60] * current[60] == pytest.approx(slope, rel=0.01)


# FAILURES

def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no such table"):
        tables.load(NMOS, "tt", tmp_path)


def test_garbled_row_fails(tmp_path):
    text = tables.table_path(NMOS, "tt").read_text().split("\n")
    text[500] = text[500].replace(",", ",x", 1)
    (tmp_path / f"{NMOS}_tt.csv").write_text("\n".join(text))
    with pytest.raises(tables.TableError, match="line 501 is garbled"):
        tables.load(NMOS, "tt", tmp_path)


def test_short_or_foreign_table_fails(tmp_path):
    text = tables.table_path(NMOS, "tt").read_text().split("\n")
    (tmp_path / f"{NMOS}_tt.csv").write_text("\n".join(text[:-10]))
    with pytest.raises(tables.TableError, match="do not cover the grid"):
        tables.load(NMOS, "tt", tmp_path)
    (tmp_path / f"{NMOS}_tt.csv").write_text("\n".join(["# made by hand"] + text[1:]))
    with pytest.raises(tables.TableError, match="first line"):
        tables.load(NMOS, "tt", tmp_path)


def test_missing_slice_or_row_out_of_order_fails(tmp_path):
    text = tables.table_path(PMOS, "tt").read_text().split("\n")
    copy = tmp_path / f"{PMOS}_tt.csv"
    copy.write_text("\n".join(line for line in text if not line.startswith("0.2,")))
    with pytest.raises(tables.TableError, match="do not cover the grid"):
        tables.load(PMOS, "tt", tmp_path)
    text[700], text[701] = text[701], text[700]
    copy.write_text("\n".join(text))
    with pytest.raises(tables.TableError, match="do not cover the grid"):
        tables.load(PMOS, "tt", tmp_path)


def test_unknown_corner_and_device_fail():
    with pytest.raises(tables.TableError, match="unknown corner 'nocorner'"):
        tables.load(NMOS, "nocorner")
    with pytest.raises(tables.TableError, match="unknown device"):
        tables.load("sg13_hv_nmos", "tt")


def test_kit_nokit_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        tables.build(corners=("tt",), devices=(NMOS,), build_folder=tmp_path / "build", folder=tmp_path, kit="nokit")
    assert not list(tmp_path.glob("*.csv"))


def test_deck_that_fails_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "circuit", lambda device, corner: "* broken\n.lib cornerMOSlv.lib mos_nocorner\nvg g 0 0\nvd d 0 0")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        tables.build(corners=("tt",), devices=(NMOS,), build_folder=tmp_path / "build", folder=tmp_path)
    assert not list(tmp_path.glob("*.csv"))


def test_short_sweep_file_fails(tmp_path):
    folder = tmp_path / "run"
    tables.run(NMOS, "tt", build=tmp_path)
    shutil.copytree(tmp_path / f"{NMOS}_tt", folder)
    sweep = folder / tables.sweep_name(1, 2)
    lines = sweep.read_text().split("\n")
    sweep.write_text("\n".join(lines[:-5]))
    with pytest.raises(tables.TableError, match="rows where 121 of"):
        tables.rows_of_run(folder, NMOS)
    sweep.write_text("\n".join(lines).replace("e-", "q-", 1))
    with pytest.raises(tables.TableError):
        tables.rows_of_run(folder, NMOS)


def test_rebuild_reproduces_every_table(tmp_path):
    written = tables.build(jobs=2, build_folder=tmp_path / "build", folder=tmp_path)
    assert len(written) == len(tables.DEVICES) * len(tables.CORNERS)
    for path in written:
        assert path.read_text() == (tables.TABLES / path.name).read_text(), f"{path.name} differs from the kit's; run `make tables`"


def test_rebuild_reproduces_the_finger_table(tmp_path):
    from azomid import fingers
    path = fingers.build(jobs=2, build_folder=tmp_path / "build", path=tmp_path / "fingers.csv")
    assert path.read_text() == fingers.PATH.read_text(), "fingers.csv differs from the kit's; run `make tables`"


# SECOND SIMULATIONS

SCALING_MISS = {
    (NMOS, "id_ua_um"), (NMOS, "gm_id_v"), (NMOS, "cgg_ff_um"),
    (PMOS, "id_ua_um"), (PMOS, "gm_gds"), (PMOS, "cgg_ff_um"),
}


def _scaling_cases():
    for device in tables.DEVICES:
        for quantity in ("id_ua_um", "gm_id_v", "gm_gds", "cgg_ff_um"):
            marks = []
            if (device, quantity) in SCALING_MISS:
                marks = [pytest.mark.xfail(strict=True, reason=f"listed miss azomid:miss:table_scaling:{device}")]
            yield pytest.param(device, quantity, marks=marks, id=f"{device}-{quantity}")


@pytest.fixture(scope="module")
def four_in_two(tmp_path_factory):
    folder = tmp_path_factory.mktemp("point")
    return {device: tables.device_point(device, "tt", 4.0, 2, folder=folder / device) for device in tables.DEVICES}


@pytest.mark.parametrize("device, quantity", list(_scaling_cases()))
def test_four_um_in_two_fingers_scaled(four_in_two, device, quantity):
    table = tables.load(device, "tt")
    assert four_in_two[device][quantity] == pytest.approx(table.at(quantity, *tables.POINT), rel=0.02)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_four_um_in_one_micron_fingers_scaled(tmp_path, device):
    table = tables.load(device, "tt")
    found = tables.device_point(device, "tt", 4.0, 4, folder=tmp_path)
    for quantity in ("id_ua_um", "gm_id_v", "gm_gds"):
        assert found[quantity] == pytest.approx(table.at(quantity, *tables.POINT), rel=0.02)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_off_grid_vsb_against_an_operating_point(tmp_path, device):
    table = tables.load(device, "tt")
    found = tables.device_point(device, "tt", 1.0, 1, point=(0.13, 0.5, 0.5), folder=tmp_path, vsb=0.3)
    assert found["id_ua_um"] == pytest.approx(table.at("id_ua_um", 0.13, 0.5, 0.5, 0.3), rel=0.02)
    assert found["gm_id_v"] == pytest.approx(table.at("gm_id_v", 0.13, 0.5, 0.5, 0.3), rel=0.02)


def test_forward_drain_junction_is_left_out_of_the_current(tmp_path):
    # at ss_hot the junction carries two thirds of the channel current at this point
    corner = ngspice.corner("ss_hot")
    name = "@n.xm1.nsg13_lv_pmos[ids]"
    text = ngspice.run_control(tmp_path, "\n".join([
        "* pmos with its drain junction forward biased",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        "vd d 0 -0.05",
        "vb b 0 -0.4",
        "xm1 d 0 0 b sg13_lv_pmos w=1u l=1u ng=1",
    ]), f"op\nprint {name}")
    channel = ngspice.read_printed(text, [name])[0] * 1e6
    assert tables.forward_junction(PMOS, 0.4, 0.05)
    assert tables.load(PMOS, "ss_hot").at("id_ua_um", 1.0, 0.05, 0.0, 0.4) == pytest.approx(channel, rel=0.01)


def _ac_capacitances(folder, device):
    """Cgg from a run that drives the gate, and Cgd and Cdd from one that drives the drain, in fF."""
    sign = 1 if device == NMOS else -1
    text = ngspice.run_control(folder, "\n".join([
        "* capacitances of one device",
        ".lib cornerMOSlv.lib mos_tt",
        f"vg g 0 dc {sign * 0.6} ac 0",
        f"vd d 0 dc {sign * 0.5} ac 0",
        f"xm1 d g 0 0 {device} w=1u l=0.13u ng=1",
    ]), "\n".join([
        "alter vg ac = 1", "ac lin 1 1e6 1e6", "print -imag(i(vg))/(2*pi*1e6)",
        "alter vg ac = 0", "alter vd ac = 1", "ac lin 1 1e6 1e6", "print imag(i(vg))/(2*pi*1e6)", "print -imag(i(vd))/(2*pi*1e6)",
    ]))
    values = [float(value) * 1e15 for value in re.findall(r"^\S*imag\S* = (\S+)", text, re.M)]
    assert len(values) == 3, text[-500:]
    return dict(zip(("cgg_ff_um", "cgd_ff_um", "cdd_ff_um"), values))


@pytest.mark.parametrize("device", tables.DEVICES)
def test_capacitances_against_ac_runs(tmp_path, device):
    found = _ac_capacitances(tmp_path, device)
    table = tables.load(device, "tt")
    for quantity, value in found.items():
        assert value == pytest.approx(table.at(quantity, *tables.POINT), rel=0.02), quantity


@pytest.mark.parametrize("device", tables.DEVICES)
def test_output_conductance_against_a_drain_sweep(tmp_path, device):
    sign = 1 if device == NMOS else -1
    l_um, vds, vgs = tables.POINT
    text = ngspice.run_control(tmp_path, "\n".join([
        "* output conductance of one device",
        ".lib cornerMOSlv.lib mos_tt",
        f"vg g 0 {sign * vgs}",
        f"vd d 0 {sign * vds}",
        "vm d d1 0",
        f"xm1 d1 g 0 0 {device} w=1u l={l_um}u ng=1",
    ]), f"dc vd {sign * (vds - 0.005)} {sign * (vds + 0.005)} {sign * 0.005}\nprint i(vm)")
    currents = [abs(float(value)) for value in re.findall(r"^\d+\s+\S+\s+(\S+)", text, re.M)]
    assert len(currents) == 3, text[-500:]
    gds = (currents[2] - currents[0]) / 0.01
    table = tables.load(device, "tt")
    gm = table.at("gm_id_v", *tables.POINT) * currents[1]
    assert gm / gds == pytest.approx(table.at("gm_gds", *tables.POINT), rel=0.02)


def _from_tables(corner_name):
    return tables.switching_point(tables.load(NMOS, corner_name), tables.load(PMOS, corner_name), 10.0, 20.0, 0.13, 1.0)


SINGLE_FINGERS = pytest.mark.xfail(strict=True, reason="listed miss azomid:miss:table_inverter_single_finger")


@pytest.mark.parametrize("fingers", [(10, 20), pytest.param((1, 1), marks=SINGLE_FINGERS)], ids=["one_micron_fingers", "single_fingers"])
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_inverter_against_a_direct_sweep(tmp_path, corner, fingers):
    vm, crowbar = _from_tables(corner)
    swept_vm, swept_crowbar = tables.inverter_sweep(tmp_path, corner, 10.0, 20.0, *fingers)
    assert vm == pytest.approx(swept_vm, abs=0.005)
    assert crowbar == pytest.approx(swept_crowbar, rel=0.10)


def test_switching_point_without_a_crossing_fails(nmos_tt):
    pmos = tables.load(PMOS, "tt")
    with pytest.raises(tables.TableError, match="no switching point"):
        tables.switching_point(nmos_tt, pmos, 1e5, 1e-3, 0.13, 1.0)


def test_gm_id_lookup_keeps_to_the_falling_branch():
    table = tables.load(NMOS, "ss_cold")
    row, column = tables.LENGTHS.index(0.26), tables.VDS.index(0.5)
    curve = table.grid["gm_id_v"][row, column]
    top = int(np.argmax(curve[10:])) + 10
    assert curve[:10].max() > curve[top], "the leakage-bound points should reach above the branch top here"
    with pytest.raises(tables.TableError, match="outside the table"):
        table.vgs_at_gm_id(curve[:10].max(), 0.26, 0.5)
    assert table.vgs_at_gm_id(curve[top + 5], 0.26, 0.5) == pytest.approx(table.vgs[top + 5], abs=1e-4)
