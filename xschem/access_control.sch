v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {access control} -300 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -250 0 0 {name=p2 lab=ce}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=we}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=sae_in}
C {opin.sym} 600 -300 0 0 {name=p5 lab=acc}
C {opin.sym} 600 -250 0 0 {name=p6 lab=wen}
C {opin.sym} 600 -200 0 0 {name=p7 lab=rd}
C {opin.sym} 600 -150 0 0 {name=p8 lab=pre_b}
C {opin.sym} 600 -100 0 0 {name=p9 lab=iso}
C {opin.sym} 600 -75 0 0 {name=p13 lab=dummy_b}
C {opin.sym} 600 -50 0 0 {name=p10 lab=sae}
C {iopin.sym} 600 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} 600 50 0 0 {name=p12 lab=vss}
T {clock buffer} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {drives the pre_b stage and the latch clock} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -20 350 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 380 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l8 lab=vss}
T {half the PMOS} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=latch_clk}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vdd}
T {minimum pair, one NAND2 input} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l13 lab=latch_clk}
C {lab_pin.sym} -20 650 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 20 680 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=l16 lab=vss}
T {minimum, resets the done latch when clk falls} 60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=pre_b}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
T {16 column cells of three PMOS gates each, about 75 fF, high before any wordline rises} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l21 lab=pre_b}
C {lab_pin.sym} -20 950 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 20 980 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l24 lab=vss}
T {half the PMOS, since precharge starts at the falling clock edge, after the access has ended} 60 960 0 0 0.2 0.2 {}
T {access gate} 600 80 0 0 0.3 0.3 {}
T {The pin clock feeds this gate directly, not through the buffer, to keep the code-0 sense path short.} 600 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=accb}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=gate_upper}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=vss}
T {three in series, three times minimum, clk at the top because it arrives last} 660 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l29 lab=gate_upper}
C {lab_pin.sym} 580 350 0 0 {name=l30 lab=ce}
C {lab_pin.sym} 620 380 0 1 {name=l31 lab=gate_lower}
C {lab_pin.sym} 620 350 0 1 {name=l32 lab=vss}
T {same as M7} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l33 lab=gate_lower}
C {lab_pin.sym} 580 500 0 0 {name=l34 lab=done_b}
C {lab_pin.sym} 620 530 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l36 lab=vss}
T {same as M7, done_b ends the access} 660 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 650 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 580 650 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 620 680 0 1 {name=l39 lab=accb}
C {lab_pin.sym} 620 650 0 1 {name=l40 lab=vdd}
T {pull-ups only end the access, half-size to keep the clk pin light} 660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l42 lab=ce}
C {lab_pin.sym} 620 830 0 1 {name=l43 lab=accb}
C {lab_pin.sym} 620 800 0 1 {name=l44 lab=vdd}
T {same as M10} 660 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 950 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 920 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 580 950 0 0 {name=l46 lab=done_b}
C {lab_pin.sym} 620 980 0 1 {name=l47 lab=accb}
C {lab_pin.sym} 620 950 0 1 {name=l48 lab=vdd}
T {same as M10} 660 960 0 0 0.2 0.2 {}
T {acc driver} 1200 80 0 0 0.3 0.3 {}
T {Three stages instead of one hold the wordline back, so that code 0 fires sae before the access threshold.} 1200 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=accb}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=acc_delay1}
C {lab_pin.sym} 1220 200 0 1 {name=l52 lab=vdd}
T {minimum pair, a small load on accb beside rd} 1260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l53 lab=acc_delay1}
C {lab_pin.sym} 1180 350 0 0 {name=l54 lab=accb}
C {lab_pin.sym} 1220 380 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l56 lab=vss}
T {minimum} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=acc_delay1}
C {lab_pin.sym} 1220 530 0 1 {name=l59 lab=acc_delay2}
C {lab_pin.sym} 1220 500 0 1 {name=l60 lab=vdd}
T {minimum, ends acc after a write or when the clock falls, M63 ends a read} 1260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l61 lab=acc_delay2}
C {lab_pin.sym} 1180 650 0 0 {name=l62 lab=acc_delay1}
C {lab_pin.sym} 1220 680 0 1 {name=l63 lab=kill_stack}
C {lab_pin.sym} 1220 650 0 1 {name=l64 lab=vss}
T {stack with M64, twice minimum, its slow fall holds the rising wordline back} 1260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M17 L=0.15 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l66 lab=acc_delay2}
C {lab_pin.sym} 1220 830 0 1 {name=l67 lab=acc}
C {lab_pin.sym} 1220 800 0 1 {name=l68 lab=vdd}
T {eight NAND3 inputs, the wen gate and wire, about 35 fF} 1260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=M18 L=0.15 W=3.78 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 920 0 1 {name=l69 lab=acc}
C {lab_pin.sym} 1180 950 0 0 {name=l70 lab=acc_delay2}
C {lab_pin.sym} 1220 980 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 950 0 1 {name=l72 lab=vss}
T {wider than the PMOS, a sharp falling acc shortens the wordline fall} 1260 960 0 0 0.2 0.2 {}
T {read enable} 1800 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M19 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l74 lab=we}
C {lab_pin.sym} 1820 230 0 1 {name=l75 lab=rd_mid}
C {lab_pin.sym} 1820 200 0 1 {name=l76 lab=vdd}
T {two in series, four times minimum, we on the rail side is already on in a read} 1860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 350 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l77 lab=rd_mid}
C {lab_pin.sym} 1780 350 0 0 {name=l78 lab=accb}
C {lab_pin.sym} 1820 380 0 1 {name=l79 lab=rd}
C {lab_pin.sym} 1820 350 0 1 {name=l80 lab=vdd}
T {same as M19, accb next to rd so only rd charges} 1860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l81 lab=rd}
C {lab_pin.sym} 1780 500 0 0 {name=l82 lab=accb}
C {lab_pin.sym} 1820 530 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l84 lab=vss}
T {minimum, rd falling only resets the line} 1860 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 650 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 620 0 1 {name=l85 lab=rd}
C {lab_pin.sym} 1780 650 0 0 {name=l86 lab=we}
C {lab_pin.sym} 1820 680 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 650 0 1 {name=l88 lab=vss}
T {minimum} 1860 660 0 0 0.2 0.2 {}
T {write enable} 2400 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l89 lab=wen_b}
C {lab_pin.sym} 2380 200 0 0 {name=l90 lab=acc}
C {lab_pin.sym} 2420 230 0 1 {name=l91 lab=wen_stack}
C {lab_pin.sym} 2420 200 0 1 {name=l92 lab=vss}
T {two in series, twice minimum} 2460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 320 0 1 {name=l93 lab=wen_stack}
C {lab_pin.sym} 2380 350 0 0 {name=l94 lab=we}
C {lab_pin.sym} 2420 380 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2420 350 0 1 {name=l96 lab=vss}
T {same as M23} 2460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2380 500 0 0 {name=l98 lab=acc}
C {lab_pin.sym} 2420 530 0 1 {name=l99 lab=wen_b}
C {lab_pin.sym} 2420 500 0 1 {name=l100 lab=vdd}
T {equal to the pull-down stack} 2460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 650 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2380 650 0 0 {name=l102 lab=we}
C {lab_pin.sym} 2420 680 0 1 {name=l103 lab=wen_b}
C {lab_pin.sym} 2420 650 0 1 {name=l104 lab=vdd}
T {same as M25} 2460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M27 L=0.15 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l106 lab=wen_b}
C {lab_pin.sym} 2420 830 0 1 {name=l107 lab=wen}
C {lab_pin.sym} 2420 800 0 1 {name=l108 lab=vdd}
T {16 column cells of two write gates each, about 55 fF} 2460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 950 0 0 {name=M28 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 920 0 1 {name=l109 lab=wen}
C {lab_pin.sym} 2380 950 0 0 {name=l110 lab=wen_b}
C {lab_pin.sym} 2420 980 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2420 950 0 1 {name=l112 lab=vss}
T {half the PMOS} 2460 960 0 0 0.2 0.2 {}
T {sae gate} 3000 80 0 0 0.3 0.3 {}
T {sae is iso gated by sae_in, so it can only rise after iso has isolated the inputs, and it falls when the delay line clears.} 3000 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2980 200 0 0 {name=l114 lab=iso}
C {lab_pin.sym} 3020 230 0 1 {name=l115 lab=sae_b}
C {lab_pin.sym} 3020 200 0 1 {name=l116 lab=vdd}
T {NAND of iso and sae_in, sae_b rising only resets sae} 3060 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 350 0 0 {name=M30 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 320 0 1 {name=l117 lab=sae_b}
C {lab_pin.sym} 2980 350 0 0 {name=l118 lab=iso}
C {lab_pin.sym} 3020 380 0 1 {name=l119 lab=sae_stack}
C {lab_pin.sym} 3020 350 0 1 {name=l120 lab=vss}
T {iso at the top of the stack as it arrives last, wide because this edge fires sae} 3060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=M31 L=0.15 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2980 500 0 0 {name=l122 lab=sae_b}
C {lab_pin.sym} 3020 530 0 1 {name=l123 lab=sae}
C {lab_pin.sym} 3020 500 0 1 {name=l124 lab=vdd}
T {16 sense amplifiers and wire, about 190 fF, fanout of four from sae_b} 3060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 650 0 0 {name=M32 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 620 0 1 {name=l125 lab=sae}
C {lab_pin.sym} 2980 650 0 0 {name=l126 lab=sae_b}
C {lab_pin.sym} 3020 680 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3020 650 0 1 {name=l128 lab=vss}
T {smaller than the PMOS, sae falling only resets the sense amplifiers} 3060 660 0 0 0.2 0.2 {}
T {read end} 3600 80 0 0 0.3 0.3 {}
T {acc falls from sae_b, two gates sooner than from an inverter of sae: iso has isolated the sense inputs before sae_b can fall, so the wordline may end while the latch resolves. The done latch then holds acc low.} 3600 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2980 800 0 0 {name=l258 lab=sae_in}
C {lab_pin.sym} 3020 830 0 1 {name=l259 lab=sae_b}
C {lab_pin.sym} 3020 800 0 1 {name=l260 lab=vdd}
T {resets sae when the delay line clears} 3060 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 950 0 0 {name=M66 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 920 0 1 {name=l261 lab=sae_stack}
C {lab_pin.sym} 2980 950 0 0 {name=l262 lab=sae_in}
C {lab_pin.sym} 3020 980 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3020 950 0 1 {name=l264 lab=vss}
T {half of M30, keeps the load on sae_in light because it sets the code steps} 3060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 500 0 0 {name=M63 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 470 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3580 500 0 0 {name=l250 lab=sae_b}
C {lab_pin.sym} 3620 530 0 1 {name=l251 lab=acc_delay2}
C {lab_pin.sym} 3620 500 0 1 {name=l252 lab=vdd}
T {ends the read from sae_b, one gate before sae, as iso has isolated the inputs by then; wide as acc_delay2 drives the 6.3 um acc stage} 3660 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 650 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 620 0 1 {name=l253 lab=kill_stack}
C {lab_pin.sym} 3580 650 0 0 {name=l254 lab=sae_b}
C {lab_pin.sym} 3620 680 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3620 650 0 1 {name=l256 lab=vss}
T {same as M16} 3660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 3580 800 0 0 {name=l146 lab=sae_b}
C {lab_pin.sym} 3620 830 0 1 {name=l147 lab=read_end}
C {lab_pin.sym} 3620 800 0 1 {name=l148 lab=vdd}
T {minimum pair, one NOR2 input} 3660 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 950 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 920 0 1 {name=l149 lab=read_end}
C {lab_pin.sym} 3580 950 0 0 {name=l150 lab=sae_b}
C {lab_pin.sym} 3620 980 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3620 950 0 1 {name=l152 lab=vss}
T {minimum} 3660 960 0 0 0.2 0.2 {}
T {write timer} 4200 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 4180 200 0 0 {name=l154 lab=wen}
C {lab_pin.sym} 4220 230 0 1 {name=l155 lab=write_ramp1}
C {lab_pin.sym} 4220 200 0 1 {name=l156 lab=vdd}
T {unstarved reset} 4260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 350 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 320 0 1 {name=l157 lab=write_ramp1}
C {lab_pin.sym} 4180 350 0 0 {name=l158 lab=wen}
C {lab_pin.sym} 4220 380 0 1 {name=l159 lab=write_starve1}
C {lab_pin.sym} 4220 350 0 1 {name=l160 lab=vss}
T {minimum switch} 4260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 500 0 0 {name=M41 L=1.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 470 0 1 {name=l161 lab=write_starve1}
C {lab_pin.sym} 4180 500 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 4220 530 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 4220 500 0 1 {name=l164 lab=vss}
T {gate on vdd, two such stages end a write about 1.9 ns after clk at tt} 4260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 650 0 0 {name=M42 L=1 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 620 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 4180 650 0 0 {name=l166 lab=write_ramp1}
C {lab_pin.sym} 4220 680 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 4220 650 0 1 {name=l168 lab=vss}
T {gate capacitor of about 12 fF} 4260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 800 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 4180 800 0 0 {name=l170 lab=write_ramp1}
C {lab_pin.sym} 4220 830 0 1 {name=l171 lab=write_mid}
C {lab_pin.sym} 4220 800 0 1 {name=l172 lab=vdd}
T {minimum pair} 4260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 950 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 920 0 1 {name=l173 lab=write_mid}
C {lab_pin.sym} 4180 950 0 0 {name=l174 lab=write_ramp1}
C {lab_pin.sym} 4220 980 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4220 950 0 1 {name=l176 lab=vss}
T {minimum} 4260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 200 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 4780 200 0 0 {name=l178 lab=write_mid}
C {lab_pin.sym} 4820 230 0 1 {name=l179 lab=write_ramp2}
C {lab_pin.sym} 4820 200 0 1 {name=l180 lab=vdd}
T {same as M39} 4860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 350 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 320 0 1 {name=l181 lab=write_ramp2}
C {lab_pin.sym} 4780 350 0 0 {name=l182 lab=write_mid}
C {lab_pin.sym} 4820 380 0 1 {name=l183 lab=write_starve2}
C {lab_pin.sym} 4820 350 0 1 {name=l184 lab=vss}
T {same as M40} 4860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 500 0 0 {name=M47 L=1.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 470 0 1 {name=l185 lab=write_starve2}
C {lab_pin.sym} 4780 500 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 4820 530 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4820 500 0 1 {name=l188 lab=vss}
T {same as M41} 4860 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 650 0 0 {name=M48 L=1 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 620 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 4780 650 0 0 {name=l190 lab=write_ramp2}
C {lab_pin.sym} 4820 680 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 4820 650 0 1 {name=l192 lab=vss}
T {same as M42} 4860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 800 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 770 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 4780 800 0 0 {name=l194 lab=write_ramp2}
C {lab_pin.sym} 4820 830 0 1 {name=l195 lab=write_end}
C {lab_pin.sym} 4820 800 0 1 {name=l196 lab=vdd}
T {minimum pair, one NOR2 input} 4860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 950 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 920 0 1 {name=l197 lab=write_end}
C {lab_pin.sym} 4780 950 0 0 {name=l198 lab=write_ramp2}
C {lab_pin.sym} 4820 980 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 4820 950 0 1 {name=l200 lab=vss}
T {minimum} 4860 960 0 0 0.2 0.2 {}
T {end of access} 5400 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 200 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 5380 200 0 0 {name=l202 lab=read_end}
C {lab_pin.sym} 5420 230 0 1 {name=l203 lab=set_mid}
C {lab_pin.sym} 5420 200 0 1 {name=l204 lab=vdd}
T {two in series, twice minimum, only releases the set} 5460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 350 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 320 0 1 {name=l205 lab=set_mid}
C {lab_pin.sym} 5380 350 0 0 {name=l206 lab=write_end}
C {lab_pin.sym} 5420 380 0 1 {name=l207 lab=set_b}
C {lab_pin.sym} 5420 350 0 1 {name=l208 lab=vdd}
T {same as M51} 5460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 500 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 470 0 1 {name=l209 lab=set_b}
C {lab_pin.sym} 5380 500 0 0 {name=l210 lab=read_end}
C {lab_pin.sym} 5420 530 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 5420 500 0 1 {name=l212 lab=vss}
T {minimum, sets the done latch} 5460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 650 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 620 0 1 {name=l213 lab=set_b}
C {lab_pin.sym} 5380 650 0 0 {name=l214 lab=write_end}
C {lab_pin.sym} 5420 680 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 5420 650 0 1 {name=l216 lab=vss}
T {same as M53} 5460 660 0 0 0.2 0.2 {}
T {done latch} 6000 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 200 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 170 0 1 {name=l217 lab=done}
C {lab_pin.sym} 5980 200 0 0 {name=l218 lab=done_b}
C {lab_pin.sym} 6020 230 0 1 {name=l219 lab=done_stack}
C {lab_pin.sym} 6020 200 0 1 {name=l220 lab=vss}
T {clears done at the falling clock, so it sets how soon iso releases} 6060 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 350 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 320 0 1 {name=l221 lab=done_stack}
C {lab_pin.sym} 5980 350 0 0 {name=l222 lab=set_b}
C {lab_pin.sym} 6020 380 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 6020 350 0 1 {name=l224 lab=vss}
T {same as M55} 6060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 500 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 470 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 5980 500 0 0 {name=l226 lab=set_b}
C {lab_pin.sym} 6020 530 0 1 {name=l227 lab=done}
C {lab_pin.sym} 6020 500 0 1 {name=l228 lab=vdd}
T {minimum, set_b low raises done} 6060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 650 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 620 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 5980 650 0 0 {name=l230 lab=done_b}
C {lab_pin.sym} 6020 680 0 1 {name=l231 lab=done}
C {lab_pin.sym} 6020 650 0 1 {name=l232 lab=vdd}
T {minimum} 6060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 200 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 170 0 1 {name=l233 lab=done_b}
C {lab_pin.sym} 6580 200 0 0 {name=l234 lab=latch_clk}
C {lab_pin.sym} 6620 230 0 1 {name=l235 lab=reset_stack}
C {lab_pin.sym} 6620 200 0 1 {name=l236 lab=vss}
T {minimum} 6660 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 350 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 320 0 1 {name=l237 lab=reset_stack}
C {lab_pin.sym} 6580 350 0 0 {name=l238 lab=done}
C {lab_pin.sym} 6620 380 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 6620 350 0 1 {name=l240 lab=vss}
T {minimum} 6660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 500 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 470 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 6580 500 0 0 {name=l242 lab=latch_clk}
C {lab_pin.sym} 6620 530 0 1 {name=l243 lab=done_b}
C {lab_pin.sym} 6620 500 0 1 {name=l244 lab=vdd}
T {clk low clears the latch, wider so iso releases early in a 2 ns low phase at ss} 6660 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 650 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 620 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 6580 650 0 0 {name=l246 lab=done}
C {lab_pin.sym} 6620 680 0 1 {name=l247 lab=done_b}
C {lab_pin.sym} 6620 650 0 1 {name=l248 lab=vdd}
T {minimum} 6660 660 0 0 0.2 0.2 {}
T {isolation drive} 7200 80 0 0 0.3 0.3 {}
T {iso rises with sae_in and stays high until done clears at the falling clock, so the inputs reconnect in the precharge.} 7200 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 200 0 0 {name=M67 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 170 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 7180 200 0 0 {name=l266 lab=sae_in}
C {lab_pin.sym} 7220 230 0 1 {name=l267 lab=iso_mid}
C {lab_pin.sym} 7220 200 0 1 {name=l268 lab=vdd}
T {two in series, wide so iso falls within 1 ns of the clock at ss} 7260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 350 0 0 {name=M68 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 320 0 1 {name=l269 lab=iso_mid}
C {lab_pin.sym} 7180 350 0 0 {name=l270 lab=done}
C {lab_pin.sym} 7220 380 0 1 {name=l271 lab=iso_b}
C {lab_pin.sym} 7220 350 0 1 {name=l272 lab=vdd}
T {same as M67, done falls last so it sits next to iso_b} 7260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 500 0 0 {name=M69 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 470 0 1 {name=l273 lab=iso_b}
C {lab_pin.sym} 7180 500 0 0 {name=l274 lab=sae_in}
C {lab_pin.sym} 7220 530 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 7220 500 0 1 {name=l276 lab=vss}
T {this falling edge starts the isolation, fanout of four into M71} 7260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 650 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 620 0 1 {name=l277 lab=iso_b}
C {lab_pin.sym} 7180 650 0 0 {name=l278 lab=done}
C {lab_pin.sym} 7220 680 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 7220 650 0 1 {name=l280 lab=vss}
T {minimum, holds iso high from the end of the access to the falling clock} 7260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 800 0 0 {name=M71 L=0.15 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 770 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 7180 800 0 0 {name=l282 lab=iso_b}
C {lab_pin.sym} 7220 830 0 1 {name=l283 lab=iso}
C {lab_pin.sym} 7220 800 0 1 {name=l284 lab=vdd}
T {32 pass gates of 3 um, the sae gate, the dummy_b hold and pull-up, and wire, about 145 fF} 7260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 950 0 0 {name=M72 L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 920 0 1 {name=l285 lab=iso}
C {lab_pin.sym} 7180 950 0 0 {name=l286 lab=iso_b}
C {lab_pin.sym} 7220 980 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 7220 950 0 1 {name=l288 lab=vss}
T {a quarter of the PMOS, iso falls early in the precharge} 7260 960 0 0 0.2 0.2 {}
T {dummy drive} 7800 80 0 0 0.3 0.3 {}
T {dummy_b falls from sae_in, in step with iso_b, so that its edge overlaps the rise of iso. It rises only after iso has fallen, so that the dummy devices release their charge into the precharged lines.} 7800 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 200 0 0 {name=M73 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 170 0 1 {name=l289 lab=dummy_b}
C {lab_pin.sym} 7780 200 0 0 {name=l290 lab=sae_in}
C {lab_pin.sym} 7820 230 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 7820 200 0 1 {name=l292 lab=vss}
T {32 dummy gates of 3 um and wire, about 170 fF, brought down while iso rises; its gate slows the rise of sae_in by 16 ps at tt} 7860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 350 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 320 0 1 {name=l293 lab=dummy_b}
C {lab_pin.sym} 7780 350 0 0 {name=l294 lab=iso}
C {lab_pin.sym} 7820 380 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 7820 350 0 1 {name=l296 lab=vss}
T {minimum, holds dummy_b low from the end of the access until iso falls} 7860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 500 0 0 {name=M75 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 470 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 7780 500 0 0 {name=l298 lab=iso}
C {lab_pin.sym} 7820 530 0 1 {name=l299 lab=dummy_b}
C {lab_pin.sym} 7820 500 0 1 {name=l300 lab=vdd}
T {small, as it fights M73 until iso rises} 7860 510 0 0 0.2 0.2 {}
