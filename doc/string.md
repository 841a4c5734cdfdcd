# Reference string and tap multiplexer

The reference string has 16 units of res_xhigh_po between T0 (VREFN, 0.30 V) and T16 (VREFP, 1.50 V). Each unit is two halves in series, and each half is one res_half leaf cell (doc/cells.md), W = 2.85 um and L = 12.13 um at the engine's present choice rather than the plan's 1.41 x 14 um (doc/engine.md). The tap multiplexer has 32 switch_mux gates, one from each tap Tm to VLO (m = 0 to 15) and one from each tap Tm to VHI (m = 1 to 16). Word line Sm and its complement SBm close Tm to VLO and T(m+1) to VHI at once.

The tiler draws three cells from one string placement (ristep/tiler/string_placement.py): `string` alone, `tap_mux` alone and `string_mux`, the two joined, which is the block the converter will use. The same placement writes each cell's schematic (build/tiler/string.spice, tap_mux.spice and string_mux.spice) and a placement file with the wire lengths (build/tiler/string_mux.json), so layout and schematic cannot disagree on which half belongs to which unit or which gate to which word.

    ristep tile string_mux                  # build/gds/string_mux.gds, build/tiler/string_mux.spice and .json
    make strings                            # string, tap_mux and string_mux, after res_half and switch_mux
    python3 benches/string_taps.py          # tap resistances of the extracted string_mux at tt, ss_cold and ff_hot

## Placement

The 32 halves stand in one row of 34 slots, with a shorted dummy half in slot 0 and in slot 33. A dummy's heads are tied to its own guard ring, so it sits on VSS. Unit m takes slots 16 - m and 17 + m, which are mirrored through the centre of the row, so every unit has its centroid at the centre and a linear gradient along the row cancels at every tap. With one row, a gradient across the row is the same for every half. The row reads as follows (a is the half nearer T(m), b the half nearer T(m+1), d a dummy):

    slot   0   1   2   3  ...  14  15  16  17  18  19  ...  31  32  33
    half   d  15b 14a 13b ...  2a  1b  0a  0b  1a  2b  ...  14b 15a  d

Even units are entered from the left half and odd units from the right, so every tap from T1 to T15 joins the bottom heads of two neighbouring halves. The even taps lie left of the centre and the odd taps right of it, T0 at the centre and T16 at the left end:

    T16 T14 T12 T10 T8 T6 T4 T2 T0 T1 T3 T5 T7 T9 T11 T13 T15

The two halves of a unit are joined over the row by a 1 um metal3 link on its own track. The links nest, the shortest (unit 0) lowest. Unit 0 takes the innermost pair on purpose. The links' resistance then grows towards VREFP, where the kit's resistor model is lowest (it falls by about 0.65 Ohm a unit from T0 to T16 with the voltage on it), and the two nearly cancel. The layout of commit 1637fee had the opposite order (unit 0 outermost), and extracted with wire resistance it bowed by 0.045 LSB at T8 at tt, against 0.011 LSB at worst now (table below).

The slot pitch is 4.81 um, the half's 4.51 um plus 0.3 um, which keeps the select implants of neighbouring guard rings 0.41 um apart. The closest taps in one switch row are one and a half slots apart, and 1.5 x 4.81 um just holds a 5.67 um switch and the 1.5 um gap used between switches in the slices. The placement refuses a pitch that cannot.

tests/test_string.py checks that every unit's centroid is on the centre within 1 nm, for 2 to 32 units, and that a half moved one slot inwards (either half, either way) fails, as do a unit with two halves of one kind, an odd or non-integer unit count, a pitch narrower than the half and a pitch that leaves no room for the switches. It also walks the string from T0 to T16 through the placement, and compares the tiler's schematic, placement file and GDS with the placement.

## Multiplexer

The multiplexer lies under the string in two rows, the VLO gates in the upper row and the VHI gates in the lower one. Each gate stands under its tap, and the tap's metal3 line comes straight down from the string, lands on the A pin of the VLO gate and then of the VHI gate, and ends at the bottom edge as the pin. T0 has only a VLO gate and T16 only a VHI gate. Every tap line has the same shape from the string to the bottom edge (38.5 um) and every tap link between two heads the same length (4.81 um), so the taps see the same wiring.

