Layout of the chopped integrator
================================

The SKY130 integrator is drawn whole, as one flat cell, by ``alosizer/layout/block.py`` from the
project's primitives (``mos_row``, ``guard_ring``, ``tap_stripe``, ``mim_array``). ``alosizer build
--kit sky130 --cell chopper_integrator`` (and so ``make``) writes
``build/sky130/chopper_integrator/chopper_integrator.gds`` next to the schematic. The floorplan is
computed from the sized netlist: a changed size packs the strips again, and nothing is placed by
hand. The same build draws ``chopper_integrator.png``, a floorplan picture of each guard ring with
its group's name, the strips and the capacitor arrays; ``make views`` copies it to
``views/sky130/chopper_integrator.png``.

Floorplan
---------

The devices lie in five levels under the integrating capacitor. A level is a row of columns, each
column one device group in its own guard ring, and the columns of a level share its track channels.
From the bottom up:

.. list-table::
   :header-rows: 1

   * - Level
     - Columns, left to right
     - Ring
   * - 0
     - nmos bias; input chopper, left half; clock generator (nmos under pmos); input chopper, right
       half; pmos bias
     - p-tap to ``vss`` for nmos, n-tap in n-well to ``vdd`` for pmos
   * - 1
     - input pair
     - n-tap in its own n-well, on ``tail``
   * - 2
     - folding stage: sinks, sink cascodes, nmos output chopper and nmos cascodes
     - p-tap to ``vss``
   * - 3
     - grounded capacitor of ``outn``; common-mode feedback; grounded capacitor of ``outp``
     - p-tap to ``vss``
   * - 4
     - tail, left half; loads, load cascodes, pmos output chopper, pmos cascodes and the
       common-mode diodes; tail, right half
     - n-tap in n-well to ``vdd``

The integrating capacitor lies above level 4, beside the devices and not over them, so its capm
covers no well, diffusion, tap, poly, li or met1 (capm.10), and no clock line runs under it. Rings
are 2.0 um apart where either lies in a well (SKY130's 1.27 um well spacing and two enclosures; the
kit file does not carry the spacing yet) and 0.8 um apart otherwise. A column whose halves are mirrored keeps 8.5 um from a column that is not,
because Magic couples shapes up to 8 um apart (``sidehalo`` and ``fringeshieldhalo`` of its SKY130
technology), and both halves must see the same neighbours.

With the sizes of ``designs/sizing_sky130.toml`` the block is 237 um wide and 288 um tall (``alosizer build``
of 2026-12-22, ``sizing.json``).

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
   * - input pair
     - 5843
   * - folding stage
     - 7359
   * - common-mode feedback
     - 2762
   * - loads
     - 1874
   * - tail, two halves
     - 2138
   * - nmos and pmos bias
     - 4646
   * - clock generator
     - 1324
   * - input chopper, two halves
     - 333
   * - grounded capacitors, two arrays
     - 2874
   * - integrating capacitor array
     - 30746
   * - gaps and the rest of the bounding box
     - 8312
   * - block
     - 68211

The clock generator's divider gives its master and slave latches two non-overlapping phases of their
own (``doc/offset_study.rst``, Clock and solver). Its 54 transistors made the clock column, and with it
level 0, 16 um wider than the 34 of the first, and the block grew from 63617 um2.

Strips and bands
----------------

Each column turns its fingers into strips: fingers of one width and length that share a source or
drain are chained on one diffusion, and every strip has one dummy finger at each end. A column packs
its strips into bands, the widest first, up to the level's width; a strip that does not fit is split
into pieces of at least three fingers. A band has a channel of gate tracks beside its gate contacts
and a channel of source and drain tracks over its diffusion, both on metal 2 at a 0.5 um pitch.
Tracks of different nets share a slot where they do not overlap. A net on more than one channel
gets a vertical spine on metal 3, and its tracks reach the spine through via2. A ring's net is
carried by the tracks of that net to every side of every ring of it in the level.

