// Single-vector wrapper of ldo_seq for ngspice's d_cosim, which takes one input and one output port.
module ldo_seq_cosim (
    input  wire [4:0] din,   // clk, en, bias_ok, test, strobe
    output wire [8:0] dout   // seg1, seg0, tap1, tap0, hold, ref_sel, park, bleed, ready
);

    ldo_seq sequencer (
        .clk     (din[4]),
        .en      (din[3]),
        .bias_ok (din[2]),
        .test    (din[1]),
        .strobe  (din[0]),
        .seg     (dout[8:7]),
        .tap     (dout[6:5]),
        .hold    (dout[4]),
        .ref_sel (dout[3]),
        .park    (dout[2]),
        .bleed   (dout[1]),
        .ready   (dout[0])
    );

endmodule
