# Each cell is drawn from its floorplan in layout/<cell>.tcl: a stack of bands, each band a
# row of devices above a wiring channel and a row below it. The top cell is assembled from the drawn
# cells (assemble, below). Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# LAYOUT_CELLS picks cells (default the drawn cells of cells/blotrig.spice; the top cell blotrig
# is assembled in a run of its own) and LAYOUT_OUT the output folder (default build/layout).

# internal units of 5 nm
set U 200
set TW 80                ;# strap, tap and pad width, 0.4 um
set TGAP 100             ;# gap between two tracks at one height
set MARGIN 320           ;# channel edge to the rows, 1.6 um (keeps metal3 1.34 um from a MIM)
set GAP 400              ;# beside a p device, 2 um (high-voltage wells)
set NGAP 120             ;# between two other devices, 0.6 um
set UNITGAP 60           ;# between two units of one matched group, 0.3 um
set CAPGAP 280           ;# between two MIM units, 1.4 um (capm.11: metal3 1.34 um from a MIM)
set RINGOFF 200          ;# a group's guard ring centre outside its units, 1 um
set RINGW 100            ;# its diffusion width, 0.5 um (a narrower one leaves thick oxide under 0.6 um)
set RINGSPACE 400        ;# room a guard ring takes in the row on each side, 2 um
set BANDGAP 480          ;# between the rows of two bands, 2.4 um
set TAPOUT 90            ;# a tap's centre outside a device's own ring, 0.45 um
set SEGMAX 25.0          ;# longest resistor segment, um
set CAPMAX 30.0          ;# the MIM generator's largest side, um
set FAR 1000000          ;# cells are generated this far to the left of the rows, 5 mm

# per cell: track pitch and width (tracks only; straps stay TW)
set PITCH_DEFAULT 140
set TRACKW_DEFAULT 80

set root [file normalize [file join [file dirname [info script]] ..]]
set out [expr {[info exists env(LAYOUT_OUT)] ? [file normalize $env(LAYOUT_OUT)] : [file join $root build layout]}]
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : ""}]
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

# Lines of a SPICE file with comments dropped and continuations joined.
proc spice_lines {path} {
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
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Returns {ports body} of .subckt cell; body holds the lowercase words of each line up to .ends.
proc subckt_body {path cell} {
    set inside 0
    set ports {}
    set body {}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        lappend body $words
    }
    if {!$inside} {fail "$path holds no .subckt $cell"}
    return [list $ports $body]
}

# Returns {ports devices}; each device is a dict: name kind model nets w l nf.
proc read_subckt {path cell} {
    lassign [subckt_body $path $cell] ports body
    set devices {}
    foreach words $body {
        set first [lindex $words 0]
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
    return [list $ports $devices]
}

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
    global SEGMAX CAPMAX SEGMENT FOLD current
    set name [dict get $d name]
    set nets [dict get $d nets]
    set out {}
    switch [dict get $d kind] {
        nmos - pmos {
            set nf [dict get $d nf]
            if {[info exists FOLD($current)] && [dict exists $FOLD($current) $name]} {set nf [dict get $FOLD($current) $name]}
            set wf [expr {[dict get $d w] / double($nf) / $split}]
            set gen sky130::sky130_fd_pr__[expr {[dict get $d kind] eq "nmos" ? "nfet" : "pfet"}]_g5v0d10v5
            for {set i 1} {$i <= $split} {incr i} {
                lappend out [dict create name [expr {$split > 1 ? "${name}_u$i" : $name}] kind [dict get $d kind] \
                    gen $gen args [list w [fmt $wf] l [dict get $d l] nf $nf guard 1] nets $nets]
            }
        }
        res {
            set l [dict get $d l]
            set segmax $SEGMAX
            if {[info exists SEGMENT($current)] && [dict exists $SEGMENT($current) $name]} {
                set segmax [dict get $SEGMENT($current) $name]
            }
            set nx [expr {int(ceil($l / $segmax))}]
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
                if {[overlaps $v $c]} {lappend sd [list {*}[centre $v] [lindex $v 1] [lindex $v 3]]}
            }
            foreach c [layer_rects $rects polycont] {
                if {[overlaps $v $c]} {lappend gates $v}
            }
        }
        set sd [lsort -integer -index 0 [lsort -unique $sd]]
        # Stripes alternate source, drain, source ... (LVS may swap the two).
        set i 0
        foreach p $sd {
            lassign $p x y y1 y2
            lappend terms [list [expr {$i % 2 ? "d" : "s"}] $x $y m1 $y1 $y2]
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
    global fits
    set want [dict get $unit length]
    set nx [dict get $unit nx]
    set args [dict get $unit args]
    set key [list [dict get $unit gen] $args $want]
    if {[info exists fits($key)]} {
        lassign $fits($key) bestargs best
        dict set unit args $bestargs
        dict set unit extracted $best
        return $unit
    }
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
    set fits($key) [list $bestargs $best]
    dict set unit args $bestargs
    dict set unit extracted $best
    return $unit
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

proc dummy_of {unit net gname idx dummyw} {
    set d [dict create name "${gname}_dummy$idx" dummy 1 letter D kind [dict get $unit kind] gen [dict get $unit gen]]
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
            if {$dummyw ne ""} {dict set args w $dummyw}
            dict set d nets [dict create top $net bot $net]
        }
    }
    dict set d args $args
    return $d
}

# Devices drawn as one: fingers of one generated device, w and nf summed.
proc merged {gname names byname} {
    set first [dict get $byname [lindex $names 0]]
    set w 0.0
    set nf 0
    foreach n $names {
        set d [dict get $byname $n]
        if {[dict get $d nets] ne [dict get $first nets] || [dict get $d l] != [dict get $first l]} {
            fail "group $gname merges $n, whose nets or length differ from [dict get $first name]"
        }
        set w [expr {$w + [dict get $d w]}]
        incr nf [dict get $d nf]
    }
    return [dict create name $gname kind [dict get $first kind] model [dict get $first model] \
        nets [dict get $first nets] w $w l [dict get $first l] nf $nf]
}

# The floorplan with every entry resolved to units: a list of bands, each a dict of rows (top,
# bottom), each row a list of items {group NAME units {...}}; a single device is a group "".
proc expand {cell devices} {
    global floorplan groups
    if {![info exists floorplan($cell)]} {fail "layout/$cell.tcl sets no floorplan($cell)"}
    set byname [dict create]
    foreach d $devices {dict set byname [dict get $d name] $d}
    set used [dict create]

    set pools [dict create]
    set table [expr {[info exists groups($cell)] ? $groups($cell) : {}}]
    dict for {gname g} $table {
        set letters {}
        dict for {key names} $g {
            if {![regexp {^[A-CE-Z]$} $key]} continue
            # split is one count for every letter, or a count for each letter named
            set split 1
            if {[dict exists $g split]} {
                set split [dict get $g split]
                if {[llength $split] > 1} {set split [expr {[dict exists $split $key] ? [dict get $split $key] : 1}]}
            }
            foreach n $names {
                if {![dict exists $byname $n]} {fail "group $gname names $n, which cells/$cell.spice does not hold"}
                if {[dict exists $used $n]} {fail "$n is in two groups of $cell"}
                dict set used $n $gname
            }
            if {[dict exists $g merge]} {
                set units [units_of [merged $gname $names $byname]]
            } else {
                set units {}
                foreach n $names {
                    set d [dict get $byname $n]
                    # unitw: each device as parallel units of about that width, so unequal devices match
                    set k [expr {[dict exists $g unitw] ? max(1, round([dict get $d w] / double([dict get $g unitw]))) : $split}]
                    set units [concat $units [units_of $d $k]]
                }
            }
            set tagged {}
            foreach u $units {
                dict set u letter $key
                dict set u group $gname
                lappend tagged $u
            }
            dict set pools $gname $key $tagged
            lappend letters $key
        }
        if {![llength $letters]} {fail "group $gname of $cell has no devices"}
        dict set pools $gname first [lindex [dict get $pools $gname [lindex [lsort $letters] 0]] 0]
    }

    set placedby [dict create]
    set dummies [dict create]
    set bands {}
    foreach band $floorplan($cell) {
        set rows [dict create]
        foreach side {top bottom} {
            set items {}
            foreach entry [expr {[dict exists $band $side] ? [dict get $band $side] : {}}] {
                if {[lindex $entry 0] eq "gap"} {
                    lappend items [dict create group "" units {} gap [lindex $entry 1]]
                    continue
                }
                if {[lindex $entry 0] eq "join"} {
                    lappend items [dict create group "" units {} join [lrange $entry 1 end]]
                    continue
                }
                if {[llength $entry] == 1} {
                    set n [lindex $entry 0]
                    if {![dict exists $byname $n]} {fail "the floorplan of $cell places $n, which cells/$cell.spice does not hold"}
                    if {[dict exists $used $n]} {fail "the floorplan of $cell places $n, which is in group [dict get $used $n], on its own"}
                    if {[dict exists $placedby $n]} {fail "the floorplan of $cell places $n twice"}
                    dict set placedby $n 1
                    lappend items [dict create group "" units [units_of [dict get $byname $n]]]
                    continue
                }
                lassign $entry gname pattern
                if {![dict exists $pools $gname]} {fail "the floorplan of $cell uses group $gname, which groups($cell) does not define"}
                set g [dict get $table $gname]
                set units {}
                foreach letter $pattern {
                    if {$letter eq "D"} {
                        if {![dict exists $g dummy]} {fail "group $gname has dummies but no dummy net"}
                        dict incr dummies $gname
                        set dummyw [expr {[dict exists $g dummyw] ? [dict get $g dummyw] : ""}]
                        set d [dummy_of [dict get $pools $gname first] [dict get $g dummy] $gname [dict get $dummies $gname] $dummyw]
                        dict set d group $gname
                        lappend units $d
                        continue
                    }
                    if {![dict exists $pools $gname $letter]} {fail "group $gname has no $letter"}
                    set pool [dict get $pools $gname $letter]
                    if {![llength $pool]} {fail "group $gname: more $letter in the floorplan than units"}
                    lappend units [lindex $pool 0]
                    dict set pools $gname $letter [lrange $pool 1 end]
                }
                lappend items [dict create group $gname units $units]
            }
            dict set rows $side $items
        }
        lappend bands $rows
    }

    dict for {gname letters} $pools {
        dict for {letter pool} $letters {
            if {$letter ne "first" && [llength $pool]} {
                fail "group $gname: [llength $pool] units of $letter are not in the floorplan of $cell"
            }
        }
    }
    foreach d $devices {
        set n [dict get $d name]
        if {![dict exists $used $n] && ![dict exists $placedby $n]} {fail "$n of cells/$cell.spice is not in the floorplan"}
    }
    return $bands
}

