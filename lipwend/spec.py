"""Reader of the small specification (specs/NAME.toml)."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    loss_margin_db: float = 3.5
    knee_v: float = 0.15
    q_loaded: float = 5.0
    feed_ratio: float = 2.0
    vds_max_v: float = 3.0
    route_nh: float = 1.0
    ron_ratio: float = 0.1
    gate_high_v: float = 2.5
    gate_bias_v: float = 1.25
    switch_l_um: float = 0.45
    finger_w_um: float = 10.0
    mim_unit_max_um: float = 20.0
    coil_q_min: float = 12.0
    coil_w_max_um: float = 12.0
    route_resonance: float = 0.0  # route with the feed decap, over f0; 0 keeps the decap at ten times the feed


@dataclass(frozen=True)
class DriverDesign:
    """Design choices of the driver, from the specification's [driver] table."""

    bias_v: float = 0.5
    l_um: float = 0.13
    finger_w_um: float = 2.0
    trap_l_nh: float = 1.0  # 2f0 trap coil; the 4f0 coil and the feed follow from the trap rule
    trap_a: float = 2.0
    trap_b: float = 4.0
    pole: float = 3.0
    current_margin: float = 1.0  # peak drain current over the class-F half sine's
    match_margin_db: float = 2.0  # S11 below the specification's limit
    rppd_w_um: float = 1.0


@dataclass(frozen=True)
class BiasDesign:
    """Design choices of the mirror and the switch gate's clamp, from the specification's [bias] table."""

    pin_max_v: float = 0.5  # IBIAS at the slowest, coldest corner
    pin_margin_v: float = 0.02
    unit_fingers: int = 2
    reference_units: int = 6
    clamp_units: int = 200  # the clamp study's choice (doc/pa35_bias.rst)
    rows: int = 4
    cascode_fingers: int = 96
    cascode_finger_w_um: float = 5.0
    cascode_l_um: float = 0.45
    rppd_w_um: float = 1.0
    driver_r_l_um: float = 20.0
    clamp_r_l_um: float = 20.0
    clamp_c_pf: float = 2.0


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    f_low_hz: float
    f_high_hz: float
    f0_hz: float
    pin_dbm: float
    pout_dbm: float
    vdd_v: float
    tolerance_pct: float
    source_ohm: float
    load_ohm: float
    design: Design
    path: str
    driver: DriverDesign = DriverDesign()
    bias: BiasDesign = BiasDesign()

    @property
    def vdd_min_v(self):
        return self.vdd_v * (1 - self.tolerance_pct / 100)

    @property
    def vdd_max_v(self):
        return self.vdd_v * (1 + self.tolerance_pct / 100)


# FIELDS: table, key, (low, high) open bounds or None
REQUIRED = {
    "band": {"f_low_hz": (0, None), "f_high_hz": (0, None), "f0_hz": (0, None)},
    "drive": {"pin_dbm": (-60, 40), "pout_dbm": (None, None)},
    "supply": {"vdd_v": (0, 5), "tolerance_pct": (None, 25)},
    "ports": {"source_ohm": (0, None), "load_ohm": (0, None)},
}
DESIGN = {
    "loss_margin_db": (None, 20),
    "knee_v": (None, None),
    "q_loaded": (1.7879, 50),
    "feed_ratio": (0, None),
    "vds_max_v": (0, 20),
    "route_nh": (None, 100),
    "ron_ratio": (0, 1),
    "gate_high_v": (0, 3.0),
    "gate_bias_v": (0, 3.0),
    "switch_l_um": (0, 10),
    "finger_w_um": (0, 100),
    "mim_unit_max_um": (1.14, 75),
    "coil_q_min": (0, 100),
    "coil_w_max_um": (2.0, 30),
    "route_resonance": (None, 1),
}
DRIVER = {
    "bias_v": (None, None),  # the sizing refuses a bias outside the model's range, naming it
    "l_um": (0.12, 10),
    "finger_w_um": (0.14, 10),
    "trap_l_nh": (0, 20),
    "trap_a": (None, None),
    "trap_b": (None, None),
    "pole": (None, None),
    "current_margin": (0, 5),
    "match_margin_db": (None, 20),
    "rppd_w_um": (0.49, 20),
}


BIAS = {
    "pin_max_v": (0, 1.65),
    "pin_margin_v": (None, 0.5),
    "unit_fingers": (1, 64),
    "reference_units": (0, 1000),
    "clamp_units": (0, 1000),
    "rows": (0, 100),
    "cascode_fingers": (1, 1000),
    "cascode_finger_w_um": (0.14, 20),
    "cascode_l_um": (0.44, 10),
    "rppd_w_um": (0.49, 20),
    "driver_r_l_um": (0.49, 500),
    "clamp_r_l_um": (0.49, 500),
    "clamp_c_pf": (None, 100),
}
BIAS_COUNTS = ("unit_fingers", "reference_units", "clamp_units", "rows", "cascode_fingers")


# MODEL COVERAGE
# Both bounds are allowed, except a power of exactly 0 dBm. The sizing's device fits are taken on 20 to 80 um
# switches and extrapolated, and 20 dBm at 0.65 V already asks for a switch near 20 mm (19.8 mm on the fits of the
# PA35 sizing).
COVERAGE = {
    "frequency_hz": (1e9, 14e9),  # crowding fit of our spiral model ("Spiral model", Series resistance)
    "supply_v": (None, 1.6),  # VDS_MAX of sg13_lv_nmos in the kit's model card; driver and bias mirror on VDD
    "pout_dbm": (0.0, 20.0),  # device fits of the sizing
}

NAME = re.compile(r"[a-z][a-z0-9_]*")
NAME_LENGTH_MAX = 16  # the name prefixes the cell names
TOP_LEVEL = ("name", "kit", "design", "driver", "bias", *REQUIRED)


