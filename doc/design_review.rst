Design review
=============

The plan was taken through a design review in one round before any design
work started. For each finding this file keeps the failing case in one line,
its severity, the fix that went into the plan, and the test or run that covers
it. Where the covering test is not built yet, the entry names the part of the
plan's Order of work that will bring it. Chapter and section
numbers refer to *High-Speed Analog-to-Digital Conversion Using 2-Step Flash
Architectures* (Doernberg, 1988).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 30 22

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Eight units stayed on VIN after the sampling instant, so step 1 compared
       a moving input and a 49 kHz tone gave errors up to 48 LSB.
     - blocking
     - Slice k resets its top plate to the mirror tap T(16-k), every VIN
       switch opens at the sampling instant and all sixteen units then move
       to Tk. The first-step gain becomes 1 and S1 is a transmission gate.
     - not built yet: comes with adc8 assembled with the full-converter bench
       (code 128 with the input slewing at 0.18 V/us through the sampling
       instant)
   * - 2
     - The bleed-loaded preamps left the first decision's rail too slowly, so
       every second-step threshold remembered about 1.2 mV of the first
       answer.
     - blocking
     - Equalising switches across each stage's outputs at the start of step 2
       (the reset switch of Chapter 4 Section 5.5.3), their injection mismatch
       in the offset table, and step 2 lengthened to 2.5 us.
     - The offset bench drives the first step hard in both directions before
       every second-step search, with the references settling from 0.35 V,
       and reports the larger null (doc/comparator.md). Equalising alone did
       not bring the common mode back at ss_cold, so the bleed current is
       turned aside while the outputs are equalised. The recovery memory is
       at most 0.50 mV at ss_cold on the schematic
   * - 3
     - The offset budget took the gain from VIN to the stage-1 gate as 1,
       while with Cv = 50 fF it is only 0.46 to 0.53 and the offset row
       reaches 1.68 mV.
     - serious
     - The sizing engine refers every term to VIN through both dividers,
       picks the unit capacitor, Cv (about 200 fF) and the stage-1 pair
       together for 0.25 mV sigma and 0.15 mV mean, and bounds the stage-1
       gate swing in step 1.
     - The sizing engine refers every term through both dividers and chooses
       unit, Cv, bleed, pair and latch together (doc/engine.md). At the plan's
       starting point it gives 0.77 mV, checked by hand in
       tests/test_engine_hand.py, and at its own choice 0.25 mV or less at
       every corner, with the gate swing inside its bounds. The offset rows
       and offset-sigma goals run on the extracted test column (section On
       the laid-out column)
   * - 4
     - The linearity bench drew its offsets and tap error from the engine's
       predictions, so a measured tap error of 0.20 LSB passed its own row
       while true DNL failed in 96% of seeds.
     - blocking
     - The bench prints the sigma, mean and tap error it assumed, and locked
       goals compare each with the Monte Carlo sigma, the worst nominal
       offset over the corners and the worst measured tap error.
     - not built yet: comes with the linearity bench and mismatch samples
       (goals ``assumed_offset_sigma_cover``, ``assumed_offset_mean_cover``
       and ``assumed_tap_error_cover``)
   * - 5
     - VLO, VHI and the bottom plates start from the previous conversion's
       taps, so a jump from segment 15 to segment 7 begins 0.34 V off and
       leaves 0.30 LSB at strobe 2.
     - serious
     - Multiplexer gates of at most 100 kOhm at mid-rail in ss_cold, a 2.5 us
       step 2 with 4.7 us of acquisition, and settling budgeted from 0.35 V.
     - switch_mux leaf cell: at most 26.5 kOhm over 0.3 to 1.5 V at ss_cold
       (``make characterise``, table in doc/cells.md). The sizing engine
       budgets the settling from a 0.35 V start with that gate in series and
       the 2.19 us window of the phase table: 0.0118 LSB at ss_cold
       (doc/engine.md). The study of tap settling (``make settling``,
       doc/string.md) runs the extracted string_mux, fifteen extracted
       arrays with their gates and the comparators' input load at ss_cold.
       The jump from segment 15 to segment 7 starts 0.33 V off, as the
       review says, and leaves 0.064 LSB at strobe 2; it is the worst of
       twelve jumps run, against the 0.25 LSB limit. One time constant
       from 0.35 V gave 0.0118 LSB with the engine's former load and 0.31
       LSB with the full load, because the arrays share their charge with
       the buses within about 20 ns. The engine and the offset bench now
       start from that shared level: 0.067 LSB for this jump and 0.151 LSB
       at the worst segment at ss_cold (doc/engine.md). The ``tap_error``
       row of the full-converter bench is still to come
   * - 6
     - The release-together fault patched sequencer RTL that the lone-slice
       offset bench never reads, and a halved pair length left the residual
       under its limit, so neither fault could be caught.
     - serious
     - One phase table (design/adc8.toml) generates both the sequencer decode
       and the bench sources, and the release fault patches it. The length
       fault targets the pair-offset goal, with its offset entry listed as a
       miss if it escapes.
     - The phase table lives in design/adc8.toml and ristep/phases.py writes
       the offset bench's sources from it (tests/test_phases.py). The
       generated sequencer decode comes with the logic macro and sequencer.
       Both ``[[fault]]`` entries exist (section On the laid-out column)
   * - 7
     - Equation 4.19 alone predicts 404 fF of array load where the string
       sees about 0.7 pF, a 42% miss against the 30% row.
     - serious
     - The engine adds switch-junction and bus capacitance from the process
       table and the tiler's wire lengths, and uses the same total for the
       string time constant.
     - The sizing engine's array load adds multiplexer and slice switch
       junctions, bottom plates, the array wiring of the tiler's placement
       and the column bus to Equation 4.19: 734 fF at the plan's starting
       point against 393 fF for the equation alone, checked by hand in
       tests/test_engine_hand.py. The engine's bottom-plate and wiring figure
       for one 4-bit array, 33.8 fF at tt, is compared with the extracted
       cap_array4's 26.7 fF by ``make characterise`` (doc/arrays.md). The
       prediction bench (``predict``, doc/string.md) measures the load that
       fifteen extracted arrays, their gates, the comparators' input and the
       extracted string_mux put on VLO and VHI. The engine's load now adds
       the top plates' load in series, the switches' open and closed
       capacitance, their wiring and the coupling between nets, and agrees
       within 3% at every corner; ``predict_array_load`` and
       ``predict_string_tau`` pass and ``array_load_doubled`` is caught
       (figures in doc/string.md)
   * - 8
     - Scaled from a 560-transistor probe, the extracted adc8 takes about
       12 minutes a corner, and with the faults and 43 full-netlist linearity
       runs CI went past 60 minutes on 2 cores.
     - serious
     - We budget in CPU-minutes with at most 45 minutes of wall time on
       2 cores. CI converts four inputs, the linearity bench works on
       resistor and capacitor subnetlists, and each fault reruns its cheapest
       decisive row.
     - not built yet: comes with the comparator at schematic level, the first
       part to add a bench, and is repeated with every later bench (recorded
       step times and a timed 2-core run)
   * - 9
     - The dummy-ring check passed when it found no units, so after
       flattening, a renamed unit cell or a changed layer an array without
       dummies got through.
     - serious
     - The check counts active and dummy units against the placement and
       fails on any difference, and on a missing or unreadable GDS.
     - The dummy-ring check, ``python3 -m ristep.dummy_ring``, run by
       ``make ring`` on every array before signoff (doc/arrays.md). It reads
       the unit instances from the GDS with KLayout and compares each with
       the placement, checks that the placement holds a complete ring and
       that every active unit has a unit on all four sides, and fails when
       it finds no active unit. tests/test_dummy_ring.py has an empty GDS,
       an empty top cell, a renamed unit cell, a flattened array, a missing
       GDS, an unreadable GDS, a missing and a garbled placement, one side
       and one corner dummy removed, the ring left out of placement and
       layout together, a turned unit, units 0.5 and 2 nm off the pitch and
       a good array; all pass. The fault ``dummy_ring_removed`` is caught in
       signoff's faults check
   * - 10
     - The bleed loads make the preamp expansive, so a two-point offset
       reading shows a true 1.5 mV as 1.21 to 1.30 mV.
     - serious
     - The offset bench finds the null by a secant search of two or three
       steps, and a one-time bisection on the latch at the largest-offset
       sample and at one extreme corner checks that method.
     - The offset bench's secant of three runs per direction, and the
       one-time bisection recorded in doc/comparator.md: it agrees within
       0.02 mV at the largest-offset sample at tt, and at ss_cold the bench
       reads up to 0.25 mV larger, which is listed as open
   * - minor: logic power
     - Sixty flip-flops clocked at 3.2 MHz draw about 9 uW, five times the
       planned figure.
     - minor
     - The power table gives the plainly clocked figure beside a 3 uW target
       reached by clock gating.
     - The sizing engine's power budget carries the 3 uW target and the
       assumed leakage (doc/engine.md). The measurement is not built yet: it
       comes with the logic macro and sequencer, and ``power_uw`` with the
       full-converter bench
   * - minor: noise
     - kT/C on the top plate and the dummy (0.25 to 0.28 mV) had no place in
       any budget.
     - minor
     - Noise is budgeted against SNDR.
     - not built yet: comes with the linearity bench and mismatch samples
       (``sndr_db``)
   * - minor: multiplexer PMOS leakage
     - Minimum-length multiplexer PMOS leak enough at ff, 85 C and 1.62 V to
       move VLO and VHI by 0.07 LSB.
     - minor
     - Multiplexer PMOS use L of at least 0.3 um, and the corner crossings
       check the leakage.
     - switch_mux leaf cell (pfet L = 1 um, low-threshold devices). Its
       on-resistance is characterised in doc/cells.md, and the study
       ``python3 benches/mux_sizing.py`` gives 0.25 nA of PMOS off leakage at
       ff, 85 C and 1.62 V (about 0.01 LSB at the middle tap). The leakage
       run on the built multiplexer comes with the corner crossings
   * - minor: feedback switch leakage
     - A PMOS feedback switch leaks about 1 nA at ff_hot when the stage output
       is at VDD.
     - minor
     - The feedback switches are NMOS only.
     - Changed at schematic level: an NMOS alone cannot pass the stage-2
       auto-zero level, so the feedback switches are transmission gates whose
       PMOS is 0.5 um long, which keeps its leakage in the femtoampere range
       (doc/comparator.md). The leakage run on the built comparator comes with
       the corner crossings
   * - minor: VALID
     - Tying VALID to a change of D gave no pulse when the same code came
       twice.
     - minor
     - VALID is asserted for one cycle after every conversion.
     - not built yet: comes with the logic macro and sequencer
   * - minor: acquisition time
     - The acquisition time appeared both as 3.75 us and as 5.3 us.
     - minor
     - It is 4.7 us, set once in the phase table.
     - not built yet: comes with the logic macro and sequencer, whose decode
       is generated from the phase table
   * - minor: string gradient
     - Sixteen single resistor units cannot cancel a linear gradient at every
       tap.
     - minor
     - Each unit is drawn as two halves placed symmetrically about the
       string's centre.
     - The tiler places unit m in slots 16 - m and 17 + m of one row
       (doc/string.md); tests/test_string.py checks every unit's centroid
       on the centre within 1 nm and fails a half moved by one slot. On the
       extracted string_mux the taps lie within 0.011 LSB of the end-point
       line at every corner (``python3 benches/string_taps.py``). Its effect
       with mismatch on INL comes with the linearity bench
   * - minor: string matching
     - The string was meant to hold three sigma, yet at 0.74% only 91 to 96%
       of seeds pass all 40 samples.
     - minor
     - The engine grows the resistor units until more than 99% of seeds pass.
     - The sizing engine's string Monte Carlo (test
       ``test_string_grows_until_pass_rate``); its choice passes 99.4% of
       draws (doc/engine.md). The 40-sample INL row is not built yet: it comes
       with the linearity bench and mismatch samples
   * - minor: code centre
     - A bench that placed code j at VREFN + j LSB would land on a tap instead
       of the code's centre.
     - minor
     - Benches use VREFN + (j + 1/2) LSB as the centre of code j.
     - not built yet: comes with adc8 assembled with the full-converter bench
   * - minor: slice reset voltages
     - With mirror-tap reset every slice resets to a different voltage, so a
       single slice cannot stand for the column.
     - minor
     - The nominal offset runs take slices 1, 8 and 15.
     - The offset bench's nominal runs at every corner (doc/comparator.md)
       take slices 1, 8 and 15 in three input segments each; the offsets
       that differed between slices came from the reset switch's charge
       splitting against the input gates' resistance and were fixed under
       the review of the as-built comparator (below). The laid-out slices
       come with the layout of the slices

