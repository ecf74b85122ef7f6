* Output buffer: NMOS source followers with mirrored NMOS sinks, between V3 and the pins

* NMOS followers drop V3's 0.80 V common mode by one V_GS, to 0.23 to 0.39 V over the corners.
* That leaves the sinks saturated and gives the ADC's NMOS sampling switches a large overdrive.
* A PMOS follower would need its output above the supply. A closed-loop amplifier would need
* more current and a compensated loop, while the followers already meet the distortion target.

.subckt buffer inp inn outp outn ibias vdd vss

* BIAS DIODE
* Two fingers of the sinks' own size, so the sinks mirror the reference by exactly 12
xm_diode ibias ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.45p ad=1.45p ps=10.6u pd=10.6u

* FOLLOWERS
* Minimum length keeps the gate small on V3. 20 um at about 116 uA sits near weak inversion,
* so gm stays near 1.7 mS and settles the 1 pF sampler within a nanosecond.
xm_follower_p vdd inp outp vss sg13_lv_nmos w=20u l=0.13u ng=8 as=5.8p ad=5.8p ps=40.6u pd=40.6u
xm_follower_n vdd inn outn vss sg13_lv_nmos w=20u l=0.13u ng=8 as=5.8p ad=5.8p ps=40.6u pd=40.6u

* SINKS
* 24 fingers of 2.5 um hold V_DS,sat near 0.13 V at 116 uA, so each sink keeps 0.11 V of
* margin at the 0.23 V output of ss_cold. Half the width cost 1.5 dB of THD at large swing.
xm_sink_p outp ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=24 as=17.4p ad=17.4p ps=120.6u pd=120.6u
xm_sink_n outn ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=24 as=17.4p ad=17.4p ps=120.6u pd=120.6u

* WIRE LOADS
xw_inp inp vss cparasitic c=5f
xw_inn inn vss cparasitic c=5f
xw_outp outp vss cparasitic c=20f
xw_outn outn vss cparasitic c=20f
xw_ibias ibias vss cparasitic c=10f

.ends buffer
