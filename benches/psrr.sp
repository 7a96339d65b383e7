romtau psrr bench: ripple on vdd, input held at its 50 ohm source
.include benches/line_static.spice
.include spice/romtau_line.spice

.control
set wr_singlescale
set wr_vecnames

* the ripple sink of every cell must conduct at every corner
op
let sink1 = @n.xdut.x1.xmska.nsg13_lv_nmos[ids] * 1e6
let sink2 = @n.xdut.x2.xmska.nsg13_lv_nmos[ids] * 1e6
let sink3 = @n.xdut.x3.xmska.nsg13_lv_nmos[ids] * 1e6
let sink4 = @n.xdut.x4.xmska.nsg13_lv_nmos[ids] * 1e6
echo "sink_current_ua = $&sink1"
echo "sink_current_ua = $&sink2"
echo "sink_current_ua = $&sink3"
echo "sink_current_ua = $&sink4"

* each cell's signal gain, to take it out of the next cell's ripple
ac lin 50 10meg 500meg
let c1_re = real(v(xdut.o1)/v(xdut.x0))
let c1_im = imag(v(xdut.o1)/v(xdut.x0))
let c2_re = real(v(xdut.o2)/v(xdut.o1))
let c2_im = imag(v(xdut.o2)/v(xdut.o1))
let c3_re = real(v(xdut.o3)/v(xdut.o2))
let c3_im = imag(v(xdut.o3)/v(xdut.o2))
let c4_re = real(v(out)/v(xdut.o3))
let c4_im = imag(v(out)/v(xdut.o3))
wrdata psrr_signal.txt c1_re c1_im c2_re c2_im c3_re c3_im c4_re c4_im

alter vsrc acmag = 0
alter vdd acmag = 1
ac lin 50 10meg 500meg
let x0_re = real(v(xdut.x0))
let x0_im = imag(v(xdut.x0))
let c1_re = real(v(xdut.o1))
let c1_im = imag(v(xdut.o1))
let c2_re = real(v(xdut.o2))
let c2_im = imag(v(xdut.o2))
let c3_re = real(v(xdut.o3))
let c3_im = imag(v(xdut.o3))
let c4_re = real(v(out))
let c4_im = imag(v(out))
wrdata psrr_supply.txt x0_re x0_im c1_re c1_im c2_re c2_im c3_re c3_im c4_re c4_im
.endc
.end
