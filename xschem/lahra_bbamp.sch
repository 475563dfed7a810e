v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vbias}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=start}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vout}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vfb}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
T {input coupling} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {cs, 3.6 pf a side, bottom plate on the detector side: passes 0.96 of the detector output to the gate} 40 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 120 0 1 {name=l1 lab=gp}
C {lab_pin.sym} 0 180 0 1 {name=l2 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C1} 640 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 120 0 1 {name=l3 lab=gp}
C {lab_pin.sym} 600 180 0 1 {name=l4 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 150 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C1} 1240 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 120 0 1 {name=l5 lab=gn}
C {lab_pin.sym} 1200 180 0 1 {name=l6 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 150 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C1} 1840 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 120 0 1 {name=l7 lab=gn}
C {lab_pin.sym} 1800 180 0 1 {name=l8 lab=inn}
T {pair, tail and mirror} 0 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=M5 L=2 W=88 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tail: eleven reference units, 140 na at tt} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l10 lab=vbias}
C {lab_pin.sym} 20 730 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 700 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=M1 L=1 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {pair: l 1 for about 22 db, so vout settles within a few us of a pulse end; the servo takes its offset, well on vcm lowers vsg where the pmos is slow} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 670 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 580 700 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 620 730 0 1 {name=l15 lab=vout}
C {lab_pin.sym} 620 700 0 1 {name=l16 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=M2 L=1 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matched to M1} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 670 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1180 700 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 1220 730 0 1 {name=l19 lab=vfb}
C {lab_pin.sym} 1220 700 0 1 {name=l20 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 700 0 0 {name=M3 L=0.5 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {mirror diode at vfb: narrow and short for a small load on vout, l 0.5 is the shortest lvt nfet that keeps its threshold at fs_cold} 1840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 670 0 1 {name=l21 lab=vfb}
C {lab_pin.sym} 1780 700 0 0 {name=l22 lab=vfb}
C {lab_pin.sym} 1820 730 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 700 0 0 {name=M4 L=0.5 W=35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {7/8 of the diode: untrimmed vout rests high} 2440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 670 0 1 {name=l25 lab=vout}
C {lab_pin.sym} 2380 700 0 0 {name=l26 lab=vfb}
C {lab_pin.sym} 2420 730 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2420 700 0 1 {name=l28 lab=vss}
T {gate bias elements} 0 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {back to back with M7, well on vcm so every junction leaks toward it} 40 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1220 0 1 {name=l29 lab=vcm}
C {lab_pin.sym} -20 1250 0 0 {name=l30 lab=vctl}
C {lab_pin.sym} 20 1280 0 1 {name=l31 lab=ep}
C {lab_pin.sym} 20 1250 0 1 {name=l32 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1250 0 0 {name=M7 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as M6} 640 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1220 0 1 {name=l33 lab=ep}
C {lab_pin.sym} 580 1250 0 0 {name=l34 lab=vctl}
C {lab_pin.sym} 620 1280 0 1 {name=l35 lab=gp}
C {lab_pin.sym} 620 1250 0 1 {name=l36 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1250 0 0 {name=M8 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as M6} 1240 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1220 0 1 {name=l37 lab=vcm}
C {lab_pin.sym} 1180 1250 0 0 {name=l38 lab=vctl}
C {lab_pin.sym} 1220 1280 0 1 {name=l39 lab=en}
C {lab_pin.sym} 1220 1250 0 1 {name=l40 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1250 0 0 {name=M9 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as M6} 1840 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1220 0 1 {name=l41 lab=en}
C {lab_pin.sym} 1780 1250 0 0 {name=l42 lab=vctl}
C {lab_pin.sym} 1820 1280 0 1 {name=l43 lab=gn}
C {lab_pin.sym} 1820 1250 0 1 {name=l44 lab=vcm}
T {start switches} 0 1650 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {drives a low vcm} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 1 {name=l45 lab=gp}
C {lab_pin.sym} -20 1800 0 0 {name=l46 lab=start}
C {lab_pin.sym} 20 1830 0 1 {name=l47 lab=vcm}
C {lab_pin.sym} 20 1800 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drives a high vcm, well on vcm} 640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1770 0 1 {name=l49 lab=vcm}
C {lab_pin.sym} 580 1800 0 0 {name=l50 lab=startb}
C {lab_pin.sym} 620 1830 0 1 {name=l51 lab=gp}
C {lab_pin.sym} 620 1800 0 1 {name=l52 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as M10} 1240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l53 lab=gn}
C {lab_pin.sym} 1180 1800 0 0 {name=l54 lab=start}
C {lab_pin.sym} 1220 1830 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 1220 1800 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1800 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as M11} 1840 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1770 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 1780 1800 0 0 {name=l58 lab=startb}
C {lab_pin.sym} 1820 1830 0 1 {name=l59 lab=gn}
C {lab_pin.sym} 1820 1800 0 1 {name=l60 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1800 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {long against leakage} 2440 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1770 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2380 1800 0 0 {name=l62 lab=start}
C {lab_pin.sym} 2420 1830 0 1 {name=l63 lab=startb}
C {lab_pin.sym} 2420 1800 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1800 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as M14} 3040 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 1770 0 1 {name=l65 lab=startb}
C {lab_pin.sym} 2980 1800 0 0 {name=l66 lab=start}
C {lab_pin.sym} 3020 1830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3020 1800 0 1 {name=l68 lab=vss}
T {control line of the bias elements} 0 2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2250 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tens of pa from the reference} 40 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2220 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 2250 0 0 {name=l70 lab=vbias}
C {lab_pin.sym} 20 2280 0 1 {name=l71 lab=ec}
C {lab_pin.sym} 20 2250 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2250 0 0 {name=M17 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {diode of the control-line mirror} 640 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2220 0 1 {name=l73 lab=ec}
C {lab_pin.sym} 580 2250 0 0 {name=l74 lab=ec}
C {lab_pin.sym} 620 2280 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 620 2250 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2250 0 0 {name=M18 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {scales the diode down to a few pa} 1240 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2220 0 1 {name=l77 lab=vctl}
C {lab_pin.sym} 1180 2250 0 0 {name=l78 lab=ec}
C {lab_pin.sym} 1220 2280 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 2250 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2250 0 0 {name=M19 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {replica of one element device} 1840 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2220 0 1 {name=l81 lab=vcm}
C {lab_pin.sym} 1780 2250 0 0 {name=l82 lab=vctl}
C {lab_pin.sym} 1820 2280 0 1 {name=l83 lab=vctl}
C {lab_pin.sym} 1820 2250 0 1 {name=l84 lab=vcm}
