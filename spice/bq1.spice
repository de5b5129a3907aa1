* ------------------------------------------------------------------------------
* bq1.spice -- Tow-Thomas gm-C biquad, Q 0.541
* ------------------------------------------------------------------------------

.subckt bq1 inp inn outp outn rng t3 t2 t1 t0 th vcm pbias nbias vdd vss

* ------------------------------------------------------------------------------
* Node a: input, feedback and damping cells
* ------------------------------------------------------------------------------
* Feedback and damping outputs are crossed, so both subtract.
* Every cell of bq1 is placed twice in parallel, and every capacitor of its
* nodes is doubled: bq1 runs at half the impedance of bq2, which halves the
* noise power that bq1 gives the output at the same corner frequency and Q.
* Each twin has its own cmfb; both drive the cell pair's one pcm line.
xgin    inp  inn  ap   an   pcm_in   pbias nbias t3 t2 t1 t0 th vdd vss gm
xgin2   inp  inn  ap   an   pcm_in   pbias nbias t3 t2 t1 t0 th vdd vss gm
xcin    ap   an   vcm  pcm_in   nbias vdd vss cmfb
xcin2   ap   an   vcm  pcm_in   nbias vdd vss cmfb
xgfb    outp outn an   ap   pcm_fb   pbias nbias t3 t2 t1 t0 th vdd vss gm
xgfb2   outp outn an   ap   pcm_fb   pbias nbias t3 t2 t1 t0 th vdd vss gm
xcfb    an   ap   vcm  pcm_fb   nbias vdd vss cmfb
xcfb2   an   ap   vcm  pcm_fb   nbias vdd vss cmfb
xgdamp  ap   an   an   ap   pcm_damp pbias nbias t3 t2 t1 t0 th vdd vss gm
xgdamp2 ap   an   an   ap   pcm_damp pbias nbias t3 t2 t1 t0 th vdd vss gm
xcdamp  an   ap   vcm  pcm_damp nbias vdd vss cmfb
xcdamp2 an   ap   vcm  pcm_damp nbias vdd vss cmfb

* ------------------------------------------------------------------------------
* Node b: integrator
* ------------------------------------------------------------------------------
xgint   ap   an   outp outn pcm_int  pbias nbias t3 t2 t1 t0 th vdd vss gm
xgint2  ap   an   outp outn pcm_int  pbias nbias t3 t2 t1 t0 th vdd vss gm
xcint   outp outn vcm  pcm_int  nbias vdd vss cmfb
xcint2  outp outn vcm  pcm_int  nbias vdd vss cmfb

* pcm lines run from each cmfb pair to its gm cell pair
cwire_pcm_in   pcm_in   vss 10f
cwire_pcm_fb   pcm_fb   vss 10f
cwire_pcm_damp pcm_damp vss 10f
cwire_pcm_int  pcm_int  vss 10f

* ------------------------------------------------------------------------------
* Node a capacitance, 2.153 pF a side in the wide range
* ------------------------------------------------------------------------------
* The cpad count pads the switched share to three times the whole wide-range
* node, so the narrow range is exactly four times slower. The trim unit and
* the wire load are part of the node that the pads cover.
xbank_a0   ap an rng vss capbank
xbank_a1   ap an rng vss capbank
xbank_a2   ap an rng vss capbank
xbank_a3   ap an rng vss capbank
xbank_a4   ap an rng vss capbank
xbank_a5   ap an rng vss capbank
xbank_a6   ap an rng vss capbank
xbank_a7   ap an rng vss capbank
xbank_a8   ap an rng vss capbank
xbank_a9   ap an rng vss capbank
xbank_a10  ap an rng vss capbank
xbank_a11  ap an rng vss capbank
xpad_a0    ap an rng vss cpad
xpad_a1    ap an rng vss cpad
xpad_a2    ap an rng vss cpad
xpad_a3    ap an rng vss cpad
xpad_a4    ap an rng vss cpad
xpad_a5    ap an rng vss cpad
xpad_a6    ap an rng vss cpad
xpad_a7    ap an rng vss cpad
xpad_a8    ap an rng vss cpad
xpad_a9    ap an rng vss cpad
xpad_a10   ap an rng vss cpad
xpad_a11   ap an rng vss cpad
xpad_a12   ap an rng vss cpad
xpad_a13   ap an rng vss cpad
xpad_a14   ap an rng vss cpad
xpad_a15   ap an rng vss cpad
xpad_a16   ap an rng vss cpad
xpad_a17   ap an rng vss cpad
xpad_a18   ap an rng vss cpad
xpad_a19   ap an rng vss cpad
xpad_a20   ap an rng vss cpad
xpad_a21   ap an rng vss cpad
xpad_a22   ap an rng vss cpad
xpad_a23   ap an rng vss cpad
xpad_a24   ap an rng vss cpad
xpad_a25   ap an rng vss cpad
xpad_a26   ap an rng vss cpad
xpad_a27   ap an rng vss cpad
xpad_a28   ap an rng vss cpad
xpad_a29   ap an rng vss cpad
xpad_a30   ap an rng vss cpad
xpad_a31   ap an rng vss cpad
xpad_a32   ap an rng vss cpad
xpad_a33   ap an rng vss cpad
xpad_a34   ap an rng vss cpad
xpad_a35   ap an rng vss cpad
xpad_a36   ap an rng vss cpad
xpad_a37   ap an rng vss cpad
xpad_a38   ap an rng vss cpad
xpad_a39   ap an rng vss cpad
xpad_a40   ap an rng vss cpad
xpad_a41   ap an rng vss cpad
* The 8.88 um trim units, with node b's, lower the wide corner so that the
* corners trim near the middle of the code range (doc/design_failures.md, entry 35).
xtrim_ap     ap vss sky130_fd_pr__cap_mim_m3_1 w=8.88 l=8.88
xtrim_ap2    ap vss sky130_fd_pr__cap_mim_m3_1 w=8.88 l=8.88
xtrim_an     an vss sky130_fd_pr__cap_mim_m3_1 w=8.88 l=8.88
xtrim_an2    an vss sky130_fd_pr__cap_mim_m3_1 w=8.88 l=8.88
cwire_ap     ap vss 40f
cwire_an     an vss 40f

