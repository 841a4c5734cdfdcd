"""res_xhigh_po half unit against temperature in ngspice, nominal sheet resistance."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))

from ristep import kit, spice  # noqa: E402
from ristep.characterise import resistance_body  # noqa: E402

TEMPERATURES = (-40, 27, 85)


def main():
    work = Path("build/studies/res_temperature")
    print("| Temperature | R (W = 1.41 um, L = 14 um) |")
    print("|---|---|")
    for temp in TEMPERATURES:
        corner = kit.Corner(f"tt_{temp}", "tt", 1.8, float(temp))
        body = resistance_body("x1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=14") + "\n.end\n"
        figures = spice.run(f"* res_xhigh_po against temperature\n{kit.corner_header(corner)}{body}",
                            work / str(temp), "res")
        print(f"| {temp} C | {figures['r_half']:.0f} Ohm |")


if __name__ == "__main__":
    main()
