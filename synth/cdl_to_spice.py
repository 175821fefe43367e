#!/usr/bin/env python3
"""Subcircuit for ngspice from the OpenROAD CDL of pixel_logic."""

import re
import sys
from pathlib import Path


def bus(name, high, low):
    step = -1 if high >= low else 1
    return [f"{name}[{i}]" for i in range(high, low + step, step)]


PORTS = (
    ["CLKF", "CLKC", "EN", "RST_N"]
    + bus("TRIM", 4, 0)
    + bus("Q", 10, 1)
    + ["STOP"]
    + bus("TUNE", 30, 0)
    + ["ARM", "SCLK"]
    + bus("A", 13, 0)
    + bus("B", 13, 0)
    + ["PH"]
    + bus("QCAP", 10, 1)
    + ["HIT"]
)
SUPPLIES = ["VPWR", "VGND"]
CELL_PREFIX = "sky130_fd_sc_hd__"
WIRE_PER_PIN = 1e-15


def logical_lines(text):
    """Join CDL continuation lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# Filler and tap cells hold no devices
PHYSICAL_ONLY = re.compile(r"^sky130_fd_sc_hd__(fill|tapvpwrvgnd)_\d+$")


def spef_caps(text):
    """Total capacitance to ground in farads of every net of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|F)\s*$", text, re.MULTILINE)
    if not unit:
        raise ValueError("SPEF has no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}[unit.group(2)]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text,
                        re.MULTILINE | re.DOTALL)
    if section:
        for line in section.group(1).splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0].startswith("*"):
                names[fields[0]] = fields[1]
    caps = {}
    for name, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE):
        net = names.get(name, name).replace("\\", "")
        if net in caps:
            raise ValueError(f"net {net} is given twice in the SPEF")
        caps[net] = float(value) * scale
    if not caps:
        raise ValueError("SPEF has no *D_NET section")
    return caps


def convert(text, top="pixel_logic", source="rtl/pixel_logic.sv", wire_per_pin=WIRE_PER_PIN, net_caps=None,
            generator="synth/netlist.sh (yosys, OpenROAD write_cdl)", supplies=None):
    """Return the ngspice subcircuit text and the sorted list of kit cells.

    Every net gets a wire load: the capacitance in net_caps where it is given (which must then
    name every net), otherwise wire_per_pin for each pin on it. supplies renames the netlist's
    own supply nets to VPWR and VGND.
    """
    lines = logical_lines(text)
    if supplies:
        lines = [" ".join(supplies.get(word, word) for word in line.split()) for line in lines]
    headers = [i for i, line in enumerate(lines) if line.upper().startswith(".SUBCKT ")]
    if len(headers) != 1:
        raise ValueError(f"expected one .SUBCKT line, found {len(headers)}")
    header = lines[headers[0]].split()
    if header[1] != top:
        raise ValueError(f"subcircuit is {header[1]}, expected {top}")

    # Check the ports against the fixed order
    found = [port for port in header[2:] if not (supplies and port in SUPPLIES)]
    missing = sorted(set(PORTS) - set(found))
    extra = sorted(set(found) - set(PORTS))
    if missing or extra or len(found) != len(PORTS):
        raise ValueError(f"port mismatch: missing {missing}, unexpected {extra}")
    if not any(line.upper().startswith(".ENDS") for line in lines[headers[0]:]):
        raise ValueError("no .ENDS line")

    # Rewrite the header and give every instance a plain name
    body = []
    cells = set()
    names = set()
    pins = {port: 1 for port in PORTS}
    for line in lines[headers[0] + 1:]:
        if line.startswith("X"):
            fields = line.split()
            fields[1:-1] = [net.replace("\\", "") for net in fields[1:-1]]
            name = "X" + re.sub(r"[^A-Za-z0-9_]+", "_", fields[0][1:].replace("\\", "")).strip("_")
            if name in names:
                raise ValueError(f"instance name {name} is not unique")
            names.add(name)
            master = fields[-1]
            if not master.startswith(CELL_PREFIX):
                raise ValueError(f"instance {fields[0]} is not a kit cell: {master}")
            if PHYSICAL_ONLY.match(master):
                continue
            for supply in SUPPLIES:
                if supply not in fields[1:-1]:
                    raise ValueError(f"instance {fields[0]} has no {supply}")
            cells.add(master)
            body.append(" ".join([name] + fields[1:]))
            for net in fields[1:-1]:
                if net not in SUPPLIES:
                    pins[net] = pins.get(net, 0) + 1
        elif line.strip() and not line.startswith("*"):
            body.append(line)
    if not cells:
        raise ValueError("no kit cell instances")

    # Load every net with its extracted capacitance, or a wire estimate in proportion to its pins
    ends = next(i for i, line in enumerate(body) if line.upper().startswith(".ENDS"))
    if net_caps is not None:
        missing = sorted(net for net, count in pins.items() if count > 1 and net not in net_caps)
        if missing:
            raise ValueError(f"no extracted capacitance for nets {missing[:5]}")
        body[ends:ends] = [f"Cwire{i} {net} VGND {net_caps[net]:.4g} $ extracted wire load"
                           for i, net in enumerate(sorted(pins)) if net_caps.get(net, 0) > 0]
    elif wire_per_pin > 0:
        body[ends:ends] = [f"Cwire{i} {net} VGND {count * wire_per_pin:.3g} $ wire load estimate"
                           for i, (net, count) in enumerate(sorted(pins.items())) if count > 1]

    out = [f"* Generated by {generator} from {source}. Do not edit.",
           f".subckt {top}"]
    ports = PORTS + SUPPLIES
    for start in range(0, len(ports), 12):
        out.append("+ " + " ".join(ports[start:start + 12]))
    out += body
    return "\n".join(out) + "\n", sorted(cells)


def main():
    if len(sys.argv) not in (3, 5) or (len(sys.argv) == 5 and sys.argv[3] != "--spef"):
        raise SystemExit("usage: cdl_to_spice.py NETLIST.cdl NETLIST.sp [--spef PARASITICS.spef]")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"converting {source}", file=sys.stderr)
    if len(sys.argv) == 5:
        caps = spef_caps(Path(sys.argv[4]).read_text())
        print(f"read {len(caps)} net capacitances from {sys.argv[4]}", file=sys.stderr)
        text, cells = convert(source.read_text(), net_caps=caps, supplies={"VDD": "VPWR", "VSS": "VGND"},
                              generator="make routed (stock flow, OpenROAD write_cdl and SPEF)")
    else:
        text, cells = convert(source.read_text())
    target.write_text(text)
    print(f"wrote {target} with {len(cells)} kit cells", file=sys.stderr)
    print("kit cells: " + " ".join(cells))


if __name__ == "__main__":
    main()
