# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ring_core.tcl

set netlist build/xschem/delay_cell.spice
set out build/layout
if {[info exists env(LAYOUT_OUT)]} {
    set out $env(LAYOUT_OUT)
}
file mkdir $out

# device sizes from the netlisted schematic

proc read_devices {path} {
    set channel [open $path]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set devices [dict create]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line \
                -> name drain gate source bulk model values]} {
            continue
        }
        set size [dict create]
        foreach pair $values {
            lassign [split $pair =] key value
            dict set size [string tolower $key] $value
        }
        foreach key {w l ng} {
            if {![dict exists $size $key]} {
                error "$path: device $name has no $key"
            }
        }
        set width [expr {[string map {u ""} [dict get $size w]] + 0.0}]
        set length [expr {[string map {u ""} [dict get $size l]] + 0.0}]
        set fingers [dict get $size ng]
        dict set devices [string tolower $name] [dict create model $model drain $drain gate $gate \
            source $source bulk $bulk w $width l $length ng $fingers finger [expr {$width / $fingers}]]
    }
    if {[dict size $devices] == 0} {
        error "$path: no sg13_lv devices"
    }
    return $devices
}

set devices [read_devices $netlist]

proc device {name} {
    global devices
    if {![dict exists $devices $name]} {
        error "the schematic has no device $name"
    }
    return [dict get $devices $name]
}

# geometry helpers, in um on the 5 nm grid

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

set dry 0

proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} {
        return
    }
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect m3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4_at {x y} {
    rect m4 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A pad that only passes a via on to the next layer must still hold the least metal area (0.144 um2),
# so it is 0.58 um long in x or in y.
proc pad {layer x y along} {
    if {$along eq "x"} {
        rect $layer [expr {$x - 0.29}] [expr {$y - 0.13}] [expr {$x + 0.29}] [expr {$y + 0.13}]
    } else {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
    }
}

# a Metal2 line onto a Metal4 column, its Metal3 pad leaning by shift away from a Metal3 column beside it, or
# standing along the column (shift y) where Metal3 columns stand on both sides
proc via24_at {x y {shift 0}} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$shift eq "y"} {
        pad m3 $x $y y
    } else {
        pad m3 [expr {$x + $shift}] $y x
    }
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
}

proc lean {x centre} {
    return [expr {$x < $centre ? -0.14 : 0.14}]
}

# a Metal1 strip onto a Metal3 line
# Vias onto a Metal3 line keep to the line's width, because pads standing out of it leave notches between
# two vias close together.
proc via13_at {x y} {
    via1_at $x $y
    pad m2 $x $y x
    pad m3 $x $y x
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3_on_line {x y} {
    pad m3 $x $y x
    rect m4 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
}

# finger rows
#
# A row is one strip of diffusion crossed by gates. Each finger is {gate net net}; its two diffusion
# nets may be swapped. A finger whose left net matches the strip already drawn shares it, and any other
# starts a new island. A dummy on the rail closes each end of the row.

set pitch_track 0.56

# Metal2 and Metal3 couple about 0.15 fF/um at the least spacing, so the output lines keep 1 um
# from their neighbours
set quiet {outp outn inp inn}

proc spacing {net other} {
    global pitch_track quiet
    if {[lsearch -exact $quiet $net] >= 0 || [lsearch -exact $quiet $other] >= 0} {
        return [expr {$pitch_track + 0.7}]
    }
    return $pitch_track
}

# outp, a supply, outn, then the rest; bands alternate which output comes first, so that both
# outputs see the same wiring over the cell
set output_order {outp vdd vss outn}

proc quiet_first {nets} {
    global output_order
    set first {}
    foreach net $output_order {
        if {[lsearch -exact $nets $net] >= 0} {
            lappend first $net
        }
    }
    if {[lsearch -exact $first outp] < 0 || [lsearch -exact $first outn] < 0} {
        set first [lsearch -all -inline -regexp $first {^out}]
    }
    return [concat $first [lsearch -all -inline -not -regexp $nets "^([join $first |])\$"]]
}

# offsets of a run of tracks from the first one
proc offsets {nets} {
    set result {}
    set offset 0
    set previous {}
    foreach net $nets {
        if {$previous ne {}} {
            set offset [expr {$offset + [spacing $previous $net]}]
        }
        lappend result $offset
        set previous $net
    }
    return $result
}
set gate_pad_drop 0.35

# The diode gates of a segment are contacted on a Metal1 bar just below their row, which also takes
# the strips of that segment's parking devices: gp on the upper bar, gn on the lower one. Every other
# gate of such a row drops below both bars and the switches under them, by segment_drop (switch_drop).
set bar_drops {gp 0.40 gn 0.86}
set segment_drop 1.32

proc gate_drop {net} {
    global bar_drops gate_pad_drop
    if {[regexp {^(g[pn])[\db]$} $net -> side]} {
        return [dict get $bar_drops $side]
    }
    return $gate_pad_drop
}

proc contact_reach {w} {
    # narrow fingers get dogbone pads, and the pad must clear the gate by 0.07
    if {$w < 0.30} {
        return 0.22
    }
    return 0.19
}

proc plan_row {fingers start} {
    set placed {}
    set left $start
    set count [llength $fingers]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $fingers $i] gate a b
        if {$left eq $a} {
            set right $b
            set break 0
        } elseif {$left eq $b} {
            set right $a
            set break 0
        } else {
            set break [expr {$i > 0}]
            set right $b
            set first $a
            if {$i + 1 < $count} {
                lassign [lindex $fingers [expr {$i + 1}]] - c d
                if {$a eq $c || $a eq $d} {
                    set right $a
                    set first $b
                }
            }
            set left $first
        }
        lappend placed [list $gate $left $right $break]
        set left $right
    }
    return $placed
}

