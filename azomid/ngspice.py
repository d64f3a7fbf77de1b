"""Runs a bench deck on a schematic netlist at one corner, in a folder of its own."""

import hashlib
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
LIMITS = Path(__file__).resolve().parents[1] / "signoff/bsamp.limits.toml"
CONFIG = Path(__file__).resolve().parents[1] / "signoff/bsamp.toml"
INNER = re.compile(r"\b(xdut)\.(x\w+)\.(\w+)\b", re.IGNORECASE)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str


class SimulationError(Exception):
    pass


def corner(name, limits=LIMITS):
    """A corner of the specification, read from its limits file."""
    try:
        entries = tomllib.loads(Path(limits).read_text())["corner"]
        found = {entry["name"]: entry for entry in entries}
        entry = found[name]
        return Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]), entry.get("res", "typ"), entry.get("cap", "typ"))
    except FileNotFoundError:
        raise SimulationError(f"{limits}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{limits}: not readable as TOML ({error})") from None
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{limits}: no usable corner {name!r} ({error})") from None


def spice_options(config=CONFIG):
    """The solver options that signoff gives every simulation, so our own runs use the same."""
    try:
        spice = tomllib.loads(Path(config).read_text()).get("spice", {})
    except FileNotFoundError:
        raise SimulationError(f"{config}: no such sign-off configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{config}: not readable as TOML ({error})") from None
    options = spice.get("options", "")
    if not isinstance(options, str):
        raise SimulationError(f"{config}: [spice] options must be a string")
    return options


def kit_root(kit=KIT):
    if kit != KIT:
        raise SimulationError(f"kit {kit!r} is not one Azomid knows; it sizes for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT}")
    return Path(root, KIT)


def header(corner, kit=KIT):
    models = kit_root(kit) / "libs.tech/ngspice/models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]


_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|ic on non-existent node|timestep too small|simulation\(s\) aborted|no such vector|unable to open|could not find a valid modelname")


def flat_names(text):
    """The deck's probes of nets inside the cells of xdut, as a flat extracted netlist names them (xdut.xcore.vi
    becomes xdut.xcore_vi)."""
    return INNER.sub(lambda match: f"{match[1]}.{match[2]}_{match[3]}", text)


def run(deck, netlists, corner, folder, params=None, kit=KIT, timeout=1800, options=None, flat=False):
    """Runs DECK with the cells in NETLISTS at CORNER in FOLDER, one thread. Returns the log text.

    OPTIONS go on an .options line; by default they are those of the sign-off configuration. FLAT renames the
    deck's inner probes for a flat extracted netlist of the cell under test."""
    deck, folder = Path(deck), Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    text = deck.read_text()
    lines = (flat_names(text) if flat else text).split("\n")
    options = spice_options() if options is None else options
    body = [lines[0]] + header(corner, kit) + ([f".options {options}"] if options.strip() else [])
    body += [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]
    body += [line for line in lines[1:] if line.strip().lower() != ".end"]
    body += [f".param {name}={value}" for name, value in (params or {}).items()] + [".end"]
    (folder / "deck.sp").write_text("\n".join(body) + "\n")

    root = kit_root(kit)
    osdi = sorted((root / "libs.tech/ngspice/osdi").glob("*.osdi"))
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=KIT, OMP_NUM_THREADS="1")
    return _batch(folder, "deck.sp", environment, timeout, f"{deck} at {corner.name}")


def _batch(folder, deck, environment, timeout, what):
    """Runs ngspice -b on DECK in FOLDER, keeps its log, and raises on a time-out, an exit code or an error line."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{what}: ngspice ran past {timeout} s") from None
    text = done.stdout + done.stderr
    (Path(folder) / "run.log").write_text(text)
    found = _ERROR.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{what}: ngspice failed ({found[0] if found else 'exit ' + str(done.returncode)}); see {folder}/run.log")
    return text


def run_control(folder, circuit, control, kit=KIT, timeout=600):
    """Runs CONTROL, an ngspice control script that sources circuit.cir, in FOLDER beside the kit's own .spiceinit.

    The thread count is set before the circuit is sourced, since ngspice fixes it when a circuit loads
    and otherwise takes two."""
    root = kit_root(kit)
    init = root / "libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise SimulationError(f"{init}: the kit has no .spiceinit")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    (folder / "circuit.cir").write_text(circuit.rstrip("\n") + "\n.end\n")
    script = [circuit.split("\n", 1)[0], ".control", "set num_threads=1", "source circuit.cir"]
    script += control.strip("\n").split("\n") + ["quit", ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(script) + "\n")

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    return _batch(folder, "run.sp", environment, timeout, str(folder))


def kit_version(kit=KIT):
    """The tool versions that the kit's versions file names, as one line."""
    path = kit_root(kit) / "versions.txt"
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise SimulationError(f"{path}: the kit has no versions file") from None
    if not lines or any(len(line.split()) < 2 for line in lines):
        raise SimulationError(f"{path}: not a list of tool versions")
    return ", ".join(lines)


def kit_stamp(files, kit=KIT):
    """A line naming the kit's version and a digest of the kit files that a generated file was read from."""
    root = kit_root(kit)
    digest = hashlib.sha256()
    for name in files:
        path = root / name
        if not path.is_file():
            raise SimulationError(f"{path}: no such kit file")
        digest.update(path.read_bytes())
    return f"{kit} (versions file: {kit_version(kit)}), sha256 {digest.hexdigest()[:12]} of {len(files)} model files"


# OUTPUT

def read_wrdata(path, columns, points):
    """The sweep and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such vector file")
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    if not rows or rows[0][0] != "v-sweep":
        raise SimulationError(f"{path}: the first line names no sweep")
    names = rows[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise SimulationError(f"{path}: no column {missing[0]}")
    if len(rows) - 1 != points or any(len(row) != len(names) for row in rows[1:]):
        raise SimulationError(f"{path}: {len(rows) - 1} rows where {points} of {len(names)} columns were expected, or a ragged row")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: a row can't be read ({error})") from None
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: the table holds a non-number")
    return data[:, 0], {name: data[:, names.index(name)] for name in columns}


_PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)$")


def read_printed(text, names):
    """Values of the NAMES that ngspice printed or measured one to a line, each exactly once."""
    wanted, found = set(names), {}
    for line in text.splitlines():
        match = _PRINTED.match(line.strip())
        if match is None or match[1] not in wanted:
            continue
        if match[1] in found:
            raise SimulationError(f"{match[1]} was printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"{match[1]}: the printed value {match[2]!r} can't be parsed") from None
        if not math.isfinite(value):
            raise SimulationError(f"{match[1]}: the printed value is not a number")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{missing[0]} was not printed")
    return [found[name] for name in names]
