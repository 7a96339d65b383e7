romtau delay bench: maximum delay code in every cell, AC to 10 GHz
.include benches/line_static.spice
.include spice/romtau_line.spice

.control
set wr_singlescale
set wr_vecnames
op
let level_x0 = v(xdut.x0)
let level_o1 = v(xdut.o1)
let level_o2 = v(xdut.o2)
let level_o3 = v(xdut.o3)
let level_out = v(out)
let level_vbias = v(xdut.vbias)
echo "level_x0_v = $&level_x0"
echo "level_cell1_v = $&level_o1"
echo "level_cell2_v = $&level_o2"
echo "level_cell3_v = $&level_o3"
echo "level_cell4_v = $&level_out"
echo "level_vbias_v = $&level_vbias"

ac dec 200 10meg 10g
let h = v(out)/v(in)
let h_re = real(h)
let h_im = imag(h)
wrdata line_ac.txt h_re h_im
.endc
.end
