# alosizer

alosizer sizes and lays out the thermopile readout of a second-order thermal sigma-delta wind sensor: a chopped OTA-C integrator and a quantizer, on SKY130 (1.8 V) and IHP SG13G2 (1.2 V). From the locked specification and a kit file it writes, for each cell, an xschem schematic with device sizes, its xschem netlist, and a layout drawn with klayout.db from the tool's own primitives (MOS with dummies, common-centroid pair, guard ring, MIM capacitor).

The SKY130 integrator, `chopper_integrator`, is sized, drawn as a schematic with its benches, and laid out whole as one cell that passes DRC, LVS and extraction (`doc/integrator.rst`, `doc/layout.rst`, `doc/offset_study.rst`, `views/sky130/chopper_integrator.md`, and the floorplan picture `views/sky130/chopper_integrator.png`). Its rows are measured on the schematic and on the extracted netlist at the four corners of the locked file; the block is 66461 um2, over the 50000 um2 of the area row. Four cells are drawn and signed off on their own, each inside its own guard ring:

| Cell | Contents | Size |
|---|---|---|
| `input_pair` | PMOS common-centroid pair, drawn as a half and its 180 degree turn, in an n-well ring with an n-tap strip between the rows | 16 fingers of 16 um by 4 um a side |
| `chopper` | four NMOS switches in two strips, with dummies, in a substrate ring | 2 um by 0.5 um each |
| `mim_cint` | two antiparallel halves of `sky130_fd_pr__cap_mim_m3_1`, six units of 28.68 um each, interleaved | 10 pF a half |
| `mim_cint_stack` | the same with `sky130_fd_pr__cap_mim_m3_2` stacked over each unit (met3 and met5 one terminal, met4 the other), each capm contacted at its edge so that no via3 lies under cap2m | 20 pF a half, 3.26 fF per um2 of box against 1.67 |

The first three cells keep their first hand sizes, and the stacked C_int cell is the integrating-rate study's capacitor; the integrator's own sizes come from the sizer. The first three are also drawn and signed off on SG13G2 (`signoff/integrator_sg13g2.toml`, `doc/layout.rst`, SG13G2 cells), where `mim_cint` has `cap_cmim` units of 33.28 um; the SG13G2 integrator is not drawn yet.

## Commands

On a fresh machine, from the repository's root:

| Command | Does |
|---|---|
| `make` | characterises both kits and builds the default kit's cells (SKY130) into `build/sky130/CELL/`: the three drawn cells' `CELL.gds`, `CELL.sch`, `CELL.spice`, and the integrator's schematic, netlist, benches and sizing report |
| `make test` | builds, characterises both kits, builds the cells of both kits (`make cells`), runs pytest, runs `signoff run` (every check, and the planted fault `other_kit_table`) on every configuration and prints `signoff/pending` |

On first use `make` creates a virtual environment in `.venv/` from the machine's `python3` and installs the project with the packages of `pyproject.toml` into it, so both commands work where the system interpreter is externally managed. The EDA tools are the machine's: xschem, Magic, Netgen, KLayout, ngspice and `signoff`. `.ci/run` installs `python3-venv` where it is missing and runs `make test` with the time of each stage.

`make characterise` (or `.venv/bin/python -m alosizer characterise --kit KIT [--narrow]`) sweeps the gm/ID tables of both kits at the four corners of each locked limits file into `build/KIT/lut/`, and at the narrow finger width into `build/narrow/KIT/lut/`, with the mismatch coefficients and plots. `.venv/bin/python -m alosizer predict --kit KIT` compares the tool's predicted gm, white noise and offset with ngspice. Both are described in `doc/characterisation.rst`.

`.venv/bin/python -m alosizer loop --kit KIT [--study]` runs the behavioural model of the thermal sigma-delta loop with the integrator's figures of `designs/integrator_KIT.toml` (the built SKY130 block's, measured; the SG13G2 budget's), integrating at gm_in / (2 N C) at the fastest crossing, and prints the loop's three rows; `--study` adds the study that chose C_int and the gain target (`doc/loop_model.rst`).

