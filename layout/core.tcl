# Oscillator core layout

set out_dir build/gds

drc off
snap internal
units microns

namespace eval row {
    variable cell ""
    variable pins {}
    variable tracks {}
    variable order {}
    variable ports {}
    variable wide {vdd 0.6 vss 0.6}
    variable spaced {}
    variable y 0
    variable xmax 0
    variable margin 1.6
    variable spacing 1.4
    variable vias {}
    variable separation 1.5
    variable far {}
    variable rows {}
}

# Round to the 5 nm grid
proc row::q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# Paint a rectangle given in um
proc row::rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# Paint a via of a given size centred on x y
proc row::via {type x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Give the supplies wider tracks
proc row::width {net} {
    variable wide
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return 0.3
}

# Stop the run, so that no GDS is written
proc row::fail {message} {
    puts stderr "core.tcl: $message"
    quit -noprompt
    exit 1
}

# Give high-impedance nets wider gaps to their neighbours, and the nets in
# far wider still
proc row::gap {net} {
    variable spaced
    variable separation
    variable far
    if {[dict exists $far $net]} {return [dict get $far $net]}
    return [expr {$net in $spaced ? $separation : 0.42}]
}

# Start a cell drawn as rows of devices between track channels
proc row::begin {name order ports {spaced {}} {separation 1.5} {far {}}} {
    variable cell $name
    set row::spaced $spaced
    set row::separation $separation
    set row::far $far
    variable pins {}
    variable tracks {}
    variable y 0
    variable xmax 0
    set row::order $order
    set row::ports $ports
    load $name -silent
    foreach net $ports {
        if {[lsearch -exact $order $net] < 0} {fail "$name: port $net has no place in the net order"}
    }
}

# List the nets that a device takes down to the lower channel and up to the upper one
proc row::sides {spec} {
    lassign $spec kind name nets params
    switch $kind {
        nmos - pmos {
            lassign $nets d g s b
            return [list [list $d $s $b] [list $g]]
        }
        res {
            lassign $nets r1 r2
            return [list [list $r2 vss] [list $r1]]
        }
        cap {
            lassign $nets c1 c2
            return [list [list $c2] [list $c1]]
        }
    }
    fail "unknown device kind $kind"
}

# Lay out one channel of tracks from y upwards, in the cell's net order
proc row::channel {id nets} {
    variable order
    variable tracks
    variable margin
    variable y
    set used {}
    foreach net $order {
        if {[lsearch -exact $nets $net] >= 0} {lappend used $net}
    }
    foreach net $nets {
        if {[lsearch -exact $order $net] < 0} {fail "$row::cell: net $net is not in the net order"}
    }
    set top [expr {$y + $margin}]
    set last 0
    set previous ""
    foreach net $used {
        set w [width $net]
        set space [expr {$previous eq "" ? 0 : max([gap $net], [gap $previous])}]
        set ty [expr {$top + ($last + $w) / 2.0 + $space}]
        dict set tracks $id $net $ty
        set top $ty
        set last $w
        set previous $net
    }
    set y [expr {$top + $last / 2.0 + $margin}]
}

# Look up a track's height
proc row::track {id net} {
    variable tracks
    if {![dict exists $tracks $id $net]} {fail "$row::cell: no track for $net in channel $id"}
    return [dict get $tracks $id $net]
}

# Record a terminal for the wiring pass
proc row::pin {net x y dir kind channel} {
    variable pins
    lappend pins [list $net $x $y $dir $kind $channel]
}

# Place one generator device with its box's lower left at x y and record its
# terminals; returns the box's upper right corner
proc row::place {spec x y lower upper} {
    lassign $spec kind name nets params
    set p [dict merge {nf 1} $params]
    set w [dict get $p w]
    set l [dict get $p l]
    set nf [dict get $p nf]
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    switch $kind {
        nmos - pmos {
            set finger [expr {$w / $nf}]
            # Gate straps on metal1 at both ends keep pSD and the ring clear of the
            # gate; vias on the lower half of the strips leave metal2 free at the top.
            magic::gencell sg13g2::sg13_hv_$kind $name w [q $finger] l $l nf $nf \
                guard 1 topc 1 botc 1 conn_gates 1 viagate 0 viasrc +50 viadrn +50
        }
        res {
            magic::gencell sg13g2::rppd $name w $w l $l bar 0
        }
        cap {
            magic::gencell sg13g2::cap_cmim $name w $w l $l
        }
    }
    select cell $name
    move to [q $x]um [q $y]um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set ox [expr {($x1 + $x2) / 2.0}]
    set oy [expr {($y1 + $y2) / 2.0}]

    switch $kind {
        nmos - pmos {
            lassign $nets d g s b
            set fw [expr {$w / $nf}]
            set pitch [expr {$l + 0.38}]
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$ox + ($k - $nf / 2.0) * $pitch}]
                set net [expr {$k % 2 == 0 ? $d : $s}]
                pin $net $sx $oy down m2 $lower
            }
            set gx [expr {$ox + (int($nf / 2) + 0.5 - $nf / 2.0) * $pitch}]
            set gy [expr {$oy + $fw / 2.0 + 0.22}]
            lappend row::vias [list [expr {$gx - 0.145}] [expr {$gy - 0.105}] [expr {$gx + 0.145}] [expr {$gy + 0.105}]]
            pin $g $gx $gy up m2 $upper
            set bx [expr {$ox - ($nf / 2.0) * $pitch - 0.51}]
            set by [expr {$oy - $fw / 2.0 - 0.59}]
            lappend row::vias [list [expr {$bx - 0.15}] [expr {$by - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]]
            pin $b $bx $by down m2 $lower
        }
        res {
            lassign $nets r1 r2
            set py [expr {$l / 2.0 + 0.28}]
            pin $r1 $ox [expr {$oy + $py}] up m2 $upper
            pin $r2 $ox [expr {$oy - $py}] down m2 $lower
            set bx [expr {$ox - $w / 2.0 - 0.56}]
            set by [expr {$oy - $l / 2.0 - 0.99}]
            lappend row::vias [list [expr {$bx - 0.15}] [expr {$by - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]]
            pin vss $bx $by down m2 $lower
        }
        cap {
            lassign $nets c1 c2
            pin $c1 $ox [expr {$oy + $l / 2.0 - 1.2}] up m6 $upper
            pin $c2 $ox [expr {$oy - $l / 2.0 + 1.0}] down m5 $lower
        }
    }
    return [list $x2 $y2]
}

