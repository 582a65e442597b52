# heron-wake

heron-wake is a passive 900 MHz wake-up and power-good hard macro in IHP SG13G2 for the management controller of a pluggable optical transceiver. A reader's carrier alone powers it. A cross-coupled differential-drive rectifier with diode feedback and self-body-biased feedforward diodes charges the rail on a 200 pF cap_cmim storage capacitor, a shunt limiter clamps the rail below 1.32 V, a trimmed comparator raises pgood at 0.95 V, and an envelope demodulator recovers the reader's on-off-keyed data. It replaces a board-level tag part whose threshold drifts over -40 to 85 C.

```
 100 Ohm diff.   board network            +------------------------- heron_wake ---------------------------+
 source ------- Ls/2 (Q 20) ---rf_p------>| rectifier_core = rectifier + limiter              vrail --------+--> vrail
 (Pav)  ------- Ls/2 (Q 20) ---rf_n------>|  (cap_cmim coupling, hv feedback diodes,             |           |   100 kOhm user load
                Csh on board              |   SBB feedforward diodes, NMOS shunt)       sense ---+           = 200 pF cap_cmim
                                          | demodulator (envelope, replica, peak, comparator) <- rf_p, rf_n  +--> data
                                          | bias (beta multiplier, rhigh, start-up) -> ib_pg, ib_demod       |
                    vref 0.6 V, 10 kOhm ->| power_good (rhigh string, 16 taps, 8% hysteresis, 5T OTA)       +--> pgood
                                          | trim_sar (RTL): fuse[3:0] -> trim[3:0]; search at test only      +<-> clk rst_n start code done
                                          +--------------------------------------------------------------------+
```

## Blocks

| Cell | Source | Ports |
|---|---|---|
| rectifier | xschem/rectifier.sch | rf_p rf_n vrail vss |
| limiter | xschem/limiter.sch | sense vrail shunt vss |
| rectifier_core | spice/rectifier_core.spice, layout/rectifier_core.tcl | rf_p rf_n vrail sense shunt vss |
| bias | xschem/bias.sch | vrail vss ib_pg ib_demod |
| power_good | xschem/power_good.sch | vrail vss vref ib_pg trim3 trim2 trim1 trim0 hold pgood |
| demodulator | xschem/demodulator.sch | rf_p rf_n vrail vss ib_demod data |
| heron_wake | spice/heron_wake.spice | rf_p rf_n vrail vss vref trim3 trim2 trim1 trim0 hold pgood data rst_n start clk |
| trim_sar | rtl/trim_sar.sv | clk rst_n start above fuse[3:0] trim[3:0] hold code[3:0] done |

