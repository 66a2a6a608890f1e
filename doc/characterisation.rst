Characterisation and predictions
================================

The sizer works from gm/ID tables that alosizer sweeps itself in ngspice, one table per kit and per
corner of the locked limits file. ``alosizer characterise --kit KIT`` writes them to
``build/KIT/lut/CORNER.npz`` together with the mismatch coefficients in ``build/KIT/lut/mismatch.json``
and plots of gm/ID against ID/W and gm/gds against gm/ID in ``build/KIT/lut/plots/``. Tables are never
committed. A table is written under a temporary name and renamed when complete, so a process that reads
``build/KIT/lut/`` during a run sees either the old table or the new one.

Sweeps
------

Each corner takes two ngspice runs that load the models once each. The deck holds one NMOS and one PMOS
of one 10 um finger for every length of the grid, drives all gates, drains and bulks from three shared
sources (the PMOS through unity-gain inverting sources, so every table holds magnitudes). The first run
sweeps VGS and VDS in one nested DC sweep and steps VSB with ``alter``. The second run steps the three
sources over the noise grid and runs one ``.noise`` analysis at each point. Every drain current is
sensed by its own source and the senses are summed into one output, so the noise summary of that one
analysis gives the drain current density of each device. Every run has its own folder under
``build/KIT/lut/runs/`` and one thread, and the corners run in parallel (``--jobs``). Every run of the
project's own harness (``alosizer.spice.run``: the tables, the predictions and the tests) takes the
``set`` lines of the kit's own ngspice start file, as signoff's runs do: ``ngbehavior=hsa`` and
``ng_nomodcheck`` on SKY130, none on SG13G2, whose start file sets no mode. One table point (an nfet of
10 um by 1 um at VGS 0.5 V and half the supply) gives the same ID and gm within 1 % in both modes on both
kits (``tests/test_spice.py``), and the committed points of ``tests/cases/KIT_points.json`` came out equal
to 1e-6 when the tables were swept again in the kit's mode (pytest of 2026-12-23).

The SKY130 grid runs to L = 20 um, the end of both devices' length bin that starts at 8 um, because the
devices inside the chopped path need long channels for their flicker at the chopper frequency
(``doc/integrator.rst``, Noise in the band after chopping). The SG13G2 grid still ends at 8 um.

.. list-table::
   :header-rows: 1

   * - Quantity
     - SKY130
     - SG13G2
   * - L (um)
     - 0.15, 0.25, 0.5, 1, 2, 4, 8, 12, 20
     - 0.13, 0.25, 0.5, 1, 2, 4, 8
   * - VGS, VDS
     - 0 to 2.0 V in 25 mV steps
     - 0 to 1.325 V in 25 mV steps
   * - VSB
     - 0, 0.2, 0.4 V
     - 0, 0.2, 0.4 V
   * - noise grid, VGS
     - 0.05 to 2.0 V in 50 mV steps
     - 0.05 to 1.3 V in 50 mV steps
   * - noise grid, VDS
     - 0.1, 0.2, 0.45, 0.9, 2.0 V
     - 0.1, 0.2, 0.3, 0.6, 1.325 V
   * - noise grid, VSB
     - 0, 0.2, 0.4 V
     - 0, 0.2, 0.4 V

The grid runs to 1.1 times the nominal supply, so the high-supply corner is inside it. The stored
quantities are ID/W, gm/ID, gds/ID, gmb/ID, cgg/W, cgs/W, cgd/W, cdb/W, VTH and VDSAT on the full grid,
and three noise quantities on the noise grid.

.. list-table::
   :header-rows: 1

   * - Name
     - Quantity
     - Unit
   * - ``sth_gm``
     - white drain current density over gm
     - A^2/Hz/S
   * - ``svg_fl_wl``
     - gate-referred flicker density at 1 Hz times W L
     - V^2 um^2/Hz
   * - ``fl_exponent``
     - exponent a of the flicker density's 1/f^a
     - 1

