Design review
=============

The first table holds the findings of the design review of the first plan,
*alosizer architecture*. The findings were worked from the requirements and
from *A Low-Power Thermal Wind Sensor in CMOS Technology* before any circuit
of the design was simulated, so every figure in the table is an estimate that
the named test or run must confirm. Step numbers refer to the Order of work
section of *alosizer architecture*. The second table holds a case found after
the first cells were drawn, and the third the findings of the review of the
changed plan. The last three hold the findings of the review of the second change,
the noise finding that a measurement made after it, and the findings of the review
of the third change.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 28 26 20

   * - Id
     - Title
     - Severity
     - Failing case
     - Fix
     - Covering test
   * - R1
     - The PMOS loads were outside the chopper
     - high
     - With a single output chopper at the NMOS cascode sources, the mismatch
       of the PMOS loads reaches the outputs unchopped. With an A_VT of
       8.3 mV um (SKY130 pfet pair) and loads of 100 to 1000 um2, its
       input-referred 3 sigma is 0.3 to 1 mV, which is 30 to 100 times the
       10 uV limit.
     - A second output chopper is placed at the PMOS cascode sources, as in
       *A Low-Power Thermal Wind Sensor in CMOS Technology*, section 5.2.3
       (the 4 f_ch of equation 5-27). Its feedthrough and cascode terms are
       budgeted.
     - Offset bench on the schematic with a 1 mV VT shift on one PMOS load,
       which must move the reading by less than 1 uV (``tests/test_offset.py``,
       passes in the pytest of 2026-12-23).
   * - R2
     - The cascode-mismatch offset term was understated
     - high
     - The folding node's resistance is the sink stack in parallel with the
       input device, so gm_in R_node cannot exceed the input device's gm/gds.
       With a single SKY130 sink at L = 4 um (2 to 5 MOhm at 4 uA) and a
       20 um2 cascode pair (sigma of v_d about 1 mV), this term alone reaches
       30 to 80 uV at 3 sigma.
     - R_node is taken as the parallel resistance, and v_d includes the
       switch on-resistance mismatch times the branch current. The sinks are
       cascoded on both kits, the input pair is long, and the cascodes are
       sized from their share of the 5 uV offset budget.
     - Offset bench with 1 mV in series with one NMOS cascode gate, whose
       reading must agree with the sizer's predicted term within 25 %
       (``tests/test_offset.py``). With the term mended to count the step
       once on the folding nodes it reads 1.07 uV against 1.41 uV predicted
       (pytest of 2026-12-23, *Residual offset of the SKY130 integrator*).
   * - R3
     - SG13G2 could not meet noise and swing at the planned currents
     - high
     - At ff, 50 C and 1.08 V the five-device stack leaves about 0.28 V of
       saturation voltage for the sinks and loads at 0.8 V of swing, which
       puts them near a gm/ID of 12 to 18. With a gm_in of 40 uS the
       input-referred white noise is 44 to 50 nV/rtHz against the
       40 nV/rtHz limit.
     - Each kit has its own budget (Budgets section of *alosizer
       architecture*), with gm_in about 80 uS on SG13G2 and 50 uS on SKY130
       and the folded branches at half the input current. The supply current
       stays near 25 uA.
     - The sizer's predicted noise and swing at ff_50_1v08, then
       ``signoff sim integrator_sg13g2 noise --corner ff_50_1v08
       --schematic`` and the swing bench. To be built in step 8, not built
       yet.
   * - R4
     - No integrating capacitor fits the area and keeps the loop inside the
       swing
     - high
     - The 40 mK thermal swing at 25 mW of *A Low-Power Thermal Wind Sensor
       in CMOS Technology*, section 3.4.3, gives a thermopile tone of 0.24 to
       0.48 mV near 20 Hz. With the gm_in of R3 and C_int capped by the area
       (about 100 pF on SKY130 and 75 pF on SG13G2), the integrator output in
       the loop would reach 1 to 3 V, well beyond the 0.8 V swing.
     - C_int is the largest MIM that the area allows, drawn over the quiet
       devices. The loop model runs with the integrator's real clamp and pole
       before the SKY130 block is sized, and its numbers set the gain target.
       The documentation states the conflict between noise, area and the
       loop's linear range with those numbers.
     - ``alosizer loop`` at 25 mW with the sized figures, which prints the
       integrator's peak output next to the measured swing, compared once
       with a hand calculation of the tone amplitude times gm/(2 pi f C_int). The
       model runs the plan's budget figures (``alosizer loop --kit KIT
       --study``, *Thermal sigma-delta loop model*): no studied gain keeps the
       loop off the clamp, C_int is 50 pF on SKY130 and 59 pF on SG13G2, and
       the gain target is 73 dB. With the built block's figures at its
       fastest crossing the loop sits on the clamp 51 % of the periods
       (``alosizer loop --kit sky130``, 2026-12-23); the rows
       ``alosizer:loop_model:*`` are pending.
   * - R5
     - The offset servo measured its own transient
     - high
     - Started from the static-phase operating point at minus the raw offset
       (about 1 mV), with the block's 12 to 40 Hz pole inside a 200 Hz servo
       loop and about 10 degrees of phase margin, the bench would read 100 to
       450 uV after 48 periods for a true residual of 2 uV. A raw offset
       beyond the 1 mV clamp leaves the operating point unsolvable.
     - The servo is proportional-integral with at least 60 degrees of phase
       margin with the block's real pole. It starts at zero correction with
       the outputs at ``vcm`` (``.ic``) and runs long enough to settle from
       3 sigma of raw offset to within 0.5 uV.
     - A readback test on a mismatch sample with 1 mV behind the input
       chopper and 20 uV injected, which must read 20 uV within 1 uV, and a
       settling test whose readings at the standard length and at 2.5 times
       it must differ by less than 0.5 uV (``tests/test_offset.py``, both pass
       in the pytest of 2026-12-23; the readback reads 19.357 uV).
   * - R6
     - CI ran past 60 minutes on two cores
     - high
     - 240 offset transients, 80 mismatch AC runs, 80 quantizer offset runs,
       and DRC, LVS and extraction of four blocks and the rebuilt fault
       copies came to 63 to 77 minutes on two cores. The SKY130 models take
       about 2 s to load per run, and the SG13G2 PSP models simulate about
       twice as slowly.
     - Every run is counted in the CI table and has a time budget (6 s for
       the offset transient on the extracted netlist). The budgets are
       measured with ``taskset -c 0,1``, and every CI stage prints its time.
     - A timed ``.ci/run`` on two cores, whose stage times the layout manual
       gives (*Layout of the chopped integrator*, Run times).
   * - R7
     - The other kit's tables cannot fail the gain row on SKY130
     - high
     - On SKY130 the SG13G2 NMOS table (gm/gds of 25 to 45) makes the sizer
       lengthen the sinks and cascodes, where the real SKY130 NMOS has more
       gain, so the gain row passes. On SG13G2 the SKY130 table shortens the
       NMOS devices and the gain drops to about 64 dB, but a sizer that
       stopped on an unreachable target would crash, and signoff does not
       count a crash as a catch.
     - The sizer never stops on a target it cannot meet. It writes its
       closest design and lists the missed targets in its report. The fault
       is planted on both kits, and where it survives it is listed with its
       measured gain. The design is not changed to catch it.
     - The ``other_kit_table`` fault entry of ``signoff/integrator_sky130.toml``,
       which survives on SKY130 and is pending with its gain; the SG13G2 entry
       waits for its block.
   * - R8
     - Halving the input pair cannot fail the offset row
     - high
     - Halving the pair raises the raw offset by a factor of about 1.4 and
       lowers gm by 10 to 20 %. Chopping removes the raw offset, so the
       residual moves by 1 to 2 uV and stays under the 10 uV limit.
     - No change to the design, which is not made worse to catch the fault.
       The fault stays, and where it survives it is kept on the pending list
       with its measured figures and the analysis, which blocks a release.
       The sizer's predicted raw offset, which does respond, is compared with
       ngspice.
     - The ``half_input_pair`` fault entry of ``signoff/integrator_sky130.toml``
       (release runs only), which survives on SKY130 and is pending with its
       figure. The raw-offset prediction exists at device pair level
       (``tests/test_predictions.py``, a 200-sample Monte Carlo of 8 um by
       1 um pairs on both kits), not for the sized input pair.
   * - R9
     - The gain bench read the gain at its own servo's corner
     - medium
     - With the servo's corner three decades below the pole and the gain read
       there, the servo's loop gain at the reading point is about one, so the
       bench reads 3 dB low, or far lower when the ratio is taken against the
       source. CMRR and PSRR read too high, and a Verilog-A comparison on the
       same bench cannot see the error.
     - Every ratio is taken from the block's own pins, and the servo's loop
       gain is at most 0.01 at the frequency where the gain is read.
     - The ``ac`` bench run on a behavioural integrator with a DC gain of
       72.0 dB and a pole at 33.6 Hz, which must read 72.0 dB within 0.1 dB
       (``tests/test_benches.py``, passes in the pytest of 2026-12-23).
   * - R10
     - The quantizer sampled at the ripple's peak
     - medium
     - With the chopper and the quantizer both acting on the rising edge of
       the 8192 Hz clock, every decision falls on a chopper edge, where the
       triangular ripple of the chopped offset peaks (about 40 mV peak to
       peak per mV of raw offset). Referred to the input this is about 6 uV
       per mV of raw offset, and no row of the specification would see it.
     - The chopper toggles on each rising edge (4096 Hz) and the quantizer
       decides on each falling edge, in the middle of the chopper half
       period (*A Low-Power Thermal Wind Sensor in CMOS Technology*,
       Figure 5-4).
     - The offset bench prints the output sampled on the falling edges, and
       the ripple error there must be under 1 % of the ripple's peak
       (``tests/test_offset.py``, passes in the pytest of 2026-12-23).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 13 28 34 20

   * - Case
     - Title
     - Failing case
     - Fix
     - Status
   * - 1
     - The value of vcm is never set
     - The integrator and the quantizer would each choose their own common
       mode. On SG13G2 at 1.08 V the integrator's output window (three
       devices below the output and two above, the 0.28 V of saturation
       voltage of the Budgets section of *alosizer architecture* split
       between sink and load, 0.1 V per cascode and 50 mV margins) runs from
       about 0.39 to 0.79 V and is centred near 0.59 V. At half supply
       (0.54 V) the swing falls to about 0.6 V, while a quantizer designer
       who reads only "common mode vcm" would test at half supply.
     - ``vcm`` is an entry of each kit file, a fixed voltage at the centre of
       the integrator's output window at the lowest supply. It is fixed
       rather than a fraction of the supply because the lower edge of the
       window is set by saturation voltages and does not move with the
       supply, while the upper edge only gains room as the supply rises. The
       SKY130 kit file holds ``vcm`` = 0.85 V from the same hand estimate
       (the NMOS stack below the output has one more device than the PMOS
       stack above), to be replaced by the window that the sizer computes in
       step 4. The benches of the integrator and of the quantizer both read
       ``vcm`` from the kit file, and the quantizer is tested at that common
       mode.
     - Not built yet. The SG13G2 kit file, which the characterisation of
       step 2 needs, does not exist, and neither do the integrator benches
       (step 4) or the quantizer benches (step 11). The case stays open on
       the pending list in the reasons of the rows
       ``quantizer_sky130:spec:decision``,
       ``quantizer_sg13g2:spec:decision`` and
       ``integrator_sg13g2:spec:swing``.

