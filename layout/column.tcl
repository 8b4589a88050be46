# topsram8 critical column, drawn from nothing by make layout

drc off
snap internal
file mkdir build/layout
cd build/layout

# drawing helpers, coordinates in um
set dx 0.0
set dy 0.0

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
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.185}] [expr {$x + 0.2}] [expr {$y + 0.185}]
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
# bit cell, 4.0 x 3.0 um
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
rect metal1 1.915 0.405 2.075 1.295
rect metal1 1.89 1.005 2.1 1.295
rect metal1 2.285 0.49 2.55 0.85
rect metal1 1.915 1.625 2.075 1.885
rect metal1 1.915 1.65 2.55 1.86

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

# vertical tracks: WBL, VDD, WBLB, VSS shield, RBL; SL on Metal4
vtrack metal2 -1.175 0 3.0
vtrack metal2 0.0 0 3.0
vtrack metal2 1.175 0 3.0
vtrack metal2 1.585 0 3.0
vtrack metal2 1.995 0 3.0
vtrack metal4 2.405 0 3.0
foreach {x y} {-1.175 2.35 1.175 0.65 0.0 0.65 0.0 2.35 1.585 0.26 1.585 2.35 1.995 1.15} {
    cut via1 $x $y 0.1
}

# word-line risers to Metal3, SL riser to Metal4
vtrack metal2 -0.715 1.33 2.07
vtrack metal2 0.715 0.955 1.995
vtrack metal2 2.405 0.56 1.295
vtrack metal2 2.405 1.61 2.545
foreach {x y} {-0.715 1.9 0.715 1.1 2.405 0.705 2.405 1.755} {
    cut via1 $x $y 0.1
}
foreach {x y} {-0.715 1.85 0.715 1.85 2.405 1.15 2.405 2.4} {
    cut via2 $x $y 0.1
}
rect metal3 2.24 2.2 2.57 2.65
cut via3 2.405 2.4 0.1

# word lines across the cell
htrack metal3 1.15 -1.4 2.6
htrack metal3 1.85 -1.4 2.6

save bitcell

# ---------------------------------------------------------------------------
# periphery: one transistor a row, gate contact on the right, source, gate and
# drain each on its own Metal1 lane out to the Metal2 column of its net

set dx 0.0
set dy 0.0
set ycur -1.3
set run_type ""

proc column_x {index} {return [expr {0.225 + 0.41 * $index}]}

proc lane {net y x1 x2} {
    global cols spans
    set x [column_x $cols($net)]
    set lo [expr {min($x1, $x - 0.145)}]
    set hi [expr {max($x2, $x + 0.145)}]
    if {$hi - $lo < 0.6} {set lo [expr {$hi - 0.6}]}
    rect metal1 $lo [expr {$y - 0.08}] $hi [expr {$y + 0.08}]
    via1 $x $y
    lappend spans($net) $y
}

# N-well over each run of pmos rows; nmos keeps 0.31 um from it
proc start_row {type} {
    global ycur run_type run_top
    set well [expr {$type eq "pmos" ? "nwell" : "pwell"}]
    if {$run_type ne "" && $well ne $run_type} {
        close_run
        set ycur [expr {$ycur - 0.45}]
    }
    if {$run_type ne $well} {set run_top $ycur}
    set run_type $well
}

proc close_run {} {
    global ycur run_type run_top
    if {$run_type eq "nwell"} {
        rect nwell 1.2 [expr {$ycur + 0.25 - 0.31}] 3.0 [expr {$run_top + 0.31}]
    }
    set run_type ""
}

