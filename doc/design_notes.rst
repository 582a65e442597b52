Design notes
============

Each note is a failure met while designing, with its cause and the fix that is now in the design. All of them were found on the schematic at the corners named.

Power-good comparator and trim bench
------------------------------------

- **No tail current.** The generated power_good left its ib_pg port off the tail diode, so the comparator had no bias. The diode's drain is now the port net.
- **OTA low level unreadable.** The five-transistor OTA's low output only reaches its tail node (about 0.45 V), which an inverter cannot read as low. A PMOS second stage with a small NMOS sink now follows the OTA.
- **Icarus runs once a process.** A second analysis in the same ngspice run printed "This VVP simulation has already run and can not be reused", and trim_sar's outputs stayed at 0. The trim bench now runs trim_sar built by Verilator, and the whole-circuit bench, which has one analysis, keeps Icarus.
- **Carried code lost between analyses.** The Verilator shim keeps the previous analysis's outputs in a static table and sends only changes, so a fused code equal to the search result reached the buffers as 0000. The fuses are now held at 0000 and start is toggled at the beginning of each analysis, and the bench reads trim back at the pgood edge.
- **Timestep too small at the hysteresis edge.** With XSPICE devices present ngspice drops trtol to 1, and gear stalled at tt, 81.5 us into the trim run. Decks with d_cosim set xtrtol back to 7.
- **Trim run too slow.** A pulse clock set four breakpoints a period (about 4,400 timepoints, 13 s of CPU). A sine into the logic's input bridge gives about 1,100 timepoints.
- **pgood followed a slow rail.** On a 1000 us ramp, pgood tracked the rail between 0.17 and 0.32 V, because the second stage's sink beat its PMOS and the bias-ready sense released on picoamperes of bias. The second-stage PMOS now has W/L = 4 and the sink is 1/13 of the tail.
- **False edge on a low rail.** At ff_hot a 0.085 V bump of pgood on a 0.15 V rail was read as an edge. An edge now needs the larger of half the rail and 0.25 V.
- **Timestep too small at the untrimmed edge.** One mismatch sample (tt, -40 C, sample 10) stalled gear at the untrimmed rising edge with a 1e-18 s step, so the first full sign-off run had a trim run with no value. Backward Euler (gear with maxord=1) stepped through it when set for the last analysis alone, but made ngspice abort on a bad free when set before the search. The trim bench now integrates with the trapezoidal method, which gave that sample the backward Euler run's code and thresholds within 0.04 mV, and all 20 dies at two temperatures (-40 and 85 C) then ran.
- **Threshold read high on a fast ramp.** At 1 mV/us the comparator's delay placed the rising threshold about 3 mV high at ss_cold. The trim bench ramps at 0.5 mV/us through the windows where the thresholds can lie.
- **Timestep too small with the demodulator as ib_demod's load.** With the first cut's demodulator on ib_demod (RF pins grounded), mismatch sample 9 at tt stopped at 145.5 us, at the end of the search, and the trim bench went back to a diode load. The cause was not found. With the demodulator's half-scale slicing store, the trim bench with the demodulator as its load ran all 20 dies at two temperatures at tt (-40 and 85 C), with rise_v from 0.9426 to 0.9527 V, and the demodulator is its load again.

Trim logic
----------

trim_sar runs in Icarus in two benches of our own and goes through the kit's stock OpenROAD flow (`make logic`, `make flow`, and the logic and flow benches in signoff/heron_wake.toml).

- **Testbench.** bench/trim_sar_tb.sv wraps trim_sar in a behavioural divider and comparator. The rising threshold moves 1% a code from its value at code 8, and pgood follows the forced rail's comparison with it 7.3 us after trim or the rail moves. A reference search gives the expected trial codes, and trim, hold, code and done are checked at every falling clock edge through reset, release, the search and its end. The cases give each of the 16 codes as the answer with its threshold 0.5 mV below 0.95 V, each code 0.5 mV above it, a second start during a search and after done, start held high throughout, a rail that reaches 0.95 V 18 or 50 clocks after start (the second misses the first decision, and the search ends on 0111 instead of 1010), and rst_n dropped in the middle of a search. The RTL passes all 6315 checks (logic bench, `signoff sim` on 69dbd32).
- **Slips the testbench catches.** Copies of the RTL with one slip each, outside the project, failed 4291 checks with the keep condition inverted, 383 with 31 settling clocks, 38 with done raised at the last decision and 222 with a finished search that went back to idle on start. A copy that took the first synchroniser flop in place of the second passed, since the comparator is steady for many clocks before every decision.
- **Reset lost at power-up in Icarus.** A flop behind `negedge rst_n` sees no edge when rst_n is low from the first moment, so in Icarus it stays x after rst_n rises, although the reset was held. The reset test (bench/trim_sar_reset.sv) therefore runs two instances. In one, rst_n is low from its declaration and the clock never moves, so every flop stays x for the whole run and only the gating of the outputs by rst_n keeps them known. In the other, rst_n leaves x for 0 at 1 ns, as the pin does once its pull-down takes hold, and rises at 20 us with the clock still stopped; start and above then move, and the clock starts at 40 us. Every output bit that is x or z counts, sampled every 50 ns. The RTL gives no unknown bit in 4000 samples (same run). Copies without the gating of hold, trim or code gave 2000, 8000 and 8000 unknown bits, and copies that left trial or state out of the reset gave 6400 and 1640. The test stops with an error if its flops do not start unknown.
- **Flow.** flow/config.mk takes trim_sar through ORFS on ihp-sg13g2 with CORNERS = slow fast (1.08 V at 125 C, 1.32 V at -40 C), a hold margin of 0.1 ns, a 100 um core in a 140 um die, clock-tree clusters of 8 and fill cells without decaps. flow/trim_sar.sdc sets the tester's 1 MHz clock, inputs launched on its falling edge, 200 ns for the outputs, a false path from above, which enters through the two-flop synchroniser, and derates of 5% early and late on cells and nets. The final report gives the setup slack alone, so a last step of the flow writes the worst setup and hold slack over both corners into a report of its own. In the flow bench (`signoff sim signoff/heron_wake.toml flow` on 69dbd32, 70 s wall), the 96 cells of the synthesised netlist (1,700 um2) were routed with no violation left after the detailed router's last iteration, and the worst slack over both corners was 199.08 ns for setup and 0.116 ns for hold. The flow's own `make lvs` fails as installed and is not run.

Rectifier and limiter
---------------------

