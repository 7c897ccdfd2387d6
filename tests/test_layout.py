"""Placement of the drawn delay array."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "delay_array.tcl"
ROW = {"timing", "driver", "timing_dummy", "driver_dummy"}


def read_mag(path):
    """Instances (cell and bounding box) and labels of a Magic cell, in its own units."""
    instances, labels = {}, {}
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["use"]:
            cell, name = words[1], words[2]
            transform = box = None
            for following in lines[index + 1:index + 4]:
                fields = following.split()
                if fields[:1] == ["transform"]:
                    transform = [int(value) for value in fields[1:7]]
                elif fields[:1] == ["box"]:
                    box = [int(value) for value in fields[1:5]]
            if transform is None or box is None:
                raise ValueError(f"{path}: instance {name} has no transform or box")
            a, b, c, d, e, f = transform
            corners = [(a * x + b * y + c, d * x + e * y + f) for x in box[0::2] for y in box[1::2]]
            xs, ys = zip(*corners)
            instances[name] = (cell, (min(xs), min(ys), max(xs), max(ys)))
        elif words[:1] == ["rlabel"]:
            labels[words[-1]] = tuple(int(value) for value in words[2:6])
    if not instances:
        raise ValueError(f"{path}: no instances")
    return instances, labels


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not installed, so the placement cannot be checked")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so Magic cannot load the kit")
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    folder = tmp_path_factory.mktemp("layout")
    print(f"drawing the array in {folder}")
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=600)
    if run.returncode != 0:
        pytest.fail(f"the layout script failed:\n{run.stderr}")
    return read_mag(folder / "delay_array.mag")


def centre(box):
    return (box[0] + box[2]) / 2


def test_halves_of_every_phase_centre_on_the_array(array):
    instances, _ = array
    row = [box for cell, box in instances.values() if cell in ROW]
    middle = (min(box[0] for box in row) + max(box[2] for box in row)) / 2
    for unit in range(8):
        first = instances[f"timing_{unit}"][1]
        second = instances[f"driver_{unit}"][1]
        print(f"unit {unit}: halves at {centre(first)} and {centre(second)}, array centre {middle}")
        assert first != second
        assert (centre(first) + centre(second)) / 2 == pytest.approx(middle, abs=1)


def test_dummies_close_both_ends(array):
    instances, _ = array
    row = sorted((box[0], cell) for cell, box in instances.values() if cell in ROW)
    assert len(row) == 18
    assert row[0][1].endswith("dummy") and row[-1][1].endswith("dummy")
    assert not any(cell.endswith("dummy") for _, cell in row[1:-1])


def test_every_port_sits_on_its_own_half(array):
    instances, labels = array
    for unit in range(8):
        for port, half in ((f"ph{unit}", f"timing_{unit}"), (f"lo{unit}", f"driver_{unit}")):
            x1, _, x2, _ = labels[port]
            box = instances[half][1]
            assert box[0] <= x1 and x2 <= box[2], f"{port} is not on {half}"


def test_a_garbled_cell_is_refused(tmp_path):
    cell = tmp_path / "broken.mag"
    cell.write_text("magic\ntech ihp-sg13g2\nuse timing timing_0\ntimestamp 1\n<< end >>\n")
    with pytest.raises(ValueError):
        read_mag(cell)
