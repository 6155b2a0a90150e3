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

# Give high-impedance nets wider gaps to their neighbours
proc row::gap {net} {
    variable spaced
    return [expr {$net in $spaced ? 1.5 : 0.42}]
}

# Start a cell drawn as rows of devices between track channels
proc row::begin {name order ports {spaced {}}} {
    variable cell $name
    set row::spaced $spaced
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
            rect via1 [expr {$gx - 0.145}] [expr {$gy - 0.105}] [expr {$gx + 0.145}] [expr {$gy + 0.105}]
            pin $g $gx $gy up m2 $upper
            set bx [expr {$ox - ($nf / 2.0) * $pitch - 0.51}]
            set by [expr {$oy - $fw / 2.0 - 0.59}]
            via via1 $bx $by
            pin $b $bx $by down m2 $lower
        }
        res {
            lassign $nets r1 r2
            set py [expr {$l / 2.0 + 0.28}]
            pin $r1 $ox [expr {$oy + $py}] up m2 $upper
            pin $r2 $ox [expr {$oy - $py}] down m2 $lower
            set bx [expr {$ox - $w / 2.0 - 0.56}]
            set by [expr {$oy - $l / 2.0 - 0.99}]
            via via1 $bx $by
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

# Draw one row of devices with a channel below and above it
proc row::devices {id specs {gap ""}} {
    variable y
    variable xmax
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
    foreach spec $specs {
        lassign [place $spec $x $base ${id}.lower ${id}.upper] x2 y2
        set x [expr {$x2 + $gap}]
        if {$y2 > $top} {set top $y2}
    }
    if {$x > $xmax} {set xmax $x}
    set y $top
    channel ${id}.upper $up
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
        set space [expr {[gap $net] > 1.0 ? 1.5 : 0.5}]
        set cx [expr {$cx + $w / 2.0 + $space - 0.5}]
        dict set column_x $net $cx
        set cx [expr {$cx + $w / 2.0 + $space}]
    }
    set right [expr {$cx + 1.0}]

    # stack the port rows above the last channel
    set port_y [dict create]
    set py [expr {$y + $margin}]
    set last 0
    foreach net $ports {
        set w [width $net]
        set py [expr {$py + ($last + $w) / 2.0 + ($last > 0 ? 0.42 : 0)}]
        dict set port_y $net $py
        set last $w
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
    row::begin a2stage {
        vdd pb pc tail vt lv w s1 s2 z vcm d1 x sn y yl lvi nv kb n1 n2 sc rc1 rl1 rl2 rl3 dis vctl nb vss
    } {z w vcm vctl nb vdd vss}

    # sources from vdd
    row::devices p {
        {pmos XMEP {dis vss vdd vdd} {w 0.5 l 20}}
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
    }

    # pair, followers and servo pair, each in its own well
    row::devices q {
        {pmos XM1 {d1 z s1 s1} {w 6 l 1.5}}
        {pmos XM2 {x vcm s2 s2} {w 6 l 1.5}}
        {pmos XMD {sn sn x w} {w 4 l 0.5}}
        {pmos XMO1 {y sn w w} {w 4 l 0.5}}
        {pmos XML1 {yl lvi lv lv} {w 4 l 0.5}}
        {pmos XMV1 {nv vcm vt vt} {w 1 l 10}}
        {pmos XMV2 {lvi lv vt vt} {w 1 l 10}}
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
    }
    row::devices m {
        {nmos XMLY {yl nb vss vss} {w 1 l 2}}
        {nmos XML2 {lv yl vss vss} {w 4 l 0.5}}
        {nmos XMVD {nv nv vss vss} {w 1 l 4}}
        {nmos XMVM {lvi nv vss vss} {w 1 l 4}}
        {nmos XMDS {sn nb vss vss} {w 4 l 8}}
        {nmos XMDC {d1 nb vss vss} {w 4 l 8}}
        {nmos XMOY {y nb vss vss} {w 4 l 8}}
        {nmos XMO2 {w y vss vss} {w 10 l 0.5 nf 2}}
    }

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
    row::finish
}

# Copy of the A2 stage's input load, for z1
proc draw_a2dummy {} {
    row::begin a2dummy {vdd pd tail s1 s2 z vcm d1 x nb vss} {z vcm nb vdd vss}

    # tail mirror and the pair in their own wells
    row::devices p {
        {pmos XMPD {pd pd vdd vdd} {w 4 l 1}}
        {pmos XMT1 {tail pd vdd vdd} {w 16 l 1 nf 4}}
        {pmos XM1 {d1 z s1 s1} {w 6 l 1.5}}
        {pmos XM2 {x vcm s2 s2} {w 6 l 1.5}}
    }

    # bias, diode loads and the degeneration
    row::devices n {
        {nmos XMNB {pd nb vss vss} {w 2.8 l 2}}
        {nmos XMN1 {d1 d1 vss vss} {w 8 l 1 nf 2}}
        {nmos XMN2 {x x vss vss} {w 8 l 1 nf 2}}
        {res XRS1 {tail s1} {w 0.5 l 2}}
        {res XRS2 {tail s2} {w 0.5 l 2}}
    }
    row::finish
}

# Output offset servo
proc draw_servo {} {
    row::begin servo {
        vdd pb t1 t2 t3 ina inb vcm d1 a d3 g d5 out off nb vss
    } {ina inb out vcm nb vdd vss}

    # PMOS reference, tails and the weak pull-up
    row::devices p {
        {pmos XMPB {pb pb vdd vdd} {w 2 l 4}}
        {pmos XMT1 {t1 pb vdd vdd} {w 0.5 l 4}}
        {pmos XMT2 {t2 pb vdd vdd} {w 1 l 4}}
        {pmos XMT3 {t3 pb vdd vdd} {w 2 l 4}}
        {pmos XMPW {off vss vdd vdd} {w 0.5 l 40}}
    }

    # integrator pair and follower, each pair in a well on its tail
    row::devices q {
        {pmos XM1 {d1 ina t1 t1} {w 2 l 20}}
        {pmos XM2 {a inb t1 t1} {w 2 l 20}}
        {pmos XM3 {d3 a t2 t2} {w 1 l 10}}
        {pmos XM4 {g g t2 t2} {w 1 l 10}}
    }

    # transconductor pair
    row::devices t {
        {pmos XM5 {d5 g t3 t3} {w 1 l 8}}
        {pmos XM6 {out vcm t3 t3} {w 1 l 8}}
    }

    # NMOS mirrors
    row::devices n {
        {nmos XMNB {pb nb vss vss} {w 1 l 4}}
        {nmos XML1 {d1 d1 vss vss} {w 2 l 16}}
        {nmos XML2 {a d1 vss vss} {w 2 l 16}}
    }

    row::devices o {
        {nmos XML3 {d3 d3 vss vss} {w 1 l 8}}
        {nmos XML4 {g d3 vss vss} {w 1 l 8}}
        {nmos XML5 {d5 d5 vss vss} {w 1 l 8}}
        {nmos XML6 {out d5 vss vss} {w 1 l 8}}
    }

    # disable sink and clamps
    row::devices m {
        {nmos XMNS {off nb vss vss} {w 2 l 4}}
        {nmos XMDA {a off vss vss} {w 0.5 l 1}}
        {nmos XMDG {g off vss vss} {w 0.5 l 1}}
        {nmos XMDZ {out off vss vss} {w 0.5 l 1}}
    }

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
    }
    row::finish
}

