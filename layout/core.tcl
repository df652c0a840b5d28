# layout/core.tcl: draws the comparator and the one-shot as two leaf cells from the kit's
# device generators, and writes build/layout/<cell>.gds. Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
#
# The device list is read from cells/<cell>.spice each time, so a changed schematic needs no edit
# here. Only the matched groups below name devices.
#
# Plan of each cell: devices sit in two rows, the top row above a channel and the bottom row below
# it. Each net has one straight horizontal track on metal3 in the channel, as long as its terminals
# span; tracks whose spans do not overlap share a height. The high-impedance and bias nets take the
# odd heights of a band at the channel's bottom, between supply tracks that run the channel's whole
# length, so that no logic track runs beside them; the band's inner vss tracks join the vss track
# through a metal2 spine just past the channel's right end. Each terminal gets a vertical strap to its
# net's track: metal2 from the top row, metal4 from the bottom row, so no two straps can cross. A MIM
# capacitor's plates are on metal4 already, so capacitors go in the bottom row. A transistor's gate
# fingers are joined by a metal1 bar on the channel side, its guard ring (the body) is tapped just
# outside the ring on the left and its gate just outside on the right. Every net's track carries its
# name as a label, the subcircuit's ports included.
#
# The blocks (a device, or a matched group below) start in the netlist's order, which an annealing
# with a fixed seed then changes to shorten the tracks. A MIM capacitor larger than the generator's
# 30 um becomes equal ones in parallel. A res_xhigh_po is one snake of an even number of segments,
# which Magic extracts as one body; its segment length is set so that Magic's extracted l is the
# schematic's within 0.1%.

# ---------------------------------------------------------------- matched groups
# pattern: the order in the row. Each letter takes the next unit of its devices (a device split into
# `split` parallel units of w/split); D is a dummy: a copy of the first unit with every terminal on
# the net `dummy` (LVS drops shorted dummies and merges parallel units). For a resistor a dummy is a
# two-segment snake of the resistor's segment length; for a capacitor it is `dummyw` um wide.
set match(comparator) {
    {name inpair pattern {D A B B A D} A {xinsense} B {xinref} split 2 dummy vss}
}
set match(oneshot) {
    {name mirror pattern {D A B B A B A A B D}
        A {xchargesrc1 xchargesrc2 xchargesrc3 xchargesrc4}
        B {xthreshsrc1 xthreshsrc2 xthreshsrc3 xthreshsrc4} split 1 dummy vdd}
    {name cmppair pattern {D A B B A D} A {xcmpinr} B {xcmpint} split 2 dummy vdd}
    {name rt pattern {D R D} R {xthreshres} split 1 dummy vss}
    {name ct pattern {D C D} C {xrampcap} split 1 dummy vss dummyw 4}
}

# nets whose tracks may run long: the placement counts their length little
set QUIET {vdd vss}
# high-impedance and bias nets, shielded at the channel's bottom (a net the netlist lacks is
# reported and skipped)
set SHIELD(comparator) {sense vref out1 diode1 out2 diode2 pbias nbias level}
set SHIELD(oneshot) {thresh ramp timeramp holdoff pbias nbias mirgate}

# ---------------------------------------------------------------- sizes (internal units of 5 nm)
set U 200                ;# internal units per um
set PITCH 140            ;# track pitch, 0.7 um
set TW 80                ;# track, strap and pad width, 0.4 um
set TGAP 100             ;# gap between two tracks at one height
set MARGIN 320           ;# channel edge to the rows, 1.6 um (keeps metal3 1.34 um from a MIM)
set GAP 400              ;# between two devices' footprints, 2 um (high-voltage wells)
set TAPOUT 90            ;# a tap's centre outside the guard ring, 0.45 um
set SEGMAX 25.0          ;# longest resistor segment, um
set CAPMAX 30.0          ;# the MIM generator's largest side, um
set FAR 1000000          ;# cells are generated this far to the left of the rows, 5 mm

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set scratch [file join $out devices]
file mkdir $out $scratch
cd $out
drc off
snap internal
units internal