Each row has its bus (VLO or VHI) and a VSS and a VDD rail on metal2 under it. The gates' B bars drop on metal3 to the bus, and the guard rings drop on metal1 to the rails. The 32 word lines run on metal2 tracks over the VLO row to the right edge. The VLO gates' enables rise to them on metal1 and the VHI gates' enables on metal3, over the VLO row. The supplies leave on two metal3 lines at the left edge, and VSS continues up to the string's metal1 rail, which ties every half's guard ring.

| Pin | Layer and place | Function |
|---|---|---|
| T0 to T16 | metal3, bottom edge, under each tap | taps; T0 goes to VREFN and T16 to VREFP |
| VLO | metal2, right edge | low second-step reference, from Tm |
| VHI | metal2, right edge | high second-step reference, from T(m+1) |
| S0 to S15 | metal2, right edge | word line m, asserted high |
| SB0 to SB15 | metal2, right edge | complement of word line m |
| VDD | metal3, bottom left | the gates' n-wells |
| VSS | metal3, bottom left | the gates' p-rings and the string's guard rings, which are the resistors' body |

The string alone has T0 to T16 and VSS at its bottom edge on metal3, and tap_mux alone has the pins of string_mux. Every pin is labelled in the cell itself.

![string_mux](pictures/string_mux.png)

The picture is drawn from build/gds/string_mux.gds by `python3 -m ristep.picture` (`make pictures`). The string is on top with its links, and the multiplexer is below with its word-line tracks.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| string | 163.54 x 41.05 | 6713 |
| tap_mux | 163.54 x 35.44 | 5796 |
| string_mux | 163.54 x 76.49 | 12509 |

The areas are signoff's lvs figures at commit 90ba699. The halves take 2590 um2 of the string. Most of the rest is the channel of sixteen links over the row.

Every cell passes `signoff run signoff/adc8.toml --only drc,lvs,pex` at commit 90ba699. The string cells are extracted with wire resistance (parasitics = "rc" in signoff/adc8.toml), because the links between the halves are in series with the units. tap_mux has capacitance only.

## Tap resistances

`python3 benches/string_taps.py` drives the extracted string_mux (build/extracted/string_mux.spice, from `signoff extract signoff/adc8.toml string_mux`) with VREFP on T16 and VREFN on T0. An operating point gives each unit's resistance, and .tf gives the resistance seen at T8 alone and at VLO and VHI through the gates of every word. The bench works out T8's own resistance a second time by hand from the unit resistances, Rt/4 for an even string (Chapter 4 Section 4.1.1, Equation 4.3 of the reference thesis), and fails if the two differ by more than 2%. A gate's share is what VLO or VHI sees less its tap's own resistance. The figures below are from the build of commit 90ba699.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| string, extracted | 279.8 kOhm | 321.5 kOhm | 237.8 kOhm |
| unit, extracted mean | 17.488 kOhm | 20.096 kOhm | 14.863 kOhm |
| unit, engine without the temperature coefficient | 17.157 kOhm | 19.710 kOhm | 14.603 kOhm |
| unit, engine (string_total_ohm / 16) | 17.072 kOhm | 23.292 kOhm | 12.712 kOhm |
| unit spread, largest less smallest | 0.047% | 0.034% | 0.065% |
| largest tap error from the end-point line | -0.0064 LSB at T13 | -0.0045 LSB at T15 | -0.0107 LSB at T10 |
| T8 alone, .tf | 69.96 kOhm | 80.39 kOhm | 59.46 kOhm |
| T8 alone, Rt/4 by hand | 69.95 kOhm | 80.38 kOhm | 59.45 kOhm |
| engine string_output_ohm | 68.29 kOhm | 93.17 kOhm | 50.85 kOhm |
| engine string_output_ohm without the temperature coefficient | 68.63 kOhm | 78.84 kOhm | 58.41 kOhm |
| T8 through its worse gate (VHI from T8) | 70.83 kOhm | 105.12 kOhm | 59.94 kOhm |
| worst gate beyond its tap | 5.53 kOhm (VHI from T12, 1.2 V) | 24.73 kOhm (VHI from T8, 0.9 V) | 3.66 kOhm (VHI from T16, 1.5 V) |
| engine mux_worst_ohm | 5.38 kOhm | 26.49 kOhm | 3.51 kOhm |
| engine string_output_ohm + mux_worst_ohm | 73.67 kOhm | 119.66 kOhm | 54.35 kOhm |

