# jorldo core layout

set top [expr {[info exists env(JORLDO_CELL)] ? $env(JORLDO_CELL) : "jorldo_core"}]
set gds_dir [expr {[info exists env(JORLDO_GDS_DIR)] ? $env(JORLDO_GDS_DIR) : "build/layout"}]

# Track and wire sizes (um)
set pitch 0.6
set track_w 0.3
set riser_w 0.2
set via_w 0.2
set trunk_pitch 0.8

array set track {}
array set trunk_x {}
set trunk_next 0
set local_nets {}
set local_x 0
set straps {}
set cells {}

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via {kind x y} {
    set h [expr {$::via_w / 2.0}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place one kit device; a cell made once is reused because gencell loses repeated instances
proc device {inst type x y args} {
    global cells
    set key "$type $args"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    box values $x $y $x $y
    getcell [dict get $cells $key]
    identify $inst
    select cell $inst
    move to $x $y
    select clear
}

# A MOS with its gate pads at the bottom; under 1 um of width the kit's own
# vias crowd the gate pad, so the vias are lifted clear of the device instead.
# Fingers on one gate net share a Metal1 gate strap with a single lifted via,
# because separate pads at 0.13 um length are too close together.
proc mos {inst type x y w l nf {joined 0}} {
    global lifted strapped fingers
    set fingers($inst) $nf
    set lifted($inst) [expr {$w < 1.0}]
    set strapped($inst) $joined
    set vias [expr {$lifted($inst) ? 0 : 100}]
    set gatevias [expr {$lifted($inst) || $joined ? 0 : 100}]
    device $inst $type $x $y w $w l $l nf $nf guard 0 topc 0 botc 1 conn_gates $joined \
        viasrc $vias viadrn $vias viagate $gatevias
}

proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

proc label_at {inst name} {
    if {[catch {goto $inst/$name} found] || $found eq ""} {
        error "no label $name on $inst"
    }
    lrange [box values] 0 1
}

# Contact column k and gate k of a placed MOS; the kit labels a single
# finger D, S and G, and several fingers D0, S1 and G0 (or G when strapped)
proc column {inst k} {
    global fingers
    set many [expr {$fingers($inst) > 1}]
    set d [label_at $inst [expr {$many ? "D0" : "D"}]]
    set s [label_at $inst [expr {$many ? "S1" : "S"}]]
    set step [expr {[lindex $s 0] - [lindex $d 0]}]
    list [expr {[lindex $d 0] + $k * $step}] [lindex $d 1]
}

proc gate {inst k} {
    global fingers strapped
    set c0 [column $inst $k]
    set c1 [column $inst [expr {$k + 1}]]
    set g [label_at $inst [expr {$fingers($inst) > 1 && !$strapped($inst) ? "G0" : "G"}]]
    list [expr {([lindex $c0 0] + [lindex $c1 0]) / 2.0}] [lindex $g 1]
}

# ---------------------------------------------------------------------------
# Channels, tracks and trunks
# ---------------------------------------------------------------------------

# Give every net of a channel its own metal3 track, bottom up from y; nets
# grouped in a sublist share one track and must not overlap along it
proc channel {name y nets} {
    global track pitch
    set y [expr {$y + $pitch / 2.0}]
    foreach group $nets {
        foreach net $group {
            set track($name,$net) [list $y {}]
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y}]
}

proc track_y {chan net} {
    global track
    if {![info exists track($chan,$net)]} { error "net $net has no track in $chan" }
    lindex $track($chan,$net) 0
}

proc track_touch {chan net x} {
    global track
    lset track($chan,$net) 1 end+1 $x
}

# Vertical metal2 from (x, y) to the net's track, with a via2 on the track
proc riser {chan net x y} {
    global riser_w
    set ty [track_y $chan $net]
    set h [expr {$riser_w / 2.0}]
    set over [expr {$ty > $y ? 0.15 : -0.15}]
    rect metal2 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$ty + $over}]
    via via2 $x $ty
    track_touch $chan $net $x
}

# Metal1 stub to the right of (x, y), lifted to the net's track
proc tie {chan net x y} {
    set ty [track_y $chan $net]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.8}] [expr {$y + 0.15}]
    rect metal1 [expr {$x + 0.5}] [expr {$y - 0.15}] [expr {$x + 0.8}] $ty
    rect metal1 [expr {$x + 0.5}] [expr {$ty - 0.15}] [expr {$x + 0.8}] [expr {$ty + 0.15}]
    via via1 [expr {$x + 0.65}] $ty
    rect metal2 [expr {$x + 0.5}] [expr {$ty - 0.15}] [expr {$x + 1.4}] [expr {$ty + 0.15}]
    via via2 [expr {$x + 1.25}] $ty
    track_touch $chan $net [expr {$x + 1.25}]
}

