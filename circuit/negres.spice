* Node compensation: cascoded cross-coupled NMOS pair cancelling an inner node's output conductance

* It copies the OTA's input stage at the pair's density (same cascode bias, tail from vtail),
* so its negative conductance follows the code and the corner. k is the sum of the k of the
* OTAs that drive the node, and gain sets the share of their Gm that it cancels. 0.006 balances
* the worst ripple over the corners with the middle biquad extracted: the ff corners want
* 0.003 and ss_hot more than 0.02, since the raw loss follows 1/A and not Gm.

.subckt negres outp outn vtail vcasc vdd vss k=1 gain=0.006

* SCALED GEOMETRY
.param unit={k*gain}
.param w_cross={max(unit*8u, 0.5u)} l_cross={1u*max(unit*8u, 0.5u)/(unit*8u)}
.param w_casc={max(unit*40u, 0.5u)} l_casc={0.5u*max(unit*40u, 0.5u)/(unit*40u)}
.param w_tail={max(unit*80u, 0.5u)} l_tail={1u*max(unit*80u, 0.5u)/(unit*80u)}

* CROSS-COUPLED PAIR
* Same density as the OTA's input pair, so its g_m per unit current tracks the pair's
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
* Two OTA tails' worth of width per unit, one for each side of the pair
xm_tail source vtail vss vss sg13_lv_nmos w={w_tail} l={l_tail} ng={max(1, floor(w_tail/2.5u + 0.5))}
+ as={w_tail*0.29u} ad={w_tail*0.29u} ps={2*w_tail + 0.58u} pd={2*w_tail + 0.58u}

* WIRE LOADS
xw_source source vss cparasitic c=2f

.ends negres
