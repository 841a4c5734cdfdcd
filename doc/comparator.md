# Comparator

Each of the fifteen slices has one comparator: two auto-zeroed preamp stages coupled by MiM capacitors, and a strobed latch behind them. The netlister (`ristep netlist`, ristep/netlist.py) writes it from the sizes in build/design/adc8.json, together with the bias block, any slice k, the test column of slices 1, 8 and 15 that the offset bench simulates, and the bench's own copies of the other slices (build/netlist/offset_bench_cells.spice). The comparator, its latch and the bias block are Magic Tcl leaves, and the tiler assembles the slices and the test column from them (Layout, below). The offset rows are signed off on the extracted test column; the figures of the schematic are kept beside those of the layout.

## Circuit

A preamp stage is an NMOS pair with diode-connected NMOS loads to VDD and PMOS bleed sources that carry most of the pair current, so the loads see only the rest and the gain is the ratio of the two transconductances. In the auto-zero phase each output is tied back to the gate of its own pair device, so the stage stores its offset on the coupling capacitor in front of it. Stage 1 is released a cycle before stage 2, which stores stage 1's release charge (Chapter 4 Section 5.4 of the reference thesis), and the reset switch S1 opens a cycle after that. The latch is a strobed latch with cross-coupled NMOS and PMOS pairs that is precharged high while STROBE is low, then a NOR set-reset latch behind two equal inverters.

| Device | Size (um) | Note |
|---|---|---|
| coupling capacitors Cv1, Cv2 | 800 fF, 100 fF | MiM, top plate on the gate side |
| stage-1 pair | 8/4 | tail of two units (200 nA) |
| stage-2 pair | 4/2 | tail of two units (200 nA) |
| tail units | 4/16, 100 nA each | NMOS, the bias block's diode is one of them |
| diode loads | 1/4 | |
| bleed units | 2.5/10, 10 nA each | PMOS; nine per side in both stages (90%), ten in the bias block's reference |
| feedback switches, both stages | low-threshold NMOS 1/0.15, regular PMOS 0.42/0.5 | transmission gates |
| equalisers | low-threshold NMOS 1/0.15 and PMOS 1/0.35 | across each stage's outputs; on for the first six cycles of the acquisition, the first two cycles of step 1 and the first three and a half (stage 1) or five (stage 2) of step 2 |
| bleed diversion | transmission gate 1/0.15 and 2/0.15 to the output, NMOS 0.42/0.15 to VSS | per side and stage |
| equalising loads | nine diode load units (1/4) per side, joined to the output by a low-threshold transmission gate, NMOS 1/0.15 and PMOS 1/0.35 | per side and stage, on while the stage is equalised |
| stage-2 output loads | 60 fF each | MiM from each stage-2 output to VSS, against the latch's kick at the strobe |
| latch pairs | 4/2 | input, cross-coupled NMOS and PMOS |
| latch tail, precharge, buffers and holding latch | L = 0.5 | at 0.15 um they leaked about 240 nA a comparator at ff_hot |
| bias | one tail unit as the diode, ten bleed units as the reference, 4 pF MiM on each line | at the column end |

The slice around it (doc/cells.md has the cells):

| Device | Cell | Size (um) |
|---|---|---|
| input gates, one on each bottom-plate net | switch_vin | low-threshold NMOS 16/0.15, PMOS 16/1 |
| first- and second-step gates | switch_tg | NMOS 1/0.15, PMOS 2/0.15 |
| S1 and its copy on the replica, slices 7, 8 and 9 | switch_reset_mid | low-threshold NMOS 4/0.15, PMOS 0.42/2 |
| S1 and its copy, the other slices | switch_reset | low-threshold NMOS 0.42/0.15, PMOS 0.42/2 |
| replica | 16 units of cap_unit, bottom plates on VSS | |

The capacitor sizes, the input pair, the bleeds and the latch are the sizing engine's choice (doc/engine.md). The reset of the comparator's other input is a full replica: sixteen units and a copy of S1, because a scaled copy cannot cancel the reset switch's charge at the ends of the tap range.

### Where the schematic differs from the plan

The first offset runs on the plan's comparator showed five things that had to change.

The feedback switches are transmission gates, not NMOS alone. The auto-zero level sits between 0.88 V (ss_cold) and 1.33 V (ff_hot), and an NMOS with its gate at VDD stops conducting near the top of that range. The plan chose NMOS to keep a PMOS from leaking into the floating gate node at ff_hot when the output rails; the PMOS here is 0.5 um long, so that point still holds (below).

Equalising alone does not bring a railed stage back. After a hard first step one output of each stage sits at VDD, and shorting the outputs only averages them. While a stage is equalised its bleed current is turned aside to VSS, so the full pair current pulls the common mode down. The bleed devices keep their bias during that time, so the shared bias line only sees their drain swing. The equalisers are low-threshold gates, because with the bleed turned aside the outputs sit at mid-rail, where a regular gate has its dead zone at ss_cold.

While the bleed is turned aside, each output also takes one extra load unit for each bleed unit, through a low-threshold transmission gate. Every load unit then carries its rest current, so the equalised outputs sit at their rest level, and they get there with ten times the diode's conductance. On the diode loads alone the equalised outputs sat about 80 mV under rest, and after the release the single load's 10 nA took about 3 us to bring them back. Released at the end of the acquisition's equalising, stage 1 was then still rising at release 1, and the difference that it stored moved with its common mode by up to 1.7 mV from sample to sample. The extra units are switched at their source, because a unit switched at its drain keeps its channel inverted and loads the output with it.

Both stages are equalised in both steps, until the taps have settled (second review, case 1). Stage 1 is released three and a half cycles into step 2 and stage 2 five cycles in (Conversion sequence, Step 2). In step 1 both stages are equalised for the first two cycles (Conversion sequence, below).

The mirrors are built from repeated unit devices, because the kit's pfet_01v8 changes its fitted parameters from one width bin to the next: a bleed source of 1.8 um mirrored from a reference of 4 um carried so much more than its share that stage 2 sat at VDD.

The latch gets a whole strobe cycle. At ss_cold its regeneration constant is about 25 ns, and in half a cycle a small input was left unresolved. Latch pairs above 4/2 um are slower still and are not offered to the engine.

### What the as-built review changed

The review of the as-built comparator (Design review of the adc8 plan, section Review of the as-built comparator) found that the offset limit held for slice 8 but not for slices 1 and 15, nor across the input range, nor at ff, 85 C, 1.62 V. The changes below close those cases on the schematic. doc/design_review.rst lists each case with the run that covers it. Figures in this section that name no run come from experiments on the offset bench's deck made while choosing each change, which are not kept; the runs in the Figures section below are the record.

S1 is a low-threshold transmission gate of its own (switch_reset) with a 0.42/2 um PMOS. The plan's switch_tg at ss_cold has a dead zone of about 1 MOhm near 0.9 V, so a top plate reset there did not settle in the acquisition and kept part of the previous conversion. A regular 2/0.15 PMOS leaks about 0.4 nA from the floating top plate at ff, 85 C, 1.62 V (case 3 of the review); with a 0.42/1 PMOS the leak still moved slice 1's threshold by about 0.4 mV there, and at 2 um it leaks 3 pA at 1.425 V and 23 pA at 1.5 V. The narrow devices inject little charge, and the replica's copy cancels most of it.

