# the script writes its own cells only, so it clears them first and never builds on an older run
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag int1.gds] { file delete $old }
snap internal
load int1 -silent
box values 0 0 0 0

set ports {vdd vss hr hs vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp outp outn}

set pitch 0.56
set gap 0.4
set x0 1.0

# zones, left to right: B output common mode, C amplifier and its input switches, A first-stage
# common mode, D input samplers, E dac and its logic
set zones {B C A D E}

# devices: name pmos|nmos|rppd width_per_finger length fingers {diffusion nets left to right} gate_nets
set row(na) {
    C {
        {xmbn nmos 2 1 1 {vbpl vss} vbn}
        {xmcd nmos 0.8 1 1 {vcasc vss} vcasc}
        {xrz1 rppd 0.5 9 1 {d1 z1} {}}
        {xm5 nmos 3.3 0.5 2 {vss outn vss} d1}
        {xmc1 nmos 6 1 2 {s1 d1 s1} vcasc}
        {xml1 nmos 4.5 0.5 1 {s1 vss} cm1}
        {xml2 nmos 4.5 0.5 1 {s2 vss} cm1}
        {xmc2 nmos 6 1 2 {s2 d2 s2} vcasc}
        {xm6 nmos 3.3 0.5 2 {vss outp vss} d2}
        {xrz2 rppd 0.5 9 1 {d2 z2} {}}
        {xsz3n nmos 4 0.13 1 {d1 d2} rst}
        {xsz4n nmos 6 0.13 1 {outp outn} rst}
    }
}
set row(pb) {
    C {
        {xmbd pmos 6 0.5 1 {vbpl vdd} vbpl}
        {xmcs pmos 1 1 1 {vcasc vdd} vbp}
        {xmt pmos 6 0.5 3 {tail vdd tail vdd} vbpl}
        {xm7 pmos 6 0.5 3 {outn vdd outn vdd} cmc2}
        {xm8 pmos 6 0.5 3 {outp vdd outp vdd} cmc2}
        {xsz3p pmos 4 0.13 2 {d2 d1 d2} rstb}
        {xsz4p pmos 6 0.13 2 {outn outp outn} rstb}
    }
}
set row(pa) {
    C {
        {xdl pmos 3.5 0.8 1 {tail tail} tail}
        {xm12 pmos 3.5 0.8 8 {d1 tail d2 tail d1 tail d2 tail d1} {vgp vgn vgn vgp vgp vgn vgn vgp}}
        {xdr pmos 3.5 0.8 1 {tail tail} tail}
    }
}
set row(ns) {
    A {
        {xs1an nmos 0.5 0.13 1 {r1a d1} p1}
        {xs1bn nmos 0.5 0.13 1 {r1b cm1} p1}
        {xs1cn nmos 0.5 0.13 1 {r1a r1b} p2}
        {xsp5 nmos 0.5 0.13 1 {cm1 vss} pdb}
        {xs2cn nmos 0.5 0.13 1 {r2a r2b} p2}
        {xs2bn nmos 0.5 0.13 1 {r2b cm1} p1}
        {xs2an nmos 0.5 0.13 1 {r2a d2} p1}
    }
    B {
        {xs3an nmos 0.5 0.13 1 {r3a outp} p1}
        {xs3bn nmos 0.5 0.13 1 {r3b cmc2} p1}
        {xs3cn nmos 0.5 0.13 1 {r3a vcm} p2}
        {xs3dn nmos 0.5 0.13 1 {r3b vbpl} p2}
        {xs4dn nmos 0.5 0.13 1 {r4b vbpl} p2}
        {xs4cn nmos 0.5 0.13 1 {r4a vcm} p2}
        {xs4bn nmos 0.5 0.13 1 {r4b cmc2} p1}
        {xs4an nmos 0.5 0.13 1 {r4a outn} p1}
    }
    C {
        {xsz1 nmos 1 0.13 1 {vgp vcmi} rst}
        {xsv1 nmos 2 0.13 1 {tp vgp} p2e}
        {xst1 nmos 2 0.13 1 {tp vcmi} p1e}
        {xsp3 nmos 0.5 0.13 1 {d1 vss} pdb}
        {xsp4 nmos 0.5 0.13 1 {d2 vss} pdb}
        {xst2 nmos 2 0.13 1 {tn vcmi} p1e}
        {xsv2 nmos 2 0.13 1 {tn vgn} p2e}
        {xsz2 nmos 1 0.13 1 {vgn vcmi} rst}
    }
    D {
        {xgckna nmos 0.5 0.13 1 {ck vss} p1b}
        {xgcknb nmos 0.5 0.13 1 {ck vss} rst}
        {xgckbn nmos 0.5 0.13 1 {ckb vss} ck}
    }
    E {
        {xsm1n nmos 2 0.13 1 {bdp vcm} p1}
        {xsr2 nmos 1 0.13 1 {bdp vrefn} gnp}
        {xsm2n nmos 2 0.13 1 {bdn vcm} p1}
        {xsr4 nmos 1 0.13 1 {bdn vrefn} gnn}
        {xgp2rna nmos 0.5 0.13 1 {p2r vss} p2b}
        {xgp2rnb nmos 0.5 0.13 1 {p2r vss} rst}
        {xgp2rbn nmos 0.5 0.13 1 {p2rb vss} p2r}
        {xgppna nmos 1 0.13 1 {gpp gppm} q}
        {xgppnb nmos 1 0.13 1 {gppm vss} p2r}
        {xgnpna nmos 0.5 0.13 1 {gnp vss} q}
        {xgnpnb nmos 0.5 0.13 1 {gnp vss} p2rb}
        {xgpnna nmos 1 0.13 1 {gpn gpnm} qb}
        {xgpnnb nmos 1 0.13 1 {gpnm vss} p2r}
        {xgnnna nmos 0.5 0.13 1 {gnn vss} qb}
        {xgnnnb nmos 0.5 0.13 1 {gnn vss} p2rb}
        {xgrstn nmos 0.5 0.13 1 {rstb vss} rst}
        {xgpdn nmos 0.5 0.13 1 {pdb vss} pd_n}
    }
}
set row(ps) {
    A {
        {xs1ap pmos 1 0.13 1 {r1a d1} p1b}
        {xs1bp pmos 1 0.13 1 {r1b cm1} p1b}
        {xs1cp pmos 1 0.13 1 {r1a r1b} p2b}
        {xs2cp pmos 1 0.13 1 {r2a r2b} p2b}
        {xs2bp pmos 1 0.13 1 {r2b cm1} p1b}
        {xs2ap pmos 1 0.13 1 {r2a d2} p1b}
    }
    B {
        {xsp2 pmos 0.5 0.13 1 {cmc2 vdd} pd_n}
        {xs3ap pmos 1 0.13 1 {r3a outp} p1b}
        {xs3bp pmos 1 0.13 1 {r3b cmc2} p1b}
        {xs3cp pmos 1 0.13 1 {r3a vcm} p2b}
        {xs3dp pmos 1 0.13 1 {r3b vbpl} p2b}
        {xs4dp pmos 1 0.13 1 {r4b vbpl} p2b}
        {xs4cp pmos 1 0.13 1 {r4a vcm} p2b}
        {xs4bp pmos 1 0.13 1 {r4b cmc2} p1b}
        {xs4ap pmos 1 0.13 1 {r4a outn} p1b}
    }
    C {
        {xsp1 pmos 0.5 0.13 1 {vbpl vdd} pd_n}
        {xgpdp pmos 1 0.13 1 {pdb vdd} pd_n}
        {xgrstp pmos 1 0.13 1 {rstb vdd} rst}
    }
    D {
        {xgckpa pmos 2 0.13 1 {gckm vdd} p1b}
        {xgckpb pmos 2 0.13 1 {ck gckm} rst}
        {xgckbp pmos 1 0.13 1 {ckb vdd} ck}
    }
    E {
        {xsm1p pmos 4 0.13 1 {bdp vcm} p1b}
        {xsr1 pmos 2 0.13 1 {bdp vrefp} gpp}
        {xsm2p pmos 4 0.13 1 {bdn vcm} p1b}
        {xsr3 pmos 2 0.13 1 {bdn vrefp} gpn}
        {xgp2rpa pmos 2 0.13 1 {gp2rm vdd} p2b}
        {xgp2rpb pmos 2 0.13 1 {p2r gp2rm} rst}
        {xgp2rbp pmos 1 0.13 1 {p2rb vdd} p2r}
        {xgpppa pmos 1 0.13 1 {gpp vdd} q}
        {xgpppb pmos 1 0.13 1 {gpp vdd} p2r}
        {xgnppa pmos 2 0.13 1 {gnpm vdd} q}
        {xgnppb pmos 2 0.13 1 {gnp gnpm} p2rb}
        {xgpnpa pmos 1 0.13 1 {gpn vdd} qb}
        {xgpnpb pmos 1 0.13 1 {gpn vdd} p2r}
        {xgnnpa pmos 2 0.13 1 {gnnm vdd} qb}
        {xgnnpb pmos 2 0.13 1 {gnn gnnm} p2rb}
    }
}

