# ------------------------------------------------------------------
# kit.py
# SKY130A model header for the project's own decks
# ------------------------------------------------------------------

import os
from pathlib import Path

KIT = "sky130A"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "high", "low")
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")


class KitError(Exception):
    pass


def combined_dir(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    directory = Path(root) / kit / "libs.tech" / "combined"
    if not directory.is_dir():
        raise KitError(f"no kit {kit} under {root}")
    return directory


def header(process, res="typical", cap="typical", kit=KIT):
    """Lines that load the continuous models at one corner, as the sign-off does."""
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise KitError(f"unknown passive corner res={res} cap={cap}")
    directory = combined_dir(kit)
    continuous = directory / "continuous"
    suffix = {"typical": "nom", "high": "high", "low": "low"}
    files = [continuous / f"parameters_fet_{process}.spice",
             continuous / f"parameters_res_{suffix[res]}.spice",
             continuous / f"parameters_cap_{suffix[cap]}.spice"]
    files += [continuous / f"{name}.spice" for name in MODEL_FILES]
    files += [directory / "corners" / f"{process}.spice",
              directory / "corners" / process / "specialized_cells.spice",
              directory / "rescap" / f"res_{res}__cap_{cap}.spice",
              directory / "rescap" / f"res_{res}__cap_{cap}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise KitError(f"kit file missing: {missing[0]}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    return "\n".join(lines) + "\n"
