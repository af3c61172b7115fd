import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
sys.path.insert(0, str(SCRIPT.parent))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

PORTS = ["vdd", "vss", "a", "b", "g"]
SUPPLY = "Xsupply vdd vss cap_cmim l=6u w=6u"
SCHEMATIC = ".subckt fosgami_core vdd vss a b\n+ g\nX1 a g b vss sg13_hv_nmos w=2u l=1u ng=2\n.ends\n"


def mos(name, drain, gate, source, bulk="vss", model="sg13_hv_nmos", w="10u", l="0.45u", ad="1p", area_s="2p", pd="3u", ps="4u"):
    return f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={area_s} ps={ps} w={w} l={l}"


def devices(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("X") and " sg13_hv_" in line]
    return [(fields[:6], dict(field.split("=") for field in fields[6:])) for fields in lines]


def merged(*lines):
    text, count, kept = merge_fingers.netlist("\n".join(lines + (SUPPLY,)) + "\nC0 a vdd 2.5f\n", PORTS)
    return devices(text), count, kept, text


def test_fingers_with_swapped_drain_and_source_merge_with_their_areas_swapped():
    found, count, kept, _ = merged(
        mos("X0", "a", "g", "b", ad="1p", area_s="2p", pd="3u", ps="4u"),
        mos("X1", "b", "g", "a", ad="5p", area_s="9p", pd="7u", ps="11u"),
        mos("X2", "a", "g", "b", ad="0.5p", area_s="0.25p", pd="1.5u", ps="2.5u"))
    assert (count, kept) == (3, 1)
    nodes, values = found[0]
    assert nodes == ["X0", "a", "g", "b", "vss", "sg13_hv_nmos"]
    assert values == {"w": "30u", "l": "0.45u", "ng": "3", "ad": "10.5p", "as": "7.25p", "pd": "15.5u", "ps": "13.5u", "pre_layout": "0"}


@pytest.mark.parametrize("other", [
    mos("X1", "a", "g", "b", w="5u"),
    mos("X1", "a", "g", "b", l="1u"),
    mos("X1", "a", "g", "b", model="sg13_hv_pmos", bulk="vdd"),
    mos("X1", "a", "g", "b", bulk="vdd"),
    mos("X1", "a", "vdd", "b"),
    mos("X1", "a", "g", "vdd"),
    mos("X1", "vdd", "g", "b"),
])
def test_fingers_that_differ_in_size_model_or_nets_stay_apart(other):
    found, count, kept, _ = merged(mos("X0", "a", "g", "b"), other)
    assert (count, kept) == (2, 2)
    assert [values["ng"] for _, values in found] == ["1", "1"]


def test_totals_are_exact_over_many_fingers():
    lines = [mos(f"X{index}", "a" if index % 2 else "b", "g", "b" if index % 2 else "a", w="0.3u", ad="0.102p", area_s="0.102p",
                 pd="1.28u", ps="1.28u") for index in range(37)]
    found, count, kept, _ = merged(*lines)
    assert (count, kept) == (37, 1)
    values = found[0][1]
    assert Decimal(values["w"][:-1]) == Decimal("0.3") * 37
    assert Decimal(values["ad"][:-1]) + Decimal(values["as"][:-1]) == Decimal("0.204") * 37
    assert values["ng"] == "37"


def test_fingers_of_an_ng_device_count_by_their_own_width():
    found, count, kept, _ = merged(mos("X0", "a", "g", "b", w="20u") + " ng=2", mos("X1", "a", "g", "b", w="10u"))
    assert (count, kept) == (2, 1)
    assert (found[0][1]["w"], found[0][1]["ng"]) == ("30u", "3")


