drc off
units microns
snap internal

# Devices sit in rows with their diffusion bottom on the row line. Every stripe and gate
# runs a straight Metal2 stub to its net's Metal3 track below or above the row, and one
# Metal4 riser a net joins its tracks. Capacitors reach their tracks in Metal4.

proc ongrid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1] [ongrid $y1] [ongrid $x2] [ongrid $y2]
    paint $layer
}

# Square pads of 0.3 um on both metals around a 0.2 um via area
proc via {level x y} {
    set metals {m1 m2 m3 m4 m5}
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect [lindex $metals $level] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# DEVICE CELLS

proc devcell {type params} {
    set name [string map {. p} "${type}_[join [dict values $params] _]"]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        set full [dict merge [sg13g2::${type}_defaults] $params]
        # gate contacts on top, joined across fingers
        if {[string match *mos $type]} {
            set full [dict merge $full {topc 1 botc 0 conn_gates 1 viagate 0 guard 0 doports 0}]
        }
        if {$type eq "rppd"} {
            set full [dict merge $full {bar 0 doports 0}]
        }
        set full [sg13g2::${type}_check $full]
        box values 0 0 0 0
        sg13g2::${type}_draw $full

        # Magic writes no EXTBlock for rppd, so it goes in as a mask hint
        # around the body and contact heads (Rppd.d).
        if {$type eq "rppd"} {
            set halfwidth [expr {[dict get $params w] / 2.0 + 0.18}]
            set halflength [expr {[dict get $params l] / 2.0 + 0.61}]
            property MASKHINTS_EXTBLOCK "[expr {-$halfwidth}] [expr {-$halflength}] $halfwidth $halflength"
        }
        load ota1
    }
    return $name
}

proc place {cell name x y} {
    set use [getcell $cell child 0 0 parent [ongrid $x] [ongrid $y]]
    select cell $use
    identify $name
    select clear
}

# ROWS AND TRACKS

# Track pitch 0.6 um. The lowest track below a row carries the tap net.
proc row {name kind y height lower upper} {
    global rows current
    set current $name
    dict set rows $name [dict create kind $kind y $y height $height lower $lower upper $upper xmin 1e9 xmax -1e9]
}

proc tracky {rowname side net} {
    global rows
    set r [dict get $rows $rowname]
    set i [lsearch -exact [dict get $r $side] $net]
    if {$i < 0} {
        error "net $net has no $side track in row $rowname"
    }
    switch $side {
        lower {return [expr {[dict get $r y] - 0.7 - 0.6 * $i}]}
        upper {return [expr {[dict get $r y] + [dict get $r height] + 0.95 + 0.6 * $i}]}
        above {return [expr {[dict get $r y] + 3.6 + 0.6 * $i}]}
        below {return [expr {[dict get $r y] - 3.6 - 0.6 * $i}]}
    }
}

proc side {rowname net} {
    global rows
    set r [dict get $rows $rowname]
    set found {}
    foreach side {lower upper above below} {
        if {[dict exists $r $side] && [lsearch -exact [dict get $r $side] $net] >= 0} {
            lappend found $side
        }
    }
    if {[llength $found] != 1} {
        error "net $net is on [llength $found] sides of row $rowname"
    }
    return [lindex $found 0]
}

proc widen {x1 x2} {
    global rows current
    if {$x1 < [dict get $rows $current xmin]} {dict set rows $current xmin $x1}
    if {$x2 > [dict get $rows $current xmax]} {dict set rows $current xmax $x2}
}

# A stub of width 0.2 um on the given metal from y to the track of net, via at the track
proc stub {metal x y net} {
    global current landings
    set side [side $current $net]
    set ytrack [tracky $current $side $net]
    rect $metal [expr {$x - 0.1}] [expr {min($y, $ytrack)}] [expr {$x + 0.1}] [expr {max($y, $ytrack)}]
    via [expr {$metal eq "m2" ? 2 : 3}] $x $ytrack
    dict lappend landings "$current $side $net" $x
}

