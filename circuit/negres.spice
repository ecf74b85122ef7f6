* Node compensation: cascoded cross-coupled NMOS pair with a 5-bit trim of its tail

* The pair's cascode and tail share the OTAs' bias lines, so its negative conductance follows
* the code. k is the sum of the k of the OTAs that drive the node. Its tail is trim steps of
* gain_step times the OTAs' tails, trim = 0 to 31 from the calibration logic's table: the raw
* loss follows 1/A and not Gm, so ff_cold wants no cancellation and ss_hot about 26 steps. The
* pair is weakly inverted and the OTA degenerated, so a step cancels several times gain_step
* of the OTAs' Gm, more when cold.

.subckt negres outp outn vtail vcasc trim0 trim1 trim2 trim3 trim4 vdd vss k=1 gain_step=0.00016

* GEOMETRY
* The pair runs in weak inversion at every level (W/L = 4k), so its gm follows its tail
* current and its gates put about 10 fF on the node whatever the trim. The tail is built from
* equal units at the OTA tail's density, 0.15 um wide and as long as one step needs, so that the
* binary slices stay in ratio.
.param w_cross={max(k*2u, 0.5u)} l_cross=0.5u
.param l_unit={0.15u/(k*gain_step*80)}

* CROSS-COUPLED PAIR
xm_cross_p drain_p outn source vss sg13_lv_nmos w={w_cross} l={l_cross} ng=1
+ as={w_cross*0.29u} ad={w_cross*0.29u} ps={2*w_cross + 0.58u} pd={2*w_cross + 0.58u}
xm_cross_n drain_n outp source vss sg13_lv_nmos w={w_cross} l={l_cross} ng=1
+ as={w_cross*0.29u} ad={w_cross*0.29u} ps={2*w_cross + 0.58u} pd={2*w_cross + 0.58u}

* CASCODE
* Keeps the pair's own output conductance off the node
xm_casc_p outp vcasc drain_p vss sg13_lv_nmos w={w_cross} l={l_cross} ng=1
+ as={w_cross*0.29u} ad={w_cross*0.29u} ps={2*w_cross + 0.58u} pd={2*w_cross + 0.58u}
xm_casc_n outn vcasc drain_n vss sg13_lv_nmos w={w_cross} l={l_cross} ng=1
+ as={w_cross*0.29u} ad={w_cross*0.29u} ps={2*w_cross + 0.58u} pd={2*w_cross + 0.58u}

* TRIM SLICES
* 1, 2, 4, 8 and 16 units, each over its own switch. A slice carries under 0.4 uA, so even a
* 0.5 um long switch drops under 2 mV.
xm_tail_slice0 source vtail slice0_source vss sg13_lv_nmos w=0.15u l={l_unit} ng=1
+ as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xm_switch_slice0 slice0_source trim0 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
+ as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_tail_slice1 source vtail slice1_source vss sg13_lv_nmos w=0.3u l={l_unit} ng=2
+ as=0.087p ad=0.087p ps=1.76u pd=1.76u
xm_switch_slice1 slice1_source trim1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
+ as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_tail_slice2 source vtail slice2_source vss sg13_lv_nmos w=0.6u l={l_unit} ng=4
+ as=0.174p ad=0.174p ps=3.52u pd=3.52u
xm_switch_slice2 slice2_source trim2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
+ as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_tail_slice3 source vtail slice3_source vss sg13_lv_nmos w=1.2u l={l_unit} ng=8
+ as=0.348p ad=0.348p ps=7.04u pd=7.04u
xm_switch_slice3 slice3_source trim3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
+ as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_tail_slice4 source vtail slice4_source vss sg13_lv_nmos w=2.4u l={l_unit} ng=16
+ as=0.696p ad=0.696p ps=14.08u pd=14.08u
xm_switch_slice4 slice4_source trim4 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
+ as=0.145p ad=0.145p ps=1.58u pd=1.58u

* WIRE LOADS
xw_source source vss cparasitic c=2f

.ends negres
