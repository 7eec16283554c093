# Divider front end layout

# Start an empty top cell
drc off
units internal
snap internal
load divider_front -silent

# Set the grid: gate columns, routing tracks and the NMOS edge above the VSS rail
set pitch 0.52
set trackpitch 0.42
set nbottom 0.42
set rowtop 0.0
set rows {}
set risers {}

# Convert microns to internal units (5 nm)
proc u {value} { expr {int(round($value * 200))} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Map a row's local y (VSS rail at 0) to block y
proc gy {r y} {
    global row
    if {$row($r,flip)} { return [expr {$row($r,base) + $row($r,height) - $y}] }
    return [expr {$row($r,base) + $y}]
}

proc rrect {r layer x1 y1 x2 y2} { rect $layer $x1 [gy $r $y1] $x2 [gy $r $y2] }

proc slotx {col} { global pitch; expr {$col * $pitch} }

proc tracky {r t} {
    global row trackpitch
    if {$t < 0 || $t >= $row($r,tracks)} { error "row $r has no track $t" }
    expr {$row($r,band) + $t * $trackpitch}
}

# Stack a row on the previous one. Local y runs from the VSS rail through NMOS, the routing band
# and PMOS to the VDD rail; a flipped row is mirrored so neighbouring rows share a rail.
proc row {r flip wn wp tracks} {
    global row rowtop nbottom trackpitch rows
    set row($r,flip) $flip
    set row($r,wn) $wn
    set row($r,wp) $wp
    set row($r,tracks) $tracks
    set row($r,ntop) [expr {$nbottom + $wn}]
    set row($r,band) [expr {$row($r,ntop) + 0.355}]
    set row($r,pbottom) [expr {$row($r,band) + ($tracks - 1) * $trackpitch + 0.355}]
    set row($r,ptop) [expr {$row($r,pbottom) + $wp}]
    set row($r,height) [expr {$row($r,ptop) + 0.42}]
    set row($r,base) $rowtop
    set rowtop [expr {$rowtop + $row($r,height)}]
    lappend rows $r
}

proc token {text default} {
    set parts [split $text :]
    if {[llength $parts] == 2} { return $parts }
    return [list $text $default]
}

# Draw a PMOS and an NMOS strip from column col. Each token list alternates node gate node ... node,
# where a node is a net, "." (shared diffusion, no contact) or "-" (no diffusion), and a gate is a net,
# net:width or "-" (no device). Contacts sit half way between gate columns.
proc cell {r col wp wn ptokens ntokens} {
    global row pitch nbottom nodepins gatepins
    set count [expr {([llength $ptokens] - 1) / 2}]
    if {[llength $ptokens] != [llength $ntokens] || [llength $ptokens] != 2 * $count + 1} {
        error "cell at row $r column $col: token lists do not pair up"
    }
    foreach side {p n} tokens [list $ptokens $ntokens] default [list $wp $wn] {
        set widths {}
        # Draw the devices
        for {set j 0} {$j < $count} {incr j} {
            lassign [token [lindex $tokens [expr {2 * $j + 1}]] $default] net width
            lappend widths [expr {$net eq "-" ? 0 : $width}]
            if {$net eq "-"} continue
            set left [slotx [expr {$col + $j}]]
            set right [expr {$left + $pitch}]
            set gx [expr {$left + $pitch / 2}]
            set leftend [expr {$j == 0 || [lindex $tokens [expr {2 * $j - 1}]] eq "-"}]
            set rightend [expr {$j == $count - 1 || [lindex $tokens [expr {2 * $j + 3}]] eq "-"}]
            set x1 [expr {$left - ($leftend ? 0.125 : 0.10)}]
            set x2 [expr {$right + ($rightend ? 0.125 : 0.10)}]
            if {$side eq "n"} {
                set y1 $nbottom
                set y2 [expr {$nbottom + $width}]
                set edge $y2
            } else {
                set y2 $row($r,ptop)
                set y1 [expr {$y2 - $width}]
                set edge $y1
            }
            rrect $r ${side}diff $x1 $y1 $x2 $y2
            rrect $r poly [expr {$gx - 0.075}] [expr {$y1 - 0.13}] [expr {$gx + 0.075}] [expr {$y2 + 0.13}]
            lappend gatepins($r,$net) [list $side $gx $edge]
        }
        # Draw the contacts and their local interconnect
        for {set k 0} {$k <= $count} {incr k} {
            set net [lindex $tokens [expr {2 * $k}]]
            if {$net eq "." || $net eq "-"} continue
            set sizes {}
            if {$k > 0 && [lindex $widths [expr {$k - 1}]] > 0} { lappend sizes [lindex $widths [expr {$k - 1}]] }
            if {$k < $count && [lindex $widths $k] > 0} { lappend sizes [lindex $widths $k] }
            if {$sizes eq ""} { error "cell at row $r column $col: contact $net has no device" }
            set width [tcl::mathfunc::min {*}$sizes]
            set x [slotx [expr {$col + $k}]]
            if {$side eq "n"} {
                set low $nbottom
            } else {
                set low [expr {$row($r,ptop) - $width}]
            }
            set high [expr {$low + $width}]
            set cuts {}
            for {set y [expr {$low + 0.06}]} {$y + 0.17 <= $high - 0.06 + 1e-6} {set y [expr {$y + 0.34}]} {
                rrect $r ${side}diffc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
                lappend cuts $y
            }
            set first [lindex $cuts 0]
            set last [expr {[lindex $cuts end] + 0.17}]
            if {$net eq "VSS" && $side eq "n"} {
                rrect $r locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$last + 0.08}]
            } elseif {$net eq "VDD" && $side eq "p"} {
                rrect $r locali [expr {$x - 0.085}] [expr {$first - 0.08}] [expr {$x + 0.085}] $row($r,height)
            } else {
                rrect $r locali [expr {$x - 0.085}] [expr {$first - 0.08}] [expr {$x + 0.085}] [expr {$last + 0.08}]
            }
            # The pin is the contact nearest the band
            set pad [expr {$side eq "n" ? [lindex $cuts end] + 0.085 : $first + 0.085}]
            lappend nodepins($r,$net) [list $side $x $pad]
        }
    }
}

