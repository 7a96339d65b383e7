* romtau_line under the static pin drive
.include benches/pins.spice

xdut in out iref dn1_0 dn1_1 dn1_2 dn2_0 dn2_1 dn2_2 dn3_0 dn3_1 dn3_2 dn4_0 dn4_1 dn4_2 g0 g1 g2 gn0 gn1 gn2 vdd 0 romtau_line
