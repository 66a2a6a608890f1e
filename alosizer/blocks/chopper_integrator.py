from ..netlist import Cell, Device

PORTS = [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
         ("clk", "in"), ("ibias", "inout"), ("vcm", "in")]

# role -> (kind, bulk); bulk None means the device's own source
ROLES = {
    "switch_in": ("nmos", "vss"),
    "pair": ("pmos", None),
    "tail": ("pmos", "vdd"),
    "sink": ("nmos", "vss"),
    "sink_cascode": ("nmos", "vss"),
    "switch_n": ("nmos", "vss"),
    "cascode_n": ("nmos", "vss"),
    "cascode_p": ("pmos", "vdd"),
    "switch_p": ("pmos", "vdd"),
    "load_cascode": ("pmos", "vdd"),
    "load": ("pmos", "vdd"),
    "cmfb_pair": ("nmos", "vss"),
    "cmfb_tail": ("nmos", "vss"),
    "cmfb_degeneration": ("nmos", "vss"),
    "cmfb_diode": ("pmos", "vdd"),
    "mirror_n": ("nmos", "vss"),
    "mirror_p": ("pmos", "vdd"),
    "bias_n": ("nmos", "vss"),
    "bias_p": ("pmos", "vdd"),
    "logic_n": ("nmos", "vss"),
    "logic_p": ("pmos", "vdd"),
}


def _mos(name, role, d, g, s, size, bulk=None):
    kind, default_bulk = ROLES[role]
    b = bulk or default_bulk or s
    params = {"W": size["w"], "L": size["l"], "nf": 1, "mult": size.get("mult", 1)}
    device = Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, params)
    device.role = role
    return device


def _chopper(prefix, role, size, a, straight, crossed, phases):
    """Four switches: phase one joins a to straight, phase two joins a to crossed."""
    one, two = phases
    (ap, an), (sp, sn), (cp, cn) = a, straight, crossed
    return [
        _mos(f"{prefix}1", role, sp, one, ap, size),
        _mos(f"{prefix}2", role, sn, one, an, size),
        _mos(f"{prefix}3", role, cp, two, ap, size),
        _mos(f"{prefix}4", role, cn, two, an, size),
    ]


def _inverter(name, source, out, sizes):
    return [_mos(f"{name}n", "logic_n", out, source, "vss", sizes["logic_n"]),
            _mos(f"{name}p", "logic_p", out, source, "vdd", sizes["logic_p"])]


def _transmission(name, a, b, gate_n, gate_p, sizes):
    return [_mos(f"{name}n", "logic_n", b, gate_n, a, sizes["logic_n"]),
            _mos(f"{name}p", "logic_p", b, gate_p, a, sizes["logic_p"])]


def _nor(name, in1, in2, out, sizes):
    middle = f"{name}_x"
    return [_mos(f"{name}n1", "logic_n", out, in1, "vss", sizes["logic_n"]),
            _mos(f"{name}n2", "logic_n", out, in2, "vss", sizes["logic_n"]),
            _mos(f"{name}p1", "logic_p", middle, in1, "vdd", sizes["logic_p"]),
            _mos(f"{name}p2", "logic_p", out, in2, middle, sizes["logic_p"])]


