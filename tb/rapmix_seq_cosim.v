// vlnggen reorders the ports of the module it wraps, so d_cosim gets one input vector and one output vector
module rapmix_seq_cosim (
    input  logic [2:0] pins_in,
    output logic [4:0] pins_out
);

    // pins_in = {test, rst_n, tck}, pins_out = {done, mux[1:0], park_sel, test_en}
    rapmix_seq sequencer (
        .tck     (pins_in[0]),
        .rst_n   (pins_in[1]),
        .test    (pins_in[2]),
        .test_en (pins_out[0]),
        .park_sel(pins_out[1]),
        .mux     (pins_out[3:2]),
        .done    (pins_out[4])
    );

endmodule