# Hook up every contact column and gate of a placed MOS
proc wire_mos {inst below above contacts gates} {
    global lifted
    set k 0
    foreach net $contacts {
        lassign [column $inst $k] x y
        if {$lifted($inst)} {
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.6}]
            if {$net ne "-"} {
                via via1 $x [expr {$y + 0.45}]
                riser $above $net $x [expr {$y + 0.3}]
            }
        } elseif {$net ne "-"} {
            riser $above $net $x $y
        }
        incr k
    }
    global strapped
    if {$strapped($inst)} { set gates [lindex $gates 0] }
    set k 0
    foreach net $gates {
        lassign [gate $inst $k] x y
        if {$lifted($inst) || $strapped($inst)} {
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] [expr {$y + 0.1}]
            via via1 $x [expr {$y - 0.45}]
            set y [expr {$y - 0.3}]
        }
        if {$net ne "-"} {
            riser $below $net $x $y
        }
        incr k
    }
}

# Draw one metal3 segment a track, and one metal4 trunk a shared net
proc finish_routing {right} {
    global track trunk_x trunk_next trunk_pitch track_w
    puts "drawing tracks and trunks"
    set levels {}
    foreach key [array names track] {
        lassign [split $key ,] chan net
        lassign $track($key) y xs
        if {[llength $xs] == 0} continue
        dict lappend levels $net $y
    }
    foreach strap $::straps {
        lassign $strap net layer y x
        dict lappend levels $net $y
        want_trunk $net $right
    }
    foreach net [lsort [dict keys $levels]] {
        if {[llength [dict get $levels $net]] > 1} { want_trunk $net $right }
    }
    set h [expr {$track_w / 2.0}]
    foreach key [array names track] {
        lassign [split $key ,] chan net
        lassign $track($key) y xs
        if {[llength $xs] == 0} continue
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
            via via3 $trunk_x($net) $y
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - $h}] [expr {$y - $h}] [expr {[lindex $xs end] + $h}] [expr {$y + $h}]
    }
    foreach strap $::straps {
        lassign $strap net layer y x
        plate_strap $layer $y $x $trunk_x($net)
    }
    foreach net [array names trunk_x] {
        if {![dict exists $levels $net]} continue
        set ys [lsort -real [dict get $levels $net]]
        if {[llength $ys] == 1} { lappend ys [expr {[lindex $ys 0] + 1.0}] }
        set x $trunk_x($net)
        rect metal4 [expr {$x - $h}] [expr {[lindex $ys 0] - $h}] [expr {$x + $h}] [expr {[lindex $ys end] + $h}]
    }
    return $levels
}

# Claim a trunk for a net; a local net takes its own slot in the field beside
# its devices, so that the nets listed first get the shortest tracks
proc want_trunk {net right} {
    global trunk_x trunk_next trunk_pitch local_nets local_x
    if {[info exists trunk_x($net)]} return
    set slot [lsearch -exact $local_nets $net]
    if {$slot >= 0} {
        set trunk_x($net) [expr {$local_x + $slot * $trunk_pitch}]
    } else {
        set trunk_x($net) [expr {$right + $trunk_next * $trunk_pitch}]
        incr trunk_next
    }
}

# Label a port on the top end of its trunk
proc port_label {net levels} {
    global trunk_x track_w
    set x $trunk_x($net)
    set y [lindex [lsort -real [dict get $levels $net]] end]
    set h [expr {$track_w / 2.0}]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $net c metal4
    port make
}

# Run a plate strap from x over to a trunk on either side; TopMetal1 drops to
# Metal4 beside its via4, on the far side of the trunk
proc plate_strap {layer y x tx} {
    set s [expr {$tx >= $x ? 1 : -1}]
    if {$layer eq "metal5"} {
        rect metal5 $x [expr {$y - 1.0}] [expr {$tx + $s * 0.5}] [expr {$y + 1.0}]
        via via4 $tx $y
        return
    }
    rect metal6 $x [expr {$y - 1.0}] [expr {$tx + $s * 2.0}] [expr {$y + 1.0}]
    rect metal5 [expr {$tx - $s * 0.5}] [expr {$y - 0.5}] [expr {$tx + $s * 1.5}] [expr {$y + 0.5}]
    via via4 $tx $y
    rect via5 [expr {$tx + $s * 0.69}] [expr {$y - 0.31}] [expr {$tx + $s * 1.31}] [expr {$y + 0.31}]
}

# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------

# An nx by ny bank of equal cap_cmim on one Metal5 plate, tops joined on TopMetal1
proc cap_bank {prefix x0 y0 side nx ny top bottom} {
    set step [expr {$side + 3.0}]
    set k 0
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            device ${prefix}_$k cap_cmim [expr {$x0 + $i * $step}] [expr {$y0 + $j * $step}] w $side l $side
            incr k
        }
    }
    set b [bbox ${prefix}_0]
    set size [expr {[lindex $b 2] - [lindex $b 0]}]
    set x1 [expr {$x0 + ($nx - 1) * $step + $size}]
    set y1 [expr {$y0 + ($ny - 1) * $step + $size}]
    rect metal5 $x0 $y0 $x1 $y1

    # Join the tops along each row and up the left column
    set xc [expr {$x0 + $size / 2.0}]
    for {set j 0} {$j < $ny} {incr j} {
        set yc [expr {$y0 + $j * $step + $size / 2.0}]
        rect metal6 $xc [expr {$yc - 1.0}] $x1 [expr {$yc + 1.0}]
        if {$j == 0} { lappend ::straps [list $top metal6 $yc $x1] }
    }
    rect metal6 [expr {$xc - 1.0}] [expr {$y0 + $size / 2.0}] [expr {$xc + 1.0}] [expr {$y1 - $size / 2.0}]
    lappend ::straps [list $bottom metal5 [expr {$y0 + 1.5}] $x1]
    list $x1 $y1
}

