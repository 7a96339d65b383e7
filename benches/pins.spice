* static drive of the line's pins
* d1..d4 delay code of each cell, gcode the line gain code
.param d1=7 d2=7 d3=7 d4=7 gcode=4 rf_ac=1

vdd vdd 0 {vdd} ac 0

iiref vdd iref 50u

vsrc src 0 dc 0 ac {rf_ac}
rsrc src in 50

vdn1_0 sdn1_0 0 {vdd*(1-floor(d1/1)%2)}
rdn1_0 sdn1_0 dn1_0 1k
vdn1_1 sdn1_1 0 {vdd*(1-floor(d1/2)%2)}
rdn1_1 sdn1_1 dn1_1 1k
vdn1_2 sdn1_2 0 {vdd*(1-floor(d1/4)%2)}
rdn1_2 sdn1_2 dn1_2 1k
vdn2_0 sdn2_0 0 {vdd*(1-floor(d2/1)%2)}
rdn2_0 sdn2_0 dn2_0 1k
vdn2_1 sdn2_1 0 {vdd*(1-floor(d2/2)%2)}
rdn2_1 sdn2_1 dn2_1 1k
vdn2_2 sdn2_2 0 {vdd*(1-floor(d2/4)%2)}
rdn2_2 sdn2_2 dn2_2 1k
vdn3_0 sdn3_0 0 {vdd*(1-floor(d3/1)%2)}
rdn3_0 sdn3_0 dn3_0 1k
vdn3_1 sdn3_1 0 {vdd*(1-floor(d3/2)%2)}
rdn3_1 sdn3_1 dn3_1 1k
vdn3_2 sdn3_2 0 {vdd*(1-floor(d3/4)%2)}
rdn3_2 sdn3_2 dn3_2 1k
vdn4_0 sdn4_0 0 {vdd*(1-floor(d4/1)%2)}
rdn4_0 sdn4_0 dn4_0 1k
vdn4_1 sdn4_1 0 {vdd*(1-floor(d4/2)%2)}
rdn4_1 sdn4_1 dn4_1 1k
vdn4_2 sdn4_2 0 {vdd*(1-floor(d4/4)%2)}
rdn4_2 sdn4_2 dn4_2 1k

vg0 sg0 0 {vdd*(floor(gcode/1)%2)}
rg0 sg0 g0 1k
vgn0 sgn0 0 {vdd*(1-floor(gcode/1)%2)}
rgn0 sgn0 gn0 1k
vg1 sg1 0 {vdd*(floor(gcode/2)%2)}
rg1 sg1 g1 1k
vgn1 sgn1 0 {vdd*(1-floor(gcode/2)%2)}
rgn1 sgn1 gn1 1k
vg2 sg2 0 {vdd*(floor(gcode/4)%2)}
rg2 sg2 g2 1k
vgn2 sgn2 0 {vdd*(1-floor(gcode/4)%2)}
rgn2 sgn2 gn2 1k