# Draw one row of devices with a channel below and above it. A row drawn
# flush right ends under the columns, which keeps its tracks short.
proc row::devices {id specs {gap ""} {flush left}} {
    variable y
    variable xmax
    variable pins
    if {$gap eq ""} {set gap $row::spacing}
    set down {}
    set up {}
    foreach spec $specs {
        lassign [sides $spec] d u
        foreach net $d {if {[lsearch -exact $down $net] < 0} {lappend down $net}}
        foreach net $u {if {[lsearch -exact $up $net] < 0} {lappend up $net}}
    }
    channel ${id}.lower $down
    set base $y
    set x 0
    set top $base
    set first [llength $pins]
    foreach spec $specs {
        lassign [place $spec $x $base ${id}.lower ${id}.upper] x2 y2
        set x [expr {$x2 + $gap}]
        if {$y2 > $top} {set top $y2}
    }

    lappend row::rows [list [lmap spec $specs {lindex $spec 1}] $row::vias $first [llength $pins] $x $flush]
    set row::vias {}
    if {$x > $xmax} {set xmax $x}
    set y $top
    channel ${id}.upper $up
}

# Move the rows drawn flush right to the widest row's end, with their terminals
proc row::align {} {
    variable pins
    variable xmax
    foreach entry $row::rows {
        lassign $entry names vias first last end flush
        set shift [expr {$flush eq "right" ? $xmax - $end : 0.0}]
        if {$shift > 0} {
            foreach name $names {
                select cell $name
                move e [q $shift]um
                select clear
            }
            for {set k $first} {$k < $last} {incr k} {
                lassign [lindex $pins $k] net px py dir kind channel
                lset pins $k [list $net [expr {$px + $shift}] $py $dir $kind $channel]
            }
        }
        foreach via $vias {
            lassign $via x1 y1 x2 y2
            rect via1 [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2
        }
    }
    set row::rows {}
}

# Connect every pin to its track, join each net's tracks on a metal4 column, and bring ports out
proc row::finish {} {
    variable pins
    variable tracks
    variable order
    variable ports
    variable xmax
    variable y
    variable margin
    variable cell
    align

    # run each terminal to its track and find each track's extent
    set span [dict create]
    foreach p $pins {
        lassign $p net x py dir kind channel
        set ty [track $channel $net]
        switch $kind {
            m2 {
                if {$dir eq "down"} {
                    rect m2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] $py
                } else {
                    rect m2 [expr {$x - 0.15}] $py [expr {$x + 0.15}] [expr {$ty + 0.15}]
                }
                via via2 $x $ty
            }
            m6 {
                rect m6 [expr {$x - 0.82}] $py [expr {$x + 0.82}] [expr {$ty + 0.82}]
                via via5 $x $ty 0.62
                via via4 $x $ty 0.4
                via via3 $x $ty 0.4
            }
            m5 {
                rect m5 [expr {$x - 0.5}] [expr {$ty - 0.5}] [expr {$x + 0.5}] $py
                via via4 $x $ty 0.4
                via via3 $x $ty 0.4
            }
        }
        set key [list $channel $net]
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] lo hi
            if {$x < $lo} {set lo $x}
            if {$x > $hi} {set hi $x}
            dict set span $key [list $lo $hi]
        } else {
            dict set span $key [list $x $x]
        }
    }

    # give a column to each net on two channels or more, and to each port
    set count [dict create]
    dict for {key value} $span {
        set net [lindex $key 1]
        dict incr count $net
    }
    set columns {}
    foreach net $order {
        set n [expr {[dict exists $count $net] ? [dict get $count $net] : 0}]
        if {$n > 1 || [lsearch -exact $ports $net] >= 0} {lappend columns $net}
    }
    set column_x [dict create]
    set cx [expr {$xmax + 1.0}]
    foreach net $columns {
        set w [expr {max([width $net], 0.3)}]
        set space [expr {[gap $net] > 1.0 ? [gap $net] : 0.5}]
        set cx [expr {$cx + $w / 2.0 + $space - 0.5}]
        dict set column_x $net $cx
        set cx [expr {$cx + $w / 2.0 + $space}]
    }
    set right [expr {$cx + 1.0}]

    # stack the port rows above the last channel
    set port_y [dict create]
    set py [expr {$y + $margin}]
    set last 0
    set previous ""
    foreach net $ports {
        set w [width $net]
        set space [expr {$previous eq "" ? 0 : max([gap $net], [gap $previous])}]
        set py [expr {$py + ($last + $w) / 2.0 + $space}]
        dict set port_y $net $py
        set last $w
        set previous $net
    }
    set y [expr {$py + $last / 2.0 + $margin}]

    # draw the tracks
    set column_span [dict create]
    dict for {key value} $span {
        lassign $key channel net
        lassign $value lo hi
        set ty [track $channel $net]
        if {[dict exists $column_x $net]} {
            set hi [dict get $column_x $net]
            via via3 $hi $ty
            dict lappend column_span $net $ty
        }
        set h [expr {[width $net] / 2.0}]
        rect m3 [expr {$lo - 0.15}] [expr {$ty - $h}] [expr {$hi + 0.15}] [expr {$ty + $h}]
    }

    # bring the ports out to the right edge
    foreach net $ports {
        set cx [dict get $column_x $net]
        set ty [dict get $port_y $net]
        set h [expr {[width $net] / 2.0}]
        via via3 $cx $ty
        rect m3 [expr {$cx - 0.15}] [expr {$ty - $h}] $right [expr {$ty + $h}]
        dict lappend column_span $net $ty
        box values [q [expr {$right - 0.3}]]um [q [expr {$ty - $h}]]um [q $right]um [q [expr {$ty + $h}]]um
        label $net c m3
        select area label
        port make
        select clear
    }

    # draw the columns
    dict for {net ys} $column_span {
        set cx [dict get $column_x $net]
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        set h [expr {max([width $net], 0.3) / 2.0}]
        rect m4 [expr {$cx - $h}] [expr {$lo - 0.15}] [expr {$cx + $h}] [expr {$hi + 0.15}]
    }

    # refuse a net with a single terminal, a slip in the device tables
    dict for {net n} $count {
        if {$n == 1 && [lsearch -exact $ports $net] < 0} {
            set k 0
            foreach p $pins {if {[lindex $p 0] eq $net} {incr k}}
            if {$k < 2} {fail "$cell: net $net has a single pin"}
        }
    }
    set ::block($cell) [dict create right $right top $y ports $port_y]
}


