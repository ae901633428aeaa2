v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUMMING MIRROR AND TRIM REPLICA} -300 -1220 0 0 0.4 0.4 {}
T {SUMMING COPIES} -60 -1120 0 0 0.25 0.25 {}
T {TRIM REPLICA} 940 -1120 0 0 0.25 0.25 {}
T {WIRE LOAD ESTIMATES} 1900 -1120 0 0 0.25 0.25 {}
T {K2 has its own node and a long cascode. On a shared L=1 cascode the node rose with VDD by DIBL} -60 -1090 0 0 0.25 0.25 {}
T {while the pg_nl diode did not, and the units, near triode at ss -40 C, turned that into a K2 error.} -60 -1070 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -1020 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -500 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -940 0 0 {name=p3 lab=pg_ptat}
C {devices/iopin.sym} -300 -960 0 0 {name=p4 lab=pg_ctat}
C {devices/iopin.sym} -300 -980 0 0 {name=p5 lab=pg_nl}
C {devices/iopin.sym} -300 -800 0 0 {name=p6 lab=pcas}
C {devices/iopin.sym} 700 -680 0 1 {name=p7 lab=VREF}
C {devices/iopin.sym} 1700 -680 0 1 {name=p8 lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=M1
L=20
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
C {devices/lab_pin.sym} 80 -900 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -750 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -900 0 0 {name=M3
L=20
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
C {devices/lab_pin.sym} 280 -900 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -750 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=M2
L=20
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
C {devices/lab_pin.sym} 480 -900 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -750 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 120 -830 0 0 {name=l8 sig_type=std_logic lab=sumtop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=M7
L=20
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
C {devices/lab_pin.sym} 1080 -900 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -750 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -900 0 0 {name=M9
L=20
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
C {devices/lab_pin.sym} 1280 -900 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -750 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -900 0 0 {name=M8
L=20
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
C {devices/lab_pin.sym} 1480 -900 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -750 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1120 -830 0 0 {name=l16 sig_type=std_logic lab=reptop}
T {K1 = 1 unit (M1), K3 = 1 unit (M3), K2 = 1 unit (M2)} -60 -1040 0 0 0.25 0.25 {}
T {M4 and M6 are unit cascodes, DIBL like the K1 and K3 references} -40 -620 0 0 0.25 0.25 {}
T {M5 has the W/L of a unit cascode, L=4 for little DIBL} -40 -600 0 0 0.25 0.25 {}
T {replica of K1 K2 K3, one unit each} 960 -1040 0 0 0.25 0.25 {}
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
N -20 -900 -20 -960 {lab=pg_ctat}
N -20 -750 -20 -800 {lab=pcas}
N 20 -930 20 -1020 {lab=VDD}
N 20 -720 20 -680 {lab=VREF}
N 20 -870 20 -830 {lab=sumtop}
N 20 -830 20 -780 {lab=sumtop}
N 20 -900 80 -900 {lab=VDD}
N 20 -750 80 -750 {lab=VDD}
N 180 -900 180 -940 {lab=pg_ptat}
N 180 -750 180 -800 {lab=pcas}
N 220 -930 220 -1020 {lab=VDD}
N 220 -720 220 -680 {lab=VREF}
N 220 -870 220 -830 {lab=sumtop}
N 220 -830 220 -780 {lab=sumtop}
N 220 -900 280 -900 {lab=VDD}
N 220 -750 280 -750 {lab=VDD}
N 380 -900 380 -980 {lab=pg_nl}
N 380 -750 380 -800 {lab=pcas}
N 420 -930 420 -1020 {lab=VDD}
N 420 -720 420 -680 {lab=VREF}
N 420 -870 420 -825 {lab=sumnl}
N 420 -825 420 -780 {lab=sumnl}
N 420 -900 480 -900 {lab=VDD}
N 420 -750 480 -750 {lab=VDD}
N 20 -830 120 -830 {lab=sumtop}
N 120 -830 220 -830 {lab=sumtop}
N 20 -680 220 -680 {lab=VREF}
N 220 -680 420 -680 {lab=VREF}
N 420 -680 700 -680 {lab=VREF}
N 980 -900 980 -960 {lab=pg_ctat}
N 980 -750 980 -800 {lab=pcas}
N 1020 -930 1020 -1020 {lab=VDD}
N 1020 -720 1020 -680 {lab=iref}
N 1020 -870 1020 -830 {lab=reptop}
N 1020 -830 1020 -780 {lab=reptop}
N 1020 -900 1080 -900 {lab=VDD}
N 1020 -750 1080 -750 {lab=VDD}
N 1180 -900 1180 -940 {lab=pg_ptat}
N 1180 -750 1180 -800 {lab=pcas}
N 1220 -930 1220 -1020 {lab=VDD}
N 1220 -720 1220 -680 {lab=iref}
N 1220 -870 1220 -830 {lab=reptop}
N 1220 -830 1220 -780 {lab=reptop}
N 1220 -900 1280 -900 {lab=VDD}
N 1220 -750 1280 -750 {lab=VDD}
N 1380 -900 1380 -980 {lab=pg_nl}
N 1380 -750 1380 -800 {lab=pcas}
N 1420 -930 1420 -1020 {lab=VDD}
N 1420 -720 1420 -680 {lab=iref}
N 1420 -870 1420 -825 {lab=repnl}
N 1420 -825 1420 -780 {lab=repnl}
N 1420 -900 1480 -900 {lab=VDD}
N 1420 -750 1480 -750 {lab=VDD}
N 1020 -830 1120 -830 {lab=reptop}
N 1120 -830 1220 -830 {lab=reptop}
N 1020 -680 1220 -680 {lab=iref}
N 1220 -680 1420 -680 {lab=iref}
N 1420 -680 1700 -680 {lab=iref}
N -300 -940 180 -940 {lab=pg_ptat}
N 180 -940 1180 -940 {lab=pg_ptat}
N -300 -960 -20 -960 {lab=pg_ctat}
N -20 -960 980 -960 {lab=pg_ctat}
N -300 -980 380 -980 {lab=pg_nl}
N 380 -980 1380 -980 {lab=pg_nl}
N -300 -800 -20 -800 {lab=pcas}
N -20 -800 180 -800 {lab=pcas}
N 180 -800 380 -800 {lab=pcas}
N 380 -800 980 -800 {lab=pcas}
N 980 -800 1180 -800 {lab=pcas}
N 1180 -800 1380 -800 {lab=pcas}
N -300 -1020 20 -1020 {lab=VDD}
N 20 -1020 220 -1020 {lab=VDD}
N 220 -1020 420 -1020 {lab=VDD}
N 420 -1020 1020 -1020 {lab=VDD}
N 1020 -1020 1220 -1020 {lab=VDD}
N 1220 -1020 1420 -1020 {lab=VDD}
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
