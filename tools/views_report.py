#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys

POINTS = ("mid_reference", "mid_last", "mid_slow_light", "next_to_corner", "offgrid_inner", "offgrid_last")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# FIELD READERS
def number(text):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise ValueError(f"'{text}' is not a number")
    return float(text)


def optional(text):
    return None if text == "none" else number(text)


def count(text):
    if not text.isdigit():
        raise ValueError(f"'{text}' is not a count")
    return int(text)


def optional_count(text):
    return None if text == "none" else count(text)


def lattice(text):
    match = re.fullmatch(r"(\d+)x(\d+)", text)
    if not match:
        raise ValueError(f"'{text}' is not rows x columns")
    return int(match.group(1)), int(match.group(2))


def point(text):
    if text != "none" and text not in POINTS:
        raise ValueError(f"'{text}' is not a play-back point")
    return None if text == "none" else text


def sample_range(text):
    if text == "none":
        return None
    match = re.fullmatch(r"(\d+)-(\d+)", text)
    if not match:
        raise ValueError(f"'{text}' is not a range of samples")
    return int(match.group(1)), int(match.group(2))


def spread(text):
    if text not in ("yes", "no"):
        raise ValueError(f"'{text}' is neither yes nor no")
    return text


def status(text):
    if text != "written" and not (text.startswith("left out: ") and text[len("left out: "):].strip()):
        raise ValueError(f"'{text}' is neither written nor left out with a reason")
    return text


def mean_status(text):
    return text if text == "not asked" else status(text)


def name(text):
    return text


COLUMNS = [("flavour", name), ("cell", name), ("corner", name), ("arc", name), ("spread", spread),
           ("t0", optional), ("a", optional), ("mu", optional), ("sigma", optional), ("headroom", optional),
           ("quality", optional), ("outside_model", count), ("grid_points", count),
           ("playback_early", optional), ("playback_late", optional),
           ("playback_point_early", point), ("playback_point_late", point), ("angle", optional),
           ("early", status), ("late", status), ("ngspice_seconds", number), ("peak_mb", number),
           ("devices", count), ("transients", count), ("lattice", lattice),
           ("samples", optional_count), ("failed", optional_count),
           ("plain_mean", optional), ("plain_sigma", optional), ("cv_mean", optional), ("cv_mean_error", optional),
           ("cv_sigma", optional), ("model_mean", optional), ("model_sigma", optional), ("late_value", optional),
           ("pair_cv_mean", optional), ("pair_cv_sigma", optional),
           ("tail_upper", optional), ("tail_lower", optional), ("tail_late_error", optional),
           ("tail_early_error", optional), ("tail_effective", optional),
           ("mean_check", optional), ("mean_check_samples", sample_range), ("mean_playback", optional),
           ("mean", mean_status)]
TAILS = ("tail_upper", "tail_lower", "tail_late_error", "tail_early_error", "tail_effective")
# The tail check at mid_last. A views.tsv written before it holds none of these columns.
AWAY_COLUMNS = [("away_upper", optional), ("away_lower", optional), ("away_late_error", optional),
                ("away_early_error", optional)]
AWAY = tuple(key for key, _ in AWAY_COLUMNS)


# READING
# A group of optional columns is read where the header holds all of them, and its keys are None
# where it holds none. The row's "absent" names the groups left out.
def read_table(path, columns, optional_groups=()):
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle, delimiter="\t", quoting=csv.QUOTE_NONE))
    first = 1
    while first <= len(lines) and lines[first - 1][:1] and lines[first - 1][0].startswith("#"):
        first += 1
    if first > len(lines):
        raise ValueError(f"{path}: no header")
    header = lines[first - 1]
    absent = [group for group in optional_groups if not any(key in header for key, _ in group)]
    present = [column for group in optional_groups if group not in absent for column in group]
    missing = [key for key, _ in columns + present if key not in header]
    if missing:
        raise ValueError(f"{path}:{first}: no column {', '.join(missing)}")
    columns = columns + present
    rows = []
    for line, fields in enumerate(lines[first:], start=first + 1):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{line}: {len(fields)} fields where the header has {len(header)}")
        text = dict(zip(header, fields))
        empty = [key for key, _ in columns if text[key] == ""]
        if empty:
            raise ValueError(f"{path}:{line}: no {', '.join(empty)}")
        row = {"line": line, "absent": [group[0][0] for group in absent]}
        row.update({key: None for group in absent for key, _ in group})
        for key, reader in columns:
            try:
                row[key] = reader(text[key])
            except ValueError as error:
                raise ValueError(f"{path}:{line}: {key} {error}") from None
        rows.append(row)
    return rows


