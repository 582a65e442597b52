v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap trip point: the shunt turns on where the unit bank's current passes the ratio bank's, at} 0 -1060 0 0 0.3 0.3 {}
T {(Vbe + (2 R2/R1) Vt ln 30) / 0.865 = 1.25 V on sense. sense feeds the cell and the gain stage; vrail only the shunt.} 0 -1030 0 0 0.3 0.3 {}
T {The kit draws one 10% area error for each HBT instance whatever its Nx, so each bank is made of separate} 0 -1000 0 0 0.3 0.3 {}
T {instances: 8 unit devices of one emitter and 24 ratio devices of ten (ratio 30). Drawn as one common-centroid array.} 0 -970 0 0 0.3 0.3 {}
T {selft=0 on every HBT: at about 150 nA a side self-heating has a time constant of about 5 ns and heats by about 0.3 mK.} 0 -940 0 0 0.3 0.3 {}
C {iopin.sym} 0 -700 0 0 {name=p1 lab=sense}
C {iopin.sym} 0 -670 0 0 {name=p2 lab=vrail}
C {iopin.sym} 0 -640 0 0 {name=p3 lab=shunt}
C {iopin.sym} 0 -610 0 0 {name=p4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=q_unit0 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 220 -30 0 1 {name=l100 lab=c1}
C {lab_pin.sym} 180 0 0 0 {name=l101 lab=tap}
C {lab_pin.sym} 220 30 0 1 {name=l102 lab=ne}
C {lab_pin.sym} 220 0 0 1 {name=l103 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=q_unit1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 340 -30 0 1 {name=l110 lab=c1}
C {lab_pin.sym} 300 0 0 0 {name=l111 lab=tap}
C {lab_pin.sym} 340 30 0 1 {name=l112 lab=ne}
C {lab_pin.sym} 340 0 0 1 {name=l113 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 0 0 0 {name=q_unit2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 460 -30 0 1 {name=l120 lab=c1}
C {lab_pin.sym} 420 0 0 0 {name=l121 lab=tap}
C {lab_pin.sym} 460 30 0 1 {name=l122 lab=ne}
C {lab_pin.sym} 460 0 0 1 {name=l123 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=q_unit3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 580 -30 0 1 {name=l130 lab=c1}
C {lab_pin.sym} 540 0 0 0 {name=l131 lab=tap}
C {lab_pin.sym} 580 30 0 1 {name=l132 lab=ne}
C {lab_pin.sym} 580 0 0 1 {name=l133 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 0 0 0 {name=q_unit4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 700 -30 0 1 {name=l140 lab=c1}
C {lab_pin.sym} 660 0 0 0 {name=l141 lab=tap}
C {lab_pin.sym} 700 30 0 1 {name=l142 lab=ne}
C {lab_pin.sym} 700 0 0 1 {name=l143 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=q_unit5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 820 -30 0 1 {name=l150 lab=c1}
C {lab_pin.sym} 780 0 0 0 {name=l151 lab=tap}
C {lab_pin.sym} 820 30 0 1 {name=l152 lab=ne}
C {lab_pin.sym} 820 0 0 1 {name=l153 lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 0 0 0 {name=q_unit6 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 940 -30 0 1 {name=l160 lab=c1}
C {lab_pin.sym} 900 0 0 0 {name=l161 lab=tap}
C {lab_pin.sym} 940 30 0 1 {name=l162 lab=ne}
C {lab_pin.sym} 940 0 0 1 {name=l163 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=q_unit7 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1060 -30 0 1 {name=l170 lab=c1}
C {lab_pin.sym} 1020 0 0 0 {name=l171 lab=tap}
C {lab_pin.sym} 1060 30 0 1 {name=l172 lab=ne}
C {lab_pin.sym} 1060 0 0 1 {name=l173 lab=vss}
T {unit bank: eight instances of one emitter, about 19 nA each at the trip point} 140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=q_ptat0 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 220 170 0 1 {name=l200 lab=c2}
C {lab_pin.sym} 180 200 0 0 {name=l201 lab=tap}
C {lab_pin.sym} 220 230 0 1 {name=l202 lab=ne2}
C {lab_pin.sym} 220 200 0 1 {name=l203 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 200 0 0 {name=q_ptat1 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 340 170 0 1 {name=l210 lab=c2}
C {lab_pin.sym} 300 200 0 0 {name=l211 lab=tap}
C {lab_pin.sym} 340 230 0 1 {name=l212 lab=ne2}
C {lab_pin.sym} 340 200 0 1 {name=l213 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 200 0 0 {name=q_ptat2 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 460 170 0 1 {name=l220 lab=c2}
C {lab_pin.sym} 420 200 0 0 {name=l221 lab=tap}
C {lab_pin.sym} 460 230 0 1 {name=l222 lab=ne2}
C {lab_pin.sym} 460 200 0 1 {name=l223 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 200 0 0 {name=q_ptat3 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 580 170 0 1 {name=l230 lab=c2}
C {lab_pin.sym} 540 200 0 0 {name=l231 lab=tap}
C {lab_pin.sym} 580 230 0 1 {name=l232 lab=ne2}
C {lab_pin.sym} 580 200 0 1 {name=l233 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 200 0 0 {name=q_ptat4 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 700 170 0 1 {name=l240 lab=c2}
C {lab_pin.sym} 660 200 0 0 {name=l241 lab=tap}
C {lab_pin.sym} 700 230 0 1 {name=l242 lab=ne2}
C {lab_pin.sym} 700 200 0 1 {name=l243 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=q_ptat5 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 820 170 0 1 {name=l250 lab=c2}
C {lab_pin.sym} 780 200 0 0 {name=l251 lab=tap}
C {lab_pin.sym} 820 230 0 1 {name=l252 lab=ne2}
C {lab_pin.sym} 820 200 0 1 {name=l253 lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 200 0 0 {name=q_ptat6 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 940 170 0 1 {name=l260 lab=c2}
C {lab_pin.sym} 900 200 0 0 {name=l261 lab=tap}
C {lab_pin.sym} 940 230 0 1 {name=l262 lab=ne2}
C {lab_pin.sym} 940 200 0 1 {name=l263 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=q_ptat7 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 1060 170 0 1 {name=l270 lab=c2}
C {lab_pin.sym} 1020 200 0 0 {name=l271 lab=tap}
C {lab_pin.sym} 1060 230 0 1 {name=l272 lab=ne2}
C {lab_pin.sym} 1060 200 0 1 {name=l273 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 320 0 0 {name=q_ptat8 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 220 290 0 1 {name=l280 lab=c2}
C {lab_pin.sym} 180 320 0 0 {name=l281 lab=tap}
C {lab_pin.sym} 220 350 0 1 {name=l282 lab=ne2}
C {lab_pin.sym} 220 320 0 1 {name=l283 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 320 0 0 {name=q_ptat9 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 340 290 0 1 {name=l290 lab=c2}
C {lab_pin.sym} 300 320 0 0 {name=l291 lab=tap}
C {lab_pin.sym} 340 350 0 1 {name=l292 lab=ne2}
C {lab_pin.sym} 340 320 0 1 {name=l293 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 320 0 0 {name=q_ptat10 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 460 290 0 1 {name=l300 lab=c2}
C {lab_pin.sym} 420 320 0 0 {name=l301 lab=tap}
C {lab_pin.sym} 460 350 0 1 {name=l302 lab=ne2}
C {lab_pin.sym} 460 320 0 1 {name=l303 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 320 0 0 {name=q_ptat11 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 580 290 0 1 {name=l310 lab=c2}
C {lab_pin.sym} 540 320 0 0 {name=l311 lab=tap}
C {lab_pin.sym} 580 350 0 1 {name=l312 lab=ne2}
C {lab_pin.sym} 580 320 0 1 {name=l313 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 320 0 0 {name=q_ptat12 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 700 290 0 1 {name=l320 lab=c2}
C {lab_pin.sym} 660 320 0 0 {name=l321 lab=tap}
C {lab_pin.sym} 700 350 0 1 {name=l322 lab=ne2}
C {lab_pin.sym} 700 320 0 1 {name=l323 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 320 0 0 {name=q_ptat13 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 820 290 0 1 {name=l330 lab=c2}
C {lab_pin.sym} 780 320 0 0 {name=l331 lab=tap}
C {lab_pin.sym} 820 350 0 1 {name=l332 lab=ne2}
C {lab_pin.sym} 820 320 0 1 {name=l333 lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 320 0 0 {name=q_ptat14 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 940 290 0 1 {name=l340 lab=c2}
C {lab_pin.sym} 900 320 0 0 {name=l341 lab=tap}
C {lab_pin.sym} 940 350 0 1 {name=l342 lab=ne2}
C {lab_pin.sym} 940 320 0 1 {name=l343 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 320 0 0 {name=q_ptat15 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 1060 290 0 1 {name=l350 lab=c2}
C {lab_pin.sym} 1020 320 0 0 {name=l351 lab=tap}
C {lab_pin.sym} 1060 350 0 1 {name=l352 lab=ne2}
C {lab_pin.sym} 1060 320 0 1 {name=l353 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 440 0 0 {name=q_ptat16 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 220 410 0 1 {name=l360 lab=c2}
C {lab_pin.sym} 180 440 0 0 {name=l361 lab=tap}
C {lab_pin.sym} 220 470 0 1 {name=l362 lab=ne2}
C {lab_pin.sym} 220 440 0 1 {name=l363 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 440 0 0 {name=q_ptat17 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 340 410 0 1 {name=l370 lab=c2}
C {lab_pin.sym} 300 440 0 0 {name=l371 lab=tap}
C {lab_pin.sym} 340 470 0 1 {name=l372 lab=ne2}
C {lab_pin.sym} 340 440 0 1 {name=l373 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 440 0 0 {name=q_ptat18 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 460 410 0 1 {name=l380 lab=c2}
C {lab_pin.sym} 420 440 0 0 {name=l381 lab=tap}
C {lab_pin.sym} 460 470 0 1 {name=l382 lab=ne2}
C {lab_pin.sym} 460 440 0 1 {name=l383 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 440 0 0 {name=q_ptat19 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 580 410 0 1 {name=l390 lab=c2}
C {lab_pin.sym} 540 440 0 0 {name=l391 lab=tap}
C {lab_pin.sym} 580 470 0 1 {name=l392 lab=ne2}
C {lab_pin.sym} 580 440 0 1 {name=l393 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 440 0 0 {name=q_ptat20 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 700 410 0 1 {name=l400 lab=c2}
C {lab_pin.sym} 660 440 0 0 {name=l401 lab=tap}
C {lab_pin.sym} 700 470 0 1 {name=l402 lab=ne2}
C {lab_pin.sym} 700 440 0 1 {name=l403 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 440 0 0 {name=q_ptat21 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 820 410 0 1 {name=l410 lab=c2}
C {lab_pin.sym} 780 440 0 0 {name=l411 lab=tap}
C {lab_pin.sym} 820 470 0 1 {name=l412 lab=ne2}
C {lab_pin.sym} 820 440 0 1 {name=l413 lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 440 0 0 {name=q_ptat22 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 940 410 0 1 {name=l420 lab=c2}
C {lab_pin.sym} 900 440 0 0 {name=l421 lab=tap}
C {lab_pin.sym} 940 470 0 1 {name=l422 lab=ne2}
C {lab_pin.sym} 940 440 0 1 {name=l423 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 440 0 0 {name=q_ptat23 model=npn13G2 spiceprefix=X Nx="10 selft=0"}
C {lab_pin.sym} 1060 410 0 1 {name=l430 lab=c2}
C {lab_pin.sym} 1020 440 0 0 {name=l431 lab=tap}
C {lab_pin.sym} 1060 470 0 1 {name=l432 lab=ne2}
C {lab_pin.sym} 1060 440 0 1 {name=l433 lab=vss}
T {ratio bank: 24 instances of ten emitters; 8 and 24 instances give a knee sigma of about 12 mV at 85 C} 140 500 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1300 200 0 0 {name=r_ptat w=0.5e-6 l=46.1e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l500 lab=ne2}
C {lab_pin.sym} 1300 230 0 0 {name=l501 lab=ne}
T {R1 = 0.55 MOhm: Vt ln 30 across it at about 150 nA; sets the knee's slope over temperature} 1240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1300 400 0 0 {name=r_tail w=0.5e-6 l=44.3e-6 model=rhigh body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l502 lab=ne}
C {lab_pin.sym} 1300 430 0 0 {name=l503 lab=vss}
T {R2 = 1.6 MOhm to the cell's own vss line, not the shunt's source} 1240 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=c_tail model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l546 lab=ne}
C {lab_pin.sym} 1300 630 0 0 {name=l547 lab=vss}
T {0.49 pF on the tail: a rise faster than about 1 V/us trips the cell early, and the trip lets go within R2 c_tail (0.8 us).} 1240 650 0 0 0.15 0.15 {}
T {Its rate term also gives the loop its phase at the knee on 200 pF, with no path from the rail into the gain stage.} 1240 670 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 -250 0 0 {name=r_top w=0.5e-6 l=54.2e-6 model=rhigh body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1600 -280 0 0 {name=l504 lab=sense}
C {lab_pin.sym} 1600 -220 0 0 {name=l505 lab=tap}
T {1.28 MOhm over 8.2 MOhm: bases at 0.865 of sense, where the knee is flat over temperature and the banks stay out of saturation at 85 C} 1540 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=r_bottom w=0.5e-6 l=69.3e-6 model=rhigh body=vss spiceprefix=X b=39 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l506 lab=tap}
C {lab_pin.sym} 1600 30 0 0 {name=l507 lab=vss}
T {8.2 MOhm: about 130 nA in the divider at 1.25 V} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1850 -250 0 0 {name=c_tap model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1850 -280 0 0 {name=l508 lab=tap}
C {lab_pin.sym} 1850 -220 0 0 {name=l509 lab=sense}
T {1.4 pF across r_top, bottom plate on sense: the tap follows sense at every frequency against the banks' bases} 1790 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 -500 0 0 {name=r_diode w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l510 lab=sense}
C {lab_pin.sym} 200 -470 0 0 {name=l511 lab=sd}
C {sg13g2_pr/rhigh.sym} 500 -500 0 0 {name=r_mirror w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 500 -530 0 0 {name=l512 lab=sense}
C {lab_pin.sym} 500 -470 0 0 {name=l513 lab=sm}
T {0.36 MOhm in each source: 55 mV of degeneration, more would saturate the ratio bank at 85 C} 140 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=mp_diode l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l514 lab=sd}
C {lab_pin.sym} 180 -300 0 0 {name=l515 lab=c2}
C {lab_pin.sym} 220 -270 0 1 {name=l516 lab=c2}
C {lab_pin.sym} 220 -300 0 1 {name=l517 lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=mp_mirror l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l518 lab=sm}
C {lab_pin.sym} 480 -300 0 0 {name=l519 lab=c2}
C {lab_pin.sym} 520 -270 0 1 {name=l520 lab=c1}
C {lab_pin.sym} 520 -300 0 1 {name=l521 lab=sense}
T {8u/4u in two fingers each, 1:1, drawn ABBA between the two dummies} 140 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=mp_dummy_left l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l522 lab=sense}
C {lab_pin.sym} 780 -300 0 0 {name=l523 lab=sense}
C {lab_pin.sym} 820 -270 0 1 {name=l524 lab=sense}
C {lab_pin.sym} 820 -300 0 1 {name=l525 lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=mp_dummy_right l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l526 lab=sense}
C {lab_pin.sym} 980 -300 0 0 {name=l527 lab=sense}
C {lab_pin.sym} 1020 -270 0 1 {name=l528 lab=sense}
C {lab_pin.sym} 1020 -300 0 1 {name=l529 lab=sense}
T {mirror dummies, every terminal on sense} 740 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -550 0 0 {name=c_track model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -580 0 0 {name=l530 lab=c1}
C {lab_pin.sym} 1300 -520 0 0 {name=l531 lab=sense}
T {150 fF, as large as c_miller: c1 follows a rising rail, so the gain stage stays off during a cold start} 1240 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=mp_gain l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l532 lab=sense}
C {lab_pin.sym} 1280 -300 0 0 {name=l533 lab=c1}
C {lab_pin.sym} 1320 -270 0 1 {name=l534 lab=gate}
C {lab_pin.sym} 1320 -300 0 1 {name=l535 lab=sense}
T {gain stage: sources microamperes into the shunt's gate when c1 falls} 1240 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=mn_gain l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l536 lab=gate}
C {lab_pin.sym} 1280 -100 0 0 {name=l537 lab=c1}
C {lab_pin.sym} 1320 -70 0 1 {name=l538 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l539 lab=vss}
T {long load: holds the shunt off whenever c1 is high, from the first millivolts of rail} 1240 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -550 0 0 {name=c_miller model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -580 0 0 {name=l540 lab=c1}
C {lab_pin.sym} 1600 -520 0 0 {name=l541 lab=gate}
T {150 fF Miller, bottom plate on gate: with c_tail, 49 degrees or more at every current on 10 and 200 pF} 1540 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=mn_shunt l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l542 lab=vrail}
C {lab_pin.sym} 1880 0 0 0 {name=l543 lab=gate}
C {lab_pin.sym} 1920 30 0 1 {name=l544 lab=shunt}
C {lab_pin.sym} 1920 0 0 1 {name=l545 lab=vss}
T {4 um: 1.9 mA at 1.3 V at ss_cold, 0.1 uA of leakage at 1.0 V at ff_hot} 1840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=w_c1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l600 lab=c1}
C {lab_pin.sym} 200 730 0 0 {name=l601 lab=vss}
T {wiring across the array} 140 750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 700 0 0 {name=w_c2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 670 0 0 {name=l602 lab=c2}
C {lab_pin.sym} 360 730 0 0 {name=l603 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 700 0 0 {name=w_tap model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l604 lab=tap}
C {lab_pin.sym} 520 730 0 0 {name=l605 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 700 0 0 {name=w_ne model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 670 0 0 {name=l606 lab=ne}
C {lab_pin.sym} 680 730 0 0 {name=l607 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 700 0 0 {name=w_ne2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 670 0 0 {name=l608 lab=ne2}
C {lab_pin.sym} 840 730 0 0 {name=l609 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=w_gate model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l610 lab=gate}
C {lab_pin.sym} 1000 730 0 0 {name=l611 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 700 0 0 {name=w_vrail model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1160 670 0 0 {name=l612 lab=vrail}
C {lab_pin.sym} 1160 730 0 0 {name=l613 lab=vss}
T {Metal5 bottom plates of c_tap and c_miller; c_track's and c_tail's lie on sense and vss} 1300 750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 700 0 0 {name=w_plate_tap model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l614 lab=sense}
C {lab_pin.sym} 1320 730 0 0 {name=l615 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 700 0 0 {name=w_plate_miller model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1480 670 0 0 {name=l616 lab=gate}
C {lab_pin.sym} 1480 730 0 0 {name=l617 lab=vss}
