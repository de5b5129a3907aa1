v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capbank.sch -- switched range capacitor bank
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -380 -160 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -380 -120 0 0 {name=p3 lab=rng}
C {devices/iopin.sym} -380 -80 0 0 {name=p4 lab=vss}
T {Side p} -40 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp0 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=p}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=p}
N 0 30 0 50 {lab=vss}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=vss}
T {one unit,
always on node} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 0 0 0 {name=Cp1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 180 -30 180 -50 {lab=p}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l3 sig_type=std_logic lab=p}
N 180 30 180 50 {lab=swp}
C {devices/lab_pin.sym} 180 50 0 1 {name=l4 sig_type=std_logic lab=swp}
T {unit, switched in
for narrow range} 140 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=Cp2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 360 -30 360 -50 {lab=p}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l5 sig_type=std_logic lab=p}
N 360 30 360 50 {lab=swp}
C {devices/lab_pin.sym} 360 50 0 1 {name=l6 sig_type=std_logic lab=swp}
T {unit, switched in
for narrow range} 320 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=Cp3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 540 -30 540 -50 {lab=p}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l7 sig_type=std_logic lab=p}
N 540 30 540 50 {lab=swp}
C {devices/lab_pin.sym} 540 50 0 1 {name=l8 sig_type=std_logic lab=swp}
T {unit, switched in
for narrow range} 500 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=Mswp
W=1.26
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
N 780 -30 780 -50 {lab=swp}
C {devices/lab_pin.sym} 780 -50 0 1 {name=l9 sig_type=std_logic lab=swp}
N 780 30 780 50 {lab=vss}
C {devices/lab_pin.sym} 780 50 0 1 {name=l10 sig_type=std_logic lab=vss}
N 740 0 720 0 {lab=rng}
C {devices/lab_pin.sym} 720 0 0 0 {name=l11 sig_type=std_logic lab=rng}
N 780 0 880 0 {lab=vss}
C {devices/lab_pin.sym} 880 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W=1.26: three pad switches,
the same Ron C per unit; a small
off junction on the wide range} 720 80 0 0 0.25 0.25 {}
T {Side n} -40 130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=Cn0 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 0 230 0 210 {lab=n}
C {devices/lab_pin.sym} 0 210 0 1 {name=l13 sig_type=std_logic lab=n}
N 0 290 0 310 {lab=vss}
C {devices/lab_pin.sym} 0 310 0 1 {name=l14 sig_type=std_logic lab=vss}
T {one unit,
always on node} -40 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 260 0 0 {name=Cn1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 180 230 180 210 {lab=n}
C {devices/lab_pin.sym} 180 210 0 1 {name=l15 sig_type=std_logic lab=n}
N 180 290 180 310 {lab=swn}
C {devices/lab_pin.sym} 180 310 0 1 {name=l16 sig_type=std_logic lab=swn}
T {unit, switched in
for narrow range} 140 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 260 0 0 {name=Cn2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 360 230 360 210 {lab=n}
C {devices/lab_pin.sym} 360 210 0 1 {name=l17 sig_type=std_logic lab=n}
N 360 290 360 310 {lab=swn}
C {devices/lab_pin.sym} 360 310 0 1 {name=l18 sig_type=std_logic lab=swn}
T {unit, switched in
for narrow range} 320 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 260 0 0 {name=Cn3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 540 230 540 210 {lab=n}
C {devices/lab_pin.sym} 540 210 0 1 {name=l19 sig_type=std_logic lab=n}
N 540 290 540 310 {lab=swn}
C {devices/lab_pin.sym} 540 310 0 1 {name=l20 sig_type=std_logic lab=swn}
T {unit, switched in
for narrow range} 500 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=Mswn
W=1.26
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
N 780 230 780 210 {lab=swn}
C {devices/lab_pin.sym} 780 210 0 1 {name=l21 sig_type=std_logic lab=swn}
N 780 290 780 310 {lab=vss}
C {devices/lab_pin.sym} 780 310 0 1 {name=l22 sig_type=std_logic lab=vss}
N 740 260 720 260 {lab=rng}
C {devices/lab_pin.sym} 720 260 0 0 {name=l23 sig_type=std_logic lab=rng}
N 780 260 880 260 {lab=vss}
C {devices/lab_pin.sym} 880 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W=1.26: three pad switches,
the same Ron C per unit; a small
off junction on the wide range} 720 340 0 0 0.25 0.25 {}
