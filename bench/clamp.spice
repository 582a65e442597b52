* heron-wake overload: +5 dBm switched on, 200 pF storage, highest rail and device stress

.param vdd=1.2 pav_dbm=5 ipreset=0

* READER
venv env 0 pwl(0 0 50n 0 70n 1)
xboard rf_p rf_n env board pav_dbm={pav_dbm}

* RAIL PRESET
* Off in the cold start. In the settled run it carries the rail to the limiter's static clamp in the operating
* point, and hands over to the carrier over the same 20 ns edge.
ipreset 0 vrail pwl(0 {ipreset} 50n {ipreset} 70n 0)

* CORE AND STORAGE
* 25 units of 73 um square make the 200 pF of heron_wake, bottom plates on vss.
xcore rf_p rf_n vrail vrail 0 rectifier_core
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

* As in stab, 1 TOhm from every node lets the operating point converge at ff_hot with the rail preset.
.option rshunt=1e12

.include ../spice/rectifier_core.spice
.include board.spice

.control
set num_threads=1
save v(vrail) v(rf_p) v(rf_n)
+ v(xcore.xrectifier.xp) v(xcore.xrectifier.xn) v(xcore.xrectifier.gp_p) v(xcore.xrectifier.gp_n)
+ v(xcore.xrectifier.gn_p) v(xcore.xrectifier.gn_n)
+ v(xcore.xlimiter.c1) v(xcore.xlimiter.c2) v(xcore.xlimiter.gate)
define peak(a, b) vecmax(abs(a - b))

* PHASES
* cold: from 0 V, long enough for the rail to settle onto the clamp at every corner, so that a late
* overshoot or a limiter that holds the rail low both show.
* settled: from the static clamp at 1 mA; the rail's slope over the last 2 us shows whether it has settled.
* The settled run lasts 40 us because the limiter's 20 nA cell takes 10 to 30 us to reach its static trip.
foreach run 0 1
  if $run > 0
    set phase = settled
    alterparam ipreset = 1m
    reset
    tran 20p 40u 0 20p
    meas tran rail_late avg v(vrail) from=39.8u to=40u
    meas tran rail_early avg v(vrail) from=37.8u to=38u
    let settled_v = rail_late
    let slope_mv_us = 1e3*(rail_late - rail_early)/2
    print settled_v slope_mv_us
  else
    set phase = cold
    tran 20p 8u 0 20p
    meas tran cold_max_v max v(vrail)
    meas tran cold_end_v avg v(vrail) from=7.5u to=8u
  end

  * LV DEVICE STRESS
  * One line per sg13_lv device: phase, device, then the largest |Vgs|, |Vgd| and |Vds|.
  let vr = v(vrail)
  let xp = v(xcore.xrectifier.xp)
  let xn = v(xcore.xrectifier.xn)
  let gp_p = v(xcore.xrectifier.gp_p)
  let gp_n = v(xcore.xrectifier.gp_n)
  let gn_p = v(xcore.xrectifier.gn_p)
  let gn_n = v(xcore.xrectifier.gn_n)
  let c1 = v(xcore.xlimiter.c1)
  let c2 = v(xcore.xlimiter.c2)
  let gate = v(xcore.xlimiter.gate)
  let zero = 0*vr
  let gs = peak(gp_p, vr)
  let gd = peak(gp_p, xp)
  let ds = peak(xp, vr)
  echo stress $phase mp_switch_p $&gs $&gd $&ds
  let gs = peak(gn_p, zero)
  let gd = peak(gn_p, xp)
  let ds = peak(xp, zero)
  echo stress $phase mn_switch_p $&gs $&gd $&ds
  let gs = peak(gp_n, vr)
  let gd = peak(gp_n, xn)
  let ds = peak(xn, vr)
  echo stress $phase mp_switch_n $&gs $&gd $&ds
  let gs = peak(gn_n, zero)
  let gd = peak(gn_n, xn)
  let ds = peak(xn, zero)
  echo stress $phase mn_switch_n $&gs $&gd $&ds
  let gs = peak(xn, gp_p)
  let gd = 0
  let ds = gs
  echo stress $phase mp_feedforward_gp_p $&gs $&gd $&ds
  let gs = peak(xp, gp_n)
  let ds = gs
  echo stress $phase mp_feedforward_gp_n $&gs $&gd $&ds
  let gs = peak(gn_p, v(rf_n))
  let ds = gs
  echo stress $phase mp_feedforward_gn_p $&gs $&gd $&ds
  let gs = peak(gn_n, v(rf_p))
  let ds = gs
  echo stress $phase mp_feedforward_gn_n $&gs $&gd $&ds
  let gs = peak(c2, vr)
  let ds = gs
  echo stress $phase mp_diode $&gs $&gd $&ds
  let gs = peak(c2, vr)
  let gd = peak(c2, c1)
  let ds = peak(c1, vr)
  echo stress $phase mp_mirror $&gs $&gd $&ds
  let gs = peak(c1, vr)
  let gd = peak(c1, gate)
  let ds = peak(gate, vr)
  echo stress $phase mp_gain $&gs $&gd $&ds
  let gs = peak(c1, zero)
  let gd = peak(c1, gate)
  let ds = peak(gate, zero)
  echo stress $phase mn_gain $&gs $&gd $&ds
  let gs = peak(gate, zero)
  let gd = peak(gate, vr)
  let ds = peak(vr, zero)
  echo stress $phase mn_shunt $&gs $&gd $&ds

  * The NWells of the feedforward PMOS sit on their gate and switch nodes; below vss they inject into the substrate.
  let well_xp = -vecmin(xp)
  let well_xn = -vecmin(xn)
  let well_gn_p = -vecmin(gn_p)
  let well_gn_n = -vecmin(gn_n)
  echo well $phase $&well_xp $&well_xn $&well_gn_p $&well_gn_n
end
.endc
