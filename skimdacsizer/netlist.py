"""Hdl21 netlist of a circuit description"""

import argparse
import io
import re
import sys
from decimal import Decimal
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130
from hdl21.prefix import MICRO

from skimdacsizer.circuits import load

PRIMITIVES = {
    "nfet": sky130.primitives.NMOS_1p8V_STD,
    "pfet": sky130.primitives.PMOS_1p8V_STD,
}


def microns(value):
    # Keep sizes exact on their grid, not as binary floats
    return h.Prefixed(number=Decimal(str(value)), prefix=MICRO)


def module(circuit, leave_out=()):
    """Build the Hdl21 module of a sized circuit, without the transistors of the size keys in leave_out"""
    top = h.Module(name=circuit.name)
    signals = {}

    # Ports in the order of the port table
    for net in circuit.ports:
        signals[net] = top.add(h.Port(name=net))

    # Internal nets
    for net in circuit.nets():
        if net not in signals:
            signals[net] = top.add(h.Signal(name=net))

    # Transistors, width given as the total of all fingers
    for item in circuit.transistors:
        if item.size in leave_out:
            continue
        size = circuit.sizes[item.size]
        params = sky130.Sky130MosParams(
            w=microns(Decimal(str(size["w"])) * int(size["nf"])),
            l=microns(size["l"]),
            nf=int(size["nf"]),
            mult=1,
        )
        device = PRIMITIVES[item.kind](params)
        top.add(device(d=signals[item.d], g=signals[item.g], s=signals[item.s], b=signals[item.b]), name=item.name)

    # MIM capacitors, top plate first
    for item in circuit.capacitors:
        size = circuit.sizes[item.size]
        params = sky130.Sky130MimParams(w=microns(size["w"]), l=microns(size["l"]))
        top.add(sky130.primitives.MIM_M3(params)(p=signals[item.top], n=signals[item.bottom]), name=item.name)
    return top


def write(circuit, path, leave_out=()):
    """Write the SPICE netlist of a circuit"""
    top = module(circuit, leave_out)
    sky130.compile(top)
    text = io.StringIO()
    h.netlist(top, text, fmt="spice")
    # Give sizes in plain microns, the unit of the kit's models
    body = re.sub(r"\b(w|l)='([0-9.]+)u'", r"\1=\2", text.getvalue())
    lines = [f"* {circuit.name}, written by skimdacsizer.netlist from the circuit description", body]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the SPICE netlist of a circuit")
    parser.add_argument("--circuit", default="mdac_ota")
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--leave-out", default="", help="size keys, comma-separated, whose transistors are left out")
    args = parser.parse_args(argv)
    circuit = load(args.circuit, args.params)
    leave_out = tuple(key for key in args.leave_out.split(",") if key)
    unknown = [key for key in leave_out if key not in {item.size for item in circuit.transistors}]
    if unknown:
        print(f"netlist: no transistor has the size key {unknown[0]}", file=sys.stderr)
        return 2
    write(circuit, args.out, leave_out)
    count = sum(item.size not in leave_out for item in circuit.transistors)
    print(f"netlist: {count} transistors, {len(circuit.capacitors)} capacitors -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
