drc off
snap internal
units microns
load integ1 -force

set pitch 0.6
set mode plan

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# generated cells

proc read_mag {def} {
    global magcache
    if {[info exists magcache($def)]} {
        return $magcache($def)
    }
    writeall force $def
    set handle [open $def.mag]
    set layer ""
    set shapes [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        set fields [split $line]
        if {[lindex $fields 0] eq "rect" && $layer ne "checkpaint"} {
            dict lappend shapes $layer [lmap value [lrange $fields 1 4] {expr {$value * 0.005}}]
        }
    }
    close $handle
    set magcache($def) $shapes
    return $shapes
}

proc merge {rects} {
    set boxes $rects
    set changed 1
    while {$changed} {
        set changed 0
        set out {}
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            set merged 0
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] a1 b1 a2 b2
                if {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2} {
                    lset out $i [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
                    set merged 1
                    set changed 1
                    break
                }
            }
            if {!$merged} {
                lappend out $box
            }
        }
        set boxes $out
    }
    return [lsort -real -index 0 $boxes]
}

# place a generated device with its lower left corner at (x, y); its via1 pads,
# in the top cell's coordinates, are kept as mid (across the device's centre
# line), top or bottom, and its poly contacts as poly
proc place {name generator x y args} {
    global pads
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator $name {*}$args
    set bbox [box values]
    set shapes [read_mag [instance list celldef $name]]
    set xs {}
    set ys {}
    dict for {layer rects} $shapes {
        foreach r $rects {
            lappend xs [lindex $r 0] [lindex $r 2]
            lappend ys [lindex $r 1] [lindex $r 3]
        }
    }
    set dx [expr {[lindex $bbox 0] - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {[lindex $bbox 1] - [tcl::mathfunc::min {*}$ys]}]
    foreach kind {mid top bottom poly} {
        set pads($name,$kind) {}
    }
    if {[dict exists $shapes polycont]} {
        foreach r [merge [dict get $shapes polycont]] {
            lassign $r x1 y1 x2 y2
            lappend pads($name,poly) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    if {[dict exists $shapes via1]} {
        foreach r [merge [dict get $shapes via1]] {
            lassign $r x1 y1 x2 y2
            set kind [expr {$y1 <= 0 && $y2 >= 0 ? "mid" : ($y1 > 0 ? "top" : "bottom")}]
            lappend pads($name,$kind) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return $bbox
}

# channels of metal3 tracks; every connection is a via on a track, and tracks,
# trunks and labels are drawn once every device is in place

proc use {chan side net} {
    global uses
    lappend uses($chan,$side) $net
}

# a channel has a lower half for the pads below it and an upper half for the
# pads above, so that stubs from the two sides never cross; a net on both sides
# gets a track in each half and a trunk between them
proc channel {chan base} {
    global uses track_y pitch mode
    if {$mode eq "plan"} {
        return $base
    }
    set slot 0
    foreach side {below above} {
        if {![info exists uses($chan,$side)]} {
            continue
        }
        foreach net [spread [lsort -unique $uses($chan,$side)]] {
            set track_y(${chan}_$side,$net) [expr {$base + ($slot + 0.5) * $pitch}]
            incr slot
        }
    }
    return [expr {$base + $slot * $pitch}]
}

# the two nets of a differential pair go to opposite ends of a channel half
proc spread {nets} {
    set first {vgp dn op fp zn}
    set second {vgn dp on fn zp}
    set head {}
    set middle {}
    set tail {}
    foreach net $nets {
        if {[lsearch -exact $first $net] >= 0} {
            lappend head $net
        } elseif {[lsearch -exact $second $net] >= 0} {
            set tail [linsert $tail 0 $net]
        } else {
            lappend middle $net
        }
    }
    return [concat $head $middle $tail]
}

proc reach {chan net x} {
    global reach_x
    lappend reach_x($chan,$net) $x
}

# metal2 from a pad at (x, y) to its track, via2 on the track; side says where
# the pad lies seen from the channel. Stubs are drawn once every channel has its
# place.
proc stub {chan side net x y} {
    global mode stubs
    if {$mode eq "plan"} {
        use $chan $side $net
        return
    }
    lappend stubs [list ${chan}_$side $net $x $y]
}

proc draw_stubs {} {
    global stubs track_y m2
    foreach item $stubs {
        lassign $item chan net x y
        if {![info exists track_y($chan,$net)]} {
            error "net $net has no track in channel $chan"
        }
        set yt $track_y($chan,$net)
        set y1 [expr {min($y, $yt - 0.15)}]
        set y2 [expr {max($y, $yt + 0.15)}]
        rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        square via2 $x $yt 0.1
        lappend m2 [list $x $y1 $y2 $net]
        reach $chan $net $x
    }
}

# devices

proc mos {name kind x y sd below above width length fingers drain gate source} {
    global mode pads
    set sd_chan [expr {$sd eq "down" ? $below : $above}]
    set gate_chan [expr {$sd eq "down" ? $above : $below}]
    set sd_side [expr {$sd eq "down" ? "above" : "below"}]
    set gate_side [expr {$sd eq "down" ? "below" : "above"}]
    if {$mode eq "plan"} {
        stub $sd_chan $sd_side $drain 0 0
        stub $sd_chan $sd_side $source 0 0
        stub $gate_chan $gate_side $gate 0 0
        return {0 0 0 0}
    }
    set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set contacts [expr {$sd eq "down" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set bbox [place $name $generator $x $y w $width l $length nf $fingers guard 0 conn_gates 1 viagate 0 {*}$contacts]
    set column 0
    foreach pad $pads($name,mid) {
        lassign $pad x1 y1 x2 y2
        set net [expr {$column % 2 == 0 ? $drain : $source}]
        set from [expr {$sd eq "down" ? $y1 + 0.1 : $y2 - 0.1}]
        stub $sd_chan $sd_side $net [expr {($x1 + $x2) / 2.0}] $from
        incr column
    }
    # the gate takes a metal1 riser from one contact, clear of the source and
    # drain metal2, to a via1; the quad's two rows use different fingers, so that
    # the stubs of vgp and vgn do not meet between the rows
    set gates $pads($name,poly)
    set index [expr {$sd eq "down" ? [llength $gates] / 2 : ([llength $gates] - 1) / 2}]
    lassign [lindex $gates $index] x1 y1 x2 y2
    set xg [expr {($x1 + $x2) / 2.0}]
    if {$sd eq "down"} {
        set yv [expr {$y2 + 0.45}]
        rect metal1 [expr {$xg - 0.15}] [expr {($y1 + $y2) / 2.0}] [expr {$xg + 0.15}] [expr {$yv + 0.15}]
        square via1 $xg $yv 0.1
        stub $gate_chan $gate_side $gate $xg [expr {$yv - 0.15}]
    } else {
        set yv [expr {$y1 - 0.45}]
        rect metal1 [expr {$xg - 0.15}] [expr {$yv - 0.15}] [expr {$xg + 0.15}] [expr {($y1 + $y2) / 2.0}]
        square via1 $xg $yv 0.1
        stub $gate_chan $gate_side $gate $xg [expr {$yv + 0.15}]
    }
    return $bbox
}

# substrate or well ties along a row on its source and drain side, joined to
# the supply track at the left end
proc ties {kind x1 x2 y chan side} {
    global mode
    set net [expr {$kind eq "n" ? "vssa" : "vdda"}]
    if {$mode eq "plan"} {
        stub $chan $side $net 0 0
        return
    }
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    square via1 [expr {$x1 + 0.3}] $y 0.1
    set from [expr {$side eq "above" ? $y + 0.15 : $y - 0.15}]
    stub $chan $side $net [expr {$x1 + 0.3}] $from
}

# one row of transistors from x, bottoms at y; returns its top edge
proc mos_row {row kind x y sd below above devices} {
    global mode row_end
    set gap 0.7
    set left $x
    set top $y
    foreach device $devices {
        lassign $device name width length fingers drain gate source
        set bbox [mos $name $kind $x $y $sd $below $above $width $length $fingers $drain $gate $source]
        set x [expr {[lindex $bbox 2] + $gap}]
        set top [expr {max($top, [lindex $bbox 3])}]
    }
    set row_end($row) $x
    if {$kind eq "p" && $mode eq "draw"} {
        if {$sd eq "down"} {
            rect nwell [expr {$left - 1.6}] [expr {$y - 1.3}] [expr {$x + 0.3}] [expr {$top + 0.4}]
        } else {
            rect nwell [expr {$left - 1.6}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$top + 1.3}]
        }
    }
    if {$sd eq "down"} {
        ties $kind [expr {$left - 1.0}] $x [expr {$y - 0.7}] $below above
        return $top
    }
    ties $kind [expr {$left - 1.0}] $x [expr {$top + 0.7}] $above below
    return [expr {$top + 1.0}]
}

# rppd segments side by side, each {top bottom}; tops join the channel above,
# bottoms the channel below
proc res_row {name x y length below above segments} {
    global mode pads
    if {$mode eq "plan"} {
        foreach segment $segments {
            stub $above below [lindex $segment 0] 0 0
            stub $below above [lindex $segment 1] 0 0
        }
        return {0 0 0 0}
    }
    set bbox [place $name rppd $x $y w 1 l $length nx [llength $segments] guard 0 bar 0]
    foreach segment $segments top $pads($name,top) bottom $pads($name,bottom) {
        lassign $top x1 y1 x2 y2
        stub $above below [lindex $segment 0] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        lassign $bottom x1 y1 x2 y2
        stub $below above [lindex $segment 1] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
    return $bbox
}

# metal4 lines and trunks

# the virtual grounds keep 1.2 um from other metal4
proc m4_free {x y1 y2 net} {
    global m4
    foreach segment $m4 {
        lassign $segment sx sy1 sy2 snet
        set clearance [expr {$snet ne $net && ($net in {vgp vgn} || $snet in {vgp vgn}) ? 1.2 : 0.55}]
        if {($snet ne $net || $sx != $x) && abs($sx - $x) < $clearance && $y1 < $sy2 + 0.3 && $sy1 < $y2 + 0.3} {
            return 0
        }
    }
    return 1
}

proc m4_line {net x y1 y2} {
    global m4
    if {![m4_free $x $y1 $y2 $net]} {
        error "metal4 of $net at x = $x runs into another net"
    }
    rect metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    lappend m4 [list $x $y1 $y2 $net]
}

# a metal4 line from (x, y) down to the net's track in chan, drawn with the stubs
proc drop {chan net x y} {
    global mode drops
    if {$mode eq "plan"} {
        use $chan above $net
        return
    }
    lappend drops [list ${chan}_above $net $x $y]
}

proc draw_drops {} {
    global drops track_y
    foreach item $drops {
        lassign $item chan net x y
        set yt $track_y($chan,$net)
        m4_line $net $x $yt $y
        square via3 $x $yt 0.1
        reach $chan $net $x
    }
}

# every net with tracks in more than one channel gets a metal4 trunk through
# all of them, placed at the free position nearest the middle of its vias
proc trunks {left right} {
    global track_y reach_x
    set nets {}
    foreach key [array names track_y] {
        lassign [split $key ,] chan net
        dict lappend nets $net $chan
    }
    dict for {net chans} $nets {
        if {[llength $chans] < 2} {
            continue
        }
        set ys {}
        set xs {}
        foreach chan $chans {
            lappend ys $track_y($chan,$net)
            if {[info exists reach_x($chan,$net)]} {
                lappend xs {*}$reach_x($chan,$net)
            }
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set xs [lsort -real $xs]
        set middle [snap [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.6) * 0.6}]]
        set found ""
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.6}]
            if {$x > $left && $x < $right && [m4_free $x $y1 $y2 $net]} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            error "no room for the trunk of $net"
        }
        m4_line $net $found $y1 $y2
        foreach chan $chans {
            square via3 $found $track_y($chan,$net) 0.1
            reach $chan $net $found
        }
    }
}

proc tracks {} {
    global track_y reach_x
    foreach key [array names track_y] {
        if {![info exists reach_x($key)]} {
            error "track $key has no connection"
        }
        set xs $reach_x($key)
        set y $track_y($key)
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
    }
}

proc labels {ports} {
    global track_y reach_x
    foreach net $ports {
        set best ""
        foreach key [array names track_y *,$net] {
            if {$best eq "" || $track_y($key) < $track_y($best)} {
                set best $key
            }
        }
        if {$best eq ""} {
            error "port $net has no track"
        }
        set x [expr {[tcl::mathfunc::min {*}$reach_x($best)] - 0.1}]
        rect metal3 [expr {$x - 0.1}] [expr {$track_y($best) - 0.1}] [expr {$x + 0.1}] [expr {$track_y($best) + 0.1}]
        label $net c metal3
        port make
    }
}

# two metal2 wires of different nets closer than the spacing rule
proc check_m2 {} {
    global m2
    set count [llength $m2]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $m2 $i] x y1 y2 net
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $m2 $j] sx sy1 sy2 snet
            if {($snet ne $net || $sx != $x) && abs($sx - $x) < 0.41 && $y1 < $sy2 + 0.21 && $sy1 < $y2 + 0.21} {
                error "metal2 of $net and $snet meet near ($x, $y1)"
            }
        }
    }
}

