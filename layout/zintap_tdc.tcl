set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
snap internal
cellname create zintap_tdc
load zintap_tdc
box values 0 0 0 0

# GEOMETRY HELPERS
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc snap5 {x} { return [expr {round($x * 200.0) / 200.0}] }

# PITCHES
set track_pitch 0.7
set slot_gap 0.8

proc diff_height {l nf} { return [expr {0.29 + $nf * ($l + 0.28)}] }

# One device, w along x, fingers stacked in y. The side toward the tracks is local x = 0,
# the gate bar and its contact sit on the far side. dir is +1 when the tracks are to the right.
# Returns the pin rows as {net y kind} with kind sd or gate.
proc device {type xe y0 dir w l nf d g s} {
    set wf [snap5 [expr {$w / double($nf)}]]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set hd [diff_height $l $nf]
    set pins {}

    # diffusion and fingers
    rect $diff [expr {$xe - $dir * $wf}] $y0 $xe [expr {$y0 + $hd}]
    for {set i 0} {$i < $nf} {incr i} {
        set gy [expr {$y0 + 0.285 + $i * ($l + 0.28)}]
        rect poly [expr {$xe + $dir * 0.13}] $gy [expr {$xe - $dir * ($wf + 0.45)}] [expr {$gy + $l}]
    }

    # gate bar and contact
    set bx1 [expr {$xe - $dir * ($wf + 0.15)}]
    set bx2 [expr {$xe - $dir * ($wf + 0.45)}]
    rect poly $bx1 [expr {$y0 + 0.285}] $bx2 [expr {$y0 + $hd + 0.5}]
    set pcx [expr {$xe - $dir * ($wf + 0.3)}]
    rect pc [expr {$pcx - 0.085}] [expr {$y0 + $hd + 0.25}] [expr {$pcx + 0.085}] [expr {$y0 + $hd + 0.42}]
    rect locali [expr {$xe - $dir * ($wf + 0.465)}] [expr {$y0 + $hd + 0.25}] \
        [expr {$xe - $dir * ($wf - 0.3)}] [expr {$y0 + $hd + 0.42}]
    rect mcon [expr {$xe - $dir * ($wf - 0.1)}] [expr {$y0 + $hd + 0.25}] \
        [expr {$xe - $dir * ($wf - 0.27)}] [expr {$y0 + $hd + 0.42}]
    lappend pins [list $g [expr {$y0 + $hd + 0.335}] gate $wf]

    # source and drain strips
    for {set i 0} {$i <= $nf} {incr i} {
        set cy [expr {$y0 + 0.06 + $i * ($l + 0.28)}]
        rect $cont [expr {$xe - $dir * ($wf - 0.04)}] $cy [expr {$xe - $dir * 0.04}] [expr {$cy + 0.17}]
        rect locali [expr {$xe - $dir * ($wf + 0.04)}] $cy [expr {$xe + $dir * 0.04}] [expr {$cy + 0.17}]
        rect mcon [expr {$xe - $dir * ($wf - 0.1)}] $cy [expr {$xe - $dir * 0.1}] [expr {$cy + 0.17}]
        lappend pins [list [expr {$i % 2 == 0 ? $s : $d}] [expr {$cy + 0.085}] sd $wf]
    }
    return $pins
}

# COLUMNS
# A track in down runs to the given y below the column, one in up to the given y above it.
set bus_y [dict create ckr -1.5 vdd -3.0 ckrb -4.5 vss -6.0]
set port_y -7.6

proc column_plan {devices {y 0.0}} {
    global slot_gap
    set plan {}
    foreach dev $devices {
        lassign $dev name type d g s l w nf
        lappend plan [list $y $dev]
        set y [expr {$y + [diff_height $l $nf] + $slot_gap}]
    }
    return [list $plan $y]
}