# R1 to R3 interdigitated, C1 and C2 in common centroid, the lead capacitor and both nb diodes
proc draw_passives {} {
    row::begin passives {
        r1 r1a r1b r1c p1 ibias_cf r2 r2a r2b r2c p2 ibias_bc w2 r3a r3b r3c z2 vss z1
    } {r1 p1 r2 p2 w2 z1 z2 ibias_cf ibias_bc vss} {z1 z2 p1 p2}

    # R1, R2 and R3 segments in turn
    row::devices r {
        {res XR1A {r1 r1a} {w 1 l 28.92}}
        {res XR2A {r2 r2a} {w 1 l 28.92}}
        {res XR3A {w2 r3a} {w 1 l 28.92}}
        {res XR1B {r1a r1b} {w 1 l 28.92}}
        {res XR2B {r2a r2b} {w 1 l 28.92}}
        {res XR3B {r3a r3b} {w 1 l 28.92}}
        {res XR1C {r1b r1c} {w 1 l 28.92}}
        {res XR2C {r2b r2c} {w 1 l 28.92}}
        {res XR3C {r3b r3c} {w 1 l 28.92}}
        {res XR1D {r1c p1} {w 1 l 28.92}}
        {res XR2D {r2c p2} {w 1 l 28.92}}
        {res XR3D {r3c z2} {w 1 l 28.92}}
        {cap XCLEAD {r1 p1} {w 5 l 5}}
        {nmos XMNREF1 {ibias_cf ibias_cf vss vss} {w 4 l 2}}
        {nmos XMNREF2 {ibias_bc ibias_bc vss vss} {w 4 l 2}}
    }

    # C1 and C2 as ABBA over BAAB, spaced to keep the top plates of z1 and z2 apart
    row::devices c {
        {cap XC1A {z1 vss} {w 20.4 l 20.4}}
        {cap XC2A {z2 vss} {w 20.4 l 20.4}}
        {cap XC2B {z2 vss} {w 20.4 l 20.4}}
        {cap XC1B {z1 vss} {w 20.4 l 20.4}}
    } 4.0
    row::devices d {
        {cap XC2C {z2 vss} {w 20.4 l 20.4}}
        {cap XC1C {z1 vss} {w 20.4 l 20.4}}
        {cap XC1D {z1 vss} {w 20.4 l 20.4}}
        {cap XC2D {z2 vss} {w 20.4 l 20.4}}
    } 4.0
    row::finish
}

