v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap trip point: the shunt turns on where q_unit's current passes q_ptat's,} 0 -860 0 0 0.3 0.3 {}
T {at Vbe + (2 R2/R1) Vt ln 8, about 1.25 V. sense feeds the cell and the gain stage; vrail only the shunt.} 0 -830 0 0 0.3 0.3 {}
T {The trip point rises with the rail's rate of rise, about 30 mV at 1 mV/us, because the 20 nA cell and its} 0 -800 0 0 0.3 0.3 {}
T {17 MOhm tail take some 30 us to follow. A rise faster than about 0.2 V/us trips it early instead.} 0 -770 0 0 0.3 0.3 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=sense}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=vrail}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=shunt}
C {iopin.sym} 0 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=q_unit model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=c1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=ne}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {one emitter, 20 nA at the trip point} 140 50 0 0 0.15 0.15 {}
T {selft = 0 on both HBTs, a modelling choice: the model's 11 kK/W (Nx = 1) at a few nW heats q_unit by} 140 80 0 0 0.15 0.15 {}
T {well under 1 mK, and the thermal node sent stab's operating point at ss_cold to NaN} 140 100 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=q_ptat model=npn13G2 spiceprefix=X Nx=8 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=c2}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=ne2}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {eight emitters: Vt ln 8 = 54 mV across R1 where the two currents are equal} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=r_ptat_ppd w=0.5e-6 l=67e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l9 lab=ne2}
C {lab_pin.sym} 500 230 0 0 {name=l10 lab=ne2p}
T {0.7 MOhm rppd in R1: R2/R1 falls 0.08%/K and cancels the threshold's PTAT slope} 440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 350 0 0 {name=r_ptat_high w=0.5e-6 l=69e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 500 320 0 0 {name=l11 lab=ne2p}
C {lab_pin.sym} 500 380 0 0 {name=l12 lab=ne}
T {2.1 MOhm rhigh, the rest of R1} 440 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 350 0 0 {name=r_tail w=0.5e-6 l=58e-6 model=rhigh body=vss spiceprefix=X b=99 m=1}
C {lab_pin.sym} 200 320 0 0 {name=l13 lab=ne}
C {lab_pin.sym} 200 380 0 0 {name=l14 lab=vss}
T {R2 = 17 MOhm: 2 R2/R1 sets the trip point near 1.25 V, 40 nA in the cell} 140 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=c_bypass model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l15 lab=ne2}
C {lab_pin.sym} 800 230 0 0 {name=l16 lab=ne}
T {0.6 pF across R1 gives q_ptat the emitter current of a fast ramp, which reads as below threshold} 740 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=mp_diode l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l17 lab=sense}
C {lab_pin.sym} 480 -250 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 520 -220 0 1 {name=l19 lab=c2}
C {lab_pin.sym} 520 -250 0 1 {name=l20 lab=sense}
T {L = 4 um for output resistance at 20 nA} 440 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=mp_mirror l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 180 -250 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 220 -220 0 1 {name=l23 lab=c1}
C {lab_pin.sym} 220 -250 0 1 {name=l24 lab=sense}
T {1:1 with mp_diode; c1 falls once q_unit outruns q_ptat} 140 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=c_track model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -530 0 0 {name=l25 lab=c1}
C {lab_pin.sym} 200 -470 0 0 {name=l26 lab=sense}
T {24 fF pulls c1 up with a rising rail, so the gain stage starts off; more slows the trip} 140 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=mp_gain l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l27 lab=sense}
C {lab_pin.sym} 880 -250 0 0 {name=l28 lab=c1}
C {lab_pin.sym} 920 -220 0 1 {name=l29 lab=gate}
C {lab_pin.sym} 920 -250 0 1 {name=l30 lab=sense}
T {gain stage: sources microamps into the shunt gate when c1 falls} 840 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=mn_gain l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l31 lab=gate}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=c1}
C {lab_pin.sym} 920 30 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l34 lab=vss}
T {long load: holds the shunt off whenever c1 is high, from the first millivolts of rail} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1150 -250 0 0 {name=c_miller model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -280 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 1150 -220 0 0 {name=l36 lab=c1}
T {24 fF Miller: phase margin 56 deg or more with 10 pF and 200 pF on the rail} 1090 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=mn_shunt l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l37 lab=vrail}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=shunt}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=vss}
T {4 um: 1.9 mA at 1.3 V at ss_cold, 58 nA of leakage at 1.0 V at ff_hot} 1340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=w_c1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l41 lab=c1}
C {lab_pin.sym} 200 630 0 0 {name=l42 lab=vss}
T {wiring} 140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 600 0 0 {name=w_c2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l43 lab=c2}
C {lab_pin.sym} 360 630 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 600 0 0 {name=w_ne model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l45 lab=ne}
C {lab_pin.sym} 520 630 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 600 0 0 {name=w_gate model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 680 630 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=w_bypass model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 570 0 0 {name=l49 lab=ne}
C {lab_pin.sym} 840 630 0 0 {name=l50 lab=vss}
T {Metal5 bottom plate of c_bypass} 780 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=w_vrail model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l51 lab=vrail}
C {lab_pin.sym} 1000 630 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=mp_dummy_left l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l53 lab=sense}
C {lab_pin.sym} 680 -250 0 0 {name=l54 lab=sense}
C {lab_pin.sym} 720 -220 0 1 {name=l55 lab=sense}
C {lab_pin.sym} 720 -250 0 1 {name=l56 lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=mp_dummy_right l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l57 lab=sense}
C {lab_pin.sym} 680 -400 0 0 {name=l58 lab=sense}
C {lab_pin.sym} 720 -370 0 1 {name=l59 lab=sense}
C {lab_pin.sym} 720 -400 0 1 {name=l60 lab=sense}
T {mirror dummies, one at each end of the pair in its well; every terminal on sense} 640 -200 0 0 0.15 0.15 {}