def figure(value):
    """A number as written in a specification: 3.9e9, not 3.9e+09."""
    text = f"{value:g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def _number(where, value, bounds):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SpecError(f"{where}: expected a finite number, got {value!r}")
    low, high = bounds
    if low is not None and not value > low:
        raise SpecError(f"{where}: {figure(value)} must be above {figure(low)}")
    if high is not None and not value < high:
        raise SpecError(f"{where}: {figure(value)} must be below {figure(high)}")
    return value


def _table(path, data, name, fields, required):
    table = data.get(name, {} if not required else None)
    if table is None:
        raise SpecError(f"{path}: {name}: missing table [{name}]")
    if not isinstance(table, dict):
        raise SpecError(f"{path}: {name}: must be a table")
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise SpecError(f"{path}: {name}.{unknown[0]}: unknown key")
    values = {}
    for key, bounds in fields.items():
        if key not in table:
            if required:
                raise SpecError(f"{path}: {name}.{key}: missing field")
            continue
        try:
            values[key] = _number(f"{name}.{key}", table[key], bounds)
        except SpecError as error:
            raise SpecError(f"{path}: {error}") from None
    return values


def _check_name(path, name):
    if not NAME.fullmatch(name) or len(name) > NAME_LENGTH_MAX:
        raise SpecError(f"{path}: name: {name!r} must be a lower-case identifier ([a-z][a-z0-9_]*) of at most "
                        f"{NAME_LENGTH_MAX} characters, because it prefixes the cell names")


def _check_coverage(path, values):
    low, high = COVERAGE["frequency_hz"]
    for key in ("f_low_hz", "f_high_hz"):
        if not low <= values[key] <= high:
            raise SpecError(f"{path}: band.{key}: {figure(values[key])} lies outside {figure(low)} to "
                            f"{figure(high)}, the range of the spiral model's crowding fit")
    if not values["f_low_hz"] < values["f_high_hz"]:
        raise SpecError(f"{path}: band.f_high_hz: {figure(values['f_high_hz'])} must lie above f_low_hz "
                        f"{figure(values['f_low_hz'])}")
    if not values["f_low_hz"] < values["f0_hz"] < values["f_high_hz"]:
        raise SpecError(f"{path}: band.f0_hz: {figure(values['f0_hz'])} lies outside the band "
                        f"{figure(values['f_low_hz'])} to {figure(values['f_high_hz'])}")

    low, high = COVERAGE["pout_dbm"]
    if values["pout_dbm"] <= low:
        raise SpecError(f"{path}: drive.pout_dbm: {figure(values['pout_dbm'])} dBm is not above 1 mW; "
                        "the class-E stage is sized for more than 1 mW")
    if values["pout_dbm"] > high:
        raise SpecError(f"{path}: drive.pout_dbm: {figure(values['pout_dbm'])} dBm lies above {figure(high)} dBm, "
                        "past the sizing's device fits")

    if values["tolerance_pct"] < 0:
        raise SpecError(f"{path}: supply.tolerance_pct: must not be negative")
    highest = values["vdd_v"] * (1 + values["tolerance_pct"] / 100)
    high = COVERAGE["supply_v"][1]
    if highest > high:
        raise SpecError(f"{path}: supply.vdd_v: the highest supply {highest:.4g} V lies above {figure(high)} V, "
                        "the VDS_MAX of sg13_lv_nmos on VDD")


def load(path) -> Spec:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    unknown = sorted(set(data) - set(TOP_LEVEL))
    if unknown:
        raise SpecError(f"{path}: {unknown[0]}: unknown key")
    for key in ("name", "kit"):
        if key not in data:
            raise SpecError(f"{path}: {key}: missing field")
        if not isinstance(data[key], str) or not data[key].strip():
            raise SpecError(f"{path}: {key}: must be a non-empty string")
    _check_name(path, data["name"])
    if data["kit"] not in KITS:
        raise SpecError(f"{path}: kit: {data['kit']!r} is not supported (supported: {', '.join(KITS)})")

    values = {}
    for table, fields in REQUIRED.items():
        values.update(_table(path, data, table, fields, required=True))
    design = Design(**_table(path, data, "design", DESIGN, required=False))
    driver = DriverDesign(**_table(path, data, "driver", DRIVER, required=False))
    bias_values = _table(path, data, "bias", BIAS, required=False)
    for key in BIAS_COUNTS:
        if key in bias_values:
            if bias_values[key] != int(bias_values[key]):
                raise SpecError(f"{path}: bias.{key}: must be a whole number, got {figure(bias_values[key])}")
            bias_values[key] = int(bias_values[key])
    for key in ("clamp_c_pf", "pin_margin_v"):
        if bias_values.get(key, 0) < 0:
            raise SpecError(f"{path}: bias.{key}: must not be negative")
    bias = BiasDesign(**bias_values)

    # CONSISTENCY
    _check_coverage(path, values)
    if design.route_nh < 0:
        raise SpecError(f"{path}: design.route_nh: must not be negative")
    if design.route_resonance < 0:
        raise SpecError(f"{path}: design.route_resonance: must not be negative")
    if design.gate_bias_v >= design.gate_high_v:
        raise SpecError(f"{path}: design.gate_bias_v: must lie below design.gate_high_v")
    if not 0 <= design.knee_v < values["vdd_v"] * (1 - values["tolerance_pct"] / 100):
        raise SpecError(f"{path}: design.knee_v: {figure(design.knee_v)} V must lie between 0 and the lowest "
                        f"supply {values['vdd_v'] * (1 - values['tolerance_pct'] / 100):.4g} V")

    return Spec(name=data["name"], kit=data["kit"], design=design, path=str(path), driver=driver, bias=bias,
                **values)
