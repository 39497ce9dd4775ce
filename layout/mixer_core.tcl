# ============================================================================
# mixer_core.tcl -- drawn eight-phase mixer core
# ============================================================================

# ---------------------------------------------------------------- device table
# Total width and fingers of each slice device, as in the schematic
#   role  schematic  type  w     nf
set device_table {
    pc    XMPC       pfet  3     1
    pw    XMPW       pfet  1     1
    nc    XMNC       nfet  3     1
    nw    XMNW       nfet  3     1
    pa    XMPA       pfet  2.5   1
    na    XMNA       nfet  3.5   1
    pb    XMPB       pfet  7     1
    nb    XMNB       nfet  2     1
    pd    XMPD       pfet  20    3
    nd    XMND       nfet  8     2
    sp    XMSP       nfet  40    8
    sn    XMSN       nfet  40    8
}
# Hold capacitor: one column of five MIM units on each BB node
set cap_w      28
set cap_l      28
set cap_units  5

# ---------------------------------------------------------------- floorplan
set pitch      31.0     ;# slice and capacitor column pitch
set columns    10       ;# dummy, slices 0 to 7, dummy
set array_y    4.0      ;# lower edge of the capacitor columns

# Slice-relative x of the vertical metal3 lines
set x_device   5.0
set x_tee      8.5
set x_gate     9.5
set x_rf       10.5
set x_bb       12.0
set x_hold     14.77    ;# top-plate strap of the column below
set x_vss      30.17    ;# bottom-plate strap of the column below
array set x_net {
    driveb 7.0
    drivea 8.2
    nand   10.8
    stack  12.2
    clock  13.6
    W      15.0
    VDD    16.4
    VSS    17.8
}

# ---------------------------------------------------------------- primitives
proc internal {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1,$x2)}]] [internal [expr {min($y1,$y2)}]] \
               [internal [expr {max($x1,$x2)}]] [internal [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer width x1 x2 y} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer width x y1 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx/2.0}] [expr {$y - $wy/2.0}] \
                [expr {$x + $wx/2.0}] [expr {$y + $wy/2.0}]
}

# Via landings; each paints its own metal around the cut area
proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.32 0.32
    pad via1   $x $y 0.26 0.26
}
proc via2 {x y} {
    pad metal2 $x $y 0.42 0.32
    pad metal3 $x $y 0.5  0.5
    pad via2   $x $y 0.32 0.32
}
proc via3 {x y} {
    pad metal3 $x $y 0.5  0.5
    pad metal4 $x $y 0.5  0.5
    pad via3   $x $y 0.36 0.36
}
proc via4 {x y} {
    pad metal4 $x $y 1.3  1.3
    pad metal5 $x $y 1.6  1.6
    pad via4   $x $y 1.2  1.2
}

proc label_on {layer x y name} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- transistor
# Finger width, strip pitch, poly contact offset and guard-ring half
# sizes of a generated MOS. Several fingers stretch the strip pitch.
proc outline {type w nf} {
    set finger [expr {round(double($w) / $nf / 0.01) * 0.01}]
    set strip  [expr {$nf > 1 ? 0.48 : 0.44}]
    set poly_contact [expr {$type eq "pfet" ? 0.32 : 0.275}]
    return [list $finger $strip $poly_contact \
                [expr {$nf * $strip / 2.0 + 0.57}] \
                [expr {$finger / 2.0 + $poly_contact + 0.51}]]
}

