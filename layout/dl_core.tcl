# SIZES
# Total width, length and finger count of each device, as in cells/dl_core.spice
# and cells/delay_cell.spice.
set size(cell_starve_p)   {15.3 0.15 3}
set size(cell_input_p)    {3.25 0.15 1}
set size(cell_input_n)    {1.1 0.15 1}
set size(cell_starve_n)   {9.75 0.15 3}
set size(cell_plain_p)    {1.95 0.15 1}
set size(cell_plain_n)    {1.65 0.15 1}
set size(cell_load_p)     {3.9 0.15 1}
set size(cell_pull_n)     {1.6 0.15 1}

set size(ref_res)         {1 2}
set size(ref_diode)       {4 1 1}
set size(base)            {36 1 20}
set size(dac_mirror)      {{1.8 1 1} {3.6 1 2} {7.2 1 4} {14.4 1 8} {28.8 1 16}}
set size(dac_switch)      {{0.42 0.15 1} {0.42 0.15 1} {0.42 0.15 1} {0.6 0.15 1} {1 0.15 1}}
set size(master_p)        {4.05 0.15 1}
set size(copy_p)          {4.05 0.15 1}
set size(master_n)        {2.58 0.15 1}

set size(mux_inv_p)       {1 0.15 1}
set size(mux_inv_n)       {0.42 0.15 1}
set size(mux_gate_p)      {2 0.15 1}
set size(mux_gate_n)      {1 0.15 1}

set size(t0_plain_p)      {1.95 0.15 1}
set size(t0_plain_n)      {1.65 0.15 1}
set size(t0_load_p)       {3.9 0.15 1}
set size(t0_pull_n)       {1.6 0.15 1}

set size(added_starve_p)  {15.3 0.15 3}
set size(added_input_p)   {3.25 0.15 1}
set size(added_input_n)   {1.1 0.15 1}
set size(added_starve_n)  {9.75 0.15 3}

# one {p n} pair a stage, input first
set size(tap_stages)      {{{2.18 0.15 1} {1.2 0.15 1}}
                           {{5 0.15 1} {1.8 0.15 1}}
                           {{12 0.15 3} {4.35 0.15 2}}}
# the tap inverters of a source unit (b0) and of a sink unit (b8)
set size(end_dummy_0)     {{10 0.15 2} {4 0.15 2}}
set size(end_dummy_8)     {{3 0.15 1} {2 0.15 1}}

set size(nand_p)          {1 0.15 1}
set size(nand_n)          {0.84 0.15 1}
set size(ring_out_p)      {2 0.15 1}
set size(ring_out_n)      {1 0.15 1}

# FLOORPLAN
set gap        0.3   ;# diffusion to diffusion, and tap ring to tap ring in row C
set pitch      0.8   ;# channel track pitch of row C
set rail_width 0.6   ;# row C rails
set band       0.92  ;# rail centre to the far edge of the tallest finger
set middle     1.0   ;# nMOS to pMOS diffusion across the gate line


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

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [snap5 [expr {$x - 0.1}]] [snap5 [expr {$y - 0.1}]] [snap5 [expr {$x + 0.1}]] [snap5 [expr {$y + 0.1}]]
    label $name c $layer
    port make
}


# DEVICE CELLS OF ROW C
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


# ROW C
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

proc gate_x_rel {name} {
    global dev
    return [expr {(0.5 - $dev($name,nf) / 2.0) * $dev($name,dx)}]
}

proc track {row i} {
    global rowinfo
    return $rowinfo($row,track,$i)
}

