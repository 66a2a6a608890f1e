import json
import math
from pathlib import Path

import numpy as np
import pytest

from alosizer.characterise import (KINDS, characterise_corner, corners, fit_noise, grid, noise_grid,
                                   noise_tables, noise_vector, read_noise, simulations)
from alosizer.cli import main
from alosizer.gmid import FLAT_CHANGE, Table, TableError
from alosizer.kit import KitError, load_kit
from alosizer.spice import SimulationError

CASES = Path(__file__).parent / "cases"
BUILD = Path(__file__).resolve().parents[1] / "build"


def table_arrays(table):
    with np.load(table.path) as data:
        return {key: data[key] for key in data.files}


def write_table(path, arrays):
    np.savez(path, **arrays)
    return path


def test_missing_table_fails(tmp_path):
    kit = load_kit("sky130")
    with pytest.raises(TableError, match="no gm/ID table; run alosizer characterise --kit sky130"):
        Table(tmp_path / "tt_27_1v80.npz", kit)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tt_27_1v80.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="not a readable table"):
        Table(path)


@pytest.mark.parametrize("name", ["pmos_gm_id", "nmos_fl_exponent", "noise_vsb"])
def test_table_without_a_quantity_fails(tmp_path, characterised, name):
    kit, corner, table, _ = characterised
    arrays = table_arrays(table)
    del arrays[name]
    with pytest.raises(TableError, match=f"garbled table, no {name}"):
        Table(write_table(tmp_path / "cut.npz", arrays), kit)


def test_noise_table_of_the_wrong_shape_fails(tmp_path, characterised):
    kit, corner, table, _ = characterised
    arrays = table_arrays(table)
    # the noise tables of the first review had no VSB axis
    arrays["nmos_sth_gm"] = arrays["nmos_sth_gm"][:, 0]
    with pytest.raises(TableError, match="nmos_sth_gm has shape"):
        Table(write_table(tmp_path / "flat.npz", arrays))


@pytest.mark.parametrize("key", ["vgs", "noise_vds", "width"])
def test_table_of_another_grid_fails(tmp_path, characterised, key):
    kit, corner, table, _ = characterised
    arrays = table_arrays(table)
    arrays[key] = arrays[key] * 2
    with pytest.raises(TableError, match=f"another grid \\({key} differs\\)"):
        Table(write_table(tmp_path / "stretched.npz", arrays), kit)


def test_table_of_another_kit_fails(characterised):
    kit, corner, table, _ = characterised
    other = load_kit("sg13g2" if kit.name == "sky130" else "sky130")
    with pytest.raises(TableError, match=f"a table of kit {kit.name}, not {other.name}"):
        Table(table.path, other)


def test_unknown_kit_fails_to_characterise(capsys):
    assert main(["characterise", "--kit", "nokit"]) != 0
    assert "known kits" in capsys.readouterr().err
    with pytest.raises(KitError):
        load_kit("nokit")


def test_lookup_returns_the_stored_point(characterised):
    kit, corner, table, _ = characterised
    arrays = table_arrays(table)
    index = 3
    length = float(arrays["l"][index])
    vgs, vds = float(arrays["vgs"][30]), float(arrays["vds"][20])
    for kind in KINDS:
        stored = arrays[f"{kind}_gm_id"][index, 1, 30, 20]
        assert table.value(kind, "gm_id", length, vgs, vds, float(arrays["vsb"][1])) == pytest.approx(stored, rel=1e-9)
        row, column = 20, 3
        stored = arrays[f"{kind}_svg_fl_wl"][index, 2, row, column]
        found = table.value(kind, "svg_fl_wl", length, float(arrays["noise_vgs"][row]),
                            float(arrays["noise_vds"][column]), float(arrays["noise_vsb"][2]))
        assert found == pytest.approx(stored, rel=1e-9)


def test_table_holds_the_finger_width(characterised):
    kit, corner, table, _ = characterised
    assert table.width == 10.0


def test_inverse_lookup_lands_on_the_asked_gm_id(characterised):
    kit, corner, table, _ = characterised
    for kind in KINDS:
        for target in (8.0, 15.0):
            vgs = table.vgs_for(kind, target, 1.0, kit.supply / 2)
            assert table.value(kind, "gm_id", 1.0, vgs, kit.supply / 2) == pytest.approx(target, rel=1e-4)


