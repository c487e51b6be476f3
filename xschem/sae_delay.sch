v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense-enable delay line} -700 -400 0 0 0.4 0.4 {}
T {The starved pull-down is biased from vdd and the code only adds identical load units,
so each code step is the same charge at the same current.} -700 -350 0 0 0.2 0.2 {}
C {ipin.sym} -700 -250 0 0 {name=p1 lab=start}
C {ipin.sym} -700 -200 0 0 {name=p2 lab=c0}
C {ipin.sym} -700 -150 0 0 {name=p3 lab=c1}
C {ipin.sym} -700 -100 0 0 {name=p4 lab=c2}
C {ipin.sym} -700 -50 0 0 {name=p8 lab=range}
C {ipin.sym} -700 0 0 0 {name=p9 lab=rearm}
C {opin.sym} 2700 -250 0 0 {name=p5 lab=out}
C {iopin.sym} 2700 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 2700 -150 0 0 {name=p7 lab=vss}
T {code complements} -700 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -720 100 0 0 {name=l2 lab=c0}
C {lab_pin.sym} -680 130 0 1 {name=l3 lab=cb0}
C {lab_pin.sym} -680 100 0 1 {name=l4 lab=vdd}
T {minimum, the code is static during an access} -640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 250 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 220 0 1 {name=l5 lab=cb0}
C {lab_pin.sym} -720 250 0 0 {name=l6 lab=c0}
C {lab_pin.sym} -680 280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -680 250 0 1 {name=l8 lab=vss}
T {minimum, static} -640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 400 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -720 400 0 0 {name=l10 lab=c1}
C {lab_pin.sym} -680 430 0 1 {name=l11 lab=cb1}
C {lab_pin.sym} -680 400 0 1 {name=l12 lab=vdd}
T {minimum, static} -640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 550 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 520 0 1 {name=l13 lab=cb1}
C {lab_pin.sym} -720 550 0 0 {name=l14 lab=c1}
C {lab_pin.sym} -680 580 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -680 550 0 1 {name=l16 lab=vss}
T {minimum, static} -640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 700 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 670 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -720 700 0 0 {name=l18 lab=c2}
C {lab_pin.sym} -680 730 0 1 {name=l19 lab=cb2}
C {lab_pin.sym} -680 700 0 1 {name=l20 lab=vdd}
T {minimum, static} -640 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 850 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 820 0 1 {name=l21 lab=cb2}
C {lab_pin.sym} -720 850 0 0 {name=l22 lab=c2}
C {lab_pin.sym} -680 880 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -680 850 0 1 {name=l24 lab=vss}
T {minimum, static} -640 860 0 0 0.2 0.2 {}
T {starved stage} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=start}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=ramp}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=vdd}
T {unstarved reset, so sae falls soon after acc} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l29 lab=ramp}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=start}
C {lab_pin.sym} 20 280 0 1 {name=l31 lab=starve}
C {lab_pin.sym} 20 250 0 1 {name=l32 lab=vss}
T {switch only, wide enough that M9 alone sets the current} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.3 W=0.94 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=starve}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {gate on vdd, doubled L sets a 55 ps step at tt with the units below} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M33 L=0.9 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l129 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l130 lab=ramp}
C {lab_pin.sym} 20 580 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l132 lab=vss}
T {fixed gate capacitor of about 11 fF, holds code 0 back to the wordline threshold since iso samples ahead of sae} 60 560 0 0 0.2 0.2 {}
T {load unit for c0} 300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l37 lab=ramp}
C {lab_pin.sym} 280 100 0 0 {name=l38 lab=c0}
C {lab_pin.sym} 320 130 0 1 {name=l39 lab=unit1}
C {lab_pin.sym} 320 100 0 1 {name=l40 lab=vss}
T {transmission gate, RC well below one step} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l41 lab=ramp}
C {lab_pin.sym} 280 250 0 0 {name=l42 lab=cb0}
C {lab_pin.sym} 320 280 0 1 {name=l43 lab=unit1}
C {lab_pin.sym} 320 250 0 1 {name=l44 lab=vdd}
T {same as M10, keeps the unit at full swing} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M12 L=0.9 W=0.88 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l46 lab=unit1}
C {lab_pin.sym} 320 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l48 lab=vss}
T {gate capacitor of about 7 fF, one code step, trimmed below 1 um for the range switch junction and the dummy_b driver on sae_in} 360 410 0 0 0.2 0.2 {}
T {load units for c1} 600 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l49 lab=ramp}
C {lab_pin.sym} 580 100 0 0 {name=l50 lab=c1}
C {lab_pin.sym} 620 130 0 1 {name=l51 lab=unit2}
C {lab_pin.sym} 620 100 0 1 {name=l52 lab=vss}
T {same as M10} 660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l53 lab=ramp}
C {lab_pin.sym} 580 250 0 0 {name=l54 lab=cb1}
C {lab_pin.sym} 620 280 0 1 {name=l55 lab=unit2}
C {lab_pin.sym} 620 250 0 1 {name=l56 lab=vdd}
T {same as M11} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M15 L=0.9 W=0.88 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=unit2}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=vss}
T {same as M12} 660 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l61 lab=ramp}
C {lab_pin.sym} 880 100 0 0 {name=l62 lab=c1}
C {lab_pin.sym} 920 130 0 1 {name=l63 lab=unit3}
C {lab_pin.sym} 920 100 0 1 {name=l64 lab=vss}
T {same as M10} 960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l65 lab=ramp}
C {lab_pin.sym} 880 250 0 0 {name=l66 lab=cb1}
C {lab_pin.sym} 920 280 0 1 {name=l67 lab=unit3}
C {lab_pin.sym} 920 250 0 1 {name=l68 lab=vdd}
T {same as M11} 960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M18 L=0.9 W=0.88 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l70 lab=unit3}
C {lab_pin.sym} 920 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l72 lab=vss}
T {same as M12} 960 410 0 0 0.2 0.2 {}
T {load units for c2} 1200 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l73 lab=ramp}
C {lab_pin.sym} 1180 100 0 0 {name=l74 lab=c2}
C {lab_pin.sym} 1220 130 0 1 {name=l75 lab=unit4}
C {lab_pin.sym} 1220 100 0 1 {name=l76 lab=vss}
T {same as M10} 1260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l77 lab=ramp}
C {lab_pin.sym} 1180 250 0 0 {name=l78 lab=cb2}
C {lab_pin.sym} 1220 280 0 1 {name=l79 lab=unit4}
C {lab_pin.sym} 1220 250 0 1 {name=l80 lab=vdd}
T {same as M11} 1260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M21 L=0.9 W=0.88 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=unit4}
C {lab_pin.sym} 1220 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l84 lab=vss}
T {same as M12} 1260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l85 lab=ramp}
C {lab_pin.sym} 1480 100 0 0 {name=l86 lab=c2}
C {lab_pin.sym} 1520 130 0 1 {name=l87 lab=unit5}
C {lab_pin.sym} 1520 100 0 1 {name=l88 lab=vss}
T {same as M10} 1560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l89 lab=ramp}
C {lab_pin.sym} 1480 250 0 0 {name=l90 lab=cb2}
C {lab_pin.sym} 1520 280 0 1 {name=l91 lab=unit5}
C {lab_pin.sym} 1520 250 0 1 {name=l92 lab=vdd}
T {same as M11} 1560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M24 L=0.9 W=0.88 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=l94 lab=unit5}
C {lab_pin.sym} 1520 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l96 lab=vss}
T {same as M12} 1560 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l97 lab=ramp}
C {lab_pin.sym} 1780 100 0 0 {name=l98 lab=c2}
C {lab_pin.sym} 1820 130 0 1 {name=l99 lab=unit6}
C {lab_pin.sym} 1820 100 0 1 {name=l100 lab=vss}
T {same as M10} 1860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l101 lab=ramp}
C {lab_pin.sym} 1780 250 0 0 {name=l102 lab=cb2}
C {lab_pin.sym} 1820 280 0 1 {name=l103 lab=unit6}
C {lab_pin.sym} 1820 250 0 1 {name=l104 lab=vdd}
T {same as M11} 1860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M27 L=0.9 W=0.88 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l106 lab=unit6}
C {lab_pin.sym} 1820 430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l108 lab=vss}
T {same as M12} 1860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l109 lab=ramp}
C {lab_pin.sym} 2080 100 0 0 {name=l110 lab=c2}
C {lab_pin.sym} 2120 130 0 1 {name=l111 lab=unit7}
C {lab_pin.sym} 2120 100 0 1 {name=l112 lab=vss}
T {same as M10} 2160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l113 lab=ramp}
C {lab_pin.sym} 2080 250 0 0 {name=l114 lab=cb2}
C {lab_pin.sym} 2120 280 0 1 {name=l115 lab=unit7}
C {lab_pin.sym} 2120 250 0 1 {name=l116 lab=vdd}
T {same as M11} 2160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M30 L=0.9 W=0.88 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2080 400 0 0 {name=l118 lab=unit7}
C {lab_pin.sym} 2120 430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l120 lab=vss}
T {same as M12} 2160 410 0 0 0.2 0.2 {}
T {output inverter} 2400 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M31 L=0.15 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2380 100 0 0 {name=l122 lab=ramp}
C {lab_pin.sym} 2420 130 0 1 {name=l123 lab=out}
C {lab_pin.sym} 2420 100 0 1 {name=l124 lab=vdd}
T {drives about 14 fF of iso and sae gates, kept small because its gate loads the ramp} 2460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l125 lab=out}
C {lab_pin.sym} 2380 250 0 0 {name=l126 lab=ramp}
C {lab_pin.sym} 2420 280 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2420 250 0 1 {name=l128 lab=vss}
T {only resets sae, a third of the PMOS} 2460 260 0 0 0.2 0.2 {}
T {range complement} -700 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 1100 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 1070 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -720 1100 0 0 {name=l134 lab=range}
C {lab_pin.sym} -680 1130 0 1 {name=l135 lab=rangeb}
C {lab_pin.sym} -680 1100 0 1 {name=l136 lab=vdd}
T {minimum, range is tied off by the macro} -640 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 1250 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 1220 0 1 {name=l137 lab=rangeb}
C {lab_pin.sym} -720 1250 0 0 {name=l138 lab=range}
C {lab_pin.sym} -680 1280 0 1 {name=l139 lab=vss}
C {lab_pin.sym} -680 1250 0 1 {name=l140 lab=vss}
T {minimum, static} -640 1260 0 0 0.2 0.2 {}
T {range units, one behind each load unit} 300 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l141 lab=unit1}
C {lab_pin.sym} 280 600 0 0 {name=l142 lab=range}
C {lab_pin.sym} 320 630 0 1 {name=l143 lab=range1}
C {lab_pin.sym} 320 600 0 1 {name=l144 lab=vss}
T {minimum, its junction is all that range low adds to the unit} 360 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l145 lab=unit1}
C {lab_pin.sym} 280 750 0 0 {name=l146 lab=rangeb}
C {lab_pin.sym} 320 780 0 1 {name=l147 lab=range1}
C {lab_pin.sym} 320 750 0 1 {name=l148 lab=vdd}
T {same as M36, keeps the range capacitor at full swing} 360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M38 L=0.9 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 280 900 0 0 {name=l150 lab=range1}
C {lab_pin.sym} 320 930 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l152 lab=vss}
T {gate capacitor of about 15 fF, twice M12 since the code switch hides part of it, about doubles the step; every range unit has this size} 360 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l153 lab=unit2}
C {lab_pin.sym} 580 600 0 0 {name=l154 lab=range}
C {lab_pin.sym} 620 630 0 1 {name=l155 lab=range2}
C {lab_pin.sym} 620 600 0 1 {name=l156 lab=vss}
T {same as M36} 660 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l157 lab=unit2}
C {lab_pin.sym} 580 750 0 0 {name=l158 lab=rangeb}
C {lab_pin.sym} 620 780 0 1 {name=l159 lab=range2}
C {lab_pin.sym} 620 750 0 1 {name=l160 lab=vdd}
T {same as M37} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M41 L=0.9 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l162 lab=range2}
C {lab_pin.sym} 620 930 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l164 lab=vss}
T {same as M38} 660 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l165 lab=unit3}
C {lab_pin.sym} 880 600 0 0 {name=l166 lab=range}
C {lab_pin.sym} 920 630 0 1 {name=l167 lab=range3}
C {lab_pin.sym} 920 600 0 1 {name=l168 lab=vss}
T {same as M36} 960 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l169 lab=unit3}
C {lab_pin.sym} 880 750 0 0 {name=l170 lab=rangeb}
C {lab_pin.sym} 920 780 0 1 {name=l171 lab=range3}
C {lab_pin.sym} 920 750 0 1 {name=l172 lab=vdd}
T {same as M37} 960 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M44 L=0.9 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 880 900 0 0 {name=l174 lab=range3}
C {lab_pin.sym} 920 930 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l176 lab=vss}
T {same as M38} 960 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l177 lab=unit4}
C {lab_pin.sym} 1180 600 0 0 {name=l178 lab=range}
C {lab_pin.sym} 1220 630 0 1 {name=l179 lab=range4}
C {lab_pin.sym} 1220 600 0 1 {name=l180 lab=vss}
T {same as M36} 1260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l181 lab=unit4}
C {lab_pin.sym} 1180 750 0 0 {name=l182 lab=rangeb}
C {lab_pin.sym} 1220 780 0 1 {name=l183 lab=range4}
C {lab_pin.sym} 1220 750 0 1 {name=l184 lab=vdd}
T {same as M37} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M47 L=0.9 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l186 lab=range4}
C {lab_pin.sym} 1220 930 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l188 lab=vss}
T {same as M38} 1260 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l189 lab=unit5}
C {lab_pin.sym} 1480 600 0 0 {name=l190 lab=range}
C {lab_pin.sym} 1520 630 0 1 {name=l191 lab=range5}
C {lab_pin.sym} 1520 600 0 1 {name=l192 lab=vss}
T {same as M36} 1560 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l193 lab=unit5}
C {lab_pin.sym} 1480 750 0 0 {name=l194 lab=rangeb}
C {lab_pin.sym} 1520 780 0 1 {name=l195 lab=range5}
C {lab_pin.sym} 1520 750 0 1 {name=l196 lab=vdd}
T {same as M37} 1560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M50 L=0.9 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1480 900 0 0 {name=l198 lab=range5}
C {lab_pin.sym} 1520 930 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l200 lab=vss}
T {same as M38} 1560 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l201 lab=unit6}
C {lab_pin.sym} 1780 600 0 0 {name=l202 lab=range}
C {lab_pin.sym} 1820 630 0 1 {name=l203 lab=range6}
C {lab_pin.sym} 1820 600 0 1 {name=l204 lab=vss}
T {same as M36} 1860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l205 lab=unit6}
C {lab_pin.sym} 1780 750 0 0 {name=l206 lab=rangeb}
C {lab_pin.sym} 1820 780 0 1 {name=l207 lab=range6}
C {lab_pin.sym} 1820 750 0 1 {name=l208 lab=vdd}
T {same as M37} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M53 L=0.9 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1780 900 0 0 {name=l210 lab=range6}
C {lab_pin.sym} 1820 930 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l212 lab=vss}
T {same as M38} 1860 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l213 lab=unit7}
C {lab_pin.sym} 2080 600 0 0 {name=l214 lab=range}
C {lab_pin.sym} 2120 630 0 1 {name=l215 lab=range7}
C {lab_pin.sym} 2120 600 0 1 {name=l216 lab=vss}
T {same as M36} 2160 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 750 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l217 lab=unit7}
C {lab_pin.sym} 2080 750 0 0 {name=l218 lab=rangeb}
C {lab_pin.sym} 2120 780 0 1 {name=l219 lab=range7}
C {lab_pin.sym} 2120 750 0 1 {name=l220 lab=vdd}
T {same as M37} 2160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M56 L=0.9 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 2080 900 0 0 {name=l222 lab=range7}
C {lab_pin.sym} 2120 930 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l224 lab=vss}
T {same as M38} 2160 910 0 0 0.2 0.2 {}
T {range capacitor resets} 300 980 0 0 0.3 0.3 {}
T {M7 alone cannot restore the ramp, the units and the range capacitors in a 2 ns low phase at ss, and a gate on start moves code 0. rearm is acc in the 64-word variant and vdd in the 16-word macro.} 300 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1150 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1120 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 280 1150 0 0 {name=l226 lab=rearm}
C {lab_pin.sym} 320 1180 0 1 {name=l227 lab=range1}
C {lab_pin.sym} 320 1150 0 1 {name=l228 lab=vdd}
T {minimum, restores the range capacitor while rearm is low} 360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1150 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 580 1150 0 0 {name=l230 lab=rearm}
C {lab_pin.sym} 620 1180 0 1 {name=l231 lab=range2}
C {lab_pin.sym} 620 1150 0 1 {name=l232 lab=vdd}
T {same as M57} 660 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1150 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 880 1150 0 0 {name=l234 lab=rearm}
C {lab_pin.sym} 920 1180 0 1 {name=l235 lab=range3}
C {lab_pin.sym} 920 1150 0 1 {name=l236 lab=vdd}
T {same as M57} 960 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1150 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1180 1150 0 0 {name=l238 lab=rearm}
C {lab_pin.sym} 1220 1180 0 1 {name=l239 lab=range4}
C {lab_pin.sym} 1220 1150 0 1 {name=l240 lab=vdd}
T {same as M57} 1260 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1150 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1120 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1480 1150 0 0 {name=l242 lab=rearm}
C {lab_pin.sym} 1520 1180 0 1 {name=l243 lab=range5}
C {lab_pin.sym} 1520 1150 0 1 {name=l244 lab=vdd}
T {same as M57} 1560 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1150 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1120 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1780 1150 0 0 {name=l246 lab=rearm}
C {lab_pin.sym} 1820 1180 0 1 {name=l247 lab=range6}
C {lab_pin.sym} 1820 1150 0 1 {name=l248 lab=vdd}
T {same as M57} 1860 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1150 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1120 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2080 1150 0 0 {name=l250 lab=rearm}
C {lab_pin.sym} 2120 1180 0 1 {name=l251 lab=range7}
C {lab_pin.sym} 2120 1150 0 1 {name=l252 lab=vdd}
T {same as M57} 2160 1160 0 0 0.2 0.2 {}
