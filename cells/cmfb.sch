v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cmfb.sch -- output common-mode feedback
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -200 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -380 -160 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -380 -120 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -380 -80 0 0 {name=p4 lab=pcm}
C {devices/ipin.sym} -380 -40 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -380 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -380 40 0 0 {name=p7 lab=vss}
T {Sense} -40 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rs1
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
N 0 -30 0 -50 {lab=sense}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=sense}
N 0 30 0 50 {lab=outp}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=outp}
N -20 0 -40 0 {lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {500 kOhm, three pairs
on a node take under
5 % of Gm at code 0} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rs2
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
N 300 -30 300 -50 {lab=sense}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l4 sig_type=std_logic lab=sense}
N 300 30 300 50 {lab=outn}
C {devices/lab_pin.sym} 300 50 0 1 {name=l5 sig_type=std_logic lab=outn}
N 280 0 260 0 {lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matches Rs1} 260 80 0 0 0.25 0.25 {}
T {Diode loads} 560 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mp1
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
N 620 -30 620 -50 {lab=vdd}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 620 30 620 50 {lab=dd}
C {devices/lab_pin.sym} 620 50 0 1 {name=l8 sig_type=std_logic lab=dd}
N 580 0 560 0 {lab=dd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 sig_type=std_logic lab=dd}
N 620 0 720 0 {lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {holds both drains
at one voltage} 560 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=Mp2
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
N 1020 -30 1020 -50 {lab=vdd}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 1020 30 1020 50 {lab=pcm}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l12 sig_type=std_logic lab=pcm}
N 980 0 960 0 {lab=pcm}
C {devices/lab_pin.sym} 960 0 0 0 {name=l13 sig_type=std_logic lab=pcm}
N 1020 0 1120 0 {lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {same unit as the gm
cell pcm loads, one to one} 960 80 0 0 0.25 0.25 {}
T {Comparison pair} -40 170 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1
W=2
L=2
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
N 20 270 20 250 {lab=dd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l15 sig_type=std_logic lab=dd}
N 20 330 20 350 {lab=cs1}
C {devices/lab_pin.sym} 20 350 0 1 {name=l16 sig_type=std_logic lab=cs1}
N -20 300 -40 300 {lab=sense}
C {devices/lab_pin.sym} -40 300 0 0 {name=l17 sig_type=std_logic lab=sense}
N 20 300 120 300 {lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l18 sig_type=std_logic lab=vss}
T {sized for the code 15
current at the slow corner} -40 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2
W=2
L=2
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
N 420 270 420 250 {lab=pcm}
C {devices/lab_pin.sym} 420 250 0 1 {name=l19 sig_type=std_logic lab=pcm}
N 420 330 420 350 {lab=cs2}
C {devices/lab_pin.sym} 420 350 0 1 {name=l20 sig_type=std_logic lab=cs2}
N 380 300 360 300 {lab=vcm}
C {devices/lab_pin.sym} 360 300 0 0 {name=l21 sig_type=std_logic lab=vcm}
N 420 300 520 300 {lab=vss}
C {devices/lab_pin.sym} 520 300 0 1 {name=l22 sig_type=std_logic lab=vss}
T {matches M1} 360 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=Rd
W=0.35
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
N 800 270 800 250 {lab=cs2}
C {devices/lab_pin.sym} 800 250 0 1 {name=l23 sig_type=std_logic lab=cs2}
N 800 330 800 350 {lab=cs1}
C {devices/lab_pin.sym} 800 350 0 1 {name=l24 sig_type=std_logic lab=cs1}
N 780 300 760 300 {lab=vss}
C {devices/lab_pin.sym} 760 300 0 0 {name=l25 sig_type=std_logic lab=vss}
T {27 kOhm sets the loop
transconductance near 1/Rd;
low enough that node a keeps
a loop gain above 1 at code 15,
where the node conductance is
eight times that of code 0} 760 380 0 0 0.25 0.25 {}
T {Tails} 1160 170 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mt1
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
model=nfet_01v8
spiceprefix=X
}
N 1220 270 1220 250 {lab=cs1}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l26 sig_type=std_logic lab=cs1}
N 1220 330 1220 350 {lab=vss}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1180 300 1160 300 {lab=nbias}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l28 sig_type=std_logic lab=nbias}
N 1220 300 1320 300 {lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l29 sig_type=std_logic lab=vss}
T {1 NMOS unit, W=6 L=2
like every nbias sink} 1160 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mt2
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
model=nfet_01v8
spiceprefix=X
}
N 1620 270 1620 250 {lab=cs2}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l30 sig_type=std_logic lab=cs2}
N 1620 330 1620 350 {lab=vss}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1580 300 1560 300 {lab=nbias}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l32 sig_type=std_logic lab=nbias}
N 1620 300 1720 300 {lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l33 sig_type=std_logic lab=vss}
T {matches Mt1} 1560 380 0 0 0.25 0.25 {}
