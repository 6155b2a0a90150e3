# Oscillator core layout

set layout_dir [file dirname [file normalize [info script]]]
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
        vdd pb t1 t2 t3 ina inb d1 a vcm d3 g nb d5 off vss out
    } {ina inb vcm nb vdd vss out} {out}

    # integrating and follower capacitors; the generator stops at 30 um, so
    # XCP is four equal units in parallel
    row::devices c {
        {cap XCI {a vss} {w 25.8 l 25.8}}
        {cap XCPA {g vss} {w 18.25 l 18.25}}
        {cap XCPB {g vss} {w 18.25 l 18.25}}
    }
    row::devices d {
        {cap XCPC {g vss} {w 18.25 l 18.25}}
        {cap XCPD {g vss} {w 18.25 l 18.25}}
    } "" right

    # PMOS reference, tails and the weak pull-up
    row::devices p {
        {pmos XMPW {off vss vdd vdd} {w 0.5 l 40}}
        {pmos XMPB {pb pb vdd vdd} {w 2 l 4}}
        {pmos XMT1 {t1 pb vdd vdd} {w 0.5 l 4}}
        {pmos XMT2 {t2 pb vdd vdd} {w 1 l 4}}
        {pmos XMT3 {t3 pb vdd vdd} {w 2 l 4}}
    } "" right

    # integrator pair and follower, each pair in a well on its tail
    row::devices q {
        {pmos XM1 {d1 ina t1 t1} {w 2 l 20}}
        {pmos XM2 {a inb t1 t1} {w 2 l 20}}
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
    } "" right

    # Transconductor pair, and every device on out in the two rows under
    # the ports at the right end, so that out stays short.
    row::devices t {
        {pmos XM5 {d5 g t3 t3} {w 1 l 8}}
        {pmos XM6 {out vcm t3 t3} {w 1 l 8}}
    } "" right
    row::devices m {
        {nmos XMNS {off nb vss vss} {w 2 l 4}}
        {nmos XMDA {a off vss vss} {w 0.5 l 1}}
        {nmos XMDG {g off vss vss} {w 0.5 l 1}}
        {nmos XML5 {d5 d5 vss vss} {w 1 l 8}}
        {nmos XML6 {out d5 vss vss} {w 1 l 8}}
        {nmos XMDZ {out off vss vss} {w 0.5 l 1}}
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

# Draw every cell, then the top
source [file join $layout_dir core_gain.tcl]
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
