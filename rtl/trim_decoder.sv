// Sign-magnitude trim word decoder for the tektrimref current arrays.
module trim_decoder (
    input  logic       rst_n,
    input  logic [4:0] b,
    output logic [3:0] sp,
    output logic [3:0] sn,
    output logic       snx
);

    logic sign;
    logic [3:0] magnitude;

    assign sign      = b[4];
    assign magnitude = b[3:0] & {4{rst_n}};

    // POSITIVE ARRAY
    assign sp = magnitude & {4{~sign}};

    // NEGATIVE ARRAY
    assign sn  = magnitude & {4{sign}};
    assign snx = sign & rst_n;

endmodule
