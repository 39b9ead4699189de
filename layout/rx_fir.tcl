set out_gds build/layout/rx_fir.gds

snap internal
drc off

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# Wire of width w along a horizontal or vertical centre line
proc wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# Vias centred on (x, y) with a cut area of w x h, the metal grown along dir
proc via1 {x y {dir v} {w 0.26} {h 0.26}} {
    set x1 [expr {$x - $w/2.0}]; set x2 [expr {$x + $w/2.0}]
    set y1 [expr {$y - $h/2.0}]; set y2 [expr {$y + $h/2.0}]
    rect via1 $x1 $y1 $x2 $y2
    if {$dir eq "v"} {
        rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
        rect metal2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    } else {
        rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
        rect metal2 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    }
}

proc via2 {x y {w 0.28} {h 0.28}} {
    set x1 [expr {$x - $w/2.0}]; set x2 [expr {$x + $w/2.0}]
    set y1 [expr {$y - $h/2.0}]; set y2 [expr {$y + $h/2.0}]
    rect via2 $x1 $y1 $x2 $y2
    rect metal2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc via3 {x y {w 0.32} {h 0.32}} {
    set x1 [expr {$x - $w/2.0}]; set x2 [expr {$x + $w/2.0}]
    set y1 [expr {$y - $h/2.0}]; set y2 [expr {$y + $h/2.0}]
    rect via3 $x1 $y1 $x2 $y2
    rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal4 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Stacked vias from metal1 up to metal2, metal3 or metal4
proc stack {x y w h top} {
    via1 $x $y v $w $h
    if {$top >= 3} {via2 $x $y $w $h}
    if {$top >= 4} {via3 $x $y $w $h}
}

# Substrate and well taps along a strip, strapped in metal1
proc tap {kind x1 y1 x2 y2} {
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$ym - 0.085}] [expr {$x2 - 0.04}] [expr {$ym + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$ym - 0.145}] [expr {$x2 - 0.06}] [expr {$ym + 0.145}]
}

# Generated devices, one cell for each size
array set devcell {}
proc device {gen args} {
    global devcell
    set key "$gen $args"
    if {![info exists devcell($key)]} {
        set devcell($key) [magic::gencell_makecell sky130::$gen {*}$args]
    }
    return $devcell($key)
}

# Bounding box (um) of a layer inside a window of a device cell
proc lbox {cell layer x1 y1 x2 y2} {
    load $cell
    select clear
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layer
    set b [select bbox]
    select clear
    if {[llength $b] < 4} {error "no $layer in $cell"}
    return [lmap v $b {expr {$v * 0.005}}]
}

