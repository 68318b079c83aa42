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
        {xsi1n nmos 1 0.13 1 {bsp hr} ck}
        {xsz5n nmos 0.5 0.13 1 {bsp vcm} rst}
        {xsjn nmos 1 0.13 1 {bsp bsn} p2}
        {xsz6n nmos 0.5 0.13 1 {bsn vcm} rst}
        {xsi2n nmos 1 0.13 1 {bsn hs} ck}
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
        {xsi1p pmos 2 0.13 1 {bsp hr} ckb}
        {xsz5p pmos 1 0.13 1 {bsp vcm} rstb}
        {xsjp pmos 2 0.13 1 {bsp bsn} p2b}
        {xsz6p pmos 1 0.13 1 {bsn vcm} rstb}
        {xsi2p pmos 2 0.13 1 {bsn hs} ckb}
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

# capacitors: name width top_net bottom_net; dummies are tied to vss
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
        {xcs1 5.11 tp bsp}
        {xcd1 5.11 tp bdp}
        {xcd2 5.11 tn bdn}
        {xcs2 5.11 tn bsn}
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

# tracks of each channel from the bottom up: sensitive nets next to the devices and apart from each other
set tracks(ns_g) {rst qb q pdb pd_n p2rb p2r p2e p2b p2 p1e p1b p1 gnp gnn ck}
set tracks(ns_sd) {vgp cm1 cmc2 vgn r1a r3a r4a r1b bsp r3b d1 r2a r4b bdp r2b outp bdn bsn d2 vbpl hr vss tp hs vcm outn vcmi vrefn tn - ck ckb gnn gnp gpn gpnm gpp gppm p2r p2rb pdb rstb}
set tracks(na_g) {rst vcasc z2 - - d1 - - d2 vbn z1 cm1}
set tracks(na_sd) {d1 vbpl vss d2 s1 - outp vcasc - - outn - - s2}
set tracks(ps_g) {rstb rst qb q pd_n p2rb p2r p2b p1b gpp gpn ckb ck}
set tracks(ps_sd) {cm1 cmc2 bsp r1a r3a r4a r1b r3b bsn r2b r4b d1 r2a hs bdp d2 hr bdn outp vdd vcm outn vrefp - vbpl - ck ckb gckm gnn gnnm gnp gnpm gp2rm gpn gpp p2r p2rb pdb rstb}
set tracks(pb_g) {rstb vbpl - vbp cmc2}
set tracks(pb_sd) {d1 vbpl vcasc vdd - d2 tail - outp - - outn}
set tracks(pa_g) {tail - - vgn - - vgp}
set tracks(pa_sd) {d1 - - d2 - - tail}
set tracks(cs) {bdn - - bdp - - bsn vss outn bsp d2 outp tn r2b d1 r4b r1b r3b r4a r2a r3a r1a tp cmc2 cm1}
set tracks(cb) {vgp vgn vss - z1 z2 - outp - - outn}

