# LECSAM mixing array layout

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
file mkdir $out_dir

# Floorplan (um)
set cap_pitch 11.0
set unit_width 22.0
set tile_height 36.7
set unit_plate 8.16
set output_plate 28.9
set output_pitch 30.7
set array_right [expr {4 * $unit_width + 2 * $cap_pitch}]

# Unit order on the 4 x 4 grid: unit k at {row column}. Units are added in point-symmetric
# pairs about the grid centre, so every thermometer code keeps its centroid near the centre.
set unit_place {
    1 {1 1}  2 {2 2}  3 {1 2}  4 {2 1}  5 {0 0}  6 {3 3}  7 {0 3}  8 {3 0}
    9 {0 1} 10 {3 2} 11 {1 3} 12 {2 0} 13 {0 2} 14 {3 1} 15 {1 0}
}
set spare_place {2 3}

# Track heights in a tile, above its bottom edge
set track_y {
    B:phi1 1.6 B:phi1b 2.15 B:phi2b 2.7 B:pb0 3.25 B:pb1 3.8 B:pb2 4.35 B:pb3 4.9
    B:p 5.45 B:gs 6.0 B:gx 6.55
    A:vss 10.9 A:outp 11.45 A:shield1 12.0 A:outn 12.55 A:shield2 13.1 A:gs 13.65 A:gx 14.2
    A:cp 14.75 A:cn 14.75 A:sp 15.3 A:p 15.85 A:sn 16.4 A:x10 16.95 A:x11 16.95 A:vdd 17.5
    C:phi1 22.4 C:phi1b 22.95 C:phi2b 23.5 C:pb 24.05 C:p 24.6
}
set nmos_edge_y 8.2
set pmos_edge_y 20.1
set ptap_y 0.65
set ntap_y 21.35
set nwell_low 17.7
set nwell_high 22.0
set island_y 25.3
set cap_y 31.58

# Spines. Each output spine lies between two vss spines, outp at the left and outn at the right,
# as mirror images about the array centre. The other nets have spines beyond the outer vss.
set spine_x {vss -1.0 outp -2.4 vss_outer -3.6 sp -4.6 sn -5.6 phi1 -6.6 phi1b -7.6 phi2b -8.6 vdd -9.6}
set right_spine_x [dict create vss [expr {$array_right + 1.0}] outn [expr {$array_right + 2.4}] \
    vss_outer [expr {$array_right + 3.6}]]
set pb_label_x -10.2

# Paint helpers
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.24}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cut {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
}

# Kit device generators
set device_defs [dict create]

proc device_def {kind width} {
    global device_defs
    set key $kind/$width
    if {![dict exists $device_defs $key]} {
        # Gate contacts are drawn here, further from the diffusion than the generator puts
        # them: its own ones leave Metal1, Via1 and Metal2 too close on devices under 1 um.
        if {$kind eq "n"} {
            set def [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width l 0.13 nf 1 m 1 topc 0 botc 0]
        } else {
            set def [magic::gencell_makecell sg13g2::sg13_lv_pmos w $width l 0.13 nf 1 m 1 topc 0 botc 0]
        }
        load $def
        set pins [dict create]
        foreach pin {D S} {
            findlabel $pin
            dict set pins $pin [lrange [box values] 0 1]
        }
        load lecsam_array
        dict set device_defs $key [list $def $pins]
    }
    return [dict get $device_defs $key]
}

# Place a transistor with its diffusion edge on the gate side at edge_y; returns the absolute
# D and S pins and the gate via
proc transistor {kind width x edge_y flip} {
    lassign [device_def $kind $width] def pins
    set sign [expr {$flip ? -1.0 : 1.0}]
    set side [expr {$kind eq "n" ? -1.0 : 1.0}]
    lassign [dict get $pins D] dx dy
    set centre_y [expr {$edge_y - $side * $width / 2.0}]
    set origin_x $x
    set origin_y [expr {$centre_y - $dy}]
    box values 0 0 0 0
    if {$flip} {
        getcell $def h child 0 0 parent ${origin_x}um ${origin_y}um
    } else {
        getcell $def child 0 0 parent ${origin_x}um ${origin_y}um
    }
    set placed [dict create]
    foreach pin {D S} {
        lassign [dict get $pins $pin] px py
        set pin_x [expr {$origin_x + $sign * $px}]
        set pin_y [expr {$origin_y + $py}]
        dict set placed $pin [list $pin_x $pin_y]

        # Metal1 area on the narrow devices
        if {$width < 0.5} {
            rect m1 [expr {$pin_x - 0.13}] [expr {$pin_y + $side * 0.05}] [expr {$pin_x + 0.13}] [expr {$pin_y - $side * 0.35}]
        }
    }

    # gate: poly neck, contact and Via1 0.45 um beyond the diffusion
    set gate_y [expr {$edge_y + $side * 0.45}]
    rect poly [expr {$x - 0.065}] [expr {$edge_y + $side * 0.1}] [expr {$x + 0.065}] $gate_y
    rect poly [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_y + 0.15}]
    cut pc $x $gate_y 0.16
    rect m1 [expr {$x - 0.15}] [expr {$gate_y - 0.18}] [expr {$x + 0.15}] [expr {$gate_y + 0.18}]
    cut via1 $x $gate_y
    vwire m2 $x $gate_y [expr {$gate_y - $side * 0.15}]
    dict set placed G [list $x $gate_y]
    return $placed
}