Slices 7, 8 and 9 take switch_reset_mid, whose NMOS is 4 um wide. Their mirror taps lie at 0.975, 0.9 and 0.825 V, where neither narrow device conducts well at ss_cold, and slice 8 kept 0.9 mV of the previous conversion with the narrow one. The top plate must have settled when stage 1 is released, two cycles before S1 opens; with a 1 um NMOS for slices 7 and 8 and the narrow gate for slice 9, the acquisition bench (below) found 0.18, 0.25 and 0.30 mV at VIN kept after a full-scale step of the input. With the equalising loads, which hold the stage-1 gates at their rest level through the acquisition, slice 7 kept 0.64 mV with a 2 um NMOS, over the bench's bound, and keeps 0.20 mV with 4 um. Elsewhere the wider NMOS would only inject more charge, so the engine gives it to the slices whose mirror tap lies in the design's mid band (0.8 to 1 V).

The input gates are low-threshold 16/16 um gates (switch_vin). S1's channel charge divides between the top plate and the tap, and the top plate reaches ground through the array and the input gates, while the replica's plate is grounded directly. At about 1 MOhm (the plan's gate at ss_cold, mid-rail) slices 1 and 15 moved by up to 1.5 mV with the input; with 8 um low-threshold devices slice 8 still moved by 0.37 mV at ff_hot, and at 16 um the run at commit b8326eb gives 0.23 mV (slice 8 at ff_hot, with its 2 um reset NMOS). This is the review's cases 1 and 2, fixed at the cause: the path through the array is held low enough in resistance at every input that it splits the charge like the grounded replica.

The feedback NMOS is low-threshold. A regular NMOS passes the 0.88 V auto-zero level at ss_cold with only 0.74 V on its gate, and the stored offset kept 4.6 mV of the previous conversion (input-referred). Stage 1's PMOS was for a while high-threshold (0.42/0.65 um), against leakage from a gate above VDD at ff, 85 C, 1.62 V; but when S1's reset kicks the gate up at ss_cold, neither device of that switch brings it back, and slice 15 kept 4.8 mV at VIN even with the equalising at the start of the acquisition (below). Both stages now have the regular 0.42/0.5 um PMOS. With the gate 0.17 V above VDD (the largest excursion at ff_low, below) it has only 0.17 V of gate drive in the wrong sense, and in the leakage study of doc/cells.md a regular PMOS of 0.3 um leaks 0.00002 nA with 1.2 V across at ff, 85 C.

Stage 2 carries 200 nA with 90% bleed, where it had 100 nA and 80%. Its gain rises from about 4.5 to about 9.5, and with it what the latch's own offset costs at VIN halves: in a 40-sample Monte Carlo at the former stage 2 (run at commit 79a9948) the latch contributed 0.24 mV of sigma at VIN, the largest share.

The tail and bleed units are 4/16 and 2.5/10 um, where they were 1/4 um. At 90% bleed a load carries a tenth of its side's current, so the load current moves ten times as much as the tail and bleed currents do. With 1/4 um units the Monte Carlo's stage gains ran from 4 to 30, and the samples with the highest gain kept up to 2.7 mV of the first step's answer (sample 21, slice 15, run at commit 86bb30a). The larger units keep W/L = 1/4 with 16 and 6.25 times the area; the gains now run from 7.6 to 13.6 over the 40 samples of the run at commit b8326eb (below). Each stays within one model bin, as does the bias block's diode and reference, so the mirror ratios hold. The bias lines carry about 30 pF (tail) and 100 pF (bleed) of gate over the fifteen slices, estimated from the gate areas, which slows the bias's start-up; no bench simulates that yet.

Both stages are equalised for the first four cycles of the acquisition. S1's reset kicks the stage-1 gate on the array's side by up to 0.8 V when the bottom plates go from the previous conversion's references to the new input, and the replica's side sees no such kick. The equaliser, through the closed feedback switches, removes the difference of the kick at once; without it, and with the regular feedback PMOS, slice 15 kept 12 mV at VIN of the previous conversion at ss_cold (16 mV with the design of commit 2a4a944).

With the string loaded by all fifteen slices, slices 4 and 12 at ss_cold decide right half an LSB either side of their taps (case 4 of the review).

## Conversion sequence

One conversion is 32 cycles of the 3.2 MHz clock. The phase table at the end of design/adc8.toml is the only description of the sequence: the engine's windows, the phase sources of every bench and the sequencer's decode are made from it, and no bench holds a cycle of its own. Every edge falls on a rising or a falling clock edge, so the loader refuses a phase that ends anywhere but after a whole or half cycle, and a line delay other than 0 or half a cycle. It also refuses a table in which select does not start on the edge that ends strobe 1, strobe 2 does not end step 2, or step 1 does not follow the sample.

| Cycles | Phase | What happens |
|---|---|---|
| 27 | restore, with output | VIN gates close at 27.0, S1 and both feedback switches at 27.5; both stages are equalised from 27.0 to the end of cycle 1 |
| 28 to 6 | acquire | bottom plates on VIN, top plates on their mirror taps, both stages in feedback |
| 7 | release 1 | stage-1 feedback opens at 7.0 |
| 8 | release 2 | stage-2 feedback opens at 8.0 |
| 9 | sample | S1 opens at 9.0 (the sampling instant) and the VIN gates at 9.5 |
| 10 to 15 | step 1 | every unit to Tk; both stages equalised in cycles 10 and 11 |
| 15 | strobe 1 | the latch fires at 15.0; the decision is registered at 16.0 |
| 16 | select | the multiplexer word changes on the edge that ends strobe 1 |
| 16 to 26 | step 2 | bottom plates to VHI or VLO; stage 1 equalised until 19.5, stage 2 until 21.0 |
| 26 | strobe 2 | the latch fires at 26.0 |
| 27 | output | D[7:0] and VALID |

The conversion time, from the sampling instant to the output, is 18 cycles or 5.62 us. Each control line's rising edge waits 5 ns after the falling edges at the same instant.

The acquisition has eleven cycles after the restore, which shares cycle 27 with the output because the latches have decided by then. Step 1 has six cycles, so that both stages have three after their release before strobe 1, and step 2 has ten from select to strobe 2, in which the engine's string settles to 0.0194 LSB at ss_cold (doc/engine.md). The first-step decision is the harder of the two after a real acquisition (Step 1, below).

### The acquisition

The shorter acquisition needed two changes in the comparator, which the acquisition bench found once it started from a real previous conversion (Acquisition bench, below). Near the 0.85 V auto-zero level at ss_cold the feedback PMOS is off and the NMOS works with its body raised, so a stage's gates came back to their own difference with about 450 ns. The feedback NMOS is therefore 1.5 um wide where it was 0.42 um, in both stages. A low-threshold PMOS would do the same, but at ff, 85 C, 1.62 V it leaks 0.3 uA when the gate node rises 0.17 V above VDD in step 1, where the regular 0.42/0.5 um PMOS leaks 13 pA (single-device operating points). Both stages are also equalised at the start of the acquisition, so that a gate common mode kicked up by the reset comes down with the whole pair current; with the equalising loads six cycles are enough, and the five cycles that follow give each stage the time to take back the offset that the equaliser wiped. The wider NMOS injects more charge when stage 2 is released, which the engine counts (0.037 mV of its 0.265 mV at tt).

| Acquisition bench at ss_cold, worst slice (slice 7) | Kept at VIN |
|---|---|
| sequence and comparator of commit 6b64ba0 | 0.596 mV |
| twelve cycles, feedback NMOS 0.42 um | 1.340 mV |
| twelve cycles, 1 um, equalised for four cycles | 0.455 mV |
| twelve cycles, 1 um, equalised for eight cycles | 0.151 mV |
| eleven cycles, 1 um | 0.241 mV |
| eleven cycles, 1.5 um (chosen) | 0.152 mV |
| eleven cycles, 2 um | 0.122 mV |

These are `python3 benches/acquisition.py` with the bench of commit 2c32ae2: the first row on commit 6b64ba0, the next three on copies of commit 2c32ae2 with the change of each row, and the last three on copies of commit 22dda6d with the eleven-cycle table, the chosen one as committed in 52e91ca. The bench's bound is 0.234 mV. The equalising loads came later, and with them the stored difference has also settled at release 1 in the offset bench's back-to-back conversions; the acquisition bench then keeps 0.204 mV in slice 7 with the 4 um reset NMOS of slices 7 to 9 and the equalising ended five cycles before release 1 (Acquisition bench).

### Step 1

Both stages are equalised for the first two cycles of step 1, while the quarter taps recover from the arrays' switching, and strobe 1 comes three cycles after their release. At the end of the first cycle T4 and T12 are still about 21 mV from their taps, and a stage released then carries what it went through into its decision: with the table of commit aa35d89, released after one cycle, extracted slices 4 and 12 decided -1.28 and 1.78 mV from their taps at ss_cold, after two cycles 0.06 and 0.74 mV, after three 0.85 and 1.08 mV. A stage released from its equaliser starts from a zero output difference and must come back to the difference it held when the next stage was auto-zeroed, and at strobe 1 the gain from VIN to the stage-2 output has not reached that of strobe 2. The latch's own offset therefore weighs nearly twice as much at VIN at strobe 1 as at strobe 2, and the first step sets most of each slice's worst figure in the Monte Carlo (Extracted column).

### Step 2

Stage 1 is released three and a half cycles into step 2 and stage 2 five cycles in, and strobe 2 comes ten cycles after select. A later release leaves the references less to settle after it, so at ss_cold the eighth segment, whose references settle with the string's slowest constant, comes closer to the others, but it gives the stages less time to settle to their inputs before strobe 2, so the tt sigma rises. The releases were chosen on the extracted column with the former bench and an eleven-cycle step 2 (commits a4495ed and 22dda6d), where releases half a cycle to two cycles either side moved the tt mean + 3 sigma of slice 8 by up to 0.24 mV and the eighth segment at ss_cold by up to 0.2 mV.

### The engine's choice

With its search open over units of 2 to 4 um, Cv of 100 to 800 fF, bleeds of 80 and 90% and input pairs of 4/2 to 16/4 um, the engine chooses a 4 um unit with Cv = 400 fF, whose predicted offset sigma at ff_hot is 0.033 mV below the drawn comparator's. The comparator generator now spaces stage 1's plates for that plate (the 800 fF layout extracts identically), and the choice was drawn and run on a copy of commit a4495ed (table of row g, 1 um feedback NMOS). It passes drc and lvs in every layout. Against the drawn comparator on the same table (row g):

| Figure | Engine's choice, 4 um unit, Cv = 400 fF | Drawn, 3.5 um unit, Cv = 800 fF |
|---|---|---|
| tt, slices 1, 8 and 15, mean + 3 sigma | 0.733, 1.045, 1.830 mV | 0.897, 1.331, 1.539 mV |
| tt, sigma of slices 1, 8 and 15 | 0.206, 0.270, 0.526 mV | 0.242, 0.317, 0.465 mV |
| ss_cold, eighth segment, slices 1, 8, 15 | 0.421, 0.533, 0.456 mV | 0.456, 0.598, 0.494 mV |
| ss_cold, first step, slices 4 and 12 | 0.089, 0.703 mV | 0.061, 0.736 mV |
| offset_worst_slice_mv from these | 2.28 mV | 2.13 mV |

The engine's choice is better for slices 1 and 8 and in the eighth segment, and worse for slice 15, the comparator that already misses its row, so it moves the worst-slice goal the wrong way. The engine's offset terms hold no layout parasitics, and slice 15's spread is not yet traced, so the design file's search holds the drawn comparator until those terms come from the extraction. The runs are `signoff run signoff/adc8.toml --only drc,lvs,pex` and the two offset runs of the table above, on that copy.

## Layout

![comparator](pictures/comparator.png)

The comparator is one row, 39 um tall (cells/comparator.tcl, with the stages drawn by cells/preamp.tcl). From left to right it holds stage 1, its bias block, stage 2, its bias block, the latch and a channel of thirteen metal3 stripes that carry VSS, VBN, VBP, VDD, FB1, FB1B, EQ1, EQ1B, FB2, FB2B, EQ2, EQ2B and STROBE over the full height, so that slices stacked in a column share them by abutment. The control and bias lines reach the devices along a bundle of metal2 tracks at the bottom, under a VSS rail with a substrate tie, and no switching line passes the coupling capacitors. Above the latch sit the two 60 fF MiMs that load the stage-2 outputs, O2P's under O2M's, each reached from the left by its output's riser on metal3 and metal4 and tied on metal4 to the VSS stripe. In the bundle VBN and VBP lie between the VSS rail and the VDD track, and in the channel between the VSS and VDD stripes, so that no control line runs beside a bias line. Before, VBN ran beside EQ1B and VBP beside FB2 in the bundle and beside FB1 in the channel, and over the test column they coupled 41, 31 and 22 fF to those lines (Tracing the extracted offset, below).

Each stage is mirrored about its own axis. From the bottom up there is a row of switches and loads, six tracks, the pair, and the two coupling capacitors side by side with their bottom-plate strips facing each other. The tracks carry, in order, the left bleed node, both outputs, the right bleed node, a VSS shield and the gates. The shield spans both gate drops and lands on the dummies' substrate ties, so each gate has the same neighbour over both halves. Without it the right bleed track ran beside the right gate alone, and G1M coupled 1.40 fF to its bleed node where G1P coupled 0.11 fF (0.69 and 0.10 fF in stage 2). With it G1M couples 0.26 fF to both bleed nodes together and G1P 0.14 fF, and in stage 2 the two gates couple 0.11 and 0.19 fF (`signoff extract signoff/adc8.toml comparator` at commit 196a014). The stage-1 pair is drawn as two segments a side in the order ABBA, with a dummy at each end of the row whose terminals all sit on VSS; the stage-2 pair the same way. The bias block beside each stage holds the tail as fingers of exactly one tail unit (4/16 um) and both sides' bleed sources as rows of unit fingers (2.5/10 um) in one n-well, the two sides alternating along each row and the rows in ABBA order. Both stages' outputs run on as twisted pairs that swap tracks twice, so that each net spends the same length beside the control lines, and the input and control wiring couples equally onto both halves (Extracted column, below). The two runs of a pair are 2 um apart, which brought their mutual capacitance from 12.9 to 8.2 fF (O1) and from 7.2 to 5.1 fF (O2). Stage 1's bias block has a VDD stripe on metal3 above its tail row, on the line of the tail vertical, between the right coupling capacitor and the bleed verticals, which had coupled 0.34 fF to INM's plate and 0.02 fF to INP's. With the stripe INM's plate couples 0.004 fF to the bleed nodes and INP's 0.06 fF. Each side of each stage has its equalising loads in a block of its own just outside the stage's output and gate verticals, the right block the mirror image of the left: the transmission gate, with its PMOS in an n-well of its own and its gates dropped to the EQ and EQB tracks as the equaliser's are, and the nine load units as single 1/4 um fingers in rows of three, with a VDD vertical and a substrate tie at the outer end. The source nodes run on local metal1, away from the gate tracks and the coupling capacitors, and each couples 0.0025 fF to its own side's stage-1 gate (`signoff extract signoff/adc8.toml comparator`). Stage 1's two capacitors stand 21 um apart to make room for the left block, so the metal2 runs of INP and INM are each about 20.6 um longer, alike on both inputs. The bleed, tail and output tracks that reach the bias block on the right cross only the right-hand block, so s1_es_m carries 0.75 fF more wiring than s1_es_p, and in stage 2 the other way round. The generator stops with an error when a stage's capacitors would reach past the row's top edge. The latch (cells/latch_cell.tcl) is symmetric about its tail, with the NMOS devices on the VSS rail, the PMOS devices hanging from the VDD rail and a channel of five tracks between them, so that each regenerating node lies between STROBE and one input.

![slice 5](pictures/slice_k05.png)

A slice is one row of 345.30 x 79.88 um, the same for every k (ristep/tiler/slice.py). The per-slice inputs VIN, TK, TM, VHI and VLO enter at the left edge on metal2. The bottom-plate gates sit in rows by source (VIN, TK, VHI, VLO) and columns by net (N8, NH, NL) beside a channel of metal3 stripes for ACQ, ACQB, STEP1, STEP1B, STEP2, STEP2B, RST, RSTB, VDD and VSS. The 4-bit array sits over the replica, S1 and its copy sit just past the two top-plate exits, and TOP and DUMMY reach the comparator by identical paths (10.9 um of metal4, 17.8 um of metal3, 3.8 um across), with RST and RSTB brought to the two reset gates from above and below so that neither crosses a top plate. Above the array the band holds RST, RSTB, a VSS shield and TM, and TM's local vertical runs between the VDD and VSS verticals. With TM beside RST, as it was drawn first, the two coupled 8.9 fF in each slice. The comparator's stripes are carried to the row's top and bottom edges. The test column stacks slices 1, 8 and 15 over the bias block (345.30 x 305.30 um), with IBIAS joined to the VBN stripe. The fifteen slices together would take about 0.41 mm2, over the plan's 0.13 mm2 and the stretch row's 0.15 mm2; about half of each row is empty beside the comparator, because the array is stacked over the replica.

All three leaves, the fifteen slices and the column pass drc, lvs and pex. LVS merges parallel devices, so it cannot tell one wide finger from several unit fingers, and the first drawing passed with each side's bleed as two fingers of 11.25 um. The kit's pfet_01v8 does not scale a finger's current with its width across that range: with a 10 nA reference unit of 2.5/10 um, a 2.5/10 um copy carries 9.98 nA and an 11.25/10 um finger 25.1 nA, where 4.5 units would carry 45 nA. On the extracted column the bleed came to about half the pair current, the stage gains fell from about 9 to 1.9, and the nominal offset at ff_hot was 5.09 mV. Every mirror device is now drawn as unit fingers, and tests/test_cells.py builds a comparator with unequal unit counts and fails on any bleed or tail finger that is not exactly one unit wide.

## Acquisition bench

The offset bench starts every run from the operating point of the acquisition, so it cannot see what a slice keeps of the previous conversion. `python3 benches/acquisition.py` (`make memory`, part of `make check`) starts slice k at strobe 2 of a conversion whose input lay in the bottom segment, or in the top one, with its bottom plates still on that segment's VLO and VHI, its top plate and replica on the mirror tap and its stage-1 gates 0.3 V apart in the same sense. It then simulates the acquisition of a mid-scale input (T8) until S1 opens, so the top plate is pushed by about 0.45 V up or down when the VIN gates close, as in the converter. The start and stop come from the phase table: strobe 2, and half a cycle after S1 opens. The top plate's distance from the replica and the stage-1 gates' difference at that instant, halved between the two runs, are what the slice keeps; they are referred to VIN through the engine's array divider and gain to the pair's input for the corner, and their magnitudes are added. It runs slices 1, 7, 8, 9 and 15 at ss_cold, each run alone on one core, and fails when any of them keeps more than a twentieth of an LSB (0.234 mV) at VIN, the bound that the review's case 3 set for S1's leakage. tests/test_acquisition.py checks its arithmetic by hand, its window from a moved table, the previous references, the pick of the worst slice in both orders, the limit just either side, and missing or garbled sizes and an unknown corner, which fail.

`make memory` with the present design, ss_cold:

| Slice | Top plate kept, at VIN | Stage-1 gates kept, at VIN | Gates' common mode at S1's opening, the two runs |
|---|---|---|---|
| 1 | 0.0000 mV | 0.0070 mV | 0.883, 0.885 V |
| 7 | -0.0020 mV | 0.2022 mV | 0.882, 0.889 V |
| 8 | -0.0001 mV | 0.0025 mV | 0.882, 0.887 V |
| 9 | 0.0000 mV | 0.0008 mV | 0.882, 0.886 V |
| 15 | 0.0000 mV | 0.0012 mV | 0.883, 0.884 V |

Slice 7 keeps the most, 0.204 mV against the bench's 0.234 mV. Its mirror tap, 0.975 V, is the highest of the three slices with the wider reset NMOS, and with a 2 um NMOS it kept 0.637 mV (the same command on a copy of the working tree with that width). Run once over all fifteen slices (`--slices` 1 to 15), slice 7 is still the worst and slice 6, whose 1.05 V tap has the narrow gate, is next with 0.151 mV. The acquisition's equalising ends at the end of cycle 1; ending it at the end of cycle 3, slice 7 kept 0.132 mV, and at the end of cycle 31, 0.316 mV (copies of the working tree with each table).

Until commit 2c32ae2 the bench started at cycle 27.5 with the top plate already 0.9 V off its tap and the gates only 0.3 V apart. In the converter the gate follows the top plate while its feedback switch is open, so the reset then kicked the gate common mode by up to 0.65 V, a state that no conversion reaches, and the replica started at the operating point of a floating node, 0.81 V, instead of its tap. That bench passed the sequence of commit 6b64ba0 at 0.099 mV and failed a ten-cycle acquisition at 3.65 mV. Started from a real previous conversion, the sequence of commit 6b64ba0 keeps 0.596 mV in slice 7, so it did not meet the bench's bound either (Conversion sequence, above).

## Offset bench

`benches/offset.py` is the signoff bench offset. It runs the test column's conversions back to back in a transient through ngspice's shared library, so one loaded deck serves every conversion and a sample's mismatch stays the same throughout. A Monte Carlo sample runs all its conversions in one transient. A nominal run makes four searches, the first step and the three segments of the second, each in a transient, a process and a run folder of its own (first, low, middle and high in the run's folder), so they run at the same time; the decks are the same, and the previous conversion moves the stored offset by under 0.06 mV. Each transient starts a tenth of a cycle before release 1 of a conversion whose input lies at the far end of the range from each slice's tap, where every feedback switch is closed and the operating point is defined. That conversion is run whole and discarded. The bench then pauses a quarter of a cycle into each restore, after strobe 2 and before S1 closes, sets the next conversion's inputs and references, and runs that conversion whole, so every measured conversion has its full acquisition after a real previous one. The phase sources, the pause, the select edge and the window in which the stage-1 gate's swing is read (step 1 and half a cycle more) all come from the phase table of design/adc8.toml (ristep/phases.py).