# capacitors

proc cap {name x y width} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::cap_cmim $name w $width l $width
}

# metal5 tab below a capacitor's plate with a via4 in the gap, then a metal4 line down
proc bottom_plate {chan net x plate_bottom} {
    global mode
    if {$mode eq "draw"} {
        set y [expr {$plate_bottom - 0.5}]
        rect metal5 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] $plate_bottom
        square via4 $x $y 0.1
    }
    drop $chan $net $x [expr {$plate_bottom - 0.5}]
}

# from a metal6 top plate at (x, y), through TopVia1 to a metal5 island with a
# via4 at (x + offset, y), then a metal4 line down
proc top_plate {chan net x y offset} {
    global mode
    if {$mode eq "draw"} {
        rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        square via5 $x $y 0.31
        rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + $offset + 0.25}] [expr {$y + 0.5}]
        square via4 [expr {$x + $offset}] $y 0.1
    }
    drop $chan $net [expr {$x + $offset}] $y
}

# the integrating capacitors: unit capacitors in two halves, fp on the left and
# fn on the right as mirror images, inside a ring of dummies tied to vssa. In each
# half the bank bits sit in the bottom rows and C0 above them; three more dummies
# (D) next to the ring take the place of C0 units, because the array's own wiring
# adds about three units between the virtual ground and the output. Neighbours of
# one net share their metal5, so that every net leaves the array on one metal4
# line, and the lines of the two virtual grounds run far apart.
set bank {
    {3 3 3 3 3 3}
    {3 3 2 2 2 2}
    {1 1 0 C C C}
    {C C C C C C}
    {D C C C C C}
    {D C C C C C}
    {D C C C C C}
}

