# ============================================================================
# vernier.tcl: vernier core layout, 15 stages interleaved in pairs
# ============================================================================

# ---------------------------------------------------------------- device sizes
# Copied from xschem/dcell.sch and xschem/vernier.sch. W is the total width,
# units are parallel copies (mult), all in um.
#          L     W     fingers units  threshold
array set size {
    MPS  {0.50  18    4  1   std}
    MP   {0.35  6     1  1   lvt}
    MN   {0.15  3.5   1  1   lvt}
    MNS  {0.50  6     2  1   std}
    MLP  {0.35  0.42  1  10  lvt}
    MLN  {0.35  0.42  1  10  lvt}
    MCP  {0.35  0.42  1  1   lvt}
    MCN  {0.57  0.42  1  1   lvt}
    MYP  {0.15  0.84  1  1   std}
    MYN  {0.15  0.42  1  1   std}
    MBP  {0.15  1     1  1   std}
    MBN  {0.15  1     1  1   std}
    MSP  {0.15  2     1  1   std}
    MSN  {0.15  1     1  1   std}
    MIP  {0.15  2     1  1   std}
    MIN  {0.15  1     1  1   std}
    MXP  {0.35  3     1  1   lvt}
    MXN  {0.15  0.84  1  1   lvt}
    MOP  {0.35  7     2  1   lvt}
    MON  {0.15  2     1  1   lvt}
}

# ---------------------------------------------------------------- floor plan
# A comb bar stands 0.34 um off its diffusion, so that a strap's contact on
# the bar clears the li of the strips below it (li.3).
set strip    0.29
set gap      0.60
set dcgap    0.40
set pitch    0.60
set standoff 0.34
set railN    {0.00 0.60}

proc fingerw {name} {
    lassign $::size($name) l w nf
    return [expr {$w / double($nf)}]
}
proc gates {name} {
    lassign $::size($name) l w nf units
    return [expr {$nf * $units}]
}
proc span {name {count {}}} {
    lassign $::size($name) l
    if {$count eq ""} {set count [gates $name]}
    return [expr {$count * ($l + $::strip) + $::strip}]
}
proc max {args} {tcl::mathfunc::max {*}$args}
proc min {args} {tcl::mathfunc::min {*}$args}
proc sideof {name} {
    expr {$name eq "MPS" || [string index $name end] eq "P" ? "p" : "n"}
}

set tallN 0
set tallP 0
foreach name [array names size] {
    if {[sideof $name] eq "n"} {
        set tallN [max $tallN [fingerw $name]]
    } else {
        set tallP [max $tallP [fingerw $name]]
    }
}
set yN [expr {[lindex $railN 1] + 0.6 + $tallN}]

# Channel rows between the two bands, bottom to top. The P dC units of a pair
# are crossed, so the first stage's S runs on SX past the second stage's unit.
# Supply lines on GUARDN and GUARDP part the bias rails from the select and
# code tracks, whose level follows CODE (see the shields below).
set rows {SN GN VBNF GUARDN SB S SX C0 C1 T GUARDP VBPF GP SP}
set y [expr {$yN + 0.5}]
foreach row $rows {
    set row_y($row) $y
    set y [expr {$y + $pitch}]
}
set yP [expr {$y - $pitch + 0.5}]

# Gate bars of the signal path sit next to their diffusion, so that no gate
# line of a node crosses the channel.
set row_y(NB) [expr {$yN + $standoff}]
set row_y(PB) [expr {$yP - $standoff}]

set topP [expr {$yP + $tallP}]
set railP [list [expr {$topP + 0.4}] [expr {$topP + 1.0}]]

# Slots of a cell: n device, p device
set slots {
    {MBN MBP}
    {MSN MSP}
    {MNS MPS}
    {MN  MP}
    {MYN MYP}
}
foreach slot $slots {
    lassign $slot n p
    lappend slotw [max [span $n] [span $p]]
}

# Slot left edges of a cell from x with its slots in the given order, then
# its right end
proc slotsat {x order} {
    foreach i $order {
        set x [expr {$x + $::gap}]
        set at($i) $x
        set x [expr {$x + [lindex $::slotw $i]}]
    }
    return [list $at(0) $at(1) $at(2) $at(3) $at(4) $x]
}

