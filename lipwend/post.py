import os
import sys
from pathlib import Path

from . import corners as corner_table

SPIRAL_LIB = Path(__file__).resolve().parents[1] / "models" / "spiral.lib"


def run(tool, error_type, compute) -> int:
    """Figures of compute(SIGNOFF_DIR) printed as `name = value` for signoff; 2 without the folder, 1 on error_type."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = compute(folder)
    except error_type as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def direct_deck(bench, corner, params: dict, includes, load, load_include, error_type) -> str:
    """A bench deck with the header that signoff would write, the load include pointed at `load`."""
    lines = Path(bench).read_text().splitlines(keepends=True)
    body = "".join(lines[1:])
    if load_include not in body:
        raise error_type(f"{bench}: no include of {load_include}")
    head = corner_table.header(corner)
    if params:
        head += ".param " + " ".join(f"{key}={value:.12g}" for key, value in params.items()) + "\n"
    head += "".join(f".include {Path(path).resolve()}\n" for path in (SPIRAL_LIB, *includes))
    return lines[0] + head + body.replace(load_include, str(Path(load).resolve()))
