# coordinates are in um, converted to magic internal units (5 nm) by the procs
units internal
snap internal

cellname create fosgami_core
load fosgami_core

proc u {value} {
    return [expr {int(round($value * 200))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {generator instance cx cy args} {
    set parameters [magic::gencell_defaults $generator sg13g2 [dict create {*}$args]]
    set parameters [sg13g2::${generator}_check $parameters]
    set cell ${generator}_[magic::get_gencell_hash $parameters]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        cellname create $cell
        pushstack $cell
        sg13g2::${generator}_draw $parameters
        property library sg13g2
        property gencell $generator
        property parameters $parameters
        popstack
    }

    # getcell puts the lower left corner of FIXED_BBOX, or of the cell without one, on the box
    set corner [cellname list property $cell FIXED_BBOX]
    if {$corner eq ""} {
        pushstack $cell
        select top cell
        set corner [box values]
        popstack
    }
    set x [expr {[u $cx] + [lindex $corner 0]}]
    set y [expr {[u $cy] + [lindex $corner 1]}]
    box values $x $y $x $y
    getcell $cell
    identify $instance
}

proc pin {name layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc tag {name layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
}

# tracks
# every net has one metal3 track in each channel it uses, and terminals reach it on metal2
proc channel {name y nets} {
    foreach net $nets {
        if {$net ne "-"} {
            set ::track($name,$net) [list $y metal3]
        }
        set y [expr {$y + 0.7}]
    }
}

proc tie {type x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect [string map {cont ""} $type] $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $type [expr {$x1 + 0.25}] [expr {$y1 + 0.07}] [expr {$x2 - 0.25}] [expr {$y2 - 0.07}]
    } else {
        rect $type [expr {$x1 + 0.07}] [expr {$y1 + 0.25}] [expr {$x2 - 0.07}] [expr {$y2 - 0.25}]
    }
}

proc rail {channel net type y x1 x2} {
    tie $type $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    set ::track($channel,$net) [list $y metal1]
}

proc tap {channel net x y} {
    lassign $::track($channel,$net) level layer
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $level)}] [expr {$x + 0.1}] [expr {max($y, $level)}]
    if {$layer eq "metal1"} {
        via via1 $x $level
    } else {
        via via2 $x $level
        lappend ::span($channel,$net) $x
    }
}

# risers run on metal4 and land on every track of their net
proc riser {net x {extra {}}} {
    set levels $extra
    foreach key [array names ::track *,$net] {
        lassign $::track($key) level layer
        if {$layer ne "metal3"} continue
        lappend levels $level
        via via3 $x $level
        lappend ::span($key) $x
    }
    set levels [lsort -real $levels]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $levels 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $levels end] + 0.15}]
}

# metal1 rail up to a metal4 landing at x, stepping left to right
proc stack {x y} {
    rect metal2 [expr {$x - 1.35}] [expr {$y - 0.15}] [expr {$x - 0.45}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.75}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 [expr {$x - 1.2}] $y
    via via2 [expr {$x - 0.6}] $y
    via via3 $x $y
    return $y
}

# metal3 track end up to a top metal strap reaching to x2
proc top_stack {x y x2} {
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.75}] [expr {$y + 0.15}]
    rect metal5 [expr {$x + 0.45}] [expr {$y - 0.45}] [expr {$x + 2.0}] [expr {$y + 0.45}]
    rect metal6 [expr {$x + 0.5}] [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    via via3 $x $y
    via via4 [expr {$x + 0.6}] $y
    via via5 [expr {$x + 1.5}] $y 0.62
}