- **PMOS never turned on.** A switch gate coupled through a capacitor and biased only by a diode sat wherever leakage put it. A self-body-biased feedforward diode to the in-phase switch node set each gate's DC level, and the hv feedback diode pulls it away at high power. The NMOS gates' diodes later moved to the opposite pin (switches half on at idle, below).
- **NMOS conducted backwards.** Feedback on the PMOS gates alone left the NMOS switches conducting in reverse, 47% at a 1.0 V rail. A matching hv diode from each NMOS gate to vss gives 80%.
- **Gate-bias resistors cost power.** Megohm rhigh bias resistors on RF nodes add loss through their own capacitance. The gates are biased by diodes instead.
- **Feedforward diodes idle as rectifiers.** Placed as parallel rectifiers from the RF nodes to vrail, the self-body-biased diodes never conducted before the gate-driven switches did. They are used as the gate bias.
- **MOS thresholds too spread for the limiter.** A MOS threshold moves by about 55 mV between ss and ff, so no MOS stack holds the 1.20 to 1.30 V window. The limiter senses with an HBT Brokaw cell, with rppd in R1 against the remaining temperature slope.
- **Brokaw collector saturated.** Taking the output at an HBT collector saturated it below the trip point and leaked base current into the shunt gate. A mirror output drives a separate gain stage.
- **Loop gain of the wrong sign.** Feeding the comparator from vrail made the limiter's current fall as vrail rose with sense fixed, so the opened loop meant nothing. The cell and the gain stage are fed from sense, and vrail carries only the shunt.
- **Negative phase margin.** Three slow poles at nanoamperes gave a negative phase margin. A stronger gain stage with a 24 fF Miller capacitor gives 61 degrees or more.
- **Rail stalled at power-up.** The gain stage turned the shunt on at 0.6 V. The gain stage's NMOS load is gated from c1, with 0.6 pF across R1 and 24 fF from c1 to sense.
- **Steady-rail readings unsettled.** sens and pce read levels before the 10 pF rail had settled. Each level has two windows now, and the hold capacitor's current is extrapolated to zero.
- **Switches half on at idle.** With the NMOS gates' feedforward diodes fed from the in-phase switch node, the idle switch node settled near mid-rail and left both switches near their thresholds (PMOS gate 0.77 V, NMOS gate 0.42 V on a 1.2 V rail). Each leg drew about 3.4 uA at tt and 15 uA at ff_hot, iq read 5.74 uA, and at ff_hot the cross-coupled pair kept ringing with the board inductors after the carrier stopped (0.49 V at the pins, 8 bit errors in the demod bench). The NMOS gates' feedforward diodes now come from the opposite RF pin, which idles at 0 V, so the NMOS gates rest at 0.13 V and the switch nodes at the rail. iq reads 0.75 uA, the pins fall to 42 nV within 2.5 us of the carrier stopping at ff_hot, the demod bench reads no bit error at ff_hot, and sensitivity moved from -14.8 to -14.4 dBm at tt.
- **Operating point lost at ss_cold.** With the switch nodes floating between two off switches at idle, the operating points of sens, pce and stab failed gmin and source stepping at ss_cold. ngspice then dropped the held rail, so the first sens level started near 0 V and was reported as still far from settling, and stab had no operating point at all. The three decks set rshunt to 1 TOhm (about 1 pA a node), and their operating points converge at every corner.
- **Board network left on the old core.** The rectifier change moved the pins' 1.0 V admittance from 53.8 kOhm to 64.8 kOhm (22.3 fF). The network was designed again for the most power into that load, 448 nH with a 45.9 fF board capacitor, although the old one lost only 0.04 dB.
- **Limiter trips late on a slow ramp (not fixed).** The first cut's 20 nA Brokaw cell and its 17 MOhm tail took some 30 us to follow the rail, so the trip point rose by about 30 mV on a ramp of 1 mV/us. The cell now runs at about 77 nA a side, and the ramp has not been run again on it, so the item stays in the pending list. On the repaired limiter (below), a scratch run with the rail forced up at 1 mV/us put the 10 uA point at 1.282, 1.305 and 1.256 V (tt, ss_cold, ff_hot) against 1.247, 1.250 and 1.241 V in the DC sweep, and the 1 mA point at 1.294, 1.317 and 1.273 V.
- **Thin-oxide switches overstressed at +5 dBm.** The clamp bench now prints the largest absolute Vgs, Vgd and Vds of every sg13_lv device in the core. With +5 dBm available the switches see 2.74 V gate to drain at tt and 2.63 V at ff_hot (mp_switch_n, with mn_switch at 2.72 and 2.58 V), because each gate is coupled from the opposite pin while its drain follows its own, so the two swings add. Their Vds reaches 1.83 V and Vgs 1.21 V. The SG13G2 Process Specification (sections 2.1 and 2.2) rates these devices at 1.65 V. The NMOS gates swing to -0.91 V and the switch nodes to -0.59 V during the cold start. The NWells of mp_feedforward_gn_* sit on those gates, so their junctions to the substrate would be forward biased by 0.91 V, a current that the simulation cannot show because the MOS models carry no well diode. The limiter's own devices stay at or below 1.25 V. The stress is not only a matter of overload. In a scratch run of the rectifier alone with the rail held at 1.3 V and -11 dBm available, gate to drain reached 2.06 V (PMOS) and 2.14 V (NMOS) at tt, 2.05 and 2.10 V at ss_cold, and 2.02 and 2.10 V at ff_hot. Each PMOS gate's low peak sits about 0.8 V under vrail and its swing is 0.85 of the pin swing, so the gate-drain peak rises about twice as fast as the rail. Below 1.65 V at a 1.32 V rail, the gate could swing only about 1.0 V peak to peak, which takes drive away at the sensitivity point. At +5 dBm about 0.8 mA peak flows through the switches and the switch nodes leave the rails (xp from -0.40 to 1.82 V on a 1.24 V rail), so Vds alone is over the rating.
- **Three attempts at the thin-oxide stress.** Each was run at tt on the clamp bench and sens, in scratch copies of the schematic. Gate capacitors of 3 um in place of 6 um gave 2.56 V of stress and -13.91 dBm. Four 0.5u/0.13u PMOS diodes clamping the PMOS gates to vrail and vss to the NMOS gates gave 2.54 V and -14.68 dBm, because the NMOS clamp raises that gate's DC level. Both together with an input shunt (3 um NMOS from each switch node to vss, keyed by a PMOS detector on the switch node's excursion above vrail) gave 2.05 V but fired on the cold start's charging current, so the rail peaked at 0.875 V at +5 dBm and sensitivity fell to -13.58 dBm. A shunt on the inputs must be keyed by the limiter's reference, not by the switch drop, which changes the limiter and the core's ports. The lv_stress row stays in the pending list with the rectifier unchanged. The switches were then made thick oxide (Rectifier within the ratings, below).
- **NWell of the NMOS gates' feedforward diodes forward biased at the sensitivity point.** In the same held scratch runs at -14.4 dBm on a 1.0 V rail the NMOS gates reach -0.53 V at tt, so the NWell of each mp_feedforward_gn sits 0.53 V below the substrate for part of each cycle. The MOS models carry no well diode, so the diodes were put into the schematic (Wells, below).
- **Diode-stack sense, for comparison.** A plain stack was run once, DC only, outside CI (a scratch deck): rhigh of about 10 MOhm from sense into two diode-connected sg13_lv_nmos (0.15u/10u) to vss, driving the same gain stage and shunt. Its 10 uA knee lies at 1.303 V at ss_cold, 1.004 V at tt and 0.667 V at ff_hot. It draws 0.11 uA at 1.20 V and 0.93 uA at 1.30 V at ss_cold, and 2.0 mA at 1.20 V and 2.4 mA at 1.30 V at ff_hot. The 0.64 V between the two corners is six times the 0.1 V window, so no centring of a stack fits it, whereas the bandgap cell's knee stays within 1.243 to 1.255 V.
- **Step too coarse.** A 30 ps step lost 23 mV of rail. sens and pce use 20 ps steps, 7 mV from a 5 ps run.
- **pce run too long.** Gear at 20 ps steps took 24 minutes a run at tt with three other runs on the machine (30 minutes in the sign-off run). pce now integrates with the trapezoidal method at 40 ps steps, which took 14.1 minutes in the same conditions. On the first cut's netlists at tt it gave a peak PCE of 73.83% against 73.65% and a range of 7.29 dB against 7.31 dB. In a 0.8 us run near a 1.3 V rail, against a 5 ps gear run, it came within 3.2 mV of rail and 0.9% of pin power, where gear at 20 ps came within 2.1 mV and 0.03%. sens keeps gear at 20 ps. Only tt was compared.
- **Limiter lags a rising rail under a steady carrier (not fixed).** pce reads each 0.25 dB level 0.5 us after its step, while the limiter takes tens of microseconds to settle. In scratch runs at tt on the first cut's netlists, each level from -13.0 to -12.0 dBm was started from its settled rail in the pce run (1.18 to 1.22 V) with the limiter at its DC state for that rail, and held 6 us. The rail rose to 1.213 V at -13.0 dBm, 1.253 V at -12.75 dBm and 1.322 and 1.345 V at -12.25 and -12.0 dBm, while the limiter drew at most 0.96 uA, where its DC sweep gives about 2 mA at 1.30 V. The cell does not follow a rail that rises by tens of millivolts, so the upper 80% crossing of pce is set by the limiter's response rather than its static window, and the levels were not held long enough to give a settled range. It stands in the pending list.
- **Clamp read on a rising rail.** The first cut's clamp row took rail_max_v at the last step of a 12 us run while the rail still rose toward the static trip point. The clamp bench now adds a settled run, which starts from the limiter's static clamp at 1 mA (a preset current on the rail that hands over to the carrier within 20 ns), and rail_max_v is printed only when the rail's slope over its last 2 us is within 0.2 mV/us.
- **Clamp blind to the reader's pattern.** The clamp bench ran a cold start and a settled run under a steady carrier, so it never saw the rail in a gap, the shunt letting go when the carrier stops, or the carrier's return, and its cold-start maximum was the last sample of a rising rail (7.9995 us at every corner in the CI run of 4a042e6). The bench now runs one 13.5 us transient into 200 pF: the +5 dBm cold start to 3 us, then chips of on, off off, on on, off at +5 dBm and the carrier's return at -8 dBm after a two-chip gap. rail_max_v is the highest rail of the whole run and prints as failed when it falls in the last 0.5 us, gap_min_v is the lowest rail in the gaps at +5 dBm (row clamp_gap, at least 1.00 V), and the 40 us settled run is gone. A second mode runs the cold start alone into 10 pF (row clamp_fast), and a third holds the rail at 1.32 V with sense on 1.0 V, so that the shunt stays off, and -11 dBm available. There the source takes what the rectifier delivers beyond its loads, and the stress figures print as failed unless that surplus is positive. The deck carries the bias and the demodulator, whose eight devices on the coupled pin nodes join the stress table, and the thin-oxide gate (1.65 V), the thin-oxide drain-source (1.5 V) and the thick-oxide devices (3.3 V) are judged apart. On the first cut's core at tt (clamp, schematic, one run of each mode) the rail never reached the limiter in the 3 us cold start (1.058 V at its end, 1.082 V at the end of the 10 pF run), fell to 0.858 V in the +5 dBm gaps because the saturated gain stage held the shunt on, and peaked at 1.198 V; the gate stress read 2.69 V and |Vds| 1.79 V, and with the rail held at 1.32 V the rectifier delivered 6.6 uA beyond its loads with 2.17 V of gate stress and 1.50 V of |Vds|. The full run took 13 minutes with six other runs on the machine.
- **Stab read one current and one crossing.** The first cut's stab bench fed 0.35 mA only and took the phase at the first unity crossing, and a loop of the wrong sign would have read 270 degrees and passed. The bench now runs at 22 uA, 0.35 mA and 1.6 mA (the shunt's knee, mid current and the most that +5 dBm delivers at ff_hot), and heron_wake.stab takes the worst phase over every unity crossing, with the phase followed from 0 degrees at the lowest frequency. pm_deg prints as failed unless the loop gain there exceeds 1 at a phase within 30 degrees of 0.

Rectifier within the ratings
----------------------------

The switches are now thick oxide at their rated lengths (sg13_hv_nmos 4u/0.6u, sg13_hv_pmos 6u/0.5u), each gate is driven through a 108 fF cap_cmim (8.5 um square), and each gate's feedback is a stack of two diode-connected sg13_hv_nmos (1.33u/0.6u) in place of one. The board network was designed again for the new pins. The candidates below were compared on the sens deck, first in scratch copies of it with the rectifier's netlist replaced and the network's values changed (build/scratch, not kept), and then on the schematic with `signoff sim signoff/heron_wake.toml sens`. A sensitivity from a scratch run is read from the levels that had settled, where the top level had not.