proc draw {cell} {
    global root out U TW TGAP MARGIN GAP NGAP UNITGAP CAPGAP RINGSPACE BANDGAP FAR SHIELD
    global PITCH_DEFAULT TRACKW_DEFAULT style LEFTSPINE
    lassign [read_subckt [file join $root cells $cell.spice] $cell] ports devices
    set ::current $cell
    set bands [expand $cell $devices]
    set PITCH $PITCH_DEFAULT
    set TRACKW $TRACKW_DEFAULT
    set shieldstyle vss
    set widenets {}
    set biaslines {}
    if {[info exists style($cell)]} {
        if {[dict exists $style($cell) wide]} {set widenets [dict get $style($cell) wide]}
        if {[dict exists $style($cell) bias]} {set biaslines [dict get $style($cell) bias]}
        if {[dict exists $style($cell) shield]} {set shieldstyle [dict get $style($cell) shield]}
        if {[dict exists $style($cell) pitch]} {set PITCH [expr {int([dict get $style($cell) pitch] * $U)}]}
        if {[dict exists $style($cell) track]} {set TRACKW [expr {int([dict get $style($cell) track] * $U)}]}
    }

    # the resistors' segment lengths first, so that each extracts with the schematic's l
    load $cell
    select top cell
    set fitted {}
    foreach band $bands {
        set rows [dict create]
        foreach side {top bottom} {
            set items {}
            foreach item [dict get $band $side] {
                set units {}
                foreach u [dict get $item units] {
                    if {[dict get $u kind] eq "res" && ![dict exists $u dummy]} {set u [fit_resistor $u $cell]}
                    lappend units $u
                }
                dict set item units $units
                lappend items $item
            }
            dict set rows $side $items
        }
        lappend fitted $rows
    }
    set bands $fitted
    load $cell

    # every unit generated far from the rows (Magic places no cell on an exact copy of itself),
    # then laid along its row from the left
    set n 0
    set placed {}
    set joins {}
    set nbands [llength $bands]
    for {set b 0} {$b < $nbands} {incr b} {
        foreach side {top bottom} {
            set x 0
            set hmax 0
            set ringed 0
            set lastkind ""
            foreach item [dict get [lindex $bands $b] $side] {
                if {[dict exists $item gap]} {
                    incr x [expr {int([dict get $item gap] * $U)}]
                    continue
                }
                # a join: a free column where the nets it names rise to the next band on metal2
                if {[dict exists $item join]} {
                    if {$lastkind ne ""} {incr x $NGAP}
                    set facing [expr {$side eq "bottom" ? $b + 1 : $b - 1}]
                    if {$facing < 0 || $facing >= $nbands} {fail "$cell: a join in band [expr {$b + 1}] faces no band"}
                    foreach net [dict get $item join] {
                        incr x [expr {2 * $PITCH}]
                        lappend joins [list $net [expr {min($b, $facing)}] $x]
                    }
                    incr x [expr {2 * $PITCH}]
                    set lastkind ""
                    continue
                }
                set units [dict get $item units]
                set ring [expr {[dict get $item group] ne "" && [llength $units] > 1}]
                # p devices keep the high-voltage well spacing, a MIM its metal3 spacing; others need
                # only their rings apart
                set firstkind [dict get [lindex $units 0] kind]
                if {$lastkind ne ""} {
                    set pair [list $lastkind $firstkind]
                    incr x [expr {"pmos" in $pair ? $GAP : ("cap" in $pair ? max($CAPGAP, $NGAP) : $NGAP)}]
                }
                set lastkind [dict get [lindex $units end] kind]
                if {$ring} {
                    incr x $RINGSPACE
                    set ringed 1
                }
                set k 0
                foreach u $units {
                    if {[incr k] > 1} {incr x [expr {[dict get $u kind] eq "cap" ? $CAPGAP : $UNITGAP}]}
                    set gy [expr {[incr n] * 40000}]
                    set cellname [generate $u $gy]
                    set t [template $u $cellname [expr {$side eq "top" ? "down" : "up"}]]
                    lassign [dict get $t box] x1 y1 x2 y2
                    lappend placed [dict create unit $u cell $cellname band $b row $side t $t ox [expr {$x - $x1}] gy $gy \
                        group [dict get $item group]]
                    if {[info exists ::env(LAYOUT_VERBOSE)]} {
                        puts [format "core.tcl: %s: %s %.2f x %.2f um at %.2f" $cell [dict get $u name] \
                            [expr {($x2 - $x1) / double($U)}] [expr {($y2 - $y1) / double($U)}] [expr {$x / double($U)}]]
                    }
                    incr x [expr {$x2 - $x1}]
                    set hmax [expr {max($hmax, $y2 - $y1)}]
                }
                if {$ring} {
                    incr x $RINGSPACE
                    set lastkind pmos
                }
            }
            set rowheight($b,$side) [expr {$hmax + ($ringed ? $RINGSPACE : 0)}]
            puts [format "core.tcl: %s: band %d, %s row %.1f um long, %.1f um high" $cell [expr {$b + 1}] $side \
                [expr {$x / double($U)}] [expr {$rowheight($b,$side) / double($U)}]]
        }
    }

    # straps: band -> net -> list of {x row y metal name}
    set xright 0
    set xleftmost 1e12
    for {set b 0} {$b < $nbands} {incr b} {set straps($b) [dict create]}
    foreach p $placed {
        set u [dict get $p unit]
        set nets [dict get $u nets]
        foreach term [dict get $p t terms] {
            lassign $term role x y metal y1 y2
            set x [expr {$x + [dict get $p ox]}]
            dict lappend straps([dict get $p band]) [dict get $nets $role] \
                [list $x [dict get $p row] $y $metal [dict get $u name] $y1 $y2]
            set xright [expr {max($xright, $x + $TW / 2)}]
            set xleftmost [expr {min($xleftmost, $x - $TW / 2 - 100)}]
        }
    }

    # nets in more than one band, and the supplies, rise on spines past the right end, or past the
    # left end for the nets that the floorplan names
    set bandsof [dict create]
    for {set b 0} {$b < $nbands} {incr b} {
        foreach net [dict keys $straps($b)] {dict lappend bandsof $net $b}
    }
    foreach net {vdd vss} {
        if {![dict exists $bandsof $net]} {fail "$cell has no $net"}
    }
    set xshield [expr {$xright + $TGAP + $TW / 2}]
    set joined [dict create]
    foreach j $joins {
        lassign $j net b x
        if {![dict exists $bandsof $net]} {fail "$cell: a join names $net, which no device reaches"}
        dict lappend joined $net $b
    }
    set spines {}
    if {$nbands > 1} {
        foreach net [lsort [dict keys $bandsof]] {
            set bs [lsort -integer -unique [dict get $bandsof $net]]
            set linked 1
            for {set i 1} {$i < [llength $bs]} {incr i} {
                for {set b [lindex $bs [expr {$i - 1}]]} {$b < [lindex $bs $i]} {incr b} {
                    if {![dict exists $joined $net] || $b ni [dict get $joined $net]} {set linked 0}
                }
            }
            if {$net in {vdd vss} || ([llength $bs] > 1 && !$linked)} {lappend spines $net}
        }
    }
    foreach j $joins {
        lassign $j net b x
        if {$net in $spines} {fail "$cell: $net is joined between bands [expr {$b + 1}] and [expr {$b + 2}] but still needs a spine"}
        foreach band [list $b [expr {$b + 1}]] {
            if {![dict exists $straps($band) $net]} {fail "$cell: the join of $net reaches band [expr {$band + 1}], where $net has no device"}
            dict lappend straps($band) $net [list $x join 0 none join]
        }
    }
    set spinex [dict create]
    set right 0
    set left 0
    set leftnets [expr {[info exists LEFTSPINE($cell)] ? $LEFTSPINE($cell) : {}}]
    # spines two pitches apart, since they run the height of the cell side by side
    foreach net $spines {
        if {$net in $leftnets} {
            dict set spinex $net [expr {int($xleftmost) - $TGAP - [incr left] * 2 * max($PITCH, 140)}]
        } else {
            dict set spinex $net [expr {$xshield + [incr right] * 2 * max($PITCH, 140)}]
        }
    }
    foreach net $leftnets {
        if {![dict exists $spinex $net]} {fail "$cell: $net is named for a left spine but stays in one band"}
    }

    set shielded {}
    if {![info exists SHIELD($cell)]} {set SHIELD($cell) {}}
    foreach net $SHIELD($cell) {
        if {[dict exists $bandsof $net]} {
            lappend shielded $net
        } else {
            puts "core.tcl: $cell: no net $net in cells/$cell.spice, so it is not shielded"
        }
    }

    # tracks of each band: left-edge packing, one net a track; the high-impedance and bias nets
    # at the odd heights of the channel's bottom with a vss shield between each two, vdd above
    # the last
    for {set b 0} {$b < $nbands} {incr b} {
        set spans {}
        dict for {net ss} $straps($b) {
            set xs {}
            foreach s $ss {lappend xs [lindex $s 0]}
            set a [expr {[tcl::mathfunc::min {*}$xs] - $TW / 2 - 100}]
            set e [expr {[tcl::mathfunc::max {*}$xs] + $TW / 2}]
            if {$e - $a < 300} {set e [expr {$a + 300}]}
            if {$net in $leftnets && [dict exists $spinex $net]} {
                set a [expr {[dict get $spinex $net] - $TRACKW / 2}]
            } elseif {[dict exists $spinex $net]} {
                set e [expr {[dict get $spinex $net] + $TRACKW / 2}]
            }
            lappend spans [list $net $a $e]
        }
        set x1 [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 2}]]
        set band {}
        set rest {}
        foreach s $spans {
            set net [lindex $s 0]
            if {$net in $shielded} {lappend band $s} elseif {$net ni {vdd vss}} {lappend rest $s}
        }
        if {$shieldstyle eq "gap"} {
            # vss, the nets mostly of the bottom row, the high-impedance nets from the bottom row's
            # to the top row's with an empty height around each, the other nets, vdd: so that each
            # strap stays short
            set lower {}
            set upper {}
            set ranked {}
            foreach sp $rest {
                if {[topness [dict get $straps($b) [lindex $sp 0]]] < 0.5} {lappend lower $sp} else {lappend upper $sp}
            }
            set biased {}
            foreach sp $band {
                if {[lindex $sp 0] in $biaslines} {
                    lappend biased $sp
                } else {
                    lappend ranked [list [topness [dict get $straps($b) [lindex $sp 0]]] $sp]
                }
            }
            lassign [pack $lower 1 1] nlower trackof
            # bias lines between vss tracks, which shield them and hold them steady
            set k [expr {$nlower + 1}]
            set shieldof [dict create]
            set shieldks($b) {}
            if {[llength $biased]} {
                lassign [pack $biased [expr {$k + 1}] 2] nbiased biasof
                set shieldof $biasof
                for {set i 0} {$i <= $nbiased} {incr i} {lappend shieldks($b) [expr {$k + 2 * $i}]}
                set k [expr {$k + 2 * $nbiased}]
            }
            incr k 2
            foreach item [lsort -real -index 0 $ranked] {
                lassign [lindex $item 1] net a e
                dict set shieldof $net [list $k $a $e]
                incr k 2
            }
            lassign [pack $upper $k 1] nupper upperof
            set trackof [dict merge $trackof $upperof]
            set vddk [expr {$k + $nupper}]
            set nrest 0
        } else {
            lassign [pack $band 1 2] nband shieldof
            set vddk [expr {max(1, 2 * $nband)}]
            lassign [pack $rest [expr {$vddk + 1}] 1] nrest trackof
            set shieldks($b) {}
            for {set k 2} {$k < $vddk} {incr k 2} {lappend shieldks($b) $k}
        }
        set vssend [expr {([dict exists $spinex vss] ? [dict get $spinex vss] : $xshield) + $TRACKW / 2}]
        set vddend [expr {[dict exists $spinex vdd] ? [dict get $spinex vdd] + $TRACKW / 2 : $x2}]
        set trackof [dict merge $trackof $shieldof [dict create vss [list 0 $x1 $vssend] vdd [list $vddk $x1 $vddend]]]
        set tracks($b) $trackof
        set vddat($b) $vddk
        set channel($b) [expr {($vddk + 1 + $nrest) * $PITCH}]
        puts [format "core.tcl: %s: band %d, channel of %d tracks" $cell [expr {$b + 1}] [expr {$vddk + 1 + $nrest}]]
        set xleft($b) $x1
    }

    # bands from the top down: each band's channel bottom at boff
    set boff(0) 0
    for {set b 1} {$b < $nbands} {incr b} {
        set above [expr {$boff([expr {$b - 1}]) - $MARGIN - $rowheight([expr {$b - 1}],bottom)}]
        set boff($b) [expr {$above - $BANDGAP - $rowheight($b,top) - $MARGIN - $channel($b)}]
    }

    # devices
    set boxes {}
    foreach p $placed {
        lassign [dict get $p t box] x1 y1 x2 y2
        set u [dict get $p unit]
        set b [dict get $p band]
        lassign [lindex [dict get [cell_rects [dict get $p cell]] FIXED_BBOX] 0] fx1 fy1
        set oy [expr {[dict get $p row] eq "top" ? $boff($b) + $channel($b) + $MARGIN - $y1 : $boff($b) - $MARGIN - $y2}]
        select cell [dict get $u name]
        set dx [expr {[dict get $p ox] - (-$FAR - $fx1)}]
        set dy [expr {$oy - ([dict get $p gy] - $fy1)}]
        if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
        if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
        select clear
        foreach pt [dict get $p t paint] {
            lassign $pt layer a c e f
            paintbox $layer [expr {$a + [dict get $p ox]}] [expr {$c + $oy}] [expr {$e + [dict get $p ox]}] [expr {$f + $oy}]
        }
        dict set oys [dict get $u name] $oy
        lappend boxes [list $u [expr {$x1 + [dict get $p ox]}] [expr {$y1 + $oy}] [expr {$x2 + [dict get $p ox]}] [expr {$y2 + $oy}] $b]
    }

    # tracks, straps and vias
    set h [expr {$TW / 2}]
    set ht [expr {$TRACKW / 2}]
    set labelled {}
    set trackys [dict create]
    for {set b 0} {$b < $nbands} {incr b} {
        dict for {net ss} [dict merge [dict create vdd {} vss {}] $straps($b)] {
            lassign [dict get $tracks($b) $net] k a e
            set yt [expr {$boff($b) + $k * $PITCH + $PITCH / 2}]
            dict lappend trackys $net $yt
            paintbox metal3 $a [expr {$yt - $ht}] $e [expr {$yt + $ht}]
            foreach s $ss {
                lassign $s x row y metal name y1 y2
                if {$row eq "join"} continue
                set oy [dict get $oys $name]
                set y [expr {$y + $oy}]
                # a wide net's strap runs the length of its source or drain stripe, on a via array
                set along [expr {$net in $widenets && $y1 ne ""}]
                if {$along} {
                    set ya [expr {$y1 + $oy}]
                    set ye [expr {$y2 + $oy}]
                    paintbox metal1 [expr {$x - $h}] $ya [expr {$x + $h}] $ye
                } else {
                    set ya $y
                    set ye $y
                }
                if {$row eq "top"} {
                    paintbox metal2 [expr {$x - $h}] [expr {$yt - $h}] [expr {$x + $h}] [expr {$ye + $h}]
                    square metal1 $x $y $TW
                    if {$along} {
                        paintbox via1 [expr {$x - 26}] [expr {$ya + 10}] [expr {$x + 26}] [expr {$ye - 10}]
                    } else {
                        square via1 $x $y 52
                    }
                    square via2 $x $yt 56
                } else {
                    paintbox metal4 [expr {$x - $h}] [expr {$ya - $h}] [expr {$x + $h}] [expr {$yt + $h}]
                    if {$metal eq "m1"} {
                        square metal1 $x $y $TW
                        if {$along} {
                            paintbox metal2 [expr {$x - $h}] [expr {$ya - $h}] [expr {$x + $h}] [expr {$ye + $h}]
                            paintbox metal3 [expr {$x - $h}] [expr {$ya - 62}] [expr {$x + $h}] [expr {$ye + 62}]
                            paintbox via1 [expr {$x - 26}] [expr {$ya + 10}] [expr {$x + 26}] [expr {$ye - 10}]
                            paintbox via2 [expr {$x - 28}] [expr {$ya + 10}] [expr {$x + 28}] [expr {$ye - 10}]
                            paintbox via3 [expr {$x - 32}] [expr {$ya + 10}] [expr {$x + 32}] [expr {$ye - 10}]
                        } else {
                            square metal2 $x $y $TW
                            paintbox metal3 [expr {$x - $h}] [expr {$y - 62}] [expr {$x + $h}] [expr {$y + 62}]
                            square via1 $x $y 52
                            square via2 $x $y 56
                            square via3 $x $y 64
                        }
                    }
                    square via3 $x $yt 64
                }
            }
            set xl [expr {$net in $leftnets ? $a + $TRACKW + 20 : $a + 10}]
            box values $xl [expr {$yt - $h + 10}] [expr {$xl + 60}] [expr {$yt + $h - 10}]
            label $net c metal3
            if {$net in $ports && $net ni $labelled} {
                port make [expr {[lsearch $ports $net] + 1}]
                lappend labelled $net
            }
        }

        # shields: the band's inner vss tracks, joined to its vss track by a metal2 spine just
        # past the rows' right end, clear of every strap; a cell drawn with empty shield heights
        # keeps them clear of metal instead, which adds less capacitance to the nets between
        set x1 $xleft($b)
        foreach k $shieldks($b) {
            set yt [expr {$boff($b) + $k * $PITCH + $PITCH / 2}]
            paintbox metal3 $x1 [expr {$yt - $ht}] [expr {$xshield + $h}] [expr {$yt + $ht}]
            square via2 $xshield $yt 56
        }
        if {[llength $shieldks($b)]} {
            set y0 [expr {$boff($b) + $PITCH / 2}]
            paintbox metal2 [expr {$xshield - $h}] [expr {$y0 - $h}] [expr {$xshield + $h}] [expr {$yt + $h}]
            square via2 $xshield $y0 56
        }
    }

    # joins between two bands: the metal2 keeps clear of the metal2 straps of the upper band's top
    # row that reach below the net's track, of every strap of its bottom row and of the lower band's
    # top row
    foreach j $joins {
        lassign $j net b x
        set b2 [expr {$b + 1}]
        foreach band [list $b $b2] {
            set k [lindex [dict get $tracks($band) $net] 0]
            dict for {other ss} $straps($band) {
                if {$other eq $net} continue
                foreach strap $ss {
                    lassign $strap sx row
                    if {abs($sx - $x) >= $TW + 60 || $row eq "join"} continue
                    set below [expr {[lindex [dict get $tracks($band) $other] 0] < $k}]
                    if {($band == $b && ($row eq "bottom" || $below)) || ($band == $b2 && $row eq "top")} {
                        fail "$cell: the join of $net at [expr {$x / double($U)}] um meets a strap of $other in band [expr {$band + 1}]"
                    }
                }
            }
        }
        set ya [expr {$boff($b) + [lindex [dict get $tracks($b) $net] 0] * $PITCH + $PITCH / 2}]
        set ye [expr {$boff($b2) + [lindex [dict get $tracks($b2) $net] 0] * $PITCH + $PITCH / 2}]
        paintbox metal2 [expr {$x - $h}] [expr {$ye - $h}] [expr {$x + $h}] [expr {$ya + $h}]
        square via2 $x $ya 56
        square via2 $x $ye 56
    }

    # spines
    dict for {net x} $spinex {
        set ys [dict get $trackys $net]
        set ya [tcl::mathfunc::min {*}$ys]
        set ye [tcl::mathfunc::max {*}$ys]
        paintbox metal2 [expr {$x - $h}] [expr {$ya - $h}] [expr {$x + $h}] [expr {$ye + $h}]
        foreach y $ys {square via2 $x $y 56}
    }

    guard_rings $cell $boxes

    foreach port $ports {
        if {![dict exists $bandsof $port]} {fail "port $port of $cell reaches no device"}
    }
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts [format "core.tcl: %s: %d devices drawn in %d bands, %.2f x %.2f um" $cell [llength $placed] $nbands \
        [expr {($bx2 - $bx1) / double($U)}] [expr {($by2 - $by1) / double($U)}]]
    gds write [file join $out $cell.gds]
}

