# Serapha OTA with its CMFB and bias mirror, from the kit's device generators

set output build/layout/ota.gds

drc off
snap internal
cellname create ota
load ota
units microns

set left -35.0
set right 35.0

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {type x y {size 0.26}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {net layer x1 y1 x2 y2} {
    global port_index
    incr port_index
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    select area label
    port make $port_index
    select clear
}
set port_index 0

# device placement
# Each device is one finger with its gate contact on top and no vias, so
# the script owns every wire. The cell is measured once for its stripes.
proc device {name type x ybottom w l drain gate source row} {
    global devices cells
    set key "$type $w $l"
    if {![info exists cells($key)]} {
        set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        load $cell
        select top cell
        if {[string match *nmos $type]} {
            set contact ndc
            set diffusion ndiff,nfet,ndc
        } else {
            set contact pdc
            set diffusion pdiff,pfet,pdc
        }
        select clear
        select area $diffusion
        set diff [select bbox]
        select clear
        select area $contact
        set stripes [select bbox]
        select clear
        select area pc
        set poly [select bbox]
        select clear
        set cells($key) [list $cell $diff $stripes $poly]
        load ota
    }
    lassign $cells($key) cell diff stripes poly
    lassign $diff dx1 dy1 dx2 dy2
    set originx [snap [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set originy [snap [expr {$ybottom - $dy1}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${originx}um ${originy}um
    identify $name
    select clear

    lassign $stripes sx1 sy1 sx2 sy2
    lassign $poly px1 py1 px2 py2
    dict set devices $name row $row
    dict set devices $name D [list [expr {$originx + $sx1 + 0.08}] [expr {$originy + $sy1}] [expr {$originy + $sy2}] $drain]
    dict set devices $name S [list [expr {$originx + $sx2 - 0.08}] [expr {$originy + $sy1}] [expr {$originy + $sy2}] $source]
    dict set devices $name G [list [expr {$originx + ($px1 + $px2) / 2.0}] [expr {$originy + $py1}] [expr {$originy + $py2}] $gate]
}

# devices laid out from a left diffusion edge with a fixed gap
proc line {xstart gap ybottom row specs} {
    set x $xstart
    foreach spec $specs {
        lassign $spec name type w l drain gate source
        set width [expr {$l + 0.68}]
        device $name $type [expr {$x + $width / 2.0}] $ybottom $w $l $drain $gate $source $row
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

proc line_width {gap specs} {
    set total [expr {-$gap}]
    foreach spec $specs {
        set total [expr {$total + [lindex $spec 3] + 0.68 + $gap}]
    }
    return $total
}

proc centred {gap ybottom row specs} {
    line [expr {-[line_width $gap $specs] / 2.0}] $gap $ybottom $row $specs
}

# rows and their tracks
# Drains and sources drop to Metal2 tracks below the row and gates rise to
# tracks above it. Track 0 sits on the row's tap strip and carries the bulk net.
proc row {row ybase nets} {
    global tracks left right
    set k 0
    foreach net $nets {
        if {$k == 0} {
            set y $ybase
        } else {
            set y [expr {$ybase + 0.1 + 0.5 * $k}]
        }
        dict set tracks $row sd $net $y
        rect m2 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
        incr k
    }
    return [expr {$ybase + 0.5 + 0.5 * $k}]
}

proc tap_strip {row ybase well} {
    global left right
    set x1 [expr {$left + 0.4}]
    set x2 [expr {$right - 0.4}]
    if {$well eq "nwell"} {
        rect nsd $x1 [expr {$ybase - 0.25}] $x2 [expr {$ybase + 0.25}]
        rect nsc [expr {$x1 + 0.15}] [expr {$ybase - 0.08}] [expr {$x2 - 0.15}] [expr {$ybase + 0.08}]
    } else {
        rect psd $x1 [expr {$ybase - 0.25}] $x2 [expr {$ybase + 0.25}]
        rect psc [expr {$x1 + 0.15}] [expr {$ybase - 0.08}] [expr {$x2 - 0.15}] [expr {$ybase + 0.08}]
    }
    rect m1 [expr {$x1 + 0.1}] [expr {$ybase - 0.13}] [expr {$x2 - 0.1}] [expr {$ybase + 0.13}]
}

# Two nets on tracks low and high trade places at x = 0. The net on the low
# track on the left steps up on Metal1 under a Metal2 jog of the other net.
proc swap_tracks {low high} {
    global left right
    rect m2 $left [expr {$low - 0.13}] -0.4 [expr {$low + 0.13}]
    via via1 -0.6 $low
    rect m1 -0.73 [expr {$low - 0.18}] -0.47 [expr {$high + 0.13}]
    rect m1 -0.73 [expr {$high - 0.13}] 0.73 [expr {$high + 0.13}]
    rect m1 0.47 [expr {$high - 0.18}] 0.73 [expr {$high + 0.18}]
    via via1 0.6 $high
    rect m2 0.4 [expr {$high - 0.13}] $right [expr {$high + 0.13}]

    rect m2 $left [expr {$high - 0.13}] 0.13 [expr {$high + 0.13}]
    rect m2 -0.13 [expr {$low - 0.13}] 0.13 [expr {$high + 0.13}]
    rect m2 -0.13 [expr {$low - 0.13}] $right [expr {$low + 0.13}]
}

# gate tracks above the tallest gate contact of the row, then every stub
# A swapped pair of nets trades tracks at x = 0, so that each net runs half
# the row on each track and both see the same neighbours.
proc wire_row {row nets {swap {}}} {
    global devices tracks left right
    set top -1e9
    dict for {name device} $devices {
        if {[dict get $device row] eq $row} {
            set top [expr {max($top, [lindex [dict get $device G] 2])}]
        }
    }
    set k 0
    foreach net $nets {
        set y [expr {$top + 0.45 + 0.5 * $k}]
        dict set tracks $row gate $net $y
        if {$net ni $swap} {
            rect m2 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
        }
        incr k
    }
    if {[llength $swap] == 2} {
        lassign $swap first second
        set low [dict get $tracks $row gate $first]
        set high [dict get $tracks $row gate $second]
        swap_tracks $low $high
    }

    dict for {name device} $devices {
        if {[dict get $device row] ne $row} {
            continue
        }
        foreach terminal {D S} {
            lassign [dict get $device $terminal] x y1 y2 net
            set y [dict get $tracks $row sd $net]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] $y2
            via via1 $x $y
        }
        lassign [dict get $device G] x y1 y2 net
        set y [dict get $tracks $row gate $net]
        if {$net in $swap && $x > 0} {
            set y [dict get $tracks $row gate [lindex $swap [expr {1 - [lsearch $swap $net]}]]]
        }
        rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y + 0.18}]
        via via1 $x $y
    }

    # tap strip to its track, clear of the bulk stubs' own vias
    set ytap [lindex [dict values [dict get $tracks $row sd]] 0]
    set stubs {}
    dict for {name device} $devices {
        if {[dict get $device row] eq $row} {
            foreach terminal {D S} {
                lassign [dict get $device $terminal] x y1 y2 net
                if {[dict get $tracks $row sd $net] == $ytap} {
                    lappend stubs $x
                }
            }
        }
    }
    for {set x [expr {$left + 1.4}]} {$x < $right - 0.9} {set x [expr {$x + 2.5}]} {
        set clear 1
        foreach stub $stubs {
            if {abs($x - $stub) < 1.0} {
                set clear 0
            }
        }
        if {$clear} {
            via via1 $x $ytap
        }
    }
    return [expr {$top + 0.45 + 0.5 * $k}]
}

# A net that leaves its row runs on one Metal3 trunk through every track of
# the net, plus any via stacks above.
proc trunk {net x {extra {}}} {
    global tracks
    set ys $extra
    dict for {row zones} $tracks {
        dict for {zone nets} $zones {
            if {[dict exists $nets $net]} {
                set y [dict get $nets $net]
                lappend ys $y
                via via2 $x $y
            }
        }
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.18}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.18}]
}

# capacitor plates down to a trunk
proc stack {x y} {
    via via3 $x $y
    via via4 $x $y
    via m4 $x $y 0.6
}

proc top_plate {x ycap yisland xtrunk} {
    rect m6 [expr {$x - 0.82}] [expr {$yisland - 0.82}] [expr {$x + 0.82}] $ycap
    if {$xtrunk != $x} {
        rect m6 [expr {min($x, $xtrunk) - 0.82}] [expr {$yisland - 0.82}] \
            [expr {max($x, $xtrunk) + 0.82}] [expr {$yisland + 0.82}]
    }
    via via5 $xtrunk $yisland 0.8
    stack $xtrunk $yisland
}

proc capacitor {name x y size} {
    global cells
    set key "cap_cmim $size"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    }
    set cell $cells($key)
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

proc resistor {name x y w l} {
    global cells
    set key "rhigh $w $l"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::rhigh w $w l $l bar 0 guard 0]
    }
    set cell $cells($key)
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# NMOS mirror bottoms, l = 8 um
set ybase 0.0
set ydevice [row mirror $ybase {VSS biasmid pbiasmid loadmidp loadmidn cmmid}]
tap_strip mirror $ybase pwell
centred 0.8 $ydevice mirror {
    {XMbiasb sg13_lv_nmos 4 8 biasmid IBIAS VSS}
    {XMpbias_nb sg13_lv_nmos 2 8 pbiasmid IBIAS VSS}
    {XMloadpb_1 sg13_lv_nmos 1.6 8 loadmidp IBIAS VSS}
    {XMloadnb_1 sg13_lv_nmos 1.6 8 loadmidn IBIAS VSS}
    {XMloadnb_2 sg13_lv_nmos 1.6 8 loadmidn IBIAS VSS}
    {XMloadpb_2 sg13_lv_nmos 1.6 8 loadmidp IBIAS VSS}
    {XMcmb sg13_lv_nmos 0.8 8 cmmid vcmc VSS}
}
set ytop [wire_row mirror {IBIAS vcmc}]

# NMOS mirror tops, loads and output drivers
set ybase [expr {$ytop + 1.5}]
set ydevice [row upper $ybase {VSS IBIAS biasmid vbp pbiasmid tailgate cmmid firstp loadmidp firstn loadmidn OUTP OUTN}]
tap_strip upper $ybase pwell
centred 0.8 $ydevice upper {
    {XDummy_3 sg13_lv_nmos 3.2 1 VSS VSS VSS}
    {XMloadp_1 sg13_lv_nmos 3.2 1 firstp IBIAS loadmidp}
    {XMloadn_1 sg13_lv_nmos 3.2 1 firstn IBIAS loadmidn}
    {XMloadn_2 sg13_lv_nmos 3.2 1 firstn IBIAS loadmidn}
    {XMloadp_2 sg13_lv_nmos 3.2 1 firstp IBIAS loadmidp}
    {XDummy_4 sg13_lv_nmos 3.2 1 VSS VSS VSS}
}
line [expr {$left + 0.8}] 1.0 $ydevice upper {
    {XMbias sg13_lv_nmos 8 1 IBIAS IBIAS biasmid}
    {XMpbias_n sg13_lv_nmos 4 1 vbp IBIAS pbiasmid}
    {XMcm sg13_lv_nmos 1.6 1 tailgate vcmc cmmid}
}
line 10.0 1.0 $ydevice upper {
    {XMdrvp sg13_lv_nmos 0.9 1.5 OUTP firstp VSS}
    {XMdrvn sg13_lv_nmos 0.9 1.5 OUTN firstn VSS}
}
set ytop [wire_row upper {IBIAS vcmc firstp firstn VSS}]

# CMFB switches, NMOS
set ybase [expr {$ytop + 1.5}]
set ydevice [row switch $ybase {VSS refpb VREFN refnb refresh IBIAS refpa OUTP refna OUTN vcmc}]
tap_strip switch $ybase pwell
centred 1.0 $ydevice switch {
    {XSpa_n sg13_lv_nmos 0.5 0.5 refpa PH2 OUTP}
    {XSpb_n sg13_lv_nmos 0.5 0.5 refpb PH2 OUTP}
    {XSrpb sg13_lv_nmos 0.5 0.5 refpb PH1 VREFN}
    {XSrbias sg13_lv_nmos 0.5 0.5 refresh PH1 IBIAS}
    {XSrcmc sg13_lv_nmos 0.5 0.5 refresh PH2 vcmc}
    {XSrnb sg13_lv_nmos 0.5 0.5 refnb PH1 VREFN}
    {XSnb_n sg13_lv_nmos 0.5 0.5 refnb PH2 OUTN}
    {XSna_n sg13_lv_nmos 0.5 0.5 refna PH2 OUTN}
}
set ytop [wire_row switch {PH1 PH2}]

# PMOS on VDDA: output sources, bias diodes, tail and CMFB switches
set ybase [expr {$ytop + 2.0}]
set ydevice [row supply $ybase {VDDA OUTP OUTN vbp tail tailgate refpa refna refpb refnb VREFP}]
tap_strip supply $ybase nwell
centred 1.0 $ydevice supply {
    {XMsrcp sg13_lv_pmos 12 1 OUTP vbp VDDA}
    {XMsrcn sg13_lv_pmos 12 1 OUTN vbp VDDA}
}
line [expr {$left + 0.8}] 1.0 $ydevice supply {
    {XSpa_p sg13_lv_pmos 0.5 0.5 refpa PH2B OUTP}
    {XSpb_p sg13_lv_pmos 0.5 0.5 refpb PH2B OUTP}
    {XSrpa sg13_lv_pmos 0.5 0.5 refpa PH1B VREFP}
    {XMpbias sg13_lv_pmos 2 1 vbp vbp VDDA}
}
line 6.0 1.0 $ydevice supply {
    {XMtail sg13_lv_pmos 6 2 tail tailgate VDDA}
    {XMtaildiode sg13_lv_pmos 1 2 tailgate tailgate VDDA}
    {XSrna sg13_lv_pmos 0.5 0.5 refna PH1B VREFP}
    {XSnb_p sg13_lv_pmos 0.5 0.5 refnb PH2B OUTN}
    {XSna_p sg13_lv_pmos 0.5 0.5 refna PH2B OUTN}
}
rect nwell [expr {$left + 0.1}] [expr {$ybase - 0.7}] [expr {$right - 0.1}] [expr {$ydevice + 12.5}]
set ytop [wire_row supply {vbp tailgate PH1B PH2B}]

# input pair in its own well on the tail, ABBA with a shorted dummy at each end
set ybase [expr {$ytop + 2.0}]
set ydevice [row pair $ybase {tail firstn firstp}]
tap_strip pair $ybase nwell
centred 0.6 $ydevice pair {
    {XDummy_1 sg13_lv_pmos 9 2 tail tail tail}
    {XMinp_1 sg13_lv_pmos 9 2 firstn SUMP tail}
    {XMinn_1 sg13_lv_pmos 9 2 firstp SUMN tail}
    {XMinn_2 sg13_lv_pmos 9 2 firstp SUMN tail}
    {XMinp_2 sg13_lv_pmos 9 2 firstn SUMP tail}
    {XDummy_2 sg13_lv_pmos 9 2 tail tail tail}
}
rect nwell [expr {$left + 0.1}] [expr {$ybase - 0.7}] [expr {$right - 0.1}] [expr {$ydevice + 9.5}]
set ytop [wire_row pair {SUMP SUMN tail} {SUMP SUMN}]

# CMFB capacitors, one bottom plate per side for the refresh pair and one
# shared plate for the sense pair
set ycmfb [expr {$ytop + 6.0}]
set yisland [expr {$ycmfb - 4.65}]
capacitor XCsensep -4.0 $ycmfb 5.7
capacitor XCsensen 4.0 $ycmfb 5.7
capacitor XCrefpb -12.05 $ycmfb 4
capacitor XCrefpa -18.25 $ycmfb 4
capacitor XCrefnb 12.05 $ycmfb 4
capacitor XCrefna 18.25 $ycmfb 4
rect m5 -7.45 [expr {$ycmfb - 3.45}] 7.45 [expr {$ycmfb + 3.45}]
rect m5 -20.85 [expr {$ycmfb - 2.6}] -9.45 [expr {$ycmfb + 2.6}]
rect m5 9.45 [expr {$ycmfb - 2.6}] 20.85 [expr {$ycmfb + 2.6}]
stack 0 $ycmfb
stack -15.15 $ycmfb
stack 15.15 $ycmfb

top_plate -4.0 [expr {$ycmfb - 2.0}] $yisland -4.0
top_plate 4.0 [expr {$ycmfb - 2.0}] $yisland 4.0
top_plate -12.05 [expr {$ycmfb - 1.5}] $yisland -12.05
top_plate -18.25 [expr {$ycmfb - 1.5}] $yisland -18.25
top_plate 12.05 [expr {$ycmfb - 1.5}] $yisland 12.05
top_plate 18.25 [expr {$ycmfb - 1.5}] $yisland 18.25

# Miller capacitors and nulling resistors
set ymiller_island [expr {$ycmfb + 5.5}]
set ymiller [expr {$ymiller_island + 14.55}]
capacitor XCcp -15.0 $ymiller 25.5
capacitor XCcn 15.0 $ymiller 25.5
top_plate -8.0 [expr {$ymiller - 12.0}] $ymiller_island -8.0
top_plate 8.0 [expr {$ymiller - 12.0}] $ymiller_island 8.0

# The resistors reach above the Miller capacitors, so a Metal5 strip brings
# each top tab down to its capacitor's plate.
set yresistor [expr {$ymiller_island + 22.74}]
set ymiller_tab [expr {$ymiller_island + 45.48}]
resistor XRzp -31.0 $yresistor 0.5 45
resistor XRzn 31.0 $yresistor 0.5 45
rect m5 -31.4 [expr {$ymiller_island + 25.08}] -28.0 [expr {$ymiller_tab + 0.4}]
rect m5 28.0 [expr {$ymiller_island + 25.08}] 31.4 [expr {$ymiller_tab + 0.4}]
foreach x {-31.0 31.0} {
    stack $x $ymiller_tab
    via via2 $x $ymiller_tab
    rect m2 [expr {$x - 0.2}] [expr {$ymiller_tab - 0.25}] [expr {$x + 0.2}] [expr {$ymiller_tab + 0.25}]
    rect m3 [expr {$x - 0.2}] [expr {$ymiller_tab - 0.2}] [expr {$x + 0.2}] [expr {$ymiller_tab + 0.2}]
}
rect m2 -31.18 [expr {$ymiller_island - 0.13}] -3.75 [expr {$ymiller_island + 0.13}]
rect m2 3.75 [expr {$ymiller_island - 0.13}] 31.18 [expr {$ymiller_island + 0.13}]
via via2 -4.0 $ymiller_island
via via2 4.0 $ymiller_island

# trunks
trunk VSS -34.4
trunk IBIAS -33.8
trunk biasmid -33.2
trunk pbiasmid -32.6
trunk cmmid -32.0
trunk loadmidp -31.4
trunk loadmidn 31.4
trunk vbp 32.0
trunk tailgate 32.6
trunk tail 33.2
trunk OUTP -4.0 [list $yisland $ymiller_island]
trunk OUTN 4.0 [list $yisland $ymiller_island]
trunk vcmc 0.0 [list $ycmfb]
trunk refpa -18.25 [list $yisland]
trunk refpb -12.05 [list $yisland]
trunk refna 18.25 [list $yisland]
trunk refnb 12.05 [list $yisland]
trunk refresh -15.15 [list $ycmfb]
trunk refresh 15.15 [list $ycmfb]
trunk firstp -8.0 [list $ymiller_island]
trunk firstn 8.0 [list $ymiller_island]

# ports
foreach {net row zone} {
    VDDA supply sd  VSS upper sd  IBIAS upper sd  VREFP supply sd  VREFN switch sd
    SUMP pair gate  SUMN pair gate  PH1 switch gate  PH2 switch gate
    PH1B supply gate  PH2B supply gate
} {
    set y [dict get $tracks $row $zone $net]
    port_label $net m2 [expr {$left + 0.2}] [expr {$y - 0.13}] [expr {$left + 1.2}] [expr {$y + 0.13}]
}
port_label OUTP m3 -4.13 [expr {$ymiller_island - 2.0}] -3.87 [expr {$ymiller_island - 1.0}]
port_label OUTN m3 3.87 [expr {$ymiller_island - 2.0}] 4.13 [expr {$ymiller_island - 1.0}]

# inner nets that the benches probe
foreach {net row zone} {vcmc switch sd  tailgate supply sd} {
    set y [dict get $tracks $row $zone $net]
    box values [snap [expr {$left + 0.2}]]um [snap [expr {$y - 0.13}]]um [snap [expr {$left + 1.2}]]um [snap [expr {$y + 0.13}]]um
    label $net c m2
}

select top cell
file mkdir [file dirname $output]
gds write $output

# Magic writes rhigh without EXTBlock and nSD, which the kit's decks need to
# see a resistor there.
exec klayout -zz -rd gds=$output -r layout/rhigh_marks.py
puts "ota: wrote $output"
quit -noprompt
