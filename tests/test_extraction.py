import math
import subprocess
from pathlib import Path

import pytest

from alosizer.parasitics import ExtractionError, balance, mismatch, read_extracted, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "extracted" / "switch_pair.spice"
CONFIG = "signoff/integrator_sky130.toml"

# the paired nodes of each cell and the nets both sides must see alike; the chopper's substrate is
# its p-tap ring (vss), the others' is Magic's untied_substrate
PAIRED = {
    "chopper": ([("ap", "an"), ("bp", "bn")], ["vss", "ph1", "ph2"]),
    "input_pair": ([("gp", "gn"), ("dp", "dn")], ["untied_substrate", "tail", "vdd"]),
    "mim_cint": ([("outp", "outn")], ["untied_substrate"]),
    "mim_cint_stack": ([("outp", "outn")], ["untied_substrate"]),
}


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / CASE.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_reads_the_case():
    extraction = read_extracted(CASE)
    assert extraction.name == "switch_pair"
    assert extraction.ports == ["ap", "an", "bp", "bn", "ph1", "vss"]
    assert len(extraction.devices) == 2
    assert extraction.devices[1][3][-1] == "l=0.5"
    assert extraction.between("ap", "ph1") == pytest.approx(75e-18)
    assert extraction.between("ph1", "an") == pytest.approx(75e-18)
    assert extraction.between("bn", "ph1") == 0.0
    assert "untied_substrate" in extraction.nets


@pytest.mark.parametrize("text, value", [("1.5e-16", 1.5e-16), ("0.075f", 7.5e-17), ("2p", 2e-12),
                                         ("3meg", 3e6), ("4F", 4e-15), ("2pF", 2e-12), ("-1e-3", -1e-3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "1e-15x2", "fF", "1..2", "nan", "1e999"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        spice_number(text)


@pytest.mark.parametrize("first, second, passed", [
    (100e-18, 110e-18, True), (110e-18, 100e-18, True),
    (100e-18, 110.2e-18, False), (110.2e-18, 100e-18, False),
])
def test_ten_percent_limit(tmp_path, first, second, passed):
    path = edited(tmp_path, "Cw0 ap vss 1.0e-16\nCw1 an vss 1.0e-16",
                  f"Cw0 ap vss {first!r}\nCw1 an vss {second!r}")
    (row,) = balance(read_extracted(path), [("ap", "an")], ["vss"])
    assert row.passed is passed


def test_unequal_sides_fail_in_both_orders():
    extraction = read_extracted(CASE)
    one, = balance(extraction, [("bp", "bn")], ["vss"])
    other, = balance(extraction, [("bn", "bp")], ["vss"])
    assert not one.passed and not other.passed
    assert one.mismatch == pytest.approx(other.mismatch) == pytest.approx(1 / 3)
    assert "FAIL bp/bn to vss" in one.line()


def test_a_capacitance_on_one_side_only_fails():
    row, = balance(read_extracted(CASE), [("bp", "bn")], ["ph1"])
    assert row.values == (40e-18, 0.0)
    assert math.isinf(row.mismatch) and not row.passed


def test_equal_sides_pass():
    rows = balance(read_extracted(CASE), [("ap", "an")], ["vss", "ph1", "untied_substrate"])
    assert all(row.passed for row in rows)
    assert mismatch(0.0, 0.0) == 0.0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no extracted netlist"):
        read_extracted(tmp_path / "chopper.spice")


def test_missing_net_fails():
    with pytest.raises(ExtractionError, match="no net ph2"):
        balance(read_extracted(CASE), [("ap", "an")], ["ph2"])


def test_pair_member_as_other_net_fails():
    with pytest.raises(ExtractionError, match="part of the pair"):
        balance(read_extracted(CASE), [("ap", "an")], ["an"])


@pytest.mark.parametrize("old, new, message", [
    ("Cw2 ap ph1 7.5e-17", "Cw2 ap ph1 7.5e-17 m=2", "unparsed capacitor"),
    ("Cw2 ap ph1 7.5e-17", "Cw2 ap ph1 seven", "not a number"),
    ("Cw2 ap ph1 7.5e-17", "Cw2 ap ap 7.5e-17", "garbled capacitor"),
    ("Cw2 ap ph1 7.5e-17", "Cw2 ap ph1 -7.5e-17", "garbled capacitor"),
    ("Cw2 ap ph1 7.5e-17", "L1 ap ph1 1n", "unparsed line"),
    ("Cw2 ap ph1 7.5e-17", ".include other.spice", "unparsed line"),
    ("X0 bp ph1 ap vss sky130_fd_pr__nfet_01v8 ad=0.28", "X0 bp ph1 ap vss w=2 sky130_fd_pr__nfet_01v8 ad=0.28",
     "unparsed device"),
    ("Rfloat0 untied_substrate 0 1e15", "Rfloat0 untied_substrate 0", "unparsed resistor"),
    (".ends switch_pair", "", "no .ends"),
    (".ends switch_pair", ".ends switch_pair\nCw9 ap bn 1e-16", "text after .ends"),
    (".subckt switch_pair ap an bp bn ph1 vss", "", "before .subckt"),
    ("Cw0 ap vss 1.0e-16", ".subckt other a b", "second .subckt"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(ExtractionError, match=message):
        read_extracted(edited(tmp_path, old, new))


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ExtractionError, match="no .subckt"):
        read_extracted(path)


@pytest.fixture(scope="module")
def extracted():
    """Magic's extraction of the built cells, as signoff writes it for the benches."""
    cells = sorted(PAIRED)
    for cell in cells:
        assert (ROOT / "build" / "sky130" / cell / f"{cell}.gds").is_file(), f"{cell} is not built; run make"
    run = subprocess.run(["signoff", "extract", CONFIG, *cells], cwd=ROOT, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return ROOT / "build" / "extracted"


@pytest.mark.parametrize("cell", sorted(PAIRED))
def test_paired_nodes_see_the_same_capacitance(extracted, cell):
    pairs, others = PAIRED[cell]
    rows = balance(read_extracted(extracted / f"{cell}.spice"), pairs, others)
    assert len(rows) == len(pairs) * len(others)
    assert all(row.passed for row in rows), "\n".join(row.line() for row in rows)


def test_first_chopper_drawing_fails():
    pairs, others = PAIRED["chopper"]
    rows = balance(read_extracted(CASE.parent / "chopper_first_drawing.spice"), pairs, others)
    failed = {(row.pair, row.other) for row in rows if not row.passed}
    assert {(("bp", "bn"), "vss"), (("bp", "bn"), "ph1"), (("bp", "bn"), "ph2")} <= failed


# capacitance per area of the two C_int cells, as the kit file's comment gives it

MIM_PARAMETERS = Path("/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice")
DENSITY_FF_UM2 = {"mim_cint": 1.67, "mim_cint_stack": 3.26}


def mim_parameter(name):
    import re

    found = re.search(rf"\.param {name} = \{{([-+0-9.e]+)\+corner_factor\*", MIM_PARAMETERS.read_text())
    assert found, name
    return float(found.group(1))


def capacitance_per_area(path, gds):
    """Devices at the model's nominal area capacitance plus Magic's wiring between the terminals, per um2 of box."""
    import klayout.db as db

    extraction = read_extracted(path)
    area, grow = mim_parameter("sw_cap_mim_ca") * 1e15, mim_parameter("sw_cap_mim_dw") * 1e6
    total = 0.0
    for name, nets, _, parameters in extraction.devices:
        assert set(nets) == {"outp", "outn"}, (name, nets)
        values = {key.lower(): spice_number(value) for key, value in (item.split("=") for item in parameters)}
        total += area * (values["w"] + grow) * (values["l"] + grow)
    total += extraction.between("outp", "outn") * 1e15
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return total / (box.width() * box.height())


@pytest.mark.parametrize("cell", sorted(DENSITY_FF_UM2))
def test_capacitance_per_area_of_the_c_int_cells(extracted, cell):
    found = capacitance_per_area(extracted / f"{cell}.spice", ROOT / "build" / "sky130" / cell / f"{cell}.gds")
    assert found == pytest.approx(DENSITY_FF_UM2[cell], rel=0.01)


def test_stacked_c_int_holds_nearly_twice_the_capacitance_per_area(extracted):
    single, stacked = (capacitance_per_area(extracted / f"{cell}.spice", ROOT / "build" / "sky130" / cell / f"{cell}.gds")
                       for cell in ("mim_cint", "mim_cint_stack"))
    assert stacked / single == pytest.approx(1.96, abs=0.02)
