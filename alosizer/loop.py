import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.signal import welch, windows

from . import equations as eq

DESIGNS = Path(__file__).resolve().parents[1] / "designs"

# table 3-2 of the thesis
TABLE_NOISE = 64e-6
SENSITIVITY = 12e-3
P_REF = 25e-3
F_S = 8192.0
BAND = 1.0
PREAMP_DB = 60.0
DELTA = 2.0

# thermopile of thesis section 5.1.2
THERMOPILE_RESISTANCE = 168e3
TEMPERATURE = 300.0
BOLTZMANN = 1.380649e-23

# 64 uV rms added once per clock period, as the thesis's Simulink model does
TABLE_DENSITY = 2 * TABLE_NOISE**2 / F_S
KTR_DENSITY = 4 * BOLTZMANN * TEMPERATURE * THERMOPILE_RESISTANCE

# textbook constants at 300 K (Incropera, tables A.1, A.2 and A.3)
SILICON = {"conductivity": 148.0, "density": 2330.0, "heat_capacity": 712.0}
OXIDE = {"conductivity": 1.38, "density": 2220.0, "heat_capacity": 745.0}
ALUMINA = {"conductivity": 36.0, "density": 3970.0, "heat_capacity": 765.0}

GEOMETRY = {"chip": 4e-3, "thickness": 675e-6, "heater_to_junction": 1e-3, "oxide": 1e-6, "sections": 20}

# assumed: the thesis gives neither glue thickness nor conductivity
PACKAGE = {"disc": 0.25e-3, "glue": 25e-6, "glue_conductivity": 0.3}

JUNCTIONS = (0.75e-3, 1.0e-3, 1.25e-3)
SETTLE = 8192
RECORD = 8192
CHUNK = 4096
MINIMUM_SEEDS = 8
MINIMUM_INPUTS = 5

INTEGRATOR_KEYS = ("gm_in_us", "fastest_gm_in_us", "attenuation", "c_int_pf", "c_grounded_pf", "mim_low_ratio",
                   "gain_db", "gain_target_db", "swing_vpp", "white_nv", "flicker_corner_hz", "offset_uv",
                   "raw_offset_mv")
MAY_BE_ZERO = ("c_grounded_pf", "flicker_corner_hz", "offset_uv", "raw_offset_mv")


class LoopError(ValueError):
    pass


# thermal ladder

@dataclass(frozen=True, eq=False)
class Ladder:
    conductance: np.ndarray
    capacitance: np.ndarray
    pick: np.ndarray
    junction: str
    name: str = ""

    @property
    def nodes(self):
        return len(self.capacitance)

    @property
    def dc(self):
        return float(abs(thermal_response(self, [0.0])[0]))


def chain(resistance, capacitance, sections):
    """Conductance matrix and node capacitances of an RC ladder grounded after its last node."""
    conductance = np.zeros((sections, sections))
    for left in range(sections):
        conductance[left, left] += 1 / resistance
        if left + 1 < sections:
            conductance[left + 1, left + 1] += 1 / resistance
            conductance[left, left + 1] -= 1 / resistance
            conductance[left + 1, left] -= 1 / resistance
    capacitances = np.full(sections, capacitance)
    capacitances[0] /= 2
    return conductance, capacitances


def junction_pick(position, step, sections, nodes):
    """Weights that read the temperature at position, between the two nearest nodes when it lies off them."""
    place = round(position / step, 9)
    if not 0 < place < sections:
        raise LoopError(f"the thermopile junction at {position * 1e3:g} mm lies outside the ladder,"
                        f" which runs from the heater to {sections * step * 1e3:g} mm")
    lower = math.floor(place)
    share = place - lower
    pick = np.zeros(nodes)
    pick[lower] = 1 - share
    if share > 0:
        if lower + 1 < sections:
            pick[lower + 1] = share
        where = f"between nodes {lower} and {lower + 1}, weights {1 - share:.2f} and {share:.2f}"
    else:
        where = f"at node {lower}"
    return pick, f"{where} ({position * 1e3:g} mm)"


def thermal_ladder(geometry=GEOMETRY, material=SILICON, junction=None, package=None):
    """Half of the chip, from the heater at the edge to the centre line.

    The centre line is at zero differential temperature by symmetry, so the node after the
    last one is grounded. With a package, a second ladder of alumina lies under the silicon
    and each pair of nodes is joined through the glue and half of each thickness.
    """
    junction = geometry["heater_to_junction"] if junction is None else junction
    sections = geometry["sections"]
    step = geometry["chip"] / 2 / sections
    width = geometry["chip"]
    area = width * geometry["thickness"]
    conductance, capacitance = chain(step / (material["conductivity"] * area),
                                     material["density"] * material["heat_capacity"] * area * step, sections)
    name = f"{junction * 1e3:g} mm"
    if package:
        disc = width * package["disc"]
        below, below_capacitance = chain(step / (ALUMINA["conductivity"] * disc),
                                         ALUMINA["density"] * ALUMINA["heat_capacity"] * disc * step, sections)
        footprint = width * step
        vertical = (package["glue"] / (package["glue_conductivity"] * footprint)
                    + geometry["thickness"] / 2 / (material["conductivity"] * footprint)
                    + package["disc"] / 2 / (ALUMINA["conductivity"] * footprint))
        share = np.full(sections, 1 / vertical)
        share[0] /= 2
        coupling = np.diag(share)
        conductance = np.block([[conductance + coupling, -coupling], [-coupling, below + coupling]])
        capacitance = np.concatenate([capacitance, below_capacitance])
        name += ", package"
    pick, where = junction_pick(junction, step, sections, len(capacitance))
    return Ladder(conductance=conductance, capacitance=capacitance, pick=pick, junction=where, name=name)


def ladder_variants(geometry=GEOMETRY):
    variants = [thermal_ladder(geometry, junction=position) for position in JUNCTIONS]
    variants.append(thermal_ladder(geometry, package=PACKAGE))
    return variants


def oxide_time_constant(geometry=GEOMETRY, material=OXIDE):
    diffusivity = material["conductivity"] / (material["density"] * material["heat_capacity"])
    return geometry["oxide"] ** 2 / diffusivity


def thermal_response(ladder, frequencies):
    """Transfer impedance from heater power to junction temperature (K/W)."""
    drive = np.zeros(ladder.nodes)
    drive[0] = 1.0
    values = []
    for frequency in np.atleast_1d(frequencies):
        system = ladder.conductance + 2j * math.pi * frequency * np.diag(ladder.capacitance)
        values.append(ladder.pick @ np.linalg.solve(system, drive))
    return np.array(values)


