# ------------------------------------------------------------------
# lut_bench.py
# Table build time, one load against one process per point
# ------------------------------------------------------------------

import argparse
import itertools
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from wakes import kit, lut

REDUCED = lut.Grid(vgs=((0.0, 5.0, 1.0),),
                   vds=((0.0, 0.3, 0.1), (1.0, 5.0, 2.0)),
                   vsb=(0.0, 0.5),
                   lengths=(0.5, 1.0, 2.0),
                   temps=(27,))
AGREEMENT = 1e-6


def single_point(grid, vgs, vds, vsb, temp):
    return lut.Grid(vgs=((vgs, vgs, 1.0),), vds=((vds, vds, 1.0),), vsb=(vsb,),
                    lengths=grid.lengths, temps=(temp,), widths=grid.widths)


def run(corner="tt", grid=REDUCED, folder=None, kit_name=kit.KIT):
    """Times of both ways and the largest relative difference of their tables."""
    kit.combined_dir(kit_name)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        start = time.perf_counter()
        batch = lut.run_corner(corner, grid, folder / "batch", kit_name)
        batch_time = time.perf_counter() - start

        points = list(itertools.product(grid.temps, grid.vsb, grid.axis("vds"), grid.axis("vgs")))
        single = {}
        start = time.perf_counter()
        for index, (temp, vsb, vds, vgs) in enumerate(points):
            single[temp, vsb, vds, vgs] = lut.run_corner(
                corner, single_point(grid, vgs, vds, vsb, temp), folder / f"point_{index}", kit_name)
        single_time = time.perf_counter() - start

    difference = 0.0
    vgs_axis, vds_axis = list(grid.axis("vgs")), list(grid.axis("vds"))
    for (temp, vsb, vds, vgs), result in single.items():
        column, row, depth = vgs_axis.index(vgs), vds_axis.index(vds), list(grid.vsb).index(vsb)
        for key, array in result[temp].items():
            reference = batch[temp][key][:, :, depth, row, column]
            value = array[:, :, 0, 0, 0]
            scale = np.maximum(np.abs(reference), 1e-18)
            difference = max(difference, float(np.max(np.abs(value - reference) / scale)))
    return len(points), batch_time, single_time, difference


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.lut_bench",
                                     description="Time one reduced table grid built both ways.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        points, batch_time, single_time, difference = run(args.corner)
    except (lut.LutError, kit.KitError) as error:
        print(f"BENCH-LUT FAIL {error}")
        return 1
    print(f"{'way':28}{'points':>8}{'time s':>10}")
    print(f"{'one model load per corner':28}{points:8d}{batch_time:10.2f}")
    print(f"{'one ngspice run per point':28}{points:8d}{single_time:10.2f}")
    print(f"ratio {single_time / batch_time:.1f} over {points} points at {args.corner}, "
          f"{len(REDUCED.lengths)} lengths and both devices each, "
          f"largest table difference {difference:.1e}")
    if difference > AGREEMENT:
        print(f"BENCH-LUT FAIL the two ways differ by {difference:.1e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
