# KREL design notes

We keep here each design failure that we met, with its cause and its fix. Figures come from the schematic unless a note says otherwise. Open items are listed in signoff/pending as well.

## Closed

### Wide PMOS loads lost current

- Seen: in the OTA's first operating points, a wide single-finger PMOS load carried less current than the same width split into narrow fingers.
- Cause: the kit's PSP model loses current on single fingers wider than about 10 um.
- Fix: every wide device is drawn in fingers of 5 um (PMOS) or 2.5 um (NMOS). The OTA computes `ng` from its scaled width.

### Passband peaking from the OTAs' excess phase

- Seen: the first whole-filter AC run at tt peaked near the edge, well beyond the 1 dB ripple of the ideal table.
- Cause: the OTAs' inner poles add about 0.9 degrees of excess phase at 20 MHz, which acts as negative loss at the high-Q nodes.
- Fix: every cmim has a series rppd resistor whose zero gives back the phase. It was 1.3 um long (41 ohm at tt) and is now 1.6 um (about 50 ohm), since the extracted cell adds excess phase of its own (see "Peaking at ff_cold with the cell extracted").

### Node parasitics of large input pairs

- Seen: with a 32 um / 1 um pair, the OTAs' input capacitance was 190 fF per unit k, so the nodes ran several percent slow against the replica, which sees none of it.
- Cause: the pair's gate area, at a node that also carries several OTA outputs.
- Fix: the pair became 16 um / 0.5 um. We measured the input, output and cancellation-cell capacitance per unit k (55, 47 and 7 fF per side) and krel/synthesis.py subtracts them from each node's cmim.

### Common-mode loop with 22 degrees of margin

- Seen: the `ota` bench gave 22 degrees of phase margin at code 0 on node V1, with the crossing near 64 MHz.
- Cause: the tail gate line was soft. The DAC's master diode was one k=1 tail, so the outputs' common mode coupled into `vtail` through the tails and came back through every OTA's tail current. With the tail line held by a 1 nF capacitor in a scratch run, the margin was 67 degrees.
- Fix: the master diode is four k=1 tails, fed by a PMOS mirror four times larger. The margin is now 67 to 81 degrees over the five corners, and the first code step fell from 2.08 % to 1.92 % at tt. The planted fault tests/faults/single_tail_master.patch puts the old master back.
- Revised: the 22 degrees came from a fault in the bench, see "Common-mode loop figure read through the bias lines".

### Stale node values in the ota bench

- Seen: the common-mode loop of V1 in the `ota` bench used a cmim side of 49.35 um, k values typed in by hand, a reader from V3 that the filter no longer has, and no wire load. The filter's V1 has a 50.30 um cmim and 40 fF of wire per side.
- Cause: the values were copied from an earlier synthesis run.
- Fix: the bench includes circuit/sizes.spice and takes every k and cmim side from it. The margin at tt moved from 67.3 to 74.7 degrees.

### StrongARM lost its decision at tt and ff

- Seen: with 1 um latch devices, both latch nodes fell together and the SR latch kept its old state.
- Cause: the PMOS of the cross-coupled inverters regenerated too late.
- Fix: the latch devices use 0.5 um.

### Verilator library built silently wrong

- Seen: `ngspice vlnggen` exited 0 after a Verilator error and named its library `.so`.
- Cause: vlnggen names the library after the first source ending in `.v`, and ours end in `.sv`. It does not pass Verilator's status on.
- Fix: the Makefile checks that the library exists and renames it.

### Mismatch samples voided by a resolved singular matrix

- Seen: one mismatch sample of `calibrate` at ss_hot and one at ff_hot failed, although ngspice had finished.
- Cause: our run wrapper took the warning "singular matrix" as fatal, even where gmin stepping then found the operating point.
- Fix: the wrapper no longer stops on that warning. It stops on "Transient op started" instead, which ngspice prints when the operating point fails for good.

### Code sweep written with the wrong scale

- Seen: `wrdata` wrote the 64 Gm values of the code sweep against the scale of the last analysis.
- Cause: a vector built in the control section inherits the current plot's scale.
- Fix: the bench sets a scale vector of the code numbers first (`setscale`).

