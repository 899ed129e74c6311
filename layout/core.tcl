set out build/layout
set pdk $::env(PDK_ROOT)/ihp-sg13g2

# KIT CELLS
# npn13G2 and rhigh come in as read-only GDS and keep their own layers. The deck refuses the
# npn13G2 that Magic generates, and Magic's rhigh lacks nSD.
gds readonly true
gds rescale false
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out/kit_cells.gds

# DRAWING HELPERS
proc um {value} { return [format %.3fum $value] }

proc area {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.36}} {
    area $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.36}} {
    area $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc cut {layer x y {width 0.4} {height 0.4}} {
    area $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

proc place {cell x y {orient ""}} {
    box position [um $x] [um $y]
    getcell $cell {*}$orient child 0 0
}

proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# ROUTING
# Tracks and trunks are as wide as a via pad, which leaves no notches beside the vias.
proc track {y x1 x2} { hwire m3 $y [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] 0.4 }

proc trunk {x ys} {
    set ys [lsort -real $ys]
    vwire m4 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
    foreach y $ys { cut via3 $x $y }
}

proc stack {x y {top via2}} {
    cut via1 $x $y
    if {$top eq "via2"} { cut via2 $x $y }
}

# tap strip with vias at the given points
proc tap {kind x1 x2 y xs {top via1}} {
    if {$kind eq "p"} { set diff psd; set contact psc }
    if {$kind eq "hvp"} { set diff hvpsd; set contact hvpsc }
    if {$kind eq "hvn"} { set diff hvnsd; set contact hvnsc }
    area $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    area $contact [expr {$x1 + 0.12}] [expr {$y - 0.18}] [expr {$x2 - 0.12}] [expr {$y + 0.18}]
    foreach x $xs { stack $x $y $top }
}

# MOS GEOMETRY
# The generator puts fingers at a pitch of l + 0.38 um, with full metal on every source and
# drain strip and a gate pad above or below each finger. A single pad row shifts the device by
# 0.095 um away from it.
proc mos {kind w l nf topc botc} {
    return [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf topc $topc botc $botc \
        guard 0 full_metal 1]
}

proc mos_geometry {name x y w l nf topc botc} {
    upvar $name m
    set m(x) $x
    set m(nf) $nf
    set m(pitch) [expr {$l + 0.38}]
    set shift 0.0
    if {$topc && !$botc} { set shift -0.095 }
    if {$botc && !$topc} { set shift 0.095 }
    set m(y) [expr {$y + $shift}]
    set m(top) [expr {$m(y) + $w / 2.0 - 0.03}]
    set m(bottom) [expr {$m(y) - $w / 2.0 + 0.03}]
    set m(pad_top) [expr {$m(y) + $w / 2.0 + 0.22}]
    set m(pad_bottom) [expr {$m(y) - $w / 2.0 - 0.22}]
}

proc strip {name k} {
    upvar $name m
    return [expr {$m(x) + ($k - $m(nf) / 2.0) * $m(pitch)}]
}

proc finger {name f} {
    upvar $name m
    return [expr {$m(x) + ($f - ($m(nf) - 1) / 2.0) * $m(pitch)}]
}

# gate pads to an M3 track 0.6 um beyond the pad row
proc gates {name fingers side} {
    upvar $name m
    if {$side eq "top"} {
        set pad $m(pad_top)
        set y [expr {$pad + 0.6}]
        set far [expr {$y + 0.18}]
        set near [expr {$pad - 0.1}]
    } else {
        set pad $m(pad_bottom)
        set y [expr {$pad - 0.6}]
        set far [expr {$y - 0.18}]
        set near [expr {$pad + 0.1}]
    }
    set xs {}
    foreach f $fingers {
        set x [finger m $f]
        vwire m1 $x $near $far 0.3
        stack $x $y
        lappend xs $x
    }
    return [list $y [lindex $xs 0] [lindex $xs end]]
}

# Gate pads narrower than 0.5 um fall under the M2 area rule, so every pad gets an M2 stub
# outwards, which also meets the via of a connected finger.
proc pad_stubs {name side} {
    upvar $name m
    if {$side eq "top"} {
        set pad $m(pad_top)
        set end [expr {$pad + 0.6}]
    } else {
        set pad $m(pad_bottom)
        set end [expr {$pad - 0.6}]
    }
    for {set f 0} {$f < $m(nf)} {incr f} { vwire m2 [finger m $f] $pad $end 0.26 }
}

# strips to an M3 track over the device
proc strips {name ks y} {
    upvar $name m
    foreach k $ks { cut via2 [strip m $k] $y }
}

# dummy strips and gates on one M1 net
proc short_dummy {name} {
    upvar $name m
    set x1 [expr {[strip m 0] - 0.15}]
    set x2 [expr {[strip m $m(nf)] + 0.15}]
    area m1 $x1 [expr {$m(top) - 0.3}] $x2 [expr {$m(pad_top) + 0.1}]
}

proc short_dummy_bottom {name} {
    upvar $name m
    set x1 [expr {[strip m 0] - 0.15}]
    set x2 [expr {[strip m $m(nf)] + 0.15}]
    area m1 $x1 [expr {$m(pad_bottom) - 0.1}] $x2 [expr {$m(bottom) + 0.3}]
}

# NPN ACCESS
# dx is the distance from the cell origin to the emitter centre, 0.925 um in the Nx=2 cell.
proc npn_collector {x y dx track} {
    cut via1 [expr {$x + $dx}] [expr {$y + 1.24}]
    vwire m2 [expr {$x + $dx}] [expr {$y + 1.24}] $track 0.4
    cut via2 [expr {$x + $dx}] $track
}

proc npn_base {x y dx track} {
    cut via1 [expr {$x + $dx}] [expr {$y - 1.2}]
    vwire m2 [expr {$x + $dx}] [expr {$y - 1.2}] $track 0.4
    cut via2 [expr {$x + $dx}] $track
}

proc npn_emitter {x y dx track} {
    cut via2 [expr {$x + $dx}] $track
}

# dummy terminals joined on M1, then down to a vss track or tap
proc npn_dummy {x y dx half track {top via2}} {
    area m1 [expr {$x + $dx - $half}] [expr {$y - 1.2}] [expr {$x + $dx + $half}] [expr {$y + 1.2}]
    cut via1 [expr {$x + $dx}] [expr {$y - 1.2}]
    vwire m2 [expr {$x + $dx}] [expr {$y - 1.2}] $track 0.4
    cut $top [expr {$x + $dx}] $track
}

# RESISTORS
# Magic leaves EXTBlock off its poly resistors, so each generated rppd carries it as a mask
# hint over its pSD outline. Without bar 0 the generator's contact bar breaks CntB.h1.
proc rppd {w l} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    load $cell
    select top cell
    units internal
    set b [box values]
    property MASKHINTS_EXTBLOCK [list [expr {[lindex $b 0] - 36}] [expr {[lindex $b 1] - 36}] \
        [expr {[lindex $b 2] + 36}] [expr {[lindex $b 3] + 36}]]
    units microns
    return $cell
}

# pad centre above the body centre
proc rppd_pad {l} { return [expr {$l / 2.0 + 0.238}] }

proc res_terminal {x y track} {
    vwire m2 $x $y $track 0.4
    cut via2 $x $track
}

# MIM CAPACITORS
# The top plate leaves on a TopMetal1 bar to an M5 island beside the bottom plate, the bottom
# plate on an M5 tab on the other side. Both end in a via4 whose M4 the caller routes.
proc mim {w} { return [magic::gencell_makecell sg13g2::cap_cmim w $w l $w] }

proc mim_place {cell w x y} {
    place $cell $x $y
    set bottom [expr {$w / 2.0 + 0.6}]
    set island [expr {$x - $bottom - 1.0}]
    area m5 [expr {$island - 0.5}] [expr {$y - 0.5}] [expr {$island + 0.5}] [expr {$y + 1.1}]
    # A bar above the plate's own TopMetal1 leaves a sliver under TM1.a, so small plates pull it down.
    set bar_top [expr {min($y + 1.44, $y + $w / 2.0 - 0.2)}]
    area m6 [expr {$island - 0.75}] [expr {$bar_top - 1.64}] [expr {$x - $w / 2.0 + 0.5}] $bar_top
    cut via5 $island [expr {$y + 0.6}] 0.62 0.62
    cut via4 $island $y
    set tab [expr {$x + $bottom + 0.55}]
    area m5 [expr {$x + $bottom - 0.1}] [expr {$y - 0.4}] [expr {$x + $bottom + 1.0}] [expr {$y + 0.4}]
    cut via4 $tab $y
    return [list $island $tab]
}

# via4 down to an M3 track
proc drop {x y track} {
    vwire m4 $x $y $track 0.4
    cut via3 $x $track
}

# TAP MULTIPLIER
proc draw_tapmul {} {
    set sink [mos sg13_hv_nmos 10 1 38 1 0]
    set sink_dummy [mos sg13_hv_nmos 10 1 2 1 0]
    set pair [mos sg13_hv_pmos 20 0.45 60 1 1]
    set pair_dummy [mos sg13_hv_pmos 20 0.45 2 1 1]
    set tail [mos sg13_hv_pmos 20 0.5 40 0 1]
    set series [rppd 0.5 2.859]
    set shunt [rppd 1 2.855]
    load aegeq_tapmul
    box values 0 0 0 0

    set left -30.0
    set right 30.0

    # VSS BUS
    hwire m3 0.8 [expr {$left - 8}] [expr {$right + 2}] 1.2

    # WEIGHT SINKS
    # Drains alternate e_a and e_b on the even strips, so each side gets one end finger and nine
    # shared pairs, 19 fingers in all.
    place $sink 0 8
    mos_geometry sk 0 8 10 1 38 1 0
    pad_stubs sk top
    set sink_a {}
    set sink_b {}
    set sink_s {}
    for {set k 0} {$k <= 38} {incr k} {
        if {$k % 4 == 0} { lappend sink_a $k } elseif {$k % 2 == 0} { lappend sink_b $k } else { lappend sink_s $k }
    }
    strips sk $sink_a 9.0
    strips sk $sink_b 10.0
    set fingers {}
    for {set f 0} {$f < 38} {incr f} { lappend fingers $f }
    lassign [gates sk $fingers top] nb_y nb_x1 nb_x2
    set taps {}
    foreach k $sink_s { lappend taps [strip sk $k] }
    foreach x [list [expr {-29.5}] 29.5] {
        place $sink_dummy $x 8
        mos_geometry dm $x 8 10 1 2 1 0
        pad_stubs dm top
        short_dummy dm
        foreach k {0 1 2} { lappend taps [strip dm $k] }
    }
    foreach x $taps { vwire m2 $x $sk(bottom) 0.8 0.26; cut via2 $x 0.8 }
    tap hvp -31.5 31.5 1.9 $taps
    track 9.0 [expr {$left - 2}] [strip sk 36]
    track 10.0 [expr {$left - 3}] [strip sk 38]
    track $nb_y $left $nb_x2

    # QUAD
    # One row Q1 Q3 Q4 Q2, so each emitter-coupled pair is centred on the row.
    set yq 21.5
    set quad {dummy q1 q3 q4 q2 dummy}
    set role(q1) {25.9 17.1 21.85}
    set role(q3) {26.7 17.1 21.15}
    set role(q4) {25.9 16.3 21.15}
    set role(q2) {26.7 16.3 21.85}
    set taps {}
    for {set i 0} {$i < 6} {incr i} {
        set cx [expr {($i - 2.5) * 9.0}]
        set x [expr {$cx - 0.925}]
        place npn13G2_nx2 $x $yq
        set device [lindex $quad $i]
        if {$device eq "dummy"} {
            npn_dummy $x $yq 0.925 1.3 14.7
        } else {
            lassign $role($device) collector base emitter
            npn_collector $x $yq 0.925 $collector
            npn_base $x $yq 0.925 $base
            npn_emitter $x $yq 0.925 $emitter
        }
        lappend taps [expr {$cx + 4.5}]
    }
    tap p -27 27 14.7 [lrange $taps 0 end-1] via2
    track 14.7 [expr {$left - 1}] 22.5
    track 17.1 [expr {$left - 4}] 4.5
    track 16.3 [expr {$left - 5}] 13.5
    track 21.85 [expr {$left - 2}] 13.5
    track 21.15 [expr {$left - 3}] 4.5
    track 25.9 $left 4.5
    track 26.7 $left 13.5

    # ATTENUATOR
    # Each resistor is two parallel halves of half the width, placed sp sn sh sh sn sp. The
    # halves of xr_sp and xr_sn come out 0.55% low, within the 1% that LVS allows.
    set yr 32.5
    set pad [rppd_pad 2.859]
    set row {dummy sp sn sh sh sn sp dummy}
    set ends(sp) {35.5 28.7}
    set ends(sn) {36.3 27.9}
    set ends(sh) {37.1 27.9}
    set taps {}
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {($i - 3.5) * 2.0}]
        set kind [lindex $row $i]
        if {$kind eq "sh"} { place $shunt $x $yr } else { place $series $x $yr }
        if {$kind eq "dummy"} {
            vwire m2 $x [expr {$yr - $pad}] [expr {$yr + $pad}] 0.3
            res_terminal $x [expr {$yr - $pad}] 29.5
        } else {
            lassign $ends($kind) upper lower
            res_terminal $x [expr {$yr + $pad}] $upper
            res_terminal $x [expr {$yr - $pad}] $lower
        }
        if {$i < 7} { lappend taps [expr {$x + 1.0}] }
    }
    tap p -8 8 29.5 $taps via2
    track 29.5 [expr {$left - 1}] 7
    track 28.7 [expr {$left - 4}] 5
    track 27.9 [expr {$left - 5}] 3
    track 35.5 $left 5
    track 36.3 $left 3
    track 37.1 [expr {$left - 4}] 1

    # FOLDED WEIGHT PAIR
    # Drain strips follow ABBA over the 30 shared finger pairs. The a fingers take w_p from the
    # top pads and the b fingers take w_n from the bottom pads.
    set yp 50.0
    place $pair 0 $yp
    mos_geometry pr 0 $yp 20 0.45 60 1 1
    pad_stubs pr top
    pad_stubs pr bottom
    set pattern ABBA
    set fingers_a {}
    set fingers_b {}
    set source {}
    for {set j 0} {$j < 30} {incr j} {
        set k [expr {2 * $j + 1}]
        if {[string index $pattern [expr {$j % 4}]] eq "A"} {
            strips pr $k 50.0
            lappend fingers_a [expr {$k - 1}] $k
        } else {
            strips pr $k 54.0
            lappend fingers_b [expr {$k - 1}] $k
        }
        lappend source [expr {2 * $j}]
    }
    lappend source 60
    strips pr $source 46.0
    lassign [gates pr $fingers_a top] wp_y wp_x1 wp_x2
    lassign [gates pr $fingers_b bottom] wn_y wn_x1 wn_x2
    foreach x {-27.0 27.0} {
        place $pair_dummy $x $yp
        mos_geometry pd $x $yp 20 0.45 2 1 1
        pad_stubs pd top
        pad_stubs pd bottom
        short_dummy pd
        short_dummy_bottom pd
        strips pd {0 1 2} 57.0
    }
    track 46.0 [expr {$left - 6}] [strip pr 60]
    track 50.0 [expr {$left - 2}] [strip pr 60]
    track 54.0 [expr {$left - 3}] [strip pr 60]
    track 57.0 -27.83 [expr {$right + 1}]
    track $wp_y $left $wp_x2
    track $wn_y $left $wn_x2

    # N-WELL TIES
    # Ties run below the pair and between the pair and the tail as well as above the tail,
    # because both are 20 um tall and LU.a wants every p+ area within 20 um of a tie.
    set ties {}
    for {set x -24.0} {$x <= 24.0} {set x [expr {$x + 6.0}]} { lappend ties $x }
    tap hvn -26 26 38.2 $ties via2
    tap hvn -26 26 61.55 $ties via2
    track 38.2 -26 [expr {$right + 1}]
    track 61.55 -26 [expr {$right + 1}]

    # TAIL
    set yt 73.0
    place $tail 0 $yt
    mos_geometry tl 0 $yt 20 0.5 40 0 1
    pad_stubs tl bottom
    set drains {}
    set taps {}
    for {set k 0} {$k <= 40} {incr k} {
        if {$k % 2} { lappend drains $k } else { lappend taps [strip tl $k] }
    }
    strips tl $drains 73.0
    set fingers {}
    for {set f 0} {$f < 40} {incr f} { lappend fingers $f }
    lassign [gates tl $fingers bottom] pb_y pb_x1 pb_x2
    foreach x $taps { vwire m2 $x $tl(top) 86.1 0.26; cut via2 $x 86.1 }
    tap hvn -18.5 18.5 84.6 $taps
    track 73.0 [expr {$left - 6}] [strip tl 39]
    track $pb_y $left $pb_x2
    hwire m3 86.1 [expr {$left - 8}] [expr {$right + 2}] 1.2
    area nwell -29 37.2 29 86.2

    # TRUNKS
    trunk [expr {$left - 1}] {0.8 14.7 29.5}
    trunk [expr {$left - 2}] {9.0 21.85 50.0}
    trunk [expr {$left - 3}] {10.0 21.15 54.0}
    trunk [expr {$left - 4}] {17.1 28.7 37.1}
    trunk [expr {$left - 5}] {16.3 27.9}
    trunk [expr {$left - 6}] {46.0 73.0}
    trunk [expr {$right + 1}] {38.2 57.0 61.55 86.1}

    # PORTS
    set x [expr {$left + 0.2}]
    pin d_p m3 $x 35.5 1
    pin d_n m3 $x 36.3 2
    pin w_p m3 $x $wp_y 3
    pin w_n m3 $x $wn_y 4
    pin o_p m3 $x 26.7 5
    pin o_n m3 $x 25.9 6
    pin nb m3 $x $nb_y 7
    pin pb m3 $x $pb_y 8
    pin vdd m3 $x 86.1 9
    pin vss m3 $x 0.8 10
}


