# Gain cell and output buffer layout

namespace eval gain {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # routing fabric: M2 stubs, M3 channel tracks, M4 trunks
    variable track_pitch 0.6
    variable track_width 0.3
    variable trunk_pitch 0.8
    variable trunk_width 0.3

    # guard rings and wells
    variable ring_margin 0.5
    variable ring_width 0.34
    variable well_margin 0.62
    variable band_gap 5.0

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
proc gain::begin {cell} {
    variable plan
    variable dev
    variable terms
    variable rings
    array unset plan
    array unset dev
    set plan(cell) $cell
    set plan(rows) {}
    set plan(extras) {}
    set terms {}
    set rings {}
    load $cell -silent
}

# Finger pitch of the generator for width w and length l
proc gain::mos_pitch {w l} {
    if {$w < 0.3 - 0.0005} {
        return [+ $l 0.44]
    }
    return [+ $l 0.38]
}

# Add a row of devices. Each entry is
#   {name nmos|pmos w_finger l nf {d g s} ?gap?}
# or {gap dx}. Nets in the row are reached by stubs: sources and
# drains downwards, gates upwards.
proc gain::row {devices} {
    variable plan
    variable dev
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
        if {$kind eq "rppd"} {
            # resistor body is vertical, 1 um of head at each end
            set width [+ $w 0.0]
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
            set h [+ $w 0.18 0.45 0.15]
        }
        set dev($name,height) $h
        set height [max $height $h]
        set x [+ $x $width]
        lappend names $name
    }
    lappend plan(rows) [dict create names $names width $x height $height]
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
    set kind $dev($name,kind)
    set w $dev($name,w)
    set l $dev($name,l)
    set nf $dev($name,nf)
    set p $dev($name,pitch)
    set params [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
                    gate_to_polycont 0.45 viagate 100 viasrc 100 viadrn 100 \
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
    # child contact x positions are symmetric about its origin
    set cx0 [* -0.5 $nf $p]
    set ox [+ $x 0.15 [- $cx0]]
    set oy [+ $y [- $yd] [/ $w 2.0] 0.18]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $ox]um [snap $oy]um
    identify $name
    set ydiff [+ $oy $yd]
    set ygate [+ $oy $yg]
    set dev($name,ydiff) $ydiff
    set dev($name,ygate) $ygate
    set dev($name,y1) $y
    set dev($name,y2) [+ $ygate 0.15]
    lassign $dev($name,nets) nd ng ns
    set r $dev($name,row)
    # sources and drains, drain first from the left
    set padtop [- $ydiff [max 0.145 [- [/ $w 2.0] 0.03]]]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [+ $ox $cx0 [* $k $p]]
        if {$k % 2 == 0} {set net $nd} else {set net $ns}
        lappend terms [list $net $xc $ydiff down $r]
    }
    # gate, reached at the first finger
    set xg [+ $ox $cx0 [/ $p 2.0]]
    lappend terms [list $ng $xg $ygate up $r]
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
    # contacts along the centre line, clear of the corners
    set h [/ $t 2.0]
    set c 0.08
    paint $cont [+ $ox1 0.4] [- [+ $oy1 $h] $c] [- $ox2 0.4] [+ [+ $oy1 $h] $c]
    paint $cont [+ $ox1 0.4] [- [- $oy2 $h] $c] [- $ox2 0.4] [+ [- $oy2 $h] $c]
    paint $cont [- [+ $ox1 $h] $c] [+ $oy1 0.4] [+ [+ $ox1 $h] $c] [- $oy2 0.4]
    paint $cont [- [- $ox2 $h] $c] [+ $oy1 0.4] [+ [- $ox2 $h] $c] [- $oy2 0.4]
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Place a MIM capacitor with its Metal5 plate's lower left at x y. The top
# plate leaves on TopMetal1 to the right and comes down to Metal4; the
# bottom plate goes down to Metal4 at its lower left corner.
proc gain::place_cap {name w l top bottom x y} {
    variable plan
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
    # top plate strap on TopMetal1 and a TopVia1 onto a Metal5 island
    set sx1 [- [+ $x $hx $hx] 3.0]
    set sx2 [+ $x $hx $hx 3.4]
    paint m6 $sx1 [- $oy 1.0] $sx2 [+ $oy 1.0]
    set vx [- $sx2 1.0]
    paint m5 [- $vx 0.5] [- $oy 0.5] [+ $vx 0.5] [+ $oy 0.5]
    paint via5 [- $vx 0.31] [- $oy 0.31] [+ $vx 0.31] [+ $oy 0.31]
    via 4 $vx $oy
    lappend direct [list $top $vx $oy]
    # bottom plate
    set bx [+ $x 0.3]
    set by [+ $y 0.3]
    via 4 $bx $by
    lappend direct [list $bottom $bx $by]
    return [list $x $y [+ $x $hx $hx 3.4] [+ $y $hy $hy]]
}