# metal1 up to a metal5 strap reaching to x2, stepping left to right
proc plate_stack {x y x2} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.75}] [expr {$y + 0.15}]
    rect metal3 [expr {$x + 0.45}] [expr {$y - 0.15}] [expr {$x + 1.35}] [expr {$y + 0.15}]
    rect metal4 [expr {$x + 1.05}] [expr {$y - 0.15}] [expr {$x + 1.95}] [expr {$y + 0.15}]
    rect metal5 [expr {min($x + 1.65, $x2)}] [expr {$y - 0.2}] [expr {max($x + 1.65, $x2)}] [expr {$y + 0.2}]
    foreach layer {via1 via2 via3 via4} step {0 0.6 1.2 1.8} {
        via $layer [expr {$x + $step}] $y
    }
}

# mos devices
# the gate contact sits on the side named by side and the source and drain strips leave the other way;
# even strips are the source, so the two-finger units have the source outside
proc mos {name generator cx cy w l nf side nets} {
    lassign $nets drain gate source
    set sign [expr {$side eq "up" ? 1 : -1}]
    set pitch [expr {$l + 0.38}]
    set gate_y [expr {$cy + $sign * ($w / 2.0 + 0.125)}]
    set gate_x $cx
    set options [list topc [expr {$sign > 0}] botc [expr {$sign < 0}]]
    if {$nf > 1} {
        # the kit's gate strap on metal2 comes within 0.15 um of the outer strips (M2.b),
        # so the fingers are joined on metal1 only and the gate is picked up between two strips
        lappend options conn_gates 1 viagate 0
        set gate_x [expr {$cx - $pitch / 2.0}]
        rect via1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.105}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.105}]
    }
    place $generator $name $cx $cy w $w l $l nf $nf {*}$options
    lassign [expr {$sign > 0 ? [list $::below $::above] : [list $::above $::below]}] strips gates
    set strip_end [expr {$cy - $sign * ($w / 2.0 - 0.05)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        tap $strips $net [expr {$cx + ($k - $nf / 2.0) * $pitch}] $strip_end
    }
    tap $gates $gate $gate_x $gate_y
}

# one-finger devices side by side from x, each gate centred in its own length plus the diffusion heads
proc strip {generator x y heads gap devices} {
    foreach {name w l nets} $devices {
        set half [expr {($l + $heads) / 2.0}]
        set x [expr {$x + $half}]
        mos $name $generator $x $y $w $l 1 up $nets
        set x [expr {$x + $half + $gap}]
    }
}

proc row {below above} {
    set ::below $below
    set ::above $above
}

# outline
# ladder b stands to the right of ladder a, so the ladder bands are twice as wide as the core above them
set width 287.0
set height 117.5
set core_width 144.0
set ladder_b 143.0
tie hvpsubdiffcont 0.25 0.25 [expr {$width - 0.25}] 0.75
tie hvpsubdiffcont 0.25 [expr {$height - 0.75}] [expr {$core_width - 0.25}] [expr {$height - 0.25}]
tie hvpsubdiffcont 0.25 0.25 0.75 [expr {$height - 0.25}]
tie hvpsubdiffcont [expr {$core_width - 0.75}] 0.25 [expr {$core_width - 0.25}] 21.5
tie hvpsubdiffcont [expr {$core_width - 0.75}] 59.35 [expr {$core_width - 0.25}] [expr {$height - 0.25}]
tie hvpsubdiffcont [expr {$width - 0.75}] 0.25 [expr {$width - 0.25}] 59.85

# ladders
# 77 units in four serpentine rows with a dummy at each row end; unit k starts on its lower
# head when k is odd, so a strap joins unit k to k + 1 on the upper head for odd k
set row_y {4.2 9.2 14.4 19.4}

proc ladder_x {x0 j} {
    return [expr {$x0 + 4.5 + 6.4 * $j}]
}
proc ladder_place {k} {
    if {$k <= 20} {
        return [list 0 $k]
    } elseif {$k <= 40} {
        return [list 1 [expr {41 - $k}]]
    } elseif {$k <= 60} {
        return [list 2 [expr {$k - 40}]]
    }
    return [list 3 [expr {81 - $k}]]
}
proc head_y {k end} {
    lassign [ladder_place $k] row
    set upper [expr {($k % 2 == 1) == ($end eq "end")}]
    return [expr {[lindex $::row_y $row] + ($upper ? 1.49 : -1.49)}]
}

