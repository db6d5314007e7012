# bor_bias layout: kit device generators, hand-placed, hand-wired.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bor_bias.tcl
#
# Floorplan, bottom to top:
#   row C       MB MT                                 (long NMOS, own rings)
#   channel B   trunks of the pair's lower row and row C
#   NMOS row B  dummy M2 M2 M2 M2 M1B M2 M2 M2 M2 dummy
#   NMOS row A  dummy M2 M2 M2 M2 M1A M2 M2 M2 M2 dummy | MKD MK MS4 MRD | small NMOS, enable clamps, NORs
#   channel N   metal2 trunks for the NMOS side
#   channel P   metal2 trunks for the PMOS side
#   PMOS row    dummy M8A M3A M5A MBPA M4A M4B MBPB M5B M3B M8B dummy | M6 M7 | MS1 MC1 MR1 MR2 | small PMOS
# Pair: the 1 side's units at the centre column of both rows, the K side's around them.
# Mirror: the two units of each device mirrored about the row centre, diode in the middle.
# Long devices have their own tap ring, abutted pair and mirror units share it;
# short devices share a tap strip. Drops are metal3, trunks metal2, links metal3 columns.

# SIZES
# pair units: 1 side and K side
set WU 4
set LU 8
set N1 2
set NK 16
# cascode
set WKD 2;  set LKD 4
set WK 10;  set LK 4
# degeneration and its gate diode
set WT 1;   set LT 20
set WB 1;   set LB 100
# PMOS mirror units, wide outputs
set WM 2
set LM 12
set WO 4
set LO 12
# enable and start-up
set WI 0.5;  set LI 0.5
set WC1 0.15; set LC1 2
set WS1 0.15; set LS1 50
set WS2 0.3;  set LS2 0.5
set WS3 0.15; set LS3 0.13
set WS4 0.15; set LS4 2
# enable clamps of vg and vn
set WC2 0.15; set LC2 0.13
# retention: IB_RET steered between the pin (MR1) and the dummy load (MR2, MRD)
set WR1 0.3;  set LR1 2
set WRD 5;    set LRD 4