# metal4 column of every net with tracks in more than one channel: net x
set column {
    bdn 114
    bdp 110.5
    bsn 99
    bsp 96
    ck 87
    ckb 90
    cm1 60
    cmc2 17.5
    d1 45
    d2 51
    gnn 132.5
    gnp 126.5
    gpn 135.5
    gpp 123.5
    hr 93
    hs 102
    outn 42
    outp 48
    p1b 72
    p2b 69
    p2r 120.5
    p2rb 129.5
    pd_n 27
    pdb 30
    q 117.5
    qb 138.5
    r1a 57
    r1b 63
    r2a 78
    r2b 75
    r3a 3.5
    r3b 6.5
    r4a 13.5
    r4b 10.5
    rst 84
    rstb 54
    tail 29.5
    tn 81
    tp 66
    vbpl 24
    vcasc 39
    vcm 76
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

proc generate {name kind w l nf} {
    if {$kind eq "rppd"} {
        magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    } elseif {$kind eq "cap"} {
        magic::gencell sg13g2::cap_cmim $name w $w l $l
    } else {
        # vias over a fifth of a wide finger only, so that its metal2 couples less to the next finger
        set cover [expr {$w >= 2 ? 20 : 100}]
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

# sizes first, in a scratch cell, so that the zones can line up across the rows
load sizing -silent
set k 0
foreach r {na pb pa ns ps} {
    foreach {zone devices} $row($r) {
        foreach d $devices {
            lassign $d name kind w l nf
            box values 0 [expr {-30*$k}]um 0 [expr {-30*$k}]um
            lassign [lindex [generate $name $kind $w $l $nf] 1] bx1 by1 bx2 by2
            set size($name) [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
            incr k
        }
    }
}
load int1 -silent

proc capsize {w} { return [expr {$w + 1.2}] }

foreach zone $zones { set zonewidth($zone) 0 }
foreach r {na pb pa ns ps} {
    foreach {zone devices} $row($r) {
        set width 0
        foreach d $devices {
            set width [expr {$width + [lindex $size([lindex $d 0]) 0] + $gap + ([lindex $d 1] eq "rppd" ? 0.8 : 0)}]
        }
        if {$width > $zonewidth($zone)} { set zonewidth($zone) $width }
    }
}
foreach {zone list} $caps(cs) {
    set width 0
    foreach c $list { set width [expr {$width + [capsize [lindex $c 1]] + 0.6}] }
    if {$width > $zonewidth($zone)} { set zonewidth($zone) $width }
}
set x $x0
foreach zone $zones {
    set zonex($zone) $x
    set x [expr {$x + $zonewidth($zone) + 1.0}]
}
set xright $x

# pins are {x y net channel}; a pin reaches its track on metal2
set pins {}

# the generator's own gate via sits too close to the drain vias of narrow devices,
# so the gate is taken down on metal1 and changes layer below the device
proc gate_drop {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.65}] [expr {$x + 0.15}] $y
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y - 0.4}]
}

proc place_row {r y0} {
    global row zonex gap pins
    set top $y0
    set xmin 1e9
    set xmax 0
    foreach {zone devices} $row($r) {
        set x $zonex($zone)
        foreach d $devices {
            lassign $d name kind w l nf cols gates
            box values [um $x]um [um $y0]um [um $x]um [um $y0]um
            lassign [generate $name $kind $w $l $nf] child bb
            lassign $bb bx1 by1 bx2 by2
            if {$kind eq "rppd"} {
                lassign [child_labels $child {R1 R2}] cx cy r1 r2
                set ox [expr {$bx1 - $cx}]
                set oy [expr {$by1 - $cy}]
                lappend pins [list [expr {$ox + [lindex $r1 0]}] [expr {$oy + [lindex $r1 1]}] [lindex $cols 0] ${r}_sd]
                lappend pins [list [expr {$ox + [lindex $r2 0]}] [expr {$oy + [lindex $r2 1]}] [lindex $cols 1] ${r}_g]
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
                    lappend pins [list [expr {$ox + [lindex $dpos 0] + $k*$step}] [expr {$oy + [lindex $dpos 1]}] $net ${r}_sd]
                    incr k
                }
                for {set k 0} {$k < $nf} {incr k} {
                    set net [lindex $gates [expr {[llength $gates] == 1 ? 0 : $k}]]
                    set gx [expr {$ox + [lindex $gpos 0] + $k*$step}]
                    set gy [expr {$oy + [lindex $gpos 1]}]
                    gate_drop $gx $gy
                    lappend pins [list $gx [expr {$gy - 0.35}] $net ${r}_g]
                }
            }
            if {$by2 > $top} { set top $by2 }
            if {$bx1 < $xmin} { set xmin $bx1 }
            if {$bx2 > $xmax} { set xmax $bx2 }
            set x [expr {$bx2 + $gap + ($kind eq "rppd" ? 0.8 : 0)}]
        }
    }
    return [list $xmin $xmax $top]
}

# substrate or well tap: a strip of diffusion contacts above the row, joined by metal1
proc tap_strip {r kind net x1 x2 y} {
    global pins
    if {$kind eq "nmos"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y + 0.02}] [expr {$x2 - 0.02}] [expr {$y + 0.28}]
    foreach xp [list [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]] {
        rect via1 [expr {$xp - 0.1}] [expr {$y + 0.05}] [expr {$xp + 0.1}] [expr {$y + 0.25}]
        lappend pins [list $xp $y $net ${r}_sd]
    }
}

