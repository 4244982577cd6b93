import contextlib
import os
import subprocess
import tempfile
from pathlib import Path

# Rescap file of each passive corner; parameters_res_* and parameters_cap_* take the same suffix
PASSIVES = {"nom": "res_typical__cap_typical", "low": "res_low__cap_low", "high": "res_high__cap_high"}


class SweepError(Exception):
    pass


def kit_dir():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    combined = pdk_root / "sky130A" / "libs.tech" / "combined"
    if not (combined / "continuous" / "models_fet.spice").is_file():
        raise SweepError(f"no SKY130 models under {combined}")
    return combined


def model_header(process="tt", passives="nom"):
    """The kit's expanded sections, as the sign-off decks load them."""
    combined = kit_dir()
    rescap = PASSIVES[passives]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{passives}.spice",
        f"continuous/parameters_cap_{passives}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    return lines + [f".include {combined / name}" for name in includes]


@contextlib.contextmanager
def ran(deck, prefix):
    """Runs a deck in a scratch folder, and yields the folder with what ngspice wrote and its output."""
    with tempfile.TemporaryDirectory(prefix=prefix) as folder:
        folder = Path(folder)
        (folder / "sweep.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise SweepError(f"ngspice failed on {prefix.rstrip('_')}:\n{result.stderr[-2000:]}")
        yield folder, result.stdout


def read_columns(path):
    """A wrdata file with vector names, as one list of values for each name."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SweepError(f"{path}: incomplete sweep data")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}