The extracted unit is 1.8 to 2.0% above the engine's figure at every corner. The engine's half is the sheet and head resistance of the process table, and the extracted one carries the kit model's trimmed width and length (doc/cells.md gives 2% for the lone half) and the wiring, about 35 Ohm a unit in the head vias and links. At ss_cold and ff_hot the engine's own figures differ more, because it applies the kit's temperature coefficient, which ngspice leaves out for this resistor (doc/cells.md). Against the engine's figures without it, T8 through its gate reads 105.12 kOhm at ss_cold where the engine would give 105.33 kOhm.

The gates agree with the process table's single switch within 7% at ss_cold (24.73 against 26.49 kOhm), where the worst point is the middle tap, and within 3% at tt and 5% at ff_hot, where it is near the top. At ss_cold the string's own 80 kOhm at T8 is three times the gate's share.

The tap errors are systematic only: the extracted netlist has no mismatch. They come from the resistor's fall with voltage, the links and the end taps' lines, which carry the string's current from the T0 and T16 pins. They stay under 0.011 LSB at every corner.

## Wiring for the engine

The placement file build/tiler/string_mux.json carries the wire lengths, as the arrays' placement files do: each tap's link (4.81 um, none for T0 and T16) and line (38.5 um down to the pins), the VLO bus (149.1 um) and the VHI bus (156.3 um), each unit's link (4.81 to 149.1 um across and 2.2 to 41.2 um up and down) and each word line's track (84.2 to 156.3 um). The engine reads none of them yet.

The bench also sums the extracted wiring capacitance on the nets that the engine's load terms cover. VLO carries 85.0 fF and VHI 79.9 fF of wiring, of which 49 fF are the 16 gates' own B-side wiring (3.07 fF in the extracted switch_mux) and the rest the bus and its drops, mostly coupling to the VSS and VDD rails beside it and to the tap lines that cross it. The engine's array_load counts the gates' junctions on a bus (16 x 3.35 fF at tt) and 600 um of bus through the slices at 0.1 fF/um, and nothing for this wiring, which is 4.6% of its 1.86 pF at tt. T8 carries 15.0 fF inside string_mux, where tap_capacitance takes 5 fF of wire for the whole line to the slices of the middle tap.

## Planted fault

tests/faults/string_resistor_shorted.patch lays metal1 straps over both halves of unit 5 in the tiler's string drawing, so T5 and T6 become one net in the layout, while the schematic from the placement keeps the unit. Its [[fault]] entry in signoff/adc8.toml builds with `make strings` and names lvs on string_mux. On a copy of the project at commit 90ba699 with the patch applied and `make strings` run, `signoff run signoff/adc8.toml --only lvs` gave:

    FAIL  lvs          33 of 35 items passed, 12 s
            fail string: the ports T5 and T6 are shorted
            fail string_mux: the ports T5 and T6 are shorted

The plan also asks this fault to fail inl, which needs the linearity bench.

## Predictions against ngspice

The prediction bench (benches/predict.py, `signoff sim signoff/adc8.toml predict --corner C`) holds three of the engine's figures against ngspice on extracted cells at every corner. It is a command bench on the extracted latch, which signoff hands it. It extracts cap_array4, the switch cells and the string cells itself with `signoff extract` into its own run folder, because a command bench gets one cell's netlist and signoff's own extraction is the one to characterise. The engine's figures come from the engine's code for the drawn design in build/design/adc8.json, evaluated at the run's supply with the process table of the engine corner of the same process and temperature (ff_hot for ff_low), so a change to the engine shows without a rebuild.

| Figure | Simulation | Engine figure |
|---|---|---|
| latch_tau_error_pct | extracted latch fired by STROBE, input bisected in 24 steps towards its balance, slope of ln\|v(lxp) - v(lxm)\| between 10 and 100 mV in the most balanced decision | latch_tau_s |
| array_load_error_pct | AC current at 100 kHz into VHI, then VLO, with the other bus held: fifteen extracted cap_array4 wired as slices 1 to 15 in step 2, the extracted bottom-plate gates (VHI or VLO gate closed, VIN and Tk gates open), each top plate on the comparator's coupling capacitor and gate load, sixteen multiplexer gates a bus; the worse bus | load total_f |
| string_tau_error_pct | the same network on the string and multiplexer with word 7 closed (T7 on VLO, T8 on VHI), both buses released 0.35 V below their taps, slope of ln\|error\| at VHI between 35 mV and 1.05 mV | (Rt/4 + multiplexer) x load, with Rt as ngspice simulates it |

