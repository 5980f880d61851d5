#!/usr/bin/env python3
"""Types out the box symbols cells/lna_core.sym and cells/lna_load.sym (xschem).

Pins in the order in which spice/saulna.spice instantiates each cell: xschem takes a netlist's
port order from the symbol (lna_load adds VSS, the body of its resistor). Usage: python3 cells/box_sym.py cells
"""
import sys
from pathlib import Path

CELLS = {
    "lna_core": (["VDD", "VSS", "RFG", "SRC"], ["OUT", "IREF"]),
    "lna_load": (["OUT", "VDD"], ["VSS"]),
}


def box(left, right):
    h = 20 * max(len(left), len(right)) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname"', 'template="name=x1"', "}", "V {}", "S {}", "E {}",
             f"L 4 -130 -{h // 2} 130 -{h // 2} {{}}", f"L 4 -130 {h // 2} 130 {h // 2} {{}}",
             f"L 4 -130 -{h // 2} -130 {h // 2} {{}}", f"L 4 130 -{h // 2} 130 {h // 2} {{}}",
             "T {@symname} -60 -6 0 0 0.3 0.3 {}", f"T {{@name}} 135 -{h // 2 + 12} 0 0 0.2 0.2 {{}}"]
    for side, pins in ((-1, left), (1, right)):
        for i, pin in enumerate(pins):
            y = -h // 2 + 20 + 20 * i
            x = 150 * side
            lines += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}",
                      f"L 4 {x} {y} {130 * side} {y} {{}}",
                      f"T {{{pin}}} {125 * side} {y - 4} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}"]
    lines.append(f"T {{typed out by cells/box_sym.py}} -125 {h // 2 + 5} 0 0 0.1 0.1 {{}}")
    return "\n".join(lines) + "\n"


out = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
for name, (left, right) in CELLS.items():
    (out / f"{name}.sym").write_text(box(left, right))
