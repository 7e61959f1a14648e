# ==========================================================================================
# driver.tcl: the gate driver cell classe_lv_drv in Magic Tcl
# ==========================================================================================

namespace eval ::alclass::layout {

    # ---- transistor rows -----------------------------------------------------------------------
    # Stages left to right, each a P row part and an N row part flush right in one column, so
    # that a stage's nets stay inside its column. The chain follows: inv0's column, with M0n last so
    # that RFIN's gate columns line up, then one column for each later stage, the last next to Cc
    # and G.
    variable drv_stages {
        {Mrp}           {Mrn}
        {Mrs}           {Mst Mr Mfol Mbl Moff2 Moff}
        {Men_p}         {Men_n}
        {M0h M0p}       {M0f M0d M0n}
    }
    # The chain's columns are drawn short: their P row sits just above the channel's lanes that they
    # use, on a VDD rail of its own, and no other net's resistor or lane raises it.

    # ---- clearances, each at least its rule in the SG13G2 Layout Rules -------------------------
    variable drv_diff_gap   0.80   ;# diffusion to the next device's, room for a gate column
    variable drv_tap_space  0.45   ;# rail to the nearest poly (pSD.j 0.30 from the tap's pSD)
    variable drv_strap_room 0.45   ;# more for a strap between row and rail (M1.b 0.18)
    variable drv_rail_w     1.28   ;# VSS and VDD rails, Metal1
    variable drv_pad_len    0.72   ;# via pads, Mn.d area 0.144 at 0.2 um
    variable drv_col_space  0.45   ;# stub centres on one layer (Mn.a 0.2 + Mn.b 0.21)
    variable drv_track_w    0.30   ;# Metal4 tracks
    variable drv_out_track_w 1.00  ;# the last stage's output current to Cc
    variable drv_track_gap  0.30
    variable drv_row_margin 0.80   ;# transistor rows to the channel's tracks and resistors
    variable drv_res_pitch  2.00   ;# resistor rows
    variable drv_res_gap    1.50   ;# resistors in one row, end to end
    variable drv_cap_gap    0.80   ;# Metal5 plate to an island or a lead (M5 wide spacing)
    variable drv_island     1.64   ;# TopMetal1 lead and Metal5 island (TM1.a)
    variable drv_tm1_space  1.64   ;# TopMetal1 plate to a lead (TM1.b)
    variable drv_spine_w    1.00   ;# G spine, Metal2
    variable drv_cmim_gap   0.60   ;# Metal5 plates of a cap_cmim array (the generator's cap_spacing)
    variable drv_bar_gap    0.90   ;# a diffusion to the VDD rails' joining bar (past the gate column)
    variable drv_bar_w      1.00   ;# the VDD rails' joining bar, Metal1
    variable drv_jogs       5      ;# Metal3 jogs at the bar, for the nets with a track in both parts
}

# ---- drawing helpers -----------------------------------------------------------------------

# One via cut region at x y.
proc ::alclass::layout::cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The bounding box in um of the paint of types in the edit cell, or {} when there is none.
proc ::alclass::layout::paint_box {types} {
    select top cell
    set all [box values]
    box [lindex $all 0]um [lindex $all 1]um [lindex $all 2]um [lindex $all 3]um
    select clear
    select area $types
    set b [select bbox]
    select clear
    if {[llength $b] != 4 || [lindex $b 0] >= [lindex $b 2]} {
        return {}
    }
    return $b
}

# Generates one kit device, measures its def's paint (types per key, in the def's own
# coordinates) and removes the instance again; returns a dict with def and the boxes.
proc ::alclass::layout::generate {top gencell params measure} {
    box 0um 0um 0um 0um
    magic::gencell $gencell probe {*}$params
    select cell probe
    set def [instance list celldef]
    delete
    select clear
    load $def
    select top cell
    set out [dict create def $def all [box values]]
    select clear
    foreach {key types} $measure {
        set b [paint_box $types]
        if {$b eq ""} {
            load $top
            error "generated $gencell ($params) has no $types"
        }
        dict set out $key $b
    }
    load $top
    return $out
}

# Places def with its origin at x y (um) under the instance name, orient 0 or 90.
proc ::alclass::layout::put {def name x y {orient 0}} {
    units internal
    set ix [expr {round($x * 200.0)}]
    set iy [expr {round($y * 200.0)}]
    if {$orient == 0} {
        getcell $def child 0 0 parent $ix $iy
    } else {
        getcell $def $orient child 0 0 parent $ix $iy
    }
    identify $name
    select clear
    units microns
}

# Joins the columns of a cap_cmim array placed at ox oy: the kit's generator joins the plates of a
# column only. A Metal5 and a TopMetal1 bridge cross each gap between columns in every row.
proc ::alclass::layout::join_array {m d ox oy} {
    variable drv_cmim_gap
    set nx [dict get $d nx]
    set ny [dict get $d ny]
    lassign [shift [dict get $m m5] $ox $oy] a0 b0 a1 b1
    lassign [shift [dict get $m tm1] $ox $oy] t0 u0 t1 u1
    set gap $drv_cmim_gap
    set px [expr {($a1 - $a0 + $gap) / $nx}]
    set py [expr {($b1 - $b0 + $gap) / $ny}]
    set tw [expr {$t1 - $t0 - ($nx - 1) * $px}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        for {set r 0} {$r < $ny} {incr r} {
            set x [expr {$a0 + ($k + 1) * $px - $gap}]
            set y [expr {$b0 + $r * $py + 2.0}]
            rect metal5 [expr {$x - 1.0}] $y [expr {$x + $gap + 1.0}] [expr {$y + 4.0}]
            set x [expr {$t0 + $k * $px + $tw}]
            set y [expr {$u0 + $r * $py + 2.0}]
            rect metal6 [expr {$x - 1.0}] $y [expr {$x + $px - $tw + 1.0}] [expr {$y + 4.0}]
        }
    }
}

# A box moved by dx dy.
proc ::alclass::layout::shift {b dx dy} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# A column x for a new stub on a layer's list of used columns, the nearest free one to x
# stepping toward the direction dir (+1 or -1) within limit; {} when none is free.
proc ::alclass::layout::free_column {used x dir limit} {
    variable drv_col_space
    for {set k 0} {$k < 2000} {incr k} {
        set c [expr {$x + $dir * $k * 0.05}]
        if {($dir > 0 && $c > $limit) || ($dir < 0 && $c < $limit)} {
            return {}
        }
        set ok 1
        foreach u $used {
            if {abs($u - $c) < $drv_col_space} {
                set ok 0
                break
            }
        }
        if {$ok} {
            return [g $c]
        }
    }
    return {}
}

