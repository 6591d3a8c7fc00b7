"""ngspice runs

One ngspice run in a folder of its own, with the kit's .spiceinit beside the
deck and one thread, and the figures it printed as "name = value".
"""

import math
import os
import re
import subprocess
from pathlib import Path

from .tech import kit


class SpiceError(RuntimeError):
    """An ngspice run that failed, ran over its time or printed no figure asked for."""


def run(deck, folder, name="deck", timeout=300):
    """Write a deck into a folder, run ngspice on it and return what it printed."""
    # ngspice runs inside the folder, so a relative deck path would miss
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    # The kit's models run on several threads unless told, and every run here has one
    init = (kit().ngspice / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "PDK": kit().name, "PDK_ROOT": str(kit().root)}
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran over {timeout} s on {path}") from error
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {path}: {result.stderr[-800:]}")
    return result.stdout


def printed(text, name):
    """The finite number that a run printed as 'name = value'; a missing, garbled or infinite figure is an error."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if match is None:
        raise SpiceError(f"the run printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SpiceError(f"the run printed {name} = {match.group(1)}, which is no number") from None
    if not math.isfinite(value):
        raise SpiceError(f"the run printed {name} = {match.group(1)}, which is no finite figure")
    return value


# Diode corner of each MOS process; the kit's cornerDIO.lib has tt, ss and ff only
DIODE_CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


def corner_header(folder, seed=None, vdd=3.3, process="tt", temp=27, res="typ", cap="typ", name=None):
    """Write a corner header as signoff writes one, by default at tt and 27 C, and return its path.

    With a seed the header takes the kit's mismatch models and that seed, as
    signoff's header of one Monte Carlo sample does. You give it to the
    measurement commands outside signoff, as their --header.
    """
    models = kit().ngspice / "models"
    if process not in DIODE_CORNERS:
        raise ValueError(f"unknown MOS corner {process!r}: the kit's cornerMOShv.lib has {sorted(DIODE_CORNERS)}")
    for kind, value in (("res", res), ("cap", cap)):
        if value not in ("typ", "bcs", "wcs"):
            raise ValueError(f"unknown {kind} corner {value!r}: give typ, bcs or wcs")
    mismatch = "_mismatch" if seed is not None else ""
    lines = [
        f"* {process} {temp} C, res {res}, cap {cap}{'' if seed is None else f', sample {seed}'}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}{mismatch}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}{mismatch}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".lib {models / 'cornerDIO.lib'} dio_{DIODE_CORNERS[process]}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    if name is None:
        name = "header" if seed is None else f"header_{seed}"
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
