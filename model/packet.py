"""Threshold drift over a packet of ones: the servo's weak side charges C_B while vout is low."""

from model.receiver import ONE_PULSE_US, PACKET_BITS, SYMBOL_US

# about the detector's output at -48 dBm
PULSE_MV = 12.0
START_US = 10.0
RAMP_MV_PER_US = 0.1
RAMP_US = 400.0


def input_pwl(packet):
    """Differential input: a packet of one-symbols or none, then a slow ramp up from zero."""
    points = [(0.0, 0.0)]
    time_us = START_US
    if packet:
        for _ in range(PACKET_BITS):
            points += [(time_us, 0.0), (time_us + 0.1, PULSE_MV), (time_us + ONE_PULSE_US, PULSE_MV),
                       (time_us + ONE_PULSE_US + 0.1, 0.0)]
            time_us += SYMBOL_US
    ramp_start = time_us
    points += [(ramp_start, 0.0), (ramp_start + RAMP_US, RAMP_MV_PER_US * RAMP_US)]
    return ramp_start, points


def pwl(points, sign):
    return " ".join(f"{time_us:.3f}u {sign * millivolts / 2:.6g}m" for time_us, millivolts in points)


def drift_deck():
    blank_start, blank = input_pwl(packet=False)
    packet_start, packet = input_pwl(packet=True)
    return f"""\
vdd vdd 0 {{vdd}}
vinp inp 0 pwl({pwl(blank, 1)})
vinn inn 0 pwl({pwl(blank, -1)})
xamp inp inn vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder
vinp2 inp2 0 pwl({pwl(packet, 1)})
vinn2 inn2 0 pwl({pwl(packet, -1)})
xamp2 inp2 inn2 vbias2 vcm2 start2 vout2 vfb2 vdd 0 lahra_bbamp
xbias2 vout2 vbias2 vcm2 vfb2 start2 vdd 0 lahra_fbbias
xdec2 vout2 vbias2 clk2 data2 vdd 0 lahra_decoder
.options gmin=1e-15

.control
set num_threads=1
save inp inn inp2 inn2 xdec.cmp xdec2.cmp xbias.vcb xbias2.vcb vdd
tran 0.2u {packet_start + RAMP_US:.1f}u 0 0.2u
let half = v(vdd)[0]/2

* each copy: the threshold is the input at the comparator's first rise during its ramp
let fresh = -1
let late = -1
meas tran fresh when v(xdec.cmp)=$&half rise=1 from={blank_start:.1f}u
meas tran late when v(xdec2.cmp)=$&half rise=1 from={packet_start:.1f}u
if ( fresh < 0 ) or ( late < 0 )
  echo "packet: a comparator did not switch on its ramp"
  quit 1
end
meas tran fresh_p find v(inp) at=fresh
meas tran fresh_n find v(inn) at=fresh
meas tran late_p find v(inp2) at=late
meas tran late_n find v(inn2) at=late
let fresh_mv = (fresh_p - fresh_n)*1e3
let late_mv = (late_p - late_n)*1e3
echo "fresh_threshold_mv = $&fresh_mv"
echo "packet_threshold_mv = $&late_mv"
meas tran vcb_before find v(xbias2.vcb) at={START_US:.1f}u
meas tran vcb_after find v(xbias2.vcb) at={packet_start:.1f}u
let vcb_move_mv = (vcb_after - vcb_before)*1e3
echo "packet_vcb_move_mv = $&vcb_move_mv"
quit 0
.endc
.end
"""


def drift_mv_per_ms(figures):
    """Threshold drift at the input per ms of carrier over the packet."""
    carrier_ms = PACKET_BITS * ONE_PULSE_US * 1e-3
    return (figures["packet_threshold_mv"] - figures["fresh_threshold_mv"]) / carrier_ms
