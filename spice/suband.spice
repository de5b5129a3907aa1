* ------------------------------------------------------------------------------
* suband.spice -- fourth-order Butterworth gm-C channel filter
* ------------------------------------------------------------------------------

.include bq1.spice
.include bq2.spice

.subckt suband inp inn outp outn rng t3 t2 t1 t0 vdd vss

* ------------------------------------------------------------------------------
* References
* ------------------------------------------------------------------------------
xcmref  inp inn vcm vss cmref
xnodecm vdd vcmi vss nodecm
* The half-step branch th stays off, so t3..t0 alone set the code, and the
* bias-ready output is left on its own net.
xbias   t3 t2 t1 t0 vss vcm vcmi nbias pbias ready vdd vss bias

* ------------------------------------------------------------------------------
* Filter sections, low Q first
* ------------------------------------------------------------------------------
xbq1 inp  inn  mid1p mid1n rng t3 t2 t1 t0 vss vcmi pbias nbias vdd vss bq1
xbq2 mid1p mid1n mid2p mid2n rng t3 t2 t1 t0 vss vcmi pbias nbias vdd vss bq2

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------
xbuf mid2p mid2n outp outn nbias vdd vss buffer

* Bias lines run the length of both biquads
cwire_pbias pbias vss 50f
cwire_nbias nbias vss 50f
cwire_vcm   vcm   vss 30f
cwire_vcmi  vcmi  vss 50f

.ends suband