# A tap ring on the centre lines x1 y1 x2 y2: p tap in the substrate, or n tap with its n well
proc ring {x1 y1 x2 y2 nwell} {
    global RINGW
    set h [expr {$RINGW / 2}]
    tech unlock *
    if {$nwell} {
        paintbox nwell [expr {$x1 - $h - 66}] [expr {$y1 - $h - 66}] [expr {$x2 + $h + 66}] [expr {$y2 + $h + 66}]
        set diff mvnsd
        set cont mvnsc
    } else {
        set diff mvpsd
        set cont mvpsc
    }
    foreach side [list [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2] [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2]] {
        lassign $side a b c d
        paintbox $diff [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        paintbox locali [expr {$a - 17}] [expr {$b - 17}] [expr {$c + 17}] [expr {$d + 17}]
        if {$a == $c} {
            paintbox $cont [expr {$a - 17}] [expr {$b + 60}] [expr {$c + 17}] [expr {$d - 60}]
        } else {
            paintbox $cont [expr {$a + 60}] [expr {$b - 17}] [expr {$c - 60}] [expr {$d + 17}]
        }
    }
    tech revert
}

# The share of a net's straps that come from the top row.
proc topness {straps} {
    set top 0
    foreach strap $straps {if {[lindex $strap 1] eq "top"} {incr top}}
    return [expr {double($top) / [llength $straps]}]
}

# One guard ring around each matched group, after checking that the centroids of its letters
# agree and that no other device sits inside the ring.
proc guard_rings {cell boxes} {
    global RINGOFF U
    set members [dict create]
    foreach entry $boxes {
        set u [lindex $entry 0]
        if {[dict exists $u group] && [dict get $u group] ne ""} {dict lappend members [dict get $u group] $entry}
    }
    dict for {gname list} $members {
        if {[llength $list] < 2} continue
        set kinds [lsort -unique [lmap e $list {dict get [lindex $e 0] kind}]]
        set bandsin [lsort -unique [lmap e $list {lindex $e 5}]]
        if {[llength $bandsin] > 1} {fail "group $gname of $cell spans two bands"}
        if {"pmos" in $kinds && [llength $kinds] > 1} {fail "group $gname of $cell mixes p devices with others"}

        # a letter is compared with the letters whose units are all of its units' one size, the
        # devices that must match; a letter of units of more than one size is no matched device
        set sums [dict create]
        foreach e $list {
            lassign $e u x1 y1 x2 y2
            set letter [dict get $u letter]
            if {$letter eq "D"} continue
            if {![dict exists $sums $letter]} {dict set sums $letter {0 0.0 0.0 {}}}
            lassign [dict get $sums $letter] count sx sy sizes
            lappend sizes [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
            dict set sums $letter [list [incr count] [expr {$sx + ($x1 + $x2) / 2.0}] [expr {$sy + ($y1 + $y2) / 2.0}] $sizes]
        }
        set classes [dict create]
        dict for {letter value} $sums {
            set sizes [lsort -unique [lindex $value 3]]
            if {[llength $sizes] == 1} {
                dict lappend classes $sizes $letter
            } else {
                puts "core.tcl: $cell: group $gname: $letter is made of units of [llength $sizes] sizes, so its centroid is not compared"
            }
        }
        set checked {}
        dict for {key letters} $classes {
            set first ""
            foreach letter [lsort $letters] {
                lassign [dict get $sums $letter] count sx sy
                set cx [expr {$sx / $count}]
                set cy [expr {$sy / $count}]
                if {$first eq ""} {
                    lassign [list $letter $cx $cy] first cx0 cy0
                    continue
                }
                if {abs($cx - $cx0) > 2 || abs($cy - $cy0) > 2} {
                    fail [format "group %s of %s: the centroid of %s is %.3f, %.3f um from that of %s" $gname $cell \
                        $letter [expr {($cx - $cx0) / double($U)}] [expr {($cy - $cy0) / double($U)}] $first]
                }
                lappend checked "$first=$letter"
            }
        }
        puts [format "core.tcl: %s: group %s, %d units, centroids agree: %s" $cell $gname [llength $list] \
            [expr {[llength $checked] ? [join $checked ", "] : "one letter"}]]

        set rx1 1e12; set ry1 1e12; set rx2 -1e12; set ry2 -1e12
        foreach e $list {
            lassign $e u x1 y1 x2 y2
            set rx1 [expr {min($rx1, $x1)}]; set ry1 [expr {min($ry1, $y1)}]
            set rx2 [expr {max($rx2, $x2)}]; set ry2 [expr {max($ry2, $y2)}]
        }
        set rx1 [expr {int($rx1) - $RINGOFF}]; set ry1 [expr {int($ry1) - $RINGOFF}]
        set rx2 [expr {int($rx2) + $RINGOFF}]; set ry2 [expr {int($ry2) + $RINGOFF}]
        foreach e $boxes {
            lassign $e u x1 y1 x2 y2
            if {[dict exists $u group] && [dict get $u group] eq $gname} continue
            if {$x1 < $rx2 && $rx1 < $x2 && $y1 < $ry2 && $ry1 < $y2} {
                fail "[dict get $u name] of $cell lies inside the guard ring of group $gname"
            }
        }
        ring $rx1 $ry1 $rx2 $ry2 [expr {"pmos" in $kinds}]
    }
}

# A cell made of drawn cells is assembled from its floorplan in layout/<cell>.tcl: two rows of
# cells around one channel of metal3 tracks, gaps between the cells with metal4 tracks, metal4
# columns from the cells' own tracks down or up to the channel, supply rails and pins on metal5.

set SPACE 60             ;# metal3 and metal4 spacing, 0.3 um
set EDGE 320             ;# a drawn cell's edge to the nearest track of the top cell, 1.6 um
set MIMSPACE 280         ;# metal3 from a MIM, 1.4 um
set V4 236               ;# via4 with its metal4 cover, 1.18 um
set M5W 320              ;# metal5 width and spacing, 1.6 um
set PINW 400             ;# a signal pin's metal5, 2 um wide and 3 um long (4 um2 at least)
set BORDER 200           ;# the macro's edge to its nearest shape but the pins and rails, 1 um
set SUPPLYSTEP 8000      ;# a supply column for every 40 um of a cell's width
set RAILSTEP 10000       ;# a strap from a supply track up to its rail every 50 um

proc subckt_ports {path cell} {
    return [lindex [subckt_body $path $cell] 0]
}

# Returns {ports instances}; an instance is {name cell {port net ...}}.
proc read_top {cell} {
    global root
    set path [file join $root cells $cell.spice]
    lassign [subckt_body $path $cell] ports body
    set instances {}
    foreach words $body {
        set first [lindex $words 0]
        switch -- [string index $first 0] {
            x {
                set leaf [lindex $words end]
                set nodes [lrange $words 1 end-1]
                set leafports [subckt_ports [file join $root cells $leaf.spice] $leaf]
                if {[llength $nodes] != [llength $leafports]} {
                    fail "$first of $cell has [llength $nodes] nodes, $leaf has [llength $leafports] ports"
                }
                set nets {}
                foreach port $leafports net $nodes {lappend nets $port $net}
                lappend instances [list $first $leaf $nets]
            }
            default {fail "$path: $first of $cell is not a drawn cell"}
        }
    }
    return [list $ports $instances]
}

# The shapes of a drawn cell that the wiring above it must know, flattened, in the cell's own
# coordinates: box, metal3 and metal4 with their contacts, via3, MIM, metal5 and metal3 labels.
proc leaf_shapes {leaf} {
    global scratch out shapes
    if {[info exists shapes($leaf)]} {return $shapes($leaf)}
    if {$leaf ni [cellname list allcells]} {
        set gds [file join $out $leaf.gds]
        if {![file exists $gds]} {fail "$leaf is not built: $gds is missing"}
        gds read $gds
    }
    load $leaf
    select top cell
    set box [box values]
    set flat ${leaf}_flat
    flatten $flat
    load $flat
    set here [pwd]
    cd $scratch
    writeall force $flat
    cd $here
    load $leaf
    cellname delete $flat

    set classes {metal3 m3 rmetal3 m3 via2 m3 via3 {m3 m4 v3} metal4 m4 rmetal4 m4 via4 {m4 m5}
        mimcapcontact {m4 cap} mimcap cap metal5 m5 rmetal5 m5 mrdlcontact m5}
    set s [dict create box $box m3 {} m4 {} v3 {} cap {} m5 {} labels {}]
    set f [open [file join $scratch $flat.mag]]
    set kinds {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            set kinds [expr {[dict exists $classes $layer] ? [dict get $classes $layer] : {}}]
            continue
        }
        if {[llength $kinds] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            foreach k $kinds {dict lappend s $k [list $a $b $c $e]}
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer a b c e text]} {
            if {$layer eq "metal3"} {dict lappend s labels [list $text [expr {($a + $c) / 2}] [expr {($b + $e) / 2}]]}
        }
    }
    close $f
    if {[llength [dict get $s m5]]} {fail "$leaf has metal5, which the top cell keeps for its rails and pins"}
    set shapes($leaf) $s
    return $s
}

