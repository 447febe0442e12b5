set out build/layout
file mkdir $out

# PITCHES
# The ladder is 27 unit strips in x, with rows of switches beyond each strip end. Every
# distance "u" below is measured outward from the strip ends, and side t or b maps it to y.
set pitch 3.4          ;# 2 um strip and 1.4 um gap: keeps SalBlock and EXTBlock apart, 1 um between pads
set pad_half 1.2       ;# half width of each strip-end pad and its Metal2 stub
set pad_u 4.2          ;# Metal1 pad with its Via1 field ends here
set ring_u 4.8         ;# P+ guard ring, 1 um wide
set track_u 6.6        ;# first Metal3 track of the node channel
set track_w 1.6
set track_pitch 2.2
set comb_u 26.4        ;# leg link comb, Metal2 and Metal3
set comb_h 3.0
set column_w 0.72      ;# Metal2 over each source/drain column: two Via2 across, 0.26 um apart
set strip_w 1.0        ;# Metal3 strip that takes a reference switch's leg side over the ground switch
set vss_h 6.0          ;# Metal2 VSS comb over the substrate tie row
set vref_h 8.0         ;# VREF strap, Metal2 to Metal5
set spine_w 12.0       ;# TopMetal1 and TopMetal2 spines that join the two ends
set gap 0.8            ;# between the rows of one side

# SG13G2 process specification rev 1.2 (libs.doc/doc/SG13G2_os_process_spec.pdf): targets of
# section 2.13 (RSMET1 to RSTM2, ohm per square) and section 2.14 (RVIA1 to RTV2, ohm per cut)
array set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011}
array set cut_ohm {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}
# cut size, space, border and the array space of Magic's cifoutput (squares-grid), in um
array set cut {via1 {0.19 0.22 0.005 0.29} via2 {0.19 0.22 0.005 0.29} via3 {0.19 0.22 0.005 0.29}
    via4 {0.19 0.22 0.005 0.29} via5 {0.42 0.42 0.1 0.42} via6 {0.9 1.06 0.5 1.06}}
set unit_ohm 26000.0

# PLACEMENT
# Strip i from the left: element, node at its top (t) end, node at its bottom (b) end. Each leg's
# two units sit at 13-d and 13+d, so every 2R shares the array's centroid; the series units fill
# the middle with RSER7 at the centre and the others alternating outward.
set strips {
    {RDUM0 VSS VSS} {RLEGB1 N1 M1} {RLEGA5 L5 M5} {RLEGB3 N3 M3} {RLEGA4 M4 L4}
    {RTERMA MT LT} {RLEGA0 M0 L0} {RLEGA2 M2 L2} {RLEGB6 M6 N6} {RLEGA7 L7 M7}
    {RSER2 N1 N2} {RSER4 N3 N4} {RSER6 N5 N6} {RSER7 OUT N6} {RSER5 N5 N4}
    {RSER3 N3 N2} {RSER1 N1 N0} {RLEGB7 OUT M7} {RLEGA6 M6 L6} {RLEGB2 M2 N2}
    {RLEGB0 M0 N0} {RTERMB MT N0} {RLEGB4 M4 N4} {RLEGA3 L3 M3} {RLEGB5 N5 M5}
    {RLEGA1 L1 M1} {RDUM1 VSS VSS}}
# Channel tracks from the strips outward; most of these nodes span the centre
set track_nodes(t) {OUT N5 N3 N1 M6 M2 M0 MT M4}
set track_nodes(b) {N6 N4 N2 N0 M7 M3 M5 M1}
# Switches: leg, side, fingers of each switch, left edge. Each spans its leg's first strip in x.
set switches {
    {5 t 32 -3.0} {7 t 128 13.98} {3 t 8 78.0} {1 t 2 85.36}
    {4 b 16 7.66} {T b 1 17.36} {0 b 1 20.76} {2 b 4 23.67} {6 b 64 31.8}}