set cap_defs [dict create]

proc capacitor {side x y} {
    global cap_defs
    if {![dict exists $cap_defs $side]} {
        dict set cap_defs $side [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
        load lecsam_array
    }
    box values 0 0 0 0
    getcell [dict get $cap_defs $side] child 0 0 parent ${x}um ${y}um
}

# Track bookkeeping: every via on a local track widens that track's extent
set track_span [dict create]

proc track_of {channel net base} {
    global track_y
    return [expr {$base + [dict get $track_y $channel:$net]}]
}

proc on_track {key x} {
    global track_span
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] low high y
        dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}] $y]
    }
}

proc local_track {key y} {
    global track_span
    dict set track_span $key [list 1e9 -1e9 $y]
}

# M2 from a pin to a track, via2 on the track
proc stub {x from_y track_y {back 0.0}} {
    set direction [expr {$track_y > $from_y ? 1.0 : -1.0}]
    vwire m2 $x [expr {$from_y - $direction * $back}] [expr {$track_y + $direction * 0.15}]
    cut via2 $x $track_y
}

# M4 between two M3 tracks
proc link {x y1 y2} {
    vwire m4 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] 0.3
    cut via3 $x $y1
    cut via3 $x $y2
}

# Top plate to a track: TopMetal1 tab, TopVia1 on a Metal5 island, Via4 and Metal4 down
proc plate_tap {x base track} {
    global island_y cap_y
    set island [expr {$base + $island_y}]
    rect m5 [expr {$x - 0.5}] [expr {$island - 0.3}] [expr {$x + 0.5}] [expr {$island + 1.0}]
    cut via4 $x $island
    cut via5 [expr {$x}] [expr {$island + 0.56}] 0.62
    rect m6 [expr {$x - 0.82}] [expr {$island - 0.26}] [expr {$x + 0.82}] [expr {$base + $cap_y - 3.5}]
    vwire m4 $x [expr {$track - 0.15}] [expr {$island + 0.15}] 0.3
    cut via3 $x $track
}

# Switches of one half unit, left half as drawn; the right half is its mirror image
# name kind width x drain source gate (M1 is as tall as NBL.e allows under the PMOS row's well)
set half_devices {
    M1  n 8.5 1.6 sp   cp   phi1
    M5  n 4.25 3.0 cp  cp   phi1b
    M12 n 6   4.4 outp cp   gs
    M14 n 6   5.8 outn cp   gx
    M2  p 2   1.6 sp   cp   phi1b
    M6  p 1   3.0 cp   cp   phi1
}
set mirror_net {sp sn cp cn outp outn outn outp phi1 phi1 phi1b phi1b gs gs gx gx}

# Polarity gating in the middle of the unit
set logic_devices {
    M9N  n 0.3  8.2 p   vss  pb
    M10NA n 2   9.6 gs  vss  phi2b
    M10NB n 0.5 11.0 gs vss  pb
    M11NA n 2   12.4 gx vss  phi2b
    M11NB n 0.5 13.8 gx vss  p
    M9P  p 0.6  8.2 p   vdd  pb
    M10PA p 2   9.6 x10 vdd  phi2b
    M10PB p 2   11.0 gs x10  pb
    M11PA p 2   12.4 x11 vdd phi2b
    M11PB p 2   13.8 gx x11  p
}

# Global nets on each channel; anything else is local to the unit
set global_nets {phi1 phi1b phi2b sp sn outp outn vss vdd}

proc track_key {channel net row unit} {
    global global_nets
    if {[lsearch -exact $global_nets $net] >= 0} {return $channel:$net:$row}
    if {$channel eq "B" && $net eq "pb"} {return B:pb:$row:$unit}
    return $channel:$net:$row:$unit
}

