Thermal sigma-delta loop model
==============================

The loop is the second-order thermal sigma-delta modulator of *A Low-Power Thermal Wind Sensor in CMOS
Technology*, section 3.4: the chip's thermal mass as the first filter, the chopped OTA-C integrator as
the second, a preamplifier of 60 dB and a one-bit quantizer whose decision steers 25 mW to one heater of
a pair. ``alosizer loop --kit KIT`` runs it in the time domain, one clock period at a time, for every
seed and DC input of the kit's loop file at once, sets each simulated figure beside the quasi-linear
one of thesis equations 3-6 to 3-10, and judges the project's rows ``alosizer:loop_model:*``.
``alosizer loop --kit KIT --study`` first sweeps C_int and the DC gain in the design setting and chooses
both. Plots are written to ``build/KIT/loop/``.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Holds
     - Read by
   * - ``designs/integrator_KIT.toml``
     - the integrator's figures, the chosen C_int and gain target, and ``source``, which names the runs
       that measured the figures
     - the loop model and the sizer
   * - ``designs/loop_KIT.toml``
     - the study's capacitances and gains, the seeds, inputs and counts of every run, and the criteria
       of the study and of the rows
     - the loop model

The integrator file is the one source of the integrator's figures, so the figures studied are the figures
built. The SKY130 file holds the built block's figures after extraction, and ``source`` names the signoff
run that measured the gain, swing, residual offset and noise: ``signoff run
signoff/integrator_sky130.toml --release`` of 2026-12-23 on a clean clone of commit 9ae538f. SG13G2 has
no block yet, so its figures are the plan's budget (Chopped integrator, Budgets) and ``source`` says
"plan budget, not measured".

.. list-table::
   :header-rows: 1

   * - Entry
     - SKY130
     - SG13G2
     - Meaning
   * - ``c_int_pf``
     - 50
     - 59
     - floating integrating capacitance, chosen by the study (pF)
   * - ``gain_target_db``
     - 73
     - 73
     - DC gain the sizer must reach at the worst corner, chosen by the study (dB)
   * - ``c_grounded_pf``
     - 2
     - 2
     - grounded MIM from each output to ground (pF)
   * - ``gm_in_us``
     - 87.1
     - 80
     - transconductance of each input device at the typical corner (uS)
   * - ``fastest_gm_in_us``
     - 110.1
     - 99.2
     - the same at the fastest crossing (uS)
   * - ``mim_low_ratio``
     - 0.88
     - 0.9
     - MIM capacitance at its low corner over its typical value
   * - ``attenuation``
     - 1
     - 1
     - attenuation N of the integrating current, a whole number
   * - ``gain_db``
     - 97.69
     - 78
     - DC gain the loop runs with, lowest corner (dB)
   * - ``swing_vpp``
     - 0.907
     - 0.85
     - differential swing, lowest corner (V)
   * - ``white_nv``
     - 64.40
     - 30
     - input density in the band after chopping, highest corner (nV/rtHz)
   * - ``flicker_corner_hz``
     - 0.1
     - 0.1
     - corner of the residual baseband flicker after chopping, assumed (Hz)
   * - ``offset_uv``
     - 1.78
     - 5
     - residual input offset, abs(mean) + 3 sigma (uV)
   * - ``raw_offset_mv``
     - 1.80
     - 3
     - raw input offset before chopping, 3 sigma (mV)

Of the SKY130 figures, the gain (97.69 to 100.65 dB over the four corners), the swing (0.907 to
1.199 V), the residual offset (40 samples, mean 0.236 uV and sigma 0.515 uV) and the noise are measured
after extraction in that release run. The noise is the noise bench's ``white_nv``, the static spectrum
folded over the odd harmonics of the 4096 Hz chopper: 60.90, 50.45, 64.40 and 63.42 nV/rtHz at
tt_27_1v80, ss_m40_1v62, ff_50_1v62 and ff_50_1v98, over a static floor of 33.76, 26.00, 36.97 and
36.25 nV/rtHz. Both transconductances and the raw offset are the sizer's predictions
(``alosizer.flow.size_integrator`` at commit 9ae538f, and
``views/sky130/chopper_integrator.md``). The MIM ratio is worked from the kit's cap_low corner
(1.778 fF/um2 and 0.03 fF/um against 2.00 fF/um2 and 0.19 fF/um) on the drawn units of C_int and of
the grounded capacitors. The flicker corner is assumed, and nothing measures it yet.

