Residual offset of the SKY130 integrator
========================================

The offset row of ``integrator_sky130`` asks for the absolute mean plus three sigma of the residual input
offset over 40 fixed-seed mismatch samples, clocked at 8192 Hz, to stay within 10 uV. The ``offset``
bench measures one sample. It closes a servo around the integrator, so that the integrator's own
integration is part of the loop, and reads the residual offset as the correction that the servo has to
apply. The figures below are of the design that ``alosizer build --kit sky130 --cell
chopper_integrator`` wrote with the layout's dummies in the netlist, and each names the run that made
it.

The offset bench
----------------

The thermopile is the usual pair of 84 kOhm legs around ``VICM``. A correction voltage in series with
its emf is driven by a proportional-integral servo of ideal elements, which senses ``outp - outn``. The
servo's nodes carry microvolts as volts, so that the simulator's absolute tolerances sit far below the
figure. The correction is clamped at 1 mV. The servo's integral state tracks the clamp back when the
correction stands at it, so that a sample near the clamp does not wind the state up.

The servo assumes the integrator's sign: a positive differential input makes ``outp - outn`` rise. An
integrator whose output choppers run on swapped phases therefore turns the loop positive, the correction
runs into the clamp, and the bench prints 1000 uV (with the sign of the run-away). The bench prints a
number in every run, also then.

The integrator's outputs start at ``vcm`` and the servo's state at zero (``.ic``, without ``uic``). The
clock is low at the start and its first rising edge comes half a period in. The outputs therefore start
in the middle of a chopper phase, where the triangular ripple of the raw offset crosses its mean, and
the start disturbs the servo only by the residual offset itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``vos_uv``
     - residual input offset, minus the mean correction over the last 16 chopper periods of the closed
       loop (uV)
   * - ``correct_peak_uv``
     - largest correction in that window; 1000 where the correction met the clamp (uV)
   * - ``ripple_peak_mv``
     - largest ripple peak, half the peak-to-peak output of a chopper half period, in the held part
       (mV)
   * - ``sample_error_mv``
     - largest distance of an output sample on a falling clock edge from the mean of its chopper half
       period (mV)
   * - ``ripple_error_pct``
     - largest such distance over the ripple peak of its own half period (%)
   * - ``unchopped_halves``
     - pairs of neighbouring chopper half periods over which the output moves the same way; a chopper
       that toggles on every rising edge gives 0

The last four are printed by ``alosizer.measure offset`` from the waveform that the deck writes. A half
period is taken from one rising clock edge to the next. The ripple figures are formed only where the
ripple peak exceeds 1 uV, and the toggling only where the output moves by more than 1 mV over a half
period, and a note says so otherwise.

Servo
~~~~~

The servo is designed by ``alosizer.benches.servo_design`` from the sizer's figures at the typical
corner: the transconductance of each input device, the integrating capacitance as drawn (the two
antiparallel halves, and the two grounded capacitors in series across the outputs), the DC gain and the
raw offset sigma. Each side of the folded cascode carries half of ``gm_in`` times the differential input
into the floating capacitor, so the integrator's unity-gain frequency is ``gm_in / (4 pi C_int)``. An
open-loop transient with 100 uV at the input rose at 84.6 V/s, which is 8.46e5 rad/s against 8.71e5
rad/s from ``gm_in / (2 C_int)`` (bench prototype, no mismatch, clock running).

The crossover is set at one quarter of the chopper frequency (1024 Hz) and the PI zero so that the phase margin
with the integrator's real pole is 65 degrees. The run length is counted on the period-averaged loop:
the correction starts 3 sigma of raw offset away from its end and must stay within 0.5 uV of it for the
whole window of 16 chopper periods that follows.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - gm_in, C_int, DC gain (sizer, typical corner)
     - 87.1 uS, 51 pF, 101.9 dB
   * - unity gain, pole of the integrator
     - 135.9 kHz, 1.09 Hz
   * - crossover, phase margin
     - 1024 Hz, 65.0 degrees
   * - raw offset sigma (sizer)
     - 0.578 mV
   * - clock periods to settle from 3 sigma to 0.5 uV
     - 24
   * - residual window, then held
     - 32, then 3 clock periods
   * - run
     - 59 clock periods, 7.2 ms