Every leaf schematic is its own source and carries the reason for each size beside the device. The power-good string is drawn as single rhigh instances between taps, each as long as the units it stands for. In the benches, trim_sar runs in ngspice's d_cosim (Icarus for the whole circuit, Verilator for the trim bench's two analyses), and its outputs reach the analog blocks through the kit's buffers on vrail.

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells with estimated wire loads), from the `.ci/run` of commit f0e2c47 in a clean clone on 2026-12-25, except core_rail, which comes from the extracted core. That run ended SIGNOFF FAIL for heron_wake, because limiter_rise_shunt, a row of our own, had no entry in signoff/pending; the entry was added in 419058a, whose `.ci/run` gave the same values and ended SIGNOFF OPEN for heron_wake, in 92.7 minutes wall. rectifier_core ended SIGNOFF PASS. The specification binds the rectifier's rows on extracted transistors, and heron_wake's benches still simulate the core's schematic, so those rows stay open in signoff/pending under rectifier_core_layout even where their schematic figures meet the limits. Where a row sweeps conditions inside a corner, the worst value of that corner is given. "No figure" means the bench ran and its measurement refused what it read; such a row fails and stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| sensitivity | at most -12 dBm | -13.63 | -13.33 | -13.41 | met on the schematic; open until the extracted core is in the benches |
| sensitivity_stretch | at most -14 dBm | -13.63 | -13.33 | -13.41 | missed (stretch): the thick-oxide switches cost about 0.8 dB |
| pce_peak | at least 45% | no figure | no figure | no figure | open: pce refuses its lowest levels, where the blocks' current lies near zero or steps, and its upper levels, where the first cut's limiter has not settled (signoff/pending) |
| pce_range | at least 5 dB | no figure | no figure | no figure | missed at tt (settled levels); pce gives no figure |
| pce_range_stretch | at least 8 dB | no figure | no figure | no figure | open (stretch) |
| clamp | at most 1.32 V | 1.199 | 1.172 | 1.176 | met: the highest rail over the +5 dBm cold start, the pattern and the carrier's return |
| pg_threshold | 0.9215 to 0.9785 V | 0.9453 | 0.9449 | 0.9463 | met |
| pg_threshold_mismatch | 0.9215 to 0.9785 V | 0.9426 to 0.9527 (tt, 20 dies at -40 and 85 C) | | | met |
| pg_untrimmed | reported | 0.9551 | 0.9547 | 0.9562 | reported (stretch) |
| pg_untrimmed_sigma | reported | 3.29 mV (tt, 20 samples) | | | reported (stretch) |
| wake_tt | 0 bit errors | 0 | | | met |
| wake | 0 bit errors | 0 | 0 | 0 | met |
| wake_pg_tt | 0 us low | 0 | | | met |
| wake_pg | 0 us low | 0 | 0 | 0 | met |
| iq | at most 2.0 uA | 0.809 | | | met |
| limiter_pm | at least 45 deg | 59.6 | 61.9 | 57.9 | met (worst of 22 uA, 0.35 mA and 1.6 mA, each at 10 and 200 pF) |
| startup | at most 20 us | 1.17 | 1.71 | 0.54 | met |
| startup_bias | at least 10 nA | 45.1 | 23.4 | 95.4 | met |
| model_agreement | within 0.75 dB | | | | open, no model yet |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0 failures, 0 unknown bits | | | met (Icarus) |
| flow_route, flow_setup, flow_hold | 0 violations, no negative slack | 0 violations, 199.08 ns setup and 0.116 ns hold slack (worst of the slow and fast corners, 5% derate) | | | met |
| pg_hysteresis (our own) | at least 60 mV | 75.1 | 77.1 | 72.6 | met |
| wake_pg_rail (our own) | at least 0.9215 V | 1.094 | 1.173 | 1.046 | met |
| wake_rail_max (our own) | at most 1.32 V | 1.3186 | 1.2880 | 1.2784 | met, 1.4 mV to spare at tt |
| wake_data_off (our own) | 0 us | 0 | 0 | 0 | met |
| limiter_knee (our own) | 1.20 to 1.30 V | 1.265 | 1.250 | 1.219 | met |
| limiter_window_low, _idle, _clamp (our own) | at most 1 uA at 1.0 V, at most 3 uA at 1.2 V, at least 1.5 mA at 1.3 V | 0.024, 0.035, 2111 | 0.013, 0.019, 1858 | 0.058, 0.68, 2323 | met |
| limiter_idle_low_tt, limiter_idle_tt (our own) | at most 0.5 uA | 0.024, 0.035 | | | met |
| limiter_idle_mismatch (our own) | at most 3 uA | 0.024 to 1928 (tt, 20 dies at -40 and 85 C) | | | open: over in 10 of the 40 runs |
| limiter_clamp_mismatch (our own) | at least 1.5 mA | 0.029 to 2385 uA (tt, 20 dies at -40 and 85 C) | | | open: under in 15 of the 40 runs |
| limiter_knee_mismatch (our own) | 1.20 to 1.30 V at 3 sigma | 1.061 to 1.414 (-40 C), 1.074 to 1.480 (85 C) | | | open |
| limiter_settle (our own) | at most 2 mV | no figure | no figure | no figure | open: the first cut's rail still moves 2 us after the step |
| limiter_rise_shunt (our own) | at most 1 uA | 0.0100 | 0.0014 (no figure at -12 dBm) | 23.2 | open: missed at ff_hot, and at ss_cold the rail at -12 dBm stops at 1.07 V |
| lv_stress, lv_stress_vds (our own) | at most 1.65 V and 1.5 V | 1.274, 1.199 | 1.237, 1.172 | 1.224, 1.176 | met |
| lv_stress_fast, lv_stress_vds_fast (our own) | at most 1.65 V and 1.5 V | 1.227, 1.120 | 1.233, 1.273 | 1.181, 1.078 | met |
| lv_stress_normal, lv_stress_vds_normal (our own) | at most 1.65 V and 1.5 V | 1.320, 1.320 | 1.320, 1.320 | 1.319, 1.320 | met |
| hv_stress (our own) | at most 3.3 V | 2.976 | 2.870 | 3.017 | met |
| clamp_cold_settle (our own) | at least 1.20 V | 1.042 | 1.063 | 1.045 | open |
| clamp_gap (our own) | at least 1.00 V | 0.863 | 0.803 | 0.835 | open |
| clamp_fast (our own) | at most 1.32 V | no figure | no figure | no figure | open: the 10 pF cold start still rises in the run's last 0.5 us |
| demod_stop, demod_stop_carrier (our own) | 0 us | 0 | 0 | 0 | met |
| demod_idle (our own) | 0 us | 0 | 0 | 0 | met |
| demod_idle_mismatch (our own) | 0 us | 0 for 20 dies at -40 and 85 C (tt) | | | met |
| well_current_sens, well_current_high (our own) | reported | | | 0.0054, 3.16 uA | reported |
| pmos_drain_over_well (our own) | reported | | | 0.885 V | reported |
| core_rail (rectifier_core, our own) | at least 1.0 V | 1.100 | 1.092 | 1.114 | met on the extracted core |

