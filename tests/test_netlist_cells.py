"""Kit cells of the synthesised pixel_logic against the pixel bench's cell list, and the kit cells simulated from their layouts."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/logic/pixel_logic.sp"


def kit_cells(text):
    """Names of the kit standard cells that a SPICE netlist instantiates."""
    cells = set()
    for line in text.splitlines():
        if line.lower().startswith("x"):
            words = line.split()
            if len(words) < 2:
                raise ValueError(f"unparsed instance line: {line!r}")
            cells.add(words[-1])
    return {cell for cell in cells if cell.startswith("sky130_fd_sc_hd__")}


def bench_cells(config, bench):
    entries = [entry for entry in config["bench"] if entry["name"] == bench]
    if len(entries) != 1:
        raise KeyError(f"bench {bench} is not in the configuration once")
    return set(entries[0]["cell"])


def test_known_netlist():
    text = "* t\nX1 a b sky130_fd_sc_hd__inv_1\nX2 a b c sky130_fd_sc_hd__nand2_1\nXm a b own_cell\n"
    assert kit_cells(text) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}


def test_garbled_instance_fails():
    with pytest.raises(ValueError):
        kit_cells("X1\n")


def test_missing_bench_fails():
    with pytest.raises(KeyError):
        bench_cells({"bench": [{"name": "aqc"}]}, "pixel")


def test_pixel_bench_lists_every_kit_cell():
    config = tomllib.loads((ROOT / "signoff/suwtof.toml").read_text())
    used = kit_cells(NETLIST.read_text())
    assert used, "the synthesised netlist has no kit cell"
    missing = used - bench_cells(config, "pixel")
    assert not missing, f"cells missing from the pixel bench's cell list: {sorted(missing)}"


def plain_kit_cells(config):
    """Kit cells that a bench names but no [[cell]] entry takes from the kit's extracted layout."""
    extracted = set()
    for entry in config.get("cell", []):
        if entry.get("parasitics") == "c" and entry.get("schematic") == "":
            extracted.add(entry["name"])
    named = set()
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        named |= {cells} if isinstance(cells, str) else set(cells)
    return {cell for cell in named if cell.startswith("sky130_fd_sc_hd__")} - extracted


def test_plain_kit_cell_found():
    config = {
        "bench": [{"name": "pixel", "cell": ["aqc", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"]}],
        "cell": [{"name": "sky130_fd_sc_hd__inv_1", "schematic": "", "parasitics": "c"},
                 {"name": "sky130_fd_sc_hd__buf_2", "schematic": ""}],
    }
    assert plain_kit_cells(config) == {"sky130_fd_sc_hd__buf_2"}


def test_every_bench_kit_cell_extracted():
    config = tomllib.loads((ROOT / "signoff/suwtof.toml").read_text())
    plain = plain_kit_cells(config)
    assert not plain, f"kit cells simulated from the kit's SPICE: {sorted(plain)}"