Second review
-------------

The issue "Cases from a second review of the plan" raises three further
cases, found by reading the plan and the specification. Cases 1 and 3 came
with the comparator and its offset bench and are handled there. Case 2
concerns the linearity bench, which is not built, so its rule is written into
the description of the pending row that will bring its test.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Case
     - What goes wrong
     - Status
   * - 1
     - At ss_cold after a code in segment 15, VLO and VHI are still about
       0.2 V off when the equalisers open, so the preamps go back to a rail
       and strobe 2 can latch the old sign. Step 1 also disturbs its taps
       without any equalising, and that error cancels at T8, the only carry
       that sign-off converts.
     - Fixed at schematic level. Both stages are equalised in step 1 and in
       step 2, stage 1 for three and a half cycles and stage 2 for five
       cycles of step 2, with the bleed turned aside, and the offset bench drives its
       taps through the string's output resistance and its references from a
       0.35 V start with the engine's ss_cold time constant. The carry away
       from mid-scale stays in ``todo:bench:major_carry``
   * - 2
     - The linearity bench gives every slice the same mean offset, which only
       shifts the transfer curve. Nominal offsets of +1.2 mV in slice 1 and
       -1.2 mV in slice 15 would put the width of code 15 off by 0.51 LSB
       while both DNL rows pass.
     - not built yet: the rule is in the description of
       ``todo:bench:linearity`` (each slice gets its own nominal offset at
       each corner and input segment, interpolated from the measured slices
       1, 8 and 15 in the bottom, eighth and top segments, and the random
       draw is added to it)
   * - 3
     - The offset bench nulls the preamp output, so ``residual_mv`` carries
       no latch offset. A latch sigma of 25 mV (0.44 mV at VIN) would put the
       true figure at about 1.6 mV against the 1.5 mV limit while the bench
       still reports about 0.7 mV.
     - Fixed. Every offset run also bisects the latch's flip around the
       preamp null, and ``residual_mv`` is that flip against the ideal
       threshold, so the latch's own offset is in it with its sign. On the
       Monte Carlo the latch contributes 0.24 mV sigma at VIN, close to what
       the case supposed

