# flat .mag of each cell read back from its GDS: GIRD_CELLS=CELLS GIRD_LAYOUTS=GDS magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/magic/readback.tcl
# GIRD_CELLS and GIRD_LAYOUTS hold one entry a line, in the same order; GIRD_OUT_DIR defaults to build/check/gds

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "readback.tcl: $message"
    exit 1
}

proc entries {name} {
    set found {}
    foreach line [split [setting $name ""] "\n"] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend found $line
        }
    }
    return $found
}

set cells [entries GIRD_CELLS]
set layouts [entries GIRD_LAYOUTS]
if {$cells eq {}} {
    fail "GIRD_CELLS is not set"
}
if {[llength $cells] != [llength $layouts]} {
    fail "GIRD_CELLS names [llength $cells] cells but GIRD_LAYOUTS [llength $layouts] layouts"
}
set out_dir [setting GIRD_OUT_DIR build/check/gds]

# stale views go first, so a cell that fails leaves no .mag behind
file mkdir $out_dir
foreach cell $cells {
    file delete -force $out_dir/$cell.mag
}

# the cell must be new after its own read, because load makes an empty cell of a name never read
# and a later GDS only redefines a name read before
set problems {}
set source [dict create]
foreach cell $cells layout $layouts {
    if {![file readable $layout]} {
        lappend problems "cannot read $layout"
        continue
    }
    set before [cellname list allcells]
    if {[catch {gds read $layout} message]} {
        lappend problems "$layout: gds read failed: $message"
        continue
    }
    set added {}
    foreach name [cellname list allcells] {
        if {[lsearch -exact $before $name] < 0} {
            lappend added $name
            dict set source $name $layout
        }
    }

    if {[lsearch -exact $added $cell] < 0} {
        if {[dict exists $source $cell]} {
            lappend problems "$layout: cell $cell was read already, from [dict get $source $cell]"
        } elseif {$added eq {}} {
            lappend problems "$layout defines no cell"
        } else {
            lappend problems "$layout defines no cell $cell, only [join $added {, }]"
        }
        continue
    }
    set parents [cellname list parents $cell]
    if {$parents ne {}} {
        lappend problems "$layout: $cell is a subcell of [join $parents {, }], not a top cell"
        continue
    }

    # subcells stay as uses, which the reports refuse
    load $cell
    if {[cellname list self] ne $cell} {
        lappend problems "$layout: loading $cell gave [cellname list self]"
        continue
    }
    property GENERATOR "scripts/magic/readback.tcl from $layout"
    cellname filepath $cell [file normalize $out_dir]
    if {[catch {save} message]} {
        lappend problems "cannot save $out_dir/$cell.mag: $message"
        continue
    }
    if {![file exists $out_dir/$cell.mag]} {
        lappend problems "magic wrote no $out_dir/$cell.mag"
    }
}

if {$problems ne {}} {
    foreach problem $problems {
        puts stderr "readback.tcl: $problem"
    }
    exit 1
}
puts "readback.tcl: [llength $cells] cells read back into $out_dir"

quit -noprompt