# the unit of each net that takes its via4, as {row column} of the half
set exits {3 {0 1} 2 {1 4} 1 {2 0} 0 {2 2} C {2 3}}

proc unit_net {i j} {
    global bank
    if {$i == 0 || $i == 13 || $j == 0 || $j == 8} {
        return vssa
    }
    set side [expr {$i <= 6 ? "p" : "n"}]
    set column [expr {$i <= 6 ? $i - 1 : 12 - $i}]
    set code [lindex $bank [expr {$j - 1}] $column]
    if {$code eq "D"} {
        return vssa
    }
    return [expr {$code eq "C" ? "vg$side" : "b$side$code"}]
}

proc cap_array {x0 y0 chan} {
    global mode exits
    set px 5.4
    set py 5.68
    set plate 4.68

    # one exit a net: a tab below the unit, a via4 in the gap and a line down
    foreach side {p n} {
        dict for {code place} $exits {
            lassign $place row column
            set i [expr {$side eq "p" ? $column + 1 : 12 - $column}]
            set x [expr {$x0 + $i * $px + $plate / 2}]
            set yu [expr {$y0 + ($row + 1) * $py}]
            if {$mode eq "draw"} {
                rect metal5 [expr {$x - 0.145}] [expr {$yu - 0.645}] [expr {$x + 0.145}] $yu
                square via4 $x [expr {$yu - 0.5}] 0.1
            }
            drop $chan [expr {$code eq "C" ? "vg$side" : "b$side$code"}] $x [expr {$yu - 0.5}]
        }
    }

    if {$mode eq "draw"} {
        for {set i 0} {$i < 14} {incr i} {
            for {set j 0} {$j < 9} {incr j} {
                set xu [expr {$x0 + $i * $px}]
                set yu [expr {$y0 + $j * $py}]
                cap cu_${i}_$j $xu $yu 3.48
                set net [unit_net $i $j]
                if {$i < 13 && [unit_net [expr {$i + 1}] $j] eq $net} {
                    rect metal5 [expr {$xu + $plate}] [expr {$yu + $plate / 2 - 0.5}] [expr {$xu + $px}] [expr {$yu + $plate / 2 + 0.5}]
                }
                if {$j < 8 && [unit_net $i [expr {$j + 1}]] eq $net} {
                    rect metal5 [expr {$xu + $plate / 2 - 0.5}] [expr {$yu + $plate}] [expr {$xu + $plate / 2 + 0.5}] [expr {$yu + $py}]
                }
            }
        }

        # top plates: a strap a row in each half, and the inner dummies tied to
        # the ring, which is joined on metal6
        for {set j 1} {$j < 8} {incr j} {
            set yc [expr {$y0 + $j * $py + $plate / 2}]
            set first [expr {[unit_net 1 $j] eq "vssa" ? 2 : 1}]
            rect metal6 [expr {$x0 + $first * $px + 0.8}] [expr {$yc - 1.54}] [expr {$x0 + 6 * $px + $plate - 0.8}] [expr {$yc + 1.54}]
            rect metal6 [expr {$x0 + 7 * $px + 0.8}] [expr {$yc - 1.54}] [expr {$x0 + (13 - $first) * $px + $plate - 0.8}] [expr {$yc + 1.54}]
            if {$first == 2} {
                rect metal6 [expr {$x0 + $plate / 2}] [expr {$yc - 1.0}] [expr {$x0 + $px + $plate / 2}] [expr {$yc + 1.0}]
                rect metal6 [expr {$x0 + 12 * $px + $plate / 2}] [expr {$yc - 1.0}] [expr {$x0 + 13 * $px + $plate / 2}] [expr {$yc + 1.0}]
            }
        }
        foreach {i1 j1 i2 j2} {0 0 13 0  0 8 13 8  0 0 0 8  13 0 13 8} {
            set xa [expr {$x0 + $i1 * $px + $plate / 2}]
            set ya [expr {$y0 + $j1 * $py + $plate / 2}]
            set xb [expr {$x0 + $i2 * $px + $plate / 2}]
            set yb [expr {$y0 + $j2 * $py + $plate / 2}]
            rect metal6 [expr {$xa - 1.0}] [expr {$ya - 1.0}] [expr {$xb + 1.0}] [expr {$yb + 1.0}]
        }
    }

    # ring to vssa below its corner unit
    set xc [expr {$x0 + $plate / 2}]
    if {$mode eq "draw"} {
        rect metal5 [expr {$xc - 0.5}] [expr {$y0 - 3.0}] [expr {$xc + 0.5}] $y0
        rect metal6 [expr {$xc - 1.0}] [expr {$y0 - 3.0}] [expr {$xc + 1.0}] [expr {$y0 + 1.0}]
        square via5 $xc [expr {$y0 - 2.3}] 0.31
        square via4 $xc [expr {$y0 - 1.2}] 0.1
    }
    drop $chan vssa $xc [expr {$y0 - 1.2}]

    # fp and fn on TopMetal2 spines, down to metal4 below the array
    foreach {side column} {p 3 n 10} {
        set xs [expr {$x0 + $column * $px + $plate / 2}]
        set ys [expr {$y0 - 3.0}]
        if {$mode eq "draw"} {
            rect metal7 [expr {$xs - 1.0}] [expr {$ys - 1.0}] [expr {$xs + 1.0}] [expr {$y0 + 7 * $py + $plate / 2 + 1.0}]
            for {set j 1} {$j < 8} {incr j} {
                square via6 $xs [expr {$y0 + $j * $py + $plate / 2}] 0.95
            }
            square via6 $xs $ys 0.95
            rect metal6 [expr {$xs - 1.0}] [expr {$ys - 2.6}] [expr {$xs + 1.0}] [expr {$ys + 1.0}]
            square via5 $xs [expr {$ys - 1.9}] 0.31
            rect metal5 [expr {$xs - 0.5}] [expr {$ys - 2.4}] [expr {$xs + 2.95}] [expr {$ys - 1.4}]
            square via4 [expr {$xs + 2.7}] [expr {$ys - 1.9}] 0.1
        }
        drop $chan f$side [expr {$xs + 2.7}] [expr {$ys - 1.9}]
    }
    return [expr {$x0 + 14 * $px}]
}

