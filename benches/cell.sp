romtau cell bench: the drawn cell in the line, each cell through its eight delay codes at 1.75 GHz
.include benches/line_static.spice
.include spice/romtau_line.spice
.include build/xschem/romtau_bias.spice
.include build/xschem/romtau_inbias.spice
.include build/xschem/romtau_level.spice
.include build/xschem/romtau_load.spice
.include build/xschem/romtau_reg.spice

.control
set wr_singlescale
set wr_vecnames
set cell_in = ( xdut.xchain.x0 xdut.xchain.o1 xdut.xchain.o2 xdut.xchain.o3 )
set cell_out = ( xdut.xchain.o1 xdut.xchain.o2 xdut.xchain.o3 out )
foreach cell 1 2 3 4
  foreach code 0 1 2 3 4 5 6 7
    alterparam d$cell = $code
    reset
    ac dec 20 10meg 1.75g
    let h = v($cell_out[$cell])/v($cell_in[$cell])
    let h_re = real(h)
    let h_im = imag(h)
    wrdata cell{$cell}_d{$code}.txt h_re h_im
    destroy all
  end
  alterparam d$cell = 7
end
.endc
.end
