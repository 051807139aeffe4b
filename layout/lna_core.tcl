# lna_core: the drawn core of hacvar, placed and wired by this one Magic script (make layout)

# ---- Sizes: the schematic's (cells/lna_core.sch); edit here when they move ----
set q1_count   4      ;# Q1 instances: separate draws keep Q1's current within 15% (R12)
set q1_nx      6      ;# emitters per Q1 instance, from make size's fT and NFmin sweep
set q2_count   4      ;# Q2 instances: the cascode carries Q1's current at lower density
set q2_nx      8      ;# emitters per Q2 instance (lower VBE2 keeps Q1's VCE at cold)
set jvgs_count 2      ;# JVGS instances: the junction capacitance that PCSNIM asks for
set jvgs_nx    2      ;# emitters per JVGS instance: under 3 mA per emitter in a pulse (R6)
set qref_count 2      ;# QREF instances, fixed at 2: the row's order below assumes it
set qref_nx    1      ;# QREF emitters: 2 against Q1's 24 set the 1:12 mirror
set cin_side   19.98  ;# CIN, square cap_cmim side (um): the input match
set cout_side  9.445  ;# COUT side (um): the output match and DC block
set cb2_side   14.14  ;# CB2 side (um): Q2's base decoupling with RDMP
set rref_w     0.5    ;# RREF rppd width (um): same as RBAL, for matching
set rref_l     69.79  ;# RREF rppd length (um): sets IREF's drop with QREF
set rbal_w     0.5    ;# RBAL rppd width (um): same as RREF
set rbal_l     5.565  ;# RBAL rppd length (um): RREF/RBAL = 12 carries Q1's base-current drop
set rb2_w      0.5    ;# RB2 rppd width (um)
set rb2_l      1.675  ;# RB2 rppd length (um): Q2's base feed, under 30 mV drop
set rdmp_w     20     ;# RDMP rppd width (um): wide and short, damps CB2's return
set rdmp_l     0.5    ;# RDMP rppd length (um)
set rsh_w      1      ;# RSH rppd width (um): carries the shunt current across LD
set rsh_l      26.34  ;# RSH rppd length (um): about 6.9 kohm across LD, for K at fast (make size)
set rout_w     0.5    ;# ROUT rppd width (um)
set rout_l     2.645  ;# ROUT rppd length (um): 1.5 kohm, the output port's loss below the band
set rfil_w     30     ;# RFIL rppd width (um): the cascode's whole 8.2 mA, under 0.3 mA per um
set rfil_l     1.46   ;# RFIL rppd length (um): about 15 ohm, damps the supply line with CFIL (make size)
set cfil_side  30     ;# CFIL unit, square cap_cmim side (um): the largest that Magic's generator draws
set cfil_count 16     ;# CFIL units, 8 to 20 (make size): about 22 pF, LD's RF ground at VDDL

# ---- Drawing clearances (um), from the kit's rules with margin ----
set gap_npn    1.0    ;# pSD to pSD between npn13G2 instances in a row
set gap_block  2.0    ;# between blocks (caps, rows, resistors)
set rail_w     2.0    ;# VSS and VDD rails (Metal3)
set bus_w      2.0    ;# B1 bus (Metal3)
set band_w     1.5    ;# X band (Metal2 and Metal3)
set bar_w      0.8    ;# B2 bar (Metal1)
set c2_w       2.0    ;# C2 bar (Metal1 to Metal3)
set sep_io     8.5    ;# input-side to output-side metal, more than Magic's 8 um side halo
set diode_gap  5.0    ;# between JVT's and JVB's rings, their RFIN combs meet in it
set tm1_inset  0.8    ;# cap_cmim's TopMetal1 plate inside its Metal5 plate (the generator's)

