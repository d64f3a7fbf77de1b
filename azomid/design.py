"""Reading the sizing record design/bsamp.toml."""

import math
import tomllib
from pathlib import Path

from .topology import CELLS, SIZE_KEYS

KIT = "ihp-sg13g2"


class SizingError(Exception):
    pass


def load(path, cell="bsamp_core"):
    """The sizes of every device of a cell, checked against its device list."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such sizing file")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not readable as TOML ({error})") from None

    kit = record.get("kit")
    if kit != KIT:
        raise SizingError(f"{path}: kit = {kit!r}, but Azomid sizes for {KIT} only")
    if cell not in CELLS:
        raise SizingError(f"{path}: no device list for cell {cell!r}")
    _, devices = CELLS[cell]
    devices = [device for device in devices if device.model not in CELLS]
    table = record.get(cell, {} if not devices else None)
    if not isinstance(table, dict):
        raise SizingError(f"{path}: no [{cell}.*] tables")

    names = {device.name for device in devices}
    unknown = sorted(set(table) - names)
    if unknown:
        raise SizingError(f"{path}: [{cell}.{unknown[0]}] is not a device of {cell}")

    sizes = {}
    for device in devices:
        key = f"{cell}.{device.name}"
        entry = table.get(device.name)
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: [{key}] is missing")
        sizes[device.name] = _sizes(path, key, device.model, entry)
    return sizes


def _sizes(path, key, model, entry):
    wanted = SIZE_KEYS[model]
    extra = sorted(set(entry) - set(wanted))
    if extra:
        raise SizingError(f"{path}: {key}.{extra[0]} is not a size of {model}")
    sizes = {}
    for name in wanted:
        if name not in entry:
            raise SizingError(f"{path}: {key}.{name} is missing")
        value = entry[name]
        if name in ("ng", "segments"):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizingError(f"{path}: {key}.{name} = {value!r} must be a whole number of 1 or more")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: {key}.{name} = {value!r} must be a positive length in um")
        sizes[name] = value
    return sizes
