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

## Open points

The string_mux cell is not yet placed beside the slices, so the tap lines to slice k and slice 16 - k, and VLO and VHI through the column, are still the engine's assumptions. The block is one wide row (163.54 x 76.49 um), with the taps on its bottom edge and the word lines on its right edge, while the plan runs the string down the left of the slice column. The pins will move with the floorplan of adc8, and the row may have to fold. The engine does not read the multiplexer's wiring yet, and the fault's inl part waits for the linearity bench.

## Predictions against ngspice

The prediction bench fills this section.
