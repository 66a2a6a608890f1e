import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.signal import welch

from . import equations as eq

DESIGNS = Path(__file__).resolve().parents[1] / "designs"

# table 3-2 of the thesis
THERMOPILE_NOISE = 64e-6
SENSITIVITY = 12e-3
P_REF = 25e-3
F_S = 8192.0
BAND = 1.0
PREAMP_DB = 60.0
DELTA = 2.0

# textbook constants at 300 K (Incropera, tables A.1 and A.3)
SILICON = {"conductivity": 148.0, "density": 2330.0, "heat_capacity": 712.0}
OXIDE = {"conductivity": 1.38, "density": 2220.0, "heat_capacity": 745.0}

GEOMETRY = {
    "chip": 4e-3,
    "thickness": 675e-6,
    "heater_to_junction": 1e-3,
    "oxide": 1e-6,
    "sections": 20,
}

LOW_EDGE = 0.01
SETTLE = 4096
PARAMETER_KEYS = ("gm_us", "white_nv", "flicker_corner_hz", "c_int_pf", "gain_db", "swing_vpp", "offset_uv")


class LoopError(ValueError):
    pass


# thermal ladder

@dataclass(frozen=True)
class Ladder:
    resistance: float
    capacitance: float
    sections: int
    output: int

    def matrices(self):
        nodes = self.sections
        conductance = np.zeros((nodes, nodes))
        for left in range(nodes):
            right = left + 1
            conductance[left, left] += 1 / self.resistance
            if right < nodes:
                conductance[right, right] += 1 / self.resistance
                conductance[left, right] -= 1 / self.resistance
                conductance[right, left] -= 1 / self.resistance
        capacitance = np.full(nodes, self.capacitance)
        capacitance[0] /= 2
        return conductance, capacitance


def thermal_ladder(geometry=GEOMETRY, material=SILICON):
    """Half of the chip, from the heater at the edge to the centre line.

    The centre line is at zero differential temperature by symmetry, so the
    last node is grounded and the ladder's DC gain is finite without any path
    into the package.
    """
    half = geometry["chip"] / 2
    sections = geometry["sections"]
    step = half / sections
    area = geometry["chip"] * geometry["thickness"]
    output = round(geometry["heater_to_junction"] / step)
    if not 0 < output < sections:
        raise LoopError(f"the thermopile junction at {geometry['heater_to_junction']} m lies outside the ladder")
    return Ladder(
        resistance=step / (material["conductivity"] * area),
        capacitance=material["density"] * material["heat_capacity"] * area * step,
        sections=sections,
        output=output,
    )


def oxide_time_constant(geometry=GEOMETRY, material=OXIDE):
    diffusivity = material["conductivity"] / (material["density"] * material["heat_capacity"])
    return geometry["oxide"] ** 2 / diffusivity


def thermal_response(ladder, frequencies):
    """Transfer impedance from heater power to junction temperature (K/W)."""
    conductance, capacitance = ladder.matrices()
    drive = np.zeros(ladder.sections)
    drive[0] = 1.0
    values = []
    for frequency in np.atleast_1d(frequencies):
        system = conductance + 2j * math.pi * frequency * np.diag(capacitance)
        values.append(np.linalg.solve(system, drive)[ladder.output])
    return np.array(values)


def phase_crossing(response, degrees, low=0.1, high=5000.0):
    """Frequency (Hz) at which the unwrapped phase of response first reaches degrees."""
    frequencies = np.logspace(math.log10(low), math.log10(high), 4000)
    phase = np.degrees(np.unwrap(np.angle(response(frequencies))))
    below = np.nonzero(phase <= degrees)[0]
    if len(below) == 0 or below[0] == 0:
        return math.nan
    index = below[0]
    share = (degrees - phase[index - 1]) / (phase[index] - phase[index - 1])
    return float(frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share)


# integrator

