import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent


def test_the_own_layout_example_runs_and_labels_both_copies(tmp_path):
    out = tmp_path / "own_top.gds"
    result = subprocess.run([sys.executable, str(ROOT / "examples/own_layout.py"), str(out)], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("own_top")
    labels = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = shape.dtext.trans.disp
    assert sorted(labels) == ["in_a", "in_b", "out_a", "out_b"]
    assert labels["in_b"].x == -labels["in_a"].x and labels["in_b"].y == labels["in_a"].y


def test_two_integers_make_a_rotation_not_a_shift():
    trans = db.DTrans(50, 0)
    assert trans.disp == db.DVector(0, 0) and trans.rot == 2
    assert db.DTrans(db.DVector(50.0, 0.0)).disp == db.DVector(50.0, 0.0)
