* StrongARM comparator with a NAND SR latch that holds the decision while clk is low

* outp goes high when inp is above inn at the rising edge of clk. The StrongARM nodes
* rest at vdd while clk is low, so the latch holds and no path draws static current.

.subckt comparator inp inn clk outp outn vdd vss

* INPUT PAIR
* 48 um x 1.2 um per side puts the pair alone at sigma 0.73 mV, from the kit's 3.9 mV um.
* 20 fingers of 2.4 um.
xm_in_p drain_p inp tail vss sg13_lv_nmos w=48u l=1.2u ng=20
+ as=13.92p ad=13.92p ps=96.58u pd=96.58u
xm_in_n drain_n inn tail vss sg13_lv_nmos w=48u l=1.2u ng=20
+ as=13.92p ad=13.92p ps=96.58u pd=96.58u

* CLOCKED TAIL
* A weak tail of one square keeps the wide pair near weak inversion, so that its drains fall
* slowly and carry a larger share of the input before the latch NMOS turn on. A 2 um x 0.5 um
* tail left the latch NMOS at 0.36 of their threshold mismatch at the input, this one at 0.19.
xm_tail tail clk vss vss sg13_lv_nmos w=1u l=1u ng=1
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u

* CROSS-COUPLED INVERTERS
* The latch NMOS dominate what remains after the pair. At 8 um x 1 um they add 0.37 mV of sigma
* at the input. The PMOS regenerate after the latch nodes have split, and a 10 mV shift of one
* PMOS moves the offset by only 0.12 mV, so 4 um x 1 um is enough. The weak tail lets the
* latch nodes fall slowly, which gives the 1 um PMOS time to regenerate.
xm_latch_n_p latch_p latch_n drain_p vss sg13_lv_nmos w=8u l=1u ng=4
+ as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm_latch_n_n latch_n latch_p drain_n vss sg13_lv_nmos w=8u l=1u ng=4
+ as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm_latch_p_p latch_p latch_n vdd vdd sg13_lv_pmos w=4u l=1u ng=1
+ as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm_latch_p_n latch_n latch_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1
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
