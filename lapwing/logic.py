"""Controller logic bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

RTL = Path("rtl/lapwing_ctrl.sv")
MODEL = Path("model/lapwing_th_model.sv")
BENCH = Path("tb/lapwing_ctrl_tb.sv")
RESET_BENCH = Path("tb/lapwing_ctrl_reset_tb.sv")
PARAMS = Path("model/lapwing_th_tt.params")
LEVELS = Path("benches/controller_levels.spice")
WORK = Path("build/logic")
SEED = 1

# A simulation that runs this long has hung, and the run fails
SIMULATION_LIMIT_S = 900

LONG_HOLD_EDGES = 65
BENCH_TOTAL = re.compile(r"result: checks (\d+) failures (\d+)")
RESET_TOTAL = re.compile(r"result: edges (\d+) unknowns (\d+)")
RECORD_LINE = re.compile(r"(zero_input|long_hold) (\d+) ([01]) ([01])")


class LogicError(RuntimeError):
    """A bench that did not compile, did not run or left output that cannot be read."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def parse_total(text, pattern, what):
    """Return the two numbers of the one result line of a bench's output."""
    totals = []
    for line in text.splitlines():
        if not line.startswith("result:"):
            continue
        match = pattern.fullmatch(line.strip())
        if match is None:
            raise LogicError(f"the {what} printed a garbled total: {line.strip()!r}")
        totals.append((int(match.group(1)), int(match.group(2))))
    if len(totals) != 1:
        raise LogicError(f"the {what} printed {len(totals)} totals, expected one")

    # Refuse a total that checked nothing or counts more failures than checks
    count, failures = totals[0]
    if count == 0:
        raise LogicError(f"the {what} checked nothing")
    if failures > count:
        raise LogicError(f"the {what} counts {failures} failures in {count} checks")
    return count, failures


def parse_bench_total(text):
    """Return (checks, failures) of the self-checking bench."""
    return parse_total(text, BENCH_TOTAL, "self-checking bench")


def parse_reset_total(text):
    """Return (edges, unknowns) of the reset test."""
    return parse_total(text, RESET_TOTAL, "reset test")


def read_levels_record(text):
    """Return the zero-input and long-hold levels of a record, as (track_en, zero_en) by edge."""
    sections = {"zero_input": [], "long_hold": []}
    last_edge = {"zero_input": -1, "long_hold": -1}
    for number, line in enumerate(text.splitlines(), 1):
        match = RECORD_LINE.fullmatch(line.strip())
        if match is None:
            raise LogicError(f"levels record line {number} cannot be read: {line.strip()!r}")
        section, edge = match.group(1), int(match.group(2))
        if edge <= last_edge[section]:
            raise LogicError(f"levels record line {number} goes back to edge {edge}")
        last_edge[section] = edge
        sections[section].append((int(match.group(3)), int(match.group(4))))
    return sections["zero_input"], sections["long_hold"]


def steady_value(values, name, problems):
    """Return the one value of a steady level, noting a problem when it is not steady."""
    if not values:
        problems.append(f"no {name} in the record")
        return 0
    if len(set(values)) != 1:
        problems.append(f"{name} is not steady: {sorted(set(values))}")
    return values[0]


def long_hold_levels(track, problems):
    """Return (track periods, periods) of one long-hold cycle from track_en at each edge."""
    if len(track) < LONG_HOLD_EDGES:
        problems.append(f"{len(track)} long-hold edges in the record, expected {LONG_HOLD_EDGES}")

    # Find where each track run starts and how long the complete runs last
    starts = [i for i, level in enumerate(track) if level == 1 and (i == 0 or track[i - 1] == 0)]
    runs = []
    for start in starts:
        stop = start
        while stop < len(track) and track[stop] == 1:
            stop += 1
        if stop < len(track):
            runs.append(stop - start)
    spacings = [later - earlier for earlier, later in zip(starts, starts[1:])]

    # Take one cycle and check that every other agrees
    track_periods = runs[0] if runs else 0
    periods = spacings[0] if spacings else 0
    if not spacings:
        problems.append("fewer than two long-hold track periods in the record")
    elif len(set(spacings)) != 1:
        problems.append(f"long-hold track periods are spaced unevenly: {spacings}")
    if runs and len(set(runs)) != 1:
        problems.append(f"long-hold track runs differ in length: {runs}")
    return track_periods, periods


