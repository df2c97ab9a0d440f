# GDS and LEF of one built cell: GIRD_CELL=CELL magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/magic/views.tcl

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "views.tcl: $message"
    exit 1
}

if {![info exists ::env(GIRD_CELL)] || $::env(GIRD_CELL) eq ""} {
    fail "GIRD_CELL is not set"
}
set cell $::env(GIRD_CELL)
set mag_dir [setting GIRD_MAG_DIR build/mag]
set gds_dir [setting GIRD_GDS_DIR build/gds]
set lef_dir [setting GIRD_LEF_DIR build/lef]

# magic makes an empty cell from a missing file, so check first
set mag $mag_dir/$cell.mag
if {![file readable $mag]} {
    fail "cannot read $mag"
}
file mkdir $gds_dir $lef_dir
file delete -force $gds_dir/$cell.gds $lef_dir/$cell.lef

load $mag
if {[cellname list self] ne $cell} {
    fail "$mag holds [cellname list self], not $cell"
}
select top cell

gds write $gds_dir/$cell.gds
lef write $lef_dir/$cell.lef

# the first line names the command, as every generated file does
set lef $lef_dir/$cell.lef
if {![file exists $lef] || ![file exists $gds_dir/$cell.gds]} {
    fail "magic wrote no GDS or LEF for $cell"
}
set in [open $lef r]
set body [read $in]
close $in
set out [open $lef w]
puts -nonewline $out "# written by scripts/magic/views.tcl (make views) from $mag\n$body"
close $out

quit -noprompt
