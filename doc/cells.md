# Leaf cells

Every block of adc8 is tiled from eight leaf cells and three larger blocks, each drawn by a Magic Tcl script in cells/ that calls Magic's sky130 device generators. The schematics beside them are written by hand. Sizes are Tcl parameters, passed as a Tcl dict in the environment variable RISTEP_PARAMS (for example `RISTEP_PARAMS="w 3.5 l 3.5 pitch_x 6.5 pitch_y 5.7" cells/magic.sh cap_unit`). `make` takes them from the sizing engine's build/design/adc8.json through `ristep params CELL` (doc/engine.md), and tests/test_cell_sizes.py fails when a hand-written schematic no longer has the engine's sizes. An unknown parameter or a pitch that cannot hold the device stops the script with an error and no GDS is written.

| Cell | Devices | Ports | Size (um) |
|---|---|---|---|
| cap_unit | cap_mim_m3_1, 3.5 x 3.5 um | TOP (m4), BOT (m3) | 6.5 x 5.7 |
| cap_dummy | cap_mim_m3_1, 3.5 x 3.5 um, plates shorted | DUM (m4) | 6.5 x 5.7 |
| res_half | res_xhigh_po, W = 2.85 um, L = 12.13 um, in a substrate guard ring | A, B, VSS (m1) | 4.51 x 17.95 |
| switch_tg | nfet_01v8 1/0.15, pfet_01v8 2/0.15 | A, EN, ENB, VDD, VSS (m1), B (m2) | 4.82 x 5.14 |
| switch_mux | nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 4/1 | A, EN, ENB, VDD, VSS (m1), B (m2) | 5.67 x 7.14 |
| switch_vin | nfet_01v8_lvt 16/0.15, pfet_01v8_lvt 16/1 | A, EN, ENB, VDD, VSS (m1), B (m2) | 5.67 x 19.14 |
| switch_reset | nfet_01v8_lvt 0.42/0.15, pfet_01v8_lvt 0.42/2 | A, EN, ENB, VDD, VSS (m1), B (m2) | 6.67 x 3.56 |
| switch_reset_mid | nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 0.42/2 | A, EN, ENB, VDD, VSS (m1), B (m2) | 6.67 x 7.09 |

The sizes are the engine's present choice (doc/engine.md).

Three larger blocks are drawn the same way, with their schematics written by the netlister rather than by hand (doc/comparator.md). Their sizes also come from `ristep params`, which works out each MiM's side as the netlister does.

| Cell | Script | Ports | Size (um) |
|---|---|---|---|
| latch | cells/latch.tcl, drawing in cells/latch_cell.tcl | INP, INM, STROBE, OUT, OUTB (m2), VDD, VSS (m1 rails) | 33.85 x 15.03 |
| comparator | cells/comparator.tcl, stages in cells/preamp.tcl, the latch as a subcell | INP, INM (m3), OUT, OUTB (m2), thirteen full-height m3 stripes for the phase, bias and supply lines | 255.62 x 39.0 |
| bias | cells/bias.tcl | IBIAS, VBP, VDD, VSS (m3, top edge) | 104.57 x 60.66 |

## Capacitor unit

The top plate (capm, contacted up to m4) is the sensitive node and rises to an m4 rail along the top edge. An m4 strap runs from the bottom edge up to the rail, between the plate's contact and the bottom-plate strip, so the tiler can join units stacked in a column. The bottom plate (m3) drops a tab to the bottom edge, where the tiler takes it down to the bottom-plate wiring in the channel under the unit (doc/arrays.md). Both rails stop 0.15 um short of the side edges, so a unit can abut a neighbour on another net (a dummy, for instance) and the tiler bridges neighbours on the same net. The dummy is the same drawing with both plates tied to its rail and without the strap.

The pitch is the unit plus 3.0 um across and plus 2.2 um up. Magic's rule capm.11 keeps a MiM 1.34 um from any metal3 that does not surround it. The bottom plate reaches 1.86 um past the unit on the side of its contact strip, which sets the width, and the tab of the unit above sets the height. The script stops with an error on a pitch that breaks either. The strap keeps 0.4 um from the plate's contact, because above a 3 um unit that metal4 is wider than 3 um (met4.5b).

## String half unit

Each half is its own device with its own heads, so the string has no special end resistors. The guard ring ties the substrate under the body to VSS, which is the resistor's third terminal in the kit's model. The engine now chooses a unit of 2.85 x 24.26 um (two 12.13 um halves), wider and shorter than the plan's, because the string must settle faster than the plan's did (doc/engine.md).

