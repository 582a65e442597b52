* heron-wake limiter during a cold start: shunt current while the rail rises through 0.5 to 1.15 V

.param vdd=1.2 pav_dbm=-8
* The run ends once the rail has passed 1.15 V at the lower power too.
.param rise_us={pav_dbm < -10 ? 20 : 10}
.csparam rise_us={rise_us}

* READER
* The carrier switches on at 50 ns with a 20 ns edge and stays on.
venv env 0 pwl(0 0 50n 0 70n 1)
xboard rf_p rf_n env board pav_dbm={pav_dbm}

* CORE, BLOCKS AND STORAGE
* The shunt's source reaches vss through an ammeter; 25 units of 73 um square make the 200 pF of heron_wake.
xcore rf_p rf_n vrail vrail shunt 0 rectifier_core
vshunt shunt 0 0
xbias vrail 0 ib_pg ib_demod bias
xdemod rf_p rf_n vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1
xstore0 vrail 0 cap_cmim w=73u l=73u m=1
xstore1 vrail 0 cap_cmim w=73u l=73u m=1
xstore2 vrail 0 cap_cmim w=73u l=73u m=1
xstore3 vrail 0 cap_cmim w=73u l=73u m=1
xstore4 vrail 0 cap_cmim w=73u l=73u m=1
xstore5 vrail 0 cap_cmim w=73u l=73u m=1
xstore6 vrail 0 cap_cmim w=73u l=73u m=1
xstore7 vrail 0 cap_cmim w=73u l=73u m=1
xstore8 vrail 0 cap_cmim w=73u l=73u m=1
xstore9 vrail 0 cap_cmim w=73u l=73u m=1
xstore10 vrail 0 cap_cmim w=73u l=73u m=1
xstore11 vrail 0 cap_cmim w=73u l=73u m=1
xstore12 vrail 0 cap_cmim w=73u l=73u m=1
xstore13 vrail 0 cap_cmim w=73u l=73u m=1
xstore14 vrail 0 cap_cmim w=73u l=73u m=1
xstore15 vrail 0 cap_cmim w=73u l=73u m=1
xstore16 vrail 0 cap_cmim w=73u l=73u m=1
xstore17 vrail 0 cap_cmim w=73u l=73u m=1
xstore18 vrail 0 cap_cmim w=73u l=73u m=1
xstore19 vrail 0 cap_cmim w=73u l=73u m=1
xstore20 vrail 0 cap_cmim w=73u l=73u m=1
xstore21 vrail 0 cap_cmim w=73u l=73u m=1
xstore22 vrail 0 cap_cmim w=73u l=73u m=1
xstore23 vrail 0 cap_cmim w=73u l=73u m=1
xstore24 vrail 0 cap_cmim w=73u l=73u m=1
rload vrail 0 100k

* As in clamp, 1 TOhm from every node lets the operating point converge at ff_hot.
.option rshunt=1e12

* Trapezoidal steps of 40 ps, as in pce.
.option method=trap

.include ../spice/rectifier_core.spice
.include board.spice

.control
set num_threads=1
save v(vrail) i(vshunt)
let stop = 1e-6*rise_us
tran 2n $&stop 0 40p

* RISE
* The shunt's current carries the carrier's displacement current and the trapezoidal method's ringing, both of
* which average out, so the post script reads its charge and averages it over 10 ns windows.
let charge = integ(i(vshunt))
let rail = v(vrail)
linearize rail charge
wrdata rise.txt rail charge
let end_us = 1e6*stop
print end_us
.endc