# A2 gain stage
proc draw_a2stage {} {
    # Pairs of signal nets are parted by quiet ones, and z comes last, so
    # that its column stands at the right edge next to vss alone.
    row::begin a2stage {
        vdd lv pb w pc s1 tail s2 vt d1 kb x n1 sn nb y dis yl vctl lvi n2 nv rl1 vcm rl2 rl3 sc rc1 vss z
    } {w vcm vctl nb vdd vss z} {z w s1 s2 d1 x sn y yl lvi lv}

    # XRC and XRL are split into equal series segments to keep the row low
    row::devices r {
        {res XRS1 {tail s1} {w 0.5 l 2}}
        {res XRS2 {tail s2} {w 0.5 l 2}}
        {res XRCA {sc rc1} {w 0.5 l 19}}
        {res XRCB {rc1 vss} {w 0.5 l 19}}
        {res XRLA {x rl1} {w 0.5 l 20}}
        {res XRLB {rl1 rl2} {w 0.5 l 20}}
        {res XRLC {rl2 rl3} {w 0.5 l 20}}
        {res XRLD {rl3 lv} {w 0.5 l 20}}
        {cap XCV {lvi vss} {w 20 l 20}}
    }

    # mirrors, sinks and switches
    row::devices n {
        {nmos XMEN {dis nb vss vss} {w 1 l 2}}
        {nmos XMB1 {pb nb vss vss} {w 2 l 2}}
        {nmos XMC {pc vctl sc vss} {w 2 l 1}}
        {nmos XMKB {kb kb vss vss} {w 0.5 l 12}}
        {nmos XMK1 {d1 kb n1 vss} {w 2 l 0.5}}
        {nmos XMN1 {n1 d1 vss vss} {w 8 l 1 nf 2}}
        {nmos XMN2 {n2 d1 vss vss} {w 8 l 1 nf 2}}
        {nmos XMK2 {x kb n2 vss} {w 2 l 0.5}}
        {nmos XMS1 {lvi dis vss vss} {w 1 l 0.45}}
        {nmos XMS2 {yl dis vss vss} {w 1 l 0.45}}
        {nmos XMS3 {lv dis vss vss} {w 1 l 0.45}}
        {nmos XMS4 {y dis vss vss} {w 1 l 0.45}}
    } "" right

    # the output devices end the rows under the ports, so that w stays short
    row::devices m {
        {nmos XMLY {yl nb vss vss} {w 1 l 2}}
        {nmos XML2 {lv yl vss vss} {w 4 l 0.5}}
        {nmos XMVD {nv nv vss vss} {w 1 l 4}}
        {nmos XMVM {lvi nv vss vss} {w 1 l 4}}
        {nmos XMDS {sn nb vss vss} {w 4 l 8}}
        {nmos XMDC {d1 nb vss vss} {w 4 l 8}}
        {nmos XMOY {y nb vss vss} {w 4 l 8}}
        {nmos XMO2 {w y vss vss} {w 10 l 0.5 nf 2}}
    } "" right

    # sources from vdd
    row::devices p {
        {pmos XMEP {dis vss vdd vdd} {w 0.5 l 80}}
        {pmos XMPB {pb pb vdd vdd} {w 4 l 1}}
        {pmos XMPC {pc pc vdd vdd} {w 12 l 1 nf 2}}
        {pmos XMT1 {tail pc vdd vdd} {w 24 l 1 nf 4}}
        {pmos XMT2 {tail pc vdd vdd} {w 24 l 1 nf 4}}
        {pmos XMT3 {tail pc vdd vdd} {w 24 l 1 nf 4}}
        {pmos XMT4 {tail pc vdd vdd} {w 24 l 1 nf 4}}
        {pmos XMKP {kb pc vdd vdd} {w 1 l 1}}
        {pmos XMLS {lv pb vdd vdd} {w 12 l 1 nf 2}}
        {pmos XMVT {vt pb vdd vdd} {w 1 l 1}}
        {pmos XMOS {w pb vdd vdd} {w 16 l 1 nf 4}}
    } "" right

    # Followers, servo pair and the input pair, each in its own well, in
    # the last row, where z's gate track lies just under its port.
    row::devices q {
        {pmos XMV1 {nv vcm vt vt} {w 1 l 10}}
        {pmos XMV2 {lvi lv vt vt} {w 1 l 10}}
        {pmos XML1 {yl lvi lv lv} {w 4 l 0.5}}
        {pmos XMD {sn sn x w} {w 4 l 0.5}}
        {pmos XMO1 {y sn w w} {w 4 l 0.5}}
        {pmos XM2 {x vcm s2 s2} {w 6 l 1.5}}
        {pmos XM1 {d1 z s1 s1} {w 6 l 1.5}}
    } "" right
    row::finish
}

