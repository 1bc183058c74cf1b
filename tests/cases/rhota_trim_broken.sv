// RHOTA trim search with a syntax error, for the bench script's tests

module rhota_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       cmp,
  input  logic [4:0] trim_in,
  output logic [4:0] trim,
  output logic       done
);

  assign trim = test ? 5'b00000 : trim_in
  assign done = 1'b0;

endmodule
