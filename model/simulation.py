"""ngspice runs for the model bench: decks through the sign-off header, batch runs and their checks."""

import os
import re
import subprocess
from pathlib import Path

from balcor.measure import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# Kit models that the header's corner libraries expect as OSDI
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# A failed operating point may end in a transient one, which we reject as well
FAILURES = re.compile(r"(?im)^.*(\berror\b|aborted|too many iterations|timestep too small|no convergence|"
                      r"stepping failed|transient op|cannot|unable to open|undefined|not found|fatal).*$")


class SimulationError(MeasurementError):
    """A run that failed, or left a figure that cannot be read."""


def setting(name, number=True):
    value = os.environ.get(f"SIGNOFF_{name}", "").strip()
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set")
    if not number:
        return value
    try:
        return float(value)
    except ValueError:
        raise SimulationError(f"SIGNOFF_{name} is not a number: {value!r}") from None


def path_setting(name):
    path = Path(setting(name, number=False))
    if not path.exists():
        raise SimulationError(f"SIGNOFF_{name} names no file or folder: {path}")
    return path


def spiceinit(folder):
    kit = os.environ.get("PDK_ROOT", "").strip()
    if not kit:
        raise SimulationError("PDK_ROOT is not set")
    libraries = [Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / name for name in KIT_OSDI]
    libraries.append(ROOT / "build" / "tft.osdi")
    for path in libraries:
        if not path.is_file():
            raise SimulationError(f"missing model library {path}")
    lines = ["set num_threads=1", *(f"osdi '{path}'" for path in libraries)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def standard_cells():
    kit = os.environ.get("PDK_ROOT", "").strip()
    path = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"missing standard cells {path}")
    return path


def run(folder, stem, text, temp):
    """Run one deck in batch mode and return its log; any sign of failure raises."""
    folder = Path(folder)
    deck = folder / f"{stem}.cir"
    log = folder / f"{stem}.log"
    deck.write_text(text)
    for old in folder.glob(f"{stem}_*.txt"):
        old.unlink()
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}: {result.stderr[-400:]}")
    output = log.read_text() if log.exists() else ""
    return check_log(output, temp, log)


def check_log(output, temp, where="ngspice"):
    trouble = FAILURES.search(output)
    if trouble:
        raise SimulationError(f"{where}: {trouble[0].strip()}")
    if f"TEMP = {temp:f}" not in output:
        raise SimulationError(f"{where}: no analysis ran at {temp:g} C")
    return output


def figures(output, names):
    """Values printed as 'name = number' by echo or meas, each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", output)
        if len(values) != 1:
            raise SimulationError(f"{name} is printed {len(values)} times, once was expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise SimulationError(f"{name} is not a number: {values[0]!r}") from None
    return found


def waveforms(path, names):
    return read_wrdata(path, names)