A missing, garbled or negative entry stops the command with a message that names the file and the entry,
and so does an attenuation that is not a whole number, a MIM ratio over 1, or a fastest crossing that
integrates more slowly than the typical corner.

Integrating rate
----------------

Each side of the folded cascode carries gm_in / 2 of the differential input, divided by the attenuation
N, into the floating C_int, and the two grounded capacitors add in series across it. The integrator's
output therefore moves at gm_in / (2 N (C_int + C_grounded / 2)) per volt of differential input.

The loop runs every block at its fastest crossing, where the pair's gm/ID is highest at its fixed bias
current (ss, -40 C) and every MIM is at its low corner, with the gain and the swing of their lowest
corners. These need not be one corner (the SKY130 block's lowest swing is at ff_50_1v62), so the
combination is the pessimistic one. The report prints the rate it ran and the figures it came from, and
the table gives the rates printed by the runs of 2026-12-23 (Runs, below).

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - gm_in at the typical corner
     - 87.1 uS
     - 80 uS
   * - gm_in at the fastest crossing
     - 110.1 uS (ss_m40_1v62)
     - 99.2 uS (24 % over typical)
   * - C_int + C_grounded / 2, typical
     - 51 pF
     - 60 pF
   * - MIM at its low corner
     - 0.88 of typical
     - 0.9 of typical
   * - rate at the typical corner
     - 8.54e5 rad/s
     - 6.67e5 rad/s
   * - rate at the fastest crossing
     - 1.23e6 rad/s
     - 9.19e5 rad/s

The offset study's open-loop transient of the SKY130 block (bench prototype, no mismatch, clock running)
rose at 8.46e5 rad/s at the typical corner (``doc/offset_study.rst``, Servo), 0.9 % under the model's
8.54e5 rad/s. A test holds the model's rate
to the measured ramp within 3 %. An earlier version of the model took gm as the whole current into
C_int and ran the same block at 1.71e6 rad/s. A copy of the model with that error planted again
(``tests/faults/loop_rate_without_half.patch``) is run against the test, which must fail on it.

The thesis's integrator keeps its own figures. Its 25 uS is the transconductance into 120 pF, so it
integrates at 2.08e5 rad/s.

Fixed figures
-------------

The loop's fixed figures are those of the thesis's Table 3-2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - thermopile sensitivity
     - 12 mV/K
   * - heater power P_ref
     - 25 mW
   * - clock f_s
     - 8192 Hz
   * - band
     - 0 to 1 Hz
   * - preamplifier gain
     - 60 dB
   * - quantization step
     - 2 (output of -1 or +1)

The thermopile noise has two settings. The thesis's Table 3-2 gives 64 uV rms, which it derives from the
thermopile's thermal noise and the noise bandwidth of the reference design's front end (section 3.3.1),
about 1.5 MHz of the 4kTR of 168 kOhm. The thesis's Simulink model adds it once per clock period. At
8192 Hz that is a density of 1.0 uV/rtHz, 19 times the 52.7 nV/rtHz of the 168 kOhm thermopile itself
(4kTR at 300 K, thesis section 5.1.2). The thesis's own in-band SNR of 82 dB (section 3.4.6) with its
NTF_en(0) of 57 dB implies an input density near 0.1 uV/rtHz, so the 64 uV setting is not the noise of
the thesis's loop either.

.. list-table::
   :header-rows: 1

   * - Run
     - Integrator
     - Thermopile noise
     - Serves
   * - reproduction
     - the thesis's: 25 uS, 120 pF, 1.5 GOhm (91.5 dB, pole 0.88 Hz), no clamp, no noise of its own
     - 64 uV rms per period
     - shows how far the model reproduces the thesis
   * - first-order
     - none
     - 64 uV rms per period
     - the thesis's first-order loop, for the same purpose
   * - verdict
     - the integrator file's
     - 64 uV rms per period
     - the requirement: in-band electronic noise below quantization noise
   * - design
     - the integrator file's
     - 4kTR of 168 kOhm
     - the choice of C_int and the gain target, and the verdict in this setting

Thermal filter
--------------

The thermal filter is a lumped RC ladder whose elements follow from the geometry and material constants
below. It is not fitted to the thesis's spectra.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - chip
     - 4 mm by 4 mm
     - thesis section 5.2.7
   * - silicon thickness
     - 675 um
     - thesis section 6.3
   * - silicon k, rho, c_p
     - 148 W/(m K), 2330 kg/m3, 712 J/(kg K)
     - Incropera and DeWitt, *Fundamentals of Heat and Mass Transfer*, Table A.1, 300 K
   * - silicon dioxide k, rho, c_p
     - 1.38 W/(m K), 2220 kg/m3, 745 J/(kg K)
     - same book, Table A.3, fused quartz
   * - alumina k, rho, c_p
     - 36.0 W/(m K), 3970 kg/m3, 765 J/(kg K)
     - same book, Table A.2, polycrystalline aluminum oxide
   * - heater to thermopile junction
     - 1.0 mm, also run at 0.75 and 1.25 mm
     - assumption
   * - alumina disc
     - 0.25 mm, under the chip only
     - thickness from thesis section 2.1, extent assumed
   * - glue
     - 25 um of epoxy, 0.3 W/(m K), no heat capacity
     - assumption

The heaters lie along the chip edges and span its full width. A differential heater power is
antisymmetric about the centre line, so that line is at zero differential temperature, and the ladder is
the half chip from the heater (x = 0) to the centre line (x = 2 mm) in 20 sections of 0.1 mm, with heat
flowing laterally through the whole silicon thickness. Each section has 0.2503 K/W in series and
0.448 mJ/K to ground (half of that at the heater node), and the node after the last section is grounded.
The oxide under a junction draws no heat and has a time constant of 1.2 us, so it is left out. The
thesis gives no heater-to-junction distance, and 1.0 mm, halfway to the centre line, is the plain reading
of its layout with the readout in the middle of the chip.

A junction that falls between two nodes is read as the linear interpolation of their temperatures, and
the report names the two nodes and their weights. A junction at or beyond either end of the ladder is
refused.

With the package, a second ladder of alumina lies under the silicon. Each pair of nodes is joined through
the glue and half of each thickness (222 K/W per section), and the alumina's lateral sections are
grounded at the centre line as the silicon's are. The part of the disc outside the chip is left out.

Made by ``python3 -m alosizer loop --kit sky130``. Nothing in the ladder was adjusted toward the thesis.

.. list-table::
   :header-rows: 1

   * - Ladder
     - -180 degrees
     - -90 degrees
     - DC transfer
   * - junction at 0.75 mm (between nodes 7 and 8)
     - 285.2 Hz
     - 32.5 Hz
     - 3.13 K/W
   * - junction at 1.0 mm (node 10)
     - 156.1 Hz
     - 23.9 Hz
     - 2.50 K/W
   * - junction at 1.25 mm (between nodes 12 and 13)
     - 102.9 Hz
     - 20.5 Hz
     - 1.88 K/W
   * - junction at 1.0 mm, with the package
     - 158.4 Hz
     - 26.0 Hz
     - 2.35 K/W
   * - thesis
     - about 100 Hz (section 3.3.1)
     - about 20 Hz (section 3.4.1)
     - about 4.7 K/W, from NTF_en(0) of 57 dB at 25 mW (section 5.1.1)

The -180 degree point depends strongly on the assumed distance and hardly on the package, whose alumina
is decoupled by the glue above a few hertz. The DC transfer is at most two thirds of what the thesis's
NTF_en(0) implies, at every distance.

Two comparisons that an earlier version of this manual made do not check the ladder. The first-order
loop's peak (96.6 Hz in the first-order run below) is the peak of its quasi-linear NTF, which lies where
the loop gain with K in it comes closest to -1, so it is set by K and thereby by the 64 uV noise, not by
the ladder's -180 degree point. The -90 degree point is the second-order tone only for an ideal
integrator. With the integrator's real pole the quasi-linear loop reaches -180 degrees at 25.2 Hz for
the thesis's integrator, 27.5 Hz for the built SKY130 block and 43.0 Hz for the SG13G2 budget (runs of
2026-12-23, under Runs). The unclamped runs' tones lie within 6 % of those figures (23.8, 26.0 and
41.2 Hz), and the clamp raises the tone of the design runs to 47.1 Hz on SKY130 and 49.6 Hz on SG13G2.

