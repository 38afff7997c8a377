#!/usr/bin/env python3
# vm netlist with the extracted array

import argparse
import sys
from pathlib import Path

SCHEMATIC = "build/vm/vm.spice"
EXTRACTED = "build/extracted/vm_array.spice"
OUTPUT = "build/vm/vm_extracted_array.spice"
CELL = "vm_array"


class NetlistError(Exception):
    """A netlist that cannot be joined"""


def report(message):
    """Print one progress or error line on stderr"""
    print(f"extracted_array: {message}", file=sys.stderr, flush=True)


def logical_lines(path):
    """Read a netlist as (line number, text) with continuation lines joined"""
    if not Path(path).is_file():
        raise NetlistError(f"{path}: no such file")
    lines = []
    for number, text in enumerate(Path(path).read_text().splitlines(), start=1):
        if text.startswith("+") and lines and not lines[-1][1].startswith("*"):
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip(), lines[-1][2] + [text])
        else:
            lines.append((number, text, [text]))
    return lines


def split_blocks(path):
    """Split a netlist into subcircuit blocks, each with the lines above it, and the lines after the last"""
    blocks = {}
    order = []
    above = []
    current = None
    for number, text, raw in logical_lines(path):
        words = text.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path} line {number}: .subckt inside .subckt {current['name']}")
            if len(words) < 2:
                raise NetlistError(f"{path} line {number}: .subckt without a name")
            name = words[1].lower()
            if name in blocks:
                raise NetlistError(f"{path} line {number}: second .subckt {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = {"name": name, "ports": ports, "line": number, "above": above, "text": list(raw), "uses": set()}
            above = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path} line {number}: .ends outside a .subckt")
            current["text"].extend(raw)
            blocks[current["name"]] = current
            order.append(current["name"])
            current = None
        elif current is not None:
            current["text"].extend(raw)
            if keyword.startswith("x"):
                cells = [word.lower() for word in words[1:] if "=" not in word]
                if cells:
                    current["uses"].add(cells[-1])
        else:
            above.append((number, text, raw))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current['name']} from line {current['line']} has no .ends")
    return blocks, order, above


def join(schematic, extracted):
    """Return the schematic's text with its array replaced by the extracted one"""

    # find the array in both netlists
    blocks, order, after = split_blocks(schematic)
    new_blocks, new_order, new_after = split_blocks(extracted)
    for path, found in ((schematic, blocks), (extracted, new_blocks)):
        if CELL not in found:
            raise NetlistError(f"{path}: no .subckt {CELL}")

    # refuse a different port list
    old_ports = blocks[CELL]["ports"]
    new_ports = new_blocks[CELL]["ports"]
    if old_ports != new_ports:
        first = next((k for k, (a, b) in enumerate(zip(old_ports, new_ports)) if a != b), min(len(old_ports), len(new_ports)))
        raise NetlistError(
            f"{extracted} line {new_blocks[CELL]['line']}: .subckt {CELL} has {len(new_ports)} ports, "
            f"{schematic} line {blocks[CELL]['line']} has {len(old_ports)}; they differ from port {first + 1} "
            f"({' '.join(new_ports[first:first + 3]) or 'none'} against {' '.join(old_ports[first:first + 3]) or 'none'})")

    # refuse anything in the extracted file that would be lost
    outside = [line for name in new_order for line in new_blocks[name]["above"]] + new_after
    for number, text, _ in outside:
        if text.strip() and not text.lstrip().startswith("*"):
            raise NetlistError(f"{extracted} line {number}: '{text.strip()}' lies outside every .subckt")

    # drop the schematic's array and the cells only it used, unless the extraction brings its own
    kept = [name for name in order if name != CELL]
    used = set().union(*(blocks[name]["uses"] for name in kept)) if kept else set()
    dropped = sorted(name for name in blocks[CELL]["uses"] if name in blocks and name not in used and name not in new_blocks)
    kept = [name for name in kept if name not in new_blocks]
    kept = [name for name in kept if name not in dropped]
    for name in new_order:
        if name in kept:
            raise NetlistError(f"{extracted}: .subckt {name} is in {schematic} too")

    # refuse an instance of a cell that neither file defines
    defined = set(kept) | set(new_order)
    for name in new_order:
        for cell in new_blocks[name]["uses"]:
            if cell not in defined and not cell.startswith("sg13"):
                raise NetlistError(f"{extracted}: .subckt {name} places {cell}, which no .subckt defines")
    for name in [CELL] + dropped:
        for number, text, _ in blocks[name]["above"]:
            if text.strip() and not text.lstrip().startswith("*"):
                raise NetlistError(f"{schematic} line {number}: '{text.strip()}' above .subckt {name} would be lost")

    # write the extracted cells where the array stood, each with the lines above it
    lines = [f"* Generated by benches/vm/extracted_array.py from {schematic} and {extracted}; do not edit."]
    at = order.index(CELL)
    schematic_only = [name for name in order if name not in new_blocks and name not in dropped and name != CELL]
    for name in [n for n in schematic_only if order.index(n) < at] + new_order + [n for n in schematic_only if order.index(n) > at]:
        block = new_blocks[name] if name in new_blocks else blocks[name]
        lines.extend(raw_line for _, _, raw in block["above"] for raw_line in raw)
        lines.extend(block["text"])
    lines.extend(raw_line for _, _, raw in after for raw_line in raw)
    return "\n".join(lines) + "\n", dropped, len(new_ports)


def main(argv=None):
    """Write the joined netlist; return the exit status"""
    parser = argparse.ArgumentParser(description="vm netlist with the extracted vm_array in place of the schematic one")
    parser.add_argument("--schematic", default=SCHEMATIC, help=f"the block's schematic netlist (default {SCHEMATIC})")
    parser.add_argument("--extracted", default=EXTRACTED, help=f"the extracted array (default {EXTRACTED})")
    parser.add_argument("--out", default=OUTPUT, help=f"netlist to write (default {OUTPUT})")
    arguments = parser.parse_args(argv)

    try:
        report(f"reading {arguments.schematic} and {arguments.extracted}")
        text, dropped, ports = join(arguments.schematic, arguments.extracted)
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        report(f"error: {error}")
        return 1

    # write the netlist
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    report(f"{CELL}: {ports} ports agree; dropped {', '.join(dropped) or 'no cell'}")
    report(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
