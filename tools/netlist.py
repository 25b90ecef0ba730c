#!/usr/bin/env python3
# ============================================================================
# netlist.py  xschem leaf cells to SPICE with wire loads
# ============================================================================
"""Netlist each leaf schematic with xschem and add its estimated wire loads.

Every net inside a leaf cell gets 0.15 fF times wire_scale to the cell's vss.
Nets between blocks get their 1 fF in the levels above (spice/rx_path.sp,
spice/rx_lane.sp), so ports are left alone here.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_DIR = ROOT / "xschem"

# port order of each leaf cell, buses expanded most significant bit first
CELL_PORTS = {
    "rx_term":   "padp padn outp outn cal_en vbn vdd vss",
    "ctle":      "inp inn outp outn code[3:0] vbn vdd vss",
    "summer":    "inp inn d1p d1n d2p d2n tap1[5:0] tap2[5:0] outp outn vbn vdd vss",
    "strongarm": "inp inn clk outp outn dac[7:0] vbn vdd vss",
    "sr_latch":  "sp sn q qb qd qdb vdd vss",
    "clkbuf":    "ckip ckin ckqp ckqn ci cib cq cqb vbn vdd vss",
    "pi":        "ci cib cq cqb code[5:0] ck ckb vbn vdd vss",
    "divider":   "ci cib ck3g ck1g5 rstb vdd vss",
    "deser":     "d a ci cib cq cqb ck3g ck1g5 sel[1:0] word[3:0] err[3:0] vdd vss",
    "bias":      "iref vbn vdd vss",
}

# mismatch: delvtrand of the input device on inp and on inn, set per instance
CELL_PARAMS = {
    "summer":    "dvtp=0 dvtn=0",
    "strongarm": "dvtp=0 dvtn=0",
}

LOCAL_WIRE_CAP = "0.15f"
SUPPLY_NETS = {"vdd", "vss", "0"}


def expand_ports(text):
    ports = []
    for token in text.split():
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", token)
        if match:
            name, high, low = match.group(1), int(match.group(2)), int(match.group(3))
            step = -1 if high >= low else 1
            ports += [f"{name}[{i}]" for i in range(high, low + step, step)]
        else:
            ports.append(token)
    return ports


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def element_nodes(fields):
    kind = fields[0][0].upper()
    if kind in "RCLVI":
        return fields[1:3]
    if kind == "N":
        return fields[1:5]
    if kind == "M":
        return fields[1:5]
    if kind == "X":
        nodes = []
        for field in fields[1:]:
            if "=" in field:
                break
            nodes.append(field)
        return nodes[:-1]
    raise ValueError(f"unexpected element in a leaf cell: {fields[0]}")


def add_wire_loads(lines):
    """Return the netlist with a wire capacitor on every internal net of each subcircuit."""
    out = []
    ports, nets, ground = None, [], None
    for line in join_continuations(lines):
        fields = line.split()
        if not fields or line.startswith("*"):
            out.append(line)
            continue
        head = fields[0].lower()
        if head == ".subckt":
            ports = [p for p in fields[2:] if "=" not in p]
            ground = "vss" if "vss" in ports else "0"
            nets = []
            out.append(line)
            continue
        if head == ".ends":
            inner = [n for n in nets if n not in ports and n.lower() not in SUPPLY_NETS]
            if inner:
                out.append("* estimated local wire loads")
            for net in inner:
                safe = re.sub(r"[^\w]", "_", net)
                out.append(f"Cwire_{safe} {net} {ground} {{ {LOCAL_WIRE_CAP} * wire_scale }}")
            out.append(line)
            ports = None
            continue
        if ports is not None and not head.startswith("."):
            for node in element_nodes(fields):
                if node not in nets:
                    nets.append(node)
        out.append(line)
    return out


def netlist_cell(cell, out_dir):
    schematic = XSCHEM_DIR / f"{cell}.sch"
    if not schematic.exists():
        sys.exit(f"netlist: {schematic} is missing")
    home = os.environ.get("HOME") or tempfile.mkdtemp()
    Path(home, ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        command = [
            "xschem", "-n", "-s", "-q", "-x",
            "--rcfile", str(XSCHEM_DIR / "xschemrc"),
            "--tcl", "set undo_type memory; set top_is_subckt 1",
            "-o", work, "-N", f"{cell}.sp", str(schematic),
        ]
        result = subprocess.run(command, capture_output=True, text=True,
                                env=dict(os.environ, HOME=home))
        raw = Path(work, f"{cell}.sp")
        if result.returncode != 0 or not raw.exists():
            sys.exit(f"netlist: xschem failed on {cell}\n{result.stdout}{result.stderr}")
        lines = raw.read_text().splitlines()

    subckt = [l for l in join_continuations(lines) if l.lower().startswith(f".subckt {cell} ")]
    if not subckt:
        sys.exit(f"netlist: {cell}.sp has no .subckt {cell}")
    found = [p for p in subckt[0].split()[2:] if "=" not in p]
    wanted = expand_ports(CELL_PORTS[cell]) if cell in CELL_PORTS else found
    if found != wanted:
        sys.exit(f"netlist: {cell} ports are\n  {' '.join(found)}\nexpected\n  {' '.join(wanted)}")

    body = [l for l in join_continuations(lines) if not l.startswith(".end") or l.startswith(".ends")]
    if cell in CELL_PARAMS:
        body = [f"{l} {CELL_PARAMS[cell]}" if l.lower().startswith(f".subckt {cell} ") else l
                for l in body]
    text = "\n".join(add_wire_loads(body)) + "\n"
    text = f"* {cell}.sp  netlisted from xschem/{cell}.sch by tools/netlist.py\n" + text
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{cell}.sp").write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "netlists"))
    args = parser.parse_args()
    for cell in args.cells:
        netlist_cell(cell, Path(args.out))


if __name__ == "__main__":
    main()
