* bq2_q.sp -- pole Q of bq2 alone, AC, buffer as its load

* ------------------------------------------------------------------------------
* Mixer source, references, mid code, wide range
* ------------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vrng rng 0 0
vt3  t3  0 {vdd}
vt2  t2  0 0
vt1  t1  0 0
vt0  t0  0 0
vth  th  0 0
vsp  sp  0 dc 1.1 ac 0.5
vsn  sn  0 dc 1.1 ac -0.5
rsp  sp  inp 150
rsn  sn  inn 150
cinp inp 0 1.6p
cinn inn 0 1.6p
xcmref  inp inn vcm 0 cmref
xnodecm vdd vcmi 0 nodecm
xbias   t3 t2 t1 t0 th vcm vcmi nbias pbias ready vdd 0 bias

* ------------------------------------------------------------------------------
* Biquad, followers and the filter's output load
* ------------------------------------------------------------------------------
xdut inp inn outp outn rng t3 t2 t1 t0 th vcmi pbias nbias vdd 0 bq2
xbuf outp outn bufp bufn nbias vdd 0 buffer
cldp bufp 0 2p
cldn bufn 0 2p

.control
set num_threads=1
save v(outp) v(outn)
ac dec 400 100k 100meg
let h = v(outp) - v(outn)
let gain = mag(h)
let phase = cph(h) - cph(h)[0]
meas ac gain_dc find gain at=100k
meas ac f90 when phase=-1.5707963
meas ac gain_f90 find gain at=f90
let q = gain_f90 / gain_dc
let f0_mhz = f90 / 1e6
print q
print f0_mhz
.endc

.end
