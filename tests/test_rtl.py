"""RTL testbenches under Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise RuntimeError(f"kit model {model} is missing")
    return models


def run_bench(top, sources, workdir, parameters=None):
    """Compile and run one testbench, and return its output."""
    binary = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(binary)]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(source) for source in sources]
    print(f"compiling {top} {parameters or ''}", file=sys.stderr)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"{top} did not compile:\n{compiled.stderr}")
    print(f"running {top}", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"{top} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def verdict(output, top):
    """True for a clean pass, False for a reported failure, and an error for anything else."""
    passed = re.search(rf"^PASS {top}\b", output, re.MULTILINE) is not None
    failed = re.search(r"^FAIL\b|\bERROR\b|\berror\b", output, re.MULTILINE) is not None
    if passed == failed:
        raise RuntimeError(f"{top} gave no single verdict:\n{output[-2000:]}")
    return passed


FAULTS = ROOT / "tests" / "faults"


def bench_sources(top, root=ROOT):
    rtl = root / "rtl"
    benches = root / "tests" / "rtl"
    if top == "decode_tb":
        return [benches / "decode_tb.sv", rtl / "tof_decode.sv"]
    return [benches / f"{top}.sv", rtl / "pixel_logic.sv", rtl / "tof_decode.sv", *kit_models()]


def patched_copy(patch, workdir):
    """Copy the RTL and its testbenches into workdir and apply a planted fault there."""
    copy = workdir / "copy"
    shutil.copytree(RTL, copy / "rtl")
    shutil.copytree(BENCHES, copy / "tests" / "rtl")
    print(f"applying {patch.name}", file=sys.stderr)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(patch)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        raise RuntimeError(f"{patch.name} did not apply:\n{applied.stdout}{applied.stderr}")
    return copy


PLANTED = {
    "decode_tb": "decode_coarse_step.patch",
    "pixel_tb": "capture_unqualified.patch",
    "reset_tb": "hit_without_reset.patch",
}


@pytest.mark.parametrize("top", sorted(PLANTED))
def test_bench_passes(top, tmp_path):
    output = run_bench(top, bench_sources(top), tmp_path)
    assert verdict(output, top), output[-2000:]


# STOP to tap 1 through the rising-edge delay ahead of the line: shorter than
# a CLKF period, and longer than one
@pytest.mark.parametrize("tap1_delay", [1.2, 3.0])
def test_pixel_bench_at_line_delays(tap1_delay, tmp_path):
    output = run_bench("pixel_tb", bench_sources("pixel_tb"), tmp_path, {"TAP1_DELAY": tap1_delay})
    assert f"STOP to tap 1: {tap1_delay:.2f} ns" in output
    assert verdict(output, "pixel_tb"), output[-2000:]


@pytest.mark.parametrize("top", sorted(PLANTED))
def test_planted_fault_fails(top, tmp_path):
    copy = patched_copy(FAULTS / PLANTED[top], tmp_path)
    output = run_bench(top, bench_sources(top, copy), tmp_path)
    assert not verdict(output, top), output[-2000:]


def test_planted_faults_say_so():
    for name in PLANTED.values():
        first = (FAULTS / name).read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug"), name


def test_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text("--- a/rtl/tof_decode.sv\n+++ b/rtl/tof_decode.sv\n@@ -1,1 +1,1 @@\n-no such line\n+other line\n")
    with pytest.raises(RuntimeError):
        patched_copy(patch, tmp_path)


def test_verdict_needs_a_line():
    with pytest.raises(RuntimeError):
        verdict("sweep of stop times\n", "pixel_tb")
    with pytest.raises(RuntimeError):
        verdict("PASS pixel_tb frames=1\nFAIL TOF 3, expected 4\n", "pixel_tb")
    assert verdict("PASS pixel_tb frames=1\n", "pixel_tb")
    assert not verdict("FAIL pixel_tb failures=1\n", "pixel_tb")