# COMPACT ROWS
# The delay row and the tap-buffer row are drawn as standard-cell rows: one
# n-well over both pMOS halves with an n-tap strip on the shared vdd rail, a
# p-tap strip under each vss rail, and no guard ring round any device. A
# device is tiled from single-finger generator cells (no guard ring, no poly
# contact, no metal), so that its gates can be combed on poly and its
# contacts wired on li. Neighbouring fingers share their contact column.
proc cdevice {name type sizes} {
    global dev fingercache
    lassign $sizes total l nf
    set w [snap5 [expr {double($total) / $nf}]]
    set key "$type/$w/$l"
    if {![info exists fingercache($key)]} {
        units default
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l $l nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
        units microns
        load $cell
        select top cell
        select clear
        select area [expr {$type eq "p" ? "pdiff" : "ndiff"}]
        set d [select bbox]
        select clear
        set fingercache($key) [list $cell [expr {([lindex $d 1] + [lindex $d 3]) / 2.0}]]
    }
    lassign $fingercache($key) dev($name,cell) dev($name,dy)
    set dev($name,type) $type
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,nf) $nf
    set dev($name,dx) [expr {$l + 0.29}]
    return $name
}

# Row geometry: pdir is +1 where the pMOS half lies above the middle. The
# diffusions of both halves meet the middle on one line each (yn, yp), the
# gate contacts and drain links sit on ygc between them, and the far gate
# contacts of the bias devices lie in the bands by the rails.
proc row_setup {row yvss pdir nmax pmax} {
    global rowg band middle
    set rowg($row,pdir) $pdir
    set rowg($row,vss) $yvss
    set yn [expr {$yvss + $pdir * ($band + $nmax)}]
    set rowg($row,yn) $yn
    set rowg($row,ygc) [expr {$yn + $pdir * 0.4}]
    set rowg($row,yp) [expr {$yn + $pdir * $middle}]
    set rowg($row,vdd) [expr {$rowg($row,yp) + $pdir * ($pmax + $band)}]
    set rowg($row,nband) [expr {$yvss + $pdir * ($band - 0.32)}]
    set rowg($row,pband) [expr {$rowg($row,vdd) - $pdir * ($band - 0.32)}]
}

# Places the fingers of a device with its first contact column at x0 and
# returns the right edge of its diffusion.
proc cplace {name row x0} {
    global dev rowg
    set s $rowg($row,pdir)
    if {$dev($name,type) eq "n"} {
        set s [expr {-$s}]
        set edge $rowg($row,yn)
        set dev($name,rail) $rowg($row,vss)
        set dev($name,band) $rowg($row,nband)
    } else {
        set edge $rowg($row,yp)
        set dev($name,rail) $rowg($row,vdd)
        set dev($name,band) $rowg($row,pband)
    }
    set dev($name,x0) $x0
    set dev($name,s) $s
    set dev($name,edge) $edge
    set dev($name,far) [expr {$edge + $s * $dev($name,w)}]
    set dev($name,mid) [expr {$edge + $s * $dev($name,w) / 2.0}]
    set dev($name,row) $row
    set cy [expr {$dev($name,mid) - $dev($name,dy)}]
    for {set i 0} {$i < $dev($name,nf)} {incr i} {
        getcell $dev($name,cell) child 0 0 parent [snap5 [gx $name $i]] [snap5 $cy]
    }
    return [expr {[cx $name $dev($name,nf)] + 0.145}]
}

proc cx {name k} {
    global dev
    return [expr {$dev($name,x0) + $k * $dev($name,dx)}]
}

proc gx {name i} {
    global dev
    return [expr {$dev($name,x0) + ($i + 0.5) * $dev($name,dx)}]
}

# contact columns: even ones are sources, odd ones drains
proc columns {name parity} {
    global dev
    set ks {}
    for {set k $parity} {$k <= $dev($name,nf)} {incr k 2} {lappend ks $k}
    return $ks
}

# li from the middle of a contact column out to height y
proc col_li {name k y} {
    global dev
    set x [cx $name $k]
    rect li [expr {$x - 0.085}] $dev($name,mid) [expr {$x + 0.085}] $y
}

proc to_rail {name {ks ""}} {
    global dev
    if {$ks eq ""} {set ks [columns $name 0]}
    foreach k $ks {col_li $name $k $dev($name,rail)}
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.17}] [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
}

