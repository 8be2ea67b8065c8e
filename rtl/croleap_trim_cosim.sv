// Single-vector wrapper of croleap_trim for ngspice d_cosim through Verilator.
module croleap_trim_cosim (
  input  logic [2:0] inputs,   // {cmp_out, cal, clk}
  output logic [8:0] outputs   // {cmp_clk, chop, intg, pre, trim}
);

  croleap_trim trim_logic (
    .clk     (inputs[0]),
    .cal     (inputs[1]),
    .cmp_out (inputs[2]),
    .trim    (outputs[4:0]),
    .pre     (outputs[5]),
    .intg    (outputs[6]),
    .chop    (outputs[7]),
    .cmp_clk (outputs[8])
  );

endmodule
