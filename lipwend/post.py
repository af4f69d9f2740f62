import os
import sys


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
