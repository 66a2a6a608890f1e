Chopped integrator
==================

The integrator is a folded cascode with a PMOS input pair, built by ``alosizer/blocks/chopper_integrator.py``
and sized by ``alosizer/sizer.py`` from the gm/ID tables. The input chopper (NMOS switches) sits before the
pair, the NMOS output chopper between the cascoded sinks and the NMOS cascodes, and the PMOS output chopper
between the cascoded loads and the PMOS cascodes, so the pair, the sinks and the loads are all inside the
chopped path. C_int is split into two antiparallel MIM halves between the outputs, and a grounded MIM on
each output gives the common-mode loop its dominant pole.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``vdd``, ``vss``
     - supply
   * - ``inp``, ``inn``
     - thermopile input, common mode ``vicm`` of the kit file
   * - ``outp``, ``outn``
     - integrator output, common mode held at ``vcm``
   * - ``clk``
     - 8192 Hz modulator clock, driven rail to rail with fast edges (the project's benches drive 2 ns
       edges). A divide-by-two toggles the choppers on its rising edge. With slow edges the divider
       toggles on both edges or irregularly, and the block fails.
   * - ``ibias``
     - reference current, sunk by an NMOS diode (1 uA)
   * - ``vcm``
     - output common-mode reference

A positive differential input raises ``outp - outn``. The clock generator is a transmission-gate
master-slave flip-flop whose inverted output feeds its input, followed by two cross-coupled NOR gates with
two inverters of delay in each feedback path. It gives ``ph1``, ``ph2`` and their complements, which drive
the NMOS and PMOS switches.

Common-mode feedback
--------------------

Two NMOS pairs compare ``outp`` and ``outn`` with ``vcm``. Their ``vcm`` sides feed a PMOS diode that the
loads mirror, so a rising output common mode lowers the load current. Each side of a pair has its own tail,
and the two sides are joined by a chain of triode NMOS devices with their gates on ``vdd``. A pair in weak
inversion is linear over only about 50 mV, and the first design, without the chain, lost the output common
mode as soon as one output left that range: the upper output then met the PMOS cascode, and the measured
swing at 1.62 V was 0.69 to 0.72 Vpp. With about 430 kOhm between the sides, the pairs stay linear over
0.3 V and the same corners give 0.90 to 1.04 Vpp.

Sizing
------

Each device is chosen by gm/ID (or, on the flat shoulder of the SKY130 pfet, by current density) and length
at the typical corner, and its width follows from the table. A device at least half as wide as the kit's
wide finger (10 um) is drawn in fingers of that width and looked up in the wide tables; a narrower one is
drawn in fingers of the narrow width (1 um) and looked up in the narrow tables, which
``alosizer characterise --narrow`` sweeps at that width, because the SKY130 models are binned in width. A
diode of 0.45 um read from the 10 um table sat 65 mV off its simulated gate voltage, which left the PMOS load
cascode in triode and the predicted gain 6.7 dB over the simulated one.

Every mirror is a whole number of its reference's fingers. The cascode gates come from diode-connected
devices of 8 um length, sized so that each stack device keeps its saturation voltage plus 50 mV at the
typical corner. The NMOS and PMOS cascode pairs are then grown until each cascode-mismatch term of the
residual offset stays within its 1.5 uV share (3 sigma) of the 5 uV budget. The choices and the reason for
each are in ``designs/sizing_sky130.toml``, and C_int and the gain target come from
``designs/integrator_sky130.toml``, which the loop model reads too.

The sizer never stops on a target it cannot meet. It writes its closest design and lists what it missed in
the sizing report, ``views/sky130/chopper_integrator.md``, which also gives every device with its reason,
the predicted rows and headroom at every corner, the offset terms, the figures simulated on the schematic
next to the predictions, and the sizer's prediction for the SG13G2 budget.

Benches
-------

The benches ``ac``, ``noise``, ``swing`` and ``supply`` are jinja2 templates in
``alosizer/templates/benches/``, rendered by ``alosizer/benches.py``; ``alosizer/measure.py`` folds the noise
density into the band after chopping (below) and reads the swing. The thermopile is 84 kOhm in each leg around ``vicm``, and a bench servo of
ideal elements holds the operating point with a loop gain of about 1e-9 times the DC gain at the 1 mHz
reading frequency. The swing bench opens the servo at the balance point and steps the input out on each
side in a transient that holds each step for 1e6 s, so that each point starts from the one before
(``doc/layout.rst``, Run times, compares it with a DC sweep). ``make measured`` runs every bench on the
schematic and on the extracted netlist at the four corners with ``signoff sim`` and writes
``views/sky130/chopper_integrator.measured.toml`` and ``chopper_integrator.extracted.toml``, which the
sizing report reads.

