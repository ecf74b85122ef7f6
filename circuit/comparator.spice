* StrongARM comparator with a NAND SR latch that holds the decision while clk is low

* outp goes high when inp is above inn at the rising edge of clk. The StrongARM nodes
* rest at vdd while clk is low, so the latch holds and no path draws static current.

.subckt comparator inp inn clk outp outn vdd vss

* INPUT PAIR
* 24 um x 1 um per side puts the pair alone at sigma 1.1 mV, from the kit mismatch model
xm_in_p drain_p inp tail vss sg13_lv_nmos w=24u l=1u ng=4
+ as=6.96p ad=6.96p ps=48.58u pd=48.58u
xm_in_n drain_n inn tail vss sg13_lv_nmos w=24u l=1u ng=4
+ as=6.96p ad=6.96p ps=48.58u pd=48.58u

* CLOCKED TAIL
* Minimum length for a fast turn-on, wide enough to pull the tail down within the first 100 ps
xm_tail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.16p ad=1.16p ps=8.58u pd=8.58u

* CROSS-COUPLED INVERTERS
* Half-micron lengths trade latch offset against regeneration. With 1 um the PMOS regenerate
* too late at tt and ff, both nodes fall together and the SR latch loses the decision.
xm_latch_n_p latch_p latch_n drain_p vss sg13_lv_nmos w=2u l=0.5u ng=1
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_latch_n_n latch_n latch_p drain_n vss sg13_lv_nmos w=2u l=0.5u ng=1
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_latch_p_p latch_p latch_n vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm_latch_p_n latch_n latch_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.16p ad=1.16p ps=8.58u pd=8.58u

* RESET DEVICES
* Minimum size is enough, since the reset phase lasts at least half a clock period
xm_reset_latch_p latch_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_reset_latch_n latch_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_reset_drain_p drain_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_reset_drain_n drain_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u

* SR LATCH
* Each StrongARM node drives the NMOS at the foot of its NAND. That device sits at
* V_DS = 0 in both latch states, so the load on the StrongARM node does not depend on
* the previous decision. On the device next to the output it gave a hysteresis above 0.5 mV.
xm_outp_up_latch outp latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_outp_up_feedback outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_outp_down_feedback outp outn stack_p vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_outp_down_latch stack_p latch_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_outn_up_latch outn latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_outn_up_feedback outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_outn_down_feedback outn outp stack_n vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_outn_down_latch stack_n latch_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u

* WIRE LOADS
xw_tail tail vss cparasitic c=20f
xw_drain_p drain_p vss cparasitic c=20f
xw_drain_n drain_n vss cparasitic c=20f
xw_latch_p latch_p vss cparasitic c=20f
xw_latch_n latch_n vss cparasitic c=20f
xw_stack_p stack_p vss cparasitic c=5f
xw_stack_n stack_n vss cparasitic c=5f
xw_outp outp vss cparasitic c=10f
xw_outn outn vss cparasitic c=10f

.ends comparator