# Draws a row's straps on Metal2 at y, a Metal2 space past the via stacks' pads (reach, the
# outermost y of the stubs), from strips ({net x yend} each, yend the strip's far end) toward
# the rail edge yr (side n or p); refuses a strap too near the rail or two that overlap. Returns the
# straps as {net x0 y x1} each.
proc ::alclass::layout::draw_straps {strips reach yr side} {
    set sg [expr {$side eq "n" ? -1 : 1}]
    set y [expr {$reach + $sg * (0.21 + 0.15)}]
    if {$sg * ($yr - $y) < 0.15 + 0.18} {
        error "the $side row's straps at $y um come within M1.b of the rail at $yr um"
    }
    foreach s $strips {
        lassign $s net x ye
        rect metal1 [expr {$x - 0.13}] [expr {min($ye, $y - 0.15)}] [expr {$x + 0.13}] \
            [expr {max($ye, $y + 0.15)}]
        cut via1 $x $y
        lappend sx($net) $x
    }
    set spans {}
    set out {}
    foreach net [lsort [array names sx]] {
        set lo [expr {[tcl::mathfunc::min {*}$sx($net)] - 0.15}]
        set hi [expr {[tcl::mathfunc::max {*}$sx($net)] + 0.15}]
        foreach {other a b} $spans {
            if {$lo < $b + 0.3 && $hi > $a - 0.3} {
                error "the straps of $net and $other overlap"
            }
        }
        lappend spans $net $lo $hi
        rect metal2 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
        lappend out [list $net $lo $y $hi]
    }
    return $out
}

# ---- resistors -----------------------------------------------------------------------------

# Draws the resistor d (measured m, turned to run along x) centred at xc in the row y, with its
# EXTBlock hint appended to extvar; returns its ends as {net x dir y} each: x at the end's Metal2,
# dir +1 at the left end and -1 at the right one, toward the resistor's middle. Rd's G end is its
# right one.
proc ::alclass::layout::res_draw {m d xc y extvar} {
    upvar 1 $extvar extblock
    set half [expr {[lindex [dict get $m m2] 3] - 0.185}]
    put [dict get $m def] [dict get $d name] $xc $y 90
    lassign [dict get $m poly] p0 q0 p1 q1
    set hp [expr {($q1 - $q0) / 2.0}]
    lappend extblock [expr {$xc - $hp - 0.18}] [expr {$y - ($p1 - $p0) / 2.0 - 0.18}] \
        [expr {$xc + $hp + 0.18}] [expr {$y + ($p1 - $p0) / 2.0 + 0.18}]
    lassign [dict get $d pins] n1 n2
    if {[dict get $d name] eq "Rd"} {
        lassign [list $n2 $n1] n1 n2
    }
    return [list [list $n1 [expr {$xc - $half}] 1 $y] [list $n2 [expr {$xc + $half}] -1 $y]]
}

# The Metal2 jog at y from a resistor's end x to its lead's column col, at least 0.5 um long
# (M2.d), growing toward the lead's side dir.
proc ::alclass::layout::res_jog {x col y dir} {
    set j0 [expr {min($x, $col) - 0.15}]
    set j1 [expr {max($x, $col) + 0.15}]
    if {$j1 - $j0 < 0.5 && $dir > 0} {
        set j1 [expr {$j0 + 0.5}]
    } elseif {$j1 - $j0 < 0.5} {
        set j0 [expr {$j1 - 0.5}]
    }
    rect metal2 $j0 [expr {$y - 0.15}] $j1 [expr {$y + 0.15}]
}

# ---- transistors ---------------------------------------------------------------------------

# Generates the transistor d (a dict of ::alclass::driver::devices) for its row; returns the
# measured dict with the finger width wf.
proc ::alclass::layout::drv_mos {top d} {
    set nf [dict get $d nf]
    set wf [expr {[dict get $d w] / $nf}]
    set l [dict get $d l]
    # Refuse a finger under 0.3 um off the 10 nm grid: the kit's PCells draw it without contacts.
    if {$wf < 0.3 && abs($wf * 100.0 - round($wf * 100.0)) > 1e-6} {
        error "[dict get $d name]: finger width $wf um is under 0.3 um and no multiple of 10 nm"
    }
    set wf [g $wf]
    if {[dict get $d model] eq "sg13_lv_nmos"} {
        set gate {topc 1 botc 0}
        set measure {diff {ndiff,nfet,ndc} cont ndc poly {poly,nfet,pc} gate m2}
    } else {
        set gate {topc 0 botc 1}
        set measure {diff {pdiff,pfet,pdc} cont pdc poly {poly,pfet,pc} gate m2}
    }
    # Leave a long gate's contact to drv_leads: the kit's spans the whole length and comes within
    # 0.12 um of the strips' Metal1 where a narrow finger's diffusion widens (M1.b 0.18).
    if {$l > 0.5} {
        set gate {topc 0 botc 0}
        set measure [lrange $measure 0 end-2]
    }
    set params [list w $wf l $l nf $nf m 1 guard 0 {*}$gate conn_gates 1 viasrc 0 viadrn 0 \
        viagate 100 full_metal 1 doports 0]
    set m [generate $top sg13g2::[dict get $d model] $params $measure]
    dict set m wf $wf
    return $m
}

# The net that a transistor's strips alone carry to the channel, when it is the only such net and
# has two strips or more, with the strip that takes its one stub: {net k}, or {} when every strip
# keeps its own stub. A net in spread, the last stage's output, is never joined: its peak current
# into Cc is spread over every strip's via stack.
proc ::alclass::layout::drv_joined {d rail straps spread} {
    set nf [dict get $d nf]
    lassign [dict get $d pins] pd pg ps pb
    set nets [lsort -unique [lmap net [list $pd $ps] {
        expr {$net eq $rail || $net in $straps ? [continue] : $net}
    }]]
    if {[llength $nets] != 1 || [lindex $nets 0] in $spread} {
        return {}
    }
    set ks {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {($k % 2 ? $ps : $pd) eq [lindex $nets 0]} {
            lappend ks $k
        }
    }
    if {[llength $ks] < 2} {
        return {}
    }
    return [list [lindex $nets 0] [lindex $ks [expr {[llength $ks] / 2}]]]
}

