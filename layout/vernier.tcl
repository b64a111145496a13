# ============================================================================
# vernier.tcl: vernier core layout, 15 stages in one row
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
    MOP  {0.15  2     1  1   std}
    MON  {0.15  1     1  1   std}
}

# ---------------------------------------------------------------- floor plan
set strip   0.29
set gap     0.60
set dcgap   0.40
set pitch   0.60
set railN   {0.00 0.60}

proc fingerw {name} {
    lassign $::size($name) l w nf
    return [expr {$w / double($nf)}]
}
proc gates {name} {
    lassign $::size($name) l w nf units
    return [expr {$nf * $units}]
}
proc span {name} {
    lassign $::size($name) l
    return [expr {[gates $name] * ($l + $::strip) + $::strip}]
}
proc max {args} {tcl::mathfunc::max {*}$args}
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

# Channel rows between the two bands, bottom to top
set rows {SN GN VBNF SB S C0 C1 T VBPF GP SP}
set y [expr {$yN + 0.5}]
foreach row $rows {
    set row_y($row) $y
    set y [expr {$y + $pitch}]
}
set yP [expr {$y - $pitch + 0.5}]

# Gate bars of the signal path sit next to their diffusion, so that no gate
# line of a node crosses the channel.
set row_y(NB) [expr {$yN + 0.3}]
set row_y(PB) [expr {$yP - 0.3}]

set topP [expr {$yP + $tallP}]
set railP [list [expr {$topP + 0.4}] [expr {$topP + 1.0}]]

# Slots of a column: n device, p device, left edge
set slots {
    {MBN MBP}
    {MSN MSP}
    {MNS MPS}
    {MN  MP}
    {MYN MYP}
    {MLN MLP}
}
proc loadspan {n} {
    lassign $::size($n) l w nf units
    set dc [max [span MCN] [span MCP]]
    return [expr {$units * ($l + $::strip) + 2 * $::strip + $::dcgap * 2 + $dc}]
}
set x 0
foreach slot $slots {
    lassign $slot n p
    set x [expr {$x + $gap}]
    lappend slotx $x
    if {$n eq "MLN"} {
        set width [max [loadspan MLN] [loadspan MLP]]
    } else {
        set width [max [span $n] [span $p]]
    }
    set x [expr {$x + $width}]
}
set colw $x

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

