* heron-wake overload: +5 dBm cold start, the reader's pattern at +5 dBm and -8 dBm, highest rail and device stress

.param vdd=1.2 pav_dbm=5 pav_mid_dbm=-8 storage_pf=200 held=0 pav_held_dbm=-11

* MODES
* storage_pf = 200: cold start into the product's storage, then a stretch of the reader's pattern at +5 dBm and
* at -8 dBm, 13.5 us in all. storage_pf = 10: the cold start alone, 3 us, into 10 pF (rises up to 10 V/us).
* held = 1: the rail held at 1.32 V by the bench with pav_held_dbm available, for the stress in normal use.
.param mid={10**((pav_mid_dbm - pav_dbm)/20)}
.param store_side={73u*sqrt(storage_pf/200)}
.csparam storage_pf={storage_pf}
.csparam held={held}
.csparam held_amplitude={10**((pav_held_dbm - pav_dbm)/20)}

* READER
* On from 50 ns, cold start to 3 us, then chips of 1 us with 20 ns edges: on, off off, on on, off at +5 dBm,
* and from 9 us on, off off, then the carrier's return at -8 dBm, held to 13.5 us.
venv env 0 pwl(0 0 50n 0 70n 1 4u 1 4.02u 0 6u 0 6.02u 1 8u 1 8.02u 0
+ 9u 0 9.02u {mid} 10u {mid} 10.02u 0 12u 0 12.02u {mid})
xboard rf_p rf_n env board pav_dbm={pav_dbm}

* CORE, BLOCKS AND STORAGE
* 25 units of 73 um square make the 200 pF of heron_wake, bottom plates on vss; 16.3 um units make 10 pF.
xcore rf_p rf_n vrail sense 0 0 rectifier_core
xbias vrail 0 ib_pg ib_demod bias
xdemod rf_p rf_n vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1
xstore0 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore1 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore2 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore3 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore4 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore5 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore6 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore7 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore8 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore9 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore10 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore11 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore12 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore13 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore14 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore15 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore16 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore17 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore18 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore19 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore20 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore21 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore22 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore23 vrail 0 cap_cmim w={store_side} l={store_side} m=1
xstore24 vrail 0 cap_cmim w={store_side} l={store_side} m=1
rload vrail 0 100k

* HELD RAIL
* With held = 1 the bench forces the rail, and sense sits on 1.0 V so that the shunt stays off: the source then
* takes what the rectifier delivers beyond its loads, which must be positive for the power to hold the rail.
* Otherwise sense is the rail, as in heron_wake.
vheld held_rail 0 1.32
rheld held_rail vrail {held > 0.5 ? 1m : 1e12}
vsense_held sense_low 0 1.0
rsense_low sense_low sense {held > 0.5 ? 1m : 1e12}
rsense_rail vrail sense {held > 0.5 ? 1e12 : 1m}

* As in stab, 1 TOhm from every node lets the operating point converge at ff_hot.
.option rshunt=1e12

.include ../spice/rectifier_core.spice
.include board.spice

.control
set num_threads=1
save v(vrail) v(sense) v(rf_p) v(rf_n) i(vheld)
+ v(xcore.xrectifier.xp) v(xcore.xrectifier.xn) v(xcore.xrectifier.gp_p) v(xcore.xrectifier.gp_n)
+ v(xcore.xrectifier.gn_p) v(xcore.xrectifier.gn_n)
+ v(xcore.xlimiter.c1) v(xcore.xlimiter.c2) v(xcore.xlimiter.gate) v(xcore.xlimiter.sd) v(xcore.xlimiter.sm)
+ v(ib_demod) v(xdemod.ap) v(xdemod.an) v(xdemod.hp) v(xdemod.hn) v(xdemod.env) v(xdemod.thr)
define peak(a, b) vecmax(abs(a - b))

* RUN
if held > 0.5
  echo clamp_mode held
  alter @venv[pwl] = [ 0 0 50n 0 70n $&held_amplitude ]
  tran 20p 1.5u 0 20p
  meas tran surplus avg i(vheld) from=1.0u to=1.5u
  let held_surplus_ua = 1e6*surplus
  print held_surplus_ua
else
  if storage_pf < 100
    echo clamp_mode fast
    tran 20p 3u 0 20p
  else
    echo clamp_mode full
    tran 20p 13.5u 0 20p
    meas tran cold_max_v max v(vrail) from=0 to=3u
    meas tran cold_end_v avg v(vrail) from=2.5u to=3u
    * each gap and the 0.3 us after the carrier returns
    meas tran gap_first min v(vrail) from=4u to=6.3u
    meas tran gap_second min v(vrail) from=8u to=9.3u
    meas tran gap_mid_min_v min v(vrail) from=10u to=12.3u
    let gap_min_v = min(gap_first, gap_second)
    print gap_min_v
  end
  * The post script refuses a highest rail that falls in the last 0.5 us, where the rail may still be rising.
  meas tran peak_v max v(vrail)
  let end_us = 1e6*time[length(time) - 1]
  print end_us
end

