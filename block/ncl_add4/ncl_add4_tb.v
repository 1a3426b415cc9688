// ncl_add4_tb: a 4-phase producer and consumer around ncl_add4, with checks on the handshake.
//
// The producer sends every (a, b, ci) once (512 tokens) in a fixed-seed shuffled order; each DATA and
// each NULL wavefront goes onto the input rails one rail per time step, in a shuffled rail order, with
// fixed-seed random delays. The consumer checks each complete DATA output against the token sent that
// many tokens before (a FIFO) and acknowledges with ki, again after random delays. The delays change
// regime every 64 tokens (both fast, slow consumer, slow producer, each at random) so that the pipeline
// both fills up and runs dry.
//
// Checks (each counts its own errors):
//   value      a complete output {co, s} differs from a + b + ci of the matching token
//   in_flight  the tokens sent but not consumed exceed BOUND, or a token comes out that was never sent
//   rails      both rails of an output bit high, or an output rail or ko X/Z after reset
//   stable     an output rail rises while ki = 0 or falls while ki = 1: a DATA value changed or was
//              withdrawn before the consumer acknowledged it, or DATA came out before it was asked for
//   end        the run did not end with exactly TOKENS tokens consumed, the block drained to NULL and
//              ko = 1, or the watchdog found no token consumed for STALL_NS of simulated time
//
// Summary, one line:
//   ncl_add4_tb: tokens=<consumed> expected=<TOKENS> errors=<sum of err_*> err_value=.. err_in_flight=..
//                err_rails=.. err_stable=.. err_end=.. max_in_flight=<K> bound=<BOUND> sim_ns=<t>
//                first=<check that failed first, or none> PASS|FAIL
// and for each check its first MAX_MESSAGES errors as lines "ncl_add4_tb: error <check> at <t> ps: ...".
`timescale 1ns/1ps
module ncl_add4_tb;
  parameter SEED = 1017;            // the token order and every delay follow from it
  parameter STALL_NS = 2000;        // watchdog: over ten times the slowest token cycle the delays below give
  parameter QUIET_NS = 500;         // after the last token: time for anything more to come out
  parameter MAX_MESSAGES = 10;      // error lines printed per check
  localparam TOKENS = 512;          // every (a, b, ci): 2^(4 + 4 + 1)
  localparam BITS_IN = 9;           // rail pairs in:  a0..a3, b0..b3, ci
  localparam BITS_OUT = 5;          // rail pairs out: s0..s3, co

  // Bound on tokens in flight (sent by the producer, not yet checked by the consumer).
  // Three registers r0, r1, r2 of TH22 rails, each acknowledged by the completion of the next one (r2
  // by ki). In 4-phase every DATA wavefront is followed by a NULL wavefront, so two DATA tokens never
  // sit in adjacent registers. The producer starts token k+2 only after ko rose after token k+1, i.e.
  // r0 returned to NULL after k+1; that needs ko1 = 0, r1 holding k+1; r1 took k+1 only when ko2 = 1,
  // r2 back at NULL after k; that needs ki = 0 after k, which the consumer gives only after checking k.
  // So when k+2 is sent, k is consumed: at most 2 tokens in flight, k+1 between the inputs and r1 and
  // k in r1 or r2 (floor(N/2) + 1 for N = 3 registers). A slow consumer reaches it.
  localparam REGISTERS = 3;
  localparam BOUND = REGISTERS / 2 + 1;

  reg rst, ki;
  reg [BITS_IN-1:0] in_d0, in_d1;     // bit i: a[i] for i < 4, b[i-4] for 4 <= i < 8, ci for i = 8
  wire [BITS_OUT-1:0] out_d0, out_d1; // bit j: s[j] for j < 4, co for j = 4
  wire ko;

  ncl_add4 dut (
    .a0_d0(in_d0[0]), .a0_d1(in_d1[0]), .a1_d0(in_d0[1]), .a1_d1(in_d1[1]),
    .a2_d0(in_d0[2]), .a2_d1(in_d1[2]), .a3_d0(in_d0[3]), .a3_d1(in_d1[3]),
    .b0_d0(in_d0[4]), .b0_d1(in_d1[4]), .b1_d0(in_d0[5]), .b1_d1(in_d1[5]),
    .b2_d0(in_d0[6]), .b2_d1(in_d1[6]), .b3_d0(in_d0[7]), .b3_d1(in_d1[7]),
    .ci_d0(in_d0[8]), .ci_d1(in_d1[8]), .ki(ki), .rst(rst),
    .s0_d0(out_d0[0]), .s0_d1(out_d1[0]), .s1_d0(out_d0[1]), .s1_d1(out_d1[1]),
    .s2_d0(out_d0[2]), .s2_d1(out_d1[2]), .s3_d0(out_d0[3]), .s3_d1(out_d1[3]),
    .co_d0(out_d0[4]), .co_d1(out_d1[4]), .ko(ko));

  integer seed_order, seed_producer, seed_consumer;
  integer sent, consumed, max_in_flight;
  integer fifo [0:TOKENS-1];
  integer order [0:TOKENS-1];
  reg armed;     // reset released: the monitors judge from here on
  reg reported;

  // ---- fixed-seed randomness: one stream each for the order, the producer and the consumer -------
  localparam ORDER = 0, PRODUCER = 1, CONSUMER = 2;
  function integer uniform(input integer stream, input integer n);   // 0 .. n-1
    case (stream)
      ORDER:    uniform = $unsigned($random(seed_order)) % n;
      PRODUCER: uniform = $unsigned($random(seed_producer)) % n;
      default:  uniform = $unsigned($random(seed_consumer)) % n;
    endcase
  endfunction

  // Environment delay in ps, at least 1 ps so that no two inputs change in one time step.
  // slow: up to 20 ns, mostly over 1 ns; fast: mostly 1 ps, sometimes up to 1 ns.
  function integer delay_ps(input integer stream, input integer slow);
    integer pick;
    begin
      pick = uniform(stream, 8);
      if (slow)
        delay_ps = pick < 2 ? 1 + uniform(stream, 1000) : 1000 + uniform(stream, 19000);
      else
        delay_ps = pick < 5 ? 1 : 1 + uniform(stream, 1000);
    end
  endfunction

  // Regimes by token index: 0 both fast, 1 slow consumer, 2 slow producer, 3 each at random.
  function integer producer_slow(input integer k);
    producer_slow = ((k / 64) % 4 == 2) || ((k / 64) % 4 == 3 && uniform(PRODUCER, 2));
  endfunction
  function integer consumer_slow(input integer k);
    consumer_slow = ((k / 64) % 4 == 1) || ((k / 64) % 4 == 3 && uniform(CONSUMER, 2));
  endfunction

  task wait_ps(input integer ps);
    #(ps * 0.001);
  endtask

  // ---- error counts and the summary ------------------------------------------------------------
  localparam VALUE = 0, IN_FLIGHT = 1, RAILS = 2, STABLE = 3, END = 4, CHECKS = 5;
  integer errs [0:CHECKS-1];
  integer first;   // the check that failed first, -1 for none

  function [8*9-1:0] check_name(input integer check);
    case (check)
      VALUE:     check_name = "value";
      IN_FLIGHT: check_name = "in_flight";
      RAILS:     check_name = "rails";
      STABLE:    check_name = "stable";
      END:       check_name = "end";
      default:   check_name = "none";
    endcase
  endfunction

  // Counts an error of `check`; true while its messages are still to be printed.
  function count_error(input integer check);
    begin
      errs[check] = errs[check] + 1;
      if (first < 0) first = check;
      count_error = errs[check] <= MAX_MESSAGES;
    end
  endfunction

  task show_outputs(input integer check);
    $display("ncl_add4_tb: error %0s at %0t ps: token %0d, out d1=%b d0=%b ki=%b ko=%b",
             check_name(check), $realtime, consumed, out_d1, out_d0, ki, ko);
  endtask

  task summary;
    integer errors, c;
    begin
      if (!reported) begin
        reported = 1;
        errors = 0;
        for (c = 0; c < CHECKS; c = c + 1) errors = errors + errs[c];
        $display("ncl_add4_tb: tokens=%0d expected=%0d errors=%0d err_value=%0d err_in_flight=%0d err_rails=%0d err_stable=%0d err_end=%0d max_in_flight=%0d bound=%0d sim_ns=%0d first=%0s %0s",
                 consumed, TOKENS, errors, errs[VALUE], errs[IN_FLIGHT], errs[RAILS], errs[STABLE],
                 errs[END], max_in_flight, BOUND, $time, check_name(first),
                 errors == 0 && consumed == TOKENS ? "PASS" : "FAIL");
        $finish;
      end
    end
  endtask

  // ---- reset and token order -----------------------------------------------------------------------
  integer i, j, t;
  initial begin
    seed_order = SEED; seed_producer = SEED + 1; seed_consumer = SEED + 2;
    sent = 0; consumed = 0; max_in_flight = 0; first = -1;
    for (i = 0; i < CHECKS; i = i + 1) errs[i] = 0;
    armed = 0; reported = 0;
    for (i = 0; i < TOKENS; i = i + 1) order[i] = i;
    for (i = TOKENS - 1; i > 0; i = i - 1) begin   // Fisher-Yates
      j = uniform(ORDER, i + 1);
      t = order[i]; order[i] = order[j]; order[j] = t;
    end
    in_d0 = 0; in_d1 = 0; ki = 1; rst = 1;
    #10 rst = 0;
    #1 armed = 1;
  end

  // ---- producer ----------------------------------------------------------------------------------
  integer p_k, p_n, p_pos, p_tmp;
  integer rail_order [0:BITS_IN-1];
  task shuffle_rails;
    begin
      for (p_n = 0; p_n < BITS_IN; p_n = p_n + 1) rail_order[p_n] = p_n;
      for (p_n = BITS_IN - 1; p_n > 0; p_n = p_n - 1) begin
        p_pos = uniform(PRODUCER, p_n + 1);
        p_tmp = rail_order[p_n]; rail_order[p_n] = rail_order[p_pos]; rail_order[p_pos] = p_tmp;
      end
    end
  endtask

  task send(input integer token);
    begin
      fifo[sent % TOKENS] = token;
      sent = sent + 1;
      if (sent - consumed > max_in_flight) max_in_flight = sent - consumed;
      if (sent - consumed > BOUND)
        if (count_error(IN_FLIGHT)) show_outputs(IN_FLIGHT);
    end
  endtask

  initial begin : producer
    wait (armed === 1'b1);
    for (p_k = 0; p_k < TOKENS; p_k = p_k + 1) begin
      wait (ko === 1'b1);
      wait_ps(delay_ps(PRODUCER, producer_slow(p_k)));
      shuffle_rails;
      for (p_n = 0; p_n < BITS_IN; p_n = p_n + 1) begin
        p_pos = rail_order[p_n];
        if (p_n == 0) send(order[p_k]);   // in flight from its first rail on
        if (order[p_k] & (1 << p_pos)) in_d1[p_pos] = 1'b1; else in_d0[p_pos] = 1'b1;
        if (p_n < BITS_IN - 1) wait_ps(delay_ps(PRODUCER, producer_slow(p_k)) % 2000 + 1);
      end
      wait (ko === 1'b0);
      wait_ps(delay_ps(PRODUCER, producer_slow(p_k)));
      shuffle_rails;
      for (p_n = 0; p_n < BITS_IN; p_n = p_n + 1) begin
        p_pos = rail_order[p_n];
        in_d0[p_pos] = 1'b0; in_d1[p_pos] = 1'b0;   // only the high one of the two changes
        if (p_n < BITS_IN - 1) wait_ps(delay_ps(PRODUCER, producer_slow(p_k)) % 2000 + 1);
      end
    end
  end

  // ---- consumer ----------------------------------------------------------------------------------
  wire all_data = &(out_d0 | out_d1);
  wire all_null = ~|(out_d0 | out_d1);
  integer c_k, c_token, c_expect;

  task check_token;
    begin
      if (consumed >= sent) begin          // nothing was sent that this could be
        if (count_error(IN_FLIGHT)) show_outputs(IN_FLIGHT);
      end else begin
        c_token = fifo[consumed % TOKENS];
        c_expect = (c_token & 15) + ((c_token >> 4) & 15) + ((c_token >> 8) & 1);
        // a bit with both rails high is the rails monitor's error; its value means nothing
        if (!(|(out_d0 & out_d1)) && out_d1 !== c_expect[BITS_OUT-1:0])
          if (count_error(VALUE)) $display("ncl_add4_tb: error value at %0t ps: token %0d a=%0d b=%0d ci=%0d expected %0d, got %0d",
                   $realtime, consumed, c_token & 15, (c_token >> 4) & 15, (c_token >> 8) & 1, c_expect, out_d1);
      end
      consumed = consumed + 1;
    end
  endtask

  initial begin : consumer
    wait (armed === 1'b1);
    forever begin
      wait (all_data === 1'b1);
      c_k = consumed;
      check_token;
      wait_ps(delay_ps(CONSUMER, consumer_slow(c_k)));
      ki = 1'b0;
      wait (all_null === 1'b1);
      wait_ps(delay_ps(CONSUMER, consumer_slow(c_k)));
      ki = 1'b1;
    end
  end

  // ---- monitors on the outputs ------------------------------------------------------------------
  always @(out_d0 or out_d1 or ko)
    if (armed && (|(out_d0 & out_d1) || ^{out_d0, out_d1, ko} === 1'bx))
      if (count_error(RAILS)) show_outputs(RAILS);

  genvar g;
  generate
    for (g = 0; g < BITS_OUT; g = g + 1) begin : rail_watch
      always @(posedge out_d0[g] or posedge out_d1[g])
        if (armed && ki !== 1'b1)
          if (count_error(STABLE)) show_outputs(STABLE);
      always @(negedge out_d0[g] or negedge out_d1[g])
        if (armed && ki !== 1'b0)
          if (count_error(STABLE)) show_outputs(STABLE);
    end
  endgenerate

  // ---- end of run and watchdog ------------------------------------------------------------------
  initial begin : finish_after_last
    wait (consumed >= TOKENS);
    #(QUIET_NS);
    if (consumed != TOKENS || sent != TOKENS || all_null !== 1'b1 || ko !== 1'b1 || ki !== 1'b1)
      if (count_error(END)) $display("ncl_add4_tb: error end at %0t ps: consumed %0d, sent %0d of %0d, outputs %0s, ko=%b ki=%b",
               $realtime, consumed, sent, TOKENS, all_null === 1'b1 ? "NULL" : "not NULL", ko, ki);
    summary;
  end

  integer w_last;
  initial begin : watchdog
    wait (armed === 1'b1);
    forever begin
      w_last = consumed;
      #(STALL_NS);
      if (consumed == w_last && consumed < TOKENS) begin
        if (count_error(END))
          $display("ncl_add4_tb: error end at %0t ps: watchdog, no token consumed for %0d ns (consumed %0d, sent %0d)",
                   $realtime, STALL_NS, consumed, sent);
        summary;
      end
    end
  end
endmodule
