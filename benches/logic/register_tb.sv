// Trim register testbench

`timescale 1ns/1ps

module register_tb;

    localparam int HALF_PERIOD = 50;
    localparam int CHECK_DELAY = 5;
    localparam logic [6:0] RESET_CODE = 7'd64;
    localparam int RELEASE_EDGES = 2;
    localparam int RANDOM_CYCLES = 4000;
    localparam int FAILURES_SHOWN = 20;

    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       load = 1'b0;
    logic       rst_n = 1'b1;
    logic       sdo;
    logic [6:0] trim;

    amris_trim_reg dut (.*);

    int seed = 7411;
    int checks = 0;
    int failures = 0;
    int directed_checks = 0;
    int directed_failures = 0;

    // reference model
    logic [6:0] model_shift = RESET_CODE;
    logic [6:0] model_trim = RESET_CODE;
    int         model_skipped = RELEASE_EDGES;

    function automatic void model_edge();
        if (!rst_n) return;
        if (model_skipped > 0) model_skipped--;
        else if (load) model_trim = model_shift;
        else model_shift = {model_shift[5:0], sdi};
    endfunction

    function automatic void model_reset();
        model_shift = RESET_CODE;
        model_trim = RESET_CODE;
        model_skipped = RELEASE_EDGES;
    endfunction

    // compare one output with its expected value
    function automatic logic expect_value(string where, string name, logic [6:0] seen, logic [6:0] wanted);
        checks++;
        if (seen === wanted) return 1'b1;
        failures++;
        if (failures <= FAILURES_SHOWN)
            $display("failure at %0t ns, %s: %s is %0d, expected %0d", $time, where, name, seen, wanted);
        return 1'b0;
    endfunction

    function automatic void check_model(string where);
        void'(expect_value(where, "trim", trim, model_trim));
        void'(expect_value(where, "sdo", sdo, model_shift[6]));
    endfunction

    // judge against the intended code, never the model
    function automatic void check_directed(string where, string name, logic [6:0] seen, logic [6:0] wanted);
        directed_checks++;
        if (!expect_value(where, name, seen, wanted)) directed_failures++;
    endfunction

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    task automatic set_reset(logic level);
        rst_n = level;
        if (!level) model_reset();
        #1 check_model(level ? "model after release" : "model after reset");
    endtask

    // run one sclk period with an optional reset event at an offset from its start
    // Inputs change at the start, 50 ns ahead of the rising edge, and a reset event lands at least 10 ns from it.
    task automatic cycle(logic data, logic load_value, logic clocked, int event_at = -1, logic event_level = 1'b0);
        sdi = data;
        load = load_value;
        fork
            if (event_at >= 0) #(event_at) set_reset(event_level);
            begin
                #(HALF_PERIOD);
                if (clocked) begin
                    sclk = 1'b1;
                    model_edge();
                    #(CHECK_DELAY) check_model("model after edge");
                    #(HALF_PERIOD - CHECK_DELAY) sclk = 1'b0;
                end else begin
                    #(HALF_PERIOD);
                end
            end
        join
    endtask

    // write a code by the load sequence, then read it back on sdo
    task automatic load_code(logic [6:0] code);
        string where;
        where = $sformatf("directed code %0d", code);

        // reset and release with sclk stopped
        cycle(1'b0, 1'b0, 1'b0, 10, 1'b0);
        cycle(1'b0, 1'b0, 1'b0, 10, 1'b1);

        // give two pulses, then shift the code in
        repeat (RELEASE_EDGES) cycle(1'b0, 1'b0, 1'b1);
        for (int position = 6; position >= 0; position--) cycle(code[position], 1'b0, 1'b1);
        check_directed(where, "trim before load", trim, RESET_CODE);
        check_directed(where, "sdo before load", sdo, code[6]);

        // load it
        cycle(1'b0, 1'b1, 1'b1);
        check_directed(where, "trim", trim, code);

        // shift it out again
        for (int position = 6; position >= 0; position--) begin
            check_directed(where, $sformatf("sdo bit %0d", position), sdo, code[position]);
            cycle(1'b0, 1'b0, 1'b1);
        end
        check_directed(where, "trim after readback", trim, code);
    endtask

    // random shifts, loads, idle periods and resets
    task automatic random_cycles(int count);
        int event_at;
        for (int index = 0; index < count; index++) begin
            event_at = -1;
            if (!rst_n ? pick(3) == 0 : pick(50) == 0)
                event_at = pick(2) ? 10 + pick(31) : HALF_PERIOD + 10 + pick(31);
            cycle(pick(2), pick(8) == 0, pick(16) != 0, event_at, !rst_n);
        end
    endtask

    logic [6:0] codes [$] = '{7'd0, 7'd2, 7'd66, 7'd127};

    initial begin
        // add four random codes to the fixed ones
        repeat (4) codes.push_back(pick(128));
        foreach (codes[index]) load_code(codes[index]);

        random_cycles(RANDOM_CYCLES);

        $display("directed_checks = %0d", directed_checks);
        $display("directed_failures = %0d", directed_failures);
        $display("logic_checks = %0d", checks);
        $display("logic_failures = %0d", failures);
        $finish;
    end

endmodule
