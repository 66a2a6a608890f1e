Thermal sigma-delta loop model
=============================

The loop is the second-order thermal sigma-delta modulator of "A Low-Power Thermal Wind Sensor in CMOS
Technology", section 3.4: the chip's thermal mass as the first filter, the chopped OTA-C integrator as
the second, a preamplifier of 60 dB and a one-bit quantizer whose decision steers 25 mW to one heater
of a pair. ``alosizer loop --kit KIT`` runs it in the time domain, clock period by clock period, takes
the quantizer's effective gain K = E[|y|]/E[y^2] from that run (thesis equations 3-1 and 3-10), and
puts K into the quasi-linear noise transfer functions of equations 3-6 to 3-8. The first-order loop,
without the integrator, is run next to it. Plots are written to ``build/KIT/loop/``.

The fixed figures are those of the thesis's Table 3-2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - thermopile noise
     - 64 uV rms per clock period, white, in series with the thermopile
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

The thesis adds its 64 uV in Simulink as a white sequence at the clock rate, and the model does the
same. That is a one-sided density of 1.0 uV/rtHz, about 19 times the 53 nV/rtHz of 4 k T R of the
168 kOhm thermopile (thesis section 5.1.2). The thermopile term below is therefore that of Table 3-2,
not of the real thermopile, and it dominates every in-band figure in this document.

Thermal filter
--------------

The thermal filter is a lumped RC ladder derived from geometry and material constants. It is not
fitted to the thesis's spectra.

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
     - Incropera and DeWitt, Fundamentals of Heat and Mass Transfer, Table A.1, 300 K
   * - silicon dioxide k, rho, c_p
     - 1.38 W/(m K), 2220 kg/m3, 745 J/(kg K)
     - same book, Table A.3, fused quartz
   * - heater to thermopile junction
     - 1.0 mm
     - assumption
   * - oxide under heater and junction
     - 1 um
     - assumption

The assumptions are these.

* The heaters lie along the chip edges and span its full width. A differential heater power is
  antisymmetric about the centre line, so that line is at zero differential temperature. The model is
  the half chip from the heater (x = 0) to the centre line (x = 2 mm), with heat flowing laterally
  through the whole silicon thickness.
* The thermopile junctions lie halfway between the heater and the centre line, 1.0 mm from the heater.
  The thesis gives no such distance. The readout sits in the middle of the chip (thesis section 5.2.7),
  and halfway was taken as the plain reading of that layout. The phase points below depend strongly on
  this distance.
* The glue and the 0.25 mm alumina disc (thesis section 2.1) are left out, because the thesis gives
  neither glue thickness nor conductivity. Their heat capacity would lower both phase points, and their
  lateral conduction would add roughly 9 % to the silicon's.
* The oxide under the heater is in series with a current source and does not change the transfer. The
  oxide under a junction, which draws no heat, has a time constant of t^2 rho c_p / k = 1.2 us, so it
  is left out.
* The differential input is taken as b P_ref, with b the bit, so the ladder's transfer impedance is
  delta t / delta p directly.

The ladder has 20 sections of 0.1 mm. Each section has a series resistance of 0.2503 K/W and a shunt
capacitance of 0.448 mJ/K (half of that at the heater node), and the centre node is grounded. The
junction is node 10, and the DC transfer is 2.5 K/W.

.. list-table::
   :header-rows: 1

   * - Point
     - Ladder
     - Thesis
   * - -90 degrees (second-order tone)
     - 23.9 Hz
     - about 20 Hz, section 3.4.1
   * - -180 degrees (first-order peak)
     - 156.1 Hz
     - about 100 Hz, section 3.3.1
   * - NTF_en(0) at 25 mW
     - 62.0 dB
     - 57 dB, section 5.1.1

The ladder's -180 degree point is 56 % above the thesis's first-order peak. The first-order nonlinear
run peaks at 103 Hz, below the ladder's -180 degree point. The cause was not investigated.

Integrator
----------

The integrator is a transconductance gm into C_int with a DC gain A_0, so its pole is
gm/(2 pi A_0 C_int). Its input noise is white plus a residual flicker part, its residual offset is a DC
source in series with the thermopile, and its output is clamped at plus and minus half its differential
swing. The figures are read from ``designs/loop_KIT.toml``. Until a block is measured they are the
plan's budget, and the report says "plan budget, not measured". The entry ``source`` must name the run
that measured them once they are replaced.

.. list-table::
   :header-rows: 1

   * - Entry
     - SKY130
     - SG13G2
   * - ``gm_us``
     - 50
     - 80
   * - ``white_nv``
     - 32
     - 30
   * - ``c_int_pf``
     - 70
     - 55
   * - ``gain_db``
     - 80
     - 78
   * - ``swing_vpp``
     - 1.0
     - 0.85
   * - ``offset_uv``
     - 5
     - 5
   * - ``flicker_corner_hz``
     - 0.1
     - 0.1

