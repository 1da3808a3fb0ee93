olarx offset dac, static currents at the tia's input common mode
vdd vdd 0 {vdd}
ibias ibp 0 10u
ven en 0 {vdd}
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
vb4 b4 0 {vdd*bit4}
vb5 b5 0 {vdd*bit5}
vcentre centre 0 {vdd*centred}
voutp outp 0 0.35
voutn outn 0 0.35
xdut vdd 0 en ibp b0 b1 b2 b3 b4 b5 centre outp outn dac
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 centred=1

.control
set num_threads=1
op
let unit_ua = i(voutp) * 1e6
let full_scale_ua = i(voutn) * 1e6
let msb_drain_v = v(xdut.u5)
print unit_ua full_scale_ua msb_drain_v
set unit = $&unit_ua

alterparam bit5=1
reset
op
let msb_units = i(voutp) * 1e6 / $unit - 1
print msb_units

alterparam bit5=0
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
reset
op
let carry_error_lsb = (i(voutp) - i(voutn)) * 1e6 / $unit / 2
print carry_error_lsb
.endc
.end
