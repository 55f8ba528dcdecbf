# hawkwake-timer

hawkwake-timer is a Python library of Magic layout primitives and the wake-up oscillator `wakeosc` that is built from them. The oscillator is an always-on 100 kHz current-mode RC relaxation oscillator for sensor-node chips that sleep almost all the time. It is sized and laid out on SKY130 at 1.8 V and on IHP SG13G2 at 1.2 V, and the same specification holds on both kits after extraction.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V on SKY130, 1.2 V on SG13G2, each within 10 % |
| VSS | ground | the only ground, tied to the substrate inside the block |
| CLK | output | full-swing clock, 100 kHz, drives up to 50 fF |

Each primitive is one Python file in `hawkwake/primitives/`. It writes the Magic Tcl that paints the cell from the kit's layers, and the cell's own SPICE subcircuit with nf, ad, as, pd and ps computed from the diffusion it drew. Kit facts (layers, rules, device names, model libraries) live only in `hawkwake/kit/`.

## Status

The sizing code fits hand equations to ngspice sweeps of both kits and writes the sizes for 100 kHz. Every primitive cell is built from those sizes on both kits and passes DRC, LVS and extraction in sign-off. The oscillator schematic (`design/wakeosc.sch`) is drawn once from those cells and netlisted with each kit's own. On both kits it holds the freq, idd, line, temp, mc and startup rows at schematic level in sign-off, with a start-up hold that keeps the oscillator reset until its reference has settled (`doc/startup_sky130.rst`, `doc/startup_sg13g2.rst`). The block layouts are not built yet. Every open item is listed with its reason in `signoff/pending`, which CI prints.

## Setting up and building

Two commands set up a fresh machine of this kind and do the work. Each creates the virtual environment `.venv` with Python 3.11 and installs the project into it on first use.

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist of the kits built so far, from source, into `build/` |
| `make test` | runs the tests with pytest |

`make sizes` runs the operating-point sweeps of both kits, fits the hand equations and writes `design/KIT/sizes.toml` and `doc/sizing_KIT.rst`. `make sizes-check` does the same into `build/` and fails when the committed sizes differ from the ones it built, or when a sizing gate does not hold. `make signoff` builds and then runs `signoff run` on the configuration of each kit. `.ci/run` runs the tests, the build and sign-off in that order and prints the open items.

Two studies run outside CI on the schematic of one kit, chosen with `KIT` (sky130 when it is not given). `make mc-full KIT=sg13g2 JOBS=N` runs the osc bench over 300 mismatch samples at tt and writes `doc/mc_full_KIT.rst`. `make crossings KIT=sg13g2 JOBS=N` runs the osc and startup benches at the corners of `studies/crossings_KIT.toml`, which lie beyond the three sign-off corners, and writes `doc/crossings_KIT.rst`. On SKY130 that file also defines a hold bench of 1 ms, which reads the rest levels of the start-up sense node and the hold node and whether CLK still runs, at every corner and over 30 mismatch samples at ff, 125 C, slow passives and 1.98 V. Both scripts take the kit as `--kit` when run directly.

## Tools

The project needs these tools on PATH, with the kits under `$PDK_ROOT` (sky130A and ihp-sg13g2).

| Tool | Used for |
|---|---|
| magic 8.3 | drawing, GDS, DRC and extraction of the primitives |
| netgen | LVS, called by sign-off |
| ngspice 45 | every simulation, with libs.tech/combined/sky130.lib.spice on SKY130 |
| klayout | the kit's DRC deck, called by sign-off |
| xschem 3.4 | schematics and testbenches |
| signoff | the project's sign-off: DRC, LVS, extraction, the specification table, goals and faults |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, and no release is cut while that list holds a row.

## Python packages

The sizing code imports numpy and scipy, and the tests import pytest, which is all that `make` and `make test` install. The optional extra `views` (pandas, jinja2) names the packages that the view writers will import, and it is installed once that code lands. Every named package is served by PyPI, so nothing has been replaced.