proc mos {type width length source gate drain} {
    global ycur
    start_row $type
    set diff [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    set stretch [expr {($length - 0.13) / 2.0}]
    set yd [expr {$ycur - 0.15}]
    set yg [expr {$yd - 0.37 - $stretch}]
    set ys [expr {$yg - 0.37 - $stretch}]
    set x2 [expr {2.0 + $width / 2.0}]
    set x1 [expr {$x2 - max($width, 0.3)}]

    # diffusion, dog-bone where the device is narrower than a contact
    rect $diff $x1 [expr {$ys - 0.15}] $x2 [expr {$ys + 0.15}]
    rect $diff $x1 [expr {$yd - 0.15}] $x2 [expr {$yd + 0.15}]
    rect $diff [expr {$x2 - $width}] [expr {$ys + 0.15}] $x2 [expr {$yd - 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$ys - 0.08}] [expr {$x2 - 0.07}] [expr {$ys + 0.08}]
    rect $contact [expr {$x1 + 0.07}] [expr {$yd - 0.08}] [expr {$x2 - 0.07}] [expr {$yd + 0.08}]

    # gate and its contact
    set half [expr {max($length, 0.3) / 2.0}]
    rect poly [expr {$x2 - $width - 0.18}] [expr {$yg - $length / 2.0}] [expr {$x2 + 0.37}] [expr {$yg + $length / 2.0}]
    rect poly [expr {$x2 + 0.07}] [expr {$yg - $half}] [expr {$x2 + 0.37}] [expr {$yg + $half}]
    cut polycont [expr {$x2 + 0.22}] $yg

    lane $source $ys [expr {$x1 + 0.02}] [expr {$x2 - 0.02}]
    lane $gate $yg [expr {$x2 + 0.09}] [expr {$x2 + 0.35}]
    lane $drain $yd [expr {$x1 + 0.02}] [expr {$x2 - 0.02}]
    set ycur [expr {$ys - 0.4}]
}

proc tap {type net} {
    global ycur
    start_row [expr {$type eq "nsd" ? "pmos" : "nmos"}]
    set y [expr {$ycur - 0.15}]
    rect $type 1.6 [expr {$ycur - 0.3}] 2.6 $ycur
    rect [string index $type 0]sc 1.67 [expr {$y - 0.08}] 2.53 [expr {$y + 0.08}]
    lane $net $y 1.62 2.58
    set ycur [expr {$ycur - 0.55}]
}

# Metal2 column for every net of the block, one via a lane
proc tracks {} {
    global spans cols
    foreach net [array names spans] {
        set x [column_x $cols($net)]
        set top [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.145}]
        set bottom [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.145}]
        if {$top - $bottom < 0.72} {set bottom [expr {$top - 0.72}]}
        vtrack metal2 $x $bottom $top
        lappend used($cols($net)) [list $bottom $top $net]
        set ends($net) [list $x $bottom $top]
    }
    foreach index [array names used] {
        set pieces [lsort -real -index 0 $used($index)]
        for {set i 1} {$i < [llength $pieces]} {incr i} {
            lassign [lindex $pieces [expr {$i - 1}]] b0 t0 n0
            lassign [lindex $pieces $i] b1 t1 n1
            if {$b1 < $t0 + 0.21} {error "column $index: $n0 and $n1 overlap"}
        }
    }
    return [array get ends]
}

proc block {name columns rows} {
    global cols spans ends ycur
    load $name
    array unset cols
    array unset spans
    array set cols {VDD 3 VSS 7}
    array set cols $columns
    foreach row $rows {{*}$row}
    close_run
    set ends($name) [tracks]
    save $name
}

block precharge {RBL 8 PCB 1} {
    {mos pmos 0.6 0.13 VDD PCB RBL}
    {tap nsd VDD}
}

block sense {RBL 8 SN 0 LN 1 SO 2 SSL 4 SSLB 5 F1 6 F2 6} {
    {mos pmos 0.6 0.13 VDD RBL SN}
    {mos pmos 0.15 1.0 VDD SN RBL}
    {mos pmos 0.3 0.13 LN SSLB SN}
    {mos pmos 0.6 0.13 VDD LN SO}
    {mos pmos 0.15 0.13 VDD SO F1}
    {mos pmos 0.15 0.13 F1 SSL LN}
    {tap nsd VDD}
    {mos nmos 0.3 0.13 LN SSL SN}
    {mos nmos 0.3 0.13 VSS LN SO}
    {mos nmos 0.15 0.13 F2 SSLB LN}
    {mos nmos 0.15 0.13 VSS SO F2}
    {mos nmos 0.15 0.26 VSS RBL SN}
    {tap psd VSS}
}

block footer {SL 8 CS 0 SDE 1 NA 2 NSEL 4 SEL 5} {
    {mos nmos 1.0 0.13 VSS SEL SL}
    {mos nmos 0.5 0.13 SL NSEL VDD}
    {mos nmos 0.15 0.13 VSS CS NSEL}
    {mos nmos 0.15 0.13 VSS SDE NSEL}
    {mos nmos 0.15 0.13 VSS NSEL SEL}
    {tap psd VSS}
    {mos pmos 0.3 0.13 VDD CS NA}
    {mos pmos 0.3 0.13 NA SDE NSEL}
    {mos pmos 0.3 0.13 VDD NSEL SEL}
    {tap nsd VDD}
}

