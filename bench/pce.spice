* heron-wake power conversion efficiency against pin power, steady-rail set-up

.param vdd=1.2 vref=0.6 ptop=-11.0

* READER
* 1 dB steps from -22 dBm to -14 dBm held 0.7 us, then 0.25 dB steps from -12.25 dBm to ptop held 2.5 us,
* where the limiter sets the upper end of the range. Each held level costs about 2.5 CPU-minutes at tt.
* Amplitudes are relative to ptop.
venv env 0 pwl(0 0.28184 1.00u 0.28184 1.02u 0.31623 1.70u 0.31623
+ 1.72u 0.35481 2.40u 0.35481 2.42u 0.39811 3.10u 0.39811
+ 3.12u 0.44668 3.80u 0.44668 3.82u 0.50119 4.50u 0.50119
+ 4.52u 0.56234 5.20u 0.56234 5.22u 0.63096 5.90u 0.63096
+ 5.92u 0.70795 6.60u 0.70795 6.62u 0.86596 9.10u 0.86596
+ 9.12u 0.89125 11.60u 0.89125 11.62u 0.91728 14.10u 0.91728
+ 14.12u 0.94406 16.60u 0.94406 16.62u 0.97163 19.10u 0.97163
+ 19.12u 1.00000 21.60u 1.00000)
xboard board_p board_n env board pav_dbm={ptop}
vpin_p board_p rf_p 0
vpin_n board_n rf_n 0

* MACRO
* The two cells of rectifier_core sit apart here so that the limiter's current can be read. The other
* analog blocks share one ammeter; trim code 1000, no hysteresis hold.
xrectifier rf_p rf_n rect_out 0 rectifier
vam_rect rect_out vrail 0
xlimiter limiter_sense limiter_rail 0 0 limiter
vam_limiter_sense vrail limiter_sense 0
vam_limiter_rail vrail limiter_rail 0
vam_blocks vrail blocks 0
xbias blocks 0 ib_pg ib_demod bias
xpg blocks 0 vref_pin ib_pg blocks 0 0 0 0 pgood power_good
xdemod rf_p rf_n blocks 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1
xpgood_load pgood_bar pgood vrail 0 sg13g2_inv_1
vref_source vref_source 0 {vref}
rref vref_source vref_pin 10k
vam_load vrail load 0
rload load 0 100k
vam_hold vrail hold 0
chold hold 0 10p
.ic v(vrail)=0.26
* The thick-oxide switches' gates start off and their floating nodes get starting guesses, as in sens; without
* them the operating point failed at ss_cold.
.ic v(xrectifier.gp_p)=0.26 v(xrectifier.gp_n)=0.26 v(xrectifier.gn_p)=0 v(xrectifier.gn_n)=0
.nodeset v(xrectifier.xp)=0.26 v(xrectifier.xn)=0.26 v(xrectifier.gp_stack_p)=0.13 v(xrectifier.gp_stack_n)=0.13
+ v(xrectifier.gn_stack_p)=0 v(xrectifier.gn_stack_n)=0
* At ss_cold the operating point with the rail held failed gmin and source stepping, because the idle switch
* nodes float between two off switches, and the run then started from a rail near 0 V. 1 TOhm from every node
* (about 1 pA each) lets it converge.
.option rshunt=1e12

.include board.spice

* Trapezoidal steps of 40 ps take 0.6 of the CPU time of gear at 20 ps. At tt they gave a peak PCE 0.18 points
* higher and a range 0.02 dB shorter than gear at 20 ps.
.option method=trap

.control
set num_threads=1
save v(vrail) v(rf_p) v(rf_n) i(vpin_p) i(vpin_n) i(vam_rect) i(vam_limiter_sense) i(vam_limiter_rail)
+ i(vam_blocks) i(vam_load) i(vam_hold)
tran 40p 21.6u 0 40p
let pin = (v(rf_p) - v(rf_n))*(i(vpin_p) - i(vpin_n))/2
let limiter = i(vam_limiter_sense) + i(vam_limiter_rail)

* LEVELS
* Each level is read in its last two windows of 0.2 us, 180 whole carrier cycles each.
compose level_end values 1.0u 1.7u 2.4u 3.1u 3.8u 4.5u 5.2u 5.9u 6.6u
+ 9.1u 11.6u 14.1u 16.6u 19.1u 21.6u
let n = length(level_end)
let level = vector(n)
let pav_v = (level lt 9)*(-22 + level) + (level ge 9)*(-12.25 + 0.25*(level - 9))
let rail_e = vector(n)
let rail_l = vector(n)
let hold_e = vector(n)
let hold_l = vector(n)
let pin_e = vector(n)
let pin_l = vector(n)
let rect_e = vector(n)
let rect_l = vector(n)
let load_e = vector(n)
let load_l = vector(n)
let blocks_e = vector(n)
let blocks_l = vector(n)
let limiter_e = vector(n)
let limiter_l = vector(n)
let k = 0
while k < n
  let t_to = level_end[k]
  let t_mid = t_to - 0.2u
  let t_from = t_to - 0.4u
  meas tran level_rail_e avg v(vrail) from=$&t_from to=$&t_mid
  meas tran level_rail_l avg v(vrail) from=$&t_mid to=$&t_to
  meas tran level_hold_e avg i(vam_hold) from=$&t_from to=$&t_mid
  meas tran level_hold_l avg i(vam_hold) from=$&t_mid to=$&t_to
  meas tran level_pin_e avg pin from=$&t_from to=$&t_mid
  meas tran level_pin_l avg pin from=$&t_mid to=$&t_to
  meas tran level_rect_e avg i(vam_rect) from=$&t_from to=$&t_mid
  meas tran level_rect_l avg i(vam_rect) from=$&t_mid to=$&t_to
  meas tran level_load_e avg i(vam_load) from=$&t_from to=$&t_mid
  meas tran level_load_l avg i(vam_load) from=$&t_mid to=$&t_to
  meas tran level_blocks_e avg i(vam_blocks) from=$&t_from to=$&t_mid
  meas tran level_blocks_l avg i(vam_blocks) from=$&t_mid to=$&t_to
  meas tran level_limiter_e avg limiter from=$&t_from to=$&t_mid
  meas tran level_limiter_l avg limiter from=$&t_mid to=$&t_to
  let rail_e[k] = level_rail_e
  let rail_l[k] = level_rail_l
  let hold_e[k] = level_hold_e
  let hold_l[k] = level_hold_l
  let pin_e[k] = level_pin_e
  let pin_l[k] = level_pin_l
  let rect_e[k] = level_rect_e
  let rect_l[k] = level_rect_l
  let load_e[k] = level_load_e
  let load_l[k] = level_load_l
  let blocks_e[k] = level_blocks_e
  let blocks_l[k] = level_blocks_l
  let limiter_e[k] = level_limiter_e
  let limiter_l[k] = level_limiter_l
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
let rect_early = tran1.rect_e
let rect = tran1.rect_l
let load_early = tran1.load_e
let load = tran1.load_l
let blocks_early = tran1.blocks_e
let blocks = tran1.blocks_l
let limiter_early = tran1.limiter_e
let limiter = tran1.limiter_l
setscale pav_dbm
wrdata pce.txt rail_early rail hold_early hold pin_early pin rect_early rect load_early load blocks_early blocks limiter_early limiter
.endc
