Thermal sigma-delta loop model
==============================

The loop is the second-order thermal sigma-delta modulator of *A Low-Power Thermal Wind Sensor in CMOS
Technology*, section 3.4: the chip's thermal mass as the first filter, the chopped OTA-C integrator as
the second, a preamplifier of 60 dB and a one-bit quantizer whose decision steers 25 mW to one heater of
a pair. ``alosizer loop --kit KIT`` runs it in the time domain, one clock period at a time, for every
seed and DC input of the kit's loop file at once, and sets each simulated figure beside the quasi-linear
one of thesis equations 3-6 to 3-10. ``alosizer loop --kit KIT --study`` first sweeps C_int and the DC
gain in the design setting and chooses both. Plots are written to ``build/KIT/loop/``.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Holds
     - Read by
   * - ``designs/integrator_KIT.toml``
     - the integrator's figures, the chosen C_int and gain target, and ``source``, which names the run
       that measured the figures
     - the loop model and the sizer
   * - ``designs/loop_KIT.toml``
     - the study's capacitances and gains, the seeds, inputs and counts of every run, and the study's
       criteria
     - the loop model

The integrator file is the one source of the integrator's figures, so the figures studied are the
figures built. Until a signoff run of the integrator exists, they are the plan's budget (Chopped
integrator, Budgets) and ``source`` says "plan budget, not measured".

.. list-table::
   :header-rows: 1

   * - Entry
     - SKY130
     - SG13G2
     - Meaning
   * - ``c_int_pf``
     - 50
     - 59
     - integrating capacitance, chosen by the study (pF)
   * - ``gain_target_db``
     - 73
     - 73
     - DC gain the sizer must reach at the worst corner, chosen by the study (dB)
   * - ``gain_db``
     - 80
     - 78
     - DC gain the loop runs with (dB)
   * - ``gm_us``
     - 50
     - 80
     - transconductance of each input device (uS)
   * - ``swing_vpp``
     - 1.0
     - 0.85
     - differential swing at the low supply (V)
   * - ``white_nv``
     - 32
     - 30
     - input white noise at 50 C (nV/rtHz)
   * - ``flicker_corner_hz``
     - 0.1
     - 0.1
     - corner of the residual baseband flicker after chopping, assumed (Hz)
   * - ``offset_uv``
     - 5
     - 5
     - residual input offset, 3 sigma (uV)
   * - ``raw_offset_mv``
     - 3
     - 3
     - raw input offset before chopping, 3 sigma (mV)

A missing, garbled or negative entry stops the command with a message that names the file and the entry.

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
the ladder's -180 degree point. The -90 degree point is the second-order tone only for an ideal integrator. With the integrator's
real pole the quasi-linear loop reaches -180 degrees at 25.2 Hz for the thesis's integrator, 41.0 Hz on
SKY130 and 49.2 Hz on SG13G2 (at the budget's gain). The unclamped runs' tones lie within 6 % of those
figures (23.8, 39.4 and 47.4 Hz), and the clamp raises the tone by a fifth to a quarter.

Integrator and model
--------------------

The integrator is a transconductance gm into C_int with a DC gain A_0, so its pole is
gm/(2 pi A_0 C_int). Its input white and residual flicker noise and its residual offset are a voltage in
series with the thermopile. Its output is clamped at the swing less the triangular ripple that the
chopped raw offset leaves on it, gm V_os,raw / (C_int f_s) peak to peak, because each chopper half period
lasts one clock period. The quantizer samples in the middle of each half period, where the ripple crosses
its mean, so the ripple takes swing but adds no error.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - ripple of 3 mV raw offset at the chosen C_int
     - 0.366 Vpp
     - 0.497 Vpp
   * - clamp
     - +-0.317 V
     - +-0.177 V

The plan's Budgets section gives about 0.18 Vpp for 3 mV at 50 pF, which is half of the differential
ripple worked above.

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
the same frequencies, with K = E[|y|]/E[y^2] from the runs at zero input. The flicker below 0.25 Hz is
therefore not counted. The mean of each bitstream is taken under a Blackman-Harris window, because a
plain mean keeps an error of about f_s / (pi N f_tone) from the 20 to 90 Hz tone, some 1e-3 of full
scale, which would pass for nonlinearity. The linearity is a straight-line fit of the means of the nine
inputs from -0.8 to 0.8 of full scale for each seed, and the residual is the largest distance from that
line, in units of full scale (P_ref). The peak the loop demands is read on unclamped runs at zero input,
one per seed, next to design review R4's hand figure: the thermopile tone amplitude times
gm/(2 pi f C_int), and that divided by the integrator's pole factor.

The quasi-linear functions leave out the loop's one-period delay, as the thesis does (4.4 degrees at
100 Hz). Equation 3-9 is a two-sided density, so the in-band figures count it twice. All noise is given
at the modulator output, in dB of full scale.