@dataclass(frozen=True)
class Integrator:
    gm: float
    c_int: float
    gain_db: float
    white: float
    flicker_corner: float
    offset: float
    swing: float
    source: str

    @property
    def gain(self):
        return eq.gain_from_db(self.gain_db)

    @property
    def pole(self):
        return eq.integrator_pole(self.gm, self.gain, self.c_int)

    def response(self, frequencies):
        return self.gain / (1 + 1j * np.asarray(frequencies) / self.pole)


def load_integrator(kit_name, directory=DESIGNS):
    path = Path(directory) / f"loop_{kit_name}.toml"
    if not path.is_file():
        raise LoopError(f"{path}: no loop parameter file for kit {kit_name}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LoopError(f"{path}: not readable as TOML ({error})") from None
    source = data.get("source")
    if not isinstance(source, str) or not source:
        raise LoopError(f"{path}: entry 'source' must name the run the figures came from")
    values = {}
    for key in PARAMETER_KEYS:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"{path}: entry '{key}' must be a number, not {value!r}")
        if value < 0 or (value == 0 and key not in ("flicker_corner_hz", "offset_uv")):
            raise LoopError(f"{path}: entry '{key}' must be positive, not {value!r}")
        values[key] = float(value)
    return Integrator(
        gm=values["gm_us"] * 1e-6,
        c_int=values["c_int_pf"] * 1e-12,
        gain_db=values["gain_db"],
        white=values["white_nv"] * 1e-9,
        flicker_corner=values["flicker_corner_hz"],
        offset=values["offset_uv"] * 1e-6,
        swing=values["swing_vpp"],
        source=source,
    )


# quantizer

def effective_gain(samples):
    """Quasi-linear gain K = E[|y|] / E[y^2] of a one-bit quantizer (thesis equation 3-10)."""
    samples = np.asarray(samples, dtype=float)
    power = np.mean(samples**2)
    if not power > 0:
        raise LoopError("the quantizer input is zero, so K is not defined")
    return float(np.mean(np.abs(samples)) / power)


def quantization_noise_density(delta=DELTA, f_s=F_S):
    """Two-sided density Delta^2 / (12 f_s) of thesis equation 3-9."""
    return delta**2 / (12 * f_s)


# quasi-linear loop

def loop_gain(frequencies, ladder, integrator, k, p_ref=P_REF):
    preamp = eq.gain_from_db(PREAMP_DB)
    electrical = preamp * (integrator.response(frequencies) if integrator else 1.0)
    return k * electrical * SENSITIVITY * thermal_response(ladder, frequencies) * p_ref


def ntf_quantization(frequencies, ladder, integrator, k, p_ref=P_REF):
    return 1 / (1 + loop_gain(frequencies, ladder, integrator, k, p_ref))


def ntf_electronic(frequencies, ladder, integrator, k, p_ref=P_REF):
    """Output units per volt at the thermopile, thesis equation 3-6."""
    preamp = eq.gain_from_db(PREAMP_DB)
    electrical = preamp * (integrator.response(frequencies) if integrator else 1.0)
    return k * electrical / (1 + loop_gain(frequencies, ladder, integrator, k, p_ref))


def amplifier_density(integrator, frequencies):
    """One-sided input density of the chopped amplifier (V^2/Hz)."""
    return integrator.white**2 * (1 + integrator.flicker_corner / np.asarray(frequencies))


def in_band(ladder, integrator, k, p_ref=P_REF):
    """In-band rms of each noise at the modulator output, in units of full scale."""
    frequencies = np.logspace(math.log10(LOW_EDGE), math.log10(BAND), 2000)
    quantization = np.abs(ntf_quantization(frequencies, ladder, integrator, k, p_ref)) ** 2
    electronic = np.abs(ntf_electronic(frequencies, ladder, integrator, k, p_ref)) ** 2
    densities = {
        "quantization": 2 * quantization_noise_density() * quantization,
        "thermopile": 2 * THERMOPILE_NOISE**2 / F_S * electronic,
    }
    if integrator:
        densities["amplifier"] = amplifier_density(integrator, frequencies) * electronic
    return {name: float(math.sqrt(np.trapezoid(values, frequencies))) for name, values in densities.items()}


