* ------------------------------------------------------------------------------
* bq2.spice -- Tow-Thomas gm-C biquad, Q 1.307
* ------------------------------------------------------------------------------

.subckt bq2 inp inn outp outn rng vcm pbias nbias vdd vss

* ------------------------------------------------------------------------------
* Node a: input, feedback and damping cells
* ------------------------------------------------------------------------------
* Feedback and damping outputs are crossed, so both subtract.
xgin   inp  inn  ap   an   pcm_in   pbias nbias vdd vss gm
xcin   ap   an   vcm  pcm_in   nbias vdd vss cmfb
xgfb   outp outn an   ap   pcm_fb   pbias nbias vdd vss gm
xcfb   an   ap   vcm  pcm_fb   nbias vdd vss cmfb
xgdamp ap   an   an   ap   pcm_damp pbias nbias vdd vss gm
xcdamp an   ap   vcm  pcm_damp nbias vdd vss cmfb

* ------------------------------------------------------------------------------
* Node b: integrator
* ------------------------------------------------------------------------------
xgint  ap   an   outp outn pcm_int  pbias nbias vdd vss gm
xcint  outp outn vcm  pcm_int  nbias vdd vss cmfb

* ------------------------------------------------------------------------------
* Node a capacitance, 2.535 pF a side in the wide range
* ------------------------------------------------------------------------------
* The cpad count pads the switched share to three times the whole wide-range
* node, so the narrow range is exactly four times slower. The trim unit and
* the wiring are part of the node that the pads cover.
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
xpad_a42   ap an rng vss cpad
xpad_a43   ap an rng vss cpad
xpad_a44   ap an rng vss cpad
xtrim_ap     ap vss sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xtrim_an     an vss sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83

* ------------------------------------------------------------------------------
* Node b capacitance, 1.347 pF a side in the wide range
* ------------------------------------------------------------------------------
* The cpad count pads the switched share to three times the whole wide-range
* node, so the narrow range is exactly four times slower. The trim unit and
* the wiring are part of the node that the pads cover.
xbank_b0   outp outn rng vss capbank
xbank_b1   outp outn rng vss capbank
xbank_b2   outp outn rng vss capbank
xbank_b3   outp outn rng vss capbank
xbank_b4   outp outn rng vss capbank
xbank_b5   outp outn rng vss capbank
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
xtrim_bp     outp vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xtrim_bn     outn vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

.ends bq2
