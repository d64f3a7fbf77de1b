import csv
import re
from dataclasses import dataclass, fields
from pathlib import Path

from . import ngspice

MODELS = "libs.tech/ngspice/models"
FILES = tuple(f"{MODELS}/{name}" for name in ("cornerRES.lib", "cornerCAP.lib", "resistors_mod.lib", "capacitors_mod.lib"))
CORNERS = ("typ", "bcs", "wcs")
STAMP = "# made by azomid tables from "
BY_CORNER = ("rhigh_rsh", "cmim_carea")

# rmod_rhigh sets no tnom, so r3_cmc takes the nominal temperature of the simulator
RHIGH_TNOM_C = 27.0

UNITS = {
    "rhigh_rsh": "ohm/sq",
    "rhigh_end": "ohm*um",
    "rhigh_dw_subckt": "um",
    "rhigh_dw_model": "um",
    "rhigh_tc1": "1/K",
    "rhigh_tc2": "1/K^2",
    "rhigh_tc1_end": "1/K",
    "rhigh_tc2_end": "1/K^2",
    "rhigh_tnom": "degC",
    "cmim_carea": "F/um^2",
    "cmim_cjsw": "F/um",
    "cmim_tc1": "1/K",
    "cmim_tc2": "1/K^2",
    "cmim_tnom": "degC",
    "cmim_series": "ohm",
}


class PassivesError(ngspice.SimulationError):
    pass


@dataclass(frozen=True)
class Passives:
    rhigh_rsh: dict  # by corner
    rhigh_end: float  # each end, divided by drawn width
    rhigh_dw_subckt: float  # weff of the rhigh subckt
    rhigh_dw_model: float  # xw of rmod_rhigh, which r3_cmc takes in um where weff is in metres
    rhigh_tc1: float
    rhigh_tc2: float
    rhigh_tc1_end: float
    rhigh_tc2_end: float
    rhigh_tnom: float
    cmim_carea: dict  # by corner
    cmim_cjsw: float
    cmim_tc1: float
    cmim_tc2: float
    cmim_tnom: float
    cmim_series: float

    def rhigh_ohm(self, w_um, l_um, res, temp_c):
        """Resistance of a straight rhigh (no bends) at a low bias."""
        rsh = _at_corner(self.rhigh_rsh, res, "res")
        width = w_um + self.rhigh_dw_subckt + self.rhigh_dw_model
        if width <= 0 or l_um <= 0:
            raise PassivesError(f"rhigh w={w_um} um l={l_um} um leaves no resistor body")
        delta = temp_c - self.rhigh_tnom
        body = rsh * l_um / width * (1 + self.rhigh_tc1 * delta + self.rhigh_tc2 * delta**2)
        ends = 2 * self.rhigh_end / w_um * (1 + self.rhigh_tc1_end * delta + self.rhigh_tc2_end * delta**2)
        return body + ends

    def cmim_farad(self, w_um, l_um, cap, temp_c):
        """Capacitance of a cap_cmim, area and perimeter, without its series resistor."""
        carea = _at_corner(self.cmim_carea, cap, "cap")
        if w_um <= 0 or l_um <= 0:
            raise PassivesError(f"cap_cmim w={w_um} um l={l_um} um is not a plate")
        delta = temp_c - self.cmim_tnom
        nominal = carea * w_um * l_um + self.cmim_cjsw * 2 * (w_um + l_um)
        return nominal * (1 + self.cmim_tc1 * delta + self.cmim_tc2 * delta**2)


def _at_corner(values, name, library):
    if name not in values:
        raise PassivesError(f"no {library} corner {name!r}; the kit has {', '.join(CORNERS)}")
    return values[name]


# READING THE KIT

def read(kit=ngspice.KIT):
    models = ngspice.kit_root(kit) / MODELS
    rhigh = rhigh_figures(models / "resistors_mod.lib")
    cmim = cmim_figures(models / "capacitors_mod.lib")
    return Passives(
        rhigh_rsh=corner_values(models / "cornerRES.lib", "res", "rsh_rhigh"),
        cmim_carea=corner_values(models / "cornerCAP.lib", "cap", "cap_carea"),
        **rhigh,
        **cmim,
    )


