# Run as: klayout -zz -r jutrack/layout/assemble.py -rd cell=NAME -rd out=FILE.gds
import importlib
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))


def main(name, out):
    module = importlib.import_module(f"jutrack.layout.{name.lower()}")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = module.build(layout)
    if top.name != name:
        raise RuntimeError(f"{module.__name__} built {top.name}, not {name}")

    # Flat, as the kit's cells are: every cell's file has PCell variants of the same
    # names, which a block merge would take as one cell.
    top.flatten(-1, True)
    layout.cleanup()
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out, options)


main(cell, out)  # noqa: F821, set by -rd
