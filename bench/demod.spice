* heron-wake demodulator: the reader's pattern at -8 dBm after 25 us of steady carrier

.param vdd=1.2 pav_dbm=-8

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vrail 1k

* READER
.include pattern.spice
xboard rf_p rf_n env board pav_dbm={pav_dbm}

* RECTIFIER CORE
* The limiter's sense is tied to the rail, as in heron_wake.
xcore rf_p rf_n vrail vrail 0 0 rectifier_core

* BLOCKS
xbias vrail 0 ib_pg ib_demod bias
xdemod rf_p rf_n vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1

.include ../spice/rectifier_core.spice
.include board.spice

* Gear at reltol 1e-4 takes about 37 steps a carrier cycle and 2.3 times the CPU time of
* trapezoidal steps of at most 50 ps, which keep the pin amplitude and env within 1%.
.option method=trap reltol=1e-3

.control
set num_threads=1
save v(vrail) v(data) v(xdemod.env) v(xdemod.thr)
tran 10n 41u 0 50p
* A 10 ns grid keeps the file small; the carrier's ripple on env is a few mV.
linearize v(vrail) v(data) v(xdemod.env) v(xdemod.thr)
wrdata demod.txt v(vrail) v(data) v(xdemod.env) v(xdemod.thr)
.endc