# ---------------------------------------------------------------------------
# Rings and ties
# ---------------------------------------------------------------------------

proc ptap_ring {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sg13g2::subconn_guard_draw
}

proc nwell_ring {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sg13g2::nwell_draw
}


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Contact columns of an nf-finger device, alternating drain and source
proc fingers {nf drain source} {
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend out [expr {$k % 2 ? $source : $drain}]
    }
    return $out
}

# Block nets take the name the parent gives them, or the block prefix
proc net_name {map prefix name} {
    if {$name eq "-"} { return - }
    if {[dict exists $map $name]} { return [dict get $map $name] }
    return ${prefix}_$name
}

proc unique {items} {
    set out {}
    foreach item $items {
        if {$item ne "-" && $item ni $out} { lappend out $item }
    }
    return $out
}

# Place a row of MOS left to right with its gate channel below and its
# contact channel above; a spec is {inst type w l nf contacts gates}. An
# upright rppd takes its top end from contacts and its bottom end from gates.
proc mos_row {row x y specs map prefix {gap 1.0}} {
    set below {}
    set above {}
    set rows {}
    foreach spec $specs {
        lassign $spec inst type w l nf contacts gates
        if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
        set contacts [lmap c $contacts {net_name $map $prefix $c}]
        set gates [lmap g $gates {net_name $map $prefix $g}]
        lappend below {*}$gates
        lappend above {*}$contacts
        lappend rows [list ${prefix}_$inst $type $w $l $nf $contacts $gates]
    }
    set y [channel ${row}_g $y [unique $below]]
    set y [expr {$y + 0.4}]
    set top $y
    foreach spec $rows {
        lassign $spec inst type w l nf contacts gates
        if {$type in {rppd rhigh}} {
            device $inst $type $x $y w $w l $l bar 0
        } else {
            mos $inst $type $x $y $w $l $nf [expr {$nf > 1 && [llength [unique $gates]] == 1}]
        }
        set b [bbox $inst]
        set x [expr {[lindex $b 2] + $gap}]
        set top [expr {max($top, [lindex $b 3])}]
    }
    set y [channel ${row}_s [expr {$top + 0.4}] [unique $above]]
    foreach spec $rows {
        lassign $spec inst type w l nf contacts gates
        if {$type in {rppd rhigh}} {
            riser ${row}_s [lindex $contacts 0] {*}[label_at $inst R1]
            riser ${row}_g [lindex $gates 0] {*}[label_at $inst R2]
        } else {
            wire_mos $inst ${row}_g ${row}_s $contacts $gates
        }
    }
    list [expr {$x - $gap}] $y
}

# Place a one-row PMOS group in an n-well of its own, tied to body on the
# right; returns the ring's right edge and the row's top
proc well_row {row x0 x y specs map prefix body} {
    set wy [expr {$y + 3.0}]
    lassign [mos_row $row $x [expr {$wy + 1.0}] $specs $map $prefix] xr y
    set right [expr {$xr + 2.0}]
    nwell_ring $x0 $wy $right [expr {$y + 0.5}]
    tie ${row}_s $body $right [track_y ${row}_s $body]
    list $right $y
}

# ---------------------------------------------------------------------------
# Error amplifier
# ---------------------------------------------------------------------------

# Input pair ABBA on one diffusion, mirror and fold pairs matched, PMOS in one well
proc ea_block {x0 y0 map} {
    puts "drawing the error amplifier"
    set hvn sg13_hv_nmos
    set hvp sg13_hv_pmos
    set m [list gnd gnd vin vin {*}$map]

    set y [expr {$y0 + 2.0}]
    set x [expr {$x0 + 2.0}]
    lassign [mos_row ea_r1 $x $y [list \
        [list pair $hvn 8 1 4 {foldp tail foldn tail foldp} {inp inn inn inp}] \
        [list tail $hvn 2 1 2 {tail gnd tail} {vbn}] \
        [list clamp $hvn 1 0.45 1 {out gnd} {envb}] \
        [list ncas_off $hvn 0.5 0.45 1 {ncas gnd} {envb}] \
        ] $m ea] x1 y
    lassign [mos_row ea_r2 $x $y [list \
        [list sink $hvn 12 2 4 {nb1 gnd nb2 gnd nb1} {mirror}] \
        [list casa $hvn 12 2 1 {mirror nb1} {ncas}] \
        [list casb $hvn 12 2 1 {out nb2} {ncas}] \
        [list ncas_top $hvn 8 2 1 {ncas xcas} {ncas}] \
        [list ncas_bot $hvn 2 2 1 {xcas gnd} {ncas}] \
        ] $m ea] x2 y
    set nright [expr {max($x1, $x2) + 2.0}]
    ptap_ring $x0 $y0 $nright [expr {$y + 0.5}]
    tie ea_r1_s gnd $nright [track_y ea_r1_s gnd]

    set py [expr {$y + 4.0}]
    lassign [mos_row ea_r3 $x $py [list \
        [list fold $hvp 6 1 4 {foldp vin foldn vin foldp} {vbp}] \
        [list pcas_a1 $hvp 12 2 1 {mirror foldp} {vbpc}] \
        [list pcas_b $hvp 12 2 2 {out foldn out} {vbpc}] \
        [list pcas_a2 $hvp 12 2 1 {mirror foldp} {vbpc}] \
        [list ybias $hvp 4 1 1 {ycas vin} {vbp}] \
        [list ycas $hvp 4 0.5 1 {ncas ycas} {vbpc}] \
        ] $m ea] x3 y
    set pright [expr {$x3 + 2.0}]
    nwell_ring $x0 [expr {$py - 0.5}] $pright [expr {$y + 0.5}]
    tie ea_r3_s vin $pright [track_y ea_r3_s vin]
    list [expr {max($nright, $pright) + 2.0}] [expr {$y + 2.0}]
}

