// Behavioural model of the KREL fifth-order elliptic gm-C filter and its tuning loop.
`include "constants.vams"
`include "disciplines.vams"

// Each state is a differential voltage held on an internal node. A node carries its cmim per
// side behind the lead resistor, the rest of its capacitance and its loss conductance at the
// edge frequency per side, and twice the per-side current of every transconductor into it,
// so that the equations are those of one side scaled to the differential voltage.
module krel_filter(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn;
  electrical v1, x2, v2, x4, v3;                         // states
  electrical v1_cap, x2_cap, v2_cap, x4_cap, v3_cap;     // capacitor behind its lead
  electrical vin_late, v1_late, x2_late, v2_late, x4_late, v3_late;   // inputs after the OTA's delay

  // TUNING CODE AND UNIT TRANSCONDUCTANCE
  parameter real code = -1 from [-1:63];     // -1 takes the code that the replica locks to
  parameter real gm_zero = 145u from (0:inf);
  parameter real code_offset = 22.6 from (0:inf);
  parameter real alpha = 0.43 from (0:1];

  // OTA
  parameter real limit = 0.29 from (0:inf);
  parameter real delay = 160p from [0:inf);

  // REPLICA AND CLOCK
  parameter real replica_capacitance = 12p from (0:inf);
  parameter real replica_gain = 1.0 from (0:inf);
  parameter real clock_period = 40n from (0:inf);
  parameter real divider_ratio = 0.1845 from (0:1);

  // NODES
  parameter real cmim_v1 = 2.9p from (0:inf);
  parameter real c_v1 = 0.1p from [0:inf);
  parameter real cmim_x2 = 2.9p from (0:inf);
  parameter real c_x2 = 0.1p from [0:inf);
  parameter real cmim_v2 = 2.9p from (0:inf);
  parameter real c_v2 = 0.1p from [0:inf);
  parameter real cmim_x4 = 2.9p from (0:inf);
  parameter real c_x4 = 0.1p from [0:inf);
  parameter real cmim_v3 = 2.9p from (0:inf);
  parameter real c_v3 = 0.1p from [0:inf);
  parameter real g_v1 = 0;
  parameter real g_x2 = 0;
  parameter real g_v2 = 0;
  parameter real g_x4 = 0;
  parameter real g_v3 = 0;
  parameter real lead_resistance = 50 from [0:inf);
  parameter real common_mode = 0.8;

  // COUPLINGS IN UNITS OF THE UNIT OTA
  parameter real k_v1_vin = 0;
  parameter real k_v1_v1 = 0;
  parameter real k_v1_x2 = 0;
  parameter real k_v1_x4 = 0;
  parameter real k_v1_v3 = 0;
  parameter real k_x2_v1 = 0;
  parameter real k_x2_v2 = 0;
  parameter real k_v2_vin = 0;
  parameter real k_v2_v1 = 0;
  parameter real k_v2_x2 = 0;
  parameter real k_v2_x4 = 0;
  parameter real k_v2_v3 = 0;
  parameter real k_x4_v2 = 0;
  parameter real k_x4_v3 = 0;
  parameter real k_v3_vin = 0;
  parameter real k_v3_v1 = 0;
  parameter real k_v3_x2 = 0;
  parameter real k_v3_x4 = 0;
  parameter real k_v3_v3 = 0;

  // MEASURED GM OF EACH COUPLING OVER k TIMES THE UNIT'S
  parameter real scale_v1_vin = 1;
  parameter real scale_v1_v1 = 1;
  parameter real scale_v1_x2 = 1;
  parameter real scale_v1_x4 = 1;
  parameter real scale_v1_v3 = 1;
  parameter real scale_x2_v1 = 1;
  parameter real scale_x2_v2 = 1;
  parameter real scale_v2_vin = 1;
  parameter real scale_v2_v1 = 1;
  parameter real scale_v2_x2 = 1;
  parameter real scale_v2_x4 = 1;
  parameter real scale_v2_v3 = 1;
  parameter real scale_x4_v2 = 1;
  parameter real scale_x4_v3 = 1;
  parameter real scale_v3_vin = 1;
  parameter real scale_v3_v1 = 1;
  parameter real scale_v3_x2 = 1;
  parameter real scale_v3_x4 = 1;
  parameter real scale_v3_v3 = 1;

  real gm, tuned, ramp;
  integer n;

  // Unit Gm at a DAC code
  analog function real unit_gm;
    input step, zero, offset, power;
    real step, zero, offset, power;
    unit_gm = zero * pow(1 + step / offset, power);
  endfunction

  // Per-side current of a limiting transconductor
  analog function real drive;
    input transconductance, voltage, level;
    real transconductance, voltage, level;
    drive = transconductance * level * tanh(voltage / level);
  endfunction

  analog begin
    // REPLICA LOCK
    // The replica (four unit OTAs on replica_capacitance per side) integrates the divided
    // reference for one clock period from minus the reference. The search keeps the highest
    // code whose swing stays below the reference.
    tuned = code;
    if (code < 0) begin
      tuned = 0;
      for (n = 0; n < 64; n = n + 1) begin
        ramp = replica_gain * 2 * 4 * unit_gm(n, gm_zero, code_offset, alpha)
               * clock_period / replica_capacitance * divider_ratio;
        if (ramp < 1)
          tuned = n;
      end
    end
    gm = unit_gm(tuned, gm_zero, code_offset, alpha);

    // OTA DELAY
    I(vin_late) <+ V(vin_late) - V(inp, inn) + delay * ddt(V(vin_late));
    I(v1_late) <+ V(v1_late) - V(v1) + delay * ddt(V(v1_late));
    I(x2_late) <+ V(x2_late) - V(x2) + delay * ddt(V(x2_late));
    I(v2_late) <+ V(v2_late) - V(v2) + delay * ddt(V(v2_late));
    I(x4_late) <+ V(x4_late) - V(x4) + delay * ddt(V(x4_late));
    I(v3_late) <+ V(v3_late) - V(v3) + delay * ddt(V(v3_late));

    // NODE CAPACITORS AND LOSSES
    I(v1, v1_cap) <+ V(v1, v1_cap) / lead_resistance;
    I(v1_cap) <+ cmim_v1 * ddt(V(v1_cap));
    I(v1) <+ c_v1 * ddt(V(v1)) + g_v1 * V(v1);
    I(x2, x2_cap) <+ V(x2, x2_cap) / lead_resistance;
    I(x2_cap) <+ cmim_x2 * ddt(V(x2_cap));
    I(x2) <+ c_x2 * ddt(V(x2)) + g_x2 * V(x2);
    I(v2, v2_cap) <+ V(v2, v2_cap) / lead_resistance;
    I(v2_cap) <+ cmim_v2 * ddt(V(v2_cap));
    I(v2) <+ c_v2 * ddt(V(v2)) + g_v2 * V(v2);
    I(x4, x4_cap) <+ V(x4, x4_cap) / lead_resistance;
    I(x4_cap) <+ cmim_x4 * ddt(V(x4_cap));
    I(x4) <+ c_x4 * ddt(V(x4)) + g_x4 * V(x4);
    I(v3, v3_cap) <+ V(v3, v3_cap) / lead_resistance;
    I(v3_cap) <+ cmim_v3 * ddt(V(v3_cap));
    I(v3) <+ c_v3 * ddt(V(v3)) + g_v3 * V(v3);

    // INTO V1: SOURCE TERMINATION
    I(v1) <+ -2 * drive(k_v1_vin * scale_v1_vin * gm, V(vin_late), limit);
    I(v1) <+ 2 * drive(k_v1_v1 * scale_v1_v1 * gm, V(v1_late), limit);
    I(v1) <+ 2 * drive(k_v1_x2 * scale_v1_x2 * gm, V(x2_late), limit);
    I(v1) <+ 2 * drive(k_v1_x4 * scale_v1_x4 * gm, V(x4_late), limit);
    I(v1) <+ 2 * drive(k_v1_v3 * scale_v1_v3 * gm, V(v3_late), limit);

    // INTO X2: FIRST INDUCTOR
    I(x2) <+ -2 * drive(k_x2_v1 * scale_x2_v1 * gm, V(v1_late), limit);
    I(x2) <+ 2 * drive(k_x2_v2 * scale_x2_v2 * gm, V(v2_late), limit);

    // INTO V2: MIDDLE NODE
    I(v2) <+ -2 * drive(k_v2_vin * scale_v2_vin * gm, V(vin_late), limit);
    I(v2) <+ 2 * drive(k_v2_v1 * scale_v2_v1 * gm, V(v1_late), limit);
    I(v2) <+ -2 * drive(k_v2_x2 * scale_v2_x2 * gm, V(x2_late), limit);
    I(v2) <+ 2 * drive(k_v2_x4 * scale_v2_x4 * gm, V(x4_late), limit);
    I(v2) <+ 2 * drive(k_v2_v3 * scale_v2_v3 * gm, V(v3_late), limit);

    // INTO X4: SECOND INDUCTOR
    I(x4) <+ -2 * drive(k_x4_v2 * scale_x4_v2 * gm, V(v2_late), limit);
    I(x4) <+ 2 * drive(k_x4_v3 * scale_x4_v3 * gm, V(v3_late), limit);

    // INTO V3: LOAD TERMINATION
    I(v3) <+ -2 * drive(k_v3_vin * scale_v3_vin * gm, V(vin_late), limit);
    I(v3) <+ 2 * drive(k_v3_v1 * scale_v3_v1 * gm, V(v1_late), limit);
    I(v3) <+ -2 * drive(k_v3_x2 * scale_v3_x2 * gm, V(x2_late), limit);
    I(v3) <+ -2 * drive(k_v3_x4 * scale_v3_x4 * gm, V(x4_late), limit);
    I(v3) <+ 2 * drive(k_v3_v3 * scale_v3_v3 * gm, V(v3_late), limit);

    // OUTPUT
    V(outp) <+ common_mode + V(v3) / 2;
    V(outn) <+ common_mode - V(v3) / 2;
  end
endmodule
