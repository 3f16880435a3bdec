# Homrex input stage: transistor rows in tap rings, tracks to a bus field, MIM caps over the rows

# Cells from the kit's generators: {device w l nf} with w a finger's width,
# {res w l} for a res_high_po, {cap w l rows} for a column of MIMs. Rps is
# 5 um wide, off the kit's fixed widths, and the 1.41 um generator draws it
# at any width.
set cells {
    stage_sink        {nfet_01v8 4 0.15 3}
    stage_inverter_n  {nfet_01v8 1 0.15 1}
    stage_inverter_p  {pfet_01v8 2 0.15 1}
    stage_park        {nfet_01v8 20 0.15 40}
    stage_pass        {nfet_01v8 4 0.15 4}
    stage_release     {nfet_01v8 4 0.15 1}
    stage_pass_p      {pfet_01v8 4 0.15 8}
    stage_switch      {nfet_01v8 10 0.15 6}
    stage_calibrate   {nfet_01v8 10 0.15 2}
    stage_tail        {nfet_01v8 25 2 8}
    stage_tail_end    {nfet_01v8 25 2 2}
    stage_pair        {nfet_01v8_lvt 5 0.15 2}
    stage_follower    {pfet_01v8 10 0.15 2}
    stage_source      {pfet_01v8 7.5 0.5 2}
    stage_fold        {pfet_01v8 12.5 0.5 6}
    stage_fold_end    {pfet_01v8 12.5 0.5 2}
    stage_cascode     {pfet_01v8 10 0.5 4}
    stage_cascode_end {pfet_01v8 10 0.5 2}
    stage_mirror      {nfet_01v8 6 0.5 2}
    stage_pullup      {nfet_03v3_nvt 12 0.5 40}
    stage_shifter     {nfet_03v3_nvt 12 0.5 2}
    stage_pulldown    {pfet_01v8_lvt 12.5 0.35 24}
    stage_level       {pfet_01v8_lvt 15 0.35 4}
    stage_chain       {nfet_01v8 20 2 4}
    stage_res_tail    {res 0.69 2}
    stage_res_mirror  {res 0.69 6}
    stage_res_park    {res 0.69 21}
    stage_res_sink    {res 5 1}
    stage_ccal        {cap 20 25 5}
    stage_cpk         {cap 50 50 1}
    stage_cgo         {cap 20 40 1}
    stage_cac         {cap 20 75 1}
}

