from pathlib import Path

import klayout.db as kdb


class LayoutCheckError(Exception):
    pass


def layers_under_mim(kit):
    """The layers that must not lie under a MIM: wells, diffusion, tap, gate and the contact metals."""
    names = [kit.role("diffusion"), kit.role("tap_diffusion"), kit.role("gate")]
    names += [level.metal for level in kit.contacts]
    for kind in ("nmos", "pmos"):
        names += kit.layer_list(kind, "well")
    return list(dict.fromkeys(names))


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not readable as a layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def mim_overlaps(kit, path):
    """Every piece of a forbidden layer under a MIM shape, as (layer, box in um).

    SKY130's capm.10 forbids a MIM over nwell, diff, tap, poly, li and met1; neither of
    signoff's decks runs it, so the project does.
    """
    layout, top = read_layout(path)
    number, datatype = kit.layers[kit.devices["mim"]["mim"]]
    index = layout.find_layer(number, datatype)
    mim = kdb.Region(top.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()
    if mim.is_empty():
        raise LayoutCheckError(f"{path}: no MIM shape to check")
    found = []
    for name in layers_under_mim(kit):
        number, datatype = kit.layers[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        under = kdb.Region(top.begin_shapes_rec(index)).merged() & mim
        for polygon in under.each():
            box = polygon.bbox()
            found.append((name, (box.left * layout.dbu, box.bottom * layout.dbu,
                                 box.right * layout.dbu, box.top * layout.dbu)))
    return found
