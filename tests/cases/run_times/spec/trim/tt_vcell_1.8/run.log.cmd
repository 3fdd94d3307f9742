cd tests/cases/run_times/spec/trim/tt_vcell_1.8 && ngspice -b run.sp
