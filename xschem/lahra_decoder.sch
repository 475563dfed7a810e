v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=vbias}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=clk_lv}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=data_lv}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=vss}
T {comparator} 0 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -720 0 0 {name=Mlim L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {limit from the bias reference, 3.6 na at tt, as in the replica} 40 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -750 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -720 0 0 {name=l2 lab=vbias}
C {lab_pin.sym} 20 -690 0 1 {name=l3 lab=lim}
C {lab_pin.sym} 20 -720 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -560 0 0 {name=Minp L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as in the replica} 40 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -590 0 1 {name=l5 lab=lim}
C {lab_pin.sym} -20 -560 0 0 {name=l6 lab=vout}
C {lab_pin.sym} 20 -530 0 1 {name=l7 lab=cmp}
C {lab_pin.sym} 20 -560 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=Minn L=0.5 W=14 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {4x the replica nmos: trips about 47 mv below it} 40 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l9 lab=cmp}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=vout}
C {lab_pin.sym} 20 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=vss}
C {capa.sym} 0 -240 0 0 {name=cw_cmp value=1f}
C {lab_pin.sym} 0 -270 0 0 {name=l13 lab=cmp}
C {lab_pin.sym} 0 -210 0 0 {name=l14 lab=vss}
T {clock chain} 400 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -720 0 0 {name=Mp1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {weak for a low trip} 440 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -750 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 380 -720 0 0 {name=l16 lab=cmp}
C {lab_pin.sym} 420 -690 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 420 -720 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -560 0 0 {name=Mn1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {strong for a low trip} 440 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -590 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 380 -560 0 0 {name=l20 lab=cmp}
C {lab_pin.sym} 420 -530 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 420 -560 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=Mp2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {off at rest, long for leakage} 440 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 420 -370 0 1 {name=l25 lab=n2}
C {lab_pin.sym} 420 -400 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -240 0 0 {name=Mn2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {l=0.5, shorter lvt nfets reach 0.73 V vth at fs_cold} 440 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -270 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 380 -240 0 0 {name=l28 lab=n1}
C {lab_pin.sym} 420 -210 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 420 -240 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -80 0 0 {name=Mp3 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drives the shifter input} 440 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -110 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 380 -80 0 0 {name=l32 lab=n2}
C {lab_pin.sym} 420 -50 0 1 {name=l33 lab=clk_lv}
C {lab_pin.sym} 420 -80 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 80 0 0 {name=Mn3 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {l=0.5 as Mn2} 440 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 50 0 1 {name=l35 lab=clk_lv}
C {lab_pin.sym} 380 80 0 0 {name=l36 lab=n2}
C {lab_pin.sym} 420 110 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 80 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 240 0 0 {name=Mp6 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {charging switch driver} 440 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 210 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l40 lab=n2}
C {lab_pin.sym} 420 270 0 1 {name=l41 lab=sw}
C {lab_pin.sym} 420 240 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=Mn6 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {turns the charging switch on at the pulse start} 440 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l43 lab=sw}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=n2}
C {lab_pin.sym} 420 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l46 lab=vss}
C {capa.sym} 400 560 0 0 {name=cw_clk_lv value=2f}
C {lab_pin.sym} 400 530 0 0 {name=l47 lab=clk_lv}
C {lab_pin.sym} 400 590 0 0 {name=l48 lab=vss}
T {rc timer} 800 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -720 0 0 {name=Msw L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide for a small drop at sf_cold, long for leakage} 840 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -750 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 780 -720 0 0 {name=l50 lab=sw}
C {lab_pin.sym} 820 -690 0 1 {name=l51 lab=chg}
C {lab_pin.sym} 820 -720 0 1 {name=l52 lab=vdd}
T {timing resistor} 1200 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -720 0 0 {name=R1 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {ten series segments of 237 kohm, charging leg only} 1180 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -750 0 0 {name=l53 lab=chg}
C {lab_pin.sym} 1200 -690 0 0 {name=l54 lab=r1}
C {lab_pin.sym} 1180 -720 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -560 0 0 {name=R2 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1180 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -590 0 0 {name=l56 lab=r1}
C {lab_pin.sym} 1200 -530 0 0 {name=l57 lab=r2}
C {lab_pin.sym} 1180 -560 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=R3 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1180 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -430 0 0 {name=l59 lab=r2}
C {lab_pin.sym} 1200 -370 0 0 {name=l60 lab=r3}
C {lab_pin.sym} 1180 -400 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -240 0 0 {name=R4 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1180 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -270 0 0 {name=l62 lab=r3}
C {lab_pin.sym} 1200 -210 0 0 {name=l63 lab=r4}
C {lab_pin.sym} 1180 -240 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -80 0 0 {name=R5 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1180 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -110 0 0 {name=l65 lab=r4}
C {lab_pin.sym} 1200 -50 0 0 {name=l66 lab=r5}
C {lab_pin.sym} 1180 -80 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 80 0 0 {name=R6 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1180 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 50 0 0 {name=l68 lab=r5}
C {lab_pin.sym} 1200 110 0 0 {name=l69 lab=r6}
C {lab_pin.sym} 1180 80 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 240 0 0 {name=R7 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1180 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 210 0 0 {name=l71 lab=r6}
C {lab_pin.sym} 1200 270 0 0 {name=l72 lab=r7}
C {lab_pin.sym} 1180 240 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R8 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1180 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 370 0 0 {name=l74 lab=r7}
C {lab_pin.sym} 1200 430 0 0 {name=l75 lab=r8}
C {lab_pin.sym} 1180 400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 560 0 0 {name=R9 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1180 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 530 0 0 {name=l77 lab=r8}
C {lab_pin.sym} 1200 590 0 0 {name=l78 lab=r9}
C {lab_pin.sym} 1180 560 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 720 0 0 {name=R10 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1180 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 690 0 0 {name=l80 lab=r9}
C {lab_pin.sym} 1200 750 0 0 {name=l81 lab=rc}
C {lab_pin.sym} 1180 720 0 0 {name=l82 lab=vss}
T {timing capacitor} 1500 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -720 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {2.45 pf, bottom plate on vss} 1480 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -750 0 0 {name=l83 lab=rc}
C {lab_pin.sym} 1500 -690 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -560 0 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {as C1} 1480 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -590 0 0 {name=l85 lab=rc}
C {lab_pin.sym} 1500 -530 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=C3 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {as C1} 1480 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -430 0 0 {name=l87 lab=rc}
C {lab_pin.sym} 1500 -370 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -240 0 0 {name=C4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {as C1} 1480 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -270 0 0 {name=l89 lab=rc}
C {lab_pin.sym} 1500 -210 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -560 0 0 {name=Mrst L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {reset: 33 kohm at fs_cold, rc below 50 mv within 1.5 us} 840 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -590 0 1 {name=l91 lab=rc}
C {lab_pin.sym} 780 -560 0 0 {name=l92 lab=rstbuf}
C {lab_pin.sym} 820 -530 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 820 -560 0 1 {name=l94 lab=vss}
C {capa.sym} 800 -400 0 0 {name=cw_rc value=20f}
C {lab_pin.sym} 800 -430 0 0 {name=l95 lab=rc}
C {lab_pin.sym} 800 -370 0 0 {name=l96 lab=vss}
T {reset sequence} 1900 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -720 0 0 {name=Mdl L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {delay current, as Mlim} 1940 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -750 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1880 -720 0 0 {name=l98 lab=vbias}
C {lab_pin.sym} 1920 -690 0 1 {name=l99 lab=dl}
C {lab_pin.sym} 1920 -720 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -560 0 0 {name=Mdp L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {slow rise after the pulse end} 1940 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -590 0 1 {name=l101 lab=dl}
C {lab_pin.sym} 1880 -560 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 1920 -530 0 1 {name=l103 lab=y1}
C {lab_pin.sym} 1920 -560 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -400 0 0 {name=Mdn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {fast fall at the pulse start} 1940 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -430 0 1 {name=l105 lab=y1}
C {lab_pin.sym} 1880 -400 0 0 {name=l106 lab=n2}
C {lab_pin.sym} 1920 -370 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1920 -400 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -240 0 0 {name=Mpy1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1880 -240 0 0 {name=l110 lab=y1}
C {lab_pin.sym} 1920 -210 0 1 {name=l111 lab=y1b}
C {lab_pin.sym} 1920 -240 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -80 0 0 {name=Mny1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -110 0 1 {name=l113 lab=y1b}
C {lab_pin.sym} 1880 -80 0 0 {name=l114 lab=y1}
C {lab_pin.sym} 1920 -50 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1920 -80 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 80 0 0 {name=Mrp1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {nor of n2 and the delayed n2} 1940 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 50 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1880 80 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 1920 110 0 1 {name=l119 lab=rm}
C {lab_pin.sym} 1920 80 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 240 0 0 {name=Mrp2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mrp1} 1940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 210 0 1 {name=l121 lab=rm}
C {lab_pin.sym} 1880 240 0 0 {name=l122 lab=y1b}
C {lab_pin.sym} 1920 270 0 1 {name=l123 lab=rst}
C {lab_pin.sym} 1920 240 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 400 0 0 {name=Mrn1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ends the reset at the pulse start} 1940 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 370 0 1 {name=l125 lab=rst}
C {lab_pin.sym} 1880 400 0 0 {name=l126 lab=n2}
C {lab_pin.sym} 1920 430 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1920 400 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 560 0 0 {name=Mrn2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as Mrn1} 1940 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 530 0 1 {name=l129 lab=rst}
C {lab_pin.sym} 1880 560 0 0 {name=l130 lab=y1b}
C {lab_pin.sym} 1920 590 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1920 560 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 720 0 0 {name=Mprb L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1880 720 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 1920 750 0 1 {name=l135 lab=rstb}
C {lab_pin.sym} 1920 720 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 880 0 0 {name=Mnrb L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 850 0 1 {name=l137 lab=rstb}
C {lab_pin.sym} 1880 880 0 0 {name=l138 lab=rst}
C {lab_pin.sym} 1920 910 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1920 880 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1040 0 0 {name=Mprs L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drives the reset gate} 1940 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1010 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1880 1040 0 0 {name=l142 lab=rstb}
C {lab_pin.sym} 1920 1070 0 1 {name=l143 lab=rstbuf}
C {lab_pin.sym} 1920 1040 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1200 0 0 {name=Mnrs L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as its pmos} 1940 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1170 0 1 {name=l145 lab=rstbuf}
C {lab_pin.sym} 1880 1200 0 0 {name=l146 lab=rstb}
C {lab_pin.sym} 1920 1230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1920 1200 0 1 {name=l148 lab=vss}
T {latch} 2300 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -720 0 0 {name=Mtn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {open while the pulse lasts} 2340 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -750 0 1 {name=l149 lab=x}
C {lab_pin.sym} 2280 -720 0 0 {name=l150 lab=n2}
C {lab_pin.sym} 2320 -690 0 1 {name=l151 lab=dec}
C {lab_pin.sym} 2320 -720 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -560 0 0 {name=Mtp L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mtn} 2340 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -590 0 1 {name=l153 lab=dec}
C {lab_pin.sym} 2280 -560 0 0 {name=l154 lab=clk_lv}
C {lab_pin.sym} 2320 -530 0 1 {name=l155 lab=x}
C {lab_pin.sym} 2320 -560 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -400 0 0 {name=Mpx L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2280 -400 0 0 {name=l158 lab=x}
C {lab_pin.sym} 2320 -370 0 1 {name=l159 lab=xb}
C {lab_pin.sym} 2320 -400 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -240 0 0 {name=Mnx L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 1 {name=l161 lab=xb}
C {lab_pin.sym} 2280 -240 0 0 {name=l162 lab=x}
C {lab_pin.sym} 2320 -210 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2320 -240 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -80 0 0 {name=Mkp1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {keeper, on once clk_lv rises} 2340 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -110 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2280 -80 0 0 {name=l166 lab=xb}
C {lab_pin.sym} 2320 -50 0 1 {name=l167 lab=k1}
C {lab_pin.sym} 2320 -80 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 80 0 0 {name=Mkp2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mkp1} 2340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 50 0 1 {name=l169 lab=k1}
C {lab_pin.sym} 2280 80 0 0 {name=l170 lab=n2}
C {lab_pin.sym} 2320 110 0 1 {name=l171 lab=x}
C {lab_pin.sym} 2320 80 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 240 0 0 {name=Mkn1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as Mkp1} 2340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 210 0 1 {name=l173 lab=x}
C {lab_pin.sym} 2280 240 0 0 {name=l174 lab=clk_lv}
C {lab_pin.sym} 2320 270 0 1 {name=l175 lab=k2}
C {lab_pin.sym} 2320 240 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 400 0 0 {name=Mkn2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as Mkp1} 2340 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 370 0 1 {name=l177 lab=k2}
C {lab_pin.sym} 2280 400 0 0 {name=l178 lab=xb}
C {lab_pin.sym} 2320 430 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2320 400 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 560 0 0 {name=Mpo L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drives the shifter input} 2340 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 530 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2280 560 0 0 {name=l182 lab=xb}
C {lab_pin.sym} 2320 590 0 1 {name=l183 lab=data_lv}
C {lab_pin.sym} 2320 560 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 720 0 0 {name=Mno L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {l=0.5 as Mn2} 2340 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 690 0 1 {name=l185 lab=data_lv}
C {lab_pin.sym} 2280 720 0 0 {name=l186 lab=xb}
C {lab_pin.sym} 2320 750 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2320 720 0 1 {name=l188 lab=vss}
C {capa.sym} 2300 880 0 0 {name=cw_data_lv value=2f}
C {lab_pin.sym} 2300 850 0 0 {name=l189 lab=data_lv}
C {lab_pin.sym} 2300 910 0 0 {name=l190 lab=vss}
T {decision} 2700 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -720 0 0 {name=Mhi L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {upper diode of the mid-supply level} 2740 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -750 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2680 -720 0 0 {name=l192 lab=vmid}
C {lab_pin.sym} 2720 -690 0 1 {name=l193 lab=vmid}
C {lab_pin.sym} 2720 -720 0 1 {name=l194 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -560 0 0 {name=Mlo L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {lower diode, in its own well} 2740 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -590 0 1 {name=l195 lab=vmid}
C {lab_pin.sym} 2680 -560 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 2720 -530 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 2720 -560 0 1 {name=l198 lab=vmid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -400 0 0 {name=Cmh model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {holds vmid at half of a supply step} 2680 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 -430 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 2700 -370 0 0 {name=l200 lab=vmid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -240 0 0 {name=Cml model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {as Cmh} 2680 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 -270 0 0 {name=l201 lab=vmid}
C {lab_pin.sym} 2700 -210 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -80 0 0 {name=Mbias L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {bias current, as Mlim} 2740 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -110 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2680 -80 0 0 {name=l204 lab=vbias}
C {lab_pin.sym} 2720 -50 0 1 {name=l205 lab=nb}
C {lab_pin.sym} 2720 -80 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 80 0 0 {name=Mnb L=2 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {sink mirror diode} 2740 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 50 0 1 {name=l207 lab=nb}
C {lab_pin.sym} 2680 80 0 0 {name=l208 lab=nb}
C {lab_pin.sym} 2720 110 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2720 80 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 240 0 0 {name=Mtail L=2 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {tail, 1:1 with Mnb} 2740 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 210 0 1 {name=l211 lab=src}
C {lab_pin.sym} 2680 240 0 0 {name=l212 lab=nb}
C {lab_pin.sym} 2720 270 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2720 240 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 400 0 0 {name=Mpa L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {native pair: sources stay above vss at mid-supply} 2740 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 370 0 1 {name=l215 lab=o}
C {lab_pin.sym} 2680 400 0 0 {name=l216 lab=rc}
C {lab_pin.sym} 2720 430 0 1 {name=l217 lab=src}
C {lab_pin.sym} 2720 400 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 560 0 0 {name=Mpb L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {as Mpa} 2740 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 530 0 1 {name=l219 lab=m}
C {lab_pin.sym} 2680 560 0 0 {name=l220 lab=vmid}
C {lab_pin.sym} 2720 590 0 1 {name=l221 lab=src}
C {lab_pin.sym} 2720 560 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 720 0 0 {name=Mma L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load} 2740 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 690 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2680 720 0 0 {name=l224 lab=m}
C {lab_pin.sym} 2720 750 0 1 {name=l225 lab=m}
C {lab_pin.sym} 2720 720 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 880 0 0 {name=Mmb L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mma} 2740 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 850 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2680 880 0 0 {name=l228 lab=m}
C {lab_pin.sym} 2720 910 0 1 {name=l229 lab=o}
C {lab_pin.sym} 2720 880 0 1 {name=l230 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1040 0 0 {name=Mpd L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1010 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2680 1040 0 0 {name=l232 lab=o}
C {lab_pin.sym} 2720 1070 0 1 {name=l233 lab=dec}
C {lab_pin.sym} 2720 1040 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1200 0 0 {name=Mnd L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 1 {name=l235 lab=dec}
C {lab_pin.sym} 2680 1200 0 0 {name=l236 lab=o}
C {lab_pin.sym} 2720 1230 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 2720 1200 0 1 {name=l238 lab=vss}