# ---------------------------------------------------------------------------
# Trim DAC
# ---------------------------------------------------------------------------

# Unit bits, bottom row first; d is a dummy unit. Every bit but the LSB is
# point-symmetric about the array centre, and the LSB faces the spare dummy.
set dac_plan {
    {d 2 4 3 4 d}
    {d 4 1 4 3 d}
    {d 3 4 2 4 d}
    {d 4 d 3 4 d}
    {d 4 3 0 4 d}
    {d 4 2 4 3 d}
    {d 3 4 1 4 d}
    {d 4 3 4 2 d}
}

# One unit is bit-u-v in series and three v-gnd in parallel on one diffusion
proc dac_units {x0 y0 map} {
    global dac_plan
    set y $y0
    set r 0
    set right $x0
    foreach plan $dac_plan {
        set gnd [net_name $map dac gnd]
        set vbn [net_name $map dac vbn]
        set y [channel dac_u${r}_g $y [list $gnd $vbn]]
        set y [expr {$y + 0.4}]
        set x $x0
        set units {}
        set vnets {}
        set bits {}
        set c 0
        foreach bit $plan {
            set inst dac_u${r}_$c
            mos $inst sg13_hv_nmos $x $y 0.3 4 5 1
            if {$bit eq "d"} {
                lappend units $inst [lrepeat 6 $gnd] [lrepeat 5 $gnd]
            } else {
                set v [net_name $map dac v${r}_$c]
                set bitnet [net_name $map dac bit$bit]
                lappend units $inst [list $bitnet - $v $gnd $v $gnd] [lrepeat 5 $vbn]
                lappend vnets $v
                if {$bitnet ni $bits} { lappend bits $bitnet }
            }
            set b [bbox $inst]
            set x [expr {[lindex $b 2] + 1.0}]
            set top [lindex $b 3]
            incr c
        }
        set right [expr {max($right, $x)}]
        set y [channel dac_u${r}_s [expr {$top + 0.4}] [list $gnd {*}[lsort $bits] $vnets]]
        foreach {inst contacts gates} $units {
            wire_mos $inst dac_u${r}_g dac_u${r}_s $contacts $gates
        }
        incr r
    }
    list $right $y
}

# Substrate tap strip under every unit row, reaching both sides of the ring
proc dac_taps {x1 x2} {
    global track
    foreach key [array names track dac_u*_g,*] {
        set y [expr {[lindex $track($key) 0] - 0.6}]
        box values $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
        sg13g2::subconn_draw
    }
}

proc dac_block {x0 y0 map} {
    puts "drawing the trim DAC"
    set m [list gnd gnd vlogic vlogic {*}$map]
    set x [expr {$x0 + 2.0}]
    lassign [dac_units $x [expr {$y0 + 1.5}] $m] ux y
    set right [expr {$ux + 1.0}]
    ptap_ring $x0 $y0 $right [expr {$y + 0.5}]
    dac_taps $x0 $right
    tie dac_u0_s gnd $right [track_y dac_u0_s gnd]

    # Bit switches and the inverters that drive them
    set hvn sg13_hv_nmos
    set specs {}
    set nspecs {}
    set pspecs {}
    foreach k {0 1 2 3 4} w {1 1 1 2 4} {
        lappend specs [list sw$k $hvn $w 0.45 2 [list foldp bit$k foldn] [list trim$k trimb$k]]
        lappend nspecs [list invn$k sg13_lv_nmos 0.3 0.13 1 [list trimb$k gnd] [list trim$k]]
        lappend pspecs [list invp$k sg13_lv_pmos 0.6 0.13 1 [list trimb$k vlogic] [list trim$k]]
    }
    set sy [expr {$y + 2.0}]
    lassign [mos_row dac_sw $x [expr {$sy + 1.5}] $specs $m dac] x1 y
    lassign [mos_row dac_in $x [expr {$y + 1.0}] $nspecs $m dac 2.0] x2 y
    set sright [expr {max($x1, $x2) + 2.0}]
    ptap_ring $x0 $sy $sright [expr {$y + 0.5}]
    tie dac_in_s gnd $sright [track_y dac_in_s gnd]

    set py [expr {$y + 3.0}]
    lassign [mos_row dac_ip $x [expr {$py + 1.0}] $pspecs $m dac 2.0] x3 y
    set pright [expr {$x3 + 2.0}]
    nwell_ring $x0 $py $pright [expr {$y + 0.5}]
    tie dac_ip_s vlogic $pright [track_y dac_ip_s vlogic]
    list [expr {max($right, $sright, $pright) + 2.0}] [expr {$y + 2.0}]
}

