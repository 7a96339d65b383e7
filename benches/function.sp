romtau function bench: power-up, 1.75 GHz tone through 50 ohm, code edge from D = 0 to D = 7
.include spice/romtau_line.spice

* timing
* the tone waits about 1.6 us for x0, vcancel and the level loop to settle from power-up:
* vtrim starts at the rail and slews down at about 1 V/us
.param freq=1.75g amp=20m tone_start=1.6u ramp=5n edge=1.64u skip=10n stop=1.7u supply_rise=20n
.csparam freq = {freq}
.csparam tone_start = {tone_start}
.csparam edge = {edge}
.csparam skip = {skip}
.csparam stop = {stop}

* acm = 1 turns every source to its final value at t = 0, for the AC run after the transient
.param acm=0

vdd vdd 0 pwl(0 {vdd*acm} {supply_rise} {vdd})

iiref vdd iref pwl(0 {50u*acm} {supply_rise} 50u)

* tone with a raised-cosine start, so that its envelope gives the whole-period count
vac src_ac 0 dc 0 ac {acm}
brf src src_ac v = {amp} * sin(2*pi*{freq}*(time-{tone_start})) * (time > {tone_start} ? 0.5*(1-cos(pi*min((time-{tone_start})/{ramp}, 1))) : 0)
rsrc src in 50

* delay pins: dn = 111 (D = 0) from power-up, all fall to 000 (D = 7) at the edge in 100 ps
vdn sdn 0 pwl(0 0 {supply_rise} {vdd*(1-acm)} {edge} {vdd*(1-acm)} {edge+100p} 0)
rdn1_0 sdn dn1_0 1k
rdn1_1 sdn dn1_1 1k
rdn1_2 sdn dn1_2 1k
rdn2_0 sdn dn2_0 1k
rdn2_1 sdn dn2_1 1k
rdn2_2 sdn dn2_2 1k
rdn3_0 sdn dn3_0 1k
rdn3_1 sdn dn3_1 1k
rdn3_2 sdn dn3_2 1k
rdn4_0 sdn dn4_0 1k
rdn4_1 sdn dn4_1 1k
rdn4_2 sdn dn4_2 1k

* gain code G = 4 with the supply
vhigh shigh 0 pwl(0 {vdd*acm} {supply_rise} {vdd})
rg0 0 g0 1k
rg1 0 g1 1k
rg2 shigh g2 1k
rgn0 shigh gn0 1k
rgn1 shigh gn1 1k
rgn2 0 gn2 1k

xdut in out iref dn1_0 dn1_1 dn1_2 dn2_0 dn2_1 dn2_2 dn3_0 dn3_1 dn3_2 dn4_0 dn4_1 dn4_2
+ g0 g1 g2 gn0 gn1 gn2 vdd 0 romtau_line

.options method=gear reltol=1e-4 trtol=0.1

.control
set wr_singlescale
set wr_vecnames
save in out xdut.xchain.x0 xdut.vbias xdut.vtrim
* steps up to 1 ns while the line settles; trtol = 0.1 keeps them short enough in the
* tone to hold the delay within 3 ps of AC (0.2 read 5 ps long at ff_cold)
tran 10p $&stop 0 1n
wrdata function_tran.txt v(in) v(out) v(xdut.xchain.x0) v(xdut.vbias) v(xdut.vtrim)
echo "freq tone_start edge skip stop" > function_settings.txt
echo "$&freq $&tone_start $&edge $&skip $&stop" >> function_settings.txt

alterparam acm=1
reset
save in out
ac dec 100 10meg 3g
let h_re = real(v(out)/v(in))
let h_im = imag(v(out)/v(in))
wrdata function_ac.txt h_re h_im
.endc
.end