Where a band lies farther than 14.5 um from a tap contact, a tap stripe of the column's ring is
drawn below it (Magic's LU.2 and LU.3 allow 15 um). Rings and stripes are contacted every 5 um;
with contacts at the least pitch the rc netlist of the block had three times as many resistors.

Dummies have their gate on the rail that turns them off (``vss`` for nmos, ``vdd`` for pmos) and
both diffusions on the net at the end of their strip. ``build_integrator`` adds them to the cell as
devices ``MZ1`` and up before the schematic is written, so LVS matches them.

Mirrored halves
---------------

The block is drawn about the axis x = 0. Devices of the left half are drawn in a half cell, which
is placed once as drawn and once mirrored; the nets of the right half are the images of those of the
left.

.. list-table::
   :header-rows: 1

   * - Left
     - Right
   * - ``inp``, ``ga``, ``fa``, ``sa``, ``nn``, ``outn``
     - ``inn``, ``gb``, ``fb``, ``sb``, ``np``, ``outp``
   * - ``pn``, ``la``, ``qa``, ``e3``, ``e4``, ``e3_N``
     - ``pp``, ``lb``, ``qb_load``, ``e1``, ``e2``, ``e1_N``

Of two devices that are each other's image, the one that touches ``inp``, ``fa``, ``sa``, ``outn``,
``la``, ``qa``, ``e3`` or ``e4`` is drawn on the left. A device that is its own image and lies in a
mirrored column (the tail, the common-mode diodes) gives half its fingers to each side, and an odd
finger goes to a strip in the middle. The bias and the clock generator are drawn once, in columns
that are not mirrored. A device with no image stops the build with an error.

The input pair has two rows of ``mult`` fingers. Each row reads the same backwards with the two
devices exchanged, and the upper row is the lower one with the devices exchanged, so the devices
share their centroid and the pair is its own mirror image. With a finger count that is not a
multiple of 4, a lone finger at each end of a row shares its drain with the end dummy.

A net of a chopper or of the pair lands on both sides. Its track is drawn as a piece on each side,
in the slot of its image's piece, and the net has a spine on each side. One crossing track joins
the two spines. It runs over the widest diffusion in the net's reach, and the image's crossing
lies in the neighbouring slot, so that both see the same below them. These crossings are the only
tracks of a differential net that are not mirrored.

Capacitors
----------

The integrating capacitor is one ``mim_array`` of ``2 MF`` units, the two antiparallel halves
interleaved as a checkerboard. Its column count is the one that gives the least block area. The
array's channels alternate between ``outn`` and ``outp``, so with an even number of rows one net
would have one channel more; a bus of the other net on both plate metals is drawn beyond the top
channel. Its left spine is ``outn`` and its right spine ``outp``; both reach down to a metal 4 strap
above level 4, which also takes the grounded capacitor's top plate and meets the metal 3 spine of
the output. Each grounded capacitor is an array beside the common-mode feedback; its bottom plate
turns inward to a ``vss`` spine.

``alosizer/layout/check.py`` reads a GDS and lists every piece of nwell, diff, tap, poly, li or met1
under a capm shape, the capm.10 rule that neither of signoff's SKY130 decks runs. A layout that is
missing, unreadable, without a capm shape or with more than one top cell is an error.
``tests/cases/make_mim_cases.py`` writes the two test layouts, afresh in each test run because GDS
files are not committed: a transistor row with two MIM units beside it, and the same with one unit
moved half over the row.

``mim_stack_array`` stacks ``sky130_fd_pr__cap_mim_m3_2`` (cap2m, met4 to met5) over each
``sky130_fd_pr__cap_mim_m3_1`` unit in one footprint, with met3 and met5 as one terminal and met4 as
the other. No via3 may lie under cap2m (cap2m.8), so each capm runs 0.68 um past its cap2m on one side
and is contacted by a row of via3 in that strip. Every layer and rule comes from the kit file's
``[devices.mim_upper]`` and its ``mim_upper_*`` rules; the 30 um longest side is the limit of Magic's
device generator for both MIMs, which neither deck states as a rule. The cell ``mim_cint_stack`` holds
two antiparallel halves of six stacked units each (20 pF a half) and passes signoff's drc, lvs and pex
(``signoff run signoff/integrator_sky130.toml --only lock,rebuilt,drc,lvs,pex``, 2026-12-23). On
Magic's extraction, with the devices at the kit's nominal 2.0 fF/um2 and the wiring between the
terminals added, it holds 3.26 fF per um2 of its box against 1.67 for ``mim_cint`` (1.96 times;
``tests/test_extraction.py``). Every cap2m lies inside its capm, so the capm.10 check covers the stack.
The block does not use it yet.

SG13G2 cells
------------

The primitives draw on SG13G2 from ``alosizer/kits/sg13g2.toml`` alone, by the same roles as on
SKY130. Its rules are those of the kit's layout rules (``libs.doc/doc/SG13G2_os_layout_rules.pdf``,
whose tables ``libs.tech/klayout/tech/drc/docs/main_rules.md`` and ``extra_rules.md`` repeat), each
cited by its name and section. The kit differs from SKY130 where the drawing notices it:

- There is one contact level, Cont to Metal1, and no poly contact marker.
- n+ diffusion is Activ without pSD, so an nmos row carries no implant and an n-tap is Activ in NWell.
  pSD encloses a pmos gate by 0.30 um (pSD.i), more than the 0.18 um around P+ Activ (pSD.c).
- ``cap_cmim`` lies between Metal5 and TopMetal1 and is contacted by Vmim, drawn at the TopVia1 size as
  the kit's PCell draws it. Because TopMetal1 covers each unit as its top plate, a bus is kept 1.64 um
  from the units (TM1.b), which is more than MIM.e asks, and the TopVia1 of a bus keeps TopMetal1's
  0.42 um enclosure (TV1.d). A unit is at most 75 um a side (MIM.g, 5625 um2); ``mim_array`` refuses a
  larger one and names the rule.
- A Metal2 track with one via is lengthened to Metal2's least area (M2.d).

The IHP xschemrc sources its DRC and menu files from ``$PDK_ROOT/$PDK``, so the netlister runs xschem
with ``PDK`` set to the kit's own folder. Its symbols take ``w``, ``l``, ``ng`` and ``m``, written from
each device entry's ``attributes`` in the kit file.

``input_pair``, ``chopper`` and ``mim_cint`` keep their SKY130 sizes (``mim_cint`` has six units of
33.28 um a half, 10 pF at 1.5 fF/um2). ``signoff/integrator_sg13g2.toml`` signs them off, and its
``[[rebuilt]]`` entries hold ``views/sg13g2/`` equal to the built schematics. The block is listed with no
layout, so its specification rows stay pending. DRC, LVS and extraction pass on the three cells
(``signoff run signoff/integrator_sg13g2.toml``, 2026-12-23, SIGNOFF OPEN with only the specification's
rows open):

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - SKY130 (um2)
   * - ``input_pair``
     - 3995.3
     - 3914.8
   * - ``chopper``
     - 162.8
     - 150.14
   * - ``mim_cint``
     - 17784
     - 12509

The machine has no PDF reader, so the rules were read from the kit's DRC decks and from the Markdown
tables that repeat the layout rules; where only those name a rule (Act.c, Gat.c and MIM.a to MIM.g among
them), the section cited is that of its family in the tables, not one read in the document itself.
``poly_contact_implant_space`` is 0 because no SG13G2 rule limits it, and TopMetal1's least area is TM1.a
squared, because the kit states none.

Fit
---