# Bands from the bottom: {name half-height rings tracks}. The half-height is
# that of the rings' inside. A ring is {tap body units}, where tap n is p+ in
# the substrate, p is n+ in its own n-well and v is the thick-oxide p+ of the
# native devices. A unit is {cell outer inner gate} with the outer strips
# first, a lone {cell} is a dummy, and a resistor is {cell top bottom}.
# Tracks are {net height} over the band's centre line.
set bands {
    small 3.0 {
        {n vss {stage_sink pks anode gate_off} {stage_inverter_n vss gate_off gate_on}}
    } {gate_on 2.4 anode 1.4 gate_off 0.28 vss -0.28 pks -1.6}

    release 3.0 {
        {n vss {stage_pass gp gk gate_off} {stage_release vss gk gate_on}}
        {p vdd {stage_pass_p gp gk gate_on}}
    } {gate_on 2.4 gp 1.5 gk 0.6 vss -0.3 gate_off -1.2 vdd -2.1}

    park 11.1 {
        {n vss {stage_park anode vdd gk}}
        {p vdd {stage_inverter_p vdd gate_off gate_on}}
    } {anode 6.0 vdd 3.5 gate_on 1.5 gate_off 0.4 vdd -0.5 gk -3.0 vss -6.0}

    switches 6.0 {
        {n vss {stage_switch in anode gate_on} {stage_calibrate in ccal gate_off}}
    } {in 3.5 anode 1.5 ccal -0.3 gate_on -1.4 gate_off -2.5 vss -4.5}

    resistors 15.8 {
        {n vss {stage_res_tail t2 t1} {stage_res_mirror o1 o1a} {stage_res_park gp gl} {stage_res_sink vss pks}}
    } {vss 14.8 gp 14.2 o1 13.6 t2 13.0 t1 -13.0 o1a -13.6 gl -14.45 pks -15.3}

    tails 13.5 {
        {n vss {stage_tail_end} {stage_tail vss t1 nb} {stage_tail vss t2 nb} {stage_tail_end}}
    } {nb 8.0 t2 3.0 t1 -3.0 vss -8.0}

    pair 3.5 {
        {n vss {stage_pair} {stage_pair t1 f1 refs} {stage_pair t2 f2 ins}
               {stage_pair t2 f2 ins} {stage_pair t1 f1 refs} {stage_pair}}
    } {vss 3.6 refs 2.6 t2 1.65 f2 0.55 f1 -0.55 t1 -1.65 ins -2.6}

    followers 6.1 {
        {p ins {stage_follower} {stage_follower ins vss sense} {stage_follower}}
        {p refs {stage_follower} {stage_follower refs vss vref} {stage_follower}}
    } {sense 4.4 ins 2.6 vss 0.0 refs -2.6 vref -4.4}

    sources 4.8 {
        {p vdd {stage_source} {stage_source vdd ins pbs} {stage_source vdd refs pbs} {stage_source}}
    } {pbs 3.4 ins 1.8 vdd 0.0 refs -1.8}

    fold 7.3 {
        {p vdd {stage_fold_end} {stage_fold vdd f1 pbs} {stage_fold vdd f2 pbs}
               {stage_fold vdd f2 pbs} {stage_fold vdd f1 pbs} {stage_fold_end}}
    } {pbs 5.0 f2 2.5 vdd 0.0 f1 -2.5}

    cascode 6.1 {
        {p vdd {stage_cascode_end} {stage_cascode f1 o1a vcas} {stage_cascode f2 go vcas}
               {stage_cascode f2 go vcas} {stage_cascode f1 o1a vcas} {stage_cascode_end}}
    } {vcas 4.9 f2 3.6 go 1.2 o1a -1.2 f1 -3.6 vdd -4.9}

    mirror 4.0 {
        {n vss {stage_mirror} {stage_mirror vss n1 o1} {stage_mirror vss n2 o1}
               {stage_mirror vss n2 o1} {stage_mirror vss n1 o1} {stage_mirror n1 o1 o1a}
               {stage_mirror n2 go o1a} {stage_mirror n2 go o1a} {stage_mirror n1 o1 o1a} {stage_mirror}}
    } {o1a 2.65 go 1.6 o1 0.55 n2 -0.5 n1 -1.55 vss -2.6}

    driver 7.0 {
        {v vss {stage_pullup gl vdd go} {stage_shifter s1 vdd go}}
    } {go 5.0 gl 3.0 s1 1.2 vdd -1.2 vss -5.0}

    pulldown 11.0 {
        {p gl {stage_pulldown gl vss gop}}
        {p s1 {stage_level s1 gop gop}}
        {n vss {stage_chain vss gop nb}}
    } {s1 6.0 gl 3.0 gop 0.0 vss -3.0 nb -6.0}
}

# tracks are metal2, 0.4 um high but for the heavy currents
set track_height {anode 1.0 in 1.0 gl 1.0 vdd 1.0}

# buses (metal3) from the left, {net width}; the ports come first, in the
# schematic's order, and are numbered so
set buses {
    anode 2.0 in 2.0 sense 1.0 gl 2.0 gate_on 1.0 vref 1.0 vcas 1.0 pbs 1.0 nb 1.0 vdd 2.0 vss 2.0
    gate_off 1.0 pks 1.0 gp 1.0 gk 1.0 ccal 1.0 t1 1.0 t2 1.0 f1 1.0 f2 1.0 ins 1.0 refs 1.0
    o1 1.0 o1a 1.0 go 1.0 gop 1.0 s1 1.0
}
set ports {anode in sense gl gate_on vref vcas pbs nb vdd vss}

# box in um, on Magic's internal grid of 5 nm
proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y {orientation ""}} {
    getcell $cell {*}$orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Generated cells. In a transistor cell the strips sit at a pitch of l + 0.29
# (0.48 under l = 0.19) about x = 0, m1 from -w/2 to w/2, and each finger's
# gate contact is 0.275 um (nfet) or 0.32 um (pfet) beyond the strip ends.
foreach {name spec} $cells {
    lassign $spec device w l nf
    load $name
    box values 0 0 0 0
    if {$device eq "cap"} {
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $w l $l ny $nf]]
        continue
    }
    if {$device eq "res"} {
        set generator sky130_fd_pr__res_high_po_[expr {$w < 1 ? "0p69" : "1p41"}]
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] [list w $w l $l guard 0]]
        continue
    }
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [list w $w l $l nf $nf guard 0]]
}

