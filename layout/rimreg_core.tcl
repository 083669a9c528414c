# ------------------------------------------------------------------------
# rimreg_core.tcl    layout of the rimreg core, drawn in Magic
# ------------------------------------------------------------------------

# ========================================================================
# Device sizes
# ========================================================================

# Total w and l in um as in netlist/rimreg_*.sp, with the instances that
# use them. A device drawn as several fingers shares its w evenly.
set size(tg)       {2    0.5}    ;# xfrn xfrp xfdn xfdp xrvn xrvp xrrn xrrp
set size(tail)     {3.25 2.5}    ;# xtd xtl1-6 xpc1-2
set size(pair)     {10   2}      ;# xa1 xa2 xb1 xb2, two fingers each
set size(load)     {1    8}      ;# xl1a-d xl2a-d
set size(eq)       {0.84 0.5}    ;# xeq
set size(eqd)      {0.42 0.5}    ;# xeqd xeqe
set size(crn)      {2    0.5}    ;# xcrn
set size(crp)      {0.84 0.5}    ;# xcrp
set size(input2)   {1    8}      ;# xin1-8
set size(casc)     {28   0.5}    ;# xc1 xc2, four fingers each
set size(mirror)   {14   0.5}    ;# xma1 xma2, four fingers each
set size(cb)       {2    4}      ;# xcb
set size(sink)     {1    8}      ;# xsk1-2 xskf1-3 xaz1-3
set size(qs)       {3.25 2.5}    ;# xqs
set size(qd)       {1    8}      ;# xqd
set size(zs)       {0.84 0.5}    ;# xzs
set size(zd)       {0.42 0.5}    ;# xzd xze
set size(dsn)      {1    0.5}    ;# xdsn xdsr
set size(dsp)      {2    0.5}    ;# xdsp xdsq
set size(pk)       {0.42 1}      ;# xpk
set size(ps)       {1    1}      ;# xps
set size(pbias)    {1    2}      ;# xpd xpt1-8
set size(pin)      {1    1}      ;# xpa xpb
set size(pmirror)  {1    1}      ;# xpm xpo
set size(s0)       {4    0.5}    ;# xs0
set size(p0)       {1    0.5}    ;# xp0
set size(s1)       {4    0.5}    ;# xs1
set size(p1)       {1    0.5}    ;# xp1
set size(r0s)      {3.25 2.5}    ;# xr0s1-15
set size(r0e)      {4    0.5}    ;# xr0e
set size(replica)  {10   2}      ;# xr01-05, two fingers each
set size(rp)       {1.75 0.5}    ;# xrp
set size(rs)       {1    0.5}    ;# xrs
set size(unit)     {1.25 8}      ;# DAC units
set size(switch)   {0.42 0.5}    ;# DAC switch devices

# res_high_po w and l of one body
set resistor(load) {1.41 20.5}   ;# xrd xrn
set resistor(damp) {0.35 50}     ;# xrd1-6

# cap_mim_m3_1 w and l of one unit
set capacitor(cc0)  {29.5 29.5}  ;# xc0a-e
set capacitor(cn1)  {29.5 29.5}  ;# xcn1a-e
set capacitor(cc1)  {19   19}    ;# xc1 of rimreg_miller
set capacitor(damp) {20   20}    ;# xcd
set capacitor(az)   {5    5}     ;# xcz

# ========================================================================
# Drawing rules
# ========================================================================

set block_gap     0.6
set track_pitch   0.5
set track_width   0.3
set stub_width    0.26
set spine_pitch   0.8
set spine_width   0.5
set ring_width    0.5
set ring_margin   1.5
set band_gap      3.5
set field_margin  1.5
set cap_gap       1.5

set column_x(left)  [expr {-0.6 - ([lindex $capacitor(cc0) 0] + 1.86) / 2.0}]
set column_x(right) [expr {0.6 + ([lindex $capacitor(cc0) 0] + 1.86) / 2.0}]

# Spine side of each net: sensitive and bias nets on the left, controls,
# supply and DAC drains on the right, and capacitor plates of the two
# columns on both.
set both_nets {cn1 c0t}
set left_nets {vss n1 d1 s2 a n2 gz tail nsd nsn idac inp inm nd0 gq itail icas vref div ramp}
set ports {vin vss vref ramp div vc0 vc1 n2 itail idac ipark icas hold hold_b eq eq_b eqn2 eqn2_b
           selref selref_b selfb selfb_b selvref selvref_b selramp selramp_b s s_b m0 m0_b m1 m1_b
           m2 m2_b m3 m3_b m4 m4_b h h_b}
set probes {n1 d1}

# ========================================================================
# Geometry helpers
# ========================================================================

proc grid {value} { expr {round($value * 200.0)} }

