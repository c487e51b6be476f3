v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {address buffer} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {opin.sym} 400 -200 0 0 {name=p2 lab=at}
C {opin.sym} 400 -150 0 0 {name=p3 lab=ac}
C {iopin.sym} 400 -100 0 0 {name=p4 lab=vdd}
C {iopin.sym} 400 -50 0 0 {name=p5 lab=vss}
T {complement} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=ac}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
T {twice the NMOS, the address settles during the low clock phase} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=ac}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=vss}
T {minimum, a small load on the address pin} 60 260 0 0 0.2 0.2 {}
T {true copy} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=ac}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=at}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vdd}
T {drives two NAND3 inputs, not timed} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l13 lab=at}
C {lab_pin.sym} -20 650 0 0 {name=l14 lab=ac}
C {lab_pin.sym} 20 680 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=l16 lab=vss}
T {minimum, not timed} 60 660 0 0 0.2 0.2 {}
