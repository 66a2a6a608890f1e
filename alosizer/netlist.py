from dataclasses import dataclass, field

MOS_PINS = ("d", "g", "s", "b")
CAP_PINS = ("c0", "c1")


@dataclass
class Device:
    name: str
    kind: str
    pins: dict
    params: dict

    def __post_init__(self):
        expected = CAP_PINS if self.kind == "mim" else MOS_PINS
        if self.kind not in ("nmos", "pmos", "mim"):
            raise ValueError(f"device {self.name}: unknown kind {self.kind!r}")
        if tuple(self.pins) != expected:
            raise ValueError(f"device {self.name}: pins must be {expected}, not {tuple(self.pins)}")


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def port_names(self):
        return [name for name, _ in self.ports]

    def nets(self):
        found = []
        for device in self.devices:
            for net in device.pins.values():
                if net not in found:
                    found.append(net)
        return found

    def check(self):
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise ValueError(f"cell {self.name}: repeated device names")
        nets = set(self.nets())
        for port in self.port_names():
            if port not in nets:
                raise ValueError(f"cell {self.name}: port {port} reaches no device")
        return self