- **Thin-oxide switches with the well diodes.** Today's rectifier with the well diodes and 14.9 fF well loads (below) put the pins at 64.1 kOhm and 30.2 fF, against 23.2 fF before. On the old network (448 nH, 45.9 fF) the rail reached only 0.885 V at -13.5 dBm. With the network designed for those pins (468 nH, 36.2 fF) it read -14.36 dBm at tt (scratch), against -14.38 dBm without the wells. Its switches stay over the thin-oxide rating, as recorded above.
- **Thick-oxide switches, one feedback diode, old network.** With 4u/0.6u and 6u/0.5u switches and 8.5 um gate capacitors, only 3.1 to 5.8 uW reached the pins at -13 to -11.5 dBm available and the rail stayed at 0.33 to 0.56 V (tt, scratch). With 3u/0.6u, 4.5u/0.5u and 7.5 um capacitors the rail reached 0.51 to 0.73 V. The pins took 31 to 34 fF, so the old network was detuned far past the 1.5 dB that 8% costs.
- **Thick-oxide switches, one feedback diode, network retuned.** The first arrangement with the well diodes, on a network designed for 80 kOhm and 34 fF (497 nH, 28.4 fF), held 0.946 V at -13.0 dBm and reached 1.0 V near -12.25 dBm at tt (scratch), which misses -12.5 dBm before the other corners are counted. A single hv diode clamps the NMOS gate's high peak at one thick-oxide threshold above vss, so a thick-oxide switch behind it gets almost no overdrive.
- **Stack of two feedback diodes.** Two diodes lift the NMOS gate's high peak, and lower the PMOS gate's low peak, by a second threshold. On the same network the rail reached 1.0 V at about -13.2 dBm at tt, and on a network for 72 kOhm and 36.7 fF (472 nH, 29.1 fF) at about -12.8 dBm at ss_cold and below -13.5 dBm at ff_hot (scratch). This is the arrangement kept.
- **Larger gate capacitors.** 11 um capacitors in place of 8.5 um on the stacked arrangement left the rail near 1.0 V at every level from -13.5 to -12 dBm while the pins took 15.7 to 22.9 uW (tt, scratch), and the levels had not settled. It was not carried further.
- **Larger switches.** 6u/0.6u and 9u/0.5u with 10 um capacitors put 45 fF on the pins, and on the network for 36.7 fF the rail stayed at 0.56 to 0.66 V from -13.5 to -12 dBm at ss_cold (scratch). Their resistance at the pins was not lower than the kept sizes' (78 to 96 kOhm), so it was not retuned.
- **Network for the kept rectifier.** At its 1.0 V point the pins take about 72 kOhm with 36.7 fF at tt, 39.1 fF at ss_cold and 35.3 fF at ff_hot. A network designed for tt alone would cost 0.36 dB at ss_cold, so it is designed for 38.0 fF of pins (472 nH, 27.8 fF on the board), which costs 0.11 dB at tt, 0.08 dB at ss_cold and 0.43 dB at ff_hot against a network designed for each corner (heron_wake.network).
- **Floating gates at the start of sens.** With the thick-oxide switches the sens deck's operating point failed at ss_cold (at the limiter's HBT), and at tt the gates started wherever leakage put them, the rail fell from 1.08 to 0.89 V during the first level, and the levels were read unsettled (no figure). The deck now starts the PMOS gates on the rail and the NMOS gates on vss, with starting guesses for the switch nodes and the feedback stacks. Its levels now run from -13 dBm down in 0.4 dB steps, where the kept rectifier crosses 1.0 V. From -12.5 dBm the top level settled near 1.23 V at tt, 54 mV beyond its last window, and with 0.5 dB steps from -13 dBm the lowest level at ss_cold lagged its settled rail by 42 mV. sens carries at most 40 mV and gave no figure in either case.
- **Sensitivity of the kept rectifier.** `signoff sim signoff/heron_wake.toml sens` on the schematic reads -13.628 dBm at tt, -13.332 dBm at ss_cold and -13.408 dBm at ff_hot, with the pins at 75.8, 83.7 and 66.3 kOhm and 36.2, 37.9 and 35.1 fF. Every corner holds -12.5 dBm with 0.83 dB to spare, which is the room left for extraction. The -14 dBm stretch is missed by 0.37 to 0.67 dB, where the thin-oxide switches had met it (-14.38, -14.42 and -14.23 dBm).
- **Efficiency of the kept rectifier.** pce at tt (schematic) reads a peak PCE of 63.50% against 73.26% with the thin-oxide switches, a rectifier efficiency of up to 74.1%, and a range of 5.97 dB (-21.19 to -15.21 dBm into the pins, rails of 0.623 and 1.236 V) against 7.62 dB. The 5.97 dB was read on unsettled upper levels, where the first cut's limiter is still unwinding (next note), and is no settled range. The limiter's current there lowers the peak and with it the 80% line, so the band looks wider than it is. The range loses most at its lower end, where the thick-oxide thresholds need more drive. At ff_hot pce now gives a figure: 60.45% and 6.23 dB (-21.49 to -15.26 dBm into the pins, rails of 0.589 and 1.200 V).
- **pce and wake at tt on the present benches.** The pce figures above came from pce before its settle step was tightened (T-10 in the review table). pce at tt on 052173e (schematic, 40.5 minutes wall) gave no figure. It refused the table at -22 dBm, where the blocks' current lies near zero and moved from -28.9 to -26.2 nA between the windows, more than the 10% that pce allows; at -17 and -16 dBm it moves by 12% as well, because it follows the rising rail; and at -12.25 dBm the rail moved only 0.2 mV while the first cut's limiter drew 2.13 to 2.17 uA at 1.153 V, still unwinding. A level's blocks' current is now held to a share of itself, which means nothing where that current passes through zero, and a floor set by the rectifier's current, with its tests, is the next change to pce.py. No figure follows from it while the upper levels stay unsettled. wake at tt on 052173e recovered every bit, pgood did not fall once it had risen, the rail at 1.094 V when pgood rose at 5.57 us, at least 1.1075 V through the pattern and at most 1.3186 V, 1.4 mV under the wake_rail_max limit. The run took 48.4 minutes wall with three to six other runs on the eight cores, against 30 to 35 minutes with the thin-oxide switches.
- **pce's operating point at ss_cold.** pce at ss_cold failed its operating point on the thick-oxide rectifier (no power into the pins at -22 dBm). The deck now starts the gates off with the same guesses as sens, and its operating point then converged at ss_cold (checked on the first timepoints only). The whole pce run at ss_cold was not repeated with it.
- **Operating points of the other benches.** With no carrier the thick-oxide switches leave their gates, the switch nodes and the feedback stacks floating, and the operating point failed at the limiter's HBT in stab at ss_cold and in demod_idle at ff_hot. stab now has starting guesses for those nodes with both switches off. It then converged at every corner, but at ss_cold the knee's point (22 uA fed) landed where the loop gain is 0.0084, so the knee gave no margin there. Printing the limiter's nodes in a copy of that run showed why: ngspice had reported NaN in the HBTs' self-heating, and the point it kept had the rail at 2.20 V, the cell off and both collectors near 0.21 V, a state with the bases 2.2 V above the emitters. Raising gmin and source steps to 100 each made the operating point fail at every current. The limiter's two HBTs now have selft = 0. By the kit's model their thermal resistance is 11 kK/W for one emitter and its time constant about 5 ns, so at the cell's few nanowatts the thermal node moves the junction by well under 1 mK, and the schematic says so beside them. The knee's point at ss_cold then lands at 1.2508 V with 8.7 uA in the shunt, and stab reads at least 61.9, 59.6 and 57.9 degrees over all three currents and both loads (ss_cold, tt, ff_hot, `signoff sim` on c276e92, schematic). demod_idle starts the gates off and has the same guesses and 1 TOhm from every node, and reads 0 us at every corner. start (at most 1.71 us, bias at least 23.4 nA), iq (0.809 uA, of which 0.035 uA is the core) and demod_stop (0 us at every corner) need no change.
- **Stress of the kept rectifier.** The clamp bench (schematic, one run of each mode at each corner) reads the figures below. Every thin-oxide figure above 1.1 V belongs to the limiter's shunt, whose drain is the rail, or to the demodulator's devices on the pins. The feedforward diodes see at most 0.76 V and the feedback diodes at most 1.44 V, and the largest thick-oxide figure is the PMOS switch's gate to drain, 3.017 V at ff_hot against 3.3 V. With the rail held at 1.32 V the rectifier delivers 4.05, 1.81 and 2.34 uA beyond its loads, so the held figures are valid. The rail's course in the pattern is the limiter's, as before: 1.042, 1.063 and 1.045 V at the end of the cold start and 0.863, 0.803 and 0.835 V in the gaps, and the 10 pF cold start is still rising at 3 us, so clamp_fast has no figure.

  =======  ===================  ===========  ===================  ======
  Corner   Mode                 lv gate (V)  lv drain-source (V)  hv (V)
  =======  ===================  ===========  ===================  ======
  tt       200 pF and pattern   1.274        1.199                2.976
  tt       10 pF cold start     1.227        1.120                2.856
  tt       rail held at 1.32 V  1.320        1.320                2.225
  ss_cold  200 pF and pattern   1.237        1.172                2.870
  ss_cold  10 pF cold start     1.233        1.273                2.770
  ss_cold  rail held at 1.32 V  1.320        1.320                2.225
  ff_hot   200 pF and pattern   1.224        1.176                3.017
  ff_hot   10 pF cold start     1.181        1.078                2.918
  ff_hot   rail held at 1.32 V  1.319        1.320                2.350
  =======  ===================  ===========  ===================  ======

Wells
-----

- **Well diodes in the schematic.** The NWells of the four feedforward PMOS sit on xp, xn, gn_p and gn_n, all of which swing below vss. Each now carries the kit's NWell-substrate junction at the drawn well (6.32 by 2.40 um, 15.2 um2 and 17.4 um of edge) as dwell_xp, dwell_xn, dwell_gn_p and dwell_gn_n, and LVS drops them with the wire loads. The kit's ddnwpsub stalled the sens deck's transient at 4.5 ns (timestep too small at tt), so the schematic holds its two conduction junctions alone (nwell_diode, the kit's model cards with xd = 0). They give 31 nA at -0.5 V and 50 uA at -0.9 V at 25 C, and 0.51 and 104 uA at 85 C, as ddnwpsub does. The well's capacitance stays in the wire loads (well_xp and the others), now 14.9 fF each, which is ddnwpsub's capacitance at 0 V for that well, against 6 fF before.
- **Well current.** The well bench holds the rail at 1.0 V through four levels and finds where the rectifier alone holds it, then holds it at 1.32 V with +5 dBm available. At ff_hot (schematic) the point lies at -13.40 dBm, where the four wells pass 0.0054 uA in all and the lowest well sits 0.363 V below vss. At +5 dBm they pass 3.16 uA, with a well 0.693 V below vss. The current flows in sens and pce as well, since the diodes are in the schematic.
- **PMOS drains over their well.** The switch drains rise above vrail, their NWell, by 0.18 V at the sensitivity point and 0.885 V at +5 dBm (well bench, ff_hot). The MOS model carries that junction's current into vrail, but not the vertical PNP that takes part of it into the substrate, so the layout must collect it.

- **Wells for the layout.** Each feedforward PMOS (0.3u/4u) needs a well of its own, because the four sit on four different RF nodes: mp_feedforward_gp_p on xn, mp_feedforward_gp_n on xp, mp_feedforward_gn_p on gn_p and mp_feedforward_gn_n on gn_n. Drawn today with a guard ring, each is 6.32 by 2.40 um. Without the ring, NW.c (0.31 um around P+ active) and NW.e (0.24 um around the body tie), with the tie butted to the drain that it shares, give about 5.5 by 0.9 um (5.1 um2, 12.9 um of edge), whose junction carries about 12.0 fF at 0 V against 14.9 fF, and the well loads and the dwell_ diodes would then shrink to match. The thick-oxide PMOS switches can share one well on vrail, which can continue as the ring between the rectifier and the limiter. Every N+ diffusion on xp, xn, gn_p and gn_n (the NMOS switch drains and the upper gn feedback diodes) also goes below vss at +5 dBm and injects into the substrate, as the four wells do, so those devices belong on the side of the rectifier away from the limiter's HBTs.

Repaired limiter, not in the design
-----------------------------------