The proportional path passes the output ripple to the correction. At 3 sigma of raw offset the ripple
peak is about 90 mV and its share of the correction about 300 uV, so a sample with more than about three
times that raw offset meets the clamp with the tops of its ripple. ``correct_peak_uv`` shows it. The
proportional path also bends the ripple into exponential segments (2.9 % of the ripple's peak at a
falling edge with 3 mV of raw offset), so the falling-edge samples are taken after the residual window,
when the correction is held at its integral part from a falling edge on for 3 clock periods.

An earlier form of the bench crossed over at 512 Hz and ran 88 clock periods. On the 40 schematic samples
of signoff's seeds the two forms read -1.765 to 3.155 uV and -1.765 to 3.169 uV (sigma 1.18 and 1.17 uV,
``signoff sim signoff/integrator_sky130.toml offset --schematic --samples 40``, 2026-12-22), so the
shorter run settles as far; the settling test below holds one sample to it. The ripple
figures come from that held part, less its first partial half period.

Clock and solver
~~~~~~~~~~~~~~~~

The block's first divider was a master-slave pair of transmission-gate latches clocked directly by
``clk`` and its one-inverter complement, so master and slave were both open for a moment on each rising
edge; in mismatch sample 11 it toggled twice on every rising edge, the choppers stood still and the
servo ran into its clamp (499 uV for the row on the schematic). The divider now gives its master and its
slave two non-overlapping phases of their own (``clm`` while ``clk`` is low, ``cls`` while it is high),
drawn from ``clk`` after two squaring inverters by cross-coupled nor gates, so that master and slave are
never open together as long as ``clk`` has the fast edges that *Chopped integrator* asks of it.

ngspice still needs short steps across each clock edge. In a run of sample 11 with a bare 10 ns ramp and
steps of up to 10 ns, the master latch fell into its other state about 80 ns after the edge, when nothing
in the divider moves; with steps of at most 1 ns it held. With a 10 ns edge and a corner every 2 ns the
choppers stood still or the reading ran off in 7 of signoff's 40 schematic samples, with a corner every
1 ns in 2 of the 4 failing samples tried (3 and 10), with a corner every 0.5 ns in none of the 40. A
static flip-flop of six nand gates, tried in place of the latches, did not help: with steps of 2 ns its
output did not toggle, with 1 ns it did. The bench therefore draws each clock edge 2 ns long with a
corner every 0.5 ns, written out for every period, because ngspice skips some corners of a repeated
piecewise-linear source. ``unchopped_halves`` shows a chopper that stands still; such a run reads the
raw offset or the clamp, so it fails the row rather than passing it.

The deck integrates with ``method=gear`` and ``trtol=20``. Signoff runs ngspice with the kit's
compatibility mode (``set ngbehavior=hsa`` in its ``.spiceinit``). In that mode the bench's earlier form
(10 ns edges with a corner every 0.5 ns, trapezoidal rule, 4 held periods) and the present one (2 ns
edges with a corner every 0.5 ns, gear, ``trtol=20``, 3 held periods) read each of signoff's 40 schematic
samples within 0.076 uV of each other (RMS 0.028 uV), and the row's figure as 3.595 and 3.617 uV
(``signoff sim signoff/integrator_sky130.toml offset --schematic --samples 40``, both of 2026-12-22).

The choice of method was made on runs outside signoff, without that mode (as ``alosizer.spice.run``
runs ngspice, for the tables and the tests). There the trapezoidal rule rang on the stiff nodes of each
clock edge and the reading moved with the tolerances; two schematic samples of signoff's seeds, from
signoff's decks (uV):