The rows on the schematic (``make measured``, the run recorded in that file):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_27_1v80
     - ss_m40_1v62
     - ff_50_1v62
     - ff_50_1v98
   * - gain (dB)
     - at least 70
     - 100.6
     - 97.7
     - 99.2
     - 100.6
   * - noise (nV/rtHz)
     - at most 40
     - 60.9
     - 50.4
     - 64.4
     - 63.4
   * - swing (Vpp)
     - at least 0.8
     - 1.13
     - 1.06
     - 0.91
     - 1.20
   * - supply (uA)
     - at most 60
     - 25.1
     - 24.6
     - 25.1
     - 25.3

The swing row fails at the crossing ss, -40 C, 1.98 V with passives high (as at ss_m40_1v62), which CI
does not run, because the output common mode falls as the differential output grows.

The stretch rows, over 40 mismatch samples at the typical corner in one chopper phase, were read by the
release run of 2026-12-23 on the extracted netlist (``doc/layout.rst``, Sign-off): CMRR 87.0 dB and PSRR
80.2 dB at worst, both over 80 dB. They gate nothing and are printed by every signoff run.

Noise in the band after chopping
--------------------------------

The chopper runs at 4096 Hz, so every device between the input chopper and the output choppers brings its
noise at 4096 Hz and at the odd harmonics of it, flicker included, into the band of the loop. The noise row
is therefore the input-referred density that the chopped integrator shows in its band, not the white floor
of its static spectrum. The noise bench runs ``.noise`` on one static chopper phase from 100 Hz to 100 kHz,
20 points a decade, and ``alosizer/measure.py`` folds the input density S(f) over the odd harmonics of the
chopper frequency f_ch:

    S_band = sum over odd k of 8 / (pi^2 k^2) S(k f_ch)

to the 21st harmonic (86 kHz), with S read between the simulated points in log-log. The weights of every odd
harmonic add to one, and the 1.8 % that lies beyond the 21st is given to the floor W of a fit of W + F/f
between 10 and 100 kHz. The bench prints the folded density as ``white_nv``, which the row judges, and the
floor as ``floor_nv``. The chopper frequency is written by the bench into its data file, so the fold and the
clock of the benches cannot differ. A second ``.noise`` at 4096 Hz alone writes every device's share, which
``make measured`` groups by role for the sizing report.

The first block's flicker corner lies near 12 kHz, above the chopper frequency, so the fold reads about
twice its floor:

.. list-table::
   :header-rows: 1

   * - nV/rtHz
     - tt_27_1v80
     - ss_m40_1v62
     - ff_50_1v62
     - ff_50_1v98
   * - ``white_nv``, extracted
     - 60.9
     - 50.4
     - 64.4
     - 63.4
   * - ``floor_nv``, extracted
     - 33.8
     - 26.0
     - 37.0
     - 36.2
   * - ``white_nv``, schematic
     - 60.9
     - 50.4
     - 64.4
     - 63.4
   * - ``white_nv``, predicted
     - 61.2
     - 50.3
     - 64.3
     - 64.1

The extracted figures are from the release run of 2026-12-23 (``doc/layout.rst``, Sign-off), the
schematic's from ``make measured`` (``views/sky130/chopper_integrator.measured.toml``) and the predictions
from ``alosizer build``, all of 2026-12-23 and of the design with the repairs of the third review. The
design before those repairs read the same to 0.1 nV/rtHz (``signoff sim signoff/integrator_sky130.toml
noise --samples 0`` on its extracted netlist, 2026-12-23). They agree with the review's 61 and
65 nV/rtHz. Every corner misses the 40 nV/rtHz row, which the block met
only under the floor's reading, so the row is pending again. At 4096 Hz the two NMOS sinks (MSA, MSB) carry
85 % of the output noise power on the schematic at the typical corner, 82 % of it their flicker; the pair
and the loads carry about 7 % each. The sinks are 15 fingers of 1 um by 8 um at a gm/ID of 9.7, whose
flicker at 4096 Hz is about 25 times their thermal noise, so the devices inside the chopped path must be sized
for their flicker at the chopper frequency, long and with a low gm per ampere. That is the integrating-rate
study's work, and the SKY130 tables now run to L = 20 um for it.

The sizer predicts the same figure: each device's drain density is its table's thermal part plus
gm^2 S_vg(1 Hz) / f^a, with the flicker exponent a fitted per bias point (0.84 for the SKY130 nfet, so a 1/f
extrapolation would be 3.8 times low in power at 4096 Hz), and the input density of the pair, the sinks, the
loads and the input chopper's switches is folded with the bench's weights. At the typical corner it reads
61.2 nV/rtHz against the schematic's 60.9, and gives the sinks 85.0 % of the noise at 4096 Hz, as the
schematic does. ``tests/test_sizer.py`` holds the prediction to the schematic within 15 %.