# MOS with the left edge of its diffusion at x. The nets are those of the even
# stripes, the odd stripes and the gate, which is tied on the right.
proc mos {name kind w l nf x nets} {
    global rows current
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set cell [devcell $type [list w $w l $l nf $nf]]
    set y [dict get $rows $current y]
    set pitch [expr {$l + 0.38}]
    set first [expr {$x + 0.15}]
    set last [expr {$first + $nf * $pitch}]
    place $cell $name [expr {($first + $last) / 2.0}] [expr {$y + $w / 2.0 + 0.095}]
    widen $x [expr {$last + 0.65}]

    for {set k 0} {$k <= $nf} {incr k} {
        stub m2 [expr {$first + $k * $pitch}] [expr {$y + $w / 2.0}] [lindex $nets [expr {$k % 2}]]
    }

    set bar [expr {$y + $w + 0.14}]
    set xgate [expr {$last + 0.5}]
    rect m1 [expr {($first + $last) / 2.0}] $bar $xgate [expr {$bar + 0.16}]
    rect m1 [expr {$xgate - 0.15}] $bar [expr {$xgate + 0.15}] [expr {$bar + 0.3}]
    rect m2 [expr {$xgate - 0.15}] $bar [expr {$xgate + 0.15}] [expr {$bar + 0.3}]
    rect via1 [expr {$xgate - 0.1}] [expr {$bar + 0.05}] [expr {$xgate + 0.1}] [expr {$bar + 0.25}]
    stub m2 $xgate [expr {$bar + 0.15}] [lindex $nets 2]
}

# rppd centred at x, its contact heads on two nets (top, bottom) and its guard ring on
# the row's tap net
proc res {name w l x ycentre nets} {
    global rows current
    set cell [devcell rppd [list w $w l $l]]
    place $cell $name $x $ycentre
    set head [expr {$l / 2.0 + 0.24}]
    stub m2 $x [expr {$ycentre + $head}] [lindex $nets 0]
    stub m2 $x [expr {$ycentre - $head}] [lindex $nets 1]
    widen [expr {$x - 1.52}] [expr {$x + 1.52}]

    set ring [expr {$ycentre - $l / 2.0 - 0.99}]
    foreach xring [list [expr {$x - 0.5}] [expr {$x + 0.5}]] {
        via 1 $xring $ring
        stub m2 $xring $ring [lindex [dict get $rows $current lower] end]
    }
}

# Taps along the row under its lowest track, tied to it every 4 um, and the n-well of a
# PMOS row
proc finishrow {name} {
    global rows current
    set current $name
    set r [dict get $rows $name]
    set x1 [expr {[dict get $r xmin] - 0.4}]
    set x2 [expr {[dict get $r xmax] + 0.4}]
    set tapnet [lindex [dict get $r lower] end]
    set ytap [expr {[tracky $name lower $tapnet] - 0.8}]
    if {[dict get $r kind] eq "n"} {
        rect psd [expr {$x1 - 0.07}] [expr {$ytap - 0.15}] [expr {$x2 + 0.07}] [expr {$ytap + 0.15}]
        rect psc $x1 [expr {$ytap - 0.08}] $x2 [expr {$ytap + 0.08}]
    } else {
        rect nwell [expr {$x1 - 0.6}] [expr {$ytap - 0.6}] [expr {$x2 + 0.6}] \
            [expr {[dict get $r y] + [dict get $r height] + 0.55}]
        rect nsd [expr {$x1 - 0.07}] [expr {$ytap - 0.15}] [expr {$x2 + 0.07}] [expr {$ytap + 0.15}]
        rect nsc $x1 [expr {$ytap - 0.08}] $x2 [expr {$ytap + 0.08}]
    }
    rect m1 [expr {$x1 - 0.05}] [expr {$ytap - 0.13}] [expr {$x2 + 0.05}] [expr {$ytap + 0.13}]

    # A tie closer than 0.6 um to a stub of the tap net moves onto that stub, as two
    # vias that close would break V2.b.
    global landings
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 4.0}]} {
        set tie $x
        set others {}
        if {[dict exists $landings "$name lower $tapnet"]} {
            set others [dict get $landings "$name lower $tapnet"]
        }
        foreach other $others {
            if {abs($other - $x) < 0.6} {set tie $other}
        }
        via 1 $tie $ytap
        stub m2 $tie $ytap $tapnet
    }
}

