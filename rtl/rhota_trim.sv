// RHOTA trim search

module rhota_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       cmp,
  input  logic [4:0] trim_in,
  output logic [4:0] trim,
  output logic       done
);

  localparam logic [4:0] MIDDLE = 5'b10000;

  logic       clear_n;
  logic [4:0] index;
  logic [4:0] trial;

  // Hold the search in reset outside test mode
  // The hold is asynchronous because the tester may stop CLK in normal mode, and a search left
  // half done must not resume when TEST rises again.
  assign clear_n = rst_n & test;

  // Decide on the falling edge
  // The comparator latches on the rising edge, so CMP is half a period old here.
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      index <= MIDDLE;
      trial <= MIDDLE;
      done  <= 1'b0;
    end else if (!done) begin
      index <= (cmp ? (index & ~trial) : index) | (trial >> 1);
      trial <= trial >> 1;
      done  <= trial[0];
    end
  end

  // Hand the taps to the search in test mode
  assign trim = test ? (index ^ MIDDLE) : trim_in;

endmodule
