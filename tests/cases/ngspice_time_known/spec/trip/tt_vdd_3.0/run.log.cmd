cd spec/trip/tt_vdd_3.0 && ngspice -b run.sp
