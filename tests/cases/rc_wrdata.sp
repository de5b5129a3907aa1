* rc_wrdata.sp -- RC low-pass that writes the wrdata test cases
* Run with "ngspice -b rc_wrdata.sp" in tests/cases; it rewrites rc_tran.txt
* and rc_ac.txt, the ngspice 45 layouts that test_measure.py reads.
v1 in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 20u 40u)
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 50n 8u 0 50n
wrdata rc_tran.txt v(in) v(out)
ac dec 20 1k 100meg
wrdata rc_ac.txt v(in) v(out) db(v(out))
.endc
.end
