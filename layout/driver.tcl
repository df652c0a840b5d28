# driver: p devices above the channel, n devices below, in stage order from the input

set groups(driver) {
    p3 {A {xp3_0 xp3_1 xp3_2} merge 1}
    n3 {A {xn3_0 xn3_1} merge 1}
    p4 {A {xp4_0 xp4_1 xp4_2 xp4_3 xp4_4 xp4_5 xp4_6 xp4_7 xp4_8 xp4_9} merge 1}
    n4 {A {xn4_0 xn4_1 xn4_2 xn4_3} merge 1}
}

set SHIELD(driver) {}

set style(driver) {pitch 1.4 track 1.0 wide {out vdd vss n3}}

set floorplan(driver) {
    {top {xp1 xp2 {p3 A} {p4 A}} bottom {xn1 xn2 {n3 A} {n4 A}}}
}