### Common-mode loop figure read through the bias lines

- Seen: with the split loads the `ota` bench gave -3 to +26 degrees of common-mode margin on V1, while a common-mode current step on the same node at tt and ff_cold settled with no undershoot.
- Cause: the bench drove the drivers' outputs and the load's common-mode current in one AC run. The load's node swung by megavolts in the linear analysis, and its readers' tails carried that into vtail and so into the drivers. The 22 degrees of the first circuit, and its fix by a four-tail master, came from the same fault in the bench.
- Fix: the drive and the load are two AC runs, each with only its own source on. The margin is 78 to 85 degrees at every corner. The planted fault that shrank the master is gone, since the correct bench no longer sees it, and a fault on the bias block's start-up stands in its place.

### DAC ratio moved with corner and supply

- Seen: with the constant-gm bias in place, the Gm/C spread at code 32 was still 1.88 against 1.93 with an ideal reference. The tail current per reference current moved from 4.36 to 5.02 over the corners.
- Cause: the unit sources (1 um / 2 um, near weak inversion) sat 0.3 to 0.65 V on their drains against 0.35 to 0.41 V on the reference diode, and the PMOS mirror's copy saw the supply on its drain.
- Fix: 8 um units, a cascode diode on the reference with a sum cascode of the same density, and a wide-swing cascode PMOS mirror. The units now hold the reference within 0.5 percent. About 3 percent remains between the master diode and the tails, whose drains sit at vtail and at the pairs' sources.

### Tails 2 um long

- Seen: 2 um tails cut the master-to-tail error, but put about 30 pF of gate on vtail.
- Cause: a unit tail of 80 um / 2 um has eight times the first circuit's gate area, and the code steps of the search must settle on vtail within three cycles.
- Fix: the tails went back to 40 um / 1 um.

### Replica loads out of saturation

- Seen: at ss_cold the search kept every bit and locked at code 62 with the edge 11 percent fast.
- Cause: the replica's outputs start each integration 150 mV apart, so one side sits at 0.95 V on a 1.08 V supply, where the filter's 4 um loads leave saturation.
- Fix: the replica's loads have a bias line of their own at a sixth of the filter's density (192 um / 1 um). The first try used the filter's 4 um length, which put about 100 pF on that line and made the first search bit after wake-up integrate too slowly. The project row `replica_load_margin` now holds the least margin, 23 mV at ss_hot.

### Wide single-finger CMFB diode

- Seen: the replica's output common mode rose from 0.84 to 0.93 V with the code.
- Cause: the CMFB diode was one finger, and at the replica's width (24 um) the kit model lost current in it, so the trim loads carried more than their share.
- Fix: the diode is fingered like every other wide device.

### Cascode bias with a microamp branch

- Seen: the first integration after wake-up ran at two thirds of the rate of the later ones.
- Cause: a resistive divider that split the pair's V_GS fed vcasc through a 0.56 uA diode, so vcasc had a time constant near 240 ns and had not recovered from the replica's switching.
- Fix: the cascode gate comes from a shift diode at a quarter of the side current on a pair copy.

### Bias block start-up time

- Seen: with the supply ramping from zero and rst_n released at 410 ns, the search decided its first bits on a rising tail current.
- Cause: the bias block's start-up releases at 0.35 to 1.8 uA and the core then charges its 80 um / 4 um mirror gates. At the slow corners it is still settling 1.2 us after a fast ramp.
- Fix: the benches release rst_n at 1.21 us, and the datasheet asks for rst_n to be released at least that long after the supply is up. The search tolerates the rest of the settling at the slow corners, where it locks in 56 cycles like the others.

### Charge sharing at the start of the integration

- Seen: the replica ran about 7 percent ahead of the filter at tt once its loads were widened.
- Cause: the OTA outputs rest at zero differential while the capacitors are precharged, so joining them at the start of the integration moves the start toward zero by the ratio of the output capacitance to the total.
- Fix: none in the circuit. The divider ratio centres this lead. It moves with the ratio of junction to cmim capacitance over the corners, and that shows in the edge at the hot corners. The ratio is now 0.1845, set from calibrate runs at the five corners so that tt lands near 20.0 MHz and the hot corners stay above 19.4 MHz.

