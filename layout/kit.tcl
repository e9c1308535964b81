# ============================================================================
# kit.tcl  helpers that every layout script sources
# ============================================================================
proc on_grid {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

# one generated device cell for each parameter set, placed later by getcell
array set DEFS {}
proc devdef {gen params} {
    global DEFS
    set key "$gen $params"
    if {![info exists DEFS($key)]} {
        select clear
        box values 0 0 0 0
        magic::gencell sky130::$gen gen_tmp {*}[dict merge [sky130::${gen}_defaults] $params]
        set DEFS($key) [instance list celldef gen_tmp]
        select cell gen_tmp
        delete
    }
    return $DEFS($key)
}

# Magic's DRC error count of the cell in the window
proc drc_errors {} {
    select top cell
    drc check
    drc catchup
    drc list count total
}

# the cell saved here and written one folder up as CELL.gds
proc write_cell {cell} {
    save $cell
    # the DRC check leaves its own CIF style behind, which writes no RPM
    cif ostyle gdsii
    gds write ../$cell.gds
}

# generated device cells saved beside the cells, and Magic left
proc finish {} {
    # Magic's empty start-up cell has no name to be written under
    catch {cellname delete (UNNAMED)}
    writeall force
    quit -noprompt
}
