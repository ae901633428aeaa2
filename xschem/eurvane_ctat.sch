v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTAT GENERATOR} -300 -1200 0 0 0.4 0.4 {}
T {Q1 BIAS} -60 -1120 0 0 0.25 0.25 {}
T {BIAS} 340 -1120 0 0 0.25 0.25 {}
T {FOLDED CASCODE} 960 -1120 0 0 0.25 0.25 {}
T {R2 DRIVER} 2160 -1120 0 0 0.25 0.25 {}
T {START-UP} 2760 -1120 0 0 0.25 0.25 {}
T {WIRE LOAD ESTIMATES} 3300 -1120 0 0 0.25 0.25 {}
T {With the drivers off the amplifier slews C2 on 0.5 uA, 9 to 35 us. M26 pulls ctat_out down} 2760 -1090 0 0 0.25 0.25 {}
T {until R2 carries about two thirds of its current, then M25 holds kick low and M26 off.} 2760 -1065 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -950 0 0 {name=p3 lab=pg_ptat}
C {devices/iopin.sym} -300 -862 0 0 {name=p4 lab=pcas}
C {devices/iopin.sym} 2140 -620 0 1 {name=p5 lab=ctat_out}
C {devices/iopin.sym} 2620 -950 0 1 {name=p6 lab=pg_ctat}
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
T {PTAT unit, 1 uA} 40 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=M2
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
T {unit cascode} 40 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 -560 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
T {smallest pnp,} 60 -580 0 0 0.25 0.25 {}
T {VEB 0.57 V at 125 C} 60 -560 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 20 -850 1 0 {name=l1 sig_type=std_logic lab=q1s}
C {devices/lab_wire.sym} 20 -680 1 0 {name=l2 sig_type=std_logic lab=emitter}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=M3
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
T {PTAT unit for the bias diodes} 440 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=M4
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
C {devices/lab_wire.sym} 420 -850 1 0 {name=l3 sig_type=std_logic lab=biastop}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M5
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
T {two diodes share 1 uA,} 300 -170 0 0 0.25 0.25 {}
T {so each copy takes 0.5 uA} 300 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -300 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -300 0 0 {name=M21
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
T {0.5 uA into the fold bias diode} 700 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -900 0 0 {name=M20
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
T {fold bias diode,} 800 -820 0 0 0.25 0.25 {}
T {copy of M10} 800 -800 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 500 -380 0 0 {name=l4 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -900 0 0 {name=M10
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
T {0.5 uA, low Vdsat for the} 1680 -930 0 0 0.25 0.25 {}
T {output swing at ff 125 C} 1680 -910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -900 0 0 {name=M11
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=M12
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
T {wide, its low VGS} 1560 -650 0 0 0.25 0.25 {}
T {leaves 0.3 V across M10} 1560 -630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -700 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -560 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -560 0 0 {name=M15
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -420 0 0 {name=M16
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 -420 0 0 {name=M17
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
T {M10 and M11 matched, M12 and M13 matched,} 2050 -470 0 0 0.25 0.25 {}
T {M14 and M15 lvt cascodes leave 0.2 V across M16,} 2050 -450 0 0 0.25 0.25 {}
T {M16 and M17 wide-swing mirror, 32 um2 for matching} 2050 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -460 0 0 {name=M8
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
T {lvt in weak inversion,} 880 -560 0 0 0.25 0.25 {}
T {fits under VEB 0.57 V at 125 C} 880 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -460 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M7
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
T {tail 0.5 uA, low gm} 1140 -260 0 0 0.25 0.25 {}
T {sets the crossover} 1140 -240 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 960 -460 0 0 {name=l5 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 1160 -560 0 0 {name=l6 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l7 sig_type=std_logic lab=ncas}
C {devices/lab_wire.sym} 1120 -360 0 0 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1020 -840 0 0 {name=l9 sig_type=std_logic lab=folda}
C {devices/lab_wire.sym} 1220 -780 0 0 {name=l10 sig_type=std_logic lab=foldb}
C {devices/lab_wire.sym} 1440 -620 0 0 {name=l11 sig_type=std_logic lab=mirror}
C {devices/lab_wire.sym} 1520 -490 1 0 {name=l12 sig_type=std_logic lab=mirrors}
C {devices/lab_wire.sym} 1920 -490 1 0 {name=l13 sig_type=std_logic lab=outs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -650 2 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
T {C2 10 pF, dominant pole, referred to VDD like the gate} 2100 -590 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 1100 -960 0 0 {name=l14 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 1460 -560 0 0 {name=l15 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1860 -560 0 0 {name=l16 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -900 0 0 {name=M18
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -900 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -800 0 0 {name=M19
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -800 0 0 {name=M23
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
T {unit sources, match the sum copies, two units} 2160 -700 0 0 0.25 0.25 {}
T {so each K1 copy carries half the R2 current} 2160 -680 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 2320 -850 0 0 {name=l17 sig_type=std_logic lab=drives}
C {devices/lab_pin.sym} 2160 -800 0 0 {name=l18 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2420 -800 0 0 {name=l19 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2560 -740 0 1 {name=l20 sig_type=std_logic lab=r2top}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -900 0 0 {name=M24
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
T {1/8 PTAT unit, 0.10 to 0.21 uA pull-up} 2860 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -460 0 0 {name=M25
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
T {releases at r2top 0.41 to 0.56 V,} 2660 -400 0 0 0.25 0.25 {}
T {under VEB at every corner} 2660 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -460 0 0 {name=M26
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
T {long, 3.4 to 7.4 uA, so that} 3060 -540 0 0 0.25 0.25 {}
T {the drivers follow without overshoot} 3060 -520 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2760 -900 0 0 {name=l21 sig_type=std_logic lab=pg_ptat}
C {devices/lab_wire.sym} 2940 -600 0 0 {name=l22 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2780 -460 0 0 {name=l23 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 3040 -530 0 1 {name=l24 sig_type=std_logic lab=ctat_out}
C {devices/capa.sym} 3340 -400 0 0 {name=Cw1
m=1
value=20f}
C {devices/lab_pin.sym} 3320 -450 0 0 {name=l25 sig_type=std_logic lab=ctat_out}
C {devices/capa.sym} 3460 -400 0 0 {name=Cw2
m=1
value=50f}
C {devices/lab_pin.sym} 3440 -450 0 0 {name=l26 sig_type=std_logic lab=r2top}
C {devices/capa.sym} 3580 -400 0 0 {name=Cw3
m=1
value=10f}
C {devices/lab_pin.sym} 3560 -450 0 0 {name=l27 sig_type=std_logic lab=emitter}
C {devices/capa.sym} 3700 -400 0 0 {name=Cw4
m=1
value=10f}
C {devices/lab_pin.sym} 3680 -450 0 0 {name=l28 sig_type=std_logic lab=mirror}
C {devices/capa.sym} 3820 -400 0 0 {name=Cw5
m=1
value=5f}
C {devices/lab_pin.sym} 3800 -450 0 0 {name=l29 sig_type=std_logic lab=kick}
T {R2 (65 UNITS) of res_high_po W=1 L=20, the same unit as R1, R3 and R4, in rows of 13} -300 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2_1
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 200 2 0 {name=R2_2
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 200 0 0 {name=R2_3
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 200 2 0 {name=R2_4
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 200 0 0 {name=R2_5
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 200 2 0 {name=R2_6
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 200 0 0 {name=R2_7
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 200 2 0 {name=R2_8
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=R2_9
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 200 2 0 {name=R2_10
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R2_11
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 200 2 0 {name=R2_12
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 200 0 0 {name=R2_13
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 420 2 0 {name=R2_14
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 420 0 0 {name=R2_15
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 420 2 0 {name=R2_16
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 420 0 0 {name=R2_17
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 420 2 0 {name=R2_18
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 420 0 0 {name=R2_19
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 420 2 0 {name=R2_20
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 420 0 0 {name=R2_21
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 420 2 0 {name=R2_22
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 420 0 0 {name=R2_23
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 420 2 0 {name=R2_24
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 420 0 0 {name=R2_25
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 420 2 0 {name=R2_26
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R2_27
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 640 2 0 {name=R2_28
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 640 0 0 {name=R2_29
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 640 2 0 {name=R2_30
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 640 0 0 {name=R2_31
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 640 2 0 {name=R2_32
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 640 0 0 {name=R2_33
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 640 2 0 {name=R2_34
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 640 0 0 {name=R2_35
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 640 2 0 {name=R2_36
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 640 0 0 {name=R2_37
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 640 2 0 {name=R2_38
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 640 0 0 {name=R2_39
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 860 2 0 {name=R2_40
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 860 0 0 {name=R2_41
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 860 2 0 {name=R2_42
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 860 0 0 {name=R2_43
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 860 2 0 {name=R2_44
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 860 0 0 {name=R2_45
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 860 2 0 {name=R2_46
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 860 0 0 {name=R2_47
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 860 2 0 {name=R2_48
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 860 0 0 {name=R2_49
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 860 2 0 {name=R2_50
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 860 0 0 {name=R2_51
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 860 2 0 {name=R2_52
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1080 0 0 {name=R2_53
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 1080 2 0 {name=R2_54
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 280 1080 0 0 {name=R2_55
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 1080 2 0 {name=R2_56
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 560 1080 0 0 {name=R2_57
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 1080 2 0 {name=R2_58
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 1080 0 0 {name=R2_59
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 1080 2 0 {name=R2_60
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 1080 0 0 {name=R2_61
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 1080 2 0 {name=R2_62
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 1080 0 0 {name=R2_63
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 1080 2 0 {name=R2_64
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 1080 0 0 {name=R2_65
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 70 230 2 0 {name=l30 sig_type=std_logic lab=r2n1}
C {devices/lab_wire.sym} 210 170 0 0 {name=l31 sig_type=std_logic lab=r2n2}
C {devices/lab_wire.sym} 350 230 2 0 {name=l32 sig_type=std_logic lab=r2n3}
C {devices/lab_wire.sym} 490 170 0 0 {name=l33 sig_type=std_logic lab=r2n4}
C {devices/lab_wire.sym} 630 230 2 0 {name=l34 sig_type=std_logic lab=r2n5}
C {devices/lab_wire.sym} 770 170 0 0 {name=l35 sig_type=std_logic lab=r2n6}
C {devices/lab_wire.sym} 910 230 2 0 {name=l36 sig_type=std_logic lab=r2n7}
C {devices/lab_wire.sym} 1050 170 0 0 {name=l37 sig_type=std_logic lab=r2n8}
C {devices/lab_wire.sym} 1190 230 2 0 {name=l38 sig_type=std_logic lab=r2n9}
C {devices/lab_wire.sym} 1330 170 0 0 {name=l39 sig_type=std_logic lab=r2n10}
C {devices/lab_wire.sym} 1470 230 2 0 {name=l40 sig_type=std_logic lab=r2n11}
C {devices/lab_wire.sym} 1610 170 0 0 {name=l41 sig_type=std_logic lab=r2n12}
C {devices/lab_pin.sym} 1740 230 0 1 {name=l42 sig_type=std_logic lab=r2n13}
C {devices/lab_pin.sym} -60 450 0 0 {name=l43 sig_type=std_logic lab=r2n13}
C {devices/lab_wire.sym} 70 390 0 0 {name=l44 sig_type=std_logic lab=r2n14}
C {devices/lab_wire.sym} 210 450 2 0 {name=l45 sig_type=std_logic lab=r2n15}
C {devices/lab_wire.sym} 350 390 0 0 {name=l46 sig_type=std_logic lab=r2n16}
C {devices/lab_wire.sym} 490 450 2 0 {name=l47 sig_type=std_logic lab=r2n17}
C {devices/lab_wire.sym} 630 390 0 0 {name=l48 sig_type=std_logic lab=r2n18}
C {devices/lab_wire.sym} 770 450 2 0 {name=l49 sig_type=std_logic lab=r2n19}
C {devices/lab_wire.sym} 910 390 0 0 {name=l50 sig_type=std_logic lab=r2n20}
C {devices/lab_wire.sym} 1050 450 2 0 {name=l51 sig_type=std_logic lab=r2n21}
C {devices/lab_wire.sym} 1190 390 0 0 {name=l52 sig_type=std_logic lab=r2n22}
C {devices/lab_wire.sym} 1330 450 2 0 {name=l53 sig_type=std_logic lab=r2n23}
C {devices/lab_wire.sym} 1470 390 0 0 {name=l54 sig_type=std_logic lab=r2n24}
C {devices/lab_wire.sym} 1610 450 2 0 {name=l55 sig_type=std_logic lab=r2n25}
C {devices/lab_pin.sym} 1740 390 0 1 {name=l56 sig_type=std_logic lab=r2n26}
C {devices/lab_pin.sym} -60 610 0 0 {name=l57 sig_type=std_logic lab=r2n26}
C {devices/lab_wire.sym} 70 670 2 0 {name=l58 sig_type=std_logic lab=r2n27}
C {devices/lab_wire.sym} 210 610 0 0 {name=l59 sig_type=std_logic lab=r2n28}
C {devices/lab_wire.sym} 350 670 2 0 {name=l60 sig_type=std_logic lab=r2n29}
C {devices/lab_wire.sym} 490 610 0 0 {name=l61 sig_type=std_logic lab=r2n30}
C {devices/lab_wire.sym} 630 670 2 0 {name=l62 sig_type=std_logic lab=r2n31}
C {devices/lab_wire.sym} 770 610 0 0 {name=l63 sig_type=std_logic lab=r2n32}
C {devices/lab_wire.sym} 910 670 2 0 {name=l64 sig_type=std_logic lab=r2n33}
C {devices/lab_wire.sym} 1050 610 0 0 {name=l65 sig_type=std_logic lab=r2n34}
C {devices/lab_wire.sym} 1190 670 2 0 {name=l66 sig_type=std_logic lab=r2n35}
C {devices/lab_wire.sym} 1330 610 0 0 {name=l67 sig_type=std_logic lab=r2n36}
C {devices/lab_wire.sym} 1470 670 2 0 {name=l68 sig_type=std_logic lab=r2n37}
C {devices/lab_wire.sym} 1610 610 0 0 {name=l69 sig_type=std_logic lab=r2n38}
C {devices/lab_pin.sym} 1740 670 0 1 {name=l70 sig_type=std_logic lab=r2n39}
C {devices/lab_pin.sym} -60 890 0 0 {name=l71 sig_type=std_logic lab=r2n39}
C {devices/lab_wire.sym} 70 830 0 0 {name=l72 sig_type=std_logic lab=r2n40}
C {devices/lab_wire.sym} 210 890 2 0 {name=l73 sig_type=std_logic lab=r2n41}
C {devices/lab_wire.sym} 350 830 0 0 {name=l74 sig_type=std_logic lab=r2n42}
C {devices/lab_wire.sym} 490 890 2 0 {name=l75 sig_type=std_logic lab=r2n43}
C {devices/lab_wire.sym} 630 830 0 0 {name=l76 sig_type=std_logic lab=r2n44}
C {devices/lab_wire.sym} 770 890 2 0 {name=l77 sig_type=std_logic lab=r2n45}
C {devices/lab_wire.sym} 910 830 0 0 {name=l78 sig_type=std_logic lab=r2n46}
C {devices/lab_wire.sym} 1050 890 2 0 {name=l79 sig_type=std_logic lab=r2n47}
C {devices/lab_wire.sym} 1190 830 0 0 {name=l80 sig_type=std_logic lab=r2n48}
C {devices/lab_wire.sym} 1330 890 2 0 {name=l81 sig_type=std_logic lab=r2n49}
C {devices/lab_wire.sym} 1470 830 0 0 {name=l82 sig_type=std_logic lab=r2n50}
C {devices/lab_wire.sym} 1610 890 2 0 {name=l83 sig_type=std_logic lab=r2n51}
C {devices/lab_pin.sym} 1740 830 0 1 {name=l84 sig_type=std_logic lab=r2n52}
C {devices/lab_pin.sym} -60 1050 0 0 {name=l85 sig_type=std_logic lab=r2n52}
C {devices/lab_wire.sym} 70 1110 2 0 {name=l86 sig_type=std_logic lab=r2n53}
C {devices/lab_wire.sym} 210 1050 0 0 {name=l87 sig_type=std_logic lab=r2n54}
C {devices/lab_wire.sym} 350 1110 2 0 {name=l88 sig_type=std_logic lab=r2n55}
C {devices/lab_wire.sym} 490 1050 0 0 {name=l89 sig_type=std_logic lab=r2n56}
C {devices/lab_wire.sym} 630 1110 2 0 {name=l90 sig_type=std_logic lab=r2n57}
C {devices/lab_wire.sym} 770 1050 0 0 {name=l91 sig_type=std_logic lab=r2n58}
C {devices/lab_wire.sym} 910 1110 2 0 {name=l92 sig_type=std_logic lab=r2n59}
C {devices/lab_wire.sym} 1050 1050 0 0 {name=l93 sig_type=std_logic lab=r2n60}
C {devices/lab_wire.sym} 1190 1110 2 0 {name=l94 sig_type=std_logic lab=r2n61}
C {devices/lab_wire.sym} 1330 1050 0 0 {name=l95 sig_type=std_logic lab=r2n62}
C {devices/lab_wire.sym} 1470 1110 2 0 {name=l96 sig_type=std_logic lab=r2n63}
C {devices/lab_wire.sym} 1610 1050 0 0 {name=l97 sig_type=std_logic lab=r2n64}
C {devices/lab_pin.sym} -60 170 0 0 {name=l98 sig_type=std_logic lab=r2top}
C {devices/lab_pin.sym} 80 -900 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -800 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -900 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -800 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -900 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -460 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -460 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -900 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -900 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -700 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -700 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -560 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -560 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -420 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 -900 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -800 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -900 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -800 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -900 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -460 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 -460 0 1 {name=l124 sig_type=std_logic lab=VSS}
N 20 -870 20 -850 {lab=q1s}
N 20 -850 20 -830 {lab=q1s}
N 20 -770 20 -680 {lab=emitter}
N 20 -680 20 -590 {lab=emitter}
N -20 -560 -60 -560 {lab=VSS}
N -60 -560 -60 -200 {lab=VSS}
N 20 -530 20 -200 {lab=VSS}
N 420 -870 420 -850 {lab=biastop}
N 420 -850 420 -830 {lab=biastop}
N 420 -770 420 -380 {lab=ncas}
N 420 -380 420 -330 {lab=ncas}
N 380 -380 420 -380 {lab=ncas}
N 420 -380 500 -380 {lab=ncas}
N 500 -380 560 -380 {lab=ncas}
N 560 -380 600 -380 {lab=ncas}
N 600 -380 740 -380 {lab=ncas}
N 380 -300 380 -380 {lab=ncas}
N 560 -300 560 -380 {lab=ncas}
N 740 -300 740 -380 {lab=ncas}
N 600 -330 600 -380 {lab=ncas}
N 780 -870 780 -800 {lab=pfold}
N 780 -800 780 -330 {lab=pfold}
N 780 -800 720 -800 {lab=pfold}
N 720 -800 720 -900 {lab=pfold}
N 720 -900 740 -900 {lab=pfold}
N 740 -900 740 -960 {lab=pfold}
N 980 -460 960 -460 {lab=r2top}
N 1180 -460 1160 -460 {lab=emitter}
N 1160 -460 1160 -560 {lab=emitter}
N 1080 -300 1060 -300 {lab=ncas}
N 1020 -430 1020 -360 {lab=tail}
N 1220 -430 1220 -360 {lab=tail}
N 1120 -330 1120 -360 {lab=tail}
N 1020 -360 1120 -360 {lab=tail}
N 1120 -360 1220 -360 {lab=tail}
N 1020 -490 1020 -840 {lab=folda}
N 1020 -840 1520 -840 {lab=folda}
N 1220 -490 1220 -780 {lab=foldb}
N 1220 -780 1920 -780 {lab=foldb}
N 1520 -870 1520 -840 {lab=folda}
N 1520 -840 1520 -730 {lab=folda}
N 1920 -870 1920 -780 {lab=foldb}
N 1920 -780 1920 -730 {lab=foldb}
N 1520 -670 1520 -620 {lab=mirror}
N 1520 -620 1520 -590 {lab=mirror}
N 1520 -620 1440 -620 {lab=mirror}
N 1440 -620 1440 -505 {lab=mirror}
N 1440 -505 1480 -505 {lab=mirror}
N 1480 -505 1880 -505 {lab=mirror}
N 1480 -420 1480 -505 {lab=mirror}
N 1880 -420 1880 -505 {lab=mirror}
N 1520 -530 1520 -490 {lab=mirrors}
N 1520 -490 1520 -450 {lab=mirrors}
N 1920 -530 1920 -490 {lab=outs}
N 1920 -490 1920 -450 {lab=outs}
N 1920 -670 1920 -620 {lab=ctat_out}
N 1920 -620 1920 -590 {lab=ctat_out}
N 1920 -620 2060 -620 {lab=ctat_out}
N 2060 -620 2140 -620 {lab=ctat_out}
N 1480 -700 1480 -750 {lab=pfold}
N 1880 -700 1880 -750 {lab=pfold}
N 1480 -900 1480 -960 {lab=pfold}
N 1880 -900 1880 -960 {lab=pfold}
N 740 -960 1100 -960 {lab=pfold}
N 1100 -960 1440 -960 {lab=pfold}
N 1440 -960 1480 -960 {lab=pfold}
N 1480 -960 1880 -960 {lab=pfold}
N 1440 -960 1440 -750 {lab=pfold}
N 1440 -750 1480 -750 {lab=pfold}
N 1480 -750 1880 -750 {lab=pfold}
N 1480 -560 1460 -560 {lab=ncas}
N 1880 -560 1860 -560 {lab=ncas}
N 2220 -870 2220 -850 {lab=drives}
N 2220 -850 2220 -830 {lab=drives}
N 2480 -870 2480 -850 {lab=drives}
N 2480 -850 2480 -830 {lab=drives}
N 2220 -850 2320 -850 {lab=drives}
N 2320 -850 2480 -850 {lab=drives}
N 2220 -770 2220 -740 {lab=r2top}
N 2180 -800 2160 -800 {lab=pcas}
N 2480 -770 2480 -740 {lab=r2top}
N 2440 -800 2420 -800 {lab=pcas}
N 2220 -740 2480 -740 {lab=r2top}
N 2480 -740 2560 -740 {lab=r2top}
N 2180 -950 2440 -950 {lab=pg_ctat}
N 2440 -950 2620 -950 {lab=pg_ctat}
N 2180 -900 2180 -950 {lab=pg_ctat}
N 2440 -900 2440 -950 {lab=pg_ctat}
N 2780 -900 2760 -900 {lab=pg_ptat}
N 2820 -870 2820 -600 {lab=kick}
N 2820 -600 2820 -490 {lab=kick}
N 2820 -600 2940 -600 {lab=kick}
N 2940 -600 2940 -460 {lab=kick}
N 2940 -460 2980 -460 {lab=kick}
N 3020 -490 3020 -530 {lab=ctat_out}
N 3020 -530 3040 -530 {lab=ctat_out}
N 3340 -430 3340 -450 {lab=ctat_out}
N 3340 -450 3320 -450 {lab=ctat_out}
N 3340 -370 3340 -200 {lab=VSS}
N 3460 -430 3460 -450 {lab=r2top}
N 3460 -450 3440 -450 {lab=r2top}
N 3460 -370 3460 -200 {lab=VSS}
N 3580 -430 3580 -450 {lab=emitter}
N 3580 -450 3560 -450 {lab=emitter}
N 3580 -370 3580 -200 {lab=VSS}
N 3700 -430 3700 -450 {lab=mirror}
N 3700 -450 3680 -450 {lab=mirror}
N 3700 -370 3700 -200 {lab=VSS}
N 3820 -430 3820 -450 {lab=kick}
N 3820 -450 3800 -450 {lab=kick}
N 3820 -370 3820 -200 {lab=VSS}
N -20 200 -30 200 {lab=VSS}
N -30 200 -30 290 {lab=VSS}
N 160 200 170 200 {lab=VSS}
N 170 200 170 290 {lab=VSS}
N 260 200 250 200 {lab=VSS}
N 250 200 250 290 {lab=VSS}
N 440 200 450 200 {lab=VSS}
N 450 200 450 290 {lab=VSS}
N 540 200 530 200 {lab=VSS}
N 530 200 530 290 {lab=VSS}
N 720 200 730 200 {lab=VSS}
N 730 200 730 290 {lab=VSS}
N 820 200 810 200 {lab=VSS}
N 810 200 810 290 {lab=VSS}
N 1000 200 1010 200 {lab=VSS}
N 1010 200 1010 290 {lab=VSS}
N 1100 200 1090 200 {lab=VSS}
N 1090 200 1090 290 {lab=VSS}
N 1280 200 1290 200 {lab=VSS}
N 1290 200 1290 290 {lab=VSS}
N 1380 200 1370 200 {lab=VSS}
N 1370 200 1370 290 {lab=VSS}
N 1560 200 1570 200 {lab=VSS}
N 1570 200 1570 290 {lab=VSS}
N 1660 200 1650 200 {lab=VSS}
N 1650 200 1650 290 {lab=VSS}
N 20 420 30 420 {lab=VSS}
N 30 420 30 510 {lab=VSS}
N 120 420 110 420 {lab=VSS}
N 110 420 110 510 {lab=VSS}
N 300 420 310 420 {lab=VSS}
N 310 420 310 510 {lab=VSS}
N 400 420 390 420 {lab=VSS}
N 390 420 390 510 {lab=VSS}
N 580 420 590 420 {lab=VSS}
N 590 420 590 510 {lab=VSS}
N 680 420 670 420 {lab=VSS}
N 670 420 670 510 {lab=VSS}
N 860 420 870 420 {lab=VSS}
N 870 420 870 510 {lab=VSS}
N 960 420 950 420 {lab=VSS}
N 950 420 950 510 {lab=VSS}
N 1140 420 1150 420 {lab=VSS}
N 1150 420 1150 510 {lab=VSS}
N 1240 420 1230 420 {lab=VSS}
N 1230 420 1230 510 {lab=VSS}
N 1420 420 1430 420 {lab=VSS}
N 1430 420 1430 510 {lab=VSS}
N 1520 420 1510 420 {lab=VSS}
N 1510 420 1510 510 {lab=VSS}
N 1700 420 1710 420 {lab=VSS}
N 1710 420 1710 510 {lab=VSS}
N -20 640 -30 640 {lab=VSS}
N -30 640 -30 730 {lab=VSS}
N 160 640 170 640 {lab=VSS}
N 170 640 170 730 {lab=VSS}
N 260 640 250 640 {lab=VSS}
N 250 640 250 730 {lab=VSS}
N 440 640 450 640 {lab=VSS}
N 450 640 450 730 {lab=VSS}
N 540 640 530 640 {lab=VSS}
N 530 640 530 730 {lab=VSS}
N 720 640 730 640 {lab=VSS}
N 730 640 730 730 {lab=VSS}
N 820 640 810 640 {lab=VSS}
N 810 640 810 730 {lab=VSS}
N 1000 640 1010 640 {lab=VSS}
N 1010 640 1010 730 {lab=VSS}
N 1100 640 1090 640 {lab=VSS}
N 1090 640 1090 730 {lab=VSS}
N 1280 640 1290 640 {lab=VSS}
N 1290 640 1290 730 {lab=VSS}
N 1380 640 1370 640 {lab=VSS}
N 1370 640 1370 730 {lab=VSS}
N 1560 640 1570 640 {lab=VSS}
N 1570 640 1570 730 {lab=VSS}
N 1660 640 1650 640 {lab=VSS}
N 1650 640 1650 730 {lab=VSS}
N 20 860 30 860 {lab=VSS}
N 30 860 30 950 {lab=VSS}
N 120 860 110 860 {lab=VSS}
N 110 860 110 950 {lab=VSS}
N 300 860 310 860 {lab=VSS}
N 310 860 310 950 {lab=VSS}
N 400 860 390 860 {lab=VSS}
N 390 860 390 950 {lab=VSS}
N 580 860 590 860 {lab=VSS}
N 590 860 590 950 {lab=VSS}
N 680 860 670 860 {lab=VSS}
N 670 860 670 950 {lab=VSS}
N 860 860 870 860 {lab=VSS}
N 870 860 870 950 {lab=VSS}
N 960 860 950 860 {lab=VSS}
N 950 860 950 950 {lab=VSS}
N 1140 860 1150 860 {lab=VSS}
N 1150 860 1150 950 {lab=VSS}
N 1240 860 1230 860 {lab=VSS}
N 1230 860 1230 950 {lab=VSS}
N 1420 860 1430 860 {lab=VSS}
N 1430 860 1430 950 {lab=VSS}
N 1520 860 1510 860 {lab=VSS}
N 1510 860 1510 950 {lab=VSS}
N 1700 860 1710 860 {lab=VSS}
N 1710 860 1710 950 {lab=VSS}
N -20 1080 -30 1080 {lab=VSS}
N -30 1080 -30 1170 {lab=VSS}
N 160 1080 170 1080 {lab=VSS}
N 170 1080 170 1170 {lab=VSS}
N 260 1080 250 1080 {lab=VSS}
N 250 1080 250 1170 {lab=VSS}
N 440 1080 450 1080 {lab=VSS}
N 450 1080 450 1170 {lab=VSS}
N 540 1080 530 1080 {lab=VSS}
N 530 1080 530 1170 {lab=VSS}
N 720 1080 730 1080 {lab=VSS}
N 730 1080 730 1170 {lab=VSS}
N 820 1080 810 1080 {lab=VSS}
N 810 1080 810 1170 {lab=VSS}
N 1000 1080 1010 1080 {lab=VSS}
N 1010 1080 1010 1170 {lab=VSS}
N 1100 1080 1090 1080 {lab=VSS}
N 1090 1080 1090 1170 {lab=VSS}
N 1280 1080 1290 1080 {lab=VSS}
N 1290 1080 1290 1170 {lab=VSS}
N 1380 1080 1370 1080 {lab=VSS}
N 1370 1080 1370 1170 {lab=VSS}
N 1560 1080 1570 1080 {lab=VSS}
N 1570 1080 1570 1170 {lab=VSS}
N 1660 1080 1650 1080 {lab=VSS}
N 1650 1080 1650 1170 {lab=VSS}
N 0 230 70 230 {lab=r2n1}
N 70 230 140 230 {lab=r2n1}
N 140 170 210 170 {lab=r2n2}
N 210 170 280 170 {lab=r2n2}
N 280 230 350 230 {lab=r2n3}
N 350 230 420 230 {lab=r2n3}
N 420 170 490 170 {lab=r2n4}
N 490 170 560 170 {lab=r2n4}
N 560 230 630 230 {lab=r2n5}
N 630 230 700 230 {lab=r2n5}
N 700 170 770 170 {lab=r2n6}
N 770 170 840 170 {lab=r2n6}
N 840 230 910 230 {lab=r2n7}
N 910 230 980 230 {lab=r2n7}
N 980 170 1050 170 {lab=r2n8}
N 1050 170 1120 170 {lab=r2n8}
N 1120 230 1190 230 {lab=r2n9}
N 1190 230 1260 230 {lab=r2n9}
N 1260 170 1330 170 {lab=r2n10}
N 1330 170 1400 170 {lab=r2n10}
N 1400 230 1470 230 {lab=r2n11}
N 1470 230 1540 230 {lab=r2n11}
N 1540 170 1610 170 {lab=r2n12}
N 1610 170 1680 170 {lab=r2n12}
N 1680 230 1740 230 {lab=r2n13}
N 0 450 -60 450 {lab=r2n13}
N 0 390 70 390 {lab=r2n14}
N 70 390 140 390 {lab=r2n14}
N 140 450 210 450 {lab=r2n15}
N 210 450 280 450 {lab=r2n15}
N 280 390 350 390 {lab=r2n16}
N 350 390 420 390 {lab=r2n16}
N 420 450 490 450 {lab=r2n17}
N 490 450 560 450 {lab=r2n17}
N 560 390 630 390 {lab=r2n18}
N 630 390 700 390 {lab=r2n18}
N 700 450 770 450 {lab=r2n19}
N 770 450 840 450 {lab=r2n19}
N 840 390 910 390 {lab=r2n20}
N 910 390 980 390 {lab=r2n20}
N 980 450 1050 450 {lab=r2n21}
N 1050 450 1120 450 {lab=r2n21}
N 1120 390 1190 390 {lab=r2n22}
N 1190 390 1260 390 {lab=r2n22}
N 1260 450 1330 450 {lab=r2n23}
N 1330 450 1400 450 {lab=r2n23}
N 1400 390 1470 390 {lab=r2n24}
N 1470 390 1540 390 {lab=r2n24}
N 1540 450 1610 450 {lab=r2n25}
N 1610 450 1680 450 {lab=r2n25}
N 1680 390 1740 390 {lab=r2n26}
N 0 610 -60 610 {lab=r2n26}
N 0 670 70 670 {lab=r2n27}
N 70 670 140 670 {lab=r2n27}
N 140 610 210 610 {lab=r2n28}
N 210 610 280 610 {lab=r2n28}
N 280 670 350 670 {lab=r2n29}
N 350 670 420 670 {lab=r2n29}
N 420 610 490 610 {lab=r2n30}
N 490 610 560 610 {lab=r2n30}
N 560 670 630 670 {lab=r2n31}
N 630 670 700 670 {lab=r2n31}
N 700 610 770 610 {lab=r2n32}
N 770 610 840 610 {lab=r2n32}
N 840 670 910 670 {lab=r2n33}
N 910 670 980 670 {lab=r2n33}
N 980 610 1050 610 {lab=r2n34}
N 1050 610 1120 610 {lab=r2n34}
N 1120 670 1190 670 {lab=r2n35}
N 1190 670 1260 670 {lab=r2n35}
N 1260 610 1330 610 {lab=r2n36}
N 1330 610 1400 610 {lab=r2n36}
N 1400 670 1470 670 {lab=r2n37}
N 1470 670 1540 670 {lab=r2n37}
N 1540 610 1610 610 {lab=r2n38}
N 1610 610 1680 610 {lab=r2n38}
N 1680 670 1740 670 {lab=r2n39}
N 0 890 -60 890 {lab=r2n39}
N 0 830 70 830 {lab=r2n40}
N 70 830 140 830 {lab=r2n40}
N 140 890 210 890 {lab=r2n41}
N 210 890 280 890 {lab=r2n41}
N 280 830 350 830 {lab=r2n42}
N 350 830 420 830 {lab=r2n42}
N 420 890 490 890 {lab=r2n43}
N 490 890 560 890 {lab=r2n43}
N 560 830 630 830 {lab=r2n44}
N 630 830 700 830 {lab=r2n44}
N 700 890 770 890 {lab=r2n45}
N 770 890 840 890 {lab=r2n45}
N 840 830 910 830 {lab=r2n46}
N 910 830 980 830 {lab=r2n46}
N 980 890 1050 890 {lab=r2n47}
N 1050 890 1120 890 {lab=r2n47}
N 1120 830 1190 830 {lab=r2n48}
N 1190 830 1260 830 {lab=r2n48}
N 1260 890 1330 890 {lab=r2n49}
N 1330 890 1400 890 {lab=r2n49}
N 1400 830 1470 830 {lab=r2n50}
N 1470 830 1540 830 {lab=r2n50}
N 1540 890 1610 890 {lab=r2n51}
N 1610 890 1680 890 {lab=r2n51}
N 1680 830 1740 830 {lab=r2n52}
N 0 1050 -60 1050 {lab=r2n52}
N 0 1110 70 1110 {lab=r2n53}
N 70 1110 140 1110 {lab=r2n53}
N 140 1050 210 1050 {lab=r2n54}
N 210 1050 280 1050 {lab=r2n54}
N 280 1110 350 1110 {lab=r2n55}
N 350 1110 420 1110 {lab=r2n55}
N 420 1050 490 1050 {lab=r2n56}
N 490 1050 560 1050 {lab=r2n56}
N 560 1110 630 1110 {lab=r2n57}
N 630 1110 700 1110 {lab=r2n57}
N 700 1050 770 1050 {lab=r2n58}
N 770 1050 840 1050 {lab=r2n58}
N 840 1110 910 1110 {lab=r2n59}
N 910 1110 980 1110 {lab=r2n59}
N 980 1050 1050 1050 {lab=r2n60}
N 1050 1050 1120 1050 {lab=r2n60}
N 1120 1110 1190 1110 {lab=r2n61}
N 1190 1110 1260 1110 {lab=r2n61}
N 1260 1050 1330 1050 {lab=r2n62}
N 1330 1050 1400 1050 {lab=r2n62}
N 1400 1110 1470 1110 {lab=r2n63}
N 1470 1110 1540 1110 {lab=r2n63}
N 1540 1050 1610 1050 {lab=r2n64}
N 1610 1050 1680 1050 {lab=r2n64}
N 0 170 -60 170 {lab=r2top}
N 1680 1110 1680 1170 {lab=VSS}
N -300 290 -30 290 {lab=VSS}
N -30 290 170 290 {lab=VSS}
N 170 290 250 290 {lab=VSS}
N 250 290 450 290 {lab=VSS}
N 450 290 530 290 {lab=VSS}
N 530 290 730 290 {lab=VSS}
N 730 290 810 290 {lab=VSS}
N 810 290 1010 290 {lab=VSS}
N 1010 290 1090 290 {lab=VSS}
N 1090 290 1290 290 {lab=VSS}
N 1290 290 1370 290 {lab=VSS}
N 1370 290 1570 290 {lab=VSS}
N 1570 290 1650 290 {lab=VSS}
N -300 510 30 510 {lab=VSS}
N 30 510 110 510 {lab=VSS}
N 110 510 310 510 {lab=VSS}
N 310 510 390 510 {lab=VSS}
N 390 510 590 510 {lab=VSS}
N 590 510 670 510 {lab=VSS}
N 670 510 870 510 {lab=VSS}
N 870 510 950 510 {lab=VSS}
N 950 510 1150 510 {lab=VSS}
N 1150 510 1230 510 {lab=VSS}
N 1230 510 1430 510 {lab=VSS}
N 1430 510 1510 510 {lab=VSS}
N 1510 510 1710 510 {lab=VSS}
N -300 730 -30 730 {lab=VSS}
N -30 730 170 730 {lab=VSS}
N 170 730 250 730 {lab=VSS}
N 250 730 450 730 {lab=VSS}
N 450 730 530 730 {lab=VSS}
N 530 730 730 730 {lab=VSS}
N 730 730 810 730 {lab=VSS}
N 810 730 1010 730 {lab=VSS}
N 1010 730 1090 730 {lab=VSS}
N 1090 730 1290 730 {lab=VSS}
N 1290 730 1370 730 {lab=VSS}
N 1370 730 1570 730 {lab=VSS}
N 1570 730 1650 730 {lab=VSS}
N -300 950 30 950 {lab=VSS}
N 30 950 110 950 {lab=VSS}
N 110 950 310 950 {lab=VSS}
N 310 950 390 950 {lab=VSS}
N 390 950 590 950 {lab=VSS}
N 590 950 670 950 {lab=VSS}
N 670 950 870 950 {lab=VSS}
N 870 950 950 950 {lab=VSS}
N 950 950 1150 950 {lab=VSS}
N 1150 950 1230 950 {lab=VSS}
N 1230 950 1430 950 {lab=VSS}
N 1430 950 1510 950 {lab=VSS}
N 1510 950 1710 950 {lab=VSS}
N -300 1170 -30 1170 {lab=VSS}
N -30 1170 170 1170 {lab=VSS}
N 170 1170 250 1170 {lab=VSS}
N 250 1170 450 1170 {lab=VSS}
N 450 1170 530 1170 {lab=VSS}
N 530 1170 730 1170 {lab=VSS}
N 730 1170 810 1170 {lab=VSS}
N 810 1170 1010 1170 {lab=VSS}
N 1010 1170 1090 1170 {lab=VSS}
N 1090 1170 1290 1170 {lab=VSS}
N 1290 1170 1370 1170 {lab=VSS}
N 1370 1170 1570 1170 {lab=VSS}
N 1570 1170 1650 1170 {lab=VSS}
N 1650 1170 1680 1170 {lab=VSS}
N -300 -200 -300 290 {lab=VSS}
N -300 290 -300 510 {lab=VSS}
N -300 510 -300 730 {lab=VSS}
N -300 730 -300 950 {lab=VSS}
N -300 950 -300 1170 {lab=VSS}
N 20 -930 20 -1000 {lab=VDD}
N 20 -900 80 -900 {lab=VDD}
N 20 -800 80 -800 {lab=VDD}
N 420 -930 420 -1000 {lab=VDD}
N 420 -900 480 -900 {lab=VDD}
N 420 -800 480 -800 {lab=VDD}
N 420 -270 420 -200 {lab=VSS}
N 420 -300 480 -300 {lab=VSS}
N 600 -270 600 -200 {lab=VSS}
N 600 -300 660 -300 {lab=VSS}
N 780 -270 780 -200 {lab=VSS}
N 780 -300 840 -300 {lab=VSS}
N 780 -930 780 -1000 {lab=VDD}
N 780 -900 840 -900 {lab=VDD}
N 1120 -270 1120 -200 {lab=VSS}
N 1120 -300 1180 -300 {lab=VSS}
N 1020 -460 1080 -460 {lab=VSS}
N 1220 -460 1280 -460 {lab=VSS}
N 1520 -930 1520 -1000 {lab=VDD}
N 1520 -900 1580 -900 {lab=VDD}
N 1920 -930 1920 -1000 {lab=VDD}
N 1920 -900 1980 -900 {lab=VDD}
N 1520 -700 1580 -700 {lab=VDD}
N 1920 -700 1980 -700 {lab=VDD}
N 1520 -560 1580 -560 {lab=VSS}
N 1920 -560 1980 -560 {lab=VSS}
N 1520 -390 1520 -200 {lab=VSS}
N 1520 -420 1580 -420 {lab=VSS}
N 1920 -390 1920 -200 {lab=VSS}
N 1920 -420 1980 -420 {lab=VSS}
N 2220 -930 2220 -1000 {lab=VDD}
N 2220 -900 2280 -900 {lab=VDD}
N 2220 -800 2280 -800 {lab=VDD}
N 2480 -930 2480 -1000 {lab=VDD}
N 2480 -900 2540 -900 {lab=VDD}
N 2480 -800 2540 -800 {lab=VDD}
N 2820 -930 2820 -1000 {lab=VDD}
N 2820 -900 2880 -900 {lab=VDD}
N 2820 -430 2820 -200 {lab=VSS}
N 2820 -460 2880 -460 {lab=VSS}
N 3020 -430 3020 -200 {lab=VSS}
N 3020 -460 3080 -460 {lab=VSS}
N 2060 -680 2060 -1000 {lab=VDD}
N -300 -1000 20 -1000 {lab=VDD}
N 20 -1000 420 -1000 {lab=VDD}
N 420 -1000 780 -1000 {lab=VDD}
N 780 -1000 1520 -1000 {lab=VDD}
N 1520 -1000 1920 -1000 {lab=VDD}
N 1920 -1000 2060 -1000 {lab=VDD}
N 2060 -1000 2220 -1000 {lab=VDD}
N 2220 -1000 2480 -1000 {lab=VDD}
N 2480 -1000 2820 -1000 {lab=VDD}
N -300 -200 -60 -200 {lab=VSS}
N -60 -200 20 -200 {lab=VSS}
N 20 -200 420 -200 {lab=VSS}
N 420 -200 600 -200 {lab=VSS}
N 600 -200 780 -200 {lab=VSS}
N 780 -200 1120 -200 {lab=VSS}
N 1120 -200 1520 -200 {lab=VSS}
N 1520 -200 1920 -200 {lab=VSS}
N 1920 -200 2820 -200 {lab=VSS}
N 2820 -200 3020 -200 {lab=VSS}
N 3020 -200 3340 -200 {lab=VSS}
N 3340 -200 3460 -200 {lab=VSS}
N 3460 -200 3580 -200 {lab=VSS}
N 3580 -200 3700 -200 {lab=VSS}
N 3700 -200 3820 -200 {lab=VSS}
N -300 -950 -20 -950 {lab=pg_ptat}
N -20 -950 380 -950 {lab=pg_ptat}
N -20 -900 -20 -950 {lab=pg_ptat}
N 380 -900 380 -950 {lab=pg_ptat}
N -300 -862 -20 -862 {lab=pcas}
N -20 -862 380 -862 {lab=pcas}
N -20 -800 -20 -862 {lab=pcas}
N 380 -800 380 -862 {lab=pcas}
