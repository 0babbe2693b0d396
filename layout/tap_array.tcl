# ------------------------------------------------------------------------------
# tap_array.tcl    Magic drawing of the tap array, DACs and bias
# ------------------------------------------------------------------------------
# Every size and net comes from the cell netlists, so the drawing follows the
# schematic as it moves; only the placement and the wiring scheme are written
# here.

set root     [file dirname [file dirname [file normalize [info script]]]]
set gds_path [expr {[info exists env(TAP_ARRAY_GDS)] ? $env(TAP_ARRAY_GDS) : "build/gds/tap_array.gds"}]

# tap_slice or bias draw one part alone, for checks of their own
set top_name [expr {[info exists env(TAP_ARRAY_TOP)] ? $env(TAP_ARRAY_TOP) : "tap_array"}]

# ------------------------------------------------------------------------------
# Netlist sizes
# ------------------------------------------------------------------------------

proc read_cells {paths} {
    set cells [dict create]
    foreach path $paths {
        set handle [open $path]
        set lines {}
        foreach line [split [read $handle] \n] {
            set line [string trim [regsub {\$.*$} $line {}]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        foreach line $lines {
            set values [dict create]
            foreach {all key value} [regexp -all -inline {(\w+)=(\{[^\}]*\}|\S+)} $line] {
                dict set values [string tolower $key] [string trim $value "{}"]
            }
            set words [string tolower [regsub -all {\w+=(\{[^\}]*\}|\S+)} $line {}]]
            if {[lindex $words 0] eq ".subckt"} {
                set cell [lindex $words 1]
                dict set cells $cell [dict create ports [lrange $words 2 end] defaults $values parts {}]
            } elseif {[string match x* [lindex $words 0]]} {
                dict set cells $cell parts [lindex $words 0] [list [lrange $words 1 end-1] [lindex $words end] $values]
            }
        }
    }
    return $cells
}

proc evaluate {text scope} {
    foreach name [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} [dict keys $scope]] {
        regsub -all "\\m$name\\M(?!\\s*\\()" $text "double([dict get $scope $name])" text
    }
    return [expr "double($text)"]
}

# scope of one instance of a cell: its defaults under the values it is called with
proc scope {cell {values {}}} {
    return [dict merge [dict get $::cells $cell defaults] $values]
}

proc size {cell part key scope} {
    return [evaluate [dict get [lindex [dict get $::cells $cell parts $part] 2] $key] $scope]
}

proc call {cell part} {
    return [lindex [dict get $::cells $cell parts $part] 2]
}

set cells [read_cells [lmap name {tap_array tap tap_dac bias parray_dn} {file join $root cells $name.spice}]]

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
# Coordinates are in um on the kit's 5 nm grid.

