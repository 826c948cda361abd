#!/usr/bin/env python3
import argparse
import csv
import json
import sys


# A group without `when` is simulated under every side state it allows: its delay is held to the
# slowest of them, and its slew to the nearest value of their range.
def arc_error(item):
    table = float(item["table_ps"])
    simulated = [float(value) for value in item["ngspice_ps"]]
    if "/delay/" in "/" + item["name"].split("/", 2)[2]:
        reference = max(simulated)
    else:
        reference = min(max(table, min(simulated)), max(simulated))
    error = table - reference
    return abs(error) / max(0.05 * abs(reference), 2.0), error, 100.0 * error / reference


def arc_items(report):
    for item in report["checks"]["arcs"]["items"]:
        if "table_ps" in item and item.get("ngspice_ps"):
            cell, corner, rest = item["name"].split("/", 2)
            yield cell, corner, rest, item


# The aged configuration judges the aged libraries, whose rows in char.tsv carry " (aged)".
def worst_arcs(report):
    worst = {}
    suffix = " (aged)" if report["name"].startswith("aged-") else ""
    for cell, corner, rest, item in arc_items(report):
        share, error, percent = arc_error(item)
        key = (cell, corner + suffix)
        if key not in worst or share > worst[key][0]:
            worst[key] = (share, error, percent, rest)
    return worst


# Signoff names a group with `when` as A1-Y@(A2&B1&!B2) and one without as A1-Y.
def arc_kinds(rows):
    kinds = {}
    for row in rows:
        if row["when"]:
            continue
        kinds[(row["cell"], row["related_pin"] + "-" + row["output"])] = (
            "non-unate" if row["timing_sense"] == "non_unate" else "unate")
    return kinds


def arc_kind(kinds, cell, arc):
    if "@" in arc:
        return "conditional"
    return kinds.get((cell, arc))


# Time of a cell and corner: its sessions run now and those taken from the cache with their
# recorded cost. Entries cached before the cost was kept are counted apart.
def session_seconds(row):
    return float(row["ngspice_seconds"]) + float(row.get("cached_seconds") or 0)


def untimed(row):
    count = int(row.get("untimed_sessions") or 0)
    return f" ({count} untimed)" if count else ""


def read_tsv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle, delimiter="\t"))
    if not rows:
        sys.exit("run_report: " + path + " holds no row")
    return rows


def load_reports(paths):
    reports = []
    for path in paths:
        with open(path) as handle:
            reports.append(json.load(handle))
    return reports


def medians_of(reports):
    medians = {}
    for report in reports:
        for name, value in report.get("figures", {}).items():
            if name.startswith("kit_median_error_"):
                corner, kind, _ = name[len("kit_median_error_"):].rsplit("_", 2)
                medians[(report["name"], corner)] = (value, kind)
    return medians


def flavour_of(cell):
    return cell.rsplit("_", 1)[1]


