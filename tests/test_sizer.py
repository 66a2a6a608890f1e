import shutil
import subprocess
from pathlib import Path

import pytest

from alosizer import flow, measured, sizer
from alosizer.blocks.chopper_integrator import integrator_cell
from alosizer.characterise import corners
from alosizer.cli import main
from alosizer.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KIT = load_kit("sky130")
GAIN_DB = 3.0
NOISE = 0.15
SUPPLY = 0.10


@pytest.fixture(scope="module")
def sized():
    return flow.size_integrator(KIT, ROOT / "build")


def _designs(tmp_path, edit=None):
    for name in ("sizing_sky130.toml", "integrator_sky130.toml"):
        shutil.copy(ROOT / "designs" / name, tmp_path / name)
    if edit:
        path = tmp_path / edit[0]
        path.write_text(edit[1](path.read_text()))
    return tmp_path


def test_currents_follow_the_plan(sized):
    design, _, _ = sized
    currents = design.currents
    assert currents["tail"] == pytest.approx(2 * currents["pair"])
    assert currents["sink"] == pytest.approx(1.5 * currents["pair"])
    assert currents["load"] == pytest.approx(0.5 * currents["pair"])
    # every mirror is a whole number of its reference's fingers, in the ratio of the currents
    unit = design.choices["unit_ua"] * 1e-6
    sizes = design.sizes
    references = (("sink", "mirror_n_diode", design.choices["ibias_ua"] * 1e-6),
                  ("tail", "mirror_p_diode", 2 * unit),
                  ("load", "cmfb_diode", design.choices["cmfb_units"] * unit))
    for role, reference, reference_current in references:
        assert sizes[role]["w"] == sizes[reference]["w"] and sizes[role]["l"] == sizes[reference]["l"]
        ratio = sizes[role]["mult"] / sizes[reference]["mult"]
        assert ratio == pytest.approx(currents[role] / reference_current)


def test_every_role_is_sized_and_the_cell_is_whole(sized):
    design, _, _ = sized
    cell = integrator_cell(design.sizes)
    assert [name for name, _ in cell.ports] == ["vdd", "vss", "inp", "inn", "outp", "outn", "clk", "ibias", "vcm"]
    for device in cell.devices:
        if device.kind == "mim":
            assert device.params["MF"] >= 1
        else:
            assert device.params["W"] >= 0.42 and device.params["L"] >= 0.15
            assert int(device.params["mult"]) == device.params["mult"] >= 1


def test_every_corner_is_predicted(sized):
    _, figures, _ = sized
    assert list(figures) == [corner["name"] for corner in corners(KIT)]
    for figure in figures.values():
        for key in ("gain_db", "white_nv", "swing_vpp", "supply_ua"):
            assert figure[key] > 0


def test_missing_choice_fails(tmp_path):
    folder = _designs(tmp_path, ("sizing_sky130.toml", lambda text: text.replace("gm_in_us = ", "gm_in = ")))
    with pytest.raises(sizer.SizingError, match="entry 'gm_in_us'"):
        sizer.load_choices(KIT, folder)


def test_garbled_choice_fails(tmp_path):
    folder = _designs(tmp_path, ("sizing_sky130.toml", lambda text: text.replace("unit_ua = 0.5", "unit_ua = 'half'")))
    with pytest.raises(sizer.SizingError, match="entry 'unit_ua' must be a number"):
        sizer.load_choices(KIT, folder)


def test_role_without_a_reason_fails(tmp_path):
    def drop(text):
        start = text.index("[role.tail]")
        end = text.index("\n\n", start)
        return text[:start] + "\n".join(line for line in text[start:end].splitlines() if not line.startswith("why")) + text[end:]
    with pytest.raises(sizer.SizingError, match="role.tail gives no reason"):
        sizer.load_choices(KIT, _designs(tmp_path, ("sizing_sky130.toml", drop)))


def test_missing_loop_choice_fails(tmp_path):
    folder = _designs(tmp_path)
    (folder / "integrator_sky130.toml").unlink()
    with pytest.raises(sizer.SizingError, match="no integrator choice"):
        sizer.load_choices(KIT, folder)


