# topsram8 critical column, drawn from nothing by make layout

drc off
snap internal
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]

# drawing helpers, coordinates in um
set dx 0.0
set dy 0.0

# Column pitch. The 0.4 um beyond the cell's devices hold the VSS track that shields the RBL
# riser from the next column's WBL (R33).
set pitch 4.4

proc rect {layer x1 y1 x2 y2} {
    global dx dy
    box [expr {$x1 + $dx}]um [expr {$y1 + $dy}]um [expr {$x2 + $dx}]um [expr {$y2 + $dy}]um
    paint $layer
}

# Magic's via tiles are 0.2 um square and it writes the 0.19 um cut inside them,
# so vias are painted with half = 0.1 and contacts with the default 0.08.
proc cut {layer x y {half 0.08}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with its Metal1 and Metal2 landings, end caps along x on Metal1
proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    cut via1 $x $y 0.1
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    cut via2 $x $y 0.1
}

# via2 and via3 stacked, with a Metal3 landing large enough for M3.d
proc via23 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    cut via2 $x $y 0.1
    cut via3 $x $y 0.1
}

proc vtrack {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc htrack {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    global dx dy
    box [expr {$x1 + $dx}]um [expr {$y1 + $dy}]um [expr {$x2 + $dx}]um [expr {$y2 + $dy}]um
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# bit cell, 4.4 x 3.0 um
# The cross-coupled pair is point-symmetric about (1.4, 1.5), so Q and QB see the
# same devices and wires. The read stack sits right of the QB half. Coordinates
# below are taken from the pair's centre, x = 1.4 in the cell.

load bitcell
set dx 1.4
set dy 0.0

# wells and taps
rect nwell -0.715 0 0.715 3.0
rect nsd -0.405 2.55 -0.105 3.0
cut nsc -0.255 2.74
rect psd 1.85 2.2 2.15 3.0
cut psc 2.0 2.35

# diffusion: n1 p1 | p2 n2 | read stack
rect ndiff -1.325 0.5 -1.025 0.8
rect ndiff -1.225 0.8 -1.025 1.35
rect ndiff -1.325 1.35 -1.025 2.5
rect pdiff -0.405 0.5 -0.105 0.8
rect pdiff -0.405 0.8 -0.255 1.35
rect pdiff -0.405 1.35 -0.105 1.65
rect pdiff 0.105 1.35 0.405 1.65
rect pdiff 0.255 1.65 0.405 2.2
rect pdiff 0.105 2.2 0.405 2.5
rect ndiff 1.025 0.5 1.325 1.65
rect ndiff 1.025 1.65 1.225 2.2
rect ndiff 1.025 2.2 1.325 2.5
rect ndiff 1.845 0.385 2.145 1.905

# inverter gates, with the cross-couple contacts between the pull-ups
rect poly -1.405 1.035 0.0 1.165
rect poly -0.15 0.95 0.15 1.25
rect poly 0.0 1.835 1.405 1.965
rect poly -0.15 1.75 0.15 2.05

# write access gates
rect poly -1.505 1.835 -0.715 1.965
rect poly -0.865 1.75 -0.565 2.05
rect poly 0.715 1.035 1.505 1.165
rect poly 0.565 0.95 0.865 1.25

# read stack gates, M7 on QB and M8 on RWL
rect poly 1.435 1.35 1.735 1.65
rect poly 1.585 1.435 2.325 1.565
rect poly 1.665 0.725 2.365 0.855
rect poly 2.215 0.555 2.515 0.855

# Metal1: supplies and bit-line landings
rect metal1 -1.255 0.18 1.73 0.34
rect metal1 -1.255 0.18 -1.095 0.78
rect metal1 1.44 0.155 1.73 0.365
rect metal1 -0.385 0.545 0.145 0.755
rect metal1 -0.385 2.245 0.385 2.455
rect metal1 -0.335 2.4 -0.175 2.87
rect metal1 1.045 2.245 2.13 2.455
rect metal1 -1.32 2.245 -0.87 2.455
rect metal1 0.87 0.545 1.32 0.755

# Metal1: storage nodes
rect metal1 -1.255 1.37 -1.095 1.63
rect metal1 -1.255 1.42 -0.125 1.58
rect metal1 -0.335 1.42 -0.175 1.98
rect metal1 -0.335 1.82 0.13 1.98
rect metal1 1.095 1.37 1.255 1.63
rect metal1 0.125 1.42 1.665 1.58
rect metal1 1.505 1.37 1.665 1.63
rect metal1 0.175 1.02 0.335 1.58
rect metal1 -0.13 1.02 0.335 1.18

# Metal1: word lines and read port
rect metal1 -0.915 1.785 -0.515 2.015
rect metal1 0.515 0.985 0.915 1.215
rect metal1 2.285 0.49 2.55 0.85
rect metal1 1.89 1.455 2.1 1.885

# RBL leaves the M8 drain around the SL contact to its riser at the cell's edge
rect metal1 1.915 0.405 2.075 1.23
rect metal1 1.915 1.03 2.51 1.23
rect metal1 2.3 1.03 2.51 2.175

# contacts
foreach {x y} {-1.175 0.65 -1.175 1.5 -1.175 2.35 1.175 0.65 1.175 1.5 1.175 2.35 1.995 0.535 1.995 1.755} {
    cut ndiffc $x $y
}
foreach {x y} {-0.255 0.65 -0.255 1.5 0.255 1.5 0.255 2.35} {
    cut pdiffc $x $y
}
foreach {x y} {0.0 1.1 0.0 1.9 -0.715 1.9 0.715 1.1 1.585 1.5 2.365 0.705} {
    cut polycont $x $y
}

# vertical tracks: WBL, VDD, WBLB, VSS shield, SL; RBL on Metal4
vtrack metal2 -1.175 0 3.0
vtrack metal2 0.0 0 3.0
vtrack metal2 1.175 0 3.0
vtrack metal2 1.585 0 3.0
vtrack metal2 1.995 0 3.0
vtrack metal4 2.405 0 3.0
foreach {x y} {-1.175 2.35 1.175 0.65 0.0 0.65 0.0 2.35 1.585 0.26 1.585 2.35 1.995 1.6} {
    cut via1 $x $y 0.1
}

# word-line risers to Metal3, RBL riser to Metal4
# The RBL via sits 0.43 um above the SL via. Magic's GDS reader merges via1 cuts
# that stand side by side at the 0.22 um minimum, which would short RBL to SL.
vtrack metal2 -0.715 1.33 2.07
vtrack metal2 0.715 0.955 1.995
vtrack metal2 2.405 0.56 1.295
vtrack metal2 2.405 1.885 2.605
foreach {x y} {-0.715 1.9 0.715 1.1 2.405 0.705 2.405 2.03} {
    cut via1 $x $y 0.1
}
foreach {x y} {-0.715 1.85 0.715 1.85 2.405 1.15 2.405 2.4} {
    cut via2 $x $y 0.1
}
rect metal3 2.24 2.2 2.57 2.65
cut via3 2.405 2.4 0.1

# VSS shield between the RBL riser and the next column's WBL
vtrack metal2 2.815 0 3.0

# word lines across the cell
htrack metal3 1.15 -1.4 [expr {$pitch - 1.4}]
htrack metal3 1.85 -1.4 [expr {$pitch - 1.4}]

save bitcell

# ---------------------------------------------------------------------------
# periphery: pmos strip on the left in the N-well, nmos strip on the right.
# A block is a list of levels 0.37 um apart, each a contact row or a gate row
# across both strips, and every net has a Metal2 column it reaches by Metal1.

set dx 0.0
set dy 0.0
set xp 1.69
set xn 2.42
set ytop -0.14

# a net's column, or the one after @ in names such as SSLB@3.395
proc column_x {net} {
    global cols
    lassign [split $net @] name x
    if {$x eq ""} {set x $cols($name)}
    return $x
}

proc lane {net y x1 x2} {
    global spans
    set x [column_x $net]
    set lo [expr {min($x1, $x - 0.145)}]
    set hi [expr {max($x2, $x + 0.145)}]
    if {$hi - $lo < 0.6} {
        set mid [expr {($lo + $hi) / 2.0}]
        set lo [expr {$mid - 0.3}]
        set hi [expr {$mid + 0.3}]
    }
    rect metal1 $lo [expr {$y - 0.08}] $hi [expr {$y + 0.08}]
    via1 $x $y
    lappend spans([lindex [split $net @] 0]@$x) $y
}

# p pieces grow left from xp, n pieces right from xn
proc strip {side width} {
    global xp xn
    if {$side eq "p"} {return [list [expr {$xp - $width}] $xp]}
    return [list $xn [expr {$xn + $width}]]
}

proc gate_width {level side} {
    if {[lindex $level 0] ne "g"} {return 0}
    set gate [lindex $level [expr {$side eq "p" ? 1 : 2}]]
    if {$gate eq ""} {return 0}
    return [lindex $gate 1]
}

# half the length a gate row adds beyond the 0.13 um pitch
proc extra {level} {
    set length 0.13
    if {[lindex $level 0] eq "g"} {
        foreach gate [lrange $level 1 2] {
            if {[llength $gate] > 2} {set length [expr {max($length, [lindex $gate 2])}]}
        }
    }
    return [expr {($length - 0.13) / 2.0}]
}

# contacts: NET, +NET for a well tap, - for a node left uncontacted
proc contact_row {level above below y} {
    set pieces {}
    foreach side {p n} net [lrange $level 1 2] {
        if {$net eq "" || $net eq "-"} {continue}
        if {[string index $net 0] eq "+"} {
            set net [string range $net 1 end]
            set width 0.9
            set diff [expr {$side eq "p" ? "nsd" : "psd"}]
        } else {
            set width [expr {max(0.3, [gate_width $above $side], [gate_width $below $side])}]
            set diff [expr {$side eq "p" ? "pdiff" : "ndiff"}]
        }
        lassign [strip $side $width] x1 x2
        rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        rect [dict get {pdiff pdiffc ndiff ndiffc nsd nsc psd psc} $diff] \
            [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
        lappend pieces [list $net [expr {$x1 + 0.02}] [expr {$x2 - 0.02}]]
    }
    if {[llength $pieces] == 2 && [lindex $pieces 0 0] eq [lindex $pieces 1 0]} {
        set pieces [list [list [lindex $pieces 0 0] [lindex $pieces 0 1] [lindex $pieces 1 2]]]
    }
    foreach piece $pieces {lane [lindex $piece 0] $y [lindex $piece 1] [lindex $piece 2]}
}

# gates: {net width ?length? ?pad?}, the pad l or m on the p side, m or r on the n side;
# one net on both sides makes one poly line
proc gate_row {p n y above below} {
    global xp xn
    set shared [expr {$p ne "" && $n ne "" && [lindex $p 0] eq [lindex $n 0]}]
    set middle [expr {($xp + $xn) / 2.0}]
    foreach side {p n} gate [list $p $n] {
        if {$gate eq ""} {continue}
        lassign $gate net width length pad
        if {$length eq ""} {set length 0.13}
        lassign [strip $side $width] x1 x2
        rect [expr {$side eq "p" ? "pdiff" : "ndiff"}] $x1 $below $x2 $above
        set left [expr {$x1 - 0.18}]
        set right [expr {$x2 + 0.18}]
        if {$shared && $side eq "p"} {set right $middle}
        if {$shared && $side eq "n"} {set left $middle}
        switch $pad {
            l {set cx [expr {$x1 - 0.22}]}
            m {set cx [expr {$side eq "p" ? $xp + 0.22 : $xn - 0.22}]}
            r {set cx [expr {$x2 + 0.22}]}
            default {set cx ""}
        }
        if {$cx ne ""} {
            set left [expr {min($left, $cx - 0.15)}]
            set right [expr {max($right, $cx + 0.15)}]
            set half [expr {max($length, 0.3) / 2.0}]
            rect poly [expr {$cx - 0.15}] [expr {$y - $half}] [expr {$cx + 0.15}] [expr {$y + $half}]
            cut polycont $cx $y
            lane $net $y [expr {$cx - 0.13}] [expr {$cx + 0.13}]
        }
        rect poly $left [expr {$y - $length / 2.0}] $right [expr {$y + $length / 2.0}]
    }
}

# Metal2 column for every net of the block, from its first via to its last
proc tracks {} {
    global spans cols
    set ends {}
    foreach key [lsort [array names spans]] {
        lassign [split $key @] net x
        set top [expr {[tcl::mathfunc::max {*}$spans($key)] + 0.145}]
        set bottom [expr {[tcl::mathfunc::min {*}$spans($key)] - 0.145}]
        if {$top - $bottom < 0.72} {set bottom [expr {$top - 0.72}]}
        vtrack metal2 $x $bottom $top
        lappend used($x) [list $bottom $top $net]
        if {[info exists cols($net)] && $x == $cols($net)} {dict set ends $net [list $x $bottom $top]}
    }
    foreach x [array names used] {
        set pieces [lsort -real -index 0 $used($x)]
        for {set i 1} {$i < [llength $pieces]} {incr i} {
            lassign [lindex $pieces [expr {$i - 1}]] b0 t0 n0
            lassign [lindex $pieces $i] b1 t1 n1
            if {$b1 < $t0 + 0.21} {error "column $x: $n0 and $n1 overlap"}
        }
    }
    return $ends
}

# levels: {c P N} contacts, {g P N} gates, {s ?{net x1 x2}?} a spacer, which can
# carry a Metal1 strap between two columns of one net
proc block {name columns levels} {
    global cols spans ends ytop
    load $name
    array unset cols
    array unset spans
    array set cols {VDD 1.4 VSS 2.985}
    array set cols $columns

    set heights {}
    set y [expr {$ytop - 0.46}]
    foreach level $levels {
        if {[llength $heights]} {set y [expr {$y - 0.37 - $last - [extra $level]}]}
        lappend heights $y
        set last [extra $level]
    }

    for {set i 0} {$i < [llength $levels]} {incr i} {
        set level [lindex $levels $i]
        set y [lindex $heights $i]
        set above [lindex $levels [expr {$i - 1}]]
        set below [lindex $levels [expr {$i + 1}]]
        switch [lindex $level 0] {
            c {contact_row $level $above $below $y}
            g {gate_row [lindex $level 1] [lindex $level 2] $y \
                   [lindex $heights [expr {$i - 1}]] [lindex $heights [expr {$i + 1}]]}
            s {
                if {[llength $level] > 1} {
                    lassign [lindex $level 1] net x1 x2
                    lane $net@$x1 $y $x1 $x2
                    lane $net@$x2 $y $x1 $x2
                }
            }
        }
    }

    set bottom [expr {$y - 0.46}]
    rect nwell 0.1 $bottom 2.0 $ytop
    set ends($name) [tracks]
    set ytop $bottom
    save $name
}

# precharge and sense stage share the RBL diffusion, so they are one block
block sense {RBL 3.805 PCB 0.635 SN 1.865 LN 1.865 SSL 2.275 SO 2.275 SSLB 0.225} {
    {c VDD {}}
    {g {PCB 0.6 0.13 l} {}}
    {c RBL {}}
    {g {SN 0.15 1.0 m} {}}
    {c VDD VSS}
    {g {RBL 0.6} {RBL 0.15 0.26 r}}
    {c SN SN}
    {g {SSLB 0.3 0.13 l} {SSL 0.3 0.13 m}}
    {c LN LN}
    {g {SSL 0.15 0.13 m} {SSLB@3.395 0.15 0.13 r}}
    {c - -}
    {g {SO 0.15} {SO 0.15 0.13 m}}
    {c VDD VSS}
    {g {LN 0.6 0.13 m} {LN 0.3}}
    {c SO SO}
    {s {SSLB 0.225 3.395}}
    {c +VDD +VSS}
}

block footer {SL 3.395 NSEL 1.865 SEL 2.275 CS 0.225 SDE 0.635} {
    {c {} VDD}
    {g {} {NSEL 0.5 0.13 m}}
    {c {} SL}
    {g {} {SEL 1.0 0.13 m}}
    {c NSEL VSS}
    {g {SDE 0.3 0.13 l} {SDE 0.15}}
    {c - NSEL}
    {g {CS 0.3 0.13 l} {CS 0.15}}
    {c VDD VSS}
    {g {NSEL 0.3 0.13 m} {NSEL 0.15}}
    {c SEL SEL}
    {s}
    {c +VDD +VSS}
}

# the WBL and WBLB drivers mirror each other about their shared supply row
block wdriver {WBL 0.225 WBLB 0.73 X 1.865 LN 3.395 EN 2.275 ENB 0.225 D 0.635} {
    {c WBL WBL}
    {g {X 0.8 0.13 m} {X 0.6}}
    {c VDD VSS}
    {g {LN 0.8} {LN 0.6 0.13 r}}
    {c WBLB WBLB}
    {s}
    {c ENB ENB}
    {g {EN 0.3 0.13 m} {EN 0.15}}
    {c VDD VSS}
    {g {LN 0.3} {LN 0.15 0.13 r}}
    {c X X}
    {s}
    {c D D}
    {g {ENB 0.3 0.13 l} {EN 0.3 0.13 m}}
    {c LN LN}
    {g {EN 0.15 0.13 m} {ENB@3.805 0.15 0.13 r}}
    {c - -}
    {g {X 0.15 0.13 m} {X 0.15}}
    {c VDD VSS}
    {s {ENB 0.225 3.805}}
    {c +VDD +VSS}
}
set bottom $ytop

# ---------------------------------------------------------------------------
# the column: 16 rows, mirrored so that neighbouring rows face each other

load column
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        getcell bitcell child 0 0 parent 0um [expr {3 * $row}]um
    } else {
        getcell bitcell v child 0 0 parent 0um [expr {3 * $row + 3}]um
    }
}
foreach cell {sense footer wdriver} {
    getcell $cell child 0 0 parent 0 0
}
set top 48.0
rect nwell 0.1 -0.14 2.0 0

# supplies run straight down, WBL and WBLB drop to Metal3, SL rises to Metal4 and RBL comes down from it
vtrack metal2 1.4 $bottom 0
vtrack metal2 2.985 $bottom 0
lassign [dict get $ends(sense) RBL] x y1 y2
vtrack metal4 3.805 [expr {$y2 - 0.145}] 0
via23 3.805 [expr {$y2 - 0.145}]
vtrack metal2 0.225 -0.3 0
via2 0.225 -0.3
lassign [dict get $ends(wdriver) WBL] x y1 y2
vtrack metal3 0.225 [expr {$y2 - 0.145}] -0.3
via2 0.225 [expr {$y2 - 0.145}]
vtrack metal2 2.575 -0.3 0
via2 2.575 -0.3
vtrack metal3 2.575 -0.8 -0.3
htrack metal3 -0.8 0.63 2.675
lassign [dict get $ends(wdriver) WBLB] x y1 y2
vtrack metal3 0.73 [expr {$y2 - 0.145}] -0.8
via2 0.73 [expr {$y2 - 0.145}]
vtrack metal2 3.395 -0.3 0
via23 3.395 -0.3
lassign [dict get $ends(footer) SL] x y1 y2
vtrack metal4 3.395 [expr {$y2 - 0.145}] -0.3
via23 3.395 [expr {$y2 - 0.145}]

# the neighbours' bit lines at the column pitch, and the left neighbour's shield beside WBL
foreach {layer x} {metal2 0.225 metal2 2.575 metal4 3.805} {
    vtrack $layer [expr {$x - $pitch}] $bottom $top
    vtrack $layer [expr {$x + $pitch}] $bottom $top
}
set shield 4.215
vtrack metal2 $shield $bottom 0
vtrack metal2 [expr {$shield - $pitch}] $bottom $top

# both shields join VSS on a Metal1 strap above row 15
set strap [expr {$top + 0.45}]
foreach x [list [expr {$shield - $pitch}] 2.985 $shield] {
    vtrack metal2 $x $top [expr {$strap + 0.25}]
    via1 $x $strap
}
htrack metal1 $strap [expr {$shield - $pitch - 0.145}] $pitch

# ports, in the order of the schematic
set index 1
foreach {name layer x} {WBL metal2 0.225 WBLB metal2 2.575 RBL metal4 3.805} {
    pin $name $layer [expr {$x - 0.1}] 46.0 [expr {$x + 0.1}] 46.4 $index
    incr index
}
foreach {name block} {CS footer SDE footer PCB sense SSL sense SSLB sense D wdriver EN wdriver SO sense} {
    lassign [dict get $ends($block) $name] x y1 y2
    pin $name metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y1 + 0.4}] $index
    incr index
}
foreach {kind y} {RWL 1.15 WWL 1.85} {
    for {set row 0} {$row < 16} {incr row} {
        set line [expr {$row % 2 == 0 ? 3 * $row + $y : 3 * $row + 3 - $y}]
        pin $kind$row metal3 0.3 [expr {$line - 0.1}] 0.7 [expr {$line + 0.1}] $index
        incr index
    }
}
pin VDD metal2 1.3 46.0 1.5 46.4 $index
incr index
pin VSS metal2 2.885 46.0 3.085 46.4 $index
incr index
foreach side {L R} offset [list -$pitch $pitch] {
    foreach {name layer x} {WBL metal2 0.225 WBLB metal2 2.575 RBL metal4 3.805} {
        set x [expr {$x + $offset}]
        pin ${name}_$side $layer [expr {$x - 0.1}] 46.0 [expr {$x + 0.1}] 46.4 $index
        incr index
    }
}

save column
gds write column.gds
quit -noprompt
