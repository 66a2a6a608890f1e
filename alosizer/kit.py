import math
import os
import string
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"

SCALARS = {
    "name": str, "signoff_kit": str, "pdk": str, "supply": float, "grid": float,
    "vicm": float, "vcm": float,
    "models.lib": str, "models.typical": str, "models.slow": str, "models.fast": str,
    "models.mismatch": str, "models.spiceinit": str, "xschem.rc": str, "xschem.symbols": str,
}
DEVICE_KEYS = {
    "nmos": {"model": str, "symbol": str},
    "pmos": {"model": str, "symbol": str},
    "mim": {"model": str, "symbol": str, "density_ff_um2": float, "perimeter_ff_um": float,
            "bottom": str, "mim": str, "cut": str, "top": str},
}
# a second MIM, stacked over the first in one footprint where the kit has one, whose bottom plate is
# the first MIM's top metal
OPTIONAL_DEVICE_KEYS = {
    "mim_upper": {"model": str, "symbol": str, "density_ff_um2": float, "perimeter_ff_um": float,
                  "bottom": str, "mim": str, "cut": str, "top": str},
}
MOS_LAYER_LISTS = ("implant", "tap_implant", "well")
# the schematic's instance attributes of each device, written from its sizes by the kit's own names
# and units; every field must be used once
ATTRIBUTE_FIELDS = {"nmos": ("W", "L", "nf", "mult"), "pmos": ("W", "L", "nf", "mult"),
                    "mim": ("W", "L", "MF"), "mim_upper": ("W", "L", "MF")}
MIM_LAYERS = ("bottom", "mim", "cut", "top")

ROLES = ("diffusion", "tap_diffusion", "gate", "poly_contact_marker")
ROLES_THAT_MAY_BE_EMPTY = ("poly_contact_marker",)

# meaning -> what the kit's rule limits
RULES = {
    "diffusion_width": "diffusion and tap width",
    "gate_length": "poly width, the shortest gate",
    "poly_space": "poly spacing",
    "gate_extension": "diffusion extension past a gate",
    "poly_endcap": "poly extension past diffusion",
    "contact_diffusion_enclosure": "diffusion enclosure of a contact",
    "contact_diffusion_end_enclosure": "diffusion enclosure of a contact, one direction",
    "contact_tap_enclosure": "tap enclosure of a contact, one direction",
    "contact_poly_enclosure": "poly enclosure of a contact",
    "contact_poly_end_enclosure": "poly enclosure of a contact, one direction",
    "contact_gate_space": "diffusion contact to gate",
    "poly_contact_diffusion_space": "poly contact to diffusion",
    "poly_contact_implant_space": "poly contact to a diffusion implant",
    "poly_contact_marker_enclosure": "marker enclosure of a poly contact",
    "poly_contact_marker_width": "marker width",
    "implant_enclosure": "implant enclosure of diffusion and tap",
    "well_enclosure": "well enclosure of its diffusion and tap",
    "mim_width": "MIM width",
    "mim_space": "MIM spacing on separate bottom plates",
    "mim_bottom_enclosure": "bottom plate enclosure of the MIM",
    "mim_bottom_space": "MIM spacing to an unrelated plate metal",
    "mim_cut_size": "MIM via size",
    "mim_cut_enclosure": "MIM enclosure of its via",
    "mim_side_max": "longest side of a MIM unit",
}
# rules of the upper MIM, required when the kit has one and refused otherwise
MIM_UPPER_RULES = {
    "mim_upper_width": "upper MIM width",
    "mim_upper_space": "upper MIM spacing on separate bottom plates",
    "mim_upper_bottom_enclosure": "bottom plate enclosure of the upper MIM",
    "mim_upper_bottom_space": "upper MIM spacing to an unrelated bottom-plate metal",
    "mim_upper_cut_enclosure": "upper MIM enclosure of its via",
    "mim_upper_lower_cut_space": "upper MIM spacing to the lower MIM's via",
    "mim_stack_side_max": "longest side of either MIM of a stacked unit",
}
RULES_THAT_MAY_BE_ZERO = ("poly_contact_marker_enclosure", "poly_contact_marker_width",
                          "poly_contact_implant_space")

LEVEL_RULES = ("cut_size", "cut_space", "enclosure", "end_enclosure", "width", "space", "area")
LEVEL_BELOW_RULES = ("below_enclosure", "below_end_enclosure")
LEVEL_ZERO_ALLOWED = ("enclosure", "end_enclosure", "below_enclosure", "below_end_enclosure")

