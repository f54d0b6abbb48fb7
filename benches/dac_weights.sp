* palisade trim DAC bit weights against binary, DC
* The DAC is biased from a five-unit PMOS diode fed with 1.7 uA, five units at the 0.34 uA that
* trim_ref gives at typ, and its outputs are held at the folded nodes' operating voltage.

vsupply vdd 0 {vdd}
iunit vb_dac 0 1.7u
xdiode1 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdiode2 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdiode3 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdiode4 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdiode5 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* code lines, all low
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vround round 0 0

* folded nodes
vfold_p fold_p 0 0.2
vfold_n fold_n 0 0.2

xdut vdd 0 vb_dac code5 code4 code3 code2 code1 code0 round fold_p fold_n trim_dac

.control
* Each op opens a new plot, so results are carried in variables.
op
let high = v(vdd)
set high = "$&high"
let current = i(vfold_n)
set base = "$&current"
alter vround dc = $high
op
let current = $base - i(vfold_n)
set half = "$&current"
alter vround dc = 0
foreach bit 0 1 2 3 4 5
  alter vcode$bit dc = $high
  op
  let current = i(vfold_n) - $base
  set bit$bit = "$&current"
  alter vcode$bit dc = 0
end
let bits = vector(6)
let bits[0] = $bit0
let bits[1] = $bit1
let bits[2] = $bit2
let bits[3] = $bit3
let bits[4] = $bit4
let bits[5] = $bit5
let unit = ($bit0 + $bit1 + $bit2 + $bit3 + $bit4 + $bit5) / 63
let errors = abs(bits / unit - 2 ^ vector(6))
let worst_weight_error_lsb = vecmax(errors)
let round_error_lsb = abs($half / unit - 0.5)
let unit_na = unit * 1e9
print bits errors
print unit_na worst_weight_error_lsb round_error_lsb
quit
.endc
.end
