# bias: the two 4 x 4 mirror arrays as common-centroid blocks across their channels, the half-current
# detector's long pairs, the core resistor beside the start-up branch, the ready buffer and the
# supply-good output's pull-up, then the supply-good detector

set groups(bias) {
    pmirror {A {xp1_1_1 xp1_1_2 xp1_1_3 xp1_1_4 xp1_2_1 xp1_2_2 xp1_2_3 xp1_2_4 xp1_3_1 xp1_3_2 xp1_3_3 xp1_3_4 xp1_4_1 xp1_4_2 xp1_4_3 xp1_4_4}
        B {xp2_1_1 xp2_1_2 xp2_1_3 xp2_1_4 xp2_2_1 xp2_2_2 xp2_2_3 xp2_2_4 xp2_3_1 xp2_3_2 xp2_3_3 xp2_3_4 xp2_4_1 xp2_4_2 xp2_4_3 xp2_4_4} dummy vdd}
    nmirror {A {xn1_1_1 xn1_1_2 xn1_1_3 xn1_1_4 xn1_2_1 xn1_2_2 xn1_2_3 xn1_2_4 xn1_3_1 xn1_3_2 xn1_3_3 xn1_3_4 xn1_4_1 xn1_4_2 xn1_4_3 xn1_4_4}
        B {xn2_1 xn2_2 xn2_3 xn2_4 xn2_5 xn2_6 xn2_7 xn2_8 xn2_9 xn2_10 xn2_11 xn2_12 xn2_13 xn2_14 xn2_15 xn2_16} dummy vss}
    detp {A xdp B xmp split 2 dummy vdd}
    detn {A {xdb1 xdb2} B {xda1a xda1b xda2a xda2b xda3a xda3b xda4a xda4b} dummy vss}
    sgp {A {xsgp1 xsgp2} B {xsgload1 xsgload2 xsgload3 xsgload4} dummy vdd}
    sgn {A {xsglo1 xsglo2 xsglo3 xsglo4} B {xsghisrc1 xsghisrc2} dummy vss}
    rcore {R {xr1 xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 xr11 xr12 xr13 xr14 xr15 xr16} dummy vss}
}

set SHIELD(bias) {pbias nbias vres}

set floorplan(bias) {
    {top {{pmirror {D A B B A A B B A A B B A A B B A D}}}
     bottom {{pmirror {D B A A B B A A B B A A B B A A B D}}}}
    {top {{nmirror {D A B B A A B B A A B B A A B B A D}}}
     bottom {{nmirror {D B A A B B A A B B A A B B A A B D}}}}
    {top {{detn {D B B A B B D}}}
     bottom {{detn {D B B A B B D}}}}
    {top {{rcore {D R R D R R D R R D R R D R R D R R D R R D R R D}} {detp {D A B B A D}}}
     bottom {xsu1 xsu2 xcup xi1p xi1n xcupb xi2p1 xi2p2 xi2n1 xi2n2 xsgpull1 xsgpull2 xsgpull3 xsgpull4}}
    {top {{sgp {D B A B B A B D}} xsgi1p}
     bottom {{sgn {D A B A A B A D}} xsghi xsgdet xsgout xcgood xsgi1n xcgoodb}}
}