The string and multiplexer are the extracted string_mux (rc, doc above). The column's bus is not drawn yet, so the engine's 60 fF of bus wiring is added on each bus in the simulation as well, and that part of the comparison is the engine against itself. The tap lines' own loads (the first-step gates and resets of the slices) are left out of the string run. The closed word's SB line falls with S, so both devices of the closed multiplexer gates conduct, as in the converter; an earlier form of the bench held SB at VDD, and at ss_cold its operating point then rested far off the tap, which the bench now refuses.

The engine's second-step load counts the arrays in series with their top plates, kC((16 - k)C + Ct) / (16C + Ct) summed over the slices, which is Equation 4.19 of the reference thesis (Chapter 4 Section 4.2.1.3) when Ct = 0, with C the kit unit plus the extracted array's wiring between the plates and Ct the top plate's rail, Cv1 in series with the gate load and S1's open side. Each switch cell has its open and closed capacitance in the process table, and the coupling between nets on different buses comes from the tiler's placement (the engine notes, Second-step load). Figures from the clean-clone `.ci/run` of commit 4f37af8 (its `signoff run signoff/adc8.toml`):

| Corner | Latch tau, ngspice / engine | Array load on VLO, VHI / engine | String tau, ngspice / engine | Errors: latch, load, string |
|---|---|---|---|---|
| tt | 2.866 / 2.830 ns | 3181, 3192 / 3121 fF | 258.4 / 231.0 ns | 1.2%, 2.2%, 10.6% |
| ss_cold | 48.03 / 49.64 ns | 3365, 3283 / 3336 fF | 391.6 / 351.4 ns | 3.3%, 1.6%, 10.3% |
| ff_hot | 1.462 / 1.460 ns | 2965, 2972 / 2893 fF | 213.2 / 179.1 ns | 0.1%, 2.6%, 16.0% |
| ff_low | 3.673 / 3.598 ns | 2976, 2971 / 2893 fF | 217.3 / 179.1 ns | 2.0%, 2.8%, 17.6% |

Every row holds. The array load agrees within 3% at every corner. On this network the string constant is 10 to 18% above the engine's, which takes the multiplexer's worst on-resistance over the taps and leaves out the capacitance along the string itself (the resistor bodies and the open multiplexer gates on every tap), so it settles a little slower in ngspice than Rt/4 and one gate would. The tap lines' loads slow the string further in the whole converter, so the margin to the 30% row is smaller there than this table shows; the whole converter has not been measured.

Before this load (commit 2d64627) the engine gave 1859, 2089 and 1642 fF at tt, ss_cold and ff_hot against 2965 to 3365 fF in ngspice, and the load and string rows missed by 38 to 53% (`signoff sim signoff/adc8.toml predict --corner tt,ss_cold,ff_hot,ff_low -j 4` there). The planted fault array_load_doubled, which doubles the engine's load, then landed 17% over the simulation and escaped. With the full load the faults check of the run above caught it: predict_array_load read 94.6 to 103.1% over the four corners.

The full load first went in with the offset bench's references and the engine's tap error still taken as one time constant from a 0.35 V start. With the string constant at ss_cold grown from 250 to 399 ns, that reference was 1.46 mV (0.31 LSB) off at strobe 2, the preamp's lag behind it added 3.8 mV of recovery, and the full run at commit 32d4de7 failed both offset rows (1.711 mV for the Monte Carlo at tt, 5.227 mV at ss_cold). The extracted network does not settle like that (Tap settling, below), so the engine and the offset bench now start from the level that the buses share with the arrays (the engine notes, Second-step settling).

### Second methods

The latch constant was measured a second way, from the admittance of the regenerating nodes at the metastable point. An inductor of 1 MH across the two nodes holds them together for the operating point and is open at 1 MHz, where a differential AC current gives the node capacitance (imaginary part) and the net negative conductance (real part). Their ratio agrees with the transient's slope within 4%, and the trip point with the engine's within 33 mV.

