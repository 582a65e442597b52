* heron-wake rectifier_core alone: rail across 100 kOhm at one available power, from a preset rail

.param vdd=1.2 pav_dbm=-13

* READER
venv env 0 1
xboard rf_p rf_n env board pav_dbm={pav_dbm}

* CORE AND LOAD
* sense is tied to vrail as in heron_wake. 10 pF lets the rail settle within the run.
xcore rf_p rf_n vrail vrail 0 0 rectifier_core
rload vrail 0 100k
chold vrail 0 10p
.ic v(vrail)=1.0
* The thick-oxide switches' gates start off (gp on the rail, gn on vss), as in the sensitivity bench; left to
* the operating point they started half on and the rail fell to 0.28 V. The extracted netlist is flat, so its
* nets are named xrectifier_gp_p and so on.
.ic v(xcore.xrectifier_gp_p)=1.0 v(xcore.xrectifier_gp_n)=1.0 v(xcore.xrectifier_gn_p)=0 v(xcore.xrectifier_gn_n)=0
.nodeset v(xcore.xrectifier_xp)=1.0 v(xcore.xrectifier_xn)=1.0 v(xcore.xrectifier_gp_stack_p)=0.5
+ v(xcore.xrectifier_gp_stack_n)=0.5 v(xcore.xrectifier_gn_stack_p)=0 v(xcore.xrectifier_gn_stack_n)=0
.option rshunt=1e12

.include ../spice/rectifier_core.spice
.include board.spice

.control
set num_threads=1
save v(vrail)
tran 40p 3u 0 40p
meas tran rail_early_v avg v(vrail) from=2.2u to=2.6u
meas tran rail_late_v avg v(vrail) from=2.6u to=3u

* A rail that still moves by 2 mV or more between the two windows has not settled and gives no figure.
let drift_mv = 1e3*abs(rail_late_v - rail_early_v)
print drift_mv
if drift_mv < 2
  echo rail_v = $&rail_late_v
else
  echo rail_v = failed
end
.endc
.end