proc on_grid {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
               [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2_at {x y} { square via2 $x $y 0.28 }

proc via3_at {x y} { square via3 $x $y 0.32 }

# One cell for each distinct device, placed by its own lower-left corner
# or centre; gencell runs once for each parameter set.
proc device {generator params x y {anchor ll} {orient 0}} {
    global cell_cache
    set key [list $generator $params]
    if {![info exists cell_cache($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$generator new_cell {*}$params
        set cell_cache($key) [instance list celldef new_cell]
        select cell new_cell
        delete
    }
    set x [format %.3f [on_grid $x]]
    set y [format %.3f [on_grid $y]]
    if {$anchor eq "ll"} {
        set instance [getcell $cell_cache($key) child ll parent ${x}um ${y}um $orient]
    } else {
        set instance [getcell $cell_cache($key) child 0 0 parent ${x}um ${y}um $orient]
    }
    select cell $instance
    set bounds [box values]
    select clear
    return [lmap value $bounds {expr {$value / 200.0}}]
}

# ========================================================================
# Block notation
# ========================================================================

# {mos TYPE KEY SPLIT STRIPS GATES}: TYPE n or p, SPLIT fingers a device,
# STRIPS the nets of the source and drain strips left to right, GATES the
# nets of the fingers. {dummy TYPE KEY SPLIT NET FINGERS} ties every
# terminal to NET. {chain KEY COUNT TOP BOTTOM} is a series resistor whose
# ends sit at the left of its top and bottom bodies. {bodies KEY NETS}
# gives each body its own left and right nets. {gap WIDTH} is a space.

proc mos {type key split strips gates} { list mos $type $key $split $strips $gates }

proc dummy {type key split net {fingers 1}} {
    list mos $type $key $split [lrepeat [expr {$fingers + 1}] $net] [lrepeat $fingers $net]
}

proc block_nets {block side} {
    switch [lindex $block 0] {
        mos    { return [lindex $block [expr {$side eq "down" ? 4 : 5}]] }
        chain  { return [lindex $block [expr {$side eq "down" ? 4 : 3}]] }
        bodies {
            set nets [lindex $block 2]
            return [expr {$side eq "down" ? [lindex $nets end] : [lindex $nets 0]}]
        }
        default { return {} }
    }
}

proc resistor_cell {key} {
    global resistor
    lassign $resistor($key) w l
    return [list sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $w $l]
}

proc block_width {block} {
    global size
    switch [lindex $block 0] {
        gap  { return [lindex $block 1] }
        mos  {
            lassign $size([lindex $block 2]) w l
            set fingers [llength [lindex $block 5]]
            return [expr {$fingers * ($l + 0.29) + 0.29}]
        }
        default {
            lassign [resistor_cell [lindex $block 1]] cell w l
            return [expr {($l - 0.16) + 2 * 2.16 + 2 * 1.1}]
        }
    }
}

# Draw one block with its left edge at x and its bottom at y. Returns
# {width top}, and adds its pins to the channels below and above. The
# offsets follow the kit's generator with guard 0 and gate contacts on top
# only: 0.29 um of diffusion beside each gate, the gate pad 0.16 um (n) or
# 0.205 um (p) above the diffusion, and the cell's own well 0.18 um and
# 0.31 um beyond a p-channel device.
proc place_block {block x y row} {
    global size pins
    set kind [lindex $block 0]
    if {$kind eq "gap"} { return [list [lindex $block 1] $y] }
    if {$kind eq "mos"} {
        lassign $block kind type key split strips gates
        lassign $size($key) w l
        set w [expr {double($w) / $split}]
        set fingers [llength $gates]
        set generator sky130_fd_pr__[expr {$type eq "n" ? "nfet" : "pfet"}]_g5v0d10v5
        set params [list w $w l $l nf $fingers guard 0 topc 1 botc 0]
        set margin_x [expr {$type eq "n" ? 0 : 0.18}]
        set margin_y [expr {$type eq "n" ? 0.13 : 0.31}]
        set pad [expr {$type eq "n" ? 0.16 : 0.205}]
        lassign [device $generator $params [expr {$x - $margin_x}] [expr {$y - $margin_y}]] bx0 by0 bx1 by1
        set diff_bottom [expr {$by0 + $margin_y}]
        set diff_top [expr {$diff_bottom + $w}]
        set pitch [expr {$l + 0.29}]
        for {set index 0} {$index <= $fingers} {incr index} {
            set sx [expr {$x + 0.145 + $index * $pitch}]
            lappend pins(down,$row) [list [lindex $strips $index] $sx [expr {$diff_bottom + 0.1}]]
        }
        for {set index 0} {$index < $fingers} {incr index} {
            set gx [expr {$x + 0.29 + $l / 2.0 + $index * $pitch}]
            lappend pins(up,$row) [list [lindex $gates $index] $gx [expr {$diff_top + $pad}]]
        }
        return [list [block_width $block] $by1]
    }

    # resistors, turned so that their bodies run across the row
    lassign [resistor_cell [lindex $block 1]] cell w l
    set count [expr {$kind eq "chain" ? [lindex $block 2] : [llength [lindex $block 2]]}]
    set width [block_width $block]
    set centre_x [on_grid [expr {$x + $width / 2.0}]]
    set pitch [expr {$w + 0.48}]
    set height [expr {($count - 1) * $pitch + $w + 2 * 1.1}]
    set centre_y [on_grid [expr {$y + $height / 2.0}]]
    lassign [device $cell [list l $l nx $count hv_guard 1] $centre_x $centre_y centre 90] bx0 by0 bx1 by1
    set end [expr {($l - 0.16) / 2.0 + 1.1}]
    set left [expr {$centre_x - $end}]
    set right [expr {$centre_x + $end}]
    set top_body [expr {$centre_y + ($count - 1) * $pitch / 2.0}]
    set bottom_body [expr {$centre_y - ($count - 1) * $pitch / 2.0}]
    if {$kind eq "chain"} {
        for {set index 0} {$index < $count - 1} {incr index} {
            set jx [expr {$index % 2 == 0 ? $right : $left}]
            set upper [expr {$top_body - $index * $pitch}]
            rect metal1 [expr {$jx - 0.4}] [expr {$upper - $pitch - 0.12}] [expr {$jx + 0.4}] [expr {$upper + 0.12}]
        }
        lappend pins(up,$row) [list [lindex $block 3] $left $top_body]
        lappend pins(down,$row) [list [lindex $block 4] $left $bottom_body]
    } else {
        lassign [lindex $block 2 0] net_left net_right
        lappend pins(up,$row) [list $net_left $left $top_body] [list $net_right $right $top_body]
        lassign [lindex $block 2 end] net_left net_right
        lappend pins(down,$row) [list $net_left $left $bottom_body] [list $net_right $right $bottom_body]
    }
    return [list $width $by1]
}

proc unique {items} {
    set seen {}
    foreach item $items { if {$item ni $seen} { lappend seen $item } }
    return $seen
}

proc pin_nets {list} { unique [lmap pin $list {lindex $pin 0}] }

# ========================================================================
# Rows, bottom to top
# ========================================================================

# {ROW GROUP BLOCKS}: a group is a set of rows inside one guard ring.
set rows {}
proc row {name group blocks} { lappend ::rows [list $name $group $blocks] }

# ---- resistors ----
row resistors nmos [list \
    [list chain damp 6 nd0 ndamp] \
    [list gap 1.0] \
    [list bodies load {{nsd vss} {nsn vss}}]]

# ---- plate buffer, n-channel half ----
row plate_n nmos [list \
    [dummy n pbias 1 vss] \
    [mos n pk 1 {plate_bias vss} selramp_b] \
    [mos n pbias 1 {plate_bias vss} plate_bias] \
    [mos n pbias 1 {plate_tail vss plate_tail vss plate_tail vss plate_tail vss plate_tail} [lrepeat 8 plate_bias]] \
    [mos n pin 1 {plate_mirror plate_tail} n2] \
    [mos n pin 1 {plate_tail ndamp} ndamp] \
    [dummy n pbias 1 vss]]

# ---- n-channel switches and input gates ----
row switches_n nmos [list \
    [dummy n tg 1 vss] \
    [mos n rs 1 {park ipark} hold] \
    [mos n dsn 1 {n2 ndn nd0} {hold_b selramp_b}] \
    [mos n zd 1 {n2 n2} eqn2_b] \
    [mos n zs 1 {n2 gz} eqn2] \
    [mos n zd 1 {gz gz} eqn2_b] \
    [mos n crp 1 {vref cn1} hold] \
    [mos n crn 1 {cn1 n1} hold_b] \
    [mos n eqd 1 {n1 n1} eq_b] \
    [mos n eq 1 {n1 d1} eq] \
    [mos n eqd 1 {d1 d1} eq_b] \
    [mos n tg 1 {inp vref} selref] \
    [mos n tg 1 {inp div} selfb] \
    [mos n tg 1 {inm vref} selvref] \
    [mos n tg 1 {inm ramp} selramp] \
    [dummy n tg 1 vss]]

# ---- stage-2 input and sink units, one unit size ----
set input    [mos n input2 1 {a vss} n1]
set follower [mos n sink 1 {n2 vss} d1]
set fixed    [mos n sink 1 {n2 vss} gq]
set zeroed   [mos n sink 1 {n2 vss} gz]
set bias     [mos n qd 1 {gq vss} gq]
set spare    [dummy n sink 1 vss]
row stage2_low nmos [list $spare $input $input $zeroed $fixed $input $input $spare]
row stage2_mid nmos [list $spare $follower $zeroed $bias $spare $zeroed $follower $spare]
row stage2_high nmos [list $spare $input $input $fixed $fixed $input $input $spare]

# ---- load mirror, common centroid over two rows ----
set diode       [mos n load 1 {d1 nsd} d1]
set output      [mos n load 1 {n1 nsn} d1]
set diode_flip  [mos n load 1 {nsd d1} d1]
set output_flip [mos n load 1 {nsn n1} d1]
set spare [dummy n load 1 vss]
row load_low nmos [list $spare $diode $output $output_flip $diode_flip $spare]
row load_high nmos [list $spare $output $diode $diode_flip $output_flip $spare]

# ---- input quad, common centroid with dummies, and the park replica ----
set pair_dummy [dummy p pair 2 tail]
set replica_dummy [dummy p replica 2 park0]
row pair pair [list \
    $pair_dummy \
    [mos p pair 2 {tail sa} inp] \
    [mos p pair 2 {tail s2} inm] \
    [mos p pair 2 {sa n1} inp] \
    [mos p pair 2 {s2 d1} inm] \
    [mos p pair 2 {d1 s2} inm] \
    [mos p pair 2 {n1 sa} inp] \
    [mos p pair 2 {s2 tail} inm] \
    [mos p pair 2 {sa tail} inp] \
    $pair_dummy \
    [list gap 6.0] \
    $replica_dummy \
    [mos p replica 2 {vss park0 vss} {vref vref}] \
    [mos p replica 2 {vss park0 vss} {vref vref}] \
    [mos p replica 2 {vss park0 vss} {vref vref}] \
    [mos p replica 2 {vss park0 vss} {vref vref}] \
    [mos p replica 2 {vss park0 vss} {vref vref}] \
    $replica_dummy]

# The quad is centred under the left capacitor column, so that one plate
# covers all of it.
set anchor(pair) [list 10 $column_x(left)]

# ---- tail mirror and park source, one unit size ----
set blocks [list [dummy p tail 1 vin]]
foreach drain {plate_source psrc psrc psrc psrc psrc psrc psrc tail tail tail itail tail tail tail gq
               psrc psrc psrc psrc psrc psrc psrc psrc plate_source} {
    set key [dict get {psrc r0s tail tail itail tail gq qs plate_source tail} $drain]
    lappend blocks [mos p $key 1 [list vin $drain] itail]
}
lappend blocks [dummy p tail 1 vin]
row tail vin $blocks

# ---- stage-2 mirror MA1/MA2 and cascodes, interdigitated ----
row stage2_p vin [list \
    [dummy p cb 1 vin] \
    [mos p cb 1 {icas vin} icas] \
    [mos p casc 4 {a x1 a} {icas icas}] \
    [mos p casc 4 {n2 x2 n2 x2 n2} {icas icas icas icas}] \
    [mos p casc 4 {a x1 a} {icas icas}] \
    [mos p mirror 4 {x1 vin x2 vin x1 vin x2 vin x1} {a a a a a a a a}] \
    [mos p rp 1 {park vin} park] \
    [dummy p rp 1 vin]]

# ---- p-channel switches and input gates ----
row switches_p vin [list \
    [dummy p tg 1 vin] \
    [mos p s0 1 {s2 c0t} hold] \
    [mos p p0 1 {c0t park0} hold_b] \
    [mos p r0e 1 {park0 psrc} hold_b] \
    [mos p s1 1 {a c1t} hold] \
    [mos p p1 1 {c1t park} hold_b] \
    [mos p dsp 1 {n2 ndp nd0} {hold selramp}] \
    [mos p ps 1 {plate_bias plate_source} selramp_b] \
    [mos p pmirror 1 {plate_mirror vin} plate_mirror] \
    [mos p pmirror 1 {vin ndamp} plate_mirror] \
    [mos p tg 1 {inp vref} selref_b] \
    [mos p tg 1 {inp div} selfb_b] \
    [mos p tg 1 {inm vref} selvref_b] \
    [mos p tg 1 {inm ramp} selramp_b] \
    [dummy p tg 1 vin]]

# ---- DAC switches: series path, shared node, parallel path ----
proc dac_switch {name drain series parallel gs1 gs2 gp1 gp2} {
    mos p switch 1 [list $series m$name $drain $parallel $drain] [list $gs2 $gs1 $gp1 $gp2]
}
set blocks [list [dummy p switch 1 vin] [dac_switch sha dha nsd nsn h_b s_b h s]]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend blocks [dac_switch sa$bit da$bit nsd nsn m${bit}_b s_b m$bit s]
}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend blocks [dac_switch sb$bit db$bit nsn nsd m${bit}_b s m$bit s_b]
}
lappend blocks [dac_switch shb dhb nsn nsd h_b s h s_b] [dummy p switch 1 vin]
row dac_switches vin $blocks

# ---- DAC units, point-symmetric about the array centre ----
# r reference, A..E bits 0..4 of half a, a..e of half b, P and Q the half
# unit of side a (drain and source unit), p and q that of side b.
set dac_rows {
    {r E e r e E r}
    {E e D r d e E}
    {r D E C e d r}
    {e r d B A r E}
    {D e r c E r b}
    {E d C r c D e}
    {P Q r r r q p}
}
set mirror_of {A a a A P p p P Q q q Q}
for {set index 5} {$index >= 0} {incr index -1} {
    set units_row {}
    foreach cell [lreverse [lindex $dac_rows $index]] {
        lappend units_row [expr {[dict exists $mirror_of $cell] ? [dict get $mirror_of $cell] : $cell}]
    }
    lappend dac_rows $units_row
}
set drains {r idac A da0 B da1 C da2 D da3 E da4 a db0 b db1 c db2 d db3 e db4}
set index 0
foreach units_row $dac_rows {
    set blocks [list [dummy p unit 1 vin]]
    foreach cell $units_row {
        switch $cell {
            P       { lappend blocks [mos p unit 1 {mha dha} idac] }
            Q       { lappend blocks [mos p unit 1 {vin mha} idac] }
            p       { lappend blocks [mos p unit 1 {dhb mhb} idac] }
            q       { lappend blocks [mos p unit 1 {mhb vin} idac] }
            default { lappend blocks [mos p unit 1 [list vin [dict get $drains $cell]] idac] }
        }
    }
    lappend blocks [dummy p unit 1 vin]
    row dac_$index vin $blocks
    incr index
}

# ========================================================================
# Placement and channels
# ========================================================================

units internal
snap internal
cellname rename (UNNAMED) rimreg_core
load rimreg_core

set widest 0
foreach row $rows {
    set width 0
    foreach block [lindex $row 2] { set width [expr {$width + [block_width $block] + $block_gap}] }
    set row_width([lindex $row 0]) [expr {$width - $block_gap}]
    set widest [expr {max($widest, $width - $block_gap)}]
}
set ring_left [expr {-$widest / 2.0 - $ring_margin - $ring_width}]
set ring_right [expr {$widest / 2.0 + $ring_margin + $ring_width}]

proc permutations {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set found {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend found [linsert $rest 0 $item]
        }
    }
    return $found
}

# Nets on both sides of a channel meet in its middle. A gate stub rising
# past a strip stub that comes down at the same place would short them, so
# their tracks are ordered to keep every rising stub below every falling one.
proc order_shared {row shared} {
    global track pins
    set slots [lsort -real [lmap net $shared {set track($row,$net)}]]
    if {[llength $shared] > 6} { set orders [list $shared] } else { set orders [permutations $shared] }
    foreach order $orders {
        set clashes 0
        foreach up $pins(up,[expr {$row - 1}]) {
            lassign $up net_up x_up
            set low [lsearch -exact $order $net_up]
            if {$low < 0} continue
            foreach down $pins(down,$row) {
                lassign $down net_down x_down
                set high [lsearch -exact $order $net_down]
                if {$high < 0 || $net_up eq $net_down} continue
                if {$low > $high && abs($x_up - $x_down) < 0.45} { incr clashes }
            }
        }
        if {$clashes == 0} {
            foreach net $order y $slots { set track($row,$net) $y }
            return
        }
    }
}

# A net with one pin and no other use needs no track
set cap_nets {cn1 vss gz ndamp c0t c1t}
foreach row $rows {
    foreach block [lindex $row 2] {
        foreach side {up down} {
            foreach net [block_nets $block $side] { dict incr pin_count $net }
        }
    }
}
proc wired {net} {
    global pin_count ports cap_nets probes
    expr {[dict get $pin_count $net] > 1 || $net in $ports || $net in $cap_nets || $net in $probes}
}

# gz holds the auto-zeroed sink gate through regulation, while n2 moves
# by up to 0.4 V from its stored level. Adjacent tracks gave 5.8 fF from
# n2 to gz, so a vss track runs between them wherever they meet.
set shielded_pairs [list [lsort {n2 gz}]]
set shields {}

# A channel holds, from the bottom: tracks for the gates of the row
# below, the ring band where the group changes, tracks for nets on both
# sides, and tracks for the strips of the row above.
set bands {}
set y 0.0
set previous_group ""
set previous_top 0.0
set count [llength $rows]
for {set row 0} {$row <= $count} {incr row} {
    set below [expr {$row > 0 ? [pin_nets $pins(up,[expr {$row - 1}])] : {}}]
    set below [lmap net $below {expr {[wired $net] ? $net : [continue]}}]
    if {$row < $count} {
        lassign [lindex $rows $row] name group blocks
        set above {}
        foreach block $blocks { lappend above {*}[block_nets $block down] }
        set above [lmap net [unique $above] {expr {[wired $net] ? $net : [continue]}}]
    } else {
        set group ""
        set above {}
    }
    set shared [lmap net $below {expr {$net in $above ? $net : [continue]}}]
    set y [expr {$row > 0 ? $previous_top + 0.6 : 0.0}]
    foreach net $below {
        if {$net ni $shared} { set track($row,$net) $y; set y [expr {$y + $track_pitch}] }
    }
    if {$group ne $previous_group} {
        if {$previous_group ne ""} {
            set y [expr {$y + 0.3}]
            dict set group_top $previous_group [expr {$y + $ring_width}]
            set y [expr {$y + $ring_width + $band_gap}]
        }
        if {$group ne ""} {
            dict set group_bottom $group $y
            set y [expr {$y + $ring_width + 0.3}]
        }
        set previous_group $group
    }
    foreach net $shared { set track($row,$net) $y; set y [expr {$y + $track_pitch}] }
    set previous_net ""
    foreach net $above {
        if {$net in $shared} continue
        if {[lsort [list $previous_net $net]] in $shielded_pairs} {
            lappend shields [list $row $y $previous_net $net]
            set y [expr {$y + $track_pitch}]
        }
        set track($row,$net) $y
        set y [expr {$y + $track_pitch}]
        set previous_net $net
    }
    set channel_nets($row) [unique [concat $below $above]]
    if {$row == $count} break

    set bottom [expr {$y + 0.5}]
    set x [on_grid [expr {-$row_width($name) / 2.0}]]
    if {[info exists anchor($name)]} {
        lassign $anchor($name) anchored centre
        set width [expr {-$block_gap}]
        foreach block [lrange $blocks 0 [expr {$anchored - 1}]] { set width [expr {$width + [block_width $block] + $block_gap}] }
        set x [on_grid [expr {$centre - $width / 2.0}]]
    }
    set top $bottom
    set pins(up,$row) {}
    set pins(down,$row) {}
    foreach block $blocks {
        lassign [place_block $block $x $bottom $row] width block_top
        lappend extent($row) [list $x [expr {$x + $width}] $block]
        set x [expr {$x + $width + $block_gap}]
        set top [expr {max($top, $block_top)}]
    }
    set row_bottom($row) $bottom
    set row_top($row) $top
    set previous_top $top
    if {[llength $shared] > 1} { order_shared $row $shared }
    puts [format "ROW %-14s %7.2f %7.2f  %2d tracks below" $name $bottom $top [llength $channel_nets($row)]]
}
set core_top [dict get $group_top vin]

# ========================================================================
# Nets: pins in each channel, spines for those in several
# ========================================================================

# The channel of a pin: strips go down into channel ROW, gates and resistor
# tops up into channel ROW + 1.
for {set row 0} {$row < $count} {incr row} {
    foreach pin $pins(down,$row) { lappend channel_pins($row) [linsert $pin 1 down] }
    foreach pin $pins(up,$row) { lappend channel_pins([expr {$row + 1}]) [linsert $pin 1 up] }
}
foreach {channel list} [array get channel_pins] {
    foreach pin $list {
        set net [lindex $pin 0]
        dict lappend net_pins $net [linsert $pin 0 $channel]
    }
}

set spine_nets {}
dict for {net list} $net_pins {
    set channels [unique [lmap pin $list {lindex $pin 0}]]
    if {[llength $channels] > 1 || $net in $ports || $net in $cap_nets || $net in $probes} {
        lappend spine_nets $net
    }
}

# ========================================================================
# Capacitors over the devices
# ========================================================================

# Two columns in two sections. The lower section holds every plate on
# vss, over the matched devices, and the upper one Cc0 and Cc1. The right
# column is mirrored so that the kit's bottom-plate strip faces inwards,
# and every top plate has its own strap outwards.
set columns(left,0)  {{az gz vss} {cn1 cn1 vss} {cn1 cn1 vss} {cn1 cn1 vss}}
set columns(right,0) {{damp ndamp vss} {cn1 cn1 vss} {cn1 cn1 vss}}
set columns(left,1)  {{cc0 c0t vc0} {cc0 c0t vc0} {cc0 c0t vc0}}
set columns(right,1) {{cc0 c0t vc0} {cc0 c0t vc0} {cc1 c1t vc1}}
set straps {}
set runs {}
set section_bottom [expr {[dict get $group_bottom nmos] + 2.5}]
foreach section {0 1} {
    foreach side {left right} {
        set y $section_bottom
        set previous_net ""
        set cx $column_x($side)
        set direction [expr {$side eq "left" ? -1 : 1}]
        foreach unit $columns($side,$section) {
            lassign $unit key top_net bottom_net
            lassign $capacitor($key) w l
            set plate_x [expr {$w / 2.0 + 0.93}]
            set plate_y [expr {$l / 2.0 + 0.2}]
            if {$previous_net ne "" && $previous_net ne $bottom_net} {
                set y [expr {$y + 1.0}]
            }
            set cy [expr {$y + $plate_y}]
            device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $cx $cy centre [expr {$side eq "left" ? 0 : "h"}]
            lappend plates [list $side $bottom_net [expr {$cx - $plate_x}] $y [expr {$cx + $plate_x}] [expr {$cy + $plate_y}]]

            # bottom plates of one net are bridged into one run
            if {$previous_net eq $bottom_net} {
                rect metal3 [expr {$cx - 2.0}] [expr {$y - $cap_gap - 0.1}] [expr {$cx + 2.0}] [expr {$y + 0.1}]
                lset runs end 4 [expr {$cy + $plate_y}]
            } else {
                lappend runs [list $side $section $bottom_net $y [expr {$cy + $plate_y}]]
            }

            set plate_edge [expr {$cx + $direction * ($w / 2.0 + 0.53)}]
            lappend straps [list $top_net [expr {$plate_edge - $direction * 0.8}] $cy 1.0]
            set previous_net $bottom_net
            set y [expr {$cy + $plate_y + $cap_gap}]
        }
        set section_top($side,$section) $y
    }
    set section_bottom [expr {max($section_top(left,$section), $section_top(right,$section)) + 2.5}]
}

# A run of bottom plates joins a run of the same net in the left column
# across the centre gap. Any other run is taken up to m4 by a tab with
# via3: below a run that starts its section, above one that follows.
foreach run $runs {
    lassign $run side section net run_bottom run_top
    set cx $column_x($side)
    set follows [info exists started($side,$section)]
    set started($side,$section) 1
    set best 4.0
    if {$side eq "right"} {
        foreach left $plates {
            lassign $left left_side left_net x0 y0 x1 y1
            if {$left_side ne "left" || $left_net ne $net} continue
            foreach right $plates {
                lassign $right right_side right_net rx0 ry0 rx1 ry1
                if {$right_side ne "right" || $right_net ne $net || $ry0 < $run_bottom || $ry1 > $run_top} continue
                set overlap [expr {min($y1, $ry1) - max($y0, $ry0)}]
                if {$overlap > $best} {
                    set best $overlap
                    set bridge [list [expr {$x1 - 0.5}] [on_grid [expr {(min($y1, $ry1) + max($y0, $ry0)) / 2.0}]] [expr {$rx0 + 0.5}]]
                }
            }
        }
    }
    if {$best > 4.0} {
        lassign $bridge bx0 by bx1
        rect metal3 $bx0 [expr {$by - 1.5}] $bx1 [expr {$by + 1.5}]
        continue
    }
    if {$follows} {
        set tab_y [expr {$run_top + 1.4}]
        rect metal3 [expr {$cx - 1.5}] [expr {$run_top - 0.1}] [expr {$cx + 1.5}] [expr {$tab_y + 0.5}]
    } else {
        set tab_y [expr {$run_bottom - 1.4}]
        rect metal3 [expr {$cx - 1.5}] [expr {$tab_y - 0.5}] [expr {$cx + 1.5}] [expr {$run_bottom + 0.1}]
    }
    via3_at $cx $tab_y
    lappend straps [list $net [expr {$cx - ($side eq "left" ? -0.5 : 0.5)}] $tab_y 0.8]
}
set column_top [expr {max($section_top(left,1), $section_top(right,1))}]

set block_top [expr {max($core_top, $column_top)}]

# ========================================================================
# Spines: one m3 column for each net in several channels
# ========================================================================

set field_left [expr {$ring_left - $field_margin}]
set field_right [expr {$ring_right + $field_margin}]
foreach net $spine_nets {
    set ys {}
    foreach pin [dict get $net_pins $net] { lappend ys $track([lindex $pin 0],$net) }
    foreach strap $straps { if {[lindex $strap 0] eq $net} { lappend ys [lindex $strap 2] } }
    set span($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
proc sides {net} {
    global left_nets both_nets
    if {$net in $both_nets} { return {left right} }
    expr {$net in $left_nets ? "left" : "right"}
}

foreach side {left right} {
    set nets [lmap net $spine_nets {expr {$side in [sides $net] ? $net : [continue]}}]
    set nets [lsort -command {apply {{a b} {
        expr {[lindex $::span($a) 0] < [lindex $::span($b) 0] ? -1 : 1}
    }}} $nets]
    set column_end {}
    foreach net $nets {
        lassign $span($net) low high
        set column 0
        while {$column < [llength $column_end] && [lindex $column_end $column] > $low - 1.0} { incr column }
        if {$column == [llength $column_end]} { lappend column_end $high } else { lset column_end $column $high }
        if {$side eq "left"} {
            set spine_x($side,$net) [expr {$field_left - $column * $spine_pitch}]
        } else {
            set spine_x($side,$net) [expr {$field_right + $column * $spine_pitch}]
        }
        lassign $span($net) low high
        set half [expr {$spine_width / 2.0}]
        rect metal3 [expr {$spine_x($side,$net) - $half}] [expr {$low - 0.3}] \
                    [expr {$spine_x($side,$net) + $half}] [expr {$high + 0.3}]
    }
    set field_columns($side) [llength $column_end]
}

# ========================================================================
# Tracks, stubs and vias
# ========================================================================

dict for {net list} $net_pins {
    if {[llength $list] < 2 && $net ni $spine_nets} continue
    foreach channel [unique [lmap pin $list {lindex $pin 0}]] {
        set y $track($channel,$net)
        set xs {}
        foreach pin $list {
            lassign $pin pin_channel name direction x from
            if {$pin_channel != $channel} continue
            lappend xs $x
            set half [expr {$stub_width / 2.0}]
            if {$direction eq "down"} {
                rect metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$from + 0.1}]
            } else {
                rect metal1 [expr {$x - $half}] [expr {$from - 0.05}] [expr {$x + $half}] [expr {$y + 0.16}]
            }
            via1_at $x $y
        }
        if {$net in $spine_nets} {
            foreach side [sides $net] {
                lappend xs $spine_x($side,$net)
                via2_at $spine_x($side,$net) $y
            }
        }
        set half [expr {$track_width / 2.0}]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $half}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $half}]
        set reach($channel,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}

