# bor_reference layout: five series 1.6/10 NMOS units and the rppd output tap.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bor_reference.tcl
#
# One row, units abutted so that tap rings are shared:
#   dummy MR1 MR2 MR3 MR4 MR5 dummy | RO
# Series joints are metal2 jumpers over the shared ring; gates and MR1's drain on one metal3 line (IB).
# Sizes are set here only: unit W and L, the unit count N, and RO's length RL.

set W 1.6
set L 10
set N 5
set RL 2

load bor_reference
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
proc place {gen name cx cy} {
    box 0 0 0 0
    getcell $gen child 0 0 parent [snap $cx] [snap $cy]
    identify $name
}
proc pad {net layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    port make
}

# GEOMETRY OF THE KIT GENERATOR (guard 1)
set PX [expr {$L + 1.4}]
set XD [expr {$L/2.0 + 0.19}]
set YG [expr {$W/2.0 + 0.22}]
set RX [expr {$L/2.0 + 0.85}]
set RY [expr {$W/2.0 + 0.74}]

# PLACEMENT
set gen [magic::gencell_makecell sg13g2::sg13_lv_nmos w $W l $L nf 1 m 1 guard 1]
# dummies without drain and source vias (no metal2 islands)
set gend [magic::gencell_makecell sg13g2::sg13_lv_nmos w $W l $L nf 1 m 1 guard 1 viasrc 0 viadrn 0]
for {set i 0} {$i <= $N + 1} {incr i} {
    if {$i == 0 || $i == $N + 1} {
        place $gend DUM$i [expr {$i * $PX}] 0
    } else {
        place $gen MR$i [expr {$i * $PX}] 0
    }
}
set xr [expr {($N + 1) * $PX + $RX + 1.2 + 0.96}]
place [magic::gencell_makecell sg13g2::rppd w 0.5 l $RL bar 0] RO $xr 0
set YR [expr {$RL/2.0 + 0.28}]

# DUMMIES
foreach i [list 0 [expr {$N + 1}]] {
    set cx [expr {$i * $PX}]
    rect metal1 [expr {$cx-$RX+0.1}] -0.1 [expr {$cx-$XD}] 0.1
    rect metal1 [expr {$cx+$XD}] -0.1 [expr {$cx+$RX-0.1}] 0.1
    rect metal1 [expr {$cx-0.1}] $YG [expr {$cx+0.1}] [expr {$RY-0.1}]
}

# SERIES JOINTS AND GATES
for {set i 1} {$i <= $N} {incr i} {
    set cx [expr {$i * $PX}]
    if {$i < $N} {
        rect metal2 [expr {$cx+$XD}] -0.1 [expr {$cx+$PX-$XD}] 0.1
    } else {
        # MR5 source to the ring (VSS); its metal2 grown for M2.d
        rect metal1 [expr {$cx+$XD}] -0.1 [expr {$cx+$RX-0.1}] 0.1
        rect metal2 [expr {$cx+$XD}] -0.12 [expr {$cx+$XD+0.6}] 0.12
    }
    v2 $cx $YG
}
# IB line: MR1 drain, gates, RO top (metal2 pads grown for M2.d)
set xd1 [expr {$PX - $XD}]
v2 $xd1 0
rect metal2 [expr {$xd1-0.6}] -0.12 $xd1 0.12
rect metal3 [expr {$xd1-0.15}] -0.15 [expr {$xd1+0.15}] $YG
rect metal3 [expr {$xd1-0.15}] [expr {$YG-0.15}] [expr {$xr+0.15}] [expr {$YG+0.15}]
v2 $xr $YR
rect metal2 [expr {$xr-0.25}] [expr {$YR-0.2}] [expr {$xr+0.25}] [expr {$YR+0.2}]
rect metal3 [expr {$xr-0.15}] $YG [expr {$xr+0.15}] $YR
# VREF: RO bottom
v2 $xr -$YR
rect metal2 [expr {$xr-0.25}] [expr {-$YR-0.2}] [expr {$xr+0.25}] [expr {-$YR+0.2}]
rect metal3 [expr {$xr-0.15}] [expr {-$YR-1.5}] [expr {$xr+0.15}] -$YR
# RO's tap ring to the dummy's ring (VSS)
rect metal1 [expr {($N + 1) * $PX + $RX - 0.15}] -0.3 [expr {$xr - 0.8}] 0.3

# PORTS
pad IB metal3 [expr {$xd1-0.15}] [expr {$YG-0.15}] [expr {$xd1+0.15}] [expr {$YG+0.15}]
pad VREF metal3 [expr {$xr-0.15}] [expr {-$YR-1.5}] [expr {$xr+0.15}] [expr {-$YR-1.2}]
pad VSS metal1 -0.3 [expr {$RY-0.23}] 0.3 [expr {$RY-0.07}]
# VDD has no device here; its pin sits on its own metal1
rect metal1 -1.0 -3.0 -0.5 -2.5
pad VDD metal1 -1.0 -3.0 -0.5 -2.5

# WRITE
select top cell
file mkdir build/gds
gds write build/gds/bor_reference.gds
quit -noprompt
