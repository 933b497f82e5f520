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

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# contacts with the longer enclosure along the wire that they join
proc mcon {x y} { square mcon $x $y 0.085; rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}] }
proc via1 {x y} {
  square via1 $x $y 0.13
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
  rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}
proc via2 {x y} {
  square via2 $x $y 0.14
  rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
  rect metal3 [expr {$x - 0.17}] [expr {$y - 0.21}] [expr {$x + 0.17}] [expr {$y + 0.21}]
}
proc via3 {x y} {
  square via3 $x $y 0.16
  rect metal3 [expr {$x - 0.17}] [expr {$y - 0.21}] [expr {$x + 0.17}] [expr {$y + 0.21}]
  square metal4 $x $y 0.165
}
proc stack23 {x y} { via2 $x $y; via3 $x $y; rect metal3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}] }
proc stack13 {x y} { via1 $x $y; stack23 $x $y }

proc pin {net layer x y} {
  at [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
  label $net FreeSans 0.1 0 0 0 c $layer
  port make
}

# tap strips along a row: p-tap on vss for nfets, n-tap on vdd for pfets
proc tapstrip {type x1 x2 y} {
  at $x1 $y $x2 [expr {$y + 0.17}]
  if {$type eq "n"} { paint psc } else { paint nsc }
  rect locali [expr {$x1 - 0.08}] $y [expr {$x2 + 0.08}] [expr {$y + 0.17}]
  rect [expr {$type eq "n" ? "psd" : "nsd"}] [expr {$x1 - 0.12}] $y [expr {$x2 + 0.12}] [expr {$y + 0.17}]
}

# device geometry: the generator shifts the diffusion away from the gate contact
proc diffshift {type} { return [expr {$type eq "n" ? 0.155 : 0.18}] }
proc gatereach {type} { return [expr {$type eq "n" ? 0.275 : 0.32}] }
proc sdoffset {l} { return [expr {$l / 2.0 + 0.145}] }
proc halfwidth {l} { return [expr {$l / 2.0 + 0.29}] }

# blocks: {name type w l left gate right}; sizes are arguments so that a resized leaf needs one edit

proc ota {{input {4 2}} {cascode {4 2}} {pcascode {4 2}} {source {2 4}}} {
  return [list [concat ota.XM1 n $input vss vi ns] [concat ota.XM2 n $cascode ns vcn vo] \
    [concat ota.XM3 p $pcascode vo vcp ps] [concat ota.XM4 p $source ps vbp vdd]]
}

proc tswitch {{switch {0.42 0.15}} {inverter_n {0.42 0.15}} {inverter_p {0.42 0.15}}} {
  return [list [concat tswitch.XM1 n $switch vo rst mid] [concat tswitch.XM2 n $switch mid rst vi] \
    [concat tswitch.XM3 n $switch mid rst_n vim] [concat tswitch.XM5 n $inverter_n vss rst rst_n] \
    [concat tswitch.XM4 p $inverter_p vdd rst rst_n]]
}

proc subnet {{to_vss {0.42 0.15}} {to_step {1 0.15}}} {
  return [list [concat subnet.XM1 n $to_vss vss b_n bp] [concat subnet.XM2 n $to_step bp b step]]
}

proc comp {{pair {1.5 1}} {tail {0.42 6}} {load {1 4}} {gate_p {0.42 0.5}} {gate_en {0.42 0.15}}
    {pull {0.42 0.15}} {limit {1 2}} {inverter_n {0.42 0.15}} {inverter_p {0.42 0.35}}} {
  return [list [concat comp.XM1 n $pair x vo tail] [concat comp.XM2 n $pair tail vref a] \
    [concat comp.XM5 n $tail tail vbn vss] [concat comp.XM3 p $load a a vdd] [concat comp.XM4 p $load vdd a x] \
    [concat comp.XM13 p $gate_p vdd x pull] [concat comp.XM9 p $gate_en pull en_n d] \
    [concat comp.XM14 n $pull d x limit] [concat comp.XM15 n $limit limit vbn vss] \
    [concat comp.XM18 n $inverter_n vss en_n d] [concat comp.XM8 n $inverter_n vss en en_n] \
    [concat comp.XM7 p $inverter_p vdd en en_n]]
}

proc dff {{n {0.42 0.15}} {p {0.42 0.35}} {clear_p {1.26 0.35}}} {
  set devices {}
  foreach {name type left gate right} {
    XM1N n vss strobe strobe_n  XM1P p vdd strobe strobe_n  XM2N n vss strobe_n strobe_p  XM2P p vdd strobe_n strobe_p
    XM3NA n vss strobe_n m_down  XM3NB n m_down d m1  XM3PA p vdd strobe_p m_up  XM3PB p m_up d m1
    XM4C n vss m1 m2  XM4D n m2 clr vss  XM5NB n m1 m2 mf_down  XM5NA n mf_down strobe vss
    XM5PA p vdd strobe_n mf_up  XM5PB p mf_up m2 m1
    XM6NA n vss m2 s_down  XM6NB n s_down strobe_p s1  XM6PA p vdd m2 s_up  XM6PB p s_up strobe_n s1
    XM8C n vss s1 b  XM8D n b clr vss  XM10NB n s1 b sf_down  XM10NA n sf_down strobe_n vss
    XM10PA p vdd strobe sf_up  XM10PB p sf_up b s1  XM9N n vss b b_n  XM9P p vdd b b_n
    XM12 n vss b bit_mid  XM11 n bit_mid sel colbit
  } {
    lappend devices [concat dff.$name $type [set $type] $left $gate $right]
  }
  lappend devices [concat dff.XM4A p $clear_p vdd m1 m_series] [concat dff.XM4B p $clear_p m_series clr m2]
  lappend devices [concat dff.XM8A p $clear_p vdd s1 s_series] [concat dff.XM8B p $clear_p s_series clr b]
  return $devices
}

proc cds_sf {{hold_n {0.73 0.15}} {hold_p {1.0 0.3}} {clamp_p {0.84 0.25}} {clamp_n {0.63 0.15}}
    {follower {1 0.5}} {select {2 0.15}} {logic {0.42 0.15}} {discharge {0.42 0.5}} {sh_pullup {0.42 8}}} {
  set devices [list [concat cds_sf.XM3 n $hold_n vo sh hold] [concat cds_sf.XM4 p $hold_p vo sh_n hold] \
    [concat cds_sf.XM1 p $sh_pullup vdd sh sh_n] \
    [concat cds_sf.XM16 n $clamp_n vclamp clamp sf_gate] [concat cds_sf.XM11 p $clamp_p vclamp clamp_n sf_gate] \
    [concat cds_sf.XM12 n $follower vsf sf_gate sf_source] [concat cds_sf.XM13 n $select sf_source sel col] \
    [concat cds_sf.XM14 n $logic col sel discharge] [concat cds_sf.XM15 n $discharge discharge rcl vss]]
  foreach {name type left gate right} {
    XM2 n vss sh sh_n  XM5 n vss cds clamp_n  XM6 n clamp_n rcl and_mid  XM7 n and_mid sel vss
    XM8 p vdd cds or_mid  XM9 p or_mid rcl clamp_n  XM10 p clamp_n sel or_mid  XM17 p vdd clamp_n clamp  XM18 n vss clamp_n clamp
  } {
    lappend devices [concat cds_sf.$name $type $logic $left $gate $right]
  }
  return $devices
}

foreach device [concat [ota] [tswitch] [subnet] [comp] [dff] [cds_sf]] {
  set dev([lindex $device 0]) [lrange $device 1 end]
}

# capacitor sides: C_int and C_sub, then C_hold, C_cds and C_att
set subnetcap 4.85
array set readoutcap {hold 4.85 cds 9.0 att 7.68}

# rows: devices side by side, abutted on a shared source or drain of equal width;
# {gap D} leaves room, {at X} sets the next centre, and a leading minus mirrors a device
proc rowplan {items x0} {
  global dev
  set placed {}
  set previous {}
  set extra 0
  set forced ""
  foreach item $items {
    switch [lindex $item 0] {
      gap { set extra [expr {$extra + [lindex $item 1]}]; continue }
      at { set forced [uplevel #0 [list expr [lindex $item 1]]]; continue }
    }
    if {[lindex $item 0] eq "dnw"} {
      # a device in its own deep n-well, its tap ring the isolated p-well
      lassign $item kind name box body ring lift
      lassign $dev($name) type w l left gate right
      set reach [expr {$box / 2.0 + 0.4}]
      if {![llength $previous]} {
        set x [expr {$x0 + $reach}]
      } else {
        set x [expr {[lindex $previous 1] + [halfwidth [lindex $previous 3]] + 0.5 + $reach}]
      }
      set x [snap5 [expr {$x + $extra}]]
      if {$forced ne ""} { set x $forced; set forced "" }
      lappend placed [list dnw $name $x $type $w $l $left $gate $right $box $body $ring $lift]
      set previous [list device [expr {$x + $reach + 0.5 - 0.29}] 0 0 ""]
      set extra 0
      continue
    }
    set name [string trimleft $item -]
    lassign $dev($name) type w l left gate right
    if {[string index $item 0] eq "-"} { lassign [list $right $left] left right }
    if {![llength $previous]} {
      set x [expr {$x0 + [halfwidth $l]}]
      set shared 0
    } else {
      lassign $previous kind px pw pl pright
      set shared [expr {$extra == 0 && $forced eq "" && $pright eq $left && abs($pw - $w) < 1e-6 && [abuts $pl $l]}]
      set x [expr {$px + ($pl + $l) / 2.0 + ($shared ? 0.29 : 0.85)}]
    }
    set x [snap5 [expr {$x + $extra}]]
    if {$forced ne ""} {
      if {$forced < $x - 1e-6} { error "$name cannot sit at $forced, the row reaches $x" }
      set x $forced
      set forced ""
    }
    lappend placed [list device $name $x $type $w $l $left $gate $right $shared]
    set previous [list device $x $w $l $right]
    set extra 0
  }
  return $placed
}

# a shared contact leaves the gate contacts of both devices side by side: their poly, local
# interconnect and poly implant heads must keep their spacing, which short gates cannot
proc abuts {l1 l2} {
  set pitch [expr {($l1 + $l2) / 2.0 + 0.29}]
  set poly [expr {$pitch - max(0.165, $l1 / 2.0) - max(0.165, $l2 / 2.0)}]
  set npc [expr {$pitch - max(0.185, $l1 / 2.0 - 0.115) - max(0.185, $l2 / 2.0 - 0.115)}]
  return [expr {$poly > 0.2099 && $npc > 0.2699}]
}

# terminals of a placed row, heights relative to the row's reference line (the diffusion edge on the gate side)
# each is {net x halfwidth side y kind}; side is gate or sd
proc rowterminals {placed type} {
  set terminals {}
  set g [gatereach $type]
  foreach item $placed {
    if {[lindex $item 0] eq "dnw"} {
      lassign $item kind name x type w l left gate right box body ring lift
      set sd [sdoffset $l]
      set centre [expr {$lift + $w / 2.0 - [diffshift $type]}]
      lappend terminals [list $left [expr {$x - $sd}] 0.13 sd [expr {$lift + $w}] lifted] \
        [list $right [expr {$x + $sd}] 0.13 sd [expr {$lift + $w}] lifted] \
        [list $gate $x 0.145 gate [expr {$lift - $g}] gate] [list $body [expr {$x + 0.79}] 0.13 sd $centre ring] \
        [list $ring [expr {$x + $box / 2.0 + 0.03}] 0.13 sd $centre ring]
      continue
    }
    lassign $item kind name x type w l left gate right shared
    set sd [sdoffset $l]
    if {!$shared} { lappend terminals [list $left [expr {$x - $sd}] 0.13 sd $w source] }
    lappend terminals [list $right [expr {$x + $sd}] 0.13 sd $w source]
    lappend terminals [list $gate $x [expr {max(0.145, $l / 2.0 - 0.02)}] gate [expr {-$g}] gate]
  }
  return $terminals
}

# the stack bottom up: rows {name n|p down|up x0 items} with a channel below, between and above them;
# gate contacts of a "down" row face the channel below it
set trackpitch 0.48
set colnets {vss col vdd vbp vcp vsf colbit step vclamp vref vim vbn vcn}
set rownets {rst clr cds rcl sh en strobe sel}
set i 0
foreach net $colnets { set colx($net) [expr {0.35 + 0.65 * $i}]; incr i }

proc supply {type} { return [expr {$type eq "n" ? "vss" : "vdd"}] }

proc plan {rows manualnets} {
  global plan
  set count [llength $rows]
  for {set c 0} {$c <= $count} {incr c} { set plan(c$c,terms) {} }
  set index 0
  foreach row $rows {
    lassign $row name type dir x0 items
    set placed [rowplan $items $x0]
    set wmax 0
    foreach item $placed { if {[lindex $item 0] eq "device"} { set wmax [expr {max($wmax, [lindex $item 4])}] } }
    set plan($name) [list $type $dir $placed $wmax $index]
    set gatechannel c[expr {$dir eq "down" ? $index : $index + 1}]
    set sdchannel c[expr {$dir eq "down" ? $index + 1 : $index}]
    set plan($name,manual) {}
    foreach terminal [rowterminals $placed $type] {
      lassign $terminal net x half side y kind
      set channel [expr {$side eq "gate" ? $gatechannel : $sdchannel}]
      set from [expr {($channel eq "c$index") ? "above" : "below"}]
      if {$kind eq "source" && $net eq [supply $type]} continue
      if {$net in $manualnets} { lappend plan($name,manual) [list $net $x $side $y]; continue }
      lappend plan($channel,terms) [list $net $x $half $from $name $side $y $kind]
    }
    set xs {}
    set stripend 0
    foreach item $placed {
      if {[lindex $item 0] eq "dnw"} {
        set reach [expr {[lindex $item 9] / 2.0 + 0.4}]
        lappend xs [expr {[lindex $item 2] - $reach}] [expr {[lindex $item 2] + $reach}]
      } else {
        set stripend [expr {max($stripend, [lindex $item 2] + [halfwidth [lindex $item 5]])}]
        lassign $item kind dname x type w l
        lappend xs [expr {$x - [halfwidth $l]}] [expr {$x + [halfwidth $l]}]
      }
    }
    set plan($name,extent) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    set plan($name,stripend) $stripend
    puts [format "row %s: %.2f to %.2f um" $name {*}$plan($name,extent)]
    incr index
  }
  set plan(count) $count
  global reachlist
  foreach reach $reachlist {
    lassign $reach net channel x
    lappend plan($channel,terms) [list $net $x 0.13 none - sd 0 reach]
  }

  # a net with one terminal needs no wire; one that stays among the sources and drains of a row
  # joins over the row's diffusion in metal 2
  global colx rowchannel
  for {set c 0} {$c <= $count} {incr c} {
    foreach term $plan(c$c,terms) {
      lassign $term net x half from row side y kind
      lappend seen($net) [list $c $row $x [expr {$side eq "sd" && $kind eq "source"}]]
      if {$kind eq "reach"} { lappend seen($net) [list $c - $x 0] }
    }
  }
  foreach row $rows { set plan([lindex $row 0],jumpers) {} }
  set local {}
  foreach net [array names seen] {
    if {[info exists colx($net)] || [info exists rowchannel($net)]} continue
    set rowsof [lsort -unique [lmap t $seen($net) {lindex $t 1}]]
    set sources [lsort -unique [lmap t $seen($net) {lindex $t 3}]]
    if {[llength $seen($net)] == 1} { lappend drop $net; continue }
    if {[llength $rowsof] == 1 && $sources eq "1"} {
      set xs [lsort -real [lmap t $seen($net) {lindex $t 2}]]
      lappend local [list $net [lindex $rowsof 0] [lindex $xs 0] [lindex $xs end] $xs]
    }
  }
  foreach candidate [lsort -real -index 2 $local] {
    lassign $candidate net row lo hi xs
    if {[info exists jumperend($row)] && $lo < $jumperend($row) + 0.75} continue
    set jumperend($row) $hi
    lappend plan($row,jumpers) [list $net $lo $hi $xs]
    lappend drop $net
  }
  if {[info exists drop]} {
    for {set c 0} {$c <= $count} {incr c} {
      set plan(c$c,terms) [lsearch -all -inline -not -regexp $plan(c$c,terms) "^([join $drop |]) "]
    }
  }
}

# nets with pieces in several channels, other than the column lines that every piece reaches
proc links {} {
  global plan colx rowchannel
  for {set c 0} {$c <= $plan(count)} {incr c} {
    foreach term $plan(c$c,terms) { lappend where([lindex $term 0]) $c }
  }
  foreach net [array names rowchannel] { lappend where($net) [string range $rowchannel($net) 1 end] }
  set loose {}
  foreach net [lsort [array names where]] {
    if {[info exists colx($net)]} continue
    set channels [lsort -unique -integer $where($net)]
    if {[llength $channels] > 1} { lappend loose [list $net [lindex $channels 0] [lindex $channels end]] }
  }
  return $loose
}

# tracks of one channel: nets in order of their left ends, a net that a stub from below meets under any net from above
proc tracks {channel pitch} {
  global plan colx rowchannel
  array set span {}
  foreach term $plan($channel,terms) {
    lassign $term net x
    if {![info exists span($net)]} { set span($net) [list $x $x] }
    lassign $span($net) lo hi
    set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
  }
  set reaches {}
  foreach link $plan(links) {
    lassign $link net x low high
    if {[info exists span($net)] && [string range $channel 1 end] >= $low && [string range $channel 1 end] <= $high} {
      lappend reaches [list $net $channel $x]
    }
  }
  foreach net [array names span] {
    set extra {}
    if {[info exists colx($net)]} { lappend extra $colx($net) }
    if {[info exists rowchannel($net)] && $rowchannel($net) eq $channel} { lappend extra 0 $pitch }
    foreach reach $reaches { if {[lindex $reach 0] eq $net && [lindex $reach 1] eq $channel} { lappend extra [lindex $reach 2] } }
    foreach x $extra {
      lassign $span($net) lo hi
      set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    set under($net) {}
  }
  foreach low $plan($channel,terms) {
    if {[lindex $low 3] ne "below"} continue
    foreach high $plan($channel,terms) {
      if {[lindex $high 3] ne "above"} continue
      lassign $low net1 x1
      lassign $high net2 x2
      if {$net1 ne $net2 && abs($x1 - $x2) < 0.3999} { lappend under($net2) $net1 }
    }
  }
  set order [lsort -command {apply {{a b} {upvar 1 span span; expr {[lindex $span($a) 0] < [lindex $span($b) 0] ? -1 : 1}}}} [array names span]]
  set done {}
  set track 0
  set assigned {}
  while {[llength $done] < [llength $order]} {
    set edge -1e9
    set now {}
    foreach net $order {
      if {$net in $done} continue
      set ready 1
      foreach other $under($net) { if {$other ni $done} { set ready 0 } }
      if {!$ready || [lindex $span($net) 0] < $edge} continue
      lappend now $net
      lappend assigned [list $net $track {*}$span($net)]
      set edge [expr {[lindex $span($net) 1] + 0.75}]
    }
    if {![llength $now]} {
      set left [lmap net $order {expr {$net in $done ? [continue] : $net}}]
      foreach net $left { puts "  $net under [lmap other $under($net) {expr {$other in $done ? [continue] : $other}}]" }
      error "channel $channel: $left block each other"
    }
    lappend done {*}$now
    incr track
  }
  set plan($channel,tracks) $assigned
  set plan($channel,count) $track
  puts "channel $channel: $track tracks"
}

# metal 3 links up the stack for nets with pieces in several channels, in lanes from x = LANE to LIMIT,
# each as close as it can stand to the net's terminals; lanes are shared by links that do not overlap,
# and a blocked zone {row x1 x2} keeps links that cross that row out of its lanes
proc joinrows {rows manualnets lane limit {blocked {}}} {
  global plan
  plan $rows $manualnets
  set links {}
  set broken [links]
  set broken [lsort -integer -decreasing -command {apply {{a b} {expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $broken]
  # links hemmed in by a blocked zone choose first
  set first {}
  set later {}
  foreach item $broken {
    set hemmed 0
    foreach zone $blocked { if {[lindex $item 1] <= [lindex $zone 0] && [lindex $zone 0] < [lindex $item 2]} { set hemmed 1 } }
    if {$hemmed} { lappend first $item } else { lappend later $item }
  }
  set broken [concat $first $later]
  foreach item $broken {
    lassign $item net low high
    set xs {}
    for {set c $low} {$c <= $high} {incr c} {
      foreach term $plan(c$c,terms) { if {[lindex $term 0] eq $net} { lappend xs [lindex $term 1] } }
    }
    set xs [lsort -real $xs]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    set best ""
    for {set k 0} {$lane + 0.65 * $k <= $limit} {incr k} {
      set x [expr {$lane + 0.65 * $k}]
      set free 1
      foreach zone $blocked {
        lassign $zone row x1 x2
        if {$low <= $row && $row < $high && $x >= $x1 && $x <= $x2} { set free 0 }
      }
      if {[info exists used($k)]} {
        foreach span $used($k) { if {$low <= [lindex $span 1] && $high >= [lindex $span 0]} { set free 0 } }
      }
      if {$free && ($best eq "" || abs($x - $target) < abs([lindex $best 1] - $target))} { set best [list $k $x] }
    }
    if {$best eq ""} { error "no lane left for $net" }
    lassign $best k x
    lappend used($k) [list $low $high]
    lappend links [list $net $x $low $high]
  }
  set plan(links) $links
  foreach link $links { puts [format "link %s at %.2f, c%d to c%d" {*}$link] }
}

# heights bottom up, then devices, taps, wells, stubs and tracks
proc draw {rows y0 pitch} {
  global plan colx trackpitch spine
  set count $plan(count)
  set y $y0
  for {set c 0} {$c <= $count} {incr c} {
    tracks c$c $pitch
    set facing 0
    if {$c > 0 && [lindex $plan([lindex $rows [expr {$c - 1}] 0]) 1] eq "down"} { incr facing }
    if {$c < $count && [lindex $plan([lindex $rows $c 0]) 1] eq "up"} { incr facing }
    set least [lindex {0.6 0.8 1.3} $facing]
    if {$c == 0 || $c == $count} { set least [expr {$facing ? 0.8 : 0.3}] }
    set n $plan(c$c,count)
    if {[info exists plan(c$c,spare)]} { incr n $plan(c$c,spare) }
    set height [expr {$n ? 0.64 + ($n - 1) * $trackpitch : 0}]
    set height [expr {max($height, $least)}]
    set plan(c$c,base) $y
    set plan(c$c,top) [expr {$y + $height}]
    set y [expr {$y + $height}]
    if {$c == $count} break
    set name [lindex $rows $c 0]
    lassign $plan($name) type dir placed wmax
    set g [gatereach $type]
    if {$dir eq "down"} {
      set ref [snap5 [expr {$y + $g + 0.145}]]
      set top [expr {$ref + $wmax}]
    } else {
      set ref [snap5 [expr {$y + $wmax}]]
      set top [expr {$ref + $g + 0.145}]
    }
    set plan($name,ref) $ref
    set plan($name,bottom) $y
    set plan($name,top) $top
    set y $top
  }
  set plan(height) $y

  foreach row $rows {
    set name [lindex $row 0]
    lassign $plan($name) type dir placed wmax index
    set ref $plan($name,ref)
    set sign [expr {$dir eq "down" ? 1 : -1}]
    set shift [diffshift $type]
    lassign $plan($name,extent) xlo xhi

    # devices
    foreach item $placed {
      if {[lindex $item 0] ne "device"} continue
      lassign $item kind dname x type w l
      set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 w $w l $l guard 0 \
        topc [expr {$dir eq "up"}] botc [expr {$dir eq "down"}]]
      set origin [expr {$ref + $sign * ($w / 2.0 - $shift)}]
      getcell $cell child 0 0 parent [snap5 $x]um [snap5 $origin]um
      identify $dname
    }

    foreach item $placed {
      if {[lindex $item 0] ne "dnw"} continue
      lassign $item kind dname x type w l left gate right box body ring lift
      set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 w $w l $l guard 1 \
        topc [expr {$dir eq "up"}] botc [expr {$dir eq "down"}]]
      set origin [snap5 [expr {$ref + $sign * ($lift + $w / 2.0 - $shift)}]]
      getcell $cell child 0 0 parent [snap5 $x]um ${origin}um
      identify $dname
      set half [expr {$box / 2.0}]
      at [expr {$x - $half}] [expr {$origin - $half}] [expr {$x + $half}] [expr {$origin + $half}]
      sky130::deep_nwell_draw
      set plan($name,dnw) [list [expr {$x - $half}] [expr {$origin - $half}] [expr {$x + $half}] [expr {$origin + $half}]]
    }

    # tap strip on the side of the sources, joined to each supply terminal in local interconnect
    set strip [expr {$ref + $sign * ($wmax + 0.27) - ($dir eq "down" ? 0 : 0.17)}]
    set plan($name,strip) $strip
    set from [expr {$type eq "n" ? $spine(vss) - 0.1 : $spine(vdd) - 0.1}]
    tapstrip $type $from [expr {$plan($name,stripend) - 0.12}] $strip
    mcon $spine([supply $type]) [expr {$strip + 0.085}]
    foreach item $placed {
      if {[lindex $item 0] ne "device"} continue
      lassign $item kind dname x type w l left gate right
      foreach net [list $left $right] offset [list -1 1] {
        if {$net ne [supply $type]} continue
        set tx [expr {$x + $offset * [sdoffset $l]}]
        rect locali [expr {$tx - 0.085}] [expr {$ref + $sign * ($w - 0.1)}] [expr {$tx + 0.085}] [expr {$strip + 0.085}]
      }
    }
    if {$type eq "p"} {
      set edge [expr {$ref - $sign * ($g + 0.145 + 0.15)}]
      rect nwell [expr {$from - 0.35}] [expr {$strip + 0.085 + $sign * 0.31}] [expr {$xhi + 0.2}] $edge
    }

    foreach jumper $plan($name,jumpers) {
      lassign $jumper net lo hi xs
      set y [expr {$ref + $sign * 0.21}]
      hwire metal2 $y [expr {$lo - 0.18}] [expr {$hi + 0.18}] 0.26
      foreach x $xs { via1 $x $y }
    }

    # terminals kept for hand wiring, in absolute heights
    set manual {}
    foreach term $plan($name,manual) {
      lassign $term net x side y
      lappend manual [list $net $x $side [expr {$ref + $sign * $y}]]
    }
    set plan($name,manual) $manual
  }

  for {set c 0} {$c <= $count} {incr c} {
    foreach track $plan(c$c,tracks) {
      lassign $track net index lo hi
      set ty [expr {$plan(c$c,base) + 0.32 + $trackpitch * $index}]
      set plan(c$c,$net) $ty
      hwire metal2 $ty [expr {max(0, $lo - 0.2)}] [expr {min($pitch, $hi + 0.2)}] 0.26
      if {[info exists colx($net)]} { stack23 $colx($net) $ty }
    }
    foreach term $plan(c$c,terms) {
      lassign $term net x half from row side y kind
      if {$kind eq "reach"} continue
      lassign $plan($row) type dir
      set ref $plan($row,ref)
      set sign [expr {$dir eq "down" ? 1 : -1}]
      set yend [expr {$ref + $sign * $y}]
      if {$kind eq "ring"} { mcon $x $yend }
      set ty $plan(c$c,$net)
      set beyond [expr {$from eq "below" ? $ty + 0.165 : $ty - 0.165}]
      vwire metal1 $x $yend $beyond 0.26
      set near ""
      if {[info exists vias(c$c,$net)]} {
        foreach other $vias(c$c,$net) { if {abs($other - $x) < 0.43} { set near $other } }
      }
      if {$near eq ""} {
        via1 $x $ty
        lappend vias(c$c,$net) $x
      } else {
        rect metal1 [expr {min($x, $near) - 0.13}] [expr {$ty - 0.165}] [expr {max($x, $near) + 0.13}] [expr {$ty + 0.165}]
      }
    }
  }

  foreach link $plan(links) {
    lassign $link net x low high
    set ys {}
    for {set c $low} {$c <= $high} {incr c} { if {[info exists plan(c$c,$net)]} { lappend ys $plan(c$c,$net) } }
    set ys [lsort -real $ys]
    vwire metal3 $x [expr {[lindex $ys 0] - 0.21}] [expr {[lindex $ys end] + 0.21}] 0.3
    foreach y $ys { via2 $x $y }
  }
}

# floorplan: the transistor stack at the left under the column lines, C_int and C_sub in a column
# at the right edge below the photodiode window, C_cds between the window and the column lines
set pitch 50.0
set spine(vss) 0.35
set spine(vdd) 1.0
set start 1.45
set manualnets {vi sf_gate hold}

# the ota's input sits at the left end of vi's run to the column, the readout's hold and sf_gate
# devices next to the readout capacitors
set ota 16.4
set tswitch 31.0
set readout 22.0
set rows [list \
  [list r1 n down $start {{at 11.5} tswitch.XM5 tswitch.XM1 tswitch.XM3 {at $ota} -ota.XM2 -ota.XM1 {at $tswitch} {dnw tswitch.XM2 5.0 vim vdd 1.6}}] \
  [list r2 p up $start {comp.XM7 comp.XM9 comp.XM13 comp.XM3 comp.XM4 ota.XM3 ota.XM4 tswitch.XM4}] \
  [list r3 n down $start {subnet.XM1 subnet.XM2 dff.XM12 dff.XM11 comp.XM5 comp.XM1 comp.XM2 -comp.XM8 comp.XM18 comp.XM14 comp.XM15}] \
  [list r4 p up $start {dff.XM1P dff.XM2P dff.XM3PA dff.XM3PB dff.XM4A dff.XM4B dff.XM5PA dff.XM5PB
    cds_sf.XM8 cds_sf.XM9 cds_sf.XM10 -cds_sf.XM17 {at $readout} cds_sf.XM4 {gap 0.5} -cds_sf.XM11}] \
  [list r5 n down $start {dff.XM1N dff.XM2N dff.XM3NA dff.XM3NB dff.XM4C dff.XM4D dff.XM5NB dff.XM5NA
    -cds_sf.XM2 cds_sf.XM5 cds_sf.XM6 cds_sf.XM7 cds_sf.XM18 cds_sf.XM14 cds_sf.XM15 {at $readout} cds_sf.XM3 {gap 0.5} -cds_sf.XM16 cds_sf.XM12 cds_sf.XM13}] \
  [list r6 p up $start {dff.XM6PA dff.XM6PB dff.XM8A dff.XM8B dff.XM10PA dff.XM10PB dff.XM9P cds_sf.XM1}] \
  [list r7 n down $start {dff.XM6NA dff.XM6NB dff.XM8C dff.XM8D dff.XM10NB dff.XM10NA dff.XM9N}]]
array set rowchannel {rst c0 en c2 sh c4 cds c4 rcl c4 sel c4 strobe c4 clr c4}

# capacitors: the generator puts the bottom plate's contact strip on the right, or on the left when mirrored
proc mim {name w left bottom mirrored} {
  set cx [expr {$left + $w / 2.0 + ($mirrored ? -0.73 : 0.73)}]
  set cy [expr {$bottom + $w / 2.0}]
  set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
  if {$mirrored} {
    getcell $g 180 child 0 0 parent [snap5 $cx]um [snap5 $cy]um
  } else {
    getcell $g child 0 0 parent [snap5 $cx]um [snap5 $cy]um
  }
  identify $name
  set right [expr {$left + $w}]
  set top [expr {$bottom + $w}]
  set strip [expr {$mirrored ? $left - 1.4 : $right + 1.4}]
  return [dict create left $left right $right bottom $bottom top $top strip $strip \
    plate [list [expr {$mirrored ? $left - 1.66 : $left - 0.2}] [expr {$bottom - 0.2}] [expr {$mirrored ? $right + 0.2 : $right + 1.66}] [expr {$top + 0.2}]]]
}

# the integration and subtraction capacitors with their dummies, bottom up, in a column at the right edge
set capleft [expr {$pitch - 1.91 - $subnetcap}]
set column {subnet.XD1 0 subnet.XC1 0 subnet.XC2 0 subnet.XD2 1}
set stripx [expr {$pitch - 0.51}]
set reachlist [list [list vo c1 $stripx] [list bp c2 $stripx] [list vss c0 $stripx] [list vss c3 [expr {$capleft - 1.4}]]]

# the row lines' channel below the readout keeps a spare track on top for a vss guard
set plan(c4,spare) 1

# links stay clear of the ota's input and of vi's run along the first row
joinrows $rows $manualnets 8.8 [expr {$readout - 1.0}] [list [list 0 [expr {$ota + 0.8}] $pitch] [list 1 [expr {$ota + 0.8}] $pitch]]
draw $rows 0 $pitch
puts "stack height [format %.2f $plan(height)]"
if {$plan(height) > $pitch} { error "the rows need [format %.2f $plan(height)] um, more than the pitch" }

# manual terminals by device: the x of a source or drain on NET, or of the gate
proc terminal {row net side} {
  global plan
  foreach term $plan($row,manual) {
    lassign $term tnet x tside y
    if {$tnet eq $net && $tside eq $side} { return [list $x $y] }
  }
  error "no $side terminal of $net in $row"
}

# a via stack from a terminal's metal 1 up to metal 4; a gate contact is first widened away from
# the diffusion, because its own metal 1 is too short for a via
proc rise {row net side {out 0}} {
  global plan
  lassign [terminal $row $net $side] x y
  lassign $plan($row) type dir placed wmax
  set sign [expr {$dir eq "down" ? 1 : -1}]
  if {$side eq "gate"} {
    set y [expr {$y - $sign * 0.05}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.165}] [expr {$x + 0.145}] [expr {$y + 0.165}]
  } elseif {$out > 0} {
    vwire metal1 $x $y [expr {$y + $sign * ($out + 0.165)}] 0.26
    set y [expr {$y + $sign * $out}]
  } else {
    set y [expr {$y - $sign * 0.21}]
  }
  stack13 $x $y
  return [list $x $y]
}

# C_int and C_sub between their dummies, 1.54 um apart, the least that the bottom plates allow
set index 0
foreach {name mirrored} $column {
  set cap($name) [mim $name $subnetcap $capleft [expr {0.5 + ($subnetcap + 1.54) * $index}] $mirrored]
  incr index
}

# dummies: both plates on vss, joined over the strip, and tied through a track below
foreach name {subnet.XD1 subnet.XD2} {
  set d $cap($name)
  set cy [expr {([dict get $d bottom] + [dict get $d top]) / 2.0}]
  hwire metal4 $cy [dict get $d strip] [expr {([dict get $d left] + [dict get $d right]) / 2.0}] 1.0
}
via2 $stripx $plan(c0,vss)
via2 [expr {$capleft - 1.4}] $plan(c3,vss)

# bottom plates of C_int and C_sub drop to their tracks at the strip
via2 $stripx $plan(c1,vo)
via2 $stripx $plan(c2,bp)
foreach {name net} {subnet.XC1 vo subnet.XC2 bp} {
  set d $cap($name)
  set y $plan([expr {$net eq "vo" ? "c1" : "c2"}],$net)
  if {$y < [dict get $d bottom] + 0.01 || $y > [dict get $d top] - 0.01} { error "$net track at $y misses its plate" }
}

# top plates of C_int and C_sub meet on a strap left of the column, and vi comes in from below
set strapx [expr {$capleft - 0.5}]
lassign [rise r1 vi gate] gx gy
lassign [rise r1 vi sd 0.5] dx dy
set ci $cap(subnet.XC1)
set cs $cap(subnet.XC2)
set cimid [expr {([dict get $ci bottom] + [dict get $ci top]) / 2.0}]
set csmid [expr {([dict get $cs bottom] + [dict get $cs top]) / 2.0}]
foreach y [list $cimid $csmid] { hwire metal4 $y $strapx [expr {$capleft + 0.6}] 1.0 }
vwire metal4 $strapx [expr {$dy - 0.25}] [expr {$csmid + 0.5}] 0.5
vwire metal4 $gx [expr {$gy - 0.165}] [expr {$dy + 0.25}] 0.33
hwire metal4 $dy [expr {$gx - 0.165}] $strapx 0.5
pin pd metal4 $strapx [expr {($cimid + $csmid) / 2.0}]

# vss under vi's run to the strap, from D1's bottom plate, parted around the deep n-well's stack
set d1 [dict get $cap(subnet.XD1) plate]
set low [expr {$dy - 0.6}]
set high [expr {min($dy + 0.55, [dict get $ci bottom] - 1.4)}]
rect metal3 [expr {$gx + 0.5}] $low [expr {$dx - 0.47}] $high
rect metal3 [expr {$dx + 0.47}] $low [expr {[lindex $d1 0] + 0.2}] $high
rect metal3 [expr {$dx - 0.77}] [expr {$dy + 0.7}] [expr {$dx + 0.77}] [expr {$dy + 1.15}]
rect metal3 [expr {$dx - 0.77}] $low [expr {$dx - 0.47}] [expr {$dy + 1.15}]
rect metal3 [expr {$dx + 0.47}] $low [expr {$dx + 0.77}] [expr {$dy + 1.15}]

# readout capacitors: C_att below C_cds, both with sf_gate on top; C_hold left of C_cds's strip
set att [mim cds_sf.XC3 $readoutcap(att) [expr {$capleft - 1.64 - 1.98 - $readoutcap(att)}] [dict get $cap(subnet.XD2) bottom] 0]
set cds [mim cds_sf.XC2 $readoutcap(cds) [expr {[dict get $att right] - $readoutcap(cds) + 0.9}] [expr {max([dict get $att top] + 1.6, $plan(c4,top) + 2.5)}] 1]
set hold [mim cds_sf.XC1 $readoutcap(hold) [expr {[dict get $cds strip] - 0.26 - 1.34 - $readoutcap(hold) - 0.2}] [expr {[dict get $cds bottom] + 3.3}] 1]
via2 [dict get $att strip] $plan(c3,vss)
set d2 [dict get $cap(subnet.XD2) plate]
set ap [dict get $att plate]
rect metal3 [expr {[lindex $ap 2] - 0.1}] [expr {max([lindex $ap 1], [lindex $d2 1])}] [expr {[lindex $d2 0] + 0.1}] [expr {min([lindex $ap 3], [lindex $d2 3])}]

# sf_gate: the clamp pair's shared drain and the follower's gate on one metal 4 spine to C_att and C_cds
lassign [rise r4 sf_gate sd] s1x s1y
lassign [rise r5 sf_gate sd] s2x s2y
lassign [rise r5 sf_gate gate] s3x s3y
set spine_sf [expr {($s1x + $s2x) / 2.0}]
hwire metal4 $s1y $s1x $spine_sf 0.33
hwire metal4 $s2y $s2x $spine_sf 0.33
hwire metal4 $s3y $spine_sf $s3x 0.33
set sfy [expr {([dict get $att top] + [dict get $att bottom]) / 2.0 + 1.5}]
vwire metal4 $spine_sf [expr {min($s1y, $sfy) - 0.165}] [expr {max($s2y, $s3y) + 0.165}] 0.45
hwire metal4 $sfy $spine_sf [expr {[dict get $att left] + 1.0}] 0.5
set joinx [expr {([dict get $att left] + [dict get $att right]) / 2.0}]
vwire metal4 $joinx [expr {[dict get $att top] - 1.0}] [expr {[dict get $cds bottom] + 1.0}] 0.6

# hold: the sample switch's two drains on a spine up to C_hold, whose plate meets C_cds's strip
lassign [rise r4 hold sd] h1x h1y
lassign [rise r5 hold sd] h2x h2y
set spine_h [expr {($h1x + $h2x) / 2.0}]
set holdy [expr {([dict get $hold bottom] + [dict get $hold top]) / 2.0}]
set under [expr {[dict get $hold bottom] - 0.9}]
set into [expr {([dict get $hold left] + [dict get $hold right]) / 2.0}]
vwire metal4 $spine_h [expr {$h1y - 0.165}] [expr {$under + 0.25}] 0.45
hwire metal4 $under $spine_h $into 0.5
vwire metal4 $into $under [expr {[dict get $hold bottom] + 1.0}] 0.5
hwire metal4 $holdy [expr {[dict get $hold right] - 1.0}] [dict get $cds strip] 0.5

# vss under the sensitive metal 4: C_att's and C_hold's bottom plates reach under the spines,
# which cross the row lines between the two readout rows
rect metal3 [expr {$spine_sf - 0.6}] [expr {$s1y + 0.66}] [expr {$spine_sf + 0.98}] [expr {min($s2y, $s3y) - 0.66}]
rect metal3 [expr {$spine_h - 0.6}] [expr {$h1y + 0.66}] [expr {$spine_h + 0.6}] [expr {$h2y - 0.66}]
set attplate [dict get $att plate]
rect metal3 [expr {$spine_sf + 0.6}] [expr {$sfy - 0.7}] [lindex $attplate 0] [expr {$sfy + 0.7}]
rect metal3 [expr {$spine_sf + 0.6}] [expr {$sfy - 0.7}] [expr {$spine_sf + 0.98}] [expr {$s1y + 0.76}]
set holdplate [dict get $hold plate]
rect metal3 [expr {$spine_h - 0.6}] [expr {$h2y + 0.7}] [expr {$spine_h + 0.6}] [expr {$under + 0.6}]
rect metal3 [expr {$spine_h - 0.6}] [expr {$under - 0.6}] [expr {$into + 0.6}] [expr {[lindex $holdplate 1] + 0.1}]
rect metal3 [expr {$joinx - 0.6}] [lindex $attplate 3] [expr {$joinx + 0.6}] [expr {[dict get $cds bottom] - 1.4}]
set guard [expr {$plan(c4,base) + 0.32 + $trackpitch * $plan(c4,count)}]
hwire metal2 $guard [expr {$readout - 1.0}] [expr {[lindex $plan(r5,extent) 1] + 0.3}] 0.26
via2 $spine_h $guard
set tie [expr {$s3x + 0.17 + 0.4}]
rect metal3 $tie [expr {$sfy + 0.7}] [expr {$tie + 0.6}] [lindex $holdplate 1]

# column lines up the cell in metal 4, row lines across it in metal 2, each labelled at its edge
foreach net $colnets {
  vwire metal4 $colx($net) 0 $pitch 0.3
  pin $net metal4 $colx($net) 0.3
}
foreach net {vss vdd} {
  vwire metal1 $spine($net) 0 $pitch 0.26
  set y [expr {($plan(r1,bottom) + $plan(r1,top)) / 2.0 + ($net eq "vss" ? 0 : 1.0)}]
  hwire metal1 $y $spine($net) $colx($net) 0.26
  stack13 $colx($net) $y
}
foreach net $rownets {
  pin $net metal2 0.3 $plan($rowchannel($net),$net)
}

# cell boundary; the photodiode window is its top right 8.1 um square, where nothing is drawn
at 0 0 $pitch $pitch
property FIXED_BBOX [box values]

save pixel
gds write pixel
quit -noprompt
