# transconductor_core: the drawn transconductor with CH1, from the kit's device generators
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/transconductor_core.tcl
# It writes build/layout/transconductor_core.gds and stops with an error on any Magic DRC fault.
drc off
snap internal
cellname rename (UNNAMED) transconductor_core
load transconductor_core

proc u {um} { return [expr {int(round($um / 0.005))}] }
proc snap5 {um} { return [expr {round($um / 0.005) * 0.005}] }
proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# vias with their pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# gate pads above and below the diffusion, and the finger pitch, as the generator draws them
set padgap(nfet) {0.16 0.39}
set padgap(pfet) {0.205 0.435}
proc pitch {l} { return [expr {max($l + 0.29, 0.48)}] }
proc unit_width {l nf} { return [expr {$nf * [pitch $l] + 0.29}] }

# one transistor of nf fingers, its cell origin at (cx, cy); stripes alternate source and drain
# A generated device, placed again with its cell origin at (cx, cy): the generator
# itself aligns the lower-left corner of its bounding box, which moves with the size.
proc generate {device name cx cy args} {
    box values [u [expr {$cx - 80}]] [u [expr {$cy - 80}]] [u [expr {$cx - 80}]] [u [expr {$cy - 80}]]
    magic::gencell sky130::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box values [u $cx] [u $cy] [u $cx] [u $cy]
    getcell $def child 0 0
    identify $name
    select clear
}

proc mos {type name cx cy w l nf} {
    global dev padgap
    generate sky130_fd_pr__${type}_01v8 $name $cx $cy w $w l $l nf $nf guard 0 topc 1 botc 1
    set p [pitch $l]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [snap5 [expr {$cx - $nf * $p / 2.0 + $k * $p}]]
    }
    lassign $padgap($type) g0 g1
    set ybot [expr {$cy - $w / 2.0}]
    set ytop [expr {$cy + $w / 2.0}]
    set dev($name) [dict create xs $xs ybot $ybot ytop $ytop \
        low [list [expr {$ybot - $g1}] [expr {$ybot - $g0}]] \
        high [list [expr {$ytop + $g0}] [expr {$ytop + $g1}]]]
}

# both rows of gate pads strapped and joined beside the last stripe; returns the join's x
proc gate_strap {name} {
    global dev
    set xs [dict get $dev($name) xs]
    set x0 [expr {[lindex $xs 0] + 0.165}]
    set xj [expr {[lindex $xs end] + 0.42}]
    lassign [dict get $dev($name) low] l0 l1
    lassign [dict get $dev($name) high] h0 h1
    rect metal1 $x0 $l0 [expr {$xj + 0.13}] $l1
    rect metal1 $x0 $h0 [expr {$xj + 0.13}] $h1
    rect metal1 [expr {$xj - 0.13}] $l0 [expr {$xj + 0.13}] $h1
    return $xj
}

proc track {x0 x1 y} {
    rect metal2 [expr {min($x0, $x1) - 0.185}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.185}] [expr {$y + 0.13}]
}
proc column {x y0 y1} {
    set ya [expr {min($y0, $y1) - 0.17}]
    set yb [expr {max($y0, $y1) + 0.17}]
    if {$yb - $ya < 0.8} { set yb [expr {$ya + 0.8}] }
    rect metal3 [expr {$x - 0.17}] $ya [expr {$x + 0.17}] $yb
}

