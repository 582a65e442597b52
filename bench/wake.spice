* heron-wake whole circuit: cold start, the reader's pattern at -8 dBm, and the carrier's end

.param vref=0.6 pav_dbm=-8

* READER
* The carrier is on from 0 V, the pattern starts at 25 us, and the carrier stops after its last chip at 41 us.
.include pattern.spice
xboard rf_p rf_n env board pav_dbm={pav_dbm}

* MACRO
xdut rf_p rf_n vrail 0 vref_pin trim3 trim2 trim1 trim0 hold pgood data rst_n start clk heron_wake
rload vrail 0 100k
vref_source vref_source 0 {vref}
rref vref_source vref_pin 10k
xdata_load data_bar data vrail 0 sg13g2_inv_1
xpgood_load pgood_bar pgood vrail 0 sg13g2_inv_1

* TRIM LOGIC
* The test pins stay on their pull-downs and the fuses hold the nominal code 1000.
xlogic vrail 0 clk rst_n start pgood vrail 0 0 0 trim3 trim2 trim1 trim0 hold code3 code2 code1 code0 done trim_logic

.include ../spice/rectifier_core.spice
.include ../spice/heron_wake.spice
.include board.spice
.include trim_logic.spice

* Trapezoidal steps of at most 70 ps keep the charging rail within 2% of gear at reltol 1e-4, in a third of the time.
.option method=trap reltol=1e-3

.control
set num_threads=1
* ngspice drops trtol to 1 when XSPICE devices are present, and the run then stalls at sharp edges.
set xtrtol=7
save v(vrail) v(data) v(pgood)
* The run ends once pgood has fallen after the carrier stopped, at most 10 us later. The rail takes 6 to 8 us
* to fall from the limiter to the falling threshold.
stop when time > 41.1u when v(pgood) < 0.1
tran 10n 51u 0 70p
meas tran pgood_min_v min v(pgood) from=25u to=41u
* Every time step is written, so that a glitch of a few nanoseconds on pgood or data is seen.
wrdata wake.txt v(vrail) v(data) v(pgood)
.endc
