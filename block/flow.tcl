# SETTINGS
set kit $::env(PDK_ROOT)/ihp-sg13g2
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]
set netlist [expr {[info exists ::env(BLOCK_NETLIST)] ? $::env(BLOCK_NETLIST) : "block/dustack_block.v"}]
set lef_dir [expr {[info exists ::env(BLOCK_LEF)] ? $::env(BLOCK_LEF) : "lef"}]
set design dustack_block
set row_cells {buf_x1 buf_x2 and2_x1 and3_x1 cmos2fscl fscl2cmos tie tap fill_2 fill_3 fill_4}
set fills {fill_2 fill_3 fill_4}
set threads [expr {[info exists ::env(BLOCK_THREADS)] ? $::env(BLOCK_THREADS) : 4}]

set die {0 0 105.6 77.28}
set core {4.8 9.66 100.8 67.62}  ;# 200 sites by 6 rows, its lower edge on a whole row height
set tap_distance 40
set strap_pitch 30
set bias_tracks {VBN 6 VBP 14}
set bias_columns {VBN 2 VBP 5}  ;# site columns of the row-end tap under each bias strap
set bias_strap_width 0.30
set track 0.42
set row_height 9.66

file mkdir $out
set_thread_count $threads
set start_time [clock seconds]

proc step {name} {
    global start_time
    puts "STEP $name at [expr {[clock seconds] - $start_time}] s"
}

# INPUTS
# A missing view or a cell that the library does not have stops the flow here, with the file or cell named
step inputs
foreach file [concat [list $lef_dir/dustack_site.lef $netlist] [lmap cell $row_cells {string cat $lef_dir/ $cell .lef}]] {
    if {![file readable $file]} {
        error "block: $file is missing"
    }
}
set handle [open $netlist]
set text [read $handle]
close $handle
foreach {match master} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s+[A-Za-z_]\w*\s*\(} $text] {
    if {$master ni {module input output inout wire assign} && $master ni $row_cells} {
        error "block: $netlist names cell $master, which the library does not have"
    }
}

# LIBRARIES AND NETLIST
step read
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $lef_dir/dustack_site.lef
foreach cell $row_cells {
    read_lef $lef_dir/$cell.lef
}
read_liberty lib/dustack_typ_3p30V_27C.lib
read_verilog $netlist
link_design $design

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDbUnitsPerMicron]
proc dbu {um} {
    global dbu
    return [expr {round($um * $dbu)}]
}

# FLOORPLAN
step floorplan
initialize_floorplan -site dustack_site -die_area $die -core_area $core
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch $track
}

# TAPS
# Every row starts and ends in a tap, so that the bias straps over the row ends land on tap cells, which hold
# no Metal2 of their own.
step taps
tapcell -tapcell_master tap -endcap_master tap -distance $tap_distance -tap_prefix TAP_ -endcap_prefix END_

# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBN -pin_pattern {^VBN$}
add_global_connection -net VBP -pin_pattern {^VBP$}
global_connect

# The bias nets are special from here on, so that pin placement and the router leave them to the straps
foreach name {VBN VBP} {
    set net [$block findNet $name]
    $net setSpecial
    $net setSigType ANALOG
}

# POWER GRID
step power
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 1.0 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -spacing 1.68 -pitch $strap_pitch -offset 13.2 \
    -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# BIAS PINS
# VBN and VBP are joined along each row by the cells' own Metal1 lines. A Metal2 strap over each row-end tap
# column joins the rows and drops a Via1 onto the line of every row, and the straps on the left reach the
# upper die edge and carry the block pins. The pins are placed now, as place_pins would otherwise put them on
# a side. The straps are drawn after placement is checked, because check_placement flags every cell under
# special Metal2 (DPL-0010), the row-end taps included.
proc bias_strap_columns {name} {
    global block bias_columns
    set rows [$block getRows]
    set site_width [[[lindex $rows 0] getSite] getWidth]
    set tap_width [[[ord::get_db] findMaster tap] getWidth]
    set row_left [lindex [[lindex $rows 0] getOrigin] 0]
    set row_right [expr {$row_left + [[lindex $rows 0] getSiteCount] * $site_width}]
    set offset [expr {[dict get $bias_columns $name] * $site_width + $site_width / 2}]
    return [list [expr {$row_left + $offset}] [expr {$row_right - $tap_width + $offset}]]
}

