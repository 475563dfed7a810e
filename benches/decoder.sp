lahra decoder with a pulse-width pattern on vout
.param rest = 0.3
.param swing = 0.1
.param edge = 1.5u
.options gmin=1e-15

vdd vdd 0 {vdd}
vdec vdec 0 {vdd}
vlogic vlogic 0 {vlogic}

* pattern 1101, symbols of 50 us from 20 us
vrest rest 0 {rest}
vpattern drive rest pwl(0 0 20u 0 {20u+edge} {-swing} 60u {-swing} {60u+edge} 0
+ 70u 0 {70u+edge} {-swing} 110u {-swing} {110u+edge} 0
+ 120u 0 {120u+edge} {-swing} 130u {-swing} {130u+edge} 0
+ 170u 0 {170u+edge} {-swing} 210u {-swing} {210u+edge} 0)
venv env 0 pwl(0 0 20u 0 {20u+edge} 1 60u 1 {60u+edge} 0
+ 70u 0 {70u+edge} 1 110u 1 {110u+edge} 0
+ 120u 0 {120u+edge} 1 130u 1 {130u+edge} 0
+ 170u 0 {170u+edge} 1 210u 1 {210u+edge} 0)

* amplifier output impedance
rout drive vout 2meg
cout vout 0 0.2p

* bias held at a fixed vout-like level, trim output on a small load
xbias rest vbias vcm vfb start vdd 0 lahra_fbbias
cfb vfb 0 0.1p

xdut vout vbias clk_lv data_lv vdec 0 lahra_decoder
xclk clk_lv rx_clk vdd vlogic 0 lahra_lshift
xdata data_lv rx_data vdd vlogic 0 lahra_lshift
xflop rx_clk rx_data 0 0 vlogic vlogic q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* rest level at the replica's trip, where the servo holds vout: coarse, then fine
let rest_v = -1
dc vrest 0 0.7 10m
let half = v(vdd)[0]/2
meas dc rest_v when v(xbias.vr)=$&half
if rest_v < 0
  echo "decoder: replica trip not found"
  quit 1
end
let low = rest_v - 10m
let high = rest_v + 10m
dc vrest $&low $&high 0.5m
let half = v(vdd)[0]/2
let rest_v = -1
meas dc rest_v when v(xbias.vr)=$&half
if rest_v < 0
  echo "decoder: replica trip lost in the fine sweep"
  quit 1
end
let rest_mv = rest_v*1e3
echo "rest_mv = $&rest_mv"
alterparam rest = $&rest_v
reset

save vdd env vout vdec#branch xdut.cmp xdut.rc clk_lv data_lv rx_clk rx_data
tran 20n 235u 0 50n
set wr_singlescale
set wr_vecnames
wrdata decoder.dat v(env) v(xdut.cmp) v(clk_lv) v(data_lv) v(rx_clk) v(rx_data)

let half = v(vdd)[0]/2

* idle current before the first pulse
meas tran idle_avg avg vdec#branch from=5u to=18u
let idle_na = -idle_avg*1e9
echo "idle_na = $&idle_na"

* reset residual 3 us after each pulse end
let worst = 0
let edge_number = 1
while edge_number <= 4
  let pulse_end = -1
  meas tran pulse_end when v(clk_lv)=$&half rise=$&edge_number
  if pulse_end < 0
    echo "decoder: clk_lv rise $&edge_number missing"
    quit 1
  end
  let probe_time = pulse_end + 3u
  meas tran residual find v(xdut.rc) at=$&probe_time
  if residual > worst
    let worst = residual
  end
  let edge_number = edge_number + 1
end
let residual_max_mv = worst*1e3
echo "residual_max_mv = $&residual_max_mv"

* data_lv must not move before the next pulse has started
let margin = 1
let edge_number = 1
while edge_number <= 3
  let next_number = edge_number + 1
  let pulse_end = -1
  let next_start = -1
  let data_move = -1
  meas tran pulse_end when v(clk_lv)=$&half rise=$&edge_number
  meas tran next_start when v(clk_lv)=$&half fall=$&next_number
  meas tran data_move when v(data_lv)=$&half td=$&pulse_end cross=1
  if next_start < 0 or data_move < 0
    echo "decoder: no clk_lv fall or data_lv change after clk_lv rise $&edge_number"
    quit 1
  end
  if data_move - next_start < margin
    let margin = data_move - next_start
  end
  let edge_number = edge_number + 1
end
let hold_past_start_us = margin*1e6
echo "hold_past_start_us = $&hold_past_start_us"
.endc
.end
