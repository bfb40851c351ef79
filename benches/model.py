#!/usr/bin/env python3
# ============================================================================
# model.py  Model parameters from the gain stage, checked on its step
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hailux import model
from hailux.measure import crossing, settling_time
from hailux.post import PrintoutError, printed, report
from hailux.waveform import WaveformError, column, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
SETTLE_DECK = ROOT / "benches" / "gain_settle.sp"
RIG = ROOT / "benches" / "lib" / "model_rig.inc"
LOOP_CONTROL = ROOT / "benches" / "lib" / "model_loop.inc"
SOURCES = ROOT / "benches" / "lib" / "bench_sources.inc"

BAND = 1e-3                  # 0.1% of the 1 V output step
COLUMN_STEP = 0.25           # VREFC - COL in the settling deck
STEP_RECORD = 2.6e-6         # 2.2 us after the step, gain_settle has 3.2 us
NOISE_FREQUENCY = 300e3      # white part of the OTA's input noise
CODES = {"mid": 16, "plus20": 6, "minus20": 26}


class BenchError(RuntimeError):
    """A simulation or measurement of the bench failed."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


def subcircuit(text, name):
    """Device lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            inside = True
            continue
        if inside and keyword == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    raise BenchError(f"no complete subcircuit {name} in the netlist")


def devices(lines):
    """Kit devices of a subcircuit as dicts of name, nodes, model and parameters."""
    found = []
    for line in lines:
        fields = line.split()
        if fields[0][0].lower() != "x":
            continue
        for index, field in enumerate(fields):
            if field.lower().startswith("sky130_fd_pr__"):
                break
        else:
            continue
        parameters = {}
        for field in fields[index + 1:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise BenchError(f"unreadable parameter {field!r} in: {line}")
            parameters[key.lower()] = value
        found.append({"name": fields[0], "nodes": [node.lower() for node in fields[1:index]],
                      "model": fields[index].lower(), "parameters": parameters, "line": line})
    return found


def mos_units(found, gate, one_end, other_end):
    """MOS devices with the given gate whose channel joins the two nets."""
    units = []
    for device in found:
        if "fet" not in device["model"] or len(device["nodes"]) != 4:
            continue
        drain, gate_node, source, _ = device["nodes"]
        if gate_node == gate.lower() and {drain, source} == {one_end.lower(), other_end.lower()}:
            units.append(device)
    return units


def one_size(units, what):
    """Width and length shared by every unit, or an error."""
    if not units:
        raise BenchError(f"no {what} found in the netlist")
    sizes = {(unit["parameters"].get("w"), unit["parameters"].get("l")) for unit in units}
    if len(sizes) != 1 or None in next(iter(sizes)):
        raise BenchError(f"the {what} differ in size or lack one: {sorted(map(str, sizes))}")
    return units[0]


def capacitors(found, one_end, other_end):
    """MIM capacitors between two nets."""
    return [device for device in found if "cap_mim" in device["model"]
            and {node for node in device["nodes"][:2]} == {one_end.lower(), other_end.lower()}]


def netlist_facts(text):
    """Unit counts and device copies that the model takes from the netlist."""
    ota = devices(subcircuit(text, "ota"))
    dac = devices(subcircuit(text, "trim_dac"))
    network = devices(subcircuit(text, "sc_network"))

    tail = mos_units(ota, "ib1", "tail", "vdda")
    diode = mos_units(ota, "ib1", "ib1", "vdda")
    tail_unit = one_size(tail, "tail units")
    one_size(tail + diode, "tail and IB1 diode units")

    dac_diode = mos_units(dac, "ibu", "ibu", "vdda")
    one_size(dac_diode, "DAC diode units")

    miller = [device for device in ota if "cap_mim" in device["model"]]
    if len(miller) != 1 or "out" not in miller[0]["nodes"][:2]:
        raise BenchError(f"expected one Miller capacitor on OUT in the OTA, found {len(miller)}")
    feedback_cap = one_size(capacitors(network, "x", "out"), "feedback capacitors")
    sampling = capacitors(network, "x", "bot")
    one_size(sampling + [feedback_cap], "sampling and feedback units")

    return {
        "tail_units": len(tail),
        "diode_units": len(diode),
        "tail_unit": tail_unit,
        "dac_diode_units": len(dac_diode),
        "miller": miller[0],
        "feedback_cap": feedback_cap,
        "sampling_units": len(sampling),
    }


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------


def copy_line(name, nodes, device):
    parameters = " ".join(f"{key}={value}" for key, value in device["parameters"].items())
    return f"{name} {' '.join(nodes)} {device['model']} {parameters}"


def loop_deck(header, netlist, facts):
    tail = facts["tail_unit"]
    return "\n".join([
        "model_loop: operating point, loop gain and noise of the gain stage",
        f".include {header}",
        f".include {netlist}",
        f".include {SOURCES}",
        f".include {RIG}",
        "",
        "* bench copies of a tail unit at TAIL, a capacitor unit and the Miller capacitor",
        "ETAIL TCOPY 0 xota.tail 0 1",
        copy_line("XTCOPY", ["TCOPY", "IB1", "VDDA", "VDDA"], tail),
        "VCFCOPY CFC 0 dc 0 ac 1",
        copy_line("XCFCOPY", ["CFC", "0"], facts["feedback_cap"]),
        "VCCCOPY CCC 0 dc 0 ac 1",
        copy_line("XCCCOPY", ["CCC", "0"], facts["miller"]),
        "",
        LOOP_CONTROL.read_text(),
        ".end",
        "",
    ])


def step_deck(header, netlist):
    """gain_settle.sp itself, with the run's models and cells and a shorter record."""
    text = SETTLE_DECK.read_text()
    lines = text.splitlines()
    runs = sum(1 for line in lines if line.strip() == "tran 1n 3.6u")
    if runs != len(CODES):
        raise BenchError(f"{SETTLE_DECK.name} has {runs} 'tran 1n 3.6u' lines, expected {len(CODES)}")
    body = []
    for line in lines[1:]:
        if line.strip() == "tran 1n 3.6u":
            line = f"tran 1n {STEP_RECORD:g}"
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector"
                     r"|cannot compute|singular matrix|not available", re.IGNORECASE)


