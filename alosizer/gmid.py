import ast
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from .characterise import KINDS, VSB, corners, grid, settings

SWEPT = ("id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "vth", "vdsat")
NOISE = ("sth_gm", "svg_fl_wl")


class TableError(Exception):
    pass


class Table:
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
        needed = ["l", "vgs", "vds", "vsb", "noise_vgs", "noise_vds", "meta"]
        needed += [f"{kind}_{name}" for kind in KINDS for name in SWEPT + NOISE]
        missing = [key for key in needed if key not in arrays]
        if missing:
            raise TableError(f"{self.path}: garbled table, no {', '.join(missing[:4])}")
        self.meta = dict(ast.literal_eval(str(arrays["meta"])))
        self.lengths = arrays["l"]
        self.vgs = arrays["vgs"]
        self.vds = arrays["vds"]
        self.vsb = arrays["vsb"]
        if kit is not None:
            self._check_grid(kit)
        shape = (len(self.lengths), len(self.vsb), len(self.vgs), len(self.vds))
        noise_shape = (len(self.lengths), len(arrays["noise_vgs"]), len(arrays["noise_vds"]))
        axes = (np.log(self.lengths), self.vsb, self.vgs, self.vds)
        noise_axes = (np.log(self.lengths), arrays["noise_vgs"], arrays["noise_vds"])
        self._swept, self._noise = {}, {}
        for kind in KINDS:
            for name in SWEPT:
                values = arrays[f"{kind}_{name}"]
                if values.shape != shape:
                    raise TableError(f"{self.path}: {kind}_{name} has shape {values.shape}, not {shape}")
                self._swept[kind, name] = RegularGridInterpolator(axes, values)
            for name in NOISE:
                values = arrays[f"{kind}_{name}"]
                if values.shape != noise_shape:
                    raise TableError(f"{self.path}: {kind}_{name} has shape {values.shape}, not {noise_shape}")
                self._noise[kind, name] = RegularGridInterpolator(noise_axes, values)

    def _check_grid(self, kit):
        if self.meta.get("kit") != kit.name:
            raise TableError(f"{self.path}: a table of kit {self.meta.get('kit')}, not {kit.name}")
        expected = {"l": np.array(settings(kit)["lengths"]), "vgs": grid(kit), "vds": grid(kit),
                    "vsb": np.array(VSB)}
        for key, values in expected.items():
            held = getattr(self, {"l": "lengths"}.get(key, key))
            if held.shape != values.shape or not np.allclose(held, values):
                raise TableError(f"{self.path}: a table of another grid ({key} differs); characterise again")

    def value(self, kind, name, l, vgs, vds, vsb=0.0):
        point = (np.log(l), vsb, vgs, vds)
        try:
            if name in NOISE:
                return float(self._noise[kind, name]((np.log(l), vgs, vds)))
            return float(self._swept[kind, name](point))
        except KeyError:
            raise TableError(f"no quantity {kind}_{name}") from None
        except ValueError as error:
            raise TableError(f"{self.path}: {kind} at L {l}, VGS {vgs}, VDS {vds}, VSB {vsb} is off the table ({error})") from None

    def vgs_for(self, kind, gm_id, l, vds, vsb=0.0):
        """The VGS at which the device has the given gm/ID, on the falling side of the gm/ID curve."""
        volts = self.vgs[self.vgs > 0.05]
        curve = np.array([self.value(kind, "gm_id", l, v, vds, vsb) for v in volts])
        peak = int(np.nanargmax(curve))
        if gm_id > curve[peak]:
            raise TableError(f"{kind} at L {l} um reaches gm/ID {curve[peak]:.1f} at most, not {gm_id}")
        if gm_id < np.nanmin(curve[peak:]):
            raise TableError(f"{kind} at L {l} um does not fall to gm/ID {gm_id} below {volts[-1]} V")
        upper = peak + int(np.argmax(curve[peak:] <= gm_id))
        return brentq(lambda v: self.value(kind, "gm_id", l, v, vds, vsb) - gm_id,
                      volts[max(upper - 1, peak)], volts[upper], xtol=1e-6)

    def at(self, kind, gm_id, l, vds, vsb=0.0):
        vgs = self.vgs_for(kind, gm_id, l, vds, vsb)
        values = {name: self.value(kind, name, l, vgs, vds, vsb) for name in SWEPT}
        noise_vds = min(max(vds, self._noise[kind, "sth_gm"].grid[2][0]), self._noise[kind, "sth_gm"].grid[2][-1])
        for name in NOISE:
            values[name] = self.value(kind, name, l, vgs, noise_vds)
        values["vgs"] = vgs
        return values

    def size(self, kind, gm, gm_id, l, vds, vsb=0.0):
        """Width in um, current in A and the operating point of a device with the given gm."""
        point = self.at(kind, gm_id, l, vds, vsb)
        current = gm / gm_id
        return current / point["id_w"], current, point


def load_tables(kit, out="build"):
    folder = Path(out) / kit.name / "lut"
    return {corner["name"]: Table(folder / f"{corner['name']}.npz", kit) for corner in corners(kit)}
