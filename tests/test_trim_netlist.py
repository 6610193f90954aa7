# ----------------------------------------------------------------------------
# test_trim_netlist.py: the trim array netlist and its generator
# ----------------------------------------------------------------------------
import importlib.util
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "shutcal_trim.spice")


def generator():
    spec = importlib.util.spec_from_file_location("shutcal_trim", os.path.join(ROOT, "cells", "shutcal_trim.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fingers(text):
    """(drive, node) of every unit capacitor: gate on dip or din, source and drain on one line."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("xc"):
            assert words[1] == words[3], line
            assert "sg13_lv_nmos" in words and "ng=1" in words, line
            assert not any(w.startswith("m=") for w in words), line
            out.append((words[1], words[2]))
    return out


def test_committed_netlist_is_the_generator_output():
    with open(CELL) as f:
        assert f.read() == generator().netlist()


def test_one_instance_a_finger_and_binary_weights():
    with open(CELL) as f:
        caps = fingers(f.read())
    for bit in range(7):
        assert caps.count((f"tb{bit}", "dip")) == 2 ** bit
        assert caps.count((f"tt{bit}", "din")) == 2 ** bit
    assert caps.count(("calb", "din")) == 1
    assert caps.count(("vdd", "dip")) == 1
    assert len(caps) == 2 * 127 + 2


def test_unit_length_in_one_place():
    text = generator().netlist(l="0.30u")
    units = re.findall(r"^xc\S* .* l=(\S+) ng=1$", text, re.M)
    assert len(units) == 256 and set(units) == {"0.30u"}