namespace eval top {
    variable columns {}
    variable column_x [dict create]
    variable column_y [dict create]
    variable placed {}
    variable supply_width 4.0
    variable order {}
}

# Width of a top-level column or port row; the supplies run the full height
proc top::width {net} {
    variable supply_width
    if {$net in {vdd vss}} {return $supply_width}
    return [expr {max([row::width $net], 0.3)}]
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

# Place a cell with the lower left corner of its box at x y, mirrored left
# to right on the right-hand side; returns its box and its pins in core nets
proc top::place {cell name x y netmap flip} {
    lassign [labels $cell] bbox found
    load core -silent
    lassign $bbox x1 y1 x2 y2
    set oy [expr {$y - $y1}]
    box values 0 0 0 0
    if {$flip} {
        set ox [expr {$x + $x2}]
        getcell $cell h child 0 0 parent [row::q $ox]um [row::q $oy]um
        set sign -1.0
    } else {
        set ox [expr {$x - $x1}]
        getcell $cell child 0 0 parent [row::q $ox]um [row::q $oy]um
        set sign 1.0
    }
    identify $name
    set pins {}
    dict for {port value} $found {
        lassign $value px py layer
        if {![dict exists $netmap $port]} {row::fail "$name: port $port of $cell has no net"}
        lappend pins [list [dict get $netmap $port] [expr {$ox + $sign * $px}] [expr {$oy + $py}] $layer]
    }
    foreach port [dict keys $netmap] {
        if {![dict exists $found $port]} {row::fail "$name: $cell has no port $port"}
    }
    set width [expr {$x2 - $x1}]
    return [list [expr {$x + $width}] [expr {$y + $y2 - $y1}] $pins]
}

# Join a pin to its net's column. A metal4 pin on a cell's top edge first
# rises to its own row above the cell. Left-hand pins run on metal3; the
# right-hand side turns onto metal5 just before the columns, so that the two
# sides never meet where their runs overlap.
proc top::connect {pin rise side jog} {
    variable column_x
    variable column_y
    lassign $pin net x y layer
    if {![dict exists $column_x $net]} {row::fail "core: net $net has no column"}
    set cx [dict get $column_x $net]
    set h [expr {[row::width $net] / 2.0}]
    if {$layer eq "metal4"} {
        row::rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$rise + 0.15}]
        row::via via3 $x $rise
        set y $rise
    } elseif {$layer ne "metal3"} {
        row::fail "core: pin of $net on $layer"
    }
    if {$side eq "left"} {
        set lo [expr {min($x - 0.15, $cx)}]
        set hi [expr {max($x + 0.15, $cx)}]
        row::rect m3 $lo [expr {$y - $h}] $hi [expr {$y + $h}]
        row::via via3 $cx $y
    } else {
        row::rect m3 [expr {$jog - 0.2}] [expr {$y - $h}] [expr {max($x + 0.15, $jog)}] [expr {$y + $h}]
        row::via via3 $jog $y 0.4
        row::via via4 $jog $y 0.4
        row::rect m5 [expr {$cx - 0.2}] [expr {$y - $h}] [expr {$jog + 0.2}] [expr {$y + $h}]
        row::via via4 $cx $y 0.4
    }
    dict lappend column_y $net $y
}

