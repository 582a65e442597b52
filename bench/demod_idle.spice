* heron-wake demodulator with no carrier: data must stay low on a 1.2 V rail

.param vdd=1.2

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vrail 1k
chold vrail 0 10p

* NO CARRIER
* The board network stays on the pins, so that they see the reader's source impedance.
venvelope env 0 0
xboard rf_p rf_n env board pav_dbm=-8

* RECTIFIER CORE AND BLOCKS
xcore rf_p rf_n vrail vrail 0 0 rectifier_core
xbias vrail 0 ib_pg ib_demod bias
xdemod rf_p rf_n vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1

.include ../spice/rectifier_core.spice
.include board.spice

.control
set num_threads=1
save v(vrail) v(data) v(xdemod.env) v(xdemod.thr)
tran 20n 40u
linearize v(vrail) v(data) v(xdemod.env) v(xdemod.thr)
wrdata demod_idle.txt v(vrail) v(data) v(xdemod.env) v(xdemod.thr)
.endc