# time-domain loop

def discrete_loop(ladder, integrator, f_s=F_S):
    """Zero-order-hold model over one clock period.

    Inputs are heater power (W) and the voltage in series with the thermopile
    (V). The last state is the integrator output when there is one.
    """
    conductance, capacitance = ladder.matrices()
    thermal = -conductance / capacitance[:, None]
    nodes = ladder.sections
    states = nodes + (1 if integrator else 0)
    matrix = np.zeros((states + 2, states + 2))
    matrix[:nodes, :nodes] = thermal
    matrix[0, states] = 1 / capacitance[0]
    if integrator:
        rate = integrator.gm / integrator.c_int
        matrix[nodes, ladder.output] = rate * SENSITIVITY
        matrix[nodes, nodes] = -rate / integrator.gain
        matrix[nodes, states + 1] = rate
    step = expm(matrix / f_s)
    return step[:states, :states], step[:states, states], step[:states, states + 1]


def flicker_sequence(rng, count, density, corner, f_s=F_S):
    """Noise of one-sided density density * corner / f, zero below f_s / count."""
    if corner <= 0 or density <= 0:
        return np.zeros(count)
    spectrum = rng.standard_normal(count // 2 + 1) + 1j * rng.standard_normal(count // 2 + 1)
    frequencies = np.fft.rfftfreq(count, 1 / f_s)
    shape = np.zeros_like(frequencies)
    shape[1:] = np.sqrt(density * corner / frequencies[1:])
    samples = np.fft.irfft(spectrum * shape, count)
    return samples * math.sqrt(count * f_s / 2)


def simulate(ladder, integrator, periods, seed, alpha=0.0, clamp=True, noise=True, p_ref=P_REF):
    """Nonlinear run of the loop for a count of clock periods.

    integrator None gives the first-order loop, in which the preamplifier sees
    the thermopile directly. Returns the bitstream, the quantizer input, the
    integrator output and the thermopile voltage after the settling periods.
    """
    rng = np.random.default_rng(seed)
    total = periods + SETTLE
    series = np.zeros(total)
    if noise:
        series += rng.standard_normal(total) * THERMOPILE_NOISE
        if integrator:
            series += rng.standard_normal(total) * integrator.white * math.sqrt(F_S / 2)
            series += flicker_sequence(rng, total, integrator.white**2, integrator.flicker_corner)
    if integrator:
        series += integrator.offset

    state_step, power_step, noise_step = discrete_loop(ladder, integrator)
    count = len(power_step)
    step = np.hstack([state_step, power_step[:, None], noise_step[:, None]])
    preamp = eq.gain_from_db(PREAMP_DB)
    limit = integrator.swing / 2 if (integrator and clamp) else math.inf
    junction_index = ladder.output
    last = count - 1

    # two buffers swapped every period, because the loop is bound by numpy call overhead
    present = np.zeros(count + 2)
    following = np.zeros(count + 2)
    bits = np.empty(total)
    quantizer = np.empty(total)
    output = np.zeros(total)
    junction = np.empty(total)
    for index in range(total):
        thermopile = SENSITIVITY * present[junction_index]
        if integrator:
            value = present[last]
            output[index] = value
        else:
            value = thermopile + series[index]
        quantizer[index] = preamp * value
        bit = 1.0 if value >= 0 else -1.0
        bits[index] = bit
        junction[index] = thermopile
        present[count] = (alpha - bit) * p_ref
        present[count + 1] = series[index]
        np.dot(step, present, out=following[:count])
        if integrator:
            value = following[last]
            if value > limit:
                following[last] = limit
            elif value < -limit:
                following[last] = -limit
        present, following = following, present
    keep = slice(SETTLE, None)
    return {"bits": bits[keep], "quantizer": quantizer[keep], "output": output[keep], "thermopile": junction[keep]}


def spectrum(samples, segment):
    frequencies, density = welch(samples, fs=F_S, window="hann", nperseg=min(segment, len(samples)))
    return frequencies, density


def simulated_in_band(bits, segment):
    """Rms of the bitstream between two bins and the band edge, scaled to the whole band."""
    frequencies, density = spectrum(bits - np.mean(bits), segment)
    inside = (frequencies >= 2 * frequencies[1]) & (frequencies <= BAND)
    return float(math.sqrt(np.mean(density[inside]) * BAND))


def peak_tone(bits, segment):
    frequencies, density = spectrum(bits, segment)
    above = frequencies > 2 * BAND
    return float(frequencies[above][np.argmax(density[above])])


def tone_amplitude(samples):
    """Amplitude of a waveform that one tone dominates, as sqrt(2) times its rms.

    A DFT at the peak frequency would read low, because the tone wanders in
    frequency over a run.
    """
    return float(math.sqrt(2) * np.std(samples))


def decibels(value):
    return 20 * math.log10(value)


# report

def run(kit, integrator, periods=2**19, seed=1, segment=2**18, clamp=True):
    ladder = thermal_ladder()
    first = simulate(ladder, None, periods, seed)
    second = simulate(ladder, integrator, periods, seed, clamp=clamp)
    k_first = effective_gain(first["quantizer"])
    k_second = effective_gain(second["quantizer"])
    tone = peak_tone(second["bits"], segment)
    return {
        "ladder": ladder, "first": first, "second": second, "k_first": k_first, "k_second": k_second,
        "tone": tone, "tone_first": peak_tone(first["bits"], segment),
        "noise": in_band(ladder, integrator, k_second),
        "noise_first": in_band(ladder, None, k_first),
        "simulated": simulated_in_band(second["bits"], segment),
        "simulated_first": simulated_in_band(first["bits"], segment),
    }


def report(kit, integrator, out):
    ladder = thermal_ladder()
    response = lambda frequencies: thermal_response(ladder, frequencies)  # noqa: E731
    minus_90 = phase_crossing(response, -90)
    minus_180 = phase_crossing(response, -180)
    result = run(kit, integrator)
    unclamped = simulate(ladder, integrator, 2**17, 1, clamp=False)
    tone = result["tone"]
    free_tone = peak_tone(unclamped["bits"], 2**16)
    thermopile_tone = tone_amplitude(unclamped["thermopile"])
    hand = thermopile_tone * integrator.gm / (2 * math.pi * free_tone * integrator.c_int)
    with_pole = hand / math.hypot(1, integrator.pole / free_tone)
    output = result["second"]["output"]
    limit = integrator.swing / 2
    railed = float(np.mean(np.abs(output) >= limit * (1 - 1e-9)))
    ntf_dc = abs(ntf_electronic([1e-6], ladder, integrator, result["k_second"])[0])
    noise = result["noise"]

    lines = [
        f"{kit.name}: integrator figures from {integrator.source}",
        f"thermal ladder: {ladder.sections} sections of {ladder.resistance:.4g} K/W and {ladder.capacitance * 1e3:.4g} mJ/K,"
        f" junction at node {ladder.output}, DC {abs(thermal_response(ladder, [1e-6])[0]):.3g} K/W",
        f"ladder -180 degrees at {minus_180:.1f} Hz (thesis first-order peak about 100 Hz)",
        f"ladder -90 degrees at {minus_90:.1f} Hz (thesis second-order tone about 20 Hz)",
        f"integrator: gm {integrator.gm * 1e6:g} uS, C_int {integrator.c_int * 1e12:g} pF, gain {integrator.gain_db:g} dB,"
        f" pole {integrator.pole:.2f} Hz, clamp +-{limit:g} V",
        f"K: first-order {result['k_first']:.4g} 1/V, second-order {result['k_second']:.4g} 1/V",
        f"peak tone: first-order {result['tone_first']:.1f} Hz, second-order {tone:.2f} Hz",
        "in-band noise, 0.01 to 1 Hz, at the output (dB of full scale, quasi-linear):",
    ]
    for name in ("quantization", "thermopile", "amplifier"):
        lines.append(f"  {name:13s} {decibels(noise[name]):7.1f} dB   (first-order loop: "
                     + (f"{decibels(result['noise_first'][name]):.1f} dB)" if name in result["noise_first"] else "none)"))
    lines.append(f"  simulated total {decibels(result['simulated']):7.1f} dB (first-order loop {decibels(result['simulated_first']):.1f} dB)")
    below = noise["amplifier"] < noise["quantization"]
    lines.append(f"amplifier noise {'stays below' if below else 'does not stay below'} the quantization noise"
                 f" ({decibels(noise['amplifier'] / noise['quantization']):+.1f} dB)")
    lines += [
        f"integrator peak output: {np.max(np.abs(unclamped['output'])):.3g} V without the clamp"
        f" (hand: thermopile tone {thermopile_tone * 1e3:.3g} mV at {free_tone:.1f} Hz x gm/(2 pi f C_int) = {hand:.3g} V,"
        f" {with_pole:.3g} V with the pole),"
        f" swing +-{limit:g} V, on the clamp {railed:.0%} of periods",
        f"NTF_en(0) {decibels(ntf_dc):.1f} dB, so {integrator.offset * 1e6:g} uV of residual offset gives a DC error of"
        f" {integrator.offset * ntf_dc:.3g} of full scale ({integrator.offset * ntf_dc * 2**14 / 2:.1f} LSB at 14 bits)",
    ]
    folder = Path(out) / kit.name / "loop"
    paths = plots(folder, ladder, integrator, result, minus_90, minus_180)
    lines += [f"plot {path}" for path in paths]
    return lines


def _save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def plots(folder, ladder, integrator, result, minus_90, minus_180):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []

    frequencies = np.logspace(-1, 3.5, 600)
    response = thermal_response(ladder, frequencies)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    top.loglog(frequencies, np.abs(response))
    top.set_ylabel("|H_th| (K/W)")
    bottom.semilogx(frequencies, np.degrees(np.unwrap(np.angle(response))))
    for frequency, degrees in ((minus_90, -90), (minus_180, -180)):
        bottom.axvline(frequency, color="grey", linestyle=":")
        bottom.annotate(f"{degrees} deg at {frequency:.1f} Hz", (frequency, degrees), fontsize=8)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (degrees)")
    written.append(_save(figure, folder / "thermal_ladder.png"))

    figure, axes = plt.subplots(1, 2, figsize=(12, 4.5), sharey=True)
    frequencies = np.logspace(-1, math.log10(F_S / 2), 800)
    for axis, electrical, run_key, k_key, title in (
            (axes[0], None, "first", "k_first", "first-order loop"),
            (axes[1], integrator, "second", "k_second", "second-order loop")):
        k = result[k_key]
        simulated_f, simulated_d = spectrum(result[run_key]["bits"], 2**14)
        axis.semilogx(simulated_f[1:], 10 * np.log10(simulated_d[1:]), color="lightgrey", label="nonlinear run")
        quantization = 2 * quantization_noise_density() * np.abs(ntf_quantization(frequencies, ladder, electrical, k)) ** 2
        electronic = np.abs(ntf_electronic(frequencies, ladder, electrical, k)) ** 2
        thermopile = 2 * THERMOPILE_NOISE**2 / F_S * electronic
        axis.semilogx(frequencies, 10 * np.log10(quantization), label="quantization (quasi-linear)")
        axis.semilogx(frequencies, 10 * np.log10(thermopile), label="thermopile (quasi-linear)")
        if electrical:
            amplifier = amplifier_density(electrical, frequencies) * electronic
            axis.semilogx(frequencies, 10 * np.log10(amplifier), label="amplifier (quasi-linear)")
        axis.axvline(BAND, color="grey", linestyle=":")
        axis.set_title(title)
        axis.set_xlabel("frequency (Hz)")
        axis.legend(fontsize=8)
    axes[0].set_ylabel("output density (dB of full scale squared per Hz)")
    written.append(_save(figure, folder / "output_spectrum.png"))

    figure, axis = plt.subplots(figsize=(8, 3.5))
    count = int(4 * F_S / max(result["tone"], 1.0))
    times = np.arange(count) / F_S * 1e3
    axis.plot(times, result["second"]["output"][:count])
    axis.axhline(integrator.swing / 2, color="grey", linestyle=":")
    axis.axhline(-integrator.swing / 2, color="grey", linestyle=":")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("integrator output (V)")
    written.append(_save(figure, folder / "integrator_output.png"))
    return written


# study

STUDY = {
    "sky130": {"gm": 50e-6, "c_int_pf": (40.0, 70.0, 100.0)},
    "sg13g2": {"gm": 80e-6, "c_int_pf": (30.0, 55.0, 75.0)},
}
STUDY_GAINS = (70.0, 73.0, 76.0, 82.0, 88.0)
STUDY_CLAMP = 0.8
STUDY_PERIODS = 2**17
STUDY_SEGMENT = 2**16
STUDY_ALPHA = 0.8


def study_point(ladder, integrator, seed=3):
    clamped = simulate(ladder, integrator, STUDY_PERIODS, seed)
    free = simulate(ladder, integrator, STUDY_PERIODS, seed, clamp=False)
    loaded = simulate(ladder, integrator, STUDY_PERIODS, seed, alpha=STUDY_ALPHA)
    return {
        "noise": simulated_in_band(clamped["bits"], STUDY_SEGMENT),
        "noise_free": simulated_in_band(free["bits"], STUDY_SEGMENT),
        "peak_free": float(np.max(np.abs(free["output"]))),
        "tone": peak_tone(clamped["bits"], STUDY_SEGMENT),
        "mean_error": float(np.mean(loaded["bits"]) - STUDY_ALPHA),
        "tone_loaded": peak_tone(loaded["bits"], STUDY_SEGMENT),
        "quantization": in_band(ladder, integrator, effective_gain(clamped["quantizer"]))["quantization"],
    }


def study(kit, integrator):
    if kit.name not in STUDY:
        raise LoopError(f"no study range for kit {kit.name}")
    ladder = thermal_ladder()
    plan = STUDY[kit.name]
    lines = [f"{kit.name}: gm {plan['gm'] * 1e6:g} uS, clamp {STUDY_CLAMP:g} V p-p, {STUDY_PERIODS} periods per run,"
             f" in-band noise from the bitstream (dB of full scale), DC input {STUDY_ALPHA:g} for the mean error"]
    lines.append(f"{'C_int':>6s} {'gain':>5s} {'pole':>6s} {'tone':>6s} {'noise':>7s} {'free':>7s} {'clamp':>6s}"
                 f" {'qn ql':>7s} {'peak free':>9s} {'mean err':>9s} {'tone a':>6s}")
    rows = []
    for c_int_pf in plan["c_int_pf"]:
        for gain_db in STUDY_GAINS:
            point = replace(integrator, gm=plan["gm"], c_int=c_int_pf * 1e-12, gain_db=gain_db, swing=STUDY_CLAMP)
            result = study_point(ladder, point)
            cost = decibels(result["noise"]) - decibels(result["noise_free"])
            rows.append((c_int_pf, gain_db, result))
            lines.append(f"{c_int_pf:5.0f}p {gain_db:5.0f} {point.pole:6.2f} {result['tone']:6.2f}"
                         f" {decibels(result['noise']):7.1f} {decibels(result['noise_free']):7.1f} {cost:+6.1f}"
                         f" {decibels(result['quantization']):7.1f} {result['peak_free']:9.3f}"
                         f" {result['mean_error']:+9.5f} {result['tone_loaded']:6.2f}")
    return lines, rows
