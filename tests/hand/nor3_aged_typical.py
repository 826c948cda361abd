#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import tempfile
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from nor2_late_slews import (CheckError, compare, library_header, measurements, prepare_scratch,  # noqa: E402
                             read_text, table_entry)

CELL = "NOR3xp33_ASAP7_75t_L"
FLAVOUR = "L"
CORNER = "tt_0p70v_25c"
VDD, TEMPERATURE = 0.70, 25.0  # volts, C
NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"
MODEL_CARD = "asap7/models/ngspice/7nm_TT.pm"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
PORTS = ("VSS", "VDD", "A", "B", "C", "Y")
OUTPUT, RELATED, SIDES = "Y", "A", ("B", "C")
SLEW, LOAD = 20e-12, 2.88e-15  # seconds, farads
TABLES = ("cell_rise", "cell_fall")
YEARS, SIGNAL_PROBABILITY = 10.0, 0.5
SECONDS_PER_YEAR = 3.156e7
BOLTZMANN = 8.617333262e-5  # eV/K
CONSTANTS = ("dVt0", "A", "Ea", "B", "beta", "n")
TYPICAL_BOUND = (0.02, 0.5e-12)  # share of the value, floor in seconds
SETTLE_BAND = 0.10
LEAD = 100e-12  # from a window start to its input edge
STEP = 0.1e-12
PARAMS = os.path.join(HERE, "..", "cases", "aging", "nbti.toml")


# NBTI SHIFT
def read_constants(text, source):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{source} is not TOML: {error}")
    constants = {}
    for key in CONSTANTS:
        if key == "n" and key not in table:
            constants[key] = 1.0 / 6
            continue
        if key not in table:
            raise CheckError(f"{source} has no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{key} of {source} is not a number")
        constants[key] = float(value)
    return constants


def dc_shift(constants, vgs, celsius, years):
    kelvin = celsius + 273.15
    seconds = years * SECONDS_PER_YEAR
    return (constants["dVt0"] * math.exp(constants["A"] * vgs) * math.exp(-constants["Ea"] / (BOLTZMANN * kelvin))
            * seconds ** constants["n"])


# The duty factor is the share of time the PMOS gate is low, 1 - signal probability for a gate on an input.
def recovery(constants, duty):
    if not 0 < duty <= 1:
        raise CheckError(f"duty factor {duty:g} is outside (0, 1]")
    xi = 1 / duty - 1
    return 1 / (1 + constants["B"] * xi ** constants["beta"])


# LIBERTY
# The shared reader returns None for a table the library leaves out. Here that fails the check,
# because every entry at the point must be judged.
def required_entry(library, cell, output, related, table, slew, load):
    entry = table_entry(library, cell, output, related, table, slew, load)
    if entry is None:
        raise CheckError(f"no {table} from {related} to {output} of {cell}")
    return entry


# Both libraries must share one header, which must also name the corner of the deck.
def check_headers(aged, fresh):
    for name in aged:
        if not math.isclose(aged[name], fresh[name], rel_tol=1e-9):
            raise CheckError(f"{name} differs between the aged and the fresh library")
    if not math.isclose(aged["nom_voltage"], VDD, rel_tol=1e-9):
        raise CheckError(f"nom_voltage {aged['nom_voltage']:g} of the library is not {VDD:g} V of {CORNER}")
    if not math.isclose(aged["nom_temperature"], TEMPERATURE, abs_tol=1e-9):
        raise CheckError(f"nom_temperature {aged['nom_temperature']:g} of the library is not {TEMPERATURE:g} C")


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        words = [word for word in raw.split() if not word.startswith("$")]
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not lines:
                raise CheckError("a continuation line opens the netlist")
            lines[-1] += [word for word in [words[0][1:]] + words[1:] if word]
        else:
            lines.append(words)
    return lines


def subcircuits(lines):
    found, current = {}, None
    for words in lines:
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CheckError("a .subckt line is nested or has no name")
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise CheckError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current]["lines"].append(words)
    if current is not None:
        raise CheckError(f"subcircuit {current} is not closed")
    return found


