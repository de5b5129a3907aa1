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
L=72
model=res_high_po
spiceprefix=X
mult=1}
N 0 -30 0 -50 {lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 30 0 50 {lab=vcmi}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=vcmi}
N -20 0 -40 0 {lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {top unit, 66 kOhm} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=Rb1
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
N 240 -30 240 -50 {lab=vcmi}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l4 sig_type=std_logic lab=vcmi}
N 240 30 240 50 {lab=b1}
C {devices/lab_pin.sym} 240 50 0 1 {name=l5 sig_type=std_logic lab=b1}
N 220 0 200 0 {lab=vss}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {two bottom units} 200 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=Rb2
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
N 480 -30 480 -50 {lab=b1}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l7 sig_type=std_logic lab=b1}
N 480 30 480 50 {lab=vss}
C {devices/lab_pin.sym} 480 50 0 1 {name=l8 sig_type=std_logic lab=vss}
N 460 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {matched to Rt} 440 80 0 0 0.25 0.25 {}
T {Three equal units, each its own instance, so the ratio holds
over process and temperature and every unit draws its own
mismatch. The nodes sit at 2/3 of the supply: 1.08 V at 1.62 V,
where the loads need their headroom, and 1.32 V at 1.98 V,
where the tails of the top code need theirs.} -40 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=Cf model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 720 -30 720 -50 {lab=vcmi}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l10 sig_type=std_logic lab=vcmi}
N 720 30 720 50 {lab=vss}
C {devices/lab_pin.sym} 720 50 0 1 {name=l11 sig_type=std_logic lab=vss}
T {0.8 pF with 44 kOhm,
pole near 4.5 MHz} 680 80 0 0 0.25 0.25 {}
