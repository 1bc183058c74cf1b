// RHOTA trim logic reset test

`timescale 1ns / 1ps

module rhota_trim_reset_tb;

  // Drive every input combination
  // Bits of the instance number set CLK, CMP, TEST and TRIM_IN, so each input sits at 0 and
  // at 1 with TEST high and low. RST_N is common and starts undriven, as at power-up, and the
  // parts with TEST low must be known before it is ever asserted.
  localparam int PARTS = 256;
  localparam int OUTPUT_BITS = 6;

  logic             rst_n;
  logic [PARTS-1:0] clk;
  logic [PARTS-1:0] cmp;
  logic [PARTS-1:0] test;
  logic [4:0]       trim_in [PARTS];
  logic [4:0]       trim [PARTS];
  logic             done [PARTS];
  bit               clock_on = 1'b0;

  for (genvar part = 0; part < PARTS; part++) begin : parts
    rhota_trim dut (
      .clk     (clk[part]),
      .rst_n   (rst_n),
      .test    (test[part]),
      .cmp     (cmp[part]),
      .trim_in (trim_in[part]),
      .trim    (trim[part]),
      .done    (done[part])
    );
  end

  // Toggle every clock once it runs
  always #5000 if (clock_on) clk = ~clk;

  // Count unknown output bits
  int checked = 0;
  int unknown = 0;

  // Copy each part's outputs before testing them bit by bit, because Icarus 13 reports a bit
  // select of an unpacked array element as unknown for element 0.
  task automatic check_outputs(input string phase, input bit test_low_only);
    logic [OUTPUT_BITS-1:0] outputs;
    int phase_unknown;
    int phase_checked;
    phase_unknown = 0;
    phase_checked = 0;
    for (int part = 0; part < PARTS; part++) begin
      if (test_low_only && test[part])
        continue;
      outputs = {trim[part], done[part]};
      phase_checked += OUTPUT_BITS;
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          phase_unknown++;
    end
    checked += phase_checked;
    unknown += phase_unknown;
    $display("progress: %s, %0d of %0d output bits unknown", phase, phase_unknown, phase_checked);
  endtask

  initial begin
    // Drive the inputs, then reset
    #100;
    for (int part = 0; part < PARTS; part++) begin
      clk[part] = part[0];
      cmp[part] = part[1];
      test[part] = part[2];
      trim_in[part] = 5'(part >> 3);
    end
    #100;
    check_outputs("TEST low before any reset", 1'b1);

    rst_n = 1'b0;
    #100;
    check_outputs("in reset", 1'b0);

    // Release with the inputs still
    rst_n = 1'b1;
    #100;
    check_outputs("after release", 1'b0);

    // Clock eight cycles
    clock_on = 1'b1;
    #80000;
    clock_on = 1'b0;
    #100;
    check_outputs("after eight cycles", 1'b0);

    $display("summary: %0d output bits checked, %0d unknown", checked, unknown);
    $finish;
  end

endmodule
