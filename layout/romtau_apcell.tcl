# romtau_apcell: one gm-C all-pass delay cell, drawn for IHP SG13G2
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/romtau_apcell.tcl

# the file sources itself under catch, so that a failing step ends the batch run with
# exit status 1 instead of leaving Magic at its prompt
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} message]} {
        puts stderr "romtau_apcell: $message"
        exit 1
    }
    exit 0
}

# device sizes: total width (um), finger count and, where it is not 0.13 um, gate length
array set size {
    M1   {32    16}
    M2   {16     8}
    M3   {12.4   4}
    M2C  {20     8}
    M3C  {28     8}
    M4   {52    16}
    M5   {52.9  16}
    M4R  {120   24}
    MT   {24     6 0.5}
    MSC  {3.3    2}
    MSL  {4.4    2}
    TD0  {0.62   1}  TS0  {2.48   1}  TB0  {0.62   1}  TT0  {2.48   1}
    TD1  {1.24   2}  TS1  {4.96   2}  TB1  {1.24   2}  TT1  {4.96   2}
    TD2  {2.48   4}  TS2  {9.92   4}  TB2  {2.48   4}  TT2  {9.92   4}
    S0   {1      1}
    S1   {2      2}
    S2   {4      4}
}
set rlin_w 1.0
set rlin_l 0.84
set mim_side 2.4

set outdir build/layout
set cellname romtau_apcell

# drawing rules (um)
set pitch    0.54
set cont     0.16
set denc     0.07
set m1col    0.26
set padoff   0.26
set islgap   0.5
set tapgap   0.6
set space2   0.3
set nwenc    0.31
set wellsep  1.8

proc ongrid {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc finger_width {dev} {
    global size
    lassign $size($dev) w ng
    set fw [ongrid [expr {double($w) / $ng}]]
    if {abs($fw * $ng - $w) > 0.005 * $w} {
        error "$dev: w = $w over ng = $ng is off the 5 nm grid"
    }
    return $fw
}

proc fingers {dev} {
    global size
    return [lindex $size($dev) 1]
}

# cut stack over a rectangle; metals are drawn to its edges, cuts 0.05 inside
set cuts {m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}
proc stack {from to x1 y1 x2 y2} {
    global cuts
    set i [lsearch $cuts $from]
    set j [lsearch $cuts $to]
    for {set k $i} {$k <= $j} {incr k 2} {
        rect [lindex $cuts $k] $x1 $y1 $x2 $y2
    }
    set inset 0.05
    if {$to eq "m6"} { set inset 0.1 }
    for {set k [expr {$i + 1}]} {$k < $j} {incr k 2} {
        set layer [lindex $cuts $k]
        set e [expr {$layer eq "via5" ? 0.1 : 0.05}]
        rect $layer [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}]
    }
}

# via from a gate bar up to metal 2 or metal 3
proc barvia {x y top} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$top eq "m3"} {
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# buses: one M2 track per net and channel
proc bus {channel net y1 y2 x1 x2} {
    global buses
    rect m2 $x1 $y1 $x2 $y2
    lappend buses($channel,$net) [list $x1 $y1 $x2 $y2]
}

proc bus_at {channel net x} {
    global buses
    if {![info exists buses($channel,$net)]} { error "no bus $net in channel $channel" }
    foreach seg $buses($channel,$net) {
        lassign $seg x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2} { return [list $y1 $y2] }
    }
    error "bus $net in channel $channel does not reach x = $x"
}

# column pitch for a gate length: contacts keep their spacing to the gate
proc gate_pitch {length} {
    global pitch
    expr {$pitch + $length - 0.13}
}

proc gate_length {dev} {
    global size
    set length [lindex $size($dev) 2]
    expr {$length eq "" ? 0.13 : $length}
}

# vertical extent of a finger of width w, flush with the edge away from the gate contacts
proc finger_y {side y1 y2 w} {
    if {$side eq "bottom"} { return [list [expr {$y2 - $w}] $y2] }
    return [list $y1 [expr {$y1 + $w}]]
}

