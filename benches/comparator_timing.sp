* comparator_timing.sp -- comparator decision time at 1 mV and supply current

.options reltol=1e-4

* ------------------------------------------------------------------------------
* References at 0.75 and 0.583 of vdd through 20 kOhm
* ------------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vrp  rp  0 {0.75*vdd}
vrn  rn  0 {0.5833*vdd}
rrp  rp  refp 20k
rrn  rn  refn 20k

* ------------------------------------------------------------------------------
* Master nodes: -1 mV, +1 mV from 140 ns, -1 mV from 240 ns, through 1 kOhm
* ------------------------------------------------------------------------------
.param low_p={0.75*vdd-0.5e-3}   high_p={0.75*vdd+0.5e-3}
.param low_n={0.5833*vdd+0.5e-3} high_n={0.5833*vdd-0.5e-3}
vmp  mp  0 pwl(0 {low_p} 140n {low_p} 141n {high_p} 240n {high_p} 241n {low_p})
vmn  mn  0 pwl(0 {low_n} 140n {low_n} 141n {high_n} 240n {high_n} 241n {low_n})
rmp  mp  inp 1k
rmn  mn  inn 1k
cmp  inp 0 7p
cmn  inn 0 7p

* ------------------------------------------------------------------------------
* Strobe: high for one 20 MHz period every 100 ns, 1 ns edges
* ------------------------------------------------------------------------------
vck  ck0 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rck  ck0 clk 200
ven  en  0 {vdd}
vnb  nbias 0 0.65

xdut inp inn refp refn clk en out nbias vdd 0 comparator

.control
set num_threads=1
op
let x = v(vdd)/2
set half = "$&x"

* Strobes at 100, 200 and 300 ns: the first sets out low, the second raises
* it and the third lowers it.
tran 0.1n 400n
meas tran clk_2 when v(clk)=$half rise=2
meas tran clk_3 when v(clk)=$half rise=3
meas tran out_up when v(out)=$half rise=1 td=150n
meas tran out_down when v(out)=$half fall=1 td=250n
meas tran i_idle avg i(vdd) from=80n to=99n
meas tran i_strobe avg i(vdd) from=100n to=400n
let t_rise_ns = (out_up - clk_2)*1e9
let t_fall_ns = (out_down - clk_3)*1e9
let idd_idle_ua = -i_idle*1e6
let idd_strobe_ua = -i_strobe*1e6
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "idd_idle_ua = $&idd_idle_ua"
echo "idd_strobe_ua = $&idd_strobe_ua"

alter ven dc = 0
tran 0.1n 400n
meas tran i_off avg i(vdd) from=300n to=400n
let idd_off_ua = -i_off*1e6
let out_off_v = v(out)[length(v(out)) - 1]
echo "idd_off_ua = $&idd_off_ua"
echo "out_off_v = $&out_off_v"
.endc

.end
