.subckt heron_wake rf_p rf_n vrail vss vref trim3 trim2 trim1 trim0 hold pgood data rst_n start clk

* BLOCKS
xcore rf_p rf_n vrail vrail vss vss rectifier_core
xbias vrail vss ib_pg ib_demod bias
xpg vrail vss vref ib_pg trim3 trim2 trim1 trim0 hold pgood power_good
xdemod rf_p rf_n vrail vss ib_demod data demodulator

* STORAGE
* 25 units of 73 um square make 200 pF. The bottom plate goes to vss, so its substrate capacitance is shorted.
xstore0 vrail vss cap_cmim w=73u l=73u m=1
xstore1 vrail vss cap_cmim w=73u l=73u m=1
xstore2 vrail vss cap_cmim w=73u l=73u m=1
xstore3 vrail vss cap_cmim w=73u l=73u m=1
xstore4 vrail vss cap_cmim w=73u l=73u m=1
xstore5 vrail vss cap_cmim w=73u l=73u m=1
xstore6 vrail vss cap_cmim w=73u l=73u m=1
xstore7 vrail vss cap_cmim w=73u l=73u m=1
xstore8 vrail vss cap_cmim w=73u l=73u m=1
xstore9 vrail vss cap_cmim w=73u l=73u m=1
xstore10 vrail vss cap_cmim w=73u l=73u m=1
xstore11 vrail vss cap_cmim w=73u l=73u m=1
xstore12 vrail vss cap_cmim w=73u l=73u m=1
xstore13 vrail vss cap_cmim w=73u l=73u m=1
xstore14 vrail vss cap_cmim w=73u l=73u m=1
xstore15 vrail vss cap_cmim w=73u l=73u m=1
xstore16 vrail vss cap_cmim w=73u l=73u m=1
xstore17 vrail vss cap_cmim w=73u l=73u m=1
xstore18 vrail vss cap_cmim w=73u l=73u m=1
xstore19 vrail vss cap_cmim w=73u l=73u m=1
xstore20 vrail vss cap_cmim w=73u l=73u m=1
xstore21 vrail vss cap_cmim w=73u l=73u m=1
xstore22 vrail vss cap_cmim w=73u l=73u m=1
xstore23 vrail vss cap_cmim w=73u l=73u m=1
xstore24 vrail vss cap_cmim w=73u l=73u m=1
xwire_rail vrail vss cparasitic c=60f

* TEST PIN PULL-DOWNS
* Long channels keep the tester's drive below 2 uA, and nothing flows with the pins open.
xpull_rst_n rst_n vrail vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1
xpull_start start vrail vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1
xpull_clk clk vrail vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1
.ends heron_wake
