# Capacitor arrays

Every capacitor array of the converter family is tiled from the two MiM leaf cells, cap_unit and cap_dummy (doc/cells.md), by the tiler in ristep/tiler. One placement object per array says which unit belongs to which capacitor, and the GDS, the SPICE schematic and the placement file are all written from it, so layout and schematic cannot disagree. The sizing engine reads the wire lengths of the same placement for its load prediction.

    ristep tile cap_array4                  # build/gds/cap_array4.gds, build/tiler/cap_array4.spice and .json
    make arrays                             # every array below, after the leaf cells
    make ring                               # the dummy-ring check on every array
    make pictures                           # regenerates the pictures in doc/pictures from the built GDS

| Cell | Units | Active block | Dummies | Size (um) | Ports |
|---|---|---|---|---|---|
| cap_array2 | 4 | 2 x 2 | 12 | 28 x 25.8 | TOP, BOT0, BOT1, BOT2, DUM |
| cap_array3 | 8 | 2 x 4 | 16 | 41 x 26.6 | TOP, BOT0, BOT1, BOT2, BOT4, DUM |
| cap_array4 | 16 | 4 x 4 | 20 | 41 x 38.8 | TOP, BOT0, BOT1, BOT2, BOT4, BOT8, DUM |
| cap_array5 | 32 | 4 x 8 | 28 | 67 x 39.6 | TOP, BOT0 to BOT16, DUM |
| cap_replica | 16 | 4 x 4 | 20 | 41 x 35.6 | TOP, BOT, DUM |

An n-bit array holds the terminating unit C0 and the binary capacitors C1 to C2^(n-1), each on its own bottom-plate net (BOT0, BOT1, BOT2 and so on), with one top plate TOP. The replica is the comparator's dummy input, sixteen units on one bottom-plate net. Every array has a complete ring of dummy units, whose plates are all tied to DUM. The sizes are the boundary of the cell, including the bus channel below the ring and a 1 um pin margin on each side.

## Placement

The active block is square for an even number of bits and twice as wide as it is tall for an odd number. Positions are taken in pairs mirrored through the centre of the block, nearest the centre first. C0 and C1 share the innermost pair, one unit each, and every other capacitor takes whole pairs, so its centroid is exactly at the centre and a linear gradient in any direction cancels. The pairs are handed out so that each capacitor gets its share of every distance from the centre, which also spreads a quadratic gradient evenly. The 4-bit array comes out as follows (row 4 at the top, d for a dummy):

    d d d d d d
    d 8 8 4 4 d
    d 8 8 1 2 d
    d 2 0 8 8 d
    d 4 4 8 8 d
    d d d d d d

A single unit cannot sit at the centre of an even grid, so C0 and C1 are allowed to be half a pitch off in each direction. Every other capacitor must be at the centre within 1 nm. tests/test_tiler.py checks this for every size, and checks that a single unit one place further out and an eight-unit capacitor with one unit moved by a column both fail.

## Wiring

The unit pitch is 6.0 x 5.2 um for the 3 x 3 um unit. Magic's rule capm.11 keeps a MiM 1.34 um from any metal3 that does not surround it, and the bottom plate reaches 1.86 um past the unit on the side of its contact strip, so the pitch is the unit plus 3.0 um across. At the first 2.6 um the neighbouring bottom plate came within 0.94 um and Magic found 780 errors in the 4-bit array. The leaf script now refuses such a pitch.

The top plate leaves each unit on an m4 rail along its top edge, and the tiler joins the rails of neighbouring active units in a row. Each active unit also carries an m4 strap from its bottom edge up to its rail, between the plate's contact and the bottom-plate strip, and the tiler joins the straps of units stacked in a column. The dummies have no strap. Their rails sit at the height of the active rows' rails, so the top plate can only leave the ring through the band between two rows. It leaves on m4 through the middle band of the right-hand column, where the comparator will sit.

Each bottom plate drops an m3 tab to the bottom edge of its unit. A via2 takes it down to an m2 jog in the 0.6 um channel under the unit, which runs right to a via1 on that capacitor's m1 track. Each column has one track for each capacitor that has units in it, 0.3 um wide on a 0.6 um pitch starting 1.3 um into the column, and the tracks run down under the ring to one m2 bus per capacitor. The buses leave on the left, where the bottom-plate switches will be. The dummies' plates are joined on m4 along the top and bottom rows of the ring and on m3 from tab to plate up the side columns, and DUM leaves on m4 at the lower left.

