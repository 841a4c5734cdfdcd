"""Multiplexer gate study: worst on-resistance over the taps at ss_cold and off leakage at ff, 85 C, 1.62 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))

from ristep import kit, spice  # noqa: E402
from ristep.characterise import read_sweep, worst_point  # noqa: E402

CANDIDATES = [
    # name, nfet model, wn, pfet model, wp, lp
    ("regular, minimum length", "nfet_01v8", 1, "pfet_01v8", 2, 0.15),
    ("regular, pfet L = 0.3", "nfet_01v8", 4, "pfet_01v8", 8, 0.3),
    ("low threshold, pfet L = 0.35", "nfet_01v8_lvt", 4, "pfet_01v8_lvt", 4, 0.35),
    ("low threshold, pfet L = 1 (switch_mux)", "nfet_01v8_lvt", 4, "pfet_01v8_lvt", 4, 1.0),
]


def on_resistance(corner, nmodel, wn, pmodel, wp, lp, folder):
    body = f"""
vdd vdd 0 {corner.vdd:g}
va a 0 0.9
vb b a 0.001
xn a vdd b 0 sky130_fd_pr__{nmodel} w={wn:g} l=0.15
xp a 0 b vdd sky130_fd_pr__{pmodel} w={wp:g} l={lp:g}
.control
set num_threads=1
dc va 0.3 1.5 0.025
set wr_singlescale
let r = 0.001 / abs(i(vb))
wrdata ron.txt r
.endc
.end
"""
    spice.run(f"* on-resistance\n{kit.corner_header(corner)}{body}", folder, "on")
    at_v, worst = worst_point(*read_sweep(folder / "ron.txt"))
    return worst, at_v


def leakage(corner, pmodel, wp, lp, folder):
    # off PMOS from the top tap (1.5 V) into a bus at the bottom tap (0.3 V)
    body = f"""
.option gmin=1e-16
vdd vdd 0 1.62
va a 0 1.5
vb b 0 0.3
xp a vdd b vdd sky130_fd_pr__{pmodel} w={wp:g} l={lp:g}
.control
set num_threads=1
op
let i_off = abs(i(vb))
print i_off
.endc
.end
"""
    hot = kit.Corner("ff_85C_1v62", "ff", 1.62, 85.0, "low", "low")
    figures = spice.run(f"* off leakage\n{kit.corner_header(hot)}{body}", folder, "leak")
    return figures["i_off"]


def main():
    corner = kit.load_corners(Path("signoff/adc8.limits.toml"))["ss_cold"]
    work = Path("build/studies/mux_sizing")
    print("| Candidate | nfet W/L (um) | pfet W/L (um) | worst R at ss_cold | at | PMOS off leakage, ff 85 C 1.62 V |")
    print("|---|---|---|---|---|---|")
    for index, (name, nmodel, wn, pmodel, wp, lp) in enumerate(CANDIDATES):
        folder = work / str(index)
        worst, at_v = on_resistance(corner, nmodel, wn, pmodel, wp, lp, folder)
        off = leakage(corner, pmodel, wp, lp, folder)
        print(f"| {name} | {wn:g}/0.15 | {wp:g}/{lp:g} | {worst / 1e3:.0f} kOhm | {at_v:.3f} V | {off * 1e9:.3g} nA |")


if __name__ == "__main__":
    main()
