import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import core_runs  # noqa: E402
import fit  # noqa: E402

TEMPERATURES = [0, 27, 70]
ENDS = [0, 70]
SUPPLIES = [1.08, 1.32]
FREF = 1e6
SETTINGS = {"fast": 6, "fine": 11}
UNITS = {
    "V1_0": "v", "V1_SLOPE": "v_per_k", "V1_CURVE": "v_per_k2", "V2_0": "v", "V2_SLOPE": "v_per_k",
    "V2_CURVE": "v_per_k2", "ICH_0": "a", "ICH_TC": "per_k", "IDIS_0": "a", "IDIS_TC": "per_k", "CEFF": "f",
    "TU_0": "s", "TU_TC": "per_k", "TL_0": "s", "TL_TC": "per_k", "START": "s", "SUPPLY_SLOPE": "per_v",
    "VDD": "v",
}

THRESHOLDS = """pomtic_vtgen thresholds on the bias at {temp} C
.include "{header}"
.include "{netlist}"
.temp {temp}

* supplies
vdd vdd 0 pwl(0 0 1u {{vdd}})
vgen vddgen 0 pwl(0 0 1u {{vdd}})
renable vdd en 10k

* dut
xbias vdd 0 en nbias pbias pomtic_bias
xgen vddgen 0 pbias v1 v2 pomtic_vtgen

* loads, each comparator's input gates and the other blocks on pbias
xcomp1 v1 0 cparasitic c=100f
xcomp2 v2 0 cparasitic c=100f
xwire pbias 0 cparasitic c=50f
xothers tap pbias vdd vdd sg13_lv_pmos w=4u l=8u
vtap tap 0 0.6

.control
save v(v1) v(v2) i(vgen)
* a transient, because an operating point can settle the beta multiplier at zero current
tran 20n 50u
let upper_v = -1
let lower_v = -1
let supply_a = 0
meas tran upper_v avg v(v1) from=40u to=50u
meas tran lower_v avg v(v2) from=40u to=50u
meas tran supply_a avg i(vgen) from=40u to=50u
let supply_na = -supply_a*1e9
echo v1_v = $&upper_v
echo v2_v = $&lower_v
echo supply_na = $&supply_na
.endc
.end
"""

CONVERTER = """pomtic_v2i copies at the core's thresholds at {temp} C
.include "{header}"
.include "{netlist}"
.temp {temp}

* supplies
vsupply vdd 0 {{vdd}}
ven en_source 0 pwl(0 0 2u 0 2.001u {{vdd}})
ren en_source en 1k
vreference vref_source 0 {{vref}}
rreference vref_source vref 10k
creference vref 0 1p

* dut on its bias
xbias vdd 0 en nbias pbias pomtic_bias
xdut vdd 0 en nbias pbias vref res res ich idis pomtic_v2i

* each copy at one threshold, then at the other
vcharge ich 0 pwl(0 {v2} 50u {v2} 50.1u {v1})
vdischarge idis 0 pwl(0 {v2} 50u {v2} 50.1u {v1})

* wire loads of the block
xwire_gate xdut.gate 0 cparasitic c=10f
xwire_output xdut.output 0 cparasitic c=3f
xwire_sense res 0 cparasitic c=5f
xwire_tail xdut.tail 0 cparasitic c=3f
xwire_diode xdut.diode 0 cparasitic c=3f

* resistor as its drawn units
xwire_res res 0 cparasitic c=20f
{resistor}
.control
save i(vcharge) i(vdischarge)
tran 20n 80u
let charge_low_a = 0
let charge_high_a = 0
let discharge_low_a = 0
let discharge_high_a = 0
meas tran charge_low_a avg i(vcharge) from=40u to=50u
meas tran charge_high_a avg i(vcharge) from=70u to=80u
meas tran discharge_low_a avg i(vdischarge) from=40u to=50u
meas tran discharge_high_a avg i(vdischarge) from=70u to=80u
let ich_at_v2_a = charge_low_a
let ich_at_v1_a = charge_high_a
let idis_at_v2_a = -discharge_low_a
let idis_at_v1_a = -discharge_high_a
echo ich_at_v1_a = $&ich_at_v1_a
echo ich_at_v2_a = $&ich_at_v2_a
echo idis_at_v1_a = $&idis_at_v1_a
echo idis_at_v2_a = $&idis_at_v2_a
.endc
.end
"""