proc snap5 {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc place {x1 y1 x2 y2} {
    box values [snap5 [expr {min($x1, $x2)}]]um [snap5 [expr {min($y1, $y2)}]]um \
               [snap5 [expr {max($x1, $x2)}]]um [snap5 [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# one via of the kit's minimum size, centred on x y
proc via {level x y} {
    # A centre off the grid would let the two edges round apart and leave the
    # box too small for its cut, as a MIM of odd side does at its centre.
    set x [snap5 $x]
    set y [snap5 $y]
    set half [expr {[dict get {1 0.26 2 0.28 3 0.32 4 1.18} $level] / 2.0}]
    place [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

proc lseq {from to} {
    set values {}
    for {set i $from} {$i <= $to} {incr i} {lappend values $i}
    return $values
}

proc pin {text layer x y} {
    place $x $y $x $y
    label $text c $layer
    port make
}

# substrate or well tap strip from x1 to x2 on li, with its m1 pad at x1
proc tap {kind x1 x2 y} {
    lassign [dict get {p {psc psd} n {nsc nsd}} $kind] contact diffusion
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.125}] [expr {$y - 0.21}] [expr {$x2 + 0.125}] [expr {$y + 0.21}]
    place $x1 [expr {$y - 0.085}] [expr {$x1 + 0.6}] [expr {$y + 0.085}]
    sky130::mcon_draw horz
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The generators place a cell with its bounding box at the box. The offsets
# below turn that into the diffusion's lower-left corner (pfets carry their
# well 0.18 um wide), and give the contact stripes and the bottom gate pads.

set device_count 0

proc fet {type w l nf x y} {
    # Below 0.26 um the kit puts every other gate contact on top, which the
    # bar below would not reach.
    if {$nf > 1 && $l < 0.26} {
        error "$type of l=$l must be drawn as single fingers"
    }
    lassign [expr {[string match pfet* $type] ? {0.18 0.5 0.32} : {0 0.44 0.275}}] margin lift drop
    place [expr {$x - $margin}] [expr {$y - $lift}] [expr {$x - $margin}] [expr {$y - $lift}]
    magic::gencell sky130::sky130_fd_pr__$type m[incr ::device_count] \
        w [snap5 $w] l $l nf $nf m 1 guard 0 topc 0 botc 1
    set pitch [expr {$l + 0.29}]
    set stripes [lmap i [lseq 0 $nf] {expr {$x + 0.145 + $i * $pitch}}]
    set gates [lmap i [lseq 0 [expr {$nf - 1}]] {expr {$x + 0.145 + ($i + 0.5) * $pitch}}]
    if {$nf > 1} {
        hwire m1 [expr {$y - $drop}] [lindex $gates 0] [lindex $gates end] 0.23
    }
    return [dict create stripes $stripes gates $gates top [expr {$y + $w}] pad [expr {$y - $drop}] \
        right [expr {$x + 0.29 + $nf * $pitch}]]
}

# high-resistance poly, n stripes in series from the bottom of the first, with
# the body from x y; returns the two ends as {x y} and the right edge
proc resistor {w l n x y} {
    # widths between the kit's fixed ones come from the narrowest generator
    set fixed {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    set key [format %.2f $w]
    set generator [expr {[dict exists $fixed $key] ? [dict get $fixed $key] : "0p35"}]
    place $x [expr {$y - 2.16}] $x [expr {$y - 2.16}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$generator r[incr ::device_count] \
        w $w l [snap5 $l] nx $n m 1 guard 0 wmax $w
    set pitch [expr {$w + 0.48}]
    set bottom [expr {$y - 1.08}]
    set top [expr {$y + $l - 0.16 + 1.08}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set level [expr {$i % 2 ? $bottom : $top}]
        hwire m1 $level [expr {$x + $w / 2.0 + $i * $pitch}] [expr {$x + $w / 2.0 + ($i + 1) * $pitch}] 0.4
    }
    set last [expr {$x + $w / 2.0 + ($n - 1) * $pitch}]
    return [list [list [expr {$x + $w / 2.0}] $bottom] [list $last [expr {$n % 2 ? $top : $bottom}]] \
        [expr {$x + $n * $pitch - 0.48}]]
}

# MIM with its capacitor's lower-left corner at x y; returns the top plate's
# centre and the bottom plate's m4 tab, both on m4
proc mim {side x y} {
    set side [snap5 $side]
    place [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x - 0.2}] [expr {$y - 0.2}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c[incr ::device_count] w $side l $side
    return [dict create top [list [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}]] \
        tab [expr {$x + $side + 1.41}] right [expr {$x + $side + 1.66}] \
        low [expr {$y - 0.2}] high [expr {$y + $side + 0.2}]]
}

# ------------------------------------------------------------------------------
# Rows, tracks and spines
# ------------------------------------------------------------------------------
# A row is a channel of m2 tracks for the stripes above the devices, a tap
# strip on li just over them, the devices with their diffusions' bottoms
# level, and a channel of m2 tracks for the gates below. m1 runs up or down
# from each terminal to its track. Each net has an m3 spine at an x of its
# own, and its tracks end on it.

set spine {}
set span  {}

proc reach {net y} {
    if {![dict exists $::span $net]} {
        dict set ::span $net [list $y $y]
    }
    lassign [dict get $::span $net] low high
    dict set ::span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# terminals {net x y} onto tracks at levels {net y}
proc tracks {terminals levels} {
    set reached {}
    foreach terminal $terminals {
        lassign $terminal net x y
        set level [dict get $levels $net]
        vwire m1 $x $y $level 0.23
        via 1 $x $level
        dict lappend reached $net $x
    }
    dict for {net xs} $reached {
        set level [dict get $levels $net]
        dict set ::track_at $net [list [lindex $xs 0] $level]
        # neighbouring stripes of one net would leave a notch between their pads
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.7} {
                hwire m1 $level $a $b 0.26
            }
        }
        if {[dict exists $::spine $net]} {
            lappend xs [dict get $::spine $net]
            via 2 [dict get $::spine $net] $level
            reach $net $level
        }
        hwire m2 $level [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.38
    }
}

# an m1 point onto the spine of its net, at the same height
proc land {net x y} {
    set column [dict get $::spine $net]
    set step [expr {$column > $x ? -0.6 : 0.6}]
    hwire m1 $y $x [expr {$column + $step}] 0.3
    via 1 [expr {$column + $step}] $y
    hwire m2 $y [expr {$column + $step}] $column 0.38
    via 2 $column $y
    reach $net $y
}

# One row below height top, from x. Entries are {device w l nf gate stripe-nets},
# the device as the kit names it without its prefix (nfet_01v8), or
# {r w l segments top-net bottom-net}. Returns the row's lower edge and
# right end.
proc row {x top gap tapnet up down entries} {
    set kinds [lsort -unique [lmap entry $entries {lindex $entry 0}]]
    set well [expr {[lsearch -glob $kinds pfet*] >= 0}]
    set height 0
    foreach entry $entries {
        lassign $entry type w l
        set height [expr {max($height, $type eq "r" ? $l + 2.0 : $w)}]
    }
    set depth [expr {"r" in $kinds ? 2.2 : ($well ? 0.45 : 0.4)}]
    set clear [expr {"r" in $kinds ? 0.9 : 0.6}]
    set bottom [expr {$top - 0.6 - [llength $up] * 0.8 - $clear - $height}]
    set tap_y [expr {$bottom + $height + $clear}]

    set levels {}
    foreach net $up i [lseq 0 [expr {[llength $up] - 1}]] {
        dict set levels $net [expr {$tap_y + 0.8 + $i * 0.8}]
    }
    set gate_levels {}
    foreach net $down i [lseq 0 [expr {[llength $down] - 1}]] {
        dict set gate_levels $net [expr {$bottom - $depth - 0.55 - $i * 0.8}]
    }

    set start $x
    set stripes {}
    set gates {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "r"} {
            lassign $entry type w l n upper lower
            lassign [resistor $w $l $n $x $bottom] first last right
            lappend stripes [list $upper {*}[expr {[lindex $last 1] > [lindex $first 1] ? $last : $first}]]
            lappend gates [list $lower {*}[expr {[lindex $last 1] > [lindex $first 1] ? $first : $last}]]
        } else {
            lassign $entry type w l nf gate nets
            set device [fet $type $w $l $nf $x $bottom]
            foreach column [dict get $device stripes] net $nets {
                lappend stripes [list $net $column [dict get $device top]]
            }
            lappend gates [list $gate [lindex [dict get $device gates] 0] [dict get $device pad]]
            set right [dict get $device right]
        }
        set x [expr {$right + $gap}]
    }
    set x [expr {$x - $gap}]

    if {$well} {
        rect nwell [expr {$start - 2.0}] [expr {$bottom - 0.9}] [expr {$x + 0.6}] [expr {$tap_y + 0.5}]
    }
    tap [expr {$well ? "n" : "p"}] [expr {$start - 1.5}] $x $tap_y
    land $tapnet [expr {$start - 1.2}] $tap_y
    tracks $stripes $levels
    tracks $gates $gate_levels
    return [list [expr {$bottom - $depth - 0.55 - [llength $down] * 0.8}] $x]
}

# draws the spines; a port among them gets its label on a stub above its top
proc spines {{ports {}}} {
    set pins {}
    dict for {net text} $ports {
        lassign [dict get $::span $net] low high
        reach $net [expr {$high + 1.0}]
        lappend pins $text [dict get $::spine $net] [expr {$high + 0.7}]
    }
    dict for {net ys} $::span {
        lassign $ys low high
        vwire m3 [dict get $::spine $net] $low $high 0.4
    }
    foreach {text x y} $pins {
        pin $text metal3 $x $y
    }
    set ::span {}
}

# ------------------------------------------------------------------------------
# Tap slice
# ------------------------------------------------------------------------------
# Heights in um. Rows hang below the bus band; the forward node capacitors sit
# above the grounded shield and the return ones below the rows.

set bus_y     {vdd 1.5 vcas 3.5 nb 5.5 vgp 7.5}
set shield_y  {9.0 12.2}
set forward_y 14.7

proc unit_sizes {cell part scope} {
    set nf [expr {[dict exists [call $cell $part] nf] ? round([size $cell $part nf $scope]) : 1}]
    return [list [expr {[size $cell $part w $scope] / $nf}] [size $cell $part l $scope] $nf]
}

# Row entries from the netlist. Nets are the cell's own, renamed through
# names where the drawing joins them to another cell's.
proc nets {cell part names} {
    return [lmap net [lindex [dict get $::cells $cell parts $part] 0] {
        expr {[dict exists $names $net] ? [dict get $names $net] : $net}
    }]
}

proc unit {cell part scope {names {}} {flip 0}} {
    lassign [nets $cell $part $names] drain gate source
    lassign [unit_sizes $cell $part $scope] w l
    set type [regsub {^sky130_fd_pr__} [lindex [dict get $::cells $cell parts $part] 1] {}]
    return [list $type $w $l 1 $gate [expr {$flip ? [list $source $drain] : [list $drain $source]}]]
}

# one device of nf fingers on a shared diffusion, gates joined below
proc fingers {cell part scope {names {}}} {
    lassign [unit $cell $part $scope $names] type w l one gate ends
    set nf [lindex [unit_sizes $cell $part $scope] 2]
    return [list $type $w $l $nf $gate [lmap i [lseq 0 $nf] {lindex $ends [expr {$i % 2}]}]]
}

proc dummy {entry net} {
    lassign $entry type w l
    return [list $type $w $l 1 $net [list $net $net]]
}

# poly resistor in series stripes of at most longest um, an odd count so that
# its first net ends at the top. Each further stripe adds the head resistance
# of its contacts, about 2% on the zq arrays' longest legs, which carry the low
# bits.
proc poly {cell part scope {names {}} {longest 48.0}} {
    lassign [nets $cell $part $names] upper lower
    set w [size $cell $part w $scope]
    set l [size $cell $part l $scope]
    set n [expr {int(ceil($l / $longest))}]
    set n [expr {$n % 2 ? $n : $n + 1}]
    return [list r $w [expr {$l / $n}] $n $upper $lower]
}

# returns the slice's right edge
proc slice {k x0} {
    set tap [scope tap [call tap_array xtap$k]]
    set dac [scope tap_dac [call tap_array xdac$k]]
    lassign [nets tap_array xtap$k {}] fp fn rp rn tail on
    set bits [lrange [nets tap_array xdac$k {}] 4 7]

    # Free spines at the left, rows after them. The return line's two sides
    # keep the quiet supplies and cascode gates between them. rn's spine
    # stands 1.8 um in, clear of the previous slice's capacitor floor.
    set ::spine {}
    set column [expr {$x0 + 1.8}]
    foreach net {rn vss vdd vcas gon goff on rp nb vgp tail xp xn u0 u1 u2 u3} {
        dict set ::spine $net $column
        set column [expr {$column + 1.0}]
    }
    set start [expr {$column + 0.5}]

    # Capacitor sides and places
    set side {}
    foreach part {xccp xcfp xccn xcfn xcrn xcrp xcdon xcdof} {
        dict set side $part [snap5 [size tap $part w $tap]]
    }
    set place {}
    set x $start
    foreach part {xccp xcfp xccn xcfn} {
        dict set place $part $x
        set x [expr {$x + [dict get $side $part] + 3.9}]
    }
    set x $start
    foreach part {xcrn xcrp} {
        dict set place $part $x
        set x [expr {$x + [dict get $side $part] + 3.9}]
    }
    set mim_column [expr {$x + 0.5}]
    foreach {net part} {gp xccp gn xccn} {
        dict set ::spine $net [expr {[dict get $place $part] + [dict get $side $part] / 2.0}]
    }

    # Rows
    set y 0
    set entries [list [poly tap xrbp $tap] [poly tap xrbn $tap]]
    lassign [row $start $y 1.5 vss {vgp} {gp gn} $entries] y right

    set unit [dict create - [dummy [unit tap_dac xu0 $dac] vss]]
    foreach part [dict keys [dict get $::cells tap_dac parts] xu*] {
        dict set unit [lindex [nets tap_dac $part {}] 0] [unit tap_dac $part $dac {} 1]
    }
    set entries [list [dict get $unit -]]
    foreach bit {3 2 3 1 3 2 3 0 - 3 2 3 1 3 2 3} {
        lappend entries [dict get $unit [expr {$bit eq "-" ? "-" : "u$bit"}]]
    }
    lappend entries [dict get $unit -]
    lassign [row $start $y 0.5 vss {vss u0 u1 u2 u3} {nb vss} $entries] y end
    set right [expr {max($right, $end)}]

    set base [fingers tap_dac xmb $dac]
    set entries [list [dummy $base vss] $base [dummy $base vss]]
    foreach bit {0 1 2 3} {
        lappend entries [unit tap_dac xs$bit $dac]
    }
    lassign [row $start $y 0.6 vss {tail vss u0 u1 u2 u3} {nb vss d0 d1 d2 d3} $entries] y end
    set right [expr {max($right, $end)}]
    foreach bit {0 1 2 3} {
        lassign [dict get $::track_at d$bit] x level
        hwire m2 $level [expr {$x - 1.2}] $x 0.38
        pin [lindex $bits $bit] metal2 [expr {$x - 1.0}] $level
    }

    # common-centroid pair between dummies
    set a [unit tap xm1 $tap]
    lassign [unit_sizes tap xm1 $tap] w l pn
    set entries [list [dummy $a vss]]
    for {set i 0} {$i < $pn} {incr i 2} {
        lappend entries $a [unit tap xm2 $tap {} 1] [unit tap xm2 $tap] [unit tap xm1 $tap {} 1]
    }
    lappend entries [dummy $a vss]
    lassign [row $start $y 0.5 vss {tail xp xn vss} {gp gn vss} $entries] y end
    set pair_bottom $y

    lassign [unit_sizes tap xm3 $tap] w l cn
    # Each return drain sits between its own source and, across the gap to the
    # next unit, the other side's source, and its track runs between vss and
    # the other side's source track. The cross coupling cancels the drain to
    # source coupling of the off cascodes, which is their leak in antiphase.
    set cascodes [lmap part {xm5 xm4 xm3 xm6} {unit tap $part $tap}]
    set mirrored [lmap part {xm6 xm3 xm4 xm5} {unit tap $part $tap {} 1}]
    set entries [list [dummy [lindex $cascodes 0] vss]]
    for {set i 0} {$i < $cn} {incr i} {
        lappend entries {*}[expr {$i % 2 ? $mirrored : $cascodes}]
    }
    lappend entries [dummy [lindex $cascodes 0] vss]
    lassign [row $start $y 0.5 vss {vdd xp rp vss rn xn} {gon goff vss} $entries] y end
    set mim_column [expr {max($mim_column, $end + 2.0)}]

    set entries [list [unit tap xd1p $tap {} 1] [unit tap xd2p $tap {} 1]]
    lassign [row $start $y 0.6 vdd {vcas goff gon} {on goff} $entries] y end
    set entries [list [unit tap xd1n $tap] [unit tap xd2n $tap]]
    lassign [row $start $y 0.6 vss {vss goff gon} {on goff} $entries] y end

    # Return node bleeds
    set entries [list [poly tap xrlp $tap {} 7.5] [poly tap xrln $tap {} 7.5]]
    lassign [row $start $y 1.5 vss {rp rn} {vdd} $entries] y end

    # Return node capacitors, their plates on one vss floor. Their spines
    # stay clear of the cascodes, and the further capacitor's strap runs higher.
    set return_top [expr {$y - 4.5}]
    set lowest $return_top
    set strap [expr {$return_top + 1.6}]
    foreach {part net local} [list xcrn $rn rn xcrp $rp rp] {
        set s [dict get $side $part]
        set cap [mim $s [dict get $place $part] [expr {$return_top - $s}]]
        lassign [dict get $cap top] cx cy
        set lowest [expr {min($lowest, $return_top - $s)}]
        reach $local $strap
        via 3 [dict get $::spine $local] $strap
        hwire m4 $strap [dict get $::spine $local] $cx 0.6
        vwire m4 $cx $strap $cy 0.6
        dict set ports $part [list $net $cx $cy]
        set strap [expr {$strap + 2.0}]
    }

    # Cascode gate decoupling, in a column beside the lower rows
    set top [expr {$pair_bottom - 2.5}]
    set column_top $top
    foreach {part net} {xcdon gon xcdof goff} {
        set s [dict get $side $part]
        set cap [mim $s $mim_column [expr {$top - $s}]]
        lassign [dict get $cap top] cx cy
        set strap [expr {max($cy, $return_top + 5.5)}]
        if {$strap > $top - 0.6} {
            error "slice $k: no room to strap $net onto its capacitor"
        }
        via 3 [dict get $::spine $net] $strap
        reach $net $strap
        hwire m4 $strap [dict get $::spine $net] $cx 0.6
        set top [expr {$top - $s - 2.5}]
        set lowest [expr {min($lowest, $top + 2.5)}]
    }
    set column_right [expr {$mim_column + [dict get $side xcdon] + 1.66}]
    rect m3 [dict get $::spine vss] [expr {$lowest - 0.2}] $column_right [expr {$return_top + 0.2}]
    rect m3 [expr {$mim_column - 0.2}] [expr {$lowest - 0.2}] $column_right [expr {$column_top + 0.2}]
    reach vss [expr {$lowest}]

    lappend ::lowest $lowest
    dict for {part terminal} $ports {
        lappend ::return_ports $terminal
    }

    # Forward node capacitors above the shield; their ports go on at the top edge
    foreach part {xccp xcfp xccn xcfn} net [list $fp $fp $fn $fn] {
        set s [dict get $side $part]
        set cap [mim $s [dict get $place $part] $::forward_y]
        lappend ::forward_ports [list $net {*}[dict get $cap top] $s]
        if {$part in {xcfp xcfn}} {
            vwire m4 [dict get $cap tab] [expr {$::forward_y - 0.14}] [lindex $::shield_y 1] 0.48
        }
    }
    reach gp [expr {$::forward_y + [dict get $side xccp] / 2.0}]
    reach gn [expr {$::forward_y + [dict get $side xccn] / 2.0}]

    # Buses and shield
    dict for {net level} $::bus_y {
        via 3 [dict get $::spine $net] $level
        reach $net $level
    }
    set level [expr {([lindex $::shield_y 0] + [lindex $::shield_y 1]) / 2.0}]
    via 3 [dict get $::spine vss] $level
    reach vss $level

    spines [list on $on]
    return [expr {max($column_right, [lindex [dict get $place xcfn] 0] + [dict get $side xcfn] + 1.66, $right) + 1.0}]
}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

# Capacitors in a row below top, tops strapped on m4 to their spines; each
# entry is {part top-net bottom-net}. The vss plates share one m3 floor, the
# others come up through their tab. Straps further right run higher so that
# no riser crosses another's strap. An entry may add a count of equal parts
# per side. Returns the row's lower edge.
proc mim_row {cell scope x top entries} {
    set highest 0
    foreach entry $entries {
        lassign $entry part upper lower split
        set split [expr {$split eq "" ? 1 : $split}]
        set highest [expr {max($highest, [snap5 [expr {[size $cell $part w $scope] / $split}]])}]
    }
    set low [expr {$top - 1.5 - [llength $entries] * 2 * 1.0 - $highest}]
    set risers {}
    set floor {}
    foreach entry $entries {
        lassign $entry part upper lower split
        set split [expr {$split eq "" ? 1 : $split}]
        set side [snap5 [expr {[size $cell $part w $scope] / $split}]]
        set cap [mim $side $x $low]
        lappend risers [list $upper {*}[dict get $cap top]]
        if {$lower eq "vss"} {
            lappend floor [expr {$x - 0.2}] [dict get $cap right]
        } else {
            lappend risers [list $lower [dict get $cap tab] [expr {$low + $side / 2.0}]]
        }
        set x [expr {[dict get $cap right] + 2.5}]
    }
    set level [expr {$low + $highest + 1.5}]
    foreach riser $risers {
        lassign $riser net rx ry
        vwire m4 $rx $ry $level 0.6
        hwire m4 $level [dict get $::spine $net] $rx 0.6
        via 3 [dict get $::spine $net] $level
        reach $net $level
        set level [expr {$level + 1.0}]
    }
    rect m3 [dict get $::spine vss] [expr {$low - 0.2}] [tcl::mathfunc::max {*}$floor] [expr {$low + $highest + 0.2}]
    reach vss $low
    return [expr {$low - 2.5}]
}

# Units of equal size and gate, placed from the middle outwards with the
# smallest group first, so that every group shares one centroid
proc centred {entries} {
    set groups {}
    foreach entry $entries {
        dict lappend groups [lindex $entry 5 0] $entry
    }
    set order [lsort -command {apply {{a b} {expr {[llength $a] - [llength $b]}}}} [dict values $groups]]
    set units [concat {*}$order]
    set n [llength $units]
    set slots [lrepeat $n {}]
    set middle [expr {$n / 2}]
    foreach unit $units i [lseq 0 [expr {$n - 1}]] {
        set offset [expr {($i + 1) / 2}]
        lset slots [expr {$i % 2 ? $middle - $offset : $middle + $offset}] $unit
    }
    return $slots
}

# a row's entries: matched units centred between dummies, then the rest
proc arranged {cell parts scope names dummy_net} {
    set sizes {}
    foreach part $parts {
        lassign [unit_sizes $cell $part $scope] w l nf
        set gate [lindex [nets $cell $part $names] 1]
        dict lappend sizes [list $w $l $nf $gate] $part
    }
    set entries {}
    set matched {}
    dict for {key group} $sizes {
        lassign $key w l nf
        if {[llength $group] > 1 && $nf == 1} {
            set matched [concat $matched [lmap part $group {unit $cell $part $scope $names}]]
        } elseif {$nf > 1 && $l >= 0.26} {
            foreach part $group {lappend entries [fingers $cell $part $scope $names]}
        } else {
            foreach part $group {
                for {set i 0} {$i < $nf} {incr i} {
                    lappend entries [unit $cell $part $scope $names [expr {$i % 2}]]
                }
            }
        }
    }
    if {$matched ne ""} {
        set entries [list [dummy [lindex $matched 0] $dummy_net] {*}[centred $matched] \
            [dummy [lindex $matched 0] $dummy_net] {*}$entries]
    }
    return $entries
}

# the nets of a row's stripes and gates, in the order they first appear
proc net_order {entries} {
    set up {}
    set down {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "r"} {
            lappend up [lindex $entry 4]
            lappend down [lindex $entry 5]
        } else {
            lappend down [lindex $entry 4]
            lappend up {*}[lindex $entry 5]
        }
    }
    return [list $up $down]
}

proc unique {items} {
    set seen {}
    foreach item $items {
        if {$item ni $seen} {lappend seen $item}
    }
    return $seen
}

# returns the block's right edge
proc bias {x0} {
    set scope [scope bias_split]

    # bias_split's ports as the bias subcircuit ties them
    set names {}
    foreach port [dict get $::cells bias_split ports] net [lindex [dict get $::cells bias parts xsplit] 0] {
        if {$port ne $net} {dict set names $port $net}
    }

    # Parts by kind; a transistor's row follows its type and length
    set kinds {}
    dict for {part value} [dict get $::cells bias_split parts] {
        set model [lindex $value 1]
        if {[string match *pfet* $model]} {
            dict lappend kinds pfet $part
        } elseif {[string match *nfet* $model]} {
            dict lappend kinds [expr {[size bias_split $part l $scope] < 0.26 ? "short" : "long"}] $part
        } elseif {[string match *res_* $model]} {
            dict lappend kinds poly $part
        } elseif {[string match *cap_mim* $model]} {
            dict lappend kinds mim $part
        } elseif {$model eq "parray_dn"} {
            dict lappend kinds array $part
        } else {
            error "bias: no place for $part ($model)"
        }
    }

    set rows {}
    dict set rows pfet [arranged bias_split [dict get $kinds pfet] $scope $names vdd]
    dict set rows short [arranged bias_split [dict get $kinds short] $scope $names vss]
    dict set rows long [arranged bias_split [dict get $kinds long] $scope $names vss]

    # Poly: the gate-bias resistor and the zq arrays' legs, their switches below
    set polys [lmap part [dict get $kinds poly] {poly bias_split $part $scope $names}]
    set switches {}
    foreach array [dict get $kinds array] {
        set inner [scope parray_dn [call bias_split $array]]
        set map {}
        foreach port [dict get $::cells parray_dn ports] net [nets bias_split $array $names] {
            dict set map $port $net
        }
        foreach part [dict keys [dict get $::cells parray_dn parts]] {
            foreach net [lindex [dict get $::cells parray_dn parts $part] 0] {
                if {![dict exists $map $net]} {dict set map $net ${array}_$net}
            }
            if {[string match *nfet* [lindex [dict get $::cells parray_dn parts $part] 1]]} {
                lappend switches [unit parray_dn $part $inner $map]
            } else {
                lappend polys [poly parray_dn $part $inner $map]
            }
        }
    }
    dict set rows poly $polys
    dict set rows switch [list [dummy [lindex $switches 0] vss] {*}$switches [dummy [lindex $switches 0] vss]]

    set caps {}
    foreach part [dict get $kinds mim] {
        lassign [nets bias_split $part $names] upper lower
        set split [expr {int(ceil([size bias_split $part w $scope] / 30.0))}]
        for {set i 0} {$i < $split * $split} {incr i} {
            lappend caps [list $part $upper $lower $split]
        }
    }

    # Spines for every net but the zq gates, ports first and vss last so that
    # the capacitor floors reach it without crossing another
    set all {}
    dict for {row entries} $rows {
        lappend all {*}[concat {*}[net_order $entries]]
    }
    lappend all {*}[lmap cap $caps {lindex $cap 1}] {*}[lmap cap $caps {lindex $cap 2}]
    set ports [lrange [dict get $::cells bias ports] 0 5]
    set free [unique [lsearch -all -inline -not -glob [concat $ports $all] zq*]]
    set free [lsearch -all -inline -not -exact $free vss]
    set ::spine {}
    set column [expr {$x0 + 0.8}]
    foreach net [list {*}$free vss] {
        dict set ::spine $net $column
        set column [expr {$column + 1.0}]
    }
    set start [expr {$column + 0.5}]

    # Rows top down, then the capacitors in two rows
    set y 0
    set right $start
    foreach {row tapnet gap} {pfet vdd 0.3 short vss 0.5 long vss 0.5 poly vss 0.6 switch vss 0.6} {
        set entries [dict get $rows $row]
        lassign [net_order $entries] up down
        lassign [row $start $y $gap $tapnet [unique $up] [unique $down] $entries] y end
        set right [expr {max($right, $end)}]
    }
    foreach net [dict keys $::track_at zq*] {
        lassign [dict get $::track_at $net] x level
        hwire m2 $level [expr {$x - 1.2}] $x 0.38
        pin $net metal2 [expr {$x - 1.0}] $level
    }
    set caps [lsort -command {apply {{a b} {expr {($a ne "vss") - ($b ne "vss")}}}} -index 2 $caps]
    set widths [lmap cap $caps {expr {[size bias_split [lindex $cap 0] w $scope] / [lindex $cap 3] + 4.4}}]
    set total [tcl::mathop::+ {*}$widths]
    set sum 0
    set half 0
    foreach width $widths {
        if {$sum + $width > $total / 2.0 + 5.0} break
        set sum [expr {$sum + $width}]
        incr half
    }
    set y [mim_row bias_split $scope $start $y [lrange $caps 0 $half-1]]
    set y [mim_row bias_split $scope $start $y [lrange $caps $half end]]

    # Buses and shield
    dict for {net level} $::bus_y {
        via 3 [dict get $::spine $net] $level
        reach $net $level
    }
    set level [expr {([lindex $::shield_y 0] + [lindex $::shield_y 1]) / 2.0}]
    via 3 [dict get $::spine vss] $level
    reach vss $level
    spines [list bgood bgood]
    return [expr {$right + 2.0}]
}

# ------------------------------------------------------------------------------
# Edges, buses and shield
# ------------------------------------------------------------------------------

# line ports on m5, each node's risers joined at the top or bottom edge
proc edges {} {
    set top [expr {$::forward_y + [tcl::mathfunc::max {*}[lmap port $::forward_ports {lindex $port 3}]] + 4.5}]
    set port_y [expr {$top - 1.5}]
    set risers {}
    foreach port $::forward_ports {
        lassign $port net cx cy
        vwire m4 $cx $cy $port_y 1.2
        via 4 $cx $port_y
        dict lappend risers $net $cx
    }
    dict for {net xs} $risers {
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        rect m5 [expr {$left - 1.5}] [expr {$port_y - 1.5}] [expr {$right + 1.5}] [expr {$port_y + 1.5}]
        pin $net metal5 [expr {($left + $right) / 2.0}] $port_y
    }
    set port_y [expr {[tcl::mathfunc::min {*}$::lowest] - 3.0}]
    foreach port $::return_ports {
        lassign $port net cx cy
        vwire m4 $cx $cy $port_y 1.2
        via 4 $cx $port_y
        rect m5 [expr {$cx - 1.5}] [expr {$port_y - 1.5}] [expr {$cx + 1.5}] [expr {$port_y + 1.5}]
        pin $net metal5 $cx [expr {$port_y - 1.0}]
    }
}

proc buses {left right} {
    dict for {net level} $::bus_y {
        hwire m4 $level $left $right 1.0
        pin $net metal4 [expr {$left + 1.0}] $level
    }
    lassign $::shield_y low high
    rect m4 $left $low $right $high
    rect m5 $left $low $right $high
    for {set x [expr {$left + 1.0}]} {$x < $right - 1.0} {set x [expr {$x + 4.0}]} {
        via 4 $x [expr {($low + $high) / 2.0}]
    }
    pin vss metal5 [expr {$left + 3.0}] [expr {($low + $high) / 2.0}]
}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

set lowest        {}
set return_ports  {}
set forward_ports {}
set track_at      {}

proc draw {} {
    load $::top_name -force
    units internal
    snap internal
    if {$::top_name eq "tap_slice"} {
        buses 0 [slice 0 0]
    } elseif {$::top_name eq "bias"} {
        buses 0 [bias 0]
    } else {
        set x [bias 0]
        for {set k 0} {$k < 8} {incr k} {
            set x [slice $k $x]
        }
        buses 0 $x
    }
    if {$::forward_ports ne ""} {
        edges
    }
    select top cell
    gds write $::gds_path
}

# A failure must stop the batch run with its cause rather than leave Magic
# waiting at its prompt.
if {[catch draw]} {
    puts stderr "tap_array.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
