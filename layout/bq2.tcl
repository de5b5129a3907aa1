# ==============================================================================
# bq2.tcl -- draws the bq2 biquad and its capacitor banks
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# W and L in um. Every transistor finger is drawn as a unit of its own (units
# must equal nf), a resistor as equal segments in series, and a capacitor
# entry is one unit. Placement follows the generated boxes, so a resize is an
# edit of this table.
#
# key          device                            W       L     nf  units
set sizes {
  gm_load      sky130_fd_pr__pfet_01v8_lvt       168     8     7   7
  gm_cm        sky130_fd_pr__pfet_01v8_lvt       6       2     1   1
  gm_pair      sky130_fd_pr__nfet_01v8_lvt       12      1     3   3
  gm_tail      sky130_fd_pr__nfet_01v8           48      2     8   8
  gm_bridge    sky130_fd_pr__res_high_po_0p35    0.35    8.35  1   1
  gm_fixed     sky130_fd_pr__res_high_po_0p69    0.69    8.27  1   1
  gm_sw3       sky130_fd_pr__nfet_01v8           10      0.15  1   1
  gm_sw2       sky130_fd_pr__nfet_01v8           5       0.15  1   1
  gm_sw1       sky130_fd_pr__nfet_01v8           2.5     0.15  1   1
  gm_sw0       sky130_fd_pr__nfet_01v8           1.25    0.15  1   1
  gm_swh       sky130_fd_pr__nfet_01v8           0.62    0.15  1   1
  cmfb_load    sky130_fd_pr__pfet_01v8_lvt       6       2     1   1
  cmfb_in      sky130_fd_pr__nfet_01v8_lvt       2       2     1   1
  cmfb_tail    sky130_fd_pr__nfet_01v8           6       2     1   1
  cmfb_sense   sky130_fd_pr__res_high_po_0p35    0.35    500   1   20
  cmfb_diff    sky130_fd_pr__res_high_po_0p35    0.35    28.5  1   2
  cap_unit     sky130_fd_pr__cap_mim_m3_1        7       7     1   1
  cap_trim_a   sky130_fd_pr__cap_mim_m3_1        5.0     5.0   1   1
  cap_trim_b   sky130_fd_pr__cap_mim_m3_1        4.55    4.55  1   1
  sw_bank      sky130_fd_pr__nfet_01v8           1.26    0.15  1   1
  sw_pad       sky130_fd_pr__nfet_01v8           0.42    0.15  1   1
}

# Instances of bq2.spice on each node
set banks_a 33
set pads_a  75
set trims_a 4
set banks_b 12
set pads_b  41
set trims_b 2

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------
set mos_gap     0.6     ;# between transistor units
set res_gap     1.2     ;# between resistor segments
set track       1.0     ;# bus pitch beside a row
set spine_pitch 1.1     ;# block spine, one metal4 line a net
set spine_width 25.5    ;# room left of the rows for the spine
set short_gap   1.4     ;# after a short-channel unit, whose source is jogged out
set channel_pitch 2.0   ;# channel track pitch
set cap_rows    12      ;# active rows of a capacitor array
set cap_row     8.6     ;# row pitch, capm.11 wants 1.34 um to the next plate
set cap_lane    5.4     ;# wiring gap on the outer side of a column