proc connect_device {kind width x drain source gate flip x0 base row unit column} {
    global nmos_edge_y pmos_edge_y
    if {$kind eq "n"} {
        set pins [transistor n $width [expr {$x0 + $x}] [expr {$base + $nmos_edge_y}] $flip]
        set gate_channel B
    } else {
        set pins [transistor p $width [expr {$x0 + $x}] [expr {$base + $pmos_edge_y}] $flip]
        set gate_channel C
    }
    foreach pin {D S} net [list $drain $source] {
        lassign [dict get $pins $pin] px py
        set y [track_of A $net $base]
        stub $px $py $y
        on_track [track_key A $net $row $unit] $px
    }
    set gate_net $gate
    if {$gate_channel eq "B" && $gate eq "pb"} {set gate_net pb$column}
    lassign [dict get $pins G] gx gy
    set y [track_of $gate_channel $gate_net $base]
    stub $gx $gy $y
    on_track [track_key $gate_channel $gate $row $unit] $gx
}

proc draw_unit {unit row column} {
    global unit_width cap_pitch tile_height half_devices logic_devices mirror_net unit_plate cap_y
    set x0 [expr {$cap_pitch + $column * $unit_width}]
    set base [expr {$row * $tile_height}]

    # local tracks
    foreach key {A:cp A:cn A:gs A:gx A:p A:x10 A:x11 B:p B:gs B:gx C:pb C:p} {
        lassign [split $key :] channel net
        local_track $channel:$net:$row:$unit [track_of $channel $net $base]
    }

    # sampling, dummy and share switches, mirrored about the unit centre
    foreach {name kind width x drain source gate} $half_devices {
        connect_device $kind $width $x $drain $source $gate 0 $x0 $base $row $unit $column
        set mx [expr {$unit_width - $x}]
        connect_device $kind $width $mx [dict get $mirror_net $drain] [dict get $mirror_net $source] \
            [dict get $mirror_net $gate] 1 $x0 $base $row $unit $column
    }

    # polarity gating
    foreach {name kind width x drain source gate} $logic_devices {
        connect_device $kind $width $x $drain $source $gate 0 $x0 $base $row $unit $column
    }

    # links between channels
    set links [list \
        p  7.3  [list B:p C:p A:p] \
        pb 9.0  [list B:pb$column C:pb] \
        gs 10.0 [list B:gs A:gs] \
        gx 12.9 [list B:gx A:gx]]
    foreach {net x tracks} $links {
        set lx [expr {$x0 + $x}]
        set ys {}
        foreach track $tracks {
            lassign [split $track :] channel tnet
            lappend ys [track_of $channel $tnet $base]
            on_track [track_key $channel [expr {$tnet eq "pb$column" ? "pb" : $tnet}] $row $unit] $lx
        }
        set ys [lsort -real $ys]
        link $lx [lindex $ys 0] [lindex $ys end]
        foreach y [lrange $ys 1 end-1] {cut via3 $lx $y}
    }

    # unit capacitors and their top plate taps
    foreach net {cp cn} offset {0.5 1.5} {
        set cx [expr {$x0 + $offset * $cap_pitch}]
        capacitor $unit_plate $cx [expr {$base + $cap_y}]
        set track [track_of A $net $base]
        plate_tap $cx $base $track
        on_track A:$net:$row:$unit $cx
    }
}

# Dummy capacitor tied to vss through the vss track of its tile
proc draw_tied_dummy {cx row} {
    global tile_height cap_y unit_plate
    set base [expr {$row * $tile_height}]
    capacitor $unit_plate $cx [expr {$base + $cap_y}]
    plate_tap $cx $base [track_of A vss $base]
}

# Dummy row above or below the array: top plates strapped in TopMetal1 and tied to the
# vss plate band beyond both ends of the row
proc draw_dummy_row {cy} {
    global unit_plate cap_pitch array_right
    for {set k 0} {$k < 10} {incr k} {
        capacitor $unit_plate [expr {($k + 0.5) * $cap_pitch}] $cy
    }
    rect m6 -1.62 [expr {$cy - 0.82}] [expr {$array_right + 1.62}] [expr {$cy + 0.82}]
    cut via5 -0.8 $cy 0.62
    cut via5 [expr {$array_right + 0.8}] $cy 0.62
}

# Build
load lecsam_array
box values 0 0 0 0

set rows 4
set array_top [expr {$rows * $tile_height}]