# draws one row with its lower left diffusion corner at (x, y); returns {width strips gates}, where
# strips and gates are lists of {x net}; ends says which ends get their dummy
proc draw_row {type w l x y fingers start {stack 1} {ends {1 1}}} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet [expr {$type eq "n" ? "nfet" : "pfet"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set reach [contact_reach $w]
    set end [expr {$reach + 0.15}]
    global gate_pad_drop

    # A dummy on a signal strip would be a device with its drain, gate and source on one net, and the
    # extraction gives such a device the junction area of the whole net. So a row that ends on a
    # signal gets its dummy on an island of its own, tied to the rail.
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set placed [plan_row $fingers $start]
    lassign $ends left_end right_end
    if {$right_end} {
        lappend placed [list $rail $rail $rail [expr {[lindex $placed end 2] ne $rail}]]
    }
    if {$left_end} {
        if {[lindex $placed 0 1] ne $rail} {
            lset placed 0 3 1
        }
        set placed [linsert $placed 0 [list $rail $rail $rail 0]]
    }

    set strips {}
    set gates {}
    set island_start $x
    lappend strips [list [expr {$x + 0.15}] [lindex $placed 0 1]]
    set gate_left [expr {$x + $end}]
    set index 0
    foreach finger $placed {
        lassign $finger gate left right break
        if {$break} {
            set island_end [expr {$strip_x + 0.15}]
            islands $diff $island_start $y $island_end $w $stack
            set island_start [expr {$island_end + 0.21}]
            lappend strips [list [expr {$island_start + 0.15}] $left]
            set gate_left [expr {$island_start + $end}]
        } elseif {$index > 0} {
            set gate_left [expr {$strip_x + $reach}]
        }
        lappend gates [list [expr {$gate_left + $l / 2.0}] $gate]
        set strip_x [expr {$gate_left + $l + $reach}]
        lappend strips [list $strip_x $right]
        incr index
    }
    set island_end [expr {$strip_x + 0.15}]
    islands $diff $island_start $y $island_end $w $stack
    set height [stack_height $w $stack]

    # Gates are contacted below the diffusion. A diode's gate, on an output, is contacted just above its
    # row and joined there to its own drain strip, so that it needs no line below the row.
    set half_pad [expr {max($l / 2.0, 0.15)}]
    set below_gates {}
    foreach gate $gates {
        lassign $gate gx net
        foreach low [island_lows $y $w $stack] {
            rect $fet [expr {$gx - $l / 2.0}] $low [expr {$gx + $l / 2.0}] [expr {$low + $w}]
            if {$low > $y} {
                rect poly [expr {$gx - $l / 2.0}] [expr {$low - 0.21}] [expr {$gx + $l / 2.0}] $low
            }
        }
        set drain {}
        if {$net in {outp outn}} {
            foreach strip $strips {
                lassign $strip sx strip_net
                if {$strip_net eq $net && abs($sx - $gx) < $l / 2.0 + $reach + 0.01} {
                    set drain $sx
                }
            }
        }
        if {$drain ne {}} {
            # the contact leans towards the drain, to keep its Metal1 clear of the source strip
            set pad_y [expr {$y + $height + 0.30}]
            set cx [expr {$gx + ($drain > $gx ? 0.07 : -0.07)}]
            rect poly [expr {$gx - $l / 2.0}] [expr {$y - 0.18}] [expr {$gx + $l / 2.0}] $y
            rect poly [expr {$gx - $l / 2.0}] [expr {$y + $height}] [expr {$gx + $l / 2.0}] $pad_y
            rect poly [expr {min($cx - 0.15, $gx - $l / 2.0)}] [expr {$pad_y - 0.15}] \
                [expr {max($cx + 0.15, $gx + $l / 2.0)}] [expr {$pad_y + 0.15}]
            rect m1 [expr {min($cx, $drain) - 0.08}] [expr {$pad_y - 0.13}] [expr {max($cx, $drain) + 0.08}] \
                [expr {$pad_y + 0.13}]
            rect m1 [expr {$drain - 0.13}] [expr {$y + $height - 0.1}] [expr {$drain + 0.13}] $pad_y
            rect pc [expr {$cx - 0.08}] [expr {$pad_y - 0.08}] [expr {$cx + 0.08}] [expr {$pad_y + 0.08}]
            continue
        }
        set pad_y [expr {$y - [gate_drop $net]}]
        rect poly [expr {$gx - $l / 2.0}] [expr {$y + $height}] [expr {$gx + $l / 2.0}] [expr {$y + $height + 0.18}]
        rect poly [expr {$gx - $l / 2.0}] [expr {$pad_y + 0.15}] [expr {$gx + $l / 2.0}] $y
        lappend below_gates $gate
        rect poly [expr {$gx - $half_pad}] [expr {$pad_y - 0.15}] [expr {$gx + $half_pad}] [expr {$pad_y + 0.15}]
        rect m1 [expr {$gx - 0.08}] [expr {$pad_y - 0.13}] [expr {$gx + 0.08}] [expr {$pad_y + 0.13}]
        rect pc [expr {$gx - 0.08}] [expr {$pad_y - 0.08}] [expr {$gx + 0.08}] [expr {$pad_y + 0.08}]
    }

    # source and drain contacts
    set middle [expr {$y + $w / 2.0}]
    foreach strip $strips {
        set sx [lindex $strip 0]
        if {$w < 0.30} {
            rect $diff [expr {$sx - 0.15}] [expr {$middle - 0.15}] [expr {$sx + 0.15}] [expr {$middle + 0.15}]
            rect m1 [expr {$sx - 0.08}] [expr {$middle - 0.13}] [expr {$sx + 0.08}] [expr {$middle + 0.13}]
            rect $contact [expr {$sx - 0.08}] [expr {$middle - 0.08}] [expr {$sx + 0.08}] [expr {$middle + 0.08}]
        } else {
            rect m1 [expr {$sx - 0.08}] [expr {$y + 0.02}] [expr {$sx + 0.08}] [expr {$y + $height - 0.02}]
            foreach low [island_lows $y $w $stack] {
                rect $contact [expr {$sx - 0.08}] [expr {$low + 0.07}] [expr {$sx + 0.08}] [expr {$low + $w - 0.07}]
            }
        }
    }
    return [list [expr {$island_end - $x}] $strips $below_gates]
}

# Unit fingers stand in columns of up to four islands under one gate, so that a binary segment keeps
# its unit devices and still makes a short row.
proc stack_height {w stack} {
    return [expr {$stack * $w + ($stack - 1) * 0.21}]
}

proc island_lows {y w stack} {
    set lows {}
    for {set i 0} {$i < $stack} {incr i} {
        lappend lows [expr {$y + $i * ($w + 0.21)}]
    }
    return $lows
}

proc islands {diff x1 y x2 w stack} {
    foreach low [island_lows $y $w $stack] {
        rect $diff $x1 $low $x2 [expr {$low + $w}]
    }
}

proc row_stack {names} {
    lassign [row_size $names] type w l
    if {$w < 0.3} {
        return 1
    }
    foreach stack {4 2} {
        if {[stack_height $w $stack] > 4.0} {
            continue
        }
        set fits 1
        foreach name $names {
            if {[dict get [device $name] ng] % $stack} {
                set fits 0
            }
        }
        if {$fits} {
            return $stack
        }
    }
    return 1
}

# fingers of the schematic's devices

set stack 1

proc fingers {name {count -1}} {
    set size [device $name]
    if {$count < 0} {
        set count [columns $name]
    }
    return [lrepeat $count [list [dict get $size gate] [dict get $size drain] [dict get $size source]]]
}

proc row_size {names} {
    set first [device [lindex $names 0]]
    foreach name $names {
        set size [device $name]
        foreach key {model l} {
            if {[dict get $size $key] != [dict get $first $key]} {
                error "devices $names of one row differ in $key"
            }
        }
        if {abs([dict get $size finger] - [dict get $first finger]) > 1e-6} {
            error "devices $names of one row differ in finger width"
        }
    }
    set type [expr {[dict get $first model] eq "sg13_lv_nmos" ? "n" : "p"}]
    # a finger under 0.3 um stays exact, wider ones round to 10 nm
    set w [dict get $first finger]
    if {$w >= 0.3} {
        set w [expr {round($w * 100.0) / 100.0}]
    }
    return [list $type $w [dict get $first l]]
}

proc columns {name} {
    global stack
    return [expr {[dict get [device $name] ng] / $stack}]
}

# common centroid of two sides in units of a few fingers: A B B A A B B A ...
proc abba {a b unit} {
    set sequence {}
    set i 0
    set j 0
    set step 0
    while {$i < [llength $a] || $j < [llength $b]} {
        set take_a [expr {$step % 4 == 0 || $step % 4 == 3}]
        if {($take_a && $i < [llength $a]) || $j >= [llength $b]} {
            lappend sequence {*}[lrange $a $i [expr {$i + $unit - 1}]]
            incr i $unit
        } else {
            lappend sequence {*}[lrange $b $j [expr {$j + $unit - 1}]]
            incr j $unit
        }
        incr step
    }
    return $sequence
}

# half of each device on either side of the middle, odd fingers in the middle
proc mirrored {names} {
    set left {}
    set middle {}
    foreach name $names {
        set count [columns $name]
        lappend left {*}[fingers $name [expr {$count / 2}]]
        if {$count % 2} {
            lappend middle {*}[fingers $name 1]
        }
    }
    return [concat $left $middle [lreverse $left]]
}

proc side {names from to} {
    set result {}
    foreach name $names {
        lappend result [string map [list $from $to] $name]
    }
    return $result
}

# rows of the cell: {devices fingers start}

proc cell_rows {} {
    global stack
    set rows [dict create]
    set plan [dict create]
    dict set plan tail {{tb t4 t3 t2 t1} {mirrored {tb t4 t3 t2 t1}} vss}
    dict set plan tail0 {{t0} {fingers t0} vss}
    dict set plan pair {{m1 m2} {abba [fingers m1] [fingers m2] 1} outp}
    # each kick device stands at its own side of the pair, near its output's column
    dict set plan kickp {{kp} {fingers kp} outp}
    dict set plan kickn {{kn} {fingers kn} outn}

    # loads on vcp of the base and segments 2 to 4, in columns of four units
    dict set plan load0 [list {lbp lp4 lp3 lp2 lbn ln4 ln3 ln2} "load_fingers {lbp lp4 lp3 lp2}" vdd]

    dict for {name row} $plan {
        lassign $row members build start
        set stack [row_stack $members]
        dict set rows $name [list $members [eval $build] $start $stack]
    }

    # Each diode segment stands between its own parking devices, so that its diode-gate net is a short
    # bar whose length follows the segment. A long gate net adds the same capacitance to the output for
    # every segment switched on, which bent the trim's binary steps.
    # the base units between segments 4 and 3, over the output columns
    dict set rows upper_segments [list segments [list [list 4 [segment_rows 4]] [list b [segment_rows b]] \
        [list 3 [segment_rows 3]]]]
    set stack 1
    set loads [list {lp1 lp0 ln1 ln0} [load_fingers {lp1 lp0}] vdd 1]
    dict set rows lower_segments [list segments [list [list 2 [segment_rows 2]] [list 1 [segment_rows 1]] \
        [list 0 [segment_rows 0]] [list {} [list $loads]]]]

    # The n-channel diode switches stand outside the well just below their segment row, in the gaps
    # between groups, each under its own end of the segment's bars. They have no dummies, so that no vss
    # strip sits among them.
    foreach k {4 b 3 2 1 0} {
        dict set rows switch_p$k [list spp$k [fingers spp$k] outp 1 {0 0}]
        dict set rows switch_n$k [list spn$k [fingers spn$k] gn$k 1 {0 0}]
    }
    set stack 1
    return $rows
}

# p parking device, both diodes interleaved, n parking device
proc segment_rows {k} {
    global stack
    set rows {}
    set stack 1
    lappend rows [list sup$k [fingers sup$k] gp$k 1]
    set stack [diode_stack dp$k]
    lappend rows [list "dp$k dn$k" [abba [fingers dp$k] [fingers dn$k] 2] vdd $stack]
    set stack 1
    lappend rows [list sun$k [fingers sun$k] vdd 1]
    return $rows
}

# the tallest column that still leaves each side four columns to interleave two at a time
proc diode_stack {name} {
    set count [dict get [device $name] ng]
    foreach stack {4 2} {
        if {$count % $stack == 0 && $count / $stack >= 4} {
            return $stack
        }
    }
    return 1
}

# Groups of a segment row stand this far apart: the gap holds the n switch of the group on its left and
# the p switch of the group on its right, each under the end of its bar.
set group_gap 2.6
set vertical_reach 0.45
# switch tops below the segment row, under both bars
set switch_top 1.2
set segment_rows_y [dict create]

# draws the groups of a segment row side by side and joins each diode-gate net on its bar; returns
# {width strips gates height} without the diode-gate nets
proc draw_segments {groups x0 y name} {
    global group_gap vertical_reach dry
    set x $x0
    set strips {}
    set gates {}
    set height 1.6
    set bar_strips [dict create]
    set bar_gates [dict create]
    set spans [dict create]
    # parking devices have a dummy only at the ends of the whole row
    set first_group [lindex $groups 0 0]
    set last_group [lindex $groups end 0]
    foreach group $groups {
        lassign $group k rows
        set left $x
        set last [expr {[llength $rows] - 1}]
        foreach row $rows index [lsearch -all $rows *] {
            lassign $row members row_fingers start row_stack
            lassign [row_size $members] type w l
            set ends {1 1}
            if {[llength $members] == 1} {
                set ends [list [expr {$index == 0 && $k eq $first_group}] [expr {$index == $last && $k eq $last_group}]]
            }
            lassign [draw_row $type $w $l $x $y $row_fingers $start $row_stack $ends] width row_strips row_gates
            set height [expr {max($height, [stack_height $w $row_stack])}]
            foreach strip $row_strips {
                lassign $strip sx net
                if {[regexp {^g[pn][\db]$} $net]} {
                    dict lappend bar_strips $net [list $sx $w]
                } else {
                    lappend strips [list $sx $net $w]
                }
            }
            foreach gate $row_gates {
                lassign $gate gx net
                if {[regexp {^g[pn][\db]$} $net]} {
                    dict lappend bar_gates $net $gx
                } else {
                    lappend gates $gate
                }
            }
            set x [expr {$x + $width + 0.3}]
        }
        if {$k ne {}} {
            dict set spans gp$k [expr {$left - $vertical_reach}]
            dict set spans gn$k [expr {$x - 0.3 + $vertical_reach}]
        }
        set x [expr {$x - 0.3 + $group_gap}]
    }
    set x [expr {$x - $group_gap + 0.3}]

    # diode-gate bars, each reaching out to its switch
    set bars [dict create]
    dict for {net xs} $bar_gates {
        set bar_y [expr {$y - [gate_drop $net]}]
        foreach strip [dict get $bar_strips $net] {
            lassign $strip sx w
            lappend xs $sx
            rect m1 [expr {$sx - 0.08}] $bar_y [expr {$sx + 0.08}] [expr {$y + $w / 2.0}]
        }
        set vx [dict get $spans $net]
        lappend xs $vx
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.08}] [expr {$bar_y - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.08}] [expr {$bar_y + 0.13}]
        dict set bars $net $bar_y
    }

    # diode switches, top-aligned below the bars; each gate drops to the row's gate lines, the
    # diode-gate strip climbs to its bar and the output strip drops to a Metal2 line above the gate pads
    global segment_drop gate_pad_drop segment_rows_y switch_top
    if {!$dry} {
        dict set segment_rows_y $name $y
    }
    set saved_drop $gate_pad_drop
    # the two output lines stand 1 um apart, as the output lines do everywhere in the cell
    set lines [dict create outp [expr {$y - $segment_drop + 1.5}] outn [expr {$y - $segment_drop + 0.5}]]
    set reach_out [dict create]
    foreach group $groups {
        set k [lindex $group 0]
        if {$k eq {}} {
            continue
        }
        foreach side {p n} {
            set row [dict get [cell_rows] switch_$side$k]
            lassign $row members row_fingers start
            lassign [row_size $members] type w l
            set pitch [expr {2 * [contact_reach $w] + $l}]
            set vx [dict get $spans g$side$k]
            set row_x [expr {$side eq "p" ? $vx - 0.15 - $pitch : $vx - 0.15}]
            set row_y [expr {$y - $switch_top - $w}]
            set gate_pad_drop [expr {$row_y - $y + $segment_drop}]
            lassign [draw_row $type $w $l $row_x $row_y $row_fingers $start 1 {0 0}] - row_strips row_gates
            lappend gates {*}$row_gates
            foreach strip $row_strips {
                lassign $strip sx net
                if {$net eq "g$side$k"} {
                    set bar_y [dict get $bars $net]
                    rect m1 [expr {$sx - 0.08}] [expr {$row_y + 0.02}] [expr {$sx + 0.08}] [expr {$bar_y + 0.13}]
                } else {
                    set line_y [dict get $lines $net]
                    rect m1 [expr {$sx - 0.08}] [expr {$line_y - 0.15}] [expr {$sx + 0.08}] [expr {$row_y + $w - 0.02}]
                    via1_at $sx $line_y
                    dict lappend reach_out $net $sx
                }
            }
        }
    }
    set gate_pad_drop $saved_drop
    if {!$dry} {
        dict for {net xs} $reach_out {
            add_track $net [dict get $lines $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        }
    }

    set result {}
    foreach strip $strips {
        lappend result [lrange $strip 0 1]
    }
    return [list [expr {$x - 0.3 - $x0}] $result $gates $height]
}

