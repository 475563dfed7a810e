v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=rx_clk}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=rx_data}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vlogic}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {lahra_detector.sym} 0 0 0 0 {name=xdet}
C {lab_pin.sym} -60 0 0 0 {name=l_xdet_0 lab=rfin}
C {lab_pin.sym} -60 20 0 0 {name=l_xdet_1 lab=op}
C {lab_pin.sym} -60 40 0 0 {name=l_xdet_2 lab=on}
C {lab_pin.sym} -60 60 0 0 {name=l_xdet_3 lab=vbias}
C {lab_pin.sym} -60 80 0 0 {name=l_xdet_4 lab=start}
C {lab_pin.sym} -60 100 0 0 {name=l_xdet_5 lab=vdd}
C {lab_pin.sym} -60 120 0 0 {name=l_xdet_6 lab=vss}
C {lahra_bbamp.sym} 300 0 0 0 {name=xamp}
C {lab_pin.sym} 240 0 0 0 {name=l_xamp_0 lab=op}
C {lab_pin.sym} 240 20 0 0 {name=l_xamp_1 lab=on}
C {lab_pin.sym} 240 40 0 0 {name=l_xamp_2 lab=vbias}
C {lab_pin.sym} 240 60 0 0 {name=l_xamp_3 lab=vcm}
C {lab_pin.sym} 240 80 0 0 {name=l_xamp_4 lab=start}
C {lab_pin.sym} 240 100 0 0 {name=l_xamp_5 lab=vout}
C {lab_pin.sym} 240 120 0 0 {name=l_xamp_6 lab=vfb}
C {lab_pin.sym} 240 140 0 0 {name=l_xamp_7 lab=vdd}
C {lab_pin.sym} 240 160 0 0 {name=l_xamp_8 lab=vss}
C {lahra_fbbias.sym} 600 0 0 0 {name=xbias}
C {lab_pin.sym} 540 0 0 0 {name=l_xbias_0 lab=vout}
C {lab_pin.sym} 540 20 0 0 {name=l_xbias_1 lab=vbias}
C {lab_pin.sym} 540 40 0 0 {name=l_xbias_2 lab=vcm}
C {lab_pin.sym} 540 60 0 0 {name=l_xbias_3 lab=vfb}
C {lab_pin.sym} 540 80 0 0 {name=l_xbias_4 lab=start}
C {lab_pin.sym} 540 100 0 0 {name=l_xbias_5 lab=vdd}
C {lab_pin.sym} 540 120 0 0 {name=l_xbias_6 lab=vss}
C {lahra_decoder.sym} 900 0 0 0 {name=xdec}
C {lab_pin.sym} 840 0 0 0 {name=l_xdec_0 lab=vout}
C {lab_pin.sym} 840 20 0 0 {name=l_xdec_1 lab=vbias}
C {lab_pin.sym} 840 40 0 0 {name=l_xdec_2 lab=clk_lv}
C {lab_pin.sym} 840 60 0 0 {name=l_xdec_3 lab=data_lv}
C {lab_pin.sym} 840 80 0 0 {name=l_xdec_4 lab=vdd}
C {lab_pin.sym} 840 100 0 0 {name=l_xdec_5 lab=vss}
C {lahra_lshift.sym} 1200 0 0 0 {name=xclk}
C {lab_pin.sym} 1140 0 0 0 {name=l_xclk_0 lab=clk_lv}
C {lab_pin.sym} 1140 20 0 0 {name=l_xclk_1 lab=rx_clk}
C {lab_pin.sym} 1140 40 0 0 {name=l_xclk_2 lab=vdd}
C {lab_pin.sym} 1140 60 0 0 {name=l_xclk_3 lab=vlogic}
C {lab_pin.sym} 1140 80 0 0 {name=l_xclk_4 lab=vss}
C {lahra_lshift.sym} 1200 200 0 0 {name=xdata}
C {lab_pin.sym} 1140 200 0 0 {name=l_xdata_0 lab=data_lv}
C {lab_pin.sym} 1140 220 0 0 {name=l_xdata_1 lab=rx_data}
C {lab_pin.sym} 1140 240 0 0 {name=l_xdata_2 lab=vdd}
C {lab_pin.sym} 1140 260 0 0 {name=l_xdata_3 lab=vlogic}
C {lab_pin.sym} 1140 280 0 0 {name=l_xdata_4 lab=vss}
C {capa.sym} 600 300 0 0 {name=cw_vout value=10f}
C {lab_pin.sym} 600 270 0 0 {name=l_cw1 lab=vout}
C {lab_pin.sym} 600 330 0 0 {name=l_cw2 lab=vss}
T {wire from the amplifier to the bias and the comparator} 640 300 0 0 0.2 0.2 {}
