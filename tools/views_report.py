#!/usr/bin/env python3
import argparse
import csv
import sys


def read_views(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle, delimiter="\t"))
    needed = ["flavour", "cell", "corner", "arc", "t0", "a", "mu", "sigma", "headroom", "fit_early", "fit_late",
              "playback_early", "playback_late", "early", "late", "ngspice_seconds", "peak_mb", "devices",
              "transients", "fit_grid"]
    for number, row in enumerate(rows, start=2):
        missing = [key for key in needed if row.get(key) in (None, "")]
        if missing:
            raise ValueError(f"{path}:{number}: no {', '.join(missing)}")
    return rows


# The plan's count for one output: sensitivities at 9 fit points (18 K), sweeps (108) and the
# play-back at 5 points (5 (2 K + 4)), without the typical grid and Monte Carlo.
def plan_transients(devices):
    return 18 * devices + 108 + 5 * (2 * devices + 4)


def worst(rows, key):
    best = None
    for row in rows:
        value = float(row[key])
        if best is None or value > float(best[key]):
            best = row
    return best


def status(text):
    return "written" if text == "written" else "left out"


def render(rows, command, commit):
    out = []
    out.append("# Early and late views of the CI sample\n")
    out.append(f"`{command}` at commit {commit}. Every figure below is from its `build/report/views.tsv`.\n")

    out.append("## Model at the reference point\n")
    out.append("Errors are shares of the bound, max(5 %, 2 ps); above 1 misses. The fit-point error is the worst over "
               "the fit points, the play-back error the worst over the eleven play-back points, of the tables as written "
               "by `racorr char`.\n")
    out.append("| cell | corner | table | t0 (ps) | A (V ps) | mu (V) | sigma (mV) | Vgs - mu - 3 sigma (V) | fit early | "
               "fit late | play-back early | play-back late | early | late |")
    out.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        out.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {float(row['t0']):.2f} | {float(row['a']):.3f} | "
                   f"{float(row['mu']):.3f} | {1000 * float(row['sigma']):.2f} | {float(row['headroom']):.3f} | "
                   f"{float(row['fit_early']):.2f} | {float(row['fit_late']):.2f} | {float(row['playback_early']):.2f} | "
                   f"{float(row['playback_late']):.2f} | {status(row['early'])} | {status(row['late'])} |")
    out.append("")

    left = [row for row in rows if row["early"] != "written" or row["late"] != "written"]
    out.append("## Left out\n")
    if not left:
        out.append("No table was left out.\n")
    for row in left:
        for side in ("early", "late"):
            if row[side] != "written":
                out.append(f"- {row['cell']} {row['corner']} {row['arc']}, {side}: {row[side][len('left out: '):]}")
    out.append("")

    written = [row for row in rows if row["early"] == "written" and row["late"] == "written"]
    if written:
        for key, label in (("playback_late", "late play-back"), ("playback_early", "early play-back")):
            row = worst(written, key)
            out.append(f"The worst {label} of a written table is {float(row[key]):.2f} of the bound "
                       f"({row['cell']} {row['corner']} {row['arc']}).")
        out.append("")

    out.append("## Cost\n")
    out.append("Seconds are the ngspice time of the whole cell and corner, the typical grid included. The plan's count "
               "is 18 K + 108 + 5 (2 K + 4) transients an output for K devices.\n")
    out.append("| cell | corner | devices | fit grid | transients | plan's count | ngspice (s) | peak (MB) |")
    out.append("|---|---|---|---|---|---|---|---|")
    seen = set()
    for row in rows:
        key = (row["cell"], row["corner"])
        if key in seen:
            continue
        seen.add(key)
        out.append(f"| {row['cell']} | {row['corner']} | {row['devices']} | {row['fit_grid']} | {row['transients']} | "
                   f"{plan_transients(int(row['devices']))} | {float(row['ngspice_seconds']):.0f} | "
                   f"{float(row['peak_mb']):.0f} |")
    out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Markdown report of the early and late views of a run.")
    parser.add_argument("--views", required=True, help="views.tsv written by racorr char")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args()
    try:
        rows = read_views(arguments.views)
    except (OSError, ValueError) as error:
        print(f"views report: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"views report: {arguments.views} holds no table", file=sys.stderr)
        return 1
    print(render(rows, arguments.command, arguments.commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
