# ==========================================================================================
# switch.tcl: the class-E switch cell classe_lv_sw in Magic Tcl
# ==========================================================================================

namespace eval ::alclass::layout {

    # ---- current rule ------------------------------------------------------------------------
    # SG13G2 Process Specification, section 2.15, JMAXM3 (mA per um of Metal3 width). Each strip
    # carries two fingers' share, 0.8 mA at a 20 mA peak, on Metal2 (0.2 um) and Metal3 (0.3 um) in
    # parallel inside the device (0.6 mA each), then on Metal3 0.6 um wide (1.2 mA).
    variable jmax_m3        2.0

    # ---- generator offsets ---------------------------------------------------------------------
    # The diffusion's lower left corner from the generated cell's box (sg13_lv_nmos, guard 1).
    variable diff_dx        0.82
    variable diff_dy        1.05

    # ---- clearances, each at least its rule in the SG13G2 Layout Rules -------------------------
    variable bus_gap        0.30   ;# segment box to either bus
    variable seg_gap        1.00   ;# between segment boxes
    variable gate_space     0.50   ;# gate spine to the first segment box
    variable gate_w         1.00   ;# gate spine width
    variable cap_gap        1.50   ;# last segment box to Csh's bottom plate
    variable island_space   0.60   ;# Metal5 drain via island to Csh's bottom plate (M5.b 0.21)
    variable island_h       2.00   ;# drain via island height, about ten TopVia1 cuts
    variable bus_min        2.00   ;# narrowest bus, for its via arrays
}