# Gates on the middle line: the fingers of every device given reach a poly
# comb on ygc, contacted beside the first source column of the first device
# unless the gate is contacted elsewhere.
proc mid_gate {names {contact 1}} {
    global dev rowg
    set first [lindex $names 0]
    set ygc $rowg($dev($first,row),ygc)
    set xc [cx $first 0]
    set xl [expr {$xc + 0.165}]
    set xr $xc
    foreach name $names {
        set hl [expr {$dev($name,l) / 2.0}]
        for {set i 0} {$i < $dev($name,nf)} {incr i} {
            set x [gx $name $i]
            rect poly [expr {$x - $hl}] $dev($name,edge) [expr {$x + $hl}] $ygc
            set xl [expr {min($xl, $x - $hl)}]
            set xr [expr {max($xr, $x + $hl)}]
        }
    }
    if {$contact} {
        rect poly [expr {$xc - 0.165}] [expr {$ygc - 0.135}] $xr [expr {$ygc + 0.135}]
        poly_contact $xc $ygc
    } elseif {$xr - $xl > 0.2} {
        rect poly $xl [expr {$ygc - 0.135}] $xr [expr {$ygc + 0.135}]
    }
    return $xc
}

# Gates in the band by the rail: a poly comb beyond the far edge, contacted
# over column k (a drain column, since the sources leave for the rail there,
# or the gate itself when given as g), then li on to the band line.
proc far_gate {name k {toband 1}} {
    global dev
    set s $dev($name,s)
    set yc [expr {$dev($name,far) + $s * 0.32}]
    set hl [expr {$dev($name,l) / 2.0}]
    set xl 1e9
    set xr -1e9
    for {set i 0} {$i < $dev($name,nf)} {incr i} {
        set x [gx $name $i]
        rect poly [expr {$x - $hl}] $dev($name,far) [expr {$x + $hl}] $yc
        set xl [expr {min($xl, $x - $hl)}]
        set xr [expr {max($xr, $x + $hl)}]
    }
    set xc [expr {$k eq "g" ? [gx $name 0] : [cx $name $k]}]
    rect poly [expr {min($xl, $xc - 0.165)}] [expr {$yc - 0.135}] [expr {max($xr, $xc + 0.165)}] [expr {$yc + 0.135}]
    poly_contact $xc $yc
    if {$toband && abs($yc - $dev($name,band)) > 0.001} {
        vwire li $xc $yc $dev($name,band) 0.085
    }
    return $xc
}

# Drains of the devices given: each odd column on li to ygc, joined there.
# Returns the x of the rightmost drain column.
proc drain_li {names} {
    global dev rowg
    set ygc $rowg($dev([lindex $names 0],row),ygc)
    set xs {}
    foreach name $names {
        foreach k [columns $name 1] {
            col_li $name $k $ygc
            lappend xs [cx $name $k]
        }
    }
    set xs [lsort -real $xs]
    hwire li [lindex $xs 0] [lindex $xs end] $ygc 0.085
    return [lindex $xs end]
}

# Series devices of one half: drains of the first to sources of the second
# on metal1, across the diffusion height that both share.
proc series_m1 {first second {ks_first ""} {ks_second ""}} {
    global dev
    if {$ks_first eq ""} {set ks_first [columns $first 1]}
    if {$ks_second eq ""} {set ks_second [columns $second 0]}
    set y [expr {$dev($first,edge) + $dev($first,s) * min($dev($first,w), $dev($second,w)) / 2.0}]
    set xs {}
    foreach k $ks_first {lappend xs [cx $first $k]}
    foreach k $ks_second {lappend xs [cx $second $k]}
    foreach x $xs {mcon_at $x $y}
    set xs [lsort -real $xs]
    hwire metal1 [lindex $xs 0] [lindex $xs end] $y 0.145
}

# a column holds a pMOS and an nMOS on one first contact column
proc column {row p n x} {
    set right $x
    foreach d [list $p $n] {
        if {$d ne ""} {set right [expr {max($right, [cplace $d $row $x])}]}
    }
    return $right
}

proc next_x {right} {
    global gap
    return [expr {$right + $gap + 0.145}]
}