# Shield tracks, from the vss spine to the end of the shorter track
foreach shield $shields {
    lassign $shield channel y first second
    set x0 $spine_x(left,vss)
    set x1 [expr {min([lindex $reach($channel,$first) 1], [lindex $reach($channel,$second) 1]) + 0.2}]
    set half [expr {$track_width / 2.0}]
    rect metal2 [expr {$x0 - 0.2}] [expr {$y - $half}] $x1 [expr {$y + $half}]
    via2_at $x0 $y
    if {$y < [lindex $span(vss) 0] || $y > [lindex $span(vss) 1]} { puts "SHIELD OFF SPINE: channel $channel" }
}

# Two stubs of nets that share a channel may cross: report any that do.
foreach channel [array names channel_pins] {
    foreach up $channel_pins($channel) {
        lassign $up net_up direction_up x_up
        if {$direction_up ne "up"} continue
        foreach down $channel_pins($channel) {
            lassign $down net_down direction_down x_down
            if {$direction_down ne "down" || $net_up eq $net_down} continue
            if {![info exists track($channel,$net_up)] || ![info exists track($channel,$net_down)]} continue
            if {$track($channel,$net_up) > $track($channel,$net_down) && abs($x_up - $x_down) < 0.45} {
                puts "STUB CLASH: channel $channel, $net_up and $net_down near x = $x_up"
            }
        }
    }
}