# Places one generated MOS centred at (cx, cy) and draws its terminals
# as metal2 straps: the gate beyond the guard ring on the side given by
# orient (+1 up, -1 down), the body on the opposite ring side, the even
# and odd diffusion strips across the channel. Returns each strap's
# height and start.
proc mos {name type w nf cx cy orient} {
    lassign [outline $type $w $nf] finger strip poly_contact half_x half_y

    box values [internal [expr {$cx - $half_x}]] [internal [expr {$cy - $half_y}]] \
               [internal [expr {$cx - $half_x}]] [internal [expr {$cy - $half_y}]]
    set ring_via [expr {$orient > 0 ? "viagb" : "viagt"}]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $finger l 0.15 nf $nf $ring_via 100
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    if {abs([lindex $fixed 2] / 200.0 - $half_x) > 0.003 ||
        abs([lindex $fixed 3] / 200.0 - $half_y) > 0.003} {
        error "$name: generator outline $fixed differs from the expected one"
    }

    # gate contact rows, joined outside the guard ring; with several
    # fingers the generator alternates the contacts between the rows.
    # The join keeps clear of the first strip to hold the gate-drain
    # coupling down.
    set first [expr {$cx - $nf * $strip / 2.0}]
    set join  [expr {$cx - $half_x - 0.3}]
    set gate_right [expr {$first + ($nf - 0.5) * $strip + 0.145}]
    set row [expr {$finger / 2.0 + $poly_contact}]
    foreach side {1 -1} {
        hwire metal1 0.23 [expr {$join - 0.1}] $gate_right [expr {$cy + $side * $row}]
    }
    vwire metal1 0.2 $join [expr {$cy - $row - 0.115}] [expr {$cy + $row + 0.115}]

    # gate strap beyond the ring
    set y_gate [expr {$cy + $orient * ($half_y + 0.6)}]
    vwire metal1 0.26 $cx [expr {$cy + $orient * $row}] $y_gate
    via1 $cx $y_gate

    # body strap on the ring
    set y_body [expr {$cy - $orient * $half_y}]
    via1 [expr {$cx + $half_x - 0.3}] $y_body

    # diffusion straps
    set offset [expr {max($finger / 4.0, 0.3)}]
    set y_even [expr {$cy + $orient * $offset}]
    set y_odd  [expr {$cy - $orient * $offset}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$first + $j * $strip}]
        via1 $x [expr {$j % 2 ? $y_odd : $y_even}]
    }
    set right [expr {$first + $nf * $strip}]
    hwire metal2 0.32 [expr {$first - 0.16}] $right $y_even
    hwire metal2 0.32 [expr {$first + $strip - 0.16}] $right $y_odd

    return [dict create gate $y_gate body $y_body even $y_even odd $y_odd \
                gate_x $cx body_x [expr {$cx + $half_x - 0.3}] \
                even_x $right odd_x $right]
}

# Strap from a device terminal to a metal3 line at x
proc strap {device terminal x} {
    set y [dict get $device $terminal]
    hwire metal2 0.32 [dict get $device ${terminal}_x] [expr {$x + 0.21}] $y
    via2 $x $y
    return $y
}

# ---------------------------------------------------------------- cell
drc off
units internal
snap internal
load mixer_core -force
box values 0 0 0 0

foreach {role schematic type w nf} $device_table {
    set size($role) [list $type $w $nf]
}
proc place {role name cx cy orient} {
    global size
    lassign $size($role) type w nf
    return [mos $name $type $w $nf $cx $cy $orient]
}

set width [expr {$columns * $pitch}]

