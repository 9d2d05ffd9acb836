v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
phase_gen.sch  non-overlapping switch phases and gate drive
=======================================================} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=samp}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vcm_on}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=short_on}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=equalize}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=s_on}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=rep_on}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=drv_en}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=comp_en}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=sec0}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=sec1}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=sec2}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=sec3}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=sec4}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=sec5}
C {devices/ipin.sym} -400 -100 0 0 {name=p16 lab=sec6}
C {devices/ipin.sym} -400 -80 0 0 {name=p17 lab=sec7}
C {devices/ipin.sym} -400 -60 0 0 {name=p18 lab=sec8}
C {devices/ipin.sym} -400 -40 0 0 {name=p19 lab=sec9}
C {devices/ipin.sym} -400 -20 0 0 {name=p20 lab=sec10}
C {devices/ipin.sym} -400 0 0 0 {name=p21 lab=sec11}
C {devices/ipin.sym} -400 20 0 0 {name=p22 lab=sec12}
C {devices/ipin.sym} -400 40 0 0 {name=p23 lab=sec13}
C {devices/ipin.sym} -400 60 0 0 {name=p24 lab=sec14}
C {devices/ipin.sym} -400 80 0 0 {name=p25 lab=sec15}
C {devices/ipin.sym} -400 100 0 0 {name=p26 lab=dp0}
C {devices/ipin.sym} -400 120 0 0 {name=p27 lab=dp1}
C {devices/ipin.sym} -400 140 0 0 {name=p28 lab=dp2}
C {devices/ipin.sym} -400 160 0 0 {name=p29 lab=dp3}
C {devices/ipin.sym} -400 180 0 0 {name=p30 lab=dp4}
C {devices/ipin.sym} -400 200 0 0 {name=p31 lab=dp5}
C {devices/ipin.sym} -400 220 0 0 {name=p32 lab=dp6}
C {devices/ipin.sym} -400 240 0 0 {name=p33 lab=dp7}
C {devices/ipin.sym} -400 260 0 0 {name=p34 lab=dp8}
C {devices/ipin.sym} -400 280 0 0 {name=p35 lab=dp9}
C {devices/ipin.sym} -400 300 0 0 {name=p36 lab=dp10}
C {devices/ipin.sym} -400 320 0 0 {name=p37 lab=dp11}
C {devices/ipin.sym} -400 340 0 0 {name=p38 lab=dp12}
C {devices/ipin.sym} -400 360 0 0 {name=p39 lab=dp13}
C {devices/ipin.sym} -400 380 0 0 {name=p40 lab=dp14}
C {devices/ipin.sym} -400 400 0 0 {name=p41 lab=dp15}
C {devices/ipin.sym} -400 420 0 0 {name=p42 lab=dn0}
C {devices/ipin.sym} -400 440 0 0 {name=p43 lab=dn1}
C {devices/ipin.sym} -400 460 0 0 {name=p44 lab=dn2}
C {devices/ipin.sym} -400 480 0 0 {name=p45 lab=dn3}
C {devices/ipin.sym} -400 500 0 0 {name=p46 lab=dn4}
C {devices/ipin.sym} -400 520 0 0 {name=p47 lab=dn5}
C {devices/ipin.sym} -400 540 0 0 {name=p48 lab=dn6}
C {devices/ipin.sym} -400 560 0 0 {name=p49 lab=dn7}
C {devices/ipin.sym} -400 580 0 0 {name=p50 lab=dn8}
C {devices/ipin.sym} -400 600 0 0 {name=p51 lab=dn9}
C {devices/ipin.sym} -400 620 0 0 {name=p52 lab=dn10}
C {devices/ipin.sym} -400 640 0 0 {name=p53 lab=dn11}
C {devices/ipin.sym} -400 660 0 0 {name=p54 lab=dn12}
C {devices/ipin.sym} -400 680 0 0 {name=p55 lab=dn13}
C {devices/ipin.sym} -400 700 0 0 {name=p56 lab=dn14}
C {devices/ipin.sym} -400 720 0 0 {name=p57 lab=dn15}
C {devices/opin.sym} -300 -400 0 0 {name=p58 lab=samp_g}
C {devices/opin.sym} -300 -380 0 0 {name=p59 lab=samp_gb}
C {devices/opin.sym} -300 -360 0 0 {name=p60 lab=vcm_g}
C {devices/opin.sym} -300 -340 0 0 {name=p61 lab=short_g}
C {devices/opin.sym} -300 -320 0 0 {name=p62 lab=s_g}
C {devices/opin.sym} -300 -300 0 0 {name=p63 lab=s_gb}
C {devices/opin.sym} -300 -280 0 0 {name=p64 lab=rep_g}
C {devices/opin.sym} -300 -260 0 0 {name=p65 lab=rep_gb}
C {devices/opin.sym} -300 -240 0 0 {name=p66 lab=sec_g0}
C {devices/opin.sym} -300 -220 0 0 {name=p67 lab=sec_g1}
C {devices/opin.sym} -300 -200 0 0 {name=p68 lab=sec_g2}
C {devices/opin.sym} -300 -180 0 0 {name=p69 lab=sec_g3}
C {devices/opin.sym} -300 -160 0 0 {name=p70 lab=sec_g4}
C {devices/opin.sym} -300 -140 0 0 {name=p71 lab=sec_g5}
C {devices/opin.sym} -300 -120 0 0 {name=p72 lab=sec_g6}
C {devices/opin.sym} -300 -100 0 0 {name=p73 lab=sec_g7}
C {devices/opin.sym} -300 -80 0 0 {name=p74 lab=sec_g8}
C {devices/opin.sym} -300 -60 0 0 {name=p75 lab=sec_g9}
C {devices/opin.sym} -300 -40 0 0 {name=p76 lab=sec_g10}
C {devices/opin.sym} -300 -20 0 0 {name=p77 lab=sec_g11}
C {devices/opin.sym} -300 0 0 0 {name=p78 lab=sec_g12}
C {devices/opin.sym} -300 20 0 0 {name=p79 lab=sec_g13}
C {devices/opin.sym} -300 40 0 0 {name=p80 lab=sec_g14}
C {devices/opin.sym} -300 60 0 0 {name=p81 lab=sec_g15}
C {devices/opin.sym} -300 80 0 0 {name=p82 lab=sec_gb0}
C {devices/opin.sym} -300 100 0 0 {name=p83 lab=sec_gb1}
C {devices/opin.sym} -300 120 0 0 {name=p84 lab=sec_gb2}
C {devices/opin.sym} -300 140 0 0 {name=p85 lab=sec_gb3}
C {devices/opin.sym} -300 160 0 0 {name=p86 lab=sec_gb4}
C {devices/opin.sym} -300 180 0 0 {name=p87 lab=sec_gb5}
C {devices/opin.sym} -300 200 0 0 {name=p88 lab=sec_gb6}
C {devices/opin.sym} -300 220 0 0 {name=p89 lab=sec_gb7}
C {devices/opin.sym} -300 240 0 0 {name=p90 lab=sec_gb8}
C {devices/opin.sym} -300 260 0 0 {name=p91 lab=sec_gb9}
C {devices/opin.sym} -300 280 0 0 {name=p92 lab=sec_gb10}
C {devices/opin.sym} -300 300 0 0 {name=p93 lab=sec_gb11}
C {devices/opin.sym} -300 320 0 0 {name=p94 lab=sec_gb12}
C {devices/opin.sym} -300 340 0 0 {name=p95 lab=sec_gb13}
C {devices/opin.sym} -300 360 0 0 {name=p96 lab=sec_gb14}
C {devices/opin.sym} -300 380 0 0 {name=p97 lab=sec_gb15}
C {devices/opin.sym} -300 400 0 0 {name=p98 lab=en}
C {devices/opin.sym} -300 420 0 0 {name=p99 lab=en_b}
C {devices/opin.sym} -300 440 0 0 {name=p100 lab=dpb0}
C {devices/opin.sym} -300 460 0 0 {name=p101 lab=dpb1}
C {devices/opin.sym} -300 480 0 0 {name=p102 lab=dpb2}
C {devices/opin.sym} -300 500 0 0 {name=p103 lab=dpb3}
C {devices/opin.sym} -300 520 0 0 {name=p104 lab=dpb4}
C {devices/opin.sym} -300 540 0 0 {name=p105 lab=dpb5}
C {devices/opin.sym} -300 560 0 0 {name=p106 lab=dpb6}
C {devices/opin.sym} -300 580 0 0 {name=p107 lab=dpb7}
C {devices/opin.sym} -300 600 0 0 {name=p108 lab=dpb8}
C {devices/opin.sym} -300 620 0 0 {name=p109 lab=dpb9}
C {devices/opin.sym} -300 640 0 0 {name=p110 lab=dpb10}
C {devices/opin.sym} -300 660 0 0 {name=p111 lab=dpb11}
C {devices/opin.sym} -300 680 0 0 {name=p112 lab=dpb12}
C {devices/opin.sym} -300 700 0 0 {name=p113 lab=dpb13}
C {devices/opin.sym} -300 720 0 0 {name=p114 lab=dpb14}
C {devices/opin.sym} -300 740 0 0 {name=p115 lab=dpb15}
C {devices/opin.sym} -300 760 0 0 {name=p116 lab=dnb0}
C {devices/opin.sym} -300 780 0 0 {name=p117 lab=dnb1}
C {devices/opin.sym} -300 800 0 0 {name=p118 lab=dnb2}
C {devices/opin.sym} -300 820 0 0 {name=p119 lab=dnb3}
C {devices/opin.sym} -300 840 0 0 {name=p120 lab=dnb4}
C {devices/opin.sym} -300 860 0 0 {name=p121 lab=dnb5}
C {devices/opin.sym} -300 880 0 0 {name=p122 lab=dnb6}
C {devices/opin.sym} -300 900 0 0 {name=p123 lab=dnb7}
C {devices/opin.sym} -300 920 0 0 {name=p124 lab=dnb8}
C {devices/opin.sym} -300 940 0 0 {name=p125 lab=dnb9}
C {devices/opin.sym} -300 960 0 0 {name=p126 lab=dnb10}
C {devices/opin.sym} -300 980 0 0 {name=p127 lab=dnb11}
C {devices/opin.sym} -300 1000 0 0 {name=p128 lab=dnb12}
C {devices/opin.sym} -300 1020 0 0 {name=p129 lab=dnb13}
C {devices/opin.sym} -300 1040 0 0 {name=p130 lab=dnb14}
C {devices/opin.sym} -300 1060 0 0 {name=p131 lab=dnb15}
C {devices/opin.sym} -300 1080 0 0 {name=p132 lab=comp_clk}
C {devices/iopin.sym} -400 2240 0 0 {name=p133 lab=vdd}
C {devices/iopin.sym} -400 2260 0 0 {name=p134 lab=vss}
T {comparator clock, ungated only
while comp_en is high} 340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l2 lab=comp_en_b}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l3 lab=comp_en}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 lab=comp_en_b}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l7 lab=comp_en}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 lab=vss}
T {30 fF in 0.1 ns, clk device
next to the output} 460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l10 lab=comp_stack}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l11 lab=comp_en_b}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l13 lab=comp_stack}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l14 lab=comp_clk}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l17 lab=comp_clk}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l19 lab=clk}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l21 lab=comp_clk}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l23 lab=comp_en_b}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l24 lab=vss}
T {on late: long pull-down, off at once} 740 -520 0 0 0.2 0.2 {}
T {L 3.5 um sets the non-overlap} 740 -480 0 0 0.2 0.2 {}
T {Most delays are long pull-downs, since a long pull-up slows far more at ss_cold.
A long pull-down slows far more at 85 C, so the en delay ends in a short pull-up into a MOS load.} 740 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l26 lab=vcm_wait}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l27 lab=vcm_on}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M8 L=3.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l29 lab=vcm_wait}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l31 lab=vcm_on}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 -400 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -430 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 960 -370 0 1 {name=l34 lab=vcm_g}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l35 lab=vcm_wait}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 -300 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l37 lab=vcm_g}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l39 lab=vcm_wait}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l42 lab=short_wait}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l43 lab=short_on}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=M12 L=3.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l45 lab=short_wait}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l47 lab=short_on}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 -150 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -180 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 960 -120 0 1 {name=l50 lab=equalize_wait}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l51 lab=equalize}
C {devices/lab_pin.sym} 960 -150 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 -50 0 0 {name=M14 L=4.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -80 0 1 {name=l53 lab=equalize_wait}
C {devices/lab_pin.sym} 960 -20 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l55 lab=equalize}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -150 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -180 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l58 lab=equalize_late}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l59 lab=equalize_wait}
C {devices/lab_pin.sym} 1100 -150 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -50 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l61 lab=equalize_late}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l63 lab=equalize_wait}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l64 lab=vss}
T {equalize pulse ends with clk falling} 740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 820 230 0 1 {name=l66 lab=equalize_pulse_b}
C {devices/lab_pin.sym} 780 200 0 0 {name=l67 lab=clk}
C {devices/lab_pin.sym} 820 200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 940 230 0 1 {name=l70 lab=equalize_pulse_b}
C {devices/lab_pin.sym} 900 200 0 0 {name=l71 lab=equalize_late}
C {devices/lab_pin.sym} 940 200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l73 lab=equalize_pulse_b}
C {devices/lab_pin.sym} 820 330 0 1 {name=l74 lab=equalize_stack}
C {devices/lab_pin.sym} 780 300 0 0 {name=l75 lab=clk}
C {devices/lab_pin.sym} 820 300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 1 {name=l77 lab=equalize_stack}
C {devices/lab_pin.sym} 820 410 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 780 380 0 0 {name=l79 lab=equalize_late}
C {devices/lab_pin.sym} 820 380 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 820 530 0 1 {name=l82 lab=short_g}
C {devices/lab_pin.sym} 780 500 0 0 {name=l83 lab=equalize_pulse_b}
C {devices/lab_pin.sym} 820 500 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 500 0 0 {name=M22 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 470 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 940 530 0 1 {name=l86 lab=short_g}
C {devices/lab_pin.sym} 900 500 0 0 {name=l87 lab=short_wait}
C {devices/lab_pin.sym} 940 500 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l89 lab=short_g}
C {devices/lab_pin.sym} 820 630 0 1 {name=l90 lab=short_stack}
C {devices/lab_pin.sym} 780 600 0 0 {name=l91 lab=equalize_pulse_b}
C {devices/lab_pin.sym} 820 600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 680 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 650 0 1 {name=l93 lab=short_stack}
C {devices/lab_pin.sym} 820 710 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 780 680 0 0 {name=l95 lab=short_wait}
C {devices/lab_pin.sym} 820 680 0 1 {name=l96 lab=vss}
T {S and replica, about 20 fF and 10 fF} 1140 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l98 lab=s_wait}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l99 lab=s_on}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M26 L=3.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l101 lab=s_wait}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l103 lab=s_on}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -400 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -430 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1360 -370 0 1 {name=l106 lab=s_g}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l107 lab=s_wait}
C {devices/lab_pin.sym} 1360 -400 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -300 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -330 0 1 {name=l109 lab=s_g}
C {devices/lab_pin.sym} 1360 -270 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l111 lab=s_wait}
C {devices/lab_pin.sym} 1360 -300 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -400 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l114 lab=s_gb}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l115 lab=s_g}
C {devices/lab_pin.sym} 1500 -400 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -300 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l117 lab=s_gb}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l119 lab=s_g}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l122 lab=rep_wait}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l123 lab=rep_on}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=M32 L=3.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l125 lab=rep_wait}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l127 lab=rep_on}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -150 0 0 {name=M33 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -180 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1360 -120 0 1 {name=l130 lab=rep_g}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l131 lab=rep_wait}
C {devices/lab_pin.sym} 1360 -150 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -50 0 0 {name=M34 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -80 0 1 {name=l133 lab=rep_g}
C {devices/lab_pin.sym} 1360 -20 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l135 lab=rep_wait}
C {devices/lab_pin.sym} 1360 -50 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -150 0 0 {name=M35 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -180 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l138 lab=rep_gb}
C {devices/lab_pin.sym} 1460 -150 0 0 {name=l139 lab=rep_g}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -50 0 0 {name=M36 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l141 lab=rep_gb}
C {devices/lab_pin.sym} 1500 -20 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1460 -50 0 0 {name=l143 lab=rep_g}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l144 lab=vss}
T {sections, up to 21 fF a line} 1540 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M37[15:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l146 lab=sec_wait15,sec_wait14,sec_wait13,sec_wait12,sec_wait11,sec_wait10,sec_wait9,sec_wait8,sec_wait7,sec_wait6,sec_wait5,sec_wait4,sec_wait3,sec_wait2,sec_wait1,sec_wait0}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l147 lab=sec15,sec14,sec13,sec12,sec11,sec10,sec9,sec8,sec7,sec6,sec5,sec4,sec3,sec2,sec1,sec0}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M38[15:0] L=3.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l149 lab=sec_wait15,sec_wait14,sec_wait13,sec_wait12,sec_wait11,sec_wait10,sec_wait9,sec_wait8,sec_wait7,sec_wait6,sec_wait5,sec_wait4,sec_wait3,sec_wait2,sec_wait1,sec_wait0}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l151 lab=sec15,sec14,sec13,sec12,sec11,sec10,sec9,sec8,sec7,sec6,sec5,sec4,sec3,sec2,sec1,sec0}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -400 0 0 {name=M39[15:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -430 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1760 -370 0 1 {name=l154 lab=sec_g15,sec_g14,sec_g13,sec_g12,sec_g11,sec_g10,sec_g9,sec_g8,sec_g7,sec_g6,sec_g5,sec_g4,sec_g3,sec_g2,sec_g1,sec_g0}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l155 lab=sec_wait15,sec_wait14,sec_wait13,sec_wait12,sec_wait11,sec_wait10,sec_wait9,sec_wait8,sec_wait7,sec_wait6,sec_wait5,sec_wait4,sec_wait3,sec_wait2,sec_wait1,sec_wait0}
C {devices/lab_pin.sym} 1760 -400 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -300 0 0 {name=M40[15:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -330 0 1 {name=l157 lab=sec_g15,sec_g14,sec_g13,sec_g12,sec_g11,sec_g10,sec_g9,sec_g8,sec_g7,sec_g6,sec_g5,sec_g4,sec_g3,sec_g2,sec_g1,sec_g0}
C {devices/lab_pin.sym} 1760 -270 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l159 lab=sec_wait15,sec_wait14,sec_wait13,sec_wait12,sec_wait11,sec_wait10,sec_wait9,sec_wait8,sec_wait7,sec_wait6,sec_wait5,sec_wait4,sec_wait3,sec_wait2,sec_wait1,sec_wait0}
C {devices/lab_pin.sym} 1760 -300 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -400 0 0 {name=M41[15:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -430 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1900 -370 0 1 {name=l162 lab=sec_gb15,sec_gb14,sec_gb13,sec_gb12,sec_gb11,sec_gb10,sec_gb9,sec_gb8,sec_gb7,sec_gb6,sec_gb5,sec_gb4,sec_gb3,sec_gb2,sec_gb1,sec_gb0}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l163 lab=sec_g15,sec_g14,sec_g13,sec_g12,sec_g11,sec_g10,sec_g9,sec_g8,sec_g7,sec_g6,sec_g5,sec_g4,sec_g3,sec_g2,sec_g1,sec_g0}
C {devices/lab_pin.sym} 1900 -400 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -300 0 0 {name=M42[15:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l165 lab=sec_gb15,sec_gb14,sec_gb13,sec_gb12,sec_gb11,sec_gb10,sec_gb9,sec_gb8,sec_gb7,sec_gb6,sec_gb5,sec_gb4,sec_gb3,sec_gb2,sec_gb1,sec_gb0}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l167 lab=sec_g15,sec_g14,sec_g13,sec_g12,sec_g11,sec_g10,sec_g9,sec_g8,sec_g7,sec_g6,sec_g5,sec_g4,sec_g3,sec_g2,sec_g1,sec_g0}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l168 lab=vss}
T {samp: off one tier late, on two tiers late} 1940 -520 0 0 0.2 0.2 {}
T {pull-downs of L 4.6 um (rising) and 0.8 um (falling)} 1940 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l170 lab=samp_wait}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l171 lab=samp}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M44 L=4.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l173 lab=samp_wait}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l175 lab=samp}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -400 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -430 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2160 -370 0 1 {name=l178 lab=samp_late}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l179 lab=samp_wait}
C {devices/lab_pin.sym} 2160 -400 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -300 0 0 {name=M46 L=0.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -330 0 1 {name=l181 lab=samp_late}
C {devices/lab_pin.sym} 2160 -270 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l183 lab=samp_wait}
C {devices/lab_pin.sym} 2160 -300 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -400 0 0 {name=M47 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l186 lab=samp_first}
C {devices/lab_pin.sym} 2260 -400 0 0 {name=l187 lab=samp_late}
C {devices/lab_pin.sym} 2300 -400 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -300 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l189 lab=samp_first}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 2260 -300 0 0 {name=l191 lab=samp_late}
C {devices/lab_pin.sym} 2300 -300 0 1 {name=l192 lab=vss}
T {64 NMOS gates, about 150 fF} 2060 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -100 0 0 {name=M49 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l194 lab=samp_g}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l195 lab=samp_first}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2140 0 0 0 {name=M50 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l197 lab=samp_g}
C {devices/lab_pin.sym} 2160 30 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l199 lab=samp_first}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l200 lab=vss}
T {64 PMOS gates, about 1.1 pF} 2260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -100 0 0 {name=M51 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l202 lab=samp_gb}
C {devices/lab_pin.sym} 2260 -100 0 0 {name=l203 lab=samp_g}
C {devices/lab_pin.sym} 2300 -100 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 0 0 0 {name=M52 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l205 lab=samp_gb}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l207 lab=samp_g}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l208 lab=vss}
T {en: on late through the chain below, off at once} 2340 -520 0 0 0.2 0.2 {}
T {L 1.7 um pull-down and a 0.42 um pull-up into one small gate} 2340 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l210 lab=en_wait}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l211 lab=drv_en}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=M54 L=1.7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l213 lab=en_wait}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l215 lab=drv_en}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l216 lab=vss}
T {64 NMOS gates, about 130 fF} 2460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -400 0 0 {name=M55 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -430 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2560 -370 0 1 {name=l218 lab=en}
C {devices/lab_pin.sym} 2520 -400 0 0 {name=l219 lab=en_gate}
C {devices/lab_pin.sym} 2560 -400 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -300 0 0 {name=M56 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -330 0 1 {name=l221 lab=en}
C {devices/lab_pin.sym} 2560 -270 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l223 lab=en_gate}
C {devices/lab_pin.sym} 2560 -300 0 1 {name=l224 lab=vss}
T {64 PMOS gates, about 0.8 pF} 2660 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -400 0 0 {name=M57 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -430 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 2700 -370 0 1 {name=l226 lab=en_b}
C {devices/lab_pin.sym} 2660 -400 0 0 {name=l227 lab=en}
C {devices/lab_pin.sym} 2700 -400 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -300 0 0 {name=M58 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -330 0 1 {name=l229 lab=en_b}
C {devices/lab_pin.sym} 2700 -270 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 2660 -300 0 0 {name=l231 lab=en}
C {devices/lab_pin.sym} 2700 -300 0 1 {name=l232 lab=vss}
T {driver data: both edges one tier late} 2740 -520 0 0 0.2 0.2 {}
T {pull-downs of L 1.7 um (rising) and 1.9 um (falling)} 2740 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=M59[15:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l234 lab=dp_wait15,dp_wait14,dp_wait13,dp_wait12,dp_wait11,dp_wait10,dp_wait9,dp_wait8,dp_wait7,dp_wait6,dp_wait5,dp_wait4,dp_wait3,dp_wait2,dp_wait1,dp_wait0}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l235 lab=dp15,dp14,dp13,dp12,dp11,dp10,dp9,dp8,dp7,dp6,dp5,dp4,dp3,dp2,dp1,dp0}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=M60[15:0] L=1.7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l237 lab=dp_wait15,dp_wait14,dp_wait13,dp_wait12,dp_wait11,dp_wait10,dp_wait9,dp_wait8,dp_wait7,dp_wait6,dp_wait5,dp_wait4,dp_wait3,dp_wait2,dp_wait1,dp_wait0}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l239 lab=dp15,dp14,dp13,dp12,dp11,dp10,dp9,dp8,dp7,dp6,dp5,dp4,dp3,dp2,dp1,dp0}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -400 0 0 {name=M61[15:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 -430 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 2960 -370 0 1 {name=l242 lab=dp_late15,dp_late14,dp_late13,dp_late12,dp_late11,dp_late10,dp_late9,dp_late8,dp_late7,dp_late6,dp_late5,dp_late4,dp_late3,dp_late2,dp_late1,dp_late0}
C {devices/lab_pin.sym} 2920 -400 0 0 {name=l243 lab=dp_wait15,dp_wait14,dp_wait13,dp_wait12,dp_wait11,dp_wait10,dp_wait9,dp_wait8,dp_wait7,dp_wait6,dp_wait5,dp_wait4,dp_wait3,dp_wait2,dp_wait1,dp_wait0}
C {devices/lab_pin.sym} 2960 -400 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -300 0 0 {name=M62[15:0] L=1.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 -330 0 1 {name=l245 lab=dp_late15,dp_late14,dp_late13,dp_late12,dp_late11,dp_late10,dp_late9,dp_late8,dp_late7,dp_late6,dp_late5,dp_late4,dp_late3,dp_late2,dp_late1,dp_late0}
C {devices/lab_pin.sym} 2960 -270 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=l247 lab=dp_wait15,dp_wait14,dp_wait13,dp_wait12,dp_wait11,dp_wait10,dp_wait9,dp_wait8,dp_wait7,dp_wait6,dp_wait5,dp_wait4,dp_wait3,dp_wait2,dp_wait1,dp_wait0}
C {devices/lab_pin.sym} 2960 -300 0 1 {name=l248 lab=vss}
T {up to 4 driver inputs, 52 fF} 3060 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -400 0 0 {name=M63[15:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -430 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 3100 -370 0 1 {name=l250 lab=dpb15,dpb14,dpb13,dpb12,dpb11,dpb10,dpb9,dpb8,dpb7,dpb6,dpb5,dpb4,dpb3,dpb2,dpb1,dpb0}
C {devices/lab_pin.sym} 3060 -400 0 0 {name=l251 lab=dp_late15,dp_late14,dp_late13,dp_late12,dp_late11,dp_late10,dp_late9,dp_late8,dp_late7,dp_late6,dp_late5,dp_late4,dp_late3,dp_late2,dp_late1,dp_late0}
C {devices/lab_pin.sym} 3100 -400 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -300 0 0 {name=M64[15:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -330 0 1 {name=l253 lab=dpb15,dpb14,dpb13,dpb12,dpb11,dpb10,dpb9,dpb8,dpb7,dpb6,dpb5,dpb4,dpb3,dpb2,dpb1,dpb0}
C {devices/lab_pin.sym} 3100 -270 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 3060 -300 0 0 {name=l255 lab=dp_late15,dp_late14,dp_late13,dp_late12,dp_late11,dp_late10,dp_late9,dp_late8,dp_late7,dp_late6,dp_late5,dp_late4,dp_late3,dp_late2,dp_late1,dp_late0}
C {devices/lab_pin.sym} 3100 -300 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M65[15:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l258 lab=dn_wait15,dn_wait14,dn_wait13,dn_wait12,dn_wait11,dn_wait10,dn_wait9,dn_wait8,dn_wait7,dn_wait6,dn_wait5,dn_wait4,dn_wait3,dn_wait2,dn_wait1,dn_wait0}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l259 lab=dn15,dn14,dn13,dn12,dn11,dn10,dn9,dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M66[15:0] L=1.7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l261 lab=dn_wait15,dn_wait14,dn_wait13,dn_wait12,dn_wait11,dn_wait10,dn_wait9,dn_wait8,dn_wait7,dn_wait6,dn_wait5,dn_wait4,dn_wait3,dn_wait2,dn_wait1,dn_wait0}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l263 lab=dn15,dn14,dn13,dn12,dn11,dn10,dn9,dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=M67[15:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l266 lab=dn_late15,dn_late14,dn_late13,dn_late12,dn_late11,dn_late10,dn_late9,dn_late8,dn_late7,dn_late6,dn_late5,dn_late4,dn_late3,dn_late2,dn_late1,dn_late0}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l267 lab=dn_wait15,dn_wait14,dn_wait13,dn_wait12,dn_wait11,dn_wait10,dn_wait9,dn_wait8,dn_wait7,dn_wait6,dn_wait5,dn_wait4,dn_wait3,dn_wait2,dn_wait1,dn_wait0}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2940 100 0 0 {name=M68[15:0] L=1.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 70 0 1 {name=l269 lab=dn_late15,dn_late14,dn_late13,dn_late12,dn_late11,dn_late10,dn_late9,dn_late8,dn_late7,dn_late6,dn_late5,dn_late4,dn_late3,dn_late2,dn_late1,dn_late0}
C {devices/lab_pin.sym} 2960 130 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 2920 100 0 0 {name=l271 lab=dn_wait15,dn_wait14,dn_wait13,dn_wait12,dn_wait11,dn_wait10,dn_wait9,dn_wait8,dn_wait7,dn_wait6,dn_wait5,dn_wait4,dn_wait3,dn_wait2,dn_wait1,dn_wait0}
C {devices/lab_pin.sym} 2960 100 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3080 0 0 0 {name=M69[15:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -30 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 3100 30 0 1 {name=l274 lab=dnb15,dnb14,dnb13,dnb12,dnb11,dnb10,dnb9,dnb8,dnb7,dnb6,dnb5,dnb4,dnb3,dnb2,dnb1,dnb0}
C {devices/lab_pin.sym} 3060 0 0 0 {name=l275 lab=dn_late15,dn_late14,dn_late13,dn_late12,dn_late11,dn_late10,dn_late9,dn_late8,dn_late7,dn_late6,dn_late5,dn_late4,dn_late3,dn_late2,dn_late1,dn_late0}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3080 100 0 0 {name=M70[15:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 70 0 1 {name=l277 lab=dnb15,dnb14,dnb13,dnb12,dnb11,dnb10,dnb9,dnb8,dnb7,dnb6,dnb5,dnb4,dnb3,dnb2,dnb1,dnb0}
C {devices/lab_pin.sym} 3100 130 0 1 {name=l278 lab=vss}
C {devices/lab_pin.sym} 3060 100 0 0 {name=l279 lab=dn_late15,dn_late14,dn_late13,dn_late12,dn_late11,dn_late10,dn_late9,dn_late8,dn_late7,dn_late6,dn_late5,dn_late4,dn_late3,dn_late2,dn_late1,dn_late0}
C {devices/lab_pin.sym} 3100 100 0 1 {name=l280 lab=vss}
T {en delay: two sharpening gates, then a short pull-up into a MOS load} 2340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 250 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l282 lab=en_sharp}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l283 lab=en_wait}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l285 lab=en_sharp}
C {devices/lab_pin.sym} 2420 380 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l287 lab=en_wait}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2540 250 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 220 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 2560 280 0 1 {name=l290 lab=en_sharp_b}
C {devices/lab_pin.sym} 2520 250 0 0 {name=l291 lab=en_sharp}
C {devices/lab_pin.sym} 2560 250 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 350 0 0 {name=M74 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 320 0 1 {name=l293 lab=en_sharp_b}
C {devices/lab_pin.sym} 2560 380 0 1 {name=l294 lab=vss}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l295 lab=en_sharp}
C {devices/lab_pin.sym} 2560 350 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2680 250 0 0 {name=M75 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 220 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 2700 280 0 1 {name=l298 lab=en_late}
C {devices/lab_pin.sym} 2660 250 0 0 {name=l299 lab=en_sharp_b}
C {devices/lab_pin.sym} 2700 250 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2680 350 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 320 0 1 {name=l301 lab=en_late}
C {devices/lab_pin.sym} 2700 380 0 1 {name=l302 lab=vss}
C {devices/lab_pin.sym} 2660 350 0 0 {name=l303 lab=en_sharp_b}
C {devices/lab_pin.sym} 2700 350 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2820 250 0 0 {name=M77 L=0.5 W=22 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 220 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 2840 280 0 1 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 2800 250 0 0 {name=l307 lab=en_late}
C {devices/lab_pin.sym} 2840 250 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 560 0 0 {name=M78 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 2420 590 0 1 {name=l310 lab=en_gate}
C {devices/lab_pin.sym} 2380 560 0 0 {name=l311 lab=drv_en}
C {devices/lab_pin.sym} 2420 560 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2540 560 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 530 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 2560 590 0 1 {name=l314 lab=en_gate}
C {devices/lab_pin.sym} 2520 560 0 0 {name=l315 lab=en_late}
C {devices/lab_pin.sym} 2560 560 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 660 0 0 {name=M80 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l317 lab=en_gate}
C {devices/lab_pin.sym} 2420 690 0 1 {name=l318 lab=en_stack}
C {devices/lab_pin.sym} 2380 660 0 0 {name=l319 lab=en_late}
C {devices/lab_pin.sym} 2420 660 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 740 0 0 {name=M81 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 710 0 1 {name=l321 lab=en_stack}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 2380 740 0 0 {name=l323 lab=drv_en}
C {devices/lab_pin.sym} 2420 740 0 1 {name=l324 lab=vss}
T {light load on en_wait} 2340 400 0 0 0.2 0.2 {}
T {W 2 fall, fast} 2500 430 0 0 0.2 0.2 {}
T {W 2 rise sets the delay} 2640 400 0 0 0.2 0.2 {}
T {22/0.5 MOS load} 2780 430 0 0 0.2 0.2 {}
T {0.42 holds en_gate} 2560 520 0 0 0.2 0.2 {}
T {W 2.5 lifts en_gate at once when drv_en falls} 2340 480 0 0 0.2 0.2 {}
T {1.68 stack, en on edge} 2460 700 0 0 0.2 0.2 {}
