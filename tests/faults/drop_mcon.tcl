# deliberate test bug: deletes one mcon of a double mcon, so the contact report must fail
# GIRD_CELL=CELL GIRD_LABEL=PORT magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/faults/drop_mcon.tcl

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "drop_mcon.tcl: $message"
    exit 1
}

proc read_text {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# contacts come back once for each of their planes
proc selected_rects {} {
    feedback clear
    select feedback
    set rects {}
    for {set index 1} {$index <= [feedback count]} {incr index} {
        feedback find $index
        set rect [box values]
        if {[lsearch -exact $rects $rect] < 0} {
            lappend rects $rect
        }
    }
    feedback clear
    return $rects
}

proc cuts_in {bounds} {
    box values {*}$bounds
    select clear
    select area viali
    set cuts [selected_rects]
    select clear
    return $cuts
}

# a shared corner alone does not connect
proc share_edge {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set across [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
    set along [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 < $by2 && $by1 < $ay2}]
    return [expr {$across || $along}]
}

proc drop_mcon {cell label mag} {
    load $mag
    if {[cellname list self] ne $cell} {
        fail "$mag holds [cellname list self], not $cell"
    }
    units internal
    snap internal

    # label
    box values 0 0 0 0
    select top cell
    box values {*}[select bbox]
    select clear
    select area labels
    set layers {}
    foreach entry [lindex [what -list] 1] {
        lassign $entry name layer
        if {$name eq $label} {
            lappend layers $layer
        }
    }
    select clear
    if {$layers eq {}} {
        fail "$cell has no label $label"
    }
    if {[lsearch -exact $layers metal1] < 0} {
        fail "label $label of $cell is on [join $layers {, }], not metal1"
    }
    box values 0 0 0 0
    findlabel $label
    lassign [box values] label_x label_y

    # metal1 under the label
    box values $label_x $label_y $label_x $label_y
    select region metal1
    set metal [selected_rects]
    if {$metal eq {}} {
        fail "no metal1 at the corner ($label_x, $label_y) of label $label"
    }
    set bounds [select bbox]
    select clear

    # cuts that share an edge with the label's metal1
    set before [cuts_in $bounds]
    set cuts {}
    foreach cut $before {
        foreach rect $metal {
            if {[share_edge $cut $rect]} {
                lappend cuts $cut
                break
            }
        }
    }
    if {[llength $cuts] < 2} {
        fail "label $label of $cell holds [llength $cuts] mcon, at least 2 are needed"
    }

    # leftmost, the lowest on a tie
    set target [lindex [lsort -integer -index 0 [lsort -integer -index 1 $cuts]] 0]

    # li1 and met1 go back where the cut stood, so the wiring and the net stay whole
    box values {*}$target
    erase viali
    paint locali
    paint metal1

    set after [cuts_in $bounds]
    if {[llength $after] != [llength $before] - 1 || [lsearch -exact $after $target] >= 0} {
        fail "erasing the mcon at $target left [llength $after] of [llength $before] cuts"
    }
    return [list $target [llength $cuts]]
}

set cell [setting GIRD_CELL ""]
set label [setting GIRD_LABEL ""]
if {$cell eq "" || $label eq ""} {
    fail "GIRD_CELL and GIRD_LABEL must both be set"
}
set mag_dir [setting GIRD_MAG_DIR build/mag]

# magic makes an empty cell from a missing file, so check first
set mag $mag_dir/$cell.mag
if {![file readable $mag]} {
    fail "cannot read $mag"
}
set original [read_text $mag]

# magic can exit 0 after a script error, so every error is caught and reported
if {[catch {drop_mcon $cell $label $mag} result]} {
    fail $result
}
lassign $result target count

# save in place
if {[catch {save} message]} {
    fail "cannot save $mag: $message"
}
if {[read_text $mag] eq $original} {
    fail "$mag was not rewritten"
}
puts "drop_mcon.tcl: $cell $label: erased the mcon at ($target) internal units, [expr {$count - 1}] of $count left"

quit -noprompt
