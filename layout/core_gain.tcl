# Gain cell and output buffer layout

namespace eval gain {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # routing fabric: M2 stubs, M3 channel tracks, M4 trunks
    variable track_pitch 0.6
    variable track_width 0.38
    variable trunk_pitch 0.7
    variable trunk_width 0.38

    # guard rings and wells
    variable ring_margin 0.5
    variable ring_width 0.34
    variable well_margin 0.62
    variable band_gap 5.0

    # Gate contacts sit 0.45 um beyond the channel, which keeps the gate
    # vias' Metal2 0.21 um clear of the source and drain pads.
    variable gate_reach 0.45

    variable cellcache [dict create]
}

# Snap a value in um to the 5 nm grid
proc gain::snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc gain::setbox {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc gain::paint {layer x1 y1 x2 y2} {
    setbox [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]
    magic::paint $layer
}

# Draw a via of level n (1 to 4) centred on x y, with pads on both metals
proc gain::via {n x y} {
    # 0.38 um pads meet the least metal area on their own
    set lower m$n
    set upper m[+ $n 1]
    paint $lower [- $x 0.19] [- $y 0.19] [+ $x 0.19] [+ $y 0.19]
    paint $upper [- $x 0.19] [- $y 0.19] [+ $x 0.19] [+ $y 0.19]
    paint via$n [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
}

# Return a generated device cell, drawing it once for each parameter set
proc gain::devcell {kind args} {
    variable cellcache
    set key [list $kind {*}$args]
    if {[dict exists $cellcache $key]} {
        return [dict get $cellcache $key]
    }
    variable plan
    set name [magic::gencell_makecell sg13g2::$kind {*}$args]
    load $plan(cell) -silent
    dict set cellcache $key $name
    return $name
}

# Read the label boxes of a cell as a dict of name -> {x y}
proc gain::labels {cellname} {
    variable plan
    set result [dict create]
    load $cellname -silent
    select top cell
    select area labels
    foreach text [setlabel text] position [setlabel box] {
        dict set result $text [lrange $position 0 1]
    }
    select clear
    load $plan(cell) -silent
    return $result
}

#-------------------------------------------------------------------
# Planning: rows of devices, from the bottom up
#-------------------------------------------------------------------

# Start a new cell plan
proc gain::begin {cell {sensitive {}} {shared {}}} {
    variable plan
    variable dev
    variable terms
    variable rings
    array unset plan
    array unset dev
    set plan(cell) $cell
    set plan(rows) {}
    set plan(sensitive) $sensitive
    set plan(shared) $shared
    set terms {}
    set rings {}

    # start from an empty cell, so that a second call draws it afresh
    load $cell -silent
    select top cell
    select area
    delete
    select clear
}

# Finger pitch of the generator for width w and length l
proc gain::mos_pitch {w l} {
    if {$w < 0.3 - 0.0005} {
        return [+ $l 0.44]
    }
    return [+ $l 0.38]
}

# Add a row of devices. Each entry is
#   {name nmos|pmos|rppd w_finger l nf {d g s} ?gap?}
# or {gap dx}. Nets in the row are reached by stubs: sources and
# drains downwards, gates upwards, or the other way in a flipped row.
# A row given its own least gap to the row below shares one guard ring
# with it.
proc gain::row {devices {rowgap ""} {flip 0}} {
    variable plan
    variable dev
    variable gate_reach
    set r [llength $plan(rows)]
    set x 0.0
    set names {}
    set height 0.0
    foreach d $devices {
        if {[lindex $d 0] eq "gap"} {
            set x [+ $x [lindex $d 1]]
            continue
        }
        lassign $d name kind w l nf nets gap
        if {$gap eq ""} {set gap 0.6}
        if {[llength $names] > 0} {set x [+ $x $gap]}
        set dev($name,kind) $kind
        set dev($name,w) $w
        set dev($name,l) $l
        set dev($name,nf) $nf
        set dev($name,nets) $nets
        set dev($name,row) $r
        set dev($name,flip) $flip
        if {$kind eq "rppd"} {
            # resistor body is vertical, 1 um of head at each end
            set width $w
            set dev($name,x1) $x
            set dev($name,x2) [+ $x $width]
            set h [+ $l 1.9]
        } else {
            set p [mos_pitch $w $l]
            set dev($name,pitch) $p
            set width [+ [* $nf $p] 0.3]
            set dev($name,x1) $x
            set dev($name,x2) [+ $x $width]
            # bottom of poly to top of gate contact
            set h [+ $w 0.18 $gate_reach 0.15]
        }
        set dev($name,height) $h
        set height [max $height $h]
        set x [+ $x $width]
        lappend names $name
    }
    lappend plan(rows) [dict create names $names width $x height $height gap $rowgap]
}

# Nets that a device reaches upwards and downwards. A diode reaches its
# net through the gate side, and a shorted dummy through the other side.
proc gain::faces {name} {
    variable dev
    if {$dev($name,kind) eq "rppd"} {
        lassign $dev($name,nets) na nb
        return [list $nb $na]
    }
    lassign $dev($name,nets) nd ng ns
    if {$nd eq $ng && $ns eq $nd} {
        set gate {}
        set diff [list $nd]
    } elseif {$nd eq $ng} {
        set gate [list $ng]
        set diff [list $ns]
    } else {
        set gate [list $ng]
        set diff [list $nd $ns]
    }
    if {$dev($name,flip)} {
        return [list $diff $gate]
    }
    return [list $gate $diff]
}

# Declare a guard ring around a set of devices; kind n draws a ptap ring on
# vss, kind p an ntap ring in an N-well on the given body net.
proc gain::ring {kind net names} {
    variable rings
    lappend rings [list $kind $net $names]
}

#-------------------------------------------------------------------
# Drawing
#-------------------------------------------------------------------

# Place a device with the lower left of its band at x y
proc gain::place_mos {name x y} {
    variable dev
    variable terms
    variable gate_reach
    set kind $dev($name,kind)
    set w $dev($name,w)
    set l $dev($name,l)
    set nf $dev($name,nf)
    set p $dev($name,pitch)
    set params [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
                    gate_to_polycont $gate_reach viagate 100 viasrc 100 viadrn 100 \
                    doports 1 full_metal 1]
    if {$nf > 1} {
        lappend params conn_gates 1
    } else {
        lappend params conn_gates 0
    }
    set cell [devcell sg13_hv_$kind {*}$params]
    set lab [labels $cell]
    foreach key {D0 D} {
        if {[dict exists $lab $key]} {set yd [lindex [dict get $lab $key] 1]}
    }
    foreach key {G G0} {
        if {[dict exists $lab $key]} {set yg [lindex [dict get $lab $key] 1]}
    }
    # child contact x positions are symmetric about its origin; a flipped
    # device has its gate contacts at the bottom of the band
    set cx0 [* -0.5 $nf $p]
    set ox [+ $x 0.15 [- $cx0]]
    set flip $dev($name,flip)
    box values 0 0 0 0
    if {$flip} {
        set oy [+ $y 0.15 $yg]
        getcell $cell v child 0 0 parent [snap $ox]um [snap $oy]um
        set ydiff [- $oy $yd]
        set ygate [- $oy $yg]
        set sd up
        set gd down
    } else {
        set oy [+ $y [- $yd] [/ $w 2.0] 0.18]
        getcell $cell child 0 0 parent [snap $ox]um [snap $oy]um
        set ydiff [+ $oy $yd]
        set ygate [+ $oy $yg]
        set sd down
        set gd up
    }
    identify $name
    set dev($name,ydiff) $ydiff
    set dev($name,ygate) $ygate
    set dev($name,y1) $y
    set dev($name,y2) [+ $y $dev($name,height)]
    lassign $dev($name,nets) nd ng ns
    set r $dev($name,row)
    # Sources and drains alternate, drain first from the left. A diode
    # reaches its net on the gate side, with every drain strapped to the
    # gate bar, and a shorted dummy on the other side. The strap over the
    # gate vias is as tall as their pads, to leave no notch.
    set xg [+ $ox $cx0 [/ $p 2.0]]
    set xgate $xg
    if {$flip} {set xgate [+ $ox $cx0 [* [- $nf 0.5] $p]]}
    set diode [expr {$nd eq $ng}]
    set dummy [expr {$diode && $ns eq $nd}]
    if {$diode} {
        set xlast [+ $ox $cx0 [* $nf $p]]
        if {$nf == 1} {set xlast [+ $xg 0.03]}
        paint m2 [- [+ $ox $cx0] 0.1] [- $ygate 0.145] [+ $xlast 0.1] [+ $ygate 0.145]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [+ $ox $cx0 [* $k $p]]
        if {$k % 2 == 0} {set net $nd} else {set net $ns}
        if {$diode && $k % 2 == 0 && ($k == 0 || !$dummy)} {
            paint m2 [- $xc 0.1] $ydiff [+ $xc 0.1] $ygate
        }
        if {!$diode || $dummy || $k % 2 == 1} {
            lappend terms [list $net $xc $ydiff $sd $r]
        }
        # the generator's contact pad on a narrow finger is under the
        # least Metal1 area, so it is lengthened
        if {$w < 0.3} {
            paint m1 [- $xc 0.15] [- $ydiff 0.16] [+ $xc 0.15] [+ $ydiff 0.16]
        }
    }
    if {!$dummy} {
        lappend terms [list $ng $xgate $ygate $gd $r]
    }
}

# Place an rppd segment with its lower head at y
proc gain::place_rppd {name x y} {
    variable dev
    variable terms
    set w $dev($name,w)
    set l $dev($name,l)
    set cell [devcell rppd w $w l $l m 1 nx 1 bar 0 guard 0 doports 1]
    set lab [labels $cell]
    lassign [dict get $lab R1] lx1 ly1
    lassign [dict get $lab R2] lx2 ly2
    # the generator centres the body on its origin
    set ox [+ $x [/ $w 2.0]]
    set oy [+ $y 0.95 [/ $l 2.0]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $ox]um [snap $oy]um
    identify $name
    lassign $dev($name,nets) na nb
    set r $dev($name,row)
    set ylow [min $ly1 $ly2]
    set yhigh [max $ly1 $ly2]
    set bottom [list $na [+ $ox $lx1] [+ $oy $ylow]]
    set top [list $nb [+ $ox $lx1] [+ $oy $yhigh]]
    lappend terms [list {*}$bottom rdown $r]
    lappend terms [list {*}$top rup $r]
    set dev($name,y1) $y
    set dev($name,y2) [+ $y $dev($name,height)]
}

# Draw a guard ring as tap diffusion, contacts and Metal1 around x1 y1 x2 y2
# (the inner edge); returns the outer edge
proc gain::draw_ring {kind x1 y1 x2 y2} {
    variable ring_width
    variable well_margin
    if {$kind eq "n"} {
        set diff hvpsd
        set cont hvpsc
    } else {
        set diff hvnsd
        set cont hvnsc
    }
    set t $ring_width
    set ox1 [- $x1 $t]
    set oy1 [- $y1 $t]
    set ox2 [+ $x2 $t]
    set oy2 [+ $y2 $t]
    if {$kind eq "p"} {
        paint nwell [- $ox1 $well_margin] [- $oy1 $well_margin] \
            [+ $ox2 $well_margin] [+ $oy2 $well_margin]
    }
    foreach layer [list $diff m1] {
        paint $layer $ox1 $oy1 $ox2 $y1
        paint $layer $ox1 $y2 $ox2 $oy2
        paint $layer $ox1 $oy1 $x1 $oy2
        paint $layer $x2 $oy1 $ox2 $oy2
    }
    # add contacts along the centre line, clear of the corners
    set h [/ $t 2.0]
    set c 0.08
    paint $cont [+ $ox1 0.4] [- [+ $oy1 $h] $c] [- $ox2 0.4] [+ [+ $oy1 $h] $c]
    paint $cont [+ $ox1 0.4] [- [- $oy2 $h] $c] [- $ox2 0.4] [+ [- $oy2 $h] $c]
    paint $cont [- [+ $ox1 $h] $c] [+ $oy1 0.4] [+ [+ $ox1 $h] $c] [- $oy2 0.4]
    paint $cont [- [- $ox2 $h] $c] [+ $oy1 0.4] [+ [- $ox2 $h] $c] [- $oy2 0.4]
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Place a MIM capacitor with its Metal5 plate's lower left at x y. Both
# plates leave to the left on Metal5, which nothing else uses: the bottom
# plate by a strap near its lower edge, the top plate by a TopMetal1 strap
# and a TopVia1 onto a Metal5 island.
proc gain::place_cap {name w l top bottom x y} {
    variable direct
    set cell [devcell cap_cmim w $w l $l doports 1]
    # the plate is drawn 0.6 um beyond the MIM, centred on the origin
    set hx [+ [/ $w 2.0] 0.6]
    set hy [+ [/ $l 2.0] 0.6]
    set ox [+ $x $hx]
    set oy [+ $y $hy]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $ox]um [snap $oy]um
    identify $name
    # bring out the top plate
    paint m6 [- $x 3.4] [- $oy 1.0] [+ $x 3.0] [+ $oy 1.0]
    set vx [- $x 2.4]
    paint m5 [- $vx 0.5] [- $oy 0.5] [+ $vx 0.5] [+ $oy 0.5]
    paint via5 [- $vx 0.31] [- $oy 0.31] [+ $vx 0.31] [+ $oy 0.31]
    lappend direct [list $top $vx $oy]
    # bring out the bottom plate
    set by [+ $y 0.6]
    lappend direct [list $bottom $x $by]
}

# The shorted dummy on a ring's net that starts the ring's lowest row, if
# there is one
proc gain::ring_dummy {ring} {
    variable dev
    lassign $ring kind net names
    set r 1000
    foreach name $names {set r [min $r $dev($name,row)]}
    set first ""
    foreach name $names {
        if {$dev($name,row) != $r} continue
        if {$first eq "" || $dev($name,x1) < $dev($first,x1)} {set first $name}
    }
    if {$dev($first,kind) ne "rppd" && $dev($first,nets) eq [list $net $net $net]} {
        return $first
    }
    return ""
}

# Track key of the stub from a terminal, in the caller's ytrack array
proc gain::track_key {term} {
    upvar 1 ytrack ytrack
    lassign $term net x yt dir r
    if {$dir in {down ring rdown}} {set k $r} else {set k [+ $r 1]}
    if {[info exists ytrack($k,M:$net)]} {return $k,M:$net}
    if {$dir in {down ring rdown}} {return $k,H:$net}
    return $k,L:$net
}

# Lay out the planned rows and wire them. Each channel holds the tracks
# reached from the row below it under those reached from the row above it,
# so stubs from the two rows never overlap. A net reached from both sides
# gets a track on each, joined by its trunk, or one track between the two
# blocks if it is shared; a check then makes sure that no stubs cross.
#   trunks: nets that may get a Metal4 trunk; {net device dx} runs dx
#           right of a device's left edge, a bare name in a column left
#           of the rows
#   ports:  port names in order
#   caps:   list of {name w l top bottom row dy}, placed right of a row
proc gain::finish {trunks ports caps} {
    variable plan
    variable dev
    variable terms
    variable rings
    variable direct
    variable track_pitch
    variable track_width
    variable trunk_pitch
    variable trunk_width
    variable ring_margin
    variable ring_width
    variable band_gap
    set direct {}

    # tap and thick-oxide types are locked outside the generators
    tech unlock *

    set nrows [llength $plan(rows)]

    # collect the nets of each channel, reached upwards from the row below
    # it and downwards from the row above it
    for {set k 0} {$k <= $nrows} {incr k} {
        set low($k) {}
        set high($k) {}
    }
    foreach key [array names dev *,kind] {
        set name [lindex [split $key ,] 0]
        set r $dev($name,row)
        lassign [faces $name] upward downward
        set high($r) [concat $high($r) $downward]
        set low([+ $r 1]) [concat $low([+ $r 1]) $upward]
    }
    foreach ring $rings {
        lassign $ring kind net names
        if {[ring_dummy $ring] ne ""} continue
        set r 1000
        foreach name $names {set r [min $r $dev($name,row)]}
        lappend high($r) $net
    }
    for {set k 0} {$k <= $nrows} {incr k} {
        # a shared net reached from both rows gets one track between the
        # two blocks
        set merged {}
        foreach net $plan(shared) {
            if {[lsearch -exact $low($k) $net] >= 0 && [lsearch -exact $high($k) $net] >= 0} {
                lappend merged $net
                set low($k) [lsearch -all -inline -not -exact $low($k) $net]
                set high($k) [lsearch -all -inline -not -exact $high($k) $net]
            }
        }

        # signal nets sit next to their own row with an empty track on
        # each side, which cuts their coupling to each other (d1 against
        # d2 is doubled by the Miller effect)
        set quiet {}
        set loud {}
        foreach net [lsort -unique $low($k)] {
            if {[lsearch -exact $plan(sensitive) $net] < 0} {
                lappend quiet L:$net
            } else {
                lappend loud L:$net
            }
        }
        set tracks($k) {}
        foreach net $loud {lappend tracks($k) $net -}
        set tracks($k) [concat $tracks($k) $quiet]
        foreach net $merged {
            if {[lsearch -exact $plan(sensitive) $net] >= 0} {
                lappend tracks($k) - M:$net -
            } else {
                lappend tracks($k) M:$net
            }
        }
        set quiet {}
        set loud {}
        foreach net [lsort -unique $high($k)] {
            if {[lsearch -exact $plan(sensitive) $net] < 0} {
                lappend quiet H:$net
            } else {
                lappend loud H:$net
            }
        }
        set tracks($k) [concat $tracks($k) $quiet]
        foreach net $loud {lappend tracks($k) - $net}
    }

    # Row heights and channel heights give every row's base. Tracks keep
    # 1.6 um from the rows, clear of guard rings and their taps, but only
    # 0.6 um in a channel that one ring encloses (a row given its own gap).
    for {set k 0} {$k <= $nrows} {incr k} {
        set margin($k) 1.6
        if {$k > 0 && $k < $nrows && [dict get [lindex $plan(rows) $k] gap] ne ""} {
            set margin($k) 0.6
        }
    }
    set y [+ 3.0 [* [llength $tracks(0)] $track_pitch]]
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $plan(rows) $r]
        set base($r) $y
        set h [dict get $row height]
        set top($r) [+ $y $h]
        set k [+ $r 1]
        set need [+ [* [- [llength $tracks($k)] 1] $track_pitch] [* 2 $margin($k)]]
        set least $band_gap
        if {$k < $nrows} {
            set next [dict get [lindex $plan(rows) $k] gap]
            if {$next ne ""} {set least $next}
        }
        set y [+ $top($r) [max $least $need]]
    }
    set ytop [+ $top([- $nrows 1]) 2.2 [* [llength $tracks($nrows)] $track_pitch]]

    # place the tracks, bottom first
    for {set k 0} {$k <= $nrows} {incr k} {
        if {$k == 0} {
            set ylow 1.0
            set yhigh [- $base(0) 1.6]
        } elseif {$k == $nrows} {
            set ylow [+ $top([- $k 1]) 1.6]
            set yhigh $ytop
        } else {
            set ylow [+ $top([- $k 1]) $margin($k)]
            set yhigh [- $base($k) $margin($k)]
        }
        set n [llength $tracks($k)]
        set span [* [- $n 1] $track_pitch]
        set mid [/ [+ $ylow $yhigh] 2.0]
        set first [- $mid [/ $span 2.0]]
        set i 0
        foreach net $tracks($k) {
            set ytrack($k,$net) [snap [+ $first [* $i $track_pitch]]]
            incr i
        }
    }

    # place the devices
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $plan(rows) $r]
        foreach name [dict get $row names] {
            if {$dev($name,kind) eq "rppd"} {
                place_rppd $name $dev($name,x1) $base($r)
            } else {
                place_mos $name $dev($name,x1) $base($r)
            }
        }
    }

    # draw the guard rings, each tied to a shorted dummy at its left edge
    # by Metal1, or else at its lower left corner to a track
    set xmin 0.0
    set xmax 0.0
    foreach ring $rings {
        lassign $ring kind net names
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        set r 1000
        foreach name $names {
            set x1 [min $x1 $dev($name,x1)]
            set x2 [max $x2 $dev($name,x2)]
            set y1 [min $y1 $dev($name,y1)]
            set y2 [max $y2 $dev($name,y2)]
            set r [min $r $dev($name,row)]
        }
        set m $ring_margin
        set outer [draw_ring $kind [- $x1 $m] [- $y1 $m] [+ $x2 $m] [+ $y2 $m]]
        lassign $outer ox1 oy1 ox2 oy2
        set xmin [min $xmin $ox1]
        set xmax [max $xmax $ox2]
        set dummy [ring_dummy $ring]
        if {$dummy ne ""} {
            set yd $dev($dummy,ydiff)
            paint m1 $ox1 [- $yd 0.15] [+ $dev($dummy,x1) 0.3] [+ $yd 0.15]
            continue
        }
        set tx [+ $ox1 0.15]
        set ty [+ $oy1 0.15]
        via 1 $tx $ty
        lappend terms [list $net $tx $ty ring $r]
    }

    # place the capacitors right of their row, raised by dy
    foreach cap $caps {
        lassign $cap name w l ctop cbottom r dy
        set x [+ [dict get [lindex $plan(rows) $r] width] 5.0]
        place_cap $name $w $l $ctop $cbottom $x [+ $base($r) $dy]
    }

    # check that no stubs of different nets at one x overlap
    set stubs {}
    foreach term $terms {
        lassign $term net x yt dir r
        set key [track_key $term]
        lappend stubs [list [lindex [split $key ,] 0] $net $x [min $yt $ytrack($key)] [max $yt $ytrack($key)]]
    }
    set stubs [lsort -real -index 2 $stubs]
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] ka na xa ya1 ya2
        for {set j [+ $i 1]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] kb nb xb yb1 yb2
            if {$xb - $xa >= 0.6} break
            if {$na ne $nb && $ya1 < $yb2 + 0.4 && $yb1 < $ya2 + 0.4} {
                error "stubs of $na and $nb cross at x $xa, $xb in channel $ka"
            }
        }
    }

    # give a trunk to a net with more than one track, a port or a plate
    set chans [dict create]
    foreach term $terms {
        lassign $term net x yt dir r
        set k [track_key $term]
        dict set chans $net [lindex [split $k :] 0] 1
    }
    set needed {}
    foreach net [dict keys $chans] {
        if {[dict size [dict get $chans $net]] > 1} {lappend needed $net}
    }
    foreach d $direct {lappend needed [lindex $d 0]}
    set needed [lsort -unique [concat $needed $ports]]
    foreach net $needed {
        set found 0
        foreach entry $trunks {
            if {[lindex $entry 0] eq $net} {set found 1}
        }
        if {!$found} {error "net $net needs a trunk"}
    }
    # a trunk given as {net device dx} runs dx right of that device's left
    # edge; the others fill a column on the left, signal nets with a free
    # column beside them
    set i 0
    foreach entry $trunks {
        lassign $entry net anchor dx
        if {[lsearch -exact $needed $net] < 0} continue
        if {$anchor ne ""} {
            set xtrunk($net) [snap [+ $dev($anchor,x1) $dx]]
            continue
        }
        set loud [expr {[lsearch -exact $plan(sensitive) $net] >= 0}]
        if {$loud && $i > 0} {incr i}
        set xtrunk($net) [snap [- $xmin 1.5 [* $i $trunk_pitch]]]
        incr i
        if {$loud} {incr i}
    }

    foreach a [array names xtrunk] {
        foreach b [array names xtrunk] {
            if {$a ne $b && abs($xtrunk($a) - $xtrunk($b)) < $trunk_pitch - 0.001} {
                error "trunks $a and $b are too close"
            }
        }
    }

    # draw the stubs from terminals to their tracks
    foreach term $terms {
        lassign $term net x yt dir r
        set key [track_key $term]
        set yk $ytrack($key)
        paint m2 [- $x 0.1] $yt [+ $x 0.1] $yk
        via 2 $x $yk
        lappend reach($key) $x
    }

    # draw the tracks, run to the trunk where there is one
    set hw [/ $track_width 2.0]
    foreach key [array names reach] {
        set net [lindex [split $key :] 1]
        set yk $ytrack($key)
        set xs $reach($key)
        if {[info exists xtrunk($net)]} {
            lappend xs $xtrunk($net)
            via 3 $xtrunk($net) $yk
            lappend trunky($net) $yk
        }
        set x1 [min {*}$xs]
        set x2 [max {*}$xs]
        paint m3 [- $x1 $hw] [- $yk $hw] [+ $x2 $hw] [+ $yk $hw]
    }

    # join the capacitor plates to their trunks on Metal5
    foreach d $direct {
        lassign $d net x yd
        if {![info exists xtrunk($net)]} {error "capacitor net $net has no trunk"}
        via 4 $xtrunk($net) $yd
        paint m5 $xtrunk($net) [- $yd 0.2] $x [+ $yd 0.2]
        lappend trunky($net) $yd
    }

    # draw the trunks, port trunks up to the top edge
    set hw [/ $trunk_width 2.0]
    foreach net [array names xtrunk] {
        if {![info exists trunky($net)]} {error "trunk $net joins nothing"}
        set ys $trunky($net)
        if {[lsearch -exact $ports $net] >= 0} {lappend ys $ytop}
        paint m4 [- $xtrunk($net) $hw] [- [min {*}$ys] $hw] \
            [+ $xtrunk($net) $hw] [+ [max {*}$ys] $hw]
    }

    # label the ports on Metal4 at the top edge
    set index 1
    foreach net $ports {
        if {![info exists xtrunk($net)]} {error "port $net has no trunk"}
        setbox [- $xtrunk($net) 0.1] [- $ytop 0.1] [+ $xtrunk($net) 0.1] [+ $ytop 0.1]
        label $net c metal4
        select area label
        port make $index
        select clear
        incr index
    }
    tech revert

    # move the drawing so that the cell's lower left is at the origin
    select top cell
    select area
    move to 0 0
    select clear
    select top cell
    puts "gain: $plan(cell) drawn, [llength $terms] terminals, [array size xtrunk] trunks, [box values]"
}

