v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT START-UP} -300 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -620 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} 900 -560 0 1 {name=p2 lab=pg_ptat}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=sense}
C {devices/opin.sym} 900 -400 0 1 {name=p4 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MSD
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
T {sense diode, 0.74 V at 1 uA} -200 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MU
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
T {gate on the sense diode: 20 nA idle} 440 -530 0 0 0.25 0.25 {}
T {at tt, 0.2 uA at ff 125 C} 440 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MSK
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
T {2 uA against the pull-up} 240 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MK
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
T {pulls C1 and gates low in under 1 us} 560 -230 0 0 0.25 0.25 {}
C {devices/capa.sym} 160 -300 0 0 {name=Cw2
m=1
value=5f}
C {devices/capa.sym} 760 -300 0 0 {name=Cw1
m=1
value=5f}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Cw1 and Cw2 are wire load estimates} 60 -140 0 0 0.25 0.25 {}
N -300 -400 -60 -400 {lab=sense}
N -60 -400 20 -400 {lab=sense}
N 20 -400 160 -400 {lab=sense}
N 160 -400 280 -400 {lab=sense}
N -20 -300 -60 -300 {lab=sense}
N -60 -300 -60 -400 {lab=sense}
N 20 -330 20 -400 {lab=sense}
N 160 -330 160 -400 {lab=sense}
N 280 -500 280 -400 {lab=sense}
N 280 -400 280 -300 {lab=sense}
N 320 -470 320 -400 {lab=kick}
N 320 -400 320 -330 {lab=kick}
N 320 -400 500 -400 {lab=kick}
N 500 -400 760 -400 {lab=kick}
N 760 -400 900 -400 {lab=kick}
N 500 -400 500 -300 {lab=kick}
N 500 -300 580 -300 {lab=kick}
N 760 -330 760 -400 {lab=kick}
N 620 -330 620 -560 {lab=pg_ptat}
N 620 -560 900 -560 {lab=pg_ptat}
N 20 -300 80 -300 {lab=VSS}
N 320 -500 380 -500 {lab=VDD}
N 320 -300 380 -300 {lab=VSS}
N 620 -300 680 -300 {lab=VSS}
N 320 -530 320 -620 {lab=VDD}
N -300 -620 320 -620 {lab=VDD}
N 20 -270 20 -160 {lab=VSS}
N 320 -270 320 -160 {lab=VSS}
N 620 -270 620 -160 {lab=VSS}
N 760 -270 760 -160 {lab=VSS}
N 160 -270 160 -160 {lab=VSS}
N -300 -160 20 -160 {lab=VSS}
N 20 -160 160 -160 {lab=VSS}
N 160 -160 320 -160 {lab=VSS}
N 320 -160 620 -160 {lab=VSS}
N 620 -160 760 -160 {lab=VSS}