# one ladder from top to bottom with its trim switches and their drive, x0 to the left of ladder a;
# the names of ladder b's devices, nets and channels start with b_
proc ladder {prefix x0 top bottom} {
    global row_y track

    # tracks
    channel ${prefix}ladder_src 1.5 [list $top]
    channel ${prefix}ladder_a0 11.7 [list ${prefix}a0]
    foreach net {m0 a1 m1 a2 m2 a3} {
        set track(${prefix}ladder_taps,$prefix$net) {16.9 metal3}
    }
    foreach net {m3 a4 m4} {
        set track(${prefix}switch_taps,$prefix$net) {21.9 metal3}
    }
    set nets {}
    set gates {}
    foreach bit {0 1 2 3 4} {
        lappend nets ${prefix}a$bit ${prefix}m$bit
        lappend gates ${prefix}gate$bit
    }
    channel ${prefix}switch_ds 22.6 $nets
    set track(${prefix}switch_ds,vss) {29.6 metal1}
    channel ${prefix}switch_gates 41.5 [concat gate_rail $gates]
    set track(${prefix}switch_gates,vss) {45.7 metal1}
    channel ${prefix}drive 53.8 $gates
    set track(${prefix}drive,gate_rail) {57.4 metal1}

    # units and dummies
    for {set k 1} {$k <= 77} {incr k} {
        lassign [ladder_place $k] row j
        place rppd ${prefix}ladder$k [ladder_x $x0 $j] [lindex $row_y $row] w 5.2 l 2.5 bar 0 guard 0
    }
    foreach {row left right} {0 0 21 1 0 21 2 0 21 3 3 21} {
        set cy [lindex $row_y $row]
        foreach j [list $left $right] side {left right} {
            set x [ladder_x $x0 $j]
            place rppd ${prefix}dummy_r${row}_$side $x $cy w 5.2 l 2.5 bar 0 guard 0
            set edge [expr {$x0 + ($side eq "left" ? 0.25 : 143.75)}]
            foreach y [list [expr {$cy - 1.49}] [expr {$cy + 1.49}]] {
                rect metal1 [expr {min($edge, $x)}] [expr {$y - 0.145}] [expr {max($edge, $x)}] [expr {$y + 0.145}]
            }
        }
    }

    # straps, with breaks where the trim switches sit
    for {set k 1} {$k < 77} {incr k} {
        if {$k in {47 49 53 61}} continue
        lassign [ladder_place $k] row j
        lassign [ladder_place [expr {$k + 1}]] next_row next_j
        set y [head_y $k end]
        set x [ladder_x $x0 $j]
        if {$row == $next_row} {
            set x2 [ladder_x $x0 $next_j]
            rect metal2 [expr {min($x, $x2) + 2.5}] [expr {$y - 0.185}] [expr {max($x, $x2) - 2.5}] [expr {$y + 0.185}]
        } else {
            # row change: climb beside the unit, between it and the row's dummy
            set y2 [head_y [expr {$k + 1}] start]
            set outward [expr {$j == 1 ? -1 : 1}]
            set climb [expr {$x + $outward * 3.2}]
            rect metal2 [expr {min($x + $outward * 2.5, $climb - $outward * 0.15)}] [expr {$y - 0.185}] [expr {max($x + $outward * 2.5, $climb + $outward * 0.15)}] [expr {$y + 0.185}]
            rect metal2 [expr {min($x + $outward * 2.5, $climb - $outward * 0.15)}] [expr {$y2 - 0.185}] [expr {max($x + $outward * 2.5, $climb + $outward * 0.15)}] [expr {$y2 + 0.185}]
            rect metal2 [expr {$climb - 0.15}] [expr {min($y, $y2) - 0.185}] [expr {$climb + 0.15}] [expr {max($y, $y2) + 0.185}]
        }
    }

    # taps to the switches
    tap ${prefix}ladder_src $top [ladder_x $x0 1] [head_y 1 start]
    foreach {k end net channel} {
        46 end a0 ladder_a0
        47 end m0 ladder_taps
        48 start a1 ladder_taps
        49 end m1 ladder_taps
        50 start a2 ladder_taps
        53 end m2 ladder_taps
        54 start a3 ladder_taps
        61 end m3 switch_taps
        62 start a4 switch_taps
        77 end m4 switch_taps
    } {
        lassign [ladder_place $k] row j
        set x [ladder_x $x0 $j]
        tap $prefix$channel $prefix$net $x [head_y $k $end]
        riser $prefix$net [expr {$x + 0.6}]
    }

    # trim switches
    # each bit has its always-on switch and its shorting switch, both drain to the next tap
    row ${prefix}switch_ds ${prefix}switch_gates
    for {set bit 0} {$bit < 5} {incr bit} {
        set end [expr {$bit == 4 ? $bottom : "${prefix}a[expr {$bit + 1}]"}]
        set x [expr {$x0 + 40.0 + 20.8 * $bit}]
        mos ${prefix}on$bit sg13_hv_nmos $x 35.7 10 0.45 10 up [list ${prefix}m$bit gate_rail $end]
        mos ${prefix}short$bit sg13_hv_nmos [expr {$x + 10.4}] 35.7 10 0.45 10 up [list ${prefix}a$bit ${prefix}gate$bit $end]
    }

    # switch drive
    for {set bit 0} {$bit < 5} {incr bit} {
        set x [expr {$x0 + 45.2 + 20.8 * $bit}]
        row ${prefix}switch_gates trim
        mos ${prefix}inv_n$bit sg13_hv_nmos $x 47.2 1 1 1 up [list ${prefix}gate$bit trim$bit vss]
        row trim ${prefix}drive
        mos ${prefix}inv_p$bit sg13_hv_pmos $x 52.6 1 1 1 down [list ${prefix}gate$bit trim$bit gate_rail]
        riser ${prefix}gate$bit [expr {$x + 1.6}]
    }
}

