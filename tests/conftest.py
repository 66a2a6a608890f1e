import json
from pathlib import Path

import pytest

from alosizer.characterise import corners
from alosizer.gmid import Table
from alosizer.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


@pytest.fixture(scope="session", params=["sky130", "sg13g2"])
def characterised(request):
    """The kit, its typical table and its mismatch coefficients, as make characterise left them."""
    kit = load_kit(request.param)
    corner = corners(kit)[0]
    table = Table(BUILD / kit.name / "lut" / f"{corner['name']}.npz", kit)
    coefficients = json.loads((BUILD / kit.name / "lut" / "mismatch.json").read_text())
    return kit, corner, table, coefficients
