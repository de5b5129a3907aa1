* comparator_offset.sp -- comparator threshold by bisection, one mismatch sample

* Charge held on the auto-zero capacitors decides the threshold to tens of
* microvolts, and the default reltol leaves errors of several tenths of a
* millivolt on those floating nodes.
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Reference divider 3:2:7 from the supply, taps at 0.75 and 0.583 of vdd
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vref rtop 0 {vdd}
xr1  rtop refp 0 sky130_fd_pr__res_high_po W=0.69 L=52
xr2  refp refn 0 sky130_fd_pr__res_high_po W=0.69 L=34.7
xr3  refn 0    0 sky130_fd_pr__res_high_po W=0.69 L=121.4

* ------------------------------------------------------------------------------
* Master integrating nodes, set by the search through 1 MOhm
* ------------------------------------------------------------------------------
vmp  mp  0 {0.75*vdd}
vmn  mn  0 {0.5833*vdd}
rmp  mp  inp 1meg
rmn  mn  inn 1meg
cmp  inp 0 7p
cmn  inn 0 7p

* ------------------------------------------------------------------------------
* Strobe: high for one 20 MHz period, 1 ns edges
* ------------------------------------------------------------------------------
vck  ck0 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rck  ck0 clk 200
ven  en  0 {vdd}
vnb  nbias 0 0.65

xdut inp inn refp refn clk en out nbias vdd 0 comparator

.control
set num_threads=1
op
let x = v(refp)
set vrp = "$&x"
let x = v(refn)
set vrn = "$&x"
let x = v(vdd)/2
set half = "$&x"

* Bisection over (inp - inn) - (refp - refn) in mV; each strobe follows a
* settled operating point, so the decisions carry no history. out is read at
* the end of the run, 48 ns after the strobe edge.
set lo = -4
set hi = 4
set ends_ok = 1
foreach edge -4 4
  let vp = $vrp + $edge*0.5e-3
  let vn = $vrn - $edge*0.5e-3
  alter vmp dc = $&vp
  alter vmn dc = $&vn
  tran 0.1n 149n
  let vo = v(out)[length(v(out)) - 1]
  if $edge < 0
    if vo > $half
      set ends_ok = 0
    end
  else
    if vo < $half
      set ends_ok = 0
    end
  end
end

repeat 11
  let mid = ($lo + $hi)/2
  let vp = $vrp + mid*0.5e-3
  let vn = $vrn - mid*0.5e-3
  alter vmp dc = $&vp
  alter vmn dc = $&vn
  set mid = "$&mid"
  tran 0.1n 149n
  let vo = v(out)[length(v(out)) - 1]
  if vo > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end

if $ends_ok = 1
  let vos_mv = ($lo + $hi)/2
  echo "vos_mv = $&vos_mv"
else
  echo "threshold outside -4 mV to 4 mV: no figure"
end
.endc

.end
