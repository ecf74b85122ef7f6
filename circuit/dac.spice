* Tail-current DAC: fixed offset plus six binary-weighted sources, master diode and cascode bias

* I_side = I0 + code*Ilsb with Ilsb/I0 = 1/34, so the first step stays under 2 percent of Gm.
* The unit source is 1 um / 2 um and carries ibias/16. The master diode is four k=1 tails,
* so vtail sets about 27 uA per side there at code 30.

.subckt dac ibias b0 b1 b2 b3 b4 b5 vcm vtail vcasc vdd vss

* REFERENCE
* Sixteen units take the 10 uA reference
xm_ref ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=16 as=4.64p ad=4.64p ps=34.6u pd=34.6u

* OFFSET SOURCE
* 34 units, always on, behind a switch that matches the binary branches
xm_offset offset_drain ibias vss vss sg13_lv_nmos w=34u l=2u ng=34 as=9.86p ad=9.86p ps=72.6u pd=72.6u
xs_offset sum vdd offset_drain vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u

* BINARY SOURCES
* Each switch is wide enough to leave its source under 20 mV
xm_bit0 drain0 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xs_bit0 sum b0 drain0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xm_bit1 drain1 ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xs_bit1 sum b1 drain1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xm_bit2 drain2 ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xs_bit2 sum b2 drain2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xm_bit3 drain3 ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xs_bit3 sum b3 drain3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_bit4 drain4 ibias vss vss sg13_lv_nmos w=16u l=2u ng=16 as=4.64p ad=4.64p ps=34.6u pd=34.6u
xs_bit4 sum b4 drain4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_bit5 drain5 ibias vss vss sg13_lv_nmos w=32u l=2u ng=32 as=9.28p ad=9.28p ps=68.6u pd=68.6u
xs_bit5 sum b5 drain5 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u

* PMOS MIRROR
* The DAC sum (64 units, 40 uA at code 30) is mirrored up by 11/4 into the master
xm_pdiode sum sum vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.64p ad=4.64p ps=34.6u pd=34.6u
xm_pmaster vtail sum vdd vdd sg13_lv_pmos w=44u l=1u ng=12 as=12.76p ad=12.76p ps=90.4u pd=90.4u

* MASTER DIODE
* Four k=1 tails, so every tail mirrors it by k/4. One tail alone left vtail so soft that
* the outputs' common mode coupled back through it, and the common-mode loop kept 22 degrees.
xm_master vtail vtail vss vss sg13_lv_nmos w=80u l=1u ng=32 as=23.2p ad=23.2p ps=168u pd=168u

* CASCODE BIAS
* A copy of the input pair follows vcm at the side current, so cascode_source sits where the
* pairs' sources sit at every corner and code. The shift diode adds the cascode's V_GS and
* the pair's drain margin. Its current comes back through an extra eighth of a tail, so the
* follower carries exactly the side current.
xm_follower vdd vcm cascode_source vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.64p ad=4.64p ps=34.6u pd=34.6u
xm_follow_tail cascode_source vtail vss vss sg13_lv_nmos w=20u l=1u ng=8 as=5.8p ad=5.8p ps=42.3u pd=42.3u
xm_shift_tail cascode_source vtail vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.73p ad=0.73p ps=5.58u pd=5.58u
xm_shift vcasc vcasc cascode_source vss sg13_lv_nmos w=0.5u l=3u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xm_pshift vcasc sum vdd vdd sg13_lv_pmos w=1.4u l=1u ng=1 as=0.41p ad=0.41p ps=3.38u pd=3.38u

* WIRE LOADS
xw_sum sum vss cparasitic c=30f
xw_master vtail vss cparasitic c=20f
xw_source cascode_source vss cparasitic c=10f

.ends dac