* DEVICE STRESS
* One line per device of the core and of the demodulator on the pins: name, oxide, then the largest |Vgs|,
* |Vgd| and |Vds| over the run.
let vr = v(vrail)
let zero = 0*vr
let sense = v(sense)
let xp = v(xcore.xrectifier.xp)
let xn = v(xcore.xrectifier.xn)
let gp_p = v(xcore.xrectifier.gp_p)
let gp_n = v(xcore.xrectifier.gp_n)
let gn_p = v(xcore.xrectifier.gn_p)
let gn_n = v(xcore.xrectifier.gn_n)
let pin_p = v(rf_p)
let pin_n = v(rf_n)

* rectifier
let gs = peak(gp_p, vr)
let gd = peak(gp_p, xp)
let ds = peak(xp, vr)
echo stress mp_switch_p lv $&gs $&gd $&ds
let gs = peak(gn_p, zero)
let gd = peak(gn_p, xp)
let ds = peak(xp, zero)
echo stress mn_switch_p lv $&gs $&gd $&ds
let gs = peak(gp_n, vr)
let gd = peak(gp_n, xn)
let ds = peak(xn, vr)
echo stress mp_switch_n lv $&gs $&gd $&ds
let gs = peak(gn_n, zero)
let gd = peak(gn_n, xn)
let ds = peak(xn, zero)
echo stress mn_switch_n lv $&gs $&gd $&ds
let gs = peak(vr, gp_p)
let gd = 0
let ds = gs
echo stress mn_feedback_gp_p hv $&gs $&gd $&ds
let gs = peak(vr, gp_n)
let ds = gs
echo stress mn_feedback_gp_n hv $&gs $&gd $&ds
let gs = peak(gn_p, zero)
let ds = gs
echo stress mn_feedback_gn_p hv $&gs $&gd $&ds
let gs = peak(gn_n, zero)
let ds = gs
echo stress mn_feedback_gn_n hv $&gs $&gd $&ds
let gs = peak(xn, gp_p)
let ds = gs
echo stress mp_feedforward_gp_p lv $&gs $&gd $&ds
let gs = peak(xp, gp_n)
let ds = gs
echo stress mp_feedforward_gp_n lv $&gs $&gd $&ds
let gs = peak(gn_p, pin_n)
let ds = gs
echo stress mp_feedforward_gn_p lv $&gs $&gd $&ds
let gs = peak(gn_n, pin_p)
let ds = gs
echo stress mp_feedforward_gn_n lv $&gs $&gd $&ds

* limiter
let c1 = v(xcore.xlimiter.c1)
let c2 = v(xcore.xlimiter.c2)
let gate = v(xcore.xlimiter.gate)
let sd = v(xcore.xlimiter.sd)
let sm = v(xcore.xlimiter.sm)
let gs = peak(c2, sd)
let gd = 0
let ds = gs
echo stress mp_diode lv $&gs $&gd $&ds
let gs = peak(c2, sm)
let gd = peak(c2, c1)
let ds = peak(c1, sm)
echo stress mp_mirror lv $&gs $&gd $&ds
let gs = peak(c1, sense)
let gd = peak(c1, gate)
let ds = peak(gate, sense)
echo stress mp_gain lv $&gs $&gd $&ds
let gs = peak(c1, zero)
let gd = peak(c1, gate)
let ds = peak(gate, zero)
echo stress mn_gain lv $&gs $&gd $&ds
let gs = peak(gate, zero)
let gd = peak(gate, vr)
let ds = peak(vr, zero)
echo stress mn_shunt lv $&gs $&gd $&ds

* demodulator on the pins
let ib = v(ib_demod)
let ap = v(xdemod.ap)
let an = v(xdemod.an)
let hp = v(xdemod.hp)
let hn = v(xdemod.hn)
let env = v(xdemod.env)
let thr = v(xdemod.thr)
let gs = peak(ib, ap)
let gd = peak(ib, vr)
let ds = peak(vr, ap)
echo stress mn_clamp_p lv $&gs $&gd $&ds
let gs = peak(ib, an)
let ds = peak(vr, an)
echo stress mn_clamp_n lv $&gs $&gd $&ds
let gs = peak(ib, hp)
let ds = peak(vr, hp)
echo stress mn_clamp_hp lv $&gs $&gd $&ds
let gs = peak(ib, hn)
let ds = peak(vr, hn)
echo stress mn_clamp_hn lv $&gs $&gd $&ds
let gs = peak(ap, env)
let gd = 0
let ds = gs
echo stress mn_env_p lv $&gs $&gd $&ds
let gs = peak(an, env)
let ds = gs
echo stress mn_env_n lv $&gs $&gd $&ds
let gs = peak(hp, thr)
let ds = gs
echo stress mn_half_p lv $&gs $&gd $&ds
let gs = peak(hn, thr)
let ds = gs
echo stress mn_half_n lv $&gs $&gd $&ds

* WELLS
* The NWells of the feedforward PMOS sit on their gate and switch nodes; below vss they inject into the substrate.
let low = -vecmin(xp)
echo well xp $&low
let low = -vecmin(xn)
echo well xn $&low
let low = -vecmin(gn_p)
echo well gn_p $&low
let low = -vecmin(gn_n)
echo well gn_n $&low
.endc