DRAWING = (
    "track_width", "track_pitch", "column_width", "column_pitch", "ring_clearance",
    "source_drain_clearance", "gate_clearance", "stripe_clearance",
    "mim_bus_width", "mim_spine_width", "mim_tab_width", "mim_tab_overlap", "mim_cut_gap", "mim_margin",
)

SECTIONS_THAT_MAY_WAIT = ("roles", "layers", "labels", "pins", "rules", "contact_stack", "metal_stack", "drawing")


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


def _check_rule(source, key, value, zero_allowed=False):
    """A rule is { um = value, rule = "foundry name" }, or um2 for an area."""
    if value is None:
        raise KitError(f"{source}: missing entry '{key}'")
    unit = "um2" if key.endswith("area") else "um"
    if not isinstance(value, dict) or set(value) != {unit, "rule"}:
        raise KitError(f"{source}: entry '{key}' must be {{ {unit} = number, rule = \"name\" }}, not {value!r}")
    number = _check_value(source, f"{key}.{unit}", value[unit], float)
    name = _check_value(source, f"{key}.rule", value["rule"], str)
    if not name.strip():
        raise KitError(f"{source}: entry '{key}.rule' must name the kit's rule")
    if number < 0 or (number == 0 and not zero_allowed):
        raise KitError(f"{source}: entry '{key}' must be {'at least zero' if zero_allowed else 'positive'}, "
                       f"not {number!r}")
    return Rule(number, name)


def _check_attributes(source, device, value):
    dotted = f"devices.{device}.attributes"
    if value is None:
        raise KitError(f"{source}: missing entry '{dotted}'")
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise KitError(f"{source}: entry '{dotted}' must be a list of attribute templates, not {value!r}")
    fields = []
    for item in value:
        try:
            fields += [field for _, field, _, _ in string.Formatter().parse(item) if field is not None]
        except ValueError as error:
            raise KitError(f"{source}: entry '{dotted}' has a garbled template {item!r} ({error})") from None
    wanted = ATTRIBUTE_FIELDS[device]
    if sorted(fields) != sorted(wanted):
        raise KitError(f"{source}: entry '{dotted}' must use each of {', '.join(wanted)} once, not {fields}")


def _check_stated(source, table, key, stated, where):
    """An empty layer role must carry a statement of why the kit has none."""
    reasons = table.get("none", {})
    if not isinstance(reasons, dict):
        raise KitError(f"{source}: entry '{where}.none' must be a table of reasons")
    reason = reasons.get(key)
    if stated:
        if not isinstance(reason, str) or not reason.strip():
            raise KitError(f"{source}: entry '{where}.{key}' is empty; state why the kit has none "
                           f"in '{where}.none.{key}'")
    elif reason is not None:
        raise KitError(f"{source}: entry '{where}.none.{key}' gives a reason for a layer that is there")


@dataclass(frozen=True)
class Rule:
    value: float
    name: str


@dataclass(frozen=True)
class Level:
    """One cut and the conductor above it; below_* are the lower conductor's enclosure of the cut."""
    cut: str
    metal: str
    rules: dict

    def __getattr__(self, key):
        rules = object.__getattribute__(self, "rules")
        if key in rules:
            return rules[key].value
        raise AttributeError(key)


@dataclass(frozen=True)
class Kit:
    name: str
    source: str
    data: dict
    rules: dict
    layers: dict
    labels: dict
    pins: dict
    roles: dict
    contacts: tuple
    metals: tuple
    drawing: dict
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

    def require(self, *sections):
        for section in sections:
            if section in self.missing:
                raise KitError(f"{self.source}: kit {self.name} has no {section} yet; the file lists them as missing")

    def rule(self, meaning):
        self.require("rules")
        if meaning in MIM_UPPER_RULES and meaning not in self.rules:
            raise KitError(f"{self.source}: kit {self.name} has no upper MIM (devices.mim_upper), "
                           f"so no rule '{meaning}'")
        try:
            return self.rules[meaning].value
        except KeyError:
            raise KitError(f"{self.source}: the code asked for rule '{meaning}', which the loader does not know") from None

    def rule_name(self, meaning):
        self.rule(meaning)
        return self.rules[meaning].name

    def role(self, name):
        self.require("roles")
        if name not in self.roles:
            raise KitError(f"{self.source}: the code asked for role '{name}', which the loader does not know")
        return self.roles[name]

    @property
    def mim_upper(self):
        if "mim_upper" not in self.devices:
            raise KitError(f"{self.source}: kit {self.name} has no upper MIM (devices.mim_upper)")
        return self.devices["mim_upper"]

    def layer_list(self, device, key):
        if device not in ("nmos", "pmos") or key not in MOS_LAYER_LISTS:
            raise KitError(f"{self.source}: the code asked for '{key}' of '{device}', which the loader does not know")
        return list(self.devices[device][key])

    @property
    def first_metal(self):
        self.require("contact_stack")
        return self.contacts[-1].metal

    def routing(self, step):
        """The conductor `step` levels above the first metal (0 is the first metal itself)."""
        self.require("contact_stack", "metal_stack")
        if step == 0:
            return self.contacts[-1]
        if not 0 < step <= len(self.metals):
            raise KitError(f"{self.source}: kit {self.name} has {len(self.metals)} metals above the first, "
                           f"not {step}")
        return self.metals[step - 1]

    def level(self, metal):
        self.require("contact_stack", "metal_stack")
        for level in self.contacts + self.metals:
            if level.metal == metal:
                return level
        raise KitError(f"{self.source}: no level of the kit's stacks is '{metal}'")

    def choice(self, key):
        self.require("drawing")
        if key not in self.drawing:
            raise KitError(f"{self.source}: the code asked for drawing entry '{key}', which the loader does not know")
        return self.drawing[key]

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


