v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch -- trimmed constant-gm bias generator
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -200 0 0 {name=p1 lab=t3}
C {devices/ipin.sym} -380 -160 0 0 {name=p2 lab=t2}
C {devices/ipin.sym} -380 -120 0 0 {name=p3 lab=t1}
C {devices/ipin.sym} -380 -80 0 0 {name=p4 lab=t0}
C {devices/ipin.sym} -380 -40 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -380 0 0 0 {name=p6 lab=vcmi}
C {devices/opin.sym} -380 40 0 0 {name=p7 lab=nbias}
C {devices/opin.sym} -380 80 0 0 {name=p8 lab=pbias}
C {devices/iopin.sym} -380 120 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -380 160 0 0 {name=p10 lab=vss}
T {Core} -40 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mp3
W=48
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=pcore}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=pcore}
N -20 0 -40 0 {lab=pcore}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=pcore}
N 20 0 120 0 {lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {core diode, 2 PMOS units} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mp4
W=48
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -30 420 -50 {lab=vdd}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 420 30 420 50 {lab=nref}
C {devices/lab_pin.sym} 420 50 0 1 {name=l6 sig_type=std_logic lab=nref}
N 380 0 360 0 {lab=pcore}
C {devices/lab_pin.sym} 360 0 0 0 {name=l7 sig_type=std_logic lab=pcore}
N 420 0 520 0 {lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {mirrors the core current
into M1} 360 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 -30 820 -50 {lab=nref}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l9 sig_type=std_logic lab=nref}
N 820 30 820 50 {lab=vss}
C {devices/lab_pin.sym} 820 50 0 1 {name=l10 sig_type=std_logic lab=vss}
N 780 0 760 0 {lab=nref}
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=nref}
N 820 0 920 0 {lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {the pair device at twice
the pair current density} 760 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M2
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=m2d}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l13 sig_type=std_logic lab=m2d}
N 1220 30 1220 50 {lab=rb}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l14 sig_type=std_logic lab=rb}
N 1180 0 1160 0 {lab=nref}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l15 sig_type=std_logic lab=nref}
N 1220 0 1320 0 {lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {four times M1,
so gm Rb is fixed} 1160 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=Mc2
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1220 -330 1220 -350 {lab=pcore}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l17 sig_type=std_logic lab=pcore}
N 1220 -270 1220 -250 {lab=m2d}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l18 sig_type=std_logic lab=m2d}
N 1180 -300 1160 -300 {lab=vcm}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l19 sig_type=std_logic lab=vcm}
N 1220 -300 1320 -300 {lab=vss}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode at vcm holds M2 near
the drain voltage of M1} 1160 -220 0 0 0.25 0.25 {}
T {The core drives only its own small gates. The load
gates, some 180 pF of them, hang on pbias, which a
diode at four times the core current drives, so the
supply settles within microseconds after a ramp.} 1560 -60 0 0 0.25 0.25 {}
T {nbias diode} -40 170 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mp5
W=96
L=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 270 20 250 {lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 20 330 20 350 {lab=nbias}
C {devices/lab_pin.sym} 20 350 0 1 {name=l22 sig_type=std_logic lab=nbias}
N -20 300 -40 300 {lab=pcore}
C {devices/lab_pin.sym} -40 300 0 0 {name=l23 sig_type=std_logic lab=pcore}
N 20 300 120 300 {lab=vdd}
C {devices/lab_pin.sym} 120 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {twice the core current} -40 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M5
W=24
L=2
nf=4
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
N 420 270 420 250 {lab=nbias}
C {devices/lab_pin.sym} 420 250 0 1 {name=l25 sig_type=std_logic lab=nbias}
N 420 330 420 350 {lab=vss}
C {devices/lab_pin.sym} 420 350 0 1 {name=l26 sig_type=std_logic lab=vss}
N 380 300 360 300 {lab=nbias}
C {devices/lab_pin.sym} 360 300 0 0 {name=l27 sig_type=std_logic lab=nbias}
N 420 300 520 300 {lab=vss}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {4 NMOS units of W=6 L=2,
the unit of every nbias sink} 360 380 0 0 0.25 0.25 {}
T {pbias diode} 760 170 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M6
W=48
L=2
nf=8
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
N 820 270 820 250 {lab=rep}
C {devices/lab_pin.sym} 820 250 0 1 {name=l29 sig_type=std_logic lab=rep}
N 820 330 820 350 {lab=vss}
C {devices/lab_pin.sym} 820 350 0 1 {name=l30 sig_type=std_logic lab=vss}
N 780 300 760 300 {lab=nbias}
C {devices/lab_pin.sym} 760 300 0 0 {name=l31 sig_type=std_logic lab=nbias}
N 820 300 920 300 {lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {8 NMOS units, a tail
sink of its own} 760 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 700 0 0 {name=Mrep
W=12
L=1
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2020 670 2020 650 {lab=pbias}
C {devices/lab_pin.sym} 2020 650 0 1 {name=l33 sig_type=std_logic lab=pbias}
N 2020 730 2020 750 {lab=rep}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l34 sig_type=std_logic lab=rep}
N 1980 700 1960 700 {lab=vcmi}
C {devices/lab_pin.sym} 1960 700 0 0 {name=l35 sig_type=std_logic lab=vcmi}
N 2020 700 2120 700 {lab=vss}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l36 sig_type=std_logic lab=vss}
T {a pair device at vcmi, so
M6 sits at a tail voltage} 1960 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=Mp6
W=192
L=8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1220 270 1220 250 {lab=vdd}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1220 330 1220 350 {lab=pbias}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l38 sig_type=std_logic lab=pbias}
N 1180 300 1160 300 {lab=pbias}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l39 sig_type=std_logic lab=pbias}
N 1220 300 1320 300 {lab=vdd}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {8 PMOS units, so the loads
carry 7/8 of a tail} 1160 380 0 0 0.25 0.25 {}
T {Start-up} 1560 170 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=Msu_pull
W=0.42
L=10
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
N 1620 270 1620 250 {lab=vdd}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1620 330 1620 350 {lab=su}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l42 sig_type=std_logic lab=su}
N 1580 300 1560 300 {lab=vss}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l43 sig_type=std_logic lab=vss}
N 1620 300 1720 300 {lab=vdd}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {weak pull-up,
well under 1 uA} 1560 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=Msu_sense
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2020 270 2020 250 {lab=su}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l45 sig_type=std_logic lab=su}
N 2020 330 2020 350 {lab=vss}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l46 sig_type=std_logic lab=vss}
N 1980 300 1960 300 {lab=nref}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l47 sig_type=std_logic lab=nref}
N 2020 300 2120 300 {lab=vss}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pulls su low once
the core conducts} 1960 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=Msu_kick
W=0.42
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
N 2420 270 2420 250 {lab=pcore}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l49 sig_type=std_logic lab=pcore}
N 2420 330 2420 350 {lab=vss}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l50 sig_type=std_logic lab=vss}
N 2380 300 2360 300 {lab=su}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l51 sig_type=std_logic lab=su}
N 2420 300 2520 300 {lab=vss}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {pulls pcore low while
the core is off} 2360 380 0 0 0.25 0.25 {}
T {Wire loads} 2760 170 0 0 0.4 0.4 {layer=8}
C {devices/capa.sym} 2800 300 0 0 {name=Cwire_pbias
m=1
value=5f
}
N 2800 270 2800 250 {lab=pbias}
C {devices/lab_pin.sym} 2800 250 0 1 {name=l53 sig_type=std_logic lab=pbias}
N 2800 330 2800 350 {lab=vss}
C {devices/lab_pin.sym} 2800 350 0 1 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire load} 2760 380 0 0 0.25 0.25 {}
C {devices/capa.sym} 3040 300 0 0 {name=Cwire_nref
m=1
value=2f
}
N 3040 270 3040 250 {lab=nref}
C {devices/lab_pin.sym} 3040 250 0 1 {name=l55 sig_type=std_logic lab=nref}
N 3040 330 3040 350 {lab=vss}
C {devices/lab_pin.sym} 3040 350 0 1 {name=l56 sig_type=std_logic lab=vss}
T {estimated wire load} 3000 380 0 0 0.25 0.25 {}
T {Trim ladder} -40 470 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=Rf
W=2.85
L=58.93
model=res_high_po
spiceprefix=X
mult=1}
N 0 570 0 550 {lab=n3}
C {devices/lab_pin.sym} 0 550 0 1 {name=l57 sig_type=std_logic lab=n3}
N 0 630 0 650 {lab=rb}
C {devices/lab_pin.sym} 0 650 0 1 {name=l58 sig_type=std_logic lab=rb}
N -20 600 -40 600 {lab=vss}
C {devices/lab_pin.sym} -40 600 0 0 {name=l59 sig_type=std_logic lab=vss}
T {fixed part,
6.86 kOhm} -40 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=Rx3
W=2.85
L=81.13
model=res_high_po
spiceprefix=X
mult=1}
N 300 570 300 550 {lab=a1}
C {devices/lab_pin.sym} 300 550 0 1 {name=l60 sig_type=std_logic lab=a1}
N 300 630 300 650 {lab=n3}
C {devices/lab_pin.sym} 300 650 0 1 {name=l61 sig_type=std_logic lab=n3}
N 280 600 260 600 {lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {t3 span,
9.40 kOhm} 260 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R32
W=2.85
L=14.42
model=res_high_po
spiceprefix=X
mult=1}
N 600 570 600 550 {lab=a2}
C {devices/lab_pin.sym} 600 550 0 1 {name=l63 sig_type=std_logic lab=a2}
N 600 630 600 650 {lab=a1}
C {devices/lab_pin.sym} 600 650 0 1 {name=l64 sig_type=std_logic lab=a1}
N 580 600 560 600 {lab=vss}
C {devices/lab_pin.sym} 560 600 0 0 {name=l65 sig_type=std_logic lab=vss}
T {t2 part of t3 span,
1.79 kOhm} 560 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R31
W=2.85
L=6.95
model=res_high_po
spiceprefix=X
mult=1}
N 900 570 900 550 {lab=a3}
C {devices/lab_pin.sym} 900 550 0 1 {name=l66 sig_type=std_logic lab=a3}
N 900 630 900 650 {lab=a2}
C {devices/lab_pin.sym} 900 650 0 1 {name=l67 sig_type=std_logic lab=a2}
N 880 600 860 600 {lab=vss}
C {devices/lab_pin.sym} 860 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {t1 part of t3 span,
936 Ohm} 860 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R30
W=2.85
L=2.58
model=res_high_po
spiceprefix=X
mult=1}
N 1200 570 1200 550 {lab=n2}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l69 sig_type=std_logic lab=n2}
N 1200 630 1200 650 {lab=a3}
C {devices/lab_pin.sym} 1200 650 0 1 {name=l70 sig_type=std_logic lab=a3}
N 1180 600 1160 600 {lab=vss}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {t0 part of t3 span,
438 Ohm} 1160 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=Rx2
W=2.85
L=36.82
model=res_high_po
spiceprefix=X
mult=1}
N 0 870 0 850 {lab=b1}
C {devices/lab_pin.sym} 0 850 0 1 {name=l72 sig_type=std_logic lab=b1}
N 0 930 0 950 {lab=n2}
C {devices/lab_pin.sym} 0 950 0 1 {name=l73 sig_type=std_logic lab=n2}
N -20 900 -40 900 {lab=vss}
C {devices/lab_pin.sym} -40 900 0 0 {name=l74 sig_type=std_logic lab=vss}
T {t2 span,
4.34 kOhm} -40 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=R21
W=2.85
L=2.64
model=res_high_po
spiceprefix=X
mult=1}
N 300 870 300 850 {lab=b2}
C {devices/lab_pin.sym} 300 850 0 1 {name=l75 sig_type=std_logic lab=b2}
N 300 930 300 950 {lab=b1}
C {devices/lab_pin.sym} 300 950 0 1 {name=l76 sig_type=std_logic lab=b1}
N 280 900 260 900 {lab=vss}
C {devices/lab_pin.sym} 260 900 0 0 {name=l77 sig_type=std_logic lab=vss}
T {t1 part of t2 span,
444 Ohm} 260 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R20
W=2.85
L=0.50
model=res_high_po
spiceprefix=X
mult=1}
N 600 870 600 850 {lab=n1}
C {devices/lab_pin.sym} 600 850 0 1 {name=l78 sig_type=std_logic lab=n1}
N 600 930 600 950 {lab=b2}
C {devices/lab_pin.sym} 600 950 0 1 {name=l79 sig_type=std_logic lab=b2}
N 580 900 560 900 {lab=vss}
C {devices/lab_pin.sym} 560 900 0 0 {name=l80 sig_type=std_logic lab=vss}
T {t0 part of t2 span,
200 Ohm} 560 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=Rx1
W=2.85
L=16.87
model=res_high_po
spiceprefix=X
mult=1}
N 900 870 900 850 {lab=n0}
C {devices/lab_pin.sym} 900 850 0 1 {name=l81 sig_type=std_logic lab=n0}
N 900 930 900 950 {lab=n1}
C {devices/lab_pin.sym} 900 950 0 1 {name=l82 sig_type=std_logic lab=n1}
N 880 900 860 900 {lab=vss}
C {devices/lab_pin.sym} 860 900 0 0 {name=l83 sig_type=std_logic lab=vss}
T {t1 span,
2.07 kOhm} 860 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=Rx0
W=2.85
L=8.15
model=res_high_po
spiceprefix=X
mult=1}
N 1200 870 1200 850 {lab=vss}
C {devices/lab_pin.sym} 1200 850 0 1 {name=l84 sig_type=std_logic lab=vss}
N 1200 930 1200 950 {lab=n0}
C {devices/lab_pin.sym} 1200 950 0 1 {name=l85 sig_type=std_logic lab=n0}
N 1180 900 1160 900 {lab=vss}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l86 sig_type=std_logic lab=vss}
T {t0 span,
1.07 kOhm} 1160 980 0 0 0.25 0.25 {}
T {Rb runs from rb to vss. Each bit bypasses a span that also
holds part of every lower bit, so the lower bits act less
at high codes and every code step moves the corner by
about 4 %.} 1560 560 0 0 0.25 0.25 {}
T {Bypass switches} -40 1070 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Msw3
W=100
L=0.15
nf=10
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
N 20 1170 20 1150 {lab=n3}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l87 sig_type=std_logic lab=n3}
N 20 1230 20 1250 {lab=n2}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l88 sig_type=std_logic lab=n2}
N -20 1200 -40 1200 {lab=t3}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l89 sig_type=std_logic lab=t3}
N 20 1200 120 1200 {lab=vss}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l90 sig_type=std_logic lab=vss}
T {bypasses the t3 span, W=100
so four in series stay near
0.5 % of the smallest Rb} -40 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=Msw32
W=100
L=0.15
nf=10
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
N 420 1170 420 1150 {lab=a1}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l91 sig_type=std_logic lab=a1}
N 420 1230 420 1250 {lab=a2}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l92 sig_type=std_logic lab=a2}
N 380 1200 360 1200 {lab=t2}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l93 sig_type=std_logic lab=t2}
N 420 1200 520 1200 {lab=vss}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l94 sig_type=std_logic lab=vss}
T {bypasses R32,
same size as Msw3} 360 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=Msw31
W=100
L=0.15
nf=10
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
N 820 1170 820 1150 {lab=a2}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l95 sig_type=std_logic lab=a2}
N 820 1230 820 1250 {lab=a3}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l96 sig_type=std_logic lab=a3}
N 780 1200 760 1200 {lab=t1}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l97 sig_type=std_logic lab=t1}
N 820 1200 920 1200 {lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l98 sig_type=std_logic lab=vss}
T {bypasses R31,
same size as Msw3} 760 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Msw30
W=100
L=0.15
nf=10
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
N 1220 1170 1220 1150 {lab=a3}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l99 sig_type=std_logic lab=a3}
N 1220 1230 1220 1250 {lab=n2}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l100 sig_type=std_logic lab=n2}
N 1180 1200 1160 1200 {lab=t0}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l101 sig_type=std_logic lab=t0}
N 1220 1200 1320 1200 {lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l102 sig_type=std_logic lab=vss}
T {bypasses R30,
same size as Msw3} 1160 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=Msw2
W=100
L=0.15
nf=10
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
N 1620 1170 1620 1150 {lab=n2}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l103 sig_type=std_logic lab=n2}
N 1620 1230 1620 1250 {lab=n1}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l104 sig_type=std_logic lab=n1}
N 1580 1200 1560 1200 {lab=t2}
C {devices/lab_pin.sym} 1560 1200 0 0 {name=l105 sig_type=std_logic lab=t2}
N 1620 1200 1720 1200 {lab=vss}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l106 sig_type=std_logic lab=vss}
T {bypasses the t2 span,
same size as Msw3} 1560 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Msw21
W=100
L=0.15
nf=10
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
N 20 1470 20 1450 {lab=b1}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l107 sig_type=std_logic lab=b1}
N 20 1530 20 1550 {lab=b2}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l108 sig_type=std_logic lab=b2}
N -20 1500 -40 1500 {lab=t1}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l109 sig_type=std_logic lab=t1}
N 20 1500 120 1500 {lab=vss}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l110 sig_type=std_logic lab=vss}
T {bypasses R21,
same size as Msw3} -40 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=Msw20
W=100
L=0.15
nf=10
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
N 420 1470 420 1450 {lab=b2}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l111 sig_type=std_logic lab=b2}
N 420 1530 420 1550 {lab=n1}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l112 sig_type=std_logic lab=n1}
N 380 1500 360 1500 {lab=t0}
C {devices/lab_pin.sym} 360 1500 0 0 {name=l113 sig_type=std_logic lab=t0}
N 420 1500 520 1500 {lab=vss}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l114 sig_type=std_logic lab=vss}
T {bypasses R20,
same size as Msw3} 360 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Msw1
W=100
L=0.15
nf=10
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
N 820 1470 820 1450 {lab=n1}
C {devices/lab_pin.sym} 820 1450 0 1 {name=l115 sig_type=std_logic lab=n1}
N 820 1530 820 1550 {lab=n0}
C {devices/lab_pin.sym} 820 1550 0 1 {name=l116 sig_type=std_logic lab=n0}
N 780 1500 760 1500 {lab=t1}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l117 sig_type=std_logic lab=t1}
N 820 1500 920 1500 {lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l118 sig_type=std_logic lab=vss}
T {bypasses Rx1,
same size as Msw3} 760 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Msw0
W=100
L=0.15
nf=10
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
N 1220 1470 1220 1450 {lab=n0}
C {devices/lab_pin.sym} 1220 1450 0 1 {name=l119 sig_type=std_logic lab=n0}
N 1220 1530 1220 1550 {lab=vss}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l120 sig_type=std_logic lab=vss}
N 1180 1500 1160 1500 {lab=t0}
C {devices/lab_pin.sym} 1160 1500 0 0 {name=l121 sig_type=std_logic lab=t0}
N 1220 1500 1320 1500 {lab=vss}
C {devices/lab_pin.sym} 1320 1500 0 1 {name=l122 sig_type=std_logic lab=vss}
T {bypasses Rx0,
same size as Msw3} 1160 1580 0 0 0.25 0.25 {}
