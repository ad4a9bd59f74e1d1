// Sign-magnitude decoder of the two trim words and the TC code of the tektrimref outputs.
module trim_decoder (
    input  logic       rst_n,
    input  logic [4:0] b,
    input  logic [4:0] t,
    input  logic [3:0] c,
    output logic [3:0] sp,
    output logic [3:0] sn,
    output logic       snx,
    output logic [3:0] tp,
    output logic [3:0] tn,
    output logic       tnx,
    output logic [3:0] tc
);

    logic       b_sign;
    logic [3:0] b_magnitude;
    logic       t_sign;
    logic [3:0] t_magnitude;

    // FIRST OUTPUT
    assign b_sign      = b[4];
    assign b_magnitude = b[3:0] & {4{rst_n}};

    assign sp  = b_magnitude & {4{~b_sign}};  // source array
    assign sn  = b_magnitude & {4{b_sign}};   // sink array
    assign snx = b_sign & rst_n;

    // SECOND OUTPUT
    assign t_sign      = t[4];
    assign t_magnitude = t[3:0] & {4{rst_n}};

    assign tp  = t_magnitude & {4{~t_sign}};
    assign tn  = t_magnitude & {4{t_sign}};
    assign tnx = t_sign & rst_n;

    // TC CODE
    assign tc = c & {4{rst_n}};

endmodule
