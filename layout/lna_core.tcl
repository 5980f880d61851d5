# lna_core: the drawn core of saulna (sky130A), for Magic in batch from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl
# writes build/layout/lna_core.gds (and the .mag views beside it). All sizes are in um.
#
# Floorplan (x to the right, y up), origin at row A's lower-left diffusion corner:
#   row B (M2A | M4 | M2B, W = 3) above row A, M4 over M3, with its own tap ring
#   row A (M1A | M3 | M1B, W = 2), tap ring around it (shared with row B between the rows)
#   Cex (MIM) under row A; Rbias and Rc (res_high_po) at the left of the rows; Cv (MIM) left of them
#   the damped VDD decoupling under all of them: Cdm (MIM) over Mdc (MOS), Rdd up their left side
# Layers: met1 stripes on every diffusion strip and the gate straps; met2 buses over the rows and
# the links between them; met3 for GY, the D1 bridge, SRC and the VSS plates; met4 for RFG, IREF
# and DEC.

# ---- values that may move (the schematic holds the same) ----
set Lrc    15.5   ;# Rc, res_high_po W = 0.69: sets IREF x Rc, the replica stack's headroom
set Lrb    65.0   ;# Rbias, res_high_po W = 0.35, drawn as 4 series segments of Lrb/4
set Wcex   13.0   ;# Cex, MIM side: its 0.36 pF sets the gate-to-source capacitance
set Wcv    30.0   ;# Cv, MIM side (at most 30, DR15): about 1.9 pF holds VCAS at AC ground
# Damped VDD decoupling (DR11), VDD - Rdd - DEC, DEC to VSS through Mdc and Cdm: a tile is one
# MIM unit of Cdm (30 x 30, DR15) over one unit of Mdc (nfet_01v8, 12 fingers of Wdc x 2 um, gate
# on DEC); ncol x 2 tiles give Cdm's 6 units and Mdc's 6 (two rows: DEC runs between them).
set ncol   3
set nrow   2
set Lrdd   60.0   ;# Rdd, met1 resistor 3 um wide: 20 squares, 2.5 ohms
set Wdc    24.0   ;# Mdc's finger width: its unit, guard ring and gate straps fill the tile's height

# ---- the finger pitch (both rows) ----
# L 0.15 + contacted diffusion 0.28 (licon 0.17 with 0.055 to each gate, licon.11) = 0.43;
# end diffusions 0.29 (0.055 + licon 0.17 + 0.065 of diffusion around it, licon.5a).
set P 0.43

proc f {v} { return [format %.3f $v] }
proc r {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# Contacts are painted last, over the plain layers they join.
set ::cuts {}
proc c {layer x1 y1 x2 y2} { lappend ::cuts [list $layer $x1 $y1 $x2 $y2] }
proc gl {x0 k} { return [expr {$x0 + 0.29 + $::P * $k}] }   ;# left edge of gate k
proc cx {x0 s} { return [expr {$x0 + 0.15 + $::P * $s}] }   ;# centre of diffusion strip s

# One row of n fingers on one diffusion: every strip gets licon, li, mcon and a met1 stripe
# 0.26 wide (a via1 fits on it; 0.17 between stripes at this pitch).
proc row_active {x0 y0 n W} {
    r ndiff $x0 $y0 [expr {$x0 + $::P * $n + 0.30}] [expr {$y0 + $W}]
    for {set s 0} {$s <= $n} {incr s} {
        set x [cx $x0 $s]
        r li   [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $W + 0.02}]
        r met1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y0 + $W}]
        c ndc   [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $W - 0.06}]
        c viali [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $W - 0.06}]
    }
}
# Gate k's poly from ya to yb (it crosses the diffusion and reaches a strap, a pad or an endcap).
proc finger {x0 k ya yb} { r poly [gl $x0 $k] $ya [expr {[gl $x0 $k] + 0.15}] $yb }