# Rounds a length to Magic's 5 nm grid.
proc ::alclass::layout::g {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

# Paints layer over the rectangle x0 y0 x1 y1 (um) in the edit cell.
proc ::alclass::layout::rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

# Puts a port label text on layer over the rectangle; index is the port's place in the port list.
proc ::alclass::layout::pin {text layer index x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    # Magic's label and port commands run at the global level (from a namespace, port make fails).
    uplevel #0 [list label $text c $layer]
    uplevel #0 [list port make $index]
}

# The bounding box in um of the cell instance inst, as {x0 y0 x1 y1}.
proc ::alclass::layout::inst_box {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# Generates one switch segment (nf fingers of width w, length l) with its lower left at x 0 and returns
# {x0 y0 x1 y1 strips dy0 dy1}: its box, the centres of its nf + 1 diffusion strips, its diffusion's ends.
proc ::alclass::layout::segment {name x nf w l} {
    variable diff_dx
    variable diff_dy
    set rules $::sg13g2::ruleset
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    set strip_off [expr {[dict get $rules contact_size] / 2 + [dict get $rules diff_surround]}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf m 1 guard 1 full_metal 1 \
        topc 1 botc 1 conn_gates 1 doports 0
    lassign [inst_box $name] bx0 by0 bx1 by1
    select cell $name
    move to [g $x]um [g $by0]um
    select clear
    lassign [inst_box $name] bx0 by0 bx1 by1
    set dx0 [expr {$bx0 + $diff_dx}]
    set dy0 [expr {$by0 + $diff_dy}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$dx0 + $strip_off + $k * $pitch}]
    }
    return [list $bx0 $by0 $bx1 $by1 $xs $dy0 [expr {$dy0 + $w}]]
}

# Draws classe_lv_sw into the (new, empty) edit cell from the record rec; returns its box.
proc ::alclass::layout::draw_switch {rec} {
    variable jmax_m3
    variable bus_gap
    variable seg_gap
    variable gate_space
    variable gate_w
    variable cap_gap
    variable island_space
    variable island_h
    variable bus_min
    units microns
    snap internal

    set nf [::alclass::record::count $rec switch_fingers 2]
    if {$nf % 2} {
        error "record [dict get $rec _path]: switch_fingers $nf is odd; the outer strips must both be sources"
    }
    set wf [::alclass::record::get $rec switch_finger_w_um]
    set l [::alclass::record::get $rec switch_l_um]
    set ipk [::alclass::record::get $rec switch_ipk_ma]
    set cw [::alclass::record::get $rec csh_w_um]
    set cl [::alclass::record::get $rec csh_l_um]
    set segments [list [list $nf $wf]]
    # Csh's top plate is led out in TopMetal1 as wide as the plate, the cap's width less 0.4 um (the
    # generator's inset); rule TM1.a asks for at least 1.64 um.
    if {$cw - 0.4 < 1.64} {
        error "record [dict get $rec _path]: csh_w_um $cw is under 2.04; the top plate's TopMetal1 lead\
            would be narrower than the 1.64 um of rule TM1.a"
    }

    # The segments, left to right, their lower edges aligned.
    set segs {}
    set x 0.0
    set i 0
    foreach s $segments {
        lassign $s snf sw
        set seg [segment msw$i $x $snf $sw $l]
        lappend segs $seg
        set x [expr {[lindex $seg 2] + $seg_gap}]
        incr i
    }
    set X0 [lindex $segs 0 0]
    set X1 [lindex $segs end 2]
    set Y0 [tcl::mathfunc::min {*}[lmap s $segs {lindex $s 1}]]
    set Y1 [tcl::mathfunc::max {*}[lmap s $segs {lindex $s 3}]]

    # Csh to the right, its bottom plate (Metal5, 0.6 um beyond the MIM) just above the source bus.
    set wbus [expr {max($bus_min, ceil(10.0 * $ipk / $jmax_m3) / 10.0)}]
    set sb1 [expr {$Y0 - $bus_gap}]
    set sb0 [expr {$sb1 - $wbus}]
    set db0 [expr {$Y1 + $bus_gap}]
    set db1 [expr {$db0 + $wbus}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim csh w $cw l $cl nx 1 ny 1 dummy 0 guard 0
    select cell csh
    move to [g [expr {$X1 + $cap_gap}]]um [g [expr {$sb1 + 0.5}]]um
    select clear
    lassign [inst_box csh] cx0 cy0 cx1 cy1
    set XR [expr {max($cx1, $X1)}]

    # The buses, Metal3.
    rect metal3 $X0 $sb0 $XR $sb1
    rect metal3 $X0 $db0 $XR $db1

    foreach seg $segs {
        lassign $seg bx0 by0 bx1 by1 xs dy0 dy1
        set sy0 [expr {$dy0 + 0.135}]
        set sy1 [expr {$dy1 - 0.135}]
        set n [expr {[llength $xs] - 1}]
        # Metal3 on every strip, joined to the generator's Metal2 strip by Via2 along it; drains (odd)
        # run up to the drain bus, sources (even) down to the source bus.
        for {set k 0} {$k <= $n} {incr k} {
            set xc [lindex $xs $k]
            rect via2 [expr {$xc - 0.1}] [expr {$sy0 + 0.05}] [expr {$xc + 0.1}] [expr {$sy1 - 0.05}]
            if {$k % 2} {
                rect metal3 [expr {$xc - 0.15}] $sy0 [expr {$xc + 0.15}] $db0
                rect metal3 [expr {$xc - 0.3}] [expr {$sy1 + 0.25}] [expr {$xc + 0.3}] $db0
            } else {
                rect metal3 [expr {$xc - 0.15}] $sb1 [expr {$xc + 0.15}] $sy1
                rect metal3 [expr {$xc - 0.3}] $sb1 [expr {$xc + 0.3}] [expr {$sy0 - 0.25}]
            }
        }
        # The generator's gate bars (Metal2, top and bottom) made whole from the first strip to the last.
        set xa [lindex $xs 0]
        set xb [lindex $xs end]
        rect metal2 $xa [expr {$dy0 - 0.365}] $xb [expr {$dy0 - 0.075}]
        rect metal2 $xa [expr {$dy1 + 0.075}] $xb [expr {$dy1 + 0.365}]
        # The substrate ring to VSS: a Metal1 bar in the source bus, Via1 and Via2 to the bus, joined to
        # the ring's lower side by necks under 0.3 um wide (a wider join would make the ring wide metal,
        # whose spacing to the gate bar is then short of rule M1.e).
        rect metal1 [expr {$bx0 + 0.38}] [expr {$sb1 - 1.3}] [expr {$bx1 - 0.38}] $by0
        for {set xn [expr {$bx0 + 1.0}]} {$xn < $bx1 - 1.0} {set xn [expr {$xn + 2.0}]} {
            rect metal1 $xn [expr {$by0 - 0.1}] [expr {$xn + 0.28}] [expr {$by0 + 0.44}]
        }
        rect metal2 [expr {$bx0 + 0.38}] [expr {$sb1 - 1.3}] [expr {$bx1 - 0.38}] [expr {$sb1 - 0.1}]
        rect via1 [expr {$bx0 + 0.6}] [expr {$sb1 - 1.1}] [expr {$bx1 - 0.6}] [expr {$sb1 - 0.3}]
        rect via2 [expr {$bx0 + 0.6}] [expr {$sb1 - 1.1}] [expr {$bx1 - 0.6}] [expr {$sb1 - 0.3}]
    }

    # Gate: a Metal2 spine left of the first segment, joined to its top and bottom gate bars; each further
    # segment's bottom gate bar is joined to the one before.
    set gx1 [expr {$X0 - $gate_space}]
    set gx0 [expr {$gx1 - $gate_w}]
    lassign [lindex $segs 0] bx0 by0 bx1 by1 xs dy0 dy1
    rect metal2 $gx0 [expr {$dy0 - 0.365}] $gx1 [expr {$dy1 + 0.365}]
    rect metal2 $gx1 [expr {$dy0 - 0.365}] [lindex $xs 0] [expr {$dy0 - 0.075}]
    rect metal2 $gx1 [expr {$dy1 + 0.075}] [lindex $xs 0] [expr {$dy1 + 0.365}]
    for {set i 1} {$i < [llength $segs]} {incr i} {
        set prev [lindex $segs [expr {$i - 1}] 4 end]
        lassign [lindex $segs $i] bx0 by0 bx1 by1 xs dy0 dy1
        rect metal2 $prev [expr {$dy0 - 0.365}] [lindex $xs 0] [expr {$dy0 - 0.075}]
    }

    # Csh's bottom plate to VSS: a Metal5 tab down into the source bus, Via4 and Via3 there.
    set tx0 [expr {$cx0 + 1.0}]
    set tx1 [expr {$cx1 - 1.0}]
    rect metal5 $tx0 [expr {$sb0 + 0.5}] $tx1 [expr {$cy0 + 0.5}]
    rect metal4 $tx0 [expr {$sb0 + 0.5}] $tx1 [expr {$sb1 - 0.1}]
    rect via4 [expr {$tx0 + 0.2}] [expr {$sb0 + 0.7}] [expr {$tx1 - 0.2}] [expr {$sb1 - 0.3}]
    rect via3 [expr {$tx0 + 0.2}] [expr {$sb0 + 0.7}] [expr {$tx1 - 0.2}] [expr {$sb1 - 0.3}]

    # Csh's top plate (TopMetal1) to D: TopMetal1 up over a Metal5 island above the cap, with TopVia1,
    # Via4 and Via3 down to the drain bus, which rises over the cap's width where the island is higher.
    set ux0 [expr {$cx0 + 0.8}]
    set ux1 [expr {$cx1 - 0.8}]
    set iy0 [expr {max($cy1 + $island_space, $db0 + 0.3)}]
    set iy1 [expr {$iy0 + $island_h}]
    if {$iy1 + 0.3 > $db1} {
        rect metal3 $cx0 $db0 $cx1 [expr {$iy1 + 0.3}]
    }
    rect metal6 $ux0 [expr {$cy1 - 1.0}] $ux1 $iy1
    rect metal5 $ux0 $iy0 $ux1 $iy1
    rect metal4 $ux0 $iy0 $ux1 $iy1
    rect via5 [expr {$ux0 + 0.4}] [expr {$iy0 + 0.4}] [expr {$ux1 - 0.4}] [expr {$iy1 - 0.4}]
    rect via4 [expr {$ux0 + 0.2}] [expr {$iy0 + 0.2}] [expr {$ux1 - 0.2}] [expr {$iy1 - 0.2}]
    rect via3 [expr {$ux0 + 0.2}] [expr {$iy0 + 0.2}] [expr {$ux1 - 0.2}] [expr {$iy1 - 0.2}]

    # Ports on metal, in the order D G VSS.
    pin D metal3 1 $X0 $db0 [expr {$X0 + 2.0}] $db1
    pin G metal2 2 $gx0 [expr {$dy0 + 1.0}] $gx1 [expr {$dy0 + 2.0}]
    pin VSS metal3 3 $X0 $sb0 [expr {$X0 + 2.0}] $sb1
    return [list $gx0 $sb0 $XR [expr {max($db1, $iy1 + 0.3)}]]
}
