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
| equalisers | low-threshold NMOS 1/0.15 and PMOS 1/0.35 | across each stage's outputs; on for the first eight cycles of the acquisition, the first two cycles of step 1 and the first three and a half (stage 1) or five (stage 2) of step 2 |
| bleed diversion | transmission gate 1/0.15 and 2/0.15 to the output, NMOS 0.42/0.15 to VSS | per side and stage |
| stage-2 output loads | 60 fF each | MiM from each stage-2 output to VSS, against the latch's kick at the strobe |
| latch pairs | 4/2 | input, cross-coupled NMOS and PMOS |
| latch tail, precharge, buffers and holding latch | L = 0.5 | at 0.15 um they leaked about 240 nA a comparator at ff_hot |
| bias | one tail unit as the diode, ten bleed units as the reference, 4 pF MiM on each line | at the column end |

The slice around it (doc/cells.md has the cells):

| Device | Cell | Size (um) |
|---|---|---|
| input gates, one on each bottom-plate net | switch_vin | low-threshold NMOS 16/0.15, PMOS 16/1 |
| first- and second-step gates | switch_tg | NMOS 1/0.15, PMOS 2/0.15 |
| S1 and its copy on the replica, slices 7, 8 and 9 | switch_reset_mid | low-threshold NMOS 2/0.15, PMOS 0.42/2 |
| S1 and its copy, the other slices | switch_reset | low-threshold NMOS 0.42/0.15, PMOS 0.42/2 |
| replica | 16 units of cap_unit, bottom plates on VSS | |

The capacitor sizes, the input pair, the bleeds and the latch are the sizing engine's choice (doc/engine.md). The reset of the comparator's other input is a full replica: sixteen units and a copy of S1, because a scaled copy cannot cancel the reset switch's charge at the ends of the tap range.

### Where the schematic differs from the plan

The first offset runs on the plan's comparator showed five things that had to change.

The feedback switches are transmission gates, not NMOS alone. The auto-zero level sits between 0.88 V (ss_cold) and 1.33 V (ff_hot), and an NMOS with its gate at VDD stops conducting near the top of that range. The plan chose NMOS to keep a PMOS from leaking into the floating gate node at ff_hot when the output rails; the PMOS here is 0.5 um long, so that point still holds (below).

Equalising alone does not bring a railed stage back. After a hard first step one output of each stage sits at VDD, and shorting the outputs only averages them. While a stage is equalised its bleed current is turned aside to VSS, so the full pair current pulls the common mode down. The bleed devices keep their bias during that time, so the shared bias line only sees their drain swing. The equalisers are low-threshold gates, because with the bleed turned aside the outputs sit at mid-rail, where a regular gate has its dead zone at ss_cold.

Both stages are equalised in both steps, until the taps have settled (second review, case 1). Stage 1 is released three and a half cycles into step 2 and stage 2 five cycles in (Attempts on the offset row, below). In step 1 both stages are equalised for the first two cycles (Conversion sequence, below).

The mirrors are built from repeated unit devices, because the kit's pfet_01v8 changes its fitted parameters from one width bin to the next: a bleed source of 1.8 um mirrored from a reference of 4 um carried so much more than its share that stage 2 sat at VDD.

The latch gets a whole strobe cycle. At ss_cold its regeneration constant is about 25 ns, and in half a cycle a small input was left unresolved. Latch pairs above 4/2 um are slower still and are not offered to the engine.

### What the as-built review changed

The review of the as-built comparator (Design review of the adc8 plan, section Review of the as-built comparator) found that the offset limit held for slice 8 but not for slices 1 and 15, nor across the input range, nor at ff, 85 C, 1.62 V. The changes below close those cases on the schematic. doc/design_review.rst lists each case with the run that covers it. Figures in this section that name no run come from experiments on the offset bench's deck made while choosing each change, which are not kept; the runs in the Figures section below are the record.

S1 is a low-threshold transmission gate of its own (switch_reset) with a 0.42/2 um PMOS. The plan's switch_tg at ss_cold has a dead zone of about 1 MOhm near 0.9 V, so a top plate reset there did not settle in the acquisition and kept part of the previous conversion. A regular 2/0.15 PMOS leaks about 0.4 nA from the floating top plate at ff, 85 C, 1.62 V (case 3 of the review); with a 0.42/1 PMOS the leak still moved slice 1's threshold by about 0.4 mV there, and at 2 um it leaks 3 pA at 1.425 V and 23 pA at 1.5 V. The narrow devices inject little charge, and the replica's copy cancels most of it.

Slices 7, 8 and 9 take switch_reset_mid, whose NMOS is 2 um wide. Their mirror taps lie at 0.975, 0.9 and 0.825 V, where neither narrow device conducts well at ss_cold, and slice 8 kept 0.9 mV of the previous conversion with the narrow one. The top plate must have settled when stage 1 is released, two cycles before S1 opens; with a 1 um NMOS for slices 7 and 8 and the narrow gate for slice 9, the acquisition bench (below) found 0.18, 0.25 and 0.30 mV at VIN kept after a full-scale step of the input. Elsewhere the wider NMOS would only inject more charge, so the engine gives it to the slices whose mirror tap lies in the design's mid band (0.8 to 1 V).