# A contacted poly strap across fingers k1..k2 at one end of a row, every finger contacted:
# poly 0.69 high from 0.11 off the diffusion (short neck: 0.11 of finger poly); two rows of
# licons, the first 0.19 off the diffusion (licon.14), 0.19 apart (mcon.2), one of each on every finger
# (a second licon halves the 152-ohm contact for 0.8 square of strap poly); li over both rows;
# where mcon = 1, an mcon on every licon (the met1 strap is drawn apart).
proc strap {x0 y0 W k1 k2 side mcon} {
    if {$side eq "top"} { set ya [expr {$y0 + $W + 0.11}] } else { set ya [expr {$y0 - 0.80}] }
    r poly [expr {[gl $x0 $k1] - 0.07}] $ya [expr {[gl $x0 $k2] + 0.22}] [expr {$ya + 0.69}]
    r li   [expr {[gl $x0 $k1] - 0.09}] [expr {$ya + 0.08}] [expr {[gl $x0 $k2] + 0.24}] [expr {$ya + 0.61}]
    for {set k $k1} {$k <= $k2} {incr k} {
        set x [expr {[gl $x0 $k] + 0.075}]
        foreach yc {0.08 0.44} {
            c pc [expr {$x - 0.085}] [expr {$ya + $yc}] [expr {$x + 0.085}] [expr {$ya + $yc + 0.17}]
            if {$mcon} { c viali [expr {$x - 0.085}] [expr {$ya + $yc}] [expr {$x + 0.085}] [expr {$ya + $yc + 0.17}] }
        }
    }
}
# A dummy's gate tie: its poly runs on past the straps (0.21 clear of them on each side) to a
# 0.33 pad with a licon, whose li drops into the tap ring's li at yring.
proc dpad {x0 y0 W k side yring} {
    set x [expr {[gl $x0 $k] + 0.075}]
    if {$side eq "bot"} {
        set ya [expr {$y0 - 1.34}]
        finger $x0 $k $ya $y0
        r li [expr {$x - 0.085}] $yring [expr {$x + 0.085}] [expr {$ya + 0.33}]
    } else {
        set ya [expr {$y0 + $W + 1.01}]
        finger $x0 $k [expr {$y0 + $W}] [expr {$ya + 0.33}]
        r li [expr {$x - 0.085}] $ya [expr {$x + 0.085}] $yring
    }
    r poly [expr {$x - 0.165}] $ya [expr {$x + 0.165}] [expr {$ya + 0.33}]
    c pc [expr {$x - 0.085}] [expr {$ya + 0.08}] [expr {$x + 0.085}] [expr {$ya + 0.25}]
}
# A ptap strip 0.41 wide (licon 0.17 with 0.12 of tap on each side, licon.7) from (x1,y1) to
# (x2,y2) along its length, with li and, where m1 = 1, mcon and a met1 strip 0.32 wide (a via1
# fits on it).
proc tap {x1 y1 x2 y2 {m1 1}} {
    if {($x2 - $x1) > ($y2 - $y1)} {
        set yc [expr {($y1 + $y2) / 2.0}]
        r psd $x1 [expr {$yc - 0.205}] $x2 [expr {$yc + 0.205}]
        r li [expr {$x1 + 0.12}] [expr {$yc - 0.165}] [expr {$x2 - 0.12}] [expr {$yc + 0.165}]
        c psc [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        if {$m1} {
            r met1 [expr {$x1 + 0.06}] [expr {$yc - 0.16}] [expr {$x2 - 0.06}] [expr {$yc + 0.16}]
            c viali [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        }
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        r psd [expr {$xc - 0.205}] $y1 [expr {$xc + 0.205}] $y2
        r li [expr {$xc - 0.165}] [expr {$y1 + 0.12}] [expr {$xc + 0.165}] [expr {$y2 - 0.12}]
        c psc [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        if {$m1} {
            r met1 [expr {$xc - 0.16}] [expr {$y1 + 0.06}] [expr {$xc + 0.16}] [expr {$y2 - 0.06}]
            c viali [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        }
    }
}
# A via stack from met1 to met4 over the box, with its met2 and met3 landings.
proc stack {x1 y1 x2 y2} {
    r met2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    r met3 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    foreach v {via1 via2 via3} { c $v $x1 $y1 $x2 $y2 }
}
# A met2 bus segment over strips s1..s2 of a row, from ya to yb, with a via1 on each listed strip.
proc bus {x0 s1 s2 ya yb strips} {
    r met2 [expr {[cx $x0 $s1] - 0.13}] $ya [expr {[cx $x0 $s2] + 0.13}] $yb
    foreach s $strips {
        c via1 [expr {[cx $x0 $s] - 0.13}] [expr {$ya + 0.03}] [expr {[cx $x0 $s] + 0.13}] [expr {$yb - 0.03}]
    }
}
# met2 from x1 to x2 as columns at most 2.4 wide, 0.3 apart: no part over 3 um wide, so the
# wide-metal spacing (met2.3a/b, 0.28) never applies to the tracks beside them. Returns the columns.
proc cols {x1 x2 y1 y2} {
    set n [expr {int(ceil(($x2 - $x1 + 0.3) / 2.7))}]
    set w [expr {($x2 - $x1 - 0.3 * ($n - 1)) / $n}]
    set l {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {round(($x1 + $i * ($w + 0.3)) / 0.005) * 0.005}]
        set b [expr {($i == $n - 1) ? $x2 : round(($a + $w) / 0.005) * 0.005}]
        r met2 $a $y1 $b $y2
        lappend l [list $a $b]
    }
    return $l
}
proc seq {a b step} { set l {}; for {set i $a} {$i <= $b} {incr i $step} { lappend l $i }; return $l }
# A kit device cell with its own origin (the device's centre) at (x, y).
proc place {cell name x y {orient 0}} {
    box position [f $x]um [f $y]um
    getcell $cell $orient child 0 0
    identify $name
}

# ---- the kit's generators (drawn before the top cell is opened) ----
set cex [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $Wcex l $Wcex]
set cv  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $Wcv l $Wcv]
set rb  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l [expr {$Lrb / 4.0}] nx 4]
set rc  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l $Lrc]
# Mdc's unit as the schematic's (12 fingers of Wdc x 2 um), gates contacted at both ends, its own
# guard ring (L = 2 lets the generator contact every finger at both ends).
set mdc [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $Wdc l 2 nf 12 guard 1 topc 1 botc 1]
set rdd [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_m1 w 3 l $Lrdd]