#-------------------------------------------------------------------
# Output buffer
#-------------------------------------------------------------------

proc draw_buffer {} {
    gain::begin buffer

    # mirrors, sinks and the bias diode
    gain::row {
        {XMNB nmos 1 2 1 {pb nb vss}}
        {XMNM1A_1 nmos 2 2 1 {m1 m1 vss}}
        {XMNM1B_1 nmos 2 2 1 {o1 m1 vss}}
        {XMNM1B_2 nmos 2 2 1 {o1 m1 vss}}
        {XMNM1A_2 nmos 2 2 1 {m1 m1 vss}}
        {XMNO1 nmos 5 0.5 6 {op o1 vss}}
        {XMNM2A_1 nmos 2 2 1 {m2 m2 vss}}
        {XMNM2B_1 nmos 2 2 1 {o2 m2 vss}}
        {XMNM2B_2 nmos 2 2 1 {o2 m2 vss}}
        {XMNM2A_2 nmos 2 2 1 {m2 m2 vss}}
        {XMNO2 nmos 6 0.5 6 {on o2 vss}}
    }
    gain::ring n vss {XMNB XMNM1A_1 XMNM1B_1 XMNM1B_2 XMNM1A_2 XMNO1
        XMNM2A_1 XMNM2B_1 XMNM2B_2 XMNM2A_2 XMNO2}

    # sources on vdd, then the two input pairs in wells on their tails
    gain::row {
        {XMPB pmos 1 1 1 {pb pb vdd}}
        {XMPT1 pmos 4 1 1 {t1 pb vdd}}
        {XMPO1 pmos 5 1 2 {op pb vdd}}
        {XMPT2 pmos 4 1 1 {t2 pb vdd}}
        {XMPO2 pmos 5 1 4 {on pb vdd}}
        {XMPI1A_1 pmos 5 1 1 {m1 op t1} 5.0}
        {XMPI1B_1 pmos 5 1 1 {o1 in t1}}
        {XMPI1B_2 pmos 5 1 1 {o1 in t1}}
        {XMPI1A_2 pmos 5 1 1 {m1 op t1}}
        {XMPI2A_1 pmos 5 1 1 {m2 x t2} 5.0}
        {XMPI2B_1 pmos 5 1 1 {o2 vcm t2}}
        {XMPI2B_2 pmos 5 1 1 {o2 vcm t2}}
        {XMPI2A_2 pmos 5 1 1 {m2 x t2}}
    }
    gain::ring p vdd {XMPB XMPT1 XMPO1 XMPT2 XMPO2}
    gain::ring p t1 {XMPI1A_1 XMPI1B_1 XMPI1B_2 XMPI1A_2}
    gain::ring p t2 {XMPI2A_1 XMPI2B_1 XMPI2B_2 XMPI2A_2}

    # resistors; XRA and XRB are five 30 um segments each in series
    gain::row {
        {XRC1 rppd 1 16 1 {o1 c1}}
        {XRA_1 rppd 1 30 1 {op ra1} 1.5}
        {XRA_2 rppd 1 30 1 {ra2 ra1} 1.5}
        {XRA_3 rppd 1 30 1 {ra2 ra3} 1.5}
        {XRA_4 rppd 1 30 1 {ra4 ra3} 1.5}
        {XRA_5 rppd 1 30 1 {ra4 x} 1.5}
        {XRB_1 rppd 1 30 1 {x rb1} 1.5}
        {XRB_2 rppd 1 30 1 {rb2 rb1} 1.5}
        {XRB_3 rppd 1 30 1 {rb2 rb3} 1.5}
        {XRB_4 rppd 1 30 1 {rb4 rb3} 1.5}
        {XRB_5 rppd 1 30 1 {rb4 on} 1.5}
        {XRC2 rppd 1 8 1 {o2 c2} 1.5}
    }

    gain::finish {in vcm op on nb vdd vss pb m1 o1 m2 o2 t1 t2 x c1 c2} \
        {in vcm op on nb vdd vss} {{XCC1 14 14 c1 op 2 0} {XCC2 10 10 c2 on 2 17.0}}
}

