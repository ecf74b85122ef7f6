KREL comparator: input offset by bisection, decision delay and large-input decisions

* The input steps at each falling clock edge, so the five decisions at 10, 50, 90, 130 and
* 170 ns see d1 to d5. The search holds all five at one value, and the check steps them
* around the offset that the search found.
.param d1=0 d2=0 d3=0 d4=0 d5=0

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK
* A 25 MHz edge of 100 ps behind 100 ohm into a kit buffer, as the logic's strobe enters krel
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rclock clock_source clock_in 100
xclock clk clock_in vdd 0 sg13g2_buf_2

* INPUTS
* Each input is the replica's 12 pF hold capacitor behind the precharge switch and the
* 100 ohm reference source, at the replica's 0.80 V common mode.
vsource_p source_p 0 pwl(0 {0.8 + d1/2} 30n {0.8 + d1/2} 30.5n {0.8 + d2/2} 70n {0.8 + d2/2}
+ 70.5n {0.8 + d3/2} 110n {0.8 + d3/2} 110.5n {0.8 + d4/2} 150n {0.8 + d4/2} 150.5n {0.8 + d5/2})
vsource_n source_n 0 pwl(0 {0.8 - d1/2} 30n {0.8 - d1/2} 30.5n {0.8 - d2/2} 70n {0.8 - d2/2}
+ 70.5n {0.8 - d3/2} 110n {0.8 - d3/2} 110.5n {0.8 - d4/2} 150n {0.8 - d4/2} 150.5n {0.8 - d5/2})
rsource_p source_p inp 200
rsource_n source_n inn 200
chold_p inp 0 12p
chold_n inn 0 12p
xw_inp inp 0 cparasitic c=20f
xw_inn inn 0 cparasitic c=20f

* COMPARATOR
* Loaded as in krel: outp drives the kit buffer that returns the decision to the logic
xdut inp inn clk outp outn vdd 0 comparator
xload slow outp vdd 0 sg13g2_buf_1

.control
set num_threads=1

* The search keeps its state in shell variables, since each transient opens a new plot
* and a vector made in the plot before is out of reach

* ENDPOINTS
* Every search run holds one input for two decisions and reads the second at 75 ns
alterparam d1 = -0.05
alterparam d2 = -0.05
reset
tran 20p 75n
let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
set low_decision = "$&decision"
alterparam d1 = 0.05
alterparam d2 = 0.05
reset
tran 20p 75n
let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
set high_decision = "$&decision"

* BISECTION
* Thirteen halvings of 100 mV leave 12 uV
set low = -0.05
set high = 0.05
repeat 13
  let value = ($low + $high)/2
  set middle = "$&value"
  alterparam d1 = $middle
  alterparam d2 = $middle
  reset
  tran 20p 75n
  let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
  if decision gt 0
    set high = $middle
  else
    set low = $middle
  end
end
let offset = ($low + $high)/2
set offset = "$&offset"

* CHECK
* Offset - 10 mV, offset + 1 mV, offset - 1 mV, +300 mV and -300 mV, so that the second and
* third decisions flip the latch at 1 mV of overdrive
let value = $offset - 0.01
alterparam d1 = $&value
let value = $offset + 0.001
alterparam d2 = $&value
let value = $offset - 0.001
alterparam d3 = $&value
alterparam d4 = 0.3
alterparam d5 = -0.3
reset
tran 20p 195n
let difference = v(outp) - v(outn)
meas tran decision_first find difference at=29n
meas tran decision_second find difference at=69n
meas tran decision_third find difference at=109n
meas tran decision_fourth find difference at=149n
meas tran decision_fifth find difference at=189n
meas tran held_current avg i(vsupply) from=25n to=29n
meas tran reset_current avg i(vsupply) from=35n to=49n
meas tran flip_up when difference=0 rise=1 td=50n
meas tran flip_down when difference=0 fall=1 td=90n
let wrong_decisions = (decision_first gt 0) + (decision_second lt 0) + (decision_third gt 0)
let wrong_decisions = wrong_decisions + (decision_fourth lt 0) + (decision_fifth gt 0)
let delay_up = flip_up - 50.05e-9
let delay_down = flip_down - 90.05e-9
let delay_ns = 1e9*delay_up
if delay_down gt delay_up
  let delay_ns = 1e9*delay_down
end

* SUPPLY CURRENT
* Idle is the reset phase, as after lock. Once a decision is made, the supply carries only
* leakage, mostly gate current of the on latch devices.
let idle_current_ua = -1e6*reset_current
let decided_current_ua = -1e6*held_current

* FIGURES
* No offset is printed when the search did not bracket it, so the row fails
let bracketed = ($low_decision lt 0) & ($high_decision gt 0)
if bracketed
  let offset_mv = 1000*$offset
  print offset_mv
else
  echo "comparator: offset outside 50 mV, no figure"
end
print delay_ns wrong_decisions idle_current_ua decided_current_ua
.endc
.end
