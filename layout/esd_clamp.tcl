# esd_clamp: the supply clamp of hacvar, placed and wired by this one Magic script (make layout)

# ---- Sizes: the schematic's (cells/esd_clamp.sch); edit here when they move ----
set mcl_units  88     ;# MCL units: the kit's gate resistance is per instance, so the fingers stay split
set mcl_nf     10     ;# fingers per MCL unit
set mcl_w      10     ;# finger width (um), MCL and MN
set mcl_l      0.45   ;# MCL and MN length (um)
set mp_units   192    ;# MP units
set mp_nf      5      ;# fingers per MP unit
set mp_w       10     ;# MP finger width (um)
set mp_l       0.4    ;# MP length (um)
set mn_units   8      ;# MN units, one finger each
set ct_side    63.2   ;# CT unit, square cap_cmim side (um): four of them under the kit's 5625 um2 per MIM
set ct_count   4      ;# CT units, drawn as a 2 x 2 block; the block's layout below assumes four
set cdd_side   25.8   ;# CDD, square cap_cmim side (um)
set rt_w       1.0    ;# RT rppd width (um)
set rt_l       4.0    ;# RT rppd length (um)

# ---- Floorplan and clearances (um) ----
set pairs      5      ;# row pairs: MCL and MP both spread over 2 x pairs rows, MN in the first row
set gap_hv     1.5    ;# between thick-oxide diffusions, taps included: their ThickGateOx stays 0.86 apart
set tap_w      1.0    ;# guard ring sides and the tap strips between row pairs
set nw_gap     1.3    ;# p+ ring to the NWell's edge
set nw_enc     1.0    ;# NWell past the n+ ring
set band_w     2.0    ;# source and drain bands across each row (Metal2)
set band_gap   0.6
set bar_w      3.0    ;# the arrays' vertical bars (Metal3 and Metal4), at least this wide
set bar_gap    0.8
set spine_w    2.0    ;# G and RC spines (Metal3) in the channel between the arrays
set bus_h      0.8    ;# G and RC buses (Metal2) in the gate zone between a pair's rows
set tm1_inset  0.8    ;# cap_cmim's TopMetal1 plate inside its Metal5 plate (the generator's)
set tm1_gap    2.0    ;# TopMetal1 of different nets (TM1.b is 1.64)

# The rails are 8 um of Metal2 to Metal5 (VSS) and of Metal3 to TopMetal1 (VDD) along the bottom and top
# edges. A 2 A pulse then puts 63 mA per um into each thin layer, which a rough adiabatic estimate places well
# inside what 0.5 um of metal carries for 1.4 ns. The level above should join each rail along its whole length,
# because end to end the 178 um rails read 0.49 ohm (VSS, 22 squares at 22 mohm/sq) and 0.25 ohm (VDD, at
# 11 mohm/sq). Inside the clamp the current crosses MCL's rows on the bars, 29 um (VDD) and 32 um (VSS) of Metal3
# and Metal4 over 126 um, or 0.19 and 0.17 ohm, and CT's Metal5 plate over MCL's right part brings VSS's to
# 0.12 ohm. The rows tap the bars evenly, so about 0.1 ohm is in series with MCL in all, which is 0.2 V at 2 A
# and 50 mV at the 0.5 A of the clamp's own row.
set rail_w     8.0

# ---- Set-up ----
set root  [file dirname [file dirname [file normalize [info script]]]]
set build $root/build/layout
set work  $build/esd_clamp
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Drawing procedures shared with the other cell's script
source $root/layout/draw.tcl

# The bounding box of a cell in its own coordinates.
proc outline {cell} {
    load $cell
    select top cell
    set b [box values]
    load esd_clamp
    return $b
}

# The two end pads (Metal1) of an rppd from Magic's generator, turned by 90: left, then right.
proc rpads {b} {
    lassign $b x0 y0 x1 y1
    return [list [list [expr {$x0 + 0.045}] [expr {$y0 + 0.02}] [expr {$x0 + 0.335}] [expr {$y1 - 0.02}]] \
                 [list [expr {$x1 - 0.335}] [expr {$y0 + 0.02}] [expr {$x1 - 0.045}] [expr {$y1 - 0.02}]]]
}