# CAPACITORS

# A row of MIM capacitors with their plate edge on y and their tracks on the far side
# of the terminals (below a row of kind "below", above one of kind "above")
proc caprow {name kind y nets} {
    global rows current
    set current $name
    dict set rows $name [dict create kind cap y $y $kind $nets]
}

# cap_cmim centred at x, the nets of its top and bottom plates. The bottom plate leaves
# on a Metal5 tab, the top plate on a TopMetal1 strap to a Metal5 island with TopVia1.
# A mirrored capacitor has its top-plate stub on the left.
proc cap {name size x nets {mirrored 0}} {
    global rows current
    set cell [devcell cap_cmim [list w $size l $size]]
    set r [dict get $rows $current]
    set edge [dict get $r y]
    set plate [expr {$size + 1.2}]
    set sign [expr {[dict exists $r below] ? -1 : 1}]
    set ycentre [expr {$edge - $sign * $plate / 2.0}]
    place $cell $name $x $ycentre

    set hand [expr {$mirrored ? -1 : 1}]
    set xbottom [expr {$x - $hand * 1.2}]
    rect m5 [expr {$xbottom - 0.3}] $edge [expr {$xbottom + 0.3}] [expr {$edge + $sign * 1.0}]
    via 4 $xbottom [expr {$edge + $sign * 0.6}]
    stub m4 $xbottom [expr {$edge + $sign * 0.6}] [lindex $nets 1]

    set xtop [expr {$x + $hand * 1.2}]
    set left [expr {$xtop - ($mirrored ? 0.8 : 0.84)}]
    set right [expr {$xtop + ($mirrored ? 0.84 : 0.8)}]
    rect m6 $left $ycentre $right [expr {$edge + $sign * 3.0}]
    rect m5 $left [expr {$edge + $sign * 1.3}] $right [expr {$edge + $sign * 3.0}]
    rect via5 [expr {$xtop - 0.31}] [expr {$edge + $sign * 1.59}] [expr {$xtop + 0.31}] [expr {$edge + $sign * 2.21}]
    via 4 $xtop [expr {$edge + $sign * 2.7}]
    stub m4 $xtop [expr {$edge + $sign * 2.7}] [lindex $nets 0]
}

# RISERS AND PORTS

proc riser {net x} {
    global risers
    dict set risers $net $x
}

# Each riser joins every track of its net. The tracks are drawn last, each from its
# leftmost to its rightmost via.
proc finishwiring {} {
    global landings risers rows
    dict for {net x} $risers {
        set ys {}
        dict for {key xs} $landings {
            lassign $key rowname side tracknet
            if {$tracknet eq $net} {
                lappend ys [tracky $rowname $side $net]
                dict lappend landings $key $x
            }
        }
        if {[llength $ys] < 1} {
            error "riser $net meets no track"
        }
        set ys [lsort -real $ys]
        set top [expr {max([lindex $ys end] + 0.15, [lindex $ys 0] + 0.45)}]
        rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] $top
        foreach y $ys {
            via 3 $x $y
        }
    }
    dict for {key xs} $landings {
        lassign $key rowname side net
        set y [tracky $rowname $side $net]
        set xs [lsort -real $xs]
        set left [expr {[lindex $xs 0] - 0.15}]
        set right [expr {max([lindex $xs end] + 0.15, $left + 0.6)}]
        rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
}

# Port label on the top end of the riser
proc pin {net index} {
    global risers landings
    set x [dict get $risers $net]
    set ys {}
    dict for {key xs} $landings {
        lassign $key rowname side tracknet
        if {$tracknet eq $net} {lappend ys [tracky $rowname $side $net]}
    }
    set y [lindex [lsort -real $ys] end]
    box values [ongrid [expr {$x - 0.15}]] [ongrid [expr {$y - 0.15}]] [ongrid [expr {$x + 0.15}]] [ongrid [expr {$y + 0.15}]]
    label $net c m4
    port make $index
}

load ota1 -silent
set rows {}
set landings {}
set risers {}