# shared rails and tracks
rail switch_ds vss hvpsubdiffcont 29.6 0.25 [expr {$width - 0.25}]
rail switch_gates vss hvpsubdiffcont 45.7 0.25 [expr {$width - 0.25}]
channel trim 48.5 {trim0 trim1 trim2 trim3 trim4 lp}
rect nwell 14.0 51.0 [expr {$ladder_b + 134.0}] 58.3
rail drive gate_rail hvnsubdiffcont 57.4 14.8 [expr {$ladder_b + 133.2}]

# ladder a ends on mid, which runs on metal3 over the vss rail of the switch row
set track(switch_ds,mid) {29.6 metal3}
ladder {} 0.0 src mid
ladder b_ $ladder_b mid vss
riser mid [expr {$ladder_b + 3.0}]

# range select
# the bypass shorts ladder b while lp is low; lp and lpb reach the core through the spine
set track(switch_gates,lpb) {45.7 metal3}
set track(drive,lpb) {53.8 metal3}
row switch_ds switch_gates
mos bypass sg13_hv_nmos 144.0 35.7 10 0.45 10 up {mid lpb vss}
row switch_gates trim
mos lp_n sg13_hv_nmos 24.4 47.2 1 1 1 up {lpb lp vss}
row trim drive
mos lp_p sg13_hv_pmos 24.4 52.6 1 1 1 down {lpb lp gate_rail}
riser gate_rail 17.0 [list [stack 17.0 57.4]]

