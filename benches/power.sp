romtau power bench: idle line at the highest gain code, supply current from a transient
.include benches/line_static.spice
.include spice/romtau_line.spice
.csparam supply = {vdd}

.control
alterparam gcode = 7
reset
tran 100p 100n
meas tran supply_current avg i(vdd) from=50n to=100n
let current = -supply_current * 1e3
let power = current * supply
echo "supply_current_ma = $&current"
echo "power_mw = $&power"
.endc
.end
