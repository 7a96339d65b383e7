romtau load bench: input capacitance of romtau_load and of one further cell at 1.75 GHz, D = 7
.include benches/line_static.spice
.include spice/romtau_line.spice

* copies of the line's bias nodes hold each probe at the line's operating point and keep
* the probes' currents off the line's rail and bias blocks
elevel mlevel 0 out 0 1
evreg mvreg 0 xdut.vreg 0 1
evbias mvbias 0 xdut.vbias 0 1
evcas mvcas 0 xdut.xchain.vcas 0 1
evcancel mvcancel 0 xdut.xchain.vcancel 0 1
evcasp mvcasp 0 xdut.xchain.vcasp 0 1
evlead mvlead 0 xdut.xchain.vlead 0 1
evtrim mvtrim 0 xdut.vtrim 0 1

* the output load as the line places it
vprobe_load pload mlevel dc 0 ac 1
xprobe_load pload mvcas mvreg 0 romtau_outload

* one further cell at the line's codes, itself loaded as the line loads its last cell
vprobe_cell pcell mlevel dc 0 ac 1
xprobe_cell pcell pcout dn4_0 dn4_1 dn4_2 g0 g1 g2 gn0 gn1 gn2 mvbias mvcas mvcancel mvcasp mvlead mvtrim mvreg 0
+ romtau_apcell
xprobe_next pcout mvcas mvreg 0 romtau_outload

.control
set wr_singlescale
set wr_vecnames
* the line only biases the probes, so it gets no signal
alterparam rf_ac = 0
reset
ac lin 1 1.75g 1.75g
let y_load = -i(vprobe_load)
let y_cell = -i(vprobe_cell)
let y_load_re = real(y_load)
let y_load_im = imag(y_load)
let y_cell_re = real(y_cell)
let y_cell_im = imag(y_cell)
wrdata load_admittance.txt y_load_re y_load_im y_cell_re y_cell_im
.endc
.end