# ---------------------------------------------------------------- hold capacitors
# Every CH column has an identical neighbour on both sides: the end
# columns are dummies with both plates on VSS, which LVS drops.
set hold_top 0
for {set i 0} {$i < $columns} {incr i} {
    set name [expr {$i == 0 || $i == $columns - 1 ? "CHD$i" : "CH[expr {$i - 1}]"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        w $cap_w l $cap_l nx 1 ny $cap_units
    select cell $name
    lassign [box values] llx lly urx ury
    set dx [expr {[internal [expr {$i * $pitch + 0.57}]] - $llx}]
    set dy [expr {[internal $array_y] - $lly}]
    move e [expr {$dx / 200.0}]um
    move n [expr {$dy / 200.0}]um
    select clear
    set hold_top [expr {$array_y + ($ury - $lly) / 200.0}]

    set x0 [expr {$i * $pitch}]
    vwire metal4 0.52 [expr {$x0 + $x_vss}] 1.0 $array_y
    if {$i == 0 || $i == $columns - 1} {
        vwire metal4 0.52 [expr {$x0 + $x_hold}] 1.0 $array_y
    }
}
# VSS bar under the array
hwire metal4 2.0 0 $width 1.0

# ---------------------------------------------------------------- trunks
set y_rfn      [expr {$hold_top + 4.0}]
set y_sn       [expr {$y_rfn + 6.5}]
set y_track0   [expr {$y_sn + 5.5}]
set track      1.7
set y_sp       [expr {$y_track0 + 7 * $track + 5.6}]
set y_rfp      [expr {$y_sp + 6.0}]

# The RF ports sit at the trunk centre, between slices 3 and 4. BBk is
# charged through slice k on one trunk and slice k+4 on the other, four
# pitches apart on either side of the centre, so every BB node sees the
# same total trunk length.
set x_centre [expr {4.5 * $pitch + $x_rf}]
hwire metal4 2.0 0 $width $y_rfn
hwire metal4 2.0 0 $width $y_rfp
label_on metal4 $x_centre $y_rfn RFN
label_on metal4 $x_centre $y_rfp RFP

# ---------------------------------------------------------------- slices
# The eight slices are translated copies, so every switch sees the same
# RF trunk crossing, clock tap, gate wire and hold-capacitor strap; image
# rejection and the fs null rely on the paths being alike. SP sits above
# the BB track band and SN below it, both gates facing the band, so the
# gate tee is the same length to both switches and every BB wire (SP of
# slice k to SN of slice k+4) has the same vertical and horizontal run.
# The SP drops use metal3 and the SN drops metal5 on the same x, which
# keeps the eight BB wires at one length whichever way they run.
set logic_bottom [expr {$y_rfp + 3.0}]
for {set k 0} {$k < 8} {incr k} {
    set x0 [expr {($k + 1) * $pitch}]
    set cx [expr {$x0 + $x_device}]
    set bb_sp $k
    set bb_sn [expr {($k + 4) % 8}]

    # switches
    set sp [place sp XMSP$k $cx $y_sp -1]
    set sn [place sn XMSN$k $cx $y_sn 1]

    # gate tee from the band centre to both switch gates
    set y1 [strap $sp gate [expr {$x0 + $x_tee}]]
    set y2 [strap $sn gate [expr {$x0 + $x_tee}]]
    vwire metal3 0.5 [expr {$x0 + $x_tee}] $y2 $y1
    set y_tee [expr {($y1 + $y2) / 2.0}]
    hwire metal2 0.32 [expr {$x0 + $x_tee - 0.21}] [expr {$x0 + $x_gate + 0.21}] $y_tee
    via2 [expr {$x0 + $x_tee}] $y_tee
    via2 [expr {$x0 + $x_gate}] $y_tee

    # RF drops
    set y [strap $sp odd [expr {$x0 + $x_rf}]]
    vwire metal3 0.5 [expr {$x0 + $x_rf}] $y $y_rfp
    via3 [expr {$x0 + $x_rf}] $y_rfp
    set y [strap $sn odd [expr {$x0 + $x_rf}]]
    vwire metal3 0.5 [expr {$x0 + $x_rf}] $y_rfn $y
    via3 [expr {$x0 + $x_rf}] $y_rfn

    # BB drops: SP on metal3 down to its track, SN on metal5 up to its track
    set y_sp_track [expr {$y_track0 + $bb_sp * $track}]
    set y_sn_track [expr {$y_track0 + $bb_sn * $track}]
    set y [strap $sp even [expr {$x0 + $x_bb}]]
    vwire metal3 0.5 [expr {$x0 + $x_bb}] $y_sp_track $y
    via3 [expr {$x0 + $x_bb}] $y_sp_track
    set y [strap $sn even [expr {$x0 + $x_bb}]]
    via3 [expr {$x0 + $x_bb}] $y
    via4 [expr {$x0 + $x_bb}] $y
    vwire metal5 1.6 [expr {$x0 + $x_bb}] [expr {$y - 0.8}] [expr {$y_sn_track + 0.8}]
    via4 [expr {$x0 + $x_bb}] $y_sn_track

    # hold capacitor strap up to the SP diffusion strap
    set y_strap [expr {$hold_top + 1.2}]
    vwire metal4 0.52 [expr {$x0 + $x_hold}] [expr {$hold_top - 0.5}] [expr {$y_strap + 0.25}]
    via3 [expr {$x0 + $x_hold}] $y_strap
    set y [dict get $sp even]
    vwire metal3 0.5 [expr {$x0 + $x_hold}] $y_strap $y
    hwire metal2 0.32 [expr {$x0 + $x_bb}] [expr {$x0 + $x_hold + 0.21}] $y
    via2 [expr {$x0 + $x_hold}] $y

    # switch bodies and the capacitor bottom plates on the slice VSS line
    set y_vss_low [expr {$hold_top + 1.2}]
    vwire metal4 0.52 [expr {$x0 + $x_vss}] [expr {$hold_top - 0.5}] [expr {$y_vss_low + 0.25}]
    via3 [expr {$x0 + $x_vss}] $y_vss_low
    strap $sp body [expr {$x0 + $x_vss}]
    strap $sn body [expr {$x0 + $x_vss}]

    # shaper, inverters and driver, bottom up
    set y $logic_bottom
    set logic {}
    foreach {role name} {nd MND pd MPD nb MNB pb MPB na MNA pa MPA nw MNW nc MNC pw MPW pc MPC} {
        set half_y [lindex [outline {*}$size($role)] 4]
        set y [expr {$y + $half_y + 0.4}]
        dict set logic $role [place $role $name$k $cx $y 1]
        set y [expr {$y + $half_y + 2.2}]
    }
    set logic_top $y

    # nets of the slice: {role terminal} pairs on each metal3 line
    set nets [dict create \
        VDD    {pc odd pw odd pa odd pb odd pd odd pc body pw body pa body pb body pd body} \
        clock  {pc gate nc gate} \
        W      {pw gate nw gate} \
        nand   {pc even pw even nc even pa gate na gate} \
        stack  {nc odd nw even} \
        drivea {pa even na even pb gate nb gate} \
        driveb {pb even nb even pd gate nd gate} \
        VSS    {nc body nw body na body nb body nd body na odd nb odd nd even nw odd}]
    dict for {net pins} $nets {
        set x [expr {$x0 + $x_net($net)}]
        set ys {}
        foreach {role terminal} $pins {
            lappend ys [strap [dict get $logic $role] $terminal $x]
        }
        vwire metal3 0.5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        set high($net) [tcl::mathfunc::max {*}$ys]
    }
    # driver outputs: pd even and nd odd carry the gate line
    set ys [list [strap [dict get $logic pd] even [expr {$x0 + $x_gate}]] \
                 [strap [dict get $logic nd] odd  [expr {$x0 + $x_gate}]]]
    vwire metal3 0.5 [expr {$x0 + $x_gate}] $y_tee [tcl::mathfunc::max {*}$ys]
    set slice($k) [list $x0 $high(VDD) $high(VSS) $high(clock) $high(W)]
    label_on metal3 [expr {$x0 + $x_gate}] [expr {$y_tee + 1.0}] g$k
}

# ---------------------------------------------------------------- clock trunks and rails
# Every clock line rises to the upper trunk, so a CK tap and a CKB tap
# carry the same metal and cross both trunks alike.
set y_ck    [expr {$logic_top + 1.0}]
set y_ckb   [expr {$y_ck + 3.0}]
set y_vdd   [expr {$y_ckb + 3.0}]
set y_vss   [expr {$y_vdd + 3.0}]
set y_top   [expr {$y_vss + 3.0}]
hwire metal4 0.6 0 $width $y_ck
hwire metal4 0.6 0 $width $y_ckb
hwire metal4 2.0 0 $width $y_vdd
hwire metal4 2.0 0 $width $y_vss
label_on metal4 $x_centre $y_ck CK
label_on metal4 $x_centre $y_ckb CKB
label_on metal4 0.5 $y_vdd VDD
label_on metal4 0.5 $y_vss VSS

for {set k 0} {$k < 8} {incr k} {
    lassign $slice($k) x0 vdd_high vss_high clock_high w_high
    set x [expr {$x0 + $x_net(clock)}]
    vwire metal3 0.5 $x $clock_high [expr {$y_ckb + 0.25}]
    via3 $x [expr {$k % 2 ? $y_ckb : $y_ck}]
    set x [expr {$x0 + $x_net(VDD)}]
    vwire metal3 0.5 $x $vdd_high $y_vdd
    via3 $x $y_vdd
    set x [expr {$x0 + $x_net(VSS)}]
    vwire metal3 0.5 $x $vss_high $y_vss
    via3 $x $y_vss
    set x [expr {$x0 + $x_vss}]
    vwire metal3 0.5 $x [expr {$hold_top + 1.2}] $y_vss
    via3 $x $y_vss
    set x [expr {$x0 + $x_net(W)}]
    vwire metal3 0.5 $x $w_high $y_top
    label_on metal3 $x [expr {$y_top - 0.3}] W$k
}

# ---------------------------------------------------------------- BB tracks
# Track j joins SP of slice j to SN of slice j+4 (mod 8), four slice
# pitches apart. Every track runs the whole row, so the gate tee and
# every other line through the band cross all eight tracks alike.
set x_first [expr {$pitch + $x_tee - 1.0}]
set x_last  [expr {8 * $pitch + $x_vss + 1.0}]
for {set j 0} {$j < 8} {incr j} {
    set k_far [expr {($j + 4) % 8}]
    set xa [expr {($j + 1) * $pitch + $x_bb}]
    set xb [expr {($k_far + 1) * $pitch + $x_bb}]
    set y [expr {$y_track0 + $j * $track}]
    hwire metal4 1.3 $x_first $x_last $y
    label_on metal4 [expr {($xa + $xb) / 2.0}] $y BB$j
}

# ---------------------------------------------------------------- output
select top cell
file mkdir build/layout
gds write build/layout/mixer_core.gds
puts "mixer_core: [box values] written to build/layout/mixer_core.gds"
quit -noprompt
