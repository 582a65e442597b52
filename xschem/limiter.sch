v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap trip point: the shunt turns on where the q_unit bank's current passes the q_ptat bank's, at} 0 -860 0 0 0.3 0.3 {}
T {(Vbe + (2 R2/R1) Vt ln 8) / k with k = 0.82 from r_top and r_bottom, about 1.25 V. Every resistor is rhigh, so} 0 -830 0 0 0.3 0.3 {}
T {the ratios hold over the corners. sense feeds the cell and the gain stage, vrail only the shunt's drain.} 0 -800 0 0 0.3 0.3 {}
T {The kit draws a 10% emitter-area error for every HBT instance whatever its Nx, so both banks are repeated.} 0 -770 0 0 0.3 0.3 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=sense}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=vrail}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rhigh.sym} -300 -100 0 0 {name=r_top w=0.5e-6 l=48.8e-6 model=rhigh body=vss spiceprefix=X b=29 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=l53 lab=sense}
C {lab_pin.sym} -300 -70 0 0 {name=l54 lab=tap}
T {4.4 MOhm: the bases sit at 0.82 of sense, so the cell's zero-TC point maps onto 1.25 V} -360 -50 0 0 0.15 0.15 {}
T {and each HBT keeps 0.45 V of Vce at 85 C} -360 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -300 150 0 0 {name=r_bottom w=0.5e-6 l=67.7e-6 model=rhigh body=vss spiceprefix=X b=99 m=1}
C {lab_pin.sym} -300 120 0 0 {name=l55 lab=tap}
C {lab_pin.sym} -300 180 0 0 {name=l56 lab=vss}
T {20 MOhm: 50 nA, some fifty times the banks' base current} -360 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 -100 0 0 {name=c_tap model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -130 0 0 {name=l59 lab=sense}
C {lab_pin.sym} -100 -70 0 0 {name=l60 lab=tap}
T {2.4 pF across r_top: the bases add about 0.45 pF below the tap, and 1.4 pF left the tap at 0.75 to 0.77} -160 -50 0 0 0.15 0.15 {}
T {of sense for microseconds after a step, which moved the trip point up by 90 mV in a cold start} -160 -30 0 0 0.15 0.15 {}
T {With 40 um the tap reads 0.83 to 0.86 of sense at 10 MHz over the corners, a slight lead.} -160 -10 0 0 0.15 0.15 {}
T {Without c_tap the loop phase passed -360 degrees} -160 10 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=q_unit[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=c1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=tap}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=ne}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {eight single emitters, 10 nA each at the trip point} 140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=q_ptat[15:0] model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=c2}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=tap}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=ne2}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {sixteen of four emitters: Vt ln 8 = 54 mV across R1 where the two currents are equal} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 350 0 0 {name=r_ptat w=0.5e-6 l=23.6e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 500 320 0 0 {name=l11 lab=ne2}
C {lab_pin.sym} 500 380 0 0 {name=l12 lab=ne}
T {R1 = 0.71 MOhm: 77 nA a side} 440 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 350 0 0 {name=r_tail w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=99 m=1}
C {lab_pin.sym} 200 320 0 0 {name=l13 lab=ne}
C {lab_pin.sym} 200 380 0 0 {name=l14 lab=vss}
T {R2 = 3.1 MOhm: the ratio where the trip point is flat from -40 to 85 C} 140 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=mp_diode l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l17 lab=sd}
C {lab_pin.sym} 480 -250 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 520 -220 0 1 {name=l19 lab=c2}
C {lab_pin.sym} 520 -250 0 1 {name=l20 lab=sense}
T {2u/2u on 1.3 MOhm: the source resistors carry the matching, and some 60 fF of gate follows the cell} 440 -200 0 0 0.15 0.15 {}
T {within a microsecond. A 16u/16u pair (some pF) held the shunt on for 8 us after a cold start} 440 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=mp_mirror l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l21 lab=sm}
C {lab_pin.sym} 180 -250 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 220 -220 0 1 {name=l23 lab=c1}
C {lab_pin.sym} 220 -250 0 1 {name=l24 lab=sense}
T {1:1 with mp_diode; c1 falls once the q_unit bank outruns the q_ptat bank} 140 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=c_track model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -530 0 0 {name=l25 lab=c1}
C {lab_pin.sym} 200 -470 0 0 {name=l26 lab=sense}
T {24 fF pulls c1 up with a rising rail, so the gain stage starts off; c_hold sets how far c1 lags} 140 -450 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} 1150 -250 0 0 {name=c_miller model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -280 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 1150 -220 0 0 {name=l36 lab=c1}
T {96 fF Miller capacitor: with the fast mirror the knee current on 200 pF needs it for 45 degrees,} 1090 -200 0 0 0.15 0.15 {}
T {and 150 fF left the shunt on for microseconds once the rail fell below the trip point} 1090 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=mn_shunt l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l37 lab=vrail}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=vss}
T {4 um: 1.9 mA at 1.3 V at ss_cold, 58 nA of leakage at 1.0 V at ff_hot} 1340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=w_c1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l41 lab=c1}
C {lab_pin.sym} 200 630 0 0 {name=l42 lab=vss}
T {wiring} 140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 600 0 0 {name=w_c2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l43 lab=c2}
C {lab_pin.sym} 360 630 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 600 0 0 {name=w_ne model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l45 lab=ne}
C {lab_pin.sym} 520 630 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 600 0 0 {name=w_gate model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 680 630 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=w_vrail model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l51 lab=vrail}
C {lab_pin.sym} 1000 630 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 600 0 0 {name=w_tap model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l57 lab=tap}
C {lab_pin.sym} 1160 630 0 0 {name=l58 lab=vss}
T {tap runs to 24 bases, and carries the Metal5 bottom plate of c_tap} 1100 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 -450 0 0 {name=r_source_diode w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 800 -480 0 0 {name=l61 lab=sense}
C {lab_pin.sym} 800 -420 0 0 {name=l62 lab=sd}
C {sg13g2_pr/rhigh.sym} 650 -450 0 0 {name=r_source_mirror w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 650 -480 0 0 {name=l63 lab=sense}
C {lab_pin.sym} 650 -420 0 0 {name=l64 lab=sm}
T {1.3 MOhm in each mirror source: 0.1 V at 77 nA, three times the PMOS nVt. Over 20 samples the trip} 600 -400 0 0 0.15 0.15 {}
T {sigma is 15 mV at -40 C and 22 mV at 85 C, as with the 16u/16u pair} 600 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=c_hold model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 0 {name=l65 lab=c1}
C {lab_pin.sym} 400 -470 0 0 {name=l66 lab=vss}
T {54 fF from c1 to vss holds c1 against a fast rise, so the gain stage follows sense as the rail} 340 -450 0 0 0.15 0.15 {}
T {passes the trip point; it also lifts the knee's phase margin with 200 pF} 340 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 600 0 0 {name=w_source_diode model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l67 lab=sd}
C {lab_pin.sym} 1320 630 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 600 0 0 {name=w_source_mirror model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l69 lab=sm}
C {lab_pin.sym} 1480 630 0 0 {name=l70 lab=vss}
