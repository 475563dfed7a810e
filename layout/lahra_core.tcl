set outdir build/layout
file mkdir $outdir
snap internal
drc off

# device sizes: type, finger width, length, fingers; capacitors w l;
# resistors length and folds. Fingers follow the schematic, because the
# kit's models are binned by finger width.
array set size {
  chain    {nfet_03v3_nvt 0.42 0.9 4}
  dummy    {nfet_03v3_nvt 0.42 0.9 1}
  follower {nfet_03v3_nvt 0.42 0.9 1}
  M13 {pfet_01v8_lvt 0.95 8 1}
  M14 {nfet_01v8_lvt 1 4 1}
  M15 {nfet_01v8_lvt 0.99 4 5}
  M27 {pfet_01v8_lvt 0.42 1 1}
  M28 {nfet_01v8_lvt 0.42 1 1}
  M29 {pfet_01v8_lvt 0.42 20 1}
  M30 {nfet_01v8_lvt 0.5 0.5 20}
  M31 {nfet_01v8_lvt 0.42 1 1}
  M32 {pfet_01v8 0.42 1 1}
  M33 {pfet_01v8_lvt 0.42 1 1}
  M34 {pfet_01v8_lvt 1 0.5 20}
  M35 {nfet_01v8_lvt 0.42 20 1}
  M36 {nfet_01v8 0.42 1 1}
  element_up   {pfet_01v8_lvt 1 0.5 1}
  element_down {nfet_01v8_lvt 2 0.5 1}
  element_on   {nfet_01v8_lvt 0.42 0.5 1}
  element_onb  {pfet_01v8_lvt 0.42 0.5 1}
  fb_M1  {pfet_01v8_lvt 8 2 1}
  fb_M2  {pfet_01v8_lvt 8 2 1}
  fb_M3  {nfet_01v8_lvt 2 4 1}
  fb_M4  {nfet_01v8_lvt 8 4 1}
  fb_M5  {pfet_01v8 0.42 8 1}
  fb_M6  {nfet_01v8_lvt 1 1 1}
  fb_M7  {nfet_01v8_lvt 0.42 1 1}
  fb_M8  {pfet_01v8_lvt 0.8 8 1}
  fb_M9  {pfet_01v8_lvt 1 1 1}
  fb_M10 {nfet_01v8_lvt 0.875 0.5 1}
  fb_M11 {pfet_01v8_lvt 0.8 2 1}
  fb_M12 {pfet_01v8_lvt 0.42 4 1}
  fb_M13 {nfet_01v8_lvt 0.42 1 1}
  fb_M14 {nfet_01v8_lvt 0.42 20 1}
  fb_M15 {pfet_01v8_lvt 0.42 2 1}
  fb_M16 {nfet_01v8_lvt 8 2 1}
  fb_M17 {pfet_01v8_lvt 12 2 2}
  fb_M18 {nfet_03v3_nvt 0.6 0.9 1}
  fb_M19 {pfet_01v8_lvt 8 2 1}
  fb_M20 {nfet_01v8_lvt 2 4 1}
  fb_M21 {pfet_01v8_lvt 0.42 8 1}
  fb_M47 {pfet_01v8_lvt 0.42 16 1}
  fb_M48 {nfet_01v8 0.42 1 1}
  fb_M49 {pfet_01v8 0.42 1 1}
  fb_M50 {nfet_01v8 0.42 1 1}
  fb_M22 {pfet_01v8_lvt 0.42 1 1}
  fb_M23 {nfet_01v8_lvt 0.42 1 1}
  fb_M24 {pfet_01v8_lvt 0.42 1 1}
  fb_M25 {nfet_01v8_lvt 0.42 1 1}
  fb_M26 {pfet_01v8_lvt 1 4 1}
  fb_M27 {nfet_01v8_lvt 1 0.5 1}
  fb_M29 {pfet_01v8_lvt 6 2 1}
  fb_M30 {pfet_01v8_lvt 18 2 2}
  fb_M31 {pfet_01v8_lvt 3.2 2 1}
  fb_M32 {pfet_01v8_lvt 1 4 1}
  fb_M33 {nfet_01v8_lvt 0.42 1 1}
  fb_M34 {nfet_01v8_lvt 0.42 0.5 1}
  fb_M35 {nfet_01v8_lvt 2 4 1}
  fb_M36 {pfet_01v8_lvt 0.84 4 1}
  fb_M37 {nfet_01v8_lvt 0.42 4 1}
  fb_M38 {nfet_01v8_lvt 0.42 4 1}
  fb_M39 {pfet_01v8_lvt 0.42 4 1}
  fb_M40 {pfet_01v8_lvt 0.84 4 1}
  fb_M41 {pfet_01v8_lvt 1.68 1 1}
  fb_M42 {pfet_01v8_lvt 1.68 1 1}
  fb_M43 {nfet_01v8_lvt 0.42 1 1}
  fb_M44 {nfet_01v8_lvt 0.42 1 1}
  fb_M45 {pfet_01v8_lvt 0.42 2 1}
  fb_M46 {pfet_01v8_lvt 0.42 4 1}
  am_M1  {pfet_01v8_lvt 20 1 1}
  am_M2  {pfet_01v8_lvt 20 1 1}
  am_M3  {nfet_01v8_lvt 20 0.5 1}
  am_M4  {nfet_01v8_lvt 17.5 0.5 1}
  am_M5  {pfet_01v8_lvt 22 2 4}
  am_M6  {pfet_01v8_lvt 0.42 4 1}
  am_M7  {pfet_01v8_lvt 0.42 4 1}
  am_M8  {pfet_01v8_lvt 0.42 4 1}
  am_M9  {pfet_01v8_lvt 0.42 4 1}
  am_M10 {nfet_01v8_lvt 1 0.5 1}
  am_M11 {pfet_01v8_lvt 1 0.5 1}
  am_M12 {nfet_01v8_lvt 1 0.5 1}
  am_M13 {pfet_01v8_lvt 1 0.5 1}
  am_M14 {pfet_01v8_lvt 0.42 1 1}
  am_M15 {nfet_01v8_lvt 0.42 1 1}
  am_M16 {pfet_01v8_lvt 0.42 20 1}
  am_M17 {nfet_01v8_lvt 4 1 1}
  am_M18 {nfet_01v8_lvt 0.42 4 1}
  am_M19 {pfet_01v8_lvt 0.42 4 1}
  am_cin {30 30}
  fb_res   {942 24}
  fb_cb    {30 30}
  fb_timer {30 22}
  fb_kick  {4 4}
  pump     {8.7 8.7}
  coupling {10 10}
  hold     {5 5}
  tuning   {7 7}
  vg_cap   {10 10}
  vdet_cap {20 20}
}