def phase_crossing(response, degrees, low=0.1, high=5000.0):
    """Frequency (Hz) at which the unwrapped phase of response first reaches degrees, None if it does not."""
    frequencies = np.logspace(math.log10(low), math.log10(high), 4000)
    phase = np.degrees(np.unwrap(np.angle(response(frequencies))))
    below = np.nonzero(phase <= degrees)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    share = (degrees - phase[index - 1]) / (phase[index] - phase[index - 1])
    return float(frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share)


# integrator

def integrating_rate(gm_in, c_int, attenuation=1, grounded=0.0):
    """Output slope per volt of differential input (rad/s) of the chopped folded cascode.

    Each side carries gm_in / 2 of the differential input, divided by the attenuation, into the
    floating C_int, and the grounded capacitors of the two outputs add in series across it.
    """
    return gm_in / (2 * attenuation * (c_int + grounded / 2))


@dataclass(frozen=True)
class Block:
    """The figures of designs/integrator_KIT.toml that set the integrating rate."""
    gm_in: float
    fastest_gm_in: float
    attenuation: int
    c_int: float
    grounded: float
    mim_low_ratio: float

    @property
    def typical_rate(self):
        return integrating_rate(self.gm_in, self.c_int, self.attenuation, self.grounded)

    def fastest_rate(self, c_int=None):
        """At the fastest crossing: the pair's gm at its highest and every MIM at its low corner."""
        c_int = self.c_int if c_int is None else c_int
        ratio = self.mim_low_ratio
        return integrating_rate(self.fastest_gm_in, c_int * ratio, self.attenuation, self.grounded * ratio)

    def basis(self, c_int=None):
        c_int = self.c_int if c_int is None else c_int
        return (f"gm_in {self.fastest_gm_in * 1e6:g} uS, C_int {c_int * 1e12:g} pF and {self.grounded * 1e12:g} pF"
                f" grounded on each output, both at {self.mim_low_ratio:g} of typical, N {self.attenuation}")


@dataclass(frozen=True)
class Integrator:
    rate: float
    gain_db: float
    white: float = 0.0
    flicker_corner: float = 0.0
    offset: float = 0.0
    swing: float | None = None
    raw_offset: float = 0.0
    source: str = ""
    basis: str = ""
    block: Block | None = None

    @property
    def gain(self):
        return eq.gain_from_db(self.gain_db)

    @property
    def pole(self):
        return self.rate / (2 * math.pi * self.gain)

    @property
    def ripple(self):
        """Peak-to-peak triangle that the chopped raw offset leaves on the output.

        The chopper toggles on every rising clock edge, so each ramp lasts one clock period.
        """
        return self.rate * self.raw_offset / F_S

    def at_capacitance(self, c_int):
        """The same block with another C_int, at its fastest crossing."""
        if self.block is None:
            raise LoopError("this integrator has no block figures to take to another C_int")
        return replace(self, rate=self.block.fastest_rate(c_int), basis=self.block.basis(c_int))

    @property
    def clamp(self):
        if self.swing is None:
            return math.inf
        limit = (self.swing - self.ripple) / 2
        if limit <= 0:
            raise LoopError(f"the chopper ripple of {self.ripple:.3g} Vpp takes the whole {self.swing:g} Vpp swing")
        return limit

    def response(self, frequencies):
        return self.gain / (1 + 1j * np.asarray(frequencies) / self.pole)


# the chopped OTA-C integrator of thesis table 5-2, whose 25 uS is the transconductance into C_int
THESIS_INTEGRATOR = Integrator(rate=25e-6 / 120e-12, gain_db=eq.gain_db(25e-6 * 1.5e9),
                               source="thesis table 5-2", basis="gm 25 uS into 120 pF")


def _read_toml(path, what):
    if not path.is_file():
        raise LoopError(f"{path}: no {what}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LoopError(f"{path}: not readable as TOML ({error})") from None


def _number(path, data, key, zero=False):
    value = data.get(key)
    if value is None:
        raise LoopError(f"{path}: missing entry '{key}'")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{path}: entry '{key}' must be a number, not {value!r}")
    if value < 0 or (value == 0 and not zero):
        raise LoopError(f"{path}: entry '{key}' must be positive, not {value!r}")
    return float(value)


def load_integrator(kit_name, directory=DESIGNS):
    """The integrator's figures and its gain target from designs/integrator_KIT.toml."""
    path = Path(directory) / f"integrator_{kit_name}.toml"
    data = _read_toml(path, f"integrator file for kit {kit_name}")
    source = data.get("source")
    if not isinstance(source, str) or not source.strip():
        raise LoopError(f"{path}: entry 'source' must name the run that measured the figures")
    values = {key: _number(path, data, key, key in MAY_BE_ZERO) for key in INTEGRATOR_KEYS}
    if values["attenuation"] != int(values["attenuation"]):
        raise LoopError(f"{path}: entry 'attenuation' must be a whole number of units, not {values['attenuation']!r}")
    if values["mim_low_ratio"] > 1:
        raise LoopError(f"{path}: entry 'mim_low_ratio' must be at most 1, the MIM's low corner over its typical value")
    block = Block(
        gm_in=values["gm_in_us"] * 1e-6,
        fastest_gm_in=values["fastest_gm_in_us"] * 1e-6,
        attenuation=int(values["attenuation"]),
        c_int=values["c_int_pf"] * 1e-12,
        grounded=values["c_grounded_pf"] * 1e-12,
        mim_low_ratio=values["mim_low_ratio"],
    )
    if block.fastest_rate() < block.typical_rate:
        raise LoopError(f"{path}: the fastest crossing integrates at {block.fastest_rate():.3g} rad/s, slower than"
                        f" the typical corner's {block.typical_rate:.3g} rad/s")
    integrator = Integrator(
        rate=block.fastest_rate(),
        gain_db=values["gain_db"],
        white=values["white_nv"] * 1e-9,
        flicker_corner=values["flicker_corner_hz"],
        offset=values["offset_uv"] * 1e-6,
        swing=values["swing_vpp"],
        raw_offset=values["raw_offset_mv"] * 1e-3,
        source=source,
        basis=block.basis(),
        block=block,
    )
    try:
        integrator.clamp
    except LoopError as error:
        raise LoopError(f"{path}: {error}") from None
    return integrator, values["gain_target_db"]


@dataclass(frozen=True)
class Counts:
    seeds: tuple
    inputs: tuple
    periods: int
    segment: int

    @property
    def low(self):
        """Lowest frequency of the in-band estimate, two bins above DC."""
        return 2 * F_S / self.segment


@dataclass(frozen=True)
class Study:
    c_int_pf: tuple
    gain_db: tuple
    counts: Counts
    fitting_pf: float
    clamp_share: float
    inl: float
    noise_margin_db: float
    gain_margin_db: float
    amplifier_margin_db: float


def _list(path, data, key, kind=float, length=1):
    value = data.get(key)
    if value is None:
        raise LoopError(f"{path}: missing entry '{key}'")
    if not isinstance(value, list) or len(value) < length:
        raise LoopError(f"{path}: entry '{key}' must be a list of at least {length}, not {value!r}")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float) if kind is float else int) \
                or not math.isfinite(item):
            raise LoopError(f"{path}: entry '{key}' holds {item!r}, which is not a {kind.__name__}")
    return tuple(kind(item) for item in value)