# Sort pins in column order, so that rows above a cell alternate like the columns
proc top::rank {a b} {
    variable order
    return [expr {[lsearch -exact $order [lindex $a 0]] - [lsearch -exact $order [lindex $b 0]]}]
}

# Stack one side's cells from the bottom up and return their pins
proc top::stack {entries x flip} {
    set y 0
    set blocks {}
    foreach entry $entries {
        lassign $entry cell name netmap
        lassign [place $cell $name $x $y $netmap $flip] x2 y2 pins
        set pins [lsort -command top::rank $pins]
        set rise [expr {$y2 + 1.5}]
        set rows {}
        foreach pin $pins {
            if {[lindex $pin 3] eq "metal4"} {
                lappend rows $rise
                set rise [expr {$rise + 1.0}]
            } else {
                lappend rows {}
            }
        }
        lappend blocks [list $pins $rows]
        set y [expr {max($y2, $rise) + 4.0}]
    }
    return [list $y $blocks]
}

# Element 1, its servo, the z1 dummy and the passives on the left; element 2
# and its servo mirrored on the right; a metal4 column for each net between
proc draw_core {} {
    # Signal columns alternate with quiet ones and keep wider gaps, because
    # the columns run the full height and couple along all of it. The
    # supplies flank z1 and z2.
    set nets {
        vcm p1 vdd z1 vss z2 ibias_bc p2 iset1 r1 iset2 r2 ibias_cf w2 vctl
        outip ib1o outin ib1b0 outqp ib1b1 outqn ib1b2 ib1b3 ib1b4
        ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4
    }
    set signals {z1 p1 r1 z2 p2 r2 w2 outip outin outqp outqn}
    set top::order $nets
    set ports {
        p1 z1 p2 z2 r1 r2 outip outin outqp outqn vcm ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4
        ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 iset1 iset2 ibias_cf ibias_bc vctl vdd vss
    }
    set supply {vdd vdd vss vss}

    set left [list \
        [list passives passives [dict create r1 r1 p1 p1 r2 r2 p2 p2 w2 w2 z1 z1 z2 z2 \
            ibias_cf ibias_cf ibias_bc ibias_bc vss vss]] \
        [list a2dummy dummy [dict merge $supply {z z1 vcm vcm nb ibias_cf}]] \
        [list servo servo_q [dict merge $supply {ina outqp inb outqn out z1 vcm vcm nb ibias_cf}]] \
        [list cgcf gain1 [dict merge $supply {p p1 z z1 vcm vcm t50 ib1o t1 ib1b0 t2 ib1b1
            t4 ib1b2 t8 ib1b3 t16 ib1b4 iset iset1 nb ibias_cf}]] \
        [list buffer buffer1 [dict merge $supply {in z1 vcm vcm op outip on outin nb ibias_cf}]] \
    ]
    set right [list \
        [list a2stage a2 [dict merge $supply {z z2 w w2 vcm vcm vctl vctl nb ibias_bc}]] \
        [list cgcf gain2 [dict merge $supply {p p2 z z2 vcm vcm t50 ib2o t1 ib2b0 t2 ib2b1
            t4 ib2b2 t8 ib2b3 t16 ib2b4 iset iset2 nb ibias_bc}]] \
        [list buffer buffer2 [dict merge $supply {in z2 vcm vcm op outqp on outqn nb ibias_bc}]] \
        [list servo servo_i [dict merge $supply {ina outin inb outip out z2 vcm vcm nb ibias_bc}]] \
    ]

    # widths of both sides from the cells' boxes
    set width(left) 0
    set width(right) 0
    foreach side {left right} {
        foreach entry [set $side] {
            lassign [lindex [top::labels [lindex $entry 0]] 0] x1 y1 x2 y2
            set width($side) [expr {max($width($side), $x2 - $x1)}]
        }
    }
    load core -silent

    # columns
    set cx [expr {$width(left) + 3.0}]
    foreach net $nets {
        set w [top::width $net]
        set space [expr {[lsearch -exact $signals $net] >= 0 ? 1.5 : 0.5}]
        set cx [expr {$cx + $w / 2.0 + $space - 0.5}]
        dict set top::column_x $net $cx
        set cx [expr {$cx + $w / 2.0 + $space}]
    }
    set xright [expr {$cx + 2.5}]
    set edge [expr {$xright + $width(right) + 1.0}]

    lassign [top::stack $left 0 0] yleft blocks
    lassign [top::stack $right $xright 1] yright more
    set jog [expr {$xright - 1.25}]
    foreach side {left right} list [list $blocks $more] {
        foreach block $list {
            lassign $block pins rows
            foreach pin $pins rise $rows {
                top::connect $pin $rise $side $jog
            }
        }
    }

    # ports on metal3 at the right edge, above both sides, in column order
    set py [expr {max($yleft, $yright) + 1.0}]
    foreach net [lsort -command top::rank [lmap net $ports {list $net}]] {
        set net [lindex $net 0]
        set h [expr {[top::width $net] / 2.0}]
        if {$net in $signals} {set py [expr {$py + 1.0}]}
        set py [expr {$py + $h}]
        set cx [dict get $top::column_x $net]
        row::via via3 $cx $py
        row::rect m3 [expr {$cx - 0.15}] [expr {$py - $h}] $edge [expr {$py + $h}]
        dict lappend top::column_y $net $py
        box values [row::q [expr {$edge - 0.3}]]um [row::q [expr {$py - $h}]]um [row::q $edge]um [row::q [expr {$py + $h}]]um
        label $net c m3
        select area label
        port make
        select clear
        set py [expr {$py + $h + 0.42 + 0.15}]
        if {$net in $signals} {set py [expr {$py + 1.0}]}
    }

    dict for {net ys} $top::column_y {
        set cx [dict get $top::column_x $net]
        set h [expr {[top::width $net] / 2.0}]
        row::rect m4 [expr {$cx - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$cx + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
    foreach net $nets {
        if {![dict exists $top::column_y $net]} {row::fail "core: net $net joins nothing"}
    }
    puts "core: [format %.1f $edge] x [format %.1f $py] um"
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
