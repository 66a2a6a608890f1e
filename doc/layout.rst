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

With the sizes of ``designs/sizing_sky130.toml`` the block is 227 um wide and 280 um tall.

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
     - 3469
   * - clock generator
     - 613
   * - input chopper, two halves
     - 249
   * - grounded capacitors, two arrays
     - 2874
   * - integrating capacitor array
     - 30746
   * - gaps and the rest of the bounding box
     - 5690
   * - block
     - 63617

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
   * - 63617 (as sized)
     - 14
     - 50.0
   * - 50000
     - 7
     - 25.0
   * - 45000
     - 3
     - 10.7

The devices, rings and routing take 140 um of the block's height, 31800 um2. The largest parts are
the input pair and the folding stage, where the nmos cascodes (62 fingers of 10 um by 2 um a side)
fill two bands.

Sign-off
--------

The block was signed off outside CI, with ``signoff run``, as one cell with ``parasitics = "rc"``, from a configuration with the
layout in its ``[[cell]]`` entry: DRC (KLayout and Magic), LVS (175 devices and 9 ports) and extraction
pass. The extracted netlist holds about 16400 resistors, nearly all on ``vss``, ``vdd`` and ``tail``.
``signoff/integrator_sky130.toml`` does not hold the layout yet, so CI signs off the block's rows on its
schematic and does not run the block's DRC, LVS and extraction: with the layout there, every bench
runs on the extracted netlist, and those runs do not fit CI (see Run times). ``tests/test_block_layout.py``
extracts the block from a configuration of its own in ``build/`` for the paired-node test.

The benches on the rc netlist, run once outside CI, give at the four corners:

.. list-table::
   :header-rows: 1

   * - Row
     - tt, 27 C, 1.80 V
     - ss, -40 C, 1.62 V
     - ff, 50 C, 1.62 V
     - ff, 50 C, 1.98 V
     - Limit
   * - ``ac.gain_db``
     - 100.2
     - 98.6
     - 99.3
     - 100.1
     - at least 70
   * - ``noise.white_nv``
     - 33.8
     - 26.0
     - 37.0
     - 36.3
     - at most 40
   * - ``swing.vpp``
     - 1.14
     - 1.06
     - 0.90
     - 1.21
     - at least 0.8
   * - ``supply.idd_ua``
     - 24.6
     - 24.1
     - 24.6
     - 24.7
     - at most 60

The swing figures come from signoff's own decks, rerun outside signoff with ngspice's KLU solver
(``.options klu``), because with the default solver each swing run passed signoff's 30 minutes.

Run times
---------

Measured with ``taskset -c 0,1``, two runs at a time:

.. list-table::
   :header-rows: 1

   * - Stage
     - Time
   * - lock, rebuilt
     - under 1 s each
   * - DRC of the four cells
     - 7 s
   * - LVS of the four cells
     - 7 s
   * - extraction, rc
     - 12 s
   * - ``ac``, one corner
     - 266 to 521 s
   * - ``noise``, one corner
     - 74 to 106 s
   * - ``swing``, one corner
     - over 1800 s, stopped at signoff's limit
   * - ``supply``, four corners with their extraction
     - 465 s

Every operating point of the rc netlist takes 1.5 to 3 minutes of gmin stepping with ngspice's
default solver, and the ``ac`` bench solves three. With ``.options klu`` on one core the tt ``ac``
run took 28 s instead of 274 s with the same figures, and a swing run 112 to 205 s. KLU does not run
``.noise``; a later ``.options sparse`` in the noise deck restores the default solver, and that run
took 48 s. At these times the spec stage alone (four benches at four corners and the 40 mismatch
samples of ``ac``) takes hours on two cores, far over CI's 60 minutes. With ``parasitics = "c"`` the tt ``ac`` run,
extraction included, took 6 s, but one swing run at ff, 50 C, 1.62 V was still unfinished after 500 s
(with KLU, eight cores shared with other runs), against about 1 s on the schematic.

Paired nodes after extraction
-----------------------------

``tests/test_block_layout.py`` sums the capacitance of each net over its pieces and holds both
sides of each pair to the same capacitance, within 10 %, to the substrate (``vss``) and to each of
``clk``, ``clkb``, ``ph1``, ``ph2``, ``ph1b`` and ``ph2b``.

.. list-table::
   :header-rows: 1

   * - Pair
     - To ``vss`` (fF)
     - Largest difference to a clock
   * - ``ga``, ``gb``
     - 9.71, 10.63 (9.4 %)
     - 4.0 % (``ph1b``)
   * - ``fa``, ``fb``
     - 3.41, 3.17 (7.4 %)
     - 1.6 % (``ph1b``)
   * - ``inp``, ``inn``
     - 0.108, 0.108
     - 0
   * - ``nn``, ``np``
     - 19.37, 19.37
     - 1.8 % (``ph2b``)
   * - ``la``, ``lb``
     - none
     - 2.0 % (``ph1b``)
   * - ``pn``, ``pp``
     - none
     - 2.5 % (``ph1b``)
   * - ``outp``, ``outn``
     - 344.1, 337.7 (1.9 %)
     - 7.0 % (``ph1b``)

None of these nets couples to ``clk`` or ``clkb``. The margins of ``ga``, ``gb`` and ``fa``, ``fb``
to ``vss`` are the smallest. Level 0 is the one part of their surroundings that is not mirrored: the
bias columns beside the input chopper are nmos on the left and pmos on the right.