# grid in microns
set pitch_col   14.0
set pitch_track 0.8

# drawing primitives, internal units of 5 nm

proc u {x} { return [expr {int(round($x * 200.0))}] }

set shapes {}
proc rect {layer x1 y1 x2 y2 {net ""}} {
  global shapes
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box values $x1 $y1 $x2 $y2
  paint $layer
  if {$net ne ""} { lappend shapes [list $layer $x1 $y1 $x2 $y2 $net] }
}

proc pad {layer x y half net} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] $net }

proc via1 {x y net} {
  pad metal1 $x $y 32 $net
  pad metal2 $x $y 32 $net
  pad via1 $x $y 26 ""
}

proc via2 {x y net} {
  pad metal2 $x $y 38 $net
  pad metal3 $x $y 40 $net
  pad via2 $x $y 28 ""
}

proc via3 {x y net} {
  pad metal3 $x $y 60 $net
  pad metal4 $x $y 44 $net
  pad via3 $x $y 32 ""
}

# channels: horizontal metal3 tracks, listed from the track nearest the
# origin row outwards; each track holds nets whose spans must not overlap
array set track {}
array set reach {}
proc channel {name y0 dir tracks} {
  global track pitch_track
  set i 0
  foreach nets $tracks {
    foreach net $nets {
      set track($name,$net) [expr {[u $y0] + $dir * $i * [u $pitch_track]}]
    }
    incr i
  }
}

# per-stage nets (g7, e7) share the track named without the number
proc track_y {chan net} {
  global track
  set base [regsub {[0-9]+$} $net ""]
  if {[info exists track($chan,$net)]} { return $track($chan,$net) }
  if {[info exists track($chan,$base)]} { return $track($chan,$base) }
  error "no track for $net in $chan"
}

proc reach_point {chan net x} {
  global reach
  lappend reach($chan,$net) $x
}

# a metal1 drop from a device terminal to its track, with the via stack
proc drop {x y chan net} {
  set ty [track_y $chan $net]
  rect metal1 [expr {$x-23}] $y [expr {$x+23}] $ty $net
  via1 $x $ty $net
  via2 $x $ty $net
  reach_point $chan $net $x
}

# a metal2 riser from a point that already has metal2 to a track
proc riser {x y chan net} {
  set ty [track_y $chan $net]
  rect metal2 [expr {$x-20}] $y [expr {$x+20}] $ty $net
  via2 $x $ty $net
  reach_point $chan $net $x
}

# devices