# Bias pads: vbp on metal3 along the upper band, vbn on metal2 along the
# lower band of the delay row.
proc bias_pad {net x} {
    global rowg bias_x
    if {$net eq "vbp"} {
        set y $rowg(D,pband)
        mcon_at $x $y
        via1 $x $y
        via2 $x $y
    } else {
        set y $rowg(D,nband)
        mcon_at $x $y
        via1 $x $y
    }
    lappend bias_x($net) $x
}


# COMPACT STAGES
# inverter column: gates combed in the middle, drains joined there
proc inv_col {row p n x} {
    global col
    set right [column $row $p $n $x]
    to_rail $p
    to_rail $n
    set col(pad) [mid_gate [list $p $n]]
    set col(drain) [drain_li [list $p $n]]
    return $right
}

# starving pair: gates in the bands on vbp and vbn, sources on the rails
proc starve_col {row p n x} {
    set right [column $row $p $n $x]
    to_rail $p
    to_rail $n
    bias_pad vbp [far_gate $p 1]
    bias_pad vbn [far_gate $n 1]
    return $right
}

# starved inverter: sources from the starving pair on metal1
proc input_col {row p n x sp sn} {
    global col
    set right [column $row $p $n $x]
    series_m1 $sp $p
    series_m1 $sn $n
    set col(pad) [mid_gate [list $p $n]]
    set col(drain) [drain_li [list $p $n]]
    return $right
}

# pseudo-nMOS inverter: load gate on vbp, pull-down gate in the middle
proc load_col {row p n x} {
    global col
    set right [column $row $p $n $x]
    to_rail $p
    to_rail $n
    bias_pad vbp [far_gate $p 1]
    set col(pad) [mid_gate [list $n]]
    set col(drain) [drain_li [list $p $n]]
    return $right
}

# First inverter of a tap buffer: its riser from the delay row ends on a gate
# contact over its pMOS drain in the band by the vdd rail, which keeps the
# riser out of the pMOS half of the buffer row.
proc riser_col {row p n x_riser y_riser} {
    global col dev
    set right [column $row $p $n [expr {$x_riser - $dev($p,dx)}]]
    to_rail $p
    to_rail $n
    mid_gate [list $p $n] 0
    set xc [far_gate $p 1 0]
    set yc [expr {$dev($p,far) + $dev($p,s) * 0.32}]
    vwire metal2 $x_riser $y_riser $yc 0.07
    via1 $x_riser $yc v
    mcon_at $x_riser $yc
    set col(drain) [drain_li [list $p $n]]
    return $right
}

# li on ygc from a drain link to the next gate contact
proc link {row x1 x2} {
    global rowg
    hwire li $x1 $x2 $rowg($row,ygc) 0.085
}

# metal1 on ygc between two gate contacts, over the drain link between them
proc jump {row x1 x2} {
    global rowg
    set y $rowg($row,ygc)
    mcon_at $x1 $y
    mcon_at $x2 $y
    hwire metal1 $x1 $x2 $y 0.145
}

# The first tap stage drives its riser to the buffer row from its pMOS drain,
# clear of the metal1 on ygc.
proc tap_riser {p} {
    global dev risers
    set x [cx $p 1]
    set y $dev($p,mid)
    mcon_at $x $y
    via1 $x $y v
    lappend risers [list $x $y]
}

# plain inverter, first tap stage and pseudo-nMOS inverter: the last three
# columns of a cell, and the T0 driver
proc tail {row plain_p plain_n tap_p tap_n load_p pull_n x xin} {
    global col
    set right [inv_col $row $plain_p $plain_n $x]
    if {$xin ne ""} {link $row $xin $col(pad)}
    set xplain $col(drain)
    set right [inv_col $row $tap_p $tap_n [next_x $right]]
    link $row $xplain $col(pad)
    set xtap $col(pad)
    tap_riser $tap_p
    set right [load_col $row $load_p $pull_n [next_x $right]]
    jump $row $xtap $col(pad)
    return $right
}