def clock_generator(sizes):
    """Divide-by-two on the rising edge of clk and two non-overlapping phases with their complements.

    The flip-flop's master and slave take two non-overlapping phases of their own (clm while clk is low,
    cls while it is high), so that with fast clk edges the two are never open together: with clk and a
    one-inverter complement, a slow edge left both open for a moment and one mismatch sample toggled twice
    on an edge.
    """
    # two inverters square the edge of clk before the phases are drawn from it
    devices = _inverter("XI0", "clk", "clkb", sizes)
    devices += _inverter("XI9", "clkb", "clkd", sizes)
    devices += _inverter("XI10", "clkd", "clke", sizes)
    # cross-coupled nor gates: each phase rises only once the other's buffered true line has fallen
    devices += _nor("XG3", "clkd", "cls", "n3", sizes)
    devices += _nor("XG4", "clke", "clm", "n4", sizes)
    devices += _inverter("XI11", "n3", "clmb", sizes)
    devices += _inverter("XI12", "clmb", "clm", sizes)
    devices += _inverter("XI13", "n4", "clsb", sizes)
    devices += _inverter("XI14", "clsb", "cls", sizes)
    # master open while clk is low, slave while it is high, so q toggles on the rising edge
    devices += _transmission("XT1", "qb", "m1", "clm", "clmb", sizes)
    devices += _inverter("XI1", "m1", "m2", sizes)
    devices += _inverter("XI2", "m2", "m3", sizes)
    devices += _transmission("XT2", "m3", "m1", "clmb", "clm", sizes)
    devices += _transmission("XT3", "m2", "qb", "cls", "clsb", sizes)
    devices += _inverter("XI3", "qb", "q", sizes)
    devices += _inverter("XI4", "q", "s3", sizes)
    devices += _transmission("XT4", "s3", "qb", "clsb", "cls", sizes)
    # cross-coupled nor gates with two inverters of delay in each feedback path
    devices += _nor("XG1", "qb", "ph2", "n1", sizes)
    devices += _nor("XG2", "q", "ph1", "n2", sizes)
    delay = dict(sizes, logic_n=sizes["delay_n"], logic_p=sizes["delay_p"])
    devices += _inverter("XI5", "n1", "ph1b", delay)
    devices += _inverter("XI6", "ph1b", "ph1", sizes)
    devices += _inverter("XI7", "n2", "ph2b", delay)
    devices += _inverter("XI8", "ph2b", "ph2", sizes)
    return devices


