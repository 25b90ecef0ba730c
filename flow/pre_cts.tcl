# ============================================================================
# pre_cts.tcl  shared tie cells and the 750 MHz tree's root gate
# ============================================================================

# ----------------------------------------------------------------------------
# Shared tie cells
# ----------------------------------------------------------------------------
# Every asynchronous-reset register ties its unused set or reset pin high,
# and the flow places one tie cell per pin. Ties within a short distance of
# each other are merged here, up to a small fanout, so the router sees fewer
# cells and nets. The pins are constant, so the longer tie nets cost no
# timing.

# The flow clears TIEHI_CELL_AND_PORT at this stage, so CINRA_TIE carries it
set tie_cell   [lindex $::env(CINRA_TIE) 0]
set tie_port   [lindex $::env(CINRA_TIE) 1]
set tie_fanout $::env(CINRA_TIE_FANOUT)
set block      [ord::get_db_block]
set tie_reach  [expr {round($::env(CINRA_TIE_DISTANCE) * [$block getDbUnitsPerMicron])}]

proc tie_loads {tie port} {
    set loads {}
    foreach term [[[$tie findITerm $port] getNet] getITerms] {
        if {[$term getInst] ne $tie} {
            lappend loads $term
        }
    }
    return $loads
}

set ties {}
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getName] eq $tie_cell} {
        lappend ties [list [lindex [$instance getLocation] 0] [lindex [$instance getLocation] 1] $instance]
    }
}
set ties [lsort -integer -index 0 $ties]
set before [llength $ties]
set merged {}

for {set i 0} {$i < [llength $ties]} {incr i} {
    lassign [lindex $ties $i] x y keeper
    if {[dict exists $merged $keeper]} continue
    set net   [[$keeper findITerm $tie_port] getNet]
    set count [llength [tie_loads $keeper $tie_port]]
    for {set j [expr {$i + 1}]} {$j < [llength $ties] && $count < $tie_fanout} {incr j} {
        lassign [lindex $ties $j] other_x other_y other
        if {$other_x - $x > $tie_reach} break
        if {[dict exists $merged $other] || abs($other_y - $y) + $other_x - $x > $tie_reach} continue
        set loads [tie_loads $other $tie_port]
        if {$count + [llength $loads] > $tie_fanout} continue
        set old [[$other findITerm $tie_port] getNet]
        foreach term $loads {
            $term disconnect
            $term connect $net
        }
        odb::dbInst_destroy $other
        odb::dbNet_destroy $old
        dict set merged $other 1
        incr count [llength $loads]
    }
}
puts "Tie cells: $before placed, [expr {$before - [dict size $merged]}] after sharing"

# ----------------------------------------------------------------------------
# Root gate of ck750
# ----------------------------------------------------------------------------
# The stock flow runs repair_clock_inverters next, which replaces every
# inverter in a clock network. With ck750 generated on the inverter after
# the divider register, the clock is left on a deleted pin and
# clock_tree_synthesis ends with signal 11. An AND gate with both inputs on
# the inverter output is therefore put between the inverter and the net
# ck750, and the clock is created on it. A buffer there would not serve,
# because clock_tree_synthesis skips a net that a buffer inserted for timing
# already drives (CTS-0105) and builds no tree for ck750.

set source [get_property [get_clocks ck750] sources]
set gate   [get_cells -of_objects $source]

if {[get_property [get_lib_cells -of_objects $gate] is_inverter]} {
    set block    [ord::get_db_block]
    set inverter [$block findInst [get_full_name $gate]]
    set output   [$inverter getFirstOutput]
    set tree     [$output getNet]
    set divided  [odb::dbNet_create $block ck750_divided]

    $output disconnect
    $output connect $divided
    set root [odb::dbInst_create $block [[ord::get_db] findMaster AND2x2_ASAP7_75t_R] ck750_root]
    [$root findITerm A] connect $divided
    [$root findITerm B] connect $divided
    [$root findITerm Y] connect $tree
    $root setLocation {*}[$inverter getLocation]
    $root setPlacementStatus PLACED

    # Generated clock on the root gate, see above
    create_generated_clock -name ck750 -source [get_ports ck1g5] -divide_by 2 [get_pins ck750_root/Y]
}
