v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
plate_driver.sch  tri-state bottom-plate driver of one unit
=======================================================} -240 -300 0 0 0.3 0.3 {}
T {data devices at the rails and enable devices at the plate,
so data edges during sampling stay off the plate} -240 -200 0 0 0.2 0.2 {}
T {lvt at its 0.35 um minimum, 4 um: only 1.2 V
of drive from vref, 1 mV in 1.5 ns at ss_cold} 60 -140 0 0 0.2 0.2 {}
T {1 mV of a 17 fF unit in 0.8 ns at ss_cold} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vref}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=d_b}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=pull_up}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -20 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 lab=pull_up}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 20 10 0 1 {name=l7 lab=plate}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=plate}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 lab=pull_down}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l13 lab=pull_down}
C {devices/lab_pin.sym} -20 140 0 0 {name=l14 lab=d_b}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l16 lab=vss}
C {devices/ipin.sym} -240 -60 0 0 {name=p1 lab=d_b}
C {devices/ipin.sym} -240 -20 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -240 20 0 0 {name=p3 lab=en_b}
C {devices/iopin.sym} -240 60 0 0 {name=p4 lab=plate}
C {devices/iopin.sym} -240 100 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -240 140 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -240 180 0 0 {name=p7 lab=vss}