# Copy of the A2 stage's input load, for z1
proc draw_a2dummy {} {
    row::begin a2dummy {vdd pd tail s1 vcm s2 d1 nb x vss z} {vcm nb vdd vss z} {z}

    # bias, diode loads and the degeneration
    row::devices n {
        {nmos XMNB {pd nb vss vss} {w 2.8 l 2}}
        {nmos XMN1 {d1 d1 vss vss} {w 8 l 1 nf 2}}
        {nmos XMN2 {x x vss vss} {w 8 l 1 nf 2}}
        {res XRS1 {tail s1} {w 0.5 l 2}}
        {res XRS2 {tail s2} {w 0.5 l 2}}
    }

    # tail mirror and the pair in their own wells, the pair last as in a2stage
    row::devices p {
        {pmos XMPD {pd pd vdd vdd} {w 4 l 1}}
        {pmos XMT1 {tail pd vdd vdd} {w 16 l 1 nf 4}}
        {pmos XM2 {x vcm s2 s2} {w 6 l 1.5}}
        {pmos XM1 {d1 z s1 s1} {w 6 l 1.5}}
    } "" right
    row::finish
}

# Output offset servo
proc draw_servo {} {
    row::begin servo {
        vdd pb t1 t2 t3 pd x ina inb d1 a vcm d3 g nb d5 d6 s u ub off vss y out
    } {ina inb vcm nb vdd vss out} {out}

    # integrating, follower and release capacitors; the generator stops at
    # 30 um, so each is a set of equal units in parallel
    row::devices c {
        {cap XCI1 {a vss} {w 30 l 30}}
        {cap XCI2 {a vss} {w 30 l 30}}
        {cap XCI3 {a vss} {w 30 l 30}}
        {cap XCI4 {a vss} {w 30 l 30}}
    }
    row::devices d {
        {cap XCI5 {a vss} {w 30 l 30}}
        {cap XCI6 {a vss} {w 30 l 30}}
        {cap XCI7 {a vss} {w 30 l 30}}
        {cap XCOA {off vss} {w 30 l 30}}
    } "" right
    row::devices e {
        {cap XCOB {off vss} {w 30 l 30}}
        {cap XCOC {off vss} {w 30 l 30}}
        {cap XCOD {off vss} {w 30 l 30}}
        {cap XCPA {g vss} {w 18.25 l 18.25}}
    } "" right
    row::devices f {
        {cap XCPB {g vss} {w 18.25 l 18.25}}
        {cap XCPC {g vss} {w 18.25 l 18.25}}
        {cap XCPD {g vss} {w 18.25 l 18.25}}
    } "" right

    # PMOS reference, tails, output mirror and the weak pull-up
    row::devices p {
        {pmos XMPW {off vss vdd vdd} {w 0.5 l 40}}
        {pmos XMRP {u vss vdd vdd} {w 0.5 l 40}}
        {pmos XMIP {ub u vdd vdd} {w 1 l 0.4}}
        {pmos XMRU {off ub vdd vdd} {w 2 l 0.4}}
        {pmos XMPB {pb pb vdd vdd} {w 4 l 4}}
        {pmos XMT1 {t1 pb vdd vdd} {w 0.5 l 6.5}}
        {pmos XMT2 {t2 pb vdd vdd} {w 2 l 4}}
        {pmos XMT3 {t3 pb vdd vdd} {w 16 l 4 nf 4}}
        {pmos XMP7 {pd pd vdd vdd} {w 8 l 4 nf 2}}
        {pmos XMP8 {x pd vdd vdd} {w 8 l 4 nf 2}}
    } "" right

    # integrator pair and follower, each pair in a well on its tail
    row::devices q {
        {pmos XM1 {d1 ina t1 t1} {w 1 l 24}}
        {pmos XM2 {a inb t1 t1} {w 1 l 24}}
        {pmos XM3 {d3 a t2 t2} {w 1 l 10}}
        {pmos XM4 {g g t2 t2} {w 1 l 10}}
    } "" right

    # NMOS mirrors
    row::devices n {
        {nmos XMNB {pb nb vss vss} {w 1 l 4}}
        {nmos XML1 {d1 d1 vss vss} {w 2 l 16}}
        {nmos XML2 {a d1 vss vss} {w 2 l 16}}
        {nmos XML3 {d3 d3 vss vss} {w 1 l 8}}
        {nmos XML4 {g d3 vss vss} {w 1 l 8}}
        {nmos XML7 {d6 d6 vss vss} {w 2 l 4}}
        {nmos XML8 {pd d6 vss vss} {w 8 l 4 nf 2}}
    } "" right

    # Transconductor pair, and every device on out in the two rows under
    # the ports at the right end, so that out stays short. XMPC sits in a
    # well of its own on x.
    row::devices t {
        {pmos XM5 {d5 g t3 t3} {w 3 l 4}}
        {pmos XM6 {d6 vcm t3 t3} {w 3 l 4}}
        {pmos XMPC {out vcm x x} {w 16 l 2 nf 4}}
    } "" right
    row::devices m {
        {nmos XMRN {u nb vss vss} {w 1 l 1}}
        {nmos XMIN {ub u vss vss} {w 1 l 0.45}}
        {nmos XMNV {off vcm s vss} {w 2 l 1}}
        {nmos XMNS {s nb vss vss} {w 2 l 4}}
        {nmos XMDA {a off vcm vss} {w 1 l 1}}
        {nmos XMDG {g off vcm vss} {w 1 l 1}}
        {nmos XML5 {d5 d5 vss vss} {w 2 l 4}}
        {nmos XML6 {y d5 vss vss} {w 8 l 4 nf 2}}
        {nmos XMNC {out vcm y vss} {w 8 l 2 nf 2}}
        {nmos XMDZ {out off vcm vss} {w 1 l 1}}
    } "" right
    row::finish
}