# Dummy rows continue the row pitch, so that row 0 and row 3 see plates where the inner rows do.
# A row one plate pitch below row 0 would land on the plate taps of tile 0.
set bottom_row_y [expr {$cap_y - $tile_height}]
set top_row_y [expr {$rows * $tile_height + $cap_y}]

# units and the spare position
foreach {unit place} $unit_place {
    lassign $place row column
    draw_unit $unit $row $column
}
lassign $spare_place spare_row spare_column
foreach offset {0.5 1.5} {
    draw_tied_dummy [expr {$cap_pitch + $spare_column * $unit_width + $offset * $cap_pitch}] $spare_row
}

# dummy ring
for {set row 0} {$row < $rows} {incr row} {
    draw_tied_dummy [expr {0.5 * $cap_pitch}] $row
    draw_tied_dummy [expr {$array_right - 0.5 * $cap_pitch}] $row
}
draw_dummy_row $bottom_row_y
draw_dummy_row $top_row_y

# bottom plate bands, one per capacitor row, joined to both vss spines
set half_band [expr {$unit_plate / 2.0 + 0.6}]
set band_rows [list $bottom_row_y $top_row_y]
for {set row 0} {$row < $rows} {incr row} {lappend band_rows [expr {$row * $tile_height + $cap_y}]}
foreach cy $band_rows {
    rect m5 -1.5 [expr {$cy - $half_band}] [expr {$array_right + 1.5}] [expr {$cy + $half_band}]
    rect via4 -1.2 [expr {$cy - 2.0}] -0.8 [expr {$cy + 2.0}]
    set rx [dict get $right_spine_x vss]
    rect via4 [expr {$rx - 0.2}] [expr {$cy - 2.0}] [expr {$rx + 0.2}] [expr {$cy + 2.0}]
}

# substrate ties and well ties, one row of each per tile
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $tile_height}]
    rect ptap -0.5 [expr {$base + $ptap_y - 0.25}] [expr {$array_right + 0.5}] [expr {$base + $ptap_y + 0.25}]
    rect ptapc -0.33 [expr {$base + $ptap_y - 0.08}] [expr {$array_right + 0.33}] [expr {$base + $ptap_y + 0.08}]
    rect m1 -0.4 [expr {$base + $ptap_y - 0.2}] [expr {$array_right + 0.4}] [expr {$base + $ptap_y + 0.2}]
    rect nwell -0.8 [expr {$base + $nwell_low}] [expr {$array_right + 0.8}] [expr {$base + $nwell_high}]
    rect ntap -0.5 [expr {$base + $ntap_y - 0.25}] [expr {$array_right + 0.5}] [expr {$base + $ntap_y + 0.25}]
    rect ntapc -0.33 [expr {$base + $ntap_y - 0.08}] [expr {$array_right + 0.33}] [expr {$base + $ntap_y + 0.08}]
    rect m1 -0.4 [expr {$base + $ntap_y - 0.2}] [expr {$array_right + 0.4}] [expr {$base + $ntap_y + 0.2}]
    set tie_x {3.0 8.0}
    for {set column 0} {$column < 4} {incr column} {
        set x0 [expr {$cap_pitch + $column * $unit_width}]
        lappend tie_x [expr {$x0 + 0.4}] [expr {$x0 + $unit_width - 0.4}]
    }
    lappend tie_x [expr {$array_right - 8.0}] [expr {$array_right - 3.0}]
    foreach x $tie_x {
        cut via1 $x [expr {$base + $ptap_y}]
        stub $x [expr {$base + $ptap_y}] [track_of A vss $base] 0.15
        cut via1 $x [expr {$base + $ntap_y}]
        stub $x [expr {$base + $ntap_y}] [track_of A vdd $base] 0.15
    }
}

# tracks: local ones over their vias, global ones from their spines across the array
dict for {key span} $track_span {
    lassign $span low high y
    if {$low < $high} {hwire m3 $y [expr {$low - 0.15}] [expr {$high + 0.15}]}
}

# Every global track runs on past the outer vss spine at the right, so the outn spine is crossed
# by the same tracks as the outp spine.
set track_end [expr {[dict get $right_spine_x vss_outer] + 0.3}]
set vss_start [expr {[dict get $spine_x vss_outer] - 0.3}]
set vss_spines [list [dict get $spine_x vss] [dict get $spine_x vss_outer] \
    [dict get $right_spine_x vss] [dict get $right_spine_x vss_outer]]
