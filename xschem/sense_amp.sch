v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=reset_n}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=set_n}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {cross-coupled pull-up, 2 um restores the losing side quickly, its mismatch adds under 1 mV} -20 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=set_n}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=reset_n}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vdd}
T {matches M1} 380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=set_n}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=reset_n}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=mid_set}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {cross-coupled pull-down, 1 um2 because its Vt mismatch reaches the input almost undivided} -20 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=reset_n}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=set_n}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=mid_reset}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
T {matches M3} 380 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=0.27 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=mid_set}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=bl_in}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {input on bl_in, 1.6 um2 for about 3.4 mV of Vt mismatch, short and wide for a low overdrive} -20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 L=0.27 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=mid_reset}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=blb_in}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
T {input on blb_in, matches M5} 380 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M7 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 180 500 0 0 {name=l26 lab=sae}
C {lab_pin.sym} 220 530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l28 lab=vss}
T {tail switch, minimum length, 4 um sets the decision time without loading sae much} 180 550 0 0 0.2 0.2 {}
T {Reset} 800 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l30 lab=sae}
C {lab_pin.sym} 820 -70 0 1 {name=l31 lab=set_n}
C {lab_pin.sym} 820 -100 0 1 {name=l32 lab=vdd}
T {output precharge, reaches the rail within the 1 ns low half of sae} 780 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=sae}
C {lab_pin.sym} 1220 -70 0 1 {name=l35 lab=reset_n}
C {lab_pin.sym} 1220 -100 0 1 {name=l36 lab=vdd}
T {matches M8} 1180 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=sae}
C {lab_pin.sym} 820 130 0 1 {name=l39 lab=mid_set}
C {lab_pin.sym} 820 100 0 1 {name=l40 lab=vdd}
T {inner node precharge, clears the last decision from mid_set} 780 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l42 lab=sae}
C {lab_pin.sym} 1220 130 0 1 {name=l43 lab=mid_reset}
C {lab_pin.sym} 1220 100 0 1 {name=l44 lab=vdd}
T {matches M10} 1180 150 0 0 0.2 0.2 {}
T {Output latch} 1600 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 -100 0 0 {name=l46 lab=set_n}
C {lab_pin.sym} 1620 -70 0 1 {name=l47 lab=q}
C {lab_pin.sym} 1620 -100 0 1 {name=l48 lab=vdd}
T {NAND pull-up, held to 1 um because its Miller charge on set_n biases the decision toward the held data} 1580 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 2020 -70 0 1 {name=l51 lab=q}
C {lab_pin.sym} 2020 -100 0 1 {name=l52 lab=vdd}
T {feedback pull-up, minimum width as it only holds q} 1980 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l53 lab=q}
C {lab_pin.sym} 1580 100 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 1620 130 0 1 {name=l55 lab=stack_q}
C {lab_pin.sym} 1620 100 0 1 {name=l56 lab=vss}
T {feedback pull-down at the top of the stack, 1 um keeps the q load light} 1580 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l57 lab=stack_q}
C {lab_pin.sym} 1980 100 0 0 {name=l58 lab=set_n}
C {lab_pin.sym} 2020 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l60 lab=vss}
T {set_n input at the grounded end so its load does not depend on the held state, 2 um for the stack} 1980 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l62 lab=reset_n}
C {lab_pin.sym} 1620 330 0 1 {name=l63 lab=qb}
C {lab_pin.sym} 1620 300 0 1 {name=l64 lab=vdd}
T {matches M12} 1580 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l66 lab=q}
C {lab_pin.sym} 2020 330 0 1 {name=l67 lab=qb}
C {lab_pin.sym} 2020 300 0 1 {name=l68 lab=vdd}
T {matches M13} 1980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 1580 500 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1620 530 0 1 {name=l71 lab=stack_qb}
C {lab_pin.sym} 1620 500 0 1 {name=l72 lab=vss}
T {matches M14} 1580 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l73 lab=stack_qb}
C {lab_pin.sym} 1980 500 0 0 {name=l74 lab=reset_n}
C {lab_pin.sym} 2020 530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l76 lab=vss}
T {matches M15} 1980 550 0 0 0.2 0.2 {}
T {Output driver} 2400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2380 -100 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 2420 -70 0 1 {name=l79 lab=dout}
C {lab_pin.sym} 2420 -100 0 1 {name=l80 lab=vdd}
T {twice the NMOS, drives a kit buffer and 5 fF of wire} 2380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l81 lab=dout}
C {lab_pin.sym} 2380 100 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 2420 130 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l84 lab=vss}
T {drives a kit buffer input and 5 fF of wire} 2380 150 0 0 0.2 0.2 {}
T {Input isolation} 2800 -300 0 0 0.4 0.4 {}
T {iso rises at least one gate ahead of sae and stays high until the clock falls, so the kickback
of the latch never reaches the bit lines.} 2800 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l85 lab=bl}
C {lab_pin.sym} 2780 -100 0 0 {name=l86 lab=iso}
C {lab_pin.sym} 2820 -70 0 1 {name=l87 lab=bl_in}
C {lab_pin.sym} 2820 -100 0 1 {name=l88 lab=vdd}
T {pass device, 3 um so that bl_in tracks the bit line closely, and its drain on bl_in makes it follow the falling tail less} 2780 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l89 lab=blb}
C {lab_pin.sym} 2780 100 0 0 {name=l90 lab=iso}
C {lab_pin.sym} 2820 130 0 1 {name=l91 lab=blb_in}
C {lab_pin.sym} 2820 100 0 1 {name=l92 lab=vdd}
T {matches M22} 2780 150 0 0 0.2 0.2 {}
T {Input precharge} 3200 -300 0 0 0.4 0.4 {}
T {pre_b is low while the clock is low. Restoring the isolated inputs there keeps the charge of the last
decision off the bit lines when iso reconnects them late in a short low phase.} 3200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -100 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3180 -100 0 0 {name=l94 lab=pre_b}
C {lab_pin.sym} 3220 -70 0 1 {name=l95 lab=bl_in}
C {lab_pin.sym} 3220 -100 0 1 {name=l96 lab=vdd}
T {minimum, a light load on pre_b; at ss it brings an input within 10 mV of vdd 1.69 ns after clk falls, and holds it there until precharge ends} 3180 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3180 100 0 0 {name=l98 lab=pre_b}
C {lab_pin.sym} 3220 130 0 1 {name=l99 lab=blb_in}
C {lab_pin.sym} 3220 100 0 1 {name=l100 lab=vdd}
T {matches M24} 3180 150 0 0 0.2 0.2 {}
T {Charge return} 3600 -300 0 0 0.4 0.4 {}
T {dummy_b falls while iso rises, so these devices take back the charge that M22 and M23 leave as they turn off.
Most of it arrives while the pass devices still join the inputs to the lines, so a device switched after iso
is high leaves the inputs near 200 mV above vdd.} 3600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -100 0 0 {name=M26 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=l101 lab=bl_in}
C {lab_pin.sym} 3580 -100 0 0 {name=l102 lab=dummy_b}
C {lab_pin.sym} 3620 -70 0 1 {name=l103 lab=bl_in}
C {lab_pin.sym} 3620 -100 0 1 {name=l104 lab=vdd}
T {as large as M22, because the whole channel and overlap charge of M22 reaches bl_in and its line} 3580 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 100 0 0 {name=M27 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=l105 lab=blb_in}
C {lab_pin.sym} 3580 100 0 0 {name=l106 lab=dummy_b}
C {lab_pin.sym} 3620 130 0 1 {name=l107 lab=blb_in}
C {lab_pin.sym} 3620 100 0 1 {name=l108 lab=vdd}
T {matches M26} 3580 150 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=bl}
C {ipin.sym} -400 -150 0 0 {name=p2 lab=blb}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=iso}
C {ipin.sym} -400 -75 0 0 {name=p9 lab=dummy_b}
C {ipin.sym} -400 -50 0 0 {name=p4 lab=sae}
C {ipin.sym} -400 0 0 0 {name=p8 lab=pre_b}
C {opin.sym} -300 -200 0 0 {name=p5 lab=dout}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p7 lab=vss}