def run_ngspice(folder, name, text):
    folder = folder.resolve()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    output = log.read_text()
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}): "
                         + "; ".join(bad[:3]) + f"; see {log}")
    return output


def echoed(output, name):
    """A value that a deck printed as 'name = number'."""
    try:
        return printed(output, name)
    except PrintoutError as error:
        raise BenchError(str(error)) from None


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------


def complex_column(table, name):
    return column(table, f"{name}_re") + 1j * column(table, f"{name}_im")


def at_frequency(frequency, values, where):
    if not frequency[0] <= where <= frequency[-1]:
        raise BenchError(f"{where:g} Hz lies outside the sweep")
    return float(np.interp(np.log(where), np.log(frequency), values))


def loop_parameters(folder, output, facts):
    """The model's loop, from the amplify phase's AC run and the netlist."""
    table = read_wrdata(folder / "loop_amplify")
    frequency = column(table, "frequency")
    loop = complex_column(table, "loop")
    measured_crossover = model.measured_crossover(frequency, loop)

    feedback = at_frequency(frequency, column(table, "feedback_re"), measured_crossover)
    ota_dc = abs(complex_column(table, "ota")[0])
    miller = at_frequency(frequency, column(table, "cc_f"), measured_crossover)
    unit_cap = at_frequency(frequency, column(table, "cf_f"), measured_crossover)

    tail = facts["tail_units"] * echoed(output, "tail_unit_a")
    dac_unit = echoed(output, "bias_ibu_a") / facts["dac_diode_units"]
    if not (tail > 0 and dac_unit > 0 and miller > 0 and 0 < feedback < 1):
        raise BenchError(f"implausible operating point: tail {tail:g} A, DAC unit {dac_unit:g} A, "
                         f"Miller {miller:g} F, feedback {feedback:g}")

    fitted = model.fit_loop(frequency, loop, ota_dc * feedback, measured_crossover)
    loop_model = model.Loop(dc_gain=ota_dc * feedback, unity_hz=fitted["unity_hz"],
                            pole2_hz=fitted["pole2_hz"], zero_hz=fitted["zero_hz"],
                            feedback=feedback, slew_v_per_s=tail / miller)
    return loop_model, {
        "measured_crossover_hz": measured_crossover,
        "tail_a": tail,
        "dac_unit_a": dac_unit,
        "miller_f": miller,
        "unit_cap_f": unit_cap,
        "fit_rms_db": fitted["rms_db"],
        "fit_rms_deg": fitted["rms_deg"],
    }


