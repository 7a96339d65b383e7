romtau loop bench: level loop gain, broken at vtrim for AC around the closed-loop operating point
.include spice/romtau_line.spice

.include benches/pins.spice

xchain in out iref dn1_0 dn1_1 dn1_2 dn2_0 dn2_1 dn2_2 dn3_0 dn3_1 dn3_2 dn4_0 dn4_1 dn4_2
+ g0 g1 g2 gn0 gn1 gn2 vbias vtrim_cells itail lsense vreg vreg vreg vdd 0 romtau_chain
xlevel lsense vbias vtrim itail vreg 0 romtau_level

* loop break
* the inductor closes the loop at DC and opens it above about 1 Hz, the capacitor injects the test signal
* at the trim sources' gates
lbreak vtrim vtrim_cells 1g
cbreak inject vtrim_cells 1
vinject inject 0 dc 0 ac 1

* the four trim source gates, copied on the amplifier's side of the break so that it sees its closed-loop
* load; geometry of MT in romtau_apcell, drains held at cell 4's dl
emtdrain mtdrain 0 xchain.x4.dl 0 1
xmtload mtdrain vtrim vreg vreg sg13_lv_pmos w=24u l=0.5u ng=6 m=4

.control
set wr_singlescale
set wr_vecnames

op
let out_level = 1e3 * (v(out) - v(vbias))
let vtrim_level = v(vtrim)
let tail_level = v(itail)
echo "out_level_mv = $&out_level"
echo "vtrim_v = $&vtrim_level"
echo "tail_v = $&tail_level"

alter vsrc acmag = 0
ac dec 40 1k 1g
let loop_re = real(-v(vtrim)/v(vtrim_cells))
let loop_im = imag(-v(vtrim)/v(vtrim_cells))
wrdata loop_ac.txt loop_re loop_im
.endc
.end