| Corner | Transient slope | Admittance: C, -G, C / -G | Trip point, admittance / engine |
|---|---|---|---|
| tt | 2.866 ns | 134.0 fF, 46.35 uS, 2.891 ns | 0.640 / 0.631 V |
| ss_cold | 48.03 ns | 110.8 fF, 2.22 uS, 49.88 ns | 0.549 / 0.548 V |
| ff_hot | 1.462 ns | 138.7 fF, 93.76 uS, 1.479 ns | 0.729 / 0.696 V |
| ff_low | 3.673 ns | 129.1 fF, 34.82 uS, 3.708 ns | 0.576 / 0.567 V |

The array load was split by copies of the tt deck with parts taken out (NMOS-only closed multiplexer gates, as the bench had them). The fifteen arrays alone, their bottom-plate nets tied to the buses, carry 1683 to 1689 fF, and 2036 to 2042 fF with the comparator's coupling capacitor and gate load on each top plate. The slices' bottom-plate gates alone carry 818 to 825 fF, and the string and multiplexer 188 fF, or 214 fF with both devices of the closed gate on. These parts add up within 1 fF to the whole. The engine's terms follow the same split (the engine notes, Second-step load).

The string constant at tt, 258.4 ns, is 14% above the hand figure of T8 through its gate (70.83 kOhm from the tap resistance bench above) times the measured load of 3.19 pF, 226 ns. The rest is the string's own capacitance along its length, which a lumped figure leaves out, so the string and multiplexer behave nearly as the engine's formula says.

### Latch constant in the engine

Once STROBE has discharged the precharged nodes, each side of the latch is an inverter of a cross-coupled NMOS and PMOS whose NMOS source sits on the input device, which is in deep triode. The balanced latch rests at the inverters' trip point, 0.55 V at ss_cold and 0.63 to 0.70 V elsewhere, well below half the supply, where both pairs are in weak to moderate inversion. The engine used to evaluate both pairs at half the supply with the 4/1 um EKV fit, which gives pfet_01v8 far too little transconductance there, and put 70 fF on each node.

The engine now finds the trip point from a saturated sweep of the 4/2 um latch device in the process table (nfet_01v8_latch, pfet_01v8_latch), takes gm from the slope of the sweep, degenerates the NMOS by the input device's channel conductance (n times its saturated gm at the input level, 0.87 at tt and 0.75 at ff_hot), and counts on each node the gates of one NMOS and one PMOS, the drain charge that the channels of the other two take as the partner node moves (|cdg|, about a third of cgg), the drain junctions, the gate overlaps (those between the nodes twice), 5 fF of holding buffer and precharge drain, and 18 fF of wiring. The wiring figure is the difference between the extracted and the schematic latch's node capacitance in the admittance runs, 18.0, 18.0 and 18.4 fF at tt, ss_cold and ff_hot. The latch constant does not enter the engine's choice, and `python3 -m ristep.cli size design/adc8.toml` before and after differs only in it:

| Corner | Engine before | Engine now | Extracted latch (transient) |
|---|---|---|---|
| tt | 0.65 ns | 2.83 ns | 2.866 ns |
| ss_cold | 1.41 ns | 49.64 ns | 48.03 ns |
| ff_hot | 0.45 ns | 1.46 ns | 1.462 ns |

The sweep fits the latch's 4/2 um devices. The engine scales it by W/L and W L for the smaller latch pairs that it also offers, which fits them less well.

At ss_cold the latch needs about 850 ns to decide from its most balanced input in the bench, and its constant is 48 ns against a strobe of one cycle, 312.5 ns, which holds about 6.5 constants.

### Bench time

A corner takes 72 to 78 s of wall time, four corners side by side on this machine (`signoff sim signoff/adc8.toml predict --corner tt,ss_cold,ff_hot,ff_low -j 4` on the working tree after commit a22fa03, with the figures of the table above): 26 latch transients of under a second each, one admittance run, the extraction of six cells, one AC run, and the operating point and transient of the string, which is the longest part with the string extracted with wire resistance. The transient runs for twelve of the engine's time constants; the fit ends 5.8 constants in, so a string 30% slower than the engine says still fits. At 25 constants a corner took 110 to 126 s.

## Tap settling

`make settling` (benches/tap_settling.py) simulates the second step's start on the extracted cells at ss_cold: string_mux, fifteen cap_array4 wired as slices 1 to 15 with their extracted bottom-plate gates, and each top plate on the comparator's coupling capacitor and gate load, as in the prediction bench, with the engine's 60 fF of column bus on each bus. Before the switch, word 15 holds VLO and VHI on T15 and T16, the previous conversion's taps, and every slice's first-step gates hold its bottom plates on its own tap Tk of the extracted string. At the switch the first-step gates open, the step-2 gates close and the word moves to 7. The tap error is the larger distance of VLO from T7 and VHI from T8 at strobe 2, 2.19 us into step 2, against their levels at rest. `--words A B` runs the jump from segment A to segment B. The run fails past the tap_error limit of 0.25 LSB.

