olarx tia loop gain, differential and common mode, by double injection at the output probes
.include spice/channel.spice
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vcmp_en cmp_en 0 {vdd}
vstrobe strobe 0 0
vcentre centre 0 {vdd}
vmsb b5 0 {vdd}
vlsb b0 0 0

xbias vdd 0 en vocm bias_ok ibn_lna ibp_lna ibn_tia_i ibp_tia_i ibn_tia_q ibp_tia_q
+ ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q bias
xlna vdd 0 en ibn_lna ibp_lna vocm rfp rfn rf_p rf_n lna
xi vdd 0 rf_p rf_n lo_ip lo_in en ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel
xq vdd 0 rf_p rf_n lo_qp lo_qn en ibp_tia_q ibn_tia_q ibp_dac_q ibp_cmp_q vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en qp qn decision_q channel

* rf port terminated
rrf_p rfp 0 50
rrf_n rfn 0 50
cpad_p rfp 0 80f
cpad_n rfn 0 80f

* lo phases through 50 ohm, parked at vdd/2 until altered
vlo_ip lo_ip_source 0 {vdd/2}
vlo_in lo_in_source 0 {vdd/2}
vlo_qp lo_qp_source 0 {vdd/2}
vlo_qn lo_qn_source 0 {vdd/2}
rlo_ip lo_ip_source lo_ip 50
rlo_in lo_in_source lo_in 50
rlo_qp lo_qp_source lo_qp 50
rlo_qn lo_qn_source lo_qn 50

* loads and injection
cload_ip ip 0 2p
cload_in in 0 2p
cload_qp qp 0 2p
cload_qn qn 0 2p
iinject_p 0 ip dc 0 ac 0
iinject_n 0 in dc 0 ac 0
isignal_p 0 xi.bbp dc 0 ac 0
isignal_n 0 xi.bbn dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply_value = "$&supply"

* source state 0: lo parked at vdd/2
alter @v.xi.xtia.vprobep[acmag] = 1
alter @v.xi.xtia.vproben[acmag] = 1
alter @v.xi.xtia.vproben[acphase] = 180
ac dec 20 100k 10g
let tv = -(v(xi.xtia.op) - v(xi.xtia.on)) / (v(ip) - v(in))
alter @v.xi.xtia.vproben[acphase] = 0
ac dec 20 100k 10g
let tv = -(v(xi.xtia.op) + v(xi.xtia.on)) / (v(ip) + v(in))
alter @v.xi.xtia.vprobep[acmag] = 0
alter @v.xi.xtia.vproben[acmag] = 0

alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = 1
alter @iinject_n[acphase] = 180
ac dec 20 100k 10g
let ia = i(v.xi.xtia.vprobep) - i(v.xi.xtia.vproben)
let ti = -ia / (ia + 2)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_phase = 180 / pi * cph(t)
meas ac dm_crossing_0 when t_db = 0 fall = 1
meas ac dm_phase_0 find t_phase at = dm_crossing_0
let dm_low_0 = t_phase[0]
set dm_phase_0 = "$&dm_phase_0"
set dm_crossing_0 = "$&dm_crossing_0"
print dm_low_0
alter @iinject_n[acphase] = 0
ac dec 20 100k 10g
let ia = i(v.xi.xtia.vprobep) + i(v.xi.xtia.vproben)
let ti = -ia / (ia + 2)
let t = (ac2.tv * ti - 1) / (ac2.tv + ti + 2)
let t_db = db(t)
let t_phase = 180 / pi * cph(t)
meas ac cm_crossing_0 when t_db = 0 fall = 1
meas ac cm_phase_0 find t_phase at = cm_crossing_0
let cm_low_0 = t_phase[0]
set cm_phase_0 = "$&cm_phase_0"
set cm_crossing_0 = "$&cm_crossing_0"
print cm_low_0
alter @iinject_p[acmag] = 0
alter @iinject_n[acmag] = 0

alter @isignal_p[acmag] = 1
alter @isignal_n[acmag] = 1
alter @isignal_n[acphase] = 180
ac dec 20 100k 10g
let zt = db((v(ip) - v(in)) / 2)
let zt_relative = zt - zt[0]
meas ac bw_0 when zt_relative = -3 fall = 1
set bw_0 = "$&bw_0"
alter @isignal_p[acmag] = 0
alter @isignal_n[acmag] = 0

alter vlo_ip = $supply_value
alter vlo_in = 0

* source state 1: lo_ip on, lo_in off
alter @v.xi.xtia.vprobep[acmag] = 1
alter @v.xi.xtia.vproben[acmag] = 1
alter @v.xi.xtia.vproben[acphase] = 180
ac dec 20 100k 10g
let tv = -(v(xi.xtia.op) - v(xi.xtia.on)) / (v(ip) - v(in))
alter @v.xi.xtia.vproben[acphase] = 0
ac dec 20 100k 10g
let tv = -(v(xi.xtia.op) + v(xi.xtia.on)) / (v(ip) + v(in))
alter @v.xi.xtia.vprobep[acmag] = 0
alter @v.xi.xtia.vproben[acmag] = 0

alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = 1
alter @iinject_n[acphase] = 180
ac dec 20 100k 10g
let ia = i(v.xi.xtia.vprobep) - i(v.xi.xtia.vproben)
let ti = -ia / (ia + 2)
let t = (ac6.tv * ti - 1) / (ac6.tv + ti + 2)
let t_db = db(t)
let t_phase = 180 / pi * cph(t)
meas ac dm_crossing_1 when t_db = 0 fall = 1
meas ac dm_phase_1 find t_phase at = dm_crossing_1
let dm_low_1 = t_phase[0]
set dm_phase_1 = "$&dm_phase_1"
set dm_crossing_1 = "$&dm_crossing_1"
print dm_low_1
alter @iinject_n[acphase] = 0
ac dec 20 100k 10g
let ia = i(v.xi.xtia.vprobep) + i(v.xi.xtia.vproben)
let ti = -ia / (ia + 2)
let t = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
let t_db = db(t)
let t_phase = 180 / pi * cph(t)
meas ac cm_crossing_1 when t_db = 0 fall = 1
meas ac cm_phase_1 find t_phase at = cm_crossing_1
let cm_low_1 = t_phase[0]
set cm_phase_1 = "$&cm_phase_1"
set cm_crossing_1 = "$&cm_crossing_1"
print cm_low_1
alter @iinject_p[acmag] = 0
alter @iinject_n[acmag] = 0

alter @isignal_p[acmag] = 1
alter @isignal_n[acmag] = 1
alter @isignal_n[acphase] = 180
ac dec 20 100k 10g
let zt = db((v(ip) - v(in)) / 2)
let zt_relative = zt - zt[0]
meas ac bw_1 when zt_relative = -3 fall = 1
set bw_1 = "$&bw_1"
alter @isignal_p[acmag] = 0
alter @isignal_n[acmag] = 0

let dm_pm_deg = 180 + $dm_phase_0
if $dm_phase_1 < $dm_phase_0
  let dm_pm_deg = 180 + $dm_phase_1
end
let cm_pm_deg = 180 + $cm_phase_0
if $cm_phase_1 < $cm_phase_0
  let cm_pm_deg = 180 + $cm_phase_1
end
let bw_mhz = $bw_0 / 1e6
if $bw_1 < $bw_0
  let bw_mhz = $bw_1 / 1e6
end
print dm_pm_deg cm_pm_deg bw_mhz
.endc
.end