# Miller and common-mode sensing capacitors in a column beside the array
proc cap_column {x0 y0 chan} {
    global mode
    set widest [expr {14.78 + 1.2}]
    set island [expr {$x0 + $widest + 1.2}]
    set y $y0
    foreach {name width top bottom} {Ccp 14.78 zp op  Ccn 14.78 zn on  Csp 8.11 sns op  Csn 8.11 sns on} {
        set plate [expr {$width + 1.2}]
        if {$mode eq "draw"} {
            cap $name $x0 $y $width
        }
        bottom_plate $chan $bottom [expr {$x0 + ($bottom eq "op" ? 1.0 : 2.0)}] $y
        set yc [expr {$y + $plate / 2}]
        if {$mode eq "draw"} {
            rect metal6 [expr {$x0 + $plate - 1.0}] [expr {$yc - 1.0}] $island [expr {$yc + 1.0}]
        }
        set offset [dict get {zp 0.85 zn 1.45 sns 2.05} $top]
        top_plate $chan $top $island $yc $offset
        set y [expr {$y + $plate + 2.0}]
    }
    return [expr {$island + 3.0}]
}

# floorplan, from the bottom: bias and tail, second-stage loads, the PMOS of
# both stages, the input quad, switches, resistors, capacitors. The quad sits
# between the PMOS loads (dn, dp) and the switches (vgp, vgn).
set rows {
    n0 n down {
        {Mb 8 4 1 ib ib vssa}
        {Mpb 8 4 1 pb ib vssa}
        {Mct 8 4 4 ct ib vssa}
        {Mt1 8 4 8 tail ib vssa}
    }
    n1 n down {
        {Mt2 8 4 9 tail ib vssa}
    }
    n2 n up {
        {MPib 0.5 0.13 1 ib enb vssa}
        {Mlp 4 1 17 op nl vssa}
        {Mbl 4 1 1 nl nl vssa}
        {Mln 4 1 17 on nl vssa}
        {MPnl 0.5 0.13 1 nl enb vssa}
    }
    p1 p down {
        {Mc3 4 0.3 1 cmo cmo vdda}
        {Mpl 2 0.3 1 nl pb vdda}
        {MPdn 0.5 0.13 1 dn en vdda}
        {M5 4 0.2 6 on dn vdda}
        {M3 4 0.3 2 dn cmc vdda}
        {M3f 3.65 0.3 2 dn pf vdda}
        {Mpf 1.57 0.3 1 pf pf vdda}
        {M4f 3.65 0.3 2 dp pf vdda}
        {M4 4 0.3 2 dp cmc vdda}
        {M6 4 0.2 6 op dp vdda}
        {MPdp 0.5 0.13 1 dp en vdda}
        {Mpd 2 0.3 1 pb pb vdda}
        {Mc4 4 0.3 1 cmd cmd vdda}
    }
    n4 n down {
        {Md3 4 0.4 1 vssa vssa vssa}
        {M2b 4 0.4 4 dp vgn tail}
        {M1b 4 0.4 4 dn vgp tail}
        {Md4 4 0.4 1 vssa vssa vssa}
        {Mc1 4 0.4 2 cmo sns ct}
        {Mc2 4 0.4 2 cmd vcm ct}
    }
    n3 n up {
        {Md1 4 0.4 1 vssa vssa vssa}
        {M1a 4 0.4 4 dn vgp tail}
        {M2a 4 0.4 4 dp vgn tail}
        {Md2 4 0.4 1 vssa vssa vssa}
        {Mr1 2 0.4 1 pf vgp tail}
        {Mr2 2 0.4 1 pf vgn tail}
    }
    n5 n down {
        {MIt0n 0.5 0.13 1 trimb0 trim0 vssa}
        {MIt1n 0.5 0.13 1 trimb1 trim1 vssa}
        {MIt2n 0.5 0.13 1 trimb2 trim2 vssa}
        {MIt3n 0.5 0.13 1 trimb3 trim3 vssa}
        {MIrn 0.5 0.13 1 rstb rst vssa}
        {MIsn 0.5 0.13 1 tselb tsel vssa}
        {MIen 0.5 0.13 1 enb en vssa}
        {MS0pn 0.5 0.13 1 bp0 trim0 vgp}
        {MS1pn 1 0.13 1 bp1 trim1 vgp}
        {MS2pn 2 0.13 1 bp2 trim2 vgp}
        {MS3pn 4 0.13 1 bp3 trim3 vgp}
        {MRpn 4 0.13 1 fp rst vgp}
        {MTpn 2 0.13 1 op tsel atp}
        {MTnn 2 0.13 1 on tsel atn}
        {MRnn 4 0.13 1 fn rst vgn}
        {MS3nn 4 0.13 1 bn3 trim3 vgn}
        {MS2nn 2 0.13 1 bn2 trim2 vgn}
        {MS1nn 1 0.13 1 bn1 trim1 vgn}
        {MS0nn 0.5 0.13 1 bn0 trim0 vgn}
    }
    p0 p up {
        {MIt0p 1 0.13 1 trimb0 trim0 vdda}
        {MIt1p 1 0.13 1 trimb1 trim1 vdda}
        {MIt2p 1 0.13 1 trimb2 trim2 vdda}
        {MIt3p 1 0.13 1 trimb3 trim3 vdda}
        {MIrp 1 0.13 1 rstb rst vdda}
        {MIsp 1 0.13 1 tselb tsel vdda}
        {MIep 1 0.13 1 enb en vdda}
        {MS0pp 1 0.13 1 bp0 trimb0 vgp}
        {MS1pp 2 0.13 1 bp1 trimb1 vgp}
        {MS2pp 4 0.13 1 bp2 trimb2 vgp}
        {MS3pp 8 0.13 1 bp3 trimb3 vgp}
        {MRpp 8 0.13 1 fp rstb vgp}
        {MTpp 4 0.13 1 op tselb atp}
        {MTnp 4 0.13 1 on tselb atn}
        {MRnp 8 0.13 1 fn rstb vgn}
        {MS3np 8 0.13 1 bn3 trimb3 vgn}
        {MS2np 4 0.13 1 bn2 trimb2 vgn}
        {MS1np 2 0.13 1 bn1 trimb1 vgn}
        {MS0np 1 0.13 1 bn0 trimb0 vgn}
    }
}

