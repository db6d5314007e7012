# bor_comparator layout: kit device generators, hand-placed, hand-wired.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bor_comparator.tcl
#
# Floorplan, bottom to top (um):
#   channel B   trunks of the cross-quad's lower row
#   NMOS row B  dummy M2b M1b dummy                  (cross-quad, lower row, 8u/8u units)
#   NMOS row A  dummy M1a M2a dummy | MT M6 MB | small NMOS
#   channel N   metal2 trunks for the NMOS side
#   channel P   metal2 trunks for the PMOS side
#   PMOS row    dummy M3a M4a M4b M3b dummy (8u/4u units) | M5 and small PMOS
# Long devices have their own tap ring, abutted units share it; short devices share a tap strip.
# Drops are metal3 verticals, trunks metal2, links between channels metal3 columns on the left.

load bor_comparator
box 0 0 0 0

# HELPERS
proc snap {v} {expr {round($v / 0.005) * 0.005}}
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}
proc v2 {x y} {
    rect metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect metal3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via2   [expr {$x-0.1}]  [expr {$y-0.1}]  [expr {$x+0.1}]  [expr {$y+0.1}]
}
proc m3v {x y1 y2} {
    v2 $x $y1
    v2 $x $y2
    rect metal3 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}]
}

# device: kit generator, active centre at (cx, cy)
# long devices in their own tap ring; short ones bare, gate contact on the channel side only
# (the kit's ring and both gate vias leave no DRC-clean exit at w = 0.3 um)
array set D {}
array set GEN {}
proc dev {name type w l cx cy {extra {}}} {
    global D GEN
    if {$l >= 1} {
        set opts {guard 1}
        set off 0
    } elseif {$type eq "nmos"} {
        set opts {guard 0 botc 0 viagate 0 viasrc 0}
        set off 0.095
    } else {
        set opts {guard 0 topc 0 viagate 0 viasrc 0}
        set off -0.095
    }
    lappend opts {*}$extra
    set key "$type $w $l $opts"
    if {![info exists GEN($key)]} {
        set GEN($key) [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 {*}$opts]
    }
    box 0 0 0 0
    getcell $GEN($key) child 0 0 parent [snap $cx] [snap [expr {$cy + $off}]]
    identify $name
    set D($name) [list $type $w $l $cx $cy]
}
# terminal places: stub centres of drain and source, gate bars
proc pin {name t} {
    global D
    lassign $D($name) type w l cx cy
    switch $t {
        D  {return [list [expr {$cx - $l/2.0 - 0.19}] $cy]}
        S  {return [list [expr {$cx + $l/2.0 + 0.19}] $cy]}
        GT {return [list $cx [expr {$cy + $w/2.0 + 0.22}]]}
        GB {return [list $cx [expr {$cy - $w/2.0 - 0.22}]]}
    }
}
# ring outer edges: left right bottom top
proc ring {name} {
    global D
    lassign $D($name) type w l cx cy
    set hx [expr {$l/2.0 + 0.85}]
    set hy [expr {$w/2.0 + 0.74}]
    return [list [expr {$cx-$hx}] [expr {$cx+$hx}] [expr {$cy-$hy}] [expr {$cy+$hy}]]
}
# metal1 ties to the device's own ring (bulk): source, drain, gate
proc tie {name t} {
    global D
    lassign $D($name) type w l cx cy
    lassign [ring $name] rl rr rb rt
    switch $t {
        S {rect metal1 [expr {$cx + $l/2.0 + 0.19}] [expr {$cy-0.1}] [expr {$rr-0.1}] [expr {$cy+0.1}]}
        D {rect metal1 [expr {$rl+0.1}] [expr {$cy-0.1}] [expr {$cx - $l/2.0 - 0.19}] [expr {$cy+0.1}]}
        G {rect metal1 [expr {$cx-0.1}] [expr {$cy + $w/2.0 + 0.22}] [expr {$cx+0.1}] [expr {$rt-0.1}]}
    }
}
proc dummy {name} {foreach t {D S G} {tie $name $t}}