proc fail {msg} {
    puts stderr "core.tcl: $msg"
    exit 1
}

# ---------------------------------------------------------------- netlist
# Returns {ports devices}; each device is a dict: name kind model nets w l nf.
proc read_subckt {path cell} {
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {[string index $line 0] eq "*"} continue
        regsub {[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} continue
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        if {[string index $first 0] ne "x"} {
            if {[string index $first 0] ne "."} {
                fail "$path: $first is no subcircuit call of a kit device, which this script cannot draw"
            }
            continue
        }
        set nodes {}
        set params [dict create]
        foreach w [lrange $words 1 end] {
            if {[regexp {^([a-z_]+)=(.*)$} $w -> k v]} {
                dict set params $k $v
            } else {
                lappend nodes $w
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set d [dict create name $first model $model]
        if {[dict exists $params m] && [dict get $params m] != 1} {
            fail "$first has m=[dict get $params m]; repeat the instance instead"
        }
        switch -glob -- $model {
            sky130_fd_pr__nfet_g5v0d10v5 - sky130_fd_pr__pfet_g5v0d10v5 {
                if {[llength $nodes] != 4} {fail "$first needs 4 nodes"}
                dict set d kind [expr {[string match *nfet* $model] ? "nmos" : "pmos"}]
                dict set d nets [dict create d [lindex $nodes 0] g [lindex $nodes 1] s [lindex $nodes 2] b [lindex $nodes 3]]
                dict set d w [dict get $params w]
                dict set d l [dict get $params l]
                dict set d nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
            }
            sky130_fd_pr__res_xhigh_po* {
                if {[llength $nodes] != 3} {fail "$first needs 3 nodes"}
                dict set d kind res
                dict set d nets [dict create a [lindex $nodes 0] b [lindex $nodes 1] body [lindex $nodes 2]]
                if {[regexp {_(\d)p(\d\d)$} $model -> i f]} {
                    dict set d w "$i.$f"
                } else {
                    dict set d w [dict get $params w]
                }
                dict set d l [dict get $params l]
            }
            sky130_fd_pr__cap_mim_m3_1 {
                if {[llength $nodes] != 2} {fail "$first needs 2 nodes"}
                dict set d kind cap
                dict set d nets [dict create top [lindex $nodes 0] bot [lindex $nodes 1]]
                dict set d w [dict get $params w]
                dict set d l [dict get $params l]
            }
            default {
                fail "$first: no generator is set up here for $model"
            }
        }
        lappend devices $d
    }
    if {!$inside} {fail "$path holds no .subckt $cell"}
    return [list $ports $devices]
}

# ---------------------------------------------------------------- units to draw
# A unit is a dict: name kind gen args nets (and seg for a resistor).
proc res_generator {w} {
    foreach {width suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($w - $width) < 1e-6} {return sky130::sky130_fd_pr__res_xhigh_po_$suffix}
    }
    fail "res_xhigh_po has no generator for w=$w (0.35, 0.69, 1.41, 2.85 or 5.73)"
}

proc fmt {x} {return [format %.4g $x]}

# The units of one schematic device: a transistor or resistor is one unit, a capacitor larger
# than the generator's limit becomes an array of equal ones in parallel.
proc units_of {d {split 1}} {
    global SEGMAX CAPMAX
    set name [dict get $d name]
    set nets [dict get $d nets]
    set out {}
    switch [dict get $d kind] {
        nmos - pmos {
            set nf [dict get $d nf]
            set wf [expr {[dict get $d w] / double($nf) / $split}]
            set gen sky130::sky130_fd_pr__[expr {[dict get $d kind] eq "nmos" ? "nfet" : "pfet"}]_g5v0d10v5
            for {set i 1} {$i <= $split} {incr i} {
                lappend out [dict create name [expr {$split > 1 ? "${name}_u$i" : $name}] kind [dict get $d kind] \
                    gen $gen args [list w [fmt $wf] l [dict get $d l] nf $nf guard 1] nets $nets]
            }
        }
        res {
            set l [dict get $d l]
            set nx [expr {int(ceil($l / $SEGMAX))}]
            if {$nx < 2} {set nx 2}
            if {$nx % 2} {incr nx}
            lappend out [dict create name $name kind res gen [res_generator [dict get $d w]] \
                args [list l [fmt [expr {$l / $nx}]] nx $nx snake 1 guard 1] nets $nets length $l nx $nx]
        }
        cap {
            set w [dict get $d w]
            set l [dict get $d l]
            set nx [expr {int(ceil($w / $CAPMAX))}]
            set ny [expr {int(ceil($l / $CAPMAX))}]
            set k 0
            for {set i 0} {$i < $nx * $ny} {incr i} {
                incr k
                lappend out [dict create name [expr {$nx * $ny > 1 ? "${name}_u$k" : $name}] kind cap \
                    gen sky130::sky130_fd_pr__cap_mim_m3_1 \
                    args [list w [fmt [expr {$w / $nx}]] l [fmt [expr {$l / $ny}]]] nets $nets]
            }
        }
    }
    return $out
}

proc dummy_of {unit net group idx} {
    set d [dict create name "[dict get $group name]_dummy$idx" dummy 1 kind [dict get $unit kind] gen [dict get $unit gen]]
    set args [dict get $unit args]
    switch [dict get $unit kind] {
        nmos - pmos {dict set d nets [dict create d $net g $net s $net b $net]}
        res {
            dict set args nx 2
            dict set d nets [dict create a $net b $net body $net]
            dict set d length [expr {2 * [dict get $args l]}]
            dict set d nx 2
        }
        cap {
            if {[dict exists $group dummyw]} {dict set args w [dict get $group dummyw]}
            dict set d nets [dict create top $net bot $net]
        }
    }
    dict set d args $args
    return $d
}

# The placement sequence: a list of blocks, each a list of units that stay side by side.
proc sequence {cell devices} {
    global match
    set byname [dict create]
    foreach d $devices {dict set byname [dict get $d name] $d}
    set ingroup [dict create]
    set groups [expr {[info exists match($cell)] ? $match($cell) : {}}]
    foreach g $groups {
        foreach letter [lsort -unique [dict get $g pattern]] {
            if {$letter eq "D"} continue
            if {![dict exists $g $letter]} {fail "group [dict get $g name]: no devices for $letter"}
            foreach n [dict get $g $letter] {
                if {![dict exists $byname $n]} {
                    fail "the matched group [dict get $g name] names $n, which cells/$cell.spice no longer holds; update the table in layout/core.tcl"
                }
                dict set ingroup $n $g
            }
        }
    }
    set blocks {}
    set done [dict create]
    foreach d $devices {
        set n [dict get $d name]
        if {![dict exists $ingroup $n]} {
            lappend blocks [units_of $d]
            continue
        }
        set g [dict get $ingroup $n]
        if {[dict exists $done [dict get $g name]]} continue
        dict set done [dict get $g name] 1
        set split [expr {[dict exists $g split] ? [dict get $g split] : 1}]
        set pool [dict create]
        set first {}
        foreach letter [lsort -unique [dict get $g pattern]] {
            if {$letter eq "D"} continue
            set us {}
            foreach m [dict get $g $letter] {
                set us [concat $us [units_of [dict get $byname $m] $split]]
            }
            dict set pool $letter $us
        }
        set block {}
        set k 0
        set pattern [dict get $g pattern]
        foreach letter $pattern {
            if {$letter ne "D" && $first eq {}} {set first [lindex [dict get $pool $letter] 0]}
        }
        foreach letter $pattern {
            if {$letter eq "D"} {
                lappend block [dummy_of $first [dict get $g dummy] $g [incr k]]
            } else {
                set us [dict get $pool $letter]
                if {[llength $us] == 0} {fail "group [dict get $g name]: more $letter in the pattern than units"}
                lappend block [lindex $us 0]
                dict set pool $letter [lrange $us 1 end]
            }
        }
        dict for {letter us} $pool {
            if {[llength $us]} {fail "group [dict get $g name]: [llength $us] units of $letter left out of the pattern"}
        }
        lappend blocks $block
    }
    return $blocks
}

# ---------------------------------------------------------------- generated cells
# Rectangles of a generated cell, read back from the .mag that Magic writes: dict layer -> rects.
proc cell_rects {cellname} {
    global scratch geo
    if {[info exists geo($cellname)]} {return $geo($cellname)}
    set here [pwd]
    cd $scratch
    writeall force $cellname
    cd $here
    set f [open [file join $scratch $cellname.mag]]
    set layer ""
    set rects [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict lappend rects $layer [list $a $b $c $e]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict set rects FIXED_BBOX [list [list $a $b $c $e]]
        }
    }
    close $f
    set geo($cellname) $rects
    return $rects
}