The two ff corners of a kit differ only in their supply, which names a table but is no part of the
sweep, so they share one simulation and its tables are written under both names (``simulated`` in a
table's metadata names the corner that ran).

Noise fit
---------

Each spectrum is taken at one frequency per decade from 0.01 Hz to 10 MHz and read as
S = F/f^a + W + K f^2. The fit solves that model exactly at 1 Hz, 10 Hz, 100 kHz and 10 MHz, with the
exponent a found by bisection between 0.2 and 2.5. The six frequencies that the fit does not use check
it. Where the model misses any of them by more than 2 %, or where F or W comes out not positive, the
three noise quantities of that point are stored as NaN. The K f^2 part is gate noise that the drain
capacitance couples in at high frequency, which hides the white part of a device far below threshold.
Without it the same check leaves 428 nfet and 1102 pfet points of the SKY130 typical corner without a
fit, against none and 228 with it.

.. list-table:: Fit at the typical corners, from ``make characterise``
   :header-rows: 1

   * - Device
     - a
     - Points without a fit
   * - SKY130 nfet_01v8
     - 0.840
     - 0 of 4200
   * - SKY130 pfet_01v8
     - 1.000 (up to 1.054 far below threshold)
     - 228 of 4200
   * - SG13G2 sg13_lv_nmos
     - 1.000
     - 0 of 2730
   * - SG13G2 sg13_lv_pmos
     - 1.000
     - 0 of 2730

Every point without a fit lies below 3e-17 A/um at gm/ID above 28, at every corner, and the exponent
departs from 0.840 or 1.000 by more than 0.5 % only below 1e-18 A/um. The slow corner leaves 686 pfet and
5 nfet points of SKY130 without a fit. The exponent of 0.84 is the ``ef`` of the SKY130 nfet model. The
previous tables took a = 1 from two frequencies, 1 Hz and 10 MHz. That put part of the nfet's flicker into
its white part, which came out 1.31 times high at the median point above 0.1 nA/um and up to 26 times in
strong inversion at L = 0.15 um, and it made the nfet's flicker at 1 kHz and 10 kHz 3.0 and 4.4 times low.

Note that the SKY130 models give a white density in weak inversion that is not the shot noise 2 q ID.
At VDS = 0.9 V, gm/ID above 20 and ID/W above 10 pA/um, the nfet's is 1.2 to 2.6 times 2 q ID and the
pfet's 0.5 to 1.2 times. The tables follow the models, against which the design is signed off.

Lookup
------

``alosizer.gmid.Table`` interpolates linearly in log L, VSB, VGS and VDS, and reads ID/W in its
logarithm. ID/W rises exponentially with VGS in weak inversion, where a linear interpolation between
nodes read it 8 to 54 % high at the points below; gm/ID, gds/ID and the noise ratios vary slowly enough
to be read linearly. The four points lie between the nodes of L, VGS and VSB, in weak inversion, at the
slow or the fast corner, and are held against direct ngspice operating points within 5 % on ID/W and gm
(``tests/test_gmid.py``; the points and their figures are ``tests/cases/offnode_points.json``, written by
``tests/cases/make_offnode_points.py``). The errors of the lookup against those operating points, on the
tables of ``make characterise`` of 2026-12-23:

.. list-table::
   :header-rows: 1

   * - Kit, corner, device
     - L (um), VGS, VDS, VSB (V)
     - gm/ID
     - ID/W (gm), linear
     - ID/W (gm), logarithmic
   * - SKY130, ss_m40_1v62, nfet
     - 1.5, 0.4125, 0.45, 0.3
     - 36.2
     - +47.9 % (+47.9 %)
     - -2.5 % (-2.5 %)
   * - SKY130, ff_50_1v62, pfet
     - 3, 0.6125, 0.45, 0.1
     - 27.0
     - +44.2 % (+43.7 %)
     - +0.6 % (+0.2 %)
   * - SG13G2, ss_m40_1v08, pmos
     - 3, 0.2875, 0.3, 0.1
     - 42.1
     - +54.2 % (+54.0 %)
     - +0.4 % (+0.3 %)
   * - SG13G2, ff_50_1v08, nmos
     - 6, 0.1625, 0.3, 0.25
     - 22.7
     - +8.1 % (+8.0 %)
     - -1.4 % (-1.5 %)

Every lookup raises
``TableError`` for a point outside the grid, naming the axis (L, VSB, VGS or VDS) and whether the table or
the noise grid is meant, and for a result that is not a finite number. The VDS = 0 column carries no
current, so gm/ID and every lookup that needs it fail below 25 mV of VDS, and the noise quantities fail
below 0.1 V of VDS and 50 mV of VGS. ``size`` refuses a gm that is not positive.

``vgs_for`` and ``at`` take a gm/ID target on the falling side of the gm/ID curve. Where the curve meets
the target more than once, the lowest VGS is taken unless the caller passes the current density it wants
(``id_w``, A/um), in which case the crossing nearest that density by ratio is taken. ``at`` returns every
table quantity at that VGS and also the following.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``vgs``
     - VGS of the point (V)
   * - ``crossings``
     - every VGS after the gm/ID peak at which the curve meets the target, lowest first
   * - ``branch``
     - ``first`` for the lowest crossing, ``id_w`` where the density chose one
   * - ``gm_id_change``
     - change of gm/ID over the 100 mV of VGS around the point, per 100 mV
   * - ``flat``
     - true where that change is under 1.0

The SKY130 pfet's gm/ID has a shoulder between 14 and 17.5 at every length, over about a decade of
ID/W. At L = 0.15, 4 and 8 um it dips and recovers there, so a target on it is met up to three times. A target on the shoulder is reported as flat, and a sizer must then move its target or length, or
pass the density it wants. The ideal plateau of weak inversion near the gm/ID peak is flat as well.

Finger width
------------

The sizer draws analog devices in fingers of one of two widths, each with its own tables: 10 um
(``settings(kit)["width"]``, tables in ``build/KIT/lut/``) for every device at least half that wide, and
1 um (``narrow_width``, tables in ``build/narrow/KIT/lut/`` from ``alosizer characterise --narrow``) for
the narrower ones, such as the mirror units and the bias diodes of the integrator. A table carries its
width as ``Table.width``. The SKY130 models are binned in
width, and a finger of 7 um or more shares the bin of the 10 um table. SG13G2's PSP models scale with
width continuously. The figures below compare a single finger with a 10 um device in the same run, at
L = 0.15 (SKY130) or 0.13 (SG13G2), 0.5, 1, 2, 4 and 8 um, at the four VGS where the 10 um device has
gm/ID 6, 10, 14 and 20, with VDS at half the supply. The on-resistance is taken at VGS of the supply and
25 mV of VDS.

.. list-table:: Finger against a 10 um device, from ``alosizer predict``
   :header-rows: 1

   * - Device
     - Finger (um)
     - gm/ID at equal ID/W
     - ID/W at equal VGS
     - On-resistance
   * - SKY130 nfet
     - 2
     - -5.5 to +3.1 %
     - -46.0 to -6.6 %
     - +3.1 to +6.4 %
   * - SKY130 nfet
     - 5
     - -2.9 to +6.5 %
     - -36.5 to -3.1 %
     - +0.3 to +1.7 %
   * - SKY130 nfet
     - 16
     - 0.0 to +0.1 %
     - +0.3 to +0.7 %
     - -0.3 to -0.2 %
   * - SKY130 pfet
     - 2
     - -6.7 to +1.7 %
     - +7.1 to +139 %
     - -1.5 to +6.5 %
   * - SKY130 pfet
     - 5
     - -2.9 to +1.6 %
     - -4.9 to +28.9 %
     - -0.2 to +2.2 %
   * - SKY130 pfet
     - 16
     - 0.0 to +0.1 %
     - -4.1 to -1.0 %
     - +0.1 to +0.3 %
   * - SG13G2 nmos
     - 2
     - -4.2 to -1.2 %
     - -47.8 to -18.4 %
     - +4.3 to +11.0 %
   * - SG13G2 nmos
     - 5
     - -1.7 to -0.7 %
     - -27.5 to -10.1 %
     - +2.2 to +4.3 %
   * - SG13G2 nmos
     - 16
     - +0.5 to +1.1 %
     - +8.2 to +26.0 %
     - -2.5 to -1.6 %
   * - SG13G2 pmos
     - 2
     - -0.6 to +3.6 %
     - -0.8 to +11.5 %
     - -6.9 to -3.4 %
   * - SG13G2 pmos
     - 5
     - -0.1 to +1.1 %
     - +0.4 to +3.5 %
     - -2.2 to -1.1 %
   * - SG13G2 pmos
     - 16
     - -1.4 to -0.3 %
     - -23.0 to -1.4 %
     - +1.0 to +3.2 %

A narrow finger keeps its gm/ID at a given current density within 7 %, but its threshold moves, so the
current at a given VGS does not follow the table. A sizer that sets each device's current and takes its
width from the table's ID/W is therefore off by under 7 % in gm even for a 2 um finger, while a bias
voltage read from the table for a narrow finger is not to be trusted. Switches need no gm/ID, and their
on-resistance from the table is within 7 % on SKY130 and 11 % on SG13G2 at 2 um. The narrow tables exist for that reason: a
diode-connected nfet of 0.445 um by 8 um at 1.5 uA sat at 1.074 V in ngspice against 1.008 V read from the
10 um table (tt, 27 C), and the integrator's gain predicted from such diodes was 6.7 dB over the simulated
one (``doc/integrator.rst``).

Mismatch
--------

A_VT and A_beta come from one fixed-seed operating point of 100 pairs at each of three areas (2 by 2,
4 by 4 and 8 by 8 um) on the kit's mismatch models (``tt_mm`` on SKY130, ``mos_tt_mismatch`` on SG13G2).
A_VT is the coefficient of the pair's difference, sigma(VT1 - VT2) = A_VT / sqrt(W L), and the design
equations use it so. The three areas weigh the same in the fit, and they span the matched devices of the
design. A first fit that included a 1 by 1 um pair gave a larger NMOS coefficient on SKY130 and missed the
offset prediction below by more than 25 %. That run was made before the seed reached the netlist's random
parameters, so it cannot be repeated, and only the choice is recorded here.

A seed set with ``rndseed`` in ``.spiceinit`` leaves the models' ``agauss`` parameters unseeded, and two
runs of the same deck then differ. Every deck therefore carries ``.option seed=N``.

.. list-table:: Coefficients from ``make characterise`` (seed 1)
   :header-rows: 1

   * - Kit
     - Device
     - A_VT (mV um)
     - A_VT at 4, 16, 64 um2
     - A_beta (% um)
   * - SKY130
     - nfet_01v8
     - 4.85
     - 4.92, 5.25, 4.33
     - 0.16
   * - SKY130
     - pfet_01v8
     - 8.33
     - 9.01, 7.84, 8.07
     - 0.18
   * - SG13G2
     - sg13_lv_nmos
     - 5.40
     - 5.76, 5.23, 5.18
     - 0.98
   * - SG13G2
     - sg13_lv_pmos
     - 3.24
     - 3.34, 3.13, 3.26
     - 0.77

Run time
--------

``taskset -c 0,1 make characterise JOBS=2`` took 44 s for both kits on two cores of this machine, with
the other cores loaded by other work. The previous tables (two frequencies per point, one noise analysis
per device, every ff corner simulated) took 52 s in a run just before. One noise analysis serves every
device of a bias point, and the ff corners share one simulation. The mismatch run is the longest of
SKY130 (16 to 32 s, with the machine's load) and starts first.

``alosizer characterise --kit KIT --benchmark`` also runs the typical corner with one ngspice run per
length for each of the two runs and prints the ratio. SKY130 took 10.9 s in two runs against 52.3 s in
fourteen, a ratio of 4.8, because each run spends most of its time loading the models. SG13G2 took
4.8 s against 5.2 s.

Predictions against ngspice
---------------------------

Each prediction is a pytest test (``tests/test_predictions.py``) that sizes a small circuit from the
tables, simulates it at the typical corner, and compares. ``alosizer predict --kit KIT`` prints the same
comparison. A device of the noise predictions is sized as the sizer sizes it: its current is the table's
current density at the gm/ID target times its 10 um width. ngspice finds the VGS at which it carries that
current and runs ``.noise`` there. The simulated white density is the sum of the device's white
generators in ngspice's noise summary, and its flicker density is the total less that sum, so the
simulation side needs no fit. Each noise point lies between the nodes of the noise grid on every axis.

.. list-table::
   :header-rows: 1

   * - Prediction
     - Tolerance
     - Reason
   * - gm of one diode-connected device fed with the predicted current, gm/ID 15, L 1 um, in one
       device, in 2 um fingers and in 16 um fingers
     - 10 %
     - the table is read by interpolation at VDS = VGS, and a finger of another width departs by up to
       7 % in gm/ID
   * - white density and flicker density at 1 Hz and 4096 Hz of one device off the nodes
     - 15 %
     - the densities and gm are interpolated between nodes of L, VGS, VDS and VSB
   * - input-referred white noise of a PMOS pair with NMOS current-source loads
     - 15 %
     - the densities are interpolated on the noise grid, and the equation leaves out the devices' output
       conductance
   * - sigma of VGS1 - VGS2 of 200 diode-connected 8 by 1 um pairs at 2 uA against A_VT / sqrt(W L)
     - 25 %
     - the sampling error of 200 samples is 5 % (one sigma), the pair is none of the characterised areas,
       and the beta term is left out

.. list-table:: Results of ``alosizer predict --kit KIT`` after ``make characterise``
   :header-rows: 1

   * - Kit
     - Prediction
     - Predicted
     - Simulated
     - Error
   * - SKY130
     - gm of one nfet (uS)
     - 50.0
     - 47.7
     - -4.6 %
   * - SKY130
     - gm of one nfet in 2 um fingers (uS)
     - 50.4
     - 48.1
     - -4.5 %
   * - SKY130
     - gm of one nfet in 16 um fingers (uS)
     - 403
     - 402
     - -0.4 %
   * - SKY130
     - gm of one pfet (uS)
     - 50.0
     - 50.0
     - -0.1 %
   * - SKY130
     - gm of one pfet in 2 um fingers (uS)
     - 50.3
     - 50.3
     - 0.0 %
   * - SKY130
     - gm of one pfet in 16 um fingers (uS)
     - 67.1
     - 67.0
     - -0.1 %
   * - SKY130
     - nfet white density, gm/ID 15, L 3 um, VDS 0.6 V, VSB 0.3 V (A^2/Hz)
     - 3.44e-24
     - 3.42e-24
     - -0.6 %
   * - SKY130
     - nfet flicker density at 1 Hz, same point (A^2/Hz)
     - 8.78e-20
     - 8.33e-20
     - -5.2 %
   * - SKY130
     - nfet flicker density at 4096 Hz, same point (A^2/Hz)
     - 8.12e-23
     - 7.69e-23
     - -5.2 %
   * - SKY130
     - pfet white density, gm/ID 19, L 3 um, VDS 0.6 V, VSB 0.1 V (A^2/Hz)
     - 1.79e-27
     - 1.70e-27
     - -5.0 %
   * - SKY130
     - pfet flicker density at 1 Hz, same point (A^2/Hz)
     - 6.37e-25
     - 6.41e-25
     - +0.5 %
   * - SKY130
     - pfet flicker density at 4096 Hz, same point (A^2/Hz)
     - 1.56e-28
     - 1.56e-28
     - +0.5 %
   * - SKY130
     - white noise, pair gm 50 uS, L 4 um (nV/rtHz)
     - 39.0
     - 38.8
     - -0.6 %
   * - SKY130
     - offset sigma, nfet pair (mV)
     - 1.71
     - 1.73
     - +0.6 %
   * - SKY130
     - offset sigma, pfet pair (mV)
     - 2.94
     - 2.89
     - -1.8 %
   * - SG13G2
     - gm of one nmos (uS)
     - 50.0
     - 48.9
     - -2.2 %
   * - SG13G2
     - gm of one nmos in 2 um fingers (uS)
     - 55.5
     - 54.3
     - -2.1 %
   * - SG13G2
     - gm of one nmos in 16 um fingers (uS)
     - 444
     - 443
     - -0.2 %
   * - SG13G2
     - gm of one pmos (uS)
     - 50.0
     - 49.8
     - -0.4 %
   * - SG13G2
     - gm of one pmos in 2 um fingers (uS)
     - 57.0
     - 57.9
     - +1.7 %
   * - SG13G2
     - gm of one pmos in 16 um fingers (uS)
     - 114
     - 113
     - -1.2 %
   * - SG13G2
     - nmos white density, gm/ID 15, L 1.5 um, VDS 0.45 V, VSB 0.1 V (A^2/Hz)
     - 2.45e-24
     - 2.42e-24
     - -1.3 %
   * - SG13G2
     - nmos flicker density at 1 Hz, same point (A^2/Hz)
     - 5.85e-19
     - 5.70e-19
     - -2.5 %
   * - SG13G2
     - nmos flicker density at 4096 Hz, same point (A^2/Hz)
     - 1.43e-22
     - 1.39e-22
     - -2.5 %
   * - SG13G2
     - pmos white density, gm/ID 18, L 1.5 um, VDS 0.45 V, VSB 0.15 V (A^2/Hz)
     - 7.87e-25
     - 7.67e-25
     - -2.6 %
   * - SG13G2
     - pmos flicker density at 1 Hz, same point (A^2/Hz)
     - 4.92e-20
     - 4.61e-20
     - -6.3 %
   * - SG13G2
     - pmos flicker density at 4096 Hz, same point (A^2/Hz)
     - 1.20e-23
     - 1.13e-23
     - -6.3 %
   * - SG13G2
     - white noise, pair gm 80 uS, L 2 um (nV/rtHz)
     - 26.9
     - 27.2
     - +1.1 %
   * - SG13G2
     - offset sigma, nmos pair (mV)
     - 1.91
     - 1.71
     - -10.3 %
   * - SG13G2
     - offset sigma, pmos pair (mV)
     - 1.15
     - 1.04
     - -9.5 %

The pair's sources sit 0.3 V under its n-well, and its prediction reads the tables at VSB = 0.3 V.

A small table of one length at the typical corner is regenerated by ``tests/test_gmid.py`` and compared
with the points committed in ``tests/cases/KIT_points.json`` (written by ``tests/cases/make_points.py``),
noise quantities included, so a change of the installed models is seen.

Design equations
----------------

``alosizer/equations.py`` holds the equations of the plan in SI units, each tested against a hand
calculation in ``tests/test_equations.py``. Two choices differ from the plan's text. The raw offset uses
the pair coefficient above, so its factor 2 is left out, because that factor belongs to a coefficient of
a single device. The node resistance on the PMOS side is that of the load alone, because only the load
ends at the node that the PMOS output chopper switches. ``flicker_input_density`` takes the exponent that
the table stores at the device's bias, so the SKY130 nfet's flicker at the 4096 Hz chopper frequency is
3.8 times what a 1/f law from its 1 Hz density would give.
