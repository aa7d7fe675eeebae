# ------------------------------------------------------------------------------
# conftest.py   shared helpers of the arclad tests
# ------------------------------------------------------------------------------
import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from arclad import tech


ROOT = Path(__file__).resolve().parents[1]


def made(name):
    """The value of the Makefile's variable NAME, so that the tests size as make size does."""
    found = re.search(rf"^{name}\s*:=\s*(\S+)\s*$", (ROOT / "Makefile").read_text(), re.M)
    assert found, f"the Makefile sets no {name}"
    return found.group(1)


# The sizing of make size, with the wiring file folded back at the Makefile's scale.
WIRING = ROOT / made("WIRING")
SIZE = ["size", "fdai", "--fc", "20e6", "--order", "5", "--proto", "butterworth",
        "--wiring", str(WIRING), "--scale", made("SCALE")]


@pytest.fixture(scope="session")
def sizing(tmp_path_factory):
    """The sizing report of the fifth-order core, made once per session."""
    out = tmp_path_factory.mktemp("sizing") / "lpf5.json"
    result = run_arclad(*SIZE, "--out", str(out))
    assert result.returncode == 0, result.stderr
    return json.loads(out.read_text())


@pytest.fixture(scope="session")
def fdai_gds(sizing, tmp_path_factory):
    """Builds FDAI 1 or 2 of the sizing report once per session and returns its GDS path."""
    built = {}

    def build(index):
        if index not in built:
            folder = tmp_path_factory.mktemp(f"fdai{index}")
            report = folder / "lpf5.json"
            report.write_text(json.dumps(sizing))
            result = run_arclad("build", "fdai", "--sizing", str(report), "--index", str(index),
                                "--out", str(folder / "fdai"))
            assert result.returncode == 0, result.stderr
            built[index] = folder / "fdai.gds"
        return built[index]

    return build


@pytest.fixture(scope="session")
def lpf5_netlist(sizing, tmp_path_factory):
    """Builds the filter netlist of the session's sizing report once; returns the command's output and the path."""
    folder = tmp_path_factory.mktemp("lpf5")
    report = folder / "lpf5.json"
    report.write_text(json.dumps(sizing))
    result = run_arclad("build", "lpf5", "--sizing", str(report), "--out", str(folder / "lpf5"))
    assert result.returncode == 0, result.stderr
    return result.stdout, folder / "lpf5.spice"


def fails_with(result, *texts):
    """A failed layout check whose report holds each of texts."""
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stderr == ""
    for text in texts:
        assert text in result.stdout, result.stdout
    return result.stdout


def run_arclad(*arguments):
    return subprocess.run([sys.executable, "-m", "arclad", *arguments], capture_output=True, text=True)


def replaced(arguments, option, value):
    changed = list(arguments)
    changed[changed.index(option) + 1] = value
    return changed


def without(arguments, option):
    changed = list(arguments)
    index = changed.index(option)
    del changed[index:index + 2]
    return changed


def writes_both_views(folder, arguments):
    """A good input: exit 0 and the GDS and netlist of cell in folder, nothing else."""
    result = run_arclad("prim", *arguments, "--out", str(folder / "cell"))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in folder.iterdir()) == ["cell.gds", "cell.spice"]


def stops_cleanly(result, folder):
    """A refused input: non-zero exit, one line on stderr, nothing on stdout and no file in folder."""
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message and "\n" not in message and "Traceback" not in message
    assert not folder.exists() or list(folder.iterdir()) == []


def refuses_with(folder, arguments, reason):
    """A refused primitive whose one line on stderr holds reason."""
    result = run_arclad("prim", *arguments, "--out", str(folder / "out" / "cell"))
    stops_cleanly(result, folder)
    assert reason in result.stderr

class Readback:
    """Shapes of a written GDS, merged by layer, in nm."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()

    def region(self, layer, datatype=0):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return {}
        return {shape.text.string: (shape.text.x, shape.text.y)
                for shape in self.cell.shapes(index).each() if shape.is_text()}

    def gates(self):
        return self.region(*tech.GATPOLY) & self.region(*tech.ACTIV)

    def nets(self, *stack_and_texts):
        """Nets of a layer stack, by default gate poly through Cont, Metal1 and Via1 to Metal2."""
        return Nets(self, *stack_and_texts)

    def touching(self, layer, x, y):
        """Merged shapes of a layer that hold the point (x, y)."""
        return self.region(*layer).interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count()


class Nets:
    """Connectivity of a stack of layers, by KLayout's netlist extraction, named by labels."""

    STACK = (tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2)
    TEXTS = ((tech.METAL1_TEXT, tech.METAL1), (tech.METAL2_TEXT, tech.METAL2))

    def __init__(self, readback, stack=STACK, texts=TEXTS):
        layout = readback.layout
        self.extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, readback.cell, []))
        self.layers = {layer: self.extraction.make_layer(layout.layer(*layer), str(layer)) for layer in stack}
        for lower, upper in zip(stack, stack[1:]):
            self.extraction.connect(self.layers[lower])
            self.extraction.connect(self.layers[lower], self.layers[upper])
        self.extraction.connect(self.layers[stack[-1]])
        for text, metal in texts:
            label = self.extraction.make_text_layer(layout.layer(*text), str(text))
            self.extraction.connect(self.layers[metal], label)
        self.extraction.extract_netlist()

    def name(self, layer, point):
        """Name of the net of layer at point (nm), or None where no labelled net is."""
        net = self.extraction.probe_net(self.layers[layer], point)
        return net.name if net is not None and net.name else None


@pytest.fixture
def cell(tmp_path):
    """Runs a generator into tmp_path and reads the GDS back."""

    def make(*arguments):
        out = Path(tmp_path, "cell")
        result = run_arclad("prim", *arguments, "--out", str(out))
        assert result.returncode == 0, result.stderr
        return Readback(out.with_suffix(".gds")), out.with_suffix(".spice").read_text()

    return make