Integrator and model
--------------------

The integrator is an integrator at the rate above with a DC gain A_0, so its pole is rate / (2 pi A_0).
Its input noise in the band after chopping, its residual flicker noise and its residual offset are a
voltage in series with the thermopile. Its output is clamped at the swing less the triangular ripple
that the chopped raw offset leaves on it, rate V_os,raw / f_s peak to peak, because each chopper half
period lasts one clock period. The quantizer samples in the middle of each half period, where the ripple
crosses its mean, so the ripple takes swing but adds no error. The runs of 2026-12-23 (Runs, below)
clamp as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - ripple of the raw offset at the fastest crossing
     - 0.270 Vpp (1.80 mV)
     - 0.336 Vpp (3 mV)
   * - clamp
     - +-0.319 V
     - +-0.257 V

At gm_in 50 uS and 50 pF, 3 mV of raw offset leaves 0.183 Vpp, as the plan's Budgets section gives. An
earlier version of this manual doubled that figure, because the model then ran twice the rate.

Each clock period the quantizer takes the sign of the integrator output (of the thermopile voltage plus
noise in the first-order loop), and the heater power is held for the next period. The thermal ladder and
the integrator are one linear system, discretised exactly for a zero-order hold, and the clamp is applied
to the integrator state every period. Every column of one run is a seed and a DC input. The inputs of a
seed share its noise, so the linearity fit sees the same noise at every input. A run has 8192 settling
periods and 262144 counted periods, and all noise comes from ``numpy.random.default_rng`` with the seeds
of the loop file.

