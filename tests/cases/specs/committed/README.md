# Committed sizings

Each folder holds what `lipwend size` wrote for one case of the case set, sized without an optimiser's point against the PA35 corners moved to the case's supply. A test sizes the case again and compares every file with these as text. They were written from the project's root, in the project's environment, with:

```
lipwend limits tests/cases/specs/wlan58_p2.toml --out build/committed/wlan58_p2.limits.toml
lipwend size tests/cases/specs/wlan58_p2.toml --limits build/committed/wlan58_p2.limits.toml --out tests/cases/specs/committed/wlan58_p2 --build build/committed/work --workers 2
```

They are written again in the same way only after a change that is meant to move the sizing.
