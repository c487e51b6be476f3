v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=bl}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=blb}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=wl}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mpullup_q L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=q}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=vdd}
T {weak pull-up for writes at sf, and L=0.5 leaks 0.01 nA where L=0.15 leaks 15 nA (ff, 125 C)} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mpulldown_q L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
T {W/L eight times that of the access device, for read SNM at sf} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Maccess_q L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l12 lab=bl}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=wl}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=q}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=vss}
T {minimum W for the wordline load, L=0.5 sets the read current near 75 uA} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=Mpullup_qb L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l16 lab=qb}
C {lab_pin.sym} 480 -200 0 0 {name=l17 lab=q}
C {lab_pin.sym} 520 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 520 -200 0 1 {name=l19 lab=vdd}
T {weak pull-up for writes at sf, and L=0.5 leaks 0.01 nA where L=0.15 leaks 15 nA (ff, 125 C)} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mpulldown_qb L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l20 lab=qb}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=q}
C {lab_pin.sym} 520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l23 lab=vss}
T {W/L eight times that of the access device, for read SNM at sf} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Maccess_qb L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l24 lab=blb}
C {lab_pin.sym} 480 200 0 0 {name=l25 lab=wl}
C {lab_pin.sym} 520 230 0 1 {name=l26 lab=qb}
C {lab_pin.sym} 520 200 0 1 {name=l27 lab=vss}
T {minimum W for the wordline load, L=0.5 sets the read current near 75 uA} 560 190 0 0 0.2 0.2 {}
