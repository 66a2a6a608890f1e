import math

import pytest

from alosizer import equations as eq


def close(value):
    return pytest.approx(value, rel=1e-3)


# noise

def test_thermal_noise_of_one_device():
    # 4 k T gamma gm = 4 * 1.380649e-23 * 300 * 2/3 * 40e-6 = 4.4181e-25 A^2/Hz,
    # over gm^2 = 1.6e-9 S^2 gives 2.7613e-16 V^2/Hz, 16.617 nV/rtHz
    sid = eq.thermal_current_density(40e-6, 2 / 3, 300.0)
    assert sid == close(4.4181e-25)
    assert eq.nv_per_root_hz(sid / 40e-6**2) == close(16.617)


def test_input_white_noise_counts_both_halves():
    # sink and load at 10 uS: 1.1045e-25 A^2/Hz each
    # 2 (4.4181e-25 + 2 * 1.1045e-25) / 1.6e-9 = 8.2839e-16 V^2/Hz, 28.782 nV/rtHz
    sid_in = eq.thermal_current_density(40e-6, 2 / 3, 300.0)
    sid_10us = eq.thermal_current_density(10e-6, 2 / 3, 300.0)
    density = eq.input_white_noise(40e-6, sid_in, sid_10us, sid_10us)
    assert density == close(8.2839e-16)
    assert eq.nv_per_root_hz(density) == close(28.782)


def test_flicker_density():
    # 1e-10 V^2 um^2/Hz over 100 um x 4 um at 10 Hz: 1e-10 / 4000 = 2.5e-14 V^2/Hz
    assert eq.flicker_input_density(1e-10, 100.0, 4.0, 10.0, 1.0) == close(2.5e-14)


def test_flicker_density_falls_with_its_own_exponent():
    # the same device with a = 0.84 at 4096 Hz: 4096^0.84 = 1082.39, 1e-10 / (400 * 1082.39) = 2.3097e-16 V^2/Hz,
    # where a = 1 would give 6.1035e-17, 3.78 times less
    assert eq.flicker_input_density(1e-10, 100.0, 4.0, 4096.0, 0.84) == close(2.3097e-16)
    assert eq.flicker_input_density(1e-10, 100.0, 4.0, 4096.0, 1.0) == close(6.1035e-17)
    # at 1 Hz the exponent does not matter
    assert eq.flicker_input_density(1e-10, 100.0, 4.0, 1.0, 0.84) == close(2.5e-13)


# mismatch

def test_pelgrom_sigma_of_a_pair():
    # 5 mV um / sqrt(100 um2) = 0.5 mV
    assert eq.pelgrom_sigma(5.0, 10.0, 10.0) == close(0.5e-3)


def test_raw_offset_sums_the_three_pairs():
    # input 5 / sqrt(100) = 0.5 mV, sink 0.25 * 4 / sqrt(16) = 0.25 mV,
    # load 0.5 * 8 / sqrt(64) = 0.5 mV, sqrt(0.25 + 0.0625 + 0.25) = 0.75 mV
    sigma = eq.raw_offset_sigma(
        gm_in=40e-6, gm_sink=10e-6, gm_load=20e-6,
        avt_in_mv_um=5.0, avt_sink_mv_um=4.0, avt_load_mv_um=8.0,
        area_in_um2=100.0, area_sink_um2=16.0, area_load_um2=64.0)
    assert sigma == close(0.75e-3)


# residual offset

def test_input_chopper_offset_at_thesis_numbers():
    # "A Low-Power Thermal Wind Sensor in CMOS Technology", section 5.2.3,
    # equations 5-20 and 5-21, with R_s = 168 kOhm (section 5.1.2), f_CH = 8192 Hz
    # and a 5 V clock (Table 5-3, section 5.2.4).
    # The thesis gives no switch values, so R_on = 5 kOhm and delta C = 20 aF
    # (dQ = 20 aF * 5 V = 0.1 fC) are assumed here.
    # 2 * (5e3 + 5e3 + 168e3) * 1e-16 * 8192 = 0.29164 uV
    charge = 20e-18 * 5.0
    assert eq.input_chopper_offset(5e3, 5e3, 168e3, charge, 8192.0) == close(0.29164e-6)


def test_output_chopper_offset_at_thesis_numbers():
    # same thesis, section 5.2.3, equations 5-22 to 5-24, gm = 25 uS typical
    # (Table 5-3) and the assumed 0.1 fC
    # 2 * 1e-16 * 8192 / 25e-6 = 65.536 nV
    assert eq.output_chopper_offset(1e-16, 8192.0, 25e-6) == close(65.536e-9)


