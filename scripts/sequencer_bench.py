#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = "build/rtl/sequencer.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

SOURCES = {
    "rtl": ([], ["rtl/sequencer.sv"]),
    "netlist": (
        ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"],
        [str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v"), NETLIST],
    ),
}
SUMMARIES = {
    "sequencer_tb": r"(\d+) checks, (\d+) failures",
    "sequencer_reset_tb": r"(\d+) samples, (\d+) unknown outputs",
}


class BenchError(Exception):
    pass


def parse(path, bench):
    """The count on a bench's summary line, from a log that reaches the bench's end marker."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no log from {bench}: {error}")
    if f"{bench}: end" not in lines:
        raise BenchError(f"{bench} did not reach its end ({path})")
    summaries = [re.fullmatch(f"{bench}: {SUMMARIES[bench]}", line) for line in lines]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise BenchError(f"{bench} printed {len(summaries)} summary lines ({path})")
    samples, count = (int(group) for group in summaries[0].groups())
    if samples == 0:
        raise BenchError(f"{bench} checked nothing ({path})")
    return count


def simulate(folder, bench, source):
    defines, files = SOURCES[source]
    compiled = folder / f"{bench}_{source}.vvp"
    log = folder / f"{bench}_{source}.log"
    command = ["iverilog", "-g2012", *defines, "-o", str(compiled), f"tb/{bench}.sv", *files]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{bench} on the {source} does not compile:\n{result.stderr}")
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(compiled)], cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {bench} ({log})")
    count = parse(log, bench)
    print(f"{bench} on the {source}: {count} ({log})", file=sys.stderr)
    return count


def main():
    for tool in ("iverilog", "vvp", "make"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sequencer_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    # the netlist follows the RTL
    if subprocess.run(["make", "-s", NETLIST], cwd=ROOT).returncode != 0:
        raise BenchError(f"{NETLIST} does not build")

    failures = sum(simulate(folder, "sequencer_tb", source) for source in SOURCES)
    unknowns = sum(simulate(folder, "sequencer_reset_tb", source) for source in SOURCES)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        sys.exit(1)