.. list-table::
   :header-rows: 1

   * - Deck, without ``ngbehavior=hsa``
     - Sample 1
     - Sample 13
     - Newton iterations (sample 1)
   * - 10 ns edge, corner every 0.5 ns, trapezoidal, ``reltol=1e-4 trtol=1``
     - -0.0170
     - 1.2935
     -
   * - 2 ns edge, corner every 0.5 ns, trapezoidal
     - 0.216
     - 1.589
     - 23604
   * - the same with ``trtol=1``
     - 0.043
     - 1.326
     - 37727
   * - the same with ``reltol=1e-4``
     - -0.0218
     - 1.2985
     - 45188
   * - the same with ``reltol=1e-4 trtol=1``
     - -0.0161
     - 1.2938
     - 72892
   * - the same with ``method=gear``
     - -0.0221
     - 1.2969
     - 27189
   * - the same with ``method=gear trtol=20`` (the bench as rendered)
     - -0.0317
     - 1.2861
     - 22156

Without the kit's mode, gear lies within 0.006 uV of the tightest runs at a third of their iterations,
and with ``trtol=20`` within 0.015 uV at a fifth fewer again; the trapezoidal rule at the default
tolerances was 0.23 and 0.30 uV off. Over signoff's 40 schematic seeds with ``method=gear`` (outside
signoff, without the mode) every chopper toggled on every rising edge, in 26189 to 29652 Newton
iterations a run. The same seed reads differently with and without the mode (sample 1: -1.175 uV in
signoff's run, -0.032 uV outside it, from the same deck), by up to 4 uV, so the mode changes how the
kit's mismatch is drawn or evaluated; the project's own harness does not set it (see Open points).

``.options klu`` is set in the deck. On the extracted netlist it ran 12 times faster than ngspice's
default solver (2 clock periods in 32.7 s against 388 s). On the schematic both solvers take about as
long (a whole run on one core in 21.7 s and 23.3 s with klu, 23.0 s without).

Accuracy of the bench
---------------------

The bench error is what the reading changes by when nothing but the simulation changes. In signoff's
mode the two forms of the bench above differ by 0.076 uV at most over 40 samples; outside it the present
form lies within 0.015 uV of the runs at ``reltol=1e-4 trtol=1``. Both are under the 1 uV that the
plan's budget gives the bench (alosizer architecture, Chopped integrator, Budgets). An earlier form of
this study found under 0.03 uV from changes of the step count and of ``reltol`` alone with the
trapezoidal rule; ``trtol`` and the integration method, which it did not vary, moved the reading by up
to 0.30 uV outside signoff's mode.

Residual terms, predicted and isolated
--------------------------------------

The runs of this section were made with the bench's earlier form (10 ns clock edges, trapezoidal rule,
the transmission-gate divider on ``clk`` and its inverse) and were not repeated with the present one;
each term is a difference of two runs that differ only in one source, so the integration error of the
trapezoidal rule cancels in part, by how much was not measured. Each term of the sizer's residual-offset equations was isolated by running the bench on a copy of the
schematic netlist without mismatch (the kit's ``tt`` section), with one voltage source in series with one
gate. The cascode terms took 1 mV on the gate of one cascode, which is the cascode pair's VGS mismatch
v_d. The switch terms took 10 mV on the gate of one switch, which moves its threshold and so both its
channel charge and its on-resistance. Each reading less the reading without a source is the simulated
term for that shift. Scaled by the Pelgrom sigma of the shifted quantity over the shift, it is the
simulated sigma beside the sizer's.

.. list-table::
   :header-rows: 1

   * - Term
     - Shift
     - Predicted for the shift (uV)
     - Simulated for the shift (uV)
     - Predicted sigma (uV)
     - Simulated sigma (uV)
   * - cascode mismatch, nmos output chopper
     - 1 mV on MCN
     - 3.284
     - 1.080
     - 0.453
     - 0.149
   * - cascode mismatch, pmos output chopper
     - 1 mV on MDN
     - 0.165
     - 0.086
     - 0.355
     - 0.185
   * - charge mismatch, nmos output chopper
     - 10 mV on MN1
     - 0.007
     - 0.035
     - 0.004
     - 0.017
   * - charge mismatch, pmos output chopper
     - 10 mV on MP1
     - 0.014
     - 0.028
     - 0.008
     - 0.017
   * - input chopper
     - 10 mV on MI1
     - 0.056
     - 0.063
     - 0.027
     - 0.030
   * - root sum
     -
     -
     -
     - 0.576
     - 0.241

The sigmas scale each simulated term by the sizer's v_d (0.138 mV for the nmos cascodes, 2.15 mV for
the pmos cascodes) and by the switches' threshold sigma (4.85 mV nmos, 5.89 mV pmos). Sources of 1 mV in
series with the other devices inside the choppers moved the reading by under 0.001 uV: the input pair
(MINA), a sink (MSA), a load (MRA), a sink cascode (MKA) and a load cascode (MLA).

