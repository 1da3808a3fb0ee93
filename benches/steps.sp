olarx drawn dac, differential step at each of the 64 codes
vdd vdd 0 {vdd}
ibias ibp 0 10u
ven en 0 {vdd}
vcentre centre 0 {vdd}
voutp outp 0 0.35
voutn outn 0 0.35
xdut vdd 0 en ibp b0 b1 b2 b3 b4 b5 centre outp outn dac

* one dc sweep of the code: each bit source takes its binary digit, evaluated half a code
* away from the steps of floor() so that no bit sits on an edge
vcode code 0 0
bb0 b0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 b4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb5 b5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

.control
set num_threads=1
save i(voutp) i(voutn)
dc vcode 0 63 1
let output_ua = (i(voutp) - i(voutn)) * 1e6
let steps_ua = output_ua[1,63] - output_ua[0,62]
let full_scale_ua = output_ua[63] - output_ua[0]
let step_ua = full_scale_ua / 63
let min_step_lsb = vecmin(steps_ua) / step_ua
let max_step_lsb = vecmax(steps_ua) / step_ua
print min_step_lsb max_step_lsb step_ua full_scale_ua
.endc
.end
