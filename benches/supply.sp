romtau supply bench: maximum delay code, AC at 1.08, 1.2 and 1.32 V on the corner's process and temperature
.include benches/line_static.spice
.include spice/romtau_line.spice

.control
set wr_singlescale
set wr_vecnames
foreach supply 1.08 1.20 1.32
  alterparam vdd = $supply
  reset
  ac dec 100 10meg 3g
  let h_re = real(v(out)/v(in))
  let h_im = imag(v(out)/v(in))
  wrdata supply_{$supply}.txt h_re h_im
  destroy all
end
.endc
.end
