# Lipwend

Lipwend sizes, draws and signs off class-E transmit stages on IHP SG13G2. The first block is PA35, a class-F driver, an LC interstage and a class-E switch at 3.3 to 3.8 GHz between 50 ohm ports. Its small specification is specs/pa35.toml.

## Set-up

On a fresh machine, from the repository root:

    make pa35     # sizes the switch cell from specs/pa35.toml and runs signoff on it
    make test     # passes the tests

Both install the Python package first (`pip install -e '.[test]'`).

## Tools

The project needs `signoff`, the sign-off command of the machine, and ngspice, Magic, netgen and KLayout with the IHP SG13G2 kit under $PDK_ROOT. The Makefile sets PDK=ihp-sg13g2. Only a last line of `SIGNOFF PASS` from `signoff run signoff/pa35.toml` is signed off. Every figure not yet met stands in signoff/pending with its reason.

The plan names SciPy or Optuna for the optimiser. Neither is used yet, because the optimiser is not built.

## State

| Part | State |
|---|---|
| specification reader (lipwend.spec) | built, tested |
| class-E first cut (lipwend.classe) | Raab's ideal values, tested on two hand-solved cases |
| hv_nmos sweeps (lipwend.devices) | Ron*W, drain and gate capacitance per um at the five corners, fitted and checked against a direct simulation |
| switch sizing (lipwend.size) | writes design/pa35/sizing.toml and pa35_switch.spice |
| switch bench (benches/switch.sp) | runs at the five corners on the schematic |
| switch layout generators | not built; pa35_switch has no layout yet |