def corner_values(path, library, parameter):
    """The value of PARAMETER in the .LIB sections typ, bcs and wcs of LIBRARY (res or cap)."""
    statements = _statements(path)
    values = {}
    for corner in CORNERS:
        section = _section(path, statements, ".lib", f"{library}_{corner}", ".endl")
        found = _assignments(path, section, ".param")
        values[corner] = _number(path, found, parameter)
    return values


def rhigh_figures(path):
    statements = _statements(path)
    subckt = _assignments(path, _section(path, statements, ".subckt", "rhigh", ".ends"), ".param")
    model = _model(path, statements, "rmod_rhigh", "r3_cmc")
    _expect(path, model, "rsh", "rsh_rhigh")
    _expect(path, model, "rc", "rz")
    if "tnom" in model:
        raise PassivesError(f"{path}: rmod_rhigh sets tnom, where {RHIGH_TNOM_C} C is taken")
    return {
        "rhigh_end": _number(path, subckt, "rzspec") * 1e6,
        "rhigh_dw_subckt": _width_offset(path, subckt, "weff") * 1e6,
        "rhigh_dw_model": _number(path, model, "xw"),
        "rhigh_tc1": _number(path, model, "tc1"),
        "rhigh_tc2": _number(path, model, "tc2"),
        "rhigh_tc1_end": _number(path, model, "tc1rc"),
        "rhigh_tc2_end": _number(path, model, "tc2rc"),
        "rhigh_tnom": RHIGH_TNOM_C,
    }


def cmim_figures(path):
    statements = _statements(path)
    model = _model(path, statements, "cmim_core", "c")
    _expect(path, model, "cj", "cap_carea")
    subckt = _section(path, statements, ".subckt", "cap_cmim", ".ends")
    resistors = [line for line in subckt if line[1].lower().startswith("r")]
    if len(resistors) != 1:
        raise PassivesError(f"{path}: cap_cmim holds {len(resistors)} resistors, not one")
    series = _assignments(path, resistors, "r")
    return {
        "cmim_cjsw": _number(path, model, "cjsw"),
        "cmim_tc1": _number(path, model, "tc1"),
        "cmim_tc2": _number(path, model, "tc2"),
        "cmim_tnom": _number(path, model, "tnom"),
        "cmim_series": _number(path, series, "r"),
    }