The fold assumes that every noise source sits inside the chopped path. The cascodes, the common-mode
feedback and the bias lie outside it, but together carry under 0.1 % of the output noise at 4096 Hz, and
their flicker at the band's low frequencies is not in the folded figure.

Second simulation of the noise row
----------------------------------

The bench ``chopnoise`` (``alosizer/chopnoise.py``, a command bench of ``signoff/integrator_sky130.toml``)
checks the folded figure in two parts, on the netlist that signoff gives it (schematic or extracted) and at
the corner it names. No specification row reads it, so ``signoff run`` leaves it out and it is run with
``signoff sim signoff/integrator_sky130.toml chopnoise [--schematic] --corner CORNER --samples 0``. The
command prints every figure and exits non-zero when a ratio lies past its tolerance, a simulation fails or
a file is missing.

The first part is the check of the specification. ``.noise`` runs on the netlist as the noise bench runs it,
and its input density between 512 Hz and 32.8 kHz is fitted to a white part and a 1/f^a part. A trnoise
source with that density sits between ``ga`` and the gates of the pair devices on ``ga``, behind the input
chopper, on a static phase (ngspice's transient holds no device noise, so the netlist is noiseless there).
Its transient output, referred to the input through the transfer that ``.noise`` gives, must equal the
``.noise`` density within 10 % in power in half an octave either side of 1024, 4096 and 16384 Hz. The
ratio is taken as the transfer of the source's own realisation through the circuit times the source's
density against ``.noise``, the latter over four separate runs of 2 s of the source alone.

A source sized from ``.noise`` returns the fold of ``.noise`` whatever ``.noise`` says, so the second part
is independent of it. A trnoise current source from drain to source of every drawn device of the pair, the
sinks, the sink cascodes, the nmos and pmos cascodes, the load cascodes and the loads carries that device's
thermal and flicker density from the gm/ID tables (``sth_gm``, ``svg_fl_wl`` and ``fl_exponent``, of the
table of its finger width) at the bias of an operating point of the same netlist. The block then runs
chopped, its clock at 8192 Hz, for 3072 chopper periods with a 100 uV differential tone of 256 Hz at the
thermopile. The first differences of the output over whole chopper periods remove the integrator's random
walk, and each bin from 16 to 1024 Hz is referred to the input through the tone's gain, scaled as 1/f. The
in-band density so read must agree with ``white_nv`` of the same netlist within 20 % in power. Its 753
independent bins scatter by 3.6 %, 4.4 % with the run-to-run scale of ngspice's noise generator, under the
5 % that the command asks.

.. list-table::
   :header-rows: 1

   * - Figure, tt_27_1v80
     - Schematic
     - Extracted
     - Tolerance
   * - ``white_nv`` (nV/rtHz)
     - 60.89
     - 60.90
     -
   * - ``static_ratio_1k``
     - 0.990
     - 0.994
     - within 10 %
   * - ``static_ratio_fch`` (4096 Hz)
     - 1.001
     - 0.978
     - within 10 %
   * - ``static_ratio_16k``
     - 1.010
     - 0.966
     - within 10 %
   * - ``band_nv`` (nV/rtHz)
     - 60.17
     - 59.67
     -
   * - ``band_ratio`` (power)
     - 0.976
     - 0.960
     - within 20 %
   * - integrating rate from the tone (rad/s)
     - 8.40e5
     - 8.00e5
     -
   * - time on one core
     - 20 min
     - 76 min
     -

The runs are ``signoff sim signoff/integrator_sky130.toml chopnoise --schematic --corner tt_27_1v80
--samples 0`` and the same without ``--schematic``, both of 2026-12-23; the static check alone at
ss_m40_1v62 on the schematic read 0.994, 0.993 and 0.987 in 68 s. The band reads 2 to 4 % under the fold,
as expected: the linear interpolation of the sources at their 7.6 us step loses about 2.6 % of the fold,
the band up to 1024 Hz reads about 1.3 % high because the spectrum is not flat out to there, and the input
chopper's switches (1 % of the output noise at 4096 Hz) carry no source.

The chopped part runs at the typical corner only and the command is not part of CI, whose hour it would
pass on two cores. ngspice 45 seeds trnoise's generator from its process id: ``.option seed`` and
``rndseed`` repeat every other random source but not trnoise, so each run of ``chopnoise`` is a new draw,
and the bin counts, not a seed, bound its scatter. When a run holds both white and 1/f sources the
generator also scales the noise power of the whole run alike for every source, by 2.6 % (sigma over 20
runs of the 14 chopped sources alone), which is counted in the scatter above.