# a row of fingers on one or more diffusion islands
#   islands: list of {columns gates ?widths?}; a gate named D is a dummy tied to its outer column
#   fingers of different width share the far edge; at a step the wider diffusion reaches
#   0.03 um past the column so that it still extends 0.23 um beyond its own gate (Act.c)
#   side: where the gate contacts are (bottom or top); the columns leave the other way
#   tap: body net for a well or substrate tie at both ends, or empty
#   length: gate length of every finger in the row
proc strip {name type x0 y0 fw side islands tap {length 0.13}} {
    global cont denc m1col padoff islgap tapgap columns gatebars nwenc
    set all {}
    foreach island $islands {
        set widths [lindex $island 2]
        if {$widths eq ""} { set widths [lrepeat [llength [lindex $island 1]] $fw] }
        lappend all $widths
    }
    set fw [tcl::mathfunc::max {*}[concat {*}$all]]
    foreach w [concat {*}$all] {
        if {$w < 2 * $denc + $cont - 1e-6} { error "$name: finger width $w is too narrow" }
    }
    if {$type eq "n"} {
        lassign {ndiff ndc nfet psd psc} diff dcon gate tdiff tcon
    } else {
        lassign {pdiff pdc pfet nsd nsc} diff dcon gate tdiff tcon
    }
    set step [gate_pitch $length]
    set hl [expr {$length / 2.0}]
    set padhalf [expr {max(0.15, $hl)}]
    set y1 $y0
    set y2 [expr {$y0 + $fw}]
    if {$side eq "bottom"} {
        set pady [expr {$y1 - $padoff}]
        set far [expr {$y2 + 0.18}]
    } else {
        set pady [expr {$y2 + $padoff}]
        set far [expr {$y1 - 0.18}]
    }
    set x $x0
    set cols {}
    set fingers {}

    # ties are at least 0.9 um long for the diffusion and implant area rules
    if {$side eq "bottom"} {
        set ty1 $y1
        set ty2 [expr {max($y2, $y1 + 0.9)}]
    } else {
        set ty1 [expr {min($y1, $y2 - 0.9)}]
        set ty2 $y2
    }

    # tie at the start
    if {$tap ne ""} {
        set tx [expr {$x + 0.15}]
        rect $tdiff $x $ty1 [expr {$x + 0.3}] $ty2
        rect $tcon [expr {$tx - 0.08}] [expr {$ty1 + $denc}] [expr {$tx + 0.08}] [expr {$ty2 - $denc}]
        lappend cols [list $tx $tap]
        set x [expr {$x + 0.3 + $tapgap}]
    }

    set first 1
    foreach island $islands widths $all {
        lassign $island nets gates
        if {[llength $nets] != [llength $gates] + 1} { error "$name: columns and gates disagree" }
        if {!$first} { set x [expr {$x + $islgap}] }
        set first 0
        set n [llength $gates]
        set xa $x
        set xb [expr {$x + 0.3 + $n * $step}]
        for {set i 0} {$i < $n} {incr i} {
            lassign [finger_y $side $y1 $y2 [lindex $widths $i]] fy1 fy2
            set w [lindex $widths $i]
            set dx1 [expr {$xa + 0.15 + $i * $step}]
            set dx2 [expr {$dx1 + $step}]
            if {$i == 0} {
                set dx1 [expr {$dx1 - 0.15}]
            } elseif {[lindex $widths $i-1] < $w} {
                set dx1 [expr {$dx1 - 0.03}]
            }
            if {$i == $n - 1} {
                set dx2 [expr {$dx2 + 0.15}]
            } elseif {[lindex $widths $i+1] < $w} {
                set dx2 [expr {$dx2 + 0.03}]
            }
            rect $diff $dx1 $fy1 $dx2 $fy2
        }
        for {set i 0} {$i <= $n} {incr i} {
            set cx [expr {$xa + 0.15 + $i * $step}]
            set wl [lindex $widths [expr {max($i - 1, 0)}]]
            set wr [lindex $widths [expr {min($i, $n - 1)}]]
            lassign [finger_y $side $y1 $y2 [expr {min($wl, $wr)}]] cy1 cy2
            rect $dcon [expr {$cx - 0.08}] [expr {$cy1 + $denc}] [expr {$cx + 0.08}] [expr {$cy2 - $denc}]
            lappend cols [list $cx [lindex $nets $i] [expr {$cy1 + $denc}] [expr {$cy2 - $denc}]]
        }
        for {set i 0} {$i < $n} {incr i} {
            set gx [expr {$xa + 0.15 + ($i + 0.5) * $step}]
            set g [lindex $gates $i]
            lassign [finger_y $side $y1 $y2 [lindex $widths $i]] fy1 fy2
            rect poly [expr {$gx - $hl}] $far [expr {$gx + $hl}] $pady
            rect poly [expr {$gx - $padhalf}] [expr {$pady - 0.15}] [expr {$gx + $padhalf}] [expr {$pady + 0.15}]
            rect $gate [expr {$gx - $hl}] $fy1 [expr {$gx + $hl}] $fy2
            rect pc [expr {$gx - 0.08}] [expr {$pady - 0.08}] [expr {$gx + 0.08}] [expr {$pady + 0.08}]
            rect m1 [expr {$gx - 0.13}] [expr {$pady - 0.13}] [expr {$gx + 0.13}] [expr {$pady + 0.13}]
            if {$g eq "D"} {
                # dummy gate strapped to its outer column
                set ox [expr {$i == 0 ? $gx - $step / 2.0 : $gx + $step / 2.0}]
                set cy [expr {$side eq "bottom" ? $y1 + $denc : $y2 - $denc}]
                rect m1 [expr {$ox - 0.13}] $cy [expr {$ox + 0.13}] $pady
                rect m1 $ox [expr {$pady - 0.13}] $gx [expr {$pady + 0.13}]
                set g ""
            }
            lappend fingers [list $gx $g]
        }
        set x $xb
    }

    # tie at the end
    if {$tap ne ""} {
        set x [expr {$x + $tapgap}]
        set tx [expr {$x + 0.15}]
        rect $tdiff $x $ty1 [expr {$x + 0.3}] $ty2
        rect $tcon [expr {$tx - 0.08}] [expr {$ty1 + $denc}] [expr {$tx + 0.08}] [expr {$ty2 - $denc}]
        lappend cols [list $tx $tap]
        set x [expr {$x + 0.3}]
    }

    if {$type eq "p"} {
        rect nwell [expr {$x0 - $nwenc}] [expr {min($y1, $ty1) - $nwenc}] [expr {$x + $nwenc}] [expr {max($y2, $ty2) + $nwenc}]
    }

    # gate bars over runs of fingers on the same net
    set bars {}
    set run {}
    foreach f [concat $fingers [list {0 ""}]] {
        lassign $f gx g
        if {[llength $run] && ($g ne [lindex $run 0] || $g eq "")} {
            lassign $run rg rx1 rx2
            rect m1 [expr {$rx1 - 0.13}] [expr {$pady - 0.13}] [expr {$rx2 + 0.13}] [expr {$pady + 0.13}]
            if {$rx1 == $rx2} {
                set grow [expr {$side eq "bottom" ? -0.23 : 0.23}]
                rect m1 [expr {$rx1 - 0.13}] $pady [expr {$rx2 + 0.13}] [expr {$pady + $grow}]
            }
            lappend bars [list $rg $rx1 $rx2]
            set run {}
        }
        if {$g eq ""} { continue }
        if {[llength $run]} { lset run 2 $gx } else { set run [list $g $gx $gx] }
    }
    set columns($name) [list $side $y1 $y2 $cols]
    set gatebars($name) [list $pady $bars]
    return $x
}

# room that Magic's contact cuts (0.16 um at 0.34 um, centred) leave at each end of a contact
proc cut_room {length} {
    set n [expr {int(($length + 0.18) / 0.34 + 1e-6)}]
    expr {($length - (0.34 * $n - 0.18)) / 2.0}
}

# straps from every column of a strip to its bus in a channel
#   short: nets whose straps end at the near edge of their bus, away from their neighbours
#   skip: nets joined over the fingers instead (see cross_bar)
# Over the fingers a column keeps only its contact's metal, as narrow as the cuts, to keep its
# neighbours further off. The strap widens 0.35 um before the contact's end, and where the cuts
# leave less than 0.05 um at an end, that end widens too (M1.c1).
proc strap {name channel {short {}} {skip {}}} {
    global columns m1col
    lassign $columns($name) side y1 y2 cols
    set hx [expr {$m1col / 2.0}]
    foreach c $cols {
        lassign $c cx net ky1 ky2
        if {$ky1 eq ""} {
            set ky1 [expr {$y1 + 0.07}]
            set ky2 [expr {$y2 - 0.07}]
            set wide 1
        } else {
            set wide [expr {[cut_room [expr {$ky2 - $ky1}]] < 0.055}]
        }
        # a narrow neck shorter than 0.3 um between two wide ends would leave notches (M1.b)
        set pads {}
        if {$wide && $ky2 - $ky1 < 1.0} {
            set pads [list [list $ky1 $ky2] [list $ky1 $ky2]]
        } elseif {$wide} {
            lappend pads [list $ky1 [expr {$ky1 + 0.35}]] [list [expr {$ky2 - 0.35}] $ky2]
        }
        if {$net in $skip} {
            foreach p $pads { rect m1 [expr {$cx - $hx}] [lindex $p 0] [expr {$cx + $hx}] [lindex $p 1] }
            continue
        }
        lassign [bus_at $channel $net $cx] by1 by2
        if {$net in $short} {
            if {$side eq "bottom"} {
                set by2 [expr {$by1 + 0.45}]
            } else {
                set by1 [expr {$by2 - 0.45}]
            }
        }
        if {$side eq "bottom"} {
            set pads [lrange $pads 0 0]
            rect m1 [expr {$cx - $hx}] [expr {$ky2 - 0.35}] [expr {$cx + $hx}] $by2
        } else {
            set pads [lrange $pads 1 1]
            rect m1 [expr {$cx - $hx}] $by1 [expr {$cx + $hx}] [expr {$ky1 + 0.35}]
        }
        foreach p $pads { rect m1 [expr {$cx - $hx}] [lindex $p 0] [expr {$cx + $hx}] [lindex $p 1] }
        rect via1 [expr {$cx - $hx}] [expr {$by1 + 0.05}] [expr {$cx + $hx}] [expr {$by2 - 0.05}]
    }
}