![The 4-bit array](pictures/cap_array4.png)

The picture is drawn from build/gds/cap_array4.gds by `python3 -m ristep.picture` (`make pictures`).

## Extracted capacitance

Each array was extracted by `signoff extract` and measured in ngspice at tt by `make characterise` on the build of commit 28e0fd1, with the 3.5 um unit of the engine's present choice. Each bottom-plate net is driven alone with every other port at AC ground, which gives its capacitance to the top plate. Driving the top plate alone, and all bottom plates together, gives what each plate carries besides. The hand value of a unit is the kit's 2 fF/um2 over 12.25 um2 plus 0.19 fF/um over 14 um of edge, 27.16 fF.

| Cell | Between the plates | By hand | Ratio | Top plate to the rest | Bottom plates to the rest |
|---|---|---|---|---|---|
| cap_array2 | 116.34 fF | 108.64 fF | 1.071 | 3.57 fF | 9.68 fF |
| cap_array3 | 232.96 fF | 217.28 fF | 1.072 | 5.23 fF | 18.03 fF |
| cap_array4 | 466.55 fF | 434.56 fF | 1.074 | 7.11 fF | 29.76 fF |
| cap_array5 | 933.71 fF | 869.12 fF | 1.074 | 11.70 fF | 57.03 fF |
| cap_replica | 466.26 fF | 434.56 fF | 1.073 | 7.22 fF | 24.10 fF |

The extracted unit is 7% above the hand value, about 2 fF, from the wiring between the plates (the top-plate strap beside the bottom-plate strip, and the plate contacts). The lone unit shows 6.5% (28.92 fF in doc/cells.md).

The ratio error of a capacitor is its share of the total less its nominal share. Code j of the second step puts the capacitors of its set bits on VHI, so a ratio error moves its threshold by the error times the span of the step, which is as many LSB as the array has units (16 LSB for the 4-bit array of adc8). The cost in LSB below is for a converter whose second step is that array.

| Cell | Capacitor | Measured | Ideal | Ratio error | Cost |
|---|---|---|---|---|---|
| cap_array2 | C0 | 29.090 fF | 29.084 fF | +0.005% | +0.0002 LSB |
| | C1 | 29.091 fF | 29.084 fF | +0.006% | +0.0002 LSB |
| | C2 | 58.156 fF | 58.169 fF | -0.011% | -0.0004 LSB |
| cap_array3 | C0 | 29.096 fF | 29.120 fF | -0.010% | -0.0008 LSB |
| | C1 | 29.204 fF | 29.120 fF | +0.036% | +0.0029 LSB |
| | C2 | 58.182 fF | 58.239 fF | -0.025% | -0.0020 LSB |
| | C4 | 116.474 fF | 116.478 fF | -0.002% | -0.0001 LSB |
| cap_array4 | C0 | 29.207 fF | 29.159 fF | +0.010% | +0.0016 LSB |
| | C1 | 29.221 fF | 29.159 fF | +0.013% | +0.0021 LSB |
| | C2 | 58.302 fF | 58.319 fF | -0.004% | -0.0006 LSB |
| | C4 | 116.530 fF | 116.637 fF | -0.023% | -0.0037 LSB |
| | C8 | 233.288 fF | 233.274 fF | +0.003% | +0.0005 LSB |
| cap_array5 | C0 | 29.207 fF | 29.178 fF | +0.003% | +0.0010 LSB |
| | C1 | 29.221 fF | 29.178 fF | +0.005% | +0.0015 LSB |
| | C2 | 58.428 fF | 58.357 fF | +0.008% | +0.0024 LSB |
| | C4 | 116.729 fF | 116.714 fF | +0.002% | +0.0005 LSB |
| | C8 | 233.219 fF | 233.427 fF | -0.022% | -0.0071 LSB |
| | C16 | 466.904 fF | 466.854 fF | +0.005% | +0.0017 LSB |

