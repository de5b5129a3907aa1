v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gm.sch -- source-degenerated differential transconductor
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -380 -160 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -380 -120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -380 -80 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -380 -40 0 0 {name=p5 lab=pcm}
C {devices/ipin.sym} -380 0 0 0 {name=p6 lab=pbias}
C {devices/ipin.sym} -380 40 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -380 80 0 0 {name=p10 lab=t3}
C {devices/ipin.sym} -380 120 0 0 {name=p11 lab=t2}
C {devices/ipin.sym} -380 160 0 0 {name=p12 lab=t1}
C {devices/ipin.sym} -380 200 0 0 {name=p13 lab=t0}
C {devices/ipin.sym} -380 240 0 0 {name=p14 lab=th}
C {devices/iopin.sym} -380 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -380 320 0 0 {name=p9 lab=vss}
T {Loads} -40 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mp1
W=168
L=8
nf=7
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
N 20 30 20 50 {lab=outn}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=outn}
N -20 0 -40 0 {lab=pbias}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=pbias}
N 20 0 120 0 {lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {7 units of W=24 L=8, seven
eighths of the tail, L=8 for
output resistance} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mp2
W=168
L=8
nf=7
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
N 420 30 420 50 {lab=outp}
C {devices/lab_pin.sym} 420 50 0 1 {name=l6 sig_type=std_logic lab=outp}
N 380 0 360 0 {lab=pbias}
C {devices/lab_pin.sym} 360 0 0 0 {name=l7 sig_type=std_logic lab=pbias}
N 420 0 520 0 {lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matches Mp1} 360 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Mp3
W=6
L=2
nf=1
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
N 820 -30 820 -50 {lab=vdd}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 820 30 820 50 {lab=outn}
C {devices/lab_pin.sym} 820 50 0 1 {name=l10 sig_type=std_logic lab=outn}
N 780 0 760 0 {lab=pcm}
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=pcm}
N 820 0 920 0 {lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {one short unit, the share
the cmfb sets; L=2 keeps
the pcm pole high} 760 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mp4
W=6
L=2
nf=1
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
N 1220 -30 1220 -50 {lab=vdd}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1220 30 1220 50 {lab=outp}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l14 sig_type=std_logic lab=outp}
N 1180 0 1160 0 {lab=pcm}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l15 sig_type=std_logic lab=pcm}
N 1220 0 1320 0 {lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {matches Mp3} 1160 80 0 0 0.25 0.25 {}
T {Input pair} -40 170 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1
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
N 20 270 20 250 {lab=outn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=outn}
N 20 330 20 350 {lab=sp}
C {devices/lab_pin.sym} 20 350 0 1 {name=l18 sig_type=std_logic lab=sp}
N -20 300 -40 300 {lab=inp}
C {devices/lab_pin.sym} -40 300 0 0 {name=l19 sig_type=std_logic lab=inp}
N 20 300 120 300 {lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W=12 L=1 kept: linearity
comes from r = g Rdeg near 1.5,
held at every code by the bridge} -40 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2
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
N 420 270 420 250 {lab=outp}
C {devices/lab_pin.sym} 420 250 0 1 {name=l21 sig_type=std_logic lab=outp}
N 420 330 420 350 {lab=sn}
C {devices/lab_pin.sym} 420 350 0 1 {name=l22 sig_type=std_logic lab=sn}
N 380 300 360 300 {lab=inn}
C {devices/lab_pin.sym} 360 300 0 0 {name=l23 sig_type=std_logic lab=inn}
N 420 300 520 300 {lab=vss}
C {devices/lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M1} 360 380 0 0 0.25 0.25 {}
T {The pair drives the opposite output. A rising inp
pulls outn down and sends current out of outp,
so the cell is non-inverting.} 760 260 0 0 0.25 0.25 {}
T {Tail sinks} -40 770 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mt1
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
N 20 870 20 850 {lab=sp}
C {devices/lab_pin.sym} 20 850 0 1 {name=l31 sig_type=std_logic lab=sp}
N 20 930 20 950 {lab=vss}
C {devices/lab_pin.sym} 20 950 0 1 {name=l32 sig_type=std_logic lab=vss}
N -20 900 -40 900 {lab=nbias}
C {devices/lab_pin.sym} -40 900 0 0 {name=l33 sig_type=std_logic lab=nbias}
N 20 900 120 900 {lab=vss}
C {devices/lab_pin.sym} 120 900 0 1 {name=l34 sig_type=std_logic lab=vss}
T {8 units of W=6 L=2: low VDSsat
keeps them saturated at the
trimmed code, 85 C, 1.62 V} -40 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=Mt2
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
N 420 870 420 850 {lab=sn}
C {devices/lab_pin.sym} 420 850 0 1 {name=l35 sig_type=std_logic lab=sn}
N 420 930 420 950 {lab=vss}
C {devices/lab_pin.sym} 420 950 0 1 {name=l36 sig_type=std_logic lab=vss}
N 380 900 360 900 {lab=nbias}
C {devices/lab_pin.sym} 360 900 0 0 {name=l37 sig_type=std_logic lab=nbias}
N 420 900 520 900 {lab=vss}
C {devices/lab_pin.sym} 520 900 0 1 {name=l38 sig_type=std_logic lab=vss}
T {matches Mt1} 360 980 0 0 0.25 0.25 {}
T {Degeneration bridge} -40 1070 0 0 0.4 0.4 {layer=8}
T {The switch of each branch sits at its midpoint, on the sources' common mode,
so it carries no differential swing and its on-resistance stays put. Narrow
0.35 um units keep the off branches' capacitance on sp and sn small.} 760 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rdf1
W=0.69
L=8.27
model=res_high_po
spiceprefix=X
mult=1}
N 0 1170 0 1150 {lab=sp}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l100 sig_type=std_logic lab=sp}
N 0 1230 0 1250 {lab=mid}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l101 sig_type=std_logic lab=mid}
N -20 1200 -40 1200 {lab=vss}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l102 sig_type=std_logic lab=vss}
T {fixed half, sets Gm at code 0;
0.69 um, because the 0.35 um
unit's width follows the
transistor corner} -40 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=Rdf2
W=0.69
L=8.27
model=res_high_po
spiceprefix=X
mult=1}
N 300 1170 300 1150 {lab=mid}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l103 sig_type=std_logic lab=mid}
N 300 1230 300 1250 {lab=sn}
C {devices/lab_pin.sym} 300 1250 0 1 {name=l104 sig_type=std_logic lab=sn}
N 280 1200 260 1200 {lab=vss}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l105 sig_type=std_logic lab=vss}
T {matches Rdf1} 260 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=Rd3p1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 1470 0 1450 {lab=sp}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l106 sig_type=std_logic lab=sp}
N 0 1530 0 1550 {lab=d3a}
C {devices/lab_pin.sym} 0 1550 0 1 {name=l107 sig_type=std_logic lab=d3a}
N -20 1500 -40 1500 {lab=vss}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l108 sig_type=std_logic lab=vss}
T {t3 branch, one unit a side;
every branch unit is the
bias ladder's unit} -40 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=Mdsw3
W=10.0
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
N 320 1470 320 1450 {lab=d3a}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l109 sig_type=std_logic lab=d3a}
N 320 1530 320 1550 {lab=d3b}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l110 sig_type=std_logic lab=d3b}
N 280 1500 260 1500 {lab=t3}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l111 sig_type=std_logic lab=t3}
N 320 1500 420 1500 {lab=vss}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l112 sig_type=std_logic lab=vss}
T {W=10: on-resistance under 1 %
of the branch at ss, 85 C, 1.62 V,
R low too} 260 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=Rd3n1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 1470 600 1450 {lab=d3b}
C {devices/lab_pin.sym} 600 1450 0 1 {name=l113 sig_type=std_logic lab=d3b}
N 600 1530 600 1550 {lab=sn}
C {devices/lab_pin.sym} 600 1550 0 1 {name=l114 sig_type=std_logic lab=sn}
N 580 1500 560 1500 {lab=vss}
C {devices/lab_pin.sym} 560 1500 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=Rd2p1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 1770 0 1750 {lab=sp}
C {devices/lab_pin.sym} 0 1750 0 1 {name=l116 sig_type=std_logic lab=sp}
N 0 1830 0 1850 {lab=d2p1}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l117 sig_type=std_logic lab=d2p1}
N -20 1800 -40 1800 {lab=vss}
C {devices/lab_pin.sym} -40 1800 0 0 {name=l118 sig_type=std_logic lab=vss}
T {t2 branch, two units a side} -40 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1800 0 0 {name=Rd2p2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 300 1770 300 1750 {lab=d2p1}
C {devices/lab_pin.sym} 300 1750 0 1 {name=l119 sig_type=std_logic lab=d2p1}
N 300 1830 300 1850 {lab=d2a}
C {devices/lab_pin.sym} 300 1850 0 1 {name=l120 sig_type=std_logic lab=d2a}
N 280 1800 260 1800 {lab=vss}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=Mdsw2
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
N 620 1770 620 1750 {lab=d2a}
C {devices/lab_pin.sym} 620 1750 0 1 {name=l122 sig_type=std_logic lab=d2a}
N 620 1830 620 1850 {lab=d2b}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l123 sig_type=std_logic lab=d2b}
N 580 1800 560 1800 {lab=t2}
C {devices/lab_pin.sym} 560 1800 0 0 {name=l124 sig_type=std_logic lab=t2}
N 620 1800 720 1800 {lab=vss}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l125 sig_type=std_logic lab=vss}
T {half the t3 switch
for twice the branch} 560 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 1800 0 0 {name=Rd2n1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 900 1770 900 1750 {lab=d2b}
C {devices/lab_pin.sym} 900 1750 0 1 {name=l126 sig_type=std_logic lab=d2b}
N 900 1830 900 1850 {lab=d2n1}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l127 sig_type=std_logic lab=d2n1}
N 880 1800 860 1800 {lab=vss}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=Rd2n2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 1770 1200 1750 {lab=d2n1}
C {devices/lab_pin.sym} 1200 1750 0 1 {name=l129 sig_type=std_logic lab=d2n1}
N 1200 1830 1200 1850 {lab=sn}
C {devices/lab_pin.sym} 1200 1850 0 1 {name=l130 sig_type=std_logic lab=sn}
N 1180 1800 1160 1800 {lab=vss}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=Rd1p1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 2070 0 2050 {lab=sp}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l132 sig_type=std_logic lab=sp}
N 0 2130 0 2150 {lab=d1p1}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l133 sig_type=std_logic lab=d1p1}
N -20 2100 -40 2100 {lab=vss}
C {devices/lab_pin.sym} -40 2100 0 0 {name=l134 sig_type=std_logic lab=vss}
T {t1 branch, four units a side} -40 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 2100 0 0 {name=Rd1p2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 300 2070 300 2050 {lab=d1p1}
C {devices/lab_pin.sym} 300 2050 0 1 {name=l135 sig_type=std_logic lab=d1p1}
N 300 2130 300 2150 {lab=d1p2}
C {devices/lab_pin.sym} 300 2150 0 1 {name=l136 sig_type=std_logic lab=d1p2}
N 280 2100 260 2100 {lab=vss}
C {devices/lab_pin.sym} 260 2100 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=Rd1p3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 2070 600 2050 {lab=d1p2}
C {devices/lab_pin.sym} 600 2050 0 1 {name=l138 sig_type=std_logic lab=d1p2}
N 600 2130 600 2150 {lab=d1p3}
C {devices/lab_pin.sym} 600 2150 0 1 {name=l139 sig_type=std_logic lab=d1p3}
N 580 2100 560 2100 {lab=vss}
C {devices/lab_pin.sym} 560 2100 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 2100 0 0 {name=Rd1p4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 900 2070 900 2050 {lab=d1p3}
C {devices/lab_pin.sym} 900 2050 0 1 {name=l141 sig_type=std_logic lab=d1p3}
N 900 2130 900 2150 {lab=d1a}
C {devices/lab_pin.sym} 900 2150 0 1 {name=l142 sig_type=std_logic lab=d1a}
N 880 2100 860 2100 {lab=vss}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=Mdsw1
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
N 1220 2070 1220 2050 {lab=d1a}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l144 sig_type=std_logic lab=d1a}
N 1220 2130 1220 2150 {lab=d1b}
C {devices/lab_pin.sym} 1220 2150 0 1 {name=l145 sig_type=std_logic lab=d1b}
N 1180 2100 1160 2100 {lab=t1}
C {devices/lab_pin.sym} 1160 2100 0 0 {name=l146 sig_type=std_logic lab=t1}
N 1220 2100 1320 2100 {lab=vss}
C {devices/lab_pin.sym} 1320 2100 0 1 {name=l147 sig_type=std_logic lab=vss}
T {a quarter of the t3 switch} 1160 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2100 0 0 {name=Rd1n1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1500 2070 1500 2050 {lab=d1b}
C {devices/lab_pin.sym} 1500 2050 0 1 {name=l148 sig_type=std_logic lab=d1b}
N 1500 2130 1500 2150 {lab=d1n1}
C {devices/lab_pin.sym} 1500 2150 0 1 {name=l149 sig_type=std_logic lab=d1n1}
N 1480 2100 1460 2100 {lab=vss}
C {devices/lab_pin.sym} 1460 2100 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 2100 0 0 {name=Rd1n2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 2070 1800 2050 {lab=d1n1}
C {devices/lab_pin.sym} 1800 2050 0 1 {name=l151 sig_type=std_logic lab=d1n1}
N 1800 2130 1800 2150 {lab=d1n2}
C {devices/lab_pin.sym} 1800 2150 0 1 {name=l152 sig_type=std_logic lab=d1n2}
N 1780 2100 1760 2100 {lab=vss}
C {devices/lab_pin.sym} 1760 2100 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 2100 0 0 {name=Rd1n3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2100 2070 2100 2050 {lab=d1n2}
C {devices/lab_pin.sym} 2100 2050 0 1 {name=l154 sig_type=std_logic lab=d1n2}
N 2100 2130 2100 2150 {lab=d1n3}
C {devices/lab_pin.sym} 2100 2150 0 1 {name=l155 sig_type=std_logic lab=d1n3}
N 2080 2100 2060 2100 {lab=vss}
C {devices/lab_pin.sym} 2060 2100 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 2100 0 0 {name=Rd1n4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2400 2070 2400 2050 {lab=d1n3}
C {devices/lab_pin.sym} 2400 2050 0 1 {name=l157 sig_type=std_logic lab=d1n3}
N 2400 2130 2400 2150 {lab=sn}
C {devices/lab_pin.sym} 2400 2150 0 1 {name=l158 sig_type=std_logic lab=sn}
N 2380 2100 2360 2100 {lab=vss}
C {devices/lab_pin.sym} 2360 2100 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=Rd0p1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 2370 0 2350 {lab=sp}
C {devices/lab_pin.sym} 0 2350 0 1 {name=l160 sig_type=std_logic lab=sp}
N 0 2430 0 2450 {lab=d0p1}
C {devices/lab_pin.sym} 0 2450 0 1 {name=l161 sig_type=std_logic lab=d0p1}
N -20 2400 -40 2400 {lab=vss}
C {devices/lab_pin.sym} -40 2400 0 0 {name=l162 sig_type=std_logic lab=vss}
T {t0 branch, eight units a side} -40 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 2400 0 0 {name=Rd0p2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 300 2370 300 2350 {lab=d0p1}
C {devices/lab_pin.sym} 300 2350 0 1 {name=l163 sig_type=std_logic lab=d0p1}
N 300 2430 300 2450 {lab=d0p2}
C {devices/lab_pin.sym} 300 2450 0 1 {name=l164 sig_type=std_logic lab=d0p2}
N 280 2400 260 2400 {lab=vss}
C {devices/lab_pin.sym} 260 2400 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2400 0 0 {name=Rd0p3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 2370 600 2350 {lab=d0p2}
C {devices/lab_pin.sym} 600 2350 0 1 {name=l166 sig_type=std_logic lab=d0p2}
N 600 2430 600 2450 {lab=d0p3}
C {devices/lab_pin.sym} 600 2450 0 1 {name=l167 sig_type=std_logic lab=d0p3}
N 580 2400 560 2400 {lab=vss}
C {devices/lab_pin.sym} 560 2400 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 2400 0 0 {name=Rd0p4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 900 2370 900 2350 {lab=d0p3}
C {devices/lab_pin.sym} 900 2350 0 1 {name=l169 sig_type=std_logic lab=d0p3}
N 900 2430 900 2450 {lab=d0p4}
C {devices/lab_pin.sym} 900 2450 0 1 {name=l170 sig_type=std_logic lab=d0p4}
N 880 2400 860 2400 {lab=vss}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2400 0 0 {name=Rd0p5
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 2370 1200 2350 {lab=d0p4}
C {devices/lab_pin.sym} 1200 2350 0 1 {name=l172 sig_type=std_logic lab=d0p4}
N 1200 2430 1200 2450 {lab=d0p5}
C {devices/lab_pin.sym} 1200 2450 0 1 {name=l173 sig_type=std_logic lab=d0p5}
N 1180 2400 1160 2400 {lab=vss}
C {devices/lab_pin.sym} 1160 2400 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=Rd0p6
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1500 2370 1500 2350 {lab=d0p5}
C {devices/lab_pin.sym} 1500 2350 0 1 {name=l175 sig_type=std_logic lab=d0p5}
N 1500 2430 1500 2450 {lab=d0p6}
C {devices/lab_pin.sym} 1500 2450 0 1 {name=l176 sig_type=std_logic lab=d0p6}
N 1480 2400 1460 2400 {lab=vss}
C {devices/lab_pin.sym} 1460 2400 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 2400 0 0 {name=Rd0p7
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 2370 1800 2350 {lab=d0p6}
C {devices/lab_pin.sym} 1800 2350 0 1 {name=l178 sig_type=std_logic lab=d0p6}
N 1800 2430 1800 2450 {lab=d0p7}
C {devices/lab_pin.sym} 1800 2450 0 1 {name=l179 sig_type=std_logic lab=d0p7}
N 1780 2400 1760 2400 {lab=vss}
C {devices/lab_pin.sym} 1760 2400 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 2400 0 0 {name=Rd0p8
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2100 2370 2100 2350 {lab=d0p7}
C {devices/lab_pin.sym} 2100 2350 0 1 {name=l181 sig_type=std_logic lab=d0p7}
N 2100 2430 2100 2450 {lab=d0a}
C {devices/lab_pin.sym} 2100 2450 0 1 {name=l182 sig_type=std_logic lab=d0a}
N 2080 2400 2060 2400 {lab=vss}
C {devices/lab_pin.sym} 2060 2400 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=Mdsw0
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
N 2420 2370 2420 2350 {lab=d0a}
C {devices/lab_pin.sym} 2420 2350 0 1 {name=l184 sig_type=std_logic lab=d0a}
N 2420 2430 2420 2450 {lab=d0b}
C {devices/lab_pin.sym} 2420 2450 0 1 {name=l185 sig_type=std_logic lab=d0b}
N 2380 2400 2360 2400 {lab=t0}
C {devices/lab_pin.sym} 2360 2400 0 0 {name=l186 sig_type=std_logic lab=t0}
N 2420 2400 2520 2400 {lab=vss}
C {devices/lab_pin.sym} 2520 2400 0 1 {name=l187 sig_type=std_logic lab=vss}
T {an eighth of the t3 switch} 2360 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2700 2400 0 0 {name=Rd0n1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2700 2370 2700 2350 {lab=d0b}
C {devices/lab_pin.sym} 2700 2350 0 1 {name=l188 sig_type=std_logic lab=d0b}
N 2700 2430 2700 2450 {lab=d0n1}
C {devices/lab_pin.sym} 2700 2450 0 1 {name=l189 sig_type=std_logic lab=d0n1}
N 2680 2400 2660 2400 {lab=vss}
C {devices/lab_pin.sym} 2660 2400 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 2400 0 0 {name=Rd0n2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3000 2370 3000 2350 {lab=d0n1}
C {devices/lab_pin.sym} 3000 2350 0 1 {name=l191 sig_type=std_logic lab=d0n1}
N 3000 2430 3000 2450 {lab=d0n2}
C {devices/lab_pin.sym} 3000 2450 0 1 {name=l192 sig_type=std_logic lab=d0n2}
N 2980 2400 2960 2400 {lab=vss}
C {devices/lab_pin.sym} 2960 2400 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 2400 0 0 {name=Rd0n3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3300 2370 3300 2350 {lab=d0n2}
C {devices/lab_pin.sym} 3300 2350 0 1 {name=l194 sig_type=std_logic lab=d0n2}
N 3300 2430 3300 2450 {lab=d0n3}
C {devices/lab_pin.sym} 3300 2450 0 1 {name=l195 sig_type=std_logic lab=d0n3}
N 3280 2400 3260 2400 {lab=vss}
C {devices/lab_pin.sym} 3260 2400 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 2400 0 0 {name=Rd0n4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3600 2370 3600 2350 {lab=d0n3}
C {devices/lab_pin.sym} 3600 2350 0 1 {name=l197 sig_type=std_logic lab=d0n3}
N 3600 2430 3600 2450 {lab=d0n4}
C {devices/lab_pin.sym} 3600 2450 0 1 {name=l198 sig_type=std_logic lab=d0n4}
N 3580 2400 3560 2400 {lab=vss}
C {devices/lab_pin.sym} 3560 2400 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3900 2400 0 0 {name=Rd0n5
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3900 2370 3900 2350 {lab=d0n4}
C {devices/lab_pin.sym} 3900 2350 0 1 {name=l200 sig_type=std_logic lab=d0n4}
N 3900 2430 3900 2450 {lab=d0n5}
C {devices/lab_pin.sym} 3900 2450 0 1 {name=l201 sig_type=std_logic lab=d0n5}
N 3880 2400 3860 2400 {lab=vss}
C {devices/lab_pin.sym} 3860 2400 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 2400 0 0 {name=Rd0n6
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4200 2370 4200 2350 {lab=d0n5}
C {devices/lab_pin.sym} 4200 2350 0 1 {name=l203 sig_type=std_logic lab=d0n5}
N 4200 2430 4200 2450 {lab=d0n6}
C {devices/lab_pin.sym} 4200 2450 0 1 {name=l204 sig_type=std_logic lab=d0n6}
N 4180 2400 4160 2400 {lab=vss}
C {devices/lab_pin.sym} 4160 2400 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4500 2400 0 0 {name=Rd0n7
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4500 2370 4500 2350 {lab=d0n6}
C {devices/lab_pin.sym} 4500 2350 0 1 {name=l206 sig_type=std_logic lab=d0n6}
N 4500 2430 4500 2450 {lab=d0n7}
C {devices/lab_pin.sym} 4500 2450 0 1 {name=l207 sig_type=std_logic lab=d0n7}
N 4480 2400 4460 2400 {lab=vss}
C {devices/lab_pin.sym} 4460 2400 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 2400 0 0 {name=Rd0n8
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4800 2370 4800 2350 {lab=d0n7}
C {devices/lab_pin.sym} 4800 2350 0 1 {name=l209 sig_type=std_logic lab=d0n7}
N 4800 2430 4800 2450 {lab=sn}
C {devices/lab_pin.sym} 4800 2450 0 1 {name=l210 sig_type=std_logic lab=sn}
N 4780 2400 4760 2400 {lab=vss}
C {devices/lab_pin.sym} 4760 2400 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=Rdhp1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 2670 0 2650 {lab=sp}
C {devices/lab_pin.sym} 0 2650 0 1 {name=l212 sig_type=std_logic lab=sp}
N 0 2730 0 2750 {lab=dhp1}
C {devices/lab_pin.sym} 0 2750 0 1 {name=l213 sig_type=std_logic lab=dhp1}
N -20 2700 -40 2700 {lab=vss}
C {devices/lab_pin.sym} -40 2700 0 0 {name=l214 sig_type=std_logic lab=vss}
T {th branch, sixteen units a side:
half the t0 conductance, on
only in the tuning mode} -40 2780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 2700 0 0 {name=Rdhp2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 300 2670 300 2650 {lab=dhp1}
C {devices/lab_pin.sym} 300 2650 0 1 {name=l215 sig_type=std_logic lab=dhp1}
N 300 2730 300 2750 {lab=dhp2}
C {devices/lab_pin.sym} 300 2750 0 1 {name=l216 sig_type=std_logic lab=dhp2}
N 280 2700 260 2700 {lab=vss}
C {devices/lab_pin.sym} 260 2700 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2700 0 0 {name=Rdhp3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 2670 600 2650 {lab=dhp2}
C {devices/lab_pin.sym} 600 2650 0 1 {name=l218 sig_type=std_logic lab=dhp2}
N 600 2730 600 2750 {lab=dhp3}
C {devices/lab_pin.sym} 600 2750 0 1 {name=l219 sig_type=std_logic lab=dhp3}
N 580 2700 560 2700 {lab=vss}
C {devices/lab_pin.sym} 560 2700 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 2700 0 0 {name=Rdhp4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 900 2670 900 2650 {lab=dhp3}
C {devices/lab_pin.sym} 900 2650 0 1 {name=l221 sig_type=std_logic lab=dhp3}
N 900 2730 900 2750 {lab=dhp4}
C {devices/lab_pin.sym} 900 2750 0 1 {name=l222 sig_type=std_logic lab=dhp4}
N 880 2700 860 2700 {lab=vss}
C {devices/lab_pin.sym} 860 2700 0 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2700 0 0 {name=Rdhp5
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 2670 1200 2650 {lab=dhp4}
C {devices/lab_pin.sym} 1200 2650 0 1 {name=l224 sig_type=std_logic lab=dhp4}
N 1200 2730 1200 2750 {lab=dhp5}
C {devices/lab_pin.sym} 1200 2750 0 1 {name=l225 sig_type=std_logic lab=dhp5}
N 1180 2700 1160 2700 {lab=vss}
C {devices/lab_pin.sym} 1160 2700 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2700 0 0 {name=Rdhp6
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1500 2670 1500 2650 {lab=dhp5}
C {devices/lab_pin.sym} 1500 2650 0 1 {name=l227 sig_type=std_logic lab=dhp5}
N 1500 2730 1500 2750 {lab=dhp6}
C {devices/lab_pin.sym} 1500 2750 0 1 {name=l228 sig_type=std_logic lab=dhp6}
N 1480 2700 1460 2700 {lab=vss}
C {devices/lab_pin.sym} 1460 2700 0 0 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 2700 0 0 {name=Rdhp7
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 2670 1800 2650 {lab=dhp6}
C {devices/lab_pin.sym} 1800 2650 0 1 {name=l230 sig_type=std_logic lab=dhp6}
N 1800 2730 1800 2750 {lab=dhp7}
C {devices/lab_pin.sym} 1800 2750 0 1 {name=l231 sig_type=std_logic lab=dhp7}
N 1780 2700 1760 2700 {lab=vss}
C {devices/lab_pin.sym} 1760 2700 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 2700 0 0 {name=Rdhp8
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2100 2670 2100 2650 {lab=dhp7}
C {devices/lab_pin.sym} 2100 2650 0 1 {name=l233 sig_type=std_logic lab=dhp7}
N 2100 2730 2100 2750 {lab=dhp8}
C {devices/lab_pin.sym} 2100 2750 0 1 {name=l234 sig_type=std_logic lab=dhp8}
N 2080 2700 2060 2700 {lab=vss}
C {devices/lab_pin.sym} 2060 2700 0 0 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 2700 0 0 {name=Rdhp9
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2400 2670 2400 2650 {lab=dhp8}
C {devices/lab_pin.sym} 2400 2650 0 1 {name=l236 sig_type=std_logic lab=dhp8}
N 2400 2730 2400 2750 {lab=dhp9}
C {devices/lab_pin.sym} 2400 2750 0 1 {name=l237 sig_type=std_logic lab=dhp9}
N 2380 2700 2360 2700 {lab=vss}
C {devices/lab_pin.sym} 2360 2700 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 2700 0 0 {name=Rdhp10
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 2700 2670 2700 2650 {lab=dhp9}
C {devices/lab_pin.sym} 2700 2650 0 1 {name=l239 sig_type=std_logic lab=dhp9}
N 2700 2730 2700 2750 {lab=dhp10}
C {devices/lab_pin.sym} 2700 2750 0 1 {name=l240 sig_type=std_logic lab=dhp10}
N 2680 2700 2660 2700 {lab=vss}
C {devices/lab_pin.sym} 2660 2700 0 0 {name=l241 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 2700 0 0 {name=Rdhp11
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3000 2670 3000 2650 {lab=dhp10}
C {devices/lab_pin.sym} 3000 2650 0 1 {name=l242 sig_type=std_logic lab=dhp10}
N 3000 2730 3000 2750 {lab=dhp11}
C {devices/lab_pin.sym} 3000 2750 0 1 {name=l243 sig_type=std_logic lab=dhp11}
N 2980 2700 2960 2700 {lab=vss}
C {devices/lab_pin.sym} 2960 2700 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 2700 0 0 {name=Rdhp12
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3300 2670 3300 2650 {lab=dhp11}
C {devices/lab_pin.sym} 3300 2650 0 1 {name=l245 sig_type=std_logic lab=dhp11}
N 3300 2730 3300 2750 {lab=dhp12}
C {devices/lab_pin.sym} 3300 2750 0 1 {name=l246 sig_type=std_logic lab=dhp12}
N 3280 2700 3260 2700 {lab=vss}
C {devices/lab_pin.sym} 3260 2700 0 0 {name=l247 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 2700 0 0 {name=Rdhp13
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3600 2670 3600 2650 {lab=dhp12}
C {devices/lab_pin.sym} 3600 2650 0 1 {name=l248 sig_type=std_logic lab=dhp12}
N 3600 2730 3600 2750 {lab=dhp13}
C {devices/lab_pin.sym} 3600 2750 0 1 {name=l249 sig_type=std_logic lab=dhp13}
N 3580 2700 3560 2700 {lab=vss}
C {devices/lab_pin.sym} 3560 2700 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3900 2700 0 0 {name=Rdhp14
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 3900 2670 3900 2650 {lab=dhp13}
C {devices/lab_pin.sym} 3900 2650 0 1 {name=l251 sig_type=std_logic lab=dhp13}
N 3900 2730 3900 2750 {lab=dhp14}
C {devices/lab_pin.sym} 3900 2750 0 1 {name=l252 sig_type=std_logic lab=dhp14}
N 3880 2700 3860 2700 {lab=vss}
C {devices/lab_pin.sym} 3860 2700 0 0 {name=l253 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 2700 0 0 {name=Rdhp15
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4200 2670 4200 2650 {lab=dhp14}
C {devices/lab_pin.sym} 4200 2650 0 1 {name=l254 sig_type=std_logic lab=dhp14}
N 4200 2730 4200 2750 {lab=dhp15}
C {devices/lab_pin.sym} 4200 2750 0 1 {name=l255 sig_type=std_logic lab=dhp15}
N 4180 2700 4160 2700 {lab=vss}
C {devices/lab_pin.sym} 4160 2700 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4500 2700 0 0 {name=Rdhp16
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 4500 2670 4500 2650 {lab=dhp15}
C {devices/lab_pin.sym} 4500 2650 0 1 {name=l257 sig_type=std_logic lab=dhp15}
N 4500 2730 4500 2750 {lab=dha}
C {devices/lab_pin.sym} 4500 2750 0 1 {name=l258 sig_type=std_logic lab=dha}
N 4480 2700 4460 2700 {lab=vss}
C {devices/lab_pin.sym} 4460 2700 0 0 {name=l259 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2700 0 0 {name=Mdswh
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
N 4820 2670 4820 2650 {lab=dha}
C {devices/lab_pin.sym} 4820 2650 0 1 {name=l260 sig_type=std_logic lab=dha}
N 4820 2730 4820 2750 {lab=dhb}
C {devices/lab_pin.sym} 4820 2750 0 1 {name=l261 sig_type=std_logic lab=dhb}
N 4780 2700 4760 2700 {lab=th}
C {devices/lab_pin.sym} 4760 2700 0 0 {name=l262 sig_type=std_logic lab=th}
N 4820 2700 4920 2700 {lab=vss}
C {devices/lab_pin.sym} 4920 2700 0 1 {name=l263 sig_type=std_logic lab=vss}
T {half the t0 switch for
twice its branch} 4760 2780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 5100 2700 0 0 {name=Rdhn1
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 5100 2670 5100 2650 {lab=dhb}
C {devices/lab_pin.sym} 5100 2650 0 1 {name=l264 sig_type=std_logic lab=dhb}
N 5100 2730 5100 2750 {lab=dhn1}
C {devices/lab_pin.sym} 5100 2750 0 1 {name=l265 sig_type=std_logic lab=dhn1}
N 5080 2700 5060 2700 {lab=vss}
C {devices/lab_pin.sym} 5060 2700 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 2700 0 0 {name=Rdhn2
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 5400 2670 5400 2650 {lab=dhn1}
C {devices/lab_pin.sym} 5400 2650 0 1 {name=l267 sig_type=std_logic lab=dhn1}
N 5400 2730 5400 2750 {lab=dhn2}
C {devices/lab_pin.sym} 5400 2750 0 1 {name=l268 sig_type=std_logic lab=dhn2}
N 5380 2700 5360 2700 {lab=vss}
C {devices/lab_pin.sym} 5360 2700 0 0 {name=l269 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5700 2700 0 0 {name=Rdhn3
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 5700 2670 5700 2650 {lab=dhn2}
C {devices/lab_pin.sym} 5700 2650 0 1 {name=l270 sig_type=std_logic lab=dhn2}
N 5700 2730 5700 2750 {lab=dhn3}
C {devices/lab_pin.sym} 5700 2750 0 1 {name=l271 sig_type=std_logic lab=dhn3}
N 5680 2700 5660 2700 {lab=vss}
C {devices/lab_pin.sym} 5660 2700 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6000 2700 0 0 {name=Rdhn4
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 6000 2670 6000 2650 {lab=dhn3}
C {devices/lab_pin.sym} 6000 2650 0 1 {name=l273 sig_type=std_logic lab=dhn3}
N 6000 2730 6000 2750 {lab=dhn4}
C {devices/lab_pin.sym} 6000 2750 0 1 {name=l274 sig_type=std_logic lab=dhn4}
N 5980 2700 5960 2700 {lab=vss}
C {devices/lab_pin.sym} 5960 2700 0 0 {name=l275 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6300 2700 0 0 {name=Rdhn5
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 6300 2670 6300 2650 {lab=dhn4}
C {devices/lab_pin.sym} 6300 2650 0 1 {name=l276 sig_type=std_logic lab=dhn4}
N 6300 2730 6300 2750 {lab=dhn5}
C {devices/lab_pin.sym} 6300 2750 0 1 {name=l277 sig_type=std_logic lab=dhn5}
N 6280 2700 6260 2700 {lab=vss}
C {devices/lab_pin.sym} 6260 2700 0 0 {name=l278 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6600 2700 0 0 {name=Rdhn6
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 6600 2670 6600 2650 {lab=dhn5}
C {devices/lab_pin.sym} 6600 2650 0 1 {name=l279 sig_type=std_logic lab=dhn5}
N 6600 2730 6600 2750 {lab=dhn6}
C {devices/lab_pin.sym} 6600 2750 0 1 {name=l280 sig_type=std_logic lab=dhn6}
N 6580 2700 6560 2700 {lab=vss}
C {devices/lab_pin.sym} 6560 2700 0 0 {name=l281 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6900 2700 0 0 {name=Rdhn7
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 6900 2670 6900 2650 {lab=dhn6}
C {devices/lab_pin.sym} 6900 2650 0 1 {name=l282 sig_type=std_logic lab=dhn6}
N 6900 2730 6900 2750 {lab=dhn7}
C {devices/lab_pin.sym} 6900 2750 0 1 {name=l283 sig_type=std_logic lab=dhn7}
N 6880 2700 6860 2700 {lab=vss}
C {devices/lab_pin.sym} 6860 2700 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 7200 2700 0 0 {name=Rdhn8
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 7200 2670 7200 2650 {lab=dhn7}
C {devices/lab_pin.sym} 7200 2650 0 1 {name=l285 sig_type=std_logic lab=dhn7}
N 7200 2730 7200 2750 {lab=dhn8}
C {devices/lab_pin.sym} 7200 2750 0 1 {name=l286 sig_type=std_logic lab=dhn8}
N 7180 2700 7160 2700 {lab=vss}
C {devices/lab_pin.sym} 7160 2700 0 0 {name=l287 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 7500 2700 0 0 {name=Rdhn9
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 7500 2670 7500 2650 {lab=dhn8}
C {devices/lab_pin.sym} 7500 2650 0 1 {name=l288 sig_type=std_logic lab=dhn8}
N 7500 2730 7500 2750 {lab=dhn9}
C {devices/lab_pin.sym} 7500 2750 0 1 {name=l289 sig_type=std_logic lab=dhn9}
N 7480 2700 7460 2700 {lab=vss}
C {devices/lab_pin.sym} 7460 2700 0 0 {name=l290 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 7800 2700 0 0 {name=Rdhn10
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 7800 2670 7800 2650 {lab=dhn9}
C {devices/lab_pin.sym} 7800 2650 0 1 {name=l291 sig_type=std_logic lab=dhn9}
N 7800 2730 7800 2750 {lab=dhn10}
C {devices/lab_pin.sym} 7800 2750 0 1 {name=l292 sig_type=std_logic lab=dhn10}
N 7780 2700 7760 2700 {lab=vss}
C {devices/lab_pin.sym} 7760 2700 0 0 {name=l293 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 8100 2700 0 0 {name=Rdhn11
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 8100 2670 8100 2650 {lab=dhn10}
C {devices/lab_pin.sym} 8100 2650 0 1 {name=l294 sig_type=std_logic lab=dhn10}
N 8100 2730 8100 2750 {lab=dhn11}
C {devices/lab_pin.sym} 8100 2750 0 1 {name=l295 sig_type=std_logic lab=dhn11}
N 8080 2700 8060 2700 {lab=vss}
C {devices/lab_pin.sym} 8060 2700 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 8400 2700 0 0 {name=Rdhn12
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 8400 2670 8400 2650 {lab=dhn11}
C {devices/lab_pin.sym} 8400 2650 0 1 {name=l297 sig_type=std_logic lab=dhn11}
N 8400 2730 8400 2750 {lab=dhn12}
C {devices/lab_pin.sym} 8400 2750 0 1 {name=l298 sig_type=std_logic lab=dhn12}
N 8380 2700 8360 2700 {lab=vss}
C {devices/lab_pin.sym} 8360 2700 0 0 {name=l299 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 8700 2700 0 0 {name=Rdhn13
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 8700 2670 8700 2650 {lab=dhn12}
C {devices/lab_pin.sym} 8700 2650 0 1 {name=l300 sig_type=std_logic lab=dhn12}
N 8700 2730 8700 2750 {lab=dhn13}
C {devices/lab_pin.sym} 8700 2750 0 1 {name=l301 sig_type=std_logic lab=dhn13}
N 8680 2700 8660 2700 {lab=vss}
C {devices/lab_pin.sym} 8660 2700 0 0 {name=l302 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 9000 2700 0 0 {name=Rdhn14
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 9000 2670 9000 2650 {lab=dhn13}
C {devices/lab_pin.sym} 9000 2650 0 1 {name=l303 sig_type=std_logic lab=dhn13}
N 9000 2730 9000 2750 {lab=dhn14}
C {devices/lab_pin.sym} 9000 2750 0 1 {name=l304 sig_type=std_logic lab=dhn14}
N 8980 2700 8960 2700 {lab=vss}
C {devices/lab_pin.sym} 8960 2700 0 0 {name=l305 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 9300 2700 0 0 {name=Rdhn15
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 9300 2670 9300 2650 {lab=dhn14}
C {devices/lab_pin.sym} 9300 2650 0 1 {name=l306 sig_type=std_logic lab=dhn14}
N 9300 2730 9300 2750 {lab=dhn15}
C {devices/lab_pin.sym} 9300 2750 0 1 {name=l307 sig_type=std_logic lab=dhn15}
N 9280 2700 9260 2700 {lab=vss}
C {devices/lab_pin.sym} 9260 2700 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 9600 2700 0 0 {name=Rdhn16
W=0.35
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 9600 2670 9600 2650 {lab=dhn15}
C {devices/lab_pin.sym} 9600 2650 0 1 {name=l309 sig_type=std_logic lab=dhn15}
N 9600 2730 9600 2750 {lab=sn}
C {devices/lab_pin.sym} 9600 2750 0 1 {name=l310 sig_type=std_logic lab=sn}
N 9580 2700 9560 2700 {lab=vss}
C {devices/lab_pin.sym} 9560 2700 0 0 {name=l311 sig_type=std_logic lab=vss}