# the gate pads of a segment row drop below its tallest switch and the two output lines under it
proc switch_drop {band} {
    global switch_top
    set tallest 0
    foreach group [lindex [dict get [cell_rows] $band] 1] {
        set k [lindex $group 0]
        if {$k ne {}} {
            set tallest [expr {max($tallest, [dict get [device spp$k] w])}]
        }
    }
    return [expr {$switch_top + $tallest + 1.95}]
}

# {width strips gates height} of one row of the cell, drawn at (x, y)
proc draw_named_row {name x y} {
    set row [dict get [cell_rows] $name]
    if {[lindex $row 0] eq "segments"} {
        return [draw_segments [lindex $row 1] $x $y $name]
    }
    lassign $row members row_fingers start row_stack ends
    if {$ends eq {}} {
        set ends {1 1}
    }
    lassign [row_size $members] type w l
    return [concat [draw_row $type $w $l $x $y $row_fingers $start $row_stack $ends] [stack_height $w $row_stack]]
}

proc plan_named_row {name} {
    global dry
    set dry 1
    set plan [draw_named_row $name 0 0]
    set dry 0
    return $plan
}

# both sides of a load row, interleaved two columns at a time
proc load_fingers {group} {
    set a {}
    set b {}
    foreach name $group {
        lappend a {*}[fingers $name]
        lappend b {*}[fingers [side $name p n]]
    }
    return [abba $a $b 2]
}

