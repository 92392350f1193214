# sieve_amp_trim: layout of the amplifier with its trim DAC, drawn by this script in Magic (IHP SG13G2).
# Run from layout/: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   sieve_amp_trim.tcl   (the Makefile does, and writes ../build/layout/sieve_amp_trim.gds)
# Units are um. Devices are the kit's generators (magic::gencell sg13g2::...); wiring is Metal1/Metal2 straps,
# with Metal3 for the lines over and between the switch rows (tail, VDD, TRIM/TRIMB), the VDD trunk, the vertical
# joins between the amplifier's rows, TAILN's turn down to RDEG and the dummy resistors' ties.
drc off
snap internal
set here [pwd]
set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "../build/layout"}]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag] { file delete $f }
load sieve_amp_trim
cellname rename sieve_amp_trim sieve_amp_trim

# ---- helpers ------------------------------------------------------------------------------------------------
proc f {v} { return [format %.3f $v] }
set ::rects {}
proc R {layer x1 y1 x2 y2} {
    lappend ::rects [list $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}
# a via centred at (x, y): Magic's 0.20 um via area, one 0.19 um cut; the lines drawn over it are at least 0.26 um
# wide and run on 0.1 um past it, for the 0.05 um end enclosure on two opposite sides
proc V1 {x y} { R via1 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}] }
proc V2 {x y} { R via2 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}] }
# a kit MOS at (x, y), gate contacts on top (or bottom with bot 1), no vias: straps are drawn here
proc mos {name type w l nf x y {bot 0}} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc [expr {!$bot}] botc $bot conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
}
# wide lines drawn here, for the least space beside them (printed at the end)
set ::wide {}
proc W {layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    lappend ::wide [list $layer $x1 $y1 $x2 $y2]
}
# substrate ties: a psubdiff contact strip with its Metal1
set ::ties {}
proc tie {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    R psc [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    W metal1 $x1 $y1 $x2 $y2
    lappend ::ties [list $x1 $y1 $x2 $y2]
}
# N+ areas outside wells (NMOS actives), for the largest distance to a tie (LU.b, printed at the end)
set ::nplus {}
proc nplus {x1 y1 x2 y2} { lappend ::nplus [list $x1 $y1 $x2 $y2] }

# ---- trim DAC unit array -------------------------------------------------------------------------------------
# 8 rows x 22 columns of units (sg13_lv_nmos W 3.2 L 3), a ring of dummies around them. Codes: T t the fixed
# tail units of the P and N halves (TAILP, TAILN), A..F bits 0..5 of the P half (DP0..DP5), a..f of the N half.
# Row 0 is the bottom row. The map (trim_map.tcl, from trim_map.py) gives each row the same number of P and N units
# of every letter, and each bit of the two halves the same centroid and second moments; bit 0 (one unit a half) and
# the 25th fixed unit of each half sit on the four centre cells. The script prints each net's moments below.
source [file join $here trim_map.tcl]
array set netof {T TAILP t TAILN A DP0 B DP1 C DP2 D DP3 E DP4 F DP5 a DN0 b DN1 c DN2 d DN3 e DN4 f DN5}
# drain tracks over a row: the P half's nets, then the N half's in the mirror order, so that each net of one half
# has the mirror nets of the other as neighbours. Rows 1, 3, 4 and 6 stack them the other way up: the tracks that
# meet across a row's edge are then the same net or mirror nets (or a P pair mirrored by an N pair), and each half
# has as many tracks next to the VBN rail as the other. Each row's tracks are centred on the units' channels.
set stackorder {T F E D C B A a b c d e f t}
set flipped {0 1 0 1 1 0 1 0}
# buses right of the array (Metal1): each bit's P and N lines side by side, a VSS line between bits
set busorder {S0 T t S1 F f S2 E e S3 D d S4 C c S5 B b S6 A a S7}
set UX 4.0 ; set UY 5.0            ;# unit pitch: Activ space, and up to 7 drain tracks over each row
set X0 6.0 ; set Y0 2.0
set NC 24 ; set NR 10               ;# with the dummy ring
set AXR [expr {$X0 + ($NC-1)*$UX + 3.68}]   ;# right edge of the last unit
set XB [expr {$AXR + 0.82}]         ;# first drain bus (Metal1, 0.26 wide, 0.56 pitch)
foreach ch $busorder { set busx($ch) [expr {$XB + 0.13 + 0.56*[lsearch $busorder $ch]}] }
# every track runs the row's whole width and on past the last bus, so that each crosses the same lines
set XT0 [expr {$X0 + $UX - 0.05}]
set XT1 [expr {$busx(S7) + 0.6}]
set ncount 0
for {set i 0} {$i < $NR} {incr i} {
    set yo [expr {$Y0 + $i*$UY}]
    # VSS rail with the substrate tie under it, and the VBN rail on the gate contacts
    tie $X0 [expr {$yo-1.05}] $AXR [expr {$yo-0.65}]
    W metal1 1.0 [expr {$yo-1.05}] $X0 [expr {$yo-0.65}]
    set row [expr {$i-1}]
    if {$row >= 0 && $row < 8} {
        # VBN: a Metal1 rail on the gate contacts of the active units only, fed from the bus on Metal2 over the
        # dummy column
        R metal1 [expr {$X0+$UX+0.36}] [expr {$yo+3.52}] [expr {$X0+22*$UX+3.32}] [expr {$yo+3.68}]
        R metal1 [expr {$X0+$UX+0.8}] [expr {$yo+3.47}] [expr {$X0+$UX+1.2}] [expr {$yo+3.73}]
        V1 [expr {$X0+$UX+1.0}] [expr {$yo+3.6}]
        R metal2 3.07 [expr {$yo+3.47}] [expr {$X0+$UX+1.2}] [expr {$yo+3.73}]
    }
    set line [expr {($row >= 0 && $row < 8) ? [lindex $map $row] : ""}]
    # drain tracks of this row: one per net, in stack order
    set nets {}
    foreach ch $stackorder { if {[string first $ch $line] >= 0} { lappend nets $ch } }
    if {$line ne "" && [lindex $flipped $row]} { set nets [lreverse $nets] }
    array unset first
    for {set j 0} {$j < $NC} {incr j} {
        set xo [expr {$X0 + $j*$UX}]
        set c [expr {$j-1}]
        set ch [expr {($line ne "" && $c >= 0 && $c < 22) ? [string index $line $c] : "x"}]
        if {$ch eq "x"} { set name "DUM_${i}_$j" } else { set name "MU_${ch}_[incr ncount]" }
        mos $name sg13_lv_nmos 3.2 3.0 1 $xo $yo
        nplus $xo [expr {$yo+0.18}] [expr {$xo+3.68}] [expr {$yo+3.38}]
        # source (right strip) to the VSS rail
        R metal1 [expr {$xo+3.40}] [expr {$yo-0.65}] [expr {$xo+3.66}] [expr {$yo+0.25}]
        if {$ch eq "x"} {
            # dummy: drain to VSS as well, and the gate onto the source strip
            R metal1 [expr {$xo+0.02}] [expr {$yo-0.65}] [expr {$xo+0.28}] [expr {$yo+0.25}]
            R metal1 [expr {$xo+3.2}] [expr {$yo+3.2}] [expr {$xo+3.66}] [expr {$yo+3.68}]
        } else {
            set k [lsearch $nets $ch]
            set yc [expr {$yo + 1.72 + 0.47*($k - ([llength $nets] - 1)/2.0)}]
            R metal1 [expr {$xo+0.02}] [expr {$yo-0.40}] [expr {$xo+0.28}] [expr {$yo+0.25}]
            V1 [expr {$xo+0.15}] $yc
            if {![info exists first($ch)]} { set first($ch) $xo }
        }
    }
    foreach ch $nets {
        set k [lsearch $nets $ch]
        set yc [expr {$yo + 1.72 + 0.47*($k - ([llength $nets] - 1)/2.0)}]
        R metal2 $XT0 [expr {$yc-0.13}] $XT1 [expr {$yc+0.13}]
        V1 $busx($ch) $yc
        lappend bustrack($ch) $yc
    }

}
# the array's map checked: units per net, each net's centroid and second moments about the array's centre (um)
foreach ch [lsort [array names netof]] {
    set n 0 ; set sx 0.0 ; set sy 0.0 ; set sxx 0.0 ; set syy 0.0 ; set sxy 0.0
    for {set r 0} {$r < 8} {incr r} {
        set line [lindex $map $r]
        for {set c 0} {$c < 22} {incr c} {
            if {[string index $line $c] ne $ch} continue
            set px [expr {($c - 10.5)*$UX}] ; set py [expr {($r - 3.5)*$UY}]
            incr n ; set sx [expr {$sx + $px}] ; set sy [expr {$sy + $py}]
            set sxx [expr {$sxx + $px*$px}] ; set syy [expr {$syy + $py*$py}] ; set sxy [expr {$sxy + $px*$py}]
        }
    }
    puts [format "LAYOUT array %-5s units %2d centroid %+.3f %+.3f um  xx %.2f yy %.2f xy %+.2f um2" $netof($ch) $n \
        [expr {$sx/$n}] [expr {$sy/$n}] [expr {$sxx/$n}] [expr {$syy/$n}] [expr {$sxy/$n}]]
}
# left buses: VSS on Metal1, VBN on Metal2
set ytop [expr {$Y0 + ($NR-1)*$UY + 3.68}]
W metal1 1.0 [expr {$Y0-1.05}] 2.0 $ytop
R metal2 3.07 [expr {$Y0+3.4}] 3.33 [expr {$Y0+($NR-1)*$UY+3.8}]

# ---- steering switches ------------------------------------------------------------------------------------------
# One row a half: for each bit, MS (to the tail) and MD (to the dump, VDD), sg13_lv_nmos 0.5/0.13 with 2^b fingers,
# sharing their unit-side strips (D bar). The P row has its gates on top; the N row is its mirror image in y,
# with the TRIM/TRIMB band (Metal3, one line a net) between the two rows. Feeders (Metal2) bring each bit's unit
# line from its bus; Metal3 lines over each row carry the tail and VDD.
set YP 57.0 ; set YN 66.4
set band0 [expr {$YP + 2.6}]        ;# TRIM0..5 then TRIMB0..5, 0.47 um apart
proc bandy {m} { return [expr {$::band0 + 0.47*$m}] }
set XS0 22.0
set XVDD 4.0                        ;# VDD trunk on Metal3, x 4 to 5
proc swrow {half y0 s} {
    # Y: an offset of the P row's geometry, mirrored for the N row (a gate-at-bottom device is the mirror
    # about 0.525 um of a gate-on-top one)
    set Y [list apply {{y0 s o} { expr {$s > 0 ? $y0 + $o : $y0 + 1.05 - $o} }} $y0 $s]
    set x $::XS0
    set lo [expr {$half eq "P" ? "TAILP" : "TAILN"}]
    for {set b 0} {$b < 6} {incr b} {
        set n [expr {1 << $b}]
        set wd [expr {0.51*$n + 0.30}]
        set xms $x ; set xmd [expr {$x + $wd + 0.8}]
        foreach {nm xx} [list MS$half$b $xms MD$half$b $xmd] {
            mos $nm sg13_lv_nmos 0.5 0.13 $n $xx [expr {$s > 0 ? $y0 : $y0}] [expr {$s < 0}]
            nplus $xx [expr {min([{*}$Y 0.18],[{*}$Y 0.68])}] [expr {$xx+$wd}] [expr {max([{*}$Y 0.18],[{*}$Y 0.68])}]
            for {set k 0} {$k <= $n} {incr k} {
                set sx [expr {$xx + 0.02 + 0.51*$k}]
                if {$k % 2 == 0} {
                    # unit side: down to the D bar
                    R metal1 $sx [{*}$Y -0.5] [expr {$sx+0.26}] [{*}$Y 0.25]
                } else {
                    V1 [expr {$sx+0.13}] [{*}$Y 0.43]
                }
            }
            # strap of the odd strips, and its via to the Metal3 line (tail or VDD)
            set kl [expr {$n % 2 ? $n : $n - 1}]
            R metal2 [expr {$xx+0.43}] [{*}$Y 0.28] [expr {$xx+0.02+0.51*$kl+0.36}] [{*}$Y 1.78]
            set xm [expr {$xx + 0.15 + 0.51*(1+$kl)/2.0}]
            V2 $xm [{*}$Y [expr {$nm eq "MS$half$b" ? 1.0 : 1.68}]]
            # gate riser to the band: TRIMb for MS, TRIMBb for MD
            set m [expr {$nm eq "MS$half$b" ? $b : $b + 6}]
            set xr [expr {$xx + $wd/2}]
            set yl [bandy $m]
            set yv [expr {$yl - 0.3*$s}]
            R metal1 [expr {$xr-0.13}] [{*}$Y 0.82] [expr {$xr+0.13}] [expr {$yv+0.15*$s}]
            V1 $xr $yv
            R metal2 [expr {$xr-0.13}] [expr {$yl-0.45*$s}] [expr {$xr+0.13}] [expr {$yl+0.15*$s}]
            V2 $xr $yl
            lappend ::bandx($m) $xr
        }
        # D bar under both, and the drop to this bit's feeder
        R metal1 $xms [{*}$Y -0.76] [expr {$xmd+$wd}] [{*}$Y -0.5]
        set yf [{*}$Y [expr {-1.5 - 0.47*$b}]]
        R metal1 [expr {$xms+0.02}] [expr {min([{*}$Y -0.76],$yf-0.15)}] [expr {$xms+0.28}] [expr {max([{*}$Y -0.5],$yf+0.15)}]
        V1 [expr {$xms+0.15}] $yf
        set ch [string index [expr {$half eq "P" ? "ABCDEF" : "abcdef"}] $b]
        R metal2 [expr {$xms+0.15-0.2}] [expr {$yf-0.13}] [expr {$::busx($ch)+0.2}] [expr {$yf+0.13}]
        V1 $::busx($ch) $yf
        set ::busend($ch) $yf
        lappend ::swties [expr {$xmd + $wd + 0.3}]
        set x [expr {$xmd + $wd + 1.0}]
    }
    # Metal3 lines over the row: the tail (to its bus) and VDD (to the left trunk)
    set ch [expr {$half eq "P" ? "T" : "t"}]
    set yt [{*}$Y 1.0]
    R metal3 $::XS0 [expr {$yt-0.13}] [expr {$::busx($ch)+0.2}] [expr {$yt+0.13}]
    R metal2 [expr {$::busx($ch)-0.13}] [expr {$yt-0.45}] [expr {$::busx($ch)+0.13}] [expr {$yt+0.2}]
    V2 $::busx($ch) $yt
    V1 $::busx($ch) [expr {$yt-0.3}]
    set ::busend($ch) [expr {$yt-0.3}]
    W metal3 $::XVDD [expr {[{*}$Y 1.68]-0.2}] $x [expr {[{*}$Y 1.68]+0.2}]
    set ::swend $x
}
set swties [list [expr {$XS0 - 0.7}]]
swrow P $YP 1
set swties [lrange $swties 0 6]
swrow N $YN -1
set swties [lrange $swties 0 6]

# ---- complement inverters, left of the switch rows ------------------------------------------------------------
# MINb (sg13_lv_nmos 0.5/0.13) under MIPb (sg13_lv_pmos 1/0.13, gate at its bottom), the gates joined by a Metal1
# block; input TRIMb and output TRIMBb rise on Metal2 to their band lines.
set yIn [expr {$YP - 3.2}]
tie 6.2 [expr {$yIn-0.7}] 21.0 [expr {$yIn-0.3}]
W metal1 1.0 [expr {$yIn-0.7}] 6.2 [expr {$yIn-0.3}]
R nwell 6.2 [expr {$yIn+1.46}] 21.0 [expr {$yIn+3.9}]
R nsd 6.5 [expr {$yIn+3.15}] 20.7 [expr {$yIn+3.55}]
R nsc 6.57 [expr {$yIn+3.22}] 20.63 [expr {$yIn+3.48}]
R metal1 $XVDD [expr {$yIn+3.15}] 20.7 [expr {$yIn+3.55}]
V1 [expr {$XVDD+0.3}] [expr {$yIn+3.35}]
R metal2 [expr {$XVDD+0.1}] [expr {$yIn+3.2}] [expr {$XVDD+0.9}] [expr {$yIn+3.5}]
V2 [expr {$XVDD+0.7}] [expr {$yIn+3.35}]
for {set b 0} {$b < 6} {incr b} {
    set nx [expr {7.0 + 2.2*$b}]
    mos MIN$b sg13_lv_nmos 0.5 0.13 1 $nx $yIn
    nplus $nx [expr {$yIn+0.18}] [expr {$nx+0.81}] [expr {$yIn+0.68}]
    mos MIP$b sg13_lv_pmos 1.0 0.13 1 [expr {$nx-0.31}] [expr {$yIn+1.4}] 1
    # sources: NMOS left strip to VSS, PMOS left strip to VDD
    R metal1 [expr {$nx+0.02}] [expr {$yIn-0.3}] [expr {$nx+0.28}] [expr {$yIn+0.25}]
    R metal1 [expr {$nx+0.02}] [expr {$yIn+2.7}] [expr {$nx+0.28}] [expr {$yIn+3.15}]
    # gates joined, input via on the block's left part
    R metal1 [expr {$nx-0.4}] [expr {$yIn+0.82}] [expr {$nx+0.66}] [expr {$yIn+1.63}]
    V1 [expr {$nx-0.2}] [expr {$yIn+1.22}]
    R metal2 [expr {$nx-0.33}] [expr {$yIn+1.07}] [expr {$nx-0.07}] [expr {[bandy $b]+0.15}]
    V2 [expr {$nx-0.2}] [bandy $b]
    lappend bandx($b) [expr {$nx-0.2}]
    # output: right strips of both, up to TRIMBb
    V1 [expr {$nx+0.66}] [expr {$yIn+0.43}]
    V1 [expr {$nx+0.66}] [expr {$yIn+2.27}]
    R metal2 [expr {$nx+0.53}] [expr {$yIn+0.28}] [expr {$nx+0.79}] [expr {[bandy [expr {$b+6}]]+0.15}]
    V2 [expr {$nx+0.66}] [bandy [expr {$b+6}]]
    lappend bandx([expr {$b+6}]) [expr {$nx+0.66}]
}
# the band lines, TRIM0..5 labelled as ports at their left ends
for {set m 0} {$m < 12} {incr m} {
    set xs [lsort -real $bandx($m)]
    R metal3 [expr {[lindex $xs 0]-0.3}] [expr {[bandy $m]-0.13}] [expr {[lindex $xs end]+0.2}] [expr {[bandy $m]+0.13}]
}

# ---- amplifier ------------------------------------------------------------------------------------------------
# Rows, each mirror-symmetric about the array's centre line XC: the NMOS pair (M1, common centroid P N N P, a
# dummy at each end) with the level shifters M6P and M6N left and right; the PMOS followers (M2, each of its four
# parts in its own n-well tied to its output, a dummy at each end of each well); the PMOS top sources (M4,
# P N N P in one n-well on VDD, a dummy at each end). Dummies have drain, source and gate on their rail.
set XC [expr {$X0 + ($NC*$UX - 0.32)/2}]
# strip k of a device at (x, y): centre x, and the y range of the strips
proc sx {type x l k} { expr {$x + ($type eq "n" ? 0.02 : 0.33) + 0.13 + ($l + 0.38)*$k} }
proc sy {type y w} { set o [expr {$type eq "n" ? 0.18 : 0.31}] ; list [expr {$y+$o+0.07}] [expr {$y+$o+$w-0.07}] }
# a device's strips k to a Metal2 line at yl
proc tostrap {type x l ks yl} { foreach k $ks { V1 [sx $type $x $l $k] $yl } }
# a dummy: all strips to its rail at yr (below or above), and its gate bar onto the strips' extensions
proc dummy {name type w l x y yr} {
    mos $name sg13_lv_${type}mos $w $l 1 $x $y
    lassign [sy $type $y $w] y1 y2
    set gy [expr {$y2 + 0.07 + 0.14 + 0.16}]
    foreach k {0 1} {
        set cx [sx $type $x $l $k]
        if {$yr < $y1} {
            R metal1 [expr {$cx-0.13}] $yr [expr {$cx+0.13}] $y1
        } else {
            R metal1 [expr {$cx-0.13}] $y2 [expr {$cx+0.13}] $yr
        }
    }
    # gate bar joined to the right strip
    set cx [sx $type $x $l 1]
    R metal1 [expr {$cx-0.13}] [expr {$y2-0.2}] [expr {$cx+0.13}] $gy
}
set YA 74.0                          ;# NMOS row
set tie_y1 [expr {$YA-1.3}] ; set tie_y2 [expr {$YA-0.9}]
tie 30.0 $tie_y1 78.0 $tie_y2
# substrate ties between the switch pairs (LU.b), joined to this row's tie rail
R metal1 78.0 $tie_y1 [expr {$swend+1.3}] $tie_y2
foreach xt $swties { tie $xt [expr {$YP-5.7}] [expr {$xt+0.4}] $tie_y2 }
W metal1 1.0 $tie_y1 30.0 $tie_y2
# M2 lines over the NMOS row
# each pair of the two halves' lines side by side between VSS shields, so that every line has the same neighbours
# as its mirror line; VDD comes to the shifters from above on Metal3, off these lines
array set yt {SHIFTP 74.9 SHIFTN 75.7 TAILP 76.7 TAILN 77.2 OUTN 78.2 OUTP 78.7 INP 79.7 INN 80.2}
set yshield {74.4 76.2 77.7 79.2 80.7}
set x [expr {$XC - 9.63}]
set m1x {}
foreach {nm kind} {DM1L d M1PA P M1NA N M1NB N M1PB P DM1R d} {
    if {$kind eq "d"} {
        dummy $nm n 5.2 0.3 $x $YA $tie_y2
        nplus $x [expr {$YA+0.18}] [expr {$x+0.98}] [expr {$YA+5.38}]
        set x [expr {$x + 0.98 + 0.5}]
        continue
    }
    mos $nm sg13_lv_nmos 5.2 0.3 5 $x $YA
    nplus $x [expr {$YA+0.18}] [expr {$x+3.7}] [expr {$YA+5.38}]
    set out [expr {$kind eq "P" ? "OUTN" : "OUTP"}]
    set tl [expr {$kind eq "P" ? "TAILP" : "TAILN"}]
    set in [expr {$kind eq "P" ? "INP" : "INN"}]
    tostrap n $x 0.3 {0 2 4} $yt($out)
    tostrap n $x 0.3 {1 3 5} $yt($tl)
    # gate riser from the gate bar to its input line
    set xr [expr {$x + 1.85}]
    R metal1 [expr {$xr-0.13}] [expr {$YA+5.52}] [expr {$xr+0.13}] [expr {$yt($in)+0.15}]
    V1 $xr [expr {$yt($in)}]
    lappend m1x $x
    set x [expr {$x + 3.7 + 0.5}]
}
set m1l [expr {[lindex $m1x 0] - 0.2}] ; set m1r [expr {[lindex $m1x end] + 3.9}]
R metal2 $m1l [expr {$yt(OUTP)-0.13}] $m1r [expr {$yt(OUTP)+0.13}]
R metal2 $m1l [expr {$yt(OUTN)-0.13}] $m1r [expr {$yt(OUTN)+0.13}]
# level shifters, mirror images about XC: DUM M6P DUM left, DUM M6N DUM right; four fingers, sources (SHIFT) on
# strips 0, 2 and 4 and drains (VDD) on 1 and 3, joined below the device and taken up on Metal3 to the top VDD line
foreach {half x0} [list P [expr {$XC - 16.5}] N [expr {$XC + 16.5 - 6.02}]] {
    dummy DM6${half}a n 3.2 0.3 $x0 $YA $tie_y2
    set xm [expr {$x0 + 1.48}]
    mos M6$half sg13_lv_nmos 3.2 0.3 4 $xm $YA
    dummy DM6${half}b n 3.2 0.3 [expr {$xm + 3.56}] $YA $tie_y2
    nplus $x0 [expr {$YA+0.18}] [expr {$x0+6.02}] [expr {$YA+3.38}]
    tostrap n $xm 0.3 {0 2 4} $yt(SHIFT$half)
    foreach k {1 3} {
        set xs [sx n $xm 0.3 $k]
        R metal1 [expr {$xs-0.13}] [expr {$YA-0.62}] [expr {$xs+0.13}] [expr {$YA+0.25}]
    }
    set xd [sx n $xm 0.3 2]
    R metal1 [expr {[sx n $xm 0.3 1]-0.13}] [expr {$YA-0.62}] [expr {[sx n $xm 0.3 3]+0.13}] [expr {$YA-0.3}]
    V1 $xd [expr {$YA-0.46}]
    R metal2 [expr {$xd-0.25}] [expr {$YA-0.61}] [expr {$xd+0.25}] [expr {$YA-0.31}]
    V2 $xd [expr {$YA-0.46}]
    set m6d($half) $xd
    # gate riser over the outer finger's gate, so that the two risers are mirror images
    set in [expr {$half eq "P" ? "INP" : "INN"}]
    set xr [expr {$half eq "P" ? $xm + 0.49 : $xm + 2.53}]
    R metal1 [expr {$xr-0.13}] [expr {$YA+3.52}] [expr {$xr+0.13}] [expr {$yt($in)+0.15}]
    V1 $xr $yt($in)
    set m6x($half) $xr
}
# the NMOS row's lines: INP and INN across both shifters' risers; the VSS shields from the VSS bus on the left to
# the resistors
foreach n {INP INN} { R metal2 [expr {$m6x(P)-0.2}] [expr {$yt($n)-0.13}] [expr {$m6x(N)+0.2}] [expr {$yt($n)+0.13}] }

# followers: four wells, each DUM M2 DUM on its output, an n-tap strip under the devices; P N N P
set YF 84.0
# OUT and SHIFT pairs between VSS shields, as over the NMOS row
array set ytf {VSS 84.9 OUTN 87.9 OUTP 88.4 SHIFTP 89.4 SHIFTN 89.9}
set yshieldf {87.4 88.9 90.4}
set wellw 5.6 ; set wellgap 2.0
set x [expr {$XC - (4*$wellw + 3*$wellgap)/2}]
foreach {nm half} {M2PA P M2NA N M2NB N M2PB P} {
    set out OUT$half
    R nwell $x [expr {$YF-1.1}] [expr {$x+$wellw}] [expr {$YF+5.37}]
    R nsd [expr {$x+0.4}] [expr {$YF-0.8}] [expr {$x+$wellw-0.4}] [expr {$YF-0.4}]
    R nsc [expr {$x+0.47}] [expr {$YF-0.73}] [expr {$x+$wellw-0.47}] [expr {$YF-0.47}]
    R metal1 [expr {$x+0.4}] [expr {$YF-0.8}] [expr {$x+$wellw-0.4}] [expr {$YF-0.4}]
    dummy D${nm}a p 4.75 0.2 $x $YF [expr {$YF-0.4}]
    set xd [expr {$x + 1.18}]
    mos $nm sg13_lv_pmos 4.75 0.2 4 $xd $YF
    dummy D${nm}b p 4.75 0.2 [expr {$xd + 2.92}] $YF [expr {$YF-0.4}]
    tostrap p $x 0.2 {1} $ytf($out)
    tostrap p $xd 0.2 {0 2 4} $ytf($out)
    tostrap p $xd 0.2 {1 3} $ytf(VSS)
    set xr [expr {$xd + 1.62}]
    R metal1 [expr {$xr-0.13}] [expr {$YF+5.2}] [expr {$xr+0.13}] [expr {$ytf(SHIFT$half)+0.15}]
    V1 $xr $ytf(SHIFT$half)
    lappend fx($half) $x
    set x [expr {$x + $wellw + $wellgap}]
}
set fl [expr {$XC - (4*$wellw + 3*$wellgap)/2}] ; set fr [expr {$fl + 4*$wellw + 3*$wellgap}]
R metal2 $fl [expr {$ytf(OUTP)-0.13}] $fr [expr {$ytf(OUTP)+0.13}]
R metal2 $fl [expr {$ytf(OUTN)-0.13}] $fr [expr {$ytf(OUTN)+0.13}]
W metal2 1.0 [expr {$ytf(VSS)-0.2}] $fr [expr {$ytf(VSS)+0.2}]
V1 1.5 $ytf(VSS)
foreach h {P N} { R metal2 [expr {$fl-4.5}] [expr {$ytf(SHIFT$h)-0.13}] [expr {$fr+4.5}] [expr {$ytf(SHIFT$h)+0.13}] }
foreach y $yshieldf {
    R metal2 1.0 [expr {$y-0.13}] [expr {$fr+4.5}] [expr {$y+0.13}]
    V1 1.5 $y
}

# top sources: one n-well on VDD, DUM M4PA M4NA M4NB M4PB DUM, 20 um fingers; an n-tap strip above the gates
set YM 93.0
array set ytm {OUTN 94.0 OUTP 94.5 VDD 111.8}
set rowm [expr {1.48 + 4*4.12 + 1.80}]
set x [expr {$XC - $rowm/2}]
R nwell [expr {$x-0.3}] [expr {$YM-1.1}] [expr {$x+$rowm+0.3}] [expr {$YM+22.6}]
# a second n-tap strip under the devices: every part of the 20 um fingers within 20 um of a tie (LU.a)
R nsd [expr {$x+0.2}] [expr {$YM-0.8}] [expr {$x+$rowm-0.2}] [expr {$YM-0.4}]
R nsc [expr {$x+0.27}] [expr {$YM-0.73}] [expr {$x+$rowm-0.27}] [expr {$YM-0.47}]
R metal1 [expr {$x+0.2}] [expr {$YM-0.8}] [expr {$x+$rowm-0.2}] [expr {$YM-0.4}]
R nsd [expr {$x+0.2}] [expr {$YM+21.6}] [expr {$x+$rowm-0.2}] [expr {$YM+22.0}]
R nsc [expr {$x+0.27}] [expr {$YM+21.67}] [expr {$x+$rowm-0.27}] [expr {$YM+21.93}]
R metal1 [expr {$x+0.2}] [expr {$YM+21.6}] [expr {$x+$rowm-0.2}] [expr {$YM+22.0}]
dummy DM4L p 20.0 0.5 $x $YM [expr {$YM+21.6}]
tostrap p $x 0.5 {0 1} $ytm(VDD)
foreach k {0 1} { R metal1 [expr {[sx p $x 0.5 $k]-0.13}] [expr {$YM-0.4}] [expr {[sx p $x 0.5 $k]+0.13}] [expr {$YM+0.5}] }
set x [expr {$x + 1.18 + 0.3}]
set m4l $x
foreach {nm half} {M4PA P M4NA N M4NB N M4PB P} {
    mos $nm sg13_lv_pmos 20.0 0.5 4 $x $YM
    tostrap p $x 0.5 {0 2 4} $ytm(VDD)
    tostrap p $x 0.5 {1 3} $ytm(OUT$half)
    set x [expr {$x + 3.82 + 0.3}]
}
dummy DM4R p 20.0 0.5 $x $YM [expr {$YM+21.6}]
tostrap p $x 0.5 {0 1} $ytm(VDD)
foreach k {0 1} { R metal1 [expr {[sx p $x 0.5 $k]-0.13}] [expr {$YM-0.4}] [expr {[sx p $x 0.5 $k]+0.13}] [expr {$YM+0.5}] }
# the gates: one Metal1 line on VBP over the four gate bars
R metal1 [expr {$m4l+0.2}] [expr {$YM+20.45}] [expr {$x-0.5}] [expr {$YM+20.61}]
R metal2 $m4l [expr {$ytm(OUTP)-0.13}] $x [expr {$ytm(OUTP)+0.13}]
R metal2 $m4l [expr {$ytm(OUTN)-0.13}] $x [expr {$ytm(OUTN)+0.13}]
W metal2 $XVDD [expr {$ytm(VDD)-0.3}] [expr {max($x+1.8, $m6d(N)+0.5)}] [expr {$ytm(VDD)+0.3}]
foreach h {P N} {
    R metal3 [expr {$m6d($h)-0.13}] [expr {$YA-0.65}] [expr {$m6d($h)+0.13}] [expr {$ytm(VDD)+0.2}]
    V2 $m6d($h) $ytm(VDD)
}

# ---- resistors: DUM RLP RDEG RLN DUM, rppd 1 um wide, right of the buses ---------------------------------------
# RLP and RLN 18.35 um, their top contacts on the SHIFT lines; RDEG 13 um, its top contact on TAILP. Dummies are
# 18.35 um bars with both ends on VSS, 3 um higher so that their top contacts clear the lines that cross them.
set XR0 [expr {$busx(S7) + 2.6}]
proc rppd {name l x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sg13g2::rppd $name w 1.0 l $l bar 0 guard 0
}
set yrl [expr {$yt(SHIFTP) - 18.35 - 0.67}]
set yrd [expr {$yt(TAILP) - 13.0 - 0.67}]
foreach {nm l i} {RDUML 18.35 0 RLP 18.35 1 RDEG 13.0 2 RLN 18.35 3 RDUMR 18.35 4} {
    set x [expr {$XR0 + 2.5*$i}]
    set y [expr {$nm eq "RDEG" ? $yrd : ([string match RDUM* $nm] ? $yrl + 3.0 : ($nm eq "RLN" ? $yrl + $yt(SHIFTN) - $yt(SHIFTP) : $yrl))}]
    rppd $nm $l $x $y
    set rx($nm) [expr {$x + 0.5}]
    set rbot($nm) [expr {$y + 0.19}]
    set rtop($nm) [expr {$y + $l + 0.67}]
    if {$nm ne "RDEG"} {
        # bottom contact to the VSS line under the array's first row
        R metal1 [expr {$x+0.02}] [expr {$Y0-0.65}] [expr {$x+0.98}] [expr {$y+0.1}]
    }
    if {[string match RDUM* $nm]} {
        # top contact to VSS too, on Metal3 past the lines that cross the bars
        V2 $rx($nm) $rbot($nm)
        V2 $rx($nm) $rtop($nm)
        R metal3 [expr {$rx($nm)-0.13}] [expr {$rbot($nm)-0.2}] [expr {$rx($nm)+0.13}] [expr {$rtop($nm)+0.2}]
    }
}
W metal1 $AXR [expr {$Y0-1.05}] [expr {$XR0+2.5*4+1.2}] [expr {$Y0-0.65}]
# SHIFT and TAIL lines: each pair from the same left end, left of M6P, so that both cross both shifters; each on to
# its own resistor's top contact (RLN's bar sits 0.8 um higher, under SHIFTN); TAILN turns down on Metal3 to
# RDEG's bottom contact
set xline0 35.3
R metal2 $xline0 [expr {$yt(SHIFTP)-0.13}] [expr {$rx(RLP)+0.2}] [expr {$yt(SHIFTP)+0.13}]
R metal2 $xline0 [expr {$yt(SHIFTN)-0.13}] [expr {$rx(RLN)+0.2}] [expr {$yt(SHIFTN)+0.13}]
set xtn [expr {$rx(RDEG) - 1.6}]
R metal2 $xline0 [expr {$yt(TAILP)-0.13}] [expr {$rx(RDEG)+0.2}] [expr {$yt(TAILP)+0.13}]
R metal2 $xline0 [expr {$yt(TAILN)-0.13}] [expr {$xtn+0.2}] [expr {$yt(TAILN)+0.13}]
V2 $xtn $yt(TAILN)
R metal3 [expr {$xtn-0.13}] [expr {$rbot(RDEG)-0.13}] [expr {$xtn+0.13}] [expr {$yt(TAILN)+0.2}]
R metal3 [expr {$xtn-0.13}] [expr {$rbot(RDEG)-0.13}] [expr {$rx(RDEG)+0.2}] [expr {$rbot(RDEG)+0.13}]
V2 $rx(RDEG) $rbot(RDEG)
foreach y $yshield {
    R metal2 1.0 [expr {$y-0.13}] [expr {$XR0-0.6}] [expr {$y+0.13}]
    V1 1.5 $y
}
V1 $busx(T) $yt(TAILP) ; set busend(T) $yt(TAILP)
V1 $busx(t) $yt(TAILN) ; set busend(t) $yt(TAILN)

# ---- vertical joins between the rows (Metal3), mirrored about XC ----------------------------------------------
proc vjoin {x ys} {
    set ys [lsort -real $ys]
    foreach y $ys { V2 $x $y }
    R metal3 [expr {$x-0.13}] [expr {[lindex $ys 0]-0.2}] [expr {$x+0.13}] [expr {[lindex $ys end]+0.2}]
}
vjoin 46.0 [list $yt(OUTP) $ytf(OUTP) $ytm(OUTP)]
vjoin [expr {2*$XC - 46.0}] [list $yt(OUTN) $ytf(OUTN) $ytm(OUTN)]
vjoin 35.6 [list $yt(SHIFTP) $ytf(SHIFTP)]
vjoin [expr {2*$XC - 35.6}] [list $yt(SHIFTN) $ytf(SHIFTN)]

# ---- buses and trunks ------------------------------------------------------------------------------------------
# every bit's line from the lowest track to the highest feeder, the tails' on to the NMOS row, the VSS lines from
# the VSS rail under the array as high as the tails': the lines of the two halves are then of equal length
set ybot 1e9 ; set bittop -1e9
foreach ch [array names bustrack] { foreach y $bustrack($ch) { set ybot [expr {min($ybot, $y - 0.2)}] } }
foreach ch {A B C D E F a b c d e f} { set bittop [expr {max($bittop, $busend($ch) + 0.2)}] }
set tailtop [expr {max($busend(T), $busend(t)) + 0.2}]
foreach ch $busorder {
    switch -glob -- $ch {
        S* { set y1 [expr {$Y0 - 1.05}] ; set y2 $tailtop }
        T - t { set y1 $ybot ; set y2 $tailtop }
        default { set y1 $ybot ; set y2 $bittop }
    }
    R metal1 [expr {$busx($ch)-0.13}] $y1 [expr {$busx($ch)+0.13}] $y2
}
W metal1 1.0 [expr {$Y0-1.05}] 2.0 [expr {[lindex $yshieldf end]+0.2}]
W metal3 $XVDD [expr {$yIn+3.0}] [expr {$XVDD+1.0}] [expr {$ytm(VDD)+0.3}]
V2 [expr {$XVDD+0.5}] $ytm(VDD)

# ---- ports: labels on metal drawn here -------------------------------------------------------------------------
proc pin {name layer x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}
pin VSS metal1 1.5 [expr {$ytf(VSS)}]
pin VDD metal3 [expr {$XVDD+0.5}] [expr {$ytm(VDD)}]
pin VBN metal2 3.2 [expr {$Y0+3.6}]
pin VBP metal1 [expr {$XC}] [expr {$YM+20.53}]
pin INP metal2 [expr {$m6x(P)+0.4}] $yt(INP)
pin INN metal2 [expr {$m6x(P)+0.4}] $yt(INN)
pin OUTP metal3 46.0 [expr {($ytf(OUTP)+$ytm(OUTP))/2}]
pin OUTN metal3 [expr {2*$XC - 46.0}] [expr {($ytf(OUTN)+$ytm(OUTN))/2}]
for {set b 0} {$b < 6} {incr b} {
    pin TRIM$b metal3 [expr {[lindex [lsort -real $bandx($b)] 0]-0.15}] [bandy $b]
}

# ---- layout figures: from the geometry placed above -------------------------------------------------------------
# LU.b: the largest distance from any point of an N+ area outside a well to the nearest substrate tie (points
# on a 0.5 um grid over each NMOS active, and its corners)
proc rdist {px py r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {max(0.0, max($x1-$px, $px-$x2))}]
    set dy [expr {max(0.0, max($y1-$py, $py-$y2))}]
    return [expr {hypot($dx, $dy)}]
}
set worst 0.0
foreach a $::nplus {
    lassign $a x1 y1 x2 y2
    set xs [list $x1 $x2] ; set ys [list $y1 $y2]
    for {set xx $x1} {$xx < $x2} {set xx [expr {$xx+0.5}]} { lappend xs $xx }
    for {set yy $y1} {$yy < $y2} {set yy [expr {$yy+0.5}]} { lappend ys $yy }
    foreach px $xs { foreach py $ys {
        set d 1e9
        foreach t $::ties { set d [expr {min($d, [rdist $px $py $t])}] }
        set worst [expr {max($worst, $d)}]
    } }
}
puts [format "LAYOUT nplus_to_tie_max_um = %.2f (LU.b: 20)" $worst]
# wide lines: the least space from each line drawn wide here to shapes drawn here on its layer that are not
# joined to it (joined: touching, directly or through other shapes of the layer). Device geometry from the
# generators is not in this list; the kit's DRC judges all of it.
proc gap {a b} {
    lassign $a l x1 y1 x2 y2 ; lassign $b l2 a1 b1 a2 b2
    set gx [expr {max($a1-$x2, $x1-$a2)}] ; set gy [expr {max($b1-$y2, $y1-$b2)}]
    if {$gx <= 0 && $gy <= 0} { return 0.0 }
    return [expr {($gx > 0 && $gy > 0) ? hypot($gx,$gy) : max($gx,$gy)}]
}
proc root {i} { while {$::par($i) != $i} { set ::par($i) $::par($::par($i)) ; set i $::par($i) } ; return $i }
set least 1e9 ; set where ""
foreach layer [lsort -unique [lmap w $::wide {lindex $w 0}]] {
    set rs [lsearch -all -inline -index 0 $::rects $layer]
    array unset par ; array unset bin
    for {set i 0} {$i < [llength $rs]} {incr i} {
        set par($i) $i
        lassign [lindex $rs $i] l x1 y1 x2 y2
        for {set bx [expr {int(floor($x1/5))}]} {$bx <= int(floor($x2/5))} {incr bx} {
            for {set by [expr {int(floor($y1/5))}]} {$by <= int(floor($y2/5))} {incr by} { lappend bin($bx,$by) $i }
        }
    }
    foreach k [array names bin] {
        set ids $bin($k)
        foreach i $ids { foreach j $ids {
            if {$i < $j && [gap [lindex $rs $i] [lindex $rs $j]] == 0.0} { set par([root $i]) [root $j] }
        } }
    }
    foreach w $::wide {
        if {[lindex $w 0] ne $layer} continue
        set wi [lsearch -exact $rs $w]
        foreach r $rs {
            set g [gap $w $r]
            if {$g == 0.0 || $g > 2.0} continue
            if {[root [lsearch -exact $rs $r]] == [root $wi]} continue
            if {$g < $least} { set least $g ; set where "$layer line at [f [lindex $w 1]],[f [lindex $w 2]]" }
        }
    }
}
puts [format "LAYOUT wide_line_space_min_um = %.3f (%s; rule 0.22 on Metal1, 0.24 on Metal2 to 5)" $least $where]
select top cell
puts "LAYOUT size_um = [box width] x [box height]"

# ---- the GDS (EXTBlock for rppd is added afterwards by layout/extblock.py) ------------------------------------
gds write sieve_amp_trim.gds
puts "LAYOUT wrote [pwd]/sieve_amp_trim.gds"
quit -noprompt