# COMMON-MODE FEEDBACK CAPACITORS
# Each p/n pair sits mirrored about the centre, in the order sense, refresh, sense,
# refresh from the edge, so every pair shares its centroid. The row lies under the logic,
# with its tracks above it, so no clock riser and no riser under a plate comes near it. The
# plates that join the floating nodes (g1, e1p, e1n, ctrl, bp, bn) are the top plates, and
# their tracks are the nearest, so that their stubs are short.
caprow c2 above -7.1 {g1 e1p e1n bp bn ctrl - c1p c1n ap an outp outn o1p o1n}
cap xcs1p 3.1 6.6 {g1 o1p}
cap xcr1p 3.1 12.6 {e1p c1p}
cap xcmp 4.4 18.6 {ctrl outp}
cap xcrp 4.4 25.8 {bp ap}
cap xcrn 4.4 34.2 {bn an} 1
cap xcmn 4.4 41.4 {ctrl outn} 1
cap xcr1n 3.1 47.4 {e1n c1n} 1
cap xcs1n 3.1 53.4 {g1 o1n} 1

# CONTROL LOGIC AND BIAS CLAMPS
# Both rows share one line and one net order above them, so a track that one row
# extends to a riser meets only its own net in the other.
row n2 n 8.0 2.0 {shx vss} \
    {pd pdb p1 p1b p2 snb sn cal calb shb sh ib vbc vbp}
mos xipdn n 0.5 0.13 1 9.09 {pdb vss pd}
mos xip1n n 0.5 0.13 1 10.85 {p1b vss p1}
mos xnsn1 n 0.5 0.13 1 12.61 {snb vss p2}
mos xnsn2 n 0.5 0.13 1 14.37 {snb vss pd}
mos xisnn n 0.5 0.13 1 16.13 {sn vss snb}
mos xicaln n 0.5 0.13 1 17.89 {calb vss cal}
mos xnsh1 n 1 0.13 1 19.65 {shb shx p1}
mos xnsh2 n 1 0.13 1 21.41 {shx vss calb}
mos xishn n 0.5 0.13 1 23.17 {sh vss shb}
mos xqib n 0.5 0.13 1 24.93 {ib vss pd}
mos xqbc n 0.5 0.13 1 26.69 {vbc vss pd}

row p4 p 8.0 2.0 {snx vdd} \
    {pd pdb p1 p1b p2 snb sn cal calb shb sh ib vbc vbp}
mos xipdp p 1 0.13 1 32.0 {pdb vdd pd}
mos xip1p p 1 0.13 1 33.76 {p1b vdd p1}
mos xpsn1 p 2 0.13 1 35.52 {snx vdd p2}
mos xpsn2 p 2 0.13 1 37.28 {snb snx pd}
mos xisnp p 1 0.13 1 39.04 {sn vdd snb}
mos xicalp p 1 0.13 1 40.8 {calb vdd cal}
mos xpsh1 p 1 0.13 1 42.56 {shb vdd p1}
mos xpsh2 p 1 0.13 1 44.32 {shb vdd calb}
mos xishp p 1 0.13 1 46.08 {sh vdd shb}
mos xqbp p 1 0.13 1 47.84 {vbp vdd pdb}

# ANALOG SWITCHES
row p5 p 26.05 2.0 {outp outn vcm o1p o1n vbp ctrl g1 vdd} \
    {cal p1b snb pdb shb kp kn ap an c1p c1n - bp bn e1p e1n}