def test_unreachable_gm_id_fails(characterised):
    kit, corner, table, _ = characterised
    with pytest.raises(TableError, match="reaches gm/ID"):
        table.vgs_for("nmos", 60.0, 1.0, kit.supply / 2)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_regenerated_points_equal_the_committed_ones(tmp_path, name):
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_points", CASES / "make_points.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    record = json.loads((CASES / f"{name}_points.json").read_text())
    corner, found = module.points(load_kit(name), tmp_path)
    assert corner == record["corner"]
    assert len(found) == len(record["points"]) == 2 * len(module.BIASES[name])
    for fresh, committed in zip(found, record["points"]):
        for key in module.QUANTITIES:
            assert fresh[key] == pytest.approx(committed[key], rel=1e-6), (committed, key)


@pytest.mark.parametrize("centre", [0.3, 0.6])
def test_inverse_lookup_takes_the_falling_side_of_the_peak(tmp_path, characterised, centre):
    kit, corner, table, _ = characterised
    arrays = table_arrays(table)
    width = 0.02
    volts = arrays["vgs"][None, None, :, None]
    # a peak of 20 at the centre, so gm/ID 10 is met once on each side of it
    arrays["nmos_gm_id"] = np.broadcast_to(20 * np.exp(-(volts - centre) ** 2 / width),
                                           arrays["nmos_gm_id"].shape).copy()
    vgs = Table(write_table(tmp_path / "peak.npz", arrays), kit).vgs_for("nmos", 10.0, 1.0, kit.supply / 2)
    assert vgs == pytest.approx(centre + np.sqrt(width * np.log(2)), abs=2e-3)


# points the table cannot answer

def test_point_at_ten_millivolts_of_drain_fails(characterised):
    kit, corner, table, _ = characterised
    for kind in KINDS:
        # the VDS = 0 column carries no current, so gm/ID there is not a number
        with pytest.raises(TableError, match="gm_id is not finite"):
            table.value(kind, "gm_id", 1.0, 0.8, 0.010)
        with pytest.raises(TableError, match="not finite anywhere"):
            table.at(kind, 15.0, 1.0, 0.010)
        with pytest.raises(TableError):
            table.size(kind, 50e-6, 15.0, 1.0, 0.010)


def test_all_nan_curve_fails(tmp_path, characterised):
    kit, corner, table, _ = characterised
    arrays = table_arrays(table)
    arrays["pmos_gm_id"][3] = np.nan
    broken = Table(write_table(tmp_path / "nan.npz", arrays), kit)
    with pytest.raises(TableError, match="pmos gm/ID is not finite anywhere at L 1 um"):
        broken.vgs_for("pmos", 15.0, 1.0, kit.supply / 2)
    with pytest.raises(TableError, match="not finite anywhere"):
        broken.size("pmos", 50e-6, 15.0, 1.0, kit.supply / 2)
    # two lengths away the table is untouched
    assert broken.vgs_for("pmos", 15.0, 4.0, kit.supply / 2) > 0


def test_stored_nan_reaches_no_lookup(tmp_path, characterised):
    kit, corner, table, _ = characterised
    arrays = table_arrays(table)
    row, column = 20, 3
    arrays["nmos_sth_gm"][2, 0, row, column] = np.nan
    broken = Table(write_table(tmp_path / "hole.npz", arrays), kit)
    vgs, vds = float(arrays["noise_vgs"][row]), float(arrays["noise_vds"][column])
    length = float(arrays["l"][2])
    with pytest.raises(TableError, match="nmos_sth_gm is not finite"):
        broken.value("nmos", "sth_gm", length, vgs + 0.01, vds)
    assert broken.value("nmos", "sth_gm", length, vgs + 0.06, vds) > 0


