#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tuner_tb.py -- tuner testbench on the RTL in Icarus
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = RTL / "tuner_tb.sv"
FAILURES = "tuner_failures"
RUN_SECONDS = 600
PRINTED_FAILURES = 50


class LogicError(RuntimeError):
    """A logic simulation that failed to build or run, or printed no verdict."""


def run_folder(name):
    """$SIGNOFF_DIR inside signoff, else a folder of its own under build/rtl."""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "rtl" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")


def compile_bench(folder, sources, defines=(), includes=()):
    """iverilog on the testbench and sources; returns the vvp image."""
    tools()
    image = folder / "tuner_tb.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), *(f"-D{name}" for name in defines),
               *(f"-I{path}" for path in includes), str(TESTBENCH), *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:600]}")
    return image


def simulate(folder, image):
    """vvp on the image; returns its printout, kept in vvp.log."""
    try:
        done = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"vvp gave no result in {RUN_SECONDS} s") from error
    text = done.stdout + done.stderr
    (folder / "vvp.log").write_text(text)
    if done.returncode != 0:
        raise LogicError(f"vvp exited with {done.returncode}; see {folder / 'vvp.log'}")
    return text


def failures(text, name=FAILURES):
    """The testbench's failure count; a missing, repeated or garbled line raises."""
    lines = [line for line in text.splitlines() if line.startswith(name)]
    if len(lines) != 1:
        raise LogicError(f"the testbench printed {len(lines)} lines of {name}, not one")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)\s*", lines[0])
    if found is None:
        raise LogicError(f"unreadable line: {lines[0]!r}")
    return int(found.group(1))


def report(text, name):
    """The run length and the first failed checks, then the figure."""
    count = failures(text)
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    for line in text.splitlines():
        if line.startswith("longest run"):
            print(line)
    for line in failed[:PRINTED_FAILURES]:
        print(line)
    if len(failed) > PRINTED_FAILURES:
        print(f"{len(failed) - PRINTED_FAILURES} more failed checks in vvp.log")
    print(f"{name} = {count}")
    return count


def main():
    try:
        folder = run_folder("tuner_tb")
        image = compile_bench(folder, [RTL / "tuner.sv"])
        report(simulate(folder, image), FAILURES)
    except LogicError as error:
        sys.stdout.flush()
        print(f"tuner_tb: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