# trunk heights: net -> y, per channel
array set TR {}
array set X {}
proc drop {name t ch net} {
    global TR X RT RB RBB
    lassign [pin $name [string map {DX D SX S GX GT} $t]] x y
    set yt $TR($ch,$net)
    if {$t eq "DX"} {
        lappend X($ch,$net) [expr {$x - 0.7}]
    } elseif {$t eq "SX"} {
        lappend X($ch,$net) [expr {$x + 0.7}]
    } else {
        lappend X($ch,$net) $x
    }
    switch $t {
        D - S {m3v $x $y $yt}
        GT {
            set ye [expr {$RT + 0.45}]
            rect metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] $ye
            m3v $x $ye $yt
        }
        GB {
            if {$ch eq "B"} {set ye [expr {$RBB - 0.45}]} else {set ye [expr {$RB - 0.45}]}
            rect metal2 [expr {$x-0.1}] $ye [expr {$x+0.1}] $y
            m3v $x $ye $yt
        }
        SX {
            # small device: source out sideways on metal2 (needs its source via); metal1 grown for M1.a
            set xe [expr {$x + 0.7}]
            rect metal1 [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.35}] [expr {$y+0.105}]
            rect metal2 $x [expr {$y-0.1}] $xe [expr {$y+0.1}]
            m3v $xe $y $yt
        }
        DX {
            # small device: drain out sideways on metal2; metal1 grown for M1.d
            set xe [expr {$x - 0.7}]
            rect metal1 [expr {$x-0.35}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
            rect metal2 $xe [expr {$y-0.1}] $x [expr {$y+0.1}]
            m3v $xe $y $yt
        }
        GX {
            # small device: gate up or down on metal1, via1 short of the rail
            if {$ch eq "N"} {
                set yg [pin $name GT]; set yv [expr {$RT - 0.6}]; set ye [expr {$RT + 0.45}]
            } else {
                set yg [pin $name GB]; set yv [expr {$RB + 0.6}]; set ye [expr {$RB - 0.45}]
            }
            set yg [lindex $yg 1]
            rect metal1 [expr {$x-0.1}] [expr {min($yg,$yv)}] [expr {$x+0.1}] [expr {max($yg,$yv)}]
            rect metal1 [expr {$x-0.15}] [expr {$yv-0.15}] [expr {$x+0.15}] [expr {$yv+0.15}]
            rect metal2 [expr {$x-0.15}] [expr {$yv-0.15}] [expr {$x+0.15}] [expr {$yv+0.15}]
            rect via1   [expr {$x-0.1}]  [expr {$yv-0.1}]  [expr {$x+0.1}]  [expr {$yv+0.1}]
            rect metal2 [expr {$x-0.1}] [expr {min($yv,$ye)}] [expr {$x+0.1}] [expr {max($yv,$ye)}]
            m3v $x $ye $yt
        }
    }
}
# small device: source to the tap strip at ys on metal1
proc stap {name ys} {
    lassign [pin $name S] x y
    rect metal1 [expr {$x-0.1}] [expr {min($y,$ys)}] [expr {$x+0.1}] [expr {max($y,$ys)}]
}
# tap strip with its two metal1 straps to the rail at yr
proc strip {tap x1 x2 ys yr} {
    rect ${tap} [expr {$x1-0.15}] [expr {$ys-0.15}] [expr {$x2+0.15}] [expr {$ys+0.15}]
    rect ${tap}cont [expr {$x1-0.08}] [expr {$ys-0.08}] [expr {$x2+0.08}] [expr {$ys+0.08}]
    rect metal1 [expr {$x1-0.15}] [expr {$ys-0.15}] [expr {$x2+0.15}] [expr {$ys+0.15}]
    foreach x [list $x1 $x2] {
        rect metal1 [expr {$x-0.15}] [expr {min($ys,$yr)}] [expr {$x+0.15}] [expr {max($ys,$yr)}]
    }
}

# PLACEMENT
# unit sizes: pair WP/LP, mirror WM/LM; abutted rings overlap 0.3 um
set WP 8
set LP 8
set WM 8
set LM 4
set PX [expr {$LP + 1.4}]
set PY [expr {$WP + 1.18}]
set HX [expr {$LP/2.0 + 0.85}]
set RT [expr {$WP/2.0 + 0.74}]
set RBB [expr {-$PY - $RT}]