The sizer overstates both cascode terms. The nmos term's prediction is 0.91 uV per mV from the
capacitance and 2.38 uV per mV from the node resistance (9.66 MOhm). Its capacitance is the cascode's own
``cgg / 2 + cdb`` (2.41 pF), the capacitance of the cascode's source, which does not move when the
chopper toggles: the nodes that step by v_d are the folding nodes on the chopper's other side. The
simulated 1.08 uV per mV also lies under the resistance part alone, which suggests that the factor 2 of
``2 v_d / R_node`` counts the step twice. Both equations are the sizer's (``alosizer.equations``); the R2
test below held the sizer to the simulation and failed.

The equation is now mended. Each chopper edge steps both folding nodes by v_d, and both steps draw their
charge from the same output, so two edges a chopper period give 2 f_ch (C_p1 + C_p2) v_d of differential
current; the folding node at the higher cascode source conducts v_d / R_node more into its stack, once.
Referred through gm_in, the transconductance of one input device, the term is
(2 f_ch (C_p1 + C_p2) v_d + v_d / R_node) / gm_in, half of the thesis's form, and C_p is the folding
node's capacitance (the drains of the input device and the sink cascode on the nmos side, of the load
cascode on the pmos side), not the cascode's own. On the design as rebuilt with it (below) the sizer
predicts 1.41 uV per mV on MCN (1.30 from the 8.82 MOhm node, 0.10 from 0.55 pF a node) and 0.12 uV per mV
on MDN; the R2 test reads 1.07 uV on MCN (pytest of 2026-12-23), within its 25 %. The pmos figure of
the table above, 0.086 uV per mV, is of the earlier design. With the mended term both cascode pairs meet
their 1.5 uV share at 3 sigma at the size that their gm/ID gives (0.42 and 0.31 uV sigma predicted), so
the sizer no longer grows them: the nmos cascodes are 15 fingers of 10 um by 2 um a side (62 before the
repair, 70 with the logarithmic lookup alone) and the pmos cascodes 2 fingers of 10 um by 0.5 um (3). The switch terms, which the sizer takes from
the channel charge alone, are two to five times larger in simulation, because a threshold shift also
moves the switch's on-resistance and so the cascode term; they stay under 0.02 uV.

Monte Carlo
-----------