### Wire estimates of the drawn cell

- Seen: the drawn middle biquad resonated 10 percent low at tt, extracted.
- Cause: synthesis subtracted 40 fF and 25 fF of estimated wiring from V2 and x4, and the layout has 231 fF and 175 fF.
- Fix: the wire loads of circuit/biquad_mid.spice now state the extracted wiring, so synthesis subtracts it. The cell is within 1.8 percent of the replica's unit integrator at tt, extracted.

### Comparator offset

- Seen: 4.5 mV of offset sigma over 30 samples at tt.
- Cause: a minimum-length tail pulled the pair into strong inversion, so the latch's mismatch reached the input.
- Fix: a weak 1 um tail, a 48 um / 1.2 um pair and 8 um / 1 um latch devices. Sigma is 0.97 mV. The decision takes 3.5 to 9.4 ns at 1 mV, and after a decision the larger gates draw 1.4 to 2.4 uA of gate current while the strobe is high.

### Main bench run time

- Seen: the first `main` with the ADC sampler took 20 minutes at tt. After the tone grew to four periods after 1 us of settling, the run reached 9.15 us and 73,600 time points, 21 minutes on a loaded machine.
- Cause: the sampler's 60 MHz edges set the time step, and ngspice lowers trtol from 7 to 1 for the whole circuit once it holds d_cosim. The step cap of 0.25 ns then held every other stretch of the run.
- Fix: the sampler switches only from shortly before the THD record to the end of the two-tone pair, xtrtol keeps trtol at 7, and the step cap is 2 ns, which still resolves the 60 MHz tone. A run at tt has 28,600 time points and 646 s of CPU time against 977 s before, on a machine running 7 to 14 jobs. THD reads -58.5 dBc against -61.1 dBc from a run with the old step control, which is on the safe side of the row, and the alias rejection, codes and power agree.
- Not taken: a trtol of 20 or a reltol of 1e-3 cut the run to 7.8 and 5.9 minutes, but raised the THD record's floor to about -63 and -57 dBc a bin (-54.8 and -52.4 dBc read). The sampler's edges still take 64 percent of the steps, so `main` stays near 8 minutes alone and not the 4 minutes that CI aims at.

### Buffer distortion at large swing

- Seen: the output buffer gave -36 dBc at 1 Vpp differential at its input with 30 um sinks.
- Cause: on the falling side the follower cuts off and the sink alone pulls the 1 pF sampler down within the track phase.
- Fix: 60 um sinks. The buffer gives -45 dBc at 0.8 Vpp at the worst corner and lowest bias, and better than -90 dBc at the 100 mVpp of the THD row.

### Loss trim searched from the replica's droop

- Seen: we built the plan's droop measurement on a copy of the replica in scratch decks. The capacitors start at zero, the OTAs integrate the divider's input for one cycle, and then for one more with their outputs crossed, so the OTAs' offset cancels and the result is the loss times the swing. Its null lies at a cancellation gain of 0.028 to 0.063 of the first cancellation cell at the lock codes, against the 0.003 to 0.025 that the ripple wants of the same cell. The gap is 0.025 at tt and 0.041 at ff_hot at full swing, and 0.012 to 0.027 at a quarter of the swing.
- Cause: the OTA outputs' capacitance shares its charge with the capacitors when the outputs cross, and the loss over a 150 mV swing exceeds the small-signal loss. Neither follows the corner in the way the filter's small-signal loss and excess phase do.
- Fix: we did not build the droop search. Its error of 0.006 or more over the corners is wider than the ripple's window at the ff corners, which is about 0.002.

### Residual node loss over the corners

- Seen: ripple 1.88 dB at ff_hot, 2.17 dB at ss_hot and 2.32 dB at ff_cold with one cancellation gain at every corner (three attempts, below under "Superseded attempts").
- Cause: the raw loss follows 1/A, which spreads three to four times over the corners, while the cancellation follows Gm.
- Fix: the loss trim. Each cancellation cell's tail is 0 to 31 equal units of 0.15 um at the OTA tail's density, in binary slices behind switches, under a weakly inverted cross-coupled pair of fixed size. The calibration logic sets the 5-bit trim from the locked code through a table of eight entries (rtl/krel_cal.sv), so the trim costs no lock cycles. The entries come from AC sweeps of the trim at each corner's lock code with the middle biquad extracted. Ripple is 1.14 to 1.34 dB at the five corners with the cell extracted, and 1.14 to 1.22 dB over the mismatch run at tt (CI runs of d9ba313 and 07f528c).

