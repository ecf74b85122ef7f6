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
- Fix: every cmim has a series rppd resistor (w 10 um, l 1.3 um, 41 ohm at tt) whose zero gives back the phase. Ripple at tt is now 1.16 dB after calibration.

### Node parasitics of large input pairs

- Seen: with a 32 um / 1 um pair, the OTAs' input capacitance was 190 fF per unit k, so the nodes ran several percent slow against the replica, which sees none of it.
- Cause: the pair's gate area, at a node that also carries several OTA outputs.
- Fix: the pair became 16 um / 0.5 um. We measured the input, output and cancellation-cell capacitance per unit k (55, 47 and 7 fF per side) and krel/synthesis.py subtracts them from each node's cmim.

### Common-mode loop with 22 degrees of margin

- Seen: the `ota` bench gave 22 degrees of phase margin at code 0 on node V1, with the crossing near 64 MHz.
- Cause: the tail gate line was soft. The DAC's master diode was one k=1 tail, so the outputs' common mode coupled into `vtail` through the tails and came back through every OTA's tail current. With the tail line held by a 1 nF capacitor in a scratch run, the margin was 67 degrees.
- Fix: the master diode is four k=1 tails, fed by a PMOS mirror four times larger. The margin is now 67 to 81 degrees over the five corners, and the first code step fell from 2.08 % to 1.92 % at tt. The planted fault tests/faults/single_tail_master.patch puts the old master back.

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

## Open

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
