"""Decode of captured pixel frames through the tof_decode RTL."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECODER = ROOT / "rtl" / "tof_decode.sv"
DRIVER = ROOT / "benches" / "tof_decode_driver.sv"

FIELDS = {"A": 1 << 14, "B": 1 << 14, "PH": 2, "QCAP": 1 << 10, "HIT": 2}
LINE = re.compile(r"^frame (\d+) TOF (\S+) ERR (\S+) READY (\S+) cycles (\d+)$")


def _frame_line(index, frame):
    values = []
    for name, limit in FIELDS.items():
        if name not in frame:
            raise ValueError(f"frame {index} has no {name}")
        value = frame[name]
        if isinstance(value, bool) or not isinstance(value, int):
            raise TypeError(f"frame {index} {name} is not an integer: {value!r}")
        if not 0 <= value < limit:
            raise ValueError(f"frame {index} {name} = {value} is out of range")
        values.append(str(value))
    return " ".join(values)


def _number(text, what):
    if not text.isdigit():
        raise RuntimeError(f"{what} is unknown or garbled: {text}")
    return int(text)


def parse(output, count):
    """Return TOF, ERR and READY for each of count frames from the driver's output."""
    results = {}
    done = None
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("error"):
            raise RuntimeError(f"decoder driver: {line}")
        if line.startswith("done "):
            done = _number(line[5:], "frame count")
            continue
        match = LINE.match(line)
        if not match:
            continue
        index = int(match.group(1))
        tof = _number(match.group(2), f"frame {index} TOF")
        err = _number(match.group(3), f"frame {index} ERR")
        ready = _number(match.group(4), f"frame {index} READY")
        if ready != 1:
            raise RuntimeError(f"frame {index}: READY never rose")
        if err > 1 or tof >= 1 << 18:
            raise RuntimeError(f"frame {index}: TOF {tof} ERR {err} out of range")
        results[index] = {"TOF": tof, "ERR": err, "READY": ready}
    if done != count or sorted(results) != list(range(count)):
        raise RuntimeError(f"decoder driver gave {len(results)} of {count} frames (done {done})")
    return [results[index] for index in range(count)]


def decode(frames, workdir):
    """Run tof_decode on captured frames and return a dict of TOF, ERR and READY for each."""
    frames = list(frames)
    if not frames:
        raise ValueError("no frames to decode")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    frame_file = workdir / "frames.txt"
    frame_file.write_text("".join(_frame_line(i, frame) + "\n" for i, frame in enumerate(frames)))

    print(f"decode: compiling {DECODER.name}", file=sys.stderr)
    binary = workdir / "tof_decode_driver.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "tof_decode_driver", "-o", str(binary), str(DRIVER), str(DECODER)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"tof_decode did not compile:\n{compiled.stderr}")

    print(f"decode: running {len(frames)} frames", file=sys.stderr)
    run = subprocess.run(["vvp", "-n", str(binary), f"+frames={frame_file}"],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    results = parse(run.stdout, len(frames))
    print(f"decode: {len(results)} frames decoded", file=sys.stderr)
    return results