# the bottom-plate switches stand in two short rows of their own right below the sampling
# capacitors; xsin and xsip each hold a sampler, the joining switch and the other sampler as
# three fingers, so that the three share their bottom-plate diffusions
set row(pd) {
    D {
        {xsz5p pmos 1 0.13 1 {bsp vcm} rstb}
        {xsip pmos 2 0.13 3 {hr bsp bsn hs} {ckb p2b ckb}}
        {xsz6p pmos 1 0.13 1 {vcm bsn} rstb}
    }
}
set row(nd) {
    D {
        {xsz5n nmos 0.5 0.13 1 {bsp vcm} rst}
        {xsin nmos 1 0.13 3 {hr bsp bsn hs} {ck p2 ck}}
        {xsz6n nmos 0.5 0.13 1 {vcm bsn} rst}
    }
}
set rows {na pb pa ns ps}
set samplerrows {pd nd}

# capacitors: name width top_net bottom_net, and the channel of the bottom plate where it is not
# the group's own; dummies are tied to vss
set caps(cs) {
    A {
        {xcm1c1 2.5 d1 cm1}
        {xcm1r1 2.5 r1a r1b}
        {xcm1r2 2.5 r2a r2b}
        {xcm1c2 2.5 d2 cm1}
    }
    B {
        {xcm2c1 3.6 outp cmc2}
        {xcm2r1 3.6 r3a r3b}
        {xcm2r2 3.6 r4a r4b}
        {xcm2c2 3.6 outn cmc2}
    }
    D {
        {dummy 5.11 vss vss}
        {xcd1 5.11 tp bdp}
        {xcs1 5.11 tp bsp nd_sd}
        {xcs2 5.11 tn bsn nd_sd}
        {xcd2 5.11 tn bdn}
        {dummy 5.11 vss vss}
    }
}
set caps(cb) {
    C {
        {dummy 13.29 vss vss}
        {xci1 13.29 vgp outp}
        {xcc1 10.75 z1 outn}
        {xcc2 10.75 z2 outp}
        {xci2 13.29 vgn outn}
        {dummy 13.29 vss vss}
    }
}