Review of the as-built comparator
---------------------------------

The review of the as-built comparator (Design review of the adc8 plan,
section Review of the as-built comparator) raised findings A1 to A5, and the
issue that closes them on the schematic names seven cases. Each case's figure
and run are in doc/comparator.md; the runs are ``signoff run
signoff/adc8.toml`` at commit b8326eb unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Case
     - What goes wrong
     - Status and run
   * - 1 (A1)
     - Slices 1 and 15 carried up to 0.79 mV that slice 8 did not, because
       S1's charge splits against the input gates' resistance in the array
       and against a grounded plate in the replica. The new goal
       offset_worst_slice_mv read 1.59 mV.
     - Fixed at the cause: 16/16 um low-threshold input gates and a narrow
       low-threshold S1 (switch_reset, switch_reset_mid for slices 7 to 9).
       The nominal offsets of slices 1, 8 and 15 over all corners and
       segments are at most 0.245 mV (slice 8 at ff_hot), 0.472 mV with the
       first-step cases at ss_cold. offset_corners plus three Monte Carlo
       sigmas reads 0.472 + 3 x 0.140 = 0.891 mV against the 1.5 mV limit,
       and 1.135 mV with the largest sigma of the three slices (0.221 mV,
       slice 8)
   * - 2 (A4)
     - The bench measured only with VIN in the bottom or top segment, where
       the input gates are at 1 to 3 kOhm.
     - Fixed. The bench measures slices 1, 8 and 15 in the bottom, the
       eighth and the top segment at every corner, with the latch's flip
       bisected in each. The largest spread between the segments of one
       slice is 0.234 mV at ff_hot (slice 8) and 0.188 mV at ff_low
       (slice 1); at ss_cold all three slices spread by about 0.35 mV alike,
       which is the preamp's lag behind the settling references, not S1.
       These per-segment offsets are a linearity term, and the rule for it
       is in ``todo:bench:linearity``
   * - 3 (A3)
     - S1's regular PMOS leaks about 0.35 nA at ff, 85 C, 1.62 V while the
       replica's copy sees no voltage.
     - Fixed. S1's PMOS is low-threshold 0.42/2 um (3 pA at 1.425 V). The
       project's corner ff_low runs the offset bench there in all three
       segments; slice 1's offsets there move by 0.188 mV between the
       bottom and top segments, which bounds the leakage's share under the
       0.05 LSB (0.234 mV) that the case asks for
   * - 4 (A2)
     - At cycle 15 all fifteen arrays switch to their taps at once, and the
       bench's lumped tap drive could not show the disturbance at T4 and
       T12.
     - Fixed in the bench. The taps come from a sixteen-resistor string
       with each tap line's capacitance, loaded by all fifteen slices
       switching together; at ss_cold slices 4 and 12 are whole slices whose
       first-step decisions half an LSB either side of the tap must be
       right, or the run fails. Both are right, with step-1 offsets of
       -0.350 and 0.472 mV
   * - 5
     - At ss_cold the bench read up to 0.25 mV more than a plain bisection.
     - Closed. The former bench bisected the latch's flip only after the
       low first step and referred it to the high one through the ratio of
       the gains, and the largest disagreement was in the high direction.
       The bench now bisects in every segment, bounds its secant steps and
       fails a run whose first operating point did not converge, and the
       circuit no longer keeps several mV of the previous conversion at
       ss_cold. Which of these did how much was not measured apart.
       ``python3 benches/offset_crosscheck.py`` on the ss_cold run (slices 8
       and 15) and the tt run (slice 15): the plain bisection and the bench
       agree within 19.6 uV in all nine cases, against the 0.05 mV the case
       asks for
   * - 6 (A1)
     - The Monte Carlo covered slice 8 only, whose nominal offset is near
       zero.
     - Fixed. Each of the 40 samples simulates the whole test column and
       reports slice 15, the slice with the worst nominal offset at tt
       (checked in the tt run, within 0.05 mV), with slices 1 and 8 printed
       beside it. Sigma 0.140 mV (slice 15); slices 1 and 8 0.168 and 0.221 mV
   * - 7 (A5)
     - The engine's VIN-to-gate gain was 10% below the simulation, and its
       step-2 window ended a cycle after the latch decides.
     - Fixed in the engine: the window ends at strobe 2's rising edge, and
       the stage-1 gate load comes from the pair's own measured figures
       (doc/engine.md, tests/test_engine_hand.py). The engine chose again;
       its stage-1 gate bounds against the simulated ones are in
       doc/comparator.md
   * - found here
     - The offset bench starts each run from the acquisition's operating
       point, so it cannot see what a slice keeps of the previous
       conversion. After a full-scale step of the input at ss_cold, S1's
       reset kicked the stage-1 gate up by about 0.8 V, neither device of
       stage 1's feedback switch (then with a high-threshold PMOS) brought
       it back, and slice 15 kept 16 mV at VIN (the design of commit
       2a4a944).
     - Fixed for the stored difference: both stages are equalised for the
       first four cycles of the acquisition, stage 1's feedback PMOS is the
       regular 0.42/0.5 um, and slices 7 to 9 have a 2 um reset NMOS.
       ``python3 benches/acquisition.py`` (``make memory``, in ``make
       check``) at ss_cold: at most 0.099 mV at VIN over slices 1, 7, 8, 9
       and 15 (limit 0.234 mV), 0.131 mV over all fifteen. Open: the gates'
       common mode at S1's opening still depends on the previous conversion
       by up to 0.55 V, whose effect on step 1 no bench measures yet; the
       locked pending list has no row for it, so it stands here and in
       doc/comparator.md

