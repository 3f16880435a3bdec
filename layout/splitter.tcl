# Homrex splitter array: 128 common-gate units, 16 x 8, in a ring of dummies

# Placement map, top row first (0 to 3 are the ranges, d the dump). Ranges
# 0, 1 and 2 fill sets that are symmetric about both centre lines. The lone
# range-3 unit sits just up and left of the centre, half a pitch off in x and
# in y. The dump unit mirrored through the centre takes the other place of
# that pair, and the rest of the dump is point-symmetric.
set map {
    d d d d d d d d d d d d d d d d
    d d 0 0 0 0 0 0 0 0 0 0 0 0 d d
    0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0
    0 0 0 0 1 1 2 3 d 2 1 1 0 0 0 0
    0 0 0 0 1 1 2 d d 2 1 1 0 0 0 0
    0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0
    d d 0 0 0 0 0 0 0 0 0 0 0 0 d d
    d d d d d d d d d d d d d d d d
}
set drain_net {0 r0 1 r1 2 r2 3 r3 d dump}

# pitches, track heights above a row's centre, bus positions, um
set pitch_x 5.6
set pitch_y 14.6
set track {in 4.5 r0 2.7 r1 0.9 r2 -0.9 r3 -2.7 dump -4.5}
set bus_x {in 95.0 gl 97.5 r0 100.0 r1 102.5 r2 105.0 r3 107.5 dump 110.0}
set bus_width 2.0

# inner edge of the tap ring
set ring_x1 [expr {-$pitch_x - 3.6}]
set ring_x2 [expr {16 * $pitch_x + 3.6}]
set ring_y1 [expr {-$pitch_y - 7.4}]
set ring_y2 [expr {8 * $pitch_y + 7.4}]

# box in um, on Magic's internal grid of 5 nm
proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc unit_net {col row} {
    global map drain_net
    return [dict get $drain_net [lindex $map [expr {(7 - $row) * 16 + $col}]]]
}

# One unit from the kit's generator, nf = 2: the drain is the middle strip
# at x = 0, the sources are the outer strips at x = +-2.29, and each finger
# has a gate contact at both ends.
load splitter_unit
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 12 l 2 nf 2 guard 0}]

load splitter