# Lay out the planned rows at y0 and wire them
#   order:  dict channel -> list of nets, bottom track first (optional)
#   trunks: list of nets that get a Metal4 trunk, left to right from the
#           right; every net in more than one channel must be listed
#   ports:  port names in order
#   caps:   list of {name w l top bottom} placed below the rows
proc gain::finish {order trunks ports caps} {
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

    # nets of each channel: gates of the row below, sources and drains above
    for {set k 0} {$k <= $nrows} {incr k} {
        set low($k) {}
        set high($k) {}
    }
    foreach key [array names dev *,kind] {
        set name [lindex [split $key ,] 0]
        set r $dev($name,row)
        if {$dev($name,kind) eq "rppd"} {
            lassign $dev($name,nets) na nb
            lappend high($r) $na
            lappend low([+ $r 1]) $nb
        } else {
            lassign $dev($name,nets) nd ng ns
            lappend high($r) $nd $ns
            lappend low([+ $r 1]) $ng
        }
    }
    foreach ring $rings {
        lassign $ring kind net names
        set r 1000
        foreach name $names {set r [min $r $dev($name,row)]}
        lappend high($r) $net
    }
    for {set k 0} {$k <= $nrows} {incr k} {
        set low($k) [lsort -unique $low($k)]
        set high($k) [lsort -unique $high($k)]
        if {[dict exists $order $k]} {
            set typed [dict get $order $k]
            foreach net [concat $low($k) $high($k)] {
                if {[lsearch -exact $typed $net] < 0} {
                    error "channel $k: net $net has no track in the table"
                }
            }
            set tracks($k) $typed
        } else {
            set tracks($k) [concat $low($k) $high($k)]
        }
    }

    # row heights and channel heights give every row's base
    set y [+ 3.0 [* [llength $tracks(0)] $track_pitch]]
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $plan(rows) $r]
        set base($r) $y
        set h [dict get $row height]
        set top($r) [+ $y $h]
        set k [+ $r 1]
        set need [+ [* [llength $tracks($k)] $track_pitch] 3.4]
        set y [+ $top($r) [max $band_gap $need]]
    }
    set ytop [+ $top([- $nrows 1]) 2.2 [* [llength $tracks($nrows)] $track_pitch]]

    # track y positions, bottom first
    for {set k 0} {$k <= $nrows} {incr k} {
        if {$k == 0} {
            set ylow 1.0
            set yhigh [- $base(0) 1.6]
        } elseif {$k == $nrows} {
            set ylow [+ $top([- $k 1]) 1.6]
            set yhigh $ytop
        } else {
            set ylow [+ $top([- $k 1]) 1.6]
            set yhigh [- $base($k) 1.6]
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

    # devices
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

    # guard rings, tied at their lower left corner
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
        set tx [+ $ox1 0.15]
        set ty [+ $oy1 0.15]
        via 1 $tx $ty
        lappend terms [list $net $tx $ty ring $r]
    }

    # capacitors below the bottom channel
    set capx 0.0
    foreach cap $caps {
        lassign $cap name w l ctop cbottom
        set h [+ $l 1.2]
        set box [place_cap $name $w $l $ctop $cbottom $capx [- -2.0 $h]]
        set capx [+ [lindex $box 2] 2.0]
        set xmax [max $xmax $capx]
    }

    # trunk x positions, left of everything
    set i 0
    foreach net $trunks {
        set xtrunk($net) [snap [- $xmin 1.5 [* $i $trunk_pitch]]]
        incr i
    }

    # stubs from terminals to their channel track
    foreach term $terms {
        lassign $term net x yt dir r
        switch $dir {
            down - ring {set k $r}
            rdown {set k $r}
            up {set k [+ $r 1]}
            rup {set k [+ $r 1]}
        }
        set yk $ytrack($k,$net)
        paint m2 [- $x 0.1] $yt [+ $x 0.1] $yk
        via 2 $x $yk
        lappend reach($k,$net) $x
    }

    # channel tracks, run to the trunk where there is one
    set hw [/ $track_width 2.0]
    foreach key [array names reach] {
        lassign [split $key ,] k net
        set xs $reach($key)
        if {[info exists xtrunk($net)]} {
            lappend xs $xtrunk($net)
            via 3 $xtrunk($net) $ytrack($k,$net)
            lappend trunky($net) $ytrack($k,$net)
        } elseif {[llength [array names reach *,$net]] > 1} {
            error "net $net is in more than one channel and has no trunk"
        }
        set x1 [min {*}$xs]
        set x2 [max {*}$xs]
        paint m3 [- $x1 $hw] [- $ytrack($k,$net) $hw] [+ $x2 $hw] [+ $ytrack($k,$net) $hw]
    }

    # capacitor plates join their trunks on Metal3
    foreach d $direct {
        lassign $d net x yd
        if {![info exists xtrunk($net)]} {error "capacitor net $net has no trunk"}
        via 3 $x $yd
        via 3 $xtrunk($net) $yd
        paint m3 $xtrunk($net) [- $yd $hw] $x [+ $yd $hw]
        lappend trunky($net) $yd
    }

    # trunks; port trunks reach the top edge
    set hw [/ $trunk_width 2.0]
    foreach net $trunks {
        if {![info exists trunky($net)]} {error "trunk $net joins nothing"}
        set ys $trunky($net)
        if {[lsearch -exact $ports $net] >= 0} {lappend ys $ytop}
        paint m4 [- $xtrunk($net) $hw] [- [min {*}$ys] $hw] \
            [+ $xtrunk($net) $hw] [+ [max {*}$ys] $hw]
    }

    # port labels on Metal4 at the top edge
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
    select top cell
    puts "gain: $plan(cell) drawn, [llength $terms] terminals, [array size xtrunk] trunks"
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

    gain::finish {} {in vcm op on nb vdd vss pb m1 o1 m2 o2 t1 t2 x c1 c2} \
        {in vcm op on nb vdd vss} {{XCC1 14 14 c1 op} {XCC2 10 10 c2 on}}
}