proc layer_rects {rects args} {
    set out {}
    foreach l $args {
        if {[dict exists $rects $l]} {set out [concat $out [dict get $rects $l]]}
    }
    return $out
}

proc bbox {rs} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rs {
        lassign $r a b c e
        if {$a < $x1} {set x1 $a}
        if {$b < $y1} {set y1 $b}
        if {$c > $x2} {set x2 $c}
        if {$e > $y2} {set y2 $e}
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc overlaps {r s} {
    lassign $r a b c e
    lassign $s p q u v
    return [expr {$a < $u && $p < $c && $b < $v && $q < $e}]
}

proc centre {r} {
    lassign $r a b c e
    return [list [expr {($a + $c) / 2}] [expr {($b + $e) / 2}]]
}

# The terminals of one generated cell, in its own coordinates, with the paint that reaches them.
# side is "down" when the channel is below the device (top row), "up" when above (bottom row).
# Returns dict: terms {{role x y metal} ...} paint {{layer x1 y1 x2 y2} ...} box {x1 y1 x2 y2}.
proc template {unit cellname side} {
    global TAPOUT TW
    set rects [cell_rects $cellname]
    set all {}
    dict for {layer rs} $rects {
        if {$layer in {checkpaint FIXED_BBOX}} continue
        set all [concat $all $rs]
    }
    set extent [bbox $all]
    set terms {}
    set paint {}
    set kind [dict get $unit kind]
    if {$kind eq "cap"} {
        set top [bbox [layer_rects $rects mimcapcontact]]
        lassign $top a b c e
        set yt [expr {$side eq "up" ? $e - 60 : $b + 60}]
        lappend terms [list top [expr {($a + $c) / 20 * 10}] $yt m4]
        set strip [bbox [layer_rects $rects via3]]
        lassign $strip a b c e
        set yb [expr {$side eq "up" ? $e - 40 : $b + 40}]
        lappend terms [list bot [expr {($a + $c) / 20 * 10}] $yb m4]
        return [dict create terms $terms paint $paint box $extent]
    }
    set ring [bbox [layer_rects $rects mvpsubdiff mvnsubdiff psubdiff nsubdiff]]
    lassign $ring rx1 ry1 rx2 ry2
    set vias [layer_rects $rects viali]
    if {$kind eq "res"} {
        # the two end contacts (the generator may or may not put metal1 on them)
        set ends {}
        foreach c [layer_rects $rects xpolycontact] {
            lassign [centre $c] x y
            set x [expr {$x / 2 * 2}]
            set y [expr {$y / 2 * 2}]
            lappend ends [list $x $y]
            lappend paint [list mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]]
        }
        set ends [lsort -integer -index 0 $ends]
        if {[llength $ends] != 2} {fail "$cellname: found [llength $ends] resistor ends"}
        lappend terms [list a {*}[lindex $ends 0] m1]
        lappend terms [list b {*}[lindex $ends end] m1]
        set ytap [lindex $ends 0 1]
    } else {
        set sd {}
        set gates {}
        foreach v $vias {
            foreach c [layer_rects $rects mvndiffc mvpdiffc] {
                if {[overlaps $v $c]} {lappend sd [centre $v]}
            }
            foreach c [layer_rects $rects polycont] {
                if {[overlaps $v $c]} {lappend gates $v}
            }
        }
        set sd [lsort -integer -index 0 [lsort -unique $sd]]
        # Stripes alternate source, drain, source ... (LVS may swap the two).
        set i 0
        foreach p $sd {
            lappend terms [list [expr {$i % 2 ? "d" : "s"}] {*}$p m1]
            incr i
        }
        # The gate pads on the channel side, joined by a metal1 bar that runs out past the ring.
        set ys {}
        foreach g $gates {lappend ys [lindex $g 1]}
        set ys [lsort -integer -unique $ys]
        set yg [expr {$side eq "up" ? [lindex $ys end] : [lindex $ys 0]}]
        set pads {}
        foreach g $gates {
            if {[lindex $g 1] == $yg} {lappend pads $g}
        }
        lassign [bbox $pads] gx1 gy1 gx2 gy2
        # the generator's metal1 covers a pad 12 units past its contact in x and 6 in y
        set gx1 [expr {$gx1 - 12}]
        set xg [expr {$rx2 + $TAPOUT}]
        if {$side eq "up"} {
            set b1 [expr {$gy1 - 6}]
            set b2 [expr {$b1 + $TW}]
        } else {
            set b2 [expr {$gy2 + 6}]
            set b1 [expr {$b2 - $TW}]
        }
        lappend paint [list metal1 $gx1 $b1 [expr {$xg + $TW / 2}] $b2]
        lappend terms [list g $xg [expr {($b1 + $b2) / 2}] m1]
        set ytap [expr {($b1 + $b2) / 2}]
    }
    # body: the guard ring's locali, tapped outside the ring on the left
    set xb [expr {$rx1 - $TAPOUT}]
    lappend paint [list locali [expr {$xb - 34}] [expr {$ytap - 34}] [expr {$rx1 + 46}] [expr {$ytap + 34}]]
    lappend paint [list metal1 [expr {$xb - $TW / 2}] [expr {$ytap - $TW / 2}] [expr {$xb + $TW / 2}] [expr {$ytap + $TW / 2}]]
    lappend paint [list mcon [expr {$xb - 17}] [expr {$ytap - 17}] [expr {$xb + 17}] [expr {$ytap + 17}]]
    lappend terms [list [expr {$kind eq "res" ? "body" : "b"}] $xb $ytap m1]
    set x1 [expr {min([lindex $extent 0], $xb - $TW / 2)}]
    set x2 [lindex $extent 2]
    if {$kind ne "res"} {set x2 [expr {max($x2, $xg + $TW / 2)}]}
    return [dict create terms $terms paint $paint box [list $x1 [lindex $extent 1] $x2 [lindex $extent 3]]]
}

