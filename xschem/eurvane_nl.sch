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
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=pcas}
C {devices/lab_pin.sym} -200 120 0 1 {name=l4 sig_type=std_logic lab=pcas}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=g8}
C {devices/lab_pin.sym} -200 160 0 1 {name=l5 sig_type=std_logic lab=g8}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=xs}
C {devices/lab_pin.sym} -200 200 0 1 {name=l6 sig_type=std_logic lab=xs}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=pg_nl}
C {devices/lab_pin.sym} -200 240 0 1 {name=l7 sig_type=std_logic lab=pg_nl}
T {M8 BIAS} 0 -420 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=m8s}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l9 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {PTAT unit, 1 uA} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -170 0 1 {name=l12 sig_type=std_logic lab=drain8}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l14 sig_type=std_logic lab=m8s}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {unit cascode} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M8
L=1
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l16 sig_type=std_logic lab=drain8}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l17 sig_type=std_logic lab=g8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {wide for weak inversion, keeps VGS8 low for M9 headroom at ss -40 C} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -60 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l20 sig_type=std_logic lab=drain8}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {C3 5 pF, dominant pole} 360 -70 0 0 0.2 0.2 {}
T {FOLLOWER AND DIODE} 800 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -60 0 0 {name=M9
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l22 sig_type=std_logic lab=pg_nl}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l23 sig_type=std_logic lab=drain8}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l24 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {lvt follower, drain only 0.1 V above xs at ss -40 C} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M10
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
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l26 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l27 sig_type=std_logic lab=pg_nl}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {one unit carries the whole R3 current} 1160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=M11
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
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l30 sig_type=std_logic lab=pg_nl}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l31 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l32 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {unit cascode, wide-swing diode} 1160 -210 0 0 0.2 0.2 {}
