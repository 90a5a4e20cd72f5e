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

# Device from the kit's generator, its bounding box's lower left at (x, y)
proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args guard 0
}

# Supply rail on metal 1 across the slice, over a tap strip
proc rail {net y {tapx1 0.2} {tapx2 9.0}} {
    if {$net eq "VDD"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    R $diff $tapx1 [expr {$y - 0.17}] $tapx2 [expr {$y + 0.17}]
    R $cont [expr {$tapx1 + 0.15}] [expr {$y - 0.085}] [expr {$tapx2 - 0.15}] [expr {$y + 0.085}]
    R li [expr {$tapx1 + 0.05}] [expr {$y - 0.085}] [expr {$tapx2 - 0.05}] [expr {$y + 0.085}]
    R mcon [expr {$tapx1 + 0.15}] [expr {$y - 0.085}] [expr {$tapx2 - 0.15}] [expr {$y + 0.085}]
    R m1 0 [expr {$y - 0.24}] 9.2 [expr {$y + 0.24}]
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# Latch-node precharge and bitline precharge: three fingers VDD | A | B | VDD on one gate net.
# The outer gates are joined to the middle one by a poly bar over the diffusion.
proc precharge {name x y} {
    device $name sky130_fd_pr__pfet_01v8 $x $y w 0.42 l 0.15 nf 3
    R poly [expr {$x + 0.4}] [expr {$y + 1.0}] [expr {$x + 1.69}] [expr {$y + 1.2}]
    R m1 [expr {$x + 0.85}] [expr {$y + 1.125}] [expr {$x + 1.24}] [expr {$y + 1.355}]
    foreach dx {0.37 1.33} {
        R m1 [expr {$x + $dx}] [expr {$y + 0.065}] [expr {$x + $dx + 0.39}] [expr {$y + 0.295}]
    }
}

proc draw_slice {cell boosted} {
    load $cell -silent

    set xc 5.1          ;# latch centre
    set xs 2.68         ;# SN track
    set xb 7.52         ;# SNB track

    # WELLS
    set yq -11.8
    set yv3 [expr {$yq - 0.95}]
    R nwell 0 [expr {$yv3 - 0.4}] 9.2 0

    # BITLINE PRECHARGE
    rail VDD -0.4
    set yp -2.15
    precharge xpre0 0.095 $yp
    precharge xpre1 7.015 $yp
    foreach x {0.42 1.86 7.34 8.78} {
        R m1 [expr {$x - 0.115}] [expr {$yp + 0.92}] [expr {$x + 0.115}] -0.4
    }
    foreach x {0.9 1.38 7.82 8.3} {
        via1 $x [expr {$yp + 0.71}]
    }
    R m1 0 [expr {$yp + 0.065}] 9.2 [expr {$yp + 0.295}]   ;# PCH_N
    set ypch [expr {$yp + 0.18}]

    # BITLINES
    # Array tracks at the top edge, then each line moves to its precharge contact and
    # crosses to its mux device on its own metal 3 level.
    set y1 -2.65
    set y2 -3.35
    set y3 -4.05
    set y4 -4.75
    set ym -7.5
    set yv [expr {$ym + 1.25}]
    R m2 0.33 -0.9 0.59 0
    R m2 0.33 -1.03 1.03 -0.77
    R m2 0.77 $y2 1.03 -0.9
    R m2 8.61 -0.9 8.87 0
    R m2 8.17 -1.03 8.87 -0.77
    R m2 8.17 $y1 8.43 -0.9
    R m2 1.25 $y3 1.51 0
    R m2 7.69 $y4 7.95 0
    foreach {x y} [list 8.3 $y1 3.16 $y1 0.9 $y2 2.2 $y2 1.38 $y3 7.04 $y3] {
        via2 $x $y
    }
    R m3 3.16 [expr {$y1 - 0.15}] 8.3 [expr {$y1 + 0.15}]
    R m3 0.9 [expr {$y2 - 0.15}] 2.2 [expr {$y2 + 0.15}]
    R m3 1.38 [expr {$y3 - 0.15}] 7.04 [expr {$y3 + 0.15}]
    R m2 7.69 [expr {$y4 - 0.13}] 8.13 [expr {$y4 + 0.13}]
    R m2 3.03 $yv 3.29 $y1
    R m2 2.07 $yv 2.33 $y2
    R m2 6.91 $yv 7.17 $y3
    R m2 7.87 $yv 8.13 $y4

    # COLUMN MUX
    # BL0 | SN | BL1 and BLB0 | SNB | BLB1, SEL0_N on the lower gate contacts, SEL1_N on the upper.
    device xmuxt sky130_fd_pr__pfet_01v8 1.875 $ym w 1.5 l 0.15 nf 2
    device xmuxc sky130_fd_pr__pfet_01v8 6.715 $ym w 1.5 l 0.15 nf 2
    foreach x {2.2 2.68 3.16 7.04 7.52 8.0} {
        via1 $x $yv
    }
    R m1 0 [expr {$ym + 2.205}] 9.2 [expr {$ym + 2.435}]   ;# SEL1_N
    R m1 0 [expr {$ym + 0.065}] 9.2 [expr {$ym + 0.295}]   ;# SEL0_N
    set ysel1 [expr {$ym + 2.32}]
    set ysel0 [expr {$ym + 0.18}]

    # LATCH-NODE PRECHARGE
    rail VDD -8.1
    set yl -10.1
    precharge xpcl [expr {$xc - 1.045}] $yl
    foreach x [list [expr {$xc - 0.72}] [expr {$xc + 0.72}]] {
        R m1 [expr {$x - 0.115}] [expr {$yl + 0.92}] [expr {$x + 0.115}] -8.1
    }
    set ylv [expr {$yl + 0.71}]
    via1 [expr {$xc - 0.24}] $ylv
    via1 [expr {$xc + 0.24}] $ylv
    R m2 $xs [expr {$ylv - 0.16}] [expr {$xc - 0.24}] [expr {$ylv + 0.16}]
    R m2 [expr {$xc + 0.24}] [expr {$ylv - 0.16}] $xb [expr {$ylv + 0.16}]
    # PCH_N drop from the precharge line to the middle gate contact
    set ylg [expr {$yl + 1.24}]
    via1 $xc $ypch
    via1 $xc $ylg
    R m2 [expr {$xc - 0.1}] $ylg [expr {$xc + 0.1}] $ypch

    # PMOS PAIR
    # XMP1 gate on top, XMP2 gate below, so the cross-couple needs no crossing.
    device xmp1 sky130_fd_pr__pfet_01v8 [expr {$xc - 1.195}] $yq w 0.42 l 0.3 nf 1 topc 1 botc 0
    device xmp2 sky130_fd_pr__pfet_01v8 [expr {$xc - 0.045}] [expr {$yq - 0.19}] w 0.42 l 0.3 nf 1 topc 0 botc 1
    R m1 [expr {$xc - 0.72}] [expr {$yq + 0.935}] [expr {$xb + 0.16}] [expr {$yq + 1.165}]
    R m1 [expr {$xc + 0.755}] [expr {$yq + 0.31}] [expr {$xc + 0.985}] [expr {$yq + 1.165}]
    via1 $xb [expr {$yq + 1.05}]
    R m1 [expr {$xs - 0.16}] [expr {$yq - 0.125}] [expr {$xc + 0.72}] [expr {$yq + 0.105}]
    R m1 [expr {$xc - 0.985}] [expr {$yq - 0.125}] [expr {$xc - 0.755}] [expr {$yq + 0.73}]
    via1 $xs [expr {$yq - 0.01}]
    set yqv [expr {$yq + 0.52}]
    via1 [expr {$xc - 0.28}] $yqv
    via1 [expr {$xc + 0.28}] $yqv
    R m2 [expr {$xc - 0.44}] [expr {$yqv - 0.16}] [expr {$xc + 0.44}] [expr {$yqv + 0.16}]
    rail VDD $yv3
    via1 $xc $yv3
    R m2 [expr {$xc - 0.1}] $yv3 [expr {$xc + 0.1}] [expr {$yq + 1.45}]

    # INPUT PAIR AND TAIL SWITCH
    # Fingers A B B A with a dummy at each end; A fingers (SN drain) take their gate from
    # above, B fingers (SNB drain) from below. The tail switch stands beside them.
    # The SNB route above the fingers sees a VSS shield at the same gap as the SN route
    # below them sees the VSS rail, which also keeps SAE off SNB.
    set yn [expr {$yv3 - 2.7}]
    set ysae [expr {$yn + 2.065}]
    device xmt sky130_fd_pr__nfet_01v8 0.185 [expr {$yn - 0.13}] w 1.68 l 0.15 nf 1 topc 1 botc 0
    set x0 [expr {$xc - 3.915}]
    device xdum1 sky130_fd_pr__nfet_01v8 $x0 [expr {$yn - 0.44}] w 1 l 0.5 nf 1
    device xmn1a sky130_fd_pr__nfet_01v8 [expr {$x0 + 1.35}] [expr {$yn - 0.13}] w 1 l 0.5 nf 1 topc 1 botc 0
    device xmn2a sky130_fd_pr__nfet_01v8 [expr {$x0 + 2.70}] [expr {$yn - 0.44}] w 1 l 0.5 nf 1 topc 0 botc 1
    device xmn2b sky130_fd_pr__nfet_01v8 [expr {$x0 + 4.05}] [expr {$yn - 0.44}] w 1 l 0.5 nf 1 topc 0 botc 1
    device xmn1b sky130_fd_pr__nfet_01v8 [expr {$x0 + 5.40}] [expr {$yn - 0.13}] w 1 l 0.5 nf 1 topc 1 botc 0
    device xdum2 sky130_fd_pr__nfet_01v8 [expr {$x0 + 6.75}] [expr {$yn - 0.44}] w 1 l 0.5 nf 1
    R m1 0 [expr {$ysae - 0.115}] 9.2 [expr {$ysae + 0.115}]   ;# SAE
    R m1 1.1 [expr {$yn + 1.56}] 9.1 [expr {$yn + 1.81}]       ;# shield
    R m1 1.1 [expr {$yn + 1.53}] [expr {$xs - 0.3}] [expr {$yn + 1.56}]
    R m1 [expr {$xs + 0.3}] [expr {$yn + 1.53}] 9.1 [expr {$yn + 1.56}]
    R m1 [expr {$xs - 0.16}] [expr {$yn + 1.16}] [expr {$xb + 0.16}] [expr {$yn + 1.39}]
    R m1 [expr {$xs - 0.16}] [expr {$yn - 0.39}] [expr {$xb + 0.16}] [expr {$yn - 0.16}]
    foreach x [list [expr {$xc - 0.28}] [expr {$xc + 0.28}]] {
        R m1 [expr {$x - 0.115}] $yn [expr {$x + 0.115}] [expr {$yn + 1.16}]
    }
    foreach x [list $xs $xb] {
        R m1 [expr {$x - 0.115}] [expr {$yn - 0.16}] [expr {$x + 0.115}] $yn
    }
    via1flat $xs [expr {$yn + 1.275}]
    via1flat $xb [expr {$yn - 0.275}]

    # Tail on metal 3, spanning both latch-node tracks alike
    set yt [expr {$yn + 0.5}]
    foreach x [list [expr {$xc - 1.35}] [expr {$xc + 1.35}]] {
        R m1 [expr {$x - 0.395}] $yn [expr {$x + 0.395}] [expr {$yn + 1.0}]
    }
    foreach x [list 0.77 [expr {$xc - 1.15}] [expr {$xc + 1.15}]] {
        via1 $x $yt
        via2 $x $yt
    }
    R m3 0.77 [expr {$yt - 0.15}] 8.9 [expr {$yt + 0.15}]

    # Sources, dummies and tail switch to VSS
    set yvss [expr {$yn - 0.95}]
    rail VSS $yvss
    foreach x [list [expr {$x0 + 0.03}] [expr {$x0 + 6.78}]] {
        R m1 $x $yvss [expr {$x + 1.02}] [expr {$yn + 1.7}]
    }
    R m1 0.215 $yvss 0.445 $yn

    # LATCH NODES TO THE BOTTOM EDGE
    set ybot [expr {$yn - 7.35}]
    R m2 [expr {$xs - 0.13}] $ybot [expr {$xs + 0.13}] $yv
    R m2 [expr {$xb - 0.13}] $ybot [expr {$xb + 0.13}] $yv

    if {$boosted} {
        # BOOST CHAIN
        # Three inverters SAE -> c1 -> c2 -> boost, NMOS above PMOS, each gate a poly bar
        # between the two devices with its contact on the left.
        set ycn [expr {$yn - 2.6}]
        set ycp [expr {$ycn - 1.56}]
        set yg [expr {$ycn - 0.35}]
        set yv4 [expr {$ycp - 0.19}]
        set k 0
        set chain {3.595 4.795 5.995}
        foreach ax $chain {
            incr k
            if {$k == 3} {
                device xi${k}n sky130_fd_pr__nfet_01v8 $ax $ycn w 1 l 0.15 nf 1 topc 0 botc 0
                set ntop [expr {$ycn + 1.13}]
            } else {
                device xi${k}n sky130_fd_pr__nfet_01v8 $ax $ycn w 0.42 l 0.15 nf 1 topc 0 botc 0
                set ntop [expr {$ycn + 0.55}]
            }
            device xi${k}p sky130_fd_pr__pfet_01v8 [expr {$ax - 0.18}] $ycp w 0.42 l 0.15 nf 1 topc 0 botc 0
            R poly [expr {$ax + 0.29}] [expr {$ycp + 0.86}] [expr {$ax + 0.44}] $ycn
            R poly [expr {$ax - 0.25}] [expr {$yg - 0.165}] [expr {$ax + 0.44}] [expr {$yg + 0.165}]
            R polycont [expr {$ax - 0.2}] [expr {$yg - 0.085}] [expr {$ax - 0.03}] [expr {$yg + 0.085}]
            R li [expr {$ax - 0.28}] [expr {$yg - 0.085}] [expr {$ax + 0.05}] [expr {$yg + 0.085}]
            R mcon [expr {$ax - 0.2}] [expr {$yg - 0.085}] [expr {$ax - 0.03}] [expr {$yg + 0.085}]
            R m1 [expr {$ax - 0.26}] [expr {$yg - 0.145}] [expr {$ax + 0.03}] [expr {$yg + 0.145}]
            R m1 [expr {$ax + 0.47}] [expr {$ycp + 0.31}] [expr {$ax + 0.70}] [expr {$ycn + 0.55}]
            R m1 [expr {$ax + 0.03}] $ntop [expr {$ax + 0.26}] $yvss
            R m1 [expr {$ax + 0.03}] $yv4 [expr {$ax + 0.26}] [expr {$ycp + 0.73}]
            if {$k > 1} {
                R m1 [expr {$ax - 0.73}] [expr {$yg - 0.145}] [expr {$ax + 0.03}] [expr {$yg + 0.145}]
            }
        }
        set ax1 [lindex $chain 0]
        set ax3 [lindex $chain 2]
        R nwell [expr {$ax1 - 0.5}] [expr {$yv4 - 0.4}] [expr {$ax3 + 1.1}] [expr {$ycn - 0.52}]
        rail VDD $yv4 [expr {$ax1 - 0.2}] [expr {$ax3 + 0.8}]

        # SAE to the first inverter
        # Down the left edge, across both latch-node tracks alike on metal 3 over the VSS
        # rail, then down to the chain. A dummy stub on the SNB side gives SNB the coupling
        # that the last drop and the first gate give SN; its place was set from extraction.
        set xsae [expr {$ax1 - 0.115}]
        set xdummy [expr {2 * $xc - $xsae + 0.25}]
        via1flat 0.2 [expr {$ysae + 0.02}]
        R m2 0.1 $yvss 0.3 $ysae
        via2 0.2 $yvss
        R m3 0.2 [expr {$yvss - 0.15}] 8.9 [expr {$yvss + 0.15}]
        foreach x [list $xsae $xdummy] {
            via2 $x $yvss
        }
        R m2 [expr {$xsae - 0.1}] $yg [expr {$xsae + 0.1}] $yvss
        R m2 [expr {$xdummy - 0.1}] [expr {$yg - 0.16}] [expr {$xdummy + 0.1}] $yvss
        via1 $xsae $yg

        # COUPLING CAPACITOR
        # Over the chain, turned upright to fit between the latch-node tracks. Top plate
        # (metal 4) on the tail, bottom plate (metal 3) on the chain output.
        set ycap [expr {$yn - 7.15}]
        device xc1 sky130_fd_pr__cap_mim_m3_1 [expr {$xc - 1.2}] $ycap w 3 l 2
        select cell xc1
        rotate 90
        via3 $xc $yt
        R m4 [expr {$xc - 0.15}] [expr {$ycap + 3.2}] [expr {$xc + 0.15}] $yt
        set xbo [expr {$ax3 + 0.585}]
        set ybo [expr {$yg - 0.5}]
        via1 $xbo $ybo
        via2 $xbo $ybo
        R m3 [expr {$xc + 1.0}] [expr {$ybo - 0.185}] [expr {$xbo + 0.185}] [expr {$ybo + 0.185}]
    }

    # PORTS
    pin BL0 m2 0.46 -0.1
    pin BLB0 m2 1.38 -0.1
    pin BLB1 m2 7.82 -0.1
    pin BL1 m2 8.74 -0.1
    pin PCH_N m1 0.1 $ypch
    pin SEL1_N m1 0.1 $ysel1
    pin SEL0_N m1 0.1 $ysel0
    pin SAE m1 0.1 $ysae
    pin SN m2 $xs [expr {$ybot + 0.1}]
    pin SNB m2 $xb [expr {$ybot + 0.1}]
    foreach y [list -0.4 -8.1 $yv3] {
        pin VDD m1 0.1 $y
    }
    if {$boosted} {
        pin VDD m1 0.1 $yv4
    }
    pin VSS m1 0.1 $yvss

    select top cell
    gds write $::out/$cell.gds
}

draw_slice tavis_slice 1
draw_slice tavis_slice_plain 0
quit -noprompt
