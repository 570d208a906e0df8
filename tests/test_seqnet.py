import pytest

from merrin import seqnet

LIBRARY = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
"""


def design(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {"mid": {"bits": [4], "hide_name": 0}}}}}


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return path


def test_pins_follow_the_library_order(library):
    text = seqnet.to_spice(design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}},
                                   "u2": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [3]}}}), library, "top", ["A", "Y"])
    lines = text.split("\n")
    assert lines[0] == ".subckt top A Y VDDD VSS"
    assert "XU0 mid A VDDD VSS sg13g2_inv_1" in lines
    assert "XU1 Y mid VDDD VSS sg13g2_inv_1" in lines
    assert any(line.startswith("XCW") and " mid VSS cparasitic c=1.1f" in line for line in lines)


def test_port_order_is_the_one_asked_for(library):
    text = seqnet.to_spice(design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}}), library, "top", ["Y", "A"])
    assert text.startswith(".subckt top Y A VDDD VSS")


def test_other_ports_fail(library):
    with pytest.raises(seqnet.NetlistError, match="not the expected"):
        seqnet.to_spice(design({}), library, "top", ["A", "B"])


def test_unknown_cell_fails(library):
    with pytest.raises(seqnet.NetlistError, match="no cell of the kit"):
        seqnet.to_spice(design({"u1": {"type": "sg13g2_nand9_1", "connections": {}}}), library, "top", ["A", "Y"])


def test_constant_pin_fails(library):
    with pytest.raises(seqnet.NetlistError, match="constant"):
        seqnet.to_spice(design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [3]}}}), library, "top", ["A", "Y"])


def test_unconnected_pin_fails(library):
    with pytest.raises(seqnet.NetlistError, match="unconnected"):
        seqnet.to_spice(design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}), library, "top", ["A", "Y"])


def test_joined_ports_fail(library):
    ports = {"a": {"direction": "output", "bits": [2]}, "y": {"direction": "output", "bits": [2]}}
    with pytest.raises(seqnet.NetlistError, match="same net"):
        seqnet.to_spice(design({}, ports), library, "top", ["A", "Y"])