proc paintbox {layer x1 y1 x2 y2} {
    box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2}]
    paintbox $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Generate one unit's cell with its FIXED_BBOX's lower left at -FAR y; returns the cell's name.
proc generate {unit y} {
    global FAR
    set name [dict get $unit name]
    box values -$FAR $y -$FAR $y
    magic::gencell [dict get $unit gen] $name {*}[dict get $unit args]
    set cellname [instance list celldef $name]
    if {$cellname eq ""} {fail "the generator drew no cell for $name"}
    return $cellname
}

# A snake resistor's extracted length counts its bends: set the segment length so that Magic's
# extraction gives the schematic's l, and check it.
proc extracted_length {cellname} {
    global scratch
    set here [pwd]
    cd $scratch
    load $cellname
    extract all
    ext2spice lvs
    ext2spice -o $cellname.spice
    cd $here
    set f [open [file join $scratch $cellname.spice]]
    set text [read $f]
    close $f
    if {![regexp {sky130_fd_pr__res_xhigh_po\S* l=([0-9.]+)} $text -> l]} {
        fail "$cellname: no resistor length in Magic's extraction"
    }
    return $l
}

proc fit_resistor {unit top} {
    set want [dict get $unit length]
    set nx [dict get $unit nx]
    set args [dict get $unit args]
    for {set pass 0} {$pass < 4} {incr pass} {
        load probe_[dict get $unit name]_$pass
        box 0 0 0 0
        set probe "[dict get $unit name]_probe$pass"
        magic::gencell [dict get $unit gen] $probe {*}$args
        set got [extracted_length [instance list celldef $probe]]
        puts "core.tcl: [dict get $unit name]: $nx segments of [dict get $args l] um extract as l=$got (schematic $want)"
        if {![info exists best] || abs($got - $want) < abs($best - $want)} {
            set best $got
            set bestargs $args
        }
        if {abs($got - $want) < 0.001 * $want} break
        dict set args l [format %.3f [expr {[dict get $args l] - ($got - $want) / $nx}]]
    }
    load $top
    dict set unit args $bestargs
    dict set unit extracted $best
    return $unit
}

