* ------------------------------------------------------------------------------
* bq1.spice -- Tow-Thomas gm-C biquad, Q 0.541
* ------------------------------------------------------------------------------

.subckt bq1 inp inn outp outn rng vcm pbias nbias vdd vss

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

* pcm lines run from each cmfb to its gm cell
cwire_pcm_in   pcm_in   vss 5f
cwire_pcm_fb   pcm_fb   vss 5f
cwire_pcm_damp pcm_damp vss 5f
cwire_pcm_int  pcm_int  vss 5f

* ------------------------------------------------------------------------------
* Node a capacitance, 1.040 pF a side in the wide range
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
xtrim_ap     ap vss sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xtrim_an     an vss sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
cwire_ap     ap vss 20f
cwire_an     an vss 20f

* ------------------------------------------------------------------------------
* Node b capacitance, 3.283 pF a side in the wide range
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
xtrim_bp     outp vss sky130_fd_pr__cap_mim_m3_1 w=7.06 l=7.06
xtrim_bn     outn vss sky130_fd_pr__cap_mim_m3_1 w=7.06 l=7.06
cwire_bp     outp vss 20f
cwire_bn     outn vss 20f

.ends bq1
