# Comparator

Each of the fifteen slices has one comparator: two auto-zeroed preamp stages coupled by MiM capacitors, and a strobed latch behind them. The netlister (`ristep netlist`, ristep/netlist.py) writes it from the sizes in build/design/adc8.json, together with the bias block, any slice k and the test column of slices 1, 8 and 15 that the offset bench simulates. Nothing is laid out yet, so every figure below is from the schematic.

## Circuit

A preamp stage is an NMOS pair with diode-connected NMOS loads to VDD and PMOS bleed sources that carry most of the pair current, so the loads see only the rest and the gain is the ratio of the two transconductances. In the auto-zero phase each output is tied back to the gate of its own pair device, so the stage stores its offset on the coupling capacitor in front of it. Stage 1 is released a cycle before stage 2, which stores stage 1's release charge (Chapter 4 Section 5.4 of the reference thesis), and the reset switch S1 opens a cycle after that. The latch is a strobed latch with cross-coupled NMOS and PMOS pairs that is precharged high while STROBE is low, then a NOR set-reset latch behind two equal inverters.

| Device | Size (um) | Note |
|---|---|---|
| coupling capacitors Cv1, Cv2 | 800 fF, 100 fF | MiM, top plate on the gate side |
| stage-1 pair | 8/2 | tail of two 1/4 units (200 nA) |
| stage-2 pair | 4/2 | tail of one 1/4 unit (100 nA) |
| diode loads | 1/4 | |
| bleed sources | 1/4 units of 10 nA | nine per side in stage 1 (90%), four in stage 2 (80%) |
| feedback switches | NMOS 0.42/0.15 and PMOS 0.42/0.5 | transmission gates |
| equalisers | low-threshold NMOS 1/0.15 and PMOS 1/0.35 | across each stage's outputs |
| bleed diversion | transmission gate 1/0.15 and 2/0.15 to the output, NMOS 0.42/0.15 to VSS | per side and stage |
| latch pairs | 4/2 | input, cross-coupled NMOS and PMOS |
| latch tail, precharge, buffers and holding latch | L = 0.5 | at 0.15 um they leaked about 240 nA a comparator at ff_hot |
| bias | 1/4 NMOS diode, 10 PMOS bleed units as the reference, 4 pF MiM on each line | at the column end |

The sizes of the capacitors, the input pair, the bleeds and the latch are the sizing engine's choice (doc/engine.md). The reset of the comparator's other input is a full replica: sixteen units and a copy of S1, because a scaled copy cannot cancel the reset switch's charge at the ends of the tap range.

### Where the schematic differs from the plan

Running the offset bench on the plan's comparator showed five things that had to change.

The feedback switches are transmission gates, not NMOS alone. The auto-zero level sits between 0.89 V (ss_cold) and 1.33 V (ff_hot), and an NMOS with its gate at VDD stops conducting near the top of that range, so stage 2 was left out of feedback. The plan chose NMOS to keep a PMOS from leaking about 1 nA into the floating gate node at ff_hot when the output rails. In the leakage study of doc/cells.md a regular PMOS of 0.3 um leaks 0.00002 nA with 1.2 V across at ff, 85 C, and this one is 0.5 um long, so the transmission gate keeps the plan's point.

Equalising alone does not bring a railed stage back. After a hard first step one output of each stage sits at VDD, and shorting the outputs only averages them. The common mode then comes down with the 10% of the pair current that the bleed leaves, which took over 2 us at ss_cold. While a stage is equalised its bleed current is now turned aside to VSS, so the full pair current pulls it down. The bleed devices keep their bias during that time, so the shared bias line only sees their drain swing. The equalisers are low-threshold gates, because with the bleed turned aside the outputs sit at mid-rail, where a regular gate has its dead zone at ss_cold.

Both stages are equalised in both steps, until the taps have settled (second review, case 1). Stage 1 is released four cycles into step 2 and stage 2 five cycles in. Stage 1 then carries the last few mV of tap settling without railing, and stage 2 starts from its equalised state with the input settled. In step 1 both stages are equalised for the first cycle.

