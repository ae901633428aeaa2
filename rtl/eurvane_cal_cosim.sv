// Single-vector wrapper of eurvane_cal for ngspice d_cosim.
module eurvane_cal_cosim (
    input  logic [2:0] d_in,  // CLK PGOOD SIGN
    output logic [9:0] d_out  // CAL LATCH ZERO TRIM[5:0] CAL_DONE
);

  // The d_cosim shim puts vector element 0 on the MSB, so the order above is the
  // order of the nodes on the d_cosim instance.
  eurvane_cal controller (
      .CLK     (d_in[2]),
      .PGOOD   (d_in[1]),
      .SIGN    (d_in[0]),
      .CAL     (d_out[9]),
      .LATCH   (d_out[8]),
      .ZERO    (d_out[7]),
      .TRIM    (d_out[6:1]),
      .CAL_DONE(d_out[0])
  );

endmodule