``block.fit(kit, sizes, budget)`` plans the floorplan and returns the block's area and the most
C_int units a half that keep it within the budget, by default the ``area`` row of the locked limits
file (50000 um2). Only the capacitor array changes with the unit count, so the search takes one
floorplan. ``block.require_fit`` raises ``AreaError`` with a message naming the area, and
``block.closest`` returns the sizes with the largest C_int that fits, in units of the same side.
``build_integrator`` records the figures in ``sizing.json`` under ``layout``.

.. list-table::
   :header-rows: 1

   * - Budget (um2)
     - C_int units a half
     - C_int (pF)
   * - 68211 (as sized)
     - 14
     - 50.0
   * - 50000
     - 4
     - 14.3
   * - 45000
     - 3
     - 10.7

The devices, rings and routing take 148 um of the block's height, 35070 um2. The largest parts are
the input pair and the folding stage, where the nmos cascodes (62 fingers of 10 um by 2 um a side)
fill two bands.

Sign-off
--------

``signoff/integrator_sky130.toml`` holds the block as one cell with its layout, on the capacitance-only
extraction (``parasitics = "c"``), and the benches ``ac``, ``noise``, ``swing``, ``supply`` and
``offset``. ``make signoff``, which ``make test`` and so CI runs, runs every check with the fault
``other_kit_table``; ``make signoff-release`` adds the two offset faults, ``half_input_pair`` and
``swapped_chopper_phases``, which run only with ``--release`` (Run times).

The release run of 2026-12-23 (``taskset -c 4-7 signoff run signoff/integrator_sky130.toml --release
-v``, in a clean clone of 9ae538f beside a copy of the shared folder, 35 min on four cores, of which
spec 574 s and faults 1445 s; verdict FAIL, as a release run must be while rows are pending): DRC, LVS and
extraction pass on the block and the three cells, the faults check catches ``swapped_chopper_phases``
(-3123 uV) and not ``half_input_pair`` (1.36 uV) or ``other_kit_table`` (98.99 to 99.87 dB), as
``doc/offset_study.rst``, Planted faults, says, and the block's area is 66461 um2 (over the 50000 um2 row,
pending). This is the design with the repairs of the third review: the cascode-mismatch term mended (nmos
cascodes of 15 fingers a side instead of 62), the tables read in log(ID/W) in the kit's simulator mode,
and the noise row read in the band after chopping. On the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Row
     - tt, 27 C, 1.80 V
     - ss, -40 C, 1.62 V
     - ff, 50 C, 1.62 V
     - ff, 50 C, 1.98 V
     - Limit
   * - ``ac.gain_db``
     - 100.62
     - 97.69
     - 99.20
     - 100.65
     - at least 70
   * - ``noise.white_nv`` (in band after chopping)
     - 60.90
     - 50.45
     - 64.40
     - 63.42
     - at most 40
   * - ``noise.floor_nv`` (static floor, printed)
     - 33.76
     - 26.00
     - 36.97
     - 36.25
     -
   * - ``swing.vpp``
     - 1.127
     - 1.054
     - 0.907
     - 1.199
     - at least 0.8
   * - ``supply.idd_ua``
     - 25.06
     - 24.60
     - 25.09
     - 25.25
     - at most 60
   * - ``offset.vos_uv``, abs(mean) + 3 sigma of 40 samples
     - 1.78
     -
     -
     -
     - within 10