The mirrors are built from repeated unit devices. The kit's pfet_01v8 changes its fitted parameters from one width bin to the next, and a bleed source of 1.8 um mirrored from a reference of 4 um carried so much more than its share that stage 2 sat at VDD. For the same reason stage 2's bleed is 80% (four units of 10 nA), not 90%.

The latch gets a whole strobe cycle. At ss_cold its regeneration constant is about 25 ns (below), and in half a cycle a small input was left unresolved. Latch pairs above 4/2 um are slower still and are not offered to the engine.

## Offset bench

`benches/offset.py` is the signoff bench offset. It simulates the test column from release 1 to the end of strobe 2 through ngspice's shared library, so one loaded deck serves every transient and the sample's mismatch stays the same throughout. The phase sources come from the phase table of design/adc8.toml (ristep/phases.py). Each tap reaches its slice through the string's output resistance at that tap, and VLO and VHI start 0.35 V away from their final taps, in the direction of the first step, and settle with the engine's string time constant for the corner.

For each slice and each direction of the first step (VIN in the bottom segment, so that Tk - VIN is large and positive, or in the top segment), the bench finds the input at which the stage-2 output is zero at the start of strobe 2, by a secant of three transients. The slices not being measured get the same input, as in the converter, so they decide far from their thresholds. After the low first step it then bisects the latch's flip around that null, starting from the decisions it already has, in four steps after a bracket is found. The latch's share is referred to the other direction by the ratio of the measured gains. `residual_mv` is the larger of the two flips against the ideal threshold VLO + k/16 (VHI - VLO), taken from the simulated references at the strobe. `pair_mv` is stage 1's own offset, the stored gate difference in the auto-zero phase scaled by 1 + 1/A1.

The Monte Carlo runs simulate slice 8 alone (with the bias block), because the schematic netlist holds it as a block of its own. Once the column is extracted flat, the bench has to simulate the whole test column. Monte Carlo runs use trapezoidal integration at reltol 2e-3. The corner runs use gear at reltol 1e-3, because at ss_cold the latch's flip moved by up to 0.7 mV with the fast settings, while at tt the fast settings agree with reltol 1e-4 within 40 uV (a check on sample 17 of the run at commit 05a317b).

## Figures

From `signoff run signoff/adc8.toml` at commit 79a9948 (schematic; the offset rows stay under their locked pending rows until the layout exists), and `python3 benches/latch.py` at the same commit. Engine figures are from `ristep size design/adc8.toml`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| stage outputs in auto-zero, simulated | 1.108, 1.104 V | 0.885, 0.882 V | 1.325, 1.319 V |
| stage-1 output in auto-zero, engine | 1.112 V | 0.889 V | 1.352 V |
| stage gains A1, A2 at the null (slice 8), simulated | 8.97, 4.45 | 8.83, 4.95 | 9.03, 4.37 |
| stage gains, engine | 10.3, 5.1 | 10.5, 5.2 | 10.2, 5.1 |
| gain from VIN to the stage-2 output at strobe 2 (slice 8) | 21 | 24 | 20 |
| comparator supply current in step 2 | 304 nA | 293 nA | 310 nA |
| stage-1 gate in step 1, lowest and highest over slices 1, 8, 15 | 0.19, 2.015 V | -0.04, 1.81 V | 0.42, 2.19 V |
| stage-1 gate in step 1, engine bounds | 0.28, 1.94 V | 0.04, 1.74 V | 0.55, 2.16 V |
| residual offset, slice 1, low and high first step | -0.24, -0.51 mV | 0.33, -0.67 mV | -0.35, -0.68 mV |
| residual offset, slice 8 | 0.01, 0.00 mV | 0.42, -0.52 mV | -0.06, -0.07 mV |
| residual offset, slice 15 | 0.28, 0.51 mV | 0.55, -0.27 mV | 0.29, 0.79 mV |
| offset_corners (worst) | -0.51 mV | -0.67 mV | 0.79 mV |
| recovery memory, half the difference of the two directions, worst slice | 0.14 mV | 0.50 mV | 0.25 mV |
| latch regeneration constant, simulated | 2.45 ns | 24.9 ns | 1.27 ns |
| latch regeneration constant, engine C/(gmN + gmP) | 0.65 ns | 1.41 ns | 0.45 ns |

