import math

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def _finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _not_negative(name, value):
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be zero or positive and finite, got {value}")
    return value


# noise

def thermal_current_density(gm, gamma, temp_k):
    """Drain thermal noise current density 4 k T gamma gm in A^2/Hz."""
    _positive("gm", gm)
    _positive("gamma", gamma)
    _positive("temp_k", temp_k)
    return 4 * BOLTZMANN * temp_k * gamma * gm


def input_white_noise(gm_in, sid_in, sid_sink, sid_load):
    """Input-referred white noise of the folded cascode in V^2/Hz.

    Each sid is the drain current density of one device (A^2/Hz). The factor 2
    counts both halves of the differential circuit.
    """
    _positive("gm_in", gm_in)
    for name, value in (("sid_in", sid_in), ("sid_sink", sid_sink), ("sid_load", sid_load)):
        _not_negative(name, value)
    return 2 * (sid_in + sid_sink + sid_load) / gm_in**2


def attenuation_of(value):
    """The attenuation N of the integrating current, a whole number of at least 1."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value != int(value) or value < 1:
        raise ValueError(f"the attenuation N must be a whole number of at least 1, got {value!r}")
    return int(value)


def partition_noise(folded_current, attenuation):
    """Drain current density (A^2/Hz) that an N-way divider of the folded current leaves on one side.

    folded_current is I_F, the total folded current of one side, which N equal units share; the output
    unit's share of it fluctuates by 2 q I_F (N - 1) / N^2, which gm_in / N refers to the input as
    2 q I_F (N - 1) of drain density. No division, no partition noise.
    """
    attenuation = attenuation_of(attenuation)
    if not math.isfinite(folded_current) or folded_current <= 0:
        raise ValueError(f"the folded current I_F must be positive and finite, got {folded_current}")
    return 2 * ELECTRON * folded_current * (attenuation - 1)


def attenuated_input_noise(gm_in, sid_in, sid_sink, sid_load, folded_current, attenuation=1, sid_cascode=0.0):
    """Input-referred noise of the folded cascode with its integrating current divided N ways, in V^2/Hz.

    S = 2 (S_in + S_sink + S_partition + N^2 (S_load + S_cascode)) / gm_in^2: the pair and the sinks
    feed the divider, whose output unit passes 1/N of their noise as of the signal, while the loads and
    the cascodes after it reach the input through gm_in / N.
    """
    _positive("gm_in", gm_in)
    for name, value in (("sid_in", sid_in), ("sid_sink", sid_sink), ("sid_load", sid_load),
                        ("sid_cascode", sid_cascode)):
        _not_negative(name, value)
    attenuation = attenuation_of(attenuation)
    partition = partition_noise(folded_current, attenuation)
    return 2 * (sid_in + sid_sink + partition + attenuation ** 2 * (sid_load + sid_cascode)) / gm_in ** 2


def nv_per_root_hz(density_v2_hz):
    """Voltage noise density in nV/rtHz from V^2/Hz."""
    return math.sqrt(_not_negative("density_v2_hz", density_v2_hz)) * 1e9


def flicker_input_density(svg_fl_wl, w_um, l_um, f, exponent):
    """Gate-referred flicker density of one device in V^2/Hz at frequency f (Hz).

    svg_fl_wl is the gate density at 1 Hz times W L, in V^2 um^2/Hz, and exponent the a of
    its 1/f^a, both as the gm/ID table holds them at the device's bias.
    """
    _not_negative("svg_fl_wl", svg_fl_wl)
    _positive("w_um", w_um)
    _positive("l_um", l_um)
    _positive("f", f)
    _positive("exponent", exponent)
    return svg_fl_wl / (w_um * l_um * f ** exponent)


# mismatch

def pelgrom_sigma(avt_mv_um, w_um, l_um):
    """Sigma of VT1 - VT2 of a pair of W x L devices, in V.

    avt_mv_um is the pair coefficient A_VT in mV um, as a Monte Carlo of
    device pairs gives it, so sigma(VT1 - VT2) = A_VT / sqrt(W L).
    """
    _positive("avt_mv_um", avt_mv_um)
    _positive("w_um", w_um)
    _positive("l_um", l_um)
    return avt_mv_um * 1e-3 / math.sqrt(w_um * l_um)


def raw_offset_sigma(*, gm_in, gm_sink, gm_load,
                     avt_in_mv_um, avt_sink_mv_um, avt_load_mv_um,
                     area_in_um2, area_sink_um2, area_load_um2):
    """Sigma of the unchopped input-referred offset, in V.

    Every A_VT here is the pair coefficient of pelgrom_sigma. The same sum is
    often written sigma^2 = 2 (A_in^2/(W L)_in + ...) with a per-device
    coefficient, which is the pair coefficient divided by sqrt(2). Passing a
    pair coefficient into that form would overstate the offset by sqrt(2), so
    no factor 2 appears here.
    """
    _positive("gm_in", gm_in)
    _positive("gm_sink", gm_sink)
    _positive("gm_load", gm_load)
    terms = (
        (1.0, avt_in_mv_um, area_in_um2, "in"),
        (gm_sink / gm_in, avt_sink_mv_um, area_sink_um2, "sink"),
        (gm_load / gm_in, avt_load_mv_um, area_load_um2, "load"),
    )
    variance = 0.0
    for ratio, avt_mv_um, area_um2, name in terms:
        _positive(f"avt_{name}_mv_um", avt_mv_um)
        _positive(f"area_{name}_um2", area_um2)
        variance += (ratio * avt_mv_um * 1e-3) ** 2 / area_um2
    return math.sqrt(variance)


# residual offset after chopping

def input_chopper_offset(r_on1, r_on2, r_source, charge_mismatch, f_chop):
    """Offset from the input chopper's charge mismatch, in V.

    Equations 5-20 and 5-21 of "A Low-Power Thermal Wind Sensor in CMOS
    Technology", section 5.2.3.

    charge_mismatch is the differential charge of one chopper edge (C), and
    f_chop the chopper frequency (Hz), with two edges per period.
    """
    _positive("r_on1", r_on1)
    _positive("r_on2", r_on2)
    _not_negative("r_source", r_source)
    _finite("charge_mismatch", charge_mismatch)
    _positive("f_chop", f_chop)
    return 2 * (r_on1 + r_on2 + r_source) * charge_mismatch * f_chop


def output_chopper_offset(charge_mismatch, f_chop, gm_in, attenuation=1):
    """Input-referred offset from one output chopper's charge mismatch, in V.

    Equations 5-22 to 5-24 of the thesis, section 5.2.3; past a divider of N units the chopper's charge
    reaches the input through gm_in / N.
    """
    _finite("charge_mismatch", charge_mismatch)
    _positive("f_chop", f_chop)
    _positive("gm_in", gm_in)
    return 2 * charge_mismatch * f_chop * attenuation_of(attenuation) / gm_in


def node_resistance(r_stack, r_other=None):
    """Resistance of a node switched by an output chopper (Ohm).

    r_stack is the output resistance of the current-source stack at the node
    (sinks on the NMOS side, loads on the PMOS side). r_other is that of any
    other device whose drain ends there, which is the input device on the
    NMOS side. Nothing else ends on the PMOS side, so r_other is left out.
    """
    if r_other is None:
        return _positive("r_stack", r_stack)
    return parallel(r_stack, r_other)


def cascode_mismatch_voltage(sigma_vgs, sigma_ron, branch_current):
    """Sigma of the square wave v_d at an output chopper, in V.

    sigma_vgs is the cascode pair's VGS mismatch (V), sigma_ron the switch
    on-resistance mismatch (Ohm) and branch_current the current through the
    switches (A).
    """
    _not_negative("sigma_vgs", sigma_vgs)
    _not_negative("sigma_ron", sigma_ron)
    _not_negative("branch_current", branch_current)
    return math.hypot(sigma_vgs, sigma_ron * branch_current)


def cascode_mismatch_offset(f_chop, c_p1, c_p2, v_d, r_node, gm_in, attenuation=1):
    """Input-referred offset from cascode mismatch at one output chopper, in V.

    The mechanism of equation 5-27 of the thesis, section 5.2.3, taken for each
    output chopper, with gm_in the transconductance of one input device, so
    that a differential input v gives gm_in v of differential output current.

    The two switched nodes sit v_d apart, and each chopper edge steps both by
    v_d, always drawing their charge from the same output: at two edges per
    chopper period that is 2 f_chop (c_p1 + c_p2) v_d of differential current.
    The node at the higher cascode source also conducts v_d / r_node more into
    its stack, once. The thesis writes both terms twice as large.

    c_p1 and c_p2 are the capacitances of the two switched nodes (F), the
    folding nodes on the side of the stack, and r_node the resistance of
    node_resistance (Ohm). Past a divider of N units the chopper sees the
    output unit's drain, and the term reaches the input through gm_in / N.
    """
    attenuation = attenuation_of(attenuation)
    _positive("f_chop", f_chop)
    _not_negative("c_p1", c_p1)
    _not_negative("c_p2", c_p2)
    _finite("v_d", v_d)
    _positive("r_node", r_node)
    _positive("gm_in", gm_in)
    return (2 * f_chop * (c_p1 + c_p2) * v_d + v_d / r_node) * attenuation / gm_in


def combine_independent(*terms):
    """Root sum of squares of independent random terms."""
    if not terms:
        raise ValueError("no terms to combine")
    for term in terms:
        _finite("term", term)
    return math.sqrt(sum(term * term for term in terms))


# gain

def parallel(*resistances):
    if not resistances:
        raise ValueError("no resistances to combine")
    for resistance in resistances:
        _positive("resistance", resistance)
    return 1 / sum(1 / resistance for resistance in resistances)


def cascode_resistance(gm_cascode, r_cascode, r_below):
    """Output resistance of a cascode over a source resistance r_below (Ohm)."""
    _positive("gm_cascode", gm_cascode)
    _positive("r_cascode", r_cascode)
    _positive("r_below", r_below)
    return r_below + r_cascode + gm_cascode * r_cascode * r_below


def dc_gain(gm_in, r_up, r_down, attenuation=1):
    """DC gain in V/V of a transconductor into r_up || r_down, its current divided attenuation ways."""
    _positive("gm_in", gm_in)
    return gm_in / attenuation_of(attenuation) * parallel(r_up, r_down)


def output_unit_resistance(r_unit, attenuation):
    """Resistance (Ohm) at the drain of the divider's output unit, whose N - 1 siblings hold its source.

    The siblings hold the shared source at 1 / ((N - 1) gm_u), so the unit's own gm_u r_o lifts its
    drain resistance only to r_o N / (N - 1).
    """
    attenuation = attenuation_of(attenuation)
    _positive("r_unit", r_unit)
    if attenuation < 2:
        raise ValueError("a divider of one unit holds no source: the output unit needs N of at least 2")
    return r_unit * attenuation / (attenuation - 1)


def gain_db(gain):
    return 20 * math.log10(_positive("gain", gain))


def gain_from_db(decibels):
    return 10 ** (_finite("decibels", decibels) / 20)


# swing

def output_window(vdd, lower_vdsat, upper_vdsat, margin=0.05):
    """Lowest and highest single-ended output voltage (V).

    lower_vdsat and upper_vdsat list the VDSAT of every device of the stack
    below and above the output. The window is returned as computed, so low can
    exceed high when the stack does not fit the supply.
    """
    _positive("vdd", vdd)
    _not_negative("margin", margin)
    for vdsat in (*lower_vdsat, *upper_vdsat):
        _positive("vdsat", vdsat)
    low = sum(lower_vdsat) + margin
    high = vdd - sum(upper_vdsat) - margin
    return low, high


def differential_swing(vdd, lower_vdsat, upper_vdsat, margin=0.05):
    """Differential peak-to-peak swing (V), zero for a closed window."""
    low, high = output_window(vdd, lower_vdsat, upper_vdsat, margin)
    return max(0.0, 2 * (high - low))


# integrator

def unity_gain_frequency(gm, c_int):
    _positive("gm", gm)
    _positive("c_int", c_int)
    return gm / (2 * math.pi * c_int)


def integrator_pole(gm, a0, c_int):
    """Pole (Hz) of an integrator with DC gain a0 in V/V."""
    _positive("a0", a0)
    return unity_gain_frequency(gm, c_int) / a0


# corners

def worst(values, sense):
    """Corner and figure of the worst corner.

    sense is "min" for a floor (the least figure is worst) or "max" for a
    ceiling (the greatest is worst).
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', got {sense!r}")
    if not values:
        raise ValueError("no corners to compare")
    for corner, figure in values.items():
        if math.isnan(figure):
            raise ValueError(f"figure of corner {corner!r} is NaN")
    pick = min if sense == "min" else max
    return pick(values.items(), key=lambda item: item[1])
