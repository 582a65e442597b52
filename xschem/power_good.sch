v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vrail}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=vref}
C {ipin.sym} 0 90 0 0 {name=p4 lab=ib_pg}
C {ipin.sym} 0 120 0 0 {name=p5 lab=trim3}
C {ipin.sym} 0 150 0 0 {name=p6 lab=trim2}
C {ipin.sym} 0 180 0 0 {name=p7 lab=trim1}
C {ipin.sym} 0 210 0 0 {name=p8 lab=trim0}
C {ipin.sym} 0 240 0 0 {name=p9 lab=hold}
C {opin.sym} 0 270 0 0 {name=p10 lab=pgood}
T {Divider: 152 rhigh units from vss to vrail, taps s89 (code 15) to s104 (code 0)} 300 -60 0 0 0.4 0.4 {}
T {Runs between taps are single instances: n units are n x 14 um plus 0.099 um for each inner pair of heads (the kit's model at 25 C)} 300 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=1254.712e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=s89}
C {lab_pin.sym} 300 30 0 1 {name=l2 lab=vss}
T {89 units in one, with the 88 inner ends added as length} 260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=R2 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 1 {name=l3 lab=s90}
C {lab_pin.sym} 560 30 0 1 {name=l4 lab=s89}
T {one unit of the string, 45.7 kOhm, so 6.9 MOhm in all} 520 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 820 0 0 0 {name=R3 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=s91}
C {lab_pin.sym} 820 30 0 1 {name=l6 lab=s90}
C {sg13g2_pr/rhigh.sym} 1080 0 0 0 {name=R4 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l7 lab=s92}
C {lab_pin.sym} 1080 30 0 1 {name=l8 lab=s91}
C {sg13g2_pr/rhigh.sym} 1340 0 0 0 {name=R5 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l9 lab=s93}
C {lab_pin.sym} 1340 30 0 1 {name=l10 lab=s92}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=R6 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l11 lab=s94}
C {lab_pin.sym} 1600 30 0 1 {name=l12 lab=s93}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=R7 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l13 lab=s95}
C {lab_pin.sym} 300 230 0 1 {name=l14 lab=s94}
C {sg13g2_pr/rhigh.sym} 560 200 0 0 {name=R8 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 170 0 1 {name=l15 lab=s96}
C {lab_pin.sym} 560 230 0 1 {name=l16 lab=s95}
C {sg13g2_pr/rhigh.sym} 820 200 0 0 {name=R9 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 170 0 1 {name=l17 lab=s97}
C {lab_pin.sym} 820 230 0 1 {name=l18 lab=s96}
C {sg13g2_pr/rhigh.sym} 1080 200 0 0 {name=R10 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 170 0 1 {name=l19 lab=s98}
C {lab_pin.sym} 1080 230 0 1 {name=l20 lab=s97}
C {sg13g2_pr/rhigh.sym} 1340 200 0 0 {name=R11 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 170 0 1 {name=l21 lab=s99}
C {lab_pin.sym} 1340 230 0 1 {name=l22 lab=s98}
C {sg13g2_pr/rhigh.sym} 1600 200 0 0 {name=R12 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 1 {name=l23 lab=s100}
C {lab_pin.sym} 1600 230 0 1 {name=l24 lab=s99}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=R13 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l25 lab=s101}
C {lab_pin.sym} 300 430 0 1 {name=l26 lab=s100}
C {sg13g2_pr/rhigh.sym} 560 400 0 0 {name=R14 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 370 0 1 {name=l27 lab=s102}
C {lab_pin.sym} 560 430 0 1 {name=l28 lab=s101}
C {sg13g2_pr/rhigh.sym} 820 400 0 0 {name=R15 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 370 0 1 {name=l29 lab=s103}
C {lab_pin.sym} 820 430 0 1 {name=l30 lab=s102}
C {sg13g2_pr/rhigh.sym} 1080 400 0 0 {name=R16 w=0.5e-6 l=14.000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 0 1 {name=l31 lab=s104}
C {lab_pin.sym} 1080 430 0 1 {name=l32 lab=s103}
C {sg13g2_pr/rhigh.sym} 1340 400 0 0 {name=R17 w=0.5e-6 l=507.465e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 370 0 1 {name=l33 lab=s140}
C {lab_pin.sym} 1340 430 0 1 {name=l34 lab=s104}
T {36 units in one, with the 35 inner ends added as length} 1300 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 400 0 0 {name=R18 w=0.5e-6 l=169.089e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 1 {name=l35 lab=vrail}
C {lab_pin.sym} 1600 430 0 1 {name=l36 lab=s140}
T {12 units in one, with the 11 inner ends added as length} 1560 445 0 0 0.15 0.15 {}
T {Hysteresis: the top 12 units are shorted while pgood is high and hold is low} 300 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M1 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l37 lab=s140}
C {lab_pin.sym} 280 600 0 0 {name=l38 lab=short_b}
C {lab_pin.sym} 320 570 0 1 {name=l39 lab=vrail}
C {lab_pin.sym} 320 600 0 1 {name=l40 lab=vrail}
T {switch; 76 mV across it when off, so its leakage is a small part of 150 nA} 260 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=M2 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l41 lab=hold_b}
C {lab_pin.sym} 540 600 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 580 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l44 lab=vss}
T {minimum-size logic on the rail} 520 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 600 0 0 {name=M3 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 630 0 1 {name=l45 lab=hold_b}
C {lab_pin.sym} 800 600 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 840 570 0 1 {name=l47 lab=vrail}
C {lab_pin.sym} 840 600 0 1 {name=l48 lab=vrail}
T {PMOS of the same inverter} 780 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=M4 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l49 lab=short_b}
C {lab_pin.sym} 1060 600 0 0 {name=l50 lab=pgood}
C {lab_pin.sym} 1100 630 0 1 {name=l51 lab=nand}
C {lab_pin.sym} 1100 600 0 1 {name=l52 lab=vss}
T {NAND of pgood and hold_b drives the switch} 1040 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 600 0 0 {name=M5 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 570 0 1 {name=l53 lab=nand}
C {lab_pin.sym} 1320 600 0 0 {name=l54 lab=hold_b}
C {lab_pin.sym} 1360 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1360 600 0 1 {name=l56 lab=vss}
T {series NMOS of the NAND} 1300 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M6 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l57 lab=short_b}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=pgood}
C {lab_pin.sym} 1620 570 0 1 {name=l59 lab=vrail}
C {lab_pin.sym} 1620 600 0 1 {name=l60 lab=vrail}
T {parallel PMOS of the NAND} 1560 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 600 0 0 {name=M7 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 630 0 1 {name=l61 lab=short_b}
C {lab_pin.sym} 1840 600 0 0 {name=l62 lab=hold_b}
C {lab_pin.sym} 1880 570 0 1 {name=l63 lab=vrail}
C {lab_pin.sym} 1880 600 0 1 {name=l64 lab=vrail}
T {parallel PMOS of the NAND} 1820 645 0 0 0.15 0.15 {}
T {Tap multiplexer: a tree of transmission gates, trim0 at the taps and trim3 at the comparator} 300 740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M8 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l65 lab=trim0_b}
C {lab_pin.sym} 280 800 0 0 {name=l66 lab=trim0}
C {lab_pin.sym} 320 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l68 lab=vss}
T {complement for the gates} 260 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=M9 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 830 0 1 {name=l69 lab=trim0_b}
C {lab_pin.sym} 540 800 0 0 {name=l70 lab=trim0}
C {lab_pin.sym} 580 770 0 1 {name=l71 lab=vrail}
C {lab_pin.sym} 580 800 0 1 {name=l72 lab=vrail}
T {PMOS of the same inverter} 520 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=M10 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l73 lab=trim1_b}
C {lab_pin.sym} 800 800 0 0 {name=l74 lab=trim1}
C {lab_pin.sym} 840 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 840 800 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=M11 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l77 lab=trim1_b}
C {lab_pin.sym} 1060 800 0 0 {name=l78 lab=trim1}
C {lab_pin.sym} 1100 770 0 1 {name=l79 lab=vrail}
C {lab_pin.sym} 1100 800 0 1 {name=l80 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 800 0 0 {name=M12 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 770 0 1 {name=l81 lab=trim2_b}
C {lab_pin.sym} 1320 800 0 0 {name=l82 lab=trim2}
C {lab_pin.sym} 1360 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1360 800 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M13 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l85 lab=trim2_b}
C {lab_pin.sym} 1580 800 0 0 {name=l86 lab=trim2}
C {lab_pin.sym} 1620 770 0 1 {name=l87 lab=vrail}
C {lab_pin.sym} 1620 800 0 1 {name=l88 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 800 0 0 {name=M14 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 770 0 1 {name=l89 lab=trim3_b}
C {lab_pin.sym} 1840 800 0 0 {name=l90 lab=trim3}
C {lab_pin.sym} 1880 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1880 800 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 800 0 0 {name=M15 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 830 0 1 {name=l93 lab=trim3_b}
C {lab_pin.sym} 2100 800 0 0 {name=l94 lab=trim3}
C {lab_pin.sym} 2140 770 0 1 {name=l95 lab=vrail}
C {lab_pin.sym} 2140 800 0 1 {name=l96 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M16 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l97 lab=s104}
C {lab_pin.sym} 280 1000 0 0 {name=l98 lab=trim0_b}
C {lab_pin.sym} 320 1030 0 1 {name=l99 lab=mux0_0}
C {lab_pin.sym} 320 1000 0 1 {name=l100 lab=vss}
T {0.3 um gates: a gate load only, leakage matters more than speed} 260 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=M17 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1030 0 1 {name=l101 lab=s104}
C {lab_pin.sym} 540 1000 0 0 {name=l102 lab=trim0}
C {lab_pin.sym} 580 970 0 1 {name=l103 lab=mux0_0}
C {lab_pin.sym} 580 1000 0 1 {name=l104 lab=vrail}
T {PMOS half of the same gate} 520 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1000 0 0 {name=M18 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 970 0 1 {name=l105 lab=s103}
C {lab_pin.sym} 800 1000 0 0 {name=l106 lab=trim0}
C {lab_pin.sym} 840 1030 0 1 {name=l107 lab=mux0_0}
C {lab_pin.sym} 840 1000 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1000 0 0 {name=M19 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 1 {name=l109 lab=s103}
C {lab_pin.sym} 1060 1000 0 0 {name=l110 lab=trim0_b}
C {lab_pin.sym} 1100 970 0 1 {name=l111 lab=mux0_0}
C {lab_pin.sym} 1100 1000 0 1 {name=l112 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1000 0 0 {name=M20 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 970 0 1 {name=l113 lab=s102}
C {lab_pin.sym} 1320 1000 0 0 {name=l114 lab=trim0_b}
C {lab_pin.sym} 1360 1030 0 1 {name=l115 lab=mux0_1}
C {lab_pin.sym} 1360 1000 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M21 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l117 lab=s102}
C {lab_pin.sym} 1580 1000 0 0 {name=l118 lab=trim0}
C {lab_pin.sym} 1620 970 0 1 {name=l119 lab=mux0_1}
C {lab_pin.sym} 1620 1000 0 1 {name=l120 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1000 0 0 {name=M22 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 970 0 1 {name=l121 lab=s101}
C {lab_pin.sym} 1840 1000 0 0 {name=l122 lab=trim0}
C {lab_pin.sym} 1880 1030 0 1 {name=l123 lab=mux0_1}
C {lab_pin.sym} 1880 1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1000 0 0 {name=M23 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1030 0 1 {name=l125 lab=s101}
C {lab_pin.sym} 2100 1000 0 0 {name=l126 lab=trim0_b}
C {lab_pin.sym} 2140 970 0 1 {name=l127 lab=mux0_1}
C {lab_pin.sym} 2140 1000 0 1 {name=l128 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M24 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l129 lab=s100}
C {lab_pin.sym} 280 1200 0 0 {name=l130 lab=trim0_b}
C {lab_pin.sym} 320 1230 0 1 {name=l131 lab=mux0_2}
C {lab_pin.sym} 320 1200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=M25 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1230 0 1 {name=l133 lab=s100}
C {lab_pin.sym} 540 1200 0 0 {name=l134 lab=trim0}
C {lab_pin.sym} 580 1170 0 1 {name=l135 lab=mux0_2}
C {lab_pin.sym} 580 1200 0 1 {name=l136 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1200 0 0 {name=M26 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1170 0 1 {name=l137 lab=s99}
C {lab_pin.sym} 800 1200 0 0 {name=l138 lab=trim0}
C {lab_pin.sym} 840 1230 0 1 {name=l139 lab=mux0_2}
C {lab_pin.sym} 840 1200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=M27 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 1 {name=l141 lab=s99}
C {lab_pin.sym} 1060 1200 0 0 {name=l142 lab=trim0_b}
C {lab_pin.sym} 1100 1170 0 1 {name=l143 lab=mux0_2}
C {lab_pin.sym} 1100 1200 0 1 {name=l144 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1200 0 0 {name=M28 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1170 0 1 {name=l145 lab=s98}
C {lab_pin.sym} 1320 1200 0 0 {name=l146 lab=trim0_b}
C {lab_pin.sym} 1360 1230 0 1 {name=l147 lab=mux0_3}
C {lab_pin.sym} 1360 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M29 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l149 lab=s98}
C {lab_pin.sym} 1580 1200 0 0 {name=l150 lab=trim0}
C {lab_pin.sym} 1620 1170 0 1 {name=l151 lab=mux0_3}
C {lab_pin.sym} 1620 1200 0 1 {name=l152 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1200 0 0 {name=M30 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1170 0 1 {name=l153 lab=s97}
C {lab_pin.sym} 1840 1200 0 0 {name=l154 lab=trim0}
C {lab_pin.sym} 1880 1230 0 1 {name=l155 lab=mux0_3}
C {lab_pin.sym} 1880 1200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1200 0 0 {name=M31 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1230 0 1 {name=l157 lab=s97}
C {lab_pin.sym} 2100 1200 0 0 {name=l158 lab=trim0_b}
C {lab_pin.sym} 2140 1170 0 1 {name=l159 lab=mux0_3}
C {lab_pin.sym} 2140 1200 0 1 {name=l160 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=M32 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l161 lab=s96}
C {lab_pin.sym} 280 1400 0 0 {name=l162 lab=trim0_b}
C {lab_pin.sym} 320 1430 0 1 {name=l163 lab=mux0_4}
C {lab_pin.sym} 320 1400 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1400 0 0 {name=M33 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1430 0 1 {name=l165 lab=s96}
C {lab_pin.sym} 540 1400 0 0 {name=l166 lab=trim0}
C {lab_pin.sym} 580 1370 0 1 {name=l167 lab=mux0_4}
C {lab_pin.sym} 580 1400 0 1 {name=l168 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1400 0 0 {name=M34 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1370 0 1 {name=l169 lab=s95}
C {lab_pin.sym} 800 1400 0 0 {name=l170 lab=trim0}
C {lab_pin.sym} 840 1430 0 1 {name=l171 lab=mux0_4}
C {lab_pin.sym} 840 1400 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1400 0 0 {name=M35 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 1 {name=l173 lab=s95}
C {lab_pin.sym} 1060 1400 0 0 {name=l174 lab=trim0_b}
C {lab_pin.sym} 1100 1370 0 1 {name=l175 lab=mux0_4}
C {lab_pin.sym} 1100 1400 0 1 {name=l176 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1400 0 0 {name=M36 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1370 0 1 {name=l177 lab=s94}
C {lab_pin.sym} 1320 1400 0 0 {name=l178 lab=trim0_b}
C {lab_pin.sym} 1360 1430 0 1 {name=l179 lab=mux0_5}
C {lab_pin.sym} 1360 1400 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=M37 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l181 lab=s94}
C {lab_pin.sym} 1580 1400 0 0 {name=l182 lab=trim0}
C {lab_pin.sym} 1620 1370 0 1 {name=l183 lab=mux0_5}
C {lab_pin.sym} 1620 1400 0 1 {name=l184 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1400 0 0 {name=M38 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1370 0 1 {name=l185 lab=s93}
C {lab_pin.sym} 1840 1400 0 0 {name=l186 lab=trim0}
C {lab_pin.sym} 1880 1430 0 1 {name=l187 lab=mux0_5}
C {lab_pin.sym} 1880 1400 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1400 0 0 {name=M39 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1430 0 1 {name=l189 lab=s93}
C {lab_pin.sym} 2100 1400 0 0 {name=l190 lab=trim0_b}
C {lab_pin.sym} 2140 1370 0 1 {name=l191 lab=mux0_5}
C {lab_pin.sym} 2140 1400 0 1 {name=l192 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=M40 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l193 lab=s92}
C {lab_pin.sym} 280 1600 0 0 {name=l194 lab=trim0_b}
C {lab_pin.sym} 320 1630 0 1 {name=l195 lab=mux0_6}
C {lab_pin.sym} 320 1600 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1600 0 0 {name=M41 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1630 0 1 {name=l197 lab=s92}
C {lab_pin.sym} 540 1600 0 0 {name=l198 lab=trim0}
C {lab_pin.sym} 580 1570 0 1 {name=l199 lab=mux0_6}
C {lab_pin.sym} 580 1600 0 1 {name=l200 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1600 0 0 {name=M42 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1570 0 1 {name=l201 lab=s91}
C {lab_pin.sym} 800 1600 0 0 {name=l202 lab=trim0}
C {lab_pin.sym} 840 1630 0 1 {name=l203 lab=mux0_6}
C {lab_pin.sym} 840 1600 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1600 0 0 {name=M43 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1630 0 1 {name=l205 lab=s91}
C {lab_pin.sym} 1060 1600 0 0 {name=l206 lab=trim0_b}
C {lab_pin.sym} 1100 1570 0 1 {name=l207 lab=mux0_6}
C {lab_pin.sym} 1100 1600 0 1 {name=l208 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1600 0 0 {name=M44 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1570 0 1 {name=l209 lab=s90}
C {lab_pin.sym} 1320 1600 0 0 {name=l210 lab=trim0_b}
C {lab_pin.sym} 1360 1630 0 1 {name=l211 lab=mux0_7}
C {lab_pin.sym} 1360 1600 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=M45 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 1 {name=l213 lab=s90}
C {lab_pin.sym} 1580 1600 0 0 {name=l214 lab=trim0}
C {lab_pin.sym} 1620 1570 0 1 {name=l215 lab=mux0_7}
C {lab_pin.sym} 1620 1600 0 1 {name=l216 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1600 0 0 {name=M46 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1570 0 1 {name=l217 lab=s89}
C {lab_pin.sym} 1840 1600 0 0 {name=l218 lab=trim0}
C {lab_pin.sym} 1880 1630 0 1 {name=l219 lab=mux0_7}
C {lab_pin.sym} 1880 1600 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1600 0 0 {name=M47 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1630 0 1 {name=l221 lab=s89}
C {lab_pin.sym} 2100 1600 0 0 {name=l222 lab=trim0_b}
C {lab_pin.sym} 2140 1570 0 1 {name=l223 lab=mux0_7}
C {lab_pin.sym} 2140 1600 0 1 {name=l224 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M48 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l225 lab=mux0_0}
C {lab_pin.sym} 280 1800 0 0 {name=l226 lab=trim1_b}
C {lab_pin.sym} 320 1830 0 1 {name=l227 lab=mux1_0}
C {lab_pin.sym} 320 1800 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1800 0 0 {name=M49 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1830 0 1 {name=l229 lab=mux0_0}
C {lab_pin.sym} 540 1800 0 0 {name=l230 lab=trim1}
C {lab_pin.sym} 580 1770 0 1 {name=l231 lab=mux1_0}
C {lab_pin.sym} 580 1800 0 1 {name=l232 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1800 0 0 {name=M50 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1770 0 1 {name=l233 lab=mux0_1}
C {lab_pin.sym} 800 1800 0 0 {name=l234 lab=trim1}
C {lab_pin.sym} 840 1830 0 1 {name=l235 lab=mux1_0}
C {lab_pin.sym} 840 1800 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1800 0 0 {name=M51 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1830 0 1 {name=l237 lab=mux0_1}
C {lab_pin.sym} 1060 1800 0 0 {name=l238 lab=trim1_b}
C {lab_pin.sym} 1100 1770 0 1 {name=l239 lab=mux1_0}
C {lab_pin.sym} 1100 1800 0 1 {name=l240 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1800 0 0 {name=M52 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1770 0 1 {name=l241 lab=mux0_2}
C {lab_pin.sym} 1320 1800 0 0 {name=l242 lab=trim1_b}
C {lab_pin.sym} 1360 1830 0 1 {name=l243 lab=mux1_1}
C {lab_pin.sym} 1360 1800 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=M53 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l245 lab=mux0_2}
C {lab_pin.sym} 1580 1800 0 0 {name=l246 lab=trim1}
C {lab_pin.sym} 1620 1770 0 1 {name=l247 lab=mux1_1}
C {lab_pin.sym} 1620 1800 0 1 {name=l248 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1800 0 0 {name=M54 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1770 0 1 {name=l249 lab=mux0_3}
C {lab_pin.sym} 1840 1800 0 0 {name=l250 lab=trim1}
C {lab_pin.sym} 1880 1830 0 1 {name=l251 lab=mux1_1}
C {lab_pin.sym} 1880 1800 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1800 0 0 {name=M55 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1830 0 1 {name=l253 lab=mux0_3}
C {lab_pin.sym} 2100 1800 0 0 {name=l254 lab=trim1_b}
C {lab_pin.sym} 2140 1770 0 1 {name=l255 lab=mux1_1}
C {lab_pin.sym} 2140 1800 0 1 {name=l256 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=M56 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l257 lab=mux0_4}
C {lab_pin.sym} 280 2000 0 0 {name=l258 lab=trim1_b}
C {lab_pin.sym} 320 2030 0 1 {name=l259 lab=mux1_2}
C {lab_pin.sym} 320 2000 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2000 0 0 {name=M57 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2030 0 1 {name=l261 lab=mux0_4}
C {lab_pin.sym} 540 2000 0 0 {name=l262 lab=trim1}
C {lab_pin.sym} 580 1970 0 1 {name=l263 lab=mux1_2}
C {lab_pin.sym} 580 2000 0 1 {name=l264 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2000 0 0 {name=M58 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1970 0 1 {name=l265 lab=mux0_5}
C {lab_pin.sym} 800 2000 0 0 {name=l266 lab=trim1}
C {lab_pin.sym} 840 2030 0 1 {name=l267 lab=mux1_2}
C {lab_pin.sym} 840 2000 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2000 0 0 {name=M59 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2030 0 1 {name=l269 lab=mux0_5}
C {lab_pin.sym} 1060 2000 0 0 {name=l270 lab=trim1_b}
C {lab_pin.sym} 1100 1970 0 1 {name=l271 lab=mux1_2}
C {lab_pin.sym} 1100 2000 0 1 {name=l272 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2000 0 0 {name=M60 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1970 0 1 {name=l273 lab=mux0_6}
C {lab_pin.sym} 1320 2000 0 0 {name=l274 lab=trim1_b}
C {lab_pin.sym} 1360 2030 0 1 {name=l275 lab=mux1_3}
C {lab_pin.sym} 1360 2000 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=M61 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2030 0 1 {name=l277 lab=mux0_6}
C {lab_pin.sym} 1580 2000 0 0 {name=l278 lab=trim1}
C {lab_pin.sym} 1620 1970 0 1 {name=l279 lab=mux1_3}
C {lab_pin.sym} 1620 2000 0 1 {name=l280 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2000 0 0 {name=M62 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1970 0 1 {name=l281 lab=mux0_7}
C {lab_pin.sym} 1840 2000 0 0 {name=l282 lab=trim1}
C {lab_pin.sym} 1880 2030 0 1 {name=l283 lab=mux1_3}
C {lab_pin.sym} 1880 2000 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 2000 0 0 {name=M63 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2030 0 1 {name=l285 lab=mux0_7}
C {lab_pin.sym} 2100 2000 0 0 {name=l286 lab=trim1_b}
C {lab_pin.sym} 2140 1970 0 1 {name=l287 lab=mux1_3}
C {lab_pin.sym} 2140 2000 0 1 {name=l288 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=M64 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l289 lab=mux1_0}
C {lab_pin.sym} 280 2200 0 0 {name=l290 lab=trim2_b}
C {lab_pin.sym} 320 2230 0 1 {name=l291 lab=mux2_0}
C {lab_pin.sym} 320 2200 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2200 0 0 {name=M65 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2230 0 1 {name=l293 lab=mux1_0}
C {lab_pin.sym} 540 2200 0 0 {name=l294 lab=trim2}
C {lab_pin.sym} 580 2170 0 1 {name=l295 lab=mux2_0}
C {lab_pin.sym} 580 2200 0 1 {name=l296 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2200 0 0 {name=M66 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2170 0 1 {name=l297 lab=mux1_1}
C {lab_pin.sym} 800 2200 0 0 {name=l298 lab=trim2}
C {lab_pin.sym} 840 2230 0 1 {name=l299 lab=mux2_0}
C {lab_pin.sym} 840 2200 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2200 0 0 {name=M67 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2230 0 1 {name=l301 lab=mux1_1}
C {lab_pin.sym} 1060 2200 0 0 {name=l302 lab=trim2_b}
C {lab_pin.sym} 1100 2170 0 1 {name=l303 lab=mux2_0}
C {lab_pin.sym} 1100 2200 0 1 {name=l304 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2200 0 0 {name=M68 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2170 0 1 {name=l305 lab=mux1_2}
C {lab_pin.sym} 1320 2200 0 0 {name=l306 lab=trim2_b}
C {lab_pin.sym} 1360 2230 0 1 {name=l307 lab=mux2_1}
C {lab_pin.sym} 1360 2200 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=M69 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2230 0 1 {name=l309 lab=mux1_2}
C {lab_pin.sym} 1580 2200 0 0 {name=l310 lab=trim2}
C {lab_pin.sym} 1620 2170 0 1 {name=l311 lab=mux2_1}
C {lab_pin.sym} 1620 2200 0 1 {name=l312 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2200 0 0 {name=M70 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2170 0 1 {name=l313 lab=mux1_3}
C {lab_pin.sym} 1840 2200 0 0 {name=l314 lab=trim2}
C {lab_pin.sym} 1880 2230 0 1 {name=l315 lab=mux2_1}
C {lab_pin.sym} 1880 2200 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 2200 0 0 {name=M71 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2230 0 1 {name=l317 lab=mux1_3}
C {lab_pin.sym} 2100 2200 0 0 {name=l318 lab=trim2_b}
C {lab_pin.sym} 2140 2170 0 1 {name=l319 lab=mux2_1}
C {lab_pin.sym} 2140 2200 0 1 {name=l320 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=M72 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l321 lab=mux2_0}
C {lab_pin.sym} 280 2400 0 0 {name=l322 lab=trim3_b}
C {lab_pin.sym} 320 2430 0 1 {name=l323 lab=tap}
C {lab_pin.sym} 320 2400 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2400 0 0 {name=M73 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2430 0 1 {name=l325 lab=mux2_0}
C {lab_pin.sym} 540 2400 0 0 {name=l326 lab=trim3}
C {lab_pin.sym} 580 2370 0 1 {name=l327 lab=tap}
C {lab_pin.sym} 580 2400 0 1 {name=l328 lab=vrail}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2400 0 0 {name=M74 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2370 0 1 {name=l329 lab=mux2_1}
C {lab_pin.sym} 800 2400 0 0 {name=l330 lab=trim3}
C {lab_pin.sym} 840 2430 0 1 {name=l331 lab=tap}
C {lab_pin.sym} 840 2400 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2400 0 0 {name=M75 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2430 0 1 {name=l333 lab=mux2_1}
C {lab_pin.sym} 1060 2400 0 0 {name=l334 lab=trim3_b}
C {lab_pin.sym} 1100 2370 0 1 {name=l335 lab=tap}
C {lab_pin.sym} 1100 2400 0 1 {name=l336 lab=vrail}
T {Comparator: five-transistor OTA, current-limited second stage, bias-ready sense} 300 2540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=M76 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l337 lab=ib_pg}
C {lab_pin.sym} 280 2600 0 0 {name=l338 lab=ib_pg}
C {lab_pin.sym} 320 2630 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 320 2600 0 1 {name=l340 lab=vss}
T {diode for ib_pg; mirrors the tail 1:1} 260 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2600 0 0 {name=M77 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2570 0 1 {name=l341 lab=tail}
C {lab_pin.sym} 540 2600 0 0 {name=l342 lab=ib_pg}
C {lab_pin.sym} 580 2630 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 580 2600 0 1 {name=l344 lab=vss}
T {tail, 50 nA at tt} 520 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2600 0 0 {name=M78 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2570 0 1 {name=l345 lab=d1}
C {lab_pin.sym} 800 2600 0 0 {name=l346 lab=tap}
C {lab_pin.sym} 840 2630 0 1 {name=l347 lab=tail}
C {lab_pin.sym} 840 2600 0 1 {name=l348 lab=vss}
T {input pair in weak inversion; 16 um2 each for offset} 780 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2600 0 0 {name=M79 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 1 {name=l349 lab=out}
C {lab_pin.sym} 1060 2600 0 0 {name=l350 lab=vref}
C {lab_pin.sym} 1100 2630 0 1 {name=l351 lab=tail}
C {lab_pin.sym} 1100 2600 0 1 {name=l352 lab=vss}
T {vref side of the pair, the only load on vref} 1040 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2600 0 0 {name=M80 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2630 0 1 {name=l353 lab=d1}
C {lab_pin.sym} 1320 2600 0 0 {name=l354 lab=d1}
C {lab_pin.sym} 1360 2570 0 1 {name=l355 lab=vrail}
C {lab_pin.sym} 1360 2600 0 1 {name=l356 lab=vrail}
T {load mirror; 16 um2 each for offset} 1300 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2600 0 0 {name=M81 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2630 0 1 {name=l357 lab=out}
C {lab_pin.sym} 1580 2600 0 0 {name=l358 lab=d1}
C {lab_pin.sym} 1620 2570 0 1 {name=l359 lab=vrail}
C {lab_pin.sym} 1620 2600 0 1 {name=l360 lab=vrail}
T {mirror output, 1:1} 1560 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 2600 0 0 {name=M82 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2630 0 1 {name=l361 lab=above_b}
C {lab_pin.sym} 1840 2600 0 0 {name=l362 lab=out}
C {lab_pin.sym} 1880 2570 0 1 {name=l363 lab=vrail}
C {lab_pin.sym} 1880 2600 0 1 {name=l364 lab=vrail}
T {second stage; out sits at the tail level when low, and W/L = 4 wins over the sink even at a 0.2 V rail} 1820 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2600 0 0 {name=M83 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2570 0 1 {name=l365 lab=above_b}
C {lab_pin.sym} 2100 2600 0 0 {name=l366 lab=ib_pg}
C {lab_pin.sym} 2140 2630 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 2140 2600 0 1 {name=l368 lab=vss}
T {sink of about 4 nA, 1/13 of the tail} 2080 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=M84 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2770 0 1 {name=l369 lab=unbiased}
C {lab_pin.sym} 280 2800 0 0 {name=l370 lab=ib_pg}
C {lab_pin.sym} 320 2830 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 320 2800 0 1 {name=l372 lab=vss}
T {ready sense on the tail mirror; pulls unbiased low once ib_pg flows} 260 2845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2800 0 0 {name=M85 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2830 0 1 {name=l373 lab=unbiased}
C {lab_pin.sym} 540 2800 0 0 {name=l374 lab=vrail}
C {lab_pin.sym} 580 2770 0 1 {name=l375 lab=vrail}
C {lab_pin.sym} 580 2800 0 1 {name=l376 lab=vrail}
T {off-state leakage keeps unbiased high without bias} 520 2845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 820 2800 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=l377 lab=unbiased}
C {lab_pin.sym} 820 2830 0 1 {name=l378 lab=vrail}
T {lifts unbiased with the rail at power-up} 780 2845 0 0 0.15 0.15 {}
T {Output: NOR of above_b and unbiased, then two inverters} 300 2940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=M86 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l379 lab=pgood_nor}
C {lab_pin.sym} 280 3000 0 0 {name=l380 lab=above_b}
C {lab_pin.sym} 320 3030 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 320 3000 0 1 {name=l382 lab=vss}
T {NOR, parallel NMOS} 260 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3000 0 0 {name=M87 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2970 0 1 {name=l383 lab=pgood_nor}
C {lab_pin.sym} 540 3000 0 0 {name=l384 lab=unbiased}
C {lab_pin.sym} 580 3030 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 580 3000 0 1 {name=l386 lab=vss}
T {NOR, parallel NMOS} 520 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 3000 0 0 {name=M88 w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 3030 0 1 {name=l387 lab=nor_mid}
C {lab_pin.sym} 800 3000 0 0 {name=l388 lab=above_b}
C {lab_pin.sym} 840 2970 0 1 {name=l389 lab=vrail}
C {lab_pin.sym} 840 3000 0 1 {name=l390 lab=vrail}
T {NOR, series PMOS at twice the width} 780 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3000 0 0 {name=M89 w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3030 0 1 {name=l391 lab=pgood_nor}
C {lab_pin.sym} 1060 3000 0 0 {name=l392 lab=unbiased}
C {lab_pin.sym} 1100 2970 0 1 {name=l393 lab=nor_mid}
C {lab_pin.sym} 1100 3000 0 1 {name=l394 lab=vrail}
T {NOR, series PMOS at twice the width} 1040 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 3000 0 0 {name=M90 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2970 0 1 {name=l395 lab=pgood_b}
C {lab_pin.sym} 1320 3000 0 0 {name=l396 lab=pgood_nor}
C {lab_pin.sym} 1360 3030 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 1360 3000 0 1 {name=l398 lab=vss}
T {first output inverter} 1300 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=M91 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3030 0 1 {name=l399 lab=pgood_b}
C {lab_pin.sym} 1580 3000 0 0 {name=l400 lab=pgood_nor}
C {lab_pin.sym} 1620 2970 0 1 {name=l401 lab=vrail}
C {lab_pin.sym} 1620 3000 0 1 {name=l402 lab=vrail}
T {PMOS of the same inverter} 1560 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 3000 0 0 {name=M92 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2970 0 1 {name=l403 lab=pgood}
C {lab_pin.sym} 1840 3000 0 0 {name=l404 lab=pgood_b}
C {lab_pin.sym} 1880 3030 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 1880 3000 0 1 {name=l406 lab=vss}
T {pin driver for the controller's input and the logic's bridge} 1820 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 3000 0 0 {name=M93 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 3030 0 1 {name=l407 lab=pgood}
C {lab_pin.sym} 2100 3000 0 0 {name=l408 lab=pgood_b}
C {lab_pin.sym} 2140 2970 0 1 {name=l409 lab=vrail}
C {lab_pin.sym} 2140 3000 0 1 {name=l410 lab=vrail}
T {PMOS of the same inverter} 2080 3045 0 0 0.15 0.15 {}
T {Estimated wire loads} 300 3140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 300 3200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 3170 0 1 {name=l411 lab=tap}
C {lab_pin.sym} 300 3230 0 1 {name=l412 lab=vss}
T {multiplexer output to the input pair} 260 3245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 560 3200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 3170 0 1 {name=l413 lab=out}
C {lab_pin.sym} 560 3230 0 1 {name=l414 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 3200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l415 lab=d1}
C {lab_pin.sym} 820 3230 0 1 {name=l416 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 3170 0 1 {name=l417 lab=tail}
C {lab_pin.sym} 1080 3230 0 1 {name=l418 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 3200 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1340 3170 0 1 {name=l419 lab=ib_pg}
C {lab_pin.sym} 1340 3230 0 1 {name=l420 lab=vss}
T {ib_pg from the bias block} 1300 3245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3200 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 3170 0 1 {name=l421 lab=above_b}
C {lab_pin.sym} 1600 3230 0 1 {name=l422 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 3200 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1860 3170 0 1 {name=l423 lab=unbiased}
C {lab_pin.sym} 1860 3230 0 1 {name=l424 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 3200 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 1 {name=l425 lab=pgood}
C {lab_pin.sym} 2120 3230 0 1 {name=l426 lab=vss}
T {pin} 2080 3245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 3400 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 3370 0 1 {name=l427 lab=short_b}
C {lab_pin.sym} 300 3430 0 1 {name=l428 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 3400 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 3370 0 1 {name=l429 lab=s140}
C {lab_pin.sym} 560 3430 0 1 {name=l430 lab=vss}
T {string tap to the switch} 520 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 820 3400 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 820 3370 0 1 {name=l431 lab=vref}
C {lab_pin.sym} 820 3430 0 1 {name=l432 lab=vss}
T {vref pin to the input pair} 780 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1080 3400 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 3370 0 1 {name=l433 lab=hold}
C {lab_pin.sym} 1080 3430 0 1 {name=l434 lab=vss}
T {hold pin} 1040 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1340 3400 0 0 {name=C14 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1340 3370 0 1 {name=l435 lab=vrail}
C {lab_pin.sym} 1340 3430 0 1 {name=l436 lab=vss}
T {cap_cmim bottom plate to substrate} 1300 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3400 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 3370 0 1 {name=l437 lab=trim0}
C {lab_pin.sym} 1600 3430 0 1 {name=l438 lab=vss}
T {trim line across the multiplexer} 1560 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1860 3400 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1860 3370 0 1 {name=l439 lab=trim0_b}
C {lab_pin.sym} 1860 3430 0 1 {name=l440 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 3400 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2120 3370 0 1 {name=l441 lab=trim1}
C {lab_pin.sym} 2120 3430 0 1 {name=l442 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3600 0 0 {name=C18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 3570 0 1 {name=l443 lab=trim1_b}
C {lab_pin.sym} 300 3630 0 1 {name=l444 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 3600 0 0 {name=C19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 3570 0 1 {name=l445 lab=trim2}
C {lab_pin.sym} 560 3630 0 1 {name=l446 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 3600 0 0 {name=C20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 820 3570 0 1 {name=l447 lab=trim2_b}
C {lab_pin.sym} 820 3630 0 1 {name=l448 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3600 0 0 {name=C21 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 3570 0 1 {name=l449 lab=trim3}
C {lab_pin.sym} 1080 3630 0 1 {name=l450 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 3600 0 0 {name=C22 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1340 3570 0 1 {name=l451 lab=trim3_b}
C {lab_pin.sym} 1340 3630 0 1 {name=l452 lab=vss}
