# String and multiplexer

## Predictions against ngspice

The prediction bench (benches/predict.py, `signoff sim signoff/adc8.toml predict --corner C`) holds three of the engine's figures against ngspice on extracted cells at every corner. It is a command bench on the extracted latch, which signoff hands it. It extracts cap_array4, the switch cells and the string cells itself with `signoff extract` into its own run folder, because a command bench gets one cell's netlist and signoff's own extraction is the one to characterise. The engine's figures come from the engine's code for the drawn design in build/design/adc8.json, evaluated at the run's supply with the process table of the engine corner of the same process and temperature (ff_hot for ff_low), so a change to the engine shows without a rebuild.

| Figure | Simulation | Engine figure |
|---|---|---|
| latch_tau_error_pct | extracted latch fired by STROBE, input bisected in 24 steps towards its balance, slope of ln\|v(lxp) - v(lxm)\| between 10 and 100 mV in the most balanced decision | latch_tau_s |
| array_load_error_pct | AC current at 100 kHz into VHI, then VLO, with the other bus held: fifteen extracted cap_array4 wired as slices 1 to 15 in step 2, the extracted bottom-plate gates (VHI or VLO gate closed, VIN and Tk gates open), each top plate on the comparator's coupling capacitor and gate load, sixteen multiplexer gates a bus; the worse bus | load total_f |
| string_tau_error_pct | the same network on the string and multiplexer with word 7 closed (T7 on VLO, T8 on VHI), both buses released 0.35 V below their taps, slope of ln\|error\| at VHI between 35 mV and 1.05 mV | (Rt/4 + multiplexer) x load, with Rt as ngspice simulates it |

The string cell string_mux is not in the project yet. Until it is, the bench builds a stand-in with its pins from 32 extracted res_half cells and 32 extracted switch_mux cells (`string_mux_stand_in` in ristep/netlist.py), without the dummy halves and without wiring between the cells. The cell name is one constant in the bench (STRING_CELL), and the bench extracts the real cell as soon as signoff/adc8.toml lists it. The column's bus is not drawn either, so the engine's 60 fF of bus wiring is added on each bus in the simulation as well, and that part of the comparison is the engine against itself. The tap lines' own loads (the first-step gates and resets of the slices) are left out of the string run.

Figures from `signoff sim signoff/adc8.toml predict --corner tt,ss_cold,ff_hot,ff_low` at commit dc00f33 (tt and ss_cold were run on the working tree just before it with the same engine and a shorter string run, with the same figures):

| Corner | Latch tau, ngspice / engine | Array load on VLO, VHI / engine | String tau, ngspice / engine | Errors: latch, load, string |
|---|---|---|---|---|
| tt | 2.866 / 2.830 ns | 3103, 3108 / 1859 fF | 247.5 / 137.6 ns | 1.2%, 40.2%, 44.4% |
| ss_cold | 48.03 / 49.64 ns | 3319, 3232 / 2089 fF | 423.8 / 220.0 ns | 3.3%, 37.1%, 48.1% |
| ff_hot | 1.462 / 1.460 ns | 2877, 2881 / 1642 fF | 202.9 / 101.7 ns | 0.1%, 43.0%, 49.9% |
| ff_low | 3.673 / 3.598 ns | 2889, 2883 / 1642 fF | 207.1 / 101.7 ns | 2.0%, 43.2%, 50.9% |

The latch row holds with a wide margin at every corner. The array load and the string constant miss by 37 to 51%, and both for the same reason: the engine's second-step load is 0.6 times what the bus carries in ngspice.

### Second methods

The latch constant was measured a second way, from the admittance of the regenerating nodes at the metastable point. An inductor of 1 MH across the two nodes holds them together for the operating point and is open at 1 MHz, where a differential AC current gives the node capacitance (imaginary part) and the net negative conductance (real part). Their ratio agrees with the transient's slope within 4%, and the trip point with the engine's within 33 mV.

| Corner | Transient slope | Admittance: C, -G, C / -G | Trip point, admittance / engine |
|---|---|---|---|
| tt | 2.866 ns | 134.0 fF, 46.35 uS, 2.891 ns | 0.640 / 0.631 V |
| ss_cold | 48.03 ns | 110.8 fF, 2.22 uS, 49.88 ns | 0.549 / 0.548 V |
| ff_hot | 1.462 ns | 138.7 fF, 93.76 uS, 1.479 ns | 0.729 / 0.696 V |
| ff_low | 3.673 ns | 129.1 fF, 34.82 uS, 3.708 ns | 0.576 / 0.567 V |

The array load was split by hand-edited copies of the tt deck. With the comparator's coupling capacitor and gate load taken off the top plates it falls from 3103 to 2755 fF, which is what kC in series with (16 - k)C plus about 100 fF on each top plate gives: the sum over the slices of (kC)^2 Ct / (16C (16C + Ct)) with C = 26.6 fF and Ct = 97 fF is 350 fF. With the gates also taken off and the bottom plates tied straight to the buses, the fifteen arrays alone carry 1743 fF, against the engine's 1414 fF for the same parts (1133 fF of Equation 4.19, 150 fF of bottom plates and 132 fF of array wiring). The extracted array adds wiring between the bottom-plate nets and from them to the top plate. The bottom-plate gates and the multiplexer add about 1010 fF against the engine's 385 fF of junctions, because the engine leaves out their gate overlaps and the closed gates' channels.

The string constant at tt, 247.5 ns, is within 7% of the hand figure (Rt/4 + multiplexer) x measured load, (68.7 + 5.4 kOhm) x 3.1 pF = 230 ns, so the string and multiplexer behave as the engine's formula says and the miss is the load.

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

- The engine's second-step load misses the comparator's load on the top plate, the bottom-plate gates' overlaps and channels and the array's inter-net wiring, so predict_array_load and predict_string_tau fail at every corner. At ss_cold the simulated string constant, 424 ns with the string as ngspice simulates it, would leave 0.43 LSB of tap error at strobe 2 from a 0.35 V start, against the engine's 0.0118 LSB and the tap_error row's 0.25 LSB. The engine's load needs these terms, and with them it will choose again, which is the reason it was not changed here.
- The planted fault array_load_doubled (tests/faults/array_load_doubled.patch) doubles the engine's load. Because the engine's figure is low, the doubled figure lands within 20% of the simulation at tt, so the fault is not caught by predict_array_load until the engine's load is right.
- The string is a stand-in of extracted parts, and the column's bus wiring is the engine's own estimate.
