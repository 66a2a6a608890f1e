import pytest

from alosizer import predictions

GM_TOLERANCE = 0.10
NOISE_TOLERANCE = 0.15
OFFSET_TOLERANCE = 0.25


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_device_gm(tmp_path, characterised, kind):
    kit, corner, table, _ = characterised
    result = predictions.device_gm(kit, table, corner, kind, 50e-6, 15.0, 1.0, tmp_path)
    assert result["simulated"] == pytest.approx(result["predicted"], rel=GM_TOLERANCE), result


def test_pair_white_noise(tmp_path, characterised):
    kit, corner, table, _ = characterised
    # the input pair of each kit's budget, with long NMOS current-source loads
    gm_in, gm_id_in, length = {"sky130": (50e-6, 15.0, 4.0), "sg13g2": (80e-6, 18.0, 2.0)}[kit.name]
    result = predictions.pair_noise(kit, table, corner, gm_in, gm_id_in, length, 10.0, length, tmp_path)
    assert result["simulated"] == pytest.approx(result["predicted"], rel=NOISE_TOLERANCE), result


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_offset(tmp_path, characterised, kind):
    kit, corner, table, coefficients = characterised
    values = coefficients[kind]
    # 8 um by 1 um is none of the characterised areas
    result = predictions.pair_offset(kit, values["avt_mv_um"], kind, 8.0, 1.0, 2e-6,
                                     200, 2, tmp_path)
    assert result["simulated"] == pytest.approx(result["predicted"], rel=OFFSET_TOLERANCE), result