# The order of the blocks along the rows: from the netlist's, annealed (with a fixed seed, so
# each run draws the same) to shorten the tracks. A track's cost is its span, the two rows
# filling side by side; the supplies' tracks count little, and the nets of matched groups (the
# input pair's, the timing mirror's, R_t's and C_t's) ten times as much as others.
proc order {gen} {
    global QUIET
    set n [llength $gen]
    if {$n < 3} {return $gen}
    expr {srand(1)}
    set cost [span_cost $gen]
    set first $cost
    set t [expr {$cost / 200.0}]
    for {set step 0} {$step < 30000} {incr step} {
        set i [expr {int(rand() * $n)}]
        set j [expr {int(rand() * $n)}]
        if {$i == $j} continue
        set try [linsert [lreplace $gen $i $i] $j [lindex $gen $i]]
        set c [span_cost $try]
        if {$c <= $cost || rand() < exp(($cost - $c) / $t)} {
            set gen $try
            set cost $c
        }
        set t [expr {$t * 0.9997}]
    }
    puts [format "core.tcl: placement: tracks' weighted length %.0f um, from %.0f in the netlist's order" \
        [expr {$cost / 200.0}] [expr {$first / 200.0}]]
    return $gen
}

proc span_cost {gen} {
    global QUIET MATCHED
    set rowx(top) 0
    set rowx(bot) 0
    array set lo {}
    array set hi {}
    foreach g $gen {
        lassign $g - width nets cap
        set row [expr {$cap || $rowx(bot) < $rowx(top) ? "bot" : "top"}]
        set centre [expr {$rowx($row) + $width / 2}]
        incr rowx($row) $width
        foreach net $nets {
            if {![info exists lo($net)]} {
                set lo($net) $centre
                set hi($net) $centre
            } elseif {$centre > $hi($net)} {
                set hi($net) $centre
            } elseif {$centre < $lo($net)} {
                set lo($net) $centre
            }
        }
    }
    set cost 0.0
    foreach net [array names lo] {
        set w [expr {$net in $QUIET ? 0.05 : ([info exists MATCHED($net)] ? 10.0 : 1.0)}]
        set cost [expr {$cost + $w * ($hi($net) - $lo($net))}]
    }
    return $cost
}

