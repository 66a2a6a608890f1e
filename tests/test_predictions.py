import numpy as np
import pytest

from alosizer import predictions
from alosizer.characterise import noise_grid

GM_TOLERANCE = 0.10
NOISE_TOLERANCE = 0.15
OFFSET_TOLERANCE = 0.25


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_device_gm(tmp_path, characterised, kind):
    kit, corner, table, _ = characterised
    result = predictions.device_gm(kit, table, corner, kind, 50e-6, 15.0, 1.0, tmp_path)
    assert result["simulated"] == pytest.approx(result["predicted"], rel=GM_TOLERANCE), result


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("finger", [2.0, 16.0])
def test_device_gm_in_fingers_of_the_cells(tmp_path, characterised, kind, finger):
    kit, corner, table, _ = characterised
    # the chopper's switches are drawn in 2 um fingers and the input pair of the first cells in 16 um
    result = predictions.device_gm(kit, table, corner, kind, 50e-6, 15.0, 1.0, tmp_path, finger)
    assert result["w"] == pytest.approx(result["fingers"] * finger)
    assert result["simulated"] == pytest.approx(result["predicted"], rel=GM_TOLERANCE), result


def test_pair_white_noise(tmp_path, characterised):
    kit, corner, table, _ = characterised
    gm_in, gm_id_in, length = predictions.PAIRS[kit.name]
    result = predictions.pair_noise(kit, table, corner, gm_in, gm_id_in, length, 10.0, length, tmp_path)
    assert result["simulated"] == pytest.approx(result["predicted"], rel=NOISE_TOLERANCE), result


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_device_noise(tmp_path, characterised, kind):
    kit, corner, table, _ = characterised
    gm_id, l, vds, vsb = predictions.NOISE_POINTS[kit.name][kind]
    result = predictions.device_noise(kit, table, corner, kind, gm_id, l, vds, vsb, tmp_path)
    # the point lies between the nodes of every axis of the noise tables, VSB = 0 among them
    vgs_nodes, vds_nodes, vsb_nodes = noise_grid(kit)
    for value, nodes in ((result["table_vgs"], vgs_nodes), (vds, vds_nodes), (vsb, vsb_nodes), (l, table.lengths)):
        assert np.min(np.abs(nodes - value)) > 1e-3, (value, nodes)
    for key in ("white", "flicker_1hz", "flicker_chopper"):
        assert result["simulated"][key] == pytest.approx(result["predicted"][key], rel=NOISE_TOLERANCE), (key, result)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_offset(tmp_path, characterised, kind):
    kit, corner, table, coefficients = characterised
    values = coefficients[kind]
    # 8 um by 1 um is none of the characterised areas
    result = predictions.pair_offset(kit, values["avt_mv_um"], kind, 8.0, 1.0, 2e-6,
                                     200, 2, tmp_path)
    assert result["simulated"] == pytest.approx(result["predicted"], rel=OFFSET_TOLERANCE), result


# reading the white part from ngspice's noise generators

def generators():
    # one BSIM4 device and one PSP device, as ngspice names their sums and generators (V/rtHz)
    plot = {"frequency": np.array([1.0, 4096.0]),
            "onoise.m.xm.mmodel": np.zeros(2),
            "onoise.m.xm.mmodel.id": np.full(2, 3.0),
            "onoise.m.xm.mmodel.rd": np.full(2, 4.0),
            "onoise.m.xm.mmodel.1overf": np.array([12.0, 1.0]),
            "onoise_n.xp.npsp": np.zeros(2),
            "onoise_n.xp.npsp_idid": np.full(2, 2.0),
            "onoise_n.xp.npsp_ididedge": np.full(2, 1.0),
            "onoise_n.xp.npsp_flicker": np.array([5.0, 0.5])}
    plot["onoise_spectrum"] = np.sqrt([30.0 + 144.0 + 25.0, 30.0 + 1.0 + 0.25])
    return plot


def test_white_part_is_the_sum_of_the_white_generators():
    total, white = predictions.split_noise(generators())
    # 3^2 + 4^2 of the BSIM4 device and 2^2 + 1^2 of the PSP device, whose idid is no device sum
    assert white == pytest.approx([30.0, 30.0])
    assert total == pytest.approx([30.0 + 144.0 + 25.0, 30.0 + 1.0 + 0.25])


@pytest.mark.parametrize("drop", ["onoise.m.xm.mmodel.1overf", "white"])
def test_noise_plot_without_both_kinds_of_generator_fails(drop):
    plot = generators()
    if drop == "white":
        for name in [name for name in plot if name.endswith((".id", ".rd", "_idid", "_ididedge"))]:
            del plot[name]
    else:
        del plot[drop]
        del plot["onoise_n.xp.npsp_flicker"]
    with pytest.raises(ValueError, match="no generators of both kinds"):
        predictions.split_noise(plot)


def test_white_generators_above_the_total_fail():
    plot = generators()
    plot["onoise_spectrum"] = plot["onoise_spectrum"] / 10
    with pytest.raises(ValueError, match="exceed the total"):
        predictions.split_noise(plot)