### First trim cells

- Seen: the first trimmable cell, a base tail and four slices under a cross pair sized for the top level, cancelled as much at its lowest level as the old cell did at twice its gain, and its levels 3 and 4 came out of order.
- Cause: at low levels its cross pair runs in weak inversion, where g_m per unit current is several times the degenerated OTA's. Each slice's tail had its own width floor and stretched length, so the slices' currents left their binary ratio.
- Fix: the tail is built from equal 0.15 um units, so the slices stay in ratio, and the trim has five bits with no fixed base, so that ff_cold can have no cancellation and ss_hot about 26 steps.

### Narrow fingers and short switches in the drawn cell

- Seen: DRC of the drawn middle biquad failed Metal1 area and spacing, and Metal2 spacing, once the trim slices were in it.
- Cause: the layout script put each source or drain via on the finger, which a 0.15 um finger cannot hold, and the PCell's contact diffusion reached the gate bar's Metal1. The 0.13 um switches put their gate and drain straps closer than Metal2's spacing.
- Fix: fingers under 0.5 um take their vias below the active and move the gate bar's Metal1 clear of the contacts (layout/biquad_mid.py). The switches are 0.5 um long, which costs under 2 mV at their currents. DRC is clean and LVS matched.

### Edge at ss_hot

- Seen: 18.87 MHz at code 55 with one cancellation gain (three attempts, below).
- Cause: the positive residual loss drooped ss_hot's response, so the -3 dB point fell early.
- Fix: the loss trim raises ss_hot's edge to 19.40 MHz, and the divider ratio now centres the five corners rather than tt alone (CI runs of d9ba313 and 07f528c).

### V3 through the drawn cell

- Seen: with the middle biquad extracted, ripple rose by 0.2 to 0.3 dB at every corner against its schematic.
- Cause: V3 crosses the drawn cell to reach its two OTAs. The route runs beside its own complement (49 fF) and along vcasc (50 fF), about 150 fF per side, which synthesis did not take off V3's cmim.
- Fix: circuit/biquad_mid.spice carries V3's extracted wiring as a wire load, so synthesis subtracts it, and the drawn schematic drops it like the others. `layout/biquad_mid_netlist.py --wiring` prints V3 beside V2 and x4.

### Peaking at ff_cold with the cell extracted

- Seen: ff_cold peaked to 1.50 dB of ripple with no cancellation at all, extracted, against 1.22 dB on the schematic.
- Cause: the extracted cell adds capacitance on the OTAs' inner nodes, whose excess phase acts as negative loss. ff_cold has the least raw loss to hide it.
- Fix: the lead resistors grew from 1.3 um to 1.6 um. ff_cold gives 1.34 dB (CI runs of d9ba313 and 07f528c).

### Operating point of the held response at ss_cold

- Seen: the held response at ss_cold fell back to a transient operating point, first with the trim at 14, then in a CI run at code 32.
- Cause: after lock the logic released the replica's precharge, so its capacitors floated on leakage alone, and the Newton steps wandered.
- Fix: the logic keeps the precharge on while it is idle, so the capacitors wait on the references, and calibrate holds the replica in that state. A nodeset on the filter's state nodes, which we had added first, is no longer needed and is gone. calibrate converges at the five corners without it, with the figures of the CI run.

### Model edge at ss_hot from the node benches

- Seen: the first model bench put the Verilog-A filter's edge 3.5 % below the transistors' at ss_hot (18.65 against 19.32 MHz), and 0.1 to 1.2 % below at the other corners. The model rippled 1.68 dB where the transistors ripple 1.19 dB.
- Cause: the node benches held every node at 0.80 V with a voltage source, and read the loss at 100 kHz. In the filter each node's own common-mode feedback sets its level, 0.765 V at ss_hot, where the output conductance near saturation is lower. The loss also falls between 100 kHz and the edge, and the model's lead resistor sat in front of the whole node capacitance rather than the cmim alone.
- Fix: the node benches inject an AC current and leave the level to the OTAs' feedback, the loss is read at 20 MHz with the lead and the self-coupled OTA taken out as the model builds them, and the model keeps the cmim behind its lead apart from the rest of the node. The edge error is now -0.18 to -0.77 % at the five corners, with the middle biquad extracted (`signoff sim ... model` of this tree).