# Capacitor straps on m4, down to the spine through via3
foreach strap $straps {
    lassign $strap net x y width
    set half [expr {$width / 2.0}]
    set side [expr {$x < 0 ? "left" : "right"}]
    if {[info exists spine_x($side,$net)]} {
        set end $spine_x($side,$net)
        via3_at $end $y
    } else {
        set end [expr {$x < 0 ? $field_left : $field_right}]
    }
    set pad [expr {$end < $x ? -0.25 : 0.25}]
    rect metal4 $x [expr {$y - $half}] [expr {$end + $pad}] [expr {$y + $half}]
    set strap_end($net) [list [expr {$end + $pad / 2.0}] $y]
}

# ========================================================================
# Guard rings and wells
# ========================================================================

proc ring {x0 y0 x1 y1 type} {
    global ring_width
    set diffusion [expr {$type eq "n" ? "mvnsubdiff" : "mvpsubdiff"}]
    set contact [expr {$type eq "n" ? "mvnsubdiffcont" : "mvpsubdiffcont"}]
    set inset [expr {($ring_width - 0.17) / 2.0}]
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $ring_width}] \
                            $x0 [expr {$y1 - $ring_width}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + $ring_width}] $y1 \
                            [expr {$x1 - $ring_width}] $y0 $x1 $y1] {
        rect $diffusion $a $b $c $d
    }
    set cx0 [expr {$x0 + $inset}]
    set cy0 [expr {$y0 + $inset}]
    set cx1 [expr {$x1 - $inset}]
    set cy1 [expr {$y1 - $inset}]
    foreach {a b c d} [list $cx0 $cy0 $cx1 [expr {$cy0 + 0.17}] \
                            $cx0 [expr {$cy1 - 0.17}] $cx1 $cy1 \
                            $cx0 [expr {$cy0 + 0.34}] [expr {$cx0 + 0.17}] [expr {$cy1 - 0.34}] \
                            [expr {$cx1 - 0.17}] [expr {$cy0 + 0.34}] $cx1 [expr {$cy1 - 0.34}]] {
        rect $contact $a $b $c $d
    }
    set li_inset [expr {($ring_width - 0.33) / 2.0}]
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $ring_width}] \
                            $x0 [expr {$y1 - $ring_width}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + $ring_width}] $y1 \
                            [expr {$x1 - $ring_width}] $y0 $x1 $y1] {
        rect locali [expr {$a + $li_inset}] [expr {$b + $li_inset}] [expr {$c - $li_inset}] [expr {$d - $li_inset}]
    }
    if {$type eq "n"} {
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    }
}