The taps come from a string of sixteen resistors (the engine's total at the corner) with each tap line's wiring and multiplexer junctions (the engine's tap_cap_f), loaded by all fifteen slices switching at the same instants: slices 1, 8 and 15 in the test column, and the other twelve as load slices with their arrays, gates, S1 and replica, and the stage-1 gates as a coupling capacitor on the engine's gate load. At ss_cold slices 4 and 12 are whole slices, for the step-1 cases: the bench extracts slice_k04, slice_k12 and the bias block with `signoff extract` into its run folder and fails when the extraction or any of its netlists is missing or does not match the schematic's ports. VLO and VHI of each slice start from the level that the buses share with the arrays at the switch, the engine's start for the segment (doc/engine.md, Second-step settling), and each settles with its own tap's time constant through the multiplexer's worst resistance. In the bottom and top segments that start is about 0.6 V with constants of 10 to 160 ns, and in the eighth segment about 0.08 V with the string's slowest constants, 155 to 399 ns over the corners.

Each slice's latch flip is found in both steps, all slices together, each on its own input. In step 1 the input is searched around the slice's tap, and that conversion's step 2 has the references of the segment below the tap, which the first step selects. In step 2 the search runs in the bottom, the eighth and the top segment, so that in step 1 VIN lies below, among and above the taps. Each search first finds the input at which the stage-2 output is zero 1 ns before the strobe, by a secant of three conversions with each step bounded to 3 mV, and then bisects the latch's flip around that null from the decisions it already has, in four steps after a bracket is found. In step 2 the flip is taken against the ideal threshold VLO + k/16 (VHI - VLO) from the simulated references at the strobe, and in step 1 against the ideal tap. Each slice's residual is the largest in magnitude of its first step and its segments. `residual_mv` is the worst slice's residual, `first_mv` and `last_mv` those of slices 1 and 15, and `step1_kNN_mv` each slice's first-step offset. At ss_cold the first steps of the extracted slices 4 and 12 enter `residual_mv` too. In a nominal run every first-step slice is also converted half an LSB either side of its tap, and a wrong decision fails the run. `pair_mv` is stage 1's own offset, the stored gate difference in the auto-zero phase scaled by 1 + 1/A1.

The project adds a corner for this bench, ff_low (ff, 85 C, 1.62 V, low resistance and capacitance), the crossing at which S1 leaks most. The bench takes the engine's figures for the string and its load from the engine corner of the same process and temperature, ff_hot.

A Monte Carlo sample simulates the test column on the bare string, with the flip found in step 1 and in the bottom segment of step 2, and reports slice 8, the column's middle comparator, as `residual_mv`, and slices 1 and 15 as `first_mv` and `last_mv`, each a row of its own in the specification. The engine's predicted sigma is its figure for slice 8, with that slice's reset gate.

Nominal runs use gear at reltol 1e-3 with a charge tolerance of 1e-18 C and a 20 ns step limit. At ngspice's default charge tolerance of 10 fC the truncation-error control ignores the reset switch's charge (about 0.1 fC), and on a bare tap the offset's sensitivity to the switch's threshold came out 2.6 times too large. These settings agree with reltol 2e-5 within 10 uV at tt and ss_cold. Monte Carlo samples use trapezoidal integration at reltol 2e-3 and a 40 ns limit; on the loaded string their sigma agreed with the tight settings within 5% over 16 samples. A sample whose transient fails with the fast settings is run again from its start with gear, through the same conversions. A run whose operating point did not converge, so that ngspice fell back to a pseudo-transient start, fails, and so does one that stops before a pause. The load slices' stage-1 gates have 1 TOhm to VSS, because without a DC path the operating point is singular. ngspice keeps only the vectors that the bench reads.

## Extracted column

The Monte Carlo comes from `signoff sim signoff/adc8.toml offset --corner tt` on the working tree of commit 4f37af8, whose clean-clone `.ci/run` gave the same figures, and the nominal runs from `signoff sim signoff/adc8.toml offset --samples 0 --corner C` for each corner, each with its own `--out`, on the working tree of commit e0dac8d, which splits a nominal run into four searches at once and leaves the design as it is. Both are on the test column extracted with wiring capacitance. The four nominal runs shared the machine with other simulations, so their wall times are an upper bound; doc/ci_time.md has CI's. Every offset row passes.

| Figure | tt | ss_cold | ff_hot | ff_low |
|---|---|---|---|---|
| residual offset, slice 1, first step, bottom, eighth and top segment | 0.320, 0.047, 0.108, 0.078 mV | 0.178, 0.039, 0.529, 0.078 mV | 0.444, 0.078, 0.109, 0.109 mV | 0.471, 0.016, 0.109, 0.081 mV |
| residual offset, slice 8 | 0.495, 0.204, 0.268, 0.248 mV | -0.203, 0.168, 0.678, 0.188 mV | 0.652, 0.286, 0.293, 0.294 mV | 0.672, 0.240, 0.273, 0.267 mV |
| residual offset, slice 15 | 0.267, -0.004, 0.046, -0.005 mV | 0.157, 0.015, 0.519, 0.016 mV | 0.376, -0.006, 0.047, -0.007 mV | 0.395, -0.007, 0.015, 0.016 mV |
| first-step offset from the tap, extracted slices 4 and 12 | | 0.046, 0.047 mV | | |
| residual_mv, the worst of the run (offset_corners) | 0.495 mV (slice 8, first step) | 0.678 mV (slice 8, eighth segment) | 0.652 mV (slice 8, first step) | 0.672 mV (slice 8, first step) |
| stage outputs at rest | 1.107 V | 0.884 V | 1.323 V | 1.012 V |
| stage gains A1, A2 at the null, slice 8, bottom segment | 7.01, 6.07 | 7.14, 6.61 | 6.70, 5.75 | 6.84, 5.75 |
| gain from VIN to the stage-2 output at strobe 2, slice 8 | 15.6 | 18.0 | 12.6 | 13.3 |
| latch's share at VIN, slice 8, first step and bottom segment | 0.216, 0.114 mV | 0.162, 0.105 mV | 0.319, 0.188 mV | 0.319, 0.148 mV |
| stage-1 gate in step 1, lowest and highest over slices 1, 8 and 15 | 0.310, 1.874 V | 0.071, 1.678 V | 0.543, 2.055 V | 0.254, 1.732 V |
| comparator supply current in step 2 | 403 nA | 390 nA | 410 nA | 404 nA |
| conversions in the four searches, wall time | 30, 426 s | 31, 550 s | 32, 473 s | 32, 462 s |

Every first-step decision half an LSB either side of the tap is right. At ss_cold the eighth segment reads 0.35 to 0.51 mV more than the bottom segment, because the preamp still lags the references that settle with the string's slowest constant, and the first steps of slices 4 and 12 lie within 0.05 mV of their taps. Nearly every nominal offset is positive, and slice 8 carries the most at every corner, a part that the schematic does not have (Figures on the schematic). Against the engine's bounds for the stage-1 gate in step 1 (0.30 to 1.93 V at tt, 0.06 to 1.72 V at ss_cold and 0.55 to 2.15 V at ff_hot), the simulated swing lies inside at tt and ss_cold and comes 0.01 V under the low bound at ff_hot; at ff_low (1.62 V) the gate rises 0.11 V above VDD.

| Monte Carlo, 40 samples at tt | Slice 1 (offset_first) | Slice 8 (offset) | Slice 15 (offset_last) |
|---|---|---|---|
| mean + 3 sigma (target 1.2 mV, limit 1.5 mV) | 1.366 mV | 1.279 mV | 1.253 mV |
| mean, sigma | 0.331, 0.345 mV | 0.518, 0.254 mV | 0.206, 0.349 mV |
| first step alone, mean and sigma | 0.345, 0.297 mV | 0.497, 0.257 mV | 0.233, 0.288 mV |
| bottom segment alone, mean and sigma | 0.121, 0.248 mV | 0.210, 0.232 mV | 0.048, 0.253 mV |
| latch's share at VIN, sigma, first step and bottom segment | 0.272, 0.163 mV | 0.203, 0.109 mV | 0.215, 0.124 mV |
| stage gains A1 and A2 at the null, over the samples | 6.1 to 8.3, 5.3 to 7.1 | 6.0 to 8.7, 5.3 to 7.0 | 5.8 to 8.6, 5.5 to 7.0 |

A sample's residual is whichever of its first step and its bottom segment lies further from zero, so where the two steps differ from sample to sample the row's sigma is larger than either step's own. The three rows pass with 0.13 to 0.25 mV to spare, over our 1.2 mV target. offset_sigma_error_pct reads 4.4% (0.254 against the engine's 0.265 mV) and pair_offset_sigma_error_pct 12.7% (0.878 against 1.005 mV). The goal offset_worst_slice_mv reads 0.678 + 3 x 0.349 = 1.724 mV against 1.5 mV and stays in signoff/pending.

The stored offset after a real acquisition was probed once on copies of samples 3 and 5 (a one-off script, not kept, that ran the bench's column with its sample's mismatch through five conversions and read the stage-1 gates 1 ns before each release 1). Every conversion after the first stores the same difference within 0.06 mV, so the previous conversion leaves little behind, but it differs by up to 0.35 mV at the gates from what the first conversion, started from the operating point, stores (sample 5, slice 15), and up to 0.58 mV with the acquisition's equalising to the end of cycle 3. When the equaliser opens, the bleed nodes, held at VSS while the bleed was turned aside, join the outputs again and pull the common mode down by about 24 mV; the stages take their stored differences back with about 1.5 cycles, but the common mode returns with several microseconds, and its tail still moves the differences at release 1.

A 40-sample Monte Carlo at ss_cold, outside CI (`signoff sim signoff/adc8.toml offset --corner ss_cold --samples 40` on the working tree of commit e0dac8d, read from its samples' folders; its nominal run was stopped), gives slices 1, 8 and 15 1.379, 1.273 and 1.248 mV at mean + 3 sigma (sigma 0.367, 0.307 and 0.381 mV, means 0.28, 0.35 and 0.11 mV), under the 1.5 mV limit, and the latch's share at VIN has a sigma of 0.24 to 0.27 mV in the first step. The specification's Monte Carlo runs at tt only. The engine gives slice 8 0.241 mV at ss_cold.

### The latch at ss_cold

Without the loads, the 40-sample Monte Carlo at ss_cold (`signoff sim signoff/adc8.toml offset --corner ss_cold --out build/signoff/ss_mc` on the working tree of commit a365605) gave:

| Figure at ss_cold, commit a365605 | Slice 1 | Slice 8 | Slice 15 |
|---|---|---|---|
| sigma | 0.942 mV | 0.735 mV | 0.707 mV |
| mean | 0.47 mV | 0.10 mV | 0.09 mV |
| mean + 3 sigma (limit 1.5 mV) | 3.29 mV | 2.31 mV | 2.21 mV |
| sigma of the preamp null alone | 0.165 mV | 0.107 mV | 0.101 mV |
| sigma of the latch's share at VIN | 0.894 mV | 0.625 mV | 0.595 mV |
| engine's sigma for the slice at ss_cold | 0.230 mV | 0.235 mV | 0.170 mV |

The preamp's part was as small as at tt, and the latch's share carried nearly all of the spread: with a gain of about 23 from VIN to the stage-2 output, the latch resolved 14 to 21 mV of sigma at its input, against 2 to 3 mV at tt. On the schematic at ss_cold (`signoff sim signoff/adc8.toml offset --corner ss_cold --schematic` at the same commit) its share was 0.17 to 0.36 mV, so most of it came with the layout. The tracing script at ss_cold (`--corner ss_cold`, samples 1 to 8, on that run) found it on the comparator's capacitance and above all on the stage-2 outputs': with the outputs' capacitors removed the latch's share rose from 1.16, 0.84 and 0.32 mV to 2.02, 1.35 and 0.62 mV (slices 1, 8 and 15), evening them changed nothing, and removing the latch's own capacitors lowered it only to 0.73, 0.78 and 0.22 mV.

A run of one sample at the null (sample 5, slice 8, which flipped 1.18 mV from its null) showed why. The stage-2 difference sat at 0 mV until the strobe and jumped to +7.3 mV within 10 ns of it; with the input 1.18 mV past the null it went from -20.2 mV to -0.4 mV. So in the first nanoseconds of the decision the latch's input devices kick the stage-2 outputs back through their gate-drain capacitance, pulling the difference to about 0.38 of itself plus a kick of its own from the latch's mismatch, and the stage-2 outputs' 28 fF is too little to hold it. The latch's channel puts each input next to the opposite regenerating node (1.1 and 1.25 fF), whose swing adds to the kick. Loading both outputs with a capacitor to VSS holds their difference through the kick. Edited into the extracted netlist of the same 8 samples, 30 fF a side lowered the latch's share at ss_cold to 0.32, 0.46 and 0.16 mV, and 60 fF to 0.22, 0.23 and 0.15 mV, while at tt 30 fF left it at 0.09 to 0.14 mV. The drawn 60 fF MiMs gave the figures above.

Three other attempts did not help and were not kept, each on a copy with the rest of the design unchanged. A low-threshold input pair (nfet_01v8_lvt, 4/2 um) in the latch, so that the stage-2 rest level of 0.884 V lies well above its threshold, passed drc, lvs and pex and raised the ss_cold sigmas to 1.123, 0.963 and 1.055 mV. Swapping the latch's two regenerating tracks, so that each input runs beside its own side's node, left them at 0.909, 0.733 and 0.671 mV and raised slice 12's first step to 1.003 mV. Cross-coupled neutralising devices (half-width devices with drain and source on the opposite drain node) on the schematic gave ss_cold sigmas of 0.265, 0.267 and 0.369 mV against 0.225, 0.411 and 0.355 mV without them.

## Tracing the extracted offset

`python3 benches/parasitic_trace.py RUN EDIT...` (`make trace EDITS="..."`) takes the extracted test column of a run of the offset bench (tt, or the corner given with `--corner`), edits copies of it and runs the offset bench's nominal point and a few of the run's own Monte Carlo samples on each. An edit names a group of nets, or two groups for the capacitors between them, and one of four actions: remove drops the capacitors, keep drops all others, even sets each capacitor and its mirror image (P for M, TOP for DUMMY, OUT for OUTB) to their mean, and junctions drops the diffusion areas of the transistors on those nets. The groups are the comparator's nodes (g1, o1, bleed1, eload1, tail1, g2, o2, bleed2, eload2, tail2, latch, where eload is the equalising loads' source nodes), the slice's (input for TOP and DUMMY, bottom for the array's plates) and the column's lines (controls, ground, supply, bias, string for TK, TM, VHI, VLO and VIN, outputs), with the classes stage1, stage2, comparator, slice and supplies. A net of no group stops the script with its name. tests/test_parasitic_trace.py checks each action by hand on a small column, evening in both orders, a missing mirror image, and garbled capacitors and transistors, unknown nets and edits, and a failing bench, which fail.