# Check a new conductor against those of other nets on its layer, then record it
proc claim {layer r net x1 y1 x2 y2 space} {
    global claims
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    foreach other [expr {[info exists claims($layer)] ? $claims($layer) : {}}] {
        lassign $other a1 b1 a2 b2 owner
        if {$owner eq $net} continue
        if {$x1 < $a2 + $space - 1e-6 && $a1 < $x2 + $space - 1e-6 && $y1 < $b2 + $space - 1e-6 && $b1 < $y2 + $space - 1e-6} {
            error "$layer of $net in row $r at ([format %.3f $x1],[format %.3f $y1]) comes too near $owner"
        }
    }
    lappend claims($layer) [list $x1 $y1 $x2 $y2 $net]
}

# Register a met3 riser for net at a contact slot, tapping the net's track in each of the rows listed
proc riser {net slot rowlist} {
    global risers
    lappend risers [list $net [slotx $slot] $rowlist]
}

# Join every pin of net in row r (within -in {low high}, less the contacts at -skip) with a met1
# trunk on track t: met2 drops from diffusion contacts, poly contacts on the track, via stacks to
# the net's risers. -label names the net on this trunk. -reach {x1 x2} runs the trunk on past its
# pins to cover x1 to x2, a matching load that gives the phase paths equal wire.
proc wire {r net t args} {
    global nodepins gatepins risers riserys padtrack
    array set option {-in {-1e9 1e9} -skip {} -label 0 -reach {}}
    array set option $args
    lassign $option(-in) low high
    set ty [tracky $r $t]
    set y [gy $r $ty]
    set xs {}
    set found 0
    # Drop from each diffusion contact to the track
    if {[info exists nodepins($r,$net)]} {
        foreach pin $nodepins($r,$net) {
            lassign $pin side x pad
            if {$x < $low || $x > $high} continue
            set skipped 0
            foreach each $option(-skip) { if {abs($each - $x) < 0.01} { set skipped 1 } }
            if {$skipped} continue
            incr found
            lappend xs $x
            set py [gy $r $pad]
            rect metal1 [expr {$x - 0.16}] [expr {$py - 0.14}] [expr {$x + 0.16}] [expr {$py + 0.14}]
            rect mcon [expr {$x - 0.085}] [expr {$py - 0.085}] [expr {$x + 0.085}] [expr {$py + 0.085}]
            rect via1 [expr {$x - 0.13}] [expr {$py - 0.13}] [expr {$x + 0.13}] [expr {$py + 0.13}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            set y1 [expr {min($py, $y) - 0.13}]
            set y2 [expr {max($py, $y) + 0.13}]
            rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
            claim metal2 $r $net [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2 0.14
        }
    }
    # Bring each gate's poly to a contact on the track
    if {[info exists gatepins($r,$net)]} {
        foreach pin $gatepins($r,$net) {
            lassign $pin side x edge
            if {$x < $low || $x > $high} continue
            incr found
            lappend xs $x
            lappend padtrack($r,[format %.2f $x],$side) [list $t $net]
            rrect $r poly [expr {$x - 0.075}] $edge [expr {$x + 0.075}] $ty
            rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
            rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    # Stack vias up to each riser
    set index 0
    foreach each $risers {
        lassign $each name x rowlist
        if {$name eq $net && $r in $rowlist && $x >= $low && $x <= $high} {
            lappend xs $x
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
            claim metal2 $r $net [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}] 0.14
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            lappend riserys($index) $y
        }
        incr index
    }
    if {$found == 0} { error "net $net has no pins in row $r" }
    set x1 [expr {[tcl::mathfunc::min {*}$xs {*}$option(-reach)] - 0.17}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs {*}$option(-reach)] + 0.17}]
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    claim metal1 $r $net $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] 0.14
    if {$option(-label)} {
        box values [u [expr {$x1 + 0.02}]] [u $y] [u [expr {$x1 + 0.02}]] [u $y]
        label $net c metal1
    }
}