# A tap strip across the ring under the tracks of a channel keeps every
# device within the latch-up distance of a tap.
proc strip {x0 x1 y type} {
    global ring_width
    set diffusion [expr {$type eq "n" ? "mvnsubdiff" : "mvpsubdiff"}]
    set contact [expr {$type eq "n" ? "mvnsubdiffcont" : "mvpsubdiffcont"}]
    set half [expr {$ring_width / 2.0}]
    rect $diffusion $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    rect $contact [expr {$x0 + $ring_width + 0.34}] [expr {$y - 0.085}] [expr {$x1 - $ring_width - 0.34}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + $half}] [expr {$y - 0.165}] [expr {$x1 - $half}] [expr {$y + 0.165}]
}

# Tie a ring to its body net where a track of that net crosses its side
proc tie {x0 x1 y0 y1 body} {
    global track reach ring_width
    set sides [list [expr {$x0 + $ring_width / 2.0}] [expr {$x1 - $ring_width / 2.0}]]
    set tied 0
    foreach key [array names track *,$body] {
        set y $track($key)
        if {$y < $y0 || $y > $y1 || ![info exists reach($key)]} continue
        lassign $reach($key) low high
        foreach x $sides {
            if {$x > $low && $x < $high} {
                square viali $x $y 0.17
                rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                square via1 $x $y 0.26
                incr tied
            }
        }
    }
    if {$tied == 0} { puts "RING NOT TIED: $body" }
}