On the laid-out column
----------------------

The comparator, the fifteen slices and the test column are laid out and pass
drc, lvs and pex, and the offset bench runs on the extracted test column
(doc/comparator.md, Layout, Extracted column and Attempts on the offset
row). The figures below are from ``signoff run signoff/adc8.toml`` on 6 cores
at commit a22fa03, with the references starting from the level that the buses
share with the arrays.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Finding or case
     - What covers it on the extracted column, and its status
   * - Finding 2
     - Every nominal run drives the first step hard in both directions before
       each second-step search, with the references settling from 0.35 V.
       The recovery term (half the bottom-top difference) is at most 0.07 mV
       at every corner. At ss_cold the eighth segment reads about 1 mV more
       than the others, because its references settle with the string's
       slowest constant and the preamp lags them. Since commit 52e91ca step 2
       has eleven cycles to strobe 2 and the eighth segment reads 0.16 to
       0.20 mV more than the bottom one at ss_cold
   * - Finding 3
     - The engine refers every term through both dividers; the offset rows
       and goals compare it with the extracted column. offset_corners passes
       at every corner (worst 1.261 mV, slice 8's eighth segment at
       ss_cold). The offset row passes at 1.428 mV (mean 0.526 mV, sigma
       0.301 mV), offset_sigma_error_pct at 17.4% and
       pair_offset_sigma_error_pct at 2.5%. offset_worst_slice_mv reads
       2.163 mV against 1.5 mV and stays open in
       ``adc8:goals:offset_worst_slice_mv`` with the attempts recorded.
       Slice 15's own mean + 3 sigma is 1.93 mV, which neither the row nor
       the goal reads (a listed miss, doc/comparator.md). Since the sequence
       was split again (commit 52e91ca, with the first-step figure of commit
       b8f476c) offset_corners reads 0.834 mV at worst, the rows of slices 1
       and 8 pass at 0.972 and 1.332 mV, slice 15's own row offset_last
       misses at 1.584 mV, and offset_worst_slice_mv reads 2.25 mV
   * - Finding 6
     - Both faults are ``[[fault]]`` entries. feedback_released_together
       patches the phase table and names offset_corners;
       input_pair_l_halved patches the netlister's comparator and the Magic
       leaf and names the offset row, because signoff's faults check cannot
       name a goal. On the schematic neither was caught (doc/comparator.md,
       Planted faults), nor on the extracted column, where offset_corners
       and the offset row pass with either fault; both are listed in
       ``adc8:faults:*`` with their figures
   * - Finding 10
     - The secant and the bisection of the latch's flip run in every segment
       of every nominal run; the latch's share at VIN is printed per slice.
       The one-time cross-check (``benches/offset_crosscheck.py``) was
       repeated on the extracted column at ss_cold (as-built review, case 5,
       below); at tt it was not repeated
   * - Second review, case 1
     - Both stages equalised in both steps; covered as finding 2 above
   * - Second review, case 2
     - Unchanged: the rule is in ``todo:bench:linearity``. The extracted
       column's offsets differ by up to 0.27 mV between slices in one segment
       (ff_hot)
   * - Second review, case 3
     - The latch's flip is in ``residual_mv``; on the extracted column its
       share at VIN is 0.064 to 0.186 mV nominally and 0.121 mV sigma in the
       Monte Carlo (slice 8), larger than on the schematic because the stage
       gains at strobe 2 are lower
   * - As-built review, cases 1 and 6 (A1)
     - The locked specification now gives slices 1, 8 and 15 a Monte Carlo
       row each (offset_first, offset, offset_last), and the goal
       offset_worst_slice_mv takes the largest of their sigmas, so the bench's
       former check that slice 8 is the worst nominal slice is gone. Slice
       15's row and the goal are open (finding 3 above)
   * - As-built review, case 2 (A4)
     - Slices 1, 8 and 15 in three segments at every corner; the largest
       spread within one slice is 1.09 mV at ss_cold (slice 15), 0.12 mV at
       ff_hot and 0.05 mV at ff_low
   * - As-built review, case 3 (A3)
     - ff_low runs on the extracted column: 0.472 mV, with 0.03 mV between
       slice 1's bottom and top segments
   * - As-built review, case 4 (A2)
     - At ss_cold slices 4 and 12 decide right half an LSB either side of
       their taps. Since commit aa35d89 the bench extracts both slices and
       the bias block itself, which closes the former listed miss. With step
       1 of five cycles, both stages equalised for two, their flips lie 0.182
       and 0.834 mV from their taps (commit b8f476c); slice 12 misses the
       0.3 mV target (review R4, below)
   * - As-built review, case 5
     - The cross-check was repeated on the extracted column at ss_cold with
       the sequence of commit 52e91ca: slice 15 in three segments and the
       first steps of slices 4 and 12 agree with the bench within 17 uV
       (doc/comparator.md, Cross-check of the method)
   * - As-built review, case 7 (A5)
     - Engine only; unchanged by the layout
   * - As-built review, found here
     - The acquisition bench runs on the schematic only; the extracted
       slices are not in it

