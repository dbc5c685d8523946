import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import device_probes as probes  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "probes")
SCHEMATIC = [os.path.join(CASES, "schematic.sp")]


def run(netlist, *devices):
    return probes.script(os.path.join(CASES, netlist), "block", "xdut.xblock", list(devices), SCHEMATIC)


def test_fingers_are_summed_either_way_round():
    # X1 has drain and source the other way round from the schematic.
    text = run("extracted.spice", "switch=xbank.xmswitch")
    assert text.startswith("*ng_script\n")
    assert "set switch_save = ( @n.xdut.xblock.x1.nsg13_hv_nmos[ids] @n.xdut.xblock.x2.nsg13_hv_nmos[ids] )" in text
    assert "set switch_found = 1" in text
    assert 'set switch = "@n.xdut.xblock.x1.nsg13_hv_nmos[ids] + @n.xdut.xblock.x2.nsg13_hv_nmos[ids]"' in text


def test_each_device_by_its_own_nets():
    text = run("extracted.spice", "pulldown=xbank.xmpulldown", "source=xbank.xmsource")
    assert 'set pulldown = "@n.xdut.xblock.x0.nsg13_hv_nmos[ids]"' in text
    assert 'set source = "@n.xdut.xblock.x3.nsg13_hv_pmos[ids]"' in text


def test_schematic_run_keeps_the_names():
    text = run("schematic_run.spice", "switch=xbank.xmswitch")
    assert 'set switch = "@n.xdut.xblock.xbank.xmswitch.nsg13_hv_nmos[ids]"' in text


def test_block_left_to_the_deck_keeps_the_names():
    text = run("extracted_other_block.spice", "switch=xbank.xmswitch")
    assert 'set switch = "@n.xdut.xblock.xbank.xmswitch.nsg13_hv_nmos[ids]"' in text


def test_device_with_its_gate_moved_is_found_by_its_other_nets():
    text = run("extracted_gate_moved.spice", "switch=xbank.xmswitch")
    assert 'set switch = "@n.xdut.xblock.x1.nsg13_hv_nmos[ids] + @n.xdut.xblock.x2.nsg13_hv_nmos[ids]"' in text


def test_gate_tells_devices_on_the_same_nets_apart():
    # The pull-down and the diode X5 share drain, source and body.
    text = run("extracted_gate_moved.spice", "pulldown=xbank.xmpulldown")
    assert 'set pulldown = "@n.xdut.xblock.x0.nsg13_hv_nmos[ids]"' in text


def test_missing_device_is_counted_where_allowed():
    text = probes.script(os.path.join(CASES, "extracted_missing.spice"), "block", "xdut.xblock",
                         ["pulldown=xbank.xmpulldown", "switch=xbank.xmswitch"], SCHEMATIC, missing_ok=True)
    assert "set pulldown_found = 0" in text and "set switch_found = 1" in text
    assert "set pulldown_save = ( )" in text
    assert text.endswith("echo probes_missing = 1\n")
    assert "set pulldown =" not in text


def test_missing_device_fails():
    with pytest.raises(probes.ProbeError, match="not in the block"):
        run("extracted_missing.spice", "pulldown=xbank.xmpulldown")


def test_unknown_device_or_file_fails():
    with pytest.raises(probes.ProbeError, match="not one device"):
        run("extracted.spice", "other=xbank.xmother")
    with pytest.raises(probes.ProbeError, match="no MOS device"):
        run("extracted.spice", "load=xbank.xrload")
    with pytest.raises(probes.ProbeError, match="No such file"):
        run("absent.spice", "switch=xbank.xmswitch")
    with pytest.raises(probes.ProbeError, match="NAME=DEVICE"):
        run("extracted.spice", "xbank.xmswitch")


def test_command_line_writes_the_script(tmp_path):
    output = tmp_path / "probes.ngs"
    assert probes.main([os.path.join(CASES, "extracted.spice"), str(output), "xdut.xblock",
                        "pulldown=xbank.xmpulldown", "--block", "block", "--schematic", *SCHEMATIC]) == 0
    assert "x0.nsg13_hv_nmos" in output.read_text()
    assert probes.main([os.path.join(CASES, "extracted_missing.spice"), str(output), "xdut.xblock",
                        "pulldown=xbank.xmpulldown", "--block", "block", "--schematic", *SCHEMATIC]) == 1
