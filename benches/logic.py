import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "pomtic_ctrl.sv", ROOT / "model" / "pomtic_core_model.sv", ROOT / "benches" / "logic_bench.sv"]
TOP = "logic_bench"
MARKER = "logic bench end"
CASES = (
    "reset_values", "untrimmed_fast_70c", "untrimmed_fine_70c", "registers_walk", "run_low_idle",
    "count_fast_0c", "count_fast_35c", "count_fast_70c", "count_fine_0c", "count_fine_35c", "count_fine_70c",
    "repeat_fast_35c", "repeat_fine_70c", "settle_64_cycles",
    "run_low_settle", "run_low_first_edge", "run_low_measure_fast", "run_low_measure_fine",
    "fine_held_fast", "fine_held_fine", "short_run_pulse",
    "held_low_fast", "held_low_fine", "held_high_fast", "held_high_fine",
    "stopped_high_fast", "stopped_low_fast", "stopped_high_fine", "stopped_low_fine", "overflow_cleared",
    "run_low_held_low_fast", "run_low_held_low_fine", "run_low_held_high_fast", "run_low_held_high_fine",
    "run_low_stopped_fast", "run_low_stopped_fine",
    "reset_while_counting", "reset_at_valid",
    "trim_from_model", "reading_fine_0c", "reading_fine_35c", "reading_fine_70c",
    "reading_fast_0c", "reading_fast_35c", "reading_fast_70c", "alarm_ramp_fast",
    "write_while_counting", "write_trim_while_dividing", "write_trim_at_division_end", "write_alarm_while_dividing",
    "trim_equal", "trim_swapped", "trim_near_equal", "trim_span_2999", "trim_span_3000", "trim_span_12000",
    "trim_span_12001", "trim_span_30000", "saturate_high_wide_quotient", "saturate_high_past_range",
    "saturate_low_past_range", "saturate_low_wide_quotient", "trim_restored", "trim_error_live",
    "overflow_keeps_reading",
    "fine_raised_at_valid", "fine_lowered_at_valid", "run_lowered_at_valid_fast", "run_lowered_at_valid_fine",
    "reset_clears_trims", "outputs_held",
)
FIGURES = ("cases", "failures", "fast_us_0c", "fast_us_70c", "watchdog_cycles", "division_cycles", "reading_error_c",
           "two_point_error_c")
CASE = re.compile(r"case (\w+) (PASS|FAIL)(?: (\S.*))?")
FIGURE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)")


class BenchError(RuntimeError):
    """The bench could not be compiled or run, or its transcript is incomplete or unreadable."""


def read_transcript(text, marker, figures, cases=(), detail=None):
    """Case results and figures from a bench's output; every line must be known and every case and figure
    present once, and the marker must end it."""
    results, values, details = {}, {}, []
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != marker:
        raise BenchError(f"the bench did not reach its end ('{marker}' missing)")
    for line in lines[:-1]:
        case, figure = CASE.fullmatch(line), FIGURE.fullmatch(line)
        if case and case.group(1) in cases:
            name, status, reason = case.groups()
            if name in results:
                raise BenchError(f"case {name} reported twice")
            if (status == "FAIL") != bool(reason):
                raise BenchError(f"unreadable case line: {line}")
            results[name] = (status, reason or "")
        elif figure and figure.group(1) in figures:
            if figure.group(1) in values:
                raise BenchError(f"figure {figure.group(1)} printed twice")
            values[figure.group(1)] = float(figure.group(2))
        elif detail and detail.fullmatch(line):
            details.append(line)
        else:
            raise BenchError(f"unparsed line: {line}")
    missing = [name for name in cases if name not in results] + [name for name in figures if name not in values]
    if missing:
        raise BenchError(f"missing from the transcript: {', '.join(missing)}")
    return results, values, details


def parse(text):
    """Failing cases and figures of the logic bench; the bench's own totals must agree with its case lines."""
    results, values, _ = read_transcript(text, MARKER, FIGURES, CASES)
    failing = {name: reason for name, (status, reason) in results.items() if status == "FAIL"}
    if values["cases"] != len(CASES) or values["failures"] != len(failing):
        raise BenchError(f"the bench counts {values['cases']:g} cases and {values['failures']:g} failures, "
                         f"its lines {len(CASES)} and {len(failing)}")
    return failing, values


def simulate(folder, name, top, sources):
    """Compiles and runs one Icarus bench in folder, and gives its standard output."""
    folder = Path(folder)
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), "-s", top]
                              + [str(source) for source in sources], capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed; see {name}_compile.log")
    done = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}; see {name}.log")
    return done.stdout


def run_folder(argv):
    """The folder given by --out, or signoff's run folder."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help="run folder when run by hand")
    arguments = parser.parse_args(argv)
    if arguments.out:
        folder = Path(arguments.out)
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("no run folder: give --out or run under signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def main(argv):
    folder = run_folder(argv)
    failing, values = parse(simulate(folder, "logic", TOP, SOURCES))
    for name, reason in failing.items():
        print(f"failed {name}: {reason}")
    print(f"failures = {len(failing)}")
    print(f"cases = {len(CASES)}")
    # conversion time from run rising with the core off to valid, fast setting
    print(f"fast_us_0c = {values['fast_us_0c']:.2f}")
    print(f"fast_us_70c = {values['fast_us_70c']:.2f}")
    print(f"watchdog_cycles = {values['watchdog_cycles']:.0f}")
    # from the end of a count to valid
    print(f"division_cycles = {values['division_cycles']:.0f}")
    # worst over the readings at 0, 35 and 70 C in both settings, against the model's temperature
    print(f"reading_error_c = {values['reading_error_c']:.4f}")
    print(f"two_point_error_c = {values['two_point_error_c']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