def per_cell(arguments, reports, rows):
    worst = {}
    for report in reports:
        worst.update(worst_arcs(report))
    medians = {(name.rsplit("-", 1)[1], corner): value for (name, corner), value in medians_of(reports).items()
               if not name.startswith("aged-")}
    print("| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) | max step (ps) | step cap | session (s) | peak (MB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        if row["status"] != "written":
            print(f"| {row['cell']} | {row['corner']} | left out | | | | | | {session_seconds(row):.1f}{untimed(row)} | {float(row['peak_mb']):.1f} |")
            continue
        key = (row["cell"], row["corner"])
        if key not in worst:
            sys.exit(f"run_report: signoff judged no arc of {key[0]} at {key[1]}")
        share, error, percent, item = worst[key]
        flavour = (flavour_of(row["cell"]), row["corner"])
        median = f"{medians[flavour][0]:.2f} ({medians[flavour][1]})" if flavour in medians else "no kit table"
        print(f"| {row['cell']} | {row['corner']} | {item} | {error:+.2f} | {percent:+.2f} | {median} | "
              f"{row['max_step_ps']} | {row['step_cap']} | {session_seconds(row):.1f}{untimed(row)} | {float(row['peak_mb']):.1f} |")
    mean_corners = sorted(key for key in worst if key[1].endswith("_mean"))
    if mean_corners:
        print()
        print("The mean libraries at the kit corners, judged by signoff as corners of their own against the nominal netlist "
              "and the kit's tables:\n")
        print("| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) |")
        print("|---|---|---|---|---|---|")
        for key in mean_corners:
            share, error, percent, item = worst[key]
            flavour = (flavour_of(key[0]), key[1])
            median = f"{medians[flavour][0]:.2f} ({medians[flavour][1]})" if flavour in medians else "no kit table"
            print(f"| {key[0]} | {key[1]} | {item} | {error:+.2f} | {percent:+.2f} | {median} |")


def summary(arguments, reports, rows):
    kinds = arc_kinds(read_tsv(arguments.arcs))
    kit_corners = set(arguments.kit_corners.split(","))
    groups = {}
    for report in reports:
        for cell, corner, rest, item in arc_items(report):
            arc = rest.split("/")[1]
            kind = arc_kind(kinds, cell, arc)
            if kind is None:
                sys.exit(f"run_report: arc {arc} of {cell} is not in {arguments.arcs}")
            share, error, percent = arc_error(item)
            for column in ("all", corner if corner in kit_corners else None):
                if column is None:
                    continue
                key = (cell, kind, column)
                if key not in groups or share > groups[key][0]:
                    groups[key] = (share, error, percent, corner, rest)

    columns = ["all"] + sorted(kit_corners)
    print("| cell | arc type | " + " | ".join(f"worst at {c}" for c in columns) + " |")
    print("|---|---|" + "---|" * len(columns))
    for cell, kind in sorted({(k[0], k[1]) for k in groups}):
        cells = []
        for column in columns:
            if (cell, kind, column) not in groups:
                cells.append("not judged")
                continue
            share, error, percent, corner, rest = groups[(cell, kind, column)]
            where = f" ({corner}, {rest})" if column == "all" else f" ({rest})"
            cells.append(f"{percent:+.2f} % / {error:+.2f} ps{where}")
        print(f"| {cell} | {kind} | " + " | ".join(cells) + " |")

    print()
    print("| configuration | corner | kit median (%) |")
    print("|---|---|---|")
    for (name, corner), (value, kind) in sorted(medians_of(reports).items()):
        print(f"| {name} | {corner} | {value:.2f} ({kind}) |")

    print()
    print("| cell | corners written | corners left out | ngspice total (s) | longest cell and corner (s) | peak (MB) |")
    print("|---|---|---|---|---|---|")
    for cell in sorted({row["cell"] for row in rows}):
        mine = [row for row in rows if row["cell"] == cell]
        written = sum(row["status"] == "written" for row in mine)
        longest = max(mine, key=session_seconds)
        missing = sum(int(r.get("untimed_sessions") or 0) for r in mine)
        print(f"| {cell} | {written} | {len(mine) - written} | {sum(session_seconds(r) for r in mine):.0f}"
              f"{f' ({missing} untimed)' if missing else ''} | "
              f"{session_seconds(longest):.0f} ({longest['corner']}) | {max(float(r['peak_mb']) for r in mine):.0f} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--char", required=True, help="char.tsv of the run")
    parser.add_argument("--signoff", required=True, nargs="+", help="report.json of each signoff run")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--arcs", help="arcs.tsv of the run; with it, the summary by arc type is printed")
    parser.add_argument("--kit-corners", default="tt_0p70v_25c,ff_0p77v_0c,ss_0p63v_100c")
    arguments = parser.parse_args()

    reports = load_reports(arguments.signoff)
    rows = read_tsv(arguments.char)
    print(f"Run: `{arguments.command}` at commit {arguments.commit}.")
    print("Sign-off: " + "; ".join(f"{r['name']}: {r['verdict']}" for r in reports) + ".\n")
    if arguments.arcs:
        summary(arguments, reports, rows)
    else:
        per_cell(arguments, reports, rows)


if __name__ == "__main__":
    main()
