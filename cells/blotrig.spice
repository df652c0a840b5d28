.subckt blotrig vdd vss sense vref gate
xbias vdd vss pbias nbias ready bias
xcomparator vdd vss sense vref pbias nbias wake clear trip empty comparator
xoneshot vdd vss trip empty ready pbias nbias wake clear pulse oneshot
xdriver vdd vss pulse gate driver
.ends blotrig