def read_views(path):
    return read_table(path, COLUMNS, [AWAY_COLUMNS])


BEFORE_COLUMNS = [("flavour", name), ("cell", name), ("corner", name), ("tables", count),
                  ("early_written", count), ("early_left_out", count), ("late_written", count),
                  ("late_left_out", count), ("mean_written", count), ("mean_left_out", count)]


# Counts of an earlier commit, one row a cell and corner. The commit is taken from the first
# comment line, which the generator writes.
def read_before(path):
    with open(path) as handle:
        first = handle.readline()
    commit = re.search(r"--commit (\w+)", first) if first.startswith("#") else None
    if not commit:
        raise ValueError(f"{path}:1: the first line names no commit")
    rows = read_table(path, BEFORE_COLUMNS)
    counts = {}
    for row in rows:
        key = (row["cell"], row["corner"])
        if key in counts:
            raise ValueError(f"{path}:{row['line']}: {row['cell']} {row['corner']} stands twice")
        for side in ("early", "late", "mean"):
            if row[f"{side}_written"] + row[f"{side}_left_out"] != row["tables"]:
                raise ValueError(f"{path}:{row['line']}: {side} tables do not add up to {row['tables']}")
        counts[key] = row
    return commit.group(1), counts


# PLAN'S COUNT
# Transients of one output for K devices: 2 K at each lattice point for the sensitivities, 4 shifted
# runs at each grid point, 14 for the reference sweep and 5 (2 K + 5) for the plan's play-back at
# five points, that is 2 K L + 4 G + 14 + 5 (2 K + 5) for L lattice and G grid points. The typical
# grid, the sixth play-back point of an even slew axis and the Monte Carlo runs are not counted.
def plan_transients(devices, lattice_points, grid_points):
    return 2 * devices * lattice_points + 4 * grid_points + 14 + 5 * (2 * devices + 5)


def table_plan(row):
    rows, columns = row["lattice"]
    return plan_transients(row["devices"], rows * columns, row["grid_points"])


# PICKS
def worst(rows, key):
    found = None
    for row in rows:
        if row[key] is not None and (found is None or row[key] > found[key]):
            found = row
    return found


def least(rows, key):
    found = None
    for row in rows:
        if row[key] is not None and (found is None or row[key] < found[key]):
            found = row
    return found


def figure(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def where(row):
    return f"{row['cell']} {row['corner']} {row['arc']}"


def short(text):
    return "written" if text == "written" else "not asked" if text == "not asked" else "left out"


def paired(rows):
    return [row for row in rows if row["pair_cv_mean"] is not None or any(row[key] is not None for key in TAILS)]


# A timing group with any table left out of a view is left out of that view's library whole, so the
# library holds a table only where every table of its group passed.
def held(rows, side):
    def group(row):
        return row["flavour"], row["cell"], row["corner"], row["arc"].rsplit(" ", 1)[0]
    out = {group(row) for row in rows if row[side] != "written"}
    return [row for row in rows if group(row) not in out]


def by_cell(rows):
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["corner"]), []).append(row)
    return groups


# SECTIONS
def model_section(rows):
    out = ["## Model at the reference point\n",
           "Errors are shares of the bound, max(5 %, 2 ps) of the table value, and above 1 misses. The quality is "
           "the worst residual of the three-point model against the reference sweep at s = -2, -1, +1 and +2. "
           "Outside the model counts the grid points of the table where the alpha = 1 model does not hold and the "
           "parabola gives the entries.\n",
           "| cell | corner | table | t0 (ps) | A (V ps) | mu (V) | sigma (mV) | Vgs - mu - 3 sigma (V) | quality | "
           "outside the model |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        sigma = None if row["sigma"] is None else 1000 * row["sigma"]
        out.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {figure(row['t0'])} | {figure(row['a'], 3)} | "
                   f"{figure(row['mu'], 3)} | {figure(sigma)} | {figure(row['headroom'], 3)} | "
                   f"{figure(row['quality'])} | {row['outside_model']} of {row['grid_points']} |")
    out.append("")
    return out