def load_study(kit_name, directory=DESIGNS):
    """The loop's own figures from designs/loop_KIT.toml: the study grid, its counts and its criteria."""
    path = Path(directory) / f"loop_{kit_name}.toml"
    data = _read_toml(path, f"loop file for kit {kit_name}")
    seeds = _list(path, data, "seeds", int, MINIMUM_SEEDS)
    inputs = _list(path, data, "inputs", float, MINIMUM_INPUTS)
    if len(set(seeds)) != len(seeds):
        raise LoopError(f"{path}: entry 'seeds' repeats a seed")
    if any(not -1 < value < 1 for value in inputs):
        raise LoopError(f"{path}: entry 'inputs' must lie between -1 and 1 of full scale")
    if 0.0 not in inputs:
        raise LoopError(f"{path}: entry 'inputs' must include zero, where K and the tone are read")
    segment = int(_number(path, data, "segment"))
    if 2 * F_S / segment > BAND:
        raise LoopError(f"{path}: entry 'segment' must resolve the band, so at least {int(2 * F_S / BAND)} periods")
    periods = int(_number(path, data, "periods"))
    if periods < 2 * segment:
        raise LoopError(f"{path}: entry 'periods' must be at least two segments")
    capacitances = _list(path, data, "c_int_pf")
    gains = _list(path, data, "gain_db")
    if any(value <= 0 for value in capacitances):
        raise LoopError(f"{path}: entry 'c_int_pf' must hold positive capacitances")
    return Study(
        c_int_pf=capacitances,
        gain_db=gains,
        counts=Counts(seeds=seeds, inputs=inputs, periods=periods, segment=segment),
        fitting_pf=_number(path, data, "fitting_pf"),
        clamp_share=_number(path, data, "clamp_share", zero=True),
        inl=_number(path, data, "inl"),
        noise_margin_db=_number(path, data, "noise_margin_db"),
        gain_margin_db=_number(path, data, "gain_margin_db", zero=True),
        amplifier_margin_db=_number(path, data, "amplifier_margin_db", zero=True),
    )


# quantizer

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


def in_band(ladder, integrator, k, thermopile, frequencies):
    """In-band rms of each noise at the modulator output, in units of full scale.

    Each is the mean one-sided density over frequencies times the band, which is how the
    nonlinear runs are read.
    """
    frequencies = np.asarray(frequencies)
    quantization = np.abs(ntf_quantization(frequencies, ladder, integrator, k)) ** 2
    electronic = np.abs(ntf_electronic(frequencies, ladder, integrator, k)) ** 2
    densities = {
        "quantization": 2 * quantization_noise_density() * quantization,
        "thermopile": thermopile * electronic,
    }
    if integrator and integrator.white > 0:
        densities["amplifier"] = amplifier_density(integrator, frequencies) * electronic
    terms = {name: float(math.sqrt(np.mean(values) * BAND)) for name, values in densities.items()}
    terms["total"] = float(math.sqrt(sum(value**2 for value in terms.values())))
    return terms


def stays_below(electronic, quantization):
    """The requirement's verdict: the amplifier's in-band noise lies below the quantization noise."""
    for name, value in (("electronic", electronic), ("quantization", quantization)):
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise LoopError(f"the {name} noise {value!r} is not a positive number, so no verdict")
    return electronic < quantization


def loop_crossing(ladder, integrator):
    """Frequency at which the thermal filter and the integrator with its pole reach -180 degrees."""
    def response(frequencies):
        return thermal_response(ladder, frequencies) * integrator.response(frequencies)
    return phase_crossing(response, -180)


# noise sequences

def white_sequence(rng, count, density, f_s=F_S):
    """Samples held for one clock period whose one-sided density is density (V^2/Hz)."""
    return rng.standard_normal(count) * math.sqrt(density * f_s / 2)


def flicker_sequence(rng, count, density, corner, f_s=F_S):
    """Noise of one-sided density density * corner / f, zero below f_s / count and at f_s / 2."""
    if corner <= 0 or density <= 0:
        return np.zeros(count)
    bins = count // 2 + 1
    frequencies = np.fft.rfftfreq(count, 1 / f_s)
    shape = np.zeros(bins)
    shape[1:] = np.sqrt(density * corner / frequencies[1:])
    if count % 2 == 0:
        shape[-1] = 0.0
    # each complex bin carries the power of two real parts, so E|X|^2 = S count f_s / 2
    spectrum = (rng.standard_normal(bins) + 1j * rng.standard_normal(bins)) / math.sqrt(2)
    return np.fft.irfft(spectrum * shape, count) * math.sqrt(count * f_s / 2)


def series_noise(seed, count, thermopile, integrator):
    """Voltage in series with the thermopile for one seed: thermopile and amplifier noise and the offset."""
    rng = np.random.default_rng(seed)
    series = white_sequence(rng, count, thermopile) if thermopile > 0 else np.zeros(count)
    if integrator:
        if integrator.white > 0:
            series += white_sequence(rng, count, integrator.white**2)
            series += flicker_sequence(rng, count, integrator.white**2, integrator.flicker_corner)
        series += integrator.offset
    return series


# time-domain loop