load input_stage

set tap_layers {n {psd psc} p {nsd nsc} v {mvpsd mvpsc}}
set unit_space 0.3
set ring_margin 0.6
set ring_space 3.0
set band_space 2.0

# Everything a track may land on: {net x1 x2 y1 y2}, per band
set verticals {}

# One band: rings left to right, each unit with its gate bars and the strap
# that joins them on its left, dummies shorted to their ring in metal1.
set band_y 0.0
set band_centre {}
set rows_right 0.0
foreach {band half rings tracks} $bands {
    set y [expr {$band_y + 1.0 + $half}]
    dict set band_centre $band $y
    set x 0.0
    set lines {}
    foreach ring $rings {
        lassign $ring tap body
        set units [lrange $ring 2 end]

        # unit positions: the first strip's x for each, or a resistor's centre
        set left [expr {$x + 1.0}]
        set at [expr {$left + $ring_margin}]
        set first {}
        foreach unit $units {
            lassign [dict get $cells [lindex $unit 0]] device w l nf
            if {$device eq "res"} {
                lappend first [expr {$at + $w / 2.0}]
                set at [expr {$at + $w + 2.0}]
                continue
            }
            set pitch [expr {max($l, 0.19) + 0.29}]
            lappend first [expr {$at + 0.535}]
            set at [expr {$at + 0.535 + $nf * $pitch + 0.145 + $unit_space}]
        }
        set right [expr {$at - $unit_space + $ring_margin}]

        for {set index 0} {$index < [llength $units]} {incr index} {
            set unit [lindex $units $index]
            set x0 [lindex $first $index]
            lassign $unit cell outer inner gate
            lassign [dict get $cells $cell] device w l nf

            if {$device eq "res"} {
                place $cell $x0 $y
                set pad [expr {$l / 2.0 - 0.055}]
                set leg [expr {$half - 0.3}]
                rect m1 [expr {$x0 - 0.295}] [expr {$y + $pad}] [expr {$x0 + 0.295}] [expr {$y + $leg}]
                rect m1 [expr {$x0 - 0.295}] [expr {$y - $leg}] [expr {$x0 + 0.295}] [expr {$y - $pad}]
                lappend lines [list $outer [expr {$x0 - 0.295}] [expr {$x0 + 0.295}] [expr {$y + $pad}] [expr {$y + $leg}]]
                lappend lines [list $inner [expr {$x0 - 0.295}] [expr {$x0 + 0.295}] [expr {$y - $leg}] [expr {$y - $pad}]]
                continue
            }

            set pitch [expr {max($l, 0.19) + 0.29}]
            set gate_y [expr {$w / 2.0 + ([string match pfet* $device] ? 0.32 : 0.275)}]
            set centre [expr {$x0 + $nf * $pitch / 2}]
            place $cell $centre $y
            set last [expr {$x0 + $nf * $pitch}]

            # A dummy's bars also cover its strip ends, and the end dummies'
            # bars run on to the ring, so all its terminals sit on the body net.
            if {$outer eq ""} {
                set x1 [expr {$index == 0 ? $left : $x0 - 0.535}]
                set x2 [expr {$index == [llength $units] - 1 ? $right : $last + 0.115}]
                rect m1 $x1 [expr {$y + $w / 2.0 - 0.1}] $x2 [expr {$y + $gate_y + 0.115}]
                rect m1 $x1 [expr {$y - $gate_y - 0.115}] $x2 [expr {$y - $w / 2.0 + 0.1}]
                continue
            }

            rect m1 [expr {$x0 - 0.535}] [expr {$y + $gate_y - 0.115}] $last [expr {$y + $gate_y + 0.115}]
            rect m1 [expr {$x0 - 0.535}] [expr {$y - $gate_y - 0.115}] $last [expr {$y - $gate_y + 0.115}]
            rect m1 [expr {$x0 - 0.535}] [expr {$y - $half + 0.3}] [expr {$x0 - 0.275}] [expr {$y + $half - 0.3}]
            lappend lines [list $gate [expr {$x0 - 0.535}] [expr {$x0 - 0.275}] [expr {$y - $half + 0.3}] [expr {$y + $half - 0.3}]]
            for {set strip 0} {$strip <= $nf} {incr strip} {
                set xs [expr {$x0 + $strip * $pitch}]
                set net [expr {$strip % 2 ? $inner : $outer}]
                lappend lines [list $net [expr {$xs - 0.115}] [expr {$xs + 0.115}] [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]]
            }
        }

        # tap ring, 1 um wide, in its n-well for a pfet ring
        set bottom [expr {$y - $half}]
        set top [expr {$y + $half}]
        lassign [dict get $tap_layers $tap] diffusion contact
        foreach {layer inset} [list $diffusion 0 $contact 0.25 li 0.1 mcon 0.35 m1 0] {
            set edge [expr {1.0 - $inset}]
            rect $layer [expr {$left - $edge}] [expr {$bottom - $edge}] [expr {$right + $edge}] [expr {$bottom - $inset}]
            rect $layer [expr {$left - $edge}] [expr {$top + $inset}] [expr {$right + $edge}] [expr {$top + $edge}]
            rect $layer [expr {$left - $edge}] [expr {$bottom - $edge}] [expr {$left - $inset}] [expr {$top + $edge}]
            rect $layer [expr {$right + $inset}] [expr {$bottom - $edge}] [expr {$right + $edge}] [expr {$top + $edge}]
        }
        if {$tap eq "p"} {
            rect nwell [expr {$left - 1.2}] [expr {$bottom - 1.2}] [expr {$right + 1.2}] [expr {$top + 1.2}]
        }
        lappend lines [list $body [expr {$left - 1.0}] $left [expr {$bottom - 1.0}] [expr {$top + 1.0}]]
        lappend lines [list $body $right [expr {$right + 1.0}] [expr {$bottom - 1.0}] [expr {$top + 1.0}]]

        set x [expr {$right + 1.0 + $ring_space}]
    }
    dict set verticals $band $lines
    set band_y [expr {$y + $half + 1.0 + $band_space}]
    set rows_right [expr {max($rows_right, $x - $ring_space)}]
}