@pytest.mark.parametrize("axis, point", [
    ("VGS", dict(l=1.0, vgs=0.02, vds=0.45, vsb=0.0)),
    ("VDS", dict(l=1.0, vgs=0.6, vds=0.05, vsb=0.0)),
    ("VSB", dict(l=1.0, vgs=0.6, vds=0.45, vsb=0.45)),
    ("L", dict(l=25.0, vgs=0.6, vds=0.45, vsb=0.0)),
])
def test_point_outside_the_noise_grid_names_its_axis(characterised, axis, point):
    kit, corner, table, _ = characterised
    for kind in KINDS:
        for name in ("sth_gm", "svg_fl_wl", "fl_exponent"):
            with pytest.raises(TableError, match=f": {axis} [0-9.]+ (V|um) lies outside the noise grid of {kind}_{name}"):
                table.value(kind, name, **point)


def test_point_just_inside_the_noise_grid_is_answered(characterised):
    kit, corner, table, _ = characterised
    _, vds, vsb = noise_grid(kit)
    for kind in KINDS:
        assert table.value(kind, "sth_gm", 1.0, 0.9 * kit.supply, vds[0] + 1e-6, vsb[-1] - 1e-6) > 0


def test_drain_below_the_noise_grid_fails_the_operating_point(characterised):
    kit, corner, table, _ = characterised
    with pytest.raises(TableError, match="VDS 0.05 V lies outside the noise grid"):
        table.at("nmos", 12.0, 1.0, 0.05)
    assert table.at("nmos", 12.0, 1.0, 0.05, noise=False)["vgs"] > 0


@pytest.mark.parametrize("axis, point", [
    ("VGS", dict(l=1.0, vgs=-0.1, vds=0.45, vsb=0.0)),
    ("VSB", dict(l=1.0, vgs=0.6, vds=0.45, vsb=-0.1)),
])
def test_point_outside_the_table_names_its_axis(characterised, axis, point):
    kit, corner, table, _ = characterised
    with pytest.raises(TableError, match=f": {axis} -0.1 V lies outside the table of nmos_id_w"):
        table.value("nmos", "id_w", **point)


@pytest.mark.parametrize("gm", [0.0, -50e-6, math.nan])
def test_size_refuses_a_gm_that_is_not_positive(characterised, gm):
    kit, corner, table, _ = characterised
    with pytest.raises(TableError, match="gm must be positive"):
        table.size("nmos", gm, 15.0, 1.0, kit.supply / 2)


def test_size_at_the_smallest_gm_is_answered(characterised):
    kit, corner, table, _ = characterised
    width, current, _ = table.size("nmos", 1e-9, 15.0, 1.0, kit.supply / 2)
    assert width > 0 and current == pytest.approx(1e-9 / 15.0)


# flat stretches and branches of the gm/ID curve

def shaped(tmp_path, kit, table, corners_of_curve):
    """A table whose nmos gm/ID follows straight lines through the given (VGS, gm/ID) corners."""
    arrays = table_arrays(table)
    volts, values = zip(*corners_of_curve)
    curve = np.interp(arrays["vgs"], volts, values)
    arrays["nmos_gm_id"] = np.broadcast_to(curve[None, None, :, None], arrays["nmos_gm_id"].shape).copy()
    return Table(write_table(tmp_path / "shaped.npz", arrays), kit)


# gm/ID falls steeply to 16.4 at 0.5 V, creeps to 15.6 at 0.8 V, and falls steeply again
PLATEAU = [(0.05, 30.0), (0.3, 30.0), (0.5, 16.4), (0.8, 15.6), (1.1, 2.0)]


@pytest.mark.parametrize("target, centre", [(16.2, 0.575), (15.8, 0.725)])
def test_target_on_a_plateau_is_flat(tmp_path, characterised, target, centre):
    kit, corner, table, _ = characterised
    point = shaped(tmp_path, kit, table, PLATEAU).at("nmos", target, 1.0, kit.supply / 2, noise=False)
    assert point["vgs"] == pytest.approx(centre, abs=2e-3)
    assert point["flat"] and point["gm_id_change"] < FLAT_CHANGE
    assert point["crossings"] == (pytest.approx(centre, abs=2e-3),)
    assert point["branch"] == "first"


@pytest.mark.parametrize("target", [20.0, 10.0])
def test_target_off_the_plateau_is_not_flat(tmp_path, characterised, target):
    kit, corner, table, _ = characterised
    point = shaped(tmp_path, kit, table, PLATEAU).at("nmos", target, 1.0, kit.supply / 2, noise=False)
    assert not point["flat"] and point["gm_id_change"] > FLAT_CHANGE


