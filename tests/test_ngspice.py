import pytest

from azomid import ngspice


def test_corner_from_limits():
    cold = ngspice.corner("ss_cold")
    assert (cold.process, cold.temp, cold.vdd, cold.res, cold.cap) == ("ss", -20.0, 1.0, "wcs", "wcs")
    assert ngspice.corner("tt").res == "typ"


def test_header_of_a_corner():
    lines = ngspice.header(ngspice.corner("ff_hot"))
    assert any(line.endswith("cornerMOSlv.lib mos_ff") for line in lines)
    assert any(line.endswith("cornerRES.lib res_bcs") for line in lines)
    assert any(line.endswith("cornerCAP.lib cap_bcs") for line in lines)
    assert ".temp 85.0" in lines and ".param vdd=1.0" in lines


def test_unknown_corner_fails():
    with pytest.raises(ngspice.SimulationError, match="nocorner"):
        ngspice.corner("nocorner")


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such limits file"):
        ngspice.corner("tt", tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(ngspice.LIMITS.read_text().replace('temp = 27', 'temp = "warm"', 1))
    with pytest.raises(ngspice.SimulationError, match="tt"):
        ngspice.corner("tt", garbled)
    broken = tmp_path / "broken.toml"
    broken.write_text("[[corner]\n")
    with pytest.raises(ngspice.SimulationError, match="TOML"):
        ngspice.corner("tt", broken)


def test_other_kit_fails():
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.header(ngspice.corner("tt"), kit="nokit")


def test_initial_condition_on_a_missing_node_fails(tmp_path):
    deck = tmp_path / "missing_node.sp"
    deck.write_text("initial condition on a node that is not there\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.ic v(nowhere)=0.5\n.tran 1n 10n\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="(?i)non-existent"):
        ngspice.run(deck, [], ngspice.corner("tt"), tmp_path / "run")


def test_options_from_the_signoff_configuration(tmp_path):
    config = tmp_path / "bsamp.toml"
    config.write_text('name = "bsamp"\n[spice]\noptions = "reltol=2e-3 method=gear"\n')
    assert ngspice.spice_options(config) == "reltol=2e-3 method=gear"
    config.write_text('name = "bsamp"\n')
    assert ngspice.spice_options(config) == ""


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such sign-off configuration"):
        ngspice.spice_options(tmp_path / "absent.toml")
    config = tmp_path / "bsamp.toml"
    config.write_text("[spice\n")
    with pytest.raises(ngspice.SimulationError, match="TOML"):
        ngspice.spice_options(config)
    config.write_text("[spice]\noptions = 3\n")
    with pytest.raises(ngspice.SimulationError, match="must be a string"):
        ngspice.spice_options(config)


def test_options_reach_the_deck(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("options probe\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    ngspice.run(deck, [], ngspice.corner("tt"), tmp_path / "run", options="reltol=2e-3")
    lines = (tmp_path / "run/deck.sp").read_text().splitlines()
    assert lines[0] == "options probe" and ".options reltol=2e-3" in lines
    ngspice.run(deck, [], ngspice.corner("tt"), tmp_path / "plain", options="")
    assert not any(line.startswith(".options") for line in (tmp_path / "plain/deck.sp").read_text().splitlines())


CIRCUIT = """* one nmos
.lib cornerMOSlv.lib mos_tt
vg g 0 0.6
vd d 0 0.5
vm d d1 0
xm1 d1 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"""


def test_control_run_beside_the_kit_init(tmp_path):
    text = ngspice.run_control(tmp_path / "run", CIRCUIT, "op\nprint i(vm)\necho threads $num_threads")
    init = ngspice.kit_root() / "libs.tech/ngspice/.spiceinit"
    assert (tmp_path / "run/.spiceinit").read_text() == init.read_text()
    assert "threads 1" in text
    current = float(text.split("i(vm) = ")[1].split()[0])
    assert 5e-6 < current < 5e-5


def test_control_run_that_fails_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run_control(tmp_path / "run", CIRCUIT.replace("sg13_lv_nmos", "sg13_lv_nothing"), "op\nprint i(vm)")
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.run_control(tmp_path / "other", CIRCUIT, "op", kit="nokit")


def test_kit_version_and_stamp(tmp_path, monkeypatch):
    stamp = ngspice.kit_stamp(["libs.tech/ngspice/models/cornerMOSlv.lib"])
    assert stamp.startswith("ihp-sg13g2 (versions file: ") and "ngspice" in stamp
    with pytest.raises(ngspice.SimulationError, match="no such kit file"):
        ngspice.kit_stamp(["libs.tech/ngspice/models/absent.lib"])

    fake = tmp_path / "ihp-sg13g2"
    fake.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="no versions file"):
        ngspice.kit_version()
    (fake / "versions.txt").write_text("ngspice\n")
    with pytest.raises(ngspice.SimulationError, match="not a list"):
        ngspice.kit_version()


# OUTPUT READERS

def sweep_file(path, rows):
    path.write_text(" v-sweep i(vd1) i(vd2)\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


def test_vector_file_read(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", [["0", "1e-12", "2e-12"], ["0.001", "2e-12", "3e-12"]])
    sweep, found = ngspice.read_wrdata(path, ["i(vd2)"], 2)
    assert list(sweep) == [0.0, 0.001] and list(found["i(vd2)"]) == [2e-12, 3e-12]


def test_garbled_or_short_vector_file_fails(tmp_path):
    good = [["0", "1e-12", "2e-12"], ["0.001", "2e-12", "3e-12"]]
    with pytest.raises(ngspice.SimulationError, match="rows"):
        ngspice.read_wrdata(sweep_file(tmp_path / "short.txt", good[:1]), ["i(vd1)"], 2)
    with pytest.raises(ngspice.SimulationError, match="rows"):
        ngspice.read_wrdata(sweep_file(tmp_path / "ragged.txt", [good[0], good[1][:2]]), ["i(vd1)"], 2)
    with pytest.raises(ngspice.SimulationError, match="can't be read"):
        ngspice.read_wrdata(sweep_file(tmp_path / "garbled.txt", [good[0], ["0.001", "2e-1x", "3e-12"]]), ["i(vd1)"], 2)
    with pytest.raises(ngspice.SimulationError, match="non-number"):
        ngspice.read_wrdata(sweep_file(tmp_path / "nan.txt", [good[0], ["0.001", "nan", "3e-12"]]), ["i(vd1)"], 2)
    with pytest.raises(ngspice.SimulationError, match="no column i\\(vd3\\)"):
        ngspice.read_wrdata(sweep_file(tmp_path / "other.txt", good), ["i(vd3)"], 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ngspice.SimulationError, match="names no sweep"):
        ngspice.read_wrdata(empty, ["i(vd1)"], 2)
    with pytest.raises(ngspice.SimulationError, match="no such vector file"):
        ngspice.read_wrdata(tmp_path / "absent.txt", ["i(vd1)"], 2)


def test_printed_values_read_strictly():
    text = "@n.xd1.nsg13_lv_nmos[delvto] = -3.82368243809548e-03\n@n.xd1.nsg13_lv_nmos[w] = 1.0e-06\n"
    assert ngspice.read_printed(text, ["@n.xd1.nsg13_lv_nmos[w]"]) == [1e-6]
    with pytest.raises(ngspice.SimulationError, match="was not printed"):
        ngspice.read_printed(text, ["@n.xd2.nsg13_lv_nmos[w]"])
    with pytest.raises(ngspice.SimulationError, match="can't be parsed"):
        ngspice.read_printed(text.replace("1.0e-06", "1.0e-0x"), ["@n.xd1.nsg13_lv_nmos[w]"])
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.read_printed(text + text, ["@n.xd1.nsg13_lv_nmos[w]"])


def test_measured_values_read():
    text = "vm                  =  5.143860e-01\ncrowbar             =  6.047000e-05\n"
    assert ngspice.read_printed(text, ["crowbar", "vm"]) == [6.047e-05, 0.514386]


def test_flat_names_reach_inner_nets_of_a_flat_netlist():
    deck = ".ic v(xdut.xcore.vi)=0.5\nmeas tran a find v(xdut.vm) at=1n\nlet b = v(XDUT.XCORE.VS) - v(xdut.xvgen.pd)\n"
    assert ngspice.flat_names(deck) == ".ic v(xdut.xcore_vi)=0.5\nmeas tran a find v(xdut.vm) at=1n\nlet b = v(XDUT.XCORE_VS) - v(xdut.xvgen_pd)\n"