# ---------------------------------------------------------------------------
# Flipped voltage follower
# ---------------------------------------------------------------------------

proc fvf_block {x0 y0 map} {
    puts "drawing the flipped voltage follower"
    set m [list gnd gnd vin vin {*}$map]
    set hvn sg13_hv_nmos
    set hvp sg13_hv_pmos
    set x [expr {$x0 + 2.0}]

    # Tall rppd at the bottom, so that the fast rows above stay short
    set y [expr {$y0 + 1.5}]
    lassign [mos_row fvf_r0 $x $y [list \
        [list rtrack rppd 0.5 38.3 1 {a} {track}] \
        ] $m fvf] x0r y

    # Common gate and sink on the fold node
    lassign [mos_row fvf_r1 $x [expr {$y + 1.0}] [list \
        [list cgate $hvn 8 0.5 12 [fingers 12 a fold] {vcg}] \
        [list cgdiode $hvn 2.2 1 1 {vcg gnd} {vcg}] \
        [list off $hvn 0.5 2 1 {vout gnd} {envb}] \
        [list cgoff $hvn 0.5 0.45 1 {vcg gnd} {envb}] \
        ] $m fvf] x1 y
    lassign [mos_row fvf_r2 $x [expr {$y + 1.0}] [list \
        [list sink sg13_lv_nmos 8 0.5 32 [fingers 32 fold gnd] {vfs}] \
        [list sinkref sg13_lv_nmos 8 0.5 2 {vfs gnd vfs} {vfs}] \
        ] $m fvf] x2 y
    set nright [expr {max($x0r, $x1, $x2) + 2.0}]
    ptap_ring $x0 $y0 $nright [expr {$y + 0.5}]
    tie fvf_r2_s gnd $nright [track_y fvf_r2_s gnd]

    # PMOS on VIN
    set py [expr {$y + 3.0}]
    lassign [mos_row fvf_r3 $x [expr {$py + 1.0}] [list \
        [list cgbias $hvp 4 1 1 {vcg vin} {vbp}] \
        [list pcas $hvp 4 1 4 {pcas vin pcas vin pcas} {vbp}] \
        [list pcasc $hvp 4 0.5 4 {a pcas a pcas a} {vbpc}] \
        [list sinkbias $hvp 4 1 1 {vfs vin} {vbp}] \
        ] $m fvf] x3 y
    set pright [expr {$x3 + 2.0}]
    nwell_ring $x0 $py $pright [expr {$y + 0.5}]
    tie fvf_r3_s vin $pright [track_y fvf_r3_s vin]

    # Control PMOS in its own well on VOUT
    lassign [well_row fvf_r4 $x0 $x $y [list \
        [list ctrl sg13_lv_pmos 4 0.5 4 [fingers 4 fold vout] {set}] \
        ] $m fvf vout] qright y

    # Node-a diodes, each in a well of its own on its source
    lassign [well_row fvf_r5 $x0 $x $y [list \
        [list diodea $hvp 8 0.45 1 {track a} {track}] \
        ] $m fvf a] dright y
    lassign [well_row fvf_r6 $x0 $x $y [list \
        [list diodet $hvp 8 0.45 1 {a track} {a}] \
        ] $m fvf fvf_track] eright y
    list [expr {max($nright, $pright, $qright, $dright, $eright) + 2.0}] [expr {$y + 2.0}]
}

# ---------------------------------------------------------------------------
# Super source follower
# ---------------------------------------------------------------------------