# anchor r puts the right edge at cx, anchor l the left edge; returns the left edge
proc mos {name kind cx cy flip {anchor c} {guard viagl}} {
  global size geom
  lassign $size($kind) type w l nf
  box values [u $cx] [u $cy] [u $cx] [u $cy]
  magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 \
      topc 1 botc 0 $guard 100
  select cell $name
  lassign [box values] x1 y1 x2 y2
  set hw [expr {($x2 - $x1) / 2}]
  set hh [expr {($y2 - $y1) / 2}]
  if {$anchor eq "r"} { set cx [expr {$cx - $hw / 200.0}] }
  if {$anchor eq "l"} { set cx [expr {$cx + $hw / 200.0}] }
  set x0 [expr {[u $cx] - $hw}]
  set y0 [expr {[u $cy] - $hh}]
  move to $x0 $y0
  if {$flip} { upsidedown }
  select clear

  # contact offsets of the generator's cells, in internal units
  set p [string match pfet* $type]
  set margin [expr {[string match *03v3* $type] ? 48 : 36}]
  set dcy [expr {$p ? -36 : -31}]
  set gap [expr {$p ? 41 : 32}]
  set wi [u $w]
  set sdtop [expr {$dcy + $wi / 2}]
  set sdbot [expr {$dcy - $wi / 2}]
  set pitch [u [expr {$l + 0.29}]]
  set s [expr {$flip ? -1 : 1}]
  set xc [u $cx]
  set yc [u $cy]
  set sd {}
  for {set k 0} {$k <= $nf} {incr k} {
    lappend sd [expr {$xc + int(round(($k - $nf / 2.0) * $pitch))}]
  }
  dict set geom($name) sd $sd
  dict set geom($name) sdy [expr {$yc + $s * $sdbot}]
  dict set geom($name) gy1 [expr {$yc + $s * ($sdtop + $gap)}]
  dict set geom($name) gy2 [expr {$yc + $s * ($sdtop + $gap + 46)}]
  if {$guard eq "viagl"} {
    dict set geom($name) bx [expr {$x0 + $margin + 17}]
  } else {
    dict set geom($name) bx [expr {$x0 + 2 * $hw - $margin - 17}]
  }
  dict set geom($name) by [expr {$yc - $s * ($hh - $margin - 22)}]
  dict set geom($name) s $s
  dict set geom($name) right [expr {($x0 + 2 * $hw) / 200.0}]
  return [expr {$x0 / 200.0}]
}

# terminals: gate, the two diffusion nets (even and odd strips), body
proc wire {name g a b body sdchan gchan {gdx 0}} {
  global geom
  set d $geom($name)
  set sd [dict get $d sd]
  set k 0
  foreach x $sd {
    drop $x [dict get $d sdy] $sdchan [expr {$k % 2 ? $b : $a}]
    incr k
  }
  set gy1 [dict get $d gy1]
  set gy2 [dict get $d gy2]
  rect metal1 [expr {[lindex $sd 0] + 23}] $gy1 [expr {[lindex $sd end] - 23}] $gy2 $g
  set gx [expr {([lindex $sd 0] + [lindex $sd end]) / 2 + [u $gdx]}]
  drop $gx $gy2 $gchan $g
  drop [dict get $d bx] [dict get $d by] $sdchan $body
}

# mim capacitor, mirrored so that both plates are reached on its left;
# only metal4 comes near the cap, because capm.11 keeps other metal3 1.34 um off
proc mim {name kind cx cy flip top bottom tchan bchan} {
  global size
  lassign $size($kind) w l
  box values [u $cx] [u $cy] [u $cx] [u $cy]
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
  select cell $name
  lassign [box values] x1 y1 x2 y2
  set hw [expr {($x2 - $x1) / 2}]
  set hh [expr {($y2 - $y1) / 2}]
  set x0 [expr {[u $cx] - $hw}]
  set y0 [expr {[u $cy] - $hh}]
  move to $x0 $y0
  sideways
  if {$flip} { upsidedown }
  select clear
  set s [expr {$flip ? -1 : 1}]
  set edge [expr {[u $cy] - $s * $hh}]
  set tap [expr {$edge - $s * 360}]
  foreach {x net chan inner} [list [expr {$x0 + 52}] $bottom $bchan 100 [expr {$x0 + 432}] $top $tchan 140] {
    rect metal4 [expr {$x - 48}] [expr {$edge + $s * $inner}] [expr {$x + 48}] $tap $net
    via3 $x $tap $net
    via2 $x $tap $net
    riser $x $tap $chan $net
  }
}

# vertical metal2 through several channels, with a via at each own track
proc spine {net x chans} {
  set ys {}
  foreach c $chans { lappend ys [track_y $c $net] }
  set ys [lsort -integer $ys]
  rect metal2 [expr {$x-20}] [lindex $ys 0] [expr {$x+20}] [lindex $ys end] $net
  foreach c $chans {
    via2 $x [track_y $c $net] $net
    reach_point $c $net $x
  }
  return [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]
}

# tracks over every span of reached points
proc buses {} {
  global reach
  foreach key [lsort [array names reach]] {
    lassign [split $key ,] chan net
    set xs [lsort -integer $reach($key)]
    set y [track_y $chan $net]
    rect metal3 [expr {[lindex $xs 0] - 60}] [expr {$y - 40}] [expr {[lindex $xs end] + 60}] [expr {$y + 40}] $net
  }
}