The first two rows are of the present divider and bench; the rest are of the first divider (clocked
by ``clk`` and its one-inverter complement) and the bench's earlier form.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Mean (uV)
     - Sigma (uV)
     - abs(mean) + 3 sigma (uV)
   * - ``signoff sim signoff/integrator_sky130.toml offset --schematic --samples 40`` (2026-12-23), the
       schematic netlist with ``mult=`` beside every ``m=`` and the cascodes sized by the mended equation
     - 40
     - -0.033
     - 0.354
     - 1.10
   * - ``signoff sim signoff/integrator_sky130.toml offset --schematic --samples 40`` (2026-12-22)
     - 40
     - -0.070
     - 1.182
     - 3.62
   * - ``signoff run signoff/integrator_sky130.toml --release`` of 2026-12-23, the extracted netlist
       (``parasitics = "c"``) of the repaired design
     - 40
     - 0.236
     - 0.515
     - 1.78
   * - ``signoff run signoff/integrator_sky130.toml`` (the full run of 2026-12-22, and the release run of the same day with the same figures): the extracted
       netlist (``parasitics = "c"``)
     - 40
     - 0.061
     - 0.218
     - 0.71
   * - first divider: ``signoff sim signoff/integrator_sky130.toml offset --schematic --samples 40``
     - 40
     - -25.1
     - 158.1
     - 499.4
   * - the same, less sample 11
     - 39
     - -0.078
     - 1.193
     - 3.66
   * - the schematic netlist with ``mult=`` beside every ``m=``, seeds 1 to 40, the bench as rendered,
       run outside signoff
     - 40
     - -17.0
     - 107.4
     - 339.1
   * - the same, less sample 11
     - 39
     - -0.016
     - 0.193
     - 0.60
   * - ``signoff sim signoff/integrator_sky130.toml offset --samples 2``, extracted with
       ``parasitics = "c"``
     - 2
     - 0.224
     - 0.270
     - 1.03
   * - the extracted netlist of ``parasitics = "rc"`` with every wire resistor shorted, seeds 1 to 40,
       the bench as rendered, run outside signoff
     - 40
     - 0.091
     - 0.306
     - 1.01

Sample 11 of the schematic fails in both schematic runs: its divider toggles twice on every rising edge,
also with time steps of at most 100 ps, so its chopper stands still, the raw offset reaches the output
unchopped and the servo runs into the clamp (signoff's run) or reads the raw offset (the ``mult=`` run).
The divider, not the bench, fails the row there. The extracted netlist holds its devices in another
order, so its seeds draw other samples, and none of its 40 failed; its first two samples drew the same
mismatch as signoff's two ``"c"`` runs (the same ``correct_peak_uv``) and read 0.04 uV and 0.10 uV
apart from them, which is what the shorted wire resistors change. No divider failed in 79 of 80
samples, so the row passes or fails on whether the 40 seeds hold a sample like schematic sample 11. With the present divider, which gives its master and slave latches non-overlapping phases of their
own, every one of the 40 schematic samples chops, sample 11 among them (0.022 uV).

The schematic netlist was written by xschem's LVS format, with ``m=`` and no ``mult=``. The kit's
mismatch is ``AGAUSS / sqrt(l w mult)`` with ``mult`` 1 by default, so every device drawn as ``m=``
fingers gets one draw of the mismatch of a single finger: a pair of ``m = 16`` nfets showed 6.6 mV of
VGS sigma against 5.8 mV for ``m = 1`` (60 pairs each, seed 3), where 1.5 mV was due. On the schematic
the nmos cascodes (62 fingers) then mismatch eight times more than they are drawn to, which accounts for
the sigma of 1.19 uV against 0.19 uV. The extracted netlist holds one device per finger, so its
mismatch is that of the ``mult=`` run. With ``mult=`` the 39 good samples scatter as the root sum of
the isolated terms predicts (0.193 uV against 0.241 uV).

The netlister now repeats every ``m=N`` of a kit MOS as ``mult=N`` (the kit file's
``mismatch_multiplier``; netgen drops ``mult``, so LVS is unchanged), and the schematic's mismatch is that
of the drawn fingers. On the rebuilt design the schematic's row reads 1.10 uV, sigma 0.354 uV (first row
of the table). Every schematic figure of this study from before 2026-12-23, the isolated terms and the
rows below the first, was made without ``mult=``; the isolated terms were not run again. The mismatch
coefficients of ``make characterise`` come from pairs of single-finger devices, which the repair does not
touch.

Tests of the bench
------------------

The figures in the table are of the bench's earlier form and the first divider, except R2's. With the
present form and divider, the rebuilt design and the kit's own simulator mode every test passes (pytest of
2026-12-23); R2, a listed miss until the equation was mended, reads 1.07 uV against the sizer's 1.41 uV.

``tests/test_offset.py`` runs the bench on the behavioural stand-in and on the block's schematic netlist
(``model_lines`` of the kit, mismatch seed 3 of that harness, which draws another sample than signoff's
seed 3).