def integrator_cell(sizes, name="chopper_integrator"):
    """The chopped folded-cascode integrator from a size per role.

    sizes maps each role of ROLES (and delay_n, delay_p, c_int, c_cm) to {w, l, mult}; the capacitors
    to {w, l, mult} of MIM units.
    """
    s = sizes
    devices = []

    # input chopper: phase one takes inp to the gate of pair side a
    devices += _chopper("MI", "switch_in", s["switch_in"], ("inp", "inn"), ("ga", "gb"), ("gb", "ga"),
                        ("ph1", "ph2"))

    # pair in its own well on the tail, so its threshold carries no body effect
    devices += [_mos("MINA", "pair", "fa", "ga", "tail", s["pair"]),
                _mos("MINB", "pair", "fb", "gb", "tail", s["pair"]),
                _mos("MT", "tail", "tail", "vbp", "vdd", s["tail"])]

    # cascoded sinks below the nmos output chopper
    devices += [_mos("MSA", "sink", "sa", "ibias", "vss", s["sink"]),
                _mos("MSB", "sink", "sb", "ibias", "vss", s["sink"]),
                _mos("MKA", "sink_cascode", "fa", "vbn2", "sa", s["sink_cascode"]),
                _mos("MKB", "sink_cascode", "fb", "vbn2", "sb", s["sink_cascode"])]

    # a rising gate a lowers the current of side a and so raises the folded current there: in phase
    # one, side a feeds the cascode of outn and side b that of outp
    devices += _chopper("MN", "switch_n", s["switch_n"], ("fa", "fb"), ("nn", "np"), ("np", "nn"),
                        ("ph1", "ph2"))
    devices += [_mos("MCN", "cascode_n", "outn", "vcn", "nn", s["cascode_n"]),
                _mos("MCP", "cascode_n", "outp", "vcn", "np", s["cascode_n"]),
                _mos("MDN", "cascode_p", "outn", "vcp", "pn", s["cascode_p"]),
                _mos("MDP", "cascode_p", "outp", "vcp", "pp", s["cascode_p"])]
    devices += _chopper("MP", "switch_p", s["switch_p"], ("la", "lb"), ("pn", "pp"), ("pp", "pn"),
                        ("ph1b", "ph2b"))
    devices += [_mos("MLA", "load_cascode", "la", "vbp2", "qa", s["load_cascode"]),
                _mos("MLB", "load_cascode", "lb", "vbp2", "qb_load", s["load_cascode"]),
                _mos("MRA", "load", "qa", "vcmfb", "vdd", s["load"]),
                _mos("MRB", "load", "qb_load", "vcmfb", "vdd", s["load"])]

    # common-mode feedback: two nmos pairs, each side on its own tail and the sides joined by a triode
    # resistor, so each pair stays linear over the whole output swing; the vcm sides feed the loads'
    # diode, so a rising output common mode lowers the load current
    for pair, (sense, left, right) in enumerate((("outp", "e1", "e2"), ("outn", "e3", "e4"))):
        first = 2 * pair + 1
        devices += [_mos(f"MQ{first}", "cmfb_pair", "vcmx", sense, left, s["cmfb_pair"]),
                    _mos(f"MQ{first + 1}", "cmfb_pair", "vcmfb", "vcm", right, s["cmfb_pair"]),
                    _mos(f"MQT{first}", "cmfb_tail", left, "ibias", "vss", s["cmfb_tail"]),
                    _mos(f"MQT{first + 1}", "cmfb_tail", right, "ibias", "vss", s["cmfb_tail"])]
        count = s["cmfb_degeneration"]["stack"]
        nodes = [left] + [f"{left}_{index}" for index in range(1, count)] + [right]
        devices += [_mos(f"MQR{pair + 1}_{index}", "cmfb_degeneration", nodes[index], "vdd", nodes[index + 1],
                         s["cmfb_degeneration"]) for index in range(count)]
    devices += [_mos("MQD", "cmfb_diode", "vcmfb", "vcmfb", "vdd", s["cmfb_diode"]),
                _mos("MQE", "cmfb_diode", "vcmx", "vcmx", "vdd", s["cmfb_diode"])]

    # bias: ibias into the nmos diode, a pmos diode for the tail, one diode per cascode gate
    devices += [_mos("MB0", "mirror_n", "ibias", "ibias", "vss", s["mirror_n_diode"]),
                _mos("MB1", "mirror_n", "vbp", "ibias", "vss", s["mirror_n_vbp"]),
                _mos("MB2", "mirror_p", "vbp", "vbp", "vdd", s["mirror_p_diode"]),
                _mos("MB3", "mirror_p", "vbn2", "vbp", "vdd", s["mirror_p_vbn2"]),
                _mos("MB4", "bias_n", "vbn2", "vbn2", "vss", s["bias_vbn2"]),
                _mos("MB5", "mirror_p", "vcn", "vbp", "vdd", s["mirror_p_vcn"]),
                _mos("MB6", "bias_n", "vcn", "vcn", "vss", s["bias_vcn"]),
                _mos("MB7", "mirror_n", "vbp2", "ibias", "vss", s["mirror_n_vbp2"]),
                _mos("MB8", "bias_p", "vbp2", "vbp2", "vdd", s["bias_vbp2"]),
                _mos("MB9", "mirror_n", "vcp", "ibias", "vss", s["mirror_n_vcp"]),
                _mos("MB10", "bias_p", "vcp", "vcp", "vdd", s["bias_vcp"])]

    devices += clock_generator(s)

    # integrating capacitor in two antiparallel halves, and one common-mode capacitor per output
    c_int, c_cm = s["c_int"], s["c_cm"]
    for device_name, top, bottom, size in (("CIA", "outp", "outn", c_int), ("CIB", "outn", "outp", c_int),
                                           ("CCP", "outp", "vss", c_cm), ("CCN", "outn", "vss", c_cm)):
        devices.append(Device(device_name, "mim", {"c0": top, "c1": bottom},
                              {"W": size["w"], "L": size["l"], "MF": size["mult"]}))
    return Cell(name=name, ports=list(PORTS), devices=devices).check()


def spice_subckt(cell, kit):
    """A plain subcircuit of the cell with the kit's models, for the sizer's own checks."""
    lines = [f".subckt {cell.name} " + " ".join(cell.port_names())]
    for device in cell.devices:
        model = kit.devices[device.kind]["model"]
        p = device.params
        if device.kind == "mim":
            lines.append(f"X{device.name} {device.pins['c0']} {device.pins['c1']} {model} "
                         f"w={p['W']} l={p['L']} m={p['MF']}")
        else:
            pins = device.pins
            lines.append(f"X{device.name} {pins['d']} {pins['g']} {pins['s']} {pins['b']} {model} "
                         f"w={p['W']} l={p['L']} nf=1 m={p['mult']}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