def playback_section(rows):
    out = ["## Play-back\n",
           "The play-back error is the worst over the five or six play-back points of the table as written by `racorr char`, "
           "with the point that gave it. The angle is the largest, over the same points, between a point's own "
           "direction and the direction interpolated from the lattice.\n",
           "| cell | corner | table | early play-back | at | late play-back | at | angle (deg) | early | late |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        out.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {figure(row['playback_early'])} | "
                   f"{row['playback_point_early'] or 'none'} | {figure(row['playback_late'])} | "
                   f"{row['playback_point_late'] or 'none'} | {figure(row['angle'], 1)} | {short(row['early'])} | "
                   f"{short(row['late'])} |")
    out.append("")

    for side in ("late", "early"):
        found = worst([row for row in rows if row[side] == "written"], f"playback_{side}")
        if found:
            out.append(f"The worst {side} play-back of a table that passed its checks is {found[f'playback_{side}']:.2f} of the bound, "
                       f"at {found[f'playback_point_{side}'] or 'no point'} ({where(found)}).")
    found = worst(rows, "angle")
    if found:
        out.append(f"The largest angle is {found['angle']:.1f} degrees ({where(found)}).")
    found = worst(rows, "quality")
    if found:
        out.append(f"The worst model quality is {found['quality']:.2f} of the bound ({where(found)}).")
    outside = [row for row in rows if row["outside_model"]]
    out.append(f"{sum(row['outside_model'] for row in rows)} of {sum(row['grid_points'] for row in rows)} grid points "
               f"lie outside the alpha = 1 model, in {len(outside)} of {len(rows)} tables.")
    out.append("")
    return out


def left_out_section(rows):
    out = ["## Left out\n"]
    left = [(row, side) for row in rows for side in ("early", "late") if row[side] != "written"]
    if not left:
        out.append("No table was left out.")
    for row, side in left:
        out.append(f"- {where(row)}, {side}: {row[side][len('left out: '):]}")
    out.append("")
    return out


# Lower, upper, early error and late error of a prefix, then any extra (key, digits) columns.
def pair_rows(pairs, prefix, extra=()):
    columns = [(f"{prefix}_{name}", 2) for name in ("lower", "upper", "early_error", "late_error")] + list(extra)
    return [f"| {row['cell']} | {row['corner']} | {row['arc']} | "
            + " | ".join(figure(row[key], digits) for key, digits in columns) + " |" for row in pairs]


def largest_errors(pairs, prefix, sentence):
    out = []
    for label in ("late", "early"):
        key = f"{prefix}_{label}_error"
        found = worst(pairs, key)
        if found:
            out.append(sentence.format(label=label, error=found[key], where=where(found)))
    return out


def tail_section(rows):
    out = ["## Tails at the pair corners\n"]
    pairs = paired(rows)
    if not pairs:
        return out + ["No corner of this run holds a seed pair.", ""]
    out += ["The 3-sigma points are weighted quantiles of the importance-sampled dies. The early and late errors "
            "are shares of 0.15 of the reference sigma, and above 1 misses. The effective count is the lesser of "
            "the two sides.\n",
            "| cell | corner | table | lower (ps) | upper (ps) | early error | late error | effective count |",
            "|---|---|---|---|---|---|---|---|"]
    out += pair_rows(pairs, "tail", [("tail_effective", 1)])
    out.append("")
    out += largest_errors(pairs, "tail", "The largest {label} tail error is {error:.2f} of 0.15 sigma ({where}).")
    found = least(pairs, "tail_effective")
    if found:
        out.append(f"The least effective count is {found['tail_effective']:.1f} ({where(found)}).")
    bare = [row for row in pairs if any(row[key] is None for key in TAILS)]
    if bare:
        out.append(f"{len(bare)} tables at the pair corners lack tail figures, which misses.")
    out.append("")
    return out + away_section(pairs)


# The check seed's tails at mid_last, judged as the pair seed's are at the reference point. char
# leaves a table without them out of both views, so only a written one misses.
def away_section(pairs):
    out = ["### Tails at mid_last\n"]
    if any("away_upper" in row["absent"] for row in pairs):
        return out + ["This views.tsv was written before the tail check at mid_last and holds no away figures.", ""]
    out += ["The away points are the weighted 3-sigma points of the check seed's importance-sampled dies at "
            "mid_last. Each error compares the distance of a point from the check seed's control-variate mean with "
            "the distance of the written early or late entry there from the mean, taking the worse of the mean "
            "entry and that control-variate mean. Errors are shares of 0.15 of the check seed's sigma, and above 1 "
            "misses.\n",
            "| cell | corner | table | away lower (ps) | away upper (ps) | away early error | away late error |",
            "|---|---|---|---|---|---|---|"]
    out += pair_rows(pairs, "away")
    out.append("")
    out += largest_errors(pairs, "away",
                          "The largest away {label} error is {error:.2f} of 0.15 sigma, at mid_last of {where}.")
    bare = [row for row in pairs if any(row[key] is None for key in AWAY)]
    written = [row for row in bare if "written" in (row["early"], row["late"])]
    if bare:
        out.append(f"{len(bare)} tables at the pair corners have no away figures.")
    if written:
        out.append(f"{len(written)} of them are still written in the early or late view, which misses.")
    out.append("")
    return out


