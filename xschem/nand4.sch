v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four-input NAND} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -150 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=c}
C {ipin.sym} -300 -50 0 0 {name=p4 lab=d}
C {opin.sym} 400 -200 0 0 {name=p5 lab=y}
C {iopin.sym} 400 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} 400 -100 0 0 {name=p7 lab=vss}
T {Input d is at the top of the stack. Give it the latest signal (acc), so that the stack below is already discharged.} -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=2.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=upper}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {five times minimum, the only device of the stack that acc switches} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2 L=0.15 W=5.04 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=upper}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=c}
C {lab_pin.sym} 20 280 0 1 {name=l7 lab=middle}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=vss}
T {already on when acc rises, wide at no cost to acc} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=5.04 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=middle}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=b}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=lower}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {same as M2} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M4 L=0.15 W=5.04 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l13 lab=lower}
C {lab_pin.sym} -20 550 0 0 {name=l14 lab=a}
C {lab_pin.sym} 20 580 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l16 lab=vss}
T {same as M2} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=y}
C {lab_pin.sym} 420 100 0 1 {name=l20 lab=vdd}
T {restores the output when the address changes between accesses} 460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=b}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=y}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=vdd}
T {same as M5} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=c}
C {lab_pin.sym} 420 430 0 1 {name=l27 lab=y}
C {lab_pin.sym} 420 400 0 1 {name=l28 lab=vdd}
T {same as M5} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 550 0 0 {name=M8 L=0.15 W=2.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 550 0 0 {name=l30 lab=d}
C {lab_pin.sym} 420 580 0 1 {name=l31 lab=y}
C {lab_pin.sym} 420 550 0 1 {name=l32 lab=vdd}
T {raises the predecoder line when acc falls, which ends the wordline} 460 560 0 0 0.2 0.2 {}