# DELAY CELL
# Stages are columns from left to right, each with its tail, emitter resistors, npn row, loads
# and varactors stacked upwards, and neighbouring rows share their end dummy. Rows keep their
# nets on M3 tracks and M4 joins the rows.
# The two sides of a signal keep their tracks 2.8 um apart, or overlap only over a few units,
# because the coupling between them counts twice in the differential delay.
set delay_rows {
    nb 13.725 tail 8.0 tk 9.0
    vss_res 15.8 tk_res 16.6 res 20.0 ep_res 23.4 en_res 24.2
    vss_npn 25.2 bn 26.8 bp 30.0 npn 33.0 en 32.45 ep 33.55 cn 35.6 cp 39.1
    var 41.0 load 41.5 vc 42.3 vdd 45.0
}
set varactor_w 0.85

proc draw_stage {cx units pattern emitter_w emitter_l load_l tail_nf shared} {
    global delay_rows varactor_w
    dict with delay_rows {}
    set emitter_res [rppd $emitter_w $emitter_l]
    set load_res [rppd 0.5 $load_l]
    set tail_cell [mos sg13_hv_nmos 10 1 $tail_nf 1 0]
    set varactor [magic::gencell_makecell sg13g2::sg13_lv_pmos w $varactor_w l 2 nf 4 topc 1 botc 0 \
        guard 0 full_metal 1]
    load aegeq_delay
    box values 0 0 0 0
    set first [expr {$cx - ($units - 1) * 3.6}]
    set edge [expr {$cx + ($units - 1) * 3.6}]

    # TAIL
    place $tail_cell $cx $tail
    mos_geometry tl $cx $tail 10 1 $tail_nf 1 0
    pad_stubs tl top
    set drains {}
    for {set j 1} {$j < $tail_nf} {incr j 2} { lappend drains $j }
    strips tl $drains $tk
    for {set j 0} {$j <= $tail_nf} {incr j 2} {
        set x [strip tl $j]
        vwire m2 $x $tl(bottom) 0.8 0.26
        cut via2 $x 0.8
        stack $x 1.9 via1
    }
    set fingers {}
    for {set f 0} {$f < $tail_nf} {incr f} { lappend fingers $f }
    gates tl $fingers top

    # EMITTER RESISTORS
    set pad [rppd_pad $emitter_l]
    set kinds {dummy p n n p dummy}
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$cx - 5 + 2 * $i}]
        place $emitter_res $x $res
        switch [lindex $kinds $i] {
            p { res_terminal $x [expr {$res + $pad}] $ep_res; res_terminal $x [expr {$res - $pad}] $tk_res }
            n { res_terminal $x [expr {$res + $pad}] $en_res; res_terminal $x [expr {$res - $pad}] $tk_res }
            dummy {
                vwire m2 $x [expr {$res - $pad}] [expr {$res + $pad}] 0.3
                res_terminal $x [expr {$res - $pad}] $vss_res
            }
        }
    }
    foreach x [list [expr {$cx - 12}] [expr {$cx - 8}] [expr {$cx + 8}] [expr {$cx + 12}]] {
        stack $x $vss_res
    }

    # NPN ROW
    set p_units {}
    set n_units {}
    for {set i $shared} {$i < [string length $pattern]} {incr i} {
        set x [expr {$cx + ($i - ([string length $pattern] - 1) / 2.0) * 7.2}]
        place npn13G2 $x $npn
        switch [string index $pattern $i] {
            p {
                npn_collector $x $npn 0 $cn; npn_base $x $npn 0 $bp; npn_emitter $x $npn 0 $ep
                lappend p_units $x
            }
            n {
                npn_collector $x $npn 0 $cp; npn_base $x $npn 0 $bn; npn_emitter $x $npn 0 $en
                lappend n_units $x
            }
            d { npn_dummy $x $npn 0 0.4 $vss_npn via1 }
        }
    }

    # LOADS
    # Two groups of three between the npn risers, mirrored about cx - 10.8.
    set pad [rppd_pad $load_l]
    foreach i {0 1 2 3 4 5} offset {-16.4 -14.4 -12.4 -9.2 -7.2 -5.2} {
        set x [expr {$cx + $offset}]
        place $load_res $x $load
        res_terminal $x [expr {$load + $pad}] $vdd
        switch [lindex $kinds $i] {
            p { res_terminal $x [expr {$load - $pad}] $cp }
            n { res_terminal $x [expr {$load - $pad}] $cn }
            dummy { vwire m2 $x [expr {$load - $pad}] [expr {$load + $pad}] 0.3 }
        }
    }

    # VARACTORS
    # Mirrored so that the gate pads face the collector tracks. Sources, drains, the n-well tie
    # and both dummy gates meet on an M2 bar under the vc track. The generator's guard ring sits
    # too close for the pSD enclosure of the gates (pSD.i), so the tie is drawn here instead.
    set xv [expr {$cx + 8}]
    place $varactor $xv $var v
    set pads [expr {$var + 0.095 - $varactor_w / 2.0 - 0.22}]
    area nwell [expr {$xv - 5.6}] [expr {$pads - 0.45}] [expr {$xv + 5.6}] [expr {$var + 1.85}]
    area nsd [expr {$xv - 4.9}] [expr {$var + 1.0}] [expr {$xv + 4.9}] [expr {$var + 1.5}]
    area nsc [expr {$xv - 4.8}] [expr {$var + 1.07}] [expr {$xv + 4.8}] [expr {$var + 1.43}]
    area m1 [expr {$xv - 4.8}] [expr {$var + 1.0}] [expr {$xv + 4.8}] [expr {$var + 1.5}]
    area m2 [expr {$xv - 4.96}] [expr {$var + 1.0}] [expr {$xv + 4.96}] [expr {$vc + 0.2}]
    for {set j 0} {$j <= 4} {incr j} {
        set x [expr {$xv + ($j - 2) * 2.38}]
        vwire m2 $x [expr {$var - 0.2}] $vc 0.2
        cut via2 $x $vc
    }
    foreach x [list [expr {$xv - 3.57}] [expr {$xv + 3.57}]] { cut via1 $x [expr {$var + 1.25}] }
    vwire m2 [expr {$xv - 3.57}] $pads $vc 0.3
    vwire m2 [expr {$xv + 3.57}] $pads $vc 0.3
    res_terminal [expr {$xv - 1.19}] $pads $cp
    res_terminal [expr {$xv + 1.19}] $pads $cn

    # JOINS
    # The emitter trunks rise at the column centre, so each emitter track only spans its own units
    # and its trunk.
    set p_units [lsort -real $p_units]
    set n_units [lsort -real $n_units]
    track $tk [strip tl 0] [expr {$edge - 1.8}]
    track $tk_res [expr {$cx - 5}] [expr {$edge - 1.8}]
    track $ep_res [expr {$cx - 3}] [expr {$cx + 3}]
    track $en_res [expr {$cx - 1}] [expr {$cx + 1.8}]
    trunk [expr {$edge - 1.8}] [list $tk $tk_res]
    trunk [expr {$cx - 2.2}] [list $ep_res $ep]
    trunk [expr {$cx + 1.8}] [list $en_res $en]
    stack $edge $vss_npn
    trunk $edge [list 0.8 $vss_res $vss_npn]
    track $ep [expr {min([lindex $p_units 0], $cx - 2.2)}] [expr {max([lindex $p_units end], $cx - 2.2)}]
    track $en [expr {min([lindex $n_units 0], $cx - 3.6)}] [expr {max([lindex $n_units end], $cx + 3.6)}]
    track $cn [expr {min($cx - 12.4, [lindex $p_units 0])}] [expr {$edge - 3.4}]
    track $cp [expr {min($cx - 14.4, [lindex $n_units 0])}] [expr {$edge - 5.0}]
    trunk [expr {$edge - 5.0}] [list $cp $bp]
    trunk [expr {$edge - 3.4}] [list $cn $bn]
    track $bp [expr {$first - 5.0}] [lindex $p_units end]
    track $bn [expr {$first - 3.4}] [lindex $n_units end]
}

