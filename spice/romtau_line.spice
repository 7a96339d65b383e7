* routing capacitors cw_* are estimates from a 30 um cell pitch, 0.2 fF/um on Metal2

* every block runs from the rail vreg; the regulator drives it from vregout and senses it at vsense,
* three pins that romtau_line ties together and the reg bench opens
.subckt romtau_chain in out iref
+ dn1_0 dn1_1 dn1_2 dn2_0 dn2_1 dn2_2 dn3_0 dn3_1 dn3_2 dn4_0 dn4_1 dn4_2
+ g0 g1 g2 gn0 gn1 gn2 vbias vtrim itail lsense vregout vreg vsense vdd vss

xreg vdd vss vregout nref vsense romtau_reg
xbias iref ibias icas ipull itail icopy isink nref vreg vss romtau_bias
xinbias in x0 vbias vcancel vcas vcasp vlead ibias icas ipull icopy isink vreg vss romtau_inbias

x1 x0 o1 dn1_0 dn1_1 dn1_2 g0 g1 g2 gn0 gn1 gn2 vbias vcas vcancel vcasp vlead vtrim vreg vss romtau_apcell
x2 o1 o2 dn2_0 dn2_1 dn2_2 g0 g1 g2 gn0 gn1 gn2 vbias vcas vcancel vcasp vlead vtrim vreg vss romtau_apcell
x3 o2 o3 dn3_0 dn3_1 dn3_2 g0 g1 g2 gn0 gn1 gn2 vbias vcas vcancel vcasp vlead vtrim vreg vss romtau_apcell
x4 o3 out dn4_0 dn4_1 dn4_2 g0 g1 g2 gn0 gn1 gn2 vbias vcas vcancel vcasp vlead vtrim vreg vss romtau_apcell

xload out vcas vreg vss romtau_outload

* the level loop senses a mean of the first three cells' outputs, cell 3 weighted twice,
* so that their own level offsets move the later cells' currents less than with cell 4 alone
xsense1 o1 lsense vss rppd w=0.5u l=104u b=0 m=1
xsense2 o2 lsense vss rppd w=0.5u l=104u b=0 m=1
xsense3 o3 lsense vss rppd w=0.5u l=52u b=0 m=1

* cell to cell
cw_x0 x0 vss 6f
cw_o1 o1 vss 6f
cw_o2 o2 vss 6f
cw_o3 o3 vss 6f
cw_out out vss 6f

* bias rails along the four cells, 130 um each
cw_vbias vbias vss 26f
cw_vcas vcas vss 26f
cw_vcancel vcancel vss 26f
cw_vcasp vcasp vss 26f
cw_vlead vlead vss 26f
cw_vtrim vtrim vss 26f
.ends romtau_chain

* the line's output load: romtau_load, and beside it what its schematic lacks of a drawn cell's
* input at 1.75 GHz and D = 7, the cell's input wiring with its coupling to d4, d2 and out
* (load bench, row load_match)
.subckt romtau_outload in vcas vdd vss
xload in vcas vdd vss romtau_load
cw_in in vss 11.1f
.ends romtau_outload

.subckt romtau_line in out iref
+ dn1_0 dn1_1 dn1_2 dn2_0 dn2_1 dn2_2 dn3_0 dn3_1 dn3_2 dn4_0 dn4_1 dn4_2
+ g0 g1 g2 gn0 gn1 gn2 vdd vss

xchain in out iref dn1_0 dn1_1 dn1_2 dn2_0 dn2_1 dn2_2 dn3_0 dn3_1 dn3_2 dn4_0 dn4_1 dn4_2
+ g0 g1 g2 gn0 gn1 gn2 vbias vtrim itail lsense vreg vreg vreg vdd vss romtau_chain
xlevel lsense vbias vtrim itail vreg vss romtau_level
.ends romtau_line
