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
C {devices/iopin.sym} -300 -150 0 0 {name=p7 lab=r2top}
C {devices/iopin.sym} 20 -870 1 0 {name=p8 lab=q1s}
C {devices/iopin.sym} 2220 -870 1 0 {name=p9 lab=drives}
T {q1s: PTAT unit in eurvane_mirror, 1 uA} 40 -1040 0 0 0.25 0.25 {}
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
T {drives: two R2 driver units in eurvane_mirror, beside the sum copies} 2160 -700 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 2280 -800 0 1 {name=l119 sig_type=std_logic lab=VDD}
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
N 2480 -850 2480 -830 {lab=drives}
N 2220 -850 2320 -850 {lab=drives}
N 2320 -850 2480 -850 {lab=drives}
N 2220 -770 2220 -740 {lab=r2top}
N 2180 -800 2160 -800 {lab=pcas}
N 2480 -770 2480 -740 {lab=r2top}
N 2440 -800 2420 -800 {lab=pcas}
N 2220 -740 2480 -740 {lab=r2top}
N 2480 -740 2560 -740 {lab=r2top}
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
N 2220 -800 2280 -800 {lab=VDD}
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
N 380 -900 380 -950 {lab=pg_ptat}
N -300 -862 -20 -862 {lab=pcas}
N -20 -862 380 -862 {lab=pcas}
N -20 -800 -20 -862 {lab=pcas}
N 380 -800 380 -862 {lab=pcas}
