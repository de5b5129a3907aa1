* ------------------------------------------------------------------------------
* suband_auto.spice -- filter with its automatic bandwidth tuner
* ------------------------------------------------------------------------------

.include bq1.spice
.include bq2.spice
.include master.spice

.subckt suband_auto inp inn outp outn rng t3 t2 t1 t0 clk rst_n auto done sat
+ q4 q3 q2 q1 q0 vdd vss

* ------------------------------------------------------------------------------
* Filter, placed as in suband
* ------------------------------------------------------------------------------
* The bias and the master take the search code m; the biquads take q, which
* is t3..t0 with th off until a run has ended, and the held code after it.
xcmref  inp inn vcm vss cmref
xnodecm vdd vcmi vss nodecm
xbias   m4 m3 m2 m1 m0 vcm vcmi nbias pbias ready vdd vss bias
xbq1 inp  inn  mid1p mid1n rng q4 q3 q2 q1 q0 vcmi pbias nbias vdd vss bq1
xbq2 mid1p mid1n mid2p mid2n rng q4 q3 q2 q1 q0 vcmi pbias nbias vdd vss bq2
xbuf mid2p mid2n outp outn nbias vdd vss buffer

* ------------------------------------------------------------------------------
* Tuner: master, comparator and search logic
* ------------------------------------------------------------------------------
xmaster m4 m3 m2 m1 m0 mrst strobe men refp refn map man nbias pbias vcmi vdd vss master
xcmp    map man refp refn strobe men cmp nbias vdd vss comparator
xlogic  clk rst_n auto ready cmp t3 t2 t1 t0 q4 q3 q2 q1 q0 m4 m3 m2 m1 m0
+ mrst men strobe done sat vdd vss tuner

* Bias lines run the length of both biquads and on to the master
cwire_pbias pbias vss 60f
cwire_nbias nbias vss 60f
cwire_vcm   vcm   vss 30f
cwire_vcmi  vcmi  vss 60f

.ends suband_auto
