v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -200 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -200 40 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=pg_ptat}
C {devices/lab_pin.sym} -200 80 0 1 {name=l3 sig_type=std_logic lab=pg_ptat}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=pg_ctat}
C {devices/lab_pin.sym} -200 120 0 1 {name=l4 sig_type=std_logic lab=pg_ctat}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=pg_nl}
C {devices/lab_pin.sym} -200 160 0 1 {name=l5 sig_type=std_logic lab=pg_nl}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=pcas}
C {devices/lab_pin.sym} -200 200 0 1 {name=l6 sig_type=std_logic lab=pcas}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VREF}
C {devices/lab_pin.sym} -200 240 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=iref}
C {devices/lab_pin.sym} -200 280 0 1 {name=l8 sig_type=std_logic lab=iref}
T {K2 has its own node and a long cascode. On a shared L=1 cascode the node rose with VDD by DIBL} 0 -480 0 0 0.2 0.2 {}
T {while the pg_nl diode did not, and the units, near triode at ss -40 C, turned that into a K2 error.} 0 -455 0 0 0.2 0.2 {}
T {SUMMING COPIES} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 sig_type=std_logic lab=sumtop}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=pg_ctat}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {K1 = 1 unit} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M2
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l13 sig_type=std_logic lab=sumnl}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=pg_nl}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {K2 = 1 unit} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M3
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l17 sig_type=std_logic lab=sumtop}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {K3 = 1 unit} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M4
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l21 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l22 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l23 sig_type=std_logic lab=sumtop}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {unit cascode, DIBL like the K1 and K3 references} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -160 0 0 {name=M5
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l25 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l26 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l27 sig_type=std_logic lab=sumnl}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same W/L as a unit cascode, L=4 for little DIBL} 360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -160 0 0 {name=M6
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
C {devices/lab_pin.sym} 620 -130 0 1 {name=l29 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l30 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l31 sig_type=std_logic lab=sumtop}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {unit cascode} 660 -170 0 0 0.2 0.2 {}
T {TRIM REPLICA} 1000 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M7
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
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l33 sig_type=std_logic lab=reptop}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 sig_type=std_logic lab=pg_ctat}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {replica of K1 K2 K3} 1060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=M8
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
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l37 sig_type=std_logic lab=repnl}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l38 sig_type=std_logic lab=pg_nl}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {replica unit} 1360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M9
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
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l41 sig_type=std_logic lab=reptop}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l42 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {replica unit} 1660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -160 0 0 {name=M10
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
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l45 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l46 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l47 sig_type=std_logic lab=reptop}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {matches the sum cascodes} 1060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -160 0 0 {name=M11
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
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l49 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l50 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l51 sig_type=std_logic lab=repnl}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {matches its sum cascode} 1360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -160 0 0 {name=M12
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
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l53 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l54 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l55 sig_type=std_logic lab=reptop}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {matches its sum cascode} 1660 -170 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -300 0 0 {name=Cw1
m=1
value=20f}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l57 sig_type=std_logic lab=sumtop}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {wire load estimate} 2060 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -300 0 0 {name=Cw2
m=1
value=20f}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l59 sig_type=std_logic lab=reptop}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {wire load estimate} 2160 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -300 0 0 {name=Cw3
m=1
value=50f}
C {devices/lab_pin.sym} 2200 -330 0 0 {name=l61 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2200 -270 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {wire load estimate} 2260 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 -300 0 0 {name=Cw4
m=1
value=10f}
C {devices/lab_pin.sym} 2300 -330 0 0 {name=l63 sig_type=std_logic lab=sumnl}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {wire load estimate} 2360 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -300 0 0 {name=Cw5
m=1
value=10f}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l65 sig_type=std_logic lab=repnl}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {wire load estimate} 2460 -310 0 0 0.2 0.2 {}
T {R4 (61 UNITS)} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R4_1
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l67 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 230 0 0 {name=l68 sig_type=std_logic lab=r4n1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {unit W=1 L=20, same unit as R1 R2 R3} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 200 0 0 {name=R4_2
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 170 0 0 {name=l70 sig_type=std_logic lab=r4n1}
C {devices/lab_pin.sym} 80 230 0 0 {name=l71 sig_type=std_logic lab=r4n2}
C {devices/lab_pin.sym} 60 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {string unit, as the first} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 200 0 0 {name=R4_3
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 170 0 0 {name=l73 sig_type=std_logic lab=r4n2}
C {devices/lab_pin.sym} 160 230 0 0 {name=l74 sig_type=std_logic lab=r4n3}
C {devices/lab_pin.sym} 140 200 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {string unit, as the first} 220 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 200 0 0 {name=R4_4
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 170 0 0 {name=l76 sig_type=std_logic lab=r4n3}
C {devices/lab_pin.sym} 240 230 0 0 {name=l77 sig_type=std_logic lab=r4n4}
C {devices/lab_pin.sym} 220 200 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {string unit, as the first} 300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=R4_5
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l79 sig_type=std_logic lab=r4n4}
C {devices/lab_pin.sym} 320 230 0 0 {name=l80 sig_type=std_logic lab=r4n5}
C {devices/lab_pin.sym} 300 200 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {string unit, as the first} 380 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R4_6
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l82 sig_type=std_logic lab=r4n5}
C {devices/lab_pin.sym} 400 230 0 0 {name=l83 sig_type=std_logic lab=r4n6}
C {devices/lab_pin.sym} 380 200 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {string unit, as the first} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 200 0 0 {name=R4_7
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l85 sig_type=std_logic lab=r4n6}
C {devices/lab_pin.sym} 480 230 0 0 {name=l86 sig_type=std_logic lab=r4n7}
C {devices/lab_pin.sym} 460 200 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {string unit, as the first} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 200 0 0 {name=R4_8
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 170 0 0 {name=l88 sig_type=std_logic lab=r4n7}
C {devices/lab_pin.sym} 560 230 0 0 {name=l89 sig_type=std_logic lab=r4n8}
C {devices/lab_pin.sym} 540 200 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {string unit, as the first} 620 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=R4_9
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l91 sig_type=std_logic lab=r4n8}
C {devices/lab_pin.sym} 640 230 0 0 {name=l92 sig_type=std_logic lab=r4n9}
C {devices/lab_pin.sym} 620 200 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {string unit, as the first} 700 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=R4_10
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l94 sig_type=std_logic lab=r4n9}
C {devices/lab_pin.sym} 720 230 0 0 {name=l95 sig_type=std_logic lab=r4n10}
C {devices/lab_pin.sym} 700 200 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {string unit, as the first} 780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R4_11
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l97 sig_type=std_logic lab=r4n10}
C {devices/lab_pin.sym} 800 230 0 0 {name=l98 sig_type=std_logic lab=r4n11}
C {devices/lab_pin.sym} 780 200 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {string unit, as the first} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 200 0 0 {name=R4_12
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 170 0 0 {name=l100 sig_type=std_logic lab=r4n11}
C {devices/lab_pin.sym} 880 230 0 0 {name=l101 sig_type=std_logic lab=r4n12}
C {devices/lab_pin.sym} 860 200 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {string unit, as the first} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=R4_13
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l103 sig_type=std_logic lab=r4n12}
C {devices/lab_pin.sym} 960 230 0 0 {name=l104 sig_type=std_logic lab=r4n13}
C {devices/lab_pin.sym} 940 200 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1020 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=R4_14
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l106 sig_type=std_logic lab=r4n13}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l107 sig_type=std_logic lab=r4n14}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=R4_15
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l109 sig_type=std_logic lab=r4n14}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l110 sig_type=std_logic lab=r4n15}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1180 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R4_16
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l112 sig_type=std_logic lab=r4n15}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l113 sig_type=std_logic lab=r4n16}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 200 0 0 {name=R4_17
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l115 sig_type=std_logic lab=r4n16}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l116 sig_type=std_logic lab=r4n17}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 200 0 0 {name=R4_18
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 170 0 0 {name=l118 sig_type=std_logic lab=r4n17}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l119 sig_type=std_logic lab=r4n18}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1420 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 200 0 0 {name=R4_19
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l121 sig_type=std_logic lab=r4n18}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l122 sig_type=std_logic lab=r4n19}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1500 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 200 0 0 {name=R4_20
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l124 sig_type=std_logic lab=r4n19}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l125 sig_type=std_logic lab=r4n20}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1580 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R4_21
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l127 sig_type=std_logic lab=r4n20}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l128 sig_type=std_logic lab=r4n21}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 200 0 0 {name=R4_22
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l130 sig_type=std_logic lab=r4n21}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l131 sig_type=std_logic lab=r4n22}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 200 0 0 {name=R4_23
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l133 sig_type=std_logic lab=r4n22}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l134 sig_type=std_logic lab=r4n23}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1820 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 200 0 0 {name=R4_24
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l136 sig_type=std_logic lab=r4n23}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l137 sig_type=std_logic lab=r4n24}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 200 0 0 {name=R4_25
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l139 sig_type=std_logic lab=r4n24}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l140 sig_type=std_logic lab=r4n25}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1980 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R4_26
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l142 sig_type=std_logic lab=r4n25}
C {devices/lab_pin.sym} 0 350 0 0 {name=l143 sig_type=std_logic lab=r4n26}
C {devices/lab_pin.sym} -20 320 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {string unit, as the first} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 320 0 0 {name=R4_27
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 290 0 0 {name=l145 sig_type=std_logic lab=r4n26}
C {devices/lab_pin.sym} 80 350 0 0 {name=l146 sig_type=std_logic lab=r4n27}
C {devices/lab_pin.sym} 60 320 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {string unit, as the first} 140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 320 0 0 {name=R4_28
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 290 0 0 {name=l148 sig_type=std_logic lab=r4n27}
C {devices/lab_pin.sym} 160 350 0 0 {name=l149 sig_type=std_logic lab=r4n28}
C {devices/lab_pin.sym} 140 320 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {string unit, as the first} 220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 320 0 0 {name=R4_29
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 290 0 0 {name=l151 sig_type=std_logic lab=r4n28}
C {devices/lab_pin.sym} 240 350 0 0 {name=l152 sig_type=std_logic lab=r4n29}
C {devices/lab_pin.sym} 220 320 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {string unit, as the first} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 320 0 0 {name=R4_30
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 290 0 0 {name=l154 sig_type=std_logic lab=r4n29}
C {devices/lab_pin.sym} 320 350 0 0 {name=l155 sig_type=std_logic lab=r4n30}
C {devices/lab_pin.sym} 300 320 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {string unit, as the first} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 320 0 0 {name=R4_31
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 290 0 0 {name=l157 sig_type=std_logic lab=r4n30}
C {devices/lab_pin.sym} 400 350 0 0 {name=l158 sig_type=std_logic lab=r4n31}
C {devices/lab_pin.sym} 380 320 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {string unit, as the first} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 320 0 0 {name=R4_32
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 290 0 0 {name=l160 sig_type=std_logic lab=r4n31}
C {devices/lab_pin.sym} 480 350 0 0 {name=l161 sig_type=std_logic lab=r4n32}
C {devices/lab_pin.sym} 460 320 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {string unit, as the first} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 320 0 0 {name=R4_33
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 290 0 0 {name=l163 sig_type=std_logic lab=r4n32}
C {devices/lab_pin.sym} 560 350 0 0 {name=l164 sig_type=std_logic lab=r4n33}
C {devices/lab_pin.sym} 540 320 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {string unit, as the first} 620 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 320 0 0 {name=R4_34
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 290 0 0 {name=l166 sig_type=std_logic lab=r4n33}
C {devices/lab_pin.sym} 640 350 0 0 {name=l167 sig_type=std_logic lab=r4n34}
C {devices/lab_pin.sym} 620 320 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {string unit, as the first} 700 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 320 0 0 {name=R4_35
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 290 0 0 {name=l169 sig_type=std_logic lab=r4n34}
C {devices/lab_pin.sym} 720 350 0 0 {name=l170 sig_type=std_logic lab=r4n35}
C {devices/lab_pin.sym} 700 320 0 0 {name=l171 sig_type=std_logic lab=VSS}
T {string unit, as the first} 780 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 320 0 0 {name=R4_36
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l172 sig_type=std_logic lab=r4n35}
C {devices/lab_pin.sym} 800 350 0 0 {name=l173 sig_type=std_logic lab=r4n36}
C {devices/lab_pin.sym} 780 320 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {string unit, as the first} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 320 0 0 {name=R4_37
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 290 0 0 {name=l175 sig_type=std_logic lab=r4n36}
C {devices/lab_pin.sym} 880 350 0 0 {name=l176 sig_type=std_logic lab=r4n37}
C {devices/lab_pin.sym} 860 320 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {string unit, as the first} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 320 0 0 {name=R4_38
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 290 0 0 {name=l178 sig_type=std_logic lab=r4n37}
C {devices/lab_pin.sym} 960 350 0 0 {name=l179 sig_type=std_logic lab=r4n38}
C {devices/lab_pin.sym} 940 320 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 320 0 0 {name=R4_39
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l181 sig_type=std_logic lab=r4n38}
C {devices/lab_pin.sym} 1040 350 0 0 {name=l182 sig_type=std_logic lab=r4n39}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1100 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 320 0 0 {name=R4_40
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l184 sig_type=std_logic lab=r4n39}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l185 sig_type=std_logic lab=r4n40}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1180 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 320 0 0 {name=R4_41
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l187 sig_type=std_logic lab=r4n40}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l188 sig_type=std_logic lab=r4n41}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 320 0 0 {name=R4_42
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l190 sig_type=std_logic lab=r4n41}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l191 sig_type=std_logic lab=r4n42}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 320 0 0 {name=R4_43
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l193 sig_type=std_logic lab=r4n42}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l194 sig_type=std_logic lab=r4n43}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1420 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 320 0 0 {name=R4_44
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 290 0 0 {name=l196 sig_type=std_logic lab=r4n43}
C {devices/lab_pin.sym} 1440 350 0 0 {name=l197 sig_type=std_logic lab=r4n44}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 320 0 0 {name=R4_45
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l199 sig_type=std_logic lab=r4n44}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l200 sig_type=std_logic lab=r4n45}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l201 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1580 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 320 0 0 {name=R4_46
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l202 sig_type=std_logic lab=r4n45}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l203 sig_type=std_logic lab=r4n46}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 320 0 0 {name=R4_47
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l205 sig_type=std_logic lab=r4n46}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l206 sig_type=std_logic lab=r4n47}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 320 0 0 {name=R4_48
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 290 0 0 {name=l208 sig_type=std_logic lab=r4n47}
C {devices/lab_pin.sym} 1760 350 0 0 {name=l209 sig_type=std_logic lab=r4n48}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 320 0 0 {name=R4_49
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 290 0 0 {name=l211 sig_type=std_logic lab=r4n48}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l212 sig_type=std_logic lab=r4n49}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1900 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 320 0 0 {name=R4_50
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l214 sig_type=std_logic lab=r4n49}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l215 sig_type=std_logic lab=r4n50}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R4_51
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l217 sig_type=std_logic lab=r4n50}
C {devices/lab_pin.sym} 0 470 0 0 {name=l218 sig_type=std_logic lab=r4n51}
C {devices/lab_pin.sym} -20 440 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {string unit, as the first} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 440 0 0 {name=R4_52
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 410 0 0 {name=l220 sig_type=std_logic lab=r4n51}
C {devices/lab_pin.sym} 80 470 0 0 {name=l221 sig_type=std_logic lab=r4n52}
C {devices/lab_pin.sym} 60 440 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {string unit, as the first} 140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 440 0 0 {name=R4_53
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 410 0 0 {name=l223 sig_type=std_logic lab=r4n52}
C {devices/lab_pin.sym} 160 470 0 0 {name=l224 sig_type=std_logic lab=r4n53}
C {devices/lab_pin.sym} 140 440 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {string unit, as the first} 220 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 440 0 0 {name=R4_54
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 410 0 0 {name=l226 sig_type=std_logic lab=r4n53}
C {devices/lab_pin.sym} 240 470 0 0 {name=l227 sig_type=std_logic lab=r4n54}
C {devices/lab_pin.sym} 220 440 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {string unit, as the first} 300 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 440 0 0 {name=R4_55
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 410 0 0 {name=l229 sig_type=std_logic lab=r4n54}
C {devices/lab_pin.sym} 320 470 0 0 {name=l230 sig_type=std_logic lab=r4n55}
C {devices/lab_pin.sym} 300 440 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {string unit, as the first} 380 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 440 0 0 {name=R4_56
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 410 0 0 {name=l232 sig_type=std_logic lab=r4n55}
C {devices/lab_pin.sym} 400 470 0 0 {name=l233 sig_type=std_logic lab=r4n56}
C {devices/lab_pin.sym} 380 440 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {string unit, as the first} 460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 440 0 0 {name=R4_57
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 410 0 0 {name=l235 sig_type=std_logic lab=r4n56}
C {devices/lab_pin.sym} 480 470 0 0 {name=l236 sig_type=std_logic lab=r4n57}
C {devices/lab_pin.sym} 460 440 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {string unit, as the first} 540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 440 0 0 {name=R4_58
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 410 0 0 {name=l238 sig_type=std_logic lab=r4n57}
C {devices/lab_pin.sym} 560 470 0 0 {name=l239 sig_type=std_logic lab=r4n58}
C {devices/lab_pin.sym} 540 440 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {string unit, as the first} 620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 440 0 0 {name=R4_59
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 410 0 0 {name=l241 sig_type=std_logic lab=r4n58}
C {devices/lab_pin.sym} 640 470 0 0 {name=l242 sig_type=std_logic lab=r4n59}
C {devices/lab_pin.sym} 620 440 0 0 {name=l243 sig_type=std_logic lab=VSS}
T {string unit, as the first} 700 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 440 0 0 {name=R4_60
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 410 0 0 {name=l244 sig_type=std_logic lab=r4n59}
C {devices/lab_pin.sym} 720 470 0 0 {name=l245 sig_type=std_logic lab=r4n60}
C {devices/lab_pin.sym} 700 440 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {string unit, as the first} 780 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 440 0 0 {name=R4_61
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 410 0 0 {name=l247 sig_type=std_logic lab=r4n60}
C {devices/lab_pin.sym} 800 470 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 440 0 0 {name=l249 sig_type=std_logic lab=VSS}
T {string unit, as the first} 860 430 0 0 0.2 0.2 {}
