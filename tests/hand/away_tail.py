#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import glob
import gzip
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from nor2_late_slews import (CheckError, edge_values, group_body, library_header, measurements,  # noqa: E402
                             numbers, read_sigmas, read_text, timing_groups)
from nor3_aged_typical import read_netlist, read_pdk_files  # noqa: E402

CELL = "NOR2xp33_ASAP7_75t_R"
FLAVOUR = "R"
CORNER = "tt_0p70v_25c"
VDD, TEMPERATURE = 0.70, 25.0  # volts, C
NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
KIT_LIBRARY = "platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_TT_nldm_*.lib*"
PORTS = ("VSS", "VDD", "A", "B", "Y")
OUTPUT, RELATED, SIDE = "Y", "A", "B"
TABLES = ("rise_transition", "fall_transition", "cell_rise", "cell_fall")
POINT = "mid_last"
SLEW, LOAD = 640e-12, 11.52e-15  # seconds, farads; used only without a build
SIGMA_THREE_FINS = {"n": 11.23e-3, "p": 10.56e-3}  # volts; used only without a build
DIES, SEED = 4000, 7351
DIES_PER_DECK = 100
# A 1 ps step, because racorr's own step at this point (9.7 ps) reads both transitions about 0.5 ps
# slow, which is 0.15 sigma of fall_transition.
STEP = 1e-12
WINDOW = 4000e-12  # an edge
PROCESSES = 2
SHARES = {"lower": 0.00135, "upper": 0.99865}
ONE_SIGMA = 0.682689492  # coverage of the order-statistic interval
ERRORS, SIGMA_BAND = 3.0, 0.15
END_READING_SHARE = 1e-3  # of a window, as racorr reads the settled level
SECONDS_PER_DIE = 60.0  # deck time-out
HEADER = ["pin", "related_pin", "when", "table", "point", "slew", "load", "seed", "side", "dies", "failed",
          "effective", "quantile", "cv_mean", "sigma"]


# GRID POINT
# Lattice rows and columns are the even indices and the last, as racorr places them. The point is
# the last index on each axis that lies between two lattice indices.
def mid_last_index(length):
    lattice = set(range(0, length, 2)) | {length - 1}
    middles = [i for i in range(1, length - 1) if i - 1 in lattice and i + 1 in lattice]
    if not middles:
        raise CheckError(f"an axis of {length} points has no index midway between lattice points")
    return middles[-1]


def table_axes(library, table):
    cell_text = group_body(library, r"\bcell\s*\(\s*\"?" + re.escape(CELL) + r"\"?\s*\)")
    if cell_text is None:
        raise CheckError(f"no cell {CELL} in the library")
    pin_text = group_body(cell_text, r"\bpin\s*\(\s*\"?" + OUTPUT + r"\"?\s*\)")
    if pin_text is None:
        raise CheckError(f"no pin {OUTPUT} in cell {CELL}")
    groups = [timing for timing in timing_groups(pin_text)
              if re.search(r"\brelated_pin\s*:\s*\"?" + RELATED + r"\"?\s*;", timing)]
    if len(groups) != 1:
        raise CheckError(f"{CELL} has {len(groups)} timing groups from {RELATED} to {OUTPUT}")
    body = group_body(groups[0], r"\b" + table + r"\s*\([^)]*\)")
    if body is None:
        raise CheckError(f"no {table} from {RELATED} to {OUTPUT} of {CELL}")
    return numbers(body, "index_1")[0], numbers(body, "index_2")[0]


# Every table of the arc must place mid_last at the same slew and load.
def grid_point(library):
    points = set()
    for table in TABLES:
        slews, loads = table_axes(library, table)
        points.add((slews[mid_last_index(len(slews))], loads[mid_last_index(len(loads))]))
    if len(points) != 1:
        raise CheckError(f"the tables of {CELL} place {POINT} at {sorted(points)}")
    return points.pop()


# SIGMAS
def fins(netlist):
    counts = []
    for device in netlist["devices"]:
        line = next(words for words in netlist["lines"] if words[0] == device["name"])
        found = [word for word in line if word.lower().startswith("nfin=")]
        try:
            counts.append(int(float(found[0].split("=")[1])))
        except (IndexError, ValueError):
            raise CheckError(f"{device['name']}: no fin count")
    return counts


