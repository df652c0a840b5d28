# comparator: the input stage and the gain pair share the first band and the second stage's loads
# sit above the latch at the right of the second, so out1, diode1, out2 and diode2 stay short;
# the hysteresis stack and the references next, the empty detector last

set groups(comparator) {
    stage1 {A xload1 B xload2 C {xlimit1a xlimit1b} E {xlimit2a xlimit2b} split {A 2 B 2} dummy vdd}
    inpair {A xinsense B xinref split 2 dummy vss}
    gainpair {A xgainp B xgainn split 2 dummy vss}
    stage2 {A xload3 B xload4 C {xlimit3a xlimit3b} E {xlimit4a xlimit4b} split {A 2 B 2} dummy vdd}
    emmirror {A xempd B xemtail split 2 dummy vdd}
    empair {A xemsense B xemlevel split 4 dummy vdd}
    emloads {A xemloadd B xemloadm split 2 dummy vss}
}

set SHIELD(comparator) {out1 diode1 out2 diode2 latch latchb pbias nbias}

set floorplan(comparator) {
    {top {{stage1 {D A C B E E B C A D}} xtail1 xtail2}
     bottom {xsteerfall xsteerrise {gainpair {D A B B A D}} {inpair {D A B B A D}}}}
    {top {xoutp xoutlp xinvp xinvlp xlatchin {stage2 {D A C B E E B C A D}} xwakep xnorp1 xnorp2}
     bottom {xoutn xoutln xinvn xinvln xholdsw xlatchdn xhold xwaken xnorn1 xnorn2}}
    {top {xhyst1 xhyst2 xhyst3 xhyst4 xhyst5}
     bottom {xreset xref1 xref2 xref3 xref4 xrefsw xemsrc1 xemsrc2 xemsw xrefres}}
    {top {{emmirror {D A B B A D}} {empair {D A B B A A B B A D}} xemwait1 xemwait2 xemcsload xempre}
     bottom {xemnd xemnoff xemnm {emloads {D A B B A D}} xemhold xemok xemcs}}
}

# the second stage's nets and the latch cross between the first two bands at the left
set LEFTSPINE(comparator) {out2 diode2 latch latchb}

# the high-impedance nets lie between empty heights rather than vss shields, to keep their load low
set style(comparator) {shield gap bias {pbias nbias}}

# the reference resistor folded short, so that it sets no row's height
set SEGMENT(comparator) {xrefres 6}

# the wide current sources folded, so that they set no row's height
set FOLD(comparator) {xinvlp 2 xoutlp 2}