proc centre {b} {
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

# Point of a child cell at (px, py) placed at (x, y) with a Magic orientation
proc xf {orient x y px py} {
    switch $orient {
        0   {return [list [expr {$x + $px}] [expr {$y + $py}]]}
        90  {return [list [expr {$x + $py}] [expr {$y - $px}]]}
        180 {return [list [expr {$x - $px}] [expr {$y - $py}]]}
        270 {return [list [expr {$x - $py}] [expr {$y + $px}]]}
    }
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

# DEVICES
set tapfet [device sky130_fd_pr__nfet_01v8_lvt w 1.4 l 0.35 nf 1 guard 0 topc 0 botc 1]
set tapres [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 34.5 guard 0]
set switch [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]

# Contacts of a one-finger device: source left, drain right, gate pad
# An nfet and a pfet at one x, and the six terminal points of the pair
proc pair {ncell pcell x yn yp nterms pterms} {
    place $ncell $x $yn
    place $pcell $x $yp
    set points {}
    foreach term $nterms {lappend points {*}[xf 0 $x $yn {*}$term]}
    foreach term $pterms {lappend points {*}[xf 0 $x $yp {*}$term]}
    return $points
}

proc mosterms {cell diffc} {
    set s [centre [lbox $cell $diffc -5 -5 0 5]]
    set d [centre [lbox $cell $diffc 0 -5 5 5]]
    set g [centre [lbox $cell polycont -5 -5 5 5]]
    return [list $s $d $g]
}
proc resterms {cell} {
    set top [lbox $cell metal1 -5 0 5 50]
    set bot [lbox $cell metal1 -5 -50 5 0]
    return [list $top $bot]
}

lassign [mosterms $tapfet ndiffc] tf_s tf_d tf_g
lassign [mosterms $switch ndiffc] sw_s sw_d sw_g
lassign [resterms $tapres] tr_top tr_bot

load rx_fir

# TAP ROW
# Columns from left to right: dummy, main tap, the units on line_dc and the DC
# dummy unit, the units on the line, dummy. The gate tracks of line5 and line_dc
# then share no length, so neither loads the other.
set columns {{dummy dummy}}
for {set i 0} {$i < 20} {incr i} {lappend columns {main main}}
foreach bit {3 2 1 0} units {8 4 2 1} {
    for {set i 0} {$i < $units} {incr i} {lappend columns [list dc$bit dc]}
}
lappend columns {ddummy casc}
set dc_end [llength $columns]
foreach bit {3 2 1 0} units {8 4 2 1} {
    for {set i 0} {$i < $units} {incr i} {lappend columns [list line$bit line]}
}
lappend columns {dummy dummy}

set pitch 2.6
set tap_x0 24.0
set res_y 20.8                      ;# tap resistor centre
set fet_y 45.6
set sw_y 50.2
set gate_tracks {vss 41.0 line_dc 41.8 ls 42.6 line5 43.8}
set drain_track 46.9
set sw_vdd 49.15                    ;# metal1 vdd rail of the inverters
set sw_rail 48.0                    ;# metal1 vdd rail under the steering pairs, kept well below out
set out_y 47.9                      ;# out's port track, left of the sum resistor
set top_tracks {vdd 53.0 sel3 54.6 sel2 55.4 sel1 56.2 sel0 57.0 selb3 57.8 selb2 58.6 selb1 59.4 selb0 60.2}
array set gtrack $gate_tracks
array set ttrack $top_tracks
set tap_x1 [expr {$tap_x0 + [llength $columns] * $pitch}]

# vss rail with its substrate taps
rect metal1 [expr {$tap_x0 - 0.5}] 0.0 [expr {$tap_x1 + 0.5}] 1.2
tap p [expr {$tap_x0 - 0.3}] 0.35 [expr {$tap_x1 + 0.3}] 0.85

set col 0
set prev ""
foreach c $columns {
    lassign $c group kind
    set x0 [expr {$tap_x0 + $col * $pitch}]
    set xr [expr {$x0 + 0.6}]
    set xf [expr {$x0 + 1.2}]

    # resistor, its foot on the rail
    place $tapres $xr $res_y
    rect metal1 [expr {$xr + [lindex $tr_bot 0]}] 0.4 [expr {$xr + [lindex $tr_bot 2]}] [expr {$res_y + [lindex $tr_bot 3]}]
    set head_y [expr {$res_y + ([lindex $tr_top 1] + [lindex $tr_top 3]) / 2.0}]
    if {$group eq $prev} {
        rect metal1 [expr {$xr - $pitch}] [expr {$head_y - 0.5}] $xr [expr {$head_y + 0.5}]
    }

    # tap device: source down to the resistor head, gate down to its track
    place $tapfet $xf $fet_y
    lassign [xf 0 $xf $fet_y {*}$tf_s] sx sy
    lassign [xf 0 $xf $fet_y {*}$tf_d] dx dy
    lassign [xf 0 $xf $fet_y {*}$tf_g] gx gy
    via1 $sx $sy
    via1 $sx $head_y
    wire metal2 $sx $head_y $sx $sy 0.26
    rect metal1 [expr {$x0 + 0.17}] [expr {$gy - 0.115}] [expr {$gx + 0.15}] [expr {$gy + 0.115}]
    set gvx [expr {$x0 + 0.3}]
    via1 $gvx $gy h
    switch $kind {
        main  {set gnet ls}
        line  {set gnet line5}
        dc    {set gnet line_dc}
        casc  {set gnet line_dc}
        dummy {set gnet vss}
    }
    wire metal2 $gvx $gy $gvx $gtrack($gnet) 0.26
    via2 $gvx $gtrack($gnet)
    set dvy [expr {$dy + 0.45}]

    if {$kind eq "dummy"} {
        # every terminal on vss, the drain without a via because out runs over it in metal2
        rect metal1 $sx [expr {$sy - 0.115}] $dx [expr {$sy + 0.115}]
        via2 $sx $gtrack(vss)
    } elseif {$kind eq "main"} {
        via1 $dx $dvy
        set out_main_y [expr {$dvy + 0.5}]
        wire metal2 $dx $dvy $dx $out_main_y 0.26
        lappend out_main $dx
    } else {
        # steering pair: A to out, B to vdd, sources on the group's drain strap
        via1 $dx $dvy
        wire metal2 $dx $dvy $dx $drain_track 0.26
        via2 $dx $drain_track
        if {$group ne $prev} {set strap_x($group) $dx}
        set strap_end($group) $dx
        set xa [expr {$dx - [lindex $sw_s 0]}]
        place $switch $xa $sw_y
        lassign [xf 0 $xa $sw_y {*}$sw_s] asx asy
        lassign [xf 0 $xa $sw_y {*}$sw_d] adx ady
        lassign [xf 0 $xa $sw_y {*}$sw_g] agx agy
        set avy [expr {$asy - 0.3}]
        wire metal2 $dx $drain_track $dx $avy 0.26
        via1 $asx $avy
        via1 $adx $ady
        via2 $adx $ady
        lappend out_back $adx
        set out_back_y $ady
        if {$kind eq "line"} {
            set bit [string index $group end]
            set anet sel$bit; set bnet selb$bit
        } elseif {$kind eq "dc"} {
            set bit [string index $group end]
            set anet selb$bit; set bnet sel$bit
        } else {
            set anet vdd; set bnet ""
        }

        # a gate on vdd goes down to the rail where the second switch would stand
        set avx [expr {$x0 + ($anet eq "vdd" ? 1.08 : 2.55)}]
        rect metal1 [expr {min($avx, $agx) - 0.145}] [expr {$agy - 0.115}] [expr {max($avx, $agx) + 0.145}] [expr {$agy + 0.115}]
        via1 $avx $agy
        if {$anet eq "vdd"} {
            wire metal2 $avx $agy $avx $sw_rail 0.26
            via1 $avx $sw_rail
        } else {
            wire metal2 $avx $agy $avx $ttrack($anet) 0.26
            via2 $avx $ttrack($anet)
        }
        if {$bnet ne ""} {
            set xb [expr {$x0 + 0.6}]
            place $switch $xb $sw_y
            lassign [xf 0 $xb $sw_y {*}$sw_d] bsx bsy
            lassign [xf 0 $xb $sw_y {*}$sw_s] bdx bdy
            lassign [xf 0 $xb $sw_y {*}$sw_g] bgx bgy
            rect metal1 $bsx [expr {$avy - 0.115}] $asx [expr {$avy + 0.115}]
            rect metal1 [expr {$bdx - 0.115}] $sw_rail [expr {$bdx + 0.115}] $bdy
            set bvx [expr {$x0 + 1.08}]
            rect metal1 [expr {$bgx - 0.145}] [expr {$bgy - 0.115}] [expr {$bvx + 0.13}] [expr {$bgy + 0.115}]
            via1 $bvx $bgy h
            wire metal2 $bvx $bgy $bvx $ttrack($bnet) 0.26
            via2 $bvx $ttrack($bnet)
        }
    }
    set prev $group
    incr col
}


# substrate taps between the resistors and the devices, on the vss track
tap p [expr {$tap_x0 - 0.3}] 40.7 [expr {$tap_x1 + 0.3}] 41.3
foreach x [list [expr {$tap_x0 - 0.6}] [expr {$tap_x1 + 0.6}]] {
    via1 $x $gtrack(vss)
    via2 $x $gtrack(vss)
}

# group straps under the steering pairs
foreach group [array names strap_x] {
    wire metal3 [expr {$strap_x($group) - 0.4}] $drain_track [expr {$strap_end($group) + 0.4}] $drain_track 0.4
}

# LEVEL SHIFT AND SUM RESISTORS
set vss_trunk 1.3                   ;# metal4 trunks on the left edge
set vdd_trunk 3.8
set rls_dn [device sky130_fd_pr__res_high_po_1p41 w 1.41 l 18.8 guard 0]
set rls_up [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 11.3 guard 0]
set rls_pad [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 11.89 guard 0]
set rsum [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 5.91 guard 0]

# heads as {x y} centres in the parent
proc heads {cell x y} {
    lassign [resterms $cell] top bot
    lassign [centre $top] tx ty
    lassign [centre $bot] bx by
    return [list [expr {$x + $tx}] [expr {$y + $ty}] [expr {$x + $bx}] [expr {$y + $by}]]
}

rect metal1 [expr {$vss_trunk - 1.0}] 0.0 $tap_x0 1.2

# ls to vss
set x 7.0; set y 26.0
load rx_fir
place $rls_dn $x $y
lassign [heads $rls_dn $x $y] tx ty bx by
load rx_fir
via1 $tx $ty v 0.9 0.26
wire metal2 $tx $ty $tx $gtrack(ls) 0.6
via2 $tx $gtrack(ls) 0.68 0.28
via1 $bx $by v 0.9 0.26
wire metal2 $bx $by $bx 0.4 0.6
via1 $bx 0.4 v 0.9 0.26

# vdd to ls
set x 10.6; set y 29.8
place $rls_up $x $y
lassign [heads $rls_up $x $y] tx ty bx by
load rx_fir
via1 [expr {$tx + 0.8}] $ty v 0.58 0.9
wire metal2 [expr {$tx + 0.8}] $ty [expr {$tx + 0.8}] $gtrack(ls) 0.6
via2 [expr {$tx + 0.8}] $gtrack(ls) 0.68 0.28
via1 [expr {$bx - 0.8}] $by v 0.58 0.9
wire metal2 [expr {$bx - 0.8}] $by [expr {$bx - 0.8}] $ttrack(vdd) 0.6
via2 [expr {$bx - 0.8}] $ttrack(vdd) 0.68 0.68

# pad to ls
set x 14.2; set y 29.5
place $rls_pad $x $y
lassign [heads $rls_pad $x $y] tx ty bx by
load rx_fir
via1 [expr {$tx + 0.8}] $ty v 0.58 0.58
wire metal2 [expr {$tx + 0.8}] $ty [expr {$tx + 0.8}] $gtrack(ls) 0.6
via2 [expr {$tx + 0.8}] $gtrack(ls) 0.68 0.28
via1 $bx $by v 0.58 0.58
via2 $bx $by 0.68 0.68
wire metal3 0.3 $by $bx $by 0.6
set in_y $by

# vdd to out
set x 19.0; set y 46.0
place $rsum $x $y
lassign [heads $rsum $x $y] tx ty bx by
load rx_fir
set sum_x [expr {$tx + 0.85}]
via1 $sum_x $ty v 0.9 0.9
wire metal2 $sum_x $ty $sum_x $out_main_y 1.0
via2 $sum_x $out_y
via1 [expr {$bx - 0.85}] $by v 0.9 0.9
wire metal2 [expr {$bx - 0.85}] $by [expr {$bx - 0.85}] $ttrack(vdd) 1.0
via2 [expr {$bx - 0.85}] $ttrack(vdd) 1.08 0.68

# INVERTERS
# sel to selb for each finger, one unit for each of its steering pairs
set invn [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
set invp [device sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1]
lassign [mosterms $invn ndiffc] in_s in_d in_g
lassign [mosterms $invp pdiffc] ip_s ip_d ip_g
load rx_fir

set inv_x0 [expr {$tap_x1 + 6.0}]
set inv_pitch 1.6
set inv_n 45.6
set inv_p 47.4
set inv_units {3 3 3 3 3 3 3 3 2 2 2 2 1 1 0}
set inv_x1 [expr {$inv_x0 + [llength $inv_units] * $inv_pitch}]
rect metal1 $inv_x0 44.0 $inv_x1 44.6
tap p [expr {$inv_x0 + 0.2}] 44.05 [expr {$inv_x1 - 0.2}] 44.55
rect metal1 $inv_x0 48.6 $inv_x1 49.2
rect nwell [expr {$inv_x0 - 0.2}] 46.6 [expr {$inv_x1 + 0.2}] 49.45
tap n [expr {$inv_x0 + 0.2}] 48.65 [expr {$inv_x1 - 0.2}] 49.15
set i 0
foreach bit $inv_units {
    set xm [expr {$inv_x0 + $i * $inv_pitch + 0.8}]
    lassign [pair $invn $invp $xm $inv_n $inv_p [list $in_s $in_d $in_g] [list $ip_s $ip_d $ip_g]] \
        nsx nsy ndx ndy ngx ngy psx psy pdx pdy pgx pgy
    rect metal1 [expr {$nsx - 0.115}] 44.3 [expr {$nsx + 0.115}] $nsy
    rect metal1 [expr {$psx - 0.115}] $psy [expr {$psx + 0.115}] 48.9
    rect metal1 [expr {$ngx - 0.145}] $ngy [expr {$pgx + 0.145}] $pgy
    set mid [expr {($ngy + $pgy) / 2.0}]
    rect metal1 [expr {$xm - 0.68}] [expr {$mid - 0.115}] $xm [expr {$mid + 0.115}]
    via1 [expr {$xm - 0.55}] $mid
    wire metal2 [expr {$xm - 0.55}] $mid [expr {$xm - 0.55}] $ttrack(sel$bit) 0.26
    via2 [expr {$xm - 0.55}] $ttrack(sel$bit)
    via1 $ndx $ndy
    via1 $pdx $pdy
    wire metal2 $ndx $ndy $ndx $ttrack(selb$bit) 0.26
    via2 $ndx $ttrack(selb$bit)
    incr i
}

# DELAY LINE
set gain [device sky130_fd_pr__nfet_01v8_lvt w 4.5 l 0.15 nf 4 guard 0 topc 1 botc 1]
set capn [device sky130_fd_pr__nfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0]
set capp [device sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1]
set moscap [device sky130_fd_pr__nfet_01v8 w 0.5 l 1.35 nf 1 guard 0 topc 1 botc 0]
set rload [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 10.27 guard 0]
set rdegen [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 6.55 guard 0]

set gain_pads {}
load $gain
select clear; box -3um 2.3um 3um 3um; select area polycont
foreach x {-0.72 -0.24 0.24 0.72} {
    select clear; box [expr {$x - 0.1}]um 2.3um [expr {$x + 0.1}]um 3um; select area polycont
    set b [select bbox]
    if {[lindex $b 2] - [lindex $b 0] > 10} {lappend gain_pads [centre [lmap v $b {expr {$v * 0.005}}]]}
}
select clear
lassign [mosterms $capn ndiffc] cn_s cn_d cn_g
lassign [mosterms $capp pdiffc] cp_s cp_d cp_g
lassign [mosterms $moscap ndiffc] mc_s mc_d mc_g
lassign [resterms $rload] rl_top rl_bot
lassign [resterms $rdegen] rd_top rd_bot
load rx_fir

set stage_x0 6.0
set stage_y 61.9
set stage_pitch 38.3
set cap_pitch 1.6
set line_dc_y [expr {$stage_y + 0.6}]
set bus_y [expr {$stage_y + 2.6}]              ;# line bus on the capacitor gates
set plate_y [expr {$stage_y + 4.6}]
set svss_rail [expr {$stage_y + 5.6}]
set cn_y [expr {$stage_y + 7.1}]
set cp_y [expr {$stage_y + 9.0}]
set svdd_rail [expr {$stage_y + 10.2}]
set svdd_y [expr {$stage_y + 11.8}]
set dly_y [list [expr {$stage_y + 13.0}] [expr {$stage_y + 13.8}] [expr {$stage_y + 14.6}] [expr {$stage_y + 15.4}]]
set svss_y [expr {$stage_y + 16.6}]
set res_bottom [expr {$stage_y + 4.4}]

# cap units a stage, by code bit
set cap_units {}
foreach bit {3 2 1 0} units {8 4 2 1} {
    for {set i 0} {$i < $units} {incr i} {lappend cap_units $bit}
}

# Each stage's bus runs from its drains over its capacitors to the next stage's gate
set line_from {}
set line_to {}
for {set k 1} {$k <= 5} {incr k} {
    set sx [expr {$stage_x0 + ($k - 1) * $stage_pitch}]

    # gain device, turned so that its strips run along x and its gate faces the line in
    set gx [expr {$sx + 3.8}]
    place $gain $gx $bus_y 270
    lassign [xf 270 $gx $bus_y -0.795 2.36] bx1 by1
    lassign [xf 270 $gx $bus_y 0.795 2.69] bx2 by2
    rect poly $bx1 $by1 $bx2 $by2
    set pads [lmap p $gain_pads {xf 270 $gx $bus_y {*}$p}]
    set pgx [lindex $pads 0 0]
    set py1 [lindex $pads 0 1]; set py2 [lindex $pads 1 1]
    rect metal1 [expr {$pgx - 0.115}] [expr {min($py1,$py2) - 0.115}] [expr {$pgx + 0.115}] [expr {max($py1,$py2) + 0.115}]
    set rx [expr {2 * $gx - $pgx}]
    rect metal1 [expr {$rx - 0.115}] [expr {2 * $bus_y - max($py1,$py2) - 0.115}] [expr {$rx + 0.115}] [expr {2 * $bus_y - min($py1,$py2) + 0.115}]
    via1 $pgx $bus_y
    via2 $pgx $bus_y
    lappend line_to [expr {$pgx + 0.2}]
    lappend line_from [expr {$gx + 0.8}]

    # strips: sources at y offsets 0.96, 0, -0.96 and drains at +-0.48
    set src_x [list [expr {$gx - 1.8}] [expr {$gx - 1.0}]]
    set drn_x [list [expr {$gx + 1.0}] [expr {$gx + 1.8}]]
    foreach x $src_x {
        foreach dy {0.96 0 -0.96} {via1 $x [expr {$bus_y + $dy}] v 0.58 0.26}
    }
    foreach x $drn_x {
        foreach dy {0.48 -0.48} {via1 $x [expr {$bus_y + $dy}] v 0.58 0.26}
    }

    # degeneration and load side by side above it
    set rdx [expr {$gx - 1.9}]
    set rlx [expr {$gx + 1.9}]
    set rdy [expr {$res_bottom - [lindex $rd_bot 1]}]
    set rly [expr {$res_bottom - [lindex $rl_bot 1]}]
    place $rdegen $rdx $rdy
    place $rload $rlx $rly
    set rd_foot [expr {$rdy + ([lindex $rd_bot 1] + [lindex $rd_bot 3]) / 2.0}]
    set rd_head [expr {$rdy + ([lindex $rd_top 1] + [lindex $rd_top 3]) / 2.0}]
    set rl_foot [expr {$rly + ([lindex $rl_bot 1] + [lindex $rl_bot 3]) / 2.0}]
    set rl_head [expr {$rly + ([lindex $rl_top 1] + [lindex $rl_top 3]) / 2.0}]
    foreach x $src_x {
        via1 $x $rd_foot v 0.58 0.9
        wire metal2 $x [expr {$bus_y - 0.96}] $x $rd_foot 0.4
    }
    foreach x $drn_x {
        via1 $x $rl_foot v 0.58 0.9
        wire metal2 $x [expr {$bus_y - 0.48}] $x $rl_foot 0.4
        via2 $x $bus_y 0.28 0.28
    }

    # degeneration to vss, load to vdd
    via1 [expr {$rdx - 0.6}] $rd_head v 0.9 0.9
    wire metal2 [expr {$rdx - 0.6}] $rd_head [expr {$rdx - 0.6}] $svss_y 0.9
    via2 [expr {$rdx - 0.6}] $svss_y 1.08 0.68
    via1 [expr {$rlx + 0.6}] $rl_head v 0.9 0.9
    wire metal2 [expr {$rlx + 0.6}] $rl_head [expr {$rlx + 0.6}] $svdd_y 0.9
    via2 [expr {$rlx + 0.6}] $svdd_y 1.08 0.68

    # switched capacitors
    set cx0 [expr {$sx + 8.0}]
    set i 0
    set prev ""
    foreach bit $cap_units {
        set xm [expr {$cx0 + $i * $cap_pitch + 0.8}]
        lassign [pair $capn $capp $xm $cn_y $cp_y [list $cn_s $cn_d $cn_g] [list $cp_s $cp_d $cp_g]] \
            nsx nsy ndx ndy ngx ngy psx psy pdx pdy pgx2 pgy2
        rect metal1 [expr {$nsx - 0.115}] $svss_rail [expr {$nsx + 0.115}] $nsy
        rect metal1 [expr {$psx - 0.115}] $psy [expr {$psx + 0.115}] $svdd_rail
        rect metal1 [expr {$ngx - 0.145}] $ngy [expr {$pgx2 + 0.145}] $pgy2
        set mid [expr {($ngy + $pgy2) / 2.0}]
        rect metal1 [expr {$xm - 0.68}] [expr {$mid - 0.115}] $xm [expr {$mid + 0.115}]
        via1 [expr {$xm - 0.55}] $mid
        set sel_y [lindex $dly_y [expr {3 - $bit}]]
        wire metal2 [expr {$xm - 0.55}] $mid [expr {$xm - 0.55}] $sel_y 0.26
        via2 [expr {$xm - 0.55}] $sel_y

        # MOS capacitor under the pair, plates on both strips, gate on the bus
        set mx [expr {$ndx - [lindex $mc_s 1]}]
        set my [expr {$bus_y - [lindex $mc_g 0]}]
        place $moscap $mx $my 90
        lassign [xf 90 $mx $my {*}$mc_s] m1x m1y
        lassign [xf 90 $mx $my {*}$mc_d] m2x m2y
        lassign [xf 90 $mx $my {*}$mc_g] mgx mgy
        via1 $pdx $pdy
        via1 $ndx $ndy
        via1 $m1x $m1y h
        via1 $m2x $m2y h
        wire metal2 $ndx [expr {min($m1y,$m2y)}] $ndx $pdy 0.26
        via2 $ndx $plate_y
        if {$bit ne $prev} {set plate_from $ndx}
        set plate_to($k,$bit) [list $plate_from $ndx]
        via1 $mgx $mgy
        via2 $mgx $mgy
        set prev $bit
        incr i
    }
    foreach bit {3 2 1 0} {
        lassign $plate_to($k,$bit) a b
        wire metal3 [expr {$a - 0.4}] $plate_y [expr {$b + 0.4}] $plate_y 0.4
    }
    set cx1 [expr {$cx0 + $i * $cap_pitch}]

    # rails and wells of the stage
    rect metal1 $cx0 [expr {$svss_rail - 0.3}] [expr {$cx1 + 0.9}] [expr {$svss_rail + 0.3}]
    tap p [expr {$cx0 + 0.2}] [expr {$svss_rail - 0.25}] [expr {$cx1 - 0.2}] [expr {$svss_rail + 0.25}]
    rect metal1 [expr {$cx0 - 0.8}] [expr {$svdd_rail - 0.3}] $cx1 [expr {$svdd_rail + 0.3}]
    rect nwell [expr {$cx0 - 0.2}] [expr {$cp_y - 0.55}] [expr {$cx1 + 0.2}] [expr {$svdd_rail + 0.55}]
    tap n [expr {$cx0 + 0.2}] [expr {$svdd_rail - 0.25}] [expr {$cx1 - 0.2}] [expr {$svdd_rail + 0.25}]
    set px [expr {$cx1 + 0.6}]
    stack $px $svss_rail 0.58 0.58 2
    wire metal2 $px $svss_rail $px $svss_y 0.58
    via2 $px $svss_y 0.58 0.68
    set px [expr {$cx0 - 0.5}]
    stack $px $svdd_rail 0.58 0.58 2
    wire metal2 $px $svdd_rail $px $svdd_y 0.58
    via2 $px $svdd_y 0.58 0.68
}

# TRACKS AND TRUNKS
set right_x [expr {max($inv_x1, $stage_x0 + 5 * $stage_pitch)}]
set vss_trunk_r [expr {$right_x + 2.5}]
set vdd_trunk_r [expr {$right_x + 5.0}]
rect metal1 $inv_x1 44.0 [expr {$vss_trunk_r + 1.0}] 44.6
rect metal1 $inv_x1 48.6 [expr {$vdd_trunk_r + 1.0}] 49.2
set line5_x [expr {$stage_x0 + 4 * $stage_pitch + 5.8}]
set line_dc_x [expr {$tap_x0 + $dc_end * $pitch + 0.5}]
set ls_x 5.6

wire metal3 $vss_trunk $gtrack(vss) $vss_trunk_r $gtrack(vss) 0.4
wire metal3 $ls_x $gtrack(ls) [expr {$tap_x0 + 21 * $pitch - 0.6}] $gtrack(ls) 0.4
wire metal3 [expr {$tap_x0 + $dc_end * $pitch}] $gtrack(line5) [expr {max($tap_x1 - $pitch, $line5_x)}] $gtrack(line5) 0.3
wire metal3 [expr {$tap_x0 + 21 * $pitch}] $gtrack(line_dc) $line_dc_x $gtrack(line_dc) 0.3

# OUT
# out runs in metal2 over the main tap and in metal3 over the steering pairs, with no other
# wire of its layer beside it, to keep the sum-node pole up.
wire metal3 0.2 $out_y $sum_x $out_y 0.3
set jog_x [lindex $out_main end]
wire metal2 $sum_x $out_main_y $jog_x $out_main_y 0.4
wire metal2 $jog_x $out_main_y $jog_x $out_back_y 0.4
via2 $jog_x $out_back_y
wire metal3 $jog_x $out_back_y [lindex $out_back end] $out_back_y 0.3

wire metal3 $vdd_trunk $ttrack(vdd) $tap_x0 $ttrack(vdd) 1.2
rect metal1 [expr {$tap_x0 + 21 * $pitch}] [expr {$sw_rail - 0.25}] [expr {$tap_x1 + 1.0}] [expr {$sw_rail + 0.25}]
rect metal1 [expr {$tap_x1 + 0.5}] [expr {$sw_rail - 0.25}] [expr {$tap_x1 + 1.0}] [expr {$sw_vdd + 0.25}]
rect metal1 [expr {$tap_x1 + 0.5}] [expr {$sw_vdd - 0.25}] $inv_x0 [expr {$sw_vdd + 0.25}]
foreach bit {3 2 1 0} {
    wire metal3 0.2 $ttrack(sel$bit) $inv_x1 $ttrack(sel$bit) 0.4
    wire metal3 [expr {$tap_x0 + 21 * $pitch}] $ttrack(selb$bit) $inv_x1 $ttrack(selb$bit) 0.4
}
wire metal3 $vss_trunk $svss_y $vss_trunk_r $svss_y 1.2
wire metal3 $vdd_trunk $svdd_y $vdd_trunk_r $svdd_y 1.2
foreach y $dly_y {wire metal3 0.2 $y [expr {$stage_x0 + 5 * $stage_pitch}] $y 0.4}
wire metal3 0.2 $line_dc_y [expr {$stage_x0 + 5 * $stage_pitch}] $line_dc_y 0.4

# line segments, stage to stage, beside line_dc
wire metal3 $ls_x $bus_y [lindex $line_to 0] $bus_y 0.3
for {set k 1} {$k <= 5} {incr k} {
    set x2 [expr {$k < 5 ? [lindex $line_to $k] : $stage_x0 + 5 * $stage_pitch - 0.5}]
    wire metal3 [lindex $line_from [expr {$k - 1}]] $bus_y $x2 $bus_y 0.3
}

# metal4 trunks: ls up to the line, line5 and line_dc down to the taps, supplies at both edges
wire metal4 $ls_x $gtrack(ls) $ls_x $bus_y 0.6
via3 $ls_x $gtrack(ls)
via3 $ls_x $bus_y
wire metal4 $line5_x $gtrack(line5) $line5_x $bus_y 0.6
via3 $line5_x $gtrack(line5)
via3 $line5_x $bus_y
wire metal4 $line_dc_x $gtrack(line_dc) $line_dc_x $line_dc_y 0.6
via3 $line_dc_x $gtrack(line_dc)
via3 $line_dc_x $line_dc_y
set top_y [expr {$svss_y + 1.0}]
foreach x [list $vss_trunk $vss_trunk_r] {
    rect metal4 [expr {$x - 1.0}] 0.0 [expr {$x + 1.0}] $top_y
    stack $x 0.6 1.92 1.12 4
    via3 $x $gtrack(vss) 1.92 0.32
    via3 $x $svss_y 1.92 1.12
}
foreach x [list $vdd_trunk $vdd_trunk_r] {
    rect metal4 [expr {$x - 1.0}] 0.0 [expr {$x + 1.0}] $top_y
    via3 $x $svdd_y 1.92 1.12
}
via3 $vdd_trunk $ttrack(vdd) 1.92 1.12
rect metal1 $tap_x1 0.0 [expr {$vss_trunk_r + 1.0}] 1.2
stack $vss_trunk_r 44.3 1.92 0.58 4
stack $vdd_trunk_r $sw_vdd 1.92 0.58 4

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
port_label in metal3 0.0 [expr {$in_y - 0.3}] 0.6 [expr {$in_y + 0.3}]
foreach bit {3 2 1 0} y $dly_y {port_label dly$bit metal3 0.0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]}
foreach bit {3 2 1 0} {port_label wt$bit metal3 0.0 [expr {$ttrack(sel$bit) - 0.2}] 0.6 [expr {$ttrack(sel$bit) + 0.2}]}
port_label line_dc metal3 0.0 [expr {$line_dc_y - 0.2}] 0.6 [expr {$line_dc_y + 0.2}]
port_label out metal3 0.0 [expr {$out_y - 0.15}] 0.6 [expr {$out_y + 0.15}]
port_label vdd metal4 [expr {$vdd_trunk - 1.0}] 0.0 [expr {$vdd_trunk + 1.0}] 2.0
port_label vss metal4 [expr {$vss_trunk - 1.0}] 0.0 [expr {$vss_trunk + 1.0}] 2.0

# OUTPUT
select top cell
puts "rx_fir bbox [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
