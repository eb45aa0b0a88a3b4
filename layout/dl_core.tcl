# SIZES
# Total width, length and finger count of each device, as in cells/dl_core.spice
# and cells/delay_cell.spice.
set size(cell_starve_p)   {11.7 0.15 2}
set size(cell_input_p)    {2.5 0.15 1}
set size(cell_input_n)    {0.85 0.15 1}
set size(cell_starve_n)   {3.75 0.15 1}
set size(cell_plain_p)    {1 0.15 1}
set size(cell_plain_n)    {0.85 0.15 1}
set size(cell_load_p)     {3 0.15 1}
set size(cell_pull_n)     {1.25 0.15 1}

set size(ref_res)         {1 2}
set size(ref_diode)       {4 1 1}
set size(base)            {34.4 1 20}
set size(dac_mirror)      {{1.72 1 1} {3.44 1 2} {6.88 1 4} {13.76 1 8} {27.52 1 16}}
set size(dac_switch)      {{0.42 0.15 1} {0.42 0.15 1} {0.42 0.15 1} {0.6 0.15 1} {1 0.15 1}}
set size(master_p)        {4.05 0.15 1}
set size(copy_p)          {4.05 0.15 1}
set size(master_n)        {1.29 0.15 1}

set size(mux_inv_p)       {1 0.15 1}
set size(mux_inv_n)       {0.42 0.15 1}
set size(mux_gate_p)      {2 0.15 1}
set size(mux_gate_n)      {1 0.15 1}

set size(t0_plain_p)      {1 0.15 1}
set size(t0_plain_n)      {0.85 0.15 1}
set size(t0_load_p)       {3 0.15 1}
set size(t0_pull_n)       {1.25 0.15 1}

set size(added_starve_p)  {11.7 0.15 2}
set size(added_input_p)   {2.5 0.15 1}
set size(added_input_n)   {0.85 0.15 1}
set size(added_starve_n)  {3.75 0.15 1}

# one {p n} pair a stage, input first
set size(tap_stages)      {{{1.09 0.15 1} {0.6 0.15 1}}
                           {{2.5 0.15 1} {0.9 0.15 1}}
                           {{8 0.15 2} {2.9 0.15 2}}}
# the tap inverters of a source unit (b0) and of a sink unit (b8)
set size(end_dummy_0)     {{10 0.15 2} {4 0.15 2}}
set size(end_dummy_8)     {{3 0.15 1} {2 0.15 1}}

set size(nand_p)          {1 0.15 1}
set size(nand_n)          {0.84 0.15 1}
set size(ring_out_p)      {2 0.15 1}
set size(ring_out_n)      {1 0.15 1}

# FLOORPLAN
set gap        0.3   ;# tap ring to tap ring
set pitch      0.8   ;# channel track pitch
set rail_width 0.6


set out_dir build/layout


