import os
import subprocess
import time
from pathlib import Path

import numpy as np


class SimulationError(Exception):
    pass


def model_lines(kit, process, mismatch=False):
    section = kit.models["mismatch"] if mismatch else kit.models[{"tt": "typical", "ss": "slow", "ff": "fast"}[process]]
    return [f".lib {kit.path('models.lib')} {section}"]


def compatibility(kit):
    """The set lines of the kit's own ngspice start file, such as SKY130's ngbehavior=hsa."""
    path = kit.path("models.spiceinit")
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: the kit's ngspice start file is not readable ({error})") from None
    return [line.strip() for line in text.splitlines() if line.split()[:1] == ["set"]]


def run(kit, folder, deck, seed=1, name="deck"):
    """Run one deck with one thread in its own folder; return (output text, seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = compatibility(kit) + [f"set rndseed={seed}", "set num_threads=1"]
    osdi = kit.models.get("osdi")
    if osdi:
        init.append(f"osdi '{kit.path('models.osdi')}'")
    (folder / ".spiceinit").write_text("\n".join(line for line in init if line) + "\n")
    path = folder / f"{name}.sp"
    # rndseed of .spiceinit leaves agauss in the netlist unseeded; the option seeds it
    title, _, body = deck.partition("\n")
    path.write_text(f"{title}\n.option seed={seed}\n{body}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env=environment, stdin=subprocess.DEVNULL, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{path}: ngspice did not run ({error})") from None
    seconds = time.perf_counter() - start
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{path}: {detail}")
    return output, seconds


def read_raw(path):
    """Every plot of a binary ngspice raw file, as a list of {vector name: array}."""
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise SimulationError(f"{path}: no binary section after byte {position}")
        header = data[position:marker].decode("ascii", "replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if line.startswith("Variables:"):
                in_variables = True
                continue
            if in_variables:
                parts = line.split()
                if len(parts) >= 3:
                    names.append(parts[1])
                continue
            if ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        if "complex" in fields.get("Flags", ""):
            raise SimulationError(f"{path}: complex plots are not read")
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        if len(names) != count:
            raise SimulationError(f"{path}: {len(names)} variable names for {count} variables")
        start = marker + len(b"Binary:\n")
        size = count * points * 8
        if start + size > len(data):
            raise SimulationError(f"{path}: the data ends early")
        values = np.frombuffer(data[start:start + size], dtype="<f8").reshape(points, count)
        plots.append({_bare(name): values[:, index].copy() for index, name in enumerate(names)})
        position = start + size
    if not plots:
        raise SimulationError(f"{path}: no plot")
    return plots


def _bare(name):
    for wrapper in ("i(", "v("):
        if name.startswith(wrapper) and name.endswith(")"):
            return name[len(wrapper):-1]
    return name
