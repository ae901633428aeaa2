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
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=sense}
C {devices/lab_pin.sym} -400 120 0 0 {name=l4 sig_type=std_logic lab=sense}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=kick}
C {devices/lab_pin.sym} -400 160 0 0 {name=l5 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MK
W=1
L=1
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
C {devices/lab_pin.sym} 220 70 0 0 {name=l6 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 220 130 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {pulls C1 and gates low in under 1 us} 140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MU
W=0.55
L=20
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
C {devices/lab_pin.sym} 640 130 0 0 {name=l10 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 600 100 0 0 {name=l11 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 640 70 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 100 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {gate on the sense diode: 20 nA idle at tt, 0.2 uA at ff 125 C} 560 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MSD
W=1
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
C {devices/lab_pin.sym} 1060 70 0 0 {name=l14 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l15 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {sense diode, 0.74 V at 1 uA} 980 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=MSK
W=4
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
C {devices/lab_pin.sym} 1480 70 0 0 {name=l18 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l19 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {2 uA against the pull-up} 1400 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 100 0 0 {name=Cw1
m=1
value=5f}
C {devices/lab_pin.sym} 1880 70 0 0 {name=l22 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1880 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {wire load estimate} 1820 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 100 0 0 {name=Cw2
m=1
value=5f}
C {devices/lab_pin.sym} 2300 70 0 0 {name=l24 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2300 130 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {wire load estimate} 2240 170 0 0 0.2 0.2 {}
