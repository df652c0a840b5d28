set groups(oneshot) {
    chgthr {A {xchargesrc4 xchargesrc3 xchargesrc1 xchargesrc2} B {xthreshsrc3 xthreshsrc4 xthreshsrc2 xthreshsrc1} dummy vdd}
    ct {C xrampcap dummy vss dummyw 2}
    cmppair {A xcmpinr B xcmpint split 2 dummy cmptail}
    rt {R xthreshres dummy vss}
    topair {A xtoinramp B xtointhresh unitw 2 dummy vdd}
    cmploads {A xcmploadd B xcmploado split 2 dummy vss}
    toloads {A xtoloadd B xtoloado split 2 dummy vss}
    mirref {A {xmirref1 xmirref2 xmirref3 xmirref4 xmirref5 xmirref6 xmirref7 xmirref8} merge 1}
    cmptail {A {xcmptail1 xcmptail2 xcmptail3 xcmptail4} merge 1}
    cmpload {A {xcmpload1 xcmpload2 xcmpload3 xcmpload4} merge 1}
}

set SHIELD(oneshot) {ramp thresh timeramp holdoff}

set floorplan(oneshot) {
    {top {xholdsrc1 xholdsrc2 xholdsrc3 xholdsrc4 xholdsrc5 xholdsrc6 xholdsrc7 xholdsrc8 xholdsrc9 xholdsrc10
          xholddetp xarmedp1 xarmedp2 xarmedpf xarmedn1 xtimesrc1 xtimesrc2 xtimesrc3 xtimesrc4}
     bottom {xholdcap xholdclr xholddetn xarmedn2 xarmednf xtimesrc5 xtimesrc6 xtimesrc7 xtimesrc8}}
    {top {{chgthr {D A B B A B A A B D}}}
     bottom {{ct {D C D}} xrampclr {cmppair {D A B B A D}} {rt {D R D}} {topair {D A A B A A D}} xtimeen xtimeclr
          xtimecap}}
    {top {xendkeepp1 xendkeepn2 xfirekeepp1 xfirekeepn2 xdonep xdonen xtimeoutp xtimeoutn xtimeoutbp xtimeoutbn
          xmirdiode xmirup {cmpload A} xcmploaden xcmpgainup xtoloadsrc xtoloaden xtostageup
          {cmptail A} xcmptailen xtotailsrc xtotailen}
     bottom {{mirref A} xmirrefen xcmpgain xtogain xcmpoutclr {cmploads {D A B B A D}} xtooutclr {toloads {D A B B A D}}}}
    {top {xreadybp xreadyip xrampresetp1 xrampresetp2 xpulseoutp xwakeoutp xemptysetp1 xemptysetp2 xemptysetip
          xemptyclrp1 xemptyclrp2 xemptyclrip xseenp1 xseenp2 xseenbp1 xseenbp2 xchargep1 xchargep2 xchargeip xclearoutp
          xrampedp1 xrampedp2 xendreqp1 xendreqp2 xendreqp3 xendreqbp xendsetp1 xendsetp2 xendkeepp2 xendedbp xstopp1
          xstopp2 xstartp1 xstartp2 xfiresetp1 xfiresetp2 xfirekeepp2 xfirebp xpulsebp xactivep xactivebp}
     bottom {xreadybn xreadyin xrampresetn1 xrampresetn2 xpulseoutn xwakeoutn xemptysetn1 xemptysetn2 xemptysetin
          xemptyclrn1 xemptyclrn2 xemptyclrin xseenn1 xseenn2 xseenbn1 xseenbn2 xchargen1 xchargen2 xchargein xclearoutn
          xrampedn1 xrampedn2 xendreqn1 xendreqn2 xendreqn3 xendreqbn xendclr xendkeepn1 xendedbn xstopn1 xstopn2
          xstartn1 xstartn2 xfireclr xfirekeepn1 xfirebn xpulsebn xactiven xactivebn}}
}
