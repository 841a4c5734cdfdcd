# Sizing engine

The engine turns the design file design/adc8.toml into device sizes and predicted figures for adc8. It reads the design file, the corners of the locked specification (signoff/adc8.limits.toml) and the process table design/process/sky130.json, chooses the sizes that the design file leaves open, and writes build/design/adc8.json with every size, every predicted figure and the targets report. The leaf cells are drawn from that file: `make` passes each cell's parameters to its Magic script through `ristep params CELL`.

    ristep size design/adc8.toml            # or python3 -m ristep.cli size; writes build/design/adc8.json
    ristep params cap_unit                  # the cell's Tcl parameters, from build/design/adc8.json
    make process                            # regenerates the process table from ngspice (about 60 s)

## Design file

Every quantity carries its unit ("1.5 V", "200 fF", "28 um", "100 kS/s"), and a quantity in the wrong unit, without a unit or with an unknown prefix stops the engine with a message naming the key. So does a missing, garbled or unknown key or section, and a kit other than sky130. Nothing is written then. The sections are:

| Section | Holds |
|---|---|
| converter | bits, references, rate, clock, supply range, corners, and where the limits and process table are |
| targets | the engine's own targets, tighter than the specification's limits |
| string | forcing, unit count, candidate unit lengths and widths, Monte Carlo draws and seed |
| array | pitch of the unit cell around the capacitor, bus length, plate parasitics per um |
| switch_tg, switch_mux | the switch leaf cells |
| comparator | what the engine does not choose: tails, loads, stage 2, feedback switch |
| search | what it chooses from: unit capacitor, first coupling capacitor Cv, bleed, input pair, latch pair |
| bias, logic, switching | power inputs |
| phase | the conversion sequence, once |

The phase table gives each phase of the 32-cycle conversion as `from` and `to` cycles (a phase runs from the start of `from` to the end of `to`, and `fraction` shortens its last cycle). The sequencer's decode and the phase sources of the slice benches will be generated from it. The engine takes the step-2 window (select to strobe 2, 2.5 us) and the conversion time (sampling instant to output, 4.06 us) from it.

## Process table

`python3 -m ristep.process` runs 78 single-device ngspice decks at tt, ss_cold and ff_hot and writes the table, which starts with a line saying it is generated and lists every method in its "notes". Per corner it holds, for nfet_01v8, pfet_01v8 and their low-threshold versions, the weak-inversion slope factor, the EKV threshold and specific current, the body-effect coefficient, the threshold mismatch coefficient (from a Monte Carlo of 300 pairs with the kit's mismatch switched on, within 4% of the kit's own coefficients), oxide and gate capacitance per area, drain junction capacitance per width and off leakage per width. It also holds the on-resistance, leakage and junction capacitance of the two switch cells, the MiM area and perimeter capacitance and matching, and the res_xhigh_po sheet and head resistance, matching and temperature coefficients.

## Equations

| Function in ristep/sizing/equations.py | Reference thesis | Used for |
|---|---|---|
| string_output_resistance, string_total_for_output | Chapter 4 Section 4.1.1, Equations 4.3 and 4.4 (Rt/4, Rt/8, Rt/16) | string tau |
| settling_time_constants, time_constants_per_bits, settled_error | Sections 4.1.1 and 4.2.1.3.1, Equations 4.22 to 4.25 | tap error at strobe 2 |
| string_matching_bound | Section 4.1.1.1, Equation 4.12 | string unit area, with the Monte Carlo below |
| array_load_units, array_load | Section 4.2.1.3, Equations 4.19 to 4.21, plus junction, bottom-plate and bus capacitance | string load and tau |
| thresholds | Section 4.2, Equation 4.2 | second-step thresholds |
| pair_offset_sigma | Chapter 2 Section 2.2, Equation 2.1, with the kit's coefficients | offset terms |
| divider_gains, refer_to_vin, injection_mismatch_sigma | Chapter 4 Section 5.4, Chapter 8 Section 2.1.1.1 | residual offset at VIN |
| latch_tau | Chapter 4 Section 5.6 | latch regeneration constant |
| optimum_stage_count | Chapter 4 Section 5.3, Equations 4.36 and 4.37 | comparator study |

The residual offset has five terms, each referred to VIN through the two capacitive dividers (the array against Cv in series with the stage-1 gate, then Cv against the gate): the stage-1 pair divided by 1 + A1, the stage-2 pair divided by A1 k2 (1 + A2), where k2 is the stage-2 coupling divider, the injection mismatch of the stage-2 feedback switch and equaliser divided by A1 k2, the injection mismatch of S1 against its dummy copy on the top plate, and the latch pair divided by A1 k2 A2. The stage gain is the pair's transconductance over the diode load's, which carries only the part of the current that the bleed sources leave. The mean offset is the rounding of the dummy switch's width to the grid, which is all that the plan's charge-per-farad scaling leaves systematic. That model is thin, and the Monte Carlo of the comparator issue will judge it.