def test_unreachable_target_gives_the_closest_design(tmp_path, sized):
    # a gain target past every corner and a gm/ID no device reaches: the sizer writes a design and lists both
    design, figures, _ = sized
    choices = dict(design.choices, gain_target_db=300.0)
    choices["role"] = dict(choices["role"], sink_cascode=dict(choices["role"]["sink_cascode"], gm_id=60.0))
    tables = sizer.load_both(KIT, ROOT / "build")
    closest = sizer.size(KIT, tables, choices)
    corner = corners(KIT)[0]
    at_corner = {key: tables[key][corner["name"]] for key in tables}
    closest_figures = {corner["name"]: sizer.evaluate(closest, at_corner, corner)}
    missed = closest.missed + sizer.missed_rows(closest, closest_figures, sizer.limits(KIT))
    assert any(item.startswith("sink_cascode") for item in missed)
    assert any(item.startswith("gain target at") for item in missed)
    assert integrator_cell(closest.sizes).devices


@pytest.mark.parametrize("values, expected", [((70.0, 69.9), True), ((70.0, 70.1), False)])
def test_missed_rows_just_past_a_floor(sized, values, expected):
    design, figures, _ = sized
    name = next(iter(figures))
    figure = dict(figures[name], gain_db=values[1])
    choices = dict(design.choices, gain_target_db=0.0)
    trial = sizer.Design(kit=KIT, choices=choices)
    missed = sizer.missed_rows(trial, {name: figure}, {"gain": {"min": values[0]}, "noise": {"max": 1e9},
                                                      "swing": {"min": 0.0}, "supply": {"max": 1e9}})
    assert any(item.startswith("gain at") for item in missed) == expected


@pytest.mark.parametrize("values, expected", [((40.0, 40.1), True), ((40.0, 39.9), False)])
def test_missed_rows_just_past_a_ceiling(sized, values, expected):
    design, figures, _ = sized
    name = next(iter(figures))
    figure = dict(figures[name], white_nv=values[1])
    trial = sizer.Design(kit=KIT, choices=dict(design.choices, gain_target_db=0.0))
    missed = sizer.missed_rows(trial, {name: figure}, {"gain": {"min": 0.0}, "noise": {"max": values[0]},
                                                      "swing": {"min": 0.0}, "supply": {"max": 1e9}})
    assert any(item.startswith("noise at") for item in missed) == expected


def test_unknown_kit_stops_the_build(tmp_path, capsys):
    assert main(["build", "--kit", "nokit", "--cell", "chopper_integrator", "--out", str(tmp_path)]) != 0
    assert "known kits" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_report_predicts_the_other_kit_budget(sized):
    text = (ROOT / "build" / "sky130" / "chopper_integrator" / "chopper_integrator.md").read_text()
    assert "sg13g2 budget" in text
    line = next(line for line in text.splitlines() if line.startswith("| ff_50_1v08 |"))
    assert len(line.split("|")) == 7


# values written by signoff sim

def _values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_values_are_read(tmp_path):
    path = _values(tmp_path, ["gain,tt,92.9,dB,schematic", "gain,ss,93.5,dB,schematic", "cmrr,tt sample 1,80,dB,schematic"])
    assert measured.read_values(path, ["gain"], ["tt", "ss"]) == {"gain": {"tt": 92.9, "ss": 93.5}}


def test_values_missing_a_corner_fail(tmp_path):
    path = _values(tmp_path, ["gain,tt,92.9,dB,schematic"])
    with pytest.raises(measured.MeasuredError, match="no value of row gain at ss"):
        measured.read_values(path, ["gain"], ["tt", "ss"])


def test_values_garbled_fail(tmp_path):
    with pytest.raises(measured.MeasuredError, match="has no number"):
        measured.read_values(_values(tmp_path, ["gain,tt,n/a,dB,schematic"]), ["gain"], ["tt"])
    other = tmp_path / "other.csv"
    other.write_text("a,b\n1,2\n")
    with pytest.raises(measured.MeasuredError, match="not a values file"):
        measured.read_values(other, ["gain"], ["tt"])
    with pytest.raises(measured.MeasuredError, match="no values file"):
        measured.read_values(tmp_path / "none.csv", ["gain"], ["tt"])