proc bias_lines {name} {
    global block bias_tracks track row_height
    set lines {}
    foreach row [$block getRows] {
        set offset [dbu [expr {[dict get $bias_tracks $name] * $track}]]
        if {[$row getOrient] eq "MX"} {
            set offset [expr {[dbu $row_height] - $offset}]
        }
        lappend lines [expr {[lindex [$row getOrigin] 1] + $offset}]
    }
    return $lines
}

proc bias_pins {} {
    global block tech bias_strap_width die
    set half [expr {[dbu $bias_strap_width] / 2}]
    set top [dbu [lindex $die 3]]
    foreach name {VBN VBP} {
        set x [lindex [bias_strap_columns $name] 0]
        set bterm [$block findBTerm $name]
        $bterm setSpecial
        $bterm setSigType ANALOG
        set pin [odb::dbBPin_create $bterm]
        odb::dbBox_create $pin [$tech findLayer Metal2] [expr {$x - $half}] [expr {$top - [dbu 1.0]}] \
            [expr {$x + $half}] $top
        $pin setPlacementStatus FIRM
    }
}

proc bias_straps {} {
    global block tech bias_strap_width die
    set metal2 [$tech findLayer Metal2]
    set via [$tech findVia Via1_XX]
    set half [expr {[dbu $bias_strap_width] / 2}]
    foreach name {VBN VBP} {
        set wire [odb::dbSWire_create [$block findNet $name] ROUTED]
        set lines [bias_lines $name]
        set bottom [expr {[tcl::mathfunc::min {*}$lines] - $half}]
        lassign [bias_strap_columns $name] left right
        foreach x [list $left $right] top [list [dbu [lindex $die 3]] [expr {[tcl::mathfunc::max {*}$lines] + $half}]] {
            odb::dbSBox_create $wire $metal2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top STRIPE
            foreach y $lines {
                odb::dbSBox_create $wire $via $x $y STRIPE
            }
        }
    }
}
bias_pins

# PINS
step pins
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude top:* -exclude bottom:*

# PLACEMENT
step placement
global_placement -density 0.70
detailed_placement

# FILL
step fill
filler_placement -prefix FILL_ $fills
global_connect

# ROW COVERAGE
# A site left empty would break the NWell and ThickGateOx of its neighbours
foreach row [$block getRows] {
    set y [lindex [$row getOrigin] 1]
    set site_width [[$row getSite] getWidth]
    set used 0
    foreach inst [$block getInsts] {
        if {[lindex [$inst getLocation] 1] == $y} {
            incr used [expr {[[$inst getMaster] getWidth] / $site_width}]
        }
    }
    if {$used != [$row getSiteCount]} {
        error "fill: row [$row getName] holds $used of [$row getSiteCount] sites"
    }
}

# BIAS STRAPS
step bias
bias_straps

# ROUTING
step global_route
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50 -verbose

step detailed_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# OUTPUTS
step write
write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.v
write_verilog -include_pwr_gnd $out/${design}_power.v

# FIGURES
# The routed wire length is the last "Total wire length" line of detailed_route above.
set core_area [expr {[[$block getCoreArea] dx] * [[$block getCoreArea] dy] / double($dbu * $dbu)}]
set die_area [expr {[[$block getDieArea] dx] * [[$block getDieArea] dy] / double($dbu * $dbu)}]
set cell_area 0.0
set logic_area 0.0
foreach inst [$block getInsts] {
    set area [expr {[[$inst getMaster] getWidth] * [[$inst getMaster] getHeight] / double($dbu * $dbu)}]
    set master [[$inst getMaster] getName]
    if {$master ni $fills} {
        set cell_area [expr {$cell_area + $area}]
    }
    if {$master ni [concat $fills tap]} {
        set logic_area [expr {$logic_area + $area}]
    }
}
puts [format "figure die_um %.2f x %.2f" [expr {[[$block getDieArea] dx] / double($dbu)}] [expr {[[$block getDieArea] dy] / double($dbu)}]]
puts [format "figure die_area_um2 %.1f" $die_area]
puts [format "figure core_area_um2 %.1f" $core_area]
puts [format "figure utilisation_with_taps %.3f" [expr {$cell_area / $core_area}]]
puts [format "figure utilisation_logic %.3f" [expr {$logic_area / $core_area}]]
puts "figure instances [llength [$block getInsts]]"
step done