# R1 to R3 interdigitated, C1 and C2 in common centroid, the lead capacitor and both nb diodes
proc draw_passives {} {
    row::begin passives {
        ibias_cf ibias_bc vss r1 r1a r1b r1c p1 r2 r2a r2b r2c p2 w2 r3a r3b r3c z2 z1
    } {ibias_cf ibias_bc vss r1 p1 r2 p2 w2 z2 z1} {r1 p1 r2 p2 w2 z2 z1} 1.5 {z1 4.0}

    # R1, R2 and R3 segments in turn. Every other segment is turned over,
    # so that each inner node joins two ends in one channel and needs no
    # column.
    row::devices r {
        {nmos XMNREF1 {ibias_cf ibias_cf vss vss} {w 4 l 2}}
        {nmos XMNREF2 {ibias_bc ibias_bc vss vss} {w 4 l 2}}
        {cap XCLEAD {r1 p1} {w 9.75 l 9.75}}
        {res XR1A {r1 r1a} {w 1 l 28.92}}
        {res XR2A {r2 r2a} {w 1 l 28.92}}
        {res XR3A {w2 r3a} {w 1 l 28.92}}
        {res XR1B {r1b r1a} {w 1 l 28.92}}
        {res XR2B {r2b r2a} {w 1 l 28.92}}
        {res XR3B {r3b r3a} {w 1 l 28.92}}
        {res XR1C {r1b r1c} {w 1 l 28.92}}
        {res XR2C {r2b r2c} {w 1 l 28.92}}
        {res XR3C {r3b r3c} {w 1 l 28.92}}
        {res XR1D {p1 r1c} {w 1 l 28.92}}
        {res XR2D {p2 r2c} {w 1 l 28.92}}
        {res XR3D {z2 r3c} {w 1 l 28.92}}
    } "" right

    # C1 and C2 as ABBA over BAAB in the last rows, under the ports, spaced
    # to keep the top plates of z1 and z2 apart
    row::devices c {
        {cap XC1A {z1 vss} {w 19.2 l 19.2}}
        {cap XC2A {z2 vss} {w 19.2 l 19.2}}
        {cap XC2B {z2 vss} {w 19.2 l 19.2}}
        {cap XC1B {z1 vss} {w 19.2 l 19.2}}
    } 4.0
    row::devices d {
        {cap XC2C {z2 vss} {w 19.2 l 19.2}}
        {cap XC1C {z1 vss} {w 19.2 l 19.2}}
        {cap XC1D {z1 vss} {w 19.2 l 19.2}}
        {cap XC2D {z2 vss} {w 19.2 l 19.2}}
    } 4.0
    row::finish
}

