"""Process corners of the limits file and the model lines that open each deck."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")
PARAMS = ("rsh_tm1", "rsh_tm2")

# model file and section prefix of each device group
LIBRARIES = {
    "hv": ("cornerMOShv.lib", "mos_{process}"),
    "lv": ("cornerMOSlv.lib", "mos_{process}"),
    "cap": ("cornerCAP.lib", "cap_{cap}"),
    "res": ("cornerRES.lib", "res_{res}"),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {key} must be a number, got {value!r}")
    return float(value)


def _choice(table, key, allowed, where, default=None):
    value = table.get(key, default)
    if value not in allowed:
        raise ValueError(f"{where}: {key} must be one of {', '.join(allowed)}, got {value!r}")
    return value


def _corner(table, index):
    where = f"corner {index + 1}"
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise ValueError(f"{where}: name missing")
    where = f"corner {name}"

    for key in ("process", "vdd", "temp", "params"):
        if key not in table:
            raise ValueError(f"{where}: {key} missing")
    params = table["params"]
    if not isinstance(params, dict):
        raise ValueError(f"{where}: params must be a table")
    for key in PARAMS:
        if key not in params:
            raise ValueError(f"{where}: params.{key} missing")

    return Corner(
        name=name,
        process=_choice(table, "process", PROCESSES, where),
        vdd=_number(table, "vdd", where),
        temp=_number(table, "temp", where),
        res=_choice(table, "res", SPREADS, where, "typ"),
        cap=_choice(table, "cap", SPREADS, where, "typ"),
        params={key: _number(params, key, f"{where}: params") for key in params},
    )


def load_corners(limits_path) -> list[Corner]:
    path = Path(limits_path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ValueError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML: {error}") from None
    return corners_of(data, path)


def corners_of(data: dict, path) -> list[Corner]:
    """The corners of a limits file's parsed tables; path names it in the errors."""
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise ValueError(f"{path}: corner tables missing")
    corners = [_corner(table, index) for index, table in enumerate(tables)]

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: corner names repeat: {names}")
    return corners


def header(corner: Corner, devices=("hv", "lv", "cap", "res")) -> str:
    """Model sections, temperature and corner parameters for a deck at this corner.

    The .lib lines name the model files bare; the kit's .spiceinit puts its model
    folder on the ngspice sourcepath.
    """
    lines = []
    for device in devices:
        if device not in LIBRARIES:
            raise ValueError(f"unknown device group {device!r}, known: {', '.join(LIBRARIES)}")
        filename, section = LIBRARIES[device]
        lines.append(f".lib {filename} {section.format(process=corner.process, res=corner.res, cap=corner.cap)}")

    lines.append(f".temp {corner.temp:g}")
    values = {"vdd": corner.vdd, **corner.params}
    lines.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in values.items()))
    return "\n".join(lines) + "\n"
