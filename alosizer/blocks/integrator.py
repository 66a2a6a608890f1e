from ..layout.primitives import mim_stack_check, mim_stack_strip
from ..netlist import Cell, Device

# hand estimates until the sizer exists: one ngspice operating point of the kit's pfet at
# L = 4 um and W = 256 um gave gm = 43 uS at 2.45 uA (gm/ID 17.4)
INPUT_PAIR = {"finger_w": 16.0, "l": 4.0, "fingers": 16}
CHOPPER_SWITCH = {"finger_w": 2.0, "l": 0.5}
CINT_HALF_PF = 10.0
CINT_UNITS_PER_HALF = 6
# twice the single MIM's half in the same number of units
CINT_STACK_HALF_PF = 20.0


def mos_params(finger_w, l, fingers):
    return {"W": finger_w, "L": l, "nf": 1, "mult": fingers}


def input_pair():
    size = mos_params(INPUT_PAIR["finger_w"], INPUT_PAIR["l"], INPUT_PAIR["fingers"])
    # the layout's dummies, one at each end of both rows, off and with both diffusions on tail
    dummy = mos_params(INPUT_PAIR["finger_w"], INPUT_PAIR["l"], 4)
    return Cell(
        name="input_pair",
        ports=[("gp", "in"), ("gn", "in"), ("dp", "inout"), ("dn", "inout"),
               ("tail", "inout"), ("vdd", "inout")],
        devices=[
            Device("MA", "pmos", {"d": "dp", "g": "gp", "s": "tail", "b": "vdd"}, dict(size)),
            Device("MB", "pmos", {"d": "dn", "g": "gn", "s": "tail", "b": "vdd"}, dict(size)),
            Device("MD", "pmos", {"d": "tail", "g": "vdd", "s": "tail", "b": "vdd"}, dummy),
        ],
    ).check()


def chopper():
    size = mos_params(CHOPPER_SWITCH["finger_w"], CHOPPER_SWITCH["l"], 1)
    switches = [("M1", "bp", "ph1", "ap"), ("M2", "bn", "ph1", "an"),
                ("M3", "bn", "ph2", "ap"), ("M4", "bp", "ph2", "an")]
    # the layout's dummies, one at each end of both strips, off and with both diffusions on ap or an
    dummy = mos_params(CHOPPER_SWITCH["finger_w"], CHOPPER_SWITCH["l"], 2)
    dummies = [("MD1", "ap"), ("MD2", "an")]
    return Cell(
        name="chopper",
        ports=[("ap", "inout"), ("an", "inout"), ("bp", "inout"), ("bn", "inout"),
               ("ph1", "in"), ("ph2", "in"), ("vss", "inout")],
        devices=[Device(name, "nmos", {"d": d, "g": g, "s": s, "b": "vss"}, dict(size))
                 for name, d, g, s in switches]
        + [Device(name, "nmos", {"d": net, "g": "vss", "s": net, "b": "vss"}, dict(dummy))
           for name, net in dummies],
    ).check()


def mim_unit_side(kit, capacitance_pf, units):
    """Side of a square unit whose units add up to the capacitance."""
    mim = kit.devices["mim"]
    area = mim["density_ff_um2"]
    edge = 4 * mim["perimeter_ff_um"]
    target = capacitance_pf * 1000.0 / units
    side = (-edge + (edge * edge + 4 * area * target) ** 0.5) / (2 * area)
    side = kit.snap(side)
    if side > kit.rule("mim_side_max"):
        raise ValueError(f"a unit of {side} um is larger than the kit's {kit.rule('mim_side_max')} um "
                         f"({kit.rule_name('mim_side_max')})")
    return side


def mim_cint(kit):
    side = mim_unit_side(kit, CINT_HALF_PF, CINT_UNITS_PER_HALF)
    size = {"W": side, "L": side, "MF": CINT_UNITS_PER_HALF}
    return Cell(
        name="mim_cint",
        ports=[("outp", "inout"), ("outn", "inout")],
        devices=[
            Device("CA", "mim", {"c0": "outp", "c1": "outn"}, dict(size)),
            Device("CB", "mim", {"c0": "outn", "c1": "outp"}, dict(size)),
        ],
    ).check()


def mim_stack_side(kit, capacitance_pf, units):
    """Side of the upper MIM of a stacked unit whose units add up to the capacitance, both MIMs counted.

    The lower MIM is as wide and runs past the upper one by the strip of its vias.
    """
    lower, upper = kit.devices["mim"], kit.mim_upper
    strip = mim_stack_strip(kit)
    area = lower["density_ff_um2"] + upper["density_ff_um2"]
    edge = lower["density_ff_um2"] * strip + 4 * lower["perimeter_ff_um"] + 4 * upper["perimeter_ff_um"]
    constant = 2 * lower["perimeter_ff_um"] * strip - capacitance_pf * 1000.0 / units
    side = kit.snap((-edge + (edge * edge - 4 * area * constant) ** 0.5) / (2 * area))
    mim_stack_check(kit, side)
    return side


def mim_cint_stack(kit):
    side = mim_stack_side(kit, CINT_STACK_HALF_PF, CINT_UNITS_PER_HALF)
    lower = {"W": side, "L": round(side + mim_stack_strip(kit), 6), "MF": CINT_UNITS_PER_HALF}
    upper = {"W": side, "L": side, "MF": CINT_UNITS_PER_HALF, "device": "mim_upper"}
    # in each half the middle metal is one plate and the outer metals the other
    return Cell(
        name="mim_cint_stack",
        ports=[("outp", "inout"), ("outn", "inout")],
        devices=[
            Device("CA1", "mim", {"c0": "outp", "c1": "outn"}, dict(lower)),
            Device("CA2", "mim", {"c0": "outn", "c1": "outp"}, dict(upper)),
            Device("CB1", "mim", {"c0": "outn", "c1": "outp"}, dict(lower)),
            Device("CB2", "mim", {"c0": "outp", "c1": "outn"}, dict(upper)),
        ],
    ).check()


def cells(kit):
    found = {"input_pair": input_pair(), "chopper": chopper(), "mim_cint": mim_cint(kit)}
    if "mim_upper" in kit.devices:
        found["mim_cint_stack"] = mim_cint_stack(kit)
    return found