def discrete_loop(ladder, integrator, f_s=F_S):
    """Zero-order-hold step over one clock period.

    Rows of the returned matrix give the next ladder nodes, the integrator output when there
    is one, and the junction temperature. Columns take the same rows, then the heater power (W)
    and the voltage in series with the thermopile (V). The junction row is read, never fed back.
    """
    nodes = ladder.nodes
    states = nodes + (1 if integrator else 0)
    continuous = np.zeros((states + 2, states + 2))
    continuous[:nodes, :nodes] = -ladder.conductance / ladder.capacitance[:, None]
    continuous[0, states] = 1 / ladder.capacitance[0]
    if integrator:
        rate = integrator.rate
        continuous[nodes, :nodes] = rate * SENSITIVITY * ladder.pick
        continuous[nodes, nodes] = -rate / integrator.gain
        continuous[nodes, states + 1] = rate
    exact = expm(continuous / f_s)[:states]
    step = np.zeros((states + 1, states + 3))
    step[:states, :states] = exact[:, :states]
    step[:states, states + 1:] = exact[:, states:]
    step[states] = ladder.pick @ step[:nodes]
    return step


@dataclass
class Trace:
    bits: np.ndarray
    inputs: np.ndarray
    k: np.ndarray
    peak: np.ndarray
    railed: np.ndarray
    thermal: np.ndarray
    output: np.ndarray
    junction: np.ndarray


def simulate(ladder, integrator, series, inputs, which=None, clamp=None, periods=None, settle=SETTLE,
             watch=0, p_ref=P_REF):
    """Nonlinear runs of the loop, one per column, for a count of clock periods.

    series holds one noise sequence per seed (rows are periods) and which picks the sequence of
    each column, so that the inputs of one seed share its noise. clamp gives each column's
    output limit (V, inf for none). integrator None gives the first-order loop, in which the
    preamplifier sees the thermopile directly. Statistics are taken after the settling periods,
    and the quantizer input and junction temperature of column watch are kept for a while.
    """
    inputs = np.asarray(inputs, dtype=float)
    columns = len(inputs)
    series = np.asarray(series, dtype=float).reshape(len(series), -1)
    which = np.zeros(columns, dtype=int) if which is None else np.asarray(which)
    total = len(series)
    periods = total - settle if periods is None else periods
    if periods <= 0 or settle + periods > total:
        raise LoopError(f"the noise sequences hold {total} periods, fewer than {settle} + {periods}")
    limit = np.full(columns, math.inf) if clamp is None else np.broadcast_to(np.asarray(clamp, float), (columns,))
    if not integrator and np.isfinite(limit).any():
        raise LoopError("the first-order loop has no integrator to clamp")

    step = discrete_loop(ladder, integrator)
    states = step.shape[0] - 1
    junction_row = states
    power_row, series_row = states + 1, states + 2
    preamp = eq.gain_from_db(PREAMP_DB)
    present = np.zeros((states + 3, columns))
    following = np.zeros_like(present)

    bits = np.empty((periods, columns), dtype=np.int8)
    quantizer = np.empty((CHUNK, columns))
    junction = np.empty((CHUNK, columns))
    absolute = np.zeros(columns)
    square = np.zeros(columns)
    peak = np.zeros(columns)
    railed = np.zeros(columns)
    thermal = np.zeros(columns)
    record = min(RECORD, periods)
    output = np.empty(record)
    junction_record = np.empty(record)

    def gather(rows, start):
        nonlocal peak, thermal
        values, temperatures = quantizer[:rows], junction[:rows]
        absolute[:] += np.abs(values).sum(axis=0)
        square[:] += (values**2).sum(axis=0)
        peak = np.maximum(peak, np.abs(values).max(axis=0))
        railed[:] += (np.abs(values) >= limit * (1 - 1e-9)).sum(axis=0)
        thermal = np.maximum(thermal, np.abs(temperatures).max(axis=0))
        if start < record:
            count = min(rows, record - start)
            output[start:start + count] = values[:count, watch]
            junction_record[start:start + count] = temperatures[:count, watch]

    # two buffers swapped every period, because the loop is bound by numpy call overhead
    row = 0
    for index in range(settle + periods):
        if integrator:
            value = present[states - 1]
        else:
            value = SENSITIVITY * present[junction_row] + series[index, which]
        bit = np.where(value >= 0, 1.0, -1.0)
        kept = index - settle
        if kept >= 0:
            bits[kept] = bit
            quantizer[row] = value
            junction[row] = present[junction_row]
            row += 1
            if row == CHUNK:
                gather(row, kept + 1 - row)
                row = 0
        np.subtract(inputs, bit, out=present[power_row])
        present[power_row] *= p_ref
        np.take(series[index], which, out=present[series_row])
        np.dot(step, present, out=following[:states + 1])
        if integrator:
            np.clip(following[states - 1], -limit, limit, out=following[states - 1])
        present, following = following, present
    if row:
        gather(row, periods - row)

    # quasi-linear gain K = E[|y|] / E[y^2] of the quantizer input y, thesis equation 3-10
    if not np.all(square > 0):
        raise LoopError("a quantizer input stayed at zero, so K is not defined")
    k = absolute / square / preamp
    if integrator is None:
        peak[:] = math.nan
        railed[:] = 0
    return Trace(bits=bits, inputs=inputs, k=k, peak=peak, railed=railed / periods, thermal=thermal,
                 output=output, junction=junction_record)


def spectrum(samples, segment):
    return welch(samples, fs=F_S, window="hann", nperseg=min(segment, len(samples)), axis=0)


def _by_columns(function, samples, width=8):
    samples = np.asarray(samples)
    if samples.ndim == 1:
        return function(samples.astype(float))
    return np.concatenate([function(samples[:, start:start + width].astype(float))
                           for start in range(0, samples.shape[1], width)], axis=-1)


def simulated_in_band(bits, segment):
    """Rms of each bitstream column over the band, from its mean density between two bins and the band edge."""
    def one(samples):
        frequencies, density = spectrum(samples, segment)
        inside = (frequencies >= 2 * frequencies[1]) & (frequencies <= BAND)
        if not inside.any():
            raise LoopError(f"a segment of {segment} periods resolves nothing below {BAND:g} Hz")
        return np.sqrt(np.mean(density[inside], axis=0) * BAND)
    return _by_columns(one, bits)


def peak_tone(samples, segment):
    def one(block):
        frequencies, density = spectrum(block, segment)
        above = frequencies > 2 * BAND
        return frequencies[above][np.argmax(density[above], axis=0)]
    return _by_columns(one, samples)


def windowed_mean(samples):
    """Mean of each column under a Blackman-Harris window.

    A plain mean of a bitstream that carries a 20 to 90 Hz tone keeps an error of about
    f_s / (pi N f_tone), some 1e-3 of full scale at 2^18 periods, which would pass for nonlinearity.
    """
    weights = windows.blackmanharris(len(samples), sym=True)
    weights /= weights.sum()
    return _by_columns(lambda block: weights @ block, samples)


