#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import time

CELL = "NOR2xp33_ASAP7_75t_L"
FLAVOUR = "L"
CORNER = "tt_0p285v_25c"
TEMPERATURE = 25
MODEL_CARD = "asap7/models/ngspice/7nm_TT.pm"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
OUTPUT, RELATED, SIDE = "Y", "A", "B"
SLEW, LOAD = 640e-12, 0.72e-15  # seconds, farads
TABLES = ("rise_transition", "fall_transition")
DELAYS = ("cell_rise", "cell_fall")  # shown beside the slews, not gated
SHIFT = 3.0
TYPICAL_BOUND = (0.02, 0.5e-12)  # share of the value, floor in seconds
LATE_BOUND = (0.05, 2e-12)
SETTLE_BAND = 0.10
LEAD = 200e-12  # from a window start to its input edge
STEP = 1e-12


class CheckError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise CheckError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


# LIBERTY
def body_at(text, start):
    depth = 1
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position]
    raise CheckError("a Liberty group is not closed")


def group_body(text, head):
    match = re.search(head + r"\s*\{", text)
    return body_at(text, match.end()) if match else None


def timing_groups(text):
    return [body_at(text, match.end()) for match in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text)]


def attribute(text, name):
    match = re.search(r"\b" + name + r"\s*:\s*\"?([^;\"]+)\"?\s*;", text)
    if not match:
        raise CheckError(f"no {name} in the library")
    return match.group(1).strip()


def numbers(text, name):
    match = re.search(r"\b" + name + r"\s*\(([^)]*)\)", text)
    if not match:
        raise CheckError(f"no {name} in the table")
    try:
        rows = [[float(word) for word in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", match.group(1))]
    except ValueError as error:
        raise CheckError(f"{name} of the table is garbled: {error}")
    if not rows:
        raise CheckError(f"{name} of the table is empty")
    return rows


def position(axis, value):
    for index, item in enumerate(axis):
        if abs(item - value) <= 1e-6 * max(1.0, abs(value)):
            return index
    raise CheckError(f"{value:g} is not a grid value of {axis}")


# The entry at (slew, load), or None where the timing group or the table is left out.
def table_entry(library, cell, output, related, table, slew, load):
    cell_text = group_body(library, r"\bcell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)")
    if cell_text is None:
        raise CheckError(f"no cell {cell} in the library")
    pin_text = group_body(cell_text, r"\bpin\s*\(\s*\"?" + re.escape(output) + r"\"?\s*\)")
    if pin_text is None:
        raise CheckError(f"no pin {output} in cell {cell}")
    groups = [timing for timing in timing_groups(pin_text)
              if re.search(r"\brelated_pin\s*:\s*\"?" + re.escape(related) + r"\"?\s*;", timing)]
    if len(groups) > 1:
        raise CheckError(f"{cell} has {len(groups)} timing groups from {related} to {output}")
    body = group_body(groups[0], r"\b" + table + r"\s*\([^)]*\)") if groups else None
    if body is None:
        return None
    slews, loads = numbers(body, "index_1")[0], numbers(body, "index_2")[0]
    values = numbers(body, "values")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise CheckError(f"{table} of {cell} {related} to {output}: the values do not fill the index")
    return values[position(slews, slew)][position(loads, load)]


def library_header(library, extra=()):
    header, library = {}, re.split(r"\bcell\s*\(", library)[0]
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                 "nom_voltage", *extra):
        try:
            header[name] = float(attribute(library, name))
        except ValueError:
            raise CheckError(f"{name} of the library is not a number")
    unit = re.fullmatch(r"([0-9.]+)\s*(ps|ns)", attribute(library, "time_unit"))
    if not unit:
        raise CheckError("time_unit of the library is not in ps or ns")
    header["time_unit"] = float(unit.group(1)) * {"ps": 1e-12, "ns": 1e-9}[unit.group(2)]
    load = re.search(r"\bcapacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(ff|pf)\s*\)", library, re.IGNORECASE)
    if not load:
        raise CheckError("no capacitive_load_unit in ff or pf in the library")
    header["load_unit"] = float(load.group(1)) * {"ff": 1e-15, "pf": 1e-12}[load.group(2).lower()]
    return header


# NETLIST AND SIGMAS
# Devices in netlist order with their gate sources. The sign turns a shift into the source value,
# so that a positive shift lowers an NMOS gate and raises a PMOS gate whichever way the source is written.
def read_netlist(path, cell):
    text = read_text(path)
    body = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*)\n(.*?)^\.ends", text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise CheckError(f"no subcircuit {cell} in {path}")
    lines = [line.split() for line in body.group(2).splitlines() if line.strip()]
    sources = [words for words in lines if words[0][0] in "Vv" and len(words) == 4]
    devices = []
    for words in lines:
        if words[0][0] not in "Nn" or len(words) < 6:
            continue
        polarity = words[5][0].lower()
        if polarity not in "np":
            raise CheckError(f"{words[0]}: model {words[5]} is neither nmos nor pmos")
        found = [source for source in sources if words[2] in source[1:3]]
        if len(found) != 1:
            raise CheckError(f"{words[0]}: {len(found)} sources in series with gate {words[2]}")
        source = found[0]
        gate_is_minus = source[2] == words[2]
        sign = 1 if gate_is_minus == (polarity == "n") else -1
        devices.append({"name": words[0], "source": source[0], "sign": sign})
    if not devices:
        raise CheckError(f"no devices in {cell} of {path}")
    return {"text": text, "ports": body.group(1).split(), "devices": devices}