CORE = """pomtic core at {temp} C
.include "{header}"
.include "{netlist}"
.include "{root}/benches/fixture.spice"
.temp {temp}
{supply}
* supplies
vsupply vdd 0 {{vdd}}
venable enable 0 pwl(0 0 1u 0 1.01u {{vdd}})
renable enable en 10k

.tran 20n {stop}
.control
set wr_singlescale
set wr_vecnames
save {saved}
* halt at the second rising edge, then run on for {periods} of that first period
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
let target = second_s + {periods} * (second_s - first_s)
delete all
stop when time > $&target
resume
wrdata {name}.txt {saved}
.endc
.end
"""

COMPARATORS = """pomtic_comp delays at the core's thresholds and ramp rates at {temp} C, loaded by the latch
.include "{header}"
.include "{netlist}"
.temp {temp}

* supplies
vsupply vdd 0 {{vdd}}
ven en_source 0 pwl(0 0 0.5u 0 0.51u {{vdd}})
ren en_source en 1k
* the latch is enabled after the bias settles, so the start-up pulse on both outputs cannot leave it set
ven_latch en_latch_source 0 pwl(0 0 6u 0 6.01u {{vdd}})
ren_latch en_latch_source en_latch 1k

* bias
xbias vdd 0 en nbias pbias pomtic_bias
xwire_pbias pbias 0 cparasitic c=20f
xwire_nbias nbias 0 cparasitic c=20f

* thresholds through the generator's output resistance
vthreshold_high v1_source 0 {v1}
rthreshold_high v1_source inn 100k
xwire_inn inn 0 cparasitic c=10f
vthreshold_low v2_source 0 {v2}
rthreshold_low v2_source v2 100k
xwire_v2 v2 0 cparasitic c=10f

* ramps at the core's rates, the lower one after the upper has set the latch
vramp ramp_source 0 pwl(0 {rise_from} 8u {rise_from} {rise_end}u {rise_to})
rramp ramp_source inp 10k
xtiming inp 0 cap_cmim w=40u l=40u
vramp_low ramp_low_source 0 pwl(0 {fall_from} {fall_start}u {fall_from} {fall_end}u {fall_to})
rramp_low ramp_low_source falling 10k
xtiming_low falling 0 cap_cmim w=40u l=40u

* dut, upper and lower
xupper vdd 0 nbias pbias inp inn above pomtic_comp
xwire_above above 0 cparasitic c=5f
xlower vdd 0 nbias pbias v2 falling below pomtic_comp
xwire_below below 0 cparasitic c=5f

* load
icharge_reference charge_gate 0 50n
xcharge_reference charge_gate charge_gate vdd vdd sg13_lv_pmos w=0.5u l=80u
xcharge ich charge_gate vdd vdd sg13_lv_pmos w=0.5u l=80u
idischarge_reference vdd discharge_gate 50n
xdischarge_reference discharge_gate discharge_gate 0 0 sg13_lv_nmos w=2u l=25u
xdischarge idis discharge_gate 0 0 sg13_lv_nmos w=2u l=25u
vlatch_cap latch_cap_source 0 0.25
rlatch_cap latch_cap_source latch_cap 10k
xlatch vdd 0 en_latch above below ich idis latch_cap osc pomtic_latch
xwire_osc osc 0 cparasitic c=12f

.control
save v(inp) v(inn) v(v2) v(falling) v(osc)
tran 2n {stop}u 0 5n
let difference = v(inp) - v(inn)
let difference_low = v(v2) - v(falling)
let osc_relative = v(osc) - {half}
let t_cross_s = -1
let t_set_s = -1
let t_cross_low_s = -1
let t_reset_s = -1
meas tran t_cross_s when difference=0 rise=1 td=7u
meas tran t_set_s when osc_relative=0 rise=1 td=7u
meas tran t_cross_low_s when difference_low=0 rise=1 td=7u
meas tran t_reset_s when osc_relative=0 fall=1 td=7u
if t_cross_s < 0 or t_set_s < t_cross_s or t_cross_low_s < t_set_s or t_reset_s < t_cross_low_s
  echo error = a delay was not measured
  quit 1
end
let upper_delay_s = t_set_s - t_cross_s
let lower_delay_s = t_reset_s - t_cross_low_s
echo upper_delay_s = $&upper_delay_s
echo lower_delay_s = $&lower_delay_s
.endc
.end
"""


