* heron-wake limiter settling after a step of the carrier, rail near its clamp on the 10 pF hold capacitor

.param vdd=1.2 pav_dbm=-8 step_db=3
.param below={10**(-step_db/20)}

* READER
* The carrier holds step_db below pav_dbm for 4 us, where the rail settles near the clamp, then steps up to pav_dbm
* with a 20 ns edge and holds it 4 us.
venv env 0 pwl(0 {below} 4u {below} 4.02u 1 8u 1)
xboard rf_p rf_n env board pav_dbm={pav_dbm}

* CORE, BLOCKS AND HOLD
xcore rf_p rf_n vrail vrail shunt 0 rectifier_core
vshunt shunt 0 0
xbias vrail 0 ib_pg ib_demod bias
xdemod rf_p rf_n vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1
chold vrail 0 10p
rload vrail 0 100k
.ic v(vrail)=1.24

* As in clamp, 1 TOhm from every node lets the operating point converge at ff_hot.
.option rshunt=1e12

* Trapezoidal steps of 40 ps, as in pce.
.option method=trap

.include ../spice/rectifier_core.spice
.include board.spice

.control
set num_threads=1
save v(vrail) i(vshunt)
tran 40p 8u 0 40p

* RAIL AROUND THE STEP
* Each level is the rail's mean over 0.1 us, about 90 carrier periods. The post script takes the settled rail
* from the last window and refuses it unless the windows before it agree.
meas tran rail_before avg v(vrail) from=3.9u to=4.0u
meas tran rail_after avg v(vrail) from=5.97u to=6.07u
meas tran rail_late_a avg v(vrail) from=6.9u to=7.0u
meas tran rail_late_b avg v(vrail) from=7.4u to=7.5u
meas tran rail_late_c avg v(vrail) from=7.9u to=8.0u
meas tran rail_peak max v(vrail) from=4.0u to=8.0u
meas tran shunt_end avg i(vshunt) from=7.9u to=8.0u
let shunt_end_ua = 1e6*shunt_end
print rail_before rail_after rail_late_a rail_late_b rail_late_c rail_peak shunt_end_ua
.endc