proc draw_delay {} {
    global delay_rows
    dict with delay_rows {}
    set tune_nmos [mos sg13_hv_nmos 10 1 1 1 0]
    set tune_res [rppd 1 15.344]
    set tune_cap [mim 10]
    set zero_cap [mim 3.0]
    set x1_cap [mim 4.69]
    set sinks [mos sg13_hv_nmos 10 1 2 1 0]

    # STAGES
    # Emitter and load resistors are parallel halves of half the width, 0.3 to 0.6% low. Stages 2
    # to 4 have one unit a side in the two middle places, with dummies in the rest. Stage 5 has
    # three units a side, placed p n n p p n, which leaves the two centroids a third of a unit apart.
    set columns {}
    set dummy 22.6
    set shared 0
    foreach {units pattern emitter_w emitter_l load_l tail_nf} {
        6 dpnnpd 0.5 4.211 2.324 6
        6 ddpndd 0.5 1.750 2.324 6
        6 ddpndd 0.5 1.750 2.324 6
        6 ddpndd 0.5 1.750 2.324 6
        8 dpnnppnd 1 0.695 1.672 8
    } {
        set cx [expr {$dummy + ($units - 1) * 3.6}]
        lappend columns $cx
        draw_stage $cx $units $pattern $emitter_w $emitter_l $load_l $tail_nf $shared
        set dummy [expr {$cx + ($units - 1) * 3.6}]
        set shared 1
    }
    load aegeq_delay
    box values 0 0 0 0
    lassign $columns cx1 cx2 cx3 cx4 cx5

    # EMITTER FOLLOWERS
    set cx6 [expr {$dummy + 10.8}]
    set right [expr {$cx6 + 14.4}]
    place $sinks $cx6 $tail
    mos_geometry fs $cx6 $tail 10 1 2 1 0
    pad_stubs fs top
    gates fs {0 1} top
    strips fs 0 $tk
    strips fs 2 10.0
    set x [strip fs 1]
    vwire m2 $x $fs(bottom) 0.8 0.26
    cut via2 $x 0.8
    stack $x 1.9 via1
    foreach i {1 2 3} role {p n d} {
        set x [expr {$cx6 + ($i - 1.5) * 7.2}]
        place npn13G2 $x $npn
        switch $role {
            p { npn_collector $x $npn 0 $cn; npn_base $x $npn 0 $bp; npn_emitter $x $npn 0 $ep }
            n { npn_collector $x $npn 0 $cn; npn_base $x $npn 0 $bn; npn_emitter $x $npn 0 $en }
            d { npn_dummy $x $npn 0 0.4 $vss_npn via1 }
        }
    }
    track $tk [strip fs 0] [expr {$cx6 + 8}]
    track 10.0 [strip fs 2] [expr {$cx6 + 9}]
    track $ep [expr {$cx6 - 3.6}] [expr {$cx6 + 8}]
    track $en [expr {$cx6 + 3.6}] [expr {$cx6 + 9}]
    track $cn [expr {$cx6 - 3.6}] [expr {$cx6 + 10}]
    trunk [expr {$cx6 + 8}] [list $tk $ep]
    trunk [expr {$cx6 + 9}] [list 10.0 $en]
    trunk [expr {$cx6 + 10}] [list $cn $vdd]
    stack [expr {$cx6 + 11}] $vss_npn
    trunk [expr {$cx6 + 11}] [list 0.8 $vss_res $vss_npn]
    track $bp [expr {$cx6 - 15.8}] [expr {$cx6 - 3.6}]
    track $bn [expr {$cx6 - 14.2}] [expr {$cx6 + 3.6}]

    # TUNE LINE
    place $tune_nmos 8 $tail
    mos_geometry tn 8 $tail 10 1 1 1 0
    pad_stubs tn top
    lassign [gates tn 0 top] ntune_y
    set x [strip tn 0]
    vwire m2 $x $tn(bottom) 0.8 0.26
    cut via2 $x 0.8
    stack $x 1.9 via1
    strips tn 1 $tk
    track $tk [strip tn 1] 11
    track $ntune_y 1 8
    set pad [rppd_pad 15.344]
    place $tune_res 5 27
    res_terminal 5 [expr {27 + $pad}] $vdd
    res_terminal 5 [expr {27 - $pad}] $tk_res
    track $tk_res 5 11
    trunk 11 [list $tk $tk_res $vc]
    lassign [mim_place $tune_cap 10 8 27] island tab
    drop $island 27 $vc
    drop $tab 27 $vdd

    # STAGE 1 AND 3 ZEROS
    foreach cx [list $cx1 $cx3] {
        lassign [mim_place $zero_cap 3.0 $cx 30.5] island tab
        drop $island 30.5 $ep
        drop $tab 30.5 $en
    }

    # SELF-HEATING NETWORK
    # xr_x1 stands left of the tune line with e1_p at its top, and xc_x1 sits below the vss rail.
    place rhigh_x1 -3.25 -4.0
    area m1 -3.23 -4.9 -2.77 -4.15
    area m1 -3.23 46.885 -2.77 47.6
    foreach y {-4.6 47.3} {
        cut via1 -3.0 $y
        cut via2 -3.0 $y
        cut via3 -3.0 $y
    }
    lassign [mim_place $x1_cap 4.69 [expr {$cx1 - 3.695}] -8.0] island tab
    hwire m3 47.3 -3.3 [expr {$cx1 + 11.1}]
    trunk [expr {$cx1 + 10.8}] [list 47.3 $ep]
    hwire m3 -4.6 -3.3 [expr {$island + 0.3}]
    drop $island -8.0 -4.6
    drop $tab -8.0 $en

    # RAILS AND TAPS
    hwire m3 0.8 0 $right 1.2
    hwire m3 $vdd 0 $right 1.2
    hwire m3 $vss_res 18 [expr {$cx6 + 11.3}]
    track $nb 18.5 [expr {$cx6 + 1}]
    track $vc 1 [expr {$cx5 + 13}]
    tap hvp 0.5 [expr {$right - 0.5}] 1.9 {}
    tap p 19 [expr {$cx6 + 12}] $vss_res {}
    tap p 19 [expr {$cx6 + 12}] $vss_npn {}

    # PORTS
    pin a_p m3 17.6 $bp 1
    pin a_n m3 19.2 $bn 2
    pin x_p m3 [expr {$cx5 + 19.6}] $cp 3
    pin x_n m3 [expr {$cx5 + 21.6}] $cn 4
    pin xf_p m3 [expr {$cx6 + 5}] $ep 5
    pin xf_n m3 [expr {$cx6 + 5}] $en 6
    pin ntune m3 2 $ntune_y 7
    pin nb m3 19 $nb 8
    pin vdd m3 1 $vdd 9
    pin vss m3 1 0.8 10
}

# CORE FLOORPLAN
# One delay cell between two tap multipliers, the left one mirrored, centred on each other.
proc bounds {cell} {
    load $cell
    select top cell
    set b [box values]
    select clear
    return $b
}

proc draw_core {} {
    lassign [bounds aegeq_delay] dx1 dy1 dx2 dy2
    lassign [bounds aegeq_tapmul] tx1 ty1 tx2 ty2
    load aegeq_core
    box values 0 0 0 0
    set gap 10.0
    set y [expr {($dy1 + $dy2) / 2.0 - ($ty1 + $ty2) / 2.0}]
    place aegeq_delay 0 0
    place aegeq_tapmul [expr {$dx1 - $gap - $tx2}] $y h
    place aegeq_tapmul [expr {$dx2 + $gap - $tx1}] $y
}

draw_tapmul
load aegeq_tapmul
gds write $out/aegeq_tapmul.gds

draw_delay
load aegeq_delay
gds write $out/aegeq_delay.gds

draw_core
load aegeq_core
gds write $out/aegeq_core.gds
quit -noprompt