# The rows of one group lie between its two ring sides
proc group_rows {group} {
    set found {}
    set index 0
    foreach row $::rows {
        if {[lindex $row 1] eq $group} { lappend found $index }
        incr index
    }
    return $found
}

foreach {group type body} {nmos p vss vin n vin} {
    set y0 [dict get $group_bottom $group]
    set y1 [dict get $group_top $group]
    ring $ring_left $y0 $ring_right $y1 $type
    tie $ring_left $ring_right $y0 $y1 $body
    set members [group_rows $group]
    foreach row [lrange $members 1 end] {
        set ys [lmap key [array names track $row,*] {set track($key)}]
        strip $ring_left $ring_right [on_grid [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]] $type
    }
}

# The pair and the replica sit in wells of their own, split at the gap
set pair_row [lindex [group_rows pair] 0]
set y0 [dict get $group_bottom pair]
set y1 [dict get $group_top pair]
set split [lsearch -index 2 -exact $extent($pair_row) {gap 6.0}]
set pair_x0 [lindex $extent($pair_row) 0 0]
set pair_x1 [lindex $extent($pair_row) [expr {$split - 1}] 1]
set replica_x0 [lindex $extent($pair_row) [expr {$split + 1}] 0]
set replica_x1 [lindex $extent($pair_row) end 1]
set outer [expr {$ring_margin + $ring_width}]
ring [expr {$pair_x0 - $outer}] $y0 [expr {$pair_x1 + $outer}] $y1 n
tie [expr {$pair_x0 - $outer}] [expr {$pair_x1 + $outer}] $y0 $y1 tail
ring [expr {$replica_x0 - $outer}] $y0 [expr {$replica_x1 + $outer}] $y1 n
tie [expr {$replica_x0 - $outer}] [expr {$replica_x1 + $outer}] $y0 $y1 park0

# ========================================================================
# Labels
# ========================================================================

set number 1
foreach net [concat $ports $probes] {
    set side [lindex [sides $net] 0]
    if {[info exists spine_x($side,$net)]} {
        set x $spine_x($side,$net)
        set y [expr {[lindex $span($net) 1] + 0.1}]
        set layer metal3
    } elseif {[info exists strap_end($net)]} {
        lassign $strap_end($net) x y
        set layer metal4
    } else {
        puts "NO LABEL: $net"
        continue
    }
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
    if {$net in $ports} {
        port make $number
        incr number
    }
}

# ========================================================================
# Output
# ========================================================================

select top cell
set bounds [lmap value [box values] {expr {$value / 200.0}}]
puts "CORE BOX $bounds"
puts "FIELD COLUMNS left $field_columns(left) right $field_columns(right)"
gds write rimreg_core.gds
quit -noprompt
