// Self-checking testbench of the trim decoder against the sign-magnitude trim code.
`timescale 1ns / 1ps

module trim_decoder_tb;

    logic       rst_n;
    logic [4:0] b;
    logic [3:0] sp;
    logic [3:0] sn;
    logic       snx;

    int vectors = 0;
    int failures = 0;
    int reset_unknowns = 0;

    trim_decoder dut (
        .rst_n(rst_n),
        .b    (b),
        .sp   (sp),
        .sn   (sn),
        .snx  (snx)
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
    function automatic logic unknown(logic [8:0] bits);
        return (^bits) === 1'bx;
    endfunction

    task automatic apply(input logic reset_n, input logic [4:0] word);
        rst_n = reset_n;
        b     = word;
        #10;
        vectors++;
    endtask

    // The extra sink unit carries the 1 of Sn, so it is on exactly when Sn is not zero
    // and the binary sink bits hold the rest.
    task automatic compare(input int source, input int sink);
        logic [3:0] sp_expected;
        logic [3:0] sn_expected;
        logic       snx_expected;
        int         k_expected;
        int         wrong;

        snx_expected = sink != 0;
        sp_expected  = source;
        sn_expected  = sink - (snx_expected ? 1 : 0);
        k_expected   = source - sink;

        wrong = 0;
        if (sp !== sp_expected)
            wrong++;
        if (sn !== sn_expected)
            wrong++;
        if (snx !== snx_expected)
            wrong++;
        if (unknown({sp, sn, snx}) || weight(sp) - weight(sn) - (snx ? 1 : 0) != k_expected)
            wrong++;

        if (wrong != 0)
            $display("mismatch: rst_n %b b %b gives sp %b sn %b snx %b, expected sp %b sn %b snx %b k %0d",
                     rst_n, b, sp, sn, snx, sp_expected, sn_expected, snx_expected, k_expected);
        failures += wrong;
    endtask

    // Every output must be a known 0, so an unknown bit counts as unknown and a known 1 as a failure.
    task automatic compare_reset;
        logic [8:0] outputs;
        outputs = {sp, sn, snx};
        for (int i = 0; i < 9; i++) begin
            if (unknown(outputs[i]))
                reset_unknowns++;
            else if (outputs[i])
                failures++;
        end
        if (outputs !== 9'b0)
            $display("reset not zero: rst_n %b b %b gives sp %b sn %b snx %b", rst_n, b, sp, sn, snx);
    endtask

    initial begin
        logic [4:0] word;

        // RESET RELEASED
        for (int code = 0; code < 32; code++) begin
            word = code;
            apply(1'b1, word);
            compare(source_units(word), sink_units(word));
        end

        // RESET HELD
        for (int code = 0; code < 32; code++) begin
            apply(1'b0, code);
            compare(0, 0);
        end

        // RESET WITH AN UNKNOWN TRIM WORD
        apply(1'b0, 5'bxxxxx);
        compare_reset();
        for (int position = 0; position < 5; position++)
            for (int code = 0; code < 32; code++)
                if (!code[position]) begin
                    word = code;
                    word[position] = 1'bx;
                    apply(1'b0, word);
                    compare_reset();
                end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("end of trim_decoder_tb");
        $finish(0);
    end

endmodule