set outp_x [dict get $spine_x outp]
set outn_x [dict get $right_spine_x outn]
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $tile_height}]
    foreach {channel net} {B phi1 B phi1b B phi2b C phi1 C phi1b C phi2b A sp A sn A vdd} {
        set y [track_of $channel $net $base]
        set sx [dict get $spine_x $net]
        hwire m3 $y [expr {$sx - 0.3}] $track_end
        cut via3 $sx $y
    }
    foreach net {vss shield1 shield2} {
        set y [track_of A $net $base]
        hwire m3 $y $vss_start $track_end
        foreach x $vss_spines {cut via3 $x $y}
    }

    # output tracks, each the mirror image of the other
    set y [track_of A outp $base]
    hwire m3 $y [expr {$outp_x - 0.3}] [expr {$array_right - 0.3}]
    cut via3 $outp_x $y
    set y [track_of A outn $base]
    hwire m3 $y 0.3 [expr {$outn_x + 0.3}]
    cut via3 $outn_x $y

    # polarity tracks; the one at the spare position serves no unit and is tied to vss
    for {set column 0} {$column < 4} {incr column} {
        set y [track_of B pb$column $base]
        hwire m3 $y $pb_label_x $track_end
        if {$row == $spare_row && $column == $spare_column} {
            foreach x $vss_spines {cut via3 $x $y}
        }
    }
}

# spines
set spine_low [expr {$bottom_row_y - 5.0}]
set spine_high [expr {$top_row_y + 5.0}]
dict for {net x} $spine_x {vwire m4 $x $spine_low $spine_high 0.6}
dict for {net x} $right_spine_x {vwire m4 $x $spine_low $spine_high 0.6}

# output pair: five plates a side beyond the outermost spine, outp at the left and outn at the
# right, each the mirror image of the other about the array centre
set middle [expr {($spine_low + $spine_high) / 2.0}]
set output_half [expr {$output_plate / 2.0 + 0.6}]
set plate_x [expr {[tcl::mathfunc::min {*}[dict values $spine_x]] - 1.1 - $output_half}]
foreach net {outp outn} side {-1 1} {
    if {$net eq "outp"} {
        set spine [dict get $spine_x outp]
        set vss_spine [dict get $spine_x vss_outer]
        set cx $plate_x
    } else {
        set spine [dict get $right_spine_x outn]
        set vss_spine [dict get $right_spine_x vss_outer]
        set cx [expr {$array_right - $plate_x}]
    }
    for {set k 0} {$k < 5} {incr k} {
        set cy [expr {$middle + ($k - 2) * $output_pitch}]
        capacitor $output_plate $cx $cy

        # island over the spine: Via4 straight down, TopVia1 up to the plate tab
        rect m5 [expr {$spine - 0.5}] [expr {$cy - 0.8}] [expr {$spine + 0.5}] [expr {$cy + 0.8}]
        cut via5 $spine [expr {$cy + 0.35}] 0.62
        cut via4 $spine [expr {$cy - 0.5}]
        rect m6 [expr {$spine - $side * 0.82}] [expr {$cy - 0.47}] [expr {$cx - $side * ($output_plate / 2.0 - 1.0)}] [expr {$cy + 1.17}]
    }

    # Bottom plate band, widened over the spines up to the islands. The plates and their tabs
    # then see vss where the outp side has the other nets' spines, so both sides stay alike.
    set band_low [expr {$middle - 2 * $output_pitch - $output_half}]
    set band_high [expr {$middle + 2 * $output_pitch + $output_half}]
    rect m5 [expr {$cx + $side * $output_half}] $band_low [expr {$spine + $side * 0.8}] $band_high
    rect via4 [expr {$vss_spine - 0.1}] $band_low [expr {$vss_spine + 0.1}] $band_high
}

# ports, in the order of the schematic
set port_names {sp sn phi1 phi1b phi2b pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 outp outn vdd vss}
set index 1
foreach name $port_names {
    if {[regexp {^pb([0-9]+)$} $name -> unit]} {
        lassign [dict get $unit_place $unit] row column
        tag $name m3 [expr {$pb_label_x + 0.2}] [track_of B pb$column [expr {$row * $tile_height}]]
    } elseif {$name eq "outn"} {
        tag $name m4 [dict get $right_spine_x outn] [expr {$spine_high - 1.0}]
    } else {
        tag $name m4 [dict get $spine_x $name] [expr {$spine_high - 1.0}]
    }
    port make $index
    incr index
}

# Write
select top cell
puts "lecsam_array: [box values] um"
gds write $out_dir/lecsam_array.gds
puts "wrote $out_dir/lecsam_array.gds"
quit -noprompt