# bands: rows side by side, gate tracks below them and diffusion tracks above, all in Metal2

set tracks {}
set full_nets {}
set edge_nets {}
set cell_width 0

proc add_track {net y x1 x2 {kind track}} {
    global tracks
    lappend tracks [list $net $y $x1 $x2 $kind]
}

proc unique {items} {
    set seen {}
    foreach item $items {
        if {[lsearch -exact $seen $item] < 0} {
            lappend seen $item
        }
    }
    return $seen
}

# lines over a row are spread to its edges, to keep the outputs apart
proc over_y {y height slot count} {
    if {$count == 1} {
        return [expr {$y + $height / 2.0}]
    }
    return [expr {$y + 0.15 + $slot * ($height - 0.3) / ($count - 1)}]
}

# the pair's dummy gates take the track between inp and inn
proc shielded {nets} {
    set inputs [lsearch -all -inline -regexp $nets {^in[pn]$}]
    if {[llength $inputs] == 2 && "vss" in $nets} {
        set rest [lsearch -all -inline -not -regexp $nets {^(inp|inn|vss)$}]
        return [concat [lindex $inputs 0] vss [lindex $inputs 1] $rest]
    }
    return $nets
}

proc line_kind {over_kind net} {
    return [expr {$over_kind eq "m3" && $net eq "outp" ? "m3" : "track"}]
}

