# Suband design failures

Each entry is a failure met while designing, with its cause and fix. Figures
come from the schematic, in ngspice with the PDK's combined model library.

## 1. Common-mode amplifier out of headroom at 1.62 V

- **Failed:** at tt, 85 C and 1.62 V every node of bq1 latched, node a at 1.33 V
  and node b at 0.63 V, and the filter gain fell by 44 dB.
- **Cause:** the standard pfet_01v8 diode loads of the cmfb need a VSG of about
  1.35 V, so the drains of its NMOS pair sat below their common source.
- **Fix:** every PMOS except the start-up pull-up is pfet_01v8_lvt.

## 2. Common-mode amplifier tail starved at high current

- **Failed:** with the cmfb pair at W=1 L=4 the same latch returned at 85 C, and
  at code 15 every common-mode loop had a gain under 0.1.
- **Cause:** the narrow pair needed more VGS than the 1.1 V input common mode
  leaves, which pushed its tail into triode at the high codes.
- **Fix:** a W=2 L=2 pair with split tails and a 57 kOhm resistor between the
  sources, so the loop transconductance stays near 1/Rd at every code.

## 3. Common-mode pole at 1.5 MHz

- **Failed:** the joint loop of bq1 node a had about 20 degrees of margin.
- **Cause:** the pcm loads were L=8 devices, so the cmfb diode drove over 5 pF.
- **Fix:** the pcm share of each load is one short PMOS unit (W=6 L=2) mirrored
  one to one from the cmfb diode. The worst margin at tt is now 83 degrees.

## 4. Loads in triode when hot at low supply

- **Failed:** at tt, 85 C and 1.62 V the trimmed corner fell 20 % and the gain
  by 1.6 dB.
- **Cause:** the constant-gm bias raises the pair current by about 60 % when
  hot, and the W/L 1.3 loads left saturation.
- **Fix:** PMOS units of W/L 3 at L=8 and NMOS units of W/L 1.5.

## 5. Corner frequency drift over temperature

- **Failed:** with the pair at the reference's current density the trimmed
  corner at tt moved from -11.7 % (85 C, 1.62 V) to +7.7 % (-40 C, 1.98 V).
- **Cause:** besides the 514 ppm/K of res_high_po, gm times Rb drifts in
  moderate inversion, and node losses grow when hot.
- **Fix:** the pair runs at half the reference density. W=16 gave -6.9 % to
  +5.4 % but HD3 of -38.2 dBc at ff (see 6). W=12 gives -5.8 % to +5.6 % at tt.

## 6. HD3 at the fast corner

- **Failed:** with a W=16 pair, HD3 was -38.2 dBc at ff, code 2.
- **Cause:** the fast corner trims near code 1, where the pair carries little
  current and its degeneration factor is near 0.6.
- **Fix:** W=12, which gives -40.8 dBc there. The margin is thin and is a
  first target of the corner work.

## 7. Q about 4 % low

- **Failed:** bq1 showed Q 0.519 against 0.541 and bq2 1.249 against 1.307.
- **Cause:** sense resistors and output conductance load every node.
- **Fix:** the capacitor ratios CA/CB are raised by 8 % in bq1 and 10 % in bq2.

## 8. Slow supply start-up

- **Failed:** the supply current settled 24 us after a 1 us ramp.
- **Cause:** about 180 pF of load gates hung on the core's own diode.
- **Fix:** pbias comes from a diode at four times the core current, fed by an
  NMOS sink of eight units. Start-up now settles in under 10 us at tt.

## 9. Model parameter check at the slow corner

- **Failed:** ngspice stopped at ss with "Pclm is not positive" for the
  start-up pull-up, pfet_01v8 W=0.42 L=20.
- **Cause:** that geometry falls in a model bin with a negative parameter at ss.
- **Fix:** L=10, which every corner accepts.

## 10. Slow corner hot at low supply

- **Failed:** f3db_wide at ss, 85 C and 1.62 V is 12.67 MHz at code 14, against
  12.88 MHz.
- **Cause:** the slow corner trims to a high code, so the pair carries its most
  current exactly where the loads and tails have least headroom.
- **Fix:** not yet found. Listed in signoff/pending.

## 11. Notes from cell checks

- A fingered NMOS of k fingers conducts about 8.5 % more than k single-finger
  units at one gate voltage. Every mirror in the design therefore uses the
  same finger width, and the nbias diode has four fingers.
- In the wide range the bottom plates of the switched units float. With a
  0.4 V peak per side the switch node dips below vss and the off switch
  conducts, pumping the node by 77 mV. At the 50 mV per side of normal
  operation it stays within 16 mV. This was checked at tt only.