Note that ngspice gives the res_xhigh_po body no temperature dependence. The body's resistance expression depends on the voltage across it, and the model's tc1 (about -2.6e-3/K at the high sheet value) does not act on it: the kit's own half measures 20724, 20728 and 20718 Ohm at -40, 27 and 85 C (`python3 benches/res_temperature.py`). The plan's 225 kOhm for the middle of the string at ss_cold assumes that coefficient, and so does the sizing engine, which applies the model's coefficients itself (18% more at -40 C, 13% less at 85 C). A bench in ngspice therefore sees a string that is faster at ss_cold and slower at ff_hot than the silicon the engine sizes for.

## Switches

Every switch is a transmission gate, drawn by one Tcl procedure. Sources drop on m1 to the A bar under the devices, drains drop to vias onto the m2 B bar just above it, and the gates rise on m1 to the top edge. The NMOS guard ring brings VSS out on its left side and the PMOS ring (in its own n-well) brings VDD out on its right side.

switch_tg keeps the plan's sizes and serves the first- and second-step bottom-plate gates. At ss_cold it has a dead zone of about 1 MOhm at 0.875 V, which is harmless there, because those gates drive the bottom plates from taps and references that stay at their level through the step.

The input gates and the top-plate reset S1 could not stay switch_tg. switch_vin holds the bottom plates firmly at every input level at ss_cold, so that S1's charge splits alike in the array and in the replica, whose plate is grounded (doc/comparator.md); its leakage only flows between driven nodes. switch_reset must conduct at every tap at ss_cold, so that the top plate settles in the acquisition, and must leak little from the floating top plate at ff, 85 C and 1.62 V, where the plate reaches 1.5 V. A regular 2/0.15 PMOS leaks 0.4 nA there with its source at 1.425 V; the low-threshold 0.42/2 PMOS leaks 3 pA, and 23 pA at 1.5 V. Near 0.9 V at ss_cold neither device of the narrow gate conducts well, so the three slices whose mirror tap lies between 0.8 and 1 V (slices 7, 8 and 9) take switch_reset_mid, with a 2 um NMOS; the other slices keep the 0.42 um NMOS, which injects less charge (doc/comparator.md).

switch_mux had to be at most 100 kOhm at 0.9 V in ss_cold, with the PMOS at L >= 0.3 um to keep its leakage off the multiplexer buses. The study `python3 benches/mux_sizing.py` shows why regular-threshold devices cannot do this. At L = 0.3 um the regular PMOS is so much weaker than at 0.15 um that the dead zone grows to 2.5 MOhm and moves up to 0.95 V, and closing it would take PMOS widths of hundreds of um. Low-threshold devices close it, and the PMOS length then sets the leakage:

| Candidate | nfet W/L (um) | pfet W/L (um) | worst R at ss_cold, 0.3 to 1.5 V | at | PMOS off leakage, ff, 85 C, 1.62 V, 1.2 V across |
|---|---|---|---|---|---|
| regular, minimum length | 1/0.15 | 2/0.15 | 1002 kOhm | 0.875 V | 2.43 nA |
| regular, pfet L = 0.3 | 4/0.15 | 8/0.3 | 2484 kOhm | 0.950 V | 0.00002 nA |
| low threshold, pfet L = 0.35 | 4/0.15 | 4/0.35 | 6 kOhm | 0.875 V | 52.7 nA |
| low threshold, pfet L = 1 (chosen) | 4/0.15 | 4/1 | 26 kOhm | 0.925 V | 0.25 nA |

The chosen gate is four times inside the 100 kOhm bound over the whole tap range, not only at 0.9 V. As a hand check of the leakage, the off gates that matter are those from the top taps, which sum to about 1.2 times the top one because each 75 mV step down cuts the leakage by about six. With 0.25 nA into the 166 kOhm of the middle tap, VLO or VHI moves by about 0.05 mV (0.01 LSB) at ff, 85 C and 1.62 V. At the specification's ff_hot corner (1.98 V) the off PMOS has 0.48 V of reverse gate drive and leaks far less. The low-threshold NMOS is never the leaker, because its gate is at 0 V while both terminals stay at 0.3 V or above.

## Characterisation

`make characterise` runs `signoff extract` and then `python3 -m ristep.cli characterise`, which simulates the extracted netlists at tt and ss_cold with the corner set-up of the locked specification. The capacitor is measured by AC drive of the top plate, the bottom plate and both together at 1 MHz, which separates the plate-to-plate capacitance from each plate's capacitance to ground. Resistance is taken at 0.1 V across, with the substrate at 0 V. Switch on-resistance comes from a 1 mV step across the gate, swept from 0.3 to 1.5 V in 25 mV steps with the gate fully on, and the worst point of the sweep is reported with its voltage.

Figures from `make characterise` on the build of commit b8326eb, and for switch_reset_mid, whose NMOS is now 4 um, on the build of commit e0dac8d:

| Figure | tt | ss_cold |
|---|---|---|
| cap_unit, plate to plate | 28.92 fF | 33.55 fF |
| cap_unit, bottom plate to ground | 1.23 fF | 1.23 fF |
| cap_unit, top plate to ground | 0.68 fF | 0.68 fF |
| res_half (2.85 x 12.13 um) | 8.73 kOhm | 10.03 kOhm |
| switch_tg at 0.3 / 0.9 / 1.5 V | 1.07 / 10.0 / 2.36 kOhm | 1.30 / 779 / 2.70 kOhm |
| switch_tg, worst | 12.4 kOhm at 0.95 V | 1002 kOhm at 0.875 V |
| switch_mux at 0.3 / 0.9 / 1.5 V | 0.22 / 0.78 / 3.50 kOhm | 0.23 / 24.7 / 3.32 kOhm |
| switch_mux, worst | 5.4 kOhm at 1.175 V | 26.5 kOhm at 0.925 V |
| switch_vin at 0.3 / 0.9 / 1.5 V | 0.055 / 0.18 / 0.85 kOhm | 0.055 / 5.09 / 0.79 kOhm |
| switch_vin, worst | 1.29 kOhm at 1.2 V | 5.92 kOhm at 0.925 V |
| switch_reset at 0.3 / 0.9 / 1.5 V | 2.58 / 10.4 / 63.9 kOhm | 3.23 / 661 / 63.9 kOhm |
| switch_reset, worst | 102 kOhm at 1.175 V | 661 kOhm at 0.9 V |
| switch_reset_mid at 0.3 / 0.9 / 1.5 V | 0.22 / 0.81 / 63.9 kOhm | 0.23 / 47.0 / 63.9 kOhm |
| switch_reset_mid, worst | 82 kOhm at 1.3 V | 261 kOhm at 1.0 V |

The extracted wiring capacitance does not change with the corner, because `signoff extract` writes one netlist. The unit measures 6.5% over the hand value below, most of it wiring between the plates (1.85 fF of the 3 um unit at commit 21b1e87 was the strap beside the bottom-plate strip), and the ss_cold value carries the kit's high capacitance corner. The bottom plate gives 0.31 fF per um of side (1.23 fF over 3.9 um), where the engine takes 0.32 fF (doc/engine.md). A lone unit's top plate carries 0.68 fF, but inside an array, with its rails joined and the ring around it, it carries 0.44 fF, and the engine takes that figure (doc/arrays.md).

Slices 7, 8 and 9, whose mirror taps lie at 0.975, 0.9 and 0.825 V, have switch_reset_mid, at most 261 kOhm (at 1.0 V) at ss_cold against switch_reset's 661 kOhm at 0.9 V; with the narrow gate slice 8 kept 0.9 mV of the previous conversion, and with a 1 um NMOS 0.25 mV after a full-scale step of the input (doc/comparator.md). Above 1.2 V the reset gates' resistance is the 0.42/2 um PMOS alone, 64 kOhm at both corners.

## Hand checks

The characterisation compares one point of each kind of figure with a hand calculation or a second simulation and fails when the two differ by more than 30%, which catches a factor of 2 or a swapped plate.

| Figure | Expected | Measured (tt) | Ratio |
|---|---|---|---|
| cap_unit | 2 fF/um2 x 12.25 um2 + 0.19 fF/um x 14 um = 27.16 fF | 28.92 fF | 1.065 |
| res_half | 2000 Ohm/sq x 12.13 / 2.85 + 2 x 188.2 Ohm um / (2 x 2.85 um) = 8.58 kOhm | 8.73 kOhm | 1.018 |
| switch_tg at 0.3 V | the kit's devices alone at the same bias, 1.07 kOhm | 1.07 kOhm | 1.00 |
| switch_mux at 0.3 V | the kit's devices alone at the same bias, 0.22 kOhm | 0.22 kOhm | 1.00 |
| switch_vin at 0.3 V | the kit's devices alone at the same bias, 54.6 Ohm | 54.6 Ohm | 1.00 |
| switch_reset at 0.3 V | the kit's devices alone at the same bias, 2.58 kOhm | 2.58 kOhm | 1.00 |
| switch_reset_mid at 0.3 V | the kit's devices alone at the same bias, 0.22 kOhm | 0.22 kOhm | 1.00 |

The head term uses the kit model's 188.2 Ohm um per head over the head width of W + 1.41 um. The measured resistor is 2% higher than the hand value (4% at the 1.41 um unit of commit 21b1e87) mainly because the model's effective length and width trim the body (L - 0.06 um, W - 0.06 um). The switches agree exactly, because `signoff extract` gives the switches capacitance only, so the comparison checks the measurement (step, sign, terminals and gate drive) rather than the layout. The measurement itself is also tested on stand-in netlists with known values in tests/test_characterise.py.
