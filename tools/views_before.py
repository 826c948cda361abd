#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

CORNERS = {"L": ["tt_0p70v_25c", "ff_0p77v_0c", "ss_0p63v_100c", "tt_0p285v_25c"],
           "R": ["tt_0p70v_25c", "ff_0p77v_0c", "ss_0p63v_100c", "tt_0p335v_25c"]}
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SIDES = ("early", "late", "mean")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PENDING = "signoff/pending"
CELLS = "cells/ci.txt"
ROW = re.compile(r"project:views:([^/\s]+)/(\S+)\s+.*? at (\w+) \(build/report/views\.tsv\): (.+)")
ITEM = re.compile(r"(early|late|mean) (.+? (?:" + "|".join(KINDS) + r")) \((.+)\)")


# SOURCES
# Files as stored at a commit, or under a folder laid out like the repository.
class Source:
    def __init__(self, commit, tree=None):
        self.commit, self.tree = commit, tree

    def name(self, path):
        return os.path.join(self.tree, path) if self.tree else f"{self.commit}:{path}"

    def read(self, path):
        if self.tree:
            with open(os.path.join(self.tree, path)) as handle:
                return handle.read()
        return self.git("show", f"{self.commit}:{path}")

    def listing(self, folder):
        if self.tree:
            full = os.path.join(self.tree, folder)
            return sorted(f"{folder}/{entry}" for entry in os.listdir(full)) if os.path.isdir(full) else []
        return sorted(self.git("ls-tree", "--name-only", self.commit, folder + "/").split())

    def git(self, *arguments):
        done = subprocess.run(["git", "-C", ROOT, *arguments], capture_output=True, text=True)
        if done.returncode:
            raise ValueError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
        return done.stdout


# SAMPLE CELLS
def read_cells(source):
    cells = []
    for line, text in enumerate(source.read(CELLS).splitlines(), start=1):
        cell = text.split("#")[0].strip()
        if not cell:
            continue
        flavour = cell.rsplit("_", 1)[-1]
        if flavour not in CORNERS:
            raise ValueError(f"{source.name(CELLS)}:{line}: {cell} is of no CI flavour")
        if any(cell == known for known, _ in cells):
            raise ValueError(f"{source.name(CELLS)}:{line}: {cell} stands twice")
        cells.append((cell, flavour))
    if not cells:
        raise ValueError(f"{source.name(CELLS)}: no cell")
    return cells


# LIBERTY TABLES
# Table names as racorr char gives them: pin, related pin, the when condition in parentheses
# where the group has one, and the table kind.
def library_tables(text, name):
    tables, stack = {}, []
    for line, raw in enumerate(text.splitlines(), start=1):
        opened = re.fullmatch(r'\s*(\w+)\s*\(\s*"?([^)"]*)"?\s*\)\s*\{\s*', raw)
        attribute = re.fullmatch(r'\s*(\w+)\s*:\s*"?([^";]*)"?\s*;\s*', raw)
        if opened:
            stack.append({"group": opened.group(1), "name": opened.group(2).strip(), "kinds": []})
            if opened.group(1) in KINDS and len(stack) > 1 and stack[-2]["group"] == "timing":
                stack[-2]["kinds"].append(opened.group(1))
        elif raw.strip() == "}":
            if not stack:
                raise ValueError(f"{name}:{line}: a brace closes no group")
            group = stack.pop()
            if group["group"] == "timing":
                cell = next((frame["name"] for frame in stack if frame["group"] == "cell"), None)
                pin = next((frame["name"] for frame in reversed(stack) if frame["group"] == "pin"), None)
                if not cell or not pin or "related_pin" not in group:
                    raise ValueError(f"{name}:{line}: a timing group outside a cell and pin or without related_pin")
                when = f" ({group['when']})" if group.get("when") else ""
                for kind in group["kinds"]:
                    table = f"{pin} {group['related_pin']}{when} {kind}"
                    if table in tables.setdefault(cell, []):
                        raise ValueError(f"{name}:{line}: {cell} holds {table} twice")
                    tables[cell].append(table)
        elif "{" in raw or "}" in raw:
            raise ValueError(f"{name}:{line}: cannot read this line")
        elif attribute and stack and attribute.group(1) in ("related_pin", "when"):
            stack[-1][attribute.group(1)] = attribute.group(2).strip()
    if stack:
        raise ValueError(f"{name}: group {stack[-1]['group']} ({stack[-1]['name']}) is not closed")
    return tables


