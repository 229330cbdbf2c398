import os
import shutil
import subprocess
from pathlib import Path

from .measure import MeasurementError, read_wrdata


class EvaluationError(RuntimeError):
    pass


CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -40},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 105},
    "ss_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": 105},
    "ff_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": -40},
}


def pdk_environment():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EvaluationError("PDK_ROOT is not set")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise EvaluationError(f"no ngspice set-up at {spiceinit}")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return environment, spiceinit


def version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \n")
    raise EvaluationError("ngspice did not report its version")


def run_deck(folder, deck, outputs):
    """Run one batch deck in folder and return the named wrdata files' waveforms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment, spiceinit = pdk_environment()
    shutil.copy(spiceinit, folder / ".spiceinit")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise EvaluationError(f"ngspice exit {result.returncode} in {folder}")
    waves = {}
    for name, vectors in outputs.items():
        try:
            waves[name] = read_wrdata(folder / name, vectors)
        except MeasurementError as error:
            raise EvaluationError(str(error)) from error
    return waves
