* Unit OTA: degenerated NMOS pair, NMOS cascode, PMOS loads, continuous-time CMFB

* Scale with k: widths and currents follow k and the degeneration follows 1/k.
* Below 0.5 um a device keeps 0.5 um and grows in length instead, so that W/L still follows k.

.subckt ota inp inn outp outn vcm vtail vcasc vdd vss k=1 wpu=16u lpu=0.5u ldu=0.5u

* SCALED GEOMETRY
.param w_pair={max(k*wpu, 0.5u)} l_pair={lpu*max(k*wpu, 0.5u)/(k*wpu)}
.param w_casc={max(k*10u, 0.5u)} l_casc={0.5u*max(k*10u, 0.5u)/(k*10u)}
.param w_tail={max(k*20u, 0.5u)} l_tail={1u*max(k*20u, 0.5u)/(k*20u)}
.param w_load={max(k*40u, 0.5u)} l_load={1u*max(k*40u, 0.5u)/(k*40u)}
.param w_sense={max(k*2u, 0.5u)} l_sense={1u*max(k*2u, 0.5u)/(k*2u)}
.param w_cmtail={max(k*5u, 0.5u)} l_cmtail={1u*max(k*5u, 0.5u)/(k*5u)}
.param w_cmdiode={max(k*10u, 0.5u)} l_cmdiode={1u*max(k*10u, 0.5u)/(k*10u)}
.param l_degen={ldu/k}

* INPUT PAIR
* 16 um / 0.5 um at about 27 uA per side sits near weak inversion, so Gm follows the tail
* current with an exponent near 0.7 and the DAC's range covers the spread
xm_in_p drain_p inp source_p vss sg13_lv_nmos w={w_pair} l={l_pair} ng={max(1, floor(w_pair/2.5u + 0.5))}
+ as={w_pair*0.29u} ad={w_pair*0.29u} ps={2*w_pair + 0.58u} pd={2*w_pair + 0.58u}
xm_in_n drain_n inn source_n vss sg13_lv_nmos w={w_pair} l={l_pair} ng={max(1, floor(w_pair/2.5u + 0.5))}
+ as={w_pair*0.29u} ad={w_pair*0.29u} ps={2*w_pair + 0.58u} pd={2*w_pair + 0.58u}

* DEGENERATION
* About 200 ohm at k=1, so g_m R/2 stays near 0.03 and the tuning exponent stays near 0.7
xr_degen source_p source_n vss rppd w=1u l={l_degen}

* SPLIT TAILS
* 20 um / 1 um leaves the tail saturated with 0.18 V at ss_cold and the top code
xm_tail_p source_p vtail vss vss sg13_lv_nmos w={w_tail} l={l_tail} ng={max(1, floor(w_tail/2.5u + 0.5))}
+ as={w_tail*0.29u} ad={w_tail*0.29u} ps={2*w_tail + 0.58u} pd={2*w_tail + 0.58u}
xm_tail_n source_n vtail vss vss sg13_lv_nmos w={w_tail} l={l_tail} ng={max(1, floor(w_tail/2.5u + 0.5))}
+ as={w_tail*0.29u} ad={w_tail*0.29u} ps={2*w_tail + 0.58u} pd={2*w_tail + 0.58u}

* CASCODE
* Twice the pair's width, so its own saturation voltage stays small
xm_casc_p outn vcasc drain_p vss sg13_lv_nmos w={w_casc} l={l_casc} ng={max(1, floor(w_casc/2.5u + 0.5))}
+ as={w_casc*0.29u} ad={w_casc*0.29u} ps={2*w_casc + 0.58u} pd={2*w_casc + 0.58u}
xm_casc_n outp vcasc drain_n vss sg13_lv_nmos w={w_casc} l={l_casc} ng={max(1, floor(w_casc/2.5u + 0.5))}
+ as={w_casc*0.29u} ad={w_casc*0.29u} ps={2*w_casc + 0.58u} pd={2*w_casc + 0.58u}

* LOADS
* 40 um / 1 um in 5 um fingers, since the kit model loses current on single fingers wider than about 10 um
xm_load_p outp cmfb vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={max(1, floor(w_load/5u + 0.5))}
+ as={w_load*0.29u} ad={w_load*0.29u} ps={2*w_load + 0.58u} pd={2*w_load + 0.58u}
xm_load_n outn cmfb vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={max(1, floor(w_load/5u + 0.5))}
+ as={w_load*0.29u} ad={w_load*0.29u} ps={2*w_load + 0.58u} pd={2*w_load + 0.58u}

* COMMON-MODE SENSING
* Each pair has a quarter of the side current, and the diode is a quarter of a load
xm_sense_p vdd outp cm_source_p vss sg13_lv_nmos w={w_sense} l={l_sense} ng=1
+ as={w_sense*0.29u} ad={w_sense*0.29u} ps={2*w_sense + 0.58u} pd={2*w_sense + 0.58u}
xm_ref_p cmfb vcm cm_source_p vss sg13_lv_nmos w={w_sense} l={l_sense} ng=1
+ as={w_sense*0.29u} ad={w_sense*0.29u} ps={2*w_sense + 0.58u} pd={2*w_sense + 0.58u}
xm_sense_n vdd outn cm_source_n vss sg13_lv_nmos w={w_sense} l={l_sense} ng=1
+ as={w_sense*0.29u} ad={w_sense*0.29u} ps={2*w_sense + 0.58u} pd={2*w_sense + 0.58u}
xm_ref_n cmfb vcm cm_source_n vss sg13_lv_nmos w={w_sense} l={l_sense} ng=1
+ as={w_sense*0.29u} ad={w_sense*0.29u} ps={2*w_sense + 0.58u} pd={2*w_sense + 0.58u}
xm_cmtail_p cm_source_p vtail vss vss sg13_lv_nmos w={w_cmtail} l={l_cmtail} ng={max(1, floor(w_cmtail/2.5u + 0.5))}
+ as={w_cmtail*0.29u} ad={w_cmtail*0.29u} ps={2*w_cmtail + 0.58u} pd={2*w_cmtail + 0.58u}
xm_cmtail_n cm_source_n vtail vss vss sg13_lv_nmos w={w_cmtail} l={l_cmtail} ng={max(1, floor(w_cmtail/2.5u + 0.5))}
+ as={w_cmtail*0.29u} ad={w_cmtail*0.29u} ps={2*w_cmtail + 0.58u} pd={2*w_cmtail + 0.58u}
xm_cmdiode cmfb cmfb vdd vdd sg13_lv_pmos w={w_cmdiode} l={l_cmdiode} ng={max(1, floor(w_cmdiode/5u + 0.5))}
+ as={w_cmdiode*0.29u} ad={w_cmdiode*0.29u} ps={2*w_cmdiode + 0.58u} pd={2*w_cmdiode + 0.58u}

* WIRE LOADS
xw_source_p source_p vss cparasitic c={k*5f + 1f}
xw_source_n source_n vss cparasitic c={k*5f + 1f}
xw_drain_p drain_p vss cparasitic c={k*5f + 1f}
xw_drain_n drain_n vss cparasitic c={k*5f + 1f}
xw_cmfb cmfb vss cparasitic c={k*10f + 1f}

.ends ota
