// Self-checking bench of krel_cal around the replica and comparator model.
`timescale 1ns / 1ps

module krel_cal_tb;

  // LIMITS
  localparam real PERIOD_NS   = 40.0;   // 25 MHz
  localparam int  LOCK_LIMIT  = 64;     // cycles from the release of rst_n to locked

  // DESIGNED LOCK TIMES
  // Cycles to locked, counted from the release of rst_n or from the rise of cal_req
  localparam int  POWER_UP_CYCLES = 56;  // 2 synchroniser, 1 take, 8 wake, 42 search, 3 settle
  localparam int  REQUEST_CYCLES  = 57;  // 3 synchroniser and edge, 1 take, then as above
  localparam int  RESTART_CYCLES  = 49;  // a request in a search skips the wake
  localparam int  ZERO_CYCLES     = 7;   // one more integration when the search ends at code 0
  localparam int  WAIT_LIMIT  = 100;    // cycles to wait for a lock before giving up
  localparam int  CYCLE_LIMIT = 20000;  // whole bench

  // PORTS
  logic       clk;
  logic       rst_n;
  logic       cal_req;
  logic       slow;
  logic [5:0] code;
  logic [4:0] trim;
  logic       locked;
  logic       out_of_range;
  logic       enable;
  logic       precharge;
  logic       integrate;
  logic       chop;
  logic       strobe;
  logic       sense;
  logic       tap;

  // Every port by its own name
  krel_cal dut (.*);

  krel_replica_model #(.PERIOD_NS(PERIOD_NS)) replica (
    .code      (code),
    .enable    (enable),
    .precharge (precharge),
    .integrate (integrate),
    .chop      (chop),
    .strobe    (strobe),
    .sense     (sense),
    .tap       (tap),
    .slow      (slow)
  );

  // LOSS TRIM TABLE
  // The logic's table, one entry per eighth of the code range in each supply band
  function automatic int expected_trim(input int locked_code, input int band);
    int table_entries [3][8];
    table_entries = '{'{3, 8, 6, 11, 9, 13, 17, 28},
                      '{2, 4, 4, 5, 7, 9, 12, 14},
                      '{1, 2, 3, 4, 5, 6, 9, 12}};
    expected_trim = table_entries[band][locked_code / 8];
  endfunction

  // CLOCK
  initial begin
    clk = 1'b0;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  // EVENT COUNTERS
  int unsigned cycles        = 0;  // every clock cycle, for the watchdog
  int unsigned since_release = 0;  // rising clock edges since rst_n rose
  int unsigned since_request = 0;  // rising clock edges since cal_req rose
  int unsigned calibrations  = 0;  // rises of enable
  int unsigned searches      = 0;  // integrations at code 32, the first trial of a search
  int unsigned integrations  = 0;
  int unsigned search_steps  = 0;  // integrations since the last search started
  int unsigned locks         = 0;
  int unsigned unlocks       = 0;
  int unsigned gated_edges   = 0;
  int unsigned lock_cycles   = 0;  // since_release at the last rise of locked
  int unsigned relock_cycles = 0;  // since_request at the last rise of locked
  int unsigned late_steps    = 0;  // integrations between a request and the next search
  bit          awaiting      = 0;  // a request has come and no search has started since

  always @(posedge clk) begin
    cycles++;
    if (rst_n === 1'b1) since_release++;
    since_request++;
    if (cycles >= CYCLE_LIMIT) begin
      $display("TIMEOUT after %0d clock cycles", cycles);
      $fatal(1, "logic bench timed out");
    end
  end

  always @(negedge rst_n) since_release = 0;
  always @(posedge cal_req) begin
    since_request = 0;
    late_steps    = 0;
    awaiting      = 1'b1;
  end

  always @(posedge enable) calibrations++;
  always @(posedge locked) begin
    locks++;
    lock_cycles   = since_release;
    relock_cycles = since_request;
  end
  always @(negedge locked) unlocks++;
  always @(posedge dut.gated_clk) gated_edges++;

  // The code is read 1 ps into the integration, after that edge's updates.
  always @(posedge integrate) begin
    #0.001;
    integrations++;
    if (code === 6'd32) begin
      searches++;
      search_steps = 0;
      awaiting     = 1'b0;
    end else if (awaiting) begin
      late_steps++;
    end
    search_steps++;
  end

  // CHECKS
  int unsigned failures   = 0;
  int unsigned cases      = 0;
  int unsigned lock_least = 1000;
  int unsigned lock_most  = 0;
  string       case_name  = "setup";

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic start_case(input string name);
    case_name = name;
    cases++;
  endtask

  // Threshold at a real code position, offset in mV, comparator delay in ns
  task automatic set_replica(input real position, input real offset, input real delay,
                             input int intended);
    replica.configure(position, offset, delay);
    check(replica.expected_code() == intended,
          $sformatf("the model locks at %0d, the case intends %0d",
                    replica.expected_code(), intended));
  endtask

  // Wait for the next rise of locked
  task automatic wait_lock(output bit seen);
    int unsigned start;
    start = locks;
    seen  = 1'b0;
    for (int cycle = 0; cycle < WAIT_LIMIT && !seen; cycle++) begin
      @(posedge clk);
      #1;
      seen = (locks != start);
    end
    check(seen, $sformatf("no lock within %0d cycles", WAIT_LIMIT));
  endtask

  task automatic wait_cycles(input int count, input real phase);
    repeat (count) @(posedge clk);
    #(phase);
  endtask

  // Wait for count more rises of strobe in a search, integrate or enable. It returns 1 ns
  // after the clock edge of the last one. The wake's supply readings are not counted.
  typedef enum {STROBES, INTEGRATIONS, CALIBRATIONS} counted_t;

  function automatic int unsigned counted(input counted_t which);
    case (which)
      STROBES:      counted = replica.strobes - replica.supply_strobes;
      INTEGRATIONS: counted = integrations;
      default:      counted = calibrations;
    endcase
  endfunction

  task automatic wait_for(input counted_t which, input int count);
    int unsigned start;
    start = counted(which);
    for (int cycle = 0; cycle < WAIT_LIMIT && counted(which) < start + count; cycle++) begin
      @(posedge clk);
      #1;
    end
    check(counted(which) >= start + count, $sformatf("fewer than %0d %s", count, which.name()));
  endtask

  // rst_n falls and rises between clock edges
  task automatic reset_release(input int low_cycles, input real phase);
    @(posedge clk);
    #(7.3);
    rst_n = 1'b0;
    wait_cycles(low_cycles, phase);
    check(locked === 1'b0 && enable === 1'b0 && integrate === 1'b0 && chop === 1'b0
          && strobe === 1'b0 && out_of_range === 1'b0 && sense === 1'b0 && tap === 1'b0,
          "outputs not at their reset values while rst_n is low");
    check(code === 6'd32, "code not at 32 while rst_n is low");
    rst_n = 1'b1;
  endtask

  task automatic request(input real high_ns);
    cal_req = 1'b1;
    #(high_ns);
    cal_req = 1'b0;
  endtask

  // The locked state, with lock_cycles counted from the event that started the calibration
  // A search that ends at code 0 integrates once more there.
  task automatic check_lock(input int expected, input int unsigned taken,
                            input int unsigned designed);
    int unsigned steps;
    bit          outside;
    steps   = (expected == 0) ? 7 : 6;
    outside = (expected == 63) || (expected == 0 && replica.zero_fast());
    if (expected == 0) designed += ZERO_CYCLES;
    check(locked === 1'b1, "locked is not high");
    check(code === 6'(expected), $sformatf("code %0d, expected %0d", code, expected));
    check(out_of_range === outside, $sformatf("out_of_range %b, expected %b", out_of_range,
                                              outside));
    check(trim === 5'(expected_trim(expected, replica.expected_band())),
          $sformatf("trim %0d, expected %0d", trim,
                    expected_trim(expected, replica.expected_band())));
    check(replica.supply_read === {replica.expected_band() == 2, replica.expected_band() >= 1},
          $sformatf("supply readings %b in band %0d", replica.supply_read,
                    replica.expected_band()));
    check(enable === 1'b0 && precharge === 1'b1 && integrate === 1'b0 && chop === 1'b0
          && strobe === 1'b0 && sense === 1'b0, "replica not idle after lock");
    check(search_steps == steps, $sformatf("last search took %0d integrations", search_steps));
    check(taken <= LOCK_LIMIT, $sformatf("lock took %0d cycles", taken));
    check(taken == designed, $sformatf("lock took %0d cycles, designed %0d", taken, designed));
    $display("CASE %s: code %0d, expected %0d, trim %0d, out_of_range %b, lock in %0d cycles",
             case_name, code, expected, trim, out_of_range, taken);
  endtask

  task automatic note_lock(input int unsigned taken);
    if (taken < lock_least) lock_least = taken;
    if (taken > lock_most) lock_most = taken;
  endtask

  // Counts since the mark, checked as whole calibrations and searches
  int unsigned mark_calibrations, mark_searches, mark_locks, mark_unlocks, mark_readings;

  task automatic mark();
    mark_readings     = replica.supply_strobes;
    mark_calibrations = calibrations;
    mark_searches     = searches;
    mark_locks        = locks;
    mark_unlocks      = unlocks;
  endtask

  task automatic check_runs(input int unsigned expected_calibrations,
                            input int unsigned expected_searches);
    check(calibrations - mark_calibrations == expected_calibrations,
          $sformatf("%0d calibrations", calibrations - mark_calibrations));
    check(searches - mark_searches == expected_searches,
          $sformatf("%0d searches", searches - mark_searches));
    check(replica.supply_strobes - mark_readings == 2 * expected_calibrations,
          $sformatf("%0d supply readings", replica.supply_strobes - mark_readings));
  endtask

  // Nothing moves after lock, and the gated clock stands still
  task automatic check_quiet(input int count);
    int unsigned before_calibrations, before_integrations, before_strobes;
    int unsigned before_edges, before_unlocks;
    logic [5:0]  before_code;
    logic [4:0]  before_trim;
    before_calibrations = calibrations;
    before_integrations = integrations;
    before_strobes      = replica.strobes;
    before_edges        = gated_edges;
    before_unlocks      = unlocks;
    before_code         = code;
    before_trim         = trim;
    repeat (count) @(posedge clk);
    #1;
    check(calibrations == before_calibrations && integrations == before_integrations
          && replica.strobes == before_strobes, "replica activity after lock");
    check(gated_edges == before_edges,
          $sformatf("%0d gated clock edges after lock", gated_edges - before_edges));
    check(unlocks == before_unlocks && locked === 1'b1, "locked fell after lock");
    check(code === before_code && trim === before_trim, "code or trim moved after lock");
  endtask

  // POWER-UP LOCK
  task automatic power_up(input string name, input real position, input real offset,
                          input real delay, input int expected, input real phase);
    bit seen;
    start_case(name);
    set_replica(position, offset, delay, expected);
    reset_release(3, phase);
    mark();
    wait_lock(seen);
    check_lock(expected, lock_cycles, POWER_UP_CYCLES);
    note_lock(lock_cycles);
    check_runs(1, 1);
    check_quiet(100);
  endtask

  // REQUEST AFTER LOCK
  task automatic request_after_lock();
    bit seen;
    power_up("power-up before a request", 20.5, 0.0, 6.0, 20, 13.1);
    start_case("request after lock");
    set_replica(45.5, 0.5, 8.0, 45);
    mark();
    wait_cycles(2, 17.1);
    request(85.3);
    wait_lock(seen);
    check_lock(45, relock_cycles, REQUEST_CYCLES);
    check(unlocks - mark_unlocks == 1, "locked did not fall once");
    check(late_steps == 0, $sformatf("%0d integrations before the search", late_steps));
    check_runs(1, 1);
    check_quiet(150);
  endtask

  // REQUEST DURING A SEARCH
  // The threshold moves with the request, so bits kept from the first search show.
  task automatic request_mid_search();
    bit seen;
    start_case("request mid-search");
    set_replica(10.5, 0.0, 6.0, 10);
    reset_release(3, 29.6);
    mark();
    wait_for(STROBES, 2);
    wait_cycles(1, 11.2);
    set_replica(50.5, -0.4, 6.0, 50);
    request(85.3);
    wait_lock(seen);
    check_lock(50, relock_cycles, RESTART_CYCLES);
    // The bit in flight when the request is taken may still integrate.
    check(!awaiting && late_steps <= 1,
          $sformatf("%0d integrations between the request and the restart", late_steps));
    // One calibration holds the first search and its restart.
    check_runs(1, 2);
    check_quiet(150);
  endtask

  // REQUEST DURING WAKE-UP
  // The search that follows the wake-up starts after the request, so it serves it.
  task automatic request_during_wake();
    bit seen;
    start_case("request during wake-up");
    set_replica(50.5, 0.0, 6.0, 50);
    reset_release(3, 2.9);
    mark();
    wait_for(CALIBRATIONS, 1);
    wait_cycles(1, 22.4);
    request(91.7);
    wait_lock(seen);
    check_lock(50, lock_cycles, POWER_UP_CYCLES);
    note_lock(lock_cycles);
    check_runs(1, 1);
    check_quiet(150);
  endtask

  // REQUEST DURING THE FINAL SETTLE
  // The search ended before the request, so a second calibration must follow.
  task automatic request_during_settle();
    start_case("request during the final settle");
    set_replica(17.5, 0.0, 6.0, 17);
    reset_release(3, 19.3);
    mark();
    wait_for(STROBES, 5);
    wait_for(INTEGRATIONS, 1);
    #(4.3);
    set_replica(52.5, 0.0, 6.0, 52);
    request(88.8);
    wait_cycles(120, 3.3);
    check(locks - mark_locks == 1, $sformatf("%0d locks", locks - mark_locks));
    check_lock(52, relock_cycles, REQUEST_CYCLES);
    check_runs(2, 2);
  endtask

  // REQUEST HELD PAST A WHOLE CALIBRATION
  task automatic request_held();
    power_up("power-up before a held request", 45.5, 0.0, 6.0, 45, 31.7);
    start_case("request held past a calibration");
    set_replica(12.5, 1.0, 12.0, 12);
    mark();
    wait_cycles(1, 9.6);
    cal_req = 1'b1;
    wait_cycles(130, 26.2);
    check(locks - mark_locks == 1, $sformatf("%0d locks while cal_req was high",
                                               locks - mark_locks));
    check_lock(12, relock_cycles, REQUEST_CYCLES);
    cal_req = 1'b0;
    check_quiet(150);
    check_runs(1, 1);
  endtask

  // CAL_REQ HIGH THROUGH THE RELEASE OF RST_N
  task automatic request_through_reset();
    start_case("cal_req high through reset release");
    set_replica(40.5, 0.0, 6.0, 40);
    wait_cycles(1, 35.2);
    cal_req = 1'b1;
    reset_release(3, 18.3);
    mark();
    wait_cycles(100, 4.4);
    cal_req = 1'b0;
    check(locks - mark_locks == 1, $sformatf("%0d locks", locks - mark_locks));
    check_lock(40, lock_cycles, POWER_UP_CYCLES);
    note_lock(lock_cycles);
    check_quiet(150);
    check_runs(1, 1);
  endtask

  // RST_N PULSED DURING A SEARCH
  task automatic reset_mid_search();
    bit seen;
    start_case("rst_n pulsed mid-search");
    set_replica(40.5, 0.0, 6.0, 40);
    reset_release(3, 8.8);
    wait_for(STROBES, 3);
    wait_cycles(1, 3.7);
    set_replica(5.5, 0.0, 6.0, 5);
    rst_n = 1'b0;
    #1;
    check(locked === 1'b0 && enable === 1'b0 && integrate === 1'b0 && strobe === 1'b0,
          "outputs not at their reset values while rst_n is low");
    check(code === 6'd32, "code not at 32 while rst_n is low");
    #(56.3);
    rst_n = 1'b1;
    mark();
    wait_lock(seen);
    check_lock(5, lock_cycles, POWER_UP_CYCLES);
    note_lock(lock_cycles);
    check_runs(1, 1);
    check_quiet(150);
  endtask

  // A request on its way through the synchroniser when rst_n falls is dropped.
  task automatic reset_drops_request();
    start_case("rst_n pulsed with a request pending");
    set_replica(25.5, 0.0, 6.0, 25);
    reset_release(3, 24.1);
    wait_for(STROBES, 2);
    wait_cycles(2, 6.5);
    cal_req = 1'b1;
    #(PERIOD_NS * 1.4);
    rst_n = 1'b0;
    #(31.0);
    cal_req = 1'b0;
    wait_cycles(3, 15.9);
    rst_n = 1'b1;
    mark();
    wait_cycles(200, 1.0);
    check(locks - mark_locks == 1, $sformatf("%0d locks", locks - mark_locks));
    check_lock(25, lock_cycles, POWER_UP_CYCLES);
    note_lock(lock_cycles);
    check_runs(1, 1);
  endtask

  // SUPPLY BANDS
  // Each band's table entry, the low band at two codes. The supply moves between the
  // calibrations, so a kept reading would show.
  task automatic supply_band(input string name, input real volts, input real position,
                             input int expected);
    replica.set_supply(volts);
    power_up(name, position, 0.0, 6.0, expected, 15.3);
    replica.set_supply(1.2);
  endtask

  // SEQUENCE
  initial begin
    // The logic starts in an unknown state, with rst_n not yet asserted.
    rst_n   = 1'b1;
    cal_req = 1'b0;
    check(replica.first_step_pct() < 2.0,
          $sformatf("first code step of the model %0.2f %%", replica.first_step_pct()));
    #(13.0);

    // Every case runs with an offset in the replica's OTAs. At 2.5 mV it would move the lock
    // by several codes, so a missing or unequal chop shows in the code.
    replica.set_replica_offset(2.5);

    // Threshold at and near the ends and the middle of the range
    power_up("threshold 0",          0.5,  0.0,  6.0,  0, 21.9);
    power_up("threshold 1",          1.5,  0.8,  6.0,  1,  5.3);
    power_up("threshold 30",        30.5,  0.0,  6.0, 30, 33.1);
    power_up("threshold 31",        31.5, -0.9, 14.0, 31, 14.6);
    power_up("threshold 32",        32.5,  0.0,  3.0, 32, 27.8);
    power_up("threshold 33",        33.5,  1.1,  6.0, 33,  9.4);
    power_up("threshold 62",        62.5,  0.0, 14.0, 62, 38.2);
    power_up("threshold 63",        63.5, -0.3,  6.0, 63, 17.7);
    power_up("all fast",            -2.0,  0.0,  6.0,  0, 25.1);
    power_up("all slow",            80.0,  0.0,  6.0, 63,  1.9);
    power_up("offset raises code",  31.5,  6.0,  8.0, 33, 12.2);
    power_up("offset lowers code",  32.5, -7.0,  8.0, 29, 36.4);

    // Larger offsets of the replica's OTAs, which the chop cancels
    replica.set_replica_offset(12.0);
    power_up("replica offset high", 31.5,  0.0,  6.0, 31, 19.4);
    replica.set_replica_offset(-12.0);
    power_up("replica offset low",  22.5,  0.0,  6.0, 22,  7.7);
    replica.set_replica_offset(2.5);

    // Supply readings in the wake cycles
    supply_band("supply 1.08 V",  1.08, 54.5, 54);
    supply_band("supply 1.10 V",  1.10, 12.5, 12);
    supply_band("supply 1.20 V",  1.20, 44.5, 44);
    supply_band("supply 1.30 V",  1.30, 54.5, 54);
    supply_band("supply 1.32 V",  1.32,  6.5,  6);

    // Requests and resets
    request_after_lock();
    request_mid_search();
    request_during_wake();
    request_during_settle();
    request_held();
    request_through_reset();
    reset_mid_search();
    reset_drops_request();

    // SUMMARY
    case_name = "model";
    check(replica.violations == 0,
          $sformatf("%0d protocol violations seen by the model", replica.violations));
    $display("violations %0d", replica.violations);
    $display("lock_cycles %0d %0d", lock_least, lock_most);
    $display("cases %0d", cases);
    $display("failures %0d", failures);
    $finish;
  end

endmodule
