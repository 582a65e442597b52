* heron-wake demodulator: the carrier stops after a long carrier with the rail held, and data must stay low

.param vdd=1.2

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vrail 1k

* READER
* -8 dBm for 6 us, then no carrier for 60 us, long enough for thr to decay onto its floor.
venvelope carrier 0 pwl(0 1 6u 1 6.02u 0)
xboard rf_p rf_n carrier board pav_dbm=-8

* RECTIFIER CORE AND BLOCKS
xcore rf_p rf_n vrail vrail 0 0 rectifier_core
xbias vrail 0 ib_pg ib_demod bias
xdemod rf_p rf_n vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1

.include ../spice/rectifier_core.spice
.include board.spice

* LONG CARRIER
* thr starts where seconds of carrier leave it. Its level is set at DC by its own detector, so a long carrier
* leaves it at the settled on level, 0.31 to 0.33 V after 25 us in the demod bench.
.ic v(xdemod.thr)=0.32

* Steps are left to the truncation error. Against 50 ps steps the on level of env reads 3% low,
* and the run takes a quarter of the time.
.option method=trap reltol=1e-3

.control
set num_threads=1
save v(vrail) v(data) v(carrier) v(xdemod.env) v(xdemod.thr)
tran 10n 66u
linearize v(vrail) v(data) v(carrier) v(xdemod.env) v(xdemod.thr)
wrdata demod_stop.txt v(vrail) v(data) v(carrier) v(xdemod.env) v(xdemod.thr)
.endc