# bus positions, right of the rows
set bus_x {}
set x [expr {$rows_right + 4.0}]
foreach {net width} $buses {
    dict set bus_x $net $x
    set x [expr {$x + $width + 0.6}]
}
set buses_right [expr {$x - 0.6}]
set taps {}

proc bus_edges {net} {
    global bus_x buses
    set x [dict get $bus_x $net]
    return [list $x [expr {$x + [dict get $buses $net]}]]
}

# Tracks (metal2). Each runs from its net's leftmost line in the band to the
# net's bus, or to its rightmost line for a net that stays in one band, with
# a via wherever it crosses a line of its own net.
foreach {band half rings tracks} $bands {
    set lines [dict get $verticals $band]
    set landed {}
    foreach {net offset} $tracks {
        set y [expr {[dict get $band_centre $band] + $offset}]
        set height [expr {[dict exists $track_height $net] ? [dict get $track_height $net] : 0.4}]
        set y1 [expr {$y - $height / 2}]
        set y2 [expr {$y + $height / 2}]
        set mine [lsearch -all -index 0 $lines $net]
        if {$mine eq ""} {
            error "band $band has a track for $net and nothing of $net under it"
        }
        set x1 [tcl::mathfunc::min {*}[lmap index $mine {lindex $lines $index 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap index $mine {lindex $lines $index 2}]]
        if {[dict exists $bus_x $net]} {
            set x2 [lindex [bus_edges $net] 1]
            rect m2 [expr {$x1 - 0.1}] $y1 $x2 $y2
            rect via2 [expr {[lindex [bus_edges $net] 0] + 0.15}] $y1 [expr {$x2 - 0.15}] $y2
            dict lappend taps $net $y1 $y2
        } else {
            rect m2 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2
            area [expr {$x2 - 0.2}] $y1 $x2 $y2
            label $net c m2
        }
        foreach index $mine {
            lassign [lindex $lines $index] - line_x1 line_x2 line_y1 line_y2
            if {$y1 < $line_y1 || $y2 > $line_y2} {
                continue
            }
            set middle [expr {($line_x1 + $line_x2) / 2}]
            set reach [expr {max($line_x2 - $line_x1, 0.26) / 2}]
            rect m1 [expr {$middle - $reach}] $y1 [expr {$middle + $reach}] $y2
            rect via1 [expr {$middle - $reach}] $y1 [expr {$middle + $reach}] $y2
            lappend landed $index
        }
    }

    # no two tracks of a band may touch
    set edges [lsort -real -index 0 [lmap {net offset} $tracks {
        set height [expr {[dict exists $track_height $net] ? [dict get $track_height $net] : 0.4}]
        list [expr {$offset - $height / 2}] [expr {$offset + $height / 2}] $net
    }]]
    foreach below [lrange $edges 0 end-1] above [lrange $edges 1 end] {
        if {[lindex $above 0] - [lindex $below 1] < 0.14} {
            error "band $band: tracks [lindex $below 2] and [lindex $above 2] are too close"
        }
    }

    # every line must take a via
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {$index ni $landed} {
            lassign [lindex $lines $index] net x1 x2 y1 y2
            error "band $band: $net at x = $x1 has no track"
        }
    }
}