# the WBL and WBLB drivers are drawn alike, row for row
block wdriver {WBL 0 F1 0 WBLB 6 F2 6 EN 1 ENB 2 D 8 LN 4 X 5} {
    {mos pmos 0.3 0.13 VDD EN ENB}
    {mos pmos 0.3 0.13 LN ENB D}
    {mos pmos 0.3 0.13 VDD LN X}
    {mos pmos 0.15 0.13 VDD X F1}
    {mos pmos 0.15 0.13 F1 EN LN}
    {mos pmos 0.8 0.13 VDD X WBL}
    {mos pmos 0.8 0.13 VDD LN WBLB}
    {tap nsd VDD}
    {mos nmos 0.6 0.13 VSS X WBL}
    {mos nmos 0.6 0.13 VSS LN WBLB}
    {mos nmos 0.3 0.13 LN EN D}
    {mos nmos 0.15 0.13 VSS LN X}
    {mos nmos 0.15 0.13 F2 ENB LN}
    {mos nmos 0.15 0.13 VSS X F2}
    {mos nmos 0.15 0.13 VSS EN ENB}
    {tap psd VSS}
}
set bottom $ycur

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
foreach cell {precharge sense footer wdriver} {
    getcell $cell child 0 0 parent 0 0
}
set top 48.0

# array tracks into the periphery columns; the jogs are staggered to keep M2 spacing
vtrack metal2 0.225 -0.3 0
via2 0.225 -0.3
vtrack metal2 2.575 -0.3 0
via2 2.575 -0.3
vtrack metal3 2.575 -1.0 -0.3
htrack metal3 -0.9 2.475 2.785
vtrack metal2 3.395 -0.4 0
htrack metal2 -0.3 3.295 3.605
vtrack metal2 2.985 -0.9 0
htrack metal2 -0.8 2.885 3.195
vtrack metal2 1.4 -0.6 0
vtrack metal2 1.455 $bottom -0.4
vtrack metal2 3.095 $bottom -0.7
vtrack metal4 3.805 -0.6 0
htrack metal4 -0.5 3.405 3.905

# periphery feeds: RBL to the sense stage, WBL and WBLB to the write driver, SL to the footer
lassign [dict get $ends(sense) RBL] x y1 y2
vtrack metal2 3.505 $y1 -0.2
lassign [dict get $ends(wdriver) WBL] x y1 y2
vtrack metal3 0.225 [expr {$y2 - 0.145}] -0.3
via2 0.225 [expr {$y2 - 0.145}]
lassign [dict get $ends(wdriver) WBLB] x y1 y2
vtrack metal3 2.685 [expr {$y2 - 0.145}] -0.8
via2 2.685 [expr {$y2 - 0.145}]
lassign [dict get $ends(footer) SL] x y1 y2
vtrack metal4 3.505 [expr {$y2 - 0.145}] -0.4
via23 3.505 [expr {$y2 - 0.145}]

# the neighbours' bit lines at the column pitch
foreach x {0.225 2.575 3.395} {
    vtrack metal2 [expr {$x - 4.0}] $bottom $top
    vtrack metal2 [expr {$x + 4.0}] $bottom $top
}

# ports, in the order of the schematic
set index 1
foreach {name x} {WBL 0.225 WBLB 2.575 RBL 3.395} {
    pin $name metal2 [expr {$x - 0.1}] 46.0 [expr {$x + 0.1}] 46.4 $index
    incr index
}
foreach {name block} {CS footer SDE footer PCB precharge SSL sense SSLB sense D wdriver EN wdriver SO sense} {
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
foreach side {L R} offset {-4.0 4.0} {
    foreach {name x} {WBL 0.225 WBLB 2.575 RBL 3.395} {
        set x [expr {$x + $offset}]
        pin ${name}_$side metal2 [expr {$x - 0.1}] 46.0 [expr {$x + 0.1}] 46.4 $index
        incr index
    }
}

save column
gds write column.gds
quit -noprompt
