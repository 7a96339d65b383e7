romtau delay bench: maximum delay code in every cell at the trimmed gain code, AC to 10 GHz, level loop closed
.include benches/line_static.spice
.include spice/romtau_line.spice

* ratio_probe = 1 (with --schematic only, because extraction renames devices) prints each
* cell's low-pass current gain k = i5/i2 at 10 MHz, from M5's gate-source swing (the rail moves
* with the signal current) and the device gm of M5 and M2,
* and cell 4's signal devices' margin beyond saturation
.param ratio_probe=0
.csparam ratio_probe = {ratio_probe}

.control
set wr_singlescale
set wr_vecnames
.include benches/trim_search.spice
op
let trim_code = const.trim_code
wrdata trim_code.txt trim_code
let vbias = v(xdut.vbias)
let cell1 = v(xdut.xchain.o1)
let cell2 = v(xdut.xchain.o2)
let cell3 = v(xdut.xchain.o3)
let cell4 = v(out)
let vtrim = v(xdut.vtrim)
wrdata levels.txt vbias cell1 cell2 cell3 cell4 vtrim
echo "vtrim_v = $&vtrim"
if $&ratio_probe > 0
  foreach k 1 2 3 4
    let gm_ratio{$k} = @n.xdut.xchain.x{$k}.xm5.nsg13_lv_pmos[gm] / @n.xdut.xchain.x{$k}.xm2.nsg13_lv_nmos[gm]
  end
  ac lin 1 10meg 10meg
  set cell_in = ( xdut.xchain.x0 xdut.xchain.o1 xdut.xchain.o2 xdut.xchain.o3 )
  foreach k 1 2 3 4
    let ratio = mag((v(xdut.vreg) - v(xdut.xchain.x{$k}.g4)) / v($cell_in[$k])) * op1.gm_ratio{$k}
    echo "cell{$k}_k_10m_schematic = $&ratio"
  end
  * cell 4's signal devices beyond saturation, vds - vdss in mV
  foreach dev xm1 xm2 xm3
    let margin = 1e3 * (op1.@n.xdut.xchain.x4.{$dev}.nsg13_lv_nmos[vds] - op1.@n.xdut.xchain.x4.{$dev}.nsg13_lv_nmos[vdss])
    echo "cell4_{$dev}_margin_mv_schematic = $&margin"
  end
  foreach dev xm4 xm5
    let margin = 1e3 * (op1.@n.xdut.xchain.x4.{$dev}.nsg13_lv_pmos[vds] - op1.@n.xdut.xchain.x4.{$dev}.nsg13_lv_pmos[vdss])
    echo "cell4_{$dev}_margin_mv_schematic = $&margin"
  end
  destroy all
end

ac dec 200 10meg 10g
let h = v(out)/v(in)
let h_re = real(h)
let h_im = imag(h)
wrdata line_ac.txt h_re h_im
.endc
.end