# Channel tracks from the top; the two sides of each node never run side by side.
# The pcm track carries each twin pair's own pcm net over that pair alone.
set globals {vdd ap pbias an nbias outp vcm outn inp rng inn t3 t2 t1 t0 th pcm vss}

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------
proc on_grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
  box [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
      [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
  paint $layer
}

proc pad {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc via {level x y} {
  switch $level {
    1 { pad metal1 $x $y 0.16; pad metal2 $x $y 0.16; pad via1 $x $y 0.13 }
    2 { pad metal2 $x $y 0.20; pad metal3 $x $y 0.22; pad via2 $x $y 0.14 }
    3 { pad metal3 $x $y 0.25; pad metal4 $x $y 0.25; pad via3 $x $y 0.16 }
  }
}

proc stack {from to x y} {
  for {set level [expr {$from + 1}]} {$level <= $to} {incr level} { via [expr {$level - 1}] $x $y }
}

proc hwire {layer y x1 x2 width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# Substrate or well tap strip with its metal1 on top
proc tap {kind x1 y1 x2 y2} {
  if {$kind eq "p"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
  rect $diff $x1 $y1 $x2 $y2
  rect locali [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
  rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
  rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
  rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------
proc size {key field} {
  set index [lsearch -exact {device w l nf units} $field]
  set at [lsearch -exact $::sizes $key]
  if {$at < 0} { error "no size entry $key" }
  return [lindex $::sizes [expr {$at + 1 + $index}]]
}

# Unit of a table entry: one finger, one segment or one capacitor
proc unit_params {key} {
  set device [size $key device]
  set w [size $key w]
  set l [size $key l]
  set nf [size $key nf]
  set units [size $key units]
  if {[string match *fet* $device]} {
    if {$units != $nf} { error "$key: units must equal nf (one finger a unit)" }
    return [list $device w [on_grid [expr {double($w) / $nf}]] l $l nf 1 guard 0 botc 0]
  }
  if {[string match *res* $device]} {
    return [list $device w $w l [on_grid [expr {double($l) / $units}]] guard 0]
  }
  return [list $device w $w l $l]
}

set serial 0

# Generated device cell of each table entry. The first unit of an entry is
# generated; every later unit is a new use of that cell, since the generator
# draws the device again on each call, and more slowly as the layout grows.
array set device_cells {}

# Places a generated device with its lower left corner at x y; returns its box
proc place {key x y {flip 0}} {
  set name "u[incr ::serial]"
  box 0 0 0 0
  if {[info exists ::device_cells($key)]} {
    getcell $::device_cells($key)
    identify $name
  } else {
    set params [unit_params $key]
    set device [lindex $params 0]
    set values [sky130::${device}_defaults]
    foreach {field value} [lrange $params 1 end] { dict set values $field $value }
    magic::gencell sky130::$device $name {*}$values
    set ::device_cells($key) [instance list celldef $name]
  }
  select cell $name
  if {$flip} { sideways }
  move to [on_grid $x]um [on_grid $y]um
  set bounds [box values]
  select clear
  return $bounds
}

proc is_pfet {key} { return [string match *pfet* [size $key device]] }

# Diffusion and gate offsets of a single-finger unit inside its box
proc mos_offsets {key} {
  if {[is_pfet $key]} { return {0.18 0.31 0.295} }
  return {0.0 0.13 0.28}
}

# ------------------------------------------------------------------------------
# Bus order
# ------------------------------------------------------------------------------
# The two sides of a differential net (::pairs, set by the block) carry
# opposite signals, and capacitance between them counts twice in the
# differential mode. On the sources it shunts the degeneration and leads the
# cell's phase; on the wide range's nodes it is capacitance that the MIM corner
# does not move, which widens the range ratio's spread. A side may be several
# nets: each source's side holds its own halves of the bridge branches.
#
# One rule orders every run of tracks. Where both sources are present, the body
# bus comes first, then sp's side with sp second, then the nets that stay still
# (code, bias, tail nets), then sn's side with sn last. A free track (_gap) then
# goes wherever two neighbours would be opposite sides of one pair, or a side
# would run beside a rail.
set pairs {}
set sources {}
set rails {vss vdd}

proc side_of {net} {
  foreach pair $::pairs {
    foreach side $pair name {p n} {
      if {$net in $side} { return [list $pair $name] }
    }
  }
  return ""
}

proc crowds {last net} {
  if {$last eq "" || $last eq "_gap"} { return 0 }
  lassign [side_of $last] pair side
  lassign [side_of $net] other other_side
  if {$pair ne "" && $pair eq $other && $side ne $other_side} { return 1 }
  if {$last in $::rails && $other ne ""} { return 1 }
  if {$net in $::rails && $pair ne ""} { return 1 }
  return 0
}

proc bus_order {nets {body ""}} {
  lassign $::sources p_side n_side
  set sp [lindex $p_side 0]
  set sn [lindex $n_side 0]
  set rest $nets
  if {$sp in $nets && $sn in $nets} {
    set p {}; set n {}; set z {}
    foreach net $nets {
      if {$net eq $body || $net eq $sp || $net eq $sn} continue
      if {$net in $p_side} { lappend p $net } elseif {$net in $n_side} { lappend n $net } else { lappend z $net }
    }
    # a still net leads where sp would otherwise open the run
    set lead {}
    if {[llength $p] == 0 && [llength $z] > 0} { set lead [lindex $z 0]; set z [lrange $z 1 end] }
    set rest [concat [expr {$body in $nets ? [list $body] : {}}] $lead [linsert $p [expr {min(1, [llength $p])}] $sp] \
                     $z $n [list $sn]]
  }
  set out {}
  while {[llength $rest]} {
    set last [lindex $out end]
    set pick -1
    for {set i 0} {$i < [llength $rest]} {incr i} {
      if {![crowds $last [lindex $rest $i]]} { set pick $i; break }
    }
    if {$pick < 0} { lappend out _gap; set pick 0 }
    lappend out [lindex $rest $pick]
    set rest [lreplace $rest $pick $pick]
  }
  return $out
}

# ------------------------------------------------------------------------------
# Rows: units side by side, every terminal on a bus above or below
# ------------------------------------------------------------------------------
# An item is {mos KEY drain gate source}, {res KEY a b}, {rdum KEY} or
# {ladder KEY N a b c d}, two chains of N segments each (a to b, c to d)
# interleaved one segment at a time. Drains and sources go to buses below the
# row, gates above. A chain starts at the bottom of its first segment. Each
# bus is added to ::buses.

proc chain_end {segments} { return [expr {$segments % 2 ? "up" : "down"}] }

proc item_terms {item} {
  set kind [lindex $item 0]
  set key [lindex $item 1]
  switch $kind {
    mos  { return [list [lindex $item 2] down [lindex $item 3] up [lindex $item 4] down] }
    rdum { return {vss down vss up} }
    res  { return [list [lindex $item 2] down [lindex $item 3] [chain_end [size $key units]]] }
    ladder {
      lassign [lrange $item 2 end] count a b c d
      return [list $a down $b [chain_end $count] $c down $d [chain_end $count]]
    }
  }
}

# Places one resistor segment; returns x of its centre, and its head heights
proc segment {key x y} {
  lassign [place $key $x $y] llx lly urx ury
  return [list [expr {($llx + $urx) / 2.0}] [expr {$lly + 1.0}] [expr {$ury - 1.0}] $urx $ury]
}

proc row {tag x0 ybase items body} {
  global mos_gap res_gap track short_gap
  set well [expr {$body eq "vdd" ? "n" : "p"}]

  # buses below and above
  set below [list $body]
  set above {}
  foreach item $items {
    foreach {net side} [item_terms $item] {
      if {$side eq "down"} {
        if {[lsearch -exact $below $net] < 0} { lappend below $net }
      } elseif {[lsearch -exact $above $net] < 0} { lappend above $net }
    }
  }
  set below [bus_order $below $body]
  set above [bus_order $above]
  set tap_y [expr {$ybase + 0.3 + [llength $below] * $track}]
  set device_y [expr {$tap_y + 0.6 + 0.7}]

  # units
  set terms {}
  set x [expr {$x0 + 1.4}]
  set top $device_y
  set mos_edge ""
  foreach item $items {
    set kind [lindex $item 0]
    set key [lindex $item 1]
    # a resistor keeps rpm.3 clear of the diffusion of a transistor before it
    if {$kind ne "mos" && $mos_edge ne ""} { set x [expr {max($x, $mos_edge + $res_gap)}] }
    set mos_edge ""
    if {$kind eq "mos"} {
      lassign [place $key $x $device_y] llx lly urx ury
      lassign [mos_offsets $key] xo yo gate
      set dy [expr {$lly + $yo + 0.16}]
      set xd [expr {$llx + $xo + 0.145}]
      set xs [expr {$urx - $xo - 0.145}]
      set xg [expr {($llx + $urx) / 2.0}]
      set yg [expr {$ury - $gate + 0.16}]
      set next [expr {$urx + $mos_gap}]
      set mos_edge $urx
      # At L=0.15 drain and source vias would touch, so the source is led out to the right
      if {[size $key l] < 0.5} {
        set jog [expr {$urx + 0.45}]
        hwire metal1 $dy $xs $jog 0.3
        set xs $jog
        set next [expr {$urx + $short_gap}]
      }
      via 1 $xd $dy
      via 1 $xs $dy
      via 1 $xg $yg
      lappend terms [list [lindex $item 2] $xd $dy down] [list [lindex $item 3] $xg $yg up] \
                    [list [lindex $item 4] $xs $dy down]
      set x $next
      set top [expr {max($top, $yg + 0.16)}]
    } elseif {$kind eq "ladder"} {
      lassign [lrange $item 2 end] count a b c d
      set nets [list [list $a $b] [list $c $d]]
      set previous {{} {}}
      for {set index 0} {$index < 2 * $count} {incr index} {
        set chain [expr {$index % 2}]
        set step [expr {$index / 2}]
        lassign [segment $key $x $device_y] xc ylow yhigh urx ury
        lassign [lindex $previous $chain] xprev
        if {$step == 0} {
          via 1 $xc $ylow
          lappend terms [list [lindex $nets $chain 0] $xc $ylow down]
        } else {
          # first chain links on metal2 at the heads, second on metal1 jogged
          # inward past the first chain's heads
          set at_top [expr {$step % 2}]
          set yhead [expr {$at_top ? $yhigh : $ylow}]
          if {$chain == 0} {
            via 1 $xprev $yhead
            via 1 $xc $yhead
            hwire metal2 $yhead $xprev $xc 0.3
          } else {
            set yjog [expr {$at_top ? $yhead - 1.6 : $yhead + 1.6}]
            vwire metal1 $xprev $yhead $yjog 0.3
            vwire metal1 $xc $yhead $yjog 0.3
            hwire metal1 $yjog [expr {$xprev - 0.15}] [expr {$xc + 0.15}] 0.3
          }
        }
        if {$step == $count - 1} {
          set side [chain_end $count]
          set yend [expr {$side eq "up" ? $yhigh : $ylow}]
          via 1 $xc $yend
          lappend terms [list [lindex $nets $chain 1] $xc $yend $side]
        }
        lset previous $chain $xc
        set x [expr {$urx + $res_gap}]
        set top [expr {max($top, $ury)}]
      }
    } else {
      set segments [expr {$kind eq "res" ? [size $key units] : 1}]
      set nets [expr {$kind eq "res" ? [lrange $item 2 3] : {vss vss}}]
      set previous {}
      for {set index 0} {$index < $segments} {incr index} {
        lassign [segment $key $x $device_y] xc ylow yhigh urx ury
        if {$index == 0} {
          lappend terms [list [lindex $nets 0] $xc $ylow down]
          via 1 $xc $ylow
        }
        if {$previous ne ""} {
          set ylink [expr {$index % 2 ? $yhigh : $ylow}]
          hwire metal1 $ylink $previous $xc 0.5
        }
        set previous $xc
        set x [expr {$urx + $res_gap}]
        set top [expr {max($top, $ury)}]
      }
      set yend [expr {$segments % 2 ? $yhigh : $ylow}]
      via 1 $previous $yend
      lappend terms [list [lindex $nets 1] $previous $yend [chain_end $segments]]
    }
  }
  set x1 [expr {$x + 0.4}]

  # body tap and well
  tap $well [expr {$x0 + 0.3}] $tap_y $x1 [expr {$tap_y + 0.6}]
  lappend terms [list $body [expr {$x0 + 0.6}] [expr {$tap_y + 0.3}] down]
  via 1 [expr {$x0 + 0.6}] [expr {$tap_y + 0.3}]

  # Tall PMOS units get a second tap above them, within 15 um of all p-diffusion (LU.3)
  if {$well eq "n"} {
    set top_tap [expr {$top + 0.5}]
    tap n [expr {$x0 + 0.3}] $top_tap $x1 [expr {$top_tap + 0.6}]
    rect nwell $x0 [expr {$tap_y - 0.4}] [expr {$x1 + 0.3}] [expr {$top_tap + 1.0}]
    set top [expr {$top_tap + 0.6}]
  }

  # stubs and buses
  set top_base [expr {$top + 0.8}]
  set sides {}
  foreach net $below { lappend sides $net down }
  foreach net $above { lappend sides $net up }
  foreach {net side} $sides {
    set xs {}
    if {$side eq "down"} {
      set y [expr {$ybase + 0.3 + ([llength $below] - 1 - [lsearch -exact $below $net]) * $track}]
    } else {
      set y [expr {$top_base + [lsearch -exact $above $net] * $track}]
    }
    foreach term $terms {
      lassign $term name tx ty tside
      if {$name ne $net || $tside ne $side} continue
      vwire metal2 $tx $y $ty 0.32
      via 2 $tx $y
      lappend xs $tx
    }
    if {[llength $xs] == 0} continue
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    hwire metal3 $y [expr {$xmin - 0.25}] [expr {$xmax + 0.25}] 0.3
    lappend ::buses [list $tag $net $y $xmin $xmax]
  }
  return [list $x0 $ybase $x1 [expr {$top_base + [llength $above] * $track}]]
}

# ------------------------------------------------------------------------------
# Block spine: one metal4 line a net, left of the rows
# ------------------------------------------------------------------------------
# A local net with one bus needs no spine line.
proc spine {tag x0 channel} {
  global spine_pitch
  set count {}
  foreach bus $::buses {
    if {[lindex $bus 0] eq $tag} { dict incr count [lindex $bus 1] }
  }
  set nets {}
  dict for {net buses} $count {
    if {$buses > 1 || [dict exists $channel $net]} { lappend nets $net }
  }
  # th first appears in a late row; its line goes beside t0 with the other code lines
  set at [lsearch -exact $nets t0]
  if {"th" in $nets && $at >= 0} {
    set nets [lsearch -all -inline -exact -not $nets th]
    set nets [linsert $nets [expr {[lsearch -exact $nets t0] + 1}] th]
  }
  set nets [bus_order $nets vss]
  set index 0
  foreach net $nets {
    set x [expr {$x0 + 0.6 + $index * $spine_pitch}]
    incr index
    if {$net eq "_gap"} continue
    set ys {}
    foreach bus $::buses {
      lassign $bus btag bnet y xmin xmax
      if {$btag ne $tag || $bnet ne $net} continue
      hwire metal3 $y [expr {$x - 0.25}] $xmin 0.3
      via 3 $x $y
      lappend ys $y
    }
    if {[dict exists $channel $net]} {
      lappend ys [dict get $channel $net]
      via 3 $x [dict get $channel $net]
      lappend ::links [list $net $x]
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.6
  }
  return [expr {$x0 + 1.2 + [llength $nets] * $spine_pitch}]
}

# ------------------------------------------------------------------------------
# Transconductor with its common-mode feedback amplifier
# ------------------------------------------------------------------------------
proc transconductor {tag x0 y0 channel inp inn outp outn pcm} {
  set sp $tag.sp; set sn $tag.sn; set mid $tag.mid
  set p_side [list $sp]; set n_side [list $sn]
  foreach k {0 1 2 3 h} { lappend p_side $tag.d${k}a; lappend n_side $tag.d${k}b }
  set ::sources [list $p_side $n_side]
  set ::pairs [list $::sources [list $inp $inn] [list $outp $outn]]
  set sense $tag.sense; set dd $tag.dd; set cs1 $tag.cs1; set cs2 $tag.cs2
  set rows_x [expr {$x0 + $::spine_width}]
  set right $rows_x

  # degeneration bridge: the 8-unit branch left of the switches, the rest right
  set items [list {rdum gm_bridge} [list ladder gm_bridge 8 $sp $tag.d0a $tag.d0b $sn]]
  foreach k {3 2 1 0} { lappend items [list mos gm_sw$k $tag.d${k}a t$k $tag.d${k}b] }
  lappend items [list ladder gm_bridge 4 $sp $tag.d1a $tag.d1b $sn] \
                [list ladder gm_bridge 2 $sp $tag.d2a $tag.d2b $sn] \
                [list ladder gm_bridge 1 $tag.d3a $sp $tag.d3b $sn] \
                [list ladder gm_fixed 1 $sp $mid $sn $mid] {rdum gm_bridge}
  set box [row $tag $rows_x $y0 $items vss]
  set right [expr {max($right, [lindex $box 2])}]

  # cmfb sense chains interleaved, then the difference resistor
  set items [list {rdum cmfb_sense} [list ladder cmfb_sense [size cmfb_sense units] $outp $sense $outn $sense] \
                  [list res cmfb_diff $cs1 $cs2] {rdum cmfb_sense}]
  set box [row $tag $rows_x [expr {[lindex $box 3] + 0.6}] $items vss]
  set right [expr {max($right, [lindex $box 2])}]

  # tails, interdigitated
  set items [list {mos gm_tail vss vss vss}]
  for {set i 0} {$i < [size gm_tail units]} {incr i} {
    lappend items [list mos gm_tail $sp nbias vss] [list mos gm_tail $sn nbias vss]
  }
  lappend items {mos gm_tail vss vss vss} [list mos cmfb_tail $cs1 nbias vss] \
                [list mos cmfb_tail $cs2 nbias vss] {mos cmfb_tail vss vss vss}
  set box [row $tag $rows_x [expr {[lindex $box 3] + 0.6}] $items vss]
  set right [expr {max($right, [lindex $box 2])}]

  # pair: checkerboard over two rows, one centroid exactly for an even unit count
  set units [size gm_pair units]
  foreach first {a b} {
    set items [list {mos gm_pair vss vss vss}]
    for {set i 0} {$i < $units} {incr i} {
      set a [expr {($i % 2 == 0) == ($first eq "a")}]
      if {$a} { lappend items [list mos gm_pair $outn $inp $sp] } else { lappend items [list mos gm_pair $outp $inn $sn] }
    }
    lappend items {mos gm_pair vss vss vss}
    if {$first eq "a"} {
      lappend items {mos cmfb_in vss vss vss} [list mos cmfb_in $dd $sense $cs1] \
                    [list mos cmfb_in $pcm vcm $cs2] {mos cmfb_in vss vss vss}
    } else {
      # The th branch fills the narrow second pair row. A row of its own would
      # make every block 25 um taller and lengthen the spine's node lines, and
      # its 16 units a side would widen the bridge row by some 60 um.
      lappend items {rdum gm_bridge} [list ladder gm_bridge 16 $sp $tag.dha $tag.dhb $sn] \
                    [list mos gm_swh $tag.dha th $tag.dhb] {rdum gm_bridge}
    }
    set box [row $tag $rows_x [expr {[lindex $box 3] + 0.6}] $items vss]
    set right [expr {max($right, [lindex $box 2])}]
  }

  # loads over rows of 5, 4 and 5 units: seven a side cannot be checkerboarded
  # on one centroid, but this order puts both sides on one centroid in x and in
  # row order. The common-mode devices go in the first row, the cmfb loads in
  # the second.
  if {[size gm_load units] != 7} { error "gm_load: the load pattern is drawn for 7 units a side" }
  foreach pattern {{b a b b a} {a a a b} {b a b b a}} extra {cm cmfb {}} {
    set items [list {mos gm_load vdd vdd vdd}]
    foreach unit $pattern {
      if {$unit eq "a"} { lappend items [list mos gm_load $outn pbias vdd] } else { lappend items [list mos gm_load $outp pbias vdd] }
    }
    lappend items {mos gm_load vdd vdd vdd}
    if {$extra eq "cm"} {
      lappend items {mos gm_cm vdd vdd vdd} [list mos gm_cm $outn $pcm vdd] \
                    [list mos gm_cm $outp $pcm vdd] {mos gm_cm vdd vdd vdd}
    } elseif {$extra eq "cmfb"} {
      lappend items {mos cmfb_load vdd vdd vdd} [list mos cmfb_load $dd $dd vdd] \
                    [list mos cmfb_load $pcm $pcm vdd] {mos cmfb_load vdd vdd vdd}
    }
    set box [row $tag $rows_x [expr {[lindex $box 3] + 0.6}] $items vdd]
    set right [expr {max($right, [lindex $box 2])}]
  }

  set spine_end [spine $tag $x0 $channel]
  if {$spine_end > $rows_x} { error "$tag: spine of [expr {$spine_end - $x0}] um overlaps the rows" }
  puts "block $tag: spine [format %.1f [expr {$spine_end - $x0}]] um, rows [format %.1f [expr {$right - $rows_x}]] by [format %.1f [expr {[lindex $box 3] - $y0}]] um"
  return [list $x0 $y0 $right [lindex $box 3]]
}

# ------------------------------------------------------------------------------
# Capacitor arrays: p half left of the centre, n half mirrored, dummy ring
# ------------------------------------------------------------------------------
# Slot kinds: fix (to vss), sw (switched, shares its capbank's switch), pad
# (switched, own switch), trim and dum. A capbank is fix sw sw sw from the
# bottom, with its switch beside the middle switched unit.

proc columns {banks pads trims} {
  global cap_rows
  set columns {}
  set per [expr {$cap_rows / 4}]
  for {set i 0} {$i < $banks} {incr i $per} {
    set slots {}
    for {set j 0} {$j < $per} {incr j} {
      if {$i + $j < $banks} { lappend slots fix sw sw sw } else { lappend slots dum dum dum dum }
    }
    lappend columns $slots
  }
  set rest [concat [lrepeat $trims trim] [lrepeat $pads pad]]
  while {[llength $rest] > 0} {
    set slots [lrange $rest 0 [expr {$cap_rows - 1}]]
    set rest [lrange $rest $cap_rows end]
    while {[llength $slots] < $cap_rows} { lappend slots dum }
    lappend columns $slots
  }
  return $columns
}

proc caparray {tag xc ybot banks pads trims trim nodes} {
  global cap_rows cap_row cap_lane
  global plate_w plate_h
  set columns [columns $banks $pads $trims]
  set ncol [llength $columns]
  set top [expr {$ybot + ($cap_rows + 2) * $cap_row}]
  set bus_vss [expr {$top + 0.8}]
  set bus_rng [expr {$top + 2.0}]
  set bus_node [expr {$top + 3.2}]

  foreach side {-1 1} node $nodes {
    set node_rows {}
    for {set c 0} {$c <= $ncol} {incr c} {
      set slots [expr {$c < $ncol ? [lindex $columns $c] : [lrepeat $cap_rows dum]}]
      set slots [concat dum $slots dum]
      set offset [expr {0.5 + $c * ($plate_w + $cap_lane)}]
      if {$side < 0} {
        set xll [expr {$xc - $offset - $plate_w}]
        set edge $xll
      } else {
        set xll [expr {$xc + $offset}]
        set edge [expr {$xll + $plate_w}]
      }
      # lane positions, measured outward from the plate edge
      set lane_b [expr {$edge + $side * 2.6}]
      set lane_c [expr {$edge + $side * 3.6}]
      set lane_d [expr {$edge + $side * 4.5}]
      set inward [expr {$edge - $side * 1.0}]
      set dummy_via [expr {$edge + $side * 1.2}]

      # vss tap line
      tap p [expr {$lane_b - 0.4}] $ybot [expr {$lane_b + 0.4}] $top
      vwire metal1 $lane_b [expr {$top - 0.5}] $bus_vss 0.5
      stack 1 3 $lane_b $bus_vss

      set row 0
      set switch_rows {}
      set group {}
      foreach slot $slots {
        set y [expr {$ybot + $row * $cap_row}]
        set yc [expr {$y + $plate_h / 2.0}]
        incr row
        set key [expr {$slot eq "trim" ? $trim : "cap_unit"}]
        set area [expr {[size $key w] * [size $key l]}]
        set ::plate_area(drawn) [expr {$::plate_area(drawn) + $area}]
        if {$slot ne "dum"} { set ::plate_area(active) [expr {$::plate_area(active) + $area}] }
        if {$slot eq "trim"} {
          lassign [place $trim $xll $y [expr {$side > 0}]] tx ty tx2 ty2
          set shift [expr {($plate_h - ($ty2 - $ty)) / 2.0}]
          select cell u$::serial
          move to [on_grid [expr {$side < 0 ? $xll : $xll + $plate_w - ($tx2 - $tx)}]]um [on_grid [expr {$y + $shift}]]um
          select clear
        } else {
          place cap_unit $xll $y [expr {$side > 0}]
        }
        switch $slot {
          fix - trim - dum {
            hwire metal3 $yc $edge $lane_b 0.5
            stack 1 3 $lane_b $yc
          }
        }
        if {$slot eq "dum"} {
          hwire metal4 $yc $inward $dummy_via 1.0
          via 3 $dummy_via $yc
        } else {
          hwire metal4 $yc $inward $lane_d 0.5
          lappend node_rows $yc
        }
        if {$slot eq "fix"} { set group {} }
        if {$slot eq "sw"} {
          lappend group $y
          if {[llength $group] == 3} {
            # merge the three switched plates, switch beside the middle one
            rect metal3 $xll [lindex $group 0] [expr {$xll + $plate_w}] [expr {[lindex $group 2] + $plate_h}]
            switch_at sw_bank $side $edge [expr {[lindex $group 1] + $plate_h / 2.0}] $lane_b $lane_c
            lappend switch_rows [expr {[lindex $group 1] + $plate_h / 2.0}]
            set group {}
          }
        }
        if {$slot eq "pad"} {
          switch_at sw_pad $side $edge $yc $lane_b $lane_c
          lappend switch_rows $yc
        }
      }

      # rng and node lines
      if {[llength $switch_rows] > 0} {
        vwire metal2 $lane_c [expr {[tcl::mathfunc::min {*}$switch_rows] - 3.0}] $bus_rng 0.4
        via 2 $lane_c $bus_rng
        lappend ::capx rng $lane_c
      }
      if {[llength $node_rows] > 0 && $c < $ncol} {
        vwire metal4 $lane_d [expr {[tcl::mathfunc::min {*}$node_rows] - 0.5}] $bus_node 0.6
        via 3 $lane_d $bus_node
        lappend ::capx $node $lane_d
      }
      lappend ::capx vss $lane_b
    }
  }

  # array buses
  set xs {}
  foreach {net x} $::capx { lappend xs $x }
  set left [tcl::mathfunc::min {*}$xs]
  set right [tcl::mathfunc::max {*}$xs]
  hwire metal3 $bus_vss [expr {$left - 0.5}] [expr {$right + 0.5}] 0.6
  hwire metal3 $bus_rng [expr {$left - 0.5}] [expr {$right + 0.5}] 0.6
  set pleft {}; set nright {}
  foreach {net x} $::capx {
    if {$net eq [lindex $nodes 0]} { lappend pleft $x }
    if {$net eq [lindex $nodes 1]} { lappend nright $x }
  }
  hwire metal3 $bus_node [expr {[tcl::mathfunc::min {*}$pleft] - 0.4}] [expr {$xc - 1.5}] 0.6
  hwire metal3 $bus_node [expr {$xc + 1.5}] [expr {[tcl::mathfunc::max {*}$nright] + 0.4}] 0.6
  set ::capx {}

  # links up to the channel
  foreach {net y x} [list vss $bus_vss [expr {$xc - 6.0}] rng $bus_rng [expr {$xc + 6.0}] \
                          [lindex $nodes 0] $bus_node [expr {$xc - 3.0}] [lindex $nodes 1] $bus_node [expr {$xc + 3.0}]] {
    set yc [dict get $::channel $net]
    via 3 $x $y
    via 3 $x $yc
    vwire metal4 $x $y $yc 0.6
  }
}

proc array_half {banks pads trims} {
  global plate_w cap_lane
  return [expr {0.5 + ([llength [columns $banks $pads $trims]] + 1) * ($plate_w + $cap_lane)}]
}

proc array_height {} {
  global cap_rows cap_row
  return [expr {($cap_rows + 2) * $cap_row + 3.5}]
}

# Range switch in lane a: drain to the plate, source to the tap, gate to rng
proc switch_at {key side edge yc lane_b lane_c} {
  set w [expr {double([size $key w]) / [size $key nf]}]
  set height [expr {$w + 0.57}]
  set xll [expr {$side < 0 ? $edge - 1.53 : $edge + 0.8}]
  lassign [place $key $xll [expr {$yc - $height / 2.0}]] llx lly urx ury
  set ymid [expr {$lly + 0.13 + $w / 2.0}]
  if {$side < 0} { set xd [expr {$urx - 0.145}]; set xs [expr {$llx + 0.145}] } else { set xd [expr {$llx + 0.145}]; set xs [expr {$urx - 0.145}] }
  stack 1 3 $xd $ymid
  hwire metal3 $ymid $xd $edge 0.5
  hwire metal1 $ymid $xs $lane_b 0.3
  set xg [expr {($llx + $urx) / 2.0}]
  set yg [expr {$ury - 0.28 + 0.16}]
  via 1 $xg $yg
  hwire metal2 $yg $xg $lane_c 0.32
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
units microns
drc off
undo disable
load bq2
box 0 0 0 0
set buses {}
set links {}
set capx {}

# channel between the blocks above and the arrays below
set channel {}
set y 0.0
foreach net [lreverse $globals] {
  dict set channel $net $y
  set y [expr {$y + $channel_pitch}]
}
set channel_top $y
foreach net {pcm_in pcm_fb pcm_damp pcm_int} { dict set channel $net [dict get $channel pcm] }

# transconductors, each twin beside its own; node a cells first, then the integrator
set blocks {
  gin    inp  inn  ap   an   pcm_in
  gin2   inp  inn  ap   an   pcm_in
  gfb    outp outn an   ap   pcm_fb
  gfb2   outp outn an   ap   pcm_fb
  gdamp  ap   an   an   ap   pcm_damp
  gdamp2 ap   an   an   ap   pcm_damp
  gint   ap   an   outp outn pcm_int
  gint2  ap   an   outp outn pcm_int
}
set x 0.0
set spans {}
foreach {tag inp inn outp outn pcm} $blocks {
  set box [transconductor $tag $x [expr {$channel_top + 2.0}] $channel $inp $inn $outp $outn $pcm]
  lappend spans [lindex $box 0] [lindex $box 2]
  set x [expr {[lindex $box 2] + 4.0}]
}

# capacitor arrays, each under the cells that drive it and clear of the
# spine lines that reach the channel
lassign [place cap_unit 0 -1000] px py qx qy
set plate_w [expr {$qx - $px}]
set plate_h [expr {$qy - $py}]
select cell u$serial
delete
select clear

set half_a [array_half $banks_a $pads_a $trims_a]
set half_b [array_half $banks_b $pads_b $trims_b]
set ybot [expr {-3.0 - [array_height]}]
proc clear_of_spines {xc} {
  foreach offset {-6.0 -3.0 3.0 6.0} {
    foreach link $::links {
      if {abs([lindex $link 1] - $xc - $offset) < 1.2} { return 0 }
    }
  }
  return 1
}
set xc_a [expr {max($half_a, ([lindex $spans 0] + [lindex $spans 11]) / 2.0)}]
while {![clear_of_spines $xc_a]} { set xc_a [expr {$xc_a + 1.0}] }
set xc_b [expr {max($xc_a + $half_a + $half_b + 4.0, ([lindex $spans 12] + [lindex $spans 15]) / 2.0)}]
while {![clear_of_spines $xc_b]} { set xc_b [expr {$xc_b + 1.0}] }
array set plate_area {active 0.0 drawn 0.0}
caparray a $xc_a $ybot $banks_a $pads_a $trims_a cap_trim_a {ap an}
caparray b $xc_b $ybot $banks_b $pads_b $trims_b cap_trim_b {outp outn}

# channel buses, ports labelled at their left end
set reach {}
foreach link $links { dict lappend reach [lindex $link 0] [lindex $link 1] }
foreach {xc p n} [list $xc_a ap an $xc_b outp outn] {
  foreach net [list vss rng $p $n] offset {-6.0 6.0 -3.0 3.0} { dict lappend reach $net [expr {$xc + $offset}] }
}
dict for {net y} $channel {
  if {$net eq "pcm"} continue
  set xs [dict get $reach $net]
  set left [tcl::mathfunc::min {*}$xs]
  hwire metal3 $y [expr {$left - 1.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] 0.5
  if {$net in {ap an}} continue
  box [on_grid [expr {$left - 1.5}]] [on_grid [expr {$y - 0.25}]] [on_grid [expr {$left - 0.5}]] [on_grid [expr {$y + 0.25}]]
  label $net c metal3
  # The twins of each cell are alike, so the extraction can name a pcm net
  # only from its label; the stability bench breaks each loop by that name.
  if {![string match pcm_* $net]} { port make }
}

# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------
select top cell
lassign [box values] llx lly urx ury
select clear
set width [expr {$urx - $llx}]
set height [expr {$ury - $lly}]
set area [expr {$width * $height}]
puts [format "bq2 bounding box: %.1f x %.1f um = %.0f um^2" $width $height $area]
puts [format "bq2 MIM plate area: %.0f um^2 in use, %.0f um^2 with dummies" $plate_area(active) $plate_area(drawn)]
puts [format "bq2 box over plate area: %.2f in use, %.2f with dummies" \
  [expr {$area / $plate_area(active)}] [expr {$area / $plate_area(drawn)}]]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write bq2.gds
quit -noprompt
