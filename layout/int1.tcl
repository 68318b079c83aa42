# int1 drawn from the kit's device generators, placed in rows with each net on a listed track
set outdir [expr {[info exists env(INT1_LAYOUT_DIR)] ? $env(INT1_LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
cd $outdir
foreach old [glob -nocomplain *.mag int1.gds] { file delete $old }
snap internal
load int1 -silent
box values 0 0 0 0

set ports {vdd vss hr hs vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp outp outn}

# pitch of the metal3 tracks and of the metal2 margin columns
set pitch 0.56
set gap 0.4

# rows, bottom to top: name pmos|nmos width_per_finger length fingers {column nets} gate_nets
set row(ns) {
    {xs1an nmos 0.5 0.13 1 {r1a d1} p1}
    {xs1bn nmos 0.5 0.13 1 {r1b cm1} p1}
    {xs1cn nmos 0.5 0.13 1 {r1a r1b} p2}
    {xs2an nmos 0.5 0.13 1 {r2a d2} p1}
    {xs2bn nmos 0.5 0.13 1 {r2b cm1} p1}
    {xs2cn nmos 0.5 0.13 1 {r2a r2b} p2}
    {xs3an nmos 0.5 0.13 1 {r3a outp} p1}
    {xs3bn nmos 0.5 0.13 1 {r3b cmc2} p1}
    {xs3cn nmos 0.5 0.13 1 {r3a vcm} p2}
    {xs3dn nmos 0.5 0.13 1 {r3b vbpl} p2}
    {xs4an nmos 0.5 0.13 1 {r4a outn} p1}
    {xs4bn nmos 0.5 0.13 1 {r4b cmc2} p1}
    {xs4cn nmos 0.5 0.13 1 {r4a vcm} p2}
    {xs4dn nmos 0.5 0.13 1 {r4b vbpl} p2}
    {xst1 nmos 2 0.13 1 {tp vcmi} p1e}
    {xst2 nmos 2 0.13 1 {tn vcmi} p1e}
    {xsv1 nmos 2 0.13 1 {tp vgp} p2e}
    {xsv2 nmos 2 0.13 1 {tn vgn} p2e}
    {xgckna nmos 0.5 0.13 1 {ck vss} p1b}
    {xgcknb nmos 0.5 0.13 1 {ck vss} rst}
    {xgckbn nmos 0.5 0.13 1 {ckb vss} ck}
    {xsi1n nmos 1 0.13 1 {bsp hr} ck}
    {xsi2n nmos 1 0.13 1 {bsn hs} ck}
    {xsjn nmos 1 0.13 1 {bsp bsn} p2}
    {xsm1n nmos 2 0.13 1 {bdp vcm} p1}
    {xsm2n nmos 2 0.13 1 {bdn vcm} p1}
    {xsr2 nmos 1 0.13 1 {bdp vrefn} gnp}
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
    {xsz1 nmos 1 0.13 1 {vgp vcmi} rst}
    {xsz2 nmos 1 0.13 1 {vgn vcmi} rst}
    {xsz3n nmos 4 0.13 1 {d1 d2} rst}
    {xsz4n nmos 6 0.13 1 {outp outn} rst}
    {xsz5n nmos 0.5 0.13 1 {bsp vcm} rst}
    {xsz6n nmos 0.5 0.13 1 {bsn vcm} rst}
    {xgpdn nmos 0.5 0.13 1 {pdb vss} pd_n}
    {xsp3 nmos 0.5 0.13 1 {d1 vss} pdb}
    {xsp4 nmos 0.5 0.13 1 {d2 vss} pdb}
    {xsp5 nmos 0.5 0.13 1 {cm1 vss} pdb}
}
set row(na) {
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
}
set row(ps) {
    {xs1ap pmos 1 0.13 1 {r1a d1} p1b}
    {xs1bp pmos 1 0.13 1 {r1b cm1} p1b}
    {xs1cp pmos 1 0.13 1 {r1a r1b} p2b}
    {xs2ap pmos 1 0.13 1 {r2a d2} p1b}
    {xs2bp pmos 1 0.13 1 {r2b cm1} p1b}
    {xs2cp pmos 1 0.13 1 {r2a r2b} p2b}
    {xs3ap pmos 1 0.13 1 {r3a outp} p1b}
    {xs3bp pmos 1 0.13 1 {r3b cmc2} p1b}
    {xs3cp pmos 1 0.13 1 {r3a vcm} p2b}
    {xs3dp pmos 1 0.13 1 {r3b vbpl} p2b}
    {xs4ap pmos 1 0.13 1 {r4a outn} p1b}
    {xs4bp pmos 1 0.13 1 {r4b cmc2} p1b}
    {xs4cp pmos 1 0.13 1 {r4a vcm} p2b}
    {xs4dp pmos 1 0.13 1 {r4b vbpl} p2b}
    {xgckpa pmos 2 0.13 1 {gckm vdd} p1b}
    {xgckpb pmos 2 0.13 1 {ck gckm} rst}
    {xgckbp pmos 1 0.13 1 {ckb vdd} ck}
    {xsi1p pmos 2 0.13 1 {bsp hr} ckb}
    {xsi2p pmos 2 0.13 1 {bsn hs} ckb}
    {xsjp pmos 2 0.13 1 {bsp bsn} p2b}
    {xsm1p pmos 4 0.13 1 {bdp vcm} p1b}
    {xsm2p pmos 4 0.13 1 {bdn vcm} p1b}
    {xsr1 pmos 2 0.13 1 {bdp vrefp} gpp}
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
    {xgrstp pmos 1 0.13 1 {rstb vdd} rst}
    {xsz5p pmos 1 0.13 1 {bsp vcm} rstb}
    {xsz6p pmos 1 0.13 1 {bsn vcm} rstb}
    {xgpdp pmos 1 0.13 1 {pdb vdd} pd_n}
    {xsp1 pmos 0.5 0.13 1 {vbpl vdd} pd_n}
    {xsp2 pmos 0.5 0.13 1 {cmc2 vdd} pd_n}
}
set row(pb) {
    {xmbd pmos 6 0.5 1 {vbpl vdd} vbpl}
    {xmcs pmos 1 1 1 {vcasc vdd} vbp}
    {xmt pmos 6 0.5 3 {tail vdd tail vdd} vbpl}
    {xm7 pmos 6 0.5 3 {outn vdd outn vdd} cmc2}
    {xm8 pmos 6 0.5 3 {outp vdd outp vdd} cmc2}
    {xsz3p pmos 4 0.13 2 {d2 d1 d2} rstb}
    {xsz4p pmos 6 0.13 2 {outn outp outn} rstb}
}
set row(pa) {
    {xdl pmos 3.5 0.8 1 {tail tail} tail}
    {xm12 pmos 3.5 0.8 8 {d1 tail d2 tail d1 tail d2 tail d1} {vgp vgn vgn vgp vgp vgn vgn vgp}}
    {xdr pmos 3.5 0.8 1 {tail tail} tail}
}
set caps(small) {
    {xcm2c1 3.6 outp cmc2}
    {xcm2r1 3.6 r3a r3b}
    {xcm1c1 2.5 d1 cm1}
    {xcm1r1 2.5 r1a r1b}
    {dummy 5.11 vss vss}
    {xcs1 5.11 tp bsp}
    {xcd1 5.11 tp bdp}
    {xcd2 5.11 tn bdn}
    {xcs2 5.11 tn bsn}
    {dummy 5.11 vss vss}
    {xcm1r2 2.5 r2a r2b}
    {xcm1c2 2.5 d2 cm1}
    {xcm2r2 3.6 r4a r4b}
    {xcm2c2 3.6 outn cmc2}
}
set caps(big) {
    {dummy 13.29 vss vss}
    {xci1 13.29 vgp outp}
    {xcc1 10.75 z1 outn}
    {xcc2 10.75 z2 outp}
    {xci2 13.29 vgn outn}
    {dummy 13.29 vss vss}
}
set tracks(ns_g) {ck gnn gnp p1 p1b p1e p2 p2b p2e p2r p2rb pd_n pdb q qb rst}
set tracks(ns_sd) {bdn bdp bsn bsp ck ckb cm1 cmc2 d1 d2 gnn gnp gpn gpnm gpp gppm hr hs outn outp p2r p2rb pdb r1a r1b r2a r2b r3a r3b r4a r4b rstb tn tp vbpl vcm vcmi vgn vgp vrefn vss}
set tracks(na_g) {cm1 d1 d2 vbn vcasc z1 z2}
set tracks(na_sd) {d1 d2 outn outp s1 s2 vbpl vcasc vss}
set tracks(ps_g) {ck ckb gpn gpp p1b p2b p2r p2rb pd_n q qb rst rstb}
set tracks(ps_sd) {bdn bdp bsn bsp ck ckb cm1 cmc2 d1 d2 gckm gnn gnnm gnp gnpm gp2rm gpn gpp hr hs outn outp p2r p2rb pdb r1a r1b r2a r2b r3a r3b r4a r4b rstb vbpl vcm vdd vrefp}
set tracks(pb_g) {cmc2 rstb vbp vbpl}
set tracks(pb_sd) {d1 d2 outn outp tail vbpl vcasc vdd}
set tracks(pa_g) {tail vgn vgp}
set tracks(pa_sd) {d1 d2 tail}
set tracks(cs) {bdn bdp bsn bsp cm1 cmc2 d1 d2 outn outp r1a r1b r2a r2b r3a r3b r4a r4b tn tp vss}
set tracks(cb) {outn outp vgn vgp vss z1 z2}
set margin {bdn bdp bsn bsp ck ckb cm1 cmc2 d1 d2 gnn gnp gpn gpp hr hs outn outp p1b p2b p2r p2rb pd_n pdb q qb r1a r1b r2a r2b r3a r3b r4a r4b rst rstb tail tn tp vbpl vcasc vcm vdd vgn vgp vss z1 z2}

proc um {v} { return [expr {round($v*200.0)/200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc via2at {x y} {
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# margin: one metal2 column for every net that reaches more than one channel
set xcol 1.0
foreach net $margin {
    set column($net) $xcol
    set xcol [expr {$xcol + $pitch}]
}
set xdev0 [expr {$xcol + 1.5}]

# pins are {x y net channel direction}
set pins {}

proc label_box {name x y layer} {
    box values [um [expr {$x-0.05}]]um [um [expr {$y-0.05}]]um [um [expr {$x+0.05}]]um [um [expr {$y+0.05}]]um
    label $name c $layer
}

proc device {name kind w l nf} {
    if {$kind eq "rppd"} {
        magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    } else {
        magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 viagate 0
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

# the generator's own gate via sits too close to the drain vias of narrow devices,
# so the gate is taken down on metal1 and changes layer below the device
proc gate_drop {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.65}] [expr {$x + 0.15}] $y
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y - 0.4}]
}

proc place_row {rowname kind devices y0} {
    global xdev0 gap pins
    set x $xdev0
    set top $y0
    foreach d $devices {
        lassign $d name dkind w l nf cols gates
        box values [um $x]um [um $y0]um [um $x]um [um $y0]um
        lassign [device $name $dkind $w $l $nf] child bb
        lassign $bb bx1 by1 bx2 by2
        if {$dkind eq "rppd"} {
            lassign [child_labels $child {R1 R2}] cx cy r1 r2
            set ox [expr {$bx1 - $cx}]
            set oy [expr {$by1 - $cy}]
            lappend pins [list [expr {$ox + [lindex $r1 0]}] [expr {$oy + [lindex $r1 1]}] [lindex $cols 0] ${rowname}_sd up]
            lappend pins [list [expr {$ox + [lindex $r2 0]}] [expr {$oy + [lindex $r2 1]}] [lindex $cols 1] ${rowname}_g down]
        } else {
            if {$nf == 1} {
                lassign [child_labels $child {D S G}] cx cy dpos spos gpos
                set step [expr {[lindex $spos 0] - [lindex $dpos 0]}]
            } else {
                lassign [child_labels $child {D0 S1 G0}] cx cy dpos spos gpos
                set step [expr {[lindex $spos 0] - [lindex $dpos 0]}]
            }
            set ox [expr {$bx1 - $cx}]
            set oy [expr {$by1 - $cy}]
            set k 0
            foreach net $cols {
                lappend pins [list [expr {$ox + [lindex $dpos 0] + $k*$step}] [expr {$oy + [lindex $dpos 1]}] $net ${rowname}_sd up]
                incr k
            }
            for {set k 0} {$k < $nf} {incr k} {
                set net [lindex $gates [expr {[llength $gates] == 1 ? 0 : $k}]]
                set gx [expr {$ox + [lindex $gpos 0] + $k*$step}]
                set gy [expr {$oy + [lindex $gpos 1]}]
                gate_drop $gx $gy
                lappend pins [list $gx [expr {$gy - 0.35}] $net ${rowname}_g down]
            }
        }
        if {$by2 > $top} { set top $by2 }
        set x [expr {$bx2 + $gap + ($dkind eq "rppd" ? 0.8 : 0)}]
    }
    return [list $x $top]
}

# substrate or well tap: a strip of diffusion contacts above the row, joined by metal1
proc tap_strip {rowname kind net x1 x2 y} {
    global pins
    if {$kind eq "nmos"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y [expr {$x2}] [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y + 0.02}] [expr {$x2 - 0.02}] [expr {$y + 0.28}]
    set xp [expr {$x1 + 0.4}]
    rect via1 [expr {$xp - 0.1}] [expr {$y + 0.05}] [expr {$xp + 0.1}] [expr {$y + 0.25}]
    lappend pins [list $xp $y $net ${rowname}_sd up]
}

# a channel's tracks, bottom up, in the order listed
proc channel {name y} {
    global tracks pitch tracky
    set k 0
    foreach net $tracks($name) {
        set tracky($name,$net) [expr {$y + 0.5 + $k*$pitch}]
        incr k
    }
    return [expr {$y + 0.5 + ($k - 1)*$pitch + 0.5}]
}

set tapnet(ns) vss
set tapnet(na) vss
set tapnet(ps) vdd
set tapnet(pb) vdd
set tapnet(pa) tail
set rowkind(ns) nmos
set rowkind(na) nmos
set rowkind(ps) pmos
set rowkind(pb) pmos
set rowkind(pa) pmos

set y 1.0
set xright $xdev0
foreach r {ns na ps pb pa} {
    set y [expr {[channel ${r}_g $y] + 0.6}]
    lassign [place_row $r $rowkind($r) $row($r) $y] xend top
    if {$xend > $xright} { set xright $xend }
    set tapy [expr {$top + 0.6}]
    tap_strip $r $rowkind($r) $tapnet($r) [expr {$xdev0 - 1.0}] [expr {$xend - $gap}] $tapy
    if {$rowkind($r) eq "pmos"} {
        rect nwell [expr {$xdev0 - 1.4}] $y [expr {$xend - $gap + 0.4}] [expr {$tapy + 0.7}]
        set tapy [expr {$tapy + 0.7}]
    }
    set y [expr {[channel ${r}_sd [expr {$tapy + 0.6}]] + 0.6}]
}

# capacitors: bottom plate on a metal5 tab, top plate through topmetal1 to a metal5 island,
# both taken down to metal2 below the plate
proc stack {x y} {
    foreach m {metal2 metal3 metal4 metal5} {
        rect $m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    foreach v {via4 via3 via2} {
        rect $v [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc place_caps {chname caps y} {
    global xdev0 pins
    set x $xdev0
    set top $y
    set index 0
    foreach c $caps {
        lassign $c name w top_net bottom_net
        if {$name eq "dummy"} { set name cdum_${chname}_$index }
        incr index
        set h [expr {$w/2.0 + 0.6}]
        set cx [expr {$x + $h}]
        set cy [expr {$y + 2.2 + $h}]
        box values [um $cx]um [um $cy]um [um $cx]um [um $cy]um
        magic::gencell sg13g2::cap_cmim $name w $w l $w
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        select clear
        set dx [expr {$cx - ($bx1 + $bx2)/2.0}]
        set dy [expr {$cy - ($by1 + $by2)/2.0}]
        if {abs($dx) > 0.001 || abs($dy) > 0.001} {
            box values [um $bx1]um [um $by1]um [um $bx1]um [um $by1]um
            select cell $name
            move [um $dx]um [um $dy]um
            select clear
        }
        set ybot [expr {$cy - $h}]
        rect metal5 [expr {$cx - $h}] [expr {$ybot - 1.4}] [expr {$cx - $h + 1.0}] $ybot
        stack [expr {$cx - $h + 0.5}] [expr {$ybot - 0.9}]
        lappend pins [list [expr {$cx - $h + 0.5}] [expr {$ybot - 0.9}] $bottom_net $chname down]
        set ix [expr {$cx + $h - 0.8 - 0.82}]
        set iy [expr {$ybot - 0.3 - 0.82}]
        rect metal5 [expr {$ix - 0.82}] [expr {$iy - 0.82}] [expr {$ix + 0.82}] [expr {$iy + 0.82}]
        rect metal6 [expr {$ix - 0.82}] [expr {$iy - 0.82}] [expr {$ix + 0.82}] $cy
        rect via5 [expr {$ix - 0.31}] [expr {$iy + 0.09}] [expr {$ix + 0.31}] [expr {$iy + 0.71}]
        stack $ix [expr {$iy - 0.45}]
        lappend pins [list $ix [expr {$iy - 0.45}] $top_net $chname down]
        set x [expr {$cx + $h + 0.6}]
        if {$cy + $h > $top} { set top [expr {$cy + $h}] }
    }
    return [list $x $top]
}

set y [channel cs $y]
lassign [place_caps cs $caps(small) $y] xend top
if {$xend > $xright} { set xright $xend }
set y [channel cb [expr {$top + 0.6}]]
lassign [place_caps cb $caps(big) $y] xend top
if {$xend > $xright} { set xright $xend }

# wires: metal2 from each pin to its net's track, via2 onto the track
foreach p $pins {
    lassign $p x py net ch dir
    if {![info exists tracky($ch,$net)]} { error "net $net has no track in channel $ch" }
    set ty $tracky($ch,$net)
    if {$dir eq "up"} {
        rect metal2 [expr {$x - 0.1}] $py [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $py
    }
    via2at $x $ty
    lappend reach($ch,$net) $x
}

# tracks run from the margin column, or the leftmost pin, to the rightmost pin
foreach key [array names tracky] {
    lassign [split $key ,] ch net
    set ty $tracky($key)
    if {![info exists reach($key)]} { error "track $net in $ch has no pin" }
    set xs [lsort -real $reach($key)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {[info exists column($net)]} {
        set x1 $column($net)
        via2at $x1 $ty
        lappend span($net) $ty
    }
    rect metal3 [expr {$x1 - 0.25}] [expr {$ty - 0.15}] [expr {$x2 + 0.25}] [expr {$ty + 0.15}]
}

foreach net $margin {
    set ys [lsort -real $span($net)]
    rect metal2 [expr {$column($net) - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$column($net) + 0.1}] [expr {[lindex $ys end] + 0.15}]
}

# net names on the first track of each net, ports as well
set labelled {}
foreach key [lsort [array names tracky]] {
    lassign [split $key ,] ch net
    if {[lsearch $labelled $net] >= 0} { continue }
    lappend labelled $net
    set x [expr {[info exists column($net)] ? $column($net) : [lindex [lsort -real $reach($key)] 0]}]
    label_box $net $x $tracky($key) metal3
    if {[lsearch $ports $net] >= 0} { port make [expr {[lsearch $ports $net] + 1}] }
}

# ports that no device uses get a stub of their own
set xs 1.0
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