class BenchError(RuntimeError):
    """A simulation failed or the model could not be run."""


def resistor_units():
    lines, node = [], "res"
    for unit in range(1, 17):
        below = "0" if unit == 16 else f"r{unit}"
        lines.append(f"xr{unit} {node} {below} 0 rppd w=0.5u l=246u")
        node = below
    return "\n".join(lines)


def core_run(folder, files, name, temp, periods, saved, vdd=None):
    """A core transient at the corner, or at the supply given, which overrides the corner's."""
    stop = 400e-6
    supply = "" if vdd is None else f".param vdd={vdd:g}"
    core_runs.ngspice(folder, name, CORE.format(temp=temp, stop=stop, periods=periods, name=name, supply=supply,
                                                saved=" ".join(saved), root=ROOT, **files))
    return fit.read_table(folder / f"{name}.txt")


def block_fit(folder, files, vdd):
    """Parameters from the threshold generator, the converter and the comparators at the corner."""
    v1, v2, ich, idis = [], [], [], []
    for temp in TEMPERATURES:
        text = core_runs.ngspice(folder, f"thresholds_{temp}c", THRESHOLDS.format(temp=temp, **files))
        figures = fit.read_figures(text, ["v1_v", "v2_v", "supply_na"], f"thresholds_{temp}c")
        if figures["supply_na"] < 10 or not 0 < figures["v2_v"] < figures["v1_v"] < vdd:
            raise BenchError(f"the threshold generator did not start at {temp} C: {figures}")
        v1.append(figures["v1_v"])
        v2.append(figures["v2_v"])
        text = core_runs.ngspice(folder, f"converter_{temp}c",
                                   CONVERTER.format(temp=temp, v1=figures["v1_v"], v2=figures["v2_v"],
                                                    resistor=resistor_units(), **files))
        currents = fit.read_figures(text, ["ich_at_v1_a", "ich_at_v2_a", "idis_at_v1_a", "idis_at_v2_a"],
                                    f"converter_{temp}c")
        if min(currents.values()) <= 0:
            raise BenchError(f"a converter copy carries no current at {temp} C: {currents}")
        ich.append((currents["ich_at_v1_a"] + currents["ich_at_v2_a"]) / 2)
        idis.append((currents["idis_at_v1_a"] + currents["idis_at_v2_a"]) / 2)
    return v1, v2, ich, idis


def comparator_delays(folder, files, vdd, v1, v2, ich, idis, ceff):
    upper, lower = [], []
    for temp, high, low, charge, discharge in zip(TEMPERATURES, v1, v2, ich, idis):
        rise_rate, fall_rate = charge / ceff * 1e-6, discharge / ceff * 1e-6
        span = 0.06
        rise_end = 8 + 2 * span / rise_rate
        fall_start = rise_end + 2
        fall_end = fall_start + 2 * span / fall_rate
        text = core_runs.ngspice(folder, f"comparators_{temp}c", COMPARATORS.format(
            temp=temp, v1=high, v2=low, half=vdd / 2,
            rise_from=high - span, rise_to=high + span, rise_end=f"{rise_end:.4f}",
            fall_from=low + span, fall_to=low - span, fall_start=f"{fall_start:.4f}", fall_end=f"{fall_end:.4f}",
            stop=f"{fall_end + 1:.4f}", **files))
        delays = fit.read_figures(text, ["upper_delay_s", "lower_delay_s"], f"comparators_{temp}c")
        upper.append(delays["upper_delay_s"])
        lower.append(delays["lower_delay_s"])
    return upper, lower