# BUILD
drc off
units microns
snap internal

# devices first, so that every size is known before placement
# delay row: input mux, T0 driver, cells, added stage, prescaler tap
set delay_devices {}
proc ddev {name type sizes} {
    global delay_devices
    lappend delay_devices [cdevice $name $type $sizes]
}
ddev mux_inv_p p $size(mux_inv_p)
ddev mux_inv_n n $size(mux_inv_n)
ddev mux_clock_p p $size(mux_gate_p)
ddev mux_clock_n n $size(mux_gate_n)
ddev mux_ring_p p $size(mux_gate_p)
ddev mux_ring_n n $size(mux_gate_n)
ddev t0_plain_p p $size(t0_plain_p)
ddev t0_plain_n n $size(t0_plain_n)
ddev t0_load_p p $size(t0_load_p)
ddev t0_pull_n n $size(t0_pull_n)
for {set k 1} {$k <= 8} {incr k} {
    ddev cell${k}_m1 p $size(cell_starve_p)
    ddev cell${k}_m2 p $size(cell_input_p)
    ddev cell${k}_m3 n $size(cell_input_n)
    ddev cell${k}_m4 n $size(cell_starve_n)
    ddev cell${k}_m5 p $size(cell_plain_p)
    ddev cell${k}_m6 n $size(cell_plain_n)
    ddev cell${k}_m7 p $size(cell_load_p)
    ddev cell${k}_m8 n $size(cell_pull_n)
}
ddev added_starve_p p $size(added_starve_p)
ddev added_input_p p $size(added_input_p)
ddev added_input_n n $size(added_input_n)
ddev added_starve_n n $size(added_starve_n)
ddev nand_test_p p $size(nand_p)
ddev nand_test_n n $size(nand_n)
ddev nand_tap_p p $size(nand_p)
ddev nand_tap_n n $size(nand_n)
ddev ring_out_p p $size(ring_out_p)
ddev ring_out_n n $size(ring_out_n)

# tap buffers: the first stage in the delay row, the others in the buffer row
set nstages [llength $size(tap_stages)]
set buffer_devices {}
for {set k 0} {$k <= 8} {incr k} {
    lassign [lindex $size(tap_stages) 0] sp sn
    ddev tap${k}_0_p p $sp
    ddev tap${k}_0_n n $sn
    for {set s 1} {$s < $nstages} {incr s} {
        lassign [lindex $size(tap_stages) $s] sp sn
        lappend buffer_devices [cdevice tap${k}_${s}_p p $sp] [cdevice tap${k}_${s}_n n $sn]
    }
}
foreach k {0 8} {
    lassign $size(end_dummy_$k) sp sn
    lappend buffer_devices [cdevice end${k}_p p $sp] [cdevice end${k}_n n $sn]
}

# tallest finger of each half
proc tallest {names type} {
    global dev
    set h 0.0
    foreach name $names {
        if {$dev($name,type) eq $type} {set h [expr {max($h, $dev($name,w))}]}
    }
    return $h
}
# row C: reference, base mirror, DAC, masters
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


# DELAY ROW AND BUFFER ROW
# The delay row sits above row C with its nMOS half down; the buffer row is
# flipped onto it and shares its vdd rail and n-well.
set yvss_d [expr {$rowinfo(C,vdd) + 3 * $rail_width + 1.4}]
row_setup D $yvss_d 1 [tallest $delay_devices n] [tallest $delay_devices p]
set pmax_b [tallest $buffer_devices p]
set nmax_b [tallest $buffer_devices n]
row_setup B [expr {$rowg(D,vdd) + 2 * $band + $pmax_b + $middle + $nmax_b}] -1 $nmax_b $pmax_b
set ygc $rowg(D,ygc)
set ygc_b $rowg(B,ygc)
set y_test [expr {$rowg(D,vss) - 0.6}]
set risers {}
set x_left_d $xstart