# ---- Set-up ----
set root  [file dirname [file dirname [file normalize [info script]]]]
set build $root/build/layout
set kit   $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Paint one rectangle.
proc R {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# A via stack from metal level lo to hi (1..6; 6 is TopMetal1) over the box, each metal
# reaching grow um past the cut area so that every enclosure rule holds.
proc stack {lo hi x0 y0 x1 y1} {
    set vias {- via1 via2 via3 via4 via5}
    set metals {- m1 m2 m3 m4 m5 m6}
    for {set level $lo} {$level <= $hi} {incr level} {
        set g [expr {$level == 6 ? 0.45 : ($level == 5 ? 0.12 : 0.07)}]
        R [lindex $metals $level] [expr {$x0 - $g}] [expr {$y0 - $g}] [expr {$x1 + $g}] [expr {$y1 + $g}]
        if {$level < $hi} { R [lindex $vias $level] $x0 $y0 $x1 $y1 }
    }
}

# A label on a layer at a point.
proc L {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# Place a cell so that its own origin lands at (x, y); give the instance its name.
# Returns the instance's bounding box.
proc place {cell name x y {orient ""}} {
    box values $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    identify $name
    return [box values]
}

# The bounding box of a cell in its own coordinates.
proc outline {cell} {
    load $cell
    select top cell
    set b [box values]
    load lna_core
    return $b
}

# A box (list) moved by (dx, dy).
proc shift {b dx dy} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# The two end pads (Metal1) of an rppd from Magic's generator, from its placed outline:
# {first second}, bottom then top, or left then right when turned by 90.
proc rpads {b turned} {
    lassign $b x0 y0 x1 y1
    if {$turned} {
        return [list [list [expr {$x0 + 0.045}] [expr {$y0 + 0.02}] [expr {$x0 + 0.335}] [expr {$y1 - 0.02}]] \
                     [list [expr {$x1 - 0.335}] [expr {$y0 + 0.02}] [expr {$x1 - 0.045}] [expr {$y1 - 0.02}]]]
    }
    return [list [list [expr {$x0 + 0.02}] [expr {$y0 + 0.045}] [expr {$x1 - 0.02}] [expr {$y0 + 0.335}]] \
                 [list [expr {$x0 + 0.02}] [expr {$y1 - 0.335}] [expr {$x1 - 0.02}] [expr {$y1 - 0.045}]]]
}

# Input-side, output-side and VDDL metal, for the separation checks at the end.
set input_boxes {}
set output_boxes {}
set vddl_boxes {}
proc side {which b} {
    global input_boxes output_boxes vddl_boxes
    lappend ${which}_boxes $b
}

# The least distance between any box of one list and any of another.
proc apart {list_a list_b} {
    set worst 1e9
    foreach a $list_a {
        foreach b $list_b {
            lassign $a a0 a1 a2 a3
            lassign $b b0 b1 b2 b3
            set dx [expr {max($b0 - $a2, $a0 - $b2, 0)}]
            set dy [expr {max($b1 - $a3, $a1 - $b3, 0)}]
            set worst [expr {min($worst, hypot($dx, $dy))}]
        }
    }
    return $worst
}

proc main {} {
    uplevel #0 {
    # ---- Cells ----
    set nx_list [lsort -integer -unique [list $q1_nx $q2_nx $jvgs_nx $qref_nx]]
    file mkdir $build
    puts [exec -ignorestderr $python $root/layout/npn_cells.py $build {*}$nx_list]
    source $build/npn_cells.tcl
    drc off
    gds readonly true
    foreach nx $nx_list { gds read $build/npn13G2_nx$nx.gds }
    source $kit/diodevdd_4kv.tcl
    source $kit/diodevss_4kv.tcl
    set cap_cell(CIN)  [magic::gencell_makecell sg13g2::cap_cmim w $cin_side l $cin_side]
    set cap_cell(COUT) [magic::gencell_makecell sg13g2::cap_cmim w $cout_side l $cout_side]
    set cap_cell(CB2)  [magic::gencell_makecell sg13g2::cap_cmim w $cb2_side l $cb2_side]
    set cap_cell(CFIL) [magic::gencell_makecell sg13g2::cap_cmim w $cfil_side l $cfil_side]
    foreach r {rref rbal rb2 rdmp rsh rout rfil} {
        set res_cell($r) [magic::gencell_makecell sg13g2::rppd w [set ${r}_w] l [set ${r}_l] bar 0 guard 0 vias 0]
    }
    load lna_core
    foreach c {CIN COUT CB2 CFIL} { set cap_box($c) [outline $cap_cell($c)] }
    foreach r {rref rbal rb2 rdmp rsh rout rfil} { set res_box($r) [outline $res_cell($r)] }
    # The kit's ESD diodes: their Metal1 ring is 14.32 x 37.05 um from the origin, ring 1.35 wide;
    # the RFIN (PAD) comb spine is Metal2 at x -2.3 to 1.3 (y 7.68 to 29.3); the other comb's
    # spine at x 11.86 to 15.46 (y 3.72 to 33.31): VDD in diodevdd, VSS in diodevss.
    set d_w 14.32; set d_h 37.05; set d_ring 1.35

    # ---- Heights of the bottom band, from the VSS rail up to the Q1 row ----
    set iref_y0 [expr {$rail_w + 0.8}]
    set iref_y1 [expr {$iref_y0 + 1.0}]
    set rref_y  [expr {$iref_y1 + 1.5 + $rref_w / 2.0}]
    set rbal_y  [expr {$rref_y + $rref_w / 2.0 + 1.6 + $rbal_w / 2.0}]
    set a_y0    [expr {$rbal_y + $rbal_w / 2.0 + 1.2}]
    set a_y1    [expr {$a_y0 + 0.6}]
    set b1_y0   [expr {$a_y1 + 0.8}]
    set b1_y1   [expr {$b1_y0 + $bus_w}]
    set y_q1    [expr {$b1_y1 + 1.0 - [lindex $npn($q1_nx,box) 1]}]
    set q1_top  [expr {$y_q1 + [lindex $npn($q1_nx,box) 3]}]
    set base_y  [expr {$y_q1 + ([lindex $npn($q1_nx,b) 1] + [lindex $npn($q1_nx,b) 3]) / 2.0}]
    set x_y0    [expr {$q1_top + 1.8}]
    set x_y1    [expr {$x_y0 + $band_w}]
    set b2_y0   [expr {$x_y1 + 0.5}]
    set b2_y1   [expr {$b2_y0 + $bar_w}]
    set y_q2    [expr {$b2_y1 + 0.5 - [lindex $npn($q2_nx,box) 1]}]
    set q2_top  [expr {$y_q2 + [lindex $npn($q2_nx,box) 3]}]
    set c2_y0   [expr {$q2_top + 0.6}]
    set c2_y1   [expr {$c2_y0 + $c2_w}]

    # ---- CIN at the left, its centre on Q1's base line; G from the left edge ----
    lassign $cap_box(CIN) cx0 cy0 cx1 cy1
    set cin_x [expr {$rail_w + 1.0 - $cx0}]
    set cin [place $cap_cell(CIN) XCIN $cin_x $base_y]
    lassign $cin cin_x0 cin_y0 cin_x1 cin_y1
    if {$cin_y0 < $rail_w + 0.5} { error "CIN ($cin_side um) reaches the VSS rail: raise the bottom band" }
    set g_half 2.0
    R m6 0 [expr {$base_y - $g_half}] [expr {$cin_x0 + 2.0}] [expr {$base_y + $g_half}]
    L G m6 0.1 $base_y
    side input [list 0 [expr {$base_y - $g_half}] $cin_x1 $cin_y1]
    side input $cin

    # ---- Q1 row: JVGS, then Q1 with QREF in common centroid ----
    set half [expr {($q1_count - 1) / 2}]
    set order {}
    for {set i 1} {$i <= $jvgs_count} {incr i} { lappend order [list JVGS XJVGS$i $jvgs_nx] }
    set n 1
    for {set i 0} {$i < $half} {incr i} { lappend order [list Q1 XQ1$n $q1_nx]; incr n }
    lappend order [list QREF XQREF1 $qref_nx]
    for {set i 0} {$i < $q1_count - 2 * $half} {incr i} { lappend order [list Q1 XQ1$n $q1_nx]; incr n }
    lappend order [list QREF XQREF2 $qref_nx]
    for {set i 0} {$i < $half} {incr i} { lappend order [list Q1 XQ1$n $q1_nx]; incr n }
    set cursor [expr {$cin_x1 + $gap_block}]
    set row_x0 $cursor
    set q1_first {}
    foreach item $order {
        lassign $item kind name nx
        set ox [expr {$cursor - [lindex $npn($nx,box) 0]}]
        set b [place npn13G2_nx$nx $name $ox $y_q1]
        lappend q1_row [list $kind $name $nx $ox [shift $npn($nx,box) $ox $y_q1]]
        if {$kind eq "Q1" && $q1_first eq ""} { set q1_first [expr {$cursor}] }
        set cursor [expr {$ox + [lindex $npn($nx,box) 2] + $gap_npn}]
    }
    set row_x1 [expr {$cursor - $gap_npn}]

    # ---- Q2 row above Q1's transistors, clear of the diodes' RFIN metal at the top left ----
    set x_o [expr {$rail_w + 1.0 + 15.505}]
    set x_b [expr {$x_o + $diode_gap}]
    set cursor [expr {max($q1_first, $x_b + 10.3 + $sep_io + 0.5)}]
    set q2_row {}
    for {set i 1} {$i <= $q2_count} {incr i} {
        set ox [expr {$cursor - [lindex $npn($q2_nx,box) 0]}]
        place npn13G2_nx$q2_nx XQ2$i $ox $y_q2
        lappend q2_row [list $ox [shift $npn($q2_nx,box) $ox $y_q2]]
        set cursor [expr {$ox + [lindex $npn($q2_nx,box) 2] + $gap_npn}]
    }
    set q2_x0 [expr {max($q1_first, $x_b + 10.3 + $sep_io + 0.5)}]
    set q2_x1 [expr {$cursor - $gap_npn}]

    # ---- Resistors RREF and RBAL: side by side, same width and direction, IREF ends aligned ----
    set r0 [expr {$row_x0 + 1.0}]
    foreach r {rref rbal} RY [list $rref_y $rbal_y] name {XRREF XRBAL} {
        lassign $res_box($r) rx0 ry0 rx1 ry1
        set len [expr {$ry1 - $ry0}]
        set rb($r) [place $res_cell($r) $name [expr {$r0 + $len / 2.0}] $RY 90]
        set rp($r) [rpads $rb($r) 1]
    }

    # ---- Nets of the Q1 row ----
    set b1_x0 [expr {$cin_x1 - 3.0}]
    set x_x0 $q1_first
    set x_x1 [expr {max($row_x1, $q2_x1)}]
    set a_x {}
    foreach item $q1_row {
        lassign $item kind name nx ox obox
        lassign [shift $npn($nx,c) $ox $y_q1] cx0 cy0 cx1 cy1
        lassign [shift $npn($nx,b) $ox $y_q1] bx0 by0 bx1 by1
        lassign [shift $npn($nx,e) $ox $y_q1] ex0 ey0 ex1 ey1
        switch $kind {
            Q1 {
                # emitter to E1 on TopMetal1
                stack 2 6 [expr {$ex0 + 0.3}] [expr {$ey0 + 0.35}] [expr {$ex1 - 0.3}] [expr {$ey1 - 0.35}]
                # collector up to the X band: a strip on the contacts, then 1 um fingers every 3 um. One
                # solid block is a wide Metal2 line 0.27 um from the cell's emitter plate, under M2.f from Nx=6 up
                R m2 [expr {$cx0 + 0.19}] [expr {$cy0 + 0.02}] [expr {$cx1 - 0.19}] [expr {$cy1 - 0.02}]
                for {set fx [expr {$cx0 + 0.19}]} {$fx + 1.0 <= $cx1 - 0.19 + 1e-6} {set fx [expr {$fx + 3.0}]} {
                    R m2 $fx [expr {$cy0 + 0.02}] [expr {$fx + 1.0}] $x_y1
                }
                R m2 [expr {$cx1 - 1.19}] [expr {$cy0 + 0.02}] [expr {$cx1 - 0.19}] $x_y1
                R via1 [expr {$cx0 + 0.25}] [expr {$cy0 + 0.08}] [expr {$cx1 - 0.25}] [expr {$cy1 - 0.08}]
                # base down to the B1 bus
                R m1 [expr {$bx0 + 0.3}] [expr {$b1_y0 + 0.1}] [expr {$bx1 - 0.3}] $by1
                stack 1 3 [expr {$bx0 + 0.45}] [expr {$b1_y0 + 0.3}] [expr {$bx1 - 0.45}] [expr {$b1_y1 - 0.3}]
                side input [list $bx0 $b1_y0 $bx1 $by1]
            }
            JVGS {
                # collector and base joined by a Metal1 bar at the left, taken up to E1
                set bar1 [expr {min($bx0, $cx0) - 0.45}]
                set bar0 [expr {$bar1 - 1.2}]
                R m1 $bar0 $by0 $bar1 $cy1
                R m1 $bar0 $by0 [expr {$bx0 + 0.3}] $by1
                R m1 $bar0 $cy0 [expr {$cx0 + 0.3}] $cy1
                stack 1 6 [expr {$bar0 + 0.12}] [expr {$y_q1 - 0.55}] [expr {$bar1 - 0.12}] [expr {$y_q1 + 0.55}]
                # emitter down to the B1 bus on Metal3
                stack 2 3 [expr {$ex1 - 1.1}] [expr {$ey0 + 0.35}] [expr {$ex1 - 0.3}] [expr {$ey1 - 0.35}]
                R m3 [expr {$ex1 - 1.17}] $b1_y0 [expr {$ex1 - 0.23}] [expr {$ey1 - 0.28}]
                side input [list $ex0 $b1_y0 $ex1 $ey1]
            }
            QREF {
                # collector up out of the device, then Metal4 down to the IREF line
                set ix0 [expr {$cx0 + 0.03}]
                set ix1 [expr {$cx0 + 0.63}]
                R m1 $ix0 $cy0 $ix1 [expr {$q1_top + 1.2}]
                stack 1 4 $ix0 [expr {$q1_top + 0.45}] $ix1 [expr {$q1_top + 1.1}]
                R m4 [expr {$ix0 - 0.07}] [expr {$iref_y0 + 0.13}] [expr {$ix1 + 0.07}] [expr {$q1_top + 1.17}]
                stack 3 4 $ix0 [expr {$iref_y0 + 0.2}] $ix1 [expr {$iref_y1 - 0.2}]
                # emitter to VSS: Metal4 down to the rail
                set vx0 [expr {$ex1 - 0.73}]
                set vx1 [expr {$ex1 - 0.08}]
                stack 2 4 $vx0 [expr {$ey0 + 0.4}] $vx1 [expr {$ey1 - 0.4}]
                R m4 [expr {$vx0 - 0.07}] 0.3 [expr {$vx1 + 0.07}] [expr {$ey1 - 0.33}]
                stack 3 4 $vx0 0.4 $vx1 [expr {$rail_w - 0.4}]
                # base down to the A bus
                R m1 [expr {$bx0 + 0.1}] [expr {$a_y0 + 0.05}] [expr {$bx1 - 0.1}] $by1
                stack 1 2 [expr {$bx0 + 0.2}] [expr {$a_y0 + 0.12}] [expr {$bx1 - 0.2}] [expr {$a_y1 - 0.12}]
                lappend a_x $bx0 $bx1
            }
        }
    }
    set iref_xs {}
    foreach item $q1_row { if {[lindex $item 0] eq "QREF"} { lappend iref_xs [lindex $item 3] } }

    # E1: TopMetal1 over the whole row, and the strap to the bottom edge under Q1's instances
    set e1_y0 [expr {$y_q1 + [lindex $npn($q1_nx,box) 1]}]
    R m6 $row_x0 $e1_y0 $row_x1 $q1_top
    set strap_x0 $q1_first
    set strap_x1 $row_x1
    R m6 $strap_x0 0 $strap_x1 [expr {$e1_y0 + 1.0}]
    L E1 m6 [expr {($strap_x0 + $strap_x1) / 2.0}] 0.1
    set e1_strap [list $strap_x0 0 $strap_x1 $y_q1]

    # B1 bus: Metal3 from CIN's bottom plate to the last Q1 base; a Metal5 tab on CIN
    lassign [lindex $q1_row end 4] lx0 ly0 lx1 ly1
    R m3 $b1_x0 $b1_y0 $lx1 $b1_y1
    R m5 [expr {$cin_x1 - 0.5}] [expr {$b1_y0 - 0.3}] [expr {$cin_x1 + 1.4}] [expr {$b1_y1 + 0.3}]
    stack 3 5 [expr {$cin_x1 + 0.3}] [expr {$b1_y0 + 0.2}] [expr {$cin_x1 + 1.2}] [expr {$b1_y1 - 0.2}]
    R m3 [expr {$cin_x1 + 0.2}] $b1_y0 [expr {$cin_x1 + 1.3}] $b1_y1
    L B1 m3 [expr {$cin_x1 + 2.0}] [expr {($b1_y0 + $b1_y1) / 2.0}]
    side input [list $b1_x0 $b1_y0 $lx1 $b1_y1]

    # RBAL's B1 end up to the B1 bus
    lassign [lindex $rp(rbal) 1] px0 py0 px1 py1
    R m1 [expr {$px0}] $py0 [expr {$px1 + 1.0}] $py1
    R m1 [expr {$px1 + 0.3}] $py0 [expr {$px1 + 1.0}] [expr {$b1_y1 - 0.1}]
    stack 1 3 [expr {$px1 + 0.37}] [expr {$b1_y0 + 0.3}] [expr {$px1 + 0.93}] [expr {$b1_y1 - 0.3}]
    side input [list $px0 $py0 [expr {$px1 + 1.0}] $b1_y1]

    # A bus: Metal2 joining QREF's bases and RREF's far end
    lassign [lindex $rp(rref) 1] px0 py0 px1 py1
    R m1 $px0 $py0 [expr {$px1 + 1.0}] $py1
    R m1 [expr {$px1 + 0.3}] $py0 [expr {$px1 + 1.0}] [expr {$a_y1 - 0.05}]
    stack 1 2 [expr {$px1 + 0.37}] [expr {$a_y0 + 0.12}] [expr {$px1 + 0.93}] [expr {$a_y1 - 0.12}]
    set ax0 [expr {min([tcl::mathfunc::min {*}$a_x], $px1 + 0.3)}]
    set ax1 [expr {max([tcl::mathfunc::max {*}$a_x], $px1 + 1.0)}]
    R m2 $ax0 $a_y0 $ax1 $a_y1
    L A m2 [expr {$px1 + 0.65}] [expr {($a_y0 + $a_y1) / 2.0}]

    # IREF: the near ends of RREF and RBAL joined, the IREF line (Metal3), the pin at the bottom
    lassign [lindex $rp(rref) 0] qx0 qy0 qx1 qy1
    lassign [lindex $rp(rbal) 0] sx0 sy0 sx1 sy1
    set jx0 [expr {$qx0 - 1.2}]
    set jx1 [expr {$qx0 - 0.5}]
    R m1 $jx0 $qy0 $qx1 $qy1
    R m1 $jx0 $sy0 $sx1 $sy1
    R m1 $jx0 [expr {$iref_y0 + 0.13}] $jx1 $sy1
    stack 1 3 [expr {$jx0 + 0.07}] [expr {$iref_y0 + 0.2}] [expr {$jx1 - 0.07}] [expr {$iref_y1 - 0.2}]
    set pin_x1 [expr {$jx0 - 0.6}]
    set pin_x0 [expr {$pin_x1 - 0.8}]
    R m3 [expr {$pin_x0 - 0.2}] $iref_y0 [expr {[tcl::mathfunc::max {*}$iref_xs] + 1.0}] $iref_y1
    stack 3 4 $pin_x0 [expr {$iref_y0 + 0.2}] $pin_x1 [expr {$iref_y1 - 0.2}]
    R m4 [expr {$pin_x0 - 0.07}] 0 [expr {$pin_x1 + 0.07}] [expr {$iref_y1 - 0.13}]
    L IREF m4 [expr {($pin_x0 + $pin_x1) / 2.0}] 0.1

    # X band: Metal2 and Metal3 between the rows
    R m2 $x_x0 $x_y0 $x_x1 $x_y1
    R via2 [expr {$x_x0 + 0.1}] [expr {$x_y0 + 0.2}] [expr {$x_x1 - 0.1}] [expr {$x_y1 - 0.2}]
    R m3 $x_x0 $x_y0 $x_x1 $x_y1
    L X m3 [expr {$x_x0 + 1.0}] [expr {($x_y0 + $x_y1) / 2.0}]

    # ---- Right column: RB2 beside Q2, then RDMP over CB2 and COUT with RFOUT at the edge ----
    lassign $res_box(rb2) rx0 ry0 rx1 ry1
    set rb2_x [expr {$q2_x1 + 1.5 - $rx0}]
    set rb(rb2) [place $res_cell(rb2) XRB2 $rb2_x [expr {$b2_y1 + 0.6 - $ry0}]]
    set rp(rb2) [rpads $rb(rb2) 0]
    set col_x0 [expr {max([lindex $rb(rb2) 2], $row_x1) + 6.0}]
    lassign $cap_box(CB2) kx0 ky0 kx1 ky1
    lassign $cap_box(COUT) ox0 oy0 ox1 oy1
    lassign $res_box(rdmp) dx0 dy0 dx1 dy1
    set col_w [expr {max($kx1 - $kx0, $ox1 - $ox0, $dx1 - $dx0)}]
    set col_c [expr {$col_x0 + $col_w / 2.0}]

    # B2 bar (Metal1): Q2's bases to RB2 and RDMP
    set rd_y [expr {$b2_y0 - 0.3 - $dy1}]
    set rb(rdmp) [place $res_cell(rdmp) XRDMP $col_c $rd_y]
    set rp(rdmp) [rpads $rb(rdmp) 0]
    lassign [lindex $rp(rdmp) 1] px0 py0 px1 py1
    R m1 $q2_x0 $b2_y0 $px1 $b2_y1
    R m1 $px0 $py0 $px1 $b2_y1
    lassign [lindex $rp(rb2) 0] px0 py0 px1 py1
    R m1 $px0 $b2_y0 $px1 $py1
    L B2 m1 [expr {$q2_x1 + 0.7}] [expr {($b2_y0 + $b2_y1) / 2.0}]

    # CB2 under RDMP; its bottom plate is B2R, brought straight down to the bottom edge
    lassign [lindex $rp(rdmp) 0] px0 py0 px1 py1
    set dlo [expr {[lindex $rb(rdmp) 1] - 1.6}]
    R m1 $px0 $dlo $px1 $py1
    stack 1 6 [expr {$px0 + 0.5}] [expr {$dlo + 0.15}] [expr {$px1 - 0.5}] [expr {$dlo + 1.05}]
    set cb2_top [expr {$dlo - 0.12 - 1.0}]
    set cb2_y [expr {$cb2_top - $ky1}]
    set cb2 [place $cap_cell(CB2) XCB2 $col_c $cb2_y]
    lassign $cb2 k0 k1 k2 k3
    if {$k1 < 1.0} { error "CB2 ($cb2_side um) does not fit under Q2's bases: move the rows up" }
    R m6 [expr {$k0 + $tm1_inset}] [expr {($k1 + $k3) / 2.0}] [expr {$k2 - $tm1_inset}] [expr {$dlo + 1.5}]
    if {$px0 > $k0 + $tm1_inset || $px1 < $k2 - $tm1_inset} { error "RDMP ($rdmp_w um) is narrower than CB2's plate: widen the B2D link" }
    L B2D m6 $col_c [expr {$dlo + 0.6}]
    R m5 $k0 0 $k2 [expr {$k1 + 1.0}]
    L B2R m5 $col_c 0.1
    set b2r_strap [list $k0 0 $k2 $k1]

    # COUT at C2's height, over the B2 bar; RFOUT to the right edge
    set cout_y [expr {max(($c2_y0 + $c2_y1) / 2.0, $b2_y1 + 1.5 - $oy0)}]
    set cout [place $cap_cell(COUT) XCOUT $col_c $cout_y]
    lassign $cout o0 o1 o2 o3
    side output $cout

    # ROUT between COUT's RFOUT plate and the VSS column at the right of the RF path
    lassign $res_box(rout) ux0 uy0 ux1 uy1
    set vss_x1 [expr {$col_x0 + $col_w + 2.5 + ($ux1 - $ux0) + 1.5 + $rail_w}]
    set rout_x [expr {$vss_x1 - $rail_w - 1.5 - $ux1}]
    set rb(rout) [place $res_cell(rout) XROUT $rout_x [expr {$cout_y - 2.0 - 1.6 - $uy1}]]
    set rp(rout) [rpads $rb(rout) 0]
    lassign [lindex $rp(rout) 1] px0 py0 px1 py1
    set stub_x1 [expr {$px1 + 0.12}]
    R m5 [expr {$o2 - 0.5}] [expr {$cout_y - 2.0}] $stub_x1 [expr {$cout_y + 2.0}]
    R m1 $px0 $py0 $px1 [expr {$cout_y - 0.4}]
    stack 1 5 $px0 [expr {$cout_y - 1.4}] $px1 [expr {$cout_y - 0.6}]
    side output [list $o0 [expr {$cout_y - 2.0}] $stub_x1 [expr {$cout_y + 2.0}]]
    lassign [lindex $rp(rout) 0] px0 py0 px1 py1
    R m1 $px0 [expr {$py0 - 1.0}] $px1 $py1
    R m1 $px0 [expr {$py0 - 1.0}] [expr {$vss_x1 - 0.2}] [expr {$py0 - 0.2}]
    stack 1 3 [expr {$vss_x1 - $rail_w + 0.2}] [expr {$py0 - 0.93}] [expr {$vss_x1 - 0.27}] [expr {$py0 - 0.27}]
    set vssr_top [expr {$py0}]

    # RFIL beside the VSS column, turned so that its current runs from VDD at the left to VDDL at the right;
    # CFIL's array to the right of it, two rows of abutted units; the cell's right edge
    lassign $res_box(rfil) fx0 fy0 fx1 fy1
    set fil_x0 [expr {$vss_x1 + 2.0}]
    set fil_len [expr {$fy1 - $fy0}]
    lassign $cap_box(CFIL) fc0 fc1 fc2 fc3
    set pitch [expr {$fc2 - $fc0}]
    set cols [expr {($cfil_count + 1) / 2}]
    set cols_top [expr {$cfil_count - $cols}]
    set ax0 [expr {$fil_x0 + $fil_len + 4.0}]
    set ay0 $rail_w
    set W [expr {$ax0 + $cols * $pitch}]
    set vdd_x1 [expr {$fil_x0 - 0.085}]

    # Q2's emitters down to the X band, bases to the B2 bar, collectors up to the C2 bar
    foreach item $q2_row {
        lassign $item ox obox
        lassign [shift $npn($q2_nx,c) $ox $y_q2] cx0 cy0 cx1 cy1
        lassign [shift $npn($q2_nx,b) $ox $y_q2] bx0 by0 bx1 by1
        lassign [shift $npn($q2_nx,e) $ox $y_q2] ex0 ey0 ex1 ey1
        R m2 [expr {$ex0 + 0.3}] $x_y0 [expr {$ex1 - 0.3}] [expr {$ey0 + 0.5}]
        R m1 [expr {$bx0 + 0.1}] $b2_y0 [expr {$bx1 - 0.1}] $by1
        R m1 [expr {$cx0 + 0.1}] $cy0 [expr {$cx1 - 0.1}] $c2_y1
        side output [list $cx0 $cy0 $cx1 $c2_y1]
    }
    # C2 bar: Metal1 to Metal3 over the Q2 row, to a stack up to COUT's top plate
    set c2_x1 [expr {$col_x0 - 1.0}]
    R m1 $q2_x0 $c2_y0 $c2_x1 $c2_y1
    R via1 [expr {$q2_x0 + 0.1}] [expr {$c2_y0 + 0.1}] [expr {$c2_x1 - 0.1}] [expr {$c2_y1 - 0.1}]
    R via2 [expr {$q2_x0 + 0.1}] [expr {$c2_y0 + 0.1}] [expr {$c2_x1 - 0.1}] [expr {$c2_y1 - 0.1}]
    R m2 $q2_x0 $c2_y0 $c2_x1 $c2_y1
    R m3 $q2_x0 $c2_y0 $c2_x1 $c2_y1
    stack 3 6 [expr {$c2_x1 - 1.6}] [expr {$c2_y0 + 0.3}] [expr {$c2_x1 - 0.6}] [expr {$c2_y1 - 0.3}]
    R m6 [expr {$c2_x1 - 2.05}] [expr {$cout_y - 1.0}] [expr {$o0 + 2.0}] [expr {$cout_y + 1.0}]
    R m6 [expr {$c2_x1 - 2.05}] [expr {$c2_y0 - 0.15}] [expr {$c2_x1 - 0.15}] [expr {$c2_y1 + 0.15}]
    side output [list $q2_x0 $c2_y0 $o2 $c2_y1]

    # ---- Diodes at the top left, over CIN ----
    set y_d [expr {max($cin_y1, $q1_top) + $gap_block}]
    place diodevdd_4kv XJVT $x_o $y_d h
    place diodevss_4kv XJVB $x_b $y_d
    # RFIN: the two PAD combs joined in the gap and taken up to the top edge
    # the diodes set the height, unless RSH, standing over COUT, needs more: its top pad's stack and
    # TopMetal1 tab to VDDL, then clear of the VDD rail (Metal3) and of the top edge's pin strips
    lassign $res_box(rsh) sx0 sy0 sx1 sy1
    set H [expr {max($y_d + $d_h + 1.0 + $rail_w, $o3 + 2.5 + ($sy1 - $sy0) + 1.58 + 2.5)}]
    R m2 [expr {$x_o + 1.5}] [expr {$y_d + 7.8}] [expr {$x_b - 1.5}] [expr {$y_d + 29.1}]
    R m2 [expr {$x_o + 1.0}] [expr {$y_d + 7.8}] [expr {$x_b - 1.0}] $H
    L RFIN m2 [expr {($x_o + $x_b) / 2.0}] [expr {$H - 0.1}]
    side input [list [expr {$x_o - 10.3}] $y_d [expr {$x_b + 10.3}] $H]
    # VDD: the top rail, JVT's VDD comb and JVB's outer ring
    R m3 0 [expr {$H - $rail_w}] $vdd_x1 $H
    L VDD m3 [expr {$vss_x1 / 2.0}] [expr {$H - 0.1}]
    R m2 [expr {$x_o - 15.3}] [expr {$y_d + 33.0}] [expr {$x_o - 12.1}] [expr {$H - 0.1}]
    stack 2 3 [expr {$x_o - 15.1}] [expr {$H - $rail_w + 0.3}] [expr {$x_o - 12.3}] [expr {$H - 0.3}]
    R m1 [expr {$x_b + 3.0}] [expr {$y_d + $d_h - 1.0}] [expr {$x_b + 11.0}] [expr {$H - 0.1}]
    stack 1 3 [expr {$x_b + 3.2}] [expr {$H - $rail_w + 0.3}] [expr {$x_b + 10.8}] [expr {$H - 0.3}]
    # VSS: bottom rail, left column up to the diodes, JVT's outer ring, JVB's VSS comb
    R m3 0 0 $W $rail_w
    L VSS m3 [expr {$rail_w / 2.0}] 0.1
    R m3 0 0 $rail_w [expr {$y_d + 1.25}]
    R m3 0 [expr {$y_d + 0.2}] [expr {$x_b + 15.2}] [expr {$y_d + 1.25}]
    stack 1 3 [expr {$x_o - 10.0}] [expr {$y_d + 0.35}] [expr {$x_o - 4.0}] [expr {$y_d + 1.0}]
    R m3 [expr {$x_b + 12.2}] [expr {$y_d + 0.2}] [expr {$x_b + 15.2}] [expr {$y_d + 6.0}]
    stack 2 3 [expr {$x_b + 12.4}] [expr {$y_d + 4.2}] [expr {$x_b + 15.0}] [expr {$y_d + 5.8}]
    R m3 [expr {$vss_x1 - $rail_w}] 0 $vss_x1 $vssr_top
    # substrate ties under the bottom rail
    set tx0 [expr {$rail_w + 1.0}]
    set tx1 [expr {$W - $rail_w - 1.0}]
    R psd $tx0 0.45 $tx1 1.55
    R psc [expr {$tx0 + 0.1}] 0.6 [expr {$tx1 - 0.1}] 1.4
    R via1 [expr {$tx0 + 0.2}] 0.7 [expr {$tx1 - 0.2}] 1.3
    R m2 [expr {$tx0 + 0.1}] 0.6 [expr {$tx1 - 0.1}] 1.4
    R via2 [expr {$tx0 + 0.2}] 0.7 [expr {$tx1 - 0.2}] 1.3

    # ---- Supply filter: CFIL's array, RFIL, VDDL beside C2 at the top edge ----
    if {$ay0 + 2 * $pitch > $H - $rail_w - 0.5} { error "CFIL's two rows of $cfil_side um do not fit under the VDD rail" }
    for {set i 0} {$i < $cfil_count} {incr i} {
        set ux [expr {$ax0 + ($i % $cols) * $pitch - $fc0}]
        set uy [expr {$ay0 + ($i / $cols) * $pitch - $fc1}]
        place $cap_cell(CFIL) XCFIL[expr {$i + 1}] $ux $uy
    }
    set plate_y0 [expr {$ay0 + $tm1_inset}]
    set plate_y1 [expr {$ay0 + 2 * $pitch - $tm1_inset}]
    set row_top [expr {$ay0 + $pitch - $tm1_inset}]
    side vddl [list $ax0 0 $W [expr {$ay0 + 2 * $pitch}]]

    # top plates: one TopMetal1 sheet over both rows; with an odd count the bottom row's last unit joins along its row
    R m6 [expr {$ax0 + $tm1_inset}] $plate_y0 [expr {$ax0 + $cols_top * $pitch - $tm1_inset}] $plate_y1
    R m6 [expr {$ax0 + $tm1_inset}] $plate_y0 [expr {$W - $tm1_inset}] $row_top

    # bottom plates: Metal5 abutted, taken down to the VSS rail along the array
    R m5 $ax0 0 $W [expr {$ay0 + 0.3}]
    stack 3 5 [expr {$ax0 + 0.3}] 0.3 [expr {$W - 0.3}] [expr {$rail_w - 0.3}]

    # CFIL's return: a Metal3 plate under CB2 from the array's via tab to beside E1's strap. It stays 1 um
    # under RDMP's B2D stack; the B2R capacitance that it adds under CB2 sits across LW.
    set ret_x0 [expr {$row_x1 + 2.0}]
    set ret_y1 [expr {$dlo - 1.0}]
    R m3 $ret_x0 0 $ax0 $ret_y1
    R m5 [expr {$ax0 - 3.0}] 0 [expr {$ax0 + 0.3}] $ret_y1
    stack 3 5 [expr {$ax0 - 2.8}] 0.3 [expr {$ax0 - 0.4}] [expr {$ret_y1 - 0.3}]

    # RFIL on the top row's height
    set rb(rfil) [place $res_cell(rfil) XRFIL [expr {$fil_x0 + $fil_len / 2.0}] [expr {$ay0 + 1.5 * $pitch}] 90]
    set rp(rfil) [rpads $rb(rfil) 1]
    side vddl $rb(rfil)

    # RFIL's VDD end: Metal3 and Metal4 up into the rail, with a VDD label where the current enters
    lassign [lindex $rp(rfil) 0] px0 py0 px1 py1
    R m1 [expr {$px0 - 1.6}] $py0 $px1 $py1
    stack 1 4 [expr {$px0 - 1.5}] [expr {$py0 + 0.1}] [expr {$px0 - 0.2}] [expr {$py1 - 0.1}]
    set vdd_x0 [expr {$vdd_x1 - 3.9}]
    R m3 $vdd_x0 [expr {$py0 + 0.03}] $vdd_x1 $H
    R via3 [expr {$vdd_x0 + 0.1}] [expr {$py0 + 0.13}] [expr {$vdd_x1 - 0.1}] [expr {$H - 0.1}]
    R m4 $vdd_x0 [expr {$py0 + 0.03}] $vdd_x1 $H
    L VDD m3 [expr {($vdd_x0 + $vdd_x1) / 2.0}] [expr {$H - 0.1}]

    # RFIL's VDDL end: a stack to TopMetal1 along the whole pad
    lassign [lindex $rp(rfil) 1] px0 py0 px1 py1
    R m1 $px0 $py0 [expr {$px1 + 1.6}] $py1
    stack 1 6 [expr {$px1 + 0.2}] [expr {$py0 + 0.1}] [expr {$px1 + 1.5}] [expr {$py1 - 0.1}]

    # VDDL: TopMetal1 from the first plate over RFIL to the pin column, clear of the RFOUT stub below it
    set rsh_x [expr {$col_c + 4.0}]
    set vddl_x0 [expr {$rsh_x + 3.0}]
    set vddl_x1 [expr {$vddl_x0 + 6.0}]
    set vddl_y0 [expr {$cout_y + 3.6}]
    R m6 $vddl_x0 $vddl_y0 [expr {$ax0 + $tm1_inset + 1.0}] $plate_y1
    R m6 $vddl_x0 $vddl_y0 $vddl_x1 $H
    L VDDL m6 [expr {($vddl_x0 + $vddl_x1) / 2.0}] [expr {$H - 0.1}]
    side vddl [list $vddl_x0 $vddl_y0 [expr {$ax0 + $tm1_inset + 1.0}] $H]

    # ---- RSH across LD: between C2's pin strap and VDDL's, over COUT ----
    lassign $res_box(rsh) sx0 sy0 sx1 sy1
    set rb(rsh) [place $res_cell(rsh) XRSH $rsh_x [expr {$o3 + 2.5 - $sy0}]]
    set rp(rsh) [rpads $rb(rsh) 0]
    lassign [lindex $rp(rsh) 0] px0 py0 px1 py1
    R m1 $px0 [expr {$py0 - 1.2}] $px1 $py1
    stack 1 6 [expr {$px0 + 0.07}] [expr {$py0 - 1.13}] [expr {$px1 - 0.07}] [expr {$py0 - 0.3}]
    R m6 [expr {$col_c + 0.5}] [expr {$py0 - 1.58}] [expr {$px1 + 0.38}] [expr {$py0 + 0.15}]
    set rsh_y0 [expr {$py0 - 1.58}]
    lassign [lindex $rp(rsh) 1] px0 py0 px1 py1
    R m1 $px0 $py0 $px1 [expr {$py1 + 1.2}]
    stack 1 6 [expr {$px0 + 0.07}] [expr {$py1 + 0.3}] [expr {$px1 - 0.07}] [expr {$py1 + 1.13}]
    R m6 [expr {$px0 - 0.38}] [expr {$py1 - 0.15}] [expr {$vddl_x0 + 0.5}] [expr {$py1 + 1.58}]
    side output [list [expr {$col_c + 0.5}] $rsh_y0 [expr {$px1 + 0.38}] $py1]
    side vddl [list [expr {$px0 - 0.38}] $py1 [expr {$vddl_x0 + 0.5}] [expr {$py1 + 1.58}]]

    # RB2's far end: Metal4 up to the VDD rail
    lassign [lindex $rp(rb2) 1] px0 py0 px1 py1
    R m1 $px0 $py0 $px1 [expr {$py1 + 1.2}]
    stack 1 4 [expr {$px0 + 0.07}] [expr {$py1 + 0.3}] [expr {$px1 - 0.07}] [expr {$py1 + 1.13}]
    R m4 $px0 [expr {$py1 + 0.23}] $px1 [expr {$H - 0.2}]
    stack 3 4 [expr {$px0 + 0.07}] [expr {$H - $rail_w + 0.3}] [expr {$px1 - 0.07}] [expr {$H - 0.3}]

    # C2's pin: TopMetal1 from COUT's top plate to the top edge
    R m6 [expr {$col_c - 1.0}] [expr {$cout_y}] [expr {$col_c + 1.0}] $H
    L C2 m6 $col_c [expr {$H - 0.1}]
    side output [list [expr {$col_c - 1.0}] $cout_y [expr {$col_c + 1.0}] $H]

    # RFOUT's pin: Metal5 from COUT's bottom plate up to the top edge, on the far side of C2 from VDDL
    R m5 $o0 [expr {$o3 - 0.5}] [expr {$o0 + 2.0}] $H
    L RFOUT m5 [expr {$o0 + 1.0}] [expr {$H - 0.1}]
    side output [list $o0 [expr {$o3 - 0.5}] [expr {$o0 + 2.0}] $H]

    # ---- Checks and output ----
    set worst [apart $input_boxes $output_boxes]
    if {$worst < $sep_io} { error "input-side and output-side metal are $worst um apart, under $sep_io" }
    set worst_vddl [apart $input_boxes $vddl_boxes]
    if {$worst_vddl < $sep_io} { error "input-side and VDDL metal are $worst_vddl um apart, under $sep_io" }
    if {$W * $H > 40000.0} { error "the cell is [format %.0f [expr {$W * $H}]] um2, over 40000" }
    puts "lna_core: input to output metal at least [format %.2f $worst] um apart, to VDDL metal [format %.2f $worst_vddl] um"
    puts "lna_core: cell [format %.2f $W] x [format %.2f $H] um, [format %.0f [expr {$W * $H}]] um2"
    puts "lna_core: E1 strap TopMetal1 [format %.2f [expr {$strap_x1 - $strap_x0}]] um wide, [format %.2f $y_q1] um from the emitters' line to the edge"
    puts "lna_core: B2R strap Metal5 [format %.2f [expr {$k2 - $k0}]] um wide, [format %.2f $k1] um from CB2's plate to the edge, plate [format %.2f [expr {$k3 - $k1}]] um"
    puts "lna_core: CFIL $cfil_count units of $cfil_side um in $cols columns, RFIL $rfil_w x $rfil_l um"
    puts "lna_core: VDDL strap TopMetal1 [format %.2f [expr {$plate_y1 - $vddl_y0}]] um wide, [format %.2f [expr {$ax0 + $tm1_inset - $vddl_x0}]] um from CFIL's first plate to the pin column,\
 then [format %.2f [expr {$vddl_x1 - $vddl_x0}]] um wide, [format %.2f [expr {$H - $plate_y1}]] um to the edge"
    puts "lna_core: CFIL return Metal3 [format %.2f $ret_y1] um wide, [format %.2f [expr {$ax0 - 1.6 - $strap_x1}]] um from the array's via tab to the E1 strap's side"
    select top cell
    gds write $build/lna_core.gds
    puts [exec -ignorestderr $python $root/layout/finish_gds.py $build/lna_core.gds]
    }
}

if {[catch main message]} {
    puts stderr "lna_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