load bor_bias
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
# (the kit's ring and both gate vias leave no DRC-clean exit at w = 0.3 um);
# a short device with a source off the rail keeps its source via (sv 1);
# a narrow long one (w under 0.5 um) gets a short gate via, clear of its source and drain pads
array set D {}
array set GEN {}
proc dev {name type w l cx cy {sv 0}} {
    global D GEN
    if {$l >= 1 && $w < 0.5} {
        set opts {guard 1 polycov 40 viagate 40}
        set off 0
    } elseif {$l >= 1} {
        set opts {guard 1}
        set off 0
    } elseif {$type eq "nmos"} {
        set opts [list guard 0 botc 0 viagate 0 viasrc $sv]
        set off 0.095
    } else {
        set opts [list guard 0 topc 0 viagate 0 viasrc $sv]
        set off -0.095
    }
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
# (under w = 0.3 um the kit draws dog-bone contacts, 30 nm further out and on short devices 40 nm
# towards the missing gate contact)
proc pin {name t} {
    global D
    lassign $D($name) type w l cx cy
    set e 0
    set dy 0
    if {$w < 0.3} {
        set e 0.03
        if {$l < 1} {set dy [expr {$type eq "nmos" ? -0.04 : 0.04}]}
    }
    switch $t {
        D  {return [list [expr {$cx - $l/2.0 - 0.19 - $e}] [expr {$cy + $dy}]]}
        S  {return [list [expr {$cx + $l/2.0 + 0.19 + $e}] [expr {$cy + $dy}]]}
        GT {return [list $cx [expr {$cy + $w/2.0 + 0.22}]]}
        GB {return [list $cx [expr {$cy - $w/2.0 - 0.22}]]}
    }
}
# ring half sizes, and outer edges: left right bottom top
proc rsize {w l} {
    if {$w < 0.3} {return [list [expr {$l/2.0 + 0.88}] [expr {0.17/2.0 + 0.74}]]}
    return [list [expr {$l/2.0 + 0.85}] [expr {$w/2.0 + 0.74}]]
}
proc ring {name} {
    global D
    lassign $D($name) type w l cx cy
    lassign [rsize $w $l] hx hy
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
# narrow long device (w under 0.5 um): metal2 island on a tied source grown for M2.d
proc tiepad {name} {
    lassign [pin $name S] x y
    rect metal2 [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
}
# narrow long device: metal2 island on the gate contact away from the channel grown for M2.d
proc farpad {name} {
    global D
    lassign $D($name) type
    if {$type eq "nmos"} {
        lassign [pin $name GB] x y
        rect metal2 [expr {$x-0.15}] [expr {$y-0.45}] [expr {$x+0.15}] [expr {$y+0.15}]
    } else {
        lassign [pin $name GT] x y
        rect metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.45}]
    }
}
proc dummy {name} {foreach t {D S G} {tie $name $t}}

# trunk heights: net -> y, per channel; X: tap places along each trunk
array set TR {}
array set X {}
proc drop {name t ch net} {
    global TR X RT RB D
    lassign [pin $name [string map {DX D SX S GX GT} $t]] x y
    set yt $TR($ch,$net)
    switch $t {
        DX {lappend X($ch,$net) [expr {$x - 0.7}]}
        SX {lappend X($ch,$net) [expr {$x + 0.7}]}
        default {lappend X($ch,$net) $x}
    }
    switch $t {
        D - S {
            m3v $x $y $yt
            lassign $D($name) type w l
            if {$w < 0.5} {
                # narrow device: pads grown for M1.d and M2.d
                rect metal1 [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
                rect metal2 [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
            }
        }
        GT {
            set ye [expr {[lindex [ring $name] 3] + 0.45}]
            rect metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] $ye
            m3v $x $ye $yt
        }
        GB {
            set ye [expr {[lindex [ring $name] 2] - 0.45}]
            rect metal2 [expr {$x-0.1}] $ye [expr {$x+0.1}] $y
            m3v $x $ye $yt
        }
        DX - SX {
            # small device: drain or source out sideways on metal2; metal1 grown for M1.d
            if {$t eq "DX"} {
                set xe [expr {$x - 0.7}]
                rect metal1 [expr {$x-0.35}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
            } else {
                set xe [expr {$x + 0.7}]
                rect metal1 [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.35}] [expr {$y+0.105}]
            }
            rect metal2 [expr {min($x,$xe)}] [expr {$y-0.1}] [expr {max($x,$xe)}] [expr {$y+0.1}]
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
# long device with its ring top (up 1) or bottom (up 0) on y, ring left edge at x; returns its ring right edge
proc ldev {name type w l x y up} {
    lassign [rsize $w $l] hx hy
    if {$up} {set cy [expr {$y - $hy}]} else {set cy [expr {$y + $hy}]}
    dev $name $type $w $l [expr {$x + $hx}] $cy
    return [expr {$x + 2*$hx}]
}

# PLACEMENT
# pair: two rows of abutted rings, dummies at both ends, the 1 side at the centre columns
set PX [expr {$LU + 1.4}]
set PY [expr {$WU + 1.18}]
set HXU [expr {$LU/2.0 + 0.85}]
set RT [expr {$WU/2.0 + 0.74}]
set RBB [expr {-$PY - $RT}]
set NC [expr {($N1 + $NK) / 2}]
set C1 [expr {($NC - $N1/2) / 2 + 1}]
set k 0
set kn {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z}
set PAIR {}
foreach row {A B} y [list 0 -$PY] {
    dev D${row}0 nmos $WU $LU 0 $y
    for {set c 1} {$c <= $NC} {incr c} {
        if {$c >= $C1 && $c < $C1 + $N1/2} {
            set name M1$row
        } else {
            set name M2[lindex $kn $k]
            incr k
        }
        dev $name nmos $WU $LU [expr {$c*$PX}] $y
        lappend PAIR $row $name
    }
    dev D${row}[expr {$NC+1}] nmos $WU $LU [expr {($NC+1)*$PX}] $y
}
set XA [expr {($NC+1)*$PX + $HXU}]

# rest of row A: cascode, MS4 and the dummy load, ring tops on RT, 1.2 um between rings
set x [expr {$XA + 1.2}]
foreach {name w l} [list MKD $WKD $LKD  MK $WK $LK  MS4 $WS4 $LS4  MRD $WRD $LRD] {
    set x [expr {[ldev $name nmos $w $l $x $RT 1] + 1.2}]
}
# small NMOS on a 3.0 um pitch, gate contacts 1.5 um under RT, tap strip below
set x [expr {$x + 1.3}]
set xs0 [expr {$x - 2.0}]
set SMALLN [list MI2 $WI $LI 0  MS7 $WS2 $LS2 0  MS2 $WS2 $LS2 1  MS3 $WS3 $LS3 1  MS5 $WS3 $LS3 1  MS6 $WS3 $LS3 1 \
                MC2 $WC2 $LC2 0  MC3 $WC2 $LC2 1  MC4 $WC2 $LC2 1  MC5 $WC2 $LC2 0  MI4 $WI $LI 0 \
                MG3 $WI $LI 0  MG4 $WI $LI 0  MG7 $WI $LI 0  MG8 $WI $LI 0]
foreach {name w l sv} $SMALLN {
    dev $name nmos $w $l $x [expr {$RT - 1.5 - $w/2.0 - 0.22}] $sv
    if {!$sv} {stap $name [expr {$RT - 3.4}]}
    set x [expr {$x + 3.0}]
}
set x [expr {$x - 3.0 + 1.1}]
strip psubdiff $xs0 $x [expr {$RT - 3.4}] $RT
set xn $x

# trunks, channel N (bottom up) then P, and channel B below row B
# the switch drive and ir kept from vp, x and the outputs, with EN between
set nets_n {vn vc vr vk vp ns nt nu x xm vg cn co rd retb RET_EN gp gd EN enb}
set nets_p {vp vk vg x enb IB_REF IB_COMP IB_HOLD EN IB_RET rd retb RET_EN gp gd ga gb ir}
set nets_b {vn vc vr vg}
set y [expr {$RT + 1.2}]
foreach n $nets_n {set TR(N,$n) $y; set y [expr {$y + 0.7}]}
foreach n $nets_p {set TR(P,$n) $y; set y [expr {$y + 0.7}]}
set RB [expr {$y - 0.7 + 1.2}]
set y [expr {$RBB - 1.2}]
foreach n $nets_b {set TR(B,$n) $y; set y [expr {$y - 0.7}]}
set RC [expr {$y + 0.7 - 1.2}]

# row C: degeneration and its diode, ring tops on RC
set x [expr {-$HXU}]
set x [expr {[ldev MB nmos $WB $LB $x $RC 1] + 1.2}]
set XC [ldev MT nmos $WT $LT $x $RC 1]

# PMOS row, ring bottoms on RB: mirror units in one row between dummies
set HXM [expr {$LM/2.0 + 0.85}]
set yp [expr {$RB + $WM/2.0 + 0.74}]
set i 0
set MIRROR {DP0 M8A M3A M5A MBPA M4A M4B MBPB M5B M3B M8B DP11}
foreach name $MIRROR {
    dev $name pmos $WM $LM [expr {$i*($LM + 1.4)}] $yp
    incr i
}
set x [expr {($i - 1)*($LM + 1.4) + $HXM + 1.2}]
foreach {name w l} [list M6 $WO $LO  M7 $WO $LO  MS1 $WS1 $LS1  MC1 $WC1 $LC1  MR1 $WR1 $LR1  MR2 $WR1 $LR1] {
    set x [expr {[ldev $name pmos $w $l $x $RB 0] + 1.2}]
}
# small PMOS, mirrored above RB
set x [expr {$x + 1.3}]
set xs0 [expr {$x - 2.0}]
foreach {name sv} {MI1 0  MI3 0  MG2 1  MG1 0  MG6 1  MG5 0} {
    dev $name pmos $WI $LI $x [expr {$RB + 1.5 + $WI/2.0 + 0.22}] $sv
    if {!$sv} {stap $name [expr {$RB + 3.4}]}
    set x [expr {$x + 3.0}]
}
set x [expr {$x - 3.0 + 1.1}]
strip nsubdiff $xs0 $x [expr {$RB + 3.4}] $RB
set xp $x

# DUMMIES AND TIES
foreach d [list DA0 DA[expr {$NC+1}] DB0 DB[expr {$NC+1}] DP0 DP11] {dummy $d}
foreach d {M1A M1B MT M3A M3B M4A M4B MBPA MBPB M5A M5B M8A M8B M6 M7 MS1 MC1 MRD} {tie $d S}
foreach d {MS1 MC1} {if {[lindex $D($d) 1] < 0.5} {tiepad $d}}
foreach d {MS4 MS1 MC1 MR1 MR2} {if {[lindex $D($d) 1] < 0.5} {farpad $d}}

# DROPS
# pair: upper row to channel N, lower row to channel B
foreach {row name} $PAIR {
    if {$row eq "A"} {set ch N; set g GT} else {set ch B; set g GB}
    if {[string match M1* $name]} {
        drop $name D $ch vn; drop $name $g $ch vn
    } else {
        drop $name D $ch vc; drop $name $g $ch vn; drop $name S $ch vr
    }
}
# row C to channel B
drop MB D B vg;  drop MB GT B vg;  drop MB S B vr
drop MT D B vr;  drop MT GT B vg
# cascode and MS4 to channel N
drop MKD D N vk; drop MKD GT N vk; drop MKD S N vn
drop MK D N vp;  drop MK GT N vk;  drop MK S N vc
drop MS4 D N vp; drop MS4 GT N EN; drop MS4 S N ns
# small NMOS
drop MI2 DX N enb; drop MI2 GX N EN
drop MS7 DX N xm;  drop MS7 GX N vg
drop MS2 DX N x;   drop MS2 GX N vg;  drop MS2 SX N xm
drop MS3 DX N ns;  drop MS3 GX N x;   drop MS3 SX N nt
drop MS5 DX N nt;  drop MS5 GX N x;   drop MS5 SX N nu
drop MS6 DX N nu;  drop MS6 GX N x;   drop MS6 SX N vn
drop MC2 DX N vg;  drop MC2 GX N enb
drop MC3 DX N vn;  drop MC3 GX N enb;  drop MC3 SX N cn
drop MC4 DX N cn;  drop MC4 GX N enb;  drop MC4 SX N co
drop MC5 DX N co;  drop MC5 GX N enb
drop MI4 DX N retb; drop MI4 GX N RET_EN
drop MRD D N rd;  drop MRD GT N rd
drop MG3 DX N gp;  drop MG3 GX N RET_EN
drop MG4 DX N gp;  drop MG4 GX N gd
drop MG7 DX N gd;  drop MG7 GX N retb
drop MG8 DX N gd;  drop MG8 GX N gp
# PMOS row to channel P
foreach {name net} {M3A vk  M3B vk  M4A vp  M4B vp  MBPA vg  MBPB vg  M5A IB_REF  M5B IB_REF
                    M8A ir  M8B ir  M6 IB_COMP  M7 IB_HOLD} {
    drop $name D P $net; drop $name GB P vp
}
drop MS1 D P x;       drop MS1 GB P enb
drop MC1 D P vp;      drop MC1 GB P EN
drop MR1 D P IB_RET;  drop MR1 S P ir;  drop MR1 GB P gp
drop MR2 D P rd;      drop MR2 S P ir;  drop MR2 GB P gd
drop MI1 DX P enb;    drop MI1 GX P EN
drop MI3 DX P retb;   drop MI3 GX P RET_EN
drop MG1 DX P ga;     drop MG1 GX P RET_EN
drop MG2 DX P gp;     drop MG2 GX P gd;  drop MG2 SX P ga
drop MG5 DX P gb;     drop MG5 GX P retb
drop MG6 DX P gd;     drop MG6 GX P gp;  drop MG6 SX P gb

# LINKS AND TRUNKS
# one metal3 column a net: the pair's nets left of the rows, the others right of them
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
set xc [expr {-$HXU - 1.0}]
foreach n {vn vc vr vg} {link $n $xc; set xc [expr {$xc - 0.7}]}
set XL [expr {$xc - 1.0}]
set XR [expr {max($xn,$xp) + 1.0}]
set xc $XR
foreach n {vp vk x enb EN} {link $n $xc; set xc [expr {$xc + 0.7}]}
set XE $xc
foreach n {IB_REF IB_COMP IB_HOLD IB_RET EN RET_EN} {lappend X(P,$n) $XE}
# the switch drive's columns beyond the ports, so none crosses IB_REF
set xc [expr {$XE + 1.0}]
foreach n {retb RET_EN rd gp gd} {link $n $xc; set xc [expr {$xc + 0.7}]}
# each trunk only as long as its taps
foreach key [array names TR] {
    set y $TR($key)
    set x1 [expr {[tcl::mathfunc::min {*}$X($key)] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$X($key)] + 0.15}]
    rect metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

# SUPPLY RAILS AND WELL
# VSS on the ring tops of row A, the ring bottoms of row B and the ring tops of row C, joined
# on the left; VDD on the PMOS ring bottoms
rect metal1 $XL [expr {$RT-0.23}]  $xn [expr {$RT+0.07}]
rect metal1 $XL [expr {$RBB-0.07}] $XA [expr {$RBB+0.23}]
rect metal1 $XL [expr {$RC-0.23}]  $XC [expr {$RC+0.07}]
rect metal1 $XL [expr {$RC-0.23}] [expr {$XL+0.3}] [expr {$RT+0.07}]
rect metal1 $XL [expr {$RB-0.07}]  $xp [expr {$RB+0.23}]
rect nwell [expr {-$HXM-0.31}] [expr {$RB-0.31}] [expr {$xp+0.6}] [expr {$RB + max($WM + 1.48, $WO + 1.48, 3.55) + 0.31}]

# PORTS
proc pad {net layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    port make
}
foreach n {EN RET_EN IB_REF IB_COMP IB_HOLD IB_RET} {
    set y $TR(P,$n)
    pad $n metal2 [expr {$XE-0.15}] [expr {$y-0.15}] [expr {$XE+0.15}] [expr {$y+0.15}]
}
# internal nets named on their trunks, for benches that set or probe them
foreach key [array names TR] {
    lassign [split $key ,] ch n
    if {[string match {[a-z]*} $n]} {
        set x [tcl::mathfunc::min {*}$X($key)]
        set y $TR($key)
        box [snap [expr {$x-0.15}]] [snap [expr {$y-0.15}]] [snap [expr {$x+0.15}]] [snap [expr {$y+0.15}]]
        label $n c metal2
    }
}
pad VSS metal1 $XL [expr {$RT-0.23}] [expr {$XL+0.3}] [expr {$RT+0.07}]
pad VDD metal1 $XL [expr {$RB-0.07}] [expr {$XL+0.3}] [expr {$RB+0.23}]

# WRITE
select top cell
file mkdir build/gds
gds write build/gds/bor_bias.gds
quit -noprompt
