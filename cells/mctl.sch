v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
mctl.sch -- master reset switch, enable and share pad
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -380 -160 0 0 {name=p2 lab=an}
C {devices/ipin.sym} -380 -120 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} -380 -80 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -380 -40 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -380 0 0 0 {name=p6 lab=nbm}
C {devices/iopin.sym} -380 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -380 80 0 0 {name=p8 lab=vss}
T {Reset} -40 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mrn
W=20
L=0.15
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
N 20 -30 20 -50 {lab=ap}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=ap}
N 20 30 20 50 {lab=an}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=an}
N -20 0 -40 0 {lab=rst}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=rst}
N 20 0 120 0 {lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {lvt NMOS half of the reset gate,
conducts at high common mode} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mrp
W=40
L=0.35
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
N 420 -30 420 -50 {lab=an}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l5 sig_type=std_logic lab=an}
N 420 30 420 50 {lab=ap}
C {devices/lab_pin.sym} 420 50 0 1 {name=l6 sig_type=std_logic lab=ap}
N 380 0 360 0 {lab=rstb}
C {devices/lab_pin.sym} 360 0 0 0 {name=l7 sig_type=std_logic lab=rstb}
N 420 0 520 0 {lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {lvt PMOS carries the reset at 1.05 V
common mode, ss -40 C, where the
NMOS is nearly off; L=0.35 the least} 360 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mi1p
W=2
L=0.15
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
N 820 -30 820 -50 {lab=vdd}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 820 30 820 50 {lab=rstb}
C {devices/lab_pin.sym} 820 50 0 1 {name=l10 sig_type=std_logic lab=rstb}
N 780 0 760 0 {lab=rst}
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=rst}
N 820 0 920 0 {lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {inverter for the PMOS gate} 760 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mi1n
W=1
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
N 1220 -30 1220 -50 {lab=rstb}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l13 sig_type=std_logic lab=rstb}
N 1220 30 1220 50 {lab=vss}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l14 sig_type=std_logic lab=vss}
N 1180 0 1160 0 {lab=rst}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l15 sig_type=std_logic lab=rst}
N 1220 0 1320 0 {lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Enable} -40 170 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mgn
W=2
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
N 20 270 20 250 {lab=nbias}
C {devices/lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=nbias}
N 20 330 20 350 {lab=nbm}
C {devices/lab_pin.sym} 20 350 0 1 {name=l18 sig_type=std_logic lab=nbm}
N -20 300 -40 300 {lab=en}
C {devices/lab_pin.sym} -40 300 0 0 {name=l19 sig_type=std_logic lab=en}
N 20 300 120 300 {lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {passes nbias to the master's
tails and cmfb while enabled} -40 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mgp
W=2
L=0.15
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
N 420 270 420 250 {lab=nbm}
C {devices/lab_pin.sym} 420 250 0 1 {name=l21 sig_type=std_logic lab=nbm}
N 420 330 420 350 {lab=nbias}
C {devices/lab_pin.sym} 420 350 0 1 {name=l22 sig_type=std_logic lab=nbias}
N 380 300 360 300 {lab=enb}
C {devices/lab_pin.sym} 360 300 0 0 {name=l23 sig_type=std_logic lab=enb}
N 420 300 520 300 {lab=vdd}
C {devices/lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mgc
W=1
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
N 820 270 820 250 {lab=nbm}
C {devices/lab_pin.sym} 820 250 0 1 {name=l25 sig_type=std_logic lab=nbm}
N 820 330 820 350 {lab=vss}
C {devices/lab_pin.sym} 820 350 0 1 {name=l26 sig_type=std_logic lab=vss}
N 780 300 760 300 {lab=enb}
C {devices/lab_pin.sym} 760 300 0 0 {name=l27 sig_type=std_logic lab=enb}
N 820 300 920 300 {lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {clamps nbm off: the master
draws only leakage when idle} 760 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mi2p
W=1
L=0.15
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
N 1220 270 1220 250 {lab=vdd}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 1220 330 1220 350 {lab=enb}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l30 sig_type=std_logic lab=enb}
N 1180 300 1160 300 {lab=en}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l31 sig_type=std_logic lab=en}
N 1220 300 1320 300 {lab=vdd}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {enable inverter} 1160 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mi2n
W=0.5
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
N 1620 270 1620 250 {lab=enb}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l33 sig_type=std_logic lab=enb}
N 1620 330 1620 350 {lab=vss}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1580 300 1560 300 {lab=en}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l35 sig_type=std_logic lab=en}
N 1620 300 1720 300 {lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Share pad} -40 470 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mcp
W=45
L=4
nf=5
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
N 20 570 20 550 {lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l37 sig_type=std_logic lab=vss}
N 20 630 20 650 {lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l38 sig_type=std_logic lab=vss}
N -20 600 -40 600 {lab=ap}
C {devices/lab_pin.sym} -40 600 0 0 {name=l39 sig_type=std_logic lab=ap}
N 20 600 120 600 {lab=vss}
C {devices/lab_pin.sym} 120 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {inverted gate capacitance, 1.5 pF:
brings the node's non-MIM share to
the filter's (0.28), so the MIM
corner moves master and filter alike} -40 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mcn
W=45
L=4
nf=5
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
N 420 570 420 550 {lab=vss}
C {devices/lab_pin.sym} 420 550 0 1 {name=l41 sig_type=std_logic lab=vss}
N 420 630 420 650 {lab=vss}
C {devices/lab_pin.sym} 420 650 0 1 {name=l42 sig_type=std_logic lab=vss}
N 380 600 360 600 {lab=an}
C {devices/lab_pin.sym} 360 600 0 0 {name=l43 sig_type=std_logic lab=an}
N 420 600 520 600 {lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 600 0 0 {name=Cwire_ap
m=1
value=60f
}
N 800 570 800 550 {lab=ap}
C {devices/lab_pin.sym} 800 550 0 1 {name=l45 sig_type=std_logic lab=ap}
N 800 630 800 650 {lab=vss}
C {devices/lab_pin.sym} 800 650 0 1 {name=l46 sig_type=std_logic lab=vss}
T {estimated wire load} 760 680 0 0 0.25 0.25 {}
C {devices/capa.sym} 1040 600 0 0 {name=Cwire_an
m=1
value=60f
}
N 1040 570 1040 550 {lab=an}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l47 sig_type=std_logic lab=an}
N 1040 630 1040 650 {lab=vss}
C {devices/lab_pin.sym} 1040 650 0 1 {name=l48 sig_type=std_logic lab=vss}
T {estimated wire load} 1000 680 0 0 0.25 0.25 {}