# x of every column of a net in the given strips
proc net_columns {net args} {
    global columns
    set xs {}
    foreach name $args {
        foreach c [lindex $columns($name) 3] {
            if {[lindex $c 1] eq $net} { lappend xs [lindex $c 0] }
        }
    }
    return $xs
}

proc strip_top {args} {
    global columns
    set top {}
    foreach name $args { lappend top [lindex $columns($name) 2] }
    return [tcl::mathfunc::max {*}$top]
}

proc bar {name net} {
    global gatebars
    lassign $gatebars($name) pady bars
    foreach b $bars {
        if {[lindex $b 0] eq $net} { return [list $pady [lindex $b 1] [lindex $b 2]] }
    }
    error "$name has no gate bar $net"
}

# an M2 bar across the fingers of one or more strips, on a via at every column of its net
proc cross_bar {channel net y1 y2 x2 args} {
    global m1col
    set xs [net_columns $net {*}$args]
    set hx [expr {$m1col / 2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $hx}]
    if {$x2 eq ""} { set x2 [expr {[tcl::mathfunc::max {*}$xs] + $hx}] }
    bus $channel $net $y1 $y2 $x1 $x2
    foreach x $xs {
        rect m1 [expr {$x - $hx}] [expr {$y1 + 0.05}] [expr {$x + $hx}] [expr {$y2 - 0.05}]
        rect via1 [expr {$x - $hx}] [expr {$y1 + 0.05}] [expr {$x + $hx}] [expr {$y2 - 0.05}]
    }
}

