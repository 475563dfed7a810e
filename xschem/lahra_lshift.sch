v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vlogic}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=vss}
T {input inverter on vdd} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=Mpi L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {off while the clock idles high, long for leakage, wide to drive Mn2 at sf_cold} -160 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} -180 -70 0 1 {name=l3 lab=inb}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 50 0 0 {name=Mni L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {l=0.5, shorter lvt nfets are slow at fs_cold} -160 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 20 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -220 50 0 0 {name=l6 lab=in}
C {lab_pin.sym} -180 80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 50 0 1 {name=l8 lab=vss}
T {cross-coupled stage on vlogic} 200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=Mp1a L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {current limiter, gate at vss so its large gate is not switched, l=20 has no valid ss bin} 240 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -430 0 1 {name=l9 lab=vlogic}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vlogic}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=Mp1b L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cross-coupled, small gate} 240 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -280 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 180 -250 0 0 {name=l14 lab=b}
C {lab_pin.sym} 220 -220 0 1 {name=l15 lab=a}
C {lab_pin.sym} 220 -250 0 1 {name=l16 lab=vlogic}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=Mn1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {wide, beats the limiter by 2x at fs_cold} 240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -80 0 1 {name=l17 lab=a}
C {lab_pin.sym} 180 -50 0 0 {name=l18 lab=in}
C {lab_pin.sym} 220 -20 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -50 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mp2a L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to Mp1a} 640 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=vlogic}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 -370 0 1 {name=l23 lab=b1}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=vlogic}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=Mp2b L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to Mp1b} 640 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -280 0 1 {name=l25 lab=b1}
C {lab_pin.sym} 580 -250 0 0 {name=l26 lab=a}
C {lab_pin.sym} 620 -220 0 1 {name=l27 lab=b}
C {lab_pin.sym} 620 -250 0 1 {name=l28 lab=vlogic}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -50 0 0 {name=Mn2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matched to Mn1} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -80 0 1 {name=l29 lab=b}
C {lab_pin.sym} 580 -50 0 0 {name=l30 lab=inb}
C {lab_pin.sym} 620 -20 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -50 0 1 {name=l32 lab=vss}
T {output inverters on vlogic} 1000 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=Mp3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {small, squares up the slow rise of a} 1040 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -430 0 1 {name=l33 lab=vlogic}
C {lab_pin.sym} 980 -400 0 0 {name=l34 lab=a}
C {lab_pin.sym} 1020 -370 0 1 {name=l35 lab=c}
C {lab_pin.sym} 1020 -400 0 1 {name=l36 lab=vlogic}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=Mn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1040 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -280 0 1 {name=l37 lab=c}
C {lab_pin.sym} 980 -250 0 0 {name=l38 lab=a}
C {lab_pin.sym} 1020 -220 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -400 0 0 {name=Mp4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mp3} 1290 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 -430 0 1 {name=l41 lab=vlogic}
C {lab_pin.sym} 1230 -400 0 0 {name=l42 lab=c}
C {lab_pin.sym} 1270 -370 0 1 {name=l43 lab=d}
C {lab_pin.sym} 1270 -400 0 1 {name=l44 lab=vlogic}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -250 0 0 {name=Mn4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1290 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 -280 0 1 {name=l45 lab=d}
C {lab_pin.sym} 1230 -250 0 0 {name=l46 lab=c}
C {lab_pin.sym} 1270 -220 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1270 -250 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=Mp5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {edges under 1.5 ns into one hd input and its wiring} 1540 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -430 0 1 {name=l49 lab=vlogic}
C {lab_pin.sym} 1480 -400 0 0 {name=l50 lab=d}
C {lab_pin.sym} 1520 -370 0 1 {name=l51 lab=out}
C {lab_pin.sym} 1520 -400 0 1 {name=l52 lab=vlogic}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=Mn5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of Mp5} 1540 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -280 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1480 -250 0 0 {name=l54 lab=d}
C {lab_pin.sym} 1520 -220 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 -250 0 1 {name=l56 lab=vss}
C {capa.sym} 1700 -300 0 0 {name=cw_out value=5f}
C {lab_pin.sym} 1700 -330 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1700 -270 0 0 {name=l58 lab=vss}
