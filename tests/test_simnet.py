import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import simnet  # noqa: E402

EXTRACTED = """* frontend, extracted by Magic
.subckt frontend VDD VSS PG PC EIGHT ONE COPY SA TA SB TB RBE
X1 TA TA VSS VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 VSS TB VSS VSS npn13g2 nx=1
X4 VSS VSS VSS rppd l=0.1264m w=3u
C1 TA VSS 1.5f
.ends frontend
"""


def test_only_dummies_with_every_pin_on_vss_leave():
    text, dropped = simnet.simulation_netlist(EXTRACTED)
    assert dropped == 1
    assert "X2 " not in text
    assert "X1 TA TA VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X3 VSS TB VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X4 VSS VSS VSS rppd" in text and "C1 TA VSS 1.5f" in text


def test_a_given_self_heating_is_kept():
    text, _ = simnet.simulation_netlist(EXTRACTED.replace("X1 TA TA VSS VSS npn13g2 nx=1", "X1 TA TA VSS VSS npn13g2 nx=1 selft=1"))
    assert "X1 TA TA VSS VSS npn13g2 nx=1 selft=1\n" in text


def test_a_netlist_without_the_front_end_or_its_npns_fails():
    with pytest.raises(ValueError, match="subckt"):
        simnet.simulation_netlist(EXTRACTED.replace(".subckt frontend", ".subckt other"))
    with pytest.raises(ValueError, match="npn13G2"):
        simnet.simulation_netlist(EXTRACTED.replace("npn13g2", "resistor"))