# nmos array
# dummy, M2, M2, M1, M2, M2, replica, dummy, so that the four M2 units centre on M1
channel array_ds 60.3 {src n1 n2 td tg vbn vbnc xbnc}
rail array_ds vss hvpsubdiffcont 59.6 0.25 [expr {$width - 0.25}]
channel array_gates 72.3 {tg vbn - n1 n2 vbp vbpc vbnc pdb sense lpb}
rail array_gates vss hvpsubdiffcont 73.7 0.25 79.0
row array_ds array_gates
set unit_x 20.0
foreach name {dummy_n0 m2a m2b m1 m2c m2d replica dummy_n1} nets {
    {vss vss vss} {n2 vbn src} {n2 vbn src} {n1 vbn vss} {n2 vbn src} {n2 vbn src} {td tg vss} {vss vss vss}
} {
    mos $name sg13_hv_nmos $unit_x 68.1 6.75 2 2 up $nets
    set unit_x [expr {$unit_x + 6.0}]
}

# vbnc bias diode, its low-power section and the section's short
strip sg13_hv_nmos 66.0 68.1 1.22 1.0 {
    bnc_diode 1 4.5 {xbnc vbnc vss}
    bnc_diode_lp 1 4 {vbnc vbnc xbnc}
    bnc_short 2 0.5 {xbnc lpb vbnc}
}

# nmos cascodes, placed symmetrically about M1 between the strips of the array
channel cascode_gates 88.1 {vbnc vbn pd}
rail cascode_gates vss hvpsubdiffcont 90.2 0.25 98.0
row array_gates cascode_gates
foreach name {dummy_c0 mnc2a mnc1a mnc1b mnc2b dummy_c1} offset {4.81 10.81 16.81 19.19 25.19 31.19} nets {
    {vss vss vss} {vbp vbnc n2} {vbn vbnc n1} {vbn vbnc n1} {vbp vbnc n2} {vss vss vss}
} {
    mos $name sg13_hv_nmos [expr {20.0 + $offset}] 83.3 8 1 1 up $nets
}

# cascode bias, power-down and kick-start reset
strip sg13_hv_nmos 54.0 83.3 1.22 1.0 {
    bpc_sink 3.4 2 {vbpc vbn vss}
    pd_n 1 1 {pdb pd vss}
    clamp_bn 2 0.5 {vbn pd vss}
    clamp_bnc 2 0.5 {vbnc pd vss}
    reset 1 1 {sense pd vss}
}

# isolation resistor, ten 19.7 um segments in series from vbn to tg
place rppd isolate 90.5 74.7 w 0.5 l 19.7 nx 10 bar 0 guard 0
for {set i 0} {$i < 9} {incr i} {
    set x [expr {90.5 + ($i - 4.5) * 0.98}]
    set y [expr {74.7 + ($i % 2 ? -10.0925 : 10.0925)}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + 0.98 + 0.18}] [expr {$y + 0.185}]
}
tap array_ds vbn [expr {90.5 - 4.5 * 0.98}] [expr {74.7 - 10.0925}]
tap array_ds tg [expr {90.5 + 4.5 * 0.98}] [expr {74.7 - 10.0925}]

# pmos well
rect nwell 14.4 91.4 98.1 116.0
tie hvnsubdiffcont 15.05 92.05 97.45 92.55
tie hvnsubdiffcont 15.05 114.85 97.45 115.35
tie hvnsubdiffcont 15.05 92.05 15.55 115.35
tie hvnsubdiffcont 96.95 92.05 97.45 115.35
set track(mirror_ds,vdd) {92.3 metal1}
channel mirror_ds 93.0 {p1 p2 vbpc xbpc}
channel mirror_gates 99.1 {vbpm vbp - p1 p2 vbn vbpc vbnc pdb sense feed lp}
rail mirror_gates vdd hvnsubdiffcont 100.5 15.05 97.45
channel cascode_p_gates 111.5 {vbpc vbp pd pdb sense}
set track(cascode_p_gates,vdd) {115.1 metal1}

