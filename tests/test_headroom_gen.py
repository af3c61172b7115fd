import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("headroom_gen", ROOT / "benches" / "headroom_gen.py")
headroom_gen = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom_gen)


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "headroom.sp").read_text() == headroom_gen.deck()


def test_core_nets_map_to_their_names_in_the_testbench():
    ports = headroom_gen.core_ports(headroom_gen.TOP)
    assert ports["vbpm"] == "vbp"
    assert headroom_gen.bench_node("vbpm", ports) == "xtb.xdut.vbp"
    assert headroom_gen.bench_node("vbnc", ports) == "xtb.xdut.vbnc"
    assert headroom_gen.bench_node("vdd", ports) == "vdd"
    assert headroom_gen.bench_node("vss", ports) == "0"
    assert headroom_gen.bench_node("src", ports) == "xtb.xdut.xcore.src"


def test_unlabelled_core_net_stops_the_generator():
    ports = headroom_gen.core_ports(headroom_gen.TOP)
    with pytest.raises(ValueError, match="core net f1 is neither a port nor a labelled net"):
        headroom_gen.bench_node("f1", ports)


def test_every_core_device_has_one_shadow_of_its_own_size():
    elements, probes = headroom_gen.shadows()
    shadows = [line for line in elements if line.startswith("Xshadow_")]
    assert len(shadows) == len(headroom_gen.CORE_DEVICES) == 19
    assert "Xshadow_xm2c copy_xcore_n2 copy_vbn copy_xcore_src 0 sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u" in shadows
    assert "Xshadow_xmp1a copy_xcore_p1 copy_vbp copy_vdd copy_vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u" in shadows
    assert "Ecopy_xcore_n2 copy_xcore_n2 0 xtb.xdut.xcore.n2 0 1" in elements
    assert ("@n.xshadow_xbpc_sink.nsg13_hv_nmos", "xcore.xbpc_sink") in probes


def test_core_devices_are_not_probed_by_instance():
    text = headroom_gen.deck()
    assert "@n.xtb.xdut.xcore." not in text
    assert text.count("let m = abs(") == 19 + 12 + 2


def test_every_macro_device_is_probed_or_excluded():
    headroom_gen.check_coverage()
    assert headroom_gen.EXCLUDED["fosgami_core"]["xbpc_diode"] == headroom_gen.SWITCHED_DIODE
    assert "xbypass" in headroom_gen.mos_devices("fosgami_ladders")
    assert len(headroom_gen.mos_devices("fosgami_out")) == 12


def test_unlisted_device_stops_the_generator(monkeypatch):
    excluded = {**headroom_gen.EXCLUDED, "fosgami_ladders": {}}
    monkeypatch.setattr(headroom_gen, "EXCLUDED", excluded)
    with pytest.raises(ValueError, match="device xbypass of fosgami_ladders is neither probed nor excluded"):
        headroom_gen.deck()


def test_listed_device_that_is_gone_stops_the_generator(monkeypatch):
    excluded = {**headroom_gen.EXCLUDED, "fosgami_kick": {**headroom_gen.EXCLUDED["fosgami_kick"], "xsense": "gone"}}
    monkeypatch.setattr(headroom_gen, "EXCLUDED", excluded)
    with pytest.raises(ValueError, match="fosgami_kick holds no device xsense"):
        headroom_gen.deck()


def test_probed_and_excluded_device_stops_the_generator(monkeypatch):
    excluded = {**headroom_gen.EXCLUDED, "fosgami_out": {"xms0": "switch"}}
    monkeypatch.setattr(headroom_gen, "EXCLUDED", excluded)
    with pytest.raises(ValueError, match="device xms0 of fosgami_out is both probed and excluded"):
        headroom_gen.deck()
