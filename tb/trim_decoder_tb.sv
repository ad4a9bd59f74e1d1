// Self-checking testbench of the trim decoder against the sign-magnitude trim code and the TC code.
`timescale 1ns / 1ps

module trim_decoder_tb;

    logic       rst_n;
    logic [4:0] b;
    logic [4:0] t;
    logic [3:0] c;
    logic [3:0] sp;
    logic [3:0] sn;
    logic       snx;
    logic [3:0] tp;
    logic [3:0] tn;
    logic       tnx;
    logic [3:0] tc;

    int vectors = 0;
    int failures = 0;
    int reset_unknowns = 0;
    int mismatch_lines = 0;
    int reset_lines = 0;

    localparam int LINE_LIMIT = 32;  // printed lines of each kind
    localparam int INPUT_BITS = 14;  // b, t and c

    trim_decoder dut (
        .rst_n(rst_n),
        .b    (b),
        .t    (t),
        .c    (c),
        .sp   (sp),
        .sn   (sn),
        .snx  (snx),
        .tp   (tp),
        .tn   (tn),
        .tnx  (tnx),
        .tc   (tc)
    );

    // TRIM EQUATIONS
    function automatic int weight(logic [3:0] bits);  // sum 2^i bits[i]
        int sum = 0;
        for (int i = 0; i < 4; i++)
            if (bits[i])
                sum += 2 ** i;
        return sum;
    endfunction

    function automatic int sign(logic [4:0] word);
        return word[4] ? 1 : 0;
    endfunction

    function automatic int source_units(logic [4:0] word);  // Sp
        return (1 - sign(word)) * weight(word[3:0]);
    endfunction

    function automatic int sink_units(logic [4:0] word);  // Sn
        return sign(word) * (1 + weight(word[3:0]));
    endfunction

    // Icarus returns 1 from $isunknown for any argument that is not a plain variable or bit
    // select ({sp, sn} included), so the reduction XOR, which is x for any x or z bit, is used.
    function automatic logic unknown(logic [21:0] bits);
        return (^bits) === 1'bx;
    endfunction

    // The extra sink unit carries the 1 of Sn, so it is on exactly when Sn is not zero
    // and the binary sink bits hold the rest.
    function automatic int wrong_output(logic [3:0] source_bits, logic [3:0] sink_bits, logic extra,
                                        int source, int sink);
        logic [3:0] source_expected;
        logic [3:0] sink_expected;
        logic       extra_expected;
        int         wrong = 0;

        extra_expected  = sink != 0;
        source_expected = source;
        sink_expected   = sink - (extra_expected ? 1 : 0);

        if (source_bits !== source_expected)
            wrong++;
        if (sink_bits !== sink_expected)
            wrong++;
        if (extra !== extra_expected)
            wrong++;
        if (unknown({source_bits, sink_bits, extra})
                || weight(source_bits) - weight(sink_bits) - (extra ? 1 : 0) != source - sink)
            wrong++;
        return wrong;
    endfunction

    task automatic apply(input logic reset_n, input logic [INPUT_BITS-1:0] inputs);
        rst_n     = reset_n;
        {b, t, c} = inputs;
        #10;
        vectors++;
    endtask

    task automatic compare(input int b_source, input int b_sink, input int t_source, input int t_sink,
                           input logic [3:0] tc_expected);
        int wrong;

        wrong = wrong_output(sp, sn, snx, b_source, b_sink) + wrong_output(tp, tn, tnx, t_source, t_sink);
        if (tc !== tc_expected)
            wrong++;

        // Only the first lines are printed, because a broken decoder fails thousands of vectors.
        if (wrong != 0) begin
            mismatch_lines++;
            if (mismatch_lines <= LINE_LIMIT)
                $display({"mismatch: rst_n %b b %b t %b c %b gives sp %b sn %b snx %b tp %b tn %b tnx %b tc %b, ",
                          "expected k %0d and %0d, tc %b"},
                         rst_n, b, t, c, sp, sn, snx, tp, tn, tnx, tc, b_source - b_sink, t_source - t_sink,
                         tc_expected);
        end
        failures += wrong;
    endtask

    // Every output must be a known 0, so an unknown bit counts as unknown and a known 1 as a failure.
    // The bits are looked at one by one only when the outputs are not all 0, because that loop
    // would take most of the run time over the reset vectors.
    task automatic compare_reset;
        logic [21:0] outputs;
        outputs = {sp, sn, snx, tp, tn, tnx, tc};
        if (outputs !== 22'b0) begin
            for (int i = 0; i < 22; i++) begin
                if (unknown(outputs[i]))
                    reset_unknowns++;
                else if (outputs[i])
                    failures++;
            end
            reset_lines++;
            if (reset_lines <= LINE_LIMIT)
                $display("reset not zero: rst_n %b b %b t %b c %b gives sp %b sn %b snx %b tp %b tn %b tnx %b tc %b",
                         rst_n, b, t, c, sp, sn, snx, tp, tn, tnx, tc);
        end
    endtask

    initial begin
        logic [INPUT_BITS-1:0] inputs;

        // RESET RELEASED
        for (int code = 0; code < 2 ** INPUT_BITS; code++) begin
            inputs = code;
            apply(1'b1, inputs);
            compare(source_units(b), sink_units(b), source_units(t), sink_units(t), c);
        end

        // RESET HELD
        for (int code = 0; code < 2 ** INPUT_BITS; code++) begin
            apply(1'b0, code);
            compare(0, 0, 0, 0, 4'b0);
        end

        // RESET WITH UNKNOWN WORDS AND TC CODE
        apply(1'b0, {INPUT_BITS{1'bx}});
        compare_reset();
        for (int position = 0; position < INPUT_BITS; position++)
            for (int code = 0; code < 2 ** INPUT_BITS; code++)
                if (!code[position]) begin
                    inputs = code;
                    inputs[position] = 1'bx;
                    apply(1'b0, inputs);
                    compare_reset();
                end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("end of trim_decoder_tb");
        $finish(0);
    end

endmodule
