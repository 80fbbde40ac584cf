import pytest

from ocaqps import psrr_terms

CORE = """* apf_core, extracted by Magic
.subckt apf_core vdda vssa vin vcm vc x1 xs1 x2 xs2 z2 y3 ib_int ib_gain
X0 vc xd1_na vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=8
X1 z2 xd2_pb vdda vdda sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=16
X2 x1 vdda sky130_fd_pr__cap_mim_m3_1 l=4.68 w=4.68
X3 xd2_td xs2 xd2_fl vssa sky130_fd_pr__nfet_01v8_lvt ad=3.625 pd=25.58 as=1.8125 ps=12.79 w=12.5 l=1
Cw0 x2 vdda 3.5e-14
Cw1 vdda vc 1.8e-15
.ends
"""


def test_split_core_shares_vdda_by_block():
    text, counts = psrr_terms.split_core(CORE)
    lines = text.splitlines()
    assert lines[0] == f".subckt apf_core_split {psrr_terms.PORTS}"
    assert lines[1].startswith("X0 vc xd1_na vdda1 vdda1 ")
    assert lines[2].startswith("X1 z2 xd2_pb vdda2 vdda2 ")
    assert lines[3].startswith("X2 x1 vdda1 ")
    assert lines[4].startswith("X3 xd2_td xs2 xd2_fl vssa ")
    assert lines[5] == "Cw0 x2 vdda2 3.5e-14"
    assert lines[6] == "Cw1 vdda1 vc 1.8e-15"
    assert counts == {"vdda1": 3, "vdda2": 2}


def test_split_core_refuses_changed_ports():
    with pytest.raises(psrr_terms.TermsError):
        psrr_terms.split_core(CORE.replace("ib_int ib_gain", "ib_int"))


def runs(**outputs):
    found = {name: {"out_a": 0j, "vc_a": 0j, "out_b": 0j} for name in psrr_terms.RUNS}
    for name, values in outputs.items():
        found[name].update(values)
    return found


def test_terms_split_ddcc2_through_vc_and_sum():
    found, vc_gain = psrr_terms.terms(runs(
        ddcc1={"out_a": 0.01}, ddcc2={"out_a": 0.03 + 0.01j, "vc_a": 0.002j}, buf={"out_a": -0.001},
        bias={"out_a": 0.002}, detector={"out_a": 0.0005}, vccd={"out_a": 0.0001},
        references={"out_a": 0.02j}, vc_probe={"out_a": -1.0, "vc_a": 0.1},
        ideal_fixed={"out_b": 0.05}, ideal_derived={"out_b": 0.06}), servo_built=False)
    assert vc_gain == pytest.approx(-10)
    assert found["ddcc2_vc"] == pytest.approx(-0.02j)
    assert found["ddcc2_own"] == pytest.approx(0.03 + 0.03j)
    assert found["fixed"] == pytest.approx(0.01 + 0.03 + 0.01j - 0.001 + 0.002 + 0.0005 + 0.0001)
    assert found["derived"] == pytest.approx(found["fixed"] + 0.02j)
    assert "servo" not in found


def test_empty_servo_slot_that_reaches_the_output_fails():
    with pytest.raises(psrr_terms.TermsError):
        psrr_terms.terms(runs(servo={"out_a": 1e-4}, vc_probe={"out_a": 1.0, "vc_a": 1.0}),
                         servo_built=False)


def test_missing_run_fails():
    output = "run ddcc1 = 1\nreal(out_a) = 1\n"
    with pytest.raises(psrr_terms.TermsError):
        psrr_terms.parse(output)