# A fresh cell each run: the views of an earlier run are removed first.
file delete -force build/layout
file mkdir build/layout
cd build/layout
load lna_core
select top cell
edit

# =====================================================================
# Row A: DA1 | M1A (25) | DA2 | M3 (3) | DA3 | M1B (25) | DA4, W = 2, at (0, 0)
# =====================================================================
set xa 0.0 ; set ya 0.0 ; set Wa 2.0
set ea [expr {$xa + $P * 57 + 0.30}]         ;# right end of row A's diffusion
row_active $xa $ya 57 $Wa
# M1 and M3: poly from the bottom strap to the top strap; straps broken between the groups.
foreach k [concat [seq 1 25 1] [seq 27 29 1] [seq 31 55 1]] { finger $xa $k [expr {$ya - 0.80}] [expr {$ya + $Wa + 0.80}] }
foreach g {{1 25} {27 29} {31 55}} {
    lassign $g k1 k2
    strap $xa $ya $Wa $k1 $k2 top 1
    # M3's bottom strap is reached through its fingers only: no mcon under M1's met1 strap.
    strap $xa $ya $Wa $k1 $k2 bot [expr {$k1 != 27}]
}
# Dummies DA1..DA4 (gate VSS): endcap at the top, pad into the bottom tap strip.
set tA [expr {$ya - 1.70}]                  ;# bottom tap strip, 0.235 off the pad licons (licon.9)
foreach k {0 26 30 56} {
    finger $xa $k $ya [expr {$ya + $Wa + 0.13}]
    dpad $xa $ya $Wa $k bot $tA
}
# M1's gate metal: the top straps of M1A and M1B (0.93 high), one bottom strap across the whole
# row (1.24 high, up to the tap strip's met1), joined at both row ends by met1 0.56 wide, 0.14
# off the diffusion. M3's top strap is its own (GY).
set xl [expr {$xa - 0.70}] ; set xr [expr {$ea + 0.14}]
set yt1 [expr {$ya + $Wa + 0.16}] ; set yt2 [expr {$ya + $Wa + 1.09}]
set yb1 [expr {$ya - 1.40}] ; set yb2 [expr {$ya - 0.16}]
r met1 $xl $yt1 [expr {[gl $xa 25] + 0.24}] $yt2
r met1 [expr {[gl $xa 27] - 0.09}] $yt1 [expr {[gl $xa 29] + 0.24}] $yt2
r met1 [expr {[gl $xa 31] - 0.09}] $yt1 [expr {$xr + 0.56}] $yt2
r met1 $xl $yb1 [expr {$xr + 0.56}] $yb2
r met1 $xl $yb1 [expr {$xl + 0.56}] $yt2
r met1 $xr $yb1 [expr {$xr + 0.56}] $yt2
# Buses over row A: the lower track takes the sources (SRC, and VSS under M3), the upper one
# the drains (D1, and P under M3); 0.89 high each, 0.14 apart.
set aL1 [expr {$ya + 0.04}] ; set aL2 [expr {$ya + 0.93}]
set aU1 [expr {$ya + 1.07}] ; set aU2 [expr {$ya + 1.96}]
bus $xa 0 25 $aL1 $aL2 [concat 0 [seq 1 25 2]]
bus $xa 27 29 $aL1 $aL2 {27 29}
bus $xa 32 57 $aL1 $aL2 [concat [seq 32 56 2] 57]
bus $xa 2 26 $aU1 $aU2 [seq 2 26 2]
bus $xa 28 30 $aU1 $aU2 {28 30}
bus $xa 31 55 $aU1 $aU2 [seq 31 55 2]

