#!/usr/bin/env python3
import argparse
import os
import sys

from views_report import count, name, number, optional, read_table, read_views

DEVICE_COLUMNS = [("flavour", name), ("cell", name), ("corner", name), ("device", name), ("polarity", name),
                  ("fins", count), ("gate_net", name), ("duty", number), ("dc_shift_mv", number),
                  ("shift_mv", number)]
LIFETIME_COLUMNS = [("flavour", name), ("corner", name), ("vdd", number), ("temperature", number),
                    ("dc_shift_mv", number), ("lifetime_s", number), ("lifetime_years", number)]
CLOSED_COLUMNS = [("flavour", name), ("cell", name), ("corner", name), ("arc", name), ("fresh_typical", number),
                  ("aged_typical", number), ("aged_change", number), ("aged_late", optional),
                  ("aged_late_playback", optional), ("aged_late_playback_point", name),
                  ("effective_shift_mv", optional), ("closed_typical", optional), ("closed_late", optional),
                  ("closed_typical_error", optional), ("closed_late_error", optional), ("note", name)]
REPORT_CELLS = ("NOR3xp33", "INVx1", "NOR2xp33")


def figure(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def short_cell(cell):
    return cell.split("_ASAP7")[0]


# The cost of the views of a cell and corner is the same on every row of its tables.
def costs(rows):
    found = {}
    for row in rows:
        found[(row["flavour"], row["cell"], row["corner"])] = (row["transients"], row["ngspice_seconds"])
    return found


def device_section(devices):
    lines = ["## Duty factors and shifts", "",
             "| cell | corner | device | fins | gate net | duty factor | DC shift (mV) | aged shift (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in devices:
        if row["polarity"] != "pmos" or short_cell(row["cell"]) not in REPORT_CELLS:
            continue
        lines.append(f"| {short_cell(row['cell'])} ({row['flavour']}) | {row['corner']} | {row['device']} | "
                     f"{row['fins']} | {row['gate_net']} | {row['duty']:.4g} | {row['dc_shift_mv']:.2f} | "
                     f"{row['shift_mv']:.2f} |")
    nmos = [row for row in devices if row["polarity"] == "nmos" and row["shift_mv"] != 0]
    lines += ["", f"NMOS devices with a shift: {len(nmos)} (none may have one)."]
    return lines


def lifetime_section(lifetimes):
    lines = ["## DC lifetime", "", "| flavour | corner | DC shift after the stress time (mV) | lifetime (s) | "
             "lifetime (years) |", "|---|---|---|---|---|"]
    for row in lifetimes:
        lines.append(f"| {row['flavour']} | {row['corner']} | {row['dc_shift_mv']:.2f} | {row['lifetime_s']:.4g} | "
                     f"{row['lifetime_years']:.4g} |")
    return lines


def arc_section(closed):
    lines = ["## Arcs at the reference point", "",
             "Times are in ps. The closed form is the fresh model read at the aged effective shift, and its errors are "
             "against the aged runs as a signed share of the bound (5 % or 2 ps).", "",
             "| cell | corner | arc | fresh typical | aged typical | change | aged late | late play-back (bounds) | "
             "effective shift (mV) | closed typical error | closed late error | note |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in closed:
        note = "" if row["note"] == "none" else row["note"]
        lines.append(f"| {short_cell(row['cell'])} ({row['flavour']}) | {row['corner']} | {row['arc']} | "
                     f"{row['fresh_typical']:.3f} | {row['aged_typical']:.3f} | {row['aged_change']:+.3f} | "
                     f"{figure(row['aged_late'], 3)} | {figure(row['aged_late_playback'])} | "
                     f"{figure(row['effective_shift_mv'])} | {figure(row['closed_typical_error'])} | "
                     f"{figure(row['closed_late_error'])} | {note} |")
    return lines


def cost_section(fresh, aged):
    lines = ["## Cost", "", "Transients of the mean, early and late views (retries included, run or cached) and ngspice "
             "seconds of the whole cell and corner, fresh and aged at the same corners.", "",
             "| cell | corner | fresh transients | aged transients | fresh s | aged s |", "|---|---|---|---|---|---|"]
    totals = [0, 0, 0.0, 0.0]
    for key, (transients, seconds) in sorted(aged.items()):
        if key not in fresh:
            raise ValueError(f"{key[1]} at {key[2]} is aged but has no fresh row")
        before = fresh[key]
        lines.append(f"| {short_cell(key[1])} ({key[0]}) | {key[2]} | {before[0]} | {transients} | {before[1]:.0f} | "
                     f"{seconds:.0f} |")
        totals = [totals[0] + before[0], totals[1] + transients, totals[2] + before[1], totals[3] + seconds]
    lines.append(f"| all | | {totals[0]} | {totals[1]} | {totals[2]:.0f} | {totals[3]:.0f} |")
    return lines


def render(report, command, commit):
    devices = read_table(os.path.join(report, "aging_devices.tsv"), DEVICE_COLUMNS)
    lifetimes = read_table(os.path.join(report, "aging_lifetimes.tsv"), LIFETIME_COLUMNS)
    closed = read_table(os.path.join(report, "aging_closed_form.tsv"), CLOSED_COLUMNS)
    fresh = costs(read_views(os.path.join(report, "views.tsv")))
    aged = costs(read_views(os.path.join(report, "aged_views.tsv")))
    if not devices or not lifetimes or not closed or not aged:
        raise ValueError(f"{report}: a report of the aged run is empty")
    lines = ["# Aged views", "", f"Made by `{command}` at {commit}.", ""]
    for section in (device_section(devices), lifetime_section(lifetimes), arc_section(closed),
                    cost_section(fresh, aged)):
        lines += section + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report of the aged views from the files of racorr age.")
    parser.add_argument("--report", required=True, help="build/report of a racorr age run")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    options = parser.parse_args(argv)
    try:
        print(render(options.report, options.command, options.commit))
    except (OSError, ValueError) as error:
        print(f"aging report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
