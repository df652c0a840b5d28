* run
.include cells.spice
.tran 10n 11m 0 10u
.end
