import os
import re
import sys
from pathlib import Path

import core_runs

ROOT = Path(__file__).resolve().parents[1]
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# the core joins sense to res, so the resistor net carries both
NETS = {"gate": "xv2i_gate", "output": "xv2i_output", "tail": "xv2i_tail", "diode": "xv2i_diode", "res": "res"}
ESTIMATES = re.compile(r"\* wire loads of the block\n(?:xwire_.*\n)+")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise core_runs.SimulationError(f"not a capacitance: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def extracted_loads(netlist):
    """Total capacitance on each net of NETS in the core's subcircuit, couplings counted to ground."""
    loads, inside, found = {net: 0.0 for net in NETS.values()}, False, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "pomtic_core"]:
            inside, found = True, True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside:
            match = CAPACITOR.match(line)
            if match:
                for net in match.group(1, 2):
                    if net in loads:
                        loads[net] += value(match.group(3).split("=")[-1])
    if not found:
        raise core_runs.SimulationError("no pomtic_core in the netlist")
    missing = [net for net, load in loads.items() if load == 0]
    if missing:
        raise core_runs.SimulationError(f"no extracted capacitance on {', '.join(missing)}; is the core drawn?")
    return loads


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    loads = extracted_loads(os.environ["SIGNOFF_NETLIST"])
    lines = "".join(f"xwire_{name} {'xdut.' + name if name != 'res' else 'res'} 0 cparasitic c={loads[net] * 1e15:.3f}f\n"
                    for name, net in NETS.items())
    for name, net in NETS.items():
        print(f"{name}_ff = {loads[net] * 1e15:.3f}")
    title, body = (ROOT / "benches" / "loop.sp").read_text().split("\n", 1)
    body, swapped = ESTIMATES.subn("* wire loads from the extracted core\n" + lines, body)
    if swapped != 1:
        raise core_runs.SimulationError("benches/loop.sp has no block of estimated wire loads to replace")
    output = core_runs.ngspice(folder, "loop_extracted",
                               f"{title}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                               f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n"
                               f".param vdd={os.environ['SIGNOFF_VDD']} vref={os.environ['SIGNOFF_VREF']}\n"
                               f".temp {os.environ['SIGNOFF_TEMP']}\n{body}")
    figures = re.findall(r"^(dc_gain_db|ota_gain_db|unity_hz|phase_margin_deg|res_error_mv) = (\S+)$", output, re.M)
    if len({name for name, _ in figures}) != 5:
        raise core_runs.SimulationError("the loop bench printed no figures; see loop_extracted.log")
    for name, number in figures:
        print(f"{name} = {number}")


if __name__ == "__main__":
    try:
        main()
    except (core_runs.SimulationError, OSError, KeyError) as error:
        sys.exit(f"loop: {error}")