.. list-table::
   :header-rows: 1

   * - Test
     - Figure
     - Bound
     - Result
   * - readback: 1 mV behind the input chopper (gate of MINA), 20 uV at the input
     - 20.000 uV read
     - 20 uV within 1 uV
     - passes
   * - settling: that run at 1 and at 2.5 times the run length
     - 19.719 and 19.740 uV
     - within 0.5 uV
     - passes
   * - R1: 1 mV on the gate of the load MRA
     - moves the reading by 0.0002 uV
     - under 1 uV
     - passes
   * - R2: 1 mV on the gate of the nmos cascode MCN
     - moves the reading by 1.073 uV; the sizer predicts 1.407 uV (2026-12-23, rebuilt design)
     - the prediction within 25 %
     - passes
   * - swapped output phases, no mismatch
     - 1000 uV (either sign)
     - 1000 uV
     - passes
   * - servo saturated by 2 mV at the input, no mismatch
     - 1000 uV
     - a figure, 1000 uV
     - passes
   * - R10: falling-edge samples of the sample, behind and readback runs
     - 0.008 % of the ripple's peak
     - under 1 %
     - passes
   * - the chopper turns the ripple at every rising edge
     - 0 unchopped halves
     - 0
     - passes

On the stand-in, an offset of 300 uV of either sign is read within 0.01 uV, 1001 uV reads as 1000 uV,
and 999 uV comes in slowly, because the start's proportional kick meets the clamp and 1 uV is then left
to pull the output back; six run lengths read it within 0.05 uV.

Planted faults
--------------

The three faults of the specification are ``[[fault]]`` entries of ``signoff/integrator_sky130.toml``
with patches in ``tests/faults/``. ``other_kit_table`` runs in every signoff run that holds the
``faults`` check, CI's included. ``half_input_pair`` and ``swapped_chopper_phases`` are judged by the
offset row, each by its 40 transient runs on the extracted netlist, so their entries carry
``release = true`` and run only with ``signoff run --release`` (Run time below); the bench test
``test_swapped_output_phases_print_the_clamp`` (``tests/test_offset.py``) runs the output choppers'
phases swapped on the schematic without mismatch in every pytest, and reads the clamp. All three were judged
in the release run of 2026-12-23 (``taskset -c 4-7 signoff run signoff/integrator_sky130.toml --release
-v`` in a clean clone of 9ae538f, the design with the repairs of the third review; its faults check took
1445 s on four cores) and in that of 2026-12-22 on the design before the repairs (``taskset -c 2-7``,
1189 s, its faults check 824 s):

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
     - Release run of 2026-12-23
     - Release run of 2026-12-22
   * - ``swapped_chopper_phases``
     - ``spec:offset``
     - caught: the row reads -3123 and 2923 uV at mean -/+ 3 sigma, the samples in the bench's 1 mV clamp
       with one sign or the other
     - caught: 3038 uV (abs(mean) + 3 sigma)
   * - ``half_input_pair``
     - ``spec:offset``
     - survives: 1.36 uV (mean 0.096 uV, sigma 0.422 uV) against 1.78 uV (mean 0.236 uV, sigma 0.515 uV)
       without the fault, under the 10 uV row
     - survives: 0.99 uV (mean 0.143 uV, sigma 0.282 uV) against 0.71 uV (mean 0.061 uV, sigma 0.218 uV)
   * - ``other_kit_table``
     - ``spec:gain``
     - survives: the patched sizer writes its design from the SG13G2 tables (``cascode_n`` 93 fingers
       against 15, the pair 30 against 50), the generator lays it out, and the extracted gain reads
       98.99 to 99.87 dB over the four corners, against 97.69 to 100.65 dB without the fault
     - survives: ``cascode_n`` 505 fingers against 62, 94.19 to 95.40 dB against 99.05 to 100.74 dB

In the run of 2026-12-23 the halved pair reads under the clean design; both are draws of 40 samples whose
sigma has a spread of about 11 % (a sigma from 40 samples), and the residual terms do not involve the pair's
area, so the difference says nothing about the pair.

