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

* The thick-oxide switches leave their gates, switch nodes and feedback stacks floating with no carrier, and the
* operating point failed at ff_hot (at the limiter's HBT) until they had starting guesses with both switches off.
.option rshunt=1e12
.ic v(xcore.xrectifier.gp_p)=1.2 v(xcore.xrectifier.gp_n)=1.2 v(xcore.xrectifier.gn_p)=0 v(xcore.xrectifier.gn_n)=0
.nodeset v(vrail)=1.2 v(xcore.xrectifier.xp)=1.2 v(xcore.xrectifier.xn)=1.2 v(xcore.xrectifier.gp_stack_p)=0.6
+ v(xcore.xrectifier.gp_stack_n)=0.6 v(xcore.xrectifier.gn_stack_p)=0 v(xcore.xrectifier.gn_stack_n)=0

.include ../spice/rectifier_core.spice
.include board.spice

* At ss_cold gmin and source stepping failed and the run began from ngspice's transient fallback, with thr
* still rising at 40 us. 1 TOhm from every node (about 1 pA each), as in the RF decks, lets the operating
* point converge.
.option rshunt=1e12

.control
set num_threads=1
save v(vrail) v(data) v(xdemod.env) v(xdemod.thr)
tran 20n 40u
* Every time step is written, so that a short glitch of data is seen.
wrdata demod_idle.txt v(vrail) v(data) v(xdemod.env) v(xdemod.thr)
.endc