# Draws the strip and gate leads of the placed transistor d (measured m, origin ox oy); returns
# its stubs as {net x y} (y at the via stack) and paints supply strips to the rail's edge yr.
# The strips of a net in straps are left to draw_straps and come back as {net x y strap}, y at
# the strip's far end from the rail; a net in spread keeps a stub on every strip.
proc ::alclass::layout::drv_leads {d m ox oy rail side yr straps spread} {
    variable drv_pad_len
    set nf [dict get $d nf]
    lassign [dict get $d pins] pd pg ps pb
    lassign [shift [dict get $m cont] $ox $oy] cx0 cy0 cx1 cy1
    if {[dict exists $m gate]} {
        lassign [shift [dict get $m gate] $ox $oy] gx0 gy0 gx1 gy1
    } else {
        # own gate contact and Metal2 pad
        lassign [shift [dict get $m poly] $ox $oy] px0 py0 px1 py1
        set xm [expr {($px0 + $px1) / 2.0}]
        set sg [expr {$side eq "n" ? 1 : -1}]
        set pe [expr {$side eq "n" ? $py1 : $py0}]
        rect poly [expr {$xm - 0.15}] [expr {$pe - $sg * 0.01}] [expr {$xm + 0.15}] [expr {$pe + $sg * 0.45}]
        rect pc [expr {$xm - 0.08}] [expr {$pe + $sg * 0.22}] [expr {$xm + 0.08}] [expr {$pe + $sg * 0.38}]
        rect metal1 [expr {$xm - 0.15}] [expr {$pe + $sg * 0.16}] [expr {$xm + 0.15}] [expr {$pe + $sg * 0.75}]
        cut via1 $xm [expr {$pe + $sg * 0.6}]
        set gx0 [expr {$xm - 0.15}]
        set gx1 [expr {$xm + 0.15}]
        set gy0 [expr {$pe + $sg * 0.455}]
        set gy1 [expr {$pe + $sg * 0.745}]
        if {$gy0 > $gy1} {
            lassign [list $gy1 $gy0] gy0 gy1
        }
        rect metal2 $gx0 $gy0 $gx1 $gy1
    }
    if {$pb ne $rail} {
        error "[dict get $d name]: bulk $pb, but its row's tap is on $rail"
    }
    set pitch [expr {($cx1 - $cx0 - 0.16) / $nf}]
    set stubs {}
    # A joined net's strips meet on a bar at their via stacks: Metal3 on the N side, Metal4 on the P
    # side, and only the middle strip goes on to the channel.
    lassign [drv_joined $d $rail $straps $spread] joined kmid
    set bar {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx0 + 0.08 + $k * $pitch}]
        set net [expr {$k % 2 ? $ps : $pd}]
        if {$net eq $rail} {
            # supply strip
            if {$side eq "n"} {
                rect metal1 [expr {$x - 0.13}] [expr {$yr - 0.1}] [expr {$x + 0.13}] $cy1
            } else {
                rect metal1 [expr {$x - 0.13}] $cy0 [expr {$x + 0.13}] [expr {$yr + 0.1}]
            }
            continue
        }
        if {$net in $straps} {
            lappend stubs [list $net [g $x] [expr {$side eq "n" ? $cy1 : $cy0}] strap]
            continue
        }
        # via stack below the gate bar
        if {$side eq "n"} {
            set pt [expr {$gy0 - 0.21}]
            set vy [expr {$pt - 0.15}]
            rect metal1 [expr {$x - 0.13}] [expr {min($cy0, $pt - 0.3)}] [expr {$x + 0.13}] \
                [expr {max($cy1, $pt)}]
            rect metal2 [expr {$x - 0.1}] [expr {$pt - $drv_pad_len}] [expr {$x + 0.1}] $pt
            cut via1 $x $vy
            cut via2 $x $vy
        } else {
            set pb0 [expr {$gy1 + 0.21}]
            set vy [expr {$pb0 + 0.15}]
            rect metal1 [expr {$x - 0.13}] [expr {min($cy0, $pb0)}] [expr {$x + 0.13}] \
                [expr {max($cy1, $pb0 + 0.3)}]
            foreach layer {metal2 metal3 metal4} {
                rect $layer [expr {$x - 0.1}] $pb0 [expr {$x + 0.1}] [expr {$pb0 + $drv_pad_len}]
            }
            foreach layer {via1 via2 via3} {
                cut $layer $x $vy
            }
            if {$net ne $joined || $k == $kmid} {
                cut via4 $x $vy
            }
        }
        if {$net eq $joined} {
            lappend bar $x
            if {$k != $kmid} {
                continue
            }
        }
        lappend stubs [list $net [g $x] $vy]
    }
    if {[llength $bar]} {
        set layer [expr {$side eq "n" ? "metal3" : "metal4"}]
        rect $layer [expr {[tcl::mathfunc::min {*}$bar] - 0.1}] [expr {$vy - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$bar] + 0.1}] [expr {$vy + 0.15}]
    }
    # gate column past the last strip
    set xg [expr {$cx1 - 0.08 + 0.51}]
    set yg [expr {($gy0 + $gy1) / 2.0}]
    rect metal2 $gx0 $gy0 [expr {$xg + 0.1}] $gy1
    cut via2 $xg $yg
    if {$side eq "p"} {
        foreach layer {metal3 metal4} {
            rect $layer [expr {$xg - 0.1}] [expr {$yg - 0.15}] [expr {$xg + 0.1}] \
                [expr {$yg - 0.15 + $drv_pad_len}]
        }
        cut via3 $xg $yg
        cut via4 $xg $yg
    }
    lappend stubs [list $pg [g $xg] $yg]
    return $stubs
}