proc column_tracks {devices down up} {
    lassign [column_plan $devices] plan height
    set span [dict create]
    foreach item $plan {
        lassign $item y0 dev
        lassign $dev name type d g s l w nf
        set hd [diff_height $l $nf]
        set rows [list [list $g [expr {$y0 + $hd + 0.335}]]]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend rows [list [expr {$i % 2 == 0 ? $s : $d}] [expr {$y0 + 0.145 + $i * ($l + 0.28)}]]
        }
        foreach row $rows {
            lassign $row net y
            if {$net in {vdd vss}} continue
            set key [regsub {[0-7]$} $net ""]
            if {[dict exists $span $key]} {
                lassign [dict get $span $key] lo hi
                dict set span $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
            } else {
                dict set span $key [list $y $y]
            }
        }
    }
    dict for {key range} $span {
        lassign $range lo hi
        if {[dict exists $down $key]} { set lo [dict get $down $key] }
        if {[dict exists $up $key]} { set hi [dict get $up $key] }
        dict set span $key [list $lo $hi]
    }

    # track sharing: nets whose spans do not meet share a track
    set order [lsort -command {apply {{a b} {
        set c [expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1] ? 1 : 0)}]
        if {$c == 0} { set c [string compare [lindex $a 0] [lindex $b 0]] }
        return $c
    }}} [lmap {k r} $span {list $k [lindex $r 0] [lindex $r 1]}]]
    # a clock keeps the tracks on both sides free, to cut its coupling to the other clocks
    set ends {}
    set assign [dict create]
    foreach item $order {
        lassign $item key lo hi
        set reach [expr {$key in {clk clkb ckr ckrb} ? 1 : 0}]
        for {set t $reach} {1} {incr t} {
            set free 1
            for {set k [expr {$t - $reach}]} {$k <= $t + $reach} {incr k} {
                if {$k < [llength $ends] && [lindex $ends $k] + 0.8 >= $lo} { set free 0 }
            }
            if {$free} break
        }
        for {set k [expr {$t - $reach}]} {$k <= $t + $reach} {incr k} {
            while {[llength $ends] <= $k} { lappend ends -1e9 }
            lset ends $k $hi
        }
        dict set assign $key [list $t $lo $hi]
    }
    return [list $assign [llength $ends] $height]
}

proc max_width {devices type} {
    set m 0.0
    foreach dev $devices {
        lassign $dev name t d g s l w nf
        if {$t eq $type} { set m [expr {max($m, [snap5 [expr {$w / double($nf)}]])}] }
    }
    return $m
}

# Geometry of a column from its device list; the x offsets are shared by like columns.
proc column_frame {devices ntracks {wn 0} {wp 0}} {
    global track_pitch
    if {$wn == 0} { set wn [max_width $devices n] }
    if {$wp == 0} { set wp [max_width $devices p] }
    set xn [snap5 [expr {1.6 + $wn}]]
    set t0 [snap5 [expr {$xn + 0.6}]]
    set xp [snap5 [expr {$t0 + ($ntracks - 1) * $track_pitch + 0.6}]]
    set xtap [snap5 [expr {$xp + $wp + 0.8}]]
    return [dict create xn $xn t0 $t0 xp $xp xtap $xtap width [expr {$xtap + 1.5}]]
}

