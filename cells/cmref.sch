v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cmref.sch -- input common-mode reference
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -380 -160 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -380 -120 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -380 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rp
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
N 0 -30 0 -50 {lab=inp}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=inp}
N 0 30 0 50 {lab=vcm}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=vcm}
N -20 0 -40 0 {lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {L=250 for 250 kOhm,
light load on input} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=Rn
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
N 240 -30 240 -50 {lab=inn}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l4 sig_type=std_logic lab=inn}
N 240 30 240 50 {lab=vcm}
C {devices/lab_pin.sym} 240 50 0 1 {name=l5 sig_type=std_logic lab=vcm}
N 220 0 200 0 {lab=vss}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {L=250 for 250 kOhm,
light load on input} 200 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=Ccm model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 480 -30 480 -50 {lab=vcm}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l7 sig_type=std_logic lab=vcm}
N 480 30 480 50 {lab=vss}
C {devices/lab_pin.sym} 480 50 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.8 pF with 125 kOhm,
pole near 1.5 MHz} 440 80 0 0 0.25 0.25 {}