# a single cut of via2 to via4 with its landing on the metals either side
proc cut {layer x y} {
    set below [dict get {via2 m2 via3 m3 via4 m4} $layer]
    set above [dict get {via2 m3 via3 m4 via4 m5} $layer]
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# vertical M3 link with a via to each listed bus
proc link {x w y1 y2 hits} {
    set h [expr {$w / 2.0}]
    rect m3 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    foreach hit $hits {
        lassign $hit channel net
        lassign [bus_at $channel $net $x] by1 by2
        rect via2 [expr {$x - $h + 0.05}] [expr {$by1 + 0.05}] [expr {$x + $h - 0.05}] [expr {$by2 - 0.05}]
    }
}

# columns of one device chain sharing diffusion where the outer nets agree
#   devices: list of {dev net_a net_b gate}; net_b is the net shared between devices
proc chain {devices} {
    set islands {}
    set nets {}
    set gates {}
    set widths {}
    foreach d $devices {
        lassign $d dev a b g
        set n [fingers $dev]
        if {[llength $nets] && [lindex $nets end] eq $b} {
            set cur $b
        } else {
            if {[llength $nets]} { lappend islands [list $nets $gates $widths] }
            set cur [expr {$n % 2 ? $a : $b}]
            set nets [list $cur]
            set gates {}
            set widths {}
        }
        for {set i 0} {$i < $n} {incr i} {
            set cur [expr {$cur eq $a ? $b : $a}]
            lappend nets $cur
            lappend gates $g
            lappend widths [finger_width $dev]
        }
    }
    lappend islands [list $nets $gates $widths]
    return $islands
}

# pairs of fingers sharing a drain, sources on the outer columns
#   widths: finger width of each kind; a dummy takes its neighbour's
proc pairs {source order drains gate dummies widths} {
    set nets [list $source]
    set gates {}
    set fws {}
    foreach k $order {
        lappend nets [dict get $drains $k] $source
        lappend gates $gate $gate
        lappend fws [dict get $widths $k] [dict get $widths $k]
    }
    if {$dummies} {
        set nets [concat $source $nets $source]
        set gates [concat D $gates D]
        # dummies as wide as the widest finger, so that their straps meet the row's far edge
        set widest [tcl::mathfunc::max {*}$fws]
        set fws [concat $widest $fws $widest]
    }
    return [list $nets $gates $fws]
}

# interleave two pair counts evenly, a first
proc interleave {na nb} {
    set total [expr {$na + $nb}]
    set seq [lrepeat $total a]
    for {set j 0} {$j < $nb} {incr j} {
        lset seq [expr {int(round(($j + 0.5) * $total / double($nb) - 0.5))}] b
    }
    return $seq
}

proc island_widths {islands} {
    set widths {}
    foreach island $islands { lappend widths {*}[lindex $island 2] }
    return $widths
}

# row origin that puts the far edge of the widest finger at top
proc top_aligned {top islands} {
    expr {$top - [tcl::mathfunc::max {*}[island_widths $islands]]}
}

proc strip_width {n tap islands {length 0.13}} {
    global islgap tapgap
    set w [expr {($islands - 1) * $islgap + $islands * 0.3 + $n * [gate_pitch $length]}]
    if {$tap} { set w [expr {$w + 2 * (0.3 + $tapgap)}] }
    return $w
}

proc span {islands tap {length 0.13}} {
    set n 0
    foreach island $islands { incr n [llength [lindex $island 1]] }
    return [strip_width $n $tap [llength $islands] $length]
}

# a Metal2 gate line joining the gate bars of two strips and leaving at the left
# edge as a pin; returns the line's top edge
proc gate_line {net left right} {
    lassign [bar $left $net] lpady lx1 lx2
    lassign [bar $right $net] rpady rx1 rx2
    set pady [expr {max($lpady, $rpady)}]

    # the strip with the shorter fingers reaches the line through its gate bar, widened upwards
    foreach {bpady bx1 bx2} [list $lpady $lx1 $lx2 $rpady $rx1 $rx2] {
        if {$bpady < $pady} {
            rect m1 [expr {$bx1 - 0.13}] [expr {$bpady - 0.13}] [expr {$bx2 + 0.13}] [expr {$pady + 0.13}]
        }
    }
    set y1 [expr {$pady - 0.3}]
    set y2 [expr {$pady + 0.3}]
    rect m2 0 $y1 [expr {$rx2 + 0.13}] $y2
    rect via1 [expr {$lx1 - 0.08}] [expr {$pady - 0.1}] [expr {$lx2 + 0.08}] [expr {$pady + 0.1}]
    rect via1 [expr {$rx1 - 0.08}] [expr {$pady - 0.1}] [expr {$rx2 + 0.08}] [expr {$pady + 0.1}]
    pin $net m2 0 $y1 0.6 $y2
    return $y2
}

# tracks bottom up: {net height ?x1 x2? ?space below?}
proc track_stack {channel y0 x1 x2 tracks} {
    global space2
    set y $y0
    foreach t $tracks {
        lassign $t net h tx1 tx2 gap
        if {$tx1 eq ""} { lassign [list $x1 $x2] tx1 tx2 }
        if {$gap ne ""} { set y [expr {$y + $gap - $space2}] }
        bus $channel $net $y [expr {$y + $h}] $tx1 $tx2
        set y [expr {$y + $h + $space2}]
    }
    return [expr {$y - $space2}]
}

drc off
cellname delete $cellname
load $cellname -force
select top cell
box values 0 0 0 0

set edge 0.3
foreach dev {M1 M2 M3 M2C M3C M4 M5 M4R MT} { set fw($dev) [finger_width $dev] }

# finger plans of every row
set td [chain [list {TD0 td0 dl out} {TD1 td1 dl out} {TD2 td2 dl out}]]
set ts [chain [list {TS0 td0 vss g0} {TS1 td1 vss g1} {TS2 td2 vss g2}]]
set tb [chain [list {TB0 tb0 dl vbias} {TB1 tb1 dl vbias} {TB2 tb2 dl vbias}]]
set tt [chain [list {TT0 tb0 vss gn0} {TT1 tb1 vss gn1} {TT2 tb2 vss gn2}]]
set msc [chain [list {MSC dl vss vcancel} {MSL dl vss vlead}]]

foreach dev {M1 M2 M3} {
    if {[fingers $dev] % 2} { error "$dev needs an even finger count" }
}
set pairs1 [expr {[fingers M1] / 2}]
set pairs2 [expr {[fingers M2] / 2}]
set left1 [expr {($pairs1 + 1) / 2}]
set left2 [expr {($pairs2 + 1) / 2}]
set drains {a d4 b d2}
set inwidths [dict create a $fw(M1) b $fw(M2)]
set left [pairs vss [interleave $left1 $left2] $drains in 0 $inwidths]
set right [pairs vss [lreverse [interleave [expr {$pairs1 - $left1}] [expr {$pairs2 - $left2}]]] $drains in 0 $inwidths]
# dummies at the two row ends only
lassign $left nets gates fws
set left [list [concat vss $nets] [concat D $gates] [concat [lindex $fws 0] $fws]]
lassign $right nets gates fws
set right [list [concat $nets vss] [concat $gates D] [concat $fws [lindex $fws end]]]
set npair3 [expr {[fingers M3] / 2}]
set order3 {}
for {set i 0} {$i < $npair3} {incr i} { lappend order3 c }
set mid [pairs vss $order3 {c dl} out 0 [dict create c $fw(M3)]]

foreach dev {M4 M5 M4R M2C M3C MT} {
    if {[fingers $dev] % 2} { error "$dev needs an even finger count" }
}
set n2c [fingers M2C]
set n3c [fingers M3C]
set m2c [list [pairs d2 [lrepeat [expr {$n2c / 2}] o] {o out} vcas 0 [dict create o $fw(M2C)]]]
set m3c [list [pairs dl [lrepeat [expr {$n3c / 2}] o] {o out} vcas 0 [dict create o $fw(M3C)]]]
set n4 [expr {[fingers M4] / 2}]
set n5 [expr {[fingers M5] / 2}]
set order {}
if {$n4 == $n5 && $n4 % 2 == 0} {
    for {set i 0} {$i < $n4 / 2} {incr i} { lappend order a b b a }
} else {
    set order [interleave $n4 $n5]
}
set pmos [list [pairs vdd $order {a dm b out} g4 1 [dict create a $fw(M4) b $fw(M5)]]]
set n4r [expr {[fingers M4R] / 2}]
set m4r [list [pairs dm [lrepeat $n4r o] {o d4} vcasp 1 [dict create o $fw(M4R)]]]
set mt [list [pairs vdd [lrepeat [expr {[fingers MT] / 2}] o] {o dl} vtrim 1 [dict create o $fw(MT)]]]
set sw [chain [list {S0 b0 vdd dn0} {S1 b1 vdd dn1} {S2 b2 vdd dn2}]]

# cell width: the widest row or the capacitor array
set x_c 0.85
set x_a 0.6
set x_d2 0.6
set rx [ongrid 1.2]
set ring_right [expr {$rx + $rlin_w + 1.2}]
set x_d4 [ongrid [expr {$ring_right + 0.5}]]
set x_d1 [ongrid [expr {$ring_right + 1.0}]]
set mt_gap 0.8
set rows [list \
    [expr {$x_c + [span $td 1] + [span $ts 0] + [span $tb 0] + [span $tt 0] + [span $msc 1] + 4 * $islgap}] \
    [expr {$x_a + [span [list $left] 1] + [span [list $mid] 0] + [span [list $right] 1] + 2 * $islgap}] \
    [expr {$x_d1 + [span $pmos 1]}] \
    [expr {$x_d2 + [span $m4r 1] + 2 * $nwenc + $wellsep + 0.2 + [span $sw 1]}] \
    [expr {$x_a + [span [list $left] 1] + $islgap + [span $m3c 0] + $mt_gap + [span $mt 1 [gate_length MT]]}]]

# R_lin stands beside the PMOS pair, placed 2.3 um below the g4 bar, while its ring keeps
# 0.6 um from the M4R well. A longer one lies on its side in a band of its own between the pair
# and M4R, with its d4 end under the d4 link. The generator's guard ring starts 0.18 um left of
# and below the placement point and reaches 1.17 um past each end of the body and 0.74 um past
# each side. The end contacts sit 0.28 um past the body.
set rlin_drop 2.3
# the pair's well reaches over the g4 bar, so that the bar's capacitance goes to vdd
set pairwell 0.6
set ring_offset 0.18
set ring_end 1.17
set ring_side 0.74
set pad_out 0.28
set ring_gap 0.6
set ring_long [expr {$rlin_l + 2 * $ring_end}]
set ring_across [expr {$rlin_w + 2 * $ring_side}]
set ring_rise [expr {$padoff - $rlin_drop - $ring_offset + $ring_long}]
set beside [expr {$ring_rise + $ring_gap <= $pairwell + $wellsep + 1e-6}]
if {!$beside} {
    set band_left [expr {$x_d4 - ($ring_end - $pad_out)}]
    lappend rows [expr {$band_left + $ring_long}]
}

# plates keep at least 3.6 um so the bottom-plate drops and the d4 stack fit under a small unit
set plate_w [expr {max($mim_side + 1.2, 3.6)}]
set mim_pitch [expr {$plate_w + 0.6}]
set mim_cols 6
set mim_x0 0.4
set width [ongrid [expr {max($mim_cols * $mim_pitch + 2 * $mim_x0, [tcl::mathfunc::max {*}$rows] + 1.6)}]]

# substrate rail
rect m1 0 0 $width 1.0
rect psd 0.3 0.2 [expr {$width - 0.3}] 0.8
rect psc 0.45 0.35 [expr {$width - 0.45}] 0.65
pin vss m1 0 0 $width 1.0

# tuner row: gain diodes, vbias sinks, their switches and the canceller. Every strip ends at
# the row's top, so that the interleaved dl and source straps of the short diodes and sinks
# run side by side only over the gap to the channel.
set y_c 1.9
set top_c [expr {$y_c + [tcl::mathfunc::max {*}[island_widths [concat $td $ts $tb $tt $msc]]]}]
set x $x_c
set x_td $x
set x [expr {[strip td n $x [top_aligned $top_c $td] [finger_width TD0] bottom $td vss] + $islgap}]
set x [expr {[strip ts n $x [top_aligned $top_c $ts] [finger_width TS0] bottom $ts ""] + $islgap}]
set x_tb $x
set x [expr {[strip tb n $x [top_aligned $top_c $tb] [finger_width TB0] bottom $tb ""] + $islgap}]
set x [expr {[strip tt n $x [top_aligned $top_c $tt] [finger_width TT0] bottom $tt ""] + $islgap}]
set x_msc $x
set x [strip msc n $x [top_aligned $top_c $msc] [finger_width MSC] bottom $msc vss]

# channel between tuner and input row
set ch_ca [expr {$top_c + 0.3}]
set mid_l [expr {$x_td - 0.2}]
set mid_m [expr {$x_tb - 0.25}]
set mid_r [expr {$x_msc - 0.25}]
# dl sits low, so that its straps stop short of the tuner nodes' tracks
set y $ch_ca
bus ca vss $y [expr {$y + 0.6}] $edge [expr {$width - $edge}]
set y [expr {$y + 1.2}]
set dlcols [net_columns dl td tb msc]
bus ca dl $y [expr {$y + 0.6}] [expr {[tcl::mathfunc::min {*}$dlcols] - 0.3}] [expr {[tcl::mathfunc::max {*}$dlcols] + 0.3}]
set y [expr {$y + 0.9}]
foreach k {0 1 2} {
    bus ca td$k $y [expr {$y + 0.4}] $mid_l [expr {$mid_m - 0.25}]
    bus ca tb$k $y [expr {$y + 0.4}] $mid_m [expr {$mid_r - 0.25}]
    set y [expr {$y + 0.7}]
}
# the top track only holds a short out landing for the M3 gate, drawn with the input row
set y_out_ca $y
set top_ca [expr {$y + 0.8}]
foreach s {td ts tb tt msc} { strap $s ca }

# tuner gates: controls leave at the bottom edge on metal 2
foreach {s net} {ts g0 ts g1 ts g2 tt gn0 tt gn1 tt gn2 tb vbias msc vcancel msc vlead} {
    lassign [bar $s $net] pady bx1 bx2
    set px [expr {($bx1 + $bx2) / 2.0}]
    barvia $px $pady m2
    pin $net m2 [expr {$px - 0.2}] 0 [expr {$px + 0.2}] $pady
}

# input row: M1 and M2 interleaved in two mirrored islands, M3 between them
set y_a [expr {$top_ca + 0.86}]
set x [strip ain_l n $x_a $y_a $fw(M1) bottom [list $left] vss]
set x_mid [expr {$x + $islgap}]
# M3's island drops so that the row keeps the pair's top, and the d4 and d2 straps stay short;
# its gate bar must still lie on the out landing below
set y_m [expr {min($y_a, max($y_a + $fw(M1) - $fw(M3), $y_out_ca + 0.39))}]
set x [strip ain_m n $x_mid $y_m $fw(M3) bottom [list $mid] ""]
set x_mid_end $x
set x [strip ain_r n [expr {$x + $islgap}] $y_a $fw(M1) bottom [list $right] vss]
set top_a [strip_top ain_l ain_m ain_r]

# M3 gate drops onto a short out landing below, which takes the out link
set x_out [expr {$x_mid_end + 0.25}]
lassign [bar ain_m out] pady bx1 bx2
bus ca out $y_out_ca $top_ca [expr {$bx1 - 0.13}] [expr {$x_out + 0.3}]
lassign [bus_at ca out $bx1] oy1 oy2
rect m1 [expr {$bx1 - 0.13}] [expr {$oy1 + 0.0}] [expr {$bx2 + 0.13}] [expr {$pady + 0.13}]
rect via1 [expr {$bx1 - 0.13}] [expr {$oy1 + 0.05}] [expr {$bx2 + 0.13}] [expr {min($oy2, $pady + 0.13) - 0.05}]

# input gate line, joining the two islands and leaving at the left edge
gate_line in ain_l ain_r

# gain diode gates rise on metal 3 and cross to the out landing on metal 4, clear of the channel
lassign [bar td out] pady bx1 bx2
set px [expr {$bx2 - 0.1}]
set py [expr {$y_out_ca + 0.4}]
barvia $px $pady m3
rect m3 [expr {$px - 0.2}] $pady [expr {$px + 0.2}] [expr {$py + 0.2}]
rect m4 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$x_out + 0.2}] [expr {$py + 0.2}]
cut via3 $px $py
cut via3 $x_out $py

