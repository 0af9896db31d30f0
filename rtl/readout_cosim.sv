`timescale 1ps/1ps

// d_cosim wrapper for readout, one input and one output vector
module readout_cosim (
    input  logic [19:0] in_vec,
    output logic [27:0] out_vec
);

    readout core (
        .clk       (in_vec[19]),
        .rst_n     (in_vec[18]),
        .start     (in_vec[17]),
        .par       (in_vec[16:1]),
        .wrap      (in_vec[0]),
        .rd        (out_vec[27:12]),
        .bus_rst   (out_vec[11]),
        .addr      (out_vec[10:7]),
        .sample    (out_vec[6]),
        .stop_cell (out_vec[5:2]),
        .valid     (out_vec[1]),
        .busy      (out_vec[0])
    );

endmodule
