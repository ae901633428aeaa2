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
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=pg_ptat}
C {devices/lab_pin.sym} -400 80 0 0 {name=l3 sig_type=std_logic lab=pg_ptat}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=pcas}
C {devices/lab_pin.sym} -400 120 0 0 {name=l4 sig_type=std_logic lab=pcas}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=A}
C {devices/lab_pin.sym} -400 160 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=B}
C {devices/lab_pin.sym} -400 200 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=s3}
C {devices/lab_pin.sym} -400 240 0 0 {name=l7 sig_type=std_logic lab=s3}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=sense}
C {devices/lab_pin.sym} -400 280 0 0 {name=l8 sig_type=std_logic lab=sense}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MPA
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
C {devices/lab_pin.sym} 220 130 0 0 {name=l9 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 180 100 0 0 {name=l10 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 220 70 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PTAT unit, 160 um2 for matching} 140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=MCA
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
C {devices/lab_pin.sym} 640 130 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 100 0 0 {name=l14 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 640 70 0 0 {name=l15 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 640 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {unit cascode} 560 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 100 0 0 {name=MPB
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
C {devices/lab_pin.sym} 1060 130 0 0 {name=l17 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l18 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PTAT unit, 160 um2 for matching} 980 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 100 0 0 {name=MCB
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
C {devices/lab_pin.sym} 1480 130 0 0 {name=l21 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l22 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1480 70 0 0 {name=l23 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {unit cascode} 1400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M4_1
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 1900 70 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {unit 1 of 2, sigma dVGS 0.38 mV} 1820 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M4_2
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 2320 70 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l30 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {unit 2 of 2, sigma dVGS 0.38 mV} 2240 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 100 0 0 {name=M3_1
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 2740 70 0 0 {name=l33 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2700 100 0 0 {name=l34 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2740 130 0 0 {name=l35 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2740 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {unit 1 of 16} 2660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 100 0 0 {name=M3_2
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 3160 70 0 0 {name=l37 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3120 100 0 0 {name=l38 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3160 130 0 0 {name=l39 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 3160 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {unit 2 of 16} 3080 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M3_3
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 220 370 0 0 {name=l41 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 400 0 0 {name=l42 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 430 0 0 {name=l43 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 220 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {unit 3 of 16} 140 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=M3_4
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 640 370 0 0 {name=l45 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 600 400 0 0 {name=l46 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 640 430 0 0 {name=l47 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 640 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {unit 4 of 16} 560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M3_5
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 1060 370 0 0 {name=l49 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l50 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l51 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {unit 5 of 16} 980 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=M3_6
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 1480 370 0 0 {name=l53 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l54 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l55 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit 6 of 16} 1400 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=M3_7
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 1900 370 0 0 {name=l57 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l58 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l59 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit 7 of 16} 1820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M3_8
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 2320 370 0 0 {name=l61 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l62 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l63 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {unit 8 of 16} 2240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 400 0 0 {name=M3_9
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 2740 370 0 0 {name=l65 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2700 400 0 0 {name=l66 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2740 430 0 0 {name=l67 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2740 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {unit 9 of 16} 2660 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 400 0 0 {name=M3_10
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 3160 370 0 0 {name=l69 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3120 400 0 0 {name=l70 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3160 430 0 0 {name=l71 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 3160 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {unit 10 of 16} 3080 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M3_11
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 220 670 0 0 {name=l73 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 700 0 0 {name=l74 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 730 0 0 {name=l75 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 220 700 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {unit 11 of 16} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 700 0 0 {name=M3_12
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 640 670 0 0 {name=l77 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 600 700 0 0 {name=l78 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 640 730 0 0 {name=l79 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 640 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {unit 12 of 16} 560 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=M3_13
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 1060 670 0 0 {name=l81 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l82 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l83 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {unit 13 of 16} 980 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 700 0 0 {name=M3_14
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 1480 670 0 0 {name=l85 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1440 700 0 0 {name=l86 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1480 730 0 0 {name=l87 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {unit 14 of 16} 1400 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 700 0 0 {name=M3_15
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 1900 670 0 0 {name=l89 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l90 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1900 730 0 0 {name=l91 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1900 700 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {unit 15 of 16} 1820 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=M3_16
W=30
L=1.5
nf=2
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
C {devices/lab_pin.sym} 2320 670 0 0 {name=l93 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l94 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2320 730 0 0 {name=l95 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {unit 16 of 16} 2240 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 700 0 0 {name=MD1
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 2740 670 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 700 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 730 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 700 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 2660 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 700 0 0 {name=MD2
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 3160 670 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 700 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 730 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 700 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 3080 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MD3
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 220 970 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 140 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=MD4
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 640 970 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 560 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MD5
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 1060 970 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 980 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=MD6
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 1480 970 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1030 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 1400 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1000 0 0 {name=MD7
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 1900 970 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1030 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 1820 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1000 0 0 {name=MD8
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 2320 970 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 1030 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 2240 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1000 0 0 {name=MD9
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 2740 970 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 1000 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 1030 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 1000 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 2660 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1000 0 0 {name=MD10
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 3160 970 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 1000 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 1030 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 1000 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 3080 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MD11
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 220 1270 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 140 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=MD12
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 640 1270 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1330 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1300 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 560 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MD13
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1330 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 980 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1300 0 0 {name=MD14
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 1300 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1330 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 1400 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1300 0 0 {name=MD15
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 1900 1270 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 1300 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1330 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 1820 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=MD16
W=60
L=1.5
nf=4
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
C {devices/lab_pin.sym} 2320 1270 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 1330 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 1300 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {ring dummy, drawn as one whole centroid cell of two units} 2240 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 1300 0 0 {name=MPC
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
C {devices/lab_pin.sym} 2740 1330 0 0 {name=l161 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2700 1300 0 0 {name=l162 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 2740 1270 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 1300 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {PTAT unit, 160 um2 for matching} 2660 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1300 0 0 {name=MNB
W=2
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
C {devices/lab_pin.sym} 3160 1270 0 0 {name=l165 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3120 1300 0 0 {name=l166 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3160 1330 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 1300 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {unit sink diode} 3080 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MNS
W=2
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
C {devices/lab_pin.sym} 220 1570 0 0 {name=l169 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l170 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {copies nb} 140 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1600 0 0 {name=MPD
W=1
L=3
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
C {devices/lab_pin.sym} 640 1630 0 0 {name=l173 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l174 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {64x below the cascode: 0.20 to 0.28 V on the units} 560 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1600 0 0 {name=MPS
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
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l177 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l178 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {unit copy into the start-up sense diode} 980 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1570 0 0 {name=l181 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 1460 1630 0 0 {name=l182 sig_type=std_logic lab=VDD}
T {dominant pole, PM over 50 deg} 1400 1670 0 0 0.2 0.2 {}
