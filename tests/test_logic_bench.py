import importlib.util
import sys
from pathlib import Path

import pytest

from rxlane import logiccase

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BASE = """# ring
band_hz 0 7.0e9
band_hz 1 7.07e9
kvco_hz 0.48e9
# transmitter
prbs 7
"""

PASSED = """tb trained = 1
tb train_fail = 0
tb fail_cause = 0
tb cold_start_us = 13.2100
tb words_checked = 256
tb word_errors = 0
tb runts = 0
tb idle_code_changes = 0
tb idle_order_faults = 0
tb ring_max_ghz = 10.40000
tb assertion_failures = 0
tb result = pass
"""


def write_case(folder, text, name="sample"):
    (folder / "base.params").write_text(BASE)
    path = folder / f"{name}.case"
    path.write_text(text)
    return path


def test_case_known_answer(tmp_path):
    path = write_case(tmp_path, """# latch A high, B low
base base.params
runs CI-11, ring-tt
param band_hz 1 7.2e9
param offset_a_mv 12
expect trained
prbs 31
words 300
code trim_a 20 26
idle band_search 400 50
""")
    case = logiccase.read_case(path)
    assert case.name == "sample"
    assert case.runs == ["CI-11", "ring-tt"]
    assert case.expect_cause == 0 and case.prbs == 31 and case.words == 300
    assert case.codes == {"trim_a": (20, 26)}
    assert case.idles[0].state == "band_search" and case.idles[0].duration_ns == 400 and case.idles[0].delay_ns == 50
    assert case.overrides == [("band_hz", 1, "7.2e9"), ("offset_a_mv", None, "12")]
    assert not case.unreachable_offset


def test_merged_params_replace_in_place_and_append(tmp_path):
    path = write_case(tmp_path, "base base.params\nruns CI-11\nparam band_hz 1 7.2e9\nparam ring_dead 1\n"
                                "param prbs 31\nexpect fail 9\n")
    lines = logiccase.merged_params(logiccase.read_case(path)).splitlines()
    assert lines[1] == "band_hz 0 7.0e9"
    assert lines[2].split("#")[0].split() == ["band_hz", "1", "7.2e9"]
    assert lines[5].split("#")[0].split() == ["prbs", "31"]
    assert lines[-1] == "ring_dead 1"
    assert sum(line.startswith("band_hz 1") for line in lines) == 1


def test_plusargs(tmp_path):
    path = write_case(tmp_path, "base base.params\nruns CI-11\nexpect trained\nprbs 7\ncode band 69 71\n"
                                "idle pull 300\n")
    args = logiccase.plusargs(logiccase.read_case(path), "case.params", {"offset": 1, "pull": 3})
    assert "+params=case.params" in args and "+expect_cause=0" in args and "+prbs=7" in args
    assert "+words=256" in args and "+band_min=69" in args and "+band_max=71" in args
    assert "+idle_state=3" in args and "+idle_ns=300" in args
    with pytest.raises(logiccase.CaseError):
        logiccase.plusargs(logiccase.read_case(path), "case.params", {"offset": 1})


def test_bit_rate_reference_phase_and_clock_delay(tmp_path):
    path = write_case(tmp_path, "base base.params\nruns CI-11\nparam tx_ppm -100\nexpect trained\nprbs 7\n"
                                "ref_phase_ps 1234\nclk4_delay_ps 400\n")
    case = logiccase.read_case(path)
    args = logiccase.plusargs(case, "p", {}, logiccase.merged_params(case))
    assert "+bit_rate_hz=9999000000.0" in args
    assert "+ref_phase_ps=1234" in args and "+clk4_delay_ps=400" in args
    plain = logiccase.read_case(write_case(tmp_path, "base base.params\nruns CI-11\nexpect trained\nprbs 7\n"))
    assert "+bit_rate_hz=10000000000.0" in logiccase.plusargs(plain, "p", {}, logiccase.merged_params(plain))
    assert "+ref_phase_ps=0" in logiccase.plusargs(plain, "p", {})
    assert not any(arg.startswith("+clk4_delay") for arg in logiccase.plusargs(plain, "p", {}))