proc ssf_block {x0 y0 map} {
    puts "drawing the super source follower"
    set m [list gnd gnd vin vin vlogic vlogic {*}$map]
    set hvn sg13_hv_nmos
    set hvp sg13_hv_pmos
    set lvn sg13_lv_nmos
    set lvp sg13_lv_pmos
    set x [expr {$x0 + 2.0}]

    # Damping and hold resistors on a row of their own, x end up next to the sink
    set y [expr {$y0 + 1.5}]
    lassign [mos_row ssf_r0 $x $y [list \
        [list rdamp rppd 0.5 40.2 1 {x} {damp}] \
        [list rhold1 rppd 0.5 38.3 1 {envb} {xh1}] \
        [list rhold2 rppd 0.5 38.3 1 {xh2} {xh1}] \
        [list rhold3 rppd 0.5 38.3 1 {xh2} {xh3}] \
        [list rhold4 rppd 0.5 38.3 1 {xh4} {xh3}] \
        [list rhold5 rppd 0.5 38.3 1 {xh4} {xhold}] \
        ] $m ssf 2.0] x0r y
    lassign [mos_row ssf_r1 $x [expr {$y + 1.0}] [list \
        [list sink $hvn 4 1 4 [fingers 4 x gnd] {vbn}] \
        [list shunt $hvn 10 0.45 6 {gate shunt gate shunt gate shunt gate} {en}] \
        [list limit $hvn 4 1 17 [fingers 17 limit gnd] {vlim}] \
        ] $m ssf] x1 y
    lassign [mos_row ssf_r2 $x [expr {$y + 1.0}] [list \
        [list clamp $lvn 4 0.13 8 {shunt limit shunt limit shunt limit shunt limit shunt} {xg}] \
        [list pass_en $lvn 1 0.13 1 {en vlim} {bootb}] \
        [list pass_vbn $lvn 1 0.13 1 {vbn vlim} {boot}] \
        [list invn $lvn 0.5 0.13 1 {bootb gnd} {boot}] \
        [list enn $lvn 0.5 0.13 1 {enb gnd} {en}] \
        [list leak $hvn 0.5 10 1 {x gnd} {enb}] \
        [list offx $hvn 4 0.45 1 {vlogic x} {xhold}] \
        ] $m ssf 2.0] x2 y
    set nright [expr {max($x0r, $x1, $x2) + 2.0}]
    ptap_ring $x0 $y0 $nright [expr {$y + 0.5}]
    tie ssf_r1_s gnd $nright [track_y ssf_r1_s gnd]

    # PMOS on VIN
    set py [expr {$y + 3.0}]
    lassign [mos_row ssf_r3 $x [expr {$py + 1.0}] [list \
        [list bias $hvp 12 1 8 {gate vin gate vin gate vin gate vin gate} {vbp}] \
        [list offg $hvp 4 0.45 1 {gate vin} {env}] \
        [list offa $hvp 1 0.45 1 {a vin} {env}] \
        [list clampa $hvp 1 0.45 1 {a gate} {a}] \
        [list replica $hvp 16 0.45 2 {a replica a} {gate}] \
        [list holdup $hvp 1 0.45 1 {xhold vin} {env}] \
        ] $m ssf] x3 y
    lassign [mos_row ssf_r3b $x [expr {$y + 1.0}] [list \
        [list repcap $hvp 4 1 10 [fingers 10 replica vin] {vbp}] \
        ] $m ssf] x3b y
    set pright [expr {max($x3, $x3b) + 2.0}]
    nwell_ring $x0 $py $pright [expr {$y + 0.5}]
    tie ssf_r3_s vin $pright [track_y ssf_r3_s vin]

    # Follower PMOS in its own well on the gate node
    lassign [well_row ssf_r5 $x0 $x $y [list \
        [list follow $lvp 10 0.13 10 {x gate x gate x gate x gate x gate x} {a}] \
        ] $m ssf gate] rright y

    # Boot clamp of x in a well of its own on x
    lassign [well_row ssf_r6 $x0 $x $y [list \
        [list bootclamp $hvp 30 0.45 1 {gnd x} {bootb}] \
        ] $m ssf x] bright y

    # Logic-rail PMOS
    set qy [expr {$y + 3.0}]
    lassign [mos_row ssf_r4 $x [expr {$qy + 1.0}] [list \
        [list pass_enp $lvp 2 0.13 1 {vlim en} {boot}] \
        [list pass_vbnp $lvp 2 0.13 1 {vlim vbn} {bootb}] \
        [list invp $lvp 1 0.13 1 {bootb vlogic} {boot}] \
        [list enp $lvp 1 0.13 1 {enb vlogic} {en}] \
        ] $m ssf 2.0] x4 y
    set qright [expr {$x4 + 2.0}]
    nwell_ring $x0 $qy $qright [expr {$y + 0.5}]
    tie ssf_r4_s vlogic $qright [track_y ssf_r4_s vlogic]

    list [expr {max($nright, $pright, $qright, $rright, $bright) + 2.0}] [expr {$y + 2.0}]
}

# x hold cap above the damping cap; returns the right and top
proc ssf_caps {y} {
    cap_bank ssf_c6 0 $y 25.8 1 1 ssf_xhold gnd
}

# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