proc draw_column {ox devices plan_info frame labels {y_base 0.0}} {
    global track_pitch bus_y port_y
    lassign $plan_info assign ntracks height
    lassign [column_plan $devices $y_base] plan
    set xn [expr {$ox + [dict get $frame xn]}]
    set xp [expr {$ox + [dict get $frame xp]}]
    set t0 [expr {$ox + [dict get $frame t0]}]
    set xtap [expr {$ox + [dict get $frame xtap]}]
    set top [expr {$y_base + $height - 0.3}]
    set foot [expr {$y_base - 0.3}]

    # taps and rails
    set sx [expr {$ox + 0.5}]
    rect psd [expr {$sx - 0.25}] $foot [expr {$sx + 0.25}] $top
    rect psc [expr {$sx - 0.085}] [expr {$foot + 0.1}] [expr {$sx + 0.085}] [expr {$top - 0.1}]
    rect locali [expr {$sx - 0.085}] [expr {$foot + 0.02}] [expr {$sx + 0.085}] [expr {$top - 0.02}]
    rect mcon [expr {$sx - 0.085}] [expr {$foot + 0.1}] [expr {$sx + 0.085}] [expr {$top - 0.1}]
    rect metal1 [expr {$sx - 0.3}] [expr {[dict get $bus_y vss] - 0.3}] [expr {$sx + 0.3}] $top
    set vx [expr {$xtap + 0.25}]
    rect nwell [expr {$xp - 0.4}] [expr {$foot - 0.5}] [expr {$vx + 0.7}] [expr {$top + 0.5}]
    rect nsd [expr {$vx - 0.25}] $foot [expr {$vx + 0.25}] $top
    rect nsc [expr {$vx - 0.085}] [expr {$foot + 0.1}] [expr {$vx + 0.085}] [expr {$top - 0.1}]
    rect locali [expr {$vx - 0.085}] [expr {$foot + 0.02}] [expr {$vx + 0.085}] [expr {$top - 0.02}]
    rect mcon [expr {$vx - 0.085}] [expr {$foot + 0.1}] [expr {$vx + 0.085}] [expr {$top - 0.1}]
    rect metal1 [expr {$vx - 0.3}] [expr {[dict get $bus_y vdd] - 0.3}] [expr {$vx + 0.3}] $top
    foreach {net rx} [list vss $sx vdd $vx] {
        set by [dict get $bus_y $net]
        rect via1 [expr {$rx - 0.13}] [expr {$by - 0.13}] [expr {$rx + 0.13}] [expr {$by + 0.13}]
        rect metal2 [expr {$rx - 0.3}] [expr {$by - 0.3}] [expr {$rx + 0.3}] [expr {$by + 0.3}]
        rect via2 [expr {$rx - 0.14}] [expr {$by - 0.14}] [expr {$rx + 0.14}] [expr {$by + 0.14}]
    }

    # tracks
    set track_x [dict create]
    dict for {key info} $assign {
        lassign $info t lo hi
        set tx [expr {$t0 + $t * $track_pitch}]
        dict set track_x $key $tx
        rect metal2 [expr {$tx - 0.14}] [expr {$lo - 0.25}] [expr {$tx + 0.14}] [expr {$hi + 0.25}]
        if {[dict exists $bus_y $key]} {
            set by [dict get $bus_y $key]
            rect via2 [expr {$tx - 0.14}] [expr {$by - 0.14}] [expr {$tx + 0.14}] [expr {$by + 0.14}]
        }
        if {[dict exists $labels $key]} {
            set name [dict get $labels $key]
            set end [expr {$lo < 0 ? $lo : $hi}]
            box values [u [expr {$tx - 0.14}]] [u [expr {$end - 0.25}]] [u [expr {$tx + 0.14}]] [u [expr {$end + 0.25}]]
            label $name c metal2
        }
    }

    # devices and stubs
    foreach item $plan {
        lassign $item y0 dev
        lassign $dev name type d g s l w nf
        if {$type eq "n"} {
            set pins [device n $xn $y0 1 $w $l $nf $d $g $s]
            set dir 1
            set xe $xn
            set rail vss
            set rail_x [expr {$sx - 0.3}]
        } else {
            set pins [device p $xp $y0 -1 $w $l $nf $d $g $s]
            set dir -1
            set xe $xp
            set rail vdd
            set rail_x [expr {$vx + 0.3}]
        }
        foreach pin $pins {
            lassign $pin net y kind wf
            set x_far [expr {$xe - $dir * ($wf - 0.04)}]
            set x_near [expr {$kind eq "gate" ? $xe - $dir * ($wf - 0.33) : $xe - $dir * 0.04}]
            if {$net in {vdd vss}} {
                if {$net ne $rail} { error "$name: $net on the wrong side" }
                rect metal1 $rail_x [expr {$y - 0.13}] $x_near [expr {$y + 0.13}]
                continue
            }
            set key [regsub {[0-7]$} $net ""]
            set tx [dict get $track_x $key]
            rect metal1 $x_far [expr {$y - 0.13}] [expr {$tx + $dir * 0.18}] [expr {$y + 0.13}]
            rect via1 [expr {$tx - 0.13}] [expr {$y - 0.13}] [expr {$tx + 0.13}] [expr {$y + 0.13}]
        }
    }
    return $track_x
}

# DEVICE TABLES
# {name type drain gate source l w nf}; a path's nets carry its index
set drive {16.12 14.22 12.68 11.42 10.36 9.52 8.72 8.02}