### Trim table in Icarus

- Seen: Icarus 13 stops on the logic's table of trims ("unpacked array parameters are not supported yet"), so the logic bench could not compile it.
- Fix: the table is one packed 40-bit vector read with an indexed part select. Verilator and the d_cosim library take the same source, and the test that ties the benches' trims to the logic reads the new form.

### Logic bench blind to the lock time

- Seen: the first logic bench passed a krel_cal with a 21-cycle wake, one with a longer final settle, one with a single-stage reset synchroniser and one that woke the replica again on a request in a search. Each still locked to the right code within 64 cycles.
- Cause: the bench checked lock against the limit of 64 cycles and not against the sequence's own timing.
- Fix: every lock is now checked against its designed time (50 cycles from the release of `rst_n`, 51 from a request, 43 from a request in a search). Of eight trial mutations run in Icarus, the bench catches six. The other two change the request synchroniser's reset, and their outputs do not differ from the design's. The design itself meets every designed time in the CI run of 04c4fb7.

### Loss trim and the supply

- Seen: the table set the trim from the code alone, and the code does not move with the supply, while the raw loss does. At ss, 1.32 V and 105 C the table's trim of 26 cancelled too much and the ripple was 2.69 dB, and at ff, 1.08 V and 105 C the trim of 1 left 1.56 dB and the edge at 18.83 MHz.
- Cause: the raw loss comes mostly from the PMOS loads near saturation, so it depends on the supply's headroom as much as on process and temperature.
- Fix: the comparator reads two taps of a divider of vdd against vcm in the wake cycles, and the table has one entry per eighth of the code range in each of three supply bands. We set the entries from trim sweeps at thirteen crossings (doc/crossings.md). A measured loss would have needed about 200 cycles per decision (Design review, A4). The reading costs no search cycles.
- Result: in the crossing runs of commit 46a107e the ripple is 1.21 to 1.45 dB and slow_hot_high locks at 20.05 MHz with 1.25 dB. The edge at ff, 1.08 V and 105 C is still short (below, under "Open").

### Edge spread over mismatch

- Seen: the edge spread 2.33 percent (sigma over mean) over the 10 mismatch samples at tt, against 1.5 percent.
- Cause: at the replica's 59.7 mV input, 1 mV of its OTAs' offset moves the edge 1.7 percent.
- Fix 1: the replica integrates once with each sign. A chop cycle after each integration shorts its inputs and crosses its outputs (see "Chop moved the lock"). Each bit takes seven cycles and lock 56. The spread fell to 1.53 percent, and the shares bench (`make mismatch`) then gave the replica's input divider 1.11 percent of the edge, the largest share.
- Fix 2: rhigh matches as the root of its area, and the divider's 1 um wide segments had about 1.4 percent of mismatch each. The divider is now 3 um wide and three times longer, at the same current. The spread over the same 10 samples is 0.93 percent, with edges from 19.70 to 20.41 MHz (`signoff sim ... calibrate --corner tt --samples 10 --at vdd=1.2` on commit 46a107e).

### Wire resistance in the drawn cell

- Seen: with the drawn middle biquad's wiring resistance added to its schematic, the edge moved -3.1 percent at tt and -5.8 percent at ss_hot, and the ripple at tt rose from 1.17 to 1.64 dB (Design review, B7).
- Cause: single-cut via stacks, 0.3 um risers and up to 390 um of Metal1 to each strip's rails, and 52 to 83 ohm of wiring in series with the 50 ohm lead resistors.
- Fix: rails and spines sized for each strip's current with via arrays, six-column via arrays on the lead resistors' pins, and each lead resistor at its capacitor array's bus. The extracted lead wiring is 2.8 to 3.1 ohm. With resistance extracted, the edge moves -0.62 percent at tt and -0.79 percent at ss_hot, and every binding row is still met (doc/wiring_record.md).