def test_cascode_mismatch_offset():
    # the mechanism of the same thesis, section 5.2.3, equation 5-27, with f_CH = 8192 Hz (Table 5-3),
    # gm = 25 uS of one input device, and assumed C_p1 = C_p2 = 0.25 pF, v_d = 1 mV, R_node = 100 MOhm:
    # two edges a period step both nodes, 2 * 8192 * 0.5e-12 * 1e-3 = 8.192 pA, and the static part
    # is 1e-3 / 1e8 = 10 pA, so 18.192 pA / 25 uS = 0.72768 uV, half of the thesis's form
    offset = eq.cascode_mismatch_offset(8192.0, 0.25e-12, 0.25e-12, 1e-3, 100e6, 25e-6)
    assert offset == close(0.72768e-6)


def test_node_resistance_and_mismatch_voltage():
    # 20 MOhm || 80 MOhm = 16 MOhm, and the PMOS side has the load alone
    assert eq.node_resistance(20e6, 80e6) == close(16e6)
    assert eq.node_resistance(20e6) == close(20e6)

    # 1 mV of VGS with 300 Ohm * 2.5 uA = 0.75 mV gives sqrt(1 + 0.5625) = 1.25 mV
    assert eq.cascode_mismatch_voltage(1e-3, 300.0, 2.5e-6) == close(1.25e-3)
    assert eq.combine_independent(3e-6, 4e-6) == close(5e-6)


# gain, swing and integrator

def test_gain_of_a_simple_cascode():
    # 5 MOhm + 5 MOhm + 50 uS * 5 MOhm * 5 MOhm = 1.26 GOhm on each side,
    # 50 uS * 0.63 GOhm = 31500, 20 log10(31500) = 89.966 dB
    r_out = eq.cascode_resistance(50e-6, 5e6, 5e6)
    assert r_out == close(1.26e9)
    gain = eq.dc_gain(50e-6, r_out, r_out)
    assert gain == close(31500.0)
    assert eq.gain_db(gain) == pytest.approx(89.966, abs=1e-3)
    assert eq.gain_from_db(80.0) == close(1e4)


def test_swing_window():
    # low 0.15 + 0.15 + 0.05 = 0.35 V, high 1.62 - 0.4 - 0.05 = 1.17 V, 2 * 0.82 = 1.64 V
    low, high = eq.output_window(1.62, [0.15, 0.15], [0.2, 0.2])
    assert (low, high) == (close(0.35), close(1.17))
    assert eq.differential_swing(1.62, [0.15, 0.15], [0.2, 0.2]) == close(1.64)


def test_closed_swing_window_gives_zero():
    # high 0.6 - 0.45 = 0.15 V lies under low 0.35 V
    assert eq.differential_swing(0.6, [0.15, 0.15], [0.2, 0.2]) == 0.0


def test_integrator_frequencies():
    # 50 uS / (2 pi 70 pF) = 113.68 kHz, and with 80 dB the pole is at 11.368 Hz
    assert eq.unity_gain_frequency(50e-6, 70e-12) == close(113.68e3)
    assert eq.integrator_pole(50e-6, 1e4, 70e-12) == close(11.368)


def test_thesis_pole_is_under_one_hertz():
    # "A Low-Power Thermal Wind Sensor in CMOS Technology", section 5.2.1,
    # Table 5-2: gm 20 uS, R_out 1.5 GOhm, C_int 120 pF,
    # 1 / (2 pi 1.5e9 120e-12) = 0.8842 Hz
    assert eq.integrator_pole(20e-6, 20e-6 * 1.5e9, 120e-12) == close(0.8842)


@pytest.mark.parametrize("call", [
    lambda: eq.thermal_current_density(0.0, 2 / 3, 300.0),
    lambda: eq.input_white_noise(-40e-6, 1e-25, 1e-25, 1e-25),
    lambda: eq.unity_gain_frequency(math.nan, 70e-12),
    lambda: eq.unity_gain_frequency(50e-6, 0.0),
    lambda: eq.pelgrom_sigma(5.0, 10.0, 0.0),
    lambda: eq.flicker_input_density(1e-10, 100.0, 4.0, math.inf, 1.0),
    lambda: eq.flicker_input_density(1e-10, 100.0, 4.0, 10.0, 0.0),
    lambda: eq.flicker_input_density(1e-10, 100.0, 4.0, 10.0, math.nan),
    lambda: eq.flicker_input_density(-1e-10, 100.0, 4.0, 10.0, 1.0),
])
def test_non_physical_values_are_refused(call):
    with pytest.raises(ValueError):
        call()