def tone_amplitude(samples):
    """Amplitude of a waveform that one tone dominates, as sqrt(2) times its rms.

    A DFT at the peak frequency would read low, because the tone wanders in frequency over a run.
    """
    return float(math.sqrt(2) * np.std(samples))


def linearity(inputs, means):
    """Gain, offset and the largest residual of a straight-line fit of the bitstream mean to the input."""
    inputs = np.asarray(inputs, dtype=float)
    means = np.asarray(means, dtype=float)
    if len(inputs) < 3 or len(np.unique(inputs)) != len(inputs) or not np.all(np.isfinite(means)):
        raise LoopError("a linearity fit needs three or more distinct inputs and finite means")
    gain, offset = np.polyfit(inputs, means, 1)
    residual = means - (gain * inputs + offset)
    return float(gain), float(offset), float(np.max(np.abs(residual)))


def decibels(value):
    return 20 * math.log10(value)


# runs

@dataclass
class Result:
    name: str
    ladder: Ladder
    integrator: Integrator | None
    thermopile: float
    counts: Counts
    noise: np.ndarray
    k: float
    quasi: dict
    peak: np.ndarray
    railed: np.ndarray
    thermal: float
    tone: float
    free_peak: float
    free_tone: float
    means: np.ndarray
    gain: np.ndarray
    offset: np.ndarray
    inl: np.ndarray
    inl_mean: float
    trace: Trace

    @property
    def noise_db(self):
        return decibels(math.sqrt(np.mean(self.noise**2)))

    @property
    def noise_range(self):
        return decibels(float(np.min(self.noise))), decibels(float(np.max(self.noise)))

    @property
    def railed_worst(self):
        return float(np.max(self.railed))

    @property
    def quasi_gain(self):
        """DC gain of the quasi-linear loop from input to bitstream mean."""
        dc = loop_gain([0.0], self.ladder, self.integrator, self.k)[0].real
        return dc / (1 + dc)

    @property
    def hand_peak(self):
        """Design review R4's figure: thermopile tone amplitude times the rate over 2 pi f, then with the pole."""
        integrator = self.integrator
        amplitude = tone_amplitude(self.trace.junction) * SENSITIVITY
        plain = amplitude * integrator.rate / (2 * math.pi * self.free_tone)
        return plain, plain / math.hypot(1, integrator.pole / self.free_tone)


def run_loop(name, ladder, integrator, thermopile, counts, p_ref=P_REF):
    """Clamped runs over every seed and input, and unclamped runs at zero input for the peak the loop demands."""
    seeds, inputs = counts.seeds, np.asarray(counts.inputs, float)
    zero = np.nonzero(np.isclose(inputs, 0.0))[0]
    if len(zero) == 0:
        raise LoopError("the inputs must include zero, where K, the tone and the unclamped peak are read")
    total = SETTLE + counts.periods
    series = np.column_stack([series_noise(seed, total, thermopile, integrator) for seed in seeds])
    runs = len(seeds) * len(inputs)
    which = np.repeat(np.arange(len(seeds)), len(inputs))
    levels = np.tile(inputs, len(seeds))
    limit = integrator.clamp if integrator else math.inf
    limits = np.full(runs, limit)
    at_zero = np.arange(len(seeds)) * len(inputs) + zero[0]
    free = at_zero
    if math.isfinite(limit):
        which = np.concatenate([which, np.arange(len(seeds))])
        levels = np.concatenate([levels, np.zeros(len(seeds))])
        limits = np.concatenate([limits, np.full(len(seeds), math.inf)])
        free = np.arange(runs, runs + len(seeds))
    trace = simulate(ladder, integrator, series, levels, which, limits if integrator else None,
                     counts.periods, watch=free[0], p_ref=p_ref)

    clamped = trace.bits[:, :runs]
    noise = simulated_in_band(clamped, counts.segment)
    means = windowed_mean(clamped).reshape(len(seeds), len(inputs))
    fits = [linearity(inputs, row) for row in means]
    k = float(np.mean(trace.k[at_zero]))
    frequencies = np.arange(2, int(BAND * counts.segment / F_S) + 1) * F_S / counts.segment
    return Result(
        name=name, ladder=ladder, integrator=integrator, thermopile=thermopile, counts=counts,
        noise=noise, k=k, quasi=in_band(ladder, integrator, k, thermopile, frequencies),
        peak=trace.peak[:runs], railed=trace.railed[:runs], thermal=float(np.max(trace.thermal[:runs])),
        tone=float(np.median(peak_tone(trace.bits[:, at_zero], counts.segment))),
        free_peak=float(np.mean(trace.peak[free])), free_tone=float(peak_tone(trace.bits[:, free[0]], counts.segment)),
        means=means, gain=np.array([fit[0] for fit in fits]), offset=np.array([fit[1] for fit in fits]),
        inl=np.array([fit[2] for fit in fits]),
        inl_mean=linearity(inputs, means.mean(axis=0))[2], trace=trace,
    )


def noiseless_linearity(ladder, integrator, inputs, periods):
    """Gain and residual of one run per input without any noise, as the thesis's Figures 3-24 and 3-25."""
    series = np.zeros((SETTLE + periods, 1))
    trace = simulate(ladder, integrator, series, inputs, periods=periods)
    gain, _, residual = linearity(inputs, windowed_mean(trace.bits))
    return gain, residual


def spec_gain(kit_name, directory=None):
    """The specification's gain row (dB) from signoff/integrator_KIT.limits.toml."""
    directory = Path(directory) if directory else DESIGNS.parent / "signoff"
    path = directory / f"integrator_{kit_name}.limits.toml"
    data = _read_toml(path, f"limits file for kit {kit_name}")
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == "gain"]
    if len(rows) != 1:
        raise LoopError(f"{path}: no single gain row")
    return _number(path, rows[0], "min")


def describe_integrator(integrator):
    clamp = "no clamp" if integrator.swing is None else (
        f"swing {integrator.swing:g} Vpp less {integrator.ripple:.3f} Vpp of chopper ripple"
        f" ({integrator.raw_offset * 1e3:g} mV raw offset), clamp +-{integrator.clamp:.3f} V")
    text = (f"rate {integrator.rate:.4g} rad/s ({integrator.basis}), gain {integrator.gain_db:.2f} dB,"
            f" pole {integrator.pole:.2f} Hz, {clamp}")
    if integrator.white > 0:
        text += (f", {integrator.white * 1e9:g} nV/rtHz with a {integrator.flicker_corner:g} Hz flicker corner,"
                 f" {integrator.offset * 1e6:g} uV residual offset")
    return text


