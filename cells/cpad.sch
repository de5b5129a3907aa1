v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cpad.sch -- switched padding capacitor
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -380 -160 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -380 -120 0 0 {name=p3 lab=rng}
C {devices/iopin.sym} -380 -80 0 0 {name=p4 lab=vss}
T {Side p} -40 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=p}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=p}
N 0 30 0 50 {lab=swp}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=swp}
T {one unit of padding,
switched with range} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=Mswp
W=0.42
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
N 240 -30 240 -50 {lab=swp}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l3 sig_type=std_logic lab=swp}
N 240 30 240 50 {lab=vss}
C {devices/lab_pin.sym} 240 50 0 1 {name=l4 sig_type=std_logic lab=vss}
N 200 0 180 0 {lab=rng}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=rng}
N 240 0 340 0 {lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {W=0.42, the least: the off
junction adds to the wide range} 180 80 0 0 0.25 0.25 {}
T {Side n} -40 130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=Cn1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 0 230 0 210 {lab=n}
C {devices/lab_pin.sym} 0 210 0 1 {name=l7 sig_type=std_logic lab=n}
N 0 290 0 310 {lab=swn}
C {devices/lab_pin.sym} 0 310 0 1 {name=l8 sig_type=std_logic lab=swn}
T {one unit of padding,
switched with range} -40 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=Mswn
W=0.42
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
N 240 230 240 210 {lab=swn}
C {devices/lab_pin.sym} 240 210 0 1 {name=l9 sig_type=std_logic lab=swn}
N 240 290 240 310 {lab=vss}
C {devices/lab_pin.sym} 240 310 0 1 {name=l10 sig_type=std_logic lab=vss}
N 200 260 180 260 {lab=rng}
C {devices/lab_pin.sym} 180 260 0 0 {name=l11 sig_type=std_logic lab=rng}
N 240 260 340 260 {lab=vss}
C {devices/lab_pin.sym} 340 260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W=0.42, the least: the off
junction adds to the wide range} 180 340 0 0 0.25 0.25 {}