White noise is drawn once per period with a variance of S f_s / 2, so its one-sided density is S. The
flicker part is shaped in the frequency domain with complex bins of unit mean power. Its earlier version
drew bins of twice that power and made twice the intended density. Both generators are held to their
intended densities within 10 % by the tests.

The in-band noise of a run is the mean one-sided density of its bitstream between 0.25 Hz (two bins of a
65536-period Welch segment) and 1 Hz, times 1 Hz. The quasi-linear figures are read the same way, over
the same frequencies, with ``K = E[|y|] / E[y^2]`` from the runs at zero input. The flicker below
0.25 Hz is therefore not counted. The mean of each bitstream is taken under a Blackman-Harris window, because a
plain mean keeps an error of about f_s / (pi N f_tone) from the 20 to 90 Hz tone, some 1e-3 of full
scale, which would pass for nonlinearity. The linearity is a straight-line fit of the means of the nine
inputs from -0.8 to 0.8 of full scale for each seed, and the residual is the largest distance from that
line, in units of full scale (P_ref). The peak the loop demands is read on unclamped runs at zero input,
one per seed, next to design review R4's hand figure: the thermopile tone amplitude times the rate over
2 pi f, and that divided by the integrator's pole factor.

The quasi-linear functions leave out the loop's one-period delay, as the thesis does (4.4 degrees at
100 Hz). Equation 3-9 is a two-sided density, so the in-band figures count it twice. All noise is given
at the modulator output, in dB of full scale.

Runs
----

The SKY130 runs were made by ``.venv/bin/python -m alosizer loop --kit sky130 --study`` (2026-12-23,
study and runs together) on the block's figures of ``signoff run signoff/integrator_sky130.toml
--release`` of 2026-12-23 on a clean clone of commit 9ae538f. The SG13G2 runs were made by
``.venv/bin/python -m alosizer loop --kit sg13g2`` (2026-12-23) on the plan's budget. Each run has 8
seeds by 9 inputs of 262144 periods. The reproduction and first-order runs are the same on both kits.
Noise figures are the mean of the runs, then the lowest and the highest run.

.. list-table:: Thesis setting
   :header-rows: 1

   * - Figure
     - reproduction
     - thesis, second order
     - first-order
     - thesis, first order
   * - in-band noise, simulated
     - -57.5 dB (-59.0 to -55.8)
     - -82 dB (SNR 82 dB, 3.4.6)
     - -55.8 dB (-57.8 to -53.2)
     - -67 dB (SNR 67 dB, 3.5)
   * - in-band noise, quasi-linear
     - -57.5 dB (quantization -77.2, thermopile -57.6)
     -
     - -56.5 dB (quantization -61.0, thermopile -58.4)
     -
   * - K at zero input
     - 0.00289 1/V
     -
     - 12.13 1/V
     -
   * - peak tone
     - 23.9 Hz
     - about 20 Hz (3.4.1)
     - 96.6 Hz
     - about 100 Hz (3.3.1)
   * - integrator output at zero input
     - 0.50 V (hand figure 0.45 V)
     -
     -
     -
   * - thermal swing at the junction
     - +-33.9 mK
     - +-40 mK (3.4.3)
     - +-11.6 mK
     - +-6 mK (3.4.3)
   * - bitstream gain
     - 0.9818
     - "very small gain error" (3.4.2)
     - 0.8900
     -
   * - residual after the fit, with noise
     - 8.3e-4 (7.8e-4 to 9.2e-4)
     -
     - 3.8e-3
     -
   * - residual after the fit, without noise
     - 8.4e-4
     - 14 bits over 80 % (3.4.2)
     - 2.3e-3
     - 9 bits over half the range, after a gain correction (3.4.2)