Chopping moves the raw 1/f noise to 4096 Hz. What is left in the baseband is not known yet, and it is
assumed to be a 1/f part with a corner at 0.1 Hz. In-band figures are integrated from 0.01 Hz (a 100 s
observation) to 1 Hz, which makes the flicker part add 46 % to the white power.

Model
-----

Each clock period the quantizer takes the sign of the integrator output (of the thermopile voltage in
the first-order loop), and the heater power is held for the next period. The thermal ladder and the
integrator are one linear system, discretised exactly for a zero-order hold, and the clamp is applied
to the integrator state at every period. Run lengths are counts of clock periods (2^19 for the report,
2^17 per study point, 4096 discarded at the start), and all noise comes from
``numpy.random.default_rng`` with fixed seeds.

The quasi-linear functions leave out the one-period delay of the loop, as the thesis does (4.4 degrees
at 100 Hz). Equation 3-9 is a two-sided density, so the in-band figures integrate twice that. All noise
is given at the modulator output, in dB of full scale (the bitstream's plus or minus 1).

Results
-------

Made by ``python3 -m alosizer loop --kit sky130`` and ``python3 -m alosizer loop --kit sg13g2`` with the
plan's budget.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - K, first-order loop
     - 12.15 1/V
     - 12.15 1/V
   * - K, second-order loop
     - 0.00244 1/V
     - 0.00284 1/V
   * - peak tone, first-order loop
     - 103.3 Hz
     - 103.3 Hz
   * - peak tone, second-order loop
     - 38.1 Hz
     - 52.6 Hz
   * - integrator pole
     - 11.4 Hz
     - 29.1 Hz
   * - in-band quantization noise (quasi-linear)
     - -66.6 dB
     - -66.0 dB
   * - in-band thermopile noise (quasi-linear)
     - -58.0 dB
     - -58.0 dB
   * - in-band amplifier noise (quasi-linear)
     - -86.2 dB
     - -86.8 dB
   * - in-band total, nonlinear run
     - -56.2 dB
     - -55.4 dB
   * - in-band quantization noise, first-order loop
     - -61.0 dB
     - -61.0 dB
   * - integrator peak output without the clamp
     - 0.78 V
     - 0.91 V
   * - R4 hand figure, sqrt(2) rms of the thermopile times gm/(2 pi f C_int)
     - 0.68 V at 35.5 Hz
     - 0.71 V at 48.9 Hz
   * - swing
     - plus or minus 0.5 V
     - plus or minus 0.425 V
   * - periods on the clamp
     - 14 %
     - 18 %
   * - DC error of 5 uV through NTF_en(0)
     - 0.0063 of full scale, 52 LSB at 14 bits
     - 0.0063 of full scale, 52 LSB at 14 bits

The amplifier's electronic noise stays about 20 dB below the quantization noise on both kits. The
quantization noise in turn is 8 dB below the Table 3-2 thermopile noise. With the real thermopile's
4 k T R, at the same K, it would be about 17 dB above it, which is the case that should be checked once
the thermopile noise is settled.

The integrator clips in the loop with the plan's budget. The peak output exceeds the hand figure by 15 %
(SKY130) and 28 % (SG13G2) because of noise excursions and, on SG13G2, because the pole at 29 Hz lies
close to the tone. Without noise and with the pole well below the tone, the two agree within 10 %,
which is tested. The offset error is static and can be calibrated (thesis section 5.1.1). Its drift of
100 ppm/K over 90 K gives 0.5 LSB.

The quasi-linear sum of the three terms, with K from the clamped run, is 1.2 dB (SKY130) and 2.0 dB
(SG13G2) below the nonlinear run's in-band total. Out of band its quantization density lies about
14 dB above the run's (``output_spectrum.png``).

Study
-----

Made by ``python3 -m alosizer loop --kit sky130 --study`` and ``python3 -m alosizer loop --kit sg13g2
--study`` (about 20 s per kit). C_int is swept up to the largest MIM the area allows, and the DC gain
from 70 dB upward, at gm of 50 uS (SKY130) and 80 uS (SG13G2), with the integrator clamped at 0.8 V
peak to peak. Each point has three runs of 2^17 periods with the same seed: clamped, unclamped, and
clamped with a DC input of 0.8 of full scale. Noise is the total in-band noise of the nonlinear run,
from the mean density between 0.25 and 1 Hz.

.. list-table:: SKY130
   :header-rows: 1

   * - C_int (pF)
     - gain (dB)
     - pole (Hz)
     - tone (Hz)
     - noise (dB)
     - unclamped (dB)
     - clamp cost (dB)
     - peak unclamped (V)
   * - 40
     - 70 / 76 / 88
     - 63 / 32 / 7.9
     - 64 / 52 / 46
     - -55.8 / -54.7 / -53.1
     - -55.8 / -56.7 / -56.7
     - 0.0 / +1.9 / +3.7
     - 0.37 / 0.69 / 1.67
   * - 70
     - 70 / 76 / 88
     - 36 / 18 / 4.5
     - 52 / 43 / 39
     - -56.6 / -54.1 / -55.0
     - -56.6 / -56.0 / -56.5
     - 0.0 / +1.9 / +1.5
     - 0.37 / 0.56 / 1.18
   * - 100
     - 70 / 73 / 76 / 82 / 88
     - 25 / 18 / 13 / 6.3 / 3.2
     - 46 / 41 / 37 / 35 / 34
     - -56.3 / -56.3 / -55.9 / -54.4 / -54.3
     - -56.3 / -56.3 / -56.6 / -56.9 / -56.2
     - 0.0 / 0.0 / +0.8 / +2.5 / +1.9
     - 0.35 / 0.41 / 0.53 / 0.75 / 0.96

.. list-table:: SG13G2
   :header-rows: 1

   * - C_int (pF)
     - gain (dB)
     - pole (Hz)
     - tone (Hz)
     - noise (dB)
     - unclamped (dB)
     - clamp cost (dB)
     - peak unclamped (V)
   * - 30
     - 70 / 76 / 88
     - 134 / 67 / 17
     - 86 / 69 / 59
     - -54.7 / -53.0 / -53.3
     - -54.7 / -55.6 / -57.1
     - 0.0 / +2.6 / +3.8
     - 0.45 / 0.76 / 2.26
   * - 55
     - 70 / 76 / 88
     - 73 / 37 / 9.2
     - 70 / 55 / 49
     - -53.7 / -54.8 / -54.0
     - -53.7 / -56.2 / -56.8
     - 0.0 / +1.4 / +2.7
     - 0.39 / 0.68 / 1.76
   * - 75
     - 70 / 73 / 76 / 82 / 88
     - 54 / 38 / 27 / 13 / 6.8
     - 62 / 54 / 49 / 46 / 44
     - -56.1 / -56.2 / -54.9 / -55.3 / -53.7
     - -56.1 / -56.9 / -56.0 / -56.7 / -56.7
     - 0.0 / +0.7 / +1.1 / +1.4 / +3.0
     - 0.38 / 0.48 / 0.67 / 1.05 / 1.55

The command prints every point, 73 and 82 dB included for all capacitors. The noise figures scatter
by about 1.5 dB between neighbouring points (the 70 pF, 73 dB point of SKY130 shows the clamp gaining
1.6 dB, which is scatter), so costs under 2 dB are not resolved.

The loop stays stable at every point. The clamp bounds the integrator by construction, so stability
was judged by the failure the thesis describes in section 3.4.4, a large low-frequency oscillation. No
point shows one: the tone stays between 34 and 86 Hz with no input and between 24 and 54 Hz at 0.8 of
full scale. At 0.8 of full scale the bitstream's mean falls 5 to 7.5 % short of the input at every
point. That is a gain error from the finite DC gain of the thermal filter and the integrator and from
the clamp, which holds the integrator off the DC error while it is on the rail.

The integrator stays inside plus or minus 0.4 V at 70 dB on every capacitor, and reaches 0.41 V at
73 dB on 100 pF (SKY130) and 0.48 V at 73 dB on 75 pF (SG13G2, a clamp cost of 0.7 dB, within the
scatter). Above that the clamp costs 1 to 4 dB of in-band noise, and with the Table 3-2 thermopile noise the unclamped loop
gains nothing from more gain, because the thermopile term is the floor. A larger C_int lowers the
integrator's peak output at every gain and does not raise the noise.

The choice, written to ``designs/integrator_sky130.toml`` and ``designs/integrator_sg13g2.toml``, is
C_int of 100 pF on SKY130 and 75 pF on SG13G2, and a gain target of 73 dB at the worst corner on both,
3 dB over the 70 dB row. Higher gain at the typical corner will clip the integrator and cost up to
about 2.5 dB at 82 dB.

The integrator's pole then lies at 18 Hz (SKY130) and 38 Hz (SG13G2), far above the 1 Hz of thesis
section 5.1.4. The tone frequency then depends on the integrator's gain, so the tone cannot serve as a
temperature readout as in thesis section 3.4.5. This is the conflict between noise, area and the loop's
linear range that the design review's finding R4 expects, stated with the model's numbers.

Not done
--------

* The thermal ladder is one-dimensional and its heater-to-junction distance is assumed. No
  sensitivity study of that distance was run, and the ladder was not compared with the thesis's
  measured compact model.
* The loop was run at DC inputs of 0 and 0.8 of full scale only. No linearity study over the input
  range was made.
* The noise comparison rests on the Table 3-2 thermopile figure. The study was not repeated with the
  thermopile's 4 k T R, under which quantization noise, and so the clamp, would matter more.
* The preamplifier is ideal and does not saturate, and the quantizer has no offset or hysteresis.
* Every integrator figure is the plan's budget. None is measured.
* The capacitor values assume the MIM density of the kit over the whole area. The ``mim_cint`` cell
  drawn so far holds 20 pF in 12568 um2 of box (1.6 fF/um2 on SKY130, against 2 fF/um2 of the MIM
  itself, from ``signoff run signoff/integrator_sky130.toml``), so 100 pF in that array would need
  about 63000 um2, over the 50000 um2 area row. The choice must be checked against the integrator's
  floorplan when it is drawn.