# =====================================================================
# Row B: DB1 | M2A (8) | DB2 | M4 | DB3 | M2B (8) | DB4, W = 3; finger 10 (M4) over finger 28 (M3)
# =====================================================================
# Between the rows: row A's strap licons, 0.235, the shared tap strip (0.41), 0.235, row B's.
set tM [expr {$ya + $Wa + 0.72 + 0.235 + 0.205}]
set xb [expr {$xa + $P * 18}] ; set yb [expr {$tM + 0.205 + 0.235 + 0.72}] ; set Wb 3.0
set eb [expr {$xb + $P * 21 + 0.30}]
row_active $xb $yb 21 $Wb
foreach k [concat [seq 1 8 1] 10 [seq 12 19 1]] { finger $xb $k [expr {$yb - 0.80}] [expr {$yb + $Wb + 0.80}] }
foreach g {{1 8} {10 10} {12 19}} {
    lassign $g k1 k2
    strap $xb $yb $Wb $k1 $k2 top 1
    strap $xb $yb $Wb $k1 $k2 bot 1
}
# Dummies DB1..DB4 (gate VSS): endcap at the bottom, pad into the top tap strip.
set tB [expr {$yb + $Wb + 1.70}]
foreach k {0 9 11 20} {
    finger $xb $k [expr {$yb - 0.13}] [expr {$yb + $Wb}]
    dpad $xb $yb $Wb $k top $tB
}
# IREF gate metal: li and met1 straps run on across the dummies' poly at both ends, joined at
# the row ends.
set xbl [expr {$xb - 0.70}] ; set xbr [expr {$eb + 0.14}]
r li [expr {[gl $xb 1] - 0.09}] [expr {$yb + $Wb + 0.19}] [expr {[gl $xb 19] + 0.24}] [expr {$yb + $Wb + 0.72}]
r li [expr {[gl $xb 1] - 0.09}] [expr {$yb - 0.72}] [expr {[gl $xb 19] + 0.24}] [expr {$yb - 0.19}]
r met1 $xbl [expr {$yb + $Wb + 0.16}] [expr {$xbr + 0.56}] [expr {$yb + $Wb + 1.40}]
r met1 $xbl [expr {$yb - 1.09}] [expr {$xbr + 0.56}] [expr {$yb - 0.16}]
r met1 $xbl [expr {$yb - 1.09}] [expr {$xbl + 0.56}] [expr {$yb + $Wb + 1.40}]
r met1 $xbr [expr {$yb - 1.09}] [expr {$xbr + 0.56}] [expr {$yb + $Wb + 1.40}]
# Buses over row B: lower track D1 | P | GY | D1, upper track OUT.
set bL1 [expr {$yb + 0.04}] ; set bL2 [expr {$yb + 1.40}]
set bU1 [expr {$yb + 1.54}] ; set bU2 [expr {$yb + 2.96}]
bus $xb 0 9 $bL1 $bL2 [concat 0 [seq 1 9 2]]
bus $xb 10 10 $bL1 $bL2 {10}
bus $xb 11 11 $bL1 $bL2 {11}
bus $xb 12 21 $bL1 $bL2 [concat [seq 12 20 2] 21]
bus $xb 2 19 $bU1 $bU2 {2 4 6 8 13 15 17 19}

# =====================================================================
# Tap rings (ptap to VSS): around row A, and around row B on the shared middle strip, whose
# met1 is left out so that the gate straps on either side can be 0.93 high.
# =====================================================================
tap [expr {$xa - 1.305}] [expr {$tA - 0.205}] [expr {$ea + 1.305}] [expr {$tA + 0.205}]
tap [expr {$xa - 1.305}] [expr {$tM - 0.205}] [expr {$ea + 1.305}] [expr {$tM + 0.205}] 0
tap [expr {$xa - 1.305}] [expr {$tA - 0.205}] [expr {$xa - 0.895}] [expr {$tM + 0.205}]
tap [expr {$ea + 0.895}] [expr {$tA - 0.205}] [expr {$ea + 1.305}] [expr {$tM + 0.205}]
tap [expr {$xb - 1.305}] [expr {$tB - 0.205}] [expr {$eb + 1.305}] [expr {$tB + 0.205}]
# Row B's sides carry met1 only above row A's top straps, which pass under them.
tap [expr {$xb - 1.305}] [expr {$tM - 0.205}] [expr {$xb - 0.895}] [expr {$tB + 0.205}] 0
tap [expr {$eb + 0.895}] [expr {$tM - 0.205}] [expr {$eb + 1.305}] [expr {$tB + 0.205}] 0
tap [expr {$xb - 1.305}] [expr {$yt2 + 0.14 - 0.06}] [expr {$xb - 0.895}] [expr {$tB + 0.205}]
tap [expr {$eb + 0.895}] [expr {$yt2 + 0.14 - 0.06}] [expr {$eb + 1.305}] [expr {$tB + 0.205}]

