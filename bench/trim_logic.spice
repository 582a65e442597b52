.subckt trim_logic vrail vss clk rst_n start above fuse3 fuse2 fuse1 fuse0 trim3 trim2 trim1 trim0 hold code3 code2 code1 code0 done

* INPUTS
* One threshold and no unknown band, so that an input never reaches the flops as x.
asense [clk rst_n start above fuse3 fuse2 fuse1 fuse0] [d_clk d_rst_n d_start d_above d_fuse3 d_fuse2 d_fuse1 d_fuse0] trim_sense
.model trim_sense adc_bridge in_low=0.4 in_high=0.4

* SEARCH
asar [d_clk d_rst_n d_start d_above d_fuse3 d_fuse2 d_fuse1 d_fuse0]
+ [d_trim3 d_trim2 d_trim1 d_trim0 d_hold d_code3 d_code2 d_code1 d_code0 d_done] trim_sar_cosim
.model trim_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]

* OUTPUTS
* The bridge drives the top of the rail's range and the output inverters bring each level down to the rail,
* so they never sit half on. The bridge inverts (a 1 leaves it at 0 V) and the kit's inverter restores the
* sense. It has a buffer's output stage and half its transistors, and every transistor costs the wake run
* about 0.5% of its time.
adrive [d_trim3 d_trim2 d_trim1 d_trim0 d_hold d_code3 d_code2 d_code1 d_code0 d_done]
+ [a_trim3 a_trim2 a_trim1 a_trim0 a_hold a_code3 a_code2 a_code1 a_code0 a_done] trim_drive
.model trim_drive dac_bridge out_low=1.32 out_high=0 out_undef=0.66 t_rise=2n t_fall=2n

xtrim3 trim3 a_trim3 vrail vss sg13g2_inv_1
xtrim2 trim2 a_trim2 vrail vss sg13g2_inv_1
xtrim1 trim1 a_trim1 vrail vss sg13g2_inv_1
xtrim0 trim0 a_trim0 vrail vss sg13g2_inv_1
xhold hold a_hold vrail vss sg13g2_inv_1
xcode3 code3 a_code3 vrail vss sg13g2_inv_1
xcode2 code2 a_code2 vrail vss sg13g2_inv_1
xcode1 code1 a_code1 vrail vss sg13g2_inv_1
xcode0 code0 a_code0 vrail vss sg13g2_inv_1
xdone done a_done vrail vss sg13g2_inv_1
.ends trim_logic
