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
  output logic       out_of_range,
  output logic       enable,
  output logic       precharge,
  output logic       integrate,
  output logic       chop,
  output logic       strobe,
  output logic       sense,
  output logic       tap
);

  // A request is a rising edge of cal_req. It must stay high for at least
  // two clock periods and low for at least two clock periods between requests.

  typedef enum logic [1:0] {IDLE, WAKE, SEARCH, SETTLE} state_t;

  // LOSS TRIM TABLE
  // The raw loss follows the OTAs' gain, which falls with the code (a slow, hot corner needs a
  // high code) and with the supply's headroom above the loads. The table has one entry per
  // eighth of the code range in each of three supply bands, from trim sweeps at the crossings
  // of the specification's ranges with the middle biquad extracted. Entry 8 * band + eighth
  // sits in bits 5 * (8 * band + eighth) up, since Icarus takes no unpacked array parameter.
  // Below 1.14 V the fourth eighth serves tt from about 55 to 105 C. Its 11 is the least that
  // 1.08 V at 105 C takes, and one more than 1.13 V at 75 C takes.
  localparam logic [119:0] TRIM_TABLE = {
    5'd12, 5'd9,  5'd6,  5'd5, 5'd4, 5'd3, 5'd2, 5'd1,    // above 1.26 V
    5'd14, 5'd12, 5'd9,  5'd7, 5'd5, 5'd4, 5'd4, 5'd2,    // 1.14 to 1.26 V
    5'd28, 5'd17, 5'd13, 5'd9, 5'd11, 5'd6, 5'd8, 5'd3    // below 1.14 V
  };

  // The two supply decisions are a thermometer code. Above the high tap counts as the top
  // band whatever the low tap gave.
  function automatic logic [4:0] trim_for(input logic [2:0] eighth, input logic [1:0] supply);
    logic [1:0] band;
    band     = supply[1] ? 2'd2 : {1'b0, supply[0]};
    trim_for = TRIM_TABLE[5 * (8 * band + eighth) +: 5];
  endfunction

  // PHASES OF ONE BIT
  // Cycles 0 to 2 settle the new code, cycle 3 precharges, cycle 4 integrates, cycle 5
  // chops and cycle 6 compares. In the chop cycle the replica's inputs are shorted and its
  // outputs crossed, so that its OTAs' offset integrates once with each sign and cancels.
  localparam logic [4:0] PHASE_INTEGRATE = 5'd4;
  localparam logic [4:0] PHASE_CHOP      = 5'd5;
  localparam logic [4:0] PHASE_COMPARE   = 5'd6;

  // SUPPLY READING IN THE WAKE CYCLES
  // The comparator reads the low tap of the supply divider against vcm in wake cycle 2 and
  // the high tap in cycle 4, each decision taken one cycle later. Each tap gets a cycle to
  // settle, and the replica's path two cycles before the search.
  localparam logic [4:0] WAKE_LOW_STROBE  = 5'd2;
  localparam logic [4:0] WAKE_HIGH_STROBE = 5'd4;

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
  logic       zero_check;    // one more integration at code 0, which the search never tries
  logic [1:0] supply;        // supply above the low tap's threshold, above the high tap's

  // The code with its trial bit decided. The bit stays while the replica is slow.
  assign decided = slow ? code : (code & ~trial);

  assign busy = (state != IDLE);

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      count        <= '0;
      trial        <= '0;
      code         <= 6'd32;
      trim         <= 5'd4;
      locked       <= 1'b0;
      out_of_range <= 1'b0;
      enable       <= 1'b0;
      precharge    <= 1'b1;
      integrate    <= 1'b0;
      chop         <= 1'b0;
      strobe       <= 1'b0;
      sense        <= 1'b0;
      tap          <= 1'b0;
      zero_check   <= 1'b0;
      supply       <= 2'b01;
    end else if (take && state == SEARCH) begin
      // Restart from the MSB, with the supply reading of this calibration's wake
      state      <= SEARCH;
      count      <= '0;
      trial      <= 6'b100000;
      code       <= 6'd32;
      precharge  <= 1'b1;
      integrate  <= 1'b0;
      chop       <= 1'b0;
      strobe     <= 1'b0;
      zero_check <= 1'b0;
    end else if (take && state != WAKE) begin
      // Wake the replica and comparator, and read the supply
      state        <= WAKE;
      count        <= '0;
      locked       <= 1'b0;
      out_of_range <= 1'b0;
      enable       <= 1'b1;
      precharge    <= 1'b1;
      integrate    <= 1'b0;
      chop         <= 1'b0;
      strobe       <= 1'b0;
      sense        <= 1'b1;
      tap          <= 1'b0;
    end else begin
      unique case (state)
        IDLE: ;
        WAKE: begin
          strobe <= (count + 5'd1) == WAKE_LOW_STROBE || (count + 5'd1) == WAKE_HIGH_STROBE;
          if (count == WAKE_LOW_STROBE) begin
            supply[0] <= slow;
            tap     <= 1'b1;
          end
          if (count == WAKE_HIGH_STROBE) begin
            supply[1] <= slow;
            sense   <= 1'b0;
            tap     <= 1'b0;
          end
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
          chop      <= (count + 5'd1) == PHASE_CHOP;
          strobe    <= (count + 5'd1) == PHASE_COMPARE;
          if (count == PHASE_COMPARE) begin
            count     <= '0;
            precharge <= 1'b1;
            if (zero_check) begin
              // Code 0 still fast leaves the filter above its edge
              zero_check   <= 1'b0;
              out_of_range <= ~slow;
              trim         <= trim_for(code[5:3], supply);
              state        <= SETTLE;
              enable       <= 1'b0;
            end else begin
              // Decide the trial bit
              trial <= trial >> 1;
              code  <= decided | (trial >> 1);
              if (trial[0] && decided == 6'd0) begin
                zero_check <= 1'b1;
              end else if (trial[0]) begin
                // Code 63 still slow leaves the filter below its edge. The replica's tails
                // leave the shared gate line here, so the final settle also absorbs their
                // switching kick. Its capacitors wait on the references, so that they never
                // float.
                out_of_range <= (decided == 6'd63);
                trim         <= trim_for(decided[5:3], supply);
                state        <= SETTLE;
                enable       <= 1'b0;
              end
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
