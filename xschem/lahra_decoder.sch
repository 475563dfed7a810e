v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 -690 0 0 {name=p6 lab=vbias}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=clk_lv}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=data_lv}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=vss}
T {comparator} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=Mlim L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {limit from the bias reference, 3.6 na at tt, as in the replica} 40 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l14 lab=vbias}
C {lab_pin.sym} 20 -120 0 1 {name=l15 lab=lim}
C {lab_pin.sym} 20 -150 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Minp L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as in the replica} 40 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=lim}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=vout}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=cmp}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=Minn L=0.5 W=14 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {4x the replica nmos: trips about 47 mv below it} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 1 {name=l21 lab=cmp}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=vout}
C {lab_pin.sym} 20 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l24 lab=vss}
C {capa.sym} 200 60 0 0 {name=cw_cmp value=1f}
C {lab_pin.sym} 200 30 0 0 {name=l27 lab=cmp}
C {lab_pin.sym} 200 90 0 0 {name=l28 lab=vss}
T {clock chain} 400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=Mp1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {weak for a low trip} 440 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l30 lab=cmp}
C {lab_pin.sym} 420 -120 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 420 -150 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mn1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {strong for a low trip} 440 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=cmp}
C {lab_pin.sym} 420 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -150 0 0 {name=Mp2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {off at rest, long for leakage} 690 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -180 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 630 -150 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 670 -120 0 1 {name=l39 lab=n2}
C {lab_pin.sym} 670 -150 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 0 0 0 {name=Mn2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {l=0.5, shorter lvt nfets reach 0.73 V vth at fs_cold} 690 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -30 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 630 0 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 670 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=Mp3 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drives the shifter input} 940 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -180 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l46 lab=n2}
C {lab_pin.sym} 920 -120 0 1 {name=l47 lab=clk_lv}
C {lab_pin.sym} 920 -150 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=Mn3 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {l=0.5 as Mn2} 940 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=clk_lv}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=n2}
C {lab_pin.sym} 920 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -150 0 0 {name=Mp6 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {switch driver, kept off the clock node} 1190 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 -180 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1130 -150 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 1170 -120 0 1 {name=l55 lab=sw}
C {lab_pin.sym} 1170 -150 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 0 0 0 {name=Mn6 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {turns the charging switch on at the pulse start} 1190 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 -30 0 1 {name=l57 lab=sw}
C {lab_pin.sym} 1130 0 0 0 {name=l58 lab=n2}
C {lab_pin.sym} 1170 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1170 0 0 1 {name=l60 lab=vss}
C {capa.sym} 1100 150 0 0 {name=cw_clk_lv value=2f}
C {lab_pin.sym} 1100 120 0 0 {name=l61 lab=clk_lv}
C {lab_pin.sym} 1100 180 0 0 {name=l62 lab=vss}
T {rc timer} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=Msw L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide for a small drop at sf_cold, long for leakage} 40 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=sw}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=chg}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=R1 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {ten series segments, 3.2 Mohm in all} 160 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 470 0 0 {name=l67 lab=chg}
C {lab_pin.sym} 200 530 0 0 {name=l68 lab=r1}
C {lab_pin.sym} 180 500 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=R2 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 280 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 470 0 0 {name=l70 lab=r1}
C {lab_pin.sym} 300 530 0 0 {name=l71 lab=r2}
C {lab_pin.sym} 280 500 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R3 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 380 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 470 0 0 {name=l73 lab=r2}
C {lab_pin.sym} 400 530 0 0 {name=l74 lab=r3}
C {lab_pin.sym} 380 500 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=R4 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 480 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 470 0 0 {name=l76 lab=r3}
C {lab_pin.sym} 500 530 0 0 {name=l77 lab=r4}
C {lab_pin.sym} 480 500 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=R5 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 580 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 470 0 0 {name=l79 lab=r4}
C {lab_pin.sym} 600 530 0 0 {name=l80 lab=r5}
C {lab_pin.sym} 580 500 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 500 0 0 {name=R6 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 680 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 470 0 0 {name=l82 lab=r5}
C {lab_pin.sym} 700 530 0 0 {name=l83 lab=r6}
C {lab_pin.sym} 680 500 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=R7 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 780 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 470 0 0 {name=l85 lab=r6}
C {lab_pin.sym} 800 530 0 0 {name=l86 lab=r7}
C {lab_pin.sym} 780 500 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=R8 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 880 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 470 0 0 {name=l88 lab=r7}
C {lab_pin.sym} 900 530 0 0 {name=l89 lab=r8}
C {lab_pin.sym} 880 500 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=R9 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 980 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 470 0 0 {name=l91 lab=r8}
C {lab_pin.sym} 1000 530 0 0 {name=l92 lab=r9}
C {lab_pin.sym} 980 500 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 500 0 0 {name=R10 W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1080 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 470 0 0 {name=l94 lab=r9}
C {lab_pin.sym} 1100 530 0 0 {name=l95 lab=rc}
C {lab_pin.sym} 1080 500 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {four plates of 2.45 pF, bottom plate on vss} 1260 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 470 0 0 {name=l97 lab=rc}
C {lab_pin.sym} 1300 530 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {as C1} 1380 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 470 0 0 {name=l99 lab=rc}
C {lab_pin.sym} 1400 530 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=C3 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {as C1} 1480 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 470 0 0 {name=l101 lab=rc}
C {lab_pin.sym} 1500 530 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=C4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {as C1} 1580 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 470 0 0 {name=l103 lab=rc}
C {lab_pin.sym} 1600 530 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=Mrst L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {reset, weak so that data outlasts the clock edge by 0.2 us at ff_hot} 1840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 470 0 1 {name=l105 lab=rc}
C {lab_pin.sym} 1780 500 0 0 {name=l106 lab=sw}
C {lab_pin.sym} 1820 530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l108 lab=vss}
C {capa.sym} 1700 650 0 0 {name=cw_rc value=20f}
C {lab_pin.sym} 1700 620 0 0 {name=l109 lab=rc}
C {lab_pin.sym} 1700 680 0 0 {name=l110 lab=vss}
T {data buffer} 2100 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 400 0 0 {name=Mp4 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {long, a short pair trips at 0.7 vdd} 2140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 370 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l112 lab=rc}
C {lab_pin.sym} 2120 430 0 1 {name=l113 lab=d1}
C {lab_pin.sym} 2120 400 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 550 0 0 {name=Mn4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {with Mp4 sets the decision level} 2140 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 520 0 1 {name=l115 lab=d1}
C {lab_pin.sym} 2080 550 0 0 {name=l116 lab=rc}
C {lab_pin.sym} 2120 580 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2120 550 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=Mp5 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {off at rest, long for leakage} 2440 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 370 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l120 lab=d1}
C {lab_pin.sym} 2420 430 0 1 {name=l121 lab=data_lv}
C {lab_pin.sym} 2420 400 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 550 0 0 {name=Mn5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {l=0.5 as Mn2} 2440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 520 0 1 {name=l123 lab=data_lv}
C {lab_pin.sym} 2380 550 0 0 {name=l124 lab=d1}
C {lab_pin.sym} 2420 580 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2420 550 0 1 {name=l126 lab=vss}
C {capa.sym} 2600 500 0 0 {name=cw_data_lv value=2f}
C {lab_pin.sym} 2600 470 0 0 {name=l127 lab=data_lv}
C {lab_pin.sym} 2600 530 0 0 {name=l128 lab=vss}
