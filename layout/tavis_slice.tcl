# SIZES
# Widths and lengths in um. The routing follows them, so a resize is a change of one line here
# and of the matching line in the schematic.
set size(pair_w) 1.5        ;# input pair, each of four fingers
set size(pair_l) 0.5
set size(pmos_w) 1          ;# PMOS pair
set size(pmos_l) 0.15
set size(tail_w) 3          ;# tail switch, drawn as two fingers of half this width
set size(tail_l) 0.15
set size(cap_w) 3           ;# coupling capacitor
set size(cap_l) 2
set size(i1p_w) 0.42        ;# first chain stage, SAE to c1
set size(i1n_w) 0.6
set size(i2p_w) 1.2        ;# second chain stage, c1 to c2
set size(i2n_w) 0.42
set size(chain_l) 0.15
set size(d1p_w) 0.42        ;# delay branch, c1 to d1 to dl
set size(d1n_w) 0.42
set size(d2p_w) 0.42
set size(d2n_w) 0.42
set size(delay_l) 0.15
set size(i3pa_w) 0.6        ;# plate NAND: hold PMOS on c2
set size(i3pb_w) 1          ;# plate NAND: restore PMOS on dl
set size(i3na_w) 1.2        ;# plate NAND: series NMOS on c2
set size(i3nb_w) 1.2        ;# plate NAND: series NMOS on dl
set size(mux_w) 1           ;# column mux, one device a bitline
set size(mux_l) 0.15
set size(pre_w) 0.42        ;# bitline precharge
set size(latch_pre_w) 0.42  ;# latch-node precharge and equaliser
set size(pre_l) 0.15
set bitline_equaliser 0     ;# 1 draws the bitline precharge with its equaliser

set cross_offset 0.3       ;# latch-node crossing, from the slice centre
set pch_offset -1.3        ;# PCH_N drop past the latch-node lines, from the slice centre

set out build/layout
file mkdir $out
snap internal

# PRIMITIVES
proc um {value} { return [format %.3fum $value] }

proc R {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square via1 $x $y 0.26
    square m1 $x $y 0.32
    square m2 $x $y 0.32
}

