import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_log(name):
    return logic.read_log(os.path.join(CASES, name))


def test_case_pass():
    passed, reason = logic.parse_case(case_log("logic_case_pass.txt"), "r2_drift")
    assert passed
    assert reason == "slips at cycles 159 and 275, flagged at 279"


def test_case_fail():
    passed, reason = logic.parse_case(case_log("logic_case_fail.txt"), "r2_clamp_1p5")
    assert not passed
    assert reason == "LOCKED asserted 3 times"


def test_case_of_another_name():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_case(case_log("logic_case_pass.txt"), "r2_clamp_1p5")


@pytest.mark.parametrize("name", ["logic_case_garbled.txt", "logic_case_missing.txt"])
def test_case_garbled_or_missing(name):
    with pytest.raises(logic.LogicBenchError):
        logic.parse_case(case_log(name), "r2_drift")


def test_case_twice():
    text = case_log("logic_case_pass.txt")
    with pytest.raises(logic.LogicBenchError):
        logic.parse_case(text + text, "r2_drift")


def test_missing_log():
    with pytest.raises(logic.LogicBenchError):
        case_log("logic_no_such.txt")


def test_count_failures_either_order():
    expected = ("first", "second", "third")
    results = {"first": (True, "a"), "second": (False, "b"), "third": (False, "c")}
    assert logic.count_failures(results, expected) == 2
    assert logic.count_failures(dict(reversed(list(results.items()))), expected) == 2
    assert logic.count_failures({name: (True, "") for name in expected}, expected) == 0


def test_count_failures_missing_case():
    with pytest.raises(logic.LogicBenchError):
        logic.count_failures({"first": (True, "a")}, ("first", "second"))


def test_count_failures_unknown_case():
    with pytest.raises(logic.LogicBenchError):
        logic.count_failures({"first": (True, "a"), "other": (True, "b")}, ("first",))


def test_reset_count():
    assert logic.parse_reset(case_log("logic_reset.txt")) == 2


@pytest.mark.parametrize("text", [case_log("logic_reset_garbled.txt"), "", "RESET checks 0 unknowns 0\n",
                                  "RESET checks 5 unknowns 0\nRESET checks 5 unknowns 0\n"])
def test_reset_garbled_missing_or_empty(text):
    with pytest.raises(logic.LogicBenchError):
        logic.parse_reset(text)


def test_every_case_listed_once():
    assert len(set(logic.CASES)) == len(logic.CASES) == 27


def test_calibration_order():
    # 1 drives the lower code, and the maximal-length sequence starts with sixteen of them
    order = logic.calibration_order()
    assert order == "1111111111111111000011110000100111110110001101101100011110010100"
    assert logic.calibration_order(5) == "11111"


def test_model_package_first():
    sources = logic.model_sources()
    assert os.path.basename(sources[0]) == "rnm.sv"
    assert len(sources) == len(set(sources))


def test_model_folder_without_package(tmp_path):
    (tmp_path / "pll_model.sv").write_text("module pll_model; endmodule\n")
    with pytest.raises(logic.LogicBenchError):
        logic.model_sources(str(tmp_path))