# Load block of m stages from x. A pair's block holds, left to right, half
# the first stage's units, a dC slot, the second stage's units, a dC slot and
# the first stage's other half (ABBA). The N dC units sit in stage order and
# the P ones crossed, so both stages' loads and dC share the block's centre.
# Returns the parts (kind, N and P owner, units, left edge, width) and the
# right end.
proc blockplan {x m} {
    lassign $::size(MLN) l w nf units
    set half [expr {($units + 1) / 2}]
    set rest [expr {$units - $half}]
    if {$m == 1} {
        set plan [list [list units 0 0 $half] {dc 0 0 1} [list units 0 0 $rest]]
    } else {
        set plan [list [list units 0 0 $half] {dc 0 1 1} [list units 1 1 $units] {dc 1 0 1} [list units 0 0 $rest]]
    }
    set parts {}
    foreach part $plan {
        lassign $part kind n p count
        if {$count == 0} continue
        if {$kind eq "dc"} {
            set width [max [span MCN] [span MCP]]
        } else {
            set width [max [span MLN $count] [span MLP $count]]
        }
        lappend parts [list $kind $n $p $count $x $width]
        set x [expr {$x + $width + $::dcgap}]
    }
    return [list $parts [expr {$x - $::dcgap}]]
}

# ---------------------------------------------------------------- drawing helpers
proc um {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Every m1 shape is kept with its net, so that a short between two nets is
# reported here by place instead of as an LVS mismatch.
set metal1 {}
proc m1 {net x0 y0 x1 y1} {
    lappend ::metal1 [list $net $x0 $y0 $x1 $y1]
    rect m1 $x0 $y0 $x1 $y1
}

# Track: one m2 segment a net, on its row. A net that needs a second segment on
# another row gives that segment a key of its own.
proc hook {net row x {key {}}} {
    if {$key eq ""} {set key $net}
    set y $::row_y($row)
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    m1 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    foreach other [expr {[info exists ::hooks($net)] ? $::hooks($net) : {}}] {
        if {abs($other - $x) < 0.8} {
            m1 $net [expr {min($x, $other)}] [expr {$y - 0.16}] [expr {max($x, $other)}] [expr {$y + 0.16}]
        }
    }
    lappend ::hooks($net) $x
    if {[info exists ::track($key)]} {
        lassign $::track($key) r x0 x1
        set ::track($key) [list $row [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set ::track($key) [list $row $x $x]
    }
}
proc reach {net x} {
    lassign $::track($net) row x0 x1
    set ::track($net) [list $row [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
}

# Stub from a diffusion strip to its net's track
proc stub {net side x row} {
    set ym [expr {$side eq "n" ? $::yN - 0.2 : $::yP + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$ym - 0.085}] [expr {$x + 0.085}] [expr {$ym + 0.085}]
    set yt $::row_y($row)
    m1 $net [expr {$x - 0.115}] [expr {$ym < $yt ? $ym - 0.145 : $yt - 0.16}] [expr {$x + 0.115}] [expr {$ym < $yt ? $yt + 0.16 : $ym + 0.145}]
    hook $net $row $x
}

# Poly contact with its li and m1 pads
proc contact {net x y {metal 1}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.185}] [expr {$x + 0.165}] [expr {$y + 0.185}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    if {!$metal} return
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    m1 $net [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# One diffusion with its gates, left edge x. Returns its side, strip centres,
# gate edges and diffusion bottom and top. The n band hangs from yN and the p
# band stands on yP.
proc device {name x {units {}}} {
    lassign $::size($name) l w nf count
    if {$units ne ""} {set count $units}
    set fw [fingerw $name]
    set n [expr {$nf * $count}]
    set side [sideof $name]
    if {$side eq "n"} {
        set y0 [expr {$::yN - $fw}]; set y1 $::yN
        set diff ndiff; set cont ndc
    } else {
        set y0 $::yP; set y1 [expr {$::yP + $fw}]
        set diff pdiff; set cont pdc
    }
    set len [span $name $n]
    rect $diff $x $y0 [expr {$x + $len}] $y1
    set strips {}
    set edges {}
    for {set i 0} {$i <= $n} {incr i} {
        set cx [expr {$x + $i * ($::strip + $l) + $::strip / 2.0}]
        rect $cont [expr {$cx - 0.085}] [expr {$y0 + 0.08}] [expr {$cx + 0.085}] [expr {$y1 - 0.08}]
        rect li [expr {$cx - 0.085}] $y0 [expr {$cx + 0.085}] $y1
        lappend strips $cx
        if {$i < $n} {
            set gx [expr {$x + $i * ($l + $::strip) + $::strip}]
            rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] [expr {$y1 + 0.13}]
            if {[lindex $::size($name) 4] eq "lvt"} {
                rect [expr {$side eq "n" ? "nfetlvt" : "pfetlvt"}] $gx $y0 [expr {$gx + $l}] $y1
            }
            lappend edges [list $gx [expr {$gx + $l}]]
        }
    }
    return [list $side $strips $edges $y0 $y1]
}

# Strip to its rail
proc torail {side x} {
    if {$side eq "n"} {
        rect li [expr {$x - 0.085}] [lindex $::railN 0] [expr {$x + 0.085}] $::yN
    } else {
        rect li [expr {$x - 0.085}] $::yP [expr {$x + 0.085}] [lindex $::railP 1]
    }
}

# Gates to a bar on a row, the bar to a contact at x
proc gatebar {device row x} {
    lassign $device side strips edges y0 y1
    set y $::row_y($row)
    set end [expr {$y > $y1 ? $y1 : $y0}]
    set left $x
    set right $x
    foreach edge $edges {
        lassign $edge g0 g1
        rect poly $g0 [min $y $end] $g1 [max $y $end]
        set left [min $left $g0]
        set right [max $right $g1]
    }
    rect poly $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
}

# Devices of one slot, with their strips joined by net
proc pair {n p x nets} {
    set dn [device $n $x]
    set dp [device $p $x]
    foreach d [list $dn $dp] netlist $nets {
        lassign $d side strips
        foreach s $strips net $netlist {
            if {$net in {VDD VSS}} {
                torail $side $s
            } elseif {$net ne "-"} {
                stub [lindex $net 0] $side $s [lindex $net 1]
            }
        }
    }
    return [list $dn $dp]
}

# ---------------------------------------------------------------- cells
# Every device is drawn in one orientation. A cell takes its slot edges, its
# chain position p (which sets the track row of its output, C0 or C1) and the
# track row of its S. It returns what its load block needs: SB, S, the S row,
# the right edge of its tap inverter's gate, and its node with the node's row.
proc chainrow {p} {return [expr {$p % 2 ? "C1" : "C0"}]}

proc cell {kind index at p srow} {
    global gap row_y
    foreach i {0 1 2 3 4} value $at {set sx($i) $value}
    set pad [expr {$gap / 2.0}]
    set A  A$p
    set Y  A[expr {$p + 1}]
    set yrow [chainrow $p]
    set arow [chainrow [expr {$p - 1}]]
    set SB SB$index
    set S  S$index

    if {$kind eq "dummy"} {
        foreach i {0 1 2 3 4} slot $::slots {
            lassign $slot nname pname
            foreach d [list [device $nname $sx($i)] [device $pname $sx($i)]] row {NB PB} {
                lassign $d side strips
                foreach s $strips {torail $side $s}
                dummygate $d $row [expr {$sx($i) - $pad}]
            }
        }
        return dummy
    }

    # select drivers
    if {$kind eq "stage"} {
        lassign [pair MBN MBP $sx(0) [list [list VSS [list $SB SB]] [list VDD [list $SB SB]]]] dn dp
        gatebar $dn GN [expr {$sx(0) - $pad}]
        gatebar $dp GN [expr {$sx(0) - $pad}]
        riser T$index [expr {$sx(0) - $pad}] T
        reach T$index [expr {$sx(1) + 0.5}]

        lassign [pair MSN MSP $sx(1) [list [list VSS [list $S $srow]] [list VDD [list $S $srow]]]] dn dp
        gatebar $dn GN [expr {$sx(1) - $pad}]
        gatebar $dp GN [expr {$sx(1) - $pad}]
        riser $SB [expr {$sx(1) - $pad}] SB
    }

    # starve devices
    set dn [device MNS $sx(2)]
    set dp [device MPS $sx(2)]
    foreach s [lindex $dn 1] net {VSS SN VSS} {
        if {$net eq "VSS"} {torail n $s} else {stub SN$index n $s SN}
    }
    set k 0
    foreach s [lindex $dp 1] {
        if {$k % 2} {stub SP$index p $s SP} else {torail p $s}
        incr k
    }
    gatebar $dn GN [expr {$sx(2) - $pad}]
    riser VBNF [expr {$sx(2) - $pad}] VBNF
    gatebar $dp GP [expr {$sx(2) - $pad}]
    riser VBPF [expr {$sx(2) - $pad}] VBPF GP

    # inverter
    lassign [pair MN MP $sx(3) [list [list [list SN$index SN] [list $Y $yrow]] \
                                     [list [list SP$index SP] [list $Y $yrow]]]] dn dp
    gatebar $dn NB [expr {$sx(3) - $pad}]
    gatebar $dp PB [expr {$sx(3) - $pad}]
    joined $A [expr {$sx(3) - $pad}] $arow

    # the lead-out node also runs on T to the output stages, from its P stub
    if {$kind eq "last"} {hook $Y T [lindex $dp 1 1] LASTY}

    # tap inverter, its output joined straight across the channel
    lassign [pair MYN MYP $sx(4) {{VSS -} {VDD -}}] dn dp
    set yb [lindex $dn 1 1]
    rect mcon [expr {$yb - 0.085}] [expr {$::yN - 0.285}] [expr {$yb + 0.085}] [expr {$::yN - 0.115}]
    rect mcon [expr {$yb - 0.085}] [expr {$::yP + 0.115}] [expr {$yb + 0.085}] [expr {$::yP + 0.285}]
    m1 [expr {$kind eq "last" ? "LASTB" : "YB$index"}] [expr {$yb - 0.115}] [expr {$::yN - 0.345}] [expr {$yb + 0.115}] [expr {$::yP + 0.345}]
    gatebar $dn NB [expr {$sx(4) - $pad}]
    gatebar $dp PB [expr {$sx(4) - $pad}]
    joined $Y [expr {$sx(4) - $pad}] $yrow

    set comb [lindex $dn 2 0 1]

    # lead and last hold dC out, S low and SB high
    if {$kind ne "stage"} {
        set SB HOLD$index
        set S  DROP$index
        set up [expr {$sx(0) + 0.365}]
        set dn [expr {$sx(1) + 0.365}]
        hook $SB SB $up
        m1 $SB [expr {$up - 0.115}] $row_y(SB) [expr {$up + 0.115}] [lindex $::railP 0]
        hook $S $srow $dn
        m1 $S [expr {$dn - 0.115}] [lindex $::railN 1] [expr {$dn + 0.115}] $row_y($srow)
    }
    return [list $SB $S $srow $comb $Y $yrow]
}

# A contact on the gate row and its stub to the net's track
proc riser {net x row {from GN}} {
    set y $::row_y($from)
    contact $net $x $y
    set yt $::row_y($row)
    m1 $net [expr {$x - 0.115}] [expr {min($y, $yt)}] [expr {$x + 0.115}] [expr {max($y, $yt)}]
    hook $net $row $x
}

# Contacts on both gate bars, joined across the channel and to the track
proc joined {net x row} {
    contact $net $x $::row_y(NB)
    contact $net $x $::row_y(PB)
    m1 $net [expr {$x - 0.115}] $::row_y(NB) [expr {$x + 0.115}] $::row_y(PB)
    hook $net $row $x
}

# Dummy gates: n gates to VSS, p gates to VDD
proc dummygate {device row x} {
    gatebar $device $row $x
    lassign $device side
    set y $::row_y($row)
    contact DUMMY$side $x $y 0
    if {$side eq "n"} {
        rect li [expr {$x - 0.085}] [lindex $::railN 0] [expr {$x + 0.085}] $y
    } else {
        rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] [lindex $::railP 1]
    }
}

# Node loads and dC of one or two stages, laid out by blockplan. Each run of
# one stage's gates in a band shares a poly bar. The run at the block's left
# end comes from the first stage's tap inverter, and every other run is
# strapped across the channel to the stage's node: from the middle of its
# units for the first stage, and from their right end, next to its own cell,
# for the second.
proc loads {x members} {
    lassign [blockplan $x [llength $members]] parts
    set drawn {}
    foreach side {N P} {
        set k 0
        foreach part $parts {
            lassign $part kind n p count at width
            set owner [expr {$side eq "N" ? $n : $p}]
            set name [expr {$kind eq "dc" ? "MC$side" : "ML$side"}]
            if {$kind eq "dc"} {set count {}}
            set d [device $name [expr {$at + ($width - [span $name $count]) / 2.0}] $count]
            lappend drawn $d $kind $owner $k
            incr k
        }
    }

    foreach {d kind owner k} $drawn {
        lassign $d side strips
        foreach s $strips {
            if {$kind eq "units" || $members eq "dummy"} {
                torail $side $s
            } else {
                lassign [lindex $members $owner] SB S srow
                if {$side eq "n"} {stub $SB n $s SB} else {stub $S p $s $srow}
            }
        }
    }
    if {$members eq "dummy"} {
        foreach {d kind owner k} $drawn {
            lassign $d side
            dummygate $d [expr {$side eq "n" ? "NB" : "PB"}] [expr {$x - $::gap / 2.0}]
        }
        return
    }

    # runs of one stage's gates in a band
    set runs {}
    foreach {d kind owner k} $drawn {
        lassign [lindex $runs end] side holder
        if {$runs eq "" || [lindex $d 0] ne $side || $owner != $holder} {
            lappend runs [list [lindex $d 0] $owner $k {} [lindex $d 3] [lindex $d 4] {}]
        }
        set run [lindex $runs end]
        lset run 3 [concat [lindex $run 3] [lindex $d 2]]
        if {$kind eq "units"} {
            lassign [lindex $parts $k] kind n p count at width
            set middle [expr {$at + $width / 2.0}]
            set end [expr {$middle + ([span MLN $count] - $::strip) / 2.0}]
            lset run 6 [expr {$owner == 0 ? $middle : $end}]
        }
        lset runs end $run
    }

    # each run to the tap or to a strap
    set straps {}
    foreach run $runs {
        lassign $run side owner first edges y0 y1 strap
        if {$first == 0 && $owner == 0} {
            set to [lindex $members 0 3]
        } else {
            set to $strap
            dict set straps $strap $owner
        }
        gatebar [list $side {} $edges $y0 $y1] [expr {$side eq "n" ? "NB" : "PB"}] $to
    }
    dict for {strap owner} $straps {
        lassign [lindex $members $owner] SB S srow comb Y yrow
        joined $Y $strap $yrow
    }
}

# Buffer column: an inverter whose strips alternate between its rail and its
# output, for the input buffer and the output stages
proc buffer {n p x in out outrow} {
    global row_y gap
    set pad [expr {$gap / 2.0}]
    set nets {}
    foreach device [list $n $p] rail {VSS VDD} {
        set strips {}
        for {set i 0} {$i <= [gates $device]} {incr i} {
            lappend strips [expr {$i % 2 ? [list $out $outrow] : $rail}]
        }
        lappend nets $strips
    }
    lassign [pair $n $p [expr {$x + $gap}] $nets] dn dp
    gatebar $dn GN [expr {$x + $pad}]
    gatebar $dp GN [expr {$x + $pad}]
    riser $in [expr {$x + $pad}] T
    return [expr {$x + $gap + [max [span $n] [span $p]]}]
}

# One cell and its own load block
proc single {kind index x p} {
    set at [slotsat $x {0 1 2 3 4}]
    set block [expr {[lindex $at 5] + $::gap}]
    loads $block [list [cell $kind $index [lrange $at 0 4] $p S]]
    return [lindex [blockplan $block 1] end]
}

# Two stages about one shared load block. The second cell is mirrored but
# for its inverter, which stays next to the block to keep the first node short.
proc twin {first second x p} {
    set at [slotsat $x {0 1 2 3 4}]
    set block [expr {[lindex $at 5] + $::gap}]
    set mirror [slotsat [lindex [blockplan $block 2] end] {3 4 2 1 0}]
    set a [cell {*}$first [lrange $at 0 4] $p SX]
    set b [cell {*}$second [lrange $mirror 0 4] [expr {$p + 1}] S]
    loads $block [list $a $b]
    return [lindex $mirror 5]
}

# ---------------------------------------------------------------- row
drc off
file mkdir build/layout
file delete -force build/layout/vernier.mag
load vernier -silent

# Input buffer, dummy, lead-in cell, pairs (1, 2) to (15, lead-out), dummy and
# output driver. Each pair holds an odd and an even stage, whose falling and
# rising cell edges then share one centroid.
set x [buffer MIN MIP 0.6 IN A1 C0]
set x [single dummy 0 $x 0]
set x [single lead lead $x 1]
set cells {}
for {set k 1} {$k <= 15} {incr k} {lappend cells [list stage $k]}
lappend cells {last last}
set p 2
foreach {first second} $cells {
    set x [twin $first $second $x $p]
    incr p 2
}
set x [single dummy 0 $x $p]
set x [buffer MXN MXP $x LASTY OUTB T]
set x [buffer MON MOP $x OUTB OUT SB]
set right [expr {$x + $gap}]

# ---------------------------------------------------------------- rails and taps
lassign $railN v0 v1
rect psd  0.1 [expr {$v0 + 0.05}] [expr {$right - 0.1}] [expr {$v1 - 0.05}]
rect psc  0.3 [expr {$v0 + 0.215}] [expr {$right - 0.3}] [expr {$v1 - 0.215}]
rect li   0.1 $v0 [expr {$right - 0.1}] $v1
rect mcon 0.3 [expr {$v0 + 0.215}] [expr {$right - 0.3}] [expr {$v1 - 0.215}]
rect m1   0.0 $v0 $right $v1
lassign $railP v0 v1
rect nwell -0.2 [expr {$yP - 0.4}] [expr {$right + 0.2}] [expr {$v1 + 0.3}]
rect nsd  0.1 [expr {$v0 + 0.05}] [expr {$right - 0.1}] [expr {$v1 - 0.05}]
rect nsc  0.3 [expr {$v0 + 0.215}] [expr {$right - 0.3}] [expr {$v1 - 0.215}]
rect li   0.1 $v0 [expr {$right - 0.1}] $v1
rect mcon 0.3 [expr {$v0 + 0.215}] [expr {$right - 0.3}] [expr {$v1 - 0.215}]
rect m1   0.0 $v0 $right $v1

# ---------------------------------------------------------------- bias rail shields
# Each bias rail runs the length of the row beside SB or T, which sit at VDD
# or VSS with the code. Without a line between them a supply edge reached VBNF
# through about 22 fF in a code-0 lane and not in a code-15 lane. VBNF is
# shielded by VSS and VBPF by VDD, the rails they are decoupled to, each line
# tied to its rail at both ends of the row.
foreach {net row} {VSS GUARDN VDD GUARDP} {
    foreach x [list 0.3 [expr {$right - 0.3}]] {
        hook $net $row $x
        if {$net eq "VSS"} {
            m1 VSS [expr {$x - 0.115}] [lindex $railN 1] [expr {$x + 0.115}] $row_y($row)
        } else {
            m1 VDD [expr {$x - 0.115}] $row_y($row) [expr {$x + 0.115}] [lindex $railP 0]
        }
    }
}

# ---------------------------------------------------------------- tracks
foreach net {VBNF VBPF} {reach $net 0.3; reach $net [expr {$right - 0.3}]}
reach IN 0.16
reach OUT [expr {$right - 0.3}]
foreach net [array names track] {
    lassign $track($net) row x0 x1
    set y $row_y($row)
    rect m2 [expr {$x0 - 0.16}] [expr {$y - 0.16}] [expr {$x1 + 0.16}] [expr {$y + 0.16}]
}

# ---------------------------------------------------------------- m1 check
set shorts 0
foreach a $metal1 {
    lassign $a na ax0 ay0 ax1 ay1
    foreach b $metal1 {
        lassign $b nb bx0 by0 bx1 by1
        if {$na >= $nb} continue
        if {$ax0 < $bx1 + 0.14 && $bx0 < $ax1 + 0.14 && $ay0 < $by1 + 0.14 && $by0 < $ay1 + 0.14} {
            puts "m1 too close: $na and $nb at [format %.3f,%.3f $ax0 $ay0]"
            incr shorts
        }
    }
}

# ---------------------------------------------------------------- ports
proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
set i 1
pin IN m2 0.16 $row_y(T) $i; incr i
pin OUT m2 [expr {$right - 0.3}] $row_y(SB) $i; incr i
for {set k 15} {$k >= 1} {incr k -1} {
    lassign $track(T$k) row x0 x1
    pin "T\[$k\]" m2 $x1 $row_y(T) $i; incr i
}
pin VBNF m2 0.3 $row_y(VBNF) $i; incr i
pin VBPF m2 0.3 $row_y(VBPF) $i; incr i
pin VDD m1 0.3 [expr {([lindex $railP 0] + [lindex $railP 1]) / 2}] $i; incr i
pin VSS m1 0.3 [expr {([lindex $railN 0] + [lindex $railN 1]) / 2}] $i

# ---------------------------------------------------------------- check and write
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "size: [format %.2f $right] x [format %.2f [expr {[lindex $railP 1] + 0.3}]] um"
puts "m1 shorts: $shorts"
puts "drc: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    foreach b [lrange $boxes 0 3] {puts "    [lmap v $b {format %.3f [expr {$v / 200.0}]}]"}
}
save build/layout/vernier
gds write build/layout/vernier.gds
quit -noprompt
