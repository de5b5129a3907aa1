v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
buffer.sch -- differential source-follower output buffer
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -380 -160 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -380 -120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -380 -80 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -380 -40 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -380 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -380 40 0 0 {name=p7 lab=vss}
T {Side p} -40 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mfp
W=16
L=0.5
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
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=outp}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=outp}
N -20 0 -40 0 {lab=inp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=inp}
N 20 0 120 0 {lab=outp}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=outp}
T {LVT W/L=32 for gm 1.3 mS,
body on own source (DNW)} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Msp
W=144
L=2
nf=24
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
N 20 190 20 170 {lab=outp}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=outp}
N 20 250 20 270 {lab=vss}
C {devices/lab_pin.sym} 20 270 0 1 {name=l6 sig_type=std_logic lab=vss}
N -20 220 -40 220 {lab=nbias}
C {devices/lab_pin.sym} -40 220 0 0 {name=l7 sig_type=std_logic lab=nbias}
N 20 220 120 220 {lab=vss}
C {devices/lab_pin.sym} 120 220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {24 bias units set
100 MHz into 2 pF} -40 300 0 0 0.25 0.25 {}
C {devices/capa.sym} 240 220 0 0 {name=Cwire_outp
m=1
value=5f}
N 240 190 240 170 {lab=outp}
C {devices/lab_pin.sym} 240 170 0 1 {name=l9 sig_type=std_logic lab=outp}
N 240 250 240 270 {lab=vss}
C {devices/lab_pin.sym} 240 270 0 1 {name=l10 sig_type=std_logic lab=vss}
T {estimated wire load} 200 300 0 0 0.25 0.25 {}
T {Side n} 380 -130 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=Mfn
W=16
L=0.5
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
N 440 -30 440 -50 {lab=vdd}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 440 30 440 50 {lab=outn}
C {devices/lab_pin.sym} 440 50 0 1 {name=l12 sig_type=std_logic lab=outn}
N 400 0 380 0 {lab=inn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=inn}
N 440 0 540 0 {lab=outn}
C {devices/lab_pin.sym} 540 0 0 1 {name=l14 sig_type=std_logic lab=outn}
T {LVT W/L=32 for gm 1.3 mS,
body on own source (DNW)} 380 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=Msn
W=144
L=2
nf=24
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
N 440 190 440 170 {lab=outn}
C {devices/lab_pin.sym} 440 170 0 1 {name=l15 sig_type=std_logic lab=outn}
N 440 250 440 270 {lab=vss}
C {devices/lab_pin.sym} 440 270 0 1 {name=l16 sig_type=std_logic lab=vss}
N 400 220 380 220 {lab=nbias}
C {devices/lab_pin.sym} 380 220 0 0 {name=l17 sig_type=std_logic lab=nbias}
N 440 220 540 220 {lab=vss}
C {devices/lab_pin.sym} 540 220 0 1 {name=l18 sig_type=std_logic lab=vss}
T {24 bias units set
100 MHz into 2 pF} 380 300 0 0 0.25 0.25 {}
C {devices/capa.sym} 660 220 0 0 {name=Cwire_outn
m=1
value=5f}
N 660 190 660 170 {lab=outn}
C {devices/lab_pin.sym} 660 170 0 1 {name=l19 sig_type=std_logic lab=outn}
N 660 250 660 270 {lab=vss}
C {devices/lab_pin.sym} 660 270 0 1 {name=l20 sig_type=std_logic lab=vss}
T {estimated wire load} 620 300 0 0 0.25 0.25 {}