Runs
----

Made by ``python3 -m alosizer loop --kit sky130`` and ``python3 -m alosizer loop --kit sg13g2``. Each run
has 8 seeds by 9 inputs of 262144 periods. The reproduction and first-order runs are the same on both
kits. Noise figures are the mean of the runs, then the lowest and the highest run.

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

.. list-table:: Sized integrator, figures of the integrator file (plan budget)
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
   * - gain, pole
     - 80 dB, 15.9 Hz
     - 80 dB, 15.9 Hz
     - 78 dB, 27.2 Hz
     - 78 dB, 27.2 Hz
   * - in-band noise, simulated
     - -53.1 dB (-57.1 to -48.6)
     - -71.0 dB (-78.3 to -66.6)
     - -52.0 dB (-55.6 to -47.3)
     - -71.2 dB (-74.7 to -67.8)
   * - quasi-linear total
     - -57.5 dB
     - -69.6 dB
     - -57.6 dB
     - -72.1 dB
   * - quasi-linear quantization
     - -69.9 dB
     - -69.8 dB
     - -72.7 dB
     - -72.5 dB
   * - quasi-linear thermopile
     - -57.8 dB
     - -83.4 dB
     - -57.7 dB
     - -83.3 dB
   * - quasi-linear amplifier
     - -86.9 dB
     - -86.9 dB
     - -87.4 dB
     - -87.4 dB
   * - K at zero input
     - 0.00365 1/V
     - 0.00361 1/V
     - 0.00640 1/V
     - 0.00626 1/V
   * - peak tone (loop -180 degrees)
     - 48.2 Hz (41.0 Hz)
     - 47.9 Hz (41.0 Hz)
     - 62.2 Hz (49.2 Hz)
     - 60.6 Hz (49.2 Hz)
   * - periods on the clamp
     - 31.4 % (28.4 to 35.7)
     - 38.5 % (33.9 to 45.0)
     - 39.4 % (37.0 to 42.7)
     - 50.1 % (48.4 to 54.9)
   * - peak at zero input without the clamp
     - 0.91 V
     - 0.73 V
     - 0.83 V
     - 0.62 V
   * - hand figure with the pole
     - 0.71 V
     - 0.71 V
     - 0.61 V
     - 0.60 V
   * - thermal swing
     - +-22.0 mK
     - +-18.0 mK
     - +-21.3 mK
     - +-15.1 mK
   * - bitstream gain (quasi-linear)
     - 0.886 (0.965)
     - 0.886 (0.964)
     - 0.891 (0.975)
     - 0.890 (0.974)
   * - residual after the fit
     - 1.4e-2
     - 1.4e-2
     - 1.2e-2
     - 1.2e-2
   * - DC error of the 5 uV residual offset through NTF_en(0), and the fits' offset
     - 6.4e-3 (fit 6.2e-3)
     - 6.4e-3 (fit 6.2e-3)
     - 6.5e-3 (fit 6.2e-3)
     - 6.5e-3 (fit 6.1e-3)

The integrator clips in every sized run, a third to a half of the periods, and the clamp holds it off the
DC level that a large input needs, so the bitstream gain falls 8 to 9 % below the quasi-linear figure and
the residual reaches 1.2e-2 to 1.4e-2 of full scale, about 6 bits. The peaks without the clamp agree with
the hand figure within 4 % in the design runs, and in the verdict runs the 64 uV noise adds 25 to 35 %.
The offset error is static and can be calibrated (thesis section 5.1.1).

Verdict
-------

The requirement asks that the sized amplifier's in-band electronic noise stays below the quantization
noise. Quasi-linear with each run's own K, the amplifier's term lies 17 dB below the quantization term on
SKY130 and 15 dB below it on SG13G2, in both settings, so the verdict holds. At the chosen 73 dB the
amplifier's term lies 15 to 16 dB below the simulated total of the study's design run. The simulated
total less the quasi-linear thermopile and amplifier terms, which is quantization noise with the clamp's
share, lies higher still (-54.9 and -71.4 dB on SKY130, -53.3 and -71.6 dB on SG13G2), so the verdict
holds against the nonlinear runs too. Raising the amplifier's density 100 times turns it, which the tests
check.