# spines 0.8 um apart leftwards from x, then the tracks between their reach points
proc spines {x list} {
  upvar spine_x spine_x spine_y spine_y
  foreach {net chans} $list {
    set spine_y($net) [spine $net [u $x] $chans]
    set spine_x($net) [u $x]
    set x [expr {$x - 0.8}]
  }
  buses
}

# shorts and spacing between nets on the wiring layers
proc check_nets {} {
  global shapes
  array set space {metal1 28 metal2 28 metal3 60 metal4 60}
  set bad 0
  foreach layer {metal1 metal2 metal3 metal4} {
    set list {}
    foreach sh $shapes { if {[lindex $sh 0] eq $layer} { lappend list [lrange $sh 1 end] } }
    set list [lsort -integer -index 0 $list]
    set n [llength $list]
    set sp $space($layer)
    for {set i 0} {$i < $n} {incr i} {
      lassign [lindex $list $i] ax1 ay1 ax2 ay2 anet
      for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $list $j] bx1 by1 bx2 by2 bnet
        if {$bx1 >= $ax2 + $sp} break
        set near [expr {$by1 < $ay2 + $sp && $ay1 < $by2 + $sp && $bx1 < $ax2 + $sp && $ax1 < $bx2 + $sp}]
        if {$anet eq $bnet} {
          # same net: touching is fine, a gap under the spacing is a notch
          set touch [expr {$by1 <= $ay2 && $ay1 <= $by2 && $bx1 <= $ax2 && $ax1 <= $bx2}]
          set pads [expr {$ax2 - $ax1 < 100 && $bx2 - $bx1 < 100 && $ay2 - $ay1 < 100 && $by2 - $by1 < 100}]
          if {$near && !$touch && $pads && $layer ne "metal3"} {
            puts "notch $layer $anet at [expr {$bx1 / 200.0}] [expr {$by1 / 200.0}]"
            incr bad
          }
          continue
        }
        if {$near} {
          puts "conflict $layer $anet/$bnet at [expr {$bx1 / 200.0}] [expr {$by1 / 200.0}]"
          incr bad
        }
      }
    }
  }
  return $bad
}

proc new_cell {name} {
  global shapes reach track geom
  set shapes {}
  array unset reach
  array unset track
  array unset geom
  load $name
}

proc port_label {name x y layer index} {
  box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
  label $name c $layer
  port make $index
}

proc finish {cell} {
  global outdir
  set bad [check_nets]
  select top cell
  lassign [box values] x1 y1 x2 y2
  drc on
  drc style drc(full)
  drc check
  drc catchup
  set errors [drc list count total]
  puts "$cell: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um, drc $errors, net conflicts $bad"
  drc off
  if {$errors > 0 || $bad > 0} { error "$cell is not clean" }
  gds write [file join $outdir $cell.gds]
}

# a dummy native: diffusions and gate strapped to its own ring
proc dummy {name cx cy flip chan} {
  global geom
  mos $name dummy $cx $cy $flip c viagr
  set d $geom($name)
  set sd [dict get $d sd]
  rect metal1 [expr {[lindex $sd 0] - 23}] [dict get $d sdy] [expr {[dict get $d bx] + 23}] [dict get $d gy2]
  drop [dict get $d bx] [dict get $d by] $chan vss
}

# detector

