// March C- self-test controller for the sram16x16 macro.
// A rising BIST_START takes the macro's pins from the user side and runs the six March C- elements
// over solid all-zero and all-one words, one operation per clock. Each read is compared at the next
// rising edge, and the first address that reads wrong is kept. BIST_DONE then rises with BIST_PASS
// or BIST_FAIL, and the user side drives the macro again.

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

  // elements; DRAIN waits one cycle for the compare of the last read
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
  logic       running;
  logic       done;
  logic       failed;
  logic [3:0] fail_addr;
  logic [2:0] element;
  logic       second;
  logic [3:0] addr;
  logic       check;
  logic       check_value;
  logic [3:0] check_addr;

  // operation of the current element and step
  logic op_read;
  logic op_value;
  logic op_last;
  logic down;
  logic element_end;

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

  assign down        = descending(element);
  assign element_end = down ? (addr == 4'd0) : (addr == 4'd15);

  // sequencer
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_last  <= 1'b0;
      running     <= 1'b0;
      done        <= 1'b0;
      failed      <= 1'b0;
      fail_addr   <= 4'd0;
      element     <= W0_ANY;
      second      <= 1'b0;
      addr        <= 4'd0;
      check       <= 1'b0;
      check_value <= 1'b0;
      check_addr  <= 4'd0;
    end else begin
      start_last <= BIST_START;

      if (!running) begin
        if (BIST_START && !start_last) begin
          running   <= 1'b1;
          done      <= 1'b0;
          failed    <= 1'b0;
          fail_addr <= 4'd0;
          element   <= W0_ANY;
          second    <= 1'b0;
          addr      <= 4'd0;
        end
        check <= 1'b0;
      end else begin
        // read data of the previous cycle
        if (check && (Q != {16{check_value}}) && !failed) begin
          failed    <= 1'b1;
          fail_addr <= check_addr;
        end

        check       <= op_read;
        check_value <= op_value;
        check_addr  <= addr;

        if (element == DRAIN) begin
          running <= 1'b0;
          done    <= 1'b1;
          element <= W0_ANY;
        end else if (!op_last) begin
          second <= 1'b1;
        end else begin
          second <= 1'b0;
          if (element_end) begin
            element <= element + 3'd1;
            addr    <= descending(element + 3'd1) ? 4'd15 : 4'd0;
          end else begin
            addr <= down ? addr - 4'd1 : addr + 4'd1;
          end
        end
      end
    end
  end

  // pin multiplexer
  always_comb begin
    if (running) begin
      CEN = (element == DRAIN);
      WEN = op_read;
      A   = addr;
      D   = {16{op_value}};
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
