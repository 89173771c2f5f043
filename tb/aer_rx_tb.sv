// Self-checking testbench of aer_rx against a transaction-level model of the four-phase handshake.
`timescale 1ps / 1ps

module aer_rx_tb;

  // SETTINGS
  localparam int COUNT_WIDTH = 8;
  localparam longint HALF_PERIOD = 50_000;  // 10 MHz
  localparam int SEED_COUNT = 3;
  localparam int WRAP_TRANSACTIONS = 700;  // no resets, so both counters wrap
  localparam int MIXED_TRANSACTIONS = 400;
  localparam int LATENCY_MIN = 2;  // clock edges from a request edge to the ack edge
  localparam int LATENCY_MAX = 4;
  localparam int WAIT_EDGES = 12;  // the driver gives up on an ack after this many edges
  localparam int EDGE_LIMIT = 200_000;
  localparam int PRINT_LIMIT = 50;

  // DESIGN UNDER TEST
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic req_on_n = 1'b1;
  logic req_off_n = 1'b1;
  logic ack;
  logic [COUNT_WIDTH-1:0] on_count, off_count;

  aer_rx #(
      .COUNT_WIDTH(COUNT_WIDTH)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .req_on_n(req_on_n),
      .req_off_n(req_off_n),
      .ack(ack),
      .on_count(on_count),
      .off_count(off_count)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // FAILURE LOG
  // Each check reports at most once per transaction, so one slip gives one line, not one per cycle.
  typedef enum int {
    CHECK_EARLY,
    CHECK_LATE,
    CHECK_SPURIOUS,
    CHECK_DROPPED,
    CHECK_RESET,
    CHECK_COUNT,
    CHECK_KINDS
  } check_t;

  int failures = 0;
  int seed_index = 0;
  int transaction = 0;
  bit reported[CHECK_KINDS];

  task automatic fail(input check_t check, input string message);
    if (!reported[check]) begin
      reported[check] = 1'b1;
      failures++;
      if (failures <= PRINT_LIMIT)
        $display("FAIL at %0t ps, seed %0d, transaction %0d: %s", $time, seed_index, transaction,
                 message);
    end
  endtask

  task automatic start_transaction();
    transaction++;
    foreach (reported[i]) reported[i] = 1'b0;
  endtask

  // REFERENCE MODEL
  // Four-phase rule: a request from idle raises ack and is counted once, on its own line, when ack
  // rises. Ack falls only after every request line is released. A request that goes low while ack
  // is high belongs to the handshake in progress: it keeps ack high until it is released and is not
  // counted, because a real pixel keeps its pull-downs off while ack holds it in reset. Reset
  // clears both counts, and a request still held when reset ends is a new event.
  typedef enum int {
    IDLE,
    RISING,
    HIGH,
    FALLING,
    IN_RESET
  } phase_t;

  phase_t phase = IN_RESET;
  int edges = 0;  // clock edges since the request or release that opened the phase
  bit pending_on, pending_off;  // lines counted when ack rises
  logic [COUNT_WIDTH-1:0] model_on = '0, model_off = '0;

  // The driver asks only from idle, unless a late ack has already been reported.
  function automatic void model_request(input bit on, input bit off);
    phase = RISING;
    edges = 0;
    pending_on = on;
    pending_off = off;
  endfunction

  function automatic void model_release();
    phase = FALLING;
    edges = 0;
  endfunction

  function automatic void model_reset();
    phase = IN_RESET;
    model_on = '0;
    model_off = '0;
  endfunction

  function automatic void model_reset_end(input bit on, input bit off);
    phase = IDLE;
    if (on || off) model_request(on, off);
  endfunction

  // MONITOR
  // Sampled 1 ps after each rising edge, once the design's flops have settled.
  int edge_total = 0;

  always @(posedge clk) begin
    #1;
    edge_total++;
    if (edge_total > EDGE_LIMIT) $fatal(1, "edge limit of %0d reached", EDGE_LIMIT);

    case (phase)
      IN_RESET: begin
        if (ack !== 1'b0) fail(CHECK_RESET, $sformatf("ack is %b in reset", ack));
        if (on_count !== '0 || off_count !== '0)
          fail(CHECK_RESET, $sformatf("counts %0d and %0d in reset", on_count, off_count));
      end
      IDLE: if (ack !== 1'b0) fail(CHECK_SPURIOUS, $sformatf("ack is %b with no request", ack));
      RISING: begin
        edges++;
        if (ack === 1'b1) begin
          if (edges < LATENCY_MIN) fail(CHECK_EARLY, $sformatf("ack rose at edge %0d after the request", edges));
          model_on += pending_on;
          model_off += pending_off;
          phase = HIGH;
        end else if (ack !== 1'b0) begin
          fail(CHECK_LATE, $sformatf("ack is %b after a request", ack));
        end else if (edges >= LATENCY_MAX) begin
          fail(CHECK_LATE, $sformatf("no ack %0d edges after the request", edges));
        end
      end
      HIGH:
      if (ack !== 1'b1)
        fail(CHECK_DROPPED, $sformatf(
             "ack is %b while request lines are %b%b", ack, req_on_n, req_off_n));
      FALLING: begin
        edges++;
        if (ack === 1'b0) begin
          if (edges < LATENCY_MIN) fail(CHECK_EARLY, $sformatf("ack fell at edge %0d after the release", edges));
          phase = IDLE;
        end else if (edges >= LATENCY_MAX) begin
          fail(CHECK_LATE, $sformatf("ack is %b %0d edges after the release", ack, edges));
        end
      end
      default: ;
    endcase

    // A count that went wrong is taken over from the design, so every transaction is judged alone.
    if (phase != IN_RESET && (on_count !== model_on || off_count !== model_off)) begin
      fail(CHECK_COUNT, $sformatf("counts %0d and %0d, model %0d and %0d", on_count, off_count,
                                  model_on, model_off));
      model_on  = on_count;
      model_off = off_count;
    end
  end

  // RANDOM DRAWS
  integer seed_state;

  function automatic int draw(input int low, input int high);
    return low + int'($unsigned($random(seed_state)) % (high - low + 1));
  endfunction

  // The driver never moves a line within 3 ps of a clock edge, so Icarus has no race to settle.
  task automatic pause(input longint delay);
    longint finish;
    longint phase_ps;
    finish = $time + delay;
    phase_ps = finish % HALF_PERIOD;
    if (phase_ps < 3) delay += 3 - phase_ps;
    else if (phase_ps > HALF_PERIOD - 3) delay += HALF_PERIOD - phase_ps + 3;
    #(delay);
  endtask

  task automatic pause_random(input int max_periods);
    pause(longint'(draw(0, max_periods * 1000)) * (2 * HALF_PERIOD) / 1000);
  endtask

  task automatic wait_ack(input logic level);
    for (int i = 0; i < WAIT_EDGES && ack !== level; i++) begin
      @(posedge clk);
      #2;
    end
  endtask

  // PIXEL-LIKE DRIVER
  // Holds its lines until ack answers, then releases them and waits for ack to fall.
  task automatic after_release();
    if (req_on_n && req_off_n) model_release();
    else if (draw(0, 2) != 0) pause_random(3);
  endtask

  task automatic release_lines();
    bit on_first;
    on_first = draw(0, 1);
    for (int step = 0; step < 2; step++) begin
      if ((step == 0) == on_first && !req_on_n) begin
        req_on_n = 1'b1;
        after_release();
      end else if ((step == 0) != on_first && !req_off_n) begin
        req_off_n = 1'b1;
        after_release();
      end
    end
  endtask

  task automatic handshake(input bit on, input bit off, input bit late);
    bit late_on, late_off;
    start_transaction();
    pause_random(3);

    req_on_n  = !on;
    req_off_n = !off;
    model_request(on, off);
    wait_ack(1'b1);
    pause_random(2);

    late_on  = late && !on;
    late_off = late && !off;
    if (late_on) req_on_n = 1'b0;
    if (late_off) req_off_n = 1'b0;
    if (late) pause_random(2);

    release_lines();
    wait_ack(1'b0);
  endtask

  task automatic reset_with_request(input bit on, input bit off);
    bit held_on, held_off;
    start_transaction();
    pause_random(3);

    req_on_n  = !on;
    req_off_n = !off;
    if (on || off) model_request(on, off);
    pause_random(6);

    rst_n = 1'b0;
    model_reset();
    pause_random(4);
    if (draw(0, 1)) begin
      req_on_n  = 1'b1;
      req_off_n = 1'b1;
      pause_random(2);
    end
    held_on  = !req_on_n;
    held_off = !req_off_n;
    rst_n = 1'b1;
    model_reset_end(held_on, held_off);

    if (held_on || held_off) begin
      wait_ack(1'b1);
      pause_random(2);
      req_on_n  = 1'b1;
      req_off_n = 1'b1;
      model_release();
      wait_ack(1'b0);
    end
    pause_random(4);
  endtask

  int kind_total[9];

  task automatic random_transaction(input bit with_resets);
    int kind;
    kind = draw(0, with_resets ? 99 : 79);
    kind_total[kind < 20 ? 0 : kind < 40 ? 1 : kind < 55 ? 2 : kind < 67 ? 3 : kind < 80 ? 4 :
               kind < 86 ? 5 : kind < 92 ? 6 : kind < 97 ? 7 : 8]++;
    if (kind < 20) handshake(1'b1, 1'b0, 1'b0);
    else if (kind < 40) handshake(1'b0, 1'b1, 1'b0);
    else if (kind < 55) handshake(1'b1, 1'b1, 1'b0);
    else if (kind < 67) handshake(1'b1, 1'b0, 1'b1);
    else if (kind < 80) handshake(1'b0, 1'b1, 1'b1);
    else if (kind < 86) reset_with_request(1'b1, 1'b0);
    else if (kind < 92) reset_with_request(1'b0, 1'b1);
    else if (kind < 97) reset_with_request(1'b1, 1'b1);
    else reset_with_request(1'b0, 1'b0);
  endtask

  // SEQUENCE
  int seeds[SEED_COUNT] = '{11, 2024, 77001};

  initial begin
    for (int s = 0; s < SEED_COUNT; s++) begin
      seed_index = seeds[s];
      seed_state = seeds[s];
      transaction = 0;

      rst_n = 1'b0;
      req_on_n = 1'b1;
      req_off_n = 1'b1;
      model_reset();
      pause(3 * 2 * HALF_PERIOD + 1234);
      rst_n = 1'b1;
      model_reset_end(1'b0, 1'b0);
      pause(2 * 2 * HALF_PERIOD);

      repeat (WRAP_TRANSACTIONS) random_transaction(1'b0);
      repeat (MIXED_TRANSACTIONS) random_transaction(1'b1);
      pause(6 * 2 * HALF_PERIOD);
    end

    $display("transactions: %0d over %0d seeds, %0d clock edges", SEED_COUNT * (WRAP_TRANSACTIONS +
             MIXED_TRANSACTIONS), SEED_COUNT, edge_total);
    $display("ON %0d, OFF %0d, both %0d, ON then OFF under ack %0d, OFF then ON under ack %0d",
             kind_total[0], kind_total[1], kind_total[2], kind_total[3], kind_total[4]);
    $display("reset held over ON %0d, OFF %0d, both %0d, none %0d", kind_total[5], kind_total[6],
             kind_total[7], kind_total[8]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
