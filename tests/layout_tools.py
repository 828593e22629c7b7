# ------------------------------------------------------------------
# layout_tools.py
# Cell scripts drawn by Magic and read back from their GDS
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb

from gds_tools import LABEL_DATATYPE
from wakes.fuse_well import LAYERS

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
SIZES = ROOT / "build" / "layout" / "otp16_sizes.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/missing")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
PIN_DATATYPE = 16


def draw(folder, cell, edits=None, script=None, sizes=True):
    """Runs the script of cell on the built sizes with edits (None deletes a key)."""
    if sizes:
        text = SIZES.read_text()
        for key, value in (edits or {}).items():
            line = rf"^set sizes\({re.escape(key)}\)\s+\S+\n"
            new = "" if value is None else f"set sizes({key}) {value}\n"
            text, count = re.subn(line, new, text, flags=re.M)
            assert count == 1, key
        (folder / "otp16_sizes.tcl").write_text(text)
    script = script or LAYOUT / f"{cell}.tcl"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=folder, env={**os.environ, "LAYOUT_OUT": str(folder)},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    gds = folder / f"{cell}.gds"
    return (gds if gds.exists() else None), result.stdout + result.stderr


def drawn_or_stopped(folder, cell, says, edits=None, script=None, sizes=True):
    """Draws cell, which must give a GDS for says None and otherwise stop with says."""
    gds, output = draw(folder, cell, edits, script, sizes)
    if says is None:
        assert gds, output
    else:
        assert gds is None, f"{cell} was drawn"
        assert says in output, output
    return gds, output


def edited_script(folder, cell, name, value):
    """A copy of the script of cell, beside common.tcl, with one figure set to value."""
    script_folder = folder / "layout"
    script_folder.mkdir()
    shutil.copy(LAYOUT / "common.tcl", script_folder)
    script = LAYOUT / f"{cell}.tcl"
    text, count = re.subn(rf"^set {name}\s+\S+$", f"set {name} {value}", script.read_text(), flags=re.M)
    assert count == 1, name
    copy = script_folder / script.name
    copy.write_text(text)
    return copy


def stacked_drc(folder, gds, cell, pitch, copies=3):
    """Magic's full DRC error count of copies of a cell stacked at a pitch in um."""
    lines = ["gds readonly true", f"gds read {gds}", "load stack -force"]
    for copy in range(copies):
        y = f"{copy * pitch:.3f}um"
        lines += [f"box 0um {y} 0um {y}", f"getcell {cell} child 0 0 parent 0um {y}"]
    lines += ["select top cell", "expand", "drc style drc(full)", "drc check", "drc catchup",
              'puts "stack errors [drc list count total]"', "quit -noprompt"]
    script = folder / "stack.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    match = re.search(r"^stack errors (\d+)$", output, re.M)
    assert match, output
    return int(match.group(1))


class Drawn:
    """Flattened layers and pins of a written cell, in database units."""

    def __init__(self, gds):
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()
        self.um = 1 / self.layout.dbu

    def region(self, layer, datatype=None):
        number, drawn = LAYERS[layer]
        index = self.layout.find_layer(number, drawn if datatype is None else datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index))

    def pin(self, name, layer):
        """Box of the pin shape under the label name."""
        index = self.layout.find_layer(LAYERS[layer][0], LABEL_DATATYPE)
        labels = [shape.text_pos for shape in self.top.shapes(index).each()
                  if shape.is_text() and shape.text_string == name]
        assert len(labels) == 1, f"{len(labels)} labels {name} on {layer}"
        point = labels[0]
        boxes = [shape.bbox() for shape in self.region(layer, PIN_DATATYPE).each()
                 if shape.bbox().contains(point)]
        assert len(boxes) == 1, f"{len(boxes)} pin shapes of {name} on {layer}"
        return boxes[0]

    def rail(self, pin, y0, y1):
        """Box of the met3 over the x range of a pin between y0 and y1, through the pin."""
        band = self.region("met3") & kdb.Region(kdb.Box(pin.left, y0, pin.right, y1))
        boxes = [shape.bbox() for shape in band.merged().each() if shape.bbox().overlaps(pin)]
        assert len(boxes) == 1
        return boxes[0]

    def met4_over(self, box):
        """Merged met4 pieces that touch a box."""
        return [shape for shape in self.region("met4").merged().each() if shape.bbox().overlaps(box)]

    def cuts(self, layer, box):
        return [shape.bbox() for shape in (self.region(layer) & kdb.Region(box)).each()]