The wake runs recovered 10110010 at every corner, and the lowest rail during the pattern was 1.108, 1.110 and 1.043 V (tt, ss_cold, ff_hot), at least 143 mV above the highest falling threshold of 0.900 V. The reader holds its carrier for at least 25 us before the first gap, as the wake bench does. After a carrier of a few microseconds at +5 dBm the rail can fall below the falling threshold in a two-chip gap, and pgood drops.

iq splits into 0.035 uA for the rectifier and limiter, 0.195 uA for the bias, 0.252 uA for power_good, 0.323 uA for the demodulator and 0.004 uA for the rest (the logic, the pull-downs and the output loads). The bias takes twice the plan's 0.1 uA, and the total stays within the plan's 1.05 uA. The planted fault (tests/faults/hysteresis_on_hold.patch, whose hysteresis NAND takes hold where it needs hold_b) was caught by pg_hysteresis. The planted logic fault (tests/faults/sar_keep_inverted.patch, which drops the bit under trial where it must keep it) failed 4291 of logic_bench's checks in signoff's faulted copy, against none on the clean RTL.

The rectifier's switches are thick oxide and every device stays within its rating in every mode of the clamp bench. The limiter is still the first cut's: its cell takes tens of microseconds to follow the rail, so it misses its settling, gap, cold-start and rise rows, and its two HBT instances and small mirror spread its trip point under mismatch. A repaired and a rebuilt limiter are recorded in the design notes with the arrangements that did not meet every row together.

## Layout

![rectifier_core](doc/rectifier_core.png)

rectifier_core is drawn by layout/rectifier_core.tcl in Magic: the rectifier's two halves mirrored about the differential axis at the top, an NWell band on vrail across the core below them, the limiter's shunt on the axis with its gain stage and small capacitors, its mirror between two dummies, q_unit centred under q_ptat's eight emitters beside c_bypass, and its three resistors at the bottom. The limiter's vrail and vss reach the rectifier's tracks up the axis, the shunt's source has a port of its own (shunt, tied to vss in heron_wake), and r_tail's foot has a ground line of its own to the vss pin. The core measures 13,552 um2. signoff/rectifier_core.toml passes the kit's DRC deck (density rules aside, which only a finished tile carries), LVS and extraction of capacitance, and holds one row of its own on the extracted core alone: its rail across 100 kOhm and 10 pF with -13 dBm available. The extracted netlist carries the NWell capacitance of the rectifier's wells from the schematic (heron_wake/wells.py), which Magic's extraction leaves out. `make test` also measures LU.b and the wide-metal spacing rules on the GDS (heron_wake/rules.py): every N+ area lies within 12.70 um of a substrate tie against 20 um, and the closest spacing beside a wide line is 0.255 um on Metal2 against 0.24 um. heron_wake's benches still simulate the schematic, so every figure in the results table comes from the schematic except core_rail.

## Building and testing

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Icarus Verilog, Verilator, GNU make and patch, a Python 3 (`$PYTHON_EXE`) with numpy, and the sign-off command `signoff`, which judges the benches against the specification. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | netlists from xschem and trim_sar for Icarus and Verilator, then the wake bench at tt, printing the recovered bits and pgood (about 50 minutes on one core) |
| `make layout` | rectifier_core's GDS from layout/rectifier_core.tcl (Magic, with q_ptat and the limiter's resistors from the kit's KLayout PCells), the schematic that LVS compares, and the extracted netlist with the wells' capacitance (`signoff extract` and heron_wake/wells.py) |
| `make layout-png` | doc/rectifier_core.png from the built GDS (doc/layout_png.py) |
| `make test` | pytest on the Python measurements, then `signoff run` on every configuration in signoff/ |
| `make checks` | the design review's own rows in bench/review.toml (trimcheck, limdc, and demod at three corners and over 20 mismatch samples), outside CI |
| `.ci/run` | installs pytest into build/venv, runs `make test` from a clean clone and prints signoff/pending |