proc path_devices {i w_drive} {
    set rows {
        r6 p nj ckr vdd 0.15 0.42 1
        r7 p n q nj 0.15 0.42 1
        r6 n nk ckrb vss 0.15 0.42 1
        r7 n n q nk 0.15 0.42 1
        q p q n vdd 0.15 2 1
        q n q n vss 0.15 1 1
        r5 p mb ckrb n 0.15 0.42 1
        r5 n mb ckr n 0.15 0.42 1
        r3 p mj ckrb vdd 0.15 0.42 1
        r4 p m mb mj 0.15 0.42 1
        r3 n mk ckr vss 0.15 0.42 1
        r4 n m mb mk 0.15 0.42 1
        r2 p mb m vdd 0.15 0.84 1
        r2 n mb m vss 0.15 0.42 1
        r1 p h ckr m 0.15 0.42 1
        r1 n h ckrb m 0.15 0.42 1
        o p h hb vdd 0.15 0.84 1
        o n h hb vss 0.15 0.42 1
        k1 p z clk vdd 0.15 0.42 1
        k2 p hb h z 0.15 0.42 1
        k1 n u clkb vss 0.15 0.42 1
        k2 n hb h u 0.15 0.42 1
        s2 p hb y v 0.15 0.84 1
        s1 p v clkb vdd 0.15 0.84 1
        s2 n hb y w 0.15 0.42 1
        s1 n w clk vss 0.15 0.42 1
        f p y xb vdd 0.15 1 1
        f n y xb vss 0.45 1.5 1
        g p y clkb x 0.45 1.5 1
        g n y clk x 0.45 1.5 1
        m p xb x vdd 0.3 4 1
        m n xb x vss 0.3 2 1
        t p d clk x 0.15 4 1
        t n d clkb x 0.15 1 1
        b p d s vdd 0.65 7 2
        b n d s vss 0.5 2 1
        c n vss s vss 3 6 1
        a p s rb vdd 0.15 1 1
        a n s rb vss 0.3 W 4
    }
    set shared {rb clk clkb ckr ckrb vdd vss}
    set devices {}
    foreach {name type d g s l w nf} $rows {
        set nets {}
        foreach net [list $d $g $s] {
            lappend nets [expr {$net in $shared ? $net : "$net$i"}]
        }
        if {$w eq "W"} { set w $w_drive }
        lappend devices [list $name$i $type {*}$nets $l $w $nf]
    }
    return $devices
}

set feedback_devices {
    {ckr p ckrb ckr vdd 0.15 6 2}
    {ckr n ckrb ckr vss 0.15 3 1}
    {e1 n fbn fb vss 0.15 1.5 1}
    {e1 p fbn fb vdd 0.15 3 1}
    {e2 n fbb fbn vss 0.15 6 1}
    {e2 p fbb fbn vdd 0.15 12 3}
    {fbd p vdd fbb vdd 0.15 7 2}
    {fbd n vss fbb vss 0.3 81.2 14}
    {af p sf fbb vdd 0.15 1 1}
    {af n sf fbb vss 0.3 13.4 2}
    {cf n vss sf vss 3 6 1}
    {bf n fr sf vss 0.5 4 1}
    {bf p fr sf vdd 0.5 8 2}
    {ck1 n clkb fr vss 0.15 6 2}
    {ck1 p clkb fr vdd 0.15 12 3}
    {ck2 n clk clkb vss 0.15 8 2}
    {ck2 p clk clkb vdd 0.15 16 4}
    {r1 n rbn ref vss 0.15 1.5 1}
    {r1 p rbn ref vdd 0.15 3 1}
    {r2 n rb rbn vss 0.15 6 1}
    {r2 p rb rbn vdd 0.15 12 3}
}

# Dummy drive stages at both ends, every terminal on its rail
set dummy_devices {
    {da n vss vss vss 0.3 16.12 4}
    {dc n vss vss vss 3 6 1}
    {da p vdd vdd vdd 0.15 1 1}
}

# FLOORPLAN
set path_height [lindex [column_plan [path_devices 0 [lindex $drive 0]]] 1]
set fb_height [lindex [column_plan $feedback_devices] 1]
# The retiming flops sit at the foot of each column beside the ckr buses, the drive
# stage at the head beside the reference spine, and the sampling clocks come from above.
set tree_base [expr {max($path_height, $fb_height) + 0.5}]
dict set bus_y rb [expr {$tree_base + 1.0}]
set levels_clk [lmap step {3 4 5 6} {expr {$tree_base + $step}}]
set levels_clkb [lmap step {9 10 11 12} {expr {$tree_base + $step}}]

set path_down [dict create ckr [dict get $bus_y ckr] ckrb [dict get $bus_y ckrb] q $port_y]
set path_up [dict create clk [lindex $levels_clk 0] clkb [lindex $levels_clkb 0] rb [dict get $bus_y rb]]
set path_plan [column_tracks [path_devices 0 [lindex $drive 0]] $path_down $path_up]

