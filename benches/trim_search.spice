* gain code search at the deck's delay codes, read at 1.75 GHz: the code whose gain is nearest
* 0 dB is kept (ties to the lower code), and post checks that choice against romtau.trim.
* The gain pins' sources of benches/pins.spice are altered in place, because a reset re-reads
* the whole deck; gcode follows, so that a later reset keeps the chosen code
setplot const
let trim_best_db = 1e9
let trim_code = -1
let trim_supply = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7
  setplot const
  let trim_bit0 = trim_supply * ($code - 2 * floor($code / 2))
  let trim_bit1 = trim_supply * (floor($code / 2) - 2 * floor($code / 4))
  let trim_bit2 = trim_supply * floor($code / 4)
  alter vg0 dc = $&trim_bit0
  alter vgn0 dc = $&trim_supply - $&trim_bit0
  alter vg1 dc = $&trim_bit1
  alter vgn1 dc = $&trim_supply - $&trim_bit1
  alter vg2 dc = $&trim_bit2
  alter vgn2 dc = $&trim_supply - $&trim_bit2
  ac lin 1 1.75g 1.75g
  let gain_db = db(v(out)/v(in))
  wrdata trim_g{$code}.txt gain_db
  let gain_mag = abs(gain_db)
  if gain_mag < const.trim_best_db
    let const.trim_best_db = gain_mag
    let const.trim_code = $code
  end
  destroy all
end

setplot const
let trim_bit0 = trim_supply * (trim_code - 2 * floor(trim_code / 2))
let trim_bit1 = trim_supply * (floor(trim_code / 2) - 2 * floor(trim_code / 4))
let trim_bit2 = trim_supply * floor(trim_code / 4)
alter vg0 dc = $&trim_bit0
alter vgn0 dc = $&trim_supply - $&trim_bit0
alter vg1 dc = $&trim_bit1
alter vgn1 dc = $&trim_supply - $&trim_bit1
alter vg2 dc = $&trim_bit2
alter vgn2 dc = $&trim_supply - $&trim_bit2
alterparam gcode = $&trim_code