# groups whose pins are mirrored about the group's middle
set mirrored {D}

# space between the plates of a group, and between a plate and its top-plate island; both are
# wider in the sampling group, where every sidewall loads a bottom plate
foreach zone $zones {
    set capgap($zone) 0.6
    set islandgap($zone) 0.3
}
set capgap(D) 1.2
set islandgap(D) 0.8

# tracks of each channel from the bottom up: sensitive nets next to the devices and apart from
# each other; nets joined by | share a track height and must not meet in x
set tracks(ns_g) {rst qb q pdb pd_n p2rb p2r p2e p2b p2 p1e p1b p1 gnp gnn ck}
set tracks(ns_sd) {vgp cm1 cmc2 vgn r1a r3a r4a r1b r3b d1 r2a r4b bdp r2b outp bdn d2 vbpl - vss tp - vcm outn vcmi vrefn tn - ck ckb gnn gnp gpn gpnm gpp gppm p2r p2rb pdb rstb}
set tracks(na_g) {rst vcasc z2 - - d1 - - d2 vbn z1 cm1}
set tracks(na_sd) {d1 vbpl vss d2 s1 - outp vcasc - - outn - - s2}
set tracks(ps_g) {rst qb q pd_n p2rb p2r p2b p1b gpp gpn ck}
set tracks(ps_sd) {cm1 cmc2 r1a r3a r4a r1b r3b r2b r4b d1 r2a bdp d2 bdn outp vdd vcm outn vrefp - vbpl rstb ck ckb gckm gnn gnnm gnp gnpm gp2rm gpn gpp p2r p2rb pdb}
set tracks(pb_g) {rstb vbpl - vbp cmc2}
set tracks(pb_sd) {d1 vbpl vcasc vdd - d2 tail - outp - - outn}
set tracks(pa_g) {tail - - vgn - - vgp}
set tracks(pa_sd) {d1 - - d2 - - tail}
set tracks(cs) {outn - d2 outp - r2b d1 r4b r1b r3b r4a|bdp r2a r3a|tn r1a tp cmc2|bdn cm1|vss}
set tracks(cb) {vgp vgn vss - z1 z2 - outp - - outn}
set tracks(pd_g) {p2b ckb rstb}
set tracks(pd_sd) {hr|hs vcm}
set tracks(nd_g) {p2 ck rst}
set tracks(nd_sd) {hr|hs vcm}