# input mux
set edge_x [inv_col D mux_inv_p mux_inv_n [expr {$xstart + 0.5}]]
set x_test $col(pad)
set x_test_n $col(drain)
set edge_x [column D mux_clock_p mux_clock_n [next_x $edge_x]]
set edge_x [column D mux_ring_p mux_ring_n [next_x $edge_x]]
foreach name {mux_clock_p mux_clock_n mux_ring_p mux_ring_n} {
    col_li $name 0 $ygc
    col_li $name 1 $ygc
}
set x_ck [cx mux_clock_p 0]
mcon_at $x_ck $ygc
via1 $x_ck $ygc v
pin ck_line metal2 $x_ck $ygc
link D [cx mux_clock_p 1] [cx mux_ring_p 0]
set x_line_in [expr {([cx mux_clock_p 1] + [cx mux_ring_p 0]) / 2.0}]

# The transmission gates take test and test_n in the bands: test on metal1
# and test_n on metal2 above, the other way round below.
set x_clock_g [far_gate mux_clock_p g 0]
set y_top [expr {$dev(mux_clock_p,far) + 0.32}]
far_gate mux_clock_n g 0
set y_bottom [expr {$dev(mux_clock_n,far) - 0.32}]
set x_ring_g [far_gate mux_ring_p g 0]
far_gate mux_ring_n g 0

vwire metal2 $x_test $y_test $y_top 0.1
via2 $x_test $y_test
mcon_at $x_test $ygc
via1 $x_test $ygc v
via1 $x_test $y_top v
hwire metal1 $x_test $x_clock_g $y_top 0.145
mcon_at $x_clock_g $y_top

mcon_at $x_test_n $ygc
via1 $x_test_n $ygc v
vwire metal2 $x_test_n $y_bottom $y_top 0.1
hwire metal2 $x_test_n $x_ring_g $y_top 0.1
via1 $x_ring_g $y_top v
mcon_at $x_ring_g $y_top
via1 $x_test_n $y_bottom v
hwire metal1 $x_test_n $x_clock_g $y_bottom 0.145
mcon_at $x_clock_g $y_bottom

mcon_at $x_ring_g $y_bottom
via1 $x_ring_g $y_bottom v
vwire metal2 $x_ring_g $y_test $y_bottom 0.1
via2 $x_ring_g $y_test

# ring_back leaves the ring gate on metal4 over the nMOS half
set y_ring_back $dev(mux_ring_n,mid)
set x_ring_back [cx mux_ring_n 1]
mcon_at $x_ring_back $y_ring_back
via1 $x_ring_back $y_ring_back v
via2 $x_ring_back $y_ring_back
via3 $x_ring_back $y_ring_back

# T0 driver
set edge_x [tail D t0_plain_p t0_plain_n tap0_0_p tap0_0_n t0_load_p t0_pull_n [next_x $edge_x] ""]
jump D $x_line_in [cx t0_plain_p 0]
set x_out $col(drain)

# delay cells
for {set k 1} {$k <= 8} {incr k} {
    set c cell$k
    set x_cell($k) [next_x $edge_x]
    set edge_x [starve_col D ${c}_m1 ${c}_m4 $x_cell($k)]
    set edge_x [input_col D ${c}_m2 ${c}_m3 [next_x $edge_x] ${c}_m1 ${c}_m4]
    link D $x_out $col(pad)
    set edge_x [tail D ${c}_m5 ${c}_m6 tap${k}_0_p tap${k}_0_n ${c}_m7 ${c}_m8 [next_x $edge_x] $col(drain)]
    set x_out $col(drain)
}
set cell_pitch [expr {$x_cell(8) - $x_cell(7)}]
puts "dl_core cell pitch: [format %.3f $cell_pitch] um"

# added stage closes the ring
set edge_x [starve_col D added_starve_p added_starve_n [next_x $edge_x]]
set edge_x [input_col D added_input_p added_input_n [next_x $edge_x] added_starve_p added_starve_n]
link D $x_out $col(pad)
set x_back [expr {$edge_x + 0.6}]
link D $col(drain) $x_back
mcon_at $x_back $ygc
via1 $x_back $ygc
via2 $x_back $ygc
via3 $x_back $ygc
vwire metal4 $x_back $ygc $y_ring_back 0.15
hwire metal4 $x_ring_back $x_back $y_ring_back 0.15