# A tap strip: hv substrate (p) or well (n) diffusion, contacted along its whole length, under Metal1.
proc tap {kind x0 y0 x1 y1} {
    R hv${kind}subdiff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        R hv${kind}subdiffcont [expr {$x0 + 0.2}] [expr {$y0 + 0.1}] [expr {$x1 - 0.2}] [expr {$y1 - 0.1}]
    } else {
        R hv${kind}subdiffcont [expr {$x0 + 0.1}] [expr {$y0 + 0.2}] [expr {$x1 - 0.1}] [expr {$y1 - 0.2}]
    }
    R m1 $x0 $y0 $x1 $y1
}

# A guard ring of tap strips around a box, the box being the ring's outer edge.
proc ring {kind x0 y0 x1 y1} {
    global tap_w
    tap $kind $x0 $y0 $x1 [expr {$y0 + $tap_w}]
    tap $kind $x0 [expr {$y1 - $tap_w}] $x1 $y1
    tap $kind $x0 $y0 [expr {$x0 + $tap_w}] $y1
    tap $kind [expr {$x1 - $tap_w}] $y0 $x1 $y1
}

# n split as evenly as possible over k rows, the longer rows first.
proc spread {n k} {
    set rows {}
    for {set i 0} {$i < $k} {incr i} { lappend rows [expr {$n / $k + ($i < $n % $k ? 1 : 0)}] }
    return $rows
}

# Vertical bars filling x0..x1, at least bar_w wide: their left edges and width.
proc bars {x0 x1} {
    global bar_w bar_gap
    set n [expr {int(($x1 - $x0 + $bar_gap) / ($bar_w + $bar_gap))}]
    set w [expr {($x1 - $x0 - ($n - 1) * $bar_gap) / $n}]
    set edges {}
    for {set i 0} {$i < $n} {incr i} { lappend edges [expr {$x0 + $i * ($w + $bar_gap)}] }
    return [list $edges $w]
}

