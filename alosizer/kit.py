import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"

LAYERS = ("nwell", "diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "li", "mcon",
          "met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm")
METALS = ("li", "met1", "met2", "met3", "met4")
RULES = (
    "difftap.1", "difftap.3", "poly.1a", "poly.2", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a",
    "licon.11", "licon.14", "licon.15", "npc.1",
    "li.1", "li.3", "li.5", "li.6", "ct.1", "ct.2",
    "m1.1", "m1.2", "m1.4", "m1.5", "m1.6", "via.1a", "via.2", "via.4a", "via.5a",
    "m2.1", "m2.2", "m2.4", "m2.5", "m2.6", "via2.1a", "via2.2", "via2.4", "via2.5",
    "m3.1", "m3.2", "m3.4", "m3.6", "via3.1", "via3.2", "via3.4", "via3.5",
    "m4.1", "m4.2", "m4.3", "capm.1", "capm.2b", "capm.3", "capm.4", "capm.5", "capm.11",
    "nwell.1", "nwell.2a", "nwell.5", "nwell.7", "nsd.1", "nsd.5a",
)
SCALARS = {
    "name": str, "signoff_kit": str, "pdk": str, "supply": float, "grid": float,
    "vicm": float, "vcm": float,
    "models.lib": str, "models.typical": str, "models.slow": str, "models.fast": str,
    "models.mismatch": str, "xschem.rc": str, "xschem.symbols": str,
}
DEVICE_KEYS = {
    "nmos": {"model": str, "symbol": str, "implant": str, "well": str},
    "pmos": {"model": str, "symbol": str, "implant": str, "well": str},
    "mim": {"model": str, "symbol": str, "density_ff_um2": float, "perimeter_ff_um": float,
            "bottom": str, "top": str, "cut": str, "unit_max_um": float},
}


SECTIONS_THAT_MAY_WAIT = ("layers", "labels", "pins", "rules")


class KitError(Exception):
    pass


def known_kits(directory=KIT_DIR):
    return sorted(path.stem for path in Path(directory).glob("*.toml"))


def _lookup(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            return None
        node = node[part]
    return node


def _check_value(source, key, value, kind):
    if value is None:
        raise KitError(f"{source}: missing entry '{key}'")
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{source}: entry '{key}' must be a number, not {value!r}")
        return float(value)
    if not isinstance(value, str):
        raise KitError(f"{source}: entry '{key}' must be a string, not {value!r}")
    return value


def _check_layer(source, key, value):
    if value is None:
        raise KitError(f"{source}: missing entry '{key}'")
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(item, int) and not isinstance(item, bool) and 0 <= item < 65536
                       for item in value)):
        raise KitError(f"{source}: entry '{key}' must be [layer, datatype], not {value!r}")
    return tuple(value)


@dataclass(frozen=True)
class Kit:
    name: str
    source: str
    data: dict
    rules: dict
    layers: dict
    labels: dict
    pins: dict
    missing: tuple = ()

    def __getattr__(self, key):
        data = object.__getattribute__(self, "data")
        if key in data and not isinstance(data[key], dict):
            return data[key]
        raise AttributeError(key)

    @property
    def devices(self):
        return self.data["devices"]

    @property
    def models(self):
        return self.data["models"]

    def require(self, section):
        if section in self.missing:
            raise KitError(f"{self.source}: kit {self.name} has no {section} yet; the file lists them as missing")

    def rule(self, name):
        self.require("rules")
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"{self.source}: the code asked for rule '{name}', which the loader does not know") from None

    def path(self, key):
        text = _lookup(self.data, key)
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        return Path(text.replace("$PDK_ROOT", pdk_root))

    def snap(self, value):
        step = self.grid
        return round(round(value / step) * step, 6)

    def snap_up(self, value):
        step = self.grid
        return round(math.ceil(value / step - 1e-6) * step, 6)


def load_kit(name, directory=KIT_DIR):
    directory = Path(directory)
    path = directory / f"{name}.toml"
    if not path.is_file():
        names = ", ".join(known_kits(directory)) or "none"
        raise KitError(f"unknown kit '{name}'; the known kits are: {names}")
    source = str(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{source}: not readable as TOML ({error})") from None

    for key, kind in SCALARS.items():
        _check_value(source, key, _lookup(data, key), kind)
    for device, keys in DEVICE_KEYS.items():
        for key, kind in keys.items():
            dotted = f"devices.{device}.{key}"
            _check_value(source, dotted, _lookup(data, dotted), kind)
    if data["name"] != name:
        raise KitError(f"{source}: entry 'name' is '{data['name']}', not '{name}'")
    if data["grid"] <= 0 or data["supply"] <= 0:
        raise KitError(f"{source}: entries 'grid' and 'supply' must be positive")

    missing = data.get("missing", [])
    if not isinstance(missing, list) or any(item not in SECTIONS_THAT_MAY_WAIT for item in missing):
        raise KitError(f"{source}: entry 'missing' must list some of {', '.join(SECTIONS_THAT_MAY_WAIT)}, not {missing!r}")

    def pairs(section, keys):
        if section in missing:
            return {}
        return {key: _check_layer(source, f"{section}.{key}", _lookup(data, f"{section}.{key}")) for key in keys}

    layers = pairs("layers", LAYERS)
    labels = pairs("labels", METALS)
    pins = pairs("pins", METALS)

    rules = {}
    if "rules" not in missing:
        table = data.get("rules")
        if not isinstance(table, dict):
            raise KitError(f"{source}: missing entry 'rules'")
        for key in RULES:
            value = _check_value(source, f"rules.{key}", table.get(key), float)
            if value <= 0:
                raise KitError(f"{source}: entry 'rules.{key}' must be positive, not {value!r}")
            rules[key] = value
    if "layers" not in missing:
        for device in ("nmos", "pmos"):
            for key in ("implant", "well"):
                layer = data["devices"][device][key]
                if layer and layer not in layers:
                    raise KitError(f"{source}: entry 'devices.{device}.{key}' names no layer: {layer!r}")
        for key in ("bottom", "top", "cut"):
            if data["devices"]["mim"][key] not in layers:
                raise KitError(f"{source}: entry 'devices.mim.{key}' names no layer")

    return Kit(name=name, source=source, data=data, rules=rules, layers=layers, labels=labels, pins=pins,
               missing=tuple(missing))