# bias risers from row C land here
set x_vbn_riser [expr {$x_back + 1.2}]
set x_vbp_riser [expr {$x_vbn_riser + 1.0}]

# prescaler tap: NAND of b8 and test, then the ring_out inverter
set edge_x [column D nand_test_p nand_test_n [next_x [expr {$x_vbp_riser + 0.5}]]]
to_rail nand_test_p
to_rail nand_test_n
set x_nand_test [mid_gate {nand_test_p nand_test_n}]
set edge_x [column D nand_tap_p nand_tap_n [next_x $edge_x]]
to_rail nand_tap_p
set x_nand_b8 [mid_gate {nand_tap_p nand_tap_n}]
series_m1 nand_test_n nand_tap_n
series_m1 nand_test_p nand_tap_p [columns nand_test_p 1] [columns nand_tap_p 1]
set x_ring_n [drain_li {nand_tap_p nand_tap_n}]
set edge_x [inv_col D ring_out_p ring_out_n [next_x $edge_x]]
link D $x_ring_n $col(pad)
set x_ro [expr {$edge_x + 0.6}]
link D $col(drain) $x_ro
mcon_at $x_ro $ygc
via1 $x_ro $ygc v
pin ring_out metal2 $x_ro $ygc
set x_right_d [expr {$x_ro + 0.6}]

vwire metal2 $x_nand_test $y_test $ygc 0.1
via2 $x_nand_test $y_test
via1 $x_nand_test $ygc v
mcon_at $x_nand_test $ygc
hwire metal3 [expr {$x_test - 0.4}] $x_nand_test $y_test 0.15
pin test metal3 [expr {$x_test - 0.3}] $y_test

# bias lines along the bands
set xs [lsort -real $bias_x(vbn)]
hwire metal2 [lindex $xs 0] $x_vbn_riser $rowg(D,nband) 0.14
via2 $x_vbn_riser $rowg(D,nband)
via3 $x_vbn_riser $rowg(D,nband)
set xs [lsort -real $bias_x(vbp)]
hwire metal3 [lindex $xs 0] $x_vbp_riser $rowg(D,pband) 0.15
via3 $x_vbp_riser $rowg(D,pband)


# BUFFER ROW
# Every buffer starts on the riser of its first stage.
for {set k 0} {$k <= 8} {incr k} {
    lassign [lindex $risers $k] xr yr
    set edge_x [riser_col B tap${k}_1_p tap${k}_1_n $xr $yr]
    for {set s 2} {$s < $nstages} {incr s} {
        set xd $col(drain)
        set edge_x [inv_col B tap${k}_${s}_p tap${k}_${s}_n [next_x $edge_x]]
        link B $xd $col(pad)
    }
    set xd $col(drain)
    if {$k == 0 || $k == 8} {
        set edge_x [inv_col B end${k}_p end${k}_n [next_x $edge_x]]
        link B $xd $col(pad)
        set xpin [expr {($xd + $col(pad)) / 2.0}]
    } else {
        set xpin [expr {$xd + 0.6}]
        link B $xd $xpin
    }
    mcon_at $xpin $ygc_b
    via1 $xpin $ygc_b v
    pin b$k metal2 $xpin $ygc_b
    set x_buffer($k) $xpin
}
set x_right_b [expr {$edge_x + 0.6}]

# b8 also feeds the prescaler tap
set x_b8 [expr {$x_buffer(8) + 0.7}]
hwire metal2 $x_buffer(8) $x_b8 $ygc_b 0.1
via2 $x_b8 $ygc_b
hwire metal3 $x_b8 $x_nand_b8 $ygc_b 0.15
via2 $x_nand_b8 $ygc_b
vwire metal2 $x_nand_b8 $ygc_b $ygc 0.1
via1 $x_nand_b8 $ygc v
mcon_at $x_nand_b8 $ygc

