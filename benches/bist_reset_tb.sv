// Reset test of the March C- controller: every output bit is known in every cycle from reset on.
`timescale 1ns/1ps

module bist_reset_tb;

  localparam int RESET_CYCLES = 3;
  localparam int IDLE_CYCLES = 20;
  localparam int CYCLE_LIMIT = 1000;

  logic        CLK;
  logic        RST_N;
  logic        BIST_START;
  logic        BIST_DONE, BIST_PASS, BIST_FAIL;
  logic [3:0]  BIST_FAIL_ADDR;
  logic        USER_CEN, USER_WEN;
  logic [3:0]  USER_A;
  logic [15:0] USER_D;
  logic        CEN, WEN;
  logic [3:0]  A;
  logic [15:0] D;
  logic [15:0] Q;

  bist_marchc bist (.*);

  initial begin
    CLK = 1'b0;
    forever #10 CLK = !CLK;
  end

  logic [28:0] outputs;
  assign outputs = {BIST_DONE, BIST_PASS, BIST_FAIL, BIST_FAIL_ADDR, CEN, WEN, A, D};

  int unknown_outputs = 0;
  int cycles = 0;

  // counted once a cycle, at the falling edge
  task automatic check_cycle();
    @(negedge CLK);
    cycles++;
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
    end
  endtask

  initial begin
    int start_cycle;
    int done_cycle;

    // reset from time zero, before the first clock edge
    RST_N = 1'b0;
    BIST_START = 1'b0;
    USER_CEN = 1'b1;
    USER_WEN = 1'b1;
    USER_A = 4'd0;
    USER_D = 16'h0000;
    Q = 16'h0000;

    repeat (RESET_CYCLES) check_cycle();
    RST_N = 1'b1;

    // idle user traffic passes through
    for (int i = 0; i < IDLE_CYCLES; i++) begin
      USER_CEN = i[0];
      USER_WEN = i[1];
      USER_A = i[3:0];
      USER_D = {4{i[3:0]}};
      check_cycle();
    end
    USER_CEN = 1'b1;
    start_cycle = cycles;

    // a whole run with Q held at zero, and a few cycles after DONE
    BIST_START = 1'b1;
    while (BIST_DONE !== 1'b1 && cycles < start_cycle + CYCLE_LIMIT) check_cycle();
    if (BIST_DONE !== 1'b1) begin
      $display("bist_reset: no BIST_DONE within %0d cycles of BIST_START", CYCLE_LIMIT);
      $fatal(1, "bist_reset: time-out");
    end
    done_cycle = cycles;
    repeat (4) check_cycle();

    $display("bist_reset: %0d cycles checked, %0d bits each, BIST_START in cycle %0d, BIST_DONE in cycle %0d",
             cycles, $bits(outputs), start_cycle + 1, done_cycle);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
