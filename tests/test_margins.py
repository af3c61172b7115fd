import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "margins.py"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def n_active(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, contact=True):
        self.box(ACTIV, left, bottom, left + 1, bottom + 1)
        self.box(PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
        if contact:
            self.box(CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)
            self.box(METAL1, left + 0.3, bottom + 0.3, left + 0.7, bottom + 0.7)

    def latchup_pass(self):
        self.n_active(0, -10, 2, -9)
        self.tie(4, -10)

    def write(self, folder, name="case.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def run(path, *options):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, cwd=ROOT, timeout=120, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def assert_fails(result):
    assert result.returncode != 0
    assert " = " not in result.stdout


# lu.b

def test_bar_between_ties_is_judged_at_its_middle(tmp_path):
    drawing = Drawing()
    drawing.n_active(0, 0, 28, 1)
    drawing.tie(-2, 0)
    drawing.tie(29, 0)
    result = run(drawing.write(tmp_path))
    values = figures(result)
    assert values["lub_distance_um"] == pytest.approx(15.0, abs=0.01)
    assert values["lub_margin_um"] == pytest.approx(5.0, abs=0.01)
    place = re.search(r"lub worst point: x (\S+) um, y (\S+) um", result.stdout)
    assert float(place.group(1)) == pytest.approx(14.0, abs=0.05)


def test_tie_beyond_20_um_gives_negative_margin(tmp_path):
    drawing = Drawing()
    drawing.n_active(0, 0, 2, 1)
    drawing.tie(-24, 0)
    values = figures(run(drawing.write(tmp_path)))
    assert values["lub_distance_um"] == pytest.approx(25.0, abs=0.01)
    assert values["lub_margin_um"] == pytest.approx(-5.0, abs=0.01)


def test_only_contacted_ties_in_the_substrate_count(tmp_path):
    drawing = Drawing()
    drawing.n_active(0, 0, 28, 1)
    drawing.tie(-2, 0)
    drawing.tie(29, 0)
    drawing.tie(13.5, 3, contact=False)
    drawing.tie(13.5, 6)
    drawing.box(NWELL, 12, 5, 16, 9)
    drawing.n_active(100, 0, 102, 1)
    drawing.box(NWELL, 99, -1, 103, 2)
    values = figures(run(drawing.write(tmp_path)))
    assert values["lub_margin_um"] == pytest.approx(5.0, abs=0.01)


# wide metal

def wide_pair(drawing, layer, x, space):
    drawing.box(layer, x, 0, x + 2, 20)
    drawing.box(layer, x + 2 + space, 0, x + 2.2 + space, 20)


@pytest.mark.parametrize("metal1_space, metal2_space, margin, layer, x", [
    (0.30, 0.26, 0.02, "Metal2", 32.13),
    (0.25, 0.31, 0.03, "Metal1", 12.125),
])
def test_worst_wide_space_is_picked_in_either_order(tmp_path, metal1_space, metal2_space, margin, layer, x):
    drawing = Drawing()
    drawing.latchup_pass()
    wide_pair(drawing, METAL1, 10, metal1_space)
    wide_pair(drawing, METAL2, 30, metal2_space)
    result = run(drawing.write(tmp_path))
    assert figures(result)["wide_space_margin_um"] == pytest.approx(margin, abs=0.001)
    place = re.search(r"wide space worst: (\w+) at x (\S+) um, y (\S+) um", result.stdout)
    assert place.group(1) == layer
    assert float(place.group(2)) == pytest.approx(x, abs=0.01)


def test_metal1_is_wide_above_0_3_um(tmp_path):
    drawing = Drawing()
    drawing.latchup_pass()
    drawing.box(METAL1, 10, 0, 10.3, 20)
    drawing.box(METAL1, 10.48, 0, 10.78, 20)
    drawing.box(METAL1, 20, 0, 20.5, 20)
    drawing.box(METAL1, 20.75, 0, 21, 20)
    assert figures(run(drawing.write(tmp_path)))["wide_space_margin_um"] == pytest.approx(0.03, abs=0.001)


def test_run_must_pass_1_um(tmp_path):
    drawing = Drawing()
    drawing.latchup_pass()
    drawing.box(METAL1, 0, 0, 2, 20)
    drawing.box(METAL1, 2.1, 2, 2.3, 2.8)
    drawing.box(METAL1, 2.23, 10, 2.43, 11.5)
    assert figures(run(drawing.write(tmp_path)))["wide_space_margin_um"] == pytest.approx(0.01, abs=0.001)


@pytest.mark.parametrize("space, margin", [(0.7, 0.1), (0.5, -0.1)])
def test_lines_past_10_um_need_0_6_um(tmp_path, space, margin):
    drawing = Drawing()
    drawing.latchup_pass()
    drawing.box(METAL3, 0, 0, 12, 30)
    drawing.box(METAL3, 12 + space, 0, 13 + space, 30)
    drawing.box(METAL3, -1.4, 10, -0.4, 17)
    result = run(drawing.write(tmp_path))
    assert figures(result)["wide_space_margin_um"] == pytest.approx(margin, abs=0.001)
    assert "Metal3" in result.stdout


def test_notch_in_wide_metal_is_a_space(tmp_path):
    drawing = Drawing()
    drawing.latchup_pass()
    drawing.box(METAL2, 0, 0, 2, 20)
    drawing.box(METAL2, 2, 0, 4.3, 2)
    drawing.box(METAL2, 2.3, 2, 4.3, 20)
    assert figures(run(drawing.write(tmp_path)))["wide_space_margin_um"] == pytest.approx(0.06, abs=0.001)


def test_topmetal2_needs_5_um_over_runs_past_50_um(tmp_path):
    drawing = Drawing()
    drawing.latchup_pass()
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 11.4, 0, 13.4, 60)
    drawing.box(TOPMETAL2, -7.2, 0, -1.2, 40)
    result = run(drawing.write(tmp_path))
    assert figures(result)["wide_space_margin_um"] == pytest.approx(0.4, abs=0.001)
    assert "TopMetal2" in result.stdout


def test_no_wide_neighbour_reports_the_search_bound(tmp_path):
    drawing = Drawing()
    drawing.latchup_pass()
    drawing.box(METAL2, 0, 0, 2, 20)
    result = run(drawing.write(tmp_path))
    assert figures(result)["wide_space_margin_um"] == pytest.approx(5.0)
    assert "no wide line has a neighbour" in result.stdout


# inputs it cannot judge

def test_missing_n_active_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    assert_fails(run(drawing.write(tmp_path)))


def test_tie_without_contact_fails(tmp_path):
    drawing = Drawing()
    drawing.n_active(0, 0, 2, 2)
    drawing.tie(4, 0, contact=False)
    assert_fails(run(drawing.write(tmp_path)))


def test_empty_cell_fails(tmp_path):
    assert_fails(run(Drawing().write(tmp_path)))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert_fails(run(path))


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_two_top_cells_need_a_name(tmp_path):
    drawing = Drawing("first")
    drawing.latchup_pass()
    second = drawing.layout.create_cell("second")
    second.shapes(drawing.layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = drawing.write(tmp_path)
    assert_fails(run(path))
    assert figures(run(path, "--cell", "first"))["lub_margin_um"] == pytest.approx(16.0, abs=0.01)


# netlist of the measured cell

def test_netlist_of_the_measured_cell_passes(tmp_path):
    drawing = Drawing()
    drawing.latchup_pass()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt other a b\n.ends\n.SUBCKT top vdd vss\n.ends\n")
    values = figures(run(drawing.write(tmp_path), "--netlist", str(netlist)))
    assert values["lub_margin_um"] == pytest.approx(16.0, abs=0.01)


def test_netlist_of_another_cell_fails(tmp_path):
    drawing = Drawing()
    drawing.latchup_pass()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    assert_fails(run(drawing.write(tmp_path), "--netlist", str(netlist)))
    assert_fails(run(drawing.write(tmp_path), "--netlist", str(tmp_path / "absent.spice")))