# channel between input row and cascodes. d4 takes the lowest track, only as long as its
# columns and link need, with a vdd guard between it and the vss bus. Both lie on an n-well
# tied to vdd, so that the wiring capacitance of d4 goes to vdd rather than to the substrate.
# The d2 and dl tracks reach only their own columns and links, and d2 keeps 0.6 um from vss.
# The trim source's vdd track shares the top height with dl, right of M3C, so its columns
# never meet the input row's.
set w2c [span $m2c 0]
set x_casc2 [expr {$x_mid - 0.8 - $w2c}]
set x_casc3 [expr {$x_casc2 + $w2c + 0.8}]
set x_casc3_end [expr {$x_casc3 + [span $m3c 0]}]
set x_mt [expr {$x_casc3_end + $mt_gap}]
set ch_ab [expr {$top_a + 0.35}]
set d4cols [concat [net_columns d4 ain_l ain_r] $x_d4]
set d4x1 [expr {[tcl::mathfunc::min {*}$d4cols] - 0.6}]
set d4x2 [expr {[tcl::mathfunc::max {*}$d4cols] + 0.6}]
set d2cols [concat [net_columns d2 ain_l ain_r] [expr {$x_casc2 + 0.15}] [expr {$x_casc3 - 0.95}]]
set d2x1 [expr {[tcl::mathfunc::min {*}$d2cols] - 0.3}]
set d2x2 [expr {[tcl::mathfunc::max {*}$d2cols] + 0.3}]
set dlx1 [expr {$x_mid - 0.6}]
set dlx2 [expr {$x_casc3_end + 0.15}]
set top_ab [track_stack ab $ch_ab $edge [expr {$width - $edge}] [list \
    [list d4 1.0 $d4x1 $d4x2] [list guard 0.5 $d4x1 [expr {$width - $edge}]] \
    {vss 0.8} [list d2 0.8 $d2x1 $d2x2 0.6] [list dl 0.6 $dlx1 $dlx2]]]
bus ab vdd [expr {$top_ab - 0.6}] $top_ab [expr {$x_mt - 0.15}] [expr {$width - $edge}]
foreach s {ain_l ain_m ain_r} { strap $s ab d4 }

# cascodes, gates on top; M2C left of the M3 island, M3C from there to the right
set y_b [expr {$top_ab + 0.3}]
strip casc2 n $x_casc2 $y_b $fw(M2C) top $m2c ""
strip casc3 n $x_casc3 $y_b $fw(M3C) top $m3c ""
strap casc2 ab {} out
strap casc3 ab {} out
set vy2 [gate_line vcas casc2 casc3]

