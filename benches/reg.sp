romtau reg bench: supply regulator return ratio by double injection at its output, the whole line on the rail
.include spice/romtau_line.spice

.include benches/pins.spice

xchain in out iref dn1_0 dn1_1 dn1_2 dn2_0 dn2_1 dn2_2 dn3_0 dn3_1 dn3_2 dn4_0 dn4_1 dn4_2
+ g0 g1 g2 gn0 gn1 gn2 vbias vtrim itail lsense vregout vreg vreg vdd 0 romtau_chain
xlevel lsense vbias vtrim itail vreg 0 romtau_level

* injection between the regulator's output and the rail
* every path from the rail back to the regulator closes through this point
vinject vreg vregout dc 0 ac 0
iinject 0 vreg dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
let rail = v(vreg)
let headroom = v(vdd) - v(vreg)
echo "vreg_v = $&rail"
echo "dropout_v = $&headroom"

alter vsrc acmag = 0
alter vinject acmag = 1
ac dec 40 1k 10g
let tv_re = real(-v(vregout)/v(vreg))
let tv_im = imag(-v(vregout)/v(vreg))
wrdata reg_voltage.txt tv_re tv_im

alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10g
* i(vinject) flows from the rail into the regulator's side
let ti_re = real(i(vinject)/(1 - i(vinject)))
let ti_im = imag(i(vinject)/(1 - i(vinject)))
wrdata reg_current.txt ti_re ti_im
.endc
.end