# SPICE TEXT

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(meg|[tgkmunpf])?")
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _statements(path):
    """Lines of a SPICE file with comments dropped and continuations joined, each with its line number."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PassivesError(f"{path}: no such model file") from None
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise PassivesError(f"{path}:{number}: continuation line with nothing before it")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((number, line))
    return statements


def _section(path, statements, opener, name, closer):
    starts = [index for index, (_, line) in enumerate(statements) if line.lower().split()[:2] == [opener, name]]
    if not starts:
        raise PassivesError(f"{path}: no {opener} {name} section")
    if len(starts) > 1:
        raise PassivesError(f"{path}: {opener} {name} is given {len(starts)} times")
    for index in range(starts[0] + 1, len(statements)):
        words = statements[index][1].lower().split()
        if words[0] == closer:
            return statements[starts[0]:index + 1]
        if words[0] == opener:
            break
    raise PassivesError(f"{path}:{statements[starts[0]][0]}: {opener} {name} has no {closer}")


def _assignments(path, statements, keyword):
    """The name=value pairs of the statements in a block that begin with KEYWORD."""
    found = {}
    for number, line in statements:
        if not line.lower().startswith(keyword):
            continue
        for word in re.sub(r"\s*=\s*", "=", line).split()[1:]:
            if "=" not in word:
                continue
            name, value = word.split("=", 1)
            name = name.lower()
            if name in found:
                raise PassivesError(f"{path}:{number}: {name} is given twice")
            found[name] = (number, value)
    return found


def _model(path, statements, name, kind):
    models = [(number, line) for number, line in statements if line.lower().split()[:2] == [".model", name]]
    if len(models) != 1:
        raise PassivesError(f"{path}: .model {name} is given {len(models)} times, not once")
    number, line = models[0]
    words = line.split(None, 3)
    if len(words) < 3 or words[2].lower().split("(")[0] != kind:
        raise PassivesError(f"{path}:{number}: .model {name} is not of type {kind}")
    body = line.split(None, 2)[2][len(kind):].strip()
    if body.startswith("("):
        if not body.endswith(")"):
            raise PassivesError(f"{path}:{number}: .model {name} has an open parenthesis")
        body = body[1:-1]
    return _assignments(path, [(number, f".model {body}")], ".model")


def _expect(path, found, name, text):
    if name not in found:
        raise PassivesError(f"{path}: {name} is missing")
    number, value = found[name]
    if value.lower() != text:
        raise PassivesError(f"{path}:{number}: {name}={value}, where {text} is expected")


def _number(path, found, name):
    """A number, or a product of numbers, with the SPICE scale suffixes."""
    if name not in found:
        raise PassivesError(f"{path}: {name} is missing")
    number, text = found[name]
    value = 1.0
    for factor in text.lower().split("*"):
        match = _NUMBER.fullmatch(factor)
        if not match:
            raise PassivesError(f"{path}:{number}: {name}={text} is not a number or a product of numbers")
        value *= float(factor[:match.start(1)] if match[1] else factor) * _SCALE[match[1]]
    return value


def _width_offset(path, found, name):
    """The offset of an expression w+number or w-number, in metres."""
    if name not in found:
        raise PassivesError(f"{path}: {name} is missing")
    number, text = found[name]
    match = re.fullmatch(r"w([+-].+)", text.lower())
    if not match:
        raise PassivesError(f"{path}:{number}: {name}={text} is not w plus or minus a number")
    return _number(path, {name: (number, match[1])}, name)


# TABLE FILE

def _quantities():
    """Rows of the table as (quantity, field, corner); a figure that depends on the corner takes three rows."""
    for field in fields(Passives):
        if field.name in BY_CORNER:
            for corner in CORNERS:
                yield f"{field.name}_{corner}", field.name, corner
        else:
            yield field.name, field.name, None


def write(path, kit=ngspice.KIT):
    passives = read(kit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.write(STAMP + ngspice.kit_stamp(list(FILES), kit) + "\n")
        table = csv.writer(file, lineterminator="\n")
        table.writerow(["quantity", "unit", "value"])
        for quantity, name, corner in _quantities():
            value = getattr(passives, name)
            table.writerow([quantity, UNITS[name], repr(float(value[corner] if corner else value))])
    return passives


def load(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PassivesError(f"{path}: no such table; run azomid tables first") from None
    if not lines or not lines[0].startswith(STAMP):
        raise PassivesError(f"{path}: the first line does not say what made the table")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != ["quantity", "unit", "value"]:
        raise PassivesError(f"{path}:2: the header is not quantity,unit,value")

    # rows by quantity
    expected = {quantity: UNITS[name] for quantity, name, _ in _quantities()}
    values = {}
    for number, row in enumerate(rows[1:], 3):
        if len(row) != 3:
            raise PassivesError(f"{path}:{number}: {len(row)} fields, not 3")
        quantity, unit, text = row
        if quantity not in expected:
            raise PassivesError(f"{path}:{number}: {quantity!r} is not a quantity of the table")
        if quantity in values:
            raise PassivesError(f"{path}:{number}: {quantity} is given twice")
        if unit != expected[quantity]:
            raise PassivesError(f"{path}:{number}: {quantity} is in {unit!r}, not {expected[quantity]}")
        try:
            values[quantity] = float(text)
        except ValueError:
            raise PassivesError(f"{path}:{number}: {quantity} = {text!r} is not a number") from None
    missing = [quantity for quantity in expected if quantity not in values]
    if missing:
        raise PassivesError(f"{path}: {missing[0]} is missing")

    # figures
    figures = {}
    for quantity, name, corner in _quantities():
        if corner:
            figures.setdefault(name, {})[corner] = values[quantity]
        else:
            figures[name] = values[quantity]
    return Passives(**figures)