The table gives the nominal offset and the mean and sigma of samples 1 to 8, in mV, for each edit of the column of commit 16b852e (the tt run of `signoff sim signoff/adc8.toml offset --corner tt` at that commit, traced with `--samples 1,2,3,4,5,6,7,8`). Eight samples give the sigma to about 25%, so only large changes count.

| Edit | Slice 1 nominal, mean, sigma | Slice 8 | Slice 15 |
|---|---|---|---|
| none | 0.153, 0.214, 0.272 | 0.295, 0.395, 0.313 | 0.141, 0.288, 0.595 |
| remove:all | 0.119, 0.068, 0.237 | 0.112, 0.154, 0.126 | 0.126, 0.056, 0.416 |
| remove:comparator | 0.078, 0.056, 0.247 | 0.230, 0.387, 0.244 | 0.109, 0.117, 0.538 |
| remove:slice | 0.205, 0.230, 0.268 | 0.164, 0.293, 0.324 | 0.292, 0.396, 0.665 |
| remove:comparator+remove:slice | 0.109, 0.070, 0.241 | 0.119, 0.290, 0.287 | 0.234, 0.228, 0.955 |
| remove:controls | 0.246, 0.274, 0.282 | 0.191, 0.201, 0.155 | 0.190, 0.269, 0.270 |
| remove:string | 0.154, 0.198, 0.275 | 0.295, 0.298, 0.155 | 0.111, 0.176, 0.262 |
| remove:string/controls | 0.174, 0.201, 0.279 | 0.295, 0.296, 0.166 | 0.109, 0.175, 0.265 |
| remove:bias | 0.179, 0.162, 0.238 | 0.294, 0.434, 0.234 | 0.146, 0.243, 0.349 |
| remove:string/controls+remove:bias | 0.179, 0.160, 0.245 | 0.290, 0.350, 0.119 | 0.109, 0.159, 0.233 |
| even:comparator | 0.047, 0.086, 0.287 | 0.195, 0.274, 0.350 | 0.052, 0.178, 0.605 |
| remove:string/controls+even:comparator | 0.047, 0.083, 0.289 | 0.194, 0.194, 0.168 | -0.037, 0.069, 0.238 |

