* heron-wake quiescent current, rail forced through 1 kOhm, no RF

.param vdd=1.2 vref=0.6

* SUPPLY
* The rail comes up from 0 V, so that the operating point is the trivial one and every latch and the bias
* start as they do in use.
vsupply supply 0 pwl(0 0 20u {vdd})
rsupply supply vrail 1k

* MACRO
xdut rf_p rf_n vrail 0 vref_pin trim3 trim2 trim1 trim0 hold pgood data rst_n start clk heron_wake
venv env 0 0
xboard rf_p rf_n env board
vref_source vref_source 0 {vref}
rref vref_source vref_pin 10k
xdata_load data_bar data vrail 0 sg13g2_inv_1
xpgood_load pgood_bar pgood vrail 0 sg13g2_inv_1

* TRIM LOGIC
* Test pins on their pull-downs, fuses at the nominal code 1000.
xlogic vrail 0 clk rst_n start pgood vrail 0 0 0 trim3 trim2 trim1 trim0 hold code3 code2 code1 code0 done trim_logic

* SPLIT
* A second copy of the four blocks, each fed through its own ammeter, gives each block's share. The
* difference from the total is the logic's buffers, the pull-downs and the output loads.
vsplit split_supply 0 pwl(0 0 20u {vdd})
rsplit split_supply split_rail 1k
csplit split_rail 0 10p
vam_core split_rail rail_core 0
vam_bias split_rail rail_bias 0
vam_pg split_rail rail_pg 0
vam_demod split_rail rail_demod 0
xsplit_core split_rf_p split_rf_n rail_core rail_core 0 0 rectifier_core
xsplit_bias rail_bias 0 split_ib_pg split_ib_demod bias
xsplit_pg rail_pg 0 split_vref_pin split_ib_pg rail_pg 0 0 0 0 split_pgood power_good
xsplit_demod split_rf_p split_rf_n rail_demod 0 split_ib_demod split_data demodulator
xsplit_board split_rf_p split_rf_n env board
rsplit_ref vref_source split_vref_pin 10k
xsplit_data_load split_data_bar split_data split_rail 0 sg13g2_inv_1
xsplit_pgood_load split_pgood_bar split_pgood split_rail 0 sg13g2_inv_1

.include ../spice/rectifier_core.spice
.include ../spice/heron_wake.spice
.include board.spice
.include trim_logic.spice

.control
set num_threads=1
set xtrtol=7
save v(vrail) v(pgood) v(data) i(vsupply) i(vam_core) i(vam_bias) i(vam_pg) i(vam_demod)
tran 100n 200u

* SETTLING
* The total is averaged over two windows, and a run whose windows differ by more than 1% prints no figure.
meas tran early_a avg i(vsupply) from=100u to=150u
meas tran iq_a avg i(vsupply) from=150u to=200u
meas tran core_a avg i(vam_core) from=150u to=200u
meas tran bias_a avg i(vam_bias) from=150u to=200u
meas tran pg_a avg i(vam_pg) from=150u to=200u
meas tran demod_a avg i(vam_demod) from=150u to=200u
meas tran rail_v avg v(vrail) from=150u to=200u
meas tran pgood_v avg v(pgood) from=150u to=200u
meas tran data_v avg v(data) from=150u to=200u
let drift = abs(early_a/iq_a - 1)
let iq_drift_pct = 100*drift
let core_ua = 1e6*core_a
let bias_ua = 1e6*bias_a
let pg_ua = 1e6*pg_a
let demod_ua = 1e6*demod_a
print iq_drift_pct core_ua bias_ua pg_ua demod_ua rail_v pgood_v data_v
if drift > 0.01
  echo "iq_ua = unsettled"
else
  let iq_ua = -1e6*iq_a
  let other_ua = iq_ua - core_ua - bias_ua - pg_ua - demod_ua
  print iq_ua other_ua
end
.endc