# tracks that run inside a sampler row at the height of their pins, with no stub at all
set inrow {bsp bsn}

# metal4 column of every net with tracks in more than one channel: net x
set column {
    bdn 117.6
    bdp 114.1
    bsn 92.305
    bsp 87.115
    ck 97
    ckb 90.91
    cm1 60
    cmc2 17.5
    d1 45
    d2 51
    gnn 136.1
    gnp 130.1
    gpn 139.1
    gpp 127.1
    hr 88.945
    hs 90.475
    outn 42
    outp 48
    p1b 72
    p2 103
    p2b 93.91
    p2r 124.1
    p2rb 133.1
    pd_n 27
    pdb 30
    q 121.1
    qb 142.1
    r1a 57
    r1b 63
    r2a 78
    r2b 75
    r3a 3.5
    r3b 6.5
    r4a 13.5
    r4b 10.5
    rst 100
    rstb 86.51
    tail 29.5
    tn 81
    tp 66
    vbpl 24
    vcasc 39
    vcm 89.71
    vdd 38
    vgn 36
    vgp 33
    vss 70
    z1 29
    z2 54.5
}

proc um {v} { return [expr {round($v*200.0)/200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc via_at {via x y} {
    rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_box {name x y layer} {
    box values [um [expr {$x - 0.05}]]um [um [expr {$y - 0.05}]]um [um [expr {$x + 0.05}]]um [um [expr {$y + 0.05}]]um
    label $name c $layer
}

proc generate {name kind w l nf {cover 0}} {
    if {$kind eq "rppd"} {
        magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    } elseif {$kind eq "cap"} {
        magic::gencell sg13g2::cap_cmim $name w $w l $l
    } else {
        # vias over a fifth of a wide finger only, so that its metal2 couples less to the next finger
        if {$cover == 0} { set cover [expr {$w >= 2 ? 20 : 100}] }
        magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 viagate 0 \
            viasrc $cover viadrn $cover
    }
    select cell $name
    set bb [box values]
    set child [lindex [lindex [lindex [what -list] 2] 0] 1]
    select clear
    return [list $child $bb]
}

# label positions inside a generated cell, in that cell's own frame
proc child_labels {child names} {
    load $child -silent
    select top cell
    set cb [box values]
    set result [list [lindex $cb 0] [lindex $cb 1]]
    foreach n $names {
        if {[catch {goto $n}]} { error "no label $n in $child" }
        lappend result [lrange [box values] 0 1]
    }
    load int1 -silent
    return $result
}

# the sampler switches keep their source and drain metal2 short as well, to spare the bottom plates
proc cover_of {r w} {
    global samplerrows
    if {[lsearch $samplerrows $r] < 0} { return 0 }
    return [expr {$w >= 2 ? 10 : ($w >= 1 ? 20 : 40)}]
}

# sizes first, in a scratch cell, so that the zones can line up across the rows
load sizing -silent
set k 0
foreach r [concat $rows $samplerrows] {
    foreach {zone devices} $row($r) {
        foreach d $devices {
            lassign $d name kind w l nf
            box values 0 [expr {-30*$k}]um 0 [expr {-30*$k}]um
            lassign [lindex [generate $name $kind $w $l $nf [cover_of $r $w]] 1] bx1 by1 bx2 by2
            set size($name) [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
            incr k
        }
    }
}
load int1 -silent

proc capsize {w} { return [expr {$w + 1.2}] }

proc row_width {devices} {
    global size gap
    set width 0
    foreach d $devices {
        set width [expr {$width + [lindex $size([lindex $d 0]) 0] + $gap + ([lindex $d 1] eq "rppd" ? 0.8 : 0)}]
    }
    return $width
}

proc group_width {list {gap 0.6}} {
    set width 0
    foreach c $list { set width [expr {$width + [capsize [lindex $c 1]] + $gap}] }
    return $width
}

foreach zone $zones { set zonewidth($zone) 0 }
foreach r $rows {
    foreach {zone devices} $row($r) {
        set width [row_width $devices]
        if {$width > $zonewidth($zone)} { set zonewidth($zone) $width }
    }
}
foreach {zone list} $caps(cs) {
    set width [group_width $list $capgap($zone)]
    if {$width > $zonewidth($zone)} { set zonewidth($zone) $width }
}
set x $x0
foreach zone $zones {
    set zonex($zone) $x
    set x [expr {$x + $zonewidth($zone) + 1.0}]
}
set xright $x

# the sampler rows are centred under the middle of the sampling group
foreach {zone list} $caps(cs) {
    set middle($zone) [expr {$zonex($zone) + ([group_width $list $capgap($zone)] - $capgap($zone))/2.0}]
}
foreach r $samplerrows {
    foreach {zone devices} $row($r) {
        set rowx($r,$zone) [expr {$middle($zone) - ([row_width $devices] - $gap)/2.0}]
    }
}

# pins are {x y net channel owner}; a pin reaches its track on metal2
set pins {}
# boxes that a foreign pin must not cross: {owner x1 y1 x2 y2}
set keepout {}

# the generator's own gate via sits too close to the drain vias of narrow devices,
# so the gate is taken down on metal1 and changes layer below the device
proc gate_drop {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.65}] [expr {$x + 0.15}] $y
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y - 0.4}]
}

# one device: its cell at x y0, its pins into the row's channels; returns the cell's box
proc place_device {r d x y0} {
    global pins keepout
    lassign $d name kind w l nf cols gates
    box values [um $x]um [um $y0]um [um $x]um [um $y0]um
    lassign [generate $name $kind $w $l $nf [cover_of $r $w]] child bb
    lassign $bb bx1 by1 bx2 by2
    if {$kind eq "rppd"} {
        lassign [child_labels $child {R1 R2}] cx cy r1 r2
        set ox [expr {$bx1 - $cx}]
        set oy [expr {$by1 - $cy}]
        lappend pins [list [expr {$ox + [lindex $r1 0]}] [expr {$oy + [lindex $r1 1]}] [lindex $cols 0] ${r}_sd $name]
        lappend pins [list [expr {$ox + [lindex $r2 0]}] [expr {$oy + [lindex $r2 1]}] [lindex $cols 1] ${r}_g $name]
    } else {
        if {$nf == 1} {
            lassign [child_labels $child {D S G}] cx cy dpos spos gpos
        } else {
            lassign [child_labels $child {D0 S1 G0}] cx cy dpos spos gpos
        }
        set step [expr {[lindex $spos 0] - [lindex $dpos 0]}]
        set ox [expr {$bx1 - $cx}]
        set oy [expr {$by1 - $cy}]
        set k 0
        foreach net $cols {
            lappend pins [list [expr {$ox + [lindex $dpos 0] + $k*$step}] [expr {$oy + [lindex $dpos 1]}] $net ${r}_sd $name]
            incr k
        }
        for {set k 0} {$k < $nf} {incr k} {
            set net [lindex $gates [expr {[llength $gates] == 1 ? 0 : $k}]]
            set gx [expr {$ox + [lindex $gpos 0] + $k*$step}]
            set gy [expr {$oy + [lindex $gpos 1]}]
            gate_drop $gx $gy
            lappend pins [list $gx [expr {$gy - 0.35}] $net ${r}_g $name]
        }
    }
    lappend keepout [list $name $bx1 [expr {$by1 - 0.7}] $bx2 $by2]
    return $bb
}

proc place_row {r y0} {
    global row zonex rowx gap
    set top $y0
    set xmin 1e9
    set xmax 0
    foreach {zone devices} $row($r) {
        set x [expr {[info exists rowx($r,$zone)] ? $rowx($r,$zone) : $zonex($zone)}]
        foreach d $devices {
            lassign [place_device $r $d $x $y0] bx1 by1 bx2 by2
            if {$by2 > $top} { set top $by2 }
            if {$bx1 < $xmin} { set xmin $bx1 }
            if {$bx2 > $xmax} { set xmax $bx2 }
            set x [expr {$bx2 + $gap + ([lindex $d 1] eq "rppd" ? 0.8 : 0)}]
        }
    }
    return [list $xmin $xmax $top]
}

# substrate or well tap: a strip of diffusion contacts, joined by metal1 and taken to channel ch,
# which lies above the strip unless below is set
proc tap_strip {kind net x1 x2 y ch {below 0} {vias {}}} {
    global pins keepout
    if {$kind eq "nmos"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y + 0.02}] [expr {$x2 - 0.02}] [expr {$y + 0.28}]
    if {$vias eq ""} { set vias [list [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]] }
    foreach xp $vias {
        rect via1 [expr {$xp - 0.1}] [expr {$y + 0.05}] [expr {$xp + 0.1}] [expr {$y + 0.25}]
        lappend pins [list $xp [expr {$below ? $y + 0.3 : $y}] $net $ch tap_$net]
        lappend keepout [list tap_$net [expr {$xp - 0.1}] $y [expr {$xp + 0.1}] [expr {$y + 0.3}]]
    }
}

