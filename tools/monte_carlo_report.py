#!/usr/bin/env python3
import argparse
import sys

import views_report


def read_rows(path):
    rows = views_report.read_views(path)
    for row in rows:
        if row["mean"] == "not asked":
            raise ValueError(f"{path}:{row['line']}: the run wrote no mean view")
    return rows


# Seed-pair differences as shares of 15 % of the reference control-variate sigma; None where a
# figure is missing, which fails.
def pair_shares(row):
    sigma, pair_sigma = row["cv_sigma"], row["pair_cv_sigma"]
    mean, pair_mean = row["cv_mean"], row["pair_cv_mean"]
    if None in (sigma, pair_sigma, mean, pair_mean):
        return None
    if sigma == 0:
        return (0.0, 0.0) if pair_sigma == 0 and pair_mean == mean else (float("inf"), float("inf"))
    return abs(pair_sigma - sigma) / (0.15 * sigma), abs(pair_mean - mean) / (0.15 * sigma)


# Distances of the weighted 3-sigma points from the pair seed's mean, lower and upper; None where
# the tail or the pair mean is missing.
def tail_spans(row):
    lower, upper, mean = row["tail_lower"], row["tail_upper"], row["pair_cv_mean"]
    if None in (lower, upper, mean):
        return None
    return mean - lower, upper - mean


def worst(rows, share):
    best = None
    for row in rows:
        if best is None or share(row) > share(best):
            best = row
    return best


def text(row, key, digits=2):
    return views_report.figure(row[key], digits)


def pair_section(rows):
    paired = [row for row in rows if row["pair_cv_mean"] is not None]
    out = ["## Seed pair\n"]
    if not paired:
        return out + ["No corner of this run holds a second seed.", ""]
    out.append("Differences between the two seeds are shares of 15 % of the reference control-variate sigma; above 1 "
               "misses. Late is the late view's value at the reference point, so late minus mean differs between the "
               "seeds by the difference of their means.\n")
    out.append("| cell | corner | table | CV sigma | pair CV sigma | sigma share | late - CV mean | pair late - CV mean | "
               "mean share |")
    out.append("|---|---|---|---|---|---|---|---|---|")
    for row in paired:
        shares = pair_shares(row)
        late = row["late_value"]
        spans = ["none", "none"] if late is None or row["cv_mean"] is None else [
            f"{late - row['cv_mean']:.2f}", f"{late - row['pair_cv_mean']:.2f}"]
        share_text = ["none", "none"] if shares is None else [f"{shares[0]:.2f}", f"{shares[1]:.2f}"]
        out.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {text(row, 'cv_sigma')} | "
                   f"{text(row, 'pair_cv_sigma')} | {share_text[0]} | {spans[0]} | {spans[1]} | {share_text[1]} |")
    out.append("")
    measured = [row for row in paired if pair_shares(row) is not None]
    for index, label in ((0, "cell sigma"), (1, "late minus mean")):
        if measured:
            row = worst(measured, lambda item: pair_shares(item)[index])
            out.append(f"The largest seed-pair difference of the {label} is {pair_shares(row)[index]:.2f} of 15 % of "
                       f"sigma ({views_report.where(row)}).")
    missing = len(paired) - len(measured)
    if missing:
        out.append(f"{missing} tables of the pair have no control-variate sigma, which fails the seed pair.")
    out.append("")
    return out


def tail_section(rows):
    pairs = views_report.paired(rows)
    if not pairs:
        return []
    out = ["## Tails at the pair corners\n",
           "The lower and upper points are the weighted 3-sigma points of the importance-sampled dies of the pair seed, "
           "given with their distance from its control-variate mean. The early and late errors compare those distances "
           "with the distances of the written early and late entries from the mean at the reference point, as shares "
           "of 0.15 of the reference sigma; above 1 misses. The effective count is the lesser of the two sides.\n",
           "| cell | corner | table | pair CV mean | lower | mean - lower | upper | upper - mean | early error | "
           "late error | effective count |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in pairs:
        spans = tail_spans(row)
        span_text = ["none", "none"] if spans is None else [f"{spans[0]:.2f}", f"{spans[1]:.2f}"]
        out.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {text(row, 'pair_cv_mean')} | "
                   f"{text(row, 'tail_lower')} | {span_text[0]} | {text(row, 'tail_upper')} | {span_text[1]} | "
                   f"{text(row, 'tail_early_error')} | {text(row, 'tail_late_error')} | "
                   f"{text(row, 'tail_effective', 1)} |")
    out.append("")
    for key, label in (("tail_late_error", "late"), ("tail_early_error", "early")):
        found = views_report.worst(pairs, key)
        if found:
            out.append(f"The largest {label} tail error is {found[key]:.2f} of 0.15 sigma ({views_report.where(found)}).")
    found = views_report.least(pairs, "tail_effective")
    if found:
        out.append(f"The least effective count is {found['tail_effective']:.1f} ({views_report.where(found)}).")
    bare = [row for row in pairs if any(row[key] is None for key in views_report.TAILS)]
    if bare:
        out.append(f"{len(bare)} tables at the pair corners lack tail figures, which misses.")
    out.append("")
    return out + views_report.away_section(pairs)


def render(rows, command, commit):
    out = ["# Monte Carlo and the mean view\n",
           f"`{command}` at commit {commit}. Every figure below is from its `build/report/views.tsv`. Times are in ps. "
           "The control-variate mean is given with its standard error. The mean check is the worst error of the mean "
           "table against the control-variate mean of a new seed at its four check points, the mean play-back the "
           "worst against the model mean at the five or six play-back points, both as shares of max(5 %, 2 ps).\n",
           "## At the reference point\n",
           "| cell | corner | table | samples (failed) | plain mean | plain sigma | CV mean | CV sigma | model mean | "
           "model sigma | mean check | check samples | mean play-back | mean |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        samples = "none" if row["samples"] is None else f"{row['samples']} ({row['failed']})"
        checked = "none" if row["mean_check_samples"] is None else "{}-{}".format(*row["mean_check_samples"])
        out.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {samples} | "
                   f"{text(row, 'plain_mean')} | {text(row, 'plain_sigma')} | {text(row, 'cv_mean')} ± "
                   f"{text(row, 'cv_mean_error', 3)} | {text(row, 'cv_sigma')} | {text(row, 'model_mean')} | "
                   f"{text(row, 'model_sigma')} | {text(row, 'mean_check')} | {checked} | "
                   f"{text(row, 'mean_playback')} | {views_report.short(row['mean'])} |")
    out.append("")
    out += pair_section(rows)
    out += tail_section(rows)

    left = [row for row in rows if row["mean"] != "written"]
    out.append("## Left out of the mean view\n")
    if not left:
        out.append("No table was left out.\n")
    for row in left:
        out.append(f"- {views_report.where(row)}: {row['mean'][len('left out: '):]}")
    out.append("")
    written = [row for row in rows if row["mean"] == "written"]
    if written:
        for key, label in (("mean_check", "mean check"), ("mean_playback", "mean play-back")):
            row = views_report.worst(written, key)
            if row:
                out.append(f"The worst {label} of a table that passed its checks is {row[key]:.2f} of the bound "
                           f"({views_report.where(row)}).")
        out.append(f"{len(written)} of {len(rows)} mean tables passed their checks, and the mean libraries hold "
                   f"{len(views_report.held(rows, 'mean'))} of them.\n")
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