# units, dummies and their gate bars
for {set row -1} {$row <= 8} {incr row} {
    for {set col -1} {$col <= 16} {incr col} {
        set x [expr {$col * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        getcell splitter_unit child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        if {$row >= 0 && $row <= 7 && $col >= 0 && $col <= 15} {
            rect m1 [expr {$x - 2.125}] [expr {$y + 6.16}] [expr {$x + 2.125}] [expr {$y + 6.6}]
            rect m1 [expr {$x - 2.125}] [expr {$y - 6.6}] [expr {$x + 2.125}] [expr {$y - 6.16}]
            continue
        }

        # A dummy's bars also cover the ends of its three strips, so gate,
        # sources and drain all sit on the ring's vss.
        set x1 [expr {$col < 0 ? $ring_x1 - 0.5 : $x - 2.405}]
        set x2 [expr {$col > 15 ? $ring_x2 + 0.5 : $x + 2.405}]
        set top [expr {$row > 7 ? $ring_y2 + 0.5 : $y + 6.6}]
        set bottom [expr {$row < 0 ? $ring_y1 - 0.5 : $y - 6.6}]
        rect m1 $x1 [expr {$y + 5.9}] $x2 $top
        rect m1 $x1 $bottom $x2 [expr {$y - 5.9}]
    }
}

# Row tracks (metal2). Every row has its in track. A drain net gets a track
# only over rows that hold its units, from its first unit to its bus, to keep
# the wiring on r2 and r3 short.
for {set row 0} {$row < 8} {incr row} {
    set first [dict create in 0]
    for {set col 15} {$col >= 0} {incr col -1} {
        dict set first [unit_net $col $row] $col
    }
    dict for {net col} $first {
        set y [expr {$row * $pitch_y + [dict get $track $net]}]
        rect m2 [expr {$col * $pitch_x - 2.8}] [expr {$y - 0.4}] \
            [expr {[dict get $bus_x $net] + $bus_width}] [expr {$y + 0.4}]
        lappend taps($net) $y
    }
}

# unit vias: sources to in, drain to its range, gate bars
for {set row 0} {$row < 8} {incr row} {
    for {set col 0} {$col < 16} {incr col} {
        set x [expr {$col * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set ys [expr {$y + [dict get $track in]}]
        set yd [expr {$y + [dict get $track [unit_net $col $row]]}]
        foreach {xv yv} [list [expr {$x - 2.29}] $ys [expr {$x + 2.29}] $ys $x $yd] {
            rect m1 [expr {$xv - 0.13}] [expr {$yv - 0.4}] [expr {$xv + 0.13}] [expr {$yv + 0.4}]
            rect via1 [expr {$xv - 0.13}] [expr {$yv - 0.3}] [expr {$xv + 0.13}] [expr {$yv + 0.3}]
        }
        rect via1 [expr {$x - 1.8}] [expr {$y + 6.24}] [expr {$x + 1.8}] [expr {$y + 6.52}]
        rect via1 [expr {$x - 1.8}] [expr {$y - 6.52}] [expr {$x + 1.8}] [expr {$y - 6.24}]
    }
}

# gate tracks, each over the top bars of one row and the bottom bars of the next
for {set row 0} {$row <= 8} {incr row} {
    rect m2 -2.8 [expr {($row - 1) * $pitch_y + 6.16}] \
        [expr {[dict get $bus_x gl] + $bus_width}] [expr {$row * $pitch_y - 6.16}]
    lappend taps(gl) [expr {($row - 0.5) * $pitch_y}]
}

# buses (metal3) with their vias and port labels
set order 1
foreach net {in gl r0 r1 r2 r3 dump} {
    set x [dict get $bus_x $net]
    set height [expr {$net eq "gl" ? 0.8 : 0.3}]
    set low [expr {[tcl::mathfunc::min {*}$taps($net)] - 1.0}]
    set high [expr {[tcl::mathfunc::max {*}$taps($net)] + 1.0}]
    rect m3 $x $low [expr {$x + $bus_width}] $high
    foreach y $taps($net) {
        rect via2 [expr {$x + 0.3}] [expr {$y - $height}] [expr {$x + $bus_width - 0.3}] [expr {$y + $height}]
    }
    area $x [expr {$high - 1.0}] [expr {$x + $bus_width}] $high
    label $net c m3
    port make $order
    incr order
}

# substrate tap ring, 1 um wide, carrying vss
foreach {layer inset} {psd 0 psc 0.25 li 0.1 mcon 0.35 m1 0} {
    set outer [expr {1.0 - $inset}]
    rect $layer [expr {$ring_x1 - $outer}] [expr {$ring_y1 - $outer}] [expr {$ring_x2 + $outer}] [expr {$ring_y1 - $inset}]
    rect $layer [expr {$ring_x1 - $outer}] [expr {$ring_y2 + $inset}] [expr {$ring_x2 + $outer}] [expr {$ring_y2 + $outer}]
    rect $layer [expr {$ring_x1 - $outer}] [expr {$ring_y1 - $outer}] [expr {$ring_x1 - $inset}] [expr {$ring_y2 + $outer}]
    rect $layer [expr {$ring_x2 + $inset}] [expr {$ring_y1 - $outer}] [expr {$ring_x2 + $outer}] [expr {$ring_y2 + $outer}]
}

# Tap strips between rows, under the gate tracks, joined to the ring in li.
# The middle rows sit over 15 um from the ring, and latch-up rule LU.2 wants
# every n-diffusion closer than that to a tap.
for {set row 0} {$row <= 8} {incr row} {
    set y [expr {($row - 0.5) * $pitch_y}]
    rect psd [expr {$ring_x1 - 0.5}] [expr {$y - 0.25}] [expr {$ring_x2 + 0.5}] [expr {$y + 0.25}]
    rect li [expr {$ring_x1 - 0.5}] [expr {$y - 0.165}] [expr {$ring_x2 + 0.5}] [expr {$y + 0.165}]
    rect psc [expr {$ring_x1}] [expr {$y - 0.085}] [expr {$ring_x2}] [expr {$y + 0.085}]
}

area [expr {$ring_x2 + 0.1}] [expr {$ring_y1 - 0.9}] [expr {$ring_x2 + 0.9}] [expr {$ring_y1 - 0.1}]
label vss c m1
port make $order

gds write splitter.gds
quit -noprompt