# Mirror units side by side, each mirror's devices in one row
proc bias_block {x0 y0 map} {
    puts "drawing the bias"
    set m [list gnd gnd vin vin vlogic vlogic {*}$map]
    set hvn sg13_hv_nmos
    set hvp sg13_hv_pmos
    set x [expr {$x0 + 2.0}]

    # vbn and vbnc mirrors, shutdown clamps and the shifter pull-downs
    set y [expr {$y0 + 2.0}]
    lassign [mos_row bias_r1 $x $y [list \
        [list m15 $hvn 2 1 1 {vbpc gnd} {vbn}] \
        [list m12 $hvn 2 1 1 {nref gnd} {vbn}] \
        [list m31 $hvn 2 1 1 {nref gnd} {vbn}] \
        [list m18 $hvn 1.85 1 1 {vbp gnd} {vbn}] \
        ] $m bias] x1 y
    lassign [mos_row bias_r2 $x [expr {$y + 1.0}] [list \
        [list m23 $hvn 2 0.5 1 {vbnc xnc} {vbnc}] \
        [list m11 $hvn 2 0.5 1 {iref nref} {vbnc}] \
        [list m30 $hvn 2 0.5 1 {iref nref} {vbnc}] \
        [list m24 $hvn 1 2 1 {xnc gnd} {vbnc}] \
        ] $m bias] x2 y
    lassign [mos_row bias_r3 $x [expr {$y + 1.0}] [list \
        [list m3 $hvn 2 0.45 1 {shb gnd} {en}] \
        [list m4 $hvn 2 0.45 1 {sha gnd} {enl}] \
        [list m7 $hvn 0.5 0.45 1 {envb gnd} {sha}] \
        [list m9 $hvn 0.5 0.45 1 {env gnd} {envb}] \
        [list m13 $hvn 1 0.45 1 {iref vbn} {env}] \
        [list m25 $hvn 0.5 0.45 1 {vbn gnd} {envb}] \
        [list m26 $hvn 1 0.45 1 {iref gnd} {envb}] \
        [list m27 $hvn 0.5 0.45 1 {vbnc gnd} {envb}] \
        [list m1 sg13_lv_nmos 0.3 0.13 1 {enl gnd} {en}] \
        ] $m bias 2.0] x3 y
    set nright [expr {max($x1, $x2, $x3) + 2.0}]
    ptap_ring $x0 $y0 $nright [expr {$y + 0.5}]
    tie bias_r1_s gnd $nright [track_y bias_r1_s gnd]

    # PMOS on VIN: vbp and vbpc mirrors, then the latch and drivers
    set py [expr {$y + 3.0}]
    lassign [mos_row bias_r4 $x [expr {$py + 1.0}] [list \
        [list m20 $hvp 4 1 1 {yp vin} {vbp}] \
        [list m21 $hvp 4 1 1 {yn vin} {vbp}] \
        [list m17 $hvp 2.5 1.5 1 {ypc vin} {vbpc}] \
        [list m16 $hvp 4 0.5 1 {vbpc ypc} {vbpc}] \
        [list m19 $hvp 4 0.5 1 {vbp yp} {vbpc}] \
        [list m22 $hvp 4 0.5 1 {vbnc yn} {vbpc}] \
        ] $m bias] x4 y
    lassign [mos_row bias_r5 $x [expr {$y + 1.0}] [list \
        [list m5 $hvp 0.3 1 1 {shb vin} {sha}] \
        [list m6 $hvp 0.3 1 1 {sha vin} {shb}] \
        [list m8 $hvp 1 0.4 1 {envb vin} {sha}] \
        [list m10 $hvp 1 0.4 1 {env vin} {envb}] \
        [list m14 $hvp 2 0.4 1 {vbn iref} {envb}] \
        [list m28 $hvp 0.5 0.4 1 {vbp vin} {env}] \
        [list m29 $hvp 0.5 0.4 1 {vbpc vin} {env}] \
        ] $m bias] x5 y
    set pright [expr {max($x4, $x5) + 2.0}]
    nwell_ring $x0 $py $pright [expr {$y + 0.5}]
    tie bias_r4_s vin $pright [track_y bias_r4_s vin]

    # EN complement on the logic rail
    set qy [expr {$y + 3.0}]
    lassign [mos_row bias_r6 $x [expr {$qy + 1.0}] [list \
        [list m2 sg13_lv_pmos 0.6 0.13 1 {enl vlogic} {en}] \
        ] $m bias 2.0] x6 y
    set qright [expr {$x6 + 2.0}]
    nwell_ring $x0 $qy $qright [expr {$y + 0.5}]
    tie bias_r6_s vlogic $qright [track_y bias_r6_s vlogic]
    list [expr {max($nright, $pright, $qright) + 2.0}] [expr {$y + 2.0}]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

# Trunk field for nets that stay inside the blocks, right of their devices;
# returns the x beyond it
proc local_field {x nets} {
    global local_nets local_x trunk_pitch
    set local_nets $nets
    set local_x [expr {$x + 1.0}]
    expr {$local_x + [llength $nets] * $trunk_pitch + 2.0}
}

set power_nets {a gate x fold shunt limit xg ssf_replica vout fvf_vcg
    fvf_vfs fvf_pcas env en boot ssf_vlim ssf_bootb ssf_enb}

# Amplifier nets in the same field; set keeps its trunk on the right, because
# a strap back to the field would land on the amplifier bank's ground plate
set amplifier_nets {ea_mirror ea_ncas foldp foldn ea_nb1 ea_nb2 ea_xcas ea_tail ea_ycas fb vref}

proc draw_cell {top} {
    global trunk_x
    load $top
    box values 0 0 0 0
    switch $top {
        jorldo_ea {
            lassign [ea_block 0 0 {inp inp inn inn out out vbn vbn vbp vbp vbpc vbpc envb envb foldp foldp foldn foldn}] right ytop
            lassign [cap_bank ea_c1 0 0 50 2 2 out gnd] capx capy
            set right [expr {max($right, $capx) + 2.0}]
            set ports {vin gnd inp inn out vbn vbnc vbp vbpc envb foldp foldn}
        }
        jorldo_trim_dac {
            lassign [dac_block 0 0 {trim4 trim4 trim3 trim3 trim2 trim2 trim1 trim1 trim0 trim0 vbn vbn foldp foldp foldn foldn}] right ytop
            set ports {vlogic gnd trim4 trim3 trim2 trim1 trim0 vbn vbnc foldp foldn}
        }
        jorldo_fvf {
            lassign [fvf_block 0 0 {vout vout set set a a vbn vbn vbp vbp vbpc vbpc envb envb fold fold}] right ytop
            set cx [local_field $right $::power_nets]
            lassign [cap_bank fvf_c5 $cx 0 44 1 1 vout fold] capx5 capy5
            lassign [cap_bank fvf_c1 0 [expr {max($ytop, $capy5) + 5.0}] 41 2 2 vin fvf_track] capx capy
            set right [expr {max($right, $capx, $capx5) + 2.0}]
            set ytop [expr {max($ytop, $capy)}]
            set ports {vin gnd vout set a vbn vbp vbpc envb fold}
        }
        jorldo_ssf {
            lassign [ssf_block 0 0 {en en boot boot a a gate gate vbn vbn vbp vbp env env x x xg xg shunt shunt limit limit envb envb}] right ytop
            set right [local_field $right $::power_nets]
            lassign [cap_bank ssf_c4 0 0 40 1 1 ssf_damp gnd] capx capy
            lassign [ssf_caps [expr {$capy + 5.0}]] capx2 capy
            set right [expr {max($right, $capx, $capx2) + 2.0}]
            set ytop [expr {max($ytop, $capy)}]
            set ports {vin gnd vlogic en boot a gate vbn vbp env x xg shunt limit envb}
        }
        jorldo_core {
            set ea {inp vref inn fb out set vbn vbn vbp vbp vbpc vbpc envb envb foldp foldp foldn foldn}
            set dac {trim4 trim4 trim3 trim3 trim2 trim2 trim1 trim1 trim0 trim0 vbn vbn foldp foldp foldn foldn}
            set fvf {vout vout set set a a vbn vbn vbp vbp vbpc vbpc envb envb fold fold}
            set ssf {en en boot boot a a gate gate vbn vbn vbp vbp env env x x xg xg shunt shunt limit limit envb envb}
            lassign [dac_block 0 0 $dac] r1 y
            lassign [ea_block 0 [expr {$y + 2.0}] $ea] r2 y
            set fy [expr {$y + 2.0}]
            lassign [fvf_block 0 $fy $fvf] r3 y
            set sy [expr {$y + 2.0}]
            lassign [ssf_block 0 $sy $ssf] r4 ytop
            set cx [local_field [expr {max($r2, $r3, $r4)}] [concat $::power_nets $::amplifier_nets]]

            # MIM banks over the devices, clear of the trunks; the fold cap sits beside the fold node
            lassign [cap_bank ea_c1 0 0 50 2 2 set gnd] c1x c1y
            lassign [cap_bank fvf_c1 0 [expr {$c1y + 5.0}] 41 2 2 vin fvf_track] c2x c2y
            set c3y [expr {max([track_y fvf_r1_s fold] - 1.5, $c2y + 5.0)}]
            lassign [cap_bank fvf_c5 $cx $c3y 44 1 1 vout fold] c3x c3y

            # Damping cap over the follower, with its plate straps clear of the fold cap
            set c4y [expr {max($sy, $c2y + 5.0, $c3y + 5.0)}]
            lassign [cap_bank ssf_c4 0 $c4y 40 1 1 ssf_damp gnd] c4x c4y
            puts "damping cap top at y $c4y"

            # Hold cap above the damping cap
            lassign [ssf_caps [expr {$c4y + 5.0}]] c6x c6y
            puts "follower caps top at y $c6y"
            set right [expr {max($r1, $r2, $r3, $r4, $c1x, $c2x, $c3x, $c4x, $c6x) + 2.0}]
            set ytop [expr {max($ytop, $c3y, $c4y, $c6y)}]
            set ports {vin gnd vlogic en boot vref fb vout set gate trim4 trim3 trim2 trim1 trim0 vbn vbnc vbp vbpc env envb x xg}
        }
        jorldo_bias {
            lassign [bias_block 0 0 {iref iref en en vbn vbn vbnc vbnc vbp vbp vbpc vbpc env env envb envb}] right ytop
            set ports {vin gnd vlogic iref en vbn vbnc vbp vbpc env envb}
        }
    }
    foreach net $ports { want_trunk $net [expr {$right + 1.0}] }
    set levels [finish_routing [expr {$right + 1.0}]]
    puts "labelling [llength $ports] ports"

    # Give unused ports (vbnc) a stub of their own so that they can be labelled
    foreach net $ports {
        if {![dict exists $levels $net]} {
            dict set levels $net $ytop
            set x $trunk_x($net)
            rect metal4 [expr {$x - 0.15}] [expr {$ytop - 0.5}] [expr {$x + 0.15}] [expr {$ytop + 0.5}]
        }
        port_label $net $levels
    }
    return $ports
}

set ports [draw_cell $top]
select top cell
file mkdir $gds_dir
gds write $gds_dir/$top.gds
puts "wrote $gds_dir/$top.gds"
quit -noprompt