def levels_from_record(text):
    """Return the four levels of the transistor benches and the problems found in the record."""
    zero_input, long_hold = read_levels_record(text)
    problems = []
    levels = {
        "zero_input_track": steady_value([t for t, _ in zero_input], "zero-input track_en", problems),
        "zero_input_zero": steady_value([z for _, z in zero_input], "zero-input zero_en", problems),
    }
    levels["long_hold_track_periods"], levels["long_hold_periods"] = long_hold_levels(
        [t for t, _ in long_hold], problems)
    steady_value([z for _, z in long_hold], "long-hold zero_en", problems)
    return levels, problems


def levels_include(levels):
    """Return the SPICE include of the controller's levels."""
    return (
        "* controller levels\n"
        "\n"
        f"* Generated by python3 -m lapwing.logic --levels {LEVELS.as_posix()} from the levels\n"
        "* that the controller's bench records at each phi2 rising edge. Do not edit.\n"
        f".param zero_input_track={levels['zero_input_track']}"
        f" zero_input_zero={levels['zero_input_zero']}\n"
        f".param long_hold_track_periods={levels['long_hold_track_periods']}"
        f" long_hold_periods={levels['long_hold_periods']}\n"
    )


def run_tool(command, log_path, what):
    """Run one tool, copy its output to stderr and the log, and return the output."""
    progress(f"{what}: {' '.join(str(part) for part in command)}")
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except OSError as error:
        raise LogicError(f"{what} could not start: {error}") from error

    # Stop a hung simulation, which then fails
    watchdog = threading.Timer(SIMULATION_LIMIT_S, process.kill)
    watchdog.start()
    lines = []
    with open(log_path, "w") as log:
        for line in process.stdout:
            lines.append(line)
            log.write(line)
            progress("  " + line.rstrip())
    process.wait()
    watchdog.cancel()
    if process.returncode != 0:
        raise LogicError(f"{what} failed with exit code {process.returncode}, see {log_path}")
    return "".join(lines)


def compile_bench(sources, output, work):
    """Compile sources with Icarus into output."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicError("iverilog and vvp are not on the path")
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing {source}")
    run_tool(["iverilog", "-g2012", "-o", str(output)] + [str(s) for s in sources],
             work / f"{output.stem}.compile.log", f"compiling {output.stem}")


def run_bench(params, work):
    """Run the self-checking bench and return (checks, failures, levels, record problems)."""
    if not params.is_file():
        raise LogicError(f"missing the model's parameter file {params}")
    program = work / "lapwing_ctrl_tb.vvp"
    record = work / "lapwing_ctrl_levels.txt"
    compile_bench([RTL, MODEL, BENCH], program, work)
    if record.exists():
        record.unlink()
    output = run_tool(["vvp", "-n", str(program), f"+params={params}", f"+record={record}",
                       f"+seed={SEED}"], work / "lapwing_ctrl_tb.log", "running the bench")
    checks, failures = parse_bench_total(output)
    if not record.is_file():
        raise LogicError(f"the bench left no levels record {record}")
    levels, problems = levels_from_record(record.read_text())
    return checks, failures, levels, problems


def run_reset_test(work):
    """Run the reset test and return (edges, unknowns)."""
    program = work / "lapwing_ctrl_reset_tb.vvp"
    compile_bench([RTL, RESET_BENCH], program, work)
    output = run_tool(["vvp", "-n", str(program)], work / "lapwing_ctrl_reset_tb.log",
                      "running the reset test")
    return parse_reset_total(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lapwing.logic",
                                     description="Run the controller's benches and print figures.")
    parser.add_argument("--params", type=Path, default=PARAMS,
                        help=f"the model's parameter file (default {PARAMS})")
    parser.add_argument("--levels", type=Path,
                        help="write the controller's levels to this SPICE include and stop")
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR") or WORK)
    work.mkdir(parents=True, exist_ok=True)
    progress(f"working in {work}")

    try:
        # Run the self-checking bench and read its levels
        checks, failures, levels, problems = run_bench(args.params, work)
        progress(f"self-checking bench: {failures} failures in {checks} checks")
        for problem in problems:
            progress(f"levels record: {problem}")

        # Write the committed include only from a clean run
        if args.levels is not None:
            if failures or problems:
                raise LogicError(f"not writing {args.levels} from a bench run that failed")
            args.levels.write_text(levels_include(levels))
            progress(f"wrote {args.levels}")
            return 0

        # Compare a fresh include with the committed one
        fresh = work / "controller_levels.spice"
        fresh.write_text(levels_include(levels))
        failures += len(problems)
        if not LEVELS.is_file() or LEVELS.read_text() != fresh.read_text():
            progress(f"{fresh} differs from {LEVELS}")
            failures += 1

        # Run the reset test
        edges, unknowns = run_reset_test(work)
        progress(f"reset test: {unknowns} unknowns in {edges} edges")
    except LogicError as error:
        progress(f"error: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