def rule_sigmas(netlist):
    return [SIGMA_THREE_FINS[device["polarity"]] * math.sqrt(3 / count)
            for device, count in zip(netlist["devices"], fins(netlist))]


# TAIL_AWAY.CSV
def optional_number(text, path, line):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{path} line {line}: {text!r} is not a number")
    if not math.isfinite(value):
        raise CheckError(f"{path} line {line}: {text!r} is not finite")
    return value


# The lower and upper rows of every table of the arc at the point, in library units. Every line of
# the file must parse, whichever arc it holds.
def read_tail_away(path, slew, load):
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != HEADER:
        raise CheckError(f"{path}: the header is not {','.join(HEADER)}")
    found = {}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise CheckError(f"{path} line {line}: {len(row)} fields, not {len(HEADER)}")
        fields = dict(zip(HEADER, row))
        for name in HEADER[5:]:
            if name != "side":
                fields[name] = optional_number(fields[name], path, line)
        if fields["side"] not in SHARES:
            raise CheckError(f"{path} line {line}: side {fields['side']!r} is neither lower nor upper")
        if any(fields[name] is None for name in ("slew", "load", "seed", "dies", "failed")):
            raise CheckError(f"{path} line {line}: a required field is empty")
        key = (fields["pin"], fields["related_pin"], fields["when"], fields["point"])
        if key != (OUTPUT, RELATED, "", POINT) or fields["table"] not in TABLES:
            continue
        if not (math.isclose(fields["slew"], slew, rel_tol=1e-6) and math.isclose(fields["load"], load, rel_tol=1e-6)):
            raise CheckError(f"{path} line {line}: {POINT} at ({fields['slew']:g}, {fields['load']:g}), "
                             f"not ({slew:g}, {load:g})")
        if (fields["table"], fields["side"]) in found:
            raise CheckError(f"{path} line {line}: {fields['table']} {fields['side']} is repeated")
        found[(fields["table"], fields["side"])] = fields
    for table in TABLES:
        for side in SHARES:
            if (table, side) not in found:
                raise CheckError(f"{path}: no {side} row of {table} from {RELATED} to {OUTPUT} at {POINT}")
            if any(found[(table, side)][name] is None for name in ("quantile", "cv_mean", "sigma")):
                raise CheckError(f"{path}: the {side} row of {table} is undecided")
    return found


# STEP 1: INPUTS
def kit_library():
    paths = sorted(glob.glob(os.path.join(os.environ["FLOW_HOME"], KIT_LIBRARY)))
    if not paths:
        raise CheckError("no SIMPLE RVT TT library under FLOW_HOME")
    with (gzip.open if paths[-1].endswith(".gz") else open)(paths[-1], "rt") as handle:
        return paths[-1], handle.read()


def read_inputs(build):
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise CheckError(f"{name} is not set")
    netlist, model_card, osdi = read_pdk_files(CELL, PORTS, NETLIST)
    library_path, library = kit_library()
    header = library_header(library)
    inputs = {"netlist": netlist, "header": header, "model_card": model_card, "osdi": osdi,
              "fins": fins(netlist), "tail_away": None}
    print(f"thresholds from {os.path.basename(library_path)}")

    if build is None:
        inputs["sigmas"] = rule_sigmas(netlist)
        inputs["slew"], inputs["load"] = SLEW, LOAD
        return inputs
    typical_path = os.path.join(build, "lib", FLAVOUR, "typical", CORNER + ".lib")
    typical = read_text(typical_path)
    units = library_header(typical)
    slew, load = grid_point(typical)
    inputs["slew"], inputs["load"] = slew * units["time_unit"], load * units["load_unit"]
    model = os.path.join(build, "model", FLAVOUR, CORNER, CELL)
    inputs["sigmas"] = read_sigmas(model + ".csv", [device["name"] for device in netlist["devices"]])
    inputs["tail_away"] = read_tail_away(model + ".tail_away.csv", slew, load)
    inputs["unit"] = units["time_unit"]
    return inputs


