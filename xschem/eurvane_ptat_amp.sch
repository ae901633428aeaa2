v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/lab_pin.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {devices/lab_pin.sym} -400 40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=A}
C {devices/lab_pin.sym} -400 80 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=B}
C {devices/lab_pin.sym} -400 120 0 0 {name=l4 sig_type=std_logic lab=B}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=drive}
C {devices/lab_pin.sym} -400 160 0 0 {name=l5 sig_type=std_logic lab=drive}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=pg_ptat}
C {devices/lab_pin.sym} -400 200 0 0 {name=l6 sig_type=std_logic lab=pg_ptat}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=pcas}
C {devices/lab_pin.sym} -400 240 0 0 {name=l7 sig_type=std_logic lab=pcas}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=CAL}
C {devices/lab_pin.sym} -400 280 0 0 {name=l8 sig_type=std_logic lab=CAL}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=CALB}
C {devices/lab_pin.sym} -400 320 0 0 {name=l9 sig_type=std_logic lab=CALB}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=ZERO}
C {devices/lab_pin.sym} -400 360 0 0 {name=l10 sig_type=std_logic lab=ZERO}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=ZEROB}
C {devices/lab_pin.sym} -400 400 0 0 {name=l11 sig_type=std_logic lab=ZEROB}
C {devices/opin.sym} -400 440 0 0 {name=p11 lab=SIGN}
C {devices/lab_pin.sym} -400 440 0 0 {name=l12 sig_type=std_logic lab=SIGN}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=trim_p}
C {devices/lab_pin.sym} -400 480 0 0 {name=l13 sig_type=std_logic lab=trim_p}
C {devices/iopin.sym} -400 520 0 0 {name=p13 lab=trim_n}
C {devices/lab_pin.sym} -400 520 0 0 {name=l14 sig_type=std_logic lab=trim_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MPT1
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=tsrc}
C {devices/lab_pin.sym} 180 100 0 0 {name=l16 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 220 70 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 100 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {PTAT unit, 160 um2 for matching} 140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=MCT1
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 130 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 100 0 0 {name=l20 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 640 70 0 0 {name=l21 sig_type=std_logic lab=tsrc}
C {devices/lab_pin.sym} 640 100 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {unit cascode} 560 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 100 0 0 {name=MPT2
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l23 sig_type=std_logic lab=tsrc}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l24 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {PTAT unit, 160 um2 for matching} 980 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 100 0 0 {name=MCT2
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l28 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1480 70 0 0 {name=l29 sig_type=std_logic lab=tsrc}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {unit cascode} 1400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 100 0 0 {name=MPT3
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l31 sig_type=std_logic lab=tsrc}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l32 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {PTAT unit, 160 um2 for matching} 1820 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 100 0 0 {name=MCT3
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l36 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l37 sig_type=std_logic lab=tsrc}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {unit cascode} 2240 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 100 0 0 {name=MPT4
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 130 0 0 {name=l39 sig_type=std_logic lab=tsrc}
C {devices/lab_pin.sym} 2700 100 0 0 {name=l40 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 2740 70 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 100 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {PTAT unit, 160 um2 for matching} 2660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 100 0 0 {name=MCT4
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 130 0 0 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3120 100 0 0 {name=l44 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 3160 70 0 0 {name=l45 sig_type=std_logic lab=tsrc}
C {devices/lab_pin.sym} 3160 100 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {unit cascode} 3080 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MIP1
W=30
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 0 {name=l47 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 180 400 0 0 {name=l48 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 370 0 0 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 400 0 0 {name=l50 sig_type=std_logic lab=tail}
T {pair unit 1 of 4, weak inversion, 480 um2 a side} 140 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 400 0 0 {name=MIN1
W=30
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 430 0 0 {name=l51 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 600 400 0 0 {name=l52 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 640 370 0 0 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 400 0 0 {name=l54 sig_type=std_logic lab=tail}
T {matches MIP1} 560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 400 0 0 {name=MIP2
W=30
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l55 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l56 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l58 sig_type=std_logic lab=tail}
T {pair unit 2 of 4, weak inversion, 480 um2 a side} 980 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 400 0 0 {name=MIN2
W=30
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l59 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l60 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l62 sig_type=std_logic lab=tail}
T {matches MIP2} 1400 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 400 0 0 {name=MIP3
W=30
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l63 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l64 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l66 sig_type=std_logic lab=tail}
T {pair unit 3 of 4, weak inversion, 480 um2 a side} 1820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 400 0 0 {name=MIN3
W=30
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l67 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l68 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l69 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l70 sig_type=std_logic lab=tail}
T {matches MIP3} 2240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 400 0 0 {name=MIP4
W=30
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 430 0 0 {name=l71 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 2700 400 0 0 {name=l72 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2740 370 0 0 {name=l73 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2740 400 0 0 {name=l74 sig_type=std_logic lab=tail}
T {pair unit 4 of 4, weak inversion, 480 um2 a side} 2660 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 400 0 0 {name=MIN4
W=30
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 430 0 0 {name=l75 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 3120 400 0 0 {name=l76 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3160 370 0 0 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3160 400 0 0 {name=l78 sig_type=std_logic lab=tail}
T {matches MIP4} 3080 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MSB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 670 0 0 {name=l79 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 700 0 0 {name=l80 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 220 730 0 0 {name=l81 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 700 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {run: inp on B} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 700 0 0 {name=MSA
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 670 0 0 {name=l83 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 700 0 0 {name=l84 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 640 730 0 0 {name=l85 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 640 700 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {cal: inp on A} 560 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=MSp1
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l87 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l88 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 980 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 700 0 0 {name=MSp2
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l91 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 1440 700 0 0 {name=l92 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1480 730 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 1400 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 700 0 0 {name=MSp3
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l95 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l96 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1900 730 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 700 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 1820 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MSp4
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l99 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l100 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2320 730 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 2240 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 700 0 0 {name=MSp5
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 670 0 0 {name=l103 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 2700 700 0 0 {name=l104 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2740 730 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 700 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 2660 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 700 0 0 {name=MSn1
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 670 0 0 {name=l107 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 3120 700 0 0 {name=l108 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3160 730 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 700 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 3080 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MSn2
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 970 0 0 {name=l111 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l112 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 140 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=MSn3
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 970 0 0 {name=l115 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l116 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 560 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MSn4
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l119 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l120 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 980 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=MSn5
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 970 0 0 {name=l123 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l124 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1480 1030 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {sink, 0.47 uA, gm/ID 9, 200 um2 a side} 1400 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1000 0 0 {name=MPB
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1030 0 0 {name=l127 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l128 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 1900 970 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {PTAT unit, 160 um2 for matching} 1820 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1000 0 0 {name=MCB
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1030 0 0 {name=l131 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l132 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2320 970 0 0 {name=l133 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {unit cascode} 2240 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1000 0 0 {name=MNB1
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 970 0 0 {name=l135 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2700 1000 0 0 {name=l136 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2740 1030 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 1000 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {sink diode, two units share one PTAT unit} 2660 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1000 0 0 {name=MNB2
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 970 0 0 {name=l139 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3120 1000 0 0 {name=l140 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3160 1030 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 1000 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {sink diode, two units share one PTAT unit} 3080 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=MPN
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l143 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l144 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {PTAT unit, 160 um2 for matching} 140 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1300 0 0 {name=MCN
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1330 0 0 {name=l147 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l148 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l149 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 640 1300 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {unit cascode} 560 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MNC
W=0.55
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l151 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l152 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1060 1330 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {narrow diode, sets folding nodes} 980 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1300 0 0 {name=MLB
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1330 0 0 {name=l155 sig_type=std_logic lab=lcas}
C {devices/lab_pin.sym} 1440 1300 0 0 {name=l156 sig_type=std_logic lab=lcas}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l158 sig_type=std_logic lab=VDD}
T {starved diode, 0.3 V above a cascode VSG} 1400 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1300 0 0 {name=MSL
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1270 0 0 {name=l159 sig_type=std_logic lab=lcas}
C {devices/lab_pin.sym} 1860 1300 0 0 {name=l160 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1900 1330 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {sink unit, 0.47 uA} 1820 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=MFP
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1270 0 0 {name=l163 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l164 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2320 1330 0 0 {name=l165 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 2320 1300 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {folding cascode} 2240 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1300 0 0 {name=MFN
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 1270 0 0 {name=l167 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2700 1300 0 0 {name=l168 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2740 1330 0 0 {name=l169 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 2740 1300 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {folding cascode} 2660 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 1300 0 0 {name=MLP1
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 1330 0 0 {name=l171 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3120 1300 0 0 {name=l172 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 3160 1270 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3160 1300 0 0 {name=l174 sig_type=std_logic lab=VDD}
T {pfet_01v8 load, gm/ID 14 at 0.4 uA, 128 um2 a side} 3080 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MLCP1
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l175 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l176 sig_type=std_logic lab=lcas}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l177 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l178 sig_type=std_logic lab=VDD}
T {load cascode, same type as MLB} 140 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1600 0 0 {name=MLN1
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l179 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l180 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l182 sig_type=std_logic lab=VDD}
T {matches MLP1} 560 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=MLCN1
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l183 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l184 sig_type=std_logic lab=lcas}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l185 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {load cascode, same type as MLB} 980 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1600 0 0 {name=MLP2
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l187 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1440 1600 0 0 {name=l188 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1480 1570 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l190 sig_type=std_logic lab=VDD}
T {pfet_01v8 load, gm/ID 14 at 0.4 uA, 128 um2 a side} 1400 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1600 0 0 {name=MLCP2
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1630 0 0 {name=l191 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1860 1600 0 0 {name=l192 sig_type=std_logic lab=lcas}
C {devices/lab_pin.sym} 1900 1570 0 0 {name=l193 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l194 sig_type=std_logic lab=VDD}
T {load cascode, same type as MLB} 1820 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1600 0 0 {name=MLN2
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1630 0 0 {name=l195 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l196 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 2320 1570 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 1600 0 0 {name=l198 sig_type=std_logic lab=VDD}
T {matches MLP2} 2240 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1600 0 0 {name=MLCN2
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 1630 0 0 {name=l199 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2700 1600 0 0 {name=l200 sig_type=std_logic lab=lcas}
C {devices/lab_pin.sym} 2740 1570 0 0 {name=l201 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2740 1600 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {load cascode, same type as MLB} 2660 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1600 0 0 {name=MHN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 1570 0 0 {name=l203 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3120 1600 0 0 {name=l204 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 3160 1630 0 0 {name=l205 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 3160 1600 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {hold switch} 3080 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=MHP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l207 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l208 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l209 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l210 sig_type=std_logic lab=VDD}
T {hold switch} 140 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1900 0 0 {name=MGH
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1930 0 0 {name=l211 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 600 1900 0 0 {name=l212 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 640 1870 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1900 0 0 {name=l214 sig_type=std_logic lab=VDD}
T {header, on in cal} 560 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1900 0 0 {name=MGP
W=0.5
L=1.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1930 0 0 {name=l215 sig_type=std_logic lab=SIGN}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l216 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1060 1870 0 0 {name=l217 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1060 1900 0 0 {name=l218 sig_type=std_logic lab=VDD}
T {unit W/L, trips near pg_ptat, small gate load} 980 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1900 0 0 {name=MGN
W=0.55
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1870 0 0 {name=l219 sig_type=std_logic lab=SIGN}
C {devices/lab_pin.sym} 1440 1900 0 0 {name=l220 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 1930 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {weak, trips near pg_ptat} 1400 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1900 0 0 {name=MGL
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1870 0 0 {name=l223 sig_type=std_logic lab=SIGN}
C {devices/lab_pin.sym} 1860 1900 0 0 {name=l224 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1900 1930 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1900 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {SIGN low out of cal} 1820 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1900 0 0 {name=MZN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1870 0 0 {name=l227 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2280 1900 0 0 {name=l228 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 2320 1930 0 0 {name=l229 sig_type=std_logic lab=SIGN}
C {devices/lab_pin.sym} 2320 1900 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {shorts the inverter at the start of a bit, least charge on out} 2240 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1900 0 0 {name=MZP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 1930 0 0 {name=l231 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2700 1900 0 0 {name=l232 sig_type=std_logic lab=ZEROB}
C {devices/lab_pin.sym} 2740 1870 0 0 {name=l233 sig_type=std_logic lab=SIGN}
C {devices/lab_pin.sym} 2740 1900 0 0 {name=l234 sig_type=std_logic lab=VDD}
T {complement, passes the mid-rail trip point at ss -40 C} 2660 1970 0 0 0.2 0.2 {}