def test_flat_limit_is_met_from_both_sides(tmp_path, characterised):
    kit, corner, table, _ = characterised
    # a slope of exactly FLAT_CHANGE per 100 mV, made a little steeper and a little shallower
    for slope, flat in ((1.05 * FLAT_CHANGE, False), (0.95 * FLAT_CHANGE, True)):
        curve = [(0.05, 30.0), (0.3, 30.0), (0.5, 20.0), (0.9, 20.0 - 4 * slope), (1.3, 2.0)]
        point = shaped(tmp_path, kit, table, curve).at("nmos", 20.0 - 2 * slope, 1.0, kit.supply / 2, noise=False)
        assert point["flat"] is flat, (slope, point["gm_id_change"])


# gm/ID dips to 14 at 0.5 V and recovers to 16 at 0.7 V, so gm/ID 15 is met three times
DIP = [(0.05, 30.0), (0.3, 30.0), (0.5, 14.0), (0.7, 16.0), (1.2, 2.0)]


@pytest.mark.parametrize("pick", [0, 2])
def test_current_density_picks_the_branch(tmp_path, characterised, pick):
    kit, corner, table, _ = characterised
    dipped = shaped(tmp_path, kit, table, DIP)
    vds = kit.supply / 2
    found = dipped.crossings("nmos", 15.0, 1.0, vds)
    assert len(found) == 3 and found == sorted(found)
    density = dipped.value("nmos", "id_w", 1.0, found[pick], vds)
    point = dipped.at("nmos", 15.0, 1.0, vds, id_w=density * 1.2, noise=False)
    assert point["vgs"] == pytest.approx(found[pick], abs=1e-6)
    assert point["branch"] == "id_w" and len(point["crossings"]) == 3
    assert dipped.vgs_for("nmos", 15.0, 1.0, vds) == pytest.approx(found[0])


@pytest.mark.parametrize("id_w", [0.0, -1e-9, math.nan])
def test_current_density_that_is_not_positive_fails(tmp_path, characterised, id_w):
    kit, corner, table, _ = characterised
    with pytest.raises(TableError, match="ID/W must be positive"):
        table.vgs_for("nmos", 15.0, 1.0, kit.supply / 2, id_w=id_w)


# the noise fit

FREQUENCIES = np.logspace(-2, 7, 10)


def spectrum(flicker, exponent, white, capacitive=0.0):
    return flicker / FREQUENCIES ** exponent + white + capacitive * FREQUENCIES ** 2


@pytest.mark.parametrize("flicker, exponent, white, capacitive", [
    (1e-20, 0.84, 1e-24, 0.0),
    (3e-24, 1.0, 3e-27, 1e-46),
    (2.7e-15, 0.84, 1.1e-22, 0.0),
])
def test_fit_recovers_the_parts(flicker, exponent, white, capacitive):
    fitted, found, level, miss = fit_noise(FREQUENCIES, spectrum(flicker, exponent, white, capacitive))
    assert fitted == pytest.approx(flicker, rel=1e-6)
    assert found == pytest.approx(exponent, rel=1e-6)
    assert level == pytest.approx(white, rel=1e-6)
    assert miss < 1e-6


def test_fit_works_on_a_whole_table():
    densities = np.stack([spectrum(1e-20, 0.84, 1e-24), spectrum(1e-22, 1.0, 5e-25)]).reshape(2, 1, 10)
    fitted, found, _, _ = fit_noise(FREQUENCIES, densities)
    assert fitted.shape == (2, 1)
    assert found[:, 0] == pytest.approx([0.84, 1.0], rel=1e-6)


def test_fit_without_flicker_is_nan():
    fitted, found, level, _ = fit_noise(FREQUENCIES, np.full(10, 1e-24))
    assert np.isnan([fitted, found, level]).all()


def test_fit_with_a_white_part_below_zero_is_nan():
    # the capacitive part at 100 kHz and 10 MHz alone, with the flicker below it
    densities = 1e-20 / FREQUENCIES + 1e-40 * FREQUENCIES ** 2
    densities[7:] *= 0.9
    assert np.isnan(fit_noise(FREQUENCIES, densities)[2])