The worst threshold of the 4-bit array is that of code 6 (C2 and C4 on VHI), 0.0042 LSB low, and that of the 5-bit array code 8, 0.0071 LSB low. These are systematic errors of the drawn wiring, well under the plan's 0.01 LSB for capacitor mismatch, so the arrays cost the converter nothing that shows in DNL. The kit's random mismatch of the unit (0.22% for the 2 x 2 um unit, less for 3.5 x 3.5 um) is not in these figures. The replica carries 0.3 fF less between its plates than the 4-bit array and 0.11 fF more on its top plate, a 0.1% difference in the charge that S1 sees on the two inputs.

## Top- and bottom-plate load in the engine

The engine scales the top plate's parasitic by the pitch. Its figure, 0.068 fF per um of pitch, was taken from the extracted 4-bit array at commit 21b1e87, 6.57 fF over 16 units of 6.0 um; at the 3.5 um unit (6.5 um pitch, commit 28e0fd1) the array's 7.11 fF gives 0.0684 fF/um. A lone unit shows 0.68 fF, half as much again, because in the array the rails are joined and the ring surrounds every unit.

For the second-step load the engine adds the array's bottom-plate wiring to the plates: the tiler's wire length of one array, times 0.048 fF/um, which is the area term of a 0.3 um m1 track (0.3 um x 25.8 aF/um2) and the fringe of one of its edges (40.6 aF/um), the other edge facing a neighbouring track. Half of each slice's wiring is counted on each reference bus. For the 4-bit array at tt the hand calculation from the placement file and the extracted netlist is:

| | Engine | Extracted |
|---|---|---|
| plates | 16 x 0.32 fF/um x 3.9 um = 20.0 fF | |
| wiring | (28.3 + 41.3 + 63.2 + 104.3 + 129.1) um x 0.048 fF/um = 17.6 fF | |
| bottom plates to the rest, all driven together | 37.55 fF | 29.76 fF |

The engine is 26% high (commit 28e0fd1; 27% at the 3 um unit of commit 21b1e87), inside the 30% of the hand checks. The plate term is the lone unit's, and in the array the neighbouring plates and the tracks under them take part of each plate's fringe. The measurement moves all bottom plates together, so the capacitance between bottom-plate nets of different capacitors (22 fF at commit 21b1e87) does not show. In the second step the nets of a slice sit on VLO and VHI, and part of that 22 fF loads the buses, so the true load lies between the two columns. The prediction bench will measure it. `make characterise` repeats this comparison and fails beyond 30%.

When the wire term came in (commit 21b1e87) the engine's second-step load at tt was 1241 fF a bus, 123 fF of it array wiring, and the tap error at strobe 2 at ss_cold 0.0503 LSB against the engine's target of then, 0.05 LSB. The present figures, 1859 fF and 0.0118 LSB against a 0.02 LSB target, are in doc/engine.md. The specification's limit is 0.25 LSB.

## Dummy-ring check

`python3 -m ristep.dummy_ring --placements build/tiler GDS ...` is the project's own layout check. It reads each array's GDS with KLayout's Python module and takes every instance of cap_unit and cap_dummy in the array's top cell. It fails when:

- the GDS or the placement file is missing or cannot be read, or the GDS has no cell of the array's name;
- a unit is turned, mirrored or scaled, or lies more than 1 nm off the pitch;
- the number of active or dummy units, or any unit's position, differs from the placement (16 and 20 in the 4-bit array);
- the placement itself does not hold a complete ring, 2 (rows + columns) + 4 dummies;
- an active unit lacks a unit on any of its four sides;
- the GDS has no active unit at all.

A flattened array or a renamed unit cell therefore leaves the check with nothing to count, and it fails. tests/test_dummy_ring.py draws stand-in arrays with gdstk and covers a good array and a good replica, one side dummy and one corner dummy removed, the ring left out of both placement and layout, a renamed unit cell, a flattened array, a turned unit, a unit 0.5 nm and 2 nm off the pitch, a unit moved onto a dummy's place, an empty GDS, an empty top cell, a missing GDS, a GDS that is not a stream file, a garbled placement and a missing placement. tests/test_tiler.py runs the check on arrays tiled from leaf cells that Magic draws in the test.

The planted fault dummy_ring_removed (tests/faults/dummy_ring_removed.patch) deletes the tiler's ring, so placement, GDS and netlist all lose it together. It is a [[fault]] entry in signoff/adc8.toml whose command is `make ring`, and signoff's faults check catches it with the message that an active unit lacks a neighbour.
