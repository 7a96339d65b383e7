romtau psrr bench: ripple on vdd, input held at its 50 ohm source
.include benches/line_static.spice
.include spice/romtau_line.spice

.control
set wr_singlescale
set wr_vecnames

* each cell's signal gain, to take it out of the next cell's ripple
ac lin 50 10meg 500meg
let c1_re = real(v(xdut.xchain.o1)/v(xdut.xchain.x0))
let c1_im = imag(v(xdut.xchain.o1)/v(xdut.xchain.x0))
let c2_re = real(v(xdut.xchain.o2)/v(xdut.xchain.o1))
let c2_im = imag(v(xdut.xchain.o2)/v(xdut.xchain.o1))
let c3_re = real(v(xdut.xchain.o3)/v(xdut.xchain.o2))
let c3_im = imag(v(xdut.xchain.o3)/v(xdut.xchain.o2))
let c4_re = real(v(out)/v(xdut.xchain.o3))
let c4_im = imag(v(out)/v(xdut.xchain.o3))
wrdata psrr_signal.txt c1_re c1_im c2_re c2_im c3_re c3_im c4_re c4_im

alter vsrc acmag = 0
alter vdd acmag = 1
ac lin 50 10meg 500meg
let x0_re = real(v(xdut.xchain.x0))
let x0_im = imag(v(xdut.xchain.x0))
let c1_re = real(v(xdut.xchain.o1))
let c1_im = imag(v(xdut.xchain.o1))
let c2_re = real(v(xdut.xchain.o2))
let c2_im = imag(v(xdut.xchain.o2))
let c3_re = real(v(xdut.xchain.o3))
let c3_im = imag(v(xdut.xchain.o3))
let c4_re = real(v(out))
let c4_im = imag(v(out))
wrdata psrr_supply.txt x0_re x0_im c1_re c1_im c2_re c2_im c3_re c3_im c4_re c4_im
.endc
.end