Neither the comparator's capacitors nor the slice's carry the spread on their own, but the 120 capacitors between the string's lines and the control lines do. Of those, RST couples 8.9 fF to the mirror tap TM in every slice, where RSTB couples 0.15 fF, because TM ran beside RST along the whole band above the array. RST falls while S1 is opening, so the tap is pushed down just as the top plate and the replica are cut off from it. The two nodes follow the tap through S1 and its copy, whose resistances differ from sample to sample, and they part by the kick times the mismatch of the two time constants. Slice 15 resets at 0.375 V through S1's 0.42/0.15 um NMOS alone, which is turning off on that same edge, so its spread is the largest; slice 1 resets mostly through the PMOS, which opens on RSTB's later edge, when the kick is over, and its spread does not change. The bias lines add a smaller part. VBN coupled 41 fF to EQ1B and VBP 31 and 22 fF to FB2 and FB1 over the column, and each edge moves every tail and bleed of the column for about the bias line's recovery time. Evening the comparator's own capacitors lowers the nominal offsets by about 0.1 mV, with no single pair of nets standing out; the mean that stays is under half the spread and is left.

Both couplings were removed in the layout (Layout, above): TM now sits between a VSS shield and the VDD rail, and the bias tracks and stripes between the supplies. With `signoff sim signoff/adc8.toml offset --corner tt` on the working tree of commit a365605, the extracted column gives:

| Figure at tt, extracted column | Slice 1 (offset_first) | Slice 8 (offset) | Slice 15 (offset_last) |
|---|---|---|---|
| sigma, commit 16b852e | 0.269 mV | 0.327 mV | 0.472 mV |
| sigma, commit a365605 | 0.210 mV | 0.211 mV | 0.179 mV |
| mean, commit a365605 | 0.20 mV | 0.22 mV | 0.09 mV |
| mean + 3 sigma, commit 16b852e | 0.972 mV | 1.332 mV | 1.584 mV, missed |
| mean + 3 sigma, commit a365605 (target 1.2 mV, limit 1.5 mV) | 0.830 mV | 0.856 mV | 0.632 mV |
| sigma on the schematic at the same timing | 0.259 mV | 0.267 mV | 0.280 mV |

With the former bench, which started from the acquisition's operating point, all three rows then met the 1.2 mV target at tt, and the extracted sigmas lay under the schematic's. On the extracted column the latch's share at VIN has a sigma of 0.10 to 0.14 mV and the preamp null 0.12 to 0.18 mV, where the schematic has 0.18 to 0.25 mV and 0.07 to 0.14 mV, although the gain from VIN to the stage-2 output is about 21 against 44. So the extracted latch resolves a smaller input than the schematic's; why is not traced. offset_sigma_error_pct reads 18.2% (0.211 mV measured against the engine's 0.258 mV) and pair_offset_sigma_error_pct 5.1% (1.056 against 1.005 mV).

The nominal offsets that are left were traced on the column of commit a365605 (`python3 benches/parasitic_trace.py` on the tt run above with `--samples 1,2`; only the nominal points count here). The run with the single groups was stopped after its nominal points, which were read from its folders.

| Edit | Slice 1 | Slice 8 | Slice 15 |
|---|---|---|---|
| none | 0.138 mV | 0.279 mV | 0.109 mV |
| even:comparator | 0.016 mV | 0.172 mV | -0.042 mV |
| even:o2 | 0.029 mV | 0.155 mV | -0.061 mV |
| even:o2/ground | -0.045 mV | 0.117 mV | -0.096 mV |
| even:o2/bleed2 | 0.167 mV | 0.300 mV | 0.109 mV |
| even:o2/tail2 | 0.195 mV | 0.320 mV | 0.140 mV |
| even:g2 | 0.109 mV | 0.228 mV | 0.047 mV |
| even:o1 | 0.125 mV | 0.264 mV | 0.078 mV |
| even:g1, even:latch, even:bleed1, even:bleed2 | 0.13 to 0.20 mV | 0.28 to 0.33 mV | 0.11 to 0.17 mV |

The systematic part sits on the stage-2 outputs' capacitance to ground. In the extracted comparator (`signoff extract signoff/adc8.toml comparator`) O2P has 8.83 fF to VSS and O2M 6.89 fF, while their totals agree within 0.4 fF, because O2M couples more to the bleed and tail nodes instead. Evening those six capacitors moves every nominal offset by about 0.18 mV. It was not removed: lengthening O2M's metal4 stub by 10 um added only 0.3 fF to VSS, and the 1.9 fF needs a plate of its own over a quiet VSS area, which has not been drawn. The same asymmetry likely adds to slice 12's first-step offset at ss_cold, which the tracing script cannot edit, because signoff extracts those slices inside the bench.

## Figures on the schematic

From `signoff sim signoff/adc8.toml offset --corner tt --schematic` on the working tree of commit e0dac8d (the nominal run and 40 Monte Carlo samples), with the same bench as the extracted column.

| Figure at tt, schematic | Slice 1 | Slice 8 | Slice 15 |
|---|---|---|---|
| nominal residual, first step, bottom, eighth and top segment | 0.003, -0.003, 0.032, 0.015 mV | 0.035, -0.007, 0.029, 0.052 mV | 0.038, -0.018, 0.016, 0.024 mV |
| Monte Carlo mean + 3 sigma | 0.636 mV | 0.768 mV | 0.548 mV |
| Monte Carlo mean, sigma | -0.013, 0.208 mV | 0.056, 0.237 mV | 0.016, 0.177 mV |
| first step alone, sigma | 0.168 mV | 0.197 mV | 0.125 mV |
| latch's share at VIN, sigma, first step and bottom segment | 0.065, 0.048 mV | 0.098, 0.063 mV | 0.076, 0.073 mV |

The stages rest at 1.107 V with gains of 9.9 and 9.3 at the null, against the engine's 9.8, and the gain from VIN to the stage-2 output at strobe 2 is 41, against about 15 on the extracted column. pair_offset_sigma is 0.962 mV against the engine's 1.005 mV, and slice 8's sigma 0.237 mV against its 0.265 mV. The extracted column's larger sigma comes with its slower stages, whose lower gain at the strobes leaves the latch's own offset weighing two to three times as much at VIN.

## Cross-check of the method

`python3 benches/offset_crosscheck.py RUN --corner C --vdd V --slice K` repeats a finished offset run's deck with a plain bisection of the latch's flip, twelve steps over the threshold plus or minus 3 mV, in the first step and in each segment that the run measured, with the other slices at their thresholds and the references as in the bench. With `--first-step` it bisects the strobe-1 flip of the extracted slices 4 and 12 of an ss_cold run over their taps plus or minus 3 mV instead.

With the present bench and design it was run on a copy of the folder of sample 17 of the tt run in Extracted column (`--sampled`), whose slice 8 strayed furthest in the first step:

| Case | Bisection | Offset bench | Difference |
|---|---|---|---|
| sample 17, slice 8, first step | 1.0129 mV | 1.0007 mV | 12.2 uV |
| sample 17, slice 8, bottom segment | 0.5192 mV | 0.4921 mV | 27.1 uV |

They agree within 27 uV, under the bench's resolution of about 31 uV; the cross-check took 29 conversions. Earlier forms of the bench, which started from the acquisition's operating point, agreed with the bisection within 20 uV on the extracted column at ss_cold and tt (commits 52e91ca and b8326eb), inside the 0.05 mV that the review's case 5 asks for.

## Planted faults

Two faults test the comparator, each a patch in tests/faults/ that signoff's faults check applies to a copy of the project.

| Fault | Patch | Row it names |
|---|---|---|
| feedback_released_together | stage 2's feedback switches open with stage 1's, at the end of the acquisition, in the phase table of design/adc8.toml | offset_corners |
| input_pair_l_halved | the stage-1 pair at half its length in the netlister's comparator and in cells/comparator.tcl; the engine's sizes stay | offset |

The plan names the pair-offset goal as the catch of the second fault. Signoff's faults check cannot name a goal, so the entry names the offset row whose samples that goal reads.

Neither is caught. In the faults check of the clean-clone `.ci/run` of commit 4f37af8:

| Figure on the extracted column | Without fault | With the fault |
|---|---|---|
| feedback_released_together: offset_corners at tt, ss_cold, ff_hot and ff_low | 0.495, 0.685, 0.652, 0.672 mV | 0.429, 0.641, 0.575, 0.593 mV |
| input_pair_l_halved: offset row, mean + 3 sigma (mean, sigma) | 1.279 mV (0.518, 0.254 mV) | 1.278 mV (0.495, 0.261 mV) |
| input_pair_l_halved: pair_offset_sigma (engine 1.005 mV) | 0.878 mV | 1.418 mV, 41% over the engine |

Releasing both stages together changes little that the bench can see, because stage 1's feedback gates (1.5/0.15 and 0.42/0.5 um) inject too little charge for its release to matter, and stage 2 then stores nothing of it to cancel; staging the release buys nothing at these sizes. A tt Monte Carlo with the fault at commit 15760a0 moved only slice 15's sigma, by 9%. A row that catches the fault would need a figure that reads stage 2's stored state directly, which none of the present rows does. Halving the pair length raises the pair's sigma by 1.6, and the pair-offset goal (30%) would catch it, but the auto-zero removes the pair's offset from the residual, so the offset row does not move. Both stay listed in signoff/pending.

## Open points

- The engine's latch constant was 2.8 (ff_hot) to 17.6 (ss_cold) times too small against `python3 benches/latch.py`, because it evaluated both pairs at half the supply. It now works at the inverters' trip point and agrees with the extracted latch within 4% at every corner (the string notes, Predictions against ngspice). At ss_cold the constant is 48 ns, about a sixth of the strobe.
- The engine now gives each slice its own S1 term: only a device whose channel is inverted at the slice's mirror tap injects a mismatched charge (ristep/sizing/engine.py, with a logistic share of the channel charge around threshold). At tt that is 0.170 mV for slice 15, whose reset PMOS is off at 0.375 V, and 0.256 mV for slice 8, against 0.140 and 0.221 mV on the schematic's Monte Carlo. For slice 1 the engine's 0.249 mV is still 48% over the schematic's 0.168 mV: its S1 term puts half of each channel's charge on the top plate, while with 2 ns edges most of it returns to the tap. The bound that counts both devices of the wide gate stays the figure that the engine sizes for.
- A Monte Carlo sample finds the latch's flip in step 1 and in the bottom segment only; the nominal runs cover every segment.
- At ss_cold the eighth segment reads 0.33 to 0.48 mV more than the bottom segment in every slice on the extracted column (Extracted column), because the preamp still lags the references that settle with the string's slowest constant. It is a linearity term of about 0.1 LSB, which the linearity bench must carry per segment (its rule is in `todo:bench:linearity`).
- The goal offset_worst_slice_mv reads 1.785 mV against 1.5 mV: slice 8's eighth segment at ss_cold (0.558 mV) with three times the largest Monte Carlo sigma at tt, slices 1 and 15 (0.409 mV). It stays in signoff/pending as unmet. In the Monte Carlo the first step carries the latch's own offset at the lower gain of strobe 1, and the rows take the worse of the two steps in each sample.
- The stage-1 gates' common mode at S1's opening depended on the previous conversion by up to 0.55 V at ss_cold in the former acquisition bench, whose start kicked the gate by up to 0.65 V, a state no conversion reaches. Started from a real previous conversion, with the equalising loads and the 1.5 um feedback NMOS, it differs by at most 6 mV between the two runs (Acquisition bench).
- The acquisition bench's figure has no hand calculation or second simulation beside it yet; only its arithmetic is checked by hand (tests/test_acquisition.py).
- The acquisition bench runs at ss_cold only, one slice at a time on an ideal tap source with the string's output resistance; the fifteen slices' kicks on the shared string and bias lines are not in it.
- The bias lines now carry about 30 pF (tail units) and 100 pF (bleed units) of gate over fifteen slices, estimated from the gate areas. No bench simulates the bias's start-up. Until the bias lines have charged after power-up, the comparators are not biased and the conversions are wrong; that time has not been measured.
- The Monte Carlo mean on the extracted column is 0.33, 0.52 and 0.21 mV for slices 1, 8 and 15 at tt, and the nominal offsets at tt are -0.004 to 0.495 mV, where the schematic has under 0.07 mV. Slice 8's first step carries the largest part at every corner. Evening the comparator's own capacitors with their mirror images took about 0.1 mV off the nominal offsets at commit 16b852e, and most of what was left then sat on the stage-2 outputs' capacitance to ground (Tracing the extracted offset), which is not balanced yet.
- The Monte Carlo sigma on the extracted column is 0.25 to 0.35 mV at tt, 1.1 to 2.0 times the schematic's (Figures on the schematic). The extracted stages are slower, so at the strobes the gain from VIN to the stage-2 output is about 15 against 39, and the latch's own offset weighs more at VIN. Before RST's kick on the mirror tap and the control lines' kicks on the bias lines were shielded, the ratio was 1.5 to 3.4 (Tracing the extracted offset).
- The stage gains at strobe 2 on the extracted column are about 6.9 and 6.0 at tt and 7.1 and 6.5 at ss_cold, against 9.7 and 9.1 on the schematic. A stage released from its equaliser starts from a zero output difference, while at the null its output must come back to the difference it held when the next stage was auto-zeroed, which is about the stage's own offset; what it still lacks at the strobe is offset left at the input, random from sample to sample. The present timing trades that against the references' settling at ss_cold (Conversion sequence, Step 2).
- The engine's offset terms hold no layout parasitics and no unsettled stage at the strobes, and its figure for slice 8 (0.265 mV at tt) lies 4% over the extracted Monte Carlo at tt (0.254 mV), while slices 1 and 15 reach 0.345 and 0.349 mV. At ss_cold its 0.241 mV lies 22% under the extracted 0.307 mV. Over its full search it prefers a 4 um unit with Cv = 400 fF, which on the extracted column with an earlier table was worse for slice 15 (Conversion sequence, The engine's choice).
- A slice row is 79.88 um tall because the array sits over the replica, and about half of it is empty beside the comparator. The fifteen slices take about 0.41 mm2 against the stretch row's 0.15 mm2.
- The stored stage-1 difference at release 1 still differs from the one that a settled auto-zero stores by up to 0.35 mV at the gates in the probed samples (Extracted column), because the bleed nodes pull the common mode down when the equaliser opens and the common mode returns only with several microseconds. Holding the bleed nodes near the output level while the bleed is turned aside would remove that kick; it has not been tried.
