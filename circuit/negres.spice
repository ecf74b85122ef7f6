* Node compensation: cascoded cross-coupled NMOS pair cancelling an inner node's output conductance

* It copies the OTA's input stage (same cascode bias, tail from vtail), so its negative
* conductance follows the code. k is the sum of the k of the OTAs that drive the node.

.subckt negres outp outn vtail vcasc vdd vss k=1 gain=0.62

* SCALED GEOMETRY
.param w_cross={max(k*gain*1u, 0.5u)} l_cross={1u*max(k*gain*1u, 0.5u)/(k*gain*1u)}
.param w_casc={max(k*gain*1u, 0.5u)} l_casc={0.5u*max(k*gain*1u, 0.5u)/(k*gain*1u)}
.param w_tail={max(k*gain*0.6u, 0.5u)} l_tail={1u*max(k*gain*0.6u, 0.5u)/(k*gain*0.6u)}

* CROSS-COUPLED PAIR
* Same length and density as the OTA's input pair, so its g_m per unit current tracks the pair's
xm_cross_p drain_p outn source vss sg13_lv_nmos w={w_cross} l={l_cross} ng=1
+ as={w_cross*0.29u} ad={w_cross*0.29u} ps={2*w_cross + 0.58u} pd={2*w_cross + 0.58u}
xm_cross_n drain_n outp source vss sg13_lv_nmos w={w_cross} l={l_cross} ng=1
+ as={w_cross*0.29u} ad={w_cross*0.29u} ps={2*w_cross + 0.58u} pd={2*w_cross + 0.58u}

* CASCODE
* Keeps the pair's own output conductance off the node
xm_casc_p outp vcasc drain_p vss sg13_lv_nmos w={w_casc} l={l_casc} ng=1
+ as={w_casc*0.29u} ad={w_casc*0.29u} ps={2*w_casc + 0.58u} pd={2*w_casc + 0.58u}
xm_casc_n outn vcasc drain_n vss sg13_lv_nmos w={w_casc} l={l_casc} ng=1
+ as={w_casc*0.29u} ad={w_casc*0.29u} ps={2*w_casc + 0.58u} pd={2*w_casc + 0.58u}

* TAIL
* 0.6 um of the OTA's 20 um tail width per unit k
xm_tail source vtail vss vss sg13_lv_nmos w={w_tail} l={l_tail} ng=1
+ as={w_tail*0.29u} ad={w_tail*0.29u} ps={2*w_tail + 0.58u} pd={2*w_tail + 0.58u}

* WIRE LOADS
xw_source source vss cparasitic c=2f

.ends negres