Review of the re-timed sequence and the logic
---------------------------------------------

When the extracted column missed the offset limit, the plan split the 32
cycles again and planned the logic macro in detail, and a review of that plan
(Design review of the adc8 plan, section Review of the re-timed sequence and
the logic) raised findings R1 to R5. The sequence is now built as the
comparator notes give it (Conversion sequence); R3 and R4 are covered there,
the others wait for the parts that build them.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Finding
     - What goes wrong
     - Status and run
   * - R1
     - CI cannot end within 60 minutes on 2 cores once the longer step 2,
       the full-converter bench and the linearity bench are in.
     - Open for the full-converter and linearity benches. The timed
       2-core run of .ci/run with the new sequence is in doc/ci_time.md; the
       short form of the full-converter bench with the macro's gate netlist
       co-simulated comes with that bench
   * - R2
     - The multiplexer word would change half a cycle to a cycle after the
       edge at which the engine and the benches switch it.
     - The phase table's loader refuses a table in which select does not
       start on the edge that ends strobe 1 (tests/test_phases.py, one case
       a cycle either side). The engine's window and the offset bench's
       references start at select, cycle 16. Registering the decisions on
       that edge and decoding them combinationally comes with the logic macro
   * - R3
     - The sample phase ended a quarter of a cycle in, which no edge of a
       3.2 MHz clock can make.
     - The sample phase ends half a cycle in, so the VIN gates open 156 ns
       after S1, on the falling clock edge. The loader refuses any phase
       that ends other than after a whole or half cycle and any line delay
       other than 0 or half a cycle; tests/test_phases.py has a quarter and
       three quarters, which fail
   * - R4
     - At ss_cold slices 4 and 12 decided 1.04 and 1.20 mV from their taps,
       which moves the segment boundaries T4 and T12 by a quarter of an LSB
       and breaks the DNL budget at codes 63, 64, 191 and 192.
     - Step 1 has six cycles, with both stages equalised for the first
       two. The offset bench runs both slices extracted at ss_cold and prints
       their offsets as step1_k04_mv and step1_k12_mv. Both meet the 0.3 mV
       target (figures in the comparator notes, Extracted column). A converter input at a carry away from mid-scale
       comes with the full-converter bench, and each slice's own offset in
       each step with the linearity bench (``todo:bench:linearity``)
   * - R5
     - Wrong codes are flagged valid after power-up or reset, and a word
       register outside the reset can select two taps at once.
     - Open: RST_N, the word register's clear and VALID's hold-off come with
       the logic macro, and the start-up run that sizes the hold-off with
       the assembled converter
   * - Offset
     - Run back to back through real acquisitions, the stored offset had not
       settled at release 1, and every offset row missed at tt.
     - Equalising loads hold the equalised outputs at rest; the rows pass
       (comparator notes, Extracted column)