# trim source right of M3C in a vdd well of its own, onto the vdd track below;
# vtrim leaves at the right edge
strip trim p $x_mt $y_b $fw(MT) top $mt vdd [gate_length MT]
strap trim ab {} dl

# out joins the drains of M2C and M3C on a bar across their fingers and leaves at the
# right edge, across the trim source
set low [tcl::mathfunc::min $fw(M2C) $fw(M3C) $fw(MT)]
if {$low < 1.6} { error "cascode fingers of $low um leave no room for the out bar" }
set yc [expr {$y_b + $low / 2.0}]
cross_bar casc out [expr {$yc - 0.5}] [expr {$yc + 0.5}] "" casc2 casc3

# the trim source's drains join on a dl bar above the out line, which runs left over M3C and
# drops on metal 3 to the dl track at M3C's end, so that no trim wiring lands on out
set tdy1 [expr {$y_b + $fw(MT) - 1.5}]
set tdy2 [expr {$tdy1 + 0.6}]
if {$tdy1 < $yc + 0.8} { error "trim source fingers of $fw(MT) um leave no room for the dl bar" }
if {$tdy2 > $y_b + $fw(M3C) - 0.1} { error "the dl bar of the trim source would pass over M3C's gate line" }
set x_tdl [expr {$x_casc3_end - 0.05}]
cross_bar trim dl $tdy1 $tdy2 "" trim
bus trim dl $tdy1 $tdy2 [expr {$x_tdl - 0.2}] [lindex $buses(trim,dl) 0 0]
link $x_tdl 0.3 [lindex [bus_at ab dl $x_tdl] 0] $tdy2 {{ab dl} {trim dl}}
rect m2 [lindex $buses(casc,out) end 2] [expr {$yc - 0.2}] $width [expr {$yc + 0.2}]
pin out m2 [expr {$width - 0.6}] [expr {$yc - 0.2}] $width [expr {$yc + 0.2}]
lassign [bar trim vtrim] pady tx1 tx2
barvia $tx2 $pady m2
rect m2 $tx2 [expr {$pady - 0.2}] $width [expr {$pady + 0.2}]
pin vtrim m2 [expr {$width - 0.6}] [expr {$pady - 0.2}] $width [expr {$pady + 0.2}]

# n-well under d4 and the guard, joined to the trim well; 0.32 um keeps it off the input row
lassign [bus_at ab guard $x_mt] gy1 gy2
set well_x2 [expr {$x_mt + 1.0}]
rect nwell [expr {$d4x1 - 0.3}] [expr {$top_a + 0.32}] $well_x2 [expr {$gy2 + 0.3}]
rect nwell [expr {$x_mt - $nwenc}] [expr {$top_a + 0.32}] $well_x2 $y_b

# channel under the PMOS pair, over whichever gate line stands higher: the trim source's
# fingers can be taller than the cascodes'
set ch_bd [expr {max($vy2, [lindex [bar trim vtrim] 0] + 0.2) + 0.3}]
set top_bd [track_stack bd $ch_bd $edge [expr {$width - $edge}] {{dm 1.0} {vdd 0.8}}]

# M4 and M5 interdigitated in the vdd well, gates on top
set y_d1 [expr {$top_bd + 0.3 + $nwenc}]
strip pair4 p $x_d1 $y_d1 $fw(M4) top $pmos vdd
strap pair4 bd {} out
set yc [expr {$y_d1 + $fw(M5) / 2.0}]
cross_bar pair out [expr {$yc - 0.5}] [expr {$yc + 0.5}] "" pair4
set top_d1 [strip_top pair4]
rect nwell [expr {$x_d1 - $nwenc}] $top_d1 [expr {$x_d1 + [span $pmos 1] + $nwenc}] [expr {$top_d1 + $pairwell}]

# M4R in its own well on dm, the bank switches in a vdd well
set y_d2 [expr {$top_d1 + $pairwell + $wellsep + $nwenc}]
if {!$beside} {
    set band_y [ongrid [expr {$top_d1 + $pairwell + $ring_gap}]]
    set y_d2 [expr {max($y_d2, $band_y + $ring_across + $ring_gap + $nwenc)}]
}
set x_d2_end [strip ratio p $x_d2 $y_d2 $fw(M4R) bottom $m4r dm]
set x_sw [expr {$x_d2_end + 2 * $nwenc + $wellsep + 0.2}]
strip switch p $x_sw $y_d2 [finger_width S0] bottom $sw vdd
set top_d2 [strip_top ratio switch]

# channel over M4R and the switches
set ch_d2 [expr {$top_d2 + $nwenc + 0.3}]
set xl2 [expr {$x_d2_end + 0.6}]
set y $ch_d2
bus d2 dm $y [expr {$y + 0.8}] $edge $xl2
bus d2 vdd $y [expr {$y + 0.8}] [expr {$xl2 + 0.4}] [expr {$width - $edge}]
set y [expr {$y + 1.1}]
bus d2 d4 $y [expr {$y + 1.0}] [expr {[tcl::mathfunc::min {*}[net_columns d4 ratio] $x_d4] - 0.6}] $xl2
bus d2 b0 $y [expr {$y + 0.6}] [expr {$x_sw - 0.3}] [expr {$width - $edge}]
set y [expr {$y + 1.3}]
bus d2 b1 $y [expr {$y + 0.6}] [expr {$x_sw - 0.3}] [expr {$width - $edge}]
set y [expr {$y + 0.9}]
bus d2 b2 $y [expr {$y + 0.6}] [expr {$x_sw - 0.3}] [expr {$width - $edge}]
set top_d2ch [expr {$y + 0.6}]
strap ratio d2
strap switch d2

# gate lines of M4R and the switches
lassign [bar ratio vcasp] pady rx1 rx2
set ry1 [expr {$pady - 0.3}]
set ry2 [expr {$pady + 0.3}]
rect m2 0 $ry1 [expr {$rx2 + 0.13}] $ry2
rect via1 [expr {$rx1 - 0.08}] [expr {$pady - 0.1}] [expr {$rx2 + 0.08}] [expr {$pady + 0.1}]
pin vcasp m2 0 $ry1 0.6 $ry2
foreach k {0 1 2} {
    lassign [bar switch dn$k] pady sx1 sx2
    set px [expr {($sx1 + $sx2) / 2.0}]
    barvia $px $pady m3
    rect m3 [expr {$px - 0.2}] 0 [expr {$px + 0.2}] $pady
    pin dn$k m3 [expr {$px - 0.2}] 0 [expr {$px + 0.2}] 0.6
}

