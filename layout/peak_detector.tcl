# Peak detector layout

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }

# Stop with an error code on any failure, so that make sees it
if {[catch {
    snap internal
    drc off
    set top peak_detector

    # Dimensions in Magic's internal units of 5 nm
    set device_gap 440
    set row_gap 300
    set track_pitch 160
    set track_width 80
    set cut1 52
    set pad_high 64
    set drop_width 56
    set gate_offset 150
    set link_pitch 200
    set mim_gap 600
    set mim_spacing 500
    set riser_width 80
    set shielded hold
    set probed {hold minus amp diode}
    set shields {vss vdd}

    # Floor plan
    # Each row lists its instances from left to right. INSTANCE:N draws one of N equal units of the
    # instance, which LVS merges again, so pairs can be interleaved. dummy:INSTANCE:N:NET draws such a
    # unit with every terminal on NET, which LVS drops as a shorted dummy.
    set rows {
        {xmb0 xmb1 xmb3 xmtn1 xmtn2 xmtn3 xmtn4 dummy:xmn1:2:vss xmn1:2 xmn2:2 xmn2:2 xmn1:2 dummy:xmn1:2:vss xmsn1 xmsn2 xmb6 xmcn1 xmcn2}
        {xmb2 xmb4 xmb5 xmtp1 xmtp2 dummy:xmp1:2:vdd xmp1:2 xmp2:2 xmp2:2 xmp1:2 dummy:xmp1:2:vdd xmsp1a xmsp2a xmsp1b xmsp2b xmsp2c xmsp1c xmsp2d xmsp1d xmsp1e xmsp2e xmcp1 xmcp2}
        {xdk1n xdk1p xdk2n xdk2p xds1n xds1p xds2n xds2p xmreset xdr1n xdr1p xdr2n xdr2p xdt1n xdt1p xdt2n xdt2p xmgb xmg1 xmg2 xmrn xmrp xmc0 xmcn xmbs xmroff xmcp xmd1 xmd2 xmd3 xmk xmd4 xmd5 xmd6 xmcg xmbk xmrs xmrsp xmfb xmfbp xmout xmoutp xmin xminp}
    }
    set finger_max 5.0

    # Read the schematic
    # Join continuation lines, drop comments and keep the devices of the cell.
    proc read_cell {path cell} {
        set text [read [set channel [open $path]]]
        close $channel
        regsub -all {\n\+} $text { } text
        set inside 0
        set devices [dict create]
        foreach line [split $text \n] {
            regsub {\$.*} $line {} line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
                continue
            }
            if {!$inside} continue
            if {[string tolower [lindex $words 0]] eq ".ends"} break
            set name [lindex $words 0]
            if {[string index $name 0] ne "x"} continue
            set params [dict create nf 1]
            set nets {}
            set model ""
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set params $key $value
                } elseif {[string match sky130_fd_pr__* $word]} {
                    set model $word
                } else {
                    lappend nets $word
                }
            }
            dict set devices $name [dict create model $model nets $nets params $params]
        }
        if {!$inside} { error "no subcircuit $cell in $path" }
        return [list $ports $devices]
    }

    lassign [read_cell [file join $root circuits peak_detector.spice] $top] ports devices

    # Read rectangles of one layer back from a device's saved cell
    proc layer_rects {cellname layer} {
        set channel [open $cellname.mag]
        set rects {}
        set current ""
        while {[gets $channel line] >= 0} {
            if {[regexp {^<< (\S+) >>} $line -> current]} continue
            if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
                lappend rects [list $x1 $y1 $x2 $y2]
            }
        }
        close $channel
        return $rects
    }

    proc paint_box {layer x1 y1 x2 y2} {
        box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]
        paint $layer
    }

    # Make each kit device once for each distinct geometry
    set made [dict create]
    proc make_device {model w l nf} {
        global made
        set key "$model $w $l $nf"
        if {[dict exists $made $key]} { return [dict get $made $key] }
        set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf topc 1 botc 0 guard 1]
        load $cell
        select top cell
        set bbox [box values]
        save $cell

        # Find the diffusion strips and the gate pads by their contacts
        set strips [lsort -real -index 0 [concat [layer_rects $cell ndiffc] [layer_rects $cell pdiffc]]]
        set gates [lsort -real -index 0 [layer_rects $cell polycont]]
        if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
            error "$cell: [llength $strips] strips and [llength $gates] gate pads for $nf fingers"
        }

        # Find the guard ring's outer edge in local interconnect
        set ring_left 1e9
        set ring_right -1e9
        set ring_bottom 1e9
        foreach rect [layer_rects $cell locali] {
            lassign $rect x1 y1 x2 y2
            set ring_left [expr {min($ring_left, $x1)}]
            set ring_right [expr {max($ring_right, $x2)}]
            set ring_bottom [expr {min($ring_bottom, $y1)}]
        }
        set info [dict create cell $cell bbox $bbox strips $strips gates $gates \
            ring_left $ring_left ring_right $ring_right ring_bottom $ring_bottom]
        dict set made $key $info
        return $info
    }

    # Draw one instance at x with its bottom edge on y
    # Every strip, the gate bar and the ring leave on a metal2 drop at its own x, recorded per net.
    set drops {}
    proc place_device {instance model w l nf nets x y} {
        global top drops cut1 pad_high drop_width gate_offset
        set info [make_device $model $w $l $nf]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set dx [expr {$x - [dict get $info ring_left] + $gate_offset + 60}]
        set dy [expr {$y - $by1}]
        load $top
        box values $dx $dy $dx $dy
        getcell [dict get $info cell] child 0 0 parent $dx $dy
        identify $instance
        lassign $nets drain gate source body

        # Diffusion strips, alternately source and drain
        set index 0
        foreach rect [dict get $info strips] {
            lassign $rect x1 y1 x2 y2
            set cx [expr {$dx + ($x1 + $x2) / 2}]
            set bottom [expr {$dy + $y1 - 12}]
            paint_box metal1 [expr {$cx - 28}] $bottom [expr {$cx + 28}] [expr {$bottom + $pad_high}]
            paint_box via1 [expr {$cx - $cut1 / 2}] [expr {$bottom + 6}] [expr {$cx + $cut1 / 2}] [expr {$bottom + 6 + $cut1}]
            set net [expr {$index % 2 == 0 ? $source : $drain}]
            lappend drops [list $net $cx [expr {$bottom + $pad_high}]]
            incr index
        }

        # Gate bar over the pads, out past the ring to a via on the left
        set gx1 1e9
        set gx2 -1e9
        set gy1 1e9
        set gy2 -1e9
        foreach rect [dict get $info gates] {
            lassign $rect x1 y1 x2 y2
            set gx1 [expr {min($gx1, $x1 - 12)}]
            set gx2 [expr {max($gx2, $x2 + 12)}]
            set gy1 [expr {min($gy1, $y1 - 6)}]
            set gy2 [expr {max($gy2, $y2 + 6)}]
        }
        set via_x [expr {$dx + [dict get $info ring_left] - $gate_offset}]
        paint_box metal1 [expr {$via_x - 28}] [expr {$dy + $gy1}] [expr {$dx + $gx2}] [expr {$dy + $gy2}]
        set pad_bottom [expr {$dy + ($gy1 + $gy2) / 2 - $pad_high / 2}]
        paint_box metal1 [expr {$via_x - 28}] $pad_bottom [expr {$via_x + 28}] [expr {$pad_bottom + $pad_high}]
        paint_box via1 [expr {$via_x - $cut1 / 2}] [expr {$pad_bottom + 6}] [expr {$via_x + $cut1 / 2}] [expr {$pad_bottom + 6 + $cut1}]
        lappend drops [list $gate $via_x [expr {$pad_bottom + $pad_high}]]

        # Ring contact at the lower right corner
        set rx [expr {$dx + [dict get $info ring_right] - 17 - 12}]
        set ry [expr {$dy + [dict get $info ring_bottom] + 17}]
        paint_box viali [expr {$rx - 17}] [expr {$ry - 17}] [expr {$rx + 17}] [expr {$ry + 17}]
        paint_box metal1 [expr {$rx - 28}] [expr {$ry - 32}] [expr {$rx + 28}] [expr {$ry + 32}]
        paint_box via1 [expr {$rx - $cut1 / 2}] [expr {$ry - $cut1 / 2}] [expr {$rx + $cut1 / 2}] [expr {$ry + $cut1 / 2}]
        lappend drops [list $body $rx [expr {$ry + 32}]]

        return [expr {$dx + $bx2}]
    }

    # Unit geometry in kit units: width per finger, length and fingers
    proc geometry {params units} {
        set w [expr {double([dict get $params w]) / $units}]
        set nf [dict get $params nf]
        if {$nf % $units == 0 && $nf > 1} {
            set nf [expr {$nf / $units}]
        } else {
            set nf [expr {max(1, int(ceil($w / $::finger_max - 1e-9)))}]
        }

        # Keep short devices to one finger, because the generator staggers their gate pads
        if {[dict get $params l] < 0.3} {
            if {$w > 2 * $::finger_max} { error "a short device of $w um must be split into units" }
            set nf 1
        }
        return [list [format %.3f [expr {$w / $nf}]] [dict get $params l] $nf]
    }

    # Resolve a floor plan entry to a name, a device, its nets and unit count
    proc resolve {entry devices} {
        if {[regexp {^dummy:(\w+):(\d+):(\w+)$} $entry -> copy units net]} {
            return [list dummy [dict get $devices $copy] [list $net $net $net $net] $units]
        }
        if {![regexp {^(\w+)(?::(\d+))?$} $entry -> name units]} { error "bad floor plan entry $entry" }
        if {$units eq ""} { set units 1 }
        set device [dict get $devices $name]
        return [list $name $device [dict get $device nets] $units]
    }

    # Draw every MOSFET row, top down, each above a channel of its own
    cellname rename (UNNAMED) $top
    set y_top 0
    set channels {}
    set shares [dict create]
    set wanted [dict create]
    set right_edge 0
    set dummies 0
    foreach row $rows {

        # Make the row's devices first to find its height
        set height 0
        foreach entry $row {
            lassign [resolve $entry $devices] name device nets units
            lassign [geometry [dict get $device params] $units] w l nf
            lassign [dict get [make_device [dict get $device model] $w $l $nf] bbox] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set row_bottom [expr {$y_top - $height}]

        # Place them left to right
        set drops {}
        set x 0
        foreach entry $row {
            lassign [resolve $entry $devices] name device nets units
            if {$name eq "dummy"} {
                set name "dummy[incr dummies]"
            } else {
                dict incr shares $name
                dict set wanted $name $units
                set name "${name}_[dict get $shares $name]"
                if {$units == 1} { set name [lindex [split $name _] 0] }
            }
            lassign [geometry [dict get $device params] $units] w l nf
            set x [expr {[place_device $name [dict get $device model] $w $l $nf $nets $x $row_bottom] + $device_gap}]
        }
        set right_edge [expr {max($right_edge, $x)}]

        # Lay one track for each net that the row's drops reach
        # The hold node's track runs between the two supplies, because any switched line beside it
        # would step CH as the phases change.
        set nets {}
        foreach drop $drops { if {[lindex $drop 0] ni $nets} { lappend nets [lindex $drop 0] } }
        set nets [lsort $nets]
        if {$shielded in $nets} {
            set others {}
            foreach net $nets { if {$net ni [concat $shields $shielded]} { lappend others $net } }
            set nets [concat [lindex $shields 0] $shielded [lindex $shields 1] $others]
        }
        set first_track [expr {$row_bottom - $row_gap - $track_width / 2}]
        set tracks [dict create]
        set index 0
        foreach net $nets {
            dict set tracks $net [expr {$first_track - $index * $track_pitch}]
            incr index
        }
        lappend channels [list $tracks $drops]
        set y_top [expr {$first_track - ($index - 1) * $track_pitch - $track_width / 2 - $row_gap}]
    }

    # Check that every device was drawn in whole units
    dict for {name device} $devices {
        if {![string match sky130_fd_pr__*fet* [dict get $device model]]} continue
        if {![dict exists $shares $name]} { error "$name is not in the floor plan" }
        if {[dict get $shares $name] != [dict get $wanted $name]} { error "$name is drawn in [dict get $shares $name] units, not [dict get $wanted $name]" }
    }

    # Find each net's tracks, top down
    set net_tracks [dict create]
    foreach channel $channels {
        dict for {net track_y} [lindex $channel 0] { dict lappend net_tracks $net $track_y }
    }

    # Give every net that spans channels a link beyond the rows' right edge
    set links [dict create]
    set link_x [expr {$right_edge + $link_pitch}]
    set order [concat [lindex $shields 0] $shielded [lindex $shields 1] [lsort [dict keys $net_tracks]]]
    set seen {}
    foreach net $order {
        if {$net in $seen || ![dict exists $net_tracks $net]} continue
        lappend seen $net
        set ys [dict get $net_tracks $net]
        if {[llength $ys] > 1} {
            dict set links $net $link_x
            set link_x [expr {$link_x + $link_pitch}]
        }
    }

    # Draw drops, tracks and links
    proc via2_at {x y} {
        paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    }
    set extent [dict create]
    foreach channel $channels {
        lassign $channel tracks drops
        foreach drop $drops {
            lassign $drop net x y_start
            set track_y [dict get $tracks $net]
            paint_box metal2 [expr {$x - $drop_width / 2}] [expr {$track_y - 40}] [expr {$x + $drop_width / 2}] $y_start
            via2_at $x $track_y
            set key "$net $track_y"
            if {[dict exists $extent $key]} {
                lassign [dict get $extent $key] low high
                dict set extent $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set extent $key [list $x $x]
            }
        }
    }
    foreach channel $channels {
        set tracks [lindex $channel 0]
        if {![dict exists $tracks $shielded]} continue
        lassign [dict get $extent "$shielded [dict get $tracks $shielded]"] low high
        foreach net $shields {
            set key "$net [dict get $tracks $net]"
            if {![dict exists $extent $key]} { dict set extent $key [list $low $high] }
            lassign [dict get $extent $key] own_low own_high
            dict set extent $key [list [expr {min($low, $own_low)}] [expr {max($high, $own_high)}]]
        }
    }
    dict for {net ys} $net_tracks {
        foreach track_y $ys {
            lassign [dict get $extent "$net $track_y"] low high
            if {[dict exists $links $net]} {
                set high [dict get $links $net]
                via2_at $high $track_y
            }
            paint_box metal3 [expr {$low - 60}] [expr {$track_y - $track_width / 2}] [expr {$high + 60}] [expr {$track_y + $track_width / 2}]
        }
        if {[dict exists $links $net]} {
            set x [dict get $links $net]
            paint_box metal2 [expr {$x - $drop_width / 2}] [expr {[lindex $ys end] - 40}] [expr {$x + $drop_width / 2}] [expr {[lindex $ys 0] + 40}]
        }
    }

    # Hold capacitor units and the kick capacitor in a row below the last channel
    # Both plates rise on metal4 to their nets' lowest tracks, so nothing crosses them on metal3.
    set mim_top [expr {$y_top - $mim_gap}]
    set x 0
    dict for {name device} $devices {
        if {[dict get $device model] ne "sky130_fd_pr__cap_mim_m3_1"} continue
        set params [dict get $device params]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [dict get $params w] l [dict get $params l]]
        load $cell
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        save $cell
        set plate [lindex [lsort -real -index 2 [layer_rects $cell mimcapcontact]] end]
        set strip {}
        foreach rect [layer_rects $cell via3] { set strip $rect }
        set dx [expr {$x - $bx1}]
        set dy [expr {$mim_top - $by2}]
        load $top
        box values $dx $dy $dx $dy
        getcell $cell child 0 0 parent $dx $dy
        identify $name
        lassign [dict get $device nets] top_net bottom_net

        # Rise from the top plate and from the bottom plate's metal4 strip
        lassign $plate px1 py1 px2 py2
        set rise_top [expr {$dx + $px1 + 60}]
        lassign $strip sx1 sy1 sx2 sy2
        set rise_bottom [expr {$dx + ($sx1 + $sx2) / 2}]
        foreach {rise_x net start} [list $rise_top $top_net [expr {$dy + $py2 - 100}] $rise_bottom $bottom_net [expr {$dy + $sy2}]] {
            set track_y [lindex [dict get $net_tracks $net] end]
            paint_box metal4 [expr {$rise_x - $riser_width / 2}] $start [expr {$rise_x + $riser_width / 2}] [expr {$track_y + 44}]
            paint_box via3 [expr {$rise_x - 32}] [expr {$track_y - 32}] [expr {$rise_x + 32}] [expr {$track_y + 32}]
            paint_box metal3 [expr {$rise_x - 44}] [expr {$track_y - 44}] [expr {$rise_x + 44}] [expr {$track_y + 44}]
            lassign [dict get $extent "$net $track_y"] low high
            if {$rise_x < $low - 60 || $rise_x > $high + 60} {
                set low [expr {min($low, $rise_x)}]
                set high [expr {max($high, $rise_x)}]
                paint_box metal3 [expr {$low - 60}] [expr {$track_y - $track_width / 2}] [expr {$high + 60}] [expr {$track_y + $track_width / 2}]
            }
        }
        set x [expr {$x + $bx2 - $bx1 + $mim_spacing}]
    }

    # Label every port on its top track
    load $top
    set index 1
    foreach port $ports {
        if {![dict exists $net_tracks $port]} { error "port $port has no track" }
        set track_y [lindex [dict get $net_tracks $port] 0]
        lassign [dict get $extent "$port $track_y"] low high
        box values [expr {$low - 40}] [expr {$track_y - 30}] [expr {$low + 20}] [expr {$track_y + 30}]
        label $port c metal3
        port make $index
        incr index
    }

    # Label the inner nets that the benches probe
    # Under a planted fault only nets labelled in the top cell keep their names in the extraction.
    foreach net $probed {
        set track_y [lindex [dict get $net_tracks $net] 0]
        lassign [dict get $extent "$net $track_y"] low high
        box values [expr {$low - 40}] [expr {$track_y - 30}] [expr {$low + 20}] [expr {$track_y + 30}]
        label $net c metal3
    }

    # Save the cell and write its GDS
    select top cell
    puts "peak_detector: [llength $channels] rows, bounding box [box values]"
    save $top
    gds write $top
} message]} {
    puts stderr "peak_detector.tcl: $message"
    exit 1
}
quit -noprompt