# =====================================================================
# Links between the rows (met2 over the straps and the middle tap strip)
# =====================================================================
# D1: M1A's drains to M2A's sources, M1B's to M2B's, over the width the two rows share, in
# columns.
cols [expr {[cx $xb 0] - 0.13}] [expr {[cx $xa 26] + 0.13}] $aU1 $bL2
cols [expr {[cx $xa 31] - 0.13}] [expr {[cx $xb 21] + 0.13}] $aU1 $bL2
# P: M3's drains (strip 28) straight up to M4's source (strip 10 of row B, the same x).
r met2 [expr {[cx $xa 28] - 0.13}] $aU1 [expr {[cx $xa 28] + 0.13}] $bL2
# GY: M4's drain (strip 11 of row B) down to M3's top strap, widened to the right below row B
# for the via2 to the GY wire.
set xg [cx $xb 11]
r met2 [expr {$xg - 0.13}] $yt1 [expr {$xg + 0.13}] $bL2
r met2 [expr {$xg - 0.13}] $yt1 [expr {$xg + 0.43}] [expr {$yb - 0.17}]
c via1 [expr {$xg - 0.02}] [expr {$yt1 + 0.10}] [expr {$xg + 0.24}] [expr {$yt2 - 0.10}]
# The two halves of D1 meet in met3 over row A's upper track.
r met3 [expr {[cx $xa 26] - 0.90}] [expr {$aU1 + 0.03}] [expr {[cx $xa 31] + 0.90}] [expr {$aU2 - 0.03}]
c via2 [expr {[cx $xa 26] - 0.80}] [expr {$aU1 + 0.08}] [expr {[cx $xa 26] - 0.20}] [expr {$aU2 - 0.08}]
c via2 [expr {[cx $xa 31] + 0.20}] [expr {$aU1 + 0.08}] [expr {[cx $xa 31] + 0.80}] [expr {$aU2 - 0.08}]
# M3's sources (VSS, lower track under M3) drop in met2 to the bottom tap strip.
r met2 [expr {[cx $xa 27] - 0.13}] [expr {$tA - 0.16}] [expr {[cx $xa 29] + 0.13}] $aL2
c via1 [expr {[cx $xa 27] - 0.10}] [expr {$tA - 0.13}] [expr {[cx $xa 29] + 0.10}] [expr {$tA + 0.13}]

# =====================================================================
# SRC and RFG under row A, and Cex
# =====================================================================
# SRC: the lower track of M1A and of M1B runs on down in five met2 columns each (1.4 wide) to a
# met3 bus at y -2.6..-1.6 (0.44 from RFG's via stacks: met3.3d), which joins Cex's bottom
# plate (met3, up to y -2.4); a via2 on every column, 0.55 above the MIM (capm.8). The 1.0 gaps
# between the columns hold RFG's via stacks.
set ys1 -2.6 ; set ys2 -1.6
r met3 [expr {[cx $xa 0] - 0.13}] $ys1 [expr {[cx $xa 57] + 0.13}] $ys2
set gaps {}
foreach {a b} [list [expr {[cx $xa 0] - 0.13}] [expr {[cx $xa 25] + 0.13}] [expr {[cx $xa 32] - 0.13}] [expr {[cx $xa 57] + 0.13}]] {
    set w [expr {($b - $a - 4 * 1.0) / 5.0}]
    for {set i 0} {$i < 5} {incr i} {
        set c1 [expr {$a + $i * ($w + 1.0)}] ; set c2 [expr {$c1 + $w}]
        r met2 $c1 $ys1 $c2 $aL2
        c via2 [expr {$c1 + 0.1}] [expr {$ys2 - 0.45}] [expr {$c2 - 0.1}] [expr {$ys2 - 0.1}]
        if {$i < 4} { lappend gaps [expr {$c2 + 0.5}] }
    }
}
# Cex, turned so that its bottom plate's contact strip is at the bottom, under row A's centre;
# its bottom plate (met3, 7.43 from its centre in y) overlaps the SRC bus, and its MIM stands
# 1.34 off RFG's via stacks (capm.11).
set ycx [expr {-2.4 - ($Wcex / 2.0 + 0.93)}]
place $cex Cex [expr {($xa + $ea) / 2.0}] $ycx 90
# RFG: via stacks (2 x 2 cuts each) from the bottom strap to met4 in the 8 gaps and at both row
# ends, and a met4 plate over them down onto Cex's top plate.
foreach x $gaps { stack [expr {$x - 0.36}] [expr {$ya - 1.13}] [expr {$x + 0.36}] [expr {$ya - 0.41}] }
foreach x [list $xl $xr] { stack [expr {$x + 0.07}] [expr {$ya - 1.13}] [expr {$x + 0.49}] [expr {$ya - 0.41}] }
r met4 [expr {$xl - 0.05}] [expr {$ycx + $Wcex / 2.0 + 0.45}] [expr {$xr + 0.61}] [expr {$ya - 0.20}]

