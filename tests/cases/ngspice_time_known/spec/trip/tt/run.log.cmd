cd spec/trip/tt && ngspice -b run.sp
