// Trim register reset testbench

`timescale 1ns/1ps

module reset_tb;

    localparam int HALF_PERIOD = 50;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 16;

    // leave every input unknown until the release
    logic       sclk, sdi, load, rst_n;
    logic       sdo;
    logic [6:0] trim;

    amris_trim_reg dut (.*);

    int x_cycles = 0;
    int code;

    // count a cycle whose outputs hold an x or z bit
    task automatic sample(string phase);
        if (^{trim, sdo} === 1'bx) begin
            x_cycles++;
            $display("unknown output at %0t ns, %s: trim %b, sdo %b", $time, phase, trim, sdo);
        end
    endtask

    initial begin
        #(HALF_PERIOD);

        // assert reset with every other input unknown
        rst_n = 1'b0;
        repeat (RESET_CYCLES) begin
            #1 sample("reset");
            #(2 * HALF_PERIOD - 1);
        end

        // drive the inputs, then release with sclk stopped
        sclk = 1'b0;
        sdi = 1'b0;
        load = 1'b0;
        #(HALF_PERIOD) rst_n = 1'b1;

        // shift a pattern without loading it
        for (int index = 0; index < RUN_CYCLES; index++) begin
            sdi = index % 3 == 0;
            #(HALF_PERIOD) sclk = 1'b1;
            #5 sample("run");
            #(HALF_PERIOD - 5) sclk = 1'b0;
        end

        // An unknown code has no number, so it is printed as -1, outside the row's limits.
        code = ^trim === 1'bx ? -1 : trim;
        $display("reset_x_cycles = %0d", x_cycles);
        $display("reset_code = %0d", code);
        $finish;
    end

endmodule
