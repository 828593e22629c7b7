# ------------------------------------------------------------------
# cell_tools.py
# Edited copies of the cell netlists for the hand checks
# ------------------------------------------------------------------

import shutil
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def cells_copy(tmp_path, edits=None):
    """The cells folder with each (old, new) edit of a cell file applied."""
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    for name, changes in (edits or {}).items():
        path = folder / f"{name}.spice"
        text = path.read_text()
        for old, new in changes:
            assert old in text, f"{old!r} is not in {name}.spice"
            text = text.replace(old, new)
        path.write_text(text)
    return folder