# pmos mirrors and cascodes, interdigitated m1 m2 m2 m1 between dummies
row mirror_ds mirror_gates
set x 20.0
foreach name {dummy_p0 mp1a mp2a mp2b mp1b dummy_p1} nets {
    {vdd vdd vdd} {p1 vbpm vdd} {p2 vbp vdd} {p2 vbp vdd} {p1 vbpm vdd} {vdd vdd vdd}
} {
    mos $name sg13_hv_pmos $x 96.3 4 2 1 up $nets
    set x [expr {$x + 4.6}]
}

# vbpc bias diode, its low-power section and the section's short
# the cascode row drops its stubs into the same gate channel, so the start at 51.2 keeps
# these gate stubs 1 um clear of them (M2.b)
strip sg13_hv_pmos 51.2 96.3 1.92 0.6 {
    bpc_diode 1 5 {xbpc vbpc vdd}
    bpc_diode_lp 1 2.5 {vbpc vbpc xbpc}
    bpc_short 2 0.5 {xbpc lp vbpc}
}

row mirror_gates cascode_p_gates
set x 20.0
foreach name {dummy_pc0 mpc1a mpc2a mpc2b mpc1b dummy_pc1} nets {
    {vdd vdd vdd} {vbn vbpc p1} {vbp vbpc p2} {vbp vbpc p2} {vbn vbpc p1} {vdd vdd vdd}
} {
    mos $name sg13_hv_pmos $x 108.7 4 1 1 up $nets
    set x [expr {$x + 4.6}]
}

# cascode bias, power-down, clamps and kick-start
strip sg13_hv_pmos 47.0 108.7 1.92 0.6 {
    bnc_source 2 2 {vbnc vbp vdd}
    pd_p 1 1 {pdb pd vdd}
    clamp_bp 2 0.5 {vbp pdb vdd}
    clamp_bpc 2 0.5 {vbpc pdb vdd}
    copy 1 2 {sense vbp vdd}
    enable 1 1 {feed pd vdd}
    inject_n 0.5 4 {vbn sense feed}
    inject_c 0.5 4 {vbnc sense feed}
}

# capacitors
# the vbp capacitor returns to vdd; neither has anything drawn below it
place cap_cmim compensate 122.0 80.0 w 36 l 36 wmax 40 lmax 40
place cap_cmim hold 110.0 107.2 w 6 l 6
top_stack 99.0 [lindex $track(array_gates,vbp) 0] 104.5
lappend span(array_gates,vbp) 99.0
top_stack 99.0 [lindex $track(mirror_gates,sense) 0] 107.5
lappend span(mirror_gates,sense) 99.0
plate_stack 97.2 96.0 103.6
rect metal1 139.8 107.8 [expr {$core_width - 0.25}] 108.2
plate_stack 140.0 108.0 113.4

# gate rail filter
# three capacitors stand above ladder b, with the filter and precharge devices in a well
# of their own above them, and the rail drops to the drive band at the left end
set rail_caps {166.0 212.0 258.0}
foreach name {rail_cap1 rail_cap2 rail_cap3} x $rail_caps {
    place cap_cmim $name $x 81.5 w 36 l 40 wmax 40 lmax 40
}
rect metal5 147.4 59.4 276.6 61.2
plate_stack 188.0 59.6 189.0
rect metal6 149.3 80.5 262.0 82.5

# rail drop to the drive band
plate_stack 147.5 57.4 150.0
rect metal5 149.5 56.95 151.1 57.85
via via5 150.3 57.4 0.62
rect metal6 149.3 56.4 151.3 64.0