The limiter in the schematic is still the first cut's. It draws 0.024, 0.013 and 0.058 uA at 1.00 V and 0.035, 0.019 and 0.68 uA at 1.20 V, and 2.11, 1.86 and 2.32 mA at 1.30 V (limdc, tt, ss_cold, ff_hot), and stab reads at least 57.9 degrees over its three currents and two loads. Under mismatch it misses both window rows (limdc, tt, 20 samples at each of -40 and 85 C): of the runs over 20 dies at two temperatures, 10 draw up to 1.93 mA at 1.20 V and 15 draw as little as 0.03 uA at 1.30 V. In the clamp bench's settled run of 10 us its rail was still rising at the end (2.68, 2.66 and 1.26 mV/us at tt, ss_cold and ff_hot), so rail_max_v printed as failed. The cell's 20 nA take 10 to 30 us to reach the static trip, so the settled run now lasts 40 us. It ends at 1.268, 1.251 and 1.233 V, moving at most 0.05 mV/us (clamp on the schematic, one run at each corner), and the clamp row is met. The cold start ends at 1.203, 1.171 and 1.200 V, still below the static clamp, which clamp_cold_settle holds to 1.20 V.

A repaired limiter was built and run on the schematic, and the notes below record it. It met the mismatch rows, the clamp bench and stab at every corner, but its shunt turned partly on below the window while the rail rose. In the pce bench, which climbs from 0.26 V in steps, the rail at -14 dBm reached only 0.73 V at ss_cold (about 1.0 V on the first cut), and pce read the rail as still far from settling at -13 dBm (tt), -16 dBm (ss_cold) and -10.75 dBm (ff_hot), so pce_peak and pce_range had no value at any corner. A limiter that robs the rail during a cold start costs sensitivity in use, so it was not put into the design. Removing its 54 fF c_hold, or tying it to sense, cost the knee's phase margin on 200 pF at ff_hot (37.1 and 35.0 degrees, stab).

Eight more arrangements were run on the repaired limiter to keep its shunt off during a rise, each in scratch decks at tt with the real rectifier, 200 pF and 100 kOhm from a cold start at -8 dBm (8 us), and stab's deck at ff_hot with 200 pF. None met the rise, the knee's phase margin and the overshoot together, and none is in the design.

- A pull-down resistor on the shunt's gate (rhigh, 2 and 5 MOhm): 17.7 and 22.9 uA at a 0.73 to 0.74 V rail. The gain stage still sees c1 some 0.35 V below sense and sources 0.2 uA into the gate.
- c_hold removed, with the 5 MOhm pull-down, also with c_track at 96 fF or c_miller at 54 fF: at most 3.2 uA below 1.27 V, but the rail overshot to 1.351, 1.432 and 1.407 V at -8 dBm, and the knee's margin fell to 36.6 and 30.0 degrees.
- A weaker gain stage with the pull-down (1u/4u, 1u/2u and 2u/2u): up to 1.5, 9.9 and 13 uA during the rise, and the rail peaked at 1.364, 1.298 and 1.285 V at -8 dBm.
- The gain stage fed through a mirror of four times the cell's current: the shunt never turned on, and the rail passed 1.51 V.
- The gain stage compared with a replica of the mirror's diode (the gate pulled down by 20 to 100 times the replica's current): the DC window held (knee 1.245 to 1.250 V at the three corners, 1.79 to 1.98 mA at 1.30 V), but 6.6 to 24 uA still flowed at 0.72 to 0.76 V because c1 lags c2 by more than the offset, and the knee's margin fell to 27.9 to 47.3 degrees (21 to 37 degrees with c_hold from c1 to c2).
- A lock-out that holds the gate low until the mirrored cell current through 10 MOhm turns on an NMOS: it let go at a 0.63 V rail at tt, 0.87 V at ss_cold and below 0.55 V at ff_hot, because a threshold device's spread over temperature is wider than the gap between the rise and the trip point.
- A lock-out keyed by the cell's own current ratio: one more unit HBT on the cell's emitters, loaded by a 1:16 copy of the mirror, enables the gain stage through a series PMOS and releases a pull-down on the gate. In DC it let go at 0.90 to 0.95 V (tt), 1.00 to 1.05 V (ss_cold) and 0.85 to 0.90 V (ff_hot), with the knee at 1.249 to 1.250 V and 1.87 to 2.29 mA at 1.30 V, but its own node, fed by a few nanoamperes, lagged the rising rail like c1 (0.38 V at a 0.76 V rail), so 8 to 22 uA still flowed at 0.76 to 0.87 V, and the knee's margin at ff_hot fell to 45.0 degrees. Tying that node to sense with a capacitor would hold the lock through the fast rise at +5 dBm.
- No c_hold, with the 5 MOhm pull-down and a feedforward capacitor from sense to the shunt's gate (96 and 294 fF), to give the knee its phase without holding c1: the knee's margin at ff_hot on 200 pF read 36.2 and 35.5 degrees (stab's deck only).

The cause is the same in all of them: the knee's margin on 200 pF needs the dominant pole on c1 against vss (c_hold with c_miller, about 150 fF), and a cell that carries a few nanoamperes at a low rail cannot slew that node with the rail. Every measure that keeps c1 with the rail costs the margin or lets the rail overshoot at -8 dBm. A faster cell would need more current than the plan's 0.1 uA at 1.00 V.

A probe of the repaired limiter's loop at the knee (stab's deck with the internal nodes saved, ff_hot, 200 pF, 22 uA fed) shows why. At low frequency the stages give 6.9 from tap to c1, 8.2 from c1 to the gate and 10.9 from the gate to the rail (loop gain 501), with the cell's pole near 3 kHz. From 100 kHz up, c1 follows only 0.73 to 0.83 of sense's swing, in phase, because c_hold holds the rest against vss, so about a fifth of the rail's swing reaches mp_gain between source and gate: a common-gate path from the rail to the shunt's gate that bypasses the cell. This path lifts the phase from -145 degrees at 100 kHz to -111 degrees at 300 kHz and gives the knee its margin. During a rise it is the same path that turns the shunt on, so the rise shunt and the knee's margin come from one mechanism in this topology, and the next design has to give the knee its phase some other way.