def test_ports_follow_the_schematic_and_passives_and_wiring_stay(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC)
    ports = merge_fingers.schematic_ports(schematic)
    assert ports == PORTS
    text, _, _ = merge_fingers.netlist(
        "* magic\n" + mos("X0", "a", "g", "x1/mid") + "\nX1 x1/mid b vss rppd l=2.5u w=5.2u\n"
        "X2 b vss cap_cmim l=40u w=36u\n" + SUPPLY + "\nC0 a vdd 12.5f\nC1 stub vss 0.25f $ **FLOATING\n", ports)
    lines = text.splitlines()
    assert lines[1] == ".subckt fosgami_core vdd vss a b g"
    assert "X1 x1_mid b vss rppd l=2.5u w=5.2u" in lines
    assert "X2 b vss cap_cmim l=40u w=36u" in lines
    assert "C0 a vdd 12.5f" in lines and "C1 stub vss 0.25f" in lines
    assert "Rfloat0 stub vss 1e15" in lines
    assert lines[-1] == ".ends fosgami_core"


def test_wiring_is_written_in_one_order_whatever_order_magic_gives():
    body = mos("X0", "a", "g", "b") + "\n" + SUPPLY + "\n"
    wiring = ["C0 y/z stub 1f", "C1 vdd a 12.5f", "C2 a b 3f", "C3 a vdd 2f"]
    texts = [merge_fingers.netlist(body + "\n".join(order) + "\n", PORTS)[0]
             for order in (wiring, wiring[::-1], [wiring[2], wiring[0], wiring[3], wiring[1]])]
    assert texts[0] == texts[1] == texts[2]
    lines = texts[0].splitlines()
    # nets sorted within each capacitor, capacitors by nets and then by value, not by text
    assert lines[-7:-1] == ["C0 a b 3f", "C1 a vdd 2f", "C2 a vdd 12.5f", "C3 stub y_z 1f",
                            "Rfloat0 stub vss 1e15", "Rfloat1 y_z vss 1e15"]


@pytest.mark.parametrize("text, message", [
    ("", "holds no MOS device"),
    ("X1 a b vss rppd l=2.5u w=5.2u\n", "holds no MOS device"),
    (mos("X0", "a", "g", "b") + "\nR5 a b 10k\n", "line 2: unexpected line 'R5 a b 10k'"),
    (mos("X0", "a", "g", "b", w="ten") + "\n", "line 1: w: 'ten' is not a number"),
    (mos("X0", "a", "g", "b", w="1q") + "\n", "line 1: w: '1q' is not a number"),
    (mos("X0", "a", "g", "b").replace(" l=0.45u", "") + "\n", "without l"),
    ("X0 a g b sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u\n", "sg13_hv_nmos has 3 nodes, 4 expected"),
    (mos("X0", "a", "g", "b") + "\nX1 a b vss rmagic l=1u w=1u\n", "unknown device model 'rmagic'"),
    (mos("X0", "a", "g", "b") + "\nC0 a vdd\n", "line 2: capacitor 'C0 a vdd' is not two nodes and a value"),
    (mos("X0", "a", "vdd", "b") + "\n", "ports g reach no device"),
    (mos("X0", "a", "g", "x/b") + "\n" + mos("X1", "x_b", "g", "b") + "\n", "nets x/b and x_b both become x_b"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        merge_fingers.netlist(text, PORTS)


def test_schematic_without_the_cell_fails(tmp_path):
    schematic = tmp_path / "other.spice"
    schematic.write_text(".subckt fosgami_mode vdd vss\n.ends\n")
    with pytest.raises(NetlistError, match="no .subckt fosgami_core"):
        merge_fingers.schematic_ports(schematic)


def test_script_fails_on_a_missing_netlist_and_writes_nothing(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC)
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"), str(schematic), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "absent.spice" in done.stderr
    assert not target.exists()


def test_script_writes_the_merged_netlist(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC)
    source = tmp_path / "magic.spice"
    source.write_text(mos("X0", "a", "g", "b") + "\n" + mos("X1", "b", "g", "a") + "\n" + SUPPLY + "\nC0 a vdd 2.5f\n")
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(schematic), str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "2 MOS fingers merged into 1 devices" in done.stdout
    assert [values["ng"] for _, values in devices(target.read_text())] == ["2"]
