// Model bench: a write and a read at each supply index of a list, with the model's figures printed.
`timescale 1ns/1ps

module rnm_sweep;

  logic        clk = 0, cen = 1, wen = 1, range_pin = 0;
  logic [3:0]  addr = 0;
  logic [15:0] data = 0;
  logic [15:0] q;
  real         vdd = 1.8;

  sram16x16_rnm dut (.CLK(clk), .CEN(cen), .WEN(wen), .A(addr), .D(data), .Q(q), .RANGE(range_pin), .vdd(vdd));

  task automatic cycle;
    #5 clk = 1;
    #20 clk = 0;
  endtask

  string points;
  int    fd, count, index, errors;
  real   supply;
  int    low;
  logic [15:0] word, held;

  initial begin
    if (!$value$plusargs("points=%s", points)) $fatal(1, "rnm_sweep: no +points=FILE");
    fd = $fopen(points, "r");
    if (fd == 0) $fatal(1, "rnm_sweep: cannot open %s", points);
    index = 0;
    errors = 0;
    count = $fscanf(fd, "%f %d\n", supply, low);
    while (count == 2) begin
      vdd = supply;
      range_pin = (low != 0);
      #1;

      // write a word that differs at every point, then read it back
      word = 16'hA5C3 ^ 16'(index * 16'h1111);
      addr = 4'(index);
      data = word;
      cen = 0;
      wen = 0;
      cycle();
      wen = 1;
      data = ~word;
      held = q;
      #5 clk = 1;
      #(dut.t_access_ns * 0.5);
      if (q !== held) errors++;
      #(dut.t_access_ns * 0.5 + 0.01);
      if (dut.write_ok && q !== word) errors++;
      #(19.99 - dut.t_access_ns);
      clk = 0;
      cen = 1;

      $display("point vdd=%0.3f range=%0d boost_mv=%0.3f t_access_ns=%0.4f write_ok=%0d t_flip_ns=%0.4f t_pulse_ns=%0.4f lag_ns=%0.4f v_wbias=%0.4f",
               vdd, low, dut.boost_mv, dut.t_access_ns, dut.write_ok, dut.t_flip_ns, dut.t_pulse_ns,
               dut.lag_ns, dut.v_wbias);
      index = index + 1;
      count = $fscanf(fd, "%f %d\n", supply, low);
    end
    $fclose(fd);
    if (index == 0) $fatal(1, "rnm_sweep: no points in %s", points);
    $display("pin_errors = %0d", errors);
    $finish;
  end

endmodule
