#!/usr/bin/env python3
"""Sumskew decoder and model testbenches under Icarus"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [ROOT / "logic" / "decoder.sv", ROOT / "model" / "sumskew.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "model_ideal.params"

# Testbench, top module and figure of each bench
BENCHES = {
    "failures": (ROOT / "logic" / "decoder_tb.sv", "decoder_tb", "failures"),
    "reset": (ROOT / "logic" / "reset_tb.sv", "reset_tb", "unknown_after_reset"),
}

MINUTES = 5
TRIPPED = re.compile(r"^\s*(fatal|error|vvp error|internal error|sorry)\b|\b(error|sorry):", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def log(text):
    print(f"logic_bench: {text}", file=sys.stderr, flush=True)


def figure(text, name):
    """The count on the last line of a testbench's output, which must read 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"the testbench printed nothing, not even '{name} = N'")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not found:
        raise BenchError(f"the last line is '{lines[-1][:80]}', not '{name} = N'")
    return int(found[1])


def tripped(text):
    """Lines where the simulator reports an error or a $fatal."""
    return [line.strip() for line in text.splitlines() if TRIPPED.search(line)]


def run_tool(argv, output, folder):
    """Run a tool with its output in a file, and return its exit code and output."""
    try:
        with open(output, "w") as stream:
            code = subprocess.run(argv, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=MINUTES * 60).returncode
    except FileNotFoundError:
        raise BenchError(f"{argv[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(argv[0]).name} had not finished after {MINUTES} minutes; see {output}") from None
    return code, output.read_text(errors="replace")


def run(bench, folder):
    """Compile and run one testbench in the folder, and return its figure."""
    source, top, name = BENCHES[bench]
    sources = DESIGN + [source]
    if missing := [str(path) for path in sources + [PARAMETERS] if not path.is_file()]:
        raise BenchError(f"missing {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)

    # Compile
    log(f"compiling {top}")
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    code, text = run_tool(["iverilog", "-g2012", "-s", top, "-o", str(program), *map(str, sources)],
                          folder / f"{top}.compile.log", folder)
    if code or tripped(text) or not program.is_file():
        raise BenchError(f"iverilog exit {code}: {(tripped(text) or text.splitlines() or ['no output'])[0]}")

    # Simulate
    log(f"running {top}")
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    code, text = run_tool(["vvp", "-n", str(program), f"+sumskew_parameters={PARAMETERS}"], folder / f"{top}.log", folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log(f"{top} took {time.monotonic() - start:.2f} s wall and {cpu:.2f} s CPU; its log is {folder / (top + '.log')}")
    if code or tripped(text):
        raise BenchError(f"vvp exit {code}: {(tripped(text) or ['no error line'])[0]}")
    return figure(text, name)


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in list(BENCHES) + ["all"]:
        sys.exit(f"usage: logic_bench.py {'|'.join(BENCHES)}|all [FOLDER]")
    if len(arguments) == 2:
        folder = Path(arguments[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        sys.exit("logic_bench: give a folder, or run under signoff, which sets SIGNOFF_DIR")
    benches = list(BENCHES) if arguments[0] == "all" else arguments[:1]
    try:
        values = [(BENCHES[bench][2], run(bench, folder.resolve())) for bench in benches]
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")
    for name, value in values:
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
