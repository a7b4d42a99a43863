// Amris trim register

module amris_trim_reg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       load,
    input  logic       rst_n,
    output logic       sdo,
    output logic [6:0] trim
);

    localparam logic [6:0] MIDDLE = 7'd64;

    logic [1:0] release_sync;
    logic       run_n;
    logic [6:0] shift;

    // release reset on the second sclk edge after rst_n rises
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // shift most significant bit first, or copy into the code on load
    always_ff @(posedge sclk or negedge run_n) begin
        if (!run_n) begin
            shift <= MIDDLE;
            trim  <= MIDDLE;
        end else if (load) begin
            trim  <= shift;
        end else begin
            shift <= {shift[5:0], sdi};
        end
    end

    assign sdo = shift[6];

endmodule