# R_lin between g4 and d4; its guard ring is the vss body tie
lassign [bar pair4 g4] g4y g4x1 g4x2
if {$beside} {
    set ry [ongrid [expr {$g4y - $rlin_drop}]]
    box values ${rx}um ${ry}um ${rx}um ${ry}um
} else {
    set ry [ongrid [expr {$band_y + $ring_across / 2.0}]]
    box values ${x_d4}um ${ry}um ${x_d4}um ${ry}um
}
magic::gencell sg13g2::rppd rlin w $rlin_w l $rlin_l bar 0 guard 1 doports 1
# a fixed subcell name instead of the generator's random suffix
cellname rename [instance list celldef rlin] ${cellname}_rlin
select clear
set along [expr {$beside ? 1 : 0}]
if {!$beside} {
    # on its side, then moved so that the left end lands on the d4 link
    select cell rlin
    rotate 90
    select clear
    set ends {}
    foreach t {R1 R2} {
        goto rlin/$t
        lappend ends [lrange [box values] 0 1]
    }
    lassign [lindex [lsort -real -index 0 $ends] 0] end_x end_y
    select cell rlin
    lassign [box values] bx by
    move to [ongrid [expr {$bx + $x_d4 - $end_x}]]um [ongrid [expr {$by + $ry - $end_y}]]um
    select clear
}
set ends {}
foreach t {R1 R2} {
    goto rlin/$t
    lappend ends [lrange [box values] 0 1]
}
set ends [lsort -real -index $along $ends]
lassign [lindex $ends 0] r_lo_x r_lo_y
lassign [lindex $ends 1] r_hi_x r_hi_y

# far end to the nearest point of the g4 bar, near end to d4, on the generator's metal 2 pads.
# On its side an end pad stands 0.86 um tall, and the strap covers its lower half to leave no
# notch against the drop to g4.
set g4x [expr {min(max($r_hi_x, $g4x1), $g4x2)}]
set strap_low [expr {$beside ? 0.2 : 0.45}]
rect m2 [expr {$r_hi_x - 0.2}] [expr {$r_hi_y - $strap_low}] [expr {$g4x + 0.2}] [expr {$r_hi_y + 0.2}]
rect m2 [expr {$g4x - 0.2}] [expr {$g4y - 0.15}] [expr {$g4x + 0.2}] [expr {$r_hi_y + 0.2}]
rect via1 [expr {$g4x - 0.15}] [expr {$g4y - 0.1}] [expr {$g4x + 0.15}] [expr {$g4y + 0.1}]
if {$beside} {
    rect m2 [expr {$r_lo_x - 0.2}] [expr {$r_lo_y - 0.2}] [expr {$x_d4 + 0.3}] [expr {$r_lo_y + 0.2}]
} else {
    rect m2 [expr {$x_d4 - 0.3}] [expr {$r_lo_y - 0.2}] [expr {$x_d4 + 0.3}] [expr {$r_lo_y + 0.2}]
}
rect via2 [expr {$x_d4 - 0.25}] [expr {$r_lo_y - 0.15}] [expr {$x_d4 + 0.25}] [expr {$r_lo_y + 0.15}]

# vss from the rail up both channels to the resistor's ring
set x_vss 0.65
if {$beside} {
    set ring_left [expr {$rx - 0.08}]
} else {
    # the ring's metal starts 0.1 um inside its implant
    set ring_left [expr {$band_left + 0.1}]
}
rect m1 [expr {$x_vss - 0.3}] [expr {$r_lo_y - 0.3}] [expr {$ring_left + 0.16}] [expr {$r_lo_y + 0.3}]
stack m1 m3 [expr {$x_vss - 0.3}] [expr {$r_lo_y - 0.3}] [expr {$x_vss + 0.3}] [expr {$r_lo_y + 0.3}]
stack m1 m3 [expr {$x_vss - 0.3}] 0.2 [expr {$x_vss + 0.3}] 0.8
link $x_vss 0.6 0.2 [expr {$r_lo_y + 0.3}] {{ca vss} {ab vss}}
set x_vss2 [expr {$width - 0.8}]
stack m1 m3 [expr {$x_vss2 - 0.5}] 0.2 [expr {$x_vss2 + 0.5}] 0.8
link $x_vss2 1.0 0.2 [lindex [bus_at ab vss $x_vss2] 1] {{ca vss} {ab vss}}

# vertical links between channels, 1 um wide where the DC current flows
set x [expr {$x_mid - 0.25}]
link $x 0.5 [lindex [bus_at ca dl $x] 0] [lindex [bus_at ab dl $x] 1] {{ca dl} {ab dl}}
link $x_out 0.5 [lindex [bus_at ca out $x_out] 0] [lindex [bus_at casc out $x_out] 1] {{ca out} {casc out}}
link $x_out 1.0 [lindex [bus_at casc out $x_out] 0] [lindex [bus_at pair out $x_out] 1] {{casc out} {pair out}}
link $x_d4 1.0 [lindex [bus_at ab d4 $x_d4] 0] [lindex [bus_at d2 d4 $x_d4] 1] {{ab d4} {d2 d4}}

# metal 1 shield on vdd under the d4 link, from the ab channel's upper tracks past the bd
# vdd bus to the top of the PMOS pair
lassign [bus_at bd vdd $x_d4] sy1 sy2
rect m1 [expr {$x_d4 - 0.7}] [lindex $buses(ab,dl) 0 1] [expr {$x_d4 + 0.7}] $sy2
rect m1 [expr {$x_d4 - 0.15}] $sy1 [expr {$x_d4 + 0.7}] $top_d1
rect via1 [expr {$x_d4 - 0.6}] [expr {$sy1 + 0.05}] [expr {$x_d4 + 0.6}] [expr {$sy2 - 0.05}]
set x_dm 8.4
link $x_dm 1.0 [lindex [bus_at bd dm 1] 0] [lindex [bus_at d2 dm $x_dm] 1] {{bd dm} {d2 dm}}
# the second vdd link stands between the dn1 and dn2 lines, clear of the out bar over the pair
lassign [bar switch dn1] pady sx1 sx2
set x1 [expr {($sx1 + $sx2) / 2.0}]
lassign [bar switch dn2] pady sx1 sx2
set x2 [expr {($sx1 + $sx2) / 2.0}]
set x_vdd [expr {($x1 + $x2) / 2.0}]
if {$x2 - $x_vdd < 0.81} { error "no room for the vdd link between dn1 and dn2" }
link $x_vdd 0.6 [lindex [bus_at bd vdd 1] 0] [lindex [bus_at d2 vdd $x_vdd] 1] {{bd vdd} {d2 vdd}}