proc detector {} {
  global pitch_col size
  new_cell lahra_detector

  # channels: centre, then gate and element channels on each side
  channel cc 2.4 -1 {{xp1 xp2 xp3 f1 f3 f5} {yp1 yp2 op vdd f2 f4} vss vdet {rfin f6} {yn1 yn2 on f8 f10} {xn1 xn2 xn3 f7 f9}}
  foreach {side s} {p 1 n -1} {
    set y1 [expr {$s * 6.3}]
    set y2 [expr {$s * 15.9}]
    if {$side eq "p"} {
      channel g1$side $y1 $s {vg {g rn} vss {e vdd} startb ctln vdet}
    } else {
      channel g1$side $y1 $s {vg {g rp} vss {e vdd} ctln ctlp}
    }
    channel g2$side $y2 $s {vg ctln start startb ctlp vbias}
  }

  set chain_y 4.2
  set element_y 13.4
  set pump_y 27.15
  set row2_edge 35.0

  # chains, mirrored about y = 0; column i holds stage i of both chains
  set pnodes {vdet xp1 yp1 xp2 yp2 xp3 op}
  set nnodes {vdet xn1 yn1 xn2 yn2 xn3 on}
  for {set i 1} {$i <= 6} {incr i} {
    set x [expr {($i - 1) * $pitch_col}]
    mos M$i chain $x $chain_y 0
    set g [expr {$i == 1 ? "vg" : "g$i"}]
    wire M$i $g [lindex $pnodes [expr {$i - 1}]] [lindex $pnodes $i] vss cc g1p -1.0
    set j [expr {$i + 6}]
    mos M$j chain $x -$chain_y 1
    wire M$j g$j [lindex $nnodes [expr {$i - 1}]] [lindex $nnodes $i] vss cc g1n -1.0
  }
  set last [expr {5 * $pitch_col}]
  dummy DP0 -5.5 $chain_y 0 cc
  dummy DP1 [expr {$last + 5.5}] $chain_y 0 cc
  dummy DN0 -5.5 -$chain_y 1 cc
  dummy DN1 [expr {$last + 5.5}] -$chain_y 1 cc

  # gate bias elements; the pmos pair shares one well on vg
  set pel {{} {37 38 39 40} {41 42 43 44} {45 46 47 48} {49 50 51 52} {53 54 55 56}}
  for {set i 2} {$i <= 6} {incr i} {
    set x [expr {($i - 1) * $pitch_col}]
    lassign [lindex $pel [expr {$i - 1}]] up down on onb
    element $x $element_y 0 M$up M$down M$on M$onb g$i e$i p
  }
  for {set i 1} {$i <= 6} {incr i} {
    set x [expr {($i - 1) * $pitch_col}]
    set k [expr {53 + 4 * $i}]
    element $x $element_y 1 M[expr {$k + 1}] M$k M[expr {$k + 2}] M[expr {$k + 3}] g[expr {$i + 6}] e[expr {$i + 6}] n
  }

  # pump capacitors over each gate, then coupling and hold capacitors
  set ppump {{} {C1 g2 xp1} {C2 g3 yp1} {C3 g4 xp2} {C4 g5 yp2} {C5 g6 xp3}}
  set npump {{C11 g7 xn1} {C12 g8 yn1} {C13 g9 xn2} {C14 g10 yn2} {C15 g11 xn3} {C16 on g12}}
  for {set i 1} {$i <= 6} {incr i} {
    set x [expr {($i - 1) * $pitch_col}]
    foreach {list s side} [list $ppump 1 p $npump -1 n] {
      set c [lindex $list [expr {$i - 1}]]
      if {$c eq ""} continue
      lassign $c name top bottom
      mim $name pump [expr {$x - 0.5}] [expr {$s * $pump_y}] [expr {$s < 0}] $top $bottom [chan_of $top $side] [chan_of $bottom $side]
    }
  }
  set prow2 {{C6 coupling xp1 rfin} {C9 hold yp1 vss} {C7 coupling xp2 rfin} {C10 hold yp2 vss} {C8 coupling xp3 rfin}}
  set nrow2 {{C17 coupling xn1 rfin} {C20 hold yn1 vss} {C18 coupling xn2 rfin} {C21 hold yn2 vss} {C19 coupling xn3 rfin} {C22 tuning rfin vss}}
  foreach {list s} [list $prow2 1 $nrow2 -1] {
    set i 1
    foreach c $list {
      lassign $c name kind top bottom
      set x [expr {($i - 1) * $pitch_col}]
      # every row-two capacitor puts its left edge at the same place in its column
      set w [lindex $size($kind) 0]
      set hw [expr {($w * 200 + 372) / 400.0}]
      set hh [expr {($w * 200 + 80) / 400.0}]
      set cx [expr {$x - 6.93 + $hw}]
      mim $name $kind $cx [expr {$s * ($row2_edge + $hh)}] [expr {$s < 0}] $top $bottom cc cc
      incr i
    }
  }

  # reference follower, six natives on the positive side and five on the negative
  set f {vdd f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vdet}
  for {set k 0} {$k < 6} {incr k} {
    set name M[expr {16 + $k}]
    mos $name follower [expr {-30.1 + 3.7 * $k}] $chain_y 0
    wire $name vg [lindex $f $k] [lindex $f [expr {$k + 1}]] vss cc g1p
  }
  for {set k 0} {$k < 5} {incr k} {
    set name M[expr {22 + $k}]
    mos $name follower [expr {-11.6 - 3.7 * $k}] -$chain_y 1
    wire $name vg [lindex $f [expr {$k + 7}]] [lindex $f [expr {$k + 6}]] vss cc g1n
  }

  # reference and bias element control, placed leftwards from the chains
  set y $element_y
  set x -10.0
  foreach {name gap g a b body} {
    M30 0   ctln ctln rn   vss
    M15 0.6 vg   vss  vdet vss
    M14 0.6 vg   vg   vss  vss
    M31 0.6 startb rn vg   vss
    M28 0.6 start startb vss vss
    M32 1.0 startb ctln vdd vdd
    M27 0   start startb vdd vdd
    M13 0   vbias vg  vdd  vdd
  } {
    set x [mos $name $name [expr {$x - $gap}] $y 0 r]
    wire $name $g $a $b $body g1p g2p
  }
  set x -10.0
  foreach {name gap g a b body} {
    M35 0   vg   ctlp vss  vss
    M36 0.6 start ctlp vss vss
    M29 1.0 vbias ctln vdd vdd
    M34 1.5 ctlp ctlp rp   vg
    M33 0   start rp  vg   vg
  } {
    set x [mos $name $name [expr {$x - $gap}] -$y 1 r]
    wire $name $g $a $b $body g1n g2n
  }
  mim C24 vdet_cap -22.0 [expr {22.6 + 10.2}] 0 vdet vss g1p g1p
  mim C23 vg_cap -20.0 -[expr {22.6 + 5.2}] 1 vg vss g2n g1n

  # spine joining both sides
  set x -85.0
  spines $x {
    vg     {g2p g1p g1n g2n}
    vss    {g1p cc g1n}
    vdd    {g1p cc g1n}
    start  {g2p g2n}
    startb {g1p g2p g2n}
    ctln   {g1p g2p g1n g2n}
    ctlp   {g2p g1n g2n}
    vbias  {g2p g2n}
    vdet   {cc g1p}
  }

  global reach
  set i 1
  foreach net {rfin op on} {
    port_label $net [lindex [lsort -integer $reach(cc,$net)] 0] [track_y cc $net] metal3 $i
    incr i
  }
  foreach net {vbias start vdd vss} {
    port_label $net $spine_x($net) 0 metal2 $i
    incr i
  }

  # inner nets that benches probe, so that they keep their names in any extraction
  foreach {net chan} {vg g1p vdet cc} {
    set y [track_y $chan $net]
    box values [expr {$spine_x($net) - 20}] [expr {$y - 20}] [expr {$spine_x($net) + 20}] [expr {$y + 20}]
    label $net c metal3
  }
  finish lahra_detector
}