def read_sigmas(path, names):
    sigmas = {}
    for row in csv.DictReader(read_text(path).splitlines()):
        if row.get("record") != "device":
            continue
        key = row.get("key") or ""
        if not key.endswith("_sigma"):
            raise CheckError(f"{path}: device row with key {key!r}")
        if key[:-len("_sigma")] in sigmas:
            raise CheckError(f"{path}: device row {key} is repeated")
        try:
            sigmas[key[:-len("_sigma")]] = float(row["value"])
        except (TypeError, ValueError):
            raise CheckError(f"{path}: device row {key} has no number")
    missing = [name for name in names if name not in sigmas]
    if missing:
        raise CheckError(f"{path}: no device row for {', '.join(missing)}")
    if len(sigmas) != len(names):
        raise CheckError(f"{path}: device rows for devices the netlist does not hold")
    if any(not sigmas[name] > 0 for name in names):
        raise CheckError(f"{path}: a device sigma is not positive")
    return [sigmas[name] for name in names]


# The late entry that racorr char computed at the point, typical plus its late addition, from the
# model file's point rows; it is the library's entry where the late library holds the table.
def read_entries(path, slew, load):
    found = {}
    for row in csv.DictReader(read_text(path).splitlines()):
        if row.get("record") != "point" or (row.get("pin"), row.get("related_pin"), row.get("when")) != (OUTPUT, RELATED, ""):
            continue
        if row.get("table") not in TABLES or row.get("key") not in ("typical", "late_addition"):
            continue
        try:
            here = math.isclose(float(row["slew"]), slew) and math.isclose(float(row["load"]), load)
            value = float(row["value"])
        except (TypeError, ValueError):
            raise CheckError(f"{path}: point row {row} has no number")
        if here:
            found[(row["table"], row["key"])] = value
    entries = {}
    for table in TABLES:
        if (table, "typical") not in found or (table, "late_addition") not in found:
            raise CheckError(f"{path}: no typical and late_addition rows of {table} at ({slew:g}, {load:g})")
        entries[table] = found[(table, "typical")] + found[(table, "late_addition")]
    return entries


