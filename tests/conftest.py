import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


@pytest.fixture
def run_module():
    """Run python3 -m baysteer.NAME as signoff does, from the project root."""

    def run(name, *args, folder=None):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        environment["PYTHONPATH"] = str(ROOT)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run([sys.executable, "-m", f"baysteer.{name}", *args], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)

    return run


def draw_gds(path, boxes, labels=(), cell="top"):
    """Write a GDS of one cell from boxes in um, keyed by (layer, datatype), and (layer, text, x, y) labels."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, items in boxes.items():
        index = layout.layer(*layer)
        for box in items:
            top.shapes(index).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path