* ------------------------------------------------------------------------------
* Node b capacitance, 6.675 pF a side in the wide range
* ------------------------------------------------------------------------------
* The cpad count pads the switched share to three times the whole wide-range
* node, so the narrow range is exactly four times slower. The trim unit and
* the wire load are part of the node that the pads cover.
xbank_b0   outp outn rng vss capbank
xbank_b1   outp outn rng vss capbank
xbank_b2   outp outn rng vss capbank
xbank_b3   outp outn rng vss capbank
xbank_b4   outp outn rng vss capbank
xbank_b5   outp outn rng vss capbank
xbank_b6   outp outn rng vss capbank
xbank_b7   outp outn rng vss capbank
xbank_b8   outp outn rng vss capbank
xbank_b9   outp outn rng vss capbank
xbank_b10  outp outn rng vss capbank
xbank_b11  outp outn rng vss capbank
xbank_b12  outp outn rng vss capbank
xbank_b13  outp outn rng vss capbank
xbank_b14  outp outn rng vss capbank
xbank_b15  outp outn rng vss capbank
xbank_b16  outp outn rng vss capbank
xbank_b17  outp outn rng vss capbank
xbank_b18  outp outn rng vss capbank
xbank_b19  outp outn rng vss capbank
xbank_b20  outp outn rng vss capbank
xbank_b21  outp outn rng vss capbank
xbank_b22  outp outn rng vss capbank
xbank_b23  outp outn rng vss capbank
xbank_b24  outp outn rng vss capbank
xbank_b25  outp outn rng vss capbank
xbank_b26  outp outn rng vss capbank
xbank_b27  outp outn rng vss capbank
xbank_b28  outp outn rng vss capbank
xbank_b29  outp outn rng vss capbank
xbank_b30  outp outn rng vss capbank
xbank_b31  outp outn rng vss capbank
xbank_b32  outp outn rng vss capbank
xbank_b33  outp outn rng vss capbank
xbank_b34  outp outn rng vss capbank
xbank_b35  outp outn rng vss capbank
xbank_b36  outp outn rng vss capbank
xbank_b37  outp outn rng vss capbank
xbank_b38  outp outn rng vss capbank
xbank_b39  outp outn rng vss capbank
xbank_b40  outp outn rng vss capbank
xbank_b41  outp outn rng vss capbank
xbank_b42  outp outn rng vss capbank
xbank_b43  outp outn rng vss capbank
xbank_b44  outp outn rng vss capbank
xbank_b45  outp outn rng vss capbank
xbank_b46  outp outn rng vss capbank
xbank_b47  outp outn rng vss capbank
xbank_b48  outp outn rng vss capbank
xbank_b49  outp outn rng vss capbank
xbank_b50  outp outn rng vss capbank
xbank_b51  outp outn rng vss capbank
xbank_b52  outp outn rng vss capbank
xbank_b53  outp outn rng vss capbank
xbank_b54  outp outn rng vss capbank
xbank_b55  outp outn rng vss capbank
xbank_b56  outp outn rng vss capbank
xbank_b57  outp outn rng vss capbank
xpad_b0    outp outn rng vss cpad
xpad_b1    outp outn rng vss cpad
xpad_b2    outp outn rng vss cpad
xpad_b3    outp outn rng vss cpad
xpad_b4    outp outn rng vss cpad
xpad_b5    outp outn rng vss cpad
xpad_b6    outp outn rng vss cpad
xpad_b7    outp outn rng vss cpad
xpad_b8    outp outn rng vss cpad
xpad_b9    outp outn rng vss cpad
xpad_b10   outp outn rng vss cpad
xpad_b11   outp outn rng vss cpad
xpad_b12   outp outn rng vss cpad
xpad_b13   outp outn rng vss cpad
xpad_b14   outp outn rng vss cpad
xpad_b15   outp outn rng vss cpad
xpad_b16   outp outn rng vss cpad
xpad_b17   outp outn rng vss cpad
xpad_b18   outp outn rng vss cpad
xpad_b19   outp outn rng vss cpad
xpad_b20   outp outn rng vss cpad
xpad_b21   outp outn rng vss cpad
xpad_b22   outp outn rng vss cpad
xpad_b23   outp outn rng vss cpad
xpad_b24   outp outn rng vss cpad
* The 11.5 um trim units, with node a's, lower the wide corner.
xtrim_bp     outp vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xtrim_bp2    outp vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xtrim_bn     outn vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xtrim_bn2    outn vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
cwire_bp     outp vss 40f
cwire_bn     outn vss 40f

.ends bq1