# Left-edge packing of spans {net a b} onto heights base, base+step, ...; returns
# {count {net {height a b} ...}}.
proc pack {spans base step} {
    global TGAP
    set ends {}
    set trackof [dict create]
    foreach s [lsort -integer -index 1 $spans] {
        lassign $s net a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $TGAP > $a} {incr k}
        if {$k == [llength $ends]} {lappend ends $b} else {lset ends $k $b}
        dict set trackof $net [list [expr {$base + $step * $k}] $a $b]
    }
    return [list [llength $ends] $trackof]
}

# ---------------------------------------------------------------- one cell
proc draw {cell} {
    global root out U PITCH TW TGAP MARGIN GAP FAR SHIELD
    lassign [read_subckt [file join $root cells $cell.spice] $cell] ports devices
    set blocks [sequence $cell $devices]

    load $cell
    select top cell
    # the resistors' segment lengths first, so that each extracts with the schematic's l
    set fitted {}
    foreach block $blocks {
        set nb {}
        foreach u $block {
            if {[dict get $u kind] eq "res" && ![dict exists $u dummy]} {set u [fit_resistor $u $cell]}
            lappend nb $u
        }
        lappend fitted $nb
    }
    set blocks $fitted
    load $cell

    global MATCHED
    array unset MATCHED
    # generate every cell, each at a place of its own far from the rows (Magic places no cell
    # on an exact copy of itself), and note each block's width and nets
    set n 0
    set gen {}
    foreach block $blocks {
        set width 0
        set nets {}
        set gb {}
        foreach u $block {
            set gy [expr {[incr n] * 40000}]
            set cellname [generate $u $gy]
            lassign [dict get [template $u $cellname up] box] x1 y1 x2 y2
            incr width [expr {$x2 - $x1 + $GAP}]
            dict for {role net} [dict get $u nets] {lappend nets $net}
            lappend gb [list $u $cellname $gy]
        }
        set cap 0
        foreach u $block {if {[dict get $u kind] eq "cap"} {set cap 1}}
        lappend gen [list $gb $width [lsort -unique $nets] $cap]
        if {[llength $block] > 1} {
            foreach net $nets {set MATCHED($net) 1}
        }
    }
    set gen [order $gen]

    # rows: a block goes to the shorter row; capacitors always to the bottom row
    set rowx(top) 0
    set rowx(bot) 0
    set placed {}
    foreach g $gen {
        set row top
        foreach item [lindex $g 0] {if {[dict get [lindex $item 0] kind] eq "cap"} {set row bot}}
        if {$row eq "top" && $rowx(bot) < $rowx(top)} {set row bot}
        foreach item [lindex $g 0] {
            lassign $item u cellname gy
            set t [template $u $cellname [expr {$row eq "top" ? "down" : "up"}]]
            lassign [dict get $t box] x1 y1 x2 y2
            # the instance's origin, with the footprint's left edge at the row's end
            set ox [expr {$rowx($row) - $x1}]
            lappend placed [dict create unit $u cell $cellname row $row t $t ox $ox gy $gy]
            set rowx($row) [expr {$rowx($row) + ($x2 - $x1) + $GAP}]
        }
    }

    # straps: net -> list of {x row y metal}
    set straps [dict create]
    foreach p $placed {
        set u [dict get $p unit]
        set nets [dict get $u nets]
        foreach term [dict get $p t terms] {
            lassign $term role x y metal
            dict lappend straps [dict get $nets $role] [list [expr {$x + [dict get $p ox]}] [dict get $p row] $y $metal [dict get $u name]]
        }
    }

    # tracks: left-edge packing, one net per track
    set spans {}
    dict for {net ss} $straps {
        set xs {}
        foreach s $ss {lappend xs [lindex $s 0]}
        set a [expr {[tcl::mathfunc::min {*}$xs] - $TW / 2}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + $TW / 2}]
        if {$b - $a < 300} {set b [expr {$a + 300}]}
        lappend spans [list $net $a $b]
    }
    set x1 [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 2}]]
    set spine [expr {$x2 + $TGAP + $TW / 2}]

    # the shielded band at the channel's bottom: vss at height 0, the sensitive nets packed at the
    # odd heights, and a vss shield above each of those but the last, which vdd covers
    set shielded {}
    foreach net $SHIELD($cell) {
        if {[dict exists $straps $net]} {
            lappend shielded $net
        } else {
            puts "core.tcl: $cell: no net $net in cells/$cell.spice, so it is not shielded"
        }
    }
    foreach net {vdd vss} {
        if {![dict exists $straps $net]} {fail "$cell has no $net to shield with"}
    }
    set band {}
    set rest {}
    foreach s $spans {
        set net [lindex $s 0]
        if {$net in $shielded} {lappend band $s} elseif {$net ni {vdd vss}} {lappend rest $s}
    }
    lassign [pack $band 1 2] nband shieldof
    set vddk [expr {max(1, 2 * $nband)}]
    lassign [pack $rest [expr {$vddk + 1}] 1] nrest trackof
    set trackof [dict merge $trackof $shieldof \
        [dict create vss [list 0 $x1 [expr {$spine + $TW / 2}]] vdd [list $vddk $x1 $x2]]]
    set ntracks [expr {$vddk + 1 + $nrest}]
    set height [expr {$ntracks * $PITCH}]
    set ytop [expr {$height + $MARGIN}]
    set ybot [expr {-$MARGIN}]

    # place the devices
    foreach p $placed {
        lassign [dict get $p t box] x1 y1 x2 y2
        set u [dict get $p unit]
        # the generator put the FIXED_BBOX's lower left at 0 0
        lassign [lindex [dict get [cell_rects [dict get $p cell]] FIXED_BBOX] 0] fx1 fy1
        set oy [expr {[dict get $p row] eq "top" ? $ytop - $y1 : $ybot - $y2}]
        select cell [dict get $u name]
        set dx [expr {[dict get $p ox] - (-$FAR - $fx1)}]
        set dy [expr {$oy - ([dict get $p gy] - $fy1)}]
        if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
        if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
        select clear
        foreach pt [dict get $p t paint] {
            lassign $pt layer a b c e
            paintbox $layer [expr {$a + [dict get $p ox]}] [expr {$b + $oy}] [expr {$c + [dict get $p ox]}] [expr {$e + $oy}]
        }
        dict set oys [dict get $u name] $oy
    }

    # tracks, straps and vias
    set h [expr {$TW / 2}]
    dict for {net ss} $straps {
        lassign [dict get $trackof $net] k a b
        set yt [expr {$k * $PITCH + $PITCH / 2}]
        paintbox metal3 $a [expr {$yt - $h}] $b [expr {$yt + $h}]
        foreach s $ss {
            lassign $s x row y metal name
            set y [expr {$y + [dict get $oys $name]}]
            if {$row eq "top"} {
                paintbox metal2 [expr {$x - $h}] [expr {$yt - $h}] [expr {$x + $h}] [expr {$y + $h}]
                square metal1 $x $y $TW
                square via1 $x $y 52
                square via2 $x $yt 56
            } else {
                paintbox metal4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$yt + $h}]
                if {$metal eq "m1"} {
                    square metal1 $x $y $TW
                    square metal2 $x $y $TW
                    paintbox metal3 [expr {$x - $h}] [expr {$y - 62}] [expr {$x + $h}] [expr {$y + 62}]
                    square via1 $x $y 52
                    square via2 $x $y 56
                    square via3 $x $y 64
                }
                square via3 $x $yt 64
            }
        }
        # the net's name on its track; ports become ports of the cell
        box values [expr {$a + 10}] [expr {$yt - $h + 10}] [expr {$a + 70}] [expr {$yt + $h - 10}]
        label $net c metal3
        if {$net in $ports} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
    # shields: the band's inner vss tracks, joined to the vss track by a metal2 spine just past
    # the channel's right end, clear of every strap
    for {set k 2} {$k < $vddk} {incr k 2} {
        set yt [expr {$k * $PITCH + $PITCH / 2}]
        paintbox metal3 $x1 [expr {$yt - $h}] [expr {$spine + $h}] [expr {$yt + $h}]
        square via2 $spine $yt 56
    }
    if {$vddk > 2} {
        paintbox metal2 [expr {$spine - $h}] [expr {$PITCH / 2 - $h}] [expr {$spine + $h}] [expr {$yt + $h}]
        square via2 $spine [expr {$PITCH / 2}] 56
    }

    foreach port $ports {
        if {![dict exists $straps $port]} {fail "port $port of $cell reaches no device"}
    }
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts [format "core.tcl: %s: %d devices drawn, %d tracks, %.2f x %.2f um" $cell [llength $placed] $ntracks \
        [expr {($bx2 - $bx1) / double($U)}] [expr {($by2 - $by1) / double($U)}]]
    gds write [file join $out $cell.gds]
}

draw comparator
draw oneshot
quit -noprompt
