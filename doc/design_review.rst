Design review
=============

The plan was reviewed before any circuit existed, from the requirements and the plan alone, along three lines: ordinary operation, limits and mode changes, and the budgets. Each finding below is a case worked through the plan that fails, with the fix that is now part of the architecture and the run that must show it. A test marked open does not exist in the project yet and stands in the pending list. The rows of bench/review.toml are our own bars for the review's checks, and `make checks` runs them outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - 25 us of steady carrier before the pattern leave a slicer built from the envelope sitting on the on level, so the first on chip is decided by offset alone. With no RF the comparator rests at its inverter's trip point and draws a standing current.
     - breaks wake and iq
     - A replica detector gives the off level and a peak store the on level. The slicer sits at their mean, leaning 20 mV toward off, so data is low with no carrier and high under a steady carrier.
     - wake at every corner, with a pattern that opens on an on chip and holds a 1-0 pair (exists); iq prints the demodulator's own share (exists); demod after 25 us of carrier at three corners and over 20 mismatch samples, rows demod_corners and demod_mismatch of bench/review.toml (exist)
   * - DR-2
     - The PCE rows count the macro's own 1.1 to 2.3 uA as loss, so a rectifier at 46% gives 39.7% at -12 dBm.
     - breaks pce_peak
     - PCE is budgeted in the rows' terms (45% every corner, 50% typical), with the rectifier's own efficiency at 53% typical and 55% at ff_hot.
     - pce prints both efficiencies and the rail, load, blocks' and limiter currents at each step, at all three corners (exists)
   * - DR-3
     - Every wake is a cold start. Flops that power up in a search state put trim on the search register with hold = 1, so a part fused at 1000 may run at 0011 without hysteresis. Icarus starts at X and the benches drive rst_n, so no run shows it.
     - breaks pg_threshold and wake_pg in use
     - rst_n low forces trim = fuse and hold = 0 without a clock. rst_n, start and clk have long-channel pull-downs in heron_wake and are left open in use.
     - wake runs trim_sar in d_cosim from t = 0 with its test pins on their pull-downs and no reset pulse (exists); the Icarus reset test (open)
   * - DR-4
     - Matched to the core alone, 10 fF more at the pins costs 0.95 dB. The loss is lopsided (+3% of pin capacitance 0.25 to 0.29 dB, +10% 1.5 to 1.7 dB, -3% almost nothing), and a conjugate match gives 42.6% where a network for most delivered power gives 48.4%.
     - eats the sensitivity margin
     - The network is designed once for most power into the rectifier, from the pin admittance of the sens bench's own configuration, and redesigned once on the extracted core. The macro's pin capacitance is at most 100 fF.
     - sens prints the pin admittance at each corner against the design value in bench/board.spice (exists); sens at tt with the network designed from the core alone and from the full pin load, the difference printed (open)
   * - DR-5
     - One fixed hysteresis tap puts the falling threshold at 0.90 V times the untrimmed error. At +5% the trimmed part has 2.6 mV of hysteresis, and past +5.3% it inverts and pgood oscillates.
     - breaks wake_pg
     - The hysteresis shorts 8% of the string above every tap while pgood is high, so the falling threshold is 92% of the trimmed rising one at every code.
     - trim prints fall and hysteresis in every run, with the row pg_hysteresis of our own, at least 60 mV (exists); forced codes 3 and 13 at 25 C, rows trim_code3_hyst and trim_code13_hyst of bench/review.toml (exist)
   * - DR-6
     - A 1-0 pair leaves 2 us without carrier. At ff_hot 12.3 uA from 200 pF drop 123 mV, and a plain-stack limiter knee near 1.05 V leaves the rail at 0.928 V against a falling threshold up to 0.930 V.
     - breaks wake_pg
     - The limiter takes at most 3 uA at 1.20 V at every corner, and the 8% hysteresis keeps the falling threshold at or below 0.900 V.
     - wake prints the lowest rail during the pattern and its margin to 0.900 V at every corner (exists); the limiter's DC sweep at every corner, rows limiter_idle and limiter_clamp of bench/review.toml (exist)
   * - DR-7
     - Above the limiter's onset PCE falls 1 dB a dB, so the upper 80% crossing lies only 1.3 to 2.7 dB above the 1.0 V point, and 1 dB steps misplace it by up to 0.5 dB.
     - eats pce_range, breaks it at ff_hot
     - A temperature-compensated limiter window (at most 3 uA at 1.20 V, at least 1.5 mA at 1.30 V), a shunt sized for about 1.2 mA, and a rectifier that holds 85% of its peak efficiency down to about 0.7 V.
     - pce prints the rail at both 80% crossings at every corner, with 0.25 dB steps from -13.25 dBm up (exists)
   * - DR-8
     - ngspice holds one temperature an analysis, and a second analysis resets d_cosim, so the searched code is lost. Trimming at 85 C instead would null the drift that the row exists to catch.
     - the bench cannot show pg_threshold
     - Two analyses in one ngspice run with the mismatch draw kept: the search at 25 C, then the code on the fuse inputs with rst_n low at the run's temperature.
     - the trimcheck bench measures the carried code again at 25 C and the thresholds at code 0000, row trim_carried_25c of bench/review.toml over two ff_hot samples (exists)
   * - DR-9
     - At ss_cold the rail passes 0.95 V 6 to 10 us after the carrier starts, while the bias may take 20 us. With no tail current the OTA output floats near the first inverter's trip point.
     - a false wake that no row sees
     - A bias-ready sense on the tail mirror holds pgood low until the tail is biased.
     - trim starts cold (0 to 0.90 V in 1 us, held 40 us, then the slow ramp) at every corner (exists); wake prints the rail at the first pgood edge, held to at least 0.9215 V by the row wake_pg_rail of our own (exists)
   * - DR-10
     - The trim bench alone makes 63 runs, faults rerun their rows at every corner, and pce and wake sit at half of the default 30-minute time-out.
     - misses the 30-minute aim
     - Runs per row are budgeted, trim takes at most 15 s a run, faults aim at clamp, iq, trim and LVS, and pce and wake get 60 minutes.
     - each bench's CPU time from the full sign-off run, against the bench table, in the README (exists)

