romtau codes bench: each cell through its eight delay codes, the others at maximum, at the trimmed gain code
.include benches/line_static.spice
.include spice/romtau_line.spice

.control
set wr_singlescale
set wr_vecnames
.include benches/trim_search.spice
op
let trim_code = const.trim_code
wrdata trim_code.txt trim_code
destroy all
set cell_in = ( xdut.xchain.x0 xdut.xchain.o1 xdut.xchain.o2 xdut.xchain.o3 )
set cell_out = ( xdut.xchain.o1 xdut.xchain.o2 xdut.xchain.o3 out )
foreach cell 1 2 3 4
  foreach code 0 1 2 3 4 5 6 7
    alterparam d$cell = $code
    reset
    ac dec 100 10meg 10g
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
