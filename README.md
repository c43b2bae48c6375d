# Tiaro

Tiaro sizes, draws and signs off the mixer-first core of an ultra-low-power receiver: a quadrature passive sampling mixer with AND-function LO gating and baseband capacitors, its LO drivers and a divide-by-two, at 2440 MHz on IHP SG13G2 and 915 MHz on SKY130. Each block is a typed design object from which one generator writes the SPICE subcircuit, the GDS and the LEF.

## Use

On a fresh machine, from the repository root:

    make          # builds every view of every kit from designs/<kit>.toml into build/<kit>/
    make test     # runs the tests

Both create a virtual environment in .venv from requirements.txt on first use.

The sizing file and the data behind it are generated and committed. They are remade, in this order, with

    make characterise   # device data of both kits from ngspice, tiaro/kits/data/<kit>.toml
    make wiring         # LO wiring per phase from signoff's last extraction, designs/sg13g2_lo_wiring.toml
    make divider-study  # the extracted divider's power per process corner, designs/sg13g2_divider_power.toml
    make sizing         # sizing from the equations and the LO path budget, designs/sg13g2.toml
    make proofs         # the equations against ngspice on unequal devices, decks in tests/cases/

Studies are run by hand and reported in `doc/`: `make study` (baseband load), `make divider-study` (extracted dividers on the extracted drivers and core; it runs `signoff extract` itself and needs `make views` first), `python -m tiaro.studies.headroom` (the divider's latch stack per condition) and `python -m tiaro.studies.reference` (the divider's reference current against its hand calculation). The bench readers are `python -m tiaro.measure speed|lo_leak|startup|margin`, one module each under `tiaro/measure/`.

## Tools

Tiaro needs Python 3.11, ngspice 45, Magic, Netgen, KLayout and the PDKs under `$PDK_ROOT` (ihp-sg13g2, sky130A). Sign-off is the command `signoff`, which the project configures in `signoff/mixer_<kit>.toml` and does not ship:

    signoff run signoff/mixer_sg13g2.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which holds every row, cell and fault of the specification that is not met or not built yet. `.ci/run` runs the tests, builds the views, runs each configuration whole, checks that `designs/sg13g2_lo_wiring.toml` matches the extraction of that run, and prints the pending list.

The kit's KLayout deck, which `signoff` runs for DRC, reports no space beside a wide line (rules M1.e to M5.e), because it measures each metal against its own wide part: pairs of 0.8 um lines 0.2 um apart on Metal1 and 0.215 um apart on Metal2 to Metal5 passed the kit's `run_drc.py` (2026-12-24). `tiaro build` therefore checks those rules on every cell it draws (`tiaro/views/rules.py`) and writes no views where a place misses them.

## Layout of the repository

| path | contents |
|---|---|
| `tiaro/` | the Python package: kits and their device data, design objects, equations, corner reducer, views, measurement, studies |
| `designs/` | generated sizing per kit |
| `benches/<kit>/` | ngspice decks |
| `signoff/` | configurations, the locked limits and the pending list |
| `lef/<kit>/` | committed LEF views, held equal to the rebuilt ones |
| `doc/` | design notes, bench notes, the design review table |
| `tests/` | pytest, with `cases/` for inputs the project writes and `fixtures/` for files from elsewhere |