Each run took 120 to 200 s on one core (three at a time, beside a sign-off run). The jump from 15 to 7 gave 0.0641 LSB at commit b892015 and the same at commit 32d4de7, where the others were run; the study's network takes nothing from the engine but the bus wiring and the step-2 window, which the two commits share.

| Jump | VLO, VHI off just after the switch | VLO, VHI at strobe 2 | Tap error |
|---|---|---|---|
| 15 to 7 | 157.5, 163.6 mV | 0.238, 0.300 mV | 0.064 LSB |
| 0 to 8 | -170.6, -110.1 mV | -0.300, -0.247 mV | 0.064 LSB |
| 0 to 9 | -240.0, -168.8 mV | -0.291, -0.255 mV | 0.062 LSB |
| 15 to 6 | 225.5, 234.9 mV | 0.221, 0.246 mV | 0.053 LSB |
| 0 to 10 | -309.3, -228.7 mV | -0.192, -0.172 mV | 0.041 LSB |
| 15 to 5 | 293.2, 306.5 mV | 0.108, 0.116 mV | 0.025 LSB |
| 15 to 8 | 88.9, 91.9 mV | 0.109, 0.088 mV | 0.023 LSB |
| 0 to 11 | -379.4, -290.1 mV | -0.093, -0.082 mV | 0.020 LSB |
| 0 to 7 | -101.3, -51.0 mV | -0.068, -0.092 mV | 0.020 LSB |
| 15 to 4 | 364.2, 383.1 mV | 0.044, 0.049 mV | 0.010 LSB |
| 7 to 15 | -402.6, -342.2 mV | 0.000, 0.000 mV | 0.0001 LSB |
| 8 to 0 | 10.9, 279.1 mV | 0.000, 0.000 mV | 0.00002 LSB |

The worst jump ends in the middle of the string, 0.064 LSB (0.30 mV) at strobe 2, a quarter of the 0.25 LSB limit and five times the engine's 0.0118 LSB. The jumps to the ends settle fastest, although they start furthest off, because the string's resistance at T0, T1, T15 and T16 is small.

In the jump from 15 to 7, VHI is 0.33 V off 2 ns after the switch, as the plan's 0.35 V start says, but 126 mV off after 20 ns and 35 mV after 0.4 us: the arrays, which come from their own taps around the middle of the string, share their charge with the buses faster than the string can move them. From there it falls with a constant of about 380 ns. As a hand check, 35.05 mV at 0.4 us decaying with the prediction bench's string constant at ss_cold (391.6 ns) leaves 35.05 mV x exp(-1.788 us / 391.6 ns) = 0.36 mV at strobe 2, against 0.30 mV simulated. One time constant from 0.35 V, as the engine took it before, overstates this error with the full load (0.31 LSB) and understated it with the former load (0.0118 LSB), where the short constant and the large start offset each other in part. The engine now starts from the level shared with the arrays and gives 0.067 LSB for this jump and 0.151 LSB for its worst segment, 5 (the engine notes, Second-step settling), against 0.025 LSB simulated there.

The adc bench's tap_error row will make the same check on the whole converter (`todo:bench:string_settling`).

## Open points

The string_mux cell is not yet placed beside the slices, so the tap lines to slice k and slice 16 - k, and VLO and VHI through the column, are still the engine's assumptions. The block is one wide row (163.54 x 76.49 um), with the taps on its bottom edge and the word lines on its right edge, while the plan runs the string down the left of the slice column. The pins will move with the floorplan of adc8, and the row may have to fold. The engine does not read the multiplexer's wiring yet, and the fault's inl part waits for the linearity bench.

The engine's settling start is a lumped estimate that is pessimistic away from the middle of the string (Tap settling, above), and the engine's own tap-error target of 0.02 LSB is missed at ss_cold, so the design file's comparator search holds only the drawn design (the engine notes, Second-step settling).

The study of tap settling runs at ss_cold only, on a column bus that is the engine's estimate, and without the first-step gates' and resets' loads on the tap lines of the other slices.