The model reproduces the thesis's tone and thermal swing to about 20 %, and its quasi-linear noise agrees
with its nonlinear runs within 1 dB. It does not reproduce the thesis's noise or linearity. Its in-band
noise with the 64 uV setting is 25 dB above the thesis's SNR, as worked under Fixed figures, and the
thesis's own integrator leaves a residual of 8.4e-4 of full scale without noise, about 10 bits, where the
thesis reports 14. The ladder's DC transfer, half of what the thesis implies, halves the loop gain that
holds the bitstream to its input. Whether that explains the difference was not run.

.. list-table:: Sized integrator: SKY130 as built, SG13G2 on the plan's budget
   :header-rows: 1

   * - Figure
     - SKY130 verdict
     - SKY130 design
     - SG13G2 verdict
     - SG13G2 design
   * - thermopile noise
     - 64 uV per period
     - 4kTR
     - 64 uV per period
     - 4kTR
   * - rate at the fastest crossing
     - 1.23e6 rad/s
     - 1.23e6 rad/s
     - 9.19e5 rad/s
     - 9.19e5 rad/s
   * - gain, pole
     - 97.69 dB, 2.55 Hz
     - 97.69 dB, 2.55 Hz
     - 78 dB, 18.4 Hz
     - 78 dB, 18.4 Hz
   * - in-band noise, simulated
     - -52.6 dB (-56.5 to -47.8)
     - -70.0 dB (-73.8 to -66.2)
     - -52.7 dB (-58.3 to -47.8)
     - -72.3 dB (-78.7 to -68.1)
   * - quasi-linear total
     - -57.5 dB
     - -78.0 dB
     - -57.5 dB
     - -69.4 dB
   * - quasi-linear quantization
     - -86.7 dB
     - -86.6 dB
     - -69.8 dB
     - -69.6 dB
   * - quasi-linear thermopile
     - -57.5 dB
     - -83.1 dB
     - -57.8 dB
     - -83.4 dB
   * - quasi-linear amplifier
     - -80.6 dB
     - -80.6 dB
     - -87.5 dB
     - -87.5 dB
   * - K at zero input
     - 0.00350 1/V
     - 0.00346 1/V
     - 0.00450 1/V
     - 0.00444 1/V
   * - peak tone (loop -180 degrees)
     - 47.8 Hz (27.5 Hz)
     - 47.1 Hz (27.5 Hz)
     - 50.4 Hz (43.0 Hz)
     - 49.6 Hz (43.0 Hz)
   * - periods on the clamp
     - 42.8 % (41.4 to 45.8)
     - 50.3 % (48.2 to 55.0)
     - 31.8 % (29.0 to 36.1)
     - 39.3 % (34.4 to 45.6)
   * - peak at zero input without the clamp
     - 2.50 V
     - 2.20 V
     - 0.75 V
     - 0.60 V
   * - hand figure with the pole
     - 2.19 V
     - 2.19 V
     - 0.58 V
     - 0.58 V
   * - thermal swing
     - +-23.6 mK
     - +-19.9 mK
     - +-22.0 mK
     - +-17.2 mK
   * - bitstream gain (quasi-linear)
     - 0.878 (0.995)
     - 0.878 (0.995)
     - 0.886 (0.964)
     - 0.887 (0.964)
   * - residual after the fit, mean of the seeds
     - 1.57e-2
     - 1.65e-2
     - 1.4e-2
     - 1.4e-2
   * - DC error of the residual offset through NTF_en(0), and the fits' offset
     - 2.4e-3 (fit 2.2e-3)
     - 2.4e-3 (fit 2.1e-3)
     - 6.4e-3 (fit 6.2e-3)
     - 6.4e-3 (fit 6.2e-3)

The integrator clips in every sized run, a third to a half of the periods, and the clamp holds it off the
DC level that a large input needs, so the bitstream gain falls 8 to 12 % below the quasi-linear figure
and the residual reaches 1.4e-2 to 1.7e-2 of full scale, about 6 bits. In the design runs the peaks
without the clamp agree with the hand figure within 1 % on SKY130 and 3 % on SG13G2, and in the verdict
runs the 64 uV noise adds 14 to 29 %. The offset error is static and can be calibrated (thesis section
5.1.1).

