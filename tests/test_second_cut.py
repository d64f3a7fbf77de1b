import pytest

from azomid import ngspice, second_cut


def log_of(values):
    lines = []
    for state in second_cut.STATES:
        for name, value in zip(second_cut.names(state), values[state]):
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def state_values(rest, release, current):
    return [rest, release, 30.0, 560.0, 540.0, 995.0, 600.0, 0.0, current]


def found_with(first, second):
    kind = {"tt": {"high": dict(zip(second_cut.FIGURES, state_values(*first))), "low": dict(zip(second_cut.FIGURES, state_values(*second)))}}
    return {"schematic": kind}


def test_figures_read_from_the_log():
    log = log_of({"high": state_values(34, 35, 60.5), "low": state_values(36, 31, 61.0)})
    found = second_cut.figures(log)
    assert found["high"]["vth_rest"] == 34 and found["low"]["vth_release"] == 31 and found["low"]["idd"] == 61.0


def test_missing_or_garbled_figure_fails():
    log = log_of({"high": state_values(34, 35, 60.5), "low": state_values(36, 31, 61.0)})
    with pytest.raises(ngspice.SimulationError, match="vth_rest_low_mv was not printed"):
        second_cut.figures(log.replace("vth_rest_low_mv", "vth_rest_lo_mv"))
    with pytest.raises(ngspice.SimulationError, match="can't be parsed"):
        second_cut.figures(log.replace("idd_high_ua = 60.5", "idd_high_ua = 60.5u"))


@pytest.mark.parametrize("first, second", [((34, 35, 60.5), (36, 29, 70.0)), ((36, 29, 70.0), (34, 35, 60.5))])
def test_worst_in_both_orders(first, second):
    assert second_cut.worst(found_with(first, second), "schematic") == (29, 36, 70.0)


@pytest.mark.parametrize("low, high, window, target", [
    (25, 60, "inside the row", "outside the target"),
    (24.9, 40, "outside the row", "outside the target"),
    (30, 60.1, "outside the row", "outside the target"),
    (30, 42, "inside the row", "inside the target"),
    (29.9, 42, "inside the row", "outside the target"),
    (30, 42.1, "inside the row", "outside the target"),
])
def test_verdict_just_past_each_limit(low, high, window, target):
    text = second_cut.verdict(low, high, 100.0)
    assert window.replace(" the row", " the row's") in text and target in text


def test_report_between_its_markers(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("# Notes\n\n<!-- second-cut figures -->\nold\n<!-- end of second-cut figures -->\n\nAfter.\n")
    second_cut.write(path, "new")
    assert path.read_text() == "# Notes\n\n<!-- second-cut figures -->\nnew\n<!-- end of second-cut figures -->\n\nAfter.\n"
    path.write_text("# Notes without markers\n")
    with pytest.raises(ngspice.SimulationError, match="markers"):
        second_cut.write(path, "new")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such netlist"):
        second_cut.study(tmp_path, tmp_path / "absent.spice", tmp_path / "runs", 1)


@pytest.mark.parametrize("first, second, missed", [
    ((34, 35, 60.5), (36, 29, 70.0), []),
    ((24.9, 35, 60.5), (36, 29, 70.0), [("tt", 24.9, 36)]),
    ((36, 29, 70.0), (34, 60.1, 60.5), [("tt", 29, 60.1)]),
])
def test_crossing_misses_just_past_each_limit(first, second, missed):
    found = found_with(first, second)
    assert second_cut.misses({"crossings": found["schematic"]}, "crossings") == missed


def test_crossings_without_netlists_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such netlist"):
        second_cut.crossings(tmp_path, tmp_path / "runs", 1)


def both_kinds(extracted, schematic):
    """Results of one corner, tt, on each kind of netlist; each argument gives (rest, release, current) for both states."""
    found = {}
    for kind, values in (("extracted", extracted), ("schematic", schematic)):
        found[kind] = {"tt": {"high": dict(zip(second_cut.FIGURES, state_values(*values))),
                              "low": dict(zip(second_cut.FIGURES, state_values(*values)))}}
        found[kind]["tt"]["seconds"] = 300.0
    return found


def test_extracted_figures_stand_first_with_the_schematic_in_parentheses():
    lines = second_cut.beside(both_kinds((41, 80, 18.2), (31, 31, 18.5)))
    assert lines[2] == "| tt | high | 30.0 (30.0) | +20.0 (+20.0) | 540.0 (540.0) | 995.0 (995.0) | 600.0 (600.0) | 41 (31) | 80 (31) | 18.2 (18.5) |"
    assert len(lines) == 4


def test_wiring_table_reads_each_chain_net_under_its_instance():
    pairs = {}
    for index, net in enumerate(second_cut.CHAIN):
        name = net if net == "VOUT" else "XCORE_" + net
        pairs[tuple(sorted((name, "VSS")))] = 1.0 + index
        pairs[tuple(sorted((name, "VX")))] = 0.5
    pairs[("VDD", "VSS")] = 9.0
    lines = second_cut.wiring_table(pairs)
    assert lines[2] == "| VI | 1.50 | 1.00 | 0.00 | 0.50 |"
    assert lines[-1] == "| VOUT | 6.50 | 6.00 | 0.00 | 0.50 |"


def test_budget_counts_units_by_the_seconds_of_each_corner():
    found = {"extracted": {name: {"seconds": 100.0 * (index + 1)} for index, name in enumerate(second_cut.CORNERS)}}
    units, allowed = second_cut.budget(found, 10.0)
    assert units == pytest.approx(150.0)      # 100 + 200 + 300 + 400 + 500 s over 10 s a unit
    assert allowed == pytest.approx(420.0)    # 4200 s over 10 s a unit
