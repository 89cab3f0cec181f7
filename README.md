# snopix

snopix draws layout primitives on IHP SG13G2 with KLayout's Python module and builds the pulse-frequency-modulation pixel of the paper "Low-voltage operation of a CMOS image sensor based on pulse frequency modulation" from them. Each cell is described by a YAML file in `cells/`, from which `make` draws a GDS layout and writes a SPICE subcircuit and a LEF abstract, for the cell and, for the primitives and the pixel, for a 2x2 tile of it. The comparator, the pixel and the bias cell are compared with their xschem schematics. The reference manual is `doc/manual.rst`.

## Fresh machine

```
make
make test
```

`make` creates `.venv` with Python 3.11, installs the package and its dependencies, and builds every cell into `build/`. `make test` runs pytest and then the sign-off.

The build needs `PDK_ROOT` to name the folder holding the `ihp-sg13g2` kit. `make` needs `xschem` on `PATH` to netlist the schematics, and `make test` also needs these tools: `signoff`, `ngspice`, `magic`, `netgen` and `klayout`. `.ci/run` does the same with an empty HOME and prints `signoff/pending`.

## Sign-off

The release is judged by the `signoff` command, a tool the project needs but does not contain:

```
signoff run signoff/pfm.toml
```

It runs the kit's DRC deck, LVS, parasitic extraction and the project's benches at the five corners of the specification, and holds the figures to `signoff/pfm.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which is not a sign-off.

## Layout

| Path | Contents |
|---|---|
| `snopix/` | the Python package: kit access, devices, routing, primitives, views |
| `cells/` | one description for each cell |
| `xschem/` | the schematics of the pixel, its comparator and its bias cell |
| `benches/` | ngspice decks of the own specification rows |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `views/` | committed SPICE and LEF views, compared with the built ones on every sign-off run |
| `tests/` | pytest tests and their cases |
| `doc/` | datasheets, the design review table and reports |

`make test` also runs the project's own layout checks (`snopix check`) on every built cell, and a sweep of the generators over the size cases in `tests/cases`, judged by DRC and LVS. `make bench` prints the build time of each description (median of five builds) and of the whole library.
