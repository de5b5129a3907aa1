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
C {devices/iopin.sym} -380 80 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -380 120 0 0 {name=p9 lab=vss}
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
T {half the reference density,
so gm Rdeg drifts little
over temperature} -40 380 0 0 0.25 0.25 {}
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
T {Degeneration} -40 470 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1
W=2.85
L=22
model=res_high_po
spiceprefix=X
mult=1}
N 0 570 0 550 {lab=mid}
C {devices/lab_pin.sym} 0 550 0 1 {name=l25 sig_type=std_logic lab=mid}
N 0 630 0 650 {lab=sp}
C {devices/lab_pin.sym} 0 650 0 1 {name=l26 sig_type=std_logic lab=sp}
N -20 600 -40 600 {lab=vss}
C {devices/lab_pin.sym} -40 600 0 0 {name=l27 sig_type=std_logic lab=vss}
T {2.65 kOhm, gm Rdeg
near 1 at mid code} -40 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R2
W=2.85
L=22
model=res_high_po
spiceprefix=X
mult=1}
N 300 570 300 550 {lab=mid}
C {devices/lab_pin.sym} 300 550 0 1 {name=l28 sig_type=std_logic lab=mid}
N 300 630 300 650 {lab=sn}
C {devices/lab_pin.sym} 300 650 0 1 {name=l29 sig_type=std_logic lab=sn}
N 280 600 260 600 {lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l30 sig_type=std_logic lab=vss}
T {matches R1, split tails
carry no tail current
through it} 260 680 0 0 0.25 0.25 {}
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