# cross-quad: M1 and M2 as two units each, diagonal
dev DA0 nmos $WP $LP 0            0
dev M1a nmos $WP $LP $PX          0
dev M2a nmos $WP $LP [expr {2*$PX}] 0
dev DA3 nmos $WP $LP [expr {3*$PX}] 0
dev DB0 nmos $WP $LP 0            -$PY
dev M2b nmos $WP $LP $PX          -$PY
dev M1b nmos $WP $LP [expr {2*$PX}] -$PY
dev DB3 nmos $WP $LP [expr {3*$PX}] -$PY

# rest of row A: big devices with ring tops on RT, 1.2 um between rings
set x [expr {3*$PX + $HX}]
foreach {name w l} {MT 6 4  M6 5 4  MB 5 4} {
    set hx [expr {$l/2.0 + 0.85}]
    set cx [expr {$x + 1.2 + $hx}]
    dev $name nmos $w $l $cx [expr {$RT - $w/2.0 - 0.74}]
    set x [expr {$cx + $hx}]
}
# small NMOS on a 2.4 um pitch, gate contacts 1.5 um under RT, tap strip below
set x [expr {$x + 2.5}]
set xs0 [expr {$x - 2.0}]
# MCT last: its source goes to the tail, out to the right
foreach {name w} {MFT 1  MF6 1  MIE2 0.3  MCB 0.3  MCO 0.3  MA2 0.3  MA4 0.3  MC6 0.3  MCT 0.3} {
    if {$name eq "MCT"} {
        dev $name nmos $w 0.13 $x [expr {$RT - 1.5 - $w/2.0 - 0.22}] {viasrc 100}
    } else {
        dev $name nmos $w 0.13 $x [expr {$RT - 1.5 - $w/2.0 - 0.22}]
        stap $name [expr {$RT - 3.4}]
    }
    set x [expr {$x + 2.4}]
}
set x [expr {$x - 2.4 + 1.1}]
strip psubdiff $xs0 $x [expr {$RT - 3.4}] $RT
set xn $x

# trunks, channel N (bottom up) then P, and channel B below row B
set nets_n {tail VREF VTAP d1 d2 IB ft f6 EN enb o2 o3 OUT}
set nets_p {d1 d2 o2 EN enb o3 OUT}
set nets_b {tail VREF VTAP d1 d2}
set y [expr {$RT + 1.2}]
foreach n $nets_n {set TR(N,$n) $y; set y [expr {$y + 0.7}]}
foreach n $nets_p {set TR(P,$n) $y; set y [expr {$y + 0.7}]}
set RB [expr {$y - 0.7 + 1.2}]
set y [expr {$RBB - 1.2}]
foreach n $nets_b {set TR(B,$n) $y; set y [expr {$y - 0.7}]}

# PMOS row, ring bottoms on RB: mirror interdigitated with dummies
set PXM [expr {$LM + 1.4}]
set HXM [expr {$LM/2.0 + 0.85}]
set yp [expr {$RB + $WM/2.0 + 0.74}]
set i 0
foreach name {DP0 M3a M4a M4b M3b DP5} {
    dev $name pmos $WM $LM [expr {$i*$PXM}] $yp
    incr i
}
# M5 and small PMOS, mirrored above RB, tap strip above M5
set x [expr {5*$PXM + $HXM + 2.5}]
set xs0 [expr {$x - 2.0}]
foreach {name w l} {M5 2 0.5  MIE1 0.3 0.5  MCD 0.3 0.5  MA1 0.3 0.5  MA3 0.6 0.13  MC1 0.3 0.5} {
    dev $name pmos $w $l $x [expr {$RB + 1.5 + $w/2.0 + 0.22}]
    stap $name [expr {$RB + 4.4}]
    set x [expr {$x + 2.4}]
}
set x [expr {$x - 2.4 + 1.1}]
strip nsubdiff $xs0 $x [expr {$RB + 4.4}] $RB
set xp $x

# DUMMIES AND TIES
foreach d {DA0 DA3 DB0 DB3 DP0 DP5} {dummy $d}
foreach d {MB M3a M3b M4a M4b} {tie $d S}