# worst corner

@pytest.mark.parametrize("values", [{"tt": 80.0, "ss": 72.0}, {"ss": 72.0, "tt": 80.0}])
def test_worst_of_a_floor_is_the_least(values):
    assert eq.worst(values, "min") == ("ss", 72.0)


@pytest.mark.parametrize("values", [{"tt": 32.0, "ff": 36.0}, {"ff": 36.0, "tt": 32.0}])
def test_worst_of_a_ceiling_is_the_greatest(values):
    assert eq.worst(values, "max") == ("ff", 36.0)


@pytest.mark.parametrize("values, sense, message", [
    ({}, "min", "no corners"),
    ({"tt": 80.0, "ss": math.nan}, "min", "NaN"),
    ({"tt": 80.0}, "mean", "sense"),
])
def test_worst_refuses(values, sense, message):
    with pytest.raises(ValueError, match=message):
        eq.worst(values, sense)


# the integrating current divided N ways

def test_partition_noise_of_the_review_case_by_hand():
    # review finding T1: gm_in 45 uS, N = 4, I_F 0.35 uA a side gives 18.2 nV/rtHz of partition noise;
    # 2 sides * 2 q * 0.35 uA * 3 / (45 uS)^2 = 3.32e-16 V^2/Hz
    density = 2 * eq.partition_noise(0.35e-6, 4) / 45e-6 ** 2
    assert density == close(2 * 2 * 1.602176634e-19 * 0.35e-6 * 3 / 45e-6 ** 2)
    assert eq.nv_per_root_hz(density) == pytest.approx(18.2, abs=0.05)


def test_no_division_no_partition_noise():
    assert eq.partition_noise(2.5e-6, 1) == 0.0


@pytest.mark.parametrize("first, second", [((4, 1e-6), (8, 2e-6)), ((8, 2e-6), (4, 1e-6))])
def test_partition_noise_grows_with_the_current_and_the_siblings(first, second):
    # the term is 2 q I_F (N - 1): N = 8 at twice the current is 2 * 7 / 3 times N = 4, in either order
    ratio = eq.partition_noise(second[1], second[0]) / eq.partition_noise(first[1], first[0])
    expected = (second[1] * (second[0] - 1)) / (first[1] * (first[0] - 1))
    assert ratio == pytest.approx(expected, rel=0.10)
    assert ratio == pytest.approx(14 / 3 if second[0] == 8 else 3 / 14, rel=1e-9)


def test_attenuated_noise_refers_the_loads_n_squared():
    plain = eq.attenuated_input_noise(80e-6, 1e-24, 2e-24, 1e-24, 1e-6, 1)
    assert plain == close(eq.input_white_noise(80e-6, 1e-24, 2e-24, 1e-24))
    divided = eq.attenuated_input_noise(80e-6, 1e-24, 2e-24, 1e-24, 1e-6, 4)
    assert divided == close(2 * (1e-24 + 2e-24 + eq.partition_noise(1e-6, 4) + 16 * 1e-24) / 80e-6 ** 2)


def test_gain_and_after_chopper_terms_through_gm_over_n():
    assert eq.dc_gain(80e-6, 1e9, 1e9, 4) == close(eq.dc_gain(80e-6, 1e9, 1e9) / 4)
    assert eq.cascode_mismatch_offset(4096.0, 1e-13, 1e-13, 1e-3, 1e7, 80e-6, 4) == \
        close(4 * eq.cascode_mismatch_offset(4096.0, 1e-13, 1e-13, 1e-3, 1e7, 80e-6))
    assert eq.output_chopper_offset(1e-16, 4096.0, 80e-6, 8) == close(8 * eq.output_chopper_offset(1e-16, 4096.0, 80e-6))


def test_output_unit_resistance_by_hand():
    # the siblings hold the source, so the drain sees r_o N / (N - 1): 4/3 of r_o at N = 4
    assert eq.output_unit_resistance(30e6, 4) == close(40e6)
    with pytest.raises(ValueError, match="N of at least 2"):
        eq.output_unit_resistance(30e6, 1)


@pytest.mark.parametrize("value", [0, 0.5, -2, 2.5, math.nan, "4", True])
def test_attenuation_below_one_or_not_whole_is_refused(value):
    with pytest.raises(ValueError, match="attenuation N must be a whole number of at least 1"):
        eq.partition_noise(1e-6, value)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.inf])
def test_folded_current_not_positive_is_refused(current):
    with pytest.raises(ValueError, match="folded current I_F must be positive"):
        eq.partition_noise(current, 4)
