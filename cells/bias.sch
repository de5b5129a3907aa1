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
T {the pair device at 1.5 times
the pair current density} 760 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M2
W=11.6
L=1
nf=4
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
T {5.8 times M1: fixes g Rb,
so r = g Rdeg near 1.5} 1160 80 0 0 0.25 0.25 {}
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
T {Trim bridge} -40 470 0 0 0.4 0.4 {layer=8}
T {Rb runs from rb to vss and copies the degeneration bridge of the gm cell
branch for branch, each resistor two of its units and each switch half its
width. Rb / Rdeg is then 4 at every code, so r = g Rdeg holds near 1.5 and
every code adds the same conductance: Gm, and the corner, are linear in the code.} 760 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=Rbf1
W=0.69
L=8.27
model=res_high_po
spiceprefix=X
mult=1}
N 0 570 0 550 {lab=rb}
C {devices/lab_pin.sym} 0 550 0 1 {name=l300 sig_type=std_logic lab=rb}
N 0 630 0 650 {lab=bfa1}
C {devices/lab_pin.sym} 0 650 0 1 {name=l301 sig_type=std_logic lab=bfa1}
N -20 600 -40 600 {lab=vss}
C {devices/lab_pin.sym} -40 600 0 0 {name=l302 sig_type=std_logic lab=vss}
T {fixed part, two units
of the gm cell's fixed
half in series a side} -40 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=Rbf2
W=0.69
L=8.27
model=res_high_po
spiceprefix=X
mult=1}
N 300 570 300 550 {lab=bfa1}
C {devices/lab_pin.sym} 300 550 0 1 {name=l303 sig_type=std_logic lab=bfa1}
N 300 630 300 650 {lab=bmid}
C {devices/lab_pin.sym} 300 650 0 1 {name=l304 sig_type=std_logic lab=bmid}
N 280 600 260 600 {lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l305 sig_type=std_logic lab=vss}
T {matches Rbf1} 260 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=Rbf3
W=0.69
L=8.27
model=res_high_po
spiceprefix=X
mult=1}
N 600 570 600 550 {lab=bmid}
C {devices/lab_pin.sym} 600 550 0 1 {name=l306 sig_type=std_logic lab=bmid}
N 600 630 600 650 {lab=bfb1}
C {devices/lab_pin.sym} 600 650 0 1 {name=l307 sig_type=std_logic lab=bfb1}
N 580 600 560 600 {lab=vss}
C {devices/lab_pin.sym} 560 600 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=Rbf4
W=0.69
L=8.27
model=res_high_po
spiceprefix=X
mult=1}
N 900 570 900 550 {lab=bfb1}
C {devices/lab_pin.sym} 900 550 0 1 {name=l309 sig_type=std_logic lab=bfb1}
N 900 630 900 650 {lab=vss}
C {devices/lab_pin.sym} 900 650 0 1 {name=l310 sig_type=std_logic lab=vss}
N 880 600 860 600 {lab=vss}
C {devices/lab_pin.sym} 860 600 0 0 {name=l311 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=Rb3p1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 870 0 850 {lab=rb}
C {devices/lab_pin.sym} 0 850 0 1 {name=l312 sig_type=std_logic lab=rb}
N 0 930 0 950 {lab=b3p1}
C {devices/lab_pin.sym} 0 950 0 1 {name=l313 sig_type=std_logic lab=b3p1}
N -20 900 -40 900 {lab=vss}
C {devices/lab_pin.sym} -40 900 0 0 {name=l314 sig_type=std_logic lab=vss}
T {t3 branch, two gm units
a side: Rb is four times
Rdeg at every code} -40 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=Rb3p2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 300 870 300 850 {lab=b3p1}
C {devices/lab_pin.sym} 300 850 0 1 {name=l315 sig_type=std_logic lab=b3p1}
N 300 930 300 950 {lab=b3a}
C {devices/lab_pin.sym} 300 950 0 1 {name=l316 sig_type=std_logic lab=b3a}
N 280 900 260 900 {lab=vss}
C {devices/lab_pin.sym} 260 900 0 0 {name=l317 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=Mbsw3
W=5.0
L=0.15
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
N 620 870 620 850 {lab=b3a}
C {devices/lab_pin.sym} 620 850 0 1 {name=l318 sig_type=std_logic lab=b3a}
N 620 930 620 950 {lab=b3b}
C {devices/lab_pin.sym} 620 950 0 1 {name=l319 sig_type=std_logic lab=b3b}
N 580 900 560 900 {lab=t3}
C {devices/lab_pin.sym} 560 900 0 0 {name=l320 sig_type=std_logic lab=t3}
N 620 900 720 900 {lab=vss}
C {devices/lab_pin.sym} 720 900 0 1 {name=l321 sig_type=std_logic lab=vss}
T {half the gm cell's t3 switch
for twice its branch} 560 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=Rb3n1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 900 870 900 850 {lab=b3b}
C {devices/lab_pin.sym} 900 850 0 1 {name=l322 sig_type=std_logic lab=b3b}
N 900 930 900 950 {lab=b3n1}
C {devices/lab_pin.sym} 900 950 0 1 {name=l323 sig_type=std_logic lab=b3n1}
N 880 900 860 900 {lab=vss}
C {devices/lab_pin.sym} 860 900 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=Rb3n2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 870 1200 850 {lab=b3n1}
C {devices/lab_pin.sym} 1200 850 0 1 {name=l325 sig_type=std_logic lab=b3n1}
N 1200 930 1200 950 {lab=vss}
C {devices/lab_pin.sym} 1200 950 0 1 {name=l326 sig_type=std_logic lab=vss}
N 1180 900 1160 900 {lab=vss}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l327 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rb2p1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 1170 0 1150 {lab=rb}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l328 sig_type=std_logic lab=rb}
N 0 1230 0 1250 {lab=b2p1}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l329 sig_type=std_logic lab=b2p1}
N -20 1200 -40 1200 {lab=vss}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l330 sig_type=std_logic lab=vss}
T {t2 branch, four units a side} -40 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=Rb2p2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 300 1170 300 1150 {lab=b2p1}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l331 sig_type=std_logic lab=b2p1}
N 300 1230 300 1250 {lab=b2p2}
C {devices/lab_pin.sym} 300 1250 0 1 {name=l332 sig_type=std_logic lab=b2p2}
N 280 1200 260 1200 {lab=vss}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l333 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=Rb2p3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 1170 600 1150 {lab=b2p2}
C {devices/lab_pin.sym} 600 1150 0 1 {name=l334 sig_type=std_logic lab=b2p2}
N 600 1230 600 1250 {lab=b2p3}
C {devices/lab_pin.sym} 600 1250 0 1 {name=l335 sig_type=std_logic lab=b2p3}
N 580 1200 560 1200 {lab=vss}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=Rb2p4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 900 1170 900 1150 {lab=b2p3}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l337 sig_type=std_logic lab=b2p3}
N 900 1230 900 1250 {lab=b2a}
C {devices/lab_pin.sym} 900 1250 0 1 {name=l338 sig_type=std_logic lab=b2a}
N 880 1200 860 1200 {lab=vss}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l339 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mbsw2
W=2.5
L=0.15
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
N 1220 1170 1220 1150 {lab=b2a}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l340 sig_type=std_logic lab=b2a}
N 1220 1230 1220 1250 {lab=b2b}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l341 sig_type=std_logic lab=b2b}
N 1180 1200 1160 1200 {lab=t2}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l342 sig_type=std_logic lab=t2}
N 1220 1200 1320 1200 {lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l343 sig_type=std_logic lab=vss}
T {half the gm cell's t2 switch} 1160 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=Rb2n1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1500 1170 1500 1150 {lab=b2b}
C {devices/lab_pin.sym} 1500 1150 0 1 {name=l344 sig_type=std_logic lab=b2b}
N 1500 1230 1500 1250 {lab=b2n1}
C {devices/lab_pin.sym} 1500 1250 0 1 {name=l345 sig_type=std_logic lab=b2n1}
N 1480 1200 1460 1200 {lab=vss}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l346 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=Rb2n2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 1170 1800 1150 {lab=b2n1}
C {devices/lab_pin.sym} 1800 1150 0 1 {name=l347 sig_type=std_logic lab=b2n1}
N 1800 1230 1800 1250 {lab=b2n2}
C {devices/lab_pin.sym} 1800 1250 0 1 {name=l348 sig_type=std_logic lab=b2n2}
N 1780 1200 1760 1200 {lab=vss}
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l349 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 1200 0 0 {name=Rb2n3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2100 1170 2100 1150 {lab=b2n2}
C {devices/lab_pin.sym} 2100 1150 0 1 {name=l350 sig_type=std_logic lab=b2n2}
N 2100 1230 2100 1250 {lab=b2n3}
C {devices/lab_pin.sym} 2100 1250 0 1 {name=l351 sig_type=std_logic lab=b2n3}
N 2080 1200 2060 1200 {lab=vss}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 1200 0 0 {name=Rb2n4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2400 1170 2400 1150 {lab=b2n3}
C {devices/lab_pin.sym} 2400 1150 0 1 {name=l353 sig_type=std_logic lab=b2n3}
N 2400 1230 2400 1250 {lab=vss}
C {devices/lab_pin.sym} 2400 1250 0 1 {name=l354 sig_type=std_logic lab=vss}
N 2380 1200 2360 1200 {lab=vss}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l355 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=Rb1p1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 1470 0 1450 {lab=rb}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l356 sig_type=std_logic lab=rb}
N 0 1530 0 1550 {lab=b1p1}
C {devices/lab_pin.sym} 0 1550 0 1 {name=l357 sig_type=std_logic lab=b1p1}
N -20 1500 -40 1500 {lab=vss}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l358 sig_type=std_logic lab=vss}
T {t1 branch, eight units a side} -40 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=Rb1p2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 300 1470 300 1450 {lab=b1p1}
C {devices/lab_pin.sym} 300 1450 0 1 {name=l359 sig_type=std_logic lab=b1p1}
N 300 1530 300 1550 {lab=b1p2}
C {devices/lab_pin.sym} 300 1550 0 1 {name=l360 sig_type=std_logic lab=b1p2}
N 280 1500 260 1500 {lab=vss}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l361 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=Rb1p3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 1470 600 1450 {lab=b1p2}
C {devices/lab_pin.sym} 600 1450 0 1 {name=l362 sig_type=std_logic lab=b1p2}
N 600 1530 600 1550 {lab=b1p3}
C {devices/lab_pin.sym} 600 1550 0 1 {name=l363 sig_type=std_logic lab=b1p3}
N 580 1500 560 1500 {lab=vss}
C {devices/lab_pin.sym} 560 1500 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1500 0 0 {name=Rb1p4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 900 1470 900 1450 {lab=b1p3}
C {devices/lab_pin.sym} 900 1450 0 1 {name=l365 sig_type=std_logic lab=b1p3}
N 900 1530 900 1550 {lab=b1p4}
C {devices/lab_pin.sym} 900 1550 0 1 {name=l366 sig_type=std_logic lab=b1p4}
N 880 1500 860 1500 {lab=vss}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l367 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=Rb1p5
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 1470 1200 1450 {lab=b1p4}
C {devices/lab_pin.sym} 1200 1450 0 1 {name=l368 sig_type=std_logic lab=b1p4}
N 1200 1530 1200 1550 {lab=b1p5}
C {devices/lab_pin.sym} 1200 1550 0 1 {name=l369 sig_type=std_logic lab=b1p5}
N 1180 1500 1160 1500 {lab=vss}
C {devices/lab_pin.sym} 1160 1500 0 0 {name=l370 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1500 0 0 {name=Rb1p6
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1500 1470 1500 1450 {lab=b1p5}
C {devices/lab_pin.sym} 1500 1450 0 1 {name=l371 sig_type=std_logic lab=b1p5}
N 1500 1530 1500 1550 {lab=b1p6}
C {devices/lab_pin.sym} 1500 1550 0 1 {name=l372 sig_type=std_logic lab=b1p6}
N 1480 1500 1460 1500 {lab=vss}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l373 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=Rb1p7
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 1470 1800 1450 {lab=b1p6}
C {devices/lab_pin.sym} 1800 1450 0 1 {name=l374 sig_type=std_logic lab=b1p6}
N 1800 1530 1800 1550 {lab=b1p7}
C {devices/lab_pin.sym} 1800 1550 0 1 {name=l375 sig_type=std_logic lab=b1p7}
N 1780 1500 1760 1500 {lab=vss}
C {devices/lab_pin.sym} 1760 1500 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 1500 0 0 {name=Rb1p8
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2100 1470 2100 1450 {lab=b1p7}
C {devices/lab_pin.sym} 2100 1450 0 1 {name=l377 sig_type=std_logic lab=b1p7}
N 2100 1530 2100 1550 {lab=b1a}
C {devices/lab_pin.sym} 2100 1550 0 1 {name=l378 sig_type=std_logic lab=b1a}
N 2080 1500 2060 1500 {lab=vss}
C {devices/lab_pin.sym} 2060 1500 0 0 {name=l379 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=Mbsw1
W=1.25
L=0.15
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
N 2420 1470 2420 1450 {lab=b1a}
C {devices/lab_pin.sym} 2420 1450 0 1 {name=l380 sig_type=std_logic lab=b1a}
N 2420 1530 2420 1550 {lab=b1b}
C {devices/lab_pin.sym} 2420 1550 0 1 {name=l381 sig_type=std_logic lab=b1b}
N 2380 1500 2360 1500 {lab=t1}
C {devices/lab_pin.sym} 2360 1500 0 0 {name=l382 sig_type=std_logic lab=t1}
N 2420 1500 2520 1500 {lab=vss}
C {devices/lab_pin.sym} 2520 1500 0 1 {name=l383 sig_type=std_logic lab=vss}
T {half the gm cell's t1 switch} 2360 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1500 0 0 {name=Rb1n1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2700 1470 2700 1450 {lab=b1b}
C {devices/lab_pin.sym} 2700 1450 0 1 {name=l384 sig_type=std_logic lab=b1b}
N 2700 1530 2700 1550 {lab=b1n1}
C {devices/lab_pin.sym} 2700 1550 0 1 {name=l385 sig_type=std_logic lab=b1n1}
N 2680 1500 2660 1500 {lab=vss}
C {devices/lab_pin.sym} 2660 1500 0 0 {name=l386 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1500 0 0 {name=Rb1n2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3000 1470 3000 1450 {lab=b1n1}
C {devices/lab_pin.sym} 3000 1450 0 1 {name=l387 sig_type=std_logic lab=b1n1}
N 3000 1530 3000 1550 {lab=b1n2}
C {devices/lab_pin.sym} 3000 1550 0 1 {name=l388 sig_type=std_logic lab=b1n2}
N 2980 1500 2960 1500 {lab=vss}
C {devices/lab_pin.sym} 2960 1500 0 0 {name=l389 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 1500 0 0 {name=Rb1n3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3300 1470 3300 1450 {lab=b1n2}
C {devices/lab_pin.sym} 3300 1450 0 1 {name=l390 sig_type=std_logic lab=b1n2}
N 3300 1530 3300 1550 {lab=b1n3}
C {devices/lab_pin.sym} 3300 1550 0 1 {name=l391 sig_type=std_logic lab=b1n3}
N 3280 1500 3260 1500 {lab=vss}
C {devices/lab_pin.sym} 3260 1500 0 0 {name=l392 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 1500 0 0 {name=Rb1n4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3600 1470 3600 1450 {lab=b1n3}
C {devices/lab_pin.sym} 3600 1450 0 1 {name=l393 sig_type=std_logic lab=b1n3}
N 3600 1530 3600 1550 {lab=b1n4}
C {devices/lab_pin.sym} 3600 1550 0 1 {name=l394 sig_type=std_logic lab=b1n4}
N 3580 1500 3560 1500 {lab=vss}
C {devices/lab_pin.sym} 3560 1500 0 0 {name=l395 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3900 1500 0 0 {name=Rb1n5
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3900 1470 3900 1450 {lab=b1n4}
C {devices/lab_pin.sym} 3900 1450 0 1 {name=l396 sig_type=std_logic lab=b1n4}
N 3900 1530 3900 1550 {lab=b1n5}
C {devices/lab_pin.sym} 3900 1550 0 1 {name=l397 sig_type=std_logic lab=b1n5}
N 3880 1500 3860 1500 {lab=vss}
C {devices/lab_pin.sym} 3860 1500 0 0 {name=l398 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 1500 0 0 {name=Rb1n6
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4200 1470 4200 1450 {lab=b1n5}
C {devices/lab_pin.sym} 4200 1450 0 1 {name=l399 sig_type=std_logic lab=b1n5}
N 4200 1530 4200 1550 {lab=b1n6}
C {devices/lab_pin.sym} 4200 1550 0 1 {name=l400 sig_type=std_logic lab=b1n6}
N 4180 1500 4160 1500 {lab=vss}
C {devices/lab_pin.sym} 4160 1500 0 0 {name=l401 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4500 1500 0 0 {name=Rb1n7
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4500 1470 4500 1450 {lab=b1n6}
C {devices/lab_pin.sym} 4500 1450 0 1 {name=l402 sig_type=std_logic lab=b1n6}
N 4500 1530 4500 1550 {lab=b1n7}
C {devices/lab_pin.sym} 4500 1550 0 1 {name=l403 sig_type=std_logic lab=b1n7}
N 4480 1500 4460 1500 {lab=vss}
C {devices/lab_pin.sym} 4460 1500 0 0 {name=l404 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 1500 0 0 {name=Rb1n8
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4800 1470 4800 1450 {lab=b1n7}
C {devices/lab_pin.sym} 4800 1450 0 1 {name=l405 sig_type=std_logic lab=b1n7}
N 4800 1530 4800 1550 {lab=vss}
C {devices/lab_pin.sym} 4800 1550 0 1 {name=l406 sig_type=std_logic lab=vss}
N 4780 1500 4760 1500 {lab=vss}
C {devices/lab_pin.sym} 4760 1500 0 0 {name=l407 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=Rb0p1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 1770 0 1750 {lab=rb}
C {devices/lab_pin.sym} 0 1750 0 1 {name=l408 sig_type=std_logic lab=rb}
N 0 1830 0 1850 {lab=b0p1}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l409 sig_type=std_logic lab=b0p1}
N -20 1800 -40 1800 {lab=vss}
C {devices/lab_pin.sym} -40 1800 0 0 {name=l410 sig_type=std_logic lab=vss}
T {t0 branch, sixteen units a side} -40 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1800 0 0 {name=Rb0p2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 300 1770 300 1750 {lab=b0p1}
C {devices/lab_pin.sym} 300 1750 0 1 {name=l411 sig_type=std_logic lab=b0p1}
N 300 1830 300 1850 {lab=b0p2}
C {devices/lab_pin.sym} 300 1850 0 1 {name=l412 sig_type=std_logic lab=b0p2}
N 280 1800 260 1800 {lab=vss}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l413 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1800 0 0 {name=Rb0p3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 1770 600 1750 {lab=b0p2}
C {devices/lab_pin.sym} 600 1750 0 1 {name=l414 sig_type=std_logic lab=b0p2}
N 600 1830 600 1850 {lab=b0p3}
C {devices/lab_pin.sym} 600 1850 0 1 {name=l415 sig_type=std_logic lab=b0p3}
N 580 1800 560 1800 {lab=vss}
C {devices/lab_pin.sym} 560 1800 0 0 {name=l416 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1800 0 0 {name=Rb0p4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 900 1770 900 1750 {lab=b0p3}
C {devices/lab_pin.sym} 900 1750 0 1 {name=l417 sig_type=std_logic lab=b0p3}
N 900 1830 900 1850 {lab=b0p4}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l418 sig_type=std_logic lab=b0p4}
N 880 1800 860 1800 {lab=vss}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l419 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=Rb0p5
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 1770 1200 1750 {lab=b0p4}
C {devices/lab_pin.sym} 1200 1750 0 1 {name=l420 sig_type=std_logic lab=b0p4}
N 1200 1830 1200 1850 {lab=b0p5}
C {devices/lab_pin.sym} 1200 1850 0 1 {name=l421 sig_type=std_logic lab=b0p5}
N 1180 1800 1160 1800 {lab=vss}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l422 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1800 0 0 {name=Rb0p6
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1500 1770 1500 1750 {lab=b0p5}
C {devices/lab_pin.sym} 1500 1750 0 1 {name=l423 sig_type=std_logic lab=b0p5}
N 1500 1830 1500 1850 {lab=b0p6}
C {devices/lab_pin.sym} 1500 1850 0 1 {name=l424 sig_type=std_logic lab=b0p6}
N 1480 1800 1460 1800 {lab=vss}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l425 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1800 0 0 {name=Rb0p7
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 1770 1800 1750 {lab=b0p6}
C {devices/lab_pin.sym} 1800 1750 0 1 {name=l426 sig_type=std_logic lab=b0p6}
N 1800 1830 1800 1850 {lab=b0p7}
C {devices/lab_pin.sym} 1800 1850 0 1 {name=l427 sig_type=std_logic lab=b0p7}
N 1780 1800 1760 1800 {lab=vss}
C {devices/lab_pin.sym} 1760 1800 0 0 {name=l428 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 1800 0 0 {name=Rb0p8
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2100 1770 2100 1750 {lab=b0p7}
C {devices/lab_pin.sym} 2100 1750 0 1 {name=l429 sig_type=std_logic lab=b0p7}
N 2100 1830 2100 1850 {lab=b0p8}
C {devices/lab_pin.sym} 2100 1850 0 1 {name=l430 sig_type=std_logic lab=b0p8}
N 2080 1800 2060 1800 {lab=vss}
C {devices/lab_pin.sym} 2060 1800 0 0 {name=l431 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 1800 0 0 {name=Rb0p9
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2400 1770 2400 1750 {lab=b0p8}
C {devices/lab_pin.sym} 2400 1750 0 1 {name=l432 sig_type=std_logic lab=b0p8}
N 2400 1830 2400 1850 {lab=b0p9}
C {devices/lab_pin.sym} 2400 1850 0 1 {name=l433 sig_type=std_logic lab=b0p9}
N 2380 1800 2360 1800 {lab=vss}
C {devices/lab_pin.sym} 2360 1800 0 0 {name=l434 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 1800 0 0 {name=Rb0p10
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2700 1770 2700 1750 {lab=b0p9}
C {devices/lab_pin.sym} 2700 1750 0 1 {name=l435 sig_type=std_logic lab=b0p9}
N 2700 1830 2700 1850 {lab=b0p10}
C {devices/lab_pin.sym} 2700 1850 0 1 {name=l436 sig_type=std_logic lab=b0p10}
N 2680 1800 2660 1800 {lab=vss}
C {devices/lab_pin.sym} 2660 1800 0 0 {name=l437 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1800 0 0 {name=Rb0p11
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3000 1770 3000 1750 {lab=b0p10}
C {devices/lab_pin.sym} 3000 1750 0 1 {name=l438 sig_type=std_logic lab=b0p10}
N 3000 1830 3000 1850 {lab=b0p11}
C {devices/lab_pin.sym} 3000 1850 0 1 {name=l439 sig_type=std_logic lab=b0p11}
N 2980 1800 2960 1800 {lab=vss}
C {devices/lab_pin.sym} 2960 1800 0 0 {name=l440 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 1800 0 0 {name=Rb0p12
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3300 1770 3300 1750 {lab=b0p11}
C {devices/lab_pin.sym} 3300 1750 0 1 {name=l441 sig_type=std_logic lab=b0p11}
N 3300 1830 3300 1850 {lab=b0p12}
C {devices/lab_pin.sym} 3300 1850 0 1 {name=l442 sig_type=std_logic lab=b0p12}
N 3280 1800 3260 1800 {lab=vss}
C {devices/lab_pin.sym} 3260 1800 0 0 {name=l443 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 1800 0 0 {name=Rb0p13
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3600 1770 3600 1750 {lab=b0p12}
C {devices/lab_pin.sym} 3600 1750 0 1 {name=l444 sig_type=std_logic lab=b0p12}
N 3600 1830 3600 1850 {lab=b0p13}
C {devices/lab_pin.sym} 3600 1850 0 1 {name=l445 sig_type=std_logic lab=b0p13}
N 3580 1800 3560 1800 {lab=vss}
C {devices/lab_pin.sym} 3560 1800 0 0 {name=l446 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3900 1800 0 0 {name=Rb0p14
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3900 1770 3900 1750 {lab=b0p13}
C {devices/lab_pin.sym} 3900 1750 0 1 {name=l447 sig_type=std_logic lab=b0p13}
N 3900 1830 3900 1850 {lab=b0p14}
C {devices/lab_pin.sym} 3900 1850 0 1 {name=l448 sig_type=std_logic lab=b0p14}
N 3880 1800 3860 1800 {lab=vss}
C {devices/lab_pin.sym} 3860 1800 0 0 {name=l449 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 1800 0 0 {name=Rb0p15
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4200 1770 4200 1750 {lab=b0p14}
C {devices/lab_pin.sym} 4200 1750 0 1 {name=l450 sig_type=std_logic lab=b0p14}
N 4200 1830 4200 1850 {lab=b0p15}
C {devices/lab_pin.sym} 4200 1850 0 1 {name=l451 sig_type=std_logic lab=b0p15}
N 4180 1800 4160 1800 {lab=vss}
C {devices/lab_pin.sym} 4160 1800 0 0 {name=l452 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4500 1800 0 0 {name=Rb0p16
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4500 1770 4500 1750 {lab=b0p15}
C {devices/lab_pin.sym} 4500 1750 0 1 {name=l453 sig_type=std_logic lab=b0p15}
N 4500 1830 4500 1850 {lab=b0a}
C {devices/lab_pin.sym} 4500 1850 0 1 {name=l454 sig_type=std_logic lab=b0a}
N 4480 1800 4460 1800 {lab=vss}
C {devices/lab_pin.sym} 4460 1800 0 0 {name=l455 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1800 0 0 {name=Mbsw0
W=0.62
L=0.15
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
N 4820 1770 4820 1750 {lab=b0a}
C {devices/lab_pin.sym} 4820 1750 0 1 {name=l456 sig_type=std_logic lab=b0a}
N 4820 1830 4820 1850 {lab=b0b}
C {devices/lab_pin.sym} 4820 1850 0 1 {name=l457 sig_type=std_logic lab=b0b}
N 4780 1800 4760 1800 {lab=t0}
C {devices/lab_pin.sym} 4760 1800 0 0 {name=l458 sig_type=std_logic lab=t0}
N 4820 1800 4920 1800 {lab=vss}
C {devices/lab_pin.sym} 4920 1800 0 1 {name=l459 sig_type=std_logic lab=vss}
T {half the gm cell's t0 switch} 4760 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 5100 1800 0 0 {name=Rb0n1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 5100 1770 5100 1750 {lab=b0b}
C {devices/lab_pin.sym} 5100 1750 0 1 {name=l460 sig_type=std_logic lab=b0b}
N 5100 1830 5100 1850 {lab=b0n1}
C {devices/lab_pin.sym} 5100 1850 0 1 {name=l461 sig_type=std_logic lab=b0n1}
N 5080 1800 5060 1800 {lab=vss}
C {devices/lab_pin.sym} 5060 1800 0 0 {name=l462 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 1800 0 0 {name=Rb0n2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1770 5400 1750 {lab=b0n1}
C {devices/lab_pin.sym} 5400 1750 0 1 {name=l463 sig_type=std_logic lab=b0n1}
N 5400 1830 5400 1850 {lab=b0n2}
C {devices/lab_pin.sym} 5400 1850 0 1 {name=l464 sig_type=std_logic lab=b0n2}
N 5380 1800 5360 1800 {lab=vss}
C {devices/lab_pin.sym} 5360 1800 0 0 {name=l465 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5700 1800 0 0 {name=Rb0n3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 5700 1770 5700 1750 {lab=b0n2}
C {devices/lab_pin.sym} 5700 1750 0 1 {name=l466 sig_type=std_logic lab=b0n2}
N 5700 1830 5700 1850 {lab=b0n3}
C {devices/lab_pin.sym} 5700 1850 0 1 {name=l467 sig_type=std_logic lab=b0n3}
N 5680 1800 5660 1800 {lab=vss}
C {devices/lab_pin.sym} 5660 1800 0 0 {name=l468 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6000 1800 0 0 {name=Rb0n4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 6000 1770 6000 1750 {lab=b0n3}
C {devices/lab_pin.sym} 6000 1750 0 1 {name=l469 sig_type=std_logic lab=b0n3}
N 6000 1830 6000 1850 {lab=b0n4}
C {devices/lab_pin.sym} 6000 1850 0 1 {name=l470 sig_type=std_logic lab=b0n4}
N 5980 1800 5960 1800 {lab=vss}
C {devices/lab_pin.sym} 5960 1800 0 0 {name=l471 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6300 1800 0 0 {name=Rb0n5
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 6300 1770 6300 1750 {lab=b0n4}
C {devices/lab_pin.sym} 6300 1750 0 1 {name=l472 sig_type=std_logic lab=b0n4}
N 6300 1830 6300 1850 {lab=b0n5}
C {devices/lab_pin.sym} 6300 1850 0 1 {name=l473 sig_type=std_logic lab=b0n5}
N 6280 1800 6260 1800 {lab=vss}
C {devices/lab_pin.sym} 6260 1800 0 0 {name=l474 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6600 1800 0 0 {name=Rb0n6
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 6600 1770 6600 1750 {lab=b0n5}
C {devices/lab_pin.sym} 6600 1750 0 1 {name=l475 sig_type=std_logic lab=b0n5}
N 6600 1830 6600 1850 {lab=b0n6}
C {devices/lab_pin.sym} 6600 1850 0 1 {name=l476 sig_type=std_logic lab=b0n6}
N 6580 1800 6560 1800 {lab=vss}
C {devices/lab_pin.sym} 6560 1800 0 0 {name=l477 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6900 1800 0 0 {name=Rb0n7
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 6900 1770 6900 1750 {lab=b0n6}
C {devices/lab_pin.sym} 6900 1750 0 1 {name=l478 sig_type=std_logic lab=b0n6}
N 6900 1830 6900 1850 {lab=b0n7}
C {devices/lab_pin.sym} 6900 1850 0 1 {name=l479 sig_type=std_logic lab=b0n7}
N 6880 1800 6860 1800 {lab=vss}
C {devices/lab_pin.sym} 6860 1800 0 0 {name=l480 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 7200 1800 0 0 {name=Rb0n8
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 7200 1770 7200 1750 {lab=b0n7}
C {devices/lab_pin.sym} 7200 1750 0 1 {name=l481 sig_type=std_logic lab=b0n7}
N 7200 1830 7200 1850 {lab=b0n8}
C {devices/lab_pin.sym} 7200 1850 0 1 {name=l482 sig_type=std_logic lab=b0n8}
N 7180 1800 7160 1800 {lab=vss}
C {devices/lab_pin.sym} 7160 1800 0 0 {name=l483 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 7500 1800 0 0 {name=Rb0n9
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 7500 1770 7500 1750 {lab=b0n8}
C {devices/lab_pin.sym} 7500 1750 0 1 {name=l484 sig_type=std_logic lab=b0n8}
N 7500 1830 7500 1850 {lab=b0n9}
C {devices/lab_pin.sym} 7500 1850 0 1 {name=l485 sig_type=std_logic lab=b0n9}
N 7480 1800 7460 1800 {lab=vss}
C {devices/lab_pin.sym} 7460 1800 0 0 {name=l486 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 7800 1800 0 0 {name=Rb0n10
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 7800 1770 7800 1750 {lab=b0n9}
C {devices/lab_pin.sym} 7800 1750 0 1 {name=l487 sig_type=std_logic lab=b0n9}
N 7800 1830 7800 1850 {lab=b0n10}
C {devices/lab_pin.sym} 7800 1850 0 1 {name=l488 sig_type=std_logic lab=b0n10}
N 7780 1800 7760 1800 {lab=vss}
C {devices/lab_pin.sym} 7760 1800 0 0 {name=l489 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 8100 1800 0 0 {name=Rb0n11
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 8100 1770 8100 1750 {lab=b0n10}
C {devices/lab_pin.sym} 8100 1750 0 1 {name=l490 sig_type=std_logic lab=b0n10}
N 8100 1830 8100 1850 {lab=b0n11}
C {devices/lab_pin.sym} 8100 1850 0 1 {name=l491 sig_type=std_logic lab=b0n11}
N 8080 1800 8060 1800 {lab=vss}
C {devices/lab_pin.sym} 8060 1800 0 0 {name=l492 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 8400 1800 0 0 {name=Rb0n12
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 8400 1770 8400 1750 {lab=b0n11}
C {devices/lab_pin.sym} 8400 1750 0 1 {name=l493 sig_type=std_logic lab=b0n11}
N 8400 1830 8400 1850 {lab=b0n12}
C {devices/lab_pin.sym} 8400 1850 0 1 {name=l494 sig_type=std_logic lab=b0n12}
N 8380 1800 8360 1800 {lab=vss}
C {devices/lab_pin.sym} 8360 1800 0 0 {name=l495 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 8700 1800 0 0 {name=Rb0n13
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 8700 1770 8700 1750 {lab=b0n12}
C {devices/lab_pin.sym} 8700 1750 0 1 {name=l496 sig_type=std_logic lab=b0n12}
N 8700 1830 8700 1850 {lab=b0n13}
C {devices/lab_pin.sym} 8700 1850 0 1 {name=l497 sig_type=std_logic lab=b0n13}
N 8680 1800 8660 1800 {lab=vss}
C {devices/lab_pin.sym} 8660 1800 0 0 {name=l498 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 9000 1800 0 0 {name=Rb0n14
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 9000 1770 9000 1750 {lab=b0n13}
C {devices/lab_pin.sym} 9000 1750 0 1 {name=l499 sig_type=std_logic lab=b0n13}
N 9000 1830 9000 1850 {lab=b0n14}
C {devices/lab_pin.sym} 9000 1850 0 1 {name=l500 sig_type=std_logic lab=b0n14}
N 8980 1800 8960 1800 {lab=vss}
C {devices/lab_pin.sym} 8960 1800 0 0 {name=l501 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 9300 1800 0 0 {name=Rb0n15
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 9300 1770 9300 1750 {lab=b0n14}
C {devices/lab_pin.sym} 9300 1750 0 1 {name=l502 sig_type=std_logic lab=b0n14}
N 9300 1830 9300 1850 {lab=b0n15}
C {devices/lab_pin.sym} 9300 1850 0 1 {name=l503 sig_type=std_logic lab=b0n15}
N 9280 1800 9260 1800 {lab=vss}
C {devices/lab_pin.sym} 9260 1800 0 0 {name=l504 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 9600 1800 0 0 {name=Rb0n16
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 9600 1770 9600 1750 {lab=b0n15}
C {devices/lab_pin.sym} 9600 1750 0 1 {name=l505 sig_type=std_logic lab=b0n15}
N 9600 1830 9600 1850 {lab=vss}
C {devices/lab_pin.sym} 9600 1850 0 1 {name=l506 sig_type=std_logic lab=vss}
N 9580 1800 9560 1800 {lab=vss}
C {devices/lab_pin.sym} 9560 1800 0 0 {name=l507 sig_type=std_logic lab=vss}