#-------------------------------------------------------------------
# Controlled-gain current follower
#-------------------------------------------------------------------

# Alternate two devices across a row of units; pattern is a string of A and
# B, and every unit is nf fingers of the same narrow width. A shorted dummy
# on the well net closes each end.
proc gain::pair_row {prefix pattern w l nf netsa netsb well} {
    set row [list [list ${prefix}_dl pmos $w $l 1 [list $well $well $well]]]
    set count(A) 0
    set count(B) 0
    foreach unit [split $pattern ""] {
        incr count($unit)
        if {$unit eq "A"} {set nets $netsa} else {set nets $netsb}
        lappend row [list ${prefix}_$unit$count($unit) pmos $w $l $nf $nets]
    }
    lappend row [list ${prefix}_dr pmos $w $l 1 [list $well $well $well]]
    return $row
}

# Names of the devices in a list of row entries
proc gain::names {rows} {
    set result {}
    foreach d $rows {
        if {[lindex $d 0] ne "gap"} {lappend result [lindex $d 0]}
    }
    return $result
}

proc draw_cgcf {} {
    gain::begin cgcf {d1 d2 d3 d4 p z n3 dp} {d1 d2 s t50}

    # iset mirror, common centroid across two rows, with its cascodes
    set mirror1 {
        {XMNSC_1 nmos 9.3 8 1 {nsc iset vss}}
        {XMNSET_1 nmos 8 8 1 {ns iset vss}}
        {XMNSS_1 nmos 1 8 1 {nss iset vss}}
        {XMNSV_1 nmos 1 8 1 {nsv iset vss}}
        {XMNSETC nmos 4 1 4 {iset vcn ns}}
        {XMNSCC nmos 4.65 1 4 {ps vcn nsc}}
        {XMNSSC nmos 2 1 1 {g vcn nss}}
        {XMNSVC nmos 2 1 1 {vcp vcn nsv}}
    }
    set mirror2 {
        {XMNSV_2 nmos 1 8 1 {nsv iset vss}}
        {XMNSS_2 nmos 1 8 1 {nss iset vss}}
        {XMNSET_2 nmos 8 8 1 {ns iset vss}}
        {XMNSC_2 nmos 9.3 8 1 {nsc iset vss}}
        {XMNCN nmos 1 12 1 {vcn vcn vss}}
        {XMNBP nmos 2 2 1 {pb nb vss}}
        {XMN1S nmos 2 2 1 {a nb vss}}
    }

    # push-pull device, its copy mirror and the z output mirror
    set pushpull {
        {XMN1 nmos 5 0.45 4 {vdd vcm a}}
        {XMN2 nmos 5 0.45 8 {d1 b p}}
        {XMNPD_1 nmos 2.5 1 1 {dpc dp vss}}
        {XMNPO_1 nmos 2.5 1 1 {dpo dp vss}}
        {XMNPO_2 nmos 2.5 1 1 {dpo dp vss}}
        {XMNPD_2 nmos 2.5 1 1 {dpc dp vss}}
        {XMNPDC_1 nmos 6 0.8 1 {dp vcn dpc}}
        {XMNPOC_1 nmos 6 0.8 1 {d2 vcn dpo}}
        {XMNPOC_2 nmos 6 0.8 1 {d2 vcn dpo}}
        {XMNPDC_2 nmos 6 0.8 1 {dp vcn dpc}}
    }
    set output {
        {XMN3D_1 nmos 0.5 1.5 1 {n3s n3 vss}}
        {XMN3O_1 nmos 0.5 1.5 1 {z3s n3 vss}}
        {XMN3O_2 nmos 0.5 1.5 1 {z3s n3 vss}}
        {XMN3D_2 nmos 0.5 1.5 1 {n3s n3 vss}}
        {XMN3DC nmos 4 1 1 {n3 vcn n3s}}
        {XMN3OC nmos 4 1 1 {z vcn z3s}}
        {XMNW nmos 1 2 1 {off nb vss}}
        {XMNO nmos 1 0.45 1 {on off vss}}
        {XMNDB nmos 1 0.45 1 {b off vss}}
        {XMNDN nmos 1 0.45 1 {vcn off vss}}
        {XMNDP nmos 1 0.45 1 {dp off vss}}
        {XMNDZ nmos 1 0.45 1 {n3 off vss}}
    }
    gain::row [concat $mirror1 {{gap 2.5}} $pushpull]
    gain::row [concat $mirror2 {{gap 2.5}} $output]
    foreach group [list $mirror1 $pushpull $mirror2 $output] {
        gain::ring n vss [gain::names $group]
    }

    # s source and its replica in common centroid; J sources, references,
    # output cascodes and the pull-ups
    set source {
        {XMPSD_1 pmos 7.5 4 2 {x ps vdd}}
        {XMPS_1 pmos 7.5 4 2 {s ps vdd}}
        {XMPS_2 pmos 7.5 4 2 {s ps vdd}}
        {XMPSD_2 pmos 7.5 4 2 {x ps vdd}}
    }
    set jsource {
        {XMJ1_1 pmos 5 2 1 {d1 g vdd}}
        {XMJ2_1 pmos 5 2 1 {d2 g vdd}}
        {XMJ2_2 pmos 5 2 1 {d2 g vdd}}
        {XMJ1_2 pmos 5 2 1 {d1 g vdd}}
        {XMPBP pmos 4 1 1 {pb pb vdd}}
        {XMPCN pmos 2 1 1 {vcn pb vdd}}
        {XMP1S pmos 4 1 1 {b pb vdd}}
        {XMPC4 pmos 5 0.4 2 {z vcp d4}}
        {XMP3C pmos 5 0.4 2 {n3 vcp d3}}
        {XMPO pmos 1 0.4 1 {on off vdd}}
        {XMPUB pmos 1 0.4 1 {pb on vdd}}
        {XMPUP pmos 1 0.4 1 {ps on vdd}}
        {XMPUS pmos 1 0.4 1 {s on vdd}}
        {XMPUG pmos 1 0.4 1 {g on vdd}}
        {XMPUC pmos 1 0.4 1 {vcp on vdd}}
        {XMPUA pmos 1 0.4 1 {a on vdd}}
    }
    gain::row [concat $source {{gap 5.0}} $jsource]
    gain::ring p vdd [gain::names $source]
    gain::ring p vdd [gain::names $jsource]

    # weak pull-up, then the devices with wells of their own: replica,
    # follower, push-pull, shift diodes and the t1 pair
    set t1 [gain::pair_row XMP3t1 AB 0.15 0.4 1 {d3 d1 t1} {d4 d2 t1} t1]
    gain::row [concat {
        {XMPW pmos 0.5 40 1 {off vss vdd}}
        {XMPSR pmos 5 1 4 {ps g x} 5.0}
        {XMP1 pmos 0.9 0.4 1 {vss vcm b} 5.0}
        {XMP2 pmos 7.5 0.4 8 {dp a p} 5.0}
        {XMSS pmos 2 1 1 {s g g} 5.0}
        {XMSV pmos 0.6 3 1 {s vcp vcp}}
        {gap 5.0}} $t1]
    gain::ring p vdd {XMPW}
    gain::ring p x {XMPSR}
    gain::ring p b {XMP1}
    gain::ring p p {XMP2}
    gain::ring p s {XMSS XMSV}
    gain::ring p t1 [gain::names $t1]

    # gain-cell diodes (2 x 66 fingers) in four rows, the t50 pair in four
    # rows, then t16 in two rows, t8, and t4 with t2
    set t50 {}
    set diodes {}
    set t16 {}
    set index 0
    foreach pattern {ABABABABABA BABABABABAB BABABABABAB ABABABABABA} \
            pattern50 {ABABA BABAB BABAB ABABA} {
        incr index
        set left [gain::pair_row XMD$index $pattern 0.15 0.4 3 {d1 d1 s} {d2 d2 s} s]
        set middle [gain::pair_row XMP3t50_$index $pattern50 0.15 0.4 5 {d3 d1 t50} {d4 d2 t50} t50]
        set diodes [concat $diodes [gain::names $left]]
        set t50 [concat $t50 [gain::names $middle]]
        set row [concat $left {{gap 5.0}} $middle {{gap 5.0}}]
        switch $index {
            1 - 2 {
                set right [gain::pair_row XMP3t16_$index [lindex {ABBA BAAB} [expr {$index - 1}]] \
                               0.15 0.4 4 {d3 d1 t16} {d4 d2 t16} t16]
                set t16 [concat $t16 [gain::names $right]]
            }
            3 {
                set right [gain::pair_row XMP3t8 ABBA 0.15 0.4 4 {d3 d1 t8} {d4 d2 t8} t8]
                gain::ring p t8 [gain::names $right]
            }
            4 {
                set t4 [gain::pair_row XMP3t4 ABBA 0.15 0.4 2 {d3 d1 t4} {d4 d2 t4} t4]
                set t2 [gain::pair_row XMP3t2 ABBA 0.15 0.4 1 {d3 d1 t2} {d4 d2 t2} t2]
                # shifted so that no gate stub meets one of t8 below
                set right [concat {{gap 1.7}} $t4 {{gap 5.0}} $t2]
                gain::ring p t4 [gain::names $t4]
                gain::ring p t2 [gain::names $t2]
            }
        }
        set row [concat $row $right]
        # Every second row is flipped, so that two rows share each channel
        # of gates and each channel of sources and drains. The wells of t16,
        # t8 and t4 need 1.8 um between them.
        switch $index {
            1 {gain::row $row}
            2 {gain::row $row 1.2 1}
            3 {gain::row $row 4.8}
            4 {gain::row $row 4.8 1}
        }
    }
    gain::ring p s $diodes
    gain::ring p t50 $t50
    gain::ring p t16 $t16

    # the signal nets' trunks run in the gaps between the arrays
    gain::finish {
        {d1 XMD1_dr 2.6} {d2 XMD1_dr 4.6} {d3 XMP3t50_1_dr 2.6} {d4 XMP3t50_1_dr 4.6}
        {p XMN2 2.5} {z XMN3O_2 1.0} {n3 XMN3D_2 1.0} {dp XMNPO_1 0.5}
        {a XMN1 1.0} {b XMN1S 1.0} {s XMPS_2 0.0}
        vcm t50 t1 t2 t4 t8 t16 iset nb vdd vss
        g vcn vcp pb ps x dpc dpo n3s z3s off on ns nsc nss nsv
    } {p z vcm t50 t1 t2 t4 t8 t16 iset nb vdd vss} {{XCS 20 20 s vdd 0 0}}
}