def _db(value):
    return f"{decibels(value):.1f}"


def _hz(value):
    return "none below 5 kHz" if value is None else f"{value:.1f} Hz"


def describe_run(result):
    integrator = result.integrator
    counts = result.counts
    setting = "Table 3-2, 64 uV rms per period" if result.thermopile == TABLE_DENSITY else "4kTR of 168 kOhm"
    low, high = result.noise_range
    quasi = result.quasi
    terms = ", ".join(f"{name} {_db(quasi[name])}" for name in ("quantization", "thermopile", "amplifier")
                      if name in quasi)
    lines = [
        f"run {result.name}: thermopile {setting} ({math.sqrt(result.thermopile) * 1e9:.1f} nV/rtHz),"
        f" ladder {result.ladder.name}, {len(counts.seeds)} seeds by {len(counts.inputs)} inputs"
        f" from {min(counts.inputs):g} to {max(counts.inputs):g}, {counts.periods} periods each",
        "  integrator: " + (describe_integrator(integrator) if integrator else "none (first-order loop)"),
        f"  in-band noise (dB of full scale, {counts.low:g} to {BAND:g} Hz read as 0 to {BAND:g} Hz):"
        f" simulated {result.noise_db:.1f}, {low:.1f} to {high:.1f} by run; quasi-linear {_db(quasi['total'])}"
        f" ({terms})",
    ]
    tone = f"  K {result.k:.4g} 1/V at zero input, peak tone {result.tone:.1f} Hz"
    if integrator:
        plain, with_pole = result.hand_peak
        lines += [
            tone + f", quasi-linear loop -180 degrees at {_hz(loop_crossing(result.ladder, integrator))}",
            f"  integrator output: peak {np.mean(result.peak):.3f} V ({np.min(result.peak):.3f} to"
            f" {np.max(result.peak):.3f} by run), on the clamp {np.mean(result.railed):.1%} of periods"
            f" ({np.min(result.railed):.1%} to {result.railed_worst:.1%} by run)",
            f"  at zero input without the clamp: peak {result.free_peak:.3f} V at a {result.free_tone:.1f} Hz tone,"
            f" hand figure {plain:.3f} V, {with_pole:.3f} V with the pole",
        ]
    else:
        lines.append(tone)
    if integrator and integrator.offset:
        ntf = abs(ntf_electronic([0.0], result.ladder, integrator, result.k)[0])
        lines.append(f"  {integrator.offset * 1e6:g} uV of residual offset through NTF_en(0) of {decibels(ntf):.1f} dB:"
                     f" {integrator.offset * ntf:.2e} of full scale; the fits' offset {np.mean(result.offset):+.2e}")
    lines += [
        f"  thermal swing +-{result.thermal * 1e3:.1f} mK at the junction",
        f"  linearity over +-{max(counts.inputs):g} of full scale: gain {np.mean(result.gain):.4f}"
        f" ({np.min(result.gain):.4f} to {np.max(result.gain):.4f} by seed), quasi-linear {result.quasi_gain:.4f};"
        f" residual after the fit {np.mean(result.inl):.2e} ({np.min(result.inl):.2e} to {np.max(result.inl):.2e}"
        f" by seed), {result.inl_mean:.2e} on the mean of the seeds",
    ]
    return lines


def verdict_lines(result):
    """The requirement's verdict, quasi-linear and against the simulated total less the electronic terms."""
    quasi = result.quasi
    if "amplifier" not in quasi:
        raise LoopError(f"run {result.name} has no amplifier noise to judge")
    below = stays_below(quasi["amplifier"], quasi["quantization"])
    lines = [f"  verdict: the amplifier's in-band noise ({_db(quasi['amplifier'])} dB)"
             f" {'stays below' if below else 'does not stay below'} the quantization noise"
             f" ({_db(quasi['quantization'])} dB), quasi-linear with the run's K"]
    total = 10 ** (result.noise_db / 20)
    rest = total**2 - quasi["thermopile"] ** 2 - quasi["amplifier"] ** 2
    if rest <= 0:
        lines.append("  verdict on the simulated total: undecided, because the total does not exceed the"
                     " thermopile and amplifier terms")
    else:
        below = stays_below(quasi["amplifier"], math.sqrt(rest))
        lines.append(f"  verdict on the simulated total: the amplifier's term"
                     f" {'stays below' if below else 'does not stay below'} the rest of the simulated noise"
                     f" ({_db(math.sqrt(rest))} dB, quantization and clamp)")
    return lines


def ladder_lines(ladder, variants):
    lines = [f"thermal ladder: {GEOMETRY['sections']} sections of {GEOMETRY['chip'] / 2 / GEOMETRY['sections'] * 1e3:g} mm,"
             f" junction {ladder.junction}, DC {ladder.dc:.3g} K/W, so NTF_en(0) at {P_REF * 1e3:g} mW is"
             f" {decibels(1 / (SENSITIVITY * ladder.dc * P_REF)):.1f} dB (thesis 57 dB, which implies about"
             f" {1 / (SENSITIVITY * eq.gain_from_db(57.0) * P_REF):.1f} K/W)"]
    for variant in variants:
        def response(frequencies, variant=variant):
            return thermal_response(variant, frequencies)
        lines.append(f"  {variant.name:14s} -180 degrees at {_hz(phase_crossing(response, -180))} (thesis about 100 Hz),"
                     f" -90 degrees at {_hz(phase_crossing(response, -90))}, DC {variant.dc:.3g} K/W,"
                     f" junction {variant.junction}")
    return lines


THESIS_FIGURES = {
    "reproduction": "second-order tone about 20 Hz (3.4.1), SNR 82 dB in 0 to 1 Hz (3.4.6), 14 bits over 80 %"
                    " without noise (3.4.2), thermal swing +-40 mK (3.4.3)",
    "first-order": "NTF peak near 100 Hz (3.3.1), SNR 67 dB (3.5), 9 bits over half the range after a gain"
                   " correction, without noise (3.4.2), thermal swing +-6 mK (3.4.3)",
}


def named_runs(integrator, counts, ladder=None):
    ladder = ladder or thermal_ladder()
    return {
        "reproduction": run_loop("reproduction", ladder, THESIS_INTEGRATOR, TABLE_DENSITY, counts),
        "first-order": run_loop("first-order", ladder, None, TABLE_DENSITY, counts),
        "verdict": run_loop("verdict", ladder, integrator, TABLE_DENSITY, counts),
        "design": run_loop("design", ladder, integrator, KTR_DENSITY, counts),
    }


