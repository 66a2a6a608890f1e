import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from .loop import integrating_rate

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = Path(__file__).parent / "templates" / "benches"
BENCHES = ("ac", "noise", "swing", "supply", "offset")
CELL = "chopper_integrator"

# servo: DC gain 1000 holds the outputs within microvolts of balance; its corner at 1e-15 Hz leaves a
# loop gain of A0 * 1e-9 at the 1 mHz reading point, under 0.01 for any A0 below 140 dB
SERVO_GAIN = 1000.0
SERVO_RESISTANCE = 1e9
SERVO_CORNER_HZ = 1e-15
SERVO_LOOP_LIMIT = 0.01
READ_HZ = 1e-3
RATIO_CAP_DB = 200.0

NOISE_START_HZ = 100.0
NOISE_STOP_HZ = 100e3
NOISE_POINTS_PER_DECADE = 20

# swing sweep: vin = balance + scale * sinh(x), x from 0 to +-stop in steps, which spans +-22 mV
SWING_SCALE = 1e-7
SWING_STOP = 13.0
SWING_STEP = 0.02
# the sweep is a transient that holds each step for a megasecond, far past every time constant of the
# block, with a breakpoint at each step: every point starts from the one before, where the dc sweep of the
# extracted netlist started each point cold (doc/layout.rst, Run times)
SWING_HOLD = 1e6
SWING_STEPS = round(SWING_STOP / SWING_STEP)
SWING_POINTS_PER_LINE = 8

# offset: the chopper toggles on each rising clock edge
CLOCK_HZ = 8192.0
# the divider's latches hold their state through pass gates, and where ngspice lets its step grow
# straight from a bare ramp it lands some of them in the other state: with a 10 ns edge and a corner
# each 2 ns the choppers stood still in 7 of 40 mismatch samples at tt, with a corner each 1 ns in 2 of
# 4 such samples; so each edge, 2 ns long, has a corner each half nanosecond (doc/offset_study.rst)
CLOCK_EDGE = 2e-9
EDGE_POINTS = 4
STEPS_PER_PERIOD = 20
CLAMP_UV = 1000.0
SETTLE_UV = 0.5
WINDOW_CHOPS = 16
HOLD_PERIODS = 3
SERVO_CROSSOVER_HZ = CLOCK_HZ / 8
SERVO_MARGIN_DEG = 65.0
SERVO_LEAST_MARGIN_DEG = 60.0
MODEL_STEPS_PER_PERIOD = 50
MODEL_PERIODS = 4000


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Servo:
    """PI servo of the offset bench: correction = clamp(state - proportional * vout), state' = -integral * vout."""
    proportional: float
    integral: float
    crossover_hz: float
    margin_deg: float
    unity_hz: float
    pole_hz: float
    raw_sigma: float
    settle_periods: int

    @property
    def periods(self):
        return self.settle_periods + 2 * WINDOW_CHOPS


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def servo_design(gm_in, c_int, gain_db, raw_sigma, crossover_hz=SERVO_CROSSOVER_HZ, margin_deg=SERVO_MARGIN_DEG):
    """PI servo around the integrator's real pole, and the clock periods it needs to settle.

    The run settles a correction that starts 3 raw sigma away from its end to SETTLE_UV, counted on the
    period-averaged loop; the window of the last WINDOW_CHOPS chopper periods follows.
    """
    gm_in = _positive("gm_in", gm_in)
    c_int = _positive("c_int", c_int)
    raw_sigma = _positive("raw_sigma", raw_sigma)
    crossover_hz = _positive("crossover_hz", crossover_hz)
    if isinstance(gain_db, bool) or not isinstance(gain_db, (int, float)) or not math.isfinite(gain_db):
        raise BenchError(f"gain_db must be a number, not {gain_db!r}")
    # c_int holds the grounded capacitors in series across the outputs already
    unity = integrating_rate(gm_in, c_int)
    pole = unity / 10 ** (gain_db / 20)
    crossover = 2 * math.pi * crossover_hz
    lag = math.pi - math.radians(margin_deg) - math.atan(crossover / pole)
    if lag <= 0:
        raise BenchError(f"no PI zero leaves {margin_deg:g} degrees at {crossover_hz:g} Hz")
    zero = crossover * math.tan(lag)
    proportional = abs(1j * crossover + pole) / unity / math.hypot(1, zero / crossover)
    integral = proportional * zero

    def loop(omega):
        s = 1j * omega
        return (proportional + integral / s) * unity / (s + pole)

    found = brentq(lambda omega: math.log(abs(loop(omega))), crossover / 100, crossover * 100)
    margin = 180 + math.degrees(np.angle(loop(found)))
    if margin < SERVO_LEAST_MARGIN_DEG:
        raise BenchError(f"the servo's phase margin is {margin:.1f} degrees, under {SERVO_LEAST_MARGIN_DEG:g}")

    # averaged loop: vout' = -pole vout + unity (state - proportional vout + offset), state' = -integral vout;
    # with state shifted by the offset the start is (0, offset) and the error is state - proportional vout
    matrix = np.array([[-pole - unity * proportional, unity], [-integral, 0.0]])
    period = 1 / CLOCK_HZ
    step = expm(matrix * period / MODEL_STEPS_PER_PERIOD)
    state = np.array([0.0, 3 * raw_sigma])
    last = 0
    for index in range(1, MODEL_PERIODS * MODEL_STEPS_PER_PERIOD + 1):
        state = step @ state
        if abs(state[1] - proportional * state[0]) > SETTLE_UV * 1e-6:
            last = index
    if last == MODEL_PERIODS * MODEL_STEPS_PER_PERIOD:
        raise BenchError(f"the servo does not settle within {MODEL_PERIODS} clock periods")
    return Servo(proportional=proportional, integral=integral, crossover_hz=found / (2 * math.pi),
                 margin_deg=margin, unity_hz=unity / (2 * math.pi), pole_hz=pole / (2 * math.pi),
                 raw_sigma=raw_sigma, settle_periods=math.ceil(last / MODEL_STEPS_PER_PERIOD))


