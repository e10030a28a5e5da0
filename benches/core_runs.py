import os
import re
import subprocess
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open")

DECK = """pomtic core at {vdd} V and {temp} C
.include "{header}"
.include "{netlist}"
.include "{root}/benches/fixture.spice"
.param vdd={vdd}{reference}
.temp {temp}

* supplies
vsupply vdd 0 {{vdd}}
venable enable 0 pwl(0 0 1u 0 1.01u {{vdd}})
renable enable en 10k

.tran 50n {stop}
.control
save v(osc)
* halt at the second rising edge, then run on for eight and a half of that first period
stop when v(osc) > 0.6
run
delete all
stop when v(osc) < 0.6
resume
delete all
stop when v(osc) > 0.6
resume
meas tran first_s when v(osc)=0.6 rise=1
meas tran second_s when v(osc)=0.6 rise=2
let target = second_s + 8.5 * (second_s - first_s)
delete all
stop when time > $&target
resume
wrdata {name}.txt v(osc)
.endc
.end
"""


class SimulationError(RuntimeError):
    """ngspice failed, or its waveform holds too few periods."""


def ngspice(folder, name, text):
    """Run one deck in a bench's folder, keep its log beside it and return the transcript."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    transcript = done.stdout + done.stderr
    (deck.parent / f"{name}.log").write_text(transcript)
    if done.returncode != 0 or FAILURE.search(transcript):
        raise SimulationError(f"ngspice failed on {deck}; see {name}.log")
    return transcript


def settled_period(name, vdd, temp, stop=400e-6, vref=None):
    """Settled oscillator period in seconds at one supply and temperature, at the corner's process. A vref given
    overrides the corner's reference voltage, because the deck's .param comes after the header's."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    reference = "" if vref is None else f" vref={vref:g}"
    ngspice(folder, name, DECK.format(vdd=vdd, temp=temp, stop=stop, name=name, root=ROOT, reference=reference,
                                      header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"]))
    times, values = measure.read_wrdata(folder / f"{name}.txt")
    edges = measure.rising_edges(times, values, vdd / 2)
    try:
        return measure.settled_period(edges[2:])
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


def trim_slope(vdd):
    """Periods at the trim points, 10 and 60 C, at one supply, and the period's slope between them per C."""
    low, high = (settled_period(f"slope_{temp}c", vdd, temp) for temp in (10, 60))
    return low, high, (high - low) / 50