def delay_parameters(upper, lower, upper_slope, lower_slope, start_edge):
    """TU_0, TU_TC, TL_0, TL_TC and START for the delays at 27 C, each with its slope in s/K held, and the first
    edge start_edge after the bias, less the delay of the first ramp."""
    return {"TU_0": upper, "TU_TC": upper_slope / upper, "TL_0": lower, "TL_TC": lower_slope / lower,
            "START": max(0.0, start_edge - upper)}


def run_model(folder, parameters, name="model_bench", table_only=False):
    """Compile the model with the controller at the parameters given, and return its transcript. With table_only
    the bench prints the model's period table and converts nothing."""
    binary = folder / f"{name}.vvp"
    overrides = [f"-Pmodel_bench.{name}={value!r}" for name, value in parameters.items()]
    sources = [ROOT / "rtl/pomtic_ctrl.sv", ROOT / "model/pomtic_core_model.sv", ROOT / "benches/model_bench.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", "model_bench", *overrides,
                           *map(str, sources)], capture_output=True, text=True)
    # iverilog exits 0 on a parameter value it cannot read and keeps the default
    if done.returncode != 0 or "error" in done.stderr.lower():
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    marker = "model bench table done" if table_only else "model bench done"
    done = subprocess.run(["vvp", "-n", str(binary), *(["+table_only"] if table_only else [])], cwd=folder,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or marker not in done.stdout or "overflow" in done.stdout:
        raise BenchError(f"the model bench did not finish; see {name}.log")
    return done.stdout


def read_conversions(text):
    """Lines `conversion <setting> <temp> <count> <expected> <us>` of the model bench."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "conversion":
            if len(words) != 6 or words[1] not in SETTINGS:
                raise fit.FitError(f"garbled conversion line: {line.strip()}")
            try:
                found.append((words[1], float(words[2]), int(words[3]), float(words[4]), float(words[5])))
            except ValueError:
                raise fit.FitError(f"garbled conversion line: {line.strip()}") from None
    expected = {(setting, float(temp)) for setting in SETTINGS for temp in (0, 35, 70)}
    if {(setting, temp) for setting, temp, *_ in found} != expected:
        raise fit.FitError("the model bench did not convert in both settings at 0, 35 and 70 C")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    files = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}

    v1, v2, ich, idis = block_fit(folder, files, vdd)
    v1_fit, v2_fit = fit.quadratic(TEMPERATURES, v1), fit.quadratic(TEMPERATURES, v2)
    ich_fit, idis_fit = fit.relative_line(TEMPERATURES, ich), fit.relative_line(TEMPERATURES, idis)

    # one core run at 27 C gives ceff and the delays on the core's own thresholds
    saved = ["v(osc)", "v(xcore.cap)", "v(xcore.v1)", "v(xcore.v2)"]
    core_27c = core_run(folder, files, "core_27c", 27, 6.5, saved)
    timing = fit.core_timing(core_27c, vdd)
    charge_27 = ich_fit[0]
    ceff = charge_27 / timing["slope"]

    ramps = ceff * (v1_fit[0] - v2_fit[0]) * (1 / ich_fit[0] + 1 / idis_fit[0])
    tu_0, tl_0 = fit.effective_delays(timing["upper_delay"], timing["lower_delay"], timing["period"], ramps)

    # the comparator bench gives the relative slope of the delay to the osc edge, the turn is held
    upper, lower = comparator_delays(folder, files, vdd, v1, v2, ich, idis, ceff)
    upper_slope = fit.relative_line(TEMPERATURES, upper)[1] * timing["upper_delay"]
    lower_slope = fit.relative_line(TEMPERATURES, lower)[1] * timing["lower_delay"]
    start_edge = timing["first_edge"] - 1e-6 - ceff * v1_fit[0] / charge_27
    delays = delay_parameters(tu_0, tl_0, upper_slope, lower_slope, start_edge)

    # the supply term from the core at 27 C at both ends of the supply range and at the corner's own supply,
    # whose run is the one above
    supplies = sorted({round(supply, 3) for supply in SUPPLIES + [vdd]})
    supply_periods = [fit.settled_period(core_27c if supply == round(vdd, 3) else
                                         core_run(folder, files, f"core_27c_{round(supply * 100)}", 27, 6.5,
                                                  ["v(osc)"], supply), supply) for supply in supplies]
    _, supply_slope = fit.relative_line(supplies, supply_periods, centre=vdd)

    parameters = {
        "V1_0": v1_fit[0], "V1_SLOPE": v1_fit[1], "V1_CURVE": v1_fit[2],
        "V2_0": v2_fit[0], "V2_SLOPE": v2_fit[1], "V2_CURVE": v2_fit[2],
        "ICH_0": ich_fit[0], "ICH_TC": ich_fit[1], "IDIS_0": idis_fit[0], "IDIS_TC": idis_fit[1],
        "CEFF": ceff, "TU_0": delays["TU_0"], "TU_TC": delays["TU_TC"], "TL_0": delays["TL_0"],
        "TL_TC": delays["TL_TC"], "START": delays["START"], "SUPPLY_SLOPE": supply_slope, "VDD": vdd,
    }
    for name, value in parameters.items():
        print(f"{name.lower()}_{UNITS[name]} = {value:.6g}")
    print(f"upper_delay_osc_ns = {timing['upper_delay'] * 1e9:.2f}")
    print(f"lower_delay_osc_ns = {timing['lower_delay'] * 1e9:.2f}")
    print(f"comparator_upper_27c_ns = {upper[TEMPERATURES.index(27)] * 1e9:.2f}")
    print(f"comparator_lower_27c_ns = {lower[TEMPERATURES.index(27)] * 1e9:.2f}")
    print(f"core_v1_27c_v = {timing['v1']:.6g}")
    print(f"core_v2_27c_v = {timing['v2']:.6g}")
    print(f"core_period_27c_us = {timing['period'] * 1e6:.5f}")
    for supply, period in zip(supplies, supply_periods):
        print(f"core_period_27c_{round(supply * 100)}_us = {period * 1e6:.5f}")

    transcript = run_model(folder, parameters)
    table = fit.read_period_table(transcript)
    model_periods = dict(table)
    print(f"model_period_27c_us = {model_periods[27.0] * 1e6:.5f}")

    # the core's own period at both ends, never used by the fit
    core_periods = {}
    for temp in ENDS:
        core_periods[float(temp)] = fit.settled_period(core_run(folder, files, f"core_{temp}c", temp, 6.5, ["v(osc)"]),
                                                       vdd)
        print(f"core_period_{temp}c_us = {core_periods[float(temp)] * 1e6:.5f}")
        print(f"model_period_{temp}c_us = {model_periods[float(temp)] * 1e6:.5f}")

    conversions = read_conversions(transcript)
    worst_count = 0.0
    for setting, exponent in SETTINGS.items():
        periods_counted = 2 ** exponent
        simulated = max(us for name, _, _, _, us in conversions if name == setting) * 1e-3
        bound = fit.conversion_bound(table, periods_counted, FREF) * 1e3
        print(f"{setting}_lsb_c = {fit.worst_lsb(table, periods_counted, FREF):.5f}")
        print(f"{setting}_simulated_ms = {simulated:.5f}")
        print(f"{setting}_ms = {max(simulated, bound):.5f}")
    for setting, temp, count, expected, _ in conversions:
        worst_count = max(worst_count, abs(count - expected))
    print(f"count_error_lsb = {worst_count:.4f}")

    # the same model with the delays as measured to the osc edge, before they are grown to the 27 C period
    unscaled = dict(parameters, **delay_parameters(timing["upper_delay"], timing["lower_delay"], upper_slope,
                                                   lower_slope, start_edge))
    unscaled_periods = dict(fit.read_period_table(run_model(folder, unscaled, "model_bench_unscaled", True)))
    for temp in ENDS:
        print(f"unscaled_model_period_{temp}c_us = {unscaled_periods[float(temp)] * 1e6:.5f}")
    print(f"agreement_pct = {fit.agreement({temp: model_periods[temp] for temp in core_periods}, core_periods):.4f}")
    print(f"unscaled_agreement_pct = "
          f"{fit.agreement({temp: unscaled_periods[temp] for temp in core_periods}, core_periods):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, BenchError, core_runs.SimulationError) as error:
        sys.exit(f"model: {error}")
