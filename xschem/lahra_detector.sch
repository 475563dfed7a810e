v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=rfin}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=op}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=on}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=vss}
T {input tuning} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=C13 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {resonates with the series inductor at ff_hot, bottom plate on vss} -170 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -130 0 0 {name=l99 lab=rfin}
C {lab_pin.sym} -200 -70 0 0 {name=l100 lab=vss}
T {positive chain, pumps op up} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {large, bottom plate on rfin, so the mim corner moves rfin less} 30 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=xp1}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=rfin}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M1 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {longest model bin at the least width, for the highest zero-bias resistance at ff_hot} 30 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=xp1}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 150 0 0 0 {name=M2 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1} 180 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 -30 0 1 {name=l7 lab=xp1}
C {lab_pin.sym} 130 0 0 0 {name=l8 lab=xp1}
C {lab_pin.sym} 170 30 0 1 {name=l9 lab=yp1}
C {lab_pin.sym} 170 0 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {stage hold, rf ground well below one diode} 310 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 0 {name=l11 lab=yp1}
C {lab_pin.sym} 280 30 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {same as C1} 430 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -230 0 0 {name=l13 lab=xp2}
C {lab_pin.sym} 400 -170 0 0 {name=l14 lab=rfin}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=M3 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1} 430 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=yp1}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=yp1}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=xp2}
C {lab_pin.sym} 420 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 550 0 0 0 {name=M4 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1} 580 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 570 -30 0 1 {name=l19 lab=xp2}
C {lab_pin.sym} 530 0 0 0 {name=l20 lab=xp2}
C {lab_pin.sym} 570 30 0 1 {name=l21 lab=yp2}
C {lab_pin.sym} 570 0 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {same as C2} 710 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -30 0 0 {name=l23 lab=yp2}
C {lab_pin.sym} 680 30 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {same as C1} 830 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -230 0 0 {name=l25 lab=xp3}
C {lab_pin.sym} 800 -170 0 0 {name=l26 lab=rfin}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 0 0 0 {name=M5 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1} 830 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l27 lab=yp2}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=yp2}
C {lab_pin.sym} 820 30 0 1 {name=l29 lab=xp3}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 950 0 0 0 {name=M6 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1} 980 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 -30 0 1 {name=l31 lab=xp3}
C {lab_pin.sym} 930 0 0 0 {name=l32 lab=xp3}
C {lab_pin.sym} 970 30 0 1 {name=l33 lab=op}
C {lab_pin.sym} 970 0 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {output hold, beside the amplifier input} 1110 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -30 0 0 {name=l35 lab=op}
C {lab_pin.sym} 1080 30 0 0 {name=l36 lab=vss}
T {negative chain, pumps on down} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {same as C1} 30 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 0 {name=l37 lab=xn1}
C {lab_pin.sym} 0 530 0 0 {name=l38 lab=rfin}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 700 0 0 {name=M7 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1, reversed} 30 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 1 {name=l39 lab=xn1}
C {lab_pin.sym} -20 700 0 0 {name=l40 lab=xn1}
C {lab_pin.sym} 20 730 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 150 700 0 0 {name=M8 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1, reversed} 180 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 670 0 1 {name=l43 lab=yn1}
C {lab_pin.sym} 130 700 0 0 {name=l44 lab=yn1}
C {lab_pin.sym} 170 730 0 1 {name=l45 lab=xn1}
C {lab_pin.sym} 170 700 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 700 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {same as C2} 310 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 670 0 0 {name=l47 lab=yn1}
C {lab_pin.sym} 280 730 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {same as C1} 430 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 470 0 0 {name=l49 lab=xn2}
C {lab_pin.sym} 400 530 0 0 {name=l50 lab=rfin}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 700 0 0 {name=M9 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1, reversed} 430 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 670 0 1 {name=l51 lab=xn2}
C {lab_pin.sym} 380 700 0 0 {name=l52 lab=xn2}
C {lab_pin.sym} 420 730 0 1 {name=l53 lab=yn1}
C {lab_pin.sym} 420 700 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 550 700 0 0 {name=M10 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1, reversed} 580 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 570 670 0 1 {name=l55 lab=yn2}
C {lab_pin.sym} 530 700 0 0 {name=l56 lab=yn2}
C {lab_pin.sym} 570 730 0 1 {name=l57 lab=xn2}
C {lab_pin.sym} 570 700 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 700 0 0 {name=C10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {same as C2} 710 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 670 0 0 {name=l59 lab=yn2}
C {lab_pin.sym} 680 730 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=C11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {same as C1} 830 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 470 0 0 {name=l61 lab=xn3}
C {lab_pin.sym} 800 530 0 0 {name=l62 lab=rfin}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 700 0 0 {name=M11 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1, reversed} 830 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 670 0 1 {name=l63 lab=xn3}
C {lab_pin.sym} 780 700 0 0 {name=l64 lab=xn3}
C {lab_pin.sym} 820 730 0 1 {name=l65 lab=yn2}
C {lab_pin.sym} 820 700 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 950 700 0 0 {name=M12 L=0.9 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
T {matched to M1, reversed} 980 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 670 0 1 {name=l67 lab=on}
C {lab_pin.sym} 930 700 0 0 {name=l68 lab=on}
C {lab_pin.sym} 970 730 0 1 {name=l69 lab=xn3}
C {lab_pin.sym} 970 700 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 700 0 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {same as C6} 1110 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 670 0 0 {name=l71 lab=on}
C {lab_pin.sym} 1080 730 0 0 {name=l72 lab=vss}
T {estimated wire loads} 0 1000 0 0 0.3 0.3 {}
C {capa.sym} 0 1100 0 0 {name=cw_rfin value=149f}
T {bottom plates of the six coupling caps, 12% of 200 fF each, and 5 fF of rfin route} 30 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1070 0 0 {name=l73 lab=rfin}
C {lab_pin.sym} 0 1130 0 0 {name=l74 lab=vss}
T {3 fF of route to each amplifier input, 1 fF on each stage node} 150 1140 0 0 0.2 0.2 {}
C {capa.sym} 150 1100 0 0 {name=cw_op value=3f}
C {lab_pin.sym} 150 1070 0 0 {name=l75 lab=op}
C {lab_pin.sym} 150 1130 0 0 {name=l76 lab=vss}
C {capa.sym} 250 1100 0 0 {name=cw_on value=3f}
C {lab_pin.sym} 250 1070 0 0 {name=l77 lab=on}
C {lab_pin.sym} 250 1130 0 0 {name=l78 lab=vss}
C {capa.sym} 350 1100 0 0 {name=cw_xp1 value=1f}
C {lab_pin.sym} 350 1070 0 0 {name=l79 lab=xp1}
C {lab_pin.sym} 350 1130 0 0 {name=l80 lab=vss}
C {capa.sym} 450 1100 0 0 {name=cw_xp2 value=1f}
C {lab_pin.sym} 450 1070 0 0 {name=l81 lab=xp2}
C {lab_pin.sym} 450 1130 0 0 {name=l82 lab=vss}
C {capa.sym} 550 1100 0 0 {name=cw_xp3 value=1f}
C {lab_pin.sym} 550 1070 0 0 {name=l83 lab=xp3}
C {lab_pin.sym} 550 1130 0 0 {name=l84 lab=vss}
C {capa.sym} 650 1100 0 0 {name=cw_xn1 value=1f}
C {lab_pin.sym} 650 1070 0 0 {name=l85 lab=xn1}
C {lab_pin.sym} 650 1130 0 0 {name=l86 lab=vss}
C {capa.sym} 750 1100 0 0 {name=cw_xn2 value=1f}
C {lab_pin.sym} 750 1070 0 0 {name=l87 lab=xn2}
C {lab_pin.sym} 750 1130 0 0 {name=l88 lab=vss}
C {capa.sym} 850 1100 0 0 {name=cw_xn3 value=1f}
C {lab_pin.sym} 850 1070 0 0 {name=l89 lab=xn3}
C {lab_pin.sym} 850 1130 0 0 {name=l90 lab=vss}
C {capa.sym} 950 1100 0 0 {name=cw_yp1 value=1f}
C {lab_pin.sym} 950 1070 0 0 {name=l91 lab=yp1}
C {lab_pin.sym} 950 1130 0 0 {name=l92 lab=vss}
C {capa.sym} 1050 1100 0 0 {name=cw_yp2 value=1f}
C {lab_pin.sym} 1050 1070 0 0 {name=l93 lab=yp2}
C {lab_pin.sym} 1050 1130 0 0 {name=l94 lab=vss}
C {capa.sym} 1150 1100 0 0 {name=cw_yn1 value=1f}
C {lab_pin.sym} 1150 1070 0 0 {name=l95 lab=yn1}
C {lab_pin.sym} 1150 1130 0 0 {name=l96 lab=vss}
C {capa.sym} 1250 1100 0 0 {name=cw_yn2 value=1f}
C {lab_pin.sym} 1250 1070 0 0 {name=l97 lab=yn2}
C {lab_pin.sym} 1250 1130 0 0 {name=l98 lab=vss}
