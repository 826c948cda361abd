#!/usr/bin/env python3
import argparse
import csv
import json
import sys


def worst_arcs(report):
    worst = {}
    for item in report["checks"]["arcs"]["items"]:
        if "table_ps" not in item or not item.get("ngspice_ps"):
            continue
        cell, corner = item["name"].split("/")[:2]
        table = float(item["table_ps"])
        reference = float(item["ngspice_ps"][0])
        error = table - reference
        share = abs(error) / max(0.05 * abs(reference), 2.0)
        key = (cell, corner)
        if key not in worst or share > worst[key][0]:
            worst[key] = (share, error, 100.0 * error / reference, item["name"].split("/", 2)[2])
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--char", required=True, help="build/report/char.tsv")
    parser.add_argument("--signoff", required=True, nargs="+", help="report.json of each signoff run")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args()

    worst, medians, verdicts = {}, {}, []
    for path in arguments.signoff:
        with open(path) as handle:
            report = json.load(handle)
        verdicts.append(f"{report['name']}: {report['verdict']}")
        worst.update(worst_arcs(report))
        for name, value in report.get("figures", {}).items():
            if name.startswith("kit_median_error_"):
                medians[name[len("kit_median_error_"):].rsplit("_", 2)[0]] = (value, name.rsplit("_", 2)[1])

    with open(arguments.char) as handle:
        rows = list(csv.DictReader(handle, delimiter="\t"))
    if not rows:
        sys.exit("run_report: " + arguments.char + " holds no row")

    print(f"Run: `{arguments.command}` at commit {arguments.commit}.")
    print("Sign-off: " + "; ".join(verdicts) + ".\n")
    print("| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) | max step (ps) | session (s) | peak (MB) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        key = (row["cell"], row["corner"])
        if key not in worst:
            sys.exit(f"run_report: signoff judged no arc of {key[0]} at {key[1]}")
        share, error, percent, item = worst[key]
        median = f"{medians[row['corner']][0]:.2f} ({medians[row['corner']][1]})" if row["corner"] in medians else "no kit table"
        print(f"| {row['cell']} | {row['corner']} | {item} | {error:+.2f} | {percent:+.2f} | {median} | "
              f"{row['max_step_ps']} | {float(row['ngspice_seconds']):.1f} | {float(row['peak_mb']):.1f} |")


if __name__ == "__main__":
    main()
