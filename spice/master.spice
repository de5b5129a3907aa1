* ------------------------------------------------------------------------------
* master.spice -- master integrator of the tuning loop
* ------------------------------------------------------------------------------

.subckt master m4 m3 m2 m1 m0 rst hold en refp refn ap an nbias pbias vcmi vdd vss

* ------------------------------------------------------------------------------
* Integrator: one filter cell with its own common-mode loop
* ------------------------------------------------------------------------------
* The step drives the cell's inputs, so ap - an ramps at dV Gm / Cr once the
* reset opens, and stops when hold returns both gates to the mid tap, so that
* the reading stays put while the comparator decides. The cell's tails and cmfb hang on nbm,
* which the enable switches from nbias to vss.
xgm   gp  gn  ap an pcm pbias nbm m4 m3 m2 m1 m0 vdd vss gm
xcmfb ap  an  vcmi pcm nbm vdd vss cmfb
xctl  ap  an  rst en nbias nbm vdd vss mctl
xdiv  en  rst hold refp gp gn refn vdd vss mdiv

* ------------------------------------------------------------------------------
* Integrating node, about 7 pF a side
* ------------------------------------------------------------------------------
* Built as a wide-range filter node is built: range units with their
* switches off, padding units, and plain MIM for the bulk. With mctl's share
* pad, the MIM corner moves Cr as it moves the filter's corner.
xbank0 ap an vss vss capbank
xbank1 ap an vss vss capbank
xbank2 ap an vss vss capbank
xbank3 ap an vss vss capbank
xbank4 ap an vss vss capbank
xbank5 ap an vss vss capbank
xpad0  ap an vss vss cpad
xpad1  ap an vss vss cpad
xpad2  ap an vss vss cpad
xpad3  ap an vss vss cpad
xpad4  ap an vss vss cpad
xpad5  ap an vss vss cpad
xpad6  ap an vss vss cpad
xpad7  ap an vss vss cpad
xpad8  ap an vss vss cpad
xpad9  ap an vss vss cpad
xpad10 ap an vss vss cpad
xpad11 ap an vss vss cpad
* Bulk size sets Gm T / Cr to the divider's k = 2.5 at 14.14 MHz, half a
* five-bit step above 14 MHz, at tt.
xbulk_p0 ap vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xbulk_p1 ap vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xbulk_p2 ap vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xbulk_p3 ap vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xbulk_n0 an vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xbulk_n1 an vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xbulk_n2 an vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xbulk_n3 an vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6

.ends master