def test_idle_after_training_and_failing_case(tmp_path):
    path = write_case(tmp_path, "base base.params\nruns CI-11\nexpect trained\nprbs 7\nidle trained 2000\n")
    assert "+trained_idle_ns=2000" in logiccase.plusargs(logiccase.read_case(path), "p", {})
    path = write_case(tmp_path, "base base.params\nruns CI-11\nexpect trained\nprbs 7\nidle trained 2000\n"
                                "idle SEQ_WAKE 1000\n")
    args = logiccase.plusargs(logiccase.read_case(path), "p", {"SEQ_WAKE": 12})
    assert "+trained_idle_ns=2000" in args and "+idle_state=12" in args and "+idle_ns=1000" in args
    path = write_case(tmp_path, "base base.params\nruns CI-11\nparam offset_a_mv 80\nexpect fail 1\n")
    case = logiccase.read_case(path)
    assert case.unreachable_offset and case.expect_cause == 1
    assert "+expect_cause=1" in logiccase.plusargs(case, "p", {})


@pytest.mark.parametrize("text", [
    "base base.params\nexpect trained\nprbs 7\n",                       # no runs
    "base base.params\nruns CI-11\nprbs 7\n",                           # no expect
    "runs CI-11\nexpect trained\nprbs 7\n",                             # no base
    "base other.params\nruns CI-11\nexpect trained\nprbs 7\n",          # base missing
    "base base.params\nruns CI-11\nexpect trained\n",                   # trains with no prbs
    "base base.params\nruns CI-11\nexpect trained\nprbs 15\n",
    "base base.params\nruns CI-11\nexpect fail 11\n",
    "base base.params\nruns CI-11\nexpect fail 0\n",
    "base base.params\nruns CI-11\nexpect trained\nexpect fail 1\nprbs 7\n",
    "base base.params\nruns CI-11\nparam band_hz one 7e9\nexpect trained\nprbs 7\n",
    "base base.params\nruns CI-11\nparam band_hz 1 fast\nexpect trained\nprbs 7\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\ncode band 71 69\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\ncode ring 1 2\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\nidle pull -5\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\nlimit_us 0\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\nstop at 3 us\n",
    "base base.params\nruns CI-11\nexpect fail 9\nidle trained 500\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\nidle SEQ_BAND 500\nidle SEQ_PULL 500\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\nidle trained 500\nidle trained 900\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\nidle trained 500 20\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\nclk4_delay_ps -400\n",
    "base base.params\nruns CI-11\nexpect trained\nprbs 7\nref_phase_ps 100 200\n",
])
def test_garbled_case_fails(tmp_path, text):
    with pytest.raises(logiccase.CaseError):
        logiccase.read_case(write_case(tmp_path, text))


def test_missing_case_file(tmp_path):
    with pytest.raises(logiccase.CaseError):
        logiccase.read_case(tmp_path / "absent.case")


def test_result_known_answer():
    figures, misses = logiccase.parse_result("model: band 70\n" + PASSED)
    assert figures["result"] == "pass" and figures["cold_start_us"] == pytest.approx(13.21)
    assert figures["ring_max_ghz"] == pytest.approx(10.4) and misses == []
    text = PASSED.replace("tb result = pass", "tb miss = fail_cause 3, expected 1\ntb result = fail")
    figures, misses = logiccase.parse_result(text)
    assert figures["result"] == "fail" and misses == ["fail_cause 3, expected 1"]


@pytest.mark.parametrize("text", [
    "",
    PASSED.replace("tb runts = 0\n", ""),                             # a figure missing
    PASSED.replace("tb result = pass\n", ""),                          # cut before the verdict
    PASSED.replace("tb runts = 0", "tb runts = some"),
    PASSED.replace("tb runts = 0", "tb runts 0"),
    PASSED.replace("tb result = pass", "tb result = maybe"),
    PASSED.replace("tb result = pass", "tb result = fail"),            # fail with no miss
    PASSED.replace("tb result = pass", "tb miss = runts\ntb result = pass"),
    PASSED + "tb runts = 0\n",
])
def test_garbled_result_fails(text):
    with pytest.raises(logiccase.ResultError):
        logiccase.parse_result(text)


def test_states_from_package():
    text = """package rx_pkg;
    typedef enum logic [3:0] {
        ST_RESET = 4'd0,  // waits
        ST_OFFSET,
        ST_BAND = 4'h5,
        ST_PULL
    } seq_state_t;
    endpackage"""
    assert logiccase.read_states(text) == {"ST_RESET": 0, "ST_OFFSET": 1, "ST_BAND": 5, "ST_PULL": 6}
    with pytest.raises(logiccase.CaseError):
        logiccase.read_states("package rx_pkg; endpackage")


def outcome(passed):
    return (passed, {}, [] if passed else ["miss"])


def test_summary_counts_and_unreachable_flag(tmp_path):
    folder = tmp_path
    (folder / "base.params").write_text(BASE)
    cases = {}
    for name, expect in (("nominal", "trained\nprbs 7"), ("offset_a", "fail 1"), ("offset_b", "fail 2")):
        (folder / f"{name}.case").write_text(f"base base.params\nruns CI-11\nexpect {expect}\n")
        cases[name] = logiccase.read_case(folder / f"{name}.case")
    figures, failed = bench.summary({"nominal": outcome(True), "offset_a": outcome(True), "offset_b": outcome(True)}, cases)
    assert figures == {"failed_cases": 0, "cases": 3, "unreachable_offset_flagged": 1} and failed == []
    # either unreachable case failing clears the flag
    for first, second in ((True, False), (False, True)):
        figures, failed = bench.summary({"nominal": outcome(True), "offset_a": outcome(first),
                                         "offset_b": outcome(second)}, cases)
        assert figures["unreachable_offset_flagged"] == 0 and figures["failed_cases"] == 1
        assert failed == ["offset_b" if first else "offset_a"]
    # a case file that could not be read still counts, as failed
    figures, failed = bench.summary({"nominal": outcome(True), "garbled": outcome(False)}, {"nominal": cases["nominal"]})
    assert figures == {"failed_cases": 1, "cases": 2, "unreachable_offset_flagged": 0} and failed == ["garbled"]


def test_reset_known_answer_and_garbled():
    assert bench.parse_reset("vvp tb\nreset_unknown_outputs = 3\n", 1) == 3
    assert bench.parse_reset("reset_unknown_outputs = 0\n", 0) == 0
    for text, code in (("", 0), ("reset_unknown_outputs = x\n", 0), ("reset_unknown_outputs = 0\n", 2),
                       ("reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n", 0)):
        with pytest.raises(bench.BenchError):
            bench.parse_reset(text, code)


def fake_runner(tmp_path, text, code=0):
    script = tmp_path / "fake_sim.py"
    script.write_text(f"import sys\nsys.stdout.write({text!r})\nsys.exit({code})\n")
    return [sys.executable, str(script)]


def test_run_case_outcomes(tmp_path):
    case = logiccase.read_case(write_case(tmp_path, "base base.params\nruns CI-11\nexpect trained\nprbs 7\n"))
    passed, figures, misses = bench.run_case(fake_runner(tmp_path, PASSED), case, {}, tmp_path / "run")
    assert passed and figures["cold_start_us"] == pytest.approx(13.21) and misses == []
    assert (tmp_path / "run" / "case.params").read_text().startswith("# ring")
    # a crash after a passing result still fails, and so does a run that printed nothing
    passed, _, misses = bench.run_case(fake_runner(tmp_path, PASSED, 3), case, {}, tmp_path / "run")
    assert not passed and misses == ["exit 3"]
    passed, _, misses = bench.run_case(fake_runner(tmp_path, "%Error: model: no such file\n", 1), case, {},
                                       tmp_path / "run")
    assert not passed and misses[0].startswith("no result") and "exit 1" in misses
    garbled = PASSED.replace("tb runts = 0", "tb runts = ?")
    passed, _, misses = bench.run_case(fake_runner(tmp_path, garbled), case, {}, tmp_path / "run")
    assert not passed and "not a number" in misses[0]