# STEP 2: DIES AND DECKS
# numpy is imported here, so the unit tests run on a machine without it.
def draw_shifts(sigmas, dies, seed):
    import numpy

    draws = numpy.random.default_rng(seed).standard_normal((dies, len(sigmas)))
    return [[float(value) * sigma for value, sigma in zip(row, sigmas)] for row in draws]


# Gate sources are written so that a positive shift raises the threshold of either polarity, as in
# racorr's own cell copy. The NMOS inner gate sits below its outer net and the PMOS inner gate above.
def cell_text(netlist):
    text = list(netlist["parts"]) + [f".subckt {CELL} {' '.join(netlist['ports'])}"]
    for device in netlist["devices"]:
        ends = (device["outer"], device["inner"]) if device["polarity"] == "n" else (device["inner"], device["outer"])
        text.append(f"{device['source']} {ends[0]} {ends[1]} 0")
    text += [" ".join(words) for words in netlist["lines"]] + [".ends"]
    return "\n".join(text)


# Window 0 has A rising (Y falls), window 1 A falling (Y rises), B low throughout. Each input edge
# starts half a window in, and each gate source steps from 0 V to its shift within the first 0.5 % of
# the transient, after the operating point, as racorr steps its own.
def deck(inputs, title, dies, shifts, window, step):
    header = inputs["header"]

    def level(name):
        return f"{VDD * header[name] / 100:.9g}"

    def ramp(sense):
        band = header[f"slew_upper_threshold_pct_{sense}"] - header[f"slew_lower_threshold_pct_{sense}"]
        return inputs["slew"] * header["slew_derate_from_library"] * 100 / band

    rise, fall = 0.5 * window, 1.5 * window
    lines = [
        f"* {CELL} {RELATED} to {OUTPUT} at {inputs['slew'] * 1e12:g} ps, {inputs['load'] * 1e15:g} fF, "
        f"{CORNER}: {title}",
        f".include {inputs['model_card']}",
        cell_text(inputs["netlist"]),
        f".temp {TEMPERATURE:g}",
        f"VDD VDD 0 {VDD:.9g}",
        "VSS VSS 0 0",
        f"V{RELATED} {RELATED} 0 PWL(0 0 {rise:.6e} 0 {rise + ramp('rise'):.6e} {VDD:.9g} "
        f"{fall:.6e} {VDD:.9g} {fall + ramp('fall'):.6e} 0)",
        f"V{SIDE} {SIDE} 0 0",
        f"X0 {' '.join(PORTS)} {CELL}",
        f"CL {OUTPUT} 0 {inputs['load']:.9g}",
        ".control",
        "set noaskquit",
        f"save v({RELATED}) v({OUTPUT})",
        "option method=gear",
    ]
    for die, row in zip(dies, shifts):
        lines.append(f"* die {die}")
        for device, shift in zip(inputs["netlist"]["devices"], row):
            lines.append(f"alter @v.x0.{device['source'].lower()}[pwl] = [ 0 0 {0.005 * window:.6e} {shift:.9g} ]")
        lines.append(f"tran {step:.4e} {2 * window:.6e} 0 {step:.4e}")
        for edge, k, sense, first, second in (("fall", 0, "rise", "upper", "lower"),
                                              ("rise", 1, "fall", "lower", "upper")):
            start, name = (k + 0.5) * window, f"m_d{die}_{edge}"
            td = f"td={start:.6e}"
            lines += [
                f"meas tran {name}_delay trig v({RELATED}) val={level('input_threshold_pct_' + sense)} {sense}=1 {td} "
                f"targ v({OUTPUT}) val={level('output_threshold_pct_' + edge)} {edge}=1 {td}",
                f"meas tran {name}_slew trig v({OUTPUT}) val={level(f'slew_{first}_threshold_pct_{edge}')} {edge}=1 "
                f"{td} targ v({OUTPUT}) val={level(f'slew_{second}_threshold_pct_{edge}')} {edge}=1 {td}",
                f"meas tran {name}_before find v({OUTPUT}) at={start:.6e}",
                f"meas tran {name}_after find v({OUTPUT}) at={(k + 1 - END_READING_SHARE) * window:.6e}",
            ]
        lines.append("destroy all")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def prepare_scratch(scratch, build, osdi):
    scratch = os.path.realpath(scratch)
    if build is not None and os.path.commonpath([scratch, os.path.realpath(build)]) == os.path.realpath(build):
        raise CheckError(f"the scratch folder {scratch} lies in the build folder")
    os.makedirs(scratch, exist_ok=True)
    with open(os.path.join(scratch, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {osdi}\n")
    return scratch


# STEP 3: RUNS
# The readings of one die, by the names edge_values expects.
def die_readings(found, die):
    prefix = f"m_d{die}_"
    return {"m_" + name[len(prefix):]: value for name, value in found.items() if name.startswith(prefix)}


def run_deck(inputs, scratch, first, shifts, window, step):
    dies = range(first, first + len(shifts))
    tag = f"dies_{first:04d}"
    deck_path = os.path.join(scratch, tag + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(inputs, f"dies {first} to {first + len(shifts) - 1}", dies, shifts, window, step))
    start = time.monotonic()
    with open(deck_path + ".log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=scratch, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                    timeout=SECONDS_PER_DIE * len(shifts))
        except OSError as error:
            raise CheckError(f"{tag}: ngspice did not start: {error}")
        except subprocess.TimeoutExpired:
            raise CheckError(f"{tag}: ngspice ran past {SECONDS_PER_DIE * len(shifts):g} s ({deck_path}.log)")
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise CheckError(f"{tag}: ngspice exited with {result.returncode} ({deck_path}.log)")
    found = measurements(read_text(deck_path + ".log"))
    header = inputs["header"]
    values = [edge_values(die_readings(found, die), VDD, header["slew_derate_from_library"],
                          f"die {die} ({deck_path}.log)") for die in dies]
    return values, seconds


def run_all(inputs, scratch, shifts, window, step, costs):
    batches = [(first, shifts[first:first + DIES_PER_DECK]) for first in range(0, len(shifts), DIES_PER_DECK)]
    values = [None] * len(shifts)
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {pool.submit(run_deck, inputs, scratch, first, batch, window, step): first
                   for first, batch in batches}
        try:
            for future in concurrent.futures.as_completed(futures):
                found, seconds = future.result()
                values[futures[future]:futures[future] + len(found)] = found
                costs.append(seconds)
        except CheckError:
            for future in futures:
                future.cancel()
            raise
    return values


def write_samples(path, inputs, shifts, values):
    names = [device["name"] for device in inputs["netlist"]["devices"]]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["die"] + [name + "_shift" for name in names] + list(TABLES))
        for die, (row, found) in enumerate(zip(shifts, values)):
            writer.writerow([die] + [f"{shift:.9g}" for shift in row] + [f"{found[table]:.9g}" for table in TABLES])


# STEP 4: STATISTICS
def quantile(ordered, share):
    position = share * (len(ordered) - 1)
    below = math.floor(position)
    above = min(below + 1, len(ordered) - 1)
    return ordered[below] + (position - below) * (ordered[above] - ordered[below])


def binomial_cdf(n, share):
    logs = [math.lgamma(n + 1) - math.lgamma(k + 1) - math.lgamma(n - k + 1) + k * math.log(share)
            + (n - k) * math.log1p(-share) for k in range(n + 1)]
    total, cdf = 0.0, []
    for value in logs:
        total += math.exp(value)
        cdf.append(total)
    return cdf


# Ranks (1-based) of the order statistics that bracket the quantile with at least one-sigma
# coverage, and the coverage they reach. The lower one lies above the quantile only while fewer
# dies than its rank fall below it.
def order_ranks(n, share, coverage=ONE_SIGMA):
    tail = (1 - coverage) / 2
    cdf = binomial_cdf(n, share)
    lower = [rank for rank in range(1, n + 1) if cdf[rank - 1] <= tail]
    upper = [rank for rank in range(1, n + 1) if 1 - cdf[rank - 1] <= tail]
    if not lower or not upper:
        raise CheckError(f"{n} dies are too few to bracket the {100 * share:g} % point")
    return lower[-1], upper[0], cdf[upper[0] - 1] - cdf[lower[-1] - 1]


# The quantile, its standard error and the ranks that gave it. Whole ranks cover more than one
# sigma, so the interval is divided by the normal deviate of the coverage it reaches.
def tail_point(values, share):
    ordered = sorted(values)
    low, high, reached = order_ranks(len(ordered), share)
    deviate = statistics.NormalDist().inv_cdf((1 + reached) / 2)
    return quantile(ordered, share), (ordered[high - 1] - ordered[low - 1]) / (2 * deviate), (low, high)


def mean_sigma(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# STEP 5: COMPARISON
def judge(written, plain, error, sigma):
    limit = ERRORS * error + SIGMA_BAND * sigma
    return (written - plain) / sigma, limit / sigma, abs(written - plain) <= limit


# STEP 6: VERDICT
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", help="build folder whose tail_away.csv is judged")
    parser.add_argument("--scratch", help="folder for the decks (default: a new temporary folder)")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--window", type=float, default=WINDOW * 1e12, help="ps an edge")
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="largest time step, ps")
    options = parser.parse_args(argv)
    started, costs = time.monotonic(), []
    try:
        inputs = read_inputs(options.build)
        for device, sigma, count in zip(inputs["netlist"]["devices"], inputs["sigmas"], inputs["fins"]):
            print(f"{device['name']} ({device['polarity']}mos, {count} fins): sigma {sigma * 1e3:.3f} mV")
        print(f"{POINT} at {inputs['slew'] * 1e12:g} ps, {inputs['load'] * 1e15:g} fF, {options.dies} dies, "
              f"seed {SEED}")
        scratch = prepare_scratch(options.scratch or tempfile.mkdtemp(prefix="away_tail_"), options.build,
                                  inputs["osdi"])
        print(f"decks in {scratch}")
        shifts = draw_shifts(inputs["sigmas"], options.dies, SEED)
        values = run_all(inputs, scratch, shifts, options.window * 1e-12, options.step * 1e-12, costs)
        write_samples(os.path.join(scratch, "samples.csv"), inputs, shifts, values)
        figures = {}
        for table in TABLES:
            column = [found[table] * 1e12 for found in values]
            figures[table] = {side: tail_point(column, share) for side, share in SHARES.items()}
            figures[table]["moments"] = mean_sigma(column)
    except CheckError as error:
        print(f"FAIL: {error}")
        return 1

    passed, judged, tails = True, 0, inputs["tail_away"]
    for table in TABLES:
        mean, sigma = figures[table]["moments"]
        print(f"{table}: plain mean {mean:.3f} ps, sigma {sigma:.3f} ps")
        if tails:
            row, unit = tails[(table, "lower")], inputs["unit"] * 1e12
            print(f"{table}: racorr cv_mean {row['cv_mean'] * unit:.3f} ps, sigma {row['sigma'] * unit:.3f} ps "
                  f"(shown, not gated)")
        for side, share in SHARES.items():
            point, error, (low, high) = figures[table][side]
            text = (f"{table} {side} {100 * share:.3f} %: plain {point:.3f} +- {error:.3f} ps "
                    f"(order statistics {low} to {high})")
            if tails:
                row = tails[(table, side)]
                written = row["quantile"] * unit
                off, limit, good = judge(written, point, error, sigma)
                text += (f", racorr {written:.3f} ps from {row['dies']:g} dies ({row['failed']:g} failed), "
                         f"off {off:+.3f} sigma against {limit:.3f} sigma: {'pass' if good else 'MISS'}")
                passed &= good
                judged += 1
            print(text)
    print(f"{len(values)} transients in {len(costs)} decks, ngspice {sum(costs):.1f} s, "
          f"wall {time.monotonic() - started:.1f} s")
    if not tails:
        print("PASS: plain figures only, no build given")
        return 0
    print(f"{'PASS' if passed else 'FAIL'}: {judged} tail points of {CELL} {RELATED} to {OUTPUT} judged")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
