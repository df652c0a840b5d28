# chargesrc4 and threshsrc4 sit above the ramp and R_t ends of the row below, so ramp and thresh stay short
dict set groups(oneshot) chgthr {A {xchargesrc4 xchargesrc3 xchargesrc1 xchargesrc2}
    B {xthreshsrc3 xthreshsrc4 xthreshsrc2 xthreshsrc1} dummy vdd}
dict set groups(oneshot) ct {C xrampcap dummy vss dummyw 2}
dict set groups(oneshot) rt {R xthreshres dummy vss}
dict set groups(oneshot) cmppair {A xcmpinr B xcmpint split 2 dummy cmptail}
dict set groups(oneshot) cmploads {A xcmploadd B xcmploado split 2 dummy vss}
# xtoinramp as four units the size of xtointhresh
dict set groups(oneshot) topair {A xtoinramp B xtointhresh unitw 2 dummy vdd}
dict set groups(oneshot) toloads {A xtoloadd B xtoloado split 2 dummy vss}
dict set groups(oneshot) mirref {A {xmirref1 xmirref2 xmirref3 xmirref4 xmirref5 xmirref6 xmirref7 xmirref8
    xmirref9 xmirref10 xmirref11 xmirref12 xmirref13 xmirref14 xmirref15 xmirref16} merge 1}
dict set groups(oneshot) cmptail {A {xcmptail1 xcmptail2 xcmptail3 xcmptail4 xcmptail5 xcmptail6 xcmptail7 xcmptail8} merge 1}
dict set groups(oneshot) cmpload {A {xcmpload1 xcmpload2 xcmpload3 xcmpload4 xcmpload5 xcmpload6 xcmpload7 xcmpload8} merge 1}

set SHIELD(oneshot) {ramp thresh timeramp holdoff cmpout cmpdiode todiode tocmp pbias nbias}

set floorplan(oneshot) {}

# hold-off ramp, armed detector and time-out stack
lappend floorplan(oneshot) {
    top {xholdsrc1 xholdsrc2 xholdsrc3 xholdsrc4 xholdsrc5
        xholddetp xarmedp1 xarmedp2 xarmedpf xarmedn1 xtimesrc1 xtimesrc2 xtimesrc3 xtimesrc4}
    bottom {xholdcap xholdclr xholddetn xarmedn2 xarmednf xtimesrc5 xtimesrc6 xtimesrc7 xtimesrc8}
}

# ramp, threshold and time-out ramp
lappend floorplan(oneshot) {
    top {{chgthr {D A B B A B A A B D}}}
    bottom {{ct {D C D}} xrampclr {cmppair {D A B B A D}} {join cmpout cmpdiode} {rt {D R D}}
        {topair {D A A B A A D}} {join todiode tocmp} xtimeen xtimeclr xtimecap}
}

# keeper bias copies, mirror, comparator loads and second stages
lappend floorplan(oneshot) {
    top {xendkeepp1 xendkeepn2 xfirekeepp1 xfirekeepn2 xmirdiode xmirup {gap 10} {cmptail A} xcmptailen xtotailsrc xtotailen
        {cmpload A} xcmploaden xcmpgainup {gap 8} xtoloadsrc xtoloaden xtostageup xdonep xdonen xtimeoutp {gap 12} xtimeoutn
        xtimeoutbp xtimeoutbn}
    bottom {{mirref A} xmirrefen xcmpgain xcmpoutclr {cmploads {D A B B A D}} xtogain xtooutclr
        {toloads {D A B B A D}}}
}

# logic, with the drive-strength devices in the lower row
lappend floorplan(oneshot) {
    top {xreadybp xreadyip xrampresetp1 xrampresetp2 xwakeoutp xwakeoutn xemptysetp1 xemptysetp2 xemptysetip
        xemptyclrp1 xemptyclrp2 xemptyclrip xseenp1 xseenp2 xseenbp1 xseenbp2 xchargep1 xchargep2 xchargeip xclearoutp
        xrampedp1 xrampedp2 xendreqp1 xendreqp2 xendreqp3 xendreqbp xendkeepp2 xendedbp xendkeepn1 xstopp1 xstopp2
        xstartp1 xstartp2 xfirekeepp2 xfirebp xfirebn xpulsebp xactivep xactivebp}
    bottom {xreadybn xreadyin xrampresetn1 xrampresetn2 xpulseoutp xpulseoutn xemptysetn1 xemptysetn2 xemptysetin
        xemptyclrn1 xemptyclrn2 xemptyclrin xseenn1 xseenn2 xseenbn1 xseenbn2 xchargen1 xchargen2 xchargein xclearoutn
        xrampedn1 xrampedn2 xendreqn1 xendreqn2 xendreqn3 xendreqbn xendsetp1 xendsetp2 xendclr xendedbn xstopn1
        xstopn2 xstartn1 xstartn2 xfiresetp1 xfiresetp2 xfireclr xfirepre xfirekeepn1 xpulsebn xactiven xactivebn}
}
