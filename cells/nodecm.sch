v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nodecm.sch -- integrator node common-mode reference
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=vdd}
C {devices/opin.sym} -380 -160 0 0 {name=p2 lab=vcmi}
C {devices/iopin.sym} -380 -120 0 0 {name=p3 lab=vss}
T {Divider} -40 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rt
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
N 0 -30 0 -50 {lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 30 0 50 {lab=vcmi}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=vcmi}
N -20 0 -40 0 {lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {top unit, 50 kOhm} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=Rb1
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
N 240 -30 240 -50 {lab=vcmi}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l4 sig_type=std_logic lab=vcmi}
N 240 30 240 50 {lab=b1}
C {devices/lab_pin.sym} 240 50 0 1 {name=l5 sig_type=std_logic lab=b1}
N 220 0 200 0 {lab=vss}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {three bottom units} 200 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=Rb2
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
N 480 -30 480 -50 {lab=b1}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l7 sig_type=std_logic lab=b1}
N 480 30 480 50 {lab=b2}
C {devices/lab_pin.sym} 480 50 0 1 {name=l8 sig_type=std_logic lab=b2}
N 460 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {matched to Rt, so} 440 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=Rb3
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
N 720 -30 720 -50 {lab=b2}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l10 sig_type=std_logic lab=b2}
N 720 30 720 50 {lab=vss}
C {devices/lab_pin.sym} 720 50 0 1 {name=l11 sig_type=std_logic lab=vss}
N 700 0 680 0 {lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {vcmi = 3/4 vdd} 680 80 0 0 0.25 0.25 {}
T {Four equal units, each its own instance, so the ratio holds
over process and temperature and every unit draws its own
mismatch. The nodes then sit 3/4 of the supply up, which gives
the tails the supply's headroom above 1.62 V.} -40 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=Cf model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 960 -30 960 -50 {lab=vcmi}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l13 sig_type=std_logic lab=vcmi}
N 960 30 960 50 {lab=vss}
C {devices/lab_pin.sym} 960 50 0 1 {name=l14 sig_type=std_logic lab=vss}
T {0.8 pF with 37.5 kOhm,
pole near 5 MHz} 920 80 0 0 0.25 0.25 {}