Verdict
-------

The requirement asks that the sized amplifier's in-band electronic noise stays below the quantization
noise. With the built SKY130 block it does not (the runs of 2026-12-23 under Runs). Quasi-linear with
each run's own K, the amplifier's term of -80.6 dB (64.40 nV/rtHz) lies 6.1 dB (verdict) and 6.0 dB
(design) over the quantization term, which 97.7 dB of gain shapes that far down. The earlier block
(2026-12-22 figures, 99.05 dB of gain) left the amplifier's term 7.7 dB over it. The simulated noise of
the design run (-70.0 dB) lies 8 dB over the quasi-linear total, set by the clamp. The simulated total
less the quasi-linear thermopile and amplifier terms, which is quantization noise with the clamp's share,
lies at -54.3 dB (verdict) and -70.7 dB (design), over the amplifier's term. On the SG13G2 budget the
amplifier's term lies 17.7 dB (verdict) and 17.9 dB (design) under the quantization term. Raising the
amplifier's density 100 times across the point where the two terms meet turns the verdict, which the
tests check on both kits.

The quasi-linear verdict weakens as the gain rises, because more gain shapes the quasi-linear
quantization noise further while the amplifier's term stays. On SKY130 at 50 pF (the ql qn and ql amp
columns of the SKY130 study of 2026-12-23, under Study) the amplifier's term lies 17.3 dB under the
quantization term at 70 dB, 11.1 dB at 80 dB and 1.3 dB at 90 dB, and 8.1 dB over it at 100 dB. On
SG13G2 at 59 pF it lies 3.0 dB over it at 100 dB. The simulated noise stays between -70.0 and -72.8 dB
at every gain, because the clamp and not the gain sets it.

Rows
----

The project's rows judge the design run (4kTR) of the integrator file's block at its fastest crossing,
with the lowest corner's gain and swing. The report prints each row as met or missed. The limits are
``clamp_share``, ``inl`` and ``amplifier_margin_db`` of the loop file. The SKY130 figures below are
those of the design run of ``.venv/bin/python -m alosizer loop --kit sky130 --study`` (2026-12-23) on
the block's figures of the release run of 2026-12-23, and the SG13G2 figures those of the SG13G2 run
(2026-12-23) on the plan's budget.

.. list-table::
   :header-rows: 1

   * - Row
     - Met when
     - SKY130, as built
     - SG13G2, budget
   * - ``alosizer:loop_model:clamp``
     - no run spends more than 0.1 % of its periods on the clamp, at DC inputs from -0.8 to 0.8 of full
       scale
     - missed, 54.95 % in the worst run
     - missed, 45.6 %
   * - ``alosizer:loop_model:residual``
     - no seed's residual after the fit exceeds 1e-3 of full scale
     - missed, 1.65e-2
     - missed, 1.39e-2
   * - ``alosizer:loop_model:noise``
     - the amplifier's quasi-linear term lies at least 3 dB under the quantization term
     - missed, 6.0 dB over it
     - met, 17.9 dB under it

The rows stay on the pending list with these figures (``signoff/pending``).

Study
-----

