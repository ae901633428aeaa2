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
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=ctat_out}
C {devices/lab_pin.sym} -200 160 0 1 {name=l5 sig_type=std_logic lab=ctat_out}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=pg_ctat}
C {devices/lab_pin.sym} -200 200 0 1 {name=l6 sig_type=std_logic lab=pg_ctat}
T {Q1 BIAS} 0 -420 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=q1s}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l8 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {PTAT unit, 1 uA} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l12 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l13 sig_type=std_logic lab=q1s}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {unit cascode} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 -20 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l15 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 10 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {smallest pnp, VEB 0.57 V at 125 C} 60 -30 0 0 0.2 0.2 {}
T {BIAS} 400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -270 0 1 {name=l18 sig_type=std_logic lab=biastop}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l19 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {PTAT unit for the bias diodes} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -160 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 -130 0 1 {name=l22 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l23 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l24 sig_type=std_logic lab=biastop}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {unit cascode} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l26 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 380 0 0 0 {name=l27 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 420 30 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {two diodes share 1 uA, so each copy takes 0.5 uA} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l30 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 680 0 0 0 {name=l31 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 720 30 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {second diode} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=M21
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l34 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l35 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {0.5 uA into the fold bias diode} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M20
L=16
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
C {devices/lab_pin.sym} 720 -270 0 1 {name=l38 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l39 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {fold bias diode, copy of M10} 760 -310 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 1100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=M7
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l43 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {tail 0.5 uA, low gm sets the crossover} 1160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M8
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l46 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l47 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {lvt in weak inversion, fits under VEB 0.57 V at 125 C} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M9
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l50 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l51 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {matched to M8} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M10
L=16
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
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l54 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l55 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {0.5 uA, low Vdsat for the output swing at ff 125 C} 1160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M11
L=16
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
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l58 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l59 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {matched to M10} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -160 0 0 {name=M12
L=1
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
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l62 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l63 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l64 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {wide, its low VGS leaves 0.3 V across M10} 1160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -160 0 0 {name=M13
L=1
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
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l66 sig_type=std_logic lab=ctat_out}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l67 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=l68 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {matched to M12} 1460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -160 0 0 {name=M14
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -190 0 1 {name=l70 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l71 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l72 sig_type=std_logic lab=mirrors}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {lvt cascode, leaves 0.2 V across M16} 1760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -160 0 0 {name=M15
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -190 0 1 {name=l74 sig_type=std_logic lab=ctat_out}
C {devices/lab_pin.sym} 1980 -160 0 0 {name=l75 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l76 sig_type=std_logic lab=outs}
C {devices/lab_pin.sym} 2020 -160 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {matched to M14} 2060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M16
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l78 sig_type=std_logic lab=mirrors}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l79 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {wide-swing mirror, 32 um2 for matching} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M17
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l82 sig_type=std_logic lab=outs}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l83 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {matched to M16} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -160 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -190 0 0 {name=l86 sig_type=std_logic lab=ctat_out}
C {devices/lab_pin.sym} 2300 -130 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {C2 10 pF, dominant pole, referred to VDD like the gate} 2360 -170 0 0 0.2 0.2 {}
T {R2 DRIVER} 2600 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=M18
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
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l88 sig_type=std_logic lab=drives}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l89 sig_type=std_logic lab=pg_ctat}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {unit source, matches the sum copies} 2660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -160 0 0 {name=M19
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
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l92 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 2580 -160 0 0 {name=l93 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2620 -190 0 1 {name=l94 sig_type=std_logic lab=drives}
C {devices/lab_pin.sym} 2620 -160 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {unit cascode} 2660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 0 {name=M22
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
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l96 sig_type=std_logic lab=drives}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l97 sig_type=std_logic lab=pg_ctat}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {second unit, so each K1 copy carries half the R2 current} 2960 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -160 0 0 {name=M23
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
C {devices/lab_pin.sym} 2920 -130 0 1 {name=l100 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 2880 -160 0 0 {name=l101 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2920 -190 0 1 {name=l102 sig_type=std_logic lab=drives}
C {devices/lab_pin.sym} 2920 -160 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {unit cascode} 2960 -170 0 0 0.2 0.2 {}
T {START-UP} 3300 -420 0 0 0.2 0.2 {}
T {With the drivers off the amplifier slews C2 on 0.5 uA, 9 to 35 us. M26 pulls ctat_out down} 3300 -395 0 0 0.2 0.2 {}
T {until R2 carries about two thirds of its current, then M25 holds kick low and M26 off.} 3300 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -300 0 0 {name=M24
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l104 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l105 sig_type=std_logic lab=pg_ptat}
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {1/8 PTAT unit, 0.10 to 0.21 uA pull-up} 3360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -160 0 0 {name=M25
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -190 0 1 {name=l108 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3280 -160 0 0 {name=l109 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 -160 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {releases at r2top 0.41 to 0.56 V, under VEB at every corner} 3360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -160 0 0 {name=M26
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -190 0 1 {name=l112 sig_type=std_logic lab=ctat_out}
C {devices/lab_pin.sym} 3580 -160 0 0 {name=l113 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 -160 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {long, 3.4 to 7.4 uA, so that the drivers follow without overshoot} 3660 -170 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 -300 0 0 {name=Cw1
m=1
value=20f}
C {devices/lab_pin.sym} 2900 -330 0 0 {name=l116 sig_type=std_logic lab=ctat_out}
C {devices/lab_pin.sym} 2900 -270 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {wire load estimate} 2960 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 -300 0 0 {name=Cw2
m=1
value=50f}
C {devices/lab_pin.sym} 3000 -330 0 0 {name=l118 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 3000 -270 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {wire load estimate} 3060 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 -300 0 0 {name=Cw3
m=1
value=10f}
C {devices/lab_pin.sym} 3100 -330 0 0 {name=l120 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 3100 -270 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {wire load estimate} 3160 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -300 0 0 {name=Cw4
m=1
value=10f}
C {devices/lab_pin.sym} 3200 -330 0 0 {name=l122 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 3200 -270 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {wire load estimate} 3260 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 -300 0 0 {name=Cw5
m=1
value=5f}
C {devices/lab_pin.sym} 3600 -330 0 0 {name=l124 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3600 -270 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {wire load estimate} 3660 -310 0 0 0.2 0.2 {}
T {R2 (65 UNITS)} 0 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R2_1
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l126 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 0 430 0 0 {name=l127 sig_type=std_logic lab=r2n1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {unit W=1 L=20, same unit as R1 R3 R4} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 400 0 0 {name=R2_2
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 370 0 0 {name=l129 sig_type=std_logic lab=r2n1}
C {devices/lab_pin.sym} 80 430 0 0 {name=l130 sig_type=std_logic lab=r2n2}
C {devices/lab_pin.sym} 60 400 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {string unit, as the first} 140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 400 0 0 {name=R2_3
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 370 0 0 {name=l132 sig_type=std_logic lab=r2n2}
C {devices/lab_pin.sym} 160 430 0 0 {name=l133 sig_type=std_logic lab=r2n3}
C {devices/lab_pin.sym} 140 400 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {string unit, as the first} 220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=R2_4
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 370 0 0 {name=l135 sig_type=std_logic lab=r2n3}
C {devices/lab_pin.sym} 240 430 0 0 {name=l136 sig_type=std_logic lab=r2n4}
C {devices/lab_pin.sym} 220 400 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {string unit, as the first} 300 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 400 0 0 {name=R2_5
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l138 sig_type=std_logic lab=r2n4}
C {devices/lab_pin.sym} 320 430 0 0 {name=l139 sig_type=std_logic lab=r2n5}
C {devices/lab_pin.sym} 300 400 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {string unit, as the first} 380 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R2_6
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l141 sig_type=std_logic lab=r2n5}
C {devices/lab_pin.sym} 400 430 0 0 {name=l142 sig_type=std_logic lab=r2n6}
C {devices/lab_pin.sym} 380 400 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {string unit, as the first} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 400 0 0 {name=R2_7
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 370 0 0 {name=l144 sig_type=std_logic lab=r2n6}
C {devices/lab_pin.sym} 480 430 0 0 {name=l145 sig_type=std_logic lab=r2n7}
C {devices/lab_pin.sym} 460 400 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {string unit, as the first} 540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 400 0 0 {name=R2_8
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 370 0 0 {name=l147 sig_type=std_logic lab=r2n7}
C {devices/lab_pin.sym} 560 430 0 0 {name=l148 sig_type=std_logic lab=r2n8}
C {devices/lab_pin.sym} 540 400 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {string unit, as the first} 620 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 400 0 0 {name=R2_9
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l150 sig_type=std_logic lab=r2n8}
C {devices/lab_pin.sym} 640 430 0 0 {name=l151 sig_type=std_logic lab=r2n9}
C {devices/lab_pin.sym} 620 400 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {string unit, as the first} 700 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=R2_10
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l153 sig_type=std_logic lab=r2n9}
C {devices/lab_pin.sym} 720 430 0 0 {name=l154 sig_type=std_logic lab=r2n10}
C {devices/lab_pin.sym} 700 400 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {string unit, as the first} 780 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R2_11
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l156 sig_type=std_logic lab=r2n10}
C {devices/lab_pin.sym} 800 430 0 0 {name=l157 sig_type=std_logic lab=r2n11}
C {devices/lab_pin.sym} 780 400 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {string unit, as the first} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 400 0 0 {name=R2_12
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 370 0 0 {name=l159 sig_type=std_logic lab=r2n11}
C {devices/lab_pin.sym} 880 430 0 0 {name=l160 sig_type=std_logic lab=r2n12}
C {devices/lab_pin.sym} 860 400 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {string unit, as the first} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 400 0 0 {name=R2_13
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l162 sig_type=std_logic lab=r2n12}
C {devices/lab_pin.sym} 960 430 0 0 {name=l163 sig_type=std_logic lab=r2n13}
C {devices/lab_pin.sym} 940 400 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1020 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=R2_14
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l165 sig_type=std_logic lab=r2n13}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l166 sig_type=std_logic lab=r2n14}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1100 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 400 0 0 {name=R2_15
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l168 sig_type=std_logic lab=r2n14}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l169 sig_type=std_logic lab=r2n15}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R2_16
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l171 sig_type=std_logic lab=r2n15}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l172 sig_type=std_logic lab=r2n16}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 400 0 0 {name=R2_17
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l174 sig_type=std_logic lab=r2n16}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l175 sig_type=std_logic lab=r2n17}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 400 0 0 {name=R2_18
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l177 sig_type=std_logic lab=r2n17}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l178 sig_type=std_logic lab=r2n18}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1420 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 400 0 0 {name=R2_19
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l180 sig_type=std_logic lab=r2n18}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l181 sig_type=std_logic lab=r2n19}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1500 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 400 0 0 {name=R2_20
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l183 sig_type=std_logic lab=r2n19}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l184 sig_type=std_logic lab=r2n20}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1580 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R2_21
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l186 sig_type=std_logic lab=r2n20}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l187 sig_type=std_logic lab=r2n21}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 400 0 0 {name=R2_22
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l189 sig_type=std_logic lab=r2n21}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l190 sig_type=std_logic lab=r2n22}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1740 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 400 0 0 {name=R2_23
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l192 sig_type=std_logic lab=r2n22}
C {devices/lab_pin.sym} 1760 430 0 0 {name=l193 sig_type=std_logic lab=r2n23}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 400 0 0 {name=R2_24
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l195 sig_type=std_logic lab=r2n23}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l196 sig_type=std_logic lab=r2n24}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l197 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1900 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 400 0 0 {name=R2_25
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l198 sig_type=std_logic lab=r2n24}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l199 sig_type=std_logic lab=r2n25}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1980 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R2_26
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l201 sig_type=std_logic lab=r2n25}
C {devices/lab_pin.sym} 0 550 0 0 {name=l202 sig_type=std_logic lab=r2n26}
C {devices/lab_pin.sym} -20 520 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {string unit, as the first} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 520 0 0 {name=R2_27
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 490 0 0 {name=l204 sig_type=std_logic lab=r2n26}
C {devices/lab_pin.sym} 80 550 0 0 {name=l205 sig_type=std_logic lab=r2n27}
C {devices/lab_pin.sym} 60 520 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {string unit, as the first} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 520 0 0 {name=R2_28
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 490 0 0 {name=l207 sig_type=std_logic lab=r2n27}
C {devices/lab_pin.sym} 160 550 0 0 {name=l208 sig_type=std_logic lab=r2n28}
C {devices/lab_pin.sym} 140 520 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {string unit, as the first} 220 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 520 0 0 {name=R2_29
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 490 0 0 {name=l210 sig_type=std_logic lab=r2n28}
C {devices/lab_pin.sym} 240 550 0 0 {name=l211 sig_type=std_logic lab=r2n29}
C {devices/lab_pin.sym} 220 520 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {string unit, as the first} 300 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 520 0 0 {name=R2_30
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 490 0 0 {name=l213 sig_type=std_logic lab=r2n29}
C {devices/lab_pin.sym} 320 550 0 0 {name=l214 sig_type=std_logic lab=r2n30}
C {devices/lab_pin.sym} 300 520 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {string unit, as the first} 380 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 520 0 0 {name=R2_31
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 490 0 0 {name=l216 sig_type=std_logic lab=r2n30}
C {devices/lab_pin.sym} 400 550 0 0 {name=l217 sig_type=std_logic lab=r2n31}
C {devices/lab_pin.sym} 380 520 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {string unit, as the first} 460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 520 0 0 {name=R2_32
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 490 0 0 {name=l219 sig_type=std_logic lab=r2n31}
C {devices/lab_pin.sym} 480 550 0 0 {name=l220 sig_type=std_logic lab=r2n32}
C {devices/lab_pin.sym} 460 520 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {string unit, as the first} 540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 520 0 0 {name=R2_33
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 490 0 0 {name=l222 sig_type=std_logic lab=r2n32}
C {devices/lab_pin.sym} 560 550 0 0 {name=l223 sig_type=std_logic lab=r2n33}
C {devices/lab_pin.sym} 540 520 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {string unit, as the first} 620 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 520 0 0 {name=R2_34
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 490 0 0 {name=l225 sig_type=std_logic lab=r2n33}
C {devices/lab_pin.sym} 640 550 0 0 {name=l226 sig_type=std_logic lab=r2n34}
C {devices/lab_pin.sym} 620 520 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {string unit, as the first} 700 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 520 0 0 {name=R2_35
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 490 0 0 {name=l228 sig_type=std_logic lab=r2n34}
C {devices/lab_pin.sym} 720 550 0 0 {name=l229 sig_type=std_logic lab=r2n35}
C {devices/lab_pin.sym} 700 520 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {string unit, as the first} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 520 0 0 {name=R2_36
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 490 0 0 {name=l231 sig_type=std_logic lab=r2n35}
C {devices/lab_pin.sym} 800 550 0 0 {name=l232 sig_type=std_logic lab=r2n36}
C {devices/lab_pin.sym} 780 520 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {string unit, as the first} 860 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 520 0 0 {name=R2_37
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 490 0 0 {name=l234 sig_type=std_logic lab=r2n36}
C {devices/lab_pin.sym} 880 550 0 0 {name=l235 sig_type=std_logic lab=r2n37}
C {devices/lab_pin.sym} 860 520 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {string unit, as the first} 940 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 520 0 0 {name=R2_38
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 490 0 0 {name=l237 sig_type=std_logic lab=r2n37}
C {devices/lab_pin.sym} 960 550 0 0 {name=l238 sig_type=std_logic lab=r2n38}
C {devices/lab_pin.sym} 940 520 0 0 {name=l239 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1020 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 520 0 0 {name=R2_39
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 490 0 0 {name=l240 sig_type=std_logic lab=r2n38}
C {devices/lab_pin.sym} 1040 550 0 0 {name=l241 sig_type=std_logic lab=r2n39}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1100 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 520 0 0 {name=R2_40
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l243 sig_type=std_logic lab=r2n39}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l244 sig_type=std_logic lab=r2n40}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l245 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1180 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 520 0 0 {name=R2_41
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l246 sig_type=std_logic lab=r2n40}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l247 sig_type=std_logic lab=r2n41}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 520 0 0 {name=R2_42
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l249 sig_type=std_logic lab=r2n41}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l250 sig_type=std_logic lab=r2n42}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l251 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 520 0 0 {name=R2_43
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 490 0 0 {name=l252 sig_type=std_logic lab=r2n42}
C {devices/lab_pin.sym} 1360 550 0 0 {name=l253 sig_type=std_logic lab=r2n43}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1420 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 520 0 0 {name=R2_44
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 490 0 0 {name=l255 sig_type=std_logic lab=r2n43}
C {devices/lab_pin.sym} 1440 550 0 0 {name=l256 sig_type=std_logic lab=r2n44}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l257 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1500 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 520 0 0 {name=R2_45
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l258 sig_type=std_logic lab=r2n44}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l259 sig_type=std_logic lab=r2n45}
C {devices/lab_pin.sym} 1500 520 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1580 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 520 0 0 {name=R2_46
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l261 sig_type=std_logic lab=r2n45}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l262 sig_type=std_logic lab=r2n46}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l263 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1660 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 520 0 0 {name=R2_47
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 490 0 0 {name=l264 sig_type=std_logic lab=r2n46}
C {devices/lab_pin.sym} 1680 550 0 0 {name=l265 sig_type=std_logic lab=r2n47}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 520 0 0 {name=R2_48
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 490 0 0 {name=l267 sig_type=std_logic lab=r2n47}
C {devices/lab_pin.sym} 1760 550 0 0 {name=l268 sig_type=std_logic lab=r2n48}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l269 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1820 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 520 0 0 {name=R2_49
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 490 0 0 {name=l270 sig_type=std_logic lab=r2n48}
C {devices/lab_pin.sym} 1840 550 0 0 {name=l271 sig_type=std_logic lab=r2n49}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1900 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 520 0 0 {name=R2_50
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 490 0 0 {name=l273 sig_type=std_logic lab=r2n49}
C {devices/lab_pin.sym} 1920 550 0 0 {name=l274 sig_type=std_logic lab=r2n50}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l275 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1980 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R2_51
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l276 sig_type=std_logic lab=r2n50}
C {devices/lab_pin.sym} 0 670 0 0 {name=l277 sig_type=std_logic lab=r2n51}
C {devices/lab_pin.sym} -20 640 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {string unit, as the first} 60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 640 0 0 {name=R2_52
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 610 0 0 {name=l279 sig_type=std_logic lab=r2n51}
C {devices/lab_pin.sym} 80 670 0 0 {name=l280 sig_type=std_logic lab=r2n52}
C {devices/lab_pin.sym} 60 640 0 0 {name=l281 sig_type=std_logic lab=VSS}
T {string unit, as the first} 140 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 640 0 0 {name=R2_53
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 610 0 0 {name=l282 sig_type=std_logic lab=r2n52}
C {devices/lab_pin.sym} 160 670 0 0 {name=l283 sig_type=std_logic lab=r2n53}
C {devices/lab_pin.sym} 140 640 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {string unit, as the first} 220 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 640 0 0 {name=R2_54
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 610 0 0 {name=l285 sig_type=std_logic lab=r2n53}
C {devices/lab_pin.sym} 240 670 0 0 {name=l286 sig_type=std_logic lab=r2n54}
C {devices/lab_pin.sym} 220 640 0 0 {name=l287 sig_type=std_logic lab=VSS}
T {string unit, as the first} 300 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 640 0 0 {name=R2_55
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 610 0 0 {name=l288 sig_type=std_logic lab=r2n54}
C {devices/lab_pin.sym} 320 670 0 0 {name=l289 sig_type=std_logic lab=r2n55}
C {devices/lab_pin.sym} 300 640 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {string unit, as the first} 380 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 640 0 0 {name=R2_56
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 610 0 0 {name=l291 sig_type=std_logic lab=r2n55}
C {devices/lab_pin.sym} 400 670 0 0 {name=l292 sig_type=std_logic lab=r2n56}
C {devices/lab_pin.sym} 380 640 0 0 {name=l293 sig_type=std_logic lab=VSS}
T {string unit, as the first} 460 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 640 0 0 {name=R2_57
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 610 0 0 {name=l294 sig_type=std_logic lab=r2n56}
C {devices/lab_pin.sym} 480 670 0 0 {name=l295 sig_type=std_logic lab=r2n57}
C {devices/lab_pin.sym} 460 640 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {string unit, as the first} 540 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 640 0 0 {name=R2_58
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 610 0 0 {name=l297 sig_type=std_logic lab=r2n57}
C {devices/lab_pin.sym} 560 670 0 0 {name=l298 sig_type=std_logic lab=r2n58}
C {devices/lab_pin.sym} 540 640 0 0 {name=l299 sig_type=std_logic lab=VSS}
T {string unit, as the first} 620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 640 0 0 {name=R2_59
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 610 0 0 {name=l300 sig_type=std_logic lab=r2n58}
C {devices/lab_pin.sym} 640 670 0 0 {name=l301 sig_type=std_logic lab=r2n59}
C {devices/lab_pin.sym} 620 640 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {string unit, as the first} 700 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 640 0 0 {name=R2_60
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 610 0 0 {name=l303 sig_type=std_logic lab=r2n59}
C {devices/lab_pin.sym} 720 670 0 0 {name=l304 sig_type=std_logic lab=r2n60}
C {devices/lab_pin.sym} 700 640 0 0 {name=l305 sig_type=std_logic lab=VSS}
T {string unit, as the first} 780 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 640 0 0 {name=R2_61
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 610 0 0 {name=l306 sig_type=std_logic lab=r2n60}
C {devices/lab_pin.sym} 800 670 0 0 {name=l307 sig_type=std_logic lab=r2n61}
C {devices/lab_pin.sym} 780 640 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {string unit, as the first} 860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 640 0 0 {name=R2_62
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 610 0 0 {name=l309 sig_type=std_logic lab=r2n61}
C {devices/lab_pin.sym} 880 670 0 0 {name=l310 sig_type=std_logic lab=r2n62}
C {devices/lab_pin.sym} 860 640 0 0 {name=l311 sig_type=std_logic lab=VSS}
T {string unit, as the first} 940 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 640 0 0 {name=R2_63
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 610 0 0 {name=l312 sig_type=std_logic lab=r2n62}
C {devices/lab_pin.sym} 960 670 0 0 {name=l313 sig_type=std_logic lab=r2n63}
C {devices/lab_pin.sym} 940 640 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1020 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 640 0 0 {name=R2_64
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l315 sig_type=std_logic lab=r2n63}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l316 sig_type=std_logic lab=r2n64}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l317 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1100 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 640 0 0 {name=R2_65
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l318 sig_type=std_logic lab=r2n64}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {string unit, as the first} 1180 630 0 0 0.2 0.2 {}