proc main {} {
    uplevel #0 {
    # ---- Cells: one of each device, from Magic's generators ----
    file mkdir $work
    drc off
    # MOS without guard rings: the rows share tap strips and rings; gate contacts on top, the second row of a pair turned over
    foreach {name type w l nf} [list MCL nmos $mcl_w $mcl_l $mcl_nf MN nmos $mcl_w $mcl_l 1 MP pmos $mp_w $mp_l $mp_nf] {
        set mos_cell($name) [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf guard 0 \
            viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1}] topc 1 botc 0]
        load $mos_cell($name)
        gds write $work/mos_$name.gds
        lappend mos_files $name=$work/mos_$name.gds
    }
    puts [exec -ignorestderr $python $root/layout/mos_cells.py $work {*}$mos_files]
    source $work/mos_cells.tcl
    set ct_cell [magic::gencell_makecell sg13g2::cap_cmim w $ct_side l $ct_side]
    set cdd_cell [magic::gencell_makecell sg13g2::cap_cmim w $cdd_side l $cdd_side]
    set rt_cell [magic::gencell_makecell sg13g2::rppd w $rt_w l $rt_l bar 0 guard 0 vias 0]
    load esd_clamp
    set ct_box [outline $ct_cell]
    set cdd_box [outline $cdd_cell]
    set rt_box [outline $rt_cell]

    # Each MOS cell: its diffusion, gate strap, strip pitch and the first strip's offset from the diffusion's edge
    foreach name {MCL MN MP} {
        lassign $mos($name,diff) d0 d1 d2 d3
        set sd $mos($name,sd)
        set diff($name) [list $d0 $d1 $d2 $d3]
        set pitch($name) [expr {[lindex $sd 1 0] - [lindex $sd 0 0]}]
        set strip0($name) [expr {[lindex $sd 0 0] - $d0}]
        set strip_w($name) [expr {[lindex $sd 0 2] - [lindex $sd 0 0]}]
        set unit_w($name) [expr {$d2 - $d0}]
    }
    if {abs($mcl_w - [lindex $diff(MCL) 3] + [lindex $diff(MCL) 1]) > 1e-6} { error "the MCL cell's diffusion is not $mcl_w um tall" }
    if {abs($mp_w - [lindex $diff(MP) 3] + [lindex $diff(MP) 1]) > 1e-6} { error "the MP and MCL rows differ in height" }

    # ---- Rows: each pair is a tap strip, a row, the gate zone, a row turned over; the rows' sizes ----
    set rows [expr {2 * $pairs}]
    set mcl_rows [spread $mcl_units $rows]
    set mp_rows [spread $mp_units $rows]
    set pair_h [expr {$tap_w + 3 * $gap_hv + 2 * $mcl_w}]
    set y_ring0 [expr {$rail_w + 0.5}]
    set y_ring1 [expr {$y_ring0 + $pairs * $pair_h + $tap_w}]
    set H [expr {$y_ring1 + 0.5 + $rail_w}]
    proc row_w {name units nf} {
        global pitch unit_w
        return [expr {($units - 1) * $nf * $pitch($name) + $unit_w($name)}]
    }

    # x: p+ ring, MCL, the channel (G and RC spines, MN, RT), the NWell with its n+ ring and MP
    set xp0 0.5
    set x_mcl0 [expr {$xp0 + $tap_w + $gap_hv}]
    set x_mcl1 [expr {$x_mcl0 + [row_w MCL [lindex $mcl_rows 0] $mcl_nf]}]
    set g_x0 [expr {$x_mcl1 + $bar_gap}]
    set g_x1 [expr {$g_x0 + $spine_w}]
    set rc_x0 [expr {$g_x1 + $bar_gap}]
    set rc_x1 [expr {$rc_x0 + $spine_w}]
    set x_mn0 [expr {$x_mcl1 + $gap_hv}]
    set x_mn1 [expr {$x_mn0 + [row_w MN $mn_units 1]}]
    lassign $rt_box rx0 ry0 rx1 ry1
    set rt_len [expr {$ry1 - $ry0}]
    set rt_cx [expr {($rc_x0 + $rc_x1) / 2.0 + $rt_len / 2.0 - 0.19}]
    set xp1 [expr {max($x_mn1, $rt_cx + $rt_len / 2.0 + 0.8) + $gap_hv + $tap_w}]
    set nw_x0 [expr {$xp1 + $nw_gap}]
    set xn0 [expr {$nw_x0 + $nw_enc}]
    set x_mp0 [expr {$xn0 + $tap_w + $gap_hv}]
    set x_mp1 [expr {$x_mp0 + [row_w MP [lindex $mp_rows 0] $mp_nf]}]
    set xn1 [expr {$x_mp1 + $gap_hv + $tap_w}]
    set nw_x1 [expr {$xn1 + $nw_enc}]
    set W [expr {$nw_x1 + 0.5}]

    # The rows' diffusions, bands and gate zones: a band is {y0 y1 k}, k counted from the row's tap side
    # (even k: the source's band, odd: the drain's)
    set n_bands [expr {int(($mcl_w - 0.2 + $band_gap) / ($band_w + $band_gap))}]
    for {set r 0} {$r < $rows} {incr r} {
        set p [expr {$r / 2}]
        set yb [expr {$y_ring0 + $p * $pair_h}]
        if {$r % 2 == 0} {
            set dy0 [expr {$yb + $tap_w + $gap_hv}]
        } else {
            set dy0 [expr {$yb + $tap_w + 2 * $gap_hv + $mcl_w}]
        }
        set row_y($r) [list $dy0 [expr {$dy0 + $mcl_w}]]
        set row_bands($r) {}
        for {set k 0} {$k < $n_bands} {incr k} {
            if {$r % 2 == 0} {
                set b0 [expr {$dy0 + 0.1 + $k * ($band_w + $band_gap)}]
            } else {
                set b0 [expr {$dy0 + $mcl_w - 0.1 - $band_w - $k * ($band_w + $band_gap)}]
            }
            lappend row_bands($r) [list $b0 [expr {$b0 + $band_w}] $k]
        }
    }
    for {set p 0} {$p < $pairs} {incr p} {
        set z0 [lindex $row_y([expr {2 * $p}]) 1]
        set zone($p) [list $z0 [expr {$z0 + $gap_hv}]]
        set tap_y($p) [expr {$y_ring0 + $p * $pair_h}]
    }

    # ---- Place the units: abutted in each row, so neighbours share their outer strip; a pair's second row turned over ----
    proc place_row {name r x0 units nf} {
        global mos_cell mos row_y pitch
        lassign $mos($name,diff) d0 d1 d2 d3
        lassign $row_y($r) y0 y1
        for {set k 0} {$k < $units} {incr k} {
            set ox [expr {$x0 - $d0 + $k * $nf * $pitch($name)}]
            if {$r % 2 == 0} {
                place $mos_cell($name) X${name}_${r}_$k $ox [expr {$y0 - $d1}]
            } else {
                place $mos_cell($name) X${name}_${r}_$k $ox [expr {$y0 + $d3}] v
            }
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        place_row MCL $r $x_mcl0 [lindex $mcl_rows $r] $mcl_nf
        place_row MP $r $x_mp0 [lindex $mp_rows $r] $mp_nf
    }
    place_row MN 0 $x_mn0 $mn_units 1

    # ---- Strips to bands: Via1 where a strip meets a band of its own net ----
    # Strip j of a row counts from the row's left end; even j are sources, odd j drains.
    proc strip_vias {name r x0 strips parity x_band0 x_band1} {
        global row_bands strip0 strip_w pitch
        for {set j 0} {$j < $strips} {incr j} {
            set x [expr {$x0 + $strip0($name) + $j * $pitch($name) + $strip_w($name) / 2.0}]
            if {$x < $x_band0 || $x > $x_band1} continue
            foreach band $row_bands($r) {
                lassign $band b0 b1 k
                if {($j + $k) % 2 != $parity} continue
                R via1 [expr {$x - 0.1}] [expr {$b0 + 0.1}] [expr {$x + 0.1}] [expr {$b1 - 0.1}]
            }
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        set mcl_end [expr {$x_mcl0 + [row_w MCL [lindex $mcl_rows $r] $mcl_nf]}]
        set mp_end [expr {$x_mp0 + [row_w MP [lindex $mp_rows $r] $mp_nf]}]
        set row_end(MCL,$r) $mcl_end
        set row_end(MP,$r) $mp_end
        strip_vias MCL $r $x_mcl0 [expr {[lindex $mcl_rows $r] * $mcl_nf + 1}] 0 $x_mcl0 $mcl_end
        strip_vias MP $r $x_mp0 [expr {[lindex $mp_rows $r] * $mp_nf + 1}] 0 $x_mp0 $mp_end
        foreach band $row_bands($r) {
            lassign $band b0 b1 k
            if {$k % 2 == 0} {
                # MCL's sources (VSS), across MN in the first row; MP's sources (VDD)
                set end [expr {$r == 0 ? $x_mn1 : $mcl_end}]
                R m2 $x_mcl0 $b0 $end $b1
                R m2 $x_mp0 $b0 $mp_end $b1
            } else {
                # MCL's drains (VDD); G from its spine over MN's drains and MP's
                R m2 $x_mcl0 $b0 $mcl_end $b1
                R m2 $g_x0 $b0 $mp_end $b1
            }
        }
    }
    strip_vias MN 0 $x_mn0 [expr {$mn_units + 1}] 0 $x_mn0 $x_mn1

    # ---- Gate zones: the straps of a pair joined on Metal1, a Via1 row and the bus on Metal2 ----
    # MCL's bus (G) runs from the left edge, where G is labelled, to the G spine; MP's (RC) from the RC spine.
    lassign $mos(MCL,g) mg0 mg1 mg2 mg3
    lassign $mos(MP,g) pg0 pg1 pg2 pg3
    lassign $mos(MCL,diff) md0 md1 md2 md3
    lassign $mos(MP,diff) pd0 pd1 pd2 pd3
    for {set p 0} {$p < $pairs} {incr p} {
        lassign $zone($p) z0 z1
        set zc [expr {($z0 + $z1) / 2.0}]
        set za [expr {$z0 + $mg1 - $md3}]
        set zb [expr {$z1 - ($mg1 - $md3)}]
        set r [expr {2 * $p}]
        set x0 [expr {$x_mcl0 + $mg0 - $md0}]
        set x1 [expr {$row_end(MCL,$r) - ($md2 - $mg2)}]
        R m1 $x0 $za $x1 $zb
        R via1 [expr {$x0 + 0.2}] [expr {$zc - 0.1}] [expr {$x1 - 0.2}] [expr {$zc + 0.1}]
        R m2 0 [expr {$zc - $bus_h / 2.0}] $g_x1 [expr {$zc + $bus_h / 2.0}]
        R via2 [expr {$g_x0 + 0.1}] [expr {$zc - $bus_h / 2.0 + 0.1}] [expr {$g_x1 - 0.1}] [expr {$zc + $bus_h / 2.0 - 0.1}]
        set x0 [expr {$x_mp0 + $pg0 - $pd0}]
        set x1 [expr {$row_end(MP,$r) - ($pd2 - $pg2)}]
        R m1 $x0 $za $x1 $zb
        R via1 [expr {$x0 + 0.2}] [expr {$zc - 0.1}] [expr {$x1 - 0.2}] [expr {$zc + 0.1}]
        R m2 $rc_x0 [expr {$zc - $bus_h / 2.0}] $x1 [expr {$zc + $bus_h / 2.0}]
        R via2 [expr {$rc_x0 + 0.1}] [expr {$zc - $bus_h / 2.0 + 0.1}] [expr {$rc_x1 - 0.1}] [expr {$zc + $bus_h / 2.0 - 0.1}]
    }
    L G m2 0.1 [expr {([lindex $zone(2) 0] + [lindex $zone(2) 1]) / 2.0}]
    # MN's gates (RC): their straps joined up to the first zone's middle, with Via1 only under MP's RC bus
    lassign $mos(MN,g) ng0 ng1 ng2 ng3
    lassign $zone(0) z0 z1
    set zc [expr {($z0 + $z1) / 2.0}]
    R m1 [expr {$x_mn0 + $ng0 - [lindex $diff(MN) 0]}] [expr {$z0 + $ng1 - [lindex $diff(MN) 3]}] \
         [expr {$x_mn1 - ([lindex $diff(MN) 2] - $ng2)}] [expr {$zc + 0.3}]
    R via1 [expr {$rc_x0 + 0.2}] [expr {$zc - 0.1}] [expr {$x_mn1 - 0.5}] [expr {$zc + 0.1}]

    # ---- Guard rings and tap strips: p+ around MCL, MN and RT (VSS), n+ inside the NWell around MP (VDD) ----
    ring p $xp0 $y_ring0 $xp1 $y_ring1
    R nwell $nw_x0 [expr {$y_ring0 - $nw_enc}] $nw_x1 [expr {$y_ring1 + $nw_enc}]
    ring n $xn0 $y_ring0 $xn1 $y_ring1
    for {set p 1} {$p < $pairs} {incr p} {
        set t0 $tap_y($p)
        set t1 [expr {$t0 + $tap_w}]
        tap p [expr {$xp0 + $tap_w}] $t0 [expr {$xp1 - $tap_w}] $t1
        tap n [expr {$xn0 + $tap_w}] $t0 [expr {$xn1 - $tap_w}] $t1
        foreach {x0 x1} [list $xp0 $xp1 $xn0 $xn1] {
            R via1 [expr {$x0 + 0.3}] [expr {$t0 + 0.3}] [expr {$x1 - 0.3}] [expr {$t1 - 0.3}]
            R m2 $x0 $t0 $x1 $t1
        }
    }

    # ---- Bars: Metal3 and Metal4 over each array, alternating nets, with Via2 onto their bands and taps ----
    # MCL: VSS, VDD, ...; MP: VDD, G, ... VDD bars reach up into the VDD rail, VSS bars down into the VSS rail.
    set y_top [expr {$H - $rail_w}]
    set vss_top [expr {[lindex $row_bands([expr {$rows - 1}]) 0 1] + 0.1}]
    set g_bot [expr {[lindex $row_bands(0) 1 0] - 0.1}]
    set g_top [expr {[lindex $row_bands([expr {$rows - 1}]) 1 1] + 0.1}]
    set vss_bars {}
    foreach array {MCL MP} ax0 [list $x_mcl0 $x_mp0] ax1 [list $x_mcl1 $x_mp1] nets {{VSS VDD} {VDD G}} \
            xt0 [list $xp0 $xn0] xt1 [list $xp1 $xn1] {
        lassign [bars $ax0 $ax1] edges bw
        set i 0
        foreach bx $edges {
            set net [lindex $nets [expr {$i % 2}]]
            incr i
            set bx1 [expr {$bx + $bw}]
            switch $net {
                VSS { set by0 0; set by1 $vss_top; lappend vss_bars [list $bx [expr {($bx + $bx1) / 2.0}]] }
                VDD { set by0 [expr {$rail_w + $bar_gap}]; set by1 $H }
                G   { set by0 $g_bot; set by1 $g_top }
            }
            # Via2 and Via4 in the bar's left half, Via3 in its right half: where Magic stacks Via3 on Via2 it cuts
            # 0.19 x 0.25 um holes (V3.a). Each bar's Via3 stops short of the rails' own, or the two grids clash (V3.b).
            set bxm [expr {($bx + $bx1) / 2.0}]
            R m3 $bx $by0 $bx1 $by1
            R m4 $bx $by0 $bx1 $by1
            R via3 [expr {$bxm + 0.15}] [expr {max($by0, $rail_w) + 0.3}] [expr {$bx1 - 0.1}] [expr {min($by1, $y_top) - 0.3}]
            for {set r 0} {$r < $rows} {incr r} {
                if {$bx1 > $row_end($array,$r)} continue
                foreach band $row_bands($r) {
                    lassign $band b0 b1 k
                    if {[lindex $nets [expr {$k % 2}]] ne $net} continue
                    R via2 [expr {$bx + 0.1}] [expr {$b0 + 0.1}] [expr {$bxm - 0.15}] [expr {$b1 - 0.1}]
                }
            }
            if {($array eq "MCL" && $net eq "VSS") || ($array eq "MP" && $net eq "VDD")} {
                for {set p 1} {$p < $pairs} {incr p} {
                    R via2 [expr {$bx + 0.1}] [expr {$tap_y($p) + 0.2}] [expr {$bxm - 0.15}] [expr {$tap_y($p) + $tap_w - 0.2}]
                }
            }
        }
    }

    # ---- Spines in the channel: G (drains of MN and MP, to MCL's buses) and RC (gates of MP and MN, RT, CT) ----
    R m3 $g_x0 $g_bot $g_x1 $g_top
    for {set r 0} {$r < $rows} {incr r} {
        foreach band $row_bands($r) {
            lassign $band b0 b1 k
            if {$k % 2 == 1} { R via2 [expr {$g_x0 + 0.1}] [expr {$b0 + 0.1}] [expr {$g_x1 - 0.1}] [expr {$b1 - 0.1}] }
        }
    }
    set rc_bot [expr {[lindex $zone(0) 0] + 0.2}]
    set rt_cy [expr {([lindex $row_bands([expr {$rows - 1}]) 0 0] + [lindex $row_bands([expr {$rows - 1}]) 0 1]) / 2.0}]
    set y_ct0 3.0
    lassign $ct_box cx0 cy0 cx1 cy1
    set ct_pitch [expr {$cx1 - $cx0}]
    set ct_y1 [expr {$y_ct0 + 2 * $ct_pitch}]
    set tab_y0 [expr {$ct_y1 + 0.9}]
    set rc_top [expr {$tab_y0 + 1.1}]
    if {$rc_top + 0.5 > $y_top} { error "CT's block reaches the VDD rail: no room for its RC tab" }
    R m3 $rc_x0 $rc_bot $rc_x1 $rc_top
    L RC m3 [expr {($rc_x0 + $rc_x1) / 2.0}] [expr {($rc_bot + $rc_top) / 2.0}]

    # ---- RT across the top row's outer band in the channel: its left end on the RC spine, its right end up to VDD ----
    set rt [place $rt_cell XRT $rt_cx $rt_cy 90]
    lassign [rpads $rt] pad_rc pad_vdd
    # each end pad is too narrow for a Via1, so its Metal1 grows outwards and the stack stands there
    lassign $pad_rc px0 py0 px1 py1
    R m1 [expr {$px0 - 0.6}] $py0 $px1 $py1
    stack 1 3 [expr {$px0 - 0.5}] [expr {$py0 + 0.1}] [expr {$px0 - 0.1}] [expr {$py1 - 0.1}]
    lassign $pad_vdd px0 py0 px1 py1
    R m1 $px0 $py0 [expr {$px1 + 0.6}] $py1
    stack 1 3 [expr {$px1 + 0.1}] [expr {$py0 + 0.1}] [expr {$px1 + 0.5}] [expr {$py1 - 0.1}]
    R m3 [expr {$px1 + 0.03}] [expr {$py0 + 0.03}] [expr {$px1 + 0.57}] $H

    # ---- CT: four units in a 2 x 2 block over the right part of the cell ----
    # Their Metal5 plates abut (VSS, on the VSS rail's Metal5); one TopMetal1 sheet joins the top plates (RC),
    # and a tab over the RC spine takes RC down to it.
    set ct_x0 [expr {$W - 0.5 - 2 * $ct_pitch}]
    for {set i 0} {$i < $ct_count} {incr i} {
        place $ct_cell XCT[expr {$i + 1}] [expr {$ct_x0 + ($i % 2) * $ct_pitch - $cx0}] [expr {$y_ct0 + ($i / 2) * $ct_pitch - $cy0}]
    }
    set ct_tm [list [expr {$ct_x0 + $tm1_inset}] [expr {$y_ct0 + $tm1_inset}] [expr {$ct_x0 + 2 * $ct_pitch - $tm1_inset}] [expr {$ct_y1 - $tm1_inset}]]
    R m6 {*}$ct_tm
    R m6 $rc_x0 [expr {$ct_y1 - $tm1_inset - 1.0}] $rc_x1 [expr {$tab_y0 + 1.0}]
    stack 3 6 [expr {$rc_x0 + 0.5}] [expr {$tab_y0 + 0.12}] [expr {$rc_x1 - 0.5}] [expr {$tab_y0 + 1.0}]
    if {$rc_x0 < $ct_x0 + $tm1_inset} { error "the RC spine lies left of CT's block" }

    # ---- CDD over MCL's top left corner: top plate (VDD) up into the rail's TopMetal1, bottom plate (VSS) on the VSS bars ----
    lassign $cdd_box kx0 ky0 kx1 ky1
    set cdd_side_m5 [expr {$kx1 - $kx0}]
    set cdd_y1 [expr {$y_top - 0.1}]
    set cdd_x0 [expr {$x_mcl0}]
    set cdd [place $cdd_cell XCDD [expr {$cdd_x0 - $kx0}] [expr {$cdd_y1 - $ky1}]]
    lassign $cdd k0 k1 k2 k3
    if {$k2 - $tm1_inset > $ct_x0 + $tm1_inset - $tm1_gap} { error "CDD's top plate comes within $tm1_gap um of CT's" }
    if {$tab_y0 + 1.45 > $y_top - $tm1_gap} { error "CT's RC tab comes within $tm1_gap um of the VDD rail's TopMetal1" }
    R m6 [expr {$k0 + $tm1_inset}] [expr {$k3 - $tm1_inset - 1.0}] [expr {$k2 - $tm1_inset}] $H

    # Via4 from the VSS bars to every Metal5 plate over them (CT's and CDD's bottom plates)
    foreach b $vss_bars {
        lassign $b bx0 bx1
        foreach plate [list [list $ct_x0 $y_ct0 [expr {$ct_x0 + 2 * $ct_pitch}] $ct_y1] $cdd] {
            lassign $plate q0 q1 q2 q3
            set vx0 [expr {max($bx0, $q0) + 0.3}]
            set vx1 [expr {min($bx1, $q2) - 0.15}]
            set vy0 [expr {max($rail_w, $q1 + 0.3)}]
            set vy1 [expr {min($vss_top, $q3) - 0.3}]
            if {$vx1 - $vx0 > 0.5 && $vy1 - $vy0 > 0.5} { R via4 $vx0 $vy0 $vx1 $vy1 }
        }
    }

    # ---- Rails ----
    # VSS: Metal2 to Metal5 along the bottom edge, the p+ ring's lower side taken down into it
    foreach layer {m2 m3 m4 m5} { R $layer 0 0 $W $rail_w }
    foreach via {via2 via3 via4} { R $via 0.3 0.3 [expr {$W - 0.3}] [expr {$rail_w - 0.3}] }
    R m1 $xp0 [expr {$rail_w - 3.5}] $xp1 [expr {$y_ring0 + $tap_w}]
    R via1 [expr {$xp0 + 0.3}] [expr {$rail_w - 3.2}] [expr {$xp1 - 0.3}] [expr {$rail_w - 0.3}]
    L VSS m3 [expr {$W / 2.0}] 0.1
    # VDD: Metal3 to TopMetal1 along the top edge, the n+ ring's upper side taken up into it
    R m3 0 $y_top $W $H
    R m4 0 $y_top $W $H
    R via3 0.3 [expr {$y_top + 0.3}] [expr {$W - 0.3}] [expr {$H - 0.3}]
    R m6 0 $y_top $W $H
    R m5 0.3 [expr {$y_top + 0.5}] [expr {$W - 0.3}] [expr {$H - 0.5}]
    R via4 0.6 [expr {$y_top + 0.8}] [expr {$W - 0.6}] [expr {$H - 0.8}]
    R via5 1.0 [expr {$y_top + 1.2}] [expr {$W - 1.0}] [expr {$H - 1.2}]
    R m1 $xn0 [expr {$y_ring1 - $tap_w}] $xn1 [expr {$y_top + 3.0}]
    stack 1 3 [expr {$xn0 + 0.3}] [expr {$y_top + 0.4}] [expr {$xn1 - 0.3}] [expr {$y_top + 2.8}]
    L VDD m3 [expr {$W / 2.0}] [expr {$H - 0.1}]

    # ---- Output ----
    puts "esd_clamp: cell [format %.2f $W] x [format %.2f $H] um, [format %.0f [expr {$W * $H}]] um2"
    puts "esd_clamp: MCL [llength $mcl_rows] rows of [join [lsort -unique $mcl_rows] /] units, MP of\
 [join [lsort -unique $mp_rows] /], MN $mn_units; CT $ct_count x $ct_side um, CDD $cdd_side um, RT $rt_w x $rt_l um"
    puts "esd_clamp: rails $rail_w um; MCL array [format %.2f [expr {$x_mcl1 - $x_mcl0}]] um wide, MP [format %.2f [expr {$x_mp1 - $x_mp0}]] um"
    select top cell
    gds write $build/esd_clamp.gds
    puts [exec -ignorestderr $python $root/layout/finish_gds.py $build/esd_clamp.gds 0]
    }
}

if {[catch main message]} {
    puts stderr "esd_clamp.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