# STEP 1: INPUTS
# Library entries are returned in seconds; None stands for a table the library leaves out.
def read_inputs(build):
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set")
    netlist = read_netlist(os.path.join(build, "run", FLAVOUR, CORNER, CELL, "cell.sp"), CELL)
    sigmas = read_sigmas(os.path.join(build, "model", FLAVOUR, CORNER, CELL + ".csv"),
                         [device["name"] for device in netlist["devices"]])
    typical = read_text(os.path.join(build, "lib", FLAVOUR, "typical", CORNER + ".lib"))
    late = read_text(os.path.join(build, "lib", FLAVOUR, "late", CORNER + ".lib"))
    header = library_header(typical)
    inputs = {"netlist": netlist, "sigmas": sigmas, "header": header, "typical": {}, "late": {},
              "model_card": os.path.join(os.environ["PDK_ROOT"], MODEL_CARD),
              "osdi": os.path.join(os.environ["PDK_ROOT"], OSDI)}
    read_text(inputs["model_card"])
    if not os.path.isfile(inputs["osdi"]):
        raise CheckError(f"missing {inputs['osdi']}")

    slew, load = SLEW / header["time_unit"], LOAD / header["load_unit"]
    for table in TABLES + DELAYS:
        entry = table_entry(typical, CELL, OUTPUT, RELATED, table, slew, load)
        if entry is None:
            raise CheckError(f"the typical library has no {table} from {RELATED} to {OUTPUT} of {CELL}")
        inputs["typical"][table] = entry * header["time_unit"]
    for table in TABLES:
        entry = table_entry(late, CELL, OUTPUT, RELATED, table, slew, load)
        inputs["late"][table] = None if entry is None else entry * header["time_unit"]
    computed = read_entries(os.path.join(build, "model", FLAVOUR, CORNER, CELL + ".csv"), slew, load)
    inputs["computed"] = {table: value * header["time_unit"] for table, value in computed.items()}
    return inputs


