* heron-wake sensitivity: rail against available power near 1.0 V, steady-rail set-up

.param vdd=1.2 vref=0.6
.param ptop=-13 pstep=0.4 first_us=0.9 step_us=0.8

* READER
* Four levels from ptop down to ptop - 3*pstep, each held step_us after a 20 ns edge. The run starts near
* the first level's settled rail. Stepping down keeps power_good above its falling threshold throughout;
* stepping up, its rising edge lands in the level next to 1.0 V and draws 2 uA from the rail for 0.1 us.
.param a0=1 a1={10**(-1*pstep/20)} a2={10**(-2*pstep/20)} a3={10**(-3*pstep/20)}
.param t1={first_us*1u} t2={t1+step_us*1u} t3={t2+step_us*1u}
venv env 0 pwl(0 {a0} {t1} {a0} {t1+20n} {a1} {t2} {a1} {t2+20n} {a2} {t3} {a2} {t3+20n} {a3})
xboard board_p board_n env board pav_dbm={ptop}
vpin_p board_p rf_p 0
vpin_n board_n rf_n 0

* MACRO
* The analog blocks of heron_wake on a 10 pF hold capacitor, trim code 1000, no hysteresis hold.
xcore rf_p rf_n vrail vrail 0 0 rectifier_core
xbias vrail 0 ib_pg ib_demod bias
xpg vrail 0 vref_pin ib_pg vrail 0 0 0 0 pgood power_good
xdemod rf_p rf_n vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1
xpgood_load pgood_bar pgood vrail 0 sg13g2_inv_1
vref_source vref_source 0 {vref}
rref vref_source vref_pin 10k
rload vrail 0 100k
chold hold 0 10p
vam_hold vrail hold 0
.ic v(vrail)=1.1
* The thick-oxide switches' gates start off (gp on the rail, gn on vss). Left to the operating point, the
* floating gates started wherever leakage put them. At tt the rail then fell 0.2 V in the first level and the
* levels were read unsettled, and at ss_cold the operating point failed at the limiter's HBT.
.ic v(xcore.xrectifier.gp_p)=1.1 v(xcore.xrectifier.gp_n)=1.1 v(xcore.xrectifier.gn_p)=0 v(xcore.xrectifier.gn_n)=0
.nodeset v(xcore.xrectifier.xp)=1.1 v(xcore.xrectifier.xn)=1.1 v(xcore.xrectifier.gp_stack_p)=0.55
+ v(xcore.xrectifier.gp_stack_n)=0.55 v(xcore.xrectifier.gn_stack_p)=0 v(xcore.xrectifier.gn_stack_n)=0
* At ss_cold the operating point with the rail held failed gmin and source stepping, because the idle switch
* nodes float between two off switches, and the run then started from a rail near 0 V. 1 TOhm from every node
* (about 1 pA each) lets it converge.
.option rshunt=1e12

.csparam t_first = {t1}
.csparam t_step = {step_us*1u}
.csparam p_top = {ptop}
.csparam p_step = {pstep}

.include ../spice/rectifier_core.spice
.include board.spice

.control
set num_threads=1
save v(vrail) v(rf_p) v(rf_n) i(vpin_p) i(vpin_n) i(vam_hold)
* A 20 ps step keeps the rail within 7 mV of a 5 ps run; 30 ps loses 23 mV.
let t_stop = t_first + 3*t_step
tran 20p $&t_stop 0 20p
let vd = v(rf_p) - v(rf_n)
let id = (i(vpin_p) - i(vpin_n))/2
let wt = 2*pi*900e6*time
let vsin = vd*sin(wt)
let vcos = vd*cos(wt)
let isin = id*sin(wt)
let icos = id*cos(wt)
let pin = vd*id

* LEVELS
* Each level is read in its last two windows of 0.2 us, 180 whole carrier cycles each. The hold
* capacitor's current in both tells how far the rail still has to go.
let level_end = t_first + (3 - vector(4))*t_step
let pav_v = p_top - (3 - vector(4))*p_step
let rail_e = vector(4)
let rail_l = vector(4)
let hold_e = vector(4)
let hold_l = vector(4)
let pin_e = vector(4)
let pin_l = vector(4)
let vsin_l = vector(4)
let vcos_l = vector(4)
let isin_l = vector(4)
let icos_l = vector(4)
let k = 0
while k < 4
  let t_to = level_end[k]
  let t_mid = t_to - 0.2u
  let t_from = t_to - 0.4u
  meas tran level_rail_e avg v(vrail) from=$&t_from to=$&t_mid
  meas tran level_rail_l avg v(vrail) from=$&t_mid to=$&t_to
  meas tran level_hold_e avg i(vam_hold) from=$&t_from to=$&t_mid
  meas tran level_hold_l avg i(vam_hold) from=$&t_mid to=$&t_to
  meas tran level_pin_e avg pin from=$&t_from to=$&t_mid
  meas tran level_pin_l avg pin from=$&t_mid to=$&t_to
  meas tran level_vsin avg vsin from=$&t_mid to=$&t_to
  meas tran level_vcos avg vcos from=$&t_mid to=$&t_to
  meas tran level_isin avg isin from=$&t_mid to=$&t_to
  meas tran level_icos avg icos from=$&t_mid to=$&t_to
  let rail_e[k] = level_rail_e
  let rail_l[k] = level_rail_l
  let hold_e[k] = level_hold_e
  let hold_l[k] = level_hold_l
  let pin_e[k] = level_pin_e
  let pin_l[k] = level_pin_l
  let vsin_l[k] = level_vsin
  let vcos_l[k] = level_vcos
  let isin_l[k] = level_isin
  let icos_l[k] = level_icos
  let k = k + 1
end

* TABLE
setplot new
let pav_dbm = tran1.pav_v
let rail_early = tran1.rail_e
let rail = tran1.rail_l
let hold_early = tran1.hold_e
let hold = tran1.hold_l
let pin_early = tran1.pin_e
let pin = tran1.pin_l
let vsin = tran1.vsin_l
let vcos = tran1.vcos_l
let isin = tran1.isin_l
let icos = tran1.icos_l
setscale pav_dbm
wrdata sens.txt rail_early rail hold_early hold pin_early pin vsin vcos isin icos
.endc