# Devices are renamed from M to N for the OSDI model, W is dropped, and each gate gets its own series
# source between the outer net and a new inner net. The PMOS source raises the inner gate by the shift.
def read_netlist(text, cell):
    found = subcircuits(logical_lines(text))
    if cell not in found:
        raise CheckError(f"no subcircuit {cell} in the netlist")
    lines, devices, parts = [], [], []
    for words in found[cell]["lines"]:
        first = words[0][0].lower()
        if first == "m":
            if len(words) < 6:
                raise CheckError(f"{words[0]}: device line is too short")
            polarity = words[5][0].lower()
            if polarity not in "np":
                raise CheckError(f"{words[0]}: model {words[5]} is neither nmos nor pmos")
            name = "N" + words[0][1:]
            inner = f"{words[2]}_{name}"
            devices.append({"name": name, "source": "VT" + name, "outer": words[2], "inner": inner,
                            "polarity": polarity})
            kept = [word for word in words[6:] if not word.lower().startswith("w=")]
            lines.append([name, words[1], inner] + words[3:6] + kept)
        else:
            if first == "x" and words[-1] not in parts:
                parts.append(words[-1])
            lines.append(words)
    if not devices:
        raise CheckError(f"no devices in {cell}")

    text = []
    for part in parts:
        if part not in found:
            raise CheckError(f"no subcircuit {part} in the netlist")
        if any(words[0][0].lower() in "mx" for words in found[part]["lines"]):
            raise CheckError(f"{part} holds devices or instances of its own")
        text += [f".subckt {part} {' '.join(found[part]['ports'])}"]
        text += [" ".join(words) for words in found[part]["lines"]] + [".ends"]
    return {"ports": found[cell]["ports"], "devices": devices, "parts": text, "lines": lines}


def cell_text(netlist, cell, shift):
    text = list(netlist["parts"]) + [f".subckt {cell} {' '.join(netlist['ports'])}"]
    for device in netlist["devices"]:
        value = shift if device["polarity"] == "p" else 0.0
        text.append(f"{device['source']} {device['inner']} {device['outer']} {value:.9g}")
    text += [" ".join(words) for words in netlist["lines"]] + [".ends"]
    return "\n".join(text)


# STEP 1: INPUTS
# The netlist path is below PDK_ROOT, which the caller has checked. The TT model card and OSDI file
# serve every hand check at tt_0p70v_25c.
def read_pdk_files(cell, ports, netlist_path):
    root = os.environ["PDK_ROOT"]
    netlist = read_netlist(read_text(os.path.join(root, netlist_path)), cell)
    if tuple(netlist["ports"]) != ports:
        raise CheckError(f"{cell} has ports {' '.join(netlist['ports'])}, not {' '.join(ports)}")
    model_card, osdi = os.path.join(root, MODEL_CARD), os.path.join(root, OSDI)
    read_text(model_card)
    if not os.path.isfile(osdi):
        raise CheckError(f"missing {osdi}")
    return netlist, model_card, osdi


def read_inputs(build, params):
    constants = read_constants(read_text(params), params)
    aged_text = read_text(os.path.join(build, "lib", FLAVOUR, "aged_typical", CORNER + ".lib"))
    fresh_text = read_text(os.path.join(build, "lib", FLAVOUR, "typical", CORNER + ".lib"))
    header = library_header(aged_text, ["nom_temperature"])
    check_headers(header, library_header(fresh_text, ["nom_temperature"]))

    slew, load = SLEW / header["time_unit"], LOAD / header["load_unit"]
    aged, fresh = {}, {}
    for table in TABLES:
        aged[table] = required_entry(aged_text, CELL, OUTPUT, RELATED, table, slew, load) * header["time_unit"]
        fresh[table] = required_entry(fresh_text, CELL, OUTPUT, RELATED, table, slew, load) * header["time_unit"]

    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set")
    netlist, model_card, osdi = read_pdk_files(CELL, PORTS, NETLIST)
    return {"constants": constants, "header": header, "aged": aged, "fresh": fresh, "netlist": netlist,
            "model_card": model_card, "osdi": osdi}


# STEP 2: DECK
# Window 0 has A rising (Y falls), window 1 A falling (Y rises), B and C low throughout. The 10-90 % time
# of each ramp is the library slew times the derate.
def deck(inputs, tag, shift, window):
    header = inputs["header"]

    def level(name):
        return f"{VDD * header[name] / 100:.9g}"

    def ramp(sense):
        band = header[f"slew_upper_threshold_pct_{sense}"] - header[f"slew_lower_threshold_pct_{sense}"]
        return SLEW * header["slew_derate_from_library"] * 100 / band

    rise, fall = LEAD, window + LEAD
    lines = [
        f"* {CELL} {RELATED} to {OUTPUT} at {SLEW * 1e12:g} ps, {LOAD * 1e15:g} fF, {CORNER}: {tag}",
        f".include {inputs['model_card']}",
        cell_text(inputs["netlist"], CELL, shift),
        f".temp {TEMPERATURE:g}",
        f"VDD VDD 0 {VDD:.9g}",
        "VSS VSS 0 0",
        f"V{RELATED} {RELATED} 0 PWL(0 0 {rise:.6e} 0 {rise + ramp('rise'):.6e} {VDD:.9g} "
        f"{fall:.6e} {VDD:.9g} {fall + ramp('fall'):.6e} 0)",
    ]
    lines += [f"V{side} {side} 0 0" for side in SIDES]
    lines += [
        f"X0 {' '.join(PORTS)} {CELL}",
        f"CL {OUTPUT} 0 {LOAD:.9g}",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {2 * window:.6e} 0 {STEP:.3e}",
    ]
    for edge, start, sense in (("fall", 0, "rise"), ("rise", window, "fall")):
        td = f"td={start + LEAD:.6e}"
        lines += [
            f"meas tran m_{edge}_delay trig v({RELATED}) val={level('input_threshold_pct_' + sense)} {sense}=1 {td} "
            f"targ v({OUTPUT}) val={level('output_threshold_pct_' + edge)} {edge}=1 {td}",
            f"meas tran m_{edge}_before find v({OUTPUT}) at={start + LEAD:.6e}",
            f"meas tran m_{edge}_after find v({OUTPUT}) at={start + window - LEAD / 2:.6e}",
        ]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# STEP 3: RUNS
