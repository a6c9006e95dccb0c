"""The amapump command."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import __version__
from .design import DesignError, load


def _write_all(directory, files):
    """Write {name: bytes} into directory so that either all files land or none."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, data in files.items():
            handle, temporary = tempfile.mkstemp(dir=directory, prefix=f".{name}.")
            with os.fdopen(handle, "wb") as stream:
                stream.write(data)
            staged.append((temporary, directory / name))
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, final in staged:
        os.replace(temporary, final)
    return [final for _, final in staged]


def _gds_bytes(layout):
    handle, temporary = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    try:
        layout.write(temporary)
        return Path(temporary).read_bytes()
    finally:
        os.unlink(temporary)


def tile(args):
    from .tile import layouts

    design = load(args.design)
    files = {f"{cell}.gds": _gds_bytes(layout) for cell, layout in layouts(design).items()}
    for path in _write_all(args.output, files):
        print(f"wrote {path}")


def netlist(args):
    from .netlist import netlists

    design = load(args.design)
    files = {f"{cell}.spice": text.encode() for cell, text in netlists(design, args.design).items()}
    for path in _write_all(args.output, files):
        print(f"wrote {path}")


def floorplan(args):
    from .tile import floorplan as sizes

    design = load(args.design)
    for cell, (width, height) in sizes(design).items():
        print(f"{cell}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


def parser():
    top = argparse.ArgumentParser(prog="amapump", description=__doc__)
    top.add_argument("--version", action="version", version=f"amapump {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tile", help="draw every cell of a design, one GDS file each")
    command.add_argument("design")
    command.add_argument("-o", "--output", default="build/gds")
    command.set_defaults(run=tile)

    command = commands.add_parser("netlist", help="write every cell's schematic as SPICE")
    command.add_argument("design")
    command.add_argument("-o", "--output", default="build/spice")
    command.set_defaults(run=netlist)

    command = commands.add_parser("floorplan", help="print each cell's size from the tiler's floorplan")
    command.add_argument("design")
    command.set_defaults(run=floorplan)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except DesignError as error:
        print(f"amapump: error: {error}", file=sys.stderr)
        return 1
    return 0