# a substrate or well tap bar with its metal1, from x0 to x1, centred on y
proc tap_bar {kind x0 x1 y} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $cont [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect locali $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect mcon [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect metal1 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}

# Pins are via1 spots on metal2 levels. Every (net, level) pair becomes one metal2
# track out to the net's metal3 column.
set pins {}
proc pin {net x y} {
    global pins
    via1 $x $y
    lappend pins [list $net $x $y]
}

# A row of units of one size: {instance fingers even_net odd_net gate_net ?extra_gap?}.
# Even stripes (the outer ones) take even_net. Returns {x_left x_right y_low y_high}.
proc row {type y w l gap units} {
    global dev padgap
    set widths {}
    set extra 0
    foreach unit $units {
        lappend widths [unit_width $l [lindex $unit 1]]
        if {[llength $unit] > 5} { set extra [expr {$extra + [lindex $unit 5]}] }
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $units] - 1) + $extra}]
    set x [expr {-$total / 2.0}]
    set sdnets {}
    set gatenets {}
    foreach unit $units {
        lassign $unit inst nf even odd gate
        foreach net [list $even $odd] { if {[lsearch $sdnets $net] < 0} { lappend sdnets $net } }
        if {[lsearch $gatenets $gate] < 0} { lappend gatenets $gate }
    }
    set levels [llength $sdnets]
    if {0.45 + 0.5 * ($levels - 1) > $w - 0.45} { error "row at $y: $levels nets do not fit in w=$w" }
    set ybot [expr {$y - $w / 2.0}]
    set g1 [lindex $padgap($type) 1]
    set i 0
    foreach unit $units {
        lassign $unit inst nf even odd gate extra
        if {$extra ne ""} { set x [expr {$x + $extra}] }
        set width [lindex $widths $i]
        set cx [snap5 [expr {$x + $width / 2.0}]]
        mos $type $inst $cx $y $w $l $nf
        set xs [dict get $dev($inst) xs]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $even : $odd}]
            set level [lsearch $sdnets $net]
            pin $net [lindex $xs $k] [expr {$ybot + 0.45 + 0.5 * $level}]
        }
        set xj [gate_strap $inst]
        set gy [expr {$ybot - $g1 - 0.55 - 0.5 * [lsearch $gatenets $gate]}]
        rect metal1 [expr {$xj - 0.13}] $gy [expr {$xj + 0.13}] [expr {$ybot - $g1}]
        pin $gate $xj $gy
        dict set dev($inst) left $x
        dict set dev($inst) right [expr {$x + $width}]
        set x [expr {$x + $width + $gap}]
        incr i
    }
    set ylow [expr {$ybot - $g1 - 0.55 - 0.5 * ([llength $gatenets] - 1) - 0.4}]
    set yhigh [expr {$y + $w / 2.0 + $g1}]
    return [list [expr {-$total / 2.0}] [expr {$total / 2.0}] $ylow $yhigh]
}

# a tap bar under units, tied to net at its left end
proc tap_under {kind net x0 x1 y} {
    tap_bar $kind $x0 $x1 $y
    pin $net [expr {$x0 + 0.2}] $y
}

# res_high_po units of one length side by side, strapped at both ends
proc res_array {name cx cy l nx topnet botnet} {
    generate sky130_fd_pr__res_high_po_0p35 $name $cx $cy w 0.35 l $l nx $nx guard 0
    set x0 [expr {$cx - ($nx - 1) * 0.83 / 2.0 - 0.125}]
    set x1 [expr {$cx + ($nx - 1) * 0.83 / 2.0 + 0.125}]
    set yt [expr {$cy + $l / 2.0 + 1.0}]
    set yb [expr {$cy - $l / 2.0 - 1.0}]
    rect metal1 $x0 [expr {$yt - 0.16}] $x1 [expr {$yt + 0.16}]
    rect metal1 $x0 [expr {$yb - 0.16}] $x1 [expr {$yb + 0.16}]
    pin $topnet [expr {$x0 + 0.13}] $yt
    pin $botnet [expr {$x0 + 0.13}] $yb
    return [list $x0 $x1 [expr {$yb - 1.1}] [expr {$yt + 1.1}]]
}

