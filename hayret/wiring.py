"""Wiring capacitances of the extracted array, printed after each array_read run."""
import os
import re
from pathlib import Path

from hayret.measure import MeasureError

ROWS = 16
COLUMNS = 16

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


def value(text):
    match = VALUE.match(text.lower())
    if not match:
        raise MeasureError(f"unreadable capacitance {text!r}")
    number = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if number < 0:
        raise MeasureError(f"negative capacitance {text!r}")
    return number


def capacitors(text, cell="array"):
    """Capacitance between each pair of nets of one subcircuit, in farads, keyed by the sorted pair."""
    pairs = {}
    inside = False
    found = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"short capacitor line {line!r}")
            key = tuple(sorted(words[1:3]))
            pairs[key] = pairs.get(key, 0.0) + value(words[3])
    if not found:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if not pairs:
        raise MeasureError(f"subcircuit {cell} has no capacitors, so it is not an extraction")
    return pairs


def total(pairs, net):
    nets = [capacitance for key, capacitance in pairs.items() if net in key]
    if not nets:
        raise MeasureError(f"net {net} has no wiring capacitance")
    return sum(nets)


def between(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def mismatch_pct(first, second):
    if min(first, second) <= 0:
        raise MeasureError("a capacitance to compare is zero")
    return 100.0 * abs(first - second) / min(first, second)


def storage_nodes(pairs, rows=ROWS, columns=COLUMNS):
    """q and qb wiring of the cell whose two nodes differ most."""
    cells = []
    for row in range(rows):
        for column in range(columns):
            name = f"xr{row}c{column}"
            q, qb = total(pairs, f"{name}_q"), total(pairs, f"{name}_qb")
            cells.append((mismatch_pct(q, qb), name, q, qb))
    return max(cells)


def wordlines(pairs, rows=ROWS):
    """Largest coupling between a row's write and read wordlines."""
    for row in range(rows):
        total(pairs, f"wwl{row}")
        total(pairs, f"rwl{row}")
    return max((between(pairs, f"wwl{row}", f"rwl{row}"), row) for row in range(rows))


def bitlines(pairs, columns=COLUMNS):
    """Read bitline coupling to each write bitline, in the column where they differ most."""
    worst = []
    for column in range(columns):
        to_true = between(pairs, f"rbl{column}", f"wbl{column}")
        to_comp = between(pairs, f"rbl{column}", f"wblb{column}")
        if to_true <= 0 or to_comp <= 0:
            raise MeasureError(f"rbl{column} shows no coupling to its write bitlines")
        worst.append((mismatch_pct(to_true, to_comp), column, to_true, to_comp))
    return max(worst)


def report(text):
    pairs = capacitors(text)
    lines = []
    spread, name, q, qb = storage_nodes(pairs)
    lines.append(f"* storage nodes of {name}, the least balanced cell")
    lines.append(f"q_ff = {q * 1e15:.3f}")
    lines.append(f"qb_ff = {qb * 1e15:.3f}")
    lines.append(f"q_qb_ratio = {q / qb:.3f}")
    lines.append(f"q_qb_mismatch_pct = {spread:.2f}")
    coupling, row = wordlines(pairs)
    lines.append(f"* wordlines of row {row}, the most coupled")
    lines.append(f"wwl_rwl_ff = {coupling * 1e15:.3f}")
    spread, column, to_true, to_comp = bitlines(pairs)
    lines.append(f"* read bitline of column {column}, the least balanced")
    lines.append(f"rbl_wbl_ff = {to_true * 1e15:.3f}")
    lines.append(f"rbl_wblb_ff = {to_comp * 1e15:.3f}")
    lines.append(f"rbl_mismatch_pct = {spread:.2f}")
    return "\n".join(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    netlist = Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing")
    print(report(netlist.read_text()))


if __name__ == "__main__":
    main()