mos xqopp p 1 0.13 1 14.13 {outp vcm pdb}
mos xukpp p 1 0.13 1 15.89 {kp outp cal}
mos xsapp p 1 0.13 1 17.65 {ap vcm p1b}
mos xsbpp p 1 0.13 1 19.41 {bp vbp p1b}
mos xtapp p 1 0.13 1 21.17 {ap outp snb}
mos xtbpp p 1 0.13 1 22.93 {bp ctrl snb}
mos xtc1pp p 1.5 0.13 1 24.69 {c1p o1p snb}
mos xte1pp p 1.5 0.13 1 26.45 {e1p g1 snb}
mos xshp p 2 0.13 2 28.21 {outp outn shb}
mos xqctp p 1 0.13 1 30.48 {ctrl vcm pdb}
mos xte1np p 1.5 0.13 1 32.24 {e1n g1 snb}
mos xtc1np p 1.5 0.13 1 34.0 {c1n o1n snb}
mos xtbnp p 1 0.13 1 35.76 {bn ctrl snb}
mos xtanp p 1 0.13 1 37.52 {an outn snb}
mos xsbnp p 1 0.13 1 39.28 {bn vbp p1b}
mos xsanp p 1 0.13 1 41.04 {an vcm p1b}
mos xuknp p 1 0.13 1 42.8 {kn outn cal}
mos xqonp p 1 0.13 1 44.56 {outn vcm pdb}

row n3 n 45.9 2.0 {outp outn vcm o1p o1n vr1 vbp ctrl g1 vss} \
    {calb p1 sn pd sh kp kn ap an c1p c1n - bp bn e1p e1n}
mos xqopn n 0.5 0.13 1 7.345 {outp vcm pd}
mos xukpn n 0.5 0.13 1 9.105 {kp outp calb}
mos xsapn n 0.5 0.13 1 10.865 {ap vcm p1}
mos xsbpn n 0.5 0.13 1 12.625 {bp vbp p1}
mos xtapn n 0.5 0.13 1 14.385 {ap outp sn}
mos xtbpn n 0.5 0.13 1 16.145 {bp ctrl sn}
mos xqo1p n 0.5 0.13 1 17.905 {o1p vss pd}
mos xrc1p n 1.5 0.13 1 19.665 {c1p vr1 p1}
mos xre1p n 1.5 0.13 1 21.425 {e1p vr1 p1}
mos xtc1pn n 1.5 0.13 1 23.185 {c1p o1p sn}
mos xte1pn n 1.5 0.13 1 24.945 {e1p g1 sn}
mos xqg1 n 0.5 0.13 1 26.705 {g1 vss pd}
mos xshn n 2 0.13 1 28.465 {outp outn sh}
mos xqctn n 0.5 0.13 1 30.225 {ctrl vcm pd}
mos xqr1 n 0.5 0.13 1 31.985 {vr1 vss pd}
mos xte1nn n 1.5 0.13 1 33.745 {e1n g1 sn}
mos xtc1nn n 1.5 0.13 1 35.505 {c1n o1n sn}
mos xre1n n 1.5 0.13 1 37.265 {e1n vr1 p1}
mos xrc1n n 1.5 0.13 1 39.025 {c1n vr1 p1}
mos xqo1n n 0.5 0.13 1 40.785 {o1n vss pd}
mos xtbnn n 0.5 0.13 1 42.545 {bn ctrl sn}
mos xtann n 0.5 0.13 1 44.305 {an outn sn}
mos xsbnn n 0.5 0.13 1 46.065 {bn vbp p1}
mos xsann n 0.5 0.13 1 47.825 {an vcm p1}
mos xuknn n 0.5 0.13 1 49.585 {kn outn calb}
mos xqonn n 0.5 0.13 1 51.345 {outn vcm pd}

# SECOND STAGE, CASCODES, LOADS AND BIAS
row n1 n 65.75 7.0 {s5p s3p kp zp s3n s5n kn zn vss} \
    {vbc o1p o1n outp outn g1 cal ib vbp vr1}
mos xm5c n 5 0.3 4 6.045 {s5p outp vbc}
mos xm5 n 4.25 0.3 2 10.015 {vss s5p o1p}
mos xm3 n 3 0.3 2 12.625 {vss s3p g1}
mos xm3c n 4 0.3 3 15.235 {s3p o1p vbc}
mos xmkp n 4 0.13 1 18.525 {zp kp cal}
res xrzp 1 5 22.205 68.75 {o1p zp}
mos xmb0 n 2 1 1 24.125 {ib vss ib}
mos xmb1 n 2 1 2 26.755 {vss vbp ib}
mos xmd1 n 1.2 0.3 1 30.765 {vr1 vss vr1}
mos xmbcd n 0.6 2 1 32.695 {vbc vss vbc}
res xrzn 1 5 38.245 68.75 {o1n zn}
mos xmkn n 4 0.13 1 40.165 {zn kn cal}
mos xm4c n 4 0.3 3 41.925 {s3n o1n vbc}
mos xm4 n 3 0.3 2 45.215 {vss s3n g1}
mos xm6 n 4.25 0.3 2 47.825 {vss s5n o1n}
mos xm6c n 5 0.3 4 50.435 {s5n outn vbc}