def servo_from_sizing(kit, design, figures, offset):
    """The servo for the sizer's design at the typical corner (figures and offset as flow.size_integrator gives)."""
    typical = next(iter(figures.values()))
    mim = kit.devices["mim"]

    def farads(size):
        unit = mim["density_ff_um2"] * size["w"] * size["l"] + mim["perimeter_ff_um"] * 2 * (size["w"] + size["l"])
        return size["mult"] * unit * 1e-15

    # two antiparallel halves, and the grounded capacitors in series across the outputs
    c_int = 2 * farads(design.sizes["c_int"]) + farads(design.sizes["c_cm"]) / 2
    return servo_design(typical["gm_in"], c_int, typical["gain_db"], offset[0])


def servo_for(kit, out):
    from . import flow

    return servo_from_sizing(kit, *flow.size_integrator(kit, out))


def _number(value):
    return f"{value:.10g}" if isinstance(value, float) else value


def _swing_pwl():
    """Continuation lines of the sweep's pwl: x rises by one step per hold, with a breakpoint at each step."""
    pairs = [f"{step * SWING_HOLD:.10g} {step * SWING_STEP:.10g}" for step in range(SWING_STEPS + 1)]
    return "\n".join("+ " + " ".join(pairs[start:start + SWING_POINTS_PER_LINE])
                     for start in range(0, len(pairs), SWING_POINTS_PER_LINE))


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True,
                              finalize=_number)


