import json

import pytest

from hoaser import harness, icarus, logic, prbs, training

GOOD = {"done": True, "fail": False, "cause": [], "bringup_us": 4.7,
        "codes": {"trim0": 3, "trim1": -2, "duty": -17, "tap": 5, "thr1": 0, "phase": 1},
        "trace": [[0.3, 0, 0, 0, 1], [4.6, 3, -2, -17, 1]], "scan": [[-64, 16, 8], [0, 16, 0]],
        "strobes": 352}

RESULTS = """<testsuites><testsuite name="all">
<testcase name="bringup/corner=tt"/>
<testcase name="comp1_stuck/level=0"><failure message="lock"/></testcase>
<testcase name="scan_on_prbs31"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def write(tmp_path, data):
    path = tmp_path / training.RESULT
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_result_read(tmp_path):
    result = training.read_result(write(tmp_path, GOOD))
    assert result.done and not result.fail and result.bringup_us == 4.7
    assert (result.codes.trim0, result.codes.trim1, result.codes.duty, result.codes.phase) == (3, -2, -17, 1)
    assert result.trace[1] == (4.6, 3, -2, -17, 1) and result.scan[0] == (-64, 16, 8)


def test_failed_result_keeps_its_cause(tmp_path):
    result = training.read_result(write(tmp_path, {**GOOD, "done": False, "fail": True, "cause": ["trim1"]}))
    assert result.fail and result.cause == ["trim1"]


def test_missing_result_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no training result"):
        training.read_result(tmp_path / training.RESULT)


@pytest.mark.parametrize("text", ["", "{\"done\": true,", "[1, 2]", "null"])
def test_garbled_result_fails(tmp_path, text):
    with pytest.raises(RuntimeError):
        training.read_result(write(tmp_path, text))


@pytest.mark.parametrize("change", [
    {"done": True, "fail": True},
    {"done": False, "fail": False},
    {"done": False, "fail": True, "cause": []},
    {"cause": ["not_a_cause"]},
    {"bringup_us": -1.0},
    {"bringup_us": float("nan")},
    {"codes": {"trim0": 3}},
    {"codes": {**GOOD["codes"], "duty": 2.5}},
    {"trace": [[1.0, 2.0]]},
    {"scan": [[0, 16]]},
])
def test_inconsistent_result_fails(tmp_path, change):
    with pytest.raises(RuntimeError):
        training.read_result(write(tmp_path, {**GOOD, **change}))


@pytest.mark.parametrize("name", ["done", "codes", "bringup_us", "scan"])
def test_result_lacking_a_field_fails(tmp_path, name):
    data = dict(GOOD)
    del data[name]
    with pytest.raises(RuntimeError, match="lacks"):
        training.read_result(write(tmp_path, data))


def test_results_counted(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    tests, failed = logic.count(path)
    assert tests == 3 and failed == ["comp1_stuck/level=0", "scan_on_prbs31"]
    assert training.failures(path) == failed


@pytest.mark.parametrize("text", [None, "", "<testsuites><testsuite/></testsuites>", "<testsuites><testcase"])
def test_absent_or_empty_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError):
        logic.count(path)
    with pytest.raises(RuntimeError):
        training.failures(path)


def test_bench_fails_without_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(icarus.shutil, "which", lambda tool: None)
    assert logic.main(["--folder", str(tmp_path)]) != 0
    assert "missing tool: iverilog" in capsys.readouterr().err


def test_word_bits_invert_the_lane_split():
    bits = prbs.prbs7(64)
    for word, lanes in enumerate(prbs.word_lanes(bits)):
        load = sum(int(lanes[lane, index]) << (4 * lane + index) for lane in range(8) for index in range(4))
        assert harness.word_bits(load) == [int(bit) for bit in bits[32 * word:32 * word + 32]]
    assert harness.word_bits(1 << (4 * 3 + 2)) == [int(bit == 19) for bit in range(32)]


def test_signed_codes():
    assert [harness.signed(value, 7) for value in (0, 63, 64, 127)] == [0, 63, -64, -1]
    assert [harness.signed(value, 6) for value in (31, 32)] == [31, -32]