def counts_now(group, side):
    if side == "mean" and all(row["mean"] == "not asked" for row in group):
        return None
    return len(held(group, side)), len(group)


def before_section(rows, commit, before):
    before_commit, counts = before
    out = [f"## Tables in the written libraries against {before_commit}\n",
           f"Each count is the tables that a view's library holds out of the tables of the cell at the corner. A timing "
           f"group with any table left out is left out whole, so these are fewer than the tables that passed their "
           f"checks. The {before_commit} counts are derived from the `project:views:` rows of `signoff/pending` at that "
           f"commit. The last rows add up each corner and the whole sample.\n",
           f"| cell | corner | early {before_commit} | early {commit} | late {before_commit} | late {commit} | "
           f"mean {before_commit} | mean {commit} |",
           "|---|---|---|---|---|---|---|---|"]
    now = by_cell(rows)
    keys = list(counts) + [key for key in now if key not in counts]
    totals = {}
    for cell, corner in keys:
        old, new = counts.get((cell, corner)), now.get((cell, corner))
        fields = []
        for side in ("early", "late", "mean"):
            pairs = [(old[f"{side}_written"], old["tables"]) if old else None,
                     counts_now(new, side) if new else None]
            for run, pair in enumerate(pairs):
                if pair:
                    for scope in (corner, "all"):
                        total = totals.setdefault((scope, side, run), [0, 0])
                        total[0] += pair[0]
                        total[1] += pair[1]
            fields.append(f"{pairs[0][0]} of {pairs[0][1]}" if pairs[0] else "none")
            fields.append(f"{pairs[1][0]} of {pairs[1][1]}" if pairs[1] else "not asked" if new else "not run")
        out.append(f"| {cell} | {corner} | " + " | ".join(fields) + " |")

    scopes = []
    for _, corner in keys:
        if corner not in scopes:
            scopes.append(corner)
    for scope in scopes + ["all"]:
        fields = []
        for side in ("early", "late", "mean"):
            for run in (0, 1):
                total = totals.get((scope, side, run))
                fields.append(f"{total[0]} of {total[1]}" if total else "none")
        out.append(f"| all | {scope} | " + " | ".join(fields) + " |")
    out.append("")
    return out


def cost_section(rows):
    out = ["## Cost\n",
           "Seconds are the ngspice time of the whole cell and corner, the typical grid included. The plan's count is "
           "2 K L + 4 G + 14 + 5 (2 K + 5) transients an output for K devices, L lattice points and G grid points, "
           "taken for the largest table of the cell and corner.\n",
           "| cell | corner | devices | lattice | grid points | transients | plan's count | ngspice (s) | peak (MB) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for (cell, corner), group in by_cell(rows).items():
        largest = max(group, key=table_plan)
        out.append(f"| {cell} | {corner} | {largest['devices']} | {largest['lattice'][0]}x{largest['lattice'][1]} | "
                   f"{largest['grid_points']} | {largest['transients']} | {table_plan(largest)} | "
                   f"{largest['ngspice_seconds']:.0f} | {largest['peak_mb']:.0f} |")
    out.append("")
    return out


def render(rows, command, commit, before=None, title="Early and late views of the CI sample", source="views.tsv"):
    out = [f"# {title}\n",
           f"`{command}` at commit {commit}. Every figure below is from its `build/report/{source}`.\n"]
    out += model_section(rows)
    out += playback_section(rows)
    out += left_out_section(rows)
    out += tail_section(rows)
    if before:
        out += before_section(rows, commit, before)
    out += cost_section(rows)
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Markdown report of the early and late views of a run.")
    parser.add_argument("--views", required=True, help="views.tsv written by racorr char")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--before", help="written counts of an earlier commit, from tools/views_before.py")
    parser.add_argument("--title", default="Early and late views of the CI sample")
    arguments = parser.parse_args()
    try:
        rows = read_views(arguments.views)
        before = read_before(arguments.before) if arguments.before else None
    except (OSError, ValueError) as error:
        print(f"views report: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"views report: {arguments.views} holds no table", file=sys.stderr)
        return 1
    print(render(rows, arguments.command, arguments.commit, before, arguments.title,
                 os.path.basename(arguments.views)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
