v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Envelope doubler on each pin, and a half-scale doubler into a peak store for the slicing level thr} 0 -520 0 0 0.4 0.4 {}
T {thr is held at DC by its own diodes and sink, so it holds at every carrier length. With no carrier it rests on a floor above env's off level,
because its clamps and diodes run at about half the envelope's current density on 5 um channels, and the input pair leans a further 20 mV toward off.
When the carrier stops, thr decays only onto that floor and env falls below it, so data is low whenever there is no carrier.} 0 -480 0 0 0.3 0.3 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=rf_p}
C {ipin.sym} 0 -370 0 0 {name=p2 lab=rf_n}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=vrail}
C {iopin.sym} 0 -310 0 0 {name=p4 lab=vss}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=ib_demod}
C {opin.sym} 0 -250 0 0 {name=p6 lab=data}
T {Bias} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -100 0 0 {name=mn_ref_top l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 1 {name=l1 lab=ib_demod}
C {lab_pin.sym} 130 -100 0 0 {name=l2 lab=ib_demod}
C {lab_pin.sym} 170 -70 0 1 {name=l3 lab=nref}
C {lab_pin.sym} 170 -100 0 1 {name=l4 lab=vss}
T {dense diode on the reference lifts ib_demod to the clamp gate level} 90 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 -100 0 0 {name=mn_ref l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 690 -130 0 1 {name=l5 lab=nref}
C {lab_pin.sym} 650 -100 0 0 {name=l6 lab=nref}
C {lab_pin.sym} 690 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 690 -100 0 1 {name=l8 lab=vss}
T {mirror reference, 50 nA in weak inversion} 610 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1190 -100 0 0 {name=c_clamp_gate model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1190 -130 0 1 {name=l9 lab=ib_demod}
C {lab_pin.sym} 1190 -70 0 1 {name=l10 lab=vss}
T {96 fF holds the clamp gates against the carrier's kick} 1130 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 -100 0 0 {name=mn_env_sink l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 -130 0 1 {name=l11 lab=env}
C {lab_pin.sym} 1690 -100 0 0 {name=l12 lab=nref}
C {lab_pin.sym} 1730 -70 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1730 -100 0 1 {name=l14 lab=vss}
T {88 nA: env falls through thr within 0.2 us of the carrier stopping, also on the bias's 26 nA at ss_cold} 1650 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -100 0 0 {name=mn_thr_sink l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -130 0 1 {name=l19 lab=thr}
C {lab_pin.sym} 2730 -100 0 0 {name=l20 lab=nref}
C {lab_pin.sym} 2770 -70 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 2770 -100 0 1 {name=l22 lab=vss}
T {6 nA sets thr's level under carrier and its floor; on 1.35 pF, 4.4 mV/us of droop} 2690 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 -100 0 0 {name=mn_pbias l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3290 -130 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 3250 -100 0 0 {name=l24 lab=nref}
C {lab_pin.sym} 3290 -70 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 3290 -100 0 1 {name=l26 lab=vss}
T {25 nA into mp_pbias; L = 4 um against its high drain} 3210 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3790 -100 0 0 {name=mp_pbias l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3810 -130 0 1 {name=l27 lab=vrail}
C {lab_pin.sym} 3770 -100 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 3810 -70 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 3810 -100 0 1 {name=l30 lab=vrail}
T {PMOS reference for the tail and the gain stage} 3730 -50 0 0 0.15 0.15 {}
T {Detector} 0 70 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 150 0 0 {name=c_couple_p model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 120 0 1 {name=l31 lab=rf_p}
C {lab_pin.sym} 150 180 0 1 {name=l32 lab=ap}
T {3.2 fF: a third of the pin swing reaches ap, top plate on the pin} 90 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 670 150 0 0 {name=c_couple_n model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 670 120 0 1 {name=l33 lab=rf_n}
C {lab_pin.sym} 670 180 0 1 {name=l34 lab=an}
T {as c_couple_p} 610 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 150 0 0 {name=mn_clamp_p l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 120 0 1 {name=l35 lab=vrail}
C {lab_pin.sym} 1170 150 0 0 {name=l36 lab=ib_demod}
C {lab_pin.sym} 1210 180 0 1 {name=l37 lab=ap}
C {lab_pin.sym} 1210 150 0 1 {name=l38 lab=vss}
T {clamps the trough of ap from the rail, so the bias carries no RF charge} 1130 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 150 0 0 {name=mn_clamp_n l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 120 0 1 {name=l39 lab=vrail}
C {lab_pin.sym} 1690 150 0 0 {name=l40 lab=ib_demod}
C {lab_pin.sym} 1730 180 0 1 {name=l41 lab=an}
C {lab_pin.sym} 1730 150 0 1 {name=l42 lab=vss}
T {as mn_clamp_p} 1650 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 150 0 0 {name=mn_env_p l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2250 120 0 1 {name=l43 lab=ap}
C {lab_pin.sym} 2210 150 0 0 {name=l44 lab=ap}
C {lab_pin.sym} 2250 180 0 1 {name=l45 lab=env}
C {lab_pin.sym} 2250 150 0 1 {name=l46 lab=vss}
T {peak diode of the doubler; small, to keep ap and env light} 2170 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 150 0 0 {name=mn_env_n l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 120 0 1 {name=l47 lab=an}
C {lab_pin.sym} 2730 150 0 0 {name=l48 lab=an}
C {lab_pin.sym} 2770 180 0 1 {name=l49 lab=env}
C {lab_pin.sym} 2770 150 0 1 {name=l50 lab=vss}
T {as mn_env_p} 2690 200 0 0 0.15 0.15 {}
T {Slicing level} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 400 0 0 {name=c_half_p model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 370 0 1 {name=l_c_half_p_t lab=rf_p}
C {lab_pin.sym} 150 430 0 1 {name=l_c_half_p_b lab=hp}
T {2.1 fF into hp and c_shunt_p: hp swings about 0.4 of ap, so thr settles near the middle of env's swing; top plate on the pin} 90 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 670 400 0 0 {name=c_half_n model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 670 370 0 1 {name=l_c_half_n_t lab=rf_n}
C {lab_pin.sym} 670 430 0 1 {name=l_c_half_n_b lab=hn}
T {as c_half_p} 610 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 150 650 0 0 {name=c_shunt_p model=cap_cmim w=1.7e-6 l=1.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 620 0 1 {name=l_c_shunt_p_t lab=hp}
C {lab_pin.sym} 150 680 0 1 {name=l_c_shunt_p_b lab=vss}
T {4.7 fF to vss sets the half-scale ratio with c_half_p and the diodes' gates} 90 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 670 650 0 0 {name=c_shunt_n model=cap_cmim w=1.7e-6 l=1.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 670 620 0 1 {name=l_c_shunt_n_t lab=hn}
C {lab_pin.sym} 670 680 0 1 {name=l_c_shunt_n_b lab=vss}
T {as c_shunt_p} 610 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 400 0 0 {name=mn_clamp_hp l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 370 0 1 {name=l_mn_clamp_hp_d lab=vrail}
C {lab_pin.sym} 1170 400 0 0 {name=l_mn_clamp_hp_g lab=ib_demod}
C {lab_pin.sym} 1210 430 0 1 {name=l_mn_clamp_hp_s lab=hp}
C {lab_pin.sym} 1210 400 0 1 {name=l_mn_clamp_hp_b lab=vss}
T {clamps the trough of hp as mn_clamp_p does ap; 3 nA on W/L = 0.06 lifts the idle level} 1130 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 400 0 0 {name=mn_clamp_hn l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 370 0 1 {name=l_mn_clamp_hn_d lab=vrail}
C {lab_pin.sym} 1690 400 0 0 {name=l_mn_clamp_hn_g lab=ib_demod}
C {lab_pin.sym} 1730 430 0 1 {name=l_mn_clamp_hn_s lab=hn}
C {lab_pin.sym} 1730 400 0 1 {name=l_mn_clamp_hn_b lab=vss}
T {as mn_clamp_hp} 1650 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 400 0 0 {name=mn_half_p l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2250 370 0 1 {name=l_mn_half_p_d lab=hp}
C {lab_pin.sym} 2210 400 0 0 {name=l_mn_half_p_g lab=hp}
C {lab_pin.sym} 2250 430 0 1 {name=l_mn_half_p_s lab=thr}
C {lab_pin.sym} 2250 400 0 1 {name=l_mn_half_p_b lab=vss}
T {peak diode into thr, at the same lower density: the rest of the floor} 2170 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 400 0 0 {name=mn_half_n l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 370 0 1 {name=l_mn_half_n_d lab=hn}
C {lab_pin.sym} 2730 400 0 0 {name=l_mn_half_n_g lab=hn}
C {lab_pin.sym} 2770 430 0 1 {name=l_mn_half_n_s lab=thr}
C {lab_pin.sym} 2770 400 0 1 {name=l_mn_half_n_b lab=vss}
T {as mn_half_p} 2690 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3270 400 0 0 {name=c_thr model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3270 370 0 1 {name=l_c_thr_t lab=thr}
C {lab_pin.sym} 3270 430 0 1 {name=l_c_thr_b lab=vss}
T {1.35 pF store: rides through the two-chip gap, then decays onto the floor in 30 to 60 us} 3210 450 0 0 0.15 0.15 {}

T {Comparator} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 900 0 0 {name=mp_tail l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 870 0 1 {name=l85 lab=vrail}
C {lab_pin.sym} 130 900 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 170 930 0 1 {name=l87 lab=sa}
C {lab_pin.sym} 170 900 0 1 {name=l88 lab=vrail}
T {150 nA tail: 175 ns at 20 mV of overdrive on the bias's ss_cold current (100 nA took 220 ns)} 90 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 900 0 0 {name=mp_in_env l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 690 870 0 1 {name=l89 lab=sa}
C {lab_pin.sym} 650 900 0 0 {name=l90 lab=env}
C {lab_pin.sym} 690 930 0 1 {name=l91 lab=o1}
C {lab_pin.sym} 690 900 0 1 {name=l92 lab=vrail}
T {twice mp_in_thr: the 20 mV lean toward off; L = 1 um keeps env light} 610 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 900 0 0 {name=mp_in_thr l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1210 870 0 1 {name=l93 lab=sa}
C {lab_pin.sym} 1170 900 0 0 {name=l94 lab=thr}
C {lab_pin.sym} 1210 930 0 1 {name=l95 lab=d1}
C {lab_pin.sym} 1210 900 0 1 {name=l96 lab=vrail}
T {2 um2: about 1.6 mV sigma, scaled from 0.9 mV at 6 um2} 1130 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 900 0 0 {name=mn_load_d l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 870 0 1 {name=l97 lab=d1}
C {lab_pin.sym} 1690 900 0 0 {name=l98 lab=d1}
C {lab_pin.sym} 1730 930 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1730 900 0 1 {name=l100 lab=vss}
T {8 um2: 1.4 mV sigma; narrow for less drain capacitance} 1650 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 900 0 0 {name=mn_load l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2250 870 0 1 {name=l101 lab=o1}
C {lab_pin.sym} 2210 900 0 0 {name=l102 lab=d1}
C {lab_pin.sym} 2250 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2250 900 0 1 {name=l104 lab=vss}
T {as mn_load_d} 2170 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 900 0 0 {name=mp_gain_src l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 870 0 1 {name=l105 lab=vrail}
C {lab_pin.sym} 2730 900 0 0 {name=l106 lab=pb}
C {lab_pin.sym} 2770 930 0 1 {name=l107 lab=o2}
C {lab_pin.sym} 2770 900 0 1 {name=l108 lab=vrail}
T {75 nA load of the gain stage} 2690 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 900 0 0 {name=mn_gain l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3290 870 0 1 {name=l109 lab=o2}
C {lab_pin.sym} 3250 900 0 0 {name=l110 lab=o1}
C {lab_pin.sym} 3290 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3290 900 0 1 {name=l112 lab=vss}
T {short and small, to keep o1 fast} 3210 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3790 900 0 0 {name=mp_inv1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3810 870 0 1 {name=l113 lab=vrail}
C {lab_pin.sym} 3770 900 0 0 {name=l114 lab=o2}
C {lab_pin.sym} 3810 930 0 1 {name=l115 lab=o3}
C {lab_pin.sym} 3810 900 0 1 {name=l116 lab=vrail}
T {minimum, so o2 slews quickly} 3730 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 900 0 0 {name=mn_inv1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4330 870 0 1 {name=l117 lab=o3}
C {lab_pin.sym} 4290 900 0 0 {name=l118 lab=o2}
C {lab_pin.sym} 4330 930 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 4330 900 0 1 {name=l120 lab=vss}
T {minimum} 4250 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4830 900 0 0 {name=mp_inv2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4850 870 0 1 {name=l121 lab=vrail}
C {lab_pin.sym} 4810 900 0 0 {name=l122 lab=o3}
C {lab_pin.sym} 4850 930 0 1 {name=l123 lab=data}
C {lab_pin.sym} 4850 900 0 1 {name=l124 lab=vrail}
T {drives the data route; L = 0.5 um for low leakage} 4770 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5350 900 0 0 {name=mn_inv2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5370 870 0 1 {name=l125 lab=data}
C {lab_pin.sym} 5330 900 0 0 {name=l126 lab=o3}
C {lab_pin.sym} 5370 930 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 5370 900 0 1 {name=l128 lab=vss}
T {as mp_inv2} 5290 950 0 0 0.15 0.15 {}
T {Estimated wire loads} 0 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 150 1150 0 0 {name=c_rf_p_wire model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 150 1120 0 1 {name=l129 lab=rf_p}
C {lab_pin.sym} 150 1180 0 1 {name=l130 lab=vss}
T {pin route to c_couple_p} 110 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 450 1150 0 0 {name=c_rf_n_wire model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 450 1120 0 1 {name=l131 lab=rf_n}
C {lab_pin.sym} 450 1180 0 1 {name=l132 lab=vss}
T {pin route to c_couple_n} 410 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 1150 0 0 {name=c_ap_wire model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 750 1120 0 1 {name=l133 lab=ap}
C {lab_pin.sym} 750 1180 0 1 {name=l134 lab=vss}
T {local, with the coupling plate} 710 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1150 0 0 {name=c_an_wire model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1050 1120 0 1 {name=l135 lab=an}
C {lab_pin.sym} 1050 1180 0 1 {name=l136 lab=vss}
T {local, with the coupling plate} 1010 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1150 0 0 {name=c_env_wire model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 1120 0 1 {name=l137 lab=env}
C {lab_pin.sym} 1350 1180 0 1 {name=l138 lab=vss}
T {to the comparator} 1310 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2250 1150 0 0 {name=c_thr_wire model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2250 1120 0 1 {name=l143 lab=thr}
C {lab_pin.sym} 2250 1180 0 1 {name=l144 lab=vss}
T {local} 2210 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2550 1150 0 0 {name=c_hp_wire model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2550 1120 0 1 {name=l145 lab=hp}
C {lab_pin.sym} 2550 1180 0 1 {name=l146 lab=vss}
T {local} 2510 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2850 1150 0 0 {name=c_hn_wire model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2850 1120 0 1 {name=l147 lab=hn}
C {lab_pin.sym} 2850 1180 0 1 {name=l148 lab=vss}
T {local} 2810 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 150 1400 0 0 {name=c_ib_demod_wire model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 1370 0 1 {name=l149 lab=ib_demod}
C {lab_pin.sym} 150 1430 0 1 {name=l150 lab=vss}
T {gate line to three clamps} 110 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 450 1400 0 0 {name=c_nref_wire model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 1370 0 1 {name=l151 lab=nref}
C {lab_pin.sym} 450 1430 0 1 {name=l152 lab=vss}
T {gate line to five sinks} 410 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 1400 0 0 {name=c_pb_wire model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 750 1370 0 1 {name=l153 lab=pb}
C {lab_pin.sym} 750 1430 0 1 {name=l154 lab=vss}
T {gate line to four PMOS} 710 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1400 0 0 {name=c_sa_wire model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1050 1370 0 1 {name=l155 lab=sa}
C {lab_pin.sym} 1050 1430 0 1 {name=l156 lab=vss}
T {local} 1010 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1400 0 0 {name=c_d1_wire model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1350 1370 0 1 {name=l157 lab=d1}
C {lab_pin.sym} 1350 1430 0 1 {name=l158 lab=vss}
T {local} 1310 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1650 1400 0 0 {name=c_o1_wire model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1650 1370 0 1 {name=l159 lab=o1}
C {lab_pin.sym} 1650 1430 0 1 {name=l160 lab=vss}
T {local} 1610 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1950 1400 0 0 {name=c_o2_wire model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1950 1370 0 1 {name=l161 lab=o2}
C {lab_pin.sym} 1950 1430 0 1 {name=l162 lab=vss}
T {local} 1910 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2250 1400 0 0 {name=c_o3_wire model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2250 1370 0 1 {name=l163 lab=o3}
C {lab_pin.sym} 2250 1430 0 1 {name=l164 lab=vss}
T {local} 2210 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2550 1400 0 0 {name=c_data_wire model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 1370 0 1 {name=l165 lab=data}
C {lab_pin.sym} 2550 1430 0 1 {name=l166 lab=vss}
T {output route} 2510 1450 0 0 0.15 0.15 {}
