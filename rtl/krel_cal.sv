// Successive-approximation sequencer of the KREL calibration loop.
module krel_cal #(
  parameter int WAKE_CYCLES  = 8,
  parameter int FINAL_CYCLES = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_req,
  input  logic       slow,
  output logic [5:0] code,
  output logic [4:0] trim,
  output logic       locked,
  output logic       enable,
  output logic       precharge,
  output logic       integrate,
  output logic       strobe
);

  // A request is a rising edge of cal_req. It must stay high for at least
  // two clock periods and low for at least two clock periods between requests.

  typedef enum logic [1:0] {IDLE, WAKE, SEARCH, SETTLE} state_t;

  // LOSS TRIM TABLE
  // The cancellation's trim follows the locked code, since a slow corner needs a high code
  // and, with its lower OTA gain, more cancellation. One entry per eighth of the code range,
  // from calibrate runs at the five corners with the middle biquad extracted. Code 0 is the
  // fast and cold end, which wants no cancellation.
  // The table is one packed vector, entry 0 in the low bits, since Icarus takes no unpacked
  // array parameter.
  localparam logic [39:0] TRIM_TABLE = {5'd30, 5'd26, 5'd14, 5'd9, 5'd6, 5'd4, 5'd3, 5'd1};

  function automatic logic [4:0] trim_for(input logic [5:0] locked_code);
    trim_for = (locked_code == 6'd0) ? 5'd0 : TRIM_TABLE[5 * locked_code[5:3] +: 5];
  endfunction

  // PHASES OF ONE BIT
  // Cycles 0 to 2 settle the new code, cycle 3 precharges, cycle 4
  // integrates and cycle 5 compares.
  localparam logic [4:0] PHASE_INTEGRATE = 5'd4;
  localparam logic [4:0] PHASE_COMPARE   = 5'd5;

  // FREE-RUNNING DOMAIN

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Request synchroniser and edge detector
  // The flops reset to one so that cal_req held high through reset
  // release is not taken as a request.
  logic [2:0] request_sync;
  logic       request_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) request_sync <= 3'b111;
    else          request_sync <= {request_sync[1:0], cal_req};

  assign request_edge = request_sync[1] & ~request_sync[2];

  // Request flag
  // Reset leaves the power-up calibration pending. The sequencer takes a
  // pending request at the first gated edge, which always ticks because
  // the flag itself opens the clock gate.
  logic pending;
  logic take;

  assign take = pending;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)          pending <= 1'b1;
    else if (request_edge) pending <= 1'b1;
    else if (take)         pending <= 1'b0;

  // Clock gate
  logic busy;
  logic gate;
  logic gated_clk;

  assign gate = busy | pending;

  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clk),
    .CLK  (clk),
    .GATE (gate)
  );

  // GATED DOMAIN

  state_t     state;
  logic [4:0] count;
  logic [5:0] trial;
  logic [5:0] decided;

  // The code with its trial bit decided. The bit stays while the replica is slow.
  assign decided = slow ? code : (code & ~trial);

  assign busy = (state != IDLE);

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= IDLE;
      count     <= '0;
      trial     <= '0;
      code      <= 6'd32;
      trim      <= 5'd4;
      locked    <= 1'b0;
      enable    <= 1'b0;
      precharge <= 1'b1;
      integrate <= 1'b0;
      strobe    <= 1'b0;
    end else if (take && state == SEARCH) begin
      // Restart from the MSB
      state     <= SEARCH;
      count     <= '0;
      trial     <= 6'b100000;
      code      <= 6'd32;
      precharge <= 1'b1;
      integrate <= 1'b0;
      strobe    <= 1'b0;
    end else if (take && state != WAKE) begin
      // Wake the replica and comparator
      state     <= WAKE;
      count     <= '0;
      locked    <= 1'b0;
      enable    <= 1'b1;
      precharge <= 1'b1;
      integrate <= 1'b0;
      strobe    <= 1'b0;
    end else begin
      unique case (state)
        IDLE: ;
        WAKE: begin
          if (count == 5'(WAKE_CYCLES - 1)) begin
            state <= SEARCH;
            count <= '0;
            trial <= 6'b100000;
            code  <= 6'd32;
          end else begin
            count <= count + 5'd1;
          end
        end
        SEARCH: begin
          count     <= count + 5'd1;
          precharge <= (count + 5'd1) < PHASE_INTEGRATE;
          integrate <= (count + 5'd1) == PHASE_INTEGRATE;
          strobe    <= (count + 5'd1) == PHASE_COMPARE;
          if (count == PHASE_COMPARE) begin
            // Decide the trial bit
            count <= '0;
            trial <= trial >> 1;
            code  <= decided | (trial >> 1);
            if (trial[0]) begin
              trim      <= trim_for(decided);
              // The replica's tails leave the shared gate line here, so the
              // final settle also absorbs their switching kick. Its capacitors
              // wait on the references, so that they never float.
              state     <= SETTLE;
              enable    <= 1'b0;
              precharge <= 1'b1;
            end else begin
              precharge <= 1'b1;
            end
          end
        end
        SETTLE: begin
          if (count == 5'(FINAL_CYCLES - 1)) begin
            state  <= IDLE;
            count  <= '0;
            locked <= 1'b1;
          end else begin
            count <= count + 5'd1;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
