import re
import sys

import logic

SOURCES = [logic.ROOT / "rtl" / "pomtic_ctrl.sv", logic.ROOT / "benches" / "reset_bench.sv"]
TOP = "reset_bench"
MARKER = "reset bench end"
FIGURES = ("samples", "unknown_outputs", "conversions")
# the bench prints the first unknown samples, at most PRINTED
PRINTED = 20
UNKNOWN = re.compile(r"unknown (core_en|count|valid|overflow|read_data|alarm|read_(?:count|reading|status|trim_low|"
                     r"trim_high|alarm_high|alarm_low|unused)) at \d+\.\d ns \w+")


def parse(text):
    """Figures of the reset test and the unknown samples it printed."""
    _, values, unknown = logic.read_transcript(text, MARKER, FIGURES, detail=UNKNOWN)
    if len(unknown) != min(values["unknown_outputs"], PRINTED):
        raise logic.BenchError(f"{len(unknown)} unknown samples printed for unknown_outputs = "
                               f"{values['unknown_outputs']:g}")
    if values["samples"] <= 0 or values["unknown_outputs"] > values["samples"]:
        raise logic.BenchError("the bench took no output samples, or fewer than it found unknown")
    # without a conversion the second phase proved nothing about the outputs out of reset
    if values["conversions"] <= 0:
        raise logic.BenchError("no conversion completed out of reset")
    return values, unknown


def main(argv):
    folder = logic.run_folder(argv)
    values, unknown = parse(logic.simulate(folder, "reset", TOP, SOURCES))
    for line in unknown:
        print(line)
    print(f"unknown_outputs = {values['unknown_outputs']:.0f}")
    print(f"samples = {values['samples']:.0f}")
    print(f"conversions = {values['conversions']:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (logic.BenchError, OSError) as error:
        sys.exit(f"reset: {error}")
