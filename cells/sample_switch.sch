v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
sample_switch.sch  bottom-plate sampling transmission gate
=======================================================} -240 -260 0 0 0.3 0.3 {}
T {narrow: the low end is fast anyway,
and less channel charge on the source} -60 -110 0 0 0.2 0.2 {}
T {wide: carries the weak middle at 1.62 V;
wider adds more channel charge than it saves} 140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=plate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=on_b}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=plate}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {devices/ipin.sym} -200 -60 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=plate}
C {devices/ipin.sym} -200 20 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=on_b}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p6 lab=vss}