# =====================================================================
# Rbias and Rc (left of the rows), Cv (left of them)
# =====================================================================
set yr -1.0 ; set xrb -4.5 ; set xrc -8.0   ;# guard rings 0.38 clear of the row ring in psdm (psdm.1)
place $rb Rbias $xrb $yr
place $rc Rc $xrc $yr
# Terminal pads of the kit's res_high_po: their centres sit l/2 - 0.08 + 1.08 from the middle.
set pb [expr {$Lrb / 8.0 - 0.08 + 1.08}]
set pc [expr {$Lrc / 2.0 - 0.08 + 1.08}]
# Rbias in series: segments at xrb -1.245, -0.415, 0.415, 1.245; a-b and c-d joined at the top,
# b-c at the bottom; a's foot is GY, d's foot RFG.
r met1 [expr {$xrb - 1.37}] [expr {$yr + $pb - 0.30}] [expr {$xrb - 0.29}] [expr {$yr + $pb + 0.30}]
r met1 [expr {$xrb + 0.29}] [expr {$yr + $pb - 0.30}] [expr {$xrb + 1.37}] [expr {$yr + $pb + 0.30}]
r met1 [expr {$xrb - 0.54}] [expr {$yr - $pb - 0.30}] [expr {$xrb + 0.54}] [expr {$yr - $pb + 0.30}]
# GY: Rc's foot to Rbias' segment a, and the GY wire (met3) from the rows down to it.
set ygy [expr {$yr - $pb}]
r met1 [expr {$xrc - 0.20}] [expr {min($yr - $pc, $ygy) - 0.30}] [expr {$xrc + 0.20}] [expr {max($yr - $pc, $ygy) + 0.30}]
r met1 [expr {$xrc - 0.20}] [expr {$ygy - 0.30}] [expr {$xrb - 1.12}] [expr {$ygy + 0.30}]
r met2 [expr {$xrc + 0.73}] [expr {$ygy - 0.30}] [expr {$xrc + 1.23}] [expr {$ygy + 0.30}]
c via1 [expr {$xrc + 0.78}] [expr {$ygy - 0.25}] [expr {$xrc + 1.18}] [expr {$ygy + 0.25}]
c via2 [expr {$xrc + 0.78}] [expr {$ygy - 0.25}] [expr {$xrc + 1.18}] [expr {$ygy + 0.25}]
r met3 [expr {$xrc + 0.73}] [expr {$ygy - 0.30}] [expr {$xrc + 1.23}] [expr {$yb - 0.42}]
r met3 [expr {$xrc + 0.73}] [expr {$yb - 1.02}] [expr {$xg + 0.43}] [expr {$yb - 0.42}]
c via2 [expr {$xg - 0.07}] [expr {$yb - 0.97}] [expr {$xg + 0.38}] [expr {$yb - 0.47}]
# RFG: Rbias' segment d foot, a via stack to met4 and a met4 strip onto Cex's top plate.
set xd [expr {$xrb + 1.245}]
r met1 [expr {$xd - 0.20}] [expr {$yr - $pb - 0.60}] [expr {$xd + 0.20}] [expr {$yr - $pb + 0.30}]
r met2 [expr {$xd - 0.22}] [expr {$yr - $pb - 0.60}] [expr {$xd + 0.22}] [expr {$yr - $pb + 0.10}]
r met3 [expr {$xd - 0.22}] [expr {$yr - $pb - 0.60}] [expr {$xd + 0.22}] [expr {$yr - $pb + 0.10}]
c via1 [expr {$xd - 0.18}] [expr {$yr - $pb - 0.55}] [expr {$xd + 0.18}] [expr {$yr - $pb + 0.05}]
c via2 [expr {$xd - 0.18}] [expr {$yr - $pb - 0.55}] [expr {$xd + 0.18}] [expr {$yr - $pb + 0.05}]
c via3 [expr {$xd - 0.18}] [expr {$yr - $pb - 0.55}] [expr {$xd + 0.18}] [expr {$yr - $pb + 0.05}]
r met4 [expr {$xd - 0.25}] [expr {$yr - $pb - 0.65}] [expr {($xa + $ea - $Wcex) / 2.0 + 1.0}] [expr {$yr - $pb + 0.15}]
# IREF: row B's left gate link, a met2 wire left over the resistors to Rc's head and on to Cv's
# top plate (met4).
set yi1 [expr {$yb + $Wb + 0.30}] ; set yi2 [expr {$yb + $Wb + 0.90}]
c via1 [expr {$xbl + 0.10}] [expr {$yi1 + 0.05}] [expr {$xbl + 0.46}] [expr {$yi2 - 0.05}]
set xcv [expr {$xrc - 1.0 - 1.5 - ($Wcv / 2.0 + 0.93)}]
set xv [expr {$xrc - 1.25}]   ;# 1.34 clear of Cv's MIM (capm.11)
r met2 [expr {$xv - 0.05}] $yi1 [expr {$xbl + 0.56}] $yi2
r met1 [expr {$xrc - 0.20}] [expr {min($yr + $pc - 0.3, $yi1)}] [expr {$xrc + 0.20}] [expr {max($yr + $pc + 0.3, $yi2)}]
c via1 [expr {$xrc - 0.18}] [expr {$yi1 + 0.05}] [expr {$xrc + 0.18}] [expr {$yi2 - 0.05}]
r met3 [expr {$xv - 0.05}] $yi1 [expr {$xv + 0.45}] $yi2
c via2 $xv [expr {$yi1 + 0.05}] [expr {$xv + 0.40}] [expr {$yi2 - 0.05}]
c via3 $xv [expr {$yi1 + 0.05}] [expr {$xv + 0.40}] [expr {$yi2 - 0.05}]
place $cv Cv $xcv $yr 180
r met4 [expr {$xcv + $Wcv / 2.0 - 0.6}] [expr {$yi1 - 0.05}] [expr {$xv + 0.45}] [expr {$yi2 + 0.05}]
# VSS: Cv's bottom plate (met3) and the resistors' guard rings (li) to row A's tap ring, in met2.
set yv1 0.30 ; set yv2 1.30
set xvb [expr {$xcv + $Wcv / 2.0 + 0.93}]
r met3 [expr {$xvb - 0.5}] $yv1 [expr {$xvb + 0.45}] $yv2
c via2 [expr {$xvb + 0.02}] [expr {$yv1 + 0.05}] [expr {$xvb + 0.40}] [expr {$yv2 - 0.05}]
r met2 [expr {$xvb - 0.03}] $yv1 [expr {$xa - 0.94}] $yv2
foreach x [list [expr {$xrc - 0.91}] [expr {$xrc + 0.91}] [expr {$xrb - 1.985}] [expr {$xrb + 1.985}] [expr {$xa - 1.10}]] {
    r met1 [expr {$x - 0.16}] $yv1 [expr {$x + 0.16}] $yv2
    c viali [expr {$x - 0.085}] [expr {$yv1 + 0.05}] [expr {$x + 0.085}] [expr {$yv2 - 0.05}]
    c via1 [expr {$x - 0.13}] [expr {$yv1 + 0.05}] [expr {$x + 0.13}] [expr {$yv2 - 0.05}]
}

