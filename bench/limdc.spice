* heron-wake limiter current against a forced rail, no carrier

.param vdd=1.2

* RAIL
vrail vrail 0 {vdd}
xlimiter vrail vrail 0 0 limiter

.control
set num_threads=1
dc vrail 0.9 1.40 0.005
let shunt = -i(vrail)
meas dc shunt_100 find shunt at=1.00
meas dc shunt_120 find shunt at=1.20
meas dc shunt_125 find shunt at=1.25
meas dc shunt_130 find shunt at=1.30
meas dc knee_v when shunt=10u cross=1
let at_100_ua = 1e6*shunt_100
let at_120_ua = 1e6*shunt_120
let at_125_ua = 1e6*shunt_125
let at_130_ua = 1e6*shunt_130
print at_100_ua at_120_ua at_125_ua at_130_ua knee_v
.endc