# draws the band from y0 upwards and returns its top
proc draw_band {y0 names centre {rail_up 0}} {
    global pitch_track gate_pad_drop
    set rows [cell_rows]
    set plans {}
    set row_nets {}
    set total 0
    set tallest 0
    set below {}
    set above {}
    set rail_strips 0
    set contact_low 1.0
    set segments 0
    foreach name $names {
        set row [dict get $rows $name]
        if {[lindex $row 0] eq "segments"} {
            set type p
            incr segments
        } else {
            lassign [row_size [lindex $row 0]] type w
            set contact_low [expr {min($contact_low, $w < 0.30 ? $w / 2.0 - 0.13 : 0.02)}]
        }
        lassign [plan_named_row $name] width strips gates height
        lappend plans [list $name $width $height]
        set total [expr {$total + $width}]
        set tallest [expr {max($tallest, $height)}]
        foreach gate $gates {
            lappend below [lindex $gate 1]
        }
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]
        set nets {}
        foreach strip $strips {
            incr rail_strips [expr {[lindex $strip 1] eq $rail}]
            lappend nets [lindex $strip 1]
        }
        lappend row_nets [unique $nets]
    }
    set total [expr {$total + 2.0 * ([llength $names] - 1)}]

    # Rows with many rail strips join them with a Metal1 bus between the diffusion and the gate
    # contacts. Rail stripes upwards would run beside every output stripe. A segment row has its
    # diode-gate bars there instead.
    set bus {}
    set saved_drop $gate_pad_drop
    if {$segments} {
        global segment_drop
        set gate_pad_drop $segment_drop
    } elseif {$rail_strips >= 6} {
        set bus $rail
        set bus_top [expr {$contact_low - 0.2}]
        set bus_middle [expr {$bus_top - 0.15}]
        set gate_pad_drop [expr {-($bus_middle - 0.15) + 0.18 + 0.13}]
    }

    # The tallest row of a band, if 0.9 um or more, carries the Metal2 lines of its diffusion nets over
    # itself, so that no Metal1 climbs to a track above.
    set over_row -1
    set over {}
    set highest 0
    foreach plan $plans index [lsearch -all $plans *] {
        set height [lindex $plan 2]
        if {$height > $highest} {
            set highest $height
            set over_row $index
        }
    }
    # A p-channel row carries outp over itself in Metal3 and outn in Metal2, so that the two lines
    # couple less than on one layer. A segment row carries only its outputs there and sends its vdd
    # strips to a line above, because a vdd line between the outputs of these long rows held most of
    # their capacitance.
    set over_kind track
    if {$highest >= 0.9} {
        set over [quiet_first [lsearch -all -inline -not -exact [lindex $row_nets $over_row] $bus]]
        # a third net over the row (the pair's tail) goes between the outputs as a shield
        if {[llength $over] > 2 && [lrange $over 0 1] in {{outp outn} {outn outp}}} {
            set over [concat [lindex $over 0] [lrange $over 2 end] [lindex $over 1]]
        }
        if {$segments} {
            set over [lsearch -all -inline -regexp $over {^out[pn]$}]
        }
        if {$type eq "p"} {
            set over_kind m3
        }
        if {[llength $over] * 0.5 > $highest} {
            set over {}
        }
    }

    set below [shielded [quiet_first [unique $below]]]
    set below_offsets [offsets $below]
    set margin [expr {[spacing [lindex $below end] {}] - 0.26}]
    set planned [expr {$margin + [lindex $below_offsets end]}]
    set y [expr {$y0 + $planned + 0.6 + $gate_pad_drop}]
    set x [expr {$centre - $total / 2.0}]
    set drawn {}
    foreach plan $plans index [lsearch -all $plans *] {
        lassign $plan name width height
        lassign [draw_named_row $name $x $y] - strips gates
        if {$index == $over_row && $over ne {}} {
            set count [llength $over]
            set reach [dict create]
            foreach strip $strips {
                lassign $strip sx net
                set slot [lsearch -exact $over $net]
                if {$slot >= 0} {
                    # strips of a segment row are only as tall as their own device, and each must
                    # still hold the least Metal1 area with its via
                    set line_y [over_y $y $height $slot $count]
                    rect m1 [expr {$sx - 0.08}] [expr {$y + 0.07}] [expr {$sx + 0.08}] [expr {max($line_y, $y + 0.6)}]
                    if {[line_kind $over_kind $net] eq "m3"} {
                        via13_at $sx $line_y
                    } else {
                        via1_at $sx $line_y
                    }
                    dict lappend reach $net $sx
                }
            }
            foreach net $over slot [lsearch -all $over *] {
                set xs [dict get $reach $net]
                add_track $net [over_y $y $height $slot $count] \
                    [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] \
                    [line_kind $over_kind $net]
            }
            set strips [lsearch -all -inline -not -regexp $strips "^\\S+ ([join $over |])\$"]
        }
        lappend drawn [list $height $strips $gates]
        foreach strip $strips {
            if {[lindex $strip 1] ne $bus} {
                lappend above [lindex $strip 1]
            }
        }
        set x [expr {$x + $width + 2.0}]
    }
    set above [unique $above]
    # Under the top strap, the rail strips climb into it and leave the outputs no rail line beside them.
    set rail_strips {}
    if {$rail_up} {
        set rail_strips [lsearch -all -inline -exact $above $rail]
        set above [lsearch -all -inline -not -exact $above $rail]
    }
    # the bus net keeps a line between the two outputs as a shield
    set shield [expr {$bus ne {} && [lsearch -exact $above outp] >= 0 && [lsearch -exact $above outn] >= 0}]
    if {$shield} {
        lappend above $bus
    }
    # the outputs take the nearest tracks, so that their Metal1 stays short
    global output_order
    set above [quiet_first $above]
    set output_order [lreverse $output_order]
    set below [shielded [quiet_first $below]]
    set below_offsets [offsets $below]
    set margin [expr {[spacing [lindex $below end] {}] - 0.26}]
    if {abs($margin + [lindex $below_offsets end] - $planned) > 1e-6} {
        error "band $names: gate tracks moved"
    }

    # gate tracks, nearest first
    set track_y [dict create]
    foreach net $below offset $below_offsets {
        dict set track_y $net [expr {$y - $gate_pad_drop - 0.6 - $offset}]
    }
    set reach [dict create]
    foreach row $drawn {
        lassign $row w strips gates
        foreach gate $gates {
            lassign $gate gx net
            set ty [dict get $track_y $net]
            rect m1 [expr {$gx - 0.08}] [expr {$ty - 0.15}] [expr {$gx + 0.08}] [expr {$y - $gate_pad_drop}]
            via1_at $gx $ty
            dict lappend reach $net $gx
        }
    }
    foreach net $below {
        set xs [dict get $reach $net]
        add_track $net [dict get $track_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] gate
    }

    # diffusion tracks
    set top [expr {$y + $tallest + 0.3}]
    set track_y [dict create]
    foreach net $above offset [offsets $above] {
        set top [expr {$y + $tallest + 0.7 + $offset}]
        dict set track_y $net $top
    }
    set band_top [expr {$top + [spacing [lindex $above end] {}] - 0.26}]
    set reach [dict create]
    set bus_xs {}
    foreach row $drawn {
        lassign $row w strips gates
        # a segment row's strips are only as tall as their own device
        set low [expr {$segments ? $y + 0.07 : $y + $w / 2.0}]
        foreach strip $strips {
            lassign $strip sx net
            if {$net eq $bus} {
                rect m1 [expr {$sx - 0.08}] [expr {$y + $bus_middle}] [expr {$sx + 0.08}] $low
                lappend bus_xs $sx
                continue
            }
            if {$net in $rail_strips} {
                rect m1 [expr {$sx - 0.08}] $low [expr {$sx + 0.08}] [expr {$band_top + 0.9}]
                continue
            }
            set ty [dict get $track_y $net]
            rect m1 [expr {$sx - 0.08}] $low [expr {$sx + 0.08}] [expr {$ty + 0.15}]
            via1_at $sx $ty
            dict lappend reach $net $sx
        }
    }
    if {$shield} {
        dict set reach $bus [concat [dict get $reach outp] [dict get $reach outn]]
    }
    foreach net $above {
        set xs [dict get $reach $net]
        add_track $net [dict get $track_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    if {$bus ne {}} {
        set x1 [expr {[tcl::mathfunc::min {*}$bus_xs] - 0.08}]
        set x2 [expr {[tcl::mathfunc::max {*}$bus_xs] + 0.08}]
        rect m1 $x1 [expr {$y + $bus_middle - 0.15}] $x2 [expr {$y + $bus_middle + 0.15}]
        add_track $bus [expr {$y + $bus_middle}] $x1 $x2 bus
    }
    set gate_pad_drop $saved_drop
    return $band_top
}

# tap strip with a supply strap in Metal1 and Metal2 over it
proc strap {net y width tap} {
    set middle [expr {$y + 0.6}]
    if {$tap eq "p"} {
        rect psd 0.3 [expr {$middle - 0.3}] [expr {$width - 0.3}] [expr {$middle + 0.3}]
        rect m1 0 $y $width [expr {$y + 1.2}]
        rect psc 0.4 [expr {$middle - 0.08}] [expr {$width - 0.4}] [expr {$middle + 0.08}]
    } else {
        rect nsd 0.3 [expr {$middle - 0.3}] [expr {$width - 0.3}] [expr {$middle + 0.3}]
        rect m1 0 $y $width [expr {$y + 1.2}]
        rect nsc 0.4 [expr {$middle - 0.08}] [expr {$width - 0.4}] [expr {$middle + 0.08}]
    }
    rect m2 0 $y $width [expr {$y + 1.2}]
    rect via1 0.3 [expr {$y + 0.3}] [expr {$width - 0.3}] [expr {$y + 0.9}]
    add_track $net $middle -1 -1
}

# columns join the tracks of one net, and the left half mirrors the right
set column_order {kickp inp outp vss on0 on2 on4 vdd tail vcp vdd on1 on3 vss outn inn kickn}

# The output and vdd columns are drawn in Metal4, so that the outputs cross the Metal2 lines with less
# capacitance than in Metal3, and the p-channel rows can carry outp in Metal3.
set upper_columns {outp outn vdd vss}

proc column_layer {net} {
    global upper_columns
    return [expr {[lsearch -exact $upper_columns $net] >= 0 ? "m4" : "m3"}]
}

# nets that ring_core reaches from its Metal5 rows
set ring_nets {inp inn outp outn kickp kickn vss vdd vcp}
# Metal5 rows of the core, each with its distance from the row below. Links whose spans do not overlap
# share a row. The rows stand over the pair, where the output columns start, so that the input columns
# stay short. Ring rows that carry opposite phases over a cell width stand 2 um apart or have a quiet row
# between them.
set slot_rows {{n4} 0.4 {p1 p2 p3} 2.0 {replica_inp replica_inn} 1.0 {n1 n3} 1.0 {n2} 1.0 {p4} 2.0
    {kickp kickn} 1.0 {rlow} 1.0}

proc slot_y {name} {
    global slot_rows ring_band
    set y [lindex $ring_band 0]
    foreach {row gap} $slot_rows {
        set y [expr {$y + $gap}]
        if {[lsearch -exact $row $name] >= 0} {
            return $y
        }
    }
    error "no Metal5 row for $name"
}

# control tracks run the whole cell width so that abutted cells join; the tail
# tracks stop short of the edge, because the replica's tails are other nets
set full {vcp vcp0 vcp1 vcp2 vcp3 vcp4 on0 on1 on2 on3 on4}
set tails {tailb tail0 tail1 tail2 tail3 tail4}

proc draw_cell {} {
    global tracks column_order ring_nets full tails cell_width cell_height columns
    global ring_band
    set tracks {}

    # widest band sets the width
    set widest 0
    foreach band {{tail tail0} {kickp pair kickn} load0 upper_segments lower_segments} {
        set total [expr {2.0 * ([llength $band] - 1)}]
        foreach name $band {
            set total [expr {$total + [lindex [plan_named_row $name] 0]}]
        }
        set widest [expr {max($widest, $total)}]
    }
    set width [expr {[snap [expr {$widest + 3.0}]]}]
    set width [expr {ceil($width / 0.2) * 0.2}]
    set centre [expr {$width / 2.0}]

    # n-channel half
    strap vss 0 $width p
    set y [draw_band 1.5 {tail tail0} $centre]
    set y [draw_band [expr {$y + 0.3}] {kickp pair kickn} $centre]
    strap vss [expr {$y + 0.5}] $width p
    set nwell_low [expr {$y + 2.6}]
    strap vdd [expr {$nwell_low + 0.6}] $width n

    # p-channel half in three wells. Each segment row has its diode switches below it outside the well,
    # with a substrate tie under its gate lines.
    global segment_drop segment_rows_y
    set y [draw_band [expr {$nwell_low + 2.3}] load0 $centre]
    strap vdd [expr {$y + 0.3}] $width n
    set wells [list $nwell_low [expr {$y + 1.8}]]
    strap vss [expr {$y + 2.5}] $width p
    set segment_drop [switch_drop upper_segments]
    set y [draw_band [expr {$y + 3.9}] upper_segments $centre]
    lappend wells [expr {[dict get $segment_rows_y upper_segments] - 0.42}]
    strap vdd [expr {$y + 0.3}] $width n
    lappend wells [expr {$y + 1.8}]
    strap vss [expr {$y + 2.5}] $width p
    set segment_drop [switch_drop lower_segments]
    set y [draw_band [expr {$y + 3.9}] lower_segments $centre 1]
    lappend wells [expr {[dict get $segment_rows_y lower_segments] - 0.42}]
    strap vdd [expr {$y + 0.6}] $width n
    set height [snap [expr {$y + 2.4}]]
    lappend wells $height
    foreach {low high} $wells {
        rect nwell 0 $low $width $high
    }

    # columns
    # the Metal5 rows start where the output columns do
    set ring_low 1e9
    foreach track $tracks {
        lassign $track net ty
        if {$net in {outp outn}} {
            set ring_low [expr {min($ring_low, $ty)}]
        }
    }
    set ring_band [list $ring_low $ring_low]
    lset ring_band 1 [expr {[slot_y rlow] + 0.4}]
    set column_offsets [offsets $column_order]
    set first [expr {$centre - [lindex $column_offsets end] / 2.0}]
    set columns [dict create]
    foreach net $column_order offset $column_offsets {
        dict lappend columns $net [expr {$first + $offset}]
    }
    set drawn {}
    foreach track $tracks {
        lassign $track net ty x1 x2 kind
        if {$kind eq "bus"} {
            foreach cx [dict get $columns $net] {
                if {$cx > $x1 - 3.0 && $cx < $x2 + 3.0} {
                    via1_at $cx $ty
                    if {[column_layer $net] eq "m4"} {
                        via24_at $cx $ty [lean $cx $centre]
                    } else {
                        via2_at $cx $ty
                    }
                    rect m2 [expr {$cx - 0.3}] [expr {$ty - 0.13}] [expr {$cx + 0.3}] [expr {$ty + 0.13}]
                    set x1 [expr {min($x1, $cx - 0.13)}]
                    set x2 [expr {max($x2, $cx + 0.13)}]
                }
            }
            rect m1 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
            lappend drawn [list $net $ty $x1 $x2 $kind]
            continue
        }
        if {[dict exists $columns $net]} {
            foreach cx [dict get $columns $net] {
                if {[column_layer $net] eq "m3"} {
                    via2_at $cx $ty
                } elseif {$kind eq "gate"} {
                    # a gate line's pad stands along the column, clear of the control columns beside it
                    via24_at $cx $ty y
                } elseif {$kind ne "m3"} {
                    via24_at $cx $ty [lean $cx $centre]
                } else {
                    via3_on_line $cx $ty
                }
                if {$x1 >= 0} {
                    set x1 [expr {min($x1, $cx)}]
                    set x2 [expr {max($x2, $cx)}]
                }
            }
        }
        if {[lsearch -exact $full $net] >= 0} {
            set x1 0
            set x2 $width
        } elseif {[lsearch -exact $tails $net] >= 0} {
            set x1 0.15
            set x2 [expr {$width - 0.15}]
        } elseif {$x1 >= 0} {
            set x1 [expr {$x1 - 0.2}]
            set x2 [expr {$x2 + 0.2}]
        }
        if {$x1 >= 0} {
            rect [expr {$kind eq "m3" ? "m3" : "m2"}] $x1 [expr {$ty - 0.13}] $x2 [expr {$ty + 0.13}]
        }
        lappend drawn [list $net $ty $x1 $x2 $kind]
    }
    set tracks $drawn
    foreach net [dict keys $columns] {
        set ys {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net} {
                lappend ys [lindex $track 1]
            }
        }
        if {[llength $ys] == 0} {
            error "no track for the column of $net"
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $low + 0.6)}]
        if {[lsearch -exact $ring_nets $net] >= 0} {
            set low [expr {min($low, [lindex $ring_band 0])}]
            set high [expr {max($high, [lindex $ring_band 1])}]
        }
        set layer [column_layer $net]
        foreach cx [dict get $columns $net] {
            rect $layer [expr {$cx - 0.13}] $low [expr {$cx + 0.13}] $high
        }
    }

    # ports
    set ports {inp inn outp outn vdd vss vcp vcp0 vcp1 vcp2 vcp3 vcp4 tailb tail0 tail1 tail2 tail3 tail4
        on0 on1 on2 on3 on4 kickp kickn}
    foreach net $ports {
        set found 0
        foreach track $tracks {
            lassign $track name ty x1 x2
            if {$name eq $net} {
                set lx [expr {$x1 < 0 ? 0.15 : $x1 + 0.03}]
                port_label $net m2 $lx $ty
                set found 1
                break
            }
        }
        if {!$found} {
            error "port $net has no track"
        }
    }
    set cell_width $width
    set cell_height $height
}