def rate_lines(integrator):
    block = integrator.block
    return [f"integrating rate gm_in / (2 N (C_int + C_grounded / 2)): {integrator.rate:.4g} rad/s at the fastest"
            f" crossing ({integrator.basis}), which every run of the block uses; {block.typical_rate:.4g} rad/s at the"
            f" typical corner (gm_in {block.gm_in * 1e6:g} uS, capacitors typical)"]


def loop_rows(result, study):
    """The project's rows alosizer:loop_model:* of a design run, as (key, met, figures)."""
    quasi = result.quasi
    if "amplifier" not in quasi or "quantization" not in quasi:
        raise LoopError(f"run {result.name} has no amplifier and quantization terms to judge")
    terms = (quasi["amplifier"], quasi["quantization"])
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in terms):
        raise LoopError(f"run {result.name}: the noise terms {terms!r} are not positive numbers")
    railed = np.asarray(result.railed, dtype=float)
    residual = np.asarray(result.inl, dtype=float)
    if not (railed.size and residual.size and np.all(np.isfinite(railed)) and np.all(np.isfinite(residual))):
        raise LoopError(f"run {result.name} has no clamp share or residual to judge")
    inputs = result.counts.inputs
    margin = decibels(terms[1]) - decibels(terms[0])
    worst = float(np.max(railed))
    largest = float(np.max(residual))
    return [
        ("alosizer:loop_model:clamp", worst <= study.clamp_share,
         f"worst run on the clamp {worst:.2%} of periods over inputs from {min(inputs):g} to {max(inputs):g}"
         f" of full scale, at most {study.clamp_share:.1%} wanted"),
        ("alosizer:loop_model:residual", largest <= study.inl,
         f"residual after the fit {largest:.2e} of full scale for the worst seed, at most {study.inl:.0e} wanted"),
        ("alosizer:loop_model:noise", margin >= study.amplifier_margin_db,
         f"amplifier {decibels(terms[0]):.1f} dB against quantization {decibels(terms[1]):.1f} dB"
         f" (quasi-linear), {abs(margin):.1f} dB {'under' if margin >= 0 else 'over'} it, at least"
         f" {study.amplifier_margin_db:g} dB under wanted"),
    ]


def report(kit, integrator, gain_target, study, out):
    ladder = thermal_ladder()
    lines = [f"{kit.name}: integrator figures from {integrator.source} (designs/integrator_{kit.name}.toml),"
             f" gain target {gain_target:g} dB"]
    lines += rate_lines(integrator)
    lines += ladder_lines(ladder, ladder_variants())
    runs = named_runs(integrator, study.counts, ladder)
    for name, result in runs.items():
        lines += describe_run(result)
        if name in THESIS_FIGURES:
            gain, residual = noiseless_linearity(ladder, result.integrator, study.counts.inputs, study.counts.periods)
            lines.append(f"  without noise: gain {gain:.4f}, residual after the fit {residual:.2e}")
            lines.append(f"  thesis: {THESIS_FIGURES[name]}")
        if name in ("verdict", "design"):
            lines += verdict_lines(result)
    lines.append("rows of the design run:")
    for key, met, figures in loop_rows(runs["design"], study):
        lines.append(f"  {key} {'met' if met else 'missed'}: {figures}")
    folder = Path(out) / kit.name / "loop"
    lines += [f"plot {path}" for path in plots(folder, ladder, runs)]
    return lines