# filter and precharge devices
rect nwell 146.5 106.0 285.5 116.0
channel rail_gates 104.7 {vss sense}
set track(rail_top,gate_rail) {111.5 metal3}
rail rail_top vdd hvnsubdiffcont 115.1 147.2 284.5
row rail_gates rail_top
mos rail_filter sg13_hv_pmos 210.0 108.5 0.3 96 1 down {gate_rail vss vdd}
# the strips of a 0.3 um device are below the metal1 minimum area (M1.d) without these pads
foreach x {161.81 258.19} {
    rect metal1 [expr {$x - 0.13}] 108.6 [expr {$x + 0.13}] 109.1
}
mos rail_precharge sg13_hv_pmos 272.0 108.5 1 0.5 1 down {gate_rail sense vdd}

# rail track to the capacitors, down between the first two
top_stack 186.0 111.5 190.0
lappend span(rail_top,gate_rail) 186.0
rect metal6 186.5 80.5 190.0 112.5

# sense on top metal from the hold capacitor, vss from the tie column, and vdd on metal2
# from the pmos well's tie ring across the column
top_stack 146.5 105.4 112.0
rect metal6 147.0 104.4 149.0 106.4
lappend span(rail_gates,sense) 146.5
rect metal2 143.35 104.55 144.15 104.85
via via1 143.5 104.7
via via2 144.0 104.7
lappend span(rail_gates,vss) 144.0
rect metal2 97.05 114.95 147.65 115.25
via via1 97.2 115.1
via via1 147.5 115.1

# p1 balance capacitor
# it stands left of the spine with its vss plate down, so the plate screens the risers
# below it; p1 leaves its lowest track westward and rises to the top plate
place cap_cmim balance 5.15 100.5 w 7.5 l 11
lappend span(mirror_ds,p1) 3.0
top_stack 3.0 [lindex $track(mirror_ds,p1) 0] 5.5
rect metal6 3.5 92.0 5.5 96.0
rect metal1 0.25 107.3 1.4 107.7
plate_stack 1.0 107.5 6.0
rect metal5 5.0 106.0 6.0 107.7

# spine
set spine {src n1 n2 tg vbn vbp vbpc vbnc pd pdb sense p1 p2 lp lpb}
proc spine_x {net} {
    return [expr {3.0 + 0.7 * [lsearch $::spine $net]}]
}
foreach net $spine {
    riser $net [spine_x $net]
}

foreach key [array names span] {
    set xs [lsort -real $span($key)]
    set y [lindex $track($key) 0]
    set left [expr {min([lindex $xs 0] - 0.15, [lindex $xs end] - 0.45)}]
    rect metal3 $left [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# ports in the schematic's order, then probe labels
pin vdd metal1 40.0 92.3
pin vss metal1 0.5 40.0
pin pd metal4 [spine_x pd] 89.5
for {set bit 0} {$bit < 5} {incr bit} {
    pin trim$bit metal3 [expr {45.2 + 20.8 * $bit}] [lindex $track(trim,trim$bit) 0]
}
pin lp metal3 24.4 [lindex $track(trim,lp) 0]
foreach net {vbn vbnc vbp} {
    pin $net metal4 [spine_x $net] 80.0
}
pin vbpm metal3 [lindex $span(mirror_gates,vbpm) 0] [lindex $track(mirror_gates,vbpm) 0]
pin vbpc metal4 [spine_x vbpc] 80.0
pin tg metal4 [spine_x tg] 68.0
pin td metal3 [lindex $span(array_ds,td) 0] [lindex $track(array_ds,td) 0]
pin sense metal4 [spine_x sense] 80.0
foreach {net y} {p1 96.0 p2 96.0 n1 65.0 n2 65.0 src 30.0 pdb 90.0} {
    tag $net metal4 [spine_x $net] $y
}
tag gate_rail metal3 200.0 [lindex $track(rail_top,gate_rail) 0]
foreach {net channel} {xbnc array_ds xbpc mirror_ds} {
    tag $net metal3 [lindex [lsort -real $span($channel,$net)] 0] [lindex $track($channel,$net) 0]
}

select top cell
expand
cellname delete (UNNAMED)
gds write fosgami_core_raw.gds
quit -noprompt
