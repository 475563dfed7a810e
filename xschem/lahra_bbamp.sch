v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vbias}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=vout}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vfb}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M5 L=2 W=48 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tail: 6x the reference unit, 80 nA at tt} 240 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=vbias}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -150 0 0 {name=M1 L=2 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {pair: small input capacitance for a fast detector fall, well at vdd lifts the tail node} 140 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -180 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 80 -150 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 120 -120 0 1 {name=l7 lab=vout}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=M2 L=2 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matched to M1} 440 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -120 0 1 {name=l11 lab=vfb}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=0.5 W=42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {mirror diode at vfb: lvt and wide for a low vfb} 440 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=vfb}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=vfb}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M4 L=0.5 W=36 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {6/7 of the diode: untrimmed vout rests high} 140 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=l17 lab=vout}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=vfb}
C {lab_pin.sym} 120 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l20 lab=vss}
C {capa.sym} 600 -150 0 0 {name=cw_tail value=3f}
C {lab_pin.sym} 600 -180 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 600 -120 0 0 {name=l22 lab=vss}
C {capa.sym} 700 -150 0 0 {name=cw_vout value=5f}
C {lab_pin.sym} 700 -180 0 0 {name=l23 lab=vout}
C {lab_pin.sym} 700 -120 0 0 {name=l24 lab=vss}
C {capa.sym} 800 -150 0 0 {name=cw_vfb value=3f}
C {lab_pin.sym} 800 -180 0 0 {name=l25 lab=vfb}
C {lab_pin.sym} 800 -120 0 0 {name=l26 lab=vss}