def cell_tables(source, cells):
    found = {}
    for flavour in sorted({flavour for _, flavour in cells}):
        folder = f"doc/samples/{flavour}/typical"
        for path in [entry for entry in source.listing(folder) if entry.endswith(".lib")]:
            for cell, tables in library_tables(source.read(path), source.name(path)).items():
                if cell in found and found[cell][0] != tables:
                    raise ValueError(f"{source.name(path)}: the tables of {cell} differ from those in {found[cell][1]}")
                found.setdefault(cell, (tables, source.name(path)))
    for cell, flavour in cells:
        if cell not in found:
            raise ValueError(f"no library under doc/samples/{flavour}/typical holds {cell}")
    return {cell: tables for cell, (tables, _) in found.items()}


# PENDING ROWS
def left_out(source, cells, tables):
    flavours = dict(cells)
    found, runs = {}, []
    for line, text in enumerate(source.read(PENDING).splitlines(), start=1):
        if not text.startswith("project:views:"):
            continue
        where = f"{source.name(PENDING)}:{line}"
        match = ROW.fullmatch(text.rstrip())
        if not match:
            raise ValueError(f"{where}: cannot read this row")
        cell, corner, run, items = match.groups()
        if cell not in flavours:
            raise ValueError(f"{where}: {cell} is not in the CI sample")
        if corner not in CORNERS[flavours[cell]]:
            raise ValueError(f"{where}: {corner} is not a CI corner of {cell}")
        if (cell, corner) in found:
            raise ValueError(f"{where}: {cell}/{corner} stands twice")
        if run not in runs:
            runs.append(run)
        entries = set()
        for item in items.split("; "):
            parsed = ITEM.fullmatch(item)
            if not parsed:
                raise ValueError(f"{where}: cannot read '{item}'")
            side, arc = parsed.group(1), parsed.group(2)
            if arc not in tables[cell]:
                raise ValueError(f"{where}: {cell} has no table {arc}")
            if (side, arc) in entries:
                raise ValueError(f"{where}: {side} {arc} stands twice")
            entries.add((side, arc))
        found[(cell, corner)] = entries
    return found, runs


# COUNTS
# A timing group with any table left out of a view is left out of that view's library whole, so a
# table is counted as written only where every table of its group is.
def group_of(table):
    return table.rsplit(" ", 1)[0]


def count_rows(source):
    cells = read_cells(source)
    tables = cell_tables(source, cells)
    pending, runs = left_out(source, cells, tables)
    rows = []
    for flavour in CORNERS:
        for cell in [cell for cell, own in cells if own == flavour]:
            for corner in CORNERS[flavour]:
                entries = pending.get((cell, corner), set())
                total = len(tables[cell])
                counts = []
                for side in SIDES:
                    groups = {group_of(arc) for own, arc in entries if own == side}
                    out = sum(1 for table in tables[cell] if group_of(table) in groups)
                    counts += [total - out, out]
                rows.append([flavour, cell, corner, total] + counts)
    return rows, runs


def render(source, rows, runs):
    command = f"tools/views_before.py --commit {source.commit}" + (f" --tree {source.tree}" if source.tree else "")
    lines = [f"# {command}: tables of the CI sample that the written libraries hold and leave out at that commit, from the project:views: rows "
             f"of {PENDING} (written from the CI sample run at {', '.join(runs) or 'none'}), {CELLS} and "
             f"doc/samples/<flavour>/typical/*.lib",
             "flavour\tcell\tcorner\ttables\tearly_written\tearly_left_out\tlate_written\tlate_left_out\t"
             "mean_written\tmean_left_out"]
    lines += ["\t".join(str(field) for field in row) for row in rows]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Early, late and mean tables of the CI sample that the written "
                                                 "libraries hold and leave out at a commit, from its pending rows.")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--tree", help="read the files under this folder instead of the commit")
    arguments = parser.parse_args()
    source = Source(arguments.commit, arguments.tree)
    try:
        rows, runs = count_rows(source)
    except (OSError, ValueError) as error:
        print(f"views before: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(source, rows, runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