# DRAWING HELPERS
set shapes {}
proc snap {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc ypos {side u} {
    global top_y
    if {$side eq "t"} {return [expr {$top_y + $u}]}
    return [expr {-$u}]
}
proc area {side x0 u0 x1 u1} {
    set y0 [ypos $side $u0]
    set y1 [ypos $side $u1]
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    return [list [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}
proc paint_box {layer box} {
    global shapes
    lassign $box x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    if {[string match m* $layer]} {lappend shapes [list $layer {*}$box]}
}
proc draw {layer side x0 u0 x1 u1} {paint_box $layer [area $side $x0 $u0 $x1 $u1]}

# Cuts that Magic's squares-grid puts in one via area, from its size in um
proc cut_count {via w h} {
    global cut
    lassign $cut($via) size space border big
    if {$via in {via1 via2 via3 via4} && $w >= 1.42 && $h >= 1.42} {set space $big}
    set nx [expr {int(($w - 2 * $border + $space) / ($size + $space))}]
    set ny [expr {int(($h - 2 * $border + $space) / ($size + $space))}]
    return [expr {max($nx, 0) * max($ny, 0)}]
}

# Metal on every layer from low to high over a box, with a full via field between each pair.
# Returns the resistance of the via fields in series.
proc stack {low high box} {
    global cut_ohm
    set layers {m1 m2 m3 m4 m5 m6 m7}
    set first [lsearch $layers $low]
    set last [lsearch $layers $high]
    foreach layer [lrange $layers $first $last] {paint_box $layer $box}
    lassign $box x0 y0 x1 y1
    set ohm 0.0
    for {set level [expr {$first + 1}]} {$level <= $last} {incr level} {
        set via via$level
        # TopMetal1 must cover a TopVia1 by 0.42 um, the border only gives 0.1
        set inset [expr {$via eq "via5" ? 0.35 : 0.05}]
        set inner [list [snap [expr {$x0 + $inset}]] [snap [expr {$y0 + $inset}]] \
            [snap [expr {$x1 - $inset}]] [snap [expr {$y1 - $inset}]]]
        paint_box $via $inner
        lassign $inner a b c d
        set n [cut_count $via [expr {$c - $a}] [expr {$d - $b}]]
        set ohm [expr {$ohm + $cut_ohm($via) / $n}]
    }
    return $ohm
}
proc pin {name layer box {port 0}} {
    lassign $box x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $name c $layer
    if {$port} {port make}
}

# CELLS
set unit_cell [magic::gencell_makecell sg13g2::rppd w 2 l 200 bar 0 guard 0 vias 0 doports 0]
proc switch_cell {w fingers} {
    global switch_cells
    if {![info exists switch_cells($w,$fingers)]} {
        set m [expr {$fingers > 1 ? 2 : 1}]
        set switch_cells($w,$fingers) [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l 0.6 \
            nf [expr {$fingers / $m}] m $m poverlap 1 topc 1 botc 1 conn_gates 1 viagate 0 \
            guard 0 doports 0]
    }
    return $switch_cells($w,$fingers)
}
proc cell_box {cell {layers ""}} {
    load $cell
    select top cell
    set whole [box values]
    if {$layers eq ""} {return $whole}
    lassign $whole x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area $layers
    return [select bbox]
}

load $unit_cell
select top cell
lassign [box values] ux0 uy0 ux1 uy1
set top_y [expr {$uy1 - $uy0}]
cellname create r2r_core_draft
load r2r_core_draft

# RESISTOR ARRAY
# Strip ends: the Metal1 over the head contacts grows into a pad with a Via1 field and a Metal2
# stub, which rises to the node's track, or straight into its leg's comb for a link end.
set strip_count [llength $strips]
for {set i 0} {$i < $strip_count} {incr i} {
    lassign [lindex $strips $i] element end_node(t,$i) end_node(b,$i)
    box values [expr {$i * $pitch}]um 0um [expr {$i * $pitch}]um 0um
    getcell $unit_cell
    set centre($i) [expr {$i * $pitch + 1.0}]
    foreach side {t b} {
        set x0 [expr {$centre($i) - $pad_half}]
        set x1 [expr {$centre($i) + $pad_half}]
        if {$end_node($side,$i) eq "VSS"} {
            draw m1 $side $x0 -0.23 $x1 [expr {$ring_u + 0.6}]
            continue
        }
        draw m1 $side $x0 -0.23 $x1 $pad_u
        set pad_ohm($side,$i) [stack m1 m2 [area $side $x0 0.3 $x1 [expr {$pad_u - 0.1}]]]
        lappend ends($end_node($side,$i)) [list $side $i]
    }
}
set array_x1 [expr {($strip_count - 1) * $pitch + 2.0}]

# CHANNEL
foreach side {t b} {
    set index 0
    foreach node $track_nodes($side) {
        set u0 [expr {$track_u + $index * $track_pitch}]
        set u1 [expr {$u0 + $track_w}]
        set xs {}
        foreach end $ends($node) {lappend xs $centre([lindex $end 1])}
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $pad_half}]
        draw m3 $side $x0 $u0 $x1 $u1
        set track_box($node) [area $side $x0 $u0 $x1 $u1]
        set track_mid($node) [expr {$u0 + $track_w / 2.0}]
        foreach end $ends($node) {
            set x $centre([lindex $end 1])
            draw m2 $side [expr {$x - $pad_half}] 0.25 [expr {$x + $pad_half}] $u1
            set stub_via_ohm([lindex $end 1]) [stack m2 m3 [area $side [expr {$x - $pad_half}] $u0 [expr {$x + $pad_half}] $u1]]
        }
        incr index
    }
}

# SWITCH ROWS
# Each side holds, outward: leg combs, ground switches, the VSS comb over its tie row, reference
# switches and the VREF strap. Switches are folded in two rows of fingers with shared gate
# contacts between them. Source/drain columns alternate: even ones are the leg side, odd ones
# reach VSS (ground switch) or VREF (reference switch) on Metal2 over the gate contacts.
lassign [cell_box [switch_cell 2.8 2]] x0 y0 x1 y1
set ref_cell_h [expr {$y1 - $y0}]
lassign [cell_box [switch_cell 1.2 2]] x0 y0 x1 y1
set gnd_cell_h [expr {$y1 - $y0}]
set gnd_u [expr {$comb_u + $comb_h + 0.6}]
set vss_u [expr {$gnd_u + $gnd_cell_h + $gap}]
set ref_u [expr {$vss_u + $vss_h + $gap}]
set vref_u [expr {$ref_u + $ref_cell_h + $gap}]
load r2r_core_draft

set diffusions {}
foreach switch $switches {
    lassign $switch leg side fingers left
    foreach kind {gnd ref} w {1.2 2.8} base_u [list $gnd_u $ref_u] {
        if {$kind eq "ref" && $leg eq "T"} continue
        set cell [switch_cell $w $fingers]
        lassign [cell_box $cell] cx0 cy0 cx1 cy1
        lassign [cell_box $cell hvndiff,hvndc,hvnfet] dx0 dy0 dx1 dy1
        lassign [cell_box $cell m1] mx0 my0 mx1 my1
        load r2r_core_draft
        set width [expr {$cx1 - $cx0}]
        set height [expr {$cy1 - $cy0}]
        set rows [expr {$fingers > 1 ? 2 : 1}]
        set per_row [expr {$fingers / $rows}]
        set edge [expr {$dy0 - $cy0}]          ;# cell edge to diffusion
        lassign [area $side $left $base_u [expr {$left + $width}] [expr {$base_u + $height}]] bx0 by0
        box values ${bx0}um ${by0}um ${bx0}um ${by0}um
        getcell $cell
        set span($leg,$kind) [list $left [expr {$left + $width}]]
        set side_of($leg) $side
        set pitch_of($leg,$kind) [expr {$height - 2 * $edge - $w}]
        set edge_of($leg,$kind) $edge
        set outer_of($leg,$kind) [expr {$base_u + $height - $edge}]
        for {set row 0} {$row < $rows} {incr row} {
            set u [expr {$base_u + $edge + $row * ($height - 2 * $edge - $w)}]
            lappend diffusions [area $side $left $u [expr {$left + $width}] [expr {$u + $w}]]
        }
        lappend device_m1 [area $side [expr {$left + $mx0 - $cx0}] [expr {$base_u + $my0 - $cy0}] \
            [expr {$left + $mx1 - $cx0}] [expr {$base_u + $my1 - $cy0}]]

        # gate label on the contacts between the rows, or on the outer contact of a single finger
        set mid [expr {$left + $width / 2.0}]
        if {$rows == 2} {
            set gate_u [expr {$base_u + $height / 2.0}]
        } else {
            set gate_u [expr {$base_u + $my1 - $cy0 - 0.08}]
        }
        set gate_box($leg,$kind) [area $side [expr {$mid - 0.2}] [expr {$gate_u - 0.08}] \
            [expr {$mid + 0.2}] [expr {$gate_u + 0.08}]]

        # source/drain columns; a switch of one or two columns a side takes its leg side over
        # the ground switch on one Metal3 plate as wide as itself, and its far side out on
        # Metal2 as wide
        set plate [expr {$per_row <= 2}]
        set plate_w [expr {$plate ? $width + 0.7 : $strip_w}]
        set n_leg 0
        set n_far 0
        set via_cuts 0
        for {set j 0} {$j <= $per_row} {incr j} {
            set x [expr {$left + 0.15 + 0.98 * $j}]
            set x0 [expr {$x - $column_w / 2.0}]
            set x1 [expr {$x + $column_w / 2.0}]
            set inner [expr {$base_u + 0.25}]
            set outer [expr {$base_u + $height - 0.25}]
            if {$j % 2 == 0} {
                incr n_leg
                if {$kind eq "gnd"} {
                    draw m2 $side $x0 [expr {$comb_u + 1.0}] $x1 $outer
                } else {
                    draw m2 $side $x0 $inner $x1 $outer
                    set strip_x [expr {$plate ? $mid : $x}]
                    draw m3 $side [expr {$strip_x - $plate_w / 2.0}] [expr {$comb_u + 0.5}] \
                        [expr {$strip_x + $plate_w / 2.0}] $outer
                    for {set row 0} {$row < $rows} {incr row} {
                        set u [expr {$base_u + $edge + $row * ($height - 2 * $edge - $w)}]
                        set via [area $side [expr {$x0 + 0.05}] [expr {$u + 0.05}] \
                            [expr {$x1 - 0.05}] [expr {$u + $w - 0.05}]]
                        paint_box via2 $via
                        lassign $via a b c d
                        incr via_cuts [cut_count via2 [expr {$c - $a}] [expr {$d - $b}]]
                    }
                }
            } else {
                incr n_far
                set far [expr {$kind eq "gnd" ? $vss_u + 1.0 : $vref_u + 1.0}]
                draw m2 $side $x0 $inner $x1 $far
            }
        }
        if {$plate} {
            draw m2 $side [expr {$mid - $plate_w / 2.0}] [expr {$base_u + $height + 0.05}] \
                [expr {$mid + $plate_w / 2.0}] $far
        }
        set plate_of($leg,$kind) [expr {$plate ? $plate_w : 0}]
        set top_of($leg,$kind) [expr {$base_u + $height + 0.05}]
        set columns($leg,$kind) [list $n_leg $n_far]
        set strip_width($leg) [expr {$plate ? $plate_w : $n_leg * $strip_w}]
        set ref_cuts($leg) $via_cuts
    }
}

# LEG COMBS
# A comb joins the leg-side columns of both switches and takes the link down to the first strip.
foreach switch $switches {
    lassign $switch leg side
    set node [expr {$leg eq "T" ? "LT" : "L$leg"}]
    set end [lindex $ends($node) 0]
    set x [set centre([lindex $end 1])]
    lassign $span($leg,gnd) x0 x1
    set x0 [expr {min($x0, $x - $pad_half)}]
    set x1 [expr {max($x1, $x + $pad_half)}]
    set comb_span($leg) [list $x0 $x1]
    set comb_via_ohm($leg) [stack m2 m3 [area $side $x0 $comb_u $x1 [expr {$comb_u + $comb_h}]]]
    draw m2 $side [expr {$x - $pad_half}] 0.25 [expr {$x + $pad_half}] [expr {$comb_u + 1.0}]
    set link_x($leg) $x
    set link_strip($leg) [lindex $end 1]
}

# GUARD RING AND TIES
set ring_x0 -2.0
set ring_x1 [expr {$array_x1 + 2.0}]
set ties {}
proc ring_piece {box} {
    global ties
    lassign $box x0 y0 x1 y1
    paint_box psd $box
    paint_box psc [list [snap [expr {$x0 + 0.25}]] [snap [expr {$y0 + 0.25}]] \
        [snap [expr {$x1 - 0.25}]] [snap [expr {$y1 - 0.25}]]]
    paint_box m1 [list [snap [expr {$x0 + 0.15}]] [snap [expr {$y0 + 0.15}]] \
        [snap [expr {$x1 - 0.15}]] [snap [expr {$y1 - 0.15}]]]
    lappend ties $box
}
ring_piece [area b $ring_x0 $ring_u $ring_x1 [expr {$ring_u + 1.0}]]
ring_piece [area t $ring_x0 $ring_u $ring_x1 [expr {$ring_u + 1.0}]]
ring_piece [list $ring_x0 [ypos b [expr {$ring_u + 1.0}]] [expr {$ring_x0 + 1.0}] [ypos t [expr {$ring_u + 1.0}]]]
ring_piece [list [expr {$ring_x1 - 1.0}] [ypos b [expr {$ring_u + 1.0}]] $ring_x1 [ypos t [expr {$ring_u + 1.0}]]]

# Substrate ties under each VSS comb, so every switch finger lies a few um from one
foreach side {t b} {
    set x0 1e9
    set x1 -1e9
    foreach switch $switches {
        lassign $switch leg s
        if {$s ne $side} continue
        lassign $span($leg,gnd) a b
        set x0 [expr {min($x0, $a)}]
        set x1 [expr {max($x1, $b)}]
    }
    set row_x($side) [list $x0 $x1]
    set tie [area $side [expr {$x0 - 0.3}] [expr {$vss_u + $gap}] [expr {$x1 + 0.3}] [expr {$vss_u + $vss_h - $gap}]]
    lassign $tie a b c d
    paint_box hvpsd $tie
    paint_box hvpsc [list [snap [expr {$a + 0.3}]] [snap [expr {$b + 0.3}]] [snap [expr {$c - 0.3}]] [snap [expr {$d - 0.3}]]]
    stack m1 m2 [list [snap [expr {$a + 0.2}]] [snap [expr {$b + 0.2}]] [snap [expr {$c - 0.2}]] [snap [expr {$d - 0.2}]]]
    lappend ties $tie
}

# STRAPS AND SPINES
# VREF comes in on a spine left of the rows, VSS on one to the right; each spine climbs to both
# ends of the array on TopMetal1 and TopMetal2.
set spine_l [expr {-3.0 - 3.0 - $spine_w}]
set spine_r [expr {$ring_x1 + 3.0}]
set r_strap [expr {1.0 / (4 * $vref_h / $sheet(m2))}]
set r_comb [expr {$sheet(m2) / $vss_h}]
set r_spine [expr {1.0 / ($spine_w / $sheet(m6) + $spine_w / $sheet(m7))}]
foreach side {t b} {
    lassign $row_x($side) x0 x1
    set strap [area $side $spine_l $vref_u [expr {$x1 + 0.5}] [expr {$vref_u + $vref_h}]]
    stack m2 m5 $strap
    set joint(vref,$side) [stack m5 m6 [area $side $spine_l $vref_u [expr {$spine_l + $spine_w}] [expr {$vref_u + $vref_h}]]]
    draw m2 $side [expr {$x0 - 0.5}] $vss_u [expr {$spine_r + $spine_w}] [expr {$vss_u + $vss_h}]
    set joint(vss,$side) [stack m2 m6 [area $side $spine_r $vss_u [expr {$spine_r + $spine_w}] [expr {$vss_u + $vss_h}]]]
    set strap_y(vref,$side) [ypos $side [expr {$vref_u + $vref_h / 2.0}]]
    set strap_y(vss,$side) [ypos $side [expr {$vss_u + $vss_h / 2.0}]]
}
foreach net {vref vss} x [list $spine_l $spine_r] {
    set y0 [ypos b [expr {$net eq "vref" ? $vref_u + $vref_h : $vss_u + $vss_h}]]
    set y1 [ypos t [expr {$net eq "vref" ? $vref_u + $vref_h : $vss_u + $vss_h}]]
    set spine [list [snap $x] [snap $y0] [snap [expr {$x + $spine_w}]] [snap $y1]]
    paint_box m6 $spine
    stack m6 m7 $spine
    set spine_box($net) $spine
}
# The ring's right side meets VSS through a Metal2 strip that runs between the two VSS combs
set tie_strip [list [snap [expr {$ring_x1 - 1.0}]] [snap [ypos b [expr {$vss_u + $vss_h}]]] \
    [snap $ring_x1] [snap [ypos t [expr {$vss_u + $vss_h}]]]]
paint_box m2 $tie_strip
stack m1 m2 [list [snap [expr {$ring_x1 - 0.8}]] [snap [ypos b [expr {$ring_u + 1.0}]]] \
    [snap [expr {$ring_x1 - 0.2}]] [snap [ypos t [expr {$ring_u + 1.0}]]]]

# LABELS
set mid_y [expr {$top_y / 2.0}]
lassign $spine_box(vref) a b c d
pin VREF m6 [list [snap [expr {$a + 1}]] [snap [expr {$mid_y - 1}]] [snap [expr {$c - 1}]] [snap [expr {$mid_y + 1}]]] 1
pin OUT m3 $track_box(OUT) 1
foreach kind {ref gnd} name {REF_ON GND_ON} {
    foreach leg {0 1 2 3 4 5 6 7} {pin $name$leg m1 $gate_box($leg,$kind) 1}
}
pin VDRV m1 $gate_box(T,gnd) 1
lassign $spine_box(vss) a b c d
pin VSS m6 [list [snap [expr {$a + 1}]] [snap [expr {$mid_y - 1}]] [snap [expr {$c - 1}]] [snap [expr {$mid_y + 1}]]] 1
foreach node [concat $track_nodes(t) $track_nodes(b)] {
    if {$node ne "OUT"} {pin $node m3 $track_box($node)}
}
foreach leg {0 1 2 3 4 5 6 7 T} {
    set node [expr {$leg eq "T" ? "LT" : "L$leg"}]
    set x $link_x($leg)
    pin $node m1 [area $side_of($leg) [expr {$x - 0.5}] 0.5 [expr {$x + 0.5}] 1.0]
}

# STRAP REPORT
# Resistance from each port to each switch and over each leg link, from the geometry drawn
# above. A switch fed along its length is taken at its centre plus a twelfth of the strap over
# it. A reference switch's own Metal3 strip and Via2 cuts sit in series with it alone, so they
# are booked on its VREF branch, as are a ground switch's own columns on its VSS branch.
set report {}
proc resistor {name a b ohm} {
    global report
    lappend report [format "R%s %s %s %.4f" $name $a $b $ohm]
}
proc spread {r_line x0 x1 x} {
    set length [expr {$x1 - $x0}]
    set f [expr {($x - $x0) / $length}]
    return [expr {$r_line * $length * (pow($f, 3) + pow(1 - $f, 3)) / 3.0}]
}
set col_ohm [expr {$sheet(m2) / $column_w}]
foreach net {vref vss} port {VREF VSS} {
    lassign $spine_box($net) a b c d
    set spine_x [expr {($a + $c) / 2.0}]
    foreach side {t b} {
        set joint_node ${port}_SPINE_[string toupper $side]
        resistor ${port}_SPINE_$side $port $joint_node [expr {abs($strap_y($net,$side) - $mid_y) * $r_spine}]
        set taps {}
        foreach switch $switches {
            lassign $switch leg s
            if {$s ne $side || ($net eq "vref" && $leg eq "T")} continue
            set kind [expr {$net eq "vref" ? "ref" : "gnd"}]
            lassign $span($leg,$kind) x0 x1
            lappend taps [list [expr {($x0 + $x1) / 2.0}] $leg $x0 $x1]
        }
        set taps [lsort -real -index 0 [expr {$net eq "vref" ? "-increasing" : "-decreasing"}] $taps]
        set last_node $joint_node
        set last_x $spine_x
        set r_line [expr {$net eq "vref" ? $r_strap : $r_comb}]
        set first 1
        foreach tap $taps {
            lassign $tap x leg x0 x1
            set tap_node ${port}_STRAP_$leg
            set ohm [expr {abs($x - $last_x) * $r_line}]
            if {$first} {set ohm [expr {$ohm + $joint($net,$side)}]}
            resistor ${port}_STRAP_$leg $last_node $tap_node $ohm
            set kind [expr {$net eq "vref" ? "ref" : "gnd"}]
            lassign $columns($leg,$kind) n_leg n_far
            set far_u [expr {$net eq "vref" ? $vref_u : $vss_u}]
            set run [expr {$far_u - $outer_of($leg,$kind) + $pitch_of($leg,$kind) / 2.0}]
            if {$plate_of($leg,$kind) > 0} {
                set wide_run [expr {$far_u - $top_of($leg,$kind)}]
                set far_ohm [expr {$col_ohm * ($run - $wide_run) / $n_far + $sheet(m2) * $wide_run / $plate_of($leg,$kind)}]
            } else {
                set far_ohm [expr {$col_ohm * $run / $n_far}]
            }
            set branch [expr {$r_line * ($x1 - $x0) / 12.0 + $far_ohm}]
            if {$net eq "vref"} {
                set strip_run [expr {$ref_u - $comb_u - $comb_h + $edge_of($leg,ref) + $pitch_of($leg,ref) / 2.0}]
                set branch [expr {$branch + $cut_ohm(via2) / $ref_cuts($leg) + $sheet(m3) * $strip_run / $strip_width($leg) \
                    + $comb_via_ohm($leg)}]
            } else {
                set col_run [expr {$gnd_u - $comb_u - $comb_h + $edge_of($leg,gnd) + $pitch_of($leg,gnd) / 2.0}]
                set branch [expr {$branch + $col_ohm * $col_run / $n_leg}]
            }
            set name [expr {$leg eq "T" ? "${port}_T" : "${port}_$leg"}]
            resistor ${name} $tap_node $name $branch
            set last_node $tap_node
            set last_x $x
            set first 0
        }
    }
}
# path from each port: sum the chain back to the port
foreach line $report {
    lassign $line name a b ohm
    set parent($b) [list $a $ohm]
}
proc to_port {node} {
    global parent
    set ohm 0.0
    while {[info exists parent($node)]} {
        lassign $parent($node) node r
        set ohm [expr {$ohm + $r}]
    }
    return $ohm
}
set worst 0.0
foreach switch $switches {
    lassign $switch leg side
    set node [expr {$leg eq "T" ? "LT" : "L$leg"}]
    lassign $comb_span($leg) x0 x1
    set stub [expr {$comb_u - ($pad_u + 0.2) / 2.0}]
    set link [expr {[spread [expr {$sheet(m2) * $sheet(m3) / ($sheet(m2) + $sheet(m3)) / $comb_h}] $x0 $x1 $link_x($leg)] \
        + $sheet(m2) * $stub / (2 * $pad_half) + $pad_ohm($side,$link_strip($leg)) \
        + $sheet(m1) * (($pad_u + 0.2) / 2.0 + 0.15) / (2 * $pad_half)}]
    resistor ${node}_LINK ${node}_SW $node $link
    foreach net {vref vss} port {VREF VSS} {
        set far [expr {$leg eq "T" ? "${port}_T" : "${port}_$leg"}]
        if {$net eq "vref" && $leg eq "T"} continue
        set ohm [expr {[to_port $far] + $link}]
        if {$ohm > $worst} {set worst $ohm; set worst_leg "$port to $node"}
    }
}
# Node tracks: each strip end climbs its Metal2 stub to the node's track, and the track runs
# between the stubs. The node itself is taken at its leftmost stub; the end of a strip on node X
# whose other end is node Y is reported as X_Y.
set r_track [expr {$sheet(m3) / $track_w}]
foreach node [concat $track_nodes(t) $track_nodes(b)] {
    set taps {}
    foreach end $ends($node) {
        lassign $end side i
        lappend taps [list $centre($i) $side $i]
    }
    set last_x ""
    foreach tap [lsort -real -index 0 $taps] {
        lassign $tap x side i
        lassign [lindex $strips $i] element top_node bottom_node
        set other [expr {$side eq "t" ? $bottom_node : $top_node}]
        set point [expr {$last_x eq "" ? $node : "${node}_TRACK_$i"}]
        if {$last_x ne ""} {resistor ${node}_TRACK_$i $last_point $point [expr {($x - $last_x) * $r_track}]}
        set stub [expr {$pad_ohm($side,$i) + $sheet(m2) * ($track_mid($node) - $pad_u / 2.0) / (2 * $pad_half) \
            + $stub_via_ohm($i)}]
        resistor ${node}_STUB_$i $point ${node}_$other $stub
        set last_x $x
        set last_point $point
    }
}

set handle [open $out/r2r_core_straps.spice w]
puts $handle "* r2r_core strap network, generated by layout/r2r_core.tcl from its own geometry"
puts $handle "* SG13G2 process specification rev 1.2, sections 2.13 and 2.14 (target sheet and via resistance)"
puts $handle [format "* worst leg path %.3f ohm (%s), limit 0.02%% of R = %.2f ohm" $worst $worst_leg [expr {2e-4 * $unit_ohm}]]
foreach line $report {puts $handle $line}
close $handle

# RULE REPORT
# LU.b: farthest point of any N+ diffusion from a substrate tie, sampled every 0.25 um
proc box_distance {x y box} {
    lassign $box x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0.0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0.0, $y - $y1)}]
    return [expr {hypot($dx, $dy)}]
}
set lu_b 0.0
foreach diffusion $diffusions {
    lassign $diffusion x0 y0 x1 y1
    set nx [expr {int(ceil(($x1 - $x0) / 0.25))}]
    set ny [expr {int(ceil(($y1 - $y0) / 0.25))}]
    for {set i 0} {$i <= $nx} {incr i} {
        for {set j 0} {$j <= $ny} {incr j} {
            set x [expr {$x0 + ($x1 - $x0) * $i / $nx}]
            set y [expr {$y0 + ($y1 - $y0) * $j / $ny}]
            set nearest 1e9
            foreach tie $ties {set nearest [expr {min($nearest, [box_distance $x $y $tie])}]}
            set lu_b [expr {max($lu_b, $nearest)}]
        }
    }
}
# Wide lines: every drawn metal box beyond the wide width, against its neighbours on the layer
# (the switch cells' Metal1 taken as their bounding boxes)
foreach box $device_m1 {lappend shapes [list m1 {*}$box]}
set least 1e9
set least_rule 0.0
foreach shape $shapes {
    lassign $shape layer x0 y0 x1 y1
    lappend by_layer($layer) [list $x0 $y0 $x1 $y1]
}
foreach layer [array names by_layer] {
    set boxes $by_layer($layer)
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] ax0 ay0 ax1 ay1
        set width [expr {min($ax1 - $ax0, $ay1 - $ay0)}]
        switch $layer {
            m1 {set wide [expr {$width > 0.3}]}
            m6 {set wide 0}
            m7 {set wide [expr {$width > 5.0}]}
            default {set wide [expr {$width > 0.39}]}
        }
        if {!$wide} continue
        for {set j 0} {$j < $count} {incr j} {
            if {$j == $i} continue
            lassign [lindex $boxes $j] bx0 by0 bx1 by1
            set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
            set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
            if {$dx <= 0 && $dy <= 0} continue
            if {$dx > 6.0 || $dy > 6.0} continue
            if {$dx > 0 && $dy > 0} {
                set space [expr {hypot($dx, $dy)}]
                set run 0.0
            } else {
                set space [expr {max($dx, $dy)}]
                set run [expr {-min($dx, $dy)}]
            }
            set other [expr {min($bx1 - $bx0, $by1 - $by0)}]
            switch $layer {
                m1 {set rule [expr {$run > 10 && max($width, $other) > 10 ? 0.6 : ($run > 1 ? 0.22 : 0.18)}]}
                m7 {set rule [expr {$run > 50 ? 5.0 : 2.0}]}
                default {set rule [expr {$run > 10 && max($width, $other) > 10 ? 0.6 : ($run > 1 ? 0.24 : 0.21)}]}
            }
            if {$space - $rule < $least - $least_rule} {
                set least $space
                set least_rule $rule
            }
        }
    }
}
set handle [open $out/r2r_core_rules.txt w]
puts $handle [format "lu_b_max_um = %.2f" $lu_b]
puts $handle [format "wide_space_min_um = %.3f" $least]
puts $handle [format "wide_space_required_um = %.3f" $least_rule]
puts $handle [format "wide_space_margin_um = %.3f" [expr {$least - $least_rule}]]
close $handle

# GDS
# Flat, so that ThickGateOx and implants are grown across cell edges as on one cell
flatten r2r_core
load r2r_core
gds write $out/r2r_core_magic.gds
quit -noprompt