Four more arrangements were run after the probe, in the same scratch decks (tt from a cold start at -8 and +5 dBm, stab's deck at ff_hot with 200 pF). None is in the design.

- A nulling resistor of 1 to 10 MOhm (rhigh) in series with c_miller, with c_hold removed and 5 MOhm from the gate to vss. The knee's margin rose to 49 to 90 degrees, but at 0.35 and 1.6 mA the unity crossing moved up to 5 to 10 MHz, near the gate's own pole, and the margin fell to 6 to 31 degrees.
- The gate held low by an ideal switch until the rail passes 0.97 V (released again at 0.90 V), standing in for a lock-out by pgood. The shunt still drew 10 to 16 uA from 0.98 to 1.20 V. The Miller capacitor had stored the gain stage's on state, c1 sat 0.36 to 0.39 V below sense, and the cell's net current of a few tens of nanoamperes could not lift it while the rail rose by about 0.1 V/us. Below the release the gain stage drew 6 to 8 uA into the switch.
- A keeper PMOS from sense to c1, turned off by a copy of the cell's current in 10 to 20 MOhm. The shunt stayed off during the rise (at most 0.7 uA up to a 1.28 V rail at -8 dBm), but the keeper's gate, fed by tens of nanoamperes into the resistor's own capacitance, lagged the rail by about 0.5 V and held the limiter off past its window. The rail reached 1.53 to 1.78 V at -8 dBm and 2.64 to 3.01 V at +5 dBm. In DC the keeper let go at 0.68 V at tt and 0.95 V at ss_cold, and at ff_hot it never held.
- The mirror turned round (diode on the unit bank, copy into the PTAT bank's collector) with an NMOS gain stage and a PMOS shunt whose gate is pulled to vrail through 5 MOhm, so that a cell without current leaves the shunt off. The PTAT bank's collector cannot fall below its emitters (0.33 V at a 1.00 V rail, tt), so the gain stage conducted at every rail (2.3 mA at 1.00 V), and with its source on the emitter node it never turned the shunt on.

A lock that holds the shunt off during a slow rise has to let go within a few hundred nanoseconds of the fast rise at +5 dBm, and a node fed by the cell's nanoamperes does neither. The first cut's limiter therefore stays in the design, and clamp, clamp_cold_settle and both mismatch rows stay in the pending list with their figures. A limiter that meets them needs a cell with more current at a low rail, against the plan's 0.1 uA at 1.00 V.

- **Overshoot of a cold start at ss_cold.** With the repeated banks and the 16u/16u mirror, the clamp bench's cold start at ss_cold overshoots to 1.458 V at 1.25 us. The settled run at ss_cold ends at 1.2505 V, still falling by 0.60 mV/us. The mirror's gate (c2) carries some pF to sense and the cell's tens of nanoamperes cannot pull it away from sense while the rail rises by about 1.4 V/us, so the mirror stays off during the rise. Whether the shunt then turns on early or late depends on how fast q_unit pulls c1 down against c_track, which is late at -40 C. Scratch runs of the cold start alone: removing c_bypass left the overshoot unchanged, an 8u/8u mirror gave 1.389 V, and a 2u/2u mirror with 1.3 MOhm rhigh in each source gave 1.743 V, because the faster mirror lets c_bypass and c_track hold the shunt off as they were meant to on a rise (1.601 V with both removed). No fix is in the schematic yet. The main cause turned out to be the tap divider. The bases put about 0.45 pF below the tap, so with c_tap at 1.4 pF the tap sat at 0.75 to 0.77 of sense at high frequency against 0.82 at DC, with a tail of 6 to 9 us, which lifted the trip point by about 90 mV during a fast rise. c_tap is now 2.4 pF (40 um square), and the tap reads 0.83 to 0.86 of sense at 10 MHz over the corners. The cold start's highest rail is now 1.247, 1.241 and 1.250 V (clamp, tt, ss_cold, ff_hot).
- **Limiter holds the rail low after a cold start.** The clamp bench's cold start now lasts 8 us. At tt the shunt turns on at 1.08 V during the rise, the rail falls to 0.742 V and stays there with 312 uA in the shunt to the end of the run (0.825 V at ss_cold after 6 us, scratch run). c2 has followed sense down, so the mirror is starved, c1 keeps falling under q_unit and the gain stage holds the shunt's gate at the rail. A DC sweep from 0 to 1.4 V and back shows no second state, so this is a slow recovery set by the mirror's gate capacitance and not a latch. The clamp_cold_settle row of our own holds the rail at the end of the cold start to 1.20 V. The same hold-down struck the whole circuit at -8 dBm: in a wake run at tt on that limiter the rail rose to 0.88 V at 3.7 us, fell to 0.54 V and pgood never rose. The mirror is now 2u/2u with 1.3 MOhm rhigh in each source, whose small gate follows the cell within about a microsecond; the resistors drop 0.1 V at 77 nA, about three times nVt, and carry the matching. c_bypass is removed (it held the shunt off on a rise and cost phase margin), 54 fF from c1 to vss (c_hold) lets the gain stage act as soon as the rail passes the trip point, and c_miller is 96 fF for 45 degrees at the knee on 200 pF (at 150 fF the shunt stayed on for microseconds after the rail fell below the trip). The rail over the last 0.5 us of the cold start is now 1.246, 1.239 and 1.245 V, and scratch runs with the real rectifier at -8 and 0 dBm fell nowhere by more than 3.6 mV.
- **Shunt partly on during a rise.** c1 still lags sense while the cell carries no current at a low rail, and c_hold adds to it. In scratch runs with the real rectifier the shunt drew 27 to 29 uA at a 0.70 to 0.75 V rail at -8 dBm (tt) and 80 to 140 uA from 0.75 V at 0 dBm, and the rail then climbed to the clamp in 7 to 14 us. It delays pgood at high power, and the wake bench reads the rail at pgood's edge.
- **pce unread at ff_hot with the present demodulator (not fixed).** With the first cut's limiter and the half-scale demodulator, pce at ff_hot found the rail at -12 dBm still creeping (1.1735 V in the first window, 1.1750 V in the second) while the hold capacitor's current stayed at 87 nA in both, so the level could not be carried to its settled rail and the bench gave no figure. tt read 73.26% and 7.62 dB, ss_cold 74.69% and 6.69 dB. On the first cut's demodulator the same limiter gave 67.88% and 7.94 dB at ff_hot.
- **sens unread at tt with the present demodulator.** In the `.ci/run` of 552d060, sens at tt stepped down from -13.2 dBm with the rail preset near 1.17 V. At -13.2 dBm the rail read 1.1852 and 1.1819 V in the level's two windows with 0.18 and 0.17 uA leaving the hold capacitor, so the level's own line put its settled rail 69 mV lower, past the 40 mV that sens trusts, and the bench gave no figure. The first cut's limiter is still moving at that rail. The levels now run from -13.5 dBm down in 0.5 dB steps with the rail preset at 1.15 V, so the top level sits near 1.15 V, and sens reads -14.378, -14.417 and -14.228 dBm at tt, ss_cold and ff_hot (schematic, one run at each corner).
- **Held pce levels.** Scratch runs of the pce deck at tt held one level each for 12 us from a 1.2 V rail on 10 pF. At -12.5 dBm the rail was 1.273 V at the end with 0.5 uA in the limiter, still falling by 1.7 mV/us, and at -12.25 dBm 1.277 V, still falling by 8.8 mV/us. At -11.75 dBm the rail reached 1.357 V at 4 us and 1.249 V at 12 us. Small overdrives of the cell settle over tens of microseconds, so the pce levels near the upper crossing were not settled even after 12 us.
- **Held pce levels on the first cut's limiter.** The pce deck at tt held one level each for 40 us from a 1.2 V rail on 10 pF, at -12.5 to -11.5 dBm available in 0.25 dB steps (scratch decks outside CI, schematic). Every level settled onto a rail of 1.266 to 1.268 V, with the limiter taking the excess, and from -12.25 dBm up the rail moved by less than 0.1 mV over the last 4 us. PCE read 71.72, 66.22, 61.48, 57.24 and 53.42% at -16.50, -16.16, -15.84, -15.53 and -15.23 dBm into the pins, so the upper 80% crossing of the 73.26% peak lies at -15.63 dBm. The stepped run of CI reads it at -15.98 dBm, where the limiter, still lagging the rising rail, took 3 to 4 uA at a 1.215 V rail. The settled range is therefore 7.97 dB against the stepped 7.62 dB. Holding four levels for about 20 us each at every corner would add over 20 CPU-minutes to each pce run, so CI keeps the stepped reading, which is the shorter, and pce_upper_settled stays in the pending list.
- **pce carried levels on lines their own windows contradict.** pce carried each level to where the line of its hold current across the two windows reached zero, and a level with no line of its own borrowed the median slope of the others. At ss_cold the rail at -12.75 dBm fell 6.3 mV between the windows while the hold capacitor's current grew. At tt the level at -13.25 dBm gave a slope of -617 uS because the blocks' current stepped from 1.09 to 4.01 uA between its windows, and the carried level put a false dip of 61.4% into the curve (pce on the schematic, the former 0.5 us levels). A level is now carried on its own slope only. pce gives no figure when a level's slope is missing, lies outside 0.5 to 2 times the median of the levels below -14 dBm, or disagrees with the sign of the hold current, or when the blocks' current moves by more than 10% between the windows. The limiter's current is not held to a share, since it moves a decade in 37 mV near the knee. The upper levels run from -12.25 to -11 dBm in 0.25 dB steps, each held 2.5 us.
- **A still rail is no settled level.** A first version took a level whose rail moved less than 0.5 mV, with less than 25 nA into the hold capacitor, as it stood. In pce at tt (`signoff sim` on 69dbd32, schematic, which then refused the level at -12 dBm on its slope) the level at -12.25 dBm passed that test with the rail at 1.1777 V, while the limiter still drew 4.1 uA against 0.035 uA at 1.20 V in limdc and fell by 48 nA between the windows. Such a level is now refused like any other without a slope of its own.
- **Upper pce levels unsettled at tt (not fixed).** pce at tt gives no figure, since the level at -12.25 dBm has no slope of its own (`signoff sim` on 5689b4b, schematic, 21 minutes, the same table as the run on 69dbd32). The eight 1 dB levels from -22 to -15 dBm have slopes of -17.3 to -23.5 uS, with a median of -21.3 uS, the level at -14 dBm has -24.6 uS, and the blocks' current moves by at most 8.3% between the windows (0.348 to 0.377 uA at -19 dBm). Above them the first cut's limiter draws 4.1 to 8.2 uA, falling within each level as its cell catches up. The rail at -12.25 dBm sits still, -12 dBm rises 2.2 mV with 107 and 98 nA into the hold capacitor (a slope of -4.1 uS, 0.19 times the median), -11.75 dBm rises 1.0 mV while that current grows from 39 to 43 nA, and -11.5 to -11 dBm sit still. Read as they stand, without a carry, the levels give 66.7% at -14 dBm and 55.8 to 46.6% from -12.25 to -11 dBm. pce needs a limiter that settles within the 2.5 us hold, and pce_upper_settled stays in the pending list until one does.
- **Over the plan's 0.1 uA at 1.00 V.** A DC sweep read 0.123, 0.063 and 0.247 uA at a 1.00 V rail (tt, ss_cold, ff_hot), nearly all of it the cell and its divider, and the same before the mirror change. Meeting 0.1 uA would mean a slower cell. The sens bench carries the limiter, so its figures include this current. limdc now prints the 1.00 V point.
- **Trip point spread by mismatch.** The first cut had never been run under mismatch. The limdc bench with 20 samples at tt put the 10 uA knee anywhere from 1.115 to 1.378 V (59 mV sigma at -40 C, 68 mV at 85 C), and some samples drew 1.9 mA at 1.20 V. Two causes were of the same size. The kit draws one 10% emitter-area error for every HBT instance whatever its Nx, which alone gave 47 mV of sigma, and the 1u/4u mirror at 20 nA gave 38 mV. Each bank is now repeated (eight single-emitter q_unit, sixteen q_ptat of four emitters) and the mirror is 16u/16u. The sigma is now 13.5 mV at -40 C and 21 mV at 85 C (limdc, tt, 20 samples), and every sample draws at most 0.54 uA at 1.20 V and at least 1.96 mA at 1.30 V. With the degenerated 2u/2u mirror, limdc at tt over 20 samples puts the knee at 1.215 to 1.270 V at -40 C (sigma 15.2 mV) and 1.200 to 1.280 V at 85 C (21.9 mV), with at most 0.123 and 0.597 uA at 1.20 V and at least 2.27 and 1.98 mA at 1.30 V.
- **Repeated banks saturated at 85 C.** At a quarter of the current density the unit HBTs' Vbe fell to about 0.4 V at 85 C, below the mirror's Vsg plus a saturation margin, so the unit bank saturated and the limiter drew 19 uA at 1.20 V at tt and 111 uA at ff_hot. The bases now sit on a tap at 0.82 of sense (r_top, r_bottom), which leaves each HBT about 0.45 V of Vce.
- **Trip point moved with the resistor corners.** With rppd in R1 against the temperature slope, the knee spread by 66 mV between ss and ff at 25 C (44 mV of it from rppd against rhigh). Every resistor is rhigh now, R2/R1 is set where the cell's output is flat over -40 to 85 C, and the tap scales that output to the window. The knee lies between 1.243 and 1.255 V at tt, ss_cold and ff_hot, each at -40, 25 and 85 C.
- **Loop phase past -360 degrees.** The tap's 3.6 MOhm source resistance and 0.5 pF of bases put a pole near 90 kHz into the loop, and the stab bench read the phase through -360 degrees with the gain still near 10 (margin -311 degrees at tt). c_tap (1.4 pF) across r_top makes the divider follow sense at every frequency. Over the three shunt currents and both loads the stab bench now reads a worst margin of 59.2 degrees at tt (0.35 mA, 10 pF), 63.4 at ss_cold (0.35 mA, 10 pF) and 49.9 at ff_hot (the knee current with 200 pF).

Rebuilt limiter, not in the design
----------------------------------

A limiter rebuilt for matching and speed was run on the schematic, and the notes below record it. It met the window, the knee at 3 sigma, the rise and the phase margin at every corner, but it lets the +5 dBm cold start overshoot to 1.358, 1.620 and 1.458 V (clamp, tt, ss_cold, ff_hot), where the first cut holds 1.199, 1.172 and 1.176 V with the thick-oxide rectifier, and it held the rail down at ss_cold in the settle bench. clamp is a row of the specification that the first cut meets, so the first cut stays in the design and the rebuilt limiter's rows stand in the pending list with the first cut's figures. The rebuilt limiter keeps the first cut's loop: a self-referenced HBT Brokaw cell on a tap of sense, a PMOS mirror, one inverting gain stage (mp_gain, mn_gain) and the NMOS shunt on vrail, whose source has a port of its own. vref plays no part in it, and the cell's tail returns to vss, not to the shunt's source.

- **Cell.** Eight unit HBTs of one emitter and 24 ratio HBTs of ten emitters, each a separate npn13G2 instance, give an emitter ratio of 30. R1 is 0.55 MOhm and R2 1.6 MOhm, and the bases sit at 0.865 of sense (r_top 1.28 MOhm, r_bottom 8.2 MOhm, c_tap 1.4 pF). The cell carries about 150 nA a side at the trip point, and the limiter draws 0.39 uA at 1.20 V at tt.
- **Self-heating.** Every HBT has selft = 0. At these currents the thermal node's time constant is about 5 ns and its rise about 0.3 mK, so the model leaves it out and saves a node in each of the 32 devices.
- **Mirror.** 8u/4u PMOS in two fingers each, with 0.36 MOhm of rhigh in each source (55 mV), drawn ABBA between two dummies whose terminals all sit on sense.
- **Compensation.** c_track (c1 to sense) and c_miller (c1 to the gate) are both 150 fF, so c1 follows a rising rail and the gain stage stays off during a cold start. c_tail (0.49 pF from the tail to vss) turns a fast rise into an early trip that lets go within R2 c_tail (0.8 us). Its rate term also gives the loop its phase at the knee on 200 pF, which the repaired limiter took from a path between the rail and the gain stage.

For a layout the 32 HBTs were to form one common-centroid array of four rows of eight. The unit devices sit at the second, fourth, fifth and seventh places of the two middle rows, each centred in a cell of the ratio devices' pitch:

::

    R R R R R R R R
    R U R U U R U R
    R U R U U R U R
    R R R R R R R R

The rebuilt limiter holds 32 HBTs, 7 MOS (two of them dummies), 6 rhigh resistors and 4 cap_cmim.

Figures of the rebuilt limiter on the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Current at 1.00 V, at 1.20 V and at 1.30 V; 10 uA knee
     - 0.279 uA, 0.387 uA, 2176 uA, 1.245 V (tt); 0.151 uA, 0.225 uA, 1874 uA, 1.235 V (ss_cold); 0.525 uA, 0.705 uA, 2418 uA, 1.2585 V (ff_hot)
     - limdc, no mismatch
   * - Knee under mismatch, mean, sigma and mean plus and minus 3 sigma
     - 1.2325 V, 8.03 mV, 1.2084 to 1.2566 V (-40 C); 1.2556 V, 12.28 mV, 1.2188 to 1.2925 V (85 C)
     - limdc, tt, 20 samples at each temperature
   * - Current at 1.20 V and at 1.30 V under mismatch
     - at most 0.518 uA, at least 1975 uA
     - the same 40 samples
   * - Phase margin
     - 48.7 degrees (ff_hot, 200 pF, 1.6 mA), 52.2 to 56.6 degrees at the other corners and loads
     - stab, three corners, 10 and 200 pF
   * - +5 dBm cold start and pattern into 200 pF: highest rail
     - 1.3582 V at 1.39 us (tt), 1.6200 V at 1.68 us (ss_cold), both in the cold start; 1.4581 V at 6.57 us (ff_hot), at the carrier's return after the first gap
     - clamp, three corners
   * - The same run: rail over the last 0.5 us of the cold start
     - 1.2996 V (tt), 1.5007 V (ss_cold), 1.2783 V (ff_hot)
     - clamp, three corners
   * - The same run: lowest rail in the +5 dBm gaps
     - 0.974 V (tt), 0.876 V (ss_cold), 0.983 V (ff_hot)
     - clamp, three corners
   * - +5 dBm cold start into 10 pF
     - no figure at any corner: the highest rail falls in the run's last 0.5 us (1.2102, 1.3202 and 1.2751 V at tt, ss_cold and ff_hot)
     - clamp, storage_pf = 10, three corners
   * - Run time of the clamp bench
     - 629 s wall for the 13.5 us run, with its two shorter modes and up to six other simulations on the eight cores
     - clamp, tt
   * - Rail 2 us after a 3 dB step of the carrier, from its settled value, 10 pF
     - 2.95 mV at -8 dBm (settled at 1.2479 V, 54 mV of overshoot), 1.33 mV at +5 dBm (settled at 1.2484 V), tt; 1.73 and 0.50 mV at ff_hot; at ss_cold the rail was held at 0.618 V (-8 dBm) and 0.810 V (+5 dBm), below
     - settle, three corners, both powers
   * - Largest shunt current, 10 ns mean, while the rail rises through 0.5 to 1.15 V into 200 pF
     - 0.0006 uA at -12 dBm (10.3 us), 0.0089 uA at -8 dBm (3.3 us) at tt; at most 0.0017 uA at ss_cold and 0.056 uA at ff_hot
     - rise, three corners
   * - Quiescent current at 1.2 V
     - 1.160 uA in all, 0.386 uA of it in the rectifier and limiter
     - iq, tt

What is not met yet, and why:

- **Slew at c1.** The cell's differential current is small. A few tens of millivolts above the trip point it is some tens of nanoamperes, because the tail current grows only by the step over R2. By our estimate c1 has to move some 0.4 V against c_track and c_miller before the shunt conducts milliamperes, which takes about a microsecond. The +5 dBm cold start into 200 pF rises at about 1 V/us, near the rate where c_tail trips the cell, so the rail overshoots before the loop catches it, and in a gap at +5 dBm about 1 mA leaves 200 pF at 5 V/us until c1 has moved back.
- **Early trip into 10 pF.** The same rate term trips the cell during the +5 dBm cold start into 10 pF, and the shunt then holds the rail near 1.2 V while the rectifier's current rises.
- **Hold-down at ss_cold.** In the settle bench at ss_cold the rail, preset at 1.24 V, stood at 0.580 V before the step and at 0.618 V to the end of the 8 us run with 44 uA in the shunt at -8 dBm, and at 0.757 and 0.810 V with 300 uA at +5 dBm. Neither the clamp bench's cold start nor rise showed it at ss_cold, and the settle bench starts from an operating point at 1.24 V, just above the knee there (1.235 V). The inner nodes were not saved in that run. At that rail the tap sits near 0.53 V, where the cell is nearly off, so the likely cause is that nothing pulls c1 back to sense and the gain stage keeps the shunt on. The settle bench now refuses a rail that settles below 1.15 V. A weak path from sense to c1 that the cell overrides is the next thing to try. In one scratch run (a copy of that settle run with 30 MOhm of rhigh from sense to c1) the rail was no longer held down, but it stood at 1.488 V before the step and was still falling through 1.358 V at the end, with 24 uA in the shunt, and the scratch DC deck put the knee 45 mV higher (1.290 V at tt), because c1 sits about 0.5 V below sense at the knee. It is not in the design.
- **Settling.** At +5 dBm the rail settles within 2 mV, but at -8 dBm it still stands 2.95 mV above its final value 2 us after the step. The shunt carries only 27 uA there, where the loop is slowest.

Arrangements tried on the way, in scratch decks at tt unless a corner is named. The DC deck swept the limiter alone as limdc does, and the mismatch runs drew 20 seeds at each temperature. Three quick proxies stood in for the RF benches: a ramp of the rail through 20 Ohm at 0.15, 1 and 10 V/us (largest shunt current below 1.15 V), a step of a current source on the rail from 60 to 120 uA and from 0.6 to 1.2 mA with 10 and 200 pF (distance from the final rail 2 us after the step), and a 1.2 mA source into 200 pF from 0 V with a 2 us gap (highest rail, lowest rail in the gap).

- **8 unit and 16 ratio HBTs (ratio 20).** Knee sigma 10.4 mV at -40 C and 14.2 mV at 85 C, with 3 sigma reaching 1.192 V at 85 C. With the MOS, the resistors or the HBTs alone drawn, the 85 C sigma was 2.1, 3.3 and 13.0 mV, so the HBT count sets it.
- **8 unit and 24 or 32 ratio HBTs (ratio 30 or 40).** Sigma 8.2 and 7.4 mV at -40 C and 11.3 and 11.2 mV at 85 C. Eight more ratio devices gained nothing measurable at 85 C, where the unit bank carries most of the variance, so 24 were kept.
- **HBT count against run time.** 0.4 us of the clamp bench's 10 pF mode took 13.9 s of CPU with the first cut's two HBTs, 17.7 s with 24 and 20.2 s with 40 (selft = 0 on the new banks).
- **Tap raised to 0.87 with a 4u/4u mirror and 0.5 MOhm in each source.** At 85 C the ratio bank's collector sat 0.30 V below its base and the bank saturated, so the knee fell to 1.198 V (tt, 85 C) and 1.153 V (ss_cold, 85 C). An 8u/4u mirror with 55 mV of degeneration keeps the collectors up.
- **First cut's compensation (24 fF each for c_miller and c_track) on the new cell.** Phase margin at the knee on 200 pF of -12.4, -18.8 and -5.8 degrees (stab, tt, ss_cold, ff_hot).
- **c_miller of 0.6 pF.** Stab at least 50.7 degrees, but c1 lagged a rising rail through the Miller capacitor. rise at -8 dBm read 31.5 uA, clamp peaked at 1.344 V at the carrier's return at +5 dBm with 0.848 V in the gap, and in the settle bench the rail stood at 1.50 V before the step and peaked at 1.73 V at -8 dBm (clamp, rise and settle at tt, schematic).
- **c_miller and c_track of 0.6 pF each.** Stab at least 46.8 degrees and at most 0.38 uA on the slow ramp, but the step proxy stood 54 to 131 mV from its final rail 2 us after the step.
- **A PMOS diode clamping c1 against windup.** It loaded c1 near the trip point and moved the knee to 1.35 to 1.40 V.
- **The shunt driven as a mirror from an NMOS diode on the gate.** The mirror's ratio cannot make up for the cell's small current, so the limiter drew only 145 to 942 uA at 1.30 V, and the knee's margin read -3 to -27 degrees.
- **c1 held to sense by c_track with a resistor to a zero, and a resistor from the gate to vss.** No shunt current on any ramp, but the shunt did not reach 0.5 mA within 3 us of the rail reaching 1.32 V, and the margin read -45 to 54 degrees.
- **A capacitor from sense to the gate (96 to 294 fF).** The knee's margin on 200 pF read -14 to 12 degrees, and in the gap proxy the lowest rail rose only from 0.50 to 0.51 V.
- **c_tail.** With 24 fF for c_miller and c_track and 150 to 300 fF on the tail, the step proxy settled within 1.5 to 7 mV, but the margin fell to 22 to 46 degrees. The margin rises with c_miller and c_tail, and the rise shunt and the step's settling grow with c_miller, so 150 fF for c_miller and c_track with 0.49 pF on the tail is the balance we found. 0.86 pF on the tail cut the proxy's cold-start peak from 1.42 to 1.21 V but held the rail near 1.06 V after the carrier's return, and the margin fell to 37.9 degrees.
- **Cell current raised by 1.4.** R1, R2 and the mirror's resistors scaled down by 1.4 cut the step proxy's error at tt from 12 to 6 mV (60 to 120 uA, 10 pF) and raised the current at 1.20 V from 0.31 to 0.39 uA. This is the rebuilt cell.
- **Cell current raised by a further 1.25.** The step proxy's error halved again (2.6 mV), but the knee's margin on 200 pF fell to 42.3 degrees at ff_hot, and to 43.8 degrees with c_tail scaled up with it (stab). It is not in the design.
- **Shunt of 8 um.** The cold-start proxy's peak fell from 1.41 to 1.35 V at tt, but at ss_cold the rail sat at 0.92 V after the carrier's return. It is not in the design.

Two of the new benches misread at first, and both are fixed:

- **Rise read the integration's ringing.** The first rise bench took the largest instantaneous current in the shunt's ammeter. At -12 dBm it read 24.0 uA, but the current alternated by plus and minus 23.7 uA from step to step about a mean of 4 pA, with the gate at 1 mV. The trapezoidal method rings on the current of a node held by capacitors, and the carrier's displacement current adds to it. The deck now writes the shunt's charge on a 2 ns grid, and heron_wake.rise takes the largest mean over 10 ns windows, which read 0.0006 and 0.0089 uA where the first bench read 24.0 and 1.64 uA (tt).
- **Settle stepped from an unsettled rail.** The first settle bench held the lower power for 2 us from a rail preset at 1.24 V. The carrier's start pushed the rail to 1.39 V, so the step began while the limiter was still pulling it down, and the last microsecond moved by 1.6 mV (tt, -8 dBm). The lower power is now held 4 us, after which the rail stands within 9 mV of its settled value.

Demodulator
-----------

- **Stand-in rectifier oscillated.** A cross-coupled stand-in for the rectifier oscillated with the board inductors once the rail was forced, so data never went low. The demodulator was developed on a diode stand-in until the real core existed.
- **Two-pair slicer lost its gain.** A slicer of two differential pairs (env against pk, env against off) lost gain once the pk to off span passed about 70 mV, which gave 6.4 mV of offset sigma. thr is now the capacitive mean of pk and off, compared with env on one pair.
- **thr pulled by gate leakage.** thr settled 190 mV off the mean at ss_cold, because the input device's 0.35 to 2.3 pA of gate leakage outweighed a PMOS diode-stack anchor. thr is now anchored to off by a small bounded current.
- **Anchor leaked at ff_hot.** A thin-oxide anchor drew 1 nA of its own leakage at ff_hot and pulled thr down 45 mV, which gave bit errors. The anchor and its reference are thick-oxide NMOS.
- **Peak store drooped.** pk fell 20 mV/us because narrow, long mirror sinks ran at 4 to 5 times their W/L ratio. The sink is now 0.3u/20u on 1.35 pF, about 5 mV/us.
- **Slow at ss_cold.** On the bias's 26 nA at ss_cold, env fell too slowly (34 mV of margin) and the comparator took 204 ns. The env sink was doubled, the diodes shrunk and the tail raised to 100 nA.
- **Lean spread over corners.** A lean built into the replica levels spread from -1 to 23 mV over corners. The lean is now in the comparator's input pair (2:1 widths), 15 to 28 mV.
- **Slicing level drifted onto off under a long carrier.** thr was the capacitive mean of the peak store and the off replica, held at DC only by a picoampere anchor to off. A long carrier let the anchor pull thr down to off while pk stayed on, and when the carrier stopped pk's fall dragged thr below off through the mean capacitor. In the demod_stop bench at tt, started from that state (thr at 0.120 V, pk at 0.490 V), data fell 423 ns after the stop, came back high 38 us later and stayed high to the end of the run. A 2 ms run from the same state, with the carrier stopping after 1 us, held data high from 23 us to 408 us, with thr down to 90 mV below off. thr is now the store of a half-scale doubler of its own (2.1 fF from each pin into 4.7 fF), held at DC by its diodes against a 6 nA sink, so its level under carrier does not depend on how long the carrier lasts. The peak store's capacitors, the anchor and the replica were removed.
- **Data high with no carrier under mismatch.** With thr anchored to off, only the comparator's lean kept data low at idle. In demod_idle at tt over 20 samples, thr less env ran from -29.6 to 13.8 mV (sigma 10.4 mV), and one sample held data high. The half-scale detector's clamps and diodes run at about half the envelope's current density on 5 um channels, so thr idles on a floor above env: 78.5, 55.7 and 106.0 mV at tt, ss_cold and ff_hot (demod_idle on the schematic, one `signoff sim` run at each corner on 69dbd32). Over 20 dies at tt it lies at 68.9 to 84.5 mV at 25 C (sigma 4.0 mV), 48.5 to 63.3 mV at -40 C (sigma 4.2 mV) and 90.7 to 106.8 mV at 85 C (sigma 4.4 mV), all with data low (demod_idle on the schematic, `signoff sim` with 20 samples on 69dbd32, the row's own draw at -40 and 85 C and the same draw at 25 C). After a carrier, thr decays only onto this floor. In demod_stop, started with thr at 0.32 V, data fell 89.4, 164.4 and 43.7 ns after the carrier stopped and stayed low for the 60 us that thr took to reach its floor of 161, 167 and 209 mV (demod_stop on the schematic, tt, ss_cold and ff_hot, one `signoff sim` run at each corner on 69dbd32, every time step written). The CI run of 4a042e6, which still wrote a 10 ns grid, read 164.7 ns at ss_cold. The floor is smallest cold, so demod_idle_mismatch draws its samples at -40 and 85 C.
- **Fall too slow for the chip hold window.** Data must hold each chip's level from 0.3 of the chip on. At ss_cold, env of the first cut took 0.43 us to pull data low after the carrier stopped. The env sink is doubled to 88 nA and the input pair shortened to L = 1 um, which took the fall after a carrier stop to 0.20 us at ss_cold.
- **Operating point lost in demod_idle at ss_cold.** gmin and source stepping failed and ngspice started the run from its transient fallback, so thr still rose from 102.2 mV at 5 us to 110.4 mV at 40 us, and idle_gap, read from 10 us, gave 49.5 mV (demod_idle on the schematic, ss_cold). The deck now sets rshunt to 1 TOhm, as the RF decks do. Dynamic gmin stepping then converges, and thr stays at 111.2 mV for the whole run with a gap of 55.7 mV (demod_idle on the schematic, ss_cold, `signoff sim` on 69dbd32). demod_idle gives no figure when thr's mean moves by more than 1 mV between the run's last two 5 us windows.
- **Short glitches lost in the demodulator benches.** demod_idle and demod_stop wrote their waveforms on 20 and 10 ns grids, which loses a glitch between two grid points, as the wake deck once did (Short pgood drops lost, under Whole circuit). Both now write every time step. The decoder never read 0.95 to 1.3 of a chip either, so a 350 ns glitch across the boundary of two equal chips, where no carrier edge moves data, decoded clean. Each run of equal chips is now read as one window, at every time step from 0.3 chip after the carrier edge that starts it to the edge that ends it, and a glitch anywhere in the window voids every chip of the run. Such a glitch is a test case (two bit errors). The demod bench of the review checks still writes a 10 ns grid.
- **Comparator slow at ss_cold.** With env and thr driven directly, the 100 nA tail took 220 ns at 20 mV of overdrive at ss_cold (225 ns with the first cut's 3 um pair). A 150 nA tail takes 175 ns, and the demodulator now draws 0.323 uA in the iq bench at tt (0.264 uA before, 0.35 uA in the plan). The lean is 19.4, 15.3 and 23.5 mV at tt, ss_cold and ff_hot.
- **Comparator offset over budget (not fixed).** The same direct drive over 20 mismatch samples at tt put the lean between 13.3 and 27.3 mV, 11.0 mV at 3 sigma against the plan's 10 mV, with at most 144 ns of delay at 20 mV of overdrive. The 1 um input pair explains only about 1.9 mV of the 3.66 mV sigma, and the rest comes mostly from the 2u/4u load mirror, whose area would have to grow about four times. It stands in the pending list.

Crossings
---------

`make crossings` runs each block's shortest bench once, outside CI: start, trim, limdc, demod, demod_stop and demod_idle at ff_hot_low (ff, 85 C, 0.85 V where a bench forces the rail), ff_passive_wcs (ff MOS with wcs resistors, capacitors and HBTs, 85 C) and ss_passive_bcs (ss MOS with bcs passives, -40 C), and stab, clamp and sens at the two passive crossings, since those benches never force the rail. It ran on the thick-oxide rectifier with the first cut's limiter: the first group on 052173e, the second on the netlists of c276e92 (selft = 0 on the limiter's HBTs), each with `-j 2` in place of the target's `-j 8` beside other runs, and stab once more on the deck of c5ccc82 (below).

- Met at every crossing: trim (code 7, rise_v 0.9444 to 0.9468 V, hysteresis 72.6 to 75.2 mV), start (at most 1.17 us, bias at least 38.9 nA), demod_stop and demod_stop_carrier (0 us; thr at least 127 mV after the carrier stops), demod_idle (0 us; thr at least 61.6 mV above the envelope) and demod (0 bit errors, margin at least 228 mV).
- The limiter's DC window holds at the crossings without mismatch: 0.68, 0.22 and 0.03 uA at 1.20 V and 2.32, 2.13 and 1.86 mA at 1.30 V (ff_hot_low, ff_passive_wcs, ss_passive_bcs), with its 10 uA knee at 1.219, 1.263 and 1.210 V.
- clamp and the stress rows are met at the two passive crossings: the highest rail is 1.2217 and 1.1554 V (ff_passive_wcs, ss_passive_bcs), thin-oxide gates at most 1.379 V and drain-source at most 1.250 V in every mode, and thick-oxide at most 3.062 V.
- Missed as at the sign-off corners, and pending there: clamp_cold_settle (1.042 and 1.052 V), clamp_gap (0.842 and 0.829 V), and clamp_fast has no figure, since the 10 pF cold start is still rising in the run's last 0.5 us.
- sens reads -13.639 dBm at ff_passive_wcs (pins 68.0 kOhm and 39.8 fF) and gives no figure at ss_passive_bcs, where the level at -13 dBm, the deck's first, was still far from settling. Its levels start where the kept rectifier crosses 1.0 V at the sign-off corners; at ss_passive_bcs the crossing lies above -13 dBm or close to it, and no run with higher levels was made.
- stab first read 57.8 degrees at ss_passive_bcs with 10 pF, though its operating point at the knee's 22 uA had failed every stepping method and kept sense at 0.38 V with the rail at 2.20 V; with 200 pF the same point put the rail at 1.093 V. stab.py took the loop without looking at the point. It now refuses a point whose rail lies outside 1.1 to 1.4 V or whose sense sits more than 1 mV from the rail, and the deck goes straight to gmin stepping (noopiter), which finds the knee there. stab then reads at least 56.2 degrees at ss_passive_bcs and 62.3 degrees at ff_passive_wcs over all three currents and both loads, and the sign-off corners read as before (`signoff sim` on c5ccc82, schematic).

Layout
------

layout/rectifier_core.tcl draws the core in Magic (`make layout`): the rectifier's two halves at the top, an NWell band on vrail below them, then the limiter's shunt, gain stage and small capacitors, its mirror, the HBT pair and c_bypass, and its three resistors at the bottom.

- **Floorplan.** The two halves are mirror images about the differential axis. Each pin has a Metal5 plane under the bottom plates of its coupling capacitor and of the other half's two gate capacitors, so the p half's devices sit beside the rf_n pin and the n half's beside rf_p. xp and xn cross the axis once each on TopMetal1, one track apart.
- **Rails up the axis.** The limiter's vrail and vss reach the rectifier's tracks on the axis, so the two pins see mirror-image metal. In the extraction (`signoff extract` on b5c69b9) rf_p has 8.18 fF to vss and 0.30 fF to vrail, and rf_n 8.19 and 0.30 fF. Neither pin couples to a limiter node (0.46 and 0.75 fF before). The pins differ only in their own coupling nets, 2.73 fF on xp against 3.23 fF on xn, where the two TopMetal1 tracks cross the planes at different heights.
- **Shunt.** mn_shunt lies across the axis, turned so that its drain faces up and its source down. Its drain rises on Metal4 and Metal5 in parallel, 3.6 um wide, to the vrail track, and its source goes down to a port of its own (shunt), which heron_wake ties to vss. Each change of layer on that path has a row of eight or more cuts (16 where Metal4 and Metal5 meet the tracks), against the kit's 0.4 mA a cut and 2 mA/um (sg13g2_tech.lef). By hand, with the kit's 20 Ohm a cut and 0.103 Ohm/sq, the path from the vrail track through the shunt to its port has about 5.3 Ohm on the drain side (1.25 Ohm in the top cuts, 0.28 Ohm of riser, 1.25 Ohm in the bottom cuts and 2.5 Ohm in the single row of eight Via2 on the drain strip) and about 3.4 Ohm on the source side, 20 mV at the 2.32 mA that the limiter draws at 1.30 V at ff_hot. Capacitance-only extraction cannot show this drop. It lies in series with the shunt alone: sense is a port of its own, and the Brokaw cell has its own ground, so the trip point does not move with the shunt's current. In the first drawing r_tail's foot landed on the shunt's riser, 8 Ohm of 0.4 um Metal4 with a single Via3, which would have shifted the clamp by 27 to 64 mV at 1.6 to 2.3 mA.
- **Brokaw ground.** r_tail's foot has a Metal2 line of its own up the core's right side, along under the band and up the axis to the vss track beside the pin. The gain stage's source and the shunt's ring reach the same track on Metal3 up the axis from the other side.
- **NWell band.** An NWell strip tied to vrail, 2.4 um high across the core, lies between the rectifier's feedforward wells and the limiter. The wells swing 0.36 V below vss at the sensitivity point and 0.93 V during the +5 dBm cold start (well and clamp benches, schematic), and the thick-oxide PMOS drains rise 0.885 V above their well at +5 dBm, so the band collects what they inject before it reaches the HBTs, which sit 30 um further down. The feedforward wells stay at 6.32 by 2.40 um with their guard rings. The smallest well that the rules allow for a 0.3u/4u device is about 5.5 by 0.9 um, which is not drawn yet.
- **Wells' capacitance in the extraction.** Magic's capacitance extraction carries no NWell junction. Without the 14.9 fF of each feedforward well the pins' capacitance falls far below the 38 fF that the board network is designed for, and the core alone reached only 0.43 V with -13 dBm (core_rail, extracted, tt, 1 us). The schematic with its well loads removed gave 0.41 V in the same run, against 1.01 V with them. The extracted netlist that signoff simulates is therefore Magic's extraction with one capacitor for each well load of the schematic (heron_wake/wells.py, written by `make layout`), and core_rail reads 1.100, 1.092 and 1.114 V on it (tt, ss_cold, ff_hot, `signoff run` on b5c69b9). The well diodes' conduction is not added, since it is below 0.01 uA at the sensitivity point.
- **Mirror.** mp_diode and mp_mirror sit side by side in one well with a dummy at each end, every terminal of the dummies on sense, and the schematic carries the dummies too. A mirror drawn ABBA needs two fingers a device, which the 1u/4u devices of the first cut's limiter do not have.
- **HBT pair.** q_ptat (the kit's eight-emitter PCell) lies above q_unit, which is centred under its emitters. The limiter's mismatch comes from the kit's one area error for each of these two instances, which no drawing removes, so the pair is not a common-centroid array. The rebuilt limiter's 32 HBTs were drawn once as one (eight rows of a unit device and three ratio devices, the units alternating about the centre) and passed DRC and LVS on its schematic. That drawing is not in the design.
- **Guard ring against the gate.** With only the top gate contact, the ring moved in and its pSD broke pSD.j at the NMOS gates and pSD.i at the PMOS. Every device keeps both gate contacts, and the spare ones are lengthened for Metal2's minimum area.
- **Ties on a thin ring.** A via straight onto the 0.16 um ring metal failed V1.c, so each tie has its own Metal1 pad.
- **Limiter resistors.** Magic's rhigh and rppd generators with `snake 1` and `bar 0` drew 10 and 4 segments whose last terminal broke Rppd.a, Rppd.b, Rppd.e, Sal.e and pSD.n at one place in each resistor, and left the rhigh markers out. The layout script now has the kit's KLayout PCells draw the three resistors (w 0.5 um, l and bends as in the schematic) into a GDS that Magic reads unchanged, and they pass the deck. They take most of the core's area: the tail resistor alone is 68 by 60 um.
- **mn_gain.** At w = 0.15 um the generator's source and drain contacts came within M1.b of its gate straps and missed Metal1's minimum area. mn_gain has no guard ring and no vias on its contacts, and the script lengthens their Metal1 out to its own vias.
- **Checks.** `signoff run signoff/rectifier_core.toml` on b5c69b9 passes DRC (density rules run only on a finished tile), LVS, extraction and core_rail, and the core measures 13,552 um2, against 12,062 um2 before. heron_wake/rules.py puts every N+ area outside a well within 12.70 um of a substrate tie (LU.b, 20 um) and finds the closest space beside a wide line at 0.255 um on Metal2, against 0.24 um.

Whole circuit
-------------

- **Sign-off on the thick-oxide rectifier.** The `.ci/run` of f0e2c47, in a clean clone with the shared documents beside it and an empty HOME, took 95.4 minutes wall and ended SIGNOFF FAIL for heron_wake and SIGNOFF PASS for rectifier_core. Every failed row but one was on the pending list. limiter_rise_shunt, which earlier runs at tt alone had met, drew 23.2 uA at -8 dBm at ff_hot, and at ss_cold the rail at -12 dBm stopped at 1.07 V within the 20 us run, so rise gave no figure there. It is now pending with those figures. The `.ci/run` of 419058a, which differs from f0e2c47 in signoff/pending alone, took 92.7 minutes wall, gave the same values for every row, caught both planted faults, and ended SIGNOFF OPEN for heron_wake and SIGNOFF PASS for rectifier_core. The README's results table and bench times come from the run of f0e2c47.
- **Wake run far too slow.** With gear at reltol 1e-4, the first microsecond of the whole circuit took 192 s of CPU (39,280 accepted and 20,757 rejected steps), and power_good with its 152 rhigh units carried over half of the load time. The wake bench now integrates with the trapezoidal method at reltol 1e-3 and steps of at most 70 ps, which took no rejected step and kept the charging rail within 2% of the gear result, and the rhigh runs between power_good's taps are single instances whose lengths carry the inner heads (the tap ratios moved by less than 0.002% in a DC check at 25 C).
- **Decoder blind to glitches.** The Manchester decoder read data at one instant a chip, so data that chattered high for 300 ns inside every off chip still decoded as 10110010 with no error. A chip now needs its level at every time step from 0.3 to 0.95 of its length, which leaves room for the comparator's 200 ns, and the chattering waveform is a test case (eight bit errors).
- **Short pgood drops lost.** The wake deck wrote its waveforms on a 10 ns grid, so a 6 ns drop of pgood could fall between two points and read as 0 us low. The deck now writes every time step, and a 6 ns drop is a test case.
- **No check once the carrier stops.** The pattern ended with the carrier on, so a slicing level that crossed the off level after the carrier stopped would have driven data high unseen. The carrier now stops after the pattern's last chip, the run goes on until pgood falls, and data's high time from 200 ns after the carrier's last edge until then is held to 0 by a row of our own (wake_data_off). With the half-scale demodulator and the first cut's limiter, the wake bench read 0 bit errors, pgood never low during the pattern and data never high after the carrier stopped at tt, ss_cold and ff_hot; pgood fell 7.2, 8.2 and 5.3 us after the carrier's last edge, and the lowest rail during the pattern was 1.105, 1.106 and 1.040 V. Each run took about 36 CPU-minutes with the three on the machine.
- **iq without the logic.** The iq bench placed the four blocks alone, so the trim logic's output stages, the test-pin pull-downs and the output loads were not counted. It now runs heron_wake with the trim logic from a rail ramped up from 0 V, which starts the bias and the latches as in use, reads the total from 150 to 200 us, and prints no figure when that differs from the 100 to 150 us average by more than 1%. A second copy of the blocks, each on its own ammeter, gives the split. At tt the total read 0.902 uA (core 0.174, bias 0.195, power_good 0.252, demodulator 0.278, and 0.004 uA for the rest), on the limiter and demodulator netlists of that hour.
- **Wake run time, profiled.** Two microseconds of the wake deck at tt took 90 s of CPU, of which 81 s was device loading. Every step sits on the 70 ps limit and takes 3.4 Newton iterations, and each of the 193 PSP transistors costs about 4 us an iteration, so the count of transistors sets the time. power_good holds 93 of them (75 in the tap and hysteresis switches, which do not switch during a wake) and the trim logic's ten output buffers held 40. The other candidates gained little. KLU, the solver, cut factoring from about 2.4 to 2.1 s a microsecond out of some 45 s. vntol 1e-5 and reltol 3e-3 each removed under 2% of the iterations. The XSPICE bridges and Icarus cost about 4%, and the 25 storage units add 25 of 960 equations. Steps of up to 100 ps took 16% less time but put the rail 1.9 to 2.9% below a gear run at reltol 1e-4, outside the deck's 2%, while 70 ps stayed within 0.5% of it over the first 4.9 us, so the step limit is kept. The trim logic now drives through inverters with the bridge inverted, which removes 20 transistors.