def edge_delays(found, tag):
    delays = {}
    for edge, first_rail, last_rail in (("fall", VDD, 0.0), ("rise", 0.0, VDD)):
        for suffix in ("delay", "before", "after"):
            if f"m_{edge}_{suffix}" not in found:
                raise CheckError(f"{tag}: no measurement m_{edge}_{suffix}")
        for suffix, rail in (("before", first_rail), ("after", last_rail)):
            level = found[f"m_{edge}_{suffix}"]
            if abs(level - rail) > SETTLE_BAND * VDD:
                raise CheckError(f"{tag}: {OUTPUT} reads {level:.4f} V {suffix} the {edge} edge, "
                                 f"not within 10 % of {rail:g} V")
        delays[f"cell_{edge}"] = found[f"m_{edge}_delay"]
    return delays


def simulate(inputs, scratch, tag, shift, window, costs):
    deck_path = os.path.join(scratch, tag + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(inputs, tag, shift, window))
    start = time.monotonic()
    with open(deck_path + ".log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=scratch, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=dict(os.environ, OMP_NUM_THREADS="1"))
        except OSError as error:
            raise CheckError(f"{tag}: ngspice did not start: {error}")
    costs.append(time.monotonic() - start)
    if result.returncode != 0:
        raise CheckError(f"{tag}: ngspice exited with {result.returncode} ({deck_path}.log)")
    return edge_delays(measurements(read_text(deck_path + ".log")),
                       f"{tag} (window {window * 1e12:g} ps, {deck_path}.log)")


# STEP 4: VERDICT
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--params", default=PARAMS, help="NBTI constants in TOML")
    parser.add_argument("--scratch", help="folder for the decks (default: a new temporary folder)")
    parser.add_argument("--window", type=float, default=400.0, help="ps an edge")
    options = parser.parse_args(argv)
    started, costs = time.monotonic(), []
    try:
        inputs = read_inputs(options.build, options.params)
        constants = inputs["constants"]
        dc = dc_shift(constants, VDD, TEMPERATURE, YEARS)
        ratio = recovery(constants, 1 - SIGNAL_PROBABILITY)
        shift = dc * ratio
        print(f"PMOS shift at {CORNER}, {YEARS:g} years, signal probability {SIGNAL_PROBABILITY:g}: "
              f"DC {dc * 1e3:.3f} mV, r {ratio:.4f}, aged {shift * 1e3:.3f} mV")
        scratch = prepare_scratch(options.scratch or tempfile.mkdtemp(prefix="nor3_aged_typical_"), options.build,
                                  inputs["osdi"])
        print(f"decks in {scratch}")
        window = options.window * 1e-12
        fresh = simulate(inputs, scratch, "fresh", 0.0, window, costs)
        aged = simulate(inputs, scratch, "aged", shift, window, costs)
    except CheckError as error:
        print(f"FAIL: {error}")
        return 1

    passed = True
    for table in TABLES:
        passed &= compare("fresh", table, fresh[table], inputs["fresh"][table], TYPICAL_BOUND)
    for table in TABLES:
        passed &= compare("aged", table, aged[table], inputs["aged"][table], TYPICAL_BOUND)
    for table in TABLES:
        print(f"aged change of {table}: hand deck {(aged[table] - fresh[table]) * 1e12:+.3f} ps, library "
              f"{(inputs['aged'][table] - inputs['fresh'][table]) * 1e12:+.3f} ps")
    print(f"{len(costs)} transients, ngspice {sum(costs):.1f} s, wall {time.monotonic() - started:.1f} s")
    print(f"{'PASS' if passed else 'FAIL'}: {2 * len(TABLES)} entries of {CELL} {RELATED} to {OUTPUT} judged")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