# Track: one m2 segment a net, on its row
proc hook {net row x} {
    set y $::row_y($row)
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    m1 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    foreach other [expr {[info exists ::hooks($net)] ? $::hooks($net) : {}}] {
        if {abs($other - $x) < 0.8} {
            m1 $net [expr {min($x, $other)}] [expr {$y - 0.16}] [expr {max($x, $other)}] [expr {$y + 0.16}]
        }
    }
    lappend ::hooks($net) $x
    if {[info exists ::track($net)]} {
        lassign $::track($net) r x0 x1
        set ::track($net) [list $row [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set ::track($net) [list $row $x $x]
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

# One diffusion with its gates, left edge x. Returns strip centres and gate
# edges. The n band hangs from yN and the p band stands on yP.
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
    set len [expr {$n * ($l + $::strip) + $::strip}]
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
    return [list $side $strips $edges]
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
    lassign $device side strips edges
    set y $::row_y($row)
    set end [expr {$side eq "n" ? $::yN : $::yP}]
    set right $x
    foreach edge $edges {
        lassign $edge g0 g1
        rect poly $g0 [expr {min($y, $end)}] $g1 [expr {max($y, $end)}]
        set right [max $right $g1]
    }
    rect poly $x [expr {$y - 0.1}] $right [expr {$y + 0.1}]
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
# Every column is drawn alike and in one orientation, so odd and even stages
# (falling and rising cell edges) alternate along the row. The chain position
# p of a column sets the track row of its output (C0, C1).
proc chainrow {p} {return [expr {$p % 2 ? "C1" : "C0"}]}

proc column {kind x0 index p} {
    global slotx gap row_y
    foreach i {0 1 2 3 4 5} {set sx($i) [expr {$x0 + [lindex $slotx $i]}]}
    set pad [expr {$gap / 2.0}]
    set A  A$p
    set Y  A[expr {$p + 1}]
    set yrow [chainrow $p]
    set arow [chainrow [expr {$p - 1}]]
    set SB SB$index
    set S  S$index

    if {$kind eq "dummy"} {
        foreach i {0 1 2 3 4} slot [lrange $::slots 0 4] {
            lassign $slot nname pname
            foreach d [list [device $nname $sx($i)] [device $pname $sx($i)]] row {NB PB} {
                lassign $d side strips
                foreach s $strips {torail $side $s}
                dummygate $d $row [expr {$sx($i) - $pad}]
            }
        }
        loads $sx(5) dummy
        return
    }

    # select drivers
    if {$kind eq "stage"} {
        lassign [pair MBN MBP $sx(0) [list [list VSS [list $SB SB]] [list VDD [list $SB SB]]]] dn dp
        gatebar $dn GN [expr {$sx(0) - $pad}]
        gatebar $dp GN [expr {$sx(0) - $pad}]
        riser T$index [expr {$sx(0) - $pad}] T
        reach T$index [expr {$sx(1) + 0.5}]

        lassign [pair MSN MSP $sx(1) [list [list VSS [list $S S]] [list VDD [list $S S]]]] dn dp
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

    # tap inverter, its output joined straight across the channel
    lassign [pair MYN MYP $sx(4) {{VSS -} {VDD -}}] dn dp
    set yb [lindex $dn 1 1]
    rect mcon [expr {$yb - 0.085}] [expr {$::yN - 0.285}] [expr {$yb + 0.085}] [expr {$::yN - 0.115}]
    rect mcon [expr {$yb - 0.085}] [expr {$::yP + 0.115}] [expr {$yb + 0.085}] [expr {$::yP + 0.285}]
    m1 [expr {$kind eq "last" ? "LASTB" : "YB$index"}] [expr {$yb - 0.115}] [expr {$::yN - 0.345}] [expr {$yb + 0.115}] [expr {$::yP + 0.345}]
    if {$kind eq "last"} {hook LASTB T $yb}
    gatebar $dn NB [expr {$sx(4) - $pad}]
    gatebar $dp PB [expr {$sx(4) - $pad}]
    joined $Y [expr {$sx(4) - $pad}] $yrow
    set comb [lindex $dn 2 0 1]

    # node load and dC; lead and last hold dC out, S low and SB high
    if {$kind ne "stage"} {
        set SB HOLD$index
        set S  DROP$index
    }
    loads $sx(5) [list $SB $S] $comb
    if {$kind ne "stage"} {
        set up [expr {$sx(0) + 0.365}]
        set dn [expr {$sx(1) + 0.365}]
        reach $SB $up
        hook $SB SB $up
        m1 $SB [expr {$up - 0.115}] $row_y(SB) [expr {$up + 0.115}] [lindex $::railP 0]
        reach $S $dn
        hook $S S $dn
        m1 $S [expr {$dn - 0.115}] [lindex $::railN 1] [expr {$dn + 0.115}] $row_y(S)
    }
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

# Node-load units split either side of dC, so dC sits at their centroid
proc loads {x nets {comb {}}} {
    lassign $::size(MLN) l w nf units
    set left [expr {($units + 1) / 2}]
    set right [expr {$units - $left}]
    set xd [expr {$x + $left * ($l + $::strip) + $::strip + $::dcgap}]
    set xr [expr {$xd + [max [span MCN] [span MCP]] + $::dcgap}]
    set parts {}
    foreach side {N P} {
        lappend parts [device ML$side $x $left] rail
        lappend parts [device MC$side $xd] dc
        if {$right > 0} {lappend parts [device ML$side $xr $right] rail}
    }
    foreach {d role} $parts {
        lassign $d side strips
        foreach s $strips {
            if {$role eq "rail" || $nets eq "dummy"} {
                torail $side $s
            } else {
                set net [expr {$side eq "n" ? [lindex $nets 0] : [lindex $nets 1]}]
                set row [expr {$side eq "n" ? "SB" : "S"}]
                stub $net $side $s $row
            }
        }
    }
    if {$nets eq "dummy"} {
        foreach {d role} $parts {
            lassign $d side
            dummygate $d [expr {$side eq "n" ? "NB" : "PB"}] [expr {$x - $::gap / 2.0}]
        }
        return
    }
    # one comb of poly a band ties every unit to the node
    foreach {d role} $parts {
        lassign $d side
        gatebar $d [expr {$side eq "n" ? "NB" : "PB"}] $comb
    }
}

# Buffer column: input inverter or output driver
proc buffer {n p x in out outrow} {
    global row_y gap
    set pad [expr {$gap / 2.0}]
    lassign [pair $n $p [expr {$x + $gap}] [list [list VSS [list $out $outrow]] [list VDD [list $out $outrow]]]] dn dp
    gatebar $dn GN [expr {$x + $pad}]
    gatebar $dp GN [expr {$x + $pad}]
    riser $in [expr {$x + $pad}] T
    return [expr {$x + $gap + [max [span $n] [span $p]]}]
}

# ---------------------------------------------------------------- row
drc off
file mkdir build/layout
file delete -force build/layout/vernier.mag
load vernier -silent

set x [buffer MIN MIP 0.6 IN A1 C0]
set order [list dummy 0 lead lead]
for {set k 1} {$k <= 15} {incr k} {lappend order stage $k}
lappend order last last dummy 0
set p 0
foreach {kind index} $order {
    column $kind $x $index $p
    incr p
    set x [expr {$x + $colw}]
}
set x [buffer MON MOP $x LASTB OUT SB]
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