Review of the first cut
-----------------------

A second review read the first cut's netlists, benches, logs and measurement code after its sign-off run. Each line below is a case that the first cut passed without showing what its row claims, or a mode that no bench saw, with the fix now in the design and the run or row that covers it. R-13 to R-15 are the corners, mismatch runs and CI time that the review asked for alongside.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - clamp read rail_max_v at the last step of a 12 us run while the rail was still rising toward the limiter's static trip point.
     - clamp row unproven
     - The clamp bench adds a settled run that starts from the static clamp at 1 mA, prints the rail's slope over its last 2 us, and prints rail_max_v as failed while the rail moves more than 0.2 mV/us. rail_max_v is the larger of the cold start's overshoot and the settled rail. The settled run lasts 40 us, long enough for the first cut's 20 nA cell.
     - clamp at every corner (row clamp met; clamp_cold_settle pending on the first cut's limiter)
   * - R-2
     - The limiter had never run under mismatch. One 10% emitter-area error for every HBT instance and a 1u/4u mirror spread its knee from 1.115 to 1.378 V over 20 samples.
     - breaks the limiter window, clamp and pce_range
     - Not fixed. A repaired limiter (repeated HBT banks, every resistor rhigh with a tap at 0.82 of sense, a 2u/2u mirror with 1.3 MOhm rhigh in each source) met the rows, but its shunt turned partly on below the window while the rail rose, so the first cut's limiter stays.
     - limdc over 20 samples at -40 and 85 C, rows limiter_idle_mismatch and limiter_clamp_mismatch (pending)
   * - R-3
     - limiter_pm was read at one shunt current from an ideal source and at the first unity crossing only, so a loop of the wrong sign read 270 degrees.
     - stability unproven
     - stab runs at the knee (22 uA), 0.35 mA and 1.6 mA, each at 10 and 200 pF, takes the worst phase over every unity crossing, and fails unless the loop gain at low frequency exceeds 1 near 0 degrees.
     - stab at every corner (row limiter_pm)
   * - R-4
     - The thin-oxide switches may be overstressed at +5 dBm.
     - reliability
     - The clamp bench prints the largest Vgs, Vgd and Vds of every sg13_lv device in the core. Three attempts at tt did not bring the switches within 1.65 V without giving up sensitivity or starving the rail.
     - clamp, row lv_stress (pending, with three attempts recorded)
   * - R-5
     - The slicing level sat at DC only on a picoampere anchor, so a long carrier left it at off, and when the carrier stopped the peak store dragged it below off and data stayed high for hundreds of microseconds. With no carrier, data was held low by the comparator's lean alone.
     - breaks the data pin's idle state
     - thr is the store of a half-scale detector of its own, held at DC by its diodes against a 6 nA sink, and idles on a floor above the envelope.
     - demod_stop (rows demod_stop, demod_stop_carrier), demod_idle over 20 samples (rows demod_idle, demod_idle_mismatch), wake's carrier-off tail (row wake_data_off)
   * - R-6
     - pg_low_us came from a 10 ns grid, the decoder read one instant a chip, and pgood drove no load.
     - glitches pass the wake rows
     - wake writes every time step, a chip must hold its level from 0.3 to 0.95 of its length, and pgood and data drive kit inverters.
     - wake at every corner; pytest cases of a 6 ns pgood drop and of data chattering inside off chips
   * - R-7
     - iq placed the four blocks alone, without the logic's buffers, the pull-downs or the output loads.
     - iq read low
     - iq runs heron_wake with the trim logic from a ramped rail and keeps the split per block.
     - iq (row iq)
   * - R-8
     - The trim bench fed the logic an ideal sine clock and pins past the macro's pull-downs, no test held the deck's temperatures or fuse order, and ib_demod drove a diode.
     - the trim rows rest on ideal drive
     - clk, rst_n and start come through 1 kOhm with 10 ns edges, pytest checks the deck writer's temperatures and fuse order, and the demodulator loads ib_demod in trim and start.
     - trim at every corner and over 20 dies at two temperatures; tests/test_trim.py
   * - R-9
     - pce read the levels near its upper crossing 0.5 us after each step, while the limiter took tens of microseconds to settle.
     - pce_range read on a moving limiter
     - Run once outside CI. Levels held 40 us at tt on the first cut's limiter and the former thin-oxide switches give a range of 7.97 dB against the stepped run's 7.62 dB. CI keeps the stepped, shorter reading, because holding the levels near the crossing at every corner would cost over 20 CPU-minutes a run. At ff_hot pce still finds the rail creeping at -12 dBm and gives no figure.
     - pce at every corner; pce_upper_settled in the pending list
   * - R-10
     - sens carried a level up to 0.2 V toward its settled rail.
     - an unsettled level passes
     - sens carries at most 40 mV and pce at most 0.1 V.
     - sens and pce at every corner; pytest of the carry limit
   * - R-11
     - The leaf schematics were typed out by a shared schematic writer.
     - the design's source unreadable
     - Every .sch is its own source with the reasons beside the devices.
     - make netlists in CI
   * - R-12
     - The departure from a diode-stack sense rested on the 55 mV process spread, which a gain stage could absorb.
     - decision unsupported
     - A plain two-diode stack with the same gain stage and shunt was run at ss_cold and ff_hot: its 10 uA knee lay at 1.303 and 0.667 V.
     - design notes (Diode-stack sense) and the README
   * - R-13
     - No block had run at the crossings that the specification's ranges allow.
     - corners unproven
     - `make crossings` runs the shortest benches at ff_hot_low, ff_passive_wcs and ss_passive_bcs.
     - design notes (Crossings)
   * - R-14
     - The mismatch rows needed fixed-seed runs in CI.
     - matching unproven
     - pg_threshold_mismatch, limiter_idle_mismatch, limiter_clamp_mismatch and demod_idle_mismatch run in CI with 20 samples.
     - signoff run
   * - R-15
     - The first full sign-off took 36 to 45 minutes against the 30-minute aim, bounded by wake and pce.
     - misses the CI aim
     - Not met. pce moved to trapezoidal steps of 40 ps (14 minutes a run at tt). The wake run stays at 31 to 40 CPU-minutes, bounded by loading 193 PSP transistors at 70 ps steps, and no step, tolerance or solver change held the deck's accuracy with a real gain.
     - ci_time and wake_run_time in the pending list

The second review of the plan brought two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - A gain stage supplied from vrail leaves a second loop closed when stab opens sense, so limiter_pm can pass on a ringing loop.
     - stability unproven
     - The cell and the gain stage run from sense and only the shunt's drain sits on vrail, so opening sense opens every loop. The first cut was already built so.
     - stab (row limiter_pm)
   * - SR-2
     - A slicing level at the mean of the on store and the off replica passes below off once the on store decays, so data goes high with no carrier.
     - breaks the data pin's idle state
     - As R-5.
     - demod_stop, demod_idle and wake_data_off

Findings on the first cut
-------------------------

The first cut was reviewed again once its benches ran. Each line below is a case that the circuit, its layout, a bench or a measurement passed without showing what its row claims, with the fix and the run or row that shows it. A fix marked open is not in the design, and its row stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - The first cut's limiter settled over tens of microseconds: its node c1 sat on about 0.2 GOhm with 0.13 pF (27 us), so the loop took 1.3 us to settle at 1 uA of shunt current and 13 us at 0.1 uA. In the wake run at tt the rail peaked at 1.3151 V at 37.30 us, 4.9 mV under 1.32 V, each time the carrier came back after a gap, and no row looked at that peak.
     - hides clamp margin; leaves pce at ff_hot with no figure
     - Open. A rebuilt limiter with about 150 nA a side in its cell settles at +5 dBm and at ff_hot, but it lets the +5 dBm cold start overshoot past 1.32 V at every corner, so the first cut stays (design notes, Rebuilt limiter, not in the design).
     - rows limiter_settle (rail within 2 mV of its settled value 2 us after a carrier step at -8 and +5 dBm) and wake_rail_max (at most 1.32 V over the whole wake run); on the first cut settle gives no figure at tt, since the rail still moves 2 us after the step (pending)
   * - T-2
     - At +5 dBm with the reader's pattern the first cut's saturated gain stage held the shunt on after each carrier stop (a rate trigger followed by integrator windup), and the rail fell from 1.26 V to 0.970 V in the two-chip gap, 70 mV above the highest falling threshold.
     - threatens wake at high power
     - Open with the first cut. The clamp bench now runs the pattern at +5 dBm and the carrier's return at -8 dBm, and the rebuilt limiter's attempts against windup are recorded in the design notes.
     - clamp bench in full mode, rows clamp_gap (rail at least 1.00 V in the gaps at +5 dBm) and clamp (highest rail of the whole run, refused in its last 0.5 us); the first cut reads 0.863, 0.803 and 0.835 V in the gaps (pending)
   * - T-3
     - Under mismatch the first cut's knee had a sigma of 60 to 68 mV, half from the HBTs' per-instance area (the kit draws one area error an instance, whatever Nx) and half from the 1u/4u mirror, so 17 of 20 dies missed the window in limdc.
     - breaks the limiter's window in production
     - Open with the first cut. The rebuilt limiter's separate instances (8 unit and 24 ratio HBTs) and degenerated 8u/4u mirror gave a knee sigma of 8.0 and 12.3 mV at -40 and 85 C, but it is not in the design.
     - rows limiter_knee_mismatch (knee at mean plus and minus 3 sigma, 20 dies at -40 and 85 C), limiter_idle_mismatch and limiter_clamp_mismatch; the first cut's knee spans 1.061 to 1.480 V at 3 sigma (limdc, 20 dies at two temperatures, pending)
   * - T-4
     - The rectifier's thin-oxide switches saw 2.0 to 2.14 V gate to drain at a 1.3 V rail in normal use and 2.6 to 2.8 V at +5 dBm, and 1.72 to 1.84 V drain to source, against the SG13G2 Process Specification's 1.65 V and the model header's 1.5 V.
     - breaks the devices' ratings
     - The switches are thick oxide at their rated lengths (sg13_hv_pmos 6u/0.5u, sg13_hv_nmos 4u/0.6u), each gate's feedback is a stack of two thick-oxide diodes, and the board network was designed again for the new pins.
     - clamp bench, rows lv_stress, lv_stress_vds, hv_stress and their fast and normal (rail held at 1.32 V) conditions, covering the demodulator's devices on the pins; met at every corner on the schematic, at most 1.320 V thin-oxide and 3.017 V thick-oxide
   * - T-5
     - The NWells of the gn feedforward diodes swung 0.5 to 0.9 V below the substrate, and the MOS models carry no well diode, so no bench showed the current.
     - hidden loss and substrate injection
     - The kit's NWell-substrate junction at the drawn well is in the schematic on each feedforward well (dwell_, dropped by LVS), and an NWell band on vrail lies between the rectifier and the limiter.
     - well bench, rows well_current_sens and well_current_high; the wells still go 0.363 V below vss at the sensitivity point (ff_hot), so well_forward stays pending with the diodes' current shown
   * - T-6
     - The wells on the RF nodes are 15.2 um2 drawn, not the 5 um2 estimated, and capacitance-only extraction of the MOS layout does not carry their well capacitance.
     - optimistic sensitivity
     - Each well on an RF node carries 14.9 fF in the schematic's wire loads (ddnwpsub at 0 V for the drawn well), which stay in every bench.
     - sens and pce on the schematic with the well loads; the extracted core that signoff simulates carries the same loads (heron_wake/wells.py), and core_rail is met on it
   * - T-7
     - r_tail's foot landed on the shunt's riser, whose 8 Ohm of 0.4 um Metal4 and single Via3 would shift the clamp by 27 to 64 mV at 1.6 to 2.3 mA.
     - clamp moves with the shunt's current
     - The Brokaw cell's resistors and c_tail have a ground line of their own to the vss pin, and the shunt's source has a port of its own (shunt), tied to vss one level up.
     - LVS of rectifier_core with the shunt port; the hand figure of the drop in the design notes (Layout)
   * - T-8
     - The first cut's HBT pair and its 1u/4u mirror were drawn side by side with no common centroid and no dummies, so the layout would add gradients to the matching that the mismatch rows assume.
     - breaks matching on silicon
     - Partly. The mirror sits in one well with a dummy at each end. The first cut's two HBT instances stay as a pair, q_unit centred under q_ptat's emitters, and their per-instance area error is the spread that no drawing removes. The rebuilt limiter's 32 HBTs were drawn as one common-centroid array, which is not in the design.
     - LVS of rectifier_core with the dummies in the schematic; limiter_knee_mismatch (pending)
   * - T-9
     - rf_n had 7.31 fF to vss and 0.75 fF to vrail, and rf_p 6.73 fF and 0.46 fF into limiter nodes, because the limiter's vss and vrail ran beside one pin.
     - unbalanced inputs
     - The limiter's vss and vrail run up the axis, and the two pins see mirror-image metal.
     - extraction of rectifier_core (pin capacitances in the design notes, Layout); rf_p and rf_n 8.18 and 8.19 fF to vss, 0.30 fF each to vrail, none to the limiter
   * - T-10
     - pce's settle step accepted levels that their own windows contradict. At ss_cold the rail at -12.75 dBm fell 6.3 mV between the windows while the hold capacitor's current grew. At tt the level at -13.25 dBm gave a slope of -617 uS, because the blocks' current stepped from 1.09 to 4.01 uA between its windows, and the carried level showed a false dip of PCE to 61.4% (pce on the schematic, the former 0.5 us levels).
     - pce_peak and pce_range read on false levels
     - A level is carried on its own slope only. pce refuses a level whose slope is missing or outside 0.5 to 2 times the median of the levels below -14 dBm, whose rail moves against the hold capacitor's current, or whose blocks' current moves by more than 10% between the windows. The limiter's current is not held to a share, since it moves a decade in 37 mV near the knee. The upper levels are held 2.5 us.
     - pce at every corner (rows pce_peak and pce_range, pending): at tt it refuses the level at -12.25 dBm, where the first cut's limiter still draws 4.1 uA (`signoff sim` on 5689b4b); pytest cases of both findings in tests/test_pce.py
   * - T-11
     - demod_idle at ss_cold started from ngspice's transient fallback, and thr still rose at 40 us (102.2 mV at 5 us, 110.4 mV at 40 us).
     - demod_idle read on a drifting level
     - rshunt of 1 TOhm lets the operating point converge, and the bench gives no figure while thr's mean moves by more than 1 mV between the run's last two 5 us windows.
     - demod_idle at ss_cold (row demod_idle): thr at 111.2 mV over the whole run, gap 55.7 mV (`signoff sim` on 69dbd32)
   * - T-12
     - ook never read 0.95 to 1.3 of a chip, so a 350 ns glitch at a chip boundary with no carrier edge passed. demod_idle and demod_stop wrote 20 and 10 ns grids, which undid the earlier rule of every time step.
     - glitches pass the data rows
     - Each run of equal chips is read as one window at every time step, from 0.3 chip after the carrier edge that starts it to the edge that ends it. demod_idle and demod_stop write every time step.
     - pytest case of a glitch at a boundary inside a run (two bit errors); rows wake, demod_stop and demod_idle
   * - T-13
     - demod_idle_mismatch drew its samples at 25 C only, although the slicer's floor is smallest cold.
     - matching unproven cold
     - The samples are drawn at -40 and 85 C.
     - demod_idle_mismatch over 20 dies at two temperatures: floor 48.5 to 63.3 mV at -40 C and 90.7 to 106.8 mV at 85 C, data never high (`signoff sim` on 69dbd32)
   * - T-14
     - clamp.py took the last sample of a rising rail as the cold start's maximum (7.9995 us at every corner), so a rail still climbing at the end of the run passed.
     - clamp read on a rising rail
     - The highest rail is taken over the whole run, and clamp.py gives no figure when it falls in the run's last 0.5 us.
     - pytest cases in tests/test_clamp.py; rows clamp and clamp_fast (clamp_fast gives no figure on the first cut, pending)
   * - T-15
     - stab read the loop without looking at its operating point. At ss_cold the knee's point (22 uA) went to NaN in the HBTs' self-heating and kept the rail at 2.20 V, and at ss_passive_bcs it failed every stepping method and kept sense at 0.38 V with the rail at 2.20 V, yet a margin printed there.
     - limiter_pm read at a false point
     - The limiter's HBTs have selft = 0, the deck goes straight to gmin stepping (noopiter), and stab.py refuses a point whose rail lies outside 1.1 to 1.4 V or whose sense sits more than 1 mV from the rail.
     - pytest cases in tests/test_stab.py, among them the point printed at ss_passive_bcs; limiter_pm met at every corner (design notes, Crossings)
   * - T-16
     - A brief +5 dBm carrier leaves the shunt on through a two-chip gap, and the rail can fall below the falling threshold.
     - drops pgood
     - Open. Readers hold the carrier at least 25 us before the first gap.
     - clamp_gap (pending)

Review checks
-------------

We ran `make checks` once on 2026-12-24, on the schematic of the circuit whose sign-off run the README reports. Every row of bench/review.toml was met.

.. list-table::
   :header-rows: 1
   :widths: 18 17 65

   * - Row
     - Bar
     - Result
   * - demod_corners
     - 0 bit errors
     - 0 at tt, ss_cold and ff_hot. The smallest distance of env from the slicing level was 168, 69 and 164 mV.
   * - demod_mismatch
     - 0 bit errors
     - 0 in each of 20 samples at tt, with 126 to 200 mV between env and the slicing level.
   * - limiter_idle
     - at most 3 uA
     - 0.035, 0.019 and 0.681 uA at 1.20 V (tt, ss_cold, ff_hot).
   * - limiter_clamp
     - at least 1.5 mA
     - 2.11, 1.86 and 2.32 mA at 1.30 V (tt, ss_cold, ff_hot).
   * - trim_carried_25c
     - 0 to 1 code step
     - 0.67 and 0.26 steps below 0.95 V in two ff_hot samples (0.47 at tt), with a step of 9.9 mV.
   * - trim_code3_hyst, trim_code13_hyst
     - at least 60 mV
     - 73.6 and 81.7 mV at tt, falling thresholds 92% of the rising ones.

Forcing the carried code to 0000 moved rise_v by -6.6% at tt and -6.7% in both ff_hot samples. The review expected about -8% from code 1000, and the search found 0111, seven steps above 0000.