The quasi-linear verdict weakens as the gain rises, because more gain shapes the quasi-linear
quantization noise further while the amplifier's term stays. At 100 dB it fails on both kits (the study's
ql qn and ql amp columns: -88.6 against -86.6 dB on SKY130, -93.7 against -87.2 dB on SG13G2), while the
simulated noise stays near -72 dB, 15 dB above the amplifier, because the clamp and not the gain sets it.

Study
-----

Made by ``python3 -m alosizer loop --kit sky130 --study`` and ``python3 -m alosizer loop --kit sg13g2
--study`` (about 140 s per kit on one core, study and runs together). Every point is a design run
(4kTR) with the budget's gm, swing and raw offset, 8 seeds by 9 inputs of 262144 periods, and the clamp
set to the swing less the ripple at that C_int. A point meets the criteria of the loop file when no run
spends more than 0.1 % of its periods on the clamp, no seed's residual exceeds 1e-3 of full scale (about
what the thesis's own integrator reaches in this model), and the simulated noise lies at most 3 dB over
the quasi-linear thermopile and amplifier floor, where quantization noise would equal it. Dividing the
integrating current was rejected at review (findings S1 to S3 of the design review) and is not studied.

.. list-table:: SKY130, 50 pF (clamp +-0.317 V)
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
     - 50.3
     - 59.4
     - -72.1
     - -63.6
     - 0.25
     - 12.2 %
     - 8.1e-3
     - 0.900
   * - 73
     - 35.6
     - 52.9
     - -72.5
     - -63.8
     - 0.36
     - 29.3 %
     - 9.4e-3
     - 0.896
   * - 76
     - 25.2
     - 50.1
     - -72.7
     - -66.1
     - 0.49
     - 38.3 %
     - 1.1e-2
     - 0.891
   * - 80
     - 15.9
     - 47.9
     - -71.0
     - -69.6
     - 0.73
     - 45.0 %
     - 1.4e-2
     - 0.886
   * - 85
     - 8.95
     - 46.1
     - -72.9
     - -73.8
     - 1.08
     - 49.4 %
     - 1.8e-2
     - 0.882
   * - 90
     - 5.03
     - 45.2
     - -71.7
     - -77.3
     - 1.44
     - 51.6 %
     - 1.7e-2
     - 0.880
   * - 100
     - 1.59
     - 44.2
     - -71.7
     - -80.7
     - 1.99
     - 53.6 %
     - 1.8e-2
     - 0.879

At 40 pF (clamp +-0.271 V) the worst run spends more periods on the clamp than at 50 pF at every gain
(20.8 % against 12.2 % at 70 dB, 57.4 % against 53.6 % at 100 dB), with similar noise and residual.

.. list-table:: SG13G2, 59 pF (clamp +-0.177 V)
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
     - 68.2
     - 68.5
     - -71.9
     - -65.4
     - 0.24
     - 38.5 %
     - 8.7e-3
     - 0.903
   * - 73
     - 48.3
     - 64.5
     - -71.4
     - -67.8
     - 0.35
     - 47.3 %
     - 1.0e-2
     - 0.897
   * - 78
     - 27.2
     - 60.6
     - -71.2
     - -72.1
     - 0.62
     - 54.9 %
     - 1.2e-2
     - 0.889
   * - 85
     - 12.1
     - 58.1
     - -71.5
     - -77.3
     - 1.21
     - 59.5 %
     - 1.3e-2
     - 0.883
   * - 90
     - 6.82
     - 57.2
     - -71.9
     - -79.7
     - 1.69
     - 61.0 %
     - 1.2e-2
     - 0.882
   * - 100
     - 2.16
     - 56.5
     - -71.2
     - -81.4
     - 2.53
     - 62.2 %
     - 1.2e-2
     - 0.881

At six units (50.6 pF, clamp +-0.136 V) the worst run spends more periods on the clamp than at seven at
every gain (46.4 % against 38.5 % at 70 dB, 65.5 % against 62.2 % at 100 dB), and the noise is the same.
The residual is lower at six units from 85 dB up (7.7e-3 to 9.5e-3 against 1.2e-2 to 1.3e-2).

