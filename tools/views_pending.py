#!/usr/bin/env python3
import argparse
import re
import sys

import views_report


# One pending row a cell and corner, naming every table left out of a view with the figure that
# kept it out, shortened to its reason and error.
def short_reason(text):
    reason = text[len("left out: "):]
    share = re.search(r"\(([0-9.]+) of the bound", reason)
    if reason.startswith("play-back at "):
        point = reason.split(" ")[2]
        return f"play-back at {point} {float(share.group(1)):.2f} bounds"
    if reason.startswith("pair tail undecided"):
        return "pair tail undecided"
    if reason.startswith("pair tail: "):
        figure = re.search(r"\(([0-9.]+) of 15 % of sigma", reason)
        side = "late minus mean" if "late minus mean" in reason else "mean minus early"
        return f"pair tail {side} {float(figure.group(1)):.2f} of 15 % of sigma"
    if reason.startswith("tail at ") and " undecided: " in reason:
        return reason.split(" undecided: ")[0] + " undecided"
    if reason.startswith("tail at "):
        point = reason.split(" ")[2]
        figure = re.search(r"\(([0-9.]+) of 15 % of sigma", reason)
        side = "late minus mean" if "late minus mean" in reason else "mean minus early"
        return f"tail at {point} {side} {float(figure.group(1)):.2f} of 15 % of sigma"
    if reason.startswith("the reference point is "):
        return reason.split(", so")[0]
    for side in ("lower", "upper"):
        if reason.startswith(f"the {side} 3-sigma point at "):
            where = reason[len(f"the {side} 3-sigma point at "):].split(" is not")[0]
            return f"{side} 3-sigma point at {where} on the wrong side of typical as printed"
    if reason.startswith("the mean entry at "):
        where = reason[len("the mean entry at "):].split(" is not")[0]
        return f"mean entry at {where} crosses " + ("late" if "below late" in reason else "early")
    for kind in ("mean play-back at ", "mean check at "):
        if reason.startswith(kind):
            point = reason[len(kind):].split(" ")[0]
            return f"{kind}{point} {float(share.group(1)):.2f} bounds"
    if reason.startswith("the mean check at ") and " is undecided" in reason:
        point = reason[len("the mean check at "):].split(" ")[0]
        return f"mean check at {point} undecided"
    if " failed, more than 1 in 200" in reason:
        return reason.split(" failed, more than")[0] + " failed"
    return reason.split(":")[0]


def rows_of(rows, commit, aged=False, verb="char"):
    by_pair = {}
    for row in rows:
        for side in ("early", "late", "mean"):
            if row.get(side, "not asked") not in ("written", "not asked"):
                by_pair.setdefault((row["cell"], row["corner"]), []).append(
                    f"{side} {row['arc']} ({short_reason(row[side])})")
    lines = []
    for (cell, corner), items in sorted(by_pair.items()):
        key = f"project:views:{cell}/{'aged_' if aged else ''}{corner}"
        source = "racorr age on the CI sample's aged corners" if aged else f"racorr {verb} on the CI sample"
        report = "aged_views.tsv" if aged else "views.tsv"
        lines.append(f"{key:<58}left out by {source} at {commit} (build/report/{report}): " + "; ".join(items))
    return lines


def main():
    parser = argparse.ArgumentParser(description="signoff/pending rows for the tables left out of the mean, early and late views.")
    parser.add_argument("--views", required=True, help="views.tsv written by racorr char")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--aged", action="store_true", help="the file is aged_views.tsv, whose rows key aged_<corner>")
    parser.add_argument("--verb", choices=("char", "age"), default="char", help="the racorr verb that wrote the fresh views")
    arguments = parser.parse_args()
    try:
        rows = views_report.read_views(arguments.views)
    except (OSError, ValueError) as error:
        print(f"views pending: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows_of(rows, arguments.commit, arguments.aged, arguments.verb)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
