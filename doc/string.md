# String and multiplexer

## Predictions against ngspice

The prediction bench (benches/predict.py, `signoff sim signoff/adc8.toml predict --corner C`) holds three of the engine's figures against ngspice on extracted cells at every corner. It is a command bench on the extracted latch, which signoff hands it. It extracts cap_array4, the switch cells and the string cells itself with `signoff extract` into its own run folder, because a command bench gets one cell's netlist and signoff's own extraction is the one to characterise. The engine's figures come from the engine's code for the drawn design in build/design/adc8.json, evaluated at the run's supply with the process table of the engine corner of the same process and temperature (ff_hot for ff_low), so a change to the engine shows without a rebuild.

| Figure | Simulation | Engine figure |
|---|---|---|
| latch_tau_error_pct | extracted latch fired by STROBE, input bisected in 24 steps towards its balance, slope of ln\|v(lxp) - v(lxm)\| between 10 and 100 mV in the most balanced decision | latch_tau_s |
| array_load_error_pct | AC current at 100 kHz into VHI, then VLO, with the other bus held: fifteen extracted cap_array4 wired as slices 1 to 15 in step 2, the extracted bottom-plate gates (VHI or VLO gate closed, VIN and Tk gates open), each top plate on the comparator's coupling capacitor and gate load, sixteen multiplexer gates a bus; the worse bus | load total_f |
| string_tau_error_pct | the same network on the string and multiplexer with word 7 closed (T7 on VLO, T8 on VHI), both buses released 0.35 V below their taps, slope of ln\|error\| at VHI between 35 mV and 1.05 mV | (Rt/4 + multiplexer) x load, with Rt as ngspice simulates it |

The string cell string_mux is not in the project yet. Until it is, the bench builds a stand-in with its pins from 32 extracted res_half cells and 32 extracted switch_mux cells (`string_mux_stand_in` in ristep/netlist.py), without the dummy halves and without wiring between the cells. The cell name is one constant in the bench (STRING_CELL), and the bench extracts the real cell as soon as signoff/adc8.toml lists it. The column's bus is not drawn either, so the engine's 60 fF of bus wiring is added on each bus in the simulation as well, and that part of the comparison is the engine against itself. The tap lines' own loads (the first-step gates and resets of the slices) are left out of the string run.

Until this run the bench held the closed word's SB line at VDD, so the closed multiplexer gates conducted through their NMOS alone. SB now falls with S, and both devices of the closed gates conduct, as in the converter. Figures from `signoff sim signoff/adc8.toml predict --corner tt,ss_cold,ff_hot,ff_low -j 3` on the working tree after commit 621e1af, with the engine's new second-step load (the engine notes, Second-step load) and build/design/adc8.json of the drawn design (the design file's new [array] entries added to it by hand, because `ristep size` would now choose another comparator, the engine notes, Budget):

| Corner | Latch tau, ngspice / engine | Array load on VLO, VHI / engine | String tau, ngspice / engine | Errors: latch, load, string |
|---|---|---|---|---|
| tt | 2.866 / 2.830 ns | 3122, 3135 / 3118 fF | 250.4 / 230.8 ns | 1.2%, 0.5%, 7.8% |
| ss_cold | 48.03 / 49.64 ns | 3307, 3250 / 3333 fF | 384.3 / 351.1 ns | 3.3%, 2.6%, 8.6% |
| ff_hot | 1.462 / 1.460 ns | 2906, 2913 / 2890 fF | 206.3 / 179.0 ns | 0.1%, 0.8%, 13.2% |
| ff_low | 3.673 / 3.598 ns | 2920, 2917 / 2890 fF | 210.4 / 179.0 ns | 2.0%, 1.0%, 14.9% |

Every row now holds. The array load agrees within 2.6% at every corner. The string constant is 8 to 15% above the engine's, which takes the multiplexer's worst on-resistance over the taps and leaves out the capacitance along the string itself (the resistor bodies and the open multiplexer gates on every tap), so it settles a little slower in ngspice than Rt/4 and one gate would.

With the planted fault array_load_doubled applied to a copy of the same working tree, `signoff sim signoff/adc8.toml predict --corner tt` reads an engine load of 6237 fF against 3122 and 3135 fF, so predict_array_load fails at 99.8% (predict_string_tau at 84.3%).

Before the new load (commit dc00f33, NMOS-only closed multiplexer gates) the engine gave 1859, 2089 and 1642 fF at tt, ss_cold and ff_hot against 3103 to 3319 fF in ngspice, and the load and string rows missed by 37 to 51%.

### Second methods

The latch constant was measured a second way, from the admittance of the regenerating nodes at the metastable point. An inductor of 1 MH across the two nodes holds them together for the operating point and is open at 1 MHz, where a differential AC current gives the node capacitance (imaginary part) and the net negative conductance (real part). Their ratio agrees with the transient's slope within 4%, and the trip point with the engine's within 33 mV.

| Corner | Transient slope | Admittance: C, -G, C / -G | Trip point, admittance / engine |
|---|---|---|---|
| tt | 2.866 ns | 134.0 fF, 46.35 uS, 2.891 ns | 0.640 / 0.631 V |
| ss_cold | 48.03 ns | 110.8 fF, 2.22 uS, 49.88 ns | 0.549 / 0.548 V |
| ff_hot | 1.462 ns | 138.7 fF, 93.76 uS, 1.479 ns | 0.729 / 0.696 V |
| ff_low | 3.673 ns | 129.1 fF, 34.82 uS, 3.708 ns | 0.576 / 0.567 V |

The array load was split by copies of the tt deck with parts taken out (NMOS-only closed multiplexer gates, as the bench had them). The fifteen arrays alone, their bottom-plate nets tied to the buses, carry 1683 to 1689 fF, and 2036 to 2042 fF with the comparator's coupling capacitor and gate load on each top plate. The slices' bottom-plate gates alone carry 818 to 825 fF, and the string and multiplexer 188 fF, or 214 fF with both devices of the closed gate on. These parts add up within 1 fF to the whole. The engine's terms follow the same split (the engine notes, Second-step load).

The string constant at tt, 250.4 ns, is 8% above the hand figure (Rt/4 + multiplexer) x measured load, (68.7 + 5.4 kOhm) x 3.13 pF = 232 ns, so the string and multiplexer behave nearly as the engine's formula says.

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

### Bench time and open points

A corner takes 33 to 45 s of wall time (one ngspice process at a time, three corners side by side on this machine): 26 latch transients of under a second each, one admittance run, the extraction of six cells, one AC run and two string runs.

- The engine's new load makes its tap error at strobe 2 for the drawn design 0.31 LSB at ss_cold, and `ristep size` now chooses a 2.5 um unit, Cv = 150 fF and a 4/2 um input pair. The design file and the drawn cells were left as they are, and tests/test_cell_sizes.py lists the cells whose drawn size no longer matches the engine's choice as expected failures until that is decided.
- The string constant is 8 to 15% above the engine's. The string's own distributed capacitance is not in the engine.
- The string is a stand-in of extracted parts, and the column's bus wiring is the engine's own estimate.