# predictions against the schematic at the typical corner

def _simulate(bench):
    corner = corners(KIT)[0]["name"]
    command = ["signoff", "sim", "signoff/integrator_sky130.toml", bench, "--corner", corner, "--schematic",
               "--samples", "0"]
    # signoff sim exits non-zero on a missed row too (the noise row is missed), so the run counts once
    # its row has a value
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    row = measured.ROWS[bench][0]
    path = ROOT / "build" / "signoff" / f"integrator_sky130.sim.{bench}" / "spec" / "values.csv"
    try:
        return measured.read_values(path, [row], [corner])[row][corner]
    except measured.MeasuredError as error:
        pytest.fail(f"{error}\n{result.stdout}{result.stderr}")


@pytest.mark.parametrize("bench, key, tolerance, relative", [
    ("ac", "gain_db", GAIN_DB, False),
    ("noise", "white_nv", NOISE, True),
    ("supply", "supply_ua", SUPPLY, True),
])
def test_prediction_against_the_schematic(sized, bench, key, tolerance, relative):
    _, figures, _ = sized
    predicted = figures[corners(KIT)[0]["name"]][key]
    simulated = _simulate(bench)
    if relative:
        assert simulated == pytest.approx(predicted, rel=tolerance), (predicted, simulated)
    else:
        assert simulated == pytest.approx(predicted, abs=tolerance), (predicted, simulated)


def test_wiring_sums_the_pieces_of_a_net():
    found = measured.wiring(CASES / "extracted" / "rc_pieces.spice", ["ap", "an"])
    # ap and its piece ap__t1: 1.0e-16 + 0.5e-16 to vss and 2e-17 to ph1; the 9e-17 inside the net is left out
    assert found["ap"] == pytest.approx(1.7e-16, rel=1e-9)
    assert found["an"] == pytest.approx(1.7e-16, rel=1e-9)


def test_wiring_of_a_missing_net_fails():
    with pytest.raises(measured.MeasuredError, match="no net outp"):
        measured.wiring(CASES / "extracted" / "rc_pieces.spice", ["outp"])


def test_measured_reads_the_rows_of_a_signoff_run(tmp_path):
    lines = [f"{row},{corner},{value},unit,extracted"
             for row, value in (("gain", 99.5), ("noise", 30.5), ("swing", 1.05), ("supply", 24.5))
             for corner in ("tt", "ss")]
    path = _values(tmp_path, lines)
    target, values = measured.measure("sky130", ["tt", "ss"], views=tmp_path / "views", run_values=path)
    assert values["swing"] == {"tt": 1.05, "ss": 1.05}
    text = target.read_text()
    assert "read from" in text and "[supply]" in text


def test_measured_from_a_run_without_a_row_fails(tmp_path):
    path = _values(tmp_path, ["gain,tt,99.5,dB,extracted", "noise,tt,30.5,nV,extracted",
                              "supply,tt,24.5,uA,extracted"])
    with pytest.raises(measured.MeasuredError, match="no value of row swing at tt"):
        measured.measure("sky130", ["tt"], views=tmp_path / "views", run_values=path)


def test_measured_names_the_run_it_read(tmp_path):
    lines = [f"{row},tt,{value},unit,extracted" for row, value in (("gain", 99.5), ("noise", 30.5), ("swing", 1.05),
                                                                   ("supply", 24.5))]
    target, _ = measured.measure("sky130", ["tt"], views=tmp_path / "views", run_values=_values(tmp_path, lines),
                                 run_name="the release run of a day")
    assert 'source = "the rows of the release run of a day, read from ' in target.read_text()


def test_run_name_without_its_values_is_refused(capsys):
    from alosizer.cli import main

    with pytest.raises(SystemExit, match="--run names the run of --from, which is missing"):
        main(["measured", "--kit", "sky130", "--extracted", "--run", "a run"])
