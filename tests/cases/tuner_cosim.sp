* tuner_cosim.sp -- tuner in d_cosim against a behavioural comparator
* test_cosim.py writes tuner_cosim.spice (benches/cosim.py) and target.spice
* (.param target) beside this deck; t3..t0 = 1010, so q reads 20 before done.

.include tuner_cosim.spice
.include target.spice
.param vdd  = 1.8
.param half = {vdd/2}

* ------------------------------------------------------------------------------
* Supply, clock and pins
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vclk  clk_source 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
rclk  clk_source clk 200
cclk  clk 0 20f
vrst  rst_source 0 pwl(0 0 200n 0 202n {vdd})
rrst  rst_source rst_n 1k
crst  rst_n 0 20f
vauto auto 0 {vdd}
vrdy  ready 0 {vdd}
vt3   t3 0 {vdd}
vt2   t2 0 0
vt1   t1 0 {vdd}
vt0   t0 0 0

xdut  clk rst_n auto ready cmp t3 t2 t1 t0 q4 q3 q2 q1 q0 m4 m3 m2 m1 m0 mrst men strobe done sat vdd 0 tuner

* ------------------------------------------------------------------------------
* Comparator: cmp = 1 (master fast) while strobe is high and m lies above the target
* ------------------------------------------------------------------------------
bcmp  cmp_source 0 v = {vdd} * u(v(strobe) - {half}) * u(16*u(v(m4) - {half}) + 8*u(v(m3) - {half})
+     + 4*u(v(m2) - {half}) + 2*u(v(m1) - {half}) + u(v(m0) - {half}) - {target} - 0.5)
rcmp  cmp_source cmp 1k
ccmp  cmp 0 20f

.control
set num_threads=1
tran 1n 23u
meas tran mrst_reset find v(mrst) at=100n
meas tran men_reset find v(men) at=100n
meas tran q4_early find v(q4) at=5u
meas tran q3_early find v(q3) at=5u
meas tran q2_early find v(q2) at=5u
meas tran q1_early find v(q1) at=5u
meas tran q0_early find v(q0) at=5u
meas tran q4_end find v(q4) at=22.5u
meas tran q3_end find v(q3) at=22.5u
meas tran q2_end find v(q2) at=22.5u
meas tran q1_end find v(q1) at=22.5u
meas tran q0_end find v(q0) at=22.5u
meas tran m4_end find v(m4) at=22.5u
meas tran m3_end find v(m3) at=22.5u
meas tran m2_end find v(m2) at=22.5u
meas tran m1_end find v(m1) at=22.5u
meas tran m0_end find v(m0) at=22.5u
meas tran done_end find v(done) at=22.5u
meas tran sat_end find v(sat) at=22.5u
meas tran done_at when v(done)=0.9 rise=1
.endc
.end
