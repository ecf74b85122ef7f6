* Unit OTA: degenerated NMOS pair, NMOS cascode, split PMOS loads, continuous-time CMFB

* Scale with k: widths and currents follow k and the degeneration follows 1/k.
* Below 0.5 um a device keeps 0.5 um and grows in length instead, so that W/L still follows k.

.subckt ota inp inn outp outn vcm vtail vcasc vload vdd vss k=1 wpu=8u lpu=1u ldu=1.6u wcu=40u wlu=128u llu=4u wtu=16u ltu=1u

* SCALED GEOMETRY
.param w_pair={max(k*wpu, 0.5u)} l_pair={lpu*max(k*wpu, 0.5u)/(k*wpu)}
.param w_casc={max(k*wcu, 0.5u)} l_casc={0.5u*max(k*wcu, 0.5u)/(k*wcu)}
.param w_tail={max(k*40u, 0.5u)} l_tail={1u*max(k*40u, 0.5u)/(k*40u)}
.param w_load={max(k*wlu, 0.5u)} l_load={llu*max(k*wlu, 0.5u)/(k*wlu)}
.param w_trim={max(k*wtu, 0.5u)} l_trim={ltu*max(k*wtu, 0.5u)/(k*wtu)}
.param w_sense={max(k*1u, 0.5u)}
.param w_cmtail={max(k*5u, 0.5u)} l_cmtail={1u*max(k*5u, 0.5u)/(k*5u)}
.param w_cmdiode={max(k*wtu/2, 0.5u)} l_cmdiode={ltu*max(k*wtu/2, 0.5u)/(k*wtu/2)}
.param l_degen={ldu/max(k, 0.05)}

* INPUT PAIR
* 8 um / 1 um at about 45 uA per side (tt lock) sits in moderate inversion, so that its V_GS
* still holds the pair and the cascode at ff_hot
xm_in_p drain_p inp source_p vss sg13_lv_nmos w={w_pair} l={l_pair} ng={max(1, floor(w_pair/2.5u + 0.5))}
+ as={w_pair*0.29u} ad={w_pair*0.29u} ps={2*w_pair + 0.58u} pd={2*w_pair + 0.58u}
xm_in_n drain_n inn source_n vss sg13_lv_nmos w={w_pair} l={l_pair} ng={max(1, floor(w_pair/2.5u + 0.5))}
+ as={w_pair*0.29u} ad={w_pair*0.29u} ps={2*w_pair + 0.58u} pd={2*w_pair + 0.58u}

* DEGENERATION
* About 500 ohm at k=1, so g_m R/2 is near 0.12. It cuts the replica's compression and
* keeps Gm close to 1/R of the bias block. Below k = 0.05 it stops growing.
xr_degen source_p source_n vss rppd w=1u l={l_degen}

* SPLIT TAILS
* 40 um / 1 um keeps the tail saturated under the pair's larger V_GS at ss_cold and the top code.
* 2 um tails matched the master diode better, but their gates slowed the tail line.
xm_tail_p source_p vtail vss vss sg13_lv_nmos w={w_tail} l={l_tail} ng={max(1, floor(w_tail/2.5u + 0.5))}
+ as={w_tail*0.29u} ad={w_tail*0.29u} ps={2*w_tail + 0.58u} pd={2*w_tail + 0.58u}
xm_tail_n source_n vtail vss vss sg13_lv_nmos w={w_tail} l={l_tail} ng={max(1, floor(w_tail/2.5u + 0.5))}
+ as={w_tail*0.29u} ad={w_tail*0.29u} ps={2*w_tail + 0.58u} pd={2*w_tail + 0.58u}

* CASCODE
* Five times the pair's width, near weak inversion, so its saturation voltage stays small
xm_casc_p outn vcasc drain_p vss sg13_lv_nmos w={w_casc} l={l_casc} ng={max(1, floor(w_casc/2.5u + 0.5))}
+ as={w_casc*0.29u} ad={w_casc*0.29u} ps={2*w_casc + 0.58u} pd={2*w_casc + 0.58u}
xm_casc_n outp vcasc drain_n vss sg13_lv_nmos w={w_casc} l={l_casc} ng={max(1, floor(w_casc/2.5u + 0.5))}
+ as={w_casc*0.29u} ad={w_casc*0.29u} ps={2*w_casc + 0.58u} pd={2*w_casc + 0.58u}