# Flat landing on a 0.23 um metal 1 route
proc via1flat {x y} {
    square via1 $x $y 0.26
    R m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    R m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Narrow landing on a source-drain strip, for strips at the minimum pitch
proc via1v {x y} {
    square via1 $x $y 0.26
    R m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    R m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    square via2 $x $y 0.28
    square m2 $x $y 0.37
    square m3 $x $y 0.37
}

proc via3 {x y} {
    square via3 $x $y 0.32
    square m3 $x $y 0.38
    square m4 $x $y 0.38
}

# Vertical and horizontal wires by centre line
proc vwire {layer x y1 y2 {w 0.26}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {w 0.26}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# Device from the kit's generator, its bounding box's lower left at (x, y)
proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args guard 0
}

# One-finger transistor placed by its diffusion's lower left corner (xd, yd), gate contact on
# the top or bottom. Returns the centre lines of the left and right source-drain strips, the
# gate contact centre and the diffusion's top.
proc fet {name kind xd yd w l side} {
    if {$kind eq "p"} {
        set type sky130_fd_pr__pfet_01v8
        set dx 0.18
        set dy [expr {$side eq "top" ? 0.31 : 0.5}]
        set pad 0.32
    } else {
        set type sky130_fd_pr__nfet_01v8
        set dx 0
        set dy [expr {$side eq "top" ? 0.13 : 0.44}]
        set pad 0.275
    }
    set topc [expr {$side eq "top"}]
    device $name $type [expr {$xd - $dx}] [expr {$yd - $dy}] w $w l $l nf 1 topc $topc botc [expr {1 - $topc}]
    if {$side eq "top"} {
        set gy [expr {$yd + $w + $pad}]
    } else {
        set gy [expr {$yd - $pad}]
    }
    return [list [expr {$xd + 0.145}] [expr {$xd + 0.435 + $l}] [expr {$xd + 0.29 + $l / 2.0}] $gy [expr {$yd + $w}]]
}

# Supply rail on metal 1 across the slice, over a tap strip that runs edge to edge
proc rail {net y} {
    if {$net eq "VDD"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    R $diff 0 [expr {$y - 0.17}] 9.2 [expr {$y + 0.17}]
    R $cont 0.15 [expr {$y - 0.085}] 9.05 [expr {$y + 0.085}]
    R li 0 [expr {$y - 0.085}] 9.2 [expr {$y + 0.085}]
    R mcon 0.15 [expr {$y - 0.085}] 9.05 [expr {$y + 0.085}]
    R m1 0 [expr {$y - 0.24}] 9.2 [expr {$y + 0.24}]
}

# Port label on metal, made a port with its class and use
proc pin {name layer x y class use} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    lappend ::pins [list $name $layer $x $y $class $use]
    port make
    port class $class
    port use $use
}

# Precharge of a pair on one gate net: three fingers VDD | A | B | VDD with the equaliser
# between A and B, the outer gates joined to the middle one by a poly bar over the diffusion,
# or without it two mirrored devices VDD | A and B | VDD with their gate contacts below.
# Returns the VDD strips' centre lines, then the offset of the A and B strips from xc.
proc precharge {name xc y w equaliser} {
    if {$equaliser} {
        set x [expr {$xc - 1.045}]
        device $name sky130_fd_pr__pfet_01v8 $x $y w $w l $::size(pre_l) nf 3
        set top [expr {$y + $w + 0.58}]
        R poly [expr {$x + 0.4}] [expr {$top}] [expr {$x + 1.69}] [expr {$top + 0.2}]
        R m1 [expr {$x + 0.85}] [expr {$top + 0.125}] [expr {$x + 1.24}] [expr {$top + 0.355}]
        foreach dx {0.37 1.33} {
            R m1 [expr {$x + $dx}] [expr {$y + 0.065}] [expr {$x + $dx + 0.39}] [expr {$y + 0.295}]
        }
        return [list [list [expr {$x + 0.325}] [expr {$x + 1.765}]] 0.24]
    }
    # The kit's generator alternates the gate contacts of two fingers, so each side is its own
    # device.
    set fw [expr {0.58 + $::size(pre_l)}]
    set a [fet ${name}a p [expr {$xc - 0.135 - $fw}] [expr {$y + 0.5}] $w $::size(pre_l) bot]
    set b [fet ${name}b p [expr {$xc + 0.135}] [expr {$y + 0.5}] $w $::size(pre_l) bot]
    return [list [list [lindex $a 0] [lindex $b 1]] [expr {$xc - [lindex $a 1]}]]
}

proc draw_slice {cell boosted port} {
    global size
    load $cell -silent
    set ::pins {}

    set xc 4.6          ;# slice centre, mirror line of the two columns
    set xs 2.18         ;# SN track of the latch
    set xb 7.02         ;# SNB track of the latch

    # Array tracks of each column's true and complement line at the top edge
    if {$port eq "A"} {
        set tracks {0.46 1.38 8.74 7.82}
    } else {
        set tracks {4.14 3.22 5.06 5.98}
    }

    # BITLINE ENTRY
    # Every line steps by the same 1.38 um to its column's body tracks (1.84 and 2.76, mirrored
    # in column 1), so the two lines of a pair have the same length and shape. The line that
    # moves across its partner's track steps lower.
    set yhigh -0.35
    set ylow -0.85
    set body {}
    foreach {tx cx} $tracks column {0 1} {
        set dir [expr {$column == 0 ? 1 : -1}]
        if {$port eq "B"} {
            set dir [expr {-$dir}]
        }
        set shift [expr {1.38 * $dir}]
        foreach x [list $tx $cx] {
            set leads [expr {$x == ($dir > 0 ? min($tx, $cx) : max($tx, $cx))}]
            set yj [expr {$leads ? $ylow : $yhigh}]
            vwire m2 $x 0 [expr {$yj - 0.13}]
            hwire m2 $yj $x [expr {$x + $shift}]
            lappend body [expr {$x + $shift}] $yj
        }
    }
    # body: true x, its step y, complement x, its step y, for column 0 then column 1

    # BITLINE PRECHARGE
    set ywell [expr {-1.3 + 0.5}]
    rail VDD -1.3
    set yp -3.1
    set ypch [expr {$yp + 0.18}]
    set ypv [expr {$yp + $size(pre_w) / 2.0 + 0.5}]
    foreach column {0 1} xcol {2.3 6.9} {
        lassign [precharge xpre$column $xcol $yp $size(pre_w) $::bitline_equaliser] vdd strip
        foreach x $vdd {
            R m1 [expr {$x - 0.115}] [expr {$yp + 0.5}] [expr {$x + 0.115}] -1.3
        }
        foreach d [list -$strip $strip] {
            via1 [expr {$xcol + $d}] $ypv
        }
    }
    R m1 0 [expr {$yp + 0.065}] 9.2 [expr {$yp + 0.295}]   ;# PCH_N

    # COLUMN MUX
    # Each column's two devices mirrored about the column centre, bitline inside, latch node
    # outside. Column 0 takes SEL0_N from the gate contacts below, column 1 SEL1_N from above.
    set ym -4.82
    set ymv [expr {$ym + $size(mux_w) / 2.0}]
    set ysel1 [expr {$ym + $size(mux_w) + 0.32}]
    set ysel0 [expr {$ym - 0.32}]
    set drains {}
    set mxw [expr {0.58 + $size(mux_l)}]
    foreach column {0 1} xcol {2.3 6.9} side {bot top} {
        set left [fet xmux${column}l p [expr {$xcol - 0.14 - $mxw}] $ym $size(mux_w) $size(mux_l) $side]
        set right [fet xmux${column}r p [expr {$xcol + 0.14}] $ym $size(mux_w) $size(mux_l) $side]
        lappend drains [lindex $left 0] [lindex $right 1]
        set bitl [lindex $left 1]
        set bitr [lindex $right 0]
        via1v $bitl $ymv
        via1v $bitr $ymv
        # body tracks down to the precharge and the mux
        set i [expr {4 * $column}]
        set xl [expr {min([lindex $body $i], [lindex $body [expr {$i + 2}]])}]
        set xr [expr {max([lindex $body $i], [lindex $body [expr {$i + 2}]])}]
        foreach xt [list $xl $xr] xpv [list [expr {$xcol - 0.24}] [expr {$xcol + 0.24}]] xmv [list $bitl $bitr] {
            set ytop [expr {$xt == [lindex $body $i] ? [lindex $body [expr {$i + 1}]] : [lindex $body [expr {$i + 3}]]}]
            vwire m2 $xt [expr {$ytop + 0.13}] $ypv
            hwire m2 $ypv $xt $xpv
            vwire m2 $xpv $ypv $ymv
            hwire m2 $ymv $xpv $xmv
        }
    }
    R m1 0 [expr {$ysel1 - 0.115}] 9.2 [expr {$ysel1 + 0.115}]   ;# SEL1_N
    R m1 0 [expr {$ysel0 - 0.115}] 9.2 [expr {$ysel0 + 0.115}]   ;# SEL0_N

    # LATCH-NODE PAIR ACROSS THE SLICE
    # Two metal 3 lines that change places at the slice centre, SN on the upper line in
    # column 0 and on the lower in column 1, so that the select lines see both nodes alike.
    # Port A's true lines feed SN from the outer mux devices, port B's from the inner ones.
    set ysn -5.6
    set ysnb -6.35
    if {$port eq "A"} {
        set nets {SN SNB SNB SN}
    } else {
        set nets {SNB SN SN SNB}
    }
    foreach x $drains net $nets {
        via1v $x $ymv
        set upper [expr {($net eq "SN") == ($x < $xc)}]
        vwire m2 $x $ymv $ysnb
        square m2 $x $ysnb 0.37
        via2 $x [expr {$upper ? $ysn : $ysnb}]
    }
    set x1 [expr {[lindex $drains 0] - 0.185}]
    set x2 [expr {[lindex $drains 3] + 0.185}]
    # Crossing: SN steps down on metal 3 at xv, SNB steps up on metal 2 between xv -/+ 0.67,
    # so that both lines pass straight under the PCH_N drop at xc
    set xv [expr {$xc + $::cross_offset}]
    set xlo [expr {$xv - 0.67}]
    set xhi [expr {$xv + 0.67}]
    hwire m3 $ysnb $x1 $xlo 0.37
    hwire m3 $ysn $xhi $x2 0.37
    via2 $xlo $ysnb
    vwire m2 $xlo $ysnb $ysn
    hwire m2 $ysn $xlo $xhi
    via2 $xhi $ysn
    hwire m3 $ysn $x1 [expr {$xv + 0.185}] 0.37
    vwire m3 $xv $ysn $ysnb 0.37
    hwire m3 $ysnb [expr {$xv - 0.185}] $x2 0.37
    via2 $xs $ysn
    via2 $xb $ysn

    # VDD under the pair, so that the select lines above see both lines alike
    set yr2 -7.0
    rail VDD $yr2
    R m1 0 [expr {$yr2 + 0.24}] 9.2 [expr {$ysel0 - 0.255}]

    # LATCH-NODE PRECHARGE
    set yl [expr {$yr2 - 2.0}]
    set vdd [lindex [precharge xpcl $xc $yl $size(latch_pre_w) 1] 0]
    foreach x $vdd {
        R m1 [expr {$x - 0.115}] [expr {$yl + 0.5}] [expr {$x + 0.115}] $yr2
    }
    set ylv [expr {$yl + $size(latch_pre_w) / 2.0 + 0.5}]
    via1 [expr {$xc - 0.24}] $ylv
    via1 [expr {$xc + 0.24}] $ylv
    hwire m2 $ylv $xs [expr {$xc - 0.24}] 0.32
    hwire m2 $ylv [expr {$xc + 0.24}] $xb 0.32
    # PCH_N drop from the precharge line to the middle gate contact. It runs on metal 4, since
    # on metal 2 it coupled more to the inner bitline of each column and to the SNB drops.
    set ylg [expr {$yl + $size(latch_pre_w) + 0.82}]
    via1 $xc $ypch
    via1 $xc $ylg
    foreach y [list $ypch $ylg] {
        via2 $xc $y
        via3 $xc $y
        square m3 $xc $y 0.5
    }
    # It steps aside to xp to pass the latch-node lines where both run straight on metal 3,
    # since over their crossing it coupled more to SN.
    set xp [expr {$xc + $::pch_offset}]
    set yabove [expr {$ysn + 1.0}]
    set ybelow [expr {$ysnb - 1.0}]
    vwire m4 $xc $yabove $ypch 0.3
    vwire m4 $xp $ybelow $yabove 0.3
    vwire m4 $xc $ylg $ybelow 0.38
    foreach y [list $yabove $ybelow] {
        hwire m4 $y [expr {min($xc, $xp) - 0.15}] [expr {max($xc, $xp) + 0.15}] 0.3
    }

    # PMOS PAIR
    # XMP1 (drain SN) left with its gate contact above, XMP2 (drain SNB) right with its gate
    # contact below; each drain reaches the other gate past the diffusion, so the pair is the
    # same under a half turn. Sources inside, to the rail below on metal 2.
    set pw [expr {0.58 + $size(pmos_l)}]
    set yd [expr {$yl - 1.45 - $size(pmos_w)}]
    set p1 [fet xmp1 p [expr {$xc - 0.17 - $pw}] $yd $size(pmos_w) $size(pmos_l) top]
    set p2 [fet xmp2 p [expr {$xc + 0.17}] $yd $size(pmos_w) $size(pmos_l) bot]
    set ytop [expr {$yd + $size(pmos_w)}]
    set yup [expr {$ytop + 0.32}]
    set ydn [expr {$yd - 0.32}]
    # SN: XMP1 drain down and across to XMP2's gate, on to the SN track
    vwire m1 [lindex $p1 0] $ydn $ytop 0.23
    hwire m1 $ydn [expr {$xs - 0.16}] [expr {[lindex $p2 2] + 0.145}] 0.23
    via1flat $xs $ydn
    # SNB: XMP2 drain up and across to XMP1's gate, on to the SNB track
    vwire m1 [lindex $p2 1] $yd $yup 0.23
    hwire m1 $yup [expr {[lindex $p1 2] - 0.145}] [expr {$xb + 0.16}] 0.23
    via1flat $xb $yup
    set yv3 [expr {$yd - 1.0}]
    rail VDD $yv3
    # VDD rail above the pair, at the gap the SN route has to the rail below, so that the SNB
    # route is kept off the precharge's PCH_N contacts
    set yv2 [expr {$yup + 0.68}]
    rail VDD $yv2
    set yqv [expr {$yd + $size(pmos_w) / 2.0}]
    via1 [lindex $p1 1] $yqv
    via1 [lindex $p2 0] $yqv
    hwire m2 $yqv [lindex $p1 1] [lindex $p2 0] 0.32
    via1 $xc $yv3
    vwire m2 $xc $yv3 $yqv 0.2
    R nwell -0.2 [expr {$yv3 - 0.4}] 9.4 $ywell

    # INPUT PAIR
    # Fingers A B B A with a dummy at each end. A fingers take their gate from above, B
    # fingers from below. The upper route sees a VSS shield at the same gap as the lower
    # route sees the VSS rail.
    set yn [expr {$yv3 - 1.7 - $size(pair_w)}]
    set fw [expr {0.58 + $size(pair_l)}]
    set pitch [expr {$fw + 0.27}]
    set x0 [expr {$xc - 3 * $pitch + 0.135}]
    set k 0
    foreach name {xdum1 xmn1a xmn2a xmn2b xmn1b xdum2} kind {dummy top bot bot top dummy} {
        set x [expr {$x0 + $k * $pitch}]
        if {$kind eq "dummy"} {
            device $name sky130_fd_pr__nfet_01v8 $x [expr {$yn - 0.44}] w $size(pair_w) l $size(pair_l) nf 1
        } else {
            set f($k) [fet $name n $x $yn $size(pair_w) $size(pair_l) $kind]
        }
        incr k
    }
    set yup [expr {$yn + $size(pair_w) + 0.275}]
    set ydn [expr {$yn - 0.275}]
    set ysh [expr {$yup + 0.675}]
    rail VSS $ysh
    hwire m1 $yup [expr {$xs - 0.16}] [expr {$xb + 0.16}] 0.23  ;# A gates, B drains
    hwire m1 $ydn [expr {$xs - 0.16}] [expr {$xb + 0.16}] 0.23  ;# B gates, A drains
    # B drains up, A drains down
    foreach x [list [lindex $f(2) 1] [lindex $f(3) 0]] {
        vwire m1 $x $yn $yup 0.23
    }
    foreach x [list [lindex $f(1) 0] [lindex $f(4) 1]] {
        vwire m1 $x $ydn [expr {$yn + $size(pair_w)}] 0.23
    }
    via1flat $xs $ydn
    via1flat $xb $yup
    # Tail: A and B sources joined, on metal 3 across the pair
    set yt [expr {$yn + $size(pair_w) / 2.0}]
    foreach a {1 4} b {2 3} {
        set xa [lindex $f($a) [expr {$a == 1 ? 1 : 0}]]
        set xbb [lindex $f($b) [expr {$b == 2 ? 0 : 1}]]
        R m1 [expr {min($xa, $xbb) - 0.115}] $yn [expr {max($xa, $xbb) + 0.115}] [expr {$yn + $size(pair_w)}]
        via1 [expr {($xa + $xbb) / 2.0}] $yt
        via2 [expr {($xa + $xbb) / 2.0}] $yt
        lappend tailx [expr {($xa + $xbb) / 2.0}]
    }
    hwire m3 $yt [lindex $tailx 0] [lindex $tailx 1] 0.3
    via2 $xc $yt

    # Dummies to VSS, down to the rail below the pair
    set yvss [expr {$yn - 0.95}]
    rail VSS $yvss
    foreach k {0 5} {
        set x [expr {$x0 + $k * $pitch}]
        R m1 [expr {$x + 0.03}] $yvss [expr {$x + $fw - 0.03}] $ysh
    }
    # Track ends and ports of the latch nodes
    vwire m2 $xs $ysn $ydn
    vwire m2 $xb $ysn [expr {($yup + $ydn) / 2.0}]
    square m2 $xb $ysn 0.37

    # TAIL SWITCH
    # Two fingers mirrored about the centre, drains inside to the tail, gates on SAE above.
    set ysae [expr {$yvss - 0.65}]
    set hw [expr {$size(tail_w) / 2.0}]
    set tw [expr {0.58 + $size(tail_l)}]
    set ytd [expr {$ysae - 0.275 - $hw}]
    set t1 [fet xmt1 n [expr {$xc - 0.2 - $tw}] $ytd $hw $size(tail_l) top]
    set t2 [fet xmt2 n [expr {$xc + 0.2}] $ytd $hw $size(tail_l) top]
    hwire m1 $ysae 0 9.2 0.23                                   ;# SAE
    set ytv [expr {$ytd + $hw / 2.0}]
    via1 [lindex $t1 1] $ytv
    via1 [lindex $t2 0] $ytv
    hwire m2 $ytv [lindex $t1 1] [lindex $t2 0] 0.32
    vwire m2 $xc $ytv $yt 0.26
    set yvss2 [expr {$ytd - 0.6}]
    rail VSS $yvss2
    foreach x [list [lindex $t1 0] [lindex $t2 1]] {
        vwire m1 $x $yvss2 $ytd 0.23
    }
    set ybottom [expr {$yvss2 - 0.5}]

    if {$boosted} {
        # BOOST CHAIN
        # SAE -> I1 -> c1 -> I2 -> c2, c1 -> D1 -> d1 -> D2 -> dl, then the NAND of c2 and dl
        # onto the plate. Each stage is an NMOS over a PMOS with their gate contacts joined
        # between them; the gate is reached left of that join and the output runs on metal 2
        # from drain to drain. The b column (dl) stands left of the a column (c2) so the
        # series NMOS share their middle node across the gap.
        set cl $size(chain_l)
        set dl $size(delay_l)
        set stages [list \
            i1 $size(i1n_w) $size(i1p_w) $cl \
            d1 $size(d1n_w) $size(d1p_w) $dl \
            d2 $size(d2n_w) $size(d2p_w) $dl \
            i2 $size(i2n_w) $size(i2p_w) $cl \
            i3b $size(i3nb_w) $size(i3pb_w) $cl \
            i3a $size(i3na_w) $size(i3pa_w) $cl]
        set nmax 0
        set pmax 0
        foreach {s wn wp l} $stages {
            set nmax [expr {max($nmax, $wn)}]
            set pmax [expr {max($pmax, $wp)}]
        }
        set nbot [expr {$yvss2 - 0.45 - $nmax}]
        set pt [expr {$nbot - 2.1}]
        set ya [expr {$nbot - 0.35}]
        set yb [expr {$nbot - 1.05}]
        set yc [expr {$nbot - 1.75}]
        set xd 0.56
        foreach {s wn wp l} $stages {
            set n($s) [fet x${s}n n $xd $nbot $wn $l bot]
            set p($s) [fet x${s}p p $xd [expr {$pt - $wp}] $wp $l top]
            set gx [lindex $n($s) 2]
            R m1 [expr {$gx - 0.145}] [expr {$pt + 0.205}] [expr {$gx + 0.145}] [expr {$nbot - 0.16}]
            set g($s) [expr {$gx - 0.3}]
            set top($s) [expr {$nbot + $wn}]
            set xd [expr {$xd + 0.58 + $l + 0.6}]
        }
        set yvdd4 [expr {$pt - $pmax - 0.6}]
        rail VDD $yvdd4
        R nwell -0.2 [expr {$yvdd4 - 0.4}] 9.4 [expr {$pt + 0.5}]

        # Inverters: sources to the rails, drains joined on metal 2
        foreach s {i1 d1 d2 i2} {
            vwire m1 [lindex $n($s) 0] $yvss2 [expr {$nbot + 0.2}] 0.23
            vwire m1 [lindex $p($s) 0] $yvdd4 [expr {$pt - 0.2}] 0.23
            set xo [lindex $n($s) 1]
            via1 $xo [expr {$nbot + 0.21}]
            via1 $xo [expr {$pt - 0.21}]
            vwire m2 $xo [expr {$nbot + 0.21}] [expr {$pt - 0.21}]
            set o($s) $xo
        }

        # NAND: series NMOS through n3, parallel PMOS
        set na $n(i3a)
        set nb $n(i3b)
        set ymid [expr {$nbot + $size(i3na_w) / 2.0}]
        hwire m1 $ymid [lindex $nb 1] [lindex $na 0] 0.23
        vwire m1 [lindex $nb 0] $yvss2 [expr {$nbot + 0.2}] 0.23
        vwire m1 [lindex $p(i3a) 0] $yvdd4 [expr {$pt - 0.2}] 0.23
        vwire m1 [lindex $p(i3b) 0] $yvdd4 [expr {$pt - 0.2}] 0.23
        set xboost [lindex $na 1]
        set xpb [lindex $p(i3b) 1]
        set yboost [expr {$pt - $pmax - 0.1}]
        via1 $xboost [expr {$nbot + 0.21}]
        via1 $xboost [expr {$pt - 0.21}]
        via1 $xpb [expr {$pt - 0.21}]
        vwire m2 $xboost [expr {$nbot + 0.21}] $yboost
        vwire m2 $xpb [expr {$pt - 0.21}] $yboost
        set xplate 6.55
        hwire m2 $yboost $xplate $xboost

        # Chain wiring: metal 2 on level a, metal 3 on levels b and c where a net passes
        # another stage
        set xsae $g(i1)
        via1 $xsae $ysae
        vwire m2 $xsae $ysae $ya
        via1 $g(i1) $ya
        foreach {from to} [list $o(i1) $g(d1) $o(d1) $g(d2) $o(i2) $g(i3a)] {
            hwire m2 $ya $from $to
            via1 $to $ya
        }
        foreach {from to y} [list $o(i1) $g(i2) $yb $o(d2) $g(i3b) $yc] {
            via2 $from $y
            via2 $to $y
            via1 $to $y
            hwire m3 $y $from $to 0.37
        }

        # COUPLING CAPACITOR
        # Unrotated below the chain, centred; top plate (metal 4) on the tail, bottom plate
        # (metal 3) on the plate node.
        set cwx [expr {$size(cap_w) + 1.86}]
        set chy [expr {$size(cap_l) + 0.4}]
        set xcap [expr {$xc - $cwx / 2.0}]
        set ycap [expr {$yvdd4 - 0.6 - $chy}]
        device xc1 sky130_fd_pr__cap_mim_m3_1 $xcap $ycap w $size(cap_w) l $size(cap_l)
        via3 $xc $yt
        R m4 [expr {$xc - 0.15}] [expr {$ycap + 1.0}] [expr {$xc + 0.15}] $yt
        via2 $xplate $yboost
        R m3 [expr {$xplate - 0.185}] [expr {$ycap + $chy - 0.1}] [expr {$xplate + 0.185}] $yboost
        set ybottom [expr {$ycap - 0.3}]
    }

    # PORTS
    foreach {name x} [list BL0 [lindex $tracks 0] BLB0 [lindex $tracks 1] BL1 [lindex $tracks 2] BLB1 [lindex $tracks 3]] {
        pin $name m2 $x -0.1 inout signal
    }
    pin PCH_N m1 0.1 $ypch input signal
    pin SEL1_N m1 0.1 $ysel1 input signal
    pin SEL0_N m1 0.1 $ysel0 input signal
    pin SAE m1 0.1 $ysae input signal
    pin SN m2 $xs $ydn inout signal
    pin SNB m2 $xb $yup inout signal
    foreach y [list -1.3 $yr2 $yv2 $yv3] {
        pin VDD m1 0.1 $y inout power
    }
    if {$boosted} {
        pin VDD m1 0.1 $yvdd4 inout power
    }
    pin VSS m1 0.1 $yvss inout ground
    pin VSS m1 0.1 $yvss2 inout ground

    # The wells run past the side edges to enclose the edge-to-edge taps; the outline stays
    # at the 9.2 um pitch.
    box 0um [um $ybottom] 9.2um 0um
    property FIXED_BBOX [box values]
    select top cell
    gds write $::out/$cell.gds
    lef write $::out/$cell.lef
    set ::slice_pins($cell) $::pins
}

# Two slices side by side, so that DRC sees the seam
proc draw_array {cell} {
    load ${cell}_x2 -silent
    foreach k {0 1} {
        box [um [expr {9.2 * $k}]] 0um [um [expr {9.2 * $k}]] 0um
        getcell $cell child 0 0
        identify ${cell}_$k
    }
    set shared {PCH_N SEL0_N SEL1_N SAE VDD VSS}
    foreach k {0 1} {
        foreach p $::slice_pins($cell) {
            lassign $p name layer x y class use
            if {$name in $shared} {
                if {$k == 1} {
                    continue
                }
            } else {
                set name ${name}_$k
            }
            pin $name $layer [expr {$x + 9.2 * $k}] $y $class $use
        }
    }
    select top cell
    gds write $::out/${cell}_x2.gds
}

draw_slice tavis_slice 1 A
draw_slice tavis_slice_b 1 B
draw_slice tavis_slice_plain 0 A
draw_array tavis_slice
draw_array tavis_slice_b
quit -noprompt