While designing, one bench at one corner is run with `signoff sim signoff/heron_wake.toml BENCH --corner tt`.

## Benches

Each run is single-threaded. The times below are wall times of each run in the `.ci/run` of commit f0e2c47, taken from its run folders' file times. Eight runs shared the eight cores for most of it, with nothing else on the machine but short pytest runs. The plan's figure is its CPU time a run; the benches marked as our own have none.

| Bench | Runs | Longest run | All runs | Plan, a run |
|---|---|---|---|---|
| wake | 3 | 68.1 min | 193.4 min | 15 min |
| pce | 3 | 55.2 min | 165.0 min | 15 min |
| clamp | 9 | 21.4 min | 86.7 min | 3 min |
| rise (our own) | 6 | 15.7 min | 71.7 min | |
| sens | 3 | 15.2 min | 40.6 min | 5 min |
| well (our own) | 1 | 10.7 min | 10.7 min | |
| settle (our own) | 6 | 10.5 min | 50.7 min | |
| demod_stop (our own) | 3 | 3.1 min | 8.2 min | |
| iq | 1 | 0.5 min | 0.5 min | 1 min |
| start | 12 | 0.3 min | 1.8 min | 1 min |
| demod_idle (our own) | 43 | 0.1 min | 2.4 min | |
| stab | 6 | under 0.1 min | 0.2 min | 10 s |
| limdc (our own) | 43 | under 0.1 min | 0.2 min | |
| trim (command) | 63 | not read | not read | 15 s |

The trim searches run inside one command folder for each case, whose file times do not give a run's length, so they are not in the sums. The benches listed give 632 run-minutes. The `.ci/run` took 5,722 s (95.4 minutes) wall, of which heron_wake's spec check took 5,604 s. The wake runs started first and took 61.5 to 68.1 minutes with seven other runs on the machine, against 48.4 minutes for one at tt with three to six others; pce took up to 55 minutes. CI misses its aim of 30 minutes wall with the longest run under 20, and the thick-oxide rectifier made wake and pce slower than the 35 and 17.5 minutes of the `.ci/run` of f3e19fe. ci_time and wake_run_time in signoff/pending carry this.

## Departures and open items

- The limiter senses the rail with an HBT bandgap cell (npn13G2 with rppd and rhigh) in place of the MOS diode stack that the specification describes. A plain two-diode stack driving the same gain stage and shunt, run once in DC outside CI, put its 10 uA knee at 1.303 V at ss_cold, 1.004 V at tt and 0.667 V at ff_hot: a spread of 0.64 V, six times the 1.20 to 1.30 V window, which a gain stage does not remove. The first cut's bandgap cell draws at most 0.68 uA at 1.20 V and at least 1.86 mA at 1.30 V at tt, ss_cold and ff_hot (limdc, without mismatch).
- The limiter's trip point rises by about 30 mV on a slow rail ramp of 1 mV/us, because its 20 nA cell takes some 30 us to follow. No row sees it, and it stands in signoff/pending.
- Every row of heron_wake is judged on the schematic. The core is drawn, but its extraction is not yet in heron_wake's benches, and the model and the datasheet are not built yet. Each stands in signoff/pending with its reason.
- The layout departs from the plan's floorplan in two points. Each pin's Metal5 plane carries its own coupling capacitor and the other half's gate capacitors, so the switches sit beside the gate capacitors that drive them, and only the switch nodes cross the axis. The shunt lies across the axis below the rectifier, and its drain rises up the axis to the rectifier's vrail track, not along a vrail edge. `make crossings` runs the shortest benches once at the crossings (ff_hot_low, ff_passive_wcs, ss_passive_bcs) outside CI; the design notes give its figures.
- The rectifier's switches are thick oxide (sg13_hv_pmos 6u/0.5u, sg13_hv_nmos 4u/0.6u at their rated lengths) with two feedback diodes a gate, so every device stays within the kit's ratings through the +5 dBm cold start and with the rail held at 1.32 V. They cost about 0.8 dB of sensitivity against the thin-oxide switches, which the SG13G2 Process Specification rates at 1.65 V and which saw 2.6 to 2.8 V, and the -14 dBm stretch row is missed.
- The limiter in the design is still the first cut's. A rebuilt limiter with separate HBT instances met its window under mismatch, its rise and its phase margin, but let the +5 dBm cold start overshoot past 1.32 V, where the first cut holds 1.17 to 1.20 V, so it is recorded in the design notes and not used; the limiter's mismatch, settling, gap and cold-start rows stand in signoff/pending.