Review of the changed plan
--------------------------

After the first cells were drawn, the plan moved the SKY130 integrating MIM
beside the devices, offered to divide the integrating current among N
cascodes, and gave the loop model a setting with the thermopile's own 4kTR
noise. The findings below were worked on the changed plan against the
requirements. Findings S1 to S3 took the current division out of the plan, so
the loop study of the *Thermal sigma-delta loop model* manual does not study
it.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 28 26 20

   * - Id
     - Title
     - Severity
     - Failing case
     - Fix
     - Covering test
   * - S1
     - A current divider after the output chopper is not chopped
     - critical
     - The folded current (1.25 uA on SKY130) passes through the N-way
       split in both chopper phases, so a share error e between the two
       sides gives e times 1.25 uA over gm_in / N at the input, 25 uV for
       each 0.1 % of share mismatch. With N = 2 and units of 100 um2 the
       3 sigma offset is about 400 uV, and units of 1000 um2 still leave
       about 126 uV, against the 10 uV limit.
     - The integrating current is not divided. The tension between gm and
       C_int is left to the loop model's design run, which chooses C_int
       and the gain target.
     - None to build. The Chopped integrator section of *alosizer
       architecture* holds the decision.
   * - S2
     - The split takes away the cascode's output resistance
     - critical
     - The N - 1 units that dump current hold the shared source node near
       1/((N - 1) gm_c), so for N = 2 the gain falls to 54 to 64 dB on
       SKY130 and to about 45 dB on SG13G2, under the 70 dB limit, and the
       integrator's pole rises to about 150 Hz.
     - As S1.
     - As S1.
   * - S3
     - The split's partition noise was left out
     - high
     - With the partition noise and the load noise referred through N
       squared, SKY130 reaches 41.6 nV/rtHz at N = 3 and 45.4 nV/rtHz at
       N = 4, over the 40 nV/rtHz limit, where the plan's equation gave
       36.8 and 38.7 nV/rtHz.
     - As S1.
     - As S1.
   * - S4
     - The integrating capacitor did not fit the area
     - medium
     - Nine SG13G2 units of 75 um (75 pF) take about 52500 um2 with their
       spacing and Metal5 enclosure, over the 50000 um2 limit before the
       clock row is placed. On SKY130, 36000 um2 of MIM beside 14000 um2 of
       devices puts the block exactly at the limit, where the plan's target
       is 45000 um2.
     - C_int is what the 45000 um2 target leaves: about 50 pF beside the
       devices on SKY130 (31000 um2 at the array's 1.6 fF/um2) and seven
       units, about 59 pF, over the loads and sinks on SG13G2. The sizing
       report states the area split of each kit.
     - The loop study runs at 50 pF and 59 pF and chooses them
       (``python3 -m alosizer loop --kit KIT --study``). The area row with
       a case of a C_int 10 % over what fits belongs to the integrator
       layout, not built yet.
   * - S5
     - The requirement's loop verdict had no run to carry it
     - medium
     - The Table 3-2 noise was kept only to reproduce the thesis, and the
       choices moved to the 4kTR setting, so the requirement's statement
       that the sized amplifier's noise stays below quantization noise in
       the thesis's setup belonged to neither run. The quantizer's
       effective gain differs between the two settings.
     - Three named runs: reproduction (the thesis's integrator, Table 3-2
       noise), verdict (the sized integrator, Table 3-2 noise) and design
       (the sized integrator, 4kTR only). The verdict is given in both
       settings, quasi-linear with each run's own K and against the
       simulated total.
     - The runs of ``python3 -m alosizer loop --kit KIT``, and the tests
       of ``tests/test_loop.py`` on the thermopile's in-band term in both
       settings and on the verdict, which flips when the amplifier's
       density is raised 100 times.


Review of the second change
---------------------------

The first SKY130 block met every block row but the area, yet the loop model, given its built figures,
showed it clipping about half of the time. The plan then made the integrating rate a requirement of the
block and proposed an attenuation of the integrating current inside the chopped path, stacked MIM on
SKY130 and an SG13G2 stack without load cascodes. One reviewer read the requirements and the changed plan
and worked cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 13 7 26 26 23

   * - Id
     - Title
     - Severity
     - Failing case
     - Fix
     - Covering test
   * - T1
     - The design equations stopped at the attenuator
     - high
     - SKY130 at a gm_in of 45 uS, N = 4 and I_F of 0.35 uA a side: input 22.7, partition 18.2 and load
       14.1 nV/rtHz, where the unchanged noise row gave the load 3.5. Read as the branch current, I_F
       makes the partition term 36.5 nV/rtHz and the row 43. On SG13G2 (gm_in 100 uS, N = 4, I_F
       0.5 uA) the gain is 76.4 dB where the unchanged row said 88.5 dB.
     - I_F is the total folded current of a side. N enters the gain, noise and cascode-mismatch rows,
       the partition noise is a term of its own, and the output unit's drain is the cascode's R_node.
     - ``alosizer.equations`` carries N and I_F (``tests/test_equations.py``: the review's partition
       term of 18.2 nV/rtHz by hand, none at N = 1, the term in proportion to I_F (N - 1), the loads
       N^2 times, gain and after-chopper terms through gm_in / N, r_o N / (N - 1), and N under 1 or
       I_F not positive refused). The sizer does not size an attenuator yet, and the predictions at
       N = 4 against ngspice are not made.
   * - T2
     - A switched-capacitor common-mode sensor leaks across the integrator
     - high
     - Refreshed at 8192 Hz, 200 fF from each output to ``vcm`` is 0.61 GOhm, which takes a 90 dB gain
       to 80.3 dB and the loop's residual to 1.35e-3. The static benches leave its control node without
       a DC path and cannot see the leak.
     - Continuous-time common-mode feedback on both kits, kept in saturation over the whole output
       window at the low supply.
     - The SKY130 block senses its outputs with two degenerated nmos pairs (continuous time). The
       SG13G2 integrator's swing and gain benches at 1.08 V are not built yet.
   * - T3
     - SG13G2 missed the loop's gain without boosting, and a booster's offset was not budgeted
     - high
     - The loop's 1e-3 residual needs 83 dB, and the unboosted SG13G2 stack gives about 76.5 dB. A
       booster after the output chopper turns its own offset into cascode mismatch, about 6 uV per mV at
       N = 4, against a 0.5 uV share.
     - The gain budget is 90 dB on both kits, reached on SG13G2 by a small folded current or by
       boosters whose inputs are sized from the cascode-mismatch share and counted in the area.
     - The SG13G2 gain row at every corner and its offset row. Not built yet.
   * - T4
     - The other kit's tables cannot fail the gain row on SG13G2 either
     - medium
     - With boosting or with the small folded current, the NMOS length no longer sets the gain, and the
       PMOS side alone gives about 90 dB.
     - None in the design. The fault runs on both kits, and where it survives it is listed with this
       analysis.
     - The ``other_kit_table`` entry of ``signoff/integrator_sky130.toml``; the SG13G2 entry waits for
       its block.
   * - T5
     - The integrating rate was budgeted at the typical corner only
     - medium
     - At a fixed bias current the pair's gm/ID rises about 24 % at -40 C and the MIM is 10 % low at its
       low corner, so the rate rises 1.11 times at the slow cold corner of CI and 1.39 times at its
       crossing with passives low.
     - N C_int is budgeted at the fastest crossing, and the loop's rows are judged there with the
       lowest corner's gain and swing.
     - The loop model runs at the fastest crossing (``alosizer loop --kit sky130``, 2026-12-23): the
       sizer's gm_in of 110.1 uS at ss_m40_1v62 and the MIM at 0.88 of its value give 1.227e6 rad/s,
       1.44 times the typical corner's; its three rows are missed and pending
       (``doc/loop_model.rst``). The crossings run outside CI is not made yet.

Found by measurement after the second change
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 13 7 28 28 24

   * - Title
     - Severity
     - Failing case
     - Fix
     - Covering test
   * - The noise row read the static floor
     - high
     - The noise bench fitted the white part of the static spectrum between
       10 and 100 kHz (33.8 nV/rtHz at tt, 37.0 at ff 50 C 1.62 V). The
       chopper runs at 4096 Hz, below the block's flicker corner near
       12 kHz, so the density that the chopped integrator shows in its band
       is the static spectrum folded over the odd harmonics of 4096 Hz, 61
       and 65 nV/rtHz on the extracted netlist. At 4096 Hz the two NMOS
       sinks carry about 85 % of the output noise power.
     - ``white_nv`` is the folded in-band density, with the floor printed
       beside it as ``floor_nv``. The chopnoise bench is its second
       simulation. The devices inside the chopped path are sized for their
       flicker at the chopper frequency.
     - The noise bench sweeps ``.noise`` from 100 Hz and folds it
       (``tests/test_measure.py``, ``tests/test_benches.py``). On the
       extracted netlist it reads 60.9, 50.4, 64.4 and 63.4 nV/rtHz at the
       four corners (release run of 2026-12-23), so the noise row is missed
       and pending.
       On the schematic the sinks carry 85 % of the output noise power at
       4096 Hz, 82 % of it flicker (``make measured``, sizing report).
       Sizing the chopped path for its flicker belongs to the
       integrating-rate study, not made yet.

Review of the third change
--------------------------

The third change read the noise row in the band after chopping. One reviewer
read the requirements and the plan with that change and worked cases by hand.
The folding sum itself was found right: its weights add to one, and the first
block's spectrum folds to 60.8 nV/rtHz.

.. list-table::
   :header-rows: 1
   :widths: 5 13 7 26 26 23

   * - Id
     - Title
     - Severity
     - Failing case
     - Fix
     - Covering test
   * - V1
     - The noise target lay under the white floor at the plan's lowest gm_in
     - high
     - Scaled from the first block (floor 34 nV/rtHz at 87.1 uS, times 1.08
       at 50 C), the floor alone is 36.0 nV/rtHz at 90 uS and 50.9 at
       45 uS, plus 21.8 of partition noise at an I_F of 0.5 uA and N = 4.
       The plan's range of 45 to 90 uS and its 34 nV/rtHz target could not
       both hold.
     - gm_in is set by the in-band sum (80 to 90 uS on SKY130), the
       attenuation and the capacitance carry the integrating rate's cut, and
       the design target is 36 nV/rtHz, 10 % under the row.
     - The noise column of the integrating-rate study at the worst corner.
       Not made yet.
   * - V2
     - The plan's flicker equation scaled by 1/f
     - high
     - The SKY130 nfet's flicker falls as 1/f^0.84, so at 4096 Hz it is 3.8
       times a 1/f extrapolation in power. A sizer that used 1/f would
       predict about 46 nV/rtHz where ``.noise`` gives 61.
     - The sizer takes each device's flicker from the tables with its fitted
       exponent and folds the input density over the odd harmonics of the
       chopper frequency, as the bench does.
     - ``tests/test_sizer.py``, the prediction of the noise row against the
       schematic at the typical corner within 15 %: 61.2 nV/rtHz predicted
       against 60.9 simulated, and the sinks' share of the output noise at
       4096 Hz 85.0 % predicted and simulated (sizing report, 2026-12-23).
   * - V3
     - The sinks' flicker could not be cut far enough within the
       characterised lengths
     - high
     - The sinks' flicker (about 2437 nV2/Hz at 4096 Hz) must fall about ten
       times. At a gm/ID of 9.7 and 5.5 uA that needs L near 22 um and W near
       30 um, past the grid's 8 um and the kit's last length bin at 20 um.
     - The SKY130 grid runs to L = 20 um (12 and 20 um added to both
       devices), sinks may be series-stacked past it, and I_F stays small.
       The two sinks then take about 1300 um2.
     - The tables of ``make characterise``; the study's per-group noise at
       4096 Hz in the sizing report. The SG13G2 grid still ends at 8 um. The
       study is not made yet.
   * - V4
     - The trnoise check alone was circular
     - high
     - A source sized from ``.noise`` and chopped once returns the fold of
       ``.noise`` whatever ``.noise`` says. ``.noise`` referred to one leg of
       the thermopile drive reads four times high in power, and both checks
       still pass.
     - The specification's trnoise check stays as it asks. The second
       simulation of ``white_nv`` drives noise current sources sized from
       the tables on each device group, inside or outside the chopped path
       as drawn, in a chopped transient, with the gain from a known input
       tone in the same run.
     - The chopnoise bench (*Chopped integrator*, Second simulation
       of the noise row): at tt on the extracted netlist the table-sized
       sources read 59.67 nV/rtHz in band against ``white_nv`` of 60.90
       (0.960 in power, within 20 %), and the static trnoise check 0.994,
       0.978 and 0.966 (within 10 %), 2026-12-23.
   * - V5
     - The tolerances stacked past a factor of 2
     - medium
     - 20 % and 25 % on nV/rtHz let a fold 2 times low in power pass when
       the source sits at 0.80 to 0.88 of ``.noise``.
     - 10 % in power on the static check, one point at the chopper
       frequency, and 20 % in power on the chopped comparison, with a run
       long enough that the estimate scatters by under 5 %.
     - ``tests/test_chopnoise.py``: 1.101 and 0.899 of the source fail the
       static check and 1.099 and 0.901 pass, 1.201 and 0.799 fail the
       chopped comparison and 1.199 and 0.801 pass, a referral or a fold off
       by 2 in power fails, and a record scattering just over 5 % is refused.
