// March C- self-test controller for the sram16x16 macro.
// A rising BIST_START takes the macro's pins from the user side and runs the six March C- elements
// over solid all-zero and all-one words, one operation per clock. The sequencer works one operation
// ahead of the macro, which is driven from registers, and the Q of each read is sampled at the next
// rising edge and compared a cycle later, keeping the first address that reads wrong. BIST_DONE then
// rises with BIST_PASS or BIST_FAIL, and the user side drives the macro again.

module bist_marchc (
  input  logic        CLK,
  input  logic        RST_N,

  input  logic        BIST_START,
  output logic        BIST_DONE,
  output logic        BIST_PASS,
  output logic        BIST_FAIL,
  output logic [3:0]  BIST_FAIL_ADDR,

  // user side
  input  logic        USER_CEN,
  input  logic        USER_WEN,
  input  logic [3:0]  USER_A,
  input  logic [15:0] USER_D,

  // macro side
  output logic        CEN,
  output logic        WEN,
  output logic [3:0]  A,
  output logic [15:0] D,
  input  logic [15:0] Q
);

  // elements; DRAIN lets the last read reach its compare
  localparam logic [2:0] W0_ANY    = 3'd0;
  localparam logic [2:0] R0W1_UP   = 3'd1;
  localparam logic [2:0] R1W0_UP   = 3'd2;
  localparam logic [2:0] R0W1_DOWN = 3'd3;
  localparam logic [2:0] R1W0_DOWN = 3'd4;
  localparam logic [2:0] R0_ANY    = 3'd5;
  localparam logic [2:0] DRAIN     = 3'd6;

  // elements that step down from word 15
  function automatic logic descending(input logic [2:0] index);
    return (index == R0W1_DOWN) || (index == R1W0_DOWN);
  endfunction

  logic       start_last;
  logic       start;
  logic       running;
  logic       finish;
  logic       done;
  logic       failed;
  logic [3:0] fail_addr;

  // next operation
  logic [2:0] element;
  logic       second;
  logic [3:0] count;
  logic       count_last;
  logic       step;

  // operation at the macro
  logic       bist_access;
  logic       bist_read;
  logic       bist_value;
  logic [3:0] bist_addr;

  // read at the macro, then its Q sampled
  logic        flight_zero;
  logic        flight_one;
  logic [3:0]  flight_addr;
  logic        expect_zero;
  logic        expect_one;
  logic [3:0]  check_addr;
  logic [15:0] q_sample;
  logic        mismatch;

  // operation of the current element and step
  logic op_read;
  logic op_value;
  logic op_last;

  always_comb begin
    op_read  = 1'b0;
    op_value = 1'b0;
    op_last  = 1'b1;
    case (element)
      W0_ANY: begin
        op_value = 1'b0;
      end
      R0W1_UP, R0W1_DOWN: begin
        op_read  = !second;
        op_value = second;
        op_last  = second;
      end
      R1W0_UP, R1W0_DOWN: begin
        op_read  = !second;
        op_value = !second;
        op_last  = second;
      end
      R0_ANY: begin
        op_read  = 1'b1;
        op_value = 1'b0;
      end
      default: begin
        op_read  = 1'b0;
        op_value = 1'b0;
      end
    endcase
  end

  assign start  = BIST_START && !start_last && !running;
  assign step   = (running || start) && (element != DRAIN);
  assign finish = running && (element == DRAIN) && !bist_access && !flight_zero && !flight_one;

  // run control
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_last <= 1'b0;
      running    <= 1'b0;
      done       <= 1'b0;
    end else begin
      start_last <= BIST_START;
      if (start) begin
        running <= 1'b1;
        done    <= 1'b0;
      end else if (finish) begin
        running <= 1'b0;
        done    <= 1'b1;
      end
    end
  end

  // Every element walks the count from 0 to 15 and wraps, and the descending ones drive its
  // complement, so the next address never waits for the end-of-element decision.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      element    <= W0_ANY;
      second     <= 1'b0;
      count      <= 4'd0;
      count_last <= 1'b0;
    end else if (step) begin
      if (!op_last) begin
        second <= 1'b1;
      end else begin
        second     <= 1'b0;
        count      <= count + 4'd1;
        count_last <= (count == 4'd14);
        if (count_last) element <= element + 3'd1;
      end
    end else if (finish) begin
      element <= W0_ANY;
    end
  end

  // macro-side registers, loaded from the next operation
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      bist_access <= 1'b0;
      bist_read   <= 1'b0;
      bist_value  <= 1'b0;
      bist_addr   <= 4'd0;
    end else if (running || start) begin
      bist_access <= (element != DRAIN);
      bist_read   <= op_read;
      bist_value  <= op_value;
      bist_addr   <= descending(element) ? ~count : count;
    end
  end

  // Q is sampled at the edge after the read and compared in the cycle after that, because the
  // macro's access time leaves too little of the slow-corner cycle for the reduction of Q.
  assign mismatch = (expect_zero && (q_sample != 16'h0000)) || (expect_one && (q_sample != 16'hffff));

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      flight_zero <= 1'b0;
      flight_one  <= 1'b0;
      flight_addr <= 4'd0;
      expect_zero <= 1'b0;
      expect_one  <= 1'b0;
      check_addr  <= 4'd0;
      q_sample    <= 16'h0000;
      failed      <= 1'b0;
      fail_addr   <= 4'd0;
    end else begin
      flight_zero <= bist_read && !bist_value;
      flight_one  <= bist_read && bist_value;
      flight_addr <= bist_addr;
      expect_zero <= flight_zero;
      expect_one  <= flight_one;
      check_addr  <= flight_addr;
      q_sample    <= Q;
      if (start) begin
        failed    <= 1'b0;
        fail_addr <= 4'd0;
      end else if (mismatch && !failed) begin
        failed    <= 1'b1;
        fail_addr <= check_addr;
      end
    end
  end

  // pin multiplexer
  always_comb begin
    if (running) begin
      CEN = !bist_access;
      WEN = bist_read;
      A   = bist_addr;
      D   = {16{bist_value}};
    end else begin
      CEN = USER_CEN;
      WEN = USER_WEN;
      A   = USER_A;
      D   = USER_D;
    end
  end

  assign BIST_DONE      = done;
  assign BIST_PASS      = done && !failed;
  assign BIST_FAIL      = done && failed;
  assign BIST_FAIL_ADDR = fail_addr;

endmodule