### Record run time-out

- Seen: the ss_hot `calibrate` run with wire resistance stopped at its 25 minute limit.
- Cause: the cell's 3,089 wire resistors slow the transient on a shared machine.
- Fix: records/krel_rc.toml allows its bench 75 minutes. The record stays outside CI.

### Buffer bench supply

- Seen: once the buffer bench took its bias from the bias block, `buffer_power_uw` read 542 uW where the buffer draws 292 uW.
- Cause: the bias block and the DAC ran from the buffer's supply.
- Fix: they have a supply of their own in the bench.

### Supply reading kicked by the comparator

- Seen: the first supply reading used a divider of rhigh of about 90 kohm with the taps at the comparator's inputs. The decisions near the thresholds did not follow the taps.
- Cause: the StrongARM's tail pulls charge from both inputs when it strobes. Against vcm's low impedance, the tap's high source resistance took a larger kick.
- Fix: thirty equal rppd units of about 17 kohm in all, and 2 pF hold capacitors on the tap and, behind a resistor of the tap's own size, on vcm, so both inputs see the same kick. The divider draws 70 uA while the replica is enabled and nothing after lock.

### Chop moved the lock

- Seen: the first chopped replica locked 3 codes high at tt (code 25, 20.68 MHz) and drove ss_hot to code 63 with `out_of_range`.
- Cause: when the outputs crossed, the OTA outputs still carried the integrate switches' drop of about 45 mV, and their 1.4 pF dumped into the capacitors. The swing fell 4.4 mV within 2 ns.
- Fix: the outputs cross about 2 ns after the inputs are shorted, and a wide switch empties the OTA outputs in that gap. The swing at code 22 is now -1.36 mV with the chop against -2.18 mV without it. The chop window is about 5 percent shorter than the integration, so 5 percent of the offset remains.

### Main bench timeline after the chop

- Seen: in the CI run of bcbf0a1 `main` failed at every corner with one lock only.
- Cause: the chop cycle made lock 56 cycles and the relock 57, and the bench's timeline still waited for 50 and 51. The first lock came after the tone started and the relock after the run's end.
- Fix: the tone, the pair, the sampler and the request start 0.32 us later, and the run ends at 9.75 us. krel/main_figures.py and its tests follow the same times.

### Operating point of the model's characterisation at ss_cold

- Seen: in the CI run of bcbf0a1 the model bench failed at ss_cold. The characterisation deck's operating point fell back to a transient op at some codes, which krel/ngspice.py rejects.
- Cause: with its switches open at DC, the replica with the chop leaves nodes with no DC path, and gmin and source stepping did not converge at ss_cold.
- Fix: the characterisation decks give every node 1 Tohm to ground (`.option rshunt=1e12`). The deck at ss_cold then converged at every code in a scratch run.

### Middle band at the top of the code range

- Seen: in the CI run of bcbf0a1 ss_hot at 1.20 V locked at code 58 with the table's 18 and rippled 1.57 dB.
- Cause: the entry was set for code 55 from the trim sweep, where 6 to 17 met the ripple. The chop and the cascode's shift moved the lock into the top eighth, whose entry had been extrapolated.
- Fix: the entry is 14, next to the sweep's best of 13.

## Open

### Edge at tt, 1.08 V and 105 C

- Seen: tt at 1.08 V and 105 C locked at code 27 with the table's trim of 7. The gain fell 1 dB below its passband maximum at 18.76 MHz against 19.2 MHz (`signoff sim signoff/krel.toml calibrate --corner tt --at vdd=1.08 --at temp=105`). The edge then read as the -3 dB point over 1.0247 gave 19.25 MHz, since that reading holds only for the prototype's shape and reads a drooping passband high.
- Cause: the table's entry for codes 24 to 31 below 1.14 V had been interpolated, because no trim sweep locked in that eighth. The loss at 1.08 V rises steeply with temperature, and tt had been calibrated at 27 C only.
- Fix: the edge is read where the gain last lies within 1 dB of its passband maximum below 40 MHz. The project rows `edge_typical_hot_low` and `ripple_typical_hot_low` hold tt at 1.08 V and 105 C. Trim sweeps at seven points of tt (doc/crossings.md) set the entry to 11, which gives 19.22 MHz and 1.15 dB there (`make -j6 ends`).
- Attempt 1 (kept): the entry at 11. Trims 11 to 19 meet both rows at 1.08 V and 105 C, 3 to 12 at 1.08 V and 55 C (code 24) and 1 to 10 at 1.13 V and 75 C (code 25). No single entry serves all three, and at 1.13 V and 75 C the trim of 11 ripples 1.51 dB (signoff/pending, `loss_table_low_band`).
- Next: a supply band that ends nearer 1.08 V, or a loss reading that follows temperature.

