// ----------------------------------------------------------------------------
// howl_sar_cosim.v  Vector wrapper of howl_sar for ngspice d_cosim
// ----------------------------------------------------------------------------

// d_cosim through Verilator reorders scalar ports, so the logic is seen
// through one input vector and one output vector.
module howl_sar_cosim (
    input  wire [19:0] din,
    output wire [11:0] dout
);

    howl_sar sar (
        .clk      (din[0]),
        .en       (din[1]),
        .bias_ok  (din[2]),
        .cmp      (din[3]),
        .thr      (din[9:4]),
        .load     (din[10]),
        .code     (din[18:11]),
        .rf_open  (din[19]),
        .sgn      (dout[0]),
        .mag      (dout[7:1]),
        .half     (dout[8]),
        .cal_done (dout[9]),
        .sat      (dout[10]),
        .shunt    (dout[11])
    );

endmodule
