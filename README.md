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
| limiter | xschem/limiter.sch | sense vrail vss |
| rectifier_core | spice/rectifier_core.spice | rf_p rf_n vrail sense vss |
| bias | xschem/bias.sch | vrail vss ib_pg ib_demod |
| power_good | xschem/power_good.sch | vrail vss vref ib_pg trim3 trim2 trim1 trim0 hold pgood |
| demodulator | xschem/demodulator.sch | rf_p rf_n vrail vss ib_demod data |
| heron_wake | spice/heron_wake.spice | rf_p rf_n vrail vss vref trim3 trim2 trim1 trim0 hold pgood data rst_n start clk |
| trim_sar | rtl/trim_sar.sv | clk rst_n start above fuse[3:0] trim[3:0] hold code[3:0] done |

Every leaf schematic is its own source and carries the reason for each size beside the device. The power-good string is drawn as single rhigh instances between taps, each as long as the units it stands for. In the benches, trim_sar runs in ngspice's d_cosim (Icarus for the whole circuit, Verilator for the trim bench's two analyses), and its outputs reach the analog blocks through the kit's buffers on vrail.

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells with estimated wire loads), from the `.ci/run` of commit c81c911 in a clean clone on 2026-12-24, which ended SIGNOFF OPEN. The specification binds the rectifier's rows on extracted transistors, and the core is not drawn yet, so those rows stay open in signoff/pending under rectifier_core_layout although their schematic figures meet the limits. Where a row sweeps conditions inside a corner, the worst value of that corner is given.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| sensitivity | at most -12 dBm | -14.39 | -14.52 | -14.17 | met on the schematic |
| sensitivity_stretch | at most -14 dBm | -14.39 | -14.52 | -14.17 | met on the schematic (stretch) |
| pce_peak | at least 45% | 73.8 | 74.5 | 67.9 | met on the schematic |
| pce_range | at least 5 dB | 7.29 | 6.69 | 7.94 | met on the schematic |
| pce_range_stretch | at least 8 dB | 7.29 | 6.69 | 7.94 | missed (stretch) |
| clamp | at most 1.32 V | 1.244 | 1.212 | 1.226 | met |
| pg_threshold | 0.9215 to 0.9785 V | 0.9453 | 0.9449 | 0.9463 | met |
| pg_threshold_mismatch | 0.9215 to 0.9785 V | 0.9413 to 0.9523 (tt, 20 samples each at -40 and 85 C) | | | met |
| pg_untrimmed | reported | 0.9552 | 0.9547 | 0.9563 | reported (stretch) |
| pg_untrimmed_sigma | reported | 2.80 mV (tt, 20 samples) | | | reported (stretch) |
| wake_tt | 0 bit errors | 0 | | | met |
| wake | 0 bit errors | 0 | 0 | 0 | met |
| wake_pg_tt | 0 us low | 0 | | | met |
| wake_pg | 0 us low | 0 | 0 | 0 | met |
| iq | at most 2.0 uA | 0.749 | | | met |
| limiter_pm | at least 45 deg | 59.7 | 62.0 | 59.0 | met |
| startup | at most 20 us | 1.17 | 1.71 | 0.54 | met |
| startup_bias | at least 10 nA | 45.1 | 23.4 | 95.4 | met |
| model_agreement | within 0.75 dB | | | | pending, no model yet |
| logic_bench, logic_reset | 0 failures, 0 unknowns | | | | pending, no bench yet |
| flow_route, flow_setup, flow_hold | 0 violations, no negative slack | | | | pending, no flow yet |
| pg_hysteresis (our own) | at least 60 mV | 75.1 | 77.1 | 72.6 | met |
| wake_pg_rail (our own) | at least 0.9215 V | 1.110 | 1.189 | 1.054 | met |

iq splits into 0.038 uA for the rectifier and limiter, 0.195 uA for the bias, 0.252 uA for power_good and 0.264 uA for the demodulator. The bias takes twice the plan's 0.1 uA, and the total stays within the plan's 1.05 uA. The wake runs recovered 10110010 at every corner, and the lowest rail during the pattern was 1.105, 1.106 and 1.040 V (tt, ss_cold, ff_hot), at least 140 mV above the highest falling threshold of 0.900 V. The planted fault (tests/faults/hysteresis_on_hold.patch, whose hysteresis NAND takes hold where it needs hold_b) was caught by pg_hysteresis.

## Building and testing

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Icarus Verilog, Verilator, GNU make and patch, a Python 3 (`$PYTHON_EXE`) with numpy, and the sign-off command `signoff`, which judges the benches against the specification. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | netlists from xschem and trim_sar for Icarus and Verilator, then the wake bench at tt, printing the recovered bits and pgood (about 30 CPU-minutes) |
| `make test` | pytest on the Python measurements, then `signoff run` on every configuration in signoff/ |
| `make checks` | the design review's own rows in bench/review.toml (trimcheck, limdc, and demod at three corners and over 20 mismatch samples), outside CI |
| `.ci/run` | installs pytest into build/venv, runs `make test` from a clean clone and prints signoff/pending |

While designing, one bench at one corner is run with `signoff sim signoff/heron_wake.toml BENCH --corner tt`.

## Benches

Each run is single-threaded. The times below are wall times of each run in the `.ci/run` of commit dbdc79a, the first full sign-off, taken from its run folder's file times while eight runs shared the eight cores, so they stand close to CPU time. The plan's figure is its CPU time a run.

| Bench | Runs | Longest run | All runs | Plan, a run |
|---|---|---|---|---|
| sens | 3 | 7.4 min | 22 min | 5 min |
| pce | 3 | 29.6 min | 88 min | 15 min |
| clamp | 3 | 4.3 min | 12 min | 3 min |
| trim (command) | 63 | 10 s | 7.2 min | 15 s |
| wake | 3 | 36.4 min | 105 min | 15 min |
| iq | 1 | 6 s | 6 s | 1 min |
| stab | 6 | 0.5 s | 3 s | 10 s |
| start | 12 | 7 s | 48 s | 1 min |

The sign-off took 2,685 s for its benches and 8 s for the planted fault, about 236 CPU-minutes in all. The plan's times for pce and wake are off by two or more and those for sens and clamp by about 1.4 to 1.5. The whole run is bounded by the longest wake run, so CI takes some 45 minutes against the aim of 30. pce has since moved to trapezoidal steps of 40 ps, which took 14.1 minutes at tt with three other runs on the machine. The `.ci/run` of c81c911 took 79 minutes wall, its spec check 4,704 s, while four to six other simulations shared the machine, so its times are not a measure of CI.

## Departures and open items

- The limiter senses the rail with an HBT bandgap cell (npn13G2 with rppd and rhigh) in place of the MOS diode stack that the specification describes. A MOS threshold moves by about 55 mV between ss and ff, which no MOS stack can fit into the 1.20 to 1.30 V window.
- The limiter's trip point rises by about 30 mV on a slow rail ramp of 1 mV/us, because its 20 nA cell takes some 30 us to follow. No row sees it, and it stands in signoff/pending.
- Every row is judged on the schematic. The drawn core, the model, trim_sar's own bench and flow, the datasheet and the crossing runs are not built yet, and each stands in signoff/pending with its reason.