# a channel's tracks, bottom up, in the order listed; "-" leaves a track empty
proc channel {name y} {
    global tracks pitch tracky channelof
    set k 0
    foreach net $tracks($name) {
        if {$net ne "-"} { set tracky($name,$net) [expr {$y + 0.5 + $k*$pitch}] }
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

proc place_caps {ch list x yedge side} {
    global pins
    set index 0
    foreach c $list {
        lassign $c name w top_net bottom_net
        if {$name eq "dummy"} { set name cdum_${ch}_[incr index] }
        set h [expr {$w/2.0 + 0.6}]
        set cx [expr {$x + $h}]
        set cy [expr {$yedge - $side*$h}]
        box values [um [expr {$cx - $h}]]um [um [expr {$cy - $h}]]um [um [expr {$cx - $h}]]um [um [expr {$cy - $h}]]um
        generate $name cap $w $w 1
        set tab [expr {$cx - $h + 0.5}]
        rect metal5 [expr {$cx - $h}] $yedge [expr {$cx - $h + 1.0}] [expr {$yedge + $side*1.4}]
        stack $tab [expr {$yedge + $side*0.9}]
        lappend pins [list $tab [expr {$yedge + $side*0.9}] $bottom_net $ch]
        set ix [expr {$cx + $h - 0.8 - 0.82}]
        set iy [expr {$yedge + $side*(0.3 + 0.82)}]
        rect metal5 [expr {$ix - 0.82}] [expr {$iy - 0.82}] [expr {$ix + 0.82}] [expr {$iy + 0.82}]
        rect metal6 [expr {$ix - 0.82}] $cy [expr {$ix + 0.82}] [expr {$iy + $side*0.82}]
        rect via5 [expr {$ix - 0.31}] [expr {$iy - $side*0.4 - 0.31}] [expr {$ix + 0.31}] [expr {$iy - $side*0.4 + 0.31}]
        stack $ix [expr {$iy + $side*0.45}]
        lappend pins [list $ix [expr {$iy + $side*0.45}] $top_net $ch]
        set x [expr {$cx + $h + 0.6}]
    }
}

set tapnet(na) vss
set tapnet(ns) vss
set tapnet(pb) vdd
set tapnet(ps) vdd
set tapnet(pa) tail

# integrating and miller capacitors at the bottom, their pins up into channel cb
set maxw 0
foreach c [lindex $caps(cb) 1] { if {[lindex $c 1] > $maxw} { set maxw [lindex $c 1] } }
set yedge [expr {1.0 + $maxw + 1.2}]
place_caps cb [lindex $caps(cb) 1] $x0 $yedge 1
set y [expr {[channel cb [expr {$yedge + 2.4}]] + 0.6}]

foreach r {na pb pa ns ps} {
    set kind [expr {[string index $r 0] eq "n" ? "nmos" : "pmos"}]
    set y [expr {[channel ${r}_g $y] + 0.6}]
    lassign [place_row $r $y] xmin xmax top
    set tapy [expr {$top + 0.6}]
    tap_strip $r $kind $tapnet($r) [expr {$xmin - 1.0}] [expr {$xmax + 1.0}] $tapy
    if {$kind eq "pmos"} {
        rect nwell [expr {$xmin - 1.4}] $y [expr {$xmax + 1.4}] [expr {$tapy + 0.7}]
        set tapy [expr {$tapy + 0.7}]
    }
    set y [expr {[channel ${r}_sd [expr {$tapy + 0.6}]] + 0.6}]
}

# sampling, dac and common-mode capacitors on top, their pins down into channel cs
set ytop [channel cs $y]
foreach {zone list} $caps(cs) {
    place_caps cs $list $zonex($zone) [expr {$ytop + 2.4}] -1
}

# pins reach their tracks on metal2
foreach p $pins {
    lassign $p x py net ch
    if {![info exists tracky($ch,$net)]} { error "net $net has no track in channel $ch" }
    set ty $tracky($ch,$net)
    if {$ty > $py} {
        rect metal2 [expr {$x - 0.1}] $py [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $py
    }
    via_at via2 $x $ty
    lappend reach($ch,$net) $x
}

# metal4 columns join a net's tracks in different channels
foreach {net x} $column {
    foreach {other xo} $column {
        if {$other ne $net && abs($x - $xo) < 0.5} { error "columns $net and $other are too close" }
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
foreach key [array names tracky] {
    lassign [split $key ,] ch net
    if {![info exists reach($key)]} { error "track $net in $ch has no pin" }
    if {![info exists hascolumn($net)] && [llength [array names tracky *,$net]] > 1} { error "net $net has no column" }
    set xs [lsort -real $reach($key)]
    set ty $tracky($key)
    rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$ty + 0.15}]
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