Monte Carlo, 40 samples of slice 8 at tt:

| Figure | Simulated | Engine |
|---|---|---|
| residual offset sigma (offset_sigma) | 0.268 mV | 0.229 mV (15% under) |
| residual offset mean | 0.014 mV | 0.000 mV |
| residual offset, mean +- 3 sigma (offset row) | -0.79 to 0.82 mV | |
| stage-1 offset sigma, pair, load and bleed (pair_offset_sigma) | 1.26 mV | 1.49 mV (18% over) |
| preamp null sigma, low and high first step | 0.082, 0.089 mV | |
| latch share at VIN, sigma | 0.244 mV | 0.094 mV |
| recovery memory, largest | 0.06 mV | |
| one sample on one core | 4.2 to 8.1 s (eight in parallel) | |

The latch dominates the Monte Carlo. Its offset at its own input is about 5 mV sigma (0.244 mV times the gain of 21), twice the 2.6 mV that the engine takes for two pairs of 4/2 um, while the preamp nulls spread half as much as the engine's stage terms. The engine's total comes out within 15% because the two errors offset each other, which the prediction goals will not rely on.

### Cross-check of the method

`python3 benches/offset_crosscheck.py RUN --corner C --vdd V --slice K` repeats a finished offset run's deck with a plain bisection of the latch's flip, twelve steps over the threshold plus or minus 3 mV, for both directions. It was run on the largest-offset Monte Carlo sample (17) and at ss_cold, from the run above:

| Run | Direction | Bisection | Offset bench | Difference |
|---|---|---|---|---|
| tt, sample 17, slice 8 | low | -0.680 mV | -0.660 mV | 20 uV |
| tt, sample 17, slice 8 | high | -0.608 mV | -0.593 mV | 15 uV |
| ss_cold, slice 8 | low | 0.299 mV | 0.419 mV | 120 uV |
| ss_cold, slice 8 | high | -0.272 mV | -0.522 mV | 249 uV |
| ss_cold, slice 15 | low | 0.466 mV | 0.545 mV | 79 uV |
| ss_cold, slice 15 | high | -0.041 mV | -0.274 mV | 233 uV |

At tt the bench's short search agrees with the plain bisection within 0.02 mV. At ss_cold it reads larger by up to 0.25 mV in all four cases: there the preamp output is still drifting at the strobe and the latch regenerates slowly, so its decision near the flip is not monotonic in the input over a band of about that width, and the two searches land at different points of it.

## Open points

- Slices 1 and 15 show an offset of up to 0.68 and 0.79 mV (ff_hot) that slice 8 does not. The reset switch's channel charge divides between the top plate and the tap, and the top plate reaches ground only through the array and the VIN switches, whose resistance changes the division, while the dummy reaches ground directly. A lone switch pair with 1 kOhm in one path shows the same 0.5 mV at a 0.375 V tap. The linearity bench must carry these per-slice offsets (second review, case 2).
- The stage-1 gate passes VDD + 0.2 V by 15 mV at tt and 10 mV at ff_hot in slice 15, where the engine predicts 60 and 20 mV of margin. The simulated VIN-to-gate gain (about 0.81) is above the engine's 0.72 to 0.74.
- The engine's latch constant is 2.8 (ff_hot) to 17.6 (ss_cold) times too small. It evaluates both pairs at half the supply, while in the simulated latch the cross-coupled NMOS is degenerated by the input pair and the PMOS pair only joins late. The prediction row for the latch comes with the prediction bench.
- At ss_cold the bench's figure reads up to 0.25 mV larger than a plain bisection (cross-check above).
- The Monte Carlo sigma (0.268 mV) is 0.018 mV over the engine's target of 0.25 mV.