namespace eval top {
    variable rail_y [dict create]
    variable rail_x [dict create]
    variable stubs {}
    variable signals {z1 z2 p1 p2 r1 r2 w2 outip outin outqp outqn}
    variable supply_width 2.0
}

# Width of a rail; the supplies are wider
proc top::width {net} {
    variable supply_width
    if {$net in {vdd vss}} {return $supply_width}
    return [expr {max([row::width $net], 0.3)}]
}

# Space kept on either side of a rail or a stub. The buffer outputs are
# driven hard and need less than the high-impedance nets.
proc top::gap {net} {
    variable signals
    if {$net in {outip outin outqp outqn}} {return 1.0}
    return [expr {$net in $signals ? 3.0 : 0.5}]
}

# Ports of a cell as net -> {x y layer}, read from its labels
proc top::labels {cell} {
    set result [dict create]
    load $cell -silent
    select top cell
    set bbox [box values]
    select area labels
    foreach text [setlabel text] position [setlabel box] {
        lassign $position x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        # row cells bring ports out on metal3 at the right edge, the gain
        # cells on metal4 at the top edge
        if {[info exists ::block($cell)]} {
            set layer metal3
        } elseif {abs($y - [lindex $bbox 3]) < 0.5} {
            set layer metal4
        } else {
            row::fail "$cell: port $text is not on the top edge"
        }
        dict set result $text [list $x $y $layer]
    }
    select clear
    return [list $bbox $result]
}

