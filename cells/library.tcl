# SG13G2 layout primitives

namespace eval primitives {
    variable root [file dirname [file normalize [info script]]]

    # Kit rule values in um, by the names of the kit's rule decks
    variable rule
    array set rule {
        grid    0.005
        Act.a   0.15
        Act.b   0.21
        Act.c   0.23
        Gat.a3  0.45
        Gat.a4  0.40
        Gat.b   0.18
        Gat.c   0.18
        Gat.d   0.07
        Cnt.a   0.16
        Cnt.b   0.18
        Cnt.c   0.07
        Cnt.d   0.07
        Cnt.e   0.14
        Cnt.f   0.11
        M1.a    0.16
        M1.b    0.18
        M1.c1   0.05
        M1.e    0.22
        V1.a    0.19
        V1.b    0.22
        V1.c1   0.05
        M2.a    0.20
        M2.b    0.21
        M2.e    0.24
        NW.a    0.62
        NW.c    0.31
        NW.c1   0.62
        NW.d1   0.62
        NW.e1   0.62
        NW.f1   0.62
        pSD.i1  0.43
        pSD.j1  0.43
        TGO.a   0.27
        TGO.b   0.27
    }

    # Unsalicided p+ poly resistors
    array set rule {
        Rppd.a  0.50
        Rppd.c  0.20
        Rppd.e  0.50
        Sal.b   0.42
        Sal.c   0.20
    }

    # Smallest antenna diodes, by the names of the kit's device parameters
    array set rule {
        dantenna_minW   0.48
        dantenna_minL   0.48
        dpantenna_minW  0.48
        dpantenna_minL  0.48
    }

    # MIM capacitor and top metal rules; MIM.f and MIM.g in um^2
    array set rule {
        MIM.a   1.14
        MIM.b   0.60
        MIM.c   0.60
        MIM.d   0.36
        MIM.e   0.60
        MIM.f   1.30
        MIM.g   5625
        M5.b    0.21
        TV1.a   0.42
        TV1.c   0.10
        TV1.d   0.42
        TM1.a   1.64
        TM1.b   1.64
    }

    # Via areas as Magic draws them: one 0.19 um cut with its 5 nm border
    variable via_size 0.20
}

# Format a length for Magic
proc primitives::um {value} {
    return [format %.3fum $value]
}

# Snap a length to the manufacturing grid
proc primitives::snap {value} {
    variable rule
    return [expr {round($value / $rule(grid)) * $rule(grid)}]
}

# Check that a length lies on the manufacturing grid
proc primitives::on_grid {value} {
    variable rule
    set steps [expr {$value / $rule(grid)}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Paint one rectangle in the edit cell
proc primitives::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Put a label on a layer over a rectangle
proc primitives::pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Draw a Via1 (or Via2) with its metal pads around the point x y
proc primitives::via {kind x y} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    set pad [expr {$half + 0.05}]
    switch $kind {
        via1 { set lower m1; set upper m2 }
        via2 { set lower m2; set upper m3 }
        default { error "primitives::via: unknown via kind $kind" }
    }
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a new cell with the script, then return to the cell being edited.
# Returns 0 and draws nothing where the cell exists already.
proc primitives::draw_cell {name script} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return 0
    }
    set previous [cellname list self]
    load $name -silent
    select clear
    uplevel 1 $script
    if {$previous ne "" && $previous ne "(UNNAMED)"} {
        load $previous -silent
    }
    return 1
}

# Place a cell with its origin at x y in the edit cell
proc primitives::place {child instance x y {orient 0}} {
    box values 0 0 0 0
    getcell $child $orient child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
}

# Name a parameterised cell from its base name and values
proc primitives::cell_name {base args} {
    set name $base
    foreach {key value} $args {
        set text [string map {. p - m} [format %g $value]]
        append name _$key$text
    }
    return $name
}

# Load the shared drawing code, the leaf cells and the tilers
source [file join $primitives::root mos_fingers.tcl]
source [file join $primitives::root unit_rows.tcl]
foreach file [concat [lsort [glob -directory [file join $primitives::root leaf] *.tcl]] \
                     [lsort [glob -directory [file join $primitives::root tilers] *.tcl]]] {
    source $file
}
