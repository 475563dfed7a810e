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
T {16 times the replica nmos: trips 38 to 66 mv below it} 40 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l9 lab=cmp}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=vout}
C {lab_pin.sym} 20 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=vss}
C {capa.sym} 0 -240 0 0 {name=cw_cmp value=1f}
C {lab_pin.sym} 0 -270 0 0 {name=l13 lab=cmp}
C {lab_pin.sym} 0 -210 0 0 {name=l14 lab=vss}
T {clock chain} 400 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -720 0 0 {name=Mp1 L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {pull-up from the reference as Mlim, so the trip follows the nmos alone} 440 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -750 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 380 -720 0 0 {name=l16 lab=vbias}
C {lab_pin.sym} 420 -690 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 420 -720 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -560 0 0 {name=Mn1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {trips near mid-supply: the slow cmp fall at sf_cold ends the clock pulse in time} 440 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -590 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 380 -560 0 0 {name=l20 lab=cmp}
C {lab_pin.sym} 420 -530 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 420 -560 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=Mp2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {off at rest, long for leakage, wide for the rise at sf_cold} 440 -450 0 0 0.2 0.2 {}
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
T {charging switch driver, on at rest} 440 190 0 0 0.2 0.2 {}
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
C {capa.sym} 400 560 0 0 {name=cw_n2 value=2f}
C {lab_pin.sym} 400 530 0 0 {name=l47 lab=n2}
C {lab_pin.sym} 400 590 0 0 {name=l48 lab=vss}
C {capa.sym} 400 720 0 0 {name=cw_clk_lv value=2f}
C {lab_pin.sym} 400 690 0 0 {name=l49 lab=clk_lv}
C {lab_pin.sym} 400 750 0 0 {name=l50 lab=vss}
C {capa.sym} 400 880 0 0 {name=cw_sw value=2f}
C {lab_pin.sym} 400 850 0 0 {name=l51 lab=sw}
C {lab_pin.sym} 400 910 0 0 {name=l52 lab=vss}
T {rc timer} 800 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -720 0 0 {name=Msw L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {carries 3x the resistor current at sf_cold, long for leakage} 840 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -750 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 780 -720 0 0 {name=l54 lab=sw}
C {lab_pin.sym} 820 -690 0 1 {name=l55 lab=chg}
C {lab_pin.sym} 820 -720 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -560 0 0 {name=Mrst L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {reset: rc below 1 mv 3 us after clk_lv rises at every corner} 840 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -590 0 1 {name=l57 lab=rc}
C {lab_pin.sym} 780 -560 0 0 {name=l58 lab=rg}
C {lab_pin.sym} 820 -530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 -560 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
T {1.57 pf, bottom plate on vss} 780 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -430 0 0 {name=l61 lab=rc}
C {lab_pin.sym} 800 -370 0 0 {name=l62 lab=vss}
C {capa.sym} 800 -240 0 0 {name=cw_rc value=20f}
C {lab_pin.sym} 800 -270 0 0 {name=l63 lab=rc}
C {lab_pin.sym} 800 -210 0 0 {name=l64 lab=vss}
T {timing resistor} 1150 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1150 -720 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {32 segments of 0.5 mohm in the charging leg: tens of na, so Msw drops little at sf_cold} 1130 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -750 0 0 {name=l65 lab=chg}
C {lab_pin.sym} 1150 -690 0 0 {name=l66 lab=r1}
C {lab_pin.sym} 1130 -720 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 -560 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -590 0 0 {name=l68 lab=r1}
C {lab_pin.sym} 1150 -530 0 0 {name=l69 lab=r2}
C {lab_pin.sym} 1130 -560 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 -400 0 0 {name=R3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -430 0 0 {name=l71 lab=r2}
C {lab_pin.sym} 1150 -370 0 0 {name=l72 lab=r3}
C {lab_pin.sym} 1130 -400 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 -240 0 0 {name=R4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -270 0 0 {name=l74 lab=r3}
C {lab_pin.sym} 1150 -210 0 0 {name=l75 lab=r4}
C {lab_pin.sym} 1130 -240 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 -80 0 0 {name=R5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -110 0 0 {name=l77 lab=r4}
C {lab_pin.sym} 1150 -50 0 0 {name=l78 lab=r5}
C {lab_pin.sym} 1130 -80 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 80 0 0 {name=R6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 50 0 0 {name=l80 lab=r5}
C {lab_pin.sym} 1150 110 0 0 {name=l81 lab=r6}
C {lab_pin.sym} 1130 80 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 240 0 0 {name=R7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 210 0 0 {name=l83 lab=r6}
C {lab_pin.sym} 1150 270 0 0 {name=l84 lab=r7}
C {lab_pin.sym} 1130 240 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 400 0 0 {name=R8 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 370 0 0 {name=l86 lab=r7}
C {lab_pin.sym} 1150 430 0 0 {name=l87 lab=r8}
C {lab_pin.sym} 1130 400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 560 0 0 {name=R9 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 530 0 0 {name=l89 lab=r8}
C {lab_pin.sym} 1150 590 0 0 {name=l90 lab=r9}
C {lab_pin.sym} 1130 560 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 720 0 0 {name=R10 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 690 0 0 {name=l92 lab=r9}
C {lab_pin.sym} 1150 750 0 0 {name=l93 lab=r10}
C {lab_pin.sym} 1130 720 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 880 0 0 {name=R11 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1130 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 850 0 0 {name=l95 lab=r10}
C {lab_pin.sym} 1150 910 0 0 {name=l96 lab=r11}
C {lab_pin.sym} 1130 880 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 -720 0 0 {name=R12 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 -750 0 0 {name=l98 lab=r11}
C {lab_pin.sym} 1350 -690 0 0 {name=l99 lab=r12}
C {lab_pin.sym} 1330 -720 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 -560 0 0 {name=R13 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 -590 0 0 {name=l101 lab=r12}
C {lab_pin.sym} 1350 -530 0 0 {name=l102 lab=r13}
C {lab_pin.sym} 1330 -560 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 -400 0 0 {name=R14 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 -430 0 0 {name=l104 lab=r13}
C {lab_pin.sym} 1350 -370 0 0 {name=l105 lab=r14}
C {lab_pin.sym} 1330 -400 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 -240 0 0 {name=R15 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 -270 0 0 {name=l107 lab=r14}
C {lab_pin.sym} 1350 -210 0 0 {name=l108 lab=r15}
C {lab_pin.sym} 1330 -240 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 -80 0 0 {name=R16 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 -110 0 0 {name=l110 lab=r15}
C {lab_pin.sym} 1350 -50 0 0 {name=l111 lab=r16}
C {lab_pin.sym} 1330 -80 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 80 0 0 {name=R17 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 50 0 0 {name=l113 lab=r16}
C {lab_pin.sym} 1350 110 0 0 {name=l114 lab=r17}
C {lab_pin.sym} 1330 80 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 240 0 0 {name=R18 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 210 0 0 {name=l116 lab=r17}
C {lab_pin.sym} 1350 270 0 0 {name=l117 lab=r18}
C {lab_pin.sym} 1330 240 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 400 0 0 {name=R19 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 370 0 0 {name=l119 lab=r18}
C {lab_pin.sym} 1350 430 0 0 {name=l120 lab=r19}
C {lab_pin.sym} 1330 400 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 560 0 0 {name=R20 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 530 0 0 {name=l122 lab=r19}
C {lab_pin.sym} 1350 590 0 0 {name=l123 lab=r20}
C {lab_pin.sym} 1330 560 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 720 0 0 {name=R21 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 690 0 0 {name=l125 lab=r20}
C {lab_pin.sym} 1350 750 0 0 {name=l126 lab=r21}
C {lab_pin.sym} 1330 720 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 880 0 0 {name=R22 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1330 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 850 0 0 {name=l128 lab=r21}
C {lab_pin.sym} 1350 910 0 0 {name=l129 lab=r22}
C {lab_pin.sym} 1330 880 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 -720 0 0 {name=R23 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 -750 0 0 {name=l131 lab=r22}
C {lab_pin.sym} 1550 -690 0 0 {name=l132 lab=r23}
C {lab_pin.sym} 1530 -720 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 -560 0 0 {name=R24 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 -590 0 0 {name=l134 lab=r23}
C {lab_pin.sym} 1550 -530 0 0 {name=l135 lab=r24}
C {lab_pin.sym} 1530 -560 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 -400 0 0 {name=R25 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 -430 0 0 {name=l137 lab=r24}
C {lab_pin.sym} 1550 -370 0 0 {name=l138 lab=r25}
C {lab_pin.sym} 1530 -400 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 -240 0 0 {name=R26 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 -270 0 0 {name=l140 lab=r25}
C {lab_pin.sym} 1550 -210 0 0 {name=l141 lab=r26}
C {lab_pin.sym} 1530 -240 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 -80 0 0 {name=R27 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 -110 0 0 {name=l143 lab=r26}
C {lab_pin.sym} 1550 -50 0 0 {name=l144 lab=r27}
C {lab_pin.sym} 1530 -80 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 80 0 0 {name=R28 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 50 0 0 {name=l146 lab=r27}
C {lab_pin.sym} 1550 110 0 0 {name=l147 lab=r28}
C {lab_pin.sym} 1530 80 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 240 0 0 {name=R29 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 210 0 0 {name=l149 lab=r28}
C {lab_pin.sym} 1550 270 0 0 {name=l150 lab=r29}
C {lab_pin.sym} 1530 240 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 400 0 0 {name=R30 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 370 0 0 {name=l152 lab=r29}
C {lab_pin.sym} 1550 430 0 0 {name=l153 lab=r30}
C {lab_pin.sym} 1530 400 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 560 0 0 {name=R31 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 530 0 0 {name=l155 lab=r30}
C {lab_pin.sym} 1550 590 0 0 {name=l156 lab=r31}
C {lab_pin.sym} 1530 560 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 720 0 0 {name=R32 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {as R1} 1530 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 690 0 0 {name=l158 lab=r31}
C {lab_pin.sym} 1550 750 0 0 {name=l159 lab=rc}
C {lab_pin.sym} 1530 720 0 0 {name=l160 lab=vss}
T {decision level} 1900 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -720 0 0 {name=Cr1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {rc side, four units, bottom plate on rc} 1880 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -750 0 0 {name=l161 lab=g}
C {lab_pin.sym} 1900 -690 0 0 {name=l162 lab=rc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -560 0 0 {name=Cr2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {as Cr1} 1880 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -590 0 0 {name=l163 lab=g}
C {lab_pin.sym} 1900 -530 0 0 {name=l164 lab=rc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -400 0 0 {name=Cr3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {as Cr1} 1880 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -430 0 0 {name=l165 lab=g}
C {lab_pin.sym} 1900 -370 0 0 {name=l166 lab=rc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -240 0 0 {name=Cr4 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {as Cr1} 1880 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -270 0 0 {name=l167 lab=g}
C {lab_pin.sym} 1900 -210 0 0 {name=l168 lab=rc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -80 0 0 {name=Cp1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {plate side, two units: the plate step puts the decision at vdd/2} 1880 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -110 0 0 {name=l169 lab=g}
C {lab_pin.sym} 1900 -50 0 0 {name=l170 lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 80 0 0 {name=Cp2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {as Cp1} 1880 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 50 0 0 {name=l171 lab=g}
C {lab_pin.sym} 1900 110 0 0 {name=l172 lab=plate}
C {capa.sym} 1900 240 0 0 {name=cw_g value=2f}
C {lab_pin.sym} 1900 210 0 0 {name=l173 lab=g}
C {lab_pin.sym} 1900 270 0 0 {name=l174 lab=vss}
C {capa.sym} 1900 400 0 0 {name=cw_plate value=2f}
C {lab_pin.sym} 1900 370 0 0 {name=l175 lab=plate}
C {lab_pin.sym} 1900 430 0 0 {name=l176 lab=vss}
T {decision stage} 2300 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -720 0 0 {name=Ma1 L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {stage current from the reference, as Mlim} 2340 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -750 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2280 -720 0 0 {name=l178 lab=vbias}
C {lab_pin.sym} 2320 -690 0 1 {name=l179 lab=d}
C {lab_pin.sym} 2320 -720 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -560 0 0 {name=Ma2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {input: its trip is stored on g between pulses} 2340 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -590 0 1 {name=l181 lab=d}
C {lab_pin.sym} 2280 -560 0 0 {name=l182 lab=g}
C {lab_pin.sym} 2320 -530 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2320 -560 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -400 0 0 {name=Ms1n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {auto-zero t-switch, long: little leakage into g} 2340 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -430 0 1 {name=l185 lab=m}
C {lab_pin.sym} 2280 -400 0 0 {name=l186 lab=az}
C {lab_pin.sym} 2320 -370 0 1 {name=l187 lab=g}
C {lab_pin.sym} 2320 -400 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -240 0 0 {name=Ms1p L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {reverse biased while off} 2340 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -270 0 1 {name=l189 lab=g}
C {lab_pin.sym} 2280 -240 0 0 {name=l190 lab=azb}
C {lab_pin.sym} 2320 -210 0 1 {name=l191 lab=m}
C {lab_pin.sym} 2320 -240 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -80 0 0 {name=Ms2n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {t-switch, d side} 2340 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -110 0 1 {name=l193 lab=d}
C {lab_pin.sym} 2280 -80 0 0 {name=l194 lab=az}
C {lab_pin.sym} 2320 -50 0 1 {name=l195 lab=m}
C {lab_pin.sym} 2320 -80 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 80 0 0 {name=Ms2p L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Ms2n} 2340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 50 0 1 {name=l197 lab=m}
C {lab_pin.sym} 2280 80 0 0 {name=l198 lab=azb}
C {lab_pin.sym} 2320 110 0 1 {name=l199 lab=d}
C {lab_pin.sym} 2320 80 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 240 0 0 {name=Ms3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {holds the middle at vss while open} 2340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 210 0 1 {name=l201 lab=m}
C {lab_pin.sym} 2280 240 0 0 {name=l202 lab=azb}
C {lab_pin.sym} 2320 270 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2320 240 0 1 {name=l204 lab=vss}
C {capa.sym} 2300 400 0 0 {name=cw_d value=1f}
C {lab_pin.sym} 2300 370 0 0 {name=l205 lab=d}
C {lab_pin.sym} 2300 430 0 0 {name=l206 lab=vss}
T {second stage} 2700 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -720 0 0 {name=Mb1 L=2 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {strong pull-up from the reference, off between pulses} 2740 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -750 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2680 -720 0 0 {name=l208 lab=vbias}
C {lab_pin.sym} 2720 -690 0 1 {name=l209 lab=e}
C {lab_pin.sym} 2720 -720 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -560 0 0 {name=Mb3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {enables the stage during the pulse} 2740 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -590 0 1 {name=l211 lab=e}
C {lab_pin.sym} 2680 -560 0 0 {name=l212 lab=rstbuf}
C {lab_pin.sym} 2720 -530 0 1 {name=l213 lab=dec}
C {lab_pin.sym} 2720 -560 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -400 0 0 {name=Mb2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {stronger than Ma2, so it trips below the stored level of d} 2740 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -430 0 1 {name=l215 lab=dec}
C {lab_pin.sym} 2680 -400 0 0 {name=l216 lab=d}
C {lab_pin.sym} 2720 -370 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 2720 -400 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -240 0 0 {name=Mb4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {clears dec before the auto-zero} 2740 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -270 0 1 {name=l219 lab=dec}
C {lab_pin.sym} 2680 -240 0 0 {name=l220 lab=rstbuf}
C {lab_pin.sym} 2720 -210 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 2720 -240 0 1 {name=l222 lab=vss}
C {capa.sym} 2700 -80 0 0 {name=cw_dec value=1f}
C {lab_pin.sym} 2700 -110 0 0 {name=l223 lab=dec}
C {lab_pin.sym} 2700 -50 0 0 {name=l224 lab=vss}
T {latch} 3100 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -720 0 0 {name=Mtn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {open while the pulse lasts} 3140 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 -750 0 1 {name=l225 lab=x}
C {lab_pin.sym} 3080 -720 0 0 {name=l226 lab=n2}
C {lab_pin.sym} 3120 -690 0 1 {name=l227 lab=dec}
C {lab_pin.sym} 3120 -720 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -560 0 0 {name=Mtp L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mtn} 3140 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 -590 0 1 {name=l229 lab=dec}
C {lab_pin.sym} 3080 -560 0 0 {name=l230 lab=clk_lv}
C {lab_pin.sym} 3120 -530 0 1 {name=l231 lab=x}
C {lab_pin.sym} 3120 -560 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -400 0 0 {name=Mpx L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, long for leakage} 3140 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 -430 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 3080 -400 0 0 {name=l234 lab=x}
C {lab_pin.sym} 3120 -370 0 1 {name=l235 lab=xb}
C {lab_pin.sym} 3120 -400 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -240 0 0 {name=Mnx L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, l=0.5 as Mn2} 3140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 -270 0 1 {name=l237 lab=xb}
C {lab_pin.sym} 3080 -240 0 0 {name=l238 lab=x}
C {lab_pin.sym} 3120 -210 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3120 -240 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -80 0 0 {name=Mkp1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {keeper, on once clk_lv rises} 3140 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 -110 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 3080 -80 0 0 {name=l242 lab=xb}
C {lab_pin.sym} 3120 -50 0 1 {name=l243 lab=k1}
C {lab_pin.sym} 3120 -80 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 80 0 0 {name=Mkp2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mkp1} 3140 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 50 0 1 {name=l245 lab=k1}
C {lab_pin.sym} 3080 80 0 0 {name=l246 lab=n2}
C {lab_pin.sym} 3120 110 0 1 {name=l247 lab=x}
C {lab_pin.sym} 3120 80 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 240 0 0 {name=Mkn1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as Mkp1} 3140 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 210 0 1 {name=l249 lab=x}
C {lab_pin.sym} 3080 240 0 0 {name=l250 lab=clk_lv}
C {lab_pin.sym} 3120 270 0 1 {name=l251 lab=k2}
C {lab_pin.sym} 3120 240 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 400 0 0 {name=Mkn2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as Mkp1} 3140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 370 0 1 {name=l253 lab=k2}
C {lab_pin.sym} 3080 400 0 0 {name=l254 lab=xb}
C {lab_pin.sym} 3120 430 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3120 400 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 560 0 0 {name=Mpo L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drives the shifter input, long for leakage} 3140 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 530 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 3080 560 0 0 {name=l258 lab=xb}
C {lab_pin.sym} 3120 590 0 1 {name=l259 lab=data_lv}
C {lab_pin.sym} 3120 560 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 720 0 0 {name=Mno L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {l=0.5 as Mn2} 3140 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 690 0 1 {name=l261 lab=data_lv}
C {lab_pin.sym} 3080 720 0 0 {name=l262 lab=xb}
C {lab_pin.sym} 3120 750 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3120 720 0 1 {name=l264 lab=vss}
C {capa.sym} 3100 880 0 0 {name=cw_data_lv value=2f}
C {lab_pin.sym} 3100 850 0 0 {name=l265 lab=data_lv}
C {lab_pin.sym} 3100 910 0 0 {name=l266 lab=vss}
T {reset} 3500 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -720 0 0 {name=Mdl L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {delay current, as Mlim} 3540 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -750 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 3480 -720 0 0 {name=l268 lab=vbias}
C {lab_pin.sym} 3520 -690 0 1 {name=l269 lab=dl}
C {lab_pin.sym} 3520 -720 0 1 {name=l270 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -560 0 0 {name=Mdp L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {slow rise: the reset waits for the latch} 3540 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -590 0 1 {name=l271 lab=dl}
C {lab_pin.sym} 3480 -560 0 0 {name=l272 lab=n2}
C {lab_pin.sym} 3520 -530 0 1 {name=l273 lab=y1}
C {lab_pin.sym} 3520 -560 0 1 {name=l274 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -400 0 0 {name=Mdn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {fast fall at the pulse start} 3540 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -430 0 1 {name=l275 lab=y1}
C {lab_pin.sym} 3480 -400 0 0 {name=l276 lab=n2}
C {lab_pin.sym} 3520 -370 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 3520 -400 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -240 0 0 {name=Mpy1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, long for leakage} 3540 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -270 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 3480 -240 0 0 {name=l280 lab=y1}
C {lab_pin.sym} 3520 -210 0 1 {name=l281 lab=y1b}
C {lab_pin.sym} 3520 -240 0 1 {name=l282 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -80 0 0 {name=Mny1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, l=0.5 as Mn2} 3540 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -110 0 1 {name=l283 lab=y1b}
C {lab_pin.sym} 3480 -80 0 0 {name=l284 lab=y1}
C {lab_pin.sym} 3520 -50 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 3520 -80 0 1 {name=l286 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 80 0 0 {name=Mrp1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {nor of n2 and its delayed copy} 3540 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 50 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 3480 80 0 0 {name=l288 lab=n2}
C {lab_pin.sym} 3520 110 0 1 {name=l289 lab=rm}
C {lab_pin.sym} 3520 80 0 1 {name=l290 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 240 0 0 {name=Mrp2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mrp1} 3540 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 210 0 1 {name=l291 lab=rm}
C {lab_pin.sym} 3480 240 0 0 {name=l292 lab=y1b}
C {lab_pin.sym} 3520 270 0 1 {name=l293 lab=rst}
C {lab_pin.sym} 3520 240 0 1 {name=l294 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 400 0 0 {name=Mrn1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ends the reset phase at the pulse start} 3540 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 370 0 1 {name=l295 lab=rst}
C {lab_pin.sym} 3480 400 0 0 {name=l296 lab=n2}
C {lab_pin.sym} 3520 430 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 3520 400 0 1 {name=l298 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 560 0 0 {name=Mrn2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as Mrn1} 3540 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 530 0 1 {name=l299 lab=rst}
C {lab_pin.sym} 3480 560 0 0 {name=l300 lab=y1b}
C {lab_pin.sym} 3520 590 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 3520 560 0 1 {name=l302 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 720 0 0 {name=Mprb L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, long for leakage} 3540 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 690 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 3480 720 0 0 {name=l304 lab=rst}
C {lab_pin.sym} 3520 750 0 1 {name=l305 lab=rstb}
C {lab_pin.sym} 3520 720 0 1 {name=l306 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 880 0 0 {name=Mnrb L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, l=0.5 as Mn2} 3540 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 850 0 1 {name=l307 lab=rstb}
C {lab_pin.sym} 3480 880 0 0 {name=l308 lab=rst}
C {lab_pin.sym} 3520 910 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 3520 880 0 1 {name=l310 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1040 0 0 {name=Mprs L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {on at rest} 3540 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1010 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 3480 1040 0 0 {name=l312 lab=rstb}
C {lab_pin.sym} 3520 1070 0 1 {name=l313 lab=rstbuf}
C {lab_pin.sym} 3520 1040 0 1 {name=l314 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 1200 0 0 {name=Mnrs L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as its pmos} 3540 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1170 0 1 {name=l315 lab=rstbuf}
C {lab_pin.sym} 3480 1200 0 0 {name=l316 lab=rstb}
C {lab_pin.sym} 3520 1230 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 3520 1200 0 1 {name=l318 lab=vss}
C {capa.sym} 3500 1360 0 0 {name=cw_rstbuf value=2f}
C {lab_pin.sym} 3500 1330 0 0 {name=l319 lab=rstbuf}
C {lab_pin.sym} 3500 1390 0 0 {name=l320 lab=vss}
T {reset gate} 3900 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -720 0 0 {name=Mgl L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {delay current, as Mlim} 3940 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 -750 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 3880 -720 0 0 {name=l322 lab=vbias}
C {lab_pin.sym} 3920 -690 0 1 {name=l323 lab=gl}
C {lab_pin.sym} 3920 -720 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -560 0 0 {name=Mgp L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {slow rise: rc is released well after the plate falls} 3940 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 -590 0 1 {name=l325 lab=gl}
C {lab_pin.sym} 3880 -560 0 0 {name=l326 lab=rstbuf}
C {lab_pin.sym} 3920 -530 0 1 {name=l327 lab=rga}
C {lab_pin.sym} 3920 -560 0 1 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 -400 0 0 {name=Mgn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {fast fall: the reset starts at once} 3940 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 -430 0 1 {name=l329 lab=rga}
C {lab_pin.sym} 3880 -400 0 0 {name=l330 lab=rstbuf}
C {lab_pin.sym} 3920 -370 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 3920 -400 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -240 0 0 {name=Mprg L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drives the reset gate} 3940 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 -270 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 3880 -240 0 0 {name=l334 lab=rga}
C {lab_pin.sym} 3920 -210 0 1 {name=l335 lab=rg}
C {lab_pin.sym} 3920 -240 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 -80 0 0 {name=Mnrg L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as its pmos} 3940 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 -110 0 1 {name=l337 lab=rg}
C {lab_pin.sym} 3880 -80 0 0 {name=l338 lab=rga}
C {lab_pin.sym} 3920 -50 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 3920 -80 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 80 0 0 {name=Mppl1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, long for leakage} 3940 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 50 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 3880 80 0 0 {name=l342 lab=rstbuf}
C {lab_pin.sym} 3920 110 0 1 {name=l343 lab=plb}
C {lab_pin.sym} 3920 80 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 240 0 0 {name=Mnpl1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, l=0.5 as Mn2} 3940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 210 0 1 {name=l345 lab=plb}
C {lab_pin.sym} 3880 240 0 0 {name=l346 lab=rstbuf}
C {lab_pin.sym} 3920 270 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 3920 240 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 400 0 0 {name=Mppl2 L=1 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {full-swing plate driver, on at rest} 3940 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 370 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 3880 400 0 0 {name=l350 lab=plb}
C {lab_pin.sym} 3920 430 0 1 {name=l351 lab=plate}
C {lab_pin.sym} 3920 400 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 560 0 0 {name=Mnpl2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {falls one stage after the switch opens} 3940 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 530 0 1 {name=l353 lab=plate}
C {lab_pin.sym} 3880 560 0 0 {name=l354 lab=plb}
C {lab_pin.sym} 3920 590 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 3920 560 0 1 {name=l356 lab=vss}
T {auto-zero} 4300 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -720 0 0 {name=Mel L=2 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {delay current, as Mlim} 4340 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 -750 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 4280 -720 0 0 {name=l358 lab=vbias}
C {lab_pin.sym} 4320 -690 0 1 {name=l359 lab=el}
C {lab_pin.sym} 4320 -720 0 1 {name=l360 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -560 0 0 {name=Mep L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {slow rise: the switch closes after rc is reset} 4340 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 -590 0 1 {name=l361 lab=el}
C {lab_pin.sym} 4280 -560 0 0 {name=l362 lab=rstb}
C {lab_pin.sym} 4320 -530 0 1 {name=l363 lab=y2}
C {lab_pin.sym} 4320 -560 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 -400 0 0 {name=Men L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {fast fall} 4340 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 -430 0 1 {name=l365 lab=y2}
C {lab_pin.sym} 4280 -400 0 0 {name=l366 lab=rstb}
C {lab_pin.sym} 4320 -370 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 4320 -400 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 -240 0 0 {name=Cy2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {sets the wait, about 1 us} 4280 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 4300 -270 0 0 {name=l369 lab=y2}
C {lab_pin.sym} 4300 -210 0 0 {name=l370 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -80 0 0 {name=Mpy2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, long for leakage} 4340 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 -110 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 4280 -80 0 0 {name=l372 lab=y2}
C {lab_pin.sym} 4320 -50 0 1 {name=l373 lab=y2b}
C {lab_pin.sym} 4320 -80 0 1 {name=l374 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 80 0 0 {name=Mny2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, l=0.5 as Mn2} 4340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 50 0 1 {name=l375 lab=y2b}
C {lab_pin.sym} 4280 80 0 0 {name=l376 lab=y2}
C {lab_pin.sym} 4320 110 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 4320 80 0 1 {name=l378 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 240 0 0 {name=Map1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {nor of n2 and the delayed reset} 4340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 210 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 4280 240 0 0 {name=l380 lab=n2}
C {lab_pin.sym} 4320 270 0 1 {name=l381 lab=am}
C {lab_pin.sym} 4320 240 0 1 {name=l382 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 400 0 0 {name=Map2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Map1} 4340 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 370 0 1 {name=l383 lab=am}
C {lab_pin.sym} 4280 400 0 0 {name=l384 lab=y2b}
C {lab_pin.sym} 4320 430 0 1 {name=l385 lab=az}
C {lab_pin.sym} 4320 400 0 1 {name=l386 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 560 0 0 {name=Man1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {opens the switch first at the pulse start} 4340 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 530 0 1 {name=l387 lab=az}
C {lab_pin.sym} 4280 560 0 0 {name=l388 lab=n2}
C {lab_pin.sym} 4320 590 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 4320 560 0 1 {name=l390 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 720 0 0 {name=Man2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as Man1} 4340 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 690 0 1 {name=l391 lab=az}
C {lab_pin.sym} 4280 720 0 0 {name=l392 lab=y2b}
C {lab_pin.sym} 4320 750 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 4320 720 0 1 {name=l394 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 880 0 0 {name=Mpazb L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, long for leakage} 4340 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 850 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 4280 880 0 0 {name=l396 lab=az}
C {lab_pin.sym} 4320 910 0 1 {name=l397 lab=azb}
C {lab_pin.sym} 4320 880 0 1 {name=l398 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 1040 0 0 {name=Mnazb L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, l=0.5 as Mn2} 4340 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 1010 0 1 {name=l399 lab=azb}
C {lab_pin.sym} 4280 1040 0 0 {name=l400 lab=az}
C {lab_pin.sym} 4320 1070 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 4320 1040 0 1 {name=l402 lab=vss}
