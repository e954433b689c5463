"""Builds and runs the sequencer's Icarus benches and prints their figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/olatap_seq.sv"
INCLUDES = "bench/sequencer"
BENCHES = {
    "sequencer_tb": (["bench/sequencer/sequencer_model.sv", "bench/sequencer/sequencer_tb.sv"], ["checks", "failures"]),
    "reset_tb": (["bench/sequencer/sequencer_model.sv", "bench/sequencer/reset_tb.sv"], ["reset_checks", "reset_failures", "reset_unknowns"]),
}
FIGURE = re.compile(r"(\w+) = (.*)")


class BenchError(Exception):
    pass


def figures(text, names):
    """The named figures of a bench's output, each a whole number on a line of its own."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled figure line: {line.strip()}")
        values[name] = int(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    return values


def run(bench, sources, folder):
    binary = folder / f"{bench}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", INCLUDES, "-o", str(binary), "-s", bench, *sources, RTL],
                           capture_output=True, text=True)
    sys.stderr.write(build.stderr)
    if build.returncode != 0:
        raise BenchError(f"{bench} does not compile")

    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench} stopped with exit code {result.returncode}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sequencer"))
    folder.mkdir(parents=True, exist_ok=True)

    values = {}
    try:
        for bench, (sources, names) in BENCHES.items():
            output = run(bench, sources, folder)
            values.update(figures(output, names))
            for line in output.splitlines():
                if not FIGURE.fullmatch(line.strip()):
                    print(line)
    except (BenchError, OSError) as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1

    totals = {
        "failures": values["failures"] + values["reset_failures"],
        "checks": values["checks"] + values["reset_checks"],
        "reset_unknowns": values["reset_unknowns"],
        "reset_failures": values["reset_failures"],
    }
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
