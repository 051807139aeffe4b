# lna_core: the drawn core of hacvar, placed and wired by this one Magic script (make layout)

# ---- Sizes: the schematic's (cells/lna_core.sch); edit here when they move ----
set q1_count   4      ;# Q1 instances: separate draws keep Q1's current within 15% (R12)
set q1_nx      6      ;# emitters per Q1 instance, from make size's fT and NFmin sweep
set q2_count   2      ;# Q2 instances, in the middle of the cascode row
set q2_nx      8      ;# emitters per Q2 instance
set qs_count   4      ;# QS instances, half on each side of Q2 in its row: X stays short and symmetric
set qs_nx      10     ;# emitters per QS instance: 2.5 times Q2's area in all, for the step
set jvgs_count 2      ;# JVGS instances: the junction capacitance that PCSNIM asks for
set jvgs_nx    2      ;# emitters per JVGS instance: under 3 mA per emitter in a pulse (R6)
set qref_count 2      ;# QREF instances, fixed at 2: the row's order below assumes it
set qref_nx    1      ;# QREF emitters: 2 against Q1's 24 set the 1:12 mirror
set cin_side   20     ;# CIN, square cap_cmim side (um): the input match
set cout_side  8.165  ;# COUT side (um): the output match and DC block
set cb2_side   10.65  ;# CB2 side (um): Q2's base decoupling with RDMP
set cbs_side   20     ;# CBS side (um): QS's base decoupling with RDS, returned through BSR
set rref_w     0.5    ;# RREF rppd width (um): same as RBAL, for matching
set rref_l     69.79  ;# RREF rppd length (um): sets IREF's drop with QREF
set rbal_w     0.5    ;# RBAL rppd width (um): same as RREF
set rbal_l     5.565  ;# RBAL rppd length (um): RREF/RBAL = 12 carries Q1's base-current drop
set rb2_w      0.5    ;# RB2 rppd width (um)
set rb2_l      1.675  ;# RB2 rppd length (um): Q2's base feed from MPF, under 30 mV drop
set rbs_w      1.25   ;# RBS rppd width (um): RB2's over 2.5, for QS's 2.5 times the base current
set rbs_l      1.675  ;# RBS rppd length (um)
set rdmp_w     20     ;# RDMP rppd width (um): wide and short, damps CB2's return
set rdmp_l     0.5    ;# RDMP rppd length (um)
set rds_w      40     ;# RDS rppd width (um): damps CBS's return as RDMP does CB2's
set rds_l      0.5    ;# RDS rppd length (um)
set rsh_w      1      ;# RSH rppd width (um): carries the shunt current across LD
set rsh_l      18.49  ;# RSH rppd length (um): about 4.8 kohm across LD, for K at fast (make size)
set rout_w     0.5    ;# ROUT rppd width (um)
set rout_l     2.645  ;# ROUT rppd length (um): 1.5 kohm, the output port's loss below the band
set rfil_w     36     ;# RFIL rppd width (um): the cascode's whole 10 mA, under 0.3 mA per um
set rfil_l     2.5    ;# RFIL rppd length (um): about 20 ohm, damps the supply line with CFIL (make size)
set cfil_side  30     ;# CFIL unit, square cap_cmim side (um): the largest that Magic's generator draws
set cfil_count 16     ;# CFIL units, 8 to 20 (make size): about 22 pF, LD's RF ground at VDDL

# The gain step's sg13_hv MOS: name, type, one finger's width and the length (um), fingers.
# Magic's generator takes w for each finger, the schematic the whole width.
set mos_list {
    MPF  pmos 5   0.45 4
    MPSW pmos 5   0.45 10
    MNSW nmos 4   0.45 1
    MNPD nmos 0.3 10   1
    MNIN nmos 2   0.45 1
    MPLD pmos 0.5 2    1
    MPI1 pmos 1   0.45 1
    MNI1 nmos 0.5 0.45 1
    MPI2 pmos 4   0.45 1
    MNI2 nmos 2   0.45 1
}

# ---- Drawing clearances (um), from the kit's rules with margin ----
set gap_npn    1.0    ;# pSD to pSD between npn13G2 instances in a row
set row_pad    5.0    ;# the cascode row's metal past its last QS, under the switch's MOS
set gap_block  2.0    ;# between blocks (caps, rows, resistors)
set rail_w     2.0    ;# VSS and VDD rails (Metal3)
set bus_w      2.0    ;# B1 bus (Metal3)
set band_w     1.5    ;# X band (Metal2 and Metal3)
set finger_w   0.8    ;# the cascode's emitter fingers down to the X band (Metal2)
set bar_w      1.0    ;# B2 and BS tracks (Metal1)
set c2_w       2.0    ;# the collector bars over the cascode row (C2 and VDDL)
set sep_io     8.5    ;# input-side to output-side metal, more than Magic's 8 um side halo
set sep_glo    8.5    ;# GLO's metal to the input side's
set diode_gap  5.0    ;# between JVT's and JVB's rings, their RFIN combs meet in it
set tm1_inset  0.8    ;# cap_cmim's TopMetal1 plate inside its Metal5 plate (the generator's)
set gap_mos    1.6    ;# between thick-oxide diffusions: their ThickGateOx marks stay 0.86 apart
set tap_w      1.0    ;# substrate and well tap strips

# ---- Set-up ----
set root  [file dirname [file dirname [file normalize [info script]]]]
set build $root/build/layout
set kit   $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Drawing procedures shared with the other cell's script
source $root/layout/draw.tcl