# the channel where a capacitor terminal lands
proc chan_of {net side} {
  if {[string match g* $net]} { return g1$side }
  return cc
}

# one gate bias element: two pmos on vg and two nmos
proc element {x y flip up down on onb gate mid side} {
  global geom
  set s [expr {$flip ? -1 : 1}]
  mos $down element_down [expr {$x - 2.0}] [expr {$s * $y}] $flip
  mos $on element_on [expr {$x + 0.6}] [expr {$s * $y}] $flip
  mos $up element_up [expr {$x + 3.4}] [expr {$s * $y}] $flip
  mos $onb element_onb [expr {$x + 5.86}] [expr {$s * $y}] $flip
  if {$side eq "p"} {
    wire $down ctln $mid $gate vss g1p g2p
    wire $on start vg $mid vss g1p g2p
    wire $up ctlp $mid vg vg g1p g2p
    wire $onb startb $mid vg vg g1p g2p
  } else {
    wire $down ctln vg $mid vss g1n g2n
    wire $on start vg $mid vss g1n g2n
    wire $up ctlp $gate $mid vg g1n g2n
    wire $onb startb $mid vg vg g1n g2n
  }
}

# feedback bias

# a folded high-resistance poly resistor; both ends lie on the side facing chan
proc poly_res {name kind cx cy flip a b chan} {
  global size
  lassign $size($kind) length folds
  box values [u $cx] [u $cy] [u $cx] [u $cy]
  magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l [expr {$length / double($folds)}] \
      nx $folds snake 1 guard 1 viagl 100
  select cell $name
  lassign [box values] x1 y1 x2 y2
  set hw [expr {($x2 - $x1) / 2}]
  set hh [expr {($y2 - $y1) / 2}]
  set x0 [expr {[u $cx] - $hw}]
  move to $x0 [expr {[u $cy] - $hh}]
  if {$flip} { upsidedown }
  select clear
  set s [expr {$flip ? -1 : 1}]
  set yc [u $cy]
  set near [expr {$yc - $s * ($hh - 36 - 130)}]
  set far [expr {$yc - $s * ($hh - 36 - 562)}]
  set mid [expr {($near + $far) / 2}]
  set offset [expr {($folds - 1) * 83}]
  foreach x [list [expr {[u $cx] - $offset}] [expr {[u $cx] + $offset}]] net [list $a $b] {
    rect metal1 [expr {$x - 35}] $near [expr {$x + 35}] $far $net
    rect viali [expr {$x - 17}] [expr {$mid - 60}] [expr {$x + 17}] [expr {$mid + 60}]
    drop $x $near $chan $net
  }
  drop [expr {$x0 + 53}] [expr {$yc - $s * ($hh - 58)}] $chan vss
}