# Pins of a cell placed with its top edge, where every port lies, on the
# bus edge at height edge, as {net x y layer outward}. Cells of the upper row
# are turned upside down, and a mirrored cell has its ports on the left.
proc top::pins {cell x edge upper mirror netmap} {
    lassign [labels $cell] bbox found
    lassign $bbox x1 y1 x2 y2
    set sx [expr {$mirror ? -1.0 : 1.0}]
    set sy [expr {$upper ? -1.0 : 1.0}]
    set ox [expr {$mirror ? $x + $x2 : $x - $x1}]
    set oy [expr {$upper ? $edge + $y2 : $edge - $y2}]
    set pins {}
    dict for {port value} $found {
        lassign $value px py layer
        if {![dict exists $netmap $port]} {row::fail "$cell: port $port has no net"}
        lappend pins [list [dict get $netmap $port] [expr {$ox + $sx * $px}] [expr {$oy + $sy * $py}] $layer $sx]
    }
    foreach port [dict keys $netmap] {
        if {![dict exists $found $port]} {row::fail "$cell has no port $port"}
    }
    return [list $ox $oy [expr {$x + $x2 - $x1}] $pins]
}

# Plan the wires from one cell's pins to their rails, as metal4 stubs
# {net x y1 y2} and metal3 runs {net x1 x2 y}. Pins on the top edge drop
# straight to the rail; a row cell's port rows run out beside the cell in a
# stair, the row nearest the bus shortest, and drop from there.
proc top::plan {pins upper} {
    variable rail_y
    set sign [expr {$upper ? 1.0 : -1.0}]
    set stubs {}
    set runs {}
    set side {}
    foreach pin $pins {
        lassign $pin net x y layer outward
        if {![dict exists $rail_y $net]} {row::fail "core: net $net has no rail"}
        set ry [dict get $rail_y $net]
        if {$layer eq "metal4"} {
            lappend stubs [list $net $x [expr {$y + $sign * 0.15}] $ry]
        } elseif {$layer eq "metal3"} {
            lappend side $pin
        } else {
            row::fail "core: pin of $net on $layer"
        }
    }
    set side [lsort -real -index 2 [expr {$upper ? "-increasing" : "-decreasing"}] $side]
    set reach 1.0
    set previous ""
    foreach pin $side {
        lassign $pin net x y layer outward
        set space [expr {$previous eq "" ? 0.0 : max([gap $net], [gap $previous]) + 0.3}]
        set reach [expr {$reach + $space}]
        set sx [expr {$x + $outward * $reach}]
        lappend runs [list $net $x $sx $y]
        lappend stubs [list $net $sx $y [dict get $rail_y $net]]
        set previous $net
    }
    return [list $stubs $runs $reach]
}

# Tell whether planned stubs come too close to those already drawn
proc top::clash {planned} {
    variable stubs
    foreach new $planned {
        lassign $new net1 x1 a1 b1
        set lo1 [expr {min($a1, $b1)}]
        set hi1 [expr {max($a1, $b1)}]
        foreach old $stubs {
            lassign $old net2 x2 lo2 hi2
            if {$net1 eq $net2} continue
            set space [expr {0.3 + max([gap $net1], [gap $net2]) - 0.2}]
            if {abs($x1 - $x2) < $space && $lo1 < $hi2 + 0.6 && $lo2 < $hi1 + 0.6} {return 1}
        }
    }
    return 0
}

# Place a cell at x or as little right of it as keeps its stubs clear of
# those drawn, wire it, and return its right edge and the width of its stair
proc top::place {cell name x edge upper mirror netmap} {
    variable stubs
    for {set try 0} {$try < 200} {incr try} {
        lassign [pins $cell $x $edge $upper $mirror $netmap] ox oy right found
        lassign [plan $found $upper] planned runs reach
        if {![clash $planned]} break
        set x [expr {$x + 0.5}]
    }
    if {$try == 200} {row::fail "core: no room for the stubs of $name"}

    load core -silent
    set orient [lindex {0 h v 180} [expr {($mirror ? 1 : 0) + ($upper ? 2 : 0)}]]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [row::q $ox]um [row::q $oy]um
    identify $name

    # draw the runs and stubs
    foreach run $runs {
        lassign $run net x1 x2 y
        set h [expr {[row::width $net] / 2.0}]
        row::rect m3 [expr {min($x1, $x2) - 0.15}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $h}]
        row::via via3 $x2 $y
    }
    foreach stub $planned {
        lassign $stub net sx y1 y2
        set lo [expr {min($y1, $y2)}]
        set hi [expr {max($y1, $y2)}]
        row::rect m4 [expr {$sx - 0.15}] [expr {$lo - 0.15}] [expr {$sx + 0.15}] [expr {$hi + 0.15}]
        row::via via3 $sx $y2
        lappend stubs [list $net $sx $lo $hi]
        dict lappend top::rail_x $net $sx
    }
    return [list $right [expr {[llength $runs] > 0 ? $reach : 0.0}]]
}