# =====================================================================
# Damped VDD decoupling, under Cv and the core: Rdd, and ncol x nrow tiles of Cdm over Mdc
# =====================================================================
# Tile pitch: 33.06 in x (the kit's MIM array pitch: 1.2 between units); 32.4 in y, so that a
# met4 DEC channel runs between the rows 0.36 clear of the units' bottom-plate contact strips.
# The first column sits under Cv, the first row 2.4 below Cv's bottom plate and at least 1.54
# below Cex's (unrelated metal3 1.34 off a MIM, capm.11).
set dx 33.06 ; set dy 32.4
set x0 $xcv
set ytop [expr {min($yr - $Wcv / 2.0 - 0.2 - 2.4 - ($Wcv / 2.0 + 0.2), $ycx - $Wcex / 2.0 - 0.93 - 1.54 - $Wcv / 2.0)}]
set ybot [expr {$ytop - ($nrow - 1) * $dy}]
set n 0
for {set i 0} {$i < $ncol} {incr i} {
    set x [expr {$x0 + $i * $dx}]
    for {set j 0} {$j < $nrow} {incr j} {
        set y [expr {$ybot + $j * $dy}]
        place $cv Cdm_$n $x $y
        incr n
        # One Mdc unit at the plate's centre in y, shifted 1.0 left so that the plate's right
        # margin stays free for the VSS via2s; its gate pads sit Wdc/2 + 0.16 to 0.39 off its
        # centre, its guard ring's top and bottom strips Wdc/2 + 0.70 to 0.87.
        set xu [expr {$x - 1.0}] ; set yu $y ; set hw [expr {$Wdc / 2.0}]
        place $mdc Mdc_[incr ::nm] $xu $yu
        # gate pads joined by met1 straps at both ends, out to the tile's DEC spine
        foreach sy {1 -1} {
            r met1 [expr {$x - 16.3}] [expr {$yu + $sy * ($hw + 0.16)}] [expr {$xu + 13.6}] [expr {$yu + $sy * ($hw + 0.39)}]
        }
        # sources and drains (VSS): a via1 on each of the 13 stripes up to the tile's met2
        for {set m 0} {$m <= 12} {incr m} {
            set xs [expr {$xu - 13.74 + 2.29 * $m}]
            r met1 [expr {$xs - 0.16}] [expr {$yu - $hw + 0.2}] [expr {$xs + 0.16}] [expr {$yu + $hw - 0.2}]
            c via1 [expr {$xs - 0.13}] [expr {$yu - $hw + 0.3}] [expr {$xs + 0.13}] [expr {$yu + $hw - 0.3}]
        }
        # guard ring (li) to VSS on its right side
        r met1 [expr {$xu + 14.15}] [expr {$yu - $hw + 0.5}] [expr {$xu + 14.47}] [expr {$yu + $hw - 0.5}]
        c viali [expr {$xu + 14.225}] [expr {$yu - $hw + 0.6}] [expr {$xu + 14.395}] [expr {$yu + $hw - 0.6}]
        c via1 [expr {$xu + 14.18}] [expr {$yu - $hw + 0.6}] [expr {$xu + 14.44}] [expr {$yu + $hw - 0.6}]
        # VSS: met2 over the unit, via2 in the plate's right margin (0.18 off the MIM, capm.8)
        r met2 [expr {$x - 15.0}] [expr {$y - 13.3}] [expr {$x + 15.8}] [expr {$y + 13.3}]
        c via2 [expr {$x + 14.45}] [expr {$y - 13.2}] [expr {$x + 15.4}] [expr {$y + 13.2}]
        # DEC: met4 from the top plate to the channel between the rows
        if {$j == 0} { r met4 [expr {$x - 12.0}] [expr {$y + 14.6}] [expr {$x + 10.0}] [expr {$y + 16.6}] }
        if {$j == 1} { r met4 [expr {$x - 12.0}] [expr {$y - 16.6}] [expr {$x + 10.0}] [expr {$y - 14.6}] }
    }
    # the tile column's DEC spine (met1, 2.2 wide, under 3 so that no wide-metal spacing
    # applies), left of the Mdc units, across both rows
    r met1 [expr {$x - 18.0}] [expr {$ybot - 13.3}] [expr {$x - 15.8}] [expr {$ytop + 13.3}]
}
set xe [expr {$x0 + ($ncol - 1) * $dx}]
# VSS: one met3 plate of all bottom plates (the gaps between units filled) and Cv's
r met3 [expr {$x0 - 15.93}] [expr {$ybot - 15.2}] [expr {$xe + 15.93}] [expr {$ytop + 15.2}]
r met3 [expr {$x0 - 15.93}] [expr {$ytop + 15.0}] [expr {$x0 + 15.93}] [expr {$yr - 15.0}]
# DEC between the rows: a bus of met1 and met2 (3.2 high, via1s every 1.5) joining the spines,
# a met4 channel joining the top plates, and a via stack at each end, 1.34 clear of the MIMs
# (capm.11).
set yg [expr {($ybot + $ytop) / 2.0}]
r met1 [expr {$x0 - 18.5}] [expr {$yg - 1.6}] [expr {$xe + 18.5}] [expr {$yg + 1.6}]
r met2 [expr {$x0 - 18.5}] [expr {$yg - 1.5}] [expr {$xe + 18.5}] [expr {$yg + 1.5}]
for {set xv1 [expr {$x0 - 16.5}]} {$xv1 < $xe + 17.0} {set xv1 [expr {$xv1 + 1.5}]} {
    c via1 $xv1 [expr {$yg - 1.4}] [expr {$xv1 + 0.4}] [expr {$yg + 1.4}]
}
r met4 [expr {$x0 - 18.5}] [expr {$yg - 0.7}] [expr {$xe + 18.5}] [expr {$yg + 0.7}]
foreach xs [list [expr {$x0 - 18.45}] [expr {$xe + 17.4}]] { stack $xs [expr {$yg - 0.6}] [expr {$xs + 1.05}] [expr {$yg + 0.6}] }
# Rdd up the left side, beside Cv: its DEC end sits at the bus's left end (a met1 pad under
# it, 1.5 clear of the bus's side), so DEC reaches the spines through the bus alone; VDD at its
# top end.
set xm [expr {$x0 - 23.0}]
place $rdd Rdd [expr {$xm + 1.5}] [expr {$yg + $Lrdd / 2.0}]
r met1 $xm [expr {$yg - 1.6}] [expr {$x0 - 18.5}] $yg
r met1 $xm [expr {$yg + $Lrdd}] [expr {$xm + 3.0}] [expr {$yg + $Lrdd + 1.0}]

# ---- contacts, over the plain layers ----
foreach cut $::cuts { r {*}$cut }

# ---- ports, on metal in the top cell ----
proc pin {name layer x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    port make
}
pin VSS met2 [expr {$xa - 1.55}] [expr {($yv1 + $yv2) / 2.0}]
pin RFG met4 [expr {$xl + 0.3}] [expr {$ya - 1.5}]
pin SRC met3 [expr {[cx $xa 0]}] [expr {($ys1 + $ys2) / 2.0}]
pin OUT met2 [expr {[cx $xb 10]}] [expr {$yb + 2.2}]
pin VDD met1 [expr {$xm + 1.5}] [expr {$yg + $Lrdd + 0.7}]
pin IREF met2 [expr {$xbl - 1.0}] [expr {($yi1 + $yi2) / 2.0}]

catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write lna_core.gds
quit -noprompt