# a channel's tracks, bottom up, in the order listed; "-" leaves a track empty
proc channel {name y} {
    global tracks pitch tracky
    set k 0
    foreach entry $tracks($name) {
        foreach net [split $entry |] {
            if {$net ne "-"} { set tracky($name,$net) [expr {$y + 0.5 + $k*$pitch}] }
        }
        incr k
    }
    return [expr {$y + 0.5 + ($k - 1)*$pitch + 0.5}]
}

# capacitors: bottom plate on a metal5 tab, top plate through topmetal1 to a metal5 island,
# both taken to metal2 on the channel's side (side -1 below the plate, +1 above)
proc stack {x y} {
    foreach m {metal2 metal3 metal4 metal5} {
        rect $m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    foreach v {via4 via3 via2} {
        rect $v [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# the tab sits at a plate's left corner; in a mirrored group the left half has it at the right,
# so the two middle plates meet with their tabs
proc place_caps {ch list x yedge side {mirror 0} {gap 0.6} {island 0.3}} {
    global pins column
    set middle [expr {$x + ([group_width $list $gap] - $gap)/2.0}]
    set index 0
    foreach c $list {
        lassign $c name w top_net bottom_net bottom_ch
        if {$bottom_ch eq ""} { set bottom_ch $ch }
        if {$name eq "dummy"} { set name cdum_${ch}_[incr index] }
        set h [expr {$w/2.0 + 0.6}]
        set cx [expr {$x + $h}]
        set cy [expr {$yedge - $side*$h}]
        set flip [expr {$mirror && $cx < $middle ? -1 : 1}]
        box values [um [expr {$cx - $h}]]um [um [expr {$cy - $h}]]um [um [expr {$cx - $h}]]um [um [expr {$cy - $h}]]um
        generate $name cap $w $w 1
        set edge [expr {$cx - $flip*$h}]
        set tab [expr {$edge + $flip*0.5}]
        # a bottom plate wired into a sampler row comes straight down its own column
        if {$bottom_ch ne $ch} { set tab [dict get $column $bottom_net] }
        set reach [expr {max(1.0, abs($tab - $edge) + 0.5)}]
        rect metal5 $edge $yedge [expr {$edge + $flip*$reach}] [expr {$yedge + $side*1.4}]
        stack $tab [expr {$yedge + $side*0.9}]
        lappend pins [list $tab [expr {$yedge + $side*0.9}] $bottom_net $bottom_ch $name]
        set ix [expr {$cx + $flip*($h - 0.8 - 0.82)}]
        set iy [expr {$yedge + $side*($island + 0.82)}]
        rect metal5 [expr {$ix - 0.82}] [expr {$iy - 0.82}] [expr {$ix + 0.82}] [expr {$iy + 0.82}]
        rect metal6 [expr {$ix - 0.82}] $cy [expr {$ix + 0.82}] [expr {$iy + $side*0.82}]
        rect via5 [expr {$ix - 0.31}] [expr {$iy - $side*0.4 - 0.31}] [expr {$ix + 0.31}] [expr {$iy - $side*0.4 + 0.31}]
        stack $ix [expr {$iy + $side*0.45}]
        lappend pins [list $ix [expr {$iy + $side*0.45}] $top_net $ch $name]
        set x [expr {$cx + $h + $gap}]
    }
}

set rowkind(na) nmos
set rowkind(pb) pmos
set rowkind(pa) pmos
set rowkind(ns) nmos
set rowkind(ps) pmos
set rowkind(pd) pmos
set rowkind(nd) nmos
set tapnet(na) vss
set tapnet(ns) vss
set tapnet(pb) vdd
set tapnet(ps) vdd
set tapnet(pa) tail
set tapnet(pd) vdd
set tapnet(nd) vss

# a device row from y up: gate channel, devices, tap strip and well, source and drain channel;
# returns the top of the channel
proc band {r y} {
    global rowkind tapnet
    set y [expr {[channel ${r}_g $y] + 0.6}]
    lassign [place_row $r $y] xmin xmax top
    set tapy [expr {$top + 0.6}]
    tap_strip $rowkind($r) $tapnet($r) [expr {$xmin - 1.0}] [expr {$xmax + 1.0}] $tapy ${r}_sd
    if {$rowkind($r) eq "pmos"} {
        rect nwell [expr {$xmin - 1.4}] $y [expr {$xmax + 1.4}] [expr {$tapy + 0.7}]
        set tapy [expr {$tapy + 0.7}]
    }
    return [channel ${r}_sd [expr {$tapy + 0.6}]]
}

proc channel_height {name} {
    global pitch tracks
    return [expr {1.0 + ([llength $tracks($name)] - 1)*$pitch}]
}

proc row_height {r} {
    global row size
    set height 0
    foreach {zone devices} $row($r) {
        foreach d $devices {
            set h [lindex $size([lindex $d 0]) 1]
            if {$h > $height} { set height $h }
        }
    }
    return $height
}

# a sampler row: the same, with the tap strip moved off the short source and drain pins,
# below the gate channel onto the vdd track under it, or above the channel up to vss in cs;
# the bottom plates run inside the row at the height of their pins
proc sampler_band {r y} {
    global rowkind tapnet pins inrow tracky trackend
    if {$rowkind($r) eq "pmos"} {
        set tapy $y
        set y [expr {$tapy + 0.6}]
    }
    set y [expr {[channel ${r}_g $y] + 0.3}]
    lassign [place_row $r $y] xmin xmax top
    foreach net $inrow {
        set ty 0
        foreach p $pins {
            lassign $p px py pnet pch
            if {$pch eq "${r}_sd" && $pnet eq $net && $py > $ty} { set ty $py }
        }
        set tracky(${r}_sd,$net) $ty
        set trackend(${r}_sd,$net) 0.15
    }
    set end [channel ${r}_sd [expr {$top - 0.2}]]
    if {$rowkind($r) eq "pmos"} {
        tap_strip pmos $tapnet($r) [expr {$xmin - 1.0}] [expr {$xmax + 1.0}] $tapy ps_sd 1
        rect nwell [expr {$xmin - 1.4}] [expr {$tapy - 0.4}] [expr {$xmax + 1.4}] [expr {$top + 0.4}]
        return $end
    }
    # one via in the middle, clear of the bottom plates coming down at both ends
    tap_strip nmos $tapnet($r) [expr {$xmin - 1.0}] [expr {$xmax + 1.0}] [expr {$end + 0.1}] cs 0 \
        [list [expr {($xmin + $xmax)/2.0}]]
    return [expr {$end + 0.4}]
}

# height from a sampler band's start to its last track, as sampler_band builds it
proc sampler_extent {r} {
    global rowkind
    set h [expr {[channel_height ${r}_g] + 0.3 + [row_height $r] - 0.2 + [channel_height ${r}_sd] - 0.5}]
    if {$rowkind($r) eq "pmos"} { set h [expr {$h + 0.6}] }
    return $h
}

# integrating and miller capacitors at the bottom, their pins up into channel cb
set maxw 0
foreach c [lindex $caps(cb) 1] { if {[lindex $c 1] > $maxw} { set maxw [lindex $c 1] } }
set yedge [expr {1.0 + $maxw + 1.2}]
place_caps cb [lindex $caps(cb) 1] $x0 $yedge 1
set y [expr {[channel cb [expr {$yedge + 2.4}]] + 0.6}]

foreach r $rows {
    set y [expr {[band $r $y] + 0.6}]
}

set ytop [channel cs $y]

# the sampler rows fill the height between the tracks of ps_sd and cs that cross zone D,
# and end one pitch below bdp in cs, so that the bottom plates come down as short as they can
set ceiling [expr {$tracky(cs,bdp) - $pitch}]
set ys [expr {$ceiling - [sampler_extent pd] - 0.5 - [sampler_extent nd]}]
foreach net {vdd vcm rstb ck ckb} {
    if {$ys - 0.4 < $tracky(ps_sd,$net) + 0.15} { error "the sampler rows do not fit above $net in ps_sd" }
}
foreach r $samplerrows {
    set ys [sampler_band $r $ys]
}
if {abs($tracky(nd_sd,vcm) - $ceiling) > 0.001} { error "the sampler rows missed their ceiling" }

# sampling, dac and common-mode capacitors on top, their pins down into channel cs
foreach {zone list} $caps(cs) {
    place_caps cs $list $zonex($zone) [expr {$ytop + 2.4}] -1 [expr {[lsearch $mirrored $zone] >= 0}] \
        $capgap($zone) $islandgap($zone)
}

# pins reach their tracks on metal2
set stubs {}
foreach p $pins {
    lassign $p x py net ch owner
    if {![info exists tracky($ch,$net)]} { error "net $net has no track in channel $ch" }
    set ty $tracky($ch,$net)
    set y1 [expr {min($py, $ty - 0.15)}]
    set y2 [expr {max($py, $ty + 0.15)}]
    if {$y2 - $y1 < 0.72} {
        # a pin right at its own track still needs the minimum metal2 area, taken downwards
        # along its own diffusion, away from the stubs that leave its neighbours upwards
        set y1 [expr {$y2 - 0.72}]
    }
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    via_at via2 $x $ty
    lappend reach($ch,$net) $x
    lappend pinned($ch,$net) $x
    lappend stubs [list $net $owner $x $y1 $y2]
}

# metal4 columns join a net's tracks in different channels; two columns may stand closer than
# half a micron only where they do not overlap in height
foreach {net x} $column {
    set ys [lsort -real [lmap key [array names tracky *,$net] {set tracky($key)}]]
    set span($net) [list [lindex $ys 0] [lindex $ys end]]
}
foreach {net x} $column {
    lassign $span($net) y1 y2
    foreach {other xo} $column {
        lassign $span($other) oy1 oy2
        if {$other ne $net && abs($x - $xo) < 0.5 && $y1 < $oy2 + 0.6 && $oy1 < $y2 + 0.6} {
            error "columns $net and $other are too close"
        }
    }
    set ys {}
    foreach key [array names tracky *,$net] {
        lappend ys $tracky($key)
        lappend reach($key) $x
        via_at via3 $x $tracky($key)
    }
    set ys [lsort -real $ys]
    if {[llength $ys] < 2} { error "column $net joins fewer than two tracks" }
    rect metal4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
    set hascolumn($net) 1
}

# tracks run from the leftmost to the rightmost pin or column
set drawn {}
foreach key [array names tracky] {
    lassign [split $key ,] ch net
    if {![info exists pinned($key)]} { error "track $net in $ch has no pin" }
    if {![info exists hascolumn($net)] && [llength [array names tracky *,$net]] > 1} { error "net $net has no column" }
    set xs [lsort -real $reach($key)]
    set ty $tracky($key)
    set end [expr {[info exists trackend($key)] ? $trackend($key) : 0.25}]
    set x1 [expr {[lindex $xs 0] - $end}]
    set x2 [expr {[lindex $xs end] + $end}]
    rect metal3 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
    lappend drawn [list $net $ch $ty $x1 $x2]
}

# channels overlap where the sampler rows stand, so no two nets may meet on metal3 or metal2
foreach a $drawn {
    lassign $a net ch y x1 x2
    foreach b $drawn {
        lassign $b other och oy ox1 ox2
        if {$other ne $net && abs($y - $oy) < $pitch - 0.01 && $x1 < $ox2 + 0.205 && $ox1 < $x2 + 0.205} {
            error "track $net in $ch meets track $other in $och"
        }
    }
}
foreach a $stubs {
    lassign $a net owner x y1 y2
    foreach b $stubs {
        lassign $b other - ox oy1 oy2
        if {$other ne $net && abs($x - $ox) < 0.41 && $y1 < $oy2 && $oy1 < $y2} {
            error "pin of $net at $x meets pin of $other"
        }
    }
    foreach k $keepout {
        lassign $k name bx1 by1 bx2 by2
        if {$name ne $owner && $x + 0.1 > $bx1 && $x - 0.1 < $bx2 && $y1 < $by2 && $by1 < $y2} {
            error "pin of $net at $x crosses $name"
        }
    }
}

# net names on one track of each net, ports as well
set labelled {}
foreach key [lsort [array names tracky]] {
    lassign [split $key ,] ch net
    if {[lsearch $labelled $net] >= 0} { continue }
    lappend labelled $net
    label_box $net [lindex [lsort -real $reach($key)] 0] $tracky($key) metal3
    if {[lsearch $ports $net] >= 0} { port make [expr {[lsearch $ports $net] + 1}] }
}

# ports that no device uses get a stub of their own
set xs $x0
foreach net $ports {
    if {[lsearch $labelled $net] >= 0} { continue }
    rect metal3 $xs 0.0 [expr {$xs + 0.3}] 0.6
    label_box $net [expr {$xs + 0.15}] 0.3 metal3
    port make [expr {[lsearch $ports $net] + 1}]
    set xs [expr {$xs + 0.7}]
}

select top cell
puts "int1 bounding box [box values]"
drc catchup
drc check
puts "magic drc count [drc list count total]"
save int1
writeall force
gds write int1.gds
quit -noprompt