No point on either kit meets the criteria. The simulated in-band noise stays between -71 and -73 dB at
every capacitance and gain, 9 to 11 dB over the thermopile and amplifier floor of about -82 dB, so the
loop is limited by quantization noise and the clamp, not by the thermopile. At 70 to 73 dB the
integrator's pole lies within a factor of two of the tone and shapes the quantization noise little. At
the chosen capacitances from 76 dB up, the loop demands 0.5 to 2.5 V without the clamp, and its worst run
spends 38 to 62 % of the periods on it. The quasi-linear figure, which knows no clamp, is 2 to 9 dB
pessimistic at 70 and 73 dB and 9 to 10 dB optimistic at 100 dB. The residual after the fit is 7.7e-3 of
full scale at the least and 1.8e-2 at the most, about 6 to 7 bits, against the 14 bits of the thesis and
the 1e-3 criterion.

The choice is therefore made as the loop file states for this case. C_int is the largest capacitance that
fits, 50 pF on SKY130 and 59 pF on SG13G2, because less capacitance puts the loop on the clamp more often
at every gain, although six units leave a smaller residual on SG13G2 at high gain. The gain target is the
lowest studied gain with 3 dB over the 70 dB row, 73 dB on both kits, because every figure of the loop
worsens or stays as the gain rises. The gain is a floor for the sizer, which is expected to reach well
above 80 dB at the typical corner, so the loop at that corner will look like the 85 to 100 dB rows
whatever the target is. The integrator's pole then lies at 36 Hz (SKY130) and 48 Hz (SG13G2), near the
tone and far above the thesis's 1 Hz (section 5.1.4), so the tone follows the integrator's gain and
cannot serve as a temperature readout as in thesis section 3.4.5.

The chosen point was run again on the other ladders and without the chopper ripple.

.. list-table:: Chosen point, 73 dB
   :header-rows: 1

   * - Case
     - SKY130 noise (dB)
     - SKY130 on the clamp, worst run
     - SKY130 residual
     - SG13G2 noise (dB)
     - SG13G2 on the clamp, worst run
     - SG13G2 residual
   * - junction at 1.0 mm
     - -72.5
     - 29.3 %
     - 9.4e-3
     - -71.4
     - 47.3 %
     - 1.0e-2
   * - junction at 0.75 mm
     - -73.6
     - 20.6 %
     - 4.7e-3
     - -73.1
     - 42.0 %
     - 6.6e-3
   * - junction at 1.25 mm
     - -71.0
     - 28.3 %
     - 1.2e-2
     - -70.3
     - 46.3 %
     - 1.3e-2
   * - junction at 1.0 mm, with the package
     - -72.3
     - 25.6 %
     - 9.4e-3
     - -71.5
     - 44.7 %
     - 1.1e-2
   * - no raw offset, clamp at the whole swing
     - -72.6
     - 4.0 %
     - 7.7e-3
     - -71.6
     - 15.6 %
     - 7.8e-3

The conclusion holds on every ladder. The chopper ripple of the budget's 3 mV raw offset is what puts the
SKY130 loop on the clamp at 73 dB: without it the worst run touches the clamp in 4 % of the periods. On
SG13G2 the ripple takes 0.50 of the 0.85 Vpp, and the loop clips also without it. With the clamp at the
whole swing the residual still stays near 8e-3 of full scale and the noise near -72 dB, so a smaller raw
offset alone does not bring the loop within the criteria.

This is the conflict between noise, area and the loop's linear range that design review R4 expected,
stated with the model's numbers. Noise fixes gm at 50 and 80 uS, the area caps C_int at 50 and 59 pF, and
gm/C_int is then 5 and 6.5 times the thesis's 25 uS over 120 pF.

Not done
--------

* Every integrator figure is the plan's budget. None is measured, and ``alosizer:loop_model:noise`` stays
  on the pending list until ``source`` names a signoff run of the integrator.
* The thermal ladder is one-dimensional, its heater-to-junction distance and the glue are assumed, and
  its DC transfer is half of what the thesis implies. It was not compared with the thesis's measured
  compact model (Figure 3-7), whose elements the thesis does not give.
* The model does not reproduce the thesis's 14-bit linearity or its 82 dB SNR, and the cause was not
  found.
* The preamplifier is ideal and does not saturate, and the quantizer has no offset or hysteresis.
* The residual flicker corner of 0.1 Hz is assumed, and flicker below 0.25 Hz is not counted in any
  in-band figure.
* The study runs the budget's swing at the low supply at every gain, while a real integrator has its
  smallest swing and its lowest gain at particular corners, which need not coincide.