def reset_crossover(folder):
    table = read_wrdata(folder / "loop_reset")
    return model.measured_crossover(column(table, "frequency"), complex_column(table, "loop"))


def noise_figures(folder, output, loop, extra, reset_hz, facts, temp):
    table = read_wrdata(folder / "noise_amplify.txt")
    density = at_frequency(column(table, "frequency"), column(table, "input_density"), NOISE_FREQUENCY) ** 2
    gain = facts["sampling_units"]
    terms = model.sample_noise(density, gain * extra["unit_cap_f"], reset_hz,
                               extra["measured_crossover_hz"], loop.feedback, gain, temp)
    simulated = np.hypot(echoed(output, "noise_reset_v"), echoed(output, "noise_amplify_v") / gain)
    return terms, simulated, density


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------


def transistor_settling(folder, tag, threshold):
    table = read_wrdata(folder / f"settle_{tag}.txt")
    time = column(table, "time")
    start = crossing(time, column(table, "v(amp)"), threshold, "rise")
    return settling_time(time, column(table, "v(out)"), start, BAND), time[-1] - start


def settle_error(model_times, transistor_times):
    """Worst |t_model - t_tran| / t_tran in percent over the codes."""
    if not model_times or set(model_times) != set(transistor_times):
        raise ValueError("model and transistor times must cover the same codes")
    errors = {}
    for tag, reference in transistor_times.items():
        if not reference > 0:
            raise ValueError(f"transistor settling time of {tag} is not positive")
        errors[tag] = abs(model_times[tag] - reference) / reference * 100
    return max(errors.values()), errors


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    facts = netlist_facts(netlist.read_text())

    output = run_ngspice(folder, "model_loop", loop_deck(header, netlist, facts))
    loop, extra = loop_parameters(folder, output, facts)
    reset_hz = reset_crossover(folder)
    terms, simulated_noise, density = noise_figures(folder, output, loop, extra, reset_hz, facts, temp)

    run_ngspice(folder, "model_step", step_deck(header, netlist))
    step = facts["sampling_units"] * COLUMN_STEP
    model_times = {}
    transistor_times = {}
    # gain_settle holds the half unit in TRIMA, as in the sample
    for tag, code in CODES.items():
        transistor_times[tag], duration = transistor_settling(folder, tag, vdd / 2)
        imbalance = model.trim_imbalance_units(code, half=True) * extra["dac_unit_a"] / extra["tail_a"]
        model_times[tag] = model.settle_time(loop, step, BAND, duration, imbalance)
    worst, errors = settle_error(model_times, transistor_times)

    report("settle_error_pct", worst)
    for tag, code in CODES.items():
        report(f"t_model_code{code}_us", model_times[tag] * 1e6)
        report(f"t_tran_code{code}_us", transistor_times[tag] * 1e6)
        report(f"error_code{code}_pct", errors[tag])
    report("loop_dc_gain_db", 20 * np.log10(loop.dc_gain))
    report("crossover_mhz", extra["measured_crossover_hz"] / 1e6)
    report("unity_mhz", loop.unity_hz / 1e6)
    report("pole2_mhz", loop.pole2_hz / 1e6)
    report("zero_mhz", loop.zero_hz / 1e6)
    report("model_crossover_mhz", model.crossover(loop) / 1e6)
    report("model_phase_margin_deg", model.phase_margin(loop))
    report("fit_rms_db", extra["fit_rms_db"])
    report("fit_rms_deg", extra["fit_rms_deg"])
    report("feedback", loop.feedback)
    report("tail_ua", extra["tail_a"] * 1e6)
    report("dac_unit_na", extra["dac_unit_a"] * 1e9)
    report("miller_pf", extra["miller_f"] * 1e12)
    report("slew_v_per_us", loop.slew_v_per_s * 1e-6)
    report("crossover_reset_mhz", reset_hz / 1e6)
    report("gain_error_ppm", model.gain_error(loop.dc_gain) * 1e6)
    report("ota_input_noise_nv_per_rthz", np.sqrt(density) * 1e9)
    report("noise_model_uv", np.sqrt(terms.total) * 1e6)
    report("noise_ac_uv", simulated_noise * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, ValueError, RuntimeError, OSError) as error:
        sys.exit(f"model: {error}")
