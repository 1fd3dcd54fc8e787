// DWA encoder behind one input and one output vector

// The ngspice wrapper generator reorders named ports, so the encoder's pins
// travel as bits of one vector each way.
module dwa_encoder_cosim (
    input  logic [22:0] pins_in,
    output logic [14:0] pins_out
);

    dwa_encoder encoder (
        .clk       (pins_in[0]),
        .rst_n     (pins_in[1]),
        .therm     (pins_in[16:2]),
        .test_hold (pins_in[17]),
        .test_one  (pins_in[18]),
        .test_sel  (pins_in[22:19]),
        .sel       (pins_out)
    );

endmodule
