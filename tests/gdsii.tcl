namespace eval gdsii {
    variable dbu_um 0.001
}

# RECORDS

proc gdsii::record {type datatype {data ""}} {
    set length [expr {4 + [string length $data]}]
    if {$length > 65534} {
        error "GDSII record of $length bytes"
    }
    return [binary format Scc $length $type $datatype]$data
}

proc gdsii::ascii {text} {
    if {[string length $text] % 2} {
        append text \x00
    }
    return [encoding convertto ascii $text]
}

# excess-64 base-16 real: sign, 7-bit exponent, 56-bit mantissa
proc gdsii::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set magnitude [expr {abs(double($value))}]
    set exponent 0
    while {$magnitude >= 1.0} {
        set magnitude [expr {$magnitude / 16.0}]
        incr exponent
    }
    while {$magnitude < 0.0625} {
        set magnitude [expr {$magnitude * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($magnitude * 2 ** 56))}]
    if {$mantissa >= 2 ** 56} {
        set mantissa [expr {$mantissa / 16}]
        incr exponent
    }
    set word [expr {($sign << 63) | (($exponent + 64) << 56) | $mantissa}]
    return [binary format W $word]
}

proc gdsii::dbu {um} {
    variable dbu_um
    return [expr {int(round($um / $dbu_um))}]
}

proc gdsii::stamp {} {
    return [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
}

# ELEMENTS
# {box LAYER DATATYPE X1 Y1 X2 Y2} in um, {ref CELL X Y}

proc gdsii::element {item} {
    set kind [lindex $item 0]
    switch -- $kind {
        box {
            lassign $item - layer datatype x1 y1 x2 y2
            set points {}
            foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
                lappend points [dbu $x] [dbu $y]
            }
            return [join [list \
                [record 0x08 0x00] \
                [record 0x0D 0x02 [binary format S $layer]] \
                [record 0x0E 0x02 [binary format S $datatype]] \
                [record 0x10 0x03 [binary format I* $points]] \
                [record 0x11 0x00]] ""]
        }
        ref {
            lassign $item - cell x y
            return [join [list \
                [record 0x0A 0x00] \
                [record 0x12 0x06 [ascii $cell]] \
                [record 0x10 0x03 [binary format I2 [list [dbu $x] [dbu $y]]]] \
                [record 0x11 0x00]] ""]
        }
        default {
            error "unknown GDSII element '$kind'"
        }
    }
}

# LIBRARY
# cells: a list of {NAME ELEMENTS}

proc gdsii::write {path cells} {
    variable dbu_um
    set stream [record 0x00 0x02 [binary format S 600]]
    append stream [record 0x01 0x02 [stamp]]
    append stream [record 0x02 0x06 [ascii CASES]]
    append stream [record 0x03 0x05 [real8 $dbu_um][real8 [expr {$dbu_um * 1e-6}]]]
    foreach cell $cells {
        lassign $cell name elements
        append stream [record 0x05 0x02 [stamp]]
        append stream [record 0x06 0x06 [ascii $name]]
        foreach item $elements {
            append stream [element $item]
        }
        append stream [record 0x07 0x00]
    }
    append stream [record 0x04 0x00]
    set channel [open $path wb]
    puts -nonewline $channel $stream
    close $channel
}
