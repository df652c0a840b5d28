# comparator: the input stage, gain stage and latch share the first band, so out1, diode1, out2
# and diode2 stay on one short channel; the empty detector and the hysteresis stack below it,
# the logic of the empty gate last

set groups(comparator) {
    inpair {A xinsense B xinref split 2 dummy vss}
    loads1 {A xload1 B xload2 split 2 dummy vdd}
    limits1 {A {xlimit1a xlimit1b} B {xlimit2a xlimit2b} dummy vdd}
    gainpair {A xgainp B xgainn split 2 dummy vss}
    loads2 {A xload3 B xload4 split 2 dummy vdd}
    limits2 {A {xlimit3a xlimit3b} B {xlimit4a xlimit4b} dummy vdd}
    latchn {A {xlatchdn1 xlatchdn2} B {xhold1 xhold2} dummy vss}
    empair {A xemsense B xemlevel split 2 dummy vdd}
    emloads {A xemloadd B xemloadm split 2 dummy vss}
    emmirror {A xempd B xemtail split 2 dummy vdd}
}

set SHIELD(comparator) {sense vref out1 diode1 out2 diode2 pbias nbias level}

set floorplan(comparator) {
    {top {{loads1 {D A B B A D}} {limits1 {D A B B A D}} {loads2 {D A B B A D}} {limits2 {D A B B A D}}
          xlatchin xinvlp xinvp xoutlp xoutp}
     bottom {{inpair {D A B B A D}} xtail1 xsteerrise xsteerfall {gainpair {D A B B A D}} xtail2
          {latchn {D A B B A D}} xholdsw xinvn xinvln xoutn xoutln}}
    {top {xemsrc xemsw {emmirror {D A B B A D}} xref1 xref2 xrefsw {empair {D A B B A D}} xemwait1 xemwait2
          xemcsload xempre}
     bottom {xhyst1 xhyst2 xhyst3 xhyst4 xhyst5 xemnd xemnoff xemnm {emloads {D A B B A D}} xemhold xemok
          xemcs xrefres xreset}}
    {top {xwakep xnorp1 xnorp2} bottom {xwaken xnorn1 xnorn2}}
}