# delay cell

cellname rename (UNNAMED) delay_cell
load delay_cell
draw_cell
gds write $out/delay_cell.gds
puts "delay_cell: $cell_width x $cell_height um"

# ring core: the replica and four stages abutted in one row

proc column_near {net x} {
    global columns
    set best {}
    foreach cx [dict get $columns $net] {
        if {$best eq {} || abs($cx - $x) < abs($best - $x)} {
            set best $cx
        }
    }
    return $best
}

proc track_of {net} {
    global tracks
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {
            return [lindex $track 1]
        }
    }
    error "no track of $net"
}

# a link lands on a Metal4 column, or on a Metal3 column through a Metal4 pad
proc land {x y} {
    global cell_width columns upper_columns
    set inside [expr {fmod($x, $cell_width)}]
    foreach net $upper_columns {
        foreach cx [dict get $columns $net] {
            if {abs($cx - $inside) < 1e-6} {
                via4_at $x $y
                return
            }
        }
    }
    rect m3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pad m4 $x $y y
    via4_at $x $y
}

proc link {slot x1 x2 {name ""}} {
    set y [slot_y $slot]
    land $x1 $y
    if {$x2 ne ""} {
        land $x2 $y
    } else {
        set x2 $x1
    }
    set left [expr {min($x1, $x2) - 0.4}]
    rect m5 $left [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.4}] [expr {$y + 0.13}]
    if {$name ne ""} {
        port_label $name m5 [expr {$left + 0.1}] $y
    }
}