# DROPS
# cross-quad, upper row to channel N
drop M1a D N d1;   drop M1a GT N VREF; drop M1a S N tail
drop M2a D N d2;   drop M2a GT N VTAP; drop M2a S N tail
# cross-quad, lower row to channel B
drop M2b D B d2;   drop M2b GB B VTAP; drop M2b S B tail
drop M1b D B d1;   drop M1b GB B VREF; drop M1b S B tail
# tail, second-stage sink, bias diode
drop MT D N tail;  drop MT GT N IB;    drop MT S N ft
drop M6 D N o2;    drop M6 GT N IB;    drop M6 S N f6
drop MB D N IB;    drop MB GT N IB
# enable switches and inverters
drop MFT DX N ft;  drop MFT GX N EN
drop MF6 DX N f6;  drop MF6 GX N EN
drop MIE2 DX N enb; drop MIE2 GX N EN
drop MCB DX N IB;  drop MCB GX N enb
drop MCO DX N o2;  drop MCO GX N enb
drop MA2 DX N o3;  drop MA2 GX N o2
drop MA4 DX N OUT; drop MA4 GX N o3
drop MC6 DX N f6;  drop MC6 GX N enb
drop MCT DX N ft;  drop MCT GX N enb; drop MCT SX N tail
# PMOS row to channel P
drop M3a D P d1;   drop M3a GB P d1
drop M4a D P d2;   drop M4a GB P d1
drop M4b D P d2;   drop M4b GB P d1
drop M3b D P d1;   drop M3b GB P d1
drop M5 DX P o2;   drop M5 GX P d2
drop MIE1 DX P enb; drop MIE1 GX P EN
drop MCD DX P d2;  drop MCD GX P EN
drop MA1 DX P o3;  drop MA1 GX P o2
drop MA3 DX P OUT; drop MA3 GX P o3
drop MC1 DX P d1;  drop MC1 GX P EN

# LINKS AND TRUNKS
# links between channels, one metal3 column a net: the pair's nets left of the rows,
# the others right of them (shorter trunks on o2 and d2's neighbours)
proc link {n xc} {
    global TR X
    set ys {}
    foreach ch {B N P} {
        if {[info exists TR($ch,$n)]} {
            lappend ys $TR($ch,$n)
            v2 $xc $TR($ch,$n)
            lappend X($ch,$n) $xc
        }
    }
    m3v $xc [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
set XL [expr {-$HX - 8.15}]
set xc [expr {-$HX - 1.0}]
foreach n {tail VREF VTAP d1 d2} {link $n $xc; set xc [expr {$xc - 0.7}]}
set XR [expr {max($xn,$xp) + 1.0}]
set xc $XR
foreach n {o2 EN enb o3 OUT} {link $n $xc; set xc [expr {$xc + 0.7}]}
foreach n {IB VREF VTAP} {lappend X(N,$n) $XL}
# each trunk only as long as its taps
foreach key [array names TR] {
    set y $TR($key)
    set x1 [expr {[tcl::mathfunc::min {*}$X($key)] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$X($key)] + 0.15}]
    rect metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

# SUPPLY RAILS AND WELL
# VSS on the ring tops of row A and the ring bottoms of row B, VDD on the PMOS ring bottoms
rect metal1 $XL [expr {$RT-0.23}]  $xn [expr {$RT+0.07}]
rect metal1 $XL [expr {$RBB-0.07}] [expr {3*$PX+$HX}] [expr {$RBB+0.23}]
rect metal1 $XL [expr {$RB-0.07}]  $xp [expr {$RB+0.23}]
rect nwell [expr {-$HXM-0.31}] [expr {$RB-0.31}] [expr {$xp+0.6}] [expr {$RB+$WM+1.48+0.31}]

# PORTS
proc pad {net layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    port make
}
foreach n {IB VREF VTAP} {
    set y $TR(N,$n)
    pad $n metal2 [expr {$XL-0.15}] [expr {$y-0.15}] [expr {$XL+0.15}] [expr {$y+0.15}]
}
foreach n {EN OUT} {
    set x [tcl::mathfunc::max {*}$X(N,$n)]
    set y $TR(N,$n)
    pad $n metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
pad VSS metal1 $XL [expr {$RT-0.23}] [expr {$XL+0.3}] [expr {$RT+0.07}]
pad VDD metal1 $XL [expr {$RB-0.07}] [expr {$XL+0.3}] [expr {$RB+0.23}]

# WRITE
select top cell
file mkdir build/gds
gds write build/gds/bor_comparator.gds
quit -noprompt
