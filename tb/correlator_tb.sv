`timescale 1ns / 1ps

module correlator_tb;

    localparam time SYMBOL = 50us;
    localparam time LONG_PULSE = 40us;
    localparam time SHORT_PULSE = 10us;
    localparam time SETUP = 2us;
    localparam time HOLD = 200ns;
    localparam time SETTLE = 1us;
    localparam time RESET_HOLD = 15ms;

    logic        rx_clk;
    logic        rx_data;
    logic        rst_n;
    logic [31:0] id_code;
    logic [4:0]  max_errors;
    wire         wake;

    lahra_correlator dut (
        .rx_clk(rx_clk),
        .rx_data(rx_data),
        .rst_n(rst_n),
        .id_code(id_code),
        .max_errors(max_errors),
        .wake(wake)
    );

    // reference
    bit history[$];
    bit expected_wake;

    string case_name;
    int case_checks;
    int case_failures;
    int total_checks;
    int total_failures;
    int seed = 20240611;
    int limits[6] = '{0, 1, 4, 17, 30, 31};

    function automatic int window_errors();
        int errors = 0;
        int first = history.size() - 32;
        for (int i = 0; i < 32; i++)
            if (history[first + i] != id_code[31 - i])
                errors++;
        return errors;
    endfunction

    function automatic int draw(int span);
        return $unsigned($random(seed)) % span;
    endfunction

    function automatic void reference_bit(bit value);
        history.push_back(value);
        if (history.size() >= 32 && window_errors() <= max_errors)
            expected_wake = 1'b1;
    endfunction

    function automatic void reference_clear();
        history.delete();
        expected_wake = 1'b0;
    endfunction

    // checks and reports
    function automatic string now();
        return $sformatf("%0.3f us", $realtime / 1000.0);
    endfunction

    function automatic void fail(string detail);
        case_failures++;
        $display("FAIL %s: %s at %s", case_name, detail, now());
    endfunction

    function automatic void check(string what);
        case_checks++;
        if (wake !== expected_wake)
            fail($sformatf("%s, wake %b, expected %b after %0d bits since reset", what, wake, expected_wake,
                           history.size()));
    endfunction

    // the test's own premise, so that a case cannot pass by testing nothing
    function automatic void premise(bit wanted, string what);
        case_checks++;
        if (expected_wake !== wanted)
            fail($sformatf("premise %s, reference wake %b", what, expected_wake));
    endfunction

    // wake may go unknown between checks, so every change is watched
    always @(wake)
        if ($isunknown(wake))
            fail($sformatf("wake went %b", wake));

    // symbol driver
    // rx_data carries the bit only from SETUP before the rising edge to HOLD after it, and its
    // inverse otherwise, so that a sample taken anywhere else gives the wrong bit.
    task automatic send_bit(bit value);
        time width = value ? LONG_PULSE : SHORT_PULSE;

        rx_clk = 1'b0;
        #(width - SETUP) rx_data = value;
        #(SETUP) rx_clk = 1'b1;
        if (rst_n === 1'b1)
            reference_bit(value);
        #(HOLD) rx_data = ~value;
        #(SETTLE - HOLD) check("after a rising edge");
        #(SYMBOL - width - SETTLE);
    endtask

    task automatic send_word(logic [31:0] word);
        for (int i = 31; i >= 0; i--)
            send_bit(word[i]);
    endtask

    task automatic send_random(int count);
        for (int i = 0; i < count; i++)
            send_bit($random(seed));
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        reference_clear();
        #1 check("1 ns after rst_n fell");
    endtask

    // cases
    task automatic start_case(string name, logic [31:0] code, logic [4:0] threshold);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
        #(SYMBOL);
        assert_reset();
        id_code = code;
        max_errors = threshold;
        #(10us) rst_n = 1'b1;
        #(10us) check("after rst_n rose");
    endtask

    task automatic end_case();
        #(SYMBOL) check("idle");
        $display("case %s: %0d checks, %0d failures, wake %b", case_name, case_checks, case_failures, expected_wake);
        total_checks += case_checks;
        total_failures += case_failures;
    endtask

    // power-up: rst_n is low from time 0 and the inputs are unknown until the rails come up, then
    // the receiver's servo makes stray edges until just before the host releases rst_n
    task automatic power_up();
        time logic_up = 1.2ms;
        time receiver_up = 3ms;
        time release_at = receiver_up + RESET_HOLD;
        time next_check = receiver_up + 500us;

        case_name = "reset";
        case_checks = 0;
        case_failures = 0;
        id_code = 32'h5a3c_96e1;
        max_errors = 5'd0;
        #1 check("1 ns after power-up");

        #(logic_up - 1us - $time) check("before the logic rail");
        #(1us) rx_clk = 1'b1;
        #(receiver_up - 1us - $time) check("before the receiver rail");
        #(1us);
        while ($time < release_at - 100us) begin
            #(draw(40_000) * 1ns + 1us) rx_clk = ~rx_clk;
            rx_data = $random(seed);
            if ($time >= next_check) begin
                check("during the host's reset");
                next_check += 500us;
            end
        end
        rx_clk = 1'b1;
        rx_data = 1'b0;
        #(release_at - $time) rst_n = 1'b1;
        #(SETTLE) check("after rst_n rose");

        send_word(id_code);
        end_case();
    endtask

    task automatic exact_match(logic [31:0] code);
        start_case($sformatf("exact match %h", code), code, 5'd0);
        send_random(8);
        send_word(code);
        premise(1'b1, "the word matches");
        end_case();
    endtask

    // the error positions start with the first and the last bit sent
    task automatic error_limit(int limit, int errors);
        int order[32];
        int swap;
        int pick;
        logic [31:0] word;
        string noun = "errors";

        if (errors == 1)
            noun = "error";
        start_case($sformatf("max_errors %0d with %0d %s", limit, errors, noun), 32'hc4e1_7a93, limit[4:0]);
        for (int i = 0; i < 32; i++)
            order[i] = 31 - i;
        order[1] = 0;
        order[31] = 30;
        for (int i = 2; i < 32; i++) begin
            pick = i + draw(32 - i);
            swap = order[i];
            order[i] = order[pick];
            order[pick] = swap;
        end
        word = id_code;
        for (int i = 0; i < errors; i++)
            word[order[i]] = ~word[order[i]];
        send_word(word);
        premise(errors <= limit, "the error count");
        end_case();
    endtask

    task automatic last_bit_wrong();
        start_case("max_errors 0 with the last bit wrong", 32'hc4e1_7a93, 5'd0);
        send_word(id_code ^ 32'h0000_0001);
        premise(1'b0, "one error");
        end_case();
    endtask

    // id_code[31] is 0, so a bit count that survived reset would let the cleared shift register
    // complete the word
    task automatic short_stream();
        start_case("31 bits since reset", 32'h5a3c_96e1, 5'd0);
        for (int i = 30; i >= 0; i--)
            send_bit(id_code[i]);
        premise(1'b0, "31 bits");
        end_case();

        start_case("31 bits since reset at max_errors 31", 32'h5a3c_96e1, 5'd31);
        send_random(31);
        premise(1'b0, "31 bits");
        send_bit(1'b0);
        premise(1'b1, "the 32nd bit");
        end_case();
    endtask

    task automatic held();
        start_case("wake held after later bits", 32'h8f3a_5c21, 5'd2);
        send_word(id_code);
        premise(1'b1, "the word matches");
        send_word(~id_code);
        send_random(40);
        end_case();
    endtask

    task automatic reset_in_pulse();
        start_case("rst_n asserted in a pulse", 32'h5a3c_96e1, 5'd0);
        send_word(id_code);
        premise(1'b1, "the word matches");
        fork
            send_bit(id_code[30]);
            begin
                #(3us) assert_reset();
                #(3us) rst_n = 1'b1;
            end
        join
        for (int i = 29; i >= 0; i--)
            send_bit(id_code[i]);
        premise(1'b0, "31 bits since reset");
        end_case();
    endtask

    task automatic reset_in_gap();
        start_case("rst_n asserted in a gap", 32'h8f3a_5c21, 5'd1);
        send_word(id_code);
        premise(1'b1, "the word matches");
        fork
            send_bit(1'b0);
            begin
                #(SHORT_PULSE + 5us) assert_reset();
                #(20us) rst_n = 1'b1;
            end
        join
        send_word(id_code);
        premise(1'b1, "the word after reset");
        end_case();
    endtask

    task automatic bit_order();
        logic [31:0] reversed;

        start_case("word sent lsb first", 32'h8f3a_5c21, 5'd3);
        for (int i = 0; i < 32; i++)
            reversed[i] = id_code[31 - i];
        send_word(reversed);
        premise(1'b0, "the reversed word differs");
        send_word(id_code);
        premise(1'b1, "the word matches");
        end_case();
    endtask

    // streams from the receiver model, written by tb/logic.py
    task automatic model_streams();
        string path;
        integer file;
        integer count;
        integer power;
        integer stream_seed;
        integer limit;
        integer length;
        integer value;
        logic [31:0] code;
        bit bits[$];

        if (!$value$plusargs("streams=%s", path))
            $fatal(1, "no +streams file given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "streams %d\n", count) != 1 || $isunknown(count))
            $fatal(1, "%s: no stream count", path);

        for (int s = 0; s < count; s++) begin
            if ($fscanf(file, " stream %d %d %h %d %d", power, stream_seed, code, limit, length) != 5
                || $isunknown({power, stream_seed, code, limit, length})
                || limit < 0 || limit > 31 || length < 0)
                $fatal(1, "%s: bad header of stream %0d", path, s);
            bits.delete();
            for (int i = 0; i < length; i++) begin
                if ($fscanf(file, " %d", value) != 1 || (value !== 0 && value !== 1))
                    $fatal(1, "%s: bad bit %0d of stream %0d", path, i, s);
                bits.push_back(value[0]);
            end

            start_case($sformatf("stream %0d dBm seed %0d", power, stream_seed), code, limit[4:0]);
            foreach (bits[i])
                send_bit(bits[i]);
            end_case();
        end
        $fclose(file);
    endtask

    initial begin
        // nonblocking, so that the correlator sees rst_n fall from unknown at time 0
        rst_n <= 1'b0;
        rx_clk = 1'bx;
        rx_data = 1'bx;
        power_up();

        exact_match(32'h8f3a_5c21);
        exact_match(32'hffff_ffff);
        exact_match(32'h0000_0001);
        foreach (limits[i]) begin
            error_limit(limits[i], limits[i]);
            error_limit(limits[i], limits[i] + 1);
        end
        last_bit_wrong();
        short_stream();
        held();
        reset_in_pulse();
        reset_in_gap();
        bit_order();

        model_streams();

        $display("summary: %0d checks, %0d failures", total_checks, total_failures);
        $finish(0);
    end

endmodule