@pytest.mark.parametrize("scale, fitted", [(1.025, False), (1.015, True)])
def test_fit_missing_a_frequency_it_did_not_use(scale, fitted):
    densities = spectrum(1e-20, 0.84, 1e-24)
    # 1 kHz is not among the frequencies of the fit, so only the check sees it
    densities[5] *= scale
    flicker, exponent, white, miss = fit_noise(FREQUENCIES, densities, tolerance=0.02)
    assert miss == pytest.approx(1 - 1 / scale, rel=1e-3)
    assert [bool(np.isfinite(value)) for value in (flicker, exponent, white)] == [fitted] * 3


def test_fit_of_a_spectrum_with_a_nan_is_nan():
    densities = spectrum(1e-20, 0.84, 1e-24)
    densities[4] = np.nan
    assert np.isnan(fit_noise(FREQUENCIES, densities)[0])


@pytest.mark.parametrize("frequencies, densities, message", [
    (FREQUENCIES, np.ones(9), "for 10 frequencies"),
    (FREQUENCIES[1:], np.ones(9), "no density at 0.01 Hz"),
    (FREQUENCIES[[0, 2, 5, 7, 9]], np.ones(5), "no density at 10 Hz"),
])
def test_fit_of_garbled_input_fails(frequencies, densities, message):
    with pytest.raises(ValueError, match=message):
        fit_noise(frequencies, densities, fit=(0.01, 10.0, 1e5, 1e7))


def test_fit_needs_four_rising_frequencies():
    with pytest.raises(ValueError, match="four rising"):
        fit_noise(FREQUENCIES, spectrum(1e-20, 1.0, 1e-24), fit=(10.0, 1.0, 1e5, 1e7))


# reading the noise run

def write_raw(path, plots):
    """A binary ngspice raw file of real plots, each a list of (name, values)."""
    with open(path, "wb") as handle:
        for plot in plots:
            points = len(plot[0][1])
            header = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
                      f"No. Variables: {len(plot)}", f"No. Points: {points}", "Variables:"]
            header += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(plot)]
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(np.array([values for _, values in plot], dtype="<f8").T.tobytes())


def noise_plots(kit):
    vgs, vds, vsb = noise_grid(kit)
    frequencies = np.logspace(-2, 7, 10)
    vectors = [noise_vector(kit, kind, name) for kind, name in (("nmos", "xn0"), ("pmos", "xp0"))]
    plots = []
    for bulk in vsb:
        for gate in vgs:
            for drain in vds:
                plot = [("frequency", frequencies)]
                for device, vector in enumerate(vectors):
                    density = 1e-20 * (1 + device) * gate / frequencies + 1e-24 * drain
                    plot.append((vector, np.sqrt(density)))
                plot += [(f"at_{name}", np.full(10, value)) for name, value in (("gate", gate), ("drain", drain),
                                                                                  ("bulk", bulk))]
                plots.append(plot)
    return plots


def test_noise_run_is_read_by_its_tags(tmp_path):
    kit = load_kit("sg13g2")
    plots = noise_plots(kit)
    raw = tmp_path / "noise.raw"
    # written in reverse, the spectra still land where their tags say
    write_raw(raw, plots[::-1])
    frequencies, densities = read_noise(kit, raw, [1.0])
    vgs, vds, vsb = noise_grid(kit)
    assert densities.shape == (2, len(vsb), len(vgs), len(vds), 10)
    assert densities[1, 2, 4, 3, 0] == pytest.approx(2e-20 * vgs[4] / 0.01 + 1e-24 * vds[3], rel=1e-9)
    _, exponent, white, _ = fit_noise(frequencies, densities)
    assert np.allclose(exponent, 1.0) and white[0, 0, 0, 3] == pytest.approx(1e-24 * vds[3], rel=1e-6)