# WELL AND TAPS
set x_well0 [expr {$x_left_d - 0.3}]
set x_well1 [expr {max($x_right_d, $x_right_b) + 0.3}]
rect nwell $x_well0 [expr {$rowg(D,yp) - 0.18}] $x_well1 [expr {$rowg(B,yp) + 0.18}]
proc tap_strip {y x0 x1 diff contact} {
    rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
}
set x_tap0 [expr {$x_well0 + 0.3}]
set x_tap1 [expr {$x_well1 - 0.3}]
tap_strip $rowg(D,vss) $x_tap0 $x_tap1 psd psc
tap_strip $rowg(D,vdd) $x_tap0 $x_tap1 nsd nsc
tap_strip $rowg(B,vss) $x_tap0 $x_tap1 psd psc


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

# bias risers from row C to the bands of the delay row
lappend trunk($tr(vbn)) $x_vbn_riser
lappend trunk($tr(vbp)) $x_vbp_riser
via3 $x_vbn_riser [track C $tr(vbn)]
via3 $x_vbp_riser [track C $tr(vbp)]
vwire metal4 $x_vbn_riser [track C $tr(vbn)] $rowg(D,nband) 0.17
vwire metal4 $x_vbp_riser [track C $tr(vbp)] $rowg(D,pband) 0.17

foreach t [array names trunk] {
    set xs [lsort -real $trunk($t)]
    hwire metal3 [lindex $xs 0] [lindex $xs end] [track C $t] 0.17
}
pin nref metal3 [lindex [lsort -real $trunk($tr(nref))] 0] [track C $tr(nref)]



# SUPPLIES
# rails of every row meet two metal2 straps at the left end
set x_vss_strap 1.5
set x_vdd_strap $rowinfo(vdd_strap_left)
set x_right [expr {max($x_tap1, $rowinfo(C,x1))}]
set ybottom [expr {$rowinfo(C,vss) - $rail_width}]
set ytop [expr {$rowg(B,vss) + $rail_width}]
rect metal2 [expr {$x_vss_strap - 0.5}] $ybottom [expr {$x_vss_strap + 0.5}] $ytop
rect metal2 [expr {$x_vdd_strap - 0.4}] $ybottom [expr {$x_vdd_strap + 0.4}] $ytop
rect metal1 [expr {$x_vss_strap - 0.5}] [expr {$rowinfo(C,vss) - $rail_width}] $rowinfo(C,x1) [expr {$rowinfo(C,vss) + 0.115}]
rect metal1 [expr {$x_vdd_strap - 0.4}] [expr {$rowinfo(C,vdd) - 0.115}] $rowinfo(C,x1) [expr {$rowinfo(C,vdd) + $rail_width}]
via1 $x_vss_strap [expr {$rowinfo(C,vss) - 0.2}]
via1 $x_vdd_strap [expr {$rowinfo(C,vdd) + 0.2}]
set vss_rails [list $rowg(D,vss) $rowg(B,vss)]
foreach y $vss_rails {
    rect metal1 [expr {$x_vss_strap - 0.5}] [expr {$y - 0.24}] $x_tap1 [expr {$y + 0.24}]
    via1 $x_vss_strap $y
}
rect metal1 [expr {$x_vdd_strap - 0.4}] [expr {$rowg(D,vdd) - 0.24}] $x_tap1 [expr {$rowg(D,vdd) + 0.24}]
via1 $x_vdd_strap $rowg(D,vdd)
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
rect metal1 $ring_x0 [expr {$rowinfo(C,vss) - $rail_width}] $x_vss_strap [expr {$rowinfo(C,vss) + 0.115}]
foreach y $vss_rails {
    rect metal1 $ring_x0 [expr {$y - 0.24}] $x_vss_strap [expr {$y + 0.24}]
}


# OUTPUT
select top cell
file mkdir $out_dir
gds write $out_dir/dl_core.gds
puts "dl_core: [box values]"
quit -noprompt