def _save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def plots(folder, ladder, runs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []

    frequencies = np.logspace(-1, 3.5, 400)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for variant in ladder_variants():
        response = thermal_response(variant, frequencies)
        top.loglog(frequencies, np.abs(response), label=variant.name)
        bottom.semilogx(frequencies, np.degrees(np.unwrap(np.angle(response))), label=variant.name)
    bottom.axhline(-180, color="grey", linestyle=":")
    bottom.axvline(100, color="grey", linestyle=":")
    top.set_ylabel("|H_th| (K/W)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (degrees)")
    top.legend(fontsize=8)
    written.append(_save(figure, folder / "thermal_ladder.png"))

    figure, axes = plt.subplots(1, len(runs), figsize=(5 * len(runs), 4.5), sharey=True)
    frequencies = np.logspace(-1, math.log10(F_S / 2), 500)
    for axis, result in zip(axes, runs.values()):
        zero = list(np.isclose(result.counts.inputs, 0.0)).index(True)
        simulated_f, simulated_d = spectrum(result.trace.bits[:, zero].astype(float), 2**14)
        axis.semilogx(simulated_f[1:], 10 * np.log10(simulated_d[1:]), color="lightgrey",
                      label="nonlinear run, zero input")
        electronic = np.abs(ntf_electronic(frequencies, ladder, result.integrator, result.k)) ** 2
        quantization = 2 * quantization_noise_density() * np.abs(
            ntf_quantization(frequencies, ladder, result.integrator, result.k)) ** 2
        axis.semilogx(frequencies, 10 * np.log10(quantization), label="quantization (quasi-linear)")
        axis.semilogx(frequencies, 10 * np.log10(result.thermopile * electronic), label="thermopile (quasi-linear)")
        if result.integrator and result.integrator.white > 0:
            amplifier = amplifier_density(result.integrator, frequencies) * electronic
            axis.semilogx(frequencies, 10 * np.log10(amplifier), label="amplifier (quasi-linear)")
        axis.axvline(BAND, color="grey", linestyle=":")
        axis.set_title(result.name)
        axis.set_xlabel("frequency (Hz)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("output density (dB of full scale squared per Hz)")
    written.append(_save(figure, folder / "output_spectrum.png"))

    figure, axis = plt.subplots(figsize=(8, 3.5))
    for name in ("verdict", "design"):
        result = runs[name]
        count = min(len(result.trace.output), int(4 * F_S / max(result.free_tone, 1.0)))
        axis.plot(np.arange(count) / F_S * 1e3, result.trace.output[:count], label=name)
    limit = runs["design"].integrator.clamp
    axis.axhline(limit, color="grey", linestyle=":")
    axis.axhline(-limit, color="grey", linestyle=":")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("integrator output without the clamp (V)")
    axis.legend(fontsize=8)
    written.append(_save(figure, folder / "integrator_output.png"))
    return written


# study

def study_rows(integrator, study, ladder=None):
    """Design runs (4kTR) over every capacitance and gain of the study, at the integrator's swing and clamp."""
    ladder = ladder or thermal_ladder()
    rows = []
    for c_int_pf in study.c_int_pf:
        for gain_db in study.gain_db:
            point = replace(integrator.at_capacitance(c_int_pf * 1e-12), gain_db=gain_db)
            rows.append((c_int_pf, gain_db, run_loop("design", ladder, point, KTR_DENSITY, study.counts)))
    return rows


def electronic_floor(result):
    return math.sqrt(result.quasi["thermopile"] ** 2 + result.quasi.get("amplifier", 0.0) ** 2)


def misses(result, study):
    """Which of the study's criteria a design run misses, as a list of short reasons."""
    found = []
    if result.railed_worst > study.clamp_share:
        found.append(f"clamped {result.railed_worst:.1%}")
    if np.max(result.inl) > study.inl:
        found.append(f"residual {np.max(result.inl):.1e}")
    excess = result.noise_db - decibels(electronic_floor(result))
    if excess > study.noise_margin_db:
        found.append(f"noise {excess:+.1f} dB")
    return found


def choose(rows, study, row_db):
    """C_int and gain target from the study's rows.

    C_int is the largest studied capacitance that fits. The gain target is the lowest studied gain
    from which every studied gain up to the highest meets the criteria, because the sizer's gain
    is a floor and may come out far above it. Where no gain does, it is the lowest studied gain
    with the margin over the specification's row, and met is False.
    """
    fitting = sorted({c_int for c_int, _, _ in rows if c_int <= study.fitting_pf * (1 + 1e-9)})
    if not fitting:
        raise LoopError(f"no studied capacitance fits the {study.fitting_pf:g} pF that the area leaves")
    c_int = fitting[-1]
    ordered = sorted(((gain, result) for capacitance, gain, result in rows if capacitance == c_int),
                     key=lambda item: item[0])
    target = None
    for gain, result in reversed(ordered):
        if misses(result, study):
            break
        target = gain
    if target is not None:
        return c_int, target, True
    allowed = [gain for gain, _ in ordered if gain >= row_db + study.gain_margin_db - 1e-9]
    if not allowed:
        raise LoopError(f"no studied gain keeps {study.gain_margin_db:g} dB over the {row_db:g} dB row")
    return c_int, allowed[0], False


def sensitivity_rows(integrator, study):
    """The chosen point again on the other ladders and without the chopper ripple."""
    cases = [(variant.name, variant, integrator) for variant in ladder_variants() if variant.name != "1 mm"]
    cases.append(("no raw offset", thermal_ladder(), replace(integrator, raw_offset=0.0)))
    return [(name, run_loop("design", ladder, point, KTR_DENSITY, study.counts)) for name, ladder, point in cases]


def _row(label, result, study):
    point = result.integrator
    low, high = result.noise_range
    quasi = result.quasi
    return (f"{label:>14s} {point.pole:6.2f} {point.clamp:6.3f} {result.tone:5.1f} {result.noise_db:6.1f}"
            f" {low:6.1f} {high:6.1f} {_db(quasi['total']):>6s} {_db(quasi['quantization']):>6s}"
            f" {_db(quasi['amplifier']):>6s} {_db(electronic_floor(result)):>6s} {result.free_peak:5.2f}"
            f" {np.mean(result.railed):6.1%}"
            f" {result.railed_worst:6.1%} {np.max(result.inl):8.1e} {np.mean(result.gain):6.3f}"
            f"  {', '.join(misses(result, study)) or 'none'}")


HEADER = (f"{'point':>14s} {'pole':>6s} {'clamp':>6s} {'tone':>5s} {'noise':>6s} {'low':>6s} {'high':>6s}"
          f" {'ql':>6s} {'ql qn':>6s} {'ql amp':>6s} {'floor':>6s} {'free':>5s} {'railed':>6s} {'worst':>6s}"
          f" {'residual':>8s}"
          f" {'gain':>6s}  misses")


def study_lines(kit, integrator, gain_target, study):
    row_db = spec_gain(kit.name)
    rows = study_rows(integrator, study)
    counts = study.counts
    lines = [
        f"{kit.name} study in the design setting (4kTR of 168 kOhm), rate {integrator.rate:.4g} rad/s at"
        f" {integrator.block.c_int * 1e12:g} pF ({integrator.basis}),"
        f" swing {integrator.swing:g} Vpp less the ripple of {integrator.raw_offset * 1e3:g} mV raw offset,"
        f" figures from {integrator.source}; {len(counts.seeds)} seeds by {len(counts.inputs)} inputs,"
        f" {counts.periods} periods each",
        f"criteria: on the clamp at most {study.clamp_share:.1%} of periods in every run, residual after the fit"
        f" at most {study.inl:.1e} of full scale for every seed, simulated in-band noise at most"
        f" {study.noise_margin_db:g} dB over the quasi-linear thermopile and amplifier floor",
        "noise (the mean of the runs), low, high, quasi-linear total (ql), quantization (ql qn), amplifier (ql amp)"
        " and thermopile and amplifier together (floor) in dB of full scale; clamp and the free peak at zero input"
        " in V; railed and worst are the mean and the worst run's share of periods on the clamp",
        HEADER,
    ]
    lines += [_row(f"{c_int_pf:g} pF {gain_db:g} dB", result, study) for c_int_pf, gain_db, result in rows]
    c_int, target, met = choose(rows, study, row_db)
    if met:
        lines.append(f"choice: C_int {c_int:g} pF, the largest that fits, and a gain target of {target:g} dB,"
                     f" from which every studied gain up to {max(study.gain_db):g} dB meets the criteria")
    else:
        lines.append(f"choice: C_int {c_int:g} pF, the largest that fits; no studied gain from {min(study.gain_db):g}"
                     f" to {max(study.gain_db):g} dB keeps the loop within the criteria, so the gain target is"
                     f" {target:g} dB, the lowest studied gain with {study.gain_margin_db:g} dB over the"
                     f" {row_db:g} dB row")
    chosen = replace(integrator.at_capacitance(c_int * 1e-12), gain_db=target)
    lines.append("the chosen point on the other ladders and without the chopper ripple:")
    lines.append(HEADER)
    lines += [_row(name, result, study) for name, result in sensitivity_rows(chosen, study)]
    held = (integrator.block.c_int * 1e12, gain_target)
    agree = math.isclose(held[0], c_int) and math.isclose(held[1], target)
    lines.append(f"designs/integrator_{kit.name}.toml holds C_int {held[0]:g} pF and a gain target of {held[1]:g} dB,"
                 f" which {'agrees with' if agree else 'differs from'} the choice")
    return lines, rows, (c_int, target, met)
