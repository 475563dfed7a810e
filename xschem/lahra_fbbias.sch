v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vbias}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vfb}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=start}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
T {current reference} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {reference unit, wide for a low vsg at sf_cold} 40 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=l2 lab=vbias}
C {lab_pin.sym} 20 180 0 1 {name=l3 lab=vbias}
C {lab_pin.sym} 20 150 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=M2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {1:1 with M1} 640 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 120 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l6 lab=vbias}
C {lab_pin.sym} 620 180 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 620 150 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 150 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit nmos, subthreshold at 13 na} 1240 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 120 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 1180 150 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1220 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 150 0 0 {name=M4 L=4 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {k = 4: nvt ln 4 across the resistor} 1840 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 120 0 1 {name=l13 lab=vbias}
C {lab_pin.sym} 1780 150 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1820 180 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 1820 150 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 150 0 0 {name=R1 W=0.35 L=942 model=res_high_po spiceprefix=X mult=1}
T {3.5 megohm in four pieces, sets 13 na} 2440 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 120 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 2400 180 0 1 {name=l18 lab=r1}
C {lab_pin.sym} 2380 150 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 150 0 0 {name=R2 W=0.35 L=942 model=res_high_po spiceprefix=X mult=1}
T {as R1} 3040 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 120 0 1 {name=l20 lab=r1}
C {lab_pin.sym} 3000 180 0 1 {name=l21 lab=r2}
C {lab_pin.sym} 2980 150 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=R3 W=0.35 L=942 model=res_high_po spiceprefix=X mult=1}
T {as R1} 40 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 420 0 1 {name=l23 lab=r2}
C {lab_pin.sym} 0 480 0 1 {name=l24 lab=r3}
C {lab_pin.sym} -20 450 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=R4 W=0.35 L=942 model=res_high_po spiceprefix=X mult=1}
T {as R1} 640 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 420 0 1 {name=l26 lab=r3}
C {lab_pin.sym} 600 480 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 450 0 0 {name=l28 lab=vss}
T {start-up} 0 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M5 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper, tens of pa} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l31 lab=su}
C {lab_pin.sym} 20 1000 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {couples su up with the supply ramp} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 970 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 600 1030 0 1 {name=l34 lab=su}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=M6 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {clears su once nb is up} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 1 {name=l35 lab=su}
C {lab_pin.sym} 1180 1000 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 1220 1030 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {kicks vbias low at power-up} 1840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 970 0 1 {name=l39 lab=vbias}
C {lab_pin.sym} 1780 1000 0 0 {name=l40 lab=su}
C {lab_pin.sym} 1820 1030 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l42 lab=vss}
T {common-mode replica} 0 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1550 0 0 {name=M29 L=2 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {0.75 unit into tr: half for the pair replica, a quarter for M30} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1520 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -20 1550 0 0 {name=l44 lab=vbias}
C {lab_pin.sym} 20 1580 0 1 {name=l45 lab=tr}
C {lab_pin.sym} 20 1550 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1550 0 0 {name=M30 L=2 W=36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {4.5 units at a quarter unit: tr sits n vt ln 18, about 4.5 vt, below vdd at every corner} 640 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1520 0 1 {name=l47 lab=tr}
C {lab_pin.sym} 580 1550 0 0 {name=l48 lab=vbias}
C {lab_pin.sym} 620 1580 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 620 1550 0 1 {name=l50 lab=tr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1550 0 0 {name=M19 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {pair replica at half a unit, the pair's current density, well on vcm as the pair} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1520 0 1 {name=l51 lab=tr}
C {lab_pin.sym} 1180 1550 0 0 {name=l52 lab=vcm}
C {lab_pin.sym} 1220 1580 0 1 {name=l53 lab=vcm}
C {lab_pin.sym} 1220 1550 0 1 {name=l54 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1550 0 0 {name=M20 L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {two unit nmos in series sink half a unit} 1840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1520 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 1780 1550 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 1820 1580 0 1 {name=l57 lab=vh}
C {lab_pin.sym} 1820 1550 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1550 0 0 {name=M35 L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as M20} 2440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1520 0 1 {name=l59 lab=vh}
C {lab_pin.sym} 2380 1550 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 2420 1580 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2420 1550 0 1 {name=l62 lab=vss}
T {start timer} 0 1950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=M21 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {a fraction of a na charges ct} 40 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l64 lab=vbias}
C {lab_pin.sym} 20 2130 0 1 {name=l65 lab=tc}
C {lab_pin.sym} 20 2100 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=22 MF=1 spiceprefix=X}
T {ct, 2.6 pf: start falls 2.2 ms after the ramp at tt, 1.3 to 3.3 ms over the corners} 640 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2070 0 1 {name=l67 lab=tc}
C {lab_pin.sym} 600 2130 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=22 MF=1 spiceprefix=X}
T {as C2} 1240 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2070 0 1 {name=l69 lab=tc}
C {lab_pin.sym} 1200 2130 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2100 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {timer inverters, l 1 against leakage} 1840 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2070 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1780 2100 0 0 {name=l72 lab=tc}
C {lab_pin.sym} 1820 2130 0 1 {name=l73 lab=ta}
C {lab_pin.sym} 1820 2100 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2100 0 0 {name=M23 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {long: crowbar current while tc rises slowly} 2440 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2070 0 1 {name=l75 lab=ta}
C {lab_pin.sym} 2380 2100 0 0 {name=l76 lab=tc}
C {lab_pin.sym} 2420 2130 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2420 2100 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 2100 0 0 {name=M24 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as M22} 3040 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 2070 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2980 2100 0 0 {name=l80 lab=ta}
C {lab_pin.sym} 3020 2130 0 1 {name=l81 lab=tb}
C {lab_pin.sym} 3020 2100 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as M23} 40 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 1 {name=l83 lab=tb}
C {lab_pin.sym} -20 2400 0 0 {name=l84 lab=ta}
C {lab_pin.sym} 20 2430 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2400 0 0 {name=M26 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drives the start switches, long against leakage at ff_hot} 640 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 580 2400 0 0 {name=l88 lab=tb}
C {lab_pin.sym} 620 2430 0 1 {name=l89 lab=start}
C {lab_pin.sym} 620 2400 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2400 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {pulls start low} 1240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l91 lab=start}
C {lab_pin.sym} 1180 2400 0 0 {name=l92 lab=tb}
C {lab_pin.sym} 1220 2430 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l94 lab=vss}
T {skewed replica of the comparator} 0 2800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2950 0 0 {name=M8 L=8 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {a quarter of the comparator's limit: takes back part of the skew of M10 where the limit sets the current (tt, ff_hot, fs_cold)} 40 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2920 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -20 2950 0 0 {name=l96 lab=vbias}
C {lab_pin.sym} 20 2980 0 1 {name=l97 lab=rl}
C {lab_pin.sym} 20 2950 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2950 0 0 {name=M9 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as in the comparator} 640 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2920 0 1 {name=l99 lab=rl}
C {lab_pin.sym} 580 2950 0 0 {name=l100 lab=vout}
C {lab_pin.sym} 620 2980 0 1 {name=l101 lab=vr}
C {lab_pin.sym} 620 2950 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2950 0 0 {name=M10 L=0.5 W=0.875 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {a sixteenth of the comparator nmos: vout rests 38 to 66 mv above the comparator's trip, so the comparator falls soon after a pulse where the pmos is slow} 1240 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2920 0 1 {name=l103 lab=vr}
C {lab_pin.sym} 1180 2950 0 0 {name=l104 lab=vout}
C {lab_pin.sym} 1220 2980 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1220 2950 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2950 0 0 {name=M46 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {long: little leakage into vr once start is low} 1840 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2920 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1780 2950 0 0 {name=l108 lab=tb}
C {lab_pin.sym} 1820 2980 0 1 {name=l109 lab=ps}
C {lab_pin.sym} 1820 2950 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2950 0 0 {name=M45 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {while start is high, parks vout about 10 mv above its trip, so the last step after start is in the strong direction} 2440 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2920 0 1 {name=l111 lab=ps}
C {lab_pin.sym} 2380 2950 0 0 {name=l112 lab=vbias}
C {lab_pin.sym} 2420 2980 0 1 {name=l113 lab=vr}
C {lab_pin.sym} 2420 2950 0 1 {name=l114 lab=ps}
T {asymmetric charge pump on c_b} 0 3350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3500 0 0 {name=M11 L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {strong side: 3.8 na at tt and 0.54 na at sf_cold through M12 and M39 (make currents)} 40 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3470 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} -20 3500 0 0 {name=l116 lab=vbias}
C {lab_pin.sym} 20 3530 0 1 {name=l117 lab=cu}
C {lab_pin.sym} 20 3500 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3500 0 0 {name=M32 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {enables the boost while start is high, long so it leaks little at ff_hot afterwards} 640 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3470 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 580 3500 0 0 {name=l120 lab=tb}
C {lab_pin.sym} 620 3530 0 1 {name=l121 lab=bs}
C {lab_pin.sym} 620 3500 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3500 0 0 {name=M31 L=2 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {four times the strong side while start is high} 1240 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3470 0 1 {name=l123 lab=bs}
C {lab_pin.sym} 1180 3500 0 0 {name=l124 lab=vbias}
C {lab_pin.sym} 1220 3530 0 1 {name=l125 lab=bu}
C {lab_pin.sym} 1220 3500 0 1 {name=l126 lab=bs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 3500 0 0 {name=M42 L=1 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {isolates the boost switch once start is low} 1840 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 3470 0 1 {name=l127 lab=bu}
C {lab_pin.sym} 1780 3500 0 0 {name=l128 lab=tb}
C {lab_pin.sym} 1820 3530 0 1 {name=l129 lab=bv}
C {lab_pin.sym} 1820 3500 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 3500 0 0 {name=M41 L=1 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide boost switch, pumps with the strong side} 2440 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 3470 0 1 {name=l131 lab=bv}
C {lab_pin.sym} 2380 3500 0 0 {name=l132 lab=vr}
C {lab_pin.sym} 2420 3530 0 1 {name=l133 lab=vcb}
C {lab_pin.sym} 2420 3500 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 3500 0 0 {name=M43 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {grounds the boost path once start is low: M42 is then reverse biased and leaks nothing into c_b} 3040 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 3470 0 1 {name=l135 lab=bu}
C {lab_pin.sym} 2980 3500 0 0 {name=l136 lab=tb}
C {lab_pin.sym} 3020 3530 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 3020 3500 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3800 0 0 {name=M44 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dumps the boost while the pump pulls down, so M41 is reverse biased} 40 3740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3770 0 1 {name=l139 lab=bu}
C {lab_pin.sym} -20 3800 0 0 {name=l140 lab=vr}
C {lab_pin.sym} 20 3830 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 20 3800 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3800 0 0 {name=M12 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {strong-side switch, two in series for a low leakage at ff_hot} 640 3740 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3770 0 1 {name=l143 lab=cu}
C {lab_pin.sym} 580 3800 0 0 {name=l144 lab=vr}
C {lab_pin.sym} 620 3830 0 1 {name=l145 lab=cs}
C {lab_pin.sym} 620 3800 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3800 0 0 {name=M39 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as M12} 1240 3740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3770 0 1 {name=l147 lab=cs}
C {lab_pin.sym} 1180 3800 0 0 {name=l148 lab=vr}
C {lab_pin.sym} 1220 3830 0 1 {name=l149 lab=vcb}
C {lab_pin.sym} 1220 3800 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 3800 0 0 {name=M36 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {off copy of M12 and M39 at twice their width: its leakage joins the weak side} 1840 3740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 3770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1780 3800 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 1820 3830 0 1 {name=l153 lab=lm}
C {lab_pin.sym} 1820 3800 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 3800 0 0 {name=M40 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as M36} 2440 3740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 3770 0 1 {name=l155 lab=lm}
C {lab_pin.sym} 2380 3800 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 2420 3830 0 1 {name=l157 lab=lk}
C {lab_pin.sym} 2420 3800 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 3800 0 0 {name=M37 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {diode for the leakage copy} 3040 3740 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 3770 0 1 {name=l159 lab=lk}
C {lab_pin.sym} 2980 3800 0 0 {name=l160 lab=lk}
C {lab_pin.sym} 3020 3830 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 3020 3800 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4100 0 0 {name=M38 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cancels the strong switch's leakage at ff_hot} 40 4040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4070 0 1 {name=l163 lab=cd}
C {lab_pin.sym} -20 4100 0 0 {name=l164 lab=lk}
C {lab_pin.sym} 20 4130 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 20 4100 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 4100 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak-side switch} 640 4040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 4070 0 1 {name=l167 lab=vcb}
C {lab_pin.sym} 580 4100 0 0 {name=l168 lab=vr}
C {lab_pin.sym} 620 4130 0 1 {name=l169 lab=cd}
C {lab_pin.sym} 620 4100 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 4100 0 0 {name=M14 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak side, about 1/190 of its diode: 12.6 pa at tt, 4.2 to 56 pa over the corners (make currents)} 1240 4040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4070 0 1 {name=l171 lab=cd}
C {lab_pin.sym} 1180 4100 0 0 {name=l172 lab=nw}
C {lab_pin.sym} 1220 4130 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1220 4100 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 4100 0 0 {name=M15 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {1 to 2 na into the weak-side diode} 1840 4040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 4070 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1780 4100 0 0 {name=l176 lab=vbias}
C {lab_pin.sym} 1820 4130 0 1 {name=l177 lab=nw}
C {lab_pin.sym} 1820 4100 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 4100 0 0 {name=M16 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak-side diode} 2440 4040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 4070 0 1 {name=l179 lab=nw}
C {lab_pin.sym} 2380 4100 0 0 {name=l180 lab=nw}
C {lab_pin.sym} 2420 4130 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 2420 4100 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 4100 0 0 {name=M33 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {start-up boost of the weak side, about 8 times while start is high} 3040 4040 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 4070 0 1 {name=l183 lab=cb2}
C {lab_pin.sym} 2980 4100 0 0 {name=l184 lab=nw}
C {lab_pin.sym} 3020 4130 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 3020 4100 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4400 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {enables it while stw is high: from the ramp until 1 to 6 ms after start falls} 40 4340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4370 0 1 {name=l187 lab=cd}
C {lab_pin.sym} -20 4400 0 0 {name=l188 lab=stw}
C {lab_pin.sym} 20 4430 0 1 {name=l189 lab=cb2}
C {lab_pin.sym} 20 4400 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 4400 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {c_b, 27 units of 1.8 pf, 48.6 pf in all} 640 4340 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 4370 0 1 {name=l191 lab=vcb}
C {lab_pin.sym} 600 4430 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4400 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1240 4340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 4370 0 1 {name=l193 lab=vcb}
C {lab_pin.sym} 1200 4430 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4400 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1840 4340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 4370 0 1 {name=l195 lab=vcb}
C {lab_pin.sym} 1800 4430 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 4400 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 2440 4340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 4370 0 1 {name=l197 lab=vcb}
C {lab_pin.sym} 2400 4430 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 4400 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 3040 4340 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 4370 0 1 {name=l199 lab=vcb}
C {lab_pin.sym} 3000 4430 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4700 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 40 4640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4670 0 1 {name=l201 lab=vcb}
C {lab_pin.sym} 0 4730 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 4700 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 640 4640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 4670 0 1 {name=l203 lab=vcb}
C {lab_pin.sym} 600 4730 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4700 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1240 4640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 4670 0 1 {name=l205 lab=vcb}
C {lab_pin.sym} 1200 4730 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4700 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1840 4640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 4670 0 1 {name=l207 lab=vcb}
C {lab_pin.sym} 1800 4730 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 4700 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 2440 4640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 4670 0 1 {name=l209 lab=vcb}
C {lab_pin.sym} 2400 4730 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 4700 0 0 {name=C20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 3040 4640 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 4670 0 1 {name=l211 lab=vcb}
C {lab_pin.sym} 3000 4730 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5000 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 40 4940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4970 0 1 {name=l213 lab=vcb}
C {lab_pin.sym} 0 5030 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 5000 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 640 4940 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 4970 0 1 {name=l215 lab=vcb}
C {lab_pin.sym} 600 5030 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 5000 0 0 {name=C23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1240 4940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 4970 0 1 {name=l217 lab=vcb}
C {lab_pin.sym} 1200 5030 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5000 0 0 {name=C24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1840 4940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 4970 0 1 {name=l219 lab=vcb}
C {lab_pin.sym} 1800 5030 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 5000 0 0 {name=C25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 2440 4940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 4970 0 1 {name=l221 lab=vcb}
C {lab_pin.sym} 2400 5030 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 5000 0 0 {name=C26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 3040 4940 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 4970 0 1 {name=l223 lab=vcb}
C {lab_pin.sym} 3000 5030 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5300 0 0 {name=C27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 40 5240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 5270 0 1 {name=l225 lab=vcb}
C {lab_pin.sym} 0 5330 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 5300 0 0 {name=C28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 640 5240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 5270 0 1 {name=l227 lab=vcb}
C {lab_pin.sym} 600 5330 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 5300 0 0 {name=C29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1240 5240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 5270 0 1 {name=l229 lab=vcb}
C {lab_pin.sym} 1200 5330 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5300 0 0 {name=C30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1840 5240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 5270 0 1 {name=l231 lab=vcb}
C {lab_pin.sym} 1800 5330 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 5300 0 0 {name=C31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 2440 5240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 5270 0 1 {name=l233 lab=vcb}
C {lab_pin.sym} 2400 5330 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 5300 0 0 {name=C32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 3040 5240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 5270 0 1 {name=l235 lab=vcb}
C {lab_pin.sym} 3000 5330 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5600 0 0 {name=C33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 40 5540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 5570 0 1 {name=l237 lab=vcb}
C {lab_pin.sym} 0 5630 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 5600 0 0 {name=C34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 640 5540 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 5570 0 1 {name=l239 lab=vcb}
C {lab_pin.sym} 600 5630 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 5600 0 0 {name=C35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1240 5540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 5570 0 1 {name=l241 lab=vcb}
C {lab_pin.sym} 1200 5630 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5600 0 0 {name=C36 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C10} 1840 5540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 5570 0 1 {name=l243 lab=vcb}
C {lab_pin.sym} 1800 5630 0 1 {name=l244 lab=vss}
T {trim at vfb} 0 6000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6150 0 0 {name=M17 L=2 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {trim ceiling, 3 units: 54 % of one side} 40 6090 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 6120 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} -20 6150 0 0 {name=l246 lab=vbias}
C {lab_pin.sym} 20 6180 0 1 {name=l247 lab=tr2}
C {lab_pin.sym} 20 6150 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 6150 0 0 {name=M18 L=0.9 W=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {native follower from c_b into vfb, w 0.6 keeps c_b inside its range at ff_hot and fs_cold} 640 6090 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 6120 0 1 {name=l249 lab=tr2}
C {lab_pin.sym} 580 6150 0 0 {name=l250 lab=vcb}
C {lab_pin.sym} 620 6180 0 1 {name=l251 lab=vfb}
C {lab_pin.sym} 620 6150 0 1 {name=l252 lab=vss}
T {weak-side boost after start} 0 6300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6450 0 0 {name=M47 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {about a tenth of a na charges c37 once start falls: stw stays high 1.0 ms longer at ff_hot, 2.4 at tt, 5.7 at ss_cold} 40 6390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 6420 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} -20 6450 0 0 {name=l254 lab=vbias}
C {lab_pin.sym} 20 6480 0 1 {name=l255 lab=td}
C {lab_pin.sym} 20 6450 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 6450 0 0 {name=M48 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds td low while start is high; standard vt, so it leaks little at ff_hot} 640 6390 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 6420 0 1 {name=l257 lab=td}
C {lab_pin.sym} 580 6450 0 0 {name=l258 lab=start}
C {lab_pin.sym} 620 6480 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 620 6450 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 6450 0 0 {name=C37 model=cap_mim_m3_1 W=30 L=22 MF=1 spiceprefix=X}
T {1.3 pf, one timer unit} 1240 6390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 6420 0 1 {name=l261 lab=td}
C {lab_pin.sym} 1200 6480 0 1 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 6450 0 0 {name=M49 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {stw inverter, standard vt: the lvt timer draws 0.5 nw more at ff_hot} 1840 6390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 6420 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1780 6450 0 0 {name=l264 lab=td}
C {lab_pin.sym} 1820 6480 0 1 {name=l265 lab=stw}
C {lab_pin.sym} 1820 6450 0 1 {name=l266 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 6450 0 0 {name=M50 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as M49} 2440 6390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 6420 0 1 {name=l267 lab=stw}
C {lab_pin.sym} 2380 6450 0 0 {name=l268 lab=td}
C {lab_pin.sym} 2420 6480 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 2420 6450 0 1 {name=l270 lab=vss}
