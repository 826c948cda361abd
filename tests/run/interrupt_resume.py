#!/usr/bin/env python3
import argparse
import os
import re
import signal
import subprocess
import sys
import tempfile
import time

CELLS = "INVx1_ASAP7_75t_R\n"
# The pool runs the costliest corner first: tt_0p335v_25c, then the two short ones, so a stop
# right after the first pair finishes lands in the second.
CORNERS = "tt_0p335v_25c,tt_0p70v_25c,ff_0p77v_0c"
POLL = 0.2        # s between looks at a run's output
LIMIT = 600       # looks at the output before a wait gives up (120 s)


class CheckError(Exception):
    pass


def command(racorr, folder, corners=CORNERS):
    return [racorr, "char", "--cells", os.path.join(folder, "cells.txt"), "--flavours", "R", "--corners", corners,
            "--views", "typical", "--jobs", "1", "--build", os.path.join(folder, "build")]


def start(arguments, log):
    return subprocess.Popen(arguments, stdout=open(log, "w"), stderr=subprocess.STDOUT)


def text_of(path):
    with open(path) as handle:
        return handle.read()


def wait_for(process, log, pattern):
    for _ in range(LIMIT):
        if re.search(pattern, text_of(log), re.M):
            return
        if process.poll() is not None:
            raise CheckError(f"the run ended with {process.returncode} before printing {pattern!r}:\n{text_of(log)}")
        time.sleep(POLL)
    raise CheckError(f"no {pattern!r} after {LIMIT * POLL:.0f} s:\n{text_of(log)}")


def finish(process, log):
    try:
        code = process.wait(timeout=LIMIT * POLL)
    except subprocess.TimeoutExpired:
        process.kill()
        raise CheckError(f"the run did not end:\n{text_of(log)}")
    return code, text_of(log)


def expect(condition, what, output):
    if not condition:
        raise CheckError(f"{what}:\n{output}")
    print(f"pass: {what}")


def run(racorr, folder):
    with open(os.path.join(folder, "cells.txt"), "w") as handle:
        handle.write(CELLS)
    build = os.path.join(folder, "build")

    # A second run on the folder is refused at once, naming the first one's process.
    first_log = os.path.join(folder, "first.txt")
    first = start(command(racorr, folder), first_log)
    lock = os.path.join(build, ".racorr.lock")
    for _ in range(LIMIT):
        if os.path.exists(lock) and text_of(lock).startswith(f"{first.pid} "):
            break
        time.sleep(POLL)
    else:
        raise CheckError(f"the first run took no lock in {LIMIT * POLL:.0f} s:\n{text_of(first_log)}")
    second = subprocess.run(command(racorr, folder), capture_output=True, text=True, timeout=60)
    refusal = second.stdout + second.stderr
    expect(second.returncode != 0 and f"is in use by process {first.pid}" in refusal,
           "a second run on the same build folder is refused naming the first", refusal)

    # A stop ends the run with 130 and says how much it finished.
    wait_for(first, first_log, r"^\[1 of 3\] ")
    first.send_signal(signal.SIGINT)
    code, output = finish(first, first_log)
    expect(code == 130, "the stopped run exits with 130", output)
    expect("interrupted: 1 of 3 pairs finished, the same command resumes" in output,
           "the stopped run says how many pairs finished and that the same command resumes", output)
    expect("[2 of 3]" not in output and "tt_0p70v_25c: written" not in output,
           "the pair cut short is neither finished nor written", output)

    # The same command takes the finished pair from the cache and does the rest.
    resumed = subprocess.run(command(racorr, folder), capture_output=True, text=True, timeout=600)
    output = resumed.stdout + resumed.stderr
    expect(resumed.returncode == 0, "the same command ends the run", output)
    expect(re.search(r"\] INVx1_ASAP7_75t_R tt_0p335v_25c: finished in .* \(\d+ sessions from the cache\)", output)
           is not None, "the resumed run takes the finished pair from the cache", output)
    expect("summary: 3 cell and corner pairs, 3 finished and written, 0 finished and left out, 0 not finished; "
           "1 taken whole from the cache" in output,
           "the resumed run ends with its summary", output)

    # A later run on fewer corners keeps the rows and corners of the earlier ones.
    later = subprocess.run(command(racorr, folder, "ff_0p77v_0c"), capture_output=True, text=True, timeout=600)
    output = later.stdout + later.stderr
    expect(later.returncode == 0, "a run on one corner ends", output)
    table = text_of(os.path.join(build, "report", "char.tsv"))
    corners = text_of(os.path.join(build, "signoff", "corners_R.toml"))
    expect(all(f"INVx1_ASAP7_75t_R\t{corner}\twritten" in table for corner in CORNERS.split(",")),
           "char.tsv keeps the rows of the corners the later run left out", table)
    expect(all(f'name = "{corner}"' in corners for corner in CORNERS.split(",")),
           "corners_R.toml keeps the corners the later run left out", corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two runs on one build folder, a stop, a resume and a smaller run.")
    parser.add_argument("--racorr", default="build/cmake/racorr")
    parser.add_argument("--scratch", help="folder of the runs (default: a new temporary folder)")
    options = parser.parse_args(argv)
    folder = options.scratch or tempfile.mkdtemp(prefix="racorr_interrupt_")
    started = time.monotonic()
    try:
        run(os.path.abspath(options.racorr), folder)
    except (CheckError, OSError, subprocess.SubprocessError) as error:
        print(f"FAIL: {error}")
        return 1
    print(f"PASS: run integrity in {time.monotonic() - started:.0f} s ({folder})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
