#!/usr/bin/env python3
import argparse
import sys

import views_report

FIGURES = ["samples", "failed", "plain_mean", "plain_sigma", "cv_mean", "cv_mean_error", "cv_sigma", "model_mean",
           "model_sigma", "late_value", "pair_cv_mean", "pair_cv_sigma", "mean_check", "mean_check_samples",
           "mean_playback", "mean"]


def read_rows(path):
    rows = views_report.read_views(path)
    for number, row in enumerate(rows, start=2):
        missing = [key for key in FIGURES if row.get(key) in (None, "")]
        if missing:
            raise ValueError(f"{path}:{number}: no {', '.join(missing)}")
        if row["mean"] == "not asked":
            raise ValueError(f"{path}:{number}: the run wrote no mean view")
    return rows


def value(row, key):
    return None if row[key] == "none" else float(row[key])


# Seed-pair differences as shares of 15 % of the reference control-variate sigma; None where a
# figure is missing, which fails.
def pair_shares(row):
    sigma, pair_sigma = value(row, "cv_sigma"), value(row, "pair_cv_sigma")
    mean, pair_mean = value(row, "cv_mean"), value(row, "pair_cv_mean")
    if None in (sigma, pair_sigma, mean, pair_mean):
        return None
    if sigma == 0:
        return (0.0, 0.0) if pair_sigma == 0 and pair_mean == mean else (float("inf"), float("inf"))
    return abs(pair_sigma - sigma) / (0.15 * sigma), abs(pair_mean - mean) / (0.15 * sigma)


def worst(rows, share):
    best = None
    for row in rows:
        if best is None or share(row) > share(best):
            best = row
    return best


def text(row, key, digits=2):
    number = value(row, key)
    return "none" if number is None else f"{number:.{digits}f}"


def render(rows, command, commit):
    out = ["# Monte Carlo and the mean view\n",
           f"`{command}` at commit {commit}. Every figure below is from its `build/report/views.tsv`. Times are in ps. "
           "The control-variate mean is given with its standard error. The mean check is the worst error of the mean "
           "table against the control-variate mean of a new seed at its four check points, the mean play-back the "
           "worst against the model mean at the eleven play-back points, both as shares of max(5 %, 2 ps).\n",
           "## At the reference point\n",
           "| cell | corner | table | samples (failed) | plain mean | plain sigma | CV mean | CV sigma | model mean | "
           "model sigma | mean check | check samples | mean play-back | mean |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        status = "written" if row["mean"] == "written" else "left out"
        out.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {row['samples']} ({row['failed']}) | "
                   f"{text(row, 'plain_mean')} | {text(row, 'plain_sigma')} | {text(row, 'cv_mean')} ± "
                   f"{text(row, 'cv_mean_error', 3)} | {text(row, 'cv_sigma')} | {text(row, 'model_mean')} | "
                   f"{text(row, 'model_sigma')} | {text(row, 'mean_check')} | {row['mean_check_samples']} | "
                   f"{text(row, 'mean_playback')} | {status} |")
    out.append("")

    paired = [row for row in rows if row["pair_cv_mean"] != "none"]
    out.append("## Seed pair\n")
    if not paired:
        out.append("No corner of this run holds a second seed.\n")
    else:
        out.append("Differences between the two seeds are shares of 15 % of the reference control-variate sigma; above 1 "
                   "misses. Late is the late fit's value at the reference point, so late minus mean differs between the "
                   "seeds by the difference of their means.\n")
        out.append("| cell | corner | table | CV sigma | pair CV sigma | sigma share | late - CV mean | pair late - CV mean | "
                   "mean share |")
        out.append("|---|---|---|---|---|---|---|---|---|")
        for row in paired:
            shares = pair_shares(row)
            late = value(row, "late_value")
            spans = ["none", "none"] if late is None else [f"{late - value(row, 'cv_mean'):.2f}",
                                                              f"{late - value(row, 'pair_cv_mean'):.2f}"]
            share_text = ["none", "none"] if shares is None else [f"{shares[0]:.2f}", f"{shares[1]:.2f}"]
            out.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {text(row, 'cv_sigma')} | "
                       f"{text(row, 'pair_cv_sigma')} | {share_text[0]} | {spans[0]} | {spans[1]} | {share_text[1]} |")
        out.append("")
        measured = [row for row in paired if pair_shares(row) is not None]
        if measured:
            for index, label in ((0, "cell sigma"), (1, "late minus mean")):
                row = worst(measured, lambda item: pair_shares(item)[index])
                out.append(f"The largest seed-pair difference of the {label} is {pair_shares(row)[index]:.2f} of 15 % of "
                           f"sigma ({row['cell']} {row['corner']} {row['arc']}).")
        missing = len(paired) - len(measured)
        if missing:
            out.append(f"{missing} tables of the pair have no control-variate sigma, which fails the seed pair.")
        out.append("")

    left = [row for row in rows if row["mean"] != "written"]
    out.append("## Left out of the mean view\n")
    if not left:
        out.append("No table was left out.\n")
    for row in left:
        out.append(f"- {row['cell']} {row['corner']} {row['arc']}: {row['mean'][len('left out: '):]}")
    out.append("")
    written = [row for row in rows if row["mean"] == "written"]
    if written:
        for key, label in (("mean_check", "mean check"), ("mean_playback", "mean play-back")):
            row = worst(written, lambda item: float(item[key]))
            out.append(f"The worst {label} of a written table is {float(row[key]):.2f} of the bound "
                       f"({row['cell']} {row['corner']} {row['arc']}).")
        out.append(f"{len(written)} of {len(rows)} mean tables are written.\n")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Markdown report of the Monte Carlo runs and the mean view of a run.")
    parser.add_argument("--views", required=True, help="views.tsv written by racorr char")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args()
    try:
        rows = read_rows(arguments.views)
    except (OSError, ValueError) as error:
        print(f"monte carlo report: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"monte carlo report: {arguments.views} holds no table", file=sys.stderr)
        return 1
    print(render(rows, arguments.command, arguments.commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
