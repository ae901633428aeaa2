v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT CORE} -400 -760 0 0 0.4 0.4 {}
T {CASCODE BIAS} -60 -680 0 0 0.25 0.25 {}
T {SENSE COPY AND POLE} 340 -680 0 0 0.25 0.25 {}
T {CORE} 580 -680 0 0 0.25 0.25 {}
T {RING DUMMIES (each drawn as one whole centroid cell of two units, all terminals on VSS)} 580 340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 60 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=pg_ptat}
C {devices/iopin.sym} -400 -425 0 0 {name=p3 lab=pcas}
C {devices/iopin.sym} 480 -240 0 0 {name=p4 lab=A}
C {devices/iopin.sym} 3900 -240 0 1 {name=p5 lab=B}
C {devices/iopin.sym} 3900 -110 0 1 {name=p6 lab=s3}
C {devices/iopin.sym} 400 -300 0 0 {name=p7 lab=sense}
C {devices/iopin.sym} 480 490 0 0 {name=p8 lab=JD}
C {devices/iopin.sym} 480 550 0 0 {name=p9 lab=JS}
C {devices/iopin.sym} 620 -450 1 0 {name=p10 lab=da}
C {devices/iopin.sym} 1020 -450 1 0 {name=p11 lab=db}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=MPC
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
T {PTAT unit} 40 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MNB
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
T {unit sink diode} -180 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MNS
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
T {copies nb} 240 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -480 0 0 {name=MPD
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
T {64x below the cascode:} 140 -390 0 0 0.25 0.25 {}
T {0.20 to 0.28 V on the units} 140 -370 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 120 -260 0 0 {name=l1 sig_type=std_logic lab=nb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -480 0 0 {name=MPS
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
T {unit copy into} 420 -440 0 0 0.25 0.25 {}
T {the start-up sense diode} 420 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 470 -570 2 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {dominant pole, PM over 50 deg} 500 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -380 0 0 {name=MCA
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
T {unit cascode} 775 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -380 0 0 {name=MCB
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
T {unit cascode} 1175 -390 0 0 0.25 0.25 {}
T {PTAT units 8/20, 160 um2 for matching (MPC, MPS here, MPA and MPB in eurvane_mirror on da and db)} 1180 -530 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 620 -430 1 0 {name=l2 sig_type=std_logic lab=da}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=M4_1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -180 0 0 {name=M4_2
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
T {M4 is 2 units, sigma dVGS 0.38 mV} 560 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=M3_1
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -180 0 0 {name=M3_2
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -180 0 0 {name=M3_3
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -180 0 0 {name=M3_4
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -180 0 0 {name=M3_5
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -180 0 0 {name=M3_6
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -180 0 0 {name=M3_7
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -180 0 0 {name=M3_8
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -180 0 0 {name=M3_9
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -180 0 0 {name=M3_10
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -180 0 0 {name=M3_11
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -180 0 0 {name=M3_12
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -180 0 0 {name=M3_13
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3340 -180 0 0 {name=M3_14
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -180 0 0 {name=M3_15
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -180 0 0 {name=M3_16
W=30
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'1.5 * W/nf * 0.29'"
ps="'3 * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {M3 is 16 units, 8 times M4} 1000 -40 0 0 0.25 0.25 {}
T {M3 source: one and a half strips a unit, as drawn (two units share the middle strip)} 1000 -10 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -180 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -180 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 -180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -180 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 -180 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -180 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 -180 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 -180 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 -180 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3240 -180 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3600 -180 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3780 -180 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -480 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -480 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -480 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -380 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -380 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -180 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -180 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -180 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1020 -430 1 0 {name=l30 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MD1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MD2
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
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MD3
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
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MD4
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MD5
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MD6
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MD7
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
C {sky130_fd_pr/nfet_01v8.sym} 1860 200 0 0 {name=MD8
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
C {sky130_fd_pr/nfet_01v8.sym} 2040 200 0 0 {name=MD9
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
C {sky130_fd_pr/nfet_01v8.sym} 2220 200 0 0 {name=MD10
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MD11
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
C {sky130_fd_pr/nfet_01v8.sym} 2580 200 0 0 {name=MD12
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
C {sky130_fd_pr/nfet_01v8.sym} 2760 200 0 0 {name=MD13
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
C {sky130_fd_pr/nfet_01v8.sym} 2940 200 0 0 {name=MD14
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
C {sky130_fd_pr/nfet_01v8.sym} 3120 200 0 0 {name=MD15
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
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=MD16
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
N 20 -450 20 -260 {lab=nb}
N 20 -260 20 -210 {lab=nb}
N -20 -180 -60 -180 {lab=nb}
N -60 -180 -60 -260 {lab=nb}
N -60 -260 20 -260 {lab=nb}
N 20 -260 120 -260 {lab=nb}
N 120 -260 120 -180 {lab=nb}
N 120 -180 180 -180 {lab=nb}
N 220 -450 220 -425 {lab=pcas}
N 220 -425 220 -210 {lab=pcas}
N 180 -480 140 -480 {lab=pcas}
N 140 -480 140 -425 {lab=pcas}
N 140 -425 220 -425 {lab=pcas}
N 400 -450 400 -300 {lab=sense}
N 620 -450 620 -430 {lab=da}
N 620 -430 620 -410 {lab=da}
N 480 -240 580 -240 {lab=A}
N 580 -240 620 -240 {lab=A}
N 620 -240 760 -240 {lab=A}
N 760 -240 800 -240 {lab=A}
N 620 -350 620 -240 {lab=A}
N 580 -180 580 -240 {lab=A}
N 620 -210 620 -240 {lab=A}
N 760 -180 760 -240 {lab=A}
N 800 -210 800 -240 {lab=A}
N 980 -240 1020 -240 {lab=B}
N 1020 -240 1160 -240 {lab=B}
N 1160 -240 1200 -240 {lab=B}
N 1200 -240 1340 -240 {lab=B}
N 1340 -240 1380 -240 {lab=B}
N 1380 -240 1520 -240 {lab=B}
N 1520 -240 1560 -240 {lab=B}
N 1560 -240 1700 -240 {lab=B}
N 1700 -240 1740 -240 {lab=B}
N 1740 -240 1880 -240 {lab=B}
N 1880 -240 1920 -240 {lab=B}
N 1920 -240 2060 -240 {lab=B}
N 2060 -240 2100 -240 {lab=B}
N 2100 -240 2240 -240 {lab=B}
N 2240 -240 2280 -240 {lab=B}
N 2280 -240 2420 -240 {lab=B}
N 2420 -240 2460 -240 {lab=B}
N 2460 -240 2600 -240 {lab=B}
N 2600 -240 2640 -240 {lab=B}
N 2640 -240 2780 -240 {lab=B}
N 2780 -240 2820 -240 {lab=B}
N 2820 -240 2960 -240 {lab=B}
N 2960 -240 3000 -240 {lab=B}
N 3000 -240 3140 -240 {lab=B}
N 3140 -240 3180 -240 {lab=B}
N 3180 -240 3320 -240 {lab=B}
N 3320 -240 3360 -240 {lab=B}
N 3360 -240 3500 -240 {lab=B}
N 3500 -240 3540 -240 {lab=B}
N 3540 -240 3680 -240 {lab=B}
N 3680 -240 3720 -240 {lab=B}
N 3720 -240 3900 -240 {lab=B}
N 1020 -350 1020 -240 {lab=B}
N 980 -180 980 -240 {lab=B}
N 1020 -210 1020 -240 {lab=B}
N 1160 -180 1160 -240 {lab=B}
N 1200 -210 1200 -240 {lab=B}
N 1340 -180 1340 -240 {lab=B}
N 1380 -210 1380 -240 {lab=B}
N 1520 -180 1520 -240 {lab=B}
N 1560 -210 1560 -240 {lab=B}
N 1700 -180 1700 -240 {lab=B}
N 1740 -210 1740 -240 {lab=B}
N 1880 -180 1880 -240 {lab=B}
N 1920 -210 1920 -240 {lab=B}
N 2060 -180 2060 -240 {lab=B}
N 2100 -210 2100 -240 {lab=B}
N 2240 -180 2240 -240 {lab=B}
N 2280 -210 2280 -240 {lab=B}
N 2420 -180 2420 -240 {lab=B}
N 2460 -210 2460 -240 {lab=B}
N 2600 -180 2600 -240 {lab=B}
N 2640 -210 2640 -240 {lab=B}
N 2780 -180 2780 -240 {lab=B}
N 2820 -210 2820 -240 {lab=B}
N 2960 -180 2960 -240 {lab=B}
N 3000 -210 3000 -240 {lab=B}
N 3140 -180 3140 -240 {lab=B}
N 3180 -210 3180 -240 {lab=B}
N 3320 -180 3320 -240 {lab=B}
N 3360 -210 3360 -240 {lab=B}
N 3500 -180 3500 -240 {lab=B}
N 3540 -210 3540 -240 {lab=B}
N 3680 -180 3680 -240 {lab=B}
N 3720 -210 3720 -240 {lab=B}
N 1020 -110 1200 -110 {lab=s3}
N 1200 -110 1380 -110 {lab=s3}
N 1380 -110 1560 -110 {lab=s3}
N 1560 -110 1740 -110 {lab=s3}
N 1740 -110 1920 -110 {lab=s3}
N 1920 -110 2100 -110 {lab=s3}
N 2100 -110 2280 -110 {lab=s3}
N 2280 -110 2460 -110 {lab=s3}
N 2460 -110 2640 -110 {lab=s3}
N 2640 -110 2820 -110 {lab=s3}
N 2820 -110 3000 -110 {lab=s3}
N 3000 -110 3180 -110 {lab=s3}
N 3180 -110 3360 -110 {lab=s3}
N 3360 -110 3540 -110 {lab=s3}
N 3540 -110 3720 -110 {lab=s3}
N 3720 -110 3900 -110 {lab=s3}
N 1020 -150 1020 -110 {lab=s3}
N 1020 -180 1080 -180 {lab=VSS}
N 1200 -150 1200 -110 {lab=s3}
N 1200 -180 1260 -180 {lab=VSS}
N 1380 -150 1380 -110 {lab=s3}
N 1380 -180 1440 -180 {lab=VSS}
N 1560 -150 1560 -110 {lab=s3}
N 1560 -180 1620 -180 {lab=VSS}
N 1740 -150 1740 -110 {lab=s3}
N 1740 -180 1800 -180 {lab=VSS}
N 1920 -150 1920 -110 {lab=s3}
N 1920 -180 1980 -180 {lab=VSS}
N 2100 -150 2100 -110 {lab=s3}
N 2100 -180 2160 -180 {lab=VSS}
N 2280 -150 2280 -110 {lab=s3}
N 2280 -180 2340 -180 {lab=VSS}
N 2460 -150 2460 -110 {lab=s3}
N 2460 -180 2520 -180 {lab=VSS}
N 2640 -150 2640 -110 {lab=s3}
N 2640 -180 2700 -180 {lab=VSS}
N 2820 -150 2820 -110 {lab=s3}
N 2820 -180 2880 -180 {lab=VSS}
N 3000 -150 3000 -110 {lab=s3}
N 3000 -180 3060 -180 {lab=VSS}
N 3180 -150 3180 -110 {lab=s3}
N 3180 -180 3240 -180 {lab=VSS}
N 3360 -150 3360 -110 {lab=s3}
N 3360 -180 3420 -180 {lab=VSS}
N 3540 -150 3540 -110 {lab=s3}
N 3540 -180 3600 -180 {lab=VSS}
N 3720 -150 3720 -110 {lab=s3}
N 3720 -180 3780 -180 {lab=VSS}
N -400 -540 -20 -540 {lab=pg_ptat}
N -20 -540 360 -540 {lab=pg_ptat}
N 360 -540 470 -540 {lab=pg_ptat}
N 470 -540 580 -540 {lab=pg_ptat}
N -20 -480 -20 -540 {lab=pg_ptat}
N 360 -480 360 -540 {lab=pg_ptat}
N 580 -480 580 -540 {lab=pg_ptat}
N -400 -425 140 -425 {lab=pcas}
N 140 -425 220 -425 {lab=pcas}
N 220 -425 580 -425 {lab=pcas}
N 580 -425 980 -425 {lab=pcas}
N 580 -380 580 -425 {lab=pcas}
N 980 -380 980 -425 {lab=pcas}
N 20 -510 20 -600 {lab=VDD}
N 220 -510 220 -600 {lab=VDD}
N 400 -510 400 -600 {lab=VDD}
N -400 -600 20 -600 {lab=VDD}
N 20 -600 220 -600 {lab=VDD}
N 220 -600 400 -600 {lab=VDD}
N 400 -600 470 -600 {lab=VDD}
N 20 -480 80 -480 {lab=VDD}
N 220 -480 280 -480 {lab=VDD}
N 400 -480 460 -480 {lab=VDD}
N 620 -380 680 -380 {lab=VDD}
N 1020 -380 1080 -380 {lab=VDD}
N 20 -150 20 60 {lab=VSS}
N 20 -180 80 -180 {lab=VSS}
N 220 -150 220 60 {lab=VSS}
N 220 -180 280 -180 {lab=VSS}
N 620 -150 620 60 {lab=VSS}
N 620 -180 680 -180 {lab=VSS}
N 800 -150 800 60 {lab=VSS}
N 800 -180 860 -180 {lab=VSS}
N 1020 -450 1020 -430 {lab=db}
N 1020 -430 1020 -410 {lab=db}
N 620 170 620 200 {lab=VSS}
N 620 200 620 230 {lab=VSS}
N 620 170 620 60 {lab=VSS}
N 620 230 620 300 {lab=VSS}
N 580 200 580 300 {lab=VSS}
N 800 170 800 200 {lab=VSS}
N 800 200 800 230 {lab=VSS}
N 800 170 800 60 {lab=VSS}
N 800 230 800 300 {lab=VSS}
N 760 200 760 300 {lab=VSS}
N 980 170 980 200 {lab=VSS}
N 980 200 980 230 {lab=VSS}
N 980 170 980 60 {lab=VSS}
N 980 230 980 300 {lab=VSS}
N 940 200 940 300 {lab=VSS}
N 1160 170 1160 200 {lab=VSS}
N 1160 200 1160 230 {lab=VSS}
N 1160 170 1160 60 {lab=VSS}
N 1160 230 1160 300 {lab=VSS}
N 1120 200 1120 300 {lab=VSS}
N 1340 170 1340 200 {lab=VSS}
N 1340 200 1340 230 {lab=VSS}
N 1340 170 1340 60 {lab=VSS}
N 1340 230 1340 300 {lab=VSS}
N 1300 200 1300 300 {lab=VSS}
N 1520 170 1520 200 {lab=VSS}
N 1520 200 1520 230 {lab=VSS}
N 1520 170 1520 60 {lab=VSS}
N 1520 230 1520 300 {lab=VSS}
N 1480 200 1480 300 {lab=VSS}
N 1700 170 1700 200 {lab=VSS}
N 1700 200 1700 230 {lab=VSS}
N 1700 170 1700 60 {lab=VSS}
N 1700 230 1700 300 {lab=VSS}
N 1660 200 1660 300 {lab=VSS}
N 1880 170 1880 200 {lab=VSS}
N 1880 200 1880 230 {lab=VSS}
N 1880 170 1880 60 {lab=VSS}
N 1880 230 1880 300 {lab=VSS}
N 1840 200 1840 300 {lab=VSS}
N 2060 170 2060 200 {lab=VSS}
N 2060 200 2060 230 {lab=VSS}
N 2060 170 2060 60 {lab=VSS}
N 2060 230 2060 300 {lab=VSS}
N 2020 200 2020 300 {lab=VSS}
N 2240 170 2240 200 {lab=VSS}
N 2240 200 2240 230 {lab=VSS}
N 2240 170 2240 60 {lab=VSS}
N 2240 230 2240 300 {lab=VSS}
N 2200 200 2200 300 {lab=VSS}
N 2420 170 2420 200 {lab=VSS}
N 2420 200 2420 230 {lab=VSS}
N 2420 170 2420 60 {lab=VSS}
N 2420 230 2420 300 {lab=VSS}
N 2380 200 2380 300 {lab=VSS}
N 2600 170 2600 200 {lab=VSS}
N 2600 200 2600 230 {lab=VSS}
N 2600 170 2600 60 {lab=VSS}
N 2600 230 2600 300 {lab=VSS}
N 2560 200 2560 300 {lab=VSS}
N 2780 170 2780 200 {lab=VSS}
N 2780 200 2780 230 {lab=VSS}
N 2780 170 2780 60 {lab=VSS}
N 2780 230 2780 300 {lab=VSS}
N 2740 200 2740 300 {lab=VSS}
N 2960 170 2960 200 {lab=VSS}
N 2960 200 2960 230 {lab=VSS}
N 2960 170 2960 60 {lab=VSS}
N 2960 230 2960 300 {lab=VSS}
N 2920 200 2920 300 {lab=VSS}
N 3140 170 3140 200 {lab=VSS}
N 3140 200 3140 230 {lab=VSS}
N 3140 170 3140 60 {lab=VSS}
N 3140 230 3140 300 {lab=VSS}
N 3100 200 3100 300 {lab=VSS}
N 3320 170 3320 200 {lab=VSS}
N 3320 200 3320 230 {lab=VSS}
N 3320 170 3320 60 {lab=VSS}
N 3320 230 3320 300 {lab=VSS}
N 3280 200 3280 300 {lab=VSS}
N -400 60 20 60 {lab=VSS}
N 20 60 220 60 {lab=VSS}
N 220 60 540 60 {lab=VSS}
N 540 60 620 60 {lab=VSS}
N 620 60 800 60 {lab=VSS}
N 800 60 980 60 {lab=VSS}
N 980 60 1160 60 {lab=VSS}
N 1160 60 1340 60 {lab=VSS}
N 1340 60 1520 60 {lab=VSS}
N 1520 60 1700 60 {lab=VSS}
N 1700 60 1880 60 {lab=VSS}
N 1880 60 2060 60 {lab=VSS}
N 2060 60 2240 60 {lab=VSS}
N 2240 60 2420 60 {lab=VSS}
N 2420 60 2600 60 {lab=VSS}
N 2600 60 2780 60 {lab=VSS}
N 2780 60 2960 60 {lab=VSS}
N 2960 60 3140 60 {lab=VSS}
N 3140 60 3320 60 {lab=VSS}
N 540 300 580 300 {lab=VSS}
N 580 300 620 300 {lab=VSS}
N 620 300 760 300 {lab=VSS}
N 760 300 800 300 {lab=VSS}
N 800 300 940 300 {lab=VSS}
N 940 300 980 300 {lab=VSS}
N 980 300 1120 300 {lab=VSS}
N 1120 300 1160 300 {lab=VSS}
N 1160 300 1300 300 {lab=VSS}
N 1300 300 1340 300 {lab=VSS}
N 1340 300 1480 300 {lab=VSS}
N 1480 300 1520 300 {lab=VSS}
N 1520 300 1660 300 {lab=VSS}
N 1660 300 1700 300 {lab=VSS}
N 1700 300 1840 300 {lab=VSS}
N 1840 300 1880 300 {lab=VSS}
N 1880 300 2020 300 {lab=VSS}
N 2020 300 2060 300 {lab=VSS}
N 2060 300 2200 300 {lab=VSS}
N 2200 300 2240 300 {lab=VSS}
N 2240 300 2380 300 {lab=VSS}
N 2380 300 2420 300 {lab=VSS}
N 2420 300 2560 300 {lab=VSS}
N 2560 300 2600 300 {lab=VSS}
N 2600 300 2740 300 {lab=VSS}
N 2740 300 2780 300 {lab=VSS}
N 2780 300 2920 300 {lab=VSS}
N 2920 300 2960 300 {lab=VSS}
N 2960 300 3100 300 {lab=VSS}
N 3100 300 3140 300 {lab=VSS}
N 3140 300 3280 300 {lab=VSS}
N 3280 300 3320 300 {lab=VSS}
N 540 60 540 300 {lab=VSS}
T {JUNCTION CELLS (JD and JS are tied to A in the top level, so no channel current flows)} 580 420 0 0 0.25 0.25 {}
T {eight 60/1.5 in one finger: their diffusion leaks like that of B and s3 and balances it above 95 C} 580 450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MJ1
W=60
L=1.5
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
C {devices/lab_pin.sym} 620 490 0 1 {name=l500 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 580 520 0 0 {name=l501 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 620 550 0 1 {name=l502 sig_type=std_logic lab=JS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l503 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MJ2
W=60
L=1.5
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
C {devices/lab_pin.sym} 800 490 0 1 {name=l504 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 760 520 0 0 {name=l505 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 800 550 0 1 {name=l506 sig_type=std_logic lab=JS}
C {devices/lab_pin.sym} 800 520 0 1 {name=l507 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MJ3
W=60
L=1.5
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
C {devices/lab_pin.sym} 980 490 0 1 {name=l508 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 940 520 0 0 {name=l509 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 980 550 0 1 {name=l510 sig_type=std_logic lab=JS}
C {devices/lab_pin.sym} 980 520 0 1 {name=l511 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 520 0 0 {name=MJ4
W=60
L=1.5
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
C {devices/lab_pin.sym} 1160 490 0 1 {name=l512 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l513 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1160 550 0 1 {name=l514 sig_type=std_logic lab=JS}
C {devices/lab_pin.sym} 1160 520 0 1 {name=l515 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 520 0 0 {name=MJ5
W=60
L=1.5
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
C {devices/lab_pin.sym} 1340 490 0 1 {name=l516 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l517 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1340 550 0 1 {name=l518 sig_type=std_logic lab=JS}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l519 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MJ6
W=60
L=1.5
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
C {devices/lab_pin.sym} 1520 490 0 1 {name=l520 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l521 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l522 sig_type=std_logic lab=JS}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l523 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MJ7
W=60
L=1.5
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
C {devices/lab_pin.sym} 1700 490 0 1 {name=l524 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l525 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l526 sig_type=std_logic lab=JS}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l527 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 520 0 0 {name=MJ8
W=60
L=1.5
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
C {devices/lab_pin.sym} 1880 490 0 1 {name=l528 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l529 sig_type=std_logic lab=JD}
C {devices/lab_pin.sym} 1880 550 0 1 {name=l530 sig_type=std_logic lab=JS}
C {devices/lab_pin.sym} 1880 520 0 1 {name=l531 sig_type=std_logic lab=VSS}
