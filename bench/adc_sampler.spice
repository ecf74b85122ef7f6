* ADC sampler stand-in: a switched 1 pF per side, reset to zero differential between samples

* The switches close after a gate delay and open at once, and the reset runs only while both
* track and its delayed copy are low, so the two phases never overlap.

.subckt adc_sampler inp inn track vdd vss

* NON-OVERLAPPING PHASES
xdelay track_delayed track vdd vss sg13g2_dlygate4sd1_1
xsample_phase sample track track_delayed vdd vss sg13g2_and2_1
xreset_phase reset track track_delayed vdd vss sg13g2_nor2_1

* SAMPLING SWITCHES
* 4 um at minimum length gives 320 ohm at tt and 450 ohm at ss_cold, a 0.45 ns time constant
xs_p inp sample cap_p vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u
xs_n inn sample cap_n vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u

* CAPACITORS
xc_p cap_p vss cap_cmim w=25.77u l=25.77u
xc_n cap_n vss cap_cmim w=25.77u l=25.77u

* RESET
* Shorting the plates keeps the common mode and removes the differential charge
xs_reset cap_p reset cap_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* WIRE LOADS
xw_cap_p cap_p vss cparasitic c=10f
xw_cap_n cap_n vss cparasitic c=10f
xw_sample sample vss cparasitic c=5f
xw_reset reset vss cparasitic c=5f

.ends adc_sampler
