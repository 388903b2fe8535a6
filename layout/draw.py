# Haclamp layout

import argparse
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

BLOCKS = ["clamp", "pad_diodes", "detector", "driver", "level_up", "level_down", "tgate"]


def draw_block(layout, name):
    """Draw one leaf block and return its cell and its port landings."""
    module = importlib.import_module(name)
    cell, ports = module.draw(layout)
    if cell.name != name:
        raise RuntimeError(f"block {name} drew a cell named {cell.name}")
    return cell, ports


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the Haclamp leaf blocks and the whole cell.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--blocks", nargs="*", default=BLOCKS, help="leaf blocks to draw")
    arguments = parser.parse_args(argv)

    # draw each leaf into its own file
    for name in arguments.blocks:
        print(f"drawing {name}", file=sys.stderr)
        layout = kit.new_layout()
        cell, _ = draw_block(layout, name)
        path = os.path.join(arguments.out, f"{name}.gds")
        kit.write(layout, cell, path)
        print(f"  wrote {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
