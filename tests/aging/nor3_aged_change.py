#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "hand"))
from nor2_late_slews import CheckError, read_text, table_entry  # noqa: E402

CELL = "NOR3xp33_ASAP7_75t_L"
FLAVOUR, CORNER = "L", "tt_0p70v_25c"
SLEW, LOAD = 20.0, 2.88  # library units, ps and fF
RELATED = ("A", "B", "C")
RATIO = 4.0  # the rise change must exceed this multiple of the fall change's size


# NBTI slows the pull-up of NOR3, so its rise delay must grow and its fall delay hardly move.
# A shift put on the NMOS instead moves the fall delay and leaves the rise delay.
def judge(related, rise, fall):
    if rise > 0 and rise > RATIO * abs(fall):
        return True, f"{related}: rise change {rise:+.3f} ps, fall change {fall:+.3f} ps: pass"
    return False, (f"aging: miss: {CELL} {related} to Y at ({SLEW:g} ps, {LOAD:g} fF): rise change {rise:+.3f} ps "
                   f"is not positive and more than {RATIO:g} times the fall change {fall:+.3f} ps")


def changes(build):
    fresh = read_text(os.path.join(build, "lib", FLAVOUR, "typical", CORNER + ".lib"))
    aged = read_text(os.path.join(build, "lib", FLAVOUR, "aged_typical", CORNER + ".lib"))
    found = []
    for related in RELATED:
        values = {}
        for table in ("cell_rise", "cell_fall"):
            before = table_entry(fresh, CELL, "Y", related, table, SLEW, LOAD)
            after = table_entry(aged, CELL, "Y", related, table, SLEW, LOAD)
            if before is None or after is None:
                raise CheckError(f"no {table} of {CELL} {related} to Y in the fresh or the aged typical library")
            values[table] = after - before
        found.append((related, values["cell_rise"], values["cell_fall"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="The aged change of NOR3xp33 (L) rise and fall at one point.")
    parser.add_argument("--build", default="build")
    options = parser.parse_args(argv)
    try:
        found = changes(options.build)
    except CheckError as error:
        print(f"aging: miss: {error}")
        return 1
    passed = True
    for related, rise, fall in found:
        ok, line = judge(related, rise, fall)
        print(line)
        passed &= ok
    print("aging: pass" if passed else "aging: miss")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