* FIXED LOADS
* 128 um / 4 um carry three quarters of the side current from vload. The length raises the
* output resistance, and the gate sits on a stiff bias line, outside the common-mode loop.
xm_load_p outp vload vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={max(1, floor(w_load/5u + 0.5))}
+ as={w_load*0.29u} ad={w_load*0.29u} ps={2*w_load + 0.58u} pd={2*w_load + 0.58u}
xm_load_n outn vload vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={max(1, floor(w_load/5u + 0.5))}
+ as={w_load*0.29u} ad={w_load*0.29u} ps={2*w_load + 0.58u} pd={2*w_load + 0.58u}

* TRIM LOADS
* 16 um / 1 um carry the last quarter. Their small gates keep the cmfb node's pole high.
xm_trim_p outp cmfb vdd vdd sg13_lv_pmos w={w_trim} l={l_trim} ng={max(1, floor(w_trim/5u + 0.5))}
+ as={w_trim*0.29u} ad={w_trim*0.29u} ps={2*w_trim + 0.58u} pd={2*w_trim + 0.58u}
xm_trim_n outn cmfb vdd vdd sg13_lv_pmos w={w_trim} l={l_trim} ng={max(1, floor(w_trim/5u + 0.5))}
+ as={w_trim*0.29u} ad={w_trim*0.29u} ps={2*w_trim + 0.58u} pd={2*w_trim + 0.58u}

* COMMON-MODE SENSING
* Each sense pair has an eighth of the side current. The sense devices keep 0.5 um of
* length at every k, so a small OTA adds little capacitance to its output node.
xm_sense_p vdd outp cm_source_p vss sg13_lv_nmos w={w_sense} l=0.5u ng=1
+ as={w_sense*0.29u} ad={w_sense*0.29u} ps={2*w_sense + 0.58u} pd={2*w_sense + 0.58u}
xm_ref_p cmfb vcm cm_source_p vss sg13_lv_nmos w={w_sense} l=0.5u ng=1
+ as={w_sense*0.29u} ad={w_sense*0.29u} ps={2*w_sense + 0.58u} pd={2*w_sense + 0.58u}
xm_sense_n vdd outn cm_source_n vss sg13_lv_nmos w={w_sense} l=0.5u ng=1
+ as={w_sense*0.29u} ad={w_sense*0.29u} ps={2*w_sense + 0.58u} pd={2*w_sense + 0.58u}
xm_ref_n cmfb vcm cm_source_n vss sg13_lv_nmos w={w_sense} l=0.5u ng=1
+ as={w_sense*0.29u} ad={w_sense*0.29u} ps={2*w_sense + 0.58u} pd={2*w_sense + 0.58u}
xm_cmtail_p cm_source_p vtail vss vss sg13_lv_nmos w={w_cmtail} l={l_cmtail} ng={max(1, floor(w_cmtail/2.5u + 0.5))}
+ as={w_cmtail*0.29u} ad={w_cmtail*0.29u} ps={2*w_cmtail + 0.58u} pd={2*w_cmtail + 0.58u}
xm_cmtail_n cm_source_n vtail vss vss sg13_lv_nmos w={w_cmtail} l={l_cmtail} ng={max(1, floor(w_cmtail/2.5u + 0.5))}
+ as={w_cmtail*0.29u} ad={w_cmtail*0.29u} ps={2*w_cmtail + 0.58u} pd={2*w_cmtail + 0.58u}

* CMFB DIODE
* Half a trim load at the same density, since it carries an eighth of the side current
xm_cmdiode cmfb cmfb vdd vdd sg13_lv_pmos w={w_cmdiode} l={l_cmdiode} ng={max(1, floor(w_cmdiode/5u + 0.5))}
+ as={w_cmdiode*0.29u} ad={w_cmdiode*0.29u} ps={2*w_cmdiode + 0.58u} pd={2*w_cmdiode + 0.58u}

* WIRE LOADS
xw_source_p source_p vss cparasitic c={k*5f + 1f}
xw_source_n source_n vss cparasitic c={k*5f + 1f}
xw_drain_p drain_p vss cparasitic c={k*5f + 1f}
xw_drain_n drain_n vss cparasitic c={k*5f + 1f}
xw_cmfb cmfb vss cparasitic c={k*5f + 1f}

.ends ota
