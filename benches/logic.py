#!/usr/bin/env python3
"""Logic bench: pixel_logic and tof_decode inside the timed model in Icarus, with a reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = 11
TIMEOUT = 900

RESULT = re.compile(r"^result (\d+) frames (\d+) failures (\d+) case (.+)$")


class BenchError(Exception):
    pass


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit model {model} is missing")
    return models


def simulate(top, folder, root=ROOT):
    """Compile and run one testbench on the RTL under root, and return its output."""
    sources = [BENCHES / f"{top}.sv", ROOT / "model" / "pixel_model.sv", root / "rtl" / "pixel_logic.sv",
               root / "rtl" / "tof_decode.sv", *kit_models()]
    binary = folder / f"{top}.vvp"
    print(f"logic: compiling {top}", flush=True)
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-I", str(ROOT / "model"), "-s", top,
                                   "-o", str(binary), *map(str, sources)],
                                  capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run iverilog: {error}") from error
    if compiled.returncode != 0:
        raise BenchError(f"{top} did not compile:\n{compiled.stdout}{compiled.stderr}")

    print(f"logic: running {top}", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run vvp: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{top} ran past {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{top} exited with {result.returncode}:\n{output[-2000:]}")
    return output


def count(output, label):
    """The single count printed after label."""
    found = re.findall(rf"^{label} (\S+)$", output, re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit():
        raise BenchError(f"no single count for '{label}': {found}")
    return int(found[0])


def parse_cases(output):
    """Frames and failures of every case of the logic bench, in order."""
    cases = []
    for line in output.splitlines():
        if line.startswith("result "):
            match = RESULT.match(line)
            if not match:
                raise BenchError(f"unparsed result line: {line!r}")
            cases.append((match.group(4), int(match.group(2)), int(match.group(3))))
    if len(cases) != CASES:
        raise BenchError(f"{len(cases)} case results, expected {CASES}")
    for name, frames, _ in cases:
        if frames == 0:
            raise BenchError(f"case {name} ran no frame")
    return cases


def run(folder, root=ROOT):
    """Run both testbenches and return the two figures."""
    folder.mkdir(parents=True, exist_ok=True)

    bench = simulate("logic_tb", folder, root)
    cases = parse_cases(bench)
    failures = count(bench, "bench failures")
    decodes = count(bench, "decodes")
    frames = sum(case[1] for case in cases)
    if failures != sum(case[2] for case in cases):
        raise BenchError("the case failures do not add up to the bench failures")
    if decodes != frames:
        raise BenchError(f"{decodes} decodes for {frames} frames")
    for name, case_frames, case_failures in cases:
        print(f"logic: case {name}: {case_frames} frames, {case_failures} failures", flush=True)

    reset = simulate("logic_reset_tb", folder, root)
    unknowns = count(reset, "reset unknowns")
    wrong = count(reset, "reset wrong values")
    print(f"logic: reset test: {unknowns} unknown output bits, {wrong} checks off the reset values",
          flush=True)
    return failures + wrong, unknowns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    try:
        failures, unknowns = run(folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"bench_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
