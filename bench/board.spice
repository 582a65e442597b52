* reader source and board network
* The network is designed once at tt for the most power into the pins and then serves every corner.
* With the thick-oxide switches the pins take about 72 kOhm in parallel with 36.7 fF at the sens bench's
* 1.0 V point at tt, 39.1 fF at ss_cold and 35.3 fF at ff_hot. 472 nH with a board capacitor designed for
* 38.0 fF of pins costs 0.11 dB at tt and 0.08 dB at ss_cold, where a design for tt alone would cost 0.36 dB
* at ss_cold, because extra capacitance detunes the network far faster than missing capacitance does.

.subckt board rf_p rf_n env pav_dbm=-12 lseries=472n cshunt=27.8f
.param freq=900meg quality=20
.param vpeak={sqrt(8*100*1e-3*10**(pav_dbm/10))}
.param rseries={2*3.141592653589793*freq*lseries/2/quality}

* SOURCE
* env is the carrier's envelope, 0 to 1 V, with the edges that the deck gives it.
bsrc_p src_p 0 v=0.5*vpeak*v(env)*sin(2*pi*freq*time)
bsrc_n src_n 0 v=-0.5*vpeak*v(env)*sin(2*pi*freq*time)
rsrc_p src_p out_p 50
rsrc_n src_n out_n 50

* L-MATCH
* Each inductor is ideal with the series resistance of Q = 20 at 900 MHz.
lser_p out_p mid_p {lseries/2}
rser_p mid_p rf_p {rseries}
lser_n out_n mid_n {lseries/2}
rser_n mid_n rf_n {rseries}
csh rf_p rf_n {cshunt}
.ends board
