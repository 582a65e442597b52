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
- **Timestep too small at the untrimmed edge.** One mismatch sample (tt, -40 C, sample 10) stalled gear at the untrimmed rising edge with a 1e-18 s step, so the first full sign-off run had a trim run with no value. Backward Euler (gear with maxord=1) stepped through it when set for the last analysis alone, but made ngspice abort on a bad free when set before the search. The trim bench now integrates with the trapezoidal method, which gave that sample the backward Euler run's code and thresholds within 0.04 mV, and all 40 mismatch samples at -40 and 85 C then ran.
- **Threshold read high on a fast ramp.** At 1 mV/us the comparator's delay placed the rising threshold about 3 mV high at ss_cold. The trim bench ramps at 0.5 mV/us through the windows where the thresholds can lie.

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
- **Limiter trips late on a slow ramp (not fixed).** The 20 nA Brokaw cell and its 17 MOhm tail take some 30 us to follow the rail, so the trip point rises by about 30 mV on a ramp of 1 mV/us. The clamp bench switches +5 dBm on within 20 ns, where the cell trips early instead, so no row sees it. A faster cell costs quiescent current, and it stands in the pending list.
- **Step too coarse.** A 30 ps step lost 23 mV of rail. sens and pce use 20 ps steps, 7 mV from a 5 ps run.
- **pce run too long.** Gear at 20 ps steps took 24 minutes a run at tt with three other runs on the machine (30 minutes in the sign-off run). pce now integrates with the trapezoidal method at 40 ps steps, which took 14.1 minutes in the same conditions. On the first cut's netlists at tt it gave a peak PCE of 73.83% against 73.65% and a range of 7.29 dB against 7.31 dB. In a 0.8 us run near a 1.3 V rail, against a 5 ps gear run, it came within 3.2 mV of rail and 0.9% of pin power, where gear at 20 ps came within 2.1 mV and 0.03%. sens keeps gear at 20 ps. Only tt was compared.
- **Limiter lags a rising rail under a steady carrier (not fixed).** pce reads each 0.25 dB level 0.5 us after its step, while the limiter takes tens of microseconds to settle. In scratch runs at tt on the first cut's netlists, each level from -13.0 to -12.0 dBm was started from its settled rail in the pce run (1.18 to 1.22 V) with the limiter at its DC state for that rail, and held 6 us. The rail rose to 1.213 V at -13.0 dBm, 1.253 V at -12.75 dBm and 1.322 and 1.345 V at -12.25 and -12.0 dBm, while the limiter drew at most 0.96 uA, where its DC sweep gives about 2 mA at 1.30 V. The cell does not follow a rail that rises by tens of millivolts, so the upper 80% crossing of pce is set by the limiter's response rather than its static window, and the levels were not held long enough to give a settled range. It stands in the pending list.

Demodulator
-----------

- **Stand-in rectifier oscillated.** A cross-coupled stand-in for the rectifier oscillated with the board inductors once the rail was forced, so data never went low. The demodulator was developed on a diode stand-in until the real core existed.
- **Two-pair slicer lost its gain.** A slicer of two differential pairs (env against pk, env against off) lost gain once the pk to off span passed about 70 mV, which gave 6.4 mV of offset sigma. thr is now the capacitive mean of pk and off, compared with env on one pair.
- **thr pulled by gate leakage.** thr settled 190 mV off the mean at ss_cold, because the input device's 0.35 to 2.3 pA of gate leakage outweighed a PMOS diode-stack anchor. thr is now anchored to off by a small bounded current.
- **Anchor leaked at ff_hot.** A thin-oxide anchor drew 1 nA of its own leakage at ff_hot and pulled thr down 45 mV, which gave bit errors. The anchor and its reference are thick-oxide NMOS.
- **Peak store drooped.** pk fell 20 mV/us because narrow, long mirror sinks ran at 4 to 5 times their W/L ratio. The sink is now 0.3u/20u on 1.35 pF, about 5 mV/us.
- **Slow at ss_cold.** On the bias's 26 nA at ss_cold, env fell too slowly (34 mV of margin) and the comparator took 204 ns. The env sink was doubled, the diodes shrunk and the tail raised to 100 nA.
- **Lean spread over corners.** A lean built into the replica levels spread from -1 to 23 mV over corners. The lean is now in the comparator's input pair (2:1 widths), 15 to 28 mV.

Whole circuit
-------------

- **Wake run far too slow.** With gear at reltol 1e-4, the first microsecond of the whole circuit took 192 s of CPU (39,280 accepted and 20,757 rejected steps), and power_good with its 152 rhigh units carried over half of the load time. The wake bench now integrates with the trapezoidal method at reltol 1e-3 and steps of at most 70 ps, which took no rejected step and kept the charging rail within 2% of the gear result, and the rhigh runs between power_good's taps are single instances whose lengths carry the inner heads (the tap ratios moved by less than 0.002% in a DC check at 25 C).
