set out [lindex $argv end]
if {![file isdirectory $out]} { set out build/layout }
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.ext] { file delete $old }
drc off
snap internal
load pixel -force
box 0 0 0 0

# drawing helpers, coordinates in um

proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc at {x1 y1 x2 y2} {
  box [snap5 [expr {min($x1, $x2)}]]um [snap5 [expr {min($y1, $y2)}]]um \
      [snap5 [expr {max($x1, $x2)}]]um [snap5 [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }

proc hwire {layer y x1 x2 width} {
  set half [expr {$width / 2.0}]
  rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} { at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]; sky130::via1_draw }
proc via2 {x y} { at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]; sky130::via2_draw }
proc via3 {x y} { at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]; sky130::via3_draw }
proc mcon {x y1 y2} { at [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2; sky130::mcon_draw vert }

proc pin {net layer x y} {
  at [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
  label $net FreeSans 0.1 0 0 0 c $layer
  port make
}

# column lines run up on metal 4, row lines across on metal 2 above the rows
set colnets {vss vdd vsf col colbit step vref vim vclamp vbp vcp vcn vbn}
set rownets {rst clr cds rcl sh en strobe sel}
set i 0
foreach net $colnets { set colx($net) [expr {0.7 + 1.4 * $i}]; incr i }
set trackpitch 0.56

# a transistor's stubs: net, x, width, start height above the row base, direction
proc fetstubs {type w l x flip nets} {
  set ring [expr {$type eq "n" ? 0.715 : 0.74}]
  set centre [expr {$type eq "n" ? 0.155 : 0.18}]
  set gateoff [expr {$type eq "n" ? 0.39 : 0.435}]
  set half [expr {$w / 2.0 + $ring}]
  set sign [expr {$flip ? -1 : 1}]
  lassign $nets left gate right
  set sd [expr {$l / 2.0 + 0.145}]
  set top [expr {$sign * ($centre + $w / 2.0)}]
  set bottom [expr {$sign * ($centre - $w / 2.0 - $gateoff)}]
  set sddir [expr {$flip ? "down" : "up"}]
  set gdir [expr {$flip ? "up" : "down"}]
  return [list [list $left [expr {$x - $sd}] 0.23 $top $sddir] \
    [list $right [expr {$x + $sd}] 0.23 $top $sddir] \
    [list $gate $x [expr {max(0.29, min($l - 0.04, 0.5))}] $bottom $gdir]]
}

# devices of a row side by side, their tap rings 0.3 apart and joined in local interconnect; {gap D} parts them
proc rowplan {type flip x0 devices} {
  set x $x0
  set last 0
  set placed {}
  set height 0
  foreach device $devices {
    if {[lindex $device 0] eq "gap"} {
      set x [expr {$x + $last + [lindex $device 1]}]
      set last 0
      continue
    }
    lassign $device name w l left gate right body well
    if {$body eq ""} { set body [expr {$type eq "n" ? "vss" : "vdd"}] }
    set half [expr {$l / 2.0 + 0.8}]
    set space [expr {$well eq "" ? $half : 2.9}]
    set fresh [expr {$last == 0 || $well ne ""}]
    set x [snap5 [expr {$fresh ? $x + $last + $space : $x + $last + $half + 0.3}]]
    set last [expr {$well eq "" ? $half : 0}]
    if {$well ne ""} { set x [expr {$x + 2.9}] }
    set ring [expr {$type eq "n" ? 0.715 : 0.74}]
    set height [expr {max($height, $well eq "" ? $w + 2 * $ring : 5.8)}]
    lappend placed [list $name $w $l [expr {$well eq "" ? $x : $x - 2.9}] [list $left $gate $right] $body $fresh $half $well]
  }
  return [list $placed $height]
}

# the whole stack bottom up: {chan NAME}, {row NAME n|p FLIP X0 DEVICES}, {space DY}
proc build {y0 stack reaches links} {
  global colx trackpitch
  # stubs of every row, sorted into the channels below and above it
  set below ""
  set pending {}
  foreach item $stack {
    switch [lindex $item 0] {
      chan {
        set name [lindex $item 1]
        set side($name,below) {}
        set side($name,above) {}
        foreach stub $pending { lappend side($name,below) $stub }
        set pending {}
        set below $name
      }
      row {
        lassign $item kind name type flip x0 devices
        lassign [rowplan $type $flip $x0 $devices] placed height
        set plan($name) [list $placed $height]
        puts "row $name: [lindex $placed end 3] wide, $height high"
        set up {}
        set down {}
        foreach device $placed {
          lassign $device dname w l x nets body fresh half well
          set half2 [expr {$w / 2.0 + ($type eq "n" ? 0.715 : 0.74)}]
          foreach stub [fetstubs $type $w $l $x $flip $nets] {
            if {[lindex $stub 4] eq "up"} { lappend up [concat $name $stub] } else { lappend down [concat $name $stub] }
          }
          set gdir [expr {$flip ? "up" : "down"}]
          if {$fresh} {
            set bx [expr {$x - $half + 0.085}]
            set by [expr {$flip ? $half2 - 0.3 : 0.3 - $half2}]
            lappend $gdir [list $name $body $bx 0.23 $by $gdir tap]
          }
          if {$well ne ""} {
            set by [expr {$flip ? 2.2 : -2.2}]
            lappend $gdir [list $name $well [expr {$x - 2.53}] 0.23 $by $gdir tap]
          }
        }
        foreach stub $down { lappend side($below,above) $stub }
        set pending $up
      }
    }
  }
  if {[llength $pending]} { error "the stack must end with a channel" }

  # tracks of each channel: nets from the left, a net from below under any net from above that it meets
  foreach item $stack {
    if {[lindex $item 0] ne "chan"} continue
    set name [lindex $item 1]
    array unset span
    array unset under
    foreach which {below above} {
      foreach stub $side($name,$which) {
        lassign $stub row net x
        if {![info exists span($net)]} { set span($net) [list $x $x] }
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
      }
    }
    foreach net [array names span] {
      set extra {}
      if {[info exists colx($net)]} { lappend extra $colx($net) }
      foreach reach $reaches { if {[lindex $reach 0] eq $net && [lindex $reach 1] eq $name} { lappend extra [lindex $reach 2] } }
      foreach link $links { if {[lindex $link 0] eq $net} { lappend extra [lindex $link 1] } }
      foreach x $extra {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
      }
      set under($net) {}
    }
    foreach low $side($name,below) {
      foreach high $side($name,above) {
        lassign $low r1 net1 x1 w1
        lassign $high r2 net2 x2 w2
        if {$net1 ne $net2 && abs($x1 - $x2) < ($w1 + $w2) / 2.0 + 0.28} { lappend under($net2) $net1 }
      }
    }
    set order [lsort -command {apply {{a b} {upvar 1 span span; expr {[lindex $span($a) 0] < [lindex $span($b) 0] ? -1 : 1}}}} [array names span]]
    set done {}
    set track 0
    while {[llength $done] < [llength $order]} {
      set edge -1e9
      set now {}
      foreach net $order {
        if {$net in $done} continue
        set ready 1
        foreach other $under($net) { if {$other ni $done} { set ready 0 } }
        if {!$ready || [lindex $span($net) 0] < $edge} continue
        lappend now $net
        set tracks($name,$net) $track
        set edge [expr {[lindex $span($net) 1] + 0.7}]
      }
      if {![llength $now]} { error "channel $name: the nets [lsearch -all -inline -not $order $done] block each other" }
      lappend done {*}$now
      incr track
    }
    set count($name) $track
    puts "channel $name: $track tracks"
    foreach net [array names span] {
      set spans($name,$net) $span($net)
      global netspan
      lappend netspan($net) [list $name [format %.2f [lindex $span($net) 0]] [format %.2f [lindex $span($net) 1]]]
    }
  }

  # heights bottom up, then devices, stubs and tracks
  set y $y0
  global tracky
  foreach item $stack {
    switch [lindex $item 0] {
      space { set y [expr {$y + [lindex $item 1]}] }
      chan {
        set name [lindex $item 1]
        set base($name) $y
        set y [expr {$y + max(1.0, 0.5 + $trackpitch * $count($name))}]
        set top($name) $y
      }
      row {
        lassign $item kind name type flip
        lassign $plan($name) placed height
        foreach device $placed {
          lassign $device dname w l x nets body fresh half
          set g [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 w $w l $l topc $flip botc [expr {!$flip}]]
          set yc [snap5 [expr {$y + 0.1 + $height / 2.0}]]
          getcell $g child 0 0 parent [snap5 $x]um [snap5 $yc]um
          identify $dname
          if {[lindex $device 8] ne ""} {
            # deep n-well: the transistor's own tap ring is the isolated p-well
            at [expr {$x - 2.5}] [expr {$yc - 2.5}] [expr {$x + 2.5}] [expr {$yc + 2.5}]
            sky130::deep_nwell_draw
          }
        }
        set rowcentre($name) [snap5 [expr {$y + 0.1 + $height / 2.0}]]
        set previous ""
        foreach device $placed {
          lassign $device dname w l x nets body fresh half well
          set half2 [expr {$w / 2.0 + ($type eq "n" ? 0.715 : 0.74)}]
          if {$previous ne "" && $type eq "p"} {
            set reach [expr {min($join, $half2) + 0.18}]
            rect nwell [expr {$previous}] [expr {$rowcentre($name) - $reach}] [expr {$x - $half}] [expr {$rowcentre($name) + $reach}]
          }
          if {!$fresh} {
            set bridge [expr {min($join, $half2) - 0.05}]
            rect locali [expr {$previous - 0.01}] [expr {$rowcentre($name) - $bridge}] [expr {$x - $half + 0.01}] [expr {$rowcentre($name) + $bridge}]
          }
          set join $half2
          set previous [expr {$x + $half}]
        }
        set rowheight($name) $height
        set y [expr {$y + $height + 0.2}]
      }
    }
  }
  global rownets rowy
  set i 0
  foreach net $rownets { set rowy($net) [expr {$y + 0.5 + 0.6 * $i}]; incr i }
  foreach item $stack {
    if {[lindex $item 0] ne "chan"} continue
    set name [lindex $item 1]
    foreach key [array names spans $name,*] {
      set net [lindex [split $key ,] 1]
      set ty [expr {$base($name) + 0.4 + $trackpitch * $tracks($key)}]
      set tracky($name,$net) $ty
      lassign $spans($key) lo hi
      hwire metal2 $ty [expr {$lo - 0.2}] [expr {$hi + 0.2}] 0.38
      if {[info exists colx($net)]} {
        via2 $colx($net) $ty
        via3 $colx($net) $ty
        rect metal3 [expr {$colx($net) - 0.2}] [expr {$ty - 0.31}] [expr {$colx($net) + 0.2}] [expr {$ty + 0.31}]
      }
    }
    foreach which {below above} {
      foreach stub $side($name,$which) {
        lassign $stub row net x width start dir tap
        set ty $tracky($name,$net)
        set from [expr {$rowcentre($row) + $start}]
        if {$tap ne ""} { mcon $x [expr {$from - 0.2}] [expr {$from + 0.2}] }
        vwire metal1 $x $from $ty $width
        via1 $x $ty
      }
    }
  }
  foreach link $links {
    lassign $link net x
    set ys {}
    foreach key [array names tracky *,$net] { lappend ys $tracky($key) }
    set ys [lsort -real $ys]
    if {[llength $ys] < 1} { error "link $net at $x meets no track" }
    if {[info exists rowy($net)]} { lappend ys $rowy($net) }
    vwire metal3 $x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.3
    foreach ty $ys { via2 $x $ty }
  }
  return [expr {$y + 0.5 + 0.6 * [llength $rownets]}]
}

# blocks, as parts of rows: {name w l left gate right ?body? ?well?}

proc ota_n {} {
  return {{ota.XM2 4 2 vo vcn ns} {ota.XM1 4 2 ns vi vss}}
}
proc ota_p {} {
  return {{ota.XM3 4 2 vo vcp ps} {ota.XM4 2 4 ps vbp vdd}}
}

proc tswitch_n {} {
  return {{tswitch.XM5 0.42 0.15 vss rst rst_n} {tswitch.XM3 0.42 0.15 vim rst_n mid}
    {tswitch.XM1 0.42 0.15 mid rst vo}}
}
proc tswitch_well {} {
  return {{tswitch.XM2 0.42 0.15 mid rst vi vim vdd}}
}
proc tswitch_p {} {
  return {{tswitch.XM4 0.42 0.15 vdd rst rst_n}}
}

proc subnet_n {} {
  return {{subnet.XM2 1 0.15 step b bp} {subnet.XM1 0.42 0.15 bp b_n vss}}
}

proc comp_n1 {} {
  return {{comp.XM5 1 2 vss vbn tail} {comp.XM16 1 0.15 tail en source_vo} {comp.XM1 3 1 source_vo vo a}
    {comp.XM2 3 1 x vref source_ref} {comp.XM17 1 0.15 source_ref en tail} {comp.XM12 1 0.15 sink_en en vss}}
}
proc comp_n2 {} {
  return {{comp.XM11 1 2 sink_en vbn y} {comp.XM14 0.42 0.15 d y limit} {comp.XM15 1 2 limit vbn vss}
    {comp.XM8 0.42 0.15 vss en en_n} {comp.XM9 0.42 0.15 x en_n vss} {comp.XM18 0.42 0.15 vss en_n d}}
}
proc comp_p {} {
  return {{comp.XM3 1 4 vdd a a} {comp.XM4 1 4 x a vdd} {comp.XM10 1 1 vdd x y}
    {comp.XM13 0.42 0.5 vdd y d} {comp.XM7 0.42 0.35 vdd en en_n}}
}

proc dff_n {} {
  return {{dff.XM1N 0.42 0.15 vss strobe strobe_n} {dff.XM2N 0.42 0.15 strobe_p strobe_n vss}
    {dff.XM3NA 0.42 0.15 vss strobe_n m_down} {dff.XM3NB 0.42 0.15 m_down d m1}
    {dff.XM4C 0.42 0.15 m2 m1 vss} {dff.XM4D 0.42 0.15 vss clr m2}
    {dff.XM5NB 0.42 0.15 m1 m2 mf_down} {dff.XM5NA 0.42 0.15 mf_down strobe vss}
    {dff.XM6NA 0.42 0.15 vss m2 s_down} {dff.XM6NB 0.42 0.15 s_down strobe_p s1}
    {dff.XM8C 0.42 0.15 b s1 vss} {dff.XM8D 0.42 0.15 vss clr b}
    {dff.XM10NB 0.42 0.15 s1 b sf_down} {dff.XM10NA 0.42 0.15 sf_down strobe_n vss}
    {dff.XM9N 0.42 0.15 b_n b vss} {dff.XM12 0.42 0.15 vss b bit_mid} {dff.XM11 0.42 0.15 bit_mid sel colbit}}
}
proc dff_p1 {} {
  return {{dff.XM1P 0.42 0.35 vdd strobe strobe_n} {dff.XM2P 0.42 0.35 strobe_p strobe_n vdd}
    {dff.XM3PA 0.42 0.35 vdd strobe_p m_up} {dff.XM3PB 0.42 0.35 m_up d m1}
    {dff.XM4A 1.26 0.35 vdd m1 m_series} {dff.XM4B 1.26 0.35 m_series clr m2}
    {dff.XM5PA 0.42 0.35 vdd strobe_n mf_up} {dff.XM5PB 0.42 0.35 mf_up m2 m1}}
}
proc dff_p2 {} {
  return {{dff.XM6PA 0.42 0.35 vdd m2 s_up} {dff.XM6PB 0.42 0.35 s_up strobe_n s1}
    {dff.XM8A 1.26 0.35 vdd s1 s_series} {dff.XM8B 1.26 0.35 s_series clr b}
    {dff.XM10PA 0.42 0.35 vdd strobe sf_up} {dff.XM10PB 0.42 0.35 sf_up b s1}
    {dff.XM9P 0.42 0.35 b_n b vdd}}
}

proc cds_sf_n {} {
  return {{cds_sf.XM2 0.42 0.15 vss sh sh_n} {cds_sf.XM3 0.42 0.15 hold sh vo}
    {cds_sf.XM5 0.42 0.15 vss cds clamp_n} {cds_sf.XM6 0.42 0.15 clamp_n rcl and_mid} {cds_sf.XM7 0.42 0.15 and_mid sel vss}
    {cds_sf.XM12 1 0.5 vsf sf_gate sf_source} {cds_sf.XM13 2 0.15 sf_source sel col} {cds_sf.XM14 0.42 0.15 col sel discharge}
    {cds_sf.XM15 0.42 4 discharge rcl vss}}
}
proc cds_sf_p {} {
  return {{cds_sf.XM1 0.42 0.15 vdd sh sh_n} {cds_sf.XM4 0.42 0.15 hold sh_n vo}
    {cds_sf.XM8 0.42 0.15 vdd cds or_mid} {cds_sf.XM9 0.42 0.15 or_mid rcl clamp_n} {cds_sf.XM10 0.42 0.15 clamp_n sel or_mid}
    {cds_sf.XM11 0.42 0.15 vclamp clamp_n sf_gate}}
}

# floorplan: rows bottom up, then links between channels and drops to the row lines
# b and b_n rise far from the ota's input, so that the latch couples equally little into vi
set stack [list {chan c0} \
  [list row r1 n 0 0.5 [concat [comp_n1] {{gap 1}} [subnet_n] [tswitch_n] [ota_n] {{gap 0.8}} [tswitch_well]]] \
  {chan c1} \
  [list row r2 p 1 0.5 [concat [comp_p] {{gap 1}} [tswitch_p] [ota_p]]] \
  {chan c2} \
  [list row r3 n 0 0.5 [concat [comp_n2] {{gap 1}} [cds_sf_n]]] \
  {chan c3} \
  [list row r4 p 1 0.5 [concat [cds_sf_p] {{gap 1}} [dff_p1] {{gap 1}} [dff_p2]]] \
  {chan c4} \
  [list row r5 n 0 0.5 [dff_n]] \
  {chan c5}]

set links {
  {sink_en 1.4} {strobe_n 2.8} {sh_n 4.2} {y 5.6} {a 7.0} {cds 8.4} {en 9.8} {clamp_n 11.2}
  {x 12.6} {en_n 14.0} {d 15.4} {m2 16.8} {strobe_p 18.2} {b_n 18.9} {m1 19.6} {b 20.3} {vo 21.0}
  {rst 22.4} {rst_n 23.8} {sh 23.8} {rcl 25.2} {sf_gate 28.0} {s1 30.8} {sel 32.2} {clr 33.6}
  {strobe 35.0} {vi 39.5}
}

set pitch 62.0
set reaches {{vss c0 57.0} {vss c2 57.0} {vi c1 47.2} {vo c1 57.5} {bp c1 58.5} {hold c3 59.0} {sf_gate c3 47.0} {vss c4 58.0}}
set top [build 0.3 $stack $reaches $links]
if {$top > $pitch} { error "the rows need [format %.2f $top] um, more than the pitch" }

# capacitors: mirrored ones have the bottom-plate strip on their left
proc mim {name w cx cy mirrored} {
  set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
  if {$mirrored} {
    getcell $g 180 child 0 0 parent [snap5 $cx]um [snap5 $cy]um
  } else {
    getcell $g child 0 0 parent [snap5 $cx]um [snap5 $cy]um
  }
  identify $name
  set sign [expr {$mirrored ? -1 : 1}]
  set mid [expr {$cx - $sign * 0.73}]
  return [list [expr {$mid - $w / 2.0 + 0.195}] [expr {$mid + $w / 2.0 - 0.195}] [expr {$mid + $sign * ($w / 2.0 + 1.4)}]]
}

proc stack {x y} {
  via2 $x $y
  via3 $x $y
  rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
}

proc capacitors {} {
  global tracky
  # integration and subtraction capacitors between shorted dummies
  set cx 52.0
  foreach {name cy} {subnet.XD1 3.2 subnet.XC1 9.6 subnet.XC2 16.0 subnet.XD2 22.4} {
    set plate($name) [concat [mim $name 4.85 $cx $cy 0] $cy]
  }
  foreach {name chan} {subnet.XD1 c0 subnet.XD2 c2} {
    lassign $plate($name) left right strip cy
    hwire metal4 $cy $right $strip 1.0
    hwire metal4 $cy $strip 57.25 0.6
    vwire metal4 57.0 [expr {min($cy, $tracky($chan,vss))}] [expr {max($cy, $tracky($chan,vss))}] 0.5
    stack 57.0 $tracky($chan,vss)
  }
  lassign $plate(subnet.XC1) left right strip low
  lassign $plate(subnet.XC2) left2 right2 strip2 high
  hwire metal4 $low 47.05 $left 1.0
  hwire metal4 $high 47.05 $left2 1.0
  vwire metal4 47.2 [expr {min($low, $tracky(c1,vi))}] [expr {max($high, $tracky(c1,vi))}] 0.5
  stack 47.2 $tracky(c1,vi)
  hwire metal4 $low $strip 57.75 0.6
  vwire metal4 57.5 [expr {min($low, $tracky(c1,vo))}] [expr {max($low, $tracky(c1,vo))}] 0.5
  stack 57.5 $tracky(c1,vo)
  hwire metal4 $high $strip2 58.75 0.6
  vwire metal4 58.5 [expr {min($high, $tracky(c1,bp))}] [expr {max($high, $tracky(c1,bp))}] 0.5
  stack 58.5 $tracky(c1,bp)

  # readout capacitors: C_cds, then C_hold and C_att on one vss plate
  set cx 53.0
  lassign [mim cds_sf.XC2 6.2 $cx 29.5 0] cds_left cds_right cds_strip
  lassign [mim cds_sf.XC1 4.85 $cx 36.6 1] hold_left hold_right hold_strip
  lassign [mim cds_sf.XC3 4.75 $cx 43.0 0] att_left att_right att_strip
  rect metal3 49.9 39.0 55.0 40.6
  hwire metal4 29.5 46.85 $cds_left 0.6
  hwire metal4 43.0 46.85 $att_left 0.6
  vwire metal4 47.0 29.2 43.3 0.5
  stack 47.0 $tracky(c3,sf_gate)
  hwire metal4 36.6 $hold_right 59.25 0.6
  hwire metal4 29.5 $cds_strip 59.25 0.6
  vwire metal4 59.0 29.2 36.9 0.5
  stack 59.0 $tracky(c3,hold)
  hwire metal4 43.0 $att_strip 58.25 0.6
  vwire metal4 58.0 [expr {min(43.0, $tracky(c4,vss))}] 43.3 0.5
  stack 58.0 $tracky(c4,vss)
}
capacitors

# lines across the cell and the ports at its edges
foreach net $colnets {
  vwire metal4 $colx($net) 0 $pitch 0.3
  pin $net metal4 $colx($net) 0.3
}
foreach net $rownets {
  hwire metal2 $rowy($net) 0 $pitch 0.3
  pin $net metal2 0.3 $rowy($net)
}
pin pd metal4 47.2 [expr {$tracky(c1,vi) + 1.0}]

# the photodiode window stays free of devices and of metal above metal 1
set window {51.8 45.8 60.3 54.3}
at 0 0 $pitch $pitch
property FIXED_BBOX [box values]

save pixel
gds write pixel
quit -noprompt