# Draw the met3 risers between their lowest and highest taps
proc draw_risers {} {
    global risers riserys
    set index 0
    foreach each $risers {
        lassign $each net x rowlist
        if {![info exists riserys($index)] || [llength $riserys($index)] != [llength $rowlist]} {
            error "riser of $net at $x does not reach every row of $rowlist"
        }
        set y1 [expr {[tcl::mathfunc::min {*}$riserys($index)] - 0.17}]
        set y2 [expr {[tcl::mathfunc::max {*}$riserys($index)] + 0.17}]
        rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
        claim metal3 - $net [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2 0.3
        incr index
    }
}

# A gate column split between two nets needs its PMOS contact two tracks above its NMOS contact
proc check_split_gates {} {
    global padtrack
    foreach key [array names padtrack *,p] {
        set nkey [string range $key 0 end-1]n
        if {![info exists padtrack($nkey)]} continue
        lassign [lindex $padtrack($key) 0] pt pnet
        lassign [lindex $padtrack($nkey) 0] nt nnet
        if {$pnet ne $nnet && $pt < $nt + 2} { error "split gate at $key: $pnet on track $pt, $nnet on track $nt" }
        if {$pnet eq $nnet && $pt != $nt} { error "gate at $key: $pnet on tracks $pt and $nt" }
    }
}

# Magic bridges the nitride cut of neighbouring poly contacts. A contact one track off a
# neighbour that itself has a same-track neighbour leaves a sliver narrower than npc.1 allows.
proc check_poly_contacts {} {
    global padtrack pitch
    foreach key [array names padtrack] {
        lassign [split $key ,] r x side
        set t [lindex $padtrack($key) 0 0]
        foreach step [list $pitch -$pitch] {
            set near [format %.2f [expr {$x + $step}]]
            set far [format %.2f [expr {$x + 2 * $step}]]
            foreach nside {p n} {
                if {![info exists padtrack($r,$near,$nside)]} continue
                set nt [lindex $padtrack($r,$near,$nside) 0 0]
                if {abs($nt - $t) != 1} continue
                foreach fside {p n} {
                    if {[info exists padtrack($r,$far,$fside)] && [lindex $padtrack($r,$far,$fside) 0 0] == $nt} {
                        error "npc sliver: row $r gate $x track $t beside $near track $nt"
                    }
                }
            }
        }
    }
}

# Draw the rails, taps and n-well of a row from x1 to x2
proc rails {r x1 x2} {
    global row
    set h $row($r,height)
    rrect $r metal1 $x1 -0.24 $x2 0.24
    rrect $r locali $x1 -0.17 $x2 0.17
    rrect $r psubdiff [expr {$x1 + 0.2}] -0.145 [expr {$x2 - 0.2}] 0.145
    rrect $r metal1 $x1 [expr {$h - 0.24}] $x2 [expr {$h + 0.24}]
    rrect $r locali $x1 [expr {$h - 0.17}] $x2 [expr {$h + 0.17}]
    rrect $r nsubdiff [expr {$x1 + 0.2}] [expr {$h - 0.145}] [expr {$x2 - 0.2}] [expr {$h + 0.145}]
    rrect $r nwell $x1 [expr {$row($r,pbottom) - 0.18}] $x2 [expr {$h + 0.325}]
    for {set x [expr {$x1 + 0.45}]} {$x + 0.45 <= $x2} {set x [expr {$x + 0.52}]} {
        rrect $r psc [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rrect $r mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rrect $r nsc [expr {$x - 0.085}] [expr {$h - 0.085}] [expr {$x + 0.085}] [expr {$h + 0.085}]
        rrect $r mcon [expr {$x - 0.085}] [expr {$h - 0.085}] [expr {$x + 0.085}] [expr {$h + 0.085}]
    }
}

# Stack the rows, bottom to top: flip, NMOS and PMOS widths, tracks
row 0 0 1.5 2.52 5
row 1 1 3.36 5.04 9
row 2 0 3.0 3.0 9
row 3 1 3.36 3.36 9
row 4 0 3.0 3.0 9

# Place row 0: divide by 2 (toggle A, inverter, toggle B), its dummy load and the clock buffers
cell 0 0 1.5 1.5 {- - qa da_b:2.0 VDD qa . DIVCK da_a - VDD DIVCK da_b} {qa DIVCK . da_b VSS qa:0.84 da_a - da_b da_a . DIVCK VSS}
cell 0 7 0.84 0.42 {VDD qa qa_n} {VSS qa qa_n}
cell 0 9 2.52 1.28 {d2_i qa VDD d2_i d2 d2_i VDD} {d2_i qa VSS d2_i:1.26 d2 d2_i:1.26 VSS}
cell 0 13 1.5 1.5 {- - qb db_b:2.0 VDD qa_n . DIVCK db_a - VDD DIVCK db_b} {qb DIVCK . db_b VSS qa_n:0.84 db_a - db_b db_a . DIVCK VSS}
cell 0 20 1.17 0.63 {VDD qb qb_dummy qb VDD} {VSS qb qb_dummy qb VSS}
cell 0 23 2.52 1.28 {d2b_i qb VDD d2b_i d2b d2b_i VDD} {d2b_i qb VSS d2b_i:1.26 d2b d2b_i:1.26 VSS}

# Place row 1: quadrature flip-flops, phase buffers, inverters and dummy loads
cell 1 0 0.84 0.84 {- - qx qx_b:5.04 VDD y . d2 qx_a - VDD d2:1.68 qx_b} {qx d2:1.68 . qx_b:1.68 VSS y:0.42 qx_a - qx_b qx_a:3.36 . d2:3.36 VSS}
cell 1 7 0.84 0.84 {- - qy qy_b:5.04 VDD x_n . d2b qy_a - VDD d2b:1.68 qy_b} {qy d2b:1.68 . qy_b:1.68 VSS x_n:0.42 qy_a - qy_b qy_a:3.36 . d2b:3.36 VSS}
cell 1 14 5.04 2.56 {x_i qx VDD x_i:4.0 x x_i:4.0 VDD x_i:4.0 x} {x_i qx VSS x_i:2.0 x x_i:2.0 VSS x_i:2.0 x}
cell 1 19 0.84 0.42 {x_n x VDD} {x_n x VSS}
cell 1 21 5.04 2.56 {y_i qy VDD y_i:4.0 y y_i:4.0 VDD y_i:4.0 y} {y_i qy VSS y_i:2.0 y y_i:2.0 VSS y_i:2.0 y}
cell 1 26 0.84 0.42 {VDD y y_n} {VSS y y_n}
cell 1 29 5.04 2.56 {xb_i qxb VDD xb_i:4.0 xb xb_i:4.0 VDD xb_i:4.0 xb} {xb_i qxb VSS xb_i:2.0 xb xb_i:2.0 VSS xb_i:2.0 xb}
cell 1 34 0.84 0.42 {xb_load1 xb VDD xb xb_load2} {xb_load1 xb VSS xb xb_load2}
cell 1 37 5.04 2.56 {yb_i qyb VDD yb_i:4.0 yb yb_i:4.0 VDD yb_i:4.0 yb} {yb_i qyb VSS yb_i:2.0 yb yb_i:2.0 VSS yb_i:2.0 yb}
cell 1 42 0.84 0.42 {yb_load1 yb VDD yb yb_load2} {yb_load1 yb VSS yb yb_load2}
cell 1 45 0.84 0.84 {- - qxb qxb_b:5.04 VDD y_n . d2 qxb_a - VDD d2:1.68 qxb_b} {qxb d2:1.68 . qxb_b:1.68 VSS y_n:0.42 qxb_a - qxb_b qxb_a:3.36 . d2:3.36 VSS}
cell 1 52 0.84 0.84 {- - qyb qyb_b:5.04 VDD x . d2b qyb_a - VDD d2b:1.68 qyb_b} {qyb d2b:1.68 . qyb_b:1.68 VSS x:0.42 qyb_a - qyb_b qyb_a:3.36 . d2b:3.36 VSS}

# Place row 2: retimer latches, replica delays and select gate of X and Y
cell 2 0 1.5 1.5 {on_x setb_x VDD onb_x on_x RSTB VDD on_x onb_x clrb_x VDD} {on_x setb_x . onb_x . RSTB VSS on_x . clrb_x onb_x}
cell 2 6 0.64 3.0 {r_x x:1.28 VDD VDD r_x VDD VDD VDD:0.84 c_x r_x:3.0 VDD} {r_x x . VDD . VDD VSS VDD:1.28 . r_x:1.28 c_x}
cell 2 12 0.64 1.5 {sn_x SX:0.84 VDD SX setb_x yb VDD x setb_x} {sn_x SX:0.42 VSS SX . yb . x setb_x}
cell 2 17 0.42 1.5 {clrb_x sn_x VDD y clrb_x x VDD selset clrb_x} {VSS sn_x . y . x . selset clrb_x}
cell 2 22 1.0 1.5 {as1_m on_x VDD SX as1_m SY selb1 on_y as1_m} {VSS on_x . SX selb1 SY . on_y VSS}
cell 2 27 0.42 1.5 {clrb_y selset VDD y clrb_y xb VDD sn_y clrb_y} {clrb_y selset . y . xb . sn_y VSS}
cell 2 32 0.64 1.5 {setb_y y VDD x setb_y SY VDD SY:0.84 sn_y} {setb_y y . x . SY VSS SY:0.42 sn_y}
cell 2 37 0.64 3.0 {VDD r_y:3.0 c_y VDD:0.84 VDD VDD r_y VDD VDD y:1.28 r_y} {c_y r_y:1.28 . VDD:1.28 VSS VDD . VDD . y r_y}
cell 2 43 1.5 1.5 {onb_y clrb_y VDD on_y onb_y RSTB VDD onb_y on_y setb_y VDD} {onb_y clrb_y . on_y . RSTB VSS onb_y . setb_y on_y}

# Place row 3: the 4:1 mux tree with its output inverter, and the set-select NAND. Each NAND2 joins the two phases
# whose select gates stand beside it (X with XB on the left, Y with YB on the right), and the NOR2 stands between
# the NAND2s, so m_* and mo_* are about equally long on every phase.
cell 3 3 0.84 0.84 {m_x c_x:1.68 VDD on_x m_x} {m_x c_x:3.36 . on_x:1.68 VSS}
cell 3 6 0.84 0.84 {m_xb c_xb:1.68 VDD on_xb m_xb} {m_xb c_xb:3.36 . on_xb:1.68 VSS}
cell 3 9 3.36 1.68 {- - mo_a m_x VDD m_xb mo_a - -} {VSS m_xb . m_x mo_a m_xb . m_x VSS}
cell 3 17 1.68 3.36 {VDD mo_a . mo_b mob mo_a . mo_b VDD mob MUXOUT mob VDD} {- - VSS mo_b mob mo_a VSS - VSS mob:0.84 MUXOUT mob:0.84 VSS}
cell 3 14 2.5 0.64 {selset selb1 VDD selb2 selset} {selset selb1 . selb2 VSS}
cell 3 24 3.36 1.68 {- - mo_b m_y VDD m_yb mo_b - -} {VSS m_yb . m_y mo_b m_yb . m_y VSS}
cell 3 29 0.84 0.84 {m_y c_y:1.68 VDD on_y m_y} {m_y c_y:3.36 . on_y:1.68 VSS}
cell 3 32 0.84 0.84 {m_yb c_yb:1.68 VDD on_yb m_yb} {m_yb c_yb:3.36 . on_yb:1.68 VSS}

# Place row 4: retimer latches, replica delays and select gate of XB and YB
cell 4 0 1.5 1.5 {onb_xb clrb_xb VDD on_xb onb_xb RSTB VDD onb_xb on_xb setb_xb VDD} {onb_xb clrb_xb . on_xb . RSTB VSS onb_xb . setb_xb on_xb}
cell 4 6 0.64 3.0 {r_xb xb:1.28 VDD VDD r_xb VDD VDD VDD:0.84 c_xb r_xb:3.0 VDD} {r_xb xb . VDD . VDD VSS VDD:1.28 . r_xb:1.28 c_xb}
cell 4 12 0.64 1.5 {sn_xb SXB:0.84 VDD SXB setb_xb y VDD xb setb_xb} {sn_xb SXB:0.42 VSS SXB . y . xb setb_xb}
cell 4 17 0.42 1.5 {clrb_xb sn_xb VDD yb clrb_xb xb VDD selset clrb_xb} {VSS sn_xb . yb . xb . selset clrb_xb}
cell 4 22 1.0 1.5 {as2_m on_xb VDD SXB as2_m SYB selb2 on_yb as2_m} {VSS on_xb . SXB selb2 SYB . on_yb VSS}
cell 4 27 0.42 1.5 {clrb_yb selset VDD yb clrb_yb x VDD sn_yb clrb_yb} {clrb_yb selset . yb . x . sn_yb VSS}
cell 4 32 0.64 1.5 {setb_yb yb VDD xb setb_yb SYB VDD SYB:0.84 sn_yb} {setb_yb yb . xb . SYB VSS SYB:0.42 sn_yb}
cell 4 37 0.64 3.0 {VDD r_yb:3.0 c_yb VDD:0.84 VDD VDD r_yb VDD VDD yb:1.28 r_yb} {c_yb r_yb:1.28 . VDD:1.28 VSS VDD . VDD . yb r_yb}
cell 4 43 1.5 1.5 {onb_yb clrb_yb VDD on_yb onb_yb RSTB VDD onb_yb on_yb setb_yb VDD} {onb_yb clrb_yb . on_yb . RSTB VSS onb_yb . setb_yb on_yb}

# Trunks with -reach below run on past their pins as matching loads. The XB and YB paths carry less wire than X
# and Y (c_x reaches the far NAND2 input); each stub is sized from the extracted capacitance and the path's
# measured delay per fF at that node, so the four phases reach MUXOUT within a few ps. Row 1 has no stub: its
# flip-flops and phase buffers are strong enough that its unequal wire moves no phase by more than about 2 ps.

# Register the risers between rows
riser d2 5 {0 1}
riser d2b 24 {0 1}
riser y 15 {1 2 4}
riser yb 17 {1 2 4}
riser x 20 {1 2 4}
riser xb 28 {1 2 4}
riser on_x 7 {2 3}
riser on_xb 7 {3 4}
riser c_x 9 {2 3}
riser c_xb 9 {3 4}
riser selb1 24 {2 3}
riser selb2 24 {3 4}
riser on_y 30 {2 3}
riser on_yb 30 {3 4}
riser selset 33 {2 3 4}
riser c_y 35 {2 3}
riser c_yb 35 {3 4}
riser RSTB 41 {2 4}

# Route row 0
wire 0 da_b 0
wire 0 d2_i 0
wire 0 db_b 0
wire 0 qb_dummy 0
wire 0 d2b_i 0
wire 0 da_a 1
wire 0 qa_n 1
wire 0 d2b 1
wire 0 qa 2
wire 0 db_a 2
wire 0 DIVCK 3 -label 1
wire 0 d2 4
wire 0 qb 4

# Route row 1
wire 1 d2 0
wire 1 qyb_b 0
wire 1 qx_b 1
wire 1 qy 1
wire 1 y_n 1
wire 1 qyb_a 1
wire 1 qx_a 2
wire 1 d2b 2
wire 1 y 3 -label 1
wire 1 xb_i 3
wire 1 xb_load1 3
wire 1 xb_load2 3
wire 1 yb_i 3
wire 1 yb_load1 3
wire 1 yb_load2 3
wire 1 qxb_b 3
wire 1 qy_b 4
wire 1 x_i 4
wire 1 y_i 4
wire 1 qxb 8
wire 1 qxb_a 4
wire 1 qy_a 5
wire 1 yb 5 -label 1
wire 1 qx 6
wire 1 x 6 -label 1
wire 1 x_n 7
wire 1 xb 7 -label 1
wire 1 qyb 7

# Route row 2
wire 2 c_x 0 -label 1
wire 2 yb 0
wire 2 xb 0 -reach {12.0}
wire 2 setb_y 0
wire 2 VDD 1 -in {3.8 5.8} -skip {4.68}
wire 2 SX 4 -label 1
wire 2 SY 1 -label 1
wire 2 setb_x 2
wire 2 selset 2
wire 2 VDD 1 -in {19.9 21.1}
wire 2 on_x 3 -label 1
wire 2 selb1 3
wire 2 sn_y 3
wire 2 r_y 3
wire 2 onb_x 4
wire 2 r_x 4
wire 2 sn_x 1
wire 2 on_y 4 -label 1
wire 2 clrb_x 5
wire 2 as1_m 5
wire 2 clrb_y 5
wire 2 RSTB 6 -label 1
wire 2 x 7
wire 2 c_y 7 -label 1
wire 2 onb_y 7
wire 2 y 8

# Route row 3
wire 3 on_xb 0
wire 3 selb2 0
wire 3 on_yb 0
wire 3 c_xb 1 -reach {10.1}
wire 3 c_yb 1 -reach {25.6}
wire 3 m_x 2
wire 3 mob 2
wire 3 selset 3
wire 3 m_xb 3
wire 3 m_y 4
wire 3 mo_a 5
wire 3 MUXOUT 5 -label 1
wire 3 m_yb 5 -reach {25.0}
wire 3 mo_b 6
wire 3 c_x 7
wire 3 selb1 7
wire 3 c_y 7
wire 3 on_x 8
wire 3 on_y 8

# Route row 4
wire 4 c_xb 1 -label 1
wire 4 y 8
wire 4 selset 1
wire 4 onb_xb 0
wire 4 setb_xb 0
wire 4 yb 0
wire 4 VDD 2 -in {3.8 5.8} -skip {4.68}
wire 4 SXB 2 -label 1
wire 4 SYB 2 -label 1
wire 4 VDD 2 -in {19.9 21.1}
wire 4 RSTB 3
wire 4 on_xb 4 -label 1
wire 4 selb2 4
wire 4 sn_yb 4
wire 4 r_yb 4
wire 4 r_xb 5 -reach {1.85}
wire 4 sn_xb 5
wire 4 x 5
wire 4 setb_yb 5
wire 4 clrb_xb 6
wire 4 as2_m 6
wire 4 clrb_yb 6
wire 4 xb 7
wire 4 c_yb 7 -label 1
wire 4 onb_yb 7
wire 4 on_yb 8 -label 1

# Draw the risers and check the gate contacts
draw_risers
check_split_gates
check_poly_contacts

# Draw rails, taps and wells across the block
set left -1.6
set right 30.6
foreach r $rows { rails $r $left $right }

# Join every rail with supply straps on the left edge
set bottom [gy 0 0]
set top [gy 4 $row(4,height)]
rect metal2 -1.5 [expr {$bottom - 0.24}] -1.1 [expr {$top + 0.24}]
rect metal2 -0.9 [expr {$bottom - 0.24}] -0.5 [expr {$top + 0.24}]
foreach r $rows {
    foreach {local strap} [list 0 -1.3 $row($r,height) -0.7] {
        set y [gy $r $local]
        rect via1 [expr {$strap - 0.13}] [expr {$y - 0.13}] [expr {$strap + 0.13}] [expr {$y + 0.13}]
    }
}
box values [u -1.45] [u [expr {$bottom + 1}]] [u -1.15] [u [expr {$bottom + 1.3}]]
label VSS c metal2
box values [u -0.85] [u [expr {$bottom + 1}]] [u -0.55] [u [expr {$bottom + 1.3}]]
label VDD c metal2

# Write the layout
file mkdir build/layout
gds write build/layout/divider_front.gds
save build/layout/divider_front
puts "divider_front: [expr {$right - $left}] x [format %.3f [expr {$top - $bottom}]] um"
quit -noprompt
