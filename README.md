# ditlay

ditlay is a Python library of parameterised layout primitives for the IHP SG13G2 thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), and of the four-port T/R/Calibration switch (Antenna, Tx, Rx, Cal) built from them, for the receive front ends of a digital beam-forming array. Each primitive has an Hdl21 netlist generator and a klayout.db layout generator that read one frozen parameter object, so both views take their sizes and port names from one place.

## Set-up

On a fresh machine, two commands do all the set-up:

| Command | What it does |
| --- | --- |
| `make` | creates the venv in .venv, builds every GDS and netlist, and runs sign-off on both configurations |
| `make test` | runs the tests with pytest |

Set `PDK_ROOT` to the folder that holds the kit. The Makefile sets `PDK=ihp-sg13g2`, because ditlay refuses any other kit.

ditlay needs these tools on PATH: ngspice, Magic, Netgen, KLayout and `signoff`. `signoff` is the project's sign-off command. It runs the kit's KLayout DRC deck, LVS with Magic and Netgen, and Magic extraction. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed on signoff/pending.

The venv holds the packages in pyproject.toml at pinned versions: ihp-hdl21 (from PyPI), hdl21, klayout, numpy and pytest, and psutil, which the kit's PCell library imports. Every package that the plan names was served by PyPI. scikit-rf and matplotlib are not installed yet, because no code of the project imports them yet.

## Primitives

| Primitive | Module | Cells | Ports |
| --- | --- | --- | --- |
| Switch cell | ditlay/primitives/switch_cell.py | switch_cell_w40, switch_cell_w200, switch_cell_w700 | D, S, G, VDD, VSS |
| Stacked arm | ditlay/primitives/arm.py | arm_n2_w200, arm_n3_w200, arm_n4_w200 | A, Z, G, VDD, VSS |

A switch cell is one multi-finger sg13_hv_nmos (L = 0.45 um) in an isolated p-well. The well is an nBuLay box closed by an n-well ring, with body-tap columns between finger groups. Three straight rppd resistors set the bias: Rg from G to the gate, Rb from the body to VSS and Rnw from the n-well ring to VDD. The resistor values are parameters, with 12 kOhm for Rg and Rb and 50 kOhm for Rnw by default.

An arm stacks N switch cells in series from A to Z inside one substrate ring on VSS, with every cell's Rg on the gate line G.

The rings are drawn by ditlay/primitives/guard_ring.py. Kit paths, layers and rule values come from ditlay/tech.py, which reads the kit's own files.

## Build

```
make build
```

This runs `python -m ditlay build`, which writes build/gds/CELL.gds and build/netlist/CELL.spice for every cell, one line a cell.

## Sign-off

| Configuration | What it signs off |
| --- | --- |
| signoff/primitives.toml | DRC, LVS and extraction of every size of every primitive |
| signoff/trcal_switch.toml | the switch against the specification's rows at its five corners |

Both include the specification's locked limits, which `make lock` copies into signoff/. You never edit those copies.

signoff/pending lists every item that is not met or not built yet, one row each. CI prints it after sign-off. A row whose reason starts with 'tool:' marks a place where `signoff` itself cannot serve the design.

## CI

.ci/run checks the tools, installs Debian's make where it is missing, builds the venv, runs `make test`, builds every cell, runs `signoff run` on both configurations and prints signoff/pending. It fails when either sign-off fails.

Step times of the last green run of .ci/run, on a clean clone with an empty HOME on an 8-core machine (40 s in all):

| Step | Time |
| --- | --- |
| venv | 25 s |
| make test | 5 s (61 tests) |
| build | 2 s |
| signoff run signoff/primitives.toml | 8 s |
| signoff run signoff/trcal_switch.toml | under 1 s |

## Documents

| Document | Contents |
| --- | --- |
| doc/design_review.rst | each finding of the plan's design review, with the test or run that covers it |
