v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
split_array.sch  both sides of the split capacitor DAC
=======================================================} -800 -1440 0 0 0.3 0.3 {}
T {unit capacitors, 16 fF each} -800 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -1200 0 0 {name=Cp0[3:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -1230 0 1 {name=l3 lab=tp0}
C {devices/lab_pin.sym} -800 -1170 0 1 {name=l4 lab=bp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -1200 0 0 {name=Cp1[3:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -1230 0 1 {name=l6 lab=tp1}
C {devices/lab_pin.sym} -700 -1170 0 1 {name=l7 lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -1200 0 0 {name=Cp2[1:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -1230 0 1 {name=l9 lab=tp2}
C {devices/lab_pin.sym} -600 -1170 0 1 {name=l10 lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -1200 0 0 {name=Cp3[1:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -1230 0 1 {name=l12 lab=tp3}
C {devices/lab_pin.sym} -500 -1170 0 1 {name=l13 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -1200 0 0 {name=Cp4 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -1230 0 1 {name=l15 lab=tp4}
C {devices/lab_pin.sym} -400 -1170 0 1 {name=l16 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -1200 0 0 {name=Cp5 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -1230 0 1 {name=l18 lab=tp5}
C {devices/lab_pin.sym} -300 -1170 0 1 {name=l19 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -1200 0 0 {name=Cp6 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -1230 0 1 {name=l21 lab=tp6}
C {devices/lab_pin.sym} -200 -1170 0 1 {name=l22 lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -1200 0 0 {name=Cp7 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -1230 0 1 {name=l24 lab=tp7}
C {devices/lab_pin.sym} -100 -1170 0 1 {name=l25 lab=bp7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1200 0 0 {name=Cp8[3:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1230 0 1 {name=l27 lab=tp8}
C {devices/lab_pin.sym} 0 -1170 0 1 {name=l28 lab=bp8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -1200 0 0 {name=Cp9[3:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -1230 0 1 {name=l30 lab=tp9}
C {devices/lab_pin.sym} 100 -1170 0 1 {name=l31 lab=bp9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1200 0 0 {name=Cp10[1:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1230 0 1 {name=l33 lab=tp10}
C {devices/lab_pin.sym} 200 -1170 0 1 {name=l34 lab=bp10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1200 0 0 {name=Cp11[1:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -1230 0 1 {name=l36 lab=tp11}
C {devices/lab_pin.sym} 300 -1170 0 1 {name=l37 lab=bp11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1200 0 0 {name=Cp12 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1230 0 1 {name=l39 lab=tp12}
C {devices/lab_pin.sym} 400 -1170 0 1 {name=l40 lab=bp12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -1200 0 0 {name=Cp13 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1230 0 1 {name=l42 lab=tp13}
C {devices/lab_pin.sym} 500 -1170 0 1 {name=l43 lab=bp13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1200 0 0 {name=Cp14 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1230 0 1 {name=l45 lab=tp14}
C {devices/lab_pin.sym} 600 -1170 0 1 {name=l46 lab=bp14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -1200 0 0 {name=Cp15 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -1230 0 1 {name=l48 lab=tp15}
C {devices/lab_pin.sym} 700 -1170 0 1 {name=l49 lab=bp15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1200 0 0 {name=Cn0[3:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1230 0 1 {name=l51 lab=tn0}
C {devices/lab_pin.sym} 800 -1170 0 1 {name=l52 lab=bn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1200 0 0 {name=Cn1[3:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1230 0 1 {name=l54 lab=tn1}
C {devices/lab_pin.sym} 900 -1170 0 1 {name=l55 lab=bn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -1200 0 0 {name=Cn2[1:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1230 0 1 {name=l57 lab=tn2}
C {devices/lab_pin.sym} 1000 -1170 0 1 {name=l58 lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1200 0 0 {name=Cn3[1:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -1230 0 1 {name=l60 lab=tn3}
C {devices/lab_pin.sym} 1100 -1170 0 1 {name=l61 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -1200 0 0 {name=Cn4 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -1230 0 1 {name=l63 lab=tn4}
C {devices/lab_pin.sym} 1200 -1170 0 1 {name=l64 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -1200 0 0 {name=Cn5 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -1230 0 1 {name=l66 lab=tn5}
C {devices/lab_pin.sym} 1300 -1170 0 1 {name=l67 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1200 0 0 {name=Cn6 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1230 0 1 {name=l69 lab=tn6}
C {devices/lab_pin.sym} 1400 -1170 0 1 {name=l70 lab=bn6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -1200 0 0 {name=Cn7 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -1230 0 1 {name=l72 lab=tn7}
C {devices/lab_pin.sym} 1500 -1170 0 1 {name=l73 lab=bn7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -1200 0 0 {name=Cn8[3:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -1230 0 1 {name=l75 lab=tn8}
C {devices/lab_pin.sym} 1600 -1170 0 1 {name=l76 lab=bn8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -1200 0 0 {name=Cn9[3:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1230 0 1 {name=l78 lab=tn9}
C {devices/lab_pin.sym} 1700 -1170 0 1 {name=l79 lab=bn9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -1200 0 0 {name=Cn10[1:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -1230 0 1 {name=l81 lab=tn10}
C {devices/lab_pin.sym} 1800 -1170 0 1 {name=l82 lab=bn10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -1200 0 0 {name=Cn11[1:0] W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -1230 0 1 {name=l84 lab=tn11}
C {devices/lab_pin.sym} 1900 -1170 0 1 {name=l85 lab=bn11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1200 0 0 {name=Cn12 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1230 0 1 {name=l87 lab=tn12}
C {devices/lab_pin.sym} 2000 -1170 0 1 {name=l88 lab=bn12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -1200 0 0 {name=Cn13 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -1230 0 1 {name=l90 lab=tn13}
C {devices/lab_pin.sym} 2100 -1170 0 1 {name=l91 lab=bn13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1200 0 0 {name=Cn14 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1230 0 1 {name=l93 lab=tn14}
C {devices/lab_pin.sym} 2200 -1170 0 1 {name=l94 lab=bn14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -1200 0 0 {name=Cn15 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1230 0 1 {name=l96 lab=tn15}
C {devices/lab_pin.sym} 2300 -1170 0 1 {name=l97 lab=bn15}
T {section switches: n 0.42/0.15 on 1 and 2 units, 0.84 nf 2 on 4; p 0.84/0.35 nf 2 a unit.
Settling near 0.5 V rides on the nfet, the pfet carries the bus above 1 V.
Folded drains halve the junction on the fine node} -800 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -750 0 0 {name=MNp0 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -780 0 1 {name=l293 lab=x_p}
C {devices/lab_pin.sym} -820 -750 0 0 {name=l294 lab=sec_g0}
C {devices/lab_pin.sym} -780 -720 0 1 {name=l295 lab=tp0}
C {devices/lab_pin.sym} -780 -750 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -630 0 0 {name=MPp0 L=0.35 W=3.36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -600 0 1 {name=l298 lab=x_p}
C {devices/lab_pin.sym} -820 -630 0 0 {name=l299 lab=sec_gb0}
C {devices/lab_pin.sym} -780 -660 0 1 {name=l300 lab=tp0}
C {devices/lab_pin.sym} -780 -630 0 1 {name=l301 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -750 0 0 {name=MNp1 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -780 0 1 {name=l303 lab=x_p}
C {devices/lab_pin.sym} -720 -750 0 0 {name=l304 lab=sec_g1}
C {devices/lab_pin.sym} -680 -720 0 1 {name=l305 lab=tp1}
C {devices/lab_pin.sym} -680 -750 0 1 {name=l306 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -630 0 0 {name=MPp1 L=0.35 W=3.36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -600 0 1 {name=l308 lab=x_p}
C {devices/lab_pin.sym} -720 -630 0 0 {name=l309 lab=sec_gb1}
C {devices/lab_pin.sym} -680 -660 0 1 {name=l310 lab=tp1}
C {devices/lab_pin.sym} -680 -630 0 1 {name=l311 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -750 0 0 {name=MNp2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -780 0 1 {name=l313 lab=x_p}
C {devices/lab_pin.sym} -620 -750 0 0 {name=l314 lab=sec_g2}
C {devices/lab_pin.sym} -580 -720 0 1 {name=l315 lab=tp2}
C {devices/lab_pin.sym} -580 -750 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -630 0 0 {name=MPp2 L=0.35 W=1.68 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -600 0 1 {name=l318 lab=x_p}
C {devices/lab_pin.sym} -620 -630 0 0 {name=l319 lab=sec_gb2}
C {devices/lab_pin.sym} -580 -660 0 1 {name=l320 lab=tp2}
C {devices/lab_pin.sym} -580 -630 0 1 {name=l321 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -750 0 0 {name=MNp3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -780 0 1 {name=l323 lab=x_p}
C {devices/lab_pin.sym} -520 -750 0 0 {name=l324 lab=sec_g3}
C {devices/lab_pin.sym} -480 -720 0 1 {name=l325 lab=tp3}
C {devices/lab_pin.sym} -480 -750 0 1 {name=l326 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -630 0 0 {name=MPp3 L=0.35 W=1.68 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -600 0 1 {name=l328 lab=x_p}
C {devices/lab_pin.sym} -520 -630 0 0 {name=l329 lab=sec_gb3}
C {devices/lab_pin.sym} -480 -660 0 1 {name=l330 lab=tp3}
C {devices/lab_pin.sym} -480 -630 0 1 {name=l331 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -750 0 0 {name=MNp4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -780 0 1 {name=l333 lab=x_p}
C {devices/lab_pin.sym} -420 -750 0 0 {name=l334 lab=sec_g4}
C {devices/lab_pin.sym} -380 -720 0 1 {name=l335 lab=tp4}
C {devices/lab_pin.sym} -380 -750 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -630 0 0 {name=MPp4 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l338 lab=x_p}
C {devices/lab_pin.sym} -420 -630 0 0 {name=l339 lab=sec_gb4}
C {devices/lab_pin.sym} -380 -660 0 1 {name=l340 lab=tp4}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l341 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -750 0 0 {name=MNp5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -780 0 1 {name=l343 lab=x_p}
C {devices/lab_pin.sym} -320 -750 0 0 {name=l344 lab=sec_g5}
C {devices/lab_pin.sym} -280 -720 0 1 {name=l345 lab=tp5}
C {devices/lab_pin.sym} -280 -750 0 1 {name=l346 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -630 0 0 {name=MPp5 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -600 0 1 {name=l348 lab=x_p}
C {devices/lab_pin.sym} -320 -630 0 0 {name=l349 lab=sec_gb5}
C {devices/lab_pin.sym} -280 -660 0 1 {name=l350 lab=tp5}
C {devices/lab_pin.sym} -280 -630 0 1 {name=l351 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -750 0 0 {name=MNp6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -780 0 1 {name=l353 lab=x_p}
C {devices/lab_pin.sym} -220 -750 0 0 {name=l354 lab=sec_g6}
C {devices/lab_pin.sym} -180 -720 0 1 {name=l355 lab=tp6}
C {devices/lab_pin.sym} -180 -750 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -630 0 0 {name=MPp6 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l358 lab=x_p}
C {devices/lab_pin.sym} -220 -630 0 0 {name=l359 lab=sec_gb6}
C {devices/lab_pin.sym} -180 -660 0 1 {name=l360 lab=tp6}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l361 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -750 0 0 {name=MNp7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -780 0 1 {name=l363 lab=x_p}
C {devices/lab_pin.sym} -120 -750 0 0 {name=l364 lab=sec_g7}
C {devices/lab_pin.sym} -80 -720 0 1 {name=l365 lab=tp7}
C {devices/lab_pin.sym} -80 -750 0 1 {name=l366 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -630 0 0 {name=MPp7 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l368 lab=x_p}
C {devices/lab_pin.sym} -120 -630 0 0 {name=l369 lab=sec_gb7}
C {devices/lab_pin.sym} -80 -660 0 1 {name=l370 lab=tp7}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l371 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -750 0 0 {name=MNp8 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l373 lab=y_p}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l374 lab=sec_g8}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l375 lab=tp8}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -630 0 0 {name=MPp8 L=0.35 W=3.36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l378 lab=y_p}
C {devices/lab_pin.sym} -20 -630 0 0 {name=l379 lab=sec_gb8}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l380 lab=tp8}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l381 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -750 0 0 {name=MNp9 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -780 0 1 {name=l383 lab=y_p}
C {devices/lab_pin.sym} 80 -750 0 0 {name=l384 lab=sec_g9}
C {devices/lab_pin.sym} 120 -720 0 1 {name=l385 lab=tp9}
C {devices/lab_pin.sym} 120 -750 0 1 {name=l386 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -630 0 0 {name=MPp9 L=0.35 W=3.36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l388 lab=y_p}
C {devices/lab_pin.sym} 80 -630 0 0 {name=l389 lab=sec_gb9}
C {devices/lab_pin.sym} 120 -660 0 1 {name=l390 lab=tp9}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l391 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -750 0 0 {name=MNp10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -780 0 1 {name=l393 lab=y_p}
C {devices/lab_pin.sym} 180 -750 0 0 {name=l394 lab=sec_g10}
C {devices/lab_pin.sym} 220 -720 0 1 {name=l395 lab=tp10}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l396 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -630 0 0 {name=MPp10 L=0.35 W=1.68 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l398 lab=y_p}
C {devices/lab_pin.sym} 180 -630 0 0 {name=l399 lab=sec_gb10}
C {devices/lab_pin.sym} 220 -660 0 1 {name=l400 lab=tp10}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l401 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -750 0 0 {name=MNp11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -780 0 1 {name=l403 lab=y_p}
C {devices/lab_pin.sym} 280 -750 0 0 {name=l404 lab=sec_g11}
C {devices/lab_pin.sym} 320 -720 0 1 {name=l405 lab=tp11}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l406 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -630 0 0 {name=MPp11 L=0.35 W=1.68 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l408 lab=y_p}
C {devices/lab_pin.sym} 280 -630 0 0 {name=l409 lab=sec_gb11}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l410 lab=tp11}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l411 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -750 0 0 {name=MNp12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l413 lab=y_p}
C {devices/lab_pin.sym} 380 -750 0 0 {name=l414 lab=sec_g12}
C {devices/lab_pin.sym} 420 -720 0 1 {name=l415 lab=tp12}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l416 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -630 0 0 {name=MPp12 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l418 lab=y_p}
C {devices/lab_pin.sym} 380 -630 0 0 {name=l419 lab=sec_gb12}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l420 lab=tp12}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l421 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -750 0 0 {name=MNp13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -780 0 1 {name=l423 lab=y_p}
C {devices/lab_pin.sym} 480 -750 0 0 {name=l424 lab=sec_g13}
C {devices/lab_pin.sym} 520 -720 0 1 {name=l425 lab=tp13}
C {devices/lab_pin.sym} 520 -750 0 1 {name=l426 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -630 0 0 {name=MPp13 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l428 lab=y_p}
C {devices/lab_pin.sym} 480 -630 0 0 {name=l429 lab=sec_gb13}
C {devices/lab_pin.sym} 520 -660 0 1 {name=l430 lab=tp13}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l431 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -750 0 0 {name=MNp14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -780 0 1 {name=l433 lab=y_p}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l434 lab=sec_g14}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l435 lab=tp14}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l436 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -630 0 0 {name=MPp14 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l438 lab=y_p}
C {devices/lab_pin.sym} 580 -630 0 0 {name=l439 lab=sec_gb14}
C {devices/lab_pin.sym} 620 -660 0 1 {name=l440 lab=tp14}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l441 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -750 0 0 {name=MNp15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -780 0 1 {name=l443 lab=y_p}
C {devices/lab_pin.sym} 680 -750 0 0 {name=l444 lab=sec_g15}
C {devices/lab_pin.sym} 720 -720 0 1 {name=l445 lab=tp15}
C {devices/lab_pin.sym} 720 -750 0 1 {name=l446 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -630 0 0 {name=MPp15 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l448 lab=y_p}
C {devices/lab_pin.sym} 680 -630 0 0 {name=l449 lab=sec_gb15}
C {devices/lab_pin.sym} 720 -660 0 1 {name=l450 lab=tp15}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l451 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -750 0 0 {name=MNn0 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -780 0 1 {name=l453 lab=x_n}
C {devices/lab_pin.sym} 780 -750 0 0 {name=l454 lab=sec_g0}
C {devices/lab_pin.sym} 820 -720 0 1 {name=l455 lab=tn0}
C {devices/lab_pin.sym} 820 -750 0 1 {name=l456 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -630 0 0 {name=MPn0 L=0.35 W=3.36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l458 lab=x_n}
C {devices/lab_pin.sym} 780 -630 0 0 {name=l459 lab=sec_gb0}
C {devices/lab_pin.sym} 820 -660 0 1 {name=l460 lab=tn0}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l461 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -750 0 0 {name=MNn1 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -780 0 1 {name=l463 lab=x_n}
C {devices/lab_pin.sym} 880 -750 0 0 {name=l464 lab=sec_g1}
C {devices/lab_pin.sym} 920 -720 0 1 {name=l465 lab=tn1}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l466 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -630 0 0 {name=MPn1 L=0.35 W=3.36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l468 lab=x_n}
C {devices/lab_pin.sym} 880 -630 0 0 {name=l469 lab=sec_gb1}
C {devices/lab_pin.sym} 920 -660 0 1 {name=l470 lab=tn1}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l471 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -750 0 0 {name=MNn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -780 0 1 {name=l473 lab=x_n}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l474 lab=sec_g2}
C {devices/lab_pin.sym} 1020 -720 0 1 {name=l475 lab=tn2}
C {devices/lab_pin.sym} 1020 -750 0 1 {name=l476 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -630 0 0 {name=MPn2 L=0.35 W=1.68 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l478 lab=x_n}
C {devices/lab_pin.sym} 980 -630 0 0 {name=l479 lab=sec_gb2}
C {devices/lab_pin.sym} 1020 -660 0 1 {name=l480 lab=tn2}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l481 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -750 0 0 {name=MNn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -780 0 1 {name=l483 lab=x_n}
C {devices/lab_pin.sym} 1080 -750 0 0 {name=l484 lab=sec_g3}
C {devices/lab_pin.sym} 1120 -720 0 1 {name=l485 lab=tn3}
C {devices/lab_pin.sym} 1120 -750 0 1 {name=l486 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -630 0 0 {name=MPn3 L=0.35 W=1.68 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l488 lab=x_n}
C {devices/lab_pin.sym} 1080 -630 0 0 {name=l489 lab=sec_gb3}
C {devices/lab_pin.sym} 1120 -660 0 1 {name=l490 lab=tn3}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l491 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -750 0 0 {name=MNn4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -780 0 1 {name=l493 lab=x_n}
C {devices/lab_pin.sym} 1180 -750 0 0 {name=l494 lab=sec_g4}
C {devices/lab_pin.sym} 1220 -720 0 1 {name=l495 lab=tn4}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l496 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -630 0 0 {name=MPn4 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l498 lab=x_n}
C {devices/lab_pin.sym} 1180 -630 0 0 {name=l499 lab=sec_gb4}
C {devices/lab_pin.sym} 1220 -660 0 1 {name=l500 lab=tn4}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l501 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -750 0 0 {name=MNn5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -780 0 1 {name=l503 lab=x_n}
C {devices/lab_pin.sym} 1280 -750 0 0 {name=l504 lab=sec_g5}
C {devices/lab_pin.sym} 1320 -720 0 1 {name=l505 lab=tn5}
C {devices/lab_pin.sym} 1320 -750 0 1 {name=l506 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -630 0 0 {name=MPn5 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l508 lab=x_n}
C {devices/lab_pin.sym} 1280 -630 0 0 {name=l509 lab=sec_gb5}
C {devices/lab_pin.sym} 1320 -660 0 1 {name=l510 lab=tn5}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l511 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -750 0 0 {name=MNn6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l513 lab=x_n}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l514 lab=sec_g6}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l515 lab=tn6}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l516 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -630 0 0 {name=MPn6 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l518 lab=x_n}
C {devices/lab_pin.sym} 1380 -630 0 0 {name=l519 lab=sec_gb6}
C {devices/lab_pin.sym} 1420 -660 0 1 {name=l520 lab=tn6}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l521 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -750 0 0 {name=MNn7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -780 0 1 {name=l523 lab=x_n}
C {devices/lab_pin.sym} 1480 -750 0 0 {name=l524 lab=sec_g7}
C {devices/lab_pin.sym} 1520 -720 0 1 {name=l525 lab=tn7}
C {devices/lab_pin.sym} 1520 -750 0 1 {name=l526 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -630 0 0 {name=MPn7 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l528 lab=x_n}
C {devices/lab_pin.sym} 1480 -630 0 0 {name=l529 lab=sec_gb7}
C {devices/lab_pin.sym} 1520 -660 0 1 {name=l530 lab=tn7}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l531 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -750 0 0 {name=MNn8 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -780 0 1 {name=l533 lab=y_n}
C {devices/lab_pin.sym} 1580 -750 0 0 {name=l534 lab=sec_g8}
C {devices/lab_pin.sym} 1620 -720 0 1 {name=l535 lab=tn8}
C {devices/lab_pin.sym} 1620 -750 0 1 {name=l536 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -630 0 0 {name=MPn8 L=0.35 W=3.36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l538 lab=y_n}
C {devices/lab_pin.sym} 1580 -630 0 0 {name=l539 lab=sec_gb8}
C {devices/lab_pin.sym} 1620 -660 0 1 {name=l540 lab=tn8}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l541 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -750 0 0 {name=MNn9 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -780 0 1 {name=l543 lab=y_n}
C {devices/lab_pin.sym} 1680 -750 0 0 {name=l544 lab=sec_g9}
C {devices/lab_pin.sym} 1720 -720 0 1 {name=l545 lab=tn9}
C {devices/lab_pin.sym} 1720 -750 0 1 {name=l546 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -630 0 0 {name=MPn9 L=0.35 W=3.36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l548 lab=y_n}
C {devices/lab_pin.sym} 1680 -630 0 0 {name=l549 lab=sec_gb9}
C {devices/lab_pin.sym} 1720 -660 0 1 {name=l550 lab=tn9}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l551 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -750 0 0 {name=MNn10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l553 lab=y_n}
C {devices/lab_pin.sym} 1780 -750 0 0 {name=l554 lab=sec_g10}
C {devices/lab_pin.sym} 1820 -720 0 1 {name=l555 lab=tn10}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l556 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -630 0 0 {name=MPn10 L=0.35 W=1.68 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l558 lab=y_n}
C {devices/lab_pin.sym} 1780 -630 0 0 {name=l559 lab=sec_gb10}
C {devices/lab_pin.sym} 1820 -660 0 1 {name=l560 lab=tn10}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l561 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -750 0 0 {name=MNn11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -780 0 1 {name=l563 lab=y_n}
C {devices/lab_pin.sym} 1880 -750 0 0 {name=l564 lab=sec_g11}
C {devices/lab_pin.sym} 1920 -720 0 1 {name=l565 lab=tn11}
C {devices/lab_pin.sym} 1920 -750 0 1 {name=l566 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -630 0 0 {name=MPn11 L=0.35 W=1.68 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l568 lab=y_n}
C {devices/lab_pin.sym} 1880 -630 0 0 {name=l569 lab=sec_gb11}
C {devices/lab_pin.sym} 1920 -660 0 1 {name=l570 lab=tn11}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l571 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -750 0 0 {name=MNn12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -780 0 1 {name=l573 lab=y_n}
C {devices/lab_pin.sym} 1980 -750 0 0 {name=l574 lab=sec_g12}
C {devices/lab_pin.sym} 2020 -720 0 1 {name=l575 lab=tn12}
C {devices/lab_pin.sym} 2020 -750 0 1 {name=l576 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -630 0 0 {name=MPn12 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l578 lab=y_n}
C {devices/lab_pin.sym} 1980 -630 0 0 {name=l579 lab=sec_gb12}
C {devices/lab_pin.sym} 2020 -660 0 1 {name=l580 lab=tn12}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l581 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -750 0 0 {name=MNn13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -780 0 1 {name=l583 lab=y_n}
C {devices/lab_pin.sym} 2080 -750 0 0 {name=l584 lab=sec_g13}
C {devices/lab_pin.sym} 2120 -720 0 1 {name=l585 lab=tn13}
C {devices/lab_pin.sym} 2120 -750 0 1 {name=l586 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -630 0 0 {name=MPn13 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l588 lab=y_n}
C {devices/lab_pin.sym} 2080 -630 0 0 {name=l589 lab=sec_gb13}
C {devices/lab_pin.sym} 2120 -660 0 1 {name=l590 lab=tn13}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l591 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -750 0 0 {name=MNn14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -780 0 1 {name=l593 lab=y_n}
C {devices/lab_pin.sym} 2180 -750 0 0 {name=l594 lab=sec_g14}
C {devices/lab_pin.sym} 2220 -720 0 1 {name=l595 lab=tn14}
C {devices/lab_pin.sym} 2220 -750 0 1 {name=l596 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -630 0 0 {name=MPn14 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l598 lab=y_n}
C {devices/lab_pin.sym} 2180 -630 0 0 {name=l599 lab=sec_gb14}
C {devices/lab_pin.sym} 2220 -660 0 1 {name=l600 lab=tn14}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l601 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -750 0 0 {name=MNn15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -780 0 1 {name=l603 lab=y_n}
C {devices/lab_pin.sym} 2280 -750 0 0 {name=l604 lab=sec_g15}
C {devices/lab_pin.sym} 2320 -720 0 1 {name=l605 lab=tn15}
C {devices/lab_pin.sym} 2320 -750 0 1 {name=l606 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -630 0 0 {name=MPn15 L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l608 lab=y_n}
C {devices/lab_pin.sym} 2280 -630 0 0 {name=l609 lab=sec_gb15}
C {devices/lab_pin.sym} 2320 -660 0 1 {name=l610 lab=tn15}
C {devices/lab_pin.sym} 2320 -630 0 1 {name=l611 lab=vdd}
T {S, 0.84 nf 2 each: carries only the X/Y imbalance, the kickback
and the fine-phase share of Y sections} -800 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -400 0 0 {name=MSN[1:0] L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l614 lab=x_p,x_n}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l615 lab=s_g}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l616 lab=y_p,y_n}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l617 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 0 {name=MSP[1:0] L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -370 0 1 {name=l619 lab=x_p,x_n}
C {devices/lab_pin.sym} -720 -400 0 0 {name=l620 lab=s_gb}
C {devices/lab_pin.sym} -680 -430 0 1 {name=l621 lab=y_p,y_n}
C {devices/lab_pin.sym} -680 -400 0 1 {name=l622 lab=vdd}
T {vcm switches, 512 fF a side in about 0.4 ns with two in parallel; nf 2 puts the small drain on the bus} -500 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -400 0 0 {name=MV[3:0] L=0.15 W=1.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -430 0 1 {name=l625 lab=x_p,x_n,y_p,y_n}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l626 lab=vcm_g}
C {devices/lab_pin.sym} -480 -370 0 1 {name=l627 lab=vcm,vcm,vcm,vcm}
C {devices/lab_pin.sym} -480 -400 0 1 {name=l628 lab=vss}
T {P-N bus short, minimum: equalizes only the bus parasitics in cycle 7} -200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -400 0 0 {name=MQ[1:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l631 lab=x_p,y_p}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l632 lab=short_g}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l633 lab=x_n,y_n}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l634 lab=vss}
T {replica of the comparator input pair in its reset state, on Y until the fine phase} 0 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MRN[1:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l637 lab=y_p,y_n}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l638 lab=rep_g}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l639 lab=rep_p,rep_n}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l640 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MRP[1:0] L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l642 lab=y_p,y_n}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l643 lab=rep_gb}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l644 lab=rep_p,rep_n}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l645 lab=vdd}
T {pair copy, 8.6/0.35 nf 2} 200 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MRI[1:0] L=0.35 W=8.6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l648 lab=rep_dp,rep_dn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l649 lab=rep_p,rep_n}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l650 lab=rep_s,rep_s}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l651 lab=vdd}
T {tail switch copy, held off} 300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MRT L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l654 lab=rep_s}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l655 lab=vdd}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l656 lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l657 lab=vdd}
T {drain resets, held on} 400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MRR[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l660 lab=rep_dp,rep_dn}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l661 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l662 lab=vss,vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l663 lab=vss}
C {devices/iopin.sym} -1200 0 0 0 {name=p0 lab=bp0}
C {devices/iopin.sym} -1200 20 0 0 {name=p1 lab=bp1}
C {devices/iopin.sym} -1200 40 0 0 {name=p2 lab=bp2}
C {devices/iopin.sym} -1200 60 0 0 {name=p3 lab=bp3}
C {devices/iopin.sym} -1200 80 0 0 {name=p4 lab=bp4}
C {devices/iopin.sym} -1200 100 0 0 {name=p5 lab=bp5}
C {devices/iopin.sym} -1200 120 0 0 {name=p6 lab=bp6}
C {devices/iopin.sym} -1200 140 0 0 {name=p7 lab=bp7}
C {devices/iopin.sym} -1200 160 0 0 {name=p8 lab=bp8}
C {devices/iopin.sym} -1200 180 0 0 {name=p9 lab=bp9}
C {devices/iopin.sym} -1200 200 0 0 {name=p10 lab=bp10}
C {devices/iopin.sym} -1200 220 0 0 {name=p11 lab=bp11}
C {devices/iopin.sym} -1200 240 0 0 {name=p12 lab=bp12}
C {devices/iopin.sym} -1200 260 0 0 {name=p13 lab=bp13}
C {devices/iopin.sym} -1200 280 0 0 {name=p14 lab=bp14}
C {devices/iopin.sym} -1200 300 0 0 {name=p15 lab=bp15}
C {devices/iopin.sym} -1200 320 0 0 {name=p16 lab=bn0}
C {devices/iopin.sym} -1200 340 0 0 {name=p17 lab=bn1}
C {devices/iopin.sym} -1200 360 0 0 {name=p18 lab=bn2}
C {devices/iopin.sym} -1200 380 0 0 {name=p19 lab=bn3}
C {devices/iopin.sym} -1200 400 0 0 {name=p20 lab=bn4}
C {devices/iopin.sym} -1200 420 0 0 {name=p21 lab=bn5}
C {devices/iopin.sym} -1200 440 0 0 {name=p22 lab=bn6}
C {devices/iopin.sym} -1200 460 0 0 {name=p23 lab=bn7}
C {devices/iopin.sym} -1200 480 0 0 {name=p24 lab=bn8}
C {devices/iopin.sym} -1200 500 0 0 {name=p25 lab=bn9}
C {devices/iopin.sym} -1200 520 0 0 {name=p26 lab=bn10}
C {devices/iopin.sym} -1200 540 0 0 {name=p27 lab=bn11}
C {devices/iopin.sym} -1200 560 0 0 {name=p28 lab=bn12}
C {devices/iopin.sym} -1200 580 0 0 {name=p29 lab=bn13}
C {devices/iopin.sym} -1200 600 0 0 {name=p30 lab=bn14}
C {devices/iopin.sym} -1200 620 0 0 {name=p31 lab=bn15}
C {devices/iopin.sym} -1200 640 0 0 {name=p32 lab=x_p}
C {devices/iopin.sym} -1200 660 0 0 {name=p33 lab=x_n}
C {devices/iopin.sym} -1200 680 0 0 {name=p34 lab=vcm}
C {devices/ipin.sym} -1200 700 0 0 {name=p35 lab=sec_g0}
C {devices/ipin.sym} -1200 720 0 0 {name=p36 lab=sec_g1}
C {devices/ipin.sym} -1200 740 0 0 {name=p37 lab=sec_g2}
C {devices/ipin.sym} -1200 760 0 0 {name=p38 lab=sec_g3}
C {devices/ipin.sym} -1200 780 0 0 {name=p39 lab=sec_g4}
C {devices/ipin.sym} -1200 800 0 0 {name=p40 lab=sec_g5}
C {devices/ipin.sym} -1200 820 0 0 {name=p41 lab=sec_g6}
C {devices/ipin.sym} -1200 840 0 0 {name=p42 lab=sec_g7}
C {devices/ipin.sym} -1200 860 0 0 {name=p43 lab=sec_g8}
C {devices/ipin.sym} -1200 880 0 0 {name=p44 lab=sec_g9}
C {devices/ipin.sym} -1200 900 0 0 {name=p45 lab=sec_g10}
C {devices/ipin.sym} -1200 920 0 0 {name=p46 lab=sec_g11}
C {devices/ipin.sym} -1200 940 0 0 {name=p47 lab=sec_g12}
C {devices/ipin.sym} -1200 960 0 0 {name=p48 lab=sec_g13}
C {devices/ipin.sym} -1200 980 0 0 {name=p49 lab=sec_g14}
C {devices/ipin.sym} -1200 1000 0 0 {name=p50 lab=sec_g15}
C {devices/ipin.sym} -1200 1020 0 0 {name=p51 lab=sec_gb0}
C {devices/ipin.sym} -1200 1040 0 0 {name=p52 lab=sec_gb1}
C {devices/ipin.sym} -1200 1060 0 0 {name=p53 lab=sec_gb2}
C {devices/ipin.sym} -1200 1080 0 0 {name=p54 lab=sec_gb3}
C {devices/ipin.sym} -1200 1100 0 0 {name=p55 lab=sec_gb4}
C {devices/ipin.sym} -1200 1120 0 0 {name=p56 lab=sec_gb5}
C {devices/ipin.sym} -1200 1140 0 0 {name=p57 lab=sec_gb6}
C {devices/ipin.sym} -1200 1160 0 0 {name=p58 lab=sec_gb7}
C {devices/ipin.sym} -1200 1180 0 0 {name=p59 lab=sec_gb8}
C {devices/ipin.sym} -1200 1200 0 0 {name=p60 lab=sec_gb9}
C {devices/ipin.sym} -1200 1220 0 0 {name=p61 lab=sec_gb10}
C {devices/ipin.sym} -1200 1240 0 0 {name=p62 lab=sec_gb11}
C {devices/ipin.sym} -1200 1260 0 0 {name=p63 lab=sec_gb12}
C {devices/ipin.sym} -1200 1280 0 0 {name=p64 lab=sec_gb13}
C {devices/ipin.sym} -1200 1300 0 0 {name=p65 lab=sec_gb14}
C {devices/ipin.sym} -1200 1320 0 0 {name=p66 lab=sec_gb15}
C {devices/ipin.sym} -1200 1340 0 0 {name=p67 lab=s_g}
C {devices/ipin.sym} -1200 1360 0 0 {name=p68 lab=s_gb}
C {devices/ipin.sym} -1200 1380 0 0 {name=p69 lab=short_g}
C {devices/ipin.sym} -1200 1400 0 0 {name=p70 lab=vcm_g}
C {devices/ipin.sym} -1200 1420 0 0 {name=p71 lab=rep_g}
C {devices/ipin.sym} -1200 1440 0 0 {name=p72 lab=rep_gb}
C {devices/iopin.sym} -1200 1460 0 0 {name=p73 lab=vdd}
C {devices/iopin.sym} -1200 1480 0 0 {name=p74 lab=vss}
