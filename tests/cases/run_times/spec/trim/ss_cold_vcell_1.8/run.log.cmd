cd tests/cases/run_times/spec/trim/ss_cold_vcell_1.8 && ngspice -b run.sp