# the input resistors interleaved ABBA, both ends at the bottom next to the
# switches, and the sensing resistors likewise; every array has a dummy at each end
set resistors {
    R1 9.46 {
        {vssa vssa} {rp1 ip} {rn1 in} {rn1 rn2} {rp1 rp2} {rp3 rp2} {rn3 rn2} {rn3 vgn} {rp3 vgp} {vssa vssa}
    }
    Rs 19.19 {
        {vssa vssa} {op sp1} {sn1 on} {sn1 sn2} {sp2 sp1} {sp2 sp3} {sn3 sn2} {sn3 sn4} {sp4 sp3}
        {sp4 sp5} {sn5 sn4} {sn5 sn6} {sp6 sp5} {sp6 sp7} {sn7 sn6} {sns sn7} {sns sp7} {vssa vssa}
    }
}

set ports {ip in op on fp fn vgp vgn cmo cmc vcm ib trim0 trim1 trim2 trim3 rst tsel atp atn en vdda vssa}

proc build {} {
    global rows resistors row_end
    set left 2.0
    set chan 0
    set y [channel c0 0.0]
    foreach {name kind sd devices} $rows {
        set base($name) [expr {$y + 1.2}]
        set top [mos_row $name $kind $left $base($name) $sd c$chan c[expr {$chan + 1}] $devices]
        incr chan
        set y [channel c$chan [expr {$top + 0.6}]]
        set channel_top(c$chan) $y
    }

    # the zero resistors beside the PMOS row, the Miller and sensing capacitors
    # above them, both joined to channel c3 where the outputs run
    set x 0.0
    foreach name {p1 n4 n3 n5 p0} {
        set x [expr {max($x, $row_end($name) + 2.0)}]
    }
    set bbox [res_row Rz $x $base(p1) 2.8 c3 c4 {{vssa vssa} {zn dn} {zp dp} {vssa vssa}}]
    cap_column [expr {[lindex $bbox 2] + 2.0}] [expr {$channel_top(c3) + 1.5}] c3

    set x $left
    set top $y
    foreach {name length segments} $resistors {
        set bbox [res_row $name $x [expr {$y + 0.8}] $length c$chan c[expr {$chan + 1}] $segments]
        set x [expr {[lindex $bbox 2] + 2.0}]
        set top [expr {max($top, [lindex $bbox 3])}]
    }
    incr chan
    set y [channel c$chan [expr {$top + 0.8}]]
    return [cap_array $left [expr {$y + 7.0}] c$chan]
}

# the floorplan runs twice: the first pass only notes which nets every channel
# carries, so that the second can size each channel before the row above it
set m2 {}
set m4 {}
set stubs {}
set drops {}
build
set mode draw
set right [build]
draw_stubs
draw_drops
trunks 1.0 [expr {$right + 20.0}]
tracks
check_m2
labels $ports

select top cell
save integ1
gds write integ1_magic
quit -noprompt
