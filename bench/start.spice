* heron-wake bias start-up, rail ramped from 0 V

.param vdd=1.2 vref=0.6 ramp_us=1
.param settle_us=100

* RAIL
vrail vrail 0 pwl(0 0 {ramp_us*1u} {vdd})

* REFERENCE
vref_source vref_source 0 {vref}
rref vref_source vref 10k

* BLOCKS
* power_good is the real load of ib_pg, at the nominal code with the hysteresis free.
xbias vrail 0 ib_pg_out ib_demod bias
vam_pg ib_pg_out ib_pg 0
xpg vrail 0 vref ib_pg vrail 0 0 0 0 pgood power_good

* LOADS
* The demodulator is ib_demod's own load, with no carrier at its grounded RF pins.
xdemod 0 0 vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1
xpgood_load pgood_bar pgood vrail 0 sg13g2_inv_1

.tran {ramp_us*2n + 20n} {ramp_us*1u + settle_us*1u}
.csparam ramp_end = {ramp_us*1u}

.control
save v(vrail) v(pgood) i(vam_pg)
run

* SETTLING
let ib = i(vam_pg)
let last = length(ib) - 1
let ib_end = ib[last]
let off = abs(ib - ib_end) / ib_end
meas tran settled_s when off=0.05 cross=last
* A current that settles before the ramp ends counts as no delay.
let late_us = 1e6 * (settled_s - ramp_end)
let delay_us = (late_us + abs(late_us)) / 2
let ibias_na = 1e9 * ib_end

* POWER-GOOD WATCH
* Below 0.9 V the rail is under the lowest rising threshold that the nominal code can have.
let low_rail = v(vrail) lt 0.9
let pgood_early_v = vecmax(v(pgood) * low_rail)
let pgood_end_v = v(pgood)[last]

print delay_us ibias_na pgood_early_v pgood_end_v
.endc