## How the sizes are chosen

The engine judges 2800 comparator candidates (unit capacitor, Cv, bleed, input pair and latch pair) at every corner. A candidate qualifies when its residual offset sigma meets the target at every corner and the stage-1 gate stays between -0.1 V and VDD + 0.2 V in the first step. Qualifying candidates are taken in order of area (array and dummy ring, coupling capacitors and pairs), and for each the string units are tried from the shortest length up, with the narrowest width whose 40-sample INL pass rate meets its target. The first pair of comparator and string that meets every target wins. When none does, the engine keeps the design with the fewest missed targets and prints each miss with its size.

The INL pass rate comes from a Monte Carlo of 200,000 strings (seed 8) with the kit's resistor mismatch, with a comparator offset of the target sigma added at each tap. It is the share of draws that stay within 1 LSB, raised to the 40th power, because the specification demands every one of 40 samples.

The kit's res_xhigh_po model states a temperature coefficient that ngspice does not apply (doc/cells.md). The engine applies it, so the string is sized for silicon that is 18% slower at ss_cold than ngspice shows, and it also records the string resistance without the coefficient for the prediction bench to come.

## Budget

Output of `ristep size design/adc8.toml` at commit 31eb5ef:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| power: preamps | 8.10 uW | 7.29 uW | 8.91 uW |
| power: bias | 0.36 uW | 0.32 uW | 0.40 uW |
| power: string | 1.59 uW | 1.16 uW | 2.13 uW |
| power: logic (3 uW target) | 3.00 uW | 2.43 uW | 3.63 uW |
| power: logic leakage (assumed) | 0 | 0 | 4.00 uW |
| power: switching | 0.73 uW | 0.68 uW | 0.79 uW |
| power: total | 13.78 uW | 11.89 uW | 19.86 uW |
| residual offset sigma at VIN | 0.227 mV | 0.216 mV | 0.247 mV |
| of which stage-1 pair | 0.183 mV | 0.181 mV | 0.189 mV |
| of which S1 and dummy injection | 0.123 mV | 0.102 mV | 0.148 mV |
| of which latch | 0.041 mV | 0.043 mV | 0.042 mV |
| of which stage-2 pair | 0.037 mV | 0.039 mV | 0.038 mV |
| of which stage-2 feedback and equaliser | 0.012 mV | 0.012 mV | 0.012 mV |
| offset mean at VIN | 0.003 mV | 0.002 mV | 0.004 mV |
| VIN-to-gate gain | 0.672 | 0.692 | 0.643 |
| stage gains A1, A2 | 9.7, 9.6 | 9.5, 9.3 | 9.8, 9.7 |
| predicted DNL (worst of 255 codes in 40 samples, plus tap error) | 0.28 LSB | 0.30 LSB | 0.31 LSB |
| predicted INL (3 sigma at the middle tap) | 0.59 LSB | 0.59 LSB | 0.59 LSB |
| string total, with the kit's temperature coefficient | 908 kOhm | 1239 kOhm | 675 kOhm |
| string total as ngspice simulates it | 912 kOhm | 1048 kOhm | 776 kOhm |
| multiplexer gate, worst over the taps | 5.4 kOhm | 26.5 kOhm | 3.5 kOhm |
| second-step load on a reference bus | 852 fF | 979 fF | 739 fF |
| string tau (Rt/4 plus the multiplexer gate) | 198 ns | 329 ns | 127 ns |
| tap error at strobe 2 from a 0.35 V start | 0.0002 LSB | 0.037 LSB | 0.0000 LSB |
| stage-1 gate in step 1, low and high | 0.46, 1.87 V | 0.20, 1.66 V | 0.73, 2.09 V |
| latch tau | 0.65 ns | 1.41 ns | 0.45 ns |
| noise at VIN, rms (kT/C on top plate and dummy, preamp) | 0.29 mV | 0.23 mV | 0.36 mV |
| conversion time | 4.06 us | 4.06 us | 4.06 us |

The chosen sizes are a 2.5 x 2.5 um unit capacitor (5.1 x 4.7 um pitch), Cv = 600 fF, 90% bleed, an 8/2 um input pair, a 4/2 um latch pair and string units of W = 1.41 um and L = 40 um (two 20 um halves, sigma(R)/R = 0.62%). Of the 2800 candidates, 214 meet the offset and gate targets.

| Target | Worst corner | Predicted | Target | Verdict |
|---|---|---|---|---|
| residual offset sigma at VIN | ff_hot | 0.247 mV | 0.25 mV | met |
| offset mean at VIN | ff_hot | 0.004 mV | 0.15 mV | met |
| tap error at strobe 2 | ss_cold | 0.037 LSB | 0.05 LSB | met |
| 40-sample INL pass rate | tt | 100.0% | 99% | met |
| power at ff_hot | ff_hot | 19.86 uW | 20 uW | met |
| stage-1 gate low in step 1 | ss_cold | 0.20 V | -0.1 V | met |
| stage-1 gate above VDD in step 1 | ff_hot | 0.11 V | 0.2 V | met |