### Edge at ff, 1.08 V and 105 C

- Seen: the crossing ff_108_hot (ff, 1.08 V, 105 C, bcs) locks at code 6 with the table's trim of 3. Its gain lies 1 dB below the passband maximum at 18.94 MHz against 19.2 MHz, with 1.13 dB of ripple (`make -j6 ends`). The earlier -3 dB reading gave 19.10 MHz at the same point (`make -j4 crossings` on commit 46a107e).
- Cause: the nodes carry 2.5 percent more capacitance than the replica's unit there (bench `nodes` at the crossing), and the loss left by a trim of 3 droops the response. Trims 7 to 10 meet both rows, but ff at 0 C and 1.08 V locks in the same eighth of the code range and meets them with 0 to 3 only. The table sees the code and the supply, not the temperature.
- Attempt 1: the table's supply axis, with entries from the trim sweeps (doc/crossings.md). 19.24 MHz by the -3 dB reading, before the chop.
- Attempt 2: the replica's ratio from 0.1845 to 0.1827, which raises every corner's edge by 1 percent. The crossing then locked at code 8 with a trim of 8 and 19.77 MHz (-3 dB reading), but ss_hot ran out of range at code 63 (edge 19.73 MHz, `out_of_range` high), and ff_cold still locked at code 3. We went back to 0.1845.
- Next: a table entry that follows temperature as well, or a wider tuning range (below), which would let the ratio move.

### Tuning range (three attempts)

- Seen: ff_cold locks at code 2 and ss_hot at code 61 in the CI run of bcbf0a1, so `code_margin` misses its 4 codes at both ends.
- Attempt 1: the bias block's unit at the pair's length and near its density (2 um by 1 um at 5 uA per square), so that gm R spreads less over the corners. ff_cold moved off code 0.
- Attempt 2: the DAC's master drain on vcm. It did not widen the range, and we reverted it.
- Attempt 3: the DAC's copy of the bias at 7/8 of the unit, which centres the codes between ff_cold and ss_hot. ff_cold locked at 3 and ss_hot at 58 to 59 before the cascode's new shift.
- Cause: the DAC must cover a spread of Gm/C of about 2.9 in current between ff_cold and ss_hot, and Ilsb/I0 of 1/28 is held by the 2 percent step at code 0. The cascode's new shift (below) lowered the unit OTA's top-code Gm/C at ss_hot from 0.993 to 0.981 of its target.
- Next: a DAC whose step grows with the code, so that the step stays under 2 percent over a wider range.

### Stack margin at ff_hot (three attempts)

- Seen: at ff_hot the least V_DS less V_DS,sat of the OTA's stack is -55.6 mV at the cascode, at the target code with the common-mode loop's level and the 24.4 mV swing of `main` (bench `ota`).
- Cause: the strongly inverted 1 um by 1.5 um shift kept its V_GS as the temperature rose, while the weakly inverted cascode's V_GS fell, so the split moved to the pair.
- Attempt 1: a shift of 0.45 um by 0.3 um. -14.5 mV (cascode), pair -9.7 mV.
- Attempt 2: 0.45 um by 0.25 um, kept. -13.8 mV (cascode), pair -10.4 mV, tt 40.2, ss_cold 64.1, ss_hot 8.6 and ff_cold 21.1 mV.
- Attempt 3: the shift replaced by an ideal source swept from 0.530 to 0.545 V in a scratch deck. The best split is -10.4 mV for the pair and -13.9 mV for the cascode, so no shift alone reaches 0 mV. The pair's V_GS less twice the swing is about 25 mV short of what the pair and the cascode need at ff_hot.
- Next: less swing at the nodes, or a pair whose V_GS is larger at ff_hot. The short shift device may add several mV of offset to vcasc from mismatch, which we have not checked.

