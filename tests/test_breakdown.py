import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import breakdown  # noqa: E402

KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* tt
.lib {KIT}/cornerMOShv.lib mos_tt
.lib {KIT}/cornerRES.lib res_typ_mismatch
.lib {KIT}/cornerCAP.lib cap_typ
.lib {KIT}/cornerHBT.lib hbt_typ
.lib {KIT}/cornerDIO.lib dio_tt
.option seed=7 method=gear reltol=1e-4
.temp 27
"""

CELLS = """.subckt amplifier VDD VSS INP INN OUT IBIAS w_in=4u
+ l_in=8u
XM1 F1 INP TAIL VDD sg13_hv_pmos w=w_in l=l_in ng=1 m=1
XMM1 F1 G VSS VSS sg13_hv_nmos w=12u l=8u ng=1 m=1
XRZ Y CMIL VSS rppd w=1u l=460u m=1 b=0
.ends
.subckt frontend VDD VSS
XQA1 C B VSS VSS npn13G2 Nx=1
XMU1 N1 PG VDD VDD sg13_hv_pmos w=10u
+ l=60u ng=1 m=1
.ends
"""

TOP = """.subckt converters VDD VSS
xptat VDD VSS INA INB PGA IBA amplifier
+ w_in=56u
xvbe  VDD VSS RBE VBE PBA IBB amplifier w_in=40u
xccvbe CMB PBA cap_cmim w=122u l=122u
.ends
.subckt converter_wires VSS VBE
xvbe VBE VSS cparasitic c=20f
.ends
"""


def currents(i1_a, i2_a, i1_b, i2_b):
    return {"a_high": i1_a, "a_low": -i2_a, "b_high": i1_b, "b_low": -i2_b}


def test_pair_duty_of_equal_currents_is_a_half():
    assert breakdown.pair_duty(currents(1e-7, 1e-7, 1e-7, 1e-7)) == pytest.approx(0.5)


def test_pair_duty_weights_each_period_by_its_length():
    # tH1 = 1, tL1 = 1/3, tH2 = 1/2, tL2 = 1
    duty = breakdown.pair_duty(currents(1.0, 3.0, 2.0, 1.0))
    assert duty == pytest.approx(1.5 / (1 + 1 / 3 + 0.5 + 1), rel=1e-12)
    assert breakdown.pair_duty(currents(2.0, 1.0, 1.0, 3.0)) == pytest.approx(duty, rel=1e-12)
    # I1 and I2 swapped gives the complement
    assert breakdown.pair_duty(currents(3.0, 1.0, 1.0, 2.0)) == pytest.approx(1 - duty, rel=1e-12)


def test_chopped_ptat_offset_leaves_a_negative_residual():
    # I1 = I_BE - I_PTAT and I2 = 3 I_PTAT - I_BE / 4, with I_PTAT off by +e and -e in turn
    def duty(share):
        ptat_a, ptat_b, ibe = 1 + share, 1 - share, 3.7
        return breakdown.pair_duty(currents(ibe - ptat_a, 3 * ptat_a - ibe / 4, ibe - ptat_b, 3 * ptat_b - ibe / 4))

    residual = duty(0.02) - duty(0)
    assert residual < 0
    # second order: twice the share gives four times the residual
    assert duty(0.04) - duty(0) == pytest.approx(4 * residual, rel=0.05)


def test_wrong_sign_of_a_phase_current_fails():
    with pytest.raises(breakdown.Failed):
        breakdown.pair_duty({"a_high": 1e-7, "a_low": 1e-7, "b_high": 1e-7, "b_low": -1e-7})


def test_header_draws_only_the_families_asked_for():
    text = breakdown.header(HEADER, {"hbt"}, 12)
    assert "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert "cornerRES.lib res_typ\n" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert "seed=12 " in text and "seed=7" not in text
    text = breakdown.header(HEADER, {"mos", "res"}, 3)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" not in text


def test_hold_marks_one_kind_across_continuation_lines():
    text = breakdown.hold(CELLS, {"pmos"})
    lines = [line for line in text.split("\n") if "mm_ok=0" in line]
    assert [line.split()[0] for line in lines] == ["XM1", "XMU1"]
    assert "l=60u ng=1 m=1 mm_ok=0" in text
    assert not any(line.startswith("+") for line in text.split("\n"))
    assert "mm_ok" not in breakdown.hold(CELLS, set())
    npn = breakdown.hold(CELLS, {"npn"})
    assert "XQA1 C B VSS VSS npn13G2 Nx=1 mm_ok=0" in npn


def test_still_copy_and_retarget():
    still = breakdown.still_copy(CELLS)
    assert still.startswith(".subckt amplifier_still VDD VSS INP INN OUT IBIAS w_in=4u l_in=8u")
    assert "XM1 F1 INP TAIL VDD sg13_hv_pmos w=w_in l=l_in ng=1 m=1 mm_ok=0" in still
    assert "XMM1 F1 G VSS VSS sg13_hv_nmos w=12u l=8u ng=1 m=1 mm_ok=0" in still
    assert "XQA1" not in still
    top = breakdown.retarget(TOP, "xvbe", "amplifier_still")
    assert "xvbe  VDD VSS RBE VBE PBA IBB amplifier_still w_in=40u" in top
    assert "xptat VDD VSS INA INB PGA IBA amplifier w_in=56u" in top
    # the wire load of the same name is left alone
    assert "xvbe VBE VSS cparasitic c=20f" in top


def test_retarget_of_a_missing_instance_fails():
    with pytest.raises(breakdown.Failed):
        breakdown.retarget(TOP, "xnone", "amplifier_still")
    with pytest.raises(breakdown.Failed):
        breakdown.still_copy(CELLS, "nocell")


def test_amplifier_cases_hold_everything_but_their_subject():
    for name, families, cells, top in breakdown.cases(CELLS, TOP):
        if name == "ptat_amplifier":
            assert families == {"mos"}
            body = cells.split(".subckt amplifier_still")[0]
            assert "XM1 F1 INP TAIL VDD sg13_hv_pmos w=w_in l=l_in ng=1 m=1\n" in body
            assert "l=60u ng=1 m=1 mm_ok=0" in body
            assert " amplifier_still" in top.split("xvbe ")[1].split("\n")[0]
            assert "amplifier_still" not in top.split("xptat ")[1].split("\n")[0]
        if name == "total":
            assert cells == CELLS and top == TOP


def test_read_point_checks_its_loops():
    good = "integrator = 3.3e-07\nibe_error = 1.2e-06\nptat_error = -3.8e-06\n"
    assert breakdown.read_point(good) == pytest.approx(3.3e-7)
    with pytest.raises(breakdown.Failed):
        breakdown.read_point("integrator = 3.3e-07\nibe_error = 0.4\nptat_error = -3.8e-06\n")
    with pytest.raises(breakdown.Failed):
        breakdown.read_point("integrator = 3.3e-07\nibe_error = 1.2e-06\nptat_error = 0.054\n")
    with pytest.raises(breakdown.Failed):
        breakdown.read_point("integrator = nan\nibe_error = 0\nptat_error = 0\n")
    with pytest.raises(breakdown.Failed):
        breakdown.read_point("doAnalyses: iteration limit reached\n")


def test_nodesets_from_a_table(tmp_path):
    table = tmp_path / "nodes.txt"
    table.write_text("time pg pb vdd xconv.sa n.xm1#dbody\n0 1 2 3 0.6 9\n1e-6 2.3 2.2 3.3 0.65 9\n")
    lines = breakdown.nodesets(table).split("\n")
    assert lines == [".nodeset v(pg)=2.3", ".nodeset v(pb)=2.2", ".nodeset v(xconv.sa)=0.65"]
    table.write_text("time pg pb\n0 1 2\n1e-6 2.3 oops\n")
    with pytest.raises(breakdown.Failed):
        breakdown.nodesets(table)
    with pytest.raises(OSError):
        breakdown.nodesets(tmp_path / "absent.txt")


def test_spread_of_known_errors():
    mean, sigma = breakdown.spread([-1.0, 0.0, 1.0, 2.0])
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx(np.std([-1.0, 0.0, 1.0, 2.0], ddof=1))
    with pytest.raises(breakdown.Failed):
        breakdown.spread([0.3])


def test_hold_reads_the_extracted_front_end():
    extracted = """.subckt frontend VDD VSS PG PC EIGHT ONE COPY SA TA SB TB RBE
X1 EIGHT PC n1 VDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X3 net_106_5_163_2 SA VSS rppd l=0.1264m w=3u
X56 TB TB VSS VSS npn13g2 nx=1 selft=0
C0 PG VSS 2.1419e-16
.ends"""
    held = breakdown.hold(extracted, {"pmos", "npn"}).split("\n")
    assert [line.split()[0] for line in held if "mm_ok=0" in line] == ["X1", "X56"]
    assert "C0 PG VSS 2.1419e-16" in held