# capacitor bank: 2 x 4 common-centroid core with a dummy column at each end
#   row 1: C2 X  C1 C2
#   row 0: C2 C1 C0 C2
set unit_at {
    0,0 X  0,1 X
    1,0 b2 1,1 b2
    2,0 b1 2,1 X
    3,0 b0 3,1 b1
    4,0 b2 4,1 b2
    5,0 X  5,1 X
}
set band0 [expr {$top_d2ch + 0.4}]
set band_pitch 0.8
set y_arr [expr {$band0 + 2 * $band_pitch + 0.5 + 1.3}]
set mimcc_enc 0.2
proc col_x {c} { global mim_x0 mim_pitch; expr {$mim_x0 + $c * $mim_pitch} }
proc row_y {r} { global y_arr mim_pitch; expr {$y_arr + $r * $mim_pitch} }
set po [expr {($mim_pitch - $plate_w) / 2.0}]
set mo [expr {$po + ($plate_w - $mim_side) / 2.0}]
set co [expr {$mo + $mimcc_enc}]
set cw [expr {$mim_side - 2 * $mimcc_enc}]
set tw [expr {max($cw, 1.64)}]
set to [expr {$mo + ($mim_side - $tw) / 2.0}]
set top_strip [expr {[row_y 2] + 0.3}]
foreach {key net} $unit_at {
    lassign [split $key ,] c r
    set x0 [col_x $c]
    set y0 [row_y $r]
    set py2 [expr {$y0 + $po + $plate_w}]
    if {$net eq "X"} { set py2 $top_strip }
    rect m5 [expr {$x0 + $po}] [expr {$y0 + $po}] [expr {$x0 + $po + $plate_w}] $py2
    rect mimcap [expr {$x0 + $mo}] [expr {$y0 + $mo}] [expr {$x0 + $mo + $mim_side}] [expr {$y0 + $mo + $mim_side}]
    rect mimcc [expr {$x0 + $co}] [expr {$y0 + $co}] [expr {$x0 + $co + $cw}] [expr {$y0 + $co + $cw}]
    set ty2 [expr {$y0 + $to + $tw}]
    if {$net eq "X"} { set ty2 [expr {$top_strip + 1.5}] }
    rect m6 [expr {$x0 + $to}] [expr {$y0 + $to}] [expr {$x0 + $to + $tw}] $ty2
}

# dummy tops and bottoms meet on the vdd strip above the bank
rect m5 0 $top_strip $width [expr {$top_strip + 1.5}]
foreach c {0 2 5} {
    set x [expr {[col_x $c] + $to + $tw / 2.0}]
    rect via5 [expr {$x - 0.4}] [expr {$top_strip + 0.35}] [expr {$x + 0.4}] [expr {$top_strip + 1.15}]
}
pin vdd m5 0 $top_strip $width [expr {$top_strip + 1.5}]

# top plates: row 0 joined across, row 1 tied down in the outer core columns
set r0 [row_y 0]
set r1 [row_y 1]
rect m6 [expr {[col_x 1] + $to}] [expr {$r0 + $to}] [expr {[col_x 4] + $to + $tw}] [expr {$r0 + $to + $tw}]
foreach c {1 3 4} {
    rect m6 [expr {[col_x $c] + $to}] [expr {$r0 + $to}] [expr {[col_x $c] + $to + $tw}] [expr {$r1 + $to + $tw}]
}

# d4 enters the bank through a stack left of the bottom-plate band
set sx [expr {[col_x 1] + $to + 0.82}]
set padtop [expr {$r0 + $po - 0.3}]
rect m6 [expr {$sx - 0.82}] [expr {$padtop - 1.25}] [expr {$sx + 0.82}] [expr {$r0 + $to + 0.1}]
stack m5 m6 [expr {$sx - 0.5}] [expr {$padtop - 1.0}] [expr {$sx + 0.5}] $padtop
lassign [bus_at d2 d4 $sx] dy1 dy2
stack m2 m5 [expr {$sx - 0.3}] $dy1 [expr {$sx + 0.3}] [expr {$padtop - 0.2}]

# bottom plates: metal 4 drops to a metal 3 band, which lands on the switch buses
set band_net {b0 0 b1 1 b2 2}
set reach [dict create]
set far 0
foreach {key net} $unit_at {
    if {$net eq "X"} { continue }
    lassign [split $key ,] c r
    set x [expr {[col_x $c] + $po + $plate_w - ($r == 0 ? 1.0 : 0.4)}]
    set y0 [row_y $r]
    set by [expr {$band0 + [dict get $band_net $net] * $band_pitch}]
    rect m4 [expr {$x - 0.15}] $by [expr {$x + 0.15}] [expr {$y0 + $po + 0.5}]
    rect via4 [expr {$x - 0.1}] [expr {$y0 + $po + 0.05}] [expr {$x + 0.1}] [expr {$y0 + $po + 0.45}]
    rect via3 [expr {$x - 0.1}] [expr {$by + 0.05}] [expr {$x + 0.1}] [expr {$by + 0.45}]
    if {![dict exists $reach $net] || $x < [dict get $reach $net]} { dict set reach $net $x }
    set far [expr {max($far, $x)}]
}

# drops step right from b0 to b2 so that none crosses a lower band line
set base [expr {max($x_sw + 0.6, $far + 0.6)}]
set drop_x [dict create b0 $base b1 [expr {$base + 0.75}] b2 [expr {$base + 1.5}]]
foreach net {b0 b1 b2} {
    set by [expr {$band0 + [dict get $band_net $net] * $band_pitch}]
    set dx [dict get $drop_x $net]
    rect m3 [expr {[dict get $reach $net] - 0.2}] $by [expr {$dx + 0.25}] [expr {$by + 0.5}]
    lassign [bus_at d2 $net $dx] ny1 ny2
    rect m3 [expr {$dx - 0.25}] $ny1 [expr {$dx + 0.25}] [expr {$by + 0.5}]
    rect via2 [expr {$dx - 0.2}] [expr {$ny1 + 0.05}] [expr {$dx + 0.2}] [expr {$ny2 - 0.05}]
}

# vdd from the three channels up into the right dummy column and so to the strip
set vx [expr {[col_x 5] + $po + $plate_w - 0.5}]
set band_top [expr {$band0 + 2 * $band_pitch + 0.5}]
lassign [bus_at d2 vdd $vx] vy1 vy2
link $vx 1.0 [lindex [bus_at ab guard $vx] 0] $band_top {{ab guard} {ab vdd} {bd vdd} {d2 vdd}}
rect m4 [expr {$vx - 0.5}] $vy1 [expr {$vx + 0.5}] [expr {$r1 + $po + 0.5}]
rect via3 [expr {$vx - 0.4}] [expr {$vy1 + 0.05}] [expr {$vx + 0.4}] [expr {$band_top - 0.05}]
foreach r {0 1} {
    set y0 [row_y $r]
    rect via4 [expr {$vx - 0.4}] [expr {$y0 + $po + 0.05}] [expr {$vx + 0.4}] [expr {$y0 + $po + 0.45}]
}

# resistor implant block, which Magic does not write for rppd
select clear
if {$beside} {
    set ex1 [expr {$r_lo_x - $rlin_w / 2.0 - 0.18}]
    set ex2 [expr {$r_lo_x + $rlin_w / 2.0 + 0.18}]
    set ey1 [expr {$r_lo_y - 0.4}]
    set ey2 [expr {$r_hi_y + 0.4}]
} else {
    set ex1 [expr {$r_lo_x - 0.4}]
    set ex2 [expr {$r_hi_x + 0.4}]
    set ey1 [expr {$r_lo_y - $rlin_w / 2.0 - 0.18}]
    set ey2 [expr {$r_lo_y + $rlin_w / 2.0 + 0.18}]
}
property MASKHINTS_EXTBLOCK "[ongrid $ex1] [ongrid $ey1] [ongrid $ex2] [ongrid $ey2]"

set height [expr {$top_strip + 1.5}]
puts "romtau_apcell: [format %.2f $width] x [format %.2f $height] um, [format %.1f [expr {$width * $height}]] um2"

select top cell
file mkdir $outdir
gds write $outdir/$cellname.gds
quit -noprompt