# r and s closer than space (touching counts at space 0)
proc near {r s space} {
    lassign $r a b c e
    lassign $s p q u v
    return [expr {$a < $u + $space && $p < $c + $space && $b < $v + $space && $q < $e + $space}]
}

proc touch {r s} {
    lassign $r a b c e
    lassign $s p q u v
    return [expr {$a <= $u && $p <= $c && $b <= $v && $q <= $e}]
}

# Intervals {lo hi} less the open bans {lo hi}.
proc subtract {intervals bans} {
    foreach ban $bans {
        lassign $ban lo hi
        set kept {}
        foreach iv $intervals {
            lassign $iv a b
            if {$hi <= $a || $lo >= $b} {
                lappend kept $iv
                continue
            }
            if {$a <= $lo} {lappend kept [list $a $lo]}
            if {$hi <= $b} {lappend kept [list $hi $b]}
        }
        set intervals $kept
    }
    return $intervals
}

# The track under a label, {x1 y1 x2 y2}: the metal3 that joins the label's point up and down,
# then along the middle of that height (Magic's tiles cut a track at every contact).
proc track_of {m3 x y} {
    set column {}
    foreach r $m3 {
        lassign $r a b c e
        if {$a <= $x && $x <= $c} {lappend column $r}
    }
    set y1 $y
    set y2 $y
    set found 0
    set grown 1
    while {$grown} {
        set grown 0
        foreach r $column {
            lassign $r a b c e
            if {$b > $y2 || $e < $y1} continue
            if {!$found} {lassign [list 1 $b $e] found y1 y2; set grown 1; continue}
            if {$b < $y1} {set y1 $b; set grown 1}
            if {$e > $y2} {set y2 $e; set grown 1}
        }
    }
    if {!$found} {return ""}
    set ym [expr {($y1 + $y2) / 2}]
    set x1 $x
    set x2 $x
    set grown 1
    while {$grown} {
        set grown 0
        foreach r $m3 {
            lassign $r a b c e
            if {$b > $ym || $e < $ym || $a > $x2 || $c < $x1} continue
            if {$a < $x1} {set x1 $a; set grown 1}
            if {$c > $x2} {set x2 $c; set grown 1}
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Where a metal4 column can run from a track to the cell's edge (dir up or down), in the cell's
# coordinates: {free aligned}. free is a list of intervals of centres clear of all metal4 and MIM,
# where the column needs its own via3; aligned a list of centres on a via3 of the track itself,
# where the column continues the net's own strap.
proc column_room {s track dir} {
    global SPACE TW
    lassign $track tx1 ty1 tx2 ty2
    lassign [dict get $s box] bx1 by1 bx2 by2
    set h [expr {$TW / 2}]
    set ty [expr {($ty1 + $ty2) / 2}]
    if {$dir eq "up"} {set ya [expr {$ty - $h}]; set ye $by2} else {set ya $by1; set ye [expr {$ty + $h}]}
    set near {}
    foreach r [concat [dict get $s m4] [dict get $s cap]] {
        lassign $r a b c e
        if {$e + $SPACE > $ya && $b - $SPACE < $ye} {lappend near $r}
    }
    set bans {}
    foreach r $near {
        lassign $r a b c e
        lappend bans [list [expr {$a - $SPACE - $h}] [expr {$c + $SPACE + $h}]]
    }
    set free [subtract [list [list [expr {$tx1 + $h}] [expr {$tx2 - $h}]]] $bans]

    set aligned {}
    foreach v [dict get $s v3] {
        if {![near $v $track 0]} continue
        lassign $v a b c e
        set x [expr {($a + $c) / 2}]
        if {$x - $h < $tx1 || $x + $h > $tx2} continue
        # the net's own metal4 near the via, by contact from the via
        set pool {}
        foreach r [dict get $s m4] {
            lassign $r p q u w
            if {$u >= $x - 400 && $p <= $x + 400} {lappend pool $r}
        }
        set own [list $v]
        set grown 1
        while {$grown} {
            set grown 0
            set rest {}
            foreach r $pool {
                set joined 0
                foreach o $own {
                    if {[touch $r $o]} {set joined 1; break}
                }
                if {$joined} {lappend own $r; set grown 1} else {lappend rest $r}
            }
            set pool $rest
        }
        set column [list [expr {$x - $h}] $ya [expr {$x + $h}] $ye]
        set ok 1
        foreach r $near {
            if {![near $r $column $SPACE]} continue
            if {$r ni $own || ![touch $r $column]} {set ok 0; break}
        }
        if {$ok} {lappend aligned $x}
    }
    return [list $free [lsort -integer -unique $aligned]]
}

# Whether metal3 can leave a track sideways to the cell's edge (dir left or right) at the track's
# own height; returns the exit {x1 y1 x2 y2} or "".
proc exit_room {s track dir} {
    global SPACE MIMSPACE
    lassign $track tx1 ty1 tx2 ty2
    lassign [dict get $s box] bx1 by1 bx2 by2
    set exit [expr {$dir eq "left" ? [list $bx1 $ty1 $tx1 $ty2] : [list $tx2 $ty1 $bx2 $ty2]}]
    foreach r [dict get $s m3] {
        if {[near $r $exit $SPACE] && ![near $r $track 0]} {return ""}
    }
    foreach r [dict get $s cap] {
        if {[near $r $exit $MIMSPACE]} {return ""}
    }
    return $exit
}

# Placement {orient dx dy}: orient 0, 180, v (upside down) or h (mirrored left to right).
proc to_top {place x y} {
    lassign $place orient dx dy
    switch -- $orient {
        0 {return [list [expr {$x + $dx}] [expr {$y + $dy}]]}
        180 {return [list [expr {$dx - $x}] [expr {$dy - $y}]]}
        v {return [list [expr {$x + $dx}] [expr {$dy - $y}]]}
        h {return [list [expr {$dx - $x}] [expr {$y + $dy}]]}
    }
    fail "no orientation $orient (0, 180, v or h)"
}

proc rect_to_top {place r} {
    lassign $r a b c e
    lassign [to_top $place $a $b] p q
    lassign [to_top $place $c $e] u v
    return [list [expr {min($p, $u)}] [expr {min($q, $v)}] [expr {max($p, $u)}] [expr {max($q, $v)}]]
}

proc dir_to_top {orient dir} {
    set flipy [expr {$orient in {180 v}}]
    set flipx [expr {$orient in {180 h}}]
    switch -- $dir {
        up {return [expr {$flipy ? "down" : "up"}]}
        down {return [expr {$flipy ? "up" : "down"}]}
        left {return [expr {$flipx ? "right" : "left"}]}
        right {return [expr {$flipx ? "left" : "right"}]}
    }
}

# The top cell's own wiring, kept to check each new shape against the shapes of other nets.
proc clash {layer net r} {
    global wires SPACE M5W
    set space [expr {$layer eq "metal5" ? $M5W : $SPACE}]
    foreach w $wires {
        lassign $w l n a b c e
        if {$l ne $layer || $n eq $net} continue
        if {[near [list $a $b $c $e] $r $space]} {return $n}
    }
    return ""
}

proc wire {layer net x1 y1 x2 y2} {
    global wires
    set r [list [expr {int(min($x1, $x2))}] [expr {int(min($y1, $y2))}] [expr {int(max($x1, $x2))}] [expr {int(max($y1, $y2))}]]
    set other [clash $layer $net $r]
    if {$other ne ""} {
        fail "the $layer of $net at [um [lindex $r 0]], [um [lindex $r 1]] um meets $other"
    }
    lappend wires [list $layer $net {*}$r]
    paintbox $layer {*}$r
}

proc via {layer x y size} {
    square $layer $x $y $size
}

proc um {v} {return [format %.2f [expr {$v / double($::U)}]]}

# the candidate centres of intervals, nearest to want first, every step
proc centres {intervals want step} {
    set xs {}
    foreach iv $intervals {
        lassign $iv a b
        for {set x [expr {$a + (($b - $a) % $step) / 2}]} {$x <= $b} {incr x $step} {lappend xs $x}
    }
    set keyed {}
    foreach x $xs {lappend keyed [list [expr {abs($x - $want)}] $x]}
    return [lmap k [lsort -integer -index 0 $keyed] {lindex $k 1}]
}

proc assemble {cell} {
    global root out top TW SPACE EDGE V4 M5W PINW BORDER SUPPLYSTEP RAILSTEP wires U PITCH_DEFAULT TRACKW_DEFAULT
    set PITCH $PITCH_DEFAULT
    set TRACKW $TRACKW_DEFAULT
    set h [expr {$TW / 2}]
    lassign [read_top $cell] ports instances
    set plan $top($cell)
    foreach key {rows channel rails pins} {
        if {![dict exists $plan $key]} {fail "top($cell) in layout/$cell.tcl has no $key"}
    }
    set rows [dict get $plan rows]
    if {[llength $rows] != 2} {fail "top($cell): two rows around the channel, not [llength $rows]"}
    # pins {net {side class} ...}, rails {{net use} ...} from the top down
    set pins [dict create]
    set kinds [dict create]
    dict for {net spec} [dict get $plan pins] {
        dict set pins $net [lindex $spec 0]
        dict set kinds $net [list class [lindex $spec 1] use analog]
    }
    set supplies {}
    foreach rail [dict get $plan rails] {
        lassign $rail net use
        lappend supplies $net
        dict set kinds $net [list class inout use $use]
    }
    set shielded [expr {[dict exists $plan shielded] ? [dict get $plan shielded] : {}}]

    set byname [dict create]
    set byleaf [dict create]
    foreach inst $instances {
        lassign $inst name leaf nets
        dict set byname $name $inst
        dict lappend byleaf $leaf $name
    }

    # the rows: cells and gaps from the left; a row's fill takes the widest row's slack
    set placed [dict create]
    set items {}
    for {set r 0} {$r < 2} {incr r} {
        set list {}
        foreach item [lindex $rows $r] {
            set kind [lindex $item 0]
            if {$kind eq "gap"} {
                set tracks [lindex $item 1]
                set width [expr {2 * $EDGE + ([llength $tracks] - 1) * $PITCH + $TRACKW}]
                lappend list [dict create kind gap tracks $tracks width $width]
            } elseif {$kind eq "space"} {
                lappend list [dict create kind gap tracks {} width [expr {int([lindex $item 1] * $U)}]]
            } elseif {$kind eq "fill"} {
                lappend list [dict create kind fill width 0]
            } else {
                set orient [expr {[llength $item] > 1 ? [lindex $item 1] : 0}]
                if {[dict exists $byname $kind]} {
                    set name $kind
                } elseif {[dict exists $byleaf $kind] && [llength [dict get $byleaf $kind]] == 1} {
                    set name [dict get $byleaf $kind]
                } else {
                    fail "the floorplan of $cell places $kind, which is no single instance of cells/$cell.spice"
                }
                if {[dict exists $placed $name]} {fail "the floorplan of $cell places $name twice"}
                set leaf [lindex [dict get $byname $name] 1]
                set s [leaf_shapes $leaf]
                lassign [dict get $s box] bx1 by1 bx2 by2
                dict set placed $name $r
                lappend list [dict create kind cell name $name leaf $leaf orient $orient \
                    width [expr {$bx2 - $bx1}] height [expr {$by2 - $by1}]]
            }
        }
        lappend items $list
    }
    foreach inst $instances {
        if {![dict exists $placed [lindex $inst 0]]} {fail "[lindex $inst 0] of cells/$cell.spice is not in the floorplan of $cell"}
    }
    set widths {}
    foreach list $items {
        set w 0
        foreach it $list {incr w [dict get $it width]}
        lappend widths $w
    }
    set W [tcl::mathfunc::max {*}$widths]

    # the channel from y = 0 down: each track {net width y}; "-" leaves a height empty
    set channel {}
    set y [expr {-$EDGE}]
    foreach entry [dict get $plan channel] {
        if {$entry eq "-"} {
            set y [expr {$y - $TRACKW - $SPACE}]
            continue
        }
        set net [lindex $entry 0]
        set w [expr {[llength $entry] > 1 ? int([lindex $entry 1] * $U) : $TRACKW}]
        lappend channel [list $net $w [expr {$y - $w / 2}]]
        set y [expr {$y - $w - $SPACE}]
    }
    set cbottom [expr {$y + $SPACE}]
    set ybottomrow [expr {$cbottom - $EDGE}]

    # cells: the upper row stands on the channel, the lower row hangs from it
    load $cell
    set wires {}
    set place [dict create]
    set gaps {}
    set rowsof [dict create]
    for {set r 0} {$r < 2} {incr r} {
        set x 0
        set list [lindex $items $r]
        set slack [expr {$W - [lindex $widths $r]}]
        set k 0
        set count [llength $list]
        foreach it $list {
            switch [dict get $it kind] {
                fill {incr x $slack}
                gap {
                    set xs {}
                    set tx [expr {$x + $EDGE + $TRACKW / 2}]
                    foreach net [dict get $it tracks] {
                        lappend xs [list $net $tx]
                        incr tx $PITCH
                    }
                    lappend gaps [dict create row $r x1 $x x2 [expr {$x + [dict get $it width]}] tracks $xs index $k]
                    incr x [dict get $it width]
                }
                cell {
                    set name [dict get $it name]
                    set leaf [dict get $it leaf]
                    set orient [dict get $it orient]
                    lassign [dict get [leaf_shapes $leaf] box] bx1 by1 bx2 by2
                    set X $x
                    set Y [expr {$r == 0 ? 0 : $ybottomrow - [dict get $it height]}]
                    set dx [expr {$orient in {180 h} ? $X + $bx2 : $X - $bx1}]
                    set dy [expr {$orient in {180 v} ? $Y + $by2 : $Y - $by1}]
                    set p [list $orient $dx $dy]
                    set want [list $X $Y [expr {$X + $bx2 - $bx1}] [expr {$Y + $by2 - $by1}]]
                    if {[rect_to_top $p [list $bx1 $by1 $bx2 $by2]] ne $want} {fail "$name: placement does not give its box"}
                    box values $X $Y $X $Y
                    set use [getcell $leaf $orient]
                    select cell $use
                    identify $name
                    set got [box values]
                    select clear
                    if {$got ne $want} {fail "$name is at $got, not at $want"}
                    dict set place $name [dict create leaf $leaf place $p box $want row $r index $k \
                        first [expr {$k == 0}] last [expr {$k == $count - 1}]]
                    dict lappend rowsof $r $name
                    incr x [dict get $it width]
                }
            }
            incr k
        }
    }
    set toprow [tcl::mathfunc::max {*}[lmap n [dict get $rowsof 0] {lindex [dict get $place $n box] 3}]]
    set lowrow [tcl::mathfunc::min {*}[lmap n [dict get $rowsof 1] {lindex [dict get $place $n box] 1}]]
    set pinroom [expr {$EDGE + $PINW + $BORDER}]
    set west [expr {-$pinroom}]
    set east [expr {$W + $pinroom}]
    set north [expr {$toprow + $pinroom}]
    set south [expr {$lowrow - $BORDER}]

    set trackys [dict create]
    foreach t $channel {
        lassign $t net w y
        dict lappend trackys $net $y
    }
    foreach net [dict keys $pins] {
        if {$net ni $ports} {fail "top($cell) pins $net, which is no port of $cell"}
    }
    foreach net $ports {
        if {$net ni $supplies && ![dict exists $pins $net]} {fail "port $net of $cell has no pin in top($cell)"}
    }

    # the taps: for each port of each cell, from each of the port's tracks, a column to the
    # channel, a column to a pin's edge or an exit into the gap beside it; the cheapest that the
    # wiring drawn so far leaves room for
    set landings [dict create]
    set centreof [dict create]
    dict for {name info} $place {
        lassign [dict get $info box] a b c e
        foreach net [lsort -unique [dict values [lindex [dict get $byname $name] 2]]] {dict lappend centreof $net [list $name [expr {($a + $c) / 2}]]}
    }
    set stubs {}
    set plans {}
    dict for {name info} $place {
        set leaf [dict get $info leaf]
        set p [dict get $info place]
        set orient [lindex $p 0]
        set r [dict get $info row]
        set s [leaf_shapes $leaf]
        set nets [lindex [dict get $byname $name] 2]
        set tochannel [expr {$r == 0 ? "down" : "up"}]
        dict for {port net} $nets {
            set options {}
            foreach label [dict get $s labels] {
                lassign $label text lx ly
                if {$text ne $port} continue
                set track [track_of [dict get $s m3] $lx $ly]
                if {$track eq ""} {fail "$leaf: the label $port at [um $lx], [um $ly] um lies on no metal3"}
                lassign [rect_to_top $p $track] tx1 ty1 tx2 ty2
                set yt [expr {($ty1 + $ty2) / 2}]
                foreach dir {up down} {
                    set topdir [dir_to_top $orient $dir]
                    lassign [dict get $info box] ix1 iy1 ix2 iy2
                    if {$topdir eq $tochannel && [dict exists $trackys $net]} {
                        set goal channel
                    } elseif {[dict exists $pins $net] && [dict get $pins $net] eq ($topdir eq "up" ? "north" : "south")
                              && (($r == 0) == ($topdir eq "up"))} {
                        set goal pin
                    } else {
                        continue
                    }
                    lassign [column_room $s $track $dir] free aligned
                    set length [expr {$topdir eq "up" ? $iy2 - $yt : $yt - $iy1}]
                    set xs {}
                    foreach iv $free {
                        lassign [to_top $p [lindex $iv 0] 0] a
                        lassign [to_top $p [lindex $iv 1] 0] b
                        lappend xs [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
                    }
                    set al [lmap x $aligned {lindex [to_top $p $x 0] 0}]
                    if {![llength $xs] && ![llength $al]} continue
                    lappend options [dict create kind column goal $goal dir $topdir cost $length yt $yt \
                        free $xs aligned $al track [list $tx1 $ty1 $tx2 $ty2]]
                }
                foreach dir {left right} {
                    set topdir [dir_to_top $orient $dir]
                    set exit [exit_room $s $track $dir]
                    if {$exit eq ""} continue
                    set e [rect_to_top $p $exit]
                    set length [expr {[lindex $e 2] - [lindex $e 0]}]
                    set goal ""
                    foreach g $gaps {
                        if {[dict get $g row] != $r} continue
                        set side [expr {$topdir eq "left" ? [dict get $info index] - 1 : [dict get $info index] + 1}]
                        if {[dict get $g index] != $side} continue
                        if {$net in [lmap t [dict get $g tracks] {lindex $t 0}]} {set goal $g}
                    }
                    if {$goal ne ""} {
                        set down [expr {$r == 0 ? $yt : $ybottomrow - $yt}]
                        lappend options [dict create kind exit goal gap gap $goal dir $topdir cost [expr {$length + abs($down)}] \
                            yt $yt exit $e track [list $tx1 $ty1 $tx2 $ty2]]
                    } elseif {[dict exists $pins $net] && [dict get $pins $net] eq ($topdir eq "left" ? "west" : "east")
                              && [dict get $info [expr {$topdir eq "left" ? "first" : "last"}]]} {
                        lappend options [dict create kind exit goal pin dir $topdir cost $length yt $yt exit $e \
                            track [list $tx1 $ty1 $tx2 $ty2]]
                    }
                }
            }
            if {![llength $options]} {fail "$name: port $port ($net) has no way to the channel, a gap or its pin"}
            # a shielded net takes a gap's shielded track where it can
            set keyed {}
            foreach o $options {
                set open [expr {!($net in $shielded && [dict get $o goal] eq "gap")}]
                lappend keyed [list $o $open [dict get $o cost]]
            }
            set options [lsort -integer -index 1 [lsort -integer -index 2 $keyed]]
            lappend plans [list [expr {$net in $supplies}] $name $port $net [lmap o $options {lindex $o 0}]]
        }
    }

    # signals first, then the supplies, which take several columns each
    foreach entry [lsort -integer -index 0 $plans] {
        lassign $entry supply name port net options
        set info [dict get $place $name]
        lassign [dict get $info box] ix1 iy1 ix2 iy2
        set done 0
        foreach o $options {
            if {[dict get $o kind] eq "column"} {
                set dir [dict get $o dir]
                set yt [dict get $o yt]
                if {[dict get $o goal] eq "channel"} {
                    set ys [dict get $trackys $net]
                    set yc [lindex [lsort -integer -index 0 [lmap y $ys {list [expr {abs($y - $yt)}] $y}]] 0 1]
                    set yend $yc
                } else {
                    set yend [expr {$dir eq "up" ? $iy2 + $EDGE + $PINW / 2 : $iy1 - $EDGE - $PINW / 2}]
                }
                set cands {}
                foreach x [dict get $o aligned] {lappend cands [list $x 1]}
                set cx [expr {($ix1 + $ix2) / 2}]
                set others {}
                foreach c [dict get $centreof $net] {if {[lindex $c 0] ne $name} {lappend others [lindex $c 1]}}
                if {!$supply && [llength $others]} {set cx [expr {round([tcl::mathop::+ {*}$others] / double([llength $others]))}]}
                foreach x [centres [dict get $o free] $cx 20] {lappend cands [list $x 0]}
                if {!$supply} {
                    set cands [lsort -integer -index 0 [lmap c $cands {list [expr {abs([lindex $c 0] - $cx)}] {*}$c}]]
                    set cands [lmap c $cands {lrange $c 1 2}]
                }
                set chosen {}
                set targets [expr {$supply ? max(2, ($ix2 - $ix1) / $SUPPLYSTEP) : 1}]
                for {set t 0} {$t < $targets} {incr t} {
                    set want [expr {$supply ? $ix1 + ($ix2 - $ix1) * (2 * $t + 1) / (2 * $targets) : $cx}]
                    set ordered [lsort -integer -index 0 [lmap c $cands {list [expr {abs([lindex $c 0] - $want)}] {*}$c}]]
                    foreach c $ordered {
                        lassign $c -> x aligned
                        if {[lsearch -exact $chosen $x] >= 0} continue
                        set far 1
                        foreach y $chosen {if {abs($y - $x) < 2000} {set far 0}}
                        if {!$far} continue
                        set column [list [expr {$x - $h}] [expr {min($yt, $yend) - $h}] [expr {$x + $h}] [expr {max($yt, $yend) + $h}]]
                        if {[dict get $o goal] eq "pin"} {
                            set pad [list [expr {$x - $V4 / 2}] [expr {$yend - $V4 / 2}] [expr {$x + $V4 / 2}] [expr {$yend + $V4 / 2}]]
                            if {[clash metal4 $net $pad] ne ""} continue
                        }
                        # any net's metal4, its own too, since a piece closer than the spacing is a notch
                        if {[clash metal4 "" $column] ne ""} continue
                        wire metal4 $net {*}$column
                        if {!$aligned} {via via3 $x $yt 64}
                        if {[dict get $o goal] eq "channel"} {
                            via via3 $x $yend 64
                            dict lappend landings $net $x
                        } else {
                            wire metal4 $net {*}$pad
                            via via4 $x $yend $V4
                            set top5 [expr {$dir eq "up" ? $north : $south}]
                            wire metal5 $net [expr {$x - $PINW / 2}] [expr {$yend - $PINW / 2 * ($dir eq "up" ? 1 : -1)}] [expr {$x + $PINW / 2}] $top5
                            dict set pinat $net [list [expr {$x - $PINW / 2}] [expr {min($yend, $top5)}] [expr {$x + $PINW / 2}] [expr {max($yend, $top5)}]]
                        }
                        lappend chosen $x
                        break
                    }
                }
                if {[llength $chosen]} {
                    puts [format "core.tcl: %s: %s.%s (%s) by %d column%s %s from %s um" $cell $name $port $net [llength $chosen] \
                        [expr {[llength $chosen] > 1 ? "s" : ""}] $dir [join [lmap x $chosen {um $x}] ", "]]
                    dict lappend taps $net [list $name column $dir $chosen]
                    set done 1
                    break
                }
            } else {
                set e [dict get $o exit]
                lassign $e ex1 ey1 ex2 ey2
                set yt [dict get $o yt]
                set dir [dict get $o dir]
                lassign [dict get $o track] tx1 ty1 tx2 ty2
                if {[dict get $o goal] eq "gap"} {
                    set g [dict get $o gap]
                    set gx [lindex [lsearch -inline -index 0 [dict get $g tracks] $net] 1]
                } else {
                    set gx [expr {$dir eq "right" ? $ix2 + $EDGE + $PINW / 2 : $ix1 - $EDGE - $PINW / 2}]
                }
                # the stub overlaps the track by a strap's width and ends on the gap's track
                if {$dir eq "right"} {
                    set stub [list [expr {$tx2 - $TW}] $ty1 [expr {$gx + $h}] $ty2]
                } else {
                    set stub [list [expr {$gx - $h}] $ty1 [expr {$tx1 + $TW}] $ty2]
                }
                if {[clash metal3 $net $stub] ne ""} continue
                wire metal3 $net {*}$stub
                if {[dict get $o goal] eq "gap"} {
                    via via3 $gx $yt 64
                    lappend stubs [list [dict get $g row] [dict get $g index] $net $gx $yt]
                } else {
                    wire metal4 $net [expr {$gx - $V4 / 2}] [expr {$yt - $V4 / 2}] [expr {$gx + $V4 / 2}] [expr {$yt + $V4 / 2}]
                    via via3 $gx $yt 64
                    via via4 $gx $yt $V4
                    set edge5 [expr {$dir eq "right" ? $east : $west}]
                    wire metal5 $net [expr {$gx - $PINW / 2 * ($dir eq "right" ? 1 : -1)}] [expr {$yt - $PINW / 2}] $edge5 [expr {$yt + $PINW / 2}]
                    dict set pinat $net [list [expr {min($gx, $edge5)}] [expr {$yt - $PINW / 2}] [expr {max($gx, $edge5)}] [expr {$yt + $PINW / 2}]]
                }
                puts [format "core.tcl: %s: %s.%s (%s) by an exit %s at %s um" $cell $name $port $net $dir [um $yt]]
                dict lappend taps $net [list $name exit $dir $yt]
                set done 1
                break
            }
        }
        if {!$done} {fail "$name: port $port ($net) finds no room for any of its [llength $options] ways out"}
    }

    # gap tracks: from the channel to the farthest stub; a gap's vss tracks shield the tracks
    # between them over the height that those take
    foreach g $gaps {
        set r [dict get $g row]
        set ys {}
        foreach st $stubs {
            lassign $st sr si net gx yt
            if {$sr == $r && $si == [dict get $g index]} {lappend ys $yt}
        }
        set reach [expr {[llength $ys] ? ($r == 0 ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]) : ""}]
        foreach t [dict get $g tracks] {
            lassign $t net gx
            set mine {}
            foreach st $stubs {
                lassign $st sr si n x yt
                if {$sr == $r && $si == [dict get $g index] && $n eq $net} {lappend mine $yt}
            }
            if {[llength $mine]} {
                set far [expr {$r == 0 ? [tcl::mathfunc::max {*}$mine] : [tcl::mathfunc::min {*}$mine]}]
            } elseif {$net in $supplies && $reach ne ""} {
                set far $reach
            } else {
                puts "core.tcl: $cell: no stub reaches the $net track of its gap, which is left out"
                continue
            }
            if {![dict exists $trackys $net]} {fail "the gap's $net has no channel track"}
            set ys [dict get $trackys $net]
            set yc [expr {$r == 0 ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
            wire metal4 $net [expr {$gx - $h}] [expr {min($yc, $far) - $h}] [expr {$gx + $h}] [expr {max($yc, $far) + $h}]
            via via3 $gx $yc 64
            dict lappend landings $net $gx
        }
    }

    # channel tracks: a signal from its first landing to its last, the supplies and shields across
    set tracklabels {}
    set cx1 [expr {$west + $BORDER}]
    set cx2 [expr {$east - $BORDER}]
    foreach t $channel {
        lassign $t net w y
        if {$net in $supplies} {
            set a $cx1
            set e $cx2
        } else {
            if {![dict exists $landings $net]} {fail "nothing lands on the channel's $net track"}
            set xs [dict get $landings $net]
            set a [expr {[tcl::mathfunc::min {*}$xs] - $h - 100}]
            set e [expr {[tcl::mathfunc::max {*}$xs] + $h + 100}]
        }
        wire metal3 $net $a [expr {$y - $w / 2}] $e [expr {$y + $w / 2}]
        lappend tracklabels [list $net [expr {$a + 10}] [expr {$y - $h + 10}] [expr {$a + 70}] [expr {$y + $h - 10}]]
    }

    # rails over the channel, in the floorplan's order from the top, with a spine at each end for
    # each supply that joins its tracks to its rail
    set ctop [expr {-$EDGE}]
    set n [llength $supplies]
    set railw [expr {(($ctop - $cbottom) - ($n - 1) * $M5W) / $n}]
    if {$railw < $M5W} {fail "the channel of $cell is too low for [llength $supplies] rails"}
    set railof [dict create]
    set y $ctop
    foreach net $supplies {
        set rail [list $west [expr {$y - $railw}] $east $y]
        wire metal5 $net {*}$rail
        dict set railof $net $rail
        set y [expr {$y - $railw - $M5W}]
    }
    set k 0
    foreach net $supplies {
        set ys [dict get $trackys $net]
        lassign [dict get $railof $net] -> r1 -> r2
        set ymid [expr {($r1 + $r2) / 2}]
        set ya [expr {min([tcl::mathfunc::min {*}$ys], $ymid)}]
        set ye [expr {max([tcl::mathfunc::max {*}$ys], $ymid)}]
        foreach end {0 1} {
            # a spine steps inwards, past every supply's slot, from a column of any net at the end
            set inward [expr {$end == 0 ? 1 : -1}]
            for {set j 0} {$j < 20} {incr j} {
                set x [expr {$end == 0 ? $cx1 + $V4 / 2 + $k * ($V4 + $SPACE) : $cx2 - $V4 / 2 - $k * ($V4 + $SPACE)}]
                set x [expr {$x + $inward * $j * $n * ($V4 + $SPACE)}]
                if {[clash metal4 "" [list [expr {$x - $V4 / 2}] [expr {$ya - $V4 / 2}] [expr {$x + $V4 / 2}] [expr {$ye + $V4 / 2}]]] eq ""} break
            }
            wire metal4 $net [expr {$x - $V4 / 2}] [expr {$ya - $V4 / 2}] [expr {$x + $V4 / 2}] [expr {$ye + $V4 / 2}]
            foreach y $ys {via via3 $x $y 64}
            via via4 $x $ymid $V4
        }
        incr k
    }
    # and straps from the wide supply tracks to their rails along the channel, where no column runs
    # and clear of the cells' own metal4, which the channel's edge can reach
    set cellm4 {}
    dict for {name info} $place {
        set s [leaf_shapes [dict get $info leaf]]
        foreach r [concat [dict get $s m4] [dict get $s cap]] {lappend cellm4 [rect_to_top [dict get $info place] $r]}
    }
    foreach t $channel {
        lassign $t net w y
        if {$net ni $supplies || $w <= $TRACKW} continue
        lassign [dict get $railof $net] -> r1 -> r2
        # the via4 stays 0.2 um inside the rail (met5.3)
        set ymid [expr {min(max($y, $r1 + $V4 / 2 + 40), $r2 - $V4 / 2 - 40)}]
        set count 0
        for {set x [expr {$cx1 + $RAILSTEP}]} {$x < $cx2 - $RAILSTEP / 2} {incr x $RAILSTEP} {
            foreach shift {0 200 -200 400 -400 800 -800 1600 -1600} {
                set xs [expr {$x + $shift}]
                set strap [list [expr {$xs - $V4 / 2}] [expr {min($y, $ymid) - $V4 / 2}] [expr {$xs + $V4 / 2}] [expr {max($y, $ymid) + $V4 / 2}]]
                # any net's metal4, its own too, since two pieces closer than the spacing are a notch
                if {[clash metal4 "" $strap] ne ""} continue
                set hit 0
                foreach r $cellm4 {
                    if {[near $r $strap $SPACE]} {set hit 1; break}
                }
                if {$hit} continue
                wire metal4 $net {*}$strap
                paintbox via3 [expr {$xs - $V4 / 2}] [expr {$y - min($w, $V4) / 2}] [expr {$xs + $V4 / 2}] [expr {$y + min($w, $V4) / 2}]
                via via4 $xs $ymid $V4
                incr count
                break
            }
        }
        puts "core.tcl: $cell: $count straps from the [um $w] um $net track at [um $y] um to its rail"
    }

    # pins: the rails across the macro, the signals' metal5 at their edges
    set number 0
    foreach net $ports {
        incr number
        if {$net in $supplies} {
            lassign [dict get $railof $net] a b c e
        } else {
            if {![info exists pinat] || ![dict exists $pinat $net]} {fail "$net of $cell reaches no pin"}
            lassign [dict get $pinat $net] a b c e
        }
        box values $a $b $c $e
        label $net c metal5
        port make $number
        port class [dict get $kinds $net class]
        port use [dict get $kinds $net use]
    }
    # the channel's labels after the pins, since a port is made of the one label under the box
    foreach t $tracklabels {
        lassign $t net a b c e
        box values $a $b $c $e
        label $net c metal3
    }

    # the keep-out over a sensitive input: the cells that take it and its way to the pin
    if {[dict exists $plan keepout]} {
        foreach net [dict get $plan keepout] {
            set rs {}
            dict for {name info} $place {
                if {$net in [dict values [lindex [dict get $byname $name] 2]]} {lappend rs [dict get $info box]}
            }
            if {[info exists pinat] && [dict exists $pinat $net]} {lappend rs [dict get $pinat $net]}
            lassign [bbox $rs] a b c e
            puts [format "core.tcl: %s: keep-out over %s: %.2f %.2f %.2f %.2f um from the macro's lower left corner" $cell $net \
                [expr {($a - $west) / double($U)}] [expr {($b - $south) / double($U)}] \
                [expr {($c - $west) / double($U)}] [expr {($e - $south) / double($U)}]]
        }
    }

    property FIXED_BBOX "$west $south $east $north"
    select top cell
    set width [expr {($east - $west) / double($U)}]
    set height [expr {($north - $south) / double($U)}]
    puts [format "core.tcl: %s: %d cells, %.2f x %.2f um, %.0f um2" $cell [dict size $place] $width $height [expr {$width * $height}]]
    gds write [file join $out $cell.gds]
    lef write [file join $out $cell.lef] -hide
}

if {$cells eq ""} {set cells [lmap inst [lindex [read_top blotrig] 1] {lindex $inst 1}]}
set drawn {}
foreach cell $cells {
    set source [file join $root layout $cell.tcl]
    if {![file exists $source]} {fail "no floorplan for $cell: $source is missing"}
    source $source
    if {![info exists top($cell)]} {
        draw $cell
        lappend drawn $cell
        continue
    }
    # Magic writes a drawn resistor's URPM layer into the first GDS of a session only, so a top
    # cell is assembled in a session of its own from the built GDS
    if {[llength $drawn]} {fail "$cell is assembled in a Magic run of its own (LAYOUT_CELLS=$cell), after [join $drawn {, }]"}
    assemble $cell
}
quit -noprompt