## What moved from the plan

The plan's starting point, run through the same engine (tests/test_engine_hand.py), gives a residual offset sigma of 0.82 mV at tt, more than three times the target. Two things cause it. The 8/4 um input pair holds 137 fF of gate capacitance in the process table, where the plan counted 30 to 45 fF, so the VIN-to-gate gain is 0.36 instead of about 0.7. The latch pair of 1/0.5 um then contributes 0.70 mV at VIN. The engine's choice raises the gain to 0.64 to 0.69 with the larger Cv and unit, raises A1 and A2 to about 9.5 with 90% bleed, and shortens the pair to 8/2 um.

The larger array loads the string more, and with the kit's temperature coefficient the string is 18% slower at ss_cold, so the tap error there takes 0.037 of the 0.05 LSB target. The string units grew from 28 to 40 um for the power target at ff_hot, which also lifts the 40-sample INL pass rate to 100.0% of draws. The plan's power table has no place for the 0.8 uW of switching that the larger capacitors cost, and with the assumed 4 uW of logic leakage the ff_hot total is 19.86 uW against the 20 uW target.

The bleed of 90% leaves 10 nA (stage 1) and 5 nA (stage 2) to pull a railed output back, which the equalisers must cover (design review, finding 2). The comparator issue measures that recovery.

## Reference prototype

The regression in tests/test_equations.py recomputes the prototype's arithmetic from Chapter 4 Section 4 of the thesis, and `ristep size` prints it after the budget:

| Figure | Engine | Thesis |
|---|---|---|
| output resistance from 60 pF and 0.9 ns | 15 Ohm | 15 Ohm |
| string totals, end-driven, centre-tapped, quarter-tapped | 60, 120, 240 Ohm | 60, 120, 240 Ohm |
| unit resistor of the end-driven string (32 units) | 1.875 Ohm | 1.9 Ohm |
| array load, Equation 4.21 | 170.5 units | 170.5 units |
| 170.5 x 59 fF (printed only) | 10.06 pF | 10 pF |
| settling to 1/2 LSB at 10 bits, charged start | 7.6 time constants | 8 |
| the same, precharged from 1/32 of full scale | 4.2 time constants | less than 5 |
| string-matching bound, 5-bit string at 10-bit linearity (printed only) | 0.391% | 0.23% |

The string-matching bound disagrees. Equation 4.12 with n = 5 and N = 10 gives 2^(2 - 10) = 0.391%, while Section 4.1.1.1 states 0.23% for the prototype. We found no reading of the equation that gives 0.23%, so the engine uses the equation as written and prints both. For adc8 (4-bit string, 8-bit linearity) the equation gives 1.1%, and the engine's Monte Carlo, not the bound, sets the unit size.

## Hand checks

Each kind of predicted figure is compared at one point, the plan's starting point at tt, with a hand calculation in tests/test_engine_hand.py, within 5% (10% for the latch). Any factor of 2 or missing divider fails.

| Figure | Hand calculation | Engine |
|---|---|---|
| array load on a bus | 42.5 x 9.24 fF + 16 x 3.35 fF (multiplexer junctions) + 22.5 x 1.34 fF (slice switches) + 120 x 0.77 fF (bottom plates) + 60 fF (bus) = 629 fF | 629 fF |
| string tau | (640 kOhm / 4 + 5.4 kOhm) x 629 fF = 104 ns | 103 ns |
| residual offset, stage-1 pair term | 5.27 mV um / sqrt(32 um2) = 0.93 mV, / (1 + 6.3) / 0.363 = 0.35 mV | 0.352 mV |
| residual offset, latch term and total | 5.27 / sqrt(0.5) = 7.45 mV, / (6.3 x 0.72 x 6.5) / 0.363 = 0.70 mV; total 0.82 mV | 0.704, 0.823 mV |
| latch tau | (4.29 + 3.56) fF/um2 x 0.5 um2 + 0.91 fF + 5 fF = 9.8 fF, / (109 uS + 1.1 uS) = 89 ps | 89 ps |
| string at ss_cold, temperature factor | 1 + 2.62e-3 x 65 + 2.7e-6 x 65^2 = 1.182 | 1.182 |

Here 0.363 is the VIN-to-gate gain: the gate holds 4.29 fF/um2 x 32 um2 + 5 fF = 142 fF, Cv in series with it is 83 fF, so the array divider is 148 / (148 + 6.8 + 83) = 0.622 and the coupling divider 200 / 342 = 0.585. The gains come from the EKV transconductance at 100 nA in the 8/4 pair (inversion coefficient 0.10) against 15 nA in the 1/1 load (0.03), 1 / 0.15 x 0.916 / 0.972 = 6.3.
