// Loss of reference during band search, from fb edges counted since the last reference level change.
module search_lor #(
    parameter int LIMIT = 4    // fastest probe gives at most 2 fb edges in half a reference period
) (
    input  logic fb,
    input  logic ref_clk,
    input  logic reset_n,      // released on fb
    input  logic arm,          // reference domain
    input  logic clear,        // reference-domain toggle
    output logic flag
);

    localparam int WIDTH = $clog2(LIMIT + 1);

    logic [WIDTH-1:0] low_count, high_count;
    logic low_clear, high_clear, armed, clear_now, clear_last;

    // COUNTERS
    // Each counter is held clear by one reference level, so a reference stopped high or low
    // lets one of them run. They count from zero by one bit at a time, so a clear released
    // next to an fb edge leaves 0 or 1.
    assign low_clear = ref_clk || !reset_n;
    assign high_clear = !ref_clk || !reset_n;

    always_ff @(posedge fb or posedge low_clear)
        if (low_clear) low_count <= '0;
        else if (low_count != LIMIT[WIDTH-1:0]) low_count <= low_count + 1'b1;

    always_ff @(posedge fb or posedge high_clear)
        if (high_clear) high_count <= '0;
        else if (high_count != LIMIT[WIDTH-1:0]) high_count <= high_count + 1'b1;

    // FLAG
    sync2 arm_sync (.clock(fb), .reset_n, .in(arm), .out(armed));
    sync2 clear_sync (.clock(fb), .reset_n, .in(clear), .out(clear_now));

    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) begin
            clear_last <= 1'b0;
            flag <= 1'b0;
        end else begin
            clear_last <= clear_now;
            if (!armed || clear_now != clear_last) flag <= 1'b0;
            else if (low_count == LIMIT[WIDTH-1:0] || high_count == LIMIT[WIDTH-1:0]) flag <= 1'b1;
        end

endmodule
