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
T {R4 (61 UNITS) of res_high_po W=1 L=20, the same unit as R1, R2 and R3, in rows of 13} -300 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -280 0 0 {name=R4_1
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 -280 2 0 {name=R4_2
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 -280 0 0 {name=R4_3
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 -280 2 0 {name=R4_4
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 -280 0 0 {name=R4_5
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -280 2 0 {name=R4_6
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 -280 0 0 {name=R4_7
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 -280 2 0 {name=R4_8
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 -280 0 0 {name=R4_9
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 -280 2 0 {name=R4_10
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -280 0 0 {name=R4_11
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 -280 2 0 {name=R4_12
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 -280 0 0 {name=R4_13
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -60 2 0 {name=R4_14
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 -60 0 0 {name=R4_15
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 -60 2 0 {name=R4_16
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 -60 0 0 {name=R4_17
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 -60 2 0 {name=R4_18
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -60 0 0 {name=R4_19
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 -60 2 0 {name=R4_20
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 -60 0 0 {name=R4_21
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 -60 2 0 {name=R4_22
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 -60 0 0 {name=R4_23
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -60 2 0 {name=R4_24
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 -60 0 0 {name=R4_25
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 -60 2 0 {name=R4_26
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R4_27
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 160 2 0 {name=R4_28
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 160 0 0 {name=R4_29
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 160 2 0 {name=R4_30
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 160 0 0 {name=R4_31
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 160 2 0 {name=R4_32
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 160 0 0 {name=R4_33
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 160 2 0 {name=R4_34
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 160 0 0 {name=R4_35
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 160 2 0 {name=R4_36
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=R4_37
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 160 2 0 {name=R4_38
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 160 0 0 {name=R4_39
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 380 2 0 {name=R4_40
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 380 0 0 {name=R4_41
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 380 2 0 {name=R4_42
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 380 0 0 {name=R4_43
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 380 2 0 {name=R4_44
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 380 0 0 {name=R4_45
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 380 2 0 {name=R4_46
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 380 0 0 {name=R4_47
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 380 2 0 {name=R4_48
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 380 0 0 {name=R4_49
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 380 2 0 {name=R4_50
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 380 0 0 {name=R4_51
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 380 2 0 {name=R4_52
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R4_53
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 600 2 0 {name=R4_54
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 600 0 0 {name=R4_55
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 600 2 0 {name=R4_56
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 600 0 0 {name=R4_57
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 600 2 0 {name=R4_58
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 600 0 0 {name=R4_59
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 600 2 0 {name=R4_60
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 600 0 0 {name=R4_61
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 70 -250 2 0 {name=l22 sig_type=std_logic lab=r4n1}
C {devices/lab_wire.sym} 210 -310 0 0 {name=l23 sig_type=std_logic lab=r4n2}
C {devices/lab_wire.sym} 350 -250 2 0 {name=l24 sig_type=std_logic lab=r4n3}
C {devices/lab_wire.sym} 490 -310 0 0 {name=l25 sig_type=std_logic lab=r4n4}
C {devices/lab_wire.sym} 630 -250 2 0 {name=l26 sig_type=std_logic lab=r4n5}
C {devices/lab_wire.sym} 770 -310 0 0 {name=l27 sig_type=std_logic lab=r4n6}
C {devices/lab_wire.sym} 910 -250 2 0 {name=l28 sig_type=std_logic lab=r4n7}
C {devices/lab_wire.sym} 1050 -310 0 0 {name=l29 sig_type=std_logic lab=r4n8}
C {devices/lab_wire.sym} 1190 -250 2 0 {name=l30 sig_type=std_logic lab=r4n9}
C {devices/lab_wire.sym} 1330 -310 0 0 {name=l31 sig_type=std_logic lab=r4n10}
C {devices/lab_wire.sym} 1470 -250 2 0 {name=l32 sig_type=std_logic lab=r4n11}
C {devices/lab_wire.sym} 1610 -310 0 0 {name=l33 sig_type=std_logic lab=r4n12}
C {devices/lab_pin.sym} 1740 -250 0 1 {name=l34 sig_type=std_logic lab=r4n13}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l35 sig_type=std_logic lab=r4n13}
C {devices/lab_wire.sym} 70 -90 0 0 {name=l36 sig_type=std_logic lab=r4n14}
C {devices/lab_wire.sym} 210 -30 2 0 {name=l37 sig_type=std_logic lab=r4n15}
C {devices/lab_wire.sym} 350 -90 0 0 {name=l38 sig_type=std_logic lab=r4n16}
C {devices/lab_wire.sym} 490 -30 2 0 {name=l39 sig_type=std_logic lab=r4n17}
C {devices/lab_wire.sym} 630 -90 0 0 {name=l40 sig_type=std_logic lab=r4n18}
C {devices/lab_wire.sym} 770 -30 2 0 {name=l41 sig_type=std_logic lab=r4n19}
C {devices/lab_wire.sym} 910 -90 0 0 {name=l42 sig_type=std_logic lab=r4n20}
C {devices/lab_wire.sym} 1050 -30 2 0 {name=l43 sig_type=std_logic lab=r4n21}
C {devices/lab_wire.sym} 1190 -90 0 0 {name=l44 sig_type=std_logic lab=r4n22}
C {devices/lab_wire.sym} 1330 -30 2 0 {name=l45 sig_type=std_logic lab=r4n23}
C {devices/lab_wire.sym} 1470 -90 0 0 {name=l46 sig_type=std_logic lab=r4n24}
C {devices/lab_wire.sym} 1610 -30 2 0 {name=l47 sig_type=std_logic lab=r4n25}
C {devices/lab_pin.sym} 1740 -90 0 1 {name=l48 sig_type=std_logic lab=r4n26}
C {devices/lab_pin.sym} -60 130 0 0 {name=l49 sig_type=std_logic lab=r4n26}
C {devices/lab_wire.sym} 70 190 2 0 {name=l50 sig_type=std_logic lab=r4n27}
C {devices/lab_wire.sym} 210 130 0 0 {name=l51 sig_type=std_logic lab=r4n28}
C {devices/lab_wire.sym} 350 190 2 0 {name=l52 sig_type=std_logic lab=r4n29}
C {devices/lab_wire.sym} 490 130 0 0 {name=l53 sig_type=std_logic lab=r4n30}
C {devices/lab_wire.sym} 630 190 2 0 {name=l54 sig_type=std_logic lab=r4n31}
C {devices/lab_wire.sym} 770 130 0 0 {name=l55 sig_type=std_logic lab=r4n32}
C {devices/lab_wire.sym} 910 190 2 0 {name=l56 sig_type=std_logic lab=r4n33}
C {devices/lab_wire.sym} 1050 130 0 0 {name=l57 sig_type=std_logic lab=r4n34}
C {devices/lab_wire.sym} 1190 190 2 0 {name=l58 sig_type=std_logic lab=r4n35}
C {devices/lab_wire.sym} 1330 130 0 0 {name=l59 sig_type=std_logic lab=r4n36}
C {devices/lab_wire.sym} 1470 190 2 0 {name=l60 sig_type=std_logic lab=r4n37}
C {devices/lab_wire.sym} 1610 130 0 0 {name=l61 sig_type=std_logic lab=r4n38}
C {devices/lab_pin.sym} 1740 190 0 1 {name=l62 sig_type=std_logic lab=r4n39}
C {devices/lab_pin.sym} -60 410 0 0 {name=l63 sig_type=std_logic lab=r4n39}
C {devices/lab_wire.sym} 70 350 0 0 {name=l64 sig_type=std_logic lab=r4n40}
C {devices/lab_wire.sym} 210 410 2 0 {name=l65 sig_type=std_logic lab=r4n41}
C {devices/lab_wire.sym} 350 350 0 0 {name=l66 sig_type=std_logic lab=r4n42}
C {devices/lab_wire.sym} 490 410 2 0 {name=l67 sig_type=std_logic lab=r4n43}
C {devices/lab_wire.sym} 630 350 0 0 {name=l68 sig_type=std_logic lab=r4n44}
C {devices/lab_wire.sym} 770 410 2 0 {name=l69 sig_type=std_logic lab=r4n45}
C {devices/lab_wire.sym} 910 350 0 0 {name=l70 sig_type=std_logic lab=r4n46}
C {devices/lab_wire.sym} 1050 410 2 0 {name=l71 sig_type=std_logic lab=r4n47}
C {devices/lab_wire.sym} 1190 350 0 0 {name=l72 sig_type=std_logic lab=r4n48}
C {devices/lab_wire.sym} 1330 410 2 0 {name=l73 sig_type=std_logic lab=r4n49}
C {devices/lab_wire.sym} 1470 350 0 0 {name=l74 sig_type=std_logic lab=r4n50}
C {devices/lab_wire.sym} 1610 410 2 0 {name=l75 sig_type=std_logic lab=r4n51}
C {devices/lab_pin.sym} 1740 350 0 1 {name=l76 sig_type=std_logic lab=r4n52}
C {devices/lab_pin.sym} -60 570 0 0 {name=l77 sig_type=std_logic lab=r4n52}
C {devices/lab_wire.sym} 70 630 2 0 {name=l78 sig_type=std_logic lab=r4n53}
C {devices/lab_wire.sym} 210 570 0 0 {name=l79 sig_type=std_logic lab=r4n54}
C {devices/lab_wire.sym} 350 630 2 0 {name=l80 sig_type=std_logic lab=r4n55}
C {devices/lab_wire.sym} 490 570 0 0 {name=l81 sig_type=std_logic lab=r4n56}
C {devices/lab_wire.sym} 630 630 2 0 {name=l82 sig_type=std_logic lab=r4n57}
C {devices/lab_wire.sym} 770 570 0 0 {name=l83 sig_type=std_logic lab=r4n58}
C {devices/lab_wire.sym} 910 630 2 0 {name=l84 sig_type=std_logic lab=r4n59}
C {devices/lab_wire.sym} 1050 570 0 0 {name=l85 sig_type=std_logic lab=r4n60}
C {devices/lab_pin.sym} -60 -310 0 0 {name=l86 sig_type=std_logic lab=VREF}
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
N -20 -280 -30 -280 {lab=VSS}
N -30 -280 -30 -190 {lab=VSS}
N 160 -280 170 -280 {lab=VSS}
N 170 -280 170 -190 {lab=VSS}
N 260 -280 250 -280 {lab=VSS}
N 250 -280 250 -190 {lab=VSS}
N 440 -280 450 -280 {lab=VSS}
N 450 -280 450 -190 {lab=VSS}
N 540 -280 530 -280 {lab=VSS}
N 530 -280 530 -190 {lab=VSS}
N 720 -280 730 -280 {lab=VSS}
N 730 -280 730 -190 {lab=VSS}
N 820 -280 810 -280 {lab=VSS}
N 810 -280 810 -190 {lab=VSS}
N 1000 -280 1010 -280 {lab=VSS}
N 1010 -280 1010 -190 {lab=VSS}
N 1100 -280 1090 -280 {lab=VSS}
N 1090 -280 1090 -190 {lab=VSS}
N 1280 -280 1290 -280 {lab=VSS}
N 1290 -280 1290 -190 {lab=VSS}
N 1380 -280 1370 -280 {lab=VSS}
N 1370 -280 1370 -190 {lab=VSS}
N 1560 -280 1570 -280 {lab=VSS}
N 1570 -280 1570 -190 {lab=VSS}
N 1660 -280 1650 -280 {lab=VSS}
N 1650 -280 1650 -190 {lab=VSS}
N 20 -60 30 -60 {lab=VSS}
N 30 -60 30 30 {lab=VSS}
N 120 -60 110 -60 {lab=VSS}
N 110 -60 110 30 {lab=VSS}
N 300 -60 310 -60 {lab=VSS}
N 310 -60 310 30 {lab=VSS}
N 400 -60 390 -60 {lab=VSS}
N 390 -60 390 30 {lab=VSS}
N 580 -60 590 -60 {lab=VSS}
N 590 -60 590 30 {lab=VSS}
N 680 -60 670 -60 {lab=VSS}
N 670 -60 670 30 {lab=VSS}
N 860 -60 870 -60 {lab=VSS}
N 870 -60 870 30 {lab=VSS}
N 960 -60 950 -60 {lab=VSS}
N 950 -60 950 30 {lab=VSS}
N 1140 -60 1150 -60 {lab=VSS}
N 1150 -60 1150 30 {lab=VSS}
N 1240 -60 1230 -60 {lab=VSS}
N 1230 -60 1230 30 {lab=VSS}
N 1420 -60 1430 -60 {lab=VSS}
N 1430 -60 1430 30 {lab=VSS}
N 1520 -60 1510 -60 {lab=VSS}
N 1510 -60 1510 30 {lab=VSS}
N 1700 -60 1710 -60 {lab=VSS}
N 1710 -60 1710 30 {lab=VSS}
N -20 160 -30 160 {lab=VSS}
N -30 160 -30 250 {lab=VSS}
N 160 160 170 160 {lab=VSS}
N 170 160 170 250 {lab=VSS}
N 260 160 250 160 {lab=VSS}
N 250 160 250 250 {lab=VSS}
N 440 160 450 160 {lab=VSS}
N 450 160 450 250 {lab=VSS}
N 540 160 530 160 {lab=VSS}
N 530 160 530 250 {lab=VSS}
N 720 160 730 160 {lab=VSS}
N 730 160 730 250 {lab=VSS}
N 820 160 810 160 {lab=VSS}
N 810 160 810 250 {lab=VSS}
N 1000 160 1010 160 {lab=VSS}
N 1010 160 1010 250 {lab=VSS}
N 1100 160 1090 160 {lab=VSS}
N 1090 160 1090 250 {lab=VSS}
N 1280 160 1290 160 {lab=VSS}
N 1290 160 1290 250 {lab=VSS}
N 1380 160 1370 160 {lab=VSS}
N 1370 160 1370 250 {lab=VSS}
N 1560 160 1570 160 {lab=VSS}
N 1570 160 1570 250 {lab=VSS}
N 1660 160 1650 160 {lab=VSS}
N 1650 160 1650 250 {lab=VSS}
N 20 380 30 380 {lab=VSS}
N 30 380 30 470 {lab=VSS}
N 120 380 110 380 {lab=VSS}
N 110 380 110 470 {lab=VSS}
N 300 380 310 380 {lab=VSS}
N 310 380 310 470 {lab=VSS}
N 400 380 390 380 {lab=VSS}
N 390 380 390 470 {lab=VSS}
N 580 380 590 380 {lab=VSS}
N 590 380 590 470 {lab=VSS}
N 680 380 670 380 {lab=VSS}
N 670 380 670 470 {lab=VSS}
N 860 380 870 380 {lab=VSS}
N 870 380 870 470 {lab=VSS}
N 960 380 950 380 {lab=VSS}
N 950 380 950 470 {lab=VSS}
N 1140 380 1150 380 {lab=VSS}
N 1150 380 1150 470 {lab=VSS}
N 1240 380 1230 380 {lab=VSS}
N 1230 380 1230 470 {lab=VSS}
N 1420 380 1430 380 {lab=VSS}
N 1430 380 1430 470 {lab=VSS}
N 1520 380 1510 380 {lab=VSS}
N 1510 380 1510 470 {lab=VSS}
N 1700 380 1710 380 {lab=VSS}
N 1710 380 1710 470 {lab=VSS}
N -20 600 -30 600 {lab=VSS}
N -30 600 -30 690 {lab=VSS}
N 160 600 170 600 {lab=VSS}
N 170 600 170 690 {lab=VSS}
N 260 600 250 600 {lab=VSS}
N 250 600 250 690 {lab=VSS}
N 440 600 450 600 {lab=VSS}
N 450 600 450 690 {lab=VSS}
N 540 600 530 600 {lab=VSS}
N 530 600 530 690 {lab=VSS}
N 720 600 730 600 {lab=VSS}
N 730 600 730 690 {lab=VSS}
N 820 600 810 600 {lab=VSS}
N 810 600 810 690 {lab=VSS}
N 1000 600 1010 600 {lab=VSS}
N 1010 600 1010 690 {lab=VSS}
N 1100 600 1090 600 {lab=VSS}
N 1090 600 1090 690 {lab=VSS}
N 0 -250 70 -250 {lab=r4n1}
N 70 -250 140 -250 {lab=r4n1}
N 140 -310 210 -310 {lab=r4n2}
N 210 -310 280 -310 {lab=r4n2}
N 280 -250 350 -250 {lab=r4n3}
N 350 -250 420 -250 {lab=r4n3}
N 420 -310 490 -310 {lab=r4n4}
N 490 -310 560 -310 {lab=r4n4}
N 560 -250 630 -250 {lab=r4n5}
N 630 -250 700 -250 {lab=r4n5}
N 700 -310 770 -310 {lab=r4n6}
N 770 -310 840 -310 {lab=r4n6}
N 840 -250 910 -250 {lab=r4n7}
N 910 -250 980 -250 {lab=r4n7}
N 980 -310 1050 -310 {lab=r4n8}
N 1050 -310 1120 -310 {lab=r4n8}
N 1120 -250 1190 -250 {lab=r4n9}
N 1190 -250 1260 -250 {lab=r4n9}
N 1260 -310 1330 -310 {lab=r4n10}
N 1330 -310 1400 -310 {lab=r4n10}
N 1400 -250 1470 -250 {lab=r4n11}
N 1470 -250 1540 -250 {lab=r4n11}
N 1540 -310 1610 -310 {lab=r4n12}
N 1610 -310 1680 -310 {lab=r4n12}
N 1680 -250 1740 -250 {lab=r4n13}
N 0 -30 -60 -30 {lab=r4n13}
N 0 -90 70 -90 {lab=r4n14}
N 70 -90 140 -90 {lab=r4n14}
N 140 -30 210 -30 {lab=r4n15}
N 210 -30 280 -30 {lab=r4n15}
N 280 -90 350 -90 {lab=r4n16}
N 350 -90 420 -90 {lab=r4n16}
N 420 -30 490 -30 {lab=r4n17}
N 490 -30 560 -30 {lab=r4n17}
N 560 -90 630 -90 {lab=r4n18}
N 630 -90 700 -90 {lab=r4n18}
N 700 -30 770 -30 {lab=r4n19}
N 770 -30 840 -30 {lab=r4n19}
N 840 -90 910 -90 {lab=r4n20}
N 910 -90 980 -90 {lab=r4n20}
N 980 -30 1050 -30 {lab=r4n21}
N 1050 -30 1120 -30 {lab=r4n21}
N 1120 -90 1190 -90 {lab=r4n22}
N 1190 -90 1260 -90 {lab=r4n22}
N 1260 -30 1330 -30 {lab=r4n23}
N 1330 -30 1400 -30 {lab=r4n23}
N 1400 -90 1470 -90 {lab=r4n24}
N 1470 -90 1540 -90 {lab=r4n24}
N 1540 -30 1610 -30 {lab=r4n25}
N 1610 -30 1680 -30 {lab=r4n25}
N 1680 -90 1740 -90 {lab=r4n26}
N 0 130 -60 130 {lab=r4n26}
N 0 190 70 190 {lab=r4n27}
N 70 190 140 190 {lab=r4n27}
N 140 130 210 130 {lab=r4n28}
N 210 130 280 130 {lab=r4n28}
N 280 190 350 190 {lab=r4n29}
N 350 190 420 190 {lab=r4n29}
N 420 130 490 130 {lab=r4n30}
N 490 130 560 130 {lab=r4n30}
N 560 190 630 190 {lab=r4n31}
N 630 190 700 190 {lab=r4n31}
N 700 130 770 130 {lab=r4n32}
N 770 130 840 130 {lab=r4n32}
N 840 190 910 190 {lab=r4n33}
N 910 190 980 190 {lab=r4n33}
N 980 130 1050 130 {lab=r4n34}
N 1050 130 1120 130 {lab=r4n34}
N 1120 190 1190 190 {lab=r4n35}
N 1190 190 1260 190 {lab=r4n35}
N 1260 130 1330 130 {lab=r4n36}
N 1330 130 1400 130 {lab=r4n36}
N 1400 190 1470 190 {lab=r4n37}
N 1470 190 1540 190 {lab=r4n37}
N 1540 130 1610 130 {lab=r4n38}
N 1610 130 1680 130 {lab=r4n38}
N 1680 190 1740 190 {lab=r4n39}
N 0 410 -60 410 {lab=r4n39}
N 0 350 70 350 {lab=r4n40}
N 70 350 140 350 {lab=r4n40}
N 140 410 210 410 {lab=r4n41}
N 210 410 280 410 {lab=r4n41}
N 280 350 350 350 {lab=r4n42}
N 350 350 420 350 {lab=r4n42}
N 420 410 490 410 {lab=r4n43}
N 490 410 560 410 {lab=r4n43}
N 560 350 630 350 {lab=r4n44}
N 630 350 700 350 {lab=r4n44}
N 700 410 770 410 {lab=r4n45}
N 770 410 840 410 {lab=r4n45}
N 840 350 910 350 {lab=r4n46}
N 910 350 980 350 {lab=r4n46}
N 980 410 1050 410 {lab=r4n47}
N 1050 410 1120 410 {lab=r4n47}
N 1120 350 1190 350 {lab=r4n48}
N 1190 350 1260 350 {lab=r4n48}
N 1260 410 1330 410 {lab=r4n49}
N 1330 410 1400 410 {lab=r4n49}
N 1400 350 1470 350 {lab=r4n50}
N 1470 350 1540 350 {lab=r4n50}
N 1540 410 1610 410 {lab=r4n51}
N 1610 410 1680 410 {lab=r4n51}
N 1680 350 1740 350 {lab=r4n52}
N 0 570 -60 570 {lab=r4n52}
N 0 630 70 630 {lab=r4n53}
N 70 630 140 630 {lab=r4n53}
N 140 570 210 570 {lab=r4n54}
N 210 570 280 570 {lab=r4n54}
N 280 630 350 630 {lab=r4n55}
N 350 630 420 630 {lab=r4n55}
N 420 570 490 570 {lab=r4n56}
N 490 570 560 570 {lab=r4n56}
N 560 630 630 630 {lab=r4n57}
N 630 630 700 630 {lab=r4n57}
N 700 570 770 570 {lab=r4n58}
N 770 570 840 570 {lab=r4n58}
N 840 630 910 630 {lab=r4n59}
N 910 630 980 630 {lab=r4n59}
N 980 570 1050 570 {lab=r4n60}
N 1050 570 1120 570 {lab=r4n60}
N 0 -310 -60 -310 {lab=VREF}
N 1120 630 1120 690 {lab=VSS}
N -300 -190 -30 -190 {lab=VSS}
N -30 -190 170 -190 {lab=VSS}
N 170 -190 250 -190 {lab=VSS}
N 250 -190 450 -190 {lab=VSS}
N 450 -190 530 -190 {lab=VSS}
N 530 -190 730 -190 {lab=VSS}
N 730 -190 810 -190 {lab=VSS}
N 810 -190 1010 -190 {lab=VSS}
N 1010 -190 1090 -190 {lab=VSS}
N 1090 -190 1290 -190 {lab=VSS}
N 1290 -190 1370 -190 {lab=VSS}
N 1370 -190 1570 -190 {lab=VSS}
N 1570 -190 1650 -190 {lab=VSS}
N -300 30 30 30 {lab=VSS}
N 30 30 110 30 {lab=VSS}
N 110 30 310 30 {lab=VSS}
N 310 30 390 30 {lab=VSS}
N 390 30 590 30 {lab=VSS}
N 590 30 670 30 {lab=VSS}
N 670 30 870 30 {lab=VSS}
N 870 30 950 30 {lab=VSS}
N 950 30 1150 30 {lab=VSS}
N 1150 30 1230 30 {lab=VSS}
N 1230 30 1430 30 {lab=VSS}
N 1430 30 1510 30 {lab=VSS}
N 1510 30 1710 30 {lab=VSS}
N -300 250 -30 250 {lab=VSS}
N -30 250 170 250 {lab=VSS}
N 170 250 250 250 {lab=VSS}
N 250 250 450 250 {lab=VSS}
N 450 250 530 250 {lab=VSS}
N 530 250 730 250 {lab=VSS}
N 730 250 810 250 {lab=VSS}
N 810 250 1010 250 {lab=VSS}
N 1010 250 1090 250 {lab=VSS}
N 1090 250 1290 250 {lab=VSS}
N 1290 250 1370 250 {lab=VSS}
N 1370 250 1570 250 {lab=VSS}
N 1570 250 1650 250 {lab=VSS}
N -300 470 30 470 {lab=VSS}
N 30 470 110 470 {lab=VSS}
N 110 470 310 470 {lab=VSS}
N 310 470 390 470 {lab=VSS}
N 390 470 590 470 {lab=VSS}
N 590 470 670 470 {lab=VSS}
N 670 470 870 470 {lab=VSS}
N 870 470 950 470 {lab=VSS}
N 950 470 1150 470 {lab=VSS}
N 1150 470 1230 470 {lab=VSS}
N 1230 470 1430 470 {lab=VSS}
N 1430 470 1510 470 {lab=VSS}
N 1510 470 1710 470 {lab=VSS}
N -300 690 -30 690 {lab=VSS}
N -30 690 170 690 {lab=VSS}
N 170 690 250 690 {lab=VSS}
N 250 690 450 690 {lab=VSS}
N 450 690 530 690 {lab=VSS}
N 530 690 730 690 {lab=VSS}
N 730 690 810 690 {lab=VSS}
N 810 690 1010 690 {lab=VSS}
N 1010 690 1090 690 {lab=VSS}
N 1090 690 1120 690 {lab=VSS}
N -300 -500 1940 -500 {lab=VSS}
N 1940 -500 2060 -500 {lab=VSS}
N 2060 -500 2180 -500 {lab=VSS}
N 2180 -500 2300 -500 {lab=VSS}
N 2300 -500 2420 -500 {lab=VSS}
N -300 -500 -300 -190 {lab=VSS}
N -300 -190 -300 30 {lab=VSS}
N -300 30 -300 250 {lab=VSS}
N -300 250 -300 470 {lab=VSS}
N -300 470 -300 690 {lab=VSS}