# GEOMETRY HELPERS
proc snap5 {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 [expr {min($x1, $x2)}]] [snap5 [expr {min($y1, $y2)}]] \
        [snap5 [expr {max($x1, $x2)}]] [snap5 [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y half} {
    set lo [expr {min($x1, $x2) - $half}]
    set hi [expr {max($x1, $x2) + $half}]
    rect $layer $lo [expr {$y - $half}] $hi [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    set lo [expr {min($y1, $y2) - $half}]
    set hi [expr {max($y1, $y2) + $half}]
    rect $layer [expr {$x - $half}] $lo [expr {$x + $half}] $hi
}

# The extra metal of each via is on the sides that the design rules allow
# to be short (directional surround).
proc via1 {x y {dir h}} {
    if {$dir eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    if {$dir eq "h"} {
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# third-metal pads are 0.5 um square to meet the minimum area on their own
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc stack123 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [snap5 [expr {$x - 0.1}]] [snap5 [expr {$y - 0.1}]] [snap5 [expr {$x + 0.1}]] [snap5 [expr {$y + 0.1}]]
    label $name c $layer
    port make
}


# DEVICE CELLS
# A generated device cell is centred on its origin. Every device has its own
# guard ring, with first metal on the side that meets its supply rail.
proc device {name type sizes} {
    global dev cellcache
    lassign $sizes total l nf
    set finger [snap5 [expr {double($total) / $nf}]]
    set dev($name,type) $type
    set dev($name,w) $finger
    set dev($name,l) $l
    set dev($name,nf) $nf
    set key "$type/$finger/$l/$nf"
    if {![info exists cellcache($key)]} {
        units default
        if {$type eq "p"} {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                w $finger l $l nf $nf viagt 100]
            set tap nsc
        } else {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                w $finger l $l nf $nf viagb 100]
            set tap psc
        }
        units microns
        load $cell
        select top cell
        box values {*}[box values]
        select clear
        select area $tap
        set ring [select bbox]
        select clear
        set cellcache($key) [list $cell [expr {[lindex $ring 2] - 0.085}] [expr {[lindex $ring 3] - 0.085}]]
    }
    lassign $cellcache($key) dev($name,cell) dev($name,rx) dev($name,ry)

    # contact pitch, as the generator rounds it
    if {$nf > 1 && $l < 0.185} {
        set half 0.095
    } else {
        set half [expr {$l / 2.0}]
    }
    set dev($name,dx) [expr {2.0 * ($half + 0.145)}]
    set dev($name,gtp) [expr {$type eq "p" ? 0.32 : 0.275}]
    set dev($name,padhalf) [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set dev($name,alternate) [expr {$nf > 1 && $l < 0.26}]
    return $name
}

# Devices sit against the channel, which keeps the switching wires short,
# and a first-metal strap joins the ring of a short device to its rail.
# With no channel edge given, the ring lies on the rail.
proc place {name cx rail_y {edge ""}} {
    global dev
    set ry $dev($name,ry)
    if {$dev($name,type) eq "p"} {
        set cy [expr {$edge eq "" ? $rail_y - $ry : $edge + 0.265 + $ry}]
        set ring [expr {$cy + $ry}]
    } else {
        set cy [expr {$edge eq "" ? $rail_y + $ry : $edge - 0.085 - $ry}]
        set ring [expr {$cy - $ry}]
    }
    set dev($name,cx) $cx
    set dev($name,cy) $cy
    set dev($name,rail) $rail_y
    getcell $dev($name,cell) child 0 0 parent [snap5 $cx] [snap5 $cy]
    if {abs($ring - $rail_y) > 0.01} {
        rect metal1 [expr {[contact_x $name 0] - 0.13}] $ring \
            [expr {[contact_x $name $dev($name,nf)] + 0.13}] $rail_y
    }

    # A lone poly contact pad is under the first-metal minimum area, so the
    # pads of a single finger grow away from the diffusion.
    if {$dev($name,nf) == 1} {
        foreach side {rail chan} {
            set s [toward $name]
            if {$side eq "rail"} {set s [expr {-$s}]}
            set y [pad_y $name $side]
            rect metal1 [expr {$cx - 0.145}] [expr {$y - $s * 0.115}] [expr {$cx + 0.145}] [expr {$y + $s * 0.185}]
        }
    }
}

proc contact_x {name k} {
    global dev
    return [expr {$dev($name,cx) + ($k - $dev($name,nf) / 2.0) * $dev($name,dx)}]
}

proc gate_x {name i} {
    global dev
    return [expr {$dev($name,cx) + ($i + 0.5 - $dev($name,nf) / 2.0) * $dev($name,dx)}]
}

# +1 where the channel lies above the device (nMOS), -1 below (pMOS)
proc toward {name} {
    global dev
    return [expr {$dev($name,type) eq "p" ? -1 : 1}]
}

proc pad_y {name side} {
    global dev
    set s [toward $name]
    if {$side eq "rail"} {set s [expr {-$s}]}
    return [expr {$dev($name,cy) + $s * ($dev($name,w) / 2.0 + $dev($name,gtp))}]
}

proc half_height {name} {
    global dev
    return [expr {2.0 * $dev($name,ry) + 0.085 + ($dev($name,type) eq "p" ? 0.18 : 0.0)}]
}

proc half_width {name} {
    global dev
    return [expr {$dev($name,rx) + 0.085}]
}

# Source and drain strips: set a holds the even contacts (outer ones),
# set b the odd ones. A strip set is strapped on metal2 at the rail side or
# at the channel side of the diffusion, and leaves through one strip: to the
# supply rail, or toward the channel down to the given height. none_rail and
# none_chan only strap the set, on that side.
proc strips {name set target} {
    global dev
    set nf $dev($name,nf)
    set first [expr {$set eq "a" ? 0 : 1}]
    set xs {}
    for {set k $first} {$k <= $nf} {incr k 2} {
        lappend xs [contact_x $name $k]
    }
    set s [toward $name]
    if {$target eq "rail" || $target eq "none_rail"} {set s [expr {-$s}]}
    if {$nf == 1} {
        set ybar $dev($name,cy)
    } else {
        if {$dev($name,w) < 0.76} {
            error "device $name: fingers under 0.76 um leave no room for two straps"
        }
        set ybar [expr {$dev($name,cy) + $s * ($dev($name,w) / 2.0 - 0.16)}]
    }
    foreach x $xs {
        via1 $x $ybar v
    }
    if {[llength $xs] > 1} {
        hwire metal2 [lindex $xs 0] [lindex $xs end] $ybar 0.13
    }
    set xexit [lindex $xs 0]
    if {$target eq "rail"} {
        vwire metal2 $xexit $ybar $dev($name,rail) 0.1
        via1 $xexit $dev($name,rail) v
    } elseif {![string match none* $target]} {
        vwire metal2 $xexit $ybar $target 0.1
    }
    return [list $xexit $ybar]
}

# Poly contacts: joins the pads of every finger and leaves on metal1 toward
# the channel from the first gate, down to the given height. A stub moves the
# via off the gate line, clear of the drain strip beside it.
proc gate_bars {name} {
    global dev
    set nf $dev($name,nf)
    if {$nf == 1} return
    set x0 [gate_x $name 0]
    set xn [gate_x $name [expr {$nf - 1}]]
    set ph $dev($name,padhalf)
    set ychan [pad_y $name chan]
    set xr [expr {[contact_x $name $nf] + 0.36}]
    if {$dev($name,alternate)} {
        set yrail [pad_y $name rail]
        hwire metal1 [expr {$x0 - $ph + 0.115}] $xr $ychan 0.115
        hwire metal1 [expr {$x0 - $ph + 0.115}] $xr $yrail 0.115
        vwire metal1 $xr $ychan $yrail 0.085
    } else {
        # long fingers have a pad at both ends, and the rail-side pads are
        # joined too, because one alone is under the first-metal minimum area
        hwire metal1 [expr {$x0 - $ph + 0.115}] [expr {$xn + $ph - 0.115}] $ychan 0.115
        hwire metal1 [expr {$x0 - $ph + 0.115}] [expr {$xn + $ph - 0.115}] [pad_y $name rail] 0.115
    }
}

proc gate {name target {stub -0.4} {via 1}} {
    gate_bars $name
    set x0 [gate_x $name 0]
    vwire metal1 $x0 [pad_y $name chan] $target 0.085
    set xv [expr {$x0 + $stub}]
    if {$stub != 0} {
        hwire metal1 $x0 $xv $target 0.13
    }
    if {$via} {
        via1 $xv $target
    }
    return $xv
}

# Dummies: every terminal on the supply rail
proc tie_off {name} {
    global dev
    gate_bars $name
    strips $name a rail
    strips $name b rail
    set s [expr {-[toward $name]}]
    set yin [expr {[pad_y $name rail] - $s * 0.115}]
    set x0 [expr {[contact_x $name 0] - 0.13}]
    set x1 [expr {[contact_x $name $dev($name,nf)] + 0.13}]
    rect metal1 $x0 $yin $x1 $dev($name,rail)
}

# Series devices: strip b of the first to strip a of the second, across
# both rings, on metal2 in the middle of the height that both strips share.
# Fingered devices first get their straps, on opposite sides of the two.
proc series {first second} {
    global dev
    if {$dev($first,nf) > 1} {strips $first b none_chan}
    if {$dev($second,nf) > 1} {strips $second a none_rail}
    set lo [expr {max($dev($first,cy) - $dev($first,w) / 2.0, $dev($second,cy) - $dev($second,w) / 2.0)}]
    set hi [expr {min($dev($first,cy) + $dev($first,w) / 2.0, $dev($second,cy) + $dev($second,w) / 2.0)}]
    if {$hi - $lo < 0.32} {
        error "devices $first and $second share too little strip height for their link"
    }
    set y [expr {($lo + $hi) / 2.0}]
    set x1 [contact_x $first 1]
    set x2 [contact_x $second 0]
    via1 $x1 $y v
    via1 $x2 $y v
    hwire metal2 $x1 $x2 $y 0.13
}


# ROWS
# A row is a list of columns, each with a pMOS above, an nMOS below or both,
# their first gates on one vertical line. The supply rails run along the
# outer ring sides, and the routing channel lies between the two halves.
proc row_columns {row columns} {
    global rowcols
    set rowcols($row) $columns
}

proc row_place {row x0 yvss tracks} {
    global rowcols rowinfo dev gap pitch
    set nheight 0.0
    set pheight 0.0
    foreach column $rowcols($row) {
        lassign $column p n
        if {$p ne ""} {set pheight [expr {max($pheight, [half_height $p])}]}
        if {$n ne ""} {set nheight [expr {max($nheight, [half_height $n])}]}
    }
    set chan_bottom [expr {$yvss + $nheight + 0.4}]
    for {set i 0} {$i < $tracks} {incr i} {
        set rowinfo($row,track,$i) [expr {$chan_bottom + 0.6 + $i * $pitch}]
    }
    set chan_top [expr {$chan_bottom + 1.2 + ($tracks - 1) * $pitch}]
    set yvdd [expr {$chan_top + 0.4 + $pheight}]
    set rowinfo($row,vss) $yvss
    set rowinfo($row,vdd) $yvdd

    # columns are lined up on their first gates
    set x $x0
    set right 0.0
    foreach column $rowcols($row) {
        lassign $column p n extra at
        if {$extra eq ""} {set extra 0.0}
        set left 0.0
        set next 0.0
        foreach d [list $p $n] {
            if {$d eq ""} continue
            set left [expr {max($left, [half_width $d] + [gate_x_rel $d])}]
            set next [expr {max($next, [half_width $d] - [gate_x_rel $d])}]
        }
        set x [expr {$x + $right + $left + $extra}]
        if {$at ne "" && $x < $at} {set x $at}
        if {$p ne ""} {place $p [expr {$x - [gate_x_rel $p]}] $yvdd [expr {$chan_top + 0.4}]}
        if {$n ne ""} {place $n [expr {$x - [gate_x_rel $n]}] $yvss [expr {$chan_bottom - 0.4}]}
        set right [expr {$next + $gap}]
    }
    set rowinfo($row,x1) [expr {$x + $right}]
    set rowinfo($row,x0) $x0

    # join the wells of neighbouring pMOS closer than the well spacing
    set previous ""
    foreach column $rowcols($row) {
        set p [lindex $column 0]
        if {$p eq ""} {
            set previous ""
            continue
        }
        if {$previous ne ""} {
            set xa [expr {$dev($previous,cx) + [half_width $previous] + 0.18}]
            set xb [expr {$dev($p,cx) - [half_width $p] - 0.18}]
            if {$xb - $xa < 1.27} {
                set ylo [expr {$chan_top + 0.4}]
                rect nwell $xa $ylo $xb [expr {$ylo + min([half_height $previous], [half_height $p]) + 0.265}]
            }
        }
        set previous $p
    }
}

proc column_width {column} {
    global gap
    lassign $column p n
    set left 0.0
    set next 0.0
    foreach d [list $p $n] {
        if {$d eq ""} continue
        set left [expr {max($left, [half_width $d] + [gate_x_rel $d])}]
        set next [expr {max($next, [half_width $d] - [gate_x_rel $d])}]
    }
    return [expr {$left + $next + $gap}]
}

proc gate_x_rel {name} {
    global dev
    return [expr {(0.5 - $dev($name,nf) / 2.0) * $dev($name,dx)}]
}

proc track {row i} {
    global rowinfo
    return $rowinfo($row,track,$i)
}

proc rails {row xleft} {
    global rowinfo rail_width
    set x1 $rowinfo($row,x1)
    set yvss $rowinfo($row,vss)
    set yvdd $rowinfo($row,vdd)
    rect metal1 $xleft [expr {$yvss - $rail_width}] $x1 [expr {$yvss + 0.115}]
    rect metal1 $rowinfo(vdd_strap_left) [expr {$yvdd - 0.115}] $x1 [expr {$yvdd + $rail_width}]
}


# STAGE PROCS
# inverter column: spanning gate, drains met on track j of the channel
proc inverter {p n row jtrack} {
    global dev
    strips $p a rail
    strips $n a rail
    set yj [track $row $jtrack]
    set xd [lindex [strips $p b $yj] 0]
    strips $n b $yj
    gate_bars $p
    gate_bars $n
    set x0 [gate_x $p 0]
    vwire metal1 $x0 [pad_y $p chan] [pad_y $n chan] 0.085
    return $xd
}

# metal1 stub and via1 from a spanning gate line at track j
proc gate_tap {name row jtrack {stub -0.4}} {
    set x0 [gate_x $name 0]
    set y [track $row $jtrack]
    set xv [expr {$x0 + $stub}]
    hwire metal1 $x0 $xv $y 0.13
    via1 $xv $y
    return $xv
}


# BUILD
drc off
units microns
snap internal

# devices first, so that every size is known before placement
proc delay_cell_devices {prefix} {
    global size
    device ${prefix}_m1 p $size(cell_starve_p)
    device ${prefix}_m2 p $size(cell_input_p)
    device ${prefix}_m3 n $size(cell_input_n)
    device ${prefix}_m4 n $size(cell_starve_n)
    device ${prefix}_m5 p $size(cell_plain_p)
    device ${prefix}_m6 n $size(cell_plain_n)
    device ${prefix}_m7 p $size(cell_load_p)
    device ${prefix}_m8 n $size(cell_pull_n)
    return [list [list ${prefix}_m1 ${prefix}_m4] [list ${prefix}_m2 ${prefix}_m3] \
                 [list ${prefix}_m5 ${prefix}_m6] [list ${prefix}_m7 ${prefix}_m8]]
}

# ROW A: input mux, T0 driver, delay line, added stage, prescaler tap
device mux_inv_p p $size(mux_inv_p)
device mux_inv_n n $size(mux_inv_n)
device mux_clock_p p $size(mux_gate_p)
device mux_clock_n n $size(mux_gate_n)
device mux_ring_p p $size(mux_gate_p)
device mux_ring_n n $size(mux_gate_n)
device t0_plain_p p $size(t0_plain_p)
device t0_plain_n n $size(t0_plain_n)
device t0_load_p p $size(t0_load_p)
device t0_pull_n n $size(t0_pull_n)
device added_starve_p p $size(added_starve_p)
device added_input_p p $size(added_input_p)
device added_input_n n $size(added_input_n)
device added_starve_n n $size(added_starve_n)
device nand_test_p p $size(nand_p)
device nand_test_n n $size(nand_n)
device nand_tap_p p $size(nand_p)
device nand_tap_n n $size(nand_n)
device ring_out_p p $size(ring_out_p)
device ring_out_n n $size(ring_out_n)

set columns {}
lappend columns {mux_inv_p mux_inv_n} {mux_clock_p mux_clock_n} {mux_ring_p ""} {"" mux_ring_n}
lappend columns {t0_plain_p t0_plain_n} {t0_load_p t0_pull_n}
set cellnames {dummy_left cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 dummy_right}
foreach c $cellnames {
    set cellcols($c) [delay_cell_devices $c]
}

# ROW B: tap buffers
set nstages [llength $size(tap_stages)]
for {set k 0} {$k <= 8} {incr k} {
    for {set s 0} {$s < $nstages} {incr s} {
        lassign [lindex $size(tap_stages) $s] sp sn
        device tap${k}_${s}_p p $sp
        device tap${k}_${s}_n n $sn
    }
}

# end dummies on b0 and b8
foreach k {0 8} {
    lassign $size(end_dummy_$k) sp sn
    device end${k}_p p $sp
    device end${k}_n n $sn
}

# ROW C: reference, base mirror, DAC, masters
device ref_diode n $size(ref_diode)
set base_unit [list [expr {[lindex $size(base) 0] / double([lindex $size(base) 2])}] [lindex $size(base) 1] 1]
set unit_count 0
proc unit_device {kind} {
    global size unit_count base_unit
    incr unit_count
    set name unit_$unit_count
    if {$kind eq "B"} {
        device $name n $base_unit
    } elseif {$kind eq "X"} {
        device $name n $base_unit
    } else {
        lassign [lindex $size(dac_mirror) $kind] w l nf
        device $name n [list [expr {double($w) / $nf}] $l 1]
    }
    return $name
}
for {set b 0} {$b < 5} {incr b} {
    device dac_switch_$b n [lindex $size(dac_switch) $b]
}
device master_p p $size(master_p)
device copy_p p $size(copy_p)
device master_n n $size(master_n)

# Mirror units are shared out between the two sides of the diode and spread
# evenly along each side. An odd unit count leaves a dummy on the short side.
proc unit_plan {} {
    global size
    set counts [list B [lindex $size(base) 2]]
    for {set b 0} {$b < 5} {incr b} {
        lappend counts $b [lindex [lindex $size(dac_mirror) $b] 2]
    }
    set heavy left
    set plan(left) {}
    set plan(right) {}
    foreach {kind count} $counts {
        set half [expr {$count / 2}]
        set side(left) $half
        set side(right) $half
        if {$count % 2} {
            incr side($heavy)
            set heavy [expr {$heavy eq "left" ? "right" : "left"}]
        }
        foreach s {left right} {
            for {set i 0} {$i < $side($s)} {incr i} {
                lappend plan($s) [list [expr {($i + 0.5) / $side($s)}] $kind]
            }
        }
    }
    set result {}
    foreach s {left right} {
        set kinds {}
        foreach entry [lsort -real -index 0 $plan($s)] {lappend kinds [lindex $entry 1]}
        lappend result $kinds
    }
    lassign $result l r
    while {[llength $l] < [llength $r]} {lappend l X}
    while {[llength $r] < [llength $l]} {lappend r X}
    return [list $l $r]
}
lassign [unit_plan] dac_units_left dac_units_right

# TOP CELL
cellname create dl_core
load dl_core
units microns
snap internal
box values 0 0 0 0

set rowinfo(vdd_strap_left) 3.0
set xstart 6.0

# Row C: units around the diode, dummies at both ends, switches, masters
set unitcols {}
set left {}
foreach kind $dac_units_left {
    set name [unit_device $kind]
    set unitkind($name) $kind
    set left [linsert $left 0 $name]
}
set right {}
foreach kind $dac_units_right {
    set name [unit_device $kind]
    set unitkind($name) $kind
    lappend right $name
}
set name [unit_device X]
set unitkind($name) X
set left [linsert $left 0 $name]
set name [unit_device X]
set unitkind($name) X
lappend right $name
set bias_columns {}
foreach u $left {lappend bias_columns [list "" $u]}
# the two pMOS masters flank the diode
lappend bias_columns {master_p ""} {"" ref_diode} {copy_p ""}
foreach u $right {lappend bias_columns [list "" $u]}
for {set b 0} {$b < 5} {incr b} {lappend bias_columns [list "" dac_switch_$b]}
lappend bias_columns {"" master_n}
row_columns C $bias_columns

# resistor at the left end of row C
units default
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
    w [lindex $size(ref_res) 0] l [lindex $size(ref_res) 1] viagb 100]
units microns
load $res_cell
select top cell
box values {*}[box values]
select clear
select area psc
set res_ring [select bbox]
select clear
select area poly
set res_metal [select bbox]
select clear
load dl_core
units microns
snap internal

# row C tracks
set tr(vbn) 0
set tr(dac0) 1
set tr(dac1) 2
set tr(dac2) 3
set tr(dac3) 4
set tr(dac4) 5
set tr(vbp) 6
set tr(nref) 7

set res_x [expr {$xstart + [lindex $res_ring 2] + 0.085}]
row_place C [expr {$res_x + [lindex $res_ring 2] + 0.085 + $gap}] 1.0 8
set res_y [expr {$rowinfo(C,vss) + [lindex $res_ring 3] - 0.085}]
getcell $res_cell child 0 0 parent [snap5 $res_x] [snap5 $res_y]

# Row A above row C
set columns_a $columns

# cell pitch: the wider of a delay cell and a tap buffer, so that every tap
# buffer sits beside the output of its own cell
# The first tap buffer stage sits beside its cell, so that the long riser to
# the tap row loads the buffered tap and not the ring.
foreach c $cellnames {
    if {[string match dummy* $c]} {
        device ${c}_tap_p p [lindex $size(tap_stages) 0 0]
        device ${c}_tap_n n [lindex $size(tap_stages) 0 1]
        set first_stage [list ${c}_tap_p ${c}_tap_n]
    } else {
        set k [string range $c 4 end]
        set first_stage [list tap${k}_0_p tap${k}_0_n]
    }
    lappend cellcols($c) $first_stage
}
set cell_width 0.0
foreach column $cellcols(cell1) {
    set cell_width [expr {$cell_width + [column_width $column]}]
}
set chain_width 0.0
for {set s 1} {$s < $nstages} {incr s} {
    set chain_width [expr {$chain_width + [column_width [list tap0_${s}_p tap0_${s}_n]]}]
}
lappend columns_a {tap0_0_p tap0_0_n}
set cell_extra [expr {max(0.0, $chain_width + 1.2 - $cell_width)}]
puts "dl_core cell pitch: [format %.3f [expr {$cell_width + $cell_extra}]] um"
foreach c $cellnames {
    set first [lindex $cellcols($c) 0]
    lappend first $cell_extra
    lappend columns_a $first
    foreach column [lrange $cellcols($c) 1 end] {lappend columns_a $column}
}
lappend columns_a {added_starve_p added_starve_n} {added_input_p added_input_n}
lappend columns_a {nand_test_p nand_test_n} {nand_tap_p nand_tap_n} {ring_out_p ring_out_n}
row_columns A $columns_a

# row A tracks
set ta(vbn) 0
set ta(jog) 1
set ta(test_n) 2
set ta(tap) 2
set ta(line_in) 3
set ta(link) 3
set ta(ring_back) 4
set ta(test) 5
set ta(vbp) 6
row_place A $xstart [expr {$rowinfo(C,vdd) + 3 * $rail_width + 0.8}] 7


# WIRING, ROW A
set yj [track A $ta(jog)]

# input mux
set xtn [inverter mux_inv_p mux_inv_n A $ta(test_n)]
via2 $xtn [track A $ta(test_n)]
set x_test_left [gate_tap mux_inv_p A $ta(test)]
via2 $x_test_left [track A $ta(test)]

set xck [lindex [strips mux_clock_p a $yj] 0]
strips mux_clock_n a $yj
pin ck_line metal2 $xck $yj
set xli [lindex [strips mux_clock_p b [track A $ta(line_in)]] 0]
strips mux_clock_n b [track A $ta(line_in)]
via2 $xli [track A $ta(line_in)]
via2 [gate mux_clock_p [track A $ta(test)] -0.7] [track A $ta(test)]
via2 [gate mux_clock_n [track A $ta(test_n)] -0.7] [track A $ta(test_n)]

via2 [lindex [strips mux_ring_p a [track A $ta(line_in)]] 0] [track A $ta(line_in)]
set xrb [lindex [strips mux_ring_p b [track A $ta(ring_back)]] 0]
via2 $xrb [track A $ta(ring_back)]
set xtn_end [gate mux_ring_p [track A $ta(test_n)] -0.7]
via2 $xtn_end [track A $ta(test_n)]
via2 [lindex [strips mux_ring_n a [track A $ta(line_in)]] 0] [track A $ta(line_in)]
via2 [lindex [strips mux_ring_n b [track A $ta(ring_back)]] 0] [track A $ta(ring_back)]
via2 [gate mux_ring_n [track A $ta(test)] -0.7] [track A $ta(test)]
hwire metal3 $xtn $xtn_end [track A $ta(test_n)] 0.17

# T0 driver
set xdrive [inverter t0_plain_p t0_plain_n A $ta(jog)]
set xli_end [gate_tap t0_plain_p A $ta(line_in)]
via2 $xli_end [track A $ta(line_in)]
hwire metal3 $xli $xli_end [track A $ta(line_in)] 0.17
strips t0_load_p a rail
strips t0_pull_n a rail
via2 [gate t0_load_p [track A $ta(vbp)]] [track A $ta(vbp)]
set xv [gate t0_pull_n $yj]
hwire metal2 $xdrive $xv $yj 0.13
set xlink [lindex [strips t0_load_p b [track A $ta(link)]] 0]
strips t0_pull_n b [track A $ta(link)]
via2 $xlink [track A $ta(link)]

# First tap stage: its gate meets the plain-inverter node on metal3 along the
# tap track, and its output rises on metal4 to row B. The output leaves on the
# jog track, which the plain node has left by then.
proc tap_stage {p n xplain} {
    global yj taps ta
    via2 $xplain [track A $ta(tap)]
    set xg [gate_tap $p A $ta(tap)]
    via2 $xg [track A $ta(tap)]
    hwire metal3 $xplain $xg [track A $ta(tap)] 0.17
    set xd [inverter $p $n A $ta(jog)]
    set xr [expr {$xd + 0.7}]
    hwire metal2 $xd $xr $yj 0.13
    stack123 $xr $yj
    lappend taps $xr
}
set taps {}
tap_stage tap0_0_p tap0_0_n $xdrive

# delay cells
foreach c $cellnames {
    lassign $cellcols($c) c1 c2 c3 c4 c5
    lassign $c1 m1 m4
    lassign $c2 m2 m3
    lassign $c3 m5 m6
    lassign $c4 m7 m8
    lassign $c5 tap_p tap_n
    if {[string match dummy* $c]} {
        foreach d [list $m1 $m2 $m3 $m4 $m5 $m6 $m7 $m8 $tap_p $tap_n] {tie_off $d}
        continue
    }
    strips $m1 a rail
    strips $m4 a rail
    via2 [gate $m1 [track A $ta(vbp)]] [track A $ta(vbp)]
    via2 [gate $m4 [track A $ta(vbn)]] [track A $ta(vbn)]
    series $m1 $m2
    series $m4 $m3
    set xin [gate_tap $m2 A $ta(link)]
    via2 $xin [track A $ta(link)]
    hwire metal3 $xlink $xin [track A $ta(link)] 0.17
    gate_bars $m2
    gate_bars $m3
    vwire metal1 [gate_x $m2 0] [pad_y $m2 chan] [pad_y $m3 chan] 0.085
    set x1 [lindex [strips $m2 b $yj] 0]
    strips $m3 b $yj
    set x2 [inverter $m5 $m6 A $ta(jog)]
    hwire metal2 $x1 [gate_tap $m5 A $ta(jog)] $yj 0.13
    strips $m7 a rail
    strips $m8 a rail
    via2 [gate $m7 [track A $ta(vbp)]] [track A $ta(vbp)]
    hwire metal2 $x2 [gate $m8 $yj] $yj 0.13
    set xlink [lindex [strips $m7 b [track A $ta(link)]] 0]
    strips $m8 b [track A $ta(link)]
    via2 $xlink [track A $ta(link)]
    tap_stage $tap_p $tap_n $x2
}

# added stage closes the ring
strips added_starve_p a rail
strips added_starve_n a rail
via2 [gate added_starve_p [track A $ta(vbp)]] [track A $ta(vbp)]
via2 [gate added_starve_n [track A $ta(vbn)]] [track A $ta(vbn)]
series added_starve_p added_input_p
series added_starve_n added_input_n
gate_bars added_input_p
gate_bars added_input_n
vwire metal1 [gate_x added_input_p 0] [pad_y added_input_p chan] [pad_y added_input_n chan] 0.085
set xin [gate_tap added_input_p A $ta(link)]
via2 $xin [track A $ta(link)]
hwire metal3 $xlink $xin [track A $ta(link)] 0.17
set xrb_end [lindex [strips added_input_p b [track A $ta(ring_back)]] 0]
strips added_input_n b [track A $ta(ring_back)]
via2 $xrb_end [track A $ta(ring_back)]
hwire metal3 $xrb $xrb_end [track A $ta(ring_back)] 0.17

# prescaler tap: NAND of b8 and test, then the ring_out inverter
strips nand_test_p a rail
strips nand_test_n a rail
set xn1 [lindex [strips nand_test_p b $yj] 0]
series nand_test_n nand_tap_n
gate_bars nand_test_p
gate_bars nand_test_n
vwire metal1 [gate_x nand_test_p 0] [pad_y nand_test_p chan] [pad_y nand_test_n chan] 0.085
set x_test_right [gate_tap nand_test_p A $ta(test)]
via2 $x_test_right [track A $ta(test)]
hwire metal3 $x_test_left $x_test_right [track A $ta(test)] 0.17
pin test metal3 $x_test_right [track A $ta(test)]

strips nand_tap_p a rail
set xn2 [lindex [strips nand_tap_p b $yj] 0]
strips nand_tap_n b $yj
gate_bars nand_tap_p
gate_bars nand_tap_n
vwire metal1 [gate_x nand_tap_p 0] [pad_y nand_tap_p chan] [pad_y nand_tap_n chan] 0.085
set x_b8_in [gate_tap nand_tap_p A $ta(test_n)]
via2 $x_b8_in [track A $ta(test_n)]
hwire metal2 $xn1 $xn2 $yj 0.13

set xro [inverter ring_out_p ring_out_n A $ta(jog)]
hwire metal2 $xn2 [gate_tap ring_out_p A $ta(jog)] $yj 0.13
pin ring_out metal2 $xro $yj


# ROW B: tap buffers, one beside each tap riser
set columns_b {}
for {set k 0} {$k <= 8} {incr k} {
    for {set s 1} {$s < $nstages} {incr s} {
        if {$s == 1} {
            lappend columns_b [list tap${k}_${s}_p tap${k}_${s}_n 0.0 [expr {[lindex $taps $k] + 0.9}]]
        } else {
            lappend columns_b [list tap${k}_${s}_p tap${k}_${s}_n]
        }
    }
    if {$k == 0 || $k == 8} {
        lappend columns_b [list end${k}_p end${k}_n]
    }
}
row_columns B $columns_b
set tb(jog) 0
set tb(tap) 1
set tb(load) 2
row_place B $xstart [expr {$rowinfo(A,vdd) + 3 * $rail_width + 0.8}] 3
set ybj [track B $tb(jog)]
set ybt [track B $tb(tap)]
set ybl [track B $tb(load)]

set buffer_out {}
for {set k 0} {$k <= 8} {incr k} {
    set xt [lindex $taps $k]
    vwire metal4 $xt $yj $ybt 0.17
    via3 $xt $ybt
    set xv [gate_tap tap${k}_1_p B $tb(tap)]
    via2 $xv $ybt
    hwire metal3 $xt $xv $ybt 0.17
    set xd [inverter tap${k}_1_p tap${k}_1_n B $tb(jog)]
    for {set s 2} {$s < $nstages} {incr s} {
        set xv [gate_tap tap${k}_${s}_p B $tb(jog)]
        hwire metal2 $xd $xv $ybj 0.13
        set xd [inverter tap${k}_${s}_p tap${k}_${s}_n B $tb(jog)]
    }
    pin b$k metal2 $xd $ybj
    lappend buffer_out $xd
    if {$k == 0 || $k == 8} {
        hwire metal2 $xd [gate_tap end${k}_p B $tb(jog)] $ybj 0.13
        inverter end${k}_p end${k}_n B $tb(load)
    }
}


# WIRING, ROW C
set yc(vss) $rowinfo(C,vss)
foreach u [concat $left $right] {
    set kind $unitkind($u)
    if {$kind eq "X"} {
        tie_off $u
        continue
    }
    strips $u a rail
    if {$kind eq "B"} {
        set t $tr(vbp)
    } else {
        set t $tr(dac$kind)
    }
    set x [lindex [strips $u b [track C $t]] 0]
    via2 $x [track C $t]
    lappend trunk($t) $x
    set xg [gate $u [track C $tr(nref)]]
    via2 $xg [track C $tr(nref)]
    lappend trunk($tr(nref)) $xg
}
# reference diode, masters and the copy into the vbn master: source on the
# rail, drain and gate each on their own trunk
proc mirror_device {name drain gate} {
    global tr trunk
    strips $name a rail
    set xd [lindex [strips $name b [track C $tr($drain)]] 0]
    via2 $xd [track C $tr($drain)]
    set xg [gate $name [track C $tr($gate)]]
    via2 $xg [track C $tr($gate)]
    lappend trunk($tr($drain)) $xd
    lappend trunk($tr($gate)) $xg
}
mirror_device ref_diode nref nref
mirror_device master_n vbn vbn
mirror_device master_p vbp vbp
mirror_device copy_p vbn vbp

for {set b 0} {$b < 5} {incr b} {
    set d dac_switch_$b
    set x [lindex [strips $d a [track C $tr(dac$b)]] 0]
    via2 $x [track C $tr(dac$b)]
    lappend trunk($tr(dac$b)) $x
    set x [lindex [strips $d b [track C $tr(vbp)]] 0]
    via2 $x [track C $tr(vbp)]
    lappend trunk($tr(vbp)) $x
    set ycode [expr {[track C 0] - 0.5}]
    gate $d $ycode 0 0
    pin code$b metal1 [gate_x $d 0] $ycode
}

# reference resistor: its top head on nref, the bottom head is the iref pin
set res_top [expr {$res_y + [lindex $res_metal 3] - 0.3}]
vwire metal1 $res_x $res_top [track C $tr(nref)] 0.2
stack12 $res_x [track C $tr(nref)]
lappend trunk($tr(nref)) $res_x
pin iref metal1 $res_x [expr {$res_y + [lindex $res_metal 1] + 0.4}]

# bias risers to row A beyond the right end of row C
set x_vbn_riser [expr {$rowinfo(C,x1) + 0.6}]
set x_vbp_riser [expr {$rowinfo(C,x1) + 1.6}]
lappend trunk($tr(vbn)) $x_vbn_riser
lappend trunk($tr(vbp)) $x_vbp_riser
via3 $x_vbn_riser [track C $tr(vbn)]
via3 $x_vbp_riser [track C $tr(vbp)]
vwire metal4 $x_vbn_riser [track C $tr(vbn)] [track A $ta(vbn)] 0.17
vwire metal4 $x_vbp_riser [track C $tr(vbp)] [track A $ta(vbp)] 0.17
via3 $x_vbn_riser [track A $ta(vbn)]
via3 $x_vbp_riser [track A $ta(vbp)]
hwire metal3 [expr {$xstart + 1.0}] $x_vbn_riser [track A $ta(vbn)] 0.17
hwire metal3 [expr {$xstart + 1.0}] $x_vbp_riser [track A $ta(vbp)] 0.17

foreach t [array names trunk] {
    set xs [lsort -real $trunk($t)]
    hwire metal3 [lindex $xs 0] [lindex $xs end] [track C $t] 0.17
}
pin nref metal3 [lindex [lsort -real $trunk($tr(nref))] 0] [track C $tr(nref)]


# b8 also feeds the prescaler tap in row A
set xd [lindex $buffer_out 8]
via2 $xd $ybl
via3 $xd $ybl
vwire metal4 $xd $ybl [track A $ta(test_n)] 0.17
via3 $xd [track A $ta(test_n)]
hwire metal3 $xd $x_b8_in [track A $ta(test_n)] 0.17


# SUPPLIES
# rails of every row meet two metal2 straps at the left end
set x_vss_strap 1.5
set x_vdd_strap $rowinfo(vdd_strap_left)
set x_right [expr {max($rowinfo(A,x1), $rowinfo(B,x1), $rowinfo(C,x1))}]
set ybottom [expr {$rowinfo(C,vss) - $rail_width}]
set ytop [expr {$rowinfo(B,vdd) + $rail_width}]
rect metal2 [expr {$x_vss_strap - 0.5}] $ybottom [expr {$x_vss_strap + 0.5}] $ytop
rect metal2 [expr {$x_vdd_strap - 0.4}] $ybottom [expr {$x_vdd_strap + 0.4}] $ytop
foreach row {A B C} {
    set yvss $rowinfo($row,vss)
    set yvdd $rowinfo($row,vdd)
    rect metal1 [expr {$x_vss_strap - 0.5}] [expr {$yvss - $rail_width}] $rowinfo($row,x1) [expr {$yvss + 0.115}]
    rect metal1 [expr {$x_vdd_strap - 0.4}] [expr {$yvdd - 0.115}] $rowinfo($row,x1) [expr {$yvdd + $rail_width}]
    via1 $x_vss_strap [expr {$yvss - 0.2}]
    via1 $x_vdd_strap [expr {$yvdd + 0.2}]
}
pin vss metal2 $x_vss_strap [expr {$ybottom + 0.5}]
pin vdd metal2 $x_vdd_strap [expr {$ybottom + 0.5}]


# GUARD RING
# A substrate ring round the whole core, on vss through every vss rail
set ring_x0 [expr {$x_vss_strap - 1.5}]
set ring_y0 [expr {$ybottom - 1.2}]
set ring_x1 [expr {$x_right + 3.0}]
set ring_y1 [expr {$ytop + 1.2}]
box values [snap5 $ring_x0] [snap5 $ring_y0] [snap5 $ring_x1] [snap5 $ring_y1]
sky130::subconn_guard_draw
foreach {xa ya xb yb} [list $ring_x0 $ring_y0 $ring_x1 $ring_y0  $ring_x0 $ring_y1 $ring_x1 $ring_y1 \
                            $ring_x0 $ring_y0 $ring_x0 $ring_y1  $ring_x1 $ring_y0 $ring_x1 $ring_y1] {
    if {$ya == $yb} {
        rect metal1 [expr {$xa - 0.145}] [expr {$ya - 0.145}] [expr {$xb + 0.145}] [expr {$ya + 0.145}]
        rect mcon [expr {$xa + 0.3}] [expr {$ya - 0.085}] [expr {$xb - 0.3}] [expr {$ya + 0.085}]
    } else {
        rect metal1 [expr {$xa - 0.145}] [expr {$ya - 0.145}] [expr {$xa + 0.145}] [expr {$yb + 0.145}]
        rect mcon [expr {$xa - 0.085}] [expr {$ya + 0.3}] [expr {$xa + 0.085}] [expr {$yb - 0.3}]
    }
}
foreach row {A B C} {
    rect metal1 $ring_x0 [expr {$rowinfo($row,vss) - $rail_width}] $x_vss_strap [expr {$rowinfo($row,vss) + 0.115}]
}


# OUTPUT
select top cell
file mkdir $out_dir
gds write $out_dir/dl_core.gds
puts "dl_core: [box values]"
quit -noprompt