The input gates are low-threshold 16/16 um gates (switch_vin). S1's channel charge divides between the top plate and the tap, and the top plate reaches ground through the array and the input gates, while the replica's plate is grounded directly. At about 1 MOhm (the plan's gate at ss_cold, mid-rail) slices 1 and 15 moved by up to 1.5 mV with the input; with 8 um low-threshold devices slice 8 still moved by 0.37 mV at ff_hot, and at 16 um the run at commit b8326eb gives 0.23 mV (slice 8 at ff_hot, with its 2 um reset NMOS). This is the review's cases 1 and 2, fixed at the cause: the path through the array is held low enough in resistance at every input that it splits the charge like the grounded replica.

The feedback NMOS is low-threshold. A regular NMOS passes the 0.88 V auto-zero level at ss_cold with only 0.74 V on its gate, and the stored offset kept 4.6 mV of the previous conversion (input-referred). Stage 1's PMOS was for a while high-threshold (0.42/0.65 um), against leakage from a gate above VDD at ff, 85 C, 1.62 V; but when S1's reset kicks the gate up at ss_cold, neither device of that switch brings it back, and slice 15 kept 4.8 mV at VIN even with the equalising at the start of the acquisition (below). Both stages now have the regular 0.42/0.5 um PMOS. With the gate 0.17 V above VDD (the largest excursion at ff_low, below) it has only 0.17 V of gate drive in the wrong sense, and in the leakage study of doc/cells.md a regular PMOS of 0.3 um leaks 0.00002 nA with 1.2 V across at ff, 85 C.

Stage 2 carries 200 nA with 90% bleed, where it had 100 nA and 80%. Its gain rises from about 4.5 to about 9.5, and with it what the latch's own offset costs at VIN halves: in a 40-sample Monte Carlo at the former stage 2 (run at commit 79a9948) the latch contributed 0.24 mV of sigma at VIN, the largest share.

The tail and bleed units are 4/16 and 2.5/10 um, where they were 1/4 um. At 90% bleed a load carries a tenth of its side's current, so the load current moves ten times as much as the tail and bleed currents do. With 1/4 um units the Monte Carlo's stage gains ran from 4 to 30, and the samples with the highest gain kept up to 2.7 mV of the first step's answer (sample 21, slice 15, run at commit 86bb30a). The larger units keep W/L = 1/4 with 16 and 6.25 times the area; the gains now run from 7.6 to 13.6 over the 40 samples of the run at commit b8326eb (below). Each stays within one model bin, as does the bias block's diode and reference, so the mirror ratios hold. The bias lines carry about 30 pF (tail) and 100 pF (bleed) of gate over the fifteen slices, estimated from the gate areas, which slows the bias's start-up; no bench simulates that yet.

Both stages are equalised for the first four cycles of the acquisition. S1's reset kicks the stage-1 gate on the array's side by up to 0.8 V when the bottom plates go from the previous conversion's references to the new input, and the replica's side sees no such kick. The equaliser, through the closed feedback switches, removes the difference of the kick at once; without it, and with the regular feedback PMOS, slice 15 kept 12 mV at VIN of the previous conversion at ss_cold (16 mV with the design of commit 2a4a944).

The step-1 timing did not change. With the string loaded by all fifteen slices, slices 4 and 12 at ss_cold decide right half an LSB either side of their taps (case 4 of the review).

## Conversion sequence

One conversion is 32 cycles of the 3.2 MHz clock. The phase table at the end of design/adc8.toml is the only description of the sequence: the engine's windows, the phase sources of every bench and the sequencer's decode are made from it, and no bench holds a cycle of its own. Every edge falls on a rising or a falling clock edge, so the loader refuses a phase that ends anywhere but after a whole or half cycle, and a line delay other than 0 or half a cycle. It also refuses a table in which select does not start on the edge that ends strobe 1, strobe 2 does not end step 2, or step 1 does not follow the sample.

| Cycles | Phase | What happens |
|---|---|---|
| 27 | restore, with output | VIN gates close at 27.0, S1 and both feedback switches at 27.5; both stages are equalised from 27.0 to the end of cycle 3 |
| 28 to 6 | acquire | bottom plates on VIN, top plates on their mirror taps, both stages in feedback |
| 7 | release 1 | stage-1 feedback opens at 7.0 |
| 8 | release 2 | stage-2 feedback opens at 8.0 |
| 9 | sample | S1 opens at 9.0 (the sampling instant) and the VIN gates at 9.5 |
| 10 to 14 | step 1 | every unit to Tk; both stages equalised in cycles 10 and 11 |
| 14 | strobe 1 | the latch fires at 14.0; the decision is registered at 15.0 |
| 15 | select | the multiplexer word changes on the edge that ends strobe 1 |
| 15 to 26 | step 2 | bottom plates to VHI or VLO; stage 1 equalised until 19.5, stage 2 until 21.0 |
| 26 | strobe 2 | the latch fires at 26.0 |
| 27 | output | D[7:0] and VALID |

The conversion time, from the sampling instant to the output, is 18 cycles or 5.62 us. Each control line's rising edge waits 5 ns after the falling edges at the same instant.

At commit 6b64ba0 step 2 gave the latch seven cycles from select, and at ss_cold the eighth segment's references still settled with the string's slowest constant at strobe 2, so every slice read 1.09 to 1.26 mV there and 0.12 to 0.26 mV in the other segments. Step 2 now has eleven cycles to strobe 2, step 1 has five where it had four, and the acquisition has eleven after the restore where it had fifteen after a restore of its own. The restore moved into cycle 27 beside the output, because the latches have decided by then.

### The acquisition

The shorter acquisition needed two changes in the comparator, which the acquisition bench found once it started from a real previous conversion (Acquisition bench, below). Near the 0.85 V auto-zero level at ss_cold the feedback PMOS is off and the NMOS works with its body raised, so a stage's gates came back to their own difference with about 450 ns. The feedback NMOS is therefore 1.5 um wide where it was 0.42 um, in both stages. A low-threshold PMOS would do the same, but at ff, 85 C, 1.62 V it leaks 0.3 uA when the gate node rises 0.17 V above VDD in step 1, where the regular 0.42/0.5 um PMOS leaks 13 pA (single-device operating points). Both stages are also equalised for eight cycles at the start of the acquisition, where they were for four, so that a gate common mode kicked up by the reset comes down with the whole pair current. The wider NMOS injects more charge when stage 2 is released, which the engine counts (0.037 mV of its 0.258 mV at tt).

| Acquisition bench at ss_cold, worst slice (slice 7) | Kept at VIN |
|---|---|
| sequence and comparator of commit 6b64ba0 | 0.596 mV |
| twelve cycles, feedback NMOS 0.42 um | 1.340 mV |
| twelve cycles, 1 um, equalised for four cycles | 0.455 mV |
| twelve cycles, 1 um, equalised for eight cycles | 0.151 mV |
| eleven cycles, 1 um | 0.241 mV |
| eleven cycles, 1.5 um (chosen) | 0.152 mV |
| eleven cycles, 2 um | 0.122 mV |

These are `python3 benches/acquisition.py` with the bench of commit 2c32ae2: the first row on commit 6b64ba0, the next three on copies of commit 2c32ae2 with the change of each row, and the last three on copies of commit 22dda6d with the eleven-cycle table, the chosen one as committed in 52e91ca. The bench's bound is 0.234 mV.

### Step 1

The first-step cases decided the step-1 equalising. On extracted slices 4 and 12 the offsets from their taps at ss_cold, with the table of commit aa35d89 and each step-1 equalising, were:

| Step 1 equalised | Slice 4 | Slice 12 |
|---|---|---|
| both stages, 1 cycle | -1.278 mV | 1.778 mV |
| both stages, 1.5 cycles | -0.367 mV | 0.955 mV |
| both stages, 2 cycles (chosen) | 0.061 mV | 0.736 mV |
| both stages, 3 cycles | 0.848 mV | 1.085 mV |
| stage 1 for 1 cycle, stage 2 for 2 | -1.216 mV | 1.699 mV |
| stage 1 for 1 cycle, stage 2 for 1.5 | -1.295 mV | 1.794 mV |
| stage 1 for 2 cycles, stage 2 for 3 | 0.053 mV | 0.665 mV |

These ran the bench's own first-step search (`measure_step1` in benches/offset.py) on the extracted netlists of one ss_cold run, each on a copy of the tree with its table; the script that ran them was one-off and is not kept. At the end of the first cycle T4 and T12 are still about 21 mV from their taps, and a stage released then carries what it went through into its decision. The difference between the two slices follows the quarter taps, which move in opposite directions, and the part they share grows when the stages have less time before the strobe. Holding stage 2 longer than stage 1 changed little, so stage 1's release sets it. The schematic slices had given -0.096 and 0.296 mV with one cycle, so the extracted comparator is slower to recover. Slice 12 stays 0.44 mV over the 0.3 mV target for the first-step offsets, which is open (Open points).

### Step 2

The stage releases in step 2 were chosen on the extracted column with `signoff sim signoff/adc8.toml offset --corner ss_cold --samples 0` and `--corner tt` on copies of the tree with each change. Rows a to f ran on copies of commits 503a894 (with the bench's cycles edited to the table) and aa35d89, with the engine's former references (at ss_cold, the eighth segment's buses 0.076 V from their taps at select, 394 ns). Rows g to l ran on copies of commits a4495ed and 22dda6d with the references of the engine's network model (0.080 V, 458 ns), which follow the study of tap settling more closely (the engine notes, Second-step settling). Rows a to d took the first-step cases from the schematic slices, the others from extracted ones.

| Row | Step 2, cycles to strobe 2 | Stage 1 and stage 2 released, cycles into step 2 | Step 1 equalised | ss_cold, eighth segment, slices 1, 8, 15 | ss_cold, bottom segment | tt, slice 8, mean + 3 sigma (sigma) | tt, slices 1 and 15 |
|---|---|---|---|---|---|---|---|
| a | 10 | 3.5, 5 | 1 cycle | 0.297, 0.437, 0.321 mV | 0.047, 0.176, 0.015 mV | 1.163 mV (0.278) | |
| b | 10 | 4.5, 6 | 1 cycle | 0.253, 0.381, 0.264 mV | 0.091, 0.212, 0.046 mV | 1.249 mV (0.297) | |
| c | 10 | 4, 5.5 | 1 cycle | 0.257, 0.398, 0.289 mV | 0.084, 0.182, 0.015 mV | 1.228 mV | |
| d | 10 | 4.5, 5 | 1 cycle | 0.228, 0.367, 0.260 mV | 0.089, 0.210, 0.046 mV | 1.290 mV | |
| e | 10 | 3.5, 5 | 2 cycles | 0.257, 0.400, 0.291 mV | 0.083, 0.208, 0.046 mV | 1.293 mV (0.313) | 0.885, 1.528 mV |
| f | 10 | 4, 5.5 | 2 cycles | 0.255, 0.384, 0.268 mV | 0.089, 0.214, 0.046 mV | 1.272 mV (0.307) | 0.772, 1.584 mV |
| g | 10 | 3.5, 5 | 2 cycles | 0.456, 0.598, 0.494 mV | 0.086, 0.211, 0.046 mV | 1.331 mV (0.317) | 0.897, 1.539 mV |
| h | 10 | 4.5, 6 | 2 cycles | 0.386, 0.521, 0.402 mV | 0.129, 0.245, 0.077 mV | | |
| i | 10 | 4.5, 5 | 2 cycles | 0.376, 0.512, 0.395 mV | 0.128, 0.244, 0.077 mV | | |
| j | 10 | 5.5, 7 | 2 cycles | 0.366, 0.489, 0.378 mV | 0.171, 0.280, 0.109 mV | 1.575 mV (0.387) | 1.086, 1.754 mV |
| k (chosen) | 11 | 4.5, 6 | 2 cycles | 0.255, 0.396, 0.278 mV | 0.093, 0.215, 0.077 mV | 1.332 mV (0.327) | 0.972, 1.584 mV |
| l | 11 | 5, 6.5 | 2 cycles | 0.264, 0.391, 0.269 mV | 0.128, 0.243, 0.077 mV | 1.396 mV (0.344) | 1.024, 1.636 mV |

A later release leaves the references less to settle after it, so the eighth segment comes closer to the others, but gives the stages less time to settle to their inputs before strobe 2, so the tt sigma rises. With ten cycles no release met both the 0.3 mV spread between segments at ss_cold and the offset row at tt: row g spreads 0.45 mV in slice 15, row j fails the offset row. Rows k and l take the eleventh cycle from the acquisition, which the wider feedback NMOS made possible. Row g is the full CI run of commit a4495ed; rows k and l used the 1.5 um feedback NMOS.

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

Each stage is mirrored about its own axis. From the bottom up there is a row of switches and loads, six tracks, the pair, and the two coupling capacitors side by side with their bottom-plate strips facing each other. The tracks carry, in order, the left bleed node, both outputs, the right bleed node, a VSS shield and the gates. The shield spans both gate drops and lands on the dummies' substrate ties, so each gate has the same neighbour over both halves. Without it the right bleed track ran beside the right gate alone, and G1M coupled 1.40 fF to its bleed node where G1P coupled 0.11 fF (0.69 and 0.10 fF in stage 2). With it G1M couples 0.26 fF to both bleed nodes together and G1P 0.14 fF, and in stage 2 the two gates couple 0.11 and 0.19 fF (`signoff extract signoff/adc8.toml comparator` at commit 196a014). The stage-1 pair is drawn as two segments a side in the order ABBA, with a dummy at each end of the row whose terminals all sit on VSS; the stage-2 pair the same way. The bias block beside each stage holds the tail as fingers of exactly one tail unit (4/16 um) and both sides' bleed sources as rows of unit fingers (2.5/10 um) in one n-well, the two sides alternating along each row and the rows in ABBA order. Both stages' outputs run on as twisted pairs that swap tracks twice, so that each net spends the same length beside the control lines, and the input and control wiring couples equally onto both halves (Extracted column, below). The two runs of a pair are 2 um apart, which brought their mutual capacitance from 12.9 to 8.2 fF (O1) and from 7.2 to 5.1 fF (O2). Stage 1's bias block has a VDD stripe on metal3 above its tail row, on the line of the tail vertical, between the right coupling capacitor and the bleed verticals, which had coupled 0.34 fF to INM's plate and 0.02 fF to INP's. With the stripe INM's plate couples 0.004 fF to the bleed nodes and INP's 0.06 fF. The generator stops with an error when a stage's capacitors would reach past the row's top edge. The latch (cells/latch_cell.tcl) is symmetric about its tail, with the NMOS devices on the VSS rail, the PMOS devices hanging from the VDD rail and a channel of five tracks between them, so that each regenerating node lies between STROBE and one input.

![slice 5](pictures/slice_k05.png)

A slice is one row of 290.45 x 79.88 um, the same for every k (ristep/tiler/slice.py). The per-slice inputs VIN, TK, TM, VHI and VLO enter at the left edge on metal2. The bottom-plate gates sit in rows by source (VIN, TK, VHI, VLO) and columns by net (N8, NH, NL) beside a channel of metal3 stripes for ACQ, ACQB, STEP1, STEP1B, STEP2, STEP2B, RST, RSTB, VDD and VSS. The 4-bit array sits over the replica, S1 and its copy sit just past the two top-plate exits, and TOP and DUMMY reach the comparator by identical paths (10.9 um of metal4, 17.8 um of metal3, 3.8 um across), with RST and RSTB brought to the two reset gates from above and below so that neither crosses a top plate. Above the array the band holds RST, RSTB, a VSS shield and TM, and TM's local vertical runs between the VDD and VSS verticals. With TM beside RST, as it was drawn first, the two coupled 8.9 fF in each slice. The comparator's stripes are carried to the row's top and bottom edges. The test column stacks slices 1, 8 and 15 over the bias block (290.45 x 305.30 um), with IBIAS joined to the VBN stripe. The fifteen slices together would take about 0.35 mm2, over the plan's 0.13 mm2 and the stretch row's 0.15 mm2; about half of each row is empty beside the comparator, because the array is stacked over the replica.

All three leaves, the fifteen slices and the column pass drc, lvs and pex. LVS merges parallel devices, so it cannot tell one wide finger from several unit fingers, and the first drawing passed with each side's bleed as two fingers of 11.25 um. The kit's pfet_01v8 does not scale a finger's current with its width across that range: with a 10 nA reference unit of 2.5/10 um, a 2.5/10 um copy carries 9.98 nA and an 11.25/10 um finger 25.1 nA, where 4.5 units would carry 45 nA. On the extracted column the bleed came to about half the pair current, the stage gains fell from about 9 to 1.9, and the nominal offset at ff_hot was 5.09 mV. Every mirror device is now drawn as unit fingers, and tests/test_cells.py builds a comparator with unequal unit counts and fails on any bleed or tail finger that is not exactly one unit wide.

## Acquisition bench

The offset bench starts every run from the operating point of the acquisition, so it cannot see what a slice keeps of the previous conversion. `python3 benches/acquisition.py` (`make memory`, part of `make check`) starts slice k at strobe 2 of a conversion whose input lay in the bottom segment, or in the top one, with its bottom plates still on that segment's VLO and VHI, its top plate and replica on the mirror tap and its stage-1 gates 0.3 V apart in the same sense. It then simulates the acquisition of a mid-scale input (T8) until S1 opens, so the top plate is pushed by about 0.45 V up or down when the VIN gates close, as in the converter. The start and stop come from the phase table: strobe 2, and half a cycle after S1 opens. The top plate's distance from the replica and the stage-1 gates' difference at that instant, halved between the two runs, are what the slice keeps; they are referred to VIN through the engine's array divider and gain to the pair's input for the corner, and their magnitudes are added. It runs slices 1, 7, 8, 9 and 15 at ss_cold, each run alone on one core, and fails when any of them keeps more than a twentieth of an LSB (0.234 mV) at VIN, the bound that the review's case 3 set for S1's leakage. tests/test_acquisition.py checks its arithmetic by hand, its window from a moved table, the previous references, the pick of the worst slice in both orders, the limit just either side, and missing or garbled sizes and an unknown corner, which fail.

`make memory` at commit 52e91ca, ss_cold:

| Slice | Top plate kept, at VIN | Stage-1 gates kept, at VIN | Gates' common mode at S1's opening, the two runs |
|---|---|---|---|
| 1 | -0.0006 mV | 0.0000 mV | 0.846, 0.846 V |
| 7 | -0.0041 mV | 0.1478 mV | 0.845, 0.847 V |
| 8 | 0.0000 mV | 0.0001 mV | 0.843, 0.844 V |
| 9 | 0.0000 mV | -0.0001 mV | 0.844, 0.845 V |
| 15 | 0.0000 mV | -0.0001 mV | 0.847, 0.847 V |

Slice 7 keeps the most, 0.152 mV against the bench's 0.234 mV. Run once over all fifteen slices (`--slices` 1 to 15 at the same commit), slice 7 is still the worst and slice 6 is next with 0.024 mV; slice 7's mirror tap, 0.975 V, is the highest of the three slices with the wider reset NMOS.

Until commit 2c32ae2 the bench started at cycle 27.5 with the top plate already 0.9 V off its tap and the gates only 0.3 V apart. In the converter the gate follows the top plate while its feedback switch is open, so the reset then kicked the gate common mode by up to 0.65 V, a state that no conversion reaches, and the replica started at the operating point of a floating node, 0.81 V, instead of its tap. That bench passed the sequence of commit 6b64ba0 at 0.099 mV and failed a ten-cycle acquisition at 3.65 mV. Started from a real previous conversion, the sequence of commit 6b64ba0 keeps 0.596 mV in slice 7, so it did not meet the bench's bound either (Conversion sequence, above).

## Offset bench

`benches/offset.py` is the signoff bench offset. It runs the test column's conversions back to back in one transient through ngspice's shared library, so one loaded deck serves every conversion and a sample's mismatch stays the same throughout. The transient starts a tenth of a cycle before release 1 of a conversion whose input lies at the far end of the range from each slice's tap, where every feedback switch is closed and the operating point is defined. That conversion is run whole and discarded. The bench then pauses a quarter of a cycle into each restore, after strobe 2 and before S1 closes, sets the next conversion's inputs and references, and runs that conversion whole, so every measured conversion has its full acquisition after a real previous one. The phase sources, the pause, the select edge and the window in which the stage-1 gate's swing is read (step 1 and half a cycle more) all come from the phase table of design/adc8.toml (ristep/phases.py).

The taps come from a string of sixteen resistors (the engine's total at the corner) with each tap line's wiring and multiplexer junctions (the engine's tap_cap_f), loaded by all fifteen slices switching at the same instants: slices 1, 8 and 15 in the test column, and the other twelve as load slices with their arrays, gates, S1 and replica, and the stage-1 gates as a coupling capacitor on the engine's gate load. At ss_cold slices 4 and 12 are whole slices, for the step-1 cases: the bench extracts slice_k04, slice_k12 and the bias block with `signoff extract` into its run folder and fails when the extraction or any of its netlists is missing or does not match the schematic's ports. VLO and VHI of each slice start from the level that the buses share with the arrays at the switch, the engine's start for the segment (doc/engine.md, Second-step settling), and each settles with its own tap's time constant through the multiplexer's worst resistance. In the bottom and top segments that start is about 0.6 V with constants of 10 to 160 ns, and in the eighth segment about 0.08 V with the string's slowest constants, 155 to 399 ns over the corners.

Each slice's latch flip is found in both steps, all slices together, each on its own input. In step 1 the input is searched around the slice's tap, and that conversion's step 2 has the references of the segment below the tap, which the first step selects. In step 2 the search runs in the bottom, the eighth and the top segment, so that in step 1 VIN lies below, among and above the taps. Each search first finds the input at which the stage-2 output is zero 1 ns before the strobe, by a secant of three conversions with each step bounded to 3 mV, and then bisects the latch's flip around that null from the decisions it already has, in four steps after a bracket is found. In step 2 the flip is taken against the ideal threshold VLO + k/16 (VHI - VLO) from the simulated references at the strobe, and in step 1 against the ideal tap. Each slice's residual is the largest in magnitude of its first step and its segments. `residual_mv` is the worst slice's residual, `first_mv` and `last_mv` those of slices 1 and 15, and `step1_kNN_mv` each slice's first-step offset. At ss_cold the first steps of the extracted slices 4 and 12 enter `residual_mv` too. In a nominal run every first-step slice is also converted half an LSB either side of its tap, and a wrong decision fails the run. `pair_mv` is stage 1's own offset, the stored gate difference in the auto-zero phase scaled by 1 + 1/A1.

The project adds a corner for this bench, ff_low (ff, 85 C, 1.62 V, low resistance and capacitance), the crossing at which S1 leaks most. The bench takes the engine's figures for the string and its load from the engine corner of the same process and temperature, ff_hot.

A Monte Carlo sample simulates the test column on the bare string, with the flip found in step 1 and in the bottom segment of step 2, and reports slice 8, the column's middle comparator, as `residual_mv`, and slices 1 and 15 as `first_mv` and `last_mv`, each a row of its own in the specification. The engine's predicted sigma is its figure for slice 8, with that slice's reset gate.

Nominal runs use gear at reltol 1e-3 with a charge tolerance of 1e-18 C and a 20 ns step limit. At ngspice's default charge tolerance of 10 fC the truncation-error control ignores the reset switch's charge (about 0.1 fC), and on a bare tap the offset's sensitivity to the switch's threshold came out 2.6 times too large. These settings agree with reltol 2e-5 within 10 uV at tt and ss_cold. Monte Carlo samples use trapezoidal integration at reltol 2e-3 and a 40 ns limit; on the loaded string their sigma agreed with the tight settings within 5% over 16 samples. A sample whose transient fails with the fast settings is run again from its start with gear, through the same conversions. A run whose operating point did not converge, so that ngspice fell back to a pseudo-transient start, fails, and so does one that stops before a pause. The load slices' stage-1 gates have 1 TOhm to VSS, because without a DC path the operating point is singular. ngspice keeps only the vectors that the bench reads.

## Extracted column

The figures in this section and the next were measured with the former bench, which started every transient from the acquisition's settled operating point a tenth of a cycle before release 1 and found no first-step flip for slices 1, 8 and 15. The back-to-back bench gives the extracted column of this design 3.72, 1.65 and 3.10 mV at mean + 3 sigma for slices 8, 1 and 15 in four tt samples (`signoff sim signoff/adc8.toml offset --corner tt --samples 4`), because the stored offset has not settled at release 1, and the offset rows stand in signoff/pending.

From `signoff sim signoff/adc8.toml offset --samples 0` (every corner) and the Monte Carlo runs `signoff sim signoff/adc8.toml offset --corner tt` and `--corner ss_cold`, each with its own `--out`, on the working tree of commit dfab9b7, on the test column extracted by signoff's pex with wiring capacitance. That commit loads each stage-2 output with 60 fF. Several runs shared the machine, so their wall times are not given here; doc/ci_time.md has CI's. offset_corners and the three Monte Carlo rows pass, and the same rows pass at ss_cold as well.

| Figure | tt | ss_cold | ff_hot | ff_low |
|---|---|---|---|---|
| residual offset, slice 1, bottom, eighth and top segment | 0.121, 0.144, 0.162 mV | 0.113, 0.352, 0.127 mV | 0.165, 0.200, 0.199 mV | 0.109, 0.180, 0.169 mV |
| residual offset, slice 8 | 0.252, 0.284, 0.270 mV | 0.226, 0.478, 0.241 mV | 0.345, 0.326, 0.141 mV | 0.310, 0.311, 0.314 mV |
| residual offset, slice 15 | 0.078, 0.109, 0.047 mV | 0.047, 0.317, 0.078 mV | 0.109, 0.109, 0.078 mV | 0.076, 0.109, 0.110 mV |
| eighth segment over the others, largest of the three slices | 0.03 mV | 0.27 mV (slice 15) | 0.04 mV | 0.07 mV |
| first-step offset from the tap, slices 4 and 12 | | 0.346, 1.006 mV (both right), latch 0.229, 0.213 mV | | |
| residual_mv, the worst of the run (offset_corners) | 0.284 mV (slice 8) | 1.006 mV (slice 12, first step) | 0.345 mV (slice 8) | 0.314 mV (slice 8) |
| stage gains A1, A2 at the null, slice 8, bottom segment | 7.61, 6.59 | 7.51, 6.94 | 7.50, 6.38 | 7.44, 6.22 |
| gain from VIN to the stage-2 output at strobe 2, slice 8 | 18.6 | 20.6 | 16.1 | 15.4 |
| latch's share at VIN, slice 8, bottom segment | 0.100 mV | 0.107 mV | 0.139 mV | 0.135 mV |
| comparator supply current in step 2 | 403 nA | | 410 nA | 404 nA |
| transients | 21 | 41 | 21 | 21 |

| Monte Carlo, 40 samples | Slice 1 (offset_first) | Slice 8 (offset) | Slice 15 (offset_last) |
|---|---|---|---|
| sigma at tt | 0.190 mV | 0.227 mV | 0.177 mV |
| mean at tt | 0.18 mV | 0.31 mV | 0.10 mV |
| mean + 3 sigma at tt (target 1.2 mV, limit 1.5 mV) | 0.751 mV | 0.994 mV | 0.635 mV |
| sigma at ss_cold | 0.224 mV | 0.290 mV | 0.277 mV |
| mean at ss_cold | 0.38 mV | 0.54 mV | 0.27 mV |
| mean + 3 sigma at ss_cold | 1.049 mV | 1.410 mV | 1.098 mV |
| latch's share at VIN, sigma at ss_cold | 0.133 mV | 0.160 mV | 0.163 mV |
| mean + 3 sigma at ss_cold without the loads (commit a365605) | 3.29 mV | 2.31 mV | 2.21 mV |

At ss_cold every sampled comparator now stays under 1.5 mV at mean + 3 sigma, which it missed by up to 1.8 mV without the loads, and the engine's ss_cold sigma for slice 8 (0.235 mV) lies 19% under the measured 0.290 mV. At tt offset_sigma_error_pct reads 13.7% (0.227 against the engine's 0.258 mV) and pair_offset_sigma_error_pct 1.5% (1.019 against 1.005 mV).

The loads slow stage 2, whose gain at the strobe fell from 7.4 to 6.6 at tt, and at ss_cold they raised slice 12's first-step offset from 0.868 to 1.006 mV and the eighth segment's excess from 0.17 to 0.27 mV. The goal offset_worst_slice_mv reads 1.006 + 3 x 0.227 = 1.688 mV against 1.5 mV and our 1.2 mV target, and stays in signoff/pending; without the loads it read 1.501 mV, with the ss_cold spread above. Shorter and longer step-1 equalising did not win it back: with the table's equalise1 ending half a cycle earlier or later (`signoff sim signoff/adc8.toml offset --corner ss_cold --samples 0` on copies of commit dfab9b7), slice 12's first step read 1.131 and 1.221 mV, and slice 4's -0.133 and 0.867 mV.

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

## Extracted column at commit 16b852e

From the clean-clone `.ci/run` of commit 52e91ca on 2 cores (its `signoff run signoff/adc8.toml`), on the test column extracted by signoff's pex with wiring capacitance. The clean-clone run of commit 16b852e, whose design is the same, gave the same tt, ff_hot and ff_low figures, the same Monte Carlo and 0.834 mV for slice 12 at ss_cold. The ss_cold column is `signoff sim signoff/adc8.toml offset --corner ss_cold --samples 0` on a copy of commit b8f476c, whose bench takes the latch's flip in the first-step cases as in the second step; commit 52e91ca took the first-step null alone and read 0.060 and 0.737 mV there. offset_corners and the offset rows of slices 1 and 8 pass, slice 15's row does not.

| Figure | tt | ss_cold | ff_hot | ff_low |
|---|---|---|---|---|
| residual offset, slice 1, bottom, eighth and top segment | 0.136, 0.153, 0.147 mV | 0.093, 0.255, 0.137 mV | 0.209, 0.214, 0.214 mV | 0.109, 0.192, 0.181 mV |
| residual offset, slice 8 | 0.287, 0.295, 0.291 mV | 0.215, 0.396, 0.247 mV | 0.393, 0.370, 0.373 mV | 0.323, 0.322, 0.325 mV |
| residual offset, slice 15 | 0.078, 0.121, 0.141 mV | 0.077, 0.278, 0.109 mV | 0.141, 0.157, 0.276 mV | 0.107, 0.149, 0.167 mV |
| eighth segment over the others, largest of the three slices | 0.04 mV | 0.20 mV (slice 15) | 0.02 mV | 0.08 mV |
| first-step offset from the tap, slices 4 and 12, with the latch's share (decisions half an LSB either side) | | 0.182, 0.834 mV (both right), latch 0.122, 0.097 mV | | |
| residual_mv, the worst of the run (offset_corners) | 0.295 mV (slice 8) | 0.834 mV (slice 12, first step) | 0.393 mV (slice 8) | 0.325 mV (slice 8) |
| stage gains A1, A2 at the null, slice 8, bottom segment | 7.96, 7.68 | 7.83, 7.69 | 8.04, 7.66 | 7.89, 7.49 |
| gain from VIN to the stage-2 output at strobe 2, slice 8 | 22.5 | 23.9 | 20.1 | 19.5 |
| latch's share at VIN, slice 8, bottom segment | 0.109 mV | 0.078 mV | 0.152 mV | 0.119 mV |
| comparator supply current in step 2 | 417 nA | | 425 nA | 415 nA |
| transients, wall time on one core | 21, 142 s | 40, 486 s | 21, 160 s | 21, 146 s |

At ss_cold the eighth segment reads 0.16 to 0.20 mV more than the bottom segment, where it read 0.95 to 1.08 mV more at commit 6b64ba0. The first-step offset of slice 12 misses the 0.3 mV target (Conversion sequence, Step 1). The stage gains measured at strobe 2 moved (9.4 and 5.8 at tt at commit a22fa03, now 8.0 and 7.7), and the gain from VIN to the stage-2 output fell at ss_cold from 29.0 to 23.9, which raises the latch's share at VIN. In the trials of the table in Conversion sequence, two cycles of step-1 equalising lowered stage 1's gain at ss_cold from 10.1 to 8.8 (rows a and e), and releasing stage 1 a cycle later lowered it from 8.7 to 7.6 (rows g and h). Why the step-1 equalising reaches into step 2 is not traced yet.

Monte Carlo, 40 samples of the test column at tt, in the same run. Each slice's residual is the worst of its three segments, with the latch's flip found in the bottom segment:

| Figure | Slice 1 (offset_first) | Slice 8 (offset) | Slice 15 (offset_last) | Engine (slice 8) |
|---|---|---|---|---|
| residual offset sigma | 0.269 mV | 0.327 mV | 0.472 mV | 0.258 mV |
| residual offset mean | 0.164 mV | 0.351 mV | 0.168 mV | 0 |
| lowest and highest sample | -0.509, 1.232 mV | -0.115, 0.954 mV | -0.977, 1.402 mV | |
| mean + 3 sigma (limit 1.5 mV) | 0.972 mV | 1.332 mV | 1.584 mV, missed | |

Stage-1 offset sigma (pair_offset_sigma) is 1.030 mV against the engine's 1.005 mV, so pair_offset_sigma_error_pct reads 2.5%, and offset_sigma_error_pct reads 26.7%, both inside 30%. The goal offset_worst_slice_mv reads 0.834 + 3 x 0.472 = 2.25 mV against 1.5 mV and fails, as at commit 6b64ba0 (2.163 mV), though its worst nominal part fell from 1.261 to 0.834 mV. Slice 15's own row, offset_last, misses at 1.584 mV; it read 1.93 mV at commit a22fa03 when no row took it. On the schematic with the same timing (`signoff sim signoff/adc8.toml offset --corner tt --schematic` at commit 16b852e) the three sigmas are 0.259, 0.267 and 0.280 mV and the rows read 0.789, 0.835 and 0.921 mV, so slice 15's extracted sigma is 1.7 times its schematic one. The 0.140 mV of Figures on the schematic was measured with an earlier timing. Its spread is traced in Tracing the extracted offset, below.

A 40-sample Monte Carlo at ss_cold, outside CI (`signoff sim signoff/adc8.toml offset --corner ss_cold --samples 40` on a copy of commit 22dda6d with the table and feedback NMOS of commit 52e91ca, 3 cores), gave slices 1, 8 and 15 sigmas of 0.796, 0.859 and 1.000 mV and means of 0.242, 0.281 and 0.182 mV, so 2.63, 2.86 and 3.18 mV at mean + 3 sigma. The plan records 2.27 mV (sigma 0.668 mV) for slice 8 in the trial with ten cycles of acquisition (The adc8 plan, The sequence after the extracted column). The latch's share at VIN follows the gain from VIN to the stage-2 output at strobe 2, which the present timing lowers at ss_cold from 39.5 in that trial to 23.9, so the spread at ss_cold grew with it. The specification's Monte Carlo runs at tt, but the limit holds at every corner, so this is open.

The offsets of the first-step cases and of slice 15 were checked by bisection alone with `python3 benches/offset_crosscheck.py` on copies of the ss_cold run folders (Cross-check of the method, below).

## Tracing the extracted offset

`python3 benches/parasitic_trace.py RUN EDIT...` (`make trace EDITS="..."`) takes the extracted test column of a run of the offset bench (tt, or the corner given with `--corner`), edits copies of it and runs the offset bench's nominal point and a few of the run's own Monte Carlo samples on each. An edit names a group of nets, or two groups for the capacitors between them, and one of four actions: remove drops the capacitors, keep drops all others, even sets each capacitor and its mirror image (P for M, TOP for DUMMY, OUT for OUTB) to their mean, and junctions drops the diffusion areas of the transistors on those nets. The groups are the comparator's nodes (g1, o1, bleed1, tail1, g2, o2, bleed2, tail2, latch), the slice's (input for TOP and DUMMY, bottom for the array's plates) and the column's lines (controls, ground, supply, bias, string for TK, TM, VHI, VLO and VIN, outputs), with the classes stage1, stage2, comparator, slice and supplies. A net of no group stops the script with its name. tests/test_parasitic_trace.py checks each action by hand on a small column, evening in both orders, a missing mirror image, and garbled capacitors and transistors, unknown nets and edits, and a failing bench, which fail.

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

All three rows now meet the 1.2 mV target at tt, and the extracted sigmas lie under the schematic's. On the extracted column the latch's share at VIN has a sigma of 0.10 to 0.14 mV and the preamp null 0.12 to 0.18 mV, where the schematic has 0.18 to 0.25 mV and 0.07 to 0.14 mV, although the gain from VIN to the stage-2 output is about 21 against 44. So the extracted latch resolves a smaller input than the schematic's; why is not traced. offset_sigma_error_pct reads 18.2% (0.211 mV measured against the engine's 0.258 mV) and pair_offset_sigma_error_pct 5.1% (1.056 against 1.005 mV).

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

## Extracted column at commit a22fa03

From `signoff run signoff/adc8.toml` on 6 cores at commit a22fa03, on the test column extracted by signoff's pex with wiring capacitance, with the references starting from the level that the buses share with the arrays (Offset bench, above). offset_corners and the offset row pass.

| Figure | tt | ss_cold | ff_hot | ff_low |
|---|---|---|---|---|
| residual offset, slice 1, bottom, eighth and top segment | 0.231, 0.326, 0.260 mV | 0.133, 1.085, 0.118 mV | 0.352, 0.375, 0.353 mV | 0.289, 0.335, 0.318 mV |
| residual offset, slice 8 | 0.395, 0.463, 0.392 mV | 0.264, 1.261, 0.248 mV | 0.560, 0.524, 0.523 mV | 0.471, 0.472, 0.472 mV |
| residual offset, slice 15 | 0.194, 0.297, 0.257 mV | 0.129, 1.206, 0.119 mV | 0.293, 0.335, 0.409 mV | 0.257, 0.284, 0.289 mV |
| first-step offset from the tap, slices 4 and 12 (decisions half an LSB either side) | | -1.044, 1.196 mV (both right) | | |
| residual_mv, the worst of the run (offset_corners) | 0.463 mV (slice 8) | 1.261 mV (slice 8, eighth segment) | 0.560 mV (slice 8) | 0.472 mV (slice 8) |
| stage gains A1, A2 at the null, slice 8, bottom segment (schematic in brackets) | 9.40, 5.76 (9.79, 9.25) | 10.04, 7.35 (10.03, 9.84) | 9.28, 5.32 (9.49, 8.77) | 8.46, 5.09 (8.96, 8.28) |
| gain from VIN to the stage-2 output at strobe 2, slice 8 | 19.9 (40.1) | 29.0 (46.6) | 16.7 (36.4) | 14.4 (30.5) |
| latch's share at VIN, slice 8, bottom segment | 0.118 mV | 0.064 mV | 0.186 mV | 0.160 mV |
| comparator supply current in step 2 | 416 nA | | 424 nA | 415 nA |
| transients, wall time on one core | 21, 156 s | 32, 378 s | 24, 186 s | 21, 161 s |

The offsets carry a common part of 0.2 to 0.55 mV that the schematic does not have, which comes from the comparator's parasitics. In diagnostic runs on edited copies of the extracted netlist at tt (slice 8, latch bisected in the bottom segment, bare string), made before the outputs were drawn symmetric, the offset was 1.20 mV with every parasitic, 0.12 mV with none, 0.90 mV with the outputs' total capacitances evened out by added capacitors, and 0.29 mV with every comparator parasitic replaced by the mean of itself and its mirror image. The outputs were then drawn as twisted pairs of equal length, with the inputs and control lines coupling equally onto both halves, which brought slice 8's bottom segment at tt from 1.19 to 0.80 mV; the shields, the stripe and the later release of stage 1 (Attempts on the offset row, below) took it to 0.40 mV. The diagnostic scripts were one-off and are not kept.

At ss_cold the bottom and top segments read 0.12 to 0.26 mV, and the eighth segment 1.09 to 1.26 mV in every slice. In the bottom and top segments the references start about 0.6 V off but settle with the short constants of the taps near the string's ends. In the eighth segment they start only 0.08 V off but settle with the string's slowest constant, 394 and 399 ns at T7 and T8, and at strobe 2 they still move, so the preamp's lag behind them stays in the offset. The difference between the segments of one slice, about 1 mV, is a linearity term of about 0.2 LSB. With one time constant from 0.35 V for every segment (commit 196a014, the former load) the figures were 0.6 to 0.9 mV in the bottom and eighth segments and -0.16 to -0.32 mV in the top one. The first-step offsets of slices 4 and 12 come from slices that are the schematic's whole slices in the bench (build/netlist/offset_bench_cells.spice), not extracted ones, although they sit on the extracted string and bias with the extracted column; this is a listed miss against running every case on the extracted netlist.

Monte Carlo, 40 samples of the test column at tt, reporting slice 8, the worst nominal slice at tt. The sample's residual is the worst of its three segments, the eighth in most samples:

| Figure | Slice 1 | Slice 8 (reported) | Slice 15 | Engine (slice 8) |
|---|---|---|---|---|
| residual offset sigma, eighth segment | 0.184 mV | 0.301 mV (offset_sigma) | 0.515 mV | 0.256 mV |
| residual offset mean, eighth segment | 0.338 mV | 0.526 mV (offset_mean) | 0.390 mV | 0 |
| lowest and highest sample, eighth segment | -0.189, 0.782 mV | 0.069, 1.097 mV | -0.536, 1.831 mV | |
| mean + 3 sigma, eighth segment | 0.89 mV | 1.428 mV (the offset row, limit 1.5 mV) | 1.93 mV | |
| mean + 3 sigma, bottom segment | 0.80 mV | 1.34 mV | 1.50 mV | |
| latch's share at VIN, sigma | 0.147 mV | 0.121 mV | 0.132 mV | 0.061 mV |

Stage-1 offset sigma (pair_offset_sigma) is 1.030 mV against the engine's 1.005 mV, so the goal pair_offset_sigma_error_pct passes at 2.5%, and offset_sigma_error_pct passes at 17.4%. The goal offset_worst_slice_mv reads 1.261 + 3 x 0.301 = 2.163 mV against 1.5 mV and fails. The stage gains over all samples and slices run from 7.9 to 11.7 (stage 1) and 5.4 to 6.5 (stage 2). A sample takes 15 to 20 s on one core, 688 s for the 40. The per-slice figures are the sample standard deviations over the 40 run logs of the same run.

Slice 15 has the largest sigma, and its own mean + 3 sigma passes 1.5 mV: 1.93 mV in the eighth segment and 1.50 mV in the bottom one (1.55 mV in the bottom segment at commit 196a014). The offset row reads only the reported slice, which the specification ties to the worst nominal offset at tt, and the goal offset_worst_slice_mv takes that slice's sigma too, so neither sees it. It is listed as a miss (Open points).

## Attempts on the offset row

The offset row read 2.017 mV on the extracted column once the outputs were symmetric (commit 0efa8df). These attempts were made with the former reference model of the offset bench, one time constant from 0.35 V. Every attempt below was run with `signoff sim signoff/adc8.toml offset --corner tt` (the 40-sample Monte Carlo and the tt nominal run) on a working tree with the change, and the ss_cold ones with `--corner ss_cold`. Runs on the same layout draw the same mismatch, but a change of layout can reorder the draws, which moved sigma by about 10% in repeated runs.

| Attempt | Change | Mean + 3 sigma | Mean, sigma | ss_cold, slice 8, three segments |
|---|---|---|---|---|
| 1 | outputs as twisted pairs (commit 0efa8df) | 2.017 mV | 0.780, 0.412 mV | 0.762, 0.922, 0.143 mV |
| 2 | VSS shields under the gate tracks and a metal3 stripe beside stage 1's right capacitor | 1.612 mV | 0.422, 0.397 mV | |
| 3a | as 2, both stages released a cycle earlier (three and four cycles into step 2) | 1.317 mV | 0.368, 0.316 mV | 0.930, 1.233, -0.540 mV |
| 3b | as 2, stage 1 released two cycles in | 1.401 mV | | |
| 3c | as 2, both released four cycles in | 1.882 mV | sigma 0.492 mV | |
| 3d | as 2, stage 1 at three and a half cycles, stage 2 at four and a half | 1.404 mV | 0.383, 0.340 mV | 0.688, 0.871, -0.274 mV |
| 3e | as 3d, the output pairs 2 um apart | 1.448 mV | 0.442, 0.335 mV | 0.701, 0.880, -0.169 mV |
| 3f | as 3e, step 1 equalised for two cycles | 1.552 mV | 0.445, 0.369 mV | first step of slices 4 and 12: -0.279, 0.409 mV |
| 3g (chosen) | as 3e, stage 2 released five cycles in | 1.397 mV | 0.443, 0.318 mV | 0.695, 0.873, -0.171 mV |

The stripe was first drawn on VSS nearer the capacitor, where it broke capm.11 and capm.2b in drc; the full run above has it on VDD above the tail row. The shields remove the mean that the bleed tracks gave. The release time trades the Monte Carlo at tt against the recovery at ss_cold. Released earlier, stage 1 has longer to settle to its input before strobe 2, so its random residue falls, but at ss_cold the references are then still moving, and attempt 3a left a recovery term of 0.75 mV (0.38 LSB between the segments of a slice) where 3g leaves 0.45 mV. Releasing both stages together (3c) gave stage 2 no settled input to store and raised sigma. Equalising step 1 for two cycles (3f) brought the first-step offsets of slices 4 and 12 at ss_cold from -0.874 and 1.054 to -0.279 and 0.409 mV, but shortened step 1's settling and raised the tt sigma to 0.369 mV, so the offset row failed; it was not kept. The engine's power at ff_hot is already 29.6 uW against its 20 uW target, so more preamp current was not tried.

## Figures on the schematic

From `signoff run signoff/adc8.toml` at commit b8326eb (schematic; the offset rows stay under their locked pending rows until the layout exists). Engine figures are from `ristep size design/adc8.toml` at the same commit.

| Figure | tt | ss_cold | ff_hot | ff_low |
|---|---|---|---|---|
| stage outputs in auto-zero, slice 8 | 1.107, 1.107 V | 0.884, 0.884 V | 1.323, 1.323 V | 1.012, 1.013 V |
| stage-1 output in auto-zero, engine | 1.112 V | 0.889 V | 1.352 V | |
| stage gains A1, A2 at the null (slice 8, bottom segment) | 9.79, 9.25 | 10.03, 9.84 | 9.49, 8.77 | 8.96, 8.28 |
| stage gains, engine | 9.84, 9.84 | 9.74, 9.74 | 9.88, 9.88 | |
| gain from VIN to the stage-2 output at strobe 2 (slice 8) | 40.1 | 46.6 | 36.4 | 30.5 |
| comparator supply current in step 2 | 399 nA | not printed (the run has the step-1 slices' currents in it) | 407 nA | 400 nA |
| stage-1 gate in step 1, lowest and highest over slices 1, 8, 15 and the three segments | 0.267, 1.916 V | 0.030, 1.708 V | 0.504, 2.098 V | 0.209, 1.790 V |
| stage-1 gate in step 1, engine bounds | 0.297, 1.927 V | 0.063, 1.715 V | 0.554, 2.149 V | |
| residual offset, slice 1, bottom, eighth and top segment | 0.000, 0.023, 0.006 mV | 0.171, 0.191, -0.146 mV | 0.017, 0.007, 0.024 mV | -0.230, -0.213, -0.041 mV |
| residual offset, slice 8 | -0.007, -0.001, -0.014 mV | 0.166, 0.204, -0.147 mV | -0.011, -0.040, -0.245 mV | -0.018, -0.019, -0.003 mV |
| residual offset, slice 15 | 0.022, 0.000, 0.039 mV | 0.177, 0.209, -0.146 mV | -0.027, 0.029, 0.055 mV | -0.043, 0.004, 0.030 mV |
| largest spread between the segments of one slice | 0.039 mV (slice 15) | 0.354 mV (slice 15) | 0.234 mV (slice 8) | 0.188 mV (slice 1) |
| latch's share at VIN, slices 1, 8, 15, bottom segment | 0.000, 0.002, 0.015 mV | -0.004, -0.005, -0.010 mV | 0.015, -0.014, -0.006 mV | -0.007, -0.005, -0.009 mV |
| first-step offset from the tap, slices 4 and 12 (decisions half an LSB either side) | | -0.350 mV, 0.472 mV (both right) | | |
| residual_mv, the worst of the run | 0.039 mV (slice 15) | 0.472 mV (slice 12, first step) | -0.245 mV (slice 8) | -0.230 mV (slice 1) |
| transients, wall time on one core | 21, 119 s | 32, 255 s | 24, 123 s | 23, 122 s |

The engine's gate bounds span within 2% of the simulated swing at each corner, and sit 10 to 50 mV above the simulated levels; above VDD the simulation reaches 0.12 V at tt and at ff_hot and 0.17 V at ff_low (1.62 V), inside the engine's 0.2 V target. The tt run's worst slice is slice 15, so the Monte Carlo's fixed choice holds.

At ss_cold every slice reads about 0.17 to 0.21 mV in the bottom and eighth segments and -0.146 mV in the top one. The sign follows the direction from which the references settle, and the bench takes the threshold from the simulated references at the strobe, so this is the preamp's lag behind the settling references (the engine's tap error there is 0.0118 LSB, 0.055 mV), not S1. It varies with VIN and is a linearity term of 0.08 LSB.

Monte Carlo, 40 samples of the test column at tt (seeds as signoff sets them):

| Figure | Slice 1 | Slice 8 | Slice 15 (reported) | Engine |
|---|---|---|---|---|
| residual offset sigma | 0.168 mV | 0.221 mV | 0.140 mV (offset_sigma) | 0.256 mV |
| residual offset mean | 0.020 mV | -0.007 mV | -0.002 mV (offset_mean) | 0 |
| lowest and highest sample | -0.235, 0.481 mV | -0.379, 0.472 mV | -0.430, 0.232 mV | |
| preamp null sigma, bottom segment | 0.135 mV | 0.108 mV | 0.050 mV | |
| latch's share at VIN, sigma | 0.084 mV | 0.128 mV | 0.110 mV | 0.061 mV |
| mean + 3 sigma, the offset row | | | -0.421 mV | |

Stage-1 offset sigma (pair_offset_sigma): 0.906 mV simulated, 1.005 mV from the engine (11% over). Stage gains over all samples and slices run from 7.6 to 13.6, and the largest recovery term (half the bottom-top difference) of any sample is 0.033 mV. A sample takes 11 to 18 s on one core, 519 s for the 40.

The worst nominal offset plus three sigmas of the reported slice, the figure that the goal offset_worst_slice_mv reads from the laid-out blocks, is 0.472 + 3 x 0.140 = 0.891 mV on the schematic. With slice 8's sigma, the largest of the three (0.221 mV), the sum would be 1.135 mV, still 0.36 mV under the 1.5 mV limit. The engine's prediction is 0.256 mV for every slice; the simulated slices come out 14 to 45% under it.

At the former 1/4 um mirror units (run at commit 86bb30a) the same Monte Carlo gave 0.247, 0.307 and 0.490 mV, with slice 15 at -2.68 mV in sample 21, whose stage 1 rested at 1.39 V with a gain of 30. At commit 2a4a944, before the acquisition's equalising and the regular feedback PMOS of stage 1, it gave 0.209, 0.197 and 0.124 mV.

`python3 benches/acquisition.py` at the same commit, ss_cold:

| Slice | Top plate kept | Stage-1 gates kept | At VIN | Gates' common mode at S1 opening, the two runs |
|---|---|---|---|---|
| 1 | 0.0000 mV | -0.0038 mV | 0.006 mV | 0.876, 1.426 V |
| 7 | 0.0038 mV | -0.0600 mV | 0.099 mV | 0.857, 1.247 V |
| 8 | 0.0004 mV | -0.0160 mV | 0.026 mV | 0.857, 1.216 V |
| 9 | 0.0000 mV | -0.0000 mV | 0.000 mV | 0.862, 1.186 V |
| 15 | 0.0001 mV | -0.0380 mV | 0.060 mV | 0.868, 1.014 V |

The worst, slice 7, keeps 0.099 mV at VIN against the bench's 0.234 mV. Run once over all fifteen slices, slice 14 kept the most, 0.131 mV; at tt and ff_hot no slice keeps as much as 0.1 uV. The gates' common mode at S1's opening, however, depends on the previous conversion by up to 0.55 V (slice 1): a gate kicked up is brought down only by the load's share of the current, about 10 nA, on nearly 1 pF. The difference, which is what the comparator stores, is unaffected, but a gate that starts 0.55 V higher swings that much higher in step 1; this is an open point below.

## Cross-check of the method

`python3 benches/offset_crosscheck.py RUN --corner C --vdd V --slice K` repeats a finished offset run's deck with a plain bisection of the latch's flip, twelve steps over the threshold plus or minus 3 mV, in each segment, with the other slices at their thresholds and the references as in the bench. With `--first-step` it bisects the strobe-1 flip of the extracted slices 4 and 12 of an ss_cold run over their taps plus or minus 3 mV instead.

On the extracted column with the sequence of commit 52e91ca it was run on copies of two ss_cold run folders, of that commit (slice 15) and of commit b8f476c (first step):

| Case | Bisection | Offset bench | Difference |
|---|---|---|---|
| slice 15, bottom segment | 0.0699 mV | 0.0769 mV | -7.1 uV |
| slice 15, eighth segment | 0.2772 mV | 0.2784 mV | -1.2 uV |
| slice 15, top segment | 0.0922 mV | 0.1091 mV | -16.9 uV |
| slice 4, first step | 0.1765 mV | 0.1818 mV | -5.3 uV |
| slice 12, first step | 0.8357 mV | 0.8343 mV | 1.4 uV |

They agree within 17 uV. Before commit b8f476c the bench took the first step's preamp null alone, and for slice 4 it read 0.0597 mV against the bisection's 0.1765 mV. The difference was the latch's own share, so the first-step figure now bisects the latch's flip from the null, as the second step does. The cross-check had also kept one 0.35 V start for the references, which the bench no longer uses; it now takes the bench's start and constants. Each run took 28 to 45 transients.

Earlier it was run on the ss_cold and tt runs of commit b8326eb, from copies of their run folders. At ss_cold the bench's slices 4 and 12 are whole slices for the step-1 cases, while the cross-check's deck has them as load slices.

| Run | Segment | Bisection | Offset bench | Difference |
|---|---|---|---|---|
| ss_cold, slice 8 | bottom | 0.1688 mV | 0.1665 mV | 2.4 uV |
| ss_cold, slice 8 | eighth | 0.1938 mV | 0.2040 mV | -10.2 uV |
| ss_cold, slice 8 | top | -0.1453 mV | -0.1471 mV | 1.8 uV |
| ss_cold, slice 15 | bottom | 0.1597 mV | 0.1771 mV | -17.4 uV |
| ss_cold, slice 15 | eighth | 0.2257 mV | 0.2085 mV | 17.2 uV |
| ss_cold, slice 15 | top | -0.1596 mV | -0.1459 mV | -13.6 uV |
| tt, slice 15 | bottom | 0.0021 mV | 0.0217 mV | -19.6 uV |
| tt, slice 15 | eighth | -0.0008 mV | 0.0000 mV | -0.7 uV |
| tt, slice 15 | top | 0.0257 mV | 0.0390 mV | -13.2 uV |

The two agree within 20 uV at both corners, inside the 0.05 mV that the review's case 5 asks for; the same check on the runs of commit 2a4a944 agreed within 21 uV. At commit 79a9948 the bench read up to 0.25 mV more than this bisection at ss_cold (slice 8, high first step). That bench bisected the flip only after the low first step and referred it to the high one through the ratio of the gains, and the comparator then kept several mV of the previous conversion at ss_cold; both have changed since, and their shares in the former disagreement were not measured apart. Each cross-check took 45 transients.

## Planted faults

Two faults test the comparator, each a patch in tests/faults/ that signoff's faults check applies to a copy of the project.

| Fault | Patch | Row it names |
|---|---|---|
| feedback_released_together | stage 2's feedback switches open with stage 1's, at the end of the acquisition, in the phase table of design/adc8.toml | offset_corners |
| input_pair_l_halved | the stage-1 pair at half its length in the netlister's comparator and in cells/comparator.tcl; the engine's sizes stay | offset |

The plan names the pair-offset goal as the catch of the second fault. Signoff's faults check cannot name a goal, so the entry names the offset row whose samples that goal reads.

Neither was caught on the schematic. With `signoff sim signoff/adc8.toml offset --corner tt --schematic` on copies of the working tree at commit e41ce0c, each with its patch:

| Figure at tt | Without fault (run at b8326eb) | feedback_released_together | input_pair_l_halved |
|---|---|---|---|
| nominal offset | 0.039 mV | 0.035 mV | 0.043 mV |
| Monte Carlo sigma, slice 15 | 0.1396 mV | 0.1399 mV | 0.1432 mV |
| offset row, mean + 3 sigma | -0.421 mV | -0.422 mV | -0.453 mV |
| pair_offset_sigma (engine 1.005 mV) | 0.906 mV | 0.906 mV | 1.238 mV, 23% over the engine |

Releasing both stages together changes nothing that the bench can see, because stage 1's feedback gates (0.42/0.15 and 0.42/0.5 um) inject too little charge for its release to matter; staging the release buys nothing at these sizes. Halving the pair length raises the pair's sigma by 1.37, close to the square root of two, but the 40 samples of the unfaulted design sit 10% under the engine's figure, so the faulted one lands 23% over it, inside the goal's 30%; the auto-zero removes the pair's offset from the residual.

On the extracted column (the faults check of the clean-clone run of commit 16b852e), feedback_released_together gave 0.279, 0.804, 0.368 and 0.309 mV at tt, ss_cold, ff_hot and ff_low against 0.295, 0.834, 0.393 and 0.325 mV without it, so offset_corners still passes and the fault is not caught. With input_pair_l_halved the offset row read 1.137 mV (mean 0.321 mV, sigma 0.272 mV) against 1.332 mV without it, so it passes and the fault is not caught. The same samples put slice 15 at 1.474 mV against 1.584 mV, so a fault entry naming offset_last would not catch it either. The pair's sigma rose from 1.030 to 1.170 mV, 16% over the engine's 1.005 mV, so the pair-offset goal would not have caught it. Both stay listed under `adc8:faults:*` in signoff/pending with these figures.

With the shielded layout and the stage-2 loads (the faults check of the clean-clone run of commit 77dcdf2), feedback_released_together gave offset_corners 0.237, 0.952, 0.293 and 0.290 mV at tt, ss_cold, ff_hot and ff_low against 0.284, 1.006, 0.345 and 0.314 mV without it, and input_pair_l_halved gave the offset row 0.914 mV (mean 0.313, sigma 0.200 mV) against 0.994 mV. Neither is caught. With input_pair_l_halved the pair's sigma rose from 1.019 to 1.380 mV, 37% over the engine's 1.005 mV, so the pair-offset goal (30%) would now catch it; the faults check names spec rows only, so the entry cannot say so.

An attempt at a catch of feedback_released_together through the Monte Carlo rows, leaving the design as it is: `signoff sim signoff/adc8.toml offset --corner tt` on a copy of commit 15760a0 with the patch applied, against the same run without it (the spec stage of the clean-clone run of commit 16b852e, whose design is that of 15760a0).

| Figure at tt, extracted column | Without fault | feedback_released_together |
|---|---|---|
| offset_first, mean + 3 sigma | 0.972 mV | 0.968 mV |
| offset (slice 8), mean + 3 sigma | 1.332 mV | 1.329 mV |
| offset_last, mean + 3 sigma | 1.584 mV (misses 1.5 mV) | 1.705 mV (misses 1.5 mV) |
| sigma, slices 1, 8 and 15 | 0.269, 0.327, 0.472 mV | 0.276, 0.333, 0.515 mV |
| offset_corners, tt | 0.295 mV | 0.279 mV |

Only slice 15's sigma moves, by 9%, and its row misses without the fault, so no row changes its verdict. The patch opens stage 2's feedback switches at the end of the acquisition, together with stage 1's, instead of at the end of the following cycle, so stage 2 no longer stores the kick of stage 1's release. As on the schematic, that kick is small because stage 1's feedback gates inject little charge. A row that catches the fault would need a figure that reads stage 2's stored state directly, which none of the present rows does. The fault stays listed.

## Open points

- The engine's latch constant was 2.8 (ff_hot) to 17.6 (ss_cold) times too small against `python3 benches/latch.py`, because it evaluated both pairs at half the supply. It now works at the inverters' trip point and agrees with the extracted latch within 4% at every corner (the string notes, Predictions against ngspice). At ss_cold the constant is 48 ns, about a sixth of the strobe.
- The engine now gives each slice its own S1 term: only a device whose channel is inverted at the slice's mirror tap injects a mismatched charge (ristep/sizing/engine.py, with a logistic share of the channel charge around threshold). At tt that is 0.170 mV for slice 15, whose reset PMOS is off at 0.375 V, and 0.256 mV for slice 8, against 0.140 and 0.221 mV on the schematic's Monte Carlo. For slice 1 the engine's 0.249 mV is still 48% over the schematic's 0.168 mV: its S1 term puts half of each channel's charge on the top plate, while with 2 ns edges most of it returns to the tap. The bound that counts both devices of the wide gate stays the figure that the engine sizes for.
- The Monte Carlo bisects the latch's flip only in the bottom segment and refers it to the other two through the ratio of the gains; the nominal runs bisect in every segment.
- At ss_cold the eighth segment reads 0.24 to 0.27 mV more than the bottom segment in every slice on the extracted column of commit dfab9b7 (0.14 to 0.17 mV without the stage-2 loads), because the preamp still lags the references that settle with the string's slowest constant. It is a linearity term of about 0.06 LSB, which the linearity bench must carry per segment (its rule is in `todo:bench:linearity`).
- Slice 12's first-step offset at ss_cold is 1.006 mV on the extracted slice with the latch's flip, 0.71 mV over the 0.3 mV target, and slice 4's is 0.346 mV (commit dfab9b7; 0.868 and 0.274 mV without the stage-2 loads). It moves the segment boundary T12 by about 0.21 LSB. Longer or split equalising in step 1 did not bring slice 12 under the target (Conversion sequence, Step 1); the carry codes away from mid-scale come with `todo:bench:major_carry`.
- The goal offset_worst_slice_mv reads 1.688 mV against 1.5 mV: slice 12's first step at ss_cold (1.006 mV) with three times slice 8's Monte Carlo sigma at tt (0.227 mV). It stays in signoff/pending as unmet. Bringing it to our 1.2 mV target needs the first step at about 0.52 mV.
- The stage-1 gates' common mode at S1's opening depended on the previous conversion by up to 0.55 V at ss_cold in the former acquisition bench, whose start kicked the gate by up to 0.65 V, a state no conversion reaches. Started from a real previous conversion, with eight cycles of equalising and the 1.5 um feedback NMOS, it differs by at most 2 mV between the two runs (`make memory` at commit 52e91ca).
- The acquisition bench's figure has no hand calculation or second simulation beside it yet; only its arithmetic is checked by hand (tests/test_acquisition.py).
- The acquisition bench runs at ss_cold only, one slice at a time on an ideal tap source with the string's output resistance; the fifteen slices' kicks on the shared string and bias lines are not in it.
- The bias lines now carry about 30 pF (tail units) and 100 pF (bleed units) of gate over fifteen slices, estimated from the gate areas. No bench simulates the bias's start-up.
- The Monte Carlo mean on the extracted column is 0.18, 0.31 and 0.10 mV for slices 1, 8 and 15 at tt (commit dfab9b7), and the nominal offsets at tt are 0.05 to 0.28 mV, where the schematic has none. Evening the comparator's own capacitors with their mirror images took about 0.1 mV off the nominal offsets at commit 16b852e (Tracing the extracted offset); most of what is left sits on the stage-2 outputs' capacitance to ground (Tracing the extracted offset), which is not balanced yet.
- The Monte Carlo sigma on the extracted column was 1.5 to 3.4 times the schematic's, most of all in slice 15. It came from RST's kick on the mirror tap while S1 opened and from the control lines' kicks on the bias lines; with both shielded it is 0.18 to 0.21 mV, under the schematic's 0.26 to 0.28 mV at the same timing (Tracing the extracted offset).
- The stage gains at strobe 2 on the extracted column are about 7.6 and 6.6 at tt and 7.5 and 6.9 at ss_cold (commit dfab9b7, with the stage-2 loads), against 9.8 and 9.3 on the schematic at commit b8326eb. A stage released from its equaliser starts from a zero output difference, while at the null its output must come back to the difference it held when the next stage was auto-zeroed, which is about the stage's own offset; what it still lacks at the strobe is offset left at the input, random from sample to sample. The present timing trades that against the references' settling at ss_cold (Conversion sequence, Step 2).
- The engine's offset terms hold no layout parasitics, and its figure for slice 8 (0.258 mV at tt) is 14% over the extracted Monte Carlo at tt (0.227 mV at commit dfab9b7), and its ss_cold figure (0.235 mV) 19% under the ss_cold one (0.290 mV). Over its full search it prefers a 4 um unit with Cv = 400 fF, which on the extracted column is worse for slice 15 (Conversion sequence, The engine's choice).
- A slice row is 79.88 um tall because the array sits over the replica, and about half of it is empty beside the comparator. The fifteen slices take about 0.35 mm2 against the stretch row's 0.15 mm2.
- At ss_cold, outside CI, the 40-sample Monte Carlo gives slices 1, 8 and 15 1.049, 1.410 and 1.098 mV at mean + 3 sigma at commit dfab9b7, under the 1.5 mV limit but over our 1.2 mV target for slice 8, whose mean there is 0.54 mV (Extracted column). The specification's Monte Carlo runs at tt only.
