"""RTL testbenches under Icarus."""

import os
import re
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


def run_bench(top, sources, workdir, defines=()):
    """Compile and run one testbench, and return its output."""
    binary = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(binary)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    print(f"compiling {top} {' '.join(defines)}", file=sys.stderr)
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


BENCH_SOURCES = {
    "pixel_tb": lambda: [BENCHES / "pixel_tb.sv", RTL / "pixel_logic.sv", RTL / "tof_decode.sv", *kit_models()],
    "decode_tb": lambda: [BENCHES / "decode_tb.sv", RTL / "tof_decode.sv"],
    "reset_tb": lambda: [BENCHES / "reset_tb.sv", RTL / "pixel_logic.sv", RTL / "tof_decode.sv", *kit_models()],
}

PLANTS = {
    "pixel_tb": "PLANT_EXPECT_OFFSET=1",
    "decode_tb": "PLANT_EXPECT_OFFSET=1",
    "reset_tb": "PLANT_NO_RESET",
}


@pytest.mark.parametrize("top", sorted(BENCH_SOURCES))
def test_bench_passes(top, tmp_path):
    output = run_bench(top, BENCH_SOURCES[top](), tmp_path)
    assert verdict(output, top), output[-2000:]


@pytest.mark.parametrize("top", sorted(PLANTS))
def test_planted_fault_fails(top, tmp_path):
    output = run_bench(top, BENCH_SOURCES[top](), tmp_path, defines=[PLANTS[top]])
    assert not verdict(output, top), output[-2000:]


def test_verdict_needs_a_line():
    with pytest.raises(RuntimeError):
        verdict("sweep of stop times\n", "pixel_tb")
    with pytest.raises(RuntimeError):
        verdict("PASS pixel_tb frames=1\nFAIL TOF 3, expected 4\n", "pixel_tb")
    assert verdict("PASS pixel_tb frames=1\n", "pixel_tb")
    assert not verdict("FAIL pixel_tb failures=1\n", "pixel_tb")