def _values(kit, ibias=1e-6, extra=(), servo_corner_hz=SERVO_CORNER_HZ, input_uv=0.0, periods=None):
    if isinstance(ibias, bool) or not isinstance(ibias, (int, float)) or not math.isfinite(ibias) or ibias <= 0:
        raise BenchError(f"ibias must be a positive current in A, not {ibias!r}")
    if isinstance(extra, str):
        raise BenchError("extra must be a list of netlist lines, not one string")
    extra = list(extra)
    for line in extra:
        if not isinstance(line, str) or not line.strip() or "\n" in line:
            raise BenchError(f"extra lines must be single non-empty lines, not {line!r}")
    if not math.isfinite(servo_corner_hz) or servo_corner_hz <= 0:
        raise BenchError(f"servo corner must be a positive frequency, not {servo_corner_hz!r}")
    if isinstance(input_uv, bool) or not isinstance(input_uv, (int, float)) or not math.isfinite(input_uv):
        raise BenchError(f"input_uv must be a number, not {input_uv!r}")
    if periods is not None and (isinstance(periods, bool) or not isinstance(periods, int)
                                or periods <= 2 * WINDOW_CHOPS):
        raise BenchError(f"periods must be a whole number over {2 * WINDOW_CHOPS}, not {periods!r}")
    return {
        "cell": CELL,
        "kit": kit.name,
        "vicm": kit.vicm,
        "vcm": kit.vcm,
        "ibias": float(ibias),
        "extra": extra,
        "servo_gain": SERVO_GAIN,
        "servo_resistance": SERVO_RESISTANCE,
        "servo_capacitance": 1 / (2 * math.pi * SERVO_RESISTANCE * servo_corner_hz),
        "servo_loop_limit": SERVO_LOOP_LIMIT,
        "read_hz": READ_HZ,
        "ratio_cap_db": RATIO_CAP_DB,
        "ratio_floor": 10 ** (-RATIO_CAP_DB / 20),
        "noise_start_hz": NOISE_START_HZ,
        "noise_stop_hz": NOISE_STOP_HZ,
        "chopper_hz": CLOCK_HZ / 2,
        "noise_points_per_decade": NOISE_POINTS_PER_DECADE,
        "swing_scale": SWING_SCALE,
        "swing_stop": SWING_STOP,
        "swing_step": SWING_STEP,
        "swing_hold": SWING_HOLD,
        "swing_stop_time": SWING_STEPS * SWING_HOLD,
        "swing_pwl": _swing_pwl(),
        "input": float(input_uv) * 1e-6,
        "periods": periods,
    }


def clock_corners(periods, period=1 / CLOCK_HZ, edge=CLOCK_EDGE, points=EDGE_POINTS):
    """(time, share of vdd) corners of the clock, low at the start, its rising edges centred on (k + 1/2) T.

    The first rising edge comes half a period in, so that the outputs start mid-way through a chopper phase.
    """
    corners = [(0.0, 0.0)]
    for index in range(periods):
        for centre, rising in (((index + 0.5) * period, True), ((index + 1) * period, False)):
            for step in range(points + 1):
                share = step / points
                corners.append((centre - edge / 2 + share * edge, share if rising else 1 - share))
    return corners


def _offset_values(servo, periods):
    period = 1 / CLOCK_HZ
    periods = periods or servo.periods
    # ngspice skips some corners of a repeated pwl, so every period is written out
    corners = [(f"{time:.12g}", "0" if share == 0 else "{vdd}" if share == 1 else f"{{{share:.6g}*vdd}}")
               for time, share in clock_corners(periods + HOLD_PERIODS)]
    return {
        "clock_corners": corners,
        "clock_period": period,
        "clock_edge": CLOCK_EDGE,
        "proportional_uv": servo.proportional * 1e6,
        "integral_uv": servo.integral * 1e6,
        "clamp_uv": CLAMP_UV,
        "tracking": 2 * math.pi * servo.crossover_hz,
        "step": period / STEPS_PER_PERIOD,
        "window_start": (periods - 2 * WINDOW_CHOPS) * period,
        "hold_start": periods * period,
        "hold_end": periods * period + CLOCK_EDGE,
        "stop": (periods + HOLD_PERIODS) * period,
        "window_periods": 2 * WINDOW_CHOPS,
        "run_periods": periods,
        "settle_uv": SETTLE_UV,
        "servo": servo,
    }


def _known(name):
    if name not in BENCHES:
        raise BenchError(f"unknown bench {name!r}; the benches are: {', '.join(BENCHES)}")


def render_text(kit, name, servo=None, out=ROOT / "build", **options):
    _known(name)
    values = _values(kit, **options)
    if name == "offset":
        if servo is None:
            servo = servo_for(kit, out)
        values.update(_offset_values(servo, values["periods"]))
    return _environment().get_template(f"{name}.sp").render(values)


def render(kit, folder, names=BENCHES, servo=None, **options):
    """Write NAME.sp for each bench into folder and return the paths.

    Without servo, the offset bench sizes the design again from the tables under the build folder that
    holds folder (OUT/KIT/CELL/benches), or under build/ of the project.
    """
    folder = Path(folder)
    for name in names:
        _known(name)
    if "offset" in names and servo is None:
        _values(kit, **options)
        cell_folder = folder.parent
        out = cell_folder.parent.parent if (cell_folder.name == CELL and cell_folder.parent.name == kit.name) \
            else ROOT / "build"
        servo = servo_for(kit, out)
    texts = {name: render_text(kit, name, servo=servo, **options) for name in names}
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths
