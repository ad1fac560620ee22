"""Controller logic bench tests"""

from pathlib import Path

import pytest

from lapwing import logic

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "logic_th_typical.params"
LEVELS = {"zero_input_track": 1, "zero_input_zero": 1,
          "long_hold_track_periods": 1, "long_hold_periods": 64}

BENCH_OUTPUT = """tolerances: 0.531 mV at full input, 0.498 mV in zero-input
FAIL 1651.0 ns: levels follow the mode at the third edge after a pin change: expected (1, 1)
check: levels follow the mode at the third edge after a pin change, 733 checks, 7 failures
failed check: levels follow the mode at the third edge after a pin change, 7 of 733
result: checks 3288 failures 7
tb/lapwing_ctrl_tb.sv:672: $finish called at 78200500 (1ps)
"""

RESET_OUTPUT = """0.0 ns: rst_n low, test xx
UNKNOWN 99.0 ns: track_en 1, zero_en x
result: edges 791 unknowns 2
"""


def record(zero=(1, 1), zero_edges=12, period=64, track=1, edges=140, long_zero=0):
    """A levels record with a steady zero-input and a long-hold of a given cycle."""
    lines = [f"zero_input {10 + i} {zero[0]} {zero[1]}" for i in range(zero_edges)]
    for i in range(edges):
        level = 1 if i % period < track else 0
        lines.append(f"long_hold {100 + i} {level} {long_zero}")
    return "\n".join(lines) + "\n"


def spaced_record(spacings):
    """A long-hold record whose track periods are the given numbers of edges apart."""
    track = [0] * (sum(spacings) + 10)
    edge = 0
    for spacing in [0] + list(spacings):
        edge += spacing
        track[edge] = 1
    lines = ["zero_input 3 1 1"] + [f"long_hold {100 + i} {t} 0" for i, t in enumerate(track)]
    return "\n".join(lines) + "\n"


# Bench totals

def test_bench_total_reads_checks_and_failures():
    print("reading a bench total with 7 failures")
    assert logic.parse_bench_total(BENCH_OUTPUT) == (3288, 7)


def test_reset_total_reads_edges_and_unknowns():
    print("reading a reset total with 2 unknowns")
    assert logic.parse_reset_total(RESET_OUTPUT) == (791, 2)


@pytest.mark.parametrize("text", [
    "",
    "check: levels, 12 checks, 0 failures\n",
    "result: checks 12 failures 0\nresult: checks 12 failures 0\n",
    "result: checks 12 failures x\n",
    "result: checks 12 failures 0 of 12\n",
    "result: checks 0 failures 0\n",
    "result: checks 3 failures 4\n",
    "result: edges 791 unknowns 0\n",
])
def test_garbled_bench_total_fails(text):
    print(f"reading the bench output {text!r}")
    with pytest.raises(logic.LogicError):
        logic.parse_bench_total(text)


@pytest.mark.parametrize("text", [
    "",
    "result: edges 791\n",
    "result: edges 791 unknowns -1\n",
    "result: edges 0 unknowns 0\n",
    "result: checks 3288 failures 0\n",
])
def test_garbled_reset_total_fails(text):
    print(f"reading the reset output {text!r}")
    with pytest.raises(logic.LogicError):
        logic.parse_reset_total(text)


# Levels record

def test_record_gives_the_levels():
    print("reading a record of one track period in 64")
    assert logic.levels_from_record(record()) == (LEVELS, [])


def test_record_gives_a_short_cycle():
    print("reading a record of one track period in 63")
    levels, problems = logic.levels_from_record(record(period=63))
    assert levels["long_hold_periods"] == 63
    assert problems == []


def test_record_gives_two_track_periods():
    print("reading a record of two track periods in 64")
    levels, problems = logic.levels_from_record(record(track=2))
    assert levels["long_hold_track_periods"] == 2
    assert levels["long_hold_periods"] == 64
    assert problems == []


@pytest.mark.parametrize("zero", [(1, 0), (0, 1)])
def test_record_gives_the_zero_input_levels(zero):
    print(f"reading a zero-input record of {zero}")
    levels, _ = logic.levels_from_record(record(zero=zero))
    assert (levels["zero_input_track"], levels["zero_input_zero"]) == zero


@pytest.mark.parametrize("spacings", [(64, 63), (63, 64)])
def test_uneven_track_spacing_is_a_problem(spacings):
    print(f"reading a long-hold with track periods {spacings} edges apart")
    levels, problems = logic.levels_from_record(spaced_record(spacings))
    assert levels["long_hold_periods"] == spacings[0]
    assert any("unevenly" in problem for problem in problems)


@pytest.mark.parametrize("text, problem", [
    (record(edges=64), "64 long-hold edges"),
    (record(period=200), "fewer than two"),
    (record(zero_edges=0), "no zero-input track_en"),
    (record(long_zero=1, edges=70).replace("long_hold 101 0 1", "long_hold 101 0 0"),
     "long-hold zero_en is not steady"),
    (record() + "zero_input 500 1 0\n", "zero-input zero_en is not steady"),
])
def test_incomplete_record_is_a_problem(text, problem):
    print(f"expecting the problem {problem!r}")
    _, problems = logic.levels_from_record(text)
    assert any(problem in found for found in problems)


@pytest.mark.parametrize("text", [
    "long_hold 12 1\n",
    "long_hold 12 2 0\n",
    "zero_input x 1 1\n",
    "zero_input 3 1 1\n\n",
    "long_hold 5 1 0\nlong_hold 5 0 0\n",
    "track 5 1 0\n",
])
def test_garbled_record_fails(text):
    print(f"reading the record {text!r}")
    with pytest.raises(logic.LogicError):
        logic.levels_from_record(text)


# Levels include

def test_include_holds_the_levels():
    print("writing the include of known levels")
    lines = logic.levels_include(dict(LEVELS, long_hold_periods=63)).splitlines()
    assert "Generated by python3 -m lapwing.logic --levels benches/controller_levels.spice" in lines[2]
    assert ".param zero_input_track=1 zero_input_zero=1" in lines
    assert ".param long_hold_track_periods=1 long_hold_periods=63" in lines


def test_committed_include_has_the_controller_levels():
    print(f"comparing {logic.LEVELS} with the controller's levels")
    assert (ROOT / logic.LEVELS).read_text() == logic.levels_include(LEVELS)


# Whole command

def test_benches_compile_and_pass(tmp_path, monkeypatch, capsys):
    print("compiling and running both benches")
    capsys.readouterr()
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--params", str(PARAMS)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "reset_unknowns = 0"]


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    print("running without iverilog on the path")
    capsys.readouterr()
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--params", str(PARAMS)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "not on the path" in output.err


def test_missing_params_fails(tmp_path, monkeypatch, capsys):
    print("running without the model's parameter file")
    capsys.readouterr()
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--params", str(tmp_path / "none.params")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "parameter file" in output.err
