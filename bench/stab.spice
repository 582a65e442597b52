* heron-wake limiter loop gain, opened between sense and vrail, at three shunt currents

.param vdd=1.2 cload=10p

* RAIL
* The rectifier's current at +5 dBm and a clamped rail, fed as a source; no carrier.
iclamp 0 vrail 0.35m
rload vrail 0 100k
cload vrail 0 {cload}
venv env 0 0
xboard rf_p rf_n env board
xcore rf_p rf_n vrail sense 0 0 rectifier_core

* LOOP BREAK
* The inductor closes the loop for the operating point only, and the capacitor injects the test signal.
lbreak vrail sense 1e15
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

* At ss_cold the operating point failed gmin and source stepping, because the idle switch nodes float between
* two off switches. 1 TOhm from every node (about 1 pA each) lets it converge. At ss_passive_bcs the knee's
* point (22 uA) still failed every stepping method and ngspice kept a point with sense at 0.38 V and the rail at
* 2.2 V; noopiter, which goes straight to gmin stepping, finds it at that crossing and at the sign-off corners.
* The ac analysis finds its own operating point by the same method; the point that stab.py checks is the op's.
.option rshunt=1e12 noopiter

* At ff_hot the operating point at 1.6 mA failed every stepping method from 0 V, and starts from the clamp.
.nodeset v(vrail)=1.25 v(sense)=1.25
* With the thick-oxide switches it failed at ss_cold as well, at the limiter's HBT, until the switches' gates,
* switch nodes and feedback stacks had starting guesses with both switches off.
* Even so, the knee's operating point at ss_cold (22 uA) went to NaN in the HBTs' self-heating, or settled with the
* cell off and the rail at 2.2 V, until the limiter's HBTs had selft = 0 (a comment in the limiter's schematic says why).
.nodeset v(xcore.xrectifier.xp)=1.25 v(xcore.xrectifier.xn)=1.25 v(xcore.xrectifier.gp_p)=1.25
+ v(xcore.xrectifier.gp_n)=1.25 v(xcore.xrectifier.gp_stack_p)=0.6 v(xcore.xrectifier.gp_stack_n)=0.6
+ v(xcore.xrectifier.gn_p)=0 v(xcore.xrectifier.gn_n)=0 v(xcore.xrectifier.gn_stack_p)=0
+ v(xcore.xrectifier.gn_stack_n)=0

.include ../spice/rectifier_core.spice
.include board.spice

.control
set num_threads=1
save v(vrail) v(sense)

* SHUNT CURRENTS
* iclamp also feeds the 100 kOhm load (12.5 uA at the clamp), so 22 uA puts the shunt near its 10 uA knee.
* 1.6 mA stands above the most that +5 dBm can deliver through the fixed network at any corner (about 1.2 mA).
foreach feed 22u 0.35m 1.6m
  alter iclamp dc = $feed
  op
  let rail_v = v(vrail)
  let sense_v = v(sense)
  print rail_v
  * stab.py refuses a point whose rail leaves the limiter's span or whose sense leaves the rail.
  wrdata op_{$feed}.txt rail_v sense_v
  ac dec 40 0.01 10g
  let loop = -v(vrail)/v(sense)
  let loop_mag = abs(loop)
  let loop_deg = 180/pi*cph(loop)
  wrdata stab_{$feed}.txt loop_mag loop_deg
end
.endc