# STEP 2: DECKS
# Window 0 has A rising (Y falls), window 1 A falling (Y rises), B low throughout. The 10-90 % time of
# each ramp is the library slew times the derate, as the Liberty Reference Manual defines
# slew_derate_from_library.
def deck(inputs, tag, shifts, window):
    header, netlist = inputs["header"], inputs["netlist"]
    vdd = header["nom_voltage"]

    def level(name):
        return f"{vdd * header[name] / 100:.9g}"

    def ramp(sense):
        band = header[f"slew_upper_threshold_pct_{sense}"] - header[f"slew_lower_threshold_pct_{sense}"]
        return SLEW * header["slew_derate_from_library"] * 100 / band

    cell = netlist["text"]
    for device, shift in zip(netlist["devices"], shifts):
        cell = re.sub(r"^(" + re.escape(device["source"]) + r"\s+\S+\s+\S+\s+)\S+",
                      lambda match: match.group(1) + f"{device['sign'] * shift:.9g}", cell, count=1,
                      flags=re.MULTILINE)

    rise, fall = LEAD, window + LEAD
    lines = [
        f"* {CELL} {RELATED} to {OUTPUT} at {SLEW * 1e12:g} ps, {LOAD * 1e15:g} fF, {CORNER}: {tag}",
        f".include {inputs['model_card']}",
        cell,
        f".temp {TEMPERATURE}",
        f"VDD VDD 0 {vdd:.9g}",
        "VSS VSS 0 0",
        f"V{RELATED} {RELATED} 0 PWL(0 0 {rise:.6e} 0 {rise + ramp('rise'):.6e} {vdd:.9g} "
        f"{fall:.6e} {vdd:.9g} {fall + ramp('fall'):.6e} 0)",
        f"V{SIDE} {SIDE} 0 0",
        f"X0 {' '.join(netlist['ports'])} {CELL}",
        f"CL {OUTPUT} 0 {LOAD:.9g}",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {2 * window:.6e} 0 {STEP:.3e}",
    ]
    for edge, start, sense, first, second in (("fall", 0, "rise", "upper", "lower"),
                                              ("rise", window, "fall", "lower", "upper")):
        td = f"td={start + LEAD:.6e}"
        lines += [
            f"meas tran m_{edge}_delay trig v({RELATED}) val={level('input_threshold_pct_' + sense)} {sense}=1 {td} "
            f"targ v({OUTPUT}) val={level('output_threshold_pct_' + edge)} {edge}=1 {td}",
            f"meas tran m_{edge}_slew trig v({OUTPUT}) val={level(f'slew_{first}_threshold_pct_{edge}')} {edge}=1 {td} "
            f"targ v({OUTPUT}) val={level(f'slew_{second}_threshold_pct_{edge}')} {edge}=1 {td}",
            f"meas tran m_{edge}_before find v({OUTPUT}) at={start + LEAD:.6e}",
            f"meas tran m_{edge}_after find v({OUTPUT}) at={start + window - LEAD / 2:.6e}",
        ]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def prepare_scratch(scratch, build, osdi):
    scratch, build = os.path.realpath(scratch), os.path.realpath(build)
    if os.path.commonpath([scratch, build]) == build:
        raise CheckError(f"the scratch folder {scratch} lies in the build folder")
    os.makedirs(scratch, exist_ok=True)
    with open(os.path.join(scratch, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {osdi}\n")
    return scratch


# STEP 3: RUNS
def measurements(text):
    pattern = r"^\s*(m_\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)"
    return {match.group(1).lower(): float(match.group(2))
            for match in re.finditer(pattern, text, re.MULTILINE | re.IGNORECASE)}


# Slews and delays of both edges in seconds, after the settling check of each edge.
def edge_values(found, vdd, derate, tag):
    values = {}
    for edge, first_rail, last_rail in (("fall", vdd, 0.0), ("rise", 0.0, vdd)):
        for suffix in ("delay", "slew", "before", "after"):
            if f"m_{edge}_{suffix}" not in found:
                raise CheckError(f"{tag}: no measurement m_{edge}_{suffix}")
        for suffix, rail in (("before", first_rail), ("after", last_rail)):
            level = found[f"m_{edge}_{suffix}"]
            if abs(level - rail) > SETTLE_BAND * vdd:
                raise CheckError(f"{tag}: {OUTPUT} reads {level:.4f} V {suffix} the {edge} edge, "
                                 f"not within 10 % of {rail:g} V")
        if not found[f"m_{edge}_slew"] > 0:
            raise CheckError(f"{tag}: the {edge} slew is not positive")
        values[f"{edge}_transition"] = found[f"m_{edge}_slew"] / derate
        values[f"cell_{edge}"] = found[f"m_{edge}_delay"]
    return values


def simulate(inputs, scratch, tag, shifts, window, costs):
    deck_path = os.path.join(scratch, tag + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(inputs, tag, shifts, window))
    start = time.monotonic()
    with open(deck_path + ".log", "w") as log:
        result = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=scratch, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    costs.append(time.monotonic() - start)
    if result.returncode != 0:
        raise CheckError(f"{tag}: ngspice exited with {result.returncode} ({deck_path}.log)")
    header = inputs["header"]
    return edge_values(measurements(read_text(deck_path + ".log")), header["nom_voltage"],
                       header["slew_derate_from_library"], f"{tag} (window {window * 1e12:g} ps, {deck_path}.log)")


# Central differences at plus and minus one sigma, then the unit direction u_k = B_k sigma_k / S.
def direction(plus, minus, sigmas):
    sensitivities = [(high - low) / (2 * sigma) for high, low, sigma in zip(plus, minus, sigmas)]
    spread = math.sqrt(sum((b * sigma) ** 2 for b, sigma in zip(sensitivities, sigmas)))
    if spread == 0:
        return sensitivities, [0.0] * len(sigmas), 0.0
    return sensitivities, [b * sigma / spread for b, sigma in zip(sensitivities, sigmas)], spread


def run_all(inputs, scratch, window, costs):
    devices, sigmas = inputs["netlist"]["devices"], inputs["sigmas"]
    typical = simulate(inputs, scratch, "typical", [0.0] * len(devices), window, costs)
    plus, minus = [], []
    for k, device in enumerate(devices):
        for sign, name, runs in ((1, "plus", plus), (-1, "minus", minus)):
            shifts = [sign * sigmas[k] if j == k else 0.0 for j in range(len(devices))]
            runs.append(simulate(inputs, scratch, f"{device['name']}_{name}", shifts, window, costs))

    late = {}
    for table in TABLES:
        sensitivities, unit, spread = direction([run[table] for run in plus], [run[table] for run in minus], sigmas)
        for device, sigma, b, u in zip(devices, sigmas, sensitivities, unit):
            print(f"{table} {device['name']}: sigma {sigma * 1e3:.3f} mV, B {b * 1e12:.2f} ps/V, u {u:+.4f}")
        if spread:
            print(f"{table}: S {spread * 1e12:.3f} ps, effective sigma "
                  f"{spread / sum(abs(b) for b in sensitivities) * 1e3:.3f} mV")
        shifts = [SHIFT * u * sigma for u, sigma in zip(unit, sigmas)]
        late[table] = simulate(inputs, scratch, f"late_{table}", shifts, window, costs)[table]
    return typical, late


# STEP 4: COMPARISON
def judge(hand, written, bound):
    share, floor = bound
    limit = max(share * abs(hand), floor)
    difference = written - hand
    return difference, limit, abs(difference) / limit, abs(difference) <= limit


def compare(view, table, hand, written, bound, gated=True, source="library"):
    difference, limit, share, passed = judge(hand, written, bound)
    verdict = ("pass" if passed else "MISS") if gated else "shown, not gated"
    print(f"{view} {table}: hand deck {hand * 1e12:.3f} ps, {source} {written * 1e12:.3f} ps, difference "
          f"{difference * 1e12:+.3f} ps, {share:.3f} of the bound {limit * 1e12:.3f} ps: {verdict}")
    return passed or not gated


# STEP 5: VERDICT
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--scratch", help="folder for the decks (default: a new temporary folder)")
    parser.add_argument("--window", type=float, default=8000.0, help="ps an edge")
    options = parser.parse_args(argv)
    started, costs = time.monotonic(), []
    try:
        inputs = read_inputs(options.build)
        scratch = prepare_scratch(options.scratch or tempfile.mkdtemp(prefix="nor2_late_slews_"), options.build,
                                  inputs["osdi"])
        print(f"decks in {scratch}")
        typical, late = run_all(inputs, scratch, options.window * 1e-12, costs)
    except CheckError as error:
        print(f"FAIL: {error}")
        return 1

    passed = True
    for table in TABLES:
        passed &= compare("typical", table, typical[table], inputs["typical"][table], TYPICAL_BOUND)
    for table in DELAYS:
        compare("typical", table, typical[table], inputs["typical"][table], TYPICAL_BOUND, gated=False)
    # The entry that racorr char computed is judged whether or not the late library holds its table,
    # and where it does, the library's entry must be that value as printed.
    written = 0
    for table in TABLES:
        passed &= compare("late", table, late[table], inputs["computed"][table], LATE_BOUND, source="racorr char")
        if inputs["late"][table] is None:
            print(f"late {table} of NOR2xp33 ({FLAVOUR}) at {CORNER} is left out of the late library")
            continue
        written += 1
        same = math.isclose(inputs["late"][table], inputs["computed"][table], rel_tol=1e-5)
        print(f"late {table}: library {inputs['late'][table] * 1e12:.3f} ps against the model file's "
              f"{inputs['computed'][table] * 1e12:.3f} ps: {'same' if same else 'MISS'}")
        passed &= same
    print(f"{len(costs)} transients, ngspice {sum(costs):.1f} s, wall {time.monotonic() - started:.1f} s")
    print(f"{'PASS' if passed else 'FAIL'}: {len(TABLES)} late entries judged, {written} of them in the late library")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
