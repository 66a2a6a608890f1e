# alosizer

alosizer sizes and lays out the thermopile readout of a second-order thermal sigma-delta wind sensor: a chopped OTA-C integrator and a quantizer, on SKY130 (1.8 V) and IHP SG13G2 (1.2 V). From the locked specification and a kit file it writes, for each cell, an xschem schematic with device sizes, its xschem netlist, and a layout drawn with klayout.db from the tool's own primitives (MOS with dummies, common-centroid pair, guard ring, MIM capacitor).

This release draws three cells of the integrator on SKY130, each inside its own guard ring:

| Cell | Contents | Size |
|---|---|---|
| `input_pair` | PMOS common-centroid pair, ABBA in one row and BAAB in the other, in an n-well ring with an n-tap strip between the rows | 16 fingers of 16 um by 4 um a side |
| `chopper` | four NMOS switches on one diffusion strip, with dummies, in a substrate ring | 2 um by 0.5 um each |
| `mim_cint` | two antiparallel halves of `sky130_fd_pr__cap_mim_m3_1`, six units of 28.68 um each, interleaved | 10 pF a half |

The sizes are hand estimates until the sizer exists. The input pair's width comes from one ngspice operating point of the kit's pfet at L = 4 um and W = 256 um, which gave gm = 43 uS at 2.45 uA (gm/ID 17.4), close to the plan's 50 uS at 2.5 uA. The switch size keeps the on-resistance far below the 84 kOhm of each thermopile leg.

## Commands

On a fresh machine, from the repository's root:

| Command | Does |
|---|---|
| `make` | builds the default kit's cells (SKY130) into `build/sky130/CELL/`: `CELL.gds`, `CELL.sch`, `CELL.spice` |
| `make test` | builds, characterises both kits, runs pytest, runs `signoff run` on every configuration and prints `signoff/pending` |

On first use `make` creates a virtual environment in `.venv/` from the machine's `python3` and installs the project with the packages of `pyproject.toml` into it, so both commands work where the system interpreter is externally managed. The EDA tools are the machine's: xschem, Magic, Netgen, KLayout, ngspice and `signoff`. `.ci/run` installs `python3-venv` where it is missing and runs `make test` with the time of each stage.

`make characterise` (or `.venv/bin/python -m alosizer characterise --kit KIT`) sweeps the gm/ID tables of both kits at the four corners of each locked limits file into `build/KIT/lut/`, with the mismatch coefficients and plots. `.venv/bin/python -m alosizer predict --kit KIT` compares the tool's predicted gm, white noise and offset with ngspice. Both are described in `doc/characterisation.rst`.

`.venv/bin/python -m alosizer loop --kit KIT [--study]` runs the behavioural model of the thermal sigma-delta loop with the integrator's budget figures, and the study that chose C_int and the gain target in `designs/` (`doc/loop_model.rst`).

`.venv/bin/python -m alosizer build --kit sky130 [--cell NAME ...]` builds single cells. An unknown kit stops the tool with a message that lists the known kits, before anything is written. `make views` copies the built schematics to `views/sky130/`, where they are committed as generated files; signoff's `rebuilt` check holds them equal to the built ones.

## Sign-off

`signoff` is the project's sign-off command and a tool that the project needs (`signoff help`). `signoff run signoff/integrator_sky130.toml` runs DRC (KLayout and Magic), LVS (Magic and Netgen) and extraction on the three cells, and the specification rows of the locked `signoff/integrator_sky130.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row of the specification that is not met yet, with its reason. The specification rows of the integrator stay open until the `chopper_integrator` cell and its benches exist.

## Layout

| Path | Contents |
|---|---|
| `alosizer/kits/sky130.toml` | device names, model sections, supply, `vicm`, `vcm`, xschem symbols, GDS layers and every drawing rule that the primitives use |
| `alosizer/kits/sg13g2.toml` | the same for SG13G2, without layers and drawing rules yet |
| `alosizer/kit.py` | the kit loader, which names any missing or garbled entry |
| `alosizer/characterise.py`, `alosizer/gmid.py` | ngspice sweeps of the gm/ID tables, and their lookup |
| `alosizer/equations.py` | design equations |
| `alosizer/loop.py` | behavioural model of the thermal sigma-delta loop |
| `designs/` | loop parameters per kit, and the chosen C_int and gain target of the integrator |
| `alosizer/blocks/integrator.py` | the cells' devices and nets |
| `alosizer/layout/` | primitives and cell floorplans |
| `alosizer/schematic.py` | xschem writer and netlister |
| `signoff/` | signoff configuration, the locked limits, `pending` |
| `doc/design_review.rst` | findings of the design reviews and what covers each |
| `views/sky130/` | committed schematics (generated) |
| `tests/` | pytest tests |
