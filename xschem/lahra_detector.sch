v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=op}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=on}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=start}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
T {reference lines vg and vdet} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -560 0 0 {name=M13 L=8 W=0.95 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=vbias}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=vg}
C {lab_pin.sym} 20 -560 0 1 {name=l4 lab=vdd}
T {about 0.8 nA into the vg diode, 1/17 of the unit} 40 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -420 0 0 {name=M14 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l5 lab=vg}
C {lab_pin.sym} -20 -420 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 20 -390 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -420 0 1 {name=l8 lab=vss}
T {vg: lvt gate-source voltage, highest where the natives need most drive} 40 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -420 0 0 {name=M15 L=4 W=0.99 nf=1 mult=5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l9 lab=vdet}
C {lab_pin.sym} 280 -420 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 320 -390 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -420 0 1 {name=l12 lab=vss}
T {follower sink, five copies of M14 at W 0.99, about 4 nA; the 1 % less current centres R0 in its window} 340 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 -560 0 0 {name=M16 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 920 -590 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 -560 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 920 -530 0 1 {name=l15 lab=f1}
C {lab_pin.sym} 920 -560 0 1 {name=l16 lab=vss}
T {follower: 11 units in series against 4 in parallel in a chain device set R0 near 200 k} 940 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1050 -560 0 0 {name=M17 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1070 -590 0 1 {name=l17 lab=f1}
C {lab_pin.sym} 1030 -560 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 1070 -530 0 1 {name=l19 lab=f2}
C {lab_pin.sym} 1070 -560 0 1 {name=l20 lab=vss}
T {matched to M16} 1090 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 -560 0 0 {name=M18 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l21 lab=f2}
C {lab_pin.sym} 1180 -560 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 1220 -530 0 1 {name=l23 lab=f3}
C {lab_pin.sym} 1220 -560 0 1 {name=l24 lab=vss}
T {matched to M16} 1240 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1350 -560 0 0 {name=M19 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1370 -590 0 1 {name=l25 lab=f3}
C {lab_pin.sym} 1330 -560 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 1370 -530 0 1 {name=l27 lab=f4}
C {lab_pin.sym} 1370 -560 0 1 {name=l28 lab=vss}
T {matched to M16} 1390 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 -560 0 0 {name=M20 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1520 -590 0 1 {name=l29 lab=f4}
C {lab_pin.sym} 1480 -560 0 0 {name=l30 lab=vg}
C {lab_pin.sym} 1520 -530 0 1 {name=l31 lab=f5}
C {lab_pin.sym} 1520 -560 0 1 {name=l32 lab=vss}
T {matched to M16} 1540 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1650 -560 0 0 {name=M21 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1670 -590 0 1 {name=l33 lab=f5}
C {lab_pin.sym} 1630 -560 0 0 {name=l34 lab=vg}
C {lab_pin.sym} 1670 -530 0 1 {name=l35 lab=f6}
C {lab_pin.sym} 1670 -560 0 1 {name=l36 lab=vss}
T {matched to M16} 1690 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 -560 0 0 {name=M22 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 -590 0 1 {name=l37 lab=f6}
C {lab_pin.sym} 1780 -560 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 1820 -530 0 1 {name=l39 lab=f7}
C {lab_pin.sym} 1820 -560 0 1 {name=l40 lab=vss}
T {matched to M16} 1840 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1950 -560 0 0 {name=M23 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1970 -590 0 1 {name=l41 lab=f7}
C {lab_pin.sym} 1930 -560 0 0 {name=l42 lab=vg}
C {lab_pin.sym} 1970 -530 0 1 {name=l43 lab=f8}
C {lab_pin.sym} 1970 -560 0 1 {name=l44 lab=vss}
T {matched to M16} 1990 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 -560 0 0 {name=M24 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 -590 0 1 {name=l45 lab=f8}
C {lab_pin.sym} 2080 -560 0 0 {name=l46 lab=vg}
C {lab_pin.sym} 2120 -530 0 1 {name=l47 lab=f9}
C {lab_pin.sym} 2120 -560 0 1 {name=l48 lab=vss}
T {matched to M16} 2140 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2250 -560 0 0 {name=M25 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2270 -590 0 1 {name=l49 lab=f9}
C {lab_pin.sym} 2230 -560 0 0 {name=l50 lab=vg}
C {lab_pin.sym} 2270 -530 0 1 {name=l51 lab=f10}
C {lab_pin.sym} 2270 -560 0 1 {name=l52 lab=vss}
T {matched to M16} 2290 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 -560 0 0 {name=M26 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2420 -590 0 1 {name=l53 lab=f10}
C {lab_pin.sym} 2380 -560 0 0 {name=l54 lab=vg}
C {lab_pin.sym} 2420 -530 0 1 {name=l55 lab=vdet}
C {lab_pin.sym} 2420 -560 0 1 {name=l56 lab=vss}
T {matched to M16} 2440 -525 0 0 0.2 0.2 {}
T {start complement and bias element control} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=M27 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l58 lab=start}
C {lab_pin.sym} 20 -50 0 1 {name=l59 lab=startb}
C {lab_pin.sym} 20 -80 0 1 {name=l60 lab=vdd}
T {inverter, leaks pA once start is low} 40 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M28 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l61 lab=startb}
C {lab_pin.sym} -20 60 0 0 {name=l62 lab=start}
C {lab_pin.sym} 20 90 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -80 0 0 {name=M29 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 280 -80 0 0 {name=l66 lab=vbias}
C {lab_pin.sym} 320 -50 0 1 {name=l67 lab=ctln}
C {lab_pin.sym} 320 -80 0 1 {name=l68 lab=vdd}
T {about 70 pA at tt, the unit over 200} 340 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=M30 L=0.5 W=0.5 nf=1 mult=20 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l69 lab=ctln}
C {lab_pin.sym} 280 60 0 0 {name=l70 lab=ctln}
C {lab_pin.sym} 320 90 0 1 {name=l71 lab=rn}
C {lab_pin.sym} 320 60 0 1 {name=l72 lab=vss}
T {20 copies of the element nmos at a quarter of its width: where the replica sets ctln an element passes about a fifth of its current, well above its junctions' leakage at 70 C} 340 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M31 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l73 lab=rn}
C {lab_pin.sym} 280 200 0 0 {name=l74 lab=startb}
C {lab_pin.sym} 320 230 0 1 {name=l75 lab=vg}
C {lab_pin.sym} 320 200 0 1 {name=l76 lab=vss}
T {opens the replica while start is high} 340 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=M32 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 580 -80 0 0 {name=l78 lab=startb}
C {lab_pin.sym} 620 -50 0 1 {name=l79 lab=ctln}
C {lab_pin.sym} 620 -80 0 1 {name=l80 lab=vdd}
T {ctln to vdd during start; regular vt leaks little at ff_hot} 640 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -80 0 0 {name=M33 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l81 lab=vg}
C {lab_pin.sym} 880 -80 0 0 {name=l82 lab=start}
C {lab_pin.sym} 920 -50 0 1 {name=l83 lab=rp}
C {lab_pin.sym} 920 -80 0 1 {name=l84 lab=vg}
T {opens the replica while start is high} 940 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 60 0 0 {name=M34 L=0.5 W=1 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l85 lab=rp}
C {lab_pin.sym} 880 60 0 0 {name=l86 lab=ctlp}
C {lab_pin.sym} 920 90 0 1 {name=l87 lab=ctlp}
C {lab_pin.sym} 920 60 0 1 {name=l88 lab=vg}
T {20 copies of the element pmos, well on vg as in the elements} 940 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M35 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l89 lab=ctlp}
C {lab_pin.sym} 880 200 0 0 {name=l90 lab=vg}
C {lab_pin.sym} 920 230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l92 lab=vss}
T {about 100 pA at tt from the vg diode} 940 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M36 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l93 lab=ctlp}
C {lab_pin.sym} 1180 200 0 0 {name=l94 lab=start}
C {lab_pin.sym} 1220 230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l96 lab=vss}
T {ctlp to vss during start, regular vt} 1240 235 0 0 0.2 0.2 {}
T {positive chain, pumps op up} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 700 0 0 {name=M1 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l97 lab=vdet}
C {lab_pin.sym} -20 700 0 0 {name=l98 lab=vg}
C {lab_pin.sym} 20 730 0 1 {name=l99 lab=xp1}
C {lab_pin.sym} 20 700 0 1 {name=l100 lab=vss}
T {four units in parallel at the longest bin; gate on vg, anode on vdet} 40 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 700 0 0 {name=M2 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l101 lab=xp1}
C {lab_pin.sym} 480 700 0 0 {name=l102 lab=g2}
C {lab_pin.sym} 520 730 0 1 {name=l103 lab=yp1}
C {lab_pin.sym} 520 700 0 1 {name=l104 lab=vss}
T {matched to M1} 540 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 550 0 0 {name=C1 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 520 0 0 {name=l105 lab=g2}
C {lab_pin.sym} 400 580 0 0 {name=l106 lab=xp1}
T {150 fF: gate follows its anode, bottom plate on the anode} 420 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 550 0 0 {name=M37 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l107 lab=vg}
C {lab_pin.sym} 680 550 0 0 {name=l108 lab=ctlp}
C {lab_pin.sym} 720 580 0 1 {name=l109 lab=e2}
C {lab_pin.sym} 720 550 0 1 {name=l110 lab=vg}
T {bias element: pmos limits the gate's pull from below} 740 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 700 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l111 lab=e2}
C {lab_pin.sym} 680 700 0 0 {name=l112 lab=ctln}
C {lab_pin.sym} 720 730 0 1 {name=l113 lab=g2}
C {lab_pin.sym} 720 700 0 1 {name=l114 lab=vss}
T {nmos on the gate side, whose junction stays reverse when the gate rises} 740 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 550 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 520 0 1 {name=l115 lab=vg}
C {lab_pin.sym} 830 550 0 0 {name=l116 lab=start}
C {lab_pin.sym} 870 580 0 1 {name=l117 lab=e2}
C {lab_pin.sym} 870 550 0 1 {name=l118 lab=vss}
T {start switch on the element's middle node, which stays near vg} 890 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 700 0 0 {name=M40 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 670 0 1 {name=l119 lab=vg}
C {lab_pin.sym} 830 700 0 0 {name=l120 lab=startb}
C {lab_pin.sym} 870 730 0 1 {name=l121 lab=e2}
C {lab_pin.sym} 870 700 0 1 {name=l122 lab=vg}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 700 0 0 {name=M3 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l123 lab=yp1}
C {lab_pin.sym} 980 700 0 0 {name=l124 lab=g3}
C {lab_pin.sym} 1020 730 0 1 {name=l125 lab=xp2}
C {lab_pin.sym} 1020 700 0 1 {name=l126 lab=vss}
T {matched to M1} 1040 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 550 0 0 {name=C2 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=l127 lab=g3}
C {lab_pin.sym} 900 580 0 0 {name=l128 lab=yp1}
T {same as C1} 920 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 550 0 0 {name=M41 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l129 lab=vg}
C {lab_pin.sym} 1180 550 0 0 {name=l130 lab=ctlp}
C {lab_pin.sym} 1220 580 0 1 {name=l131 lab=e3}
C {lab_pin.sym} 1220 550 0 1 {name=l132 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=M42 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l133 lab=e3}
C {lab_pin.sym} 1180 700 0 0 {name=l134 lab=ctln}
C {lab_pin.sym} 1220 730 0 1 {name=l135 lab=g3}
C {lab_pin.sym} 1220 700 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 550 0 0 {name=M43 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 520 0 1 {name=l137 lab=vg}
C {lab_pin.sym} 1330 550 0 0 {name=l138 lab=start}
C {lab_pin.sym} 1370 580 0 1 {name=l139 lab=e3}
C {lab_pin.sym} 1370 550 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 700 0 0 {name=M44 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 670 0 1 {name=l141 lab=vg}
C {lab_pin.sym} 1330 700 0 0 {name=l142 lab=startb}
C {lab_pin.sym} 1370 730 0 1 {name=l143 lab=e3}
C {lab_pin.sym} 1370 700 0 1 {name=l144 lab=vg}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 700 0 0 {name=M4 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l145 lab=xp2}
C {lab_pin.sym} 1480 700 0 0 {name=l146 lab=g4}
C {lab_pin.sym} 1520 730 0 1 {name=l147 lab=yp2}
C {lab_pin.sym} 1520 700 0 1 {name=l148 lab=vss}
T {matched to M1} 1540 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 550 0 0 {name=C3 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 520 0 0 {name=l149 lab=g4}
C {lab_pin.sym} 1400 580 0 0 {name=l150 lab=xp2}
T {same as C2} 1420 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 550 0 0 {name=M45 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 520 0 1 {name=l151 lab=vg}
C {lab_pin.sym} 1680 550 0 0 {name=l152 lab=ctlp}
C {lab_pin.sym} 1720 580 0 1 {name=l153 lab=e4}
C {lab_pin.sym} 1720 550 0 1 {name=l154 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 700 0 0 {name=M46 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l155 lab=e4}
C {lab_pin.sym} 1680 700 0 0 {name=l156 lab=ctln}
C {lab_pin.sym} 1720 730 0 1 {name=l157 lab=g4}
C {lab_pin.sym} 1720 700 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 550 0 0 {name=M47 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 520 0 1 {name=l159 lab=vg}
C {lab_pin.sym} 1830 550 0 0 {name=l160 lab=start}
C {lab_pin.sym} 1870 580 0 1 {name=l161 lab=e4}
C {lab_pin.sym} 1870 550 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 700 0 0 {name=M48 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 670 0 1 {name=l163 lab=vg}
C {lab_pin.sym} 1830 700 0 0 {name=l164 lab=startb}
C {lab_pin.sym} 1870 730 0 1 {name=l165 lab=e4}
C {lab_pin.sym} 1870 700 0 1 {name=l166 lab=vg}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 700 0 0 {name=M5 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l167 lab=yp2}
C {lab_pin.sym} 1980 700 0 0 {name=l168 lab=g5}
C {lab_pin.sym} 2020 730 0 1 {name=l169 lab=xp3}
C {lab_pin.sym} 2020 700 0 1 {name=l170 lab=vss}
T {matched to M1} 2040 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 550 0 0 {name=C4 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 520 0 0 {name=l171 lab=g5}
C {lab_pin.sym} 1900 580 0 0 {name=l172 lab=yp2}
T {same as C3} 1920 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 550 0 0 {name=M49 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 520 0 1 {name=l173 lab=vg}
C {lab_pin.sym} 2180 550 0 0 {name=l174 lab=ctlp}
C {lab_pin.sym} 2220 580 0 1 {name=l175 lab=e5}
C {lab_pin.sym} 2220 550 0 1 {name=l176 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 700 0 0 {name=M50 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l177 lab=e5}
C {lab_pin.sym} 2180 700 0 0 {name=l178 lab=ctln}
C {lab_pin.sym} 2220 730 0 1 {name=l179 lab=g5}
C {lab_pin.sym} 2220 700 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 550 0 0 {name=M51 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 520 0 1 {name=l181 lab=vg}
C {lab_pin.sym} 2330 550 0 0 {name=l182 lab=start}
C {lab_pin.sym} 2370 580 0 1 {name=l183 lab=e5}
C {lab_pin.sym} 2370 550 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 700 0 0 {name=M52 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 670 0 1 {name=l185 lab=vg}
C {lab_pin.sym} 2330 700 0 0 {name=l186 lab=startb}
C {lab_pin.sym} 2370 730 0 1 {name=l187 lab=e5}
C {lab_pin.sym} 2370 700 0 1 {name=l188 lab=vg}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2500 700 0 0 {name=M6 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2520 670 0 1 {name=l189 lab=xp3}
C {lab_pin.sym} 2480 700 0 0 {name=l190 lab=g6}
C {lab_pin.sym} 2520 730 0 1 {name=l191 lab=op}
C {lab_pin.sym} 2520 700 0 1 {name=l192 lab=vss}
T {matched to M1} 2540 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 550 0 0 {name=C5 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 520 0 0 {name=l193 lab=g6}
C {lab_pin.sym} 2400 580 0 0 {name=l194 lab=xp3}
T {same as C4} 2420 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 550 0 0 {name=M53 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 520 0 1 {name=l195 lab=vg}
C {lab_pin.sym} 2680 550 0 0 {name=l196 lab=ctlp}
C {lab_pin.sym} 2720 580 0 1 {name=l197 lab=e6}
C {lab_pin.sym} 2720 550 0 1 {name=l198 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 700 0 0 {name=M54 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l199 lab=e6}
C {lab_pin.sym} 2680 700 0 0 {name=l200 lab=ctln}
C {lab_pin.sym} 2720 730 0 1 {name=l201 lab=g6}
C {lab_pin.sym} 2720 700 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 550 0 0 {name=M55 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2870 520 0 1 {name=l203 lab=vg}
C {lab_pin.sym} 2830 550 0 0 {name=l204 lab=start}
C {lab_pin.sym} 2870 580 0 1 {name=l205 lab=e6}
C {lab_pin.sym} 2870 550 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 700 0 0 {name=M56 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2870 670 0 1 {name=l207 lab=vg}
C {lab_pin.sym} 2830 700 0 0 {name=l208 lab=startb}
C {lab_pin.sym} 2870 730 0 1 {name=l209 lab=e6}
C {lab_pin.sym} 2870 700 0 1 {name=l210 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 550 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 520 0 0 {name=l211 lab=xp1}
C {lab_pin.sym} 3100 580 0 0 {name=l212 lab=rfin}
T {200 fF coupling, bottom plate on rfin} 3120 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 550 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3250 520 0 0 {name=l213 lab=xp2}
C {lab_pin.sym} 3250 580 0 0 {name=l214 lab=rfin}
T {same as C6} 3270 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 550 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 520 0 0 {name=l215 lab=xp3}
C {lab_pin.sym} 3400 580 0 0 {name=l216 lab=rfin}
T {same as C6} 3420 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 750 0 0 {name=C9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 720 0 0 {name=l217 lab=yp1}
C {lab_pin.sym} 3100 780 0 0 {name=l218 lab=vss}
T {stage hold, an rf ground against the diodes' 150 to 300 k} 3120 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 750 0 0 {name=C10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3250 720 0 0 {name=l219 lab=yp2}
C {lab_pin.sym} 3250 780 0 0 {name=l220 lab=vss}
T {same as C9} 3270 785 0 0 0.2 0.2 {}
T {negative chain, pumps on down} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1300 0 0 {name=M7 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l221 lab=xn1}
C {lab_pin.sym} -20 1300 0 0 {name=l222 lab=g7}
C {lab_pin.sym} 20 1330 0 1 {name=l223 lab=vdet}
C {lab_pin.sym} 20 1300 0 1 {name=l224 lab=vss}
T {matched to M1} 40 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1150 0 0 {name=C11 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 1120 0 0 {name=l225 lab=g7}
C {lab_pin.sym} -100 1180 0 0 {name=l226 lab=xn1}
T {same as C11} -80 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1150 0 0 {name=M57 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1120 0 1 {name=l227 lab=vg}
C {lab_pin.sym} 180 1150 0 0 {name=l228 lab=ctln}
C {lab_pin.sym} 220 1180 0 1 {name=l229 lab=e7}
C {lab_pin.sym} 220 1150 0 1 {name=l230 lab=vss}
T {bias element: nmos limits the gate's pull from above} 240 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=M58 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l231 lab=e7}
C {lab_pin.sym} 180 1300 0 0 {name=l232 lab=ctlp}
C {lab_pin.sym} 220 1330 0 1 {name=l233 lab=g7}
C {lab_pin.sym} 220 1300 0 1 {name=l234 lab=vg}
T {pmos on the gate side, whose junction stays reverse when the gate falls} 240 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 1150 0 0 {name=M59 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 1120 0 1 {name=l235 lab=vg}
C {lab_pin.sym} 330 1150 0 0 {name=l236 lab=start}
C {lab_pin.sym} 370 1180 0 1 {name=l237 lab=e7}
C {lab_pin.sym} 370 1150 0 1 {name=l238 lab=vss}
T {start switch on the element's middle node, which stays near vg} 390 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 1300 0 0 {name=M60 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 1270 0 1 {name=l239 lab=vg}
C {lab_pin.sym} 330 1300 0 0 {name=l240 lab=startb}
C {lab_pin.sym} 370 1330 0 1 {name=l241 lab=e7}
C {lab_pin.sym} 370 1300 0 1 {name=l242 lab=vg}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 1300 0 0 {name=M8 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l243 lab=yn1}
C {lab_pin.sym} 480 1300 0 0 {name=l244 lab=g8}
C {lab_pin.sym} 520 1330 0 1 {name=l245 lab=xn1}
C {lab_pin.sym} 520 1300 0 1 {name=l246 lab=vss}
T {matched to M1} 540 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1150 0 0 {name=C12 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1120 0 0 {name=l247 lab=g8}
C {lab_pin.sym} 400 1180 0 0 {name=l248 lab=yn1}
T {150 fF: gate follows its anode, bottom plate on the anode} 420 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1150 0 0 {name=M61 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1120 0 1 {name=l249 lab=vg}
C {lab_pin.sym} 680 1150 0 0 {name=l250 lab=ctln}
C {lab_pin.sym} 720 1180 0 1 {name=l251 lab=e8}
C {lab_pin.sym} 720 1150 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1300 0 0 {name=M62 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l253 lab=e8}
C {lab_pin.sym} 680 1300 0 0 {name=l254 lab=ctlp}
C {lab_pin.sym} 720 1330 0 1 {name=l255 lab=g8}
C {lab_pin.sym} 720 1300 0 1 {name=l256 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 1150 0 0 {name=M63 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 1120 0 1 {name=l257 lab=vg}
C {lab_pin.sym} 830 1150 0 0 {name=l258 lab=start}
C {lab_pin.sym} 870 1180 0 1 {name=l259 lab=e8}
C {lab_pin.sym} 870 1150 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 1300 0 0 {name=M64 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 1270 0 1 {name=l261 lab=vg}
C {lab_pin.sym} 830 1300 0 0 {name=l262 lab=startb}
C {lab_pin.sym} 870 1330 0 1 {name=l263 lab=e8}
C {lab_pin.sym} 870 1300 0 1 {name=l264 lab=vg}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 1300 0 0 {name=M9 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l265 lab=xn2}
C {lab_pin.sym} 980 1300 0 0 {name=l266 lab=g9}
C {lab_pin.sym} 1020 1330 0 1 {name=l267 lab=yn1}
C {lab_pin.sym} 1020 1300 0 1 {name=l268 lab=vss}
T {matched to M1} 1040 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1150 0 0 {name=C13 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1120 0 0 {name=l269 lab=g9}
C {lab_pin.sym} 900 1180 0 0 {name=l270 lab=xn2}
T {same as C12} 920 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1150 0 0 {name=M65 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 1 {name=l271 lab=vg}
C {lab_pin.sym} 1180 1150 0 0 {name=l272 lab=ctln}
C {lab_pin.sym} 1220 1180 0 1 {name=l273 lab=e9}
C {lab_pin.sym} 1220 1150 0 1 {name=l274 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=M66 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l275 lab=e9}
C {lab_pin.sym} 1180 1300 0 0 {name=l276 lab=ctlp}
C {lab_pin.sym} 1220 1330 0 1 {name=l277 lab=g9}
C {lab_pin.sym} 1220 1300 0 1 {name=l278 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1150 0 0 {name=M67 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1120 0 1 {name=l279 lab=vg}
C {lab_pin.sym} 1330 1150 0 0 {name=l280 lab=start}
C {lab_pin.sym} 1370 1180 0 1 {name=l281 lab=e9}
C {lab_pin.sym} 1370 1150 0 1 {name=l282 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 1300 0 0 {name=M68 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1270 0 1 {name=l283 lab=vg}
C {lab_pin.sym} 1330 1300 0 0 {name=l284 lab=startb}
C {lab_pin.sym} 1370 1330 0 1 {name=l285 lab=e9}
C {lab_pin.sym} 1370 1300 0 1 {name=l286 lab=vg}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 1300 0 0 {name=M10 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l287 lab=yn2}
C {lab_pin.sym} 1480 1300 0 0 {name=l288 lab=g10}
C {lab_pin.sym} 1520 1330 0 1 {name=l289 lab=xn2}
C {lab_pin.sym} 1520 1300 0 1 {name=l290 lab=vss}
T {matched to M1} 1540 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1150 0 0 {name=C14 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1120 0 0 {name=l291 lab=g10}
C {lab_pin.sym} 1400 1180 0 0 {name=l292 lab=yn2}
T {same as C13} 1420 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1150 0 0 {name=M69 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 1120 0 1 {name=l293 lab=vg}
C {lab_pin.sym} 1680 1150 0 0 {name=l294 lab=ctln}
C {lab_pin.sym} 1720 1180 0 1 {name=l295 lab=e10}
C {lab_pin.sym} 1720 1150 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1300 0 0 {name=M70 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 1 {name=l297 lab=e10}
C {lab_pin.sym} 1680 1300 0 0 {name=l298 lab=ctlp}
C {lab_pin.sym} 1720 1330 0 1 {name=l299 lab=g10}
C {lab_pin.sym} 1720 1300 0 1 {name=l300 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 1150 0 0 {name=M71 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 1120 0 1 {name=l301 lab=vg}
C {lab_pin.sym} 1830 1150 0 0 {name=l302 lab=start}
C {lab_pin.sym} 1870 1180 0 1 {name=l303 lab=e10}
C {lab_pin.sym} 1870 1150 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 1300 0 0 {name=M72 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 1270 0 1 {name=l305 lab=vg}
C {lab_pin.sym} 1830 1300 0 0 {name=l306 lab=startb}
C {lab_pin.sym} 1870 1330 0 1 {name=l307 lab=e10}
C {lab_pin.sym} 1870 1300 0 1 {name=l308 lab=vg}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 1300 0 0 {name=M11 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l309 lab=xn3}
C {lab_pin.sym} 1980 1300 0 0 {name=l310 lab=g11}
C {lab_pin.sym} 2020 1330 0 1 {name=l311 lab=yn2}
C {lab_pin.sym} 2020 1300 0 1 {name=l312 lab=vss}
T {matched to M1} 2040 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1150 0 0 {name=C15 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 1120 0 0 {name=l313 lab=g11}
C {lab_pin.sym} 1900 1180 0 0 {name=l314 lab=xn3}
T {same as C14} 1920 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1150 0 0 {name=M73 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1120 0 1 {name=l315 lab=vg}
C {lab_pin.sym} 2180 1150 0 0 {name=l316 lab=ctln}
C {lab_pin.sym} 2220 1180 0 1 {name=l317 lab=e11}
C {lab_pin.sym} 2220 1150 0 1 {name=l318 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1300 0 0 {name=M74 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l319 lab=e11}
C {lab_pin.sym} 2180 1300 0 0 {name=l320 lab=ctlp}
C {lab_pin.sym} 2220 1330 0 1 {name=l321 lab=g11}
C {lab_pin.sym} 2220 1300 0 1 {name=l322 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 1150 0 0 {name=M75 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 1120 0 1 {name=l323 lab=vg}
C {lab_pin.sym} 2330 1150 0 0 {name=l324 lab=start}
C {lab_pin.sym} 2370 1180 0 1 {name=l325 lab=e11}
C {lab_pin.sym} 2370 1150 0 1 {name=l326 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 1300 0 0 {name=M76 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 1270 0 1 {name=l327 lab=vg}
C {lab_pin.sym} 2330 1300 0 0 {name=l328 lab=startb}
C {lab_pin.sym} 2370 1330 0 1 {name=l329 lab=e11}
C {lab_pin.sym} 2370 1300 0 1 {name=l330 lab=vg}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2500 1300 0 0 {name=M12 L=0.9 W=0.42 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 1 {name=l331 lab=on}
C {lab_pin.sym} 2480 1300 0 0 {name=l332 lab=g12}
C {lab_pin.sym} 2520 1330 0 1 {name=l333 lab=xn3}
C {lab_pin.sym} 2520 1300 0 1 {name=l334 lab=vss}
T {matched to M1} 2540 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1150 0 0 {name=C16 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1120 0 0 {name=l335 lab=on}
C {lab_pin.sym} 2400 1180 0 0 {name=l336 lab=g12}
T {gate follows its anode; bottom plate on the gate, off the output} 2420 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1150 0 0 {name=M77 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1120 0 1 {name=l337 lab=vg}
C {lab_pin.sym} 2680 1150 0 0 {name=l338 lab=ctln}
C {lab_pin.sym} 2720 1180 0 1 {name=l339 lab=e12}
C {lab_pin.sym} 2720 1150 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1300 0 0 {name=M78 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 1 {name=l341 lab=e12}
C {lab_pin.sym} 2680 1300 0 0 {name=l342 lab=ctlp}
C {lab_pin.sym} 2720 1330 0 1 {name=l343 lab=g12}
C {lab_pin.sym} 2720 1300 0 1 {name=l344 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 1150 0 0 {name=M79 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2870 1120 0 1 {name=l345 lab=vg}
C {lab_pin.sym} 2830 1150 0 0 {name=l346 lab=start}
C {lab_pin.sym} 2870 1180 0 1 {name=l347 lab=e12}
C {lab_pin.sym} 2870 1150 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 1300 0 0 {name=M80 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2870 1270 0 1 {name=l349 lab=vg}
C {lab_pin.sym} 2830 1300 0 0 {name=l350 lab=startb}
C {lab_pin.sym} 2870 1330 0 1 {name=l351 lab=e12}
C {lab_pin.sym} 2870 1300 0 1 {name=l352 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 1150 0 0 {name=C17 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 1120 0 0 {name=l353 lab=xn1}
C {lab_pin.sym} 3100 1180 0 0 {name=l354 lab=rfin}
T {200 fF coupling, bottom plate on rfin} 3120 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 1150 0 0 {name=C18 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3250 1120 0 0 {name=l355 lab=xn2}
C {lab_pin.sym} 3250 1180 0 0 {name=l356 lab=rfin}
T {same as C17} 3270 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 1150 0 0 {name=C19 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 1120 0 0 {name=l357 lab=xn3}
C {lab_pin.sym} 3400 1180 0 0 {name=l358 lab=rfin}
T {same as C17} 3420 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 1350 0 0 {name=C20 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 1320 0 0 {name=l359 lab=yn1}
C {lab_pin.sym} 3100 1380 0 0 {name=l360 lab=vss}
T {stage hold, an rf ground against the diodes' 150 to 300 k} 3120 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 1350 0 0 {name=C21 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3250 1320 0 0 {name=l361 lab=yn2}
C {lab_pin.sym} 3250 1380 0 0 {name=l362 lab=vss}
T {same as C20} 3270 1385 0 0 0.2 0.2 {}
T {input tuning} 0 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1700 0 0 {name=C22 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l363 lab=rfin}
C {lab_pin.sym} 0 1730 0 0 {name=l364 lab=vss}
T {100 fF: centres the match at ff_hot, where the input resistance is lowest} 20 1735 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -560 0 0 {name=C23 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -590 0 0 {name=l365 lab=vg}
C {lab_pin.sym} 600 -530 0 0 {name=l366 lab=vss}
T {keeps vg quiet, small for a fast supply ramp} 620 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -420 0 0 {name=C24 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -450 0 0 {name=l367 lab=vdet}
C {lab_pin.sym} 600 -390 0 0 {name=l368 lab=vss}
T {chain reference, a baseband ground for both outputs} 620 -385 0 0 0.2 0.2 {}