# One cut of each via from metal level lo to hi (at most 5) at a point, in 0.4 um pads.
proc dot {lo hi x y} {
    set vias {- via1 via2 via3 via4}
    set metals {- m1 m2 m3 m4 m5}
    for {set level $lo} {$level <= $hi} {incr level} {
        R [lindex $metals $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$level < $hi} { R [lindex $vias $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    }
}

# A wire of width w from one point to another: along x first, then along y.
proc wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    R $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    R $layer [expr {$x1 - $h}] [expr {min($y0, $y1) - $h}] [expr {$x1 + $h}] [expr {max($y0, $y1) + $h}]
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

# A placed MOS's geometry (box, diff, g, or the list sd) in the parent's um.
proc mosgeo {name key} {
    global mos mos_at
    lassign $mos_at($name) dx dy
    if {$key eq "sd"} {
        return [lmap b $mos($name,sd) { shift $b $dx $dy }]
    }
    return [shift $mos($name,$key) $dx $dy]
}

# A Via1 on a source or drain strip, its Metal2 pad reaching 0.4 um further away from the gate
# (dir -1 below an nmos strip, +1 above a pmos one), where a Via2 can land. A strip shorter than
# the via's enclosure grows away from the gate. Returns that landing point.
proc sdvia {b dir} {
    lassign $b x0 y0 x1 y1
    if {$y1 - $y0 < 0.36} {
        if {$dir < 0} { set y0 [expr {$y1 - 0.36}] } else { set y1 [expr {$y0 + 0.36}] }
        R m1 $x0 $y0 $x1 $y1
    }
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    set far [expr {$y + $dir * 0.4}]
    R via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    R m2 [expr {$x - 0.145}] [expr {min($y, $far) - 0.145}] [expr {$x + 0.145}] [expr {max($y, $far) + 0.145}]
    return [list $x $far]
}

# A Via1 on a gate strap at x, on a Metal1 patch that grows away from the diffusion (dir +1 above an
# nmos, -1 below a pmos), its Metal2 pad reaching 0.4 um further. Returns the pad's far point.
proc gvia {b dir x} {
    lassign $b x0 y0 x1 y1
    if {$dir > 0} {
        set py0 $y0
        set py1 [expr {$y0 + 0.31}]
    } else {
        set py0 [expr {$y1 - 0.31}]
        set py1 $y1
    }
    R m1 [expr {$x - 0.2}] $py0 [expr {$x + 0.2}] $py1
    set y [expr {($py0 + $py1) / 2.0}]
    set far [expr {$y + $dir * 0.4}]
    R via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    R m2 [expr {$x - 0.145}] [expr {min($y, $far) - 0.145}] [expr {$x + 0.145}] [expr {max($y, $far) + 0.145}]
    return [list $x $far]
}

# Input-side, output-side, VDDL and GLO metal, for the separation checks at the end.
set input_boxes {}
set output_boxes {}
set vddl_boxes {}
set glo_boxes {}
set e1_boxes {}
proc side {which b} {
    global input_boxes output_boxes vddl_boxes glo_boxes e1_boxes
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

# The landing point of a single-finger MOS's drain (its right strip), with a Via2 on it.
proc drain {name} {
    global mos_type
    set dir [expr {$mos_type($name) eq "nmos" ? -1 : 1}]
    lassign [sdvia [lindex [mosgeo $name sd] 1] $dir] x y
    R via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return [list $x $y]
}

# The landing point of a MOS's gate, at its strap's centre or at x.
proc gate {name {x ""}} {
    global mos_type
    set dir [expr {$mos_type($name) eq "nmos" ? 1 : -1}]
    set g [mosgeo $name g]
    if {$x eq ""} { set x [expr {([lindex $g 0] + [lindex $g 2]) / 2.0}] }
    return [gvia $g $dir $x]
}

proc main {} {
    uplevel #0 {
    # ---- Cells ----
    set nx_list [lsort -integer -unique [list $q1_nx $q2_nx $qs_nx $jvgs_nx $qref_nx]]
    file mkdir $build
    puts [exec -ignorestderr $python $root/layout/npn_cells.py $build {*}$nx_list]
    source $build/npn_cells.tcl
    drc off
    gds readonly true
    foreach nx $nx_list { gds read $build/npn13G2_nx$nx.gds }
    source $kit/diodevdd_4kv.tcl
    source $kit/diodevss_4kv.tcl
    foreach c {CIN COUT CB2 CBS CFIL} s [list $cin_side $cout_side $cb2_side $cbs_side $cfil_side] {
        set cap_cell($c) [magic::gencell_makecell sg13g2::cap_cmim w $s l $s]
    }
    set resistors {rref rbal rb2 rbs rdmp rds rsh rout rfil}
    foreach r $resistors {
        set res_cell($r) [magic::gencell_makecell sg13g2::rppd w [set ${r}_w] l [set ${r}_l] bar 0 guard 0 vias 0]
    }
    # MOS without guard rings: each row shares one tap strip, and the gate contacts face the channel between the rows
    set mos_files {}
    foreach {name type w l nf} $mos_list {
        set contacts [expr {$type eq "pmos" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        set mos_cell($name) [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf guard 0 \
            viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1}] {*}$contacts]
        set mos_type($name) $type
        load $mos_cell($name)
        gds write $build/mos_$name.gds
        lappend mos_files $name=$build/mos_$name.gds
    }
    puts [exec -ignorestderr $python $root/layout/mos_cells.py $build {*}$mos_files]
    source $build/mos_cells.tcl
    load lna_core
    foreach c {CIN COUT CB2 CBS CFIL} { set cap_box($c) [outline $cap_cell($c)] }
    foreach r $resistors { set res_box($r) [outline $res_cell($r)] }
    # The kit's ESD diodes: their Metal1 ring is 14.32 x 37.05 um from the origin, ring 1.35 wide;
    # the RFIN (PAD) comb spine is Metal2 at x -2.3 to 1.3 (y 7.68 to 29.3); the other comb's
    # spine at x 11.86 to 15.46 (y 3.72 to 33.31): VDD in diodevdd, VSS in diodevss.
    set d_w 14.32; set d_h 37.05; set d_ring 1.35
    set x_o [expr {$rail_w + 1.0 + 15.505}]
    set x_b [expr {$x_o + $diode_gap}]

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

    # ---- Between the rows: the X band, then B2's track, then BS's ----
    set x_y0    [expr {$q1_top + 1.8}]
    set x_y1    [expr {$x_y0 + $band_w}]
    set b2_y0   [expr {$x_y1 + 1.0}]
    set b2_y1   [expr {$b2_y0 + $bar_w}]
    set bs_y0   [expr {$b2_y1 + 0.4}]
    set bs_y1   [expr {$bs_y0 + $bar_w}]

    # CIN sits low, on the VSS rail's margin, because QS's collectors (VDDL) pass over it
    lassign $cap_box(CIN) cx0 cy0 cx1 cy1
    set cin_oy [expr {$rail_w + 0.5 - $cy0}]
    set cin_top [expr {$cin_oy + $cy1}]
    set g_half 2.0

    # ---- The cascode row: QS, then Q2, then QS, clear of the diodes' RFIN metal at the left and of CIN below ----
    set y_q2 [expr {max($bs_y1 + 0.5 - min([lindex $npn($q2_nx,box) 1], [lindex $npn($qs_nx,box) 1]),
                       $cin_top + $sep_io + 0.1 - min([lindex $npn($q2_nx,c) 1], [lindex $npn($qs_nx,c) 1]))}]
    set q2_top [expr {$y_q2 + max([lindex $npn($q2_nx,box) 3], [lindex $npn($qs_nx,box) 3])}]
    set cb_y0 [expr {$q2_top + 0.6}]
    set cb_y1 [expr {$cb_y0 + $c2_w}]
    set half [expr {$qs_count / 2}]
    set casc_order {}
    for {set i 1} {$i <= $half} {incr i} { lappend casc_order [list QS XQS$i] }
    for {set i 1} {$i <= $q2_count} {incr i} { lappend casc_order [list Q2 XQ2$i] }
    for {set i [expr {$half + 1}]} {$i <= $qs_count} {incr i} { lappend casc_order [list QS XQS$i] }
    set casc_x0 [expr {$x_b + 10.3 + $sep_io + 0.5}]
    set cursor $casc_x0
    set casc_row {}
    foreach item $casc_order {
        lassign $item kind name
        set nx [expr {$kind eq "Q2" ? $q2_nx : $qs_nx}]
        set ox [expr {$cursor - [lindex $npn($nx,box) 0]}]
        place npn13G2_nx$nx $name $ox $y_q2
        lappend casc_row [list $kind $name $ox $nx]
        set cursor [expr {$ox + [lindex $npn($nx,box) 2] + $gap_npn}]
    }
    # The row's right end runs on past the last QS by row_pad, so that the switch's MOS fit over it; X's band stops
    # at the last emitter
    set casc_end [expr {$cursor - $gap_npn}]
    set casc_x1 [expr {$casc_end + $row_pad}]
    set q2_ox {}
    foreach item $casc_row { if {[lindex $item 0] eq "Q2"} { lappend q2_ox [lindex $item 2] } }
    set x_c [expr {([lindex $q2_ox 0] + [lindex $q2_ox end] + [lindex $npn($q2_nx,box) 0] + [lindex $npn($q2_nx,box) 2]) / 2.0}]

    # ---- Q1 row: JVGS, then Q1 with QREF in common centroid, Q1's centre under Q2's ----
    set half1 [expr {($q1_count - 1) / 2}]
    set order {}
    for {set i 1} {$i <= $jvgs_count} {incr i} { lappend order [list JVGS XJVGS$i $jvgs_nx] }
    set n 1
    for {set i 0} {$i < $half1} {incr i} { lappend order [list Q1 XQ1$n $q1_nx]; incr n }
    lappend order [list QREF XQREF1 $qref_nx]
    for {set i 0} {$i < $q1_count - 2 * $half1} {incr i} { lappend order [list Q1 XQ1$n $q1_nx]; incr n }
    lappend order [list QREF XQREF2 $qref_nx]
    for {set i 0} {$i < $half1} {incr i} { lappend order [list Q1 XQ1$n $q1_nx]; incr n }
    set cursor 0.0
    set centres {}
    foreach item $order {
        lassign $item kind name nx
        set ox [expr {$cursor - [lindex $npn($nx,box) 0]}]
        if {$kind eq "Q1"} { lappend centres [expr {$ox + ([lindex $npn($nx,box) 0] + [lindex $npn($nx,box) 2]) / 2.0}] }
        set cursor [expr {$ox + [lindex $npn($nx,box) 2] + $gap_npn}]
    }
    set row_x0 [expr {$x_c - [tcl::mathop::+ {*}$centres] / [llength $centres]}]

    # ---- CIN just left of the row; its top plate G goes straight down to the bottom edge on TopMetal1, so that
    # the pin adds no strap to LG ----
    set cin [place $cap_cell(CIN) XCIN [expr {$row_x0 - $gap_block - $cx1}] $cin_oy]
    lassign $cin cin_x0 cin_y0 cin_x1 cin_y1
    if {$cin_x0 < $rail_w + 1.0} { error "CIN ($cin_side um) reaches the left edge: the Q1 row cannot sit under Q2" }
    set g_x [expr {($cin_x0 + $cin_x1) / 2.0}]
    R m6 [expr {$g_x - $g_half}] 0 [expr {$g_x + $g_half}] [expr {$cin_y0 + 2.0}]
    L G m6 $g_x 0.1
    side input [list [expr {$g_x - $g_half}] 0 [expr {$g_x + $g_half}] $cin_y0]
    side input $cin

    set cursor $row_x0
    set q1_first {}
    foreach item $order {
        lassign $item kind name nx
        set ox [expr {$cursor - [lindex $npn($nx,box) 0]}]
        place npn13G2_nx$nx $name $ox $y_q1
        lappend q1_row [list $kind $name $nx $ox [shift $npn($nx,box) $ox $y_q1]]
        if {$kind eq "Q1" && $q1_first eq ""} { set q1_first [expr {$cursor}] }
        set cursor [expr {$ox + [lindex $npn($nx,box) 2] + $gap_npn}]
    }
    set row_x1 [expr {$cursor - $gap_npn}]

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
    set ex0_casc [expr {[lindex $npn($qs_nx,e) 0] - [lindex $npn($qs_nx,box) 0]}]
    set ex1_casc [expr {[lindex $npn($qs_nx,box) 2] - [lindex $npn($qs_nx,e) 2]}]
    set x_x0 [expr {min($q1_first, $casc_x0 + $ex0_casc + 0.3)}]
    set x_x1 [expr {max($row_x1, $casc_end - $ex1_casc - 0.3)}]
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
    side e1 [list $row_x0 0 $row_x1 $q1_top]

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
    set a_bx0 [expr {min([tcl::mathfunc::min {*}$a_x], $px1 + 0.3)}]
    set a_bx1 [expr {max([tcl::mathfunc::max {*}$a_x], $px1 + 1.0)}]
    R m2 $a_bx0 $a_y0 $a_bx1 $a_y1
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

    # X band: Metal2 and Metal3 between the rows, under every cascode emitter
    R m2 $x_x0 $x_y0 $x_x1 $x_y1
    R via2 [expr {$x_x0 + 0.1}] [expr {$x_y0 + 0.2}] [expr {$x_x1 - 0.1}] [expr {$x_y1 - 0.2}]
    R m3 $x_x0 $x_y0 $x_x1 $x_y1
    L X m3 [expr {$x_c}] [expr {($x_y0 + $x_y1) / 2.0}]

    # ---- Cascode row: emitters down to the X band, bases to their tracks, collectors up to their bars ----
    foreach item $casc_row {
        lassign $item kind name ox nx
        lassign [shift $npn($nx,c) $ox $y_q2] cx0 cy0 cx1 cy1
        lassign [shift $npn($nx,b) $ox $y_q2] bx0 by0 bx1 by1
        lassign [shift $npn($nx,e) $ox $y_q2] ex0 ey0 ex1 ey1
        # emitter and base go down in interleaved fingers, three of Metal2 and two of Metal1 between
        # them: they overlap only where the emitter fingers cross the tracks, and X sees little substrate
        set pitch_e [expr {($ex1 - $ex0 - 0.6 - $finger_w) / 2.0}]
        foreach k {0 1 2} {
            set fx [expr {$ex0 + 0.3 + $k * $pitch_e}]
            R m2 $fx $x_y0 [expr {$fx + $finger_w}] [expr {$ey0 + 0.5}]
        }
        set track_y0 [expr {$kind eq "Q2" ? $b2_y0 : $bs_y0}]
        foreach k {0 1} {
            set fx [expr {$ex0 + 0.3 + ($k + 0.5) * $pitch_e + $finger_w / 2.0 - 0.3}]
            R m1 $fx $track_y0 [expr {$fx + 0.6}] $by1
        }
        R m1 [expr {$cx0 + 0.1}] $cy0 [expr {$cx1 - 0.1}] $cb_y1
        if {$kind eq "Q2"} {
            side output [list $cx0 $cy0 $cx1 $cb_y1]
        } else {
            side vddl [list $cx0 $cy0 $cx1 $cb_y1]
        }
        set at($name) [list $bx0 $bx1 $cx0 $cx1 $ox]
    }
    set last_q2 XQ2$q2_count
    set first_qs_r XQS[expr {$half + 1}]

    # BS: track A under each QS group, each taken up in the gap beside Q2 (with RDS, below). A third riser
    # at the row's right end feeds the switch, and B2's stands just beyond it.
    set e_x0 [lindex $npn($qs_nx,e) 0]
    set e2_x0 [lindex $npn($q2_nx,e) 0]
    set gl [expr {([lindex $at(XQS$half) 3] + [lindex $at(XQ21) 2]) / 2.0}]
    set gr [expr {([lindex $at($last_q2) 3] + [lindex $at($first_qs_r) 2]) / 2.0}]
    set bs_rx [expr {$casc_x1 + 0.6}]
    set b2_rx [expr {$bs_rx + 1.6}]
    R m1 [expr {[lindex $at(XQS1) 4] + $e_x0 + 3.0}] $bs_y0 [expr {$gl + 0.5}] $bs_y1
    R m1 [expr {$gr - 0.5}] $bs_y0 [expr {$bs_rx + 1.0}] $bs_y1
    L BS m1 [expr {[lindex $at(XQS1) 4] + $e_x0 + 3.5}] [expr {($bs_y0 + $bs_y1) / 2.0}]

    # B2: track B from Q2's bases out to its riser
    R m1 [expr {[lindex $at(XQ21) 4] + $e2_x0 + 3.0}] $b2_y0 [expr {$b2_rx + 1.0}] $b2_y1
    L B2 m1 [expr {$b2_rx + 0.5}] [expr {($b2_y0 + $b2_y1) / 2.0}]

    # Collector bars: VDDL over each QS group (Metal1 to Metal3) and C2 over Q2 (Metal1 and Metal2);
    # a Metal4 line over the whole row joins the two VDDL bars across C2's
    set qs_l0 [lindex $at(XQS1) 2]
    set qs_l1 [lindex $at(XQS$half) 3]
    set qs_r0 [lindex $at($first_qs_r) 2]
    set qs_r1 [expr {$casc_x1 - 0.5}]
    foreach {x0 x1} [list $qs_l0 $qs_l1 $qs_r0 $qs_r1] {
        R m1 $x0 $cb_y0 $x1 $cb_y1
        foreach via {via1 via2 via3} { R $via [expr {$x0 + 0.1}] [expr {$cb_y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$cb_y1 - 0.1}] }
        R m2 $x0 $cb_y0 $x1 $cb_y1
        R m3 $x0 $cb_y0 $x1 $cb_y1
    }
    R m4 $qs_l0 $cb_y0 $qs_r1 $cb_y1
    side vddl [list $qs_l0 $cb_y0 $qs_r1 $cb_y1]
    set c2_x0 [lindex $at(XQ21) 2]
    set c2_x1 [lindex $at($last_q2) 3]
    foreach item $casc_row {
        if {[lindex $item 0] ne "Q2"} continue
        lassign $at([lindex $item 1]) bx0 bx1 cx0 cx1
        R m1 $cx0 $cb_y0 $cx1 $cb_y1
        R via1 [expr {$cx0 + 0.1}] [expr {$cb_y0 + 0.1}] [expr {$cx1 - 0.1}] [expr {$cb_y1 - 0.1}]
    }
    R m2 $c2_x0 $cb_y0 $c2_x1 $cb_y1
    side output [list $c2_x0 $cb_y0 $c2_x1 $cb_y1]
    # VDDL's bars up to TopMetal1 at the row's right end
    stack 4 6 [expr {$casc_x1 - 6.5}] [expr {$cb_y0 + 0.25}] [expr {$casc_x1 - 1.0}] [expr {$cb_y1 - 0.25}]
    set vb_x0 [expr {$casc_x1 - 6.95}]

    # ---- Heights of the top band: the diodes, CFIL's two rows, or the switch's two MOS rows ----
    set y_d [expr {max($cin_y1, $q1_top) + $gap_block}]
    lassign $cap_box(CFIL) fc0 fc1 fc2 fc3
    set pitch [expr {$fc2 - $fc0}]
    set cols [expr {($cfil_count + 1) / 2}]
    set cols_top [expr {$cfil_count - $cols}]
    set ay0 $rail_w
    set vss_y0 [expr {$cb_y1 + 1.2}]
    set vss_y1 [expr {$vss_y0 + $tap_w}]
    set nm_y [expr {$vss_y1 + $gap_mos}]
    set nm_h 0.0
    set pm_h 0.0
    set pm_d 0.0
    foreach {name type w l nf} $mos_list {
        lassign $mos($name,diff) d0 d1 d2 d3
        lassign $mos($name,g) g0 g1 g2 g3
        if {$type eq "nmos"} {
            set nm_h [expr {max($nm_h, $g1 - $d1 + 0.7)}]
        } else {
            set pm_h [expr {max($pm_h, $d3 - $g3 + 0.7)}]
            set pm_d [expr {max($pm_d, $d3 - $d1)}]
        }
    }
    set H [expr {max($y_d + $d_h + 1.0 + $rail_w, $ay0 + 2 * $pitch + 0.5 + $rail_w,
                     $nm_y + $nm_h + 4.0 + $pm_h + $gap_mos + $tap_w + 0.4 + $rail_w)}]

    # ---- RDS and CBS over the left QS group: BS comes up in both gaps beside Q2, joined over Q2 on Metal3, to
    # RDS's lower end; CBS sits over RDS, and its bottom plate BSR goes straight up to the top edge ----
    lassign $res_box(rds) dx0 dy0 dx1 dy1
    set rb(rds) [place $res_cell(rds) XRDS [expr {$gl + 0.5 - $dx1}] [expr {$cb_y1 + 1.5 - $dy0}]]
    set rp(rds) [rpads $rb(rds) 0]
    set rds_cx [expr {([lindex $rb(rds) 0] + [lindex $rb(rds) 2]) / 2.0}]
    lassign [lindex $rp(rds) 0] px0 py0 px1 py1
    R m1 [expr {$gl - 0.5}] $bs_y0 [expr {$gl + 0.5}] $py1
    R m1 [expr {$gr - 0.5}] $bs_y0 [expr {$gr + 0.5}] [expr {$cb_y1 + 1.54}]
    foreach x [list $gl $gr] { stack 1 3 [expr {$x - 0.4}] [expr {$cb_y1 + 1.07}] [expr {$x + 0.4}] [expr {$cb_y1 + 1.47}] }
    R m3 [expr {$gl - 0.47}] [expr {$cb_y1 + 1.0}] [expr {$gr + 0.47}] [expr {$cb_y1 + 1.54}]
    R m1 $px0 $py0 $px1 $py1
    stack 1 2 [expr {$px0 + 0.3}] [expr {$py0 + 0.045}] [expr {$gl + 0.2}] [expr {$py1 - 0.045}]
    lassign [lindex $rp(rds) 1] px0 py0 px1 py1
    set dhi [expr {[lindex $rb(rds) 3] + 1.6}]
    R m1 $px0 $py0 $px1 $dhi
    stack 1 5 [expr {$px0 + 0.5}] [expr {$dhi - 1.05}] [expr {$px1 - 0.5}] [expr {$dhi - 0.15}]
    lassign $cap_box(CBS) kx0 ky0 kx1 ky1
    set cbs [place $cap_cell(CBS) XCBS [expr {$rds_cx - ($kx0 + $kx1) / 2.0}] [expr {$dhi + 1.12 - $ky0}]]
    lassign $cbs j0 j1 j2 j3
    if {$j3 > $H - 0.5} { error "CBS ($cbs_side um) does not fit over the cascode row" }
    if {$px0 > $j0 + $tm1_inset || $px1 < $j2 - $tm1_inset} { error "RDS ($rds_w um) is narrower than CBS's plate" }
    stack 5 6 [expr {$j0 + $tm1_inset + 0.45}] [expr {$dhi - 1.05}] [expr {$j2 - $tm1_inset - 0.45}] [expr {$dhi - 0.15}]
    R m6 [expr {$j0 + $tm1_inset}] [expr {$dhi - 1.5}] [expr {$j2 - $tm1_inset}] [expr {($j1 + $j3) / 2.0}]
    L BSD m6 $rds_cx [expr {$dhi - 0.6}]
    R m5 $j0 [expr {$j3 - 1.0}] $j2 $H
    L BSR m5 $rds_cx [expr {$H - 0.1}]

    # ---- RDMP and CB2 over Q2: B2 comes up between the two Q2 to RDMP's lower end, CB2 sits over RDMP, and
    # its bottom plate B2R goes straight up to the top edge. Each resistor's upper end is strapped along its
    # width up to Metal5; only the capacitor's width goes on to TopMetal1, clear of C2's stack. ----
    set gq [expr {([lindex $at(XQ21) 3] + [lindex $at(XQ22) 2]) / 2.0}]
    lassign $res_box(rdmp) dx0 dy0 dx1 dy1
    set rb(rdmp) [place $res_cell(rdmp) XRDMP [expr {$gq + 2.0 - $dx1}] [expr {$cb_y1 + 1.5 - $dy0}]]
    set rp(rdmp) [rpads $rb(rdmp) 0]
    if {[lindex $rb(rdmp) 0] < $gl + 1.5} { error "RDMP ($rdmp_w um) meets BS's left riser" }
    lassign [lindex $rp(rdmp) 0] px0 py0 px1 py1
    R m1 [expr {$gq - 0.5}] $b2_y0 [expr {$gq + 0.5}] $py1
    R m1 $px0 $py0 $px1 $py1
    stack 1 2 [expr {$px0 + 0.3}] [expr {$py0 + 0.045}] [expr {$px1 - 0.3}] [expr {$py1 - 0.045}]
    lassign [lindex $rp(rdmp) 1] px0 py0 px1 py1
    set dhi [expr {[lindex $rb(rdmp) 3] + 1.6}]
    R m1 $px0 $py0 $px1 $dhi
    stack 1 5 [expr {$px0 + 0.5}] [expr {$dhi - 1.05}] [expr {$px1 - 0.5}] [expr {$dhi - 0.15}]
    lassign $cap_box(CB2) kx0 ky0 kx1 ky1
    set ccx [expr {($px0 + $px1) / 2.0}]
    set cb2 [place $cap_cell(CB2) XCB2 [expr {$ccx - ($kx0 + $kx1) / 2.0}] [expr {$dhi + 1.12 - $ky0}]]
    lassign $cb2 k0 k1 k2 k3
    if {$k3 > $H - 0.5} { error "CB2 ($cb2_side um) does not fit over the cascode row" }
    if {$px0 > $k0 + $tm1_inset || $px1 < $k2 - $tm1_inset} { error "RDMP ($rdmp_w um) is narrower than CB2's plate" }
    stack 5 6 [expr {$k0 + $tm1_inset + 0.45}] [expr {$dhi - 1.05}] [expr {$k2 - $tm1_inset - 0.45}] [expr {$dhi - 0.15}]
    R m6 [expr {$k0 + $tm1_inset}] [expr {$dhi - 1.5}] [expr {$k2 - $tm1_inset}] [expr {($k1 + $k3) / 2.0}]
    L B2D m6 $ccx [expr {$dhi - 0.6}]
    R m5 $k0 [expr {$k3 - 1.0}] $k2 $H
    L B2R m5 $ccx [expr {$H - 0.1}]

    # ---- COUT over Q2 beside RDMP, C2 brought up to its top plate on the near side; RSH across LD, ROUT to VSS ----
    set s_x0 [expr {[lindex $rb(rdmp) 2] + 0.5}]
    set s_x1 [expr {$s_x0 + 1.4}]
    lassign $cap_box(COUT) ox0 oy0 ox1 oy1
    set cout [place $cap_cell(COUT) XCOUT [expr {$s_x1 + 1.0 - $ox0}] [expr {$cb_y1 + 2.0 - $oy0}]]
    lassign $cout o0 o1 o2 o3
    set cout_m [expr {($o1 + $o3) / 2.0}]
    set c2_pin [expr {($o0 + $o2) / 2.0}]
    if {$s_x0 < [lindex $at(XQ21) 2] || $o0 + 2.0 > [lindex $at($last_q2) 3]} { error "COUT does not sit over Q2" }
    side output $cout
    R m2 [expr {$s_x0 - 0.07}] $cb_y0 [expr {$s_x1 + 0.07}] [expr {$cout_m + 0.5}]
    stack 2 6 $s_x0 [expr {$cout_m - 0.6}] $s_x1 [expr {$cout_m + 0.6}]
    R m6 [expr {$s_x0 - 0.45}] [expr {$o1 + $tm1_inset}] [expr {$o0 + 2.0}] [expr {$o3 - $tm1_inset}]
    side output [list [expr {$s_x0 - 0.45}] $cb_y0 $o0 [expr {$cout_m + 1.0}]]

    # C2's pin: TopMetal1 from COUT's top plate to the top edge; RFOUT's: Metal5 from its bottom plate
    R m6 [expr {$c2_pin - 1.0}] $cout_m [expr {$c2_pin + 1.0}] $H
    L C2 m6 $c2_pin [expr {$H - 0.1}]
    side output [list [expr {$c2_pin - 1.0}] $cout_m [expr {$c2_pin + 1.0}] $H]
    R m5 $o0 [expr {$o3 - 0.5}] [expr {$o0 + 2.0}] $H
    L RFOUT m5 [expr {$o0 + 1.0}] [expr {$H - 0.1}]
    side output [list $o0 [expr {$o3 - 0.5}] [expr {$o0 + 2.0}] $H]

    # RSH past BS's right riser: its lower end onto the VDDL line (Metal4), its upper end to C2's pin on TopMetal1
    lassign $res_box(rsh) sx0 sy0 sx1 sy1
    set rsh_x [expr {max($o2 + 2.5, $gr + 1.55)}]
    set rb(rsh) [place $res_cell(rsh) XRSH [expr {$rsh_x - ($sx0 + $sx1) / 2.0}] [expr {$cb_y1 + 2.5 - $sy0}]]
    set rp(rsh) [rpads $rb(rsh) 0]
    lassign [lindex $rp(rsh) 0] px0 py0 px1 py1
    R m1 $px0 [expr {$cb_y1 + 0.25}] $px1 $py1
    stack 1 4 [expr {$px0 + 0.07}] [expr {$cb_y1 + 0.32}] [expr {$px1 - 0.07}] [expr {$cb_y1 + 1.0}]
    R m4 $px0 $cb_y0 $px1 [expr {$cb_y1 + 1.0}]
    side vddl [list $px0 $cb_y0 $px1 [expr {$cb_y1 + 1.07}]]
    lassign [lindex $rp(rsh) 1] px0 py0 px1 py1
    R m1 $px0 $py0 $px1 [expr {$py1 + 1.2}]
    stack 1 6 [expr {$px0 + 0.07}] [expr {$py1 + 0.3}] [expr {$px1 - 0.07}] [expr {$py1 + 1.13}]
    R m6 [expr {$c2_pin - 1.0}] [expr {$py1 - 0.15}] [expr {$px1 + 0.38}] [expr {$py1 + 1.58}]
    side output [list [expr {$c2_pin - 1.0}] $py0 [expr {$px1 + 0.38}] [expr {$py1 + 1.58}]]

    # ROUT beside RSH, from the VSS strip up to a Metal5 stub off COUT's bottom plate
    lassign $res_box(rout) ux0 uy0 ux1 uy1
    set rout_x [expr {$rsh_x + 3.0}]
    set rb(rout) [place $res_cell(rout) XROUT [expr {$rout_x - ($ux0 + $ux1) / 2.0}] [expr {$vss_y1 + 0.6 - $uy0}]]
    set rp(rout) [rpads $rb(rout) 0]
    lassign [lindex $rp(rout) 0] px0 py0 px1 py1
    R m1 $px0 [expr {$vss_y1 - 0.2}] $px1 $py1
    lassign [lindex $rp(rout) 1] px0 py0 px1 py1
    R m1 $px0 $py0 $px1 [expr {$py1 + 0.5}]
    stack 1 5 [expr {$px0 + 0.07}] [expr {$py1 + 0.05}] [expr {$px1 - 0.07}] [expr {$py1 + 0.35}]
    set stub [list [expr {$o2 - 0.5}] [expr {min($cout_m - 1.0, $py1 - 0.1)}] [expr {$px1 + 0.12}] [expr {max($cout_m + 1.0, $py1 + 0.5)}]]
    R m5 {*}$stub
    side output $stub

    # ---- The switch and GLO's input: nmos over a VSS tap strip, pmos under a VDD tap strip, one column
    # for each gate line (an inverter's two MOS share one) ----
    set vdd_t1 [expr {$H - $rail_w - 0.4}]
    set vdd_t0 [expr {$vdd_t1 - $tap_w}]
    set pm_y1 [expr {$vdd_t0 - $gap_mos}]
    set y_bs [expr {$nm_y + 0.8}]
    set y_b2 [expr {$nm_y + 2.4}]
    set columns {{MNPD {}} {MNIN {}} {{} MPLD} {MNI1 MPI1} {MNI2 MPI2} {MNSW MPSW} RBS {{} MPF} RB2}
    set cl_x0 [expr {$rout_x + 0.5 + $gap_mos}]
    set cursor $cl_x0
    foreach col $columns {
        if {[llength $col] == 1} {
            set r [string tolower $col]
            lassign $res_box($r) rx0 ry0 rx1 ry1
            set y [expr {$r eq "rbs" ? $y_bs : $y_b2}]
            set rb($r) [place $res_cell($r) X$col [expr {$cursor - $rx0}] [expr {$y - 0.19 - $ry0}]]
            set rp($r) [rpads $rb($r) 0]
            set cursor [expr {$cursor + $rx1 - $rx0 + $gap_mos}]
            continue
        }
        set left 0.0
        set right 0.0
        foreach dev $col {
            if {$dev eq ""} continue
            lassign $mos($dev,g) g0 g1 g2 g3
            lassign $mos($dev,diff) d0 d1 d2 d3
            set gx [expr {($g0 + $g2) / 2.0}]
            set left [expr {max($left, $gx - $d0)}]
            set right [expr {max($right, $d2 - $gx)}]
        }
        set col_x [expr {$cursor + $left}]
        foreach dev $col {
            if {$dev eq ""} continue
            lassign $mos($dev,g) g0 g1 g2 g3
            lassign $mos($dev,diff) d0 d1 d2 d3
            set ox [expr {$col_x - ($g0 + $g2) / 2.0}]
            set oy [expr {$mos_type($dev) eq "nmos" ? $nm_y - $d1 : $pm_y1 - $d3}]
            place $mos_cell($dev) X$dev $ox $oy
            set mos_at($dev) [list $ox $oy]
        }
        set cursor [expr {$col_x + $right + $gap_mos}]
    }
    set cl_x1 [expr {$cursor - $gap_mos}]
    if {$cl_x1 > $casc_x1 - 1.0} { error "the switch's MOS reach past the cascode row's end ($cl_x1 against $casc_x1)" }
    set nm_top [expr {$nm_y + $nm_h}]
    foreach k {0 1 2 3} { set ch$k [expr {$nm_top + 0.8 + 0.8 * $k}] }
    if {$ch3 + 1.0 > $pm_y1 - $pm_h} { error "no room between the MOS rows for their wiring" }

    # taps: the VSS strip from ROUT to the row's end, fed from CFIL's bottom plates on Metal5; the VDD strip
    # in one NWell with the pmos, taken up into the rail
    set vss_x0 [expr {$rout_x - 0.8}]
    set vss_x1 [expr {$casc_x1 - 0.5}]
    R hvpsubdiff $vss_x0 $vss_y0 $vss_x1 $vss_y1
    R hvpsubdiffcont [expr {$vss_x0 + 0.2}] [expr {$vss_y0 + 0.1}] [expr {$vss_x1 - 0.2}] [expr {$vss_y1 - 0.1}]
    R m1 $vss_x0 $vss_y0 $vss_x1 $vss_y1
    stack 1 5 [expr {$vss_x1 - 2.0}] [expr {$vss_y0 + 0.15}] [expr {$vss_x1 - 0.4}] [expr {$vss_y1 - 0.15}]
    set pm_lo [expr {$pm_y1 - $pm_d}]
    R nwell [expr {$cl_x0 - 1.5}] [expr {$pm_lo - 1.0}] [expr {$cl_x1 + 1.5}] [expr {$vdd_t1 + 0.8}]
    R hvnsubdiff [expr {$cl_x0 - 0.5}] $vdd_t0 [expr {$cl_x1 + 0.5}] $vdd_t1
    R hvnsubdiffcont [expr {$cl_x0 - 0.3}] [expr {$vdd_t0 + 0.1}] [expr {$cl_x1 + 0.3}] [expr {$vdd_t1 - 0.1}]
    R m1 [expr {$cl_x0 - 0.5}] $vdd_t0 [expr {$cl_x1 + 0.5}] [expr {$H - 0.3}]
    stack 1 3 [expr {$cl_x0 - 0.3}] [expr {$H - $rail_w + 0.3}] [expr {$cl_x1 + 0.3}] [expr {$H - 0.4}]

    # sources: nmos down to the VSS strip, pmos (every odd strip of a multi-finger one) up to the VDD strip
    foreach {name type w l nf} $mos_list {
        set strips [mosgeo $name sd]
        if {$type eq "nmos"} {
            lassign [lindex $strips 0] x0 y0 x1 y1
            R m1 $x0 [expr {$vss_y1 - 0.2}] $x1 [expr {$y0 + 0.05}]
            continue
        }
        for {set i [expr {$nf > 1 ? 1 : 0}]} {$i < [llength $strips]} {incr i 2} {
            lassign [lindex $strips $i] x0 y0 x1 y1
            R m1 $x0 [expr {$y1 - 0.05}] $x1 [expr {$vdd_t0 + 0.2}]
        }
    }

    # GLO: MNPD's drain (the pull-down) to MNIN's gate, and up to the pin at the top edge on Metal4
    lassign [drain MNPD] xa ya
    lassign [gate MNIN] xg yg
    wire m3 0.29 $xa $ya $xa $ch0
    wire m3 0.29 $xa $ch0 [expr {$xg - 0.6}] $ch0
    wire m2 0.29 $xg $yg $xg $ch0
    wire m2 0.29 $xg $ch0 [expr {$xg - 0.6}] $ch0
    R via2 [expr {$xg - 0.7}] [expr {$ch0 - 0.1}] [expr {$xg - 0.5}] [expr {$ch0 + 0.1}]
    dot 3 4 $xa $ch0
    R m4 [expr {$xa - 0.15}] $ch0 [expr {$xa + 0.15}] $H
    L GLO m4 $xa [expr {$H - 0.1}]
    side glo [list [expr {$xa - 0.5}] [expr {$ya - 0.5}] [expr {$xg + 0.5}] $H]

    # N1, N2 and N: each stage's drains to the next stage's gate line, on Metal3 along the channel
    foreach {nd pd ng pg y net} [list MNIN MPLD MNI1 MPI1 $ch1 N1 MNI1 MPI1 MNI2 MPI2 $ch2 N2 MNI2 MPI2 MNSW MPSW $ch3 N] {
        lassign [drain $nd] xa ya
        lassign [drain $pd] xb yb
        lassign [gate $ng] xg yg
        lassign [gate $pg $xg] xh yh
        wire m2 0.29 $xg $yg $xg $yh
        wire m2 0.29 $xg $y [expr {$xg - 0.6}] $y
        wire m3 0.29 $xa $ya $xa $y
        wire m3 0.29 $xb $yb $xb $y
        wire m3 0.29 $xa $y [expr {$xg - 0.6}] $y
        R via2 [expr {$xg - 0.7}] [expr {$y - 0.1}] [expr {$xg - 0.5}] [expr {$y + 0.1}]
        L $net m3 [expr {($xa + $xg) / 2.0}] $y
    }

    # gates held: MNPD's at VDD, MPLD's and MPF's at VSS
    lassign [gate MNPD] x y
    wire m2 0.29 $x $y $x [expr {($vdd_t0 + $vdd_t1) / 2.0}]
    dot 1 2 $x [expr {($vdd_t0 + $vdd_t1) / 2.0}]
    foreach name {MPLD MPF} {
        lassign [gate $name] x y
        wire m2 0.29 $x $y $x [expr {($vss_y0 + $vss_y1) / 2.0}]
        dot 1 2 $x [expr {($vss_y0 + $vss_y1) / 2.0}]
    }

    # B2F and BSF: each pmos's drains on a Metal2 bar across its middle, over to the top of its resistor
    foreach {name r net} {MPSW rbs BSF MPF rb2 B2F} {
        set strips [mosgeo $name sd]
        set ys [expr {([lindex $strips 0 1] + [lindex $strips 0 3]) / 2.0}]
        for {set i 0} {$i < [llength $strips]} {incr i 2} {
            lassign [lindex $strips $i] x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            R via1 [expr {$x - 0.1}] [expr {$ys - 0.1}] [expr {$x + 0.1}] [expr {$ys + 0.1}]
        }
        lassign [lindex $rp($r) 1] tx0 ty0 tx1 ty1
        set tx [expr {($tx0 + $tx1) / 2.0}]
        set ty [expr {($ty0 + $ty1) / 2.0}]
        set x_first [expr {([lindex $strips 0 0] + [lindex $strips 0 2]) / 2.0}]
        R m2 [expr {$x_first - 0.145}] [expr {$ys - 0.15}] [expr {$tx + 0.15}] [expr {$ys + 0.15}]
        R m2 [expr {$tx - 0.15}] [expr {$ty - 0.145}] [expr {$tx + 0.15}] [expr {$ys + 0.15}]
        R m1 $tx0 $ty0 $tx1 $ty1
        R via1 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
        L $net m2 $tx $ys
    }

    # BS: MNSW's drain, RBS's lower end and BS's riser from track A, on Metal3
    lassign [drain MNSW] xa ya
    wire m3 0.29 $xa $ya $xa $y_bs
    R m3 [expr {$xa - 0.145}] [expr {$y_bs - 0.145}] [expr {$bs_rx + 0.645}] [expr {$y_bs + 0.145}]
    lassign [lindex $rp(rbs) 0] x0 y0 x1 y1
    dot 1 3 [expr {($x0 + $x1) / 2.0}] $y_bs
    dot 1 3 [expr {$bs_rx + 0.5}] $y_bs
    R m1 $bs_rx $bs_y0 [expr {$bs_rx + 1.0}] [expr {$y_bs + 0.3}]
    # B2: its riser from track B over to RB2's lower end on Metal1
    lassign [lindex $rp(rb2) 0] x0 y0 x1 y1
    R m1 $b2_rx $b2_y0 [expr {$b2_rx + 1.0}] [expr {$y_b2 + 0.145}]
    R m1 [expr {($x0 + $x1) / 2.0}] [expr {$y_b2 - 0.3}] [expr {$b2_rx + 1.0}] [expr {$y_b2 + 0.145}]

    # ---- CFIL's array right of the channel, two rows of abutted units ----
    set ax0 [expr {$b2_rx + 2.5}]
    set W_arr [expr {$ax0 + $cols * $pitch}]
    if {$ay0 + 2 * $pitch > $H - $rail_w - 0.5} { error "CFIL's two rows of $cfil_side um do not fit under the VDD rail" }
    for {set i 0} {$i < $cfil_count} {incr i} {
        set ux [expr {$ax0 + ($i % $cols) * $pitch - $fc0}]
        set uy [expr {$ay0 + ($i / $cols) * $pitch - $fc1}]
        place $cap_cell(CFIL) XCFIL[expr {$i + 1}] $ux $uy
    }
    set plate_y0 [expr {$ay0 + $tm1_inset}]
    set plate_y1 [expr {$ay0 + 2 * $pitch - $tm1_inset}]
    set row_top [expr {$ay0 + $pitch - $tm1_inset}]
    side vddl [list $ax0 0 $W_arr [expr {$ay0 + 2 * $pitch}]]

    # top plates: one TopMetal1 sheet over both rows; with an odd count the bottom row's last unit joins along its row
    R m6 [expr {$ax0 + $tm1_inset}] $plate_y0 [expr {$ax0 + $cols_top * $pitch - $tm1_inset}] $plate_y1
    R m6 [expr {$ax0 + $tm1_inset}] $plate_y0 [expr {$W_arr - $tm1_inset}] $row_top

    # bottom plates: Metal5 abutted, taken down to the VSS rail along the array; the VSS strip's feed
    R m5 $ax0 0 $W_arr [expr {$ay0 + 0.3}]
    stack 3 5 [expr {$ax0 + 0.3}] 0.3 [expr {$W_arr - 0.3}] [expr {$rail_w - 0.3}]
    R m5 [expr {$vss_x1 - 2.2}] [expr {$vss_y0 - 0.1}] [expr {$ax0 + 0.5}] [expr {$vss_y1 + 0.1}]

    # CFIL's return: a Metal3 plate under the cascode row's right end from the array's via tab to beside
    # E1's strap, 2 um under the X band
    set ret_x0 [expr {$row_x1 + 2.0}]
    set ret_y1 [expr {$x_y0 - 2.0}]
    R m3 $ret_x0 0 $ax0 $ret_y1
    R m5 [expr {$ax0 - 3.0}] 0 [expr {$ax0 + 0.3}] $ret_y1
    stack 3 5 [expr {$ax0 - 2.8}] 0.3 [expr {$ax0 - 0.4}] [expr {$ret_y1 - 0.3}]

    # VDDL: the QS bars' TopMetal1 joined to CFIL's plate, and the pin column beside the array
    R m6 $vb_x0 [expr {$cb_y0 - 0.2}] [expr {$ax0 + $tm1_inset + 1.0}] $plate_y1
    R m6 $vb_x0 $plate_y1 [expr {$vb_x0 + 6.0}] $H
    L VDDL m6 [expr {$vb_x0 + 3.0}] [expr {$H - 0.1}]
    side vddl [list $vb_x0 [expr {$cb_y0 - 0.2}] [expr {$ax0 + $tm1_inset + 1.0}] $H]

    # ---- RFIL at the right edge, turned so that its current runs from CFIL's plate at the left to VDD ----
    lassign $res_box(rfil) fx0 fy0 fx1 fy1
    set fil_len [expr {$fy1 - $fy0}]
    set fil_x0 [expr {$W_arr + 2.3}]
    set rb(rfil) [place $res_cell(rfil) XRFIL [expr {$fil_x0 + $fil_len / 2.0}] [expr {$ay0 + $pitch}] 90]
    set rp(rfil) [rpads $rb(rfil) 1]
    side vddl $rb(rfil)
    lassign [lindex $rp(rfil) 0] px0 py0 px1 py1
    R m1 [expr {$px0 - 1.6}] $py0 $px1 $py1
    stack 1 6 [expr {$px0 - 1.5}] [expr {$py0 + 0.1}] [expr {$px0 - 0.2}] [expr {$py1 - 0.1}]
    R m6 [expr {$W_arr - $tm1_inset - 1.0}] $plate_y0 [expr {$px0 + 0.25}] $plate_y1
    lassign [lindex $rp(rfil) 1] px0 py0 px1 py1
    R m1 $px0 $py0 [expr {$px1 + 1.6}] $py1
    stack 1 4 [expr {$px1 + 0.2}] [expr {$py0 + 0.1}] [expr {$px1 + 1.5}] [expr {$py1 - 0.1}]
    R m3 [expr {$px1 + 0.13}] [expr {$py0 + 0.03}] [expr {$px1 + 1.57}] $H
    R via3 [expr {$px1 + 0.23}] [expr {$py0 + 0.13}] [expr {$px1 + 1.47}] [expr {$H - 0.1}]
    R m4 [expr {$px1 + 0.13}] [expr {$py0 + 0.03}] [expr {$px1 + 1.57}] $H
    L VDD m3 [expr {$px1 + 0.85}] [expr {$H - 0.1}]
    set W [expr {$px1 + 2.6}]

    # ---- Diodes at the top left, over CIN's left edge ----
    place diodevdd_4kv XJVT $x_o $y_d h
    place diodevss_4kv XJVB $x_b $y_d
    # RFIN: the two PAD combs joined in the gap and taken up to the top edge
    R m2 [expr {$x_o + 1.5}] [expr {$y_d + 7.8}] [expr {$x_b - 1.5}] [expr {$y_d + 29.1}]
    R m2 [expr {$x_o + 1.0}] [expr {$y_d + 7.8}] [expr {$x_b - 1.0}] $H
    L RFIN m2 [expr {($x_o + $x_b) / 2.0}] [expr {$H - 0.1}]
    side input [list [expr {$x_o - 10.3}] $y_d [expr {$x_b + 10.3}] $H]
    # VDD: the top rail, JVT's VDD comb and JVB's outer ring
    R m3 0 [expr {$H - $rail_w}] $W $H
    L VDD m3 [expr {$x_b + 20.0}] [expr {$H - 0.1}]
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
    # substrate ties under the bottom rail
    set tx0 [expr {$rail_w + 1.0}]
    set tx1 [expr {$W - $rail_w - 1.0}]
    R psd $tx0 0.45 $tx1 1.55
    R psc [expr {$tx0 + 0.1}] 0.6 [expr {$tx1 - 0.1}] 1.4
    R via1 [expr {$tx0 + 0.2}] 0.7 [expr {$tx1 - 0.2}] 1.3
    R m2 [expr {$tx0 + 0.1}] 0.6 [expr {$tx1 - 0.1}] 1.4
    R via2 [expr {$tx0 + 0.2}] 0.7 [expr {$tx1 - 0.2}] 1.3

    # ---- Checks and output ----
    set worst [apart $input_boxes $output_boxes]
    if {$worst < $sep_io} { error "input-side and output-side metal are $worst um apart, under $sep_io" }
    set worst_vddl [apart $input_boxes $vddl_boxes]
    if {$worst_vddl < $sep_io} { error "input-side and VDDL metal are $worst_vddl um apart, under $sep_io" }
    set worst_glo [apart [concat $input_boxes $e1_boxes] $glo_boxes]
    if {$worst_glo < $sep_glo} { error "GLO's metal is $worst_glo um from the input side, under $sep_glo" }
    if {$W * $H > 40000.0} { error "the cell is [format %.0f [expr {$W * $H}]] um2, over 40000" }
    puts "lna_core: input to output metal at least [format %.2f $worst] um apart, to VDDL metal [format %.2f $worst_vddl] um, to GLO metal [format %.2f $worst_glo] um"
    puts "lna_core: cell [format %.2f $W] x [format %.2f $H] um, [format %.0f [expr {$W * $H}]] um2"
    puts "lna_core: cascode row [format %.2f [expr {$casc_x1 - $casc_x0}]] um, X band [format %.2f [expr {$x_x1 - $x_x0}]] um; Q1's centre under Q2's at [format %.2f $x_c] um"
    puts "lna_core: E1 strap TopMetal1 [format %.2f [expr {$strap_x1 - $strap_x0}]] um wide, [format %.2f $y_q1] um from the emitters' line to the edge"
    puts "lna_core: B2R strap Metal5 [format %.2f [expr {$k2 - $k0}]] um wide, [format %.2f [expr {$H - $k3}]] um from CB2's plate to the edge, plate [format %.2f [expr {$k3 - $k1}]] um"
    puts "lna_core: BSR strap Metal5 [format %.2f [expr {$j2 - $j0}]] um wide, [format %.2f [expr {$H - $j3}]] um from CBS's plate to the edge, plate [format %.2f [expr {$j3 - $j1}]] um"
    puts "lna_core: CFIL $cfil_count units of $cfil_side um in $cols columns, RFIL $rfil_w x $rfil_l um"
    puts "lna_core: VDDL strap TopMetal1 6.00 um wide, [format %.2f [expr {$H - $plate_y1}]] um from CFIL's plate to the edge,\
 joined to the plate over [format %.2f [expr {$plate_y1 - $cb_y0 + 0.2}]] um"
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
