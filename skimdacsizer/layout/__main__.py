"""Layout command line"""

import argparse
import sys
import time
from pathlib import Path

from skimdacsizer.circuits import load
from skimdacsizer.layout.floorplan import Floorplan


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS layout of a sized circuit")
    parser.add_argument("--circuit", default="mdac_ota")
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    start = time.time()
    circuit = load(args.circuit, args.params)
    plan = Floorplan(circuit)
    canvas = plan.draw()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    box = canvas.write(args.out, circuit.name)
    width, height = box.width() / 1000, box.height() / 1000
    print(f"layout: {len(circuit.transistors)} transistors, {len(circuit.capacitors)} capacitors, "
          f"{width:.2f} x {height:.2f} um = {width * height:.0f} um2, {time.time() - start:.1f} s -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
