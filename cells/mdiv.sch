v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
mdiv.sch -- master step and threshold divider
------------------------------------------------------------} -420 -330 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -200 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -380 -160 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} -380 -120 0 0 {name=p3 lab=hold}
C {devices/opin.sym} -380 -80 0 0 {name=p4 lab=refp}
C {devices/opin.sym} -380 -40 0 0 {name=p5 lab=gp}
C {devices/opin.sym} -380 0 0 0 {name=p6 lab=gn}
C {devices/opin.sym} -380 40 0 0 {name=p7 lab=refn}
C {devices/iopin.sym} -380 80 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -380 120 0 0 {name=p9 lab=vss}
T {Divider} -40 -130 0 0 0.4 0.4 {layer=8}
T {60 equal res_high_po units of W=2.85 L=8.35, about 1 kOhm each: vdd, 15, refp,
3, stp, 2, stm, 2, stn, 3, refn, 35, enable switch. The step is 4 of 60 units of
the supply and the threshold 10, so k = 2.5 is a ratio of like units, centred on
40 of 60 units, the 2/3 supply point of nodecm. Wide units keep each tap near
14 kOhm, so the step reaches the pair's gates in about 2 ns.} -40 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 70 0 50 {lab=vdd}
C {devices/lab_pin.sym} 0 50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 130 0 150 {lab=r1}
C {devices/lab_pin.sym} 0 150 0 1 {name=l2 sig_type=std_logic lab=r1}
N -20 100 -40 100 {lab=vss}
C {devices/lab_pin.sym} -40 100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R2
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 200 70 200 50 {lab=r1}
C {devices/lab_pin.sym} 200 50 0 1 {name=l4 sig_type=std_logic lab=r1}
N 200 130 200 150 {lab=r2}
C {devices/lab_pin.sym} 200 150 0 1 {name=l5 sig_type=std_logic lab=r2}
N 180 100 160 100 {lab=vss}
C {devices/lab_pin.sym} 160 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R3
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 400 70 400 50 {lab=r2}
C {devices/lab_pin.sym} 400 50 0 1 {name=l7 sig_type=std_logic lab=r2}
N 400 130 400 150 {lab=r3}
C {devices/lab_pin.sym} 400 150 0 1 {name=l8 sig_type=std_logic lab=r3}
N 380 100 360 100 {lab=vss}
C {devices/lab_pin.sym} 360 100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=R4
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 70 600 50 {lab=r3}
C {devices/lab_pin.sym} 600 50 0 1 {name=l10 sig_type=std_logic lab=r3}
N 600 130 600 150 {lab=r4}
C {devices/lab_pin.sym} 600 150 0 1 {name=l11 sig_type=std_logic lab=r4}
N 580 100 560 100 {lab=vss}
C {devices/lab_pin.sym} 560 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=R5
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 800 70 800 50 {lab=r4}
C {devices/lab_pin.sym} 800 50 0 1 {name=l13 sig_type=std_logic lab=r4}
N 800 130 800 150 {lab=r5}
C {devices/lab_pin.sym} 800 150 0 1 {name=l14 sig_type=std_logic lab=r5}
N 780 100 760 100 {lab=vss}
C {devices/lab_pin.sym} 760 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=R6
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1000 70 1000 50 {lab=r5}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l16 sig_type=std_logic lab=r5}
N 1000 130 1000 150 {lab=r6}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l17 sig_type=std_logic lab=r6}
N 980 100 960 100 {lab=vss}
C {devices/lab_pin.sym} 960 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R7
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 70 1200 50 {lab=r6}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l19 sig_type=std_logic lab=r6}
N 1200 130 1200 150 {lab=r7}
C {devices/lab_pin.sym} 1200 150 0 1 {name=l20 sig_type=std_logic lab=r7}
N 1180 100 1160 100 {lab=vss}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=R8
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1400 70 1400 50 {lab=r7}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l22 sig_type=std_logic lab=r7}
N 1400 130 1400 150 {lab=r8}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l23 sig_type=std_logic lab=r8}
N 1380 100 1360 100 {lab=vss}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=R9
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1600 70 1600 50 {lab=r8}
C {devices/lab_pin.sym} 1600 50 0 1 {name=l25 sig_type=std_logic lab=r8}
N 1600 130 1600 150 {lab=r9}
C {devices/lab_pin.sym} 1600 150 0 1 {name=l26 sig_type=std_logic lab=r9}
N 1580 100 1560 100 {lab=vss}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 100 0 0 {name=R10
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 70 1800 50 {lab=r9}
C {devices/lab_pin.sym} 1800 50 0 1 {name=l28 sig_type=std_logic lab=r9}
N 1800 130 1800 150 {lab=r10}
C {devices/lab_pin.sym} 1800 150 0 1 {name=l29 sig_type=std_logic lab=r10}
N 1780 100 1760 100 {lab=vss}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R11
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 270 0 250 {lab=r10}
C {devices/lab_pin.sym} 0 250 0 1 {name=l31 sig_type=std_logic lab=r10}
N 0 330 0 350 {lab=r11}
C {devices/lab_pin.sym} 0 350 0 1 {name=l32 sig_type=std_logic lab=r11}
N -20 300 -40 300 {lab=vss}
C {devices/lab_pin.sym} -40 300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R12
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 200 270 200 250 {lab=r11}
C {devices/lab_pin.sym} 200 250 0 1 {name=l34 sig_type=std_logic lab=r11}
N 200 330 200 350 {lab=r12}
C {devices/lab_pin.sym} 200 350 0 1 {name=l35 sig_type=std_logic lab=r12}
N 180 300 160 300 {lab=vss}
C {devices/lab_pin.sym} 160 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R13
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 400 270 400 250 {lab=r12}
C {devices/lab_pin.sym} 400 250 0 1 {name=l37 sig_type=std_logic lab=r12}
N 400 330 400 350 {lab=r13}
C {devices/lab_pin.sym} 400 350 0 1 {name=l38 sig_type=std_logic lab=r13}
N 380 300 360 300 {lab=vss}
C {devices/lab_pin.sym} 360 300 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R14
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 270 600 250 {lab=r13}
C {devices/lab_pin.sym} 600 250 0 1 {name=l40 sig_type=std_logic lab=r13}
N 600 330 600 350 {lab=r14}
C {devices/lab_pin.sym} 600 350 0 1 {name=l41 sig_type=std_logic lab=r14}
N 580 300 560 300 {lab=vss}
C {devices/lab_pin.sym} 560 300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R15
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 800 270 800 250 {lab=r14}
C {devices/lab_pin.sym} 800 250 0 1 {name=l43 sig_type=std_logic lab=r14}
N 800 330 800 350 {lab=refp}
C {devices/lab_pin.sym} 800 350 0 1 {name=l44 sig_type=std_logic lab=refp}
N 780 300 760 300 {lab=vss}
C {devices/lab_pin.sym} 760 300 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R16
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1000 270 1000 250 {lab=refp}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l46 sig_type=std_logic lab=refp}
N 1000 330 1000 350 {lab=r16}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l47 sig_type=std_logic lab=r16}
N 980 300 960 300 {lab=vss}
C {devices/lab_pin.sym} 960 300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R17
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 270 1200 250 {lab=r16}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l49 sig_type=std_logic lab=r16}
N 1200 330 1200 350 {lab=r17}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l50 sig_type=std_logic lab=r17}
N 1180 300 1160 300 {lab=vss}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=R18
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1400 270 1400 250 {lab=r17}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l52 sig_type=std_logic lab=r17}
N 1400 330 1400 350 {lab=stp}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l53 sig_type=std_logic lab=stp}
N 1380 300 1360 300 {lab=vss}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R19
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1600 270 1600 250 {lab=stp}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l55 sig_type=std_logic lab=stp}
N 1600 330 1600 350 {lab=r19}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l56 sig_type=std_logic lab=r19}
N 1580 300 1560 300 {lab=vss}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R20
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 270 1800 250 {lab=r19}
C {devices/lab_pin.sym} 1800 250 0 1 {name=l58 sig_type=std_logic lab=r19}
N 1800 330 1800 350 {lab=stm}
C {devices/lab_pin.sym} 1800 350 0 1 {name=l59 sig_type=std_logic lab=stm}
N 1780 300 1760 300 {lab=vss}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R21
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 470 0 450 {lab=stm}
C {devices/lab_pin.sym} 0 450 0 1 {name=l61 sig_type=std_logic lab=stm}
N 0 530 0 550 {lab=r21}
C {devices/lab_pin.sym} 0 550 0 1 {name=l62 sig_type=std_logic lab=r21}
N -20 500 -40 500 {lab=vss}
C {devices/lab_pin.sym} -40 500 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=R22
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 200 470 200 450 {lab=r21}
C {devices/lab_pin.sym} 200 450 0 1 {name=l64 sig_type=std_logic lab=r21}
N 200 530 200 550 {lab=stn}
C {devices/lab_pin.sym} 200 550 0 1 {name=l65 sig_type=std_logic lab=stn}
N 180 500 160 500 {lab=vss}
C {devices/lab_pin.sym} 160 500 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R23
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 400 470 400 450 {lab=stn}
C {devices/lab_pin.sym} 400 450 0 1 {name=l67 sig_type=std_logic lab=stn}
N 400 530 400 550 {lab=r23}
C {devices/lab_pin.sym} 400 550 0 1 {name=l68 sig_type=std_logic lab=r23}
N 380 500 360 500 {lab=vss}
C {devices/lab_pin.sym} 360 500 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=R24
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 470 600 450 {lab=r23}
C {devices/lab_pin.sym} 600 450 0 1 {name=l70 sig_type=std_logic lab=r23}
N 600 530 600 550 {lab=r24}
C {devices/lab_pin.sym} 600 550 0 1 {name=l71 sig_type=std_logic lab=r24}
N 580 500 560 500 {lab=vss}
C {devices/lab_pin.sym} 560 500 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=R25
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 800 470 800 450 {lab=r24}
C {devices/lab_pin.sym} 800 450 0 1 {name=l73 sig_type=std_logic lab=r24}
N 800 530 800 550 {lab=refn}
C {devices/lab_pin.sym} 800 550 0 1 {name=l74 sig_type=std_logic lab=refn}
N 780 500 760 500 {lab=vss}
C {devices/lab_pin.sym} 760 500 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=R26
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1000 470 1000 450 {lab=refn}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l76 sig_type=std_logic lab=refn}
N 1000 530 1000 550 {lab=r26}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l77 sig_type=std_logic lab=r26}
N 980 500 960 500 {lab=vss}
C {devices/lab_pin.sym} 960 500 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R27
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 470 1200 450 {lab=r26}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l79 sig_type=std_logic lab=r26}
N 1200 530 1200 550 {lab=r27}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l80 sig_type=std_logic lab=r27}
N 1180 500 1160 500 {lab=vss}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=R28
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1400 470 1400 450 {lab=r27}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l82 sig_type=std_logic lab=r27}
N 1400 530 1400 550 {lab=r28}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l83 sig_type=std_logic lab=r28}
N 1380 500 1360 500 {lab=vss}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=R29
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1600 470 1600 450 {lab=r28}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l85 sig_type=std_logic lab=r28}
N 1600 530 1600 550 {lab=r29}
C {devices/lab_pin.sym} 1600 550 0 1 {name=l86 sig_type=std_logic lab=r29}
N 1580 500 1560 500 {lab=vss}
C {devices/lab_pin.sym} 1560 500 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=R30
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 470 1800 450 {lab=r29}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l88 sig_type=std_logic lab=r29}
N 1800 530 1800 550 {lab=r30}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l89 sig_type=std_logic lab=r30}
N 1780 500 1760 500 {lab=vss}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R31
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 670 0 650 {lab=r30}
C {devices/lab_pin.sym} 0 650 0 1 {name=l91 sig_type=std_logic lab=r30}
N 0 730 0 750 {lab=r31}
C {devices/lab_pin.sym} 0 750 0 1 {name=l92 sig_type=std_logic lab=r31}
N -20 700 -40 700 {lab=vss}
C {devices/lab_pin.sym} -40 700 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=R32
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 200 670 200 650 {lab=r31}
C {devices/lab_pin.sym} 200 650 0 1 {name=l94 sig_type=std_logic lab=r31}
N 200 730 200 750 {lab=r32}
C {devices/lab_pin.sym} 200 750 0 1 {name=l95 sig_type=std_logic lab=r32}
N 180 700 160 700 {lab=vss}
C {devices/lab_pin.sym} 160 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R33
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 400 670 400 650 {lab=r32}
C {devices/lab_pin.sym} 400 650 0 1 {name=l97 sig_type=std_logic lab=r32}
N 400 730 400 750 {lab=r33}
C {devices/lab_pin.sym} 400 750 0 1 {name=l98 sig_type=std_logic lab=r33}
N 380 700 360 700 {lab=vss}
C {devices/lab_pin.sym} 360 700 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R34
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 670 600 650 {lab=r33}
C {devices/lab_pin.sym} 600 650 0 1 {name=l100 sig_type=std_logic lab=r33}
N 600 730 600 750 {lab=r34}
C {devices/lab_pin.sym} 600 750 0 1 {name=l101 sig_type=std_logic lab=r34}
N 580 700 560 700 {lab=vss}
C {devices/lab_pin.sym} 560 700 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=R35
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 800 670 800 650 {lab=r34}
C {devices/lab_pin.sym} 800 650 0 1 {name=l103 sig_type=std_logic lab=r34}
N 800 730 800 750 {lab=r35}
C {devices/lab_pin.sym} 800 750 0 1 {name=l104 sig_type=std_logic lab=r35}
N 780 700 760 700 {lab=vss}
C {devices/lab_pin.sym} 760 700 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=R36
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1000 670 1000 650 {lab=r35}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l106 sig_type=std_logic lab=r35}
N 1000 730 1000 750 {lab=r36}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l107 sig_type=std_logic lab=r36}
N 980 700 960 700 {lab=vss}
C {devices/lab_pin.sym} 960 700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=R37
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 670 1200 650 {lab=r36}
C {devices/lab_pin.sym} 1200 650 0 1 {name=l109 sig_type=std_logic lab=r36}
N 1200 730 1200 750 {lab=r37}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l110 sig_type=std_logic lab=r37}
N 1180 700 1160 700 {lab=vss}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 700 0 0 {name=R38
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1400 670 1400 650 {lab=r37}
C {devices/lab_pin.sym} 1400 650 0 1 {name=l112 sig_type=std_logic lab=r37}
N 1400 730 1400 750 {lab=r38}
C {devices/lab_pin.sym} 1400 750 0 1 {name=l113 sig_type=std_logic lab=r38}
N 1380 700 1360 700 {lab=vss}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=R39
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1600 670 1600 650 {lab=r38}
C {devices/lab_pin.sym} 1600 650 0 1 {name=l115 sig_type=std_logic lab=r38}
N 1600 730 1600 750 {lab=r39}
C {devices/lab_pin.sym} 1600 750 0 1 {name=l116 sig_type=std_logic lab=r39}
N 1580 700 1560 700 {lab=vss}
C {devices/lab_pin.sym} 1560 700 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 700 0 0 {name=R40
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 670 1800 650 {lab=r39}
C {devices/lab_pin.sym} 1800 650 0 1 {name=l118 sig_type=std_logic lab=r39}
N 1800 730 1800 750 {lab=r40}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l119 sig_type=std_logic lab=r40}
N 1780 700 1760 700 {lab=vss}
C {devices/lab_pin.sym} 1760 700 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R41
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 870 0 850 {lab=r40}
C {devices/lab_pin.sym} 0 850 0 1 {name=l121 sig_type=std_logic lab=r40}
N 0 930 0 950 {lab=r41}
C {devices/lab_pin.sym} 0 950 0 1 {name=l122 sig_type=std_logic lab=r41}
N -20 900 -40 900 {lab=vss}
C {devices/lab_pin.sym} -40 900 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=R42
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 200 870 200 850 {lab=r41}
C {devices/lab_pin.sym} 200 850 0 1 {name=l124 sig_type=std_logic lab=r41}
N 200 930 200 950 {lab=r42}
C {devices/lab_pin.sym} 200 950 0 1 {name=l125 sig_type=std_logic lab=r42}
N 180 900 160 900 {lab=vss}
C {devices/lab_pin.sym} 160 900 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R43
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 400 870 400 850 {lab=r42}
C {devices/lab_pin.sym} 400 850 0 1 {name=l127 sig_type=std_logic lab=r42}
N 400 930 400 950 {lab=r43}
C {devices/lab_pin.sym} 400 950 0 1 {name=l128 sig_type=std_logic lab=r43}
N 380 900 360 900 {lab=vss}
C {devices/lab_pin.sym} 360 900 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R44
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 870 600 850 {lab=r43}
C {devices/lab_pin.sym} 600 850 0 1 {name=l130 sig_type=std_logic lab=r43}
N 600 930 600 950 {lab=r44}
C {devices/lab_pin.sym} 600 950 0 1 {name=l131 sig_type=std_logic lab=r44}
N 580 900 560 900 {lab=vss}
C {devices/lab_pin.sym} 560 900 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=R45
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 800 870 800 850 {lab=r44}
C {devices/lab_pin.sym} 800 850 0 1 {name=l133 sig_type=std_logic lab=r44}
N 800 930 800 950 {lab=r45}
C {devices/lab_pin.sym} 800 950 0 1 {name=l134 sig_type=std_logic lab=r45}
N 780 900 760 900 {lab=vss}
C {devices/lab_pin.sym} 760 900 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 900 0 0 {name=R46
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1000 870 1000 850 {lab=r45}
C {devices/lab_pin.sym} 1000 850 0 1 {name=l136 sig_type=std_logic lab=r45}
N 1000 930 1000 950 {lab=r46}
C {devices/lab_pin.sym} 1000 950 0 1 {name=l137 sig_type=std_logic lab=r46}
N 980 900 960 900 {lab=vss}
C {devices/lab_pin.sym} 960 900 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R47
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 870 1200 850 {lab=r46}
C {devices/lab_pin.sym} 1200 850 0 1 {name=l139 sig_type=std_logic lab=r46}
N 1200 930 1200 950 {lab=r47}
C {devices/lab_pin.sym} 1200 950 0 1 {name=l140 sig_type=std_logic lab=r47}
N 1180 900 1160 900 {lab=vss}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 900 0 0 {name=R48
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1400 870 1400 850 {lab=r47}
C {devices/lab_pin.sym} 1400 850 0 1 {name=l142 sig_type=std_logic lab=r47}
N 1400 930 1400 950 {lab=r48}
C {devices/lab_pin.sym} 1400 950 0 1 {name=l143 sig_type=std_logic lab=r48}
N 1380 900 1360 900 {lab=vss}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R49
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1600 870 1600 850 {lab=r48}
C {devices/lab_pin.sym} 1600 850 0 1 {name=l145 sig_type=std_logic lab=r48}
N 1600 930 1600 950 {lab=r49}
C {devices/lab_pin.sym} 1600 950 0 1 {name=l146 sig_type=std_logic lab=r49}
N 1580 900 1560 900 {lab=vss}
C {devices/lab_pin.sym} 1560 900 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=R50
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 870 1800 850 {lab=r49}
C {devices/lab_pin.sym} 1800 850 0 1 {name=l148 sig_type=std_logic lab=r49}
N 1800 930 1800 950 {lab=r50}
C {devices/lab_pin.sym} 1800 950 0 1 {name=l149 sig_type=std_logic lab=r50}
N 1780 900 1760 900 {lab=vss}
C {devices/lab_pin.sym} 1760 900 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R51
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 1070 0 1050 {lab=r50}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l151 sig_type=std_logic lab=r50}
N 0 1130 0 1150 {lab=r51}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l152 sig_type=std_logic lab=r51}
N -20 1100 -40 1100 {lab=vss}
C {devices/lab_pin.sym} -40 1100 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1100 0 0 {name=R52
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 200 1070 200 1050 {lab=r51}
C {devices/lab_pin.sym} 200 1050 0 1 {name=l154 sig_type=std_logic lab=r51}
N 200 1130 200 1150 {lab=r52}
C {devices/lab_pin.sym} 200 1150 0 1 {name=l155 sig_type=std_logic lab=r52}
N 180 1100 160 1100 {lab=vss}
C {devices/lab_pin.sym} 160 1100 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=R53
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 400 1070 400 1050 {lab=r52}
C {devices/lab_pin.sym} 400 1050 0 1 {name=l157 sig_type=std_logic lab=r52}
N 400 1130 400 1150 {lab=r53}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l158 sig_type=std_logic lab=r53}
N 380 1100 360 1100 {lab=vss}
C {devices/lab_pin.sym} 360 1100 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=R54
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 600 1070 600 1050 {lab=r53}
C {devices/lab_pin.sym} 600 1050 0 1 {name=l160 sig_type=std_logic lab=r53}
N 600 1130 600 1150 {lab=r54}
C {devices/lab_pin.sym} 600 1150 0 1 {name=l161 sig_type=std_logic lab=r54}
N 580 1100 560 1100 {lab=vss}
C {devices/lab_pin.sym} 560 1100 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1100 0 0 {name=R55
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 800 1070 800 1050 {lab=r54}
C {devices/lab_pin.sym} 800 1050 0 1 {name=l163 sig_type=std_logic lab=r54}
N 800 1130 800 1150 {lab=r55}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l164 sig_type=std_logic lab=r55}
N 780 1100 760 1100 {lab=vss}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1100 0 0 {name=R56
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1000 1070 1000 1050 {lab=r55}
C {devices/lab_pin.sym} 1000 1050 0 1 {name=l166 sig_type=std_logic lab=r55}
N 1000 1130 1000 1150 {lab=r56}
C {devices/lab_pin.sym} 1000 1150 0 1 {name=l167 sig_type=std_logic lab=r56}
N 980 1100 960 1100 {lab=vss}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=R57
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1200 1070 1200 1050 {lab=r56}
C {devices/lab_pin.sym} 1200 1050 0 1 {name=l169 sig_type=std_logic lab=r56}
N 1200 1130 1200 1150 {lab=r57}
C {devices/lab_pin.sym} 1200 1150 0 1 {name=l170 sig_type=std_logic lab=r57}
N 1180 1100 1160 1100 {lab=vss}
C {devices/lab_pin.sym} 1160 1100 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1100 0 0 {name=R58
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1400 1070 1400 1050 {lab=r57}
C {devices/lab_pin.sym} 1400 1050 0 1 {name=l172 sig_type=std_logic lab=r57}
N 1400 1130 1400 1150 {lab=r58}
C {devices/lab_pin.sym} 1400 1150 0 1 {name=l173 sig_type=std_logic lab=r58}
N 1380 1100 1360 1100 {lab=vss}
C {devices/lab_pin.sym} 1360 1100 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1100 0 0 {name=R59
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1600 1070 1600 1050 {lab=r58}
C {devices/lab_pin.sym} 1600 1050 0 1 {name=l175 sig_type=std_logic lab=r58}
N 1600 1130 1600 1150 {lab=r59}
C {devices/lab_pin.sym} 1600 1150 0 1 {name=l176 sig_type=std_logic lab=r59}
N 1580 1100 1560 1100 {lab=vss}
C {devices/lab_pin.sym} 1560 1100 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1100 0 0 {name=R60
W=2.85
L=8.35
model=res_high_po
spiceprefix=X
mult=1}
N 1800 1070 1800 1050 {lab=r59}
C {devices/lab_pin.sym} 1800 1050 0 1 {name=l178 sig_type=std_logic lab=r59}
N 1800 1130 1800 1150 {lab=sw}
C {devices/lab_pin.sym} 1800 1150 0 1 {name=l179 sig_type=std_logic lab=sw}
N 1780 1100 1760 1100 {lab=vss}
C {devices/lab_pin.sym} 1760 1100 0 0 {name=l180 sig_type=std_logic lab=vss}
T {Enable} -40 1370 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Msw
W=10
L=0.15
nf=2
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
N 20 1470 20 1450 {lab=sw}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l181 sig_type=std_logic lab=sw}
N 20 1530 20 1550 {lab=vss}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l182 sig_type=std_logic lab=vss}
N -20 1500 -40 1500 {lab=en}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l183 sig_type=std_logic lab=en}
N 20 1500 120 1500 {lab=vss}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l184 sig_type=std_logic lab=vss}
T {enable: under 0.2 % of the string} -40 1580 0 0 0.25 0.25 {}
T {Step select} -40 1670 0 0 0.4 0.4 {layer=8}
T {The pair's gates take stp and stn while the master integrates, and the mid tap stm
while it is reset or holds its reading for the comparator. The switches carry no
DC current, so the string and the threshold taps never move.} -40 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=Mo1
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
N 20 1870 20 1850 {lab=vdd}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l185 sig_type=std_logic lab=vdd}
N 20 1930 20 1950 {lab=x1}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l186 sig_type=std_logic lab=x1}
N -20 1900 -40 1900 {lab=rst}
C {devices/lab_pin.sym} -40 1900 0 0 {name=l187 sig_type=std_logic lab=rst}
N 20 1900 120 1900 {lab=vdd}
C {devices/lab_pin.sym} 120 1900 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {NOR of rst and hold:
integrate} -40 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=Mo2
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
N 420 1870 420 1850 {lab=x1}
C {devices/lab_pin.sym} 420 1850 0 1 {name=l189 sig_type=std_logic lab=x1}
N 420 1930 420 1950 {lab=integ}
C {devices/lab_pin.sym} 420 1950 0 1 {name=l190 sig_type=std_logic lab=integ}
N 380 1900 360 1900 {lab=hold}
C {devices/lab_pin.sym} 360 1900 0 0 {name=l191 sig_type=std_logic lab=hold}
N 420 1900 520 1900 {lab=vdd}
C {devices/lab_pin.sym} 520 1900 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=Mo3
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
N 820 1870 820 1850 {lab=integ}
C {devices/lab_pin.sym} 820 1850 0 1 {name=l193 sig_type=std_logic lab=integ}
N 820 1930 820 1950 {lab=vss}
C {devices/lab_pin.sym} 820 1950 0 1 {name=l194 sig_type=std_logic lab=vss}
N 780 1900 760 1900 {lab=rst}
C {devices/lab_pin.sym} 760 1900 0 0 {name=l195 sig_type=std_logic lab=rst}
N 820 1900 920 1900 {lab=vss}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=Mo4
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
N 1220 1870 1220 1850 {lab=integ}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l197 sig_type=std_logic lab=integ}
N 1220 1930 1220 1950 {lab=vss}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=l198 sig_type=std_logic lab=vss}
N 1180 1900 1160 1900 {lab=hold}
C {devices/lab_pin.sym} 1160 1900 0 0 {name=l199 sig_type=std_logic lab=hold}
N 1220 1900 1320 1900 {lab=vss}
C {devices/lab_pin.sym} 1320 1900 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=Mo5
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
N 1620 1870 1620 1850 {lab=vdd}
C {devices/lab_pin.sym} 1620 1850 0 1 {name=l201 sig_type=std_logic lab=vdd}
N 1620 1930 1620 1950 {lab=integb}
C {devices/lab_pin.sym} 1620 1950 0 1 {name=l202 sig_type=std_logic lab=integb}
N 1580 1900 1560 1900 {lab=integ}
C {devices/lab_pin.sym} 1560 1900 0 0 {name=l203 sig_type=std_logic lab=integ}
N 1620 1900 1720 1900 {lab=vdd}
C {devices/lab_pin.sym} 1720 1900 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {inverter} 1560 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1900 0 0 {name=Mo6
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
N 2020 1870 2020 1850 {lab=integb}
C {devices/lab_pin.sym} 2020 1850 0 1 {name=l205 sig_type=std_logic lab=integb}
N 2020 1930 2020 1950 {lab=vss}
C {devices/lab_pin.sym} 2020 1950 0 1 {name=l206 sig_type=std_logic lab=vss}
N 1980 1900 1960 1900 {lab=integ}
C {devices/lab_pin.sym} 1960 1900 0 0 {name=l207 sig_type=std_logic lab=integ}
N 2020 1900 2120 1900 {lab=vss}
C {devices/lab_pin.sym} 2120 1900 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=Mpn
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 2170 20 2150 {lab=gp}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l209 sig_type=std_logic lab=gp}
N 20 2230 20 2250 {lab=stp}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l210 sig_type=std_logic lab=stp}
N -20 2200 -40 2200 {lab=integ}
C {devices/lab_pin.sym} -40 2200 0 0 {name=l211 sig_type=std_logic lab=integ}
N 20 2200 120 2200 {lab=vss}
C {devices/lab_pin.sym} 120 2200 0 1 {name=l212 sig_type=std_logic lab=vss}
T {step to gp; lvt PMOS beside it
conducts at 1.05 V, ss -40 C} -40 2280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2200 0 0 {name=Mpp
W=4
L=0.35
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
N 420 2170 420 2150 {lab=stp}
C {devices/lab_pin.sym} 420 2150 0 1 {name=l213 sig_type=std_logic lab=stp}
N 420 2230 420 2250 {lab=gp}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l214 sig_type=std_logic lab=gp}
N 380 2200 360 2200 {lab=integb}
C {devices/lab_pin.sym} 360 2200 0 0 {name=l215 sig_type=std_logic lab=integb}
N 420 2200 520 2200 {lab=vdd}
C {devices/lab_pin.sym} 520 2200 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2200 0 0 {name=Mqn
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 2170 820 2150 {lab=gp}
C {devices/lab_pin.sym} 820 2150 0 1 {name=l217 sig_type=std_logic lab=gp}
N 820 2230 820 2250 {lab=stm}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l218 sig_type=std_logic lab=stm}
N 780 2200 760 2200 {lab=integb}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l219 sig_type=std_logic lab=integb}
N 820 2200 920 2200 {lab=vss}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l220 sig_type=std_logic lab=vss}
T {mid tap to gp} 760 2280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=Mqp
W=4
L=0.35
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
N 1220 2170 1220 2150 {lab=stm}
C {devices/lab_pin.sym} 1220 2150 0 1 {name=l221 sig_type=std_logic lab=stm}
N 1220 2230 1220 2250 {lab=gp}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l222 sig_type=std_logic lab=gp}
N 1180 2200 1160 2200 {lab=integ}
C {devices/lab_pin.sym} 1160 2200 0 0 {name=l223 sig_type=std_logic lab=integ}
N 1220 2200 1320 2200 {lab=vdd}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2200 0 0 {name=Mnn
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 1620 2170 1620 2150 {lab=gn}
C {devices/lab_pin.sym} 1620 2150 0 1 {name=l225 sig_type=std_logic lab=gn}
N 1620 2230 1620 2250 {lab=stn}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l226 sig_type=std_logic lab=stn}
N 1580 2200 1560 2200 {lab=integ}
C {devices/lab_pin.sym} 1560 2200 0 0 {name=l227 sig_type=std_logic lab=integ}
N 1620 2200 1720 2200 {lab=vss}
C {devices/lab_pin.sym} 1720 2200 0 1 {name=l228 sig_type=std_logic lab=vss}
T {step to gn} 1560 2280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2200 0 0 {name=Mnp
W=4
L=0.35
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
N 2020 2170 2020 2150 {lab=stn}
C {devices/lab_pin.sym} 2020 2150 0 1 {name=l229 sig_type=std_logic lab=stn}
N 2020 2230 2020 2250 {lab=gn}
C {devices/lab_pin.sym} 2020 2250 0 1 {name=l230 sig_type=std_logic lab=gn}
N 1980 2200 1960 2200 {lab=integb}
C {devices/lab_pin.sym} 1960 2200 0 0 {name=l231 sig_type=std_logic lab=integb}
N 2020 2200 2120 2200 {lab=vdd}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2200 0 0 {name=Mmn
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 2420 2170 2420 2150 {lab=gn}
C {devices/lab_pin.sym} 2420 2150 0 1 {name=l233 sig_type=std_logic lab=gn}
N 2420 2230 2420 2250 {lab=stm}
C {devices/lab_pin.sym} 2420 2250 0 1 {name=l234 sig_type=std_logic lab=stm}
N 2380 2200 2360 2200 {lab=integb}
C {devices/lab_pin.sym} 2360 2200 0 0 {name=l235 sig_type=std_logic lab=integb}
N 2420 2200 2520 2200 {lab=vss}
C {devices/lab_pin.sym} 2520 2200 0 1 {name=l236 sig_type=std_logic lab=vss}
T {mid tap to gn} 2360 2280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 2200 0 0 {name=Mmp
W=4
L=0.35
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
N 2820 2170 2820 2150 {lab=stm}
C {devices/lab_pin.sym} 2820 2150 0 1 {name=l237 sig_type=std_logic lab=stm}
N 2820 2230 2820 2250 {lab=gn}
C {devices/lab_pin.sym} 2820 2250 0 1 {name=l238 sig_type=std_logic lab=gn}
N 2780 2200 2760 2200 {lab=integ}
C {devices/lab_pin.sym} 2760 2200 0 0 {name=l239 sig_type=std_logic lab=integ}
N 2820 2200 2920 2200 {lab=vdd}
C {devices/lab_pin.sym} 2920 2200 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {Threshold hold} -40 2370 0 0 0.4 0.4 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2500 0 0 {name=Crp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 0 2470 0 2450 {lab=refp}
C {devices/lab_pin.sym} 0 2450 0 1 {name=l241 sig_type=std_logic lab=refp}
N 0 2530 0 2550 {lab=vss}
C {devices/lab_pin.sym} 0 2550 0 1 {name=l242 sig_type=std_logic lab=vss}
T {1 pF holds refp against
comparator kickback} -40 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2500 0 0 {name=Crn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 400 2470 400 2450 {lab=refn}
C {devices/lab_pin.sym} 400 2450 0 1 {name=l243 sig_type=std_logic lab=refn}
N 400 2530 400 2550 {lab=vss}
C {devices/lab_pin.sym} 400 2550 0 1 {name=l244 sig_type=std_logic lab=vss}
