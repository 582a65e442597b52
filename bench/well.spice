* heron-wake NWell diodes: well current and forward bias at the sensitivity point and at +5 dBm

.param vdd=1.2 vref=0.6
.param ptop=-12 pstep=0.75 hold_us=0.6 ptop_high=5

* READER AND RAIL
* Four levels step down through the sensitivity point with the rail held at 1.0 V; the level where the rail
* source's current crosses zero is the point where the rectifier alone holds 1.0 V. The last level has +5 dBm
* with the rail held at 1.32 V, the top of its range, where the wells swing furthest.
.param a_high=1 a0={10**((ptop-ptop_high)/20)} a1={10**((ptop-pstep-ptop_high)/20)}
.param a2={10**((ptop-2*pstep-ptop_high)/20)} a3={10**((ptop-3*pstep-ptop_high)/20)}
.param t1={hold_us*1u} t2={2*t1} t3={3*t1} t4={4*t1}
venv env 0 pwl(0 {a0} {t1} {a0} {t1+20n} {a1} {t2} {a1} {t2+20n} {a2} {t3} {a2} {t3+20n} {a3} {t4} {a3}
+ {t4+20n} {a_high})
vforce force 0 pwl(0 1.0 {t4} 1.0 {t4+20n} 1.32)
vam_rail force vrail 0
xboard board_p board_n env board pav_dbm={ptop_high}
vpin_p board_p rf_p 0
vpin_n board_n rf_n 0

* MACRO
* The analog blocks of heron_wake as in the sensitivity bench, with the rail held by the bench.
xcore rf_p rf_n vrail vrail 0 0 rectifier_core
xbias vrail 0 ib_pg ib_demod bias
xpg vrail 0 vref_pin ib_pg vrail 0 0 0 0 pgood power_good
xdemod rf_p rf_n vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1
xpgood_load pgood_bar pgood vrail 0 sg13g2_inv_1
vref_source vref_source 0 {vref}
rref vref_source vref_pin 10k
rload vrail 0 100k
.option rshunt=1e12
.nodeset v(xcore.xrectifier.xp)=1.0 v(xcore.xrectifier.xn)=1.0 v(xcore.xrectifier.gp_p)=1.0
+ v(xcore.xrectifier.gp_n)=1.0 v(xcore.xrectifier.gp_stack_p)=0.5 v(xcore.xrectifier.gp_stack_n)=0.5
+ v(xcore.xrectifier.gn_p)=0 v(xcore.xrectifier.gn_n)=0 v(xcore.xrectifier.gn_stack_p)=0
+ v(xcore.xrectifier.gn_stack_n)=0

.csparam hold = {hold_us*1u}
.csparam p_top = {ptop}
.csparam p_step = {pstep}
.csparam p_high = {ptop_high}

.include ../spice/rectifier_core.spice
.include board.spice

.control
set num_threads=1
* The well current is the conduction of the kit's diode, its area and edge junctions; its capacitance is left out.
save i(vam_rail) v(vrail)
+ v(xcore.xrectifier.xp) v(xcore.xrectifier.xn) v(xcore.xrectifier.gn_p) v(xcore.xrectifier.gn_n)
+ @d.xcore.xrectifier.xdwell_xp.douter[id] @d.xcore.xrectifier.xdwell_xp.douteredge0[id]
+ @d.xcore.xrectifier.xdwell_xn.douter[id] @d.xcore.xrectifier.xdwell_xn.douteredge0[id]
+ @d.xcore.xrectifier.xdwell_gn_p.douter[id] @d.xcore.xrectifier.xdwell_gn_p.douteredge0[id]
+ @d.xcore.xrectifier.xdwell_gn_n.douter[id] @d.xcore.xrectifier.xdwell_gn_n.douteredge0[id]
let t_stop = 5*hold
tran 20p $&t_stop 0 20p

let well = @d.xcore.xrectifier.xdwell_xp.douter[id] + @d.xcore.xrectifier.xdwell_xp.douteredge0[id]
+ + @d.xcore.xrectifier.xdwell_xn.douter[id] + @d.xcore.xrectifier.xdwell_xn.douteredge0[id]
+ + @d.xcore.xrectifier.xdwell_gn_p.douter[id] + @d.xcore.xrectifier.xdwell_gn_p.douteredge0[id]
+ + @d.xcore.xrectifier.xdwell_gn_n.douter[id] + @d.xcore.xrectifier.xdwell_gn_n.douteredge0[id]

* LEVELS
* One line a level, read over its last 0.2 us (180 carrier cycles): available power, the rail source's
* current, the wells' current, the lowest point of each well and the highest of each PMOS switch drain.
let k = 0
while k < 5
  let t_to = (k + 1)*hold
  let t_from = t_to - 0.2u
  if k < 4
    let pav = p_top - k*p_step
  else
    let pav = p_high
  end
  meas tran level_source avg i(vam_rail) from=$&t_from to=$&t_to
  meas tran level_well avg well from=$&t_from to=$&t_to
  meas tran low_xp min v(xcore.xrectifier.xp) from=$&t_from to=$&t_to
  meas tran low_xn min v(xcore.xrectifier.xn) from=$&t_from to=$&t_to
  meas tran low_gn_p min v(xcore.xrectifier.gn_p) from=$&t_from to=$&t_to
  meas tran low_gn_n min v(xcore.xrectifier.gn_n) from=$&t_from to=$&t_to
  meas tran high_xp max v(xcore.xrectifier.xp) from=$&t_from to=$&t_to
  meas tran high_xn max v(xcore.xrectifier.xn) from=$&t_from to=$&t_to
  meas tran rail avg v(vrail) from=$&t_from to=$&t_to
  echo level $&pav $&level_source $&level_well $&rail $&low_xp $&low_xn $&low_gn_p $&low_gn_n $&high_xp $&high_xn
  let k = k + 1
end
.endc
