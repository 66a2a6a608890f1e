import math
import re
from dataclasses import dataclass
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")

# a relative margin for the last digit that the extractor prints, not a widening of the limit
ROUNDING = 1e-9


class ExtractionError(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


@dataclass
class Extraction:
    source: str
    name: str
    ports: list
    devices: list           # (name, nets, model, parameters)
    capacitance: dict       # frozenset of two nets -> farads
    nets: set

    def between(self, first, second):
        for net in (first, second):
            if net not in self.nets:
                raise ExtractionError(f"{self.source}: cell {self.name} has no net {net}")
        if first == second:
            raise ExtractionError(f"{self.source}: a capacitance needs two nets, not {first} twice")
        return self.capacitance.get(frozenset((first, second)), 0.0)


def _logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_extracted(path):
    """Read a flat extracted subcircuit; every line must be understood."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no extracted netlist")
    source = str(path)
    name, ports, ended = None, [], False
    devices, capacitance, nets = [], {}, set()
    try:
        lines = _logical_lines(path.read_text())
    except ExtractionError as error:
        raise ExtractionError(f"{source}: {error}") from None
    for number, line in lines:
        where = f"{source}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if ended:
            if keyword == ".end" and len(words) == 1:
                continue
            raise ExtractionError(f"{where}: text after .ends: {line!r}")
        if keyword == ".subckt":
            if name is not None:
                raise ExtractionError(f"{where}: a second .subckt; the extraction must be flat")
            if len(words) < 2:
                raise ExtractionError(f"{where}: .subckt without a name")
            name, ports = words[1], words[2:]
            nets.update(ports)
            continue
        if name is None:
            raise ExtractionError(f"{where}: {line!r} before .subckt")
        if keyword == ".ends":
            ended = True
            continue
        if keyword.startswith("c") and not keyword.startswith("."):
            if len(words) != 4:
                raise ExtractionError(f"{where}: unparsed capacitor {line!r}")
            first, second = words[1], words[2]
            try:
                value = spice_number(words[3])
            except ValueError as error:
                raise ExtractionError(f"{where}: {error}") from None
            if first == second or value < 0:
                raise ExtractionError(f"{where}: garbled capacitor {line!r}")
            key = frozenset((first, second))
            capacitance[key] = capacitance.get(key, 0.0) + value
            nets.update((first, second))
        elif keyword.startswith("r") and not keyword.startswith("."):
            if len(words) != 4:
                raise ExtractionError(f"{where}: unparsed resistor {line!r}")
            try:
                spice_number(words[3])
            except ValueError as error:
                raise ExtractionError(f"{where}: {error}") from None
            nets.update(net for net in words[1:3] if net != "0")
        elif keyword.startswith("x"):
            tokens = words[1:]
            split = next((index for index, word in enumerate(tokens) if "=" in word), len(tokens))
            plain, parameters = tokens[:split], tokens[split:]
            if len(plain) < 2 or any("=" not in word for word in parameters):
                raise ExtractionError(f"{where}: unparsed device {line!r}")
            devices.append((words[0], plain[:-1], plain[-1], parameters))
            nets.update(plain[:-1])
        else:
            raise ExtractionError(f"{where}: unparsed line {line!r}")
    if name is None:
        raise ExtractionError(f"{source}: no .subckt")
    if not ended:
        raise ExtractionError(f"{source}: no .ends; the netlist is cut short")
    return Extraction(source, name, ports, devices, capacitance, nets)


def mismatch(first, second):
    """Difference over the smaller value: 0 for equal values, infinite when only one is zero."""
    low, high = sorted((first, second))
    if high == 0:
        return 0.0
    if low <= 0:
        return math.inf
    return (high - low) / low


@dataclass
class Balance:
    pair: tuple
    other: str
    values: tuple
    mismatch: float
    limit: float

    @property
    def passed(self):
        return self.mismatch <= self.limit * (1 + ROUNDING)

    def line(self):
        first, second = self.pair
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict} {first}/{second} to {self.other}: {self.values[0] * 1e15:.4g} / "
                f"{self.values[1] * 1e15:.4g} fF, {self.mismatch * 100:.1f} % (limit {self.limit * 100:g} %)")


def balance(extraction, pairs, others, limit=0.10):
    """Capacitance of each side of a pair to each other net, side by side."""
    rows = []
    for first, second in pairs:
        for other in others:
            if other in (first, second):
                raise ExtractionError(f"{extraction.source}: {other} is part of the pair {first}/{second}")
            values = (extraction.between(first, other), extraction.between(second, other))
            rows.append(Balance((first, second), other, values, mismatch(*values), limit))
    return rows
