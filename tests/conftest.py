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


MISSES = Path(__file__).parent / "misses.toml"


def _misses():
    import tomllib

    if not MISSES.is_file():
        return {}
    data = tomllib.loads(MISSES.read_text())
    found = {}
    for entry in data.get("miss", []):
        if not isinstance(entry.get("test"), str) or not isinstance(entry.get("figures"), str):
            raise pytest.UsageError(f"{MISSES}: every miss needs 'test' and 'figures'")
        found[entry["test"]] = entry["figures"]
    return found


def pytest_collection_modifyitems(config, items):
    # a listed miss still runs and is reported as such, but does not fail the run
    misses = _misses()
    collected = {item.nodeid for item in items}
    files = {item.nodeid.split("::")[0] for item in items}
    # a run that picks single tests of a file (by node id or -k) collects only those
    picked = any("::" in argument for argument in config.args) or config.option.keyword
    stale = [] if picked else [test for test in misses if test.split("::")[0] in files and test not in collected]
    if stale:
        raise pytest.UsageError(f"{MISSES}: listed misses that no test has: {', '.join(stale)}")
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=False))
