v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT AMPLIFIER} -300 -1200 0 0 0.4 0.4 {}
T {BIAS} -60 -1120 0 0 0.25 0.25 {}
T {INPUT SWITCHES} 700 -1120 0 0 0.25 0.25 {}
T {TAIL AND INPUT PAIR (4 + 4 UNITS, INTERLEAVED)} 1300 -1120 0 0 0.25 0.25 {}
T {FOLDING CASCODE, SINKS AND LOADS} 2900 -1120 0 0 0.25 0.25 {}
T {HOLD SWITCH} 4760 -1120 0 0 0.25 0.25 {}
T {SIGN INVERTER AND ZERO SWITCH} 5340 -1120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -1000 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} 650 -700 0 0 {name=p2 lab=A}
C {devices/iopin.sym} 650 -740 0 0 {name=p3 lab=B}
C {devices/iopin.sym} 5200 -480 0 1 {name=p4 lab=drive}
C {devices/iopin.sym} -300 -950 0 0 {name=p5 lab=pg_ptat}
C {devices/iopin.sym} -300 -862 0 0 {name=p6 lab=pcas}
C {devices/ipin.sym} -300 -1080 0 0 {name=p7 lab=CAL}
C {devices/ipin.sym} -300 -1050 0 0 {name=p8 lab=CALB}
C {devices/ipin.sym} 0 -1080 0 0 {name=p9 lab=ZERO}
C {devices/ipin.sym} 0 -1050 0 0 {name=p10 lab=ZEROB}
C {devices/opin.sym} 6300 -700 0 1 {name=p11 lab=SIGN}
C {devices/iopin.sym} 1300 -470 0 0 {name=p12 lab=trim_p}
C {devices/iopin.sym} 1300 -430 0 0 {name=p13 lab=trim_n}
C {devices/lab_pin.sym} -220 -1080 0 1 {name=l1 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} -220 -1050 0 1 {name=l2 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 80 -1080 0 1 {name=l3 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 80 -1050 0 1 {name=l4 sig_type=std_logic lab=ZEROB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=MPB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MCB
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
C {devices/lab_wire.sym} 20 -850 1 0 {name=l5 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MNB1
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
T {sink diodes, two units} -60 -230 0 0 0.25 0.25 {}
T {share one PTAT unit} -60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -280 0 0 {name=MNB2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=MPN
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MCN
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
T {} -60 -1040 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 420 -850 1 0 {name=l6 sig_type=std_logic lab=pn}
C {sky130_fd_pr/nfet_01v8.sym} 400 -520 0 0 {name=MNC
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
T {narrow diode,} 440 -470 0 0 0.25 0.25 {}
T {sets folding nodes} 440 -450 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 360 -620 0 0 {name=l7 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MLB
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
T {starved diode,} 640 -860 0 0 0.25 0.25 {}
T {0.3 V above a cascode VSG} 640 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MSL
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
T {sink unit, 0.47 uA} 560 -200 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 560 -780 0 0 {name=l8 sig_type=std_logic lab=lcas}
C {sky130_fd_pr/nfet_01v8.sym} 800 -640 0 0 {name=MSA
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
T {cal: inp on A} 700 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -640 0 0 {name=MSB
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
T {run: inp on B} 1000 -620 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 760 -640 0 0 {name=l9 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1060 -640 0 0 {name=l10 sig_type=std_logic lab=CALB}
C {devices/lab_wire.sym} 960 -560 0 0 {name=l11 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -900 0 0 {name=MPT1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -800 0 0 {name=MCT1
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
C {devices/lab_wire.sym} 1420 -850 1 0 {name=l12 sig_type=std_logic lab=tsrc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=MPT2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -800 0 0 {name=MCT2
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
C {devices/lab_wire.sym} 1820 -850 1 0 {name=l13 sig_type=std_logic lab=tsrc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -900 0 0 {name=MPT3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -800 0 0 {name=MCT3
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
C {devices/lab_wire.sym} 2220 -850 1 0 {name=l14 sig_type=std_logic lab=tsrc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -900 0 0 {name=MPT4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -800 0 0 {name=MCT4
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
C {devices/lab_wire.sym} 2620 -850 1 0 {name=l15 sig_type=std_logic lab=tsrc}
T {PTAT units 160 um2 for matching, with unit cascodes (tail, MPB, MPN)} 1400 -1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=MIP1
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
C {devices/lab_pin.sym} 1480 -600 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MIN1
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
C {devices/lab_pin.sym} 1680 -600 0 1 {name=l17 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -600 0 0 {name=MIP2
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
C {devices/lab_pin.sym} 1880 -600 0 1 {name=l18 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 2080 -600 0 1 {name=l19 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -600 0 0 {name=MIP3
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
C {devices/lab_pin.sym} 2280 -600 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -600 0 0 {name=MIN3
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
C {devices/lab_pin.sym} 2480 -600 0 1 {name=l21 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -600 0 0 {name=MIP4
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
C {devices/lab_pin.sym} 2680 -600 0 1 {name=l22 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -600 0 0 {name=MIN4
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
C {devices/lab_pin.sym} 2880 -600 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1420 -720 0 0 {name=l24 sig_type=std_logic lab=tail}
T {pair units, weak inversion, 480 um2 a side (MIP on inp, MIN on A)} 1400 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -280 0 0 {name=MSp1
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
C {sky130_fd_pr/nfet_01v8.sym} 3800 -280 0 0 {name=MSn1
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
C {sky130_fd_pr/nfet_01v8.sym} 3080 -280 0 0 {name=MSp2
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
C {sky130_fd_pr/nfet_01v8.sym} 3980 -280 0 0 {name=MSn2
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
C {sky130_fd_pr/nfet_01v8.sym} 3260 -280 0 0 {name=MSp3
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
C {sky130_fd_pr/nfet_01v8.sym} 4160 -280 0 0 {name=MSn3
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
C {sky130_fd_pr/nfet_01v8.sym} 3440 -280 0 0 {name=MSp4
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
C {sky130_fd_pr/nfet_01v8.sym} 4340 -280 0 0 {name=MSn4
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
C {sky130_fd_pr/nfet_01v8.sym} 3620 -280 0 0 {name=MSp5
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
C {sky130_fd_pr/nfet_01v8.sym} 4520 -280 0 0 {name=MSn5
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
T {sinks 2/20, 0.47 uA each, gm/ID 9, 200 um2 a side (MSp on trim_p, MSn on trim_n)} 2900 -200 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 300 -360 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -540 0 0 {name=MFP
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
T {folding cascodes} 3300 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -540 0 0 {name=MFN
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
C {devices/lab_pin.sym} 3160 -540 0 0 {name=l26 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 3720 -540 0 0 {name=l27 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -900 0 0 {name=MLP1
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
C {sky130_fd_pr/pfet_01v8.sym} 3100 -800 0 0 {name=MLCP1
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
C {devices/lab_wire.sym} 3120 -850 1 0 {name=l28 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3060 -800 0 0 {name=l29 sig_type=std_logic lab=lcas}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -900 0 0 {name=MLP2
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
C {sky130_fd_pr/pfet_01v8.sym} 3340 -800 0 0 {name=MLCP2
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
C {devices/lab_wire.sym} 3360 -850 1 0 {name=l30 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3300 -800 0 0 {name=l31 sig_type=std_logic lab=lcas}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -900 0 0 {name=MLN1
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
C {sky130_fd_pr/pfet_01v8.sym} 3640 -800 0 0 {name=MLCN1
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
C {devices/lab_wire.sym} 3660 -850 1 0 {name=l32 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3600 -800 0 0 {name=l33 sig_type=std_logic lab=lcas}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -900 0 0 {name=MLN2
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
C {sky130_fd_pr/pfet_01v8.sym} 3880 -800 0 0 {name=MLCN2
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
C {devices/lab_wire.sym} 3900 -850 1 0 {name=l34 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3840 -800 0 0 {name=l35 sig_type=std_logic lab=lcas}
T {pfet_01v8 loads 8/8, gm/ID 14 at 0.4 uA, 128 um2 a side} 3100 -1090 0 0 0.25 0.25 {}
T {load cascodes 8/1, same type as MLB} 3100 -1060 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 3480 -780 1 0 {name=l36 sig_type=std_logic lab=cp}
C {devices/lab_wire.sym} 4400 -700 0 0 {name=l37 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -560 0 0 {name=MHN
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
T {hold switch} 4900 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -560 2 0 {name=MHP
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
C {devices/lab_pin.sym} 4760 -560 0 0 {name=l38 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 5140 -560 0 1 {name=l39 sig_type=std_logic lab=CAL}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -900 0 0 {name=MGH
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
T {header, on in cal} 5480 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -800 0 0 {name=MGP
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
T {unit W/L, trips near pg_ptat, small gate load} 5575 -790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -600 0 0 {name=MGN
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
T {weak, trips near pg_ptat} 5470 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -600 0 0 {name=MGL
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
T {SIGN low out of cal} 5880 -610 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 5420 -850 1 0 {name=l40 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 5360 -900 0 0 {name=l41 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 5660 -600 0 0 {name=l42 sig_type=std_logic lab=CALB}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -400 0 0 {name=MZN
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
T {shorts the inverter at the start of a bit,} 5760 -280 0 0 0.25 0.25 {}
T {least charge on out} 5760 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -400 2 0 {name=MZP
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
T {complement, passes the mid-rail} 6180 -480 0 0 0.25 0.25 {}
T {trip point at ss -40 C} 6180 -460 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 5820 -480 0 0 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5760 -400 0 0 {name=l44 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 6140 -400 0 1 {name=l45 sig_type=std_logic lab=ZEROB}
C {devices/lab_pin.sym} 5880 -400 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6020 -400 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -900 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -800 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -900 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -800 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -900 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -800 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -900 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -800 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -640 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -640 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 -280 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 -280 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 -280 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 -280 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3700 -280 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3880 -280 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4060 -280 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4240 -280 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 -280 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4600 -280 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -900 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -800 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -280 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 -280 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -900 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -800 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -520 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -900 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -280 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3280 -540 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3840 -540 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 -900 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 -800 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 -900 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 -800 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -900 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -800 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3960 -900 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3960 -800 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4880 -560 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5020 -560 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5480 -900 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5480 -800 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5480 -600 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5780 -600 0 1 {name=l92 sig_type=std_logic lab=VSS}
N -300 -1080 -220 -1080 {lab=CAL}
N -300 -1050 -220 -1050 {lab=CALB}
N 0 -1080 80 -1080 {lab=ZERO}
N 0 -1050 80 -1050 {lab=ZEROB}
N 20 -870 20 -850 {lab=pb}
N 20 -850 20 -830 {lab=pb}
N 20 -770 20 -360 {lab=nbias}
N 20 -310 20 -360 {lab=nbias}
N -20 -280 -20 -360 {lab=nbias}
N 200 -310 200 -360 {lab=nbias}
N 160 -280 160 -360 {lab=nbias}
N 420 -870 420 -850 {lab=pn}
N 420 -850 420 -830 {lab=pn}
N 420 -770 420 -620 {lab=ncas}
N 420 -620 420 -550 {lab=ncas}
N 380 -520 360 -520 {lab=ncas}
N 360 -520 360 -620 {lab=ncas}
N 360 -620 420 -620 {lab=ncas}
N 620 -870 620 -780 {lab=lcas}
N 620 -780 620 -310 {lab=lcas}
N 580 -900 560 -900 {lab=lcas}
N 560 -900 560 -780 {lab=lcas}
N 560 -780 620 -780 {lab=lcas}
N 580 -280 580 -360 {lab=nbias}
N 650 -700 720 -700 {lab=A}
N 720 -700 820 -700 {lab=A}
N 820 -700 820 -670 {lab=A}
N 720 -700 720 -520 {lab=A}
N 650 -740 1120 -740 {lab=B}
N 1120 -740 1120 -670 {lab=B}
N 780 -640 760 -640 {lab=CAL}
N 1080 -640 1060 -640 {lab=CALB}
N 820 -610 820 -560 {lab=inp}
N 1120 -610 1120 -560 {lab=inp}
N 1420 -870 1420 -850 {lab=tsrc}
N 1420 -850 1420 -830 {lab=tsrc}
N 1420 -770 1420 -720 {lab=tail}
N 1820 -870 1820 -850 {lab=tsrc}
N 1820 -850 1820 -830 {lab=tsrc}
N 1820 -770 1820 -720 {lab=tail}
N 2220 -870 2220 -850 {lab=tsrc}
N 2220 -850 2220 -830 {lab=tsrc}
N 2220 -770 2220 -720 {lab=tail}
N 2620 -870 2620 -850 {lab=tsrc}
N 2620 -850 2620 -830 {lab=tsrc}
N 2620 -770 2620 -720 {lab=tail}
N 1420 -630 1420 -720 {lab=tail}
N 1420 -600 1480 -600 {lab=tail}
N 1380 -600 1380 -560 {lab=inp}
N 1420 -570 1420 -470 {lab=trim_p}
N 1620 -630 1620 -720 {lab=tail}
N 1620 -600 1680 -600 {lab=tail}
N 1580 -600 1580 -520 {lab=A}
N 1620 -570 1620 -430 {lab=trim_n}
N 1820 -630 1820 -720 {lab=tail}
N 1820 -600 1880 -600 {lab=tail}
N 1780 -600 1780 -560 {lab=inp}
N 1820 -570 1820 -470 {lab=trim_p}
N 2020 -630 2020 -720 {lab=tail}
N 2020 -600 2080 -600 {lab=tail}
N 1980 -600 1980 -520 {lab=A}
N 2020 -570 2020 -430 {lab=trim_n}
N 2220 -630 2220 -720 {lab=tail}
N 2220 -600 2280 -600 {lab=tail}
N 2180 -600 2180 -560 {lab=inp}
N 2220 -570 2220 -470 {lab=trim_p}
N 2420 -630 2420 -720 {lab=tail}
N 2420 -600 2480 -600 {lab=tail}
N 2380 -600 2380 -520 {lab=A}
N 2420 -570 2420 -430 {lab=trim_n}
N 2620 -630 2620 -720 {lab=tail}
N 2620 -600 2680 -600 {lab=tail}
N 2580 -600 2580 -560 {lab=inp}
N 2620 -570 2620 -470 {lab=trim_p}
N 2820 -630 2820 -720 {lab=tail}
N 2820 -600 2880 -600 {lab=tail}
N 2780 -600 2780 -520 {lab=A}
N 2820 -570 2820 -430 {lab=trim_n}
N 1420 -720 1620 -720 {lab=tail}
N 1620 -720 1820 -720 {lab=tail}
N 1820 -720 2020 -720 {lab=tail}
N 2020 -720 2220 -720 {lab=tail}
N 2220 -720 2420 -720 {lab=tail}
N 2420 -720 2620 -720 {lab=tail}
N 2620 -720 2820 -720 {lab=tail}
N 820 -560 960 -560 {lab=inp}
N 960 -560 1120 -560 {lab=inp}
N 1120 -560 1380 -560 {lab=inp}
N 1380 -560 1780 -560 {lab=inp}
N 1780 -560 2180 -560 {lab=inp}
N 2180 -560 2580 -560 {lab=inp}
N 720 -520 1580 -520 {lab=A}
N 1580 -520 1980 -520 {lab=A}
N 1980 -520 2380 -520 {lab=A}
N 2380 -520 2780 -520 {lab=A}
N 2920 -310 2920 -470 {lab=trim_p}
N 2880 -280 2880 -360 {lab=nbias}
N 3820 -310 3820 -430 {lab=trim_n}
N 3780 -280 3780 -360 {lab=nbias}
N 3100 -310 3100 -470 {lab=trim_p}
N 3060 -280 3060 -360 {lab=nbias}
N 4000 -310 4000 -430 {lab=trim_n}
N 3960 -280 3960 -360 {lab=nbias}
N 3280 -310 3280 -470 {lab=trim_p}
N 3240 -280 3240 -360 {lab=nbias}
N 4180 -310 4180 -430 {lab=trim_n}
N 4140 -280 4140 -360 {lab=nbias}
N 3460 -310 3460 -470 {lab=trim_p}
N 3420 -280 3420 -360 {lab=nbias}
N 4360 -310 4360 -430 {lab=trim_n}
N 4320 -280 4320 -360 {lab=nbias}
N 3640 -310 3640 -470 {lab=trim_p}
N 3600 -280 3600 -360 {lab=nbias}
N 4540 -310 4540 -430 {lab=trim_n}
N 4500 -280 4500 -360 {lab=nbias}
N 1300 -470 1420 -470 {lab=trim_p}
N 1420 -470 1820 -470 {lab=trim_p}
N 1820 -470 2220 -470 {lab=trim_p}
N 2220 -470 2620 -470 {lab=trim_p}
N 2620 -470 2920 -470 {lab=trim_p}
N 2920 -470 3100 -470 {lab=trim_p}
N 3100 -470 3220 -470 {lab=trim_p}
N 3220 -470 3280 -470 {lab=trim_p}
N 3280 -470 3460 -470 {lab=trim_p}
N 3460 -470 3640 -470 {lab=trim_p}
N 1300 -430 1620 -430 {lab=trim_n}
N 1620 -430 2020 -430 {lab=trim_n}
N 2020 -430 2420 -430 {lab=trim_n}
N 2420 -430 2820 -430 {lab=trim_n}
N 2820 -430 3780 -430 {lab=trim_n}
N 3780 -430 3820 -430 {lab=trim_n}
N 3820 -430 4000 -430 {lab=trim_n}
N 4000 -430 4180 -430 {lab=trim_n}
N 4180 -430 4360 -430 {lab=trim_n}
N 4360 -430 4540 -430 {lab=trim_n}
N -20 -360 20 -360 {lab=nbias}
N 20 -360 160 -360 {lab=nbias}
N 160 -360 200 -360 {lab=nbias}
N 200 -360 300 -360 {lab=nbias}
N 300 -360 580 -360 {lab=nbias}
N 580 -360 2880 -360 {lab=nbias}
N 2880 -360 3060 -360 {lab=nbias}
N 3060 -360 3240 -360 {lab=nbias}
N 3240 -360 3420 -360 {lab=nbias}
N 3420 -360 3600 -360 {lab=nbias}
N 3600 -360 3780 -360 {lab=nbias}
N 3780 -360 3960 -360 {lab=nbias}
N 3960 -360 4140 -360 {lab=nbias}
N 4140 -360 4320 -360 {lab=nbias}
N 4320 -360 4500 -360 {lab=nbias}
N 3220 -510 3220 -470 {lab=trim_p}
N 3780 -510 3780 -430 {lab=trim_n}
N 3180 -540 3160 -540 {lab=ncas}
N 3740 -540 3720 -540 {lab=ncas}
N 3120 -870 3120 -850 {lab=lp}
N 3120 -850 3120 -830 {lab=lp}
N 3120 -770 3120 -700 {lab=cp}
N 3080 -900 3080 -950 {lab=cp}
N 3080 -800 3060 -800 {lab=lcas}
N 3360 -870 3360 -850 {lab=lp}
N 3360 -850 3360 -830 {lab=lp}
N 3360 -770 3360 -700 {lab=cp}
N 3320 -900 3320 -950 {lab=cp}
N 3320 -800 3300 -800 {lab=lcas}
N 3660 -870 3660 -850 {lab=ln}
N 3660 -850 3660 -830 {lab=ln}
N 3660 -770 3660 -700 {lab=out}
N 3620 -900 3620 -950 {lab=cp}
N 3620 -800 3600 -800 {lab=lcas}
N 3900 -870 3900 -850 {lab=ln}
N 3900 -850 3900 -830 {lab=ln}
N 3900 -770 3900 -700 {lab=out}
N 3860 -900 3860 -950 {lab=cp}
N 3860 -800 3840 -800 {lab=lcas}
N 3220 -570 3220 -700 {lab=cp}
N 3780 -570 3780 -700 {lab=out}
N 3120 -700 3220 -700 {lab=cp}
N 3220 -700 3360 -700 {lab=cp}
N 3360 -700 3480 -700 {lab=cp}
N 3480 -950 3480 -780 {lab=cp}
N 3480 -780 3480 -700 {lab=cp}
N 3080 -950 3320 -950 {lab=cp}
N 3320 -950 3480 -950 {lab=cp}
N 3480 -950 3620 -950 {lab=cp}
N 3620 -950 3860 -950 {lab=cp}
N 3660 -700 3780 -700 {lab=out}
N 3780 -700 3900 -700 {lab=out}
N 3900 -700 4400 -700 {lab=out}
N 4400 -700 4820 -700 {lab=out}
N 4820 -700 5080 -700 {lab=out}
N 5080 -700 5380 -700 {lab=out}
N 4820 -590 4820 -700 {lab=out}
N 5080 -590 5080 -700 {lab=out}
N 4820 -530 4820 -480 {lab=drive}
N 5080 -530 5080 -480 {lab=drive}
N 4820 -480 5080 -480 {lab=drive}
N 5080 -480 5200 -480 {lab=drive}
N 4780 -560 4760 -560 {lab=CALB}
N 5120 -560 5140 -560 {lab=CAL}
N 5420 -870 5420 -850 {lab=vh}
N 5420 -850 5420 -830 {lab=vh}
N 5380 -900 5360 -900 {lab=CALB}
N 5420 -770 5420 -700 {lab=SIGN}
N 5420 -700 5420 -630 {lab=SIGN}
N 5380 -800 5380 -700 {lab=out}
N 5380 -700 5380 -600 {lab=out}
N 5420 -700 5720 -700 {lab=SIGN}
N 5720 -700 6200 -700 {lab=SIGN}
N 6200 -700 6300 -700 {lab=SIGN}
N 5720 -630 5720 -700 {lab=SIGN}
N 5680 -600 5660 -600 {lab=CALB}
N 5820 -430 5820 -480 {lab=out}
N 5820 -480 6080 -480 {lab=out}
N 6080 -480 6080 -430 {lab=out}
N 5820 -370 5820 -320 {lab=SIGN}
N 5820 -320 6080 -320 {lab=SIGN}
N 6080 -320 6080 -370 {lab=SIGN}
N 6080 -320 6200 -320 {lab=SIGN}
N 6200 -320 6200 -700 {lab=SIGN}
N 5780 -400 5760 -400 {lab=ZERO}
N 6120 -400 6140 -400 {lab=ZEROB}
N 5820 -400 5880 -400 {lab=VSS}
N 6080 -400 6020 -400 {lab=VDD}
N 1420 -930 1420 -1000 {lab=VDD}
N 1820 -930 1820 -1000 {lab=VDD}
N 2220 -930 2220 -1000 {lab=VDD}
N 2620 -930 2620 -1000 {lab=VDD}
N 2920 -250 2920 -160 {lab=VSS}
N 3100 -250 3100 -160 {lab=VSS}
N 3280 -250 3280 -160 {lab=VSS}
N 3460 -250 3460 -160 {lab=VSS}
N 3640 -250 3640 -160 {lab=VSS}
N 3820 -250 3820 -160 {lab=VSS}
N 4000 -250 4000 -160 {lab=VSS}
N 4180 -250 4180 -160 {lab=VSS}
N 4360 -250 4360 -160 {lab=VSS}
N 4540 -250 4540 -160 {lab=VSS}
N 20 -930 20 -1000 {lab=VDD}
N 20 -250 20 -160 {lab=VSS}
N 200 -250 200 -160 {lab=VSS}
N 420 -930 420 -1000 {lab=VDD}
N 420 -490 420 -160 {lab=VSS}
N 620 -930 620 -1000 {lab=VDD}
N 620 -250 620 -160 {lab=VSS}
N 3120 -930 3120 -1000 {lab=VDD}
N 3660 -930 3660 -1000 {lab=VDD}
N 3360 -930 3360 -1000 {lab=VDD}
N 3900 -930 3900 -1000 {lab=VDD}
N 5420 -930 5420 -1000 {lab=VDD}
N 5420 -570 5420 -160 {lab=VSS}
N 5720 -570 5720 -160 {lab=VSS}
N -300 -1000 20 -1000 {lab=VDD}
N 20 -1000 420 -1000 {lab=VDD}
N 420 -1000 620 -1000 {lab=VDD}
N 620 -1000 1420 -1000 {lab=VDD}
N 1420 -1000 1820 -1000 {lab=VDD}
N 1820 -1000 2220 -1000 {lab=VDD}
N 2220 -1000 2620 -1000 {lab=VDD}
N 2620 -1000 3120 -1000 {lab=VDD}
N 3120 -1000 3360 -1000 {lab=VDD}
N 3360 -1000 3660 -1000 {lab=VDD}
N 3660 -1000 3900 -1000 {lab=VDD}
N 3900 -1000 5420 -1000 {lab=VDD}
N -300 -160 20 -160 {lab=VSS}
N 20 -160 200 -160 {lab=VSS}
N 200 -160 420 -160 {lab=VSS}
N 420 -160 620 -160 {lab=VSS}
N 620 -160 2920 -160 {lab=VSS}
N 2920 -160 3100 -160 {lab=VSS}
N 3100 -160 3280 -160 {lab=VSS}
N 3280 -160 3460 -160 {lab=VSS}
N 3460 -160 3640 -160 {lab=VSS}
N 3640 -160 3820 -160 {lab=VSS}
N 3820 -160 4000 -160 {lab=VSS}
N 4000 -160 4180 -160 {lab=VSS}
N 4180 -160 4360 -160 {lab=VSS}
N 4360 -160 4540 -160 {lab=VSS}
N 4540 -160 5420 -160 {lab=VSS}
N 5420 -160 5720 -160 {lab=VSS}
N 1420 -900 1480 -900 {lab=VDD}
N 1420 -800 1480 -800 {lab=VDD}
N 1820 -900 1880 -900 {lab=VDD}
N 1820 -800 1880 -800 {lab=VDD}
N 2220 -900 2280 -900 {lab=VDD}
N 2220 -800 2280 -800 {lab=VDD}
N 2620 -900 2680 -900 {lab=VDD}
N 2620 -800 2680 -800 {lab=VDD}
N 1120 -640 1180 -640 {lab=VSS}
N 820 -640 880 -640 {lab=VSS}
N 2920 -280 2980 -280 {lab=VSS}
N 3100 -280 3160 -280 {lab=VSS}
N 3280 -280 3340 -280 {lab=VSS}
N 3460 -280 3520 -280 {lab=VSS}
N 3640 -280 3700 -280 {lab=VSS}
N 3820 -280 3880 -280 {lab=VSS}
N 4000 -280 4060 -280 {lab=VSS}
N 4180 -280 4240 -280 {lab=VSS}
N 4360 -280 4420 -280 {lab=VSS}
N 4540 -280 4600 -280 {lab=VSS}
N 20 -900 80 -900 {lab=VDD}
N 20 -800 80 -800 {lab=VDD}
N 20 -280 80 -280 {lab=VSS}
N 200 -280 260 -280 {lab=VSS}
N 420 -900 480 -900 {lab=VDD}
N 420 -800 480 -800 {lab=VDD}
N 420 -520 480 -520 {lab=VSS}
N 620 -900 680 -900 {lab=VDD}
N 620 -280 680 -280 {lab=VSS}
N 3220 -540 3280 -540 {lab=VSS}
N 3780 -540 3840 -540 {lab=VSS}
N 3120 -900 3180 -900 {lab=VDD}
N 3120 -800 3180 -800 {lab=VDD}
N 3660 -900 3720 -900 {lab=VDD}
N 3660 -800 3720 -800 {lab=VDD}
N 3360 -900 3420 -900 {lab=VDD}
N 3360 -800 3420 -800 {lab=VDD}
N 3900 -900 3960 -900 {lab=VDD}
N 3900 -800 3960 -800 {lab=VDD}
N 4820 -560 4880 -560 {lab=VSS}
N 5080 -560 5020 -560 {lab=VDD}
N 5420 -900 5480 -900 {lab=VDD}
N 5420 -800 5480 -800 {lab=VDD}
N 5420 -600 5480 -600 {lab=VSS}
N 5720 -600 5780 -600 {lab=VSS}
N -300 -950 -20 -950 {lab=pg_ptat}
N -20 -950 380 -950 {lab=pg_ptat}
N 380 -950 1380 -950 {lab=pg_ptat}
N 1380 -950 1780 -950 {lab=pg_ptat}
N 1780 -950 2180 -950 {lab=pg_ptat}
N 2180 -950 2580 -950 {lab=pg_ptat}
N -20 -900 -20 -950 {lab=pg_ptat}
N 380 -900 380 -950 {lab=pg_ptat}
N 1380 -900 1380 -950 {lab=pg_ptat}
N 1780 -900 1780 -950 {lab=pg_ptat}
N 2180 -900 2180 -950 {lab=pg_ptat}
N 2580 -900 2580 -950 {lab=pg_ptat}
N -300 -862 -20 -862 {lab=pcas}
N -20 -862 380 -862 {lab=pcas}
N 380 -862 1380 -862 {lab=pcas}
N 1380 -862 1780 -862 {lab=pcas}
N 1780 -862 2180 -862 {lab=pcas}
N 2180 -862 2580 -862 {lab=pcas}
N -20 -800 -20 -862 {lab=pcas}
N 380 -800 380 -862 {lab=pcas}
N 1380 -800 1380 -862 {lab=pcas}
N 1780 -800 1780 -862 {lab=pcas}
N 2180 -800 2180 -862 {lab=pcas}
N 2580 -800 2580 -862 {lab=pcas}
