* ------------------------------------------------------------------------------
* bq2.spice -- Tow-Thomas gm-C biquad, Q 1.307
* ------------------------------------------------------------------------------

.subckt bq2 inp inn outp outn rng t3 t2 t1 t0 th vcm pbias nbias vdd vss

* ------------------------------------------------------------------------------
* Node a: input, feedback and damping cells
* ------------------------------------------------------------------------------
* Feedback and damping outputs are crossed, so both subtract.
* Every cell is placed twice in parallel and every node capacitor is doubled,
* as in bq1: half the impedance halves bq2's share of the output noise. Each
* twin has its own cmfb; both drive the cell pair's one pcm line.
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

* ------------------------------------------------------------------------------
* Node a capacitance, 6.25 pF a side in the wide range
* ------------------------------------------------------------------------------
* The cpad count pads the switched share to three times the whole wide-range
* node, so the narrow range is four times slower. The trim units and the
* wiring are part of the node that the pads cover.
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
xbank_a12  ap an rng vss capbank
xbank_a13  ap an rng vss capbank
xbank_a14  ap an rng vss capbank
xbank_a15  ap an rng vss capbank
xbank_a16  ap an rng vss capbank
xbank_a17  ap an rng vss capbank
xbank_a18  ap an rng vss capbank
xbank_a19  ap an rng vss capbank
xbank_a20  ap an rng vss capbank
xbank_a21  ap an rng vss capbank
xbank_a22  ap an rng vss capbank
xbank_a23  ap an rng vss capbank
xbank_a24  ap an rng vss capbank
xbank_a25  ap an rng vss capbank
xbank_a26  ap an rng vss capbank
xbank_a27  ap an rng vss capbank
xbank_a28  ap an rng vss capbank
xbank_a29  ap an rng vss capbank
xbank_a30  ap an rng vss capbank
xbank_a31  ap an rng vss capbank
xbank_a32  ap an rng vss capbank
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
xpad_a42   ap an rng vss cpad
xpad_a43   ap an rng vss cpad
xpad_a44   ap an rng vss cpad
xpad_a45   ap an rng vss cpad
xpad_a46   ap an rng vss cpad
xpad_a47   ap an rng vss cpad
xpad_a48   ap an rng vss cpad
xpad_a49   ap an rng vss cpad
xpad_a50   ap an rng vss cpad
xpad_a51   ap an rng vss cpad
xpad_a52   ap an rng vss cpad
xpad_a53   ap an rng vss cpad
xpad_a54   ap an rng vss cpad
xpad_a55   ap an rng vss cpad
xpad_a56   ap an rng vss cpad
xpad_a57   ap an rng vss cpad
xpad_a58   ap an rng vss cpad
xpad_a59   ap an rng vss cpad
xpad_a60   ap an rng vss cpad
xpad_a61   ap an rng vss cpad
xpad_a62   ap an rng vss cpad
xpad_a63   ap an rng vss cpad
xpad_a64   ap an rng vss cpad
xpad_a65   ap an rng vss cpad
xpad_a66   ap an rng vss cpad
xpad_a67   ap an rng vss cpad
xpad_a68   ap an rng vss cpad
xpad_a69   ap an rng vss cpad
xpad_a70   ap an rng vss cpad
xpad_a71   ap an rng vss cpad
xpad_a72   ap an rng vss cpad
xpad_a73   ap an rng vss cpad
xpad_a74   ap an rng vss cpad
* Four 5.0 um trim units a side lower the wide corner so that the corners
* trim near the middle of the code range (doc/design_failures.md, entry 35).
* They are sized with the off th branches in place: the load that those
* hang on the sources lowers bq2's Q, and with it the wide corner, by about 1.2 %.
xtrim_ap     ap vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xtrim_ap2    ap vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xtrim_ap3    ap vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xtrim_ap4    ap vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xtrim_an     an vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xtrim_an2    an vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xtrim_an3    an vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xtrim_an4    an vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0

* ------------------------------------------------------------------------------
* Node b capacitance, 2.41 pF a side in the wide range
* ------------------------------------------------------------------------------
* The cpad count pads the switched share to three times the whole wide-range
* node, so the narrow range is four times slower. The trim units and the
* wiring are part of the node that the pads cover.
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
xpad_b25   outp outn rng vss cpad
xpad_b26   outp outn rng vss cpad
xpad_b27   outp outn rng vss cpad
xpad_b28   outp outn rng vss cpad
xpad_b29   outp outn rng vss cpad
xpad_b30   outp outn rng vss cpad
xpad_b31   outp outn rng vss cpad
xpad_b32   outp outn rng vss cpad
xpad_b33   outp outn rng vss cpad
xpad_b34   outp outn rng vss cpad
xpad_b35   outp outn rng vss cpad
xpad_b36   outp outn rng vss cpad
xpad_b37   outp outn rng vss cpad
xpad_b38   outp outn rng vss cpad
xpad_b39   outp outn rng vss cpad
xpad_b40   outp outn rng vss cpad
* Two 4.55 um trim units a side, with node a's, lower the wide corner.
xtrim_bp     outp vss sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xtrim_bp2    outp vss sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xtrim_bn     outn vss sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xtrim_bn2    outn vss sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55

.ends bq2