The SKY130 study was made by ``.venv/bin/python -m alosizer loop --kit sky130 --study`` (2026-12-23,
2 minutes 39 s on one thread, study and runs together) on the block's figures of ``signoff run
signoff/integrator_sky130.toml --release`` of 2026-12-23 on a clean clone of commit 9ae538f. The SG13G2
study was made by ``.venv/bin/python -m alosizer loop --kit sg13g2 --study`` (2026-12-23, 2 minutes
14 s on one thread, study and runs together) on the plan's budget, while the SKY130 study of the
earlier block ran beside it. Every point is a design run (4kTR) of the integrator file's block
at its fastest crossing: the rate follows the studied C_int with the file's gm_in, grounded capacitors,
MIM ratio and attenuation, the swing and raw offset are the file's, and the clamp is the swing less the
ripple at that rate. Each point has 8 seeds by 9 inputs of 262144 periods. A point meets the criteria of
the loop file when no run spends more than 0.1 % of its periods on the clamp, no seed's residual exceeds
1e-3 of full scale (about what the thesis's own integrator reaches in this model), and the simulated
noise lies at most 3 dB over the quasi-linear thermopile and amplifier floor, where quantization noise
would equal it. The attenuation is not swept.

.. list-table:: SKY130, 50 pF (clamp +-0.319 V), study of 2026-12-23
   :header-rows: 1

   * - Gain (dB)
     - Pole (Hz)
     - Tone (Hz)
     - Noise (dB)
     - Quasi-linear (dB)
     - Peak without clamp (V)
     - On the clamp, worst run
     - Residual, worst seed
     - Bitstream gain
   * - 70
     - 61.7
     - 64.1
     - -70.9
     - -63.8
     - 0.25
     - 9.7 %
     - 7.4e-3
     - 0.903
   * - 73
     - 43.7
     - 56.9
     - -70.6
     - -63.7
     - 0.36
     - 29.3 %
     - 8.7e-3
     - 0.898
   * - 76
     - 30.9
     - 53.6
     - -71.3
     - -66.0
     - 0.51
     - 39.0 %
     - 1.1e-2
     - 0.892
   * - 80
     - 19.5
     - 50.9
     - -70.6
     - -69.2
     - 0.76
     - 46.2 %
     - 1.4e-2
     - 0.887
   * - 85
     - 11.0
     - 49.0
     - -70.7
     - -73.1
     - 1.17
     - 50.9 %
     - 1.5e-2
     - 0.882
   * - 90
     - 6.17
     - 47.9
     - -70.4
     - -76.0
     - 1.61
     - 53.2 %
     - 1.6e-2
     - 0.880
   * - 100
     - 1.95
     - 47.0
     - -70.1
     - -78.2
     - 2.34
     - 55.2 %
     - 1.7e-2
     - 0.878

At 40 pF (clamp +-0.286 V) the worst run spends more periods on the clamp than at 50 pF at every gain
(15.7 % against 9.7 % at 70 dB, 58.3 % against 55.2 % at 100 dB), and the noise is about the same. The
residual is slightly lower at 40 pF at every gain (1.4e-2 to 1.5e-2 against 1.5e-2 to 1.7e-2 from
85 dB up).

.. list-table:: SG13G2, 59 pF (clamp +-0.257 V), study of 2026-12-23
   :header-rows: 1

   * - Gain (dB)
     - Pole (Hz)
     - Tone (Hz)
     - Noise (dB)
     - Quasi-linear (dB)
     - Peak without clamp (V)
     - On the clamp, worst run
     - Residual, worst seed
     - Bitstream gain
   * - 70
     - 46.2
     - 57.5
     - -71.9
     - -63.5
     - 0.25
     - 24.2 %
     - 8.6e-3
     - 0.899
   * - 73
     - 32.7
     - 53.4
     - -71.7
     - -65.2
     - 0.36
     - 35.8 %
     - 1.1e-2
     - 0.894
   * - 78
     - 18.4
     - 49.6
     - -72.3
     - -69.4
     - 0.60
     - 45.6 %
     - 1.4e-2
     - 0.887
   * - 85
     - 8.22
     - 47.4
     - -70.9
     - -75.2
     - 1.04
     - 51.7 %
     - 1.6e-2
     - 0.881
   * - 90
     - 4.62
     - 46.8
     - -72.8
     - -78.4
     - 1.37
     - 53.4 %
     - 1.7e-2
     - 0.879
   * - 100
     - 1.46
     - 45.9
     - -72.2
     - -81.1
     - 1.85
     - 55.0 %
     - 1.8e-2
     - 0.878

At six units (50.6 pF, clamp +-0.229 V) the worst run spends more periods on the clamp than at seven at
every gain (28.9 % against 24.2 % at 70 dB, 57.7 % against 55.0 % at 100 dB), and the noise is about the
same. The residual is lower at six units from 85 dB up (1.5e-2 to 1.6e-2 against 1.6e-2 to 1.8e-2).

No point on either kit meets the criteria. The simulated in-band noise stays between -70.0 and -71.3 dB
on SKY130 and between -70.6 and -72.8 dB on SG13G2 at every capacitance and gain, 8 to 11 dB over the
thermopile and amplifier floor (-78.6 to -79.2 dB on SKY130, where the amplifier's 64 nV/rtHz weighs
most, and -81.6 to -82.3 dB on SG13G2), so the loop is limited by quantization noise and the clamp, not
by the thermopile or the amplifier. At 70 and 73 dB the integrator's pole lies within a factor of two of
the tone and shapes the quantization noise little, and even at 70 dB the worst run spends 10 % (SKY130)
and 24 % (SG13G2) of its periods on the clamp. From 76 dB up the loop demands 0.5 to 2.3 V without the
clamp at the chosen capacitances, and its worst run spends 39 to 55 % of the periods on it. The
quasi-linear figure, which knows no clamp, is 7 to 8 dB pessimistic at 70 dB and 8 to 9 dB optimistic at
100 dB. The residual after the fit is 7.2e-3 of full scale at the least (SKY130, 40 pF, 70 dB) and
1.8e-2 at the most, about 6 to 7 bits, against the 14 bits of the thesis and the 1e-3 criterion.

The choice is therefore made as the loop file states for this case. C_int is the largest capacitance that
fits, 50 pF on SKY130 and 59 pF on SG13G2, because less capacitance puts the loop on the clamp more often
at every gain, although less capacitance leaves a slightly smaller residual (40 pF on SKY130, six units
on SG13G2 at high gain). The gain target is the lowest studied gain with 3 dB over the 70 dB row, 73 dB
on both kits, because every figure of the loop worsens or stays as the gain rises. Both agree with what
the integrator files hold. The gain is a floor for the sizer, and the built SKY130 block reached
97.69 dB at its lowest corner, so its loop looks like the 100 dB row whatever the target is (50.3 %
against 50.6 % of the periods on the clamp on average). Its pole then lies at 2.55 Hz, still above the
thesis's 1 Hz (section 5.1.4).

The chosen point was run again on the other ladders and without the chopper ripple.

.. list-table:: Chosen point, 73 dB, studies of 2026-12-23
   :header-rows: 1

   * - Case
     - SKY130 noise (dB)
     - SKY130 on the clamp, worst run
     - SKY130 residual
     - SG13G2 noise (dB)
     - SG13G2 on the clamp, worst run
     - SG13G2 residual
   * - junction at 1.0 mm
     - -70.6
     - 29.3 %
     - 8.7e-3
     - -71.7
     - 35.8 %
     - 1.1e-2
   * - junction at 0.75 mm
     - -71.5
     - 20.2 %
     - 4.8e-3
     - -73.0
     - 29.1 %
     - 5.9e-3
   * - junction at 1.25 mm
     - -69.2
     - 28.2 %
     - 1.1e-2
     - -71.1
     - 34.7 %
     - 1.3e-2
   * - junction at 1.0 mm, with the package
     - -70.4
     - 25.6 %
     - 8.7e-3
     - -71.6
     - 32.6 %
     - 1.1e-2
   * - no raw offset, clamp at the whole swing
     - -71.3
     - 11.6 %
     - 7.7e-3
     - -72.4
     - 16.1 %
     - 8.3e-3

The conclusion holds on every ladder. Without the chopper ripple the clamp widens to the whole swing
(+-0.454 V on SKY130, +-0.425 V on SG13G2), and the worst run still spends 12 and 16 % of its periods on
it at 73 dB, with the residual near 8e-3 of full scale and the noise at -71.3 and -72.4 dB. A smaller
raw offset alone therefore does not bring the loop within the criteria.

This is the conflict between noise, area and the loop's linear range that design review R4 expected,
stated with the model's numbers. At its fastest crossing the built SKY130 block integrates at
1.23e6 rad/s and the SG13G2 budget at 9.19e5 rad/s, 5.9 and 4.4 times the 2.08e5 rad/s of the thesis's
25 uS into 120 pF.

Not done
--------

* Both transconductances and the raw offset of the SKY130 block are the sizer's predictions. Only the
  typical corner's rate is measured (the open-loop ramp of the offset study), and the fastest crossing
  (ss, -40 C, MIM low) is not a corner that CI runs.
* The SG13G2 figures are the plan's budget, and the SG13G2 block is not built.
* The attenuation of the integrating current is taken from the integrator file (1 on both kits) and is
  not swept by the study.
* The thermal ladder is one-dimensional, its heater-to-junction distance and the glue are assumed, and
  its DC transfer is half of what the thesis implies. It was not compared with the thesis's measured
  compact model (Figure 3-7), whose elements the thesis does not give.
* The model does not reproduce the thesis's 14-bit linearity or its 82 dB SNR, and the cause was not
  found.
* The preamplifier is ideal and does not saturate, and the quantizer has no offset or hysteresis.
* The residual flicker corner of 0.1 Hz is assumed, and flicker below 0.25 Hz is not counted in any
  in-band figure.
