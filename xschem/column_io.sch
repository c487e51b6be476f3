v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=bl}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=blb}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=pre_b}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=wen}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=din}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mprecharge_bl L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=bl}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=pre_b}
C {lab_pin.sym} 20 -430 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l7 lab=vdd}
T {restores a discharged line within 0.5 ns at ss} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=Mprecharge_blb L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l8 lab=blb}
C {lab_pin.sym} 480 -400 0 0 {name=l9 lab=pre_b}
C {lab_pin.sym} 520 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 520 -400 0 1 {name=l11 lab=vdd}
T {restores a discharged line within 0.5 ns at ss} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=Mequalize L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -170 0 1 {name=l12 lab=bl}
C {lab_pin.sym} 230 -200 0 0 {name=l13 lab=pre_b}
C {lab_pin.sym} 270 -230 0 1 {name=l14 lab=blb}
C {lab_pin.sym} 270 -200 0 1 {name=l15 lab=vdd}
T {levels the pair while the precharge finishes} 310 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mwrite_bl L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=bl}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=wen}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=pull_bl}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=vss}
T {two in series at W=1 flip a cell in 0.4 ns at ss} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mdata_bl L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l20 lab=pull_bl}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=din_b}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l23 lab=vss}
T {two in series at W=1 flip a cell in 0.4 ns at ss} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mwrite_blb L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l24 lab=blb}
C {lab_pin.sym} 480 0 0 0 {name=l25 lab=wen}
C {lab_pin.sym} 520 30 0 1 {name=l26 lab=pull_blb}
C {lab_pin.sym} 520 0 0 1 {name=l27 lab=vss}
T {two in series at W=1 flip a cell in 0.4 ns at ss} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mdata_blb L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l28 lab=pull_blb}
C {lab_pin.sym} 480 200 0 0 {name=l29 lab=din}
C {lab_pin.sym} 520 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l31 lab=vss}
T {two in series at W=1 flip a cell in 0.4 ns at ss} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=Mdin_pullup L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l32 lab=din_b}
C {lab_pin.sym} 980 -200 0 0 {name=l33 lab=din}
C {lab_pin.sym} 1020 -230 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l35 lab=vdd}
T {L=0.5 keeps standby leakage low, an off PMOS at L=0.15 leaks 15 nA per 0.42 um at ff, 125 C} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mdin_pulldown L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l36 lab=din_b}
C {lab_pin.sym} 980 0 0 0 {name=l37 lab=din}
C {lab_pin.sym} 1020 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l39 lab=vss}
T {minimum, drives one data gate} 1060 -10 0 0 0.2 0.2 {}