set fb_down [dict create ckr $port_y ckrb [dict get $bus_y ckrb] ref $port_y fb $port_y]
set fb_up [dict create clk [lindex $levels_clk 3] clkb [lindex $levels_clkb 3] rb [dict get $bus_y rb]]
set fb_plan [column_tracks $feedback_devices $fb_down $fb_up]

set fb_frame [column_frame $feedback_devices [lindex $fb_plan 1]]
set path_frame [column_frame [path_devices 0 [lindex $drive 0]] [lindex $path_plan 1] 6 4]
set dummy_frame [column_frame $dummy_devices 1 6 1]

# feedback column, dummy, eight paths, dummy
set x 0.0
set dummy_height [lindex [column_plan $dummy_devices] 1]
set dummy_plan [list {} 0 $dummy_height]
set dummy_base [expr {$path_height - $dummy_height}]
set fb_tracks [draw_column $x $feedback_devices $fb_plan $fb_frame [dict create ref ref fb fb ckr ckr]]
set x [expr {$x + [dict get $fb_frame width]}]
draw_column $x $dummy_devices $dummy_plan $dummy_frame {} $dummy_base
set x [expr {$x + [dict get $dummy_frame width]}]
set leaf_clk {}
set leaf_clkb {}
for {set i 0} {$i < 8} {incr i} {
    set tracks [draw_column $x [path_devices $i [lindex $drive $i]] $path_plan $path_frame [dict create q q$i]]
    lappend leaf_clk [dict get $tracks clk]
    lappend leaf_clkb [dict get $tracks clkb]
    set x [expr {$x + [dict get $path_frame width]}]
}
draw_column $x $dummy_devices $dummy_plan $dummy_frame {} $dummy_base
set x_end [expr {$x + [dict get $dummy_frame width]}]

# BUSES
foreach {net by} $bus_y {
    set half [expr {$net in {vdd vss} ? 0.6 : 0.3}]
    rect metal3 0.0 [expr {$by - $half}] $x_end [expr {$by + $half}]
}
foreach net {vdd vss} {
    set by [dict get $bus_y $net]
    box values 0 [u [expr {$by - 0.6}]] [u 1.0] [u [expr {$by + 0.6}]]
    label $net c metal3
}

# CLOCK TREES
# Binary tree of metal3 runs joined by metal4 risers; each level taps at its run's middle.
proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc tree {leaves levels root_x} {
    set xs $leaves
    set level 0
    foreach y [lrange $levels 0 2] {
        set next {}
        foreach {a b} $xs {
            rect metal3 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}]
            if {$level == 0} {
                foreach leaf [list $a $b] {
                    rect via2 [expr {$leaf - 0.14}] [expr {$y - 0.14}] [expr {$leaf + 0.14}] [expr {$y + 0.14}]
                }
            } else {
                via3_at $a $y
                via3_at $b $y
            }
            set mid [snap5 [expr {($a + $b) / 2.0}]]
            lappend next $mid
        }
        set y_up [lindex $levels [expr {$level + 1}]]
        foreach mid $next {
            rect metal4 [expr {$mid - 0.2}] [expr {$y - 0.2}] [expr {$mid + 0.2}] [expr {$y_up + 0.2}]
            via3_at $mid $y
        }
        set xs $next
        incr level
    }
    set y [lindex $levels 3]
    set r [lindex $xs 0]
    via3_at $r $y
    rect metal3 [expr {$root_x - 0.2}] [expr {$y - 0.2}] [expr {$r + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$root_x - 0.14}] [expr {$y - 0.14}] [expr {$root_x + 0.14}] [expr {$y + 0.14}]
}

tree $leaf_clk $levels_clk [dict get $fb_tracks clk]
tree $leaf_clkb $levels_clkb [dict get $fb_tracks clkb]

# PORTS
port makeall

select top cell
set bbox [box values]
puts "zintap_tdc bbox_um [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]"

# CHECKS AND OUTPUT
gds write $out_dir/zintap_tdc.gds
drc style drc(full)
drc on
drc check
drc catchup
set drc_count [drc list count total]
puts "zintap_tdc drc_count $drc_count"
if {$drc_count != 0} {
    puts stderr "zintap_tdc: $drc_count DRC errors in Magic's full rules"
    exit 1
}
quit -noprompt
