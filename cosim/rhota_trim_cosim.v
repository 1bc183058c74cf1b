// RHOTA trim search for d_cosim

// Pack the ports into one vector each way because vlnggen sorts ports by name.
module rhota_trim_cosim (
  input  wire [8:0] inputs,
  output wire [5:0] outputs
);

  rhota_trim search (
    .clk     (inputs[8]),
    .rst_n   (inputs[7]),
    .test    (inputs[6]),
    .cmp     (inputs[5]),
    .trim_in (inputs[4:0]),
    .trim    (outputs[5:1]),
    .done    (outputs[0])
  );

endmodule