The noise row and the area are missed and pending; every other row is met. On the schematic (``make
measured``, 2026-12-23) the swing reads 1.130, 1.055, 0.909 and 1.204 V. The stretch rows: CMRR met
(87.0 dB at worst), PSRR met (80.2 dB at worst) over 40 samples. The release run of 2026-12-22, on the
design before the repairs, read the gain at 99.05 to 100.74 dB, the static noise floor at 26.0 to
37.0 nV/rtHz (then the row's figure), the swing at 0.869 to 1.171 V, the supply at 24.1 to 24.8 uA and
the offset at 0.71 uV, with the area at 68211 um2.

Why not rc
~~~~~~~~~~

The issue asked for ``parasitics = "rc"``. Signoff's rc extraction runs Magic's ``extresist`` with
``simplify off`` on every net, supplies and wells included: the block's netlist held 17328 resistors
among 3322 nodes, 90 % of them on ``vss``, ``vdd`` and ``tail``, from 0.017 ohm to 6.8e14 ohm. One
Newton iteration of its operating point took 24 ms (matrix factoring 12 s of 17 s for 498 iterations,
with ``.options klu``) against 0.33 ms for the ``"c"`` netlist (518 iterations), and reading the
netlist took 26 s against 10 s. An offset run of about 27000 iterations would take about 11 minutes
on rc, so the offset row's 40 runs would take hours even on eight cores. On the quantities that do not
depend on the clock, the two extractions agree at tt, 27 C, 1.80 V (``signoff sim`` of each, one run):

.. list-table::
   :header-rows: 1

   * - Row
     - ``"c"``
     - ``"rc"``
   * - ``ac.gain_db``
     - 100.74
     - 100.20
   * - ``noise.white_nv``
     - 33.77
     - 33.81
   * - ``supply.idd_ua``
     - 24.565
     - 24.562

The ``"c"`` figures are of the present block with an earlier bench (10 ns clock edges), the rc ones of the
same layout; the rc swing run was stopped after 30 minutes. An earlier study of the offset found the
extracted netlist with its wire resistors shorted within 0.04 to 0.10 uV of the ``"c"`` runs of the same
two seeds (``doc/offset_study.rst``, Monte Carlo).

Run times
---------

Measured on 2026-12-23, ``.ci/run`` on a clean clone of cf575ba laid beside a copy of ``shared/`` with
``taskset -c 0,1`` (two cores), with both configurations in ``make test``: install 22 s, characterise
104 s, build 53 s, pytest 354 s (775 passed, 4 listed misses), signoff 1167 s, 1700 s in all, exit 0.
The SKY130 configuration took lock 0, rebuilt 0, DRC 13, LVS 7, extraction 7, spec 1086 and faults 71 s
(``other_kit_table``), and the SG13G2 configuration's three cells DRC 8, LVS 3 and extraction 3 s; both
ended SIGNOFF OPEN. The SG13G2 block's benches are not built. Scaled from SKY130's spec check (1086 s on
two cores) and PSP's twice as slow simulation, its rows would add about 36 minutes, which CI's hour on two
cores cannot hold beside the rest; its offset row's 40 runs are the bulk of it, as on SKY130.

Measured on 2026-12-22, ``.ci/run`` on a clean clone laid beside a copy of ``shared/`` with
``taskset -c 0,1`` (two cores):

.. list-table::
   :header-rows: 1

   * - Stage
     - CI as it is (commit 6762a06)
     - with ``swapped_chopper_phases`` in every run (commit 2418759)
   * - install
     - 19 s
     - 20 s
   * - characterise
     - 112 s
     - 106 s
   * - build
     - 30 s
     - 23 s
   * - pytest
     - 245 s
     - 218 s
   * - signoff: lock, rebuilt, DRC, LVS, extraction
     - 0, 0, 10, 47, 47 s
     - 0, 0, 8, 7, 7 s
   * - signoff: spec (every row, the offset's 40 runs included)
     - 1055 s
     - 973 s
   * - signoff: faults
     - 78 s (``other_kit_table``)
     - 1549 s (``other_kit_table`` and ``swapped_chopper_phases``, one core each)
   * - in all
     - 1540 s
     - 2890 s

The first column's LVS and extraction ran beside a pytest on six other cores. Both runs ended with
SIGNOFF OPEN: the area row and the surviving ``other_kit_table`` are pending. With one offset fault in,
CI took 48 minutes, too near its hour for a slower two-core machine; with both it was not run (signoff
gives each fault one core, so the two could run side by side in about the same time, but that was not
measured). Both run only with ``--release``.

The specification's rows on the ``"c"`` netlist, from the full run (``signoff run`` with
``taskset -c 2-7``, six cores shared with other work):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time of one run
   * - ``offset``
     - 40 mismatch samples at tt
     - about 108 core-seconds (all 40 in about 12 minutes on six cores)
   * - ``swing``
     - four corners
     - with the DC sweep of that run, past signoff's 30 minutes at every corner (1115 to 1361 gmin ramps
       when stopped); with the present transient sweep, all four corners in 99 s together with ``ac``,
       ``noise`` and ``supply`` (``alosizer measured --kit sky130 --extracted`` with ``taskset -c 0-5``,
       2026-12-22)
   * - ``ac``, ``noise``, ``supply``
     - four corners, and 40 mismatch samples of ``ac`` for the stretch rows
     - seconds each