## Superseded attempts

### Residual node loss, attempts 1 to 3

- Attempt 1 (first circuit): 1 um loads, cancellation as a fixed share of Gm. Ripple 1.72 to 2.45 dB at four corners.
- Attempt 2: split 4 um loads, a stack bias that keeps both the pair and the cascode near saturation, C of 3 pF. The gain rose to 36 to 42 dB at the lock codes of most corners, but ss_hot's lock code leaves 30 to 33 dB.
- Attempt 3: a sweep of the cancellation gain and of the load width. The ripple at each corner is met only with a gain of 0.003 at the ff corners, 0.006 at tt and above 0.02 at ss_hot. Loads three times wider raise the gain at ss_hot by only 5 dB, since the PMOS at 1.08 V and 105 C stays near saturation.

### Edge at ss_hot, attempts 1 to 3

- Attempt 1 (first circuit): 16.87 MHz, code 63 too slow.
- Attempt 2: constant-gm bias, cascoded DAC, Ilsb/I0 of 1/28. ss_hot locked at code 55 with 18.67 MHz on the schematic, ripple 2.2 dB.
- Attempt 3: replica loads on their own line, the middle biquad extracted, the divider re-centred at tt. 18.87 MHz at code 55.

## First circuit, superseded

These were the open notes of the first circuit. The notes above replace them.


### Code step at ss_cold

- Seen: the largest code step at ss_cold is 1.99 %, against the limit of 2 %. It is met, with almost no margin.
- Cause: the tuning exponent is highest near code 0 at the slow cold corner, and Ilsb/I0 = 1/34 was set close to the limit to keep the range.

### Tuning range against the Gm/C spread (attempt 1)

- Seen: at code 63 the Gm/C of a unit OTA reaches only 0.83 of its target at ss_hot, and 1.07 at ss_cold. At code 0 it is 0.89 at ff_cold, so that corner can lock.
- Cause: the DAC gives Gm(63)/Gm(0) of 1.81 to 1.89 (exponent 0.57 to 0.61 over the range, 0.64 to 0.68 at code 0), while the spread of Gm/C at a fixed code is about 2.0 over the corners. A wider range needs a larger Ilsb/I0, which breaks the 2 % step at code 0.
- Next: a larger exponent (a pair closer to weak inversion), a smaller spread from the tail bias, or a range split by one more bit whose step stays within 2 %.

### Cascode out of saturation at ff_hot (attempt 1)

- Seen: at ff_hot the cascode sits 99 to 137 mV below saturation. The OTA's DC gain falls to 26.6 to 28.4 dB, and the residual loss at V2 rises to 0.04 to 0.09, far beyond the 0.0056 that the ripple allows.
- Cause: the pair and its cascode must fit within the pair's own V_GS, which is smallest at ff_hot. The bias generator's shift diode (0.5 um / 3 um) runs in strong inversion and does not track the weakly inverted pair over temperature.
- Next: a shift device at the pair's current density, and a pair biased nearer V_GS of 0.40 V at ff_hot.

### Replica input compression

- Seen: at the replica's 59.7 mV input the large-signal Gm is 2.9 % (code 63) to 6.1 % (code 0) below the small-signal Gm at tt, and 1.9 % to 7.9 % over the corners, against a budget of 0.5 %.
- Cause: the pair is only lightly degenerated (g_m R/2 near 0.03) to keep the tuning exponent high.
- Now: the divider ratio (0.2105 against 1/5.03) is trimmed at tt, so it absorbs the typical value. The spread over corners and codes remains in the edge error.

### Comparator offset

- Seen: a scratch mismatch run of the comparator alone at tt gave an input offset sigma of 4.1 mV, against the 1.5 mV budget.
- Now: the edge over 10 mismatch samples at tt still stays within 19.43 to 20.59 MHz. The budget needs a larger pair or an offset store.
