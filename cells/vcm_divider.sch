v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
vcm_divider.sch  0.5 V top-plate common mode from vref
=======================================================} -240 -300 0 0 0.3 0.3 {}
T {12 equal 16 kOhm segments, 7 above and 5 below,
6.3 to 7.4 uA from vref over the corners} -20 -200 0 0 0.2 0.2 {}
T {5 pF: holds vcm while the top plates join,
recovers with 0.2 us through the divider} 260 -60 0 0 0.2 0.2 {}
T {bottom plate on vss, so its parasitic is shorted} 260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1[6:0] W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 lab=vref,upper5,upper4,upper3,upper2,upper1,upper0}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 lab=upper5,upper4,upper3,upper2,upper1,upper0,vcm}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=R2[4:0] W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 10 0 1 {name=l4 lab=vcm,lower3,lower2,lower1,lower0}
C {devices/lab_pin.sym} 0 70 0 1 {name=l5 lab=lower3,lower2,lower1,lower0,vss}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 W=25 L=25 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 200 30 0 1 {name=l8 lab=vss}
C {devices/ipin.sym} -240 -40 0 0 {name=p1 lab=vref}
C {devices/opin.sym} -240 0 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -240 40 0 0 {name=p3 lab=vss}