@pytest.mark.parametrize("change, message", [
    ("drop", "noise spectra, not"),
    ("repeat", "repeated noise spectrum"),
    ("off grid", "off the noise grid"),
    ("untagged", "without its bias"),
    ("device", "no noise of onoise_n.xp0.nsg13_lv_pmos"),
])
def test_garbled_noise_run_fails(tmp_path, change, message):
    kit = load_kit("sg13g2")
    plots = noise_plots(kit)
    if change == "drop":
        plots = plots[1:]
    elif change == "repeat":
        plots[1] = plots[0]
    elif change == "off grid":
        plots[5] = [(name, values + 0.0125 if name == "at_gate" else values) for name, values in plots[5]]
    elif change == "untagged":
        plots[7] = plots[7][:3]
    else:
        plots[3] = [(name, values) for name, values in plots[3] if name != "onoise_n.xp0.nsg13_lv_pmos"]
    raw = tmp_path / "noise.raw"
    write_raw(raw, plots)
    with pytest.raises(SimulationError, match=message):
        read_noise(kit, raw, [1.0])


def test_noise_tables_refuse_a_point_without_gm():
    kit = load_kit("sg13g2")
    vgs, vds, vsb = noise_grid(kit)
    frequencies = np.logspace(-2, 7, 10)
    densities = np.broadcast_to(spectrum(1e-20, 1.0, 1e-24), (2, len(vsb), len(vgs), len(vds), 10))
    volts = grid(kit)
    gm = np.full((1, len(vsb), len(volts), len(volts)), 1e-5)
    row, column = int(np.searchsorted(volts, vgs[6])), int(np.searchsorted(volts, vds[2]))
    gm[0, 1, row, column] = 0.0
    tables = {"nmos_gm": gm, "pmos_gm": gm}
    result, _ = noise_tables(kit, frequencies, densities, [1.0], tables)
    assert np.isnan(result["nmos_sth_gm"][0, 1, 6, 2]) and np.isnan(result["nmos_svg_fl_wl"][0, 1, 6, 2])
    assert result["nmos_sth_gm"][0, 1, 6, 1] == pytest.approx(1e-24 / 1e-5, rel=1e-6)
    assert result["pmos_fl_exponent"][0, 0, 0, 0] == pytest.approx(1.0, rel=1e-6)


# corners

def test_corners_of_one_process_and_temperature_share_a_simulation():
    for name in ("sky130", "sg13g2"):
        groups = simulations(corners(load_kit(name)))
        assert [[corner["name"][:2] for corner in group] for group in groups] == [["tt"], ["ss"], ["ff", "ff"]]
        assert len({corner["vdd"] for corner in groups[2]}) == 2


@pytest.mark.parametrize("change", ["process", "temperature"])
def test_corners_of_another_simulation_are_not_shared(tmp_path, change):
    kit = load_kit("sky130")
    _, slow, fast_low, fast_high = corners(kit)
    other = slow if change == "process" else dict(fast_high, temp=27)
    with pytest.raises(SimulationError, match="is not the simulation of ff_50_1v62"):
        characterise_corner(kit, fast_low, tmp_path, [1.0], [other])


# lookups between the nodes, against direct operating points (tests/cases/make_offnode_points.py)

OFFNODE_TOLERANCE = 0.05


def offnode_points():
    return json.loads((CASES / "offnode_points.json").read_text())["points"]


@pytest.mark.parametrize("point", offnode_points(), ids=lambda point: f"{point['kit']}-{point['corner']}-{point['kind']}")
def test_lookup_between_nodes_in_weak_inversion(point):
    kit = load_kit(point["kit"])
    table = Table(BUILD / kit.name / "lut" / f"{point['corner']}.npz", kit)
    at = (point["kind"], point["l"], point["vgs"], point["vds"], point["vsb"])
    for axis, value, nodes in (("L", point["l"], table.lengths), ("VGS", point["vgs"], table.vgs),
                               ("VSB", point["vsb"], table.vsb)):
        assert np.min(np.abs(nodes - value)) > 1e-3, (axis, value)
    assert point["gm_id"] > 20, "not in weak inversion"
    id_w = table.value(point["kind"], "id_w", *at[1:])
    gm_w = table.value(point["kind"], "gm_id", *at[1:]) * id_w
    assert id_w == pytest.approx(point["id_w"], rel=OFFNODE_TOLERANCE), (id_w, point)
    assert gm_w == pytest.approx(point["gm_w"], rel=OFFNODE_TOLERANCE), (gm_w, point)