proc top_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    port_label $name $layer $x $y
}

proc draw_core {} {
    global cell_width cell_height columns tails full
    set width $cell_width
    set origins {}
    for {set i 0} {$i < 5} {incr i} {
        set ox [expr {$i * $width}]
        lappend origins $ox
        box values $ox 0 $ox 0
        getcell delay_cell
    }
    lassign $origins replica stage1 stage2 stage3 stage4

    # the stages share their tail lines; the replica has its own
    foreach edge [list $stage2 $stage3 $stage4] {
        foreach net $tails {
            set ty [track_of $net]
            rect m2 [expr {$edge - 0.3}] [expr {$ty - 0.13}] [expr {$edge + 0.3}] [expr {$ty + 0.13}]
        }
    }

    # start-up kick on stage 1 only
    foreach ox $origins {
        set kickp [expr {$ox + [column_near kickp 0]}]
        set kickn [expr {$ox + [column_near kickn 0]}]
        if {$ox == $stage1} {
            link kickp $kickp "" en_off
        } else {
            link kickp $kickp [expr {$ox + [column_near vss [expr {$kickp - $ox}]]}]
        }
        link kickn $kickn [expr {$ox + [column_near vss [expr {$kickn - $ox}]]}]
    }

    # replica: inputs at vdd and vcp
    set inp [column_near inp 0]
    set inn [column_near inn 0]
    link replica_inp [expr {$replica + $inp}] [expr {$replica + [column_near vdd $inp]}]
    link replica_inn [expr {$replica + $inn}] [expr {$replica + [column_near vcp $inn]}]
    link rlow [expr {$replica + [column_near outp 0]}] "" rlow
    link rlow [expr {$replica + [column_near outn 0]}] "" rhigh

    # ring, stage 4 crossed into stage 1
    set outp [column_near outp 0]
    set outn [column_near outn 0]
    set chain [list $stage1 $stage2 $stage3 $stage4]
    for {set k 1} {$k <= 4} {incr k} {
        set from [lindex $chain [expr {$k - 1}]]
        if {$k < 4} {
            set to [lindex $chain $k]
            link p$k [expr {$from + $outp}] [expr {$to + $inp}] p$k
            link n$k [expr {$from + $outn}] [expr {$to + $inn}] n$k
        } else {
            link p4 [expr {$from + $outp}] [expr {$stage1 + $inn}] p4
            link n4 [expr {$from + $outn}] [expr {$stage1 + $inp}] n4
        }
    }

    # ports on the tracks of the replica and of stage 1
    foreach net $full {
        top_label $net m2 0.6 [track_of $net]
    }
    top_label vbn m2 [expr {$replica + 0.6}] [track_of tailb]
    top_label tailb m2 [expr {$stage1 + 0.6}] [track_of tailb]
    for {set k 0} {$k < 5} {incr k} {
        top_label rtail$k m2 [expr {$replica + 0.6}] [track_of tail$k]
        top_label ttail$k m2 [expr {$stage1 + 0.6}] [track_of tail$k]
    }
    top_label vss m2 0.15 0.6
    top_label vdd m2 0.15 [expr {$cell_height - 1.2}]
}

load ring_core
draw_core
gds write $out/ring_core.gds
puts "ring_core: [expr {5 * $cell_width}] x $cell_height um"
quit -noprompt