The swing bench first swept the open-loop integrator point by point with ``.dc``. In the kit's ``hs``
compatibility mode (``set ngbehavior=hsa``) such a sweep starts a gmin ramp at nearly every point, on the
schematic too and with either solver. Signoff sets that mode itself. It writes the line into the
``.spiceinit`` of its own ``spice/`` folder and points ngspice to it with ``SPICE_USERINIT_DIR``, and the
kit's ``spinit``, which holds the same line, is not read. In the earlier design (runs outside signoff,
2026-12-22) the sweep took 483 s at tt on the schematic in that mode and 27 s with 7 ramps without it,
and in that mode one corner of the extracted netlist took 2520 s even with a ``.nodeset`` of every net.
In those runs the sweep was slow with the ``hs`` mode set alone and not with ``a`` alone. The cause in
the mode was not found, but in ngspice's source a DC sweep starts every point from a cold operating point
in that mode.

The bench now steps the input in a transient instead: a ``pwl`` source with a breakpoint at every step
holds each of the 650 steps a side for 1e6 s, with ``method=gear`` and truncation limits loose enough
(``trtol=1e6``, ``chgtol=1``) that each step takes the whole hold, and ``linearize`` reads the outputs at
the breakpoints. Every time constant of the block is far shorter than the hold, so each point is the
operating point reached from the point before, and no gmin ramp is needed. The transient's own operating
point opens the servo: its capacitor starts at zero, as in the DC sweep.

The two sweeps were compared on the schematic on 2026-12-23. The deck is the one that ``signoff sim
signoff/integrator_sky130.toml swing --schematic --corner C --samples 0`` wrote (``run.sp`` with its
``cells.spice``). Its DC variant replaces each transient and its ``linearize`` by ``dc vx 0 -13 -0.02``
or ``dc vx 0 13 0.02``, with ``vdir`` left at 1, and is otherwise the same deck. Each deck was run once
with ngspice-45 (``ngspice -b run.sp``) in a folder of its own, with one thread, under signoff's
``.spiceinit`` (mode ``hsa``) and under the same file without the ``ngbehavior`` line (no compatibility
mode). The swing was read with ``SIGNOFF_DIR=FOLDER .venv/bin/python -m alosizer.measure swing``. The
times are wall times on the shared eight-core machine, with up to three of these runs at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - DC sweep (V)
     - Transient, hold 1e6 s (V)
     - DC sweep time
     - Transient time
   * - tt_27_1v80
     - ``hsa``
     - 1.13019
     - 1.13001
     - 241 s
     - 20 s
   * - tt_27_1v80
     - none
     - 1.13081
     - 1.12982
     - 2.5 s
     - 15 s
   * - ss_m40_1v62
     - ``hsa``
     - 1.05499
     - 1.05519
     - 259 s
     - 16 s
   * - ss_m40_1v62
     - none
     - 1.06041
     - 1.05994
     - 3.4 s
     - 15 s