proc fbbias {} {
  new_cell lahra_fbbias

  # vr (the replica's output, which switches the pump) on the tracks nearest the rows, its spine
  # first and its devices next to su's at the left: its wiring sets how long the strong side runs
  # past the trip after start (doc/failure-startup-overshoot.rst)
  channel a -5.5 -1 {vr vbias su vcm vh ta tb start bu lk cd vcb nw cb2 tr2 vfb nb rs vss td stw}
  channel r -62.0 -1 {r1 r2 r3 rs vss}
  channel b 5.5 1 {vr vout nb su tc ta tb start lk nw vcb vbias vdd tr vss vcm rl ps cu bs bu bv cs lm tr2 td stw}
  channel c 45.1 1 {td vr vbias ta tb vout vcm vss tc vdd vcb su}

  set x 0.0
  foreach {name gap g a b body} {
    M6  0   nb   su   vss  vss
    M7  0.6 su   vbias vss vss
    M10 0.6 vout vr   vss  vss
    M44 0.6 vr   bu   vss  vss
    M43 0.6 tb   bu   vss  vss
    M13 0.6 vr   vcb  cd   vss
    M38 0.6 lk   cd   vss  vss
    M37 0.6 lk   lk   vss  vss
    M3  1.2 nb   nb   vss  vss
    M4  0.6 nb   vbias rs  vss
    M20 0.6 nb   vcm  vh   vss
    M35 0.6 nb   vh   vss  vss
    M23 0.6 tc   ta   vss  vss
    M25 0.6 ta   tb   vss  vss
    M27 0.6 tb   start vss vss
    M14 0.6 nw   cd   vss  vss
    M16 0.6 nw   nw   vss  vss
    M33 0.6 nw   cb2  vss  vss
    M34 0.6 stw  cd   cb2  vss
    M50 1.5 td   stw  vss  vss
    M48 1.5 start td  vss  vss
    M18 1.2 vcb  tr2  vfb  vss
  } {
    set x [place_next $name fb_$name $x $gap 0 0 $g $a $b $body a b]
  }

  set x 0.0
  foreach {name gap g a b body} {
    M5  0   vss  su    vdd  vdd
    M45 1.5 vbias vr   ps   ps
    M9  1.5 vout vr    rl   vdd
    M8  0   vbias rl   vdd  vdd
    M46 0   tb   ps    vdd  vdd
    M41 0   vr   vcb   bv   vdd
    M39 0   vr   vcb   cs   vdd
    M12 0   vr   cs    cu   vdd
    M11 0   vbias cu   vdd  vdd
    M42 0   tb   bv    bu   vdd
    M32 0   tb   bs    vdd  vdd
    M1  0   vbias vbias vdd vdd
    M2  0   vbias nb   vdd  vdd
    M29 0   vbias tr   vdd  vdd
    M21 0   vbias tc   vdd  vdd
    M22 0   tc   ta    vdd  vdd
    M24 0   ta   tb    vdd  vdd
    M26 0   tb   start vdd  vdd
    M47 0   vbias td   vdd  vdd
    M49 1.5 td   stw   vdd  vdd
    M36 1.5 vdd  lm    vdd  vdd
    M40 0   vdd  lk    lm   vdd
    M15 0   vbias nw   vdd  vdd
    M17 0   vbias tr2  vdd  vdd
    M30 1.5 vbias vss  tr   tr
    M19 1.5 vcm  vcm   tr   vcm
    M31 1.5 vbias bu   bs   bs
  } {
    set x [place_next $name fb_$name $x $gap 35.3 0 $g $a $b $body b c]
  }

  # reference resistors below the nmos row, reached from their own channel
  set x 11.94
  foreach {name a b} {R1 r1 rs R2 r2 r1 R3 r3 r2 R4 vss r3} {
    poly_res $name fb_res $x -40.96 0 $a $b r
    set x [expr {$x + 23.0}]
  }

  # the timer and kick capacitors at the left, over the devices they load; C_B as 27 units in six columns
  set units {}
  for {set k 10} {$k <= 36} {incr k} { lappend units C$k }
  set pitch 34.0
  set edge 56.6
  set k 0
  foreach name $units {
    set column [expr {$k % 6}]
    set row [expr {$k / 6}]
    mim $name fb_cb [expr {($column + 1) * $pitch + 15.93}] [expr {$edge + $row * $pitch + 15.2}] 0 vcb vss c c
    incr k
  }
  mim C1 fb_kick 12.93 [expr {$edge + 2.2}] 0 vdd su c c
  mim C2 fb_timer 15.93 [expr {$edge + $pitch + 11.2}] 0 tc vss c c
  mim C3 fb_timer 15.93 [expr {$edge + 2 * $pitch + 11.2}] 0 tc vss c c
  mim C37 fb_timer 16.93 [expr {$edge + 3 * $pitch + 11.2}] 0 td vss c c

  set x -2.0
  spines $x {
    vr    {a b c}
    vbias {a b c}
    su    {a b c}
    vcm   {a b c}
    vss   {r a b c}
    rs    {r a}
    nb    {a b}
    ta    {a b c}
    tb    {a b c}
    start {a b}
    bu    {a b}
    lk    {a b}
    vcb   {a b c}
    nw    {a b}
    tr2   {a b}
    tc    {b c}
    vout  {b c}
    vdd   {b c}
    td    {a b c}
    stw   {a b}
  }

  global reach
  set i 1
  foreach net {vout vbias vcm vfb start vdd vss} {
    if {[info exists spine_x($net)]} {
      port_label $net $spine_x($net) $spine_y($net) metal2 $i
    } else {
      port_label $net [lindex [lsort -integer $reach(a,$net)] 0] [track_y a $net] metal3 $i
    }
    incr i
  }
  finish lahra_fbbias
}