Halving the input pair raises the sizer's raw offset sigma from 0.578 mV to 0.61 mV only (design before
the repairs), because the sinks and loads dominate it, and the raw offset is chopped away in any case (a
1 mV source behind the input chopper moved the reading by 0.001 uV). The residual terms do not involve the
pair's area, so the fault cannot fail the row on this design, as the design review expected (finding R8);
the 29 % rise of the residual's sigma in the run of 2026-12-22, and the 18 % fall in that of 2026-12-23,
were not traced to a term (no term was run on its own with the fault).

The product refuses a table made for another kit, with a message that names both kits; the patch of
``other_kit_table`` removes that refusal and carries whatever the sizer needs to read a foreign grid (the
reading at the grid's edge and the note in the sizing report), so none of it is product code.

The other kit's tables make the sizer predict 66.8 to 89.2 dB over the four corners on the repaired
design (its sizer with the patch applied in a copy, 2026-12-23; 77.3 to 89.4 dB before the repairs), but
on SKY130's models the design that it writes reads 98.99 to 99.87 dB, about the design without the fault:
the SG13G2 tables predict less gain for this design than SKY130's models give it, and the row's lower
limit lies about 28 dB under the design's gain, so sizes moved by the difference between the two kits'
tables do not reach it. The design is not weakened to catch it, and the row
``integrator_sky130:faults:other_kit_table`` stays in ``signoff/pending`` with these figures.
``half_input_pair`` stays there too, under the project's key
``alosizer:faults:integrator_sky130/half_input_pair`` with a reason that starts with 'tool:': in a run
without ``--release``, which does not plant the release-only fault, signoff asks to remove an
``integrator_sky130:faults:half_input_pair`` row because nothing fails under it (``signoff run
signoff/integrator_sky130.toml --only faults``, 2026-12-22), and CI's run would fail on it; a release
run fails while any row is pending, so the row's key changes no verdict there.

The patch of ``half_input_pair`` halves the finger width and keeps the finger count, because the layout
generator asks for an even count of pair fingers and 50 halved is 25. Before the layout generator learnt
to widen a band to its widest strip's shortest piece (2026-12-22), ``other_kit_table`` stopped in the
generator ("a finger of MQR2_0 does not fit a band of 12.2 um"), and nothing was built.

Run time
--------

With the present bench the 40 offset runs on the extracted netlist took 792 s on two cores
(``taskset -c 0,1 signoff sim signoff/integrator_sky130.toml offset -j 2``, 2026-12-22, beside the
release run on six other cores), about 40 core-seconds a run; the spec check of the release run, the
offset's 40 runs with the other rows, took 364 s on six cores. The full run of 2026-12-22 had read about
108 core-seconds a run, on six cores that the swing's DC sweeps shared. Each offset fault runs as long
again as the row (773 s for ``half_input_pair`` and 788 s for ``swapped_chopper_phases`` at two cores
each in the release run). With ``swapped_chopper_phases`` in every run, CI took 2890 s on two cores,
its faults check 1549 s, because signoff gave each of the two faults one core (``.ci/run`` on a clean
clone with ``taskset -c 0,1``, 2026-12-22); that is too near CI's hour for a slower two-core machine, so
both offset faults run only with ``--release`` (``doc/layout.rst``, Run times). On the schematic a run takes 26000 to 30000 Newton
iterations, 20 to 40 seconds on one core. The extracted netlist holds 697 devices (136 of them
dummies, 32 MIM units) against the schematic's fingers drawn as ``m=``.

Open points
-----------

- The isolated terms above were run with the bench's earlier form, the first divider, the schematic
  without ``mult=`` and the project's harness without the kit's mode; they were not run again.
- The run times above are of the design before the repairs (nmos cascodes of 62 fingers, pmos cascodes
  of 3); the release run of 2026-12-23 on the repaired design took 574 s for its spec check and 1445 s
  for its faults on four cores, and was not timed on two.
