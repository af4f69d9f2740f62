# Committed sizings

Each folder holds what `lipwend size` wrote for one case of the case set, sized without an optimiser's point against the PA35 corners moved to the case's supply. A test sizes the case again and compares every file with these as text. They were written from the project's root with:

```
mkdir -p build/committed
python3 -c 'from pathlib import Path; from lipwend import spec, specs; specs.write_limits(Path("build/committed"), spec.load("tests/cases/specs/wlan58_p2.toml"))'
python3 -m lipwend size tests/cases/specs/wlan58_p2.toml --limits build/committed/wlan58_p2.limits.toml --out tests/cases/specs/committed/wlan58_p2 --build build/committed/work --workers 2
```

They are written again in the same way only after a change that is meant to move the sizing.