# place a device with its left edge gap um right of x, wire it, return its right edge
proc place_next {name kind x gap y flip g a b body sdchan gchan} {
  global geom
  mos $name $kind [expr {$x + $gap}] $y $flip l
  wire $name $g $a $b $body $sdchan $gchan
  return [dict get $geom($name) right]
}

# amplifier

proc bbamp {} {
  new_cell lahra_bbamp

  channel a -21.5 -1 {vfb vout vss ec vctl startb}
  channel b 21.5 1 {start {vfb} ec tail vout vcm ep en gp gn startb vctl vdd vss}
  channel c 74.94 1 {vbias vctl startb start gp gn inp inn}

  # nmos row: the mirror interleaved as ABBA under the pair
  set x 0.0
  foreach {name kind gap g a b body} {
    M17  am_M17 0   ec   ec   vss  vss
    M18  am_M18 0.6 ec   vctl vss  vss
    M15  am_M15 0.6 start startb vss vss
    M3A  am_M3  4.0 vfb  vfb  vss  vss
    M4A  am_M4  0.6 vfb  vout vss  vss
    M4B  am_M4  0.6 vfb  vout vss  vss
    M3B  am_M3  0.6 vfb  vfb  vss  vss
  } {
    set x [place_next $name $kind $x $gap 0 0 $g $a $b $body a b]
  }

  # pmos row: tail and vdd-well devices, vcm-well devices, then the pair as ABBA
  set x 0.0
  foreach {name kind gap g a b body} {
    M5   am_M5  0   vbias tail vdd  vdd
    M14  am_M14 0   start startb vdd vdd
    M16  am_M16 0   vbias ec  vdd  vdd
    M6   am_M6  1.5 vctl ep   vcm  vcm
    M7   am_M7  0   vctl gp   ep   vcm
    M8   am_M8  0   vctl en   vcm  vcm
    M9   am_M9  0   vctl gn   en   vcm
    M19  am_M19 0   vctl vctl vcm  vcm
    M11  am_M11 0   startb gp vcm  vcm
    M13  am_M13 0   startb gn vcm  vcm
  } {
    set x [place_next $name $kind $x $gap 53.42 0 $g $a $b $body b c]
  }
  set gap_x [expr {$x + 0.5}]
  set x [expr {$x + 2.8}]
  foreach {name kind gap g a b body} {
    M1A  am_M1  0   gp   vout tail vcm
    M2A  am_M2  0   gn   vfb  tail vcm
    M2B  am_M2  0   gn   vfb  tail vcm
    M1B  am_M1  0   gp   vout tail vcm
    M10  am_M10 1.5 start gp  vcm  vss
    M12  am_M12 0.6 start gn  vcm  vss
  } {
    set x [place_next $name $kind $x $gap 53.42 0 $g $a $b $body b c]
  }

  # input capacitors over the pair, alternating sides
  set x [expr {$gap_x - 0.5}]
  foreach {name top bottom} {C1 gp inp C3 gn inn C4 gn inn C2 gp inp} {
    mim $name am_cin [expr {$x + 15.93}] 98.5 0 $top $bottom c c
    set x [expr {$x + 34.0}]
  }

  # the pair's gates join their channels beside the pair, away from the left spine
  spine gp [u $gap_x] {b c}
  spine gn [u [expr {$gap_x + 0.8}]] {b c}

  set x -2.0
  spines $x {
    vfb    {a b}
    vout   {a b}
    ec     {a b}
    vctl   {a b c}
    startb {a b c}
    start  {b c}
  }

  global reach
  set i 1
  foreach {net chan} {inp c inn c vbias c vcm b start - vout - vfb - vdd b vss a} {
    if {$chan eq "-"} {
      port_label $net $spine_x($net) $spine_y($net) metal2 $i
    } else {
      port_label $net [lindex [lsort -integer $reach($chan,$net)] 0] [track_y $chan $net] metal3 $i
    }
    incr i
  }
  finish lahra_bbamp
}

# magic carries on after a script error, so stop it here
if {[catch {
  detector
  fbbias
  bbamp
  cd $outdir
  writeall force
} message]} {
  puts stderr "layout: $message"
  exit 1
}
quit -noprompt
