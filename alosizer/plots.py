from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def gmid_plots(table_path, out_dir, vds=None):
    data = np.load(table_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    volts = data["vds"]
    column = int(np.argmin(abs(volts - (vds if vds is not None else volts[-1] / 2))))
    written = []
    for kind in ("nmos", "pmos"):
        figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.2))
        for index, length in enumerate(data["l"]):
            gm_id = data[f"{kind}_gm_id"][index, 0, :, column]
            id_w = data[f"{kind}_id_w"][index, 0, :, column]
            gds_id = data[f"{kind}_gds_id"][index, 0, :, column]
            keep = (id_w > 1e-12) & np.isfinite(gm_id)
            left.semilogx(id_w[keep], gm_id[keep], label=f"L {length:g} um")
            right.plot(gm_id[keep], (gm_id / gds_id)[keep], label=f"L {length:g} um")
        left.set_xlabel("ID/W (A/um)")
        left.set_ylabel("gm/ID (1/V)")
        right.set_xlabel("gm/ID (1/V)")
        right.set_ylabel("gm/gds")
        right.set_yscale("log")
        right.set_xlim(3, 30)
        for axis in (left, right):
            axis.grid(True, which="both", alpha=0.3)
        left.legend(fontsize=7)
        figure.suptitle(f"{kind}, {Path(table_path).stem}, |VDS| {volts[column]:.3f} V, VSB 0")
        figure.tight_layout()
        target = out_dir / f"{Path(table_path).stem}_{kind}.png"
        figure.savefig(target, dpi=90)
        plt.close(figure)
        written.append(target)
    return written
