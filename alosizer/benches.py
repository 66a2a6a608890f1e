import math
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates" / "benches"
BENCHES = ("ac", "noise", "swing", "supply")
CELL = "chopper_integrator"

# servo: DC gain 1000 holds the outputs within microvolts of balance; its corner at 1e-15 Hz leaves a
# loop gain of A0 * 1e-9 at the 1 mHz reading point, under 0.01 for any A0 below 140 dB
SERVO_GAIN = 1000.0
SERVO_RESISTANCE = 1e9
SERVO_CORNER_HZ = 1e-15
SERVO_LOOP_LIMIT = 0.01
READ_HZ = 1e-3
RATIO_CAP_DB = 200.0

NOISE_START_HZ = 10e3
NOISE_STOP_HZ = 100e3
NOISE_POINTS_PER_DECADE = 20

# swing sweep: vin = balance + scale * sinh(x), x from 0 to +-stop in steps, which spans +-22 mV
SWING_SCALE = 1e-7
SWING_STOP = 13.0
SWING_STEP = 0.02


class BenchError(Exception):
    pass


def _number(value):
    return f"{value:.10g}" if isinstance(value, float) else value


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True,
                              finalize=_number)


def _values(kit, ibias=1e-6, extra=(), servo_corner_hz=SERVO_CORNER_HZ):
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
        "noise_points_per_decade": NOISE_POINTS_PER_DECADE,
        "swing_scale": SWING_SCALE,
        "swing_stop": SWING_STOP,
        "swing_step": SWING_STEP,
    }


def render_text(kit, name, **options):
    if name not in BENCHES:
        raise BenchError(f"unknown bench {name!r}; the benches are: {', '.join(BENCHES)}")
    return _environment().get_template(f"{name}.sp").render(_values(kit, **options))


def render(kit, folder, names=BENCHES, **options):
    """Write NAME.sp for each bench into folder and return the paths."""
    texts = {name: render_text(kit, name, **options) for name in names}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths
