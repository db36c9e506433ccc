import pytest

from spiketime import logic

BENCH = logic.BENCHES["logic_bench"]
RESET = logic.BENCHES["logic_reset"]


def test_summary_is_read():
    text = "loading table 1\nchecks = 250\nfailures = 2\nFAIL at 10.0 ns: a\nFAIL at 35.0 ns: b\n"
    assert logic.judge(BENCH, text) == {"checks": 250, "failures": 2}


def test_similar_names_are_not_summary_lines():
    text = "checks_made = 7\nchecks = 300\nfailures = 0\n"
    assert logic.parse_summary(text, ("checks", "failures")) == {"checks": 300, "failures": 0}


@pytest.mark.parametrize("text", [
    "checks = 250\n",
    "failures = 0\n",
    "",
    "checks = 250\nfailures = none\n",
    "checks = 2.5e2\nfailures = 0\n",
    "checks = -3\nfailures = 0\n",
    "checks =\nfailures = 0\n",
    "checks = 250\nfailures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic.LogicError):
        logic.judge(BENCH, text)


def test_failure_count_must_match_its_list():
    with pytest.raises(logic.LogicError):
        logic.judge(BENCH, "checks = 250\nfailures = 1\n")
    with pytest.raises(logic.LogicError):
        logic.judge(BENCH, "FAIL at 1.0 ns: a\nchecks = 250\nfailures = 0\n")


def test_unknown_outputs_are_counted_by_name():
    text = "UNKNOWN after reset at clock 3: code hold\nUNKNOWN after reset at power-up: trip_n\nunknown_outputs = 3\n"
    assert logic.judge(RESET, text) == {"unknown_outputs": 3}
    with pytest.raises(logic.LogicError):
        logic.judge(RESET, text.replace("= 3", "= 2"))


def test_simulator_error_fails():
    with pytest.raises(logic.LogicError):
        logic.judge(RESET, "ERROR: array index out of range\nunknown_outputs = 0\n")


def write_top(folder, body):
    source = folder / "top.sv"
    source.write_text(f"module logic_reset_tb;\n  initial begin\n{body}\n  end\nendmodule\n")
    return source


def test_run_returns_the_printed_figures(tmp_path):
    source = write_top(tmp_path, '    $display("unknown_outputs = 0");\n    $finish;')
    output = logic.run(RESET, [source], tmp_path / "build")
    assert logic.judge(RESET, output) == {"unknown_outputs": 0}


@pytest.mark.parametrize("body", [
    '    $fatal(1, "stopped");',
    '    $display("unknown_outputs = 0")\n    $finish;',
    '    $display("started");\n    $finish;',
])
def test_failed_compile_run_or_summary_fails(tmp_path, body):
    source = write_top(tmp_path, body)
    with pytest.raises(logic.LogicError):
        logic.judge(RESET, logic.run(RESET, [source], tmp_path / "build"))


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run(RESET, [tmp_path / "absent.sv"], tmp_path / "build")
