// Loss of reference after the loop has closed, from a reference toggle sampled on fb's falling edge.
module lor_detect #(
    parameter int MISSING_LIMIT = 8
) (
    input  logic fb,
    input  logic reset_n,      // released on fb
    input  logic ref_toggle,   // flips on every reference rising edge
    input  logic arm,          // reference domain
    input  logic clear,        // reference-domain toggle
    output logic flag
);

    localparam int WIDTH = $clog2(MISSING_LIMIT + 1);

    logic sample, held, previous;
    logic arm_first, armed, clear_first, clear_now, clear_last;
    logic [WIDTH-1:0] unchanged;

    // In lock fb's falling edge sits half a reference period from the toggle, so the sample
    // is clean at every N. The second flop is kept for the pull-in, when it is not.
    always_ff @(negedge fb or negedge reset_n)
        if (!reset_n) begin
            {previous, held, sample} <= 3'b000;
            {armed, arm_first} <= 2'b00;
            {clear_now, clear_first} <= 2'b00;
            clear_last <= 1'b0;
            unchanged <= '0;
            flag <= 1'b0;
        end else begin
            {previous, held, sample} <= {held, sample, ref_toggle};
            {armed, arm_first} <= {arm_first, arm};
            {clear_now, clear_first} <= {clear_first, clear};
            clear_last <= clear_now;

            if (!armed || clear_now != clear_last) begin
                unchanged <= '0;
                flag <= 1'b0;
            end else if (held != previous) unchanged <= '0;
            else begin
                if (unchanged == MISSING_LIMIT[WIDTH-1:0] - 1'b1) flag <= 1'b1;
                if (unchanged != MISSING_LIMIT[WIDTH-1:0]) unchanged <= unchanged + 1'b1;
            end
        end

endmodule
