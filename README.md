# ristep

ristep sizes, lays out and checks micropower two-step resistor-string / capacitor-array ADCs on sky130. The first product is adc8, a single-ended 8-bit (4+4) converter for 1.8 V, a 1.2 V reference span and 100 kS/s, within 40 uW.

## Set-up

    make          # builds every layout and netlist from source into build/
    make check    # runs the unit tests, the dummy-ring check and the acquisition bench, then signoff run signoff/adc8.toml on what was just built

The project needs these tools on PATH: Magic, Netgen, ngspice, KLayout and `signoff`, the sign-off command, with the sky130A kit under `$PDK_ROOT`, and Python 3.11 or newer. `make` first installs the package and its Python dependencies with `python3 -m pip install -e .` (`make install` does only that), so the two commands above do all the set-up.

`signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which gives the reason for each open row.

## Layout of the repository

| Path | Holds |
|---|---|
| design/ | the converter's design file (adc8.toml, with the phase table) and the generated process table |
| cells/ | Magic Tcl generators of the leaf cells and their hand-written SPICE schematics |
| ristep/ | Python package: sizing engine, process table generator, netlister, tiler (arrays, slices and the test column), dummy-ring check, cell characterisation, layout pictures, command line |
| benches/ | ngspice studies and bench scripts |
| signoff/ | adc8.toml, the locked specification adc8.limits.toml and the pending list |
| tests/ | pytest; cases/ holds inputs written here, fixtures/ files from elsewhere, faults/ the planted faults |
| doc/ | design notes: leaf cells, capacitor arrays, reference string and multiplexer, sizing engine, comparator, design review table, CI time |

`make` first runs the sizing engine, `ristep size design/adc8.toml`, which prints the budget per corner and writes build/design/adc8.json. It then draws each leaf cell with the engine's sizes (doc/engine.md), among them the comparator, its latch and the bias block (cells/comparator.tcl, cells/latch.tcl, cells/bias.tcl), tiles the capacitor arrays of 2 to 5 bits and the comparator's replica with `ristep tile` (doc/arrays.md), writes the schematics of the comparator, the bias block and the slices with `ristep netlist`, assembles slices 1 to 15 and the test column of slices 1, 8 and 15 with `ristep tile slice_k05` and so on (doc/comparator.md), and tiles the reference string and its tap multiplexer with `ristep tile string_mux` (doc/string.md). `make ring` runs the project's own dummy-ring check on every array, and `make memory` the project's own acquisition bench, benches/acquisition.py, which fails when a slice keeps more than a twentieth of an LSB of the previous conversion at ss_cold (doc/comparator.md); `make check` runs both before signoff. `make process` regenerates the committed process table from ngspice.

Signoff runs the offset bench, benches/offset.py, on the extracted test column of slices 1, 8 and 15 on a string loaded by all fifteen slices: 40 Monte Carlo samples at tt, in which each of the three comparators is a row of its own, and a nominal run at every corner and at the project's ff_low corner (ff, 85 C, 1.62 V). Its conversions run back to back in a transient, each through the whole acquisition after the one before it, and the first after a conversion at the far end of the range, so the stored offset is measured as the converter leaves it; a nominal run makes its four searches (the first step and three segments) in four such transients at once, each in a process of its own. Each comparator's latch flip is found in both steps: in step 1 against its tap, in step 2 in the bottom, the eighth and the top segment (the bottom one alone in a Monte Carlo sample), and a row reads the worst of them. At ss_cold it also runs the first step of extracted slices 4 and 12. Every bench takes its cycles from the phase table of design/adc8.toml. It also runs the prediction bench, benches/predict.py, which holds the engine's latch constant, second-step load and string time constant against ngspice on extracted cells at every corner (doc/string.md). `python3 benches/latch.py` measures the latch's regeneration constant, and `python3 benches/offset_crosscheck.py` repeats a finished offset run with a plain bisection. `make settling` runs the project's study of tap settling, benches/tap_settling.py, on the extracted string, multiplexer and fifteen arrays at ss_cold, which takes a few minutes and stays outside `make check`; `python3 benches/string_taps.py` gives the extracted string's tap resistances. `make trace EDITS="..."` traces the extracted offset to the column's wiring capacitance with benches/parasitic_trace.py: it edits copies of the extracted tt column (a group of nets' capacitors removed, kept alone or evened with their mirror images) and runs the offset bench's nominal point and six Monte Carlo samples on each (doc/comparator.md).

`make characterise` extracts the cells with `signoff extract` and prints the leaf cells' capacitance, resistance and switch on-resistance at tt and ss_cold (doc/cells.md) and each array's capacitances and ratio errors at tt (doc/arrays.md).
