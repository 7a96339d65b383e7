romtau R_lin sweep: line at maximum delay, each cell's peaking at D = 7 and D = 0
.include benches/line_static.spice
.include spice/romtau_line.spice

.control
set wr_singlescale
set wr_vecnames
foreach length 0.3u 0.5u 0.7u 0.9u 1.2u 1.6u 2u 3u
  alterparam romtau_apcell rlin_l = $length
  foreach code 7 0
    alterparam d1 = $code
    alterparam d2 = $code
    alterparam d3 = $code
    alterparam d4 = $code
    reset
    ac dec 100 10meg 10g
    let line_re = real(v(out)/v(in))
    let line_im = imag(v(out)/v(in))
    let cell_re = real(v(xdut.xchain.o2)/v(xdut.xchain.o1))
    let cell_im = imag(v(xdut.xchain.o2)/v(xdut.xchain.o1))
    wrdata rlin_{$length}_d{$code}.txt line_re line_im cell_re cell_im
    destroy all
  end
end
.endc
.end