# INPUT PAIR
# In its own well on the tail, cells in the order xm1 xm2 xm2 xm1.
row r3 p 82.2 3.5 {tail} \
    {inp inn o1p o1n}
mos xm1a p 3.5 0.2 4 23.085 {tail o1p inp}
mos xm2a p 3.5 0.2 4 26.655 {tail o1n inn}
mos xm2b p 3.5 0.2 4 30.225 {tail o1n inn}
mos xm1b p 3.5 0.2 4 33.795 {tail o1p inp}

# TAIL AND BIAS PMOS
row r2 p 90.95 5.0 {vdd} \
    {vbp vbc vr1 tail}
mos xmp0 p 4.3 0.3 2 18.105 {vdd vbp vbp}
mos xmbc p 2.15 0.3 1 20.715 {vbc vdd vbp}
mos xmt p 5 0.8 14 24.575 {vdd tail vbp}
mos xmr1 p 5 0.8 2 42.345 {vr1 vdd vbp}

# OUTPUT CURRENT SOURCES
row r1 p 102.4 5.0 {xs vdd} \
    {ctrl pd outp outn}
mos xm7 p 4.3 0.3 8 21.89 {xs outp ctrl}
mos xmds p 5 0.13 4 28.58 {vdd xs pd}
mos xm8 p 4.3 0.3 8 31.87 {xs outn ctrl}

# COMPENSATION CAPACITORS
caprow c1 below 118.95 {outp kp zp zn kn outn}
cap xckp 14.1 7.8 {kp outp}
cap xccp 10 23.4 {zp outp}
cap xccn 10 36.6 {zn outn}
cap xckn 14.1 52.2 {kn outn}

# RISERS
# Each p-side net mirrors its n-side twin about x = 30 um, and a quiet net sits between two
# signal risers. ctrl runs on the centre line with the slots beside it left empty. The nets
# of the floating common-mode nodes (ctrl, g1, bp, bn, e1p, e1n) neighbour only each other
# and supply or bias nets, and the clocks keep to the outer slots: a neighbour whose level
# differs between the refresh and the sensing phase, such as a clock or a refresh plate,
# leaves its coupled charge on such a node as an offset of the common mode.
riser ctrl 30.0
riser bp 28.8
riser bn 31.2
riser vss 27.6
riser vdd 32.4
riser e1p 26.4
riser e1n 33.6
riser g1 25.2
riser vr1 34.8
riser vbc 52.8
riser inp 24.0
riser inn 36.0
riser vbp 22.8
riser ib 37.2
riser o1p 21.6
riser o1n 38.4
riser tail 20.4
riser vcm 39.6
riser outp 19.2
riser outn 40.8
riser zp 18.0
riser zn 42.0
riser kp 16.8
riser kn 43.2
riser ap 15.6
riser an 44.4
riser c1p 14.4
riser c1n 45.6
riser cal 13.2
riser p1 46.8
riser p1b 12.0
riser pdb 48.0
riser pd 10.8
riser shb 49.2
riser calb 9.6
riser snb 50.4
riser sh 8.4
riser p2 51.6
riser sn 7.2

# FINISH
foreach name {n2 p4 p5 n3 n1 r3 r2 r1} {
    finishrow $name
}
finishwiring

# PORTS
# vcmi has no connection in the schematic, so its label sits on a piece of its own.
foreach net {vdd vss inp inn outp outn vcm} {
    pin $net [incr index]
}
rect m4 2.85 84.4 3.15 85.0
label vcmi c m4
port make [incr index]
foreach net {ib p1 p2 cal pd} {
    pin $net [incr index]
}

select top cell
gds write ota1
quit -noprompt