# tracks and columns for every pin; columns sit at the x that colx gives each net
proc wire_all {colx} {
    global pins
    set levels [dict create]
    foreach p $pins {
        lassign $p net x y
        dict lappend levels "$net $y" $x
    }
    # two nets on one level must not overlap, or their tracks short
    set reach [dict create]
    dict for {key xs} $levels {
        lassign $key net y
        set cx [dict get $colx $net]
        dict lappend reach $y [list $net [tcl::mathfunc::min $cx {*}$xs] [tcl::mathfunc::max $cx {*}$xs]]
    }
    dict for {y spans} $reach {
        foreach a $spans {
            foreach b $spans {
                lassign $a na a0 a1
                lassign $b nb b0 b1
                if {$na ne $nb && $a0 <= $b1 + 0.6 && $b0 <= $a1 + 0.6} {
                    error "tracks of $na and $nb overlap at y=$y"
                }
            }
        }
    }
    set spans [dict create]
    dict for {key xs} $levels {
        lassign $key net y
        set cx [dict get $colx $net]
        track [tcl::mathfunc::min $cx {*}$xs] [tcl::mathfunc::max $cx {*}$xs] $y
        via2 $cx $y
        dict lappend spans $net $y
    }
    dict for {net ys} $spans {
        column [dict get $colx $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    return $spans
}

# port labels on the columns' upper ends
proc label_ports {colx spans ports} {
    foreach net $ports {
        set x [dict get $colx $net]
        set y [tcl::mathfunc::max {*}[dict get $spans $net]]
        box values [u $x] [u $y] [u $x] [u $y]
        label $net FreeSans 0.2 0 0 0 c metal3
        port make
    }
}

# centre height for a row whose tap bar clears the level below by gap
proc next_row_y {below gap type w units} {
    global padgap
    set gates {}
    foreach unit $units { if {[lsearch $gates [lindex $unit 4]] < 0} { lappend gates [lindex $unit 4] } }
    return [snap5 [expr {$below + $gap + 1.25 + 0.4 + 0.5 * ([llength $gates] - 1) + 0.55 + [lindex $padgap($type) 1] + $w / 2.0}]]
}

# a row with its tap bar; PMOS rows get a well around both
proc tapped_row {type below gap w l spacing units net {span 0}} {
    set y [next_row_y $below $gap $type $w $units]
    set r [row $type $y $w $l $spacing $units]
    lassign $r xl xr yl yh
    set xl [expr {min($xl, -$span)}]
    set xr [expr {max($xr, $span)}]
    if {$type eq "nfet"} {
        tap_under p $net $xl $xr [expr {$yl - 0.3}]
    } else {
        tap_under n $net $xl $xr [expr {$yl - 0.3}]
        rect nwell [expr {$xl - 0.7}] [expr {$yl - 0.9}] [expr {$xr + 0.7}] [expr {$yh + 0.5}]
    }
    return [list $xl $xr [expr {$yl - 0.9}] [expr {$yh + 0.5}]]
}


# NMOS zone, bottom up
set ra [res_array xrsa -16 0 39.2 35 sinksa vssa]
set rb [res_array xrsb 16 0 39.2 35 sinksb vssa]
set r [tapped_row nfet [lindex $ra 3] 1.0 17.5 2 1.0 {{xsinka1 5 sinksa bota vbn} {xsinkb1 5 sinksb botb vbn} {xsinkb2 5 sinksb botb vbn} {xsinka2 5 sinksa bota vbn}} vssa]
set r [tapped_row nfet [lindex $r 3] 1.0 10 1 1.0 {{xcasna1 3 bota outn vbnc} {xcasnb1 3 botb outp vbnc} {xcasna2 3 bota outn vbnc} {xcasnb2 3 botb outp vbnc} {xcasna3 3 bota outn vbnc} {xcasnb3 3 botb outp vbnc}} vssa]
set r [tapped_row nfet [lindex $r 3] 1.0 6 0.15 1.0 {{xchd1 1 vssa vssa vssa} {xch1 2 outp vgp chp} {xch3 2 outp vgn chn} {xch4 2 outn vgp chn} {xch2 2 outn vgn chp} {xchd2 1 vssa vssa vssa}} vssa]
set r [tapped_row nfet [lindex $r 3] 1.0 5 0.25 1.0 {{xcmp 16 cmsa cmsum vgp} {xcmra 16 cmsa cmref vref} {xcmrb 16 cmsb cmref vref} {xcmn 16 cmsb cmsum vgn}} vssa]
set r [tapped_row nfet [lindex $r 3] 1.0 10 4 1.0 {{xcmta 2 vssa cmsa vbn0} {xcmtb 2 vssa cmsb vbn0}} vssa]

# input pair: common centroid in two rows, dummies at the ends, well on the tail
set r [tapped_row pfet [lindex $r 3] 2.0 10 0.5 1.0 {{xind1 1 tail tail tail} {xinp1 9 tail bota inp} {xinn1 9 tail botb inn} {xind2 1 tail tail tail}} tail]
set r [tapped_row pfet [lindex $r 3] -0.5 10 0.5 1.0 {{xind3 1 tail tail tail} {xinn2 9 tail botb inn} {xinp2 9 tail bota inp} {xind4 1 tail tail tail}} tail]

# aux pair: A | B B | A, each half in wells on its own source
set units {{xauxp1 10 auxsa botb auxp} {xauxn1 10 auxsb bota auxn 2.5} {xauxn2 10 auxsb bota auxn} {xauxp2 10 auxsa botb auxp 2.5}}
set y [next_row_y [lindex $r 3] 2.7 pfet 10 $units]
set ra [row pfet $y 10 0.18 1.0 $units]
lassign $ra xl xr yl yh
# The a-side taps sit one level lower, so that their track passes under the b-side tap.
foreach {first last net drop} {xauxp1 xauxp1 auxsa 0.7 xauxn1 xauxn2 auxsb 0 xauxp2 xauxp2 auxsa 0.7} {
    set x0 [dict get $dev($first) left]
    set x1 [dict get $dev($last) right]
    tap_under n $net $x0 $x1 [expr {$yl - 0.3 - $drop}]
    rect nwell [expr {$x0 - 0.7}] [expr {$yl - 1.6}] [expr {$x1 + 0.7}] [expr {$yh + 0.5}]
}
set r [list $xl $xr [expr {$yl - 1.6}] [expr {$yh + 0.5}]]

# degeneration between the aux sources, beside the aux pair
set rd [res_array xrdeg [expr {$xr + 4.0}] [expr {($yl + $yh) / 2.0}] 14.1 1 auxsa auxsb]

# vdda well: tail, top sources, aux tails, CMFB top sources, PMOS cascodes
# Its tap bars span the widest row, for the 15 um latch-up distance to every p-diffusion.
set span 43.0
set r [tapped_row pfet [expr {max([lindex $r 3], [lindex $rd 3])}] 2.0 20 4 1.0 {{xtail1 10 vdda tail vbp} {xtail2 9 vdda tail vbp}} vdda $span]
set r [tapped_row pfet [lindex $r 3] -0.5 20 4 1.0 {{xtail3 9 vdda tail vbp} {xtail4 10 vdda tail vbp}} vdda $span]
set r [tapped_row pfet [lindex $r 3] -0.5 20 4 1.0 {{xtopa1 4 vdda topa vbp} {xtopb1 3 vdda topb vbp} {xtopb2 4 vdda topb vbp} {xtopa2 3 vdda topa vbp}} vdda $span]
set r [tapped_row pfet [lindex $r 3] -0.5 20 4 1.0 {{xtaila1 4 vdda auxsa vbp} {xtailb1 3 vdda auxsb vbp} {xtailb2 4 vdda auxsb vbp} {xtaila2 3 vdda auxsa vbp}} vdda $span]
set r [tapped_row pfet [lindex $r 3] -0.5 5 2 1.0 {{xtopca1 3 vdda topa cmref} {xtopcb1 3 vdda topb cmref} {xtopcb2 3 vdda topb cmref} {xtopca2 3 vdda topa cmref}} vdda $span]
set r [tapped_row pfet [lindex $r 3] -0.5 10 1 1.0 {{xcaspa1 3 topa outn npc} {xcaspb1 3 topb outp npc} {xcaspa2 3 topa outn npc} {xcaspb2 3 topb outp npc} {xcaspa3 3 topa outn npc} {xcaspb3 3 topb outp npc}} vdda $span]

# columns: a-side nets to the left, their b-side twins mirrored to the right
set left {outn bota sinksa topa auxsa vgp cmsa inp auxp chp vssa tail vbn npc vbn0 cmsum}
set right {outp botb sinksb topb auxsb vgn cmsb inn auxn chn vdda vbp vbnc vref cmref}
set xmin 0
set xmax 0
foreach name [array names dev] {
    set xs [dict get $dev($name) xs]
    set xmin [expr {min($xmin, [lindex $xs 0])}]
    set xmax [expr {max($xmax, [lindex $xs end])}]
}
set colx [dict create]
set k 0
foreach net $left { dict set colx $net [snap5 [expr {$xmin - 3.0 - $k * 0.8}]]; incr k }
set k 0
foreach net $right { dict set colx $net [snap5 [expr {$xmax + 3.0 + $k * 0.8}]]; incr k }
set spans [wire_all $colx]
label_ports $colx $spans {vdda vssa inp inn auxp auxn chp chn vgp vgn vbn vbp vbnc npc vbn0 vref cmsum cmref}

# The GDS goes out first, because loading the full DRC style also changes the CIF
# output style, and a GDS written after it lacks the high-resistance poly marker.
file mkdir build/layout
gds write build/layout/transconductor_core.gds

# Magic's own rules; a fault removes the GDS again
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set faults [drc list count total]
if {$faults != 0} {
    foreach {why boxes} [drc listall why] { puts "DRC: $why at [lrange $boxes 0 1]" }
    puts "transconductor_core: $faults DRC faults"
    file delete build/layout/transconductor_core.gds
    exit 1
}
quit -noprompt
