* two tones of equal incident wave, each in series in both legs
vrf_p1 rf_source_p tone_p sin(0 {incident} {f_one} {lo_start})
vrf_p2 tone_p 0 sin(0 {incident} {f_two} {lo_start})
vrf_n1 rf_source_n tone_n sin(0 {-incident} {f_one} {lo_start})
vrf_n2 tone_n 0 sin(0 {-incident} {f_two} {lo_start})
