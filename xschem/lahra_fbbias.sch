v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vout}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vbias}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vfb}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vss}
T {current reference} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {reference unit, wide for a low vsg at sf_cold} 40 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbias}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vbias}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {1:1 with M1} 340 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=vbias}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit nmos, subthreshold at 13 nA} 340 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -280 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 280 -250 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 320 -220 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -250 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=M4 L=4 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {k = 4: nvt ln 4 across the resistor} 40 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 1 {name=l13 lab=vbias}
C {lab_pin.sym} -20 -250 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 20 -220 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 20 -250 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=R1 W=0.35 L=942 model=res_high_po spiceprefix=X mult=1}
T {3.5 megohm in four pieces, sets 13 nA} 40 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -180 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 0 -120 0 1 {name=l18 lab=r1}
C {lab_pin.sym} -20 -150 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -50 0 0 {name=R2 W=0.35 L=942 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -80 0 1 {name=l20 lab=r1}
C {lab_pin.sym} 0 -20 0 1 {name=l21 lab=r2}
C {lab_pin.sym} -20 -50 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 50 0 0 {name=R3 W=0.35 L=942 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 20 0 1 {name=l23 lab=r2}
C {lab_pin.sym} 0 80 0 1 {name=l24 lab=r3}
C {lab_pin.sym} -20 50 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R4 W=0.35 L=942 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 120 0 1 {name=l26 lab=r3}
C {lab_pin.sym} 0 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l28 lab=vss}
T {start-up} 600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper, tens of pa} 640 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 620 -370 0 1 {name=l31 lab=su}
C {lab_pin.sym} 620 -400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {couples su up with the supply ramp} 840 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 800 -370 0 1 {name=l34 lab=su}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -250 0 0 {name=M6 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {clears su once nb is up} 640 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -280 0 1 {name=l35 lab=su}
C {lab_pin.sym} 580 -250 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 620 -220 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 -250 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -250 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {kicks vbias low at power-up} 840 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -280 0 1 {name=l39 lab=vbias}
C {lab_pin.sym} 780 -250 0 0 {name=l40 lab=su}
C {lab_pin.sym} 820 -220 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 820 -250 0 1 {name=l42 lab=vss}
T {skewed replica of the comparator} 1100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=M8 L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {current limit as in the comparator} 1140 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l44 lab=vbias}
C {lab_pin.sym} 1120 -370 0 1 {name=l45 lab=rl}
C {lab_pin.sym} 1120 -400 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M9 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as in the comparator} 1140 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -330 0 1 {name=l47 lab=rl}
C {lab_pin.sym} 1080 -300 0 0 {name=l48 lab=vout}
C {lab_pin.sym} 1120 -270 0 1 {name=l49 lab=vr}
C {lab_pin.sym} 1120 -300 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -200 0 0 {name=M10 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {a quarter of the comparator nmos: trips about 47 mv higher} 1140 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -230 0 1 {name=l51 lab=vr}
C {lab_pin.sym} 1080 -200 0 0 {name=l52 lab=vout}
C {lab_pin.sym} 1120 -170 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=l54 lab=vss}
T {asymmetric charge pump on c_b} 1500 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=M11 L=2 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {strong side, 4 na: settles in ms} 1540 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l56 lab=vbias}
C {lab_pin.sym} 1520 -370 0 1 {name=l57 lab=cu}
C {lab_pin.sym} 1520 -400 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M12 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {long switch, low leakage} 1540 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -330 0 1 {name=l59 lab=cu}
C {lab_pin.sym} 1480 -300 0 0 {name=l60 lab=vr}
C {lab_pin.sym} 1520 -270 0 1 {name=l61 lab=vcb}
C {lab_pin.sym} 1520 -300 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -200 0 0 {name=M13 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {long switch, low leakage} 1540 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -230 0 1 {name=l63 lab=vcb}
C {lab_pin.sym} 1480 -200 0 0 {name=l64 lab=vr}
C {lab_pin.sym} 1520 -170 0 1 {name=l65 lab=cd}
C {lab_pin.sym} 1520 -200 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=M14 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak side, 1/76 of its diode: about 40 pa} 1540 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -130 0 1 {name=l67 lab=cd}
C {lab_pin.sym} 1480 -100 0 0 {name=l68 lab=nw}
C {lab_pin.sym} 1520 -70 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=M15 L=2 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {3 na into the weak-side diode} 1840 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -430 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l72 lab=vbias}
C {lab_pin.sym} 1820 -370 0 1 {name=l73 lab=nw}
C {lab_pin.sym} 1820 -400 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -250 0 0 {name=M16 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak-side diode} 1840 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -280 0 1 {name=l75 lab=nw}
C {lab_pin.sym} 1780 -250 0 0 {name=l76 lab=nw}
C {lab_pin.sym} 1820 -220 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1820 -250 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {c_b, 20 pf} 1740 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 1 {name=l79 lab=vcb}
C {lab_pin.sym} 1700 30 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C3 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {c_b, second 20 pf} 1940 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -30 0 1 {name=l81 lab=vcb}
C {lab_pin.sym} 1900 30 0 1 {name=l82 lab=vss}
T {trim at vfb} 2200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=M17 L=2 W=7.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {trim ceiling, 30 % of one side} 2240 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l84 lab=vbias}
C {lab_pin.sym} 2220 -370 0 1 {name=l85 lab=tr}
C {lab_pin.sym} 2220 -400 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2200 -250 0 0 {name=M18 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {native follower from c_b into vfb: keeps c_b near mid-rail} 2240 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -280 0 1 {name=l87 lab=tr}
C {lab_pin.sym} 2180 -250 0 0 {name=l88 lab=vcb}
C {lab_pin.sym} 2220 -220 0 1 {name=l89 lab=vfb}
C {lab_pin.sym} 2220 -250 0 1 {name=l90 lab=vss}
C {capa.sym} 2500 -300 0 0 {name=cw_vbias value=5f}
C {lab_pin.sym} 2500 -330 0 0 {name=l91 lab=vbias}
C {lab_pin.sym} 2500 -270 0 0 {name=l92 lab=vss}
C {capa.sym} 2600 -300 0 0 {name=cw_vr value=3f}
C {lab_pin.sym} 2600 -330 0 0 {name=l93 lab=vr}
C {lab_pin.sym} 2600 -270 0 0 {name=l94 lab=vss}
C {capa.sym} 2700 -300 0 0 {name=cw_vcb value=5f}
C {lab_pin.sym} 2700 -330 0 0 {name=l95 lab=vcb}
C {lab_pin.sym} 2700 -270 0 0 {name=l96 lab=vss}
C {capa.sym} 2800 -300 0 0 {name=cw_nb value=3f}
C {lab_pin.sym} 2800 -330 0 0 {name=l97 lab=nb}
C {lab_pin.sym} 2800 -270 0 0 {name=l98 lab=vss}
