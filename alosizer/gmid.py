import ast
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from .characterise import KINDS, VSB, corners, grid, noise_grid, settings

SWEPT = ("id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "vth", "vdsat")
NOISE = ("sth_gm", "svg_fl_wl", "fl_exponent")
# ID/W rises exponentially with VGS in weak inversion, where a linear interpolation between nodes reads
# it 8 to 54 % high, so it is interpolated in its logarithm; the floor stands for the zero current at
# VDS = 0, and below the first step of VDS the current is read in proportion to VDS
LOGARITHMIC = ("id_w",)
CURRENT_FLOOR = 1e-30
# a target is flat when gm/ID changes by less than FLAT_CHANGE over FLAT_WINDOW of VGS around it
FLAT_CHANGE = 1.0
FLAT_WINDOW = 0.1
LOWEST_VGS = 0.05


class TableError(Exception):
    pass


class Table:
    """gm/ID table of one kit and corner.

    Every lookup takes L in um and VGS, VDS and VSB in V as magnitudes, and raises
    TableError for a point outside the grid (naming the axis) and for a result that is
    not finite. The swept quantities are ID/W (A/um), gm/ID, gds/ID and gmb/ID (1/V),
    cgg/W, cgs/W, cgd/W and cdb/W (F/um), VTH and VDSAT (V). The noise quantities lie on
    a coarser grid: sth_gm is the white drain current density over gm (A^2/Hz/S),
    svg_fl_wl the gate-referred flicker density at 1 Hz times W L (V^2 um^2/Hz), and
    fl_exponent the exponent a of its 1/f^a. width is the finger width (um) of the sweep.
    """

    def __init__(self, path, kit=None):
        self.path = Path(path)
        if not self.path.is_file():
            hint = f"; run alosizer characterise --kit {kit.name}" if kit else ""
            raise TableError(f"{self.path}: no gm/ID table{hint}")
        try:
            with np.load(self.path) as data:
                arrays = {key: data[key] for key in data.files}
        except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from None
        needed = ["l", "vgs", "vds", "vsb", "noise_vgs", "noise_vds", "noise_vsb", "width", "meta"]
        needed += [f"{kind}_{name}" for kind in KINDS for name in SWEPT + NOISE]
        missing = [key for key in needed if key not in arrays]
        if missing:
            raise TableError(f"{self.path}: garbled table, no {', '.join(missing[:4])}")
        try:
            self.meta = dict(ast.literal_eval(str(arrays["meta"])))
        except (ValueError, SyntaxError, TypeError):
            raise TableError(f"{self.path}: garbled table, unreadable meta") from None
        self.width = float(arrays["width"])
        self.lengths = arrays["l"]
        self.vgs = arrays["vgs"]
        self.vds = arrays["vds"]
        self.vsb = arrays["vsb"]
        self.noise_vgs = arrays["noise_vgs"]
        self.noise_vds = arrays["noise_vds"]
        self.noise_vsb = arrays["noise_vsb"]
        if kit is not None:
            self._check_grid(kit)
        self._axes = {"table": (("L", self.lengths), ("VSB", self.vsb), ("VGS", self.vgs), ("VDS", self.vds)),
                      "noise grid": (("L", self.lengths), ("VSB", self.noise_vsb), ("VGS", self.noise_vgs),
                                     ("VDS", self.noise_vds))}
        self._interpolators = {}
        for where, names in (("table", SWEPT), ("noise grid", NOISE)):
            nodes = [values for _, values in self._axes[where]]
            shape = tuple(len(values) for values in nodes)
            nodes[0] = np.log(nodes[0])
            for kind in KINDS:
                for name in names:
                    values = arrays[f"{kind}_{name}"]
                    if values.shape != shape:
                        raise TableError(f"{self.path}: {kind}_{name} has shape {values.shape}, not {shape}")
                    if name in LOGARITHMIC:
                        values = np.log(np.maximum(values, CURRENT_FLOOR))
                    self._interpolators[kind, name] = (where, RegularGridInterpolator(nodes, values))

    def _check_grid(self, kit):
        if self.meta.get("kit") != kit.name:
            raise TableError(f"{self.path}: a table of kit {self.meta.get('kit')}, not {kit.name}")
        noise_vgs, noise_vds, noise_vsb = noise_grid(kit)
        expected = {"l": np.array(settings(kit)["lengths"]), "vgs": grid(kit), "vds": grid(kit),
                    "vsb": np.array(VSB), "noise_vgs": noise_vgs, "noise_vds": noise_vds, "noise_vsb": noise_vsb,
                    "width": np.array([settings(kit)["width"]])}
        for key, values in expected.items():
            held = np.atleast_1d(getattr(self, {"l": "lengths"}.get(key, key)))
            if held.shape != values.shape or not np.allclose(held, values):
                raise TableError(f"{self.path}: a table of another grid ({key} differs); characterise again")

    def _point(self, kind, name, l, vgs, vds, vsb):
        if (kind, name) not in self._interpolators:
            raise TableError(f"no quantity {kind}_{name}")
        where, interpolator = self._interpolators[kind, name]
        point = []
        for (axis, nodes), coordinate in zip(self._axes[where], (l, vsb, vgs, vds)):
            coordinate = float(coordinate)
            if not math.isfinite(coordinate) or not nodes[0] - 1e-9 <= coordinate <= nodes[-1] + 1e-9:
                unit = "um" if axis == "L" else "V"
                raise TableError(f"{self.path}: {axis} {coordinate:g} {unit} lies outside the {where} of "
                                 f"{kind}_{name} ({nodes[0]:g} to {nodes[-1]:g} {unit})")
            point.append(min(max(coordinate, nodes[0]), nodes[-1]))
        point[0] = math.log(point[0])
        return interpolator, point

    def value(self, kind, name, l, vgs, vds, vsb=0.0):
        if name in LOGARITHMIC and math.isfinite(vds) and 0 <= vds < self.vds[1]:
            # below the first step of VDS the current is in proportion to VDS, not to its logarithm
            return self.value(kind, name, l, vgs, float(self.vds[1]), vsb) * vds / float(self.vds[1])
        interpolator, point = self._point(kind, name, l, vgs, vds, vsb)
        result = float(interpolator(point)[0])
        if name in LOGARITHMIC:
            result = math.exp(result)
        if not math.isfinite(result):
            raise TableError(f"{self.path}: {kind}_{name} is not finite at L {l:g} um, VGS {vgs:g} V, "
                             f"VDS {vds:g} V, VSB {vsb:g} V")
        return result

    def _curve(self, kind, l, vds, vsb):
        volts = self.vgs[self.vgs >= LOWEST_VGS]
        interpolator, point = self._point(kind, "gm_id", l, volts[0], vds, vsb)
        points = np.array([[point[0], point[1], volt, point[3]] for volt in volts])
        curve = interpolator(points)
        if not np.isfinite(curve).any():
            raise TableError(f"{self.path}: {kind} gm/ID is not finite anywhere at L {l:g} um, VDS {vds:g} V, "
                             f"VSB {vsb:g} V")
        return volts, curve

    def crossings(self, kind, gm_id, l, vds, vsb=0.0):
        """Every VGS after the gm/ID peak at which gm/ID equals gm_id, lowest first."""
        if not (math.isfinite(gm_id) and gm_id > 0):
            raise TableError(f"gm/ID must be positive and finite, not {gm_id}")
        volts, curve = self._curve(kind, l, vds, vsb)
        peak = int(np.nanargmax(curve))
        if gm_id > curve[peak]:
            raise TableError(f"{kind} at L {l:g} um reaches gm/ID {curve[peak]:.1f} at most, not {gm_id:g}")
        difference = curve - gm_id
        found = []
        for index in range(peak, len(volts)):
            here = difference[index]
            if here == 0:
                found.append(float(volts[index]))
            elif index + 1 < len(volts) and here * difference[index + 1] < 0:
                found.append(brentq(lambda volt: self.value(kind, "gm_id", l, volt, vds, vsb) - gm_id,
                                    volts[index], volts[index + 1], xtol=1e-6))
        if not found:
            raise TableError(f"{kind} at L {l:g} um does not fall to gm/ID {gm_id:g} below {volts[-1]:g} V")
        return found

    def vgs_for(self, kind, gm_id, l, vds, vsb=0.0, id_w=None):
        """The VGS at which the device has the given gm/ID, on the falling side of the gm/ID curve.

        Without id_w it is the lowest such VGS. With id_w (A/um) it is the one whose current
        density lies nearest id_w, by ratio.
        """
        found = self.crossings(kind, gm_id, l, vds, vsb)
        if id_w is None:
            return found[0]
        if not (math.isfinite(id_w) and id_w > 0):
            raise TableError(f"ID/W must be positive and finite, not {id_w}")
        distances = []
        for volt in found:
            density = self.value(kind, "id_w", l, volt, vds, vsb)
            if density <= 0:
                raise TableError(f"{kind} at L {l:g} um has no current at VGS {volt:g} V")
            distances.append(abs(math.log(density / id_w)))
        return found[int(np.argmin(distances))]

    def gm_id_change(self, kind, l, vgs, vds, vsb=0.0):
        """Greatest change of gm/ID over FLAT_WINDOW of VGS centred on vgs, per 100 mV."""
        low = max(vgs - FLAT_WINDOW / 2, LOWEST_VGS)
        high = min(vgs + FLAT_WINDOW / 2, self.vgs[-1])
        volts, curve = self._curve(kind, l, vds, vsb)
        samples = np.linspace(low, high, 21)
        values = np.interp(samples, volts, curve)
        values = values[np.isfinite(values)]
        if values.size < 2 or high <= low:
            raise TableError(f"{kind} at L {l:g} um: no gm/ID around VGS {vgs:g} V")
        return float(values.max() - values.min()) * 0.1 / (high - low)

    def at(self, kind, gm_id, l, vds, vsb=0.0, id_w=None, noise=True):
        """Operating point of a device at the given gm/ID, L (um), VDS and VSB (V).

        The result holds every quantity of SWEPT and, with noise, of NOISE, and further:
        vgs (V); crossings, every VGS after the peak at which gm/ID meets the target;
        branch, "first" for the lowest of them or "id_w" where id_w chose one;
        gm_id_change, the change of gm/ID over the 100 mV of VGS around the point; and
        flat, true where that change is under FLAT_CHANGE. A flat point or one of several
        crossings fixes the current density only loosely, so a sizer should move the
        target or the length, or pass the current density it wants as id_w (A/um).
        """
        found = self.crossings(kind, gm_id, l, vds, vsb)
        vgs = self.vgs_for(kind, gm_id, l, vds, vsb, id_w) if id_w is not None else found[0]
        names = SWEPT + NOISE if noise else SWEPT
        values = {name: self.value(kind, name, l, vgs, vds, vsb) for name in names}
        change = self.gm_id_change(kind, l, vgs, vds, vsb)
        values.update(vgs=vgs, crossings=tuple(found), branch="first" if id_w is None else "id_w",
                      gm_id_change=change, flat=change < FLAT_CHANGE)
        return values

    def size(self, kind, gm, gm_id, l, vds, vsb=0.0, id_w=None, noise=True):
        """Width in um, current in A and the operating point of a device with the given gm (S)."""
        if not (math.isfinite(gm) and gm > 0):
            raise TableError(f"gm must be positive and finite, not {gm}")
        point = self.at(kind, gm_id, l, vds, vsb, id_w, noise)
        if point["id_w"] <= 0:
            raise TableError(f"{kind} at L {l:g} um carries no current at VGS {point['vgs']:g} V")
        current = gm / gm_id
        return current / point["id_w"], current, point


def load_tables(kit, out="build"):
    folder = Path(out) / kit.name / "lut"
    return {corner["name"]: Table(folder / f"{corner['name']}.npz", kit) for corner in corners(kit)}
