// Self-checking testbench of the March C- controller around the macro's real-number model.
`timescale 1ns/1ps

module bist_tb;

  localparam int CASES = 27;
  localparam int RUN_CYCLES = 162;
  localparam int CYCLE_LIMIT = 1000;
  localparam int NONE = -1;

  logic        CLK;
  logic        RST_N = 1'b0;
  logic        BIST_START = 1'b0;
  logic        BIST_DONE, BIST_PASS, BIST_FAIL;
  logic [3:0]  BIST_FAIL_ADDR;
  logic        USER_CEN = 1'b1;
  logic        USER_WEN = 1'b1;
  logic [3:0]  USER_A = 4'd0;
  logic [15:0] USER_D = 16'd0;
  logic        CEN, WEN;
  logic [3:0]  A;
  logic [15:0] D, Q;
  real         vdd = 1.80;

  bist_marchc bist (.*);

  sram16x16_rnm dut (
    .CLK, .CEN, .WEN, .A, .D, .Q,
    .RANGE(1'b0),
    .vdd
  );

  // 50 MHz; Q settles well inside the cycle at 1.8 V
  initial begin
    CLK = 1'b0;
    forever #10 CLK = !CLK;
  end

  // planted memory faults
  typedef enum {
    NO_FAULT, STUCK0, STUCK1, TRANSITION_UP, TRANSITION_DOWN,
    INVERT_UP, INVERT_DOWN, IDEMPOTENT_UP0, IDEMPOTENT_UP1, IDEMPOTENT_DOWN0, IDEMPOTENT_DOWN1
  } fault_kind_t;

  fault_kind_t fault = NO_FAULT;
  logic [3:0]  aggressor_addr, aggressor_bit, victim_addr, victim_bit;
  logic        aggressor_last;

  // The model writes at the rising edge, so we apply the fault at the falling edge, after the
  // write and before the next read samples the array.
  /* verilator lint_off BLKSEQ */
  always @(negedge CLK) begin
    logic now, rise, fall;
    if (fault != NO_FAULT) begin
      now = dut.mem[aggressor_addr][aggressor_bit];
      if (fault == TRANSITION_UP && !aggressor_last && now) now = 1'b0;
      if (fault == TRANSITION_DOWN && aggressor_last && !now) now = 1'b1;
      if (fault == STUCK0) now = 1'b0;
      if (fault == STUCK1) now = 1'b1;
      dut.mem[aggressor_addr][aggressor_bit] = now;

      rise = !aggressor_last && now;
      fall = aggressor_last && !now;
      case (fault)
        INVERT_UP:        if (rise) dut.mem[victim_addr][victim_bit] = !dut.mem[victim_addr][victim_bit];
        INVERT_DOWN:      if (fall) dut.mem[victim_addr][victim_bit] = !dut.mem[victim_addr][victim_bit];
        IDEMPOTENT_UP0:   if (rise) dut.mem[victim_addr][victim_bit] = 1'b0;
        IDEMPOTENT_UP1:   if (rise) dut.mem[victim_addr][victim_bit] = 1'b1;
        IDEMPOTENT_DOWN0: if (fall) dut.mem[victim_addr][victim_bit] = 1'b0;
        IDEMPOTENT_DOWN1: if (fall) dut.mem[victim_addr][victim_bit] = 1'b1;
        default: ;
      endcase
      aggressor_last = now;
    end
  end
  /* verilator lint_on BLKSEQ */

  int failures = 0;
  int cases_run = 0;

  task automatic user_cycle(input logic wen, input logic [3:0] addr, input logic [15:0] data);
    USER_CEN = 1'b0;
    USER_WEN = wen;
    USER_A   = addr;
    USER_D   = data;
    @(negedge CLK);
    USER_CEN = 1'b1;
    USER_WEN = 1'b1;
  endtask

  task automatic restart(input fault_kind_t kind, input logic [3:0] aa, input logic [3:0] ab,
                         input logic [3:0] va, input logic [3:0] vb);
    RST_N = 1'b0;
    BIST_START = 1'b0;
    fault = NO_FAULT;
    repeat (2) @(negedge CLK);
    for (int i = 0; i < 16; i++) dut.mem[i] = 16'h0000;
    aggressor_addr = aa;
    aggressor_bit  = ab;
    victim_addr    = va;
    victim_bit     = vb;
    aggressor_last = 1'b0;
    fault = kind;
    RST_N = 1'b1;
    @(negedge CLK);
  endtask

  // Runs March C- once and checks the outcome. expected is the first failing address, or NONE
  // for a pass. A listed miss is a fault that a solid background cannot see: its line is printed
  // and it is not counted.
  task automatic run_case(input string name, input fault_kind_t kind,
                          input logic [3:0] aa, input logic [3:0] ab,
                          input logic [3:0] va, input logic [3:0] vb,
                          input int expected, input bit listed_miss);
    int    cycles;
    bit    flags_ok;
    bit    detected_ok;
    string seen, wanted, note;

    restart(kind, aa, ab, va, vb);
    flags_ok = !BIST_DONE && !BIST_PASS && !BIST_FAIL;

    BIST_START = 1'b1;
    cycles = 0;
    @(negedge CLK);
    while (!BIST_DONE && cycles < CYCLE_LIMIT) begin
      if (BIST_PASS || BIST_FAIL) flags_ok = 1'b0;
      cycles++;
      @(negedge CLK);
    end
    if (!BIST_DONE) begin
      $display("case %s: time-out, no BIST_DONE after %0d cycles", name, CYCLE_LIMIT);
      $fatal(1, "bist: time-out");
    end
    if (BIST_PASS == BIST_FAIL) flags_ok = 1'b0;
    if (BIST_PASS && BIST_FAIL_ADDR != 4'd0) flags_ok = 1'b0;

    seen   = BIST_FAIL ? $sformatf("FAIL at %0d", BIST_FAIL_ADDR) : "PASS";
    wanted = expected == NONE ? "PASS" : $sformatf("FAIL at %0d", expected);
    detected_ok = (seen == wanted);
    cases_run++;

    if (listed_miss && !detected_ok && flags_ok && cycles == RUN_CYCLES) begin
      $display("case %s: %s, wanted %s, listed miss (not counted)", name, seen, wanted);
    end else if (detected_ok && flags_ok && cycles == RUN_CYCLES) begin
      note = listed_miss ? " (listed miss, caught)" : "";
      $display("case %s: %s, %0d cycles, ok%s", name, seen, cycles, note);
    end else begin
      failures++;
      note = flags_ok ? "" : ", flags wrong";
      $display("case %s: %s, wanted %s, %0d cycles (wanted %0d)%s, FAILED", name, seen, wanted,
               cycles, RUN_CYCLES, note);
    end

    // START is still high and must not begin another run
    repeat (3) @(negedge CLK);
    if (!BIST_DONE) begin
      failures++;
      $display("case %s: START held high restarted the test, FAILED", name);
    end
    BIST_START = 1'b0;
  endtask

  // words written and read back through the user side while the controller is idle
  task automatic user_case(input string name, input bit from_reset);
    bit ok = 1'b1;
    if (from_reset) restart(NO_FAULT, 0, 0, 0, 0);
    user_cycle(1'b0, 4'd6, 16'h5a3c);
    user_cycle(1'b0, 4'd9, 16'hc3a5);
    user_cycle(1'b1, 4'd6, 16'h0000);
    if (Q !== 16'h5a3c) ok = 1'b0;
    user_cycle(1'b1, 4'd9, 16'h0000);
    if (Q !== 16'hc3a5) ok = 1'b0;
    if (from_reset && (BIST_DONE || BIST_PASS || BIST_FAIL)) ok = 1'b0;
    cases_run++;
    if (ok) begin
      $display("case %s: words 6 and 9 read back, ok", name);
    end else begin
      failures++;
      $display("case %s: read back %h, FAILED", name, Q);
    end
  endtask

  // first failing addresses follow the element order of March C- over solid words
  initial begin
    $display("bist: %0d cases", CASES);

    user_case("user_side", 1'b1);
    run_case("clean",                 NO_FAULT,          0,  0,  0,  0, NONE, 1'b0);

    run_case("stuck0_w5_b3",          STUCK0,            5,  3,  0,  0,    5, 1'b0);
    run_case("stuck0_w0_b0",          STUCK0,            0,  0,  0,  0,    0, 1'b0);
    run_case("stuck1_w10_b12",        STUCK1,           10, 12,  0,  0,   10, 1'b0);
    run_case("stuck1_w15_b15",        STUCK1,           15, 15,  0,  0,   15, 1'b0);

    run_case("transition_up_w3_b0",   TRANSITION_UP,     3,  0,  0,  0,    3, 1'b0);
    run_case("transition_down_w12_b15", TRANSITION_DOWN, 12, 15,  0,  0,   12, 1'b0);

    run_case("invert_up_w2_w9",       INVERT_UP,         2,  4,  9,  4,    9, 1'b0);
    run_case("invert_up_w11_w4",      INVERT_UP,        11,  6,  4,  6,    4, 1'b0);
    run_case("invert_down_w6_w13",    INVERT_DOWN,       6,  8, 13,  8,   13, 1'b0);
    run_case("invert_down_w14_w1",    INVERT_DOWN,      14,  1,  1,  1,    1, 1'b0);

    run_case("idempotent_up0_w2_w8",  IDEMPOTENT_UP0,    2,  5,  8,  5,    8, 1'b0);
    run_case("idempotent_up0_w13_w6", IDEMPOTENT_UP0,   13,  5,  6,  5,    6, 1'b0);
    run_case("idempotent_up1_w3_w7",  IDEMPOTENT_UP1,    3,  9,  7,  2,    7, 1'b0);
    run_case("idempotent_up1_w11_w4", IDEMPOTENT_UP1,   11,  9,  4,  2,    4, 1'b0);
    run_case("idempotent_down0_w1_w12", IDEMPOTENT_DOWN0, 1, 14, 12,  0,   12, 1'b0);
    run_case("idempotent_down0_w9_w5",  IDEMPOTENT_DOWN0, 9, 14,  5,  0,    5, 1'b0);
    run_case("idempotent_down1_w4_w10", IDEMPOTENT_DOWN1, 4,  7, 10, 11,   10, 1'b0);
    run_case("idempotent_down1_w14_w0", IDEMPOTENT_DOWN1, 14, 7,  0, 11,    0, 1'b0);
    // seen only by the last read of the run
    run_case("idempotent_down1_w0_w15", IDEMPOTENT_DOWN1, 0,  3, 15,  3,   15, 1'b0);

    // both cells in word 7, bits 2 and 9
    run_case("word_invert_up_w7",       INVERT_UP,        7,  2,  7,  9,    7, 1'b0);
    run_case("word_idempotent_up0_w7",  IDEMPOTENT_UP0,   7,  2,  7,  9,    7, 1'b0);
    run_case("word_idempotent_down1_w7", IDEMPOTENT_DOWN1, 7, 2,  7,  9,    7, 1'b0);
    run_case("word_idempotent_up1_w7",  IDEMPOTENT_UP1,   7,  2,  7,  9,    7, 1'b1);
    run_case("word_idempotent_down0_w7", IDEMPOTENT_DOWN0, 7, 2,  7,  9,    7, 1'b1);

    user_case("user_side_after_run", 1'b0);

    if (cases_run != CASES) $fatal(1, "bist: %0d of %0d cases ran", cases_run, CASES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