`signoff sim signoff/integrator_sky130.toml chopnoise [--schematic] --corner tt_27_1v80 --samples 0` runs the second simulation of the noise row (`alosizer/chopnoise.py`, about 20 minutes on the schematic and 76 on the extracted netlist on one core, outside CI; `doc/integrator.rst`, Second simulation of the noise row).

`.venv/bin/python -m alosizer build --kit sky130 [--cell NAME ...]` builds single cells; `--cell chopper_integrator` sizes the integrator and writes its schematic, netlist, benches and sizing report. `make measured` runs the integrator's benches on its schematic and on its extracted netlist at every corner with `signoff sim` and records the figures in `views/sky130/chopper_integrator.measured.toml` and `views/sky130/chopper_integrator.extracted.toml`, which the sizing report shows next to the predictions; run `make views` after it. `.venv/bin/python -m alosizer measured --kit sky130 --extracted --from build/signoff/integrator_sky130/spec/values.csv` reads the extracted figures from the last `make signoff` instead of simulating them again. An unknown kit stops the tool with a message that lists the known kits, before anything is written. `make views` copies the built schematics and the sizing report to `views/sky130/`, where they are committed as generated files; signoff's `rebuilt` check holds them equal to the built ones.

## Sign-off

`signoff` is the project's sign-off command and a tool that the project needs (`signoff help`). `make test`, which CI runs, runs `signoff run` on every configuration (`make signoff`), and `make signoff-release` runs `signoff run --release`, which adds the two release-only faults of the offset row; the last runs, their figures and their times on two cores are in `doc/layout.rst` (Sign-off, Run times). `signoff run signoff/integrator_sky130.toml` runs DRC (KLayout and Magic), LVS (Magic and Netgen) and extraction on the three cells and the whole integrator, and the specification rows of the locked `signoff/integrator_sky130.limits.toml`, the offset row included (40 transient runs), on the integrator's extracted netlist. Each planted fault of the offset row adds 40 such runs, so both run only with `--release`: with `swapped_chopper_phases` in, CI took 48 minutes on two cores, too near its hour; `other_kit_table` runs in every run. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row of the specification that is not met yet, with its reason. The integrator's rows are judged on its capacitance-only extraction (`parasitics = "c"`): signoff's rc netlist of the block makes each Newton iteration about 70 times dearer, which would stretch the offset row's 40 runs to hours; `doc/layout.rst` compares the rows on both extractions.

## Layout

| Path | Contents |
|---|---|
| `alosizer/kits/sky130.toml` | device names, model sections, supply, `vicm`, `vcm`, xschem symbols, GDS layers and every drawing rule that the primitives use |
| `alosizer/kits/sg13g2.toml` | the same for SG13G2 |
| `alosizer/kit.py` | the kit loader, which names any missing or garbled entry |
| `alosizer/characterise.py`, `alosizer/gmid.py` | ngspice sweeps of the gm/ID tables, and their lookup |
| `alosizer/equations.py` | design equations |
| `alosizer/loop.py` | behavioural model of the thermal sigma-delta loop |
| `designs/` | loop parameters per kit, and the chosen C_int and gain target of the integrator |
| `alosizer/blocks/integrator.py` | the drawn cells' devices and nets |
| `alosizer/blocks/chopper_integrator.py` | the integrator's topology |
| `alosizer/sizer.py`, `alosizer/flow.py` | the integrator's sizing procedure and its build |
| `alosizer/benches.py`, `alosizer/templates/benches/`, `alosizer/measure.py` | the benches and their measurements |
| `designs/sizing_KIT.toml` | the sizer's choices per kit, with reasons |
| `alosizer/layout/` | primitives, cell floorplans, the integrator's floorplan (`block.py`) and its capm.10 check (`check.py`) |
| `alosizer/schematic.py` | xschem writer and netlister |
| `signoff/` | signoff configuration, the locked limits, `pending` |
| `doc/design_review.rst` | findings of the design reviews and what covers each |
| `views/sky130/` | committed schematics, the integrator's sizing report and its measured rows (generated) |
| `views/sg13g2/` | committed schematics of the SG13G2 cells (generated) |
| `tests/` | pytest tests |
