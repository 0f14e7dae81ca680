// Reset that asserts at once and releases on the clock of its domain.
module reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic out_n
);

    logic first;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) {out_n, first} <= 2'b00;
        else {out_n, first} <= {first, 1'b1};

endmodule
