v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -320 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 220 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -100 0 0 {name=p4 lab=pcas}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=g8}
C {devices/iopin.sym} 800 140 0 1 {name=p6 lab=xs}
C {devices/iopin.sym} 800 -30 0 1 {name=p7 lab=pg_nl}
C {devices/iopin.sym} 20 -170 1 0 {name=p8 lab=m8s}
C {devices/iopin.sym} 440 -170 1 0 {name=p9 lab=nls}
T {NONLINEAR GENERATOR} -200 -460 0 0 0.4 0.4 {}
T {M8 BIAS} -200 -400 0 0 0.25 0.25 {}
T {FOLLOWER AND DIODE} 360 -400 0 0 0.25 0.25 {}
T {m8s: PTAT unit in eurvane_mirror, 1 uA} 175 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M2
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
T {unit cascode} 175 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M8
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
T {wide for weak inversion, keeps VGS8 low} -180 100 0 0 0.25 0.25 {}
T {for M9 headroom at ss -40 C} -180 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 30 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {C3 5 pF, dominant pole} 170 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 40 0 0 {name=M9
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
T {lvt follower, drain only} 580 30 0 0 0.25 0.25 {}
T {0.1 V above xs at ss -40 C} 580 50 0 0 0.25 0.25 {}
T {nls: pg_nl diode unit in eurvane_mirror carries the whole R3 current} 520 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -100 0 1 {name=M11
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
T {unit cascode, wide-swing diode} 600 -110 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 20 -150 1 0 {name=l1 sig_type=std_logic lab=m8s}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l2 sig_type=std_logic lab=drain8}
C {devices/lab_wire.sym} 440 -150 1 0 {name=l3 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l4 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=VDD}
N -200 -100 -20 -100 {lab=pcas}
N -200 40 -20 40 {lab=g8}
N 20 -170 20 -150 {lab=m8s}
N 20 -150 20 -130 {lab=m8s}
N 20 -70 20 -30 {lab=drain8}
N 20 -30 20 10 {lab=drain8}
N 20 -30 220 -30 {lab=drain8}
N 220 -30 220 0 {lab=drain8}
N 220 -30 340 -30 {lab=drain8}
N 340 -30 340 40 {lab=drain8}
N 340 40 400 40 {lab=drain8}
N 440 -170 440 -150 {lab=nls}
N 440 -150 440 -130 {lab=nls}
N 440 -70 440 -30 {lab=pg_nl}
N 440 -30 440 10 {lab=pg_nl}
N 440 -30 700 -30 {lab=pg_nl}
N 700 -30 800 -30 {lab=pg_nl}
N 480 -100 540 -100 {lab=pcas}
N 440 70 440 140 {lab=xs}
N 440 140 800 140 {lab=xs}
N 20 -100 100 -100 {lab=VDD}
N 20 40 100 40 {lab=VSS}
N 440 40 520 40 {lab=VSS}
N 440 -100 380 -100 {lab=VDD}
N -200 220 20 220 {lab=VSS}
N 20 220 220 220 {lab=VSS}
N 20 70 20 220 {lab=VSS}
N 220 60 220 220 {lab=VSS}
