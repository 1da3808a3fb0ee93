olarx tia loop gain, differential and common mode, by double injection where the feedback network joins the outputs
.include benches/channels.inc

vdd vdd 0 {vdd}
vground vss 0 0
ven en_source 0 {vdd}
ren en_source en 50

xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn mixp mixn vss lna_coils
rrf_p rfp vss 50
rrf_n rfn vss 50
cpad_p rfp vss 80f
cpad_n rfn vss 80f

* i channel with its loop broken between the outputs and the feedback network
xmixer_i vss mixp mixn lo_ip lo_in bbp bbn mixer
xtia_i vdd vss bias_ok ibp_tia_i ibn_tia_i vocm bbp bbn ip in fbp fbn tia
xdac_i vdd vss bias_ok ibp_dac_i b0 b0 b0 b0 b0 b5 centre bbp bbn dac
xcomparator_i vdd vss cmp_en ibp_cmp_i ip in strobe decision_i decision_n_i comparator
vprobe_p ip fbp dc 0 ac 0
vprobe_n in fbn dc 0 ac 0

* lo parked at vdd/2 until altered
vlo_ip lo_ip_source vss {vdd/2}
vlo_in lo_in_source vss {vdd/2}
vlo_qp lo_qp_source vss {vdd/2}
vlo_qn lo_qn_source vss {vdd/2}

* injection
iinject_p vss fbp dc 0 ac 0
iinject_n vss fbn dc 0 ac 0
isignal_p vss bbp dc 0 ac 0
isignal_n vss bbn dc 0 ac 0

* sparse in place of the configuration's klu: at tt the operating point fell back to a transient,
* which failed with klu on a step too small
.options sparse

.control
set num_threads=1
op
let supply = v(vdd)
set supply_value = "$&supply"

* source state 0: lo parked at vdd/2
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
ac dec 20 100k 10g
let tv = -(v(ip) - v(in)) / (v(fbp) - v(fbn))
alter @vprobe_n[acphase] = 0
ac dec 20 100k 10g
let tv = -(v(ip) + v(in)) / (v(fbp) + v(fbn))
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = 1
alter @iinject_n[acphase] = 180
ac dec 20 100k 10g
let ia = i(vprobe_p) - i(vprobe_n)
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
let ia = i(vprobe_p) + i(vprobe_n)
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
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
ac dec 20 100k 10g
let tv = -(v(ip) - v(in)) / (v(fbp) - v(fbn))
alter @vprobe_n[acphase] = 0
ac dec 20 100k 10g
let tv = -(v(ip) + v(in)) / (v(fbp) + v(fbn))
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = 1
alter @iinject_n[acphase] = 180
ac dec 20 100k 10g
let ia = i(vprobe_p) - i(vprobe_n)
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
let ia = i(vprobe_p) + i(vprobe_n)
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
let pm_deg = dm_pm_deg
if cm_pm_deg < dm_pm_deg
  let pm_deg = cm_pm_deg
end
print dm_pm_deg cm_pm_deg pm_deg bw_mhz
.endc
.end
