v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUMMING MIRROR AND TRIM REPLICA} -300 -1220 0 0 0.4 0.4 {}
T {SUMMING CASCODES} -60 -1120 0 0 0.25 0.25 {}
T {TRIM REPLICA CASCODES} 940 -1120 0 0 0.25 0.25 {}
T {WIRE LOAD ESTIMATES} 1900 -1120 0 0 0.25 0.25 {}
T {K2 has its own node and a long cascode. On a shared L=1 cascode the node rose with VDD by DIBL} -60 -1090 0 0 0.25 0.25 {}
T {while the pg_nl diode did not, and the units, near triode at ss -40 C, turned that into a K2 error.} -60 -1070 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -1020 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -500 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -800 0 0 {name=p6 lab=pcas}
C {devices/iopin.sym} 700 -680 0 1 {name=p7 lab=VREF}
C {devices/iopin.sym} 1700 -680 0 1 {name=p8 lab=iref}
C {devices/iopin.sym} 20 -870 1 0 {name=p9 lab=sumtop}
C {devices/iopin.sym} 420 -870 1 0 {name=p10 lab=sumnl}
C {devices/iopin.sym} 1020 -870 1 0 {name=p11 lab=reptop}
C {devices/iopin.sym} 1420 -870 1 0 {name=p12 lab=repnl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -750 0 0 {name=M4
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -750 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -750 0 0 {name=M6
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -750 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -750 0 0 {name=M5
L=4
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_wire.sym} 420 -825 1 0 {name=l5 sig_type=std_logic lab=sumnl}
C {devices/lab_pin.sym} 480 -750 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 120 -830 0 0 {name=l8 sig_type=std_logic lab=sumtop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -750 0 0 {name=M10
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -750 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -750 0 0 {name=M12
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -750 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -750 0 0 {name=M11
L=4
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_wire.sym} 1420 -825 1 0 {name=l13 sig_type=std_logic lab=repnl}
C {devices/lab_pin.sym} 1480 -750 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1120 -830 0 0 {name=l16 sig_type=std_logic lab=reptop}
T {The copy units of K1, K2 and K3 and their replicas sit in eurvane_mirror and drive sumtop, sumnl, reptop and repnl} -60 -1040 0 0 0.25 0.25 {}
T {M4 and M6 are unit cascodes, DIBL like the K1 and K3 references} -40 -620 0 0 0.25 0.25 {}
T {M5 has the W/L of a unit cascode, L=4 for little DIBL} -40 -600 0 0 0.25 0.25 {}
T {cascodes match their sum cascodes} 960 -620 0 0 0.25 0.25 {}
C {devices/capa.sym} 1940 -700 0 0 {name=Cw1
m=1
value=20f}
C {devices/lab_pin.sym} 1920 -750 0 0 {name=l17 sig_type=std_logic lab=sumtop}
C {devices/capa.sym} 2060 -700 0 0 {name=Cw2
m=1
value=20f}
C {devices/lab_pin.sym} 2040 -750 0 0 {name=l18 sig_type=std_logic lab=reptop}
C {devices/capa.sym} 2180 -700 0 0 {name=Cw3
m=1
value=50f}
C {devices/lab_pin.sym} 2160 -750 0 0 {name=l19 sig_type=std_logic lab=VREF}
C {devices/capa.sym} 2300 -700 0 0 {name=Cw4
m=1
value=10f}
C {devices/lab_pin.sym} 2280 -750 0 0 {name=l20 sig_type=std_logic lab=sumnl}
C {devices/capa.sym} 2420 -700 0 0 {name=Cw5
m=1
value=10f}
C {devices/lab_pin.sym} 2400 -750 0 0 {name=l21 sig_type=std_logic lab=repnl}
N -20 -750 -20 -800 {lab=pcas}
N 20 -720 20 -680 {lab=VREF}
N 20 -870 20 -830 {lab=sumtop}
N 20 -830 20 -780 {lab=sumtop}
N 20 -750 80 -750 {lab=VDD}
N 180 -750 180 -800 {lab=pcas}
N 220 -720 220 -680 {lab=VREF}
N 220 -830 220 -780 {lab=sumtop}
N 220 -750 280 -750 {lab=VDD}
N 380 -750 380 -800 {lab=pcas}
N 420 -720 420 -680 {lab=VREF}
N 420 -870 420 -825 {lab=sumnl}
N 420 -825 420 -780 {lab=sumnl}
N 420 -750 480 -750 {lab=VDD}
N 20 -830 120 -830 {lab=sumtop}
N 120 -830 220 -830 {lab=sumtop}
N 20 -680 220 -680 {lab=VREF}
N 220 -680 420 -680 {lab=VREF}
N 420 -680 700 -680 {lab=VREF}
N 980 -750 980 -800 {lab=pcas}
N 1020 -720 1020 -680 {lab=iref}
N 1020 -870 1020 -830 {lab=reptop}
N 1020 -830 1020 -780 {lab=reptop}
N 1020 -750 1080 -750 {lab=VDD}
N 1180 -750 1180 -800 {lab=pcas}
N 1220 -720 1220 -680 {lab=iref}
N 1220 -830 1220 -780 {lab=reptop}
N 1220 -750 1280 -750 {lab=VDD}
N 1380 -750 1380 -800 {lab=pcas}
N 1420 -720 1420 -680 {lab=iref}
N 1420 -870 1420 -825 {lab=repnl}
N 1420 -825 1420 -780 {lab=repnl}
N 1420 -750 1480 -750 {lab=VDD}
N 1020 -830 1120 -830 {lab=reptop}
N 1120 -830 1220 -830 {lab=reptop}
N 1020 -680 1220 -680 {lab=iref}
N 1220 -680 1420 -680 {lab=iref}
N 1420 -680 1700 -680 {lab=iref}
N -300 -800 -20 -800 {lab=pcas}
N -20 -800 180 -800 {lab=pcas}
N 180 -800 380 -800 {lab=pcas}
N 380 -800 980 -800 {lab=pcas}
N 980 -800 1180 -800 {lab=pcas}
N 1180 -800 1380 -800 {lab=pcas}
N 1940 -730 1940 -750 {lab=sumtop}
N 1940 -750 1920 -750 {lab=sumtop}
N 1940 -670 1940 -500 {lab=VSS}
N 2060 -730 2060 -750 {lab=reptop}
N 2060 -750 2040 -750 {lab=reptop}
N 2060 -670 2060 -500 {lab=VSS}
N 2180 -730 2180 -750 {lab=VREF}
N 2180 -750 2160 -750 {lab=VREF}
N 2180 -670 2180 -500 {lab=VSS}
N 2300 -730 2300 -750 {lab=sumnl}
N 2300 -750 2280 -750 {lab=sumnl}
N 2300 -670 2300 -500 {lab=VSS}
N 2420 -730 2420 -750 {lab=repnl}
N 2420 -750 2400 -750 {lab=repnl}
N 2420 -670 2420 -500 {lab=VSS}
N -300 -500 1940 -500 {lab=VSS}
N 1940 -500 2060 -500 {lab=VSS}
N 2060 -500 2180 -500 {lab=VSS}
N 2180 -500 2300 -500 {lab=VSS}
N 2300 -500 2420 -500 {lab=VSS}