# Places one row's part of the transistors names (side n or p) with their poly's edge toward the
# channel at y, and draws their leads with supply strips to the rail's edge yr, and the straps of
# the nets in straps. Reads the caller's arrays dev, meas and ox. Returns a dict: terms ({net x y
# side} each, the stubs to the channel), straps ({net x0 y x1} each) and oy (each device's origin).
proc ::alclass::layout::drv_row {names side y yr straps spread} {
    variable drv_pad_len
    upvar 1 dev dev meas meas ox ox
    set sg [expr {$side eq "n" ? 1 : -1}]
    set rail [expr {$side eq "n" ? "VSS" : "VDD"}]
    set strips {}
    set reach [expr {$sg * 1e9}]
    set terms {}
    set oys {}
    foreach name $names {
        set m $meas($name)
        set oy [expr {$y - [lindex [dict get $m poly] [expr {$side eq "n" ? 1 : 3}]]}]
        put [dict get $m def] $name $ox($name) $oy
        dict set oys $name $oy
        foreach s [drv_leads $dev($name) $m $ox($name) $oy $rail $side $yr $straps $spread] {
            lassign $s net x ys kind
            if {$kind eq "strap"} {
                lappend strips $s
                continue
            }
            # the pads' end toward the rail
            set pe [expr {$ys + $sg * (0.15 - $drv_pad_len)}]
            set reach [expr {$sg > 0 ? min($reach, $pe) : max($reach, $pe)}]
            lappend terms [list $net $x $ys $side]
        }
    }
    set drawn {}
    if {[llength $strips]} {
        set drawn [draw_straps $strips $reach $yr $side]
    }
    return [dict create terms $terms straps $drawn oy $oys]
}

# ---- the cell ------------------------------------------------------------------------------

