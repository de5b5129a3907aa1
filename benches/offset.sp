* offset.sp -- untrimmed differential output offset, one mismatch sample

.include ../spice/suband.spice

* ------------------------------------------------------------------------------
* Mixer source at the input common mode, mid code, wide range
* ------------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vrng rng 0 0
vt3  t3  0 {vdd}
vt2  t2  0 0
vt1  t1  0 0
vt0  t0  0 0
vsp  sp  0 1.1
vsn  sn  0 1.1
rsp  sp  inp 150
rsn  sn  inn 150
cinp inp 0 1.6p
cinn inn 0 1.6p
xdut inp inn outp outn rng t3 t2 t1 t0 vdd 0 suband
cldp outp 0 2p
cldn outn 0 2p

* KLU factors the filter's matrix several times faster than Sparse; the direct
* Newton iteration from zero does not converge here, so gmin stepping starts at once.
.option klu noopiter

.control
set num_threads=1
op
let vos_mv = 1000*(v(outp)-v(outn))
print vos_mv
.endc

.end
