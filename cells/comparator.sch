v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
comparator.sch  double-tail comparator with capacitive offset trim
============================================================================} -400 -600 0 0 0.4 0.4 {}
T {clock inverter} 0 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=clk_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2x n, drives tail switch and hold} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=clk_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {fast fall starts evaluation} 360 50 0 0 0.2 0.2 {}
T {hold of the first-stage reset} 840 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R3 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=lh1 lab=clk_b}
C {devices/lab_pin.sym} 840 30 0 1 {name=lh2 lab=hold_rc}
C {devices/lab_pin.sym} 820 0 0 0 {name=lh3 lab=vss}
T {about 0.3 ns with the NOR input at ff_cold} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M44 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=lh41 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=lh42 lab=clk_b}
C {devices/lab_pin.sym} 1280 30 0 1 {name=lh43 lab=hold_mid}
C {devices/lab_pin.sym} 1280 0 0 1 {name=lh44 lab=vdd}
T {NOR of clk_b and its delay, 2x p in series} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M45 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=lh51 lab=hold_mid}
C {devices/lab_pin.sym} 1660 0 0 0 {name=lh52 lab=hold_rc}
C {devices/lab_pin.sym} 1700 30 0 1 {name=lh53 lab=hold}
C {devices/lab_pin.sym} 1700 0 0 1 {name=lh54 lab=vdd}
T {2x p in series} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=lh61 lab=hold}
C {devices/lab_pin.sym} -20 250 0 0 {name=lh62 lab=clk_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=lh63 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=lh64 lab=vss}
T {starts the reset at once} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 250 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 220 0 1 {name=lh71 lab=hold}
C {devices/lab_pin.sym} 400 250 0 0 {name=lh72 lab=hold_rc}
C {devices/lab_pin.sym} 440 280 0 1 {name=lh73 lab=vss}
C {devices/lab_pin.sym} 440 250 0 1 {name=lh74 lab=vss}
T {minimum} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 250 0 0 {name=M48 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 220 0 1 {name=lh81 lab=vdd}
C {devices/lab_pin.sym} 820 250 0 0 {name=lh82 lab=hold}
C {devices/lab_pin.sym} 860 280 0 1 {name=lh83 lab=hold_b}
C {devices/lab_pin.sym} 860 250 0 1 {name=lh84 lab=vdd}
T {drives both reset gates} 780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 250 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 220 0 1 {name=lh91 lab=hold_b}
C {devices/lab_pin.sym} 1240 250 0 0 {name=lh92 lab=hold}
C {devices/lab_pin.sym} 1280 280 0 1 {name=lh93 lab=vss}
C {devices/lab_pin.sym} 1280 250 0 1 {name=lh94 lab=vss}
T {sharp fall releases dp and dn} 1200 300 0 0 0.2 0.2 {}
T {The reset of dp and dn ends about 0.3 ns after the tail turns on, so that the first stage integrates only after the kick of the tail on the floating fine node has settled.} 0 330 0 0 0.2 0.2 {}
T {tail bias from vref} 0 380 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M3 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l9 lab=bias_ref}
C {devices/lab_pin.sym} -20 500 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 20 530 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l12 lab=vss}
T {long lvt at vref, about 4 uA, 27 % up at -40 C} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 500 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 470 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 400 500 0 0 {name=l14 lab=bias_p}
C {devices/lab_pin.sym} 440 530 0 1 {name=l15 lab=bias_p}
C {devices/lab_pin.sym} 440 500 0 1 {name=l16 lab=vdd}
T {mirror diode, 1 unit of 8} 360 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 500 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 470 0 1 {name=l17 lab=bias_p}
C {devices/lab_pin.sym} 840 530 0 1 {name=l18 lab=vdd}
T {holds bias_p against tail switching} 780 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 500 0 0 {name=C2 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l20 lab=vss}
T {bottom plate of C1, est.} 1200 550 0 0 0.2 0.2 {}
T {To hold the pair overdrive and the trim step, the tail current must rise by about 90 % from 27 C to -40 C and fall by no more than about 25 % at 85 C.} 0 620 0 0 0.2 0.2 {}
T {M41 near its threshold gives the rise at cold, and the flat current of M43 from vref through R2 holds the tail at 85 C.} 0 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=M39 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=lb1 lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=lb2 lab=bias_ref}
C {devices/lab_pin.sym} 20 780 0 1 {name=lb3 lab=bias_ref}
C {devices/lab_pin.sym} 20 750 0 1 {name=lb4 lab=vdd}
T {reference diode, 32 um2, M41 multiplies its mismatch} -60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 750 0 0 {name=M40 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 720 0 1 {name=lb5 lab=vdd}
C {devices/lab_pin.sym} 400 750 0 0 {name=lb6 lab=bias_ref}
C {devices/lab_pin.sym} 440 780 0 1 {name=lb7 lab=bias_n}
C {devices/lab_pin.sym} 440 750 0 1 {name=lb8 lab=vdd}
T {1:1 copy into R1, 32 um2 as M39} 360 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 750 0 0 {name=R1 W=0.35 L=270 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 720 0 1 {name=lb9 lab=bias_n}
C {devices/lab_pin.sym} 840 780 0 1 {name=lb10 lab=vss}
C {devices/lab_pin.sym} 820 750 0 0 {name=lb11 lab=vss}
T {about 1.1 V at 4 uA, poly nearly flat in temperature} 780 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 750 0 0 {name=M41 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 720 0 1 {name=lb12 lab=bias_p}
C {devices/lab_pin.sym} 1240 750 0 0 {name=lb13 lab=bias_n}
C {devices/lab_pin.sym} 1280 780 0 1 {name=lb14 lab=vss}
C {devices/lab_pin.sym} 1280 750 0 1 {name=lb15 lab=vss}
T {about 7 uA, 2.3x at -40 C, 0.6x at 85 C} 1200 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 500 0 0 {name=R2 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 470 0 1 {name=lb16 lab=vref}
C {devices/lab_pin.sym} 1680 530 0 1 {name=lb17 lab=bias_q}
C {devices/lab_pin.sym} 1660 500 0 0 {name=lb18 lab=vss}
T {about 3 uA, vref less one Vgs} 1620 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 750 0 0 {name=M42 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 720 0 1 {name=lb19 lab=bias_q}
C {devices/lab_pin.sym} 1660 750 0 0 {name=lb20 lab=bias_q}
C {devices/lab_pin.sym} 1700 780 0 1 {name=lb21 lab=vss}
C {devices/lab_pin.sym} 1700 750 0 1 {name=lb22 lab=vss}
T {diode, long for matching} 1620 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 750 0 0 {name=M43 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 1 {name=lb23 lab=bias_p}
C {devices/lab_pin.sym} 2080 750 0 0 {name=lb24 lab=bias_q}
C {devices/lab_pin.sym} 2120 780 0 1 {name=lb25 lab=vss}
C {devices/lab_pin.sym} 2120 750 0 1 {name=lb26 lab=vss}
T {1:1 copy into bias_p, nearly flat in temperature} 2040 800 0 0 0.2 0.2 {}
T {clocked tail} 0 880 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M5 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=bias_p}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 lab=tail_top}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 lab=vdd}
T {mirror output, 8 units, about 100 uA tail at tt} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=l25 lab=tail_top}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l26 lab=clk_b}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l28 lab=vdd}
T {switch, small drop at full tail current} 360 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1000 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 970 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l30 lab=vss}
T {wire load, est.} 780 1050 0 0 0.2 0.2 {}
T {input pair and reset} 0 1380 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M7 L=0.35 W=8.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l32 lab=inp}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l33 lab=dp}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l34 lab=tail}
T {3 um2 for 9 mV rms offset} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1500 0 0 {name=M8 L=0.35 W=8.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l36 lab=inn}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l37 lab=dn}
C {devices/lab_pin.sym} 440 1500 0 1 {name=l38 lab=tail}
T {3 um2 for 9 mV rms offset} 360 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l39 lab=dp}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l40 lab=hold_b}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 860 1500 0 1 {name=l42 lab=vss}
T {clears dp within reset, held into evaluation} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1500 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l43 lab=dn}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l44 lab=hold_b}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=l46 lab=vss}
T {clears dn within reset, held into evaluation} 1200 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1760 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l47 lab=dp}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l48 lab=vss}
T {wire load, est.} -60 1810 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1760 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l49 lab=dn}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l50 lab=vss}
T {wire load, est.} 360 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1760 0 0 {name=C10 W=2.6 L=2.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1730 0 1 {name=l51 lab=dp}
C {devices/lab_pin.sym} 840 1790 0 1 {name=l52 lab=vss}
T {sets trim step, bottom plate on vss} 780 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1760 0 0 {name=C11 W=2.6 L=2.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1730 0 1 {name=l53 lab=dn}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l54 lab=vss}
T {sets trim step, bottom plate on vss} 1200 1810 0 0 0.2 0.2 {}
T {offset trim on dn} 2000 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M11 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l55 lab=trim_node0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l56 lab=dn}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l57 lab=trim_node0}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l58 lab=vdd}
T {1 lvt unit, flat C with dn below 1 V} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 0 0 0 {name=M12 L=0.35 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2440 -30 0 1 {name=l59 lab=trim_node1}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l60 lab=dn}
C {devices/lab_pin.sym} 2440 30 0 1 {name=l61 lab=trim_node1}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l62 lab=vdd}
T {2 lvt units, flat C with dn below 1 V} 2360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 0 0 0 {name=M13 L=0.35 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 -30 0 1 {name=l63 lab=trim_node2}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l64 lab=dn}
C {devices/lab_pin.sym} 2860 30 0 1 {name=l65 lab=trim_node2}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l66 lab=vdd}
T {4 lvt units, flat C with dn below 1 V} 2780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 0 0 0 {name=M14 L=0.35 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 -30 0 1 {name=l67 lab=trim_node3}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l68 lab=dn}
C {devices/lab_pin.sym} 3280 30 0 1 {name=l69 lab=trim_node3}
C {devices/lab_pin.sym} 3280 0 0 1 {name=l70 lab=vdd}
T {8 lvt units, flat C with dn below 1 V} 3200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 0 0 0 {name=M15 L=0.35 W=6.72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3700 -30 0 1 {name=l71 lab=trim_node4}
C {devices/lab_pin.sym} 3660 0 0 0 {name=l72 lab=dn}
C {devices/lab_pin.sym} 3700 30 0 1 {name=l73 lab=trim_node4}
C {devices/lab_pin.sym} 3700 0 0 1 {name=l74 lab=vdd}
T {16 lvt units, flat C with dn below 1 V} 3620 50 0 0 0.2 0.2 {}
T {fixed copy on dp} 2000 380 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=M16 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l75 lab=copy_node0}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l76 lab=dp}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l77 lab=copy_node0}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l78 lab=vdd}
T {copy of bit 0, driven high} 1940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 500 0 0 {name=M17 L=0.35 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2440 470 0 1 {name=l79 lab=copy_node1}
C {devices/lab_pin.sym} 2400 500 0 0 {name=l80 lab=dp}
C {devices/lab_pin.sym} 2440 530 0 1 {name=l81 lab=copy_node1}
C {devices/lab_pin.sym} 2440 500 0 1 {name=l82 lab=vdd}
T {copy of bit 1, driven high} 2360 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 500 0 0 {name=M18 L=0.35 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 470 0 1 {name=l83 lab=copy_node2}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l84 lab=dp}
C {devices/lab_pin.sym} 2860 530 0 1 {name=l85 lab=copy_node2}
C {devices/lab_pin.sym} 2860 500 0 1 {name=l86 lab=vdd}
T {copy of bit 2, driven high} 2780 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 500 0 0 {name=M19 L=0.35 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 470 0 1 {name=l87 lab=copy_node3}
C {devices/lab_pin.sym} 3240 500 0 0 {name=l88 lab=dp}
C {devices/lab_pin.sym} 3280 530 0 1 {name=l89 lab=copy_node3}
C {devices/lab_pin.sym} 3280 500 0 1 {name=l90 lab=vdd}
T {copy of bit 3, driven high} 3200 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 500 0 0 {name=M20 L=0.35 W=6.72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3700 470 0 1 {name=l91 lab=copy_node4}
C {devices/lab_pin.sym} 3660 500 0 0 {name=l92 lab=dp}
C {devices/lab_pin.sym} 3700 530 0 1 {name=l93 lab=copy_node4}
C {devices/lab_pin.sym} 3700 500 0 1 {name=l94 lab=vdd}
T {copy of bit 4, driven low} 3620 550 0 0 0.2 0.2 {}
T {second stage latch} 2000 880 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1000 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l95 lab=s_set}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l96 lab=dn}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l98 lab=vss}
T {lvt, trips early as dn rises} 1940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 1000 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2440 970 0 1 {name=l99 lab=s_reset}
C {devices/lab_pin.sym} 2400 1000 0 0 {name=l100 lab=dp}
C {devices/lab_pin.sym} 2440 1030 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2440 1000 0 1 {name=l102 lab=vss}
T {lvt, trips early as dp rises} 2360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1000 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 970 0 1 {name=l103 lab=set_b}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l104 lab=reset_b}
C {devices/lab_pin.sym} 2860 1030 0 1 {name=l105 lab=s_set}
C {devices/lab_pin.sym} 2860 1000 0 1 {name=l106 lab=vss}
T {1 um, regenerates into one inverter} 2780 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 1000 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 970 0 1 {name=l107 lab=reset_b}
C {devices/lab_pin.sym} 3240 1000 0 0 {name=l108 lab=set_b}
C {devices/lab_pin.sym} 3280 1030 0 1 {name=l109 lab=s_reset}
C {devices/lab_pin.sym} 3280 1000 0 1 {name=l110 lab=vss}
T {1 um, regenerates into one inverter} 3200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1260 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1980 1260 0 0 {name=l112 lab=reset_b}
C {devices/lab_pin.sym} 2020 1290 0 1 {name=l113 lab=set_b}
C {devices/lab_pin.sym} 2020 1260 0 1 {name=l114 lab=vdd}
T {1 um, restores the losing side} 1940 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1260 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1230 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2400 1260 0 0 {name=l116 lab=set_b}
C {devices/lab_pin.sym} 2440 1290 0 1 {name=l117 lab=reset_b}
C {devices/lab_pin.sym} 2440 1260 0 1 {name=l118 lab=vdd}
T {1 um, restores the losing side} 2360 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1260 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 1230 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2820 1260 0 0 {name=l120 lab=clk}
C {devices/lab_pin.sym} 2860 1290 0 1 {name=l121 lab=set_b}
C {devices/lab_pin.sym} 2860 1260 0 1 {name=l122 lab=vdd}
T {0.5 um, precharge within reset} 2780 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 1260 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1230 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 3240 1260 0 0 {name=l124 lab=clk}
C {devices/lab_pin.sym} 3280 1290 0 1 {name=l125 lab=reset_b}
C {devices/lab_pin.sym} 3280 1260 0 1 {name=l126 lab=vdd}
T {0.5 um, precharge within reset} 3200 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1520 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1490 0 1 {name=l127 lab=set_b}
C {devices/lab_pin.sym} 2000 1550 0 1 {name=l128 lab=vss}
T {wire load, est.} 1940 1570 0 0 0.2 0.2 {}
C {devices/capa.sym} 2420 1520 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2420 1490 0 1 {name=l129 lab=reset_b}
C {devices/lab_pin.sym} 2420 1550 0 1 {name=l130 lab=vss}
T {wire load, est.} 2360 1570 0 0 0.2 0.2 {}
T {output set-reset latch} 2000 1780 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1900 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1870 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l132 lab=set_b}
C {devices/lab_pin.sym} 2020 1930 0 1 {name=l133 lab=set}
C {devices/lab_pin.sym} 2020 1900 0 1 {name=l134 lab=vdd}
T {equal load on both latch sides} 1940 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1900 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1870 0 1 {name=l135 lab=set}
C {devices/lab_pin.sym} 2400 1900 0 0 {name=l136 lab=set_b}
C {devices/lab_pin.sym} 2440 1930 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 2440 1900 0 1 {name=l138 lab=vss}
T {equal load on both latch sides} 2360 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1900 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 1870 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 2820 1900 0 0 {name=l140 lab=reset_b}
C {devices/lab_pin.sym} 2860 1930 0 1 {name=l141 lab=reset}
C {devices/lab_pin.sym} 2860 1900 0 1 {name=l142 lab=vdd}
T {equal load on both latch sides} 2780 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 1900 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1870 0 1 {name=l143 lab=reset}
C {devices/lab_pin.sym} 3240 1900 0 0 {name=l144 lab=reset_b}
C {devices/lab_pin.sym} 3280 1930 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 3280 1900 0 1 {name=l146 lab=vss}
T {equal load on both latch sides} 3200 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2160 0 0 {name=M33 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l147 lab=out_b}
C {devices/lab_pin.sym} 1980 2160 0 0 {name=l148 lab=set}
C {devices/lab_pin.sym} 2020 2190 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2020 2160 0 1 {name=l150 lab=vss}
T {overpowers the holding pull-up} 1940 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2160 0 0 {name=M34 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2130 0 1 {name=l151 lab=out}
C {devices/lab_pin.sym} 2400 2160 0 0 {name=l152 lab=reset}
C {devices/lab_pin.sym} 2440 2190 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 2440 2160 0 1 {name=l154 lab=vss}
T {overpowers the holding pull-up} 2360 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 2160 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 2130 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2820 2160 0 0 {name=l156 lab=out_b}
C {devices/lab_pin.sym} 2860 2190 0 1 {name=l157 lab=out}
C {devices/lab_pin.sym} 2860 2160 0 1 {name=l158 lab=vdd}
T {drives a buf_1 input} 2780 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 2160 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 2130 0 1 {name=l159 lab=out}
C {devices/lab_pin.sym} 3240 2160 0 0 {name=l160 lab=out_b}
C {devices/lab_pin.sym} 3280 2190 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 3280 2160 0 1 {name=l162 lab=vss}
T {holds out low} 3200 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2420 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2390 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1980 2420 0 0 {name=l164 lab=out}
C {devices/lab_pin.sym} 2020 2450 0 1 {name=l165 lab=out_b}
C {devices/lab_pin.sym} 2020 2420 0 1 {name=l166 lab=vdd}
T {drives a buf_1 input} 1940 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2420 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2390 0 1 {name=l167 lab=out_b}
C {devices/lab_pin.sym} 2400 2420 0 0 {name=l168 lab=out}
C {devices/lab_pin.sym} 2440 2450 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 2440 2420 0 1 {name=l170 lab=vss}
T {holds out_b low} 2360 2470 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 2420 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2840 2390 0 1 {name=l171 lab=out}
C {devices/lab_pin.sym} 2840 2450 0 1 {name=l172 lab=vss}
T {wire load, est.} 2780 2470 0 0 0.2 0.2 {}
C {devices/capa.sym} 3260 2420 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3260 2390 0 1 {name=l173 lab=out_b}
C {devices/lab_pin.sym} 3260 2450 0 1 {name=l174 lab=vss}
T {wire load, est.} 3200 2470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=trim4}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=vref}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=out}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=out_b}
C {devices/iopin.sym} -400 40 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p13 lab=vss}
T {varactor drivers, equal on dp and dn} 4200 -120 0 0 0.5 0.5 {}
T {A kit cell driving a trim pin bounced by 60 mV as dp rose, and the fixed copies on solid rails did not,} 4200 -60 0 0 0.2 0.2 {}
T {which gave the first stage a 4 mV offset. Both groups now hang on equal local inverters.} 4200 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 100 0 0 {name=MDt0p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 130 0 1 {name=ld0a lab=trim_node0}
C {devices/lab_pin.sym} 4180 100 0 0 {name=ld0b lab=trim0}
C {devices/lab_pin.sym} 4220 70 0 1 {name=ld0c lab=vdd}
C {devices/lab_pin.sym} 4220 100 0 1 {name=ld0d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 220 0 0 {name=MDt0n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 190 0 1 {name=ld0e lab=trim_node0}
C {devices/lab_pin.sym} 4180 220 0 0 {name=ld0f lab=trim0}
C {devices/lab_pin.sym} 4220 250 0 1 {name=ld0g lab=vss}
C {devices/lab_pin.sym} 4220 220 0 1 {name=ld0h lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 500 0 0 {name=MDc0p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 530 0 1 {name=ld1a lab=copy_node0}
C {devices/lab_pin.sym} 4180 500 0 0 {name=ld1b lab=vss}
C {devices/lab_pin.sym} 4220 470 0 1 {name=ld1c lab=vdd}
C {devices/lab_pin.sym} 4220 500 0 1 {name=ld1d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 620 0 0 {name=MDc0n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 590 0 1 {name=ld1e lab=copy_node0}
C {devices/lab_pin.sym} 4180 620 0 0 {name=ld1f lab=vss}
C {devices/lab_pin.sym} 4220 650 0 1 {name=ld1g lab=vss}
C {devices/lab_pin.sym} 4220 620 0 1 {name=ld1h lab=vss}
T {1.68/0.84, bit 0 driver, same on dp and dn} 4180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 100 0 0 {name=MDt1p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 130 0 1 {name=ld2a lab=trim_node1}
C {devices/lab_pin.sym} 4480 100 0 0 {name=ld2b lab=trim1}
C {devices/lab_pin.sym} 4520 70 0 1 {name=ld2c lab=vdd}
C {devices/lab_pin.sym} 4520 100 0 1 {name=ld2d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 220 0 0 {name=MDt1n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 190 0 1 {name=ld2e lab=trim_node1}
C {devices/lab_pin.sym} 4480 220 0 0 {name=ld2f lab=trim1}
C {devices/lab_pin.sym} 4520 250 0 1 {name=ld2g lab=vss}
C {devices/lab_pin.sym} 4520 220 0 1 {name=ld2h lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 500 0 0 {name=MDc1p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 530 0 1 {name=ld3a lab=copy_node1}
C {devices/lab_pin.sym} 4480 500 0 0 {name=ld3b lab=vss}
C {devices/lab_pin.sym} 4520 470 0 1 {name=ld3c lab=vdd}
C {devices/lab_pin.sym} 4520 500 0 1 {name=ld3d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 620 0 0 {name=MDc1n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 590 0 1 {name=ld3e lab=copy_node1}
C {devices/lab_pin.sym} 4480 620 0 0 {name=ld3f lab=vss}
C {devices/lab_pin.sym} 4520 650 0 1 {name=ld3g lab=vss}
C {devices/lab_pin.sym} 4520 620 0 1 {name=ld3h lab=vss}
T {1.68/0.84, bit 1 driver, same on dp and dn} 4480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 100 0 0 {name=MDt2p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 130 0 1 {name=ld4a lab=trim_node2}
C {devices/lab_pin.sym} 4780 100 0 0 {name=ld4b lab=trim2}
C {devices/lab_pin.sym} 4820 70 0 1 {name=ld4c lab=vdd}
C {devices/lab_pin.sym} 4820 100 0 1 {name=ld4d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 220 0 0 {name=MDt2n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 190 0 1 {name=ld4e lab=trim_node2}
C {devices/lab_pin.sym} 4780 220 0 0 {name=ld4f lab=trim2}
C {devices/lab_pin.sym} 4820 250 0 1 {name=ld4g lab=vss}
C {devices/lab_pin.sym} 4820 220 0 1 {name=ld4h lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 500 0 0 {name=MDc2p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 530 0 1 {name=ld5a lab=copy_node2}
C {devices/lab_pin.sym} 4780 500 0 0 {name=ld5b lab=vss}
C {devices/lab_pin.sym} 4820 470 0 1 {name=ld5c lab=vdd}
C {devices/lab_pin.sym} 4820 500 0 1 {name=ld5d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 620 0 0 {name=MDc2n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 590 0 1 {name=ld5e lab=copy_node2}
C {devices/lab_pin.sym} 4780 620 0 0 {name=ld5f lab=vss}
C {devices/lab_pin.sym} 4820 650 0 1 {name=ld5g lab=vss}
C {devices/lab_pin.sym} 4820 620 0 1 {name=ld5h lab=vss}
T {1.68/0.84, bit 2 driver, same on dp and dn} 4780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 100 0 0 {name=MDt3p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 130 0 1 {name=ld6a lab=trim_node3}
C {devices/lab_pin.sym} 5080 100 0 0 {name=ld6b lab=trim3}
C {devices/lab_pin.sym} 5120 70 0 1 {name=ld6c lab=vdd}
C {devices/lab_pin.sym} 5120 100 0 1 {name=ld6d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 220 0 0 {name=MDt3n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 190 0 1 {name=ld6e lab=trim_node3}
C {devices/lab_pin.sym} 5080 220 0 0 {name=ld6f lab=trim3}
C {devices/lab_pin.sym} 5120 250 0 1 {name=ld6g lab=vss}
C {devices/lab_pin.sym} 5120 220 0 1 {name=ld6h lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5100 500 0 0 {name=MDc3p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 530 0 1 {name=ld7a lab=copy_node3}
C {devices/lab_pin.sym} 5080 500 0 0 {name=ld7b lab=vss}
C {devices/lab_pin.sym} 5120 470 0 1 {name=ld7c lab=vdd}
C {devices/lab_pin.sym} 5120 500 0 1 {name=ld7d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 620 0 0 {name=MDc3n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 590 0 1 {name=ld7e lab=copy_node3}
C {devices/lab_pin.sym} 5080 620 0 0 {name=ld7f lab=vss}
C {devices/lab_pin.sym} 5120 650 0 1 {name=ld7g lab=vss}
C {devices/lab_pin.sym} 5120 620 0 1 {name=ld7h lab=vss}
T {1.68/0.84, bit 3 driver, same on dp and dn} 5080 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 100 0 0 {name=MDt4p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 130 0 1 {name=ld8a lab=trim_node4}
C {devices/lab_pin.sym} 5380 100 0 0 {name=ld8b lab=trim4}
C {devices/lab_pin.sym} 5420 70 0 1 {name=ld8c lab=vdd}
C {devices/lab_pin.sym} 5420 100 0 1 {name=ld8d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 220 0 0 {name=MDt4n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 190 0 1 {name=ld8e lab=trim_node4}
C {devices/lab_pin.sym} 5380 220 0 0 {name=ld8f lab=trim4}
C {devices/lab_pin.sym} 5420 250 0 1 {name=ld8g lab=vss}
C {devices/lab_pin.sym} 5420 220 0 1 {name=ld8h lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 500 0 0 {name=MDc4p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 530 0 1 {name=ld9a lab=copy_node4}
C {devices/lab_pin.sym} 5380 500 0 0 {name=ld9b lab=vdd}
C {devices/lab_pin.sym} 5420 470 0 1 {name=ld9c lab=vdd}
C {devices/lab_pin.sym} 5420 500 0 1 {name=ld9d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 620 0 0 {name=MDc4n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 590 0 1 {name=ld9e lab=copy_node4}
C {devices/lab_pin.sym} 5380 620 0 0 {name=ld9f lab=vdd}
C {devices/lab_pin.sym} 5420 650 0 1 {name=ld9g lab=vss}
C {devices/lab_pin.sym} 5420 620 0 1 {name=ld9h lab=vss}
T {1.68/0.84, bit 4 driver, same on dp and dn} 5380 300 0 0 0.2 0.2 {}
