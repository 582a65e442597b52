v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled differential-drive rectifier: each switch gate is coupled from the opposite pin and biased} 0 -660 0 0 0.3 0.3 {}
T {by a stack of two hv feedback diodes against an SBB feedforward diode (A High Dynamic Range Differential Rectifier} 0 -630 0 0 0.3 0.3 {}
T {for RF Energy Harvesting, Section III). Cap top plates face the switches. The switches are thick oxide because a gate} 0 -600 0 0 0.3 0.3 {}
T {coupled from the opposite pin sees both swings against its drain: 2.0 to 2.8 V on thin oxide, rated 1.65 V.} 0 -570 0 0 0.3 0.3 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=rf_p}
C {ipin.sym} 0 -370 0 0 {name=p2 lab=rf_n}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=vrail}
C {iopin.sym} 0 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=c_couple_p model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=xp}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=rf_p}
T {0.50 pF, bottom plate on the pin: 2% of the swing is lost to the switch node's 10 fF} 140 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 450 -200 0 0 {name=c_gate_gp_p model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -230 0 0 {name=l3 lab=gp_p}
C {lab_pin.sym} 450 -170 0 0 {name=l4 lab=rf_n}
T {108 fF against 6 to 11 fF of thick-oxide gate: 88% of the swing reaches the PMOS gate} 390 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=c_gate_gn_p model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l5 lab=gn_p}
C {lab_pin.sym} 700 -170 0 0 {name=l6 lab=rf_n}
T {108 fF against 6 to 12 fF of gate and 15 fF of well: about 78% reaches the NMOS gate} 640 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=mp_switch_p l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=vrail}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=gp_p}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 220 0 0 1 {name=l10 lab=vrail}
T {thick oxide at its rated L of 0.5 um; 6 um, 1.5 times the NMOS for equal on-resistance} 140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=mn_switch_p l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=gn_p}
C {lab_pin.sym} 220 230 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l14 lab=vss}
T {thick oxide at its rated L of 0.6 um; 4 um sets about 76 kOhm at the sensitivity point (tt)} 140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=mn_feedback_gp_upper_p l=0.6u w=1.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l15 lab=vrail}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=vrail}
C {lab_pin.sym} 520 30 0 1 {name=l17 lab=gp_stack_p}
C {lab_pin.sym} 520 0 0 1 {name=l18 lab=vss}
T {feedback, upper of two: the PMOS gate's low peak stays two hv diodes under vrail, since one diode left a thick-oxide switch about 1 dB short} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=mn_feedback_gn_upper_p l=0.6u w=1.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l19 lab=gn_p}
C {lab_pin.sym} 480 200 0 0 {name=l20 lab=gn_p}
C {lab_pin.sym} 520 230 0 1 {name=l21 lab=gn_stack_p}
C {lab_pin.sym} 520 200 0 1 {name=l22 lab=vss}
T {feedback, upper of two: the NMOS gate's high peak stays two hv diodes over vss; L = 0.6 um, the rated length} 440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=mp_feedforward_gp_p l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=gp_p}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=xn}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=xn}
T {feedforward: ties the PMOS gate to the in-phase switch node while the feedback is off; L = 4 um lets the feedback win above 1.1 V} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=mp_feedforward_gn_p l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l27 lab=rf_n}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=gn_p}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=gn_p}
C {lab_pin.sym} 820 200 0 1 {name=l30 lab=gn_p}
T {feedforward from the opposite pin: lifts the NMOS gate on its own drive while the feedback is off; fed from the switch node it held both switches half on at idle (7 uA)} 740 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=c_couple_n model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 1300 -170 0 0 {name=l32 lab=rf_n}
T {0.50 pF, bottom plate on the pin: 2% of the swing is lost to the switch node's 10 fF} 1240 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -200 0 0 {name=c_gate_gp_n model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 -230 0 0 {name=l33 lab=gp_n}
C {lab_pin.sym} 1550 -170 0 0 {name=l34 lab=rf_p}
T {108 fF against 6 to 11 fF of thick-oxide gate: 88% of the swing reaches the PMOS gate} 1490 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=c_gate_gn_n model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l35 lab=gn_n}
C {lab_pin.sym} 1800 -170 0 0 {name=l36 lab=rf_p}
T {108 fF against 6 to 12 fF of gate and 15 fF of well: about 78% reaches the NMOS gate} 1740 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=mp_switch_n l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l37 lab=vrail}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=gp_n}
C {lab_pin.sym} 1320 30 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 1320 0 0 1 {name=l40 lab=vrail}
T {thick oxide at its rated L of 0.5 um; 6 um, 1.5 times the NMOS for equal on-resistance} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=mn_switch_n l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=gn_n}
C {lab_pin.sym} 1320 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l44 lab=vss}
T {thick oxide at its rated L of 0.6 um; 4 um sets about 76 kOhm at the sensitivity point (tt)} 1240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=mn_feedback_gp_upper_n l=0.6u w=1.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=vrail}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=vrail}
C {lab_pin.sym} 1620 30 0 1 {name=l47 lab=gp_stack_n}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=vss}
T {feedback, upper of two: the PMOS gate's low peak stays two hv diodes under vrail, since one diode left a thick-oxide switch about 1 dB short} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=mn_feedback_gn_upper_n l=0.6u w=1.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 lab=gn_n}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=gn_n}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=gn_stack_n}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=vss}
T {feedback, upper of two: the NMOS gate's high peak stays two hv diodes over vss; L = 0.6 um, the rated length} 1540 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=mp_feedforward_gp_n l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l53 lab=gp_n}
C {lab_pin.sym} 1880 0 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 1920 30 0 1 {name=l55 lab=xp}
C {lab_pin.sym} 1920 0 0 1 {name=l56 lab=xp}
T {feedforward: ties the PMOS gate to the in-phase switch node while the feedback is off; L = 4 um lets the feedback win above 1.1 V} 1840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=mp_feedforward_gn_n l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l57 lab=rf_p}
C {lab_pin.sym} 1880 200 0 0 {name=l58 lab=gn_n}
C {lab_pin.sym} 1920 230 0 1 {name=l59 lab=gn_n}
C {lab_pin.sym} 1920 200 0 1 {name=l60 lab=gn_n}
T {feedforward from the opposite pin: lifts the NMOS gate on its own drive while the feedback is off; fed from the switch node it held both switches half on at idle (7 uA)} 1840 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=w_rf_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l61 lab=rf_p}
C {lab_pin.sym} 200 530 0 0 {name=l62 lab=vss}
T {pin wire and the bottom plates of three cap_cmim, Metal5 7.1 aF/um2 and 28 aF/um} 140 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 500 0 0 {name=w_rf_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 470 0 0 {name=l63 lab=rf_n}
C {lab_pin.sym} 360 530 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 500 0 0 {name=w_xp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l65 lab=xp}
C {lab_pin.sym} 520 530 0 0 {name=l66 lab=vss}
T {switch node wiring} 460 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 680 500 0 0 {name=w_xn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 680 470 0 0 {name=l67 lab=xn}
C {lab_pin.sym} 680 530 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 500 0 0 {name=w_gp_p model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l69 lab=gp_p}
C {lab_pin.sym} 840 530 0 0 {name=l70 lab=vss}
T {gate wiring} 780 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=w_gp_n model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l71 lab=gp_n}
C {lab_pin.sym} 1000 530 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 500 0 0 {name=w_gn_p model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1160 470 0 0 {name=l73 lab=gn_p}
C {lab_pin.sym} 1160 530 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 500 0 0 {name=w_gn_n model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l75 lab=gn_n}
C {lab_pin.sym} 1320 530 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 500 0 0 {name=well_xp model=cparasitic C=14.9f spiceprefix=X}
C {lab_pin.sym} 1480 470 0 0 {name=l77 lab=xp}
C {lab_pin.sym} 1480 530 0 0 {name=l78 lab=vss}
T {NWell of each feedforward PMOS as drawn, 6.32 x 2.40 um: the kit's NWell-substrate junction gives 14.9 fF at 0 V} 1420 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1640 500 0 0 {name=well_xn model=cparasitic C=14.9f spiceprefix=X}
C {lab_pin.sym} 1640 470 0 0 {name=l79 lab=xn}
C {lab_pin.sym} 1640 530 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=well_gn_p model=cparasitic C=14.9f spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l81 lab=gn_p}
C {lab_pin.sym} 1800 530 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1960 500 0 0 {name=well_gn_n model=cparasitic C=14.9f spiceprefix=X}
C {lab_pin.sym} 1960 470 0 0 {name=l83 lab=gn_n}
C {lab_pin.sym} 1960 530 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 500 0 0 {name=w_vrail model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l85 lab=vrail}
C {lab_pin.sym} 2120 530 0 0 {name=l86 lab=vss}
T {Well diodes: each feedforward PMOS's NWell on its RF node, as drawn, against the substrate. The kit's ddnwpsub stalls} 200 640 0 0 0.2 0.2 {}
T {a transient, so nwell_diode below carries its two conduction junctions alone and the well loads above carry the capacitance.} 200 665 0 0 0.2 0.2 {}
T {LVS drops every dwell_ instance, as it drops the cparasitic loads.} 200 690 0 0 0.2 0.2 {}
C {sg13g2_pr/dantenna.sym} 200 780 0 0 {name=dwell_xp model=nwell_diode w=6.32u l=2.40u spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l87 lab=xp}
C {lab_pin.sym} 200 810 0 0 {name=l88 lab=vss}
C {sg13g2_pr/dantenna.sym} 360 780 0 0 {name=dwell_xn model=nwell_diode w=6.32u l=2.40u spiceprefix=X}
C {lab_pin.sym} 360 750 0 0 {name=l89 lab=xn}
C {lab_pin.sym} 360 810 0 0 {name=l90 lab=vss}
C {sg13g2_pr/dantenna.sym} 520 780 0 0 {name=dwell_gn_p model=nwell_diode w=6.32u l=2.40u spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l91 lab=gn_p}
C {lab_pin.sym} 520 810 0 0 {name=l92 lab=vss}
C {sg13g2_pr/dantenna.sym} 680 780 0 0 {name=dwell_gn_n model=nwell_diode w=6.32u l=2.40u spiceprefix=X}
C {lab_pin.sym} 680 750 0 0 {name=l93 lab=gn_n}
C {lab_pin.sym} 680 810 0 0 {name=l94 lab=vss}
T {15.2 um2 and 17.4 um of edge: 31 nA at -0.5 V and 50 uA at -0.9 V (25 C), 0.5 and 104 uA at 85 C} 140 830 0 0 0.15 0.15 {}
C {devices/code_shown.sym} 900 740 0 0 {name=nwell_model only_toplevel=false value="
* conduction of the kit's ddnwpsub (diodes.lib, xd = 0): area junction and edge junction, no capacitance
.subckt nwell_diode sub nwell w=3u l=3u
douter sub nwell dsub_mod area='w*l*1e12' pj=0
douteredge0 sub nwell dsubedge0_mod area='2*(w+l)*1e6' pj='2*(w+l)*1e6'
.model dsub_mod d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112 bv=94.7 nbv=6
+ tcv=-422.386e-6 isr=86e-18 rs=5e5
.model dsubedge0_mod d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 jsw=17.26e-18 ik=1.023e-9 xti=2.112
+ bv=13.54 tcv=-747.415e-6 isr=10e-18 nbv=0.5 rs=10e3
.ends nwell_diode
"}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 0 0 0 {name=mn_feedback_gp_lower_p l=0.6u w=1.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=l100 lab=gp_stack_p}
C {lab_pin.sym} 630 0 0 0 {name=l101 lab=gp_stack_p}
C {lab_pin.sym} 670 30 0 1 {name=l102 lab=gp_p}
C {lab_pin.sym} 670 0 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 200 0 0 {name=mn_feedback_gn_lower_p l=0.6u w=1.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 170 0 1 {name=l104 lab=gn_stack_p}
C {lab_pin.sym} 630 200 0 0 {name=l105 lab=gn_stack_p}
C {lab_pin.sym} 670 230 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 670 200 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 0 0 0 {name=mn_feedback_gp_lower_n l=0.6u w=1.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l120 lab=gp_stack_n}
C {lab_pin.sym} 1730 0 0 0 {name=l121 lab=gp_stack_n}
C {lab_pin.sym} 1770 30 0 1 {name=l122 lab=gp_n}
C {lab_pin.sym} 1770 0 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 200 0 0 {name=mn_feedback_gn_lower_n l=0.6u w=1.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l124 lab=gn_stack_n}
C {lab_pin.sym} 1730 200 0 0 {name=l125 lab=gn_stack_n}
C {lab_pin.sym} 1770 230 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1770 200 0 1 {name=l127 lab=vss}
T {feedback, lower of two: same size, body on vss} 590 100 0 0 0.15 0.15 {}
T {feedback, lower of two: same size, source on vss} 590 300 0 0 0.15 0.15 {}
T {feedback, lower of two: same size, body on vss} 1690 100 0 0 0.15 0.15 {}
T {feedback, lower of two: same size, source on vss} 1690 300 0 0 0.15 0.15 {}
