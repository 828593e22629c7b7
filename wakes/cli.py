# ------------------------------------------------------------------
# cli.py
# The wakes command and its subcommands
# ------------------------------------------------------------------

import argparse
import importlib
import sys

COMMANDS = {
    "lut":   ("wakes.lut",   "build and check the lookup tables of the 5 V devices"),
    "size":  ("wakes.size",  "size the program path and write the sizes file"),
    "cells": ("wakes.cells", "generate the schematics and layout sizes from the sizes file"),
    "agree": ("wakes.agree", "compare the tool's predictions with simulation"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    listing = "\n".join(f"  {name:7}{about}" for name, (_, about) in COMMANDS.items())
    parser = argparse.ArgumentParser(
        prog="wakes", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Sizing of eFuse OTP program and read paths.",
        epilog=f"commands:\n{listing}\n\n`wakes COMMAND --help` describes each one.")
    parser.add_argument("command", choices=COMMANDS, metavar="COMMAND")
    parser.add_argument("arguments", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)
    if not argv:
        parser.print_help()
        return 2
    args = parser.parse_args(argv[:1])
    module = importlib.import_module(COMMANDS[args.command][0])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