The transient runs in mode ``hsa`` read what ``signoff sim`` read from the same decks (1.13001 and
1.05519 V). The two sweeps agree within 0.2 mV in mode ``hsa`` and within 1 mV without it, which is
within ngspice's default relative tolerance of 1e-3 (neither the decks nor the start files set
``reltol``). The mode moves the swing more than the sweep does, by 0.2 to 0.6 mV at tt and 4.8 to 5.4 mV
at ss. In mode ``hsa`` the DC sweep started a gmin ramp at 1302 and 1299 of its 1302 points (tt, ss), and
without the mode at 2 and 6. The transient's options (``method=gear trtol=1e6 chgtol=1``) stay in the DC
decks. A DC run at tt without them wrote the same data in either mode.

The comparison of the earlier design (2026-12-22), with a transient of 1e4 s hold beside the bench's, is
not given here, because its DC figures came from other runs than its transient figures and cannot be
rerun on the present design. For that design the transient bench took 36 s for the schematic's four
corners (``signoff sim ... swing --schematic --samples 0``, three cores) and 234 s for the extracted
netlist's (``signoff sim signoff/integrator_sky130.toml swing --samples 0``, three cores), both on
2026-12-22. Its extracted swing read 1.105, 1.026, 0.869 and 1.171 V, 0.02 to 0.03 V under its
schematic's. The extracted gain at the balance point equalled the schematic's to 1e-4 dB, as a
capacitance-only netlist must at DC, and what moved the ends of the swing was not traced.

On two cores the offset row's 40 runs take 792 s (``taskset -c 0,1 signoff sim
signoff/integrator_sky130.toml offset -j 2``, 2026-12-22), and each offset fault as long again, so CI
runs every row and ``other_kit_table``, and the two offset faults run only with ``--release`` (the
stage times are at the head of this section).

Paired nodes after extraction
-----------------------------

``tests/test_block_layout.py`` extracts the block with ``parasitics = "rc"`` from a configuration of its
own in ``build/``, sums the capacitance of each net over its pieces and holds both sides of each pair to
the same capacitance, within 10 %, to the substrate (``vss``) and to each clock line of ``block.CLOCKS``:
``clk``, ``clkb``, the flip-flop's ``clkd``, ``clke``, ``clm``, ``clmb``, ``cls`` and ``clsb``, and
``ph1``, ``ph2``, ``ph1b`` and ``ph2b`` (pytest of 2026-12-22).

.. list-table::
   :header-rows: 1

   * - Pair
     - To ``vss`` (fF)
     - Largest difference to a chopper phase
     - Flip-flop lines
   * - ``ga``, ``gb``
     - 8.85, 10.34 (16.9 %, fails)
     - 8.3 % (``ph2b``)
     - ``clkd``, ``clm``, ``clmb``, ``clsb`` 0.007 to 0.024 fF on ``ga`` only, ``clke`` 0.006 fF on
       ``gb`` only (fail)
   * - ``fa``, ``fb``
     - 3.87, 3.56 (8.5 %)
     - 1.6 % (``ph2b``)
     - ``clsb`` 0.004 fF on ``fa`` only (fails)
   * - ``inp``, ``inn``
     - 0.108, 0.108
     - 0
     - none
   * - ``nn``, ``np``
     - 19.43, 19.42
     - 2.5 % (``ph1b``)
     - none
   * - ``la``, ``lb``
     - none
     - 2.0 % (``ph1b``)
     - none
   * - ``pn``, ``pp``
     - none
     - 2.5 % (``ph1b``)
     - none
   * - ``outp``, ``outn``
     - 343.1, 336.6 (1.9 %)
     - 5.7 % (``ph2``)
     - none

The two failing pairs are listed misses of the test (``tests/misses.toml``). Level 0 is the one part of
the surroundings of ``ga``, ``gb``, ``fa`` and ``fb`` that is not mirrored: the bias columns beside the
input chopper are nmos on the left and pmos on the right, and the clock generator grew by the
flip-flop's own phases, whose lines couple to one side only (which of their tracks do so was not
traced). Before that
change ``ga``, ``gb`` to ``vss`` were 9.71, 10.63 fF (9.4 %). The couplings are of a few attofarads,
against 1.5 fF to each chopper phase; drawing the flip-flop's lines symmetrically was not done.