# Element 1 in a row above a horizontal bus, element 2 in a row below it.
# Every cell turns its ports to the bus, and each net has one metal3 rail
# there that runs out to its port on the right edge. The gain cells come
# first in both rows with their pins on the right, so that z, p and the
# outputs start at the same place on both sides. The passives go below and
# the I servo above, which evens out the widths of the rows, and so the
# length of every rail, and puts one stub across the bus on each of z1
# and z2.
proc draw_core {} {
    # Rails from the upper row down. Element 1's signals lie next to the
    # upper row and element 2's next to the lower, where r1 also lies,
    # because r1 joins z2 in the loop. The supplies part them from the
    # bias lines.
    set nets {
        z1 p1 vdd iset1 ib1b4 ib1b3 ib1b2 ib1b1 ib1b0 ib1o ibias_cf vcm
        outip outin outqp outqn ibias_bc vctl iset2 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4
        vss r2 r1 w2 p2 z2
    }
    set supply {vdd vdd vss vss}
    set upper [list \
        [list cgcf gain1 1 [dict merge $supply {p p1 z z1 vcm vcm t50 ib1o t1 ib1b0 t2 ib1b1
            t4 ib1b2 t8 ib1b3 t16 ib1b4 iset iset1 nb ibias_cf}]] \
        [list buffer buffer1 0 [dict merge $supply {in z1 vcm vcm op outip on outin nb ibias_cf}]] \
        [list servo servo_q 0 [dict merge $supply {ina outqp inb outqn out z1 vcm vcm nb ibias_cf}]] \
        [list a2dummy dummy 0 [dict merge $supply {z z1 vcm vcm nb ibias_cf}]] \
        [list servo servo_i 0 [dict merge $supply {ina outin inb outip out z2 vcm vcm nb ibias_bc}]] \
    ]
    set lower [list \
        [list cgcf gain2 1 [dict merge $supply {p p2 z z2 vcm vcm t50 ib2o t1 ib2b0 t2 ib2b1
            t4 ib2b2 t8 ib2b3 t16 ib2b4 iset iset2 nb ibias_bc}]] \
        [list buffer buffer2 0 [dict merge $supply {in z2 vcm vcm op outqp on outqn nb ibias_bc}]] \
        [list a2stage a2 0 [dict merge $supply {z z2 w w2 vcm vcm vctl vctl nb ibias_bc}]] \
        [list passives passives 0 [dict create r1 r1 p1 p1 r2 r2 p2 p2 w2 w2 z1 z1 z2 z2 \
            ibias_cf ibias_cf ibias_bc ibias_bc vss vss]] \
    ]

    # height of the lower row
    set low 0
    foreach entry $lower {
        lassign [lindex [top::labels [lindex $entry 0]] 0] x1 y1 x2 y2
        set low [expr {max($low, $y2 - $y1)}]
    }
    load core -silent

    # rails
    set y [expr {$low + 2.0}]
    set previous ""
    foreach net [lreverse $nets] {
        set w [top::width $net]
        set space [expr {$previous eq "" ? 0.0 : max([top::gap $net], [top::gap $previous])}]
        set y [expr {$y + $space + $w / 2.0}]
        dict set top::rail_y $net $y
        set y [expr {$y + $w / 2.0}]
        set previous $net
    }
    set high [expr {$y + 2.0}]

    # place both rows and join their pins
    set right 0
    foreach row [list $lower $upper] edge [list $low $high] up {0 1} {
        set x 0.0
        foreach entry $row {
            lassign $entry cell name mirror netmap
            lassign [top::place $cell $name $x $edge $up $mirror $netmap] x stair
            set x [expr {$x + max(3.0, $stair + 1.5)}]
        }
        set right [expr {max($right, $x)}]
    }

    # rails out to the ports on the right edge
    set edge [expr {$right + 1.0}]
    foreach net $nets {
        if {![dict exists $top::rail_x $net]} {row::fail "core: net $net joins nothing"}
        set ry [dict get $top::rail_y $net]
        set h [expr {[top::width $net] / 2.0}]
        set lo [tcl::mathfunc::min {*}[dict get $top::rail_x $net]]
        row::rect m3 [expr {$lo - 0.15}] [expr {$ry - $h}] $edge [expr {$ry + $h}]
        box values [row::q [expr {$edge - 0.3}]]um [row::q [expr {$ry - $h}]]um [row::q $edge]um [row::q [expr {$ry + $h}]]um
        label $net c m3
        select area label
        port make
        select clear
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "core: [format %.1f [expr {$x2 - $x1}]] x [format %.1f [expr {$y2 - $y1}]] um"
}

# Gain cell and output buffer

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

# Draw every cell, then the top
draw_passives
draw_a2dummy
draw_servo
draw_a2stage
draw_cgcf
draw_buffer
draw_core

load core -silent
select top cell
file mkdir $out_dir
gds write [file join $out_dir core.gds]
puts "core: wrote [file join $out_dir core.gds]"
quit -noprompt