def _stack(source, data, section, first_touches_diffusion):
    table = data.get(section)
    if not isinstance(table, list) or not table or not all(isinstance(item, dict) for item in table):
        raise KitError(f"{source}: entry '{section}' must be a list of levels, lowest first")
    levels = []
    for index, item in enumerate(table):
        where = f"{section}[{index}]"
        below = () if (index == 0 and first_touches_diffusion) else LEVEL_BELOW_RULES
        known = {"cut", "metal"} | set(LEVEL_RULES) | set(below)
        for key in item:
            if key not in known:
                raise KitError(f"{source}: entry '{where}.{key}' is not a level entry")
        cut = _check_value(source, f"{where}.cut", item.get("cut"), str)
        metal = _check_value(source, f"{where}.metal", item.get("metal"), str)
        rules = {key: _check_rule(source, f"{where}.{key}", item.get(key), key in LEVEL_ZERO_ALLOWED)
                 for key in LEVEL_RULES + below}
        levels.append(Level(cut, metal, rules))
    return tuple(levels)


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
    # the optional devices are checked once the required ones have shown that devices exists
    optional = []
    for device, keys in [*DEVICE_KEYS.items(), *OPTIONAL_DEVICE_KEYS.items()]:
        if device in OPTIONAL_DEVICE_KEYS:
            if device not in data["devices"]:
                continue
            optional.append(device)
        for key, kind in keys.items():
            dotted = f"devices.{device}.{key}"
            value = _check_value(source, dotted, _lookup(data, dotted), kind)
            if key in MIM_LAYERS and not value:
                raise KitError(f"{source}: entry '{dotted}' must name a layer")
    devices = data["devices"]
    for device in ("nmos", "pmos"):
        multiplier = data["devices"][device].get("mismatch_multiplier")
        if multiplier is not None and (not isinstance(multiplier, str) or not multiplier.isidentifier()):
            raise KitError(f"{source}: entry 'devices.{device}.mismatch_multiplier' must name an instance "
                           f"parameter, not {multiplier!r}")
    for device in ["nmos", "pmos", "mim"] + optional:
        _check_attributes(source, device, devices[device].get("attributes"))
    if data["name"] != name:
        raise KitError(f"{source}: entry 'name' is '{data['name']}', not '{name}'")
    if data["grid"] <= 0 or data["supply"] <= 0:
        raise KitError(f"{source}: entries 'grid' and 'supply' must be positive")

    missing = data.get("missing", [])
    if not isinstance(missing, list) or any(item not in SECTIONS_THAT_MAY_WAIT for item in missing):
        raise KitError(f"{source}: entry 'missing' must list some of {', '.join(SECTIONS_THAT_MAY_WAIT)}, not {missing!r}")

    # layer lists of each transistor type
    named = []
    for device in ("nmos", "pmos"):
        table = data["devices"][device]
        for key in MOS_LAYER_LISTS:
            dotted = f"devices.{device}.{key}"
            value = table.get(key)
            if value is None:
                raise KitError(f"{source}: missing entry '{dotted}'")
            if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
                raise KitError(f"{source}: entry '{dotted}' must be a list of layer names, not {value!r}")
            _check_stated(source, table, key, not value, f"devices.{device}")
            named += [(dotted, item) for item in value]
    for device in ["mim"] + optional:
        named += [(f"devices.{device}.{key}", devices[device][key]) for key in MIM_LAYERS]

    roles = {}
    if "roles" not in missing:
        table = data.get("roles")
        if not isinstance(table, dict):
            raise KitError(f"{source}: missing entry 'roles'")
        for key in table:
            if key not in ROLES and key != "none":
                raise KitError(f"{source}: entry 'roles.{key}' is not a role the drawing uses")
        for key in ROLES:
            value = _check_value(source, f"roles.{key}", table.get(key), str)
            if not value and key not in ROLES_THAT_MAY_BE_EMPTY:
                raise KitError(f"{source}: entry 'roles.{key}' must name a layer")
            if key in ROLES_THAT_MAY_BE_EMPTY:
                _check_stated(source, table, key, not value, "roles")
            roles[key] = value
            if value:
                named.append((f"roles.{key}", value))

    contacts = metals = ()
    if "contact_stack" not in missing:
        contacts = _stack(source, data, "contact_stack", True)
    if "metal_stack" not in missing:
        metals = _stack(source, data, "metal_stack", False)
    for section, levels in (("contact_stack", contacts), ("metal_stack", metals)):
        for index, level in enumerate(levels):
            named += [(f"{section}[{index}].cut", level.cut), (f"{section}[{index}].metal", level.metal)]
    conductors = [level.metal for level in contacts + metals]
    if contacts and metals:
        mim = data["devices"]["mim"]
        if mim["bottom"] not in conductors or mim["top"] not in conductors:
            raise KitError(f"{source}: entries 'devices.mim.bottom' and 'devices.mim.top' must be metals of the stacks")
        if conductors.index(mim["top"]) != conductors.index(mim["bottom"]) + 1:
            raise KitError(f"{source}: entry 'devices.mim.top' must be the metal right above 'devices.mim.bottom'")
        upper = devices.get("mim_upper")
        if upper is not None:
            if upper["bottom"] != mim["top"]:
                raise KitError(f"{source}: entry 'devices.mim_upper.bottom' must be the metal of 'devices.mim.top', "
                               f"which the stacked MIMs share")
            if upper["top"] not in conductors or conductors.index(upper["top"]) != conductors.index(upper["bottom"]) + 1:
                raise KitError(f"{source}: entry 'devices.mim_upper.top' must be the metal right above "
                               f"'devices.mim_upper.bottom'")

    layers = {}
    if "layers" not in missing:
        table = data.get("layers")
        if not isinstance(table, dict):
            raise KitError(f"{source}: missing entry 'layers'")
        layers = {key: _check_layer(source, f"layers.{key}", value) for key, value in table.items()}
        for dotted, layer in named:
            if layer not in layers:
                raise KitError(f"{source}: entry '{dotted}' names no layer: {layer!r}")

    def purposes(section):
        if section in missing:
            return {}
        if not contacts or not metals:
            raise KitError(f"{source}: entry '{section}' needs both stacks, which the file lists as missing")
        return {metal: _check_layer(source, f"{section}.{metal}", _lookup(data, f"{section}.{metal}"))
                for metal in conductors}

    labels = purposes("labels")
    pins = purposes("pins")

    rules = {}
    if "rules" not in missing:
        table = data.get("rules")
        if not isinstance(table, dict):
            raise KitError(f"{source}: missing entry 'rules'")
        known = dict(RULES)
        if "mim_upper" in devices:
            known.update(MIM_UPPER_RULES)
        for key in table:
            if key not in known:
                raise KitError(f"{source}: entry 'rules.{key}' is not a rule the drawing uses")
        for key, meaning in known.items():
            if key not in table:
                raise KitError(f"{source}: missing entry 'rules.{key}' ({meaning})")
            rules[key] = _check_rule(source, f"rules.{key}", table[key], key in RULES_THAT_MAY_BE_ZERO)
        marker_rules = ("poly_contact_marker_enclosure", "poly_contact_marker_width")
        if roles.get("poly_contact_marker") and any(rules[key].value == 0 for key in marker_rules):
            raise KitError(f"{source}: the poly contact marker needs a positive width and enclosure")

    drawing = {}
    if "drawing" not in missing:
        table = data.get("drawing")
        if not isinstance(table, dict):
            raise KitError(f"{source}: missing entry 'drawing'")
        for key in table:
            if key not in DRAWING:
                raise KitError(f"{source}: entry 'drawing.{key}' is not a drawing entry")
        for key in DRAWING:
            value = _check_value(source, f"drawing.{key}", table.get(key), float)
            if value <= 0:
                raise KitError(f"{source}: entry 'drawing.{key}' must be positive, not {value!r}")
            drawing[key] = value

    return Kit(name=name, source=source, data=data, rules=rules, layers=layers, labels=labels, pins=pins,
               roles=roles, contacts=contacts, metals=metals, drawing=drawing, missing=tuple(missing))