# Draws classe_lv_drv into the (new, empty) edit cell from the record rec; returns its box.
proc ::alclass::layout::draw_driver {rec} {
    variable drv_stages
    variable drv_diff_gap
    variable drv_tap_space
    variable drv_strap_room
    variable drv_rail_w
    variable drv_track_w
    variable drv_out_track_w
    variable drv_track_gap
    variable drv_row_margin
    variable drv_pad_len
    variable drv_res_pitch
    variable drv_res_gap
    variable drv_cap_gap
    variable drv_island
    variable drv_tm1_space
    variable drv_spine_w
    variable drv_bar_gap
    variable drv_bar_w
    variable drv_jogs
    units microns
    snap internal
    set top [cellname list self]

    # devices from the record
    set last [::alclass::driver::last_stage $rec]
    set out X$last
    set mos {}
    set res {}
    foreach d [::alclass::driver::devices $rec] {
        set dev([dict get $d name]) $d
        switch -- [dict get $d kind] {
            mos {lappend mos [dict get $d name]}
            res {lappend res [dict get $d name]}
        }
    }
    set columns $drv_stages
    set heads {M0h}
    for {set k 1} {$k <= $last} {incr k} {
        lappend columns [list M${k}p] [list M${k}n]
        lappend heads M${k}p
    }
    set drv_prow {}
    set drv_nrow {}
    foreach {p n} $columns {
        lappend drv_prow {*}$p
        lappend drv_nrow {*}$n
    }
    if {[lsort [concat $drv_prow $drv_nrow]] ne [lsort $mos]} {
        error "the driver's transistors are [lsort $mos]; the rows hold [lsort [concat $drv_prow $drv_nrow]]"
    }
    if {[lindex [dict get $dev(Cc) pins] 0] ne $out} {
        error "Cc's top plate is on [lindex [dict get $dev(Cc) pins] 0], not on the last stage's output $out"
    }
    foreach name {Cc Cb Cr Rd} {
        if {![info exists dev($name)]} {
            error "the driver has no device $name"
        }
    }
    foreach name $mos {
        set meas($name) [drv_mos $top $dev($name)]
    }
    # Strap beside its row a net that only one row's strips carry: it needs no track.
    foreach name [array names dev] {
        set pins [dict get $dev($name) pins]
        if {[dict get $dev($name) kind] eq "mos"} {
            set side [expr {$name in $drv_prow ? "p" : "n"}]
            lappend strip([lindex $pins 0]) $side
            lappend strip([lindex $pins 2]) $side
            set other([lindex $pins 1]) 1
        } else {
            foreach net $pins {
                set other($net) 1
            }
        }
    }
    set local(p) {}
    set local(n) {}
    foreach net [lsort [array names strip]] {
        set sides [lsort -unique $strip($net)]
        if {$net ni {VDD VSS} && ![info exists other($net)] && [llength $sides] == 1} {
            lappend local($sides) $net
        }
    }
    foreach name {Cc Cb Cr} {
        set meas($name) [generate $top sg13g2::cap_cmim [list w [dict get $dev($name) w] \
            l [dict get $dev($name) l] nx [dict get $dev($name) nx] ny [dict get $dev($name) ny] \
            dummy 0 guard 0] {m5 metal5 tm1 {metal6,mimcc}}]
    }
    foreach name $res {
        set meas($name) [generate $top sg13g2::rppd [list w [dict get $dev($name) w] \
            l [dict get $dev($name) l] m 1 nx 1 bar 0 guard 0 doports 0] {poly {pres,poly,pc} m2 metal2}]
    }

    # x: Cb, the rows, the cap column
    lassign [dict get $meas(Cb) m5] a0 b0 a1 b1
    set cb_w [expr {$a1 - $a0}]
    set cb_h [expr {$b1 - $b0}]
    set cb_ox [expr {-$a0}]
    set cb_oy [expr {-$b0}]
    set x_gl [expr {$cb_w + $drv_cap_gap + $drv_island / 2.0}]
    set x_rk [expr {$x_gl + $drv_island + $drv_tm1_space}]
    set xb0 [expr {$x_rk + $drv_island / 2.0 + $drv_cap_gap + 0.5}]
    set xc $xb0
    set x_split {}
    foreach {p n} $columns {
        # The short columns start past the bar that joins the two VDD rails.
        if {[lindex $p 0] in $heads && $x_split eq ""} {
            set x_bar0 [expr {$xc - $drv_diff_gap + $drv_bar_gap}]
            set xc [expr {$x_bar0 + max($drv_bar_w + $drv_bar_gap, 0.1 + $drv_jogs * 0.45 + 0.35)}]
            set x_split $xc
        }
        foreach name [concat $p $n] {
            set short($name) [expr {$x_split ne ""}]
        }
        # stage column, both parts flush right
        set cw 0
        foreach row [list $p $n] {
            set wd($row) [expr {-$drv_diff_gap}]
            foreach name $row {
                lassign [dict get $meas($name) diff] dx0 dy0 dx1 dy1
                set wd($row) [expr {$wd($row) + ($dx1 - $dx0) + $drv_diff_gap}]
            }
            set cw [expr {max($cw, $wd($row))}]
        }
        foreach row [list $p $n] {
            set xd [expr {$xc + $cw - $wd($row)}]
            foreach name $row {
                lassign [dict get $meas($name) diff] dx0 dy0 dx1 dy1
                set ox($name) [expr {$xd - $dx0}]
                set xd [expr {$xd + ($dx1 - $dx0) + $drv_diff_gap}]
            }
        }
        set xc [expr {$xc + $cw + $drv_diff_gap}]
    }
    set xb1 [expr {$xc - $drv_diff_gap + 0.6}]
    # the output's island, then Cc with the G spine at Cc's right edge; Cr, the wider, reaches past
    # it
    set x_out [expr {$xb1 + $drv_cap_gap + $drv_island / 2.0}]
    lassign [dict get $meas(Cc) m5] a0 b0 a1 b1
    set cc_w [expr {$a1 - $a0}]
    set cc_h [expr {$b1 - $b0}]
    lassign [dict get $meas(Cr) m5] a0 b0 a1 b1
    set cr_x0 [expr {$cb_w + $drv_cap_gap}]
    set cr_w [expr {$a1 - $a0}]
    lassign [dict get $meas(Rd) poly] a0 b0 a1 b1
    set rd_len [expr {$b1 - $b0}]
    set xk1 [expr {max($x_out + $drv_island / 2.0 + $drv_cap_gap + $cc_w,
        $x_out + $drv_island / 2.0 + 0.6 + $rd_len + 1.0 + $drv_spine_w)}]
    set xk0 [expr {$xk1 - $cc_w}]
    set xs0 [expr {$xk1 - $drv_spine_w}]

    # N row
    set y_np [expr {$drv_rail_w + $drv_tap_space + ([llength $local(n)] ? $drv_strap_room : 0)}]
    set row [drv_row $drv_nrow n $y_np $drv_rail_w $local(n) $out]
    set terms [dict get $row terms]
    set straps [dict get $row straps]
    set ncols [lmap t $terms {lindex $t 1}]
    set ntop 0
    set ntopp(long) 0
    set ntopp(short) 0
    foreach name $drv_nrow {
        set y [expr {[lindex [dict get $meas($name) all] 3] + [dict get $row oy $name]}]
        set part [expr {$short($name) ? "short" : "long"}]
        set ntop [expr {max($ntop, $y)}]
        set ntopp($part) [expr {max($ntopp($part), $y)}]
    }

    # P columns
    # Take the P columns from x alone: the tracks are packed before the P row's y is known.
    set pterms {}
    foreach name $drv_prow {
        set m $meas($name)
        lassign [dict get $m cont] cx0 cy0 cx1 cy1
        set nf [dict get $dev($name) nf]
        set pitch [expr {($cx1 - $cx0 - 0.16) / $nf}]
        lassign [dict get $dev($name) pins] pd pg ps pb
        lassign [drv_joined $dev($name) VDD $local(p) $out] joined kmid
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $ps : $pd}]
            if {$net eq $joined && $k != $kmid} {
                continue
            }
            if {$net ne "VDD" && $net ni $local(p)} {
                lappend pterms [list $net [g [expr {$ox($name) + $cx0 + 0.08 + $k * $pitch}]]]
            }
        }
        lappend pterms [list $pg [g [expr {$ox($name) + $cx1 - 0.08 + 0.51}]]]
    }

    # Resistors under the long part's channel, Rd's row first, next to the G spine; each other one
    # centred on its nets' stubs, left of the bar.
    set yr1 [expr {$ntop + $drv_row_margin + 0.6}]
    set extblock {}
    set rplace [list Rd $yr1 [expr {$xs0 - 0.5 - $rd_len / 2.0}]]
    foreach t [concat $terms $pterms] {
        lappend home([lindex $t 0]) [lindex $t 1]
    }
    set rrows {}
    set room [expr {$x_bar0 - 1.2}]
    foreach name $res {
        if {$name eq "Rd"} {
            continue
        }
        lassign [dict get $meas($name) poly] a0 b0 a1 b1
        set len [expr {$b1 - $b0}]
        if {$len > $room} {
            error "$name ([g $len] um) is longer than the room left of the bar ([g $room] um)"
        }
        set xm {}
        foreach net [lrange [dict get $dev($name) pins] 0 1] {
            if {[info exists home($net)]} {
                lappend xm [expr {[tcl::mathop::+ {*}$home($net)] / [llength $home($net)]}]
            }
        }
        if {[llength $xm]} {
            set lo [expr {[tcl::mathop::+ {*}$xm] / [llength $xm] - $len / 2.0}]
        } else {
            set lo 0.6
        }
        set lo [expr {max(0.6, min($lo, $x_bar0 - 0.6 - $len))}]
        set hi [expr {$lo + $len}]
        # first row with room
        set k 0
        while {$k < [llength $rrows]} {
            set ok 1
            foreach {u0 u1} [lindex $rrows $k] {
                if {$lo < $u1 + $drv_res_gap && $hi > $u0 - $drv_res_gap} {
                    set ok 0
                    break
                }
            }
            if {$ok} {
                break
            }
            incr k
        }
        if {$k == [llength $rrows]} {
            lappend rrows {}
        }
        lset rrows $k [concat [lindex $rrows $k] [list $lo $hi]]
        lappend rplace $name [expr {$yr1 + ($k + 1) * $drv_res_pitch}] [expr {$lo + $len / 2.0}]
    }
    set yrn [expr {$yr1 + max(1, [llength $rrows]) * $drv_res_pitch}]
    set rcols $ncols
    foreach {name y0 xc} $rplace {
        foreach e [res_draw $meas($name) $dev($name) $xc $y0 extblock] {
            lassign $e net xe dir y
            if {$net eq "G"} {
                rect metal2 [expr {$xe - 0.15}] [expr {$y - 0.15}] $xs0 [expr {$y + 0.15}]
                continue
            }
            set col [free_column $rcols $xe $dir $xc]
            if {$col eq ""} {
                error "no free Metal3 column for the $net end of $name"
            }
            lappend rcols $col
            res_jog $xe $col $y $dir
            cut via2 $col $y
            lappend terms [list $net $col $y r]
        }
    }

    # cap leads
    set cterms [list [list GL $x_gl] [list RK $x_rk] [list $out $x_out]]

    # the N row's VDD strips, tied up to the long part's rail on Metal5
    set pcols [lmap t $pterms {lindex $t 1}]
    set ucols {}
    set vdds {}
    foreach t $terms {
        if {[lindex $t 0] eq "VDD"} {
            lappend vdds [lindex $t 1]
        }
    }
    if {[llength $vdds]} {
        set c_vdd [free_column $pcols [tcl::mathfunc::min {*}$vdds] 1 $x_bar0]
        if {$c_vdd eq ""} {
            error "no free Metal5 column left of the bar for the N row's VDD tie"
        }
        lappend pcols $c_vdd
        lappend ucols [list VDD $c_vdd]
    }

    # tracks, left edge first
    foreach t [concat $terms $pterms $cterms $ucols] {
        lappend xs([lindex $t 0]) [lindex $t 1]
    }
    set spans {}
    foreach net [array names xs] {
        if {$net in {VSS G}} {
            error "net $net reached the channel"
        }
        set lo [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.25}]
        set hi [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.25}]
        # the output into its island's whole width
        if {$net eq $out} {
            set hi [expr {max($hi, $x_out + $drv_island / 2.0)}]
        }
        lappend spans [list $net $lo $hi]
    }
    foreach t $terms {
        set side_n([lindex $t 0]) 1
    }
    foreach t [concat $pterms $ucols] {
        set side_p([lindex $t 0]) 1
    }
    # Each part has its own lanes over its own N row: the short stages' tracks lie low, so that their
    # P row sits low too. A net in both parts has a track in each, joined by a Metal3 jog in the gap
    # at the bar. Among a part's nets, N row nets take the lowest lanes and P row nets the highest: a
    # stub crosses few lanes. A lane takes any track that keeps a track gap from those already in it.
    set jogs {}
    for {set x [expr {$x_bar0 + 0.1}]} {$x < $x_split - 0.45} {set x [expr {$x + 0.45}]} {
        lappend jogs [g $x]
    }
    set pieces {}
    foreach s [lsort -real -index 1 $spans] {
        lassign $s net lo hi
        if {$lo > $x_bar0} {
            lappend pieces [list $net short $lo $hi]
        } elseif {$hi < $x_split - $drv_bar_gap} {
            lappend pieces [list $net long $lo $hi]
        } else {
            if {![llength $jogs]} {
                error "no room for another jog at the bar (net $net; [array names jog] have one)"
            }
            set xj [lindex $jogs 0]
            set jogs [lrange $jogs 1 end]
            set jog($net) $xj
            lappend pieces [list $net long $lo [expr {$xj + 0.15}]] [list $net short [expr {$xj - 0.15}] $hi]
        }
        set span($net) [list $lo $hi]
    }
    foreach part {long short} {
        set nlanes($part) 0
        set floor 0
        foreach class {n both p} {
            set top -1
            foreach s $pieces {
                lassign $s net pt lo hi
                if {$pt ne $part} {
                    continue
                }
                set c both
                if {[info exists side_n($net)] && ![info exists side_p($net)]} {
                    set c n
                } elseif {[info exists side_p($net)] && ![info exists side_n($net)]} {
                    set c p
                }
                if {$c ne $class} {
                    continue
                }
                for {set k $floor} {$k < $nlanes($part)} {incr k} {
                    set free 1
                    foreach {u0 u1} $occ($part,$k) {
                        if {$lo < $u1 + $drv_track_gap && $hi > $u0 - $drv_track_gap} {
                            set free 0
                            break
                        }
                    }
                    if {$free} {
                        break
                    }
                }
                if {$k == $nlanes($part)} {
                    set occ($part,$k) {}
                    incr nlanes($part)
                }
                lappend occ($part,$k) $lo $hi
                set track($part,$net) $k
                set piece($part,$net) [list $lo $hi]
                set top [expr {max($top, $k)}]
            }
            if {$top >= 0} {
                set floor [expr {$top + 1}]
            }
        }
    }
    # each lane as wide as its widest track
    foreach key [array names track] {
        lassign [split $key ,] part net
        set tw($net) [expr {$net eq $out ? $drv_out_track_w : $drv_track_w}]
        set k $track($key)
        if {![info exists lane_w($part,$k)] || $lane_w($part,$k) < $tw($net)} {
            set lane_w($part,$k) $tw($net)
        }
    }
    foreach part {long short} {
        set yc [expr {$ntopp($part) + $drv_row_margin}]
        for {set k 0} {$k < $nlanes($part)} {incr k} {
            set lane_y($part,$k) [expr {$yc + $lane_w($part,$k) / 2.0}]
            set yc [expr {$yc + $lane_w($part,$k) + $drv_track_gap}]
        }
        set ylanes($part) $yc
    }
    foreach key [array names track] {
        lassign [split $key ,] part net
        set ytp($key) [g $lane_y($part,$track($key))]
        lassign $piece($key) lo hi
        rect metal4 $lo [expr {$ytp($key) - $tw($net) / 2.0}] $hi [expr {$ytp($key) + $tw($net) / 2.0}]
    }
    # a net's track at its left end, and the jogs between a net's two tracks
    foreach net [array names span] {
        set yt($net) [expr {[info exists ytp(long,$net)] ? $ytp(long,$net) : $ytp(short,$net)}]
        if {[info exists jog($net)]} {
            set xj $jog($net)
            set y0 [expr {min($ytp(long,$net), $ytp(short,$net))}]
            set y1 [expr {max($ytp(long,$net), $ytp(short,$net))}]
            rect metal3 [expr {$xj - 0.1}] [expr {$y0 - 0.15}] [expr {$xj + 0.1}] [expr {max($y1 + 0.15, $y0 + 0.6)}]
            cut via3 $xj $ytp(long,$net)
            cut via3 $xj $ytp(short,$net)
        }
    }
    set ytop [expr {max($ylanes(long), $yrn + 1.0)}]

    # P rows: the long part's over the whole channel, the short part's over its own lanes
    set ytop_part(long) $ytop
    set ytop_part(short) $ylanes(short)
    foreach part {long short} {
        set names {}
        set hp 0
        set strapped 0
        foreach name $drv_prow {
            if {$short($name) != ($part eq "short")} {
                continue
            }
            lappend names $name
            lassign [dict get $meas($name) all] a0 b0 a1 b1
            set hp [expr {max($hp, [lindex [dict get $meas($name) poly] 3] - $b0)}]
            lassign [dict get $dev($name) pins] pd pg ps pb
            if {$pd in $local(p) || $ps in $local(p)} {
                set strapped 1
            }
        }
        set y_pp [expr {$ytop_part($part) + $drv_row_margin + $hp}]
        set yv0 [expr {$y_pp + $drv_tap_space + ($strapped ? $drv_strap_room : 0)}]
        set yv1 [expr {$yv0 + $drv_rail_w}]
        set row [drv_row $names p $y_pp $yv0 $local(p) $out]
        lappend terms {*}[dict get $row terms]
        lappend straps {*}[dict get $row straps]
        set pwell_bot 1e9
        foreach name $names {
            set y [expr {[lindex [dict get $meas($name) diff] 1] + [dict get $row oy $name] - 0.5}]
            set pwell_bot [expr {min($pwell_bot, $y)}]
        }
        set rail($part) [list $yv0 $yv1 $pwell_bot]
    }
    # the long part's rail is the cell's VDD rail; the short part's joins it by a bar
    lassign $rail(long) yv0 yv1
    lassign $rail(short) sv0 sv1
    # one well over each part's row and tap, the two apart by the bar
    lassign $rail(long) w0 w1 wb
    rect nwell [expr {$xb0 - 0.7}] $wb [expr {$x_bar0 - 0.5}] [expr {$w1 + 0.3}]
    lassign $rail(short) w0 w1 wb
    rect nwell [expr {$x_bar0 + $drv_bar_w + 0.5}] $wb [expr {$xb1 + 0.3}] [expr {$w1 + 0.3}]

    # VDD tie down to the rail
    if {[info exists c_vdd]} {
        set vy [expr {$yv0 + 0.25}]
        foreach layer {metal2 metal3 metal4} {
            rect $layer [expr {$c_vdd - 0.1}] [expr {$yv0 + 0.1}] [expr {$c_vdd + 0.1}] \
                [expr {$yv0 + 0.1 + $drv_pad_len}]
        }
        foreach layer {via1 via2 via3 via4} {
            cut $layer $c_vdd $vy
        }
        lappend terms [list VDD $c_vdd $vy p]
    }

    # stubs to the tracks
    foreach t $terms {
        lassign $t net x y kind
        set ty $ytp([expr {$x < $x_bar0 + $drv_bar_w / 2.0 && [info exists ytp(long,$net)] ? "long" : "short"}],$net)
        # two cuts on a wide track
        set cuts [list $ty]
        set e 0.15
        if {$tw($net) > 2 * $drv_track_w} {
            set d [expr {$tw($net) / 2.0 - 0.25}]
            set cuts [list [expr {$ty - $d}] [expr {$ty + $d}]]
            set e [expr {$d + 0.15}]
        }
        switch -- $kind {
            n - r {
                # M3.d
                set s0 [expr {min($y - 0.15, $ty - $e)}]
                set s1 [expr {max($y + 0.15, $ty + $e)}]
                if {$s1 - $s0 < 0.75} {
                    if {$y < $ty} {
                        set s0 [expr {$s1 - 0.75}]
                    } else {
                        set s1 [expr {$s0 + 0.75}]
                    }
                }
                rect metal3 [expr {$x - 0.1}] $s0 [expr {$x + 0.1}] $s1
                foreach c $cuts {
                    cut via3 $x $c
                }
            }
            p {
                rect metal5 [expr {$x - 0.1}] [expr {$ty - $e}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                foreach c $cuts {
                    cut via4 $x $c
                }
            }
        }
    }

    # rails over their taps
    set xr0 [expr {$cb_w - 8.2}]
    rect metal1 $xr0 0 $xb1 $drv_rail_w
    rect psd [expr {$xb0 - 0.4}] 0.2 [expr {$xb1 - 0.2}] [expr {$drv_rail_w - 0.2}]
    rect psc [expr {$xb0 - 0.3}] 0.3 [expr {$xb1 - 0.3}] [expr {$drv_rail_w - 0.3}]
    set xm [expr {$x_bar0 + $drv_bar_w}]
    rect metal1 [expr {$xb0 - 0.6}] $yv0 $xm $yv1
    rect nsd [expr {$xb0 - 0.4}] [expr {$yv0 + 0.2}] [expr {$x_bar0 - 0.8}] [expr {$yv1 - 0.2}]
    rect nsc [expr {$xb0 - 0.3}] [expr {$yv0 + 0.3}] [expr {$x_bar0 - 0.9}] [expr {$yv1 - 0.3}]
    rect metal1 $x_bar0 $sv0 $xb1 $sv1
    rect metal1 $x_bar0 [expr {min($sv0, $yv0)}] $xm [expr {max($sv1, $yv1)}]
    rect nsd [expr {$xm + 0.8}] [expr {$sv0 + 0.2}] [expr {$xb1 - 0.2}] [expr {$sv1 - 0.2}]
    rect nsc [expr {$xm + 0.9}] [expr {$sv0 + 0.3}] [expr {$xb1 - 0.3}] [expr {$sv1 - 0.3}]

    # Cb: VSS and GL
    # Keep the via stacks in the plates' outer 0.6 um: no via under the MIM.
    set hc [expr {max($cb_h, $yv1)}]
    put [dict get $meas(Cb) def] Cb $cb_ox $cb_oy
    join_array $meas(Cb) $dev(Cb) $cb_ox $cb_oy
    set sx0 [expr {$cb_w - 8.0}]
    set sx1 [expr {$cb_w - 1.0}]
    foreach layer {metal2 metal3 metal4} {
        rect $layer $sx0 0 $sx1 [expr {$drv_rail_w - 0.1}]
    }
    foreach layer {via1 via2 via3 via4} {
        rect $layer [expr {$sx0 + 0.1}] 0.1 [expr {$sx1 - 0.1}] 0.5
    }
    set y $yt(GL)
    set h [expr {$drv_island / 2.0}]
    lassign [shift [dict get $meas(Cb) tm1] $cb_ox $cb_oy] t0 u0 t1 u1
    rect metal6 [expr {$t1 - 2.0}] [expr {$y - $h}] [expr {$x_gl + $h}] [expr {$y + $h}]
    rect metal5 [expr {$x_gl - $h}] [expr {$y - $h}] [expr {$x_gl + $h}] [expr {$y + $h}]
    rect via5 [expr {$x_gl - 0.45}] [expr {$y - 0.45}] [expr {$x_gl + 0.45}] [expr {$y + 0.45}]
    cut via4 $x_gl $y

    # Cr over the rows, and over Cc where it reaches it, its bottom plate joined to Cb's (VSS) on
    # Metal5 and its top plate (RK) down a TopMetal1 lead to an island over the channel
    lassign [dict get $meas(Cr) m5] a0 b0 a1 b1
    set cr_y0 [expr {max($yv1, $sv1) + $drv_cap_gap + 0.5}]
    if {$cr_x0 + $cr_w > $xk0 - $drv_tm1_space} {
        set cr_y0 [expr {max($cr_y0, $cc_h + $drv_tm1_space)}]
    }
    set cr_ox [expr {$cr_x0 - $a0}]
    set cr_oy [expr {$cr_y0 - $b0}]
    put [dict get $meas(Cr) def] Cr $cr_ox $cr_oy
    join_array $meas(Cr) $dev(Cr) $cr_ox $cr_oy
    set cr_top [expr {$cr_y0 + $b1 - $b0}]
    rect metal5 [expr {$cb_w - 2.0}] [expr {$cr_y0 + 1.0}] [expr {$cr_x0 + 2.0}] [expr {$cr_y0 + 4.0}]
    lassign [shift [dict get $meas(Cr) tm1] $cr_ox $cr_oy] t0 u0 t1 u1
    if {$t0 > $x_rk - $h} {
        error "Cr's top plate starts at $t0 um, right of RK's lead at $x_rk um"
    }
    set y $yt(RK)
    rect metal6 [expr {$x_rk - $h}] [expr {$y - $h}] [expr {$x_rk + $h}] [expr {$u0 + 2.0}]
    rect metal5 [expr {$x_rk - $h}] [expr {$y - $h}] [expr {$x_rk + $h}] [expr {$y + $h}]
    rect via5 [expr {$x_rk - 0.45}] [expr {$y - 0.45}] [expr {$x_rk + 0.45}] [expr {$y + 0.45}]
    cut via4 $x_rk $y

    # Cc: the output and G
    set cc_ox [expr {$xk1 - [lindex [dict get $meas(Cc) m5] 2]}]
    set cc_oy [expr {-[lindex [dict get $meas(Cc) m5] 1]}]
    put [dict get $meas(Cc) def] Cc $cc_ox $cc_oy
    lassign [shift [dict get $meas(Cc) tm1] $cc_ox $cc_oy] t0 u0 t1 u1
    set y $yt($out)
    if {$y - $h > $u1 - 1.0} {
        error "track $out at $y um lies above Cc's top plate ($u0 to $u1 um)"
    }
    rect metal6 [expr {$x_out - $h}] [expr {$y - $h}] [expr {$t0 + 2.0}] [expr {$y + $h}]
    rect metal5 [expr {$x_out - $h}] [expr {$y - $h}] [expr {$x_out + $h}] [expr {$y + $h}]
    rect via5 [expr {$x_out - 0.45}] [expr {$y - 0.45}] [expr {$x_out + 0.45}] [expr {$y + 0.45}]
    set e [expr {$drv_out_track_w / 2.0 - 0.1}]
    rect via4 [expr {$x_out - $h + 0.2}] [expr {$y - $e}] [expr {$x_out + $h - 0.2}] [expr {$y + $e}]
    # G spine on the right edge
    set ys1 [expr {max($cc_h, $yr1 + 1.0)}]
    rect metal2 $xs0 0 $xk1 $ys1
    foreach layer {metal3 metal4} {
        rect $layer $xs0 0.1 $xk1 [expr {$cc_h - 0.1}]
    }
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$xk1 - 0.5}] 0.2 [expr {$xk1 - 0.1}] [expr {$cc_h - 0.2}]
    }

    # ports RFIN EN VDD VSS GL G, on their tracks, rails and spine
    foreach {net index} {RFIN 1 EN 2 GL 5} {
        lassign $span($net) lo hi
        pin $net metal4 $index $lo [expr {$yt($net) - 0.15}] [expr {$lo + 0.5}] [expr {$yt($net) + 0.15}]
    }
    pin VDD metal1 3 $xb0 $yv0 [expr {$xb0 + 2.0}] $yv1
    pin VSS metal1 4 $xb0 0 [expr {$xb0 + 2.0}] $drv_rail_w
    pin G metal2 6 $xs0 0.5 $xk1 1.5
    # the chain's nodes for the benches' probes
    for {set k 0} {$k <= $last} {incr k} {
        lassign $span(X$k) lo hi
        box [g $lo]um [g [expr {$yt(X$k) - 0.15}]]um [g [expr {$lo + 0.5}]]um [g [expr {$yt(X$k) + 0.15}]]um
        uplevel #0 [list label X$k c metal4]
    }
    foreach s $straps {
        lassign $s net x0 y x1
        if {$net in {H0 F0}} {
            box [g $x0]um [g [expr {$y - 0.15}]]um [g [expr {$x0 + 0.3}]]um [g [expr {$y + 0.15}]]um
            uplevel #0 [list label $net c metal2]
        }
    }
    # Add EXTBlock over each rppd as mask hints in internal units: Magic's GDS leaves the
    # layer out, and it reads hints in the current units. Magic 8.3 can drop a later rectangle of
    # the first value set in a drawn cell (Rr's, with four stages), so the value is set twice.
    units internal
    set hints [join [lmap v $extblock {expr {round($v * 200.0)}}]]
    uplevel #0 [list property MASKHINTS_EXTBLOCK $hints]
    uplevel #0 [list property MASKHINTS_EXTBLOCK $hints]
    units microns
    return [list 0 0 [expr {max($xk1, $cr_x0 + $cr_w)}] [expr {max($hc, $cr_top)}]]
}