# m4 strap from a cap to its net's bus, with a via3 on the bus
proc strap {net x1 y1 x2 y2} {
    global taps
    lassign [bus_edges $net] left right
    rect m4 [expr {min($x1, $left)}] $y1 [expr {max($x2, $right)}] $y2
    rect via3 [expr {$left + 0.2}] [expr {$y1 + 0.2}] [expr {$right - 0.2}] [expr {$y2 - 0.2}]
    dict lappend taps $net $y1 $y2
}

# MIM caps. A generated cap of width w has its top plate in m4 from
# -w/2 - 0.535 to w/2 - 0.925 about its centre, and its bottom plate's m4
# contact strip from w/2 + 0.43 to w/2 + 0.91, reaching l/2 + 0.14 above and
# below; a column of them, at a pitch of l + 1.6, is joined plate to plate
# and strip to strip, and its strip reaches 0.8 um beyond the end caps. The
# bottom takes a strap straight across to its bus, and the top one that first
# climbs past the strip's end.
proc cap {cell top bottom x y {flip 0}} {
    global cells
    lassign [dict get $cells $cell] - w l rows
    set side [expr {$flip ? -1 : 1}]
    place $cell $x $y [expr {$flip ? "h" : ""}]
    set edge [expr {$y + ($rows - 1) * ($l + 1.6) / 2 + $l / 2.0}]
    set strip [expr {$x + $side * ($w / 2.0 + 0.67)}]
    set plate [expr {$x + $side * ($w / 2.0 - 1.925)}]
    strap $bottom [expr {$strip - 0.24}] [expr {$y - 1.0}] [expr {$strip + 0.24}] [expr {$y + 1.0}]
    rect m4 [expr {$plate - 1.0}] [expr {$edge - 2.5}] [expr {$plate + 1.0}] [expr {$edge + 2.4}]
    strap $top [expr {$plate - 1.0}] [expr {$edge + 1.4}] [expr {$plate + 1.0}] [expr {$edge + 2.4}]
}

# Ccal's two columns face each other: the left one is flipped, its plates
# bridged in m4 to the right one's, and both bottom plates share the metal3
# between them. Cpk and Cgo stand above, and Cac right of the buses.
set ccal_y 66.9
place stage_ccal 10.93 $ccal_y h
cap stage_ccal ccal vss 34.19 $ccal_y
rect m3 21.86 [expr {$ccal_y - 65.9}] 23.26 [expr {$ccal_y + 65.9}]
foreach row {-2 -1 0 1 2} {
    set y [expr {$ccal_y + $row * 26.6}]
    rect m4 20.93 [expr {$y - 2.0}] 24.19 [expr {$y + 2.0}]
}
set cpk_y [expr {$ccal_y + 65.9 + 3.0 + 25.2}]
cap stage_cpk gp vss 25.93 $cpk_y
set cgo_y [expr {$cpk_y + 25.2 + 3.0 + 20.2}]
cap stage_cgo go vss 10.93 $cgo_y
cap stage_cac go gop [expr {$buses_right + 4.0 + 10.93}] [expr {$band_y - 2.0 - 37.7}] 1

# Buses (metal3) with their labels at the top, the ports numbered in the
# schematic's order
foreach {net width} $buses {
    lassign [bus_edges $net] left right
    set low [expr {[tcl::mathfunc::min {*}[dict get $taps $net]] - 1.0}]
    set high [expr {[tcl::mathfunc::max {*}[dict get $taps $net]] + 1.0}]
    rect m3 $left $low $right $high
    area $left [expr {$high - 1.0}] $right $high
    label $net c m3
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

gds write input_stage.gds
quit -noprompt
