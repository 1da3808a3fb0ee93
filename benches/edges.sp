olarx lna current into the mixers across changes of gain setting, 5.2 ghz tone
.param incident=2m f_rf=5.2g low_start=3n low_stop=48n dwell=45n final=5n
.include benches/channels.inc

vsupply vdd 0 {vdd}
vground vss 0 0
venable enable 0 {vdd}
renable enable en 1k

* 100 ohm differential source with the pad allowance, incident wave of each leg as in the receiver's benches
vinput_p source_p vss sin(0 {incident} {f_rf})
vinput_n source_n vss sin(0 {-incident} {f_rf})
rsourcep source_p rfp 50
rsourcen source_n rfn 50
cpad1 rfp vss 80f
cpad2 rfn vss 80f

xlna vdd vss en ibn_lna ibp_lna vocm rfp rfn lnap lnan low_gain lna_coils

* gain setting through 50 ohm, low from low_start to low_stop with 1 ns edges
vlow_gain low_gain_source vss pwl(0 0 {low_start} 0 {low_start+1n} {vdd} {low_stop} {vdd} {low_stop+1n} 0)
rlow_gain low_gain_source low_gain 50

vsensep lnap mixp 0
vsensen lnan mixn 0
xi vdd vss mixp mixn lo_ip lo_in bias_ok ibp_tia_i ibn_tia_i ibp_dac_i ibp_cmp_i vocm
+ b0 b0 b0 b0 b0 b5 centre strobe cmp_en ip in decision_i channel

* lo_ip held high, every other phase low, as in the gain step bench
vloip lo_ip_source vss {vdd}
vloin lo_in_source vss 0
vloqp lo_qp_source vss 0
vloqn lo_qn_source vss 0

* reltol 1e-3, trap and 18 ps steps in place of the configuration's 1e-4 and gear. Against those
* with 16 ps steps, at tt on the schematic, both recovery times came out 0.6 ns longer and the
* amplitudes 0.6% higher, in a quarter of the analysis time.
.options reltol=1e-3 method=trap

* each recovery time runs from the start of its edge to the end of the first tone period after which
* every period's amplitude stays within 2% of the setting's final amplitude, the amplitude over the
* last 5 ns of its dwell. The run reads up to 40 ns, and a longer recovery fails the bench.
.csparam stop={low_stop + dwell}

* sparse in place of the configuration's klu: at ss_cold the operating point falls back to a
* transient, and the run took 149 s with klu against 41 s with sparse, with the same figures
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsensep#branch vsensen#branch
tran 18p $&stop 0 18p
rusage time

let current = (i(vsensep) - i(vsensen)) / 2
wrdata edges.txt current
.endc
.end
